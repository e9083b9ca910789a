# ============================================================================
# test_cases.py  Listed bench cases and their runner
# ============================================================================

import pytest

import casedeck

CASES = sorted((casedeck.ROOT / "tests" / "cases").glob("*.case"))

CASE = {"bench": "residual", "corner": "tt", "droop": "-30m", "expect_flags": "2"}


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

def test_case_file_is_read(tmp_path):
    path = tmp_path / "one.case"
    path.write_text("# note\nbench = residual\ncorner = tt\ndroop = -30m  # rising\n")
    assert casedeck.read_case(path) == {"bench": "residual", "corner": "tt", "droop": "-30m"}


@pytest.mark.parametrize("text", ["bench residual\ncorner = tt\n", "corner = tt\n", ""])
def test_garbled_case_file_fails(tmp_path, text):
    path = tmp_path / "bad.case"
    path.write_text(text)
    with pytest.raises(ValueError):
        casedeck.read_case(path)


def test_case_parameters_become_one_at_each():
    words = casedeck.command({"bench": "residual", "corner": "ss_cold", "droop": "-30m", "v1": "0.45",
                              "expect_flags": "2"}, "out")
    assert words[:6] == ["signoff", "sim", "signoff/gadroop.toml", "residual", "--corner", "ss_cold"]
    assert [words[index + 1] for index, word in enumerate(words) if word == "--at"] == ["droop=-30m", "v1=0.45"]
    assert words[words.index("--samples") + 1] == "0"


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_figures_are_read_with_sign_and_exponent():
    text = ("residual tt droop=-30m twindow=4.09e-05: droop_uv=-29740, flags=2, zero_count=7.6437e+01\n"
            "row offset_residual_long_window, not measured: 1 of 1 runs gave no value\n")
    assert casedeck.read_figures(text, CASE) == {"droop_uv": -29740.0, "flags": 2.0, "zero_count": 76.437}


def test_shortened_figure_line_is_read():
    text = "residual tt droop=-30m: droop_uv=-29740, flags=2 and 3 more\n"
    assert casedeck.read_figures(text, CASE) == {"droop_uv": -29740.0, "flags": 2.0}


@pytest.mark.parametrize("text", [
    "",                                                                        # no line
    "residual tt droop=-30m: the measure ramp_1 found nothing; see run.log\n",  # voided run
    "residual tt droop=-30m: flags=2, droop_uv=\n",                          # empty value
    "residual tt droop=-20m: flags=2\n",                                      # another run
    "residual tt droop=-30m: flags=2\nresidual tt droop=-30m: flags=0\n",     # two runs
])
def test_unreadable_figure_line_fails(text):
    with pytest.raises(ValueError):
        casedeck.read_figures(text, CASE)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(RuntimeError):
        casedeck.run({"bench": "residual", "corner": "tt", "nosuchparam": "1"}, tmp_path)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        casedeck.run(CASE, tmp_path)


# ----------------------------------------------------------------------------
# Listed cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_listed_case(path, tmp_path):
    case = casedeck.read_case(path)
    figures, output = casedeck.run(case, tmp_path / "run")
    assert "flags" in figures, output[-2000:]
    assert figures["flags"] == float(case["expect_flags"]), output[-2000:]
    if figures["flags"]:
        assert "residual_lsb" not in figures
