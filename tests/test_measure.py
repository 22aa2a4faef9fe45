# ------------------------------------------------------------------------------------------------------------
# test_measure.py  Measurements on made-up piecewise-linear raw files
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import numpy as np
import pytest

from ucharge.gates.pulses import slope_error_pct

from ucharge import UchargeError
from ucharge.characterize import LEAK_AVG, LEAK_SETTLE_FRAC
from ucharge.deck import BASELINE
from ucharge.measure import (
    HOLD_FRAC, MIN_TAIL, SETTLE_FLOOR, SETTLE_FRAC, MeasureError, crossing, deck_pulses, event_pulses, integrate,
    mean_over, measure_event, measure_leakage, measure_point, settle_time,
)
from ucharge.pulse import charging_slope
from ucharge.raw import RawError, Raw

VDD = 1.8
PS  = 1e-12
REL = 1e-6

# Signs are those of ngspice. A supply source that delivers charge has a negative current (i(vvpwr) < 0), a ground
# source a positive one (i(vvgnd) > 0), and the source of the moving input a negative one while it charges the pin.


def FakeRaw(vectors: dict, path: str = "fake.raw") -> Raw:
    """A ucharge.raw.Raw built from made-up vectors, as measure reads it."""
    return Raw(path=path, title="made up", plotname="Transient Analysis", names=list(vectors),
               data={k: np.asarray(v, dtype=float) for k, v in vectors.items()})


def tri(t, a, p, e, h):
    """Triangle 0 at a, h at p, 0 at e (times in ps)."""
    return np.interp(t, [a * PS, p * PS, e * PS], [0.0, h, 0.0], left=0.0, right=0.0)


def ramp(t, a, b, v0, v1):
    """v0 until a, linear to v1 at b, then v1 (times in ps)."""
    return np.interp(t, [a * PS, b * PS], [v0, v1])


# ------------------------------------------------------------------------------------------------------------
# crossing
# ------------------------------------------------------------------------------------------------------------

T6 = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
V6 = np.array([0.0, 1.0, 0.5, 1.5, 0.0, 2.0])


def test_crossing_linear_interpolation():
    assert crossing(T6, V6, 0.75, "rise") == pytest.approx(0.75, abs=1e-15)
    assert crossing(T6, V6, 0.75, "rise", nth=2) == pytest.approx(2.25, abs=1e-15)
    assert crossing(T6, V6, 0.75, "rise", nth=3) == pytest.approx(4.375, abs=1e-15)
    assert crossing(T6, V6, 0.75, "fall") == pytest.approx(1.5, abs=1e-15)
    assert crossing(T6, V6, 0.75, "fall", nth=2) == pytest.approx(3.5, abs=1e-15)
    assert crossing(T6, V6, 1.2, "rise") == pytest.approx(2.7, abs=1e-15)
    # a level met exactly on a sample counts once, on that sample
    assert crossing(T6, V6, 1.0, "rise") == pytest.approx(1.0, abs=1e-15)
    assert crossing(T6, V6, 1.0, "rise", nth=2) == pytest.approx(2.5, abs=1e-15)


def test_crossing_t_from():
    # t_from where the sample interval before it holds no crossing of that direction
    assert crossing(T6, V6, 0.75, "rise", t_from=2.0) == pytest.approx(2.25, abs=1e-15)
    assert crossing(T6, V6, 0.75, "rise", t_from=2.0, nth=2) == pytest.approx(4.375, abs=1e-15)
    assert crossing(T6, V6, 0.75, "fall", t_from=1.2) == pytest.approx(1.5, abs=1e-15)
    assert crossing(T6, V6, 0.75, "fall", t_from=3.0) == pytest.approx(3.5, abs=1e-15)
    assert crossing(T6, V6, 0.75, "rise", t_from=4.2) == pytest.approx(4.375, abs=1e-15)


@pytest.mark.parametrize("level,direction,t_from,want", [
    (0.75, "rise", 0.8, 2.25),  # t_from between samples, after a crossing in the same interval
    (0.75, "rise", 1.0, 2.25),  # t_from on a sample, the interval ending there before it
    (0.75, "rise", 3.0, 4.375),
    (0.75, "fall", 2.0, 3.5),
    (0.75, "fall", 1.6, 3.5),
])
def test_crossing_never_before_t_from(level, direction, t_from, want):
    # the nth crossing at or after t_from
    got = crossing(T6, V6, level, direction, t_from)
    assert got >= t_from
    assert got == pytest.approx(want, abs=1e-15)


def test_crossing_missing_raises():
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(T6, V6, 2.5, "rise")
    with pytest.raises(MeasureError, match="no rise crossing 4"):
        crossing(T6, V6, 0.75, "rise", nth=4)
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(T6, V6, 0.75, "fall", t_from=4.5)
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(T6, V6, -0.1, "fall")
    with pytest.raises(MeasureError, match="direction"):
        crossing(T6, V6, 0.75, "up")
    assert issubclass(MeasureError, UchargeError)


