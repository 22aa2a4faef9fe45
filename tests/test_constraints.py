# ------------------------------------------------------------------------------------------------------------
# test_constraints.py  Constraint searches, probes, tables and gate without ngspice
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.cell import Expr, load_cell
from ucharge.characterize import Setup
from ucharge.jobs import HeaderTime
from ucharge.constraints import (
    AFTER, BRACKETS, CLEAR_HISTORY, CLEAR_KINDS, DEGRADE, MAX_ROUNDS, PREAMBLE_GAP, TOL, Plan, Spec, ample_key,
    ample_probes, clear_preamble, clear_release, clock_pulse_side, constraint_axes, constraint_specs,
    constraint_tables, probe_of, probe_plan, probe_point, pulse_output, side_values,
)
from ucharge.deck import _pwl_text, ramp_points, stimulus
from ucharge.gates.constraints import ABS_S, REL, ratio, read_constraints, table_value
from ucharge.measure import HOLD_FRAC, MeasureError, measure_constraint
from ucharge.kit import Kit
from ucharge.liberty import constraint_groups
from ucharge.search import Probe, Search, run

CORNER = "tt_025C_1v80"
PS     = 1e-12
NS     = 1e-9
# related (clock) and constrained (data) slews of unequal lengths and values, so a swapped index shows
SLEWS_REL = [10 * PS, 70.7107 * PS, 500 * PS]
SLEWS_CON = [20 * PS, 866.025 * PS]


@pytest.fixture(scope="module")
def ff():
    return load_cell("dfxtp_1")


@pytest.fixture(scope="module")
def icg():
    return load_cell("dlclkp_2")


@pytest.fixture(scope="module")
def dfr():
    return load_cell("dfrtp_4")


@pytest.fixture(scope="module")
def sdf():
    return load_cell("sdfxtp_2")


@pytest.fixture(scope="module")
def header():
    return Kit().header(CORNER)


@pytest.fixture(scope="module")
def setup(header):
    # probe_point reads the header, its time scale and VDD; no deck is written, so the netlist is never opened
    return Setup(header=header, corner=CORNER, process="tt", vdd=header.vdd, temp=header.temp,
                 netlist=Path("unused.spice"))


def by(specs, kind, pin=None, edge=None):
    return [s for s in specs if s.kind == kind and (pin is None or s.pin == pin) and (edge is None or s.edge == edge)]


def spec_of(cell, kind, edge, variant=0, i=0, j=0):
    (s,) = [s for s in constraint_specs(cell, i + 1, j + 1)
            if s.kind == kind and s.edge == edge and s.variant == variant and s.i == i and s.j == j]
    return s


# ------------------------------------------------------------------------------------------------------------
# 1. constraint_specs
# ------------------------------------------------------------------------------------------------------------


@pytest.mark.parametrize("n_rel,n_con", [(3, 2), (2, 3), (5, 5)])
def test_specs_dfxtp_1(ff, n_rel, n_con):
    specs = constraint_specs(ff, n_rel, n_con)
    assert len(specs) == 4 * n_rel * n_con + 4 * n_rel
    for kind in ("setup_rising", "hold_rising"):
        for edge in ("rise", "fall"):
            sel = by(specs, kind, "D", edge)
            assert {(s.i, s.j) for s in sel} == {(i, j) for i in range(n_rel) for j in range(n_con)}
            assert len(sel) == n_rel * n_con
            assert all(s.related == "CLK" and s.variant == 0 for s in sel)
    for edge in ("rise", "fall"):  # CLK high and low pulses, each with both captured values
        sel = by(specs, "min_pulse_width", "CLK", edge)
        assert sorted((s.i, s.j, s.variant) for s in sel) == [(i, 0, v) for i in range(n_rel) for v in (0, 1)]
        assert all(s.related == "CLK" for s in sel)
    assert len({s.key for s in specs}) == len(specs)


@pytest.mark.parametrize("n_rel,n_con", [(3, 2), (2, 3), (5, 5)])
def test_specs_dlclkp_2(icg, n_rel, n_con):
    specs = constraint_specs(icg, n_rel, n_con)
    assert len(specs) == 4 * n_rel * n_con + 2 * n_rel
    for kind in ("setup_rising", "hold_rising"):
        for edge in ("rise", "fall"):
            sel = by(specs, kind, "GATE", edge)
            assert {(s.i, s.j) for s in sel} == {(i, j) for i in range(n_rel) for j in range(n_con)}
            assert len(sel) == n_rel * n_con
            assert all(s.related == "CLK" for s in sel)
    # only the low pulse of CLK (the one that opens the latch): storing 1 (GCLK follows CLK up) and 0
    assert by(specs, "min_pulse_width", edge="rise") == []
    sel = by(specs, "min_pulse_width", "CLK", "fall")
    assert sorted((s.i, s.j, s.variant) for s in sel) == [(i, 0, v) for i in range(n_rel) for v in (0, 1)]
    assert len({s.key for s in specs}) == len(specs)


def test_specs_of_a_kind_without_constraints_raise(ff):
    other = dataclasses.replace(ff, kind="comb")
    with pytest.raises(UchargeError, match="no constraints for kind 'comb'"):
        constraint_specs(other, 2, 2)


# ------------------------------------------------------------------------------------------------------------
# 2. probe_plan
# ------------------------------------------------------------------------------------------------------------


def check_state(cell, plan):
    """The state before the probe is a steady state whose outputs are those of its stored value."""
    ins = {p: plan.state[p] for p in cell.inputs}
    stored = plan.state["__stored__"]
    assert cell.legal(ins, stored)
    outs = cell.outputs_of(stored, ins)
    assert {o: plan.state[o] for o in cell.outputs} == outs


CASES = [
    # cell, kind, edge, variant, stored before, {output: expected}
    ("ff", "setup_rising", "rise", 0, 0, {"Q": "rise"}),
    ("ff", "setup_rising", "fall", 0, 1, {"Q": "fall"}),
    ("ff", "hold_rising", "rise", 0, 1, {"Q": "fall"}),  # the old value 0 is captured
    ("ff", "hold_rising", "fall", 0, 0, {"Q": "rise"}),  # the old value 1 is captured
    ("icg", "setup_rising", "rise", 0, 0, {"GCLK": "rise"}),
    ("icg", "setup_rising", "fall", 0, 1, {"GCLK": "hold"}),  # a runt on GCLK fails the probe
    ("icg", "hold_rising", "fall", 0, 1, {"GCLK": "rise"}),
    ("icg", "hold_rising", "rise", 0, 0, {"GCLK": "hold"}),
]


@pytest.mark.parametrize("sep", [130 * PS, -45 * PS])
@pytest.mark.parametrize("which,kind,edge,variant,stored,expect", CASES)
def test_plan_setup_hold(ff, icg, which, kind, edge, variant, stored, expect, sep):
    cell = {"ff": ff, "icg": icg}[which]
    data = "D" if which == "ff" else "GATE"
    s = spec_of(cell, kind, edge, variant, i=2, j=1)
    plan = probe_plan(cell, s, sep, SLEWS_REL, SLEWS_CON)
    # setup: the data edge sep before the clock; hold: sep after it; edges in time order
    t_data = -sep if kind == "setup_rising" else sep
    want = sorted([(data, edge, SLEWS_CON[1], t_data), ("CLK", "rise", SLEWS_REL[2], 0.0)], key=lambda e: e[3])
    assert plan.edges == want
    assert [e[3] for e in plan.edges] == sorted(e[3] for e in plan.edges)
    assert plan.edges[plan.ref_edge] == ("CLK", "rise", SLEWS_REL[2], 0.0)
    assert plan.expect == expect
    assert plan.state["CLK"] == 0
    assert plan.state[data] == (0 if edge == "rise" else 1)
    assert plan.state["__stored__"] == stored
    check_state(cell, plan)


PULSES = [
    # cell, pulse, captured value, first edge, second edge, index of the deciding (rising) clock edge, expected
    ("ff", "rise", 0, "rise", "fall", 0, {"Q": "fall"}),
    ("ff", "rise", 1, "rise", "fall", 0, {"Q": "rise"}),
    ("ff", "fall", 0, "fall", "rise", 1, {"Q": "fall"}),
    ("ff", "fall", 1, "fall", "rise", 1, {"Q": "rise"}),
    ("icg", "fall", 1, "fall", "rise", 1, {"GCLK": "rise"}),
]


