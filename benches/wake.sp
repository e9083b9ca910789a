Gadroop wake: first reading after a wake-up against a settled copy
* ============================================================================
* wake.sp  Wake-up time, first reading and its energy
* ============================================================================
* The logic wakes the channel XDUT from power-down at its operating point
* and starts a 20 mV reading as ready rises. XSET is a copy of the channel
* that is on from its operating point, on supplies of its own. It shares
* the domain and the switch vector, so it takes the same reading, and the
* first reading is compared with it unrounded.

.param vdd=3.3 vddd=1.2
.param v1=0.6 v1code=600 droop=20m droop2=0
.param tperiod=100u twindow=2u
.param aripple=0 fripple=25e6 tripple=0

* The start comes just after ready, which rises WAKE_CYCLES after the
* synchronised en (rtl/gadroop_seq.sv). The read-out checks the order.
.param tstart=4.2u

.include lib/channel_tb.inc

* ----------------------------------------------------------------------------
* Settled copy
* ----------------------------------------------------------------------------
Vdda_set vdda_set 0     {vdd}
Vddd_set vddd_set 0     {vddd}
XREFS    vdda_set iref_set on_set bench_reference
Von_set  on_set_src 0   {vddd}
Ron_set  on_set_src on_set 1k
Voff_set off_set_src 0  0
Roff_set off_set_src off_set 1k

XSET     vdda_set vddd_set 0 iref_set vsense trk_a bot_a trk_b bot_b ped ramp cmp_set on_set off_set gadroop
.ic v(xset.va)={v1} v(xset.vb)={v1}

* next stage of the copy's comparator, a synchroniser input
XMln     cmp_set_b cmp_set 0 0               sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
XMlp     cmp_set_b cmp_set vddd_set vddd_set sg13_lv_pmos w=0.84u l=0.13u as=0.29p ad=0.29p ps=2.36u pd=2.36u

.options method=gear reltol=1e-4
.param tstop={tstart+twindow+16u}
.tran 1n {tstop} 0 5n
.csparam rail_a = {vdd}
.csparam rail_d = {vddd}

.control
set num_threads=1
save all
let pending = 1
.endc

.include lib/run_to_done.inc

.control
write stress.raw

* woken channel asleep before en, and the wake-up time
meas tran asleep_a avg i(vdda) from=50n to=95n
meas tran asleep_d avg i(vddd) from=50n to=95n
let asleep_ua = -(asleep_a + asleep_d) * 1e6
meas tran t_en when v(sensor_en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_start when v(start)=0.6 rise=1
let wake_us = (t_ready - t_en) * 1e6

* unrounded readings of the woken channel and of the settled copy
meas tran ramp_1 when v(ramp)=0.6 rise=1
meas tran trip_1 when v(cmp)=0.6 fall=1 td=$&ramp_1
meas tran set_1 when v(cmp_set)=0.6 fall=1 td=$&ramp_1
meas tran ramp_2 when v(ramp)=0.6 rise=2
meas tran trip_2 when v(cmp)=0.6 fall=1 td=$&ramp_2
meas tran set_2 when v(cmp_set)=0.6 fall=1 td=$&ramp_2
let woken_lsb = (trip_1 - ramp_1 - trip_2 + ramp_2) / 10n
let settled_lsb = (set_1 - ramp_1 - set_2 + ramp_2) / 10n
let shift_lsb = woken_lsb - settled_lsb

* energy of the woken channel and its reference, en to done
meas tran t_done when v(done)=0.6 rise=1
meas tran charge_a integ i(vdda) from=$&t_en to=$&t_done
meas tran charge_d integ i(vddd) from=$&t_en to=$&t_done
let energy_nj = -(charge_a * rail_a + charge_d * rail_d) * 1e9

meas tran flags find v(flag_code) when v(done)=0.6 fall=1
echo "wake_us = $&wake_us"
echo "woken_lsb = $&woken_lsb"
echo "settled_lsb = $&settled_lsb"
echo "energy_nj = $&energy_nj"
echo "flags = $&flags"
echo "asleep_ua = $&asleep_ua"

* A start before ready would measure a start that waited, not the first
* reading after ready, and a channel that was not asleep before en would
* compare two settled channels. An awake channel draws about 47 uA, and an
* asleep one under 1 uA while its switch drivers take the reset vector.
if t_start < t_ready
  echo "wake: start came before ready, reading not taken"
else
  if asleep_ua > 5
    echo "wake: the channel drew over 5 uA before en rose, reading not taken"
  else
    if flags < 0.5
      echo "shift_lsb = $&shift_lsb"
    else
      echo "wake: reading void, flags set"
    end
  end
end
.endc

.end
