"""Constraint tables (architecture section 5): setup_rising, hold_rising and min_pulse_width, by the clock-to-output
degradation definition, searched with `search.run` (design review B2).

Definition of a passing probe: every output takes its expected value; where an output switches, its delay from the
clock edge that makes it switch is at most 110 % of the delay with ample margin (the kit's
violation_delay_degrade_pct of 10, written in each of its timing groups); where an output should stay still, it
never moves by more than 10 % of VDD at any time in the run (the second plan review, item 1: a runt pulse on a clock
gate's output fails the point even though its final value is right).

Separations are between the scheduled 50 % crossings of the straight input ramps: setup, the data edge this far
before the clock edge; hold, the data edge this far after it; a pulse width, from the pulse's first 50 % crossing to
its second. A pulse narrower than its ramps' 0-100 % time never reaches the rails; the search starts at that time,
and where the cell passes there the pulse width is that time (the least full-swing pulse).
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass

import numpy as np

from . import UchargeError
from .cell import Cell, Expr
from .deck import GAP, GAP_LOADED_PER_F, T_FIRST, Point, _ceil_ps, event_vectors, ramp_points
from .search import Probe, Search, run

DEGRADE = 0.10  # violation_delay_degrade_pct / 100
TOL = 0.5e-12
MAX_ROUNDS = 12
BRACKET = 2.0e-9  # a 2 ns bracket needs 12 bisection rounds to 0.5 ps
AFTER = 3.0e-9  # analysis time after the last edge
TMAX = 2e-12


@dataclass(frozen=True)
class Spec:
    """One constraint search: its table, entry and data edge."""

    kind: str  # 'setup_rising' | 'hold_rising' | 'min_pulse_width'
    pin: str  # constrained pin (data or enable; the clock for min_pulse_width)
    related: str  # clock pin
    edge: str  # data edge ('rise'/'fall'); for min_pulse_width the pulse ('rise' = high pulse, 'fall' = low pulse)
    i: int  # related (clock) slew index
    j: int  # constrained slew index (0 for min_pulse_width)
    variant: int = 0  # for min_pulse_width: the data value captured (both are searched, the worst kept)

    @property
    def key(self) -> str:
        return f"{self.kind}:{self.pin}:{self.edge}:{self.i}:{self.j}:{self.variant}"


def constraint_specs(cell: Cell, n_rel: int, n_con: int) -> list[Spec]:
    """The searches of a cell's constraint tables (grid points)."""
    out = []
    if cell.kind == "ff":
        clk = cell.storage["clocked_on"]
        data = sorted(Expr(cell.storage["next_state"]).names() - {clk})
        for d in data:
            for kind in ("setup_rising", "hold_rising"):
                for edge in ("rise", "fall"):
                    out += [Spec(kind, d, clk, edge, i, j) for i in range(n_rel) for j in range(n_con)]
        for edge in ("rise", "fall"):
            out += [Spec("min_pulse_width", clk, clk, edge, i, 0, v) for i in range(n_rel) for v in (0, 1)]
    elif cell.kind == "latch":
        (clk,) = sorted(Expr(cell.storage["enable"]).names())
        data = sorted(Expr(cell.storage["data_in"]).names())
        for d in data:
            for kind in ("setup_rising", "hold_rising"):
                for edge in ("rise", "fall"):
                    out += [Spec(kind, d, clk, edge, i, j) for i in range(n_rel) for j in range(n_con)]
        out += [Spec("min_pulse_width", clk, clk, "fall", i, 0, 1) for i in range(n_rel)]
    else:
        raise UchargeError(f"{cell.name}: no constraints for kind {cell.kind!r}")
    return out


@dataclass
class Plan:
    """The stimulus of one probe: the state before, the edges (pin, edge, slew, 50 % time), what is expected."""

    state: dict
    edges: list  # [(pin, 'rise'|'fall', slew_s, t50)]
    ref_edge: int  # index of the clock edge that makes the output switch (or that should leave it still)
    expect: dict  # output -> 'rise' | 'fall' | 'hold'


def _after(cell: Cell, state: dict, pin: str, value: int) -> tuple[dict, int]:
    inputs = {p: state[p] for p in cell.inputs}
    new = dict(inputs)
    new[pin] = value
    stored = cell.next_stored(inputs, new, state["__stored__"])
    return new, stored


