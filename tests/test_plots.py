# ============================================================================
# test_plots.py  Readers of the datasheet plots and the ripple-phase table
# ============================================================================

import shutil
import sys

import numpy as np
import pytest

import casedeck

sys.path.insert(0, str(casedeck.ROOT / "doc"))
sys.path.insert(0, str(casedeck.ROOT / "benches"))
import plots          # noqa: E402
import ripple_phase   # noqa: E402

CASES = casedeck.ROOT / "tests" / "cases"


def signoff_tree(root, values, logs):
    """A signoff output folder with a values table and run folders {'inl/tt_v1_0.45': log text}."""
    spec = root / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    for folder, text in logs.items():
        (spec / folder).mkdir(parents=True)
        (spec / folder / "run.log").write_text(text)
        shutil.copy(CASES / "plots_cells.spice", spec / folder / "cells.spice")
    return root


def inl_logs(text):
    return {f"inl/{corner}_v1_{v1}": text for corner in plots.CORNERS for v1 in ("0.45", "0.8")}


def residual_logs(analog):
    readings = {"tt": (0, -1), "ss_cold": (0, 0), "ff_hot": (1, 0)}
    return {f"residual/{corner}_sample_{sample}":
            (f"residual_analog_lsb = {analog[corner][sample - 1]}\n" if analog.get(corner) else "")
            + f"residual_lsb = {readings[corner][sample - 1]}\n"
            for corner in plots.CORNERS for sample in (1, 2)}


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

def test_values_are_read_by_row_and_conditions():
    values = plots.read_values(CASES / "plots_values.csv")
    gains = plots.row_values(values, "gain", "counts/mV")
    assert len(gains) == 6 and gains["ss_cold v1=0.8"] == 4.0
    residual = plots.row_values(values, "offset_residual", "LSB")
    assert residual["tt sample 2"] == -1.0 and residual["ff_hot sample 1"] == 1.0
    assert plots.parse_where("tt sample 2") == ("tt", {"sample": "2"})
    assert plots.parse_where("ff_hot fripple=25000000.0 tripple=1.17e-05") == \
        ("ff_hot", {"fripple": "25000000.0", "tripple": "1.17e-05"})


def test_values_fail_when_garbled_missing_or_in_another_unit(tmp_path):
    with pytest.raises(plots.PlotError, match="line 3"):
        plots.read_values(CASES / "plots_values_garbled.csv")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_values(tmp_path / "values.csv")
    values = plots.read_values(CASES / "plots_values.csv")
    with pytest.raises(plots.PlotError, match="no row"):
        plots.row_values(values, "supply", "uA")
    with pytest.raises(plots.PlotError, match="not mV"):
        plots.row_values(values, "gain", "mV")


# ----------------------------------------------------------------------------
# run.log
# ----------------------------------------------------------------------------

def test_printed_vectors_end_at_their_blank_cells_across_pages():
    vectors = plots.read_printed((CASES / "plots_inl.log").read_text(), ["counts", "droops"])
    assert vectors["counts"] == pytest.approx([96.5, 128.5, 160.75, 192.5, 224.5])
    assert vectors["droops"] == pytest.approx([4, 12, 20, 28, 36])


def test_printed_vectors_fail_with_a_gap_or_without_the_table():
    with pytest.raises(plots.PlotError, match="gap"):
        plots.read_printed((CASES / "plots_inl_gap.log").read_text(), ["counts", "droops"])
    with pytest.raises(plots.PlotError, match="no printed table"):
        plots.read_printed((CASES / "plots_inl.log").read_text(), ["counts", "readings"])


def test_logged_figures_keep_their_order():
    figures = plots.read_logged((CASES / "psrr_phase.log").read_text())
    assert figures["trip_edge"][2] == pytest.approx(1.671627e-05)
    assert len(figures["ramp_edge"]) == 6
    assert plots.single(figures, "reading_shift_2_lsb", "case") == -0.0105
    with pytest.raises(plots.PlotError, match="6 times"):
        plots.single(figures, "trip_edge", "case")


def test_netlists_name_extracted_and_schematic_cells(tmp_path):
    shutil.copy(CASES / "plots_cells.spice", tmp_path / "cells.spice")
    assert plots.netlists([tmp_path]) == "gadroop_core extracted; gadroop_bias, gadroop_comp schematic"
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.netlists([tmp_path / "missing"])


# ----------------------------------------------------------------------------
# Data of each plot
# ----------------------------------------------------------------------------

def test_counts_come_with_the_rows_gain(tmp_path):
    root = signoff_tree(tmp_path, (CASES / "plots_values.csv").read_text(), inl_logs((CASES / "plots_inl.log").read_text()))
    series = plots.counts_data(root)
    assert [(entry["corner"], entry["v1"]) for entry in series] == \
        [(corner, v1) for corner in plots.CORNERS for v1 in plots.V1_LEVELS]
    assert series[3]["counts"][2] == pytest.approx(160.75)
    assert series[3]["gain"] == 4.0


