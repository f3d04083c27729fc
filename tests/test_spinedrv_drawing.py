"""jetsam_spinedrv_4 under the macro's spine channel: each output has a Via1 landing at its spine's
x inside the window of four sites, and no Metal2 of the cell comes near a spine's column."""

import sys

import klayout.db as kdb
import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study"))
from symmetry import load_cell, region  # noqa: E402

CELL = "jetsam_spinedrv_4"
METAL1_PIN, METAL1_TEXT, METAL2 = (8, 2), (8, 25), (10, 0)
SITE_UM = 0.48
WINDOW_UM = (2.40, 4.32)
# spine x over the window, and the output under each
SPINES_UM = {"LOAD_A": 2.64, "CLK": 3.12, "PUF_B": 3.60, "LOAD_B": 4.08}
OUTPUTS = {"CLK_SPINE": "CLK", "PUF_B_SPINE": "PUF_B", "LOAD_SPINE": "LOAD_B"}
# a Via1's Metal1 and Metal2 pads with their ends either way (V1.a + 2 V1.c1), and M2.b
LANDING_UM = 0.29
M2_SPACE_UM = 0.21


def problems(path, name=CELL):
    """What keeps the macro from dropping a Via1-Via2 stack on each output at its spine."""
    layout, cell = load_cell(path, name)
    um = lambda value: round(value / layout.dbu)  # noqa: E731
    found = []
    height = cell.bbox().height()

    labels = {}
    for shape in cell.shapes(layout.layer(*METAL1_TEXT)).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    pins = region(layout, cell, METAL1_PIN)
    metal2 = region(layout, cell, METAL2)

    for net, spine in OUTPUTS.items():
        x = um(SPINES_UM[spine])
        if not um(WINDOW_UM[0]) < x < um(WINDOW_UM[1]):
            found.append(f"{spine} spine at {SPINES_UM[spine]} um is outside the window")
        places = labels.get(net, [])
        if len(places) != 1:
            found.append(f"{net}: {len(places)} labels")
            continue
        at = places[0]
        if at.x != x:
            found.append(f"{net}: label at x {at.x * layout.dbu:.3f} um, spine at {SPINES_UM[spine]}")
        half = um(LANDING_UM / 2)
        landing = kdb.Region(kdb.Box(x - half, at.y - half, x + half, at.y + half))
        if not (landing - pins).is_empty():
            found.append(f"{net}: no Metal1 pin under the whole Via1 landing at its spine")

    for spine, x_um in SPINES_UM.items():
        reach = um(LANDING_UM / 2 + M2_SPACE_UM)
        column = kdb.Region(kdb.Box(um(x_um) - reach + 1, -height, um(x_um) + reach - 1, 2 * height))
        if not (metal2 & column).is_empty():
            found.append(f"{spine}: Metal2 within {M2_SPACE_UM} um of a landing in its column")
    return found


@pytest.fixture(scope="module")
def drawn(run_gen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("spinedrv")
    result = run_gen("--gds", folder, "--lef", folder, CELL)
    assert result.returncode == 0, result.stderr
    return folder / f"{CELL}.gds"


def edited(drawn, tmp_path, edit):
    layout, cell = load_cell(drawn, CELL)
    edit(layout, cell)
    path = tmp_path / f"{CELL}.gds"
    layout.write(str(path))
    return path


def test_outputs_land_under_their_spines(drawn):
    assert problems(drawn) == []


def test_window_is_four_sites_under_the_spines(drawn):
    layout, cell = load_cell(drawn, CELL)
    width = cell.bbox().width() * layout.dbu
    left, right = WINDOW_UM
    assert right - left == pytest.approx(4 * SITE_UM)
    assert left / SITE_UM == pytest.approx(round(left / SITE_UM))
    assert 0 < left and right < width
    for k, x in enumerate(SPINES_UM.values()):
        assert x == pytest.approx(left + (k + 0.5) * SITE_UM)


def metal2_box(x0_um, x1_um):
    def insert(layout, cell):
        box = kdb.Box(round(x0_um / layout.dbu), 1600, round(x1_um / layout.dbu), 1800)
        cell.shapes(layout.layer(*METAL2)).insert(box)
    return insert


@pytest.mark.parametrize("spine", SPINES_UM)
def test_metal2_over_a_spine_is_found(drawn, tmp_path, spine):
    x = SPINES_UM[spine]
    found = problems(edited(drawn, tmp_path, metal2_box(x - 0.1, x + 0.1)))
    assert any(line.startswith(f"{spine}: Metal2") for line in found)


@pytest.mark.parametrize("spine, side", [("LOAD_A", -1), ("LOAD_B", 1)])
def test_metal2_one_grid_step_into_the_outer_columns_is_found(drawn, tmp_path, spine, side):
    edge = SPINES_UM[spine] + side * (LANDING_UM / 2 + M2_SPACE_UM)
    step = 0.005
    inside = sorted((edge - side * step, edge + side * 0.2))
    outside = sorted((edge, edge + side * 0.2))
    assert any(line.startswith(f"{spine}: Metal2")
               for line in problems(edited(drawn, tmp_path, metal2_box(*inside))))
    assert problems(edited(drawn, tmp_path, metal2_box(*outside))) == []


def test_label_one_grid_step_off_is_found(drawn, tmp_path):
    def shift(layout, cell):
        texts = cell.shapes(layout.layer(*METAL1_TEXT))
        for shape in list(texts.each()):
            if shape.is_text() and shape.text.string == "PUF_B_SPINE":
                texts.replace(shape, shape.text.moved(5, 0))

    assert any(found.startswith("PUF_B_SPINE: label at x") for found in problems(edited(drawn, tmp_path, shift)))


def test_landing_without_pin_metal_is_found(drawn, tmp_path):
    def cut(layout, cell):
        pins = cell.shapes(layout.layer(*METAL1_PIN))
        for shape in list(pins.each()):
            if shape.box.center().x == 4080:
                pins.erase(shape)

    assert any(found.startswith("LOAD_SPINE: no Metal1 pin") for found in problems(edited(drawn, tmp_path, cut)))


def test_missing_cell_fails(drawn):
    with pytest.raises(LookupError, match="no cell nokit_spinedrv"):
        problems(drawn, "nokit_spinedrv")
