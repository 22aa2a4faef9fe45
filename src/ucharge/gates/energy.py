# ------------------------------------------------------------------------------------------------------------
# energy.py  Energy gate: switching events against ngspice
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import sys

from ..characterize import plan_event
from ..jobs import deck_job
from ..libread import read_cell_power
from ..ngspice import cores, run_jobs
from .common import e_lib, emit, gate_setup, parser, run_main, unseen_2d, worst

# error bound, max(5 %, 1 fJ)
REL, ABS_J = 0.05, 1e-15


def energy_ratio(e_lib_j: float, e_sim_j: float) -> float:
    """|E_lib - E_sim| / max(5 % of |E_sim|, 1 fJ), at most 1 within the bound."""
    return abs(e_lib_j - e_sim_j) / max(REL * abs(e_sim_j), ABS_J)


def main() -> None:
    ap = parser("Energy gate: switching events at unseen points against ngspice")
    ap.add_argument("--pins", nargs="+", default=None,
                    help="related pins of the output arcs to check (default: every one; a cell whose arcs have "
                         "several related pins gets one bench per pin)")
    args = ap.parse_args()
    st, cell, ports, runs = gate_setup(args.cell)
    arcs = sorted(cell.output_arcs().items())
    related = sorted({rel for (_, rel, _), _ in arcs})
    pins = args.pins or related
    unknown = [p for p in pins if p not in related]
    if unknown:
        raise SystemExit(f"gate failed: {cell.name} has no output arc related to {unknown}")
    power = read_cell_power(args.lib, cell.name)

    # one deck per output arc event
    slews = [s * 1e-9 for s in cell.index["slew_ns"]]
    loads = [c * 1e-12 for c in cell.index["load_pf"]]
    jobs, meta = [], []
    for (o, rel, oedge), evs in arcs:
        if rel not in pins:
            continue
        for ev in evs:
            pts = []
            for k, (s, c) in enumerate(unseen_2d(slews, loads)):
                ld = {x: cell.index["hold_load_pf"] * 1e-12 for x in cell.outputs}
                ld[o] = c
                pts.append(plan_event(cell, st, ev, s, ld, f"u{k}", {}))
            job = deck_job("arc.sp", f"{cell.short} energy gate {rel}->{o} {oedge} {ev.key}", cell, ports, st, pts, runs)
            job.context["pulses"] = False
            jobs.append(job)
            meta.append((ev, {p.name: p for p in pts}))
    out = run_jobs(jobs, args.jobs or cores())

    # ratios against the Liberty
    ratios = []
    for (ev, pts), r in zip(meta, out):
        for res in r["results"]:
            if res.get("reference"):
                continue
            if "error" in res:
                raise SystemExit(f"gate failed: {ev.key} point {res['name']}: {res['error']}")
            p = pts[res["name"]]
            e_sim = res["energy"]
            e_l = e_lib(power, ev.pin, ev.edge, ev.values, p.slew, p.loads, ev.switching, st.vdd)
            ratio = energy_ratio(e_l, e_sim)
            print(f"  {ev.key} slew {p.slew * 1e12:.1f} ps loads {p.loads}: ngspice {e_sim * 1e15:.3f} fJ, "
                  f"Liberty {e_l * 1e15:.3f} fJ, ratio {ratio:.3f}", file=sys.stderr)
            ratios.append((f"{ev.key} {res['name']}", ratio))

    if not ratios:
        raise SystemExit("gate failed: no switching event was checked")
    emit("points", len(ratios))
    emit("worst_ratio", worst(ratios, "energy gate ratio")[1])


if __name__ == "__main__":
    run_main(main)
