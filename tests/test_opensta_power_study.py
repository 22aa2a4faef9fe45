# ------------------------------------------------------------------------------------------------------------
# test_opensta_power_study.py  Figures of the gated shift register study, without ngspice
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.activity import write_vcd
from ucharge.cell import load_cell

SCRIPT = Path(__file__).parents[1] / "scripts" / "opensta_power.py"
CASES  = Path(__file__).parent / "cases" / "opensta_power"
_spec = importlib.util.spec_from_file_location("opensta_power", SCRIPT)
study = importlib.util.module_from_spec(_spec)
# a dataclass looks its module up in sys.modules
sys.modules.setdefault("opensta_power", study)
_spec.loader.exec_module(study)

NS = 1e-9

# Lines as OpenSTA 3.1.0 prints them under `sta::set_debug power 2`, cut from a run of the study.
TRACE = """\
Annotated 19 pin activities.
power: find power u_cg
power: internal input u_cg/CLK cap 0.000
power:        when  act/ns duty  energy    power
power:  CLK !GATE  0.40  0.00  1.00e-15  1.56e-09 VPWR
power:  CLK GATE  0.40  1.00  9.95e-15  3.96e-06 VPWR
power: internal output u_cg/GCLK cap 0.005
power:              when act/ns  duty  wgt   energy    power
power: CLK -> GCLK !GATE  0.400 0.996 0.500  1.79e-14  3.58e-06 VPWR
power: CLK -> GCLK GATE  0.400 0.996 0.500  7.83e-15  1.57e-06 VPWR
power: switching sky130_fd_sc_hd__dlclkp_2/GCLK activity = 4.00e+08 volt = 1.80 3.451e-06
power: leakage sky130_fd_sc_hd__dlclkp_2 VPWR (!CLK*!GATE)*!GCLK 1.103e-11 * 0.00
power: leakage sky130_fd_sc_hd__dlclkp_2/VPWR 1.214e-11
power: find power u_ff0
power: internal input u_ff0/D cap 0.000
power:        when  act/ns duty  energy    power
power:  D !CLK  0.12  0.50  3.74e-15  2.24e-07 VPWR
power:  D (CLK*!Q)+(CLK*Q)  0.12  0.50 -2.53e-16 -1.52e-08 VPWR
power: internal output u_ff0/Q cap 0.001
power:              when act/ns  duty  wgt   energy    power
power: CLK -> Q   0.120 0.500 1.000  1.93e-14  2.31e-06 VPWR
"""


@pytest.fixture(scope="module")
def instances():
    return study.design({s: load_cell(s) for s in ("dfxtp_1", "dlclkp_2")})


def nets(**values) -> dict:
    out = {n: 0 for n in study.NETS}
    out.update(values)
    return out


def changed(changes, net) -> list[tuple[float, int]]:
    return [(round(c["t"] / NS, 3), c["value"]) for c in changes if c["net"] == net]


# ------------------------------------------------------------------------------------------------------------
# Logic walk
# ------------------------------------------------------------------------------------------------------------

def test_walk_of_a_short_pattern(instances):
    # D is 1 at the first rise and 0 at the second. GATE falls before the third rise, which then does not reach gclk.
    ramps = [(1 * NS, "CLK", 1), (3 * NS, "CLK", 0), (4 * NS, "D", 0), (6 * NS, "CLK", 1), (8 * NS, "CLK", 0),
             (9 * NS, "GATE", 0), (11 * NS, "CLK", 1), (13 * NS, "CLK", 0)]
    changes, events = study.walk(instances, nets(GATE=1, D=1), ramps)
    assert changed(changes, "gclk") == [(1.001, 1), (3.001, 0), (6.001, 1), (8.001, 0)]
    assert changed(changes, "q0") == [(1.002, 1), (6.002, 0)]
    assert changed(changes, "q1") == [(6.002, 1)]
    assert changed(changes, "q2") == [] and changed(changes, "Q") == []
    assert len(changes) == 15

    by = {(e["instance"], e["pin"], e["change"]): e for e in events}
    first = by[("u_ff0", "CLK", 1)]
    assert first["state"] == {"CLK": 0, "D": 1, "Q": 0} and first["switching"] == [("Q", "rise")]
    assert by[("u_ff1", "CLK", 1)]["switching"] == []
    # the D of the next stage moves with its clock already high
    assert by[("u_ff1", "D", 2)]["state"]["CLK"] == 1
    # clock gated off, CLK moves u_cg alone
    late = [e for e in events if changes[e["change"]]["t"] > 10 * NS]
    assert [(e["instance"], e["pin"], e["switching"]) for e in late] == [("u_cg", "CLK", []), ("u_cg", "CLK", [])]
    assert late[0]["state"] == {"CLK": 0, "GATE": 0, "GCLK": 0}


