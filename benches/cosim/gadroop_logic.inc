* ============================================================================
* gadroop_logic.inc
* Gadroop logic in Icarus behind bridges
* ============================================================================

.subckt gadroop_logic_cosim vddd vss rst_n start window_done cmp en
+ v1_code0 v1_code1 v1_code2 v1_code3 v1_code4 v1_code5 v1_code6 v1_code7
+ v1_code8 v1_code9 reg_en trk_a bot_a trk_b bot_b ped ramp run busy done
+ analog_en bypass ready droop0 droop1 droop2 droop3 droop4 droop5 droop6
+ droop7 droop8 droop9 droop10 energy0 energy1 energy2 energy3 energy4 energy5
+ energy6 energy7 energy8 energy9 energy10 energy11 energy12 energy13 energy14
+ energy15 energy16 energy17 energy18 energy19 energy20 overrange clip timeout
+ abort

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

* One threshold at half the rail, so an input is never unknown. Inputs
* and outputs are taken against vss.
ain [%vd(rst_n vss) %vd(start vss) %vd(window_done vss)
+ %vd(cmp vss) %vd(en vss) %vd(v1_code9 vss) %vd(v1_code8 vss)
+ %vd(v1_code7 vss) %vd(v1_code6 vss) %vd(v1_code5 vss) %vd(v1_code4 vss)
+ %vd(v1_code3 vss) %vd(v1_code2 vss) %vd(v1_code1 vss) %vd(v1_code0 vss)]
+ [rst_n_d start_d window_done_d cmp_d en_d v1_code9_d v1_code8_d
+ v1_code7_d v1_code6_d v1_code5_d v1_code4_d v1_code3_d v1_code2_d v1_code1_d
+ v1_code0_d]
+ gadroop_in
.model gadroop_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=20p fall_delay=20p

* ----------------------------------------------------------------------------
* Counting clock, 100 MHz
* ----------------------------------------------------------------------------

* The clock reaches nothing but the logic, so it is made here from a 10 ns
* triangle. Every corner of a source is a breakpoint after which ngspice
* restarts from a tenth of the step, and the four corners of a square clock
* more than doubled the time points of a channel run. Each clock edge is
* taken 0.1 V past a corner of the triangle, in the small steps that follow
* it, because d_cosim cannot take back an event of a step that ngspice then
* rejects. Two toggles and an exclusive-or turn the corners into edges. The
* first rising edge is at 5 ns.
vclock   triangle vss   pwl(0 0 5n {vddd} 10n 0) td=4.58n r=0
aclocklo [%vd(triangle vss)] [corner_low] clock_low
aclockhi [%vd(triangle vss)] [corner_high] clock_high
.model clock_low  adc_bridge in_low=0.1 in_high=0.1 rise_delay=1p fall_delay=1p
.model clock_high adc_bridge in_low={vddd-0.1} in_high={vddd-0.1} rise_delay=1p fall_delay=1p
aclocktp corner_high corner_top clock_inverter
aclockon clock_one clock_pullup
aclockt1 clock_one corner_low ~clock_one ~clock_one half_low half_low_n clock_toggle
aclockt2 clock_one corner_top ~clock_one ~clock_one half_top half_top_n clock_toggle
aclockx  [half_low half_top] clk_d clock_xor
.model clock_inverter d_inverter rise_delay=1p fall_delay=1p
.model clock_pullup   d_pullup
.model clock_toggle   d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model clock_xor      d_xor rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* Vectors reach d_cosim most significant bit first, inputs ahead of
* outputs, in the port order of gadroop_cosim.sv.
alogic [clk_d rst_n_d start_d window_done_d cmp_d en_d v1_code9_d v1_code8_d
+ v1_code7_d v1_code6_d v1_code5_d v1_code4_d v1_code3_d v1_code2_d v1_code1_d
+ v1_code0_d]
+ [reg_en_d trk_a_d bot_a_d trk_b_d bot_b_d ped_d ramp_d run_d busy_d done_d
+ analog_en_d bypass_d ready_d droop10_d droop9_d droop8_d droop7_d droop6_d
+ droop5_d droop4_d droop3_d droop2_d droop1_d droop0_d energy20_d energy19_d
+ energy18_d energy17_d energy16_d energy15_d energy14_d energy13_d energy12_d
+ energy11_d energy10_d energy9_d energy8_d energy7_d energy6_d energy5_d
+ energy4_d energy3_d energy2_d energy1_d energy0_d overrange_d clip_d
+ timeout_d abort_d]
+ gadroop_rtl
.model gadroop_rtl d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/gadroop_logic.vvp"]

* ----------------------------------------------------------------------------
* Output bridges and cell drive
* ----------------------------------------------------------------------------

