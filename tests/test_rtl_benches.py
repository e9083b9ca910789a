# ============================================================================
# test_rtl_benches.py
# Runner of the Icarus benches on known answers
# ============================================================================

import importlib.util

import pytest

import casedeck

CASES = casedeck.ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_rtl", casedeck.ROOT / "benches" / "logic" / "run_rtl.py")
run_rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_rtl)


def case_bench(top, name="failures"):
    """A bench table of one case file, as main() takes it."""
    return {"case": (top, str(CASES / f"{top}.sv"), name)}


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log, name, count", [
    ("rtl_logic_three.log", "failures",        3),
    ("rtl_reset_two.log",   "unknown_outputs", 2),
])
def test_figure_is_read_from_a_log(log, name, count):
    assert run_rtl.read_figure((CASES / log).read_text(), name) == count


def test_run_cut_short_fails():
    with pytest.raises(run_rtl.BenchError):
        run_rtl.read_figure((CASES / "rtl_logic_cut.log").read_text(), "failures")


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = 3.0\n",
    "failures = -1\n",
    "failures: 3\n",
    "failures = 3 of 9\n",
    "failures = 3\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_garbled_or_missing_figure_fails(text):
    with pytest.raises(run_rtl.BenchError):
        run_rtl.read_figure(text, "failures")


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def test_known_count_is_printed_with_its_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_rtl.main(["case"], case_bench("rtl_known_count")) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == "failures = 3"
    assert printed[:-1] == ["  failure: 6, expected 5", "  failure: -2, expected 2", "  failure: 4, expected 5"]


@pytest.mark.parametrize("top", ["rtl_broken", "rtl_no_figure", "rtl_fatal"])
def test_failed_compile_or_run_prints_no_figure(tmp_path, monkeypatch, capsys, top):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_rtl.main(["case"], case_bench(top)) == 1
    assert "failures" not in capsys.readouterr().out


def test_unknown_bench_is_refused(capsys):
    assert run_rtl.main(["nobench"]) == 2
    assert capsys.readouterr().out == ""


def test_reset_bench_runs_around_the_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_rtl.main(["reset"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "unknown_outputs = 0"


# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------

def test_model_comparator_follows_a_short_decision(tmp_path):
    sources = ["model/gadroop_channel.sv", str(CASES / "model_stale_level.sv")]
    stale, _ = run_rtl.run_bench("model_stale_level", sources, "stale_levels", tmp_path)
    assert stale == 0


# Node x of the model integrated in small steps, apart from the model's own
# closed-form events: x moves at GAIN * d between 0 and 1, cmp trips at
# THRESHOLD.
def node_x_times(slope=25.0e3, rise=80.0e-9, fall=300.0e-9, rise_step=15.0e-3, step=1e-11):
    ratio = 2 * rise * rise_step / (slope * fall * fall)
    threshold = ratio / (1 + ratio)
    gain = threshold / (rise * rise_step)

    def run(x, overdrive, hold, ramp, stop=1.0):
        """From x, hold the overdrive, then ramp it down until stop past the trip; times of the cmp edges."""
        time, up = 0.0, None
        crossing = hold + overdrive / slope
        while True:
            difference = overdrive - (slope * (min(time, crossing + stop) - hold) if ramp and time > hold else 0.0)
            before = x
            x = min(1.0, max(0.0, x + gain * difference * step))
            time += step
            if up is None and before <= threshold < x:
                up = time
            if ramp and before >= threshold > x:
                return up, time - crossing
            if not ramp and up is not None:
                return up, None

    return {"rise_step_ns": run(0.0, 15e-3, 0, False)[0] * 1e9,
            "rise_half_ns": run(0.0, 7.5e-3, 0, False)[0] * 1e9,
            "fall_rail_ns": run(1.0, 20e-3, 2e-6, True)[1] * 1e9,
            "fall_stopped_ns": run(1.0, 20e-3, 2e-6, True, stop=150e-9)[1] * 1e9,
            "rise_short_ns": run(0.0, 3e-3, 500e-9, True)[0] * 1e9,
            "fall_short_ns": run(0.0, 3e-3, 500e-9, True)[1] * 1e9}


def test_model_node_x_sets_both_delays(tmp_path):
    sources = ["model/gadroop_channel.sv", str(CASES / "model_node_x.sv")]
    events, text = run_rtl.run_bench("model_node_x", sources, "events", tmp_path)
    assert events == 6
    printed = dict(line.split(" = ") for line in text.splitlines() if "_ns = " in line)
    expected = node_x_times()
    assert expected["rise_half_ns"] == pytest.approx(2 * expected["rise_step_ns"], rel=1e-3)
    assert expected["fall_short_ns"] < expected["fall_rail_ns"] - 50
    assert expected["fall_stopped_ns"] > expected["fall_rail_ns"] + 50
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=0.5), name
