# Gadroop

Gadroop is an energy-per-operation sensor for the sub-threshold logic domain
of a microcontroller, on IHP SG13G2. The regulator of the domain is gated off
while the load runs N operations. The domain voltage is held at the start
(V1) and at the end (V2) on two 8 pF capacitors. Capacitor A is then lifted by
a 16 mV pedestal and discharged by a 200 nA sink, and a 10-bit counter at
100 MHz counts until a comparator sees node A cross node B, so one count is
0.25 mV. A zero conversion with both capacitors at V1 follows, its count is
subtracted, and the difference is multiplied by the V1 code, so the reading
is proportional to V1 (V1 - V2).

The channel powers down while the logic's en input is low. The bias block's
mirrors, the comparator and the sink then stop, the reference branch is
switched off, and the logic holds the tracking vector. When en rises, the
logic closes a bypass across the sink's two gate filters for 350 cycles and
raises ready after 400, and a start that comes earlier waits for ready. en
falling during a measurement aborts it and voids the reading with the flag
abort.

```
 vsense --+--[TG A]--+-- va --+----------------(+)+
          |          |        +--[steer]-- sink   | gadroop_comp -- cmp --> gadroop_logic
          |       C_A 8p      |            `-dump |                         sync, sequencer,
          |          +-[bot_a]- vss               |                         counter, subtract,
          |          `-[ped]--- vped 16 mV        |                         multiply
          `--[TG B]--+-- vb -------------------(-)+
                  C_B 8p                            trk_a bot_a trk_b bot_b ped ramp <-- logic
                     +-[bot_b]- vss                 en, bypass <-- logic (power-down, wake-up)
                     `-[ped]--- vss                 reg_en, run --> regulator and load
                                 gadroop_bias: iref -> iramp, icomp, vped
```

## 1 Results

The table gives every row of the specification and of the project with its
figure at the typical corner and its worst figure over the three corners
(tt; ss, -40 C, vdda 3.0 V, vddd 1.08 V; ff, 85 C, vdda 3.6 V, vddd
1.32 V). The core (hold capacitors, switches and ramp sink) is simulated as
its extracted layout, with capacitance only. The bias block and the
comparator are schematics with junction areas and estimated wire loads,
and the logic runs in Icarus inside ngspice. signoff marks these rows "met
on the schematic", because two of the three cells are not drawn.

| row | limit | figure at tt | worst over corners | status |
|---|---|---|---|---|
| inl (end-point INL, V1 0.45 and 0.8 V) | at most 2 LSB | 0.004 LSB | 0.009 LSB (ff_hot, 0.45 V) | met, extracted core |
| gain | 3.2 to 4.8 counts/mV | 3.99 to 4.02 | 3.56 (ff_hot) to 4.42 (ss_cold) | met, extracted core |
| offset_raw (30 samples) | within 14 mV | -3.85 to 2.85 mV | -3.95 mV (ss_cold, ff_hot), 2.99 mV (ff_hot) | met, comparator schematic |
| offset_residual (30 samples) | within 1 LSB | -1 to 0 LSB (-0.066 to -0.048 unrounded) | 0 LSB at ss_cold and ff_hot (at most 0.059 unrounded) | met, extracted core |
| psrr (25 MHz, two ripple phases) | within 1 LSB | -0.015 LSB | -0.026 LSB (ff_hot) | met, extracted core |
| supply (vdda current while converting) | at most 120 uA | 36.0 uA | tt only | met, extracted core |
| order (20 mV less 18 mV) | at least 5 counts | 8 counts | 7 counts (ff_hot) | met, extracted core |
| ramp_sink (0.82 to 0.40 V, through the core) | at most 1 % | ss_cold only | 0.16 % (ss_cold) | met, extracted core |
| function_tt | 43200 to 52800 | 47400 | tt only | met, extracted core |
| function | 38400 to 57600 | 47400 | 52200 (ss_cold), 42000 (ff_hot) | met, extracted core |
| model (ten readings, V1 0.45 and 0.8 V) | within 1 LSB | 0.71 LSB | tt only | met, extracted core against the model |
| logic (bench around the model) | 0 failed checks | 0 | RTL, no corner | met, RTL and model in Icarus |
| reset (around the model) | 0 outputs X or Z | 0 | RTL, no corner | met, RTL and model in Icarus |
| flow_route, flow_setup, flow_hold | 0 violations, slack at least 0 | 0 violations, setup 3.425 ns (slow Liberty), hold 0.126 ns (fast Liberty) | tt only | met, routed logic |
| inl_stretch (stretch) | at most 1 LSB | 0.004 LSB | 0.009 LSB | met, extracted core |
| psrr_100m (stretch) | within 1 LSB | 0.005 LSB | -0.024 LSB (ff_hot) | met, extracted core |
| core_gain (drawn core alone) | 3.2 to 4.8 counts/mV | 3.99 to 4.02 | 3.57 (ff_hot) to 4.42 (ss_cold) | met, extracted core |
| offset_residual_long_window (own row, 40.9 us window) | within 1 LSB | ff_hot only | 0 LSB | met, extracted core |
| offset_residual_long_window_analog (own row, unrounded) | within 0.25 LSB | ff_hot only | 0.152 LSB | met, extracted core |
| hold_drift_long_window (own row, 4095 cycles) | within 0.25 LSB | 0.008 LSB | 0.055 LSB (ff_hot, V1 0.45 V) | met, extracted core |
| offset_reading (own row, 9, 12 and 14 mV of either sign, unflagged readings) | within 1 LSB | 0.004 LSB | 0.025 LSB (ss_cold, 12 mV) | met, extracted core |
| offset_reading_unflagged (own row, 9 mV of either sign) | 0 flagged readings | 0 | 0 | met, extracted core |
| vddd_ripple (own row, 50 mV of 25 MHz on vddd) | within 1 LSB | -0.117 LSB | -0.246 LSB (ss_cold) | met, extracted core |
| vddd_step (own row, 60 mV between the conversions) | within 1 LSB | -0.646 LSB | -0.646 LSB (tt) | met, extracted core |
| noise (own row, estimate from .noise and kT/C) | at most 0.3 LSB rms | 0.256 LSB rms | 0.258 LSB rms (ff_hot) | met, extracted core |
| noise_sources (own row) | 0 silent devices | 0 | 0 | met, schematic bias, comparator and sink |

