"""Tests of galram.plots: run folders, signoff's values, the sweeps' tables, the plots."""

from pathlib import Path

import numpy as np
import pytest

from galram import plots
from galram.cycles import load_ops
from galram.wave import MeasurementError

CONFIG = Path("signoff/galram.toml")

VALUES = ("row,where,value,unit,netlist\n"
          'read_snm,"tt, 3sigma of 30 samples",299.1,mV,schematic\n'
          'read_snm,"sf_cold, 3sigma of 30 samples",172.9,mV,schematic\n'
          'read_snm,"fs_hot, 3sigma of 30 samples",272.7,mV,schematic\n'
          'access_time,"tt, 3sigma of 8 samples",2.6,ns,schematic\n'
          'access_time,"tt, 3sigma of 8 samples",2.9,ns,schematic\n')


def folders(root: Path, bench: str, names: list[str]) -> Path:
    spec = root / "spec" / bench
    for name in names:
        (spec / name).mkdir(parents=True)
    return spec


def test_a_corner_gives_its_nominal_run_then_its_samples_in_number_order(tmp_path):
    spec = folders(tmp_path, "burst", ["tt_sample_10", "tt_sample_2", "tt", "ss_cold",
                                       "tt_t_late_ad_4e-10", "ss_cold_sample_1"])
    runs = plots.corner_runs(spec, "tt")
    assert [r.folder.name for r in runs] == ["tt", "tt_sample_2", "tt_sample_10"]
    assert [r.sample for r in runs] == [None, 2, 10]
    assert runs[1].label == "tt sample 2"
    assert [r.folder.name for r in plots.corner_runs(spec, "ss_cold")] == ["ss_cold",
                                                                          "ss_cold_sample_1"]


def test_a_corner_without_runs_fails(tmp_path):
    spec = folders(tmp_path, "burst", ["ss_cold"])
    with pytest.raises(MeasurementError, match="no run at tt"):
        plots.corner_runs(spec, "tt")


def test_a_bench_is_found_in_the_whole_run_and_else_beside_it(tmp_path):
    run = tmp_path / "galram"
    whole = folders(run, "burst", ["tt"])
    sim = folders(tmp_path / "galram.sim.snm", "snm", ["sf_cold"])
    assert plots.bench_folder(run, "burst") == whole
    assert plots.bench_folder(run, "snm") == sim
    with pytest.raises(MeasurementError, match="wake_settled"):
        plots.bench_folder(run, "wake_settled")


def test_the_read_corner_is_the_smallest_read_snm_in_either_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert plots.read_corner(plots.read_records(path)) == "sf_cold"
    head, *lines = VALUES.splitlines()
    path.write_text("\n".join([head] + lines[::-1]) + "\n")
    assert plots.read_corner(plots.read_records(path)) == "sf_cold"
    path.write_text(VALUES.replace("172.9", "372.9"))
    assert plots.read_corner(plots.read_records(path)) == "fs_hot"


def test_values_keep_signoffs_figures_and_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    records = plots.read_records(path)
    assert [r.value for r in plots.records_of(records, "access_time", "tt")] == [2.6, 2.9]
    assert plots.source_of(records, ["access_time"], "tt") == "schematic"
    # a row at other corners only gives their netlist; no row at all gives none
    assert plots.source_of(records, ["read_snm"], "ff_hot") == "schematic"
    assert plots.source_of(records, ["gndh_low"], "tt") is None


def test_mixed_netlists_for_one_bench_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("2.9,ns,schematic", "2.9,ns,extracted"))
    with pytest.raises(MeasurementError, match="extracted, schematic"):
        plots.source_of(plots.read_records(path), ["access_time"], "tt")


