.. ===========================================================================
.. design_review.rst  Faults found in the plan and their coverage
.. ===========================================================================

=====================
Gadroop design review
=====================

1 Findings
==========

The plan was read against the specification before any circuit existed,
and every fault below was shown with a worked case. The table gives each
case, its severity, the fix taken into the design, and the run or test of
this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - An sg13_lv sink device at Vgs = 0 on node A leaks 0.4 to 4 nA/um at
       ff and 85 C, so node A drifts 0.3 to 3 mV before the ramp.
     - serious
     - The sink is never switched off. Its current is steered to a dump
       node near 0.5 V, which holds the steering device on node A at about
       -0.5 V.
     - rows offset_residual and offset_residual_long_window at ff_hot;
       ``hold`` bench and row hold_drift_long_window at every corner
   * - 2
     - After re-tracking the comparator rests at balance and may still be
       low when a short pedestal state ends, so the zero ramp clips.
     - serious
     - The pedestal state waits for the synchronised comparator, now for a
       fixed 64 cycles in both conversions (see case 12), and sets clip if
       it has not risen within about 290 ns of the ped edge (see case 24).
     - row logic (comparator model rising at 270 ns reads right, at
       310 ns clips); logic tests ``slow_comparator`` and ``clip``;
       ``residual`` bench
   * - 3
     - A fixed current in a poly resistor gives 14.3 mV at bcs and 85 C,
       which a -14 mV comparator offset almost cancels.
     - serious
     - The tap is rppd (14.3 to 17.6 mV), and the comparator targets a
       sigma of 3 mV or less.
     - rows offset_raw and offset_residual with 30 samples; zero_count of
       the ``residual`` bench
   * - 4
     - The sequence left bot_b and ped undefined in several states, so node
       B floated and re-tracking shorted vped to vss.
     - serious
     - Every state drives the whole switch vector, and a dead cycle
       separates bot_a from ped.
     - row logic (every vector and the dead cycle, in every conversion
       around the model); logic tests ``vectors`` and ``separation``; rows
       function_tt and function
   * - 5
     - The two crossings of a reading meet the ripple at unrelated phases,
       so a per-conversion error of 0.8 LSB moves the reading by 2 counts.
       The vped tap, fed from vdda, was not budgeted.
     - serious
     - 0.1 LSB (25 uV at node A) for each conversion. The pedestal current
       is set by the ground-referred NMOS mirror, turned around by a
       cascoded PMOS mirror whose gates move with vdda, and the tap is
       filtered by 4 pF.
     - row psrr at every corner, psrr_100m as the stretch row
   * - 6
     - With V2 = V1 both conversions see the same inputs, so two clipped
       ramps still read zero.
     - serious
     - The residual bench prints no residual_lsb when a flag is set, and
       prints the zero count and an unrounded residual beside it.
     - ``residual`` bench; listed case ``tests/cases/residual_clipped.sp``
   * - 7
     - About 50 PSP devices cost some 90 s of CPU for a 10 us measurement,
       and the locked rows need about 165 CPU minutes.
     - serious
     - Benches save only measured nodes, the comparator offset is a DC
       sweep, and circuit faults go on rows run once per corner.
     - CI time recorded in the README
   * - 8
     - A PMOS-input preamp output rises to 1.45 to 1.65 V and would
       overstress an sg13_lv gate.
     - moderate
     - Gates driven from vdda-domain nodes are sg13_hv. The preamp output
       currents are mirrored into a PMOS mirror on vddd.
     - ``comp_offset`` bench prints vgs_lv_max_v
   * - 9
     - At ss and -40 C with the cap at wcs and the sink 5 % low, the gain
       reaches 4.71 counts/mV against 4.8.
     - moderate
     - The ramp current stays within 2 % over corners and node A under
       0.15 pF of wiring.
     - row gain at every corner
   * - 10
     - If window_done never comes, the regulator stays off and the domain
       collapses.
     - moderate
     - The window ends after 4096 cycles, reg_en comes back and timeout
       voids the reading.
     - row logic; logic test ``timeout``
   * - 11
     - The load keeps running after window_done while the sequencer
       synchronises and settles, so the reading includes droop that does
       not belong to the N operations (33 % high for a 2 us window).
     - serious
     - The logic has a run output, high only in the window state, that
       gates the load's clock. The testbench load includes leakage, and the
       function bench prints the droop at window_done beside the droop at
       the sampling instants.
     - ``function`` bench (droop_done_mv); logic test ``vectors``
   * - 12
     - A comparator with offset and a slow preamp leaves the pedestal
       before it has settled, so the zero conversion trips early and the
       delay no longer cancels.
     - serious
     - The pedestal state lasts exactly 64 cycles in both conversions and
       checks the comparator through its last 34 cycles (case 24).
     - row logic (offsets of 3, 9, 14 and -13 mV); logic tests ``vectors``
       and ``slow_comparator``; row offset_reading (project row, 9, 12 and
       14 mV of either sign, every corner)
   * - 13
     - With a 25 MHz ripple and whole-cycle states, the bench puts both
       crossings at one pair of ripple phases, where subtraction may
       cancel the error.
     - serious
     - The psrr bench reports the unrounded shift of the crossing times.
       Several ripple phases are still to be added (pending).
     - ``psrr`` bench
   * - 14
     - The hold budget covers 3 us, but the sequencer accepts a 41 us
       window, over which a leakage at the limit moves node A by 1.3 LSB.
     - serious
     - The tracking PMOS, which put 22.5 pA into node A at ff_hot, has its
       n-well on the input node and the width of the NMOS. In the
       clean-clone CI run, with the extracted core, node A takes 2.7 pA at
       most (ff_hot, V1 = 0.45 V), 0.054 LSB over 4095 cycles, and the
       unrounded residual after the longest window at ff_hot fell from
       0.57 to 0.145 LSB.
     - ``hold`` bench and row hold_drift_long_window (every corner, V1
       0.45 and 0.8 V, with and without a 36 mV droop); rows
       offset_residual_long_window and offset_residual_long_window_analog
       (ff_hot, 40.9 us window)

