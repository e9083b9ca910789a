.. ===========================================================================
.. failures.rst  Design failures met while building the channel
.. ===========================================================================

==========================
Gadroop design failures
==========================

Each failure below was met in simulation while the channel was built. The
note gives the cause and the fix that the design now carries. The figures
of sections 1.1 to 1.3, 3 and 4 come from runs of the block benches
(comp_offset, comp_speed, ramp) and of the sizing scripts on the schematic
while each block was designed, with mismatch enabled by hand for the offset
sigma. Those of sections 1.4, 1.5, 2.4 and 5 come from `signoff run` and
`signoff sim` runs of the channel benches (extracted core, schematic
comparator and bias), and those of section 6 from an operating point of the
core with node A held by a source and from `signoff sim` runs of the
residual and hold benches.

1 Comparator
============

1.1 Ripple moved the crossing by 1 ns
-------------------------------------

100 mV of 25 MHz ripple on vdda moved the comparator's crossing by about
1.0 ns (26 uV at the ramp slope). A wide tail cascode coupled the ripple
through its drain capacitance, and bias resistors with their body on vss
pulled the bias nodes off vdda at every edge. The cascode was made small,
every resistor of the block was placed on an n-well tied to vdda, both tail
gates got 100 ns filters to vdda, and a 0.6 pF capacitor was put on the
tail. The shift is now 0.04 ns.

1.2 Tail current source in triode at ff_hot
-------------------------------------------

The rhigh bias resistor lost voltage with temperature, which left 0.21 V
across the tail device at ff and 85 C. It was replaced by a 140 kOhm rppd,
which gives the device 0.43 to 0.57 V over the corners.

1.3 Offset sigma at its 3 mV target
-----------------------------------

Thirty seeds gave a sigma of 2.9 mV, with 1.4 mV from a small sg13_lv
mirror and the input pair at gm/ID 11. The pair was moved to gm/ID 15.6
with 24 um2 per device, the loads to 90 um2 and the mirror to 16 um2. The
sigma is now 2.1 mV.

1.4 Delay followed vddd
-----------------------

Node x, loaded by 0.18 pF to vss, slewed from near vddd down to an
inverter's threshold near half of vddd, so both the start and the end of its
slew moved with vddd. A 60 mV rise of vddd moved the comparator's crossing
on the ramp by 14.1 ns at tt (comparator alone), and the zero conversion
cancels only what stays put: the vddd_step bench read -1.86 LSB and the
vddd_ripple bench -0.87 LSB at tt. The cap now goes from x to vddd, and the
threshold is taken by an sg13_lv PMOS with its source on vddd against a
1 uA sg13_hv sink, so x slews the same distance from the same rail whatever
vddd does. The crossing now moves 0.64 to 0.89 ns for 60 mV over the three
corners, and vddd_step reads -0.51 LSB at tt (``signoff sim`` of each bench
on the comparator schematic with the core extracted before its redraw).

1.5 Late rise on a small overdrive differed by corner
-----------------------------------------------------

With the threshold referred to vddd, a comparator whose offset opposed the
pedestal held node x near 0 V before the pedestal, and x then travelled
0.55 V to its trip at ss_cold but about 0.9 V at ff_hot. The rise at which
a reading went wrong was about 320 ns at ss_cold, 430 ns at tt and 545 ns
at ff_hot, while a 9 mV offset rose at 380 ns at ff_hot, so no single
pedestal deadline could void every wrong reading and keep the 9 mV die
(offset_reading runs without the deadline). Two sg13_lv diodes from vddd
now clamp x about 0.8 to 1 V below vddd. The reading moves 0.4 LSB at a
rise of about 280 ns at ss_cold, 327 ns at tt and 322 ns at ff_hot, and a
9 mV offset rises within 158 to 209 ns, inside the 290 ns deadline. The
clamp is off near the trip, and noise at tt fell from 0.264 to 0.256 LSB
rms.

2 Logic
=======

2.1 Reset closed bot_a as ped opened
------------------------------------

An asynchronous reset in the middle of a ramp took the switch vector
straight to tracking, so bot_a closed at the instant ped opened and shorted
vped to vss through the bottom plate. Reset now opens every switch with only
reg_en on, and one gap cycle comes before tracking.

2.2 Outputs unknown at the first clock
--------------------------------------

