.. ===========================================================================
.. datasheet.rst  Gadroop energy-per-operation sensor datasheet
.. ===========================================================================

==================================================
Gadroop energy-per-operation sensor, IHP SG13G2
==================================================

1 Design
========

Gadroop reads the energy per operation of a sub-threshold logic domain that
runs from 0.45 to 0.8 V. The domain's regulator is gated off while the load
runs N operations, and the charge that the load takes from the decoupling
capacitor shows as a droop. The sensor holds the domain voltage at the start
(V1) and at the end (V2) of the window on two 8 pF cap_cmim capacitors, A and
B, by bottom-plate sampling. Capacitor A's bottom plate is then moved to a
16 mV pedestal tap, and a 200 nA cascoded sink discharges node A while a
10-bit counter at 100 MHz counts until a continuous-time comparator sees
node A cross node B. One count is 0.25 mV at the nominal 4.0 counts/mV.

A zero conversion follows each measurement. Both capacitors sample the same
voltage and see the same pedestal and ramp, and its count is subtracted, so
the comparator offset, the pedestal, the comparator delay and the
synchroniser latency cancel without trim. The logic multiplies the
difference by the V1 code, so the energy code is proportional to
V1 (V1 - V2), which is proportional to the energy per operation.

The channel has four analog blocks on the 3.3 V analog rail (vdda) and the
1.2 V digital rail (vddd), and the logic on sg13g2_stdcell.

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - block
     - source
     - function
   * - bias
     - spice/gadroop_bias.spice
     - cascoded NMOS and PMOS mirrors from a 5 uA reference; ramp reference
       (1 uA), comparator tail (5 uA), pedestal tap (10 uA in 1.62 kOhm of
       rppd, filtered by 4 pF); sg13_hv pull-downs on iref and ngate for
       power-down
   * - core
     - spice/gadroop_core.spice, layout/gadroop_core.py
     - two bottom-plate samplers (sg13_lv transmission gates, 2 um by
       0.5 um) onto four 1.97 pF units each, trimmed so that node A with
       its parasitics is about 8.0 pF, and the ramp sink; drawn as a
       common-centroid array and simulated extracted
   * - ramp sink
     - spice/gadroop_ramp.spice
     - sg13_lv NMOS sink, 5:1 from its reference, cascoded, filtered at its
       gate by 4 MOhm and 4 pF, steered between node A and a dump node held
       by a follower at 0.5 to 0.6 V; a pull-down on its reference and a
       bypass across both gate filters for power-down and wake-up
   * - comparator
     - spice/gadroop_comp.spice
     - sg13_hv PMOS-input preamp with diode loads on vdda, turnaround into
       vddd, 0.18 pF from node x to vddd, a two-diode clamp below vddd, a
       threshold PMOS on vddd against a 1 uA sink, one inverter, no
       hysteresis; nodes x and y pulled to vddd in power-down
   * - logic
     - rtl/gadroop_logic.sv and below
     - two-flop synchronisers, sequencer with its wake counter, 10-bit
       counter, subtractor and 10 by 11 bit multiplier

2 Operation
===========

The sequencer runs on the 100 MHz clock and drives the whole switch vector
in every state. A start pulse is taken on its rising edge. One that comes
before tracking has lasted 128 cycles waits for them, and one that comes
while the sensor is busy is ignored. The states of one measurement are
given in the table, with the switches that are on.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - state
     - on
     - length
   * - track
     - reg_en trk_a bot_a trk_b bot_b
     - until start, at least 128 cycles
   * - hold V1
     - trk_a trk_b bot_b, then trk_b bot_b
     - 1 cycle each, bot_a opens first
   * - window
     - trk_b bot_b run
     - until window_done (synchronised), at most 4096 cycles
   * - settle
     - trk_b bot_b
     - 64 cycles
   * - hold V2
     - trk_b, then none, then reg_en
     - 1 cycle each
   * - pedestal
     - reg_en ped bot_b
     - 64 cycles; cmp must be high through the last 34, else clip
   * - ramp
     - reg_en ped bot_b ramp
     - until cmp falls, at most 1023 counts, else overrange
   * - re-track
     - reg_en, then all five tracking switches
     - 1 dead cycle, then 128 cycles
   * - zero
     - reg_en trk_a trk_b, then reg_en; pedestal and ramp as above
     - 1 cycle each (both bottom plates open, then both top plates), then
       as above
   * - result
     - tracking vector and done
     - 1 cycle

