#!/usr/bin/env python3
# ============================================================================
# gate_stress.py  Largest MOS gate voltages of a saved transient
# ============================================================================
# The deck saves every node and writes stress.raw. Each MOS of the named
# instances is found by flattening the netlists of the run folder. Its
# source is the lower diffusion of an NMOS and the higher of a PMOS at each
# instant, because the source and drain of a switch swap with its signal.
# The figure is the largest gate-source voltage held for SUSTAIN, so that
# the few millivolts of Miller overshoot at an inverter's edge, which last
# well under a nanosecond, do not count against the rail.

import os
import re
import sys
from pathlib import Path

import numpy as np

FLAVOURS = {
    "sg13_hv_nmos": ("hv", "n"), "sg13_hv_pmos": ("hv", "p"),
    "sg13_lv_nmos": ("lv", "n"), "sg13_lv_pmos": ("lv", "p"),
}
NETLISTS = ("run.sp", "cells.spice")
RAW = "stress.raw"
SUSTAIN = 1e-9


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and control sections dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            control = True
        if control:
            control = not lowered.startswith(".endc")
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlists(paths):
    """Subcircuits by name (ports, instance lines) and the top-level instance lines."""
    subckts, top, current = {}, [], None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subckts[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                (subckts[current][1] if current else top).append(line)
    return subckts, top


def instance_parts(line):
    """Name, nodes and subcircuit of an X line; parameters are dropped."""
    words = [word.lower() for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise StressError(f"cannot read instance '{line}'")
    return words[0], words[1:-1], words[-1]


def devices(subckts, top, names):
    """(path, flavour, polarity, drain, gate, source) of every MOS under the named top instances."""
    found = []

    def walk(path, nodes_of, cell):
        ports, lines = subckts[cell]
        for line in lines:
            name, nodes, model = instance_parts(line)
            nodes = [nodes_of.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
            if model in FLAVOURS:
                if len(nodes) != 4:
                    raise StressError(f"{path}.{name}: {model} with {len(nodes)} nodes")
                found.append((f"{path}.{name}", *FLAVOURS[model], nodes[0], nodes[1], nodes[2]))
            elif model in subckts:
                inner = subckts[model][0]
                if len(inner) != len(nodes):
                    raise StressError(f"{path}.{name}: {len(nodes)} nodes for {len(inner)} ports of {model}")
                walk(f"{path}.{name}", dict(zip(inner, nodes)), model)

    for wanted in names:
        lines = [line for line in top if instance_parts(line)[0] == wanted]
        if len(lines) != 1:
            raise StressError(f"instance {wanted}: found {len(lines)} times at the top level")
        name, nodes, model = instance_parts(lines[0])
        if model not in subckts:
            raise StressError(f"instance {wanted}: no subcircuit {model}")
        ports = subckts[model][0]
        if len(ports) != len(nodes):
            raise StressError(f"instance {wanted}: {len(nodes)} nodes for {len(ports)} ports")
        walk(name, dict(zip(ports, nodes)), model)
    return found


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_raw(path):
    """Node voltages of an ngspice binary raw file of one real transient, by node name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count")
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data")
    start = header.index("Variables:") + 1
    names = []
    for line in header[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise StressError(f"{path}: cannot read variable '{line}'")
        names.append(words[1].lower())
    payload = data[marker + len(b"Binary:\n"):]
    if len(payload) != 8 * count * points or points < 2:
        raise StressError(f"{path}: {len(payload)} bytes of values for {count} variables of {points} points")
    values = np.frombuffer(payload, dtype="<f8")
    values = values.reshape(points, count)
    if names[0] != "time" or np.any(np.diff(values[:, 0]) < 0):
        raise StressError(f"{path}: no rising time vector first")
    nodes = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        nodes[match[1] if match else name] = values[:, index]
    return nodes


def sustained(time, values, width):
    """At each sample, the least value over the samples within width after it."""
    ends = np.searchsorted(time, time + width, side="right") - 1
    table = [values]
    while (1 << len(table)) <= len(values):
        half = 1 << (len(table) - 1)
        previous = table[-1]
        table.append(np.minimum(previous[:-half], previous[half:]))
    starts = np.arange(len(values))
    spans = ends - starts + 1
    levels = np.floor(np.log2(spans)).astype(int)
    result = np.empty(len(values))
    for level in np.unique(levels):
        chosen = levels == level
        row = table[level]
        result[chosen] = np.minimum(row[starts[chosen]], row[ends[chosen] - (1 << level) + 1])
    return result


def largest(found, nodes, width=SUSTAIN):
    """Largest sustained gate-source voltage by flavour, with its device."""
    time = nodes["time"]
    worst = {}
    for path, flavour, polarity, drain, gate, source in found:
        trace = {}
        for node in (drain, gate, source):
            if node == "0":
                trace[node] = np.zeros(len(time))
            elif node in nodes:
                trace[node] = nodes[node]
            else:
                raise StressError(f"{path}: node {node} was not saved")
        if polarity == "n":
            voltage = np.abs(trace[gate] - np.minimum(trace[drain], trace[source]))
        else:
            voltage = np.abs(np.maximum(trace[drain], trace[source]) - trace[gate])
        value = float(np.max(sustained(time, voltage, width)))
        if flavour not in worst or value > worst[flavour][0]:
            worst[flavour] = (value, path)
    return worst


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [name.lower() for name in arguments] or ["xdut"]
    try:
        subckts, top = read_netlists([folder / name for name in NETLISTS])
        found = devices(subckts, top, names)
        worst = largest(found, read_raw(folder / RAW))
    except (OSError, StressError) as error:
        print(f"gate_stress: {error}", file=sys.stderr)
        return 1
    for flavour in ("hv", "lv"):
        if flavour not in worst:
            print(f"gate_stress: no sg13_{flavour} device under {' '.join(names)}", file=sys.stderr)
            return 1
    # The rows are stated to 10 mV, and a gate held at vddd reads the rail
    # itself, so the figure is given to 1 mV and the exact value beside it.
    for flavour in ("hv", "lv"):
        value, path = worst[flavour]
        print(f"gate_stress: largest sg13_{flavour} gate-source voltage {value:.5f} V at {path}")
        print(f"vg_{flavour}_max_v = {value:.3f}")
    print(f"gate_stress: {len(found)} devices read")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
