import hashlib
import sys

import pytest

import benchrun
from benchrun import one
from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study" / "powerup"))
import powerup  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
CELL = CASES / "powerup_cell.spice"
STUB = CASES / "powerup_stub.spice"
DFF_CDL = REPOSITORY / "cells" / "jetsam_dff_1" / "jetsam_dff_1.cdl"
DFF_CELL = CASES / "powerup_dff_cell.spice"
PUFDFF = ("jetsam_pufdff_1", ["d", "clk", "puf_b", "q", "q_n", "vdd", "vss"])
DFF = ("jetsam_dff_1", ["d", "clk", "q", "q_n", "vdd", "vss"])
BASE = {("s", "vdd"): 1, ("t", "vdd"): 2, ("clkb", "s"): 3, ("clki", "t"): 4, ("s", "t"): 5,
        ("clkb", "n1t"): 6, ("q", "vss"): 7, ("vdd", "vss"): 8, ("clkb", "clki"): 9, ("n1s", "q_n"): 10}


def capacitors(netlist):
    found = []
    for index in netlist.capacitors():
        words = netlist.cards[index].split()
        pair = tuple(sorted(word.lower() for word in words[1:3]))
        found.append((pair, round(powerup.balance.spice_number(words[3], "test") * 1e15, 6)))
    return sorted(found)


def expected(drop=(), add=()):
    return sorted([(pair, value) for pair, value in BASE.items() if pair not in drop] + list(add))


def gates(netlist):
    return {netlist.cards[index].split()[0]: nodes[1] for index, nodes in netlist.devices()}


def edited(variant):
    return powerup.variant_netlist(CELL.read_text(), variant, str(CELL))


# netlist edits on a hand-written netlist

@pytest.mark.parametrize("variant, drop, add", [
    ("extracted", (), ()),
    ("no_wiring", tuple(BASE), ()),
    ("slave_no_wiring", (("s", "vdd"), ("t", "vdd"), ("clkb", "s"), ("clki", "t"), ("s", "t")), ()),
    ("clock_to_rails", (("clkb", "s"), ("clki", "t")), ((("s", "vdd"), 3), (("t", "vss"), 4))),
    ("g3_on_clocks", (), ()),
    ("outputs_no_wiring", (("clkb", "n1t"), ("q", "vss"), ("n1s", "q_n")), ()),
    ("drop:n1t-clkb", (("clkb", "n1t"),), ()),
    ("drop:S,T-vdd", (("s", "vdd"), ("t", "vdd")), ()),
    ("drop:*-vdd", (("s", "vdd"), ("t", "vdd"), ("vdd", "vss")), ()),
    ("move:n1t-clkb-vss", (("clkb", "n1t"),), ((("n1t", "vss"), 6),)),
    ("add:n1s-VDD-1.01", (), ((("n1s", "vdd"), 1.01),)),
    ("drop:n1t-clkb+add:n1t-clkb-0.55", (("clkb", "n1t"),), ((("clkb", "n1t"), 0.55),)),
    # the moved 3 fF from s to VDD goes with s's own 1 fF
    ("clock_to_rails+drop:s-vdd", (("clkb", "s"), ("clki", "t"), ("s", "vdd")), ((("t", "vss"), 4),)),
])
def test_edit_gives_capacitors(variant, drop, add):
    assert capacitors(edited(variant)) == expected(drop, add)


def test_g3_on_clocks_moves_only_the_gates_on_t():
    before, after = gates(edited("extracted")), gates(edited("g3_on_clocks"))
    moved = {name: gate for name, gate in after.items() if gate != before[name]}
    assert moved == {"X2": "clkb", "X3": "clki", "X4": "clki", "X5": "clkb"}
    assert after["X12"] == "VDD"


def channels(netlist):
    return {netlist.cards[index].split()[0]: (drain, source) for index, (drain, _, source, _) in netlist.devices()}


def test_g1d_on_mb_moves_only_the_far_side_of_t_to_vss():
    before, after = channels(edited("extracted")), channels(edited("g1d_on_mb"))
    moved = {name: pair for name, pair in after.items() if pair != before[name]}
    assert moved == {"X4": ("mb", "t"), "X5": ("mb", "t")}


