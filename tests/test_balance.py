import json
import subprocess
import sys

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study"))
import balance  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"
SCRIPT = REPOSITORY / "study" / "balance.py"
CASE = CASES / "balance_case.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def check_case(result):
    # s: 2 fF to VDD, 1.5 fF to CLK, 4 fF to t; t: 4 fF to VDD, 0.5 fF to CLK, 4 fF to s
    assert result["nodes"] == ["s", "t"]
    assert result["total_fF"] == pytest.approx([7.5, 8.5])
    assert result["difference_fF"] == pytest.approx(-1.0)
    assert result["share"] == pytest.approx(-1.0 / 8.0)
    assert result["between_fF"] == pytest.approx(4.0)
    assert result["coupling_fF"] == {"CLK": pytest.approx([1.5, 0.5]), "VDD": pytest.approx([2.0, 4.0])}
    # s: drains of X0 (0.2 um2, 1.4 um) and X2 (0.4, 2), gate of X1 (0.6 x 0.2)
    # t: drain of X1 (0.3, 1.6), source of X2 (0.4, 2), gate of X0 (0.5 x 0.2)
    s, t = result["loading"]
    assert s["diffusion_area_um2"] == pytest.approx(0.6)
    assert s["diffusion_perimeter_um"] == pytest.approx(3.4)
    assert s["gate_area_um2"] == pytest.approx(0.12)
    assert t["diffusion_area_um2"] == pytest.approx(0.7)
    assert t["diffusion_perimeter_um"] == pytest.approx(3.6)
    assert t["gate_area_um2"] == pytest.approx(0.1)
    assert (s["diffusion_terminals"], s["gates"], t["diffusion_terminals"], t["gates"]) == (2, 1, 2, 1)


def test_case_by_hand():
    check_case(balance.balance(CASE))


def test_names_are_case_insensitive():
    check_case(balance.balance(CASE, "S", "T"))


def test_rc_pieces_are_summed():
    # s and t split in two pieces each; the 0.25 fF between pieces of s loads no other net
    check_case(balance.balance(CASES / "balance_pieces.spice"))


def test_nodes_in_both_orders():
    forward = balance.balance(CASE, "s", "t")
    backward = balance.balance(CASE, "t", "s")
    assert backward["nodes"] == ["t", "s"]
    assert backward["difference_fF"] == pytest.approx(-forward["difference_fF"])
    assert backward["share"] == pytest.approx(-forward["share"])
    assert backward["share"] == pytest.approx(1.0 / 8.0)
    assert backward["total_fF"] == pytest.approx(forward["total_fF"][::-1])
    assert backward["coupling_fF"]["CLK"] == pytest.approx([0.5, 1.5])
    assert backward["loading"] == forward["loading"][::-1]


def test_command_line():
    result = run(CASE, "--nodes", "t", "s", "--json")
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout)["difference_fF"] == pytest.approx(1.0)
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert "difference s - t: -1.000 fF, -12.50 % of the mean 8.000 fF" in result.stdout


@pytest.mark.parametrize("netlist, missing", [("balance_no_s.spice", "s"), ("balance_no_t.spice", "t")])
@pytest.mark.parametrize("nodes", [("s", "t"), ("t", "s")])
def test_netlist_without_a_node_fails(netlist, missing, nodes):
    with pytest.raises(balance.BalanceError, match=f"no node {missing}$"):
        balance.balance(CASES / netlist, *nodes)
    assert run(CASES / netlist, "--nodes", *nodes).returncode != 0


def test_node_without_capacitor_fails():
    with pytest.raises(balance.BalanceError, match="no capacitor on t"):
        balance.balance(CASES / "balance_no_wiring.spice")


def test_garbled_capacitor_fails():
    with pytest.raises(balance.BalanceError, match="'4.0e-15x' is not a number"):
        balance.balance(CASES / "balance_garbled.spice")
    assert run(CASES / "balance_garbled.spice").returncode != 0


def test_device_other_than_mos_on_a_node_fails():
    with pytest.raises(balance.BalanceError, match="not a four-terminal MOS"):
        balance.balance(CASES / "balance_odd_device.spice")


@pytest.mark.parametrize("nodes", [("s", "S"), ("s", "s__2")])
def test_one_net_twice_fails(nodes):
    with pytest.raises(balance.BalanceError, match="one net"):
        balance.balance(CASE, *nodes)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        balance.balance(tmp_path / "none.spice")
    assert run(tmp_path / "none.spice").returncode != 0
