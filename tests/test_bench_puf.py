import math
import re

import pytest

import benchrun
from benchrun import one, with_control
from conftest import REPOSITORY

SLICE = REPOSITORY / "benches" / "puf_slice.sp"
OFFSET = REPOSITORY / "benches" / "puf_offset.sp"
CASES = REPOSITORY / "tests" / "cases"
STUB = CASES / "puf_slice_stub.sp"
LIMIT_NS = 3.0
LIMIT_MV = 2.0


# puf_slice on a stand-in whose S and T part at set times

def test_slice_figures(tmp_path):
    figures = benchrun.run(SLICE, STUB, tmp_path)
    assert one(figures, "powerup") == 1
    assert one(figures, "pufmode") == 1
    assert one(figures, "agree") == 1
    assert one(figures, "settle_ns") == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("slowest", ["settle_pu", "settle_ones", "settle_zeros"])
def test_slice_settle_is_the_longest(tmp_path, slowest):
    params = {"settle_pu": "0.6n", "settle_ones": "1.1n", "settle_zeros": "0.8n", slowest: "1.7n"}
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "settle_ns") == pytest.approx(1.7, abs=0.005)


@pytest.mark.parametrize("settle, passes", [("2.95n", True), ("3.05n", False)])
def test_slice_settle_either_side_of_limit(tmp_path, settle, passes):
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"settle_zeros": settle})
    value = one(figures, "settle_ns")
    assert value == pytest.approx(float(settle[:-1]), abs=0.005)
    assert (value <= LIMIT_NS) == passes


def test_slice_unsettled_pufmode_is_not_read(tmp_path):
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"settle_ones": "1000n"})
    assert "pufmode" not in figures
    assert one(figures, "agree") == 0
    assert one(figures, "settle_ns") == pytest.approx(5.0, abs=0.005)
    assert one(figures, "settle_ns") > LIMIT_NS


def test_slice_unsettled_after_zeros_disagrees(tmp_path):
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"settle_zeros": "1000n"})
    assert one(figures, "pufmode") == 1
    assert one(figures, "agree") == 0
    assert one(figures, "settle_ns") > LIMIT_NS


def test_slice_unsettled_powerup_is_not_read(tmp_path):
    figures = benchrun.run(SLICE, STUB, tmp_path, params={"settle_pu": "1000n"})
    assert "powerup" not in figures
    assert one(figures, "settle_ns") == pytest.approx(21.0, abs=0.005)


@pytest.mark.parametrize("sides, powerup, pufmode, agree", [
    ({"side_pu": -1}, 0, 1, 1),
    ({"side_ones": -1}, 1, 0, 0),
    ({"side_zeros": -1}, 1, 1, 0),
    ({"side_ones": -1, "side_zeros": -1}, 1, 0, 1),
])
def test_slice_responses(tmp_path, sides, powerup, pufmode, agree):
    figures = benchrun.run(SLICE, STUB, tmp_path, params=sides)
    assert (one(figures, "powerup"), one(figures, "pufmode"), one(figures, "agree")) == (
        powerup, pufmode, agree)


def test_slice_without_storage_node_fails(tmp_path):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SLICE, CASES / "puf_slice_stub_no_t.sp", tmp_path)


def test_slice_settle_against_fine_meas(tmp_path):
    # seed 1 at 1.08 V: the bench's interpolated crossings at 50 ps steps against ngspice's
    # own last crossing at 5 ps steps, in a second simulation
    assert benchrun.EXTRACTED.exists(), "build/extracted is missing; `make extract` writes it"
    figures = benchrun.run(SLICE, benchrun.EXTRACTED, tmp_path / "bench", vdd=1.08, seed=1)
    deck = with_control(SLICE, CASES / "puf_slice_meas.control", tmp_path)
    fine = benchrun.run(deck, benchrun.EXTRACTED, tmp_path / "fine", vdd=1.08, seed=1)
    longest = max(one(fine, name) for name in
                  ("settle_powerup_ns", "settle_ones_ns", "settle_zeros_ns"))
    assert one(figures, "settle_ns") == pytest.approx(longest, abs=0.015)


# puf_slice with a 5 ns supply ramp: every event moves 5 ns earlier, and all three evaluations run