The testbenches started rst_n at 0 with no edge, and sampled outputs while
the reset was still settling. In the reset test, rst_n now goes from X to 0
at 1 ns, when every process is waiting for it, and the outputs are watched
from 1 ns after that.

2.3 Operating point of the co-simulation check
----------------------------------------------

A stand-in conversion latch built as a unity-gain loop had no unique
operating point, and the source-stepping fallback failed too. The stand-in
now holds its state against a threshold.

2.4 Clip let offsets of 11 to 14 mV read wrong
----------------------------------------------

clip was set only when the comparator was not high in the last two cycles
of the pedestal. With an offset of 11 to 14 mV opposing the pedestal the
comparator rose late, node x was short of its rail when the zero ramp
started, and the reading came out 2.2, 5.8 and 12.5 LSB wrong at ff_hot
(12 mV), tt (14 mV) and ff_hot (14 mV) with no flag (offset_reading runs
on the comparator with its threshold at half of vddd). clip is now set
when the synchronised comparator is low in any of the last 34 cycles of
the pedestal state, that is when it rises later than about 290 ns.

3 Ramp sink
===========

3.1 Sink 4.6 % high at ff_hot
-----------------------------

At ff and 85 C the sink ran 4.6 % above a fifth of iramp. Gate tunnelling in
the long-channel filter resistor, whose gate sat at vddd, lifted the sink
gate by 0.9 mV. The filter device now takes its gate from iramp.

3.2 Sink still 2 % high at ff_hot
---------------------------------

With L = 5 um cascodes, DIBL raised the drain of the bottom devices unequally
in the reference and the sink. The cascodes are now L = 10 um, which leaves
1.7 % at ff_hot, inside the 2 % gain budget.

3.3 Dump node at 0.83 V
-----------------------

The first dump diode (0.3/1 um) ran in weak inversion at 200 nA and held the
dump node 0.3 V above the intended level at tt. A 0.15/10 um diode in strong
inversion gives 0.48 to 0.83 V over the corners, which still keeps the
steering device on node A at -0.4 V or below.

4 Sizing tables
===============

4.1 Out-of-order points in the gm/ID sweeps
-------------------------------------------

Single points of the lv NMOS at tt and the lv PMOS at ss_cold came out
negative or out of order. The tolerances were too tight for the off region,
and the upward sweep accepted wrong points. The sweeps now run downward with
reltol 1e-5 and abstol 1e-14, rows below ten times the zero-bias current are
left out, and the table builder stops on a current that does not rise with
VGS.

5 Testbenches
=============

5.1 Second droop read at the wrong instant
------------------------------------------

The order bench read the second measurement's V2 at the third opening of
bot_b. bot_b opens four times in each measurement (hold V2, the dead cycle
before re-tracking, the zero hold and the dead cycle after the zero ramp),
so that edge belonged to the zero hold of the first measurement and the droop
read 0. The benches now count four bot_b edges and two bot_a edges to each
measurement.

5.2 Residual run aborted at ss_cold
-----------------------------------

In the first whole sign-off run, one of the 90 residual runs (ss_cold,
sample 24) stopped with "too many iterations without convergence", and 65
of them reached their operating point only through ngspice's transient
fallback. Reset opens every switch, so the hold nodes and bottom plates had
no DC path at the operating point. The channel testbench now starts them
from an .ic at the end of tracking (V1 on both hold nodes, 0 V on both
plates), and every run converges at the first gmin step.

5.3 Clipped residual run gave no flags under signoff
----------------------------------------------------

The listed residual case lets the domain rise by 30 mV, so the measurement
conversion clips. A clipped conversion has no ramp, the crossing measures of
the residual bench found nothing, and `signoff sim` voided the whole run
before its flags were read. The bench now measures the crossings only when
no flag is set, and prints the flags in every case.

5.4 Extracted core without its plate nodes
------------------------------------------

With the extracted core in place, the first run of the function bench at tt
stopped on "IC on non-existent node" for the two bottom plates. The
channel testbench set them by their schematic names (xa.plate), and the
extracted netlist is flat with other names. The plates are no longer named.
A 10 TOhm shunt on every node (`.options rshunt=1e13`) holds them at 0 V at
the operating point and adds 0.06 pA at 0.6 V, and the run reached its
operating point by gmin stepping.

