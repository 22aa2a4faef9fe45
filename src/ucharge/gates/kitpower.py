# ------------------------------------------------------------------------------------------------------------
# kitpower.py  Kit power gate: internal power against the kit's tables
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import UchargeError
from ..cell import Cell, Expr, load_cell, when_of
from ..kit import CORNERS, Kit
from ..libread import cell_power, cell_tree, read_cell_power, take_scalars
from ..nldm import lookup1, lookup2
from .common import emit, run_main

FLOOR_J    = 1e-15  # absolute error below this |kit|
# Index values agree within 1e-5 relative, because the kit writes its output power index to 7 digits
# (0.1224745 ns) and every other index to 6 (0.122474), as ucharge does.
INDEX_RTOL = 1e-5
NETLISTS   = ("plain", "extracted")
# |error| bins in percent, (low, high], 0 in the first
BINS       = ((0.0, 5.0, "0-5"), (5.0, 10.0, "5-10"), (10.0, 20.0, "10-20"), (20.0, 40.0, "20-40"),
              (40.0, 80.0, "40-80"), (80.0, 160.0, "80-160"), (160.0, math.inf, ">160"))
AXIS_KIND  = {"input_transition_time": "time", "input_net_transition": "time",
              "total_output_net_capacitance": "cap"}


# ------------------------------------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------------------------------------

def error_pct(ours_j, kit_j) -> np.ndarray:
    """Error of each entry in percent: (ours - kit) / |kit|, or (ours - kit) / 1 fJ where |kit| < 1 fJ."""
    ours = np.asarray(ours_j, dtype=float)
    kit = np.asarray(kit_j, dtype=float)
    if ours.shape != kit.shape:
        raise UchargeError(f"kitpower: ours has shape {ours.shape}, the kit {kit.shape}; expected the same")
    if not (np.all(np.isfinite(ours)) and np.all(np.isfinite(kit))):
        raise UchargeError("kitpower: a table entry is not finite; expected finite energies")
    denom = np.where(np.abs(kit) < FLOOR_J, FLOOR_J, np.abs(kit))
    return (ours - kit) / denom * 100.0


def summarise(errors) -> dict:
    """Median and worst |error| (%) and the signed error of the first worst entry."""
    e = np.asarray(errors, dtype=float).ravel()
    if e.size == 0:
        raise UchargeError("kitpower: no entries to summarise; expected at least one")
    if not np.all(np.isfinite(e)):
        raise UchargeError("kitpower: an error is not finite")
    a = np.abs(e)
    k = int(np.argmax(a))
    return {"entries": int(e.size), "median_abs": float(np.median(a)), "worst_abs": float(a[k]),
            "worst_signed": float(e[k])}


def histogram(errors) -> list[tuple[str, int]]:
    """Count of |error| (percent) in each of BINS, (low, high] each, 0 counted in the first."""
    a = np.abs(np.asarray(errors, dtype=float).ravel())
    if not np.all(np.isfinite(a)):
        raise UchargeError("kitpower: an error is not finite")
    out = []
    for k, (lo, hi, label) in enumerate(BINS):
        sel = (a <= hi) & ((a > lo) if k else (a >= lo))
        out.append((label, int(np.count_nonzero(sel))))
    if sum(n for _, n in out) != a.size:
        raise UchargeError("kitpower: histogram does not hold every entry")
    return out


# ------------------------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------------------------

def _axis_si(power: dict, table: dict, k: int, where: str) -> np.ndarray:
    variables = power["templates"].get(table["template"])
    if variables is None:
        raise UchargeError(f"{power['path']}: {where}: table template '{table['template']}' is not in the header")
    if len(variables) < k:
        raise UchargeError(f"{power['path']}: {where}: template '{table['template']}' has no variable_{k}")
    kind = AXIS_KIND.get(variables[k - 1])
    if kind is None:
        raise UchargeError(f"{power['path']}: {where}: template variable '{variables[k - 1]}' is not one this gate "
                           f"reads; expected one of {sorted(AXIS_KIND)}")
    scale = power["time_scale_s"] if kind == "time" else power["cap_scale_f"]
    return np.asarray(table[f"index_{k}"], dtype=float) * scale


