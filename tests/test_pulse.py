# ------------------------------------------------------------------------------------------------------------
# test_pulse.py  Triangles, fits and splits on made-up currents
# ------------------------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.pulse import (Components, Triangle, charging_slope, fit_triangle, peak_of, split_event,
                           window_charge, worst)

PS = 1e-12
FC = 1e-15


def nonuniform_grid(t0, t1, n, seed):
    """A sorted grid with random spacing, both ends included (like ngspice's adaptive time step)."""
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([t0, t1], rng.uniform(t0, t1, n))))


def integral(t, i):
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


# ------------------------------------------------------------------------------------------------------------
# Triangle
# ------------------------------------------------------------------------------------------------------------

def test_triangle_peak_current_and_charge():
    tri = Triangle(ts=10 * PS, tp=30 * PS, te=110 * PS, tcut=110 * PS, dq=5 * FC)
    assert tri.peak == pytest.approx(2 * 5 * FC / (100 * PS), rel=1e-15)
    got = tri.current(np.array([0, 10, 20, 30, 70, 110, 111]) * PS)
    want = tri.peak * np.array([0, 0, 0.5, 1, 0.5, 0, 0])
    np.testing.assert_allclose(got, want, rtol=1e-12, atol=1e-18)
    assert tri.charge() == tri.dq
    t = np.linspace(0, 200 * PS, 200001)
    assert integral(t, tri.current(t)) == pytest.approx(5 * FC, rel=1e-6)


@pytest.mark.parametrize("tcut_ps", [5, 10, 20, 30, 50, 109.9, 110])
def test_triangle_charge_up_to_tcut(tcut_ps):
    tri = Triangle(ts=10 * PS, tp=30 * PS, te=110 * PS, tcut=tcut_ps * PS, dq=-5 * FC)
    t = np.union1d(np.linspace(0, 200 * PS, 400001), [tcut_ps * PS])
    i = tri.current(t)
    assert np.all(i[t > tcut_ps * PS] == 0.0)
    upto = t <= tcut_ps * PS  # the current steps to 0 just after tcut
    assert tri.charge() == pytest.approx(integral(t[upto], i[upto]), rel=1e-6, abs=1e-24)
    if tcut_ps <= 10:
        assert tri.charge() == 0.0


def test_triangle_vertical_edges():
    rise = Triangle(ts=0.0, tp=0.0, te=10 * PS, tcut=10 * PS, dq=1 * FC)
    assert rise.current(np.array([0.0]))[0] == rise.peak
    fall = Triangle(ts=0.0, tp=10 * PS, te=10 * PS, tcut=10 * PS, dq=1 * FC)
    assert fall.current(np.array([10 * PS, 10.0001 * PS])).tolist() == [fall.peak, 0.0]
    assert rise.charge() == fall.charge() == 1 * FC


def test_triangle_zero_length():
    zero = Triangle(ts=1 * PS, tp=1 * PS, te=1 * PS, tcut=1 * PS, dq=0.0)
    assert zero.peak == 0.0
    assert zero.charge() == 0.0
    assert np.all(zero.current(np.array([0.0, 1 * PS, 2 * PS])) == 0.0)
    tiny = Triangle(ts=1 * PS, tp=1 * PS, te=1 * PS, tcut=1 * PS, dq=1e-30)
    with pytest.raises(UchargeError, match="zero length"):
        tiny.peak
    with pytest.raises(UchargeError, match="zero length"):
        tiny.current(np.array([1 * PS]))
    with pytest.raises(UchargeError, match="zero length"):
        tiny.charge()
    short = Triangle(ts=1 * PS, tp=1 * PS, te=math.nextafter(1 * PS, 1.0), tcut=1 * PS, dq=1e-30)
    assert short.peak > 0.0


