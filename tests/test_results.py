"""Tests of galram.results: the README's and the datasheet's tables, copied from signoff's own."""

import os

import pytest

import galram.results
from galram.results import (BEGIN, END, LEAVES_BEGIN, LEAVES_END, SHEET_BEGIN, SHEET_END,
                            ResultsError, created, main, phases, two_core_estimate)

BORN = 1_000_000.0   # every run's log created then (the file system's own creation
                     # time is not read here: not every file system keeps one)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hi | at most 190 | 189.6 | mV | ff_hot, 3sigma of 8 samples | 170.2 | 189.6 | met on the schematic |
| lo | at least 110 | 105 | mV | sf_cold | 105 | 140 | missed on the schematic |
| later | at most 1 |  |  |  |  |  | pending |
"""


@pytest.fixture(autouse=True)
def fixed_creation(monkeypatch):
    monkeypatch.setattr(galram.results, "created", lambda path: BORN)


def setup(tmp_path, values, runs=(("b", "tt", 60.0, 2400),), table=TABLE):
    (tmp_path / "pending").write_text("# open\ngalram:spec:later   the model is not built yet\n"
                                      "model   not built\n")
    (tmp_path / "README.md").write_text(f"# x\n\n{BEGIN}\nold\n{END}\n\nrest\n")
    (tmp_path / "datasheet.md").write_text(f"# d\n\n{SHEET_BEGIN}\nold\n{SHEET_END}\n\nend\n")
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for bench, corner, seconds, peak in runs:
        d = spec / bench / corner
        d.mkdir(parents=True)
        text = "done\n" + (f"peak_memory_mb = {peak}\n" if peak is not None else "")
        (d / "run.log").write_text(text)
        os.utime(d / "run.log", (BORN + seconds, BORN + seconds))
    return ["--pending", str(tmp_path / "pending"), "--readme", str(tmp_path / "README.md"),
            "--datasheet", str(tmp_path / "datasheet.md"), str(tmp_path / "run"),
            "--run", "CI, today", "--check-seconds", "600", "--crowding", "1.25"]


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| `{name}`"))


VALUES = ('hi,"ff_hot, 3sigma of 8 samples",189.6,mV,schematic\n'
          'hi,"tt, 3sigma of 8 samples",170.2,mV,schematic\n'
          'lo,sf_cold,105,mV,schematic\nlo,tt,140,mV,schematic\n')


def test_rows_limits_and_verdicts_are_signoffs_own(tmp_path):
    assert main(setup(tmp_path, VALUES)) == 0
    text = (tmp_path / "README.md").read_text()
    assert row(text, "hi") == ("| `hi` | at most 190 | 170.2 |  | 189.6 |  |  | mV | "
                               "met on the schematic | schematic |")
    # tt, then sf_cold, whatever order signoff wrote them in
    assert row(text, "lo") == ("| `lo` | at least 110 | 140 |  |  | 105 |  | mV | "
                               "missed on the schematic | schematic |")
    assert row(text, "later").endswith("| pending (pending: the model is not built yet) |  |")
    assert "From CI, today." in text
    assert text.endswith("\n\nrest\n") and "\nold\n" not in text


def test_several_figures_at_one_corner_are_all_shown_in_order(tmp_path):
    vals = 'hi,"tt, t_late=0",150,mV,schematic\nhi,"tt, t_late=1",120,mV,schematic\n'
    assert main(setup(tmp_path, vals)) == 0
    assert "| `hi` | at most 190 | 150, 120 |" in (tmp_path / "README.md").read_text()


def test_a_row_run_at_its_own_supply_and_temperature_keeps_its_corner(tmp_path):
    vals = "hi,ss_cold temp=0 vdd=1.35,0,bits,schematic\n"
    assert main(setup(tmp_path, vals)) == 0
    assert "| `hi` | at most 190 |  | 0 |" in (tmp_path / "README.md").read_text()


def test_a_command_bench_is_timed_from_its_command_log(tmp_path):
    setup(tmp_path, VALUES)
    d = tmp_path / "run" / "spec" / "model" / "tt"
    d.mkdir(parents=True)
    (d / "command.log").write_text("access_error_pct = 4.7\n")
    os.utime(d / "command.log", (BORN + 120.0, BORN + 120.0))
    assert main(["--pending", str(tmp_path / "pending"), "--readme", str(tmp_path / "README.md"),
                 "--datasheet", str(tmp_path / "datasheet.md"), str(tmp_path / "run"),
                 "--run", "CI, today", "--check-seconds", "600", "--crowding", "1.25"]) == 0
    assert "| model | 1 | 2.0 | 2.0 | 1.00 | 2.0 | not printed by 1 of 1 runs |" in \
        (tmp_path / "README.md").read_text()


def test_rows_named_by_their_about_text_get_their_names_from_the_configuration(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "hi"\nabout = "highest GNDH"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[spec]]\nname = "lo"\nabout = "lowest GNDH"\n')
    table = TABLE.replace("| hi |", "| highest GNDH |").replace("| lo |", "| lowest GNDH |")
    args = setup(tmp_path, VALUES, table=table) + ["--config", str(tmp_path / "config.toml")]
    assert main(args) == 0
    text = (tmp_path / "README.md").read_text()
    assert row(text, "hi").startswith("| `hi` | at most 190 | 170.2 |")
    assert row(text, "lo").startswith("| `lo` | at least 110 | 140 |")


def test_bench_times_and_peak_memory(tmp_path):
    runs = (("b", "tt", 60.0, 2400), ("b", "ff_hot", 180.0, 2450), ("b", "ss_cold", 120.0, 2300),
            ("c", "tt", 30.0, None))
    assert main(setup(tmp_path, VALUES, runs=runs)) == 0
    text = (tmp_path / "README.md").read_text()
    # median 2 min, longest 3 min, 1.5 times the median, 6 min in all, 2450 MB at most
    assert "| b | 3 | 2.0 | 3.0 | 1.50 | 6.0 | 2450 |" in text
    assert "| c | 1 | 0.5 | 0.5 | 1.00 | 0.5 | not printed by 1 of 1 runs |" in text


@pytest.mark.parametrize("table, message", [
    ("", "no table"),
    ("| Row | Limit | Status |\n|---|---|---|\n| hi | at most 1 | met |\n", "no table"),
    (TABLE.replace("| met on the schematic |", "|"), "cells"),
    (TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n", "no row"),
])
def test_a_garbled_table_fails(tmp_path, capsys, table, message):
    assert main(setup(tmp_path, VALUES, table=table)) == 1
    assert message in capsys.readouterr().err


def test_a_missing_table_fails(tmp_path, capsys):
    args = setup(tmp_path, VALUES)
    (tmp_path / "run" / "spec" / "table.md").unlink()
    assert main(args) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("values, message", [
    ("lo,tt,12x,mV,schematic\n", "is not a number"),
    ("lo,nowhere,12,mV,schematic\n", "no known corner"),
])
def test_a_garbled_value_fails_with_a_clear_error(tmp_path, capsys, values, message):
    assert main(setup(tmp_path, values)) == 1
    assert message in capsys.readouterr().err


def test_a_missing_values_file_fails(tmp_path, capsys):
    args = setup(tmp_path, "")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert main(args) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_readme_without_markers_fails(tmp_path, capsys):
    args = setup(tmp_path, VALUES)
    (tmp_path / "README.md").write_text("# x\n")
    assert main(args) == 1
    assert "marker" in capsys.readouterr().err


def test_a_missing_log_has_no_creation_time(tmp_path):
    with pytest.raises(ResultsError, match="no creation time"):
        created(tmp_path / "missing.log")


def test_the_datasheet_table_comes_from_the_same_run(tmp_path):
    assert main(setup(tmp_path, VALUES)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "From CI, today." in text
    assert row(text, "hi") == ("| `hi` | 189.6 | mV | ff_hot, 3sigma of 8 samples | at most 190 | "
                               "schematic | met on the schematic |")
    assert row(text, "lo") == ("| `lo` | 105 | mV | sf_cold | at least 110 | schematic | "
                               "missed on the schematic |")
    assert row(text, "later") == "| `later` |  |  |  | at most 1 |  | pending (pending) |"
    assert text.startswith("# d\n\n") and text.endswith("\n\nend\n") and "\nold\n" not in text
    assert "From CI, today." in (tmp_path / "README.md").read_text()


@pytest.mark.parametrize("first, second", [((475.2, 819.8), (164.1, 511.1)),
                                            ((164.1, 511.1), (475.2, 819.8))])
def test_a_row_with_no_limit_gives_its_least_over_the_corners(tmp_path, first, second):
    # signoff names one corner's figure for a row with no limit (tt here); the
    # datasheet gives the least mean - 3 sigma and its corner, in either order
    table = TABLE + ("| free | no limit | 475.2 | mV | tt, 3sigma of 30 samples | 164.1 | 819.8 "
                     "| measured on the schematic (stretch) |\n")
    values = VALUES + "".join(f'free,"{corner}, 3sigma of 30 samples",{v},mV,schematic\n'
                              for corner, pair in (("tt", first), ("fs_hot", second))
                              for v in pair)
    assert main(setup(tmp_path, values, table=table)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    corner = "fs_hot" if second[0] < first[0] else "tt"
    assert row(text, "free") == (f"| `free` | 164.1 | mV | {corner}, the least over the corners "
                                 "(3sigma of 30 samples) | no limit | schematic | "
                                 "measured on the schematic (stretch) |")


def test_the_source_is_the_netlist_the_model_or_the_logic(tmp_path):
    (tmp_path / "config.toml").write_text(
        '[[spec]]\nname = "hi"\nfigure = "model.access_error_pct"\n'
        '[[spec]]\nname = "lo"\nfigure = "logic.failures"\n'
        '[[spec]]\nname = "later"\nfigure = "burst.access_ns"\n')
    vals = ('hi,"ff_hot, 3sigma of 8 samples",189.6,mV,schematic\n'
            'lo,sf_cold,105,mV,configured\nlater,tt,1,ns,extracted\n')
    args = setup(tmp_path, vals) + ["--config", str(tmp_path / "config.toml")]
    assert main(args) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| model | met on the schematic |" in row(text, "hi")
    assert "| RTL | missed on the schematic |" in row(text, "lo")
    assert "| extracted | pending (pending) |" in row(text, "later")


def test_a_datasheet_without_markers_fails_and_writes_nothing(tmp_path, capsys):
    args = setup(tmp_path, VALUES)
    (tmp_path / "datasheet.md").write_text("# d\n")
    assert main(args) == 1
    assert "marker" in capsys.readouterr().err
    assert "\nold\n" in (tmp_path / "README.md").read_text()


def test_a_missing_datasheet_fails(tmp_path, capsys):
    args = setup(tmp_path, VALUES)
    (tmp_path / "datasheet.md").unlink()
    assert main(args) == 1
    assert "cannot read" in capsys.readouterr().err


ARRAY_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| leak | at most 4.5 | 4.2674 | uA | ff_hot, 3sigma of 8 samples | 3.7533 | 4.2674 | met |
"""


