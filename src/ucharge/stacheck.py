# ------------------------------------------------------------------------------------------------------------
# stacheck.py  OpenSTA setup and hold against the Liberty tables
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import UchargeError
from .kit import require_tool
from .libread import read_cell_power, read_constraints, table_value

CELL     = "sky130_fd_sc_hd__dfxtp_1"
TCL      = Path("tests") / "cases" / "sta_checks" / "checks.tcl"
LIB_ENV  = "UCHARGE_LIB"
ENDPOINT = "u2/D"
START    = "u1"
END      = "u2"
# check name, path delay of its report, timing_type of its table
CHECKS   = {"setup": ("max", "setup_rising"), "hold": ("min", "hold_rising")}

# OpenSTA's margin and the table lookup at the same slews must agree within this.
TOL_ABS_S = 0.01e-12
TOL_REL   = 1e-3
# The text report carries four decimals (-digits 4); its values must meet the record's within half the last one.
REPORT_HALF_UNIT = 0.5e-4
REPORT_EPS       = 1e-9

RECORD_KEYS  = ("role", "pin", "clock", "clk_edge", "d_edge", "margin_s", "clk_slew_s", "d_slew_s")
FLOAT        = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
REPORT_VALUE = re.compile(r"-?\d+\.\d+")
ROW          = re.compile(r"^((?:\s+-?\d+\.\d+)+)\s+(?:([v^])\s+)?([A-Za-z(].*?)\s*$")
COLUMNS      = ("Cap", "Slew", "Delay", "Time")
EDGES        = {"^": "rise", "v": "fall"}
# descriptions of a report row: pin rows carry an edge, the others none
PIN_ROW      = re.compile(r"\S+ \(\S+\)")
OTHER_ROWS   = re.compile(r"clock \S+ \((rise|fall) edge\)|clock network delay \((ideal|propagated)\)"
                          r"|clock reconvergence pessimism|data (arrival|required) time|library (setup|hold) time"
                          r"|slack \((MET|VIOLATED)\)|(input|output) external delay")


# ------------------------------------------------------------------------------------------------------------
# OpenSTA run
# ------------------------------------------------------------------------------------------------------------


def run_sta(lib: str | os.PathLike, tcl: str | os.PathLike = TCL) -> str:
    """OpenSTA's output (stdout and stderr in order) of the case script on library `lib`."""
    lib, tcl = Path(lib), Path(tcl)
    if not lib.is_file():
        raise UchargeError(f"library {lib} not found")
    if not tcl.is_file():
        raise UchargeError(f"{tcl} not found (run from the project's root or give --tcl)")
    exe = require_tool("sta")
    env = dict(os.environ, **{LIB_ENV: str(lib.resolve())})
    proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl.resolve())], cwd=tcl.resolve().parent,
                          env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    if proc.returncode != 0:
        tail = " | ".join(proc.stdout.strip().splitlines()[-4:])
        raise UchargeError(f"sta exited {proc.returncode} on {tcl}: {tail}")
    return proc.stdout


# ------------------------------------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------------------------------------


def _number(text: str, what: str) -> float:
    if not FLOAT.fullmatch(text):
        raise UchargeError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise UchargeError(f"{what}: {text!r} is not finite")
    return value


def parse_record(line: str, check: str, where: str) -> dict:
    """One UCHARGE_CHECK line of the script: the check's margin, edges and slews, in seconds."""
    tokens = line.split()
    if len(tokens) != 2 + 2 * len(RECORD_KEYS) or tokens[0] != "UCHARGE_CHECK":
        raise UchargeError(f"{where}: record not parsed: {line.strip()!r}")
    if tokens[1] != check:
        raise UchargeError(f"{where}: record of {tokens[1]} in the {check} section")
    pairs = dict(zip(tokens[2::2], tokens[3::2]))
    if tuple(tokens[2::2]) != RECORD_KEYS:
        raise UchargeError(f"{where}: record keys {tokens[2::2]}; expected {list(RECORD_KEYS)}")
    if pairs["role"] != check:
        raise UchargeError(f"{where}: the path end at {pairs['pin']} is a {pairs['role']} check, not {check}")
    if pairs["pin"] != ENDPOINT:
        raise UchargeError(f"{where}: record of pin {pairs['pin']}, expected {ENDPOINT}")
    for key in ("clk_edge", "d_edge"):
        if pairs[key] not in ("rise", "fall"):
            raise UchargeError(f"{where}: {key} {pairs[key]!r} is not rise or fall")
    if pairs["clk_edge"] != "rise":
        raise UchargeError(f"{where}: the {check} check is on the clock's fall; the tables are {check}_rising")
    out = {"check": check, "clock": pairs["clock"], "clk_edge": pairs["clk_edge"], "d_edge": pairs["d_edge"]}
    for key in ("margin_s", "clk_slew_s", "d_slew_s"):
        out[key] = _number(pairs[key], f"{where}: {key}")
    for key in ("clk_slew_s", "d_slew_s"):
        if out[key] <= 0:
            raise UchargeError(f"{where}: {key} {out[key]!r} is not positive (clock or input transition unset?)")
    return out


