import sys

import klayout.db as kdb
import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study"))
import symmetry  # noqa: E402

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0), (31, 0)
EQUALISER_WIDTH_UM = 0.96


def layout_with(boxes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    layer = layout.layer(*ACTIV)
    for box in boxes:
        cell.shapes(layer).insert(kdb.DBox(*box))
    return layout, cell


# the checker on hand-made cases

def test_mirror_image_has_no_departure():
    layout, cell = layout_with([(1.0, 0.0, 2.0, 1.0), (4.0, 0.0, 5.0, 1.0)])
    assert symmetry.departures(layout, cell, ACTIV, 3.0, 2.5) == []


def test_shift_of_one_grid_step_is_found():
    layout, cell = layout_with([(1.0, 0.0, 2.0, 1.0), (4.005, 0.0, 5.0, 1.0)])
    assert symmetry.area(symmetry.departures(layout, cell, ACTIV, 3.0, 2.5)) == pytest.approx(2 * 0.005)


@pytest.mark.parametrize("left, right", [((0.9, 0.0, 2.0, 1.0), (4.0, 0.0, 5.0, 1.0)),
                                         ((1.0, 0.0, 2.0, 1.0), (4.0, 0.0, 5.1, 1.0))])
def test_larger_shape_on_either_side_is_found(left, right):
    layout, cell = layout_with([left, right])
    assert symmetry.area(symmetry.departures(layout, cell, ACTIV, 3.0, 2.5)) == pytest.approx(2 * 0.1)


def test_shapes_outside_the_window_are_left_out():
    layout, cell = layout_with([(1.0, 0.0, 2.0, 1.0), (4.0, 0.0, 5.0, 1.0), (9.0, 0.0, 9.5, 1.0)])
    assert symmetry.departures(layout, cell, ACTIV, 3.0, 2.5) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        symmetry.load_cell(tmp_path / "none.gds", "case")


def test_missing_cell_fails(tmp_path):
    layout, _ = layout_with([(1.0, 0.0, 2.0, 1.0)])
    path = tmp_path / "case.gds"
    layout.write(str(path))
    with pytest.raises(LookupError):
        symmetry.load_cell(path, "other")


def test_empty_window_fails():
    layout, cell = layout_with([(1.0, 0.0, 2.0, 1.0)])
    with pytest.raises(ValueError):
        symmetry.departures(layout, cell, ACTIV, 3.0, 0.0)


# the slave of jetsam_pufdff_1

@pytest.fixture(scope="module")
def pufdff(run_gen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("symmetry")
    result = run_gen("--gds", folder, "--lef", folder, "jetsam_pufdff_1")
    assert result.returncode == 0, result.stderr
    return symmetry.load_cell(folder / "jetsam_pufdff_1.gds", "jetsam_pufdff_1")


@pytest.fixture(scope="module")
def axis(pufdff):
    # E is the one diffusion as tall as the equaliser's width
    layout, cell = pufdff
    islands = [polygon.bbox().to_dtype(layout.dbu) for polygon in symmetry.region(layout, cell, ACTIV).each()]
    tall = [box for box in islands if abs(box.height() - EQUALISER_WIDTH_UM) < 1e-6]
    assert len(tall) == 1, islands
    return tall[0].center().x


# from G1's far side to G1d's far side
SLAVE_HALF_WIDTH_UM = 5.33


@pytest.mark.parametrize("layer", [ACTIV, NWELL, PSD, VIA1, METAL2])
def test_slave_is_mirror_symmetric(pufdff, axis, layer):
    layout, cell = pufdff
    assert symmetry.departures(layout, cell, layer, axis, SLAVE_HALF_WIDTH_UM) == []


@pytest.mark.parametrize("layer", [GATPOLY, CONT])
def test_gate_pads_depart_only_at_the_crossovers(pufdff, axis, layer):
    # the S crossover runs below E's gate pad and the T crossover above it, each with its own
    # gate pads; nothing else of poly or contact may differ from the mirror image
    layout, cell = pufdff
    found = symmetry.departures(layout, cell, layer, axis, SLAVE_HALF_WIDTH_UM)
    assert found
    bands = []
    for bottom, top in sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in found):
        if bands and bottom <= bands[-1][1]:
            bands[-1][1] = max(bands[-1][1], top)
        else:
            bands.append([bottom, top])
    assert len(bands) == 2, bands