def test_dummy_clocks_drive_g3_and_g1d():
    netlist = edited("dummy_clocks")
    added = sorted(netlist.cards[index].split()[:5] for index, _ in netlist.devices()
                   if netlist.cards[index].startswith("Xinv"))
    assert added == [["Xinv0", "dclkb", "VSS", "VSS", "VSS"], ["Xinv1", "dclkb", "VSS", "VDD", "VDD"],
                     ["Xinv2", "dclki", "dclkb", "VSS", "VSS"], ["Xinv3", "VDD", "dclkb", "dclki", "VDD"]]
    before, after = gates(edited("extracted")), gates(netlist)
    moved = {name: gate for name, gate in after.items() if name in before and gate != before[name]}
    assert moved == {"X2": "dclkb", "X3": "dclki", "X4": "dclki", "X5": "dclkb"}
    assert capacitors(netlist) == expected()


@pytest.mark.parametrize("variant, moved", [
    ("g3_on_dummy_clocks", {"X2": "dclkb", "X3": "dclki"}),
    ("dummy_clocki", {"X3": "dclki", "X4": "dclki"}),
])
def test_partial_dummy_clocks(variant, moved):
    before, after = gates(edited("extracted")), gates(edited(variant))
    assert {name: gate for name, gate in after.items() if name in before and gate != before[name]} == moved


@pytest.mark.parametrize("variant", [
    "inverter:vss-dclkb", "inverter:vss-clki-clkb", "inverter:vss-dclkb-s", "inverter:vss-dclkb-mb",
    "inverter:nonet-dclkb-clkb", "inverter:vss-dclkb-nonet", "inverter:vss-d,x-clkb", "inverter:*-dclkb-clkb",
    "inverter:vss-dclkb-clkb+inverter:vss-dclkb-clkb", "gate:t-vdd-dclkb",
])
def test_garbled_inverter_fails(variant):
    with pytest.raises(powerup.PowerupError):
        edited(variant)


def test_channel_edit_without_the_net_fails():
    with pytest.raises(powerup.PowerupError):
        edited("channel:t-vss-nonet")


def test_add_twice_gives_two_names():
    netlist = edited("add:s-t-1+add:s-t-2")
    names = [netlist.cards[index].split()[0] for index in netlist.capacitors()]
    assert len(names) == len(set(names)) == len(BASE) + 2


@pytest.mark.parametrize("variant", ["no_wire", "Extracted", "frob:s-t", "drop", "extracted+", "+no_wiring"])
def test_unknown_variant_fails(variant):
    with pytest.raises(powerup.PowerupError):
        edited(variant)


@pytest.mark.parametrize("variant", [
    "drop:s", "drop:s-vdd-vss", "move:s-clkb", "gate:t-vdd", "add:s-vdd", "add:s-vdd-abc",
    "add:s-vdd-0", "add:s-vdd--1", "add:s-*-1", "drop:s,-vdd", "drop:s-nonet", "move:s-clkb-*",
    "move:s-clkb-nonet",
    # well formed, but nothing to change
    "drop:s-clki", "move:q-clkb-vdd", "gate:s-vdd-clkb",
])
def test_garbled_variant_fails(variant):
    with pytest.raises(powerup.PowerupError):
        edited(variant)


def test_garbled_variant_fails_the_command_before_any_run(tmp_path):
    code = powerup.main(["offset", "--netlist", str(CELL), "--variant", "extracted", "drop:s-vdd-vss",
                         "--work", str(tmp_path)])
    assert code == 1
    assert not (tmp_path / "w1").exists()


def test_coarser_step_fails_the_command_before_any_run(tmp_path):
    code = powerup.main(["offset", "--netlist", str(CELL), "--ramp", "10n", "1u", "--max-step", "0.1n",
                         "--work", str(tmp_path)])
    assert code == 1
    assert not (tmp_path / "w1").exists()


def test_unknown_process_fails_before_any_run(tmp_path):
    with pytest.raises(SystemExit) as stop:
        powerup.main(["offset", "--netlist", str(CELL), "--process", "nokit", "--work", str(tmp_path)])
    assert stop.value.code == 2
    assert not (tmp_path / "w1").exists()


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_process_reaches_every_run(tmp_path, monkeypatch, capsys, process):
    seen = []

    def fake_run(deck, netlist, folder, **options):
        seen.append(options["process"])
        return {"offset_mv": [1.0]}

    monkeypatch.setattr(powerup.benchrun, "run", fake_run)
    code = powerup.main(["offset", "--netlist", str(DFF_CELL), "--cell", "jetsam_dff_1", "--process", process,
                         "--vdd", "1.08", "1.32", "--jobs", "1", "--work", str(tmp_path)])
    assert code == 0
    assert seen == [process, process]
    assert f"mos_{process}, no mismatch" in capsys.readouterr().out