The figures come from `.ci/run` on a clean clone of commit 7612e0a (section
4), which ended with SIGNOFF PASS for both `signoff/gadroop.toml` and
`signoff/gadroop_core.toml`. The figures of core_gain come from the second,
with the comparator as schematic load. The three flow rows judge the logic
routed by the stock OpenROAD flow, with parasitics from the flow's own
extraction, and the slack is taken with one Liberty corner loaded at a time
and the 5 % derate of `flow/constraint.sdc`. The routed logic has 1,577
cells (fill left out) in 20,900 um2, and the flow took 577 s on 2 threads
in that run. All four planted faults were caught: the comparator mirror
slip by offset_raw (21.1 to 35.7 mV), the pedestal-length slip by the logic
bench (168 failed checks), the sink cascode slip by row model (4.37 LSB),
and the plate swap of the layout by LVS. The datasheet is
`doc/datasheet.rst`.

A comparator offset that opposes the pedestal by more than about 11 mV
leaves the comparator too little overdrive to settle before the zero ramp.
Such a conversion sets clip, which voids the reading. In the run above the
+12 mV reading was voided at tt and ff_hot and the +14 mV reading at every
corner, while every 9 mV reading and the 30 mismatch samples of each corner
were read.

The longest window that the sequencer accepts is 4095 cycles (40.95 us at
100 MHz). The window time-out voids the reading at 4096 cycles. The three
project rows on the longest window hold the reading there.

