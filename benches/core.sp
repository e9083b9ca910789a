Gadroop core: slope of node A over the ramp
* ============================================================================
* core.sp  Drawn core alone through one measurement conversion
* ============================================================================

.param vdd=3.3 vddd=1.2
.param v1=0.6

.include ../spice/gadroop_core.spice
.include ../spice/gadroop_comp.spice

* ----------------------------------------------------------------------------
* Supplies and sensed domain
* ----------------------------------------------------------------------------
Vdda    vdda     0        {vdd}
Vddd    vddd     0        {vddd}
Vdom    dom      0        {v1}
Rdom    dom      vsense   10
Cdom    vsense   0        1n

* ----------------------------------------------------------------------------
* Bias as the bias block gives it
* ----------------------------------------------------------------------------
* iramp comes from a cascoded PMOS mirror, vped from 10 uA in the rppd tap
* with its 4 pF filter.
Iramp   vdda     iramp    1u
Rramp   vdda     iramp    1g
XWramp  iramp    0        cparasitic c=20f
Iped    vdda     vped     10u
XRped   vped     0        0        rppd w=1u l=6.05u b=0
XCped   vped     0        cap_cmim w=51.6u l=51.6u

* ----------------------------------------------------------------------------
* Switch vector, 100 MHz sequence
* ----------------------------------------------------------------------------
* Track until 1 us, hold V1 (bot_a, then trk_a), a short window, hold V2
* (bot_b, then trk_b), one dead cycle, 64 pedestal cycles, then the ramp.
.param tedge=100p
Vtrka   trka_s   0  pwl(0 {vddd} 1.01u {vddd} {1.01u+tedge} 0)
Vbota   bota_s   0  pwl(0 {vddd} 1.00u {vddd} {1.00u+tedge} 0)
Vtrkb   trkb_s   0  pwl(0 {vddd} 1.31u {vddd} {1.31u+tedge} 0)
Vbotb   botb_s   0  pwl(0 {vddd} 1.30u {vddd} {1.30u+tedge} 0 1.33u 0 {1.33u+tedge} {vddd})
Vped    ped_s    0  pwl(0 0 1.33u 0 {1.33u+tedge} {vddd})
Vramp   ramp_s   0  pwl(0 0 1.97u 0 {1.97u+tedge} {vddd})
Rtrka   trka_s   trk_a    1k
Rbota   bota_s   bot_a    1k
Rtrkb   trkb_s   trk_b    1k
Rbotb   botb_s   bot_b    1k
Rped    ped_s    ped      1k
Rramp2  ramp_s   ramp     1k
Ven     en_s     0        {vddd}
Ren     en_s     en       1k
Vbypass bypass_s 0        0
Rbypass bypass_s bypass   1k

* ----------------------------------------------------------------------------
* Core and its comparator load
* ----------------------------------------------------------------------------
XDUT    vddd 0 vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass gadroop_core

Iicomp  icomp    0        5u
Ricomp  icomp    0        50Meg
XCOMP   vdda vddd 0 va vb icomp cmp en gadroop_comp
XLN     sync     cmp      0        0     sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XLP     sync     cmp      vddd     vddd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

* channel wiring between the core and the comparator
XWva    va       0        cparasitic c=40f
XWvb    vb       0        cparasitic c=40f

* Reset leaves the hold nodes where tracking puts them.
.ic v(va)={v1} v(vb)={v1}

.options method=gear reltol=1e-4
.tran 1n 4.5u

.control
set num_threads=1
save v(va) v(vsense) v(bot_a) v(ramp)
run

* pedestal on node A, against the sampled V1
meas tran v_sampled find v(vsense) when v(bot_a)=0.5 fall=1
meas tran t_ramp when v(ramp)=0.5 rise=1
meas tran v_top find v(va) at=$&t_ramp
let pedestal_mv = 1000 * (v_top - v_sampled)

* slope from 1 mV to 37 mV below the pedestal
let v_upper = v_top - 1m
let v_lower = v_top - 37m
meas tran t_upper when v(va)=$&v_upper fall=1 td=$&t_ramp
meas tran t_lower when v(va)=$&v_lower fall=1 td=$&t_ramp
let gain_cpm = (t_lower - t_upper) / 10n / 36
let slope_mv_us = 36 / ((t_lower - t_upper) * 1e6)

echo "pedestal_mv = $&pedestal_mv"
echo "slope_mv_us = $&slope_mv_us"
echo "gain_cpm = $&gain_cpm"
.endc

.end
