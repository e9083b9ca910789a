* ============================================================================
* channel_harness.inc  Sensed domain, reference and logic around a channel
* ============================================================================
* Needs .param v1 v1code droop droop2 tstart tperiod twindow aripple
* fripple tripple before the include; vdd and vddd come from the corner.
* Measurements start every tperiod from tstart. The first has droop, every
* later one droop2. The channel is instance XDUT, with the ports and inner
* node names of gadroop.

.include ../cosim/gadroop_logic.inc
.include reference.inc

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The ripple source sits in series with vdda and is zero unless aripple is
* set. Its square edges are 1 ns.
Vdda     vdda_dc 0      {vdd}
Vripple  vdda vdda_dc   pulse(0 {aripple} {tripple} 1n 1n {0.5/fripple-1n} {1/fripple})
Vddd     vddd 0         {vddd}
XREFB    vdda iref en   bench_reference

* ----------------------------------------------------------------------------
* Sensed domain
* ----------------------------------------------------------------------------
* Regulator at V1 behind 10 ohm, gated by reg_en. The load runs its N
* operations while run is high and stops at window_done, and it leaks a
* little at all times.
Vreg     reg_out 0      {v1}
Sreg     reg_out reg_sw reg_en 0 regulator_switch
Rreg     reg_sw vsense  10
Cdomain  vsense 0       1n
Vload    load_on 0      pulse(0 1 {tstart} 0.1n 0.1n {twindow} {tperiod})
Bload    vsense 0       I = {ileak} + v(load_on) * 0.5 * (1 + tanh((v(run) - {vddd}/2) / 0.05))
+        * (time < {tstart+tperiod/2} ? {iload} : {iload2})
.model regulator_switch sw vt={vddd/2} vh=0.05 ron=1 roff=1e10
.param ileak  = 50n
.param iload  = {droop * 1n / (twindow - 20n)}
.param iload2 = {droop2 * 1n / (twindow - 20n)}

* ----------------------------------------------------------------------------
* Reset, enable and handshake
* ----------------------------------------------------------------------------
* The 100 MHz counting clock is made inside the logic's subcircuit
* (gadroop_logic.inc), because it reaches nothing but the logic. The logic's outputs keep their bridges'
* 100 ps edges and 1 kOhm drive. The channel is powered down at the
* operating point, and en rises at 100 ns, so every run starts with a
* wake-up and its first start waits for ready.
Vrst     rst_src 0      pwl(0 0 45n 0 45.1n {vddd})
Rrst     rst_src rst_n  1k
Vsensor  sensor_src 0   pwl(0 0 100n 0 100.1n {vddd})
Rsensor  sensor_src sensor_en 1k
Vstart   start_src 0    pulse(0 {vddd} {tstart} 0.1n 0.1n 30n {tperiod})
Rstart   start_src start 1k
Vdone    wdone_src 0    pulse(0 {vddd} {tstart+twindow} 0.1n 0.1n 50n {tperiod})
Rdone    wdone_src window_done 1k

* v1_code bits
Vc0 c0 0 {vddd*(floor(v1code/1)   - 2*floor(v1code/2))}
Vc1 c1 0 {vddd*(floor(v1code/2)   - 2*floor(v1code/4))}
Vc2 c2 0 {vddd*(floor(v1code/4)   - 2*floor(v1code/8))}
Vc3 c3 0 {vddd*(floor(v1code/8)   - 2*floor(v1code/16))}
Vc4 c4 0 {vddd*(floor(v1code/16)  - 2*floor(v1code/32))}
Vc5 c5 0 {vddd*(floor(v1code/32)  - 2*floor(v1code/64))}
Vc6 c6 0 {vddd*(floor(v1code/64)  - 2*floor(v1code/128))}
Vc7 c7 0 {vddd*(floor(v1code/128) - 2*floor(v1code/256))}
Vc8 c8 0 {vddd*(floor(v1code/256) - 2*floor(v1code/512))}
Vc9 c9 0 {vddd*(floor(v1code/512) - 2*floor(v1code/1024))}

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
XLOGIC   vddd 0 rst_n start window_done cmp sensor_en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+        reg_en trk_a bot_a trk_b bot_b ped ramp run busy done en bypass ready
+        d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+        e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20
+        overrange clip timeout abort gadroop_logic_cosim

* ----------------------------------------------------------------------------
* End of tracking
* ----------------------------------------------------------------------------
* Reset opens every switch, so the hold nodes have no DC path at the
* operating point. They start where tracking leaves them, and a 10 TOhm
* shunt on every node holds the floating bottom plates at 0 V (0.06 pA at
* 0.6 V). The plates are not named here, because the extracted core names
* its inner nets apart from the schematic.
.ic v(vsense)={v1} v(xdut.va)={v1} v(xdut.vb)={v1}
.options rshunt=1e13

* ----------------------------------------------------------------------------
* Output decoding
* ----------------------------------------------------------------------------
* Testbench read-out of the registered outputs as numbers (two's complement).
Bdroop   droop_code 0 V = (v(d0)>0.6)*1 + (v(d1)>0.6)*2 + (v(d2)>0.6)*4 + (v(d3)>0.6)*8
+        + (v(d4)>0.6)*16 + (v(d5)>0.6)*32 + (v(d6)>0.6)*64 + (v(d7)>0.6)*128
+        + (v(d8)>0.6)*256 + (v(d9)>0.6)*512 - (v(d10)>0.6)*1024
Benergy  energy_code 0 V = (v(e0)>0.6)*1 + (v(e1)>0.6)*2 + (v(e2)>0.6)*4 + (v(e3)>0.6)*8
+        + (v(e4)>0.6)*16 + (v(e5)>0.6)*32 + (v(e6)>0.6)*64 + (v(e7)>0.6)*128
+        + (v(e8)>0.6)*256 + (v(e9)>0.6)*512 + (v(e10)>0.6)*1024 + (v(e11)>0.6)*2048
+        + (v(e12)>0.6)*4096 + (v(e13)>0.6)*8192 + (v(e14)>0.6)*16384 + (v(e15)>0.6)*32768
+        + (v(e16)>0.6)*65536 + (v(e17)>0.6)*131072 + (v(e18)>0.6)*262144
+        + (v(e19)>0.6)*524288 - (v(e20)>0.6)*1048576
Bflags   flag_code 0 V = (v(overrange)>0.6)*1 + (v(clip)>0.6)*2 + (v(timeout)>0.6)*4
+        + (v(abort)>0.6)*8