@pytest.mark.parametrize("text, seconds", [("10n", 1e-8), ("1u", 1e-6), ("100u", 1e-4), ("10m", 1e-2)])
def test_ramp(text, seconds):
    assert powerup.ramp_time(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["10.01m", "10", "0", "-1n", "ten"])
def test_ramp_outside_or_garbled_fails(text):
    with pytest.raises(powerup.PowerupError):
        powerup.ramp_time(text)


# time step

@pytest.mark.parametrize("ramp, step", [(10e-9, 50e-12), (50e-9, 50e-12), (50.1e-9, 50.1e-12), (1e-6, 1e-9),
                                        (10e-3, 10e-6)])
def test_max_step(ramp, step):
    assert powerup.max_step(ramp) == pytest.approx(step)


@pytest.mark.parametrize("deck", [powerup.DECK, powerup.TRIM])
def test_deck_times_follow_the_ramp(deck):
    text = powerup.deck_text(deck, 1e-6, PUFDFF)
    assert "tran 10p 1.02e-06 0 1e-09" in text
    assert "pulse(0 1 1e-06 1e-09 1e-09 1e-09 {4 * 1e-09})" in text
    assert not powerup.PLACEHOLDER.search("\n".join(line for line in text.splitlines() if not line.startswith("*")))


@pytest.mark.parametrize("text, ramps, step", [(None, [1e-6], None), ("50p", [1e-6], 50e-12), ("1n", [1e-6], 1e-9),
                                               ("50p", [10e-9, 1e-6], 50e-12)])
def test_finer_step(text, ramps, step):
    assert powerup.finer_step(text, ramps) == pytest.approx(step)


@pytest.mark.parametrize("text, ramps", [("1.001n", [1e-6]), ("51p", [10e-9, 1e-6]), ("0", [1e-6]), ("-50p", [1e-6]),
                                         ("fifty", [1e-6])])
def test_coarser_or_garbled_step_fails(text, ramps):
    with pytest.raises(powerup.PowerupError):
        powerup.finer_step(text, ramps)


@pytest.mark.parametrize("deck", [powerup.DECK, powerup.TRIM])
def test_deck_read_after_ten_ms_keeps_its_digits(deck):
    # 20 ns after a 10 ms ramp needs seven digits; six would put the read on the ramp's end
    text = powerup.deck_text(deck, 10e-3, PUFDFF)
    assert "tran 10p 0.01000002 0 1e-05" in text
    assert "pwl(0 0 0.01 " in text or "pwl(0 0 0.009 " in text


@pytest.mark.parametrize("settle, settled", [("1000019.5n", True), ("1000020.5n", False)])
def test_deck_read_time_after_ten_ms(tmp_path, settle, settled):
    # the window runs from 9 ms to the read at 10.00002 ms; settle_ns prints seven digits
    figures = stub_run(tmp_path, ramp="10m", settle=settle)
    assert ("powerup" in figures) == settled
    assert one(figures, "settle_ns") == pytest.approx(1000019.5 if settled else 1000020.0, abs=1.0)


def test_deck_takes_the_finer_step():
    assert "tran 10p 1.02e-06 0 5e-11" in powerup.deck_text(powerup.TRIM, 1e-6, PUFDFF, 50e-12)


def test_deck_without_max_step_fails():
    with pytest.raises(powerup.PowerupError, match="TMAX"):
        powerup.deck_text(CASES / "powerup_no_tmax.sp", 1e-8, PUFDFF)


# plant

def test_plant_finds_the_two_devices_of_i3():
    netlist = powerup.plant(edited("extracted"))
    planted = {name for name, gate in gates(netlist).items() if gate == powerup.PLANT_NODE}
    assert planted == {"X0", "X1"}
    assert netlist.cards[-2:] == ["Vplant s_plant s {plant}", ".ends powerup_cell"]


@pytest.mark.parametrize("case", ["powerup_cell_no_i3.spice", "powerup_cell_three_i3.spice"])
def test_plant_without_exactly_two_devices_fails(case):
    netlist = powerup.Netlist((CASES / case).read_text(), case)
    with pytest.raises(powerup.PowerupError, match="exactly two"):
        powerup.plant(netlist)


