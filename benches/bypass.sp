Gadroop ramp: sink current step as the filter bypass opens
* ============================================================================
* bypass.sp  Charge left on the sink gate by the bypass switch
* ============================================================================

.param vdd=3.3 vddd=1.2
.param topen=3u tedge=100p

.include ../spice/gadroop_core.spice

* ----------------------------------------------------------------------------
* Supplies, bias and node A
* ----------------------------------------------------------------------------
Vdda     vdda 0        {vdd}
Vddd     vddd 0        {vddd}
Iramp    vdda iramp    1u
Rramp    vdda iramp    1g
XWramp   iramp 0       cparasitic c=20f
Vnode    node 0        0.6

* ----------------------------------------------------------------------------
* Controls through the logic's source impedance
* ----------------------------------------------------------------------------
Vramp    ramp_s 0      {vddd}
Ven      en_s   0      {vddd}
Vbypass  bypass_s 0    pwl(0 {vddd} {topen} {vddd} {topen+tedge} 0)
Rramp2   ramp_s ramp   1k
Ren      en_s   en     1k
Rbypass  bypass_s bypass 1k

* ----------------------------------------------------------------------------
* Core with every switch of node A open and the ramp on
* ----------------------------------------------------------------------------
* Node A is held by Vnode, so its current is the sink's.
Vsense   vsense 0      0.6
Vlow     low    0      0
Vhigh    high_s 0      {vddd}
Rhigh    high_s high   1k
XCORE    vddd 0 vsense node vb vped iramp low low high high low ramp en bypass gadroop_core
Rped     vped 0        1.6k

.options method=gear reltol=1e-4
.tran 1n 3.6u

.control
set num_threads=1
save i(vnode)
run

* sink current with the bypass closed, then 0.3 to 0.5 us after it opens
meas tran i_closed avg i(vnode) from=2.6u to=2.95u
meas tran i_open avg i(vnode) from=3.3u to=3.5u
let step_pct = 100 * (i_open - i_closed) / i_closed

let sink_na = -1e9 * i_closed
echo "sink_na = $&sink_na"
echo "step_pct = $&step_pct"
.endc

.end