2 Review of the first cut
=========================

The first cut of the channel met every transistor row on the schematic.
It was then read again with its benches, and the cases below were found.
Cases 14 and 12 above belong to the same reading. The table has the same
columns as the first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The comparator offset and speed benches loaded the kit's typical
       sections by an absolute path. signoff drops them, but each deck run
       alone was always typical.
     - minor
     - The model lines are gone, and the corner comes from signoff as in
       every other deck. The speed bench is listed in the configuration so
       that ``signoff sim`` runs it at any corner. No row uses it.
     - row offset_raw at every corner; ``signoff sim signoff/gadroop.toml
       comp_speed --corner C`` (step delay 19.9 to 24.8 ns over the three
       corners)
   * - 16
     - The listed-case runner built its own corner headers, a second copy
       of what ``signoff sim`` does.
     - minor
     - Each listed case runs through ``signoff sim`` with its parameters
       given as ``--at``, and the runner reads the printed figures.
     - ``tests/test_cases.py``, the listed case residual_clipped
   * - 17
     - The ramp bench instantiated the sink block, which is not a listed
       cell, so ramp_sink would have judged the schematic sink after the
       core was drawn.
     - serious
     - The sink is measured through gadroop_core at node A, with A's
       tracking gate, bottom-plate and pedestal switches open, and iramp
       from the bias block.
     - row ramp_sink on the extracted core
   * - 18
     - The bias block had no bench of its own, so its outputs were seen
       only through the channel rows.
     - moderate
     - The ``bias`` bench prints iramp, icomp, vped and the vdda current
       with each output loaded by its next stage.
     - ``bias`` bench at the three corners and at the crossings
   * - 19
     - The corners move every parameter together, so a block that fails
       only with fast devices on the low rails, or with slow devices and
       low-value passives, is never simulated.
     - moderate
     - Each block's shortest bench runs once at four crossings outside CI
       (``make crossings``), and the table is kept in the crossings
       document.
     - ``make crossings`` (doc/crossings.rst)
   * - 20
     - Node A carries the wiring and junctions of the drawn core, which the
       gain budget limits to 0.15 pF. Unequal plate wiring of A and B would
       leave unequal switch charge in the two conversions.
     - serious
     - The eight units sit in one common-centroid array (BAAB over ABBA)
       and B's plate wiring is A's turned by 180 degrees. The extraction
       gives about 70 fF on va and 64 fF on vb.
     - pex of gadroop_core; row core_gain and every channel row on the
       extracted core. LVS checks connectivity only, so the centroid
       pattern itself rests on the layout script's placement table and is
       checked by no test.
   * - 21
     - The channel testbench set the bottom plates by their schematic
       names, which the extracted core does not have, so every channel run
       failed on the extracted core.
     - serious
     - The plates are no longer named. A 10 TOhm shunt on every node gives
       them their 0 V at the operating point.
     - every channel row on the extracted core
   * - 22
     - A clipped measurement has no ramp, so the residual bench's crossing
       measures found nothing and the whole run was voided before its flags
       were read.
     - moderate
     - The crossings are measured only when no flag is set, and the flags
       are printed in every case.
     - listed case residual_clipped