def test_walk_rejects_a_driven_net_and_a_repeated_value(instances):
    with pytest.raises(UchargeError, match="not a primary input"):
        study.walk(instances, nets(GATE=1), [(1 * NS, "q0", 1)])
    with pytest.raises(UchargeError, match="already holds"):
        study.walk(instances, nets(GATE=1), [(1 * NS, "GATE", 1)])
    with pytest.raises(UchargeError, match="no initial value"):
        study.walk(instances, {"CLK": 0}, [])


def test_input_ramps_of_the_stimulus():
    pattern = [0] * (study.PREAMBLE + study.CYCLES + 1)
    initial, ramps = study.input_ramps(pattern)
    assert initial == {"CLK": 0, "GATE": 1, "D": 0}
    assert len(ramps) == 2 * (study.PREAMBLE + study.CYCLES) + 1
    gate = [r for r in ramps if r[1] == "GATE"]
    assert gate == [(study.rise_time(study.GATED_FROM - 1) + study.DATA_AT * study.PERIOD, "GATE", 0)]
    with pytest.raises(UchargeError, match="D pattern"):
        study.input_ramps(pattern[:-1])
    with pytest.raises(UchargeError, match="D pattern"):
        study.input_ramps(pattern[:-1] + [2])


# ------------------------------------------------------------------------------------------------------------
# Windows and crossings
# ------------------------------------------------------------------------------------------------------------

def test_window_boundaries():
    t0 = study.T_FIRST + study.PREAMBLE * study.PERIOD + study.CYCLE_START * study.PERIOD
    assert study.window("all") == pytest.approx((t0, t0 + study.CYCLES * study.PERIOD), abs=1e-18)
    assert study.window("active")[1] == study.window("gated")[0]
    assert study.window("gated")[0] == pytest.approx(t0 + study.GATED_FROM * study.PERIOD, abs=1e-18)
    assert study.window("all")[1] < study.t_stop()


def test_check_boundaries_takes_a_crossing_just_outside_the_gap_and_refuses_one_inside():
    edge = study.window("gated")[0]
    study.check_boundaries([edge + study.EDGE_GAP * 1.01, edge - study.EDGE_GAP * 1.01])
    with pytest.raises(UchargeError, match="boundary"):
        study.check_boundaries([edge + study.EDGE_GAP * 0.99])
    with pytest.raises(UchargeError, match="boundary"):
        study.check_boundaries([edge - study.EDGE_GAP * 0.99])


def test_crossings_of_a_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.8, 0.0, 1.8, 1.8])
    got = study.crossings(t, v, 0.9)
    assert [e for _, e in got] == ["rise", "fall", "rise"]
    assert [x for x, _ in got] == pytest.approx([0.5, 1.5, 2.5])
    assert study.crossings(t, np.full(5, 1.8), 0.9) == []