def test_triangle_order_limits():
    ok = Triangle(ts=1.0, tp=2.0, te=3.0, tcut=3.0, dq=1.0)
    assert ok.tcut == ok.te
    after = math.nextafter
    with pytest.raises(UchargeError, match="ts <= tp <= te"):
        Triangle(ts=after(2.0, 3.0), tp=2.0, te=3.0, tcut=3.0, dq=1.0)
    with pytest.raises(UchargeError, match="ts <= tp <= te"):
        Triangle(ts=1.0, tp=after(3.0, 4.0), te=3.0, tcut=3.0, dq=1.0)
    with pytest.raises(UchargeError, match="tcut <= te"):
        Triangle(ts=1.0, tp=2.0, te=3.0, tcut=after(3.0, 4.0), dq=1.0)
    with pytest.raises(UchargeError, match="finite"):
        Triangle(ts=1.0, tp=2.0, te=3.0, tcut=3.0, dq=float("nan"))
    with pytest.raises(UchargeError, match="finite"):
        Triangle(ts=1.0, tp=2.0, te=float("inf"), tcut=3.0, dq=1.0)
    with pytest.raises(UchargeError, match="number"):
        Triangle(ts=1.0, tp=2.0, te=3.0, tcut=None, dq=1.0)
    with pytest.raises(UchargeError, match="finite times"):
        ok.current(np.array([np.nan]))


# ------------------------------------------------------------------------------------------------------------
# Window charge
# ------------------------------------------------------------------------------------------------------------

def test_window_charge_off_grid_and_last_interval():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    i = np.array([2.0, -1.0, 5.0, 3.0, -4.0])  # every sample differs

    def exact(a, b):  # fine resampling of a piecewise-linear i, exact to rounding
        x = np.union1d(np.linspace(a, b, 70001), t[(t > a) & (t < b)])
        return integral(x, np.interp(x, t, i))

    for a, b in [(0.25, 3.5), (0.5, 0.75), (4.5, 6.5), (3.0, 7.0), (0.0, 7.0), (6.2, 6.9)]:
        assert window_charge(t, i, a, b) == pytest.approx(exact(a, b), rel=1e-9, abs=1e-12)
    assert window_charge(t, i, 4.5, 6.5) == pytest.approx(2.0 * (3.0 - 7.0 * 1.5 / 3.0), rel=1e-12)


def test_window_charge_rejects_bad_input():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([1.0, 2.0, 3.0])
    assert window_charge(t, i, 0.0, 2.0) == 4.0
    with pytest.raises(UchargeError, match="window"):
        window_charge(t, i, 0.0, math.nextafter(2.0, 3.0))
    with pytest.raises(UchargeError, match="window"):
        window_charge(t, i, math.nextafter(0.0, -1.0), 2.0)
    with pytest.raises(UchargeError, match="window"):
        window_charge(t, i, 1.0, 1.0)
    with pytest.raises(UchargeError, match="strictly increasing"):
        window_charge(np.array([0.0, 1.0, 1.0]), i, 0.0, 1.0)
    with pytest.raises(UchargeError, match="finite"):
        window_charge(t, np.array([1.0, np.nan, 3.0]), 0.0, 2.0)
    with pytest.raises(UchargeError, match="one length"):
        window_charge(t, i[:2], 0.0, 1.0)


# ------------------------------------------------------------------------------------------------------------
# fit_triangle
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_fit_recovers_triangle_on_nonuniform_grid(seed):
    true = Triangle(ts=20 * PS, tp=55 * PS, te=170 * PS, tcut=170 * PS, dq=7.5 * FC)
    t = nonuniform_grid(0.0, 300 * PS, 300, seed)
    i = true.current(t)
    width = 300 * PS - 20 * PS
    got = fit_triangle(t, i, 20 * PS, 300 * PS, 7.5 * FC)
    assert got.dq == 7.5 * FC
    assert got.ts == 20 * PS
    assert abs(got.tp - true.tp) < 0.01 * width
    assert abs(got.te - true.te) < 0.01 * width
    assert got.tcut == got.te
    free = fit_triangle(t, i, 0.0, 300 * PS, 7.5 * FC, fix_ts=False)
    assert free.dq == 7.5 * FC
    for name in ("ts", "tp", "te"):
        assert abs(getattr(free, name) - getattr(true, name)) < 0.01 * 300 * PS


def test_fit_negative_charge():
    true = Triangle(ts=0.0, tp=12 * PS, te=40 * PS, tcut=40 * PS, dq=-0.8 * FC)
    t = nonuniform_grid(0.0, 100 * PS, 250, 7)
    i = true.current(t)
    got = fit_triangle(t, i, 0.0, 100 * PS, -0.8 * FC)
    assert got.dq == -0.8 * FC
    assert got.peak < 0.0
    assert abs(got.tp - true.tp) < 1 * PS
    assert abs(got.te - true.te) < 1 * PS


