# ------------------------------------------------------------------------------------------------------------
# pulses.py  Pulses gate: charge slope and summed dQ
# ------------------------------------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------------------------------------
# Charge slope
# ------------------------------------------------------------------------------------------------------------

def slope_error_pct(loads, charges, vdd: float) -> float:
    """|slope of charge against load - VDD| / VDD in %."""
    slope, _ = charging_slope(loads, charges)
    return abs(slope - vdd) / vdd * 100


def worst_slope_error(arcs, vdd: float) -> tuple[str, float]:
    """Arc whose charge slope against load is farthest from VDD, and that distance in %."""
    # arcs: (label, loads in F, measured charges in C) of each output-rise arc
    if not arcs:
        raise UchargeError("charge slope: no output-rise arc to check")
    return worst([(label, slope_error_pct(loads, q, vdd)) for label, loads, q in arcs], "charge slope error")


def charge_slope(st, cell, ports, runs, jobs_n) -> float:
    """Worst slope error in % over the output-rise arcs, fastest slew, whole load index."""
    # The integrated charge is fitted, not the charging triangle, whose dQ of VDD x (C_load + C_out) has slope VDD
    # by construction.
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


# ------------------------------------------------------------------------------------------------------------
# Summed dQ against the Liberty
# ------------------------------------------------------------------------------------------------------------

def _label(pin, rel, edge, when, s_ns, c_pf) -> str:
    return f"{pin} {rel or '-'} {edge}{' when ' + when if when else ''} at {s_ns} ns {c_pf} pF"


def dq_errors(cell, power, pulses_path, vdd) -> list[tuple[str, float]]:
    """Label and % error of VDD x summed dQ against the Liberty energy, per event row set of the pulse table."""
    rows = [r for r in read_pulses(pulses_path) if r["cell"] == cell.name]
    if not rows:
        raise UchargeError(f"{pulses_path}: no rows of {cell.name}")

    # dQ summed per event and grid point
    sets = defaultdict(float)
    seen = set()
    for r in rows:
        key = (r["pin"], r["related_pin"], r["edge"], r["when"], r["index_1_ns"], r["index_2_pf"])
        if key + (r["component"],) in seen:
            raise UchargeError(f"{pulses_path}: two {r['component']} rows for {_label(*key)}")
        seen.add(key + (r["component"],))
        sets[key] += r["dq_fc"] * 1e-15

    # event and error of each row set
    errors = []
    events = cell.events()
    hidden = [e for e in events if e.hidden]
    for (pin, rel, edge, when, s_ns, c_pf), dq in sorted(sets.items()):
        if rel:  # output arc: pin and edge of the output, when its side state
            ev = [e for e in events if e.pin == rel and (pin, edge) in e.switching and holds(when or None, e.values)]
            if len(ev) != 1:
                raise UchargeError(f"{pulses_path}: no single event of {rel} makes {pin} {edge} when {when}")
            ev = ev[0]
        else:  # hidden group: any state of the group gives its energy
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


# ------------------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------------------

def main() -> None:
    ap = parser("Pulses gate: charge slope against VDD and summed dQ against the Liberty")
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
