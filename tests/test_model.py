"""Tests of galram.model (the model bench's arithmetic) and of the model at its pins."""

import math
import subprocess

import numpy as np
import pytest

from galram.model import (Corner, access_error_pct, deck_text, harmonic_mean_current,
                          leakage_fit, leakage_ua, other_supply, parse_figures, replica_ns,
                          run_icarus, run_model, slower_edge, write_margin_fit)
from galram.sweeps import model_points
from galram.wave import MeasurementError
from synth import ROOT, run_tool


def test_figures_are_read_by_name():
    text = "Circuit: x\nc_rbl_ff = 2.512e+01\n  t_in_ns   =  0.4125\nnoise line\n"
    assert parse_figures(text, ["c_rbl_ff", "t_in_ns"], "log") == {
        "c_rbl_ff": pytest.approx(25.12), "t_in_ns": pytest.approx(0.4125)}


@pytest.mark.parametrize("text, message", [
    ("t_in_ns = 0.4\n", "no figure 't_en_ns'"),
    ("t_in_ns = 0.4\nt_en_ns = 0.1\nt_en_ns = 0.2\n", "printed 2 times"),
    ("t_in_ns = 0.4\nt_en_ns = nan\n", "no figure 't_en_ns'"),
    ("t_in_ns = 0.4\nt_en_ns = 1e999\n", "not finite"),
])
def test_missing_repeated_or_garbled_figures_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_figures(text, ["t_in_ns", "t_en_ns"], "log")


def test_a_constant_current_is_its_own_mean():
    v = np.linspace(0, 1.8, 181)
    assert harmonic_mean_current(v, np.full_like(v, 40e-6), 0.85, 1.8) == pytest.approx(40e-6)


def test_a_linear_current_gives_the_log_mean():
    # i = g v: the time from high to low is C ln(high/low) / g
    v = np.linspace(0, 1.8, 1801)
    g = 50e-6
    want = (1.8 - 0.6) * g / math.log(1.8 / 0.6)
    assert harmonic_mean_current(v, g * v, 0.6, 1.8) == pytest.approx(want, rel=1e-4)
    # the arithmetic mean (g 1.2 V) would be 9 % high
    assert harmonic_mean_current(v, g * v, 0.6, 1.8) < 0.95 * g * 1.2


def test_a_sweep_in_falling_order_gives_the_same_mean():
    v = np.linspace(1.8, 0, 181)
    i = 10e-6 + 20e-6 * v
    assert harmonic_mean_current(v, i, 0.9, 1.8) == pytest.approx(
        harmonic_mean_current(v[::-1], i[::-1], 0.9, 1.8))


@pytest.mark.parametrize("low, high, i_sign, message", [
    (0.9, 2.0, 1, "not the swing"),
    (1.2, 1.2, 1, "empty swing"),
    (0.5, 1.8, -1, "not positive"),
])
def test_a_current_that_cannot_be_averaged_fails(low, high, i_sign, message):
    v = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasurementError, match=message):
        harmonic_mean_current(v, i_sign * 40e-6 + 0 * v, low, high)


def test_the_replica_term():
    # 20 fF over 1 V on 4 x 50 uA
    assert replica_ns(20.0, 1.8, 0.8, 4, 50.0) == pytest.approx(0.1)
    assert replica_ns(20.0, 1.8, 0.8, 2, 50.0) == pytest.approx(0.2)


@pytest.mark.parametrize("vdd, other", [(1.5, 1.7), (1.8, 1.6), (1.95, 1.75)])
def test_the_second_supply_stays_in_range(vdd, other):
    assert other_supply(vdd) == pytest.approx(other)


