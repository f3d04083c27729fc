"""Rewrite the numbers in the specify block of a cell's Verilog model from its Liberty tables."""

import argparse
import bisect
import math
import re
import sys
from pathlib import Path

# grid points, in ns and pF
DELAY_SLEW = 0.0966
DELAY_LOAD = 0.0234
CONSTRAINT_SLEW = 0.0186

# accepted template variables and value of each axis
POINTS = {
    "delay": ((("input_net_transition",), DELAY_SLEW), (("total_output_net_capacitance",), DELAY_LOAD)),
    "constraint": ((("constrained_pin_transition",), CONSTRAINT_SLEW), (("related_pin_transition",), CONSTRAINT_SLEW)),
    "width": ((("constrained_pin_transition", "related_pin_transition"), CONSTRAINT_SLEW),),
}

# the kit's load grid of a drive of 1, in pF
KIT_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

DECIMALS = 4
RELATIVE_TOLERANCE = 1e-6

TIME_UNITS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0}
CAPACITANCE_UNITS = {"ff": 0.001, "pf": 1.0}

LIBERTY_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VERILOG_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class SpecifyError(RuntimeError):
    pass


# Liberty reader

class Group:
    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def label(self):
        return f"{self.kind} ({', '.join(self.arguments)}) at line {self.line}"


class LibertyParser:
    SPACE = re.compile(r"(?:\s+|\\\r?\n|/\*.*?\*/|//[^\n]*)*", re.DOTALL)
    NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.\-\[\]]*")
    VALUE = re.compile(r'(?:"(?:[^"\\\n]|\\[\s\S])*"|\\\r?\n|[^";}\n])*')
    ARGUMENT_PIECE = re.compile(r'"(?:[^"\\]|\\.)*"|\\\r?\n|[^"()\\]+|\\|\(|\)')

    def __init__(self, text, path):
        self.text = text
        self.path = path
        self.position = 0
        self.line_starts = [0] + [match.end() for match in re.finditer(r"\n", text)]

    def line(self, position=None):
        return bisect.bisect_right(self.line_starts, self.position if position is None else position)

    def fail(self, message, position=None):
        raise SpecifyError(f"{self.path}:{self.line(position)}: {message}")

    def skip(self):
        self.position = self.SPACE.match(self.text, self.position).end()
        if self.text.startswith("/*", self.position):
            self.fail("comment is not closed")

    def parse(self):
        top = Group("file", [], 1)
        self.body(top, closed=False)
        libraries = [group for group in top.groups if group.kind == "library"]
        if len(libraries) != 1:
            raise SpecifyError(f"{self.path}: expected one library group, found {len(libraries)}")
        return libraries[0]

    def body(self, group, closed):
        while True:
            self.skip()
            if self.position >= len(self.text):
                if closed:
                    self.fail(f"{group.label()} is not closed with '}}'")
                return
            if self.text[self.position] == "}":
                if not closed:
                    self.fail("'}' without an open group")
                self.position += 1
                return
            start = self.position
            name = self.NAME.match(self.text, self.position)
            if not name:
                self.fail(f"unexpected {self.text[self.position]!r}")
            self.position = name.end()
            self.skip()
            following = self.text[self.position:self.position + 1]
            if following == ":":
                self.position += 1
                value = self.VALUE.match(self.text, self.position)
                self.position = value.end()
                if self.text.startswith(";", self.position):
                    self.position += 1
                group.attributes[name.group()] = (unquote(value.group().strip()), self.line(start))
            elif following == "(":
                arguments = self.arguments()
                self.skip()
                if self.text.startswith("{", self.position):
                    self.position += 1
                    child = Group(name.group(), arguments, self.line(start))
                    self.body(child, closed=True)
                    group.groups.append(child)
                else:
                    if self.text.startswith(";", self.position):
                        self.position += 1
                    group.complex.setdefault(name.group(), []).append((arguments, self.line(start)))
            else:
                self.fail(f"expected ':' or '(' after {name.group()}")

    def arguments(self):
        start = self.position
        self.position += 1
        depth = 1
        pieces = []
        while depth:
            piece = self.ARGUMENT_PIECE.match(self.text, self.position)
            if not piece:
                self.fail("'(' is not closed", start)
            self.position = piece.end()
            text = piece.group()
            if text == "(":
                depth += 1
            elif text == ")":
                depth -= 1
                if not depth:
                    break
            if not text.startswith("\\"):
                pieces.append(text)
        raw = "".join(pieces)
        if not raw.strip():
            return []
        items = [""]
        for token in re.findall(r'"(?:[^"\\]|\\.)*"|[^",]+|,', raw):
            if token == ",":
                items.append("")
            else:
                items[-1] += token
        return [unquote(item.strip()) for item in items]


