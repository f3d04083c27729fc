"""Pins of jetsam_scanmux_1 and jetsam_prbsfb_1 where the macro's jumpers and via stacks land.
Every signal pin takes a via stack whose Metal2 pad clears the cell's own Metal2; SI and Y take a
Via1 right of all the cell's Metal2, so that the Metal2 jumpers from Q below and to D beside them
are free; PD lands in the left half, and LOAD where PD's Metal3 stub from the left edge passes it."""

import math

import pytest

import rulecheck
from conftest import REPOSITORY

METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
CELLS = {
    "jetsam_scanmux_1": {"pins": ["SI", "PD", "LOAD", "Y"], "serial": "SI", "select": "LOAD"},
    "jetsam_prbsfb_1": {"pins": ["A", "B", "SIN", "PRBS", "Y"], "serial": "SIN", "select": "PRBS"},
}
STEP = 10  # landing search grid, nm


class Rules:
    def __init__(self, table):
        def nm(name):
            return round(table[name][0] * 1000)

        self.cut = nm("V1.a")
        self.m1_side, self.m1_end = nm("V1.c"), nm("V1.c1")
        # a Via1's Metal2 pad, either way round, and one square pad for a Via1 with a Via2 stacked
        # on it; the kit's Metal2 rules (Mn) hold for Metal3 too
        length = nm("V1.a") + 2 * nm("M2.c1")
        width = max(nm("V1.a") + 2 * nm("M2.c"), nm("M2.a"))
        self.via1 = [(width, length), (length, width)]
        self.stack = [(length, length)]
        self.pad = length
        self.space = nm("M2.b")


@pytest.fixture(scope="module")
def rules():
    return Rules(rulecheck.read_table(REPOSITORY / "generator" / "tech" / "sg13g2_rules.txt"))


def parse(text):
    cells, cell = {}, None
    for line in text.splitlines():
        kind, *fields = line.split()
        if kind == "cell":
            cell = cells.setdefault(fields[0], {"boundary": None, "rects": {}})
        elif kind == "boundary":
            cell["boundary"] = tuple(map(int, fields))
        elif kind == "rect":
            layer = (int(fields[0]), int(fields[1]))
            cell["rects"].setdefault(layer, []).append((*map(int, fields[2:6]), fields[6], fields[7] == "1"))
    return cells


@pytest.fixture(scope="module")
def drawn(run_gen):
    result = run_gen("--dump-shapes", *CELLS)
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def square(x, y, side):
    return box(x, y, side, side)


def box(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def landings(cell, pin, rules, pads=None, right_of=None):
    """Via1 centres inside the pin's Metal1, with either orientation of the via's enclosure,
    where one of the Metal2 pads keeps the Metal2 space from every Metal2 shape of the cell (the
    stack's square pad unless given), and lies right of x = right_of if that is given."""
    shapes = [r[:4] for r in cell["rects"].get(METAL1, []) if r[4] == pin and r[5]]
    if not shapes:
        raise AssertionError(f"no pin {pin}")
    metal2 = [r[:4] for r in cell["rects"].get(METAL2, [])]
    found = set()
    for x0, y0, x1, y1 in shapes:
        for ex, ey in ((rules.m1_side, rules.m1_end), (rules.m1_end, rules.m1_side)):
            half = rules.cut // 2
            xs = range(x0 + half + ex, x1 - half - ex + 1, STEP)
            ys = range(y0 + half + ey, y1 - half - ey + 1, STEP)
            for x in xs:
                for y in ys:
                    for width, height in pads or rules.stack:
                        pad = box(x, y, width, height)
                        if right_of is not None and pad[0] - rules.space < right_of:
                            continue
                        if all(distance(pad, other) >= rules.space for other in metal2):
                            found.add((x, y))
    return sorted(found)


@pytest.mark.parametrize("name", CELLS)
def test_every_signal_pin_takes_a_via(drawn, rules, name):
    for pin in CELLS[name]["pins"]:
        assert landings(drawn[name], pin, rules), f"{name} {pin}"


@pytest.mark.parametrize("name", CELLS)
def test_metal2_lies_left_of_si_and_y(drawn, rules, name):
    cell = drawn[name]
    metal2_right = max(r[2] for r in cell["rects"][METAL2])
    for pin in (CELLS[name]["serial"], "Y"):
        assert landings(cell, pin, rules, rules.via1, metal2_right), \
            f"{name} {pin}: cell Metal2 up to x = {metal2_right} nm"


@pytest.mark.parametrize("name", CELLS)
def test_no_metal3(drawn, name):
    assert not drawn[name]["rects"].get(METAL3)


def test_pd_lands_in_the_left_half(drawn, rules):
    cell = drawn["jetsam_scanmux_1"]
    width = cell["boundary"][2] - cell["boundary"][0]
    assert any(x < width / 2 for x, _ in landings(cell, "PD", rules))


def test_load_clears_pd_stub(drawn, rules):
    # PD's Metal3 stub runs from the left edge to its landing; LOAD's stack has a Metal3 pad
    cell = drawn["jetsam_scanmux_1"]
    half = rules.pad // 2
    pairs = [(p, q) for p in landings(cell, "PD", rules) for q in landings(cell, "LOAD", rules)
             if distance((0, p[1] - half, p[0] + half, p[1] + half), square(*q, rules.pad)) >= rules.space]
    assert pairs


# ---- the landing search itself

def one_pin(metal2_left):
    pin = (0, 0, 210, 290, "P", True)
    return {"boundary": (0, 0, 960, 3780),
            "rects": {METAL1: [pin], METAL2: [(metal2_left, 0, metal2_left + 200, 290, "N", False)]}}


def test_landing_at_the_space_is_found_and_closer_is_not(rules):
    # the pin holds exactly one vertical via, centred at (105, 145)
    edge = 105 + rules.pad // 2 + rules.space
    assert landings(one_pin(edge), "P", rules) == [(105, 145)]
    assert landings(one_pin(edge - 5), "P", rules) == []
    narrow = 105 + rules.via1[0][0] // 2 + rules.space
    assert landings(one_pin(narrow), "P", rules, rules.via1) == [(105, 145)]
    assert landings(one_pin(narrow - 5), "P", rules, rules.via1) == []


def test_landing_right_of_a_line(rules):
    line = 105 - rules.via1[0][0] // 2 - rules.space
    assert landings(one_pin(2000), "P", rules, rules.via1, line) == [(105, 145)]
    assert landings(one_pin(2000), "P", rules, rules.via1, line + 5) == []


def test_missing_pin_fails(rules):
    with pytest.raises(AssertionError, match="no pin Q"):
        landings(one_pin(2000), "Q", rules)