SHORT = {"ramp": "5n", "part_pu": "4.5n", "part_ones": "33.05n", "part_zeros": "46.05n"}


def test_slice_short_ramp_moves_the_evaluations(tmp_path):
    params = dict(SHORT, settle_pu="0.6n", settle_ones="1.1n", settle_zeros="1.7n")
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert (one(figures, "powerup"), one(figures, "pufmode"), one(figures, "agree")) == (1, 1, 1)
    assert one(figures, "settle_ns") == pytest.approx(1.7, abs=0.005)


@pytest.mark.parametrize("settle, settled", [("4.99n", True), ("5.01n", False)])
def test_slice_short_ramp_pufmode_read_either_side(tmp_path, settle, settled):
    figures = benchrun.run(SLICE, STUB, tmp_path, params=dict(SHORT, settle_ones=settle))
    assert ("pufmode" in figures) == settled
    assert one(figures, "agree") == (1 if settled else 0)
    assert one(figures, "settle_ns") == pytest.approx(4.99 if settled else 5.0, abs=0.002)


# puf_slice with a 20 ns supply ramp: the power-up evaluation runs from 18 ns (VDD at 90%) to its
# read at 40 ns, and the run stops 0.45 ns later, so no PUF-mode evaluation is made. The ramp is
# short enough for steps of at most 100 ps, so that no step spans both a crossing and the corner
# where the stand-in stops.

SLOW = {"ramp": "20n", "part_pu": "18n", "part_ones": "48.05n", "part_zeros": "61.05n"}


def test_slice_slow_ramp_reads_power_up_only(tmp_path):
    params = dict(SLOW, settle_pu="0.6n", settle_ones="1.1n", settle_zeros="1.7n")
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "powerup") == 1
    assert "pufmode" not in figures and "agree" not in figures
    assert one(figures, "settle_ns") == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("ramp, part_pu, all_three", [("10n", "9n", True), ("10.01n", "9.009n", False)])
def test_slice_power_up_only_just_past_ten_ns(tmp_path, ramp, part_pu, all_three):
    shift = float(ramp[:-1]) - 10
    params = {"ramp": ramp, "part_pu": part_pu, "part_ones": f"{38.05 + shift:.4f}n",
              "part_zeros": f"{51.05 + shift:.4f}n"}
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "powerup") == 1
    assert ("pufmode" in figures) == all_three and ("agree" in figures) == all_three


@pytest.mark.parametrize("settle, settled", [("21.99n", True), ("22.01n", False)])
def test_slice_ramp_powerup_read_either_side(tmp_path, settle, settled):
    figures = benchrun.run(SLICE, STUB, tmp_path, params=dict(SLOW, settle_pu=settle))
    assert ("powerup" in figures) == settled
    assert one(figures, "settle_ns") == pytest.approx(21.99 if settled else 22.0, abs=0.002)


@pytest.mark.parametrize("settle, settle_ns", [("5.95n", 0.0), ("6.05n", 0.05)])
def test_slice_ramp_powerup_starts_at_ninety_percent(tmp_path, settle, settle_ns):
    # parting from 12 ns, |S - T| reaches 0.9 VDD at 17.95 ns, before VDD reaches 90% (no settle
    # time), or at 18.05 ns, after it
    params = dict(SLOW, part_pu="12n", settle_pu=settle)
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "powerup") == 1
    assert one(figures, "settle_ns") == pytest.approx(settle_ns, abs=0.005)


def test_slice_slow_row_ramp_settles_from_ninety_percent(tmp_path):
    # 1 us: VDD reaches 90% at 900 ns and |S - T| reaches 0.9 VDD 0.1 ns later, before the first
    # time point after that breakpoint
    params = {"ramp": "1u", "part_pu": "600n", "settle_pu": "300.1n", "part_ones": "1028.05n",
              "part_zeros": "1041.05n"}
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "powerup") == 1
    assert "pufmode" not in figures and "agree" not in figures
    assert one(figures, "settle_ns") == pytest.approx(0.1, abs=0.002)


