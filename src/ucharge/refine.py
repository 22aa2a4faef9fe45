# ------------------------------------------------------------------------------------------------------------
# refine.py  Constraint index per table kind, chosen at unseen points
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
import sys
from pathlib import Path

from . import UchargeError
from .cell import Cell
from .constraints import (
    constraint_specs, constraint_tables, decide_entries, search_constraints, specs_on_axes, table_kinds,
)
from .libread import read_constraints, table_value

MAX_ROUNDS = 4
MAX_VALUES = 10   # an axis
MARKER     = "# ---- constraint index (ucharge refine writes this part)"


# ------------------------------------------------------------------------------------------------------------
# Index rounds
# ------------------------------------------------------------------------------------------------------------


def kit_axes(kit_lib: str, cell: Cell, kinds: list[str]) -> dict:
    """The kit's index of each constraint table kind of the cell (seconds)."""
    lib = read_constraints(kit_lib, cell.name)
    ts = lib["time_scale_s"]
    found = {}
    for (kind, _, _, _), t in sorted(lib["tables"].items()):
        rel = [x * ts for x in t["index_1"]]
        con = [y * ts for y in t["index_2"]] if t["index_2"] is not None else None
        found.setdefault(kind, (rel, con))
    setup = next((k for k in ("setup_rising", "setup_falling") if k in found), None)
    if setup is None:
        raise UchargeError(f"{kit_lib}: {cell.name} has no setup table to take an index from")
    out = {}
    for kind in kinds:
        rel, con = found.get(kind, found[setup])  # a kind without a kit table takes the setup table's
        out[kind] = (rel, None) if kind == "min_pulse_width" else (rel, con if con is not None else rel)
    return out


def insert_midpoints(axis: list[float], xs: list[float]) -> list[float]:
    """The axis with the geometric midpoint of each interval that holds one of xs strictly inside it."""
    new = set(axis)
    for x in xs:
        for a, b in zip(axis, axis[1:]):
            if a * (1 + 1e-9) < x < b * (1 - 1e-9):
                new.add(math.sqrt(a * b))
    return sorted(new)


def misses_to_axes(axes: dict, misses: list[tuple[str, float, float | None]]) -> dict:
    """New axes from the missed points (kind, related slew, constrained slew or None)."""
    out = {}
    for kind, (rel, con) in axes.items():
        xs = [x for k, x, _ in misses if k == kind]
        ys = [y for k, _, y in misses if k == kind and y is not None]
        out[kind] = (insert_midpoints(rel, xs), insert_midpoints(con, ys) if con is not None else None)
    return out


def _point(spec) -> tuple:
    return (spec.kind, spec.pin, spec.edge, spec.variant, round(spec.slew_rel * 1e15), round(spec.slew_con * 1e15))


def _interp_starts(specs, tables: list[dict]) -> dict:
    """Starts of new searches: the previous round's table interpolated at their point."""
    by = {(t["kind"], t["pin"], t["related"], t["edge"]): t for t in tables}
    out = {}
    for s in specs:
        t = by.get((s.kind, s.pin, s.related, s.edge))
        if t is None:
            continue
        tab = {"index_1": t["index_1_s"], "index_2": t.get("index_2_s"), "values": t["values_s"]}
        out[s.key] = table_value(tab, 1.0, s.slew_rel, None if tab["index_2"] is None else s.slew_con)
    return out