3 Review of the channel with its core drawn
===========================================

The channel that met every row with its core drawn was read again, and
cases outside its rows were run on its netlists. The cases below were
found. The table has the same columns as the first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - The comparator's delay followed vddd by about 1.2 counts per 50 mV,
       because node x slewed from near vddd to an inverter threshold at
       half of vddd. A 60 mV step of vddd between the two conversions read
       +1.9 LSB at tt with no flag.
     - serious
     - The cap of node x goes to vddd, and the threshold is taken by an
       sg13_lv PMOS with its source on vddd against a 1 uA sink, so both
       ends of the slew are referred to vddd. What is left comes mostly
       from the sink's steering node, whose dump level follows vddd and
       whose charge reaches node A at the start of each ramp.
     - rows vddd_ripple and vddd_step (own rows, every corner)
   * - 24
     - Offsets of 11 to 14 mV opposing the pedestal, which offset_raw
       accepts, left node x short of its rail at the start of the zero
       ramp, and readings came out 2 to 12 LSB wrong with no flag.
     - serious
     - clip is also set when the synchronised comparator is not high
       through the last 34 cycles of the pedestal state, that is when it
       rises later than about 290 ns after the ped edge, in either
       conversion. Two diodes from vddd clamp node x below its trip, so
       the rise at which a reading goes wrong (280 to 327 ns) and the rise
       of a 9 mV offset (158 to 209 ns) lie on the same sides of the
       deadline at every corner.
     - row offset_reading (9, 12 and 14 mV of either sign, every corner);
       row logic (suites of slow comparators and of offsets); logic test
       ``slow_comparator``; rows offset_residual (no sample flagged);
       row offset_reading_unflagged (9 mV, every corner)
   * - 25
     - Node A's wiring ran about 78 um over the driver row and the sink,
       carried 69.7 fF against 63.7 fF on node B, and coupled to twelve
       nets that node B never sees.
     - moderate
     - The steering switch sits in A's switch group, beside the tracking
       gate, with a dummy in B's group, and the sink lies on the array's
       centre line. Nothing is routed over a matched device.
     - pex of gadroop_core (node A and node B wiring in the README); row
       core_gain and every channel row on the extracted core
   * - 26
     - Every via had one cut, each 8 pF capacitor hung on one TopVia1, and
       vddd reached each switch group through one Via1.
     - moderate
     - Every via is an array, 2 by 2 on the held nodes, the plates and the
       supplies, and the straps are at least 1 um wide.
     - ``tests/test_layout_vias.py`` (no cut without a second cut of its
       layer within 1.2 um, on the built core)
   * - 27
     - The bottom-plate switches shared 51 Ohm of ground metal with their
       drivers, the sink 43 Ohm with the steering inverters, and no ring
       guarded either.
     - moderate
     - The switches and the sink each sit in a substrate ring on their
       own Metal2 to their own vss bus, and the drivers use a second bus.
       The two buses meet only at the vss port.
     - DRC and LVS of gadroop_core. The separation of the buses was seen
       once in a metal-only connectivity run that is not part of the
       project, and no test keeps it.
   * - 28
     - The two sink halves sat together at the centroid, node A's wiring
       covered one of them, and Metal3 crossed some reference units.
     - moderate
     - The row is dummy, RRRSRR, RRSRRR, dummy, and every line runs in the
       channels across the whole row.
     - LVS of gadroop_core (device count and nets). The pattern itself
       rests on the layout script's placement and is checked by no test.
   * - 29
     - The gain ran from 3.62 (ff_hot) to 4.50 counts/mV (ss_cold), which
       left 37 % of the half-window at ss_cold.
     - minor
     - The hold units are trimmed from 36.5 to 36.2 um, so node A with its
       parasitics is about 8.0 pF.
     - row gain and row core_gain at every corner
   * - 30
     - The noise estimate took 159 cycles between the two crossings of a
       reading, while the sequence gives about 290 with the 64-cycle
       pedestal, the zero ramp and the comparator's delay, so the
       comparator's slow noise was understated.
     - minor
     - The interval is taken from the sequencer's state lengths and from
       the comparator's fall delay, measured in the noise bench.
     - row noise (interval_cycles printed); ``tests/test_noise_estimate.py``
   * - 31
     - At ss_cold with the supplies and iref ramped in 10 us, the sink
       needed 169 us to come within 1 % and 244 us within 0.1 %, because
       of its gate filter.
     - serious
     - The power-down mode. A switch across the filter resistor, and a
       transmission gate across the cascode gate's filter, hold both gates
       on their references while the channel is off and for the first 350
       cycles of a wake-up, and ready rises after 400 cycles. Every channel
       run now starts powered down and wakes before its first reading.
     - row wake_reading (first reading against a settled copy, every
       corner); row wake_time; ``wake_sink`` bench (sink current through a
       wake-up, outside CI)
   * - 32
     - A 200 mV droop at ss_cold read 895 counts with no flag, 2 % above
       the gain at 20 mV.
     - minor
     - The datasheet states what droops beyond 36 mV read.
     - ``function`` bench runs at 100 and 200 mV (datasheet, section 4)
   * - 33
     - CI took 41 minutes on a slower 8-core machine.
     - moderate
     - The channel benches stop once the last result has been read, the
       bench clock has 1 ns edges, and the listed clipped case runs the
       2 us window.
     - CI time in the README

