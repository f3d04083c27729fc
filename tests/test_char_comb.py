import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY))

from char import combinational as comb  # noqa: E402
from char import liberty  # noqa: E402
from char.corners import read_corners  # noqa: E402
from char.flipflop import CONSTRAINT_SLEWS, DELAY_LOADS, DELAY_SLEWS, FlipFlop  # noqa: E402
from char.logic import Function, FunctionError  # noqa: E402
from char.netlist import NetlistError, Subcircuit, read_subcircuit  # noqa: E402
from char.waveform import MeasureError  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
LIMITS = REPOSITORY / "signoff" / "jetsam.limits.toml"
KIT_LEF = comb.spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def cell_of(name, functions=None):
    inputs, outputs, _ = (functions or comb.FUNCTIONS)[name]
    ports = list(outputs) + list(inputs) + ["VDD", "VSS"]
    return comb.combinational(Subcircuit(name, ports, ["X0 a b c d sg13_lv_nmos w=1u l=0.13u"]), functions)


# Liberty functions

@pytest.mark.parametrize("text, levels, value", [
    ("(!S*A0)+(S*A1)", {"S": 0, "A0": 1, "A1": 0}, 1),
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 1, "A1": 0}, 0),
    ("(A^B)", {"A": 1, "B": 1}, 0),
    ("A B + C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A' B", {"A": 0, "B": 1}, 1),
    # ^ binds tighter than &: (A ^ B) & C
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("(!PRBS&SIN)|(PRBS&(A^B))", {"A": 1, "B": 0, "SIN": 0, "PRBS": 1}, 1),
])
def test_functions_evaluate(text, levels, value):
    assert Function(text).value(levels) == value


@pytest.mark.parametrize("text", ["", "(A&B", "A&", "A$B", "A&|B", ")"])
def test_garbled_functions_fail(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_function_without_a_level_fails():
    with pytest.raises(FunctionError, match="no level for B"):
        Function("A&B").value({"A": 1})


# cell descriptions

def test_known_cells_have_their_functions():
    mux = cell_of("sg13g2_mux2_1")
    assert mux.inputs == ["A0", "A1", "S"] and list(mux.outputs) == ["X"]
    # states count up with S as the lowest bit
    assert [mux.value("X", state) for state in mux.states()] == [0, 0, 0, 1, 1, 0, 1, 1]
    prbs = cell_of("jetsam_prbsfb_1")
    assert prbs.value("Y", (1, 0, 0, 1)) == 1 and prbs.value("Y", (1, 1, 1, 1)) == 0
    assert prbs.value("Y", (1, 1, 1, 0)) == 1


def test_drive_scales_the_load_grid_but_its_least_load():
    assert cell_of("sg13g2_mux2_1").loads == DELAY_LOADS
    # the kit's own grid of sg13g2_buf_4
    assert cell_of("sg13g2_buf_4").loads == [0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2]


def test_netlist_without_the_cell():
    with pytest.raises(NetlistError, match="no subcircuit named sg13g2_mux2_1"):
        read_subcircuit(CASES / "char_no_cell.spice", "sg13g2_mux2_1")


def test_function_table_without_the_cell():
    sub = Subcircuit("sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"], [])
    with pytest.raises(comb.CellError, match="no combinational cell"):
        comb.combinational(sub)


def test_unknown_and_missing_pins():
    with pytest.raises(comb.CellError, match=r"unknown \['SE'\]"):
        comb.combinational(read_subcircuit(CASES / "char_comb_unknown_pin.spice", "sg13g2_mux2_1"))
    with pytest.raises(comb.CellError, match=r"lack \['S'\]"):
        comb.combinational(read_subcircuit(CASES / "char_comb_missing_pin.spice", "sg13g2_mux2_1"))


@pytest.mark.parametrize("entry, message", [
    ((["A"], {"X": "A&B"}, 1), "no inputs"),
    ((["A"], {"X": "A&"}, 1), "ends too early"),
    ((["A", "A"], {"X": "A"}, 1), "given twice"),
    ((["A"], {"X": "A"}, 0), "no whole number"),
])
def test_garbled_function_table_entries(entry, message):
    functions = {"cell_x": entry}
    sub = Subcircuit("cell_x", ["X", "A", "VDD", "VSS"], [])
    with pytest.raises(comb.CellError, match=message):
        comb.combinational(sub, functions)


