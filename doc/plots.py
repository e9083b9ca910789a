#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet plots from a sign-off run and its curves
# ============================================================================
# Every plot names the run it comes from and the netlists that the run
# simulated, as read from the cells.spice of its run folders. matplotlib is
# imported only where a plot is drawn, so the readers need numpy alone.

import argparse
import csv
import io
import re
import subprocess
import sys
import textwrap
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ripple_phase import logged as read_logged  # noqa: E402

CORNERS    = ["tt", "ss_cold", "ff_hot"]
V1_LEVELS  = [0.45, 0.8]
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER     = ["row", "where", "value", "unit", "netlist"]
PHASE_KEYS = ["phase_ns", "reading_shift_lsb"]
UNITS      = {"v": "V", "mv": "mV", "fj": "fJ", "pj": "pJ", "nj": "nJ"}
RIPPLE_NS  = 40.0

WIDTH_IN = 6.0
DPI      = 100
COLOURS  = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}

Value = namedtuple("Value", HEADER)


class PlotError(Exception):
    """An input that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

def read_values(path):
    """Every line of spec/values.csv, with its value as a float."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path}: not a values table, header {lines[0] if lines else 'missing'}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER) or not re.fullmatch(NUMBER, fields[2]):
            raise PlotError(f"{path}, line {number}: cannot read {fields}")
        values.append(Value(fields[0], fields[1], float(fields[2]), fields[3], fields[4]))
    return values


def parse_where(where):
    """'tt v1=0.45' gives ('tt', {'v1': '0.45'}); 'tt sample 4' gives ('tt', {'sample': '4'})."""
    words = where.split()
    if not words:
        raise PlotError("a value has no corner")
    settings, rest = {}, words[1:]
    while rest:
        if rest[0] == "sample" and len(rest) > 1:
            settings["sample"], rest = rest[1], rest[2:]
        elif rest[0].count("=") == 1:
            name, value = rest[0].split("=")
            settings[name], rest = value, rest[1:]
        else:
            raise PlotError(f"cannot read the conditions '{where}'")
    return words[0], settings


def row_values(values, row, unit):
    """{where: value} of one row in its unit."""
    found = {}
    for value in values:
        if value.row != row:
            continue
        if value.unit != unit:
            raise PlotError(f"row {row} at {value.where} is in '{value.unit}', not {unit}")
        if value.where in found:
            raise PlotError(f"row {row} has two values at {value.where}")
        found[value.where] = value.value
    if not found:
        raise PlotError(f"values.csv has no row {row}")
    return found


def run_folder(spec, bench, where):
    """The folder of the run that gave a value, as signoff names it."""
    folder = Path(spec) / bench / re.sub(r"[ =]", "_", where)
    if not (folder / "run.log").is_file():
        raise PlotError(f"{folder}: no run.log")
    return folder


# ----------------------------------------------------------------------------
# run.log
# ----------------------------------------------------------------------------