def _axes(power: dict, table: dict, where: str) -> tuple[np.ndarray, np.ndarray | None]:
    """Index axes of a table in SI (index_2 None for a 1-D table); a 2-D table must be slew by load."""
    a1 = _axis_si(power, table, 1, where)
    if table["index_2"] is None:
        if AXIS_KIND[power["templates"][table["template"]][0]] != "time":
            raise UchargeError(f"{power['path']}: {where}: expected a 1-D table over input transition")
        return a1, None
    a2 = _axis_si(power, table, 2, where)
    kinds = [AXIS_KIND[v] for v in power["templates"][table["template"]][:2]]
    if kinds != ["time", "cap"]:
        raise UchargeError(f"{power['path']}: {where}: expected index_1 input transition and index_2 load, "
                           f"template '{table['template']}' has {power['templates'][table['template']][:2]}")
    return a1, a2


def check_same_index(ours: np.ndarray, kit: np.ndarray, name: str, ours_where: str, kit_where: str) -> None:
    """Fail unless two index axes (SI) hold the same values within INDEX_RTOL."""
    if ours.shape != kit.shape or not np.allclose(ours, kit, rtol=INDEX_RTOL, atol=0.0):
        raise UchargeError(f"{ours_where}: {name} {ours.tolist()} differs from {kit_where} {name} {kit.tolist()}; "
                           f"expected the kit's index values")


@dataclass
class TableResult:
    key: str                 # figure prefix, e.g. Q_CLK_rise_power or CLK_rise_power
    title: str               # e.g. "Q rise_power, related_pin CLK"
    slews_s: np.ndarray
    loads_f: np.ndarray | None
    ours_j: np.ndarray
    kit_j: np.ndarray
    comparison: str          # "base", "arc", "arc, mean of N side states" or "mean of N states"
    conversion: str          # what of ucharge's tables went into the comparison

    @property
    def errors(self) -> np.ndarray:
        return error_pct(self.ours_j, self.kit_j)

    @property
    def below_floor(self) -> int:
        return int(np.count_nonzero(np.abs(self.kit_j) < FLOOR_J))


# ------------------------------------------------------------------------------------------------------------
# The kit's cell
# ------------------------------------------------------------------------------------------------------------

def read_kit_power(lib_path: str | os.PathLike, cell: str) -> tuple[dict, list[dict]]:
    """The kit's cell as ``libread.read_cell_power`` reads it, and its scalar tables taken out."""
    tree, header = cell_tree(lib_path, cell)
    path = Path(lib_path)
    scalars = take_scalars(tree, f"{path}: cell {cell}")
    return cell_power(tree, str(path), header), scalars


# ------------------------------------------------------------------------------------------------------------
# Groups of an input pin
# ------------------------------------------------------------------------------------------------------------

def _holds(when: str | None, state: dict, where: str) -> bool:
    if when is None:
        return True
    try:
        return bool(Expr(when)(state))
    except UchargeError as exc:
        raise UchargeError(f"{where}: when '{when}': {exc}") from exc


def _quoted(items) -> str:
    return ", ".join(f"`{x}`" for x in items)


def _count(n: int, word: str) -> str:
    return f"{n} {word}" + ("" if n == 1 else "s")


def _input_groups(power: dict, pin: str, edge: str) -> list[tuple[str | None, dict]]:
    """(when, table) of each of our groups of an input pin that holds a table of this edge."""
    if pin not in power["pins"]:
        raise UchargeError(f"{power['path']}: cell {power['cell']} has no pin {pin}")
    out = []
    for g in power["pins"][pin]["groups"]:
        if g["related_pin"] is not None:
            raise UchargeError(f"{power['path']}: {pin} internal_power with related_pin {g['related_pin']}; "
                               f"expected input pin groups without related_pin")
        if g[f"{edge}_power"] is not None:
            out.append((g["when"], g[f"{edge}_power"]))
    return out


