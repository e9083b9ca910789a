Gadroop model: steps of both hold nodes and the ramp slope on node A
* ============================================================================
* steps.sp  Hold steps and ramp slope of the channel
* ============================================================================
* One measurement conversion with the switch vector and timing of inl.sp.
* A holds 0.62 V and B holds 0.58 V, so node A ramps through 0.61 to
* 0.59 V while the comparator still sees 10 mV or more of overdrive.

* header, cells and channel top, filled in by model_blocks.py
.include header.spice
.include cells.spice
.include channel.spice

.param v1=0.62 droop=40m

* ----------------------------------------------------------------------------
* Supplies, reference and domain
* ----------------------------------------------------------------------------
Vdda     vdda 0      {vdd}
Vddd     vddd 0      {vddd}
Vhalf    half 0      {vddd/2}
Iref     vdda iref   5u
Rref     vdda iref   1g

Vdomain  dom 0       pwl(0 {v1} 150n {v1} 1.1u {v1-droop})
Rdomain  dom vsense  10
Cdomain  vsense 0    1n

* ----------------------------------------------------------------------------
* Switch vector
* ----------------------------------------------------------------------------
* hold V1 at 100 ns, hold V2 at 1.74 us, pedestal from 1.77 us, ramp from
* 2.41 us
Vtrka    trka_s 0  pwl(0 {vddd} 110n  {vddd} 110.1n  0)
Vbota    bota_s 0  pwl(0 {vddd} 100n  {vddd} 100.1n  0)
Vtrkb    trkb_s 0  pwl(0 {vddd} 1.75u {vddd} 1.7501u 0)
Vbotb    botb_s 0  pwl(0 {vddd} 1.74u {vddd} 1.7401u 0 1.77u 0 1.7701u {vddd})
Vped     ped_s  0  pwl(0 0      1.77u 0      1.7701u {vddd})
Vramp    ramp_s 0  pwl(0 0      2.41u 0      2.4101u {vddd})
Rtrka    trka_s trk_a 1k
Rbota    bota_s bot_a 1k
Rtrkb    trkb_s trk_b 1k
Rbotb    botb_s bot_b 1k
Rped     ped_s  ped   1k
Rramp    ramp_s ramp  1k

* enable and filter bypass
Ven      en_src 0      {vddd}
Ren      en_src en     1k
Vbypass  bypass_src 0  0
Rbypass  bypass_src bypass 1k

XDUT     vdda vddd 0 iref vsense trk_a bot_a trk_b bot_b ped ramp cmp en bypass gadroop

* next stage of the comparator, a synchroniser input
XMln     cmp_b cmp 0 0       sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
XMlp     cmp_b cmp vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.29p ad=0.29p ps=2.36u pd=2.36u

.tran 1n 4.6u

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(ramp) v(half) v(xdut.va) v(xdut.vb)
run

* ----------------------------------------------------------------------------
* Sampled domain, node levels at the ramp edge, slope window
* ----------------------------------------------------------------------------
meas tran first_at when v(bot_a)=v(half) fall=1
meas tran second_at when v(bot_b)=v(half) fall=1
meas tran ramp_at when v(ramp)=v(half) rise=1
meas tran first_v find v(vsense) at=$&first_at
meas tran second_v find v(vsense) at=$&second_at
let before_ramp = ramp_at - 10n
meas tran a_start find v(xdut.va) at=$&before_ramp
meas tran b_start find v(xdut.vb) at=$&before_ramp
meas tran high_at when v(xdut.va)=0.61 fall=1 td=$&ramp_at
meas tran low_at when v(xdut.va)=0.59 fall=1 td=$&ramp_at

let sampled_first = first_v
let sampled_second = second_v
let node_a_start = a_start
let node_b_start = b_start
let slope_high_at = high_at
let slope_low_at = low_at
print sampled_first sampled_second node_a_start node_b_start slope_high_at slope_low_at
.endc

.end