def parse_report(lines: list[tuple[int, str]], check: str, where: str) -> dict:
    """The full_clock_expanded report of one check: the library time, the edge and slew of D, and the slack."""
    path_delay = CHECKS[check][0]
    columns: dict[int, str] | None = None
    head: dict[str, str] = {}
    library_time, d_row, slack = [], [], []
    for n, line in lines:
        text = line.strip()
        if text == "No paths found.":
            raise UchargeError(f"{where}: OpenSTA found no {check} path to {ENDPOINT} (no {CHECKS[check][1]} "
                               f"table on {CELL} pin D?)")
        m = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", text)
        if m:
            if m.group(1) in head:
                raise UchargeError(f"{where} line {n}: a second {m.group(1)} line (one path expected)")
            head[m.group(1)] = m.group(2)
            continue
        if re.fullmatch(r"-+", text):
            continue
        if re.fullmatch(r"Cap\s+Slew\s+Delay\s+Time\s+Description", text):
            columns = {line.index(c) + len(c): c for c in COLUMNS}
            continue
        m = ROW.match(line)
        if m is None or columns is None:
            raise UchargeError(f"{where} line {n}: not parsed: {line!r}")
        row = {}
        for v in REPORT_VALUE.finditer(line, 0, m.end(1)):
            column = columns.get(v.end())
            if column is None or column in row:
                raise UchargeError(f"{where} line {n}: a value outside the columns: {line!r}")
            row[column] = float(v.group())
        edge, description = m.group(2), m.group(3)
        if not (PIN_ROW.fullmatch(description) if edge else OTHER_ROWS.fullmatch(description)):
            raise UchargeError(f"{where} line {n}: row not known: {line!r}")
        if description == f"library {check} time":
            if "Delay" not in row:
                raise UchargeError(f"{where} line {n}: library {check} time without a delay: {line!r}")
            library_time.append(row["Delay"])
        elif description.startswith(f"{ENDPOINT} ") and edge:
            if "Slew" not in row:
                raise UchargeError(f"{where} line {n}: {ENDPOINT} without a slew: {line!r}")
            d_row.append((EDGES[edge], row["Slew"]))
        elif re.fullmatch(r"slack \((MET|VIOLATED)\)", description):
            slack.append(row.get("Time"))
    for key in ("Startpoint", "Endpoint", "Path Type"):
        if key not in head:
            raise UchargeError(f"{where}: no {key} line")
    if head["Path Type"] != path_delay:
        raise UchargeError(f"{where}: path type {head['Path Type']}, expected {path_delay}")
    if not head["Startpoint"].startswith(f"{START} (") or not head["Endpoint"].startswith(f"{END} ("):
        raise UchargeError(f"{where}: path {head['Startpoint']} to {head['Endpoint']}; expected {START} to {END}")
    for name, found in ((f"library {check} time", library_time), (ENDPOINT, d_row), ("slack", slack)):
        if len(found) != 1:
            raise UchargeError(f"{where}: {len(found)} {name} lines, expected one")
    if slack[0] is None:
        raise UchargeError(f"{where}: slack line without a value")
    return {"library_time": library_time[0], "d_edge": d_row[0][0], "d_slew": d_row[0][1], "slack": slack[0]}


