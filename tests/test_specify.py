import re
import subprocess
import sys

import pytest

from conftest import REPOSITORY

CASE = REPOSITORY / "tests" / "cases" / "specify_typ.lib"
MODEL = REPOSITORY / "cells" / "jetsam_pufdff_1" / "jetsam_pufdff_1.v"

BLANK = """`timescale 1ns/10ps
module jetsam_pufdff_1 (D, CLK, PUF_B, Q, Q_N);
	input D, CLK, PUF_B;
	output Q, Q_N;
	reg notifier;
	wire delayed_D, delayed_CLK;
	specify
		// numbers are written by char/specify.py, not by hand
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		(posedge CLK => (Q_N -: D)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
"""

# the case Liberty's entries at the grid points, rounded to 4 decimals
WRITTEN = [
    "(posedge CLK => (Q +: D)) = (0.3110, 0.2610);",
    "(posedge CLK => (Q_N -: D)) = (0.3610, 0.2911);",
    "$setuphold (posedge CLK, posedge D, 0.1234, -0.0468, notifier,,, delayed_CLK, delayed_D);",
    "$setuphold (posedge CLK, negedge D, 0.1357, 0.0246, notifier,,, delayed_CLK, delayed_D);",
    "$width (posedge CLK, 0.4321, 0, notifier);",
    "$width (negedge CLK, 0.3579, 0, notifier);",
]

DECIMAL = re.compile(r"-?\d+\.\d+")
TABLE = re.compile(r'index_1 \("(?P<index_1>[^"]*)"\);\s*(?:index_2 \("(?P<index_2>[^"]*)"\);\s*)?'
                   r'values \( \\\n(?P<rows>(?:\s*"[^"]*",? \\\n)+)(?P<tail>\s*\);)')


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "char.specify", *map(str, arguments)],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=30)


def specify_lines(text):
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.strip() == "specify")
    last = next(k for k, line in enumerate(lines) if line.strip() == "endspecify")
    return [line.strip() for line in lines[first + 1:last] if line.strip() and not line.strip().startswith("//")]


UP_TO_DATE = BLANK
for blank_line, written_line in zip(specify_lines(BLANK), WRITTEN):
    UP_TO_DATE = UP_TO_DATE.replace(blank_line, written_line)


def masked(text):
    return DECIMAL.sub("#", text)


def write(tmp_path, liberty=None, verilog=BLANK):
    liberty_path = tmp_path / "case.lib"
    liberty_path.write_text(CASE.read_text() if liberty is None else liberty)
    verilog_path = tmp_path / "model.v"
    verilog_path.write_bytes(verilog.encode())
    return liberty_path, verilog_path


def edit_tables(text, change, only=None):
    """Rewrite each table, or each whose first line holds `only`, by change(index_1, index_2, rows)."""
    def replace(match):
        opening = text[text.rfind("\n", 0, text.rfind("\n", 0, match.start())):match.start()]
        if only is not None and only not in opening:
            return match.group()
        index_1 = [float(value) for value in match.group("index_1").split(",")]
        index_2 = [float(value) for value in match.group("index_2").split(",")] if match.group("index_2") else None
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group("rows"))]
        index_1, index_2, rows = change(index_1, index_2, rows)
        head = f'index_1 ("{", ".join(f"{value:g}" for value in index_1)}");\n'
        if index_2 is not None:
            head += f'index_2 ("{", ".join(f"{value:g}" for value in index_2)}");\n'
        body = ", \\\n".join('"' + ", ".join(f"{value:.9g}" for value in row) + '"' for row in rows)
        return f"{head}values ( \\\n{body} \\\n{match.group('tail')}"
    result, count = TABLE.subn(replace, text)
    assert count, "no table matched"
    return result


def test_numbers_come_from_the_right_entries(tmp_path):
    liberty, verilog = write(tmp_path)
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    assert specify_lines(verilog.read_text()) == WRITTEN


def test_only_numbers_change_in_the_model(tmp_path):
    # zero the model's own numbers first, so that every one of them has to be written
    text = MODEL.read_text()
    first, last = text.index("\tspecify\n"), text.index("endspecify")
    blank = text[:first] + DECIMAL.sub("0.0", text[first:last]) + text[last:]
    liberty, verilog = write(tmp_path, verilog=blank)
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    rewritten = verilog.read_text()
    assert rewritten[:first] == blank[:first]
    assert rewritten.endswith(blank[last:])
    assert masked(rewritten) == masked(blank)
    assert specify_lines(rewritten) == WRITTEN