def test_plant_twice_fails():
    with pytest.raises(powerup.PowerupError):
        powerup.plant(powerup.plant(edited("extracted")))


# share statistics

@pytest.mark.parametrize("ones, trials, low, high", [
    (0, 10, 0.0, 0.2775), (10, 10, 0.7225, 1.0), (5, 10, 0.2366, 0.7634), (115, 200, 0.5057, 0.6415),
])
def test_wilson(ones, trials, low, high):
    assert powerup.wilson(ones, trials) == pytest.approx((low, high), abs=1e-4)


@pytest.mark.parametrize("ones, trials", [(0, 0), (11, 10), (-1, 10)])
def test_wilson_without_samples_fails(ones, trials):
    with pytest.raises(powerup.PowerupError):
        powerup.wilson(ones, trials)


def test_unsettled_samples_are_reported_not_counted():
    samples = [(1, {"powerup": [1.0], "settle_ns": [0.2]}), (2, {"powerup": [0.0], "settle_ns": [0.5]}),
               (3, {"settle_ns": [21.0]}), (4, {"powerup": [1.0], "settle_ns": [0.1]})]
    result = powerup.summary(samples)
    assert (result["samples"], result["settled"], result["ones"], result["unsettled"]) == (4, 3, 2, [3])
    assert result["share"] == pytest.approx(2 / 3)
    assert (result["low"], result["high"]) == pytest.approx(powerup.wilson(2, 3))
    assert (result["settle_max_ns"], result["settle_max_seed"]) == (21.0, 3)
    assert result["settle_mean_ns"] == pytest.approx(21.8 / 4)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_settle_in_both_orders(order):
    samples = [(1, {"powerup": [1.0], "settle_ns": [0.3]}), (2, {"powerup": [1.0], "settle_ns": [0.7]})]
    result = powerup.summary(samples[::order])
    assert (result["settle_max_ns"], result["settle_max_seed"]) == (0.7, 2)


@pytest.mark.parametrize("figures", [
    {"powerup": [1.0]}, {}, {"powerup": [0.5], "settle_ns": [0.1]},
    {"powerup": [1.0, 1.0], "settle_ns": [0.1]}, {"powerup": [1.0], "settle_ns": [0.1, 0.2]},
])
def test_garbled_sample_fails(figures):
    with pytest.raises(powerup.PowerupError):
        powerup.summary([(1, {"powerup": [1.0], "settle_ns": [0.1]}), (2, figures)])


def test_no_settled_sample_fails():
    with pytest.raises(powerup.PowerupError, match="none of 2"):
        powerup.summary([(1, {"settle_ns": [21.0]}), (2, {"settle_ns": [21.0]})])


def test_first_failure_is_raised(tmp_path):
    def task(fails):
        def on(folder):
            if fails:
                raise powerup.PowerupError("failed")
            return folder.name
        return on
    with pytest.raises(powerup.PowerupError, match="failed"):
        powerup.on_workers([task(False), task(True), task(False)], tmp_path, 2)


def test_workers_have_own_folders(tmp_path):
    folders = powerup.on_workers([lambda folder: folder.name] * 6, tmp_path, 2)
    assert set(folders) <= {"w1", "w2"} and len(folders) == 6


# powerup.sp on a stand-in whose S and T part at set times

def stub_run(tmp_path, ramp="10n", **params):
    ramp_s = powerup.ramp_time(ramp)
    params.setdefault("start", f"{0.9 * ramp_s:.6g}")
    return powerup.simulate(powerup.deck_text(powerup.DECK, ramp_s, PUFDFF), STUB, tmp_path, "stub", 1.2, 25,
                            params=params)


def test_deck_figures(tmp_path):
    figures = stub_run(tmp_path)
    assert one(figures, "powerup") == 1
    assert one(figures, "settle_ns") == pytest.approx(1.0, abs=0.005)


def test_deck_response_when_s_wins(tmp_path):
    assert one(stub_run(tmp_path, side=-1), "powerup") == 0


@pytest.mark.parametrize("plateau, settled", [(0.89, False), (0.91, True)])
def test_deck_settle_level(tmp_path, plateau, settled):
    figures = stub_run(tmp_path, plateau=plateau)
    assert ("powerup" in figures) == settled
    assert one(figures, "settle_ns") == pytest.approx(1.0 if settled else 21.0, abs=0.005)


