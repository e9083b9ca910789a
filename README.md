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
abort. en must rise only after vdda and vddd are within their ranges,
because the sink's gate filter charges only once vdda is up, and readings
after a late vdda are wrong and not flagged.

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
| inl (end-point INL, V1 0.45 and 0.8 V) | at most 2 LSB | 0.004 LSB | 0.008 LSB (ff_hot, 0.45 V) | met, extracted core |
| gain | 3.2 to 4.8 counts/mV | 3.99 to 4.02 | 3.56 (ff_hot) to 4.42 (ss_cold) | met, extracted core |
| offset_raw (30 samples) | within 14 mV | -3.85 to 2.86 mV | -3.95 mV (ss_cold, ff_hot), 3.05 mV (ff_hot) | met, comparator schematic |
| offset_residual (30 samples) | within 1 LSB | 0 LSB (-0.062 to -0.049 unrounded) | -1 to 1 LSB at ff_hot (at most 0.055 unrounded) | met, extracted core |
| psrr (25 MHz, two ripple phases) | within 1 LSB | 0.009 LSB | -0.016 LSB (ss_cold) | met, extracted core |
| supply (vdda current while converting) | at most 120 uA | 36.0 uA | tt only | met, extracted core |
| order (20 mV less 18 mV) | at least 5 counts | 8 counts | 7 counts (ff_hot) | met, extracted core |
| ramp_sink (0.82 to 0.40 V, through the core) | at most 1 % | ss_cold only | 0.16 % (ss_cold) | met, extracted core |
| function_tt | 43200 to 52800 | 47400 | tt only | met, extracted core |
| function | 38400 to 57600 | 47400 | 52200 (ss_cold), 42000 (ff_hot) | met, extracted core |
| model (ten readings, V1 0.45 and 0.8 V) | within 1 LSB | 0.70 LSB | tt only | met, extracted core against the model |
| logic (bench around the model) | 0 failed checks | 0 | RTL, no corner | met, RTL and model in Icarus |
| reset (around the model) | 0 outputs X or Z | 0 | RTL, no corner | met, RTL and model in Icarus |
| flow_route, flow_setup, flow_hold | 0 violations, slack at least 0 | 0 violations, setup 3.428 ns (slow Liberty), hold 0.129 ns (fast Liberty) | tt only | met, routed logic |
| inl_stretch (stretch) | at most 1 LSB | 0.004 LSB | 0.008 LSB | met, extracted core |
| psrr_100m (stretch) | within 1 LSB | 0.019 LSB | 0.022 LSB (ff_hot) | met, extracted core |
| core_gain (drawn core alone) | 3.2 to 4.8 counts/mV | 3.99 to 4.02 | 3.56 (ff_hot) to 4.42 (ss_cold) | met, extracted core |
| offset_residual_long_window (own row, 40.9 us window) | within 1 LSB | ff_hot only | 0 LSB | met, extracted core |
| offset_residual_long_window_analog (own row, unrounded) | within 0.25 LSB | ff_hot only | 0.151 LSB | met, extracted core |
| hold_drift_long_window (own row, 4095 cycles) | within 0.25 LSB | 0.008 LSB | 0.056 LSB (ff_hot, V1 0.45 V) | met, extracted core |
| offset_reading (own row, 9, 12 and 14 mV of either sign, unflagged readings) | within 1 LSB | 0.008 LSB | -0.036 LSB (ss_cold, 14 mV) | met, extracted core |
| offset_reading_unflagged (own row, 9 mV of either sign) | 0 flagged readings | 0 | 0 | met, extracted core |
| vddd_ripple (own row, 50 mV of 25 MHz on vddd) | within 1 LSB | -0.044 LSB | -0.343 LSB (ss_cold) | met, extracted core |
| vddd_step (own row, 60 mV between the conversions) | within 1 LSB | -0.141 LSB | -0.141 LSB (tt) | met, extracted core |
| noise (own row, estimate from .noise and kT/C) | at most 0.3 LSB rms | 0.256 LSB rms, a lower bound | 0.259 LSB rms (ff_hot), a lower bound | budget not shown met, extracted core (datasheet, section 7) |
| noise_sources (own row) | 0 silent devices | 0 | 0 | met, schematic bias, comparator and sink |
| standby_tt (own row, vdda, vddd and reference with en low) | at most 100 nA | 8.5 nA | tt only | met, extracted core |
| standby (own row) | at most 1 uA | 8.5 nA | 83.6 nA (ff_hot) | met, extracted core |
| wake_time (own row, en to ready) | at most 10 us | 4.02 us | 4.02 us | met, extracted core |
| wake_reading (own row, first reading after ready against a settled copy, unrounded) | within 0.25 LSB | -0.008 LSB | 0.035 LSB (ss_cold) | met, extracted core |
| gate_stress_hv, gate_stress_hv_standby (own rows, held 1 ns) | at most 3.3 V | ff_hot only | 1.320 V, 1.320 V | met, extracted core |
| gate_stress_lv, gate_stress_lv_standby (own rows, held 1 ns) | at most 1.32 V | 1.200 V, 1.200 V | 1.320 V (ff_hot, the rail itself) | met, extracted core |

