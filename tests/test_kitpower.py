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
from ucharge.gates import kitpower as kp
from ucharge.libread import read_cell_power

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


# ucharge's side, pJ: hidden groups with `when` (some merged), whole-event output arcs. Every value differs.
OURS_CLK = (in_group("rise", [0.004, 0.005], "!D&!Q") + in_group("rise", [0.006, 0.008], "D&Q")
            + in_group("fall", [0.010, 0.012], "(!D&!Q) | (D&Q)") + in_group("fall", [0.020, 0.022], "!D&Q")
            + in_group("fall", [0.018, 0.017], "D&!Q"))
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
# Conversion
# ------------------------------------------------------------------------------------------------------------


def test_conversion_on_made_up_tables(pair, tmp_path, capsys):
    ours, kit = pair
    results, figs = kp.run(CELL, ours, kit, "plain", CORNER, tmp_path / "reports", "test")
    got = {r.key: r for r in results}
    fj = 1e-15
    # CLK rise: states !D&!Q and D&Q, one group each
    clk_r = np.array([(4 + 6) / 2, (5 + 8) / 2]) * fj
    # CLK fall: the merged group holds !D&!Q and D&Q, so it counts twice
    clk_f = np.array([(10 + 10 + 20 + 18) / 4, (12 + 12 + 22 + 17) / 4]) * fj
    # D rise: the group "!CLK" holds !CLK&!Q and !CLK&Q
    d_r = np.array([(7.5 + 7.5 - 1.0 - 0.6) / 4, (8.0 + 8.0 - 0.2 + 0.4) / 4]) * fj
    # D fall: the merged group holds three states
    d_f = np.array([(3 + 3 + 3 + 11) / 4, (4 + 4 + 4 + 10) / 4]) * fj
    # Q rise after CLK rise in D&!Q: less the matched hidden state D&Q (CLK rise 6, 8 fJ by slew)
    q_r = np.array([[20 - 6, 50 - 6], [23 - 8, 54 - 8]]) * fj
    # Q fall after CLK rise in !D&Q: less the matched hidden state !D&!Q (4, 5 fJ)
    q_f = np.array([[19 - 4, -30 - 4], [21 - 5, -27 - 5]]) * fj
    want = {"CLK_rise_power": clk_r, "CLK_fall_power": clk_f, "D_rise_power": d_r, "D_fall_power": d_f,
            "Q_CLK_rise_power": q_r, "Q_CLK_fall_power": q_f}
    assert set(got) == set(want)
    for key, w in want.items():
        np.testing.assert_allclose(got[key].ours_j, w, rtol=1e-12, atol=1e-24)
    errs = {
        "CLK_rise_power": [(5 - 10) / 10, (6.5 - 6) / 6],
        "CLK_fall_power": [(14.5 - 20) / 20, (15.75 - 11) / 11],
        "D_rise_power": [(3.35 + 0.4) / 1.0, (4.05 - 0.5) / 1.0],       # |kit| below 1 fJ: over 1 fJ
        "D_fall_power": [(5 - 5) / 5, (5.5 - 6) / 6],
        "Q_CLK_rise_power": [(14 - 15) / 15, (44 - 44) / 44, (15 - 16) / 16, (46 - 50) / 50],
        "Q_CLK_fall_power": [(15 - 13.5) / 13.5, (-34 + 35) / 35, (16 - 15) / 15, (-32 + 33) / 33],
    }
    for key, e in errs.items():
        np.testing.assert_allclose(got[key].errors.ravel(), np.array(e) * 100, rtol=1e-9, atol=1e-9)
    flat = sorted(abs(x) * 100 for e in errs.values() for x in e)
    assert len(flat) == 16
    printed = figures_of(capsys.readouterr().out)
    assert printed["entries"] == 16
    assert printed["entries_below_1fJ"] == 2
    assert printed["median_error_pct"] == pytest.approx((flat[7] + flat[8]) / 2, rel=1e-5)
    assert printed["worst_error_pct"] == pytest.approx(375.0, rel=1e-5)
    assert printed["Q_CLK_fall_power_worst_error_pct"] == pytest.approx(1.5 / 13.5 * 100, rel=1e-5)
    md = (tmp_path / "reports" / f"kitpower_{CELL}_plain.md").read_text()
    assert "matched hidden state `D&Q`" in md and "matched hidden state `!D&!Q`" in md
    assert "2 entries whose abs(kit) is below 1 fJ are compared as (ours - kit) / 1 fJ" in md
    assert "| >160 | 2 |" in md
    png = tmp_path / "reports" / f"kitpower_{CELL}_plain.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_subtraction_without_a_match_takes_the_mean_and_says_so(pair):
    ours, _ = pair
    power = read_cell_power(ours, CELL)
    st = [{"state": "A", "values": {"D": 0, "Q": 0}, "tables": [("g1", power["pins"]["CLK"]["groups"][0]
                                                                  ["rise_power"])]},
          {"state": "B", "values": {"D": 1, "Q": 1}, "tables": [("g2", power["pins"]["CLK"]["groups"][1]
                                                                  ["rise_power"])]}]
    slews = np.array([0.05e-9, 0.5e-9])
    e, how = kp.subtraction(power, [{"D": 1, "Q": 0}], st, ["D"], slews)
    np.testing.assert_allclose(e, np.array([6, 8]) * 1e-15)
    assert "matched hidden state `B`" in how
    e, how = kp.subtraction(power, [{"D": 2, "Q": 0}], st, ["D"], slews)
    np.testing.assert_allclose(e, np.array([(4 + 6) / 2, (5 + 8) / 2]) * 1e-15)
    assert how.startswith("no hidden state matches; the mean over the hidden states `A`, `B`")
    # off the slew grid: interpolated, in the last interval too
    e, _ = kp.subtraction(power, [{"D": 1, "Q": 0}], st, ["D"], np.array([0.275e-9]))
    np.testing.assert_allclose(e, [7e-15])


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