def test_counts_fail_on_a_gain_that_the_run_did_not_give(tmp_path):
    values = (CASES / "plots_values.csv").read_text().replace("gain,ff_hot v1=0.8,4.0", "gain,ff_hot v1=0.8,8.0")
    root = signoff_tree(tmp_path, values, inl_logs((CASES / "plots_inl.log").read_text()))
    with pytest.raises(plots.PlotError, match="end-point gain"):
        plots.counts_data(root)


def test_counts_fail_on_a_missing_run_folder(tmp_path):
    logs = inl_logs((CASES / "plots_inl.log").read_text())
    del logs["inl/ss_cold_v1_0.45"]
    root = signoff_tree(tmp_path, (CASES / "plots_values.csv").read_text(), logs)
    with pytest.raises(plots.PlotError, match="ss_cold_v1_0.45: no run.log"):
        plots.counts_data(root)


def test_residual_pairs_each_reading_with_its_unrounded_figure(tmp_path):
    analog = {"tt": (-0.07, -0.93), "ss_cold": (0.02, -0.05), "ff_hot": (0.6, 0.1)}
    root = signoff_tree(tmp_path, (CASES / "plots_values.csv").read_text(), residual_logs(analog))
    series = plots.residual_data(root)
    assert [entry["corner"] for entry in series] == plots.CORNERS
    assert list(series[0]["rounded"]) == [0.0, -1.0]
    assert list(series[2]["analog"]) == [0.6, 0.1]


def test_residual_without_any_unrounded_figure_keeps_the_readings(tmp_path):
    root = signoff_tree(tmp_path, (CASES / "plots_values.csv").read_text(), residual_logs({}))
    series = plots.residual_data(root)
    assert all(entry["analog"] is None for entry in series)
    assert list(series[2]["rounded"]) == [1.0, 0.0]


def test_residual_fails_on_a_hole_or_a_reading_of_another_run(tmp_path):
    analog = {"tt": (-0.07, -0.93), "ss_cold": (0.02, -0.05)}
    root = signoff_tree(tmp_path / "hole", (CASES / "plots_values.csv").read_text(), residual_logs(analog))
    with pytest.raises(plots.PlotError, match="missing from 2 run logs"):
        plots.residual_data(root)

    values = (CASES / "plots_values.csv").read_text().replace("tt sample 2,-1.0", "tt sample 2,1.0")
    root = signoff_tree(tmp_path / "other", values, residual_logs({}))
    with pytest.raises(plots.PlotError, match="differs"):
        plots.residual_data(root)


def test_phase_table_is_read_and_checked():
    table = plots.read_phase_table(CASES / "plots_phase.csv")
    assert table.tolist() == [[11.27, 0.0267], [31.44, -0.0105]]
    with pytest.raises(plots.PlotError, match="outside"):
        plots.read_phase_table(CASES / "plots_phase_outside.csv")


def test_sweep_takes_its_columns_and_units_from_the_header(tmp_path):
    sweep = plots.read_sweep(CASES / "plots_sweep.csv")
    assert list(sweep["supply"]) == [0.8, 0.75, 0.7]
    assert list(sweep["code"]) == [25600, 22500, 19600]
    assert sweep["energy"][1] == 28.3125
    assert (sweep["supply_unit"], sweep["energy_unit"]) == ("V", "fJ")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_sweep(CASES / "plots_sweep_bare.csv")


def test_sweep_is_absent_until_its_files_are_there(tmp_path):
    assert plots.sweep_data(tmp_path) is None
    for corner in ("ff_hot", "tt"):
        shutil.copy(CASES / "plots_sweep.csv", tmp_path / f"sweep_{corner}.csv")
    assert list(plots.sweep_data(tmp_path)) == ["tt", "ff_hot"]


def write_wake_sink(folder, corner, points):
    run = folder / "spec" / "wake_sink" / corner
    run.mkdir(parents=True)
    (run / "wake_sink.txt").write_text("".join(f" {time:.6e}  {current:.6e}\n" for time, current in points))
    return run


def test_wake_sink_is_read_in_us_and_na_by_corner(tmp_path):
    points = [(step * 1e-7, 200e-9 * min(1.0, step / 10)) for step in range(30)]
    write_wake_sink(tmp_path, "ff_hot", points)
    write_wake_sink(tmp_path, "tt_tbypass_3.6e-06", points)
    traces = plots.wake_sink_data(tmp_path)
    assert list(traces) == ["tt", "ff_hot"]
    (time, current), _ = traces["tt"]
    assert time[10] == pytest.approx(1.0) and current[10] == pytest.approx(200.0) and current[5] == pytest.approx(100.0)


