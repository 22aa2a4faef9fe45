# ------------------------------------------------------------------------------------------------------------
# constraints.py  Constraint gate: tables at unseen points against ngspice
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import sys
from collections import defaultdict

from .. import UchargeError
from ..constraints import ABS_S, REL, constraint_specs, decide_entries, ratio
from ..libread import read_constraints, table_value
from ..ngspice import cores
from .common import emit, gate_setup, midpoints, parser, run_main, unseen_2d, worst

__all__ = ["ABS_S", "REL", "ratio", "read_constraints", "table_value", "gate_entries", "main"]


def gate_entries(cell, lib: dict, kinds: list[str] | None) -> list[tuple[str, list, float]]:
    """(label, variant searches, table value) at each unseen point of the cell's tables of `kinds`."""
    ts = lib["time_scale_s"]

    # variants of each table
    groups = defaultdict(list)
    for g in constraint_specs(cell, 1, 1):
        if kinds is None or g.kind in kinds:
            groups[(g.kind, g.pin, g.related, g.edge)].append(g)
    if not groups:
        raise UchargeError(f"{cell.name}: no constraint table of the kinds {kinds}")

    # points from the written index, corner included
    entries = []
    for key, variants in sorted(groups.items()):
        kind, pin, related, edge = key
        t = lib["tables"].get(key)
        if t is None:
            raise UchargeError(f"the Liberty has no {kind} {edge}_constraint on {cell.name} pin {pin}")
        rel = [x * ts for x in t["index_1"]]
        if t["index_2"] is None:
            points = [(x, None) for x in midpoints(rel)]
        else:
            points = unseen_2d(rel, [y * ts for y in t["index_2"]])
        for k, (x, y) in enumerate(points):
            label = f"{kind} {pin} {edge} at {x * 1e12:.1f} ps" + (f" / {y * 1e12:.1f} ps" if y is not None else "")
            specs = [dataclasses.replace(g, i=k, j=k, slew_rel=x, slew_con=x if y is None else y) for g in variants]
            entries.append((label, specs, table_value(t, ts, x, y)))
    return entries


def main() -> None:
    ap = parser("Constraint tables at unseen points against ngspice: worst |table - direct| / max(5 %, 2 ps).")
    ap.add_argument("--kinds", default=None, help="comma-separated timing types (default: every one the cell has)")
    args = ap.parse_args()
    st, cell, ports, runs = gate_setup(args.cell)
    lib = read_constraints(args.lib, cell.name)
    kinds = args.kinds.split(",") if args.kinds else None
    entries = gate_entries(cell, lib, kinds)
    out = decide_entries(cell, st, ports, runs, args.jobs or cores(), entries)

    # figures per point and table
    figures, per_table, misses = [], defaultdict(list), 0
    for label, specs, v in entries:
        r = out["results"][label]
        if r["passed"]:
            how = f"inside its tolerance ends, threshold near {r['estimate_s'] * 1e12:.2f} ps"
        else:
            misses += 1
            how = f"MISS, direct {r['direct_s'] * 1e12:.2f} ps"
        print(f"  {label}: table {v * 1e12:.2f} ps, {how}, ratio {r['ratio']:.3f}", file=sys.stderr)
        figures.append((label, r["ratio"]))
        per_table[label.split(" at ")[0]].append((label, r["ratio"]))
    for table, figs in sorted(per_table.items()):
        label, w = worst(figs, f"constraint ratio of {table}")
        print(f"  worst of table {table}: ratio {w:.3f} ({len(figs)} points)", file=sys.stderr)
    label, w = worst(figures, "constraint ratio")
    print(f"  worst: {label}", file=sys.stderr)
    emit("points", len(figures))
    emit("misses", misses)
    emit("transients", out["transients"])
    emit("worst_ratio", w)


if __name__ == "__main__":
    run_main(main)