def test_timed_matches_crossings_in_order():
    changes = [{"net": "CLK", "value": 1, "t": 1.0, "cause": None},
               {"net": "gclk", "value": 1, "t": 1.1, "cause": 0},
               {"net": "CLK", "value": 0, "t": 3.0, "cause": None}]
    measured = {"CLK": [(1e-9, "rise"), (3.5e-9, "fall")], "gclk": [(1.2e-9, "rise")]}
    assert study.timed(changes, measured) == [1e-9, 1.2e-9, 3.5e-9]
    with pytest.raises(UchargeError, match="a fall in ngspice"):
        study.timed(changes, {**measured, "gclk": [(1.2e-9, "fall")]})
    with pytest.raises(UchargeError, match="ngspice shows 3 crossings"):
        study.timed(changes, {**measured, "CLK": measured["CLK"] + [(4e-9, "rise")]})
    with pytest.raises(UchargeError, match="after its cause"):
        study.timed(changes, {**measured, "gclk": [(0.9e-9, "rise")]})
    with pytest.raises(UchargeError, match="after its cause"):
        study.timed(changes, {**measured, "gclk": [(1e-9 + study.CAUSE_MAX * 1.01, "rise")]})
    with pytest.raises(UchargeError, match="no ngspice crossings"):
        study.timed(changes, {"CLK": measured["CLK"]})


# ------------------------------------------------------------------------------------------------------------
# Leakage and states
# ------------------------------------------------------------------------------------------------------------

def test_leakage_energy_of_two_states():
    groups = [("!CLK&!D&!Q", 10e-12), ("CLK&!D&!Q", 30e-12), ("CLK&D&!Q", 50e-12)]
    line = [(0.0, {"CLK": 0, "D": 0, "Q": 0}), (2 * NS, {"CLK": 1, "D": 0, "Q": 0})]
    # 1 ns of 10 pW and 3 ns of 30 pW
    assert study.leakage_energy(groups, line, 1 * NS, 5 * NS) == pytest.approx(10e-12 * 1e-9 + 30e-12 * 3e-9)
    assert study.leakage_energy(groups, line, 3 * NS, 4 * NS) == pytest.approx(30e-12 * 1e-9)
    with pytest.raises(UchargeError, match="no leakage_power group"):
        study.leakage_energy(groups[1:], line, 1 * NS, 5 * NS)


def test_state_timeline_holds_the_old_state_until_the_output_moves(instances):
    u_cg = instances[0]
    changes = [{"net": "CLK", "value": 1, "t": 1, "cause": None},
               {"net": "gclk", "value": 1, "t": 2, "cause": 0}]
    line = study.state_timeline(u_cg, nets(GATE=1), changes, [1 * NS, 1.1 * NS])
    assert line == [(0.0, {"CLK": 0, "GATE": 1, "GCLK": 0}), (1.1 * NS, {"CLK": 1, "GATE": 1, "GCLK": 1})]
    orphan = [{"net": "gclk", "value": 1, "t": 2, "cause": None}]
    with pytest.raises(UchargeError, match="without one"):
        study.state_timeline(u_cg, nets(GATE=1), changes[:1] + orphan, [1 * NS, 1.1 * NS])
    with pytest.raises(UchargeError, match="before its cause"):
        study.state_timeline(u_cg, nets(GATE=1), changes, [1 * NS, 0.9 * NS])


# ------------------------------------------------------------------------------------------------------------
# OpenSTA debug trace and activity
# ------------------------------------------------------------------------------------------------------------

def test_debug_groups_of_a_trace():
    got = study.debug_groups(TRACE)
    assert got[("u_cg", "CLK", 1)] == {"related_pin": None, "when": "GATE", "density": pytest.approx(0.4e9),
                                       "duty": 1.0, "energy": 9.95e-15, "power": 3.96e-06}
    gclk = got[("u_cg", "GCLK", 0)]
    assert (gclk["related_pin"], gclk["when"], gclk["weight"], gclk["power"]) == ("CLK", "!GATE", 0.5, 3.58e-06)
    assert got[("u_ff0", "Q", 0)]["when"] is None
    assert got[("u_ff0", "D", 1)]["power"] == -1.52e-08
    assert got[("u_cg", "switching", "GCLK")] == {"power": 3.451e-06}


