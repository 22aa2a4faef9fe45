"""Planning and assembly: the hidden-state merge (design review B6), time units, and one second-path check of the
charging charge against VDD x C from a results file ucharge wrote."""

import json
from pathlib import Path

import pytest

from ucharge import UchargeError
from ucharge.characterize import MERGE_FJ, merge_hidden, unit_seconds

FJ = 1e-15
CASE = Path(__file__).parent / "cases" / "core" / "sky130_fd_sc_hd__dfxtp_1.json"


def test_merge_within_tolerance_joins():
    g = merge_hidden({"a": 1.0 * FJ, "b": 1.0 * FJ + MERGE_FJ * FJ * 0.999})
    assert g == [["a", "b"]]


def test_merge_just_past_tolerance_splits():
    g = merge_hidden({"a": 1.0 * FJ, "b": 1.0 * FJ + MERGE_FJ * FJ * 1.001})
    assert g == [["a"], ["b"]]


@pytest.mark.parametrize("order", [("x", "y", "z"), ("z", "y", "x"), ("y", "z", "x")])
def test_merge_does_not_depend_on_input_order(order):
    e = {"x": 0.0, "y": 0.4 * FJ, "z": 0.8 * FJ}  # x-y and y-z within 0.5 fJ, x-z not
    g = merge_hidden({k: e[k] for k in order})
    assert g == [["x", "y"], ["z"]]


def test_merge_ties_sorted_by_key():
    assert merge_hidden({"b": 2 * FJ, "a": 2 * FJ}) == [["a", "b"]]


def test_merge_negative_energies():
    g = merge_hidden({"p": -0.63 * FJ, "q": -0.632 * FJ, "r": 7.5 * FJ})
    assert g == [["q", "p"], ["r"]]


def test_merge_empty():
    assert merge_hidden({}) == []


@pytest.mark.parametrize("text,val", [("1ns", 1e-9), ("10ps", 1e-11), ("1 us", 1e-6), ("ns", 1e-9)])
def test_unit_seconds(text, val):
    assert unit_seconds(text) == pytest.approx(val)


@pytest.mark.parametrize("text", ["1nsec", "", "1 pf", "x ns"])
def test_unit_seconds_garbled(text):
    with pytest.raises(UchargeError):
        unit_seconds(text)


def test_charging_charge_at_heaviest_load_against_vdd_c():
    """Second path (architecture section 9): between the lightest and the heaviest load of the output-rise arc, at
    the fastest slew, the measured event charge grows by VDD x (C_max - C_min) within 1 % (a factor of 2, a unit
    slip or a swapped edge would miss by far more). The results file is one ucharge wrote (tests/cases/core)."""
    r = json.loads(CASE.read_text())
    vdd = r["vdd"]
    loads = [c * 1e-12 for c in r["index"]["load_pf"]]
    (rise,) = [a for a in r["arcs"] if a["edge"] == "rise"]
    (fall,) = [a for a in r["arcs"] if a["edge"] == "fall"]
    dq = rise["charge_c"][0][-1] - rise["charge_c"][0][0]
    assert dq == pytest.approx(vdd * (loads[-1] - loads[0]), rel=0.01)
    # the falling output draws almost nothing from VDD for its load: the edges are not swapped
    dq_fall = fall["charge_c"][0][-1] - fall["charge_c"][0][0]
    assert abs(dq_fall) < 0.01 * vdd * (loads[-1] - loads[0])
    # the charging triangle at the heaviest load carries VDD x (C + C_out)
    p = rise["pulses"][0][-1]["charging"]["dq"]
    assert p == pytest.approx(vdd * (loads[-1] + rise["c_out_f"]), rel=1e-9)


def test_dlclkp_2_merged_hidden_groups_against_each_state():
    """Design review B6 on dlclkp_2 (plain results ucharge wrote, tests/cases/core): every hidden state is in exactly
    one group of its pin and edge; the states of a group lie within 0.5 fJ of each other at the reference slew; the
    group's table at the reference slew is its representative's energy there (the same event run twice) within
    0.05 fJ; and no two groups of one pin and edge could have been merged."""
    r = json.loads((CASE.parent / "sky130_fd_sc_hd__dlclkp_2.json").read_text())
    ref = r["hidden_ref"]
    slews = [s * 1e-9 for s in r["index"]["slew_ns"]]
    k_ref = min(range(len(slews)), key=lambda k: abs(slews[k] - r["ref_slew_s"]))
    seen = []
    for g in r["hidden_groups"]:
        es = [ref[k]["energy_j"] for k in g["states"]]
        assert max(es) - min(es) <= MERGE_FJ * FJ
        for k in g["states"]:
            assert ref[k]["pin"] == g["pin"] and ref[k]["edge"] == g["edge"]
        assert g["energy_j"][k_ref] == pytest.approx(ref[g["rep"]]["energy_j"], abs=0.05 * FJ)
        seen += g["states"]
    assert sorted(seen) == sorted(ref)  # each state once
    by = {}
    for g in r["hidden_groups"]:
        by.setdefault((g["pin"], g["edge"]), []).append(sorted(ref[k]["energy_j"] for k in g["states"]))
    for groups in by.values():
        groups.sort()
        for a, b in zip(groups, groups[1:]):
            assert b[0] - a[0] > MERGE_FJ * FJ  # the greedy merge from the lowest energy up
