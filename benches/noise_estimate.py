#!/usr/bin/env python3
# ============================================================================
# noise_estimate.py  Reading noise from the noise bench's spectra
# ============================================================================
# A reading is the measurement count less the zero count. The comparator,
# with the pedestal tap under capacitor A, acts at the two crossings, so the
# subtraction cancels its slow noise. The sink's noise is integrated over each ramp. Each held
# node is sampled twice and keeps kT/C.

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
PERIOD    = 10e-9
PEDESTAL  = 16e-3
DROOP     = 20e-3

# The comparator's fall reaches the sequencer through two flops and opens
# the ramp at the next edge, 2 to 3 cycles after it falls.
SYNC_CYCLES = 2.5
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "gadroop_seq.sv"

# Subcircuits whose every device must make noise, and the instances of the
# noise bench that carry them, by the device list they appear in
LISTED = {
    "comp_devices.txt": {"xcomp2": "gadroop_comp", "xbias2": "gadroop_bias"},
    "sink_devices.txt": {"xramp3": "gadroop_ramp"},
}
DEVICE_MODEL = re.compile(r"^(sg13_(?:lv|hv)_(?:nmos|pmos)|rppd|rhigh|rsil)$")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and density columns that wrdata wrote; fails on a short or garbled file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: unexpected line '{line}'")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 20:
        raise ValueError(f"{path}: {len(rows)} points")
    spectrum = np.array(rows)
    if np.any(np.diff(spectrum[:, 0]) <= 0) or np.any(spectrum[:, 1] < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError(f"{path}: frequencies not rising or densities not finite and positive")
    return spectrum


def read_figures(text, names):
    """The named 'name = number' lines of a log; fails where one is missing."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match and match[1] in names:
            figures[match[1]] = float(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


def sequence_cycles(text):
    """Cycles from the end of the measurement ramp to the start of the zero
    ramp, from the sequencer's state lengths: the dead cycle, re-track, the
    three hold cycles and the pedestal."""
    lengths = {}
    for name in ("RETRACK_LAST", "PEDESTAL_LAST"):
        match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
        if not match:
            raise ValueError(f"sequencer: no {name}")
        lengths[name] = int(match[1]) + 1
    return 1 + lengths["RETRACK_LAST"] + 3 + lengths["PEDESTAL_LAST"]


def crossing_gap(cycles, delay):
    """Time from the measurement's crossing to the start of the zero ramp."""
    if not 0 < delay < 2e-6:
        raise ValueError(f"comparator delay {delay:g} s out of range")
    return delay + (SYNC_CYCLES + cycles) * PERIOD


# ----------------------------------------------------------------------------
# Weighted integrals
# ----------------------------------------------------------------------------

def interpolate(spectrum, frequencies):
    """Density on other frequencies, linear in log-log."""
    return np.exp(np.interp(np.log(frequencies), np.log(spectrum[:, 0]), np.log(np.maximum(spectrum[:, 1], 1e-300))))


def weighted_variance(spectrum, weight, fine_until, average):
    """Integral of density squared times weight(f). Below fine_until the weight
    is sampled finely; above it its average over a period, average(f), is used."""
    low, high = spectrum[0, 0], spectrum[-1, 0]
    fine_until = min(max(fine_until, low), high)
    fine = np.union1d(np.geomspace(low, fine_until, 4001), np.linspace(low, fine_until, 40001))
    variance = np.trapezoid(interpolate(spectrum, fine) ** 2 * weight(fine), fine)
    if fine_until < high:
        coarse = np.geomspace(fine_until, high, 4001)
        variance += np.trapezoid(interpolate(spectrum, coarse) ** 2 * average(coarse), coarse)
    return variance


def double_sampled_variance(spectrum, interval):
    """Voltage noise taken at two instants and subtracted."""
    return weighted_variance(
        spectrum,
        lambda f: 4 * np.sin(np.pi * f * interval) ** 2,
        200 / interval,
        lambda f: 2 * np.ones_like(f))


def ramp_variance(spectrum, capacitance, measure, zero, gap):
    """Current noise integrated on the capacitance over the measurement ramp,
    less the same over the zero ramp that starts gap after it ends."""
    def window(omega, length):
        return (1 - np.exp(-1j * omega * length)) / (1j * omega)

    def weight(f):
        omega = 2 * np.pi * f
        difference = window(omega, measure) - np.exp(-1j * omega * (measure + gap)) * window(omega, zero)
        return np.abs(difference) ** 2 / capacitance ** 2

    return weighted_variance(
        spectrum, weight, 200 / min(measure, zero),
        lambda f: 4 / ((2 * np.pi * f) ** 2 * capacitance ** 2))


# ----------------------------------------------------------------------------
# Every device makes noise
# ----------------------------------------------------------------------------

def subcircuit_devices(netlist, name):
    """Instance names of the MOS and resistors in one subcircuit. A MOS with
    its drain and source on one net (a charge dummy) is left out, because its
    channel noise has no path out of that net."""
    devices, inside = [], False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == name
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX":
            model = next((field for field in fields[1:] if "=" not in field and DEVICE_MODEL.match(field)), None)
            if model and not (model.startswith("sg13_") and fields[1] == fields[3]):
                devices.append(fields[0].lower())
    return devices


def thermal_sources(listing):
    """Device paths with a thermal share above zero in a noise listing."""
    sources = set()
    for line in listing.splitlines():
        match = re.fullmatch(r"onoise_total_n\.(\S+)\.(n\S*?)(_idid| ?_?body thermal noise)\s*=\s*([-+0-9.eE]+)\s*", line.strip())
        if match and float(match[4]) > 0:
            sources.add(match[1])
    return sources


def silent_devices(listings, netlist):
    """Devices of the listed subcircuits that make no thermal noise."""
    silent = []
    for listing_name, instances in LISTED.items():
        sources = thermal_sources(listings[listing_name])
        for instance, subcircuit in instances.items():
            devices = subcircuit_devices(netlist, subcircuit)
            if not devices:
                raise ValueError(f"subcircuit {subcircuit} has no devices in the netlist")
            silent += [f"{instance}.{device}" for device in devices if f"{instance}.{device}" not in sources]
    return silent


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(figures, spectra, temperature_c, gap):
    """Noise of one reading of DROOP, in volts on node A and in counts. gap
    runs from the measurement's crossing to the start of the zero ramp."""
    capacitance_a = figures["c_a_pf"] * 1e-12
    capacitance_b = figures["c_b_pf"] * 1e-12
    current = figures["i_sink_na"] * 1e-9
    slope = current / capacitance_a
    measure = (DROOP + PEDESTAL) / slope
    zero = PEDESTAL / slope
    interval = gap + zero

    kelvin = temperature_c + 273.15
    parts = {
        "ktc": 2 * BOLTZMANN * kelvin / capacitance_a + 2 * BOLTZMANN * kelvin / capacitance_b,
        "comp": double_sampled_variance(spectra["comp"] / np.array([1, figures["comp_gain"]]), interval),
        "sink": ramp_variance(spectra["sink"], capacitance_a, measure, zero, gap),
    }
    total = math.sqrt(sum(parts.values()))
    result = {f"{name}_uv": 1e6 * math.sqrt(value) for name, value in parts.items()}
    result["total_uv"] = 1e6 * total
    result["noise_lsb"] = total / (slope * PERIOD)
    result["interval_cycles"] = interval / PERIOD
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    figures = read_figures((folder / "run.log").read_text(), ["c_a_pf", "c_b_pf", "i_sink_na", "comp_gain", "comp_delay_ns"])
    gap = crossing_gap(sequence_cycles(SEQUENCER.read_text()), figures["comp_delay_ns"] * 1e-9)
    spectra = {name: read_spectrum(folder / f"{name}_spectrum.txt") for name in ("comp", "sink")}
    netlist = (folder / "cells.spice").read_text() + (folder / "run.sp").read_text()
    listings = {name: (folder / name).read_text() for name in LISTED}

    silent = silent_devices(listings, netlist)
    for name, value in estimate(figures, spectra, temperature, gap).items():
        print(f"{name} = {value:.6g}")
    print(f"silent_sources = {len(silent)}")
    if silent:
        print("silent: " + " ".join(silent))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        sys.exit(1)
