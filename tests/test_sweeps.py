"""Tests of galram.sweeps: the grid's files and the document."""

import math

import numpy as np
import pytest

from galram.sweeps import point_file, report, schematic_margin
from galram.wave import MeasurementError
from synth import NS, write_wrdata


def test_point_files_are_named_as_ngspice_prints_the_loop_values():
    assert point_file(1.5, 0.11) == "sweep_wm_1.5_0.11.txt"
    assert point_file(1.95, 0.19) == "sweep_wm_1.95_0.19.txt"


def flip_at(path, v_flip, vdd=1.8):
    t = np.linspace(0, 2300 * NS, 4001)
    bl = np.interp(t, [0, 5 * NS, 2290 * NS], [vdd, vdd, vdd - 2.4])
    flipped = bl < v_flip
    write_wrdata(path, {"time": t, "bl": bl, "q": np.where(flipped, 0.0, vdd),
                        "qb": np.where(flipped, vdd, 0.0)})


@pytest.mark.parametrize("v_flip", [0.35, -0.05])
def test_a_point_gives_its_flip_voltage(tmp_path, v_flip):
    flip_at(tmp_path / point_file(1.8, 0.15), v_flip)
    mv, why = schematic_margin(tmp_path, 1.8, 0.15)
    assert why == ""
    assert mv == pytest.approx(1e3 * v_flip, abs=1.0)


def test_a_missing_point_is_reported_not_dropped(tmp_path):
    mv, why = schematic_margin(tmp_path, 1.8, 0.15)
    assert math.isnan(mv) and "no such file" in why


def run_folder(tmp_path, wm_note="-"):
    (tmp_path / "sweep_corner.txt").write_text("tt tt 1.8 27\nVDD=1.8\n")
    (tmp_path / "sweep_wm.txt").write_text(
        "vdd_v gndh_mv wm_schematic_mv wm_model_mv note\n"
        "1.5 110 508.4 509.0 -\n"
        f"1.95 190 788.3 780.3 {wm_note}\n")
    (tmp_path / "sweep_leak.txt").write_text(
        "temp_c leak_schematic_ua leak_model_ua\n-40 0.0002 0.0003\n125 0.8 0.76\n")
    return tmp_path


def test_the_document_holds_every_figure_and_the_worst(tmp_path):
    text = report([run_folder(tmp_path)], "make sweeps")
    assert "| tt | -8.0 | 0.95 to 1.50 | 0 of 2 |" in text
    assert "| 1.95 | 190 | 788.3 | 780.3 | -8.0 |" in text
    assert "| -40 | 0.0002 | 0.0003 | 1.50 |" in text


def test_a_point_without_a_figure_is_listed(tmp_path):
    text = report([run_folder(tmp_path, "the_cell_did_not_flip")], "make sweeps")
    assert "| tt | +0.6 | 0.95 to 1.50 | 1 of 2 |" in text
    assert "- 1.95 V, 190 mV: the cell did not flip" in text


def test_a_run_folder_without_tables_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        report([tmp_path], "make sweeps")
