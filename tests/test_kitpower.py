# ------------------------------------------------------------------------------------------------------------
# test_kitpower.py  Kit power gate on made-up and built libraries
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.cell import load_cell
from ucharge.gates import kitpower as kp

ROOT   = Path(__file__).resolve().parents[1]
CELL   = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
# The committed plain library, which signoff [[rebuilt]] holds equal to the build: a fresh clone runs the tests
# before it builds.
BUILT  = ROOT / "liberty" / f"ucharge_sky130hd_plain_{CORNER}.lib"

SLEWS = "0.05, 0.5"        # ns
LOADS = "0.001, 0.01"      # pF


def header(name: str) -> str:
    return f"""library ("{name}") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    power_lut_template ("power_inputs_1") {{
        variable_1 : "input_transition_time";
        index_1 ("1, 2");
    }}
    power_lut_template ("power_outputs_1") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }}
"""


def in_group(edge: str, vals, when: str | None = None, slews: str = SLEWS) -> str:
    w = f'            when : "{when}";\n' if when else ""
    return f"""        internal_power () {{
            {edge}_power ("power_inputs_1") {{
                index_1 ("{slews}");
                values ("{', '.join(str(v) for v in vals)}");
            }}
{w}        }}
"""


def out_group(rise, fall, related: str = "CLK", loads: str = LOADS) -> str:
    def tab(edge, rows):
        body = ", ".join('"' + ", ".join(str(v) for v in r) + '"' for r in rows)
        return f"""            {edge}_power ("power_outputs_1") {{
                index_1 ("{SLEWS}");
                index_2 ("{loads}");
                values ({body});
            }}
"""
    return f"""        internal_power () {{
{tab("rise", rise)}{tab("fall", fall)}            related_pin : "{related}";
        }}
"""


def cell_text(name: str, clk: str, d: str, q: str, more: str = "") -> str:
    return f"""    cell ("{name}") {{
        pin ("CLK") {{
            direction : "input";
            clock : "true";
{clk}        }}
        pin ("D") {{
            direction : "input";
{d}        }}
        pin ("Q") {{
            direction : "output";
            function : "IQ";
{q}        }}
{more}    }}
"""


# ucharge's side, pJ. CLK rise switches Q in two states and not in the other two: a base group (the least hidden
# state, !D&!Q) and a delta group. The other edges keep one group per hidden state (some merged). Output arcs hold
# the event less the base, its deltas and 1/2 C VDD^2. Every value differs.
CLK_RISE = in_group("rise", [0.004, 0.005]) + in_group("rise", [0.002, 0.003], "D&Q")
CLK_FALL = (in_group("fall", [0.010, 0.012], "(!D&!Q) | (D&Q)") + in_group("fall", [0.020, 0.022], "!D&Q")
            + in_group("fall", [0.018, 0.017], "D&!Q"))
OURS_CLK = CLK_RISE + CLK_FALL
OURS_D = (in_group("rise", [0.0075, 0.0080], "!CLK") + in_group("rise", [-0.0010, -0.0002], "CLK&!Q")
          + in_group("rise", [-0.0006, 0.0004], "CLK&Q")
          + in_group("fall", [0.003, 0.004], "(!CLK&!Q) | (!CLK&Q) | (CLK&!Q)")
          + in_group("fall", [0.011, 0.010], "CLK&Q"))
OURS_Q = out_group([[0.020, 0.050], [0.023, 0.054]], [[0.019, -0.030], [0.021, -0.027]])

# the kit's side, pJ: one group per input pin with no `when`; D rise below 1 fJ in magnitude.
KIT_CLK = in_group("rise", [0.010, 0.006]) + in_group("fall", [0.020, 0.011])
KIT_D = in_group("rise", [-0.0004, 0.0005]) + in_group("fall", [0.0050, 0.0060])
KIT_Q = out_group([[0.015, 0.044], [0.016, 0.050]], [[0.0135, -0.0350], [0.0150, -0.0330]])


def write_lib(path: Path, name: str, cells: list[str]) -> Path:
    path.write_text(header(name) + "".join(cells) + "}\n")
    return path


