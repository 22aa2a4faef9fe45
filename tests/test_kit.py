# ------------------------------------------------------------------------------------------------------------
# test_kit.py  Kit files, shipped Liberty header and OpenSTA read-back
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ucharge import UchargeError
from ucharge import kit as kitmod
from ucharge.kit import CORNERS, Header, Kit, cut_group, parse_unit, read_header_file, require_tool

CORNER = "tt_025C_1v80"
SIX    = ("dfxtp_1", "dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1", "dlclkp_2")


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit()


@pytest.fixture(scope="module")
def shipped_header_text(kit) -> str:
    """The shipped Liberty text up to its first cell group, closed with a brace (a header-only library)."""
    text = kit.liberty_path(CORNER).read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    return text[: m.start()] + "}\n"


def run_sta(folder: Path, script: str) -> str:
    """OpenSTA on a Tcl script in folder, which must end with status 0 and print no warning or error."""
    tcl = folder / "run.tcl"
    tcl.write_text(script)
    proc = subprocess.run([require_tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert not re.search(r"\b(warning|error)\b", out, re.I), out
    return out


# ------------------------------------------------------------------------------------------------------------
# Liberty statements, read without liberty-parser
# ------------------------------------------------------------------------------------------------------------


def _tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return re.findall(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+', text)


def _norm(token: str):
    """A quoted or bare value: numbers (or comma lists of numbers) as float tuples, anything else as text."""
    raw = token[1:-1] if token.startswith('"') else token
    try:
        return tuple(float(p) for p in raw.split(","))
    except ValueError:
        return raw.strip()


# Written independently of liberty-parser, so that the round trip of Header.text is checked against the file.
def statements(text: str) -> Counter:
    """Every simple attribute, complex attribute and group of a Liberty text, with the path of groups above it."""
    toks = _tokens(text)
    out: Counter = Counter()
    pos = 0

    def block(path: tuple) -> None:
        nonlocal pos
        while pos < len(toks):
            if toks[pos] == "}":
                pos += 1
                return
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                value = []
                while toks[pos] != ";":
                    value.append(toks[pos])
                    pos += 1
                pos += 1
                out[(path, "attr", name, _norm(" ".join(value)))] += 1
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_norm(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    key = (path, "group", name, tuple(args))
                    out[key] += 1
                    block(path + ((name, tuple(args)),))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    out[(path, "complex", name, tuple(args))] += 1
            else:
                raise AssertionError(f"unexpected token {toks[pos]!r} after {name!r}")

    block(())
    return out


# ------------------------------------------------------------------------------------------------------------
# Libraries written from the header
# ------------------------------------------------------------------------------------------------------------


def library_of(header: Header, cells: str = "", name: str = "uc_test") -> str:
    return f'library ("{name}") {{\n' + header.text + cells + "}\n"


SMALL_CELL = """  cell ("uc_inv") {
    area : 3.75;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.001, 0.05, 0.2");
          values ("0.03, 0.25, 0.90", "0.08, 0.31, 0.97", "0.15, 0.40, 1.10");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.001, 0.05, 0.2");
          values ("0.02, 0.40, 1.50", "0.06, 0.42, 1.52", "0.12, 0.47, 1.55");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.001, 0.05, 0.2");
          values ("0.02, 0.15, 0.55", "0.06, 0.20, 0.61", "0.12, 0.28, 0.70");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.001, 0.05, 0.2");
          values ("0.02, 0.25, 0.95", "0.05, 0.27, 0.97", "0.10, 0.31, 1.00");
        }
      }
    }
  }
"""


# ------------------------------------------------------------------------------------------------------------
# Kit paths
# ------------------------------------------------------------------------------------------------------------


def test_kit_paths_from_pdk_root(kit):
    assert kit.pdk_root == Path(os.environ["PDK_ROOT"])
    assert kit.models_lib == kit.pdk_root / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.spice_netlist.name == "sky130_fd_sc_hd.spice" and kit.spice_netlist.is_file()
    assert kit.lef.name == "sky130_fd_sc_hd.lef" and kit.lef.is_file()
    assert kit.liberty_path(CORNER).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_missing_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UchargeError, match=r"\$PDK_ROOT"):
        Kit()


def test_pdk_root_folder_missing_raises(tmp_path):
    with pytest.raises(UchargeError, match="not found"):
        Kit(pdk_root=str(tmp_path / "absent"))


def test_unknown_pdk_raises_and_names_it(kit):
    with pytest.raises(UchargeError, match="nokit") as err:
        Kit(pdk_root=str(kit.pdk_root), pdk="nokit")
    assert "sky130A" in str(err.value)  # the kits found on disk are listed


def test_unknown_library_raises(kit):
    with pytest.raises(UchargeError, match="nokit"):
        Kit(pdk_root=str(kit.pdk_root), library="nokit")


def _fake_kit(root: Path, models=True, netlist=True, lef=True) -> Path:
    lib = root / "sky130A/libs.ref/sky130_fd_sc_hd"
    (lib / "spice").mkdir(parents=True)
    (lib / "lef").mkdir()
    (root / "sky130A/libs.tech/combined").mkdir(parents=True)
    if models:
        (root / "sky130A/libs.tech/combined/sky130.lib.spice").write_text("* models\n")
    if netlist:
        (lib / "spice/sky130_fd_sc_hd.spice").write_text(".subckt sky130_fd_sc_hd__x_1 A Y VGND VPWR\n"
                                                          "M1 Y A VGND VGND n w=1 l=1\n")
    if lef:
        (lib / "lef/sky130_fd_sc_hd.lef").write_text("MACRO sky130_fd_sc_hd__x_1\n  CLASS CORE ;\n"
                                                     "END sky130_fd_sc_hd__x_1\n")
    return root


@pytest.mark.parametrize("missing, name", [("models", "sky130.lib.spice"), ("netlist", "sky130_fd_sc_hd.spice"),
                                           ("lef", "sky130_fd_sc_hd.lef")])
def test_missing_kit_file_raises(tmp_path, missing, name):
    root = _fake_kit(tmp_path, **{missing: False})
    with pytest.raises(UchargeError, match=re.escape(name)):
        Kit(pdk_root=str(root))


def test_fake_kit_subckt_without_ends_and_lef_without_size_raise(tmp_path):
    k = Kit(pdk_root=str(_fake_kit(tmp_path)))
    with pytest.raises(UchargeError, match=r"no \.ends"):
        k.subckt("x_1")
    with pytest.raises(UchargeError, match="SIZE"):
        k.area("x_1")
    with pytest.raises(UchargeError, match="Liberty file of corner"):
        k.liberty_path(CORNER)


def test_corners_and_unknown_corner(kit):
    assert CORNERS[CORNER] == dict(process="tt", vdd=1.8, temp=25.0)
    with pytest.raises(UchargeError, match="nokit_corner"):
        kit.liberty_path("nokit_corner")
    # the kit ships ss_100C_1v60 but this release does not characterise it
    with pytest.raises(UchargeError, match="unknown corner"):
        kit.liberty_path("ss_100C_1v60")


def test_cell_name(kit):
    assert kit.cell_name("dfxtp_1") == "sky130_fd_sc_hd__dfxtp_1"
    assert kit.cell_name("sky130_fd_sc_hd__dfxtp_1") == "sky130_fd_sc_hd__dfxtp_1"
    for bad in ("", "dfxtp 1", "dfxtp_1;rm"):
        with pytest.raises(UchargeError):
            kit.cell_name(bad)


def test_require_tool():
    assert Path(require_tool("ngspice")).name == "ngspice"
    with pytest.raises(UchargeError, match="nokit_tool"):
        require_tool("nokit_tool")


# ------------------------------------------------------------------------------------------------------------
# Netlist and LEF
# ------------------------------------------------------------------------------------------------------------


def test_subckt_and_ports(kit):
    text = kit.subckt("dfxtp_1")
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q"
    assert lines[-1].lower().startswith(".ends")
    assert sum(1 for line in lines if line.startswith("X")) > 10
    assert ".subckt" not in "\n".join(lines[1:])
    assert kit.subckt_ports("dfxtp_1") == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit.subckt_ports("dlclkp_2") == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    assert kit.subckt_ports("dfrtp_4") == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_subckt_ports_with_continuation_line(kit):
    # this kit cell's .subckt line continues on a '+' line holding the port X
    assert kit.subckt_ports("lpflow_isobufsrckapwr_16") == ["A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_subckt_of_prefix_name_is_not_confused(kit):
    # dfxtp_1 must not match dfxtp_1x or a longer name; sky130_fd_sc_hd__inv_1 vs inv_16
    assert kit.subckt("inv_1").split("\n")[0].split()[1] == "sky130_fd_sc_hd__inv_1"
    assert kit.subckt("inv_16").split("\n")[0].split()[1] == "sky130_fd_sc_hd__inv_16"


def test_missing_cell_raises(kit):
    with pytest.raises(UchargeError, match="nocell_1"):
        kit.subckt("nocell_1")
    with pytest.raises(UchargeError, match="nocell_1"):
        kit.area("nocell_1")
    with pytest.raises(UchargeError, match="nocell_1"):
        kit.shipped_cell(CORNER, "nocell_1")


def test_area_from_lef(kit):
    lef = kit.lef.read_text().split("\n")
    start = lef.index("MACRO sky130_fd_sc_hd__dfxtp_1")
    size = next(line for line in lef[start:] if line.strip().startswith("SIZE"))
    assert size.split() == ["SIZE", "7.360", "BY", "2.720", ";"]
    assert kit.area("dfxtp_1") == pytest.approx(7.36 * 2.72, rel=1e-12)
    for cell in SIX:  # the shipped Liberty's area, a second source
        assert kit.area(cell) == pytest.approx(kit.shipped_cell(CORNER, cell)["attributes"]["area"], rel=1e-9)


# ------------------------------------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------------------------------------


@pytest.mark.parametrize("text, quantity, si", [
    ("1ns", "time", 1e-9), ("1ps", "time", 1e-12), ("1V", "voltage", 1.0), ("1mV", "voltage", 1e-3),
    ("1mA", "current", 1e-3), ("1uA", "current", 1e-6), ("1nW", "leakage_power", 1e-9),
    ("1kohm", "pulling_resistance", 1e3), ("pf", "capacitance", 1e-12), ("ff", "capacitance", 1e-15),
    ("10ps", "time", 1e-11), ("1MW", "leakage_power", 1e6),
])
def test_parse_unit(text, quantity, si):
    assert parse_unit(text, quantity) == pytest.approx(si, rel=1e-12)


@pytest.mark.parametrize("text, quantity", [("1xs", "time"), ("1ns", "voltage"), ("", "time"), ("ns1", "time"),
                                            ("1 n s", "time"), ("1qf", "capacitance"),
                                            ("0ns", "time"), ("1nohms", "time")])
def test_parse_unit_garbled_raises(text, quantity):
    with pytest.raises(UchargeError):
        parse_unit(text, quantity, "x.lib")


# ------------------------------------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------------------------------------


def test_header_fields(kit):
    h = kit.header(CORNER)
    assert h.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert (h.vdd, h.temp) == (1.8, 25.0)
    assert (h.time_unit, h.voltage_unit, h.current_unit) == ("1ns", "1V", "1mA")
    assert (h.leakage_power_unit, h.pulling_resistance_unit, h.cap_unit) == ("1nW", "1kohm", (1.0, "pf"))
    assert h.thresholds == {
        "input_threshold_pct_fall": 50.0, "input_threshold_pct_rise": 50.0,
        "output_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
        "slew_lower_threshold_pct_fall": 20.0, "slew_lower_threshold_pct_rise": 20.0,
        "slew_upper_threshold_pct_fall": 80.0, "slew_upper_threshold_pct_rise": 80.0}
    assert h.slew_derate == 1.0
    assert h.energy_scale == pytest.approx(1e-12, rel=1e-12)  # V^2 x pF = pJ
    assert h.scale("time") == pytest.approx(1e-9) and h.scale("leakage_power") == pytest.approx(1e-9)
    dw = h.driver_waveform
    assert dw["template"] == "driver_waveform_template" and dw["name"] == "ramp"
    assert dw["values"].shape == (8, 3)
    np.testing.assert_array_equal(dw["index_2"], [0.0, 0.5, 1.0])
    assert dw["index_1"][0] == 0.01 and dw["index_1"][-1] == 1.5
    assert dw["values"][7, 2] == 2.5 and dw["values"][0, 1] == 0.0083333333
    assert set(h.templates) == {"power_inputs_1", "power_outputs_1", "constraint_3_0_1", "del_1_7_7",
                                "driver_waveform_template", "vio_3_3_1"}
    assert h.templates["del_1_7_7"]["variables"] == ["input_net_transition", "total_output_net_capacitance"]
    assert h.templates["power_inputs_1"]["kind"] == "power_lut_template"
    assert len(h.templates["vio_3_3_1"]["indices"]) == 2


def test_header_text_is_the_library_body(kit):
    text = kit.header(CORNER).text
    first = text.lstrip().split("\n")[0]
    assert not first.startswith("library")
    assert text.count("{") == text.count("}")  # no closing brace of the library left over
    assert not re.search(r"^\s*cell\s*\(", text, re.M)
    for needed in ("voltage_map", "operating_conditions", "normalized_driver_waveform", "define (",
                   "slew_derate_from_library", "default_max_transition", "nom_voltage"):
        assert needed in text


def test_header_text_round_trip_keeps_every_value(kit, shipped_header_text):
    h = kit.header(CORNER)
    written = library_of(h, name=h.library_name)
    shipped = statements(shipped_header_text)
    again = statements(written)
    assert again == shipped
    assert sum(shipped.values()) > 120  # 135 statements in the tt_025C_1v80 header
    # the same text read by liberty-parser and written again does not change
    assert "\n".join(str(parse_liberty(written)).split("\n")[1:-1]) + "\n" == h.text


def test_opensta_reads_header_and_a_small_cell_without_warning(kit, tmp_path):
    h = kit.header(CORNER)
    (tmp_path / "uc_test.lib").write_text(library_of(h, SMALL_CELL))
    out = run_sta(tmp_path, "read_liberty uc_test.lib\nreport_lib_cell uc_test/uc_inv\n"
                            "puts \"cells [llength [get_lib_cells uc_test/*]]\"\n")
    assert "cells 1" in out and "uc_inv" in out


def test_header_is_cached_per_file(kit, shipped_header_text, tmp_path):
    assert kit.header(CORNER) is kit.header(CORNER)
    path = tmp_path / "h.lib"
    path.write_text(shipped_header_text)
    first = read_header_file(path, CORNER)
    assert read_header_file(str(path), CORNER) is first
    path.write_text(shipped_header_text.replace("nom_temperature : 25.000000000;", "nom_temperature : 25.0;"))
    os.utime(path, ns=(1, 1))
    second = read_header_file(path, CORNER)
    assert second is not first and second.temp == 25.0


def test_header_reads_the_cut_only(kit, shipped_header_text, tmp_path):
    # a garbled cell after the header does not matter: the header is cut at the first cell group
    path = tmp_path / "cut.lib"
    path.write_text(shipped_header_text[:-2] + '  cell ("x") { this is not liberty ;;; \n')
    assert read_header_file(path, CORNER).vdd == 1.8


def _drop_attribute(text: str, name: str) -> str:
    out, n = re.subn(r"^[ \t]*" + re.escape(name) + r"[ \t]*(:[^;]*;|\([^;]*\);)[ \t]*\n", "", text, flags=re.M)
    assert n >= 1, name
    return out


def _drop_groups(text: str, kind: str) -> str:
    while re.search(r"^[ \t]*" + re.escape(kind) + r"[ \t]*\(", text, re.M):
        name = re.search(r"^[ \t]*" + re.escape(kind) + r'[ \t]*\(\s*"?([^")]*)"?\s*\)', text, re.M).group(1)
        text = text.replace(cut_group(text, kind, name, "test"), "", 1)
    return text


REQUIRED_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                       "capacitive_load_unit", "nom_voltage", "nom_temperature", "nom_process",
                       "slew_derate_from_library", "default_operating_conditions") + kitmod.THRESHOLD_NAMES


@pytest.mark.parametrize("name", REQUIRED_ATTRIBUTES)
def test_missing_header_attribute_raises_naming_it(shipped_header_text, tmp_path, name):
    path = tmp_path / f"no_{name}.lib"
    path.write_text(_drop_attribute(shipped_header_text, name))
    with pytest.raises(UchargeError, match=re.escape(name)) as err:
        read_header_file(path, CORNER)
    assert str(path.resolve()) in str(err.value)


@pytest.mark.parametrize("kind", ["normalized_driver_waveform", "operating_conditions", "lu_table_template",
                                  "power_lut_template"])
def test_missing_header_group_raises_naming_it(shipped_header_text, tmp_path, kind):
    path = tmp_path / f"no_{kind}.lib"
    path.write_text(_drop_groups(shipped_header_text, kind))
    with pytest.raises(UchargeError, match=re.escape(kind)) as err:
        read_header_file(path, CORNER)
    assert str(path.resolve()) in str(err.value)


@pytest.mark.parametrize("content", [
    "",
    "this is not a liberty file\n",
    "\x00\x01\x02 binary",
    "library (x) {\n  time_unit : \"1ns\";\n",  # cut short
])
def test_garbled_file_raises_naming_it(tmp_path, content):
    path = tmp_path / "garbled.lib"
    path.write_text(content)
    with pytest.raises(UchargeError) as err:
        read_header_file(path, CORNER)
    assert "garbled.lib" in str(err.value)


def test_header_cut_in_the_middle_raises(shipped_header_text, tmp_path):
    path = tmp_path / "half.lib"
    path.write_text(shipped_header_text[: len(shipped_header_text) // 2])
    with pytest.raises(UchargeError, match="half.lib"):
        read_header_file(path, CORNER)


def test_missing_file_raises(tmp_path):
    with pytest.raises(UchargeError, match="absent.lib"):
        read_header_file(tmp_path / "absent.lib", CORNER)


def test_unknown_corner_in_header_read_raises(kit):
    with pytest.raises(UchargeError, match="nokit_corner"):
        read_header_file(kit.liberty_path(CORNER), "nokit_corner")


def _edit(text: str, old: str, new: str) -> str:
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, match", [
    ("nom_voltage : 1.8000000000;", 'nom_voltage : "high";', "nom_voltage"),
    ('time_unit : "1ns";', 'time_unit : "1xs";', "time"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit("pf");', "capacitive_load_unit"),
    ("slew_upper_threshold_pct_rise :  80.00000000;", "slew_upper_threshold_pct_rise : 100.001;", "percentage"),
    ("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : -0.001;", "percentage"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.001;", "slew_derate"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.0;", "slew_derate"),
    ("voltage : 1.8000000000;", "voltage : 1.7000000000;", "operating_conditions"),
    ('"0.0000000000, 1.2500000000, 2.5000000000");', '"0.0000000000, 1.2500000000");', "values"),
    ('lu_table_template ("vio_3_3_1")', 'lu_table_template ("del_1_7_7")', "defined twice"),
    ('variable_1 : "input_transition_time";', 'variable_7 : "input_transition_time";', "variable_1"),
])
def test_wrong_header_value_raises(shipped_header_text, tmp_path, old, new, match):
    path = tmp_path / "wrong.lib"
    path.write_text(_edit(shipped_header_text, old, new))
    with pytest.raises(UchargeError, match=match):
        read_header_file(path, CORNER)


def test_limits_themselves_pass(shipped_header_text, tmp_path):
    # just inside: a threshold of exactly 100 and 0 and a slew derate of exactly 1 are read
    text = _edit(shipped_header_text, "slew_upper_threshold_pct_rise :  80.00000000;",
                 "slew_upper_threshold_pct_rise : 100.0;")
    text = _edit(text, "input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 0.0;")
    path = tmp_path / "edge.lib"
    path.write_text(text)
    h = read_header_file(path, CORNER)
    assert h.thresholds["slew_upper_threshold_pct_rise"] == 100.0
    assert h.thresholds["input_threshold_pct_rise"] == 0.0 and h.slew_derate == 1.0


def test_header_of_another_corner_raises(shipped_header_text, tmp_path):
    text = shipped_header_text.replace("1.8000000000", "1.6000000000")
    path = tmp_path / "other.lib"
    path.write_text(text)
    with pytest.raises(UchargeError, match="expected corner tt_025C_1v80"):
        read_header_file(path, CORNER)


# ------------------------------------------------------------------------------------------------------------
# Shipped cell groups
# ------------------------------------------------------------------------------------------------------------


def test_shipped_cell_dfxtp_1(kit):
    cell = kit.shipped_cell(CORNER, "dfxtp_1")
    assert cell["group"] == "cell" and cell["args"] == ["sky130_fd_sc_hd__dfxtp_1"]
    pins = {g["args"][0]: g for g in kitmod.find_groups(cell, "pin")}
    assert set(pins) == {"CLK", "D", "Q"}
    assert len(kitmod.find_groups(cell, "leakage_power")) == 8
    clk_power = kitmod.find_groups(pins["CLK"], "internal_power")[0]
    rise = kitmod.find_groups(clk_power, "rise_power")[0]["attributes"]
    np.testing.assert_array_equal(rise["index_1"], [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
    assert rise["values"][0] == 0.0178184 and rise["values"][-1] == 0.0181899
    q_timing = [t for t in kitmod.find_groups(pins["Q"], "timing")
                if t["attributes"].get("timing_type") == "rising_edge"]
    cell_rise = kitmod.find_groups(q_timing[0], "cell_rise")[0]["attributes"]
    assert cell_rise["values"].shape == (cell_rise["index_1"].size, cell_rise["index_2"].size)


def test_shipped_cell_values_equal_the_file_text(kit):
    # the first values(...) of dlclkp_2, read from the file text directly, equals the parsed table row
    text = kit.liberty_path(CORNER).read_text()
    start = text.index('cell ("sky130_fd_sc_hd__dlclkp_2")')
    first_values = re.search(r'values\("([^"]*)"', text[start:]).group(1)
    expected = [float(v) for v in first_values.split(",")]
    cell = kit.shipped_cell(CORNER, "dlclkp_2")

    def first_table(group):
        if "values" in group["attributes"]:
            return group["attributes"]["values"]
        for g in group["groups"]:
            found = first_table(g)
            if found is not None:
                return found
        return None

    table = first_table(cell)
    row = table if table.ndim == 1 else table[0]
    np.testing.assert_array_equal(row, expected)


def test_shipped_cell_last_in_file(kit):
    text = kit.liberty_path(CORNER).read_text()
    last = re.findall(r'^\s*cell \("sky130_fd_sc_hd__(\w+)"\)', text, re.M)[-1]
    cell = kit.shipped_cell(CORNER, last)
    assert cell["args"] == [f"sky130_fd_sc_hd__{last}"]


def test_cut_group_skips_braces_in_strings_and_comments():
    text = 'a : 1;\ncell ("x") {\n  s : "}{";\n  /* } */\n  pin (A) { direction : input; }\n}\ncell (y) { }\n'
    got = cut_group(text, "cell", "x", "t.lib")
    assert got.startswith('cell ("x") {') and got.endswith("}") and "pin (A)" in got and "cell (y)" not in got
    assert cut_group(text, "cell", "y", "t.lib") == "cell (y) { }"
    with pytest.raises(UchargeError, match="not closed"):
        cut_group('cell ("x") {\n pin (A) {\n', "cell", "x", "t.lib")
    with pytest.raises(UchargeError, match="no cell group named 'z'"):
        cut_group(text, "cell", "z", "t.lib")


def test_group_to_dict_keeps_repeated_attributes():
    lib = parse_liberty('library (x) { g (a) { k : 1; k : 2; values ("1, 2", "3, 4"); } }')
    tree = kitmod.group_to_dict(lib)
    g = kitmod.find_groups(tree, "g", "a")[0]
    assert g["attributes"]["k"] == [1.0, 2.0]
    np.testing.assert_array_equal(g["attributes"]["values"], [[1, 2], [3, 4]])
    assert not math.isnan(g["attributes"]["values"].sum())


def test_garbled_table_raises():
    lib = parse_liberty('library (x) { g (a) { values ("1, two"); } }')
    with pytest.raises(UchargeError, match="numbers"):
        kitmod.group_to_dict(lib)
    lib = parse_liberty('library (x) { g (a) { values ("1, 2", "3"); } }')
    with pytest.raises(UchargeError, match="differ in length"):
        kitmod.group_to_dict(lib)
