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


# The case sets DELAY_RISE to 80 ns on a 15 mV step and DELAY_FALL to
# 300 ns. The rise from the bottom rail scales with the inverse of the
# overdrive, so 7.5 mV takes 160 ns and 3 mV takes 400 ns.
def test_model_node_x_sets_both_delays(tmp_path):
    sources = ["model/gadroop_channel.sv", str(CASES / "model_node_x.sv")]
    events, text = run_rtl.run_bench("model_node_x", sources, "events", tmp_path)
    assert events == 6
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in text.splitlines() if "_ns = " in line)}
    assert printed["rise_step_ns"] == pytest.approx(80.0, abs=0.5)
    assert printed["rise_half_ns"] == pytest.approx(160.0, abs=0.5)
    assert printed["rise_short_ns"] == pytest.approx(400.0, abs=0.5)
    assert printed["fall_rail_ns"] == pytest.approx(300.0, abs=0.5)
    assert printed["fall_stopped_ns"] > 300.0 + 50
    assert printed["fall_short_ns"] < 300.0 - 50


# With 20 mV across the inputs cmp is high. en low takes it low at once,
# and en high again starts x from its bottom rail, so cmp rises after
# 80 ns * 15 mV / 20 mV = 60 ns.
def test_model_enable_holds_the_comparator_low(tmp_path):
    sources = ["model/gadroop_channel.sv", str(CASES / "model_enable.sv")]
    events, text = run_rtl.run_bench("model_enable", sources, "events", tmp_path)
    assert events == 3
    printed = {name: value for name, value in
               (line.split(" = ") for line in text.splitlines() if " = " in line)}
    assert printed["cmp_before"] == "1"
    assert printed["cmp_disabled"] == "0"
    assert float(printed["rise_enabled_ns"]) == pytest.approx(60.0, abs=0.5)
