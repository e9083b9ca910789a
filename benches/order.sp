Gadroop order: 18 mV then 20 mV, sequencer acting
* ============================================================================
* order.sp  Two readings in sequence, 2 mV apart
* ============================================================================

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=18m droop2=20m
.param tstart=4.2u tperiod=10.3u twindow=2u
.param aripple=0 fripple=25e6 tripple=0

.include lib/channel_tb.inc

.options method=gear reltol=1e-4
.param tstop={tstart+tperiod+twindow+7.5u}
.tran 1n {tstop} 0 5n

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(ramp) v(cmp) v(done) v(droop_code) v(flag_code)
let pending = 2
.endc

.include lib/run_to_done.inc

.control
* droop on the domain at the sampling instants
* bot_a opens twice and bot_b four times in each measurement
meas tran v_first_1 find v(vsense) when v(bot_a)=0.6 fall=1
meas tran v_second_1 find v(vsense) when v(bot_b)=0.6 fall=1
meas tran v_first_2 find v(vsense) when v(bot_a)=0.6 fall=3
meas tran v_second_2 find v(vsense) when v(bot_b)=0.6 fall=5
let droop_1_mv = (v_first_1 - v_second_1) * 1000
let droop_2_mv = (v_first_2 - v_second_2) * 1000

* unrounded readings, measurement less zero
meas tran ramp_1 when v(ramp)=0.6 rise=1
meas tran trip_1 when v(cmp)=0.6 fall=1 td=$&ramp_1
meas tran ramp_2 when v(ramp)=0.6 rise=2
meas tran trip_2 when v(cmp)=0.6 fall=1 td=$&ramp_2
meas tran ramp_3 when v(ramp)=0.6 rise=3
meas tran trip_3 when v(cmp)=0.6 fall=1 td=$&ramp_3
meas tran ramp_4 when v(ramp)=0.6 rise=4
meas tran trip_4 when v(cmp)=0.6 fall=1 td=$&ramp_4
let reading_1_analog = ((trip_1 - ramp_1) - (trip_2 - ramp_2)) / 10n
let reading_2_analog = ((trip_3 - ramp_3) - (trip_4 - ramp_4)) / 10n
let step_analog = reading_2_analog - reading_1_analog

* registered readings
meas tran reading_1 find v(droop_code) when v(done)=0.6 fall=1
meas tran flags_1 find v(flag_code) when v(done)=0.6 fall=1
meas tran reading_2 find v(droop_code) when v(done)=0.6 fall=2
meas tran flags_2 find v(flag_code) when v(done)=0.6 fall=2
let step_counts = reading_2 - reading_1

echo "droop_1_mv = $&droop_1_mv"
echo "droop_2_mv = $&droop_2_mv"
echo "reading_1 = $&reading_1"
echo "reading_2 = $&reading_2"
echo "flags_1 = $&flags_1"
echo "flags_2 = $&flags_2"
echo "step_analog = $&step_analog"
if flags_1 + flags_2 < 0.5
  echo "step_counts = $&step_counts"
else
  echo "order: reading void, flags set"
end
.endc

.end
