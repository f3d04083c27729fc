"""jetsam_dff_1 drawn by jetsam_pufdff_1's routines: from the clock inverters to I4 the baseline's
shapes are the symmetric flip-flop's, shifted by the NOR's width."""

import klayout.db as kdb
import pytest

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0)}
# the NOR's width in jetsam_pufdff_1, between the Q driver and the clock inverters, um
SHIFT_UM = 1.275
# in jetsam_dff_1: from left of the CLKI wall to right of the supply stubs beyond I4, um
WINDOW_UM = (1.1, 0.0, 7.4, 3.78)


@pytest.fixture(scope="module")
def drawn(run_gen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("flops")
    result = run_gen("--gds", folder, "--lef", folder, "jetsam_dff_1", "jetsam_pufdff_1")
    assert result.returncode == 0, result.stderr
    return {name: folder / f"{name}.gds" for name in ("jetsam_dff_1", "jetsam_pufdff_1")}


def clipped(path, name, layer, window, shift_um=0.0):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    box = kdb.Box(*(round(v / layout.dbu) for v in window))
    return (region & kdb.Region(box)).moved(round(shift_um / layout.dbu), 0)


def departures(drawn, layer, shift_um=SHIFT_UM):
    baseline = clipped(drawn["jetsam_dff_1"], "jetsam_dff_1", layer, WINDOW_UM, shift_um)
    x0, y0, x1, y1 = WINDOW_UM
    symmetric = clipped(drawn["jetsam_pufdff_1"], "jetsam_pufdff_1", layer,
                        (x0 + shift_um, y0, x1 + shift_um, y1))
    return baseline, symmetric


@pytest.mark.parametrize("layer", LAYERS)
def test_baseline_shapes_are_the_symmetric_cells(drawn, layer):
    baseline, symmetric = departures(drawn, LAYERS[layer])
    assert not baseline.is_empty(), f"no {layer} in the window"
    extra = baseline - symmetric
    assert extra.is_empty(), f"{layer}: {extra.area() * 1e-6:.4f} um2 of jetsam_dff_1 not in jetsam_pufdff_1"


def test_device_layers_differ_only_at_es_pad(drawn):
    # beyond the baseline, jetsam_pufdff_1 adds here only I4's gate pad on the low track, where
    # E's T side meets it, and routing: the EQ and MB runs and the CLKI fill to its NOR
    for layer in ("Activ", "pSD", "NWell"):
        baseline, symmetric = departures(drawn, LAYERS[layer])
        assert (symmetric ^ baseline).is_empty(), layer
    pad = kdb.Region(kdb.Box(8170, 970, 8470, 1270))
    for layer in ("GatPoly", "Cont"):
        baseline, symmetric = departures(drawn, LAYERS[layer])
        assert (baseline - symmetric).is_empty(), layer
        assert not (symmetric - baseline).is_empty(), layer
        assert ((symmetric - baseline) - pad).is_empty(), layer


def test_shift_by_one_grid_step_is_found(drawn):
    baseline, symmetric = departures(drawn, LAYERS["GatPoly"], SHIFT_UM + 0.005)
    assert not (baseline - symmetric).is_empty()


def test_missing_cell_fails(drawn):
    with pytest.raises(AssertionError, match="no cell nokit_dff"):
        clipped(drawn["jetsam_dff_1"], "nokit_dff", LAYERS["Activ"], WINDOW_UM)
