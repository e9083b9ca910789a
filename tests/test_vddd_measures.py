# ============================================================================
# test_vddd_measures.py  vddd ripple and step read-outs on known signals
# ============================================================================
# The control block sets the harness' Vddd itself, so each read-out runs with
# the bench's own parameter lines and a stand-in source of that name.

import re

import pytest

import casedeck
from test_bench_measures import psrr_nodes, run_readout, waveform

STOP = 34.3e-6


def parameter_lines(bench):
    text = (casedeck.ROOT / "benches" / f"{bench}.sp").read_text()
    return [line for line in text.splitlines() if re.match(r"\.(cs)?param\b", line)]


def simulate_on_vddd(bench, nodes, folder, stop=STOP, divided=False):
    """With divided, the rail sees half of what the bench sets on Vddd."""
    if divided:
        netlist = parameter_lines(bench) + ["Vddd vddd_set 0 {vddd}", "Rset vddd_set vddd 1k", "Rddd vddd 0 1k"]
    else:
        netlist = parameter_lines(bench) + ["Vddd vddd 0 {vddd}", "Rddd vddd 0 1k"]
    netlist += [f"V{name} {name} 0 {text}" for name, text in nodes.items()]
    return run_readout(bench, netlist + [f".tran 1n {stop:.6g}"], folder)


# ----------------------------------------------------------------------------
# vddd_ripple: worst pairing of measurement and zero shifts
# ----------------------------------------------------------------------------

def ripple_counts(measure, zero, base_measure=150.0, base_zero=70.0):
    return [base_measure, base_zero,
            base_measure + measure[0], base_zero + zero[0],
            base_measure + measure[1], base_zero + zero[1]]