@pytest.mark.parametrize("settle, settled", [("20.9n", True), ("21.1n", False)])
def test_deck_read_time(tmp_path, settle, settled):
    figures = stub_run(tmp_path, settle=settle)
    assert ("powerup" in figures) == settled
    assert one(figures, "settle_ns") == pytest.approx(20.9 if settled else 21.0, abs=0.005)


def test_deck_window_follows_the_ramp(tmp_path):
    figures = stub_run(tmp_path, ramp="1u", settle="1000n")
    assert "powerup" not in figures
    assert one(figures, "settle_ns") == pytest.approx(120.0, abs=0.005)


@pytest.mark.parametrize("settle, settled", [("10019.5n", True), ("10020.5n", False)])
def test_deck_read_time_of_a_slow_ramp(tmp_path, settle, settled):
    # the read is 20 ns after a 100 us ramp, where the longest step is 100 ns
    figures = stub_run(tmp_path, ramp="100u", settle=settle)
    assert ("powerup" in figures) == settled
    assert one(figures, "settle_ns") == pytest.approx(10019.5 if settled else 10020.0, abs=0.05)


def test_deck_without_placeholders_fails():
    with pytest.raises(powerup.PowerupError, match="RAMP"):
        powerup.deck_text(REPOSITORY / "benches" / "puf_slice.sp", 1e-8, PUFDFF)


def test_share_command_on_stub(tmp_path, capsys):
    code = powerup.main(["share", "--netlist", str(STUB), "--samples", "3", "--jobs", "2",
                         "--work", str(tmp_path)])
    assert code == 0
    out = capsys.readouterr().out
    assert "unsettled  0\n" in out and "ones       3\n" in out
    assert "share      1.000, 95% Wilson interval 0.439 to 1.000" in out


def test_share_command_runs_the_variant(tmp_path, capsys):
    code = powerup.main(["share", "--netlist", str(STUB), "--variant", "add:q-vss-1", "--samples", "2",
                         "--jobs", "2", "--work", str(tmp_path)])
    assert code == 0
    assert "variant    add:q-vss-1\n" in capsys.readouterr().out
    assert "Cadd0 Q VSS 1.000000e-15" in (tmp_path / "netlist" / "variant.spice").read_text()
    assert "variant.spice" in (tmp_path / "w1" / "run.sp").read_text()


@pytest.mark.parametrize("option", [["--variant", "drop:s-vdd-vss"], ["--variant", "no_wire"],
                                    ["--variant", "drop:s-nonet"], ["--max-step", "51p"]])
def test_share_command_with_garbled_option_fails_before_any_run(tmp_path, option):
    code = powerup.main(["share", "--netlist", str(CELL), "--samples", "2", "--work", str(tmp_path)] + option)
    assert code == 1
    assert not (tmp_path / "w1").exists()


def test_share_command_without_storage_node_fails(tmp_path):
    code = powerup.main(["share", "--netlist", str(CASES / "puf_slice_stub_no_t.sp"), "--samples", "2",
                         "--jobs", "2", "--work", str(tmp_path)])
    assert code == 1


def plant_bisection(deck, netlist, folder, limit, seed=None):
    """The source at I3's input, in mV, at which powerup.sp's response flips: a plain bisection
    of fresh runs from -limit to +limit volts down to 5 uV."""
    def response(plant):
        figures = powerup.simulate(deck, netlist, folder, "bisection", 1.2, 25, seed=seed,
                                   params={"plant": f"{plant:.7e}"})
        return one(figures, "powerup")

    low, high = -limit, limit
    response_low = response(low)
    assert response(high) != response_low
    while high - low > 5e-6:
        middle = (low + high) / 2
        if response(middle) == response_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2 * 1e3


# powerup_trim.sp against a plain bisection of the same source with powerup.sp

def test_trim_against_bisection(tmp_path):
    netlist = tmp_path / "planted.spice"
    netlist.write_text(benchrun.cdl_subcircuit(plant=True))
    figures = powerup.simulate(powerup.deck_text(powerup.TRIM, 10e-9, PUFDFF), netlist, tmp_path, "trim", 1.2, 25)
    trim_mv = one(figures, "offset_mv")
    bisection_mv = plant_bisection(powerup.deck_text(powerup.DECK, 10e-9, PUFDFF), netlist, tmp_path, 10e-3)
    assert abs(trim_mv - bisection_mv) <= max(0.25 * abs(bisection_mv), 0.05), (trim_mv, bisection_mv)


