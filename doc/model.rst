.. ===========================================================================
.. model.rst  Real-number model of the channel and its tracking sweep
.. ===========================================================================

=======================
Gadroop channel model
=======================

The channel model ``model/gadroop_channel.sv`` stands in for the bias block,
the drawn core and the comparator in runs that are too long for ngspice,
such as the minimum-energy tracking sweep. It is a SystemVerilog module with
a real-number input, driven by the unchanged logic of ``rtl/`` and run in
Icarus Verilog (``iverilog -g2012``). Its parameters are taken from block
simulations at the corner of the run, and the model bench holds it to the
transistors on the reading of a droop.

1 Equations
===========

Each hold capacitor is described by the voltage across it, top plate less
bottom plate. While its tracking gate is closed a hold node follows vsense.
When a bottom-plate switch opens with the tracking gate still closed, the
capacitor keeps::

    q_A = V1 + INJECT_A            q_B = V2 + INJECT_B

where V1 and V2 are vsense at the opening of bot_a and bot_b. A node whose
plates both float keeps its voltage. In the pedestal state the bottom plate
of A is on the pedestal tap and that of B on vss, so the ramp starts from::

    v_A = V1 + INJECT_A + PEDESTAL     v_B = V2 + INJECT_B

While ramp is high, node A falls and both nodes drift::

    dv_A/dt = DRIFT_A - SLOPE          dv_B/dt = DRIFT_B

The comparator's preamp turns the difference d = v_A - v_B - OFFSET into
a current that charges node x, which moves between its rails (0 and 1)
as::

    dx/dt = GAIN * d

and cmp is high while x is above THRESHOLD. A rise from the bottom rail on
a step of d then takes THRESHOLD / (GAIN * d), and a fall from the top rail
on a ramp that crosses the trip point at SLOPE takes::

    t_fall = sqrt(2 (1 - THRESHOLD) / (GAIN * SLOPE))

The two measured delays give both constants::

    THRESHOLD / (1 - THRESHOLD) = 2 DELAY_RISE RISE_STEP / (SLOPE DELAY_FALL^2)
    GAIN = THRESHOLD / (DELAY_RISE RISE_STEP)

A small overdrive on the pedestal therefore rises late, and a comparator
that leaves the pedestal with x short of its top rail falls early on the
ramp, as the transistors do. d is linear between input events, so x is
quadratic and its crossings of THRESHOLD and of the rails are computed
exactly rather than sampled.

A conversion counts from the ramp's rising edge to the fall of cmp. The zero
conversion holds V1 on both capacitors, so the unrounded reading,
measurement count less zero count, is::

    reading = (V1 - V2) / (SLOPE * T_clk)        T_clk = 10 ns

The pedestal, the injection, the offset and both delays cancel in the
reading as they do in the channel. They still set each raw count, and so
decide whether a conversion clips or overflows.

2 Ports
=======

The ports are those of the channel that the logic drives. The table lists
them.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - port
     - type
     - function
   * - vsense
     - real in
     - domain voltage (V)
   * - trk_a, trk_b
     - in
     - tracking gates of capacitors A and B, closed when high
   * - bot_a, bot_b
     - in
     - bottom-plate switches to vss, closed when high
   * - ped
     - in
     - pedestal state: bottom plate of A on the pedestal tap, of B on vss
   * - ramp
     - in
     - sink steered onto node A
   * - cmp
     - out
     - comparator output, high while v_A - v_B exceeds OFFSET

3 Parameters
============

