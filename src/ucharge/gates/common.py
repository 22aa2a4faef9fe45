# ------------------------------------------------------------------------------------------------------------
# common.py  Signoff environment, unseen points and Liberty event energy
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import itertools
import math
import os
import sys
from pathlib import Path

from .. import UchargeError
from ..cell import Cell, Expr, load_cell
from ..characterize import Setup, subckt_ports
from ..kit import CORNERS, Kit
from ..models import stage_models
from ..nldm import lookup1, lookup2

# Gate runs share one cache in the project's build folder, keyed by deck hash (the deck with each included file's
# content), so that a fault copy or a second signoff run measures an identical deck from its earlier run.
GATE_RUNS = Path("build/gates/runs")


# ------------------------------------------------------------------------------------------------------------
# Signoff environment
# ------------------------------------------------------------------------------------------------------------

def parser(doc: str) -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(description=doc)
    ap.add_argument("--cell", required=True, help="full cell name")
    ap.add_argument("--lib", required=True, help="the Liberty file ucharge wrote")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores signoff grants)")
    return ap


def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise UchargeError(f"${name} is not set: run this gate as a signoff [[bench]] command")
    return v


def gate_setup(cell_name: str) -> tuple[Setup, Cell, list[str], str]:
    """Setup from signoff's header and netlist; runs in the project's gate cache (GATE_RUNS)."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80")
    if corner not in CORNERS:
        raise UchargeError(f"corner {corner!r} from $SIGNOFF_CORNER is not one ucharge characterises")
    header_sp, netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    for p in (header_sp, netlist):
        if not p.is_file():
            raise UchargeError(f"{p} not found")
    c = CORNERS[corner]
    vdd = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
    kit = Kit()
    st = Setup(header=kit.header(corner), corner=corner, process=c["process"], vdd=vdd, temp=c["temp"],
               netlist=netlist.resolve(), signoff_header=str(header_sp.resolve()))
    ports = subckt_ports(netlist, cell_name)
    cell = load_cell(cell_name, kit_ports=ports)
    runs = str(GATE_RUNS.resolve())
    st.signoff_header = str(stage_models(header_sp, None, [netlist], Path(env("SIGNOFF_DIR")) / "models").resolve())
    return st, cell, ports, runs


# ------------------------------------------------------------------------------------------------------------
# Unseen points
# ------------------------------------------------------------------------------------------------------------

def midpoints(axis: list[float]) -> list[float]:
    """Geometric midpoint of each interval of an index axis."""
    a = [float(x) for x in axis]
    if (len(a) < 2 or not all(math.isfinite(x) and x > 0 for x in a)
            or any(y <= x for x, y in zip(a, a[1:]))):
        raise UchargeError(f"index axis {list(axis)}: expected two or more positive values that increase")
    return [math.sqrt(x * y) for x, y in zip(a, a[1:])]


def middle_value(axis: list[float]) -> float:
    """Index value nearest the axis's geometric centre, the lesser of two equally near."""
    midpoints(axis)  # axis checks only
    centre = math.log(axis[0]) + math.log(axis[-1])
    return min(axis, key=lambda x: (abs(2 * math.log(x) - centre), x))