def test_trim_without_flip_prints_beyond_search(tmp_path):
    # the stand-in ignores the planted source, so nothing flips
    figures = powerup.simulate(powerup.deck_text(powerup.TRIM, 10e-9, PUFDFF), STUB, tmp_path, "trim", 1.2, 25)
    value = one(figures, "offset_mv")
    assert value == pytest.approx(768)
    assert powerup.shown_offset(value) == "beyond +512"
    assert powerup.shown_offset(-value) == "beyond -512"


@pytest.mark.parametrize("value, shown", [(512.0, "+512.000"), (512.001, "beyond +512"), (-512.0, "-512.000"),
                                          (-512.001, "beyond -512"), (-0.0024, "-0.002")])
def test_offset_either_side_of_search(value, shown):
    assert powerup.shown_offset(value) == shown


# cells: the baseline jetsam_dff_1, whose I3 drives T directly and which has no PUF_B

def planted_devices(netlist):
    return {name for name, gate in gates(netlist).items() if gate == powerup.PLANT_NODE}


def test_plant_finds_the_two_devices_of_the_baselines_i3():
    netlist = powerup.plant(powerup.Netlist(DFF_CELL.read_text(), str(DFF_CELL)), "jetsam_dff_1")
    assert planted_devices(netlist) == {"X0", "X1"}
    assert netlist.cards[-2:] == ["Vplant s_plant s {plant}", ".ends jetsam_dff_1"]
    before = gates(powerup.Netlist(DFF_CELL.read_text()))
    assert {name: gate for name, gate in gates(netlist).items() if gate != before[name]} == {
        "X0": "s_plant", "X1": "s_plant"}


def test_plant_finds_i3_in_the_baselines_cdl(tmp_path):
    copy, _ = powerup.copy_netlist(DFF_CDL, tmp_path)
    netlist = powerup.plant(powerup.Netlist(copy.read_text(), str(copy)), "jetsam_dff_1")
    assert planted_devices(netlist) == {"XMNI3", "XMPI3"}


@pytest.mark.parametrize("case", ["powerup_dff_cell_no_pmos.spice", "powerup_dff_cell_three_i3.spice"])
def test_plant_without_exactly_two_devices_of_the_baseline_fails(case):
    netlist = powerup.Netlist((CASES / case).read_text(), case)
    with pytest.raises(powerup.PowerupError, match="exactly two"):
        powerup.plant(netlist, "jetsam_dff_1")


@pytest.mark.parametrize("netlist, cell", [(CELL, "jetsam_dff_1"), (DFF_CELL, "jetsam_pufdff_1")])
def test_plant_of_the_other_cell_fails(netlist, cell):
    with pytest.raises(powerup.PowerupError, match="exactly two"):
        powerup.plant(powerup.Netlist(netlist.read_text(), str(netlist)), cell)


@pytest.mark.parametrize("cell", ["nokit_dff", "jetsam_dff", "JETSAM_DFF_1", ""])
def test_plant_of_an_unknown_cell_fails(cell):
    with pytest.raises(powerup.PowerupError, match="knows"):
        powerup.plant(powerup.Netlist(DFF_CELL.read_text()), cell)


def test_dut_takes_the_ports_in_the_netlists_order():
    assert powerup.dut(powerup.Netlist(DFF_CELL.read_text()), "jetsam_dff_1") == DFF
    assert powerup.dut(powerup.Netlist(STUB.read_text()), "jetsam_pufdff_1") == PUFDFF
    reordered = DFF_CELL.read_text().replace(".subckt jetsam_dff_1 D CLK Q Q_N VDD VSS",
                                              ".subckt jetsam_dff_1 VSS VDD Q_N Q CLK D")
    assert powerup.dut(powerup.Netlist(reordered), "jetsam_dff_1")[1] == ["vss", "vdd", "q_n", "q", "clk", "d"]


@pytest.mark.parametrize("subckt", [
    ".subckt jetsam_dff_1 D CLK Q Q_N VDD",             # no VSS
    ".subckt jetsam_dff_1 D CLK Q Q_N VDD VSS EN",      # a port the decks do not drive
    ".subckt jetsam_dff_1 D CLK Q Q_N VDD VSS Q",       # Q twice
    ".subckt jetsam_pufdff_1 D CLK Q Q_N VDD VSS",      # the other cell
    ".subckt",                                          # no name
])
def test_dut_with_garbled_subckt_fails(subckt):
    text = DFF_CELL.read_text().replace(".subckt jetsam_dff_1 D CLK Q Q_N VDD VSS", subckt)
    with pytest.raises(powerup.PowerupError):
        powerup.dut(powerup.Netlist(text), "jetsam_dff_1")


