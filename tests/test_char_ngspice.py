import math
import re
import subprocess
import sys

import pytest

from conftest import REPOSITORY, assert_same_columns

sys.path.insert(0, str(REPOSITORY))

from char import handcalc, spice  # noqa: E402
from char.corners import read_corners  # noqa: E402
from char.flipflop import Bench, flip_flop  # noqa: E402
from char.netlist import read_subcircuit  # noqa: E402

EXTRACTED = REPOSITORY / "build" / "extracted" / "jetsam_pufdff_1.spice"
LIMITS = REPOSITORY / "signoff" / "jetsam.limits.toml"
PARAMETERS = spice.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"


@pytest.fixture(scope="module")
def extracted():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing; `make lib` runs signoff extract"
    return read_subcircuit(EXTRACTED, "jetsam_pufdff_1")


def test_hand_figures_are_the_kits():
    text = PARAMETERS.read_text()
    for model, device in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")):
        oxide = f"{handcalc.OXIDE[model]:.4e}".replace("e-09", "e-09")
        assert re.search(rf"toxo\s*=\s*'{re.escape(oxide)}\*sg13g2_lv_{device}_toxo'", text), oxide


def test_d_capacitance_against_hand_sum(extracted, tmp_path):
    # with CLK low the master's transmission gate joins D to MA, so both move together
    corner = read_corners(LIMITS)[0]
    bench = Bench(flip_flop(extracted), corner, EXTRACTED, spice.Runner(tmp_path, 1))
    items = bench.passive_run(0.0966)
    charge = [item["capacitance"] for item in items if item["pin"] == "D" and item["when"] == "!CLK"]
    assert len(charge) == 2
    hand = handcalc.data_capacitance(extracted, {"D", "ma"}) * 1e12
    assert 1e-3 < hand < 0.1, f"hand sum {hand} pF"
    for measured in charge:
        assert abs(measured - hand) <= 0.2 * hand, (measured, hand)


def test_hand_sum_of_a_missing_net(extracted):
    with pytest.raises(handcalc.HandError):
        handcalc.data_capacitance(extracted, {"D", "no_such_net"})


def test_puf_b_capacitance_against_small_signal(extracted, tmp_path):
    # signoff does not simulate PUF_B's capacitance (no legal sequence moves it), so the
    # transient's charge is held against the mean of small-signal capacitances over the swing
    corner = read_corners(LIMITS)[0]
    runner = spice.Runner(tmp_path, 1)
    bench = Bench(flip_flop(extracted), corner, EXTRACTED, runner)
    items = bench.passive_run(0.0966)
    charge = [item["capacitance"] for item in items if item["pin"] == "PUF_B"]
    assert len(charge) == 2

    folder = tmp_path / "w0"
    deck = "\n".join([
        "PUF_B small-signal capacitance",
        spice.corner_header(corner, EXTRACTED),
        "Vvdd vdd 0 1.2", "Vvss vss 0 0", "Vclk clk 0 1.2", "Vd d 0 0", "Vpuf puf_b 0 dc 0 ac 1",
        "Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1",
        ".control", "set num_threads=1", "let v = 0", "while v le 1.2001", "alter vpuf dc = $&v",
        "ac lin 1 1meg 1meg", "print imag(i(vpuf))", "let v = v + 0.1", "end", ".endc", ".end", ""])
    (folder / "ac.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=runner.env, capture_output=True, text=True)
    assert result.returncode == 0 and spice.check_log(result.stdout + result.stderr) is None, result.stdout[-2000:]
    values = [abs(float(x)) for x in re.findall(r"imag\(i\(vpuf\)\) = (\S+)", result.stdout)]
    assert len(values) == 13
    # C = |Im I| / (2 pi f V), averaged over the swing in pF
    small_signal = sum(values) / len(values) / (2 * math.pi * 1e6) * 1e12
    for measured in charge:
        assert abs(measured - small_signal) <= 0.15 * small_signal, (measured, small_signal)


# the table searches against a fresh single-point search (second method)

DFF = REPOSITORY / "build" / "extracted" / "jetsam_dff_1.spice"
POINT = (0.51636, 0.51636)


@pytest.fixture(scope="module")
def dff_bench(tmp_path_factory):
    assert DFF.exists(), f"{DFF} is missing; `make lib` runs signoff extract"
    corner = read_corners(LIMITS)[0]
    runner = spice.Runner(tmp_path_factory.mktemp("dff"), 1)
    yield Bench(flip_flop(read_subcircuit(DFF, "jetsam_dff_1")), corner, DFF, runner)
    runner.close_sessions()


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_table_search_agrees_with_a_fresh_search(dff_bench, kind, edge):
    from char.flipflop import NEIGHBOUR_STEP, SEARCH_TOLERANCE
    fresh = dff_bench.constraint(kind, edge, *POINT)
    # as in a table: the clock slew's reference capture, a start 7 ps off, the neighbours' step
    reference = dff_bench.reference_delay(kind, edge, POINT[1])
    table = dff_bench.constraint(kind, edge, *POINT, guess=fresh + 0.007, step=NEIGHBOUR_STEP,
                                 reference=reference)
    assert abs(table - fresh) <= 1.5 * SEARCH_TOLERANCE, (table, fresh)
    # large enough that half or twice of it, or the other edge's value, lies outside that band
    other = dff_bench.constraint(kind, "fall" if edge == "rise" else "rise", *POINT)
    assert abs(fresh) > 6 * SEARCH_TOLERANCE, fresh
    assert abs(other - fresh) > 3 * SEARCH_TOLERANCE, (other, fresh)


def test_a_session_run_does_not_depend_on_the_runs_before_it(tmp_path):
    assert DFF.exists(), f"{DFF} is missing; `make lib` runs signoff extract"
    corner = read_corners(LIMITS)[0]
    cell = flip_flop(read_subcircuit(DFF, "jetsam_dff_1"))
    captured = []
    for folder, before in (("alone", False), ("after", True)):
        runner = spice.Runner(tmp_path / folder, 1)
        bench = Bench(cell, corner, DFF, runner)
        keep = runner.session_run
        runner.session_run = lambda *a, **k: captured.append(keep(*a, **k)) or captured[-1]
        if before:
            bench.delay_run(2.5074, 0.3, "Q_N")
            bench.pulse_run(0, 1.263, 2.5, 0)
            bench.capture_run("fall", 2.5074, 0.0186, -0.3, "hold")
        bench.capture_run("rise", 0.51636, 0.51636, 0.05, "setup")
        runner.close_sessions()
        assert runner.costs["start-up"]["processes"] == 1
    assert_same_columns(captured[0], captured[-1])