# ------------------------------------------------------------------------------------------------------------
# integrate
# ------------------------------------------------------------------------------------------------------------

T4 = np.array([0.0, 1.0, 2.0, 3.0])
Y4 = np.array([0.0, 2.0, 2.0, -1.0])


def test_integrate_exact_with_ends_between_samples():
    # 0.5..1: 1 -> 2 (0.75); 1..2: 2 (2); 2..2.5: 2 -> 0.5 (0.625)
    assert integrate(T4, Y4, 0.5, 2.5) == pytest.approx(3.375, abs=1e-15)
    assert integrate(T4, Y4, 0.0, 3.0) == pytest.approx(1.0 + 2.0 + 0.5, abs=1e-15)
    # inside one sample interval: 2.2..2.8: 1.4 -> -0.4
    assert integrate(T4, Y4, 2.2, 2.8) == pytest.approx(0.6 * 0.5, abs=1e-15)
    assert integrate(T4, Y4, 1.5, 1.5) == 0.0
    assert mean_over(T4, Y4, 1.0, 2.0) == pytest.approx(2.0, abs=1e-15)


def test_integrate_bad_range_raises():
    with pytest.raises(MeasureError, match="end before start"):
        integrate(T4, Y4, 2.0, 1.999)
    with pytest.raises(MeasureError, match="leaves the analysis"):
        integrate(T4, Y4, -1e-9, 1.0)
    with pytest.raises(MeasureError, match="leaves the analysis"):
        integrate(T4, Y4, 1.0, 3.0 + 1e-9)
    with pytest.raises(MeasureError, match="empty stretch"):
        mean_over(T4, Y4, 1.0, 1.0)


# ------------------------------------------------------------------------------------------------------------
# settle_time
# ------------------------------------------------------------------------------------------------------------

TS = np.arange(0, 3001) * PS  # 0 .. 3 ns in 1 ps


def test_settle_time_decaying_current():
    base, amp, tau, t0 = 3e-9, 1e-4, 50 * PS, 1000 * PS
    i = base + np.where(TS >= t0, amp * np.exp(-(TS - t0) / tau), 0.0)
    t_s, peak = settle_time(TS, i, base, t0, TS[-1])
    assert peak == pytest.approx(amp, rel=1e-12, abs=0)
    expect = t0 + tau * np.log(1.0 / SETTLE_FRAC)  # where amp exp(-t/tau) reaches the band
    assert expect <= t_s <= expect + 1.0001 * PS


def test_settle_time_band_just_past_limit():
    base, peak_a = 1e-9, 2e-4
    main = tri(TS, 1000, 1100, 1500, peak_a)
    for frac, settles_late in ((SETTLE_FRAC * 1.01, True), (SETTLE_FRAC * 0.99, False)):
        i = base + main + tri(TS, 2000, 2100, 2200, frac * peak_a)
        t_s, peak = settle_time(TS, i, base, 1000 * PS, TS[-1])
        assert peak == pytest.approx(peak_a, rel=1e-12, abs=0)
        if settles_late:
            assert 2100 * PS < t_s <= 2200 * PS
        else:
            assert t_s == pytest.approx(1500 * PS, abs=1e-18)


def test_settle_time_floor_just_past_limit():
    # a small event (peak 600 nA, band 0.6 nA by the fraction) with a late tail just above and below the 5 nA floor
    base, peak_a = 1e-12, 6e-7
    main = tri(TS, 1000, 1100, 1500, peak_a)
    for level, settles_late in ((SETTLE_FLOOR * 1.01, True), (SETTLE_FLOOR * 0.99, False)):
        i = base + main + tri(TS, 2000, 2100, 2200, level)
        t_s, _ = settle_time(TS, i, base, 1000 * PS, TS[-1])
        if settles_late:
            assert 2100 * PS < t_s <= 2200 * PS
        else:
            assert 1490 * PS < t_s <= 1500 * PS


def test_settle_time_peak_inside_floor_raises():
    i = 1e-12 + tri(TS, 1000, 1100, 1500, 0.5 * SETTLE_FLOOR)
    with pytest.raises(MeasureError, match="inside the settling band"):
        settle_time(TS, i, 1e-12, 1000 * PS, TS[-1])


def test_settle_time_tail_limit():
    base = 1e-9
    n_end = 1500 + round(MIN_TAIL / PS)  # settled at 1.5 ns
    for extra, ok in ((1, True), (-1, False)):
        t = np.arange(0, n_end + extra + 1) * PS
        i = base + tri(t, 1000, 1100, 1500, 2e-4)
        if ok:
            t_s, _ = settle_time(t, i, base, 1000 * PS, t[-1])
            assert t_s == pytest.approx(1500 * PS, abs=1e-18)
        else:
            with pytest.raises(MeasureError, match="not settled"):
                settle_time(t, i, base, 1000 * PS, t[-1])