@pytest.mark.parametrize("which,pulse,v,first,second,ref,expect", PULSES)
def test_plan_pulse(ff, icg, which, pulse, v, first, second, ref, expect):
    cell = {"ff": ff, "icg": icg}[which]
    data = "D" if which == "ff" else "GATE"
    s = spec_of(cell, "min_pulse_width", pulse, v, i=1)
    sep = 137 * PS
    plan = probe_plan(cell, s, sep, SLEWS_REL, SLEWS_CON)
    # both edges at the related (clock) slew, the second sep after the first
    assert plan.edges == [("CLK", first, SLEWS_REL[1], 0.0), ("CLK", second, SLEWS_REL[1], sep)]
    assert plan.ref_edge == ref and plan.edges[ref][1] == "rise"
    assert plan.expect == expect
    assert plan.state["CLK"] == (0 if pulse == "rise" else 1)
    assert plan.state[data] == v
    assert plan.state["__stored__"] == 1 - v
    check_state(cell, plan)


def test_plan_pulse_that_closes_a_latch_raises(icg):
    # the clock gate is open while CLK is low: a high pulse of CLK is not its pulse
    s = Spec("min_pulse_width", "CLK", "CLK", "rise", 0, 0, 1)
    with pytest.raises(UchargeError, match="not a pulse that opens the latch"):
        probe_plan(icg, s, 100 * PS, SLEWS_REL, SLEWS_CON)
    # the transparent latch is open while GATE is high: a low pulse of GATE is not its pulse
    dlx = load_cell("dlxtp_1")
    s = Spec("min_pulse_width", "GATE", "GATE", "fall", 0, 0, 1)
    with pytest.raises(UchargeError, match="not a pulse that opens the latch"):
        probe_plan(dlx, s, 100 * PS, SLEWS_REL, SLEWS_CON)


# ------------------------------------------------------------------------------------------------------------
# 3. probe_point
# ------------------------------------------------------------------------------------------------------------


def half_crossings(pts, vdd):
    """(time, 'rise'|'fall') of every 50 % crossing of a PWL, from its straight segments."""
    half = vdd / 2
    out = []
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if va < half <= vb:
            out.append((ta + (half - va) * (tb - ta) / (vb - va), "rise"))
        elif va > half >= vb:
            out.append((ta + (half - va) * (tb - ta) / (vb - va), "fall"))
    return out


def point_of(cell, setup, plan):
    fast = cell.index["slew_ns"][0] * NS
    load = {o: cell.index["hold_load_pf"] * PS for o in cell.outputs}
    return probe_point(cell, setup, plan, "p0", fast, load), fast, load


def all_plans(cell, seps):
    for s in constraint_specs(cell, len(SLEWS_REL), len(SLEWS_CON)):
        for sep in seps:
            yield s, sep, probe_plan(cell, s, sep, SLEWS_REL, SLEWS_CON)


@pytest.mark.parametrize("which", ["ff", "icg", "dfr", "sdf"])
def test_point_pwl_and_scheduled_crossings(ff, icg, dfr, sdf, setup, which):
    cell = {"ff": ff, "icg": icg, "dfr": dfr, "sdf": sdf}[which]
    hdr = HeaderTime(setup.header, setup.time_scale)
    vdd = setup.vdd
    n = 0
    for s, sep, plan in all_plans(cell, [-300 * PS, 7 * PS, 250 * PS, 5 * NS]):
        if s.kind == "min_pulse_width" and sep < 0:
            continue
        pt, fast, load = point_of(cell, setup, plan)
        for p in cell.inputs:  # strictly increasing times on every input (the deck's PWL writer raises otherwise)
            times = [t for t, _ in pt.pwl[p]]
            assert all(b > a for a, b in zip(times, times[1:])), (s.key, sep, p)
            _pwl_text(pt.pwl[p])
        shift = pt.tags["t_ref"] - plan.edges[plan.ref_edge][3]
        # the first ramp starts PREAMBLE_GAP after the preamble
        _, t_end, _, _ = stimulus(cell, hdr, vdd, plan.state, None, 0.0, load, fast, hold_after=0.0, gap=PREAMBLE_GAP,
                                  preamble=plan.preamble)
        starts = []
        for pin, edge, slew, t50 in plan.edges:
            r = ramp_points(hdr, slew, vdd, edge == "rise")
            starts.append(t50 + shift - r[-1][0] / 2)  # straight ramps: 50 % at half the 0-100 % time
        assert abs(min(starts) - (t_end + PREAMBLE_GAP)) <= 1e-15
        # each plan edge is a 50 % crossing of its pin at its scheduled time, and the last ones of that pin
        for pin in {e[0] for e in plan.edges}:
            mine = [(e[3] + shift, e[1]) for e in plan.edges if e[0] == pin]
            got = half_crossings(pt.pwl[pin], vdd)[-len(mine):]
            assert [g[1] for g in got] == [m[1] for m in mine]
            for (tg, _), (tm, _) in zip(got, mine):
                assert abs(tg - tm) <= 1e-15, (s.key, sep, pin, tg, tm)
        if plan.hold_from is None:
            assert pt.t_ev == pytest.approx(min(e[3] for e in plan.edges) + shift, abs=1e-15)
        else:  # the latch's pulse that stores 0: held outputs checked from the start of the clock's rise
            pin, edge, slew, t50 = sorted(plan.edges, key=lambda e: e[3])[plan.hold_from]
            r = ramp_points(hdr, slew, vdd, edge == "rise")
            assert pt.t_ev == pytest.approx(t50 + shift - r[-1][0] / 2, abs=1e-15)
            assert all(pt.state[o] == v for o, v in plan.held.items()) and plan.held == {"GCLK": 0}
        assert pt.pin == (s.pin if s.kind == "min_pulse_width" else "CLK")
        assert pt.edge == plan.edges[plan.ref_edge][1]
        assert pt.tags["expect"] == plan.expect
        assert pt.tstop > max(starts) + AFTER
        n += 1
    assert n > 0