@pytest.mark.parametrize("vdd, vdd_other", [(1.5, 1.7), (1.95, 1.75)])
def test_the_write_margin_plane(vdd, vdd_other):
    # a plane of 300 mV/V in vdd and 900 mV/V in gndh through 400 mV at (vdd, 110 mV)
    def plane(v, g):
        return 400.0 + 300.0 * (v - vdd) + 900.0 * (g - 0.11)
    fit = write_margin_fit(vdd, vdd_other, plane(vdd, 0.11), plane(vdd, 0.19),
                           plane(vdd_other, 0.11))
    assert fit["WM_REF_MV"] == pytest.approx(400.0)
    assert fit["WM_PER_VDD"] == pytest.approx(300.0)
    assert fit["WM_PER_GNDH"] == pytest.approx(900.0)
    with pytest.raises(MeasurementError, match="the same"):
        write_margin_fit(vdd, vdd, 1, 2, 3)


def arrhenius(temps, ref_ua, ea_ev):
    return ref_ua * np.exp(ea_ev / 8.617333e-5 * (1 / 300.15 - 1 / (temps + 273.15)))


def test_leakage_activation_energy_is_recovered():
    temps = np.arange(-40.0, 126.0, 15.0)
    fit = leakage_fit(temps, arrhenius(temps, 0.004, 0.56))
    assert fit["LEAK_REF_UA"] == pytest.approx(0.004, rel=1e-6)
    assert fit["LEAK_EA_EV"] == pytest.approx(0.56, rel=1e-6)
    assert fit["LEAK_FLOOR_UA"] == pytest.approx(0.0, abs=1e-9)
    assert leakage_ua(fit, 125.0) == pytest.approx(float(arrhenius(np.array(125.0), 0.004, 0.56)))


def test_a_leakage_floor_is_kept_apart():
    temps = np.arange(-40.0, 126.0, 15.0)
    leak = 1e-4 + arrhenius(temps, 0.004, 0.56)
    fit = leakage_fit(temps, leak)
    assert fit["LEAK_EA_EV"] == pytest.approx(0.56, rel=0.03)
    assert fit["LEAK_REF_UA"] == pytest.approx(0.004, rel=0.05)
    assert fit["LEAK_FLOOR_UA"] == pytest.approx(1e-4, rel=0.2)
    model = np.array([leakage_ua(fit, t) for t in temps])
    assert np.all(np.abs(model / leak - 1.0) < 0.15)


@pytest.mark.parametrize("leak, message", [
    (np.array([0.1, 0.05, 0.02]), "does not grow"),
    (np.array([0.0, 0.05, 0.2]), "not positive"),
    (np.array([0.01, 0.011, 0.012]), "does not grow"),
])
def test_leakage_that_cannot_be_fitted_fails(leak, message):
    with pytest.raises(MeasurementError, match=message):
        leakage_fit(np.array([-40.0, 27.0, 125.0]), leak)


@pytest.mark.parametrize("rise, fall", [((0.3, 0.2), (0.25, 0.35)), ((0.25, 0.35), (0.3, 0.2))])
def test_the_slower_q_edge_is_taken(rise, fall):
    figures = {"t_sa_rise_ns": rise[0], "t_out_rise_ns": rise[1],
               "t_sa_fall_ns": fall[0], "t_out_fall_ns": fall[1]}
    assert slower_edge(figures) == (0.25, 0.35)


@pytest.mark.parametrize("model, reference, pct", [(3.3, 3.0, 10.0), (2.7, 3.0, 10.0)])
def test_the_error_is_unsigned_in_both_directions(model, reference, pct):
    assert access_error_pct(model, reference) == pytest.approx(pct)
    with pytest.raises(MeasurementError):
        access_error_pct(model, 0.0)