def unseen_2d(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """Fixed unseen points of a 2-D table, each once: diagonal, two corners, grid lines."""
    ms, mc = midpoints(slews), midpoints(loads)

    # diagonal and corners
    n = min(len(ms), len(mc))
    pts = [(ms[i], mc[i]) for i in range(n)]
    pts += [(ms[-1], mc[0]), (ms[0], mc[-1])]

    # grid lines, slew intervals first
    lines_c = sorted({loads[0], middle_value(loads), loads[-1]})
    lines_s = sorted({slews[0], middle_value(slews), slews[-1]})
    pts += [(s, c) for c in lines_c for s in ms]
    pts += [(s, c) for s in lines_s for c in mc]

    out = []
    for p in pts:
        if p not in out:
            out.append(p)
    return out


# ------------------------------------------------------------------------------------------------------------
# Energy from the written Liberty
# ------------------------------------------------------------------------------------------------------------

def _index_order(tmpl_vars: list[str], table: dict, where: str) -> tuple[str, str]:
    v = list(tmpl_vars)
    if len(v) == 1 and v[0] == "input_transition_time":
        return ("slew",)
    if v == ["input_transition_time", "total_output_net_capacitance"]:
        return ("slew", "load")
    if v == ["total_output_net_capacitance", "input_transition_time"]:
        return ("load", "slew")
    raise UchargeError(f"{where}: table template variables {v} are not ones the gates read")


def table_at(power: dict, table: dict, slew_s: float, load_f: float | None, where: str) -> float:
    """A power table's value in joules at (slew, load), interpolated as OpenSTA does."""
    order = _index_order(power["templates"].get(table["template"], []), table, where)
    s = slew_s / power["time_scale_s"]
    if len(order) == 1:
        v = lookup1(table["index_1"], table["values"], s)
    else:
        if load_f is None:
            raise UchargeError(f"{where}: a 2-D table needs a load")
        c = load_f / power["cap_scale_f"]
        x, y = (s, c) if order == ("slew", "load") else (c, s)
        v = lookup2(table["index_1"], table["index_2"], table["values"], x, y)
    return float(v) * power["energy_scale_j"]


def holds(when: str | None, state: dict) -> bool:
    return True if when is None else bool(Expr(when)(state))


def e_lib(power: dict, pin: str, edge: str, state: dict, slew_s: float, loads: dict, switching, vdd: float) -> float:
    """Energy (J) that a power tool adds for one event, from the state before it."""
    where = f"{power['path']}: {power['cell']}"
    if pin not in power["pins"]:
        raise UchargeError(f"{where}: no pin {pin}")

    # input pin groups
    e = 0.0
    for g in power["pins"][pin]["groups"]:
        if g["related_pin"] is None and holds(g["when"], state) and g.get(f"{edge}_power") is not None:
            e += table_at(power, g[f"{edge}_power"], slew_s, None, where)

    # output arcs and 1/2 C VDD^2
    for o, oedge in switching:
        found = 0
        for g in power["pins"][o]["groups"]:
            t = g.get(f"{oedge}_power")
            if g["related_pin"] == pin and t is not None and holds(g["when"], state):
                e += table_at(power, t, slew_s, loads[o], where)
                found += 1
        if found == 0:
            raise UchargeError(f"{where}: {o} has no {oedge}_power related to {pin} whose when holds in {state}")
        e += 0.5 * loads[o] * vdd * vdd
    return e


def states_of(when: str, variables: list[str]) -> list[dict]:
    """Every assignment of `variables` for which `when` holds."""
    ex = Expr(when)
    out = []
    for combo in itertools.product((0, 1), repeat=len(variables)):
        v = dict(zip(variables, combo))
        if ex(v):
            out.append(v)
    return out


# ------------------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------------------

def worst(figures, what: str) -> tuple[str, float]:
    """Greatest (key, value) figure, ties to the least key whatever the order."""
    # A value that is not finite raises, because Python's max keeps or drops a NaN by where it stands
    # (max(0.0, nan) is 0.0, max(nan, 0.0) is nan).
    best = None
    for key, value in figures:
        v = float(value)
        if not math.isfinite(v):
            raise UchargeError(f"{what}: the figure of {key} is {value}; expected a finite number")
        if best is None or v > best[1] or (v == best[1] and key < best[0]):
            best = (key, v)
    if best is None:
        raise UchargeError(f"{what}: no figure to take the worst of")
    return best


def emit(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise UchargeError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def run_main(fn) -> None:
    try:
        fn()
    except UchargeError as e:
        print(f"gate failed: {e}", file=sys.stderr)
        sys.exit(2)
