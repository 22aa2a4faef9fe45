# ------------------------------------------------------------------------------------------------------------
# test_characterize.py  Hidden-state merge, time units, charge and power groups
# ------------------------------------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.characterize import MERGE_FJ, group_mean, keyed_hidden, merge_hidden, unit_seconds
from ucharge.liberty import _signed_sum, output_power_groups

FJ   = 1e-15
# results files that ucharge wrote
CASE = Path(__file__).parent / "cases" / "core" / "sky130_fd_sc_hd__dfxtp_1.json"


# ------------------------------------------------------------------------------------------------------------
# Hidden-state merge and time units
# ------------------------------------------------------------------------------------------------------------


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


# ------------------------------------------------------------------------------------------------------------
# Results files of dfxtp_1 and dlclkp_2
# ------------------------------------------------------------------------------------------------------------


def test_charging_charge_at_heaviest_load_against_vdd_c():
    """Second path: from the lightest to the heaviest load the event charge grows by VDD x (C_max - C_min)."""
    # Output-rise arc at the fastest slew, within 1 %: a factor of 2, a unit slip or a swapped edge misses by far more.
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
    """Plain dlclkp_2 results: each merged group checked against the energies of its own states."""
    r = json.loads((CASE.parent / "sky130_fd_sc_hd__dlclkp_2.json").read_text())
    ref = r["hidden_ref"]
    slews = [s * 1e-9 for s in r["index"]["slew_ns"]]
    k_ref = min(range(len(slews)), key=lambda k: abs(slews[k] - r["ref_slew_s"]))

    # within 0.5 fJ at the reference slew, the mean of its states there
    seen = []
    for g in r["hidden_groups"]:
        es = [ref[k]["energy_j"] for k in g["states"]]
        assert max(es) - min(es) <= MERGE_FJ * FJ
        for k in g["states"]:
            assert ref[k]["pin"] == g["pin"] and ref[k]["edge"] == g["edge"]
        assert g["energy_j"][k_ref] == pytest.approx(sum(es) / len(es), abs=1e-6 * FJ)
        seen += g["states"]
    assert sorted(seen) == sorted(ref)  # each state once

    # no two groups of one pin and edge could have merged
    by = {}
    for g in r["hidden_groups"]:
        by.setdefault((g["pin"], g["edge"]), []).append(sorted(ref[k]["energy_j"] for k in g["states"]))
    for groups in by.values():
        groups.sort()
        for a, b in zip(groups, groups[1:]):
            assert b[0] - a[0] > MERGE_FJ * FJ  # the greedy merge from the lowest energy up

    # clock-fall groups keyed on GATE, each left out of the GCLK fall arc of its GATE value
    keyed = {g["when"]: g for g in r["hidden_groups"] if (g["pin"], g["edge"]) == ("CLK", "fall")}
    assert sorted(keyed) == ["!GATE", "GATE"]
    falls = [a for a in r["arcs"] if (a["output"], a["related_pin"], a["edge"]) == ("GCLK", "CLK", "fall")]
    assert sorted(a["when"] for a in falls) == ["!GATE", "GATE"]
    for a in falls:
        assert a["hidden_when"] == a["when"] and a["hidden_j"] == keyed[a["when"]]["energy_j"]
    (rise,) = [a for a in r["arcs"] if (a["output"], a["related_pin"], a["edge"]) == ("GCLK", "CLK", "rise")]
    assert rise["hidden_j"] is None  # no CLK rise group holds the state in which GCLK rises


# ------------------------------------------------------------------------------------------------------------
# Group tables and output power groups
# ------------------------------------------------------------------------------------------------------------