@pytest.fixture()
def pair(tmp_path):
    ours = write_lib(tmp_path / "ours.lib", f"ucharge_sky130hd_plain_{CORNER}",
                     [cell_text(CELL, OURS_CLK, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    return ours, kit


def figures_of(text: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


# ------------------------------------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------------------------------------


def test_error_relative_and_floor_just_past_1fj():
    # |kit| just below 1 fJ: absolute over 1 fJ; just above: relative to |kit|
    e = kp.error_pct([2.0e-15, 2.0e-15, 0.0, 0.0], [0.999e-15, 1.001e-15, -0.999e-15, -1.001e-15])
    assert e[0] == pytest.approx((2.0 - 0.999) / 1.0 * 100)
    assert e[1] == pytest.approx((2.0 - 1.001) / 1.001 * 100)
    assert e[2] == pytest.approx((0.0 + 0.999) / 1.0 * 100)
    assert e[3] == pytest.approx((0.0 + 1.001) / 1.001 * 100)
    assert kp.error_pct([9e-15], [-10e-15])[0] == pytest.approx(190.0)  # sign of kit taken out by |kit|


def test_error_rejects_bad_input():
    with pytest.raises(UchargeError, match="shape"):
        kp.error_pct([1e-15, 2e-15], [1e-15])
    with pytest.raises(UchargeError, match="finite"):
        kp.error_pct([float("nan")], [1e-15])


@pytest.mark.parametrize("errors", [[3.0, -10.0, 5.0, 1.0], [1.0, 5.0, -10.0, 3.0]])
def test_median_of_even_count_and_worst_in_both_orders(errors):
    s = kp.summarise(errors)
    assert s["entries"] == 4
    assert s["median_abs"] == pytest.approx((3.0 + 5.0) / 2)   # middle two of 1, 3, 5, 10
    assert s["worst_abs"] == 10.0
    assert s["worst_signed"] == -10.0


@pytest.mark.parametrize("errors, signed", [([-7.0, 7.0, 2.0], -7.0), ([7.0, -7.0, 2.0], 7.0)])
def test_worst_tie_keeps_the_first(errors, signed):
    s = kp.summarise(errors)
    assert s["worst_abs"] == 7.0 and s["worst_signed"] == signed
    assert s["median_abs"] == 7.0


def test_summarise_empty_fails():
    with pytest.raises(UchargeError, match="no entries"):
        kp.summarise([])


def test_histogram_bins_just_past_each_edge():
    vals = [0.0, 5.0, 5.001, 10.0, 10.001, 20.0, 20.001, 40.0, 40.001, 80.0, 80.001, 160.0, 160.001, -4.0, -170.0]
    h = dict(kp.histogram(vals))
    assert list(h) == ["0-5", "5-10", "10-20", "20-40", "40-80", "80-160", ">160"]
    assert h == {"0-5": 3, "5-10": 2, "10-20": 2, "20-40": 2, "40-80": 2, "80-160": 2, ">160": 2}


def test_index_check_just_past_the_tolerance():
    kit = np.array([0.01, 0.1224745, 1.5])
    kp.check_same_index(np.array([0.01, 0.1224740, 1.5]), kit, "index_1", "ours", "kit")  # 4.1e-6: the same
    kp.check_same_index(kit * (1 + 0.9e-5), kit, "index_1", "ours", "kit")
    with pytest.raises(UchargeError, match="differs"):
        kp.check_same_index(kit * (1 + 1.1e-5), kit, "index_1", "ours", "kit")
    with pytest.raises(UchargeError, match="differs"):
        kp.check_same_index(kit[:2], kit, "index_1", "ours", "kit")


# ------------------------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------------------------


@pytest.mark.parametrize("short, split", [
    ("dfxtp_1", {("CLK", "rise")}),
    ("dfrtp_4", {("CLK", "rise"), ("RESET_B", "fall")}),
    ("sdfxtp_2", {("CLK", "rise")}),
    ("edfxtp_1", {("CLK", "rise")}),
    ("dlxtp_1", {("GATE", "rise"), ("D", "rise"), ("D", "fall")}),
    ("dlclkp_2", {("CLK", "rise"), ("CLK", "fall")}),
])
def test_switching_edges_of_the_cell_descriptions(short, split):
    assert load_cell(short).switching_edges() == split


def test_comparison_on_made_up_tables(pair, tmp_path, capsys):
    ours, kit = pair
    results, figs = kp.run(CELL, ours, kit, "plain", CORNER, tmp_path / "reports", "test")
    got = {r.key: r for r in results}
    fj = 1e-15
    # CLK rise: the base alone, not the delta D&Q
    clk_r = np.array([4, 5]) * fj
    # CLK fall: the merged group holds !D&!Q and D&Q, so it counts twice
    clk_f = np.array([(10 + 10 + 20 + 18) / 4, (12 + 12 + 22 + 17) / 4]) * fj
    # D rise: the group "!CLK" holds !CLK&!Q and !CLK&Q
    d_r = np.array([(7.5 + 7.5 - 1.0 - 0.6) / 4, (8.0 + 8.0 - 0.2 + 0.4) / 4]) * fj
    # D fall: the merged group holds three states
    d_f = np.array([(3 + 3 + 3 + 11) / 4, (4 + 4 + 4 + 10) / 4]) * fj
    # Q arcs as written
    q_r = np.array([[20, 50], [23, 54]]) * fj
    q_f = np.array([[19, -30], [21, -27]]) * fj
    want = {"CLK_rise_power": clk_r, "CLK_fall_power": clk_f, "D_rise_power": d_r, "D_fall_power": d_f,
            "Q_CLK_rise_power": q_r, "Q_CLK_fall_power": q_f}
    assert set(got) == set(want)
    for key, w in want.items():
        np.testing.assert_allclose(got[key].ours_j, w, rtol=1e-12, atol=1e-24)
    assert {k: r.comparison for k, r in got.items()} == {
        "CLK_rise_power": "base", "CLK_fall_power": "mean of 4 states", "D_rise_power": "mean of 4 states",
        "D_fall_power": "mean of 4 states", "Q_CLK_rise_power": "arc", "Q_CLK_fall_power": "arc"}
    errs = {
        "CLK_rise_power": [(4 - 10) / 10, (5 - 6) / 6],
        "CLK_fall_power": [(14.5 - 20) / 20, (15.75 - 11) / 11],
        "D_rise_power": [(3.35 + 0.4) / 1.0, (4.05 - 0.5) / 1.0],       # |kit| below 1 fJ: over 1 fJ
        "D_fall_power": [(5 - 5) / 5, (5.5 - 6) / 6],
        "Q_CLK_rise_power": [(20 - 15) / 15, (50 - 44) / 44, (23 - 16) / 16, (54 - 50) / 50],
        "Q_CLK_fall_power": [(19 - 13.5) / 13.5, (-30 + 35) / 35, (21 - 15) / 15, (-27 + 33) / 33],
    }
    for key, e in errs.items():
        np.testing.assert_allclose(got[key].errors.ravel(), np.array(e) * 100, rtol=1e-9, atol=1e-9)
    flat = sorted(abs(x) * 100 for e in errs.values() for x in e)
    assert len(flat) == 16
    out = capsys.readouterr().out
    printed = figures_of(out)
    assert printed["entries"] == 16
    assert printed["entries_below_1fJ"] == 2
    assert printed["median_error_pct"] == pytest.approx((flat[7] + flat[8]) / 2, rel=1e-5)
    assert printed["worst_error_pct"] == pytest.approx(375.0, rel=1e-5)
    assert printed["CLK_rise_power_median_error_pct"] == pytest.approx((60 + 100 / 6) / 2, rel=1e-5)
    assert printed["Q_CLK_fall_power_worst_error_pct"] == pytest.approx(5.5 / 13.5 * 100, rel=1e-5)
    assert ("conversion: CLK rise_power: base; ucharge's base group (no `when`, added on every CLK rise) against "
            "the kit's group, directly; the 1 delta group when `D&Q` (the energy of other hidden states less the "
            "base) not compared") in out
    assert ("conversion: CLK fall_power: mean of 4 states; ucharge's hidden states `!D&!Q`, `!D&Q`, `D&!Q`, `D&Q`, "
            "each from the one group whose `when` holds in it (3 groups), against the kit's group") in out
    assert ("conversion: Q rise_power, related_pin CLK: arc; ucharge's arc (switching state `D&!Q`) against the "
            "kit's arc, directly: no hidden energy added or taken out") in out
    md = (tmp_path / "reports" / f"kitpower_{CELL}_plain.md").read_text()
    assert "- CLK rise_power (base): ucharge's base group (no `when`, added on every CLK rise)" in md
    assert "- D rise_power (mean of 4 states): ucharge's hidden states" in md
    assert "| CLK rise_power | base | 2 | 0 |" in md
    assert "| D fall_power | mean of 4 states | 2 | 0 |" in md
    assert "| Q fall_power, related_pin CLK | arc | 4 | 0 |" in md
    assert "2 entries whose abs(kit) is below 1 fJ are compared as (ours - kit) / 1 fJ" in md
    assert "| >160 | 2 |" in md
    assert "no counterpart" not in md
    png = tmp_path / "reports" / f"kitpower_{CELL}_plain.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("base_last", [False, True])
def test_base_that_is_not_the_first_hidden_state_in_both_group_orders(tmp_path, base_last):
    # The least hidden state is D&Q, the second in key order; the delta holds !D&!Q, the first.
    groups = [in_group("rise", [0.006, 0.008]), in_group("rise", [0.003, 0.001], "!D&!Q")]
    clk = "".join(reversed(groups) if base_last else groups) + CLK_FALL
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, clk, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    got = {r.key: r for r in kp.run(CELL, ours, kit, "plain", CORNER, None, "test")[0]}
    np.testing.assert_allclose(got["CLK_rise_power"].ours_j, np.array([6, 8]) * 1e-15, rtol=1e-12)
    np.testing.assert_allclose(got["CLK_rise_power"].errors, [(6 - 10) / 10 * 100, (8 - 6) / 6 * 100], rtol=1e-9)
    assert "the 1 delta group when `!D&!Q`" in got["CLK_rise_power"].conversion


def test_delta_that_also_holds_a_switching_state_leaves_the_arc_as_written(tmp_path):
    # "D" holds the hidden state D&Q and the switching state D&!Q (Q rises): nothing goes back into the arc
    clk = OURS_CLK.replace('when : "D&Q"', 'when : "D"')
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, clk, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    got = {r.key: r for r in kp.run(CELL, ours, kit, "plain", CORNER, None, "test")[0]}
    np.testing.assert_allclose(got["Q_CLK_rise_power"].ours_j, np.array([[20, 50], [23, 54]]) * 1e-15, rtol=1e-12)
    np.testing.assert_allclose(got["CLK_rise_power"].ours_j, np.array([4, 5]) * 1e-15, rtol=1e-12)
    assert "the 1 delta group when `D`" in got["CLK_rise_power"].conversion


@pytest.mark.parametrize("clk_fall, want", [
    # one group without `when` holds every state: each state from it
    (in_group("fall", [0.015, 0.016]), [15, 16]),
    # one group per state, each with `when`
    (in_group("fall", [0.010, 0.012], "!D&!Q") + in_group("fall", [0.014, 0.012], "D&Q")
     + in_group("fall", [0.020, 0.022], "!D&Q") + in_group("fall", [0.018, 0.017], "D&!Q"),
     [(10 + 14 + 20 + 18) / 4, (12 + 12 + 22 + 17) / 4]),
])
def test_edge_that_switches_no_output_takes_one_group_a_state(tmp_path, clk_fall, want):
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, CLK_RISE + clk_fall, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    got = {r.key: r for r in kp.run(CELL, ours, kit, "plain", CORNER, None, "test")[0]}
    np.testing.assert_allclose(got["CLK_fall_power"].ours_j, np.array(want) * 1e-15, rtol=1e-12)
    assert got["CLK_fall_power"].comparison == "mean of 4 states"


# ------------------------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------------------------


def test_mismatched_index_fails(tmp_path):
    ours = write_lib(tmp_path / "ours.lib", "ucharge_sky130hd_plain_x",
                     [cell_text(CELL, OURS_CLK, OURS_D, out_group([[0.020, 0.050], [0.023, 0.054]],
                                                                   [[0.019, -0.030], [0.021, -0.027]],
                                                                   loads="0.001, 0.0101"))])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match=r"ours\.lib.*index_2.*differs.*kit\.lib"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


@pytest.mark.parametrize("old, new, message", [
    (in_group("rise", [0.004, 0.005]), in_group("rise", [0.004, 0.005], slews="0.05, 0.6"),
     r"CLK rise_power base: index_1.*differs"),
    (in_group("fall", [0.020, 0.022], "!D&Q"), in_group("fall", [0.020, 0.022], "!D&Q", slews="0.05, 0.6"),
     r"CLK fall_power when '!D&Q': index_1.*differs"),
])
def test_mismatched_input_index_fails(tmp_path, old, new, message):
    assert old in OURS_CLK
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, OURS_CLK.replace(old, new), OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match=message):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_missing_cell_in_ours_fails(pair, tmp_path):
    _, kit = pair
    ours = write_lib(tmp_path / "empty.lib", "ours", [cell_text("sky130_fd_sc_hd__dfxtp_2", OURS_CLK, OURS_D,
                                                                 OURS_Q)])
    with pytest.raises(UchargeError, match=rf"empty\.lib.*no cell group named '{CELL}'"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_missing_cell_in_kit_fails(pair, tmp_path):
    ours, _ = pair
    kit = write_lib(tmp_path / "kit2.lib", "kitside", [cell_text("sky130_fd_sc_hd__dfxtp_2", KIT_CLK, KIT_D,
                                                                  KIT_Q)])
    with pytest.raises(UchargeError, match=rf"kit2\.lib.*no cell group named '{CELL}'"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_missing_file_fails(pair, tmp_path):
    _, kit = pair
    with pytest.raises(UchargeError, match="nothere.lib"):
        kp.run(CELL, tmp_path / "nothere.lib", kit, "plain", CORNER, None, "test")


@pytest.mark.parametrize("clk_rise, message", [
    # missing base: the groups of the structure before the split, one per hidden state
    (in_group("rise", [0.004, 0.005], "!D&!Q") + in_group("rise", [0.006, 0.008], "D&Q"),
     r"CLK rise_power: switching edge CLK rise has 0 base groups \(groups without `when`\) beside the groups when "
     r"`!D&!Q`, `D&Q`; expected one"),
    # no group at all
    ("", r"CLK rise_power: switching edge CLK rise has 0 base groups \(groups without `when`\); expected one"),
    # two bases
    (CLK_RISE + in_group("rise", [0.001, 0.001]),
     r"CLK rise_power: switching edge CLK rise has 2 base groups \(groups without `when`\) beside the groups when "
     r"`D&Q`; expected one"),
    # the base with a `when` that holds in both hidden states
    (in_group("rise", [0.004, 0.005], "(!D&!Q) | (D&Q)") + in_group("rise", [0.002, 0.003], "D&Q"),
     r"CLK rise_power: switching edge CLK rise: group when '\(!D&!Q\) \| \(D&Q\)' holds in every hidden state "
     r"\(`!D&!Q`, `D&Q`\), as the base group does; expected the base group without `when`"),
])
def test_garbled_split_fails(tmp_path, clk_rise, message):
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, clk_rise + CLK_FALL, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match=message):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_garbled_split_fails_without_the_kit_table(tmp_path):
    # the kit has no CLK rise group, and ucharge's CLK rise still fails
    ours = write_lib(tmp_path / "ours.lib", "ours",
                     [cell_text(CELL, in_group("rise", [0.004, 0.005], "!D&!Q") + in_group("rise", [0.006, 0.008],
                                                                                          "D&Q") + CLK_FALL,
                                OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside",
                    [cell_text(CELL, in_group("fall", [0.020, 0.011]), KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match="switching edge CLK rise has 0 base groups"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


@pytest.mark.parametrize("clk_fall, message", [
    # the split written on an edge that switches no output: the base and a delta both hold !D&Q
    (in_group("fall", [0.010, 0.012]) + in_group("fall", [0.010, 0.010], "!D&Q"),
     r"CLK fall_power: 2 groups \(without `when`, when '!D&Q'\) hold hidden state !D&Q; expected one group, "
     r"because CLK fall switches no output"),
    # the state !D&Q left out
    (CLK_FALL.replace(in_group("fall", [0.020, 0.022], "!D&Q"), ""),
     r"CLK fall_power: no group holds hidden state !D&Q; expected one group"),
    # a group that holds no state of the edge
    (CLK_FALL + in_group("fall", [0.001, 0.001], "D&!D"), r"CLK fall_power: group when 'D&!D' holds in no hidden "
                                                           r"state"),
])
def test_edge_that_switches_no_output_with_other_than_one_group_a_state_fails(tmp_path, clk_fall, message):
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, CLK_RISE + clk_fall, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match=message):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_kit_input_with_when_fails(pair, tmp_path):
    ours, _ = pair
    kit = write_lib(tmp_path / "kit.lib", "kitside",
                    [cell_text(CELL, in_group("rise", [0.010, 0.006], "D") + in_group("fall", [0.020, 0.011]),
                               KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match="expects one group with neither"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_missing_output_arc_in_ours_fails(tmp_path):
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, OURS_CLK, OURS_D, "")])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match="no rise_power related to CLK"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_garbled_table_fails(tmp_path):
    clk = OURS_CLK.replace('values ("0.004, 0.005")', 'values ("0.004, x")')
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, clk, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match="ours.lib"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_library_named_for_the_other_netlist_fails(pair):
    ours, kit = pair
    with pytest.raises(UchargeError, match="named for netlist 'plain'; expected extracted"):
        kp.run(CELL, ours, kit, "extracted", CORNER, None, "test")


def test_cli_exits_nonzero_when_a_library_cannot_be_read(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER=CORNER)
    r = subprocess.run([sys.executable, "-m", "ucharge.gates.kitpower", "--cell", CELL, "--lib",
                        str(tmp_path / "nothere.lib"), "--out", str(tmp_path)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode != 0
    assert "nothere.lib" in r.stderr
    assert "median_error_pct" not in r.stdout


# ------------------------------------------------------------------------------------------------------------
# Reset flip-flop
# ------------------------------------------------------------------------------------------------------------

RCELL = "sky130_fd_sc_hd__dfrtp_4"


def reset_cell_text(name: str, clk: str, d: str, reset_b: str, q: str) -> str:
    return cell_text(name, clk, d, q, f"""        pin ("RESET_B") {{
            direction : "input";
{reset_b}        }}
""")


def output_table(edge: str, rows) -> str:
    body = ", ".join('"' + ", ".join(str(v) for v in r) + '"' for r in rows)
    return f"""            {edge}_power ("power_outputs_1") {{
                index_1 ("{SLEWS}");
                index_2 ("{LOADS}");
                values ({body});
            }}
"""


def side_group(edge: str, rows, when: str, related: str = "RESET_B") -> str:
    return f"""        internal_power () {{
{output_table(edge, rows)}            related_pin : "{related}";
            when : "{when}";
        }}
"""


def scalar_group(edge: str, fall_rows, scalar: str = 'values ("0.0000000000");', related: str = "RESET_B") -> str:
    """The kit's clear arc: a table of the output's fall over slew and load, and a scalar table of the rise."""
    other = "rise" if edge == "fall" else "fall"
    return f"""        internal_power () {{
{output_table(edge, fall_rows)}            related_pin : "{related}";
            {other}_power ("scalar") {{
                {scalar}
            }}
        }}
"""


# ucharge's side, pJ. CLK rise and RESET_B fall are split: each a base and delta groups, some merged over states that
# differ in several pins, one delta negative at a slew. The clear arc (Q fall on RESET_B fall) is one table per side
# state of CLK and D. The other edges keep one group per hidden state. Every value differs.
R_CLK_RISE = (in_group("rise", [0.004, 0.005]) + in_group("rise", [0.001, 0.002], "(!D&!RESET_B&!Q) | (D&RESET_B&Q)")
              + in_group("rise", [0.003, -0.001], "D&!RESET_B&!Q"))
R_OURS_CLK = R_CLK_RISE + in_group("fall", [0.010, 0.012], "!RESET_B") + in_group("fall", [0.020, 0.022], "RESET_B")
R_OURS_D = (in_group("rise", [-0.0006, -0.0005], "CLK") + in_group("rise", [0.007, 0.008], "!CLK")
            + in_group("fall", [0.0026, 0.0027], "CLK") + in_group("fall", [0.010, 0.011], "!CLK"))
R_RESET_B_FALL = in_group("fall", [0.0028, 0.0029]) + in_group("fall", [0.0004, 0.0006], "(!CLK&D&!Q) | (CLK&!D&!Q)")
R_OURS_RESET_B = (in_group("rise", [-0.0018, -0.0017], "!CLK&D&!Q")
                  + in_group("rise", [-0.0028, -0.0026], "(!CLK&!D&!Q) | (CLK&!D&!Q) | (CLK&D&!Q)") + R_RESET_B_FALL)
R_SIDES = {"!CLK&!D&Q": [[0.030, -0.010], [0.032, -0.008]], "!CLK&D&Q": [[0.031, -0.009], [0.034, -0.006]],
           "CLK&!D&Q": [[0.033, -0.011], [0.035, -0.007]], "CLK&D&Q": [[0.034, -0.012], [0.035, -0.009]]}
R_OURS_Q = OURS_Q + "".join(side_group("fall", rows, when) for when, rows in R_SIDES.items())

# the kit's side, pJ: one group per input pin; Q's RESET_B group holds a fall table and a scalar rise_power of 0.
R_KIT_RESET_B = in_group("rise", [-0.0055, -0.0054]) + in_group("fall", [0.0048, 0.0049])
R_KIT_Q = KIT_Q + scalar_group("fall", [[0.030, -0.012], [0.033, -0.011]])


def reset_pair(tmp_path: Path, ours_q: str = R_OURS_Q, kit_q: str = R_KIT_Q, kit_clk: str = KIT_CLK,
               ours_reset_b: str = R_OURS_RESET_B, ours_clk: str = R_OURS_CLK) -> tuple[Path, Path]:
    ours = write_lib(tmp_path / "ours.lib", f"ucharge_sky130hd_plain_{CORNER}",
                     [reset_cell_text(RCELL, ours_clk, R_OURS_D, ours_reset_b, ours_q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [reset_cell_text(RCELL, kit_clk, KIT_D, R_KIT_RESET_B, kit_q)])
    return ours, kit


def test_clear_arc_side_states_and_scalar_on_made_up_tables(tmp_path, capsys):
    ours, kit = reset_pair(tmp_path)
    results, _ = kp.run(RCELL, ours, kit, "plain", CORNER, tmp_path / "reports", "test")
    got = {r.key: r for r in results}
    fj = 1e-15
    want = {
        # CLK rise: the base alone
        "CLK_rise_power": np.array([4, 5]),
        # CLK fall: every state is hidden; "!RESET_B" holds 2 states (Q low), "RESET_B" holds 4
        "CLK_fall_power": np.array([(2 * 10 + 4 * 20) / 6, (2 * 12 + 4 * 22) / 6]),
        "D_rise_power": np.array([(3 * -0.6 + 3 * 7) / 6, (3 * -0.5 + 3 * 8) / 6]),
        "D_fall_power": np.array([(3 * 2.6 + 3 * 10) / 6, (3 * 2.7 + 3 * 11) / 6]),
        # RESET_B rise: four hidden states (Q low), one by itself and three merged
        "RESET_B_rise_power": np.array([(-1.8 + 3 * -2.8) / 4, (-1.7 + 3 * -2.6) / 4]),
        # RESET_B fall: the base alone
        "RESET_B_fall_power": np.array([2.8, 2.9]),
        "Q_CLK_rise_power": np.array([[20, 50], [23, 54]]),
        "Q_CLK_fall_power": np.array([[19, -30], [21, -27]]),
        # the clear arc: the mean of the four side-state tables, nothing taken out
        "Q_RESET_B_fall_power": np.array([[(30 + 31 + 33 + 34) / 4, (-10 - 9 - 11 - 12) / 4],
                                          [(32 + 34 + 35 + 35) / 4, (-8 - 6 - 7 - 9) / 4]]),
    }
    assert set(got) == set(want)
    for key, w in want.items():
        np.testing.assert_allclose(got[key].ours_j, w * fj, rtol=1e-12, atol=1e-24)
    assert {k: r.comparison for k, r in got.items()} == {
        "CLK_rise_power": "base", "CLK_fall_power": "mean of 6 states", "D_rise_power": "mean of 6 states",
        "D_fall_power": "mean of 6 states", "RESET_B_rise_power": "mean of 4 states", "RESET_B_fall_power": "base",
        "Q_CLK_rise_power": "arc", "Q_CLK_fall_power": "arc", "Q_RESET_B_fall_power": "arc, mean of 4 side states"}
    np.testing.assert_allclose(got["Q_RESET_B_fall_power"].errors.ravel(),
                               np.array([(32 - 30) / 30, (-10.5 + 12) / 12, (34 - 33) / 33, (-7.5 + 11) / 11])
                               * 100, rtol=1e-9)
    np.testing.assert_allclose(got["RESET_B_fall_power"].errors, np.array([(2.8 - 4.8) / 4.8, (2.9 - 4.9) / 4.9])
                               * 100, rtol=1e-9)
    np.testing.assert_allclose(got["RESET_B_rise_power"].errors, np.array([(-2.55 + 5.5) / 5.5, (-2.375 + 5.4) / 5.4])
                               * 100, rtol=1e-9)
    out = capsys.readouterr().out
    assert figures_of(out)["entries"] == 6 * 2 + 3 * 4
    assert ("note: Q rise_power, related_pin RESET_B: the kit's scalar table of 0 pJ is not compared, because no "
            "RESET_B edge makes Q rise") in out
    assert ("conversion: CLK rise_power: base; ucharge's base group (no `when`, added on every CLK rise) against the "
            "kit's group, directly; the 2 delta groups when `(!D&!RESET_B&!Q) | (D&RESET_B&Q)`, `D&!RESET_B&!Q` "
            "(the energy of other hidden states less the base) not compared") in out
    md = (tmp_path / "reports" / f"kitpower_{RCELL}_plain.md").read_text()
    assert ("- Q fall_power, related_pin RESET_B (arc, mean of 4 side states): the mean over ucharge's 4 side-state "
            "tables of the arc (when `!CLK&!D&Q`, `!CLK&D&Q`, `CLK&!D&Q`, `CLK&D&Q`; switching states `!CLK&!D&Q`, "
            "`!CLK&D&Q`, `CLK&!D&Q`, `CLK&D&Q`), each switching state once, against the kit's arc, directly: no "
            "hidden energy added or taken out.") in md
    assert ("- RESET_B fall_power (base): ucharge's base group (no `when`, added on every RESET_B fall) against the "
            "kit's group, directly; the 1 delta group when `(!CLK&D&!Q) | (CLK&!D&!Q)`") in md
    assert ("- RESET_B rise_power (mean of 4 states): ucharge's hidden states `!CLK&!D&!Q`, `!CLK&D&!Q`, `CLK&!D&!Q`, "
            "`CLK&D&!Q`, each from the one group whose `when` holds in it (2 groups), against the kit's group; no "
            "RESET_B rise switches an output.") in md
    assert "| Q fall_power, related_pin RESET_B | arc, mean of 4 side states | 4 | 0 |" in md
    assert "the kit's scalar table of 0 pJ is not compared" in md
    assert "no counterpart" not in md


def test_side_state_tables_in_both_orders(tmp_path):
    """The clear arc's mean is over the switching states, whatever the order of ucharge's tables."""
    rev = OURS_Q + "".join(side_group("fall", rows, when) for when, rows in reversed(R_SIDES.items()))
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    a, kit = reset_pair(tmp_path / "a")
    b, _ = reset_pair(tmp_path / "b", ours_q=rev)
    ra = {r.key: r for r in kp.run(RCELL, a, kit, "plain", CORNER, None, "test")[0]}
    rb = {r.key: r for r in kp.run(RCELL, b, kit, "plain", CORNER, None, "test")[0]}
    np.testing.assert_allclose(ra["Q_RESET_B_fall_power"].ours_j, rb["Q_RESET_B_fall_power"].ours_j, rtol=1e-12)


@pytest.mark.parametrize("when, holds", [
    # three of the four hidden states of CLK rise: a delta
    ("!RESET_B | Q", 3),
    # all four: the base written with a `when`
    ("!RESET_B | Q | !D", 4),
])
def test_group_holding_every_hidden_state_is_a_base_with_when(tmp_path, when, holds):
    ours, kit = reset_pair(tmp_path, ours_clk=R_OURS_CLK + in_group("rise", [0.0005, 0.0005], when))
    if holds < 4:
        got = {r.key: r for r in kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")[0]}
        np.testing.assert_allclose(got["CLK_rise_power"].ours_j, np.array([4, 5]) * 1e-15, rtol=1e-12)
        assert f"the 3 delta groups when `(!D&!RESET_B&!Q) | (D&RESET_B&Q)`, `D&!RESET_B&!Q`, `{when}`" in \
            got["CLK_rise_power"].conversion
        return
    with pytest.raises(UchargeError, match=rf"CLK rise_power: switching edge CLK rise: group when "
                                           rf"'{re.escape(when)}' holds in every hidden state"):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


@pytest.mark.parametrize("when, message", [
    # the hidden state CLK&D&!Q and the switching state CLK&D&Q: a delta
    ("CLK&D", None),
    # the switching state CLK&D&Q only
    ("CLK&D&Q", r"RESET_B fall_power: switching edge RESET_B fall: delta group when 'CLK&D&Q' holds in no hidden "
                r"state \(`!CLK&!D&!Q`, `!CLK&D&!Q`, `CLK&!D&!Q`, `CLK&D&!Q`\)"),
])
def test_delta_holding_no_hidden_state_fails(tmp_path, when, message):
    ours, kit = reset_pair(tmp_path, ours_reset_b=R_OURS_RESET_B + in_group("fall", [0.0007, 0.0008], when))
    if message is None:
        got = {r.key: r for r in kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")[0]}
        np.testing.assert_allclose(got["RESET_B_fall_power"].ours_j, np.array([2.8, 2.9]) * 1e-15, rtol=1e-12)
        return
    with pytest.raises(UchargeError, match=message):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


def test_reset_fall_base_written_with_when_fails(tmp_path):
    ours, kit = reset_pair(tmp_path, ours_reset_b=R_OURS_RESET_B.replace(R_RESET_B_FALL, in_group(
        "fall", [0.0028, 0.0029], "!Q")))
    with pytest.raises(UchargeError, match=r"RESET_B fall_power: switching edge RESET_B fall: group when '!Q' holds "
                                           r"in every hidden state"):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


@pytest.mark.parametrize("scalar, message", [
    ('index_1 ("0.05, 0.5");\n                values ("0.0, 0.0");', "holds an index"),
    ('values ("0.0, 0.1");', "expected one 'values' of one number"),
    ("", "expected one 'values' of one number"),
])
def test_garbled_kit_scalar_fails(tmp_path, scalar, message):
    ours, kit = reset_pair(tmp_path, kit_q=KIT_Q + scalar_group("fall", [[0.030, -0.012], [0.033, -0.011]], scalar))
    with pytest.raises(UchargeError, match=rf"kit\.lib: cell {RCELL}: pin Q rise_power \(scalar\): .*{message}"):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


def test_kit_scalar_of_an_arc_with_events_fails(tmp_path):
    # Q rise on RESET_B is made by no event, Q fall is: a scalar fall table there cannot be compared
    kit_q = KIT_Q + scalar_group("rise", [[0.030, -0.012], [0.033, -0.011]])
    ours, kit = reset_pair(tmp_path, kit_q=kit_q)
    with pytest.raises(UchargeError, match="Q fall_power, related_pin RESET_B: a scalar table of an arc that events"):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


def test_kit_scalar_on_an_input_pin_fails(tmp_path):
    kit_clk = KIT_CLK.replace('rise_power ("power_inputs_1") {\n                index_1 ("0.05, 0.5");\n'
                              '                values ("0.01, 0.006");', 'rise_power ("scalar") {\n'
                              '                values ("0.01");')
    assert kit_clk != KIT_CLK
    ours, kit = reset_pair(tmp_path, kit_clk=kit_clk)
    with pytest.raises(UchargeError, match="CLK rise_power: a scalar table on an input pin"):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


def test_ours_writing_the_arc_no_event_makes_fails(tmp_path):
    ours_q = R_OURS_Q + side_group("rise", [[0.001, 0.002], [0.003, 0.004]], "!CLK&!D&!Q")
    ours, kit = reset_pair(tmp_path, ours_q=ours_q)
    with pytest.raises(UchargeError, match="ours.lib.*Q rise_power, related_pin RESET_B: ucharge writes a table"):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


@pytest.mark.parametrize("ours_q, message", [
    # one side state left out: the state CLK&D&Q has no table
    (OURS_Q + "".join(side_group("fall", rows, w) for w, rows in R_SIDES.items() if w != "CLK&D&Q"),
     "0 of ucharge's tables hold switching state CLK&D&Q; expected one"),
    # a fifth table that also holds CLK&D&Q
    (R_OURS_Q + side_group("fall", [[0.001, 0.002], [0.003, 0.004]], "CLK&D"),
     "2 of ucharge's tables hold switching state CLK&D&Q; expected one"),
    # a fifth table of a state where Q is already low
    (R_OURS_Q + side_group("fall", [[0.001, 0.002], [0.003, 0.004]], "CLK&D&!Q"),
     "table when 'CLK&D&!Q' holds no switching state"),
])
def test_side_state_tables_that_do_not_hold_each_state_once_fail(tmp_path, ours_q, message):
    ours, kit = reset_pair(tmp_path, ours_q=ours_q)
    with pytest.raises(UchargeError, match=message):
        kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")


# ------------------------------------------------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------------------------------------------------

GCELL = "sky130_fd_sc_hd__dlclkp_2"


def gate_cell_text(clk: str, gate: str, gclk: str) -> str:
    return f"""    cell ("{GCELL}") {{
        pin ("CLK") {{
            direction : "input";
            clock : "true";
{clk}        }}
        pin ("GATE") {{
            direction : "input";
{gate}        }}
        pin ("GCLK") {{
            direction : "output";
            function : "(CLK&IQ)";
{gclk}        }}
    }}
"""


def side_pair(rise, fall, when: str) -> str:
    return f"""        internal_power () {{
{output_table("rise", rise)}{output_table("fall", fall)}            related_pin : "CLK";
            when : "{when}";
        }}
"""


# ucharge's side, pJ. Both CLK edges are split. At a CLK fall no pin that a CLK group may name tells the latched
# enable, so the delta is keyed on GATE and holds the hidden state GATE&!GCLK and the switching state GATE&GCLK.
# GCLK has one group per GATE value; the `!GATE` group's rise table is a fill table, which no event adds.
G_OURS_CLK = (in_group("rise", [0.0023, 0.0022]) + in_group("fall", [0.0107, 0.0105])
              + in_group("fall", [0.0095, 0.0094], "GATE"))
G_OURS_GATE = (in_group("rise", [0.0086, 0.0085], "!CLK") + in_group("rise", [-0.0020, -0.0021], "CLK")
               + in_group("fall", [0.0134, 0.0133], "!CLK") + in_group("fall", [0.0021, 0.0022], "CLK"))
G_OURS_GCLK = (side_pair([[0.017, 0.056], [0.018, 0.057]], [[0.020, -0.034], [0.021, -0.033]], "!GATE")
               + side_pair([[0.015, 0.052], [0.016, 0.053]], [[0.001, -0.052], [0.002, -0.051]], "GATE"))

# the kit's side, pJ
G_KIT_CLK = in_group("rise", [0.0025, 0.0024]) + in_group("fall", [0.0110, 0.0108])
G_KIT_GATE = in_group("rise", [0.0030, 0.0031]) + in_group("fall", [0.0060, 0.0062])
G_KIT_GCLK = out_group([[0.014, 0.050], [0.015, 0.052]], [[0.012, -0.044], [0.013, -0.043]])


def test_clock_gate_with_a_delta_keyed_on_gate_on_made_up_tables(tmp_path, capsys):
    ours = write_lib(tmp_path / "ours.lib", f"ucharge_sky130hd_plain_{CORNER}",
                     [gate_cell_text(G_OURS_CLK, G_OURS_GATE, G_OURS_GCLK)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [gate_cell_text(G_KIT_CLK, G_KIT_GATE, G_KIT_GCLK)])
    results, _ = kp.run(GCELL, ours, kit, "plain", CORNER, None, "test")
    got = {r.key: r for r in results}
    want = {
        "CLK_rise_power": np.array([2.3, 2.2]),
        "CLK_fall_power": np.array([10.7, 10.5]),
        # GATE: "!CLK" holds one state, "CLK" two
        "GATE_rise_power": np.array([(8.6 - 2 * 2.0) / 3, (8.5 - 2 * 2.1) / 3]),
        "GATE_fall_power": np.array([(13.4 + 2 * 2.1) / 3, (13.3 + 2 * 2.2) / 3]),
        # GCLK rise: the GATE table alone; GCLK fall: the mean of both GATE values
        "GCLK_CLK_rise_power": np.array([[15, 52], [16, 53]]),
        "GCLK_CLK_fall_power": np.array([[(20 + 1) / 2, (-34 - 52) / 2], [(21 + 2) / 2, (-33 - 51) / 2]]),
    }
    assert set(got) == set(want)
    for key, w in want.items():
        np.testing.assert_allclose(got[key].ours_j, w * 1e-15, rtol=1e-12, atol=1e-24)
    assert {k: r.comparison for k, r in got.items()} == {
        "CLK_rise_power": "base", "CLK_fall_power": "base", "GATE_rise_power": "mean of 3 states",
        "GATE_fall_power": "mean of 3 states", "GCLK_CLK_rise_power": "arc",
        "GCLK_CLK_fall_power": "arc, mean of 2 side states"}
    out = capsys.readouterr().out
    assert ("conversion: GCLK rise_power, related_pin CLK: arc; ucharge's arc when `GATE` (switching state "
            "`GATE&!GCLK`) against the kit's arc, directly: no hidden energy added or taken out; the fill table when "
            "`!GATE`, which no switching state adds, not compared") in out
    assert "conversion: CLK rise_power: base; ucharge's base group (no `when`, added on every CLK rise) against " \
           "the kit's group, directly; no delta group" in out
    assert "the 1 delta group when `GATE`" in got["CLK_fall_power"].conversion


# ------------------------------------------------------------------------------------------------------------
# The real gate
# ------------------------------------------------------------------------------------------------------------


def real_gate(cell: str, out: Path) -> subprocess.CompletedProcess:
    """The gate as signoff runs it, on the committed plain library against the kit's tables; figures printed."""
    # working directory the project root, $SIGNOFF_CORNER set, no $SIGNOFF_NETLIST
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_CORNER"] = CORNER
    r = subprocess.run([sys.executable, "-m", "ucharge.gates.kitpower", "--cell", cell, "--lib",
                        str(BUILT.relative_to(ROOT)), "--netlist", "plain", "--out", str(out)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    print(r.stdout)
    print(r.stderr, file=sys.stderr)
    assert r.returncode == 0, r.stderr
    return r


def test_real_gate_on_built_plain_dfxtp_1(tmp_path):
    r = real_gate(CELL, tmp_path)
    f = figures_of(r.stdout)
    assert f["entries"] == 7 * 4 + 49 * 2
    for key in ("median_error_pct", "worst_error_pct", "entries_below_1fJ", "Q_CLK_rise_power_median_error_pct",
                "Q_CLK_fall_power_median_error_pct", "CLK_rise_power_median_error_pct"):
        assert key in f and np.isfinite(f[key])
    assert "conversion: CLK rise_power: base; " in r.stdout
    for table in ("CLK fall_power", "D rise_power", "D fall_power"):
        assert f"conversion: {table}: mean of 4 states; " in r.stdout
    for edge in ("rise", "fall"):
        assert f"conversion: Q {edge}_power, related_pin CLK: arc; " in r.stdout
    assert (tmp_path / f"kitpower_{CELL}_plain.md").is_file()
    assert (tmp_path / f"kitpower_{CELL}_plain.png").is_file()


def test_real_gate_on_built_plain_dfrtp_4(tmp_path):
    r = real_gate(RCELL, tmp_path)
    f = figures_of(r.stdout)
    # CLK, D and RESET_B both edges; Q on CLK both edges and on RESET_B fall
    assert f["entries"] == 7 * 6 + 49 * 3
    for key in ("median_error_pct", "Q_RESET_B_fall_power_median_error_pct", "RESET_B_rise_power_median_error_pct",
                "RESET_B_fall_power_median_error_pct"):
        assert key in f and np.isfinite(f[key])
    assert "Q_RESET_B_rise_power_median_error_pct" not in f
    assert "note: Q rise_power, related_pin RESET_B: the kit's scalar table of 0 pJ is not compared" in r.stdout
    assert "conversion: Q fall_power, related_pin RESET_B: arc, mean of 4 side states; " in r.stdout
    assert "conversion: CLK rise_power: base; " in r.stdout
    assert "conversion: RESET_B fall_power: base; " in r.stdout
    assert "conversion: RESET_B rise_power: mean of 4 states; " in r.stdout


def test_real_gate_on_built_plain_sdfxtp_2(tmp_path):
    cell = "sky130_fd_sc_hd__sdfxtp_2"
    r = real_gate(cell, tmp_path)
    f = figures_of(r.stdout)
    assert f["entries"] == 7 * 8 + 49 * 2
    for pin in ("CLK", "D", "SCD", "SCE"):
        for edge in ("rise", "fall"):
            assert np.isfinite(f[f"{pin}_{edge}_power_median_error_pct"])
    for edge in ("rise", "fall"):
        assert f"conversion: Q {edge}_power, related_pin CLK: arc, mean of 4 side states; " in r.stdout
    for pin in ("D", "SCD", "SCE"):
        assert f"conversion: {pin} rise_power: mean of 16 states; " in r.stdout
    assert "conversion: CLK rise_power: base; " in r.stdout
    assert "conversion: CLK fall_power: mean of 16 states; " in r.stdout
    assert (tmp_path / f"kitpower_{cell}_plain.md").is_file()


def test_real_gate_on_built_plain_dlclkp_2(tmp_path):
    cell = "sky130_fd_sc_hd__dlclkp_2"
    r = real_gate(cell, tmp_path)
    f = figures_of(r.stdout)
    # CLK and GATE both edges; GCLK on CLK both edges
    assert f["entries"] == 7 * 4 + 49 * 2
    assert np.isfinite(f["GCLK_CLK_rise_power_median_error_pct"])
    assert "conversion: CLK rise_power: base; " in r.stdout
    assert "conversion: CLK fall_power: base; " in r.stdout
    assert "conversion: GATE rise_power: mean of 3 states; " in r.stdout
    assert "conversion: GCLK rise_power, related_pin CLK: arc; " in r.stdout
    assert "conversion: GCLK fall_power, related_pin CLK: arc, mean of 2 side states; " in r.stdout
