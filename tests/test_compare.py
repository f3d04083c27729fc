import json
import subprocess
import sys

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY))

from char.compare import KIT_LIB, CompareError, kit_figures, rows  # noqa: E402
from char.specify import Library, read_liberty  # noqa: E402


@pytest.fixture(scope="module")
def typical():
    return Library(read_liberty(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"), "typ")


def test_kit_figures_at_the_grid_points(typical):
    # entries read off the kit's typical Liberty: cell_rise row 2, column 2 of Q's CLK arc,
    # and the first entry of the setup and hold tables of D
    figures = kit_figures(typical, "sg13g2_dfrbp_1")
    assert figures["area_um2"] == pytest.approx(52.6176)
    assert figures["clk_to_q_rise_ns"] == pytest.approx(0.286641)
    assert figures["clk_to_q_fall_ns"] == pytest.approx(0.261551)
    assert figures["hold_rise_ns"] == pytest.approx(-0.0562394)
    assert figures["hold_fall_ns"] == pytest.approx(-0.0317875)
    # CLK power when (!D * RESET_B * !Q * Q_N): rise plus fall at 0.0966 ns
    assert 0.01 < figures["clock_energy_idle_pj"] < 0.1
    assert 300 < figures["leakage_pw"] < 800


def summary(corners, drop=None):
    figures = {"area_um2": 1.0, "clk_to_q_rise_ns": 0.3, "clk_to_q_fall_ns": 0.25, "setup_rise_ns": 0.1,
               "setup_fall_ns": 0.12, "hold_rise_ns": -0.01, "hold_fall_ns": 0.02,
               "clock_energy_idle_pj": 0.03, "leakage_pw": 400.0}
    figures.pop(drop, None)
    return {"corners": {corner: {"cells": {"jetsam_pufdff_1": dict(figures)}} for corner in corners}}


def test_table_rows_need_every_figure():
    kit = {"corners": {"typ_1p20V_25C": {"cells": {}}}}
    assert any("jetsam_pufdff_1" in line for line in rows(summary(["typ_1p20V_25C"]), kit))
    with pytest.raises(CompareError, match="lacks hold_fall_ns"):
        rows(summary(["typ_1p20V_25C"], drop="hold_fall_ns"), kit)


def test_summaries_of_different_corners():
    kit = {"corners": {"slow_1p08V_125C": {"cells": {}}}}
    with pytest.raises(CompareError, match="different corners"):
        rows(summary(["typ_1p20V_25C"]), kit)


def test_garbled_summary_fails(tmp_path):
    (tmp_path / "ours.json").write_text("{ not json")
    (tmp_path / "kit.json").write_text(json.dumps({"corners": {}}))
    result = subprocess.run([sys.executable, "-m", "char.compare", str(tmp_path / "ours.json"),
                             str(tmp_path / "kit.json")], cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 1
    assert "error" in result.stderr


def test_corners_follow_the_given_order():
    kit = {"corners": {corner: {"cells": {}} for corner in ("typ_1p20V_25C", "fast_1p32V_m40C")}}
    ours = summary(["fast_1p32V_m40C", "typ_1p20V_25C"])
    headings = [line for line in rows(ours, kit, ["typ_1p20V_25C", "fast_1p32V_m40C"]) if line.endswith("C")]
    assert headings == ["typ_1p20V_25C", "fast_1p32V_m40C"]
    with pytest.raises(CompareError, match="not in the specification"):
        rows(ours, kit, ["typ_1p20V_25C"])


# combinational cells

from char.compare import COUNTERPARTS, combinational_rows, counterpart_figures, kit_combinational_figures  # noqa: E402


def test_kit_combinational_figures_at_the_grid_points(typical):
    # cell_rise of the arcs without a condition, row 2, column 2 of the kit's typical Liberty;
    # sg13g2_buf_4's second load is 0.0936 pF, its drive times 0.0234
    mux = kit_combinational_figures(typical, "sg13g2_mux2_1")
    assert mux["area_um2"] == pytest.approx(18.144)
    assert mux["a0_to_x_rise_ns"] == pytest.approx(0.182556)
    assert mux["leakage_pw"] == pytest.approx(246.339, abs=0.001)
    buffer = kit_combinational_figures(typical, "sg13g2_buf_4")
    assert buffer["compare_load_pf"] == pytest.approx(0.0936)
    assert buffer["a_to_x_rise_ns"] == pytest.approx(0.189354)
    with pytest.raises(CompareError, match="no combinational cell"):
        kit_combinational_figures(typical, "sg13g2_dfrbp_1")


def kit_cell(arcs, area=10.0, leakage=100.0, delay=0.1, energy=0.005):
    figures = {"kind": "combinational", "area_um2": area, "leakage_pw": leakage}
    for arc in arcs:
        for edge in ("rise", "fall"):
            figures[f"{arc}_{edge}_ns"] = delay
            figures[f"{arc}_{edge}_energy_pj"] = energy
    return figures


def test_counterpart_adds_chains_and_cells():
    kit = {"sg13g2_xor2_1": kit_cell(["a_to_x", "b_to_x"], 14.5, 130.0, 0.2, 0.01),
           "sg13g2_mux2_1": kit_cell(["a0_to_x", "a1_to_x", "s_to_x"], 18.1, 190.0, 0.18, 0.008),
           "sg13g2_buf_4": kit_cell(["a_to_x"], 14.5, 300.0, 0.17, 0.016)}
    prbs = counterpart_figures("jetsam_prbsfb_1", kit)
    assert prbs["area_um2"] == pytest.approx(32.6) and prbs["leakage_pw"] == pytest.approx(320.0)
    assert prbs["a_to_y_rise_ns"] == pytest.approx(0.38) and prbs["sin_to_y_fall_ns"] == pytest.approx(0.18)
    assert prbs["b_to_y_rise_energy_pj"] == pytest.approx(0.018)
    spine = counterpart_figures("jetsam_spinedrv_4", kit)
    # three buffers' area, leakage and energy, one buffer's delay
    assert spine["area_um2"] == pytest.approx(43.5) and spine["leakage_pw"] == pytest.approx(900.0)
    assert spine["clk_to_clk_spine_rise_ns"] == pytest.approx(0.17)
    del kit["sg13g2_xor2_1"]
    with pytest.raises(CompareError, match="lacks sg13g2_xor2_1"):
        counterpart_figures("jetsam_prbsfb_1", kit)
    kit["sg13g2_xor2_1"] = kit_cell(["a_to_x"])
    with pytest.raises(CompareError, match="b_to_x"):
        counterpart_figures("jetsam_prbsfb_1", kit)


def test_combinational_tables():
    kit = {"corners": {"typ_1p20V_25C": {"cells": {
        "sg13g2_mux2_1": kit_cell(["a0_to_x", "a1_to_x", "s_to_x"], 18.144, 190.0, 0.18, 0.008)}}}}
    ours = {"corners": {"typ_1p20V_25C": {"cells": {}}}}
    # while no slice is characterised, the kit's cells stand against the kit's Liberty
    text = "\n".join(combinational_rows(ours, kit))
    assert "sg13g2_mux2_1 at typ_1p20V_25C" in text and "     - sg13g2_mux2_1, kit Liberty" in text
    ours["corners"]["typ_1p20V_25C"]["cells"]["jetsam_scanmux_1"] = kit_cell(["si_to_y", "pd_to_y", "load_to_y"])
    text = "\n".join(combinational_rows(ours, kit))
    assert "jetsam_scanmux_1 at typ_1p20V_25C" in text and "sg13g2_mux2_1 at" not in text
    assert text.count("   * - LOAD to Y, delay rise / fall (ps)") == 1
    ours["corners"]["typ_1p20V_25C"]["cells"]["jetsam_other_1"] = kit_cell(["a_to_y"])
    with pytest.raises(CompareError, match="no kit counterpart is given for jetsam_other_1"):
        combinational_rows(ours, kit)
    del ours["corners"]["typ_1p20V_25C"]["cells"]["jetsam_other_1"]
    del ours["corners"]["typ_1p20V_25C"]["cells"]["jetsam_scanmux_1"]["load_to_y_fall_ns"]
    with pytest.raises(CompareError, match="lacks load_to_y_fall_ns"):
        combinational_rows(ours, kit)


def test_every_counterpart_arc_is_a_kit_arc():
    from char.combinational import FUNCTIONS
    for name, (cells, arcs) in COUNTERPARTS.items():
        inputs, outputs, _ = FUNCTIONS[name]
        assert sorted(arcs) == sorted((related, output) for output in outputs for related in inputs
                                      if related in outputs[output] or name != "jetsam_spinedrv_4"), name
        for chain in arcs.values():
            for cell, related, output in chain:
                assert cell in cells and related in FUNCTIONS[cell][0] and output in FUNCTIONS[cell][1]