def unquote(text):
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def read_text(path, what):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SpecifyError(f"cannot read the {what} {path}: {error.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SpecifyError(f"{path}: not UTF-8 text (byte {error.start})") from None


def read_liberty(path):
    return LibertyParser(read_text(path, "Liberty file"), path).parse()


def liberty_numbers(arguments, where):
    numbers = []
    for argument in arguments:
        for piece in argument.split(","):
            piece = piece.strip()
            if not LIBERTY_NUMBER.fullmatch(piece):
                raise SpecifyError(f"{where}: garbled number {piece!r}")
            numbers.append(float(piece))
    return numbers


# table look-up

class Library:
    def __init__(self, group, path):
        self.group = group
        self.path = path
        self.templates = {}
        for template in group.groups:
            if template.kind in ("lu_table_template", "power_lut_template") and template.arguments:
                self.templates[template.arguments[0]] = template

    def time_unit(self):
        value, line = self.group.attributes.get("time_unit", ("1ns", self.group.line))
        if value not in TIME_UNITS:
            raise SpecifyError(f"{self.path}:{line}: time_unit {value!r} is none of {', '.join(TIME_UNITS)}")
        return TIME_UNITS[value]

    def capacitance_unit(self):
        entries = self.group.complex.get("capacitive_load_unit")
        if not entries:
            raise SpecifyError(f"{self.path}: the library has no capacitive_load_unit")
        arguments, line = entries[0]
        where = f"{self.path}:{line}: capacitive_load_unit"
        if len(arguments) != 2 or arguments[1].lower() not in CAPACITANCE_UNITS:
            raise SpecifyError(f"{where} must be (number, pf or ff), found ({', '.join(arguments)})")
        return liberty_numbers(arguments[:1], where)[0] * CAPACITANCE_UNITS[arguments[1].lower()]

    def cell(self, name):
        cells = [group for group in self.group.groups if group.kind == "cell" and group.arguments[:1] == [name]]
        if len(cells) != 1:
            found = "no" if not cells else f"{len(cells)}"
            raise SpecifyError(f"{self.path}: {found} cell {name} in the library")
        return cells[0]

    def pin(self, cell, name):
        pins = [group for group in cell.groups if group.kind == "pin" and name in group.arguments]
        if len(pins) != 1:
            found = "no" if not pins else f"{len(pins)}"
            raise SpecifyError(f"{self.path}: cell {cell.arguments[0]} has {found} pin {name}")
        return pins[0]

    def timing(self, cell, pin_name, related, timing_type, condition=None):
        """The timing group of an arc: the one whose `when` is `condition` (a set of (pin,
        level) pairs), or without a condition the one group, or the plain one among
        conditional ones, which holds the slowest of them."""
        pin = self.pin(cell, pin_name)
        matches = []
        for group in pin.groups:
            if group.kind != "timing":
                continue
            if group.attributes.get("timing_type", ("", 0))[0] != timing_type:
                continue
            related_pins = group.attributes.get("related_pin", ("", 0))[0].split()
            # a pulse width check may leave out its own pin as related_pin
            if related in related_pins or (related == pin_name and not related_pins):
                matches.append(group)
        where = f"{self.path}: pin {pin_name} of cell {cell.arguments[0]}"
        if not matches:
            raise SpecifyError(f"{where} has no timing group with related_pin {related} and timing_type {timing_type}")
        if condition is not None:
            chosen = [group for group in matches if "when" in group.attributes
                      and when_levels(group.attributes["when"][0]) == condition]
            shown = " & ".join(f"{name}={level}" for name, level in sorted(condition))
            if len(chosen) != 1:
                found = "no" if not chosen else f"{len(chosen)}"
                raise SpecifyError(f"{where} has {found} timing group with related_pin {related}, "
                                   f"timing_type {timing_type} and when {shown}")
            return chosen[0]
        if len(matches) > 1:
            # conditional arcs may stand beside the plain one, which is the one we want
            plain = [group for group in matches if "when" not in group.attributes]
            if len(plain) != 1:
                lines = ", ".join(str(group.line) for group in matches)
                raise SpecifyError(f"{where} has {len(matches)} timing groups with related_pin {related} "
                                   f"and timing_type {timing_type} (lines {lines}), expected one")
            matches = plain
        return matches[0]

    def value(self, timing, table_name, point, where):
        """Entry of a table at a grid point given as in POINTS, in ns. On a load grid that the
        kit scaled by a cell's drive, the load is scaled the same (0.0936 pF for 0.0234 pF at a
        drive of 4)."""
        tables = [group for group in timing.groups if group.kind == table_name]
        where = f"{self.path}: {where}"
        if len(tables) != 1:
            found = "no" if not tables else f"{len(tables)}"
            raise SpecifyError(f"{where}: {timing.label()} has {found} {table_name} table")
        table = tables[0]
        where = f"{where}: {table_name} at line {table.line}"

        template_name = table.arguments[0] if table.arguments else "scalar"
        if template_name == "scalar":
            raise SpecifyError(f"{where} is a scalar table, so it has no grid point")
        template = self.templates.get(template_name)
        if template is None:
            raise SpecifyError(f"{where}: template {template_name} is not defined in the library")
        variables = []
        while f"variable_{len(variables) + 1}" in template.attributes:
            variables.append(template.attributes[f"variable_{len(variables) + 1}"][0])

        # the template's variables say which index holds slew and which holds load
        wanted = []
        remaining = list(point)
        for variable in variables:
            axis = next((axis for axis in remaining if variable in axis[0]), None)
            if axis is None:
                break
            remaining.remove(axis)
            wanted.append(axis)
        if len(wanted) != len(variables) or remaining:
            expected = ", ".join(" or ".join(axis[0]) for axis in point)
            raise SpecifyError(f"{where}: template {template_name} has variables ({', '.join(variables)}), "
                               f"expected ({expected})")

        positions = []
        for number, (accepted, target) in enumerate(wanted, start=1):
            entries = table.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
            if not entries:
                raise SpecifyError(f"{where}: no index_{number} in the table or its template")
            index = liberty_numbers(entries[0][0], f"{where}: index_{number}")
            target = target / (self.capacitance_unit() if "total_output_net_capacitance" in accepted
                               else self.time_unit())
            if "total_output_net_capacitance" in accepted:
                target *= drive_of(index, self.capacitance_unit())
            position = next((k for k, entry in enumerate(index)
                             if math.isclose(entry, target, rel_tol=RELATIVE_TOLERANCE, abs_tol=1e-12)), None)
            if position is None:
                shown = ", ".join(f"{entry:g}" for entry in index)
                raise SpecifyError(f"{where}: no grid point {target:g} in index_{number} ({shown})")
            positions.append((position, len(index)))

        entries = table.complex.get("values")
        if not entries:
            raise SpecifyError(f"{where}: no values")
        rows = [liberty_numbers([row], f"{where}: values") for row in entries[0][0]]
        if len(positions) == 1:
            shape = [1, positions[0][1]]
            row, column = 0, positions[0][0]
        else:
            shape = [positions[0][1], positions[1][1]]
            row, column = positions[0][0], positions[1][0]
        if len(rows) != shape[0] or any(len(entry) != shape[1] for entry in rows):
            found = " ".join(str(len(entry)) for entry in rows)
            raise SpecifyError(f"{where}: values has rows of {found or 'no'} numbers, "
                               f"expected {shape[0]} rows of {shape[1]}")
        return rows[row][column] * self.time_unit()


def drive_of(index, unit):
    """The drive by which the kit scales every load of its grid but the least, as a cell of
    drive 4 has 0.001, 0.0936 up to 1.2 pF; 1 for any grid that is not so scaled."""
    loads = [entry * unit for entry in index]
    if len(loads) != len(KIT_LOADS) or not loads[1] > 0:
        return 1
    drive = round(loads[1] / KIT_LOADS[1])
    scaled = [KIT_LOADS[0]] + [load * drive for load in KIT_LOADS[1:]]
    if drive > 1 and all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(loads, scaled)):
        return drive
    return 1


