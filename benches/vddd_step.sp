Gadroop vddd_step: 20 mV reading with a vddd step between its conversions
* ============================================================================
* vddd_step.sp  Shift of a 20 mV reading under a vddd step
* ============================================================================
* The first measurement runs on a steady vddd. vddd rises by 60 mV in the
* re-track of the second measurement and falls back in the re-track of the
* third, so the second sees the step upward and the third downward.

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=20m droop2=20m
.param tstart=4.2u tperiod=10.3u twindow=2u
.param aripple=0 fripple=25e6 tripple=0
.param lift=60m

* The measurement ramp ends 4.79 to 5.26 us after start over the corners,
* and the zero hold follows 1.29 us later, so each step comes 5.65 us after
* its start. The read-out checks that both steps fall inside the re-track.
.param tstep=5.65u

* The logic's output bridges keep the nominal vddd levels while the rail
* moves, so the core's switch drivers see their inputs at the nominal rail.

.include lib/channel_tb.inc

.options method=gear reltol=1e-4
.param tstop={tstart+2*tperiod+twindow+7.5u}
.tran 1n {tstop} 0 5n

* step on the harness' Vddd, set in the control block
.csparam rail      = {vddd}
.csparam lifted    = {vddd+lift}
.csparam up_at     = {tstart+tperiod+tstep}
.csparam up_done   = {tstart+tperiod+tstep+1n}
.csparam down_at   = {tstart+2*tperiod+tstep}
.csparam down_done = {tstart+2*tperiod+tstep+1n}
.csparam before_up = {tstart+tperiod}
.csparam while_up  = {tstart+2*tperiod}

.control
set num_threads=1
alter @vddd[pwl] = [ 0 $&rail $&up_at $&rail $&up_done $&lifted $&down_at $&lifted $&down_done $&rail ]
save v(vsense) v(vddd) v(bot_a) v(ramp) v(bot_b) v(cmp) v(done) v(droop_code) v(flag_code)
let pending = 3
.endc

.include lib/run_to_done.inc

.control
* step that reached the rail
meas tran rail_before find v(vddd) at=$&before_up
meas tran rail_during find v(vddd) at=$&while_up
let step_mv = (rail_during - rail_before) * 1000

* each step inside the re-track: after the measurement ramp, before the zero hold
meas tran up_ramp_end when v(ramp)=0.6 fall=3
meas tran up_zero_hold when v(bot_a)=0.6 fall=4
meas tran down_ramp_end when v(ramp)=0.6 fall=5
meas tran down_zero_hold when v(bot_a)=0.6 fall=6
let margins_ns = vector(4)
let margins_ns[0] = (up_at - up_ramp_end) * 1e9
let margins_ns[1] = (up_zero_hold - up_done) * 1e9
let margins_ns[2] = (down_at - down_ramp_end) * 1e9
let margins_ns[3] = (down_zero_hold - down_done) * 1e9
let margin_ns = vecmin(margins_ns)

* unrounded counts of the six conversions
let conversion = 1
let counts = vector(6)
repeat 6
  meas tran ramp_edge when v(ramp)=0.6 rise=$&conversion
  meas tran trip_edge when v(cmp)=0.6 fall=1 td=$&ramp_edge
  let counts[conversion - 1] = (trip_edge - ramp_edge) / 10n
  let conversion = conversion + 1
end

* droop of each measurement; bot_a opens twice and bot_b four times in each
let droops = vector(3)
let measurement = 0
repeat 3
  let first_edge = 2 * measurement + 1
  let second_edge = 4 * measurement + 1
  meas tran v_first find v(vsense) when v(bot_a)=0.6 fall=$&first_edge
  meas tran v_second find v(vsense) when v(bot_b)=0.6 fall=$&second_edge
  let droops[measurement] = (v_first - v_second) * 1000
  let measurement = measurement + 1
end

* each stepped reading against the steady one, measurement less zero shift
let shift_up_lsb = (counts[2] - counts[0]) - (counts[3] - counts[1])
let shift_down_lsb = (counts[4] - counts[0]) - (counts[5] - counts[1])
let shift_lsb = shift_up_lsb
if abs(shift_down_lsb) > abs(shift_up_lsb)
  let shift_lsb = shift_down_lsb
end

meas tran reading_steady find v(droop_code) when v(done)=0.6 fall=1
meas tran reading_up find v(droop_code) when v(done)=0.6 fall=2
meas tran reading_down find v(droop_code) when v(done)=0.6 fall=3
meas tran flags_steady find v(flag_code) when v(done)=0.6 fall=1
meas tran flags_up find v(flag_code) when v(done)=0.6 fall=2
meas tran flags_down find v(flag_code) when v(done)=0.6 fall=3
let flags_any = flags_steady + flags_up + flags_down
let droop_change_uv = (vecmax(droops) - vecmin(droops)) * 1000
let shift_up_counts = reading_up - reading_steady
let shift_down_counts = reading_down - reading_steady
let shift_counts = shift_up_counts
if abs(shift_down_counts) > abs(shift_up_counts)
  let shift_counts = shift_down_counts
end

echo "counts: $&counts"
echo "droops: $&droops"
echo "margins: $&margins_ns"
echo "step_mv = $&step_mv"
echo "margin_ns = $&margin_ns"
echo "droop_change_uv = $&droop_change_uv"
echo "shift_counts = $&shift_counts"
echo "flags_any = $&flags_any"
if flags_any > 0.5
  echo "vddd_step: reading void, flags set"
else
  if margin_ns < 0
    echo "vddd_step: a step fell outside the re-track"
  else
    if abs(step_mv - 60) > 6
      echo "vddd_step: the step on the rail is not 60 mV"
    else
      echo "shift_up_lsb = $&shift_up_lsb"
      echo "shift_down_lsb = $&shift_down_lsb"
      echo "shift_lsb = $&shift_lsb"
    end
  end
end
.endc

.end