Every parameter is an SI value set per instance. Two ngspice decks in
``benches/model/`` measure them at the corner of the run, and
``benches/model/model_blocks.py`` reads their output. ``steps.sp`` runs the
whole channel (bias block, extracted core, comparator and the channel's
wiring estimate) through one measurement conversion with the switch vector
and timing of ``benches/inl.sp``, with 0.62 V held on A and 0.58 V on B.
``comp.sp`` drives the comparator's inputs from sources through 1 kOhm onto
8 pF, loads its output with a synchroniser inverter, and takes its tail
current from the bias block, which also feeds the core as in the channel.
The table gives the source of each parameter.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - parameter
     - meaning
     - measurement
   * - SLOPE
     - ramp rate of node A (V/s)
     - ``steps.sp``: 20 mV over the time node A takes from 0.61 to 0.59 V,
       so the extracted capacitance of node A is included
   * - PEDESTAL
     - step of node A from the held V1 to the ramp start (V)
     - ``steps.sp``: node A 10 ns before the ramp edge less vsense at the
       opening of bot_a, charge injection included
   * - INJECT_A
     - charge left on A as bot_a opens (V)
     - zero, because the whole step of node A is taken into PEDESTAL
   * - INJECT_B
     - step of node B from the held V2 to the ramp start (V)
     - ``steps.sp``: node B 10 ns before the ramp edge less vsense at the
       opening of bot_b
   * - DRIFT_A, DRIFT_B
     - held-node drift (V/s)
     - zero. The hold bench puts the drift under 0.06 LSB over a 41 us
       window at every corner, and a conversion holds for about a tenth of
       that
   * - OFFSET
     - comparator offset, A less B at the trip (V)
     - ``comp.sp``: DC sweep of inp at a 0.6 V common mode, inp less inn
       where cmp crosses half of vddd
   * - DELAY_FALL
     - comparator fall delay (s)
     - ``comp.sp``: inp falls at SLOPE from PEDESTAL above the trip point
       to PEDESTAL below it, as node A does, time from the trip crossing to
       cmp at half of vddd
   * - DELAY_RISE
     - comparator rise delay (s)
     - ``comp.sp``: inp rests 1 mV below the trip point and steps up by
       PEDESTAL with a 1 ns edge, time from the trip crossing to cmp at
       half of vddd
   * - RISE_STEP
     - overdrive of the step that DELAY_RISE is taken on (V)
     - PEDESTAL less 1 mV, the step of ``comp.sp``

The values at the three corners are given below. They come from the block
runs of the sweep bench in one run of ``make sweep`` on commit f0848fa,
with the extracted core (capacitance only) and the bias block and the
comparator as schematics. The model bench measures the same values at tt in
its own run (section 4), and in the CI run of 7612e0a they agreed with the
tt column to the last digit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - SLOPE (mV/us)
     - 24.92
     - 22.65
     - 28.00
   * - gain, 1 / (SLOPE T_clk) (counts/mV)
     - 4.013
     - 4.416
     - 3.571
   * - PEDESTAL (mV)
     - 15.90
     - 17.36
     - 14.47
   * - INJECT_B (mV)
     - 0.261
     - 0.280
     - 0.190
   * - OFFSET (mV)
     - 0.354
     - 0.211
     - 0.403
   * - DELAY_FALL (ns)
     - 233.4
     - 254.8
     - 192.2
   * - DELAY_RISE (ns)
     - 81.1
     - 77.2
     - 73.2

4 Model bench
=============

Row model holds the model to the transistors within 1 LSB over the five
droops at the typical corner. The command bench ``model``
(``benches/model/model_bench.py``) makes the block runs of section 3 and,
at the same time, two runs of ``readings.sp`` on the channel with the
extracted core, at V1 of 0.45 and 0.8 V. Each of those holds a zero
conversion and the five droops (4, 12, 20, 28 and 36 mV) with the switch
vector and timing of ``benches/inl.sp``. A count is the unrounded time from
the ramp edge to the comparator's fall in 10 ns periods, a reading is the
count less that of the zero conversion, and the droop is the domain voltage
at the opening of bot_a less that at the opening of bot_b. No more than two
ngspice runs go at a time, each in its own folder.

The model then runs in Icarus (``benches/model/gadroop_model_tb.sv``) once
for each droop, driven by the logic, with the parameters and the sampled V1
and V2 passed by ``iverilog -P``. The sequencer makes the zero conversion
itself. The model's reading is taken from the ramp's rise to the fall of
cmp in both conversions, and the logic's droop code is recorded with it.
The figure max_error_lsb is the largest difference of the two readings.

