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