def probe_plan(cell: Cell, spec: Spec, sep: float, slews_rel: list[float], slews_con: list[float]) -> Plan:
    """The stimulus of one probe of `spec` at separation `sep` (seconds)."""
    sc = slews_rel[spec.i]
    sd = slews_con[spec.j] if spec.kind != "min_pulse_width" else sc
    clk, d = spec.related, spec.pin
    t0 = 0.0  # the clock edge's 50 % time, shifted later by the caller
    if spec.kind in ("setup_rising", "hold_rising"):
        new = 1 if spec.edge == "rise" else 0
        old = 1 - new
        if cell.kind == "ff":
            # setup: the new value is captured; hold: the old value is captured (the data moves after the clock)
            captured = new if spec.kind == "setup_rising" else old
            stored = 1 - captured
        else:  # latch: transparent while the clock is low, so it holds the data's old value before the edges
            captured = new if spec.kind == "setup_rising" else old
            stored = old
        state = {clk: 0, d: old, "__stored__": stored}
        for p in cell.inputs:
            state.setdefault(p, 0)
        t_data = t0 - sep if spec.kind == "setup_rising" else t0 + sep
        edges = [(d, spec.edge, sd, t_data), (clk, "rise", sc, t0)]
        edges.sort(key=lambda e: e[3])
        ref = next(k for k, e in enumerate(edges) if e[0] == clk)
        # expected outputs: the captured value at the clock edge
        ins = {p: state[p] for p in cell.inputs}
        after = dict(ins)
        after[d] = captured
        after[clk] = 1
        q_after = captured
        out_before = cell.outputs_of(stored, ins)
        out_after = cell.outputs_of(q_after, after)
        expect = {o: ("hold" if out_before[o] == out_after[o] else ("rise" if out_after[o] else "fall"))
                  for o in cell.outputs}
        state.update(out_before)
        return Plan(state, edges, ref, expect)
    # min_pulse_width: a high pulse (edge 'rise') or a low pulse (edge 'fall') of the clock
    v = spec.variant
    if cell.kind == "ff":
        if spec.edge == "rise":
            state = {clk: 0, "__stored__": 1 - v}
            edges = [(clk, "rise", sc, t0), (clk, "fall", sc, t0 + sep)]
            ref = 0
        else:
            state = {clk: 1, "__stored__": 1 - v}
            edges = [(clk, "fall", sc, t0), (clk, "rise", sc, t0 + sep)]
            ref = 1
        data = sorted(Expr(cell.storage["next_state"]).names() - {clk})
        for p in data:
            state[p] = v
        ins = {p: state[p] for p in cell.inputs}
        if Expr(cell.storage["next_state"])({**ins, clk: 0}) != v:
            raise UchargeError(f"{cell.name}: min_pulse_width stimulus does not store {v}")
    else:  # latch: a low pulse opens the latch, which takes the data; the clock's rise then passes it out
        if spec.edge != "fall":
            raise UchargeError(f"{cell.name}: min_pulse_width of a high pulse is not defined for a latch here")
        state = {clk: 1, "__stored__": 1 - v}
        data = sorted(Expr(cell.storage["data_in"]).names())
        for p in data:
            state[p] = v
        edges = [(clk, "fall", sc, t0), (clk, "rise", sc, t0 + sep)]
        ref = 1
    ins = {p: state[p] for p in cell.inputs}
    out_before = cell.outputs_of(state["__stored__"], ins)
    after = dict(ins)
    after[clk] = ins[clk]  # the pulse returns the clock to where it started
    out_after = cell.outputs_of(v, after)
    expect = {o: ("hold" if out_before[o] == out_after[o] else ("rise" if out_after[o] else "fall"))
              for o in cell.outputs}
    if all(e == "hold" for e in expect.values()):
        raise UchargeError(f"{cell.name}: min_pulse_width probe {spec.key} switches no output")
    state.update(out_before)
    return Plan(state, edges, ref, expect)


def _edge_pwl(header, slew: float, vdd: float, rising: bool, t50: float) -> list[tuple[float, float]]:
    pts = ramp_points(header, slew, vdd, rising)
    # the time at which this ramp crosses 50 %, from its own points
    half = vdd / 2
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (va - half) * (vb - half) <= 0 and va != vb:
            th = ta + (half - va) * (tb - ta) / (vb - va)
            break
    else:
        raise UchargeError("driver waveform never crosses 50 %")
    return [(t50 - th + t, v) for t, v in pts]


