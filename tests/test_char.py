import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY))

from char import liberty, spice  # noqa: E402
from char.corners import CornerError, read_corners  # noqa: E402
from char.flipflop import Wave, worst  # noqa: E402
from char.netlist import NetlistError, read_subcircuit, spice_number  # noqa: E402
from char.search import SearchError, find_boundary  # noqa: E402
from char.waveform import MeasureError, crossing, delay, ramp_length, slew  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
LIMITS = REPOSITORY / "signoff" / "jetsam.limits.toml"


# threshold crossings, delays and slews

def ramp(t, start, length, low, high):
    return np.clip(low + (high - low) * (t - start) / length, min(low, high), max(low, high))


def test_delay_of_ramps_by_hand():
    # input rises over 1 to 2 ns, so 50% at 1.5 ns; output falls over 3 to 5 ns, so 50% at 4 ns
    time = np.linspace(0, 10, 1001)
    inp = ramp(time, 1.0, 1.0, 0.0, 1.2)
    out = ramp(time, 3.0, 2.0, 1.2, 0.0)
    assert math.isclose(delay(time, inp, out, 1.2, "rise", "fall"), 2.5, abs_tol=1e-9)
    # 80% to 20% of a 2 ns ramp is 1.2 ns
    assert math.isclose(slew(time, out, 1.2, "fall"), 1.2, abs_tol=1e-9)
    assert math.isclose(slew(time, inp, 1.2, "rise"), 0.6, abs_tol=1e-9)


def test_edges_are_not_swapped():
    time = np.linspace(0, 10, 1001)
    rising = ramp(time, 2.0, 1.0, 0.0, 1.2)
    falling = ramp(time, 2.0, 1.0, 1.2, 0.0)
    assert math.isclose(crossing(time, rising, 0.6, "rise"), 2.5, abs_tol=1e-9)
    assert math.isclose(crossing(time, falling, 0.6, "fall"), 2.5, abs_tol=1e-9)
    with pytest.raises(MeasureError, match="no fall"):
        crossing(time, rising, 0.6, "fall")
    with pytest.raises(MeasureError, match="no rise"):
        crossing(time, falling, 0.6, "rise")
    with pytest.raises(MeasureError):
        slew(time, rising, 1.2, "fall")


def test_crossing_window_and_pulse():
    # a pulse up at 1 ns and down at 5 ns: the first fall after 3 ns is at 5 ns
    time = np.linspace(0, 10, 10001)
    pulse = ramp(time, 1.0, 0.2, 0.0, 1.2) - ramp(time, 5.0, 0.2, 0.0, 1.2)
    assert math.isclose(crossing(time, pulse, 0.6, "fall", after=3.0), 5.1, abs_tol=1e-6)
    with pytest.raises(MeasureError):
        crossing(time, pulse, 0.6, "rise", after=2.0)


def test_garbled_waveform():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0], [0.0, float("nan"), 1.2], 0.6, "rise")
    with pytest.raises(MeasureError):
        crossing([0.0], [0.0], 0.6, "rise")
    with pytest.raises(ValueError):
        crossing([0.0, 1.0], [0.0, 1.2], 0.6, "up")


def test_ramp_length_of_kit_slew():
    # 20% to 80% is 0.6 of the full swing
    assert math.isclose(ramp_length(0.0186), 0.031, rel_tol=1e-9)


def test_wave_places_edges_by_midpoint():
    wave = Wave(0)
    wave.edge(1.0, 1, 0.06)
    assert wave.points == [(0.0, 0), (0.95, 0), (1.05, 1)]
    with pytest.raises(MeasureError, match="overlap"):
        wave.edge(1.0, 0, 0.06)


# the boundary search

def boundary_at(value, passing_side="high"):
    calls = []

    def passes(x):
        calls.append(x)
        return x >= value if passing_side == "high" else x <= value
    return passes, calls


@pytest.mark.parametrize("guess", [None, 0.0, 0.3, -0.5])
def test_search_finds_a_known_boundary(guess):
    passes, calls = boundary_at(0.1234)
    found = find_boundary(passes, 2.0, -1.0, 0.002, guess, None if guess is None else 0.04)
    assert 0.1234 <= found <= 0.1234 + 0.002
    assert len(calls) < 25


def test_search_with_the_passing_side_low():
    passes, _ = boundary_at(0.75, passing_side="low")
    found = find_boundary(passes, 0.0, 3.0, 0.001, 0.2, 0.04)
    assert 0.749 <= found <= 0.75


