.. ===========================================================================
.. crossings.rst  Block figures at the corner crossings
.. ===========================================================================

==========================
Gadroop corner crossings
==========================

The locked corners move every parameter together: slow devices with
worst-case passives, cold and on the low rails (ss_cold), and fast devices
with best-case passives, hot and on the high rails (ff_hot). The
specification's ranges also allow the other combinations, so each block's
shortest bench is run once at the crossings below. They are kept in a
configuration of their own outside ``signoff/``, so CI never runs them.
Every figure in this document comes from the schematic, since the core is
not drawn yet.

1 Conditions
============

The four crossings are listed in the table. The passive crossings take the
temperature and rails at which their transistors do the most harm: slow
devices cold on the low rails (least overdrive, highest R_on, slowest
comparator) and fast devices hot on the high rails (most leakage and gate
tunnelling). slow_cold has exactly the conditions of the locked corner
ss_cold, and its figures repeat that corner's.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 10 10 10

   * - crossing
     - devices
     - resistors, capacitors
     - temperature
     - vdda
     - vddd
   * - slow_cold
     - ss
     - wcs
     - -40 C
     - 3.0 V
     - 1.08 V
   * - fast_hot_low
     - ff
     - bcs
     - 85 C
     - 3.0 V
     - 1.08 V
   * - ss_bcs_cold
     - ss
     - bcs
     - -40 C
     - 3.0 V
     - 1.08 V
   * - ff_wcs_hot
     - ff
     - wcs
     - 85 C
     - 3.6 V
     - 1.32 V

2 Benches
=========

The table gives the bench that stands for each block and the figures taken
from it. The rows of the crossing configuration hold the specification's
limits where one applies.

.. list-table::
   :header-rows: 1
   :widths: 16 18 40 26

   * - bench
     - block
     - figures
     - limit held
   * - comp_offset
     - comparator
     - input offset without mismatch (offset_mv)
     - within 14 mV
   * - ramp
     - ramp sink
     - sink current at 0.82 V (i_sink_na), its largest change down to
       0.40 V (current_error_pct)
     - at most 1 %
   * - hold
     - tracking gates, hold capacitors, sink steering
     - pedestal on node A from a 16.2 mV tap (above_short), leakage into
       node A (leak_a_pa), drift over 4095 cycles (drift_long_lsb), at V1
       of 0.45 and 0.8 V without and with a 36 mV droop
     - drift within 0.25 LSB
   * - R_on deck of the sizing tables
     - tracking gate (L 0.5 um, W 2/2 um, well on the input)
     - highest R_on over 0.45 to 0.8 V
     - under 12 kOhm
   * - bias
     - bias generator
     - iramp, icomp, vped and the vdda current
     - none
   * - core
     - drawn core
     - gain of node A over the ramp (gain_cpm), V1 of 0.45 and 0.8 V
     - 3.2 to 4.8 counts/mV

3 Results
=========

The figures below come from one run of ``make crossings`` on commit
3ff8acd. Each cell gives the worst value, and for the hold bench the two
ends of its range over V1 and droop.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - fast_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
   * - comparator offset (mV)
     - -0.05
     - -0.95
     - -0.05
     - -1.35
   * - pedestal on node A, 16.2 mV tap (mV)
     - 16.06 to 16.34
     - 16.03 to 16.50
     - 16.05 to 16.39
     - 15.94 to 16.36
   * - sink current at 0.82 V (nA)
     - 200.3
     - 203.0
     - 200.3
     - 204.2
   * - sink current change, 0.82 to 0.40 V (%)
     - 0.16
     - 0.66
     - 0.16
     - 0.86
   * - tracking gate R_on, highest (kOhm)
     - 9.08 at 0.65 V
     - 5.15 at 0.80 V
     - 9.08 at 0.65 V
     - 2.52 at 0.80 V
   * - leakage into node A (pA)
     - -0.07 to 0.06
     - -4.59 to 2.03
     - -0.07 to 0.07
     - -2.37 to 3.55
   * - drift over 4095 cycles (LSB)
     - -0.0015 to 0.0011
     - -0.092 to 0.041
     - -0.0014 to 0.0014
     - -0.048 to 0.071

Every block works at every crossing, and every figure meets the limit in
section 2. The largest drift is -0.092 LSB at fast_hot_low with V1 at
0.8 V and a 36 mV droop. At the slow crossings the leakage is below the
resolution of the transient (about 0.05 pA), and the figures there only
show that it is small. The offset comes from the nominal comparator. Its
spread under mismatch (within 14 mV, sigma about 2 mV) is judged by the
locked row offset_raw at the locked corners only. The pedestal on node A
stays at least 14.5 mV clear of the nominal offset at every crossing, but
no mismatch run was made here.

4 Not yet run
=============

The bias bench (benches/bias.sp) and the core bench (benches/core.sp) are
not part of this revision, so ``make crossings`` names them as not run and
ends with an error. The tap's own spread at the crossings (14.3 to 17.6 mV
is the plan's range over the locked corners) and the gain of node A were
not simulated here. The gain can only be estimated from the sink current,
the cap_cmim corners (plus or minus 10 %) and 0.15 pF of parasitics: about
3.67 counts/mV at ss_bcs_cold and 4.38 counts/mV at ff_wcs_hot, against
3.2 to 4.8. That is an estimate, not a run. The target runs both benches
once their decks exist.

5 Command
=========

The crossings are run from the project's root with::

    make crossings

It calls ``signoff sim crossings/gadroop_crossings.toml BENCH -j 2`` for
each bench whose deck exists and ``python3 -m sizing.ron --corners-of
crossings/gadroop_crossings.toml`` for the tracking gate, and leaves the
logs in ``build/crossings/``. The run above took 44 s of wall time.
