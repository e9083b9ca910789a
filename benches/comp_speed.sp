* gadroop comparator speed testbench
* ============================================================================
* comp_speed.sp  Step and ramp delay of gadroop_comp, vdda ripple
* ============================================================================
.param vdd=3.3 vddd=1.2

.include ../spice/gadroop_comp.spice

.param vinn   = 0.6
.param step   = 0
.param ramp   = 0
.param ripple = 0
.param phase  = 0

* ----------------------------------------------------------------------------
* Supplies, 25 MHz square ripple on vdda
* ----------------------------------------------------------------------------
Vdda    vdda_dc 0       {vdd}
Vripple vdda    vdda_dc PULSE({-ripple/2} {ripple/2} {phase} 1n 1n 19n 40n)
Vddd    vddd    0       {vddd}
Ven     en_src  0       {vddd}
Ren     en_src  en      1k
Vhalf   half    0       {vddd/2}

* ----------------------------------------------------------------------------
* Inputs on the 8 pF hold capacitors
* ----------------------------------------------------------------------------
* inp is the sum of a DC level, a 5 mV step at 100 ns and a ramp that starts
* 16 mV high and falls at 25 mV/us from 50 ns.
Vsp     sp      0       {vinn}
Vstep   sq      sp      PULSE(0 {step} 100n 1n 1n 10u 20u)
Vramp   sr      sq      PWL(0 {16m*ramp} 50n {16m*ramp} 1.05u {-9m*ramp})
Rsp     sr      inp     1k
Vsn     sn      0       {vinn}
Rsn     sn      inn     1k
XCa     inp     0       cap_cmim w=73u l=73u
XCb     inn     0       cap_cmim w=73u l=73u

* ----------------------------------------------------------------------------
* Tail reference, 5 uA sink
* ----------------------------------------------------------------------------
Iicomp  icomp   0       5u
Ricomp  icomp   0       50Meg
XWicomp icomp   0       cparasitic c=10f

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
XDUT    vdda vddd 0 inp inn icomp out en gadroop_comp

XLN     sync    out     0       0     sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XLP     sync    out     vddd    vddd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XWout   out     0       cparasitic c=5f

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Runs and measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(inp) v(inn) v(out) v(half) i(Vdda)

* trip point
dc Vsp 0.56 0.64 0.0001
meas dc trip_v find v(inp) when v(out)=v(half) cross=1

* The step starts 0.1 mV below the trip point rather than at inp = inn, so
* the offset neither adds to nor takes from the 5 mV.
let rest_v = trip_v - 1e-4
alterparam step = 5m
reset
alter Vsp dc = $&rest_v
tran 0.5n 800n
meas tran rise_s when v(out)=v(half) rise=1
meas tran supply_a avg i(Vdda) from=20n to=90n
let delay_ns = (rise_s - 100.5e-9)*1e9
let vdda_ua = -1e6*supply_a
print delay_ns vdda_ua

* ramp, crossing taken where inp passes inn
alterparam step = 0
alterparam ramp = 1
reset
tran 0.5n 1.5u
meas tran cross_s when v(inp)=v(inn) fall=1
meas tran fall_s when v(out)=v(half) fall=1
let ramp_delay_ns = (fall_s - cross_s)*1e9
print ramp_delay_ns
set reference = "$&fall_s"

* same ramp with 100 mV of ripple at four phases, largest shift kept
alterparam ripple = 0.1
set worst = 0
foreach offset 0n 10n 20n 30n
  alterparam phase = $offset
  reset
  tran 0.5n 1.5u
  meas tran fall_$offset when v(out)=v(half) fall=1
  let moved = (fall_$offset - $reference)*1e9
  if abs(moved) > abs($worst)
    set worst = "$&moved"
  end
end
let ripple_shift_ns = $worst
let ripple_shift_uv = $worst*25
print ripple_shift_ns ripple_shift_uv
.endc

.end