# specify block

class Slot:
    def __init__(self, line, start, end, arc, where):
        self.line = line
        self.start = start
        self.end = end
        self.arc = arc
        self.where = where


# a combinational path, plain or under a condition: if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (r, f);
COMBINATIONAL = re.compile(r"(?:if\s*\((?P<condition>[^()]*)\)\s*)?\(\s*(?P<input>\w+)\s*[-+]?\s*=>\s*"
                           r"(?P<output>\w+)\s*\)\s*=\s*\((?P<numbers>[^()]*)\)\s*;")
PATH = re.compile(r"\(\s*(?P<edge>posedge|negedge)\s+(?P<input>\w+)\s*=>\s*"
                  r"\(\s*(?P<output>\w+)\s*[-+]?\s*:\s*\w+\s*\)\s*\)\s*=\s*\((?P<numbers>[^()]*)\)\s*;")
CHECK = re.compile(r"\$(?P<task>setuphold|width)\s*\((?P<arguments>[^()]*)\)\s*;")
EVENT = re.compile(r"(?P<edge>posedge|negedge)\s+(?P<signal>\w+)")


def when_levels(text):
    """A Liberty `when` that is a product of pins and inverted pins, such as "(!A0 * A1)", as
    a set of (pin, level) pairs; None for any other function."""
    levels = set()
    for term in re.split(r"[&*]", text.replace("(", " ").replace(")", " ")):
        term = term.strip()
        match = re.fullmatch(r"(!?)\s*(\w+)\s*(')?", term)
        if not match or match.group(2) in ("0", "1"):
            return None
        levels.add((match.group(2), 0 if bool(match.group(1)) != bool(match.group(3)) else 1))
    return frozenset(levels)


