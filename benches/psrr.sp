Gadroop psrr: 20 mV reading without and with vdda ripple
* ============================================================================
* psrr.sp  Shift of a 20 mV reading under vdda ripple
* ============================================================================
* The first measurement runs on a clean vdda. 100 mV of square ripple with
* 1 ns edges starts 100 ns before the second. Measurements are 1030 clock
* cycles apart, which is 257.5 periods of 25 MHz ripple, so the second and
* third meet the ripple half a period apart.

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=20m droop2=20m
.param tstart=4.2u tperiod=10.3u twindow=2u
.param aripple=0.1 fripple=25e6 tripple={tstart+tperiod-100n}

.include lib/channel_tb.inc

.options method=gear reltol=1e-4
.param tstop={tstart+2*tperiod+twindow+7.5u}
.tran 1n {tstop}

.control
set num_threads=1
save v(vsense) v(bot_a) v(bot_b) v(ramp) v(cmp) v(done) v(droop_code) v(flag_code)
let pending = 3
.endc

.include lib/run_to_done.inc

.control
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

* each measurement against its own zero conversion, for the phase curve
let reading_shift_1_lsb = measure_shift[0] - zero_shift[0]
let reading_shift_2_lsb = measure_shift[1] - zero_shift[1]

print counts droops
echo "droop_change_uv = $&droop_change_uv"
echo "shift_counts = $&shift_counts"
echo "flags_any = $&flags_any"
if flags_any < 0.5
  echo "shift_lsb = $&shift_lsb"
  echo "reading_shift_1_lsb = $&reading_shift_1_lsb"
  echo "reading_shift_2_lsb = $&reading_shift_2_lsb"
else
  echo "psrr: reading void, flags set"
end
.endc

.end
