# ------------------------------------------------------------------------------------------------------------
# test_sta_checks.py  OpenSTA setup and hold case and its parser
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import pytest

from ucharge import UchargeError
from ucharge import stacheck as sc
from ucharge.libread import read_cell_power

ROOT   = Path(__file__).resolve().parents[1]
TCL    = ROOT / "tests" / "cases" / "sta_checks" / "checks.tcl"
SAMPLE = ROOT / "liberty" / "ucharge_sky130hd_plain_tt_025C_1v80.lib"

SETUP_RECORD = ("UCHARGE_CHECK setup role setup pin u2/D clock clk clk_edge rise d_edge fall margin_s 1.0e-10 "
                "clk_slew_s 8.0e-11 d_slew_s 2.5e-11")
HOLD_RECORD  = ("UCHARGE_CHECK hold role hold pin u2/D clock clk clk_edge rise d_edge rise margin_s -2.0e-11 "
                "clk_slew_s 8.0e-11 d_slew_s 3.0e-11")
SETUP_TIME   = "                      -0.1000    1.9000   library setup time"

# Output in the shape that OpenSTA 3.1.0 prints for checks.tcl, with round made-up values (setup 100 ps on a falling
# D of 25 ps, hold -20 ps on a rising D of 30 ps, clock slew 80 ps)
GOOD = """\
UCHARGE_REPORT setup
Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: u2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0800    0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
             0.0800    0.0000    0.0000 ^ u1/CLK (sky130_fd_sc_hd__dfxtp_1)
   0.0017    0.0250    0.3000    0.3000 v u1/Q (sky130_fd_sc_hd__dfxtp_1)
             0.0250    0.0000    0.3000 v u2/D (sky130_fd_sc_hd__dfxtp_1)
                                 0.3000   data arrival time

             0.0800    2.0000    2.0000   clock clk (rise edge)
                       0.0000    2.0000   clock network delay (ideal)
                       0.0000    2.0000   clock reconvergence pessimism
                                 2.0000 ^ u2/CLK (sky130_fd_sc_hd__dfxtp_1)
                      -0.1000    1.9000   library setup time
                                 1.9000   data required time
-------------------------------------------------------------------------------
                                 1.9000   data required time
                                -0.3000   data arrival time
-------------------------------------------------------------------------------
                                 1.6000   slack (MET)


{setup_record}
UCHARGE_REPORT hold
Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: u2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0800    0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
             0.0800    0.0000    0.0000 ^ u1/CLK (sky130_fd_sc_hd__dfxtp_1)
   0.0017    0.0300    0.3100    0.3100 ^ u1/Q (sky130_fd_sc_hd__dfxtp_1)
             0.0300    0.0000    0.3100 ^ u2/D (sky130_fd_sc_hd__dfxtp_1)
                                 0.3100   data arrival time

             0.0800    0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
                       0.0000    0.0000   clock reconvergence pessimism
                                 0.0000 ^ u2/CLK (sky130_fd_sc_hd__dfxtp_1)
                      -0.0200   -0.0200   library hold time
                                -0.0200   data required time
-------------------------------------------------------------------------------
                                -0.0200   data required time
                                -0.3100   data arrival time
-------------------------------------------------------------------------------
                                 0.3300   slack (MET)


{hold_record}
""".format(setup_record=SETUP_RECORD, hold_record=HOLD_RECORD)


def edited(old: str, new: str) -> str:
    assert GOOD.count(old) == 1, old
    return GOOD.replace(old, new)


# ------------------------------------------------------------------------------------------------------------
# Committed sample library
# ------------------------------------------------------------------------------------------------------------

def test_sample_library_checks_meet_the_tables():
    # needs the setup_rising and hold_rising tables of dfxtp_1 in the committed sample
    scale = read_cell_power(SAMPLE, sc.CELL)["time_scale_s"]
    found = sc.parse_checks(sc.run_sta(SAMPLE, TCL), scale)
    assert set(found) == {"setup", "hold"}
    result = sc.compare(SAMPLE, TCL)
    for check, r in result.items():
        assert not r["differs"], (check, r["margin_s"], r["table_s"])