def test_settle_time_still_moving_at_the_end_raises():
    i = 1e-9 + ramp(TS, 1000, 3000, 0.0, 1e-4)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(TS, i, 1e-9, 1000 * PS, TS[-1])


def test_settle_time_no_current_or_no_samples_raises():
    flat = np.full(TS.shape, 1e-9)
    with pytest.raises(MeasureError, match="no supply current"):
        settle_time(TS, flat, 1e-9, 1000 * PS, TS[-1])
    with pytest.raises(MeasureError, match="no samples"):
        settle_time(TS, flat, 1e-9, TS[-1] + PS, TS[-1])


# ------------------------------------------------------------------------------------------------------------
# measure_event
# ------------------------------------------------------------------------------------------------------------

# A made-up event like one of dfxtp_1, in which CLK rises from 1.00 to 1.10 ns (50 % at 1.05 ns).
TE     = np.arange(0, 3001) * PS
T_EV   = 1000 * PS
TSTOP  = TE[-1]
I_LEAK = 2e-9
I_NW   = 1e-12   # nwell and pwell leakage
P_DIFF = 100e-6  # differential triangle 1000-1050-1150 ps, 7.5 fC
G_DIFF = 80e-6   # ground in the input window, 1020-1060-1120 ps, 4 fC

THRESH = {f"{k}_{e}": v for e in ("rise", "fall") for k, v in (
    ("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
    ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))}
CTX = {"vdd": VDD, "thresholds": THRESH, "slew_derate": 1.0, "baseline": BASELINE,
       "leak_avg": LEAK_AVG, "leak_settle_frac": LEAK_SETTLE_FRAC}
VECTORS = ["time", "v(clk)", "v(d)", "v(q)", "i(vvpwr)", "i(vvpb)", "i(vvgnd)", "i(vvnb)", "i(vclk)", "i(vd)"]


def make_pt(switching=(("Q", "rise"),), state=None, outputs=("Q",), vectors=VECTORS, tstop=TSTOP, name="p0",
            load=5e-15, slew=0.01e-9, ref=None):
    state = state or {"CLK": 0, "D": 1, "Q": 0}
    return {
        "name": name, "kind": "event", "pin": "CLK", "edge": "rise", "state": dict(state), "t_ev": T_EV,
        "tstop": tstop, "switching": [list(s) for s in switching], "outputs": list(outputs),
        "vectors": list(vectors), "power_pins": ["VPWR", "VPB"], "ground_pins": ["VGND", "VNB"],
        "loads": {o: load for o in outputs}, "slew": slew, "ref": ref,
    }


def make_raw(vdd_parts=(), gnd_parts=(), vq=None, extra=None, tail=None, event=True, offset=0.0, t=TE):
    """Supply currents of leakage, the given arrays and a tail, with v(q) held at 0 unless given."""
    drawn = np.full(t.shape, I_LEAK + offset)
    ground = np.full(t.shape, I_LEAK)
    src = np.zeros(t.shape)
    clk = np.zeros(t.shape)
    if event:
        for p in vdd_parts:
            drawn = drawn + p
        for p in gnd_parts:
            ground = ground + p
        src = src - tri(t, 1000, 1050, 1100, 20e-6)
        clk = ramp(t, 1000, 1100, 0.0, VDD)
    if tail is not None:
        drawn = drawn + tail(t)
        ground = ground + 0.8 * tail(t)
        src = src - 0.01 * tail(t)
    vecs = {
        "time": t, "v(clk)": clk, "v(d)": np.full(t.shape, VDD),
        "v(q)": np.zeros(t.shape) if vq is None else vq,
        "i(vvpwr)": -drawn, "i(vvpb)": np.full(t.shape, -I_NW), "i(vvgnd)": ground,
        "i(vvnb)": np.full(t.shape, I_NW), "i(vclk)": src, "i(vd)": np.zeros(t.shape),
    }
    vecs.update(extra or {})
    return FakeRaw(vecs)


def rise_event(p_out=500e-6, g_out=200e-6, out_start=1200, t=TE, **kw):
    """Q rising from 1200 to 1400 ps, with input- and output-window triangles on VDD and ground."""
    vdd = [tri(t, 1000, 1050, 1150, P_DIFF), tri(t, out_start, 1300, 1500, p_out)] + list(kw.pop("more_vdd", []))
    gnd = [tri(t, 1020, 1060, 1120, G_DIFF), tri(t, 1220, 1280, 1400, g_out)]
    return make_raw(vdd, gnd, vq=ramp(t, 1200, 1400, 0.0, VDD), t=t, **kw)


