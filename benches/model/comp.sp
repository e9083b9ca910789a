Gadroop model: comparator offset, fall delay on the ramp, rise delay on the pedestal
* ============================================================================
* comp.sp  Comparator offset and delays for the model
* ============================================================================
* The comparator's inputs come from testbench sources through 1 kOhm onto
* 8 pF, and its tail current from the bias block, which also feeds the core
* as in the channel. The core tracks a 0.6 V domain with the sink steered to
* its dump node.

* header, cells and measured ramp, filled in by model_blocks.py
.include header.spice
.include cells.spice

.param vcm=0.6 offset=0 slope=24.6e3 pedestal=16m
.param tdown = 300n
.param tlow  = {tdown + 2 * pedestal / slope}
.param trest = 1.9u
.param tstep = 2.3u

* ----------------------------------------------------------------------------
* Supplies, reference and domain
* ----------------------------------------------------------------------------
Vdda     vdda 0        {vdd}
Vddd     vddd 0        {vddd}
Vhalf    half 0        {vddd/2}
Iref     vdda iref     5u
Rref     vdda iref     1g

Vdomain  dom 0         {vcm}
Rdomain  dom vsense    10
Cdomain  vsense 0      1n

* ----------------------------------------------------------------------------
* Bias block and core
* ----------------------------------------------------------------------------
Vtrk     trk_s 0       {vddd}
Vbot     bot_s 0       {vddd}
Voff     off_s 0       0
Rtrka    trk_s trk_a   1k
Rbota    bot_s bot_a   1k
Rtrkb    trk_s trk_b   1k
Rbotb    bot_s bot_b   1k
Rped     off_s ped     1k
Rramp    off_s ramp    1k
Ven      en_s  0       {vddd}
Ren      en_s  en      1k
Rbypass  off_s bypass  1k

XBIAS    vdda 0 iref iramp icomp vped vddd en gadroop_bias
XCORE    vddd 0 vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass gadroop_core
XWva     va 0          cparasitic c=40f
XWvb     vb 0          cparasitic c=40f
XWped    vped 0        cparasitic c=20f
XWramp   iramp 0       cparasitic c=20f

* ----------------------------------------------------------------------------
* Comparator inputs
* ----------------------------------------------------------------------------
* inp starts one pedestal above the trip point and falls through it at the
* ramp's slope to one pedestal below, so the overdrive grows after the trip
* as it does on node A. It then rests 1 mV below the trip point and steps up
* by one pedestal.
Vsn      sn 0          {vcm}
Rsn      sn inn        1k
XCn      inn 0         cap_cmim w=73u l=73u
Vsp      sp 0          {vcm}
Vwave    wave sp       pwl(0 {offset+pedestal} {tdown} {offset+pedestal} {tlow} {offset-pedestal}
+                          {trest} {offset-pedestal} {trest+100n} {offset-1m}
+                          {tstep} {offset-1m} {tstep+1n} {offset+pedestal-1m})
Rsp      wave inp      1k
XCp      inp 0         cap_cmim w=73u l=73u

XCOMP    vdda vddd 0 inp inn icomp cmp en gadroop_comp

* next stage, a synchroniser input
XMln     cmp_b cmp 0 0       sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
XMlp     cmp_b cmp vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.29p ad=0.29p ps=2.36u pd=2.36u

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(half)

* ----------------------------------------------------------------------------
* Offset, inp less inn at the trip
* ----------------------------------------------------------------------------
dc Vsp 0.57 0.63 0.0001
meas dc trip_v find v(inp) when v(cmp)=v(half) cross=1
meas dc inn_v find v(inn) when v(cmp)=v(half) cross=1
let offset_v = trip_v - inn_v
set offset_s = "$&offset_v"

* ----------------------------------------------------------------------------
* Delays from the trip crossing to the output's half-rail crossing
* ----------------------------------------------------------------------------
alterparam offset = $&offset_v
reset
tran 0.5n 3.3u
let gap = v(inp) - v(inn) - $offset_s
meas tran down_at when gap=0 fall=1
meas tran fall_at when v(cmp)=v(half) fall=1
meas tran up_at when gap=0 rise=1
meas tran rise_at when v(cmp)=v(half) rise=1

let comparator_offset = $offset_s
let crossing_down = down_at
let output_fall = fall_at
let crossing_up = up_at
let output_rise = rise_at
print comparator_offset crossing_down output_fall crossing_up output_rise
.endc

.end
