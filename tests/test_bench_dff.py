import re
from pathlib import Path

import pytest

import benchrun
from benchrun import one, with_control
from conftest import REPOSITORY

SLICE = REPOSITORY / "benches" / "dff_slice.sp"
PUF_SLICE = REPOSITORY / "benches" / "puf_slice.sp"
CDL = REPOSITORY / "cells" / "jetsam_dff_1" / "jetsam_dff_1.cdl"
CASES = REPOSITORY / "tests" / "cases"
STUB = CASES / "dff_slice_stub.sp"
PRINTED = re.compile(r"^\s*(powerup|settle_ns)\s*=", re.MULTILINE)


def cards(deck):
    found = {}
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and not line.startswith(("*", "+")):
            found.setdefault(words[0].lower() + " " + words[1].split("=")[0], line)
    return found


# the power-up of puf_slice.sp

@pytest.mark.parametrize("card", ["vdd vdd", "vss vss", "cq q", "cqn q_n", ".param cload", ".param tmax"])
def test_slice_stimulus_as_puf_slice(card):
    assert cards(SLICE)[card] == cards(PUF_SLICE)[card]


def test_slice_d_as_puf_slice_through_the_read():
    ours, theirs = cards(SLICE)["vd d"], cards(PUF_SLICE)["vd d"]
    assert ours.endswith(")") and theirs.startswith(ours[:-1] + " ")


def test_slice_parameters_as_puf_slice():
    assert ".param ramp=10n d_high=0" in SLICE.read_text()
    assert ".param ramp=10n d_high=0" in PUF_SLICE.read_text()
    for text in (SLICE.read_text(), PUF_SLICE.read_text()):
        assert "if ramp gt 10n\n  option chgtol=1e-19\nend\nrun\n" in text


# dff_slice on a stand-in whose S and T part at set times

def test_slice_figures(tmp_path):
    figures = benchrun.run(SLICE, STUB, tmp_path)
    assert one(figures, "powerup") == 1
    assert one(figures, "settle_ns") == pytest.approx(0.5, abs=0.005)
    assert set(figures) == {"powerup", "settle_ns"}


def test_slice_response_when_s_wins(tmp_path):
    assert one(benchrun.run(SLICE, STUB, tmp_path, params={"side": -1}), "powerup") == 0


@pytest.mark.parametrize("settle, settled", [("20.9n", True), ("21.1n", False)])
def test_slice_read_either_side(tmp_path, settle, settled):
    # from 9 ns to the read at 30 ns
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"settle": settle})
    assert ("powerup" in figures) == settled
    assert one(figures, "settle_ns") == pytest.approx(20.9 if settled else 21.0, abs=0.005)


@pytest.mark.parametrize("plateau, settled", [(0.89, False), (0.91, True)])
def test_slice_settle_level_either_side(tmp_path, plateau, settled):
    # the crossing falls on the end of the ramp, a time point, so the plateau's corner 11 ps
    # later is not interpolated across
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"plateau": plateau, "settle": "1n"})
    assert ("powerup" in figures) == settled
    assert one(figures, "settle_ns") == pytest.approx(1.0 if settled else 21.0, abs=0.005)


def test_slice_unsettled_powerup_is_not_read(tmp_path):
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"settle": "1000n"})
    assert "powerup" not in figures
    assert one(figures, "settle_ns") == pytest.approx(21.0, abs=0.005)


@pytest.mark.parametrize("settle, settle_ns", [("3.95n", 0.0), ("4.05n", 0.05)])
def test_slice_settles_from_ninety_percent(tmp_path, settle, settle_ns):
    # parting from 5 ns, |S - T| reaches 0.9 VDD at 8.95 ns, before VDD reaches 90% (no settle
    # time), or at 9.05 ns, after it
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"part": "5n", "settle": settle})
    assert one(figures, "powerup") == 1
    assert one(figures, "settle_ns") == pytest.approx(settle_ns, abs=0.005)


def test_slice_slow_ramp_settles_from_ninety_percent(tmp_path):
    # 1 us: VDD reaches 90% at 900 ns and |S - T| reaches 0.9 VDD 0.1 ns later
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"ramp": "1u", "part": "600n", "settle": "300.1n"})
    assert one(figures, "powerup") == 1
    assert one(figures, "settle_ns") == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("ramp, read_ns", [("10m", 1e7 + 20), ("100u", 1e5 + 20)])
def test_slice_long_ramp_reaches_its_read(tmp_path, ramp, read_ns):
    start_ns = 0.9 * (read_ns - 20)
    params = {"ramp": ramp, "part": f"{start_ns:.10g}n", "settle": f"{read_ns - start_ns - 1:.10g}n"}
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "powerup") == 1
    assert one(figures, "settle_ns") == pytest.approx(read_ns - start_ns - 1, rel=1e-6)


# a run that ends before the read prints nothing and fails; the stop time is overridden like a
# row parameter

@pytest.mark.parametrize("tstop, printed", [("29.99n", False), ("30.01n", True)])
def test_slice_stop_either_side_of_read(tmp_path, tstop, printed):
    if printed:
        figures = benchrun.run(SLICE, STUB, tmp_path, params={"tstop": tstop})
        assert one(figures, "powerup") == 1
    else:
        with pytest.raises(benchrun.BenchError):
            benchrun.run(SLICE, STUB, tmp_path, params={"tstop": tstop})
        assert not PRINTED.search((tmp_path / "run.log").read_text())


# D follows VDD through the ramp with d_high = 1

@pytest.mark.parametrize("ramp, d_high", [("10n", 0), ("10n", 1), ("1u", 1)])
def test_slice_d_follows_the_supply(tmp_path, ramp, d_high):
    deck = with_control(SLICE, CASES / "dff_slice_d.control", tmp_path)
    figures = benchrun.run(deck, STUB, tmp_path / "run", params={"ramp": ramp, "d_high": d_high})
    assert one(figures, "d_half_ramp") == pytest.approx(0.6 * d_high, abs=1e-3)
    assert one(figures, "d_at_read") == pytest.approx(1.2 * d_high, abs=1e-3)


# garbled parameters and a cell without T

@pytest.mark.parametrize("d_high", ["2", "-1", "0.5", "high"])
def test_slice_d_high_it_cannot_take_fails(tmp_path, d_high):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SLICE, STUB, tmp_path, params={"d_high": d_high})
    assert not PRINTED.search((tmp_path / "run.log").read_text())


@pytest.mark.parametrize("ramp", ["0", "-10n", "ten"])
def test_slice_ramp_it_cannot_take_fails(tmp_path, ramp):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SLICE, STUB, tmp_path, params={"ramp": ramp})
    assert not PRINTED.search((tmp_path / "run.log").read_text())


def test_slice_without_storage_node_fails(tmp_path):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SLICE, CASES / "dff_slice_stub_no_t.sp", tmp_path)


# the schematic of jetsam_dff_1, one mismatch sample

def test_slice_on_the_cdl(tmp_path):
    netlist = tmp_path / "jetsam_dff_1.spice"
    netlist.write_text(benchrun.cdl_subcircuit(CDL))
    figures = benchrun.run(SLICE, netlist, tmp_path / "run", vdd=1.2, seed=1)
    assert one(figures, "powerup") in (0, 1)
    assert 0 <= one(figures, "settle_ns") < 21.0