def condition_levels(text, where):
    """A Verilog path condition that is a product of levels, such as "A0 == 1'b0 && A1" or
    "!A0 & A1", as a set of (pin, level) pairs."""
    levels = set()
    for term in re.split(r"&&|&", text):
        term = term.strip()
        plain = re.fullmatch(r"([!~]?)\s*(\w+)", term)
        compared = re.fullmatch(r"(\w+)\s*===?\s*(?:1'b)?([01])", term)
        if plain and not plain.group(2)[0].isdigit():
            levels.add((plain.group(2), 0 if plain.group(1) else 1))
        elif compared:
            levels.add((compared.group(1), int(compared.group(2))))
        else:
            raise SpecifyError(f"{where}: path condition {text.strip()!r} is no product of input levels")
    names = [name for name, _ in levels]
    if len(set(names)) != len(names):
        raise SpecifyError(f"{where}: path condition {text.strip()!r} gives a pin two levels")
    return frozenset(levels)


def fields(text, offset):
    """Comma-separated fields with their spans, the spaces around each stripped."""
    if not text.strip():
        return []
    result = []
    start = 0
    for piece in text.split(","):
        leading = len(piece) - len(piece.lstrip())
        stripped = piece.strip()
        result.append((stripped, offset + start + leading, offset + start + leading + len(stripped)))
        start += len(piece) + 1
    return result


