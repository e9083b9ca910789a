Gadroop residual: zero droop through a real window, sequencer acting
* ============================================================================
* residual.sp  Reading of a zero droop after zero subtraction
* ============================================================================
* The regulator is gated off through a real 2 us window with no load and no
* leakage, so V2 equals V1 and the reading is the residual offset. Nothing
* is printed for residual_lsb when any flag voids the reading.

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=0 droop2=0
.param tstart=4.2u tperiod=100u twindow=2u
.param aripple=0 fripple=25e6 tripple=0

.include lib/channel_tb.inc
.param ileak=0

.options method=gear reltol=1e-4
.param tstop={tstart+twindow+7.5u}
.tran 1n {tstop} 0 5n

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(ramp) v(cmp) v(done) v(droop_code) v(flag_code)
let pending = 1
.endc

.include lib/run_to_done.inc

.control
meas tran v_first find v(vsense) when v(bot_a)=0.6 fall=1
meas tran v_second find v(vsense) when v(bot_b)=0.6 fall=1
let droop_uv = (v_first - v_second) * 1e6

meas tran flags find v(flag_code) when v(done)=0.6 fall=1
meas tran reading find v(droop_code) when v(done)=0.6 fall=1
echo "droop_uv = $&droop_uv"
echo "flags = $&flags"

* A clipped conversion has no ramp, so the crossings are only measured on
* an unflagged reading.
if flags < 0.5
  meas tran ramp_1 when v(ramp)=0.6 rise=1
  meas tran trip_1 when v(cmp)=0.6 fall=1 td=$&ramp_1
  meas tran ramp_2 when v(ramp)=0.6 rise=2
  meas tran trip_2 when v(cmp)=0.6 fall=1 td=$&ramp_2
  let count_analog = (trip_1 - ramp_1) / 10n
  let zero_count = (trip_2 - ramp_2) / 10n
  let residual_analog_lsb = count_analog - zero_count
  echo "zero_count = $&zero_count"
  echo "residual_analog_lsb = $&residual_analog_lsb"
  echo "residual_lsb = $&reading"
else
  echo "residual: reading void, flags set"
end
.endc

.end
