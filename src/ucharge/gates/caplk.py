# ------------------------------------------------------------------------------------------------------------
# caplk.py  Capacitance and leakage gate against ngspice
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import sys
from pathlib import Path

from .. import UchargeError
from ..cell import when_of
from ..characterize import plan_event, plan_leakage
from ..jobs import deck_job
from ..kit import cut_group, find_groups, group_to_dict, read_header_file
from ..ngspice import cores, run_jobs
from .common import emit, gate_setup, midpoints, parser, run_main, worst


def read_cap_leak(lib_path: str, cell: str, corner: str = "tt_025C_1v80") -> dict:
    """Rise and fall capacitance per input pin (F) and leakage per `when` (W) of `cell`."""
    from liberty.parser import parse_liberty

    text = Path(lib_path).read_text()
    hdr = read_header_file(lib_path, corner)  # ucharge's header, read as the kit's
    cap_scale = hdr.scale("capacitance")
    leak_scale = hdr.scale("leakage_power")
    g = group_to_dict(parse_liberty(cut_group(text, "cell", cell, lib_path)), lib_path)

    # input pin capacitance
    caps = {}
    for pin in find_groups(g, "pin"):
        a = pin["attributes"]
        if a.get("direction") != "input":
            continue
        try:
            caps[pin["args"][0]] = {"rise": float(a["rise_capacitance"]) * cap_scale,
                                    "fall": float(a["fall_capacitance"]) * cap_scale}
        except KeyError as e:
            raise UchargeError(f"{lib_path}: {cell} pin {pin['args'][0]} has no {e.args[0]}") from None

    # leakage per state
    leak = {}
    for lg in find_groups(g, "leakage_power"):
        a = lg["attributes"]
        if "when" not in a or "value" not in a:
            raise UchargeError(f"{lib_path}: {cell} leakage_power without when or value")
        leak[a["when"]] = float(a["value"]) * leak_scale
    if not caps or not leak:
        raise UchargeError(f"{lib_path}: {cell} has no input capacitance or no leakage_power")
    return {"caps": caps, "leakage": leak}


def error_pct(lib: float, direct: float) -> float:
    if direct == 0:
        raise UchargeError("a direct value of zero has no relative error")
    return abs(lib - direct) / abs(direct) * 100


def main() -> None:
    args = parser("Capacitance and leakage gate: pin capacitance and leakage per state against ngspice").parse_args()
    st, cell, ports, runs = gate_setup(args.cell)
    lib = read_cap_leak(args.lib, cell.name, st.corner)

    # capacitance on each pin's first hidden event, outputs holding
    slews = midpoints([s * 1e-9 for s in cell.index["slew_ns"]])
    hold = {o: cell.index["hold_load_pf"] * 1e-12 for o in cell.outputs}
    hidden = cell.hidden_events()
    pts, meta = [], {}
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            ev = next(e for e in hidden if e.pin == pin and e.edge == edge)
            for k, s in enumerate(slews):
                name = f"c_{pin}_{edge}_{k}"
                pts.append(plan_event(cell, st, ev, s, dict(hold), name, {}))
                meta[name] = (pin, edge, s)
    job_c = deck_job("capacitance.sp", f"{cell.short} capacitance gate", cell, ports, st, pts, runs)
    job_c.context["pulses"] = False

    # leakage of every state
    lpts = [plan_leakage(cell, st, s, f"l{k}") for k, s in enumerate(cell.leakage_states())]
    job_l = deck_job("leakage.sp", f"{cell.short} leakage gate", cell, ports, st, lpts, runs)
    rc, rl = run_jobs([job_c, job_l], args.jobs or cores())

    # figures
    figures = []
    for r in rc["results"]:
        if r.get("reference"):
            continue
        if "error" in r:
            raise UchargeError(f"capacitance point {r['name']}: {r['error']}")
        pin, edge, s = meta[r["name"]]
        e = error_pct(lib["caps"][pin][edge], r["pin_cap"])
        figures.append((f"capacitance {pin} {edge} at {s * 1e12:.1f} ps", e))
        print(f"  {pin} {edge} at {s * 1e12:.1f} ps: Liberty {lib['caps'][pin][edge] * 1e15:.4f} fF, "
              f"ngspice {r['pin_cap'] * 1e15:.4f} fF, {e:.2f} %", file=sys.stderr)
    for k, s in enumerate(cell.leakage_states()):
        r = next(x for x in rl["results"] if x["name"] == f"l{k}")
        if "error" in r:
            raise UchargeError(f"leakage state {k}: {r['error']}")
        when = when_of(s, cell.variables)
        if when not in lib["leakage"]:
            raise UchargeError(f"{args.lib}: no leakage_power when {when}")
        e = error_pct(lib["leakage"][when], r["leakage_w"])
        figures.append((f"leakage {when}", e))
        print(f"  leakage {when}: Liberty {lib['leakage'][when] * 1e12:.3f} pW, ngspice {r['leakage_w'] * 1e12:.3f} pW,"
              f" {e:.2f} %", file=sys.stderr)

    label, w = worst(figures, "capacitance and leakage error")
    print(f"  worst: {label}", file=sys.stderr)
    emit("points", len(figures))
    emit("worst_error_pct", w)


if __name__ == "__main__":
    run_main(main)
