import subprocess
from collections import Counter

import klayout.db as kdb
import pytest

# pin and text purposes that the writer adds for a pin shape on a drawing layer
PIN_PURPOSE = {(8, 0): (8, 2), (10, 0): (10, 2)}
TEXT_PURPOSE = {(8, 0): (8, 25), (10, 0): (10, 25)}
PR_BOUNDARY = (189, 4)

# klayout's rotation codes (r0 r90 r180 r270 m0 m45 m90 m135) for our orientations
KLAYOUT_CODE = {"R0": 0, "R90": 1, "R180": 2, "R270": 3, "MX": 4, "MXR90": 5, "MY": 6, "MYR90": 7}


def half(total):
    # C++ integer division truncates towards zero
    return -((-total) // 2) if total < 0 else total // 2


def parse_dump(text):
    """library name -> cell name -> Counter of the elements the GDS must hold."""
    libraries = {}
    cell = None
    labelled = set()
    for line in text.splitlines():
        kind, *fields = line.split()
        if kind == "library":
            library = libraries.setdefault(fields[0], {})
        elif kind == "cell":
            cell = library.setdefault(fields[0], Counter())
            labelled = set()
        elif kind == "boundary":
            cell[("rect", *PR_BOUNDARY, *map(int, fields))] += 1
        elif kind == "rect":
            layer = (int(fields[0]), int(fields[1]))
            box = tuple(map(int, fields[2:6]))
            net, pin = fields[6], fields[7] == "1"
            cell[("rect", *layer, *box)] += 1
            if pin:
                cell[("rect", *PIN_PURPOSE[layer], *box)] += 1
                if net not in labelled:
                    labelled.add(net)
                    centre = (half(box[0] + box[2]), half(box[1] + box[3]))
                    cell[("label", *TEXT_PURPOSE[layer], *centre, net)] += 1
        elif kind == "path":
            numbers = list(map(int, fields))
            cell[("path", numbers[0], numbers[1], numbers[2], tuple(numbers[3:]))] += 1
        elif kind == "polygon":
            numbers = list(map(int, fields))
            points = [kdb.Point(numbers[i], numbers[i + 1]) for i in range(2, len(numbers), 2)]
            cell[("polygon", numbers[0], numbers[1], str(kdb.Polygon(points)))] += 1
        elif kind == "label":
            cell[("label", int(fields[0]), int(fields[1]), int(fields[2]), int(fields[3]),
                  " ".join(fields[4:]))] += 1
        elif kind == "ref":
            cell[("ref", fields[0], KLAYOUT_CODE[fields[1]], int(fields[2]), int(fields[3]))] += 1
        elif kind == "pin":
            pass
        else:
            raise AssertionError(f"unknown dump line: {line}")
    return libraries


def read_back(path):
    """cell name -> Counter of the elements klayout finds in a GDS file."""
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001, rel=1e-12)
    cells = {}
    for cell in layout.each_cell():
        found = cells.setdefault(cell.name, Counter())
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                    box = shape.bbox()
                    found[("rect", info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
                elif shape.is_polygon():
                    found[("polygon", info.layer, info.datatype, str(shape.polygon))] += 1
                elif shape.is_path():
                    path = shape.path
                    points = tuple(value for point in path.each_point() for value in (point.x, point.y))
                    found[("path", info.layer, info.datatype, path.width, points)] += 1
                elif shape.is_text():
                    text = shape.text
                    found[("label", info.layer, info.datatype, text.x, text.y, text.string)] += 1
                else:
                    raise AssertionError(f"unexpected shape {shape} in {cell.name}")
        for instance in cell.each_inst():
            trans = instance.trans
            found[("ref", layout.cell(instance.cell_index).name, trans.rot, trans.disp.x, trans.disp.y)] += 1
    return cells


@pytest.fixture(scope="module")
def written(run_gen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("out")
    (folder / "gds").mkdir()
    (folder / "lef").mkdir()
    result = run_gen("--gds", folder / "gds", "--lef", folder / "lef")
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="module")
def intended(run_gen):
    result = run_gen("--dump-shapes")
    assert result.returncode == 0, result.stderr
    return parse_dump(result.stdout)


def test_every_cell_is_written(written, cell_names):
    assert sorted(path.name for path in (written / "gds").iterdir()) == sorted(f"{name}.gds" for name in cell_names)
    assert sorted(path.name for path in (written / "lef").iterdir()) == sorted(f"{name}.lef" for name in cell_names)


def test_dump_covers_every_cell(intended, cell_names):
    assert sorted(intended) == sorted(cell_names)


def test_readback_matches_intent(written, intended, cell_names):
    for name in cell_names:
        found = read_back(written / "gds" / f"{name}.gds")
        assert sorted(found) == sorted(intended[name]), f"cells of {name}.gds"
        for cell, elements in intended[name].items():
            missing = elements - found[cell]
            extra = found[cell] - elements
            assert not missing and not extra, f"{name}.gds cell {cell}: missing {missing}, extra {extra}"


def test_pins_are_labelled_once_per_net(intended):
    for library in intended.values():
        for cell, elements in library.items():
            texts = [key[-1] for key in elements if key[0] == "label" and key[2] == 25]
            assert len(texts) == len(set(texts)), cell


def test_output_is_reproducible(run_gen, tmp_path, written, cell_names):
    (tmp_path / "gds").mkdir()
    (tmp_path / "lef").mkdir()
    result = run_gen("--gds", tmp_path / "gds", "--lef", tmp_path / "lef")
    assert result.returncode == 0, result.stderr
    for name in cell_names:
        assert (tmp_path / "gds" / f"{name}.gds").read_bytes() == (written / "gds" / f"{name}.gds").read_bytes()
        assert (tmp_path / "lef" / f"{name}.lef").read_bytes() == (written / "lef" / f"{name}.lef").read_bytes()


def parse_orientation_output(text):
    blocks = []
    for line in text.splitlines():
        fields = line.split()
        if fields[0] in ("instance", "nested"):
            blocks.append({"kind": fields[0], "cell": fields[1], "orientation": fields[2],
                           "offset": (int(fields[3]), int(fields[4])), "rects": Counter()})
        elif fields[0] == "rect":
            blocks[-1]["rects"][tuple(map(int, fields[1:]))] += 1
        else:
            raise AssertionError(f"unknown line: {line}")
    return blocks


@pytest.fixture(scope="module")
def orientations(orientation_library, tmp_path_factory):
    path = tmp_path_factory.mktemp("orientations") / "orientations.gds"
    result = subprocess.run([str(orientation_library), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, parse_orientation_output(result.stdout)


def test_each_orientation_lands_where_transform_says(orientations):
    layout, blocks = orientations
    top = layout.cell("top")
    child = layout.cell("child")
    placed = {block["offset"]: block for block in blocks if block["kind"] == "instance"}
    assert sorted(block["orientation"] for block in placed.values()) == sorted(KLAYOUT_CODE)

    seen = set()
    for instance in top.each_inst():
        if instance.cell_index != child.cell_index():
            continue
        offset = (instance.trans.disp.x, instance.trans.disp.y)
        block = placed[offset]
        landed = Counter()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in child.shapes(index).each():
                box = shape.bbox().transformed(instance.cplx_trans)
                landed[(info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
        assert landed == block["rects"], block["orientation"]
        assert instance.trans.rot == KLAYOUT_CODE[block["orientation"]]
        seen.add(offset)
    assert seen == set(placed)


def test_flattened_library_matches_transforms(orientations):
    layout, blocks = orientations
    top = layout.cell("top")
    expected = Counter()
    for block in blocks:
        expected += block["rects"]
    flat = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans())
            flat[(info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
            iterator.next()
    assert flat == expected
    assert any(block["kind"] == "nested" for block in blocks)
