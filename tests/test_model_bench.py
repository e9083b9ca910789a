# ============================================================================
# test_model_bench.py  Model and sweep bench measurements
# ============================================================================

import csv
import sys

import pytest

import casedeck

sys.path.insert(0, str(casedeck.ROOT / "benches" / "model"))

import model_bench  # noqa: E402
import model_blocks  # noqa: E402
import sweep_bench  # noqa: E402
from model_blocks import BenchError  # noqa: E402

CASES = casedeck.ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# ----------------------------------------------------------------------------
# Printed figures and decks
# ----------------------------------------------------------------------------

def test_printed_keeps_every_value_in_order():
    figures = model_blocks.printed("a = 1.5\nnoise = x\nb = -2e-3\na = 3\n", ["a", "b"])
    assert figures == {"a": [1.5, 3.0], "b": [-0.002]}


@pytest.mark.parametrize("text", ["a = 1.5\n", "a = 1.5\nb = 1.2.3\n", "a = 1.5\nb = nan\n"])
def test_printed_fails_on_a_missing_or_garbled_value(text):
    with pytest.raises(BenchError):
        model_blocks.printed(text, ["a", "b"])


def test_single_fails_on_a_repeated_value():
    with pytest.raises(BenchError):
        model_blocks.single("a = 1\na = 2\n", ["a"])


def test_set_params_replaces_the_default():
    text = ".param vcm=0.6 offset=0 slope=24.6e3\n.param tlow = {tdown + 1m / slope}\n"
    assert model_blocks.set_params(text, {"slope": 25000.5}).splitlines()[0] == \
        ".param vcm=0.6 offset=0 slope=25000.5"


def test_set_params_fails_without_a_default():
    with pytest.raises(BenchError):
        model_blocks.set_params(".param v1=0.8\n", {"v2": 0.5})


def test_channel_top_is_the_design_subcircuit():
    top = model_blocks.channel_top()
    assert top.startswith(".subckt gadroop vdda vddd vss iref vsense")
    assert top.rstrip().endswith(".ends gadroop")
    assert ".include" not in top


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_step_parameters_known_answer():
    parameters = model_blocks.step_parameters(case("model_steps.log"))
    assert parameters["SLOPE"] == pytest.approx(25000.0, rel=1e-6)
    assert parameters["PEDESTAL"] == pytest.approx(16.0e-3, abs=1e-9)
    assert parameters["INJECT_B"] == pytest.approx(0.3e-3, abs=1e-9)


def test_step_parameters_fail_on_swapped_window_edges():
    text = case("model_steps.log")
    text = replaced(text, "slope_high_at = 3.4", "slope_high_at = 4.9")
    with pytest.raises(BenchError):
        model_blocks.step_parameters(text)


def test_step_parameters_fail_without_node_b():
    text = "\n".join(line for line in case("model_steps.log").splitlines() if not line.startswith("node_b_start"))
    with pytest.raises(BenchError):
        model_blocks.step_parameters(text)


def test_comparator_parameters_known_answer():
    parameters = model_blocks.comparator_parameters(case("model_comp.log"))
    assert parameters["OFFSET"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert parameters["DELAY_FALL"] == pytest.approx(120e-9, abs=1e-12)
    assert parameters["DELAY_RISE"] == pytest.approx(30e-9, abs=1e-12)


def test_comparator_parameters_fail_on_an_output_ahead_of_its_input():
    text = replaced(case("model_comp.log"), "output_rise = 2.33", "output_rise = 2.28")
    with pytest.raises(BenchError):
        model_blocks.comparator_parameters(text)


def test_parameter_figures_units():
    figures = model_blocks.parameter_figures({"SLOPE": 25000.0, "PEDESTAL": 16e-3, "INJECT_B": 0.3e-3,
                                              "OFFSET": -0.5e-3, "DELAY_FALL": 120e-9, "DELAY_RISE": 30e-9})
    assert figures["slope_v_per_us"] == pytest.approx(0.025)
    assert figures["gain_cpm"] == pytest.approx(4.0)
    assert figures["offset_mv"] == pytest.approx(-0.5)
    assert figures["delay_fall_ns"] == pytest.approx(120.0)


# ----------------------------------------------------------------------------
# Transistor and model readings
# ----------------------------------------------------------------------------

def test_transistor_readings_known_answer():
    readings = model_bench.transistor_readings(case("model_readings.log"))
    assert len(readings) == 5
    for (first, second, reading), droop in zip(readings, model_bench.DROOPS_MV):
        assert first == pytest.approx(0.45)
        assert (first - second) * 1e3 == pytest.approx(droop, abs=1e-6)
        assert reading == pytest.approx(4 * droop + 0.5, abs=1e-4)


def test_transistor_readings_fail_without_a_conversion():
    lines = case("model_readings.log").splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("conversion ="))
    with pytest.raises(BenchError):
        model_bench.transistor_readings("\n".join(lines[:last]))


