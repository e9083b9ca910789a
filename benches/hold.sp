Gadroop hold: leakage into node A over the longest window
* ============================================================================
* hold.sp  Drift of held node A over the longest window
* ============================================================================

.include ../spice/gadroop_core.spice
.include ../spice/gadroop_comp.spice

.param vdd=3.3 vddd=1.2
.param v1=0.6 droop=0
.param tcycle=10n tshort=0.5u thold=40.95u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdda     vdda     0        {vdd}
Vddd     vddd     0        {vddd}

* ----------------------------------------------------------------------------
* Sensed domain
* ----------------------------------------------------------------------------
* During the long hold vsense can fall by droop, as in a measurement window,
* and it comes back in the pedestal state. The tracking PMOS's well follows
* vin, so a droop puts its drain junction on node A in forward bias.
Vreg     reg_out  0        pwl(0 {v1} {tbot2+tcycle} {v1} {tped2-66*tcycle} {v1-droop}
+                              {tped2} {v1-droop} {tped2+tcycle} {v1})
Rreg     reg_out  vsense   10
Cdomain  vsense   0        1n

* ----------------------------------------------------------------------------
* Bias block outputs
* ----------------------------------------------------------------------------
* iramp and icomp stand for cascoded mirror drains. vped is the rppd tap
* behind its 4 pF filter.
Iiramp   vdda     iramp    1u
Riramp   vdda     iramp    1g
XWiramp  iramp    0        cparasitic c=20f
Iicomp   icomp    0        5u
Ricomp   icomp    0        50Meg
XWicomp  icomp    0        cparasitic c=10f
Vped     ped_src  0        16.2m
Rped     ped_src  vped     1.62k
Cped     vped     0        4p

* ----------------------------------------------------------------------------
* Switch vector, as the logic drives it
* ----------------------------------------------------------------------------
* A is held twice, for tshort and then for thold. Each hold opens bot_a, then
* trk_a a cycle later, and ends in the pedestal state, where the plate is on
* vped again and node A shows the charge that it kept. Re-tracking takes 128
* cycles between the two. B tracks throughout and the sink stays steered to
* its dump node.
.param tbot1 = 300n
.param tped1 = {tbot1 + tcycle + tshort}
.param tbot2 = {tped1 + 40*tcycle + tcycle + 128*tcycle}
.param tped2 = {tbot2 + tcycle + thold}
.param tedge = 100p

Vbot_a   bot_a_src 0       pwl(0 {vddd} {tbot1} {vddd} {tbot1+tedge} 0
+                              {tped1+41*tcycle} 0 {tped1+41*tcycle+tedge} {vddd}
+                              {tbot2} {vddd} {tbot2+tedge} 0)
Rbot_a   bot_a_src bot_a   1k
Vtrk_a   trk_a_src 0       pwl(0 {vddd} {tbot1+tcycle} {vddd} {tbot1+tcycle+tedge} 0
+                              {tped1+41*tcycle} 0 {tped1+41*tcycle+tedge} {vddd}
+                              {tbot2+tcycle} {vddd} {tbot2+tcycle+tedge} 0)
Rtrk_a   trk_a_src trk_a   1k
Vped_sw  ped_sw_src 0      pwl(0 0 {tped1} 0 {tped1+tedge} {vddd} {tped1+40*tcycle} {vddd}
+                              {tped1+40*tcycle+tedge} 0
+                              {tped2} 0 {tped2+tedge} {vddd} {tped2+40*tcycle} {vddd}
+                              {tped2+40*tcycle+tedge} 0)
Rped_sw  ped_sw_src ped    1k
Vtrk_b   trk_b_src 0       {vddd}
Rtrk_b   trk_b_src trk_b   1k
Vbot_b   bot_b_src 0       {vddd}
Rbot_b   bot_b_src bot_b   1k
Vramp    ramp_src 0        0
Rramp    ramp_src ramp     1k
Ven      en_src   0        {vddd}
Ren      en_src   en       1k
Vbypass  bypass_src 0      0
Rbypass  bypass_src bypass 1k

* ----------------------------------------------------------------------------
* Core and comparator
* ----------------------------------------------------------------------------
XCORE    vddd 0 vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass gadroop_core
XCOMP    vdda vddd 0 va vb icomp cmp en gadroop_comp
* estimated wiring between the core and the comparator
XWva     va       0        cparasitic c=40f
XWvb     vb       0        cparasitic c=40f
XWped    vped     0        cparasitic c=20f

* synchroniser input, one standard-cell inverter
XLN      sync     cmp      0      0     sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XLP      sync     cmp      vddd   vddd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XWcmp    cmp      0        cparasitic c=5f

.options method=gear reltol=1e-4
.tran 10n {tped2+41*tcycle}

* ----------------------------------------------------------------------------
* Drift and leakage
* ----------------------------------------------------------------------------
* With bot_a and ped both off, the plate drifts by several mV while A is
* held, and node A follows it. The reading never sees that drift, because
* the pedestal state puts the plate back on vped, so node A is read in each
* pedestal state, 2 cycles before its end. The difference of the two
* readings is the charge that node A gained in the longer hold, and the
* switches' kicks cancel in it as they do in the zero conversion. Node A is
* taken against vsense in mV because meas keeps seven digits.
* leak_a_pa takes node A as 8.15 pF (8 pF and 0.15 pF of parasitics), so it
* is off by up to 10 percent at the cap_cmim corners. Keep abstol and vntol
* at their defaults: with 1e-16 and 1e-10 (reltol 1e-6) the floating node
* showed a false -3.3 pA at tt and ss_cold.
.control
set num_threads=1
save v(va) v(vsense) v(trk_a) v(ped)
run

meas tran open_1 when v(trk_a)=0.6 fall=1
meas tran open_2 when v(trk_a)=0.6 fall=2
meas tran shut_1 when v(ped)=0.6 rise=1
meas tran shut_2 when v(ped)=0.6 rise=2
meas tran end_1 when v(ped)=0.6 fall=1
meas tran end_2 when v(ped)=0.6 fall=2
let read_1 = end_1 - 20n
let read_2 = end_2 - 20n
let above_mv = 1e3 * (v(va) - v(vsense))
meas tran above_short find above_mv at=$&read_1
meas tran above_long find above_mv at=$&read_2

let hold_short = shut_1 - open_1
let hold_long = shut_2 - open_2
let rate = 1e-3 * (above_long - above_short) / (hold_long - hold_short)
let leak_a_pa = 1e12 * 8.15p * rate
let drift_long_lsb = rate * 40.95u / 0.25m
let hold_long_us = 1e6 * hold_long

echo "hold_long_us = $&hold_long_us"
echo "leak_a_pa = $&leak_a_pa"
echo "drift_long_lsb = $&drift_long_lsb"
.endc

.end