def _hidden(cell: Cell, pin: str, edge: str) -> list[tuple[str, dict]]:
    """(state, values) of each hidden event of one pin and edge, in the cell's event order."""
    others = [v for v in cell.variables if v != pin]
    return [(when_of(e.values, others), e.values) for e in cell.hidden_events() if e.pin == pin and e.edge == edge]


def split_groups(power: dict, cell: Cell, pin: str, edge: str) -> tuple[dict, list[str]]:
    """The base table of a switching edge and the `when` of each of its delta groups."""
    where = f"{power['path']}: {power['cell']} {pin} {edge}_power"
    groups = _input_groups(power, pin, edge)
    hidden = _hidden(cell, pin, edge)
    states = _quoted(s for s, _ in hidden)

    # A group with `when` that holds in every hidden state is the base written with a `when`: a power tool would
    # weight it by its condition's probability.
    for when, _ in groups:
        if when is not None and all(_holds(when, values, where) for _, values in hidden):
            raise UchargeError(f"{where}: switching edge {pin} {edge}: group when '{when}' holds in every hidden "
                               f"state ({states}), as the base group does; expected the base group without `when`")
    bases = [table for when, table in groups if when is None]
    deltas = [when for when, _ in groups if when is not None]
    if len(bases) != 1:
        raise UchargeError(f"{where}: switching edge {pin} {edge} has {len(bases)} base groups (groups without "
                           f"`when`)" + (f" beside the groups when {_quoted(deltas)}" if deltas else "")
                           + "; expected one")
    for when in deltas:
        if not any(_holds(when, values, where) for _, values in hidden):
            raise UchargeError(f"{where}: switching edge {pin} {edge}: delta group when '{when}' holds in no hidden "
                               f"state ({states}); expected each delta group to hold at least one")
    return bases[0], deltas


def state_groups(power: dict, cell: Cell, pin: str, edge: str) -> list[tuple[str, str | None, dict]]:
    """(state, when, table) of each hidden state of an edge that switches no output, with the group holding it."""
    where = f"{power['path']}: {power['cell']} {pin} {edge}_power"
    groups = _input_groups(power, pin, edge)
    if not groups:
        raise UchargeError(f"{where}: no internal_power group holds {edge}_power; expected the hidden states")
    used = [False] * len(groups)
    out = []
    for state, values in _hidden(cell, pin, edge):
        held = [k for k, (when, _) in enumerate(groups) if _holds(when, values, where)]
        if len(held) != 1:
            named = ["without `when`" if groups[k][0] is None else f"when '{groups[k][0]}'" for k in held]
            which = f"{len(held)} groups ({', '.join(named)}) hold" if held else "no group holds"
            raise UchargeError(f"{where}: {which} hidden state {state}; expected one group, because {pin} {edge} "
                               f"switches no output")
        used[held[0]] = True
        out.append((state, *groups[held[0]]))
    for k, (when, _) in enumerate(groups):
        if not used[k]:
            raise UchargeError(f"{where}: group when '{when}' holds in no hidden state")
    return out


def _slew_energy(power: dict, table: dict, slews_s, where: str) -> np.ndarray:
    """Energy (J) of a 1-D input table at each slew (s), interpolated."""
    axis, _ = _axes(power, table, where)
    values = np.asarray(table["values"], dtype=float)
    return np.array([lookup1(axis, values, s) for s in slews_s]) * power["energy_scale_j"]


def _grid_energy(power: dict, table: dict, slews_s, loads_f, where: str) -> np.ndarray:
    """Energy (J) of a 2-D output table at each (slew, load) of the given axes, interpolated; axes read once."""
    o1, o2 = _axes(power, table, where)
    values = np.asarray(table["values"], dtype=float)
    return np.array([[lookup2(o1, o2, values, x, y) for y in loads_f] for x in slews_s]) * power["energy_scale_j"]


def read_input_groups(power: dict, cell: Cell) -> tuple[dict, dict]:
    """Every input edge of our Liberty that has a hidden state: the switching edges split, the others by state."""
    splits, means = {}, {}
    split = cell.switching_edges()
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            if (pin, edge) in split:
                splits[(pin, edge)] = split_groups(power, cell, pin, edge)
            elif _hidden(cell, pin, edge):
                means[(pin, edge)] = state_groups(power, cell, pin, edge)
    return splits, means


