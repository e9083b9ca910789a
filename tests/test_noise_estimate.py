# ============================================================================
# test_noise_estimate.py  Reading-noise sums on spectra with known answers
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import casedeck

sys.path.insert(0, str(casedeck.ROOT / "benches"))
import noise_estimate  # noqa: E402

KT = noise_estimate.BOLTZMANN * 300.15


def flat(density, low=1.0, high=1e11, points=221):
    frequencies = np.geomspace(low, high, points)
    return np.column_stack([frequencies, np.full_like(frequencies, density)])


def band(density, corner, low=1.0, high=1e11, points=221):
    """Flat up to the corner, then falling by 200 dB a decade. Its power
    beyond the corner adds corner / 19 to a white band and corner^3 / 17 to
    one weighted by f^2."""
    frequencies = np.geomspace(low, high, points)
    densities = density * np.minimum(1.0, (corner / frequencies) ** 10)
    return np.column_stack([frequencies, densities])


# ----------------------------------------------------------------------------
# Weighted integrals
# ----------------------------------------------------------------------------

def test_double_sampling_doubles_white_noise():
    # 2 e^2 B for white noise far above 1/interval
    variance = noise_estimate.double_sampled_variance(band(10e-9, 1e9), 1e-6)
    assert variance == pytest.approx(2 * (10e-9) ** 2 * 1e9 * (1 + 1 / 19), rel=0.01)


def test_double_sampling_cancels_slow_noise():
    # (2 pi tau)^2 e^2 F^3 / 3 for noise far below 1/interval
    corner, interval, density = 1e3, 1e-6, 1e-6
    expected = (2 * math.pi * interval) ** 2 * density ** 2 * corner ** 3 * (1 / 3 + 1 / 17)
    variance = noise_estimate.double_sampled_variance(band(density, corner), interval)
    assert variance == pytest.approx(expected, rel=0.01)


def test_ramps_add_white_current_noise():
    # S T / 2 / C^2 for each ramp, the two ramps apart
    density, capacitance, measure, zero = 0.25e-12, 8e-12, 1.5e-6, 0.6e-6
    expected = density ** 2 * (measure + zero) / 2 / capacitance ** 2
    variance = noise_estimate.ramp_variance(flat(density), capacitance, measure, zero, 1.6e-6)
    assert variance == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("measure, zero", [(1.5e-6, 0.6e-6), (0.6e-6, 1.5e-6)])
def test_ramps_cancel_slow_current_noise_to_their_difference(measure, zero):
    # a slow current error moves a reading by its share of the longer ramp
    density, corner, capacitance = 1e-12, 1e3, 8e-12
    expected = density ** 2 * corner * (1 + 1 / 19) * (measure - zero) ** 2 / capacitance ** 2
    variance = noise_estimate.ramp_variance(band(density, corner), capacitance, measure, zero, 1.6e-6)
    assert variance == pytest.approx(expected, rel=0.01)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

FIGURES = {"c_a_pf": 8.0, "c_b_pf": 8.0, "i_sink_na": 200.0, "comp_gain": 1e4}
GAP = 2.3e-6


def test_sampled_noise_is_kt_over_c_of_four_samples():
    quiet = {"comp": flat(1e-30), "sink": flat(1e-30)}
    result = noise_estimate.estimate(FIGURES, quiet, 27.0, GAP)
    assert result["ktc_uv"] == pytest.approx(1e6 * math.sqrt(4 * KT / 8e-12), rel=1e-3)
    # 200 nA on 8 pF is 0.25 mV a count
    assert result["noise_lsb"] == pytest.approx(result["total_uv"] / 250.0, rel=1e-3)


def test_comparator_noise_is_referred_to_its_input_by_the_gain():
    quiet = {"comp": band(1e-3, 1e6), "sink": flat(1e-30)}
    low = noise_estimate.estimate(FIGURES, quiet, 27.0, GAP)
    high = noise_estimate.estimate(dict(FIGURES, comp_gain=2e4), quiet, 27.0, GAP)
    assert low["comp_uv"] == pytest.approx(2 * high["comp_uv"], rel=1e-3)


def test_slow_comparator_noise_grows_with_the_gap():
    # far below 1/interval the double-sampled variance goes as interval^2
    quiet = {"comp": band(1e-3, 1e3), "sink": flat(1e-30)}
    zero = 16e-3 / (200e-9 / 8e-12)
    short = noise_estimate.estimate(FIGURES, quiet, 27.0, 1.0e-6)
    long = noise_estimate.estimate(FIGURES, quiet, 27.0, 2.0e-6)
    ratio = (2.0e-6 + zero) / (1.0e-6 + zero)
    assert long["comp_uv"] / short["comp_uv"] == pytest.approx(ratio, rel=1e-2)
    assert long["interval_cycles"] == pytest.approx((2.0e-6 + zero) / 10e-9)


# ----------------------------------------------------------------------------
# Interval between the crossings
# ----------------------------------------------------------------------------

def sequencer_text(retrack=127, pedestal=63):
    return (f"    localparam logic [11:0] RETRACK_LAST  = 12'd{retrack};\n"
            f"    localparam logic [11:0] PEDESTAL_LAST = 12'd{pedestal};\n")