def test_measure_event_rise_against_closed_form_values():
    p_out, g_out = 500e-6, 200e-6
    raw, pt = rise_event(p_out, g_out), make_pt(load=10e-15)
    res = measure_event(raw, pt, CTX)
    o = res["outputs"]["Q"]
    assert res["t_in"] == pytest.approx(1050 * PS, rel=REL, abs=0)
    assert o["edge"] == "rise"
    assert o["t_leave"] == pytest.approx(1204 * PS, rel=REL, abs=0)
    assert o["t50"] == pytest.approx(1300 * PS, rel=REL, abs=0)
    assert o["t_arrive"] == pytest.approx(1396 * PS, rel=REL, abs=0)
    assert o["delay"] == pytest.approx(250 * PS, rel=REL, abs=0)
    assert o["slew"] == pytest.approx(120 * PS, rel=REL, abs=0)  # 20 %-80 % of a 200 ps ramp
    assert res["t_settle"] == pytest.approx(1500 * PS, rel=REL, abs=0)
    assert res["baseline_a"] == pytest.approx(I_LEAK + I_NW, rel=1e-9, abs=0)
    # The output triangle (area 1.5e-10 p_out) starts 4 ps before the output leaves its rail.
    before = 0.5 * 4 * PS * (p_out * 4 / 100)
    q_in = 0.5 * 150 * PS * P_DIFF + before
    q_out = 0.5 * 300 * PS * p_out - before
    q_gnd_out = 0.5 * 180 * PS * g_out
    assert res["q_in"] == pytest.approx(q_in, rel=REL, abs=0)
    assert res["q_out"] == pytest.approx(q_out, rel=REL, abs=0)
    assert res["q_gnd_out"] == pytest.approx(q_gnd_out, rel=REL, abs=0)
    assert res["charge"] == pytest.approx(7.5e-15 + 75e-15, rel=REL, abs=0)
    assert res["energy"] == pytest.approx(VDD * (7.5e-15 + 75e-15), rel=REL, abs=0)
    assert res["peak_a"] == pytest.approx(p_out, rel=REL, abs=0)
    assert res["t_peak"] == pytest.approx(250 * PS, rel=REL, abs=0)
    assert res["q_source"] == pytest.approx(0.5 * 100 * PS * 20e-6, rel=REL, abs=0)
    assert res["pin_cap"] == pytest.approx(1e-15 / VDD, rel=REL, abs=0)
    assert measure_point(rise_event(p_out, g_out), make_pt(), CTX)["charge"] == res["charge"]
    # Pulses with a given C_out. The charging triangle holds VDD x (C_load + C_out) on the output's crossings.
    c_out = 0.5e-15
    pp = event_pulses(raw, None, pt, res, VDD, c_out)
    pul = pp["pulses"]
    assert pp["c_out_f"] == c_out
    assert set(pul) == {"differential", "charging", "short_circuit"}
    ch = pul["charging"]
    assert ch["dq"] == pytest.approx(VDD * (10e-15 + c_out), rel=REL, abs=0)
    assert (ch["ts"], ch["tp"], ch["te"], ch["tcut"]) == pytest.approx((154 * PS, 250 * PS, 346 * PS, 346 * PS),
                                                                        rel=REL, abs=0)
    assert pul["differential"]["dq"] == pytest.approx(q_in, rel=REL, abs=0)
    assert pul["differential"]["ts"] == pytest.approx(-50 * PS, rel=REL, abs=0)
    assert pul["short_circuit"]["dq"] == pytest.approx(q_out - ch["dq"], rel=REL, abs=0)
    assert sum(p["dq"] for p in pul.values()) == pytest.approx(res["charge"], rel=1e-9, abs=0)


def test_event_pulses_rising_output_without_c_out_raises():
    raw, pt = rise_event(), make_pt()
    res = measure_event(raw, pt, CTX)
    with pytest.raises(MeasureError, match="C_out"):
        event_pulses(raw, None, pt, res, VDD, None)


def test_measure_event_fall_components_add_up():
    # The VDD current of the output window lasts until the output arrives (short circuit, then the charge of the
    # pull-up's drain junction). The ground current is that of the discharge.
    vdd = [tri(TE, 1000, 1050, 1150, P_DIFF), tri(TE, 1210, 1260, 1500, 150e-6)]
    gnd = [tri(TE, 1020, 1060, 1120, G_DIFF), tri(TE, 1200, 1300, 1500, 400e-6)]
    raw = make_raw(vdd, gnd, vq=ramp(TE, 1200, 1400, VDD, 0.0))
    pt = make_pt(switching=(("Q", "fall"),), state={"CLK": 0, "D": 0, "Q": 1})
    res = measure_event(raw, pt, CTX)
    o = res["outputs"]["Q"]
    assert o["edge"] == "fall"
    assert o["delay"] == pytest.approx(250 * PS, rel=REL, abs=0)
    assert o["slew"] == pytest.approx(120 * PS, rel=REL, abs=0)
    assert res["q_in"] == pytest.approx(7.5e-15, rel=REL, abs=0)
    assert res["q_out"] == pytest.approx(0.5 * 290 * PS * 150e-6, rel=REL, abs=0)
    pul = event_pulses(raw, None, pt, res, VDD, None)["pulses"]
    assert set(pul) == {"differential", "short_circuit"}
    assert pul["short_circuit"]["dq"] == pytest.approx(res["q_out"], rel=1e-12, abs=0)
    assert sum(p["dq"] for p in pul.values()) == pytest.approx(res["charge"], rel=1e-9, abs=0)


