Gadroop ramp: sink current and compliance at node A of the core
* ============================================================================
* ramp.sp  Ramp sink current over node A, through the core
* ============================================================================

.param vdd=3.3 vddd=1.2
.param v1=0.6

.include ../spice/gadroop_bias.spice
.include ../spice/gadroop_core.spice
.include ../spice/gadroop_comp.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdda     vdda 0       {vdd}
Vddd     vddd 0       {vddd}
Iref     vdda iref    5u
Rref     vdda iref    1g

* ----------------------------------------------------------------------------
* Sensed domain
* ----------------------------------------------------------------------------
Vdomain  dom 0        {v1}
Rdomain  dom vsense   10
Cdomain  vsense 0     1n

* ----------------------------------------------------------------------------
* Switch vector
* ----------------------------------------------------------------------------
* Every switch of capacitor A is open and the ramp is on, so the only DC
* path from node A is the sink. Capacitor B tracks the domain.
Vtrka    trka_s 0     0
Vbota    bota_s 0     0
Vped     ped_s  0     0
Vramp    ramp_s 0     {vddd}
Vtrkb    trkb_s 0     {vddd}
Vbotb    botb_s 0     {vddd}
Rtrka    trka_s trk_a 1k
Rbota    bota_s bot_a 1k
Rped     ped_s  ped   1k
Rramp    ramp_s ramp  1k
Rtrkb    trkb_s trk_b 1k
Rbotb    botb_s bot_b 1k
Ven      en_s   0     {vddd}
Vbypass  byp_s  0     0
Ren      en_s   en    1k
Rbypass  byp_s  bypass 1k

* ----------------------------------------------------------------------------
* Channel blocks
* ----------------------------------------------------------------------------
XBIAS    vdda 0 iref iramp icomp vped vddd en gadroop_bias
XCORE    vddd 0 vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass gadroop_core
XCOMP    vdda vddd 0 va vb icomp cmp en gadroop_comp

* synchroniser input on the comparator
XMln     cmp_b cmp 0 0       sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.52u pd=1.52u
XMlp     cmp_b cmp vddd vddd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u

* node A held by the sweep source
Vforce   va 0         0.82

* The probe reads the current into the core's iramp port (its seventh).
.probe i(xcore,7)

* Capacitor A's bottom plate has no DC path with its switches open. A
* 10 TOhm shunt on every node defines it and adds 0.08 pA at 0.82 V.
.options rshunt=1e13

.control
set num_threads=1
save i(vforce) i(xcore:iramp)

* ----------------------------------------------------------------------------
* Sink current over node A
* ----------------------------------------------------------------------------
dc Vforce 0.40 0.82 0.01
let isink = -i(vforce)
let top = length(isink) - 1
let i_ref = isink[top]
let current_error_pct = 100 * vecmax(abs(isink - i_ref)) / i_ref
let i_sink_na = 1e9 * i_ref
let iramp_in = i(xcore:iramp)
let i_iramp_na = 1e9 * iramp_in[top]
print current_error_pct
print i_sink_na
print i_iramp_na
.endc

.end