# ------------------------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------------------------

def _kit_input_tables(kit: dict, pin: str) -> dict:
    groups = kit["pins"][pin]["groups"]
    tables = {}
    for g in groups:
        if g["when"] is not None or g["related_pin"] is not None:
            raise UchargeError(f"{kit['path']}: {kit['cell']} pin {pin}: internal_power with when "
                               f"'{g['when']}' / related_pin '{g['related_pin']}'; this comparison expects one group "
                               f"with neither")
        for edge in ("rise", "fall"):
            if g[f"{edge}_power"] is not None:
                if edge in tables:
                    raise UchargeError(f"{kit['path']}: {kit['cell']} pin {pin}: {edge}_power in two groups; "
                                       f"expected one")
                tables[edge] = g[f"{edge}_power"]
    return tables


def _output_groups(power: dict, pin: str, side_states: bool = False) -> dict:
    """related_pin -> {edge: [(when, table), ...]} of an output pin, one per side state with ``side_states``."""
    out: dict[str, dict] = {}
    seen: set = set()
    for g in power["pins"][pin]["groups"]:
        if g["when"] is not None and not side_states:
            raise UchargeError(f"{power['path']}: {power['cell']} pin {pin}: output internal_power with when "
                               f"'{g['when']}'; this comparison expects one group per related_pin")
        rel = g["related_pin"]
        for edge in ("rise", "fall"):
            if g[f"{edge}_power"] is not None:
                key = (rel, edge, g["when"])
                tabs = out.setdefault(rel, {}).setdefault(edge, [])
                if key in seen or (tabs and (g["when"] is None or not side_states)):
                    raise UchargeError(f"{power['path']}: {power['cell']} pin {pin}: two {edge}_power tables "
                                       f"related to {rel}; expected one" + (" per side state" if side_states else ""))
                seen.add(key)
                tabs.append((g["when"], g[f"{edge}_power"]))
    return out


def state_tables(tables: list[tuple], states: list[dict], order: list[str], title: str, where: str,
                 other_states: list[dict] | None = None) -> list[tuple]:
    """The one (when, table) of ucharge's arc that holds each switching state, in order."""
    out, used = [], [False] * len(tables)
    for st in states:
        held = [k for k, (when, _) in enumerate(tables) if _holds(when, st, where)]
        if len(held) != 1:
            raise UchargeError(f"{where}: {title}: {len(held)} of ucharge's tables hold switching state "
                               f"{when_of(st, order)}; expected one")
        used[held[0]] = True
        out.append(tables[held[0]])

    # A table that holds no state is a fill table if it holds a state of the other edge.
    for k, (when, _) in enumerate(tables):
        if not used[k] and not any(_holds(when, st, where) for st in other_states or []):
            raise UchargeError(f"{where}: {title}: ucharge's table when '{when}' holds no switching state of the "
                               f"arc")
    return out


def kit_scalar_notes(scalars: list[dict], kit: dict, ours: dict, cell: Cell) -> list[str]:
    """Words for each scalar table of the kit's cell that applies to no event; any other fails."""
    arcs = cell.output_arcs()
    notes = []
    for sc in scalars:
        what = (f"{sc['pin']} {sc['edge']}_power" + (f", related_pin {sc['related_pin']}" if sc["related_pin"] else "")
                + (f", when {sc['when']}" if sc["when"] else ""))
        if sc["pin"] not in cell.outputs or not sc["related_pin"]:
            raise UchargeError(f"{kit['path']}: {kit['cell']} {what}: a scalar table on an input pin or without "
                               f"related_pin; this comparison expects tables over slew there")
        if arcs.get((sc["pin"], sc["related_pin"], sc["edge"])):
            raise UchargeError(f"{kit['path']}: {kit['cell']} {what}: a scalar table of an arc that events of "
                               f"{cell.path} make; this comparison expects a table over slew and load")
        for g in ours["pins"].get(sc["pin"], {}).get("groups", []):
            if g["related_pin"] == sc["related_pin"] and g[f"{sc['edge']}_power"] is not None:
                raise UchargeError(f"{ours['path']}: {ours['cell']} {what}: ucharge writes a table of an arc that "
                                   f"no event of {cell.path} makes")
        value_pj = sc["value"] * kit["energy_scale_j"] * 1e12
        notes.append(f"{what}: the kit's scalar table of {value_pj:g} pJ is not compared, because no "
                     f"{sc['related_pin']} edge makes {sc['pin']} {sc['edge']} ({cell.path.name}): ucharge writes no "
                     f"table there and a power tool adds neither to any event")
    return notes