def find_specify(lines, path):
    starts = [k for k, line in enumerate(lines) if line.partition("//")[0].strip() == "specify"]
    ends = [k for k, line in enumerate(lines) if line.partition("//")[0].strip() == "endspecify"]
    if not starts or not ends:
        raise SpecifyError(f"{path}: no specify block (lines holding only 'specify' and 'endspecify')")
    if len(starts) > 1 or len(ends) > 1:
        raise SpecifyError(f"{path}: more than one specify block")
    if ends[0] < starts[0]:
        raise SpecifyError(f"{path}:{ends[0] + 1}: 'endspecify' before 'specify'")
    return starts[0], ends[0]


def statement_arcs(statement, offset, where):
    """Number slots of one specify statement as (start, end, arc)."""
    path_match = PATH.fullmatch(statement)
    if path_match:
        numbers = fields(path_match.group("numbers"), offset + path_match.start("numbers"))
        if len(numbers) != 2:
            raise SpecifyError(f"{where}: a path delay takes 2 numbers (rise, fall), found {len(numbers)}")
        timing_type = "rising_edge" if path_match.group("edge") == "posedge" else "falling_edge"
        arc = (path_match.group("output"), path_match.group("input"), timing_type)
        return [(start, end, (*arc, table, "delay", None))
                for (text, start, end), table in zip(numbers, ("cell_rise", "cell_fall"))]

    plain_match = COMBINATIONAL.fullmatch(statement)
    if plain_match:
        numbers = fields(plain_match.group("numbers"), offset + plain_match.start("numbers"))
        if len(numbers) != 2:
            raise SpecifyError(f"{where}: a path delay takes 2 numbers (rise, fall), found {len(numbers)}")
        condition = plain_match.group("condition")
        levels = None if condition is None else condition_levels(condition, where)
        arc = (plain_match.group("output"), plain_match.group("input"), "combinational")
        return [(start, end, (*arc, table, "delay", levels))
                for (text, start, end), table in zip(numbers, ("cell_rise", "cell_fall"))]

    check_match = CHECK.fullmatch(statement)
    if not check_match:
        raise SpecifyError(f"{where}: specify line not recognised: {statement}")
    arguments = fields(check_match.group("arguments"), offset + check_match.start("arguments"))
    task = check_match.group("task")
    events = 2 if task == "setuphold" else 1
    limits = 2 if task == "setuphold" else 1
    if len(arguments) < events + limits:
        needs = "2 events and 2 limits" if task == "setuphold" else "an event and a limit"
        found = f"{len(arguments)} argument" + ("" if len(arguments) == 1 else "s")
        raise SpecifyError(f"{where}: ${task} needs {needs}, found {found}")
    parsed = [EVENT.fullmatch(argument[0]) for argument in arguments[:events]]
    if not all(parsed):
        raise SpecifyError(f"{where}: ${task} needs edge events (posedge or negedge NAME)")
    reference = parsed[0]
    if task == "setuphold":
        data = parsed[1]
        suffix = "_rising" if reference.group("edge") == "posedge" else "_falling"
        table = "rise_constraint" if data.group("edge") == "posedge" else "fall_constraint"
        arcs = [(data.group("signal"), reference.group("signal"), kind + suffix, table, "constraint", None)
                for kind in ("setup", "hold")]
    else:
        table = "rise_constraint" if reference.group("edge") == "posedge" else "fall_constraint"
        signal = reference.group("signal")
        arcs = [(signal, signal, "min_pulse_width", table, "width", None)]
    return [(start, end, arc) for (text, start, end), arc in zip(arguments[events:events + limits], arcs)]