def read_printed(text, names):
    """Vectors of an ngspice 'print' table, {name: array}. Each vector ends at
    its first blank cell, since print pads shorter vectors to the scale."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:1] == ["Index"] and set(names) <= set(line.split())), None)
    if start is None:
        raise PlotError(f"no printed table of {' '.join(names)}")
    columns = lines[start].split()
    cells = {name: [] for name in names}
    expected = 0
    for line in lines[start + 1:]:
        if not line.strip() or line.startswith("---") or line.split() == columns:
            continue
        if not re.match(r"\d+\t", line):
            break
        fields = [field.strip() for field in line.split("\t")]
        if int(fields[0]) != expected:
            raise PlotError(f"printed table jumps from line {expected - 1} to {fields[0]}")
        expected += 1
        for name in names:
            position = columns.index(name)
            cells[name].append(fields[position] if position < len(fields) else "")

    vectors = {}
    for name, column in cells.items():
        length = column.index("") if "" in column else len(column)
        if not length or any(column[length:]):
            raise PlotError(f"printed vector {name} is empty or has a gap")
        if not all(re.fullmatch(NUMBER, cell) for cell in column[:length]):
            raise PlotError(f"printed vector {name} holds a cell that is no number")
        vectors[name] = np.array([float(cell) for cell in column[:length]])
    return vectors


def single(figures, name, where):
    values = figures.get(name, [])
    if len(values) != 1:
        raise PlotError(f"{where}: {name} printed {len(values)} times")
    return values[0]


# ----------------------------------------------------------------------------
# Run names and netlists
# ----------------------------------------------------------------------------

def netlists(folders):
    """How the runs in these folders simulated each cell, from their cells.spice."""
    described = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{path}: no such file, so the netlists are unknown")
        cells = re.findall(r"(?m)^\*\s+(\w+)(, extracted by [\w ]+)?\s*$", path.read_text())
        if not cells:
            raise PlotError(f"{path}: names no cell")
        extracted = tuple(name for name, how in cells if how)
        schematic = tuple(name for name, how in cells if not how)
        described.add((extracted, schematic))
    if len(described) != 1:
        raise PlotError(f"the runs simulated different netlists: {sorted(described)}")
    extracted, schematic = described.pop()
    parts = [f"{', '.join(extracted)} extracted" * bool(extracted), f"{', '.join(schematic)} schematic" * bool(schematic)]
    return "; ".join(part for part in parts if part)


def revision(folder):
    """Short revision of the work tree that holds a folder, marked when it has changes."""
    def git(*words):
        return subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)
    if not Path(folder).is_dir():
        raise PlotError(f"{folder}: no such folder")
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        raise PlotError(f"{folder} is in no git work tree, so its run has no name; give --run")
    changed = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + " with local changes" * bool(changed)


# ----------------------------------------------------------------------------
# Data of each plot
# ----------------------------------------------------------------------------

def counts_data(signoff):
    """Counts and droops of the inl runs at each corner and V1, with the gain row."""
    spec = Path(signoff) / "spec"
    gains = row_values(read_values(spec / "values.csv"), "gain", "counts/mV")
    wheres = {}
    for where in gains:
        corner, settings = parse_where(where)
        if set(settings) != {"v1"} or not re.fullmatch(NUMBER, settings["v1"]):
            raise PlotError(f"gain at '{where}' is not at one V1")
        wheres.setdefault((corner, float(settings["v1"])), []).append(where)

    series = []
    for corner in CORNERS:
        for v1 in V1_LEVELS:
            where = wheres.get((corner, v1), [])
            if len(where) != 1:
                raise PlotError(f"values.csv has {len(where)} gains at {corner}, V1 = {v1:g} V")
            where = where[0]
            folder = run_folder(spec, "inl", where)
            vectors = read_printed((folder / "run.log").read_text(), ["counts", "droops"])
            counts, droops = vectors["counts"], vectors["droops"]
            if len(counts) != 5 or len(droops) != 5:
                raise PlotError(f"{folder}: {len(counts)} counts and {len(droops)} droops, not 5 each")

            # The run's own end points must give the row's gain, or the folder is not the row's.
            slope = (counts[-1] - counts[0]) / (droops[-1] - droops[0])
            if not np.isclose(slope, gains[where], rtol=1e-3):
                raise PlotError(f"{folder}: end-point gain {slope:.5g} against {gains[where]:.5g} in values.csv")
            series.append({"corner": corner, "v1": v1, "counts": counts, "droops": droops,
                           "gain": gains[where], "folder": folder})
    return series


def residual_data(signoff):
    """Rounded readings of offset_residual at each corner and sample, and the
    unrounded figure where every run log has it (None where none has)."""
    spec = Path(signoff) / "spec"
    readings = row_values(read_values(spec / "values.csv"), "offset_residual", "LSB")
    by_corner = {}
    for where, value in readings.items():
        corner, settings = parse_where(where)
        if set(settings) != {"sample"}:
            raise PlotError(f"offset_residual at '{where}' is not a plain sample")
        by_corner.setdefault(corner, {})[int(settings["sample"])] = (where, value)

    series, sizes = [], set()
    for corner in CORNERS:
        samples = by_corner.get(corner, {})
        if not samples or sorted(samples) != list(range(1, len(samples) + 1)):
            raise PlotError(f"offset_residual at {corner} has samples {sorted(samples)}")
        sizes.add(len(samples))
        folders, rounded, analog = [], [], []
        for sample in sorted(samples):
            where, value = samples[sample]
            folder = run_folder(spec, "residual", where)
            figures = read_logged((folder / "run.log").read_text())
            if single(figures, "residual_lsb", folder) != value:
                raise PlotError(f"{folder}: residual_lsb differs from values.csv's {value}")
            folders.append(folder)
            rounded.append(value)
            analog.append(single(figures, "residual_analog_lsb", folder) if "residual_analog_lsb" in figures else None)
        series.append({"corner": corner, "samples": np.arange(1, len(samples) + 1), "rounded": np.array(rounded),
                       "analog": analog, "folders": folders})
    if len(sizes) != 1:
        raise PlotError(f"the corners have different sample counts: {sorted(sizes)}")

    logged = [value is not None for entry in series for value in entry["analog"]]
    if all(logged):
        for entry in series:
            entry["analog"] = np.array(entry["analog"])
    elif not any(logged):
        for entry in series:
            entry["analog"] = None
    else:
        missing = [str(folder) for entry in series for folder, value in zip(entry["folders"], entry["analog"]) if value is None]
        raise PlotError(f"residual_analog_lsb is missing from {len(missing)} run logs, first {missing[0]}")
    return series


def read_phase_table(path):
    """phase_ns and reading_shift_lsb of build/curves/ripple_phase.csv."""
    path = Path(path)
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or not set(PHASE_KEYS) <= set(lines[0]):
        raise PlotError(f"{path}: no columns {', '.join(PHASE_KEYS)}")
    positions = [lines[0].index(key) for key in PHASE_KEYS]
    table = []
    for number, fields in enumerate(lines[1:], start=2):
        cells = [fields[position] if position < len(fields) else "" for position in positions]
        if len(fields) != len(lines[0]) or not all(re.fullmatch(NUMBER, cell) for cell in cells):
            raise PlotError(f"{path}, line {number}: cannot read {fields}")
        table.append([float(cell) for cell in cells])
    if not table:
        raise PlotError(f"{path}: no points")
    table = np.array(table)
    if np.any(table[:, 0] < 0) or np.any(table[:, 0] >= RIPPLE_NS):
        raise PlotError(f"{path}: a phase lies outside the {RIPPLE_NS:g} ns ripple period")
    return table


def read_wake_sink(path):
    """Time and sink current of the wake_sink bench's wrdata file, in us and nA."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise PlotError(f"{path}, line {number}: cannot read '{line}'")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 20:
        raise PlotError(f"{path}: {len(rows)} points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not rise")
    return table[:, 0] * 1e6, table[:, 1] * 1e9