def leaf_run(tmp_path, name, report):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(ARRAY_TABLE)
    (folder / "report.json").write_text(report)
    return ["--leaf", str(folder)]


def with_markers(tmp_path):
    for doc in ("README.md", "layout.md"):
        path = tmp_path / doc
        text = path.read_text() if path.exists() else "# layout\n"
        path.write_text(text + f"\n{LEAVES_BEGIN}\nold leaves\n{LEAVES_END}\n")
    return ["--layout-doc", str(tmp_path / "layout.md")]


REPORT = ('{"name": "galram_array", "verdict": "PASS", '
          '"figures": {"galram_array.area_um2": 2553.617}, '
          '"checks": {"drc": {"status": "pass"}, "lvs": {"status": "fail"}}}')


def test_the_leaves_block_copies_signoffs_verdict_checks_and_rows(tmp_path):
    args = setup(tmp_path, VALUES) + with_markers(tmp_path)
    args += leaf_run(tmp_path, "array", REPORT)
    args += leaf_run(tmp_path, "sa", REPORT.replace("galram_array", "galram_sa"))
    assert main(args) == 0
    for doc in ("README.md", "layout.md"):
        text = (tmp_path / doc).read_text()
        assert "`signoff run signoff/galram_array.toml` ended in PASS" in text
        assert "old leaves" not in text and "From CI, today." in text
        assert "| drc | pass |" in text and "| lvs | fail |" in text
        assert "| galram_array.area_um2 | 2553.62 |" in text
        assert "| leak | at most 4.5 | 4.2674 |" in text
        assert text.index("#### galram_array") < text.index("#### galram_sa")


