Gadroop offset_reading: 20 mV reading with a 9 mV comparator offset
* ============================================================================
* offset_reading.sp  Shift of a 20 mV reading under comparator offset
* ============================================================================
* Three measurements of 20 mV run back to back, with no comparator offset,
* then +offset, then -offset (input-referred). A positive offset opposes the
* 16 mV pedestal. The row takes the unrounded shift, because the flooring of
* each count alone can move a registered reading by one count.

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=20m droop2=20m
.param tstart=1.5u tperiod=10.3u twindow=2u
.param aripple=0 fripple=25e6 tripple=0
.param offset=9m

.include ../spice/gadroop_bias.spice
.include ../spice/gadroop_core.spice
.include ../spice/gadroop_comp.spice
.include lib/channel_harness.inc

* ----------------------------------------------------------------------------
* Channel with an offset at the comparator input
* ----------------------------------------------------------------------------
* The three blocks are joined as in gadroop.spice, with its wire loads. The
* offset source sits between node A and the comparator's inp, and it steps
* 1 us before the second and third starts, while both nodes track.
.param toffset1={tstart+tperiod-1u}
.param toffset2={tstart+2*tperiod-1u}

.subckt gadroop_offset vdda vddd vss iref vsense trk_a bot_a trk_b bot_b ped ramp cmp
XBIAS    vdda vss iref iramp icomp vped gadroop_bias
XCORE    vddd vss vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp gadroop_core
Voffset  va inp pwl(0 0 {toffset1} 0 {toffset1+100n} {offset} {toffset2} {offset} {toffset2+100n} {-offset})
XCOMP    vdda vddd vss inp vb icomp cmp gadroop_comp

XWva     va vss    cparasitic c=40f
XWvb     vb vss    cparasitic c=40f
XWped    vped vss  cparasitic c=20f
XWramp   iramp vss cparasitic c=20f
.ends gadroop_offset

XDUT     vdda vddd 0 iref vsense trk_a bot_a trk_b bot_b ped ramp cmp gadroop_offset

.options method=gear reltol=1e-4
.param tstop={tstart+2*tperiod+twindow+7.5u}
.tran 1n {tstop}

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(ramp) v(cmp) v(done) v(droop_code) v(flag_code)
run

* ----------------------------------------------------------------------------
* Registered readings and flags
* ----------------------------------------------------------------------------
meas tran reading_clean find v(droop_code) when v(done)=0.6 fall=1
meas tran reading_positive find v(droop_code) when v(done)=0.6 fall=2
meas tran reading_negative find v(droop_code) when v(done)=0.6 fall=3
meas tran flags_clean find v(flag_code) when v(done)=0.6 fall=1
meas tran flags_positive find v(flag_code) when v(done)=0.6 fall=2
meas tran flags_negative find v(flag_code) when v(done)=0.6 fall=3
let flags_any = flags_clean + flags_positive + flags_negative

* droop of each measurement; bot_a opens twice and bot_b four times in each
meas tran v_first_clean find v(vsense) when v(bot_a)=0.6 fall=1
meas tran v_second_clean find v(vsense) when v(bot_b)=0.6 fall=1
meas tran v_first_positive find v(vsense) when v(bot_a)=0.6 fall=3
meas tran v_second_positive find v(vsense) when v(bot_b)=0.6 fall=5
meas tran v_first_negative find v(vsense) when v(bot_a)=0.6 fall=5
meas tran v_second_negative find v(vsense) when v(bot_b)=0.6 fall=9
let droops = vector(3)
let droops[0] = v_first_clean - v_second_clean
let droops[1] = v_first_positive - v_second_positive
let droops[2] = v_first_negative - v_second_negative
let droop_mv = 1000 * droops[0]
let droop_change_uv = 1e6 * (vecmax(droops) - vecmin(droops))

echo "droop_mv = $&droop_mv"
echo "droop_change_uv = $&droop_change_uv"
echo "flags_any = $&flags_any"

* ----------------------------------------------------------------------------
* Shifts against the reading without offset
* ----------------------------------------------------------------------------
* A clipped conversion has no ramp, so the crossings are only measured when
* no flag is set.
if flags_any < 0.5
  meas tran ramp_1 when v(ramp)=0.6 rise=1
  meas tran trip_1 when v(cmp)=0.6 fall=1 td=$&ramp_1
  meas tran ramp_2 when v(ramp)=0.6 rise=2
  meas tran trip_2 when v(cmp)=0.6 fall=1 td=$&ramp_2
  meas tran ramp_3 when v(ramp)=0.6 rise=3
  meas tran trip_3 when v(cmp)=0.6 fall=1 td=$&ramp_3
  meas tran ramp_4 when v(ramp)=0.6 rise=4
  meas tran trip_4 when v(cmp)=0.6 fall=1 td=$&ramp_4
  meas tran ramp_5 when v(ramp)=0.6 rise=5
  meas tran trip_5 when v(cmp)=0.6 fall=1 td=$&ramp_5
  meas tran ramp_6 when v(ramp)=0.6 rise=6
  meas tran trip_6 when v(cmp)=0.6 fall=1 td=$&ramp_6
  let zero_clean = (trip_2 - ramp_2) / 10n
  let zero_positive = (trip_4 - ramp_4) / 10n
  let zero_negative = (trip_6 - ramp_6) / 10n
  let analog_clean = (trip_1 - ramp_1) / 10n - zero_clean
  let analog_positive = (trip_3 - ramp_3) / 10n - zero_positive
  let analog_negative = (trip_5 - ramp_5) / 10n - zero_negative

  let shift_positive_lsb = analog_positive - analog_clean
  let shift_negative_lsb = analog_negative - analog_clean
  let shift_positive_counts = reading_positive - reading_clean
  let shift_negative_counts = reading_negative - reading_clean
  let shift_lsb = shift_positive_lsb
  if abs(shift_negative_lsb) > abs(shift_positive_lsb)
    let shift_lsb = shift_negative_lsb
  end
  let shift_counts = shift_positive_counts
  if abs(shift_negative_counts) > abs(shift_positive_counts)
    let shift_counts = shift_negative_counts
  end

  echo "zero_clean = $&zero_clean"
  echo "zero_positive = $&zero_positive"
  echo "zero_negative = $&zero_negative"
  echo "analog_clean = $&analog_clean"
  echo "shift_positive_lsb = $&shift_positive_lsb"
  echo "shift_negative_lsb = $&shift_negative_lsb"
  echo "shift_positive_counts = $&shift_positive_counts"
  echo "shift_negative_counts = $&shift_negative_counts"
  echo "shift_counts = $&shift_counts"
  echo "shift_lsb = $&shift_lsb"
else
  echo "offset_reading: reading void, flags set"
end
.endc

.end