def test_slice_ramp_start_point_counts(tmp_path):
    # 100 ns: the time point of the breakpoint at 90 ns and the start computed in .control differ
    # in the last bit; |S - T| reaches 0.9 VDD 20 ps after it, before the next time point
    params = {"ramp": "100n", "part_pu": "60n", "settle_pu": "30.02n", "part_ones": "128.05n",
              "part_zeros": "141.05n"}
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "settle_ns") == pytest.approx(0.02, abs=0.002)


@pytest.mark.parametrize("ramp, read_ns", [("10m", 1e7 + 20), ("100u", 1e5 + 20)])
def test_slice_long_ramp_reaches_its_read(tmp_path, ramp, read_ns):
    # the stop time 0.45 ns after the read needs ten digits at 10 ms; the stand-in settles 1 ns
    # before the read
    start_ns = 0.9 * (read_ns - 20)
    params = {"ramp": ramp, "part_pu": f"{start_ns:.10g}n", "settle_pu": f"{read_ns - start_ns - 1:.10g}n",
              "part_ones": "1", "part_zeros": "1"}
    figures = benchrun.run(SLICE, STUB, tmp_path, params=params)
    assert one(figures, "powerup") == 1
    assert one(figures, "settle_ns") == pytest.approx(read_ns - start_ns - 1, rel=1e-6)


# a run that ends before a read prints nothing for that read and fails; one that ends after it
# prints it. The stop time is overridden like a row parameter.

@pytest.mark.parametrize("params, figure, printed, fails", [
    (dict(SLOW, tstop="39.99n"), "powerup", False, True),
    (dict(SLOW, tstop="40.01n"), "powerup", True, False),
    ({"tstop": "29.99n"}, "powerup", False, True),
    ({"tstop": "43.04n"}, "pufmode", False, True),
    ({"tstop": "43.06n"}, "pufmode", True, True),
    ({"tstop": "56.04n"}, "agree", False, True),
    ({"tstop": "56.06n"}, "agree", True, False),
])
def test_slice_read_either_side_of_stop(tmp_path, params, figure, printed, fails):
    if fails:
        with pytest.raises(benchrun.BenchError):
            benchrun.run(SLICE, STUB, tmp_path, params=params)
    else:
        benchrun.run(SLICE, STUB, tmp_path, params=params)
    log = (tmp_path / "run.log").read_text()
    assert bool(re.search(rf"^{figure} = ", log, re.MULTILINE)) == printed
    assert bool(re.search(r"^settle_ns = ", log, re.MULTILINE)) == (not fails)


# d_high: D follows VDD through the ramp and stays high until the ones are written

@pytest.mark.parametrize("ramp, d_high", [("10n", 0), ("10n", 1), ("1u", 1)])
def test_slice_d_follows_the_supply(tmp_path, ramp, d_high):
    deck = with_control(SLICE, CASES / "puf_slice_d.control", tmp_path)
    figures = benchrun.run(deck, STUB, tmp_path / "run", params={"ramp": ramp, "d_high": d_high})
    assert one(figures, "d_half_ramp") == pytest.approx(0.6 * d_high, abs=1e-3)
    assert one(figures, "d_at_read") == pytest.approx(1.2 * d_high, abs=1e-3)


def test_slice_d_after_the_ramp_as_before(tmp_path):
    deck = with_control(SLICE, CASES / "puf_slice_d.control", tmp_path)
    low = benchrun.run(deck, STUB, tmp_path / "low", params={"d_high": 0})
    high = benchrun.run(deck, STUB, tmp_path / "high", params={"d_high": 1})
    for name in ("d_ones", "d_zeros"):
        assert one(low, name) == one(high, name), name
    assert (one(high, "d_ones"), one(high, "d_zeros")) == (pytest.approx(1.2), pytest.approx(0.0))


@pytest.mark.parametrize("d_high", ["2", "-1", "0.5", "high"])
def test_slice_d_high_it_cannot_take_fails(tmp_path, d_high):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SLICE, STUB, tmp_path, params={"d_high": d_high})
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^\s*(powerup|pufmode|agree|settle_ns)\s*=", log, re.MULTILINE)


@pytest.mark.parametrize("ramp", ["0", "-10n", "ten"])
def test_slice_ramp_it_cannot_take_fails(tmp_path, ramp):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(SLICE, STUB, tmp_path, params={"ramp": ramp})
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^\s*(powerup|pufmode|agree|settle_ns)\s*=", log, re.MULTILINE)


