Gadroop noise: comparator, pedestal tap and sink noise from .noise
* ============================================================================
* noise.sp  Noise sources of one reading, from .noise
* ============================================================================
* ngspice has no periodic noise analysis, so each source of a reading is
* taken from .noise at the operating point where it acts, and
* benches/noise_estimate.py weights the spectra with the reading's timing
* and adds kT/C of the held nodes.

.param vdd=3.3 vddd=1.2
.param v1=0.6

.include ../spice/gadroop_bias.spice
.include ../spice/gadroop_core.spice
.include ../spice/gadroop_comp.spice
.include ../spice/gadroop_ramp.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdda     vdda 0       {vdd}
Vddd     vddd 0       {vddd}
Vlow     low  0       0
Ven      en_s 0       {vddd}
Ren      en_s en      1k
Vbypass  byp_s 0      0
Rbypass  byp_s bypass 1k

* ----------------------------------------------------------------------------
* Comparator at its trip point, with the pedestal tap under capacitor A
* ----------------------------------------------------------------------------
* Each input holds 8 pF of cap_cmim, A's on the pedestal tap and B's on vss,
* as during a ramp. The 1 GOhm feeds are noiseless because they stand for
* the open switches.
Iref2    vdda iref2   5u
Rref2    vdda iref2   1g
XBIAS2   vdda 0 iref2 iramp2 icomp2 vped2 vddd en gadroop_bias
Rdump2   iramp2 vddd  100k                $ unused ramp reference, held near 1.3 V in saturation
Vinp2    sp2  0       dc {v1} ac 1
Rinp2    sp2  inp2    1g noisy=0
XCinp2   inp2 vped2   cap_cmim w=73u l=73u
Vinn2    sn2  0       {v1}
Rinn2    sn2  inn2    1g noisy=0
XCinn2   inn2 0       cap_cmim w=73u l=73u
XCOMP2   vdda vddd 0 inp2 inn2 icomp2 cmp2 en gadroop_comp
XLN2     sync2 cmp2 0 0       sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XLP2     sync2 cmp2 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
Vhalf    half 0       {vddd/2}

* ----------------------------------------------------------------------------
* Ramp sink into a held node A
* ----------------------------------------------------------------------------
* The sink alone, with its output on a source at the node A level, so that
* the current noise it sends into the capacitor is read without the
* capacitor. Hsink turns that current into volts, one for one ampere.
Iref3    vdda iref3   5u
Rref3    vdda iref3   1g
XBIAS3   vdda 0 iref3 iramp3 icomp3 vped3 vddd en gadroop_bias
Rcomp3   vdda icomp3  100k                $ unused tail reference, held near 2.8 V in saturation
XRAMP3   vddd 0 out3 iramp3 vddd en bypass gadroop_ramp
Vout3    node3 0      dc {v1} ac 1
Vsink3   node3 out3   0
Hsink3   isink3 0     Vsink3 1

* ----------------------------------------------------------------------------
* Capacitance of the held nodes
* ----------------------------------------------------------------------------
* Both bottom plates on vss and both top plates driven in phase at v1, with
* the comparator and the wiring on them, as the sink sees node A during a
* ramp. Driven in phase, the capacitance between the nodes carries nothing.
Iref4    vdda iref4   5u
Rref4    vdda iref4   1g
Vdom4    dom4 0       {v1}
Rdom4    dom4 sense4  10
Cdom4    sense4 0     1n
XBIAS4   vdda 0 iref4 iramp4 icomp4 vped4 vddd en gadroop_bias
XCORE4   vddd 0 sense4 va4 vb4 vped4 iramp4 low vddd vddd vddd low low en bypass gadroop_core
XCOMP4   vdda vddd 0 va4 vb4 icomp4 cmp4 en gadroop_comp
XWva4    va4 0        cparasitic c=40f
XWvb4    vb4 0        cparasitic c=40f
Vforce4  va4 0        dc {v1} ac 1
Vforceb4 vb4 0        dc {v1} ac 1