def test_fit_te_follows_the_current_not_the_input_ramp():
    # The input ramp lasts 17 ps, and the internal switching of the cell draws current for 200 ps (a skewed bump).
    t = nonuniform_grid(0.0, 320 * PS, 600, 11)
    x = np.clip(t / (200 * PS), 0.0, 1.0)
    i = 4e-4 * x * (1.0 - x) ** 2 * 27 / 4  # peak 4e-4 A at 67 ps, zero from 200 ps
    dq = window_charge(t, i, 0.0, 320 * PS)
    got = fit_triangle(t, i, 0.0, 320 * PS, dq)
    assert got.dq == dq
    assert 170 * PS < got.te < 230 * PS
    assert 40 * PS < got.tp < 100 * PS
    assert got.peak < 1.5 * i.max()
    squeezed = 2 * dq / (17 * PS)  # a triangle held inside the ramp
    assert squeezed > 8 * i.max()


def test_fit_rejects_bad_input():
    t = np.linspace(0.0, 10.0, 11)
    i = np.interp(t, [0, 2, 6, 10], [0, 1, 0, 0])
    assert fit_triangle(t, i, 3.0, 5.0, 0.5).dq == 0.5  # 3 samples in the window
    with pytest.raises(UchargeError, match="at least 3 samples"):
        fit_triangle(t, i, 3.0, 4.9, 0.5)  # 2 samples
    with pytest.raises(UchargeError, match="nonzero dq"):
        fit_triangle(t, i, 0.0, 10.0, 0.0)
    with pytest.raises(UchargeError, match="no current of the sign"):
        fit_triangle(t, i, 0.0, 10.0, -1.0)
    with pytest.raises(UchargeError, match="window"):
        fit_triangle(t, i, 0.0, math.nextafter(10.0, 11.0), 2.0)
    with pytest.raises(UchargeError, match="finite"):
        fit_triangle(t, i, 0.0, 10.0, float("nan"))
    with pytest.raises(UchargeError, match="strictly increasing"):
        fit_triangle(t[::-1], i, 0.0, 10.0, 2.0)
    with pytest.raises(UchargeError, match="one length"):
        fit_triangle(t, i[:-1], 0.0, 10.0, 2.0)
    bad = i.copy()
    bad[4] = np.inf
    with pytest.raises(UchargeError, match="finite"):
        fit_triangle(t, bad, 0.0, 10.0, 2.0)


# ------------------------------------------------------------------------------------------------------------
# split_event
# ------------------------------------------------------------------------------------------------------------

IN_START, OUT_LEAVE, SETTLE = 100 * PS, 160 * PS, 600 * PS
DIFF   = Triangle(ts=100 * PS, tp=115 * PS, te=150 * PS, tcut=150 * PS, dq=-0.6 * FC)
CHARGE = Triangle(ts=160 * PS, tp=210 * PS, te=330 * PS, tcut=330 * PS, dq=9.0 * FC)
SC     = Triangle(ts=160 * PS, tp=190 * PS, te=260 * PS, tcut=260 * PS, dq=2.0 * FC)


def event_current(*tris, seed=5):
    t = nonuniform_grid(0.0, 700 * PS, 1500, seed)
    return t, sum(tri.current(t) for tri in tris)


def assert_sums(parts, total, scale):
    assert abs(math.fsum(p.dq for p in parts if p is not None) - total) <= 1e-12 * scale


def test_split_rising_output():
    t, i = event_current(DIFF, CHARGE, SC)
    got = split_event(t, i, IN_START, OUT_LEAVE, SETTLE, dq_charge=CHARGE.dq, crossings=(160 * PS, 210 * PS, 330 * PS))
    assert isinstance(got, Components)
    total = window_charge(t, i, IN_START, SETTLE)
    assert got.dq == total
    assert_sums(got[:3], total, integral(t, np.abs(i)))
    assert got.differential.dq == window_charge(t, i, IN_START, OUT_LEAVE)
    assert got.differential.dq == pytest.approx(DIFF.dq, rel=1e-3)
    assert got.charging == CHARGE
    assert got.short_circuit.dq == pytest.approx(SC.dq, rel=1e-3)
    assert abs(got.short_circuit.tp - SC.tp) < 0.01 * (SETTLE - OUT_LEAVE)
    assert abs(got.short_circuit.te - SC.te) < 0.01 * (SETTLE - OUT_LEAVE)
    assert abs(got.differential.tp - DIFF.tp) < 0.01 * (OUT_LEAVE - IN_START)


