Gadroop wake_sink: sink current from power-down to settled
* ============================================================================
* wake_sink.sp  Sink current through a wake-up
* ============================================================================
* The bias block and the core wake from power-down as en rises at 100 ns,
* with the filter bypass closed until tbypass, as the logic drives them.
* Node A is held at 0.6 V with the sink steered onto it, so the current into
* Vnode is the sink current. The settled current is taken 30 us after en.

.param vdd=3.3 vddd=1.2
.param tbypass=3.64u tedge=100p

.include ../spice/gadroop_bias.spice
.include ../spice/gadroop_core.spice
.include lib/reference.inc

* ----------------------------------------------------------------------------
* Supplies, reference and node A
* ----------------------------------------------------------------------------
Vdda     vdda 0        {vdd}
Vddd     vddd 0        {vddd}
XREFB    vdda iref en  bench_reference
Vnode    node 0        0.6
Vsense   vsense 0      0.6

* ----------------------------------------------------------------------------
* Controls through the logic's source impedance
* ----------------------------------------------------------------------------
Ven      en_s 0        pwl(0 0 100n 0 {100n+tedge} {vddd})
Ren      en_s en       1k
Vbypass  bypass_s 0    pwl(0 {vddd} {tbypass} {vddd} {tbypass+tedge} 0)
Rbypass  bypass_s bypass 1k
Vramp    ramp_s 0      {vddd}
Rramp    ramp_s ramp   1k
Vlow     low 0         0
Vhigh    high_s 0      {vddd}
Rhigh    high_s high   1k

* ----------------------------------------------------------------------------
* Bias block and core, every switch of node A open
* ----------------------------------------------------------------------------
XBIAS    vdda 0 iref iramp icomp vped vddd en gadroop_bias
XCORE    vddd 0 vsense node vb vped iramp low low high high low ramp en bypass gadroop_core
Rcomp    vdda icomp 100k                 $ comparator tail reference, held near 2.8 V
XWramp   iramp 0 cparasitic c=20f
XWped    vped 0 cparasitic c=20f

.options method=gear reltol=1e-4
.tran 1n 30.1u 0 20n

.control
set num_threads=1
save i(vnode)
run
let sink = -i(vnode)
wrdata wake_sink.txt sink
meas tran settled avg sink from=29.6u to=30.1u
let low_1 = 0.99 * settled
let low_01 = 0.999 * settled
let high_01 = 1.001 * settled
meas tran within_1 when sink=low_1 cross=last
meas tran below_01 when sink=low_01 cross=last
let sink_na = settled * 1e9
let settle_1_us = (within_1 - 100n) * 1e6
let settle_01_us = (below_01 - 100n) * 1e6
echo "sink_na = $&sink_na"
echo "settle_1pct_us = $&settle_1_us"
echo "settle_01pct_us = $&settle_01_us"
.endc

.end