def test_dut_with_an_extra_port_fails():
    netlist = powerup.Netlist((CASES / "powerup_dff_cell_extra_port.spice").read_text())
    with pytest.raises(powerup.PowerupError, match="EN"):
        powerup.dut(netlist, "jetsam_dff_1")


@pytest.mark.parametrize("deck", [powerup.DECK, powerup.TRIM])
def test_deck_instantiates_the_baseline_without_puf_b(deck):
    text = powerup.deck_text(deck, 10e-9, DFF)
    assert "\nXdut d clk q q_n vdd vss jetsam_dff_1\n" in text
    assert "\nXdut d clk puf_b q q_n vdd vss jetsam_pufdff_1\n" in powerup.deck_text(deck, 10e-9, PUFDFF)


def test_deck_without_the_cell_fails(tmp_path):
    deck = tmp_path / "fixed_cell.sp"
    deck.write_text(powerup.TRIM.read_text().replace("Xdut PORTS CELL", "Xdut d clk puf_b q q_n vdd vss jetsam_pufdff_1"))
    with pytest.raises(powerup.PowerupError, match="CELL or PORTS"):
        powerup.deck_text(deck, 10e-9, DFF)


def test_cdl_is_copied_as_a_subcircuit(tmp_path):
    copy, digest = powerup.copy_netlist(DFF_CDL, tmp_path)
    text = copy.read_text()
    assert copy.suffix == ".spice" and "\nXMNI3 T S VSS VSS sg13_lv_nmos" in text
    assert not any(line.startswith("M") for line in text.splitlines())
    assert digest == hashlib.sha256(DFF_CDL.read_bytes()).hexdigest()


@pytest.mark.parametrize("command", ["offset", "share"])
def test_unknown_cell_fails_the_command_before_any_run(tmp_path, capsys, command):
    code = powerup.main([command, "--netlist", str(DFF_CDL), "--cell", "nokit_dff", "--work", str(tmp_path)])
    assert code == 1
    assert "nokit_dff" in capsys.readouterr().err
    assert not (tmp_path / "w1").exists()


@pytest.mark.parametrize("command, netlist, cell", [
    ("offset", DFF_CDL, "jetsam_pufdff_1"), ("share", DFF_CDL, "jetsam_pufdff_1"),
    ("offset", STUB, "jetsam_dff_1"), ("share", STUB, "jetsam_dff_1"),
    ("offset", CASES / "powerup_dff_cell_extra_port.spice", "jetsam_dff_1"),
    ("share", CASES / "powerup_dff_cell_extra_port.spice", "jetsam_dff_1"),
])
def test_netlist_of_another_cell_fails_the_command_before_any_run(tmp_path, command, netlist, cell):
    code = powerup.main([command, "--netlist", str(netlist), "--cell", cell, "--work", str(tmp_path)])
    assert code == 1
    assert not (tmp_path / "w1").exists()


def test_share_command_runs_the_baseline(tmp_path, capsys):
    code = powerup.main(["share", "--netlist", str(DFF_CDL), "--cell", "jetsam_dff_1", "--samples", "2",
                         "--jobs", "1", "--work", str(tmp_path)])
    assert code == 0
    out = capsys.readouterr().out
    assert "cell       jetsam_dff_1\n" in out and "unsettled  0\n" in out
    assert "\nXdut d clk q q_n vdd vss jetsam_dff_1\n" in (tmp_path / "w1" / "run.sp").read_text()


# random offset spread and the share it predicts

@pytest.mark.parametrize("text, seeds", [("1-20", list(range(1, 21))), ("1-2", [1, 2]), ("7-9", [7, 8, 9])])
def test_seed_range(text, seeds):
    assert powerup.seed_range(text) == seeds


@pytest.mark.parametrize("text", ["1-1", "3-2", "0-5", "5", "1-", "-5", "a-b", "1-2-3", "1 - 5", ""])
def test_garbled_seed_range_fails(text):
    with pytest.raises(powerup.PowerupError):
        powerup.seed_range(text)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    offsets = [(1, -3.0), (2, 5.0), (3, 1.0)]
    mean, sigma = powerup.spread(offsets[::order])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(4.0)


