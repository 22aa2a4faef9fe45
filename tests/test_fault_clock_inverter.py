# ------------------------------------------------------------------------------------------------------------
# test_fault_clock_inverter.py  Netlist edit and arc swap of the clock-inverter fault
# ------------------------------------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from ucharge import UchargeError

# the fault's build step, loaded from its file
STEP = Path(__file__).parent / "faults" / "clock_inverter_length.py"
_spec = importlib.util.spec_from_file_location("clock_inverter_length", STEP)
fault = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fault)

# made-up subcircuit: the kit's two clock-inverter lines among look-alikes that must stay as they are
X22 = "X22 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u"
X24 = "X24 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u"
OTHERS = [
    ".subckt made_up CLK D VGND VNB VPB VPWR Q",
    "X21 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
    "X220 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
    "X25 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u",
    "* X24 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u",
    ".ends",
]


def netlist(*extra: str) -> str:
    return "\n".join(OTHERS[:2] + list(extra) + OTHERS[2:]) + "\n"


# ------------------------------------------------------------------------------------------------------------
# Netlist edit
# ------------------------------------------------------------------------------------------------------------


def test_doubles_x22_and_x24_only():
    before = netlist(X22, X24).splitlines()
    after = fault.double_inverter_length(netlist(X22, X24)).splitlines()
    assert len(after) == len(before)
    changed = [(b, a) for b, a in zip(before, after) if b != a]
    assert changed == [(X22, X22.replace("l=150000u", "l=300000u")), (X24, X24.replace("l=150000u", "l=300000u"))]


@pytest.mark.parametrize("lines", [[X24], [X22], []])
def test_missing_inverter_line_fails(lines):
    with pytest.raises(UchargeError, match="clock inverter"):
        fault.double_inverter_length(netlist(*lines))


def test_twice_named_inverter_line_fails():
    with pytest.raises(UchargeError, match="X22"):
        fault.double_inverter_length(netlist(X22, X22, X24))


@pytest.mark.parametrize("line", [X22.replace("l=150000u", "l=300000u"), X22.replace("w=420000u", "w=840000u"),
                                  X22.replace("CLK", "D")])
def test_altered_inverter_line_fails(line):
    with pytest.raises(UchargeError, match="X22"):
        fault.double_inverter_length(netlist(line, X24))


def test_fault_netlist_header(tmp_path):
    staged = tmp_path / "cell.spice"
    staged.write_text(netlist(X22, X24))
    out = fault.write_fault_netlist(staged, tmp_path / "fault" / "cell.spice")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* deliberate test bug")
    assert lines[1:] == fault.double_inverter_length(staged.read_text()).splitlines()


# ------------------------------------------------------------------------------------------------------------
# Arc swap in a result
# ------------------------------------------------------------------------------------------------------------


def arc(rel, edge, state, value):
    return {"output": "Q", "related_pin": rel, "edge": edge, "state": state, "delay_s": [[value]]}


def result():
    return {"cell": "made_up", "leakage": [1.0], "hidden_groups": [{"pin": "CLK"}],
            "arcs": [arc("CLK", "rise", "s1", 1.0), arc("RESET_B", "fall", "s2", 2.0), arc("CLK", "fall", "s3", 3.0)]}


def test_replace_arcs_swaps_named_arcs_and_keeps_the_rest():
    r = result()
    out = fault.replace_arcs(r, [arc("CLK", "fall", "s3", 30.0), arc("CLK", "rise", "s1", 10.0)])
    assert [a["delay_s"][0][0] for a in out["arcs"]] == [10.0, 2.0, 30.0]
    assert {k: v for k, v in out.items() if k != "arcs"} == {k: v for k, v in r.items() if k != "arcs"}
    assert [a["delay_s"][0][0] for a in r["arcs"]] == [1.0, 2.0, 3.0]


def test_replace_arcs_unknown_arc_fails():
    with pytest.raises(UchargeError, match="no arc"):
        fault.replace_arcs(result(), [arc("CLK", "rise", "other", 10.0)])


def test_replace_arcs_other_fields_fail():
    new = arc("CLK", "rise", "s1", 10.0)
    new["energy_j"] = [[0.0]]
    with pytest.raises(UchargeError, match="energy_j"):
        fault.replace_arcs(result(), [new])