@pytest.mark.parametrize("guess", [None, 0.0])
def test_search_refuses_a_boundary_just_past_the_range(guess):
    # passes everywhere in [-1, 2]: the boundary is at -1.001, just past the failing end
    passes, _ = boundary_at(-1.001)
    with pytest.raises(SearchError, match="outside the search range"):
        find_boundary(passes, 2.0, -1.0, 0.002, guess, 0.04)


def test_search_refuses_a_range_that_never_passes():
    passes, _ = boundary_at(2.001)
    with pytest.raises(SearchError, match="fails even at the passing end"):
        find_boundary(passes, 2.0, -1.0, 0.002, 0.0, 0.04)


@pytest.mark.parametrize("boundary, guess", [(0.1234, 0.13), (0.1234, 0.0), (-0.4, 0.3), (1.99, 0.0)])
def test_lazy_search_finds_the_boundary_of_a_plain_one(boundary, guess):
    passes, _ = boundary_at(boundary)
    plain = find_boundary(passes, 2.0, -1.0, 0.002, guess, 0.01)
    passes, calls = boundary_at(boundary)
    lazy = find_boundary(passes, 2.0, -1.0, 0.002, guess, 0.01, lazy=True)
    assert lazy == plain
    assert boundary <= lazy <= boundary + 0.002
    # the passing end is tried only where the bracket grows to it
    assert (2.0 in calls) == (boundary > guess + 0.01 + 0.02 + 0.04 + 0.08 + 0.16 + 0.32 + 0.64)


def test_lazy_search_that_reaches_a_failing_passing_end_fails():
    passes, calls = boundary_at(2.001)
    with pytest.raises(SearchError, match="fails even at the passing end"):
        find_boundary(passes, 2.0, -1.0, 0.002, 0.0, 0.04, lazy=True)
    assert calls[-1] == 2.0


@pytest.mark.parametrize("guess", [None, 2.5])
def test_lazy_search_without_a_guess_in_range_fails(guess):
    passes, calls = boundary_at(0.0)
    with pytest.raises(SearchError, match="lazy search needs a guess"):
        find_boundary(passes, 2.0, -1.0, 0.002, guess, 0.04, lazy=True)
    assert calls == []


def test_search_bad_arguments():
    passes, _ = boundary_at(0.0)
    with pytest.raises(SearchError):
        find_boundary(passes, 1.0, 1.0, 0.002)
    with pytest.raises(SearchError):
        find_boundary(passes, 1.0, -1.0, 0.0)


# worst picks

def test_worst_in_both_orders():
    assert worst([0.2, 0.1]) == 0.2
    assert worst([0.1, 0.2]) == 0.2
    assert worst([-0.05, -0.02]) == -0.02
    assert worst([-0.02, -0.05]) == -0.02
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, None])


# garbled inputs

def test_netlist_without_the_cell():
    with pytest.raises(NetlistError, match="no subcircuit named jetsam_pufdff_1"):
        read_subcircuit(CASES / "char_no_cell.spice", "jetsam_pufdff_1")


def test_netlist_cut_short():
    with pytest.raises(NetlistError, match="no .ends"):
        read_subcircuit(CASES / "char_cut_short.spice", "jetsam_pufdff_1")


def test_netlist_missing(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_subcircuit(tmp_path / "absent.spice", "jetsam_pufdff_1")


def test_spice_numbers():
    assert spice_number("0.42u") == pytest.approx(0.42e-6)
    assert spice_number("86.99999f") == pytest.approx(86.99999e-15)
    assert spice_number("2.04e-18") == pytest.approx(2.04e-18)
    with pytest.raises(NetlistError):
        spice_number("0.4x2")


def test_log_with_a_failed_measure():
    text = (CASES / "char_failed_measure.log").read_text()
    assert spice.check_log(text) is not None
    assert spice.check_log("Circuit: fine\nNo. of Data Rows : 12\n") is None


def test_corners_of_the_specification():
    names = [corner["name"] for corner in read_corners(LIMITS)]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_corners_of_another_kit_or_incomplete():
    with pytest.raises(CornerError, match="nokit"):
        read_corners(CASES / "char_limits_nokit.toml")
    with pytest.raises(CornerError, match="lacks temp"):
        read_corners(CASES / "char_limits_no_temp.toml")


def test_liberty_refuses_a_blank_or_missing_value():
    out = []
    with pytest.raises(liberty.LibertyError):
        liberty.table_2d(out, 0, "cell_rise", "T", [1, 2], [1, 2], [[1, 2], [3, float("nan")]], "x")
    with pytest.raises(liberty.LibertyError):
        liberty.table_2d(out, 0, "cell_rise", "T", [1, 2], [1, 2], [[1, 2]], "x")
    with pytest.raises((liberty.LibertyError, TypeError, ValueError)):
        liberty.table_1d(out, 0, "rise_power", "T", [1, 2], [0.1, None], "x")


def run_char(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "char", "--work", str(tmp_path / "work"), "--jobs", "1",
                           "--out", str(tmp_path / "lib"), *arguments],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=120)