def wake_sink_data(folder):
    """One trace a corner from make curves, or None when there is none yet."""
    paths = sorted(Path(folder).glob("spec/wake_sink/*/wake_sink.txt"))
    if not paths:
        return None
    order = {corner: number for number, corner in enumerate(CORNERS)}
    traces = {path.parent.name.split("_tbypass")[0]: (read_wake_sink(path), path.parent) for path in paths}
    return dict(sorted(traces.items(), key=lambda item: (order.get(item[0], len(order)), item[0])))


def read_sweep(path):
    """Supply, energy code and true energy of one sweep CSV, with the units
    that its column names end in (supply_v, true_energy_fj)."""
    path = Path(path)
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    header = lines[0] if lines else []
    supply = [name for name in header if name.startswith("supply_")]
    energy = [name for name in header if name.startswith("true_energy_")]
    if len(supply) != 1 or len(energy) != 1 or "energy_code" not in header:
        raise PlotError(f"{path}: no supply, energy_code and true_energy columns in its header {header}")
    units = [UNITS.get(name.rsplit("_", 1)[1]) for name in (supply[0], energy[0])]
    if None in units:
        raise PlotError(f"{path}: no known unit in {supply[0]} or {energy[0]}")
    positions = [header.index(name) for name in (supply[0], "energy_code", energy[0])]

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header) or not all(re.fullmatch(NUMBER, fields[position]) for position in positions):
            raise PlotError(f"{path}, line {number}: cannot read {fields}")
        rows.append([float(fields[position]) for position in positions])
    if not rows:
        raise PlotError(f"{path}: no steps")
    rows = np.array(rows)
    return {"supply": rows[:, 0], "code": rows[:, 1], "energy": rows[:, 2],
            "supply_unit": units[0], "energy_unit": units[1]}


