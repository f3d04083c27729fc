import subprocess
import sys

import pytest

from conftest import REPOSITORY

SCRIPT = REPOSITORY / "block" / "grid_crossings.py"
CASES = REPOSITORY / "tests" / "cases"
LEF = CASES / "grid_cells.lef"
DFF_LEF = CASES / "grid_dff.lef"


def run(case, *extra, lefs=(LEF,)):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), "--lef", *map(str, lefs),
                           *extra], capture_output=True, text=True)


# Each stripe and pad either just touches a cell edge or overlaps it by 5 nm, on every side.
def test_stripes_count_only_past_the_cell_edge():
    result = run("grid_edges.def")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "2 jetsam_pufdff_1"
    assert lines[1] == "TopMetal1: 4 stripe wires, 2 over a jetsam_pufdff_1, 2 crossings, cells u_a u_b"
    assert lines[2] == "TopMetal2: 2 stripe wires, 1 over a jetsam_pufdff_1, 2 crossings, cells u_a u_b"


def test_rail_stacks_count_only_past_the_cell_edge():
    result = run("grid_edges.def")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[3] == "rail via stacks with a pad over a jetsam_pufdff_1: 3, cells u_a"
    assert lines[4:] == ["  VDD at (17, 9.86): u_a", "  VDD at (17, 13.92): u_a",
                         "  VDD at (26.275, 12): u_a"]


@pytest.mark.parametrize("case, message", [
    ("grid_no_units.def", "no UNITS"),
    ("grid_no_specialnets.def", "no SPECIALNETS"),
    ("grid_net_count.def", "SPECIALNETS says 3 but 2"),
    ("grid_style.def", "cannot read"),
    ("grid_unknown_via.def", "is not in VIAS"),
    ("grid_rect_via.def", "only the plain VIARULE form"),
    ("grid_rotated.def", "is turned (E)"),
    ("grid_unplaced.def", "is not placed"),
    ("grid_missing.def", "No such file"),
])
def test_garbled_or_missing_def_fails(case, message):
    result = run(case)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("extra, message", [
    (["--master", "nokit_dff"], "no LEF SIZE for nokit_dff"),
    (["--master", "jetsam_tapcap"], "no jetsam_tapcap in COMPONENTS"),
    (["--layers", "TopMetal1", "Metal5"], "no Metal5 wire"),
])
def test_missing_cell_or_layer_fails(extra, message):
    result = run("grid_edges.def", *extra)
    assert result.returncode == 2
    assert message in result.stderr


# The stripe at x = 28.9 um and the pad at (20, 9.855) um only touch a cell edge.
def test_both_flip_flops_listed():
    result = run("grid_twin.def", "--master", "jetsam_pufdff_1", "jetsam_dff_1", lefs=(LEF, DFF_LEF))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "1 jetsam_pufdff_1",
        "TopMetal1: 3 stripe wires, 1 over a jetsam_pufdff_1, 1 crossings, cells u_a",
        "TopMetal2: 1 stripe wires, 1 over a jetsam_pufdff_1, 1 crossings, cells u_a",
        "rail via stacks with a pad over a jetsam_pufdff_1: 0, cells none",
        "2 jetsam_dff_1",
        "TopMetal1: 3 stripe wires, 1 over a jetsam_dff_1, 2 crossings, cells u_t0 u_t1",
        "TopMetal2: 1 stripe wires, 1 over a jetsam_dff_1, 1 crossings, cells u_t0",
        "rail via stacks with a pad over a jetsam_dff_1: 1, cells u_t0 u_t1",
        "  VDD at (36, 13.92): u_t0 u_t1",
    ]


@pytest.mark.parametrize("case, lefs, message", [
    ("grid_twin.def", (LEF,), "no LEF SIZE for jetsam_dff_1"),
    ("grid_edges.def", (LEF, DFF_LEF), "no jetsam_dff_1 in COMPONENTS"),
    ("grid_twin.def", (LEF, DFF_LEF, CASES / "grid_dff_other_size.lef"),
     "has a second, different SIZE"),
])
def test_second_flip_flop_missing_or_garbled_fails(case, lefs, message):
    result = run(case, "--master", "jetsam_pufdff_1", "jetsam_dff_1", lefs=lefs)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""