def test_split_falling_output_and_holding_output():
    t, i = event_current(DIFF, SC)
    fall = split_event(t, i, IN_START, OUT_LEAVE, SETTLE)
    assert fall.charging is None
    assert fall.short_circuit.dq == window_charge(t, i, OUT_LEAVE, SETTLE)
    assert_sums(fall[:3], fall.dq, integral(t, np.abs(i)))
    hold = split_event(t, i, IN_START, None, SETTLE)
    assert hold.charging is None and hold.short_circuit is None
    assert hold.differential.dq == hold.dq == window_charge(t, i, IN_START, SETTLE)
    assert hold.differential.te <= SETTLE


def test_split_rejects_bad_input():
    t, i = event_current(DIFF, CHARGE, SC)
    cross = (160 * PS, 210 * PS, 330 * PS)
    after = math.nextafter
    # just inside, crossings on the window's ends and a tiny positive charge
    split_event(t, i, IN_START, OUT_LEAVE, 330 * PS, dq_charge=1e-30, crossings=cross)
    with pytest.raises(UchargeError, match="t02"):
        split_event(t, i, IN_START, OUT_LEAVE, SETTLE, dq_charge=9 * FC,
                    crossings=(after(OUT_LEAVE, 0.0), 210 * PS, 330 * PS))
    with pytest.raises(UchargeError, match="t02"):
        split_event(t, i, IN_START, OUT_LEAVE, after(330 * PS, 0.0), dq_charge=9 * FC, crossings=cross)
    with pytest.raises(UchargeError, match="t02"):
        split_event(t, i, IN_START, OUT_LEAVE, SETTLE, dq_charge=9 * FC, crossings=(160 * PS, 330 * PS, 210 * PS))
    with pytest.raises(UchargeError, match="dq_charge > 0"):
        split_event(t, i, IN_START, OUT_LEAVE, SETTLE, dq_charge=0.0, crossings=cross)
    with pytest.raises(UchargeError, match="together"):
        split_event(t, i, IN_START, OUT_LEAVE, SETTLE, dq_charge=9 * FC)
    with pytest.raises(UchargeError, match="together"):
        split_event(t, i, IN_START, OUT_LEAVE, SETTLE, crossings=cross)
    with pytest.raises(UchargeError, match="holds"):
        split_event(t, i, IN_START, None, SETTLE, dq_charge=9 * FC, crossings=cross)
    with pytest.raises(UchargeError, match="t_in_start < t_out_leave < t_settle"):
        split_event(t, i, IN_START, IN_START, SETTLE)
    with pytest.raises(UchargeError, match="t_in_start < t_out_leave < t_settle"):
        split_event(t, i, IN_START, SETTLE, SETTLE)
    with pytest.raises(UchargeError, match="window"):
        split_event(t, i, IN_START, OUT_LEAVE, after(t[-1], 1.0))
    with pytest.raises(UchargeError, match=r"crossings as \(t02, t50, t98\)"):
        split_event(t, i, IN_START, OUT_LEAVE, SETTLE, dq_charge=9 * FC, crossings=(160 * PS, 210 * PS))
    with pytest.raises(UchargeError, match="finite"):
        split_event(t, i, IN_START, OUT_LEAVE, SETTLE, dq_charge=9 * FC, crossings=(160 * PS, float("nan"), 330 * PS))


# ------------------------------------------------------------------------------------------------------------
# Charging slope
# ------------------------------------------------------------------------------------------------------------

def test_charging_slope_of_noisy_line():
    loads = np.array([0.5, 1.7, 4.6, 10.3, 21.4, 43.2, 86.0]) * FC  # farads (fF), spaced as in the kit
    rng = np.random.default_rng(3)
    charges = 1.8 * loads + 2.0 * FC * 1.8 + rng.normal(0.0, 0.2 * FC, loads.size)
    slope, intercept = charging_slope(loads, charges)
    assert abs(slope / 1.8 - 1.0) < 0.02
    assert intercept == pytest.approx(3.6 * FC, abs=0.5 * FC)
    ref_slope, ref_icpt = np.polyfit(loads, charges, 1)
    assert slope == pytest.approx(ref_slope, rel=1e-9)
    assert intercept == pytest.approx(ref_icpt, rel=1e-6)


