# ------------------------------------------------------------------------------------------------------------
# test_nldm.py  NLDM lookup against its formulas and OpenSTA
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.kit import Kit, require_tool
from ucharge.nldm import find_axis_index, lookup1, lookup2


# ------------------------------------------------------------------------------------------------------------
# Lookup against the formulas
# ------------------------------------------------------------------------------------------------------------

# A table whose four corners all differ and whose surface is not bilinear, so that the interval chosen matters
I1 = [0.01, 0.1, 0.5, 1.5]          # index_1, e.g. input transition (ns)
I2 = [0.001, 0.01, 0.05]            # index_2, e.g. load (pF)
V  = [[0.020, 0.045, 0.160],
      [0.031, 0.058, 0.176],
      [0.075, 0.107, 0.233],
      [0.190, 0.231, 0.380]]


def bilinear(x, y, i, j):
    """The bilinear formula written out on the interval [I1[i], I1[i+1]] x [I2[j], I2[j+1]]."""
    x0, x1, y0, y1 = I1[i], I1[i + 1], I2[j], I2[j + 1]
    f00, f10, f01, f11 = V[i][j], V[i + 1][j], V[i][j + 1], V[i + 1][j + 1]
    return (f00 * (x1 - x) * (y1 - y) + f10 * (x - x0) * (y1 - y)
            + f01 * (x1 - x) * (y - y0) + f11 * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


def test_table_corners_all_differ():
    corners = [V[0][0], V[0][-1], V[-1][0], V[-1][-1]]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y, i, j", [
    (0.3, 0.03, 1, 1),        # off the grid in both axes, inside
    (0.05, 0.004, 0, 0),      # first interval of both
    (1.0, 0.04, 2, 1),        # last interval of both axes
    (1.0, 0.004, 2, 0),       # last interval of index_1, first of index_2
    (0.2, 0.02, 1, 1),        # inner interval of both
    (0.001, 0.0005, 0, 0),    # below both axes, extrapolated from the first intervals
    (2.5, 0.1, 2, 1),         # above both axes, extrapolated from the last intervals
    (0.001, 0.1, 0, 1),       # below index_1, above index_2
    (2.5, 0.0002, 2, 0),      # above index_1, below index_2
    (0.3, 0.2, 1, 1),         # inside on index_1, above index_2
    (3.0, 0.03, 2, 1),        # above index_1, inside index_2
])
def test_lookup2_against_bilinear_formula(x, y, i, j):
    assert lookup2(I1, I2, V, x, y) == pytest.approx(bilinear(x, y, i, j), rel=1e-12, abs=1e-15)


def test_lookup2_on_every_grid_point():
    for a, x in enumerate(I1):
        for b, y in enumerate(I2):
            assert lookup2(I1, I2, V, x, y) == pytest.approx(V[a][b], rel=1e-12)


def test_extrapolation_is_linear_on_the_outer_interval():
    # beyond the last point of index_1 on a value of index_2, the line through the last two points
    slope = (V[3][1] - V[2][1]) / (I1[3] - I1[2])
    assert lookup2(I1, I2, V, 2.0, I2[1]) == pytest.approx(V[3][1] + slope * 0.5, rel=1e-12)
    slope = (V[0][1] - V[0][0]) / (I2[1] - I2[0])
    assert lookup2(I1, I2, V, I1[0], 0.0) == pytest.approx(V[0][0] - slope * I2[0], rel=1e-12)


def test_lookup2_is_not_symmetric_in_its_axes():
    # Rows follow index_1. A swapped table (rows along index_2) gives the same value only at the swapped point.
    swapped = np.array(V).T
    assert lookup2(I2, I1, swapped, 0.03, 0.3) == pytest.approx(lookup2(I1, I2, V, 0.3, 0.03), rel=1e-12)
    assert abs(lookup2(I1, I2, V, 0.03, 0.3) - lookup2(I1, I2, V, 0.3, 0.03)) > 1e-3


@pytest.mark.parametrize("x, i", [(0.3, 1), (0.05, 0), (1.2, 2), (0.0, 0), (9.0, 2), (0.1, 1), (1.5, 2), (0.01, 0)])
def test_lookup1_against_linear_formula(x, i):
    index, values = I1, [0.5, 0.7, 1.6, 1.1]  # not monotonic, so the interval matters
    x0, x1 = index[i], index[i + 1]
    expected = (values[i] * (x1 - x) + values[i + 1] * (x - x0)) / (x1 - x0)
    assert lookup1(index, values, x) == pytest.approx(expected, rel=1e-12)


def test_find_axis_index_as_opensta():
    axis = np.array(I1)
    assert [find_axis_index(axis, x) for x in (-1.0, 0.01, 0.05, 0.1, 0.4999, 0.5, 1.0, 1.5, 7.0)] == \
        [0, 0, 0, 1, 1, 2, 2, 2, 2]
    assert find_axis_index(np.array([0.3]), 5.0) == 0