@pytest.mark.parametrize("report", ["{}", "not json", '{"verdict": "PASS", "figures": {}, "checks": []}'])
def test_a_garbled_leaf_report_fails_and_writes_nothing(tmp_path, capsys, report):
    args = setup(tmp_path, VALUES) + with_markers(tmp_path)
    args += leaf_run(tmp_path, "array", report)
    assert main(args) == 1
    assert "report.json" in capsys.readouterr().err
    assert "old leaves" in (tmp_path / "README.md").read_text()
    assert "old leaves" in (tmp_path / "layout.md").read_text()


def test_a_bench_run_on_the_extracted_array_says_so(tmp_path):
    (tmp_path / "config.toml").write_text(
        '[[spec]]\nname = "hi"\nfigure = "burst.access_ns"\n'
        '[[spec]]\nname = "lo"\nfigure = "wm.wm_mv"\n')
    args = setup(tmp_path, VALUES, runs=(("burst", "tt_sample_1", 60.0, 2400),
                                         ("wm", "tt_sample_1", 5.0, 300)))
    args += ["--config", str(tmp_path / "config.toml")]
    spec = tmp_path / "run" / "spec"
    (spec / "burst" / "tt_sample_1" / "cells.spice").write_text(
        "* galram_array, extracted by Magic\n.subckt galram_array a\n.ends\n"
        ".subckt galram_rowdec a\n.ends\n.subckt galram_gndh a\n.ends\n"
        ".subckt galram_colio a\n.ends\n")
    (spec / "wm" / "tt_sample_1" / "cells.spice").write_text("* galram_cell\n")
    assert main(args) == 0
    readme = (tmp_path / "README.md").read_text()
    sheet = (tmp_path / "datasheet.md").read_text()
    assert row(readme, "hi").endswith("| met on the schematic | extracted array, schematic rowdec, "
                                      "colio and gndh |")
    assert row(readme, "lo").endswith("| missed on the schematic | schematic |")
    assert ("| extracted array, schematic rowdec, colio and gndh | met on the schematic |"
            in row(sheet, "hi"))


