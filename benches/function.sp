Gadroop function: 20 mV droop at V1 = 0.6 V, sequencer acting
* ============================================================================
* function.sp  One whole measurement at 20 mV droop
* ============================================================================

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=20m droop2=0
.param tstart=4.2u tperiod=100u twindow=2u
.param aripple=0 fripple=25e6 tripple=0

.include lib/channel_tb.inc

.options method=gear reltol=1e-4
* Room for a full 1023-count ramp, since the run ends at done.
.param tstop={tstart+twindow+16u}
.tran 1n {tstop} 0 5n

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(window_done) v(ramp) v(cmp) v(done) v(droop_code) v(energy_code) v(flag_code) i(vdda) i(vddd)
let pending = 1
.endc

.include lib/run_to_done.inc

.control
* droop on the domain at the two sampling instants
meas tran v_first find v(vsense) when v(bot_a)=0.6 fall=1
meas tran v_second find v(vsense) when v(bot_b)=0.6 fall=1
meas tran v_at_done find v(vsense) when v(window_done)=0.6 rise=1
let droop_mv = (v_first - v_second) * 1000
let droop_done_mv = (v_first - v_at_done) * 1000

* unrounded counts, ramp edge to comparator fall
meas tran ramp_up_1 when v(ramp)=0.6 rise=1
meas tran trip_1 when v(cmp)=0.6 fall=1 td=$&ramp_up_1
meas tran ramp_up_2 when v(ramp)=0.6 rise=2
meas tran trip_2 when v(cmp)=0.6 fall=1 td=$&ramp_up_2
let count_analog = (trip_1 - ramp_up_1) / 10n
let zero_analog = (trip_2 - ramp_up_2) / 10n

* supply current while converting
meas tran t_done when v(done)=0.6 rise=1
meas tran t_start when v(bot_a)=0.6 fall=1
meas tran idd avg i(vdda) from=$&t_start to=$&t_done
meas tran iddd avg i(vddd) from=$&t_start to=$&t_done
let idd_ua = -idd * 1e6
let iddd_ua = -iddd * 1e6

* registered result
meas tran energy_read find v(energy_code) when v(done)=0.6 fall=1
meas tran droop_read find v(droop_code) when v(done)=0.6 fall=1
meas tran flags find v(flag_code) when v(done)=0.6 fall=1

echo "droop_mv = $&droop_mv"
echo "droop_done_mv = $&droop_done_mv"
echo "count_analog = $&count_analog"
echo "zero_analog = $&zero_analog"
echo "flags = $&flags"
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
if flags < 0.5
  echo "droop = $&droop_read"
  echo "energy = $&energy_read"
else
  echo "function: reading void, flags set"
end
.endc

.end