def _compare_input(ours: dict, kit: dict, pin: str, edge: str, kt: dict, splits: dict, means: dict,
                   cell: Cell) -> TableResult:
    """One input table of the kit against ucharge's base group, or against the mean over hidden states."""
    title = f"{pin} {edge}_power"
    k1, _ = _axes(kit, kt, title)
    kit_j = np.asarray(kt["values"], dtype=float) * kit["energy_scale_j"]
    if (pin, edge) in splits:
        base, deltas = splits[(pin, edge)]
        where = f"{title} base"
        o1, _ = _axes(ours, base, where)
        check_same_index(o1, k1, "index_1", f"{ours['path']}: {where}", f"{kit['path']}: {title}")
        words = f"ucharge's base group (no `when`, added on every {pin} {edge}) against the kit's group, directly"
        if deltas:
            words += (f"; the {_count(len(deltas), 'delta group')} when {_quoted(deltas)} (the energy of other "
                      "hidden states less the base) not compared")
        else:
            words += "; no delta group"
        return TableResult(key=f"{pin}_{edge}_power", title=title, slews_s=k1, loads_f=None,
                           ours_j=_slew_energy(ours, base, k1, where), kit_j=kit_j, comparison="base",
                           conversion=words)
    states = means.get((pin, edge))
    if states is None:
        raise UchargeError(f"{cell.path}: {pin} {edge} has no hidden state; the comparison needs at least one")
    for _, when, table in states:
        where = f"{title} when '{when}'"
        o1, _ = _axes(ours, table, where)
        check_same_index(o1, k1, "index_1", f"{ours['path']}: {where}", f"{kit['path']}: {title}")

    # mean over hidden states, each once
    mine = np.mean([_slew_energy(ours, table, k1, f"{title} when '{when}'") for _, when, table in states], axis=0)
    n_groups = len({id(table) for _, _, table in states})
    return TableResult(
        key=f"{pin}_{edge}_power", title=title, slews_s=k1, loads_f=None, ours_j=mine, kit_j=kit_j,
        comparison=f"mean of {_count(len(states), 'state')}",
        conversion=f"ucharge's hidden states {_quoted(s for s, _, _ in states)}, each from the one group whose "
                   f"`when` holds in it ({_count(n_groups, 'group')}), against the kit's group; no {pin} {edge} "
                   f"switches an output")