def test_one_point_axes_are_constant():
    assert lookup1([0.2], [0.7], 0.0) == 0.7
    assert lookup1([0.2], [0.7], 5.0) == 0.7
    assert lookup2([0.2], [0.01], [[0.7]], 3.0, 3.0) == 0.7
    # one point on index_1, linear along index_2 only for any x
    row = [0.3, 0.5, 1.1]
    for x in (0.0, 0.2, 9.0):
        assert lookup2([0.2], I2, [row], x, 0.03) == pytest.approx(0.5 + 0.6 * 0.5, rel=1e-12)
        assert lookup2([0.2], I2, row, x, 0.1) == pytest.approx(1.1 + 0.6 / 0.04 * 0.05, rel=1e-12)
    # one point on index_2, linear along index_1 only
    col = [[0.2], [0.4], [1.0], [1.5]]
    for y in (0.0, 0.01, 7.0):
        assert lookup2(I1, [0.01], col, 1.0, y) == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: lookup2(I1, I2, np.array(V)[:, :2], 0.1, 0.01),              # shape does not fit the indices
    lambda: lookup2(I1, I2, np.array(V).T, 0.1, 0.01),                   # rows along index_2
    lambda: lookup2([0.01, 0.5, 0.1, 1.5], I2, V, 0.1, 0.01),           # index not increasing
    lambda: lookup2(I1, [0.001, 0.001, 0.05], V, 0.1, 0.01),            # repeated index value
    lambda: lookup2(I1, I2, [[float("nan")] * 3] + V[1:], 0.1, 0.01),    # non-finite value
    lambda: lookup2(I1, I2, V, float("nan"), 0.01),                      # non-finite point
    lambda: lookup2(I1, I2, V, 0.1, "load"),                             # garbled point
    lambda: lookup1([], [], 0.1),                                        # empty table
    lambda: lookup1(I1, [1.0, 2.0], 0.1),                                # lengths differ
    lambda: lookup1(["a", "b"], [1.0, 2.0], 0.1),                        # garbled index
    lambda: lookup1(I1, [0.5, 0.7, 1.6, float("inf")], 0.1),             # non-finite value
])
def test_bad_tables_raise(call):
    with pytest.raises(UchargeError):
        call()


# ------------------------------------------------------------------------------------------------------------
# Against OpenSTA
# ------------------------------------------------------------------------------------------------------------

RISE = {"i1": [0.01, 0.3, 1.2], "i2": [0.002, 0.03, 0.15],
        "v": [[0.051, 0.214, 0.933], [0.098, 0.262, 0.991], [0.231, 0.416, 1.187]]}
FALL = {"i1": [0.01, 0.3, 1.2], "i2": [0.002, 0.03, 0.15],
        "v": [[0.043, 0.151, 0.612], [0.087, 0.196, 0.668], [0.209, 0.335, 0.822]]}
RISE_TR = {"i1": [0.01, 0.3, 1.2], "i2": [0.002, 0.03, 0.15],
           "v": [[0.021, 0.301, 1.402], [0.052, 0.318, 1.417], [0.121, 0.372, 1.478]]}


def _table(kind: str, t: dict) -> str:
    rows = ", ".join('"' + ", ".join(f"{v:.3f}" for v in row) + '"' for row in t["v"])
    return (f'        {kind} ("del_1_7_7") {{\n'
            f'          index_1 ("{", ".join(str(v) for v in t["i1"])}");\n'
            f'          index_2 ("{", ".join(str(v) for v in t["i2"])}");\n'
            f"          values ({rows});\n        }}\n")


def _buffer_cell() -> str:
    return ('  cell ("uc_buf") {\n    area : 3.75;\n'
            '    pg_pin ("VGND") {\n      pg_type : "primary_ground";\n      voltage_name : "VGND";\n    }\n'
            '    pg_pin ("VPWR") {\n      pg_type : "primary_power";\n      voltage_name : "VPWR";\n    }\n'
            '    pin ("A") {\n      direction : "input";\n      capacitance : 0.002;\n'
            '      related_power_pin : "VPWR";\n      related_ground_pin : "VGND";\n    }\n'
            '    pin ("X") {\n      direction : "output";\n      function : "A";\n'
            '      related_power_pin : "VPWR";\n      related_ground_pin : "VGND";\n'
            '      timing () {\n        related_pin : "A";\n        timing_sense : "positive_unate";\n'
            '        timing_type : "combinational";\n'
            + _table("cell_rise", RISE) + _table("cell_fall", FALL)
            + _table("rise_transition", RISE_TR) + _table("fall_transition", RISE_TR)
            + "      }\n    }\n  }\n")


