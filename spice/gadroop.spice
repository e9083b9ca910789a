* ============================================================================
* gadroop.spice  Droop sensing channel
* ============================================================================

.include gadroop_bias.spice
.include gadroop_core.spice
.include gadroop_comp.spice

.subckt gadroop vdda vddd vss iref vsense trk_a bot_a trk_b bot_b ped ramp cmp en bypass

XBIAS  vdda vss iref iramp icomp vped vddd en gadroop_bias
XCORE  vddd vss vsense va vb vped iramp trk_a bot_a trk_b bot_b ped ramp en bypass gadroop_core
XCOMP  vdda vddd vss va vb icomp cmp en gadroop_comp

* estimated wiring between the core and the comparator
XWva   va vss cparasitic c=40f                                             $ 150 um of Metal2 to the comparator
XWvb   vb vss cparasitic c=40f
XWped  vped vss cparasitic c=20f
XWramp iramp vss cparasitic c=20f

.ends gadroop
