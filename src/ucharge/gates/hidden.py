# ------------------------------------------------------------------------------------------------------------
# hidden.py  Hidden-power gate: each hidden state against ngspice
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import sys

from ..characterize import plan_event
from ..jobs import deck_job
from ..libread import read_cell_power
from ..ngspice import cores, run_jobs
from .common import e_lib, emit, gate_setup, midpoints, parser, run_main, worst


def hidden_worst(errors) -> tuple[dict[str, float], tuple[str, float]]:
    """Worst |error| (J) of each state and worst point overall, from (state key, point name, error) triples."""
    errors = list(errors)
    by_state: dict[str, list] = {}
    for key, name, err in errors:
        by_state.setdefault(key, []).append((name, err))
    per_state = {k: worst(v, f"hidden error of {k}")[1] for k, v in by_state.items()}
    return per_state, worst([(name, err) for _, name, err in errors], "hidden error")


def main() -> None:
    ap = parser("Hidden-power gate: every hidden state at unseen slews against the written Liberty")
    ap.add_argument("--pins", nargs="+", default=None,
                    help="moving input pins to check (default: every input; a cell with many hidden states is split "
                         "into one bench per pin)")
    args = ap.parse_args()
    st, cell, ports, runs = gate_setup(args.cell)
    pins = args.pins or cell.inputs
    unknown = [p for p in pins if p not in cell.inputs]
    if unknown:
        raise SystemExit(f"gate failed: {cell.name} has no input pins {unknown}")
    power = read_cell_power(args.lib, cell.name)

    # one deck per moving pin, hidden states at unseen slews
    slews = midpoints([s * 1e-9 for s in cell.index["slew_ns"]])
    hold = {x: cell.index["hold_load_pf"] * 1e-12 for x in cell.outputs}
    jobs, meta = [], []
    for pin in pins:
        evs = [e for e in cell.hidden_events() if e.pin == pin]
        if not evs:
            raise SystemExit(f"gate failed: {cell.name} pin {pin} has no hidden event")
        pts, evmap = [], {}
        for ev in evs:
            for k, s in enumerate(slews):
                name = f"{ev.key}_{k}"
                pts.append(plan_event(cell, st, ev, s, dict(hold), name, {}))
                evmap[name] = ev
        job = deck_job("arc.sp", f"{cell.short} hidden gate {pin}", cell, ports, st, pts, runs)
        job.context["pulses"] = False
        jobs.append(job)
        meta.append((evmap, {p.name: p for p in pts}))
    out = run_jobs(jobs, args.jobs or cores())

    # errors against the Liberty
    errors = []
    for (evmap, pts), r in zip(meta, out):
        for res in r["results"]:
            if res.get("reference"):
                continue
            if "error" in res:
                raise SystemExit(f"gate failed: point {res['name']}: {res['error']}")
            ev, p = evmap[res["name"]], pts[res["name"]]
            e_l = e_lib(power, ev.pin, ev.edge, ev.values, p.slew, p.loads, ev.switching, st.vdd)
            errors.append((ev.key, res["name"], abs(e_l - res["energy"])))

    if not errors:
        raise SystemExit("gate failed: no hidden event was checked")
    per_state, (_, worst_err) = hidden_worst(errors)
    for k in sorted(per_state):
        print(f"  {k}: worst error {per_state[k] * 1e15:.3f} fJ over {len(slews)} slews", file=sys.stderr)
    emit("states", len(per_state))
    emit("points", len(errors))
    emit("worst_error_fj", worst_err * 1e15)


if __name__ == "__main__":
    run_main(main)