def test_falling_output_arriving_after_supply_settles():
    # The VDD current ends at 1350 ps and the output arrives (2 % of VDD) at 1396 ps. The event ends on the arrival.
    vdd = [tri(TE, 1000, 1050, 1150, P_DIFF), tri(TE, 1210, 1260, 1350, 150e-6)]
    gnd = [tri(TE, 1020, 1060, 1120, G_DIFF), tri(TE, 1200, 1300, 1500, 400e-6)]
    pt = make_pt(switching=(("Q", "fall"),), state={"CLK": 0, "D": 0, "Q": 1})
    raw = make_raw(vdd, gnd, vq=ramp(TE, 1200, 1400, VDD, 0.0))
    res = measure_event(raw, pt, CTX)
    assert res["t_settle"] == pytest.approx(1396 * PS, rel=REL, abs=0)
    assert res["q_out"] == pytest.approx(0.5 * 140 * PS * 150e-6, rel=REL, abs=0)
    # analysis ending just past and just short of MIN_TAIL after the arrival
    n_end = 1396 + round(MIN_TAIL / PS)
    for extra, ok in ((1, True), (-1, False)):
        t = np.arange(0, n_end + extra + 1) * PS
        vdd = [tri(t, 1000, 1050, 1150, P_DIFF), tri(t, 1210, 1260, 1350, 150e-6)]
        gnd = [tri(t, 1020, 1060, 1120, G_DIFF), tri(t, 1200, 1300, 1500, 400e-6)]
        raw = make_raw(vdd, gnd, vq=ramp(t, 1200, 1400, VDD, 0.0), t=t)
        ptx = dict(pt, tstop=t[-1])
        if ok:
            assert measure_event(raw, ptx, CTX)["t_settle"] == pytest.approx(1396 * PS, rel=REL, abs=0)
        else:
            with pytest.raises(MeasureError, match="too near the end"):
                measure_event(raw, ptx, CTX)


@pytest.mark.parametrize("first", ["Q", "QN"])
def test_measure_event_earliest_output_opens_the_output_window(first):
    # two switching outputs in both orders
    q0, qn0 = (1200, 1220) if first == "Q" else (1220, 1180)
    vq = ramp(TE, q0, q0 + 200, 0.0, VDD)
    vqn = ramp(TE, qn0, qn0 + 200, VDD, 0.0)
    # The output-window triangle of the VDD current starts at 1190 ps, before Q leaves in one order and after QN
    # leaves in the other.
    vdd = [tri(TE, 1000, 1050, 1150, P_DIFF), tri(TE, 1190, 1300, 1500, 500e-6)]
    gnd = [tri(TE, 1020, 1060, 1120, G_DIFF), tri(TE, 1260, 1280, 1400, 200e-6)]
    raw = make_raw(vdd, gnd, vq=vq, extra={"v(qn)": vqn})
    pt = make_pt(switching=(("Q", "rise"), ("QN", "fall")), state={"CLK": 0, "D": 1, "Q": 0, "QN": 1},
                 outputs=("Q", "QN"), vectors=VECTORS + ["v(qn)"])
    res = measure_event(raw, pt, CTX)
    leave = min(q0, qn0) + 4
    assert res["outputs"]["Q"]["t_leave"] == pytest.approx((q0 + 4) * PS, rel=REL, abs=0)
    assert res["outputs"]["QN"]["t_leave"] == pytest.approx((qn0 + 4) * PS, rel=REL, abs=0)
    # The part of the 1190-1300-1500 ps, 500 uA triangle before `leave` is input-window charge.
    before = 0.5 * (leave - 1190) * PS * 500e-6 * (leave - 1190) / 110 if leave > 1190 else 0.0
    assert (before > 0) == (first == "Q")
    assert res["q_in"] == pytest.approx(7.5e-15 + before, rel=REL, abs=0)
    assert res["q_out"] == pytest.approx(0.5 * 310 * PS * 500e-6 - before, rel=REL, abs=0)
    assert res["q_gnd_out"] == pytest.approx(0.5 * 140 * PS * 200e-6, rel=REL, abs=0)
    pul = event_pulses(raw, None, pt, res, VDD, 0.0)["pulses"]
    assert pul["differential"]["te"] <= (leave * PS - res["t_in"]) * (1 + REL)
    assert pul["charging"]["ts"] == pytest.approx((q0 + 4) * PS - res["t_in"], rel=REL, abs=0)


