"""Tests of galram.rail: the pull-down source farthest from the gndh pin."""

import numpy as np
import pytest

from galram.rail import RailError, extremes, farthest_source


def array(resistors, cells):
    lines = [".subckt galram_array wl bl gndh vss"]
    lines += [f"R{k} {a} {b} {ohms}" for k, (a, b, ohms) in enumerate(resistors)]
    lines += [f"X{k} gndh__{node} {gate} q{k} vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"
              for k, (node, gate) in enumerate(cells)]
    return "\n".join(lines + [".ends"]) + "\n"


CHAIN = [("gndh", "gndh__a", 10.0), ("gndh__a", "gndh__b", 20.0), ("gndh__a", "gndh__c", 5.0)]


@pytest.mark.parametrize("cells", [
    [("b", "xr15_xc0_qb"), ("c", "xr3_xc2_q")],
    [("c", "xr3_xc2_q"), ("b", "xr15_xc0_qb")],
])
def test_the_farthest_source_is_found_in_either_order(cells):
    node, ohms, gate = farthest_source(array(CHAIN, cells))
    assert (node, gate) == ("gndh__b", "xr15_xc0_qb")
    assert ohms == pytest.approx(30.0)


def test_parallel_paths_combine():
    # two 20 ohm paths in parallel from the pin, then 5 ohm: 15 ohm
    resistors = [("gndh", "gndh__a", 20.0), ("gndh", "gndh__a", 20.0), ("gndh__a", "gndh__b", 5.0)]
    _, ohms, _ = farthest_source(array(resistors, [("b", "xr1_xc1_q")]))
    assert ohms == pytest.approx(15.0)


def test_a_dummy_or_replica_source_is_not_a_storage_cell():
    cells = [("b", "net_84_1"), ("c", "xr3_xc2_q")]
    assert farthest_source(array(CHAIN, cells))[0] == "gndh__c"


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no galram_array"),
    (array([], [("b", "xr1_xc1_q")]), "no resistors"),
    (array(CHAIN, []), "no storage cell"),
    (array(CHAIN + [("gndh__x", "gndh__y", 1.0)], [("b", "xr1_xc1_q")]), "does not reach"),
    (array([("gndh", "gndh__a", 0.0)], [("a", "xr1_xc1_q")]), "0.0 ohms"),
])
def test_a_garbled_array_fails(text, message):
    with pytest.raises(RailError, match=message):
        farthest_source(text)


def test_extremes_start_at_the_first_access(tmp_path):
    t = np.array([0, 10, 20, 30]) * 1e-9
    data = np.column_stack([t, [0.0, 0.14, 0.16, 0.15], [0.0, 0.13, 0.17, 0.15]])
    path = tmp_path / "rail_far.txt"
    np.savetxt(path, data, header="time a b", comments="")
    assert extremes(path, 10.0) == pytest.approx((140.0, 160.0, 130.0, 170.0))
    with pytest.raises(RailError, match="nothing after"):
        extremes(path, 100.0)
    path.write_text("time a\n0 1\n")
    with pytest.raises(RailError):
        extremes(path, 0.0)
