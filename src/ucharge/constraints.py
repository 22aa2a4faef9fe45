# ------------------------------------------------------------------------------------------------------------
# constraints.py  Constraint searches and tables of one cell
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import itertools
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
    """One constraint search: its table, entry and constrained edge."""

    kind: str  # 'setup_rising' | 'hold_rising' | 'recovery_rising' | 'removal_rising' | 'min_pulse_width'
    pin: str  # constrained pin (data, enable or clear; the pulsed pin for min_pulse_width)
    related: str  # clock pin; for min_pulse_width the pulsed pin itself
    edge: str  # constrained edge ('rise'/'fall'; a clear's release); min_pulse_width: 'rise' high, 'fall' low pulse
    i: int  # related slew index
    j: int  # constrained slew index (0 for min_pulse_width)
    variant: int = 0  # which side values (setup, hold), data value captured (clock pulse) or clock level (clear pulse)

    @property
    def key(self) -> str:
        return f"{self.kind}:{self.pin}:{self.edge}:{self.i}:{self.j}:{self.variant}"


# ---------------------------------------------------------------------------------------------------------------
# Side values


def _stored_function(cell: Cell) -> tuple[str, Expr]:
    """The clock pin and the function that its edge stores (next_state; a latch's data_in)."""
    if cell.kind == "ff":
        return cell.storage["clocked_on"], Expr(cell.storage["next_state"])
    if cell.kind == "latch":
        (clk,) = sorted(Expr(cell.storage["enable"]).names())
        return clk, Expr(cell.storage["data_in"])
    raise UchargeError(f"{cell.name}: no constraints for kind {cell.kind!r}")


def _clear_on(cell: Cell, values: dict) -> bool:
    clear = cell.clear
    return clear is not None and bool(clear(values))


def side_values(cell: Cell, pin: str) -> list[dict]:
    """Values of the other inputs (the clock left out) under which `pin` alone decides the stored value and no clear
    is active whatever the pin does. One set per sense, the first of each in counting order over the sorted pin
    names: first where the stored value follows the pin, then where it takes the pin's inverse (a scan enable
    between D != SCD has both). Inputs that do not change the stored function of the pin stay at 0."""
    clk, stored_of = _stored_function(cell)
    others = [p for p in sorted(cell.inputs) if p not in (clk, pin)]
    found: dict[int, dict] = {}
    for combo in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, combo))
        low, high = {**side, clk: 0, pin: 0}, {**side, clk: 0, pin: 1}
        if _clear_on(cell, low) or _clear_on(cell, high):
            continue
        if stored_of(low) != stored_of(high):
            found.setdefault(stored_of(high), side)
    if not found:
        raise UchargeError(f"{cell.name}: no values of the other inputs {others} make {pin} decide the stored value "
                           f"({stored_of.text}) with no clear active; expected at least one")
    return [found[sense] for sense in (1, 0) if sense in found]


def clear_release(cell: Cell, pin: str) -> tuple[int, dict]:
    """A clear pin's active value, and side values of the other inputs (the clock left out) under which the pin
    alone turns the clear on and off and the clock would store 1 once it is off: the first in counting order."""
    clk, stored_of = _stored_function(cell)
    others = [p for p in sorted(cell.inputs) if p not in (clk, pin)]
    for active in (0, 1):
        for combo in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, combo))
            on, off = {**side, clk: 0, pin: active}, {**side, clk: 0, pin: 1 - active}
            if _clear_on(cell, on) and not _clear_on(cell, off) and stored_of(off) == 1:
                return active, side
    raise UchargeError(f"{cell.name}: no values of the other inputs {others} let {pin} alone turn the clear "
                       f"({cell.storage.get('clear')}) on and off with 1 to store; expected at least one")


def clock_pulse_side(cell: Cell, clk: str, v: int) -> dict:
    """Inputs of a flip-flop's clock pulse that stores v: every pin of next_state at v, the others (a clear's pins)
    at the first values in counting order that leave the clear off."""
    stored_of = Expr(cell.storage["next_state"])
    data = sorted(stored_of.names() - {clk})
    rest = [p for p in sorted(cell.inputs) if p != clk and p not in data]
    for combo in itertools.product((0, 1), repeat=len(rest)):
        side = {**{p: v for p in data}, **dict(zip(rest, combo))}
        if not _clear_on(cell, {**side, clk: 0}):
            break
    else:
        raise UchargeError(f"{cell.name}: no values of {rest} leave the clear off for a pulse of {clk}")
    if stored_of({**side, clk: 0}) != v:
        raise UchargeError(f"{cell.name}: min_pulse_width stimulus does not store {v}")
    return side


