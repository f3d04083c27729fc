import io
import re
import sys
from contextlib import redirect_stdout

import numpy as np
import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "study" / "equaliser"))
import equaliser  # noqa: E402

VDD = 1.2


def waves(final_t_minus_s, settle_ns, leftover=0.0):
    """S and T at VDD/2 apart by the leftover until each release, then T - S ramps linearly to its
    final value, reaching it settle_ns after release."""
    time = np.arange(0.0, 24.0, 0.005)
    difference = np.full_like(time, leftover)
    for release in equaliser.RELEASE_NS:
        after = (time >= release) & (time < release + 8.0)
        ramp = np.clip((time[after] - release) / settle_ns, 0.0, 1.0)
        difference[after] = leftover + ramp * (final_t_minus_s - leftover)
    s = VDD / 2 - difference / 2
    t = VDD / 2 + difference / 2
    return np.column_stack([time * 1e-9, s, t])


def test_settle_time_and_response_when_t_wins():
    phases = equaliser.evaluate(waves(+VDD, settle_ns=1.0), VDD)
    assert [phase["bit"] for phase in phases] == [1, 1]
    # 0.9 VDD of a linear ramp to VDD is reached at 0.9 of the ramp
    assert phases[0]["settle"] == pytest.approx(0.9, abs=0.006)


def test_response_when_s_wins():
    phases = equaliser.evaluate(waves(-VDD, settle_ns=1.0), VDD)
    assert [phase["bit"] for phase in phases] == [0, 0]


def test_just_below_settle_level_is_unsettled():
    phases = equaliser.evaluate(waves(0.9 * VDD - 0.001, settle_ns=1.0), VDD)
    assert [phase["bit"] for phase in phases] == [None, None]
    assert [phase["settle"] for phase in phases] == [None, None]


def test_just_above_settle_level_is_settled():
    phases = equaliser.evaluate(waves(0.9 * VDD + 0.001, settle_ns=1.0), VDD)
    assert [phase["bit"] for phase in phases] == [1, 1]


def test_leftover_at_release_is_reported():
    phases = equaliser.evaluate(waves(+VDD, settle_ns=1.0, leftover=0.004), VDD)
    assert phases[0]["at_release"] == pytest.approx(0.004)


def test_garbled_waves_fail():
    with pytest.raises(IndexError):
        equaliser.evaluate(np.zeros((10, 2)), VDD)


def phase(bit, settle, at_release=0.0):
    return {"bit": bit, "settle": settle, "at_release": at_release}


def summary(results):
    text = io.StringIO()
    with redirect_stdout(text):
        equaliser.summarise("case", results, VDD, per_sample=False)
    return text.getvalue()


@pytest.mark.parametrize("first, second", [(0.4, 1.2), (1.2, 0.4)])
def test_longest_settle_is_taken_in_either_order(first, second):
    line = summary([(1, [phase(1, first), phase(1, 0.3)]), (2, [phase(0, 0.3), phase(0, second)])])
    assert "settle mean" in line and "max 1.200 ns" in line


@pytest.mark.parametrize("first, second", [(0.001, 0.003), (0.003, 0.001)])
def test_largest_memory_is_taken_in_either_order(first, second):
    line = summary([(1, [phase(1, 0.5, first), phase(1, 0.5, 0.0)]),
                    (2, [phase(0, 0.5, 0.0), phase(0, 0.5, second)])])
    assert re.search(r"memory median \S+ mV max 3\.0 mV", line), line


def test_unsettled_sample_does_not_agree():
    line = summary([(1, [phase(1, 0.5), phase(None, None)])])
    assert "agree 0/1" in line and "unsettled 1" in line


@pytest.mark.parametrize("flip_mv", [2.05, -2.05])
def test_bisection_finds_a_flip_just_past_the_limit_on_either_side(monkeypatch, flip_mv):
    def response(runner, netlist, voff, loads, phase, options, pulse):
        return 1 if voff < flip_mv * 1e-3 else 0

    monkeypatch.setattr(equaliser, "response", response)
    found, below, above = equaliser.flip_offset(None, "", (), 0, -10e-3, 10e-3, 0.1e-3, "", 2.0)
    assert (below, above) == (1, 0)
    assert abs(found * 1e3 - flip_mv) <= 0.1
    assert abs(found * 1e3) > 2.0


def test_bisection_without_a_flip_reports_none(monkeypatch):
    monkeypatch.setattr(equaliser, "response", lambda *arguments: 1)
    found, _, _ = equaliser.flip_offset(None, "", (), 0, -10e-3, 10e-3, 0.1e-3, "", 2.0)
    assert found is None


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(equaliser, "CDL", tmp_path / "none.cdl")
    with pytest.raises(FileNotFoundError):
        equaliser.spice_netlist()


def test_garbled_device_card_fails(monkeypatch, tmp_path):
    path = tmp_path / "garbled.cdl"
    path.write_text(".SUBCKT jetsam_pufdff_1 D CLK PUF_B Q Q_N VDD VSS\nMNE S EQ\n.ENDS\n")
    monkeypatch.setattr(equaliser, "CDL", path)
    with pytest.raises(ValueError):
        equaliser.spice_netlist()


def test_drawn_netlist_converts_every_device():
    text = equaliser.spice_netlist()
    cards = [line for line in text.splitlines() if line.startswith("X")]
    # 43 devices and the two bleeders
    assert len(cards) == 45
    assert all(" sg13_lv_" in card for card in cards)
