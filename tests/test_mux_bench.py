"""study/mux/mux_bench.py without ngspice: the input walk, the deck's ports, the level check at
the end of each step, the figures it reads and the largest delay and slew it reports."""

import sys

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study" / "mux"))
import mux_bench  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
VDD = 1.08


@pytest.mark.parametrize("count", [1, 3, 4])
def test_walk_takes_every_edge_once_from_zero(count):
    walk = mux_bench.cube_walk(count)
    assert walk[0] == ((0,) * count, None)
    edges = []
    for (before, _), (after, bit) in zip(walk, walk[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1
        assert before[bit] != after[bit]
        edges.append((before, after))
    assert len(edges) == len(set(edges)) == count * 2 ** count


def test_walk_needs_an_input():
    with pytest.raises(ValueError):
        mux_bench.cube_walk(0)


def scanmux_figures(walk, expected, level_high=VDD, level_low=0.0):
    figures = {}
    for step in range(len(walk)):
        figures[f"level_{step}"] = [level_high if expected[step] else level_low]
        if step and expected[step] != expected[step - 1]:
            figures[f"delay_{step}"] = [200e-12 + step * 1e-12]
            figures[f"slew_{step}"] = [80e-12 - step * 1e-12]
    return figures


@pytest.fixture
def scanmux():
    walk = mux_bench.cube_walk(3)
    ports = ["SI", "PD", "LOAD", "Y", "VDD", "VSS"]
    text, expected = mux_bench.deck("jetsam_scanmux_1", ports, walk, ["Cload y 0 6.7f"], VDD)
    return walk, text, expected


def test_deck_follows_the_function(scanmux):
    walk, text, expected = scanmux
    assert "Xdut si pd load y vdd vss jetsam_scanmux_1" in text
    for (state, _), want in zip(walk, expected):
        si, pd, load = state
        assert want == (pd if load else si)
    # twelve steps change Y, each with a delay and a slew
    assert text.count("meas tran delay_") == text.count("meas tran slew_") == 12


def test_deck_refuses_other_ports():
    walk = mux_bench.cube_walk(3)
    with pytest.raises(mux_bench.BenchFailure, match="ports"):
        mux_bench.deck("jetsam_scanmux_1", ["SI", "PD", "LOAD", "Q", "VDD", "VSS"], walk, [], VDD)


def test_levels_just_inside_pass_and_just_outside_fail(scanmux):
    walk, _, expected = scanmux
    share = mux_bench.LEVEL_SHARE
    inside = scanmux_figures(walk, expected, (1 - share) * VDD + 1e-6, share * VDD - 1e-6)
    assert len(mux_bench.results("jetsam_scanmux_1", walk, expected, inside, VDD)) == 12
    low_high = scanmux_figures(walk, expected, (1 - share) * VDD - 1e-6, 0.0)
    with pytest.raises(mux_bench.BenchFailure, match="expected 1"):
        mux_bench.results("jetsam_scanmux_1", walk, expected, low_high, VDD)
    high_low = scanmux_figures(walk, expected, VDD, share * VDD + 1e-6)
    with pytest.raises(mux_bench.BenchFailure, match="expected 0"):
        mux_bench.results("jetsam_scanmux_1", walk, expected, high_low, VDD)


def test_missing_or_repeated_figure_fails(scanmux):
    walk, _, expected = scanmux
    figures = scanmux_figures(walk, expected)
    step = next(name for name in figures if name.startswith("delay_"))
    missing = dict(figures)
    del missing[step]
    with pytest.raises(mux_bench.BenchFailure, match=step):
        mux_bench.results("jetsam_scanmux_1", walk, expected, missing, VDD)
    repeated = dict(figures)
    repeated[step] = figures[step] * 2
    with pytest.raises(mux_bench.BenchFailure, match="2 times"):
        mux_bench.results("jetsam_scanmux_1", walk, expected, repeated, VDD)


def test_summary_takes_the_largest_in_either_order():
    rows = [("SI", "rise", "rise", 210.0, 70.0, "a"), ("SI", "fall", "rise", 190.0, 90.0, "b"),
            ("SI", "rise", "fall", 150.0, 60.0, "c")]
    for ordered in (rows, rows[::-1]):
        table = mux_bench.summary(ordered)
        assert table[("SI", "rise")] == (210.0, 90.0)
        assert table[("SI", "fall")] == (150.0, 60.0)


def test_netlist_without_the_cell_fails():
    with pytest.raises(mux_bench.BenchFailure, match="no subcircuit jetsam_scanmux_1"):
        mux_bench.subckt_ports(CASES / "mux_bench_other_cell.spice", "jetsam_scanmux_1")
