import re
from collections import Counter

import klayout.db as kdb
import pytest

LEF_NAME = {(8, 0): "Metal1", (10, 0): "Metal2"}


@pytest.fixture(scope="module")
def written(run_gen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_out")
    (folder / "gds").mkdir()
    (folder / "lef").mkdir()
    result = run_gen("--gds", folder / "gds", "--lef", folder / "lef")
    assert result.returncode == 0, result.stderr
    return folder / "lef"


@pytest.fixture(scope="module")
def intended(run_gen):
    """top cell of each library: boundary, pins in order, pin rects by net, other routing rects."""
    result = run_gen("--dump-shapes")
    assert result.returncode == 0, result.stderr
    cells = {}
    top = None
    current = None
    for line in result.stdout.splitlines():
        kind, *fields = line.split()
        if kind == "library":
            top = fields[0]
        elif kind == "cell":
            current = cells.setdefault(fields[0], {"top": fields[0] == top, "boundary": None, "pins": [],
                                                   "ports": {}, "obstructions": Counter(), "instances": 0})
        elif kind == "boundary":
            current["boundary"] = tuple(map(int, fields))
        elif kind == "rect":
            layer = (int(fields[0]), int(fields[1]))
            if layer not in LEF_NAME:
                continue
            entry = (LEF_NAME[layer], *map(int, fields[2:6]))
            if fields[7] == "1":
                current["ports"].setdefault(fields[6], Counter())[entry] += 1
            else:
                current.setdefault("others", []).append((fields[6], entry))
        elif kind == "pin":
            current["pins"].append(tuple(fields))
        elif kind == "ref":
            current["instances"] += 1
    # a shape of a pin's net that lies inside one of that pin's rectangles is covered by the
    # pin and is no obstruction
    for cell in cells.values():
        for net, entry in cell.pop("others", []):
            layer, x0, y0, x1, y1 = entry
            covered = any(port[0] == layer and port[1] <= x0 and port[2] <= y0 and x1 <= port[3] and y1 <= port[4]
                          for port in cell["ports"].get(net, ()))
            if not covered:
                cell["obstructions"][entry] += 1
    return {name: cell for name, cell in cells.items() if cell["top"]}


def um_to_nm(text):
    return round(float(text) * 1000)


def parse_lef(text):
    pins = []
    ports = {}
    pin = None
    layer = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "PIN":
            pin = fields[1]
            ports[pin] = Counter()
        elif fields[0] == "END" and len(fields) == 2 and fields[1] == pin:
            pins.append((pin, direction, use))
            pin = None
        elif fields[0] == "DIRECTION":
            direction = fields[1]
        elif fields[0] == "USE":
            use = fields[1]
        elif fields[0] == "LAYER":
            layer = fields[1]
        elif fields[0] == "RECT" and pin is not None:
            ports[pin][(layer, *map(um_to_nm, fields[1:5]))] += 1
    return pins, ports


def test_lef_header_and_macro(written, intended):
    for name in intended:
        text = (written / f"{name}.lef").read_text()
        assert text.startswith("# written by jetsam-gen\nVERSION 5.7 ;\n")
        assert re.search(rf"^MACRO {name}$", text, re.M)
        assert re.search(rf"^  FOREIGN {name} 0 0 ;$", text, re.M)
        assert re.search(r"^  ORIGIN 0 0 ;$", text, re.M)
        assert text.rstrip().endswith(f"END {name}\n\nEND LIBRARY")


def test_lef_pins_follow_the_cell(written, intended):
    for name, cell in intended.items():
        pins, ports = parse_lef((written / f"{name}.lef").read_text())
        assert pins == cell["pins"], name
        for net, rects in cell["ports"].items():
            # instances may add shapes to a pin, never take them away
            assert not (rects - ports[net]), f"{name} pin {net}"
            if cell["instances"] == 0:
                assert ports[net] == rects, f"{name} pin {net}"


def test_lef_read_back_by_klayout(written, intended):
    for name, cell in intended.items():
        layout = kdb.Layout()
        layout.read(str(written / f"{name}.lef"))
        macro = layout.cell(name)
        assert macro is not None, name
        found = Counter()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in macro.shapes(index).each():
                if shape.is_box():
                    box = shape.box
                    found[(info.name, box.left, box.bottom, box.right, box.top)] += 1
        assert found[("OUTLINE", *cell["boundary"])] == 1, name

        pins = Counter()
        for rects in cell["ports"].values():
            for layer, *box in rects.elements():
                pins[(f"{layer}.PIN", *box)] += 1
        obstructions = Counter({(f"{layer}.OBS", *box): count
                                for (layer, *box), count in cell["obstructions"].items()})
        assert not (pins - found), name
        assert not (obstructions - found), name
        if cell["instances"] == 0:
            assert found == pins + obstructions + Counter({("OUTLINE", *cell["boundary"]): 1}), name