def test_cli_stops_on_a_netlist_without_the_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char", "--cells", "sg13g2_mux2_1", "--work", str(tmp_path / "w"),
                             "--jobs", "1", "--out", str(tmp_path / "lib"), "--netlist", str(CASES / "char_no_cell.spice"),
                             "--lef", str(KIT_LEF)], cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no subcircuit named sg13g2_mux2_1" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_cli_stops_on_an_unknown_pin(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char", "--cells", "sg13g2_mux2_1", "--work", str(tmp_path / "w"),
                             "--jobs", "1", "--netlist", str(CASES / "char_comb_unknown_pin.spice"),
                             "--lef", str(KIT_LEF)], cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "unknown ['SE']" in result.stderr


# input changes, routes and groups

@pytest.mark.parametrize("name", list(comb.FUNCTIONS))
def test_route_makes_every_change_once(name):
    cell = cell_of(name)
    for events in (comb.timing_events(cell), comb.passive_events(cell)):
        moves = comb.route(events, len(cell.inputs))
        measured = [(before, index) for before, after, index in moves if index is not None]
        assert sorted(measured) == sorted(events)
        for (_, after, _), (before, _, _) in zip(moves, moves[1:]):
            assert after == before
        for before, after, index in moves:
            if index is not None:
                assert after == comb.toggled(before, index)


def test_route_refuses_a_change_without_its_reverse():
    with pytest.raises(comb.CellError, match="without their reverse"):
        comb.route({((0, 0), 0)}, 2)


def test_mux_groups_are_the_kits():
    cell = cell_of("sg13g2_mux2_1")
    found = [(g.related, g.sense, g.when) for g in (group for pin in cell.inputs
                                                    for group in comb.arc_groups(cell, "X", pin))]
    assert found == [("A0", "positive_unate", None), ("A1", "positive_unate", None),
                     ("S", "positive_unate", "!A0 & A1"), ("S", "negative_unate", "A0 & !A1"),
                     ("S", "non_unate", None)]
    passive = [(g.related, g.when) for pin in cell.inputs for g in comb.passive_groups(cell, pin)]
    assert passive == [("A0", "S"), ("A1", "!S"), ("S", "!A0 & !A1"), ("S", "A0 & A1")]
    # the group without a condition covers both side states, as the slowest must be in it
    assert comb.arc_groups(cell, "X", "S")[2].sides == [(0, 1, 0), (1, 0, 0)]
    assert comb.arc_groups(cell, "X", "A0")[0].sides == [(0, 0, 0), (0, 1, 0)]


def test_prbs_feedback_groups_leave_free_inputs_out_of_the_condition():
    cell = cell_of("jetsam_prbsfb_1")
    groups = comb.arc_groups(cell, "Y", "A")
    assert [(g.sense, g.when) for g in groups] == [("positive_unate", "!B & PRBS"), ("negative_unate", "B & PRBS"),
                                                  ("non_unate", None)]
    assert groups[0].sides == [(0, 0, 0, 1), (0, 0, 1, 1)]
    assert groups[0].sdf_cond == "B == 1'b0 && PRBS == 1'b1"
    assert len(comb.timing_events(cell)) == 32


def test_spine_driver_holds_the_other_buffers_low():
    cell = cell_of("jetsam_spinedrv_4")
    assert comb.arc_groups(cell, "CLK_SPINE", "PUF_B") == []
    assert [g.sides for g in comb.arc_groups(cell, "CLK_SPINE", "CLK")] == [[(0, 0, 0)]]
    assert len(comb.timing_events(cell)) == 6 and not comb.passive_events(cell)


def test_group_events_pair_the_output_edges():
    cell = cell_of("sg13g2_xor2_1")
    negative = comb.arc_groups(cell, "X", "A")[1]
    # with B high, A rising makes X fall
    assert comb.group_events(cell, negative) == [{"fall": ((0, 1), 0), "rise": ((1, 1), 0)}]


# worst picks

