import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study"))
import mismatch  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
SCRIPT = REPOSITORY / "study" / "mismatch.py"
MODELS = CASES / "mismatch_models.lib"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def sizes(result):
    return {(row["device"], round(row["w_um"], 6), round(row["l_um"], 6), row["m"]): row for row in result["sizes"]}


# hand-made model file and CDL

def test_case_sigmas_by_hand():
    result = mismatch.report(mismatch.read_models([MODELS]), CASES / "mismatch_cell.cdl")
    rows = sizes(result)
    assert len(rows) == 3
    # nmos 1 x 0.25 um: sqrt(0.25) = 0.5, so 5 mV um / 0.5 and 1 % um / 0.5; 0.25u and 250n are one size
    row = rows[("sg13_lv_nmos", 1.0, 0.25, 1.0)]
    assert row["count"] == 2
    assert row["delvto_sigma_mV"] == pytest.approx(10.0)
    assert row["factuo_sigma_share"] == pytest.approx(0.02)
    # the same size with m=4 sees sqrt(4 x 0.25) = 1
    row = rows[("sg13_lv_nmos", 1.0, 0.25, 4.0)]
    assert row["delvto_sigma_mV"] == pytest.approx(5.0)
    assert row["factuo_sigma_share"] == pytest.approx(0.01)
    # pmos 4 x 1 um: sqrt(4) = 2
    row = rows[("sg13_lv_pmos", 4.0, 1.0, 1.0)]
    assert row["delvto_sigma_mV"] == pytest.approx(1.5)
    assert row["factuo_sigma_share"] == pytest.approx(0.002)

    # the mos_tt section sets delvto to 0.5, which must not be read
    found = {(entry["device"], entry["parameter"]): entry for entry in result["parameters"]}
    assert found[("sg13_lv_nmos", "delvto")]["value"] == pytest.approx(0.005)
    assert found[("sg13_lv_nmos", "delvto")]["scales_with_area"]
    assert found[("sg13_lv_nmos", "l")]["written"] == "2n"
    assert found[("sg13_lv_nmos", "l")]["value"] == pytest.approx(2e-9)
    assert not found[("sg13_lv_nmos", "l")]["scales_with_area"]
    assert result["mm_ok"] == {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": 1.0}


def test_command_line_on_case():
    result = run("--models", MODELS, "--cdl", CASES / "mismatch_cell.cdl", "--json")
    assert result.returncode == 0, result.stderr
    assert sizes(json.loads(result.stdout))[("sg13_lv_pmos", 4.0, 1.0, 1.0)]["delvto_sigma_mV"] == pytest.approx(1.5)
    text = run("--models", MODELS, "--cdl", CASES / "mismatch_cell.cdl")
    assert text.returncode == 0, text.stderr
    assert "sg13_lv_nmos  1.000  0.250  1  2      10.00      2.000" in text.stdout


@pytest.mark.parametrize("models, message", [
    ("mismatch_no_parameters.lib", "not set by any .param"),
    ("mismatch_nominal.lib", "no mismatch on delvto"),
])
def test_models_without_the_parameters_fail(models, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.report(mismatch.read_models([CASES / models]), CASES / "mismatch_cell.cdl")
    assert run("--models", CASES / models, "--cdl", CASES / "mismatch_cell.cdl").returncode != 0


def test_garbled_coefficient_fails():
    with pytest.raises(mismatch.MismatchError, match="'0.0o5' is not a number"):
        mismatch.report(mismatch.read_models([CASES / "mismatch_garbled.lib"]), CASES / "mismatch_cell.cdl")


def test_zero_coefficient_fails():
    with pytest.raises(mismatch.MismatchError, match="is not positive"):
        mismatch.report(mismatch.read_models([CASES / "mismatch_zero.lib"]), CASES / "mismatch_cell.cdl")


def test_changed_form_fails():
    with pytest.raises(mismatch.MismatchError, match="not in the form"):
        mismatch.report(mismatch.read_models([CASES / "mismatch_other_form.lib"]), CASES / "mismatch_cell.cdl")


@pytest.mark.parametrize("cdl, message", [
    ("mismatch_hv.cdl", "no subcircuit sg13_hv_nmos"),
    ("mismatch_garbled.cdl", "'1.0.0u' is not a number"),
    ("mismatch_switch_off.cdl", "mm_ok=0"),
])
def test_bad_cdl_fails(cdl, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.report(mismatch.read_models([MODELS]), CASES / cdl)
    assert run("--models", MODELS, "--cdl", CASES / cdl).returncode != 0


def test_missing_files_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no model file"):
        mismatch.read_models([tmp_path / "none.lib"])
    with pytest.raises(FileNotFoundError):
        mismatch.report(mismatch.read_models([MODELS]), tmp_path / "none.cdl")
    assert run("--models", MODELS, "--cdl", tmp_path / "none.cdl").returncode != 0


# the kit's model files and the flip-flop

@pytest.fixture(scope="module")
def kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's model files cannot be found"
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        assert (folder / name).is_file(), f"{folder / name} is missing"
    return folder


def test_kit_mismatch_is_found_and_plausible(kit_models):
    models = mismatch.read_models([kit_models])
    assert [Path(name.split()[0]).name for name in models.files] == [
        "cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]
    result = mismatch.report(models, mismatch.CELL_CDL)
    found = {(entry["device"], entry["parameter"]): entry for entry in result["parameters"]}
    for device in mismatch.DEVICES:
        assert result["mm_ok"][device] == 1
        # Pelgrom coefficients of a 130 nm process: a few mV um for the threshold, under 2 % um for mobility
        assert found[(device, "delvto")]["scales_with_area"]
        assert 1e-3 < found[(device, "delvto")]["value"] < 10e-3
        assert found[(device, "factuo")]["scales_with_area"]
        assert 1e-3 < found[(device, "factuo")]["value"] < 20e-3
        for name in ("w", "l"):
            assert not found[(device, name)]["scales_with_area"]
            assert 0.5e-9 < found[(device, name)]["value"] < 20e-9

    rows = sizes(result)
    # 43 devices and the two bleeders
    assert sum(row["count"] for row in rows.values()) == 45
    slave = rows[("sg13_lv_nmos", 0.3, 0.13, 1.0)]
    assert 5 < slave["delvto_sigma_mV"] < 50
    assert 0.002 < slave["factuo_sigma_share"] < 0.05
    # the larger device of one type has the smaller sigma
    assert rows[("sg13_lv_nmos", 0.96, 0.13, 1.0)]["delvto_sigma_mV"] < slave["delvto_sigma_mV"]


def test_kit_nominal_models_fail(kit_models):
    with pytest.raises(mismatch.MismatchError, match="no mismatch on delvto"):
        mismatch.report(mismatch.read_models([kit_models / "sg13g2_moslv_mod.lib"]), mismatch.CELL_CDL)


def test_command_line_on_kit(kit_models):
    result = run()
    assert result.returncode == 0, result.stderr
    assert "sg13_lv_nmos  0.300  0.130  1  8" in result.stdout