# ------------------------------------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------------------------------------

def test_good_output_parses():
    found = sc.parse_checks(GOOD)
    assert found["setup"]["d_edge"] == "fall" and found["hold"]["d_edge"] == "rise"
    assert found["setup"]["margin_s"] == pytest.approx(1.0e-10, rel=1e-12)
    assert found["hold"]["margin_s"] == pytest.approx(-2.0e-11, rel=1e-12)
    assert found["setup"]["clk_slew_s"] == pytest.approx(8.0e-11, rel=1e-12)
    assert found["hold"]["d_slew_s"] == pytest.approx(3.0e-11, rel=1e-12)


@pytest.mark.parametrize("line", [
    "Warning: two_flop.v line 11, module sky130_fd_sc_hd__dfxtp_1 not found.",
    "Error: checks.tcl, 20 unknown port d.",
])
def test_warning_or_error_line_fails(line):
    with pytest.raises(UchargeError, match="sta output line"):
        sc.parse_checks(line + "\n" + GOOD)
    with pytest.raises(UchargeError, match="sta output line"):
        sc.parse_checks(GOOD + line + "\n")


def test_report_without_setup_line_fails():
    with pytest.raises(UchargeError, match="0 library setup time lines"):
        sc.parse_checks(edited(SETUP_TIME + "\n", ""))


def test_no_path_fails():
    text = GOOD.split("UCHARGE_REPORT hold")[0]
    with pytest.raises(UchargeError, match="no hold section"):
        sc.parse_checks(text)
    with pytest.raises(UchargeError, match="found no hold path"):
        sc.parse_checks(text + "UCHARGE_REPORT hold\nNo paths found.\n")


def test_missing_record_fails():
    with pytest.raises(UchargeError, match="0 setup records"):
        sc.parse_checks(edited(SETUP_RECORD + "\n", ""))


@pytest.mark.parametrize("old, new", [
    (SETUP_TIME, SETUP_TIME.replace("-0.1000", "-0.1O00")),
    (SETUP_TIME, SETUP_TIME.replace("-0.1000", "-0.1000x")),
    ("   0.0017    0.0300", "   0.0017    0.03OO"),
])
def test_garbled_report_number_fails(old, new):
    with pytest.raises(UchargeError, match="not parsed|not known|outside the columns"):
        sc.parse_checks(edited(old, new))


@pytest.mark.parametrize("value", ["1.0e-1O", "nan", "inf", "0x10", ""])
def test_garbled_record_number_fails(value):
    with pytest.raises(UchargeError):
        sc.parse_checks(edited(SETUP_RECORD, SETUP_RECORD.replace("margin_s 1.0e-10", f"margin_s {value}")))


@pytest.mark.parametrize("line", [
    "some text OpenSTA never prints",
    "                       0.0100    2.0100   clock uncertainty",
])
def test_unknown_line_fails(line):
    with pytest.raises(UchargeError, match="not parsed|not known"):
        sc.parse_checks(edited(SETUP_TIME, line + "\n" + SETUP_TIME))


def test_text_before_first_section_fails():
    with pytest.raises(UchargeError, match="line 1: not parsed"):
        sc.parse_checks("OpenSTA 3.1.0\n" + GOOD)


@pytest.mark.parametrize("margin, ok", [("1.00049e-10", True), ("1.00051e-10", False),
                                        ("0.99951e-10", True), ("0.99949e-10", False)])
def test_report_and_record_rounding(margin, ok):
    text = edited(SETUP_RECORD, SETUP_RECORD.replace("margin_s 1.0e-10", f"margin_s {margin}"))
    if ok:
        assert sc.parse_checks(text)["setup"]["margin_s"] == float(margin)
    else:
        with pytest.raises(UchargeError, match="in the record"):
            sc.parse_checks(text)


def test_edge_disagreement_fails():
    with pytest.raises(UchargeError, match="D edge"):
        sc.parse_checks(edited(SETUP_RECORD, SETUP_RECORD.replace("d_edge fall", "d_edge rise")))