@pytest.mark.parametrize("bad", [
    "power:  CLK GATE  0.40  1.00  9.95e-15 VPWR",                              # a column missing
    "power:  CLK GATE  0.40  x.00  9.95e-15  3.96e-06 VPWR",                    # not a number
    "power: internal inout u_cg/CLK cap 0.000",                                 # unknown kind
    "power: CLK -> GCLK GATE  0.400 0.996  7.83e-15  1.57e-06 VPWR",           # output row under an input pin
])
def test_debug_line_that_does_not_parse_fails(bad):
    lines = TRACE.splitlines()
    at = lines.index("power:  CLK GATE  0.40  1.00  9.95e-15  3.96e-06 VPWR")
    text = "\n".join(lines[:at] + [bad] + lines[at + 1:]) + "\n"
    with pytest.raises(UchargeError):
        study.debug_groups(text)


def test_debug_groups_refuses_a_row_of_another_pin_and_an_empty_trace():
    text = TRACE.replace("power:  D !CLK  0.12", "power:  CLK !CLK  0.12")
    with pytest.raises(UchargeError, match="under pin u_ff0/D"):
        study.debug_groups(text)
    with pytest.raises(UchargeError, match="no OpenSTA power debug lines"):
        study.debug_groups("Annotated 19 pin activities.\n")


def full_waves(instances) -> dict:
    waves = {p: (0, [(2 * NS, 1)]) for p in study.INPUTS + [study.OUTPUT]}
    for i in instances:
        for p in i.cell.pins:
            waves[f"{i.name}/{p}"] = (0, [])
    return waves


def test_missing_pin_in_the_vcd_fails(instances, tmp_path):
    waves = full_waves(instances)
    good = tmp_path / "good.vcd"
    write_vcd(good, waves, 0.0, 10 * NS, study.SCOPE)
    assert study.check_vcd(good, instances) == 4 + 15
    del waves["u_ff1/D"]
    study.check_pins(full_waves(instances), instances)
    with pytest.raises(UchargeError, match="u_ff1/D"):
        study.check_pins(waves, instances)
    bad = tmp_path / "bad.vcd"
    write_vcd(bad, waves, 0.0, 10 * NS, study.SCOPE)
    with pytest.raises(UchargeError, match="tb/dut/u_ff1/D"):
        study.check_vcd(bad, instances)


def test_annotation_count_must_match_the_vcd():
    assert study.annotated("Annotated 19 pin activities.\n", 19) == 19
    with pytest.raises(UchargeError, match="expected 19"):
        study.annotated("Annotated 18 pin activities.\n", 19)
    with pytest.raises(UchargeError, match="printed 0"):
        study.annotated("read_vcd done\n", 19)


def test_same_function_of_when_strings():
    assert study.same_function("(CLK*!Q)+(CLK*Q)", "CLK")
    assert study.same_function(None, None)
    assert not study.same_function("!GATE", "GATE")
    assert not study.same_function("GATE", None)


def test_group_category(instances):
    u_cg, u_ff0 = instances[0], instances[1]
    functions = {"GCLK": "(CLK&IQ)", "Q": "IQ"}
    assert study.category(u_cg.cell, functions, "GCLK", {"related_pin": "CLK", "when": "GATE"}) == "output_function"
    assert study.category(u_ff0.cell, functions, "Q", {"related_pin": "CLK", "when": None}) == "output_when"
    assert study.category(u_ff0.cell, functions, "D", {"related_pin": None, "when": "!CLK"}) == "clock_when"
    assert study.category(u_ff0.cell, functions, "CLK", {"related_pin": None, "when": "D&!Q"}) == "state_when"


def test_group_counts_by_edge_and_window(instances):
    powers = {
        "dlclkp_2": {"pins": {"CLK": {"groups": [{"related_pin": None, "when": "GATE"},
                                                 {"related_pin": None, "when": "!GATE"}]},
                              "GCLK": {"groups": [{"related_pin": "CLK", "when": "GATE"}]}}},
        "dfxtp_1": {"pins": {}},
    }
    ramps = [(1 * NS, "CLK", 1), (3 * NS, "CLK", 0), (4 * NS, "GATE", 0), (6 * NS, "CLK", 1)]
    changes, events = study.walk(instances, nets(GATE=1), ramps)
    run = {"instances": instances, "events": events, "times": [c["t"] for c in changes]}
    got = study.group_counts(run, powers, 0.0, 10 * NS)
    assert got[("u_cg", "CLK", 0)] == {"rise": 1, "fall": 1}
    assert got[("u_cg", "CLK", 1)] == {"rise": 1, "fall": 0}
    assert got[("u_cg", "GCLK", 0)] == {"rise": 1, "fall": 1}
    # a window that ends before the clock fall
    assert study.group_counts(run, powers, 0.0, 2 * NS)[("u_cg", "CLK", 0)] == {"rise": 1, "fall": 0}