RUSAGE = """Total analysis time (seconds) = 180.5
Transient analysis time = 175.1
Total elapsed time (seconds) = 219.0
"""


def test_a_runs_time_splits_into_parse_operating_point_and_transient():
    parse, op, tran = phases("stuff\n" + RUSAGE)
    assert (round(parse, 1), round(op, 1), round(tran, 1)) == (38.5, 5.4, 175.1)
    assert phases("no rusage here\n") is None
    with pytest.raises(ResultsError, match="out of order"):
        phases(RUSAGE.replace("175.1", "190.0"))


def test_the_bench_table_gives_the_median_runs_split(tmp_path):
    runs = (("b", "tt", 60.0, 2400), ("b", "ss_cold", 120.0, 2300))
    setup(tmp_path, VALUES, runs=runs)
    for corner, text in (("tt", RUSAGE), ("ss_cold", RUSAGE.replace("219.0", "239.0"))):
        log = tmp_path / "run" / "spec" / "b" / corner / "run.log"
        seconds = 60.0 if corner == "tt" else 120.0
        log.write_text(log.read_text() + text)
        os.utime(log, (BORN + seconds, BORN + seconds))
    assert main(setup_args(tmp_path)) == 0
    # medians: parse and expand (38.5, 58.5) -> 48.5, operating point 5.4, transient 175.1
    assert "| b | 2 | 1.5 | 2.0 | 1.33 | 3.0 | 2400 | 48 | 5 | 175 |" in \
        (tmp_path / "README.md").read_text()


