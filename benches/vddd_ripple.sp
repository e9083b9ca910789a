Gadroop vddd_ripple: 20 mV reading without and with vddd ripple
* ============================================================================
* vddd_ripple.sp  Shift of a 20 mV reading under vddd ripple
* ============================================================================
* The first measurement runs on a clean vddd. 50 mV of square ripple with
* 1 ns edges starts 100 ns before the second. Measurements are 1030 clock
* cycles apart, which is 257.5 periods of 25 MHz ripple, so the second and
* third meet the ripple half a period apart.

* The logic's output bridges keep the nominal vddd levels while the rail
* moves, so the core's switch drivers see their inputs at the nominal rail.

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=20m droop2=20m
.param tstart=4.2u tperiod=10.3u twindow=2u
.param aripple=0 fripple=25e6 tripple=0

.include lib/channel_tb.inc

.options method=gear reltol=1e-4
.param tstop={tstart+2*tperiod+twindow+7.5u}
.tran 1n {tstop}

* ripple on the harness' Vddd, set in the control block
.csparam rail     = {vddd}
.csparam crest    = {vddd+50m}
.csparam onset    = {tstart+tperiod-100n}
.csparam flat     = {0.5/25e6-1n}
.csparam cycle    = {1/25e6}
.csparam settled  = {tstart+tperiod+100n}

.control
set num_threads=1
alter @vddd[pulse] = [ $&rail $&crest $&onset 1n 1n $&flat $&cycle ]
save v(vsense) v(vddd) v(bot_a) v(bot_b) v(ramp) v(cmp) v(done) v(droop_code) v(flag_code)
let pending = 3
.endc

.include lib/run_to_done.inc

.control
* ripple that reached the rail
meas tran rail_low min v(vddd) from=$&settled
meas tran rail_high max v(vddd) from=$&settled
let ripple_mv = (rail_high - rail_low) * 1000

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

* crossing shifts against the clean measurement, worst pairing
let measure_shift = vector(2)
let zero_shift = vector(2)
let measure_shift[0] = counts[2] - counts[0]
let measure_shift[1] = counts[4] - counts[0]
let zero_shift[0] = counts[3] - counts[1]
let zero_shift[1] = counts[5] - counts[1]
let shift_lsb = 0
let i = 0
repeat 2
  let j = 0
  repeat 2
    let pair = measure_shift[i] - zero_shift[j]
    if abs(pair) > abs(shift_lsb)
      let shift_lsb = pair
    end
    let j = j + 1
  end
  let i = i + 1
end

meas tran reading_clean find v(droop_code) when v(done)=0.6 fall=1
meas tran reading_ripple find v(droop_code) when v(done)=0.6 fall=2
meas tran flags_clean find v(flag_code) when v(done)=0.6 fall=1
meas tran flags_first find v(flag_code) when v(done)=0.6 fall=2
meas tran flags_second find v(flag_code) when v(done)=0.6 fall=3
let flags_any = flags_clean + flags_first + flags_second
let droop_change_uv = (vecmax(droops) - vecmin(droops)) * 1000
let shift_counts = reading_ripple - reading_clean

* each measurement against its own zero conversion
let reading_shift_1_lsb = measure_shift[0] - zero_shift[0]
let reading_shift_2_lsb = measure_shift[1] - zero_shift[1]

echo "counts: $&counts"
echo "droops: $&droops"
echo "ripple_mv = $&ripple_mv"
echo "droop_change_uv = $&droop_change_uv"
echo "shift_counts = $&shift_counts"
echo "flags_any = $&flags_any"
* A ripple that did not reach the rail at its size gives no figure.
if flags_any > 0.5
  echo "vddd_ripple: reading void, flags set"
else
  if abs(ripple_mv - 50) > 5
    echo "vddd_ripple: the ripple on the rail is not 50 mV"
  else
    echo "shift_lsb = $&shift_lsb"
    echo "reading_shift_1_lsb = $&reading_shift_1_lsb"
    echo "reading_shift_2_lsb = $&reading_shift_2_lsb"
  end
end
.endc

.end