def probe_point(cell: Cell, setup, plan: Plan, name: str, fast: float, load: dict) -> Point:
    """A Point for one probe: the preamble that sets plan.state, then the plan's edges. Two edges of one pin that
    overlap (a pulse narrower than its ramps) are cut where their ramps cross."""
    from .characterize import _HeaderTime
    from .deck import stimulus

    hdr = _HeaderTime(setup.header, setup.time_scale)
    vdd = setup.vdd
    pwl, t_end, _, _ = stimulus(cell, hdr, vdd, plan.state, None, 0.0, load, fast, hold_after=0.0)
    first = min(e[3] for e in plan.edges)
    ramps = {e: _edge_pwl(hdr, e[2], vdd, e[1] == "rise", e[3]) for e in plan.edges}
    shift = t_end + GAP - min(r[0][0] for r in ramps.values())
    by_pin: dict = {}
    for e in sorted(plan.edges, key=lambda e: e[3]):
        by_pin.setdefault(e[0], []).append([(t + shift, v) for t, v in ramps[e]])
    for pin, rr in by_pin.items():
        pts = list(pwl[pin])
        for k, r in enumerate(rr):
            if k + 1 < len(rr) and rr[k + 1][0][0] < r[-1][0]:
                # the next ramp starts before this one ends: both are straight lines; meet where they cross
                (a0, va0), (a1, va1) = r[0], r[-1]
                (b0, vb0), (b1, vb1) = rr[k + 1][0], rr[k + 1][-1]
                sa, sb = (va1 - va0) / (a1 - a0), (vb1 - vb0) / (b1 - b0)
                tx = (vb0 - va0 + sa * a0 - sb * b0) / (sa - sb)
                pts.append(r[0])
                pts.append((tx, va0 + sa * (tx - a0)))
                rr[k + 1] = [(tx, va0 + sa * (tx - a0))] + [p for p in rr[k + 1] if p[0] > tx]
                continue
            if pts and r[0][0] <= pts[-1][0]:
                r = [p for p in r if p[0] > pts[-1][0]]
            pts.extend(r)
        pwl[pin] = pts
    t_last = max(max(t for t, _ in r) for rr in by_pin.values() for r in rr)
    tstop = _ceil_ps(t_last + AFTER + GAP_LOADED_PER_F * max(load.values()) * 0.5)
    t_ref = plan.edges[plan.ref_edge][3] + shift
    return Point(
        name=name, kind="constraint", pin=plan.edges[plan.ref_edge][0], edge=plan.edges[plan.ref_edge][1],
        state={k: v for k, v in plan.state.items() if k != "__stored__"}, slew=plan.edges[plan.ref_edge][2],
        loads=load, pwl=pwl, t_ev=first + shift, ramp=0.0, tstop=tstop, tmax=TMAX, switching=[],
        vectors=event_vectors(cell), tags={"expect": plan.expect, "t_ref": t_ref},
    )


def probe_of(res: dict, ample: dict | None) -> tuple[Probe, dict]:
    """The search's Probe from a measured shape and the ample-margin delays (None: this is the ample probe)."""
    if "error" in res:
        raise UchargeError(f"probe {res['name']}: {res['error']}")
    delays = res["delays"]
    if ample is None:
        return Probe(bool(res["shape_ok"]), None), delays
    if not res["shape_ok"] or any(d is None for d in delays.values()):
        return Probe(False, None), delays
    for o in delays:
        if o not in ample or not ample[o] or ample[o] <= 0:
            raise UchargeError(f"probe {res['name']}: no positive ample-margin delay of {o}")
    metric = max((delays[o] / ample[o] - (1 + DEGRADE) for o in delays), default=None)
    if metric is None:  # every output holds: passes on shape alone
        return Probe(True, None), delays
    return Probe(metric <= 0, metric), delays


AMPLE = 5.0e-9  # separation of the ample-margin probe: setup and hold 5 ns, pulse 5 ns
BRACKETS = {  # (lo, hi) in seconds; each 2 ns wide, so the 0.5 ps stop takes at most 12 rounds
    "setup_rising": (-0.7e-9, 1.3e-9),
    "hold_rising": (-1.3e-9, 0.7e-9),
}


MIN_PER_DECK = 16  # a round's probes are split over at most this many fewer decks than workers (model loading)


def _jobs_of(points, cell, ports, st, root, workers, title):
    from .characterize import _job

    n = max(1, min(workers, math.ceil(len(points) / MIN_PER_DECK)))
    chunks = [points[k::n] for k in range(n)]
    return [_job("constraint.sp", f"{title} ({k + 1}/{n})", cell, ports, st, c, root) for k, c in enumerate(chunks) if c]


