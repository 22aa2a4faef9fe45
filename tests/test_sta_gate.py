# ------------------------------------------------------------------------------------------------------------
# test_sta_gate.py  OpenSTA power gate and activity helpers without ngspice
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.activity import (
    check_annotation, check_toggles, logic_crossings, parse_report_power, parse_vcd, read_vcd, require_signals,
    run_sta, split_windows, vcd_text, window_power, write_vcd,
)
from ucharge.cell import load_cell
from ucharge.gates import sta_power as sp

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "sta_power_gate"
SAMPLE = CASES / "report_power_dfxtp_1.txt"
CORNER = "tt_025C_1v80"
# The committed plain library is read, because a fresh clone runs the tests before it builds. The [[rebuilt]] check
# of signoff holds it equal to the build.
BUILT  = ROOT / "liberty" / f"ucharge_sky130hd_plain_{CORNER}.lib"
DFF    = "sky130_fd_sc_hd__dfxtp_1"
VDD    = 1.8


# ------------------------------------------------------------------------------------------------------------
# VCD
# ------------------------------------------------------------------------------------------------------------

WAVES = {
    "CLK":    (0, [(1.0e-9, 1), (3.0e-9, 0), (6.0e-9, 1), (8.0e-9, 0)]),
    "D":      (1, [(0.5e-9, 0), (5.5e-9, 1)]),
    "u1/CLK": (0, [(1.0e-9, 1), (3.0e-9, 0), (6.0e-9, 1), (8.0e-9, 0)]),
}


def test_vcd_round_trip(tmp_path):
    path = tmp_path / "w.vcd"
    write_vcd(path, WAVES, 2.0e-9, 8.0e-9, "top", comment="made in a test")
    vcd = read_vcd(path)
    assert vcd["timescale_s"] == pytest.approx(1e-12)
    assert vcd["duration_s"] == pytest.approx(6.0e-9)
    sig = vcd["signals"]
    assert sorted(sig) == ["top/CLK", "top/D", "top/u1/CLK"]

    # Values before the window set the initial value, and a change on the stop edge is inside.
    assert sig["top/CLK"][0] == 1
    assert [v for _, v in sig["top/CLK"][1]] == [0, 1, 0]
    assert [t for t, _ in sig["top/CLK"][1]] == pytest.approx([1.0e-9, 4.0e-9, 6.0e-9])
    assert sig["top/D"] == (0, [(pytest.approx(3.5e-9), 1)])
    assert sig["top/u1/CLK"] == sig["top/CLK"]


def test_vcd_text_has_no_date_and_is_sorted():
    text = vcd_text(WAVES, 0.0, 10e-9, "top")
    assert "$date" not in text
    names = re.findall(r"\$var wire 1 \S+ (\S+) \$end", text)
    assert names == ["CLK", "D", "CLK"]


def test_vcd_off_tick_time_fails():
    with pytest.raises(UchargeError, match="whole number"):
        vcd_text(WAVES, 0.0, 10.0005e-9, "top")


def test_vcd_without_needed_pin_fails():
    cell = load_cell(DFF)
    text = (CASES / "dfxtp_1_d_toggle.vcd").read_text()
    # instance's D pin cut out, its $var line and value lines (identifier %)
    cut = "\n".join(x for x in text.splitlines() if x not in ("$var wire 1 % D $end", "0%", "1%")) + "\n"
    assert cut != text
    a, b = sp.windows_of(sp.read_stimulus(CASES / "dfxtp_1.toml", cell))["d_toggle"]
    sp.check_window_vcd(parse_vcd(text), cell, a, b, "full")
    with pytest.raises(UchargeError, match="no top/u1/D in the VCD"):
        sp.check_window_vcd(parse_vcd(cut), cell, a, b, "cut")
    with pytest.raises(UchargeError, match="no top/QN in the VCD"):
        require_signals(parse_vcd(text), ["top/Q", "top/QN"], "named")


def test_vcd_of_wrong_length_fails():
    cell = load_cell(DFF)
    text = (CASES / "dfxtp_1_d_toggle.vcd").read_text().replace("#40000\n", "")
    with pytest.raises(UchargeError, match="lasts"):
        sp.check_window_vcd(parse_vcd(text), cell, 0.0, 40e-9, "short")