def test_measure_event_output_that_does_not_switch_raises():
    raw = rise_event()
    raw.data["v(q)"] = np.zeros(TE.shape)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure_event(raw, make_pt(), CTX)


def test_measure_event_output_that_stops_short_raises():
    raw = rise_event()
    raw.data["v(q)"] = ramp(TE, 1200, 1400, 0.0, VDD) - ramp(TE, 1600, 1800, 0.0, 0.5 * VDD)
    with pytest.raises(MeasureError, match="ends at"):
        measure_event(raw, make_pt(), CTX)


def test_measure_event_missing_vector_raises():
    raw = rise_event()
    del raw.data["i(vclk)"]
    raw.names.remove("i(vclk)")
    with pytest.raises(RawError, match="i\\(vclk\\)"):
        measure_event(raw, make_pt(), CTX)
    pt = make_pt(vectors=[v for v in VECTORS if not v.startswith("i(vvg") and not v.startswith("i(vvn")])
    with pytest.raises(MeasureError, match="no power or ground"):
        measure_event(rise_event(), pt, CTX)


def test_measure_event_no_quiet_stretch_raises():
    ctx = dict(CTX, baseline=T_EV + PS)
    with pytest.raises(MeasureError, match="no quiet stretch"):
        measure_event(rise_event(), make_pt(), ctx)


# ------------------------------------------------------------------------------------------------------------
# Hidden events
# ------------------------------------------------------------------------------------------------------------

def hidden_raw(vq):
    return make_raw([tri(TE, 1000, 1050, 1150, P_DIFF)], [tri(TE, 1020, 1060, 1120, G_DIFF)], vq=vq)


@pytest.mark.parametrize("held", [0, 1])
def test_held_output_limit(held):
    state = {"CLK": 0, "D": 1 - held, "Q": held}
    pt = make_pt(switching=(), state=state)
    sign = 1.0 if held == 0 else -1.0
    for frac, ok in ((HOLD_FRAC * 1.001, False), (HOLD_FRAC * 0.999, True)):
        vq = held * VDD + sign * tri(TE, 1100, 1150, 1300, frac * VDD)
        if ok:
            raw = hidden_raw(vq)
            res = measure_event(raw, pt, CTX)
            assert res["outputs"]["Q"]["hold_dev_v"] == pytest.approx(frac * VDD, rel=1e-9, abs=0)
            assert res["q_out"] == 0.0
            assert res["charge"] == pytest.approx(7.5e-15, rel=REL, abs=0)
            pul = event_pulses(raw, None, pt, res, VDD, None)["pulses"]
            assert set(pul) == {"differential"}
            assert pul["differential"]["dq"] == pytest.approx(res["charge"], rel=1e-12, abs=0)
        else:
            with pytest.raises(MeasureError, match="should hold"):
                measure_event(hidden_raw(vq), pt, CTX)


# ------------------------------------------------------------------------------------------------------------
# Reference runs
# ------------------------------------------------------------------------------------------------------------

def slow_tail(t):
    return 3e-6 * np.exp(-t / 2e-9)


def test_reference_tail_drops_out_exactly():
    plain_raw, pt = rise_event(), make_pt()
    plain = measure_event(plain_raw, pt, CTX)
    run = rise_event(tail=slow_tail)
    ref = make_raw(tail=slow_tail, event=False)
    res = measure_event(run, pt, CTX, ref)
    assert res["baseline_a"] == pytest.approx(0.0, abs=1e-20)
    for k in ("q_in", "q_out", "q_gnd_out", "charge", "energy", "peak_a", "t_settle", "t_in", "q_source"):
        assert res[k] == pytest.approx(plain[k], rel=1e-9, abs=0), k
    for k in ("delay", "slew", "t_leave"):
        assert res["outputs"]["Q"][k] == pytest.approx(plain["outputs"]["Q"][k], rel=1e-12, abs=0), k
    p_plain = event_pulses(plain_raw, None, pt, plain, VDD, 1e-15)["pulses"]
    p_ref = event_pulses(run, ref, pt, res, VDD, 1e-15)["pulses"]
    for name, p in p_plain.items():
        for k in ("dq", "ts", "tp", "te"):
            assert p_ref[name][k] == pytest.approx(p[k], rel=1e-6, abs=0), (name, k)
    # Without the reference the same run does not settle, because the tail is what the reference takes out.
    with pytest.raises(MeasureError, match="not settled"):
        measure_event(run, pt, CTX)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_reference_pre_event_mismatch_limit(sign):
    peak = 500e-6
    for frac, ok in ((SETTLE_FRAC * 1.001, False), (SETTLE_FRAC * 0.999, True)):
        ref = make_raw(event=False, offset=sign * frac * peak)
        if ok:
            res = measure_event(rise_event(peak), make_pt(), CTX, ref)
            assert res["charge"] == pytest.approx(7.5e-15 + 75e-15, rel=REL, abs=0)
        else:
            with pytest.raises(MeasureError, match="differ"):
                measure_event(rise_event(peak), make_pt(), CTX, ref)