def test_charging_slope_rejects_bad_input():
    assert charging_slope([1.0, 2.0, 3.0], [1.8, 3.6, 5.4])[0] == pytest.approx(1.8)
    with pytest.raises(UchargeError, match="at least 3"):
        charging_slope([1.0, 2.0], [1.8, 3.6])
    with pytest.raises(UchargeError, match="strictly increasing"):
        charging_slope([1.0, 2.0, 2.0], [1.8, 3.6, 3.6])
    with pytest.raises(UchargeError, match="strictly increasing"):
        charging_slope([3.0, 2.0, 1.0], [5.4, 3.6, 1.8])
    with pytest.raises(UchargeError, match="finite"):
        charging_slope([1.0, 2.0, 3.0], [1.8, float("nan"), 5.4])
    with pytest.raises(UchargeError, match="one length"):
        charging_slope([1.0, 2.0, 3.0], [1.8, 3.6])


# ------------------------------------------------------------------------------------------------------------
# peak_of and worst
# ------------------------------------------------------------------------------------------------------------

def test_peak_of_unequal_in_both_orders():
    small = Triangle(ts=0.0, tp=2.0, te=4.0, tcut=4.0, dq=1.0)      # peak 0.5 at 2
    big   = Triangle(ts=10.0, tp=11.0, te=12.0, tcut=12.0, dq=-3.0)  # peak -3 at 11
    assert peak_of([small, big]) == (-3.0, 11.0)
    assert peak_of([big, small]) == (-3.0, 11.0)


def test_peak_of_tie_picks_earliest():
    a = Triangle(ts=5.0, tp=6.0, te=7.0, tcut=7.0, dq=1.0)
    b = Triangle(ts=0.0, tp=1.0, te=2.0, tcut=2.0, dq=-1.0)
    assert peak_of([a, b]) == (-1.0, 1.0)
    assert peak_of([b, a]) == (-1.0, 1.0)


def test_peak_of_overlap_at_vertex_of_second():
    first  = Triangle(ts=0.0, tp=10.0, te=100.0, tcut=100.0, dq=50.0)  # peak 1 at 10
    second = Triangle(ts=20.0, tp=30.0, te=40.0, tcut=40.0, dq=10.0)  # peak 1 at 30
    want = 1.0 * (100.0 - 30.0) / 90.0 + 1.0
    for tris in ([first, second], [second, first]):
        value, when = peak_of(tris)
        assert when == 30.0
        assert value == pytest.approx(want, rel=1e-15)
    t = np.linspace(0.0, 120.0, 120001)
    assert np.max(first.current(t) + second.current(t)) <= want * (1 + 1e-12)


def test_peak_of_step_at_cut():
    # A negative pulse is cut at 50 while a positive one runs on, so the sum is largest just after the cut.
    pos = Triangle(ts=0.0, tp=50.0, te=100.0, tcut=100.0, dq=50.0)  # peak 1 at 50
    neg = Triangle(ts=40.0, tp=45.0, te=60.0, tcut=50.0, dq=-2.0)
    assert peak_of([pos, neg]) == (1.0, 50.0)
    assert peak_of([neg, pos]) == (1.0, 50.0)


def test_peak_of_rejects_bad_input():
    with pytest.raises(UchargeError, match="at least one"):
        peak_of([])
    with pytest.raises(UchargeError, match="Triangles"):
        peak_of([(0.0, 1.0, 2.0, 2.0, 1.0)])
    with pytest.raises(UchargeError, match="zero length"):
        peak_of([Triangle(ts=1.0, tp=1.0, te=1.0, tcut=1.0, dq=1e-30)])


def test_worst():
    items = [("a", 1.0), ("b", 3.0), ("c", 2.0)]
    assert worst(items, key=lambda x: x[1]) == ("b", 3.0)
    assert worst(items[::-1], key=lambda x: x[1]) == ("b", 3.0)
    tied = [("first", 2.0), ("second", 2.0), ("low", 1.0)]
    assert worst(tied, key=lambda x: x[1]) == ("first", 2.0)
    assert worst(tied[::-1], key=lambda x: x[1]) == ("second", 2.0)
    assert worst(iter(items), key=lambda x: x[1]) == ("b", 3.0)
    with pytest.raises(UchargeError, match="at least one"):
        worst([], key=lambda x: x)
    with pytest.raises(UchargeError, match="NaN"):
        worst([1.0, float("nan")], key=lambda x: x)