GOOD = vcd_text(WAVES, 0.0, 10e-9, "top")


@pytest.mark.parametrize("garble, message", [
    (lambda s: s.replace("0!", "2!", 1), "expected 0 or 1"),
    (lambda s: s.replace("$timescale 1ps $end\n", ""), "no \\$timescale"),
    (lambda s: s.replace("$timescale 1ps $end", "$timescale 1 parsec $end"), "not understood"),
    (lambda s: s.replace("$enddefinitions $end\n", ""), "not understood|definitions"),
    (lambda s: s.replace("#8000", "#100"), "after"),
    (lambda s: s.replace("#8000\n0!", "#8000\n0?"), "no \\$var defines"),
    (lambda s: s.split("$enddefinitions")[0] + "$enddefinitions", "without \\$end"),
    (lambda s: s.replace("$upscope $end\n$enddefinitions", "$enddefinitions"), "not closed"),
    (lambda s: s.replace("#0\n", "", 1), "before the first time"),
    (lambda s: s.replace("$var wire 1 \" D $end", "$var wire 2 \" D $end"), "one-bit"),
])
def test_garbled_vcd_fails(garble, message):
    bad = garble(GOOD)
    assert bad != GOOD
    with pytest.raises(UchargeError, match=message):
        parse_vcd(bad)


# ------------------------------------------------------------------------------------------------------------
# report_power
# ------------------------------------------------------------------------------------------------------------

def sample_windows() -> dict[str, str]:
    return split_windows(SAMPLE.read_text(), ["d_eq_q", "d_toggle"], sp.MARKER)


def test_parse_report_power_sample():
    parts = sample_windows()
    rep = parse_report_power(parts["d_toggle"])
    total = rep["total"]
    assert total["internal_w"] == pytest.approx(8.43342968e-06, rel=1e-9)
    assert total["switching_w"] == pytest.approx(1.61999992e-06, rel=1e-9)
    assert total["leakage_w"] == pytest.approx(1.55059611e-11, rel=1e-9)
    assert total["total_w"] == pytest.approx(1.00534453e-05, rel=1e-9)
    assert sorted(rep["groups"]) == ["Clock", "Combinational", "Macro", "Pad", "Sequential"]
    assert rep["instances"]["u1"] == total

    # closed form, Q changing 8 times in the 40 ns window into 5 fF at 1/2 C VDD^2 per change
    assert total["switching_w"] == pytest.approx(0.5 * 5e-15 * VDD ** 2 * 8 / 40e-9, rel=1e-6)

    # the window with D held at Q switches nothing
    assert parse_report_power(parts["d_eq_q"])["total"]["switching_w"] == 0.0


def test_sta_figures_of_sample():
    figs = sp.sta_figures(SAMPLE.read_text(), ["d_eq_q", "d_toggle"], 6, "sample")
    assert figs["d_eq_q"]["instance"]["total_w"] == pytest.approx(3.36811286e-06, rel=1e-9)
    assert figs["d_toggle"]["debug"] == []


def test_report_line_that_does_not_parse_fails():
    text = sample_windows()["d_toggle"]
    group = text.replace("Sequential           8.43342968e-06", "Sequential           8.43342968e-06x")
    assert group != text
    with pytest.raises(UchargeError, match="group row .* does not parse"):
        parse_report_power(group)
    inst = text.replace("1.00534453e-05 u1", "1.00534453e-05 u1 extra")
    assert inst != text
    with pytest.raises(UchargeError, match="instance row .* does not parse"):
        parse_report_power(inst)


def test_report_row_that_does_not_add_up_fails():
    text = sample_windows()["d_toggle"]
    bad = text.replace("Sequential           8.43342968e-06", "Sequential           8.43352968e-06")
    assert bad != text
    with pytest.raises(UchargeError, match="differs from the total"):
        parse_report_power(bad)


