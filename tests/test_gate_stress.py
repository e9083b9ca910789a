# ============================================================================
# test_gate_stress.py  Gate voltages on netlists with known answers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gate_stress  # noqa: E402

CELLS = """\
.subckt block vdd vss in out
X1 out in vss vss sg13_lv_nmos w=1u l=0.13u
X2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
Xinner vdd mid in inner
.ends block
.subckt inner vdd node in
Xh node in vdd vdd sg13_hv_pmos w=1u
+ l=1u
.ends inner
"""

RUN = """\
title line
.param vdd=1.2
XDUT supply 0 a b block
Xother supply 0 b a block
.control
Xnot an instance
.endc
.end
"""


def write_raw(path, traces, points=5, times=None):
    """An ngspice binary raw file of one real transient with the given node traces."""
    times = np.linspace(0, 1e-6, points) if times is None else np.asarray(times, dtype=float)
    points = len(times)
    names = ["time"] + list(traces)
    header = ["Title: known", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\tvoltage"
               for index, name in enumerate(names)]
    columns = [times] + [np.asarray(trace, dtype=float) for trace in traces.values()]
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def folder_with(tmp_path, traces, run=RUN, cells=CELLS, times=None):
    (tmp_path / "run.sp").write_text(run)
    (tmp_path / "cells.spice").write_text(cells)
    write_raw(tmp_path / "stress.raw", traces, times=times)
    return tmp_path


def flat(value):
    return [value] * 5


