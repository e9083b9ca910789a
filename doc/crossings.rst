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
Every figure in this document comes from the extracted core (capacitance
only) with the bias block and the comparator as schematics.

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
   * - noise
     - comparator, pedestal tap, ramp sink, held nodes
     - estimate of the noise of a 20 mV reading (noise_lsb), a lower
       bound
     - at most 0.3 LSB rms, not shown met
   * - standby
     - every block in power-down
     - vdda, vddd and reference current with en low (standby_na), largest
       gate-source voltages
     - at most 1 uA, 3.3 V (hv), 1.32 V (lv)
   * - wake
     - the channel and the logic through a wake-up
     - first reading after ready against a settled copy (shift_lsb),
       energy, largest gate-source voltages
     - within 0.25 LSB

3 Results
=========

The figures below come from one run of ``make crossings`` on commit
526f629, whose circuits and layout are those of the CI run of 520161d with
the power-down devices, with the extracted core. The pedestal from the rppd
tap comes from the earlier run on commit 08dea84 and was not taken again.
Each cell gives the worst value, or the two ends of the range over V1
(0.45 and 0.8 V) and, for the hold bench, droop (0 and 36 mV).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - fast_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
   * - comparator offset (mV)
     - 0.25
     - 0.35
     - 0.25
     - 0.35
   * - pedestal on node A, 16.2 mV source (mV)
     - 15.99 to 16.26
     - 15.94 to 16.39
     - 15.97 to 16.29
     - 15.87 to 16.26
   * - pedestal on node A, rppd tap (mV)
     - 17.45 to 17.72
     - 14.57 to 15.02
     - 14.40 to 14.72
     - 17.59 to 17.99
   * - vped of the bias block (mV)
     - 17.70
     - 14.87
     - 14.62
     - 18.01
   * - iramp of the bias block (nA)
     - 1000.9
     - 1004.3
     - 1001.5
     - 1002.6
   * - icomp of the bias block (uA)
     - 5.004
     - 5.015
     - 5.006
     - 5.010
   * - vdda current of the bias block (uA)
     - 16.02
     - 16.07
     - 16.03
     - 16.05
   * - sink current at 0.82 V (nA)
     - 200.0
     - 202.9
     - 200.1
     - 203.5
   * - sink current change, 0.82 to 0.40 V (%)
     - 0.16
     - 0.59
     - 0.16
     - 0.76
   * - gain of node A (counts/mV)
     - 4.405 to 4.419
     - 3.577 to 3.606
     - 3.616 to 3.630
     - 4.344 to 4.377
   * - tracking gate R_on, highest (kOhm)
     - 9.08 at 0.65 V
     - 5.15 at 0.80 V
     - 9.08 at 0.65 V
     - 2.52 at 0.80 V
   * - leakage into node A (pA)
     - -0.24 to 0.04
     - -3.66 to 1.23
     - -0.06 to 0.04
     - -1.95 to 2.25
   * - drift over 4095 cycles (LSB)
     - -0.0046 to 0.0011
     - -0.073 to 0.024
     - -0.0010 to 0.0011
     - -0.039 to 0.045
   * - reading noise, estimate and lower bound (LSB rms)
     - 0.251
     - 0.265
     - 0.224
     - 0.291
   * - standby current, vdda, vddd and reference (nA)
     - 5.1
     - 65.5
     - 4.3
     - 84.7
   * - first reading after ready less the settled copy's (LSB)
     - 0.035
     - -0.001
     - -0.041
     - -0.030
   * - energy of a wake-up and one 20 mV reading (nJ)
     - 1.44
     - 1.36
     - 1.36
     - 1.73
   * - largest gate-source voltage, sg13_hv / sg13_lv (V)
     - 1.100 / 1.080
     - 1.080 / 1.081
     - 1.094 / 1.083
     - 1.320 / 1.320

Every block works at every crossing, and every figure meets the limit in
section 2, except that the noise estimate does not show its budget met.
The gain spans 3.58 to 4.42 counts/mV against 3.2 to 4.8. The lowest
pedestal from the rppd tap is 14.4 mV (ss_bcs_cold, V1 = 0.45 V),
where the tap runs 10 uA of an ideal source into a low resistor corner.
The hold bench feeds a fixed 16.2 mV instead, so its pedestal shows only
the charge that the switches leave. The largest drift is -0.074 LSB at
fast_hot_low with V1 at 0.8 V and a 36 mV droop. At the slow crossings the
leakage is below the resolution of the transient (about 0.05 pA), and the
figures there only show that it is small. The noise estimate is highest
at ff_wcs_hot (0.291 LSB rms), where the worst-case capacitors raise the
gain, so that a count is a smaller voltage, the devices run hot, and the
comparator's share is the largest. Every noise figure here is a lower
bound, for the reason given in the datasheet (Gadroop energy-per-operation
sensor, section 7). The offset comes from the nominal comparator. Its
spread under mismatch (within 14 mV, sigma about 1.8 mV) is judged by the
locked row offset_raw at the locked corners only, and no mismatch run was
made here. The standby current is
highest with fast devices hot, where the sg13_lv drivers and the comparator's
output stage leak on vddd, and the first reading after a wake-up stays within
0.05 LSB of the settled copy at every crossing.

4 Command
=========

The crossings are run from the project's root with::

    make crossings

It builds the logic and the core's layout, calls ``signoff sim
crossings/gadroop_crossings.toml BENCH -j 2`` for each bench and ``python3
-m sizing.ron --corners-of crossings/gadroop_crossings.toml`` for the
tracking gate, and leaves the logs in ``build/crossings/``.