# ---------------------------------------------------------------------------------------------------------------
# Searches of a cell


def constraint_specs(cell: Cell, n_rel: int, n_con: int) -> list[Spec]:
    """The searches of a cell's constraint tables (grid points)."""
    out = []
    grid = [(i, j) for i in range(n_rel) for j in range(n_con)]
    clk, stored_of = _stored_function(cell)
    for d in sorted(stored_of.names() - {clk}):
        n_side = len(side_values(cell, d))
        for kind in ("setup_rising", "hold_rising"):
            for edge in ("rise", "fall"):
                out += [Spec(kind, d, clk, edge, i, j, v) for i, j in grid for v in range(n_side)]
    if cell.kind == "ff":
        for edge in ("rise", "fall"):
            out += [Spec("min_pulse_width", clk, clk, edge, i, 0, v) for i in range(n_rel) for v in (0, 1)]
        clear = cell.clear
        for p in sorted(clear.names()) if clear is not None else []:
            active, _ = clear_release(cell, p)
            release = "rise" if active == 0 else "fall"
            for kind in ("recovery_rising", "removal_rising"):
                out += [Spec(kind, p, clk, release, i, j) for i, j in grid]
            pulse = "fall" if active == 0 else "rise"
            out += [Spec("min_pulse_width", p, p, pulse, i, 0, level) for i in range(n_rel) for level in (0, 1)]
    else:
        out += [Spec("min_pulse_width", clk, clk, "fall", i, 0, 1) for i in range(n_rel)]
    return out


@dataclass
class Plan:
    """The stimulus of one probe: the state before, the edges (pin, edge, slew, 50 % time), what is expected."""

    state: dict
    edges: list  # [(pin, 'rise'|'fall', slew_s, t50)]
    ref_edge: int  # index of the edge the delay is measured from (the one that switches the output, or should not)
    expect: dict  # output -> 'rise' | 'fall' | 'hold'


def _expect(cell: Cell, stored_before: int, ins_before: dict, stored_after: int, ins_after: dict) -> tuple[dict, dict]:
    out_before = cell.outputs_of(stored_before, ins_before)
    out_after = cell.outputs_of(stored_after, ins_after)
    expect = {o: ("hold" if out_before[o] == out_after[o] else ("rise" if out_after[o] else "fall"))
              for o in cell.outputs}
    return out_before, expect


def _pulse(cell: Cell, spec: Spec) -> tuple[dict, tuple[str, str], int, dict]:
    """A pulse probe without its times: the state before, the two edges, the index of the reference edge and the
    expected outputs."""
    p, v = spec.pin, spec.variant
    first, second = ("rise", "fall") if spec.edge == "rise" else ("fall", "rise")
    if cell.kind == "ff" and p != cell.storage["clocked_on"]:
        # a clear pulse, at clock level `variant`: the stored 1 must be cleared, and the delay counts from its onset
        active, side = clear_release(cell, p)
        if first != ("rise" if active else "fall"):
            raise UchargeError(f"{cell.name}: min_pulse_width {spec.key} is not a pulse that turns the clear on")
        clk = cell.storage["clocked_on"]
        state = {**side, clk: v, p: 1 - active, "__stored__": 1}
        stored_after, ref = 0, 0
    elif cell.kind == "ff":
        side = clock_pulse_side(cell, p, v)
        state = {p: 0 if first == "rise" else 1, "__stored__": 1 - v, **side}
        stored_after, ref = v, 0 if first == "rise" else 1
    else:  # latch: a low pulse opens the latch, which takes the data; the clock's rise then passes it out
        if spec.edge != "fall":
            raise UchargeError(f"{cell.name}: min_pulse_width of a high pulse is not defined for a latch here")
        state = {p: 1, "__stored__": 1 - v}
        for d in sorted(Expr(cell.storage["data_in"]).names()):
            state[d] = v
        stored_after, ref = v, 1
    for q in cell.inputs:
        state.setdefault(q, 0)
    ins = {q: state[q] for q in cell.inputs}
    out_before, expect = _expect(cell, state["__stored__"], ins, stored_after, ins)  # the pulse returns the pin
    if all(e == "hold" for e in expect.values()):
        raise UchargeError(f"{cell.name}: min_pulse_width probe {spec.key} switches no output")
    state.update(out_before)
    return state, (first, second), ref, expect


def pulse_output(cell: Cell, spec: Spec) -> str:
    """The output a pulse width is checked on (Liberty related_output_pin): the first output the pulse switches."""
    _, _, _, expect = _pulse(cell, spec)
    return next(o for o in cell.outputs if expect[o] != "hold")


