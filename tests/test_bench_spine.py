import re

import pytest

import benchrun
from benchrun import one, with_control
from conftest import REPOSITORY

SPINE = REPOSITORY / "benches" / "puf_spine.sp"
CASES = REPOSITORY / "tests" / "cases"
DRIVER_STUB = CASES / "puf_spine_driver_stub.spice"
REGISTER_STUB = CASES / "puf_spine_register_stub.spice"
SPINEDRV = REPOSITORY / "build" / "extracted" / "jetsam_spinedrv_4.spice"
DFF = REPOSITORY / "build" / "extracted" / "jetsam_dff_1.spice"
KIT_CELLS = benchrun.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_cell(name):
    """One subcircuit of the kit's standard-cell netlist."""
    assert KIT_CELLS.exists(), f"{KIT_CELLS} is missing"
    match = re.search(rf"^\.subckt {name} .*?^\.ends", KIT_CELLS.read_text(), re.MULTILINE | re.DOTALL)
    assert match, f"{KIT_CELLS} has no {name}"
    return match.group(0) + "\n"


def netlist(folder, flop, driver=DRIVER_STUB, register=None):
    """One file with a jetsam_pufdff_1, a jetsam_spinedrv_4, an sg13g2_and2_1 and a jetsam_dff_1, as
    signoff gives the deck; the last two are the stand-ins unless register gives them."""
    path = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(flop.read_text() + "\n" + driver.read_text() + "\n"
                    + (register or REGISTER_STUB.read_text()))
    return path


def stub(folder):
    return netlist(folder, CASES / "puf_slice_stub.sp")


def extracted(folder):
    """The extracted cells, with the kit's schematic netlist of sg13g2_and2_1."""
    for path in (benchrun.EXTRACTED, SPINEDRV, DFF):
        assert path.exists(), f"{path} is missing; `make extract` writes it"
    return netlist(folder, benchrun.EXTRACTED, SPINEDRV, kit_cell("sg13g2_and2_1") + DFF.read_text())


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
    cells.write_text((CASES / "puf_slice_stub.sp").read_text() + REGISTER_STUB.read_text())
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SPINE, cells, tmp_path / "run")


def test_spine_without_clock_gate_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    register = REGISTER_STUB.read_text()
    cut = register.index(".subckt jetsam_dff_1")
    cells.write_text((CASES / "puf_slice_stub.sp").read_text() + DRIVER_STUB.read_text() + register[cut:])
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SPINE, cells, tmp_path / "run")


def test_spine_without_baseline_flop_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    register = REGISTER_STUB.read_text()
    cut = register.index(".subckt jetsam_dff_1")
    cells.write_text((CASES / "puf_slice_stub.sp").read_text() + DRIVER_STUB.read_text() + register[:cut])
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SPINE, cells, tmp_path / "run")


def clock_levels(folder, cells, deck=SPINE):
    return benchrun.run(with_control(deck, CASES / "puf_spine_clk.control", folder), cells, folder / "run",
                        params={"ramp": "1u"})


def test_spine_clock_lifts_through_the_and_gate(tmp_path):
    # extracted cells, typical devices, 1.20 V, 1 us ramp, no mismatch: the register's CLK pins
    # lift reg_clk while the and gate's output NMOS is below threshold (to 137 mV in this run),
    # and the gate holds it near VSS by the read; on an ideal 0 V source in its place it stays at
    # VSS
    cells = extracted(tmp_path)
    figures = clock_levels(tmp_path / "and2", cells)
    assert 0.05 < one(figures, "clk_peak") < 0.6
    assert abs(one(figures, "clk_read")) < 2e-3
    ideal = tmp_path / "ideal.sp"
    text = SPINE.read_text()
    card = "Xand clk low low vdd vss sg13g2_and2_1\n"
    assert card in text
    ideal.write_text(text.replace(card, "Vclk clk 0 0\n"))
    figures = clock_levels(tmp_path / "ideal", cells, ideal)
    assert abs(one(figures, "clk_peak")) < 1e-6


def test_spine_grouped_pins_against_separate_cells(tmp_path):
    # second simulation of the same case: the other fifteen clock pins as fifteen instances in
    # place of one of m=7 and one of m=8; the lift of CLK and the slave 10 ns after the ramp agree
    cells = extracted(tmp_path)
    text = SPINE.read_text()
    grouped = ("Xreg d clk puf_b q_reg q_n_reg vdd vss jetsam_pufdff_1 m=7\n"
               "Xtwin d clk q_twin q_n_twin vdd vss jetsam_dff_1 m=8\n")
    assert grouped in text
    separate = "".join(f"Xreg{i} d clk puf_b q_reg{i} q_n_reg{i} vdd vss jetsam_pufdff_1\n" for i in range(7))
    separate += "".join(f"Xtwin{i} d clk q_twin{i} q_n_twin{i} vdd vss jetsam_dff_1\n" for i in range(8))
    deck = tmp_path / "separate.sp"
    deck.write_text(text.replace(grouped, separate))
    figures = clock_levels(tmp_path / "grouped", cells)
    reference = clock_levels(tmp_path / "separate", cells, deck)
    assert one(figures, "clk_peak") == pytest.approx(one(reference, "clk_peak"), rel=0.02)
    for node in ("t_after", "s_after"):
        assert one(figures, node) == pytest.approx(one(reference, node), abs=0.01)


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
