# ------------------------------------------------------------------------------------------------------------
# constraints.py  Constraint searches and tables of one cell
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import itertools
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import UchargeError
from .cell import Cell, Expr
from .deck import GAP_LOADED_PER_F, Point, _ceil_ps, event_vectors, ramp_points
from .jobs import HeaderTime, deck_job
from .search import Probe, Search

DEGRADE        = 0.10       # violation_delay_degrade_pct / 100
TOL            = 0.5e-12    # search stop and grid step
MAX_ROUNDS     = 14         # 12 for plain bisection of a 2 ns bracket, two more for points moved onto the grid
BRACKET        = 2.0e-9     # full bracket, 12 bisection rounds to 0.5 ps
AFTER          = 1.5e-9     # analysis after the last ramp
PREAMBLE_GAP   = 0.8e-9     # after each preamble step (fastest slew, hold load)
TMAX           = 5e-12      # maximum time step of a probe
SAMPLE_NETLIST = "plain"    # netlist kind whose CI library holds the sample's constraint tables
CLEAR_KINDS    = ("recovery_rising", "removal_rising")
CLEAR_HISTORY  = ("clocked under the clear", "cleared last")   # preambles of a recovery or removal probe


@dataclass(frozen=True)
class Spec:
    """One constraint search: its table, entry and constrained edge."""

    kind: str                       # timing_type: setup, hold, recovery, removal (_rising) or min_pulse_width
    pin: str                        # constrained pin; for min_pulse_width the pulsed pin
    related: str                    # clock pin; for min_pulse_width the pulsed pin itself
    edge: str                       # constrained edge (a clear's release); min_pulse_width 'rise' high, 'fall' low
    i: int                          # related slew index
    j: int                          # constrained slew index (0 for min_pulse_width)
    variant: int = 0                # side values (setup, hold), preamble (recovery, removal), captured value or
                                    # clock level (pulses)
    slew_rel: float | None = None   # related slew (s); None: from the axis lists by index
    slew_con: float | None = None   # constrained slew (s)

    @property
    def key(self) -> str:
        return f"{self.kind}:{self.pin}:{self.edge}:{self.i}:{self.j}:{self.variant}"


# ------------------------------------------------------------------------------------------------------------
# Side values
# ------------------------------------------------------------------------------------------------------------


def _stored_function(cell: Cell) -> tuple[str, Expr]:
    """The clock pin and the function that its edge stores (next_state, or a latch's data_in)."""
    if cell.kind == "ff":
        return cell.storage["clocked_on"], Expr(cell.storage["next_state"])
    if cell.kind == "latch":
        (clk,) = sorted(Expr(cell.storage["enable"]).names())
        return clk, Expr(cell.storage["data_in"])
    raise UchargeError(f"{cell.name}: no constraints for kind {cell.kind!r}")


def _data_pins(cell: Cell, stored_of: Expr, clk: str) -> list[str]:
    """Input pins that the stored function reads, the clock aside."""
    return sorted(stored_of.names() - {clk} - set(cell.storage["names"]))


def closing_value(cell: Cell) -> int:
    """The clock level at which a latch is closed (a flip-flop stores on the rise to 1)."""
    if cell.kind == "ff":
        return 1
    clk, _ = _stored_function(cell)
    closed = [v for v in (0, 1) if not Expr(cell.storage["enable"])({clk: v})]
    if len(closed) != 1:
        raise UchargeError(f"{cell.name}: enable {cell.storage['enable']} must close the latch at one level of {clk}")
    return closed[0]


def check_kinds(cell: Cell) -> tuple[str, str]:
    """Setup and hold timing types: against the storing edge (rising) or a latch's closing edge."""
    edge = "rising" if closing_value(cell) == 1 else "falling"
    return f"setup_{edge}", f"hold_{edge}"


def _clock_in_outputs(cell: Cell, clk: str) -> bool:
    """Whether an output's function reads the clock (a clock gate), so that it switches on the clock's edges."""
    return any(clk in Expr(cell.pins[o]["function"]).names() for o in cell.outputs)


def follows_data(cell: Cell) -> bool:
    """A transparent latch's output follows the data edge, so its setup delay is taken from that edge."""
    clk, _ = _stored_function(cell)
    return cell.kind == "latch" and not _clock_in_outputs(cell, clk)


def _clear_on(cell: Cell, values: dict) -> bool:
    clear = cell.clear
    return clear is not None and bool(clear(values))


def side_values(cell: Cell, pin: str) -> list[dict]:
    """Side values under which `pin` alone decides the stored value, one set per sense (following first)."""
    clk, stored_of = _stored_function(cell)
    others = [p for p in sorted(cell.inputs) if p not in (clk, pin)]
    state_name = cell.storage["names"][0]
    free: dict[int, dict] = {}
    keyed: dict[int, dict] = {}
    for combo in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, combo))
        low, high = {**side, clk: 0, pin: 0}, {**side, clk: 0, pin: 1}
        if _clear_on(cell, low) or _clear_on(cell, high):
            continue
        decided = {}
        for s in (0, 1):
            lo, hi = stored_of({**low, **cell.storage_values(s)}), stored_of({**high, **cell.storage_values(s)})
            if lo != hi:
                decided[s] = hi
        if len(decided) == 2 and decided[0] == decided[1]:
            free.setdefault(decided[0], side)
        for s, sense in decided.items():
            keyed.setdefault(sense, {**side, state_name: s})
    # A next_state that reads the stored value (an enable) needs it among the side values.
    found = free or keyed
    if not found:
        raise UchargeError(f"{cell.name}: no values of the other inputs {others} make {pin} decide the stored value "
                           f"({stored_of.text}) with no clear active; expected at least one")
    return [found[sense] for sense in (1, 0) if sense in found]