@pytest.mark.parametrize("which,pulse,variant", [("ff", "rise", 1), ("ff", "fall", 0), ("icg", "fall", 1)])
@pytest.mark.parametrize("frac", [0.3, 0.75, 0.999])
def test_point_narrow_pulse_cut_where_ramps_cross(ff, icg, setup, which, pulse, variant, frac):
    cell = {"ff": ff, "icg": icg}[which]
    hdr = HeaderTime(setup.header, setup.time_scale)
    vdd = setup.vdd
    s = spec_of(cell, "min_pulse_width", pulse, variant, i=2)
    r_full = ramp_points(hdr, SLEWS_REL[2], vdd, True)[-1][0]
    sep = frac * r_full  # narrower than the ramps' 0-100 % time
    plan = probe_plan(cell, s, sep, SLEWS_REL, SLEWS_CON)
    pt, _, _ = point_of(cell, setup, plan)
    shift = pt.tags["t_ref"] - plan.edges[plan.ref_edge][3]
    # the two straight ramps, each from its own 0-100 % ends, in absolute time
    lines = []
    for _, edge, slew, t50 in plan.edges:
        r = ramp_points(hdr, slew, vdd, edge == "rise")
        t0 = t50 + shift - r[-1][0] / 2
        lines.append((t0, r[0][1], t0 + r[-1][0], r[-1][1]))
    (a0, va0, a1, va1), (b0, vb0, b1, vb1) = lines
    sa, sb = (va1 - va0) / (a1 - a0), (vb1 - vb0) / (b1 - b0)
    tx = (vb0 - va0 + sa * a0 - sb * b0) / (sa - sb)
    vx = va0 + sa * (tx - a0)
    assert vx == pytest.approx(vb0 + sb * (tx - b0), abs=1e-9)
    pts = [p for p in pt.pwl["CLK"] if p[0] >= a0 - 1e-15]
    vs = [v for _, v in pts]
    if pulse == "rise":
        assert 0.5 * vdd < max(vs) < vdd
        peak = max(pts, key=lambda p: p[1])
    else:
        assert 0.0 < min(vs) < 0.5 * vdd
        peak = min(pts, key=lambda p: p[1])
    assert abs(peak[1] - vx) <= 1e-9
    assert abs(peak[0] - tx) <= 1e-15
    # the straight-ramp crossing of a symmetric pulse: halfway between the 50 % times, sep / r_full above 50 %
    half = vdd / 2
    dv = half * frac
    assert abs(vx - (half + dv if pulse == "rise" else half - dv)) <= 1e-9
    times = [t for t, _ in pt.pwl["CLK"]]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_point_full_swing_pulse_reaches_the_rail(ff, setup):
    """The least full-swing pulse (the search's floor: the ramps' 0-100 % time) reaches VDD and is not cut."""
    hdr = HeaderTime(setup.header, setup.time_scale)
    s = spec_of(ff, "min_pulse_width", "rise", 1, i=1)
    r_full = ramp_points(hdr, SLEWS_REL[1], setup.vdd, True)[-1][0]
    plan = probe_plan(ff, s, r_full, SLEWS_REL, SLEWS_CON)
    pt, _, _ = point_of(ff, setup, plan)
    times = [t for t, _ in pt.pwl["CLK"]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert max(v for _, v in pt.pwl["CLK"][-4:]) == pytest.approx(setup.vdd, abs=1e-12)


# ------------------------------------------------------------------------------------------------------------
# 4. measure_constraint on synthetic raw objects
# ------------------------------------------------------------------------------------------------------------

VDD = 1.8

# unequal thresholds, so that the clock's input threshold and the output's output threshold are told apart
TH = {"input_threshold_pct_rise": 45.0, "input_threshold_pct_fall": 40.0,
      "output_threshold_pct_rise": 55.0, "output_threshold_pct_fall": 60.0}
CTX = {"vdd": VDD, "thresholds": TH}


class FakeRaw:
    """.time and vectors by name without case, as ucharge.raw.Raw gives them; a missing name raises."""

    def __init__(self, t, vectors: dict):
        self.time = np.asarray(t, dtype=float)
        self._v = {k.lower(): np.asarray(v, dtype=float) for k, v in vectors.items()}

    def __getitem__(self, name):
        key = str(name).lower()
        if key not in self._v:
            raise UchargeError(f"fake.raw: no vector '{name}'")
        return self._v[key]


def pwl(t, corners):
    """A piecewise-linear voltage through (time, volt) corners, held outside them."""
    ct, cv = zip(*corners)
    return np.interp(t, ct, cv)


T_REF    = 2.0 * NS   # the scheduled clock crossing; the measured one lies 145 ps later
CLK_RISE = [(0.0, 0.0), (2.10 * NS, 0.0), (2.20 * NS, VDD), (6 * NS, VDD)]
T_CLK    = 2.10 * NS + 0.45 * 0.10 * NS


def grid(*corner_lists):
    ts = {0.0, 6 * NS}
    for c in corner_lists:
        ts.update(t for t, _ in c)
    return np.array(sorted(ts))


def point(expect: dict, state: dict):
    return {"pin": "CLK", "edge": "rise", "t_ev": 1.9 * NS, "state": {"CLK": 0, **state},
            "tags": {"t_ref": T_REF, "expect": expect}}


def test_measure_delay_from_measured_clock_crossing():
    q = [(0.0, 0.0), (2.30 * NS, 0.0), (2.50 * NS, VDD)]
    t = grid(CLK_RISE, q)
    raw = FakeRaw(t, {"time": t, "v(CLK)": pwl(t, CLK_RISE), "V(q)": pwl(t, q)})
    res = measure_constraint(raw, point({"Q": "rise"}, {"Q": 0}), CTX)
    assert res["shape_ok"] is True
    t50 = 2.30 * NS + 0.55 * 0.20 * NS
    assert abs(res["delays"]["Q"] - (t50 - T_CLK)) <= 1e-18
    # falling output: its own output threshold
    qf = [(0.0, VDD), (2.30 * NS, VDD), (2.50 * NS, 0.0)]
    raw = FakeRaw(t, {"time": t, "v(clk)": pwl(t, CLK_RISE), "v(q)": pwl(t, qf)})
    res = measure_constraint(raw, point({"Q": "fall"}, {"Q": 1}), CTX)
    assert res["shape_ok"] is True
    assert abs(res["delays"]["Q"] - (2.30 * NS + 0.40 * 0.20 * NS - T_CLK)) <= 1e-18


@pytest.mark.parametrize("held", [0, 1])
@pytest.mark.parametrize("over,ok", [(+1e-6, False), (-1e-6, True)])
def test_measure_held_output_limit(held, over, ok):
    dev = HOLD_FRAC * VDD + over
    v0 = held * VDD
    peak = v0 + dev if held == 0 else v0 - dev
    q = [(0.0, v0), (2.3 * NS, v0), (2.4 * NS, peak), (2.5 * NS, v0)]
    t = grid(CLK_RISE, q)
    raw = FakeRaw(t, {"time": t, "v(clk)": pwl(t, CLK_RISE), "v(q)": pwl(t, q)})
    res = measure_constraint(raw, point({"Q": "hold"}, {"Q": held}), CTX)
    assert res["shape_ok"] is ok
    assert res["delays"] == {}


@pytest.mark.parametrize("q", [
    [(0.0, 0.0)],  # never moves
    [(0.0, 0.0), (2.3 * NS, 0.0), (2.5 * NS, 0.55 * VDD - 1e-6)],  # stops just under the output threshold
])
def test_measure_switching_output_that_never_crosses(q):
    t = grid(CLK_RISE, q)
    raw = FakeRaw(t, {"time": t, "v(clk)": pwl(t, CLK_RISE), "v(q)": pwl(t, q)})
    res = measure_constraint(raw, point({"Q": "rise"}, {"Q": 0}), CTX)
    assert res == {"shape_ok": False, "delays": {"Q": None}}


@pytest.mark.parametrize("over,ok", [(+1e-6, False), (-1e-6, True)])
def test_measure_switching_output_final_value_limit(over, ok):
    # crosses the threshold, then ends just past (fails) or just inside (passes) 10 % of VDD from its rail
    end = VDD - HOLD_FRAC * VDD - over
    q = [(0.0, 0.0), (2.3 * NS, 0.0), (2.5 * NS, VDD), (3.0 * NS, end)]
    t = grid(CLK_RISE, q)
    raw = FakeRaw(t, {"time": t, "v(clk)": pwl(t, CLK_RISE), "v(q)": pwl(t, q)})
    res = measure_constraint(raw, point({"Q": "rise"}, {"Q": 0}), CTX)
    assert res["shape_ok"] is ok
    if ok:
        assert abs(res["delays"]["Q"] - (2.3 * NS + 0.55 * 0.2 * NS - T_CLK)) <= 1e-18
    else:
        assert res["delays"] == {"Q": None}


def test_measure_clock_that_never_crosses_raises():
    q = [(0.0, 0.0), (2.3 * NS, 0.0), (2.5 * NS, VDD)]
    t = grid(q)
    raw = FakeRaw(t, {"time": t, "v(clk)": np.zeros_like(t), "v(q)": pwl(t, q)})
    with pytest.raises(MeasureError):
        measure_constraint(raw, point({"Q": "rise"}, {"Q": 0}), CTX)


def test_measure_missing_output_vector_raises():
    t = grid(CLK_RISE)
    raw = FakeRaw(t, {"time": t, "v(clk)": pwl(t, CLK_RISE)})
    with pytest.raises(UchargeError, match="v\\(q\\)"):
        measure_constraint(raw, point({"Q": "rise"}, {"Q": 0}), CTX)


# ------------------------------------------------------------------------------------------------------------
# 5. probe_of
# ------------------------------------------------------------------------------------------------------------

A = 2.0 ** -33   # an ample delay (~116 ps) whose 110 % is exact in floating point
B = 2.0 ** -32


def test_probe_of_ample_passes_on_shape_alone():
    p, d = probe_of({"name": "a", "shape_ok": True, "delays": {"Q": 7 * A}}, None)
    assert p == Probe(True, None) and d == {"Q": 7 * A}
    p, _ = probe_of({"name": "a", "shape_ok": False, "delays": {"Q": None}}, None)
    assert p == Probe(False, None)


def test_probe_of_degrade_limit():
    assert (1 + DEGRADE) * A == 1.1 * A
    p, _ = probe_of({"name": "s", "shape_ok": True, "delays": {"Q": 1.1 * A}}, {"Q": A})
    assert p.passed is True and p.metric == 0.0
    p, _ = probe_of({"name": "s", "shape_ok": True, "delays": {"Q": 1.1 * A * (1 + 1e-9)}}, {"Q": A})
    assert p.passed is False and p.metric > 0.0
    p, _ = probe_of({"name": "s", "shape_ok": True, "delays": {"Q": 1.1 * A * (1 - 1e-9)}}, {"Q": A})
    assert p.passed is True and p.metric < 0.0


def test_probe_of_missing_delay_or_bad_shape_fails():
    p, _ = probe_of({"name": "s", "shape_ok": False, "delays": {"Q": None}}, {"Q": A})
    assert p == Probe(False, None)
    p, _ = probe_of({"name": "s", "shape_ok": True, "delays": {"Q": None}}, {"Q": A})
    assert p == Probe(False, None)
    p, _ = probe_of({"name": "s", "shape_ok": False, "delays": {"Q": A}}, {"Q": A})  # a runt elsewhere
    assert p == Probe(False, None)


def test_probe_of_held_outputs_pass_on_shape():
    assert probe_of({"name": "s", "shape_ok": True, "delays": {}}, {})[0] == Probe(True, None)
    assert probe_of({"name": "s", "shape_ok": False, "delays": {}}, {})[0] == Probe(False, None)


def test_probe_of_error_raises():
    with pytest.raises(UchargeError, match="probe s3\\|x: ngspice aborted"):
        probe_of({"name": "s3|x", "error": "ngspice aborted"}, {"Q": A})
    with pytest.raises(UchargeError, match="ngspice aborted"):
        probe_of({"name": "a|x", "error": "ngspice aborted"}, None)


@pytest.mark.parametrize("order", [("Q", "QN"), ("QN", "Q")])
def test_probe_of_worse_output_decides(order):
    ample = {"Q": A, "QN": B}
    # one passes (105 %), one fails (115 %), in both orders
    for worse in ("Q", "QN"):
        delays = {o: (1.15 if o == worse else 1.05) * ample[o] for o in order}
        p, _ = probe_of({"name": "s", "shape_ok": True, "delays": delays}, ample)
        assert p.passed is False
        assert p.metric == pytest.approx(1.15 - 1.1, abs=1e-12)
    # both pass with unequal margins: the metric is the greater (the one nearer the limit)
    for worse in ("Q", "QN"):
        delays = {o: (1.08 if o == worse else 1.02) * ample[o] for o in order}
        p, _ = probe_of({"name": "s", "shape_ok": True, "delays": delays}, ample)
        assert p.passed is True
        assert p.metric == pytest.approx(1.08 - 1.1, abs=1e-12)


# ------------------------------------------------------------------------------------------------------------
# 6. constraint_tables
# ------------------------------------------------------------------------------------------------------------


def value_of(s: Spec) -> float:
    kinds = {"setup_rising": 1, "hold_rising": 2, "min_pulse_width": 3, "recovery_rising": 4, "removal_rising": 5}
    return (kinds[s.kind] * 1000 + (s.edge == "rise") * 100 + 10 * s.i + s.j + 0.5 * s.variant) * PS


def test_tables_layout(ff):
    n_rel, n_con = 3, 2
    specs = constraint_specs(ff, n_rel, n_con)
    res = {s.key: {"value": value_of(s)} for s in specs}
    tabs = constraint_tables(ff, specs, res, n_rel, n_con)
    keys = [(t["kind"], t["pin"], t["related"], t["edge"]) for t in tabs]
    assert keys == sorted(keys) and len(keys) == 6
    for t in tabs:
        if t["kind"] == "min_pulse_width":
            assert t["pin"] == "CLK" and t["related"] == "CLK"
            want = [value_of(Spec(t["kind"], "CLK", "CLK", t["edge"], i, 0, 1)) for i in range(n_rel)]
            assert t["values_s"] == want
        else:
            assert t["pin"] == "D" and t["related"] == "CLK"
            assert t["values_s"] == [[value_of(Spec(t["kind"], "D", "CLK", t["edge"], i, j)) for j in range(n_con)]
                                     for i in range(n_rel)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("greater", [0, 1])
def test_tables_pulse_width_keeps_the_greater_captured_value(ff, reverse, greater):
    n_rel = 2
    specs = by(constraint_specs(ff, n_rel, 1), "min_pulse_width")
    if reverse:
        specs = specs[::-1]
    res = {}
    for s in specs:
        res[s.key] = {"value": (300 if s.variant == greater else 200) * PS + s.i * PS}
    tabs = constraint_tables(ff, specs, res, n_rel, 1)
    assert len(tabs) == 2
    for t in tabs:
        assert t["values_s"] == [300 * PS + i * PS for i in range(n_rel)]


def test_tables_missing_value_raises_naming_the_search(ff):
    specs = constraint_specs(ff, 2, 2)
    res = {s.key: {"value": value_of(s)} for s in specs}
    bad = by(specs, "hold_rising", edge="fall")[3]
    res[bad.key] = {"error": "fails with ample margin (5.0 ns)"}
    with pytest.raises(UchargeError, match=bad.key + ".*fails with ample margin"):
        constraint_tables(ff, specs, res, 2, 2)


def test_tables_absent_result_raises(ff):
    specs = constraint_specs(ff, 2, 2)
    res = {s.key: {"value": value_of(s)} for s in specs}
    bad = by(specs, "min_pulse_width", edge="fall")[0]
    del res[bad.key]
    with pytest.raises(UchargeError, match=bad.key):
        constraint_tables(ff, specs, res, 2, 2)


def test_tables_grid_point_without_a_search_raises(ff):
    # a table whose grid has a point that no search covered may not leave a hole in the table
    specs = constraint_specs(ff, 2, 2)
    gone = by(specs, "setup_rising", edge="fall")[2]
    specs = [s for s in specs if s.key != gone.key]
    res = {s.key: {"value": value_of(s)} for s in specs}
    with pytest.raises(UchargeError, match="setup_rising"):
        constraint_tables(ff, specs, res, 2, 2)


@pytest.mark.parametrize("garbled", [None, float("nan")])
def test_tables_garbled_value_raises(ff, garbled):
    specs = constraint_specs(ff, 2, 2)
    res = {s.key: {"value": value_of(s)} for s in specs}
    bad = by(specs, "setup_rising", edge="rise")[1]
    res[bad.key] = {"value": garbled}
    with pytest.raises(UchargeError, match=bad.key):
        constraint_tables(ff, specs, res, 2, 2)


# ------------------------------------------------------------------------------------------------------------
# 7. gates/constraints: ratio, table_value, read_constraints
# ------------------------------------------------------------------------------------------------------------

EPS = 1e-9


@pytest.mark.parametrize("direct", [100 * PS, -100 * PS, 250 * PS])
def test_ratio_on_the_5_percent_floor(direct):
    allowed = REL * abs(direct)
    assert allowed > ABS_S
    for sign in (+1, -1):
        assert ratio(direct + sign * allowed * (1 - EPS), direct) < 1.0
        assert ratio(direct + sign * allowed * (1 + EPS), direct) > 1.0


@pytest.mark.parametrize("direct", [10 * PS, -10 * PS, 0.0, 39 * PS])
def test_ratio_on_the_2_ps_floor(direct):
    assert REL * abs(direct) < ABS_S
    for sign in (+1, -1):
        assert ratio(direct + sign * ABS_S * (1 - EPS), direct) < 1.0
        assert ratio(direct + sign * ABS_S * (1 + EPS), direct) > 1.0


def test_ratio_values():
    assert ratio(103 * PS, 100 * PS) == pytest.approx(3 / 5, rel=1e-12)
    assert ratio(11 * PS, 10 * PS) == pytest.approx(1 / 2, rel=1e-12)
    assert ratio(100 * PS, 100 * PS) == 0.0


X1  = [0.01, 0.5, 1.5]   # ns
X2  = [0.02, 0.3, 1.2]
V33 = [[0.11, 0.23, 0.47], [0.19, 0.29, 0.61], [0.37, 0.53, 0.97]]   # every corner differs, not a plane


def bilinear(xs, ys, v, x, y):
    """v[i][j] at (xs[i], ys[j]) for x and y inside the axes."""
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
            + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


@pytest.mark.parametrize("x,y", [
    (0.2, 0.1),  # first interval in both axes
    (1.1, 0.9),  # last interval in both axes
    (0.3, 1.0),  # first on index_1, last on index_2
    (1.4, 0.05),  # last on index_1, first on index_2
])
def test_table_value_2d_off_grid(x, y):
    t = {"index_1": X1, "index_2": X2, "values": np.array(V33)}
    got = table_value(t, NS, x * NS, y * NS)
    assert got == pytest.approx(bilinear(X1, X2, V33, x, y) * NS, rel=1e-12)


def test_table_value_1d_off_grid():
    v = [0.27, 0.83, 2.5]
    t = {"index_1": X1, "index_2": None, "values": np.array(v)}
    for x in (0.2, 1.1, 1.49):
        i = 0 if x < 0.5 else 1
        want = v[i] + (x - X1[i]) * (v[i + 1] - v[i]) / (X1[i + 1] - X1[i])
        assert table_value(t, NS, x * NS, None) == pytest.approx(want * NS, rel=1e-12)


def test_table_value_garbled_table_raises():
    t = {"index_1": X1, "index_2": X2, "values": np.array(V33)[:, :2]}
    with pytest.raises(UchargeError):
        table_value(t, NS, 0.2 * NS, 0.1 * NS)


CELL = "ucharge_case_dff"


def row(xs):
    return '"' + ", ".join(f"{x:.10f}" for x in xs) + '"'


def vio(name, values):
    rows = ", \\\n".join(row(r) for r in values)
    return (f'        {name} ("vio_3_3_1") {{\n          index_1({row(X1)});\n          index_2({row(X2)});\n'
            f'          values({rows});\n        }}\n')


def mpw(name, values):
    return f'        {name} ("constraint_3_0_1") {{\n          index_1({row(X1)});\n          values({row(values)});\n        }}\n'


def write_case(tmp_path, header, cell_text: str) -> Path:
    path = tmp_path / "case.lib"
    path.write_text(f'library ("constraints_case") {{\n{header.text.rstrip()}\n{cell_text}}}\n')
    return path


def case_cell(clk_timing: str, d_timing: str) -> str:
    return (f'  cell ("{CELL}") {{\n    area : 20.0;\n'
            f'    ff ("IQ", "IQ_N") {{\n      clocked_on : "CLK";\n      next_state : "D";\n    }}\n'
            f'    pin ("CLK") {{\n      direction : "input";\n      clock : "true";\n      capacitance : 0.0017;\n'
            f'{clk_timing}    }}\n'
            f'    pin ("D") {{\n      direction : "input";\n      capacitance : 0.0017;\n{d_timing}    }}\n'
            f'    pin ("Q") {{\n      direction : "output";\n      function : "IQ";\n    }}\n  }}\n')


def timing(kind, body):
    return (f'      timing () {{\n{body}        related_pin : "CLK";\n        timing_type : "{kind}";\n'
            f'        violation_delay_degrade_pct : 10.0;\n      }}\n')


SETUP_R = [[0.05, 0.09, 0.21], [0.07, 0.12, 0.26], [0.13, 0.17, 0.33]]
SETUP_F = [[0.08, 0.14, 0.31], [0.1, 0.16, 0.35], [0.19, 0.23, 0.44]]
HOLD_R  = [[-0.03, -0.06, -0.15], [-0.01, -0.04, -0.12], [0.02, -0.02, -0.09]]
MPW_R   = [0.21, 0.43, 0.92]
MPW_F   = [0.18, 0.37, 0.81]


def test_read_constraints_on_a_written_liberty(tmp_path, header):
    clk = timing("min_pulse_width", mpw("fall_constraint", MPW_F) + mpw("rise_constraint", MPW_R))
    d = (timing("setup_rising", vio("fall_constraint", SETUP_F) + vio("rise_constraint", SETUP_R))
         + timing("hold_rising", vio("rise_constraint", HOLD_R)))
    path = write_case(tmp_path, header, case_cell(clk, d))
    lib = read_constraints(str(path), CELL)
    assert lib["time_scale_s"] == NS
    tabs = lib["tables"]
    assert sorted(tabs) == sorted([
        ("min_pulse_width", "CLK", "CLK", "rise"), ("min_pulse_width", "CLK", "CLK", "fall"),
        ("setup_rising", "D", "CLK", "rise"), ("setup_rising", "D", "CLK", "fall"),
        ("hold_rising", "D", "CLK", "rise"),
    ])
    for key, want in [(("setup_rising", "D", "CLK", "rise"), SETUP_R), (("setup_rising", "D", "CLK", "fall"), SETUP_F),
                      (("hold_rising", "D", "CLK", "rise"), HOLD_R)]:
        t = tabs[key]
        assert t["index_1"] == X1 and t["index_2"] == X2
        assert np.asarray(t["values"], float).tolist() == want
        for x, y in [(0.2, 0.1), (1.1, 0.9)]:
            assert table_value(t, lib["time_scale_s"], x * NS, y * NS) == pytest.approx(
                bilinear(X1, X2, want, x, y) * NS, rel=1e-12)
    for key, want in [(("min_pulse_width", "CLK", "CLK", "rise"), MPW_R),
                      (("min_pulse_width", "CLK", "CLK", "fall"), MPW_F)]:
        t = tabs[key]
        assert t["index_1"] == X1 and t["index_2"] is None
        assert np.asarray(t["values"], float).ravel().tolist() == want
        assert table_value(t, NS, 1.1 * NS, None) == pytest.approx(
            (want[1] + 0.6 * (want[2] - want[1])) * NS, rel=1e-12)


def test_read_constraints_without_tables_raises(tmp_path, header):
    path = write_case(tmp_path, header, case_cell("", ""))
    with pytest.raises(UchargeError, match="no constraint table"):
        read_constraints(str(path), CELL)


def test_read_constraints_table_without_values_raises(tmp_path, header):
    body = f'        rise_constraint ("constraint_3_0_1") {{\n          index_1({row(X1)});\n        }}\n'
    path = write_case(tmp_path, header, case_cell(timing("min_pulse_width", body), ""))
    with pytest.raises(UchargeError, match="no index or values"):
        read_constraints(str(path), CELL)


def test_read_constraints_missing_cell_raises(tmp_path, header):
    path = write_case(tmp_path, header, case_cell("", ""))
    with pytest.raises(UchargeError, match="nokit_dff"):
        read_constraints(str(path), "nokit_dff")


# ------------------------------------------------------------------------------------------------------------
# 8. Clear and scan cells: side values, recovery, removal and the clear's pulse width
# ------------------------------------------------------------------------------------------------------------

FIVE = [0.01, 0.0707107, 0.5, 0.866025, 1.5]


def table_keys(cell, n):
    specs = constraint_specs(cell, n, n)
    res = {s.key: {"value": value_of(s)} for s in specs}
    tabs = constraint_tables(cell, specs, res, n, n)
    return specs, tabs


def entries(t):
    v = t["values_s"]
    return len(v) * (len(v[0]) if isinstance(v[0], list) else 1)


def test_specs_dfrtp_4_on_its_index(dfr):
    assert sorted(constraint_axes(dfr)) == sorted({s.kind for s in constraint_specs(dfr, 1, 1)})
    n = 5  # a made-up five-value index on both axes
    specs, tabs = table_keys(dfr, n)
    # D under RESET_B high; RESET_B released (rise) against CLK rise; CLK high and low pulses; RESET_B low pulse
    assert [(t["kind"], t["pin"], t["related"], t["edge"], entries(t)) for t in tabs] == [
        ("hold_rising", "D", "CLK", "fall", 25), ("hold_rising", "D", "CLK", "rise", 25),
        ("min_pulse_width", "CLK", "CLK", "fall", 5), ("min_pulse_width", "CLK", "CLK", "rise", 5),
        ("min_pulse_width", "RESET_B", "RESET_B", "fall", 5),
        ("recovery_rising", "RESET_B", "CLK", "rise", 25), ("removal_rising", "RESET_B", "CLK", "rise", 25),
        ("setup_rising", "D", "CLK", "fall", 25), ("setup_rising", "D", "CLK", "rise", 25),
    ]
    assert sum(entries(t) for t in tabs) == 6 * 25 + 3 * 5
    # searches: one per setup or hold entry, two per recovery or removal entry (preambles), two per pulse entry
    # (captured value, or clock level for RESET_B)
    assert len(specs) == 4 * 25 + 2 * 25 * 2 + 3 * 5 * 2
    assert len({s.key for s in specs}) == len(specs)
    assert sorted({s.variant for s in specs if s.kind == "min_pulse_width"}) == [0, 1]
    assert sorted({s.variant for s in specs if s.kind in CLEAR_KINDS}) == [0, 1]
    assert {s.variant for s in specs if s.kind in ("setup_rising", "hold_rising")} == {0}
    assert {t["related_output"] for t in tabs if t["kind"] == "min_pulse_width"} == {"Q"}
    assert all("related_output" not in t for t in tabs if t["kind"] != "min_pulse_width")


def test_specs_sdfxtp_2_on_its_index(sdf):
    assert sorted(constraint_axes(sdf)) == sorted({s.kind for s in constraint_specs(sdf, 1, 1)})
    n = 5  # a made-up five-value index on both axes
    specs, tabs = table_keys(sdf, n)
    want = [("min_pulse_width", "CLK", "CLK", e, 5) for e in ("fall", "rise")]
    want += [(k, p, "CLK", e, 25) for k in ("hold_rising", "setup_rising") for p in ("D", "SCD", "SCE")
             for e in ("fall", "rise")]
    assert [(t["kind"], t["pin"], t["related"], t["edge"], entries(t)) for t in tabs] == sorted(want)
    assert sum(entries(t) for t in tabs) == 12 * 25 + 2 * 5
    # SCE is searched under both D != SCD choices; D and SCD under one side value each
    for pin, n_side in (("D", 1), ("SCD", 1), ("SCE", 2)):
        sel = [s for s in specs if s.pin == pin]
        assert len(sel) == 4 * 25 * n_side
        assert sorted({s.variant for s in sel}) == list(range(n_side))
    assert len(specs) == 4 * 25 * 4 + 2 * 5 * 2
    assert len({s.key for s in specs}) == len(specs)


def stored_function(cell):
    return Expr(cell.storage["next_state"])


def test_side_values_of_the_scan_flip_flop(sdf):
    f = stored_function(sdf)
    assert side_values(sdf, "D") == [{"SCD": 0, "SCE": 0}]
    assert side_values(sdf, "SCD") == [{"D": 0, "SCE": 1}]
    # SCE between D != SCD: first where Q follows SCE (SCD = 1), then where it takes its inverse (D = 1)
    assert side_values(sdf, "SCE") == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    for pin in ("D", "SCD", "SCE"):
        for k, side in enumerate(side_values(sdf, pin)):
            lo, hi = f({**side, "CLK": 0, pin: 0}), f({**side, "CLK": 0, pin: 1})
            assert lo != hi  # the Boolean difference of next_state by the pin is true
            assert hi == (1 if k == 0 else 0)


def test_side_values_of_an_enable_hold_the_stored_value():
    edf = load_cell("edfxtp_1")
    f = stored_function(edf)
    # D decides wherever DE is high, whatever is stored; DE only where D differs from the stored value
    assert side_values(edf, "D") == [{"DE": 1}]
    assert side_values(edf, "DE") == [{"D": 1, "IQ": 0}, {"D": 0, "IQ": 1}]
    for k, side in enumerate(side_values(edf, "DE")):
        state = {"IQ": side["IQ"], "IQ_N": 1 - side["IQ"]}
        lo = f({**side, **state, "CLK": 0, "DE": 0})
        hi = f({**side, **state, "CLK": 0, "DE": 1})
        assert lo == side["IQ"] and hi == side["D"] and hi == (1 if k == 0 else 0)


@pytest.mark.parametrize("kind, edge, variant, stored, expect", [
    # the capture that changes Q switches it; the capture that keeps the stored value holds it
    ("setup_rising", "rise", 0, 0, "rise"), ("setup_rising", "rise", 1, 1, "fall"),
    ("setup_rising", "fall", 0, 0, "hold"), ("setup_rising", "fall", 1, 1, "hold"),
    ("hold_rising",  "rise", 0, 0, "hold"), ("hold_rising",  "rise", 1, 1, "hold"),
    ("hold_rising",  "fall", 0, 0, "rise"), ("hold_rising",  "fall", 1, 1, "fall"),
])
def test_enable_probes_start_from_the_side_stored_value(kind, edge, variant, stored, expect):
    edf = load_cell("edfxtp_1")
    plan = probe_plan(edf, Spec(kind, "DE", "CLK", edge, 0, 0, variant), 0.1e-9, [0.1e-9], [0.1e-9])
    assert plan.state["__stored__"] == stored and plan.state["Q"] == stored
    assert "IQ" not in plan.state
    assert plan.state["DE"] == (0 if edge == "rise" else 1)
    assert plan.expect == {"Q": expect}


def test_enable_flop_clock_pulses_store_both_values():
    edf = load_cell("edfxtp_1")
    assert clock_pulse_side(edf, "CLK", 1) == {"D": 1, "DE": 1}
    # D = DE = 0 would keep the old value; one data pin away from 0 stores it
    assert clock_pulse_side(edf, "CLK", 0) == {"D": 0, "DE": 1}


def test_transparent_latch_checks_are_on_the_closing_fall():
    dlx = load_cell("dlxtp_1")
    specs = constraint_specs(dlx, 1, 1)
    assert sorted({(s.kind, s.pin, s.related, s.edge) for s in specs}) == [
        ("hold_falling", "D", "GATE", "fall"), ("hold_falling", "D", "GATE", "rise"),
        ("min_pulse_width", "GATE", "GATE", "rise"),
        ("setup_falling", "D", "GATE", "fall"), ("setup_falling", "D", "GATE", "rise")]
    # setup: D moves while the latch is open, Q follows it and the delay is taken from D
    plan = probe_plan(dlx, Spec("setup_falling", "D", "GATE", "rise", 0, 0), 0.2e-9, [0.1e-9], [0.1e-9])
    assert plan.state["GATE"] == 1 and plan.state["Q"] == 0
    assert [e[:2] for e in plan.edges] == [("D", "rise"), ("GATE", "fall")]
    assert plan.edges[plan.ref_edge][0] == "D" and plan.expect == {"Q": "rise"}
    # hold: D moves after the close, Q keeps its value
    plan = probe_plan(dlx, Spec("hold_falling", "D", "GATE", "fall", 0, 0), 0.2e-9, [0.1e-9], [0.1e-9])
    assert plan.state["Q"] == 1 and [e[:2] for e in plan.edges] == [("GATE", "fall"), ("D", "fall")]
    assert plan.expect == {"Q": "hold"}
    # a high pulse of GATE opens the latch: Q follows D from the rise
    for v in (0, 1):
        plan = probe_plan(dlx, Spec("min_pulse_width", "GATE", "GATE", "rise", 0, 0, v), 0.3e-9, [0.1e-9], [])
        assert plan.state["GATE"] == 0 and plan.state["D"] == v and plan.state["Q"] == 1 - v
        assert plan.ref_edge == 0 and plan.expect == {"Q": "rise" if v else "fall"}
        assert plan.hold_from is None


def test_ample_probe_is_per_data_slew_only_where_the_delay_follows_the_data(dfr):
    dlx = load_cell("dlxtp_1")
    a = Spec("setup_falling", "D", "GATE", "rise", 0, 0, slew_rel=0.01e-9, slew_con=0.01e-9)
    b = dataclasses.replace(a, slew_con=1.5e-9)
    assert ample_key(dlx, a) != ample_key(dlx, b)
    assert len(ample_probes(dlx, [a, b])) == 2
    # a flip-flop's delay is taken from the clock: one ample probe serves every data slew
    c = Spec("setup_rising", "D", "CLK", "rise", 0, 0, slew_rel=0.01e-9, slew_con=0.01e-9)
    d = dataclasses.replace(c, slew_con=1.5e-9)
    assert ample_key(dfr, c) == ample_key(dfr, d)
    assert len(ample_probes(dfr, [c, d])) == 1


def test_side_values_hold_the_clear_off(dfr):
    assert side_values(dfr, "D") == [{"RESET_B": 1}]
    assert clear_release(dfr, "RESET_B") == (0, {"D": 1})


def test_pin_that_cannot_be_sensitised_fails_with_its_name(dfr):
    # the only value of RESET_B under which D decides the stored value is the one that holds the clear on
    odd = dataclasses.replace(dfr, storage={**dfr.storage, "next_state": "D&!RESET_B"})
    with pytest.raises(UchargeError, match=r"make D decide the stored value \(D&!RESET_B\) with no clear active"):
        side_values(odd, "D")
    with pytest.raises(UchargeError, match="make D decide"):
        constraint_specs(odd, 2, 2)
    # nor can RESET_B be released into a state that stores 1
    with pytest.raises(UchargeError, match="let RESET_B alone turn the clear"):
        clear_release(odd, "RESET_B")
    # a pin that next_state does not read at all
    with pytest.raises(UchargeError, match="make CLK decide"):
        side_values(dfr, "CLK")


def test_pin_sensitised_only_just_past_the_clear(dfr):
    # one step from the failing case above: D decides where RESET_B is high, and the clear is off there
    odd = dataclasses.replace(dfr, storage={**dfr.storage, "next_state": "D&RESET_B"})
    assert side_values(odd, "D") == [{"RESET_B": 1}]


@pytest.mark.parametrize("sep", [130 * PS, -45 * PS])
@pytest.mark.parametrize("kind,expect", [("recovery_rising", {"Q": "rise"}), ("removal_rising", {"Q": "hold"})])
def test_plan_recovery_removal(dfr, kind, expect, sep):
    s = spec_of(dfr, kind, "rise", i=2, j=1)
    assert (s.pin, s.related) == ("RESET_B", "CLK")
    plan = probe_plan(dfr, s, sep, SLEWS_REL, SLEWS_CON)
    # recovery: RESET_B released sep before the clock edge; removal: sep after it
    t_reset = -sep if kind == "recovery_rising" else sep
    want = sorted([("RESET_B", "rise", SLEWS_CON[1], t_reset), ("CLK", "rise", SLEWS_REL[2], 0.0)],
                  key=lambda e: e[3])
    assert plan.edges == want
    assert plan.edges[plan.ref_edge] == ("CLK", "rise", SLEWS_REL[2], 0.0)
    assert plan.expect == expect
    # the flop held cleared (Q = 0, RESET_B low) with D = 1, so a clock edge that counts stores 1
    assert {k: plan.state[k] for k in ("CLK", "D", "RESET_B", "__stored__", "Q")} == {
        "CLK": 0, "D": 1, "RESET_B": 0, "__stored__": 0, "Q": 0}
    check_state(dfr, plan)


@pytest.mark.parametrize("level", [0, 1])
def test_plan_reset_pulse(dfr, level):
    (s,) = [s for s in by(constraint_specs(dfr, 2, 1), "min_pulse_width", "RESET_B", "fall")
            if s.variant == level and s.i == 1]
    assert (s.pin, s.related, s.j) == ("RESET_B", "RESET_B", 0)
    sep = 137 * PS
    plan = probe_plan(dfr, s, sep, SLEWS_REL, SLEWS_CON)
    # a low pulse of RESET_B at the related slew; the delay counts from its fall, which must clear Q
    assert plan.edges == [("RESET_B", "fall", SLEWS_REL[1], 0.0), ("RESET_B", "rise", SLEWS_REL[1], sep)]
    assert plan.ref_edge == 0
    assert plan.expect == {"Q": "fall"}
    assert {k: plan.state[k] for k in ("CLK", "D", "RESET_B", "__stored__", "Q")} == {
        "CLK": level, "D": 1, "RESET_B": 1, "__stored__": 1, "Q": 1}
    check_state(dfr, plan)
    assert pulse_output(dfr, s) == "Q"


@pytest.mark.parametrize("pin,variant,side,stored,expect", [
    ("SCD", 0, {"D": 0, "SCE": 1}, 0, {"Q": "rise"}),
    ("SCE", 0, {"D": 0, "SCD": 1}, 0, {"Q": "rise"}),  # SCE rising selects SCD = 1
    ("SCE", 1, {"D": 1, "SCD": 0}, 1, {"Q": "fall"}),  # SCE rising selects SCD = 0 over D = 1
])
def test_plan_scan_setup(sdf, pin, variant, side, stored, expect):
    s = Spec("setup_rising", pin, "CLK", "rise", 0, 0, variant)
    plan = probe_plan(sdf, s, 100 * PS, SLEWS_REL, SLEWS_CON)
    assert {k: plan.state[k] for k in side} == side
    assert plan.state[pin] == 0 and plan.state["CLK"] == 0
    assert plan.state["__stored__"] == stored
    assert plan.expect == expect
    check_state(sdf, plan)


def test_plan_side_values_out_of_range_raises(sdf):
    s = Spec("setup_rising", "SCD", "CLK", "rise", 0, 0, 1)
    with pytest.raises(UchargeError, match="side values 1 of 1"):
        probe_plan(sdf, s, 100 * PS, SLEWS_REL, SLEWS_CON)


def test_plan_wrong_release_edge_raises(dfr):
    s = dataclasses.replace(spec_of(dfr, "recovery_rising", "rise"), edge="fall")
    with pytest.raises(UchargeError, match="not the edge that releases the clear"):
        probe_plan(dfr, s, 100 * PS, SLEWS_REL, SLEWS_CON)


# recovery and removal preambles
@pytest.mark.parametrize("kind", CLEAR_KINDS)
def test_clear_preambles_of_recovery_and_removal(dfr, setup, kind):
    assert len(CLEAR_HISTORY) == 2
    # variant 0: the cell's own preamble, a clock pulse under the active clear
    p0 = probe_plan(dfr, spec_of(dfr, kind, "rise", 0), 100 * PS, SLEWS_REL, SLEWS_CON)
    assert p0.preamble is None
    assert dfr.preamble(p0.state) == ({"CLK": 0, "D": 1, "RESET_B": 0}, [("CLK", 1), ("CLK", 0)])
    # variant 1: 1 stored with the clear off, the clear asserted last with the clock low
    p1 = probe_plan(dfr, spec_of(dfr, kind, "rise", 1), 100 * PS, SLEWS_REL, SLEWS_CON)
    assert p1.preamble == ({"D": 1, "CLK": 0, "RESET_B": 1}, [("CLK", 1), ("CLK", 0), ("RESET_B", 0)])
    assert (p1.state, p1.edges, p1.ref_edge, p1.expect) == (p0.state, p0.edges, p0.ref_edge, p0.expect)
    # the stimulus: RESET_B falls once, after the clock pulse, and the probe's edges follow
    pt, _, _ = point_of(dfr, setup, p1)
    vdd = setup.vdd
    clk, rb = half_crossings(pt.pwl["CLK"], vdd), half_crossings(pt.pwl["RESET_B"], vdd)
    assert [e for _, e in clk] == ["rise", "fall", "rise"] and [e for _, e in rb] == ["fall", "rise"]
    assert clk[1][0] < rb[0][0] < min(clk[2][0], rb[1][0])
    assert [v for _, v in pt.pwl["D"]] == [vdd]


@pytest.mark.parametrize("variant", [-1, 2])
def test_clear_preamble_just_past_its_variants_raises(dfr, variant):
    with pytest.raises(UchargeError, match=f"preamble {variant} of 2"):
        clear_preamble(dfr, "RESET_B", variant)
    s = dataclasses.replace(spec_of(dfr, "removal_rising", "rise"), variant=variant)
    with pytest.raises(UchargeError, match=f"preamble {variant} of 2"):
        probe_plan(dfr, s, 100 * PS, SLEWS_REL, SLEWS_CON)


def test_clear_preamble_that_cannot_store_1_raises(dfr):
    # D = 1 stores 1 only where 0 is stored, so no clock pulse can set 1 before the clear whatever the power-up
    odd = dataclasses.replace(dfr, storage={**dfr.storage, "next_state": "D&!IQ"})
    assert clear_release(odd, "RESET_B") == (0, {"D": 1})
    assert clear_preamble(odd, "RESET_B", 0) is None
    with pytest.raises(UchargeError, match="do not store 1 whatever is stored"):
        clear_preamble(odd, "RESET_B", 1)


def test_ample_probe_of_recovery_and_removal_is_per_pair_of_slews(dfr):
    for kind in CLEAR_KINDS:
        a = Spec(kind, "RESET_B", "CLK", "rise", 0, 0, 0, slew_rel=0.01e-9, slew_con=0.01e-9)
        b = dataclasses.replace(a, slew_con=1.5e-9)
        c = dataclasses.replace(a, variant=1)
        assert len({ample_key(dfr, x) for x in (a, b, c)}) == 3
        assert len(ample_probes(dfr, [a, b, c, a])) == 3
        # the ample probe runs at its own pair of slews, whichever search named it first
        for x in (a, b):
            (name, plan), = ample_probes(dfr, [x])
            assert sorted(e[2] for e in plan.edges) == sorted([x.slew_rel, x.slew_con])


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("greater", [0, 1])
def test_tables_recovery_and_removal_keep_the_worse_preamble(dfr, reverse, greater):
    specs = [s for s in constraint_specs(dfr, 2, 2) if s.kind in CLEAR_KINDS]
    if reverse:
        specs = specs[::-1]
    res = {s.key: {"value": (385 if s.variant == greater else 306) * PS + (10 * s.i + s.j) * PS} for s in specs}
    tabs = constraint_tables(dfr, specs, res, 2, 2)
    assert sorted(t["kind"] for t in tabs) == sorted(CLEAR_KINDS)
    for t in tabs:
        assert t["values_s"] == [[pytest.approx((385 + 10 * i + j) * PS) for j in range(2)] for i in range(2)]


# made-up cells for the searches: the scheduled separations of the probe plan decide, as a cell would
REC_BOUND = 317.3 * PS    # recovery: RESET_B must rise this far before CLK
REM_BOUND = -212.9 * PS   # removal: RESET_B may rise this far before CLK (negative) and Q still holds
TAU       = 5 * PS
AMPLE_Q   = 2.0 ** -33


def made_up_probe(plan: Plan):
    t = {pin: t50 for pin, _, _, t50 in plan.edges}
    lead = t["CLK"] - t["RESET_B"]  # how far the release leads the clock edge
    if plan.expect == {"Q": "rise"}:  # recovery: Q slows as the release nears the clock, then fails to rise
        if lead < REC_BOUND - 30 * PS:
            return {"name": "m", "shape_ok": False, "delays": {"Q": None}}
        delay = AMPLE_Q * (1 + DEGRADE * math.exp(-(lead - REC_BOUND) / TAU))
        return {"name": "m", "shape_ok": True, "delays": {"Q": delay}}
    assert plan.expect == {"Q": "hold"}  # removal: the clock edge must find the clear still on
    return {"name": "m", "shape_ok": -lead >= REM_BOUND, "delays": {}}


@pytest.mark.parametrize("kind,bound", [("recovery_rising", REC_BOUND), ("removal_rising", REM_BOUND)])
def test_search_recovery_removal_on_a_made_up_curve(dfr, kind, bound):
    specs = [s for s in constraint_specs(dfr, 2, 2) if s.kind == kind]
    lo, hi = BRACKETS[kind]
    assert hi - lo == 2e-9  # as setup and hold
    assert BRACKETS[kind] == BRACKETS["setup_rising" if kind == "recovery_rising" else "hold_rising"]
    by_key = {s.key: s for s in specs}
    searches = [Search(s.key, lo, hi, "hi", TOL, MAX_ROUNDS) for s in specs]
    calls = []

    def evaluate(batch):
        calls.append(len(batch))
        out = []
        for key, sep in batch:
            plan = probe_plan(dfr, by_key[key], sep, SLEWS_REL, SLEWS_CON)
            probe, _ = probe_of(made_up_probe(plan), {"Q": AMPLE_Q})
            out.append(probe)
        return out

    run(searches, evaluate)
    assert calls[0] == 2 * len(specs)  # both bracket ends of every search in one call
    for srch in searches:
        assert srch.done and srch.failed is None
        assert bound <= srch.value <= bound + TOL  # on the pass side, within the stop
        assert srch.rounds <= MAX_ROUNDS


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("greater", [0, 1])
def test_tables_sce_keeps_the_worse_side_choice(sdf, reverse, greater):
    specs = [s for s in constraint_specs(sdf, 2, 2) if s.pin == "SCE"]
    if reverse:
        specs = specs[::-1]
    res = {s.key: {"value": (40 if s.variant == greater else -25) * PS + (10 * s.i + s.j) * PS} for s in specs}
    tabs = constraint_tables(sdf, specs, res, 2, 2)
    assert len(tabs) == 4
    for t in tabs:
        assert t["values_s"] == [[40 * PS + (10 * i + j) * PS for j in range(2)] for i in range(2)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("greater", [0, 1])
def test_tables_reset_pulse_keeps_the_worse_clock_level(dfr, reverse, greater):
    specs = [s for s in constraint_specs(dfr, 3, 1) if s.pin == "RESET_B" and s.kind == "min_pulse_width"]
    if reverse:
        specs = specs[::-1]
    res = {s.key: {"value": (250 if s.variant == greater else 180) * PS + s.i * PS} for s in specs}
    (t,) = constraint_tables(dfr, specs, res, 3, 1)
    assert (t["kind"], t["pin"], t["related"], t["edge"]) == ("min_pulse_width", "RESET_B", "RESET_B", "fall")
    assert t["values_s"] == [250 * PS + i * PS for i in range(3)]
    assert t["related_output"] == "Q"


def test_pulse_output_of_each_cell(ff, icg, dfr):
    assert {pulse_output(ff, s) for s in by(constraint_specs(ff, 1, 1), "min_pulse_width")} == {"Q"}
    assert {pulse_output(icg, s) for s in by(constraint_specs(icg, 1, 1), "min_pulse_width")} == {"GCLK"}
    assert {pulse_output(dfr, s) for s in by(constraint_specs(dfr, 1, 1), "min_pulse_width")} == {"Q"}


def groups_of(cell, header, n=3):
    specs = constraint_specs(cell, n, n)
    res = {s.key: {"value": value_of(s)} for s in specs}
    cons = {"index_s": [x * NS for x in X1], "tables": constraint_tables(cell, specs, res, n, n)}
    return {pin: constraint_groups({"constraints": cons}, pin, NS, header) for pin in cell.inputs}


def test_liberty_groups_of_the_clear(dfr, header):
    g = groups_of(dfr, header)
    assert groups_of(dfr, header) == g  # deterministic
    text = "\n".join(g["RESET_B"])
    # recovery and removal: one rise_constraint each (RESET_B released); the pulse: fall_constraint with Q
    assert [l.strip() for l in g["RESET_B"] if "_constraint (" in l or "timing_type" in l or "related_" in l] == [
        'fall_constraint ("constraint_3_0_1") {', 'related_output_pin : "Q";', 'related_pin : "RESET_B";',
        'timing_type : "min_pulse_width";',
        'rise_constraint ("vio_3_3_1") {', 'related_pin : "CLK";', 'timing_type : "recovery_rising";',
        'rise_constraint ("vio_3_3_1") {', 'related_pin : "CLK";', 'timing_type : "removal_rising";',
    ]
    assert "fall_constraint (\"vio_3_3_1\")" not in text
    clk = [l.strip() for l in g["CLK"] if "related_" in l]
    assert clk == ['related_output_pin : "Q";', 'related_pin : "CLK";']
    assert not any("related_output_pin" in l for l in g["D"])


def test_liberty_groups_read_back_by_the_gate(dfr, header, tmp_path):
    """The gate's reader takes the written recovery, removal and RESET_B pulse tables as written."""
    g = groups_of(dfr, header)
    body = "".join(f'    pin ("{p}") {{\n      direction : "input";\n' + "\n".join(g[p]) + "\n    }\n"
                   for p in ("CLK", "D", "RESET_B"))
    cell = (f'  cell ("{CELL}") {{\n    area : 20.0;\n    ff ("IQ", "IQ_N") {{\n      clear : "!RESET_B";\n'
            f'      clocked_on : "CLK";\n      next_state : "D";\n    }}\n{body}'
            f'    pin ("Q") {{\n      direction : "output";\n      function : "IQ";\n    }}\n  }}\n')
    lib = read_constraints(str(write_case(tmp_path, header, cell)), CELL)
    tabs = lib["tables"]
    assert sorted(k for k in tabs if k[1] == "RESET_B") == [
        ("min_pulse_width", "RESET_B", "RESET_B", "fall"),
        ("recovery_rising", "RESET_B", "CLK", "rise"), ("removal_rising", "RESET_B", "CLK", "rise")]
    for kind in ("recovery_rising", "removal_rising"):
        t = tabs[(kind, "RESET_B", "CLK", "rise")]
        # the worse of the two preambles (value_of gives variant 1 the greater value)
        want = [[value_of(Spec(kind, "RESET_B", "CLK", "rise", i, j, 1)) / NS for j in range(3)] for i in range(3)]
        got = np.asarray(t["values"], float)
        assert got.shape == (3, 3)
        assert got.ravel().tolist() == pytest.approx([x for r in want for x in r], abs=1e-10)
        assert table_value(t, NS, X1[1] * NS, X1[2] * NS) == pytest.approx(want[1][2] * NS, abs=1e-19)
    t = tabs[("min_pulse_width", "RESET_B", "RESET_B", "fall")]
    assert t["index_2"] is None
    want = [value_of(Spec("min_pulse_width", "RESET_B", "RESET_B", "fall", i, 0, 1)) / NS for i in range(3)]
    assert np.asarray(t["values"], float).ravel().tolist() == pytest.approx(want, abs=1e-10)