def test_mismatched_input_index_fails(tmp_path):
    clk = OURS_CLK.replace(in_group("rise", [0.006, 0.008], "D&Q"),
                           in_group("rise", [0.006, 0.008], "D&Q", slews="0.05, 0.6"))
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, clk, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match=r"CLK rise_power when 'D&Q'.*index_1.*differs"):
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


def test_hidden_state_held_by_no_group_fails(tmp_path):
    clk = OURS_CLK.replace(in_group("rise", [0.006, 0.008], "D&Q"), "")
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, clk, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    with pytest.raises(UchargeError, match="no group holds hidden state D&Q"):
        kp.run(CELL, ours, kit, "plain", CORNER, None, "test")


def test_keyed_group_goes_back_into_its_arc(tmp_path):
    # "D" also holds D&!Q, where Q rises: a keyed group, which the arc of that state leaves out
    clk = OURS_CLK.replace('when : "D&Q"', 'when : "D"')
    ours = write_lib(tmp_path / "ours.lib", "ours", [cell_text(CELL, clk, OURS_D, OURS_Q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [cell_text(CELL, KIT_CLK, KIT_D, KIT_Q)])
    got = {r.key: r for r in kp.run(CELL, ours, kit, "plain", CORNER, None, "test")[0]}
    # arc + keyed group D (6, 8 fJ) - matched hidden state D&Q (the same group): the arc as written
    np.testing.assert_allclose(got["Q_CLK_rise_power"].ours_j, np.array([[20, 50], [23, 54]]) * 1e-15, rtol=1e-12)
    assert "plus the keyed CLK group `D` that ucharge's arc of the same state leaves out" in \
        got["Q_CLK_rise_power"].conversion
    # Q fall (state !D&Q) is held by no CLK rise group: only the matched hidden state !D&!Q comes out
    np.testing.assert_allclose(got["Q_CLK_fall_power"].ours_j, np.array([[19 - 4, -30 - 4], [21 - 5, -27 - 5]])
                               * 1e-15, rtol=1e-12)
    assert "keyed" not in got["Q_CLK_fall_power"].conversion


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


# ucharge's side, pJ: hidden groups with `when` (some merged), whole-event output arcs, and the clear arc (Q fall on
# RESET_B fall) as one table per side state of CLK and D. Every value differs.
R_OURS_CLK = (in_group("rise", [0.004, 0.005], "(!D&!RESET_B&!Q) | (!D&RESET_B&!Q) | (D&!RESET_B&!Q)")
              + in_group("rise", [0.006, 0.008], "D&RESET_B&Q")
              + in_group("fall", [0.010, 0.012], "!RESET_B") + in_group("fall", [0.020, 0.022], "RESET_B"))
R_OURS_D = (in_group("rise", [-0.0006, -0.0005], "CLK") + in_group("rise", [0.007, 0.008], "!CLK")
            + in_group("fall", [0.0026, 0.0027], "CLK") + in_group("fall", [0.010, 0.011], "!CLK"))
R_OURS_RESET_B = (in_group("rise", [-0.0018, -0.0017], "!CLK&D&!Q")
                  + in_group("rise", [-0.0028, -0.0026], "(!CLK&!D&!Q) | (CLK&!D&!Q) | (CLK&D&!Q)")
                  + in_group("fall", [0.0028, 0.0029], "!Q"))
R_SIDES = {"!CLK&!D&Q": [[0.030, -0.010], [0.032, -0.008]], "!CLK&D&Q": [[0.031, -0.009], [0.034, -0.006]],
           "CLK&!D&Q": [[0.033, -0.011], [0.035, -0.007]], "CLK&D&Q": [[0.034, -0.012], [0.035, -0.009]]}
R_OURS_Q = OURS_Q + "".join(side_group("fall", rows, when) for when, rows in R_SIDES.items())

# the kit's side, pJ: one group per input pin; Q's RESET_B group holds a fall table and a scalar rise_power of 0.
R_KIT_RESET_B = in_group("rise", [-0.0055, -0.0054]) + in_group("fall", [0.0048, 0.0049])
R_KIT_Q = KIT_Q + scalar_group("fall", [[0.030, -0.012], [0.033, -0.011]])


def reset_pair(tmp_path: Path, ours_q: str = R_OURS_Q, kit_q: str = R_KIT_Q, kit_clk: str = KIT_CLK,
               ours_reset_b: str = R_OURS_RESET_B) -> tuple[Path, Path]:
    ours = write_lib(tmp_path / "ours.lib", f"ucharge_sky130hd_plain_{CORNER}",
                     [reset_cell_text(RCELL, R_OURS_CLK, R_OURS_D, ours_reset_b, ours_q)])
    kit = write_lib(tmp_path / "kit.lib", "kitside", [reset_cell_text(RCELL, kit_clk, KIT_D, R_KIT_RESET_B, kit_q)])
    return ours, kit


def test_clear_arc_side_states_and_scalar_on_made_up_tables(tmp_path, capsys):
    ours, kit = reset_pair(tmp_path)
    results, _ = kp.run(RCELL, ours, kit, "plain", CORNER, tmp_path / "reports", "test")
    got = {r.key: r for r in results}
    fj = 1e-15
    want = {
        # CLK rise: three states in the merged group (4, 5 fJ), D&RESET_B&Q by itself (6, 8 fJ)
        "CLK_rise_power": np.array([(3 * 4 + 6) / 4, (3 * 5 + 8) / 4]),
        # CLK fall: every state is hidden; "!RESET_B" holds 2 states (Q low), "RESET_B" holds 4
        "CLK_fall_power": np.array([(2 * 10 + 4 * 20) / 6, (2 * 12 + 4 * 22) / 6]),
        "D_rise_power": np.array([(3 * -0.6 + 3 * 7) / 6, (3 * -0.5 + 3 * 8) / 6]),
        "D_fall_power": np.array([(3 * 2.6 + 3 * 10) / 6, (3 * 2.7 + 3 * 11) / 6]),
        # RESET_B rise: four hidden states (Q low), one by itself and three merged
        "RESET_B_rise_power": np.array([(-1.8 + 3 * -2.8) / 4, (-1.7 + 3 * -2.6) / 4]),
        # RESET_B fall: the four hidden states are those with Q low; Q high is the clear arc
        "RESET_B_fall_power": np.array([2.8, 2.9]),
        "Q_CLK_rise_power": np.array([[20 - 6, 50 - 6], [23 - 8, 54 - 8]]),
        "Q_CLK_fall_power": np.array([[19 - 4, -30 - 4], [21 - 5, -27 - 5]]),
        # the clear arc: the mean of the four side-state tables less RESET_B fall in the matched states (2.8, 2.9)
        "Q_RESET_B_fall_power": np.array([[(30 + 31 + 33 + 34) / 4 - 2.8, (-10 - 9 - 11 - 12) / 4 - 2.8],
                                          [(32 + 34 + 35 + 35) / 4 - 2.9, (-8 - 6 - 7 - 9) / 4 - 2.9]]),
    }
    assert set(got) == set(want)
    for key, w in want.items():
        np.testing.assert_allclose(got[key].ours_j, w * fj, rtol=1e-12, atol=1e-24)
    np.testing.assert_allclose(got["Q_RESET_B_fall_power"].errors.ravel(),
                               np.array([(29.2 - 30) / 30, (-13.3 + 12) / 12, (31.1 - 33) / 33, (-10.4 + 11) / 11])
                               * 100, rtol=1e-9)
    np.testing.assert_allclose(got["RESET_B_rise_power"].errors, np.array([(-2.55 + 5.5) / 5.5, (-2.375 + 5.4) / 5.4])
                               * 100, rtol=1e-9)
    out = capsys.readouterr().out
    assert figures_of(out)["entries"] == 6 * 2 + 3 * 4
    assert ("note: Q rise_power, related_pin RESET_B: the kit's scalar table of 0 pJ is not compared, because no "
            "RESET_B edge makes Q rise") in out
    md = (tmp_path / "reports" / f"kitpower_{RCELL}_plain.md").read_text()
    assert ("Q fall_power, related_pin RESET_B: the mean over ucharge's 4 side-state tables of the arc (one per "
            "switching state, when `!CLK&!D&Q`, `!CLK&D&Q`, `CLK&!D&Q`, `CLK&D&Q`), each switching state once,") in md
    assert ("less RESET_B fall hidden energy of the matched hidden states `!CLK&!D&!Q`, `!CLK&D&!Q`, `CLK&!D&!Q`, "
            "`CLK&D&!Q` (group `!Q`)") in md
    assert ("RESET_B fall_power: mean over ucharge's 4 hidden states `!CLK&!D&!Q`, `!CLK&D&!Q`, `CLK&!D&!Q`, "
            "`CLK&D&!Q`, each once; the 4 states in which RESET_B fall switches Q (`!CLK&!D&Q`, `!CLK&D&Q`, "
            "`CLK&!D&Q`, `CLK&D&Q`) are in the output arc, not in this mean") in md
    assert "RESET_B rise_power: mean over ucharge's 4 hidden states" in md
    assert "no RESET_B rise switches an output, so every state of the edge is in the mean" in md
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


def test_reset_keyed_group_goes_back_into_the_clear_arc(tmp_path):
    # "!CLK | !Q" also holds !CLK&!D&Q and !CLK&D&Q, in which RESET_B fall clears Q: keyed in those two states only
    ours, kit = reset_pair(tmp_path, ours_reset_b=R_OURS_RESET_B.replace('when : "!Q"', 'when : "!CLK | !Q"'))
    got = {r.key: r for r in kp.run(RCELL, ours, kit, "plain", CORNER, None, "test")[0]}
    (tmp_path / "plain").mkdir()
    plain_ours, _ = reset_pair(tmp_path / "plain")
    base = {r.key: r for r in kp.run(RCELL, plain_ours, kit, "plain", CORNER, None, "test")[0]}
    # two of the four side states get the group (2.8, 2.9 fJ) back: the mean moves by half of it
    np.testing.assert_allclose(got["Q_RESET_B_fall_power"].ours_j - base["Q_RESET_B_fall_power"].ours_j,
                               np.array([[2.8, 2.8], [2.9, 2.9]]) / 2 * 1e-15, rtol=1e-9)
    assert "plus the keyed RESET_B group `!CLK | !Q`" in got["Q_RESET_B_fall_power"].conversion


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
    assert "conversion: Q fall_power, related_pin RESET_B: the mean over ucharge's 4 side-state tables" in r.stdout


def test_real_gate_on_built_plain_sdfxtp_2(tmp_path):
    cell = "sky130_fd_sc_hd__sdfxtp_2"
    r = real_gate(cell, tmp_path)
    f = figures_of(r.stdout)
    assert f["entries"] == 7 * 8 + 49 * 2
    for pin in ("CLK", "D", "SCD", "SCE"):
        for edge in ("rise", "fall"):
            assert np.isfinite(f[f"{pin}_{edge}_power_median_error_pct"])
    for edge in ("rise", "fall"):
        assert f"conversion: Q {edge}_power, related_pin CLK: the mean over ucharge's 4 side-state tables" in r.stdout
    for pin in ("D", "SCD", "SCE"):
        assert f"conversion: {pin} rise_power: mean over ucharge's 16 hidden states" in r.stdout
    assert "conversion: CLK rise_power: mean over ucharge's 8 hidden states" in r.stdout
    assert (tmp_path / f"kitpower_{cell}_plain.md").is_file()


def test_real_gate_on_built_plain_dlclkp_2(tmp_path):
    cell = "sky130_fd_sc_hd__dlclkp_2"
    r = real_gate(cell, tmp_path)
    f = figures_of(r.stdout)
    # CLK and GATE both edges; GCLK on CLK both edges
    assert f["entries"] == 7 * 4 + 49 * 2
    assert np.isfinite(f["GCLK_CLK_rise_power_median_error_pct"])
    assert ("conversion: GCLK rise_power, related_pin CLK: ucharge's side-state table of the arc (when `GATE`; "
            "switching states `GATE&!GCLK`) (the fill table when `!GATE`, which no switching state adds, not "
            "compared)") in r.stdout
    assert "keyed CLK groups `!GATE`, `GATE`" in r.stdout
