* ============================================================================
* gadroop_bias.spice  Cascoded reference mirrors and pedestal tap
* ============================================================================

.subckt gadroop_bias vdda vss iref iramp icomp vped vddd en

* ----------------------------------------------------------------------------
* NMOS reference, wide-swing cascode
* ----------------------------------------------------------------------------
* Rb lifts the cascode gate 0.25 V above the diode so the outputs comply
* down to about 0.45 V.
XRbn   iref ngate vss  rhigh w=0.5u l=18.4u b=0                              $ 5 uA x 50k = 0.25 V
XMn1c  ngate iref nmid vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ cascode, gm/ID 14, L 1u, sizing/tables/gmid_hv_nmos_tt.csv
XMn1   nmid ngate vss vss  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ diode, gm/ID 8 at 1.25 uA/um, L 2u for matching, sizing/tables/gmid_hv_nmos_tt.csv

* comparator tail reference, 5 uA
XMn2   ncomp ngate vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 1:1 with Mn1
XMn2c  icomp iref ncomp vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ cascode as Mn1c

* PMOS turnaround, 5 uA
XMn3   nturn ngate vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 1:1 with Mn1
XMn3c  pcasc iref nturn vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ cascode as Mn1c

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* With en low, iref and ngate are pulled to vss and every mirror stops, so
* the PMOS side, the comparator's tail and the pedestal tap follow with no
* pull-up of their own. The pull-downs are driven from vddd, because a
* level shifter on vdda would put 3.6 V on sg13_hv gates at ff_hot.
XMEn   enb   en    vss  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ inverter on vddd, L 0.5u for low leakage in standby, sizing/tables/gmid_lv_nmos_ff_hot.csv
XMEp   enb   en    vddd vddd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as XMEn
XMDr   iref  enb   vss  vss  sg13_hv_nmos w=2u   l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ 16 uA at 1.08 V gate (ss_cold), over the 5 uA reference, sizing/tables/gmid_hv_nmos_ss_cold.csv
XMDg   ngate enb   vss  vss  sg13_hv_nmos w=1u   l=1u   ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 8 uA at 1.08 V gate (ss_cold), sizing/tables/gmid_hv_nmos_ss_cold.csv

* ----------------------------------------------------------------------------
* PMOS mirror from vdda, wide-swing cascode
* ----------------------------------------------------------------------------
* Every PMOS gate here is referred to vdda and the reference current is set
* by the NMOS side, so vdda ripple leaves the output currents alone. Rbp sits
* on an n-well tied to vdda so that its body does not pull pgate off vdda.
XRbp   pgate pcasc vdda rhigh w=0.5u l=18.4u b=0                             $ 5 uA x 50k = 0.25 V
XMp1   pmid pgate vdda vdda sg13_hv_pmos w=10u l=2u ng=5 as=2.16p ad=2.16p ps=14.16u pd=14.16u    $ diode, gm/ID 7 at 0.5 uA/um, L 2u, sizing/tables/gmid_hv_pmos_tt.csv
XMp1c  pgate pcasc pmid vdda sg13_hv_pmos w=16u l=1u ng=5 as=3.46p ad=3.46p ps=21.36u pd=21.36u $ cascode, gm/ID 12, L 1u, sizing/tables/gmid_hv_pmos_tt.csv

* ramp reference, 1 uA
XMp2   pramp pgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ one finger of Mp1, 1:5
XMp2c  iramp pcasc pramp vdda sg13_hv_pmos w=3.2u l=1u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u $ cascode at the same density as Mp1c

* pedestal current, 10 uA
XMp3   pped pgate vdda vdda sg13_hv_pmos w=20u l=2u ng=10 as=4.32p ad=3.6p ps=28.32u pd=23.6u    $ ten fingers of Mp1, 2:1
XMp3c  vped pcasc pped vdda sg13_hv_pmos w=32u l=1u ng=10 as=6.91p ad=5.76p ps=42.72u pd=35.6u $ cascode at the same density as Mp1c

* ----------------------------------------------------------------------------
* Pedestal tap
* ----------------------------------------------------------------------------
* 10 uA in 1.62 kOhm gives 16.2 mV, which lands 16 mV on node A after the
* division by its 0.1 pF of wiring. The cmim filters what is left of vdda.
XRped  vped vss vss rppd w=1u l=6.05u b=0                                   $ 260 ohm/sq, 1.62 kOhm
XCped  vped vss cap_cmim w=51.6u l=51.6u                                    $ 4 pF, pole 24 MHz alone, 8 MHz with C_A

.ends gadroop_bias
