* ============================================================================
* gadroop_sampler.spice  Bottom-plate sampled 8 pF hold capacitor
* ============================================================================

.subckt gadroop_sampler vddd vss vin top ped_ref trk bot ped

* ----------------------------------------------------------------------------
* Tracking gate
* ----------------------------------------------------------------------------
* L 0.5u keeps R_on at 9.1 kOhm or less from 0.45 to 0.8 V at ss, -40 C and
* 1.08 V (sizing/tables/ron_lv_tgate.csv); 0.13u of the same W runs out of
* overdrive near 0.53 V and reaches 22 kOhm.
* The PMOS n-well is tied to vin, not vddd. With the well on vddd its drain
* junction and gate overlap put 24 pA into the held node at ff and 85 C.
XMtn   vin gate_n top vss   sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ R_on 1.4 to 9.1k over corners with Mtp, sizing/tables/ron_lv_tgate.csv
XMtp   vin gate_p top vin   sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ well on vin, no body effect; same W as Mtn halves its gate leakage

* ----------------------------------------------------------------------------
* Hold capacitor, four 1.97 pF units
* ----------------------------------------------------------------------------
* The unit is trimmed from 36.5 um so that node A, with its extracted wiring,
* switches, sink and comparator input, comes to 8.0 pF. That puts the gain at
* 4.0 counts/mV at tt and centres its spread over the corners in the window.
XC1    top plate cap_cmim w=36.2u l=36.2u                                   $ 1.5 fF/um2, 1.966 pF
XC2    top plate cap_cmim w=36.2u l=36.2u                                   $ unit as XC1
XC3    top plate cap_cmim w=36.2u l=36.2u                                   $ unit as XC1
XC4    top plate cap_cmim w=36.2u l=36.2u                                   $ unit as XC1

* ----------------------------------------------------------------------------
* Bottom-plate switches
* ----------------------------------------------------------------------------
XMbot  plate gate_bot vss vss     sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ full overdrive at 0 V, R_on near 300 ohm
XMped  plate gate_ped ped_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same as Mbot so both plates see equal junctions

* ----------------------------------------------------------------------------
* Switch drivers on vddd
* ----------------------------------------------------------------------------
* One inverter to the PMOS gate and two to the NMOS gate, so the two halves
* of the gate open within one gate delay of each other.
XMd1n  gate_p   trk      vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 20 fF load in under 150 ps, sizing/tables/delay_lv_buffer.csv
XMd1p  gate_p   trk      vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the NMOS for equal edges
XMd2n  gate_n   gate_p   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as Md1n
XMd2p  gate_n   gate_p   vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as Md1p

XMd3n  bot_n    bot      vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as Md1n, one switch gate of 5 fF
XMd3p  bot_n    bot      vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as Md1p
XMd4n  gate_bot bot_n    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as Md1n
XMd4p  gate_bot bot_n    vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as Md1p

XMd5n  ped_n    ped      vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as Md3n
XMd5p  ped_n    ped      vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as Md1p
XMd6n  gate_ped ped_n    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as Md1n
XMd6p  gate_ped ped_n    vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as Md1p

.ends gadroop_sampler
