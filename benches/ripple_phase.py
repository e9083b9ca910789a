#!/usr/bin/env python3
# ============================================================================
# ripple_phase.py  Reading shift against the phase of vdda ripple
# ============================================================================
# Each psrr run meets the ripple at two phases. The phase of a measurement is
# taken at the comparator's fall that ends its ramp, from the start of the
# ripple's rising edge (tripple), modulo the ripple period.

import csv
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = ["phase_ns", "reading_shift_lsb", "zero_phase_ns", "measurement", "ripple_start_ns"]

# conversions 3 and 5 are the ripple measurements, 4 and 6 their zeros
MEASUREMENTS = {1: (2, 3), 2: (4, 5)}


class PhaseError(Exception):
    """A run that cannot give its two points."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def last_parameter(deck, name):
    """The number of the last .param definition of a name, the one ngspice keeps."""
    value = None
    for line in deck.splitlines():
        if re.match(r"\s*\.param\b", line, re.IGNORECASE):
            for match in re.finditer(rf"(?<![\w]){name}\s*=\s*(\S+)", line):
                value = match[1]
    if value is None:
        raise PhaseError(f"the deck has no .param {name}")
    if not re.fullmatch(NUMBER, value):
        raise PhaseError(f"the deck's last {name} is '{value}', not a number")
    return float(value)


def logged(text):
    """Every 'name = number' line of a run log, {name: [values in order]}."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def run_points(folder):
    """The two (measurement, phase, zero phase, shift) points of one run folder."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise PhaseError(f"{path}: no such file")
    deck_text = deck.read_text()
    start, frequency = last_parameter(deck_text, "tripple"), last_parameter(deck_text, "fripple")
    figures = logged(log.read_text())

    trips = figures.get("trip_edge", [])
    if len(trips) != 6:
        raise PhaseError(f"{log}: {len(trips)} comparator falls, not 6")
    if figures.get("flags_any") != [0.0]:
        raise PhaseError(f"{log}: flags set or not printed ({figures.get('flags_any')})")

    period = 1 / frequency
    points = []
    for measurement, (conversion, zero) in MEASUREMENTS.items():
        shift = figures.get(f"reading_shift_{measurement}_lsb", [])
        if len(shift) != 1:
            raise PhaseError(f"{log}: reading_shift_{measurement}_lsb printed {len(shift)} times")
        phase = (trips[conversion] - start) % period
        zero_phase = (trips[zero] - start) % period
        points.append({"phase_ns": phase * 1e9, "reading_shift_lsb": shift[0], "zero_phase_ns": zero_phase * 1e9,
                       "measurement": measurement, "ripple_start_ns": start * 1e9})
    return points


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write_table(runs, path):
    """Collect every run folder under runs into one table, sorted by phase."""
    folders = sorted(folder for folder in Path(runs).glob("*") if folder.is_dir())
    if not folders:
        raise PhaseError(f"{runs}: no run folders")
    points = sorted((point for folder in folders for point in run_points(folder)), key=lambda point: point["phase_ns"])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for point in points:
            writer.writerow([f"{point['phase_ns']:.3f}", f"{point['reading_shift_lsb']:.4g}",
                             f"{point['zero_phase_ns']:.3f}", point["measurement"], f"{point['ripple_start_ns']:.3f}"])
    return points


def main(argv):
    if len(argv) != 2:
        print("usage: ripple_phase.py RUN_FOLDERS CSV", file=sys.stderr)
        return 2
    try:
        points = write_table(*argv)
    except PhaseError as error:
        print(f"ripple_phase: {error}", file=sys.stderr)
        return 1

    print(f"{'phase_ns':>10} {'shift_lsb':>10} {'zero_ns':>10} {'start_ns':>10}")
    for point in points:
        print(f"{point['phase_ns']:10.2f} {point['reading_shift_lsb']:10.4f} "
              f"{point['zero_phase_ns']:10.2f} {point['ripple_start_ns']:10.1f}")
    print(f"ripple_phase: {len(points)} points in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