def clear_release(cell: Cell, pin: str) -> tuple[int, dict]:
    """A clear pin's active value and the side values under which its release lets the clock store 1."""
    clk, stored_of = _stored_function(cell)
    others = [p for p in sorted(cell.inputs) if p not in (clk, pin)]
    for active in (0, 1):
        for combo in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, combo))
            on, off = {**side, clk: 0, pin: active}, {**side, clk: 0, pin: 1 - active}
            if _clear_on(cell, on) and not _clear_on(cell, off) and stored_of({**off, **cell.storage_values(0)}) == 1:
                return active, side
    raise UchargeError(f"{cell.name}: no values of the other inputs {others} let {pin} alone turn the clear "
                       f"({cell.storage.get('clear')}) on and off with 1 to store; expected at least one")


def clear_preamble(cell: Cell, pin: str, variant: int) -> tuple[dict, list] | None:
    """The preamble of a recovery or removal probe of a clear pin: None for the cell's own (a clock pulse under the
    active clear), else (init, steps) that store 1 under the side values and assert the clear last."""
    if not 0 <= variant < len(CLEAR_HISTORY):
        raise UchargeError(f"{cell.name}: recovery or removal preamble {variant} of {len(CLEAR_HISTORY)}")
    if variant == 0:
        return None
    clk, stored_of = _stored_function(cell)
    active, side = clear_release(cell, pin)
    init = {**side, clk: 0, pin: 1 - active}
    if {stored_of({**init, **cell.storage_values(s)}) for s in (0, 1)} != {1}:
        raise UchargeError(f"{cell.name}: the side values {side} of {pin} do not store 1 whatever is stored; "
                           "expected a clock pulse to store 1 before the clear")
    return init, [(clk, 1), (clk, 0), (pin, active)]


def clock_pulse_side(cell: Cell, clk: str, v: int) -> dict:
    """Side inputs of a flip-flop's clock pulse that stores v."""
    stored_of = Expr(cell.storage["next_state"])
    data = _data_pins(cell, stored_of, clk)
    pins = [p for p in sorted(cell.inputs) if p != clk]
    # data pins at v first, then the fewest data pins away from v
    combos = sorted(itertools.product((0, 1), repeat=len(pins)),
                    key=lambda c: sum(x != v for p, x in zip(pins, c) if p in data))
    for combo in combos:
        side = dict(zip(pins, combo))
        if _clear_on(cell, {**side, clk: 0}):
            continue
        if stored_of({**side, clk: 0, **cell.storage_values(1 - v)}) == v:
            return side
    raise UchargeError(f"{cell.name}: no values of {pins} leave the clear off and store {v} with a pulse of {clk}")


# ------------------------------------------------------------------------------------------------------------
# Searches of a cell
# ------------------------------------------------------------------------------------------------------------


def constraint_specs(cell: Cell, n_rel: int, n_con: int) -> list[Spec]:
    """The searches of a cell's constraint tables (grid points)."""
    out = []
    grid = [(i, j) for i in range(n_rel) for j in range(n_con)]
    clk, stored_of = _stored_function(cell)
    for d in _data_pins(cell, stored_of, clk):
        n_side = len(side_values(cell, d))
        for kind in check_kinds(cell):
            for edge in ("rise", "fall"):
                out += [Spec(kind, d, clk, edge, i, j, v) for i, j in grid for v in range(n_side)]
    if cell.kind == "ff":
        for edge in ("rise", "fall"):
            out += [Spec("min_pulse_width", clk, clk, edge, i, 0, v) for i in range(n_rel) for v in (0, 1)]
        clear = cell.clear
        for p in sorted(clear.names()) if clear is not None else []:
            active, _ = clear_release(cell, p)
            release = "rise" if active == 0 else "fall"
            for kind in CLEAR_KINDS:
                out += [Spec(kind, p, clk, release, i, j, v) for i, j in grid for v in range(len(CLEAR_HISTORY))]
            pulse = "fall" if active == 0 else "rise"
            out += [Spec("min_pulse_width", p, p, pulse, i, 0, level) for i in range(n_rel) for level in (0, 1)]
    else:
        # latch: open pulses (low while enable is !CLK) that store 1 and 0
        opening = "rise" if closing_value(cell) == 0 else "fall"
        out += [Spec("min_pulse_width", clk, clk, opening, i, 0, v) for i in range(n_rel) for v in (1, 0)]
    return out


# ------------------------------------------------------------------------------------------------------------
# Probe stimulus
# ------------------------------------------------------------------------------------------------------------


@dataclass
class Plan:
    """The stimulus of one probe and its expected outputs."""

    state: dict
    edges: list                     # [(pin, 'rise'|'fall', slew_s, t50)]
    ref_edge: int                   # edge the delay is measured from
    expect: dict                    # output -> 'rise' | 'fall' | 'hold'
    hold_from: int | None = None    # held outputs checked from this edge's start, at their values in `held`
    held: dict | None = None
    preamble: tuple | None = None   # (init, steps) in place of the cell's preamble


def _expect(cell: Cell, stored_before: int, ins_before: dict, stored_after: int, ins_after: dict) -> tuple[dict, dict]:
    out_before = cell.outputs_of(stored_before, ins_before)
    out_after = cell.outputs_of(stored_after, ins_after)
    expect = {o: ("hold" if out_before[o] == out_after[o] else ("rise" if out_after[o] else "fall"))
              for o in cell.outputs}
    return out_before, expect