def test_wake_sink_fails_garbled_short_or_backwards(tmp_path):
    assert plots.wake_sink_data(tmp_path / "none") is None
    run = write_wake_sink(tmp_path, "tt", [(step * 1e-7, 1e-7) for step in range(30)])
    text = (run / "wake_sink.txt").read_text()
    for broken, match in [(text.replace("e-07", "x", 1), "cannot read"), ("\n".join(text.splitlines()[:5]), "points"),
                          ("\n".join(reversed(text.splitlines())), "does not rise")]:
        (run / "wake_sink.txt").write_text(broken)
        with pytest.raises(plots.PlotError, match=match):
            plots.wake_sink_data(tmp_path)


def test_absent_curves_fail_only_when_named(tmp_path, capsys, monkeypatch):
    arguments = [str(tmp_path / "run"), "--curves", str(tmp_path / "curves"), "--sweep", str(tmp_path / "sweep"),
                 "--out", str(tmp_path), "--run", "case"]
    assert plots.main(arguments + ["--plot", "sweep"]) == 1
    assert plots.main(arguments + ["--plot", "ripple_phase"]) == 1
    assert "sweep.png not made" in capsys.readouterr().out

    assert plots.main(arguments + ["--plot", "wake_sink"]) == 1
    assert "wake_sink.png not made" in capsys.readouterr().out

    monkeypatch.setattr(plots, "plot_counts", lambda *arguments: None)
    monkeypatch.setattr(plots, "plot_residual", lambda *arguments: None)
    assert plots.main(arguments) == 0
    assert "ripple_phase.png not made" in capsys.readouterr().out


def test_a_missing_signoff_folder_fails(tmp_path, capsys):
    arguments = [str(tmp_path / "run"), "--out", str(tmp_path), "--run", "case"]
    assert plots.main(arguments + ["--plot", "counts"]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    assert plots.main(arguments[:3] + ["--plot", "residual"]) == 1
    assert "run: no such folder" in capsys.readouterr().err
    assert not (tmp_path / "counts.png").exists()


# ----------------------------------------------------------------------------
# Ripple-phase table
# ----------------------------------------------------------------------------

def phase_run(folder, deck=None, log=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck if deck is not None else (CASES / "psrr_phase.sp").read_text())
    (folder / "run.log").write_text(log if log is not None else (CASES / "psrr_phase.log").read_text())
    return folder


def test_phase_of_each_measurement_within_the_ripple_period(tmp_path):
    first, second = ripple_phase.run_points(phase_run(tmp_path / "run"))
    assert (first["measurement"], second["measurement"]) == (1, 2)
    assert first["phase_ns"] == pytest.approx(11.27, abs=0.005)
    assert second["phase_ns"] == pytest.approx(31.44, abs=0.005)
    assert first["zero_phase_ns"] == pytest.approx(39.19, abs=0.005)
    assert (first["reading_shift_lsb"], second["reading_shift_lsb"]) == (0.0267, -0.0105)
    assert first["ripple_start_ns"] == pytest.approx(11705.0)


def test_phase_table_is_sorted_by_phase(tmp_path):
    phase_run(tmp_path / "runs" / "late")
    deck = (CASES / "psrr_phase.sp").read_text().replace("tripple=1.1705e-05", "tripple=1.171e-05")
    phase_run(tmp_path / "runs" / "early", deck=deck)
    ripple_phase.write_table(tmp_path / "runs", tmp_path / "table.csv")
    table = plots.read_phase_table(tmp_path / "table.csv")
    assert table[:, 0] == pytest.approx([6.27, 11.27, 26.44, 31.44], abs=0.005)


def test_phase_fails_when_the_ripple_start_was_not_set(tmp_path):
    deck = "\n".join((CASES / "psrr_phase.sp").read_text().splitlines()[:-3])
    with pytest.raises(ripple_phase.PhaseError, match="not a number"):
        ripple_phase.run_points(phase_run(tmp_path / "run", deck=deck))


@pytest.mark.parametrize("change", [("reading_shift_2_lsb = -0.0105\n", ""), ("flags_any = 0", "flags_any = 2"),
                                    ("trip_edge           =  2.976419e-05\n", "")])
def test_phase_fails_on_a_short_or_flagged_log(tmp_path, change):
    log = (CASES / "psrr_phase.log").read_text().replace(*change)
    with pytest.raises(ripple_phase.PhaseError):
        ripple_phase.run_points(phase_run(tmp_path / "run", log=log))


def test_phase_fails_without_run_folders(tmp_path):
    with pytest.raises(ripple_phase.PhaseError, match="no run folders"):
        ripple_phase.write_table(tmp_path, tmp_path / "table.csv")
