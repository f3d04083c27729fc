import re
import subprocess
import sys

import pytest

from conftest import REPOSITORY, assert_same_columns

sys.path.insert(0, str(REPOSITORY))

from char import combinational as comb  # noqa: E402
from char import liberty, spice  # noqa: E402
from char.corners import read_corners  # noqa: E402
from char.netlist import read_subcircuit  # noqa: E402
from char.waveform import ramp_length  # noqa: E402

LIMITS = REPOSITORY / "signoff" / "jetsam.limits.toml"
EXTRACTED = REPOSITORY / "build" / "extracted"


def extracted(name):
    """The kit cell's netlist as `signoff extract` writes it, extracted here where it is missing."""
    path = EXTRACTED / f"{name}.spice"
    if not path.exists():
        result = subprocess.run(["signoff", "extract", "signoff/jetsam.toml", name], cwd=REPOSITORY,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    assert path.exists(), f"signoff extract wrote no {path}"
    return path


@pytest.fixture(scope="module")
def mux_bench(tmp_path_factory):
    path = extracted("sg13g2_mux2_1")
    cell = comb.combinational(read_subcircuit(path, "sg13g2_mux2_1"))
    runner = spice.Runner(tmp_path_factory.mktemp("mux"), 1)
    yield comb.Bench(cell, read_corners(LIMITS)[0], path, runner)
    runner.close_sessions()


# the table's delay against a fresh single-point run by another route (second method)

SLEW, LOAD = 0.0966, 0.0234


def measured_by_hand_deck(folder, corner, netlist, rising):
    """A0 of sg13g2_mux2_1 moves once with A1 and S low, in a batch deck of its own: a 1 ps
    step, ngspice's own tolerances and its .meas in place of the characteriser's crossings."""
    vdd = corner["vdd"]
    ramp = ramp_length(SLEW)
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    edge = "RISE" if rising else "FALL"
    deck = "\n".join([
        "A0 to X of sg13g2_mux2_1, one edge",
        spice.corner_header(corner, netlist).rstrip(),
        f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0", "Va1 a1 0 0", "Vs s 0 0",
        f"Va0 a0 0 pwl(0 {start} 0.5n {start} {0.5 + ramp}n {end})",
        f"Cx x 0 {LOAD}p",
        "Xdut x a0 a1 s vdd vss sg13g2_mux2_1",
        f".meas tran delay TRIG v(a0) VAL={vdd / 2} {edge}=1 TARG v(x) VAL={vdd / 2} {edge}=1",
        ".control", "set num_threads=1", "tran 1p 3n 0 1p", ".endc", ".end", ""])
    (folder / "hand.sp").write_text(deck)
    runner = spice.Runner(folder / "hand", 1)
    result = subprocess.run(["ngspice", "-b", str(folder / "hand.sp")], cwd=runner.work / "w0", env=runner.env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and spice.check_log(result.stdout) is None, result.stdout[-2000:]
    # ngspice reports a .meas of a control-block tran once for the run and once at its end
    values = set(re.findall(r"^delay\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert len(values) == 1, result.stdout[-2000:]
    return float(values.pop()) * 1e9


def test_table_delay_against_a_fresh_single_edge_run(mux_bench, tmp_path):
    i = mux_bench.loads.index(LOAD)
    table = {}
    for edge, state in (("rise", (0, 0, 0)), ("fall", (1, 0, 0))):
        move = (state, comb.toggled(state, 0), 0)
        entry = mux_bench.table_run(move, SLEW)[((state, 0), 0)]
        table[edge] = entry["loads"][i]["delay"]
    fresh = {edge: measured_by_hand_deck(tmp_path, mux_bench.corner, extracted("sg13g2_mux2_1"), edge == "rise")
             for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert abs(table[edge] - fresh[edge]) <= max(0.001, 0.01 * fresh[edge]), (edge, table[edge], fresh[edge])
    # a swapped edge or a factor of 2 would lie outside that band
    assert abs(fresh["rise"] - fresh["fall"]) > 0.006, fresh
    assert 0.1 < fresh["rise"] < 0.3 and 0.1 < fresh["fall"] < 0.3, fresh


def test_leakage_against_an_operating_point(mux_bench, tmp_path):
    corner = mux_bench.corner
    leakage = mux_bench.leakage_run()
    assert len(leakage) == 8
    deck = "\n".join([
        "sg13g2_mux2_1 leakage with A0 high, A1 and S low",
        spice.corner_header(corner, extracted("sg13g2_mux2_1")).rstrip(),
        f"Vvdd vdd 0 {corner['vdd']}", "Vvss vss 0 0", f"Va0 a0 0 {corner['vdd']}", "Va1 a1 0 0", "Vs s 0 0",
        "Xdut x a0 a1 s vdd vss sg13g2_mux2_1",
        ".control", "set num_threads=1", "op", "print -i(vvdd)", ".endc", ".end", ""])
    (tmp_path / "op.sp").write_text(deck)
    runner = spice.Runner(tmp_path / "op", 1)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "op.sp")], cwd=runner.work / "w0", env=runner.env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and spice.check_log(result.stdout) is None, result.stdout[-2000:]
    current = float(re.findall(r"-i\(vvdd\)\s*=\s*(\S+)", result.stdout)[0])
    assert leakage[(1, 0, 0)] == pytest.approx(current * corner["vdd"] * 1e12, rel=0.01)
    # the states differ, so a swapped state would show
    assert abs(leakage[(1, 0, 0)] - leakage[(1, 1, 1)]) > 0.05 * leakage[(1, 0, 0)], leakage


def test_a_table_run_does_not_depend_on_the_runs_before_it(tmp_path):
    path = extracted("sg13g2_mux2_1")
    cell = comb.combinational(read_subcircuit(path, "sg13g2_mux2_1"))
    corner = read_corners(LIMITS)[0]
    move = ((0, 1, 0), (0, 1, 1), 2)
    captured = []
    for folder, before in (("alone", False), ("after", True)):
        runner = spice.Runner(tmp_path / folder, 1)
        bench = comb.Bench(cell, corner, path, runner)
        keep = runner.session_run
        runner.session_run = lambda *a, **k: captured.append(keep(*a, **k)) or captured[-1]
        if before:
            bench.table_run(((1, 0, 0), (1, 0, 1), 2), 2.5074)
            bench.table_run(((0, 0, 1), (0, 1, 1), 1), 0.0186)
        bench.table_run(move, 0.3294)
        runner.close_sessions()
        assert runner.costs["start-up"]["processes"] == 1
    assert_same_columns(captured[0], captured[-1])


def test_small_grid_of_a_buffer_to_liberty(tmp_path):
    path = extracted("sg13g2_buf_4")
    cell = comb.combinational(read_subcircuit(path, "sg13g2_buf_4"))
    runner = spice.Runner(tmp_path / "work", 1)
    bench = comb.Bench(cell, read_corners(LIMITS)[0], path, runner, slews=[0.0966, 0.6408], loads=[0.001, 0.0936])
    result = comb.characterise(bench)
    runner.close_sessions()
    rise = result["arcs"][0][1][("rise", "delay")]
    # a bigger load and a slower input slow the buffer down
    assert rise[0, 1] > rise[0, 0] and rise[1, 0] > rise[0, 0]
    assert 0.001 < result["capacitance"]["A"]["rise"] < 0.01
    assert set(runner.costs) == {"delay", "leakage", "probe", "start-up"}
    text = liberty.library("t", result["corner"], [result], {"sg13g2_buf_4": 14.5152})
    (tmp_path / "t.lib").write_text(text)
    (tmp_path / "read.tcl").write_text(f"read_liberty {tmp_path / 't.lib'}\nexit\n")
    check = subprocess.run(["sta", "-no_splash", "-exit", str(tmp_path / "read.tcl")], capture_output=True,
                           text=True, timeout=60)
    assert check.returncode == 0 and not (check.stdout + check.stderr).strip(), check.stdout + check.stderr
