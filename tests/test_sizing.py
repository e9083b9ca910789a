# ============================================================================
# test_sizing.py  sizing measurements on synthetic data
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from sizing import delay, gmid, measure, ron  # noqa: E402
from sizing.simulate import CORNERS, SimulationError, check_log, read_wrdata, \
    write_csv  # noqa: E402

THERMAL_VOLTAGE = 0.025852
SLOPE_FACTOR = 1.3


def write_wrdata(path, names, columns):
    lines = ["v-sweep " + " ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# gm/ID and conductance
# ----------------------------------------------------------------------------

def test_gm_over_id_of_exponential():
    vgs = np.arange(0.0, 0.4, 0.005)
    current = 1e-9 * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))
    expected = 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    assert np.allclose(measure.gm_over_id(vgs, current), expected, rtol=0.01)


def test_gm_over_id_of_square_law():
    vgs = np.arange(0.6, 1.2, 0.005)
    current = 1e-4 * (vgs - 0.4) ** 2
    assert np.allclose(measure.gm_over_id(vgs, current), 2 / (vgs - 0.4), rtol=1e-6)


def test_gm_sign_follows_the_slope():
    vgs = np.arange(0.0, 0.2, 0.005)
    falling = 1e-6 * np.exp(-vgs / 0.05)
    assert np.all(measure.transconductance(vgs, falling) < 0)


def test_gm_over_id_rejects_bad_sweeps():
    with pytest.raises(SimulationError):
        measure.gm_over_id([0.0, 0.1, 0.1, 0.2], [1, 2, 3, 4])
    with pytest.raises(SimulationError):
        measure.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8])


def test_resistance_of_a_resistor_with_offset():
    r = 8.2e3
    v_low, v_high = -0.005, 0.005
    offset = np.array([3e-9, -1e-9])
    i_low, i_high = v_low / r + offset, v_high / r + offset
    assert np.allclose(measure.resistance(v_low, i_low, v_high, i_high), r, rtol=1e-9)
    assert np.allclose(measure.resistance(v_high, i_high, v_low, i_low), r, rtol=1e-9)


def test_resistance_rejects_reversed_current():
    with pytest.raises(SimulationError):
        measure.resistance(-0.005, 1e-6, 0.005, -1e-6)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def test_edge_timing_of_known_ramps():
    time = np.linspace(0, 2e-9, 2001)
    supply = 1.2
    v_in = ramp(time, 0.2e-9, 0.1e-9, supply, 0.0)
    v_out = ramp(time, 0.3e-9, 0.2e-9, 0.0, supply)
    tpd, edge = measure.edge_timing(time, v_in, v_out, supply, True)
    assert tpd == pytest.approx(0.15e-9, rel=1e-3)
    assert edge == pytest.approx(0.16e-9, rel=1e-3)


def test_edge_timing_of_falling_output():
    time = np.linspace(0, 2e-9, 2001)
    v_in = ramp(time, 0.5e-9, 0.1e-9, 0.0, 1.0)
    v_out = ramp(time, 0.8e-9, 0.5e-9, 1.0, 0.0)
    tpd, edge = measure.edge_timing(time, v_in, v_out, 1.0, False)
    assert tpd == pytest.approx(0.5e-9, rel=1e-3)
    assert edge == pytest.approx(0.4e-9, rel=1e-3)


def test_missing_edge_raises():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(SimulationError):
        measure.crossing(time, np.zeros_like(time), 0.5, True)
    with pytest.raises(SimulationError):
        measure.edge_timing(time, np.zeros_like(time), ramp(time, 0.2e-9, 0.1e-9, 0, 1), 1.0, True)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "sweep.dat"
    write_wrdata(path, ["ia", "ib"], [[0.0, 0.1, 0.2], [1.0, 2.0, 3.0], [-1.0, -2.0, -3.5]])
    data = read_wrdata(path, ["ia", "ib"], min_rows=3)
    assert np.allclose(data["scale"], [0.0, 0.1, 0.2])
    assert np.allclose(data["ib"], [-1.0, -2.0, -3.5])