def test_line_ends_and_comments_stay(tmp_path):
    blank = BLANK.replace("(0.0, 0.0);\n", "(0.0, 0.0);  // CLK to Q\n", 1).replace("\n", "\r\n")
    liberty, verilog = write(tmp_path, verilog=blank)
    assert run(liberty, verilog).returncode == 0
    rewritten = verilog.read_bytes().decode()
    assert masked(rewritten) == masked(blank)
    assert "(0.3110, 0.2610);  // CLK to Q\r\n" in rewritten


def test_check_passes_on_an_up_to_date_file(tmp_path):
    liberty, verilog = write(tmp_path, verilog=UP_TO_DATE)
    result = run(liberty, verilog, "--check")
    assert result.returncode == 0, result.stderr
    assert verilog.read_bytes() == UP_TO_DATE.encode()
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    assert verilog.read_bytes() == UP_TO_DATE.encode()


@pytest.mark.parametrize("stale", [
    BLANK,
    # the written format is fixed, so an equal value spelled otherwise is stale too
    UP_TO_DATE.replace("(0.3110, 0.2610)", "(0.311, 0.2610)"),
])
def test_check_fails_on_a_stale_file(tmp_path, stale):
    liberty, verilog = write(tmp_path, verilog=stale)
    result = run(liberty, verilog, "--check")
    assert result.returncode == 1
    assert "is stale" in result.stderr
    assert verilog.read_bytes() == stale.encode()


def test_index_values_are_found_by_value(tmp_path):
    # Rotated indexes, with rows and columns rotated alike, hold the same tables. The grid points
    # move to rows and columns of unequal number, so reading a row as a column fails.
    def rotate(values, shift):
        shift %= len(values)
        return values[-shift:] + values[:-shift]

    def move(index_1, index_2, rows):
        rows = rotate(rows, 2)
        if index_2 is None:
            return rotate(index_1, 2), None, [rotate(rows[0], 2)]
        return rotate(index_1, 2), rotate(index_2, 5), [rotate(row, 5) for row in rows]

    liberty, verilog = write(tmp_path, liberty=edit_tables(CASE.read_text(), move))
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    assert specify_lines(verilog.read_text()) == WRITTEN


