Gadroop inl: five raw conversions from 4 to 36 mV
* ============================================================================
* inl.sp  End-point linearity and gain of raw conversions
* ============================================================================
* The switch vector comes from testbench sources with the sequencer's
* timing, and the ramp runs a fixed 3.3 us, which covers 36 mV and the
* pedestal at 4.8 counts/mV with 60 counts to spare. Each count is the unrounded time
* from the ramp edge to the comparator's fall, in clock periods.

.param vdd=3.3 vddd=1.2
.param v1=0.8
.param tc=6.5u
.param d1=4m d2=12m d3=20m d4=28m d5=36m

.include ../spice/gadroop.spice

* ----------------------------------------------------------------------------
* Supplies, reference and domain
* ----------------------------------------------------------------------------
Vdda     vdda 0      {vdd}
Vddd     vddd 0      {vddd}
Iref     vdda iref   5u
Rref     vdda iref   1g

* The domain falls linearly by d_k over 0.95 us in conversion k and is
* restored after V2 is held.
Vdomain  dom 0 pwl(0 {v1}
+  {0*tc+150n} {v1} {0*tc+1.1u} {v1-d1} {0*tc+1.8u} {v1-d1} {0*tc+1.9u} {v1}
+  {1*tc+150n} {v1} {1*tc+1.1u} {v1-d2} {1*tc+1.8u} {v1-d2} {1*tc+1.9u} {v1}
+  {2*tc+150n} {v1} {2*tc+1.1u} {v1-d3} {2*tc+1.8u} {v1-d3} {2*tc+1.9u} {v1}
+  {3*tc+150n} {v1} {3*tc+1.1u} {v1-d4} {3*tc+1.8u} {v1-d4} {3*tc+1.9u} {v1}
+  {4*tc+150n} {v1} {4*tc+1.1u} {v1-d5} {4*tc+1.8u} {v1-d5} {4*tc+1.9u} {v1})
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

.options method=gear reltol=1e-4
.tran 1n 32.5u

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(ramp) v(cmp)
run

let k = 1
let counts = vector(5)
let droops = vector(5)
repeat 5
  meas tran t_ramp when v(ramp)=0.6 rise=$&k
  meas tran t_trip when v(cmp)=0.6 fall=1 td=$&t_ramp
  meas tran v_first find v(vsense) when v(bot_a)=0.6 fall=$&k
  meas tran v_second find v(vsense) when v(bot_b)=0.6 fall=$&k
  let counts[k-1] = (t_trip - t_ramp) / 10n
  let droops[k-1] = (v_first - v_second) * 1000
  let k = k + 1
end

* end-point line and the largest deviation from it
let gain_cpm = (counts[4] - counts[0]) / (droops[4] - droops[0])
let line = counts[0] + gain_cpm * (droops - droops[0])
let inl_lsb = vecmax(abs(counts - line))
print counts droops
echo "gain_cpm = $&gain_cpm"
echo "inl_lsb = $&inl_lsb"
.endc

.end