def search_constraints(cell: Cell, st, ports, root: str, workers: int, specs: list[Spec], slews_rel, slews_con,
                       log=None, brackets: dict | None = None) -> dict:
    """Run every search of `specs` (all packed into one deck per worker per round). Returns key -> result dict
    with 'value' (seconds) or 'error', and the count of transients. `brackets` (key -> (lo, hi)) replaces the
    default bracket of a search (the gate narrows it around the table's value)."""
    brackets = brackets or {}
    from .ngspice import run_jobs

    log = log or (lambda m: print(m, file=sys.stderr, flush=True))
    fast = cell.index["slew_ns"][0] * 1e-9
    load = {o: cell.index["hold_load_pf"] * 1e-12 for o in cell.outputs}
    counter = {"n": 0, "round": 0, "decks": []}

    def run_points(named):  # [(name, Plan)] -> {name: result}
        pts = [probe_point(cell, st, plan, name, fast, load) for name, plan in named]
        counter["n"] += len(pts)
        jobs = _jobs_of(pts, cell, ports, st, root, workers, f"{cell.short} constraints round {counter['round']}")
        for j in jobs:
            j.context["pulses"] = False
        out = {}
        for r in run_jobs(jobs, workers, progress=False):
            counter["decks"].append(r["hash"][:24])
            for x in r["results"]:
                out[x["name"]] = x
        counter["round"] += 1
        return out

    by_key = {s.key: s for s in specs}
    # round A: the ample-margin probes, and for pulse widths the least full-swing pulse
    named = []
    for s in specs:
        named.append((f"a|{s.key}", probe_plan(cell, s, AMPLE, slews_rel, slews_con)))
        if s.kind == "min_pulse_width":
            r = ramp_points(_HT(st), slews_rel[s.i], st.vdd, True)[-1][0]
            named.append((f"f|{s.key}", probe_plan(cell, s, r, slews_rel, slews_con)))
    res = run_points(named)
    ample, results, searches = {}, {}, []
    for s in specs:
        p, delays = probe_of(res[f"a|{s.key}"], None)
        if not p.passed:
            results[s.key] = {"error": f"fails with ample margin ({AMPLE * 1e9:.1f} ns)"}
            continue
        ample[s.key] = delays
        if s.kind == "min_pulse_width":
            r = ramp_points(_HT(st), slews_rel[s.i], st.vdd, True)[-1][0]
            pf, _ = probe_of(res[f"f|{s.key}"], delays)
            if pf.passed:
                results[s.key] = {"value": r, "floor": True}
                continue
            lo, hi = brackets.get(s.key, (r, r + BRACKET))
            if hi <= r:  # the narrowed bracket lies below the least full-swing pulse, which failed: the full one
                lo, hi = r, r + BRACKET
            searches.append(Search(s.key, max(lo, r), hi, "hi", TOL, MAX_ROUNDS))
        else:
            lo, hi = brackets.get(s.key, BRACKETS[s.kind])
            searches.append(Search(s.key, lo, hi, "hi", TOL, MAX_ROUNDS))

    def evaluate(batch):
        named = [(f"s{k}|{key}", probe_plan(cell, by_key[key], sep, slews_rel, slews_con))
                 for k, (key, sep) in enumerate(batch)]
        out = run_points(named)
        probes = []
        for (name, _), (key, sep) in zip(named, batch):
            p, _ = probe_of(out[name], ample[key])
            probes.append(p)
        return probes

    run(searches, evaluate)
    for s in searches:
        if s.done and s.value is not None:
            results[s.key] = {"value": s.value, "rounds": s.rounds, "probes": s.probes}
        else:
            results[s.key] = {"error": s.failed or "search did not finish"}
    log(f"  {cell.short}: {len(specs)} constraint searches, {counter['n']} transients in {counter['round']} rounds")
    return {"results": results, "transients": counter["n"], "rounds": counter["round"], "decks": counter["decks"]}


class _HT:
    def __init__(self, st):
        self.driver_waveform = st.header.driver_waveform
        self.time_scale = st.time_scale


def constraint_tables(cell: Cell, specs: list[Spec], results: dict, n_rel: int, n_con: int) -> list[dict]:
    """Assemble tables: {kind, pin, related, edge, values (n_rel x n_con, or n_rel for min_pulse_width)}; a missing
    value raises. Of the two captured values of a pulse width, the greater (the worst) is kept."""
    tables = {}
    for s in specs:
        r = results.get(s.key)
        if r is None:
            raise UchargeError(f"{cell.name}: constraint {s.key} has no result")
        if "value" not in r:
            raise UchargeError(f"{cell.name}: constraint {s.key} has no value: {r.get('error')}")
        v = r["value"]
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise UchargeError(f"{cell.name}: constraint {s.key} has value {v!r}, not a finite number")
        k = (s.kind, s.pin, s.related, s.edge)
        if s.kind == "min_pulse_width":
            t = tables.setdefault(k, [None] * n_rel)
            t[s.i] = r["value"] if t[s.i] is None else max(t[s.i], r["value"])
        else:
            t = tables.setdefault(k, [[None] * n_con for _ in range(n_rel)])
            t[s.i][s.j] = r["value"]
    for k, v in tables.items():
        flat = v if k[0] == "min_pulse_width" else [x for row in v for x in row]
        if any(x is None for x in flat):
            raise UchargeError(f"{cell.name}: constraint table {k} has a grid point with no search")
    return [{"kind": k[0], "pin": k[1], "related": k[2], "edge": k[3], "values_s": v} for k, v in sorted(tables.items())]