def probe_plan(cell: Cell, spec: Spec, sep: float, slews_rel: list[float], slews_con: list[float]) -> Plan:
    """The stimulus of one probe of `spec` at separation `sep` (seconds)."""
    sc = slews_rel[spec.i]
    sd = slews_con[spec.j] if spec.kind != "min_pulse_width" else sc
    clk, d = spec.related, spec.pin
    t0 = 0.0  # the clock edge's 50 % time, shifted later by the caller
    if spec.kind in ("setup_rising", "hold_rising"):
        _, stored_of = _stored_function(cell)
        sides = side_values(cell, d)
        if not 0 <= spec.variant < len(sides):
            raise UchargeError(f"{cell.name}: {spec.key} names side values {spec.variant} of {len(sides)}")
        side = sides[spec.variant]
        new = 1 if spec.edge == "rise" else 0
        old = 1 - new
        # setup: the new value is captured; hold: the old value is captured (the data moves after the clock)
        captured = stored_of({**side, clk: 0, d: new if spec.kind == "setup_rising" else old})
        if cell.kind == "ff":
            stored = 1 - captured
        else:  # latch: transparent while the clock is low, so it holds the data's old value before the edges
            stored = stored_of({**side, clk: 0, d: old})
        state = {**side, clk: 0, d: old, "__stored__": stored}
        t_data = t0 - sep if spec.kind == "setup_rising" else t0 + sep
        edges = [(d, spec.edge, sd, t_data), (clk, "rise", sc, t0)]
    elif spec.kind in ("recovery_rising", "removal_rising"):
        # recovery: the clear is released this far before the clock edge, which then stores 1; removal: this far
        # after it, so the clock edge finds the clear on and the output stays cleared
        active, side = clear_release(cell, d)
        if spec.edge != ("rise" if active == 0 else "fall"):
            raise UchargeError(f"{cell.name}: {spec.key} is not the edge that releases the clear")
        state = {**side, clk: 0, d: active, "__stored__": 0}
        captured = 1 if spec.kind == "recovery_rising" else 0
        t_data = t0 - sep if spec.kind == "recovery_rising" else t0 + sep
        edges = [(d, spec.edge, sd, t_data), (clk, "rise", sc, t0)]
    elif spec.kind == "min_pulse_width":
        state, (first, second), ref, expect = _pulse(cell, spec)
        return Plan(state, [(d, first, sc, t0), (d, second, sc, t0 + sep)], ref, expect)
    else:
        raise UchargeError(f"{cell.name}: no probe for constraint kind {spec.kind!r}")
    for p in cell.inputs:
        state.setdefault(p, 0)
    edges.sort(key=lambda e: e[3])
    ref = next(k for k, e in enumerate(edges) if e[0] == clk)
    ins = {p: state[p] for p in cell.inputs}
    after = {**ins, d: 1 - ins[d], clk: 1}
    out_before, expect = _expect(cell, state["__stored__"], ins, captured, after)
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


AMPLE = 5.0e-9  # separation of the ample-margin probe, every kind
BRACKETS = {  # (lo, hi) in seconds; each 2 ns wide, so the 0.5 ps stop takes at most 12 rounds
    "setup_rising":    (-0.7e-9, 1.3e-9),
    "hold_rising":     (-1.3e-9, 0.7e-9),
    "recovery_rising": (-0.7e-9, 1.3e-9),  # measured as setup: the release this far before the clock edge
    "removal_rising":  (-1.3e-9, 0.7e-9),  # measured as hold: the release this far after it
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
    """Assemble tables: {kind, pin, related, edge, values (n_rel x n_con, or n_rel for min_pulse_width)}, and for a
    pulse width the output it is checked on (related_output); a missing value raises. Of the variants of one entry
    (side values, captured value or clock level), the greatest (the worst) is kept."""
    tables, outputs = {}, {}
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
            t[s.i] = v if t[s.i] is None else max(t[s.i], v)
            out = pulse_output(cell, s)
            if outputs.setdefault(k, out) != out:
                raise UchargeError(f"{cell.name}: {s.key} switches {out} first, other variants {outputs[k]}")
        else:
            t = tables.setdefault(k, [[None] * n_con for _ in range(n_rel)])
            t[s.i][s.j] = v if t[s.i][s.j] is None else max(t[s.i][s.j], v)
    for k, v in tables.items():
        flat = v if k[0] == "min_pulse_width" else [x for row in v for x in row]
        if any(x is None for x in flat):
            raise UchargeError(f"{cell.name}: constraint table {k} has a grid point with no search")
    return [{"kind": k[0], "pin": k[1], "related": k[2], "edge": k[3], "values_s": v}
            | ({"related_output": outputs[k]} if k in outputs else {}) for k, v in sorted(tables.items())]