def test_missing_report_section_fails():
    text = sample_windows()["d_toggle"]
    no_total = "\n".join(x for x in text.splitlines() if not x.startswith("Total")) + "\n"
    with pytest.raises(UchargeError, match="Total line"):
        parse_report_power(no_total)
    no_table = "\n".join(x for x in text.splitlines() if not x.startswith("Group")) + "\n"
    with pytest.raises(UchargeError, match="no Total line"):
        parse_report_power(no_table.split("       Internal")[0])
    no_annotation = text.replace("unannotated     0\n", "")
    with pytest.raises(UchargeError, match="no activity annotation"):
        check_annotation(no_annotation, "cut")
    no_instance = SAMPLE.read_text().replace("1.00534453e-05 u1", "1.00534453e-05 u2")
    with pytest.raises(UchargeError, match="no instance u1"):
        sp.sta_figures(no_instance, ["d_eq_q", "d_toggle"], 6, "cut")


def test_unannotated_pin_fails():
    text = sample_windows()["d_toggle"].replace("unannotated     0\nUnannotated pins:\n",
                                                "unannotated     1\nUnannotated pins:\n u1/D\n")
    with pytest.raises(UchargeError, match="1 pins have no activity from the VCD: u1/D"):
        check_annotation(text, "cut")
    with pytest.raises(UchargeError, match="5 pins annotated"):
        sp.sta_figures(SAMPLE.read_text().replace("vcd             6", "vcd             5"),
                       ["d_eq_q", "d_toggle"], 6, "cut")


def test_split_windows_with_missing_marker_fails():
    text = SAMPLE.read_text()
    with pytest.raises(UchargeError, match="no UCHARGE_WINDOW line of window d_toggle"):
        split_windows(text.replace("UCHARGE_WINDOW d_toggle", ""), ["d_eq_q", "d_toggle"], sp.MARKER)
    with pytest.raises(UchargeError, match="printed twice"):
        split_windows(text.replace("UCHARGE_WINDOW d_toggle", "UCHARGE_WINDOW d_eq_q"), ["d_eq_q", "d_toggle"])
    with pytest.raises(UchargeError, match="not one of"):
        split_windows(text, ["d_eq_q"])


def test_sta_on_committed_case():
    figs = sp.sta_figures(run_sta(CASES / "dfxtp_1.tcl", BUILT, CASES), ["d_eq_q", "d_toggle"], 6, "committed")
    assert figs["d_toggle"]["instance"]["switching_w"] == pytest.approx(0.5 * 5e-15 * VDD ** 2 * 8 / 40e-9,
                                                                         rel=1e-6)


def test_sta_that_cannot_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UchargeError, match="tool 'sta'"):
        run_sta(CASES / "dfxtp_1.tcl", BUILT, tmp_path)


def test_sta_error_line_fails(tmp_path):
    tcl = tmp_path / "bad.tcl"
    tcl.write_text("read_liberty $::env(UCHARGE_STA_LIB)\nread_verilog nokit.v\n")
    with pytest.raises(UchargeError, match="sta"):
        run_sta(tcl, BUILT, tmp_path)


# ------------------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------------------

def test_error_just_past_and_just_inside_the_bound():
    assert sp.BOUND_PCT == 10.0
    for sta_w, over in ((1.1001, True), (1.0999, False), (0.8999, True), (0.9001, False)):
        err = sp.error_pct(sta_w * 1e-6, 1e-6)
        assert err == pytest.approx(100 * (sta_w - 1.0), rel=1e-9)
        assert sp.over_bound(err) is over


@pytest.mark.parametrize("sta_w, spice_w", [(1e-6, 0.0), (1e-6, -1e-6), (float("nan"), 1e-6), (1e-6, float("inf"))])
def test_error_of_bad_powers_fails(sta_w, spice_w):
    with pytest.raises(UchargeError):
        sp.error_pct(sta_w, spice_w)


def test_worst_window_in_both_orders():
    spice = {"gate_off": 1.0e-6, "gate_on": 10.0e-6}
    sta = {"gate_off": 1.03e-6, "gate_on": 9.2e-6}
    for order in (["gate_off", "gate_on"], ["gate_on", "gate_off"]):
        errors, worst = sp.window_errors({w: spice[w] for w in order}, {w: sta[w] for w in order})
        assert worst == ("gate_on", pytest.approx(8.0))
        assert errors["gate_off"] == pytest.approx(3.0)
    flipped = {"gate_off": 0.92e-6, "gate_on": 10.3e-6}
    for order in (["gate_off", "gate_on"], ["gate_on", "gate_off"]):
        _, worst = sp.window_errors({w: spice[w] for w in order}, {w: flipped[w] for w in order})
        assert worst == ("gate_off", pytest.approx(8.0))


