Gadroop model: transistor readings of a zero and five droops
* ============================================================================
* readings.sp  Raw conversions of the channel for the model bench
* ============================================================================
* The switch vector and timing are those of inl.sp. Conversion 1 is the zero
* conversion (V1 against V1) and conversions 2 to 6 carry the five droops.

* header, cells and channel top, filled in by model_blocks.py
.include header.spice
.include cells.spice
.include channel.spice

.param v1=0.8
.param tc=6.5u
.param d1=0 d2=4m d3=12m d4=20m d5=28m d6=36m

* ----------------------------------------------------------------------------
* Supplies, reference and domain
* ----------------------------------------------------------------------------
Vdda     vdda 0      {vdd}
Vddd     vddd 0      {vddd}
Vhalf    half 0      {vddd/2}
Iref     vdda iref   5u
Rref     vdda iref   1g

* The domain falls linearly by d_k over 0.95 us in conversion k and is
* restored after V2 is held.
Vdomain  dom 0 pwl(0 {v1}
+  {0*tc+150n} {v1} {0*tc+1.1u} {v1-d1} {0*tc+1.8u} {v1-d1} {0*tc+1.9u} {v1}
+  {1*tc+150n} {v1} {1*tc+1.1u} {v1-d2} {1*tc+1.8u} {v1-d2} {1*tc+1.9u} {v1}
+  {2*tc+150n} {v1} {2*tc+1.1u} {v1-d3} {2*tc+1.8u} {v1-d3} {2*tc+1.9u} {v1}
+  {3*tc+150n} {v1} {3*tc+1.1u} {v1-d4} {3*tc+1.8u} {v1-d4} {3*tc+1.9u} {v1}
+  {4*tc+150n} {v1} {4*tc+1.1u} {v1-d5} {4*tc+1.8u} {v1-d5} {4*tc+1.9u} {v1}
+  {5*tc+150n} {v1} {5*tc+1.1u} {v1-d6} {5*tc+1.8u} {v1-d6} {5*tc+1.9u} {v1})
Rdomain  dom vsense  10
Cdomain  vsense 0    1n

* ----------------------------------------------------------------------------
* Switch vector, repeated every tc
* ----------------------------------------------------------------------------
* hold V1 at 100 ns, hold V2 at 1.74 us, pedestal from 1.77 us, ramp from
* 2.41 us to 5.71 us, tracking again from 5.72 us
Vtrka    trka_s 0  pulse({vddd} 0 110n  100p 100p 5.61u {tc})
Vbota    bota_s 0  pulse({vddd} 0 100n  100p 100p 5.62u {tc})
Vtrkb    trkb_s 0  pulse({vddd} 0 1.75u 100p 100p 3.97u {tc})
Vbotb    botb_s 0  pulse({vddd} 0 1.74u 100p 100p 30n   {tc})
Vped     ped_s  0  pulse(0 {vddd} 1.77u 100p 100p 3.94u {tc})
Vramp    ramp_s 0  pulse(0 {vddd} 2.41u 100p 100p 3.3u  {tc})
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

.tran 1n 39u

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(ramp) v(cmp) v(half)
run

* ----------------------------------------------------------------------------
* Ramp edge, comparator fall and sampled domain of each conversion
* ----------------------------------------------------------------------------
let k = 1
repeat 6
  meas tran ramp_at when v(ramp)=v(half) rise=$&k
  meas tran trip_at when v(cmp)=v(half) fall=1 td=$&ramp_at
  meas tran first_at when v(bot_a)=v(half) fall=$&k
  meas tran second_at when v(bot_b)=v(half) fall=$&k
  meas tran first_v find v(vsense) at=$&first_at
  meas tran second_v find v(vsense) at=$&second_at
  let conversion = k
  let ramp_edge = ramp_at
  let comparator_fall = trip_at
  let sampled_first = first_v
  let sampled_second = second_v
  print conversion ramp_edge comparator_fall sampled_first sampled_second
  let k = k + 1
end
.endc

.end