def _compare_arc(ours: dict, kit: dict, pin: str, rel: str, edge: str, kt: dict, our_arcs: dict,
                 cell: Cell) -> TableResult:
    """One output arc of the kit against ucharge's arc, or the mean of its side-state tables, directly."""
    title = f"{pin} {edge}_power, related_pin {rel}"
    ots = our_arcs.get(rel, {}).get(edge)
    if not ots:
        raise UchargeError(f"{ours['path']}: {ours['cell']} pin {pin} has no {edge}_power related to {rel}; the "
                           f"kit's {kit['path']} has one")
    k1, k2 = _axes(kit, kt, title)
    if k2 is None:
        raise UchargeError(f"{kit['path']}: {title}: expected a table over slew and load")
    for _, ot in ots:
        o1, o2 = _axes(ours, ot, title)
        if o2 is None:
            raise UchargeError(f"{ours['path']}: {title}: expected a table over slew and load")
        check_same_index(o1, k1, "index_1", f"{ours['path']}: {title}", f"{kit['path']}: {title}")
        check_same_index(o2, k2, "index_2", f"{ours['path']}: {title}", f"{kit['path']}: {title}")
    arcs = cell.output_arcs()
    events = arcs.get((pin, rel, edge))
    if not events:
        raise UchargeError(f"{cell.path}: no event of {rel} makes {pin} {edge}; the Liberty has the arc")
    if rel not in cell.inputs:
        raise UchargeError(f"{cell.path}: related pin {rel} of {pin} is not an input")
    order = [v for v in cell.variables if v != rel]
    other = arcs.get((pin, rel, "fall" if edge == "rise" else "rise"), [])
    held = state_tables(ots, [e.values for e in events], order, title, f"{ours['path']}: {ours['cell']}",
                        [e.values for e in other])

    # mean over switching states, each once
    mine = np.mean([_grid_energy(ours, ot, k1, k2, title) for _, ot in held], axis=0)
    tables = []
    for when, ot in held:
        if all(ot is not t for _, t in tables):
            tables.append((when, ot))
    unused = [w for w, ot in ots if all(ot is not t for _, t in tables)]
    switching = _quoted(when_of(e.values, order) for e in events)
    whens = _quoted(w for w, _ in tables if w is not None)
    if len(tables) > 1:
        comparison = f"arc, mean of {len(tables)} side states"
        words = (f"the mean over ucharge's {len(tables)} side-state tables of the arc (when {whens}; switching "
                 f"states {switching}), each switching state once,")
    else:
        comparison = "arc"
        words = ("ucharge's arc" + (f" when {whens}" if whens else "")
                 + f" (switching state{'s' if len(events) > 1 else ''} {switching})")
    words += " against the kit's arc, directly: no hidden energy added or taken out"
    if unused:
        words += (f"; the fill table{'s' if len(unused) > 1 else ''} when {_quoted(unused)}, which no switching "
                  f"state adds, not compared")
    return TableResult(key=f"{pin}_{rel}_{edge}_power", title=title, slews_s=k1, loads_f=k2, ours_j=mine,
                       kit_j=np.asarray(kt["values"], dtype=float) * kit["energy_scale_j"], comparison=comparison,
                       conversion=words)


def compare(ours: dict, kit: dict, cell: Cell,
            scalars: list[dict] | None = None) -> tuple[list[TableResult], list[str], list[str]]:
    """Every table of the kit's cell against ucharge's, in the kit's pin order, with the rest listed and noted."""
    want_in, want_out = sorted(cell.inputs), sorted(cell.outputs)
    for side in (ours, kit):
        if sorted(side["inputs"]) != want_in or sorted(side["outputs"]) != want_out:
            raise UchargeError(f"{side['path']}: cell {side['cell']} has inputs {side['inputs']} and outputs "
                               f"{side['outputs']}; expected {want_in} and {want_out} from {cell.path}")
    notes = kit_scalar_notes(scalars or [], kit, ours, cell)

    # Every edge of ucharge's input pins is read before any comparison, whether the kit has its table or not.
    splits, means = read_input_groups(ours, cell)
    results: list[TableResult] = []
    compared: set[tuple] = set()
    for pin, pk in kit["pins"].items():
        if pk["direction"] == "input":
            for edge, kt in _kit_input_tables(kit, pin).items():
                results.append(_compare_input(ours, kit, pin, edge, kt, splits, means, cell))
                compared.add((pin, None, edge))
        elif pk["direction"] == "output":
            our_arcs = _output_groups(ours, pin, side_states=True)
            for rel, by_edge in _output_groups(kit, pin).items():
                for edge, ((_, kt),) in by_edge.items():
                    results.append(_compare_arc(ours, kit, pin, rel, edge, kt, our_arcs, cell))
                    compared.add((pin, rel, edge))
    if not results:
        raise UchargeError(f"{kit['path']}: cell {kit['cell']} has no internal_power table to compare")

    # ucharge tables with no kit counterpart
    extra = []
    for pin, po in ours["pins"].items():
        for g in po["groups"]:
            for edge in ("rise", "fall"):
                if g[f"{edge}_power"] is not None and (pin, g["related_pin"], edge) not in compared:
                    extra.append(f"{pin} {edge}_power" + (f", related_pin {g['related_pin']}" if g["related_pin"]
                                                          else "") + (f", when {g['when']}" if g["when"] else ""))
    return results, extra, notes