The results are listed in the table. They come from row model of
``.ci/run`` on a clean clone of commit 7612e0a, with the extracted core
(capacitance only) and the bias block and the comparator as schematics. A
run of the bench alone with ``signoff sim`` on commit 1e2db99 took 68 s of
wall time and 117 s of CPU time on this machine. The table was not taken
again after the power-down devices were added. In the clean-clone CI run of
520161d, with them, row model read 0.702 LSB (0.7024 at 36 mV and 0.8 V).

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 16 16 12 10

   * - V1 (V)
     - droop (mV)
     - transistors (counts)
     - model (counts)
     - error (LSB)
     - droop code
     - limit
   * - 0.45
     - 4.000
     - 16.072
     - 16.050
     - -0.022
     - 16
     - 1
   * - 0.45
     - 12.000
     - 48.217
     - 48.149
     - -0.068
     - 48
     - 1
   * - 0.45
     - 20.000
     - 80.359
     - 80.249
     - -0.110
     - 80
     - 1
   * - 0.45
     - 28.000
     - 112.509
     - 112.349
     - -0.161
     - 113
     - 1
   * - 0.45
     - 36.000
     - 144.652
     - 144.448
     - -0.204
     - 145
     - 1
   * - 0.80
     - 4.000
     - 15.973
     - 16.050
     - +0.077
     - 16
     - 1
   * - 0.80
     - 12.000
     - 47.918
     - 48.149
     - +0.232
     - 48
     - 1
   * - 0.80
     - 20.000
     - 79.862
     - 80.249
     - +0.387
     - 80
     - 1
   * - 0.80
     - 28.000
     - 111.798
     - 112.349
     - +0.551
     - 113
     - 1
   * - 0.80
     - 36.000
     - 143.741
     - 144.448
     - +0.708
     - 145
     - 1

max_error_lsb is 0.708 LSB, at V1 = 0.8 V and 36 mV. The transistors give
4.018 counts/mV at V1 = 0.45 V and 3.993 counts/mV at 0.8 V, while the model
takes 4.012 counts/mV from the slope near 0.6 V. The error therefore grows
with the droop and has opposite signs at the two supplies.

5 Tracking sweep
================

5.1 Load
--------

The sweep bench (``benches/model/sweep_bench.py``) repeats the block runs at
its corner and then runs ``benches/model/gadroop_sweep_tb.sv`` in Icarus.
There the logic and the model sense a domain model
(``benches/model/gadroop_load_domain.sv``) in real numbers. A regulator at the
loop's supply code drives the domain through 10 Ohm while reg_en is high, a
1 nF decoupling capacitor holds it, and the load runs N = 160 operations
while run is high, raising window_done after the last one. The load leaks at
all times. Its energy per operation is::

    t_op(V)   = t_ref (V / V_ref) exp((V_ref - V) / (n kT/q))
    I_leak(V) = I_ref exp(lambda (V - V_ref) / (n kT/q))
    E(V)      = C_sw V^2 + V I_leak(V) t_op(V)

The constants are listed in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - constant
     - value
     - note
   * - C_sw
     - 50 fF
     - switched capacitance per operation
   * - V_ref
     - 0.6 V
     -
   * - t_ref
     - 5 ns
     - t_op at V_ref
   * - I_ref
     - 1.3 uA
     - leakage at V_ref
   * - n kT/q
     - 38.8 mV
     - n = 1.5 at 300 K
   * - lambda
     - 0.1
     - leakage rise with supply (DIBL)

The minimum of E on a 0.1 mV grid is 21.90 fJ at 0.612 V. From 0.45 to
0.8 V the window takes 2871 down to 1 cycles, under the 4096 that the
sequencer allows, and the droop is 29.6 mV down to 6.4 mV, within the 4 to
36 mV of the specification's droops. Both come from the load's equations,
the droop with the leakage over the settle state included.