def test_worst_table_in_both_orders():
    slow = np.array([[2.0, 1.0], [3.0, 4.0]])
    fast = np.array([[1.0, 2.0], [3.5, 1.0]])
    expected = np.array([[2.0, 2.0], [3.5, 4.0]])
    assert np.array_equal(comb.worst_table([slow, fast]), expected)
    assert np.array_equal(comb.worst_table([fast, slow]), expected)
    with pytest.raises(MeasureError):
        comb.worst_table([slow, np.ones((2, 3))])
    with pytest.raises(MeasureError):
        comb.worst_table([slow, np.array([[1.0, np.nan], [1.0, 1.0]])])
    with pytest.raises(MeasureError):
        comb.worst_table([])


def test_worst_energy_keeps_one_state_an_entry():
    # state a: rise 3 + fall 1 = 4; state b: rise 1 + fall 2.5 = 3.5 at the first entry,
    # and the other way round at the second
    a = (np.array([3.0, 1.0]), np.array([1.0, 1.0]))
    b = (np.array([1.0, 2.0]), np.array([2.5, 2.5]))
    for pairs in ([a, b], [b, a]):
        rises, falls = comb.worst_energy(pairs)
        assert np.array_equal(rises, [3.0, 2.0]) and np.array_equal(falls, [1.0, 2.5])
    with pytest.raises(MeasureError):
        comb.worst_energy([])


def test_last_crossing_skips_a_glitch():
    time = np.linspace(0, 10, 10001)
    # up at 1 ns, back down at 3 ns, up for good at 6 ns
    wave = (np.clip(time - 1, 0, 0.1) - np.clip(time - 3, 0, 0.1) + np.clip(time - 6, 0, 0.1)) * 12
    assert math.isclose(comb.last_crossing(time, wave, 0.6, "rise", 0, 10), 6.05, abs_tol=1e-6)
    with pytest.raises(MeasureError):
        comb.last_crossing(time, wave, 0.6, "rise", 7, 10)


# measurements on made-up waveforms

def ramp(t, start, length, low, high):
    return np.clip(low + (high - low) * (t - start) / length, min(low, high), max(low, high))


def buffer_bench(loads=(0.001,)):
    corner = read_corners(LIMITS)[0]
    return comb.Bench(cell_of("sg13g2_buf_4"), corner, CASES / "char_no_cell.spice", runner=None,
                      slews=[0.0966], loads=list(loads))


def made_up_run(output_end=1.2, current=-1e-4):
    """A rise of A from 1.0 to 1.2 ns and of X from 1.1 to 1.4 ns, with a constant supply
    current over 1 to 1.5 ns."""
    time = np.linspace(0, 3, 30001)
    supply = np.where((time >= 1.0) & (time <= 1.5), current, 0.0)
    return {"time": time * 1e-9, "a_0": ramp(time, 1.0, 0.2, 0, 1.2),
            "x_0": ramp(time, 1.1, 0.3, 0, output_end), "i(vvdd_0)": supply, "i(va_0)": supply * 0}


def test_measure_by_hand():
    bench = buffer_bench()
    window = [((0,), (1,), 0, 0, 0.5, 3.0)]
    entry = bench.measure(made_up_run(), window, [0.001])[(((0,), 0), 0)]
    item = entry["loads"][0]
    # 50% of A at 1.1 ns, of X at 1.25 ns; X's 20% to 80% is 0.6 of 0.3 ns
    assert math.isclose(item["delay"], 0.15, abs_tol=1e-6)
    assert math.isclose(item["transition"], 0.18, abs_tol=1e-6)
    # 0.1 mA from 1.2 V for 0.5 ns is 60 fJ, less the 1 fF load's C VDD^2 of 1.44 fJ
    assert math.isclose(item["energy"], 0.06 - 0.00144, rel_tol=1e-3)


def test_output_just_inside_and_just_past_its_rail():
    bench = buffer_bench()
    window = [((0,), (1,), 0, 0, 0.5, 3.0)]
    bench.measure(made_up_run(output_end=1.2 * (1 - 0.0199)), window, [0.001])
    with pytest.raises(MeasureError, match="settle window too short"):
        bench.measure(made_up_run(output_end=1.2 * (1 - 0.0201)), window, [0.001])


def test_settle_window_follows_load_drive_and_supply():
    bench = buffer_bench(loads=(0.001, 1.2))
    # 1 ns and 24 ns a pF at 1.2 V, for a drive of 4
    assert math.isclose(bench.settle([0.001, 1.2]), 1.0 + 24.0 * 0.3, rel_tol=1e-9)