def test_error_cell_switches_to_nanowatts_below_the_floor():
    assert study.pct(1.1e-6, 1.0e-6) == "+10.0 %"
    assert study.pct(0.0, study.SMALL_W * 0.99) == f"{-study.SMALL_W * 0.99 * 1e9:+.2f} nW"
    assert study.pct(0.0, study.SMALL_W * 1.01) == "-100.0 %"


# ------------------------------------------------------------------------------------------------------------
# Committed cases
# ------------------------------------------------------------------------------------------------------------

def test_committed_cases_are_what_the_script_writes(instances):
    assert (CASES / "shift_register.v").read_text() == study.verilog_text()
    assert (CASES / "power.tcl").read_text() == study.tcl_text()
    assert (CASES / "stimulus.toml").read_text() == study.stimulus_text(study.d_pattern())
    for w in study.WINDOWS:
        assert study.check_vcd(study.vcd_path("plain", w), instances) == 4 + 15


# ------------------------------------------------------------------------------------------------------------
# OpenSTA groups against the Liberty
# ------------------------------------------------------------------------------------------------------------

def group_case(instances, reported_w: float, traced: dict | None = None):
    u_ff0 = instances[1]
    powers = {"dfxtp_1": {"pins": {"D": {"groups": [
        {"related_pin": None, "when": "!CLK", "rise_power": {}, "fall_power": None},
        {"related_pin": None, "when": "CLK", "rise_power": {}, "fall_power": {}}]}}}}
    lf = {"powers": powers, "functions": {"dfxtp_1": {"Q": "IQ"}},
          "windows": {"gated": {"u_ff0": {"parts": {("D", 0, "rise"): [1, 2e-15]}}}}}
    run = {"instances": [u_ff0], "events": [], "times": []}
    groups = traced or {
        ("u_ff0", "D", 0): {"related_pin": None, "when": "!CLK", "density": 1e8, "duty": 1.0, "energy": 1e-15,
                            "power": 1.00e-7},
        ("u_ff0", "D", 1): {"related_pin": None, "when": "CLK", "density": 1e8, "duty": 0.0, "energy": 1e-15,
                            "power": 0.0},
    }
    sta = {"groups": groups, "report": {"instances": {"u_ff0": {"internal_w": reported_w}}}}
    return run, lf, sta


def test_group_rows_sum_to_the_reported_internal_power_within_the_printed_digits(instances):
    # At three printed digits the traced groups may miss report_power by 0.5 % of their sum.
    rows = study.group_rows(*group_case(instances, 1.00e-7 * 1.0049), "gated")
    assert [r["when"] for r in rows] == ["!CLK", "CLK"]
    assert rows[0]["edges"] == "rise" and rows[1]["edges"] == "rise/fall"
    assert rows[0]["lib_w"] == pytest.approx(2e-15 / (study.window("gated")[1] - study.window("gated")[0]))
    with pytest.raises(UchargeError, match="sum to"):
        study.group_rows(*group_case(instances, 1.00e-7 * 1.0051), "gated")
    with pytest.raises(UchargeError, match="sum to"):
        study.group_rows(*group_case(instances, 1.00e-7 * 0.9949), "gated")


def test_group_rows_refuse_a_group_of_another_when_or_a_missing_group(instances):
    _, _, sta = group_case(instances, 1e-7)
    swapped = dict(sta["groups"])
    swapped[("u_ff0", "D", 1)] = dict(swapped[("u_ff0", "D", 1)], when="!CLK")
    with pytest.raises(UchargeError, match="the Liberty's is None when CLK"):
        study.group_rows(*group_case(instances, 1e-7, swapped), "gated")
    missing = {k: v for k, v in sta["groups"].items() if k[2] == 0}
    with pytest.raises(UchargeError, match="traced groups \\[0\\]"):
        study.group_rows(*group_case(instances, 1e-7, missing), "gated")