@pytest.mark.parametrize("offsets", [
    [(1, 2.0)], [],
    [(1, 2.0), (2, 768.0)], [(1, -768.0), (2, 2.0)],
    [(1, 2.0), (2, float("nan"))],
])
def test_spread_without_two_flips_fails(offsets):
    with pytest.raises(powerup.PowerupError):
        powerup.spread(offsets)


@pytest.mark.parametrize("offset_mv, sigma_mv, share", [
    (12.0, 12.0, 0.841345), (-12.0, 12.0, 0.158655), (0.0, 5.0, 0.5), (-6.553, 12.169, 0.295116),
])
def test_predicted_share(offset_mv, sigma_mv, share):
    assert powerup.predicted_share(offset_mv, sigma_mv) == pytest.approx(share, abs=1e-6)


@pytest.mark.parametrize("offset_mv, sigma_mv", [
    (1.0, 0.0), (1.0, -12.0), (-1.0, -1e-9), (float("nan"), 12.0), (1.0, float("inf")), (float("inf"), 12.0),
])
def test_predicted_share_without_a_spread_fails(offset_mv, sigma_mv):
    with pytest.raises(powerup.PowerupError):
        powerup.predicted_share(offset_mv, sigma_mv)


@pytest.mark.parametrize("option", [["--seeds", "1-1"], ["--seeds", "one-two"], ["--seeds", "0-3"], ["--seeds", ""]])
def test_garbled_seeds_fail_the_command_before_any_run(tmp_path, option):
    code = powerup.main(["offset", "--netlist", str(DFF_CDL), "--cell", "jetsam_dff_1", "--work",
                         str(tmp_path)] + option)
    assert code == 1
    assert not (tmp_path / "w1").exists()


def test_seeds_without_flip_fail_the_command(tmp_path, capsys):
    # the stand-in's I3 drives nodes that its sources hold, so nothing flips
    code = powerup.main(["offset", "--netlist", str(CASES / "powerup_dff_stub.spice"), "--cell", "jetsam_dff_1",
                         "--seeds", "1-2", "--jobs", "2", "--work", str(tmp_path)])
    assert code == 1
    captured = capsys.readouterr()
    assert "beyond +512" in captured.out and "no flip within 512 mV" in captured.err


def test_seeds_command_on_the_baseline(tmp_path, capsys):
    code = powerup.main(["offset", "--netlist", str(DFF_CDL), "--cell", "jetsam_dff_1", "--seeds", "1-3",
                         "--jobs", "2", "--work", str(tmp_path)])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    seeds = {}
    for line in lines:
        words = line.split()
        if len(words) == 6 and words[0] == "extracted" and words[4] in ("none", "1", "2", "3"):
            seeds[words[4]] = float(words[5])
    assert set(seeds) == {"none", "1", "2", "3"}
    summary = lines[-3].split()
    mean, sigma = powerup.spread([(seed, seeds[seed]) for seed in ("1", "2", "3")])
    assert float(summary[4]) == seeds["none"]
    assert (float(summary[5]), float(summary[6])) == pytest.approx((mean, sigma), abs=1e-3)
    assert float(summary[7]) == pytest.approx(powerup.predicted_share(seeds["none"], sigma), abs=1e-3)


def test_trim_of_a_mismatch_sample_against_bisection(tmp_path):
    # seed 1 of the baseline's CDL: the trim's search with alterparam and reset against fresh runs
    # of powerup.sp, so the sample must keep its mismatch through the search
    copy, _ = powerup.copy_netlist(DFF_CDL, tmp_path)
    netlist = tmp_path / "planted.spice"
    netlist.write_text(powerup.plant(powerup.Netlist(copy.read_text()), "jetsam_dff_1").text())
    figures = powerup.simulate(powerup.deck_text(powerup.TRIM, 10e-9, DFF), netlist, tmp_path, "trim", 1.2, 25,
                               seed=1)
    trim_mv = one(figures, "offset_mv")
    bisection_mv = plant_bisection(powerup.deck_text(powerup.DECK, 10e-9, DFF), netlist, tmp_path, 64e-3, seed=1)
    assert abs(trim_mv - bisection_mv) <= max(0.05 * abs(bisection_mv), 0.05), (trim_mv, bisection_mv)