def one_round(cell, st, ports, root, workers, axes, known: dict, corners: dict | None, previous: list | None, log):
    """Tables on `axes`, known entries reused, and the gate's verdict at their unseen points."""
    from .gates.constraints import gate_entries

    specs = specs_on_axes(cell, axes, list(axes))
    new = [s for s in specs if _point(s) not in known]
    want_corners = [] if corners is not None else sorted({(s.pin, s.edge) for s in specs
                                                          if s.kind == "min_pulse_width"})
    starts = _interp_starts(new, previous) if previous else {}
    sr = search_constraints(cell, st, ports, root, workers, new, starts, want_corners, log)
    for s in new:
        r = sr["results"][s.key]
        if "value" not in r:
            raise UchargeError(f"{cell.name}: constraint {s.key} at {s.slew_rel:.4g} s / {s.slew_con:.4g} s gave no "
                               f"value: {r['error']}")
        known[_point(s)] = r["value"]
    if corners is None:
        corners = sr["corners"]
    results = {s.key: {"value": known[_point(s)]} for s in specs}
    tables = constraint_tables(cell, specs, results, corners=corners)
    lib = {"time_scale_s": 1.0, "tables": {
        (t["kind"], t["pin"], t["related"], t["edge"]): {"index_1": t["index_1_s"], "index_2": t.get("index_2_s"),
                                                        "values": t["values_s"]} for t in tables}}
    entries = gate_entries(cell, lib, list(axes))
    gate = decide_entries(cell, st, ports, root, workers, entries, log)
    return tables, corners, gate, entries, sr["transients"] + gate["transients"]


def refine(cell_name: str, netlists: list[str], workers: int, corner: str = "tt_025C_1v80",
           max_rounds: int = MAX_ROUNDS, max_values: int = MAX_VALUES, log=None, kinds: list[str] | None = None) -> dict:
    """Grow each kind's index from the kit's until no unseen point misses on any netlist."""
    from .characterize import subckt_ports
    from .cell import load_cell
    from .project import setup_for
    from .kit import Kit

    log = log or (lambda m: print(m, file=sys.stderr, flush=True))
    kit = Kit()
    cell0 = load_cell(cell_name)
    kinds = kinds or table_kinds(cell0)
    unknown = sorted(set(kinds) - set(table_kinds(cell0)))
    if unknown:
        raise UchargeError(f"{cell0.name} has no constraint table of the kinds {unknown}")
    axes = kit_axes(str(kit.liberty_path(corner)), cell0, kinds)
    state = {}
    for nl in netlists:
        st = setup_for(kit, nl, corner, cell0.name)
        ports = subckt_ports(st.netlist, cell0.name)
        state[nl] = {"st": st, "ports": ports, "cell": load_cell(cell0.name, kit_ports=ports), "known": {},
                     "corners": None, "tables": None}
    history = []
    for rnd in range(1, max_rounds + 1):
        misses, row = [], {"round": rnd, "axes": {k: ([x * 1e9 for x in a[0]], None if a[1] is None else
                                                      [y * 1e9 for y in a[1]]) for k, a in axes.items()}}
        for nl, s in state.items():
            log(f"refine {cell0.short} round {rnd} ({nl})")
            tables, s["corners"], gate, entries, n = one_round(s["cell"], s["st"], s["ports"], "build/runs", workers,
                                                               axes, s["known"], s["corners"], s["tables"], log)
            s["tables"] = tables
            worst = {}
            for label, specs, v in entries:
                r = gate["results"][label]
                k = specs[0].kind
                worst[k] = max(worst.get(k, 0.0), r["ratio"])
                if not r["passed"]:
                    y = None if k == "min_pulse_width" else specs[0].slew_con
                    misses.append((k, specs[0].slew_rel, y))
            row[nl] = {"worst": worst, "misses": sum(1 for lb, _, _ in entries if not gate["results"][lb]["passed"]),
                       "points": len(entries), "transients": n,
                       "corners": {f"{p}:{e}": (None if c is None else c["slew_s"] * 1e9)
                                   for (p, e), c in sorted(s["corners"].items())}}
            log(f"  {nl}: {row[nl]['misses']} of {len(entries)} points miss; worst ratio per kind "
                + ", ".join(f"{k} {w:.3f}" for k, w in sorted(worst.items())))
        history.append(row)
        if not misses:
            return {"axes": axes, "history": history, "passed": True}
        grown = misses_to_axes(axes, misses)
        too_long = [k for k, (r, c) in grown.items() if len(r) > max_values or (c is not None and len(c) > max_values)]
        if too_long:
            return {"axes": axes, "history": history, "passed": False,
                    "reason": f"{', '.join(too_long)} would need more than {max_values} values an axis"}
        axes = grown
    return {"axes": axes, "history": history, "passed": False,
            "reason": f"points still miss after {max_rounds} rounds"}