droop is the measurement count less the zero count, and energy is v1_code
times droop, both signed. overrange is set when a count reaches 1023, clip
when the synchronised comparator is low in any of the last 34 cycles of
either pedestal state, and timeout when window_done does not come within
4096 cycles. The 34 cycles mean that the comparator must rise within about
290 ns of the ped edge. A comparator whose offset opposes the pedestal by
more than about 11 mV rises later, and node x would then start the zero
ramp short of its rail, so the zero ramp would trip early and the reading
would come out wrong. Any flag voids
the reading, so droop and energy read 0. A measurement with a 2 us window
takes under 10 us.

The channel is powered down while the logic's en input is low, and it
wakes as described in section 12. Held nodes float while rst_n is low,
because reset opens every switch.

3 Ports and supplies
====================

The channel's ports are listed below. Inputs from the logic are 1.2 V CMOS
levels.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - vdda
     - supply
     - analog rail, 3.0 to 3.6 V
   * - vddd
     - supply
     - digital rail, 1.08 to 1.32 V; the core and the comparator's output stage
   * - vss
     - supply
     - ground
   * - iref
     - input
     - 5 uA reference current into the bias block
   * - vsense
     - input
     - the sensed domain, 0.45 to 0.8 V
   * - trk_a, bot_a, trk_b, bot_b
     - input
     - top-plate and bottom-plate switches of capacitors A and B
   * - ped
     - input
     - bottom plates on the pedestal tap (A) and on vss (B)
   * - ramp
     - input
     - steers the sink from the dump node to node A
   * - cmp
     - output
     - comparator, high while node A is above node B
   * - en
     - input
     - powers the channel while high, and must rise only after vdda and
       vddd are within their ranges
   * - bypass
     - input
     - closes the bypass across the sink's two gate filters

The logic's ports are listed below. The outputs are registered.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - clk
     - input
     - 100 MHz clock
   * - rst_n
     - input
     - asynchronous reset, released on the clock
   * - start
     - input
     - starts a measurement on its rising edge
   * - window_done
     - input
     - end of the load's N operations
   * - v1_code[9:0]
     - input
     - regulator reference in millivolts (450 to 800), taken at start
   * - cmp
     - input
     - comparator output, through a two-flop synchroniser
   * - en
     - input
     - the sensor is wanted on, through a two-flop synchroniser, and must
       rise only after vdda and vddd are within their ranges
   * - reg_en
     - output
     - regulator enable, low from hold V1 to hold V2
   * - trk_a, bot_a, trk_b, bot_b, ped, ramp
     - output
     - switch vector of the channel
   * - run
     - output
     - high while the load may run its operations
   * - busy, done
     - output
     - a measurement is running; one-cycle pulse with the result
   * - droop[10:0], energy[20:0]
     - output
     - signed reading in counts and its product with v1_code
   * - analog_en, bypass
     - output
     - the channel's en and bypass
   * - ready
     - output
     - the channel is awake and a start is taken
   * - overrange, clip, timeout, abort
     - output
     - flags of the last measurement

