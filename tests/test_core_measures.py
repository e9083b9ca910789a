# ============================================================================
# test_core_measures.py  Core bench read-out on known signals
# ============================================================================

import pytest

from test_bench_measures import simulate, waveform

RAMP_START = 1.97e-6


def core_nodes(v1, pedestal, slope):
    """Node A lifted by the pedestal and ramped down at slope (V/s) from RAMP_START."""
    top = v1 + pedestal
    bottom = top - 0.1
    end = RAMP_START + 0.1 / slope
    return {"vsense": f"pwl(0 {v1} 4.5u {v1})",
            "bot_a": waveform(1.2, [(1.0e-6, 0.0)]),
            "ramp": waveform(0.0, [(RAMP_START, 1.2)]),
            "va": f"pwl(0 {v1} 1.33u {v1} 1.34u {top} {RAMP_START:.6g} {top} {end:.6g} {bottom})"}


@pytest.mark.parametrize("slope, gain", [(25e3, 4.0), (50e3, 2.0)])
def test_gain_is_counts_per_millivolt(tmp_path, slope, gain):
    figures = simulate("core", core_nodes(0.6, 0.016, slope), 4.5e-6, tmp_path)
    assert figures["gain_cpm"] == pytest.approx(gain, rel=0.01)
    assert figures["slope_mv_us"] == pytest.approx(slope / 1e3, rel=0.01)


@pytest.mark.parametrize("pedestal", [0.016, -0.004])
def test_pedestal_keeps_its_sign(tmp_path, pedestal):
    figures = simulate("core", core_nodes(0.45, pedestal, 25e3), 4.5e-6, tmp_path)
    assert figures["pedestal_mv"] == pytest.approx(1000 * pedestal, abs=0.05)


def test_ramp_that_stops_short_fails(tmp_path):
    nodes = core_nodes(0.6, 0.016, 25e3)
    nodes["va"] = f"pwl(0 0.6 1.33u 0.6 1.34u 0.616 {RAMP_START:.6g} 0.616 3u 0.6)"
    with pytest.raises(RuntimeError):
        simulate("core", nodes, 4.5e-6, tmp_path)


def test_missing_node_fails(tmp_path):
    nodes = core_nodes(0.6, 0.016, 25e3)
    del nodes["ramp"]
    with pytest.raises(RuntimeError):
        simulate("core", nodes, 4.5e-6, tmp_path)
