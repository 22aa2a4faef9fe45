"""Tests of the constraint characterisation without ngspice: the searches of a cell (ucharge.constraints
constraint_specs), the stimulus of one probe (probe_plan, probe_point), its measurement on synthetic raw objects
(ucharge.measure.measure_constraint), the verdict fed to the search (probe_of), the assembled tables
(constraint_tables), and the constraint gate's ratio, table lookup and Liberty reader (ucharge.gates.constraints).

Cells: dfxtp_1 (rising-edge flip-flop) and dlclkp_2 (clock gate, a latch transparent while CLK is low). Ramps come
from the normalized_driver_waveform of the kit header of tt_025C_1v80 (straight 0-50-100 % ramps)."""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.cell import load_cell
from ucharge.characterize import Setup, _HeaderTime
from ucharge.constraints import (
    DEGRADE, Spec, constraint_specs, constraint_tables, probe_of, probe_plan, probe_point,
)
from ucharge.deck import GAP, _pwl_text, ramp_points, stimulus
from ucharge.gates.constraints import ABS_S, REL, ratio, read_constraints, table_value
from ucharge.measure import HOLD_FRAC, MeasureError, measure_constraint
from ucharge.kit import Kit
from ucharge.search import Probe

CORNER = "tt_025C_1v80"
PS = 1e-12
NS = 1e-9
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


# ---------------------------------------------------------------------------------------------------------------
# 1. constraint_specs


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
    assert len(specs) == 4 * n_rel * n_con + n_rel
    for kind in ("setup_rising", "hold_rising"):
        for edge in ("rise", "fall"):
            sel = by(specs, kind, "GATE", edge)
            assert {(s.i, s.j) for s in sel} == {(i, j) for i in range(n_rel) for j in range(n_con)}
            assert len(sel) == n_rel * n_con
            assert all(s.related == "CLK" for s in sel)
    # only the low pulse of CLK (the one that opens the latch), with GATE high so that GCLK switches
    assert by(specs, "min_pulse_width", edge="rise") == []
    sel = by(specs, "min_pulse_width", "CLK", "fall")
    assert sorted((s.i, s.j, s.variant) for s in sel) == [(i, 0, 1) for i in range(n_rel)]
    assert len({s.key for s in specs}) == len(specs)


def test_specs_of_a_kind_without_constraints_raise(ff):
    other = dataclasses.replace(ff, kind="comb")
    with pytest.raises(UchargeError, match="no constraints for kind 'comb'"):
        constraint_specs(other, 2, 2)


# ---------------------------------------------------------------------------------------------------------------
# 2. probe_plan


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


def test_plan_pulse_high_on_latch_raises(icg):
    s = Spec("min_pulse_width", "CLK", "CLK", "rise", 0, 0, 1)
    with pytest.raises(UchargeError, match="high pulse"):
        probe_plan(icg, s, 100 * PS, SLEWS_REL, SLEWS_CON)


# ---------------------------------------------------------------------------------------------------------------
# 3. probe_point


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


@pytest.mark.parametrize("which", ["ff", "icg"])
def test_point_pwl_and_scheduled_crossings(ff, icg, setup, which):
    cell = {"ff": ff, "icg": icg}[which]
    hdr = _HeaderTime(setup.header, setup.time_scale)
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
        # the first ramp starts GAP after the preamble
        _, t_end, _, _ = stimulus(cell, hdr, vdd, plan.state, None, 0.0, load, fast, hold_after=0.0)
        starts = []
        for pin, edge, slew, t50 in plan.edges:
            r = ramp_points(hdr, slew, vdd, edge == "rise")
            starts.append(t50 + shift - r[-1][0] / 2)  # straight ramps: 50 % at half the 0-100 % time
        assert abs(min(starts) - (t_end + GAP)) <= 1e-15
        # each plan edge is a 50 % crossing of its pin at its scheduled time, and the last ones of that pin
        for pin in {e[0] for e in plan.edges}:
            mine = [(e[3] + shift, e[1]) for e in plan.edges if e[0] == pin]
            got = half_crossings(pt.pwl[pin], vdd)[-len(mine):]
            assert [g[1] for g in got] == [m[1] for m in mine]
            for (tg, _), (tm, _) in zip(got, mine):
                assert abs(tg - tm) <= 1e-15, (s.key, sep, pin, tg, tm)
        assert pt.t_ev == pytest.approx(min(e[3] for e in plan.edges) + shift, abs=1e-15)
        assert pt.pin == "CLK" and pt.edge == plan.edges[plan.ref_edge][1]
        assert pt.tags["expect"] == plan.expect
        assert pt.tstop > max(starts) + 3 * NS
        n += 1
    assert n > 0


@pytest.mark.parametrize("which,pulse,variant", [("ff", "rise", 1), ("ff", "fall", 0), ("icg", "fall", 1)])
@pytest.mark.parametrize("frac", [0.3, 0.75, 0.999])
def test_point_narrow_pulse_cut_where_ramps_cross(ff, icg, setup, which, pulse, variant, frac):
    cell = {"ff": ff, "icg": icg}[which]
    hdr = _HeaderTime(setup.header, setup.time_scale)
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
    hdr = _HeaderTime(setup.header, setup.time_scale)
    s = spec_of(ff, "min_pulse_width", "rise", 1, i=1)
    r_full = ramp_points(hdr, SLEWS_REL[1], setup.vdd, True)[-1][0]
    plan = probe_plan(ff, s, r_full, SLEWS_REL, SLEWS_CON)
    pt, _, _ = point_of(ff, setup, plan)
    times = [t for t, _ in pt.pwl["CLK"]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert max(v for _, v in pt.pwl["CLK"][-4:]) == pytest.approx(setup.vdd, abs=1e-12)


# ---------------------------------------------------------------------------------------------------------------
# 4. measure_constraint on synthetic raw objects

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


T_REF = 2.0 * NS  # the scheduled clock crossing; the measured one lies 145 ps later
CLK_RISE = [(0.0, 0.0), (2.10 * NS, 0.0), (2.20 * NS, VDD), (6 * NS, VDD)]
T_CLK = 2.10 * NS + 0.45 * 0.10 * NS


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


# ---------------------------------------------------------------------------------------------------------------
# 5. probe_of

A = 2.0 ** -33  # an ample delay (~116 ps) whose 110 % is exact in floating point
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


# ---------------------------------------------------------------------------------------------------------------
# 6. constraint_tables


def value_of(s: Spec) -> float:
    kinds = {"setup_rising": 1, "hold_rising": 2, "min_pulse_width": 3}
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


# ---------------------------------------------------------------------------------------------------------------
# 7. gates/constraints: ratio, table_value, read_constraints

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


X1 = [0.01, 0.5, 1.5]  # ns
X2 = [0.02, 0.3, 1.2]
V33 = [[0.11, 0.23, 0.47], [0.19, 0.29, 0.61], [0.37, 0.53, 0.97]]  # every corner differs, not a plane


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
HOLD_R = [[-0.03, -0.06, -0.15], [-0.01, -0.04, -0.12], [0.02, -0.02, -0.09]]
MPW_R = [0.21, 0.43, 0.92]
MPW_F = [0.18, 0.37, 0.81]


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