@pytest.mark.parametrize("text", [
    "",
    "v-sweep ia ib\n",
    "v-sweep ia ib\n0 1 2\n0.1 1 nan\n",
    "v-sweep ia ib\n0 1 2\n0.1 1\n",
    "v-sweep ia ib\n0 1 2\n0.1 1 2.0e-9x\n",
    "v-sweep ia\n0 1\n0.1 2\n",
    "v-sweep ib ia\n0 1 2\n0.1 1 2\n",
])
def test_read_wrdata_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path, ["ia", "ib"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.dat", ["ia"])


def test_read_wrdata_rejects_short_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    write_wrdata(path, ["ia"], [[0.0, 0.1], [1.0, 2.0]])
    with pytest.raises(SimulationError):
        read_wrdata(path, ["ia"], min_rows=49)


@pytest.mark.parametrize("log, code", [
    ("Circuit: x\nError: unknown subckt: xm1 d g 0 0 sg13_lv_nmos\n", 0),
    ("Circuit: x\nwrdata: no such vector id0c\n", 0),
    ("Circuit: x\ntran: timestep too small\n", 0),
    ("Circuit: x\n", 1),
])
def test_check_log_rejects_failed_runs(log, code):
    with pytest.raises(SimulationError):
        check_log(log, code)


def test_check_log_accepts_model_warnings():
    check_log("Warning: Model issue on line 233 :\nUnknown model type pspnqs103va - ignored\n", 0)


# ----------------------------------------------------------------------------
# Tables from synthetic sweeps
# ----------------------------------------------------------------------------

def synthetic_gmid(lengths, vds, gds_per_amp):
    vgs = np.arange(0.0, 0.3 + 1e-9, gmid.FINE_STEP)
    data = {"scale": vgs}
    for k, _ in enumerate(lengths):
        current = 1e-9 * (k + 1) * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))
        data[f"id{k}c"] = current
        data[f"id{k}l"] = current * (1 - gds_per_amp * gmid.VDS_OFFSET)
        data[f"id{k}h"] = current * (1 + gds_per_amp * gmid.VDS_OFFSET)
        data[f"cgg{k}"] = np.full_like(vgs, 1e-15)
        data[f"cgsol{k}"] = np.full_like(vgs, 0.5e-15)
        data[f"cgdol{k}"] = np.full_like(vgs, 0.5e-15)
        data[f"vth{k}"] = np.full_like(vgs, -0.4)
        data[f"vdss{k}"] = np.full_like(vgs, 0.1)
    return data


def test_gmid_table_figures():
    lengths = [0.5, 2.0]
    rows = gmid.tabulate(synthetic_gmid(lengths, 0.6, 0.5), lengths, 0.6)
    # Rows under ten times the zero-bias current are left out (VGS < 77 mV).
    assert len(rows) == 2 * 9
    assert rows[0][1] == pytest.approx(0.1)
    gm_id = 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    for length, vgs, id_per_um, ratio, gain, ft_ghz, vth, vdsat in rows:
        assert ratio == pytest.approx(gm_id, rel=0.01)
        assert gain == pytest.approx(gm_id / 0.5, rel=0.01)
        assert vth == pytest.approx(0.4)
    first = rows[0]
    assert first[2] == pytest.approx(1e-9 * np.exp(0.1 / (SLOPE_FACTOR * THERMAL_VOLTAGE))
                                     / gmid.WIDTH_UM * 1e6, rel=1e-6)
    assert first[5] == pytest.approx(gm_id * first[2] * gmid.WIDTH_UM * 1e-6
                                     / (2 * np.pi * 2e-15) / 1e9, rel=0.01)


@pytest.mark.parametrize("scale", [-1.0, 0.8, 1.3])
def test_gmid_table_rejects_a_glitch(scale):
    lengths = [0.5]
    data = synthetic_gmid(lengths, 0.6, 0.5)
    data["id0c"][40] *= scale
    with pytest.raises(SimulationError):
        gmid.tabulate(data, lengths, 0.6)


def test_gmid_table_reads_a_downward_sweep():
    lengths = [0.5]
    data = synthetic_gmid(lengths, 0.6, 0.5)
    downward = {key: value[::-1] for key, value in data.items()}
    assert gmid.tabulate(downward, lengths, 0.6) == gmid.tabulate(data, lengths, 0.6)


def test_ron_table_and_choice():
    sizes = [(0.13, 1, 2), (0.5, 2, 4)]
    vin = np.array([0.45, 0.6, 0.8])
    data = {"scale": vin}
    for k, r in enumerate([20e3, 8e3]):
        data[f"i{k}p"] = np.full_like(vin, ron.PROBE / r + 1e-9)
        data[f"i{k}m"] = np.full_like(vin, -ron.PROBE / r + 1e-9)
    rows = ron.tabulate(data, CORNERS[0], sizes)
    worst = ron.worst_by_size(rows)
    assert worst[(0.13, 1, 2)] == pytest.approx(20.0)
    assert worst[(0.5, 2, 4)] == pytest.approx(8.0)
    assert ron.recommend(worst) == (0.5, 2, 4)