def test_without_a_row_the_source_comes_from_the_netlists(tmp_path):
    spec = folders(tmp_path / "galram.sim.snm", "snm", ["sf_cold"])
    (spec.parent / "values.csv").write_text("row,where,value,unit,netlist\n")
    netlists = spec.parent.parent / "netlists"
    netlists.mkdir()
    (netlists / "galram_cell.schematic.spice").write_text("")
    assert plots.bench_source(spec, ["read_snm"], "sf_cold") == "schematic"
    (netlists / "galram_array.extracted.spice").write_text("")
    assert plots.bench_source(spec, ["read_snm"], "sf_cold") == \
        "galram_array extracted, the rest schematic"
    for p in netlists.iterdir():
        p.unlink()
    with pytest.raises(MeasurementError, match="cannot tell schematic from extracted"):
        plots.bench_source(spec, ["read_snm"], "sf_cold")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\nread_snm,tt,12x,mV,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\nread_snm,nowhere,12,mV,schematic\n", "no known corner"),
    ("row,value\nread_snm,12\n", "no header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        plots.read_records(path)


def test_sweep_columns_by_name(tmp_path):
    path = tmp_path / "sweep_leak.txt"
    path.write_text("temp_c leak_schematic_ua leak_model_ua\n-40 0.0001 0.00012\n"
                    "125 3.9 4.05\n")
    cols = plots.read_columns(path, ["temp_c", "leak_model_ua"])
    assert cols["temp_c"].tolist() == [-40.0, 125.0]
    assert cols["leak_model_ua"].tolist() == [0.00012, 4.05]


@pytest.mark.parametrize("text, message", [
    ("temp_c leak_model_ua\n-40 0.1\n125 x\n", "not a number"),
    ("temp_c leak_model_ua\n-40 0.1\n125\n", "fields"),
    ("temp_c\n-40\n125\n", "no header"),
    ("temp_c leak_model_ua\n-40 0.1\n", "at least 2"),
])
def test_garbled_sweeps_fail(tmp_path, text, message):
    path = tmp_path / "sweep_leak.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        plots.read_columns(path, ["temp_c", "leak_model_ua"])


def test_the_ops_files_give_the_standby_exit_and_the_write_then_read():
    wake = load_ops("tests/cases/wake_settled.ops")
    # RS S S S, then N: stby falls with the inputs of cycle 4, half a period before
    # its edge at 12.5 + 4 x 25 ns
    assert plots.stby_fall_ns(wake) == pytest.approx(100.0)
    assert plots.first_access_ns(wake) == pytest.approx(12.5 + 8 * 25)
    burst = load_ops("tests/cases/burst.ops")
    assert plots.write_then_read(burst) == 5
    with pytest.raises(MeasurementError, match="no standby exit"):
        plots.stby_fall_ns(burst)


def test_a_run_figure_comes_from_its_post_log(tmp_path):
    spec = folders(tmp_path, "burst", ["tt"])
    run = plots.corner_runs(spec, "tt")[0]
    (run.folder / "post.log").write_text("access_ns = 2.71865\ngndh_min_mv = 144\n")
    assert plots.printed(run, ["access_ns"]) == {"access_ns": 2.71865}
    (run.folder / "post.log").write_text("gndh_min_mv = 144\n")
    with pytest.raises(MeasurementError, match="no figure 'access_ns'"):
        plots.printed(run, ["access_ns"])


def burst_run(tmp_path: Path) -> Path:
    """A burst folder at tt with one run: gndh at 150 mV with a 10 mV step at 200 ns."""
    run = tmp_path / "galram"
    spec = folders(run, "burst", ["tt"])
    (spec.parent / "values.csv").write_text(VALUES)
    t = np.linspace(0, 440e-9, 881)
    clk = np.where((t > 15e-9) & (((t - 15e-9) % 25e-9) < 12.5e-9), 1.8, 0.0)
    gndh = np.where(t < 200e-9, 0.15, 0.16)
    lines = [" time v(clk) v(xdut.gndh)"]
    lines += [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, clk, gndh)]
    (spec / "tt" / "burst.txt").write_text("\n".join(lines) + "\n")
    return run


def test_the_burst_plot_is_small_and_names_its_run(tmp_path, monkeypatch):
    run = burst_run(tmp_path)
    said = []
    real_save = plots.save
    monkeypatch.setattr(plots, "save", lambda fig, out, footer: said.append(footer)
                        or real_save(fig, out, footer))
    png = plots.plot_gndh_burst(run, "CI, today", CONFIG, Path("tests/cases/burst.ops"),
                                tmp_path / "docs")
    assert png.stat().st_size < 120_000
    assert said == ["CI, today: schematic, burst bench at tt, galram/spec/burst/tt. "
                    "Window 110-190 mV dashed."]


def test_a_missing_waveform_fails_naming_the_file(tmp_path):
    run = burst_run(tmp_path)
    (run / "spec" / "burst" / "tt" / "burst.txt").unlink()
    with pytest.raises(MeasurementError, match=r"tt/burst\.txt: no such file"):
        plots.plot_gndh_burst(run, "CI", CONFIG, Path("tests/cases/burst.ops"), tmp_path)


def test_a_waveform_without_the_timing_nodes_fails_naming_the_column(tmp_path):
    run = burst_run(tmp_path)
    with pytest.raises(MeasurementError, match=r"no column 'v\(xdut.wl15\)'"):
        plots.plot_timing(run, "CI", CONFIG, Path("tests/cases/burst.ops"), tmp_path)


def test_main_tries_every_plot_and_fails_on_a_missing_input(tmp_path, capsys):
    run = burst_run(tmp_path)
    code = plots.main([str(run), "--run", "CI", "--sweeps", str(tmp_path / "none"),
                       "--out", str(tmp_path / "docs")])
    err = capsys.readouterr().err
    assert code == 2
    assert "sweep_wm.txt: no such file" in err and "sweep_leak.txt: no such file" in err
    assert "no runs of the snm bench" in err
    assert (tmp_path / "docs" / "gndh_burst.png").is_file()


def test_a_bench_run_on_the_extracted_array_says_so(tmp_path):
    spec = folders(tmp_path / "galram.sim.burst", "burst", ["tt"])
    (spec.parent / "values.csv").write_text(
        "row,where,value,unit,netlist\naccess_time,tt,2.9,ns,schematic\n")
    (spec / "tt" / "cells.spice").write_text("* galram_rowdec\n")
    assert plots.bench_source(spec, ["access_time"], "tt") == "schematic"
    (spec / "tt" / "cells.spice").write_text(
        "* galram_array, extracted by Magic\n.subckt galram_array a\n.ends\n"
        "* galram_sa, extracted by Magic\n.subckt galram_sa a\n.ends\n"
        ".subckt galram_gndh a\n.ends\n")
    assert plots.bench_source(spec, ["access_time"], "tt") == \
        "extracted array and sa, schematic gndh"