4 Review of the power-down mode
===============================

The plan for a power-down mode and the tracking loop was read by a reviewer
who had only the specification and the plan, and the power-down cases below
were found. The table has the same columns as the first. The tracking loop's
cases are not entered, because the loop is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - A level shifter on vdda puts 3.6 V across the conducting PMOS and
       every switch that it drives at ff_hot, against the 3.3 V rule, and
       it is a latch with no defined state while vdda comes up before
       vddd.
     - serious
     - No level shifter. sg13_hv NMOS driven from an inverter on vddd pull
       iref and ngate to vss, so every mirror stops.
     - rows gate_stress_hv and gate_stress_hv_standby (ff_hot), rows
       gate_stress_lv and gate_stress_lv_standby (every corner): the
       largest gate-source voltage held for 1 ns, from the whole
       transient of the wake and standby benches
   * - 35
     - Diverting iref inside the bias block keeps the 5 uA reference
       branch flowing, 50 times the standby budget.
     - serious
     - The testbench reference branch has its own enable, driven by the
       channel's en, and its current is counted with vdda.
     - rows standby_tt and standby
   * - 36
     - A pull-down on the sink's filtered gate leaks about 0.1 nA at
       ff_hot across 4 MOhm, about 1 % of the sink current.
     - moderate
     - The pull-down sits on the reference node ref. It is a short device
       (0.15/0.13 um), because long sg13_lv NMOS have the lower threshold
       and leaked 1.36 nA against 0.21 nA at ff_hot.
     - rows ramp_sink and gain at every corner; ``bypass`` bench
   * - 37
     - Taking reset as en low would change the open-all-switches state of
       the asynchronous reset.
     - moderate
     - Reset keeps its behaviour, and the datasheet says that held nodes
       float while rst_n is low. After reset the channel is off and wakes
       when the synchronised en is high.
     - row reset; row logic (resets in every state, with en low and in a
       wake-up)
   * - 38
     - Holding node x low in standby puts all of vddd across the two clamp
       diodes: 1.55 uA at tt and 3.16 uA at ff_hot from vddd.
     - serious
     - Nodes x and y are pulled to vddd by sg13_lv PMOS gated by en, so
       the clamp and the threshold device carry nothing and cmp is low.
     - rows standby_tt and standby (cmp_off_v printed)

