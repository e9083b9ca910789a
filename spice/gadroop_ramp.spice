* ============================================================================
* gadroop_ramp.spice  cascoded 200 nA ramp sink with steering
* ============================================================================

.subckt gadroop_ramp vddd vss out iramp ramp en bypass

* ----------------------------------------------------------------------------
* Reference, five units
* ----------------------------------------------------------------------------
* The stacked diodes set the sink's cascode gate, so every bottom device,
* reference and sink alike, sits at the same VDS (one VGS).
* Each 4 um unit is drawn as two 2 um halves, interleaved as RRRSRR|RRSRRR.
XMCR1a iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 23 (tt) at 50 nA/um, L 10u for low DIBL, gmid_lv_nmos_tt.csv
XMCR1b iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; other half
XMCR2a iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMCR1a
XMCR2b iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; other half
XMCR3a iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMCR1a
XMCR3b iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; other half
XMCR4a iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMCR1a
XMCR4b iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; other half
XMCR5a iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMCR1a
XMCR5b iramp iramp ref vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; other half
XMR1a  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; gm/ID 26 (tt) to 32 (ss_cold) at 50 nA/um, VGS 0.12 to 0.27 V, gmid_lv_nmos_*.csv
XMR1b  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; other half
XMR2a  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMR1a
XMR2b  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; other half
XMR3a  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMR1a
XMR3b  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; other half
XMR4a  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMR1a
XMR4b  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; other half
XMR5a  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMR1a
XMR5b  ref   ref   vss vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; other half

* ----------------------------------------------------------------------------
* Gate filters
* ----------------------------------------------------------------------------
* XRB takes its gate from iramp, not vddd. With vddd on its gate, gate
* tunnelling at ff and 85 C lifted the sink gate by 0.9 mV (2 % of current).
XRB   ref   iramp gate  vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 4 MOhm at tt, long L, low VGS
XCB   gate  vss   cap_cmim w=52u l=52u                                                             ; 4 pF, corner near 10 kHz, kT/C on the gate 32 uV
XRC   iramp vddd  cgate vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; triode, about 340 kOhm at tt, long L
XCC   cgate vss   cap_cmim w=18u l=18u                                                             ; 0.5 pF, corner near 1 MHz

* ----------------------------------------------------------------------------
* Sink, one unit
* ----------------------------------------------------------------------------
XMSa   tail  gate  vss  vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit of XMR1a, 5:1
XMSb   tail  gate  vss  vss sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; other half
XMCa   drain cgate tail vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of XMCR1a
XMCb   drain cgate tail vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; other half

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------
* The sink never turns off. With ramp low its current comes from the dump
* follower, which holds drain at 0.50 to 0.58 V over corners, so XMO sits
* at VGS of -0.5 V or below.
XMO   out   on    drain vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small drain on out for leakage, R_on well under 10 kOhm
XMD   dump  off   drain vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same as XMO, so both edges kick alike

* ----------------------------------------------------------------------------
* Dump level
* ----------------------------------------------------------------------------
* XMH follows vhold, which is built from a copy of the reference current and
* does not move with vddd. drain hands node A C_drain times its step as each
* ramp starts, and with XMH's gate on vddd that charge followed vddd between
* the two conversions of a reading. At ss_cold XMO is not fully on during a
* ramp and holds drain one VGS below vddd, so dump is set above that level
* and XMD, matched to XMO, then holds drain at the same level in both states.
XMH   vddd  vhold dump  vss  sg13_lv_nmos w=4u    l=1u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; dump follower, 50 nA/um, gm/ID 30 (tt), VGS 0.12 to 0.34 V with its source at dump, gmid_lv_nmos_*.csv
XMHM  pmir  ref   vss   vss  sg13_lv_nmos w=1u    l=5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; half of XMR1a, 50 nA
XMHP  pmir  pmir  vddd  vddd sg13_lv_pmos w=1u    l=5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; mirror diode, L 5u for output resistance, gmid_lv_pmos_tt.csv
XMHQ  vhold pmir  vddd  vddd sg13_lv_pmos w=1u    l=5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; 1:1 with XMHP, 50 nA into vhold
XMHR  vlow  vlow  vhold vhold sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; upper diode, 0.33 uA/um, VSG 0.46 to 0.58 V, gmid_lv_pmos_*.csv
XMHS  vlow  vlow  vss   vss  sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; lower diode, 0.33 uA/um, VGS 0.19 to 0.38 V, gmid_lv_nmos_*.csv

* ----------------------------------------------------------------------------
* Steering drivers
* ----------------------------------------------------------------------------
XI1N  off   ramp  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum driver, load under 5 fF, delay_lv_buffer.csv
XI1P  off   ramp  vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XI1N
XI2N  on    off   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XI1N
XI2P  on    off   vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XI1N

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* The pull-down sits on ref, not on gate, because its leakage across the
* 4 MOhm filter would move the sink by about 1 % at ff and 85 C. It is kept
* at the shortest L because long sg13_lv NMOS leak more here (lower
* threshold): 0.21 nA at ff and 85 C against 1.4 nA at 10 um, 0.02 % of iramp.
XE1N  en_n  en    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XI1N
XE1P  en_n  en    vddd vddd sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XI1P
XMPD  ref   en_n  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; off leakage 0.21 nA at ff_hot, the shortest L

* ----------------------------------------------------------------------------
* Filter bypass
* ----------------------------------------------------------------------------
* The switch is driven straight from bypass and its dummy from the inverter,
* so the switch is open before the dummy takes its charge back from gate.
* A transmission gate shorts the cascode filter too. Its triode resistor
* reaches several MOhm at ss and -40 C, and the charge that the 0.5 pF drew
* through it held the reference stack low for microseconds after the bypass
* opened. An NMOS alone at 1.08 V does not conduct at the 0.6 V of iramp.
* Opening both moves the sink by -0.02, +0.07 and -0.16 % at tt, ss_cold and
* ff_hot 0.3 to 0.5 us later (bypass.sp, extracted). The ff_hot part is the
* cascode gate's kick, which XRC settles within 0.01 % about 1.4 us after
* the opening (wake_sink, extracted, ff_hot). The held error stays under
* 0.04 % at every corner.
XB1N  bypass_n bypass   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XI1N
XB1P  bypass_n bypass   vddd vddd sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XI1P
XMBY  ref      bypass   gate vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; R_on 9 kOhm at ss_cold, 36 ns on the 4 pF
XMBD  gate     bypass_n gate vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dummy at half XMBY's W takes back its charge, bypass.sp before XMBC: +0.05 % extracted, -0.15 % without the dummy
XMBC  iramp    bypass   cgate vss  sg13_lv_nmos w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; gate with XMBP, L 1u for the lower threshold, so both halves conduct near 0.6 V at ss_cold
XMBP  iramp    bypass_n cgate vddd sg13_lv_pmos w=1u    l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; opposite charge to XMBC's

.ends gadroop_ramp