def specify_slots(lines, first, last, path):
    slots = []
    for k in range(first + 1, last):
        code = lines[k].partition("//")[0]
        statement = code.strip()
        if not statement:
            continue
        where = f"{path}:{k + 1}"
        for start, end, arc in statement_arcs(statement, len(code) - len(code.lstrip()), where):
            if not VERILOG_NUMBER.fullmatch(lines[k][start:end]):
                raise SpecifyError(f"{where}: garbled number {lines[k][start:end]!r}")
            slots.append(Slot(k, start, end, arc, where))
    if not slots:
        raise SpecifyError(f"{path}:{first + 1}: the specify block holds no numbers")
    return slots


def module_name(lines, first, path):
    names = re.findall(r"\bmodule\s+(\w+)", "".join(lines[:first]))
    if not names:
        raise SpecifyError(f"{path}: no module before the specify block")
    return names[-1]


def format_number(value):
    text = f"{value:.{DECIMALS}f}"
    if float(text) == 0:
        text = f"{0:.{DECIMALS}f}"
    return text


def new_numbers(library, cell_name, slots):
    cell = library.cell(cell_name)
    result = []
    for slot in slots:
        pin, related, timing_type, table, kind, condition = slot.arc
        timing = library.timing(cell, pin, related, timing_type, condition)
        value = library.value(timing, table, POINTS[kind], f"pin {pin}, {timing_type} from {related}")
        if kind != "constraint" and value < 0:
            raise SpecifyError(f"{library.path}: {table} of pin {pin}, {timing_type} from {related} "
                               f"is negative ({value:g} ns), which {slot.where} cannot take")
        result.append(format_number(value))
    return result


def rewrite(liberty_path, verilog_path, cell_name=None):
    """The Verilog text, its rewritten text and the changed numbers as (line, old, new)."""
    text = read_text(verilog_path, "Verilog file")
    lines = text.splitlines(keepends=True)
    first, last = find_specify(lines, verilog_path)
    slots = specify_slots(lines, first, last, verilog_path)
    cell_name = cell_name or module_name(lines, first, verilog_path)
    library = Library(read_liberty(liberty_path), liberty_path)
    numbers = new_numbers(library, cell_name, slots)

    # right to left, so that the spans still to come on a line keep their place
    changes = []
    for slot, number in sorted(zip(slots, numbers), key=lambda pair: (pair[0].line, -pair[0].start)):
        line = lines[slot.line]
        old = line[slot.start:slot.end]
        if old != number:
            changes.append((slot.line + 1, slot.start, old, number))
        lines[slot.line] = line[:slot.start] + number + line[slot.end:]
    changes = [(line, old, new) for line, start, old, new in sorted(changes)]
    return text, "".join(lines), changes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.specify", description=__doc__)
    parser.add_argument("liberty", help="Liberty file holding the cell")
    parser.add_argument("verilog", help="Verilog model whose specify block is rewritten")
    parser.add_argument("--cell", help="cell name in the Liberty file (default: the module of the specify block)")
    parser.add_argument("--check", action="store_true", help="write nothing, exit 1 if the model is stale")
    arguments = parser.parse_args(argv)

    try:
        text, new_text, changes = rewrite(arguments.liberty, arguments.verilog, arguments.cell)
    except SpecifyError as error:
        print(f"char.specify: {error}", file=sys.stderr)
        return 2

    if arguments.check:
        if not changes:
            print(f"{arguments.verilog}: specify numbers agree with {arguments.liberty}")
            return 0
        for line, old, new in changes:
            print(f"{arguments.verilog}:{line}: {old} should be {new}", file=sys.stderr)
        print(f"char.specify: {arguments.verilog} is stale against {arguments.liberty}; rewrite it with "
              f"python3 -m char.specify {arguments.liberty} {arguments.verilog}", file=sys.stderr)
        return 1

    if new_text != text:
        Path(arguments.verilog).write_bytes(new_text.encode("utf-8"))
        print(f"{arguments.verilog}: {len(changes)} numbers rewritten from {arguments.liberty}")
    else:
        print(f"{arguments.verilog}: specify numbers agree with {arguments.liberty}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
