* ============================================================================
* channel_tb.inc  Channel, logic and sensed-domain testbench
* ============================================================================
* Parameters as for channel_harness.inc.

.include ../../spice/gadroop.spice
.include channel_harness.inc

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT     vdda vddd 0 iref vsense trk_a bot_a trk_b bot_b ped ramp cmp en bypass gadroop