def setup_args(tmp_path):
    return ["--pending", str(tmp_path / "pending"), "--readme", str(tmp_path / "README.md"),
            "--datasheet", str(tmp_path / "datasheet.md"), str(tmp_path / "run"),
            "--run", "CI, today", "--check-seconds", "600", "--crowding", "1.25"]


def test_the_two_core_estimate_counts_every_configurations_runs(tmp_path):
    # 8 run-minutes here and 16 in a leaf's folder, 4 of them a fault's rerun: 24 in
    # all; 30 minutes on 8 cores leave 27 alone; 27 + 24 / 2 / 1.5 = 35
    setup(tmp_path, VALUES, runs=(("b", "tt", 480.0, 2400),))
    leaf = tmp_path / "leaf"
    for sub, seconds in (("spec/x/tt", 720.0), ("faults/f/run/spec/x/tt", 240.0)):
        (leaf / sub).mkdir(parents=True)
        (leaf / sub / "run.log").write_text("done\n")
        os.utime(leaf / sub / "run.log", (BORN + seconds, BORN + seconds))
    text = two_core_estimate([tmp_path / "run", leaf], 1800, 8, 1.5)
    assert "24 run-minutes over 2 configurations" in text
    assert "27.0 + 24 / 2 / 1.50 = **35 minutes**" in text
    # the same with the folders in the other order
    assert "**35 minutes**" in two_core_estimate([leaf, tmp_path / "run"], 1800, 8, 1.5)


@pytest.mark.parametrize("seconds, cores, crowding, message", [
    (0, 8, 1.2, "no estimate"), (1800, 1, 1.2, "no estimate"), (1800, 8, 0.5, "no estimate"),
    (60, 8, 1.2, "cannot fit"),
])
def test_an_impossible_two_core_estimate_fails(tmp_path, seconds, cores, crowding, message):
    setup(tmp_path, VALUES, runs=(("b", "tt", 4800.0, 2400),))
    with pytest.raises(ResultsError, match=message):
        two_core_estimate([tmp_path / "run"], seconds, cores, crowding)


def test_a_leaf_schematic_that_the_deck_includes_is_named(tmp_path):
    # the loop bench holds the generator's core itself, beside the extracted array
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "hi"\nfigure = "loop.pm_deg"\n')
    args = setup(tmp_path, VALUES, runs=(("loop", "tt", 60.0, None),))
    args += ["--config", str(tmp_path / "config.toml")]
    run = tmp_path / "run" / "spec" / "loop" / "tt"
    (run / "cells.spice").write_text("* galram_array, extracted by Magic\n"
                                     ".subckt galram_array a\n.ends\n")
    (run / "run.sp").write_text("t\n.subckt galram_gndh_core a\n.ends\n.end\n")
    assert main(args) == 0
    assert row((tmp_path / "README.md").read_text(), "hi").endswith(
        "| extracted array, schematic gndh |")