# ------------------------------------------------------------------------------------------------------------
# Quiet-data stimulus
# ------------------------------------------------------------------------------------------------------------

def d_change_times(every: int) -> list[float]:
    _, ramps = study.input_ramps(study.quiet_pattern(every), None)
    return study.d_ramp_times(ramps)


def test_quiet_stimulus_changes_d_every_eighth_cycle_with_gate_high():
    pattern = study.quiet_pattern()
    initial, ramps = study.input_ramps(pattern, None)
    assert initial["GATE"] == 1 and [r for r in ramps if r[1] == "GATE"] == []
    assert study.d_change_cycles(pattern) == [-5, 3, 11, 19, 27, 35]
    times = study.d_ramp_times(ramps)
    assert times == [study.rise_time(k) + study.DATA_AT * study.PERIOD for k in (-5, 3, 11, 19, 27, 35)]
    study.check_every(times, 8, "quiet")
    assert study.stimulus_pattern(study.QUIET) == pattern
    assert study.stimulus_pattern(study.RANDOM) == study.d_pattern()


@pytest.mark.parametrize("every", [7, 9])
def test_d_every_seven_or_nine_cycles_is_not_every_eighth(every):
    study.check_every(d_change_times(every), every, "own spacing")
    with pytest.raises(UchargeError, match="expected 8"):
        study.check_every(d_change_times(every), 8, "quiet")


def test_check_every_just_inside_and_just_past_the_slack():
    eight = 8 * study.PERIOD
    for sign in (1, -1):
        study.check_every([0.0, eight + sign * 0.99 * study.EVERY_SLACK], 8, "inside")
        with pytest.raises(UchargeError, match="periods apart"):
            study.check_every([0.0, eight + sign * 1.01 * study.EVERY_SLACK], 8, "past")
    with pytest.raises(UchargeError, match="changes 1 times"):
        study.check_every([0.0], 8, "one change")
    # one gap of seven among gaps of eight
    with pytest.raises(UchargeError, match="expected 8"):
        study.check_every([0.0, eight, eight + 7 * study.PERIOD], 8, "one short gap")


def quiet_file(tmp_path, text: str):
    path = tmp_path / "stimulus_quiet.toml"
    path.write_text(text)
    return path


def test_quiet_stimulus_file_read_back(tmp_path):
    pattern = study.quiet_pattern()
    good = study.stimulus_text(pattern, study.QUIET)
    assert good.splitlines()[0] == "# Generated by scripts/opensta_power.py; do not edit."
    study.check_stimulus_file(quiet_file(tmp_path, good), pattern, study.QUIET)
    assert study.read_stimulus(quiet_file(tmp_path, good))["d_change_every"] == 8


def test_missing_or_garbled_stimulus_file_fails(tmp_path):
    pattern = study.quiet_pattern()
    good = study.stimulus_text(pattern, study.QUIET)
    with pytest.raises(UchargeError, match="cannot read the stimulus"):
        study.check_stimulus_file(tmp_path / "none.toml", pattern, study.QUIET)
    with pytest.raises(UchargeError, match="not a TOML stimulus"):
        study.check_stimulus_file(quiet_file(tmp_path, good[:-10]), pattern, study.QUIET)
    with pytest.raises(UchargeError, match="not a TOML stimulus"):
        study.check_stimulus_file(quiet_file(tmp_path, good.replace('"high"', "high")), pattern, study.QUIET)
    with pytest.raises(UchargeError, match="expected 46 values"):
        study.check_stimulus_file(quiet_file(tmp_path, good.replace("d = [1,", "d = [2,")), pattern, study.QUIET)
    with pytest.raises(UchargeError, match="expected 46 values"):
        study.check_stimulus_file(quiet_file(tmp_path, good.replace("d = [1,", "d = [")), pattern, study.QUIET)
    with pytest.raises(UchargeError, match="no period_ns"):
        study.check_stimulus_file(quiet_file(tmp_path, good.replace("period_ns", "# period_ns")), pattern,
                                  study.QUIET)
    with pytest.raises(UchargeError, match="d_change_every is 7"):
        study.check_stimulus_file(quiet_file(tmp_path, good.replace("d_change_every     = 8",
                                                                    "d_change_every     = 7")), pattern, study.QUIET)


