* gadroop logic check in ngspice with d_cosim
* ============================================================================
* logic_check.sp
* A measurement and an abort with a stand-in comparator
* ============================================================================

.param vdd=3.3 vddd=1.2
.param code=600 measure_cycles=120 zero_cycles=58

.include gadroop_logic.inc

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

vvss     vss          0   0
vvddd    vddd         0   {vddd}

vrst     rst_source   0   pulse(0 {vddd} 50n 100p 100p 1 2)
rrst     rst_source   rst_n 1k

* The first start waits for ready near 6.1 us. The second one comes after
* the first result, and en falls in its window.
vstart   start_source 0   pwl(0 0 200n 0 200.1n {vddd} 300n {vddd} 300.1n 0
+                             13.5u 0 13.5001u {vddd} 13.6u {vddd} 13.6001u 0)
rstart   start_source start 1k

ven      en_source    0   pwl(0 {vddd} 14.5u {vddd} 14.5001u 0)
ren      en_source    en  1k

* The first window opens near 6.2 us; this pulse closes it about 1 us later.
vwindow  window_source 0  pulse(0 {vddd} 7.2u 100p 100p 50n 40u)
rwindow  window_source window_done 1k

* ----------------------------------------------------------------------------
* V1 code
* ----------------------------------------------------------------------------

vcode0   v1_code0  0  {vddd*(floor(code/1)   - 2*floor(code/2))}
vcode1   v1_code1  0  {vddd*(floor(code/2)   - 2*floor(code/4))}
vcode2   v1_code2  0  {vddd*(floor(code/4)   - 2*floor(code/8))}
vcode3   v1_code3  0  {vddd*(floor(code/8)   - 2*floor(code/16))}
vcode4   v1_code4  0  {vddd*(floor(code/16)  - 2*floor(code/32))}
vcode5   v1_code5  0  {vddd*(floor(code/32)  - 2*floor(code/64))}
vcode6   v1_code6  0  {vddd*(floor(code/64)  - 2*floor(code/128))}
vcode7   v1_code7  0  {vddd*(floor(code/128) - 2*floor(code/256))}
vcode8   v1_code8  0  {vddd*(floor(code/256) - 2*floor(code/512))}
vcode9   v1_code9  0  {vddd*(floor(code/512) - 2*floor(code/1024))}

* Expected reading, carried to the control section as node voltages
vexpected_droop   expected_droop  0  {measure_cycles - zero_cycles}
vexpected_energy  expected_energy 0  {code*(measure_cycles - zero_cycles)}

* ----------------------------------------------------------------------------
* Stand-in comparator
* ----------------------------------------------------------------------------

* Ramp timer: 1 uA into 1 pF gives 10 mV per clock cycle, cleared while
* ramp is low.
bramp_timer  0 ramp_time  i = v(ramp) > {vddd/2} ? 1u : -v(ramp_time)/1k
cramp_timer  ramp_time 0  1p

* Conversion latch: set by run in the window, cleared by trk_a at re-track,
* so it is high during the measurement ramp and low during the zero ramp.
bfirst       first 0      v = v(run) > {vddd/2} ? 1 : (v(trk_a) > {vddd/2} ? 0 : (v(first_held) > 0.5 ? 1 : 0))
rfirst       first first_held 1k
cfirst       first_held 0 1p

* Each threshold sits half a cycle short of its count, so cmp falls
* mid-cycle and away from the sampling edge.
bcmp         cmp_source 0 v = (v(ped) > {vddd/2} &&
+            v(ramp_time) < (v(first) > 0.5 ? {(measure_cycles - 0.5)*10m} : {(zero_cycles - 0.5)*10m}))
+            ? {vddd} : 0
rcmp         cmp_source cmp 1k
ccmp         cmp 0 100f

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

xlogic vddd vss rst_n start window_done cmp en
+ v1_code0 v1_code1 v1_code2 v1_code3 v1_code4 v1_code5 v1_code6 v1_code7
+ v1_code8 v1_code9
+ reg_en trk_a bot_a trk_b bot_b ped ramp run busy done
+ analog_en bypass ready
+ droop0 droop1 droop2 droop3 droop4 droop5 droop6 droop7 droop8 droop9 droop10
+ energy0 energy1 energy2 energy3 energy4 energy5 energy6 energy7 energy8
+ energy9 energy10 energy11 energy12 energy13 energy14 energy15 energy16
+ energy17 energy18 energy19 energy20
+ overrange clip timeout abort
+ gadroop_logic_cosim

* ----------------------------------------------------------------------------
* Run and decode
* ----------------------------------------------------------------------------

.control
set num_threads=1
option noinit
save vddd expected_droop expected_energy done clip overrange timeout abort
+ analog_en bypass ready
+ droop0 droop1 droop2 droop3 droop4 droop5 droop6 droop7 droop8 droop9 droop10
+ energy0 energy1 energy2 energy3 energy4 energy5 energy6 energy7 energy8
+ energy9 energy10 energy11 energy12 energy13 energy14 energy15 energy16
+ energy17 energy18 energy19 energy20
tran 1n 17u

let last = length(time) - 1
let half = v(vddd)[last] / 2

* First reading, after its result and before the second start
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  meas tran first_droop$bit find v(droop$bit) at=13u
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  meas tran first_energy$bit find v(energy$bit) at=13u
end
foreach name clip overrange timeout abort analog_en ready
  meas tran first_$name find v($name) at=13u
end

let droop_value = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let droop_value = droop_value + weight * (first_droop$bit gt half)
  let weight = weight * 2
end
if droop_value ge 1024
  let droop_value = droop_value - 2048
end

let energy_value = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let energy_value = energy_value + weight * (first_energy$bit gt half)
  let weight = weight * 2
end
if energy_value ge 1048576
  let energy_value = energy_value - 2097152
end

let flags = (first_clip gt half) + (first_overrange gt half) + (first_timeout gt half) + (first_abort gt half)
let awake = (first_analog_en gt half) + (first_ready gt half)
let expected_droop = v(expected_droop)[last]
let expected_energy = v(expected_energy)[last]

* Aborted reading, at the end
let abort_bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let abort_bits = abort_bits + (v(droop$bit)[last] gt half)
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let abort_bits = abort_bits + (v(energy$bit)[last] gt half)
end
let abort_flag = v(abort)[last] gt half
let other_flags = (v(clip)[last] gt half) + (v(overrange)[last] gt half) + (v(timeout)[last] gt half)
let asleep = (v(analog_en)[last] gt half) + (v(bypass)[last] gt half) + (v(ready)[last] gt half)

echo "check_droop = $&droop_value"
echo "check_energy = $&energy_value"
echo "check_flags = $&flags"
echo "check_awake = $&awake"
echo "expected_droop = $&expected_droop"
echo "expected_energy = $&expected_energy"
echo "abort_reading_bits = $&abort_bits"
echo "abort_flag = $&abort_flag"
echo "abort_other_flags = $&other_flags"
echo "abort_powered = $&asleep"
rusage time
.endc

.end
