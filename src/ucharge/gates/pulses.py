"""Pulses gate (architecture section 9; the paper's section 3.3).

1. Charging: in the gate's own ngspice runs on signoff's netlist and models, every output-rise event at the fastest
   index slew over the whole load index; the slope of the integrated supply charge of the event (before any split
   into components) against load is compared with VDD. Figure `charge_slope_error_pct`, bounded by 2 %. (A review
   case of the plan: a charging component written as VDD x (C_load + C_out) has slope VDD by construction, so the
   check takes the measured charge.)
2. Summed dQ: for every event row set of the written pulse table, VDD x the sum of its components' dQ against the
   energy that a power tool adds from the written Liberty for that event (section 6). Figure
   `dq_energy_error_pct`, the worst relative error, bounded by 1 %. A unit written wrong in the table fails here.
"""

from __future__ import annotations

import sys
from collections import defaultdict

from .. import UchargeError
from ..characterize import plan_event
from ..jobs import deck_job
from ..libread import read_cell_power
from ..ngspice import cores, run_jobs
from ..pulse import charging_slope
from ..pulsetable import read_pulses
from .common import e_lib, emit, gate_setup, holds, parser, run_main, worst


def slope_error_pct(loads, charges, vdd: float) -> float:
    """|slope of charge against load - VDD| / VDD in %."""
    slope, _ = charging_slope(loads, charges)
    return abs(slope - vdd) / vdd * 100


def worst_slope_error(arcs, vdd: float) -> tuple[str, float]:
    """From (arc label, loads in F, measured charges in C) of each output-rise arc: the arc whose slope of charge
    against load is farthest from VDD, and that distance in %. Ties go to the least label; no arc raises."""
    if not arcs:
        raise UchargeError("charge slope: no output-rise arc to check")
    return worst([(label, slope_error_pct(loads, q, vdd)) for label, loads, q in arcs], "charge slope error")


def charge_slope(st, cell, ports, runs, jobs_n) -> float:
    s0 = cell.index["slew_ns"][0] * 1e-9
    loads = [c * 1e-12 for c in cell.index["load_pf"]]
    arcs = []
    for (o, rel, oedge), evs in sorted(cell.output_arcs().items()):
        if oedge != "rise":
            continue
        for ev in evs:
            pts = []
            for j, c in enumerate(loads):
                ld = {x: cell.index["hold_load_pf"] * 1e-12 for x in cell.outputs}
                ld[o] = c
                pts.append(plan_event(cell, st, ev, s0, ld, f"c{j}", {}))
            job = deck_job("arc.sp", f"{cell.short} pulses gate {rel}->{o} rise {ev.key}", cell, ports, st, pts, runs)
            job.context["pulses"] = False
            r = run_jobs([job], jobs_n)[0]
            rows = {x["name"]: x for x in r["results"] if not x.get("reference")}
            bad = [x for x in rows.values() if "error" in x]
            if bad:
                raise UchargeError(f"{ev.key}: {bad[0]['name']}: {bad[0]['error']}")
            q = [rows[f"c{j}"]["charge"] for j in range(len(loads))]
            slope, _ = charging_slope(loads, q)
            print(f"  {rel}->{o} rise {ev.key}: slope of charge against load {slope:.5f} V (VDD {st.vdd} V)",
                  file=sys.stderr)
            arcs.append((f"{rel}->{o} rise {ev.key}", loads, q))
    if not arcs:
        raise UchargeError(f"{cell.name} has no output-rise arc to check")
    return worst_slope_error(arcs, st.vdd)[1]


def _label(pin, rel, edge, when, s_ns, c_pf) -> str:
    return f"{pin} {rel or '-'} {edge}{' when ' + when if when else ''} at {s_ns} ns {c_pf} pF"


def dq_errors(cell, power, pulses_path, vdd) -> list[tuple[str, float]]:
    """For every event row set of the pulse table (one event at one grid point): a label and the relative error in %
    of VDD x the sum of its components' dQ against what a power tool adds from the Liberty `power` for that event."""
    rows = [r for r in read_pulses(pulses_path) if r["cell"] == cell.name]
    if not rows:
        raise UchargeError(f"{pulses_path}: no rows of {cell.name}")
    sets = defaultdict(float)
    seen = set()
    for r in rows:
        key = (r["pin"], r["related_pin"], r["edge"], r["when"], r["index_1_ns"], r["index_2_pf"])
        if key + (r["component"],) in seen:
            raise UchargeError(f"{pulses_path}: two {r['component']} rows for {_label(*key)}")
        seen.add(key + (r["component"],))
        sets[key] += r["dq_fc"] * 1e-15
    errors = []
    events = cell.events()
    hidden = [e for e in events if e.hidden]
    for (pin, rel, edge, when, s_ns, c_pf), dq in sorted(sets.items()):
        if rel:  # output arc: pin is the output, edge its edge, when the side state of the arc
            ev = [e for e in events if e.pin == rel and (pin, edge) in e.switching and holds(when or None, e.values)]
            if len(ev) != 1:
                raise UchargeError(f"{pulses_path}: no single event of {rel} makes {pin} {edge} when {when}")
            ev = ev[0]
        else:  # hidden group: pin moves; any state of the group gives the group's energy
            ev = [e for e in hidden if e.pin == pin and e.edge == edge and holds(when or None, e.values)]
            if not ev:
                raise UchargeError(f"{pulses_path}: no hidden event of {pin} {edge} when {when}")
            ev = ev[0]
        loads = {x: cell.index["hold_load_pf"] * 1e-12 for x in cell.outputs}
        for o, _ in ev.switching:
            loads[o] = c_pf * 1e-12
        e_l = e_lib(power, ev.pin, ev.edge, ev.values, s_ns * 1e-9, loads, ev.switching, vdd)
        if e_l == 0:
            raise UchargeError(f"Liberty energy of {ev.key} is zero; no relative error")
        err = abs(vdd * dq - e_l) / abs(e_l) * 100
        errors.append((_label(pin, rel, edge, when, s_ns, c_pf), err))
    return errors


def dq_energy(cell, power, pulses_path, vdd) -> tuple[float, int]:
    """The worst relative error in % of :func:`dq_errors` and the number of event row sets."""
    errors = dq_errors(cell, power, pulses_path, vdd)
    return worst(errors, f"{pulses_path}: dq against energy")[1], len(errors)


def main() -> None:
    ap = parser(__doc__)
    ap.add_argument("--pulses", required=True, help="the pulse table ucharge wrote")
    args = ap.parse_args()
    st, cell, ports, runs = gate_setup(args.cell)
    power = read_cell_power(args.lib, cell.name)
    worst_dq, n = dq_energy(cell, power, args.pulses, st.vdd)
    emit("events", n)
    emit("dq_energy_error_pct", worst_dq)
    emit("charge_slope_error_pct", charge_slope(st, cell, ports, runs, args.jobs or cores()))


if __name__ == "__main__":
    run_main(main)