def corner_in(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner(vdd=1.8, temp_c=27.0, t_seq_ns=0.8, header=header, netlist=netlist,
                  run_dir=tmp_path, root=ROOT)


def test_a_deck_gets_the_corner_ahead_of_its_body(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/spice/galram.spice\nr1 a 0 1k\n.end\n")
    text = deck_text(deck, corner_in(tmp_path), {"v_m": 0.85})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1].endswith('header.spice"') and lines[2].endswith('cells.spice"')
    assert lines[3] == ".param v_m=0.85"
    assert lines[4] == "* included from spice/galram.spice"
    assert ".subckt galram pre_n wl_en wen ren a0 a1 a2 a3" in text


def test_root_includes_are_put_in_place(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/benches/seq.inc\n.end\n")
    text = deck_text(deck, corner_in(tmp_path), {})
    assert "$ROOT" not in text
    assert f'simulation="{ROOT}/build/cosim/galram_seq_cosim.so"' in text
    assert "aseq_src [" in text


def test_a_missing_root_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/benches/nothing.inc\n.end\n")
    with pytest.raises(MeasurementError, match="no such file"):
        deck_text(deck, corner_in(tmp_path), {})


def test_a_deck_without_a_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no title\n.end\n")
    with pytest.raises(MeasurementError, match="title"):
        deck_text(deck, corner_in(tmp_path), {})
    with pytest.raises(MeasurementError, match="no such file"):
        deck_text(tmp_path / "missing.sp", corner_in(tmp_path), {})


def test_outside_signoff_the_bench_fails():
    r = run_tool("galram.model", env={"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert r.returncode == 2
    assert "run under signoff" in r.stderr


def test_the_model_times_its_equation(tmp_path):
    params = {"T_SEQ_NS": 1.0, "T_IN_NS": 0.5, "T_EN_NS": 0.3, "T_RWL_NS": 0.2,
              "C_RBL_FF": 20.0, "VDD": 1.8, "V_M": 0.8, "K_REPLICA": 4.0, "I_CELL_UA": 50.0,
              "T_RT_NS": 0.25, "T_SA_NS": 0.15, "T_OUT_NS": 0.35}
    # 1 + 0.5 + 0.3 + 0.2 + 0.1 + 0.25 + 0.15 + 0.35
    assert run_model(corner_in(tmp_path), params) == pytest.approx(2.85, abs=2e-3)
    params["K_REPLICA"] = 2.0
    assert run_model(corner_in(tmp_path), params) == pytest.approx(2.95, abs=2e-3)


def test_the_model_at_its_pins(tmp_path):
    image = tmp_path / "pins.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "tests" / "cases" / "model_pins.sv"),
                    str(ROOT / "model" / "galram_model.sv")], check=True)
    r = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert "model_pins failures = 0" in r.stdout, r.stdout


def test_the_sweep_driver_gives_the_equations(tmp_path):
    corner = corner_in(tmp_path)
    (tmp_path / "sweep_points.txt").write_text("wm 1.5 0.11\nwm 1.95 0.19\nleak -40\nleak 125\n")
    params = {"WM_REF_MV": 400.0, "WM_VDD_REF": 1.8, "WM_GNDH_REF": 0.11, "WM_PER_VDD": 500.0,
              "WM_PER_GNDH": 300.0, "LEAK_FLOOR_UA": 1e-4, "LEAK_REF_UA": 0.004,
              "LEAK_TEMP_REF_C": 27.0, "LEAK_EA_EV": 0.56}
    out = run_icarus(corner, params, "galram_model_sweep")
    wm = model_points(out, "wm")
    assert wm[(1.5, 0.11)] == pytest.approx(400.0 - 150.0, abs=1e-3)
    assert wm[(1.95, 0.19)] == pytest.approx(400.0 + 75.0 + 24.0, abs=1e-3)
    leak = model_points(out, "leak")
    for temp in (-40.0, 125.0):
        assert leak[(temp,)] == pytest.approx(leakage_ua(params, temp), rel=1e-4)


def test_garbled_sweep_lines_fail():
    with pytest.raises(MeasurementError, match="garbled"):
        model_points("wm 1.5 x 300\n", "wm")
    with pytest.raises(MeasurementError, match="numbers"):
        model_points("leak 25\n", "leak")
