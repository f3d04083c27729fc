import os
import re
import sys
from pathlib import Path

import pytest

import benchrun
from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study" / "spine_load"))
import run as spine_load  # noqa: E402
from char.specify import Library, read_liberty  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
STUB = CASES / "spine_load_stub.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUR_LIB = REPOSITORY / "lib" / "jetsam_slow_1p08V_125C.lib"
LAYERS_RC = KIT / "libs.tech" / "librelane" / "config.tcl"
# the stub's output resistance, and a long enough run for its RC edges
R_DRIVE = 20e3
SLOW_EDGES = {"t_fall": "40n", "tstop": "80n"}


def pin_capacitance(path, cell, pin):
    library = Library(read_liberty(path), path)
    attributes = library.pin(library.cell(cell), pin).attributes
    return max(float(attributes[key][0]) for key in ("capacitance", "rise_capacitance", "fall_capacitance")) * 1e3


def layer_rc(layer, kind):
    # live lines only: the file keeps the tech LEF's values in comments
    found = re.findall(rf'^dict set ::env\(LAYERS_RC\)\s+"\*"\s+{layer}\s+{kind}\s+(\S+)',
                       LAYERS_RC.read_text(), re.M)
    assert len(found) == 1, f"{LAYERS_RC}: {len(found)} {layer} {kind} entries"
    return float(found[0])


@pytest.fixture(scope="module")
def stub_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spine_load")
    return spine_load.figures_of(benchrun.run(spine_load.DECK, STUB, folder, params=SLOW_EDGES))


def test_loads_follow_their_sources(stub_figures):
    c_m3 = layer_rc("Metal3", "cap") * 1e3  # fF a um
    c_m4 = layer_rc("Metal4", "cap") * 1e3
    pins = {"clk": pin_capacitance(OUR_LIB, "jetsam_pufdff_1", "CLK"),
            "puf": pin_capacitance(OUR_LIB, "jetsam_pufdff_1", "PUF_B"),
            "load": pin_capacitance(OUR_LIB, "jetsam_scanmux_1", "LOAD")}
    f = stub_figures
    join = 1.44
    expected = {
        "clk": 32 * pins["clk"] + 16 * c_m4 * (f["clk_stub_a"] + f["clk_stub_b"]) + 65 * c_m3,
        "puf": 32 * pins["puf"] + 16 * c_m4 * (f["puf_stub_a"] + f["puf_stub_b"]) + 65 * c_m3,
        "load": 32 * pins["load"] + 16 * c_m4 * (f["load_stub_a"] + f["load_stub_b"]) + 130 * c_m3
        + join * c_m4,
    }
    for spine, value in expected.items():
        assert f[f"load_{spine}_ff"] == pytest.approx(value, rel=0.05), spine


def test_stubs_reach_the_pins_of_the_lef():
    lef = (REPOSITORY / "lef" / "jetsam_pufdff_1.lef").read_text()
    size = float(re.search(r"SIZE\s+(\S+)\s+BY", lef).group(1))
    deck = spine_load.DECK.read_text()
    for pin, parameter in (("CLK", "clk_pin"), ("PUF_B", "puf_pin")):
        rect = re.search(rf"PIN {pin}\b.*?RECT\s+(\S+)\s+\S+\s+(\S+)", lef, re.S)
        centre = (float(rect.group(1)) + float(rect.group(2))) / 2
        assert float(re.search(rf"\b{parameter}=(\S+)", deck).group(1)) == pytest.approx(centre, abs=0.005)
    assert float(re.search(r"\bflop=(\S+)", deck).group(1)) == pytest.approx(size)

    mux = (REPOSITORY / "lef" / "jetsam_scanmux_1.lef").read_text()
    rect = re.search(r"PIN LOAD\b.*?RECT\s+(\S+)\s+\S+\s+(\S+)", mux, re.S)
    centre = (float(rect.group(1)) + float(rect.group(2))) / 2
    assert float(re.search(r"\bmux_pin=(\S+)", deck).group(1)) == pytest.approx(centre, abs=0.005)
    assert float(re.search(r"\bmux=(\S+)", deck).group(1)) == pytest.approx(
        float(re.search(r"SIZE\s+(\S+)\s+BY", mux).group(1)))


def test_slew_of_a_resistive_driver_is_its_rc(stub_figures):
    # a 20 kohm driver swamps the wires, so each pin's 20-80% slew is ln 4 R C of the whole load
    for driver, load in (("clk", "clk"), ("puf", "puf"), ("load", "load")):
        rc = R_DRIVE * stub_figures[f"load_{load}_ff"] * 1e-15
        for edge in ("rise", "fall"):
            assert stub_figures[f"{driver}_{edge}_pin_slew"] == pytest.approx(1.386 * rc, rel=0.02), driver
            assert stub_figures[f"{driver}_{edge}_far_slew"] >= stub_figures[f"{driver}_{edge}_pin_slew"]


def test_undriven_output_fails(tmp_path):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(spine_load.DECK, CASES / "spine_load_stub_no_load.spice", tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert spine_load.main(["--netlist", str(tmp_path / "nokit.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_corner_fails():
    with pytest.raises(spine_load.SpineLoadError, match="no corner nokit_corner"):
        spine_load.corner("nokit_corner")
    assert spine_load.corner("slow_1p08V_125C")["process"] == "ss"


def test_missing_limits_fails(tmp_path):
    with pytest.raises(spine_load.SpineLoadError, match="no such limits file"):
        spine_load.corner("slow_1p08V_125C", tmp_path / "none.toml")


def printed_figures():
    names = [f"load_{load}_ff" for load in ("clk", "puf", "load")]
    names += [f"{driver}_{time}" for driver in spine_load.DRIVERS for time in spine_load.TIMES]
    printed = {name: [1e-10] for name in names}
    printed.update({"clk_stub_a": [16.0], "clk_stub_b": [16.5], "puf_stub_a": [18.8], "puf_stub_b": [18.3],
                    "load_stub_a": [21.8], "load_stub_b": [21.8]})
    return printed


def test_figure_missing_or_twice_fails():
    printed = printed_figures()
    spine_load.figures_of(printed)
    del printed["kit_fall_far_slew"]
    with pytest.raises(spine_load.SpineLoadError, match="kit_fall_far_slew 0 times"):
        spine_load.figures_of(printed)
    printed = printed_figures()
    printed["clk_rise_pin_delay"].append(2e-10)
    with pytest.raises(spine_load.SpineLoadError, match="clk_rise_pin_delay 2 times"):
        spine_load.figures_of(printed)


@pytest.mark.parametrize("spine, far, near", [("clk", "clk_stub_b", "clk_stub_a"),
                                              ("puf", "puf_stub_a", "puf_stub_b")])
def test_far_pin_on_the_shorter_stub_fails(spine, far, near):
    printed = printed_figures()
    printed[far], printed[near] = [17.0], [16.99]
    spine_load.figures_of(printed)
    printed[far], printed[near] = [16.99], [17.0]
    with pytest.raises(spine_load.SpineLoadError, match=f"{spine}: the far pin"):
        spine_load.figures_of(printed)