The drawn core takes 43,512 um2. Its extraction gives 58.9 fF of wiring on
node A (va) and 59.3 fF on node B (vb), against the 0.15 pF that the gain
budget allows on node A (`signoff extract` of gadroop_core on commit
e20d1d2, whose layout is the one of section 4's run).

## 2 Use

The machine must already have ngspice 45 with the XSPICE d_cosim model,
Icarus Verilog, KLayout with its Python in `$PYTHON_EXE`, the IHP SG13G2 kit
under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME`, and `signoff`, the project's sign-off command. `.ci/run`
installs GNU make and Debian's python3 with its venv module, and stops with a
message if one of the others is missing. The Makefile makes a virtual
environment in `build/venv` with pytest, NumPy and gdstk from the package
registry and puts it first on the path, so the two commands below set
themselves up. The last line of `signoff run` decides: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

The main job builds the logic and runs one measurement of a 20 mV droop at
V1 = 0.6 V at the typical corner, printing the reading:

    make

The tests, the sign-off of every configuration in `signoff/` and the list of
open items:

    make check

The logic alone through the stock OpenROAD flow (platform ihp-sg13g2) to
the routed layout, printing the route violations and the worst setup and
hold slack, with the run kept in `build/flow`:

    make flow

Each block's shortest bench at the corner crossings, outside CI, with the
table kept in `doc/crossings.rst`:

    make crossings

The 50 mV tracking sweep on the real-number model at each corner, outside
CI, with its trajectories left in `build/sweep/` and its results kept in
`doc/model.rst`:

    make sweep

`.ci/run` calls `make check`. The sizing tables in `sizing/tables/` are
generated files, rebuilt with `make tables`.

The drawn core (hold capacitors, switches and ramp sink) is built with
`make layout`, which makes the kit's PCells under KLayout's Python and then
runs the gdstk script `layout/gadroop_core.py` to write
`build/layout/gadroop_core.gds`. `make check` builds it before sign-off.
`doc/gadroop_core.png` is a generated plot of that GDS, remade with
`make layout-plot`.

The plots of the datasheet (`doc/counts.png`, `doc/residual.png`,
`doc/ripple_phase.png`, `doc/sweep.png`) are generated by `doc/plots.py`
from the output folder of a whole sign-off run and from two targets that run
outside CI. `make curves` runs the psrr bench at tt with the ripple's start
moved by 0, 5, 10 and 15 ns and writes `build/curves/ripple_phase.csv`.
`make sweep` writes the tracking sweep to `build/sweep/`. A plot whose curve
is not there yet is left out with a note. The plotting needs matplotlib,
which CI does not install.

    make curves
    make plots SIGNOFF_OUT=build/signoff/gadroop

## 3 Layout of the repository

The table lists where each part of the design is kept.

| folder | contents |
|---|---|
| `spice/` | one block a file: bias, sampler, ramp sink, core, comparator, channel |
| `rtl/` | synchroniser, sequencer, counter and top of the logic |
| `model/` | real-number SystemVerilog model of the channel |
| `benches/` | ngspice testbenches of every row, the co-simulation wrapper of the logic, the Icarus benches of the logic around the model, the model and sweep benches |
| `sizing/` | gm/ID, on-resistance and delay table generators and their tables |
| `signoff/` | sign-off configuration, the locked limits, and the pending list |
| `crossings/` | configuration of the corner crossings, run by `make crossings` outside CI |
| `tests/` | logic directed tests, table and runner tests, listed bench cases |
| `layout/` | PCell step, gdstk script and plot script of the drawn core |
| `flow/` | flow settings, constraints, run script and report reader of the logic |
| `doc/` | design review table, design failures, the corner crossings, the layout plot, the channel model, the datasheet plots and their script |

## 4 CI

`.ci/run` on a clean clone of commit 7612e0a, with an empty HOME, took
2386 s (40 minutes) on this 8-core machine and ended with SIGNOFF PASS for
the channel and for the drawn core, with 262 Python tests and 8 directed
logic tests passed. It misses the 30 minutes aimed at. The channel's
ngspice runs took about 260 CPU minutes (residual 113, psrr 44,
offset_reading 40, vddd_ripple and vddd_step 27, order 12, inl 11, the rest
12), and the flow 577 s on 2 threads. A 2-core machine would need about
140 minutes (an estimate from those times, not a run), past the 120 minutes
that CI allows, so the CI time is listed in `signoff/pending`.

Three changes cut the time of what was there before. The channel benches
stop once the last result's done has fallen instead of running to a fixed
stop time, the bench clock has 1 ns edges instead of 100 ps (each clock
edge is a breakpoint, and the solver restarts from a small step after it),
and the listed clipped residual case runs the 2 us window instead of the
40.9 us one. On a copy of one residual run folder at tt (commit 7b1e664,
2 us window), run with ngspice outside signoff, the first two cut the time
points from 34,792 to 24,670, and the listed case fell from about 500 s to
63 s of CPU. The runs added since (offset_reading at 12 and 14 mV, vddd_ripple and
vddd_step, about 55 CPU minutes) outweigh the saving.

The package registry serves pytest, NumPy and gdstk under those names, and
`.ci/run` installs them with pip. ngspice, Icarus Verilog, KLayout, OpenROAD, Yosys,
OpenROAD-flow-scripts, the kit and `signoff` come
with the machine, and `.ci/run` stops with a message if one is missing.
