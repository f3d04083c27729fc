import re

import pytest

import benchrun
from benchrun import one, with_control
from conftest import REPOSITORY

SPINE = REPOSITORY / "benches" / "puf_spine.sp"
CASES = REPOSITORY / "tests" / "cases"
DRIVER_STUB = CASES / "puf_spine_driver_stub.spice"
SPINEDRV = REPOSITORY / "build" / "extracted" / "jetsam_spinedrv_4.spice"


def netlist(folder, flop, driver=DRIVER_STUB):
    """One file with a jetsam_pufdff_1 and a jetsam_spinedrv_4, as signoff gives the deck."""
    path = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(flop.read_text() + "\n" + driver.read_text())
    return path


def stub(folder):
    return netlist(folder, CASES / "puf_slice_stub.sp")


def extracted(folder):
    for path in (benchrun.EXTRACTED, SPINEDRV):
        assert path.exists(), f"{path} is missing; `make extract` writes it"
    return netlist(folder, benchrun.EXTRACTED, SPINEDRV)


# puf_spine on the stand-in of puf_slice's tests: with a 10 ns ramp S and T part from 9 ns and
# the read is at 30 ns

@pytest.mark.parametrize("side, powerup", [(1, 1), (-1, 0)])
def test_spine_response(tmp_path, side, powerup):
    figures = benchrun.run(SPINE, stub(tmp_path), tmp_path / "run", params={"side_pu": side})
    assert one(figures, "powerup") == powerup


@pytest.mark.parametrize("settle, settled", [("20.99n", True), ("21.01n", False)])
def test_spine_read_either_side(tmp_path, settle, settled):
    figures = benchrun.run(SPINE, stub(tmp_path), tmp_path / "run", params={"settle_pu": settle})
    assert ("powerup" in figures) == settled


@pytest.mark.parametrize("ramp, read_ns", [("10m", 1e7 + 20), ("100u", 1e5 + 20)])
def test_spine_long_ramp_reaches_its_read(tmp_path, ramp, read_ns):
    # parts from VDD at 90% and settles 1 ns before the read
    start_ns = 0.9 * (read_ns - 20)
    params = {"ramp": ramp, "part_pu": f"{start_ns:.10g}n",
              "settle_pu": f"{read_ns - start_ns - 1:.10g}n", "part_ones": "1", "part_zeros": "1"}
    figures = benchrun.run(SPINE, stub(tmp_path), tmp_path / "run", params=params)
    assert one(figures, "powerup") == 1


@pytest.mark.parametrize("tstop, fails", [("29.99n", True), ("30.01n", False)])
def test_spine_stop_either_side_of_read(tmp_path, tstop, fails):
    cells = stub(tmp_path)
    if fails:
        with pytest.raises(benchrun.BenchError):
            benchrun.run(SPINE, cells, tmp_path / "run", params={"tstop": tstop})
    else:
        benchrun.run(SPINE, cells, tmp_path / "run", params={"tstop": tstop})
    log = (tmp_path / "run" / "run.log").read_text()
    assert bool(re.search(r"^powerup = ", log, re.MULTILINE)) == (not fails)


@pytest.mark.parametrize("ramp", ["0", "-10n", "ten"])
def test_spine_ramp_it_cannot_take_fails(tmp_path, ramp):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SPINE, stub(tmp_path), tmp_path / "run", params={"ramp": ramp})
    assert not re.search(r"^powerup\s*=", (tmp_path / "run" / "run.log").read_text(), re.MULTILINE)


def test_spine_without_storage_node_fails(tmp_path):
    cells = netlist(tmp_path, CASES / "puf_slice_stub_no_t.sp")
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SPINE, cells, tmp_path / "run")


def test_spine_without_driver_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "puf_slice_stub.sp").read_text())
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SPINE, cells, tmp_path / "run")


def test_spine_levels_through_the_driver(tmp_path):
    # the extracted buffer with the stand-in flip-flop, typical devices, 1.20 V, 1 us ramp:
    # PUF_B is a little under VDD halfway up and at VDD at the read; CLK and D stay low
    cells = netlist(tmp_path, CASES / "puf_slice_stub.sp", SPINEDRV)
    assert SPINEDRV.exists(), f"{SPINEDRV} is missing; `make extract` writes it"
    deck = with_control(SPINE, CASES / "puf_spine_levels.control", tmp_path)
    figures = benchrun.run(deck, cells, tmp_path / "run", params={"ramp": "1u"})
    assert one(figures, "puf_b_half") == pytest.approx(0.6, abs=0.01)
    assert one(figures, "puf_b_half") < 0.6
    assert one(figures, "puf_b_read") == pytest.approx(1.2, abs=1e-3)
    assert abs(one(figures, "clk_read")) < 1e-6 and abs(one(figures, "d_read")) < 1e-6


def test_spine_slow_ramp_against_fine_steps(tmp_path):
    # seed 1, fast corner, 100 us: the bench's own steps (at most a 200th of the ramp) against a
    # second simulation with at most a 4000th
    cells = extracted(tmp_path)
    fine = SPINE.read_text().replace(".param tmax={max(50p, ramp / 200)}",
                                     ".param tmax={max(50p, ramp / 4000)}")
    assert "ramp / 4000" in fine
    deck = tmp_path / "fine.sp"
    deck.write_text(fine)
    conditions = dict(vdd=1.32, temp=-40, process="ff", seed=1, params={"ramp": "100u"})
    figures = benchrun.run(SPINE, cells, tmp_path / "bench", **conditions)
    reference = benchrun.run(deck, cells, tmp_path / "fine", **conditions)
    assert one(figures, "powerup") == one(reference, "powerup")


@pytest.mark.parametrize("breakpoints", [True, False])
def test_spine_steps_after_a_slow_ramp(tmp_path, breakpoints):
    # 10 ms on the stand-ins: the breakpoint source keeps 40 or more time points in the 20 ns
    # from the end of the ramp to the read (572 here); without it the steps of the ramp run on
    # (4 here)
    text = SPINE.read_text()
    card = "Vbrk brk 0 pulse(0 1 {ramp} 1p 1p 0.5n 1n)\n"
    assert card in text
    source = tmp_path / "deck.sp"
    source.write_text(text if breakpoints else text.replace(card, ""))
    deck = with_control(source, CASES / "puf_spine_steps.control", tmp_path / "deck")
    figures = benchrun.run(deck, stub(tmp_path), tmp_path / "run", params={
        "ramp": "10m", "part_pu": "9e6n", "settle_pu": "1e6n", "part_ones": "1", "part_zeros": "1"})
    assert (one(figures, "points_after_ramp") >= 40) == breakpoints