def test_group_mean_shifts_the_representative_by_the_mean_offset():
    # states at the reference slew; state a represents the group
    ref = {"a": 2.0 * FJ, "b": 2.4 * FJ, "c": 3.1 * FJ}
    curve = [1.5 * FJ, 2.0 * FJ, 4.0 * FJ]
    pulses = [{"differential": {"dq": 0.1e-15, "ts": 0.0}}, {"differential": {"dq": -0.2e-15, "ts": 1.0}}, None]
    energy, out = group_mean(curve, pulses, ref, "a")
    shift = (0.0 + 0.4 + 1.1) / 3 * FJ
    assert energy == pytest.approx([1.5 * FJ + shift, 2.0 * FJ + shift, 4.0 * FJ + shift], rel=1e-12)
    # the group at the reference slew is the mean of its states, not the representative (2.0 fJ)
    assert energy[1] == pytest.approx(sum(ref.values()) / 3, rel=1e-12)
    assert out[0]["differential"]["dq"] == pytest.approx(0.1e-15 * energy[0] / curve[0], rel=1e-12)
    assert out[1]["differential"]["ts"] == 1.0 and out[2] is None
    # the same whichever state represents: the mean does not move
    assert group_mean([2.4 * FJ, 2.4 * FJ, 2.4 * FJ], [None] * 3, ref, "b")[0][0] == pytest.approx(energy[1])
    with pytest.raises(UchargeError, match="no reference energy"):
        group_mean(curve, pulses, ref, "d")


def test_keyed_hidden_of_the_clock_gate_fall():
    from ucharge.cell import load_cell

    gate = load_cell("dlclkp_2")
    groups = [{"pin": "CLK", "edge": "fall", "when": "!GATE", "energy_j": [1.0, 2.0]},
              {"pin": "CLK", "edge": "fall", "when": "GATE", "energy_j": [20.0, 21.0]},
              {"pin": "CLK", "edge": "rise", "when": "!GATE", "energy_j": [5.0, 6.0]}]
    assert keyed_hidden(gate, {"state": "CLK_fall_GATE1GCLK1"}, groups) == ([20.0, 21.0], "GATE")
    assert keyed_hidden(gate, {"state": "CLK_fall_GATE0GCLK1"}, groups) == ([1.0, 2.0], "!GATE")
    assert keyed_hidden(gate, {"state": "CLK_rise_GATE1GCLK0"}, groups) == (None, None)
    with pytest.raises(UchargeError, match="2 hidden groups hold"):
        keyed_hidden(gate, {"state": "CLK_fall_GATE1GCLK1"}, groups + [dict(groups[1], when=None)])


def test_output_power_groups_pair_the_edges_by_side_state():
    rise = {"edge": "rise", "when": "GATE", "related_pin": "CLK", "output": "GCLK"}
    f0 = {"edge": "fall", "when": "!GATE", "related_pin": "CLK", "output": "GCLK"}
    f1 = {"edge": "fall", "when": "GATE", "related_pin": "CLK", "output": "GCLK"}
    for order in ([rise, f0, f1], [f1, f0, rise]):
        got = output_power_groups(order)
        # the one rise state is written in both groups
        assert got == [("!GATE", {"fall": [(1, f0)], "rise": [(1, rise)]}),
                       ("GATE", {"fall": [(1, f1)], "rise": [(1, rise)]})]
        # equal weights: the group without a rise state gets the balancing table rise + f1 - f0
        assert output_power_groups(order, equal_weights=True) == [
            ("!GATE", {"fall": [(1, f0)], "rise": [(1, rise), (1, f1), (-1, f0)]}),
            ("GATE", {"fall": [(1, f1)], "rise": [(1, rise)]})]
    single = [dict(rise, when=None), dict(f1, when=None)]
    assert output_power_groups(single) == [(None, {"rise": [(1, single[0])], "fall": [(1, single[1])]})]
    assert output_power_groups(single, equal_weights=True) == output_power_groups(single)
    with pytest.raises(UchargeError, match="two states when GATE"):
        output_power_groups([rise, f1, dict(f1), f0])
    with pytest.raises(UchargeError, match="without `when`"):
        output_power_groups([rise, f0, dict(f1, when=None)])
    # the one rise state's `when` names no group with a fall state: nothing to balance against
    with pytest.raises(UchargeError, match="no group holds both the one rise state"):
        output_power_groups([rise, f0, dict(f1, when="SCE")], equal_weights=True)