def test_cycles_add_dead_retrack_hold_and_pedestal():
    assert noise_estimate.sequence_cycles(sequencer_text()) == 1 + 128 + 3 + 64
    assert noise_estimate.sequence_cycles(sequencer_text(retrack=63, pedestal=127)) == 1 + 64 + 3 + 128


def test_cycles_of_the_sequencer_in_the_tree():
    text = (casedeck.ROOT / "rtl" / "gadroop_seq.sv").read_text()
    assert noise_estimate.sequence_cycles(text) == 196


@pytest.mark.parametrize("text", ["", sequencer_text().splitlines()[0], "localparam logic [11:0] PEDESTAL_LAST = 63;"])
def test_sequencer_without_its_lengths_fails(text):
    with pytest.raises(ValueError):
        noise_estimate.sequence_cycles(text)


def test_gap_is_the_delay_and_the_cycles_after_it():
    assert noise_estimate.crossing_gap(196, 300e-9) == pytest.approx(300e-9 + 198.5 * 10e-9)
    assert noise_estimate.crossing_gap(196, 100e-9) < noise_estimate.crossing_gap(196, 300e-9)


@pytest.mark.parametrize("delay", [-50e-9, 0.0, 5e-6, float("nan")])
def test_delay_out_of_range_fails(delay):
    with pytest.raises(ValueError):
        noise_estimate.crossing_gap(196, delay)


# ----------------------------------------------------------------------------
# Every device makes noise
# ----------------------------------------------------------------------------

NETLIST = """\
.subckt gadroop_comp vdda vddd vss inp inn icomp out
XM1 n1 inp tail tail sg13_hv_pmos w=32u l=0.75u
XRB pb icomp vdda rppd w=0.5u l=270u b=0
XCt tail vss cap_cmim w=20u l=20u
.ends gadroop_comp
.subckt gadroop_bias vdda vss iref iramp icomp vped
XMn1 nmid ngate vss vss sg13_hv_nmos w=4u l=2u
.ends gadroop_bias
.subckt gadroop_ramp vddd vss out iramp ramp
XMSa tail gate vss vss sg13_lv_nmos w=2u l=5u
XMBD gate bypass_n gate vss sg13_lv_nmos w=0.15u l=0.13u
.ends gadroop_ramp
"""


def listings(mos=1e-3, resistor=1e-4):
    comp = "\n".join([
        f"onoise_total_n.xcomp2.xm1.nsg13_hv_pmos_idid = {mos:e}",
        f"onoise_total_n.xcomp2.xrb.nr1_body thermal noise = {resistor:e}",
        "onoise_total_n.xbias2.xmn1.nsg13_hv_nmos_idid = 2e-4",
    ])
    return {"comp_devices.txt": comp, "sink_devices.txt": "onoise_total_n.xramp3.xmsa.nsg13_lv_nmos_idid = 1e-7"}


def test_every_device_makes_noise():
    assert noise_estimate.silent_devices(listings(), NETLIST) == []


@pytest.mark.parametrize("mos, resistor, silent", [(0.0, 1e-4, ["xcomp2.xm1"]), (1e-3, 0.0, ["xcomp2.xrb"])])
def test_a_device_without_thermal_noise_is_named(mos, resistor, silent):
    assert noise_estimate.silent_devices(listings(mos, resistor), NETLIST) == silent


def test_a_device_missing_from_the_listing_is_named():
    text = listings()
    text["comp_devices.txt"] = text["comp_devices.txt"].replace("xrb", "xrz")
    assert noise_estimate.silent_devices(text, NETLIST) == ["xcomp2.xrb"]


def test_a_dummy_with_its_drain_apart_is_named():
    netlist = NETLIST.replace("XMBD gate bypass_n gate", "XMBD gate bypass_n tail")
    assert noise_estimate.silent_devices(listings(), netlist) == ["xramp3.xmbd"]


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        noise_estimate.silent_devices(listings(), NETLIST.replace("gadroop_ramp", "gadroop_other"))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "comp_spectrum.txt"
    path.write_text("\n".join(f"{f:e} {1e-9:e}" for f in np.geomspace(1, 1e9, 30)) + "\n1e10 nan oops\n")
    with pytest.raises(ValueError):
        noise_estimate.read_spectrum(path)


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "comp_spectrum.txt"
    path.write_text("1 1e-9\n10 1e-9\n")
    with pytest.raises(ValueError):
        noise_estimate.read_spectrum(path)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        noise_estimate.read_figures("c_a_pf = 8.1\ni_sink_na = 200\n", ["c_a_pf", "c_b_pf", "i_sink_na"])


def test_missing_delay_fails():
    with pytest.raises(ValueError):
        noise_estimate.read_figures("c_a_pf = 8.1\nc_b_pf = 8.1\ni_sink_na = 200\ncomp_gain = 3e4\n",
                                    ["c_a_pf", "c_b_pf", "i_sink_na", "comp_gain", "comp_delay_ns"])


def test_run_without_its_files_fails(tmp_path):
    script = casedeck.ROOT / "benches" / "noise_estimate.py"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "noise_lsb" not in done.stdout