def test_window_sets_that_differ_fail():
    with pytest.raises(UchargeError, match="windows"):
        sp.window_errors({"a": 1e-6, "b": 1e-6}, {"a": 1e-6})


# ------------------------------------------------------------------------------------------------------------
# Toggles and crossings
# ------------------------------------------------------------------------------------------------------------

EXPECTED = {"top/CLK": (0, [(1.0e-9, 1), (3.0e-9, 0)]), "top/Q": (1, [(1.3e-9, 0)])}


def test_check_toggles_counts_each_signal():
    sim = {"top/CLK": (0, [(1.01e-9, 1), (3.02e-9, 0)]), "top/Q": (1, [(1.45e-9, 0)])}
    assert check_toggles(sim, EXPECTED, 0.5e-9, "t") == {"top/CLK": 2, "top/Q": 1}


def test_check_toggles_with_missing_toggle_fails():
    sim = {"top/CLK": (0, [(1.0e-9, 1), (3.0e-9, 0)]), "top/Q": (1, [])}
    with pytest.raises(UchargeError, match="top/Q crosses its threshold 0 times"):
        check_toggles(sim, EXPECTED, 0.5e-9, "t")


def test_check_toggles_with_extra_toggle_fails():
    sim = {"top/CLK": (0, [(1.0e-9, 1), (3.0e-9, 0)]), "top/Q": (1, [(1.3e-9, 0), (2.0e-9, 1), (2.1e-9, 0)])}
    with pytest.raises(UchargeError, match="top/Q crosses its threshold 3 times"):
        check_toggles(sim, EXPECTED, 0.5e-9, "t")


def test_check_toggles_late_wrong_start_or_missing_signal_fails():
    late = {"top/CLK": (0, [(1.0e-9, 1), (3.0e-9, 0)]), "top/Q": (1, [(1.81e-9, 0)])}
    with pytest.raises(UchargeError, match="goes to 0 at 1.8100 ns"):
        check_toggles(late, EXPECTED, 0.5e-9, "t")
    start = {"top/CLK": (1, [(1.0e-9, 1), (3.0e-9, 0)]), "top/Q": (1, [(1.3e-9, 0)])}
    with pytest.raises(UchargeError, match="starts at 1 in ngspice"):
        check_toggles(start, EXPECTED, 0.5e-9, "t")
    with pytest.raises(UchargeError, match="no simulated waveform of top/Q"):
        check_toggles({"top/CLK": EXPECTED["top/CLK"]}, EXPECTED, 0.5e-9, "t")


def test_logic_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    init, moves = logic_crossings(t, v, 0.9, 0.5e-9, 4.0e-9)
    assert init == 0
    assert [m[1] for m in moves] == [1, 0]
    assert [m[0] for m in moves] == pytest.approx([1.5e-9, 3.5e-9])
    with pytest.raises(UchargeError, match="leaves the analysis"):
        logic_crossings(t, v, 0.9, 0.5e-9, 5.0e-9)


# ------------------------------------------------------------------------------------------------------------
# Window power
# ------------------------------------------------------------------------------------------------------------

class FakeRaw:
    def __init__(self, data: dict):
        self.path = "made-up.raw"
        self.data = data
        self.time = data["time"]

    def __getitem__(self, name):
        return self.data[name]


def test_window_power_of_constant_current_is_i_vdd():
    # 3 uA drawn from VPWR and 0.5 uA from VPB. ngspice gives a source's current into its positive terminal.
    t = np.linspace(0.0, 20e-9, 201)
    raw = FakeRaw({"time": t, "i(vvpwr)": np.full_like(t, -3e-6), "i(vvpb)": np.full_like(t, -0.5e-6)})
    p = window_power(raw, ["i(vvpwr)", "i(vvpb)"], VDD, 2.5e-9, 17.25e-9)
    assert p == pytest.approx(3.5e-6 * VDD, rel=1e-12)

    # current step halfway, mean of the two levels
    step = np.where(t < 10e-9, -2e-6, -4e-6)
    raw = FakeRaw({"time": t, "i(vvpwr)": step})
    assert window_power(raw, ["i(vvpwr)"], VDD, 5e-9, 15e-9) == pytest.approx(3e-6 * VDD, rel=2e-2)