def _pulse(cell: Cell, spec: Spec) -> tuple[dict, tuple[str, str], int, dict]:
    """A pulse probe without its times: state, edges, reference edge and expected outputs."""
    p, v = spec.pin, spec.variant
    first, second = ("rise", "fall") if spec.edge == "rise" else ("fall", "rise")
    if cell.kind == "ff" and p != cell.storage["clocked_on"]:
        # clear pulse at clock level `variant`, delay from its onset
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
    else:
        # latch: the open pulse; a clock gate's output switches on the closing edge, a latch output on the opening
        closed = closing_value(cell)
        if spec.edge != ("rise" if closed == 0 else "fall"):
            raise UchargeError(f"{cell.name}: min_pulse_width {spec.key} is not a pulse that opens the latch")
        state = {p: closed, "__stored__": 1 - v}
        for d in sorted(Expr(cell.storage["data_in"]).names()):
            state[d] = v
        stored_after, ref = v, 1 if _clock_in_outputs(cell, p) else 0
    for q in cell.inputs:
        state.setdefault(q, 0)
    ins = {q: state[q] for q in cell.inputs}
    out_before, expect = _expect(cell, state["__stored__"], ins, stored_after, ins)  # the pulse returns the pin
    if all(e == "hold" for e in expect.values()):
        raise UchargeError(f"{cell.name}: min_pulse_width probe {spec.key} switches no output")
    state.update(out_before)
    return state, (first, second), ref, expect


def pulse_output(cell: Cell, spec: Spec) -> str:
    """The first output that the pulse switches (related_output_pin)."""
    _, _, _, expect = _pulse(cell, spec)
    return next(o for o in cell.outputs if expect[o] != "hold")


def probe_plan(cell: Cell, spec: Spec, sep: float, slews_rel: list[float], slews_con: list[float]) -> Plan:
    """The stimulus of one probe of `spec` at separation `sep` (seconds)."""
    sc = spec.slew_rel if spec.slew_rel is not None else slews_rel[spec.i]
    if spec.kind == "min_pulse_width":
        sd = sc
    else:
        sd = spec.slew_con if spec.slew_con is not None else slews_con[spec.j]
    clk, d = spec.related, spec.pin
    t0 = 0.0  # clock edge at 50 %, shifted by the caller
    preamble = None
    if spec.kind in check_kinds(cell):
        _, stored_of = _stored_function(cell)
        sides = side_values(cell, d)
        if not 0 <= spec.variant < len(sides):
            raise UchargeError(f"{cell.name}: {spec.key} names side values {spec.variant} of {len(sides)}")
        side = dict(sides[spec.variant])
        keyed = side.pop(cell.storage["names"][0], None)
        new = 1 if spec.edge == "rise" else 0
        old = 1 - new
        # captured value: new for setup, old for hold
        setup = spec.kind.startswith("setup")
        open_level = 1 - closing_value(cell)
        at_clock = {**side, clk: 0, d: new if setup else old}
        if keyed is not None:
            # The stored value is a side value; where the right capture keeps it, every output holds.
            stored = keyed
            captured = stored_of({**at_clock, **cell.storage_values(stored)})
        elif cell.kind == "ff":
            captured = stored_of({**at_clock, **cell.storage_values(0)})
            stored = 1 - captured
        else:  # latch: transparent while the clock is low, so it holds the old data
            captured = stored_of(at_clock)
            stored = stored_of({**side, clk: 0, d: old})
        state = {**side, clk: open_level, d: old, "__stored__": stored}
        t_data = t0 - sep if setup else t0 + sep
        edges = [(d, spec.edge, sd, t_data), (clk, "rise" if open_level == 0 else "fall", sc, t0)]
    elif spec.kind in CLEAR_KINDS:
        # release of the clear before (recovery) or after (removal) the clock edge
        active, side = clear_release(cell, d)
        if spec.edge != ("rise" if active == 0 else "fall"):
            raise UchargeError(f"{cell.name}: {spec.key} is not the edge that releases the clear")
        preamble = clear_preamble(cell, d, spec.variant)
        state = {**side, clk: 0, d: active, "__stored__": 0}
        captured = 1 if spec.kind == "recovery_rising" else 0
        t_data = t0 - sep if spec.kind == "recovery_rising" else t0 + sep
        edges = [(d, spec.edge, sd, t_data), (clk, "rise", sc, t0)]
    elif spec.kind == "min_pulse_width":
        state, (first, second), ref, expect = _pulse(cell, spec)
        edges = [(d, first, sc, t0), (d, second, sc, t0 + sep)]
        if cell.kind == "latch" and spec.variant == 0 and _clock_in_outputs(cell, d):
            # Stores 0: the output falls with the clock whatever the width, so it must hold low through the rise.
            held = {o: 0 for o, e in expect.items() if e == "fall"}
            return Plan(state, edges, 1, {o: "hold" for o in expect}, hold_from=1,
                        held={o: held.get(o, state[o]) for o in expect})
        return Plan(state, edges, ref, expect)
    else:
        raise UchargeError(f"{cell.name}: no probe for constraint kind {spec.kind!r}")
    for p in cell.inputs:
        state.setdefault(p, 0)
    edges.sort(key=lambda e: e[3])
    ins = {p: state[p] for p in cell.inputs}
    after = {**ins, d: 1 - ins[d], clk: closing_value(cell)}
    out_before, expect = _expect(cell, state["__stored__"], ins, captured, after)
    state.update(out_before)
    ref = next(k for k, e in enumerate(edges) if e[0] == (d if follows_data(cell) else clk))
    return Plan(state, edges, ref, expect, preamble=preamble)


