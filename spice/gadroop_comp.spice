* ============================================================================
* gadroop_comp.spice  Continuous-time comparator, hv preamp, vddd output
* ============================================================================

.subckt gadroop_comp vdda vddd vss inp inn icomp out en

* ----------------------------------------------------------------------------
* Tail bias from icomp
* ----------------------------------------------------------------------------
* Every resistor in this block is drawn over an n-well tied to vdda (bn =
* vdda). With bn on vss, the poly's capacitance to substrate pulled the bias
* nodes off the rail at each ripple edge, and the tail current followed.
XMB1   bmid  pb    vdda  vdda  sg13_hv_pmos w=10u l=1u    ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ mirror diode, gm/ID 9.5 at 5 uA, L 1u, sizing/tables/gmid_hv_pmos_tt.csv
XMB2   pb    icomp bmid  bmid  sg13_hv_pmos w=1u  l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ cascode at MT2's density, gm/ID 4.6, L 0.5u, sizing/tables/gmid_hv_pmos_tt.csv
XRB    pb    icomp vdda        rppd  w=0.5u l=270u b=0                                                 $ 140 kOhm, 0.68 V leaves MT1 0.5 V across, low TC

* bias filters, 100 ns
XRF1   pb    pbf   vdda        rhigh w=0.5u l=73u b=0                                                  $ 200 kOhm
XCF1   vdda  pbf   cap_cmim w=18u l=18u                                                                $ 0.49 pF to the rail
XRF2   icomp pcf   vdda        rhigh w=0.5u l=73u b=0                                                  $ 200 kOhm
XCF2   vdda  pcf   cap_cmim w=18u l=18u                                                                $ 0.49 pF to the rail

* ----------------------------------------------------------------------------
* Tail source, 10 uA
* ----------------------------------------------------------------------------
* MT2 is kept small because its drain capacitance is the last path from the
* vdda ripple into the tail. Ct spreads the charge it injects over a few ns.
XMT1   tmid  pbf   vdda  vdda  sg13_hv_pmos w=20u l=1u    ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ 2:1 with MB1, gm/ID 9.5, L 1u, sizing/tables/gmid_hv_pmos_tt.csv
XMT2   tail  pcf   tmid  tmid  sg13_hv_pmos w=2u  l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ cascode, gm/ID 5.1, L 0.5u, sizing/tables/gmid_hv_pmos_tt.csv
XCt    tail  vss   cap_cmim w=20u l=20u                                                                $ 0.6 pF

* ----------------------------------------------------------------------------
* Input pair and diode loads
* ----------------------------------------------------------------------------
* The pair sits in its own n-well on the tail node, so vdda cannot reach it
* through the body.
XM1    n1    inp   tail  tail  sg13_hv_pmos w=32u l=0.75u ng=1 as=10.9p ad=10.9p ps=64.68u pd=64.68u  $ gm/ID 15.6 at 5 uA, 24 um2 for 1.3 mV sigma, sizing/tables/gmid_hv_pmos_tt.csv
XM2    n2    inn   tail  tail  sg13_hv_pmos w=32u l=0.75u ng=1 as=10.9p ad=10.9p ps=64.68u pd=64.68u  $ matched to XM1
XM3    n1    n1    vss   vss   sg13_hv_nmos w=12u l=7.5u  ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ gm/ID 7.1, 90 um2, holds n1 under 0.95 V, sizing/tables/gmid_hv_nmos_tt.csv
XM4    n2    n2    vss   vss   sg13_hv_nmos w=12u l=7.5u  ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ matched to XM3

* ----------------------------------------------------------------------------
* Turnaround into the vddd domain
* ----------------------------------------------------------------------------
XM5    x     n1    vss   vss   sg13_hv_nmos w=12u l=7.5u  ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 1:1 with XM3, gm/ID 7.1, sizing/tables/gmid_hv_nmos_tt.csv
XM6    m     n2    vss   vss   sg13_hv_nmos w=12u l=7.5u  ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 1:1 with XM4
XM7    m     m     vddd  vddd  sg13_lv_pmos w=8u  l=2u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ gm/ID 10.3, L 2u, 16 um2 for matching, sizing/tables/gmid_lv_pmos_tt.csv
XM8    x     m     vddd  vddd  sg13_lv_pmos w=8u  l=2u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matched to XM7