def test_cli_stops_on_a_netlist_without_the_cell(tmp_path):
    result = run_char(tmp_path, "--cells", "jetsam_pufdff_1",
                      "--netlist", str(CASES / "char_no_cell.spice"), "--lef", str(REPOSITORY / "lef" / "{cell}.lef"))
    assert result.returncode == 1
    assert "no subcircuit named jetsam_pufdff_1" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_deck_that_ngspice_rejects(tmp_path):
    runner = spice.Runner(tmp_path / "work", 1)
    corner = read_corners(LIMITS)[0]
    body = spice.corner_header(corner, CASES / "char_no_cell.spice")
    body += "Vvdd vdd 0 1.2\nXdut a b c d e vdd 0 jetsam_pufdff_1\n"
    with pytest.raises(spice.SpiceError, match="rejected or failed"):
        runner.run(body, ["a"], "10p 1n")


# committed views

def test_committed_model_numbers_follow_the_typical_liberty():
    result = subprocess.run([sys.executable, "-m", "char.specify", "lib/jetsam_typ_1p20V_25C.lib",
                             "cells/jetsam_pufdff_1/jetsam_pufdff_1.v", "--check"],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_committed_liberty_has_every_corner_and_no_puf_b_arc():
    for corner in read_corners(LIMITS):
        text = (REPOSITORY / "lib" / f"jetsam_{corner['name']}.lib").read_text()
        assert text.startswith("/* Generated by char")
        assert f"nom_voltage : {corner['vdd']:g};" in text
        # jetsam_spinedrv_4 has a PUF_B input with an arc, so only the flip-flop's cell is read
        start = text.index("cell (jetsam_pufdff_1)")
        end = text.find("\n  cell (", start + 1)
        flop = text[start:end if end > 0 else len(text)]
        assert 'related_pin : "PUF_B"' not in flop
        assert "pin (PUF_B)" in flop
        assert 'related_pin : "PUF_B"' in text[:start] + text[end:]


def test_session_that_ngspice_rejects(tmp_path):
    runner = spice.Runner(tmp_path / "work", 1)
    corner = read_corners(LIMITS)[0]
    body = spice.corner_header(corner, CASES / "char_no_cell.spice")
    body += "Vvdd vdd 0 1.2\nXdut a b c d e vdd 0 jetsam_pufdff_1\n"
    with pytest.raises(spice.SpiceError):
        with spice.Session(runner, body, ["a"]) as session:
            session.run({}, "10p 1n")
    # the worker's folder goes back to the pool
    assert runner.folders.qsize() == 1


def test_session_alter_of_a_missing_source(tmp_path):
    runner = spice.Runner(tmp_path / "work", 1)
    corner = read_corners(LIMITS)[0]
    body = spice.corner_header(corner, CASES / "char_no_cell.spice")
    body += "Va a 0 pwl(0 0 1n 1.2)\nRa a 0 1k\n"
    with spice.Session(runner, body, ["a"]) as session:
        columns = session.run({"va": "0 0 0.5n 1.2"}, "10p 1n")
        assert columns["a"][-1] == pytest.approx(1.2, abs=1e-6)
        with pytest.raises(spice.SpiceError):
            session.run({"vnothere": "0 0 0.5n 1.2"}, "10p 1n")


# the capture criterion

def test_push_out_just_either_side_of_ten_percent():
    from char.flipflop import pushed_out
    assert not pushed_out(0.5499, 0.5)
    assert pushed_out(0.5501, 0.5)
    with pytest.raises(MeasureError):
        pushed_out(0.5, 0.0)


def judge_bench():
    from char.flipflop import Bench, FlipFlop
    cell = FlipFlop("jetsam_pufdff_1", ["D", "CLK", "PUF_B", "Q", "Q_N", "VDD", "VSS"],
                    {"Q": 1, "Q_N": -1}, {"PUF_B": 1})
    corner = read_corners(LIMITS)[0]
    return Bench(cell, corner, CASES / "char_no_cell.spice", runner=None)


def test_judge_capture_on_synthetic_outputs():
    bench = judge_bench()
    time = np.linspace(0, 6, 6001)
    rising = ramp(time, 2.4, 0.2, 0.0, 1.2)
    run = {"time": time * 1e-9, "q": rising}
    ok, value = bench.judge_capture(run, 2.0, 6.0, 1)
    assert ok and math.isclose(value, 0.5, abs_tol=1e-6)
    # the same output is wrong for a captured 0
    assert bench.judge_capture(run, 2.0, 6.0, 0) == (False, None)
    # a rise that falls back is a glitch, not a capture
    glitch = rising - ramp(time, 3.5, 0.2, 0.0, 1.2) + ramp(time, 4.5, 0.2, 0.0, 1.2)
    assert bench.judge_capture({"time": time * 1e-9, "q": glitch}, 2.0, 6.0, 1) == (False, None)
    # an output still between the rails at the end is no capture
    slow = ramp(time, 2.4, 5.0, 0.0, 1.2)
    assert bench.judge_capture({"time": time * 1e-9, "q": slow}, 2.0, 6.0, 1) == (False, None)


# where the core-seconds go

def test_runs_and_sessions_are_charged_to_their_kind(tmp_path):
    runner = spice.Runner(tmp_path / "work", 1)
    corner = read_corners(LIMITS)[0]
    body = spice.corner_header(corner, CASES / "char_no_cell.spice")
    body += "Va a 0 pwl(0 0 1n 1.2)\nRa a 0 1k\n"
    runner.measuring("delay")
    runner.run(body, ["a"], "10p 1n")
    runner.run(body, ["a"], "10p 1n")
    runner.measuring("setup")
    with spice.Session(runner, body, ["a"]) as session:
        for _ in range(3):
            session.run({"va": "0 0 0.5n 1.2"}, "10p 1n")
    assert runner.costs["delay"]["processes"] == 2 and runner.costs["delay"]["runs"] == 2
    # a session's loading goes to start-up, its transients to the kind that ran them
    assert runner.costs["start-up"]["processes"] == 1 and runner.costs["start-up"]["runs"] == 0
    assert runner.costs["setup"]["processes"] == 0 and runner.costs["setup"]["runs"] == 3
    # each process loads the kit's models, which takes well over a millisecond of CPU
    assert runner.costs["delay"]["core_s"] > 0.001 and runner.costs["start-up"]["core_s"] > 0.001
    assert set(runner.costs) == {"delay", "setup", "start-up"}


def test_unnamed_runs_are_charged_as_other(tmp_path):
    runner = spice.Runner(tmp_path / "work", 1)
    corner = read_corners(LIMITS)[0]
    body = spice.corner_header(corner, CASES / "char_no_cell.spice") + "Ra a 0 1k\nVa a 0 1\n"
    runner.run(body, ["a"], "10p 0.1n")
    assert list(runner.costs) == ["other"]


def test_cost_split_adds_kinds_and_their_start_up():
    from char.__main__ import cost_split
    costs = {"probe": {"core_s": 0.5, "processes": 1, "runs": 1},
             "start-up": {"core_s": 4.0, "processes": 8, "runs": 0},
             "delay": {"core_s": 40.0, "processes": 0, "runs": 98},
             "leakage": {"core_s": 10.0, "processes": 8, "runs": 8}}
    split = cost_split(costs, 12.3)
    assert split["core_s"] == pytest.approx(54.5)
    assert split["kinds"]["delay"]["startup_core_s"] == 0
    assert split["kinds"]["leakage"]["startup_core_s"] == pytest.approx(4.0)
    assert "startup_core_s" not in split["kinds"]["start-up"]
    assert split["wall_s"] == 12.3


@pytest.mark.parametrize("probe", [None, {"core_s": 0.5, "processes": 2, "runs": 2}])
def test_cost_split_without_one_probe_fails(probe):
    from char.__main__ import cost_split
    costs = {"delay": {"core_s": 40.0, "processes": 98, "runs": 98}}
    if probe:
        costs["probe"] = probe
    with pytest.raises(spice.SpiceError, match="probe"):
        cost_split(costs, 1.0)


# the delay window, 1 ns plus 16 ns a pF, scales with (1.2 V / VDD)^2 at every corner, so that the
# slow corner's weaker devices get a longer window and the fast corner's a shorter one
def test_delay_window_follows_load_and_supply():
    from char.flipflop import Bench, FlipFlop
    cell = FlipFlop("jetsam_pufdff_1", ["D", "CLK", "PUF_B", "Q", "Q_N", "VDD", "VSS"],
                    {"Q": 1, "Q_N": -1}, {"PUF_B": 1})
    windows = {}
    for corner in read_corners(LIMITS):
        bench = Bench(cell, corner, CASES / "char_no_cell.spice", runner=None)
        windows[corner["vdd"]] = bench.settle_window(0.0234)
        assert bench.settle_window(0.0234) == pytest.approx((1.0 + 16.0 * 0.0234) * (1.2 / corner["vdd"]) ** 2)
    assert windows[1.08] > windows[1.2] > windows[1.32]