def test_reference_shorter_than_run_raises():
    t = TE[:-10]
    ref = make_raw(event=False, t=t)
    with pytest.raises(MeasureError, match="reference run ends before"):
        measure_event(rise_event(), make_pt(), CTX, ref)


def test_reference_point_measures_nothing():
    assert measure_point(make_raw(event=False), dict(make_pt(), kind="reference"), CTX) == {"reference": True}


# ------------------------------------------------------------------------------------------------------------
# Pulses over a deck
# ------------------------------------------------------------------------------------------------------------

LOADS = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]
Q_SC = 10e-15


def rise_deck(net_of_load, slews=(0.01e-9,), miss_of_load=lambda c: 0.0, net_by_slew=None):
    """Points, raws and measured results of output-rise events at every load and slew."""
    # The output window draws net(C) + Q_SC from VDD and returns Q_SC to ground. The charge miss(C) is drawn before
    # the output leaves its rail.
    points, raws, results = [], {}, []
    for si, s in enumerate(slews):
        for j, c in enumerate(LOADS):
            net = (net_by_slew[si] if net_by_slew else net_of_load)(c)
            miss = miss_of_load(c)
            more = [tri(TE, 1100, 1150, 1200, 2 * miss / (100 * PS))] if miss else []
            raw = rise_event(2 * (net + Q_SC) / (290 * PS), 2 * Q_SC / (180 * PS), out_start=1210, more_vdd=more)
            pt = make_pt(name=f"p{si}_{j}", load=c, slew=s)
            r = measure_event(raw, pt, CTX)
            r["name"] = pt["name"]
            assert r["q_in"] == pytest.approx(7.5e-15 + miss, rel=REL, abs=0)
            assert r["q_out"] - r["q_gnd_out"] == pytest.approx(net, rel=REL, abs=0)
            points.append(pt)
            raws[pt["name"]] = raw
            results.append(r)
    return points, raws, results


def test_deck_pulses_charging_equals_net_output_window_charge():
    c_out = 0.7e-15
    points, raws, results = rise_deck(lambda c: VDD * (c + c_out))
    deck_pulses(points, results, raws, VDD)
    for pt, r in zip(points, results):
        assert "_pulse_inputs" not in r
        assert r["c_out_f"] == pytest.approx(c_out, rel=REL, abs=0)
        pul = r["pulses"]
        assert pul["charging"]["dq"] == pytest.approx(r["q_out"] - r["q_gnd_out"], rel=REL, abs=0)
        assert pul["short_circuit"]["dq"] == pytest.approx(Q_SC, rel=REL, abs=0)
        assert sum(p["dq"] for p in pul.values()) == pytest.approx(r["charge"], rel=1e-9, abs=0)


@pytest.mark.parametrize("fast_first", [True, False])
def test_deck_pulses_c_out_from_the_fastest_slew(fast_first):
    slews = (0.01e-9, 0.2e-9) if fast_first else (0.2e-9, 0.01e-9)
    fast_c, slow_c = 0.7e-15, 2.0e-15
    nets = [(lambda c: VDD * (c + fast_c)), (lambda c: VDD * (c + slow_c))]
    if not fast_first:
        nets = nets[::-1]
    points, raws, results = rise_deck(None, slews=slews, net_by_slew=nets)
    deck_pulses(points, results, raws, VDD)
    for r in results:
        assert r["c_out_f"] == pytest.approx(fast_c, rel=REL, abs=0)


def test_charging_slope_shows_charge_missed_by_the_window():
    # A charge of 0.2 x VDD x C is drawn before the output leaves its rail. The whole charge still grows by VDD per
    # farad, the charging triangle keeps VDD x (C + C_out) and the short-circuit triangle holds the rest of the
    # output window.
    points, raws, results = rise_deck(lambda c: 0.8 * VDD * c, miss_of_load=lambda c: 0.2 * VDD * c)
    net = [r["q_out"] - r["q_gnd_out"] for r in results]
    assert charging_slope(LOADS, net)[0] == pytest.approx(0.8 * VDD, rel=REL, abs=0)
    assert charging_slope(LOADS, [r["charge"] for r in results])[0] == pytest.approx(VDD, rel=REL, abs=0)
    deck_pulses(points, results, raws, VDD)
    for r, c in zip(results, LOADS):
        ch = r["pulses"]["charging"]["dq"]
        assert ch == pytest.approx(VDD * (c + r["c_out_f"]), rel=REL, abs=0)
        total = sum(p["dq"] for p in r["pulses"].values())
        assert total == pytest.approx(r["charge"], rel=1e-12, abs=0)


@pytest.mark.parametrize("factor,fails", [(0.8, True), (0.979, True), (0.981, False), (1.0, False), (1.019, False),
                                          (1.021, True)])
