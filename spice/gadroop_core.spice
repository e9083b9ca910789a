* ============================================================================
* gadroop_core.spice  Hold capacitors, switches and ramp sink
* ============================================================================

.include gadroop_sampler.spice
.include gadroop_ramp.spice

.subckt gadroop_core vddd vss vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass

* capacitor A, V1 and the ramp
XA     vddd vss vsense va vped trk_a bot_a ped gadroop_sampler
XR     vddd vss va iramp ramp en bypass gadroop_ramp

* capacitor B, V2; its pedestal switch goes to vss to match A's junctions
XB     vddd vss vsense vb vss  trk_b bot_b ped gadroop_sampler

* dummy of the steering switch beside B's tracking gate, so vb carries the
* same junction and gate overlap as va; both ends on vb, so no channel current flows
XMOB   vb     vss    vb     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; the steering switch XR.XMO's size

.ends gadroop_core