def test_template_variables_set_the_axes(tmp_path):
    # load as index_1 and slew as index_2, with every delay table transposed to match
    def transpose(index_1, index_2, rows):
        return index_2, index_1, [list(column) for column in zip(*rows)]

    text = edit_tables(CASE.read_text(), transpose, only="delay_template_7x7")
    text = text.replace("    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                        "    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    liberty, verilog = write(tmp_path, liberty=text)
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    assert specify_lines(verilog.read_text()) == WRITTEN


def test_units_are_converted(tmp_path):
    # every index and entry goes up by 1000: slews and times from ns to ps, loads from pF to fF
    def scale(index_1, index_2, rows):
        index_2 = [value * 1000 for value in index_2] if index_2 else None
        return [value * 1000 for value in index_1], index_2, [[value * 1000 for value in row] for row in rows]

    text = edit_tables(CASE.read_text(), scale)
    text = text.replace('time_unit : "1ns";', 'time_unit : "1ps";').replace("(1,pf)", "(1,ff)")
    liberty, verilog = write(tmp_path, liberty=text)
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    assert specify_lines(verilog.read_text()) == WRITTEN


def test_grid_point_tolerance(tmp_path):
    # 5e-7 off matches and 2e-6 off does not, against a relative tolerance of 1e-6
    near = CASE.read_text().replace('"0.0186, 0.0966,', '"0.0186, 0.09660005,')
    liberty, verilog = write(tmp_path, liberty=near)
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr

    far = CASE.read_text().replace('"0.0186, 0.0966,', '"0.0186, 0.0966002,')
    liberty, verilog = write(tmp_path, liberty=far)
    result = run(liberty, verilog)
    assert result.returncode == 2
    assert "no grid point 0.0966 in index_1" in result.stderr


def test_cell_option(tmp_path):
    renamed = BLANK.replace("module jetsam_pufdff_1", "module jetsam_other_1")
    liberty, verilog = write(tmp_path, verilog=renamed)
    result = run(liberty, verilog)
    assert result.returncode == 2
    assert "no cell jetsam_other_1" in result.stderr
    assert verilog.read_bytes() == renamed.encode()
    result = run(liberty, verilog, "--cell", "jetsam_pufdff_1")
    assert result.returncode == 0, result.stderr
    assert specify_lines(verilog.read_text()) == WRITTEN


def remove_group(text, start):
    """The text without the group whose first line begins at start."""
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[:start] + text[text.index("\n", position) + 1:]
    raise AssertionError(f"the group at {start} is not closed")


def pin_span(text, pin):
    start = text.index(f"    pin ({pin}) {{")
    return start, text.index("\n    }\n", start)


def in_pin(text, pin, old, new):
    start, end = pin_span(text, pin)
    part = text[start:end]
    assert old in part, old
    return text[:start] + part.replace(old, new, 1) + text[end:]


def without_timing(text, pin, timing_type):
    start, end = pin_span(text, pin)
    position = text.index(f"timing_type : {timing_type};", start, end)
    return remove_group(text, text.rindex("      timing () {", start, position))


def without_table(text, pin, table):
    start, end = pin_span(text, pin)
    return remove_group(text, text.index(f"        {table} (", start, end))


CASE_TEXT = CASE.read_text()

LIBERTY_FAULTS = {
    "no cell": (CASE_TEXT.replace("cell (jetsam_pufdff_1)", "cell (jetsam_other_1)"),
                "no cell jetsam_pufdff_1"),
    "no pin": (CASE_TEXT.replace("pin (Q_N)", "pin (QN)"), "has no pin Q_N"),
    "no table": (without_table(CASE_TEXT, "Q_N", "cell_fall"), "has no cell_fall table"),
    "no setup group": (without_timing(CASE_TEXT, "D", "setup_rising"),
                       "no timing group with related_pin CLK and timing_type setup_rising"),
    "no width group": (without_timing(CASE_TEXT, "CLK", "min_pulse_width"),
                       "timing_type min_pulse_width"),
    "other related pin": (in_pin(CASE_TEXT, "D", 'related_pin : "CLK";\n        timing_type : hold_rising;',
                                 'related_pin : "PUF_B";\n        timing_type : hold_rising;'),
                          "no timing group with related_pin CLK and timing_type hold_rising"),
    "two groups": (CASE_TEXT.replace("timing_type : hold_rising;", "timing_type : setup_rising;"),
                   "has 2 timing groups"),
    "delay grid point": (in_pin(CASE_TEXT, "Q", '"0.001, 0.0234,', '"0.001, 0.0235,'),
                         "no grid point 0.0234 in index_2"),
    "constraint grid point": (in_pin(CASE_TEXT, "D", 'index_2 ("0.0186,', 'index_2 ("0.0187,'),
                              "no grid point 0.0186 in index_2"),
    "width grid point": (in_pin(CASE_TEXT, "CLK", 'index_1 ("0.0186,', 'index_1 ("0.0185,'),
                         "no grid point 0.0186 in index_1"),
    "garbled entry": (CASE_TEXT.replace("0.31103", "0.31l03"), "garbled number '0.31l03'"),
    "garbled index": (in_pin(CASE_TEXT, "Q", "0.6408", "0.64.08"), "garbled number '0.64.08'"),
    "empty entry": (CASE_TEXT.replace("0.1234, 0.1334", "0.1234, , 0.1334"), "garbled number ''"),
    "short row": (CASE_TEXT.replace("0.31003, 0.31103, 0.31203", "0.31003, 0.31103"),
                  "values has rows of 7 6 7 7 7 7 7 numbers, expected 7 rows of 7"),
    "missing row": (CASE_TEXT.replace('            "0.2234, 0.2334, 0.2434, 0.2534", \\\n', ""),
                    "values has rows of 4 4 4 numbers, expected 4 rows of 4"),
    "no values": (in_pin(CASE_TEXT, "CLK", "values (", "value ("), "no values"),
    "undefined template": (CASE_TEXT.replace("lu_table_template (width_template_4)", "lu_table_template (width_4)"),
                           "template width_template_4 is not defined"),
    "scalar table": (in_pin(CASE_TEXT, "CLK", "rise_constraint (width_template_4)", "rise_constraint (scalar)"),
                     "is a scalar table"),
    "wrong variable": (CASE_TEXT.replace("variable_2 : total_output_net_capacitance;",
                                         "variable_2 : total_output_net_resistance;"),
                       "expected (input_net_transition, total_output_net_capacitance)"),
    "garbled time unit": (CASE_TEXT.replace('time_unit : "1ns";', 'time_unit : "1 nanosecond";'),
                          "time_unit '1 nanosecond'"),
    "no capacitance unit": (CASE_TEXT.replace("  capacitive_load_unit (1,pf);\n", ""), "no capacitive_load_unit"),
    "negative delay": (CASE_TEXT.replace("0.31103", "-0.31103"), "is negative"),
    "group not closed": (CASE_TEXT.rstrip().rstrip("}"), "is not closed"),
    "stray brace": (CASE_TEXT + "}\n", "'}' without an open group"),
    "comment not closed": (CASE_TEXT.replace("/* made-up values for the tests of char/specify.py */",
                                             "/* made-up values"), "comment is not closed"),
    "not a library": ("cell (jetsam_pufdff_1) {\n}\n", "expected one library group, found 0"),
}


@pytest.mark.parametrize("name", LIBERTY_FAULTS)
def test_liberty_fault_fails_and_leaves_the_model(tmp_path, name):
    text, message = LIBERTY_FAULTS[name]
    assert text != CASE_TEXT
    liberty, verilog = write(tmp_path, liberty=text)
    result = run(liberty, verilog)
    assert result.returncode == 2, result.stdout
    assert message in result.stderr
    assert verilog.read_bytes() == BLANK.encode()


VERILOG_FAULTS = {
    "no specify block": (BLANK.replace("\tspecify\n", "").replace("\tendspecify\n", ""), "no specify block"),
    "no endspecify": (BLANK.replace("\tendspecify\n", ""), "no specify block"),
    "two specify blocks": (BLANK.replace("endmodule", "specify\nendspecify\nendmodule"), "more than one specify block"),
    # a plain path is a combinational arc, which a flip-flop's Liberty does not have
    "plain path": (BLANK.replace("(posedge CLK => (Q +: D))", "(CLK => Q)"),
                   "no timing group with related_pin CLK and timing_type combinational"),
    "other check": (BLANK.replace("$width (negedge CLK, 0.0, 0, notifier);",
                                  "$recrem (posedge PUF_B, posedge CLK, 0.0, 0.0, notifier);"),
                    "specify line not recognised"),
    "split line": (BLANK.replace("(posedge CLK => (Q +: D)) = (0.0, 0.0);", "(posedge CLK => (Q +: D)) =\n(0.0, 0.0);"),
                   "specify line not recognised"),
    "one delay": (BLANK.replace("(Q +: D)) = (0.0, 0.0);", "(Q +: D)) = (0.0);"), "takes 2 numbers (rise, fall), found 1"),
    "three delays": (BLANK.replace("(Q +: D)) = (0.0, 0.0);", "(Q +: D)) = (0.0, 0.0, 0.0);"),
                     "takes 2 numbers (rise, fall), found 3"),
    "min typ max": (BLANK.replace("(Q +: D)) = (0.0, 0.0);", "(Q +: D)) = (0.0:0.1:0.2, 0.0);"),
                    "garbled number '0.0:0.1:0.2'"),
    "garbled delay": (BLANK.replace("(Q_N -: D)) = (0.0, 0.0);", "(Q_N -: D)) = (0.0.0, 0.0);"),
                      "garbled number '0.0.0'"),
    "one limit": (BLANK.replace("posedge D, 0.0, 0.0, notifier,,,", "posedge D, 0.0, notifier,,,"),
                  "garbled number 'notifier'"),
    "width without limit": (BLANK.replace("$width (negedge CLK, 0.0, 0, notifier);", "$width (negedge CLK);"),
                            "$width needs an event and a limit, found 1 argument"),
    "level event": (BLANK.replace("$width (negedge CLK,", "$width (CLK,"), "needs edge events"),
    "empty block": ("module jetsam_pufdff_1 ();\n\tspecify\n\tendspecify\nendmodule\n", "holds no numbers"),
}


@pytest.mark.parametrize("name", VERILOG_FAULTS)
def test_verilog_fault_fails_and_leaves_the_file(tmp_path, name):
    text, message = VERILOG_FAULTS[name]
    assert text != BLANK
    liberty, verilog = write(tmp_path, verilog=text)
    result = run(liberty, verilog)
    assert result.returncode == 2, result.stdout
    assert message in result.stderr
    assert verilog.read_bytes() == text.encode()


def test_missing_files_fail(tmp_path):
    liberty, verilog = write(tmp_path)
    result = run(tmp_path / "absent.lib", verilog)
    assert result.returncode == 2
    assert "cannot read the Liberty file" in result.stderr
    assert verilog.read_bytes() == BLANK.encode()
    result = run(liberty, tmp_path / "absent.v")
    assert result.returncode == 2
    assert "cannot read the Verilog file" in result.stderr


DFF_CASE = REPOSITORY / "tests" / "cases" / "specify_dff_typ.lib"
DFF_MODEL = REPOSITORY / "cells" / "jetsam_dff_1" / "jetsam_dff_1.v"

# the dff case Liberty's entries at the grid points, rounded to 4 decimals
DFF_WRITTEN = [
    "(posedge CLK => (Q +: D)) = (0.2410, 0.1910);",
    "(posedge CLK => (Q_N -: D)) = (0.2910, 0.2211);",
    "$setuphold (posedge CLK, posedge D, 0.1434, -0.0268, notifier,,, delayed_CLK, delayed_D);",
    "$setuphold (posedge CLK, negedge D, 0.1557, 0.0446, notifier,,, delayed_CLK, delayed_D);",
    "$width (posedge CLK, 0.3621, 0, notifier);",
    "$width (negedge CLK, 0.2879, 0, notifier);",
]


def test_dff_model_is_filled_from_its_cell(tmp_path):
    text = DFF_MODEL.read_text()
    liberty, verilog = write(tmp_path, liberty=DFF_CASE.read_text(), verilog=text)
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    rewritten = verilog.read_text()
    assert masked(rewritten) == masked(text)
    assert specify_lines(rewritten) == DFF_WRITTEN
    result = run(liberty, verilog, "--check")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("liberty_case, model, cell", [
    (CASE, DFF_MODEL, "jetsam_dff_1"),
    (DFF_CASE, MODEL, "jetsam_pufdff_1"),
])
def test_model_without_its_cell_fails(tmp_path, liberty_case, model, cell):
    text = model.read_text()
    liberty, verilog = write(tmp_path, liberty=liberty_case.read_text(), verilog=text)
    for options in ([], ["--check"]):
        result = run(liberty, verilog, *options)
        assert result.returncode == 2, result.stdout
        assert f"no cell {cell} in the library" in result.stderr
        assert verilog.read_bytes() == text.encode()


# combinational paths

COMBINATIONAL_CASE = REPOSITORY / "tests" / "cases" / "specify_comb.lib"

COMBINATIONAL = """module jetsam_scanmux_1 (SI, PD, LOAD, Y);
	input SI, PD, LOAD;
	output Y;
	specify
		(SI => Y) = (0.0, 0.0);
		(PD +=> Y) = (0.0, 0.0);
		if (SI == 1'b0 && PD == 1'b1) (LOAD => Y) = (0.0, 0.0);
		if (SI & !PD) (LOAD => Y) = (0.0, 0.0);
		(LOAD => Y) = (0.0, 0.0);
	endspecify
endmodule
"""

# each group's entry at the grid point: 0.1 + 0.02 a group, and 0.005 more for the fall
COMBINATIONAL_WRITTEN = [
    "(SI => Y) = (0.1000, 0.1050);",
    "(PD +=> Y) = (0.1200, 0.1250);",
    "if (SI == 1'b0 && PD == 1'b1) (LOAD => Y) = (0.1400, 0.1450);",
    "if (SI & !PD) (LOAD => Y) = (0.1600, 0.1650);",
    "(LOAD => Y) = (0.1800, 0.1850);",
]


def test_combinational_paths_take_their_groups(tmp_path):
    liberty, verilog = write(tmp_path, COMBINATIONAL_CASE.read_text(), COMBINATIONAL)
    result = run(liberty, verilog)
    assert result.returncode == 0, result.stderr
    assert specify_lines(verilog.read_text()) == COMBINATIONAL_WRITTEN


@pytest.mark.parametrize("condition, message", [
    ("SI == 1'b1 && PD == 1'b1", "no timing group with related_pin LOAD, timing_type combinational and when"),
    ("SI | PD", "no product of input levels"),
    ("SI && !SI", "gives a pin two levels"),
    ("SI == 2'b10", "no product of input levels"),
])
def test_combinational_condition_without_its_group_fails(tmp_path, condition, message):
    text = COMBINATIONAL.replace("SI == 1'b0 && PD == 1'b1", condition)
    liberty, verilog = write(tmp_path, COMBINATIONAL_CASE.read_text(), text)
    result = run(liberty, verilog)
    assert result.returncode == 2
    assert message in result.stderr
    assert verilog.read_text() == text


def test_when_levels_of_the_kits_forms():
    from char.specify import when_levels
    assert when_levels("(!A0 * A1)") == frozenset({("A0", 0), ("A1", 1)})
    assert when_levels("!A0 & A1") == frozenset({("A0", 0), ("A1", 1)})
    assert when_levels("A'&B") == frozenset({("A", 0), ("B", 1)})
    assert when_levels("A|B") is None