5.2 Loop
--------

The loop starts at 0.8 V. At each supply code it waits 300 cycles, makes one
full conversion (measurement and zero) and reads the energy code. It steps
down by 50 mV while the code falls, and settles at the last supply whose
code fell. A flagged reading counts as no fall. The bench prints settled_v,
minimum_v and error_steps, the distance from the minimum in 50 mV steps,
which must stay within one step, and writes the trajectory to
``sweep.csv`` in its run folder.

5.3 Results
-----------

The results at the three corners are given in the table. They come from one
run of ``make sweep`` on commit f0848fa, which runs ``signoff sim
signoff/gadroop.toml sweep --corner C --out build/sweep/C`` for each corner
and copies the trajectories to ``build/sweep/sweep_C.csv``. The block runs
used the extracted core (capacitance only) and the bias block and the
comparator as schematics.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - settled (V)
     - minimum (V)
     - error (steps)
     - readings
   * - tt
     - 0.600
     - 0.612
     - -0.24
     - 6
   * - ss_cold
     - 0.600
     - 0.612
     - -0.24
     - 6
   * - ff_hot
     - 0.600
     - 0.612
     - -0.24
     - 6

The loop settled within one step at every corner, and no reading was
flagged. The trajectories are listed below with the load's true energy per
operation at each supply.

.. list-table::
   :header-rows: 1
   :widths: 16 20 21 22 21

   * - supply (V)
     - E (fJ)
     - energy code, tt
     - energy code, ss_cold
     - energy code, ff_hot
   * - 0.80
     - 32.07
     - 25600
     - 28000
     - 23200
   * - 0.75
     - 28.31
     - 22500
     - 24750
     - 20250
   * - 0.70
     - 25.02
     - 19600
     - 21700
     - 17500
   * - 0.65
     - 22.56
     - 17550
     - 18850
     - 15600
   * - 0.60
     - 21.90
     - 16800
     - 18000
     - 15000
   * - 0.55
     - 25.58
     - 18700
     - 20900
     - 17050

Note that a reading also holds the leakage of the 64 settle cycles and the
synchroniser latency after the last operation, 0.6 to 1.5 mV of droop,
which the true energy per operation leaves out. It weighs more at high
supply, where the leakage is larger, and it did not move the settled supply
at any corner.

6 Planted fault
===============

The fault ``model_sink_cascode`` (``tests/faults/model_sink_cascode.patch``)
draws the sink cascodes XMCa and XMCb at 0.5/0.13 um instead of 2/10 um, in
the schematic and in the layout script, and its build remakes the layout.
The slope is measured near 0.6 V, so the model does not see the fall of the
sink current toward lower node A voltages. The sink currents in the table
come from commit 1e2db99 and a copy of it with the patch applied and ``make
layout`` run, from ``signoff sim signoff/gadroop.toml ramp --corner tt`` with
its deck rerun to list the current over node A. On that patched copy
``signoff run signoff/gadroop_core.toml --only drc,lvs`` passed both checks.
The errors come from ``.ci/run`` on a clean clone of commit 8683ec8: the
design's from row model, the patched copy's from the faults check, which
applies the patch, remakes the layout and reruns row model. In the CI run
of commit 7612e0a, on the redrawn core and the present comparator, the
design read 0.708 LSB and the patched copy 4.373 LSB.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure at tt
     - design
     - patched
   * - sink current at node A of 0.6 V (nA)
     - 200.8
     - 175.7
   * - sink current at node A of 0.43 V (nA)
     - 200.4
     - 171.0
   * - max_error_lsb (limit 1 LSB)
     - 0.602
     - 4.552
   * - error at V1 = 0.45 V, 36 mV (LSB)
     - -0.264
     - -4.552
   * - error at V1 = 0.8 V, 36 mV (LSB)
     - +0.602
     - +2.446
