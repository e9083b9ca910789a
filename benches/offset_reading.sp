Gadroop offset_reading: 20 mV reading under a comparator offset of either sign
* ============================================================================
* offset_reading.sp  Shift of a 20 mV reading under comparator offset
* ============================================================================
* Three measurements of 20 mV run back to back, with no comparator offset,
* then +offset, then -offset (input-referred). A positive offset opposes the
* 16 mV pedestal. The row takes the unrounded shift, because the flooring of
* each count alone can move a registered reading by one count. A reading
* that a flag voids is left out of the shift and counted.

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=20m droop2=20m
.param tstart=4.2u tperiod=10.3u twindow=2u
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

.subckt gadroop_offset vdda vddd vss iref vsense trk_a bot_a trk_b bot_b ped ramp cmp en bypass
XBIAS    vdda vss iref iramp icomp vped vddd en gadroop_bias
XCORE    vddd vss vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass gadroop_core
Voffset  va inp pwl(0 0 {toffset1} 0 {toffset1+100n} {offset} {toffset2} {offset} {toffset2+100n} {-offset})
XCOMP    vdda vddd vss inp vb icomp cmp en gadroop_comp

XWva     va vss    cparasitic c=40f
XWvb     vb vss    cparasitic c=40f
XWped    vped vss  cparasitic c=20f
XWramp   iramp vss cparasitic c=20f
.ends gadroop_offset

XDUT     vdda vddd 0 iref vsense trk_a bot_a trk_b bot_b ped ramp cmp en bypass gadroop_offset

* The last measurement takes 8 us at ss_cold with 14 mV aiding the pedestal.
.options method=gear reltol=1e-4
.param tstop={tstart+2*tperiod+twindow+8.5u}
.tran 1n {tstop}

.control
set num_threads=1
save v(start) v(vsense) v(bot_a) v(bot_b) v(ped) v(ramp) v(cmp) v(done) v(droop_code) v(flag_code)
let pending = 3
.endc

.include lib/run_to_done.inc

.control
* ----------------------------------------------------------------------------
* Registered readings, flags and droops
* ----------------------------------------------------------------------------
* Each measurement is read from its own start edge on, because a flagged
* measurement has no zero conversion and so fewer switch edges.
let number = 1
foreach reading clean positive negative
  meas tran start_{$reading} when v(start)=0.6 rise=$&number
  meas tran reading_{$reading} find v(droop_code) when v(done)=0.6 fall=1 td=start_{$reading}
  meas tran flags_{$reading} find v(flag_code) when v(done)=0.6 fall=1 td=start_{$reading}
  meas tran v_first_{$reading} find v(vsense) when v(bot_a)=0.6 fall=1 td=start_{$reading}
  meas tran v_second_{$reading} find v(vsense) when v(bot_b)=0.6 fall=1 td=start_{$reading}
  let number = number + 1
end

let droops = vector(3)
let droops[0] = v_first_clean - v_second_clean
let droops[1] = v_first_positive - v_second_positive
let droops[2] = v_first_negative - v_second_negative
let droop_mv = 1000 * droops[0]
let droop_change_uv = 1e6 * (vecmax(droops) - vecmin(droops))
let flags_any = flags_clean + flags_positive + flags_negative

echo "droop_mv = $&droop_mv"
echo "droop_change_uv = $&droop_change_uv"
echo "flags_any = $&flags_any"

* ----------------------------------------------------------------------------
* Comparator rise in each pedestal state
* ----------------------------------------------------------------------------
* Time from the ped edge to the cmp rise, 0 where cmp is already high at the
* edge. The zero conversion runs only after an unflagged measurement, and
* its pedestal then starts 132 cycles after ped falls, so ped is high again
* 1.6 us after that fall. The state lasts 640 ns.
foreach reading clean positive negative
  meas tran ped_{$reading}_measure when v(ped)=0.6 rise=1 td=start_{$reading}
  meas tran ped_off_{$reading} when v(ped)=0.6 fall=1 td=start_{$reading}
  let zero_probe = ped_off_{$reading} + 1.6u
  meas tran ped_again_{$reading} find v(ped) at=zero_probe
  let ran_measure = 1
  let ran_zero = ped_again_{$reading} > 0.6
  if ran_zero > 0.5
    meas tran ped_{$reading}_zero when v(ped)=0.6 rise=1 td=ped_off_{$reading}
  end
  foreach conversion measure zero
    let ran = ran_{$conversion}
    if ran > 0.5
      let ped_edge = ped_{$reading}_{$conversion}
      let ped_end = ped_edge + 635n
      meas tran cmp_edge_{$reading}_{$conversion} find v(cmp) at=ped_edge
      meas tran cmp_end_{$reading}_{$conversion} find v(cmp) at=ped_end
      let high_at_edge = cmp_edge_{$reading}_{$conversion}
      let high_at_end = cmp_end_{$reading}_{$conversion}
      if high_at_edge > 0.6
        let value = 0
        echo "rise_{$reading}_{$conversion}_ns = $&value"
      else
        if high_at_end > 0.6
          meas tran cmp_up_{$reading}_{$conversion} when v(cmp)=0.6 rise=1 td=ped_edge
          let value = 1e9 * (cmp_up_{$reading}_{$conversion} - ped_edge)
          echo "rise_{$reading}_{$conversion}_ns = $&value"
        else
          echo "offset_reading: cmp stayed low through the $conversion pedestal of the $reading reading"
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Unrounded reading of each unflagged measurement
* ----------------------------------------------------------------------------
foreach reading clean positive negative
  let flagged = flags_{$reading}
  if flagged < 0.5
    meas tran ramp_{$reading}_measure when v(ramp)=0.6 rise=1 td=start_{$reading}
    meas tran trip_{$reading}_measure when v(cmp)=0.6 fall=1 td=ramp_{$reading}_measure
    meas tran ramp_{$reading}_zero when v(ramp)=0.6 rise=2 td=start_{$reading}
    meas tran trip_{$reading}_zero when v(cmp)=0.6 fall=1 td=ramp_{$reading}_zero
    let count = (trip_{$reading}_zero - ramp_{$reading}_zero) / 10n
    let zero_{$reading} = count
    let analog_{$reading} = (trip_{$reading}_measure - ramp_{$reading}_measure) / 10n - count
    echo "zero_{$reading} = $&count"
  end
end

* ----------------------------------------------------------------------------
* Shifts against the reading without offset
* ----------------------------------------------------------------------------
* The shift figures take the worst unflagged reading, and 0 when a flag
* voids both, which is the clean reading's own shift. A void clean reading
* gives no figure.
if flags_clean > 0.5
  echo "offset_reading: the reading without offset is void, flags $&flags_clean"
else
  echo "analog_clean = $&analog_clean"
  let shift_lsb = 0
  let shift_counts = 0
  let flagged_readings = 0
  foreach reading positive negative
    let flagged = flags_{$reading}
    if flagged > 0.5
      let flagged_readings = flagged_readings + 1
      echo "offset_reading: the $reading reading is void and left out of the shift"
    else
      let shift = analog_{$reading} - analog_clean
      let counts = reading_{$reading} - reading_clean
      echo "shift_{$reading}_lsb = $&shift"
      echo "shift_{$reading}_counts = $&counts"
      if abs(shift) > abs(shift_lsb)
        let shift_lsb = shift
      end
      if abs(counts) > abs(shift_counts)
        let shift_counts = counts
      end
    end
  end
  echo "flagged_readings = $&flagged_readings"
  echo "shift_counts = $&shift_counts"
  echo "shift_lsb = $&shift_lsb"
end
.endc

.end