def test_sequence_places_every_move_in_its_window():
    cell = cell_of("sg13g2_mux2_1")
    corner = read_corners(LIMITS)[0]
    bench = comb.Bench(cell, corner, CASES / "char_no_cell.spice", runner=None, slews=[0.0966, 2.5074])
    waves, windows, stop = bench.sequence(bench.passive_moves, bench.slews, [0.001])
    measured = [w for w in windows if w[2] is not None]
    assert len(measured) == 2 * len(comb.passive_events(cell))
    for before, after, index, i, start, end in windows:
        for k, pin in enumerate(cell.inputs):
            level = np.interp(end, [t for t, _ in waves[pin].points], [v for _, v in waves[pin].points])
            assert level == pytest.approx(after[k], abs=1e-9)
    assert stop == windows[-1][-1]
    with pytest.raises(comb.CellError):
        bench.sequence([((0, 0, 0), (1, 0, 0), 0), ((0, 0, 0), (0, 1, 0), 1)], [0.0966], [0.001])


# Liberty

def made_up_result(name="sg13g2_xor2_1"):
    """A characterisation result with made-up tables, in the form combinational.characterise
    returns."""
    cell = cell_of(name)
    corner = read_corners(LIMITS)[0]
    grid = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.001)
    result = {"kind": "combinational", "cell": cell, "corner": corner, "slews": DELAY_SLEWS,
              "loads": cell.loads, "arcs": [], "passive": []}
    for output in cell.outputs:
        for related in cell.inputs:
            for n, group in enumerate(comb.arc_groups(cell, output, related)):
                result["arcs"].append((group, {(edge, quantity): grid + 0.1 * n + 0.01 * m
                                               for m, (edge, quantity) in enumerate(
                                                   (e, q) for e in ("rise", "fall")
                                                   for q in ("delay", "transition", "energy"))}))
    for related in cell.inputs:
        for group in comb.passive_groups(cell, related):
            result["passive"].append((group, {"rise": np.arange(7) * 1e-4, "fall": np.arange(7) * 2e-4}))
    result["leakage"] = {comb.when_text(zip(cell.inputs, state)): 100.0 + k for k, state in enumerate(cell.states())}
    result["capacitance"] = {pin: {"rise": 0.003, "fall": 0.0031} for pin in cell.inputs}
    return result


def test_liberty_of_a_combinational_cell():
    result = made_up_result("sg13g2_mux2_1")
    text = liberty.library("t", result["corner"], [result], {"sg13g2_mux2_1": 18.144})
    assert text.count("timing () {") == 5
    assert 'when : "!A0 & A1";' in text and "sdf_cond : \"A0 == 1'b0 && A1 == 1'b1\";" in text
    assert text.count("timing_sense : non_unate;") == 1
    assert 'function : "(!S&A0)|(S&A1)";' in text
    assert text.count("leakage_power () {") == 8
    assert text.count("passive_POWER_7x1ds1") >= 8


def test_liberty_of_a_drive_4_cell_has_its_own_loads():
    result = made_up_result("sg13g2_buf_4")
    text = liberty.library("t", result["corner"], [result], {"sg13g2_buf_4": 14.5152})
    assert 'index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");' in text
    assert "max_capacitance : 1.2;" in text
    # the templates keep the kit's grid of a drive of 1
    assert "default_max_capacitance : 0.3;" in text


def test_liberty_refuses_cells_at_different_slews():
    a, b = made_up_result(), made_up_result("sg13g2_buf_4")
    b["slews"] = DELAY_SLEWS[:-1] + [2.6]
    with pytest.raises(liberty.LibertyError, match="different slews"):
        liberty.library("t", a["corner"], [a, b], {"sg13g2_xor2_1": 1, "sg13g2_buf_4": 1})


def test_liberty_refuses_an_input_without_capacitance():
    result = made_up_result()
    del result["capacitance"]["B"]
    with pytest.raises(liberty.LibertyError, match="input B"):
        liberty.library("t", result["corner"], [result], {"sg13g2_xor2_1": 1})