def test_stimulus_file_of_other_data_fails(tmp_path):
    pattern = study.quiet_pattern()
    nine = study.quiet_pattern(9)
    with pytest.raises(UchargeError, match="differs from the simulated pattern"):
        study.check_stimulus_file(quiet_file(tmp_path, study.stimulus_text(nine, study.QUIET)), pattern, study.QUIET)
    # a file that says every 8 cycles over data changing every 9
    with pytest.raises(UchargeError, match="expected 8"):
        study.check_stimulus_file(quiet_file(tmp_path, study.stimulus_text(nine, study.QUIET)), nine, study.QUIET)


def quiet_waves(instances, every: int) -> dict:
    waves = full_waves(instances)
    waves["D"] = (0, [(k * every * study.PERIOD + 3 * NS, 1 - k % 2) for k in range(5)])
    return waves


def test_quiet_vcd_changes_d_every_eighth_cycle(instances, tmp_path):
    path = tmp_path / "quiet.vcd"
    write_vcd(path, quiet_waves(instances, 8), 0.0, 40 * study.PERIOD, study.SCOPE)
    assert study.check_quiet_vcd(path) == 5
    for every in (7, 9):
        write_vcd(path, quiet_waves(instances, every), 0.0, 50 * study.PERIOD, study.SCOPE)
        with pytest.raises(UchargeError, match="expected 8"):
            study.check_quiet_vcd(path)


def test_missing_or_garbled_quiet_vcd_fails(instances, tmp_path):
    with pytest.raises(UchargeError, match="cannot read VCD"):
        study.check_quiet_vcd(tmp_path / "none.vcd")
    with pytest.raises(UchargeError, match="cannot read VCD"):
        study.check_vcd(tmp_path / "none.vcd", instances)
    good = tmp_path / "good.vcd"
    write_vcd(good, quiet_waves(instances, 8), 0.0, 40 * study.PERIOD, study.SCOPE)
    text = good.read_text()
    cut = tmp_path / "cut.vcd"
    cut.write_text(text[:text.index("$enddefinitions")])
    with pytest.raises(UchargeError, match="no \\$enddefinitions"):
        study.check_quiet_vcd(cut)
    with pytest.raises(UchargeError, match="no \\$enddefinitions"):
        study.check_vcd(cut, instances)
    bad = tmp_path / "bad.vcd"
    at = text.index("\n#", text.index("$enddefinitions")) + 1
    bad.write_text(text[:at] + text[at:].replace("#", "#x", 1))
    with pytest.raises(UchargeError, match="not understood"):
        study.check_quiet_vcd(bad)
    waves = quiet_waves(instances, 8)
    del waves["D"]
    no_d = tmp_path / "no_d.vcd"
    write_vcd(no_d, waves, 0.0, 40 * study.PERIOD, study.SCOPE)
    with pytest.raises(UchargeError, match="no tb/dut/D in the VCD"):
        study.check_quiet_vcd(no_d)


def test_committed_quiet_cases_are_what_the_script_writes(instances):
    text = (CASES / "stimulus_quiet.toml").read_text()
    assert text == study.stimulus_text(study.quiet_pattern(), study.QUIET)
    assert text.splitlines()[0] == "# Generated by scripts/opensta_power.py; do not edit."
    vcd = study.vcd_path("plain", "quiet")
    assert vcd.read_text().startswith("$comment Generated by scripts/opensta_power.py")
    assert study.check_vcd(vcd, instances) == 4 + 15
    assert study.check_quiet_vcd(vcd) == 5


# ------------------------------------------------------------------------------------------------------------
# Quiet-data figures
# ------------------------------------------------------------------------------------------------------------