def test_ron_choice_takes_the_worst_corner_in_either_order():
    rows = [("tt", 0.5, 1, 2, 0.6, 9.0), ("ss_cold", 0.5, 1, 2, 0.6, 14.0),
            ("tt", 0.5, 2, 4, 0.6, 5.0), ("ss_cold", 0.5, 2, 4, 0.6, 7.0)]
    for ordered in (rows, rows[::-1]):
        worst = ron.worst_by_size(ordered)
        assert worst[(0.5, 1, 2)] == 14.0
        assert ron.recommend(worst) == (0.5, 2, 4)
    assert ron.recommend({(0.5, 1, 2): 30.0}) is None


def test_ron_deck_puts_the_pmos_well_on_the_input():
    deck, names = ron.build_deck(CORNERS[0], [(0.5, 2, 2)])
    pmos = [line.split() for line in deck.splitlines() if line.startswith("xp")]
    assert len(pmos) == 2 and len(names) == 2
    for device in pmos:
        drain, gate, source, body = device[1:5]
        assert (drain, gate, body) == ("in", "0", "in")
        assert source.startswith("b0")


def test_ron_worst_by_corner_in_either_order():
    rows = [("hot", 0.5, 2, 2, 0.45, 1.4), ("hot", 0.5, 2, 2, 0.8, 2.5),
            ("cold", 0.5, 2, 2, 0.65, 9.1), ("cold", 0.5, 2, 2, 0.8, 3.7),
            ("cold", 0.13, 2, 2, 0.525, 22.4)]
    for ordered in (rows, rows[::-1]):
        worst = ron.worst_by_corner(ordered, (0.5, 2, 2))
        assert worst == {"hot": (0.8, 2.5), "cold": (0.65, 9.1)}
    with pytest.raises(SimulationError):
        ron.worst_by_corner(rows, (0.5, 4, 4))


def test_ron_corners_come_from_a_configuration(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "fast_hot_low"\nprocess = "ff"\nvdd = 3.0\ntemp = 85\n'
                    'res = "bcs"\ncap = "bcs"\nparams = { vddd = 1.08 }\n\n'
                    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
                    'params = { vddd = 1.2 }\n')
    fast, typical = ron.corners_from_config(path)
    assert (fast.name, fast.mos, fast.res, fast.cap, fast.temp, fast.vddd, fast.vdd) == \
        ("fast_hot_low", "ff", "bcs", "bcs", 85, 1.08, 3.0)
    assert (typical.res, typical.cap, typical.vddd) == ("typ", "typ", 1.2)
    assert "mos_ff" in ron.build_deck(fast, [(0.5, 2, 2)])[0]


@pytest.mark.parametrize("text", ["", '[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\n',
                                  "[[corner]\nname = 1\n"])
def test_ron_corners_reject_a_bad_configuration(tmp_path, text):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises((SimulationError, ValueError)):
        ron.corners_from_config(path)


def test_delay_table_from_synthetic_waveforms():
    corner = CORNERS[0]
    fall_at = 4.2
    time = np.linspace(0, 8.4e-9, 8401)
    v_in = (ramp(time, 0.2e-9, 0.05e-9, corner.vddd, 0.0)
            + ramp(time, fall_at * 1e-9, 0.05e-9, 0.0, corner.vddd))
    v_out = (ramp(time, 0.3e-9, 0.1e-9, corner.vddd, 0.0)
             + ramp(time, 4.4e-9, 0.2e-9, 0.0, corner.vddd))
    buffers = [("buf", (0.3, 0.6), (0.6, 1.2))]
    data = {"scale": time, "v(in0_0)": v_in, "v(out0_0)": v_out}
    (row,) = delay.tabulate(data, corner, fall_at, buffers, [10])
    assert row[5] == pytest.approx(275.0, rel=0.01)
    assert row[6] == pytest.approx(125.0, rel=0.01)
    assert row[7] == pytest.approx(160.0, rel=0.01)
    assert row[8] == pytest.approx(80.0, rel=0.01)


def test_csv_says_it_is_generated(tmp_path):
    path = tmp_path / "table.csv"
    write_csv(path, "sizing/gmid.py", ["a", "b"], [(1.0, "x")], [".3g", "s"])
    first = path.read_text().splitlines()[0]
    assert first.startswith("#") and "generated" in first and "sizing/gmid.py" in first