def test_transistor_readings_fail_on_a_garbled_time():
    text = replaced(case("model_readings.log"), "comparator_fall = 3.1100000000e-06", "comparator_fall = 3.11e-06s")
    with pytest.raises(BenchError):
        model_bench.transistor_readings(text)


def test_transistor_readings_fail_on_a_fall_before_its_edge():
    text = replaced(case("model_readings.log"), "comparator_fall = 3.1100000000e-06", "comparator_fall = 2.3000000000e-06")
    with pytest.raises(BenchError):
        model_bench.transistor_readings(text)


def test_model_reading_known_answer():
    reading, code = model_bench.model_reading(case("model_icarus.log"))
    assert reading == pytest.approx(225.0375 - 78.2785, abs=1e-6)
    assert code == 147


@pytest.mark.parametrize("old, new", [("flags = 0", "flags = 2"), ("zero_fall_ns = 8747.7850", ""),
                                      ("droop_code = 147", "droop_code = x")])
def test_model_reading_fails_on_a_flag_or_a_bad_line(old, new):
    with pytest.raises(BenchError):
        model_bench.model_reading(replaced(case("model_icarus.log"), old, new))


@pytest.mark.parametrize("model, transistor, worst, index", [
    ([16.3, 146.2], [16.1, 146.9], 0.7, 1),
    ([146.2, 16.3], [146.9, 16.1], 0.7, 0),
    ([16.0, 147.0], [16.6, 146.9], 0.6, 0),
])
def test_largest_error_either_order_and_sign(model, transistor, worst, index):
    error, at = model_bench.largest_error(model, transistor)
    assert error == pytest.approx(worst)
    assert at == index


def test_largest_error_fails_on_unpaired_readings():
    with pytest.raises(BenchError):
        model_bench.largest_error([1.0, 2.0], [1.0])


def test_labels_name_the_supply_and_droop():
    assert model_bench.label(0.45, 4) == "v045_d04"
    assert model_bench.label(0.8, 36) == "v080_d36"


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def test_sweep_trajectory_known_answer(tmp_path):
    steps, settled, minimum = sweep_bench.read_trajectory(case("sweep_icarus.log"))
    assert [step["supply_mv"] for step in steps] == [800, 750, 700, 650, 600, 550]
    assert steps[4]["energy_code"] == 16200
    assert (settled, minimum) == (600, 612.0)

    path = tmp_path / "sweep.csv"
    sweep_bench.write_trajectory(steps, path)
    rows = list(csv.DictReader(path.open()))
    assert rows[0] == {"supply_v": "0.800", "energy_code": "25600", "droop_code": "32", "flags": "0",
                       "true_energy_fj": "32.0668"}
    assert len(rows) == 6


@pytest.mark.parametrize("settled, minimum, steps", [(600, 612.0, -0.24), (650, 612.0, 0.76), (550, 650.0, -2.0)])
def test_error_steps_sign_and_size(settled, minimum, steps):
    assert sweep_bench.error_steps(settled, minimum) == pytest.approx(steps)


@pytest.mark.parametrize("old, new", [
    ("step supply_mv=700", "step supply_mv=710"),           # not a 50 mV step
    ("settled_mv = 600", "settled_mv = 450"),               # never read
    ("energy_code=19600", "energy_code=19k"),               # garbled
    ("minimum_mv = 612.0", ""),                             # missing
])
def test_sweep_trajectory_fails_on_a_bad_output(old, new):
    with pytest.raises(BenchError):
        sweep_bench.read_trajectory(replaced(case("sweep_icarus.log"), old, new))