def test_d_q_kind_of_the_clock_fall_groups():
    assert study.d_q_kind("(!D&!Q) | (D&Q)") == "equal"
    assert study.d_q_kind("!D&Q") == "differ"
    assert study.d_q_kind("D&!Q") == "differ"
    for mixed in ("D", "CLK", "!D&Q | D&Q", None):
        with pytest.raises(UchargeError, match="only with D = Q or only with"):
            study.d_q_kind(mixed)


def test_clock_falls_count_the_states_with_d_equal_q(instances):
    # D is 1 at the rise: u_ff0 falls with D = Q = 1, u_ff1 with D = 1 and Q = 0.
    ramps = [(1 * NS, "CLK", 1), (3 * NS, "CLK", 0), (4 * NS, "D", 0), (6 * NS, "CLK", 1), (8 * NS, "CLK", 0)]
    changes, events = study.walk(instances, nets(GATE=1, D=1), ramps)
    run = {"instances": instances, "events": events, "times": [c["t"] for c in changes]}
    assert study.clock_falls(run, "u_ff0", 0.0, 10 * NS) == (2, 2)
    assert study.clock_falls(run, "u_ff1", 0.0, 10 * NS) == (2, 0)
    assert study.clock_falls(run, "u_ff1", 0.0, 5 * NS) == (1, 0)
    assert study.clock_falls(run, "u_ff2", 0.0, 10 * NS) == (2, 1)


def fall_case(instance: str, when: str, edges: str, lib_w: float, sta_w: float, duty: float = 0.25,
              pin: str = "CLK") -> dict:
    return {"instance": instance, "pin": pin, "related_pin": None, "edges": edges, "when": when, "duty": duty,
            "lib_w": lib_w, "sta_w": sta_w}


def test_fall_rows_of_one_flip_flop(instances):
    run = {"instances": instances[1:2], "events": [], "times": []}
    rows = [fall_case("u_ff0", "(!D&!Q) | (D&Q)", "fall", 2e-6, 1e-6, 0.5),
            fall_case("u_ff0", "!D&Q", "fall", 0.0, 0.9e-6), fall_case("u_ff0", "D&!Q", "fall", 0.0, 0.8e-6),
            fall_case("u_ff0", "(!D&!Q) | (D&Q)", "rise", 1e-6, 0.6e-6, 0.5)]
    tot = {"ngspice": {"u_ff0": 4e-6}, "liberty": {"u_ff0": 4e-6}, "sta": {"u_ff0": 4.3e-6}}
    got = study.fall_rows(run, rows, tot, "quiet")[0]
    assert got["whens"] == ["!D&Q", "D&!Q"] and got["duties"] == [0.25, 0.25]
    assert got["differ_sta_w"] == pytest.approx(1.7e-6)
    assert got["fall_diff_w"] == pytest.approx(0.7e-6)
    assert got["rest_w"] == pytest.approx(-0.4e-6)
    with pytest.raises(UchargeError, match="0 of D != Q"):
        study.fall_rows(run, rows[:1] + rows[3:], tot, "quiet")
    with pytest.raises(UchargeError, match="0 CLK-fall groups of D = Q"):
        study.fall_rows(run, rows[1:], tot, "quiet")


@pytest.mark.parametrize("first, second, picked", [
    (-1.0e-6, 0.5e-6, "CLK"), (0.5e-6, -1.0e-6, "D"), (1.0e-6, -0.5e-6, "CLK"), (-0.5e-6, 1.0e-6, "D"),
])
def test_largest_other_group_by_magnitude_in_both_orders(instances, first, second, picked):
    run = {"instances": instances[1:2], "events": [], "times": []}
    rows = [fall_case("u_ff0", "(!D&!Q) | (D&Q)", "rise", 0.0, first, 0.5),
            fall_case("u_ff0", "!CLK", "rise", 0.0, second, 0.5, pin="D"),
            fall_case("u_ff0", "!D&Q", "fall", 0.0, 9e-6)]
    got = study.largest_other(run, rows, "quiet")
    assert got["pin"] == picked
    assert got["diff_w"] == (first if picked == "CLK" else second)
    for r in rows:
        r["instance"] = "u_cg"
    with pytest.raises(UchargeError, match="no input group"):
        study.largest_other(run, rows, "quiet")