def run_in(folder, monkeypatch, capsys, names=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = gate_stress.main(list(names))
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, output.err + output.out


def test_known_answer(tmp_path, monkeypatch, capsys):
    traces = {
        "supply": flat(1.0), "a": [0, 0.3, 1.1, 0.3, 0], "b": flat(0.4),
        "xdut.mid": flat(0.2), "xother.mid": flat(0.9),
    }
    status, figures, text = run_in(folder_with(tmp_path, traces), monkeypatch, capsys)
    assert status == 0, text
    # lv: X1 of xdut, gate a at its 1.1 V peak against its lower diffusion on 0
    assert figures["vg_lv_max_v"] == pytest.approx(1.1)
    assert "sg13_lv gate-source voltage 1.10000 V at xdut.x1" in text
    # hv: Xh of xdut.xinner, gate a at 0 against its higher diffusion on supply at 1 V
    assert figures["vg_hv_max_v"] == pytest.approx(1.0)
    assert "sg13_hv gate-source voltage 1.00000 V at xdut.xinner.xh" in text
    assert "3 devices read" in text


def test_pmos_source_is_its_higher_diffusion(tmp_path, monkeypatch, capsys):
    traces = {"supply": flat(0.5), "a": flat(0.0), "b": flat(0.0), "xdut.mid": flat(2.6), "xother.mid": flat(0)}
    status, figures, text = run_in(folder_with(tmp_path, traces), monkeypatch, capsys)
    assert status == 0, text
    assert figures["vg_hv_max_v"] == pytest.approx(2.6)


def test_off_nmos_under_a_high_drain_is_not_stressed(tmp_path, monkeypatch, capsys):
    cells = CELLS.replace("X2 out in vdd vdd sg13_lv_pmos", "X2 out in vss vss sg13_lv_nmos")
    traces = {"supply": flat(0.0), "a": flat(0.0), "b": flat(3.0), "xdut.mid": flat(0), "xother.mid": flat(0)}
    status, figures, text = run_in(folder_with(tmp_path, traces, cells=cells, run=RUN.replace("Xother", "*")),
                                   monkeypatch, capsys)
    assert status == 0, text
    assert figures["vg_lv_max_v"] == pytest.approx(0.0)


def test_a_spike_shorter_than_a_nanosecond_does_not_count(tmp_path, monkeypatch, capsys):
    times = [0, 1e-9, 1.2e-9, 1.6e-9, 3e-9, 5e-9, 6e-9]
    spike = [0, 0, 1.5, 0, 1.2, 1.2, 0]
    traces = {"supply": [0] * 7, "a": spike, "b": [0] * 7, "xdut.mid": [0] * 7, "xother.mid": [0] * 7}
    status, figures, text = run_in(folder_with(tmp_path, traces, times=times), monkeypatch, capsys)
    assert status == 0, text
    assert figures["vg_lv_max_v"] == pytest.approx(1.2)
    assert figures["vg_hv_max_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_worst_of_two_instances_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    traces = {"supply": flat(0.0), "a": flat(first), "b": flat(second), "xdut.mid": flat(0), "xother.mid": flat(0)}
    status, figures, text = run_in(folder_with(tmp_path, traces), monkeypatch, capsys, ["xdut", "xother"])
    assert status == 0, text
    assert figures["vg_lv_max_v"] == pytest.approx(1.3)
    assert figures["vg_hv_max_v"] == pytest.approx(1.3)


def test_only_the_named_instance_is_read(tmp_path, monkeypatch, capsys):
    # xother's hv device has 5 V across its gate; xdut's have at most 1 V
    traces = {"supply": flat(0.0), "a": flat(1.0), "b": flat(0.0), "xdut.mid": flat(0), "xother.mid": flat(5.0)}
    status, figures, text = run_in(folder_with(tmp_path, traces), monkeypatch, capsys, ["xdut"])
    assert status == 0, text
    assert figures["vg_hv_max_v"] == pytest.approx(1.0)
    status, figures, text = run_in(folder_with(tmp_path, traces), monkeypatch, capsys, ["xdut", "xother"])
    assert figures["vg_hv_max_v"] == pytest.approx(5.0)


def test_pmos_below_its_source_counts_as_magnitude(tmp_path, monkeypatch, capsys):
    traces = {"supply": flat(3.3), "a": flat(0.0), "b": flat(0.0), "xdut.mid": flat(3.3), "xother.mid": flat(3.3)}
    status, figures, text = run_in(folder_with(tmp_path, traces), monkeypatch, capsys)
    assert status == 0, text
    assert figures["vg_hv_max_v"] == pytest.approx(3.3)


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    traces = {"supply": flat(1.2), "a": flat(0), "b": flat(0), "xother.mid": flat(0)}
    status, figures, text = run_in(folder_with(tmp_path, traces), monkeypatch, capsys)
    assert status == 1 and "xdut.mid was not saved" in text and not figures


def test_garbled_raw_fails(tmp_path, monkeypatch, capsys):
    folder = folder_with(tmp_path, {"supply": flat(1.2), "a": flat(0), "b": flat(0), "xdut.mid": flat(0)})
    raw = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(raw[:-12])
    status, figures, text = run_in(folder, monkeypatch, capsys)
    assert status == 1 and "values" in text and not figures


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    folder = folder_with(tmp_path, {"supply": flat(1.2)})
    (folder / "stress.raw").unlink()
    status, figures, text = run_in(folder, monkeypatch, capsys)
    assert status == 1 and not figures


def test_port_count_mismatch_fails(tmp_path, monkeypatch, capsys):
    run = RUN.replace("XDUT supply 0 a b block", "XDUT supply 0 a block")
    folder = folder_with(tmp_path, {"supply": flat(1.2), "a": flat(0), "b": flat(0)}, run=run)
    status, figures, text = run_in(folder, monkeypatch, capsys)
    assert status == 1 and "ports" in text and not figures


def test_missing_flavour_fails(tmp_path, monkeypatch, capsys):
    cells = CELLS.replace("sg13_hv_pmos", "sg13_lv_pmos")
    traces = {"supply": flat(1.2), "a": flat(0), "b": flat(0), "xdut.mid": flat(0), "xother.mid": flat(0)}
    status, figures, text = run_in(folder_with(tmp_path, traces, cells=cells), monkeypatch, capsys)
    assert status == 1 and "no sg13_hv device" in text
