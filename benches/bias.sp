Gadroop bias: reference outputs into the core and the comparator
* ============================================================================
* bias.sp  Bias block outputs under their own loads
* ============================================================================

.param vdd=3.3 vddd=1.2
.param v1=0.6

.include ../spice/gadroop_bias.spice
.include ../spice/gadroop_core.spice
.include ../spice/gadroop_comp.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The bias block has a vdda source of its own, so that its current is read
* without the comparator and the reference.
Vdda     vdda 0       {vdd}
Vbias    vdda_bias 0  {vdd}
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
* Switch vector, pedestal state
* ----------------------------------------------------------------------------
* Capacitor A's bottom plate sits on vped and B's on vss, both hold nodes
* float, and the sink runs into its dump node.
Vtrka    trka_s 0     0
Vbota    bota_s 0     0
Vped     ped_s  0     {vddd}
Vramp    ramp_s 0     0
Vtrkb    trkb_s 0     0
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
* Bias block and its loads
* ----------------------------------------------------------------------------
XBIAS    vdda_bias 0 iref iramp icomp vped vddd en gadroop_bias
XCORE    vddd 0 vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass gadroop_core
XCOMP    vdda vddd 0 va vb icomp cmp en gadroop_comp

* synchroniser input on the comparator
XMln     cmp_b cmp 0 0       sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.52u pd=1.52u
XMlp     cmp_b cmp vddd vddd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u

* Probes on the core's iramp port (its seventh) and the comparator's icomp
* port (its sixth) read the currents into each.
.probe i(xcore,7)
.probe i(xcomp,6)

* The hold nodes have no DC path. They start at V1 with node A on the
* pedestal, as after the hold states.
.ic v(va)={v1+16m} v(vb)={v1}

.options method=gear reltol=1e-4
.tran 10n 2u

.control
set num_threads=1
save v(vped) i(vbias) i(xcore:iramp) i(xcomp:icomp)
run

* ----------------------------------------------------------------------------
* Outputs over the last microsecond
* ----------------------------------------------------------------------------
* The figures come from the transient, because a failed operating point
* would silently fall back to a transient one.
meas tran iramp_mean avg i(xcore:iramp) from=1u to=2u
meas tran icomp_mean avg i(xcomp:icomp) from=1u to=2u
meas tran vped_mean avg v(vped) from=1u to=2u
meas tran idda_mean avg i(vbias) from=1u to=2u
let iramp_na = 1e9 * iramp_mean
let icomp_ua = -1e6 * icomp_mean
let vped_mv = 1e3 * vped_mean
let idda_ua = -1e6 * idda_mean
echo "iramp_na = $&iramp_na"
echo "icomp_ua = $&icomp_ua"
echo "vped_mv = $&vped_mv"
echo "idda_ua = $&idda_ua"
.endc

.end