@pytest.mark.parametrize("old, new, message", [
    ("clk_edge rise d_edge fall", "clk_edge fall d_edge fall", "clock's fall"),
    ("clk_slew_s 8.0e-11", "clk_slew_s 0.0", "not positive"),
    ("role setup", "role hold", "not setup"),
    ("pin u2/D", "pin u1/D", "expected u2/D"),
])
def test_wrong_record_fails(old, new, message):
    with pytest.raises(UchargeError, match=message):
        sc.parse_checks(edited(SETUP_RECORD, SETUP_RECORD.replace(old, new)))


# ------------------------------------------------------------------------------------------------------------
# Tolerance and table choice
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("table_ps, sta_ps, differ", [
    (100.0, 100.109, False), (100.0, 100.111, True), (100.0, 99.891, False), (100.0, 99.889, True),
    (100.111, 100.0, True), (100.109, 100.0, False),
    (0.0, 0.0099, False), (0.0, 0.0101, True), (0.0, -0.0101, True),
    (-20.0, -20.0299, False), (-20.0, -20.0301, True),
])
def test_tolerance_limits(table_ps, sta_ps, differ):
    assert sc.differs(sta_ps * 1e-12, table_ps * 1e-12) is differ


def test_table_of_the_reported_edge():
    # made-up 2x2 tables in ns, rise and fall unequal so that the wrong one shows
    rise = {"index_1": [0.01, 0.5], "index_2": [0.01, 0.5], "values": [[0.10, 0.20], [0.30, 0.40]]}
    fall = {"index_1": [0.01, 0.5], "index_2": [0.01, 0.5], "values": [[0.50, 0.60], [0.70, 0.80]]}
    tables = {("setup_rising", "D", "CLK", "rise"): rise, ("setup_rising", "D", "CLK", "fall"): fall}
    record = {"check": "setup", "d_edge": "fall", "clk_slew_s": 0.01e-9, "d_slew_s": 0.01e-9}
    assert sc.table_at(tables, 1e-9, record) == pytest.approx(0.50e-9)
    assert sc.table_at(tables, 1e-9, {**record, "d_edge": "rise"}) == pytest.approx(0.10e-9)
    assert sc.table_at(tables, 1e-9, {**record, "clk_slew_s": 0.5e-9}) == pytest.approx(0.70e-9)
    with pytest.raises(UchargeError, match="hold_rising fall_constraint"):
        sc.table_at(tables, 1e-9, {**record, "check": "hold"})


@pytest.mark.parametrize("setup_differs, hold_differs, code", [
    (False, False, 0), (True, False, 1), (False, True, 1), (True, True, 1),
])
def test_exit_code(monkeypatch, capsys, setup_differs, hold_differs, code):
    def fake_compare(lib, tcl):
        return {check: {"d_edge": "rise", "clk_slew_s": 8e-11, "d_slew_s": 3e-11, "margin_s": 1e-10,
                        "table_s": 1e-10, "differs": flag}
                for check, flag in (("setup", setup_differs), ("hold", hold_differs))}
    monkeypatch.setattr(sc, "compare", fake_compare)
    assert sc.main(["--lib", "nokit.lib"]) == code
    out = capsys.readouterr().out
    assert "setup_opensta_ps = 100.0000" in out and "hold_table_ps = 100.0000" in out


# ------------------------------------------------------------------------------------------------------------
# OpenSTA runs that cannot give a check
# ------------------------------------------------------------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(UchargeError, match="not found"):
        sc.run_sta(tmp_path / "nokit.lib", TCL)
    assert sc.main(["--lib", str(tmp_path / "nokit.lib"), "--tcl", str(TCL)]) == 2


def test_garbled_library_fails(tmp_path):
    lib = tmp_path / "nokit.lib"
    lib.write_text('library ("nokit") {\n  time_unit : \n')
    with pytest.raises(UchargeError, match="sta exited|sta output"):
        sc.parse_checks(sc.run_sta(lib, TCL))