def test_output_power_groups_fill_an_edge_a_group_does_not_make_with_the_mean_of_its_states():
    """sdfxtp_2-like disjoint side states, arcs in either order."""
    r1, r2 = ({"edge": "rise", "when": w, "related_pin": "CLK", "output": "Q"} for w in ("D&!SCE", "SCD&SCE"))
    f1, f2 = ({"edge": "fall", "when": w, "related_pin": "CLK", "output": "Q"} for w in ("!D&!SCE", "!SCD&SCE"))
    # every group holds one edge; its other edge is the mean of that edge's states
    want = [("!D&!SCE", {"fall": [(1, f1)], "rise": [(0.5, r1), (0.5, r2)]}),
            ("!SCD&SCE", {"fall": [(1, f2)], "rise": [(0.5, r1), (0.5, r2)]}),
            ("D&!SCE", {"fall": [(0.5, f1), (0.5, f2)], "rise": [(1, r1)]}),
            ("SCD&SCE", {"fall": [(0.5, f1), (0.5, f2)], "rise": [(1, r2)]})]
    assert output_power_groups([r1, r2, f1, f2]) == want
    assert output_power_groups([f2, r2, f1, r1]) == want


def _arc(edge, when, energy_fj, hidden_fj=None):
    a = {"edge": edge, "when": when, "related_pin": "CLK", "output": "GCLK",
         "energy_j": [[e * FJ for e in row] for row in energy_fj]}
    if hidden_fj is not None:
        a["hidden_j"] = [h * FJ for h in hidden_fj]
    return a


def test_balancing_table_gives_every_group_the_steady_mean_and_leaves_each_event_alone():
    """Made-up 2 x 2 tables with every entry different."""
    loads, vdd, es = [1e-15, 4e-15], 1.8, 1e-12
    rise = _arc("rise", "GATE", [[30.0, 41.0], [33.0, 45.0]])
    f0 = _arc("fall", "!GATE", [[25.0, 27.0], [26.0, 29.0]], hidden_fj=[1.5, 1.7])
    f1 = _arc("fall", "GATE", [[22.0, 23.5], [24.0, 26.5]], hidden_fj=[20.0, 21.0])
    groups = dict(output_power_groups([f0, rise, f1], equal_weights=True))
    half_cv2 = [0.5 * c * vdd * vdd / FJ for c in loads]
    tab = {w: {e: np.array(_signed_sum(terms, loads, vdd, es)) * es / FJ for e, terms in g.items()}
           for w, g in groups.items()}

    # each event: its energy less the keyed hidden energy less 1/2 C VDD^2
    np.testing.assert_allclose(tab["GATE"]["rise"], np.array([[30.0, 41.0], [33.0, 45.0]]) - half_cv2, atol=1e-9)
    np.testing.assert_allclose(tab["GATE"]["fall"],
                               np.array([[22.0 - 20.0, 23.5 - 20.0], [24.0 - 21.0, 26.5 - 21.0]]) - half_cv2, atol=1e-9)
    np.testing.assert_allclose(tab["!GATE"]["fall"],
                               np.array([[25.0 - 1.5, 27.0 - 1.5], [26.0 - 1.7, 29.0 - 1.7]]) - half_cv2, atol=1e-9)

    # both groups' rise + fall agree
    np.testing.assert_allclose(tab["!GATE"]["rise"] + tab["!GATE"]["fall"], tab["GATE"]["rise"] + tab["GATE"]["fall"],
                               atol=1e-9)
    # The group without a rise state gets rise + f1 - f0, at slew 2 and load 1 the sum
    # 33 + (24 - 21) - (26 - 1.7) less 1/2 C V^2 of the rise.
    assert tab["!GATE"]["rise"][1][0] == pytest.approx(33.0 + 3.0 - 24.3 - half_cv2[0], abs=1e-9)


