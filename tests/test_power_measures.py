# ============================================================================
# test_power_measures.py  Standby and wake read-outs on known signals
# ============================================================================

import re

import pytest

import casedeck
from test_bench_measures import run_readout, waveform


def parameter_lines(bench):
    text = (casedeck.ROOT / "benches" / f"{bench}.sp").read_text()
    return [line for line in text.splitlines() if re.match(r"\.(cs)?param\b", line)]


def supply(name, level, current):
    """A rail, its source named as in the decks (Vdda), loaded by a current source."""
    return [f"V{name[1:]} {name} 0 {level}", f"I{name}_load {name} 0 {current}"]


# ----------------------------------------------------------------------------
# standby: supply current before and after en falls at 1 us
# ----------------------------------------------------------------------------

def standby_netlist(on_a, on_d, off_a, off_d, cmp=True):
    netlist = parameter_lines("standby")
    netlist += supply("vdda", 3.3, f"pwl(0 {on_a} 1u {on_a} 1.001u {off_a})")
    netlist += supply("vddd", 1.2, f"pwl(0 {on_d} 1u {on_d} 1.001u {off_d})")
    if cmp:
        netlist += ["Vcmp cmp 0 pwl(0 1.2 1u 1.2 1.001u 0)"]
    return netlist + [".tran 10n 50u 0 0.1u"]


def test_standby_counts_both_rails_in_nanoamperes(tmp_path):
    figures = run_readout("standby", standby_netlist(36e-6, 11e-6, 2e-9, 60e-9), tmp_path)
    assert figures["on_ua"] == pytest.approx(47.0, rel=1e-3)
    assert figures["vdda_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vddd_na"] == pytest.approx(60.0, rel=1e-3)
    assert figures["standby_na"] == pytest.approx(62.0, rel=1e-3)
    assert figures["cmp_off_v"] == pytest.approx(0.0, abs=1e-6)


def test_standby_gives_no_figure_for_a_channel_that_was_never_on(tmp_path):
    figures = run_readout("standby", standby_netlist(10e-6, 5e-6, 2e-9, 60e-9), tmp_path)
    assert figures["on_ua"] == pytest.approx(15.0, rel=1e-3)
    assert "standby_na" not in figures


def test_standby_fails_without_the_comparator_output(tmp_path):
    with pytest.raises(RuntimeError):
        run_readout("standby", standby_netlist(36e-6, 11e-6, 2e-9, 60e-9, cmp=False), tmp_path)


# ----------------------------------------------------------------------------
# wake: first reading after ready against the settled copy
# ----------------------------------------------------------------------------

RAMP_1, RAMP_2, DONE = 7.5e-6, 11.0e-6, 13.0e-6
EN, READY = 0.1e-6, 4.115e-6


def comparator(measure, zero):
    """High before each ramp, falling measure and zero clock periods after its edge."""
    return waveform(0.0, [(RAMP_1 - 0.5e-6, 1.2), (RAMP_1 + measure * 10e-9, 0.0),
                          (RAMP_2 - 0.5e-6, 1.2), (RAMP_2 + zero * 10e-9, 0.0)])


def wake_netlist(woken=(160.3, 80.1), settled=(160.5, 80.2), start=4.2e-6, asleep=1e-9, flags=0):
    netlist = parameter_lines("wake")
    netlist += supply("vdda", 3.3, f"pwl(0 {asleep} {EN} {asleep} {EN + 0.1e-9} 40u)")
    netlist += supply("vddd", 1.2, f"pwl(0 0 {EN} 0 {EN + 0.1e-9} 10u)")
    nodes = {
        "sensor_en": waveform(0.0, [(EN, 1.2)]),
        "ready": waveform(0.0, [(READY, 1.2)]),
        "start": waveform(0.0, [(start, 1.2), (start + 30e-9, 0.0)]),
        "ramp": waveform(0.0, [(RAMP_1, 1.2), (RAMP_1 + 2e-6, 0.0), (RAMP_2, 1.2), (RAMP_2 + 1e-6, 0.0)]),
        "cmp": comparator(*woken),
        "cmp_set": comparator(*settled),
        "done": waveform(0.0, [(DONE, 1.2), (DONE + 10e-9, 0.0)]),
        "flag_code": waveform(0.0, [(DONE - 20e-9, flags)]),
    }
    netlist += [f"V{name} {name} 0 {text}" for name, text in nodes.items()]
    return netlist + [".tran 1n 20u 0 5n"]


def test_wake_gives_the_woken_reading_less_the_settled_one(tmp_path):
    figures = run_readout("wake", wake_netlist(), tmp_path)
    assert figures["woken_lsb"] == pytest.approx(80.2, abs=0.01)
    assert figures["settled_lsb"] == pytest.approx(80.3, abs=0.01)
    assert figures["shift_lsb"] == pytest.approx(-0.1, abs=0.01)
    assert figures["wake_us"] == pytest.approx((READY - EN) * 1e6, abs=0.001)


def test_wake_energy_counts_both_rails_from_en_to_done(tmp_path):
    figures = run_readout("wake", wake_netlist(), tmp_path)
    expected = (40e-6 * 3.3 + 10e-6 * 1.2) * (DONE - EN) * 1e9
    assert figures["energy_nj"] == pytest.approx(expected, rel=0.01)
    assert figures["asleep_ua"] == pytest.approx(0.001, abs=1e-4)


@pytest.mark.parametrize("change", [{"start": 4.0e-6}, {"asleep": 20e-6}, {"flags": 2}])
def test_wake_gives_no_shift_for_an_early_start_an_awake_channel_or_a_flag(tmp_path, change):
    figures = run_readout("wake", wake_netlist(**change), tmp_path)
    assert "shift_lsb" not in figures
    assert "wake_us" in figures


def test_wake_fails_without_the_settled_copy(tmp_path):
    netlist = [line for line in wake_netlist() if not line.startswith("Vcmp_set")]
    with pytest.raises(RuntimeError):
        run_readout("wake", netlist, tmp_path)
