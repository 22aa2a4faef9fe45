# ------------------------------------------------------------------------------------------------------------
# test_characterize.py  Hidden-state merge, time units, charge and power groups
# ------------------------------------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.cell import load_cell
from ucharge.characterize import MERGE_FJ, group_mean, held_hidden, merge_hidden, split_edges, unit_seconds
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
    # after the split: the base of the clock fall, and the delta of the other GATE value where it holds
    (base,) = [g for g in keyed.values() if g["base"]]
    for a in falls:
        assert a["hidden_when"] == ([] if keyed[a["when"]] is base else [a["when"]])
        assert a["hidden_j"] == pytest.approx(keyed[a["when"]]["energy_j"], abs=1e-9 * FJ)
    (rise,) = [a for a in r["arcs"] if (a["output"], a["related_pin"], a["edge"]) == ("GCLK", "CLK", "rise")]
    (rise_base,) = [g for g in r["hidden_groups"] if (g["pin"], g["edge"]) == ("CLK", "rise") and g["base"]]
    assert rise["hidden_j"] == rise_base["energy_j"]  # the CLK rise base, added on every clock rise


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


def test_keyed_groups_of_the_clock_gate_fall_after_the_split():
    gate = load_cell("dlclkp_2")
    groups = [{"pin": "CLK", "edge": "fall", "when": "!GATE", "states": ["CLK_fall_GATE0GCLK0"],
               "ref_energy_j": {"CLK_fall_GATE0GCLK0": 1.5}, "energy_j": [1.0, 2.0]},
              {"pin": "CLK", "edge": "fall", "when": "GATE", "states": ["CLK_fall_GATE1GCLK0"],
               "ref_energy_j": {"CLK_fall_GATE1GCLK0": 20.5}, "energy_j": [20.0, 21.0]},
              {"pin": "CLK", "edge": "rise", "when": "!GATE", "states": ["CLK_rise_GATE0GCLK0"],
               "ref_energy_j": {"CLK_rise_GATE0GCLK0": 5.5}, "energy_j": [5.0, 6.0]}]
    split_edges(gate, groups)
    assert [g["base"] for g in groups] == [True, False, True]
    assert groups[1]["liberty_j"] == [19.0, 19.0]

    # each GCLK fall holds the base, and the delta of its GATE value; GCLK rise the CLK rise base
    assert held_hidden(gate, {"state": "CLK_fall_GATE1GCLK1"}, groups) == ([20.0, 21.0], ["GATE"])
    assert held_hidden(gate, {"state": "CLK_fall_GATE0GCLK1"}, groups) == ([1.0, 2.0], [])
    assert held_hidden(gate, {"state": "CLK_rise_GATE1GCLK0"}, groups) == ([5.0, 6.0], [])
    with pytest.raises(UchargeError, match="2 delta groups hold"):
        held_hidden(gate, {"state": "CLK_fall_GATE1GCLK1"}, groups + [dict(groups[1], when="GATE|!GATE")])
    with pytest.raises(UchargeError, match="2 base groups"):
        held_hidden(gate, {"state": "CLK_fall_GATE1GCLK1"}, groups + [dict(groups[0])])


def dfxtp_groups(energies_fj: dict[str, float], cell: str = "dfxtp_1") -> list[dict]:
    """Hidden groups of a cell from made-up energies at the reference slew (3 fJ where not given), merged and keyed as
    the build does; the curve over two slews is the mean energy less 1 fJ, then the mean energy."""
    dff = load_cell(cell)
    keys = {(e.pin, e.edge): [] for e in dff.hidden_events()}
    for e in dff.hidden_events():
        keys[(e.pin, e.edge)].append(e.key)
    groups = []
    for (pin, edge), ks in keys.items():
        merged = merge_hidden({k: energies_fj.get(k, 3.0) * FJ for k in ks})
        for g, when in zip(merged, dff.hidden_whens(pin, edge, merged)):
            ref = {k: energies_fj.get(k, 3.0) * FJ for k in g}
            mean = sum(ref.values()) / len(ref)
            groups.append({"pin": pin, "edge": edge, "states": g, "when": when, "ref_energy_j": ref,
                           "energy_j": [mean - FJ, mean]})
    return groups