def fake_flop_result():
    """A flip-flop result with made-up numbers that vary by entry, for the Liberty writer."""
    cell = FlipFlop("jetsam_pufdff_1", ["D", "CLK", "PUF_B", "Q", "Q_N", "VDD", "VSS"],
                    {"Q": 1, "Q_N": -1}, {"PUF_B": 1})
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25.0}
    grid = np.add.outer(np.arange(7) * 0.01, np.arange(7) * 0.001)
    result = {"cell": cell, "corner": corner, "slews": DELAY_SLEWS, "loads": DELAY_LOADS,
              "constraint_slews": CONSTRAINT_SLEWS, "arcs": {}, "constraints": {}, "pulse": {}}
    for n, pin in enumerate(cell.outputs):
        for m, edge in enumerate(("rise", "fall")):
            for k, quantity in enumerate(("delay", "transition", "energy")):
                result["arcs"][(pin, edge, quantity)] = grid + 0.1 * (n + 1) + 0.01 * m + 0.001 * k
    small = np.add.outer(np.arange(4) * 0.002, np.arange(4) * -0.001)
    for k, kind in enumerate(("setup", "hold")):
        for m, edge in enumerate(("rise", "fall")):
            result["constraints"][(kind, edge)] = small + 0.01 * k - 0.003 * m
    result["pulse"] = {1: np.array([0.1, 0.2, 0.3, 0.4]), 0: np.array([0.15, 0.25, 0.35, 0.45])}
    passive = {}
    for n, (pin, when) in enumerate((("CLK", "!D & !Q"), ("CLK", "D & Q"), ("D", "CLK"), ("D", "!CLK"),
                                     ("PUF_B", "CLK"))):
        for m, edge in enumerate(("rise", "fall")):
            passive[(pin, edge, when)] = [{"energy": 0.001 * (n + 1) + 0.0001 * m + 0.00001 * i}
                                          for i in range(7)]
    result["passive"] = passive
    result["leakage"] = {state: 300.0 + 7 * k for k, state in enumerate(
        ["!CLK & !D & !Q", "!CLK & D & !Q", "CLK & !D & !Q", "CLK & D & !Q",
         "!CLK & !D & Q", "!CLK & D & Q", "CLK & !D & Q", "CLK & D & Q"])}
    result["capacitance"] = {"D": {"rise": 0.0068, "fall": 0.0069}, "CLK": {"rise": 0.003, "fall": 0.0031},
                             "PUF_B": {"rise": 0.0021, "fall": 0.002}}
    return result


def test_flip_flop_liberty_is_unchanged():
    # char_flop_golden.lib was written from this result by the Liberty writer of commit f400979,
    # before the library took combinational cells
    result = fake_flop_result()
    text = liberty.library("jetsam_typ_1p20V_25C", result["corner"], [result],
                           {"jetsam_pufdff_1": 70.7616, "jetsam_tapcap": 3.6288}, ["jetsam_tapcap"],
                           generator="python3 -m char --cells jetsam_pufdff_1 --physical jetsam_tapcap")
    assert text == (CASES / "char_flop_golden.lib").read_text()


def test_flip_flop_and_combinational_cells_in_one_library(tmp_path):
    flop, mux, buffer = fake_flop_result(), made_up_result("sg13g2_mux2_1"), made_up_result("sg13g2_buf_4")
    text = liberty.library("t", flop["corner"], [buffer, flop, mux],
                           {"jetsam_pufdff_1": 70.7616, "sg13g2_mux2_1": 18.144, "sg13g2_buf_4": 14.5152})
    flop_alone = liberty.library("t", flop["corner"], [flop], {"jetsam_pufdff_1": 70.7616})
    start = flop_alone.index("  cell (jetsam_pufdff_1)")
    assert flop_alone[start:-2] in text
    assert text.index("cell (sg13g2_buf_4)") < text.index("cell (jetsam_pufdff_1)") < text.index("cell (sg13g2_mux2_1)")
    assert "default_max_capacitance : 0.3;" in text

    # OpenSTA reads it without a warning and Yosys reads it
    path = tmp_path / "t.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not installed"
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), result.stdout + result.stderr
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


# summary figures