def test_whole_charge_slope_against_vdd(factor, fails):
    # The pulses gate's figure, just inside and just past its 2 % bound on both sides. A whole charge that grows by
    # only 0.8 x VDD per farad stands for a window that ends early or a missed supply current.
    charges = [factor * VDD * c + 3e-15 for c in LOADS]
    err = slope_error_pct(LOADS, charges, VDD)
    assert err == pytest.approx(abs(factor - 1) * 100, rel=1e-9)
    assert (err > 2.0) == fails


def test_deck_pulses_failed_point_stays_failed_and_others_fit():
    points, raws, results = rise_deck(lambda c: VDD * (c + 0.7e-15))
    results[2] = {"name": points[2]["name"], "error": "raw file short"}
    deck_pulses(points, results, raws, VDD)
    assert results[2] == {"name": points[2]["name"], "error": "raw file short"}
    for k, r in enumerate(results):
        if k != 2:
            assert r["c_out_f"] == pytest.approx(0.7e-15, rel=REL, abs=0)


# ------------------------------------------------------------------------------------------------------------
# measure_leakage
# ------------------------------------------------------------------------------------------------------------

TL = np.arange(0, 1101) * 1e-6  # 0 .. 1.1 ms in 1 us
LEAK_PT = {"name": "l0", "kind": "leakage", "t_ev": 0.1e-3, "tstop": TL[-1], "state": {"CLK": 0, "D": 1, "Q": 1},
           "outputs": ["Q"], "vectors": VECTORS, "power_pins": ["VPWR", "VPB"], "ground_pins": ["VGND", "VNB"]}


def leak_raw(m=5e-10, drift=0.0, vq=VDD):
    a, b = TL[-1] - LEAK_AVG, TL[-1]
    drawn = m * (1.0 + drift * (TL - 0.5 * (a + b)) / (b - a))
    z = np.zeros(TL.shape)
    return FakeRaw({"time": TL, "v(clk)": z, "v(d)": z + VDD, "v(q)": z + vq, "i(vvpwr)": -drawn,
                    "i(vvpb)": z, "i(vvgnd)": drawn, "i(vvnb)": z, "i(vclk)": z, "i(vd)": z})


def test_leakage_settled():
    res = measure_leakage(leak_raw(5e-10), LEAK_PT, CTX)
    assert res["current_a"] == pytest.approx(5e-10, rel=1e-9, abs=0)
    assert res["leakage_w"] == pytest.approx(5e-10 * VDD, rel=1e-9, abs=0)
    assert measure_point(leak_raw(5e-10), LEAK_PT, CTX)["leakage_w"] == res["leakage_w"]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_leakage_halves_limit(sign):
    # halves of m (1 -+ s/4) differ by m s / 2, against a limit of LEAK_SETTLE_FRAC x m
    for k, ok in ((1.001, False), (0.999, True)):
        raw = leak_raw(5e-10, drift=sign * 2 * LEAK_SETTLE_FRAC * k)
        if ok:
            assert measure_leakage(raw, LEAK_PT, CTX)["current_a"] == pytest.approx(5e-10, rel=1e-9, abs=0)
        else:
            with pytest.raises(MeasureError, match="not settled"):
                measure_leakage(raw, LEAK_PT, CTX)


def test_leakage_output_state():
    with pytest.raises(MeasureError, match="output Q"):
        measure_leakage(leak_raw(vq=0.0), LEAK_PT, CTX)
    with pytest.raises(MeasureError, match="output Q"):
        measure_leakage(leak_raw(vq=VDD - HOLD_FRAC * VDD * 1.001), LEAK_PT, CTX)
    assert measure_leakage(leak_raw(vq=VDD - HOLD_FRAC * VDD * 0.999), LEAK_PT, CTX)["current_a"] > 0
    pt0 = dict(LEAK_PT, state={"CLK": 0, "D": 0, "Q": 0})
    with pytest.raises(MeasureError, match="output Q"):
        measure_leakage(leak_raw(vq=VDD), pt0, CTX)
    assert measure_leakage(leak_raw(vq=0.0), pt0, CTX)["current_a"] > 0


def test_leakage_stretch_before_preamble_end_raises():
    pt = dict(LEAK_PT, t_ev=TL[-1] - LEAK_AVG)
    with pytest.raises(MeasureError, match="before the preamble ends"):
        measure_leakage(leak_raw(), pt, CTX)
    pt = dict(LEAK_PT, t_ev=TL[-1] - LEAK_AVG - 1e-6)
    assert measure_leakage(leak_raw(), pt, CTX)["current_a"] > 0


def test_leakage_missing_vector_raises():
    raw = leak_raw()
    del raw.data["v(q)"]
    raw.names.remove("v(q)")
    with pytest.raises(RawError, match="v\\(q\\)"):
        measure_leakage(raw, LEAK_PT, CTX)
