import subprocess
import sys

import pytest

from conftest import REPOSITORY

SCRIPT = REPOSITORY / "block" / "check_taps.py"
CASES = REPOSITORY / "tests" / "cases"


def run(case, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), *extra],
                          capture_output=True, text=True)


# jetsam_pufdff_1 (22.56 um) is wider than the distance: each end is served by the tap beside it,
# and the middle between the two taps, 18.48 um from each, is the farthest point
def test_row_with_both_end_caps_passes():
    result = run("taps_ok.def")
    assert result.returncode == 0, result.stderr
    assert "2 jetsam_tapcap (2 at row ends)" in result.stdout
    assert "18.48 um" in result.stdout


# the flip-flop between two taps 40.32 um apart, edge to edge, is 20.16 um from them at the middle,
# just past the limit, and between taps 39.84 um apart 19.92 um, just inside it; the flip-flop
# lies on the left or the right of the row, with the inner tap on its other side
@pytest.mark.parametrize("case, passes", [
    ("taps_far_left.def", False), ("taps_near_left.def", True),
    ("taps_far_right.def", False), ("taps_near_right.def", True),
])
def test_distance_either_side_of_limit(case, passes):
    result = run(case)
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert ("20.16 um" if not passes else "19.92 um") in result.stdout


def test_missing_end_cap_fails():
    result = run("taps_no_right_end.def")
    assert result.returncode == 1
    assert "no jetsam_tapcap at its right end" in result.stderr


@pytest.mark.parametrize("case", ["taps_no_units.def", "taps_unplaced.def", "taps_count_wrong.def",
                                  "taps_missing.def"])
def test_garbled_or_missing_def_fails(case):
    assert run(case).returncode == 2


def test_tap_in_the_row_beside_serves():
    result = run("taps_beside.def")
    assert result.returncode == 0, result.stderr
    assert "10.02 um" in result.stdout


def test_tap_two_rows_away_does_not_serve():
    result = run("taps_two_rows_away.def")
    assert result.returncode == 1
    assert "23.04 um" in result.stdout


# jetsam_dff_1 is 12.00 um wide: 19.68 um one site inside the limit and 20.16 um one site past it
@pytest.mark.parametrize("case, passes", [
    ("taps_dff_far_left.def", False), ("taps_dff_near_left.def", True),
    ("taps_dff_far_right.def", False), ("taps_dff_near_right.def", True),
])
def test_dff_distance_either_side_of_limit(case, passes):
    result = run(case)
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert ("20.16 um" if not passes else "19.68 um") in result.stdout
    if not passes:
        assert "ff: 20.16 um from the nearest jetsam_tapcap" in result.stderr


# the farther of the two flip-flops is reported, whichever of them it is
@pytest.mark.parametrize("case, worst", [
    ("taps_worst_dff.def", "19.68 um"), ("taps_worst_pufdff.def", "19.20 um"),
])
def test_worst_of_both_flip_flops(case, worst):
    result = run(case)
    assert result.returncode == 0, result.stderr
    assert f"farthest tapless point {worst}" in result.stdout


def test_own_cell_without_width_fails():
    result = run("taps_unknown_cell.def")
    assert result.returncode == 1
    assert "stranger: no width known for jetsam_unknown_1" in result.stderr


# the nearest tap serves each point, whichever order the taps come in
@pytest.mark.parametrize("taps", [[(-2.0, -1.0), (30.0, 31.0)], [(30.0, 31.0), (-2.0, -1.0)]])
def test_farthest_point_in_either_order(taps):
    sys.path.insert(0, str(SCRIPT.parent))
    import check_taps
    # the middle between the taps, at 14.5 um and 15.5 um from each, lies in the cell
    assert check_taps.farthest_point(0.0, 22.56, taps) == pytest.approx(15.5)
    # a cell left of the middle: its right end is the farthest point, 12.0 um from the left tap
    assert check_taps.farthest_point(0.0, 11.0, taps) == pytest.approx(12.0)