def test_split_of_the_switching_clock_rise_and_not_of_the_holding_edges():
    dff = load_cell("dfxtp_1")
    # the least CLK rise state is not the first in key order
    groups = dfxtp_groups({"CLK_rise_D0Q0": 9.0, "CLK_rise_D1Q1": 4.0, "CLK_fall_D0Q1": 12.0})
    split_edges(dff, groups)
    rise = {g["when"]: g for g in groups if (g["pin"], g["edge"]) == ("CLK", "rise")}
    assert sorted(rise) == ["!D&!Q", "D&Q"]
    assert rise["D&Q"]["base"] and not rise["!D&!Q"]["base"]
    assert rise["!D&!Q"]["liberty_j"] == pytest.approx([5.0 * FJ, 5.0 * FJ])
    assert rise["D&Q"]["liberty_j"] == rise["D&Q"]["energy_j"]

    # CLK fall and D never switch Q: one group per state, no base, tables as measured
    held = [g for g in groups if (g["pin"], g["edge"]) != ("CLK", "rise")]
    assert held and not any(g["base"] for g in held)
    assert all(g["liberty_j"] == g["energy_j"] for g in held)

    # both Q arcs add the base only
    for state in ("CLK_rise_D0Q1", "CLK_rise_D1Q0"):
        assert held_hidden(dff, {"state": state}, groups) == (rise["D&Q"]["energy_j"], [])


@pytest.mark.parametrize("apart_fj, merged", [(MERGE_FJ * 0.99, True), (MERGE_FJ * 1.01, False)])
def test_base_merged_with_a_state_just_inside_the_merge_limit(apart_fj, merged):
    dff = load_cell("dfxtp_1")
    groups = dfxtp_groups({"CLK_rise_D0Q0": 4.0 + apart_fj, "CLK_rise_D1Q1": 4.0})
    split_edges(dff, groups)
    rise = [g for g in groups if (g["pin"], g["edge"]) == ("CLK", "rise")]
    if merged:
        (base,) = rise
        assert base["base"] and base["energy_j"][1] == pytest.approx((4.0 + apart_fj / 2) * FJ)
    else:
        base, delta = sorted(rise, key=lambda g: not g["base"])
        assert base["states"] == ["CLK_rise_D1Q1"] and delta["liberty_j"][1] == pytest.approx(apart_fj * FJ)


def test_merged_delta_group_holds_the_mean_of_its_unequal_states_less_the_base():
    sdff = load_cell("sdfxtp_2")
    # sdfxtp_2 CLK rise: two unequal states merge into one delta group above the base
    groups = dfxtp_groups({"CLK_rise_D0SCD0SCE0Q0": 2.0, "CLK_rise_D1SCD0SCE0Q1": 7.0,
                           "CLK_rise_D1SCD1SCE0Q1": 7.4}, "sdfxtp_2")
    split_edges(sdff, groups)
    rise = [g for g in groups if (g["pin"], g["edge"]) == ("CLK", "rise")]
    (base,) = [g for g in rise if g["base"]]
    assert base["states"] == ["CLK_rise_D0SCD0SCE0Q0"]
    (delta,) = [g for g in rise if "CLK_rise_D1SCD1SCE0Q1" in g["states"]]
    assert sorted(delta["states"]) == ["CLK_rise_D1SCD0SCE0Q1", "CLK_rise_D1SCD1SCE0Q1"]
    assert delta["liberty_j"] == pytest.approx([5.2 * FJ, 5.2 * FJ])

    # a delta group without `when` cannot be told apart in the Liberty
    delta["when"] = None
    with pytest.raises(UchargeError, match="has no `when`"):
        split_edges(sdff, groups)