5 Review of the channel with vddd rejection and the offset flag
===============================================================

Three reviewers read the channel that met every row with its vddd rows and
the offset flag, with its benches, tests and CI, and cases 39 to 44 were
found. Case 45 came later, from transient runs of the comparator and of a late
vdda that are not part of the project. The table has the same columns as
the first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 39
     - CI installed its Python packages into the system Python, which
       Debian refuses, so it stopped at its first step on a fresh machine
       with an empty HOME.
     - serious
     - CI makes a virtual environment under build/ and puts it first on
       the path, so that signoff's command benches find NumPy too.
     - a clean-clone run of .ci/run with an empty HOME (README, section 4)
   * - 40
     - CI took about 300 CPU minutes and 40 minutes on 8 cores, so a
       2-core machine would not finish it within 120 minutes.
     - serious
     - The counting clock is taken from the corners of a triangle, so the
       solver no longer restarts from a tenth of its step at four corners
       of every clock cycle, the channel decks step up to 5 ns, and the two
       configurations run side by side. The wake-up that now starts every
       channel run costs more than was saved: CI took 3085 s on 8 cores.
     - listed open as ci_time with the measured figures
   * - 41
     - The vddd current (about 11 uA through the comparator's turnaround
       mirror) was given nowhere.
     - moderate
     - The function bench prints the vddd current while converting, the
       standby bench in power-down, and the wake bench counts vddd in the
       energy of a wake-up and a reading.
     - ``function``, ``standby`` and ``wake`` benches (datasheet power
       table)
   * - 42
     - One conversion still moved 0.65 to 0.79 counts per 60 mV of vddd,
       so vddd_step read -0.646 LSB at tt.
     - moderate
     - The sink's dump node is held by a follower of a level built from a
       copy of the sink reference, at 0.5 to 0.6 V whatever vddd does,
       after three recorded attempts (Gadroop design failures, section
       10.5). vddd_step now reads -0.141, -0.124 and -0.068 LSB at tt,
       ss_cold and ff_hot on the extracted core.
     - row vddd_step at every corner
   * - 43
     - A's control inputs ran inside the block beside the sink's drain
       wire, the drain wire ran 0.71 um beside iramp and across A's driver
       rails, vsense and vb's dummy exit had two cuts, and the quiet ring
       sat 0.6 um from the drivers' taps.
     - moderate
     - Every control input reaches the block edge at equal lengths for A
       and B, a vss shield runs between the drain wire and iramp (0.26 fF
       left), the drain crosses no rail, vsense has 1 um straps and 2 by 2
       vias, and the drivers moved 5 um from the ring.
     - DRC, LVS and extraction of gadroop_core; row core_gain;
       ``tests/test_layout_vias.py``
   * - 44
     - The logic bench's pedestal monitor failed below CMP_HIGH samples
       where the design says CMP_HIGH + 1, the model's node-x test
       repeated the model's formulas, one run-to-done block was copied
       into seven decks, and the vddd benches did not say that the logic's
       bridges keep the nominal vddd levels.
     - minor
     - The monitor fails below CMP_HIGH + 1, the node-x test asserts the
       known rise and fall delays, the block is kept once in
       benches/lib/run_to_done.inc, and both vddd decks state the levels.
     - row logic; ``tests/test_rtl_benches.py``; rows vddd_ripple and
       vddd_step
   * - 45
     - The comparator's noise is taken at its DC trip point, understating a
       crossing. vdda rising after en left readings wrong, unflagged.
     - moderate
     - Noise is stated as a lower bound, and en must follow both rails.
     - pending noise_budget, no bench