* ----------------------------------------------------------------------------
* Comparator delay on the ramp
* ----------------------------------------------------------------------------
* A third comparator sees the 16 mV pedestal step for 64 cycles and then
* the ramp at the slope that the sink and node A give, so the time between
* the two crossings of a reading can be taken from its fall delay. The
* slope is set from the sink current and node A's capacitance before the
* transient runs.
.param ramp_slope = 25e3
.param tpedestal  = 100n
.param tramp      = {tpedestal + 640n}
Iref5    vdda iref5   5u
Rref5    vdda iref5   1g
XBIAS5   vdda 0 iref5 iramp5 icomp5 vped5 vddd en gadroop_bias
Rdump5   iramp5 vddd  100k                $ unused ramp reference, as Rdump2
Bramp5   sa5  0       V = {v1} + 16m * min(max((time - {tpedestal}) / 1n, 0), 1) - {ramp_slope} * max(time - {tramp}, 0)
Rinp5    sa5  inp5    1k
Vinn5    inn5 0       {v1}
XCOMP5   vdda vddd 0 inp5 inn5 icomp5 cmp5 en gadroop_comp
XLN5     sync5 cmp5 0 0       sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XLP5     sync5 cmp5 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

.csparam level = {v1}
.csparam ramp_start = {tramp}
.csparam cmp_half = {vddd/2}

.control
set num_threads=1
set sqrnoise=false

* ----------------------------------------------------------------------------
* Comparator trip point
* ----------------------------------------------------------------------------
let low_v  = level - 0.02
let high_v = level + 0.02
dc Vinp2 $&low_v $&high_v 20u
meas dc trip_v find v(inp2) when v(cmp2)=v(half) cross=1
set trip_level = "$&trip_v"

* ----------------------------------------------------------------------------
* Sink current, and the held nodes' capacitance at 100 kHz
* ----------------------------------------------------------------------------
op
let i_sink_na = 1e9 * abs(i(vsink3))
echo "i_sink_na = $&i_sink_na"
set sink_na = "$&i_sink_na"

ac lin 1 100k 100k
let c_a_pf = 1e12 * abs(imag(i(vforce4))) / (2 * pi * 100k)
let c_b_pf = 1e12 * abs(imag(i(vforceb4))) / (2 * pi * 100k)
echo "c_a_pf = $&c_a_pf"
echo "c_b_pf = $&c_b_pf"

* ----------------------------------------------------------------------------
* Fall delay from the trip level's crossing
* ----------------------------------------------------------------------------
let slope_v = $sink_na * 1e-9 / (c_a_pf * 1e-12)
let slope_mv_per_us = slope_v * 1e-3
echo "ramp_slope_mv_per_us = $&slope_mv_per_us"
set slope_value = "$&slope_v"
alterparam ramp_slope = $&slope_v
reset
tran 1n 2.5u
meas tran cmp_fall when v(cmp5)=cmp_half fall=1 td=$&ramp_start
let cross_time = ramp_start + (level + 16m - $trip_level) / $slope_value
let comp_delay_ns = 1e9 * (cmp_fall - cross_time)
echo "comp_delay_ns = $&comp_delay_ns"
alter Vinp2 dc = $trip_level

* ----------------------------------------------------------------------------
* Spectra from 1 Hz to 100 GHz
* ----------------------------------------------------------------------------
* The comparator's output noise, the pedestal tap's included, is referred
* to its input by the gain at the lowest frequency. Each run lists every
* device's share.
noise v(cmp2) Vinp2 dec 20 1 100g 1
print all > comp_devices.txt
setplot previous
let comp_gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
echo "comp_gain = $&comp_gain"
wrdata comp_spectrum.txt onoise_spectrum

noise v(isink3) Vout3 dec 20 1 100g 1
print all > sink_devices.txt
setplot previous
wrdata sink_spectrum.txt onoise_spectrum
.endc

.end