The operating conditions are given in the table. The corners of the results
are tt (27 C, 3.3 V, 1.2 V), ss_cold (ss devices, worst-case passives,
-40 C, 3.0 V, 1.08 V) and ff_hot (ff devices, best-case passives, 85 C,
3.6 V, 1.32 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - minimum
     - typical
     - maximum
   * - vdda (V)
     - 3.0
     - 3.3
     - 3.6
   * - vddd (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - -40
     - 27
     - 85
   * - sensed domain (V)
     - 0.45
     -
     - 0.8
   * - droop (mV)
     - 4
     -
     - 36
   * - clock (MHz)
     -
     - 100
     -
   * - window (cycles)
     -
     -
     - 4095

4 Results
=========

Every figure below comes from ``.ci/run`` on a clean clone of commit
520161d, which ended with SIGNOFF PASS for the channel and for the drawn
core, unless its paragraph names another run. Every channel run in it
starts with the channel powered down and wakes it before the first
reading. In that run the core (hold
capacitors, switches and ramp sink) is its extracted layout with
capacitance only, and the bias block and the comparator are schematics with
junction areas and estimated wire loads. The logic runs in Icarus inside
ngspice wherever the sequencer acts. The rows of the specification are
given in the table at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 18 14 14 14 10

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - netlist
   * - end-point INL, V1 0.45 / 0.8 V (LSB)
     - at most 2
     - 0.004 / 0.003
     - 0.004 / 0.007
     - 0.008 / 0.005
     - extracted core
   * - gain, V1 0.45 / 0.8 V (counts/mV)
     - 3.2 to 4.8
     - 4.017 / 3.993
     - 4.424 / 4.406
     - 3.581 / 3.555
     - extracted core
   * - raw comparator offset, 30 samples (mV)
     - within 14
     - -3.85 to 2.86
     - -3.95 to 2.75
     - -3.95 to 3.05
     - schematic comparator
   * - residual offset, 30 samples (LSB)
     - within 1
     - 0
     - 0
     - -1 to 1
     - extracted core
   * - shift of a 20 mV reading, 25 MHz ripple (LSB)
     - within 1
     - 0.009
     - -0.016
     - 0.009
     - extracted core
   * - vdda current while converting (uA)
     - at most 120
     - 36.0
     -
     -
     - extracted core
   * - 20 mV reading less 18 mV reading (counts)
     - at least 5
     - 8
     - 9
     - 7
     - extracted core
   * - model against transistors, ten readings (LSB)
     - within 1
     - 0.702
     -
     -
     - extracted core, model
   * - sink current change, 0.82 to 0.40 V (%)
     - at most 1
     -
     - 0.16
     -
     - extracted core
   * - energy code, 20 mV at V1 = 0.6 V
     - 43200 to 52800 at tt, 38400 to 57600
     - 47400
     - 52200
     - 42000
     - extracted core
   * - INL, stretch (LSB)
     - at most 1
     - 0.004
     - 0.007
     - 0.008
     - extracted core
   * - shift of a 20 mV reading, 100 MHz ripple, stretch (LSB)
     - within 1
     - 0.019
     - -0.009
     - 0.022
     - extracted core

The gain keeps 44 % of the half-window of the row at ff_hot and 47 % at
ss_cold. The residual readings of 30 samples at ff_hot that came out at 1
and -1 lay between -0.011 and 0.055 LSB unrounded, and are the counter's
floor of the two crossings. The rows of the project are given in the next table. The longest
window rows run at ff_hot alone, where node A leaks most, and the noise
rows are described in section 7.

.. list-table::
   :header-rows: 1
   :widths: 30 18 14 14 14 10

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - netlist
   * - residual offset after a 40.9 us window, rounded / unrounded (LSB)
     - within 1 / within 0.25
     -
     -
     - 0 / 0.151
     - extracted core
   * - drift of node A over 4095 cycles (LSB)
     - within 0.25
     - 0.008
     - -0.005
     - 0.056
     - extracted core
   * - shift of an unflagged 20 mV reading under 9, 12 and 14 mV comparator
       offsets of either sign (LSB)
     - within 1
     - 0.008
     - -0.036
     - 0.022
     - extracted core
   * - readings voided under a 9 mV comparator offset of either sign
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - shift of a 20 mV reading, 50 mV of 25 MHz ripple on vddd (LSB)
     - within 1
     - -0.044
     - -0.343
     - -0.079
     - extracted core
   * - shift of a 20 mV reading, 60 mV step of vddd between the
       conversions (LSB)
     - within 1
     - -0.141
     - -0.124
     - -0.068
     - extracted core
   * - reading noise, estimate and lower bound (LSB rms)
     - at most 0.3, not shown met
     - 0.256
     - 0.251
     - 0.259
     - extracted core
   * - devices without thermal noise in .noise
     - 0
     - 0
     - 0
     - 0
     - schematic blocks
   * - gain of the drawn core alone, V1 0.45 / 0.8 V (counts/mV)
     - 3.2 to 4.8
     - 4.016 / 3.994
     - 4.419 / 4.405
     - 3.592 / 3.564
     - extracted core

The rows of the power-down mode are given in section 12.

The vddd ripple and step are added to the corner's rail, so vddd reaches
1.37 and 1.38 V at ff_hot while they last. The step rises by 60 mV in the
re-track of one measurement and falls back in the re-track of the next,
and the row takes the worse of the two shifts. The logic's output bridges
in both benches keep the nominal vddd levels while the rail moves, so the
core's switch drivers see their inputs at the nominal rail. The sink's
steering node hands node A its capacitance times its step as each ramp
starts, and it was once held by a diode from vddd, which put about
0.56 LSB of a 60 mV step on the reading at tt. The dump node is now held by
a follower of a level built from a copy of the sink's reference, at 0.5 to
0.6 V whatever vddd does, and the comparator's fall delay and the switch
drivers leave under 0.1 LSB each.

Droops beyond the 36 mV of the specification read on the same gain. In
``signoff sim`` runs of the function bench at 100 and 200 mV on commit
ed5367b (extracted core), a 196 mV droop read 786 counts at tt, 864 at
ss_cold and 701 at ff_hot, within 0.1 % of the gain that each corner shows
at 20 mV. A count of 1023 sets overrange, which at the zero counts of that
run voids droops above about 234 mV at tt, 209 mV at ss_cold and 266 mV at
ff_hot. Below a V2 of 0.4 V the sink leaves its compliance range.

The raw counts of the five droops are plotted against the droop measured on
the domain at each corner in the figure, with the end-point line of each
V1. The counts come from the inl bench of the same run.

.. image:: counts.png
   :width: 600px

The shift of a 20 mV reading under 100 mV of 25 MHz square ripple on vdda is
plotted against the phase of the measurement's crossing within the ripple
period. It comes from one run of ``make curves`` on commit a339683 at tt,
which moves the ripple's start by 0, 5, 10 and 15 ns, and stays between
-0.0039 and 0.0191 LSB.

.. image:: ripple_phase.png
   :width: 600px

5 Mismatch
==========

The rows offset_raw and offset_residual run 30 fixed-seed mismatch samples
at each corner. Their statistics are given in the table. The residual is
the reading of a zero droop through a 2 us window with the sequencer
acting, rounded by the counter, and its unrounded figure is the difference
of the two ramp times in clock periods.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - raw offset, mean (mV)
     - -0.25
     - -0.29
     - -0.24
   * - raw offset, sigma (mV)
     - 1.78
     - 1.77
     - 1.82
   * - raw offset, range (mV)
     - -3.85 to 2.86
     - -3.95 to 2.75
     - -3.95 to 3.05
   * - residual, rounded, range (LSB)
     - 0
     - 0
     - -1 to 1 (one sample at each)
   * - residual, unrounded, mean (LSB)
     - -0.056
     - 0.021
     - 0.016
   * - residual, unrounded, sigma (LSB)
     - 0.003
     - 0.005
     - 0.016
   * - residual, unrounded, range (LSB)
     - -0.062 to -0.049
     - 0.013 to 0.031
     - -0.011 to 0.055

The offset's sigma of 1.8 mV is under the 3 mV that the pedestal allows for
a 3-sigma die. The unrounded residual stays within 0.07 LSB on every sample,
and the rounded reading moves by one count only where the two floored
counts fall on opposite sides of a clock edge. No sample sets a flag, so
the pedestal deadline voids no die of the mismatch runs. The residual over
the 30 samples is plotted in the figure.

.. image:: residual.png
   :width: 600px

6 Longest window
================

The sequencer accepts a window of up to 4095 cycles (40.95 us at 100 MHz)
and sets timeout at 4096. Node A holds V1 through the whole window, so the
leakage of the held node is checked at that length. At ff_hot, where it is
largest, a zero droop after a 40.9 us window reads 0 LSB (0.151 LSB
unrounded), and node A drifts by at most 0.056 LSB over 4095 cycles at any
corner, V1 of 0.45 or 0.8 V and droop of 0 or 36 mV.

7 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in
transient, so the reading noise is an estimate. The noise bench runs .noise
at the operating point where each source acts, and its script weights the
spectra with the timing of a 20 mV reading. The sources are the kT/C of
the four samples (V1 and V2 on A and B, and V1 on both for the zero
conversion) from the held nodes' capacitance and temperature, the
comparator at its trip point with capacitor A on the pedestal tap, taken at
both crossings so that the subtraction cancels its slow noise, and the
sink's current noise integrated on node A over both ramps. The
comparator's output noise is referred to its input by the gain at 1 Hz at
the DC trip point. Its share is therefore taken over the small-signal
bandwidth there, which is narrower than the bandwidth that governs a
crossing on the ramp, so this share and the total are low. Every MOS and
resistor of the bias block, the comparator and the sink shows thermal noise
in the .noise listings, poly resistors included. The time between the two
crossings comes from the sequencer's state lengths and from the
comparator's fall delay on the ramp, which the bench measures on a third
comparator (232 ns at tt, 285 cycles between the crossings). The estimate
is given in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - share (uV rms on node A)
     - tt
     - ss_cold
     - ff_hot
   * - kT/C, four samples
     - 45.5
     - 38.3
     - 52.3
   * - comparator and pedestal tap, two crossings
     - 27.3
     - 24.1
     - 35.3
   * - sink, both ramps
     - 36.4
     - 34.9
     - 37.3
   * - total
     - 64.4
     - 57.2
     - 73.3
   * - total, lower bound (LSB rms)
     - 0.256
     - 0.251
     - 0.259

The totals in the table, and the 0.224 to 0.291 LSB rms at the four corner
crossings (Gadroop corner crossings, section 3), are lower bounds, so the
estimate does not show the 0.3 LSB rms of the noise budget met.

8 Model and tracking sweep
==========================

The real-number model (model/gadroop_channel.sv) stands in for the analog
blocks in runs too long for ngspice. Its parameters come from block runs at
the corner of the run (Gadroop channel model, section 3). Row model holds
its reading to the transistors' at tt: over the five droops at V1 of 0.45
and 0.8 V the largest difference is 0.702 LSB, at 36 mV and 0.8 V, because
the transistors' gain is 4.017 counts/mV at 0.45 V and 3.993 at 0.8 V while
the model takes 4.012 from the slope near 0.6 V. The model's logic runs the
same wake-up as the transistors' before its first reading, and with en low
its comparator output is low. The model's comparator
charges a node x between its rails, so a small overdrive on the pedestal
rises late and leaves x short of its rail as the transistors do (Gadroop
channel model, section 1).

The 50 mV tracking loop runs on the model around a bench model of a
sub-threshold load whose energy per operation has its minimum at 0.612 V.
In one run of ``make sweep`` on commit f0848fa, before the power-down mode,
it started at 0.8 V, read six supplies and settled at 0.600 V at every
corner, 0.24 of a step from the minimum, with no flagged reading. The sweep
was not run again. The trajectories are plotted in the
figure with the load's true energy per operation.

.. image:: sweep.png
   :width: 600px

9 Logic
=======

The logic's figures are given in the table. The self-checking bench drives
the model with known droops at V1 codes of 450, 600 and 800, positive, zero
and negative, and with the flagged cases (clip, overrange, timeout, start
while busy), comparators that rise 270 ns and 310 ns after the ped edge
(either side of the deadline), offsets of 3, 9 and 14 mV opposing the
pedestal and 13 mV aiding it, and resets during the window, the pedestal
and both ramps. Its power suite drops en in every state of a measurement
and in the result cycle, starts during the wake-up and while en is low, and
drops en during the wake-up. It checks each state's whole switch vector and
length, reg_en within two cycles of en falling, analog_en falling only at
the tracking vector, and the exact bypass and ready timing, as well as the
readings.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - limit
     - value
   * - failed checks of the logic bench
     - 0
     - 0
   * - outputs X or Z after reset
     - 0
     - 0
   * - detailed-router violations
     - 0
     - 0
   * - worst setup slack, slow Liberty, 5 % derate (ns)
     - at least 0
     - 3.428
   * - worst hold slack, fast Liberty, 5 % derate (ns)
     - at least 0
     - 0.129
   * - cells, fill left out
     -
     - 1,708
   * - cell area (um2)
     -
     - 22,738

The flow is the kit's stock OpenROAD flow (platform ihp-sg13g2) at 100 MHz
with the slow and fast Liberty corners. Its slack comes from the flow's own
extraction of the routed logic.

10 Layout
=========

The drawn core takes 46,864 um2. Each hold capacitor is four 1.97 pF units
(36.2 um) in a common-centroid array (BAAB over ABBA). The switch group of
A, with the tracking gate, the bottom-plate switches and the sink's
steering switch, sits beside A's top-plate strap, and B's group is its
mirror image with the steering switch as a dummy. The sink lies on the
array's centre line, interleaved with its reference units as dummy,
RRRSRR, RRSRRR, dummy, with every line in the channels across the whole
row. The bottom-plate switches and the sink sit in substrate rings on their
own ground bus, apart from the drivers' bus, and the two meet only at the
vss port. Every via has at least two cuts, 2 by 2 on the held nodes, the
plates and the supplies. Every control input reaches the block's edge, at
equal lengths for A and B, and a vss line shields the sink's drain wire
from iramp. The power-down devices (the reference pull-down, the two
filter bypasses and the dump-level mirror) sit beside the filters and below
the left end of the sink. The extraction gives 59.3 fF of wiring on node A
and 59.6 fF on node B (``signoff extract`` on commit cb54f70, the layout of
the CI run), inside the 0.15 pF that the gain budget allows on node A.
KLayout's DRC gives no error and netgen's LVS matches.

.. image:: gadroop_core.png
   :width: 450px

11 Changes from the original
============================

The sensor carries the energy sensing technique of the minimum energy
tracking loop (Adaptive Techniques for Dynamic Processor Optimization,
section 5.3.3.1 A) to SG13G2. The original disables the DC-DC converter,
lets the load run 32 or 64 operations on the converter's storage capacitor,
and turns V1 - V2 into a count with a fixed-frequency clock, a constant
current sink, a comparator and a counter. It then multiplies the count by
the reference code, which is known. The changes are listed in the table
with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - change
     - reason
   * - V1 and V2 are held on two 8 pF cap_cmim capacitors by bottom-plate
       sampling, and the ramp discharges the held V1
     - The ramp then runs on a capacitor of known size instead of the
       load's decoupling capacitor, which varies and still carries the
       load's leakage. The regulator restores the domain while the sensor
       converts. Bottom-plate sampling makes the charge that the switches
       leave independent of the held voltage, so it cancels with the zero
       conversion.
   * - a 16 mV pedestal on capacitor A and a zero conversion after every
       measurement, subtracted in the logic
     - The untrimmed offset of the comparator reaches 14 mV under mismatch
       (56 counts), and its delay at the ramp's slope is about 30 counts.
       Both cancel, with the synchroniser latency, because the zero
       conversion sees the same offset, pedestal and ramp. The pedestal
       keeps node A above node B at the start of both ramps for any offset
       within 14 mV, but an offset that opposes it by more than about
       11 mV leaves too little overdrive for the comparator to settle
       before the zero ramp, and clip voids such a reading.
   * - a continuous-time comparator with an sg13_hv PMOS-input preamp on
       the 3.3 V rail and an output stage on the 1.2 V rail, without
       hysteresis
     - The held nodes sit at 0.4 to 0.8 V, which PMOS inputs on the
       analog rail take with headroom at every corner. Hysteresis would make
       the two conversions trip on different thresholds.
   * - a fixed resolution of 0.25 mV per count: 200 nA on 8 pF counted at
       100 MHz, 4.0 counts/mV
     - Droops of 4 to 36 mV read to within 2 LSB of a line at every corner
       without trim. A converter of the domain voltage would need 12 bits
       for the same step at 0.8 V.
   * - a cascoded sink that never switches off and is steered between node
       A and a dump node
     - The steering device on node A sits at a negative gate-source voltage
       outside the ramp, which keeps node A's leakage at ff and 85 C inside
       the hold budget, and the sink current stays within 1 % down to 0.4 V.
   * - a window time-out of 4096 cycles and the flags clip, overrange and
       timeout, each of which voids the reading
     - Without them a missing window_done would leave the regulator off and
       let the domain fall below 0.45 V, and a clipped or overflowing ramp
       would give a wrong count.
   * - the tracking loop starts at 0.8 V and steps down by 50 mV while the
       energy reading falls
     - The original loop steps in either direction from a starting point.
       Starting at the top of the domain's range keeps the load at a supply
       where it works, and the 50 mV step of the original is kept.
   * - a power-down mode with a wake-up of 400 cycles
     - The sensor draws about 50 uA from its rails while on, beside a
       domain that may take a few microwatts, and the tracking loop reads
       only a few times and then rests. Without the filter bypass the sink
       took 170 us to come within 1 % after power-up.

12 Power-down and wake-up
=========================

The logic powers the channel down while its synchronised en input is low.
It then drives the tracking vector with reg_en high, holds ready low and
ignores start, and its analog_en output, the channel's en, is low. In the
bias block sg13_hv NMOS, driven from an inverter on vddd, pull iref and
ngate to vss, so every mirror stops and the pedestal tap falls to vss
through its resistor. The comparator's nodes x and y are pulled to vddd, so
its clamp diodes and threshold device carry nothing and cmp is low. The
sink's reference node is pulled to vss, and the bypass holds both filtered
gates on their references. The testbench reference branch is switched off
by the same en, as a reference with a per-branch enable would be. No gate of
the vdda domain is driven to vdda, so there is no level shifter.

When en rises, analog_en rises three cycles later, bypass stays high for 350
cycles so that the 4 pF sink gate filter and the 0.5 pF cascode filter
charge through the bypass, and ready rises after 400 cycles. A start that
comes earlier waits for ready. en falling during a measurement aborts it:
reg_en is high again within two cycles, the switch vector returns to
tracking through the dead cycle, the reading is void with abort set, and
analog_en falls once the vector is back at tracking. The two lengths are
parameters of the logic, set from the wake_sink bench, in which the sink
came within 0.1 % of its settled current 3.4 to 3.9 us (``make curves`` on
commit a339683, extracted core) after en rose with the bypass open 3.5 us
after en.

en must rise only after vdda and vddd are within their ranges. The wake-up
is timed from en, while the sink's gate filter charges only once vdda is
up. If vdda arrives after en, the sink is not settled at ready, and the
readings that follow are wrong and are not flagged.

Every channel run of the sign-off starts powered down and wakes before its
first reading, so every row is met on a first reading after a wake-up. The
figures of the mode are given in the table, from ``.ci/run`` on a clean
clone of commit 520161d. The standby current is the mean of vdda, vddd and
the reference branch 45 to 50 us after en fell, from the transient, and the
comparator's output stays under 5 uV there. The first reading after ready is
held against a copy of the channel that was on from its operating point in
the same deck, unrounded. The gate-source voltages are the largest held for
1 ns over the whole standby and wake benches, with the source taken as the
lower diffusion of an NMOS and the higher of a PMOS.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - standby current, vdda, vddd and reference (nA)
     - at most 100 at tt, 1000
     - 8.5
     - 5.1
     - 83.6
   * - wake-up time, en to ready (us)
     - at most 10
     - 4.02
     - 4.02
     - 4.02
   * - first reading after ready less the settled copy's (LSB)
     - within 0.25
     - -0.008
     - 0.035
     - -0.025
   * - largest sg13_hv gate-source voltage, standby / wake-up (V)
     - at most 3.3
     - 1.200 / 1.200
     - 1.100 / 1.100
     - 1.320 / 1.320
   * - largest sg13_lv gate-source voltage, standby / wake-up (V)
     - at most 1.32
     - 1.200 / 1.200
     - 1.080 / 1.081
     - 1.320 / 1.320

The supply currents are given in the next table, from the same run. The
energy counts vdda, vddd and the reference branch from en rising to the end
of one 20 mV reading at V1 = 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - vdda current while converting, reference included (uA)
     - 36.0
     - 36.0
     - 36.1
   * - vddd current while converting (uA)
     - 10.6
     - 10.4
     - 11.0
   * - vdda and vddd current on and idle, reference included (uA)
     - 47.2
     - 47.1
     - 47.5
   * - vdda current in standby, reference included (nA)
     - 2.5
     - 2.1
     - 3.1
   * - vddd current in standby (nA)
     - 6.0
     - 3.0
     - 80.5
   * - energy of a wake-up and one 20 mV reading (nJ)
     - 1.54
     - 1.44
     - 1.64

The sink current through a wake-up is plotted at each corner, from the
wake_sink bench with node A held at 0.6 V and the sink steered onto it.

.. image:: wake_sink.png
   :width: 600px