def test_slice_slow_ramp_against_fixed_steps(tmp_path):
    # seed 25 at 1 us, 1.2 V and 125 C, the largest settle difference of seeds 1 to 40 before the
    # slow runs stopped at the power-up read: the bench's own steps against a second simulation
    # with 50 ps steps throughout, as at the 10 ns ramp
    assert benchrun.EXTRACTED.exists(), "build/extracted is missing; `make extract` writes it"
    fixed = SLICE.read_text().replace(".param tmax={max(50p, ramp / 200)}", ".param tmax=50p")
    fixed = re.sub(r"if ramp gt 10n\n  option chgtol=\S+\nend\n", "", fixed)
    assert ".param tmax=50p" in fixed and "chgtol" not in fixed
    deck = tmp_path / "fixed.sp"
    deck.write_text(fixed)
    conditions = dict(vdd=1.2, temp=125, seed=25, params={"ramp": "1u"})
    figures = benchrun.run(SLICE, benchrun.EXTRACTED, tmp_path / "bench", **conditions)
    reference = benchrun.run(deck, benchrun.EXTRACTED, tmp_path / "fixed", **conditions)
    assert one(figures, "powerup") == one(reference, "powerup")
    assert one(figures, "settle_ns") == pytest.approx(one(reference, "settle_ns"), abs=0.015)


# puf_offset on the CDL with a planted source at I3's input

@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted")
    netlist = folder / "planted.spice"
    netlist.write_text(benchrun.cdl_subcircuit(plant=True))
    return folder, netlist


def voltage_response(folder, netlist, plant):
    deck = with_control(OFFSET, CASES / "puf_offset_voltage.control", folder)
    figures = benchrun.run(deck, netlist, folder / "voltage", params={"plant": f"{plant:.7e}"})
    return one(figures, "response")


@pytest.fixture(scope="module")
def flip_voltage(planted):
    """The planted voltage that cancels the CDL's own offset, by bisection to 5 uV."""
    folder, netlist = planted
    low, high = -10e-3, 10e-3
    response_low = voltage_response(folder, netlist, low)
    assert voltage_response(folder, netlist, high) != response_low
    while high - low > 5e-6:
        middle = (low + high) / 2
        if voltage_response(folder, netlist, middle) == response_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def offset_mv(planted, plant):
    folder, netlist = planted
    return one(benchrun.run(OFFSET, netlist, folder / "bench", params={"plant": f"{plant:.7e}"}),
               "offset_mv")


def test_offset_voltage_deck_has_the_benchs_step():
    text = OFFSET.read_text()
    control = (CASES / "puf_offset_voltage.control").read_text()
    assert "tran 10p 11.1n 0 50p" in text and "tran 10p 11.1n 0 50p" in control


@pytest.mark.parametrize("planted_mv", [5.0, -5.0])
def test_offset_against_voltage_search(planted, flip_voltage, planted_mv):
    # the trim current over gm against a source in series with I3's input, at 5 mV from the flip
    value = offset_mv(planted, flip_voltage + planted_mv * 1e-3)
    assert value == pytest.approx(abs(planted_mv), rel=0.25)


def test_offset_of_the_cdl_against_voltage_search(planted, flip_voltage):
    assert offset_mv(planted, 0.0) == pytest.approx(abs(flip_voltage) * 1e3, rel=0.25)


@pytest.mark.parametrize("planted_mv, passes", [(2.2, False), (-2.2, False), (1.8, True), (-1.8, True)])
def test_offset_either_side_of_limit(planted, flip_voltage, planted_mv, passes):
    value = offset_mv(planted, flip_voltage + planted_mv * 1e-3)
    assert (value <= LIMIT_MV) == passes, value


def test_offset_without_flip_prints_beyond_search(planted, flip_voltage):
    value = offset_mv(planted, flip_voltage + 100e-3)
    assert value > 64 and math.isfinite(value)


def test_offset_without_storage_node_fails(tmp_path):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(OFFSET, CASES / "puf_slice_stub_no_t.sp", tmp_path)