aout [reg_en_d trk_a_d bot_a_d trk_b_d bot_b_d ped_d ramp_d run_d busy_d done_d
+ analog_en_d bypass_d ready_d droop10_d droop9_d droop8_d droop7_d droop6_d
+ droop5_d droop4_d droop3_d droop2_d droop1_d droop0_d energy20_d energy19_d
+ energy18_d energy17_d energy16_d energy15_d energy14_d energy13_d energy12_d
+ energy11_d energy10_d energy9_d energy8_d energy7_d energy6_d energy5_d
+ energy4_d energy3_d energy2_d energy1_d energy0_d overrange_d clip_d
+ timeout_d abort_d]
+ [%vd(reg_en_s vss) %vd(trk_a_s vss) %vd(bot_a_s vss) %vd(trk_b_s vss)
+ %vd(bot_b_s vss) %vd(ped_s vss) %vd(ramp_s vss) %vd(run_s vss)
+ %vd(busy_s vss) %vd(done_s vss) %vd(analog_en_s vss) %vd(bypass_s vss)
+ %vd(ready_s vss) %vd(droop10_s vss) %vd(droop9_s vss) %vd(droop8_s vss)
+ %vd(droop7_s vss) %vd(droop6_s vss) %vd(droop5_s vss) %vd(droop4_s vss)
+ %vd(droop3_s vss) %vd(droop2_s vss) %vd(droop1_s vss) %vd(droop0_s vss)
+ %vd(energy20_s vss) %vd(energy19_s vss) %vd(energy18_s vss)
+ %vd(energy17_s vss) %vd(energy16_s vss) %vd(energy15_s vss)
+ %vd(energy14_s vss) %vd(energy13_s vss) %vd(energy12_s vss)
+ %vd(energy11_s vss) %vd(energy10_s vss) %vd(energy9_s vss) %vd(energy8_s vss)
+ %vd(energy7_s vss) %vd(energy6_s vss) %vd(energy5_s vss) %vd(energy4_s vss)
+ %vd(energy3_s vss) %vd(energy2_s vss) %vd(energy1_s vss) %vd(energy0_s vss)
+ %vd(overrange_s vss) %vd(clip_s vss) %vd(timeout_s vss) %vd(abort_s vss)]
+ gadroop_out
.model gadroop_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p input_load=1f

* 1 kOhm stands for the output resistance of a standard cell.
rreg_en    reg_en_s    reg_en    1k
rtrk_a     trk_a_s     trk_a     1k
rbot_a     bot_a_s     bot_a     1k
rtrk_b     trk_b_s     trk_b     1k
rbot_b     bot_b_s     bot_b     1k
rped       ped_s       ped       1k
rramp      ramp_s      ramp      1k
rrun       run_s       run       1k
rbusy      busy_s      busy      1k
rdone      done_s      done      1k
ranalog_en analog_en_s analog_en 1k
rbypass    bypass_s    bypass    1k
rready     ready_s     ready     1k
rdroop10   droop10_s   droop10   1k
rdroop9    droop9_s    droop9    1k
rdroop8    droop8_s    droop8    1k
rdroop7    droop7_s    droop7    1k
rdroop6    droop6_s    droop6    1k
rdroop5    droop5_s    droop5    1k
rdroop4    droop4_s    droop4    1k
rdroop3    droop3_s    droop3    1k
rdroop2    droop2_s    droop2    1k
rdroop1    droop1_s    droop1    1k
rdroop0    droop0_s    droop0    1k
renergy20  energy20_s  energy20  1k
renergy19  energy19_s  energy19  1k
renergy18  energy18_s  energy18  1k
renergy17  energy17_s  energy17  1k
renergy16  energy16_s  energy16  1k
renergy15  energy15_s  energy15  1k
renergy14  energy14_s  energy14  1k
renergy13  energy13_s  energy13  1k
renergy12  energy12_s  energy12  1k
renergy11  energy11_s  energy11  1k
renergy10  energy10_s  energy10  1k
renergy9   energy9_s   energy9   1k
renergy8   energy8_s   energy8   1k
renergy7   energy7_s   energy7   1k
renergy6   energy6_s   energy6   1k
renergy5   energy5_s   energy5   1k
renergy4   energy4_s   energy4   1k
renergy3   energy3_s   energy3   1k
renergy2   energy2_s   energy2   1k
renergy1   energy1_s   energy1   1k
renergy0   energy0_s   energy0   1k
roverrange overrange_s overrange 1k
rclip      clip_s      clip      1k
rtimeout   timeout_s   timeout   1k
rabort     abort_s     abort     1k

.ends gadroop_logic_cosim