def _edge_pwl(header, slew: float, vdd: float, rising: bool, t50: float) -> list[tuple[float, float]]:
    pts = ramp_points(header, slew, vdd, rising)
    # 50 % crossing of the ramp
    half = vdd / 2
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (va - half) * (vb - half) <= 0 and va != vb:
            th = ta + (half - va) * (tb - ta) / (vb - va)
            break
    else:
        raise UchargeError("driver waveform never crosses 50 %")
    return [(t50 - th + t, v) for t, v in pts]


def probe_point(cell: Cell, setup, plan: Plan, name: str, fast: float, load: dict) -> Point:
    """A Point for one probe: the preamble to plan.state, then the plan's edges."""
    from .deck import stimulus

    hdr = HeaderTime(setup.header, setup.time_scale)
    vdd = setup.vdd
    pwl, t_end, _, _ = stimulus(cell, hdr, vdd, plan.state, None, 0.0, load, fast, hold_after=0.0, gap=PREAMBLE_GAP,
                                preamble=plan.preamble)
    first = min(e[3] for e in plan.edges)
    ramps = {e: _edge_pwl(hdr, e[2], vdd, e[1] == "rise", e[3]) for e in plan.edges}
    shift = t_end + PREAMBLE_GAP - min(r[0][0] for r in ramps.values())
    by_pin: dict = {}
    for e in sorted(plan.edges, key=lambda e: e[3]):
        by_pin.setdefault(e[0], []).append([(t + shift, v) for t, v in ramps[e]])
    for pin, rr in by_pin.items():
        pts = list(pwl[pin])
        for k, r in enumerate(rr):
            if k + 1 < len(rr) and rr[k + 1][0][0] < r[-1][0]:
                # Overlapping ramps of one pin (a pulse narrower than its ramps) are cut where the lines cross.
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
    t_ev, state = first + shift, {k: v for k, v in plan.state.items() if k != "__stored__"}
    if plan.hold_from is not None:
        pin, edge, slew, t50 = sorted(plan.edges, key=lambda e: e[3])[plan.hold_from]
        t_ev = min(t for t, _ in ramps[(pin, edge, slew, t50)]) + shift
        state.update(plan.held)
    return Point(
        name=name, kind="constraint", pin=plan.edges[plan.ref_edge][0], edge=plan.edges[plan.ref_edge][1],
        state=state, slew=plan.edges[plan.ref_edge][2],
        loads=load, pwl=pwl, t_ev=t_ev, ramp=0.0, tstop=tstop, tmax=TMAX, switching=[],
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


# ------------------------------------------------------------------------------------------------------------
# Search rounds
# ------------------------------------------------------------------------------------------------------------


AMPLE = 5.0e-9  # separation of the ample-margin probe
BRACKETS = {    # full brackets (s), each 2 ns wide
    "setup_rising":    (-0.7e-9, 1.3e-9),
    "hold_rising":     (-1.3e-9, 0.7e-9),
    "setup_falling":   (-0.7e-9, 1.3e-9),  # a latch's closing edge, as rising
    "hold_falling":    (-1.3e-9, 0.7e-9),
    "recovery_rising": (-0.7e-9, 1.3e-9),  # as setup
    "removal_rising":  (-1.3e-9, 0.7e-9),  # as hold
}
REL, ABS_S    = 0.05, 2e-12  # allowed error: max(5 % of the value, 2 ps)
MAX_WIDEN     = 8            # doublings of a close start's bracket
MIN_PER_DECK  = 60           # transients a deck at least
CORNER_TOL    = 0.005        # min_pulse_width corner, on the natural log of the slew
CORNER_ROUNDS = 14
HALVINGS      = 3            # gate bracket halvings for the printed ratio


def allowed(v: float) -> float:
    """The allowed error of a constraint value v (seconds)."""
    return max(REL * abs(v), ABS_S)


def ratio(lib_s: float, direct_s: float) -> float:
    """|table - direct| over the allowed error of the direct value."""
    return abs(lib_s - direct_s) / allowed(direct_s)


def tolerance_ends(v: float) -> tuple[float, float]:
    """The tolerance ends e < v < e' of a table value v."""
    def end(sign: float) -> float:
        near, far = 0.0, allowed(v) * 2.0 + 1e-12
        for _ in range(80):  # ratio rises with t: bisection to the last bit
            mid = 0.5 * (near + far)
            if ratio(v, v + sign * mid) <= 1.0:
                near = mid
            else:
                far = mid
        return v + sign * near
    return end(-1.0), end(1.0)


def full_swing(st, slew: float) -> float:
    """The least full-swing pulse: the driver waveform's full time at this slew."""
    return ramp_points(HeaderTime(st.header, st.time_scale), slew, st.vdd, True)[-1][0]


def _jobs_of(points, cell, ports, st, root, workers, title):
    n = max(1, min(workers, math.ceil(len(points) / MIN_PER_DECK)))
    chunks = [points[k::n] for k in range(n)]
    return [deck_job("constraint.sp", f"{title} ({k + 1}/{n})", cell, ports, st, c, root) for k, c in enumerate(chunks) if c]


class Prober:
    """Runs named probe plans of one cell, one deck per worker a round, and counts transients, rounds and decks."""

    def __init__(self, cell: Cell, st, ports, root: str, workers: int, title: str):
        self.cell, self.st, self.ports, self.root, self.workers, self.title = cell, st, ports, root, workers, title
        self.fast = cell.index["slew_ns"][0] * 1e-9
        self.load = {o: cell.index["hold_load_pf"] * 1e-12 for o in cell.outputs}
        self.transients, self.rounds, self.decks = 0, 0, []

    def run(self, named: list) -> dict:
        from .ngspice import run_jobs

        if not named:
            return {}
        pts = [probe_point(self.cell, self.st, plan, name, self.fast, self.load) for name, plan in named]
        self.transients += len(pts)
        jobs = _jobs_of(pts, self.cell, self.ports, self.st, self.root, self.workers,
                        f"{self.cell.short} {self.title} round {self.rounds}")
        for j in jobs:
            j.context["pulses"] = False
        out = {}
        for r in run_jobs(jobs, self.workers):
            self.decks.append(r["hash"][:24])
            for x in r["results"]:
                out[x["name"]] = x
        self.rounds += 1
        return out


def ample_key(cell: Cell, spec: Spec) -> str:
    """Key of the searches that share one ample-margin probe (one per related slew)."""
    key = f"{spec.kind}:{spec.pin}:{spec.edge}:{spec.variant}:{spec.slew_rel!r}"
    # A delay taken from the data edge depends on the data slew too. The slew of a clear's release 5 ns before the
    # clock edge moved the delay of dfrtp_4 by 0.4 ps, which moves a recovery entry by up to 2 ps.
    per_pair = (follows_data(cell) and spec.kind != "min_pulse_width") or spec.kind in CLEAR_KINDS
    return key + f":{spec.slew_con!r}" if per_pair else key


def ample_probes(cell: Cell, specs: list[Spec]) -> list:
    """Named plans of the ample-margin probes of `specs`, one per ample_key, at the first such search's slews."""
    seen, named = set(), []
    for s in specs:
        k = ample_key(cell, s)
        if k not in seen:
            seen.add(k)
            named.append((f"a|{k}", probe_plan(cell, s, AMPLE, [], [])))
    return named


def _at(spec: Spec, slew: float) -> Spec:
    """The same pulse-width probe at another slew."""
    return dataclasses.replace(spec, slew_rel=slew, slew_con=slew)


def _corner_probe(res: dict, names: list[tuple[str, str]]) -> Probe:
    """One corner step: every variant's full-swing pulse against its own ample probe at that slew."""
    passed, metrics = True, []
    for ample_name, floor_name in names:
        pa, delays = probe_of(res[ample_name], None)
        if not pa.passed:
            raise UchargeError(f"min_pulse_width corner probe {ample_name}: fails with ample margin")
        pf, _ = probe_of(res[floor_name], delays)
        passed = passed and pf.passed
        metrics.append(pf.metric)
    metric = None if any(m is None for m in metrics) else max(metrics)
    if passed and metric is not None and metric > 0:
        metric = 0.0
    return Probe(passed, metric)


def _parallelogram(spec: Spec, found: dict) -> float | None:
    """The parallelogram start of a 2-D entry from earlier rounds, or None."""
    best = None
    for i2 in range(spec.i - 1, -1, -1):
        for j2 in range(spec.j - 1, -1, -1):
            corners = [(spec.i, j2), (i2, spec.j), (i2, j2)]
            keys = [dataclasses.replace(spec, i=a, j=b).key for a, b in corners]
            if all(k in found for k in keys):
                size = (spec.i - i2) + (spec.j - j2)
                if best is None or size < best[0]:
                    best = (size, found[keys[0]] + found[keys[1]] - found[keys[2]])
    return None if best is None else best[1]


def search_constraints(cell: Cell, st, ports, root: str, workers: int, specs: list[Spec], starts: dict | None = None,
                       corners: list[tuple[str, str]] = (), log=None) -> dict:
    """Every search of `specs` (starts: key -> seconds) and min_pulse_width corner (pin, edge), in shared rounds."""
    starts = starts or {}
    log = log or (lambda m: print(m, file=sys.stderr, flush=True))
    prober = Prober(cell, st, ports, root, workers, "constraints")
    by_key = {s.key: s for s in specs}

    # round A: ample-margin probes, full-swing pulses, first corner steps
    corner_searches, corner_names = {}, {}
    for pin, edge in corners:
        variants = [s for s in specs if s.kind == "min_pulse_width" and s.pin == pin and s.edge == edge and s.i == 0]
        if not variants:
            raise UchargeError(f"{cell.name}: min_pulse_width corner of {pin} {edge} has no pulse-width search")
        axis = sorted({s.slew_rel for s in specs if s.kind == "min_pulse_width" and s.pin == pin and s.edge == edge})
        key = f"corner:{pin}:{edge}"
        corner_searches[key] = (Search(key, math.log(axis[0]), math.log(axis[-1]), "hi", CORNER_TOL, CORNER_ROUNDS,
                                       0, CORNER_TOL, math.log(axis[0])), variants)

    def corner_plans(batch):
        named, names = [], {}
        for k, (key, x) in enumerate(batch):
            srch, variants = corner_searches[key]
            slew = math.exp(x)
            names[(key, x)] = []
            for v in variants:
                s = _at(v, slew)
                a, f = f"ca{k}|{s.key}", f"cf{k}|{s.key}"
                named += [(a, probe_plan(cell, s, AMPLE, [], [])), (f, probe_plan(cell, s, full_swing(st, slew), [], []))]
                names[(key, x)].append((a, f))
        return named, names

    named = ample_probes(cell, specs)
    for s in specs:
        if s.kind == "min_pulse_width":
            named.append((f"f|{s.key}", probe_plan(cell, s, full_swing(st, s.slew_rel), [], [])))
    cbatch = [(key, x) for key, (srch, _) in corner_searches.items() for x in srch.pending()]
    cnamed, cnames = corner_plans(cbatch)
    res = prober.run(named + cnamed)
    for key, x in cbatch:
        corner_searches[key][0].feed(x, _corner_probe(res, cnames[(key, x)]))

    # close starts: sample, parallelogram, full bracket
    ample, results, searches, waiting, found = {}, {}, [], [], {}
    for s in specs:
        p, delays = probe_of(res[f"a|{ample_key(cell, s)}"], None)
        if not p.passed:
            results[s.key] = {"error": f"fails with ample margin ({AMPLE * 1e9:.1f} ns)"}
            continue
        ample[s.key] = delays
        if s.kind == "min_pulse_width":
            floor = full_swing(st, s.slew_rel)
            pf, _ = probe_of(res[f"f|{s.key}"], delays)
            if pf.passed:
                results[s.key] = {"value": floor, "start": "floor", "probes": 1}
                found[s.key] = floor
                continue
            lo, hi = floor, floor + BRACKET
            if s.key in starts and starts[s.key] > floor:
                v = starts[s.key]
                searches.append((Search(s.key, max(v - TOL, floor), v, "hi", TOL, MAX_ROUNDS, MAX_WIDEN + 1, TOL,
                                        floor, least=floor, min_widen=2 * allowed(v)), "sample"))
            else:
                searches.append((Search(s.key, lo, hi, "hi", TOL, MAX_ROUNDS, 0, TOL, floor), "full"))
        elif s.key in starts:
            v = starts[s.key]
            searches.append((Search(s.key, v - TOL, v, "hi", TOL, MAX_ROUNDS, MAX_WIDEN + 1, TOL,
                                    min_widen=2 * allowed(v)), "sample"))
        elif s.i == 0 or s.j == 0:
            lo, hi = BRACKETS[s.kind]
            searches.append((Search(s.key, lo, hi, "hi", TOL, MAX_ROUNDS, 0, TOL), "full"))
        else:
            waiting.append(s)

    def start_waiting():
        for s in list(waiting):
            v = _parallelogram(s, found)
            if v is not None:
                waiting.remove(s)
                searches.append((Search(s.key, v - allowed(v), v + allowed(v), "hi", TOL, MAX_ROUNDS, MAX_WIDEN,
                                        TOL), "parallelogram"))

    def collect():
        for srch, how in searches:
            if srch.key in results:
                continue
            if srch.done and srch.value is not None:
                results[srch.key] = {"value": srch.value, "rounds": srch.rounds, "probes": srch.probes,
                                     "widened": srch.widened, "start": how}
                found[srch.key] = srch.value
            elif srch.failed is not None:
                results[srch.key] = {"error": f"{srch.failed} (start: {how})"}

    # rounds
    start_waiting()
    while True:
        batch = [(srch, x) for srch, _ in searches for x in srch.pending()]
        cbatch = [(key, x) for key, (srch, _) in corner_searches.items() for x in srch.pending()]
        if not batch and not cbatch:
            if waiting:
                missing = ", ".join(s.key for s in waiting[:3])
                errors = "; ".join(f"{k}: {r['error']}" for k, r in sorted(results.items()) if "error" in r)
                raise UchargeError(f"{cell.name}: constraint entries {missing} have no parallelogram of found entries "
                                   f"(an entry of their first row or column gave no value: {errors[:600]})")
            break
        named = [(f"s{k}|{srch.key}", probe_plan(cell, by_key[srch.key], x, [], []))
                 for k, (srch, x) in enumerate(batch)]
        cnamed, cnames = corner_plans(cbatch)
        out = prober.run(named + cnamed)
        for (name, _), (srch, x) in zip(named, batch):
            p, _ = probe_of(out[name], ample[srch.key])
            srch.feed(x, p)
        for key, x in cbatch:
            corner_searches[key][0].feed(x, _corner_probe(out, cnames[(key, x)]))
        collect()
        start_waiting()
    collect()

    # corners
    corner_out = {}
    for key, (srch, variants) in corner_searches.items():
        pin, edge = key.split(":")[1:]
        if srch.done:
            slew = math.exp(srch.value)
            corner_out[(pin, edge)] = {"slew_s": slew, "value_s": full_swing(st, slew), "probes": srch.probes}
        elif srch.failed and ("both ends pass" in srch.failed or "both ends fail" in srch.failed):
            corner_out[(pin, edge)] = None  # the floor, or the cell's least width, over the whole index
        else:
            raise UchargeError(f"{cell.name}: min_pulse_width corner of {pin} {edge}: {srch.failed}")
    log(f"  {cell.short}: {len(specs)} constraint searches, {len(corner_searches)} corners, "
        f"{prober.transients} transients in {prober.rounds} rounds")
    return {"results": results, "corners": corner_out, "transients": prober.transients, "rounds": prober.rounds,
            "decks": prober.decks}


# ------------------------------------------------------------------------------------------------------------
# Constraint gate
# ------------------------------------------------------------------------------------------------------------


def decide_entries(cell: Cell, st, ports, root: str, workers: int, entries: list[tuple[str, list[Spec], float]],
                   log=None) -> dict:
    """The gate's verdict on entries (name, variant specs at one unseen point, table value)."""
    log = log or (lambda m: print(m, file=sys.stderr, flush=True))
    prober = Prober(cell, st, ports, root, workers, "constraint gate")
    floor_of = {s.key: full_swing(st, s.slew_rel) for _, vs, _ in entries for s in vs if s.kind == "min_pulse_width"}

    def plans(tag, pairs):  # pairs [(spec, sep)] -> named, skipping pulses below the floor
        return [(f"{tag}{k}|{s.key}", probe_plan(cell, s, sep, [], [])) for k, (s, sep) in enumerate(pairs)
                if not (s.key in floor_of and sep < floor_of[s.key] * (1 - 1e-9))]

    def verdicts(tag, pairs, out):
        got = {}
        for k, (s, sep) in enumerate(pairs):
            name = f"{tag}{k}|{s.key}"
            if name not in out:
                got[k] = False  # below the full swing
                continue
            p, _ = probe_of(out[name], ample[s.key])
            got[k] = p.passed
        return got

    # tolerance ends
    ends = {name: tolerance_ends(v) for name, _, v in entries}
    pairs = [(s, e) for name, vs, _ in entries for s in vs for e in ends[name]]
    named = ample_probes(cell, [s for _, vs, _ in entries for s in vs])
    named += plans("e", pairs)
    out = prober.run(named)
    ample = {}
    for _, vs, _ in entries:
        for s in vs:
            p, delays = probe_of(out[f"a|{ample_key(cell, s)}"], None)
            if not p.passed:
                raise UchargeError(f"{cell.name}: gate point {s.key} fails with ample margin ({AMPLE * 1e9:.1f} ns)")
            ample[s.key] = delays
    got = verdicts("e", pairs, out)
    k, state, misses = 0, {}, []
    for name, vs, v in entries:
        lo_ok = [got[k + 2 * n] for n in range(len(vs))]
        hi_ok = [got[k + 2 * n + 1] for n in range(len(vs))]
        k += 2 * len(vs)
        if all(hi_ok) and not all(lo_ok):
            state[name] = list(ends[name])
        else:
            misses.append(name)

    # halvings for the estimate
    for _ in range(HALVINGS):
        pairs = [(s, 0.5 * (state[name][0] + state[name][1])) for name, vs, _ in entries if name in state for s in vs]
        out = prober.run(plans("h", pairs))
        got = verdicts("h", pairs, out)
        k = 0
        for name, vs, _ in entries:
            if name not in state:
                continue
            mid = 0.5 * (state[name][0] + state[name][1])
            if all(got[k + n] for n in range(len(vs))):
                state[name][1] = mid
            else:
                state[name][0] = mid
            k += len(vs)
    results = {}
    for name, vs, v in entries:
        if name in state:
            results[name] = {"passed": True, "estimate_s": state[name][1], "ratio": ratio(v, state[name][1])}

    # misses: searched from the table value
    if misses:
        log(f"  {len(misses)} gate points outside their tolerance ends: searched from the table value")
        specs = [s for name, vs, v in entries if name in misses for s in vs]
        starts = {s.key: v for name, vs, v in entries if name in misses for s in vs}
        sr = search_constraints(cell, st, ports, root, workers, specs, starts, log=log)
        prober.transients += sr["transients"]
        prober.rounds += sr["rounds"]
        prober.decks += sr["decks"]
        for name, vs, v in entries:
            if name not in misses:
                continue
            bad = [s.key for s in vs if "value" not in sr["results"][s.key]]
            if bad:
                raise UchargeError(f"direct search {bad[0]} gave no value: {sr['results'][bad[0]].get('error')}")
            d = max(sr["results"][s.key]["value"] for s in vs)
            results[name] = {"passed": False, "direct_s": d, "ratio": ratio(v, d)}
    return {"results": results, "transients": prober.transients, "rounds": prober.rounds, "decks": prober.decks}


# ------------------------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------------------------


def table_kinds(cell: Cell) -> list[str]:
    """The constraint table kinds of a cell (timing_type names)."""
    return sorted({s.kind for s in constraint_specs(cell, 1, 1)})


def specs_on_axes(cell: Cell, axes: dict, kinds=None) -> list[Spec]:
    """Searches on each kind's own index; axes: kind -> (related, constrained or None) slews in seconds."""
    out = []
    for g in constraint_specs(cell, 1, 1):
        if kinds is not None and g.kind not in kinds:
            continue
        if g.kind not in axes:
            raise UchargeError(f"{cell.name}: no index for its {g.kind} tables")
        rel, con = axes[g.kind]
        if g.kind == "min_pulse_width":
            out += [dataclasses.replace(g, i=i, j=0, slew_rel=x, slew_con=x) for i, x in enumerate(rel)]
        else:
            out += [dataclasses.replace(g, i=i, j=j, slew_rel=x, slew_con=y)
                    for i, x in enumerate(rel) for j, y in enumerate(con)]
    return out


CORNER_APART = 0.01  # corner within 1 % of an index value not inserted


def constraint_tables(cell: Cell, specs: list[Spec], results: dict, n_rel: int | None = None,
                      n_con: int | None = None, corners: dict | None = None) -> list[dict]:
    """Tables of the search results, the worst variant of each entry kept, with their index and corner."""
    tables, outputs, axes, sizes = {}, {}, {}, {}
    for s in specs:
        k = (s.kind, s.pin, s.related, s.edge)
        a, b = sizes.get(k, (0, 0))
        sizes[k] = (max(a, s.i + 1), max(b, s.j + 1))
    for s in specs:
        k = (s.kind, s.pin, s.related, s.edge)
        n_rel_k, n_con_k = (n_rel, n_con) if n_rel is not None else sizes[k]
        r = results.get(s.key)
        if r is None:
            raise UchargeError(f"{cell.name}: constraint {s.key} has no result")
        if "value" not in r:
            raise UchargeError(f"{cell.name}: constraint {s.key} has no value: {r.get('error')}")
        v = r["value"]
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise UchargeError(f"{cell.name}: constraint {s.key} has value {v!r}, not a finite number")
        ax = axes.setdefault(k, ({}, {}))
        if s.slew_rel is not None:
            ax[0][s.i] = s.slew_rel
            ax[1][s.j] = s.slew_con
        if s.kind == "min_pulse_width":
            t = tables.setdefault(k, [None] * n_rel_k)
            t[s.i] = v if t[s.i] is None else max(t[s.i], v)
            out = pulse_output(cell, s)
            if outputs.setdefault(k, out) != out:
                raise UchargeError(f"{cell.name}: {s.key} switches {out} first, other variants {outputs[k]}")
        else:
            t = tables.setdefault(k, [[None] * n_con_k for _ in range(n_rel_k)])
            t[s.i][s.j] = v if t[s.i][s.j] is None else max(t[s.i][s.j], v)

    done = []
    for k, v in sorted(tables.items()):
        flat = v if k[0] == "min_pulse_width" else [x for row in v for x in row]
        if any(x is None for x in flat):
            raise UchargeError(f"{cell.name}: constraint table {k} has a grid point with no search")
        t = {"kind": k[0], "pin": k[1], "related": k[2], "edge": k[3], "values_s": v}
        rel, con = axes[k]
        if rel:
            t["index_1_s"] = [rel[i] for i in range(len(rel))]
            if k[0] != "min_pulse_width":
                t["index_2_s"] = [con[j] for j in range(len(con))]

        # corner inserted in the index
        c = (corners or {}).get((k[1], k[3])) if k[0] == "min_pulse_width" else None
        if c is not None:
            if not rel:
                raise UchargeError(f"{cell.name}: a min_pulse_width corner needs searches that carry their slews")
            idx = t["index_1_s"]
            t["corner_s"] = c["slew_s"]
            if all(abs(math.log(c["slew_s"] / x)) > CORNER_APART for x in idx):
                pos = sum(1 for x in idx if x < c["slew_s"])
                t["index_1_s"] = idx[:pos] + [c["slew_s"]] + idx[pos:]
                t["values_s"] = v[:pos] + [c["value_s"]] + v[pos:]
        if k in outputs:
            t["related_output"] = outputs[k]
        done.append(t)
    return done


# ------------------------------------------------------------------------------------------------------------
# Index and close starts
# ------------------------------------------------------------------------------------------------------------


def constraint_axes(cell: Cell) -> dict:
    """Each kind's index from [constraints.KIND] of the cell description, in seconds."""
    desc = cell.raw.get("constraints")
    if not isinstance(desc, dict):
        raise UchargeError(f"{cell.name}: the cell description has no [constraints] index")
    axes = {}
    for kind in table_kinds(cell):
        d = desc.get(kind)
        names = ("related_ns",) if kind == "min_pulse_width" else ("related_ns", "constrained_ns")
        if not isinstance(d, dict) or any(n not in d for n in names):
            raise UchargeError(f"{cell.name}: [constraints.{kind}] needs {' and '.join(names)}")
        got = []
        for n in names:
            ax = d[n]
            if (not isinstance(ax, list) or len(ax) < 2
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in ax)
                    or any(y <= x for x, y in zip(ax, ax[1:]))):
                raise UchargeError(f"{cell.name}: [constraints.{kind}] {n} = {ax!r}; expected two or more positive "
                                   "values that increase")
            got.append([x * 1e-9 for x in ax])
        axes[kind] = (got[0], got[1] if len(got) > 1 else None)
    return axes


