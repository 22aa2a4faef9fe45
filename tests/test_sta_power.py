# ------------------------------------------------------------------------------------------------------------
# test_sta_power.py  OpenSTA report_power against the sum of table energies
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ucharge.kit import Kit, find_groups, group_to_dict, require_tool

# A library of the kit header and the made-up flip-flop uc_dff.cell is built in tmp_path. OpenSTA reads it with a
# one-flop design, and its report_power of each case must equal the figure computed from the tables within 1 %.
CASES_DIR = Path(__file__).parent / "cases" / "sta_power"

# period (ns), CLK transition (ns), D rise / fall transition (ns), Q load (pF), D density (per ns)
CASES = [
    (10.0, 0.1, 0.05, 0.4, 0.05, 0.04),     # off the grid, inside every table
    (20.0, 0.9, 1.0, 0.02, 0.15, 0.02),     # last intervals of slew and load
    (5.0, 0.01, 0.2, 1.5, 0.001, 0.1),      # on grid points, Q density under 1 / period
    (10.0, 0.3, 0.3, 0.3, 0.1, 0.15),       # D density above 1 / period: Q toggles at 1 / period
]


# ------------------------------------------------------------------------------------------------------------
# Figures from the tables
# ------------------------------------------------------------------------------------------------------------

def lin(x: float, xs, ys) -> float:
    """Linear interpolation written out on the interval of ``xs`` that holds ``x`` (inside the table only)."""
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise AssertionError(f"{x} outside {list(xs)}")


def bilin(x: float, y: float, xs, ys, table) -> float:
    """Interpolate each row along index_2 at y, then the column along index_1 at x."""
    return lin(x, xs, [lin(y, ys, row) for row in table])


@pytest.fixture(scope="module")
def cell() -> dict:
    text = (CASES_DIR / "uc_dff.cell").read_text()
    lib = group_to_dict(parse_liberty('library ("uc_power") {\n' + text + "}\n"))
    return find_groups(lib, "cell", "uc_dff")[0]


def power_tables(cell: dict, pin: str) -> dict:
    group = find_groups(find_groups(cell, "pin", pin)[0], "internal_power")[0]
    out = {}
    for edge in ("rise_power", "fall_power"):
        attrs = find_groups(group, edge)[0]["attributes"]
        out[edge] = attrs
    return out


def expected(cell: dict, header, case) -> dict:
    period, clk_slew, d_rise, d_fall, load, density = case
    e = header.energy_scale               # J per table energy unit (pJ)
    t = header.scale("time")              # s per time unit (ns)
    clk = power_tables(cell, "CLK")
    d = power_tables(cell, "D")
    q = power_tables(cell, "Q")
    # OpenSTA 3.1.0 counts each transition of a pin at the mean of rise_power and fall_power, with rise_power taken
    # at the pin's rising slew and fall_power at its falling slew.
    e_clk = (lin(clk_slew, clk["rise_power"]["index_1"], clk["rise_power"]["values"])
             + lin(clk_slew, clk["fall_power"]["index_1"], clk["fall_power"]["values"])) / 2
    e_d = (lin(d_rise, d["rise_power"]["index_1"], d["rise_power"]["values"])
           + lin(d_fall, d["fall_power"]["index_1"], d["fall_power"]["values"])) / 2
    e_q_rise = bilin(clk_slew, load, q["rise_power"]["index_1"], q["rise_power"]["index_2"], q["rise_power"]["values"])
    e_q_fall = bilin(clk_slew, load, q["fall_power"]["index_1"], q["fall_power"]["index_2"], q["fall_power"]["values"])
    e_q = (e_q_rise + e_q_fall) / 2

    # A clock pin toggles 2 / period. Q takes D's density, at most 1 / period, and its internal_power (related_pin
    # CLK) is looked up at CLK's transition and Q's load and counted at Q's density.
    q_density = min(density, 1.0 / period)
    internal = (e_clk * 2.0 / period + e_d * density + e_q * q_density) * e / t
    # readings ruled out, rise_power alone per transition and both edges' energies per transition
    rise_only = (lin(clk_slew, clk["rise_power"]["index_1"], clk["rise_power"]["values"]) * 2.0 / period
                 + lin(d_rise, d["rise_power"]["index_1"], d["rise_power"]["values"]) * density
                 + e_q_rise * q_density) * e / t
    cap = load * header.scale("capacitance")
    leakage = cell["attributes"]["cell_leakage_power"] * header.scale("leakage_power")
    return {
        "internal": internal,
        "switching": 0.5 * cap * header.vdd ** 2 * q_density / t,
        "leakage": leakage,
        "rise_only": rise_only,
        "both_edges": 2.0 * internal,
    }


# ------------------------------------------------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------------------------------------------------

def run_power(tmp_path: Path, header) -> list[dict]:
    cell_text = (CASES_DIR / "uc_dff.cell").read_text()
    (tmp_path / "uc_power.lib").write_text('library ("uc_power") {\n' + header.text + cell_text + "}\n")
    (tmp_path / "top.v").write_text((CASES_DIR / "top.v").read_text())
    calls = "\n".join("uc_power_case " + " ".join(str(v) for v in case) for case in CASES)
    (tmp_path / "power.tcl").write_text((CASES_DIR / "power.tcl").read_text().replace("@CASES@", calls))
    proc = subprocess.run([require_tool("sta"), "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert not re.search(r"\b(warning|error)\b", out, re.I), out
    results = []
    for chunk in out.split("CASE ")[1:]:
        m = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1\s*$", chunk, re.M)
        assert m, chunk
        internal, switching, leakage, total = (float(v) for v in m.groups())
        results.append(dict(internal=internal, switching=switching, leakage=leakage, total=total))
    assert len(results) == len(CASES), out
    return results


def test_header_energy_unit_is_pj():
    header = Kit().header("tt_025C_1v80")
    assert (header.voltage_unit, header.cap_unit) == ("1V", (1.0, "pf"))
    assert header.energy_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.scale("time") == pytest.approx(1e-9, rel=1e-12)


def test_case_tables_have_distinct_rise_and_fall(cell):
    for pin in ("CLK", "D", "Q"):
        t = power_tables(cell, pin)
        assert not np.allclose(t["rise_power"]["values"], t["fall_power"]["values"])
    q = power_tables(cell, "Q")["rise_power"]["values"]
    assert len({q[0, 0], q[0, -1], q[-1, 0], q[-1, -1]}) == 4


def test_report_power_equals_sum_of_table_energies(tmp_path, cell):
    header = Kit().header("tt_025C_1v80")
    results = run_power(tmp_path, header)
    for case, got in zip(CASES, results):
        want = expected(cell, header, case)
        assert got["internal"] == pytest.approx(want["internal"], rel=0.01), case
        assert got["switching"] == pytest.approx(want["switching"], rel=0.01), case
        assert got["leakage"] == pytest.approx(want["leakage"], rel=0.01), case
        assert got["total"] == pytest.approx(got["internal"] + got["switching"] + got["leakage"], rel=1e-6)
        # the other readings of rise_power and fall_power miss by far more than 1 %
        assert abs(want["rise_only"] / got["internal"] - 1.0) > 0.1, case
        assert abs(want["both_edges"] / got["internal"] - 1.0) > 0.9, case
        # a table energy taken as fJ, or as nJ, misses by 1000
        assert abs(want["internal"] * 1e-3 / got["internal"] - 1.0) > 0.9