# ------------------------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------------------------

def _shown(path: Path) -> str:
    p = Path(path).resolve()
    root = os.environ.get("PDK_ROOT")
    if root and p.is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + str(p.relative_to(Path(root).resolve()))
    try:
        return str(p.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


def figures(results: list[TableResult]) -> list[tuple[str, float]]:
    """The gate's figures, whole and per table, in print order."""
    all_err = np.concatenate([r.errors.ravel() for r in results])
    s = summarise(all_err)
    out = [("entries", s["entries"]), ("entries_below_1fJ", sum(r.below_floor for r in results)),
           ("median_error_pct", s["median_abs"]), ("worst_error_pct", s["worst_abs"])]
    for r in results:
        t = summarise(r.errors)
        out += [(f"{r.key}_median_error_pct", t["median_abs"]), (f"{r.key}_worst_error_pct", t["worst_abs"])]
    return out


def histogram_lines(hist: list[tuple[str, int]]) -> list[str]:
    total = sum(n for _, n in hist)
    lines = ["| abs(error) % | entries | share % |", "|---|---|---|"]
    lines += [f"| {label} | {n} | {100.0 * n / total:.1f} |" for label, n in hist]
    return lines


def markdown(results, extra, hist, cell: str, netlist: str, corner: str, lib: Path, kit_lib: Path,
             command: str, png_name: str, notes: list[str] | None = None) -> str:
    floor = sum(r.below_floor for r in results)
    all_err = np.concatenate([r.errors.ravel() for r in results])
    s = summarise(all_err)
    L = [f"## Internal power against the kit's shipped tables: {cell}, {netlist} netlist, {corner}", "",
         f"Run: `{command}`. Read: ucharge's Liberty `{_shown(lib)}`; the kit's `{_shown(kit_lib)}` (read for this "
         f"comparison only). No simulation.", "",
         "Comparisons: the kit writes one group without `when` on each input pin and one output arc per related pin. "
         "The base group of each switching edge of ucharge's Liberty and ucharge's output arcs are written the same "
         "way and are compared directly (`base`, `arc`). The delta groups of a switching edge are not compared. On an "
         "edge that switches no output, the mean over the edge's hidden states is compared (`mean of N states`). "
         "Each table's comparison:", ""]
    for r in results:
        L.append(f"- {r.title} ({r.comparison}): {r.conversion}.")
    for n in notes or []:
        L.append(f"- {n}.")
    L += ["", f"Error per entry: (ours - kit) / abs(kit), at the kit's own index values (ucharge's are the same: "
              f"checked). {floor} entr{'y' if floor == 1 else 'ies'} whose abs(kit) is below 1 fJ "
              f"{'is' if floor == 1 else 'are'} compared as (ours - kit) / 1 fJ instead.", "",
          "| table | comparison | entries | below 1 fJ | median abs(error) % | worst error % |",
          "|---|---|---|---|---|---|"]
    for r in results:
        t = summarise(r.errors)
        L.append(f"| {r.title} | {r.comparison} | {t['entries']} | {r.below_floor} | {t['median_abs']:.1f} | "
                 f"{t['worst_signed']:+.1f} |")
    L.append(f"| all | | {s['entries']} | {floor} | {s['median_abs']:.1f} | {s['worst_signed']:+.1f} |")
    L += ["", "Histogram of abs(error):", ""] + histogram_lines(hist)
    if extra:
        L += ["", "ucharge's tables with no counterpart in the kit (not compared): " + "; ".join(extra) + "."]
    L += ["", f"![abs(error) histogram]({png_name})", ""]
    return "\n".join(L)


def plot(hist, path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.2))
    labels = [label for label, _ in hist]
    ax.bar(range(len(hist)), [n for _, n in hist], color="0.4")
    ax.set_xticks(range(len(hist)), labels)
    ax.set_xlabel("abs(error) against the kit's tables, %")
    ax.set_ylabel("table entries")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    tmp = path.with_name(path.name + ".tmp.png")
    fig.savefig(tmp, dpi=100)
    plt.close(fig)
    os.replace(tmp, path)