def sample_kinds(cell: Cell) -> list[str]:
    """The constraint table kinds that the CI sample builds on SAMPLE_NETLIST ([constraints] sample)."""
    kinds = cell.raw.get("constraints", {}).get("sample", [])
    unknown = sorted(set(kinds) - set(table_kinds(cell)))
    if unknown:
        raise UchargeError(f"{cell.name}: [constraints] sample names {unknown}, which the cell has no table of")
    return list(kinds)


def built_kinds(cell: Cell, netlist: str, release: bool) -> list[str]:
    """The sample's kinds, or every kind for a release, less [constraints.left_out] of this netlist kind."""
    # The CI sample builds constraint tables on the plain netlists only; the extracted ones are the release's.
    if release:
        kinds = table_kinds(cell)
    else:
        kinds = sample_kinds(cell) if netlist == SAMPLE_NETLIST else []
    left = cell.raw.get("constraints", {}).get("left_out", {})
    if not isinstance(left, dict) or not all(isinstance(v, dict) for v in left.values()):
        raise UchargeError(f"{cell.name}: [constraints.left_out] must map a netlist kind to {{kind = reason}}")
    unknown = sorted(set(left.get(netlist, {})) - set(table_kinds(cell)))
    if unknown:
        raise UchargeError(f"{cell.name}: [constraints.left_out] {netlist} names {unknown}, which the cell has no "
                           "table of")
    return [k for k in kinds if k not in left.get(netlist, {})]


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b))