def parse_checks(text: str, time_scale_s: float = 1e-9) -> dict[str, dict]:
    """Setup and hold at u2/D from the script's output, its report values in units of `time_scale_s` seconds."""
    # sections of records and report lines
    sections: dict[str, dict] = {}
    current = None
    for n, line in enumerate(text.splitlines(), 1):
        if re.search(r"\b(warning|error)\b", line, re.I):  # any warning or error fails
            raise UchargeError(f"sta output line {n}: {line.strip()}")
        if not line.strip():
            continue
        m = re.fullmatch(r"UCHARGE_REPORT (\S+)", line.strip())
        if m:
            current = m.group(1)
            if current not in CHECKS or current in sections:
                raise UchargeError(f"sta output line {n}: section {current} unknown or repeated")
            sections[current] = {"lines": [], "records": []}
        elif current is None:
            raise UchargeError(f"sta output line {n}: not parsed: {line!r}")
        elif line.startswith("UCHARGE_CHECK"):
            sections[current]["records"].append(parse_record(line, current, f"sta output line {n}"))
        else:
            sections[current]["lines"].append((n, line))

    # each report against its record, within the report's rounding
    out = {}
    for check in CHECKS:
        if check not in sections:
            raise UchargeError(f"sta output: no {check} section")
        report = parse_report(sections[check]["lines"], check, f"sta output, {check} report")
        records = sections[check]["records"]
        if len(records) != 1:
            raise UchargeError(f"sta output: {len(records)} {check} records at {ENDPOINT}, expected one")
        record = records[0]
        # The report prints a setup margin as a negative delay of the required time, a hold margin as it is.
        shown = -report["library_time"] if check == "setup" else report["library_time"]
        pairs = ((f"library {check} time", shown,            record["margin_s"]),
                 (f"{ENDPOINT} slew",        report["d_slew"], record["d_slew_s"]))
        for name, value, seconds in pairs:
            if abs(value - seconds / time_scale_s) > REPORT_HALF_UNIT + REPORT_EPS:
                raise UchargeError(f"sta output: {check} {name} {value} in the report, {seconds / time_scale_s:.6f} "
                                   f"in the record")
        if report["d_edge"] != record["d_edge"]:
            raise UchargeError(f"sta output: {check} D edge {report['d_edge']} in the report, {record['d_edge']} in "
                               f"the record")
        out[check] = {**record, "slack_s": report["slack"] * time_scale_s}
    return out


# ------------------------------------------------------------------------------------------------------------
# Table comparison
# ------------------------------------------------------------------------------------------------------------


def table_at(tables: dict, time_scale_s: float, record: dict) -> float:
    """The table value of a check at its slews (index_1 the clock's transition, index_2 that of D)."""
    kind = CHECKS[record["check"]][1]
    key = (kind, "D", "CLK", record["d_edge"])  # rise_constraint where D rises
    if key not in tables:
        raise UchargeError(f"{CELL}: no {kind} {record['d_edge']}_constraint table on pin D (related_pin CLK)")
    return table_value(tables[key], time_scale_s, record["clk_slew_s"], record["d_slew_s"])


def differs(sta_s: float, table_s: float) -> bool:
    return abs(sta_s - table_s) > TOL_ABS_S + TOL_REL * abs(table_s)


def compare(lib: str | os.PathLike, tcl: str | os.PathLike = TCL) -> dict[str, dict]:
    """OpenSTA's setup and hold at u2/D and the table values at the same edge and slews, in seconds."""
    time_scale_s = read_cell_power(lib, CELL)["time_scale_s"]
    found = parse_checks(run_sta(lib, tcl), time_scale_s)
    tables = read_constraints(str(lib), CELL)
    for record in found.values():
        record["table_s"] = table_at(tables["tables"], tables["time_scale_s"], record)
        record["differs"] = differs(record["margin_s"], record["table_s"])
    return found


# ------------------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------------------


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="OpenSTA setup and hold of two_flop against the Liberty tables")
    ap.add_argument("--lib", required=True, help="the Liberty file ucharge wrote")
    ap.add_argument("--tcl", default=str(TCL), help="the case script")
    args = ap.parse_args(argv)
    try:
        found = compare(args.lib, args.tcl)
    except UchargeError as e:
        print(f"stacheck failed: {e}", file=sys.stderr)
        return 2
    for check, r in found.items():
        print(f"{check}_d_edge = {r['d_edge']}")
        print(f"{check}_clk_slew_ps = {r['clk_slew_s'] * 1e12:.4f}")
        print(f"{check}_d_slew_ps = {r['d_slew_s'] * 1e12:.4f}")
        print(f"{check}_opensta_ps = {r['margin_s'] * 1e12:.4f}")
        print(f"{check}_table_ps = {r['table_s'] * 1e12:.4f}")
        print(f"{check}_difference_ps = {(r['margin_s'] - r['table_s']) * 1e12:.6f}")
    bad = [check for check, r in found.items() if r["differs"]]
    if bad:
        print(f"stacheck failed: {', '.join(bad)} of OpenSTA and the table differ by more than "
              f"{TOL_ABS_S * 1e12:g} ps + {TOL_REL * 100:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