def test_summary_takes_the_slowest_group_at_the_drives_point():
    from char.__main__ import combinational_summary
    result = made_up_result("sg13g2_buf_4")
    figures = combinational_summary(result, 14.5152)
    assert figures["compare_load_pf"] == 0.0936
    # grid entry (1, 1) of the cell_rise table of the group, 0.01 + 0.001
    assert math.isclose(figures["a_to_x_rise_ns"], 0.011, abs_tol=1e-12)
    mux = combinational_summary(made_up_result("sg13g2_mux2_1"), 18.144)
    # S's group without a condition is its third, so 0.2 above the grid
    assert math.isclose(mux["s_to_x_rise_ns"], 0.211, abs_tol=1e-12)
    assert mux["leakage_pw"] == pytest.approx(103.5)


# tables against the kit's Liberty

def test_kit_tables_against_themselves_and_ours(tmp_path):
    from char.compare import KIT_LIB
    from char.kitref import errors, report
    from char.specify import Library, read_liberty
    kit = Library(read_liberty(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"), "kit")
    found = errors(kit, kit, "sg13g2_mux2_1")
    assert set(found) == {("delay", "state"), ("delay", "slowest"), ("slew", "state"), ("slew", "slowest")}
    # A0, A1 and S's two conditions give 4 groups of 2 tables of 49 entries; S's plain group 2 more
    assert len(found[("delay", "state")]) == 4 * 2 * 49 and len(found[("delay", "slowest")]) == 2 * 49
    assert all(value == 0 for entries in found.values() for value, _ in entries)

    result = made_up_result("sg13g2_buf_4")
    path = tmp_path / "ours.lib"
    path.write_text(liberty.library("t", result["corner"], [result], {"sg13g2_buf_4": 14.5152}))
    lines = report(path, "typ_1p20V_25C", ["sg13g2_buf_4"])
    assert len(lines) == 2 and "98 entries" in lines[0]
    # the made-up delays lie far below the kit's, which the median must show
    assert "median -" in lines[0]


def test_kit_tables_of_another_grid_or_cell_fail(tmp_path):
    from char.compare import KIT_LIB, CompareError
    from char.kitref import errors
    from char.specify import Library, SpecifyError, read_liberty
    kit = Library(read_liberty(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"), "kit")
    result = made_up_result("sg13g2_buf_4")
    result["loads"] = DELAY_LOADS
    path = tmp_path / "ours.lib"
    path.write_text(liberty.library("t", result["corner"], [result], {"sg13g2_buf_4": 14.5152}))
    with pytest.raises(CompareError, match="grids differ"):
        errors(Library(read_liberty(path), "ours"), kit, "sg13g2_buf_4")
    with pytest.raises(SpecifyError, match="no cell sg13g2_mux2_1"):
        errors(Library(read_liberty(path), "ours"), kit, "sg13g2_mux2_1")
    xor = made_up_result("sg13g2_xor2_1")
    xor["arcs"] = [(group, tables) for group, tables in xor["arcs"] if group.when != "B"]
    path.write_text(liberty.library("t", xor["corner"], [xor], {"sg13g2_xor2_1": 14.5152}))
    with pytest.raises(CompareError, match="differ in the arcs"):
        errors(Library(read_liberty(path), "ours"), kit, "sg13g2_xor2_1")


def test_specify_of_a_drive_4_cell_takes_the_scaled_load(tmp_path):
    from char.specify import drive_of, rewrite
    result = made_up_result("sg13g2_buf_4")
    path = tmp_path / "buf.lib"
    path.write_text(liberty.library("t", result["corner"], [result], {"sg13g2_buf_4": 14.5152}))
    model = tmp_path / "buf.v"
    model.write_text("module sg13g2_buf_4 (A, X);\n\tinput A;\n\toutput X;\n\tspecify\n"
                     "\t\t(A => X) = (0.0, 0.0);\n\tendspecify\nendmodule\n")
    _, text, _ = rewrite(path, model)
    # entry (1, 1): 0.0966 ns and 0.0936 pF; the rise group's tables start 0.01 and 0.03 above the grid
    assert "(A => X) = (0.0110, 0.0410);" in text
    assert drive_of([0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2], 1.0) == 4
    assert drive_of(DELAY_LOADS, 1.0) == 1
    # a grid scaled unevenly is no drive's
    assert drive_of([0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.3], 1.0) == 1