def sweep_data(folder):
    """One trajectory a corner from build/sweep/*.csv, or None when there is none yet."""
    paths = sorted(Path(folder).glob("*.csv"))
    if not paths:
        return None
    order = {corner: index for index, corner in enumerate(CORNERS)}
    sweeps = {path.stem.removeprefix("sweep_"): read_sweep(path) for path in paths}
    units = {(sweep["supply_unit"], sweep["energy_unit"]) for sweep in sweeps.values()}
    if len(units) != 1:
        raise PlotError(f"the sweep files use different units: {sorted(units)}")
    return dict(sorted(sweeps.items(), key=lambda item: (order.get(item[0], len(order)), item[0])))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def figure(height_in, columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "axes.grid": True,
                         "grid.alpha": 0.3, "lines.linewidth": 1.0, "lines.markersize": 4})
    return plt.subplots(1, columns, figsize=(WIDTH_IN, height_in), dpi=DPI, squeeze=False)


def save(fig, path, source):
    """Caption the figure with its run and netlists, and write it as a PNG."""
    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    caption = textwrap.wrap(source, 125)
    fig.text(0.01, 0.01, "\n".join(caption), fontsize=6, color="0.3", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03 + 0.025 * len(caption), 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # A 256-colour palette keeps a plot near a third of its RGBA size.
    info = PngImagePlugin.PngInfo()
    info.add_text("Source", source)
    info.add_text("Comment", "generated by doc/plots.py (make plots)")
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    image.save(path, format="png", optimize=True, pnginfo=info)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_counts(signoff, out, run):
    series = counts_data(signoff)
    fig, axes = figure(3.0, columns=2)
    for panel, v1 in zip(axes[0], V1_LEVELS):
        for entry in (entry for entry in series if entry["v1"] == v1):
            droops, counts = entry["droops"], entry["counts"]
            line = counts[0] + entry["gain"] * (droops - droops[0])
            colour = COLOURS[entry["corner"]]
            panel.plot(droops, line, "--", color=colour, alpha=0.6)
            panel.plot(droops, counts, "o", color=colour, label=f"{entry['corner']}, {entry['gain']:.3f} counts/mV")
        panel.set_title(f"V1 = {v1:g} V")
        panel.set_xlabel("droop V1 - V2 (mV)")
        panel.legend(loc="upper left", title="gain (end points)", title_fontsize=7)
    axes[0][0].set_ylabel("raw count (10 ns periods)")
    save(fig, out / "counts.png", f"{run}; inl bench; {netlists(entry['folder'] for entry in series)}")


def plot_residual(signoff, out, run):
    series = residual_data(signoff)
    fig, axes = figure(2.8)
    panel = axes[0][0]
    for offset, entry in zip((-0.22, 0.0, 0.22), series):
        colour = COLOURS[entry["corner"]]
        panel.plot(entry["samples"] + offset, entry["rounded"], "s", color=colour, label=f"{entry['corner']} reading")
        if entry["analog"] is not None:
            panel.plot(entry["samples"] + offset, entry["analog"], "o", color=colour, markerfacecolor="none",
                       markersize=3.5, label=f"{entry['corner']} unrounded")
    if series[0]["analog"] is None:
        print("plots: residual.png has no unrounded figure, since no run log printed residual_analog_lsb")
    panel.set_xlabel("mismatch sample")
    panel.set_ylabel("residual at zero droop (LSB)")
    panel.set_xlim(0, len(series[0]["samples"]) + 1)
    panel.set_ylim(-1.25, 1.9)
    panel.legend(ncol=3, loc="upper left")
    folders = [folder for entry in series for folder in entry["folders"]]
    save(fig, out / "residual.png", f"{run}; residual bench; {netlists(folders)}")


def plot_ripple_phase(curves, out, run):
    table = read_phase_table(Path(curves) / "ripple_phase.csv")
    folders = sorted(folder for folder in (Path(curves) / "psrr" / "spec" / "psrr").glob("*") if folder.is_dir())
    fig, axes = figure(2.6)
    panel = axes[0][0]
    panel.axvspan(0, RIPPLE_NS / 2, color="0.9", label="ripple high (vdda + 100 mV)")
    panel.axhline(0, color="0.5", linewidth=0.6)
    panel.plot(table[:, 0], table[:, 1], "o", color=COLOURS["tt"], label="measurement less its own zero")
    panel.set_xlim(0, RIPPLE_NS)
    panel.set_xlabel("ripple phase at the measurement's comparator fall (ns)")
    panel.set_ylabel("reading shift (LSB)")
    panel.legend(loc="best")
    save(fig, out / "ripple_phase.png", f"{run}; psrr bench at tt, 25 MHz, 100 mV; {netlists(folders)}")


def plot_sweep(sweeps, folder, out, run):
    fig, axes = figure(2.8, columns=2)
    codes, energies = axes[0]
    for corner, sweep in sweeps.items():
        colour = COLOURS.get(corner)
        codes.plot(sweep["supply"], sweep["code"], "o-", color=colour, label=corner)
        energies.plot(sweep["supply"], sweep["energy"], "o-", color=colour, label=corner)
    unit = next(iter(sweeps.values()))
    codes.set_ylabel("energy code")
    energies.set_ylabel(f"true energy of the load ({unit['energy_unit']})")
    for panel in (codes, energies):
        panel.set_xlabel(f"supply ({unit['supply_unit']})")
        panel.legend(loc="best")
    folders = [path.parent for path in sorted(Path(folder).glob("*/spec/sweep/*/cells.spice"))]
    if not folders:
        raise PlotError(f"{folder}: no sweep run folder with cells.spice, so the netlists are unknown")
    save(fig, out / "sweep.png", f"{run}; tracking sweep on the model, blocks from {netlists(folders)}")


def plot_wake_sink(traces, out, run):
    fig, axes = figure(2.6)
    panel = axes[0][0]
    for corner, ((time, current), _) in traces.items():
        panel.plot(time, current, color=COLOURS.get(corner), label=corner)
    panel.set_xlim(0, 12)
    # The bypass edge kicks node A's source for a few ns, off the scale.
    settled = max(float(np.mean(current[time > 0.8 * time[-1]])) for (time, current), _ in traces.values())
    panel.set_ylim(0, 1.3 * settled)
    panel.set_xlabel("time after the start of the run, en rising at 0.1 us (us)")
    panel.set_ylabel("sink current (nA)")
    panel.legend(loc="lower right")
    folders = [folder for _, folder in traces.values()]
    save(fig, out / "wake_sink.png", f"{run}; wake_sink bench, node A held at 0.6 V; {netlists(folders)}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = ["counts", "residual", "ripple_phase", "sweep", "wake_sink"]


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and its curves")
    parser.add_argument("signoff", nargs="?", default="build/signoff/gadroop", help="signoff's output folder of a whole run")
    parser.add_argument("--plot", action="append", choices=PLOTS, help="only these plots")
    parser.add_argument("--curves", default="build/curves", help="folder of make curves")
    parser.add_argument("--sweep", default="build/sweep", help="folder of make sweep")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--run", help="name of the runs in place of their revision")
    args = parser.parse_args(argv)
    chosen = args.plot or PLOTS
    out = Path(args.out)

    def name(folder, what):
        return args.run or f"{what}, revision {revision(folder)}"

    status = 0
    for plot in chosen:
        try:
            if plot == "counts":
                plot_counts(args.signoff, out, name(args.signoff, "sign-off run"))
            elif plot == "residual":
                plot_residual(args.signoff, out, name(args.signoff, "sign-off run"))
            elif plot == "ripple_phase":
                if not (Path(args.curves) / "ripple_phase.csv").is_file():
                    print(f"plots: ripple_phase.png not made, {args.curves}/ripple_phase.csv does not exist (make curves)")
                    status |= bool(args.plot)
                    continue
                plot_ripple_phase(args.curves, out, name(args.curves, "make curves"))
            elif plot == "wake_sink":
                traces = wake_sink_data(Path(args.curves) / "wake_sink")
                if traces is None:
                    print(f"plots: wake_sink.png not made, {args.curves}/wake_sink holds no run yet (make curves)")
                    status |= bool(args.plot)
                    continue
                plot_wake_sink(traces, out, name(args.curves, "make curves"))
            else:
                sweeps = sweep_data(args.sweep)
                if sweeps is None:
                    print(f"plots: sweep.png not made, {args.sweep} holds no CSV yet (make sweep)")
                    status |= bool(args.plot)
                    continue
                plot_sweep(sweeps, args.sweep, out, name(args.sweep, "make sweep"))
        except (PlotError, OSError) as error:
            print(f"plots: {plot} failed: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
