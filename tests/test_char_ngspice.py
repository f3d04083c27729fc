import re
import sys

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY))

from char import handcalc, spice  # noqa: E402
from char.corners import read_corners  # noqa: E402
from char.flipflop import Bench, flip_flop  # noqa: E402
from char.netlist import read_subcircuit  # noqa: E402

EXTRACTED = REPOSITORY / "build" / "extracted" / "jetsam_pufdff_1.spice"
LIMITS = REPOSITORY / "signoff" / "jetsam.limits.toml"
PARAMETERS = spice.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"


@pytest.fixture(scope="module")
def extracted():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing; `make lib` runs signoff extract"
    return read_subcircuit(EXTRACTED, "jetsam_pufdff_1")


def test_hand_figures_are_the_kits():
    text = PARAMETERS.read_text()
    for model, device in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")):
        oxide = f"{handcalc.OXIDE[model]:.4e}".replace("e-09", "e-09")
        assert re.search(rf"toxo\s*=\s*'{re.escape(oxide)}\*sg13g2_lv_{device}_toxo'", text), oxide


def test_d_capacitance_against_hand_sum(extracted, tmp_path):
    # with CLK low the master's transmission gate joins D to MA, so both move together
    corner = read_corners(LIMITS)[0]
    bench = Bench(flip_flop(extracted), corner, EXTRACTED, spice.Runner(tmp_path, 1))
    items = bench.passive_run(0.0966)
    charge = [item["capacitance"] for item in items if item["pin"] == "D" and item["when"] == "!CLK"]
    assert len(charge) == 2
    hand = handcalc.data_capacitance(extracted, {"D", "ma"}) * 1e12
    assert 1e-3 < hand < 0.1, f"hand sum {hand} pF"
    for measured in charge:
        assert abs(measured - hand) <= 0.2 * hand, (measured, hand)


def test_hand_sum_of_a_missing_net(extracted):
    with pytest.raises(handcalc.HandError):
        handcalc.data_capacitance(extracted, {"D", "no_such_net"})