* The cap at x narrows the comparator's bandwidth. The noise bench gives
* 27 uV at the two crossings of a reading at tt, against 56 uV without the
* cap and with the earlier inverter stage.
* The cap goes to vddd, and XM9 takes the threshold from vddd, so x slews
* the same distance whatever vddd does. With the cap on vss and an
* inverter's threshold at half of vddd, the ramp crossing followed vddd.
XCx    x     vddd  cap_cmim w=11u l=11u                                                               $ 0.18 pF, ramp delay about 22 counts at tt

* ----------------------------------------------------------------------------
* Bottom clamp at x
* ----------------------------------------------------------------------------
* Two diodes from vddd keep x within about 0.8 to 1 V of vddd while the
* offset holds the preamp down before the pedestal, so x rises about the
* same distance to the trip of XM9 at every corner. With x free to fall to
* near 0 V, the rise time at which a zero conversion read early grew with
* vddd from ss_cold to ff_hot. Near the trip each diode has about 0.23 V
* across it and leaks about 1 nA at tt.
XMC1   c     c     vddd  vddd  sg13_lv_pmos w=1u  l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gm/ID 11 at 0.5 uA, L 2u, sizing/tables/gmid_lv_pmos_tt.csv
XMC2   x     x     c     c     sg13_lv_pmos w=1u  l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ matched to XMC1, own n-well on c

* ----------------------------------------------------------------------------
* Power-down pull-ups
* ----------------------------------------------------------------------------
* With en low the bias block stops the tail, and x and y go to vddd, so the
* clamp diodes and XM9 have nothing across them and out is low. Holding x
* low instead would put all of vddd across the clamp diodes.
* The pull-ups let go about 0.5 us after en rises, once the preamp has woken
* and XM9 holds y. Released with en directly, y floated at vddd, and the
* pull-up's channel charge and the rise of n2 through XM10 lifted it to
* 1.42 V at ff_hot, over the 1.32 V allowed on an sg13_lv gate.
XRen   en    eng   vdda        rhigh w=0.5u l=365u b=0                                                 $ 1 MOhm
XCen   eng   vddd  cap_cmim w=18u l=18u                                                                $ 0.49 pF, 0.5 us
XMPx   x     eng   vddd  vddd  sg13_lv_pmos w=0.15u l=1u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 3 uA on at ss_cold, about 20 pA off at ff_hot, L 1u, sizing/tables/gmid_lv_pmos_*.csv
XMPy   y     eng   vddd  vddd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 62 uA on at ss_cold, about 1 nA off at ff_hot, stiff so that n2's rise lifts y under 0.2 mV, sizing/tables/gmid_lv_pmos_*.csv

* ----------------------------------------------------------------------------
* Threshold from vddd and output inverter
* ----------------------------------------------------------------------------
XM9    y     x     vddd  vddd  sg13_lv_pmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ trips at 0.45 V below vddd, gm/ID 15 at 1 uA, L 0.5u, sizing/tables/gmid_lv_pmos_tt.csv
XM10   y     n2    vss   vss   sg13_hv_nmos w=2.4u  l=7.5u  ng=1 as=0.82p  ad=0.82p  ps=5.48u pd=5.48u   $ 1:5 with XM4, 1 uA, gm/ID 7.1, sizing/tables/gmid_hv_nmos_tt.csv
XM11   out   y     vss   vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u  $ standard-cell inverter size
XM12   out   y     vddd  vddd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u  $ standard-cell inverter size

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
XWinp  inp   vss   cparasitic c=3f
XWinn  inn   vss   cparasitic c=3f
XWn1   n1    vss   cparasitic c=2f
XWn2   n2    vss   cparasitic c=2f
XWx    x     vss   cparasitic c=2f
XWc    c     vss   cparasitic c=1f
XWy    y     vss   cparasitic c=1f
XWen   en    vss   cparasitic c=2f
XWeng  eng   vss   cparasitic c=1f

.ends gadroop_comp