@pytest.mark.parametrize("shifts, worst", [
    (([0.3, -0.1], [-0.2, 0.4]), 0.5),      # worst in the first pairing
    (([0.1, -0.3], [0.2, 0.0]), -0.5),      # worst in the last pairing, negative
])
def test_ripple_takes_the_worst_pairing(tmp_path, shifts, worst):
    figures = simulate_on_vddd("vddd_ripple", psrr_nodes(ripple_counts(*shifts)), tmp_path)
    assert figures["shift_lsb"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("first, second", [((0.5, 0.1), (-0.2, 0.3)), ((-0.2, 0.3), (0.5, 0.1))])
def test_ripple_gives_each_measurement_against_its_own_zero(tmp_path, first, second):
    counts = ripple_counts((first[0], second[0]), (first[1], second[1]))
    figures = simulate_on_vddd("vddd_ripple", psrr_nodes(counts), tmp_path)
    assert figures["reading_shift_1_lsb"] == pytest.approx(first[0] - first[1], abs=0.01)
    assert figures["reading_shift_2_lsb"] == pytest.approx(second[0] - second[1], abs=0.01)
    assert figures["shift_lsb"] == pytest.approx(-0.5, abs=0.01)


def test_ripple_reaches_the_rail(tmp_path):
    figures = simulate_on_vddd("vddd_ripple", psrr_nodes(ripple_counts((0, 0), (0, 0))), tmp_path)
    assert figures["ripple_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["droop_change_uv"] == pytest.approx(0.0, abs=0.01)


def test_ripple_short_of_its_size_gives_no_shift(tmp_path):
    nodes = psrr_nodes(ripple_counts((0.3, 0), (0, 0)))
    figures = simulate_on_vddd("vddd_ripple", nodes, tmp_path, divided=True)
    assert figures["ripple_mv"] == pytest.approx(25.0, abs=0.01)
    assert "shift_lsb" not in figures


@pytest.mark.parametrize("flags", [(2, 0, 0), (0, 1, 0), (0, 0, 4)])
def test_ripple_gives_no_shift_when_a_measurement_is_void(tmp_path, flags):
    nodes = psrr_nodes(ripple_counts((0, 0), (0, 0)), flags=flags)
    figures = simulate_on_vddd("vddd_ripple", nodes, tmp_path)
    assert "shift_lsb" not in figures
    assert figures["flags_any"] == sum(flags)


def test_ripple_fails_without_the_last_ramp(tmp_path):
    nodes = psrr_nodes(ripple_counts((0, 0), (0, 0)))
    nodes["ramp"] = waveform(0.0, [(1.0e-6, 1.2), (4.0e-6, 0.0)])
    with pytest.raises(RuntimeError):
        simulate_on_vddd("vddd_ripple", nodes, tmp_path)


# ----------------------------------------------------------------------------
# vddd_step: worse of the two step signs, steps inside the re-track
# ----------------------------------------------------------------------------

def step_nodes(counts, readings=(80, 80, 80), flags=(0, 0, 0), ramp_end=5.0e-6, v1=0.6, droop_mv=20.0):
    """Three measurements 10.3 us apart from 4.2 us, with the measurement ramp
    ending ramp_end after each start and the zero hold 6.3 us after it."""
    ramp, cmp, bot_a, bot_b, vsense, done, droop_code, flag_code = ([] for _ in range(8))
    for measurement in range(3):
        start = 4.2e-6 + measurement * 10.3e-6
        measure, zero = counts[2 * measurement], counts[2 * measurement + 1]
        ramp += [(start + 2.8e-6, 1.2), (start + ramp_end, 0.0), (start + 6.5e-6, 1.2), (start + 7.5e-6, 0.0)]
        cmp += [(start + 2.75e-6, 1.2), (start + 2.8e-6 + measure * 10e-9, 0.0),
                (start + 6.45e-6, 1.2), (start + 6.5e-6 + zero * 10e-9, 0.0)]
        for opening in (0.03e-6, 6.3e-6):
            bot_a += [(start + opening, 0.0), (start + opening + 0.1e-6, 1.2)]
        for opening in (2.7e-6, 5.05e-6, 6.3e-6, 7.6e-6):
            bot_b += [(start + opening, 0.0), (start + opening + 20e-9, 1.2)]
        vsense += [(start + 0.1e-6, v1 - droop_mv / 1000), (start + 3.0e-6, v1)]
        done += [(start + 8.0e-6, 1.2), (start + 8.01e-6, 0.0)]
        droop_code += [(start + 7.9e-6, readings[measurement])]
        flag_code += [(start + 7.9e-6, flags[measurement])]
    return {"ramp": waveform(0.0, ramp), "cmp": waveform(0.0, cmp), "bot_a": waveform(1.2, bot_a),
            "bot_b": waveform(1.2, bot_b), "vsense": waveform(v1, vsense), "done": waveform(0.0, done),
            "droop_code": waveform(0.0, droop_code), "flag_code": waveform(0.0, flag_code)}


@pytest.mark.parametrize("up, down, worst", [
    ((0.6, -0.2), (0.1, 0.3), 0.8),         # the upward step is worse
    ((0.1, 0.3), (-0.4, 0.3), -0.7),        # the downward step is worse, negative
])
def test_step_takes_the_worse_sign(tmp_path, up, down, worst):
    counts = [150.0, 70.0, 150.0 + up[0], 70.0 + up[1], 150.0 + down[0], 70.0 + down[1]]
    figures = simulate_on_vddd("vddd_step", step_nodes(counts), tmp_path)
    assert figures["shift_up_lsb"] == pytest.approx(up[0] - up[1], abs=0.01)
    assert figures["shift_down_lsb"] == pytest.approx(down[0] - down[1], abs=0.01)
    assert figures["shift_lsb"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("readings, worst", [((80, 82, 79), 2), ((80, 81, 77), -3)])
def test_step_takes_the_worse_registered_shift(tmp_path, readings, worst):
    figures = simulate_on_vddd("vddd_step", step_nodes([150, 70] * 3, readings=readings), tmp_path)
    assert figures["shift_counts"] == worst


def test_step_reaches_the_rail_inside_the_re_track(tmp_path):
    figures = simulate_on_vddd("vddd_step", step_nodes([150, 70] * 3), tmp_path)
    assert figures["step_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["margin_ns"] == pytest.approx(649.0, abs=1.0)
    assert figures["droop_change_uv"] == pytest.approx(0.0, abs=0.01)


def test_step_short_of_its_size_gives_no_shift(tmp_path):
    figures = simulate_on_vddd("vddd_step", step_nodes([150, 70] * 3), tmp_path, divided=True)
    assert figures["step_mv"] == pytest.approx(30.0, abs=0.01)
    assert "shift_lsb" not in figures


def test_step_before_the_ramp_ends_gives_no_shift(tmp_path):
    figures = simulate_on_vddd("vddd_step", step_nodes([150, 70] * 3, ramp_end=5.8e-6), tmp_path)
    assert figures["margin_ns"] == pytest.approx(-150.0, abs=1.0)
    assert "shift_lsb" not in figures


@pytest.mark.parametrize("flags", [(2, 0, 0), (0, 1, 0), (0, 0, 4)])
def test_step_gives_no_shift_when_a_measurement_is_void(tmp_path, flags):
    figures = simulate_on_vddd("vddd_step", step_nodes([150, 70] * 3, flags=flags), tmp_path)
    assert "shift_lsb" not in figures
    assert figures["flags_any"] == sum(flags)


def test_step_fails_without_the_last_ramp(tmp_path):
    nodes = step_nodes([150, 70] * 3)
    nodes["ramp"] = waveform(0.0, [(4.3e-6, 1.2), (6.5e-6, 0.0)])
    with pytest.raises(RuntimeError):
        simulate_on_vddd("vddd_step", nodes, tmp_path)