def _write(path: Path, text: str) -> None:
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


# ------------------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------------------

def check_names(library: str, path: Path, netlist: str, corner: str) -> None:
    """A library named for another netlist kind or corner (cli.lib_name: ucharge_KIT_NETLIST_CORNER) fails."""
    for other in NETLISTS:
        if other != netlist and f"_{other}_" in f"_{library}_":
            raise UchargeError(f"{path}: library '{library}' is named for netlist '{other}'; expected {netlist}")
    for other in CORNERS:
        if other != corner and other in library:
            raise UchargeError(f"{path}: library '{library}' is named for corner '{other}'; expected {corner}")


def run(cell_name: str, lib: Path, kit_lib: Path, netlist: str, corner: str, out_dir: Path | None,
        command: str, cell: Cell | None = None) -> tuple[list[TableResult], list[tuple[str, float]]]:
    """Compare, print the figures and histogram, and write the report and PNG unless ``out_dir`` is None."""
    if netlist not in NETLISTS:
        raise UchargeError(f"netlist kind '{netlist}': expected one of {list(NETLISTS)}")
    if corner not in CORNERS:
        raise UchargeError(f"corner '{corner}': expected one of {sorted(CORNERS)}")
    ours = read_cell_power(lib, cell_name)
    check_names(ours["library"], Path(lib), netlist, corner)
    kit, scalars = read_kit_power(kit_lib, cell_name)
    if cell is None:
        cell = load_cell(cell_name)
    if cell.name != cell_name:
        raise UchargeError(f"{cell.path}: describes {cell.name}; expected {cell_name}")
    results, extra, notes = compare(ours, kit, cell, scalars)
    figs = figures(results)
    for name, value in figs:
        emit(name, float(value))
    all_err = np.concatenate([r.errors.ravel() for r in results])
    hist = histogram(all_err)
    for line in histogram_lines(hist):
        print(line, flush=True)
    for r in results:
        print(f"conversion: {r.title}: {r.comparison}; {r.conversion}", flush=True)
    for n in notes:
        print(f"note: {n}", flush=True)
    if out_dir is not None:
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        stem = f"kitpower_{cell_name}_{netlist}"
        png = out_dir / f"{stem}.png"
        plot(hist, png, f"{cell_name}, {netlist}, {corner}: internal power vs kit ({len(all_err)} entries)")
        md = out_dir / f"{stem}.md"
        _write(md, markdown(results, extra, hist, cell_name, netlist, corner, Path(lib), Path(kit_lib), command,
                            png.name, notes))
        print(f"kitpower: wrote {md} and {png}", file=sys.stderr)
    return results, figs


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description="Kit power gate: ucharge's internal power of one cell against the "
                                             "kit's shipped tables of the corner, conventions converted. Simulates "
                                             "nothing.")
    ap.add_argument("--cell", required=True, help="full cell name, e.g. sky130_fd_sc_hd__dfxtp_1")
    ap.add_argument("--lib", required=True, help="the Liberty file ucharge wrote")
    ap.add_argument("--netlist", default="plain", choices=NETLISTS, help="netlist kind the library was built from")
    ap.add_argument("--corner", default=None,
                    help="corner (default: $SIGNOFF_CORNER, else tt_025C_1v80)")
    ap.add_argument("--kit-lib", default=None, help="the kit's Liberty of the corner (default: from $PDK_ROOT)")
    ap.add_argument("--out", default="build/reports", help="folder for the markdown section and the PNG")
    args = ap.parse_args(argv)
    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or "tt_025C_1v80"
    kit_lib = Path(args.kit_lib) if args.kit_lib else Kit().liberty_path(corner)
    cell_name = args.cell
    command = (f"python -m ucharge.gates.kitpower --cell {cell_name} --lib {args.lib} --netlist {args.netlist}"
               + (f" --corner {args.corner}" if args.corner else ""))
    run(cell_name, Path(args.lib), kit_lib, args.netlist, corner, Path(args.out), command)


if __name__ == "__main__":
    run_main(main)