# (input transition in ns, load in pF): inside off the grid, last interval of both, above and below both axes
STA_POINTS = [(0.17, 0.011), (0.9, 0.1), (1.7, 0.22), (0.004, 0.0005)]


def test_lookup2_agrees_with_opensta_report_dcalc(tmp_path):
    header = Kit().header("tt_025C_1v80")
    (tmp_path / "uc_nldm.lib").write_text('library ("uc_nldm") {\n' + header.text + _buffer_cell() + "}\n")
    (tmp_path / "top.v").write_text("module top (A, X);\n  input A;\n  output X;\n"
                                    "  uc_buf u1 (.A(A), .X(X));\nendmodule\n")
    lines = ["read_liberty uc_nldm.lib", "read_verilog top.v", "link_design top"]
    for slew, load in STA_POINTS:
        lines += [f"set_input_transition {slew} [get_ports A]", f"set_load {load} [get_ports X]",
                  f'puts "POINT {slew} {load}"', "report_dcalc -from u1/A -to u1/X -digits 6"]
    (tmp_path / "run.tcl").write_text("\n".join(lines) + "\n")
    proc = subprocess.run([require_tool("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert not re.search(r"\b(warning|error)\b", out, re.I), out

    chunks = out.split("POINT ")[1:]
    assert len(chunks) == len(STA_POINTS), out
    for (slew, load), chunk in zip(STA_POINTS, chunks):
        rise_part, fall_part = chunk.split("A v -> X v")
        rise_delay = float(re.search(r"^Delay = (\S+)", rise_part, re.M).group(1))
        rise_slew = float(re.search(r"^Slew = (\S+)", rise_part, re.M).group(1))
        fall_delay = float(re.search(r"^Delay = (\S+)", fall_part, re.M).group(1))
        assert rise_delay == pytest.approx(lookup2(RISE["i1"], RISE["i2"], RISE["v"], slew, load), abs=1e-4)
        assert fall_delay == pytest.approx(lookup2(FALL["i1"], FALL["i2"], FALL["v"], slew, load), abs=1e-4)
        assert rise_slew == pytest.approx(lookup2(RISE_TR["i1"], RISE_TR["i2"], RISE_TR["v"], slew, load),
                                          abs=1e-4)
        # a wrong interval or swapped axes would miss by far more than the tolerance
        assert abs(lookup2(RISE["i2"], RISE["i1"], np.array(RISE["v"]).T, slew, load) - rise_delay) > 1e-3 \
            or abs(slew - load) < 1e-9


def test_one_point_axis_agrees_with_opensta(tmp_path):
    # one point on input_net_transition, constant for every transition as in lookup1
    header = Kit().header("tt_025C_1v80")
    template = ('  lu_table_template ("uc_slew_1") {\n    variable_1 : "input_net_transition";\n'
                '    index_1 ("1");\n  }\n')
    tables = "".join(f'        {kind} ("uc_slew_1") {{\n          index_1 ("0.3");\n          values ("{v}");\n'
                     "        }\n" for kind, v in (("cell_rise", "0.123"), ("cell_fall", "0.234"),
                                                  ("rise_transition", "0.05"), ("fall_transition", "0.06")))
    cell = ('  cell ("uc_buf") {\n    area : 3.75;\n'
            '    pin ("A") {\n      direction : "input";\n      capacitance : 0.002;\n    }\n'
            '    pin ("X") {\n      direction : "output";\n      function : "A";\n'
            '      timing () {\n        related_pin : "A";\n        timing_sense : "positive_unate";\n'
            '        timing_type : "combinational";\n' + tables + "      }\n    }\n  }\n")
    (tmp_path / "uc_one.lib").write_text('library ("uc_one") {\n' + header.text + template + cell + "}\n")
    (tmp_path / "top.v").write_text("module top (A, X);\n  input A;\n  output X;\n"
                                    "  uc_buf u1 (.A(A), .X(X));\nendmodule\n")
    slews = (0.05, 0.3, 1.7, 2.4)
    lines = ["read_liberty uc_one.lib", "read_verilog top.v", "link_design top", "set_load 0.01 [get_ports X]"]
    for slew in slews:
        lines += [f"set_input_transition {slew} [get_ports A]", "report_dcalc -from u1/A -to u1/X -digits 6"]
    (tmp_path / "run.tcl").write_text("\n".join(lines) + "\n")
    proc = subprocess.run([require_tool("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert not re.search(r"\b(warning|error)\b", out, re.I), out
    delays = [float(v) for v in re.findall(r"^Delay = (\S+)", out, re.M)]
    assert len(delays) == 2 * len(slews), out
    for k, slew in enumerate(slews):
        assert delays[2 * k] == pytest.approx(lookup1([0.3], [0.123], slew), abs=1e-6)
        assert delays[2 * k + 1] == pytest.approx(lookup1([0.3], [0.234], slew), abs=1e-6)