5.5 Listed case ran before the layout was built
-----------------------------------------------

On a clean clone the listed residual case failed, because `make test` ran
it before `make layout` had written the core's GDS, and `signoff sim`
refused the missing layout. The test target now builds the layout first.

5.6 vddd step inside the measurement ramp
-----------------------------------------

The vddd_step bench first stepped vddd 5.0 us after each start, which at tt
came 25 to 35 ns before the measurement ramp ended, and the bench's check
that both steps fall inside the re-track printed no figure. The step now
comes 5.65 us after the start. Over the corners the ramp ends 4.79 to
5.26 us after the start and the zero hold follows 1.29 us later.

5.7 Negative offset reading cut off at tstop
--------------------------------------------

At ss_cold the reading under a 14 mV offset aiding the pedestal ran past
tstop, because its zero ramp ends at about 31.7 us against 31.6 us. Its
measures failed and signoff voided the run. The offset reading bench has
1 us more.

5.8 A resume after the end restarted the run
--------------------------------------------

The first version of the benches' early stop resumed the run once for
every result. A 100 mV droop overran the function bench's tstop, so its
done never came, the run ended at tstop, and the resume started the run
again with the co-simulation already spent ("This VVP simulation has
already run"). Every measure then failed. The benches now resume only from
a stop at a rise of done, and the function bench has room for a
1023-count ramp.

6 Sampler
=========

6.1 Node A leaked 22 pA at ff_hot
---------------------------------

A zero droop held through a 40.9 us window at ff_hot read 0 counts, but
0.57 LSB unrounded against 0.10 to 0.12 LSB after a 2 us window. An
operating point of the core at ff_hot with node A held at 0.6 V by a
source showed 22.5 pA into node A whatever the droop. Almost all of it came
from the tracking PMOS, whose n-well was on vddd, through the gate-edge
component of its drain junction (17 pA) and gate-overlap tunnelling
(7 pA). The NMOS and the sink's steering device took about 2 pA out. The
PMOS well was moved to the input node (vin), which leaves its drain
junction on node A with no more than the droop across it, and the PMOS was
narrowed from 4 to 2 um, the width of the NMOS. The same operating point
now gives 1.8 pA at ff_hot. On the schematic core, before the layout, the
hold bench gave 4.3 pA at V1 = 0.45 V and -2.9 pA at 0.8 V with a 36 mV
droop, a drift of 0.087 LSB at most over 4095 cycles, and the unrounded
residual after 40.9 us was 0.137 LSB. The README gives the figures of the
extracted core.
With the well on vin the gate's R_on is 9.1 kOhm at most (ss_cold, 0.65 V)
against the 12 kOhm of the tracking budget.

7 Drawn core
============

These failures were met in `signoff run signoff/gadroop_core.toml --only
drc,lvs,pex` and `signoff extract signoff/gadroop_core.toml gadroop_core`
while the core was drawn.

7.1 NBL.b between the driver well ties
--------------------------------------

The ntap1 cell, drawn 1 um wide for NBL.a, carries a 1.48 um square of
nBuLay. With one tie beside each of the six drivers, 3 um apart, the nBuLay
squares came closer than the 1.5 um of NBL.b. A tie now sits beside every
second driver, which keeps every P+ active well inside the 20 um of LU.a.

7.2 NBL.a on a short n-well
---------------------------

The deck derives nBuLay from NWell shrunk by 1.5 um and grown by 0.5 um. The
steering inverters' well was 3.05 um tall, which left a sliver that, joined
to the tie's own nBuLay, was under 1 um wide. The well was made 3.6 um tall.

7.3 Via1 spacing on the reference line
--------------------------------------

At a 7.0 um pitch of the lower row, the drain via of one reference half and
the source via of the cascode above it landed 0.38 um apart on the same
Metal2 line, under the 0.22 um cut spacing of V1.b. The lower row now has a
7.2 um pitch, which puts the two pads 0.29 um apart.

7.4 Metal1 notch at a substrate tie
-----------------------------------

Substrate ties placed every 10 um along the sink's vss rail landed 0.01 um
from the source column of a 5 um device, a notch that M1.b flags even on one
net. The ties now sit in the gaps between the devices of the lower row.

7.5 Coupling from node A to node B
----------------------------------

The first extraction gave 24 fF between va and vb, nearly all from TopMetal1
of one capacitor running 2 um from the top plates of the other (the row
channel bars and the trunks). The row gap was widened from 6 to 10 um and
each trunk moved 4 um from the plates, which brought it to 15 fF. Node A
now carries about 70 fF of extracted wiring, inside the 0.15 pF that the
gain allows on the node.

7.6 A planted fault that LVS could not see
------------------------------------------

A first layout fault moved the plate bridge of the lower row, on both
TopMetal1 and Metal5, one column to the right. LVS still matched, because
the fault only exchanged one unit of A with one unit of B, and both nets
kept four units. LVS checks connectivity, not the common-centroid pattern,
which only the script's placement table keeps. The planted fault
(tests/faults/layout_plate_swap.patch) now ties A's bottom-plate net to
B's, and the match fails.

7.7 Capacitor units left open by the trim
-----------------------------------------

When the eight hold units were trimmed from 36.5 to 36.2 um, the cmim
PCell's TopMetal1 moved 0.46 um inside the unit's edge (0.02 um before), and
the plate channels, which overlapped each unit by 0.1 um, no longer reached
it. LVS counted eight capacitors instead of four. The channels now overlap
the units by 1.0 um.

7.8 Open diffusions at the column contacts
------------------------------------------

The column helper overlapped the PCell's Metal1 by 0.01 um, and on the
0.15 um by 10 um devices that Metal1 starts 0.02 um inside the active, so
the dump diode and the reference filter were left open. The overlap is now
0.1 um.

7.9 Cascode filter capacitor met its wire at a corner
-----------------------------------------------------

The TopMetal1 tab of the cascode gate's filter capacitor touched its wire
only at a corner, which LVS read as open and TM1.b flagged. One overlapping
box replaces it.

7.10 Gate contact notch
-----------------------

A two-contact poly pad on a 0.3 um neck left a 0.09 um notch to the end of
the gate (Gat.b). The neck is now as wide as the pad, up to 0.64 um.

7.11 Buried layer sliver at the steering tie
--------------------------------------------

The steering switch's ntap straddled the edge of the buried layer that the
DRC deck derives inside a wide n-well, which left a 0.94 um sliver (NBL.a).
The ntap was moved inside.

7.12 Metal notches at the steering exit
---------------------------------------

The steering switch's exit left a Metal1 notch (M1.b), and a vertical Via1
pad sat 0.1 um from the reference line (M2.b). The exit is now one solid
pad and the via pad is turned horizontal.

7.13 Drain line shorted to the ring
-----------------------------------

Splitting the sink's drain line into a live segment and dummy segments tied
to the guard ring, one edit placed a dummy segment on the live one. LVS
failed and core_gain read 0.0001 counts/mV. The segment was moved back. The
split itself was made because the full-width drain line had carried
40.9 fF, 25 fF of it to iramp.

8 Reading noise
===============

8.1 Noise over the 0.3 LSB budget
---------------------------------

The first estimate of the reading noise (benches/noise.sp with
benches/noise_estimate.py through ``signoff sim`` on the design of commit
1477d45, schematic comparator and bias, extracted core) came to 0.35 to 0.36 LSB rms at the three corners, over the budget of
0.3 LSB rms of the noise row. At tt the shares were
45 uV from kT/C of the four samples, 56 uV from the comparator at the two
crossings and 53 uV from the sink over both ramps. At 10 kHz, 91 % of the
sink's current noise came from the channel of XRB, the 4 MOhm gate filter
transistor, whose kT/C on the 1 pF filter capacitor (64 uV) moved the sink
current by about 0.2 % below the filter corner. The comparator's small-signal
bandwidth was about 3 MHz, set by the few femtofarads on node x.

A lower XRB resistance (W 0.6 um, or L 2.5 um) let more of the reference's
noise through and raised the sink's share to 57 uV. The fix is a 4 pF filter
capacitor (52 um cmim, corner near 10 kHz), which brought the sink's share to
36 uV, and 0.18 pF of cap_cmim on node x of the comparator, which brought
its share to 29 uV and its ramp delay (comp_speed bench) to 314 ns at tt. The estimate is now
0.25 to 0.26 LSB rms at every corner. The drawn core grew from 35,345 to
40,101 um2. The comparator speed bench's ramp window was lengthened from 1 to
1.5 us, because the longer delay put the fall past its end.

8.2 Interval between the crossings understated
----------------------------------------------

The estimate took 159 cycles from the end of the measurement ramp to the
start of the zero ramp, which assumed that the comparator rose 25 cycles
into the pedestal state. The pedestal state lasts exactly 64 cycles, and the
comparator's fall delay and the synchroniser add to the gap, so the
comparator's slow noise was understated. The estimate now reads the state
lengths from the sequencer and takes the fall delay from a third comparator
in the noise bench (288 ns at tt), which gives 292 cycles between the two
crossings. The estimate at tt moved from 0.261 to 0.264 LSB rms
(``signoff sim`` of the noise bench on commit 8c9de31, schematic comparator
and bias, extracted core).

9 Channel model
===============

9.1 Stale comparator level
--------------------------

The model's comparator first applied each delayed level in the order it
fell due. With the rise delay (200 ns) longer than the fall delay (150 ns),
a decision that was high for less than 50 ns left cmp high for good. The
logic bench met it on a 25 mV rise of the domain at nominal parameters: the
domain's leakage held it just below node A for two cycles before the window,
and the reading came out as overrange instead of clip
(tests/cases/model_stale_level.sv gives the short case). A level now reaches
the output only if the decision has not changed within its delay, and the
case is back in the nominal suite.

9.2 Comparator delay on a stopped ramp
--------------------------------------

The model bench first took the comparator's fall delay from an input that
fell through the trip point at the ramp's slope and stopped 1 mV below it.
Once node x carried its 0.18 pF, the comparator resolved that 1 mV slowly
and the bench read 717 ns at tt, while the zero conversions of the channel
showed about 310 ns. The delay cancels in every reading, so row model did
not move (0.60 LSB either way), but the model's raw counts were 40 counts
long. The input now falls on to one pedestal below the trip point, as node
A does, and the bench reads 290 ns.

9.3 Node x frozen at exact balance
----------------------------------

With OFFSET at 0 the model's node x stays wherever the last ramp left it
while both nodes track, so a slow-comparator suite at zero offset rose
early and did not clip. Those suites use a 6 mV offset, which takes x to
its bottom rail before the pedestal. A leak of x towards a balance point
would remove the limitation, which is not built.

10 Power-down and wake-up
=========================

10.1 Filter bypass opened before the reference had settled
----------------------------------------------------------

The first wake-up closed the filter bypass for 200 cycles and raised ready
after 300. The sink's reference node was still 2.5 mV short of its level
when the bypass opened, and the filtered gate then kept that error, so the
wake bench read the first 20 mV reading 4.24 LSB above the settled copy at
tt (``signoff sim`` of the wake bench, extracted core, schematic bias and
comparator). The wake_sink bench showed why. The 1 uA reference charges
about 6 pF on ref and iramp, with the 4 pF filter capacitor, so ref slews
for about 2 us and then settles slowly, and at ss_cold the sink was still
0.16 % low after 5.7 us. The slow part at ss_cold is the cascode gate's
filter, whose triode resistor (gate on vddd, about 0.6 V at its source)
reaches several MOhm at -40 C, so the charge that its 0.5 pF draws through it
holds the reference stack low for microseconds. With the bypass closed for
560 cycles and ready after 580, the first reading came within 0.06 LSB of
the settled copy at every corner. A transmission gate across the cascode
filter now closes with the bypass. On the extracted core the sink then came
within 0.1 % of its settled current 3.5 to 4.0 us after the start of the
run with the bypass open at 3.6 us (wake_sink bench), against 24 us at
ss_cold without it, so the bypass now stays closed for 350 cycles and ready
rises after 400. An NMOS switch alone did not conduct there, because its
gate at 1.08 V left it near threshold at the 0.6 V of iramp.

10.2 Gate stress counted what does not stress a gate
----------------------------------------------------

The first gate stress figure took each gate against both diffusions, over
every time point. At ff_hot it read 3.42 V on the bias block's XMn3c in
standby, whose gate sits on the pulled-down iref while its drain, the PMOS
cascode gate, rises close to vdda, and 1.324 V on the sink's pull-down,
whose gate overshoots vddd by 4 mV for well under a nanosecond at the edge
of its inverter. Neither is a gate-source voltage. The figure now takes the
source as the lower diffusion of an NMOS and the higher of a PMOS, and the
largest value held for 1 ns, which left 1.32 V for both flavours at ff_hot
in standby. In a wake-up the comparator's node y stays 0.4 mV above vddd at
ff_hot for about 1 us while the preamp wakes, so the lv figure is printed to
1 mV and its exact value beside it.

10.3 Clock events that the co-simulation could not take back
-------------------------------------------------------------

A clock made by Icarus itself, and then one from an XSPICE d_osc, each cut
the time points of a residual run by more than half, but ngspice then
rejected some steps after Icarus had already taken a clock edge in them,
and d_cosim printed "time reversal" errors, which void a run. The edges of a
square clock source are safe because the solver restarts from a tenth of
its step at each corner, but four corners a cycle cost most of a channel
run. The clock is now taken 0.1 V past each corner of a 10 ns triangle, two
corners a cycle, through two toggles and an exclusive-or. With a 5 ns
largest step as well, that cut a copy of a residual run at tt from 82 to
50 s of CPU with no reversal.

10.4 Comparator output node lifted above vddd on wake-up
--------------------------------------------------------

With en straight on the gates of the pull-ups of nodes x and y, y floated at
vddd as they released, and the channel charge of the y pull-up with the rise
of n2 through XM10 lifted y to 1.42 V at ff_hot, over the 1.32 V of an
sg13_lv gate (comparator and bias block alone, outside the rows). The
pull-ups now take en through 1 MOhm and 0.49 pF, so they release about
0.5 us after the preamp has woken, and the y pull-up is stiffer. y then
stays within 0.4 mV of vddd.

10.5 Reading moved by a vddd step
---------------------------------

vddd_step read -0.646 LSB at tt, against the 0.6 LSB that keeps 40 % of its
window spare. The split was taken on the extracted core with vddd 60 mV
higher in each part alone, given as the effect on a reading at tt, ss_cold
and ff_hot. The comparator's fall delay gave -0.067, -0.078 and -0.054 LSB.
The sink's steering edge gave -0.56, -0.09 and -0.63 LSB, because the dump
node sat one diode below vddd, and the steering node hands node A its
capacitance times its step as each ramp starts. The switch drivers gave
+0.044, +0.028 and +0.044 LSB. At ss_cold the steering switch is not fully
on during a ramp and holds its drain one VGS below vddd, which is why that
corner differs.

Three attempts were made on the largest share, each judged on the
schematic core with ``signoff sim --schematic``. The first made the dump
transistor a follower of a level built from a 50 nA copy of the sink
reference into two diodes (dump at 0.43 to 0.49 V). It read -0.108 LSB at
tt and -0.054 at ff_hot, but with the extracted drain capacitance added by
hand ss_cold worsened to -0.363 LSB, because the steering switch then
follows its own gate there. The second made the steering drivers
make-before-break, which left the ss_cold edge unchanged (-83.5 uV on node
A), so it was dropped. The third raised the dump level to 0.53 to 0.62 V,
above the steering switch's follower level at ss_cold. It read -0.118,
-0.109 and -0.059 LSB on the schematic, with every other row unchanged, and
it is the one drawn. The sink draws about 100 nA more from vddd while on.

10.6 Control runs coupling into the sink gate
---------------------------------------------

In the first redraw with every control input at the block edge, the ped and
ramp runs passed under the sink's substrate ring and coupled 0.58 and
0.49 fF into its filtered gate, and core_gain fell by 0.7 % (3.545 to
4.387 counts/mV). Metal2 over the ring's near side removed the coupling and
brought the gain back. The new via pads then sat 0.1 um from the ring's
inner edge (nine M1.b errors), which moving the vsense row and widening the
ring's left side cleared.

10.7 Buried layer sliver under the dump-level mirror
----------------------------------------------------

The first draw of the dump-level mirror gave its vddd well a height of
3.95 um, so the kit's deck generated a buried n-layer under it, which left a
0.48 um sliver against the tap's own buried layer (NBL.a). The tap was moved
into the PMOS row and the well is now 1.62 um tall.

10.8 Simulator crash in the logic bench
---------------------------------------

Icarus 13.0 crashed on a string-valued conditional operator inside an
automatic task of the power-down suite. The task uses an if and else
instead.