def test_window_power_bad_window_or_vectors_fail():
    t = np.linspace(0.0, 20e-9, 21)
    raw = FakeRaw({"time": t, "i(vvpwr)": np.zeros_like(t)})
    with pytest.raises(UchargeError, match="stop not after start"):
        window_power(raw, ["i(vvpwr)"], VDD, 5e-9, 5e-9)
    with pytest.raises(UchargeError, match="leaves the analysis"):
        window_power(raw, ["i(vvpwr)"], VDD, 5e-9, 25e-9)
    with pytest.raises(UchargeError, match="no supply vector"):
        window_power(raw, [], VDD, 5e-9, 15e-9)


# ------------------------------------------------------------------------------------------------------------
# Committed cases
# ------------------------------------------------------------------------------------------------------------

def test_committed_cases_match_their_generator():
    made = sp.all_case_files()
    for name, text in made.items():
        assert (CASES / name).read_text() == text, f"{name} differs from `{sp.WRITE_COMMAND}`"
    committed = {p.name for p in CASES.iterdir()} - {SAMPLE.name}
    assert committed == set(made)


def test_every_committed_case_starts_with_the_generator():
    for name in sp.all_case_files():
        assert sp.GENERATED in (CASES / name).read_text().splitlines()[0], name


def test_cases_hold_two_windows_a_cell_and_both_gate_states():
    for name in sp.CELLS:
        stim = sp.read_stimulus(CASES / f"{load_cell(name).short}.toml", load_cell(name))
        wins = sp.windows_of(stim)
        assert len(wins) == 2
    icg = sp.read_stimulus(CASES / "dlclkp_2.toml", load_cell("sky130_fd_sc_hd__dlclkp_2"))
    gate = {s["name"]: s["GATE"] for s in icg["segment"] if s["window"]}
    assert gate == {"gate_off": [0] * sp.WINDOW_CYCLES, "gate_on": [1] * sp.WINDOW_CYCLES}
    # D held at Q in the first window, D moving every cycle in the second
    for short in ("dfxtp_1", "dfrtp_4", "sdfxtp_2"):
        text = (CASES / f"{short}_d_eq_q.vcd").read_text()
        vcd = parse_vcd(text)
        assert vcd["signals"]["top/Q"][1] == [] and vcd["signals"]["top/D"][1] == []
        assert len(vcd["signals"]["top/CLK"][1]) == 2 * sp.WINDOW_CYCLES
        vcd = read_vcd(CASES / f"{short}_d_toggle.vcd")
        assert len(vcd["signals"]["top/D"][1]) == sp.WINDOW_CYCLES
        assert len(vcd["signals"]["top/Q"][1]) == sp.WINDOW_CYCLES


def test_garbled_stimulus_fails(tmp_path):
    cell = load_cell(DFF)
    text = (CASES / "dfxtp_1.toml").read_text()
    for bad, message in ((text.replace("D       = [0, 1]", "D       = [0]"), "needs 2 values"),
                         (text.replace("data_ns         = 0.625", "data_ns         = 2.0"), "expected 0 < data_ns"),
                         (text.replace("period_ns       = 5\n", ""), "no period_ns"),
                         (text.replace("cycles  = 2\nD       = [1, 1]", "cycles  = 2\nD       = [1, 2]"), "0 or 1"),
                         (text.replace('"sky130_fd_sc_hd__dfxtp_1"', '"sky130_fd_sc_hd__dfrtp_4"'), "not of"),
                         (text.replace("[[segment", "[[[segment", 1), "cannot read")):
        assert bad != text
        path = tmp_path / "s.toml"
        path.write_text(bad)
        with pytest.raises(UchargeError, match=message):
            sp.read_stimulus(path, cell)


def test_cell_without_case_fails():
    with pytest.raises(UchargeError, match="no OpenSTA power case"):
        sp.stimulus_of("sky130_fd_sc_hd__nokit_1")