def sample_starts(lib_path, cell: Cell, specs: list[Spec]) -> dict:
    """key -> the committed sample's value at each point of `specs` on its index (seconds)."""
    from pathlib import Path

    from .libread import read_constraints

    # no starts from an absent sample or one without the cell's tables; a garbled sample raises
    p = Path(lib_path)
    if not p.is_file():
        return {}
    if re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell.name)}"?\s*\)', p.read_text(), re.M) is None:
        return {}
    try:
        lib = read_constraints(str(p), cell.name)
    except UchargeError as e:
        if str(e).endswith(f"{cell.name} has no constraint table"):
            return {}
        raise
    ts = lib["time_scale_s"]
    out = {}
    for s in specs:
        t = lib["tables"].get((s.kind, s.pin, s.related, s.edge))
        if t is None or s.slew_rel is None:
            continue
        i = [k for k, x in enumerate(t["index_1"]) if _same(x * ts, s.slew_rel)]
        if not i:
            continue
        vals = np.asarray(t["values"], dtype=float)
        if t["index_2"] is None:
            out[s.key] = float(vals.ravel()[i[0]]) * ts
            continue
        j = [k for k, y in enumerate(t["index_2"]) if _same(y * ts, s.slew_con)]
        if j:
            out[s.key] = float(vals.reshape(len(t["index_1"]), len(t["index_2"]))[i[0], j[0]]) * ts
    return out
