"""Constraint gate (architecture section 9; specification: setup, hold, recovery, removal and minimum pulse width at
points the tables never saw, within 5 % or 2 ps of a direct search by the same definition).

Every constraint table of the cell in the written Liberty is read; at the fixed unseen points (2-D tables: the
diagonal of geometric midpoints, the two off-diagonal corners and the grid lines, as gates.common.unseen_2d lists
them; 1-D tables: the midpoint of every interval) the same search as the characteriser's runs directly in ngspice on signoff's netlist and
models, and the table's interpolated value is compared with it. Figure: the worst ratio of |error| to
max(5 % of the direct value, 2 ps), bounded by 1."""

from __future__ import annotations

import sys
from pathlib import Path

from .. import UchargeError
from ..constraints import Spec, constraint_specs, constraint_tables, search_constraints
from ..kit import cut_group, find_groups, group_to_dict
from ..libread import read_cell_power
from ..ngspice import cores
from ..nldm import lookup1, lookup2
from .common import emit, gate_setup, midpoints, parser, run_main, unseen_2d, worst

REL, ABS_S = 0.05, 2e-12


def read_constraints(lib_path: str, cell: str) -> dict:
    """(kind, pin, related, edge) -> table {index_1, index_2, values} in the file's units, with the time scale."""
    text = Path(lib_path).read_text()
    from liberty.parser import parse_liberty

    power = read_cell_power(lib_path, cell)  # checks the header and gives the time scale
    group = group_to_dict(parse_liberty(cut_group(text, "cell", cell, lib_path)), lib_path)
    out = {}
    for pin in find_groups(group, "pin"):
        for tg in find_groups(pin, "timing"):
            kind = tg["attributes"].get("timing_type")
            if kind not in ("setup_rising", "hold_rising", "min_pulse_width", "recovery_rising", "removal_rising"):
                continue
            rel = tg["attributes"].get("related_pin")
            for edge in ("rise", "fall"):
                for t in find_groups(tg, f"{edge}_constraint"):
                    a = t["attributes"]
                    if "index_1" not in a or "values" not in a:
                        raise UchargeError(f"{lib_path}: {cell} pin {pin['args'][0]} {kind} {edge}: no index or values")
                    out[(kind, pin["args"][0], rel, edge)] = {
                        "index_1": [float(x) for x in a["index_1"]], "index_2": [float(x) for x in a["index_2"]]
                        if "index_2" in a else None, "values": a["values"]}
    if not out:
        raise UchargeError(f"{lib_path}: {cell} has no constraint table")
    return {"tables": out, "time_scale_s": power["time_scale_s"]}


def table_value(t: dict, scale: float, x: float, y: float | None) -> float:
    import numpy as np

    vals = np.asarray(t["values"], dtype=float)
    if t["index_2"] is None:
        return float(lookup1(t["index_1"], vals.ravel(), x / scale)) * scale
    return float(lookup2(t["index_1"], t["index_2"], vals, x / scale, y / scale)) * scale


def ratio(lib_s: float, direct_s: float) -> float:
    return abs(lib_s - direct_s) / max(REL * abs(direct_s), ABS_S)


def main() -> None:
    args = parser(__doc__).parse_args()
    st, cell, ports, runs = gate_setup(args.cell)
    lib = read_constraints(args.lib, cell.name)
    idx = [x * 1e-9 for x in cell.index["constraint_ns"]]
    pts2 = unseen_2d(idx, idx)
    pts1 = midpoints(idx)
    grid = constraint_specs(cell, 1, 1)
    specs, where = [], {}
    rel_s, con_s = [], []
    for k, (sr, sc) in enumerate(pts2):  # 2-D tables: related and constrained slews of point k at index k
        rel_s.append(sr)
        con_s.append(sc)
        for g in grid:
            if g.kind != "min_pulse_width":
                s = Spec(g.kind, g.pin, g.related, g.edge, k, k, g.variant)
                specs.append(s)
                where[s.key] = (sr, sc)
    for m, sr in enumerate(pts1):  # 1-D tables after them
        k = len(pts2) + m
        rel_s.append(sr)
        con_s.append(sr)
        for g in grid:
            if g.kind == "min_pulse_width":
                s = Spec(g.kind, g.pin, g.related, g.edge, k, 0, g.variant)
                specs.append(s)
                where[s.key] = (sr, None)
    # the direct search starts from a bracket of the allowed error around the table's value: its ends must pass and
    # fail as the definition says, and the search then narrows to 0.5 ps inside it; where that check fails (the
    # direct value lies outside the allowed error), the search runs again from the characteriser's own bracket so
    # that the figure is the measured error
    def table_of(s):
        x, y = where[s.key]
        t = lib["tables"].get((s.kind, s.pin, s.related, s.edge))
        if t is None:
            raise UchargeError(f"{args.lib}: no {s.kind} {s.edge}_constraint on {cell.name} pin {s.pin}")
        return table_value(t, lib["time_scale_s"], x, y)

    narrow = {}
    for s in specs:
        v = table_of(s)
        allowed = max(REL * abs(v), ABS_S) * 1.2  # a little wider than the limit, so a value just past it is measured
        narrow[s.key] = (v - allowed, v + allowed)
    jobs = args.jobs or cores()
    sr_res = search_constraints(cell, st, ports, runs, jobs, specs, rel_s, con_s, brackets=narrow)
    again = [s for s in specs if "value" not in sr_res["results"][s.key]]
    transients = sr_res["transients"]
    if again:
        print(f"  {len(again)} direct searches outside the narrowed bracket: searched from the full bracket",
              file=sys.stderr)
        more = search_constraints(cell, st, ports, runs, jobs, again, rel_s, con_s)
        sr_res["results"].update(more["results"])
        transients += more["transients"]
    sr_res["transients"] = transients
    bad = {k: v for k, v in sr_res["results"].items() if "value" not in v}
    if bad:
        k, v = sorted(bad.items())[0]
        raise UchargeError(f"direct search {k} gave no value: {v.get('error')}")
    figures, per_table = [], {}
    # the worst of an entry's variants (side values, captured value, clock level), as the table holds
    direct: dict = {}
    for s in specs:
        key = (s.kind, s.pin, s.related, s.edge, where[s.key])
        direct[key] = max(direct.get(key, -1.0), sr_res["results"][s.key]["value"])
    for (kind, pin, rel, edge, (x, y)), d in sorted(direct.items(), key=lambda kv: str(kv[0])):
        t = lib["tables"].get((kind, pin, rel, edge))
        if t is None:
            raise UchargeError(f"{args.lib}: no {kind} {edge}_constraint on {cell.name} pin {pin}")
        v = table_value(t, lib["time_scale_s"], x, y)
        r = ratio(v, d)
        label = f"{kind} {pin} {edge} at {x * 1e12:.1f} ps" + (f" / {y * 1e12:.1f} ps" if y is not None else "")
        print(f"  {label}: table {v * 1e12:.2f} ps, direct {d * 1e12:.2f} ps, ratio {r:.3f}", file=sys.stderr)
        figures.append((label, r))
        per_table.setdefault(f"{kind} {pin} {edge}", []).append((label, r))
    for table, figs in sorted(per_table.items()):
        label, w = worst(figs, f"constraint ratio of {table}")
        print(f"  worst of table {table}: ratio {w:.3f} ({len(figs)} points)", file=sys.stderr)
    label, w = worst(figures, "constraint ratio")
    print(f"  worst: {label}", file=sys.stderr)
    emit("points", len(figures))
    emit("transients", sr_res["transients"])
    emit("worst_ratio", w)


if __name__ == "__main__":
    run_main(main)
