import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study" / "equaliser"))
import equaliser  # noqa: E402

SEED = 1


def ngspice_measure(folder, netlist, settings, deck):
    """Run a measuring deck from tests/cases on the netlist, in a folder of its own."""
    folder.mkdir()
    shutil.copy(equaliser.SPICEINIT, folder / ".spiceinit")
    (folder / "jetsam_pufdff_1.sp").write_text(netlist)
    (folder / "sample.inc").write_text(settings)
    shutil.copy(REPOSITORY / "tests" / "cases" / deck, folder / "deck.sp")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0 and "meas_done" in result.stdout, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def test_settle_time_agrees_with_ngspice_measure(tmp_path):
    # the driver's settle time of one sample, from the written waveforms
    runner = equaliser.Runner(tmp_path / "driver", 1)
    netlist = equaliser.spice_netlist()
    settings = equaliser.settings_text(seed=SEED, vdd=1.2)
    phases = equaliser.evaluate(runner.run("puf_agree.sp", netlist, settings), 1.2)
    assert phases[0]["settle"] is not None

    # the same sample, measured by ngspice itself
    output = ngspice_measure(tmp_path / "meas", netlist, settings, "puf_agree_meas.sp")
    found = re.findall(r"^(t_up|s_up)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    name, value = found[0]
    assert (name == "t_up") == (phases[0]["bit"] == 1)
    settle_ns = float(value) * 1e9 - equaliser.RELEASE_NS[0]
    assert settle_ns == pytest.approx(phases[0]["settle"], abs=0.005)


def test_offset_by_i4_mirrors_offset_by_i3(tmp_path):
    # the same systematic offset found from the other side of the latch: opposite sense, same size
    runner = equaliser.Runner(tmp_path / "offset", 2)
    options = "reltol=1e-5 vntol=1e-8"

    def search(inverter):
        netlist = equaliser.spice_netlist(offset_source=True, offset_inverter=inverter)
        return equaliser.flip_offset(runner, netlist, (), 0, -2e-3, 2e-3, 0.02e-3, options, 2.0)

    (by_i3, i3_below, _), (by_i4, i4_below, _) = runner.map(search, ["I3", "I4"])
    assert by_i3 is not None and by_i4 is not None
    assert i3_below != i4_below
    assert by_i3 * by_i4 < 0
    assert abs(by_i4) == pytest.approx(abs(by_i3), rel=0.25)


def test_clock_to_q_agrees_with_ngspice_measure(tmp_path):
    runner = equaliser.Runner(tmp_path / "driver", 1)
    netlist = equaliser.spice_netlist()
    settings = equaliser.settings_text(vdd=1.2)
    waves = runner.run("pufdff_function.sp", netlist, settings)
    time, clk, q = waves[:, 0] * 1e9, waves[:, 1], waves[:, 3]
    clk_time = equaliser.crossing(time, clk, 0.6, 5.5, rising=True)
    driver_ps = (equaliser.crossing(time, q, 0.6, clk_time, rising=False) - clk_time) * 1e3

    output = ngspice_measure(tmp_path / "meas", netlist, settings, "pufdff_function_meas.sp")
    found = re.findall(r"^clk_to_q\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    assert float(found[0]) * 1e12 == pytest.approx(driver_ps, abs=2.0)