# ------------------------------------------------------------------------------------------------------------
# Description and report
# ------------------------------------------------------------------------------------------------------------


def _fmt(axis: list[float]) -> str:
    return "[" + ", ".join(f"{x * 1e9:.6g}" for x in axis) + "]"


def description_block(cell: Cell, axes: dict, sample: list[str], chosen_by: dict) -> str:
    """The part of a cell description that refine writes (chosen_by: kind -> text)."""
    lines = [MARKER, "# Each table kind on its own index in ns; the build inserts each netlist's min_pulse_width corner.",
             "[constraints]", "sample = [" + ", ".join(f'"{k}"' for k in sample) + "]"]
    for kind in sorted(axes):
        rel, con = axes[kind]
        lines += ["", f"[constraints.{kind}]", f"related_ns     = {_fmt(rel)}"]
        if con is not None:
            lines.append(f"constrained_ns = {_fmt(con)}")
        text = chosen_by.get(kind, "")
        if '"' in text or "\n" in text:
            raise UchargeError(f"chosen_by of {kind} holds a quote or a line break: {text!r}")
        lines.append(f'chosen_by      = "{text}"')
    left = cell.raw.get("constraints", {}).get("left_out", {})
    if left:
        lines += ["", "# Kinds left out of a library while they miss the constraint gate (signoff/pending).",
                  "[constraints.left_out]"]
        for netlist, kinds in sorted(left.items()):
            lines.append(f"{netlist} = {{ " + ", ".join(f'{k} = "{v}"' for k, v in sorted(kinds.items())) + " }")
    return "\n".join(lines) + "\n"


def write_description(path: Path, block: str) -> None:
    text = path.read_text()
    if MARKER not in text:
        raise UchargeError(f"{path}: no line '{MARKER}' to write the constraint index after")
    head = text[: text.index(MARKER)]
    path.write_text(head + block)


def report_text(cell: Cell, out: dict, command: str, commit: str) -> str:
    """A short report of a refine run: each round's index and figures."""
    lines = [f"# Constraint index of {cell.short}", "",
             f"Generated by `{command}` at commit {commit}; do not edit.",
             f"Result: {'every unseen point passes' if out['passed'] else 'not met: ' + out['reason']}.", "",
             "Each round runs the constraint gate at the unseen points of every table on the index of that round "
             "(worst ratio of |table - direct| to max(5 %, 2 ps) per table kind) and inserts the geometric midpoint "
             "of each interval whose points miss.", ""]
    for row in out["history"]:
        lines += [f"## Round {row['round']}", "", "| kind | related index (ns) | constrained index (ns) |",
                  "|---|---|---|"]
        for k, (r, c) in sorted(row["axes"].items()):
            lines.append(f"| {k} | {', '.join(f'{x:.4g}' for x in r)} | "
                         f"{'' if c is None else ', '.join(f'{y:.4g}' for y in c)} |")
        lines += ["", "| netlist | points | misses | transients | worst ratio per kind | min_pulse_width corner (ns) |",
                  "|---|---|---|---|---|---|"]
        for nl in [k for k in row if k not in ("round", "axes")]:
            d = row[nl]
            corners = ", ".join(f"{k} {'none' if v is None else f'{v:.4g}'}" for k, v in d["corners"].items())
            lines.append(f"| {nl} | {d['points']} | {d['misses']} | {d['transients']} | "
                         + ", ".join(f"{k} {w:.3f}" for k, w in sorted(d["worst"].items())) + f" | {corners} |")
        lines.append("")
    return "\n".join(lines)


def sample_of(path: Path) -> list[str]:
    m = re.search(r"^sample = \[(.*)\]$", path.read_text(), re.M)
    return [] if m is None else [x.strip().strip('"') for x in m.group(1).split(",") if x.strip()]


__all__ = ["refine", "kit_axes", "insert_midpoints", "misses_to_axes", "description_block", "write_description",
           "report_text", "constraint_specs", "dataclasses"]