The figures come from `.ci/run` on a clean clone of commit 520161d (section
4), which ended with SIGNOFF PASS for both `signoff/gadroop.toml` and
`signoff/gadroop_core.toml`. Every channel run starts with the channel
powered down at its operating point and wakes it before the first reading.
The figures of core_gain come from the second configuration, with the
comparator as schematic load. The three flow rows judge the logic routed by
the stock OpenROAD flow, with parasitics from the flow's own extraction, and
the slack is taken with one Liberty corner loaded at a time and the 5 %
derate of `flow/constraint.sdc`. The routed logic has 1,708 cells (fill left
out) in 22,738 um2, and the flow took 514 s on 2 threads in that run. All
four planted faults were caught: the comparator mirror slip by offset_raw
(21.1 to 35.7 mV), the pedestal-length slip by the logic bench (197 failed
checks), the sink cascode slip by row model (4.37 LSB), and the plate swap
of the layout by LVS. The comparator offset bench's operating point
converged only through ngspice's transient fallback in that run (a note of
signoff), and its offsets come from the DC sweep that follows it. The
datasheet is `doc/datasheet.rst`.

The lv gate stress at ff_hot is the rail itself, since a gate held at vddd
reads 1.32 V there. The post-script prints it to 1 mV with its exact value
beside it: in the wake-up the comparator's node y stays 0.38 mV above vddd
for about a microsecond (1.32038 V on the output inverter), which the 1 mV
figure does not show.

A comparator offset that opposes the pedestal by more than about 11 mV
leaves the comparator too little overdrive to settle before the zero ramp.
Such a conversion sets clip, which voids the reading. In the run above the
+12 mV reading was voided at tt and ff_hot and the +14 mV reading at every
corner, while every 9 mV reading and the 30 mismatch samples of each corner
were read.

The longest window that the sequencer accepts is 4095 cycles (40.95 us at
100 MHz). The window time-out voids the reading at 4096 cycles. The three
project rows on the longest window hold the reading there.

The drawn core takes 46,864 um2. Its extraction gives 59.3 fF of wiring on
node A (va) and 59.6 fF on node B (vb), against the 0.15 pF that the gain
budget allows on node A, and 711 fF in all (`signoff extract` of
gadroop_core on commit cb54f70, whose layout is the one of section 4's
run).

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
`doc/ripple_phase.png`, `doc/sweep.png`, `doc/wake_sink.png`) are generated
by `doc/plots.py` from the output folder of a whole sign-off run and from
two targets that run outside CI. `make curves` runs the psrr bench at tt
with the ripple's start moved by 0, 5, 10 and 15 ns and writes
`build/curves/ripple_phase.csv`, and runs the wake_sink bench at every
corner into `build/curves/wake_sink`. `make sweep` writes the tracking sweep
to `build/sweep/`. A plot whose curve is not there yet is left out with a
note. `make plots` installs matplotlib and Pillow into the virtual
environment, which CI does not.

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

`.ci/run` on a clean clone of commit 520161d, with an empty HOME and
Debian's python3 through the Makefile's virtual environment, took 3085 s
(51 minutes) on this 8-core machine and ended with SIGNOFF PASS for the
channel and for the drawn core, with 282 Python tests and 10 directed logic
tests passed. It misses the 30 minutes aimed at. The table gives the time
that each bench's runs took, summed from the run folders' start and end
times. The machine carried about nine runs at once on its eight cores, so
the sum (369 minutes) overstates the CPU time somewhat, and no run of CPU
time alone was made.

| bench | runs | run-minutes |
|---|---|---|
| residual | 91 | 155 |
| psrr | 6 | 54 |
| offset_reading | 9 | 47 |
| inl | 6 | 22 |
| vddd_ripple | 3 | 22 |
| vddd_step | 3 | 15 |
| wake | 3 | 13 |
| order | 3 | 12 |
| flow (2 threads) | 1 | 9 |
| function | 3 | 6 |
| model, comp_offset, hold, noise, logic, reset, standby, ramp | | 16 |

Two changes cut the time points of a channel run. The counting clock is
taken 0.1 V past the corners of a 10 ns triangle, through two toggles and an
exclusive-or, so the solver restarts from a tenth of its step at two corners
a cycle instead of four, and the decks step up to 5 ns where that moves no
figure. On a copy of one residual run folder at tt (2 us window), run with
ngspice outside signoff, the two together cut the time points from 24,031
to 13,414 and the CPU time from 83 to 51 s. One run at each corner of the
function, order, residual and vddd_step decks, with the triangle and the
5 ns step against the square clock and the 1 ns step on the same circuit,
moved every figure by less than 0.01 LSB, and so did one of the
vddd_ripple deck with the triangle alone. With the 5 ns step the
vddd_ripple and psrr shifts moved by up to 0.25 LSB, so both decks keep
the 1 ns step. The psrr and offset_reading decks took the triangle without
a comparison run of their own. A clock made inside the co-simulation, or
by an XSPICE oscillator, cut the time points further, but d_cosim then
reported time reversals, which void a run. The two configurations run side
by side. The wake-up that now starts every channel run adds 4.1 us to each,
which outweighs the saving, so the CI time stays in `signoff/pending`.
