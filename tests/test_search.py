# ------------------------------------------------------------------------------------------------------------
# test_search.py  Bracketed secant search against plain bisection
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math

import pytest

from ucharge import UchargeError
from ucharge.search import Probe, Search, bisect_reference, bisection_rounds, run

PS         = 1e-12
TOL        = 0.5e-12
LO, HI     = -100 * PS, 900 * PS  # a 1 ns bracket, 11 rounds of bisection to 0.5 ps
THRESHOLDS = [37.3 * PS + k * 61.7 * PS for k in range(12)]


# ------------------------------------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------------------------------------

def exp_curve(t, tau, g_max=None, side="hi"):
    """Delay rising exponentially as s falls below the threshold t (mirrored for side 'lo')."""
    # g = 0.1 (exp((t - s) / tau) - 1) is 0 at t, -0.1 far on the pass side (the ample-margin delay) and steep on the
    # fail side. Where g would pass g_max, the output does not switch within the analysis (a failure without a metric).
    def f(s):
        x = (t - s) / tau if side == "hi" else (s - t) / tau
        if g_max is not None and x > math.log(g_max / 0.1 + 1.0):
            return Probe(False, None)
        g = 0.1 * (math.exp(min(x, 700.0)) - 1.0)
        return Probe(g <= 0.0, g)
    return f


def linear_curve(t, side="hi", slope=1e9):
    def f(s):
        g = slope * ((t - s) if side == "hi" else (s - t))
        return Probe(g <= 0.0, g)
    return f


def cliff_curve(t, side="hi"):
    """The output stops switching at t before the delay degrades by 10 %: no metric on the fail side at all."""
    def f(s):
        x = (s - t) if side == "hi" else (t - s)
        if x < 0.0:
            return Probe(False, None)
        return Probe(True, -0.1 + 0.05 * math.exp(-x / (20 * PS)))
    return f


def hyper_curve(t, d, side="hi"):
    """Delay growing as 1/(s - s_c) towards a metastable point s_c = t - d, with no switching at or past s_c."""
    def f(s):
        x = (s - (t - d)) if side == "hi" else ((t + d) - s)
        if x <= 0.5 * PS:
            return Probe(False, None)
        g = 0.1 * d / x - 0.1
        return Probe(g <= 0.0, g)
    return f


def solve(f, lo=LO, hi=HI, side="hi", tol=TOL, max_rounds=12):
    srch = Search("k", lo, hi, side, tol, max_rounds)
    run([srch], lambda batch: [f(s) for _, s in batch])
    return srch


def bisect_count(f, lo=LO, hi=HI, side="hi", tol=TOL):
    calls = []

    def f_pass(s):
        calls.append(s)
        return f(s).passed
    return bisect_reference(f_pass, lo, hi, side, tol), len(calls)


def mirror(t):
    """The threshold of a 'lo' curve placed in the same bracket as the 'hi' curve with threshold t."""
    return LO + HI - t


CURVES = {
    "smooth": lambda t, side: exp_curve(t, 40 * PS, g_max=30.0, side=side),
    "smooth_no_cliff": lambda t, side: exp_curve(t, 60 * PS, side=side),
    "steep_cliff": lambda t, side: exp_curve(t, 5 * PS, g_max=1.0, side=side),
    "linear": lambda t, side: linear_curve(t, side=side),
    "cliff_before_degradation": lambda t, side: cliff_curve(t, side=side),
    "hyperbolic": lambda t, side: hyper_curve(t, 30 * PS, side=side),
}


# ------------------------------------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["hi", "lo"])
@pytest.mark.parametrize("name", sorted(CURVES))
def test_result_matches_bisection_and_lies_on_the_pass_side(name, side):
    for t in THRESHOLDS:
        t = t if side == "hi" else mirror(t)
        f = CURVES[name](t, side)
        srch = solve(f, side=side)
        ref, _ = bisect_count(f, side=side)
        assert srch.done and srch.failed is None, (name, t, srch.failed)
        assert abs(srch.value - ref) <= TOL
        assert f(srch.value).passed
        if side == "hi":
            assert t <= srch.value <= t + TOL
        else:
            assert t - TOL <= srch.value <= t
        assert srch.rounds <= bisection_rounds(HI - LO, TOL) + 1
        assert srch.pending() == []


@pytest.mark.parametrize("tau, g_max, share", [
    (40 * PS, 30.0, 0.95),      # output switches up to 31x the ample delay (145 probes against 156)
    (20 * PS, 1.0, 0.80),       # output stops switching at 2x (118 probes against 156)
])
def test_fewer_probes_than_bisection_on_a_smooth_curve(tau, g_max, share):
    for side in ("hi", "lo"):
        total, total_ref = 0, 0
        for t in THRESHOLDS:
            f = exp_curve(t if side == "hi" else mirror(t), tau, g_max=g_max, side=side)
            srch = solve(f, side=side)
            _, n_ref = bisect_count(f, side=side)
            assert n_ref == 13                                   # 2 bracket ends + 11 rounds
            total += srch.probes
            total_ref += n_ref
        assert total < share * total_ref, (total, total_ref)


def test_far_fewer_probes_on_a_linear_curve():
    for t in THRESHOLDS:
        srch = solve(linear_curve(t))
        assert srch.probes <= 7, (t, srch.probes)


def test_cliff_without_metric_is_plain_bisection():
    for t in THRESHOLDS:
        f = cliff_curve(t)
        srch = solve(f)
        ref, n_ref = bisect_count(f)
        assert srch.value == ref and srch.probes == n_ref


def test_steep_curve_never_needs_more_than_one_round_over_bisection():
    # With g flat at -0.1 on the pass side and 1e10 at the fail end, the secant lands next to the pass end.
    nb = bisection_rounds(HI - LO, TOL)
    for t in THRESHOLDS:
        for tau in (5 * PS, 20 * PS):
            srch = solve(exp_curve(t, tau))
            assert srch.done and srch.rounds <= nb + 1


def test_bisection_budget_exactly_met_never_fails():
    nb = bisection_rounds(HI - LO, TOL)
    assert nb == 11
    for t in THRESHOLDS:
        for tau in (5 * PS, 20 * PS, 60 * PS):
            srch = solve(exp_curve(t, tau), max_rounds=nb)
            assert srch.done and srch.rounds <= nb, (t, tau, srch.failed)


def test_deterministic():
    f = exp_curve(THRESHOLDS[3], 40 * PS, g_max=30.0)
    seqs = []
    for _ in range(2):
        seq = []
        srch = Search("k", LO, HI, "hi", TOL)
        while srch.pending():
            for s in srch.pending():
                seq.append(s)
                srch.feed(s, f(s))
        seqs.append(seq)
    assert seqs[0] == seqs[1]


# ------------------------------------------------------------------------------------------------------------
# Bracket
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["hi", "lo"])
@pytest.mark.parametrize("verdicts, reason", [
    ((True, True), "both ends pass"),
    ((False, False), "both ends fail"),
])
def test_bracket_with_equal_verdicts_fails(side, verdicts, reason):
    srch = Search("setup", 0.0, 100 * PS, side)
    srch.feed(0.0, Probe(verdicts[0], -0.05 if verdicts[0] else None))
    assert srch.pending() == [100 * PS]
    srch.feed(100 * PS, Probe(verdicts[1], -0.05 if verdicts[1] else None))
    assert not srch.done and srch.value is None and reason in srch.failed
    assert srch.pending() == []
    with pytest.raises(UchargeError, match="failed"):
        srch.feed(50 * PS, Probe(True, -0.05))


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_bracket_reversed_fails(side):
    srch = Search("hold", 0.0, 100 * PS, side)
    pass_lo = side == "hi"          # the pass verdict on the wrong end
    srch.feed(100 * PS, Probe(not pass_lo, None if pass_lo else -0.05))
    srch.feed(0.0, Probe(pass_lo, -0.05 if pass_lo else None))
    assert srch.value is None and "expected pass_side" in srch.failed


def test_bracket_ends_fed_in_either_order():
    f = linear_curve(40 * PS)
    for order in ((0.0, 100 * PS), (100 * PS, 0.0)):
        srch = Search("k", 0.0, 100 * PS, "hi")
        for s in order:
            srch.feed(s, f(s))
        assert srch.open and srch.rounds == 1 and len(srch.pending()) == 1


# ------------------------------------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("with_metric", [True, False])
@pytest.mark.parametrize("side", ["hi", "lo"])
def test_bracket_of_exactly_tol_is_done_after_the_check(side, with_metric):
    srch = Search("k", 0.0, TOL, side, TOL)
    p = Probe(True, -0.05 if with_metric else None)
    q = Probe(False, 0.2 if with_metric else None)
    srch.feed(0.0, q if side == "hi" else p)
    srch.feed(TOL, p if side == "hi" else q)
    assert srch.done and srch.rounds == 0 and srch.probes == 2
    assert srch.value == (TOL if side == "hi" else 0.0)


@pytest.mark.parametrize("with_metric", [True, False])
@pytest.mark.parametrize("side", ["hi", "lo"])
def test_bracket_just_past_tol_needs_one_more_probe(side, with_metric):
    w = TOL * 1.01
    srch = Search("k", 0.0, w, side, TOL)
    p = Probe(True, -0.05 if with_metric else None)
    q = Probe(False, 0.2 if with_metric else None)
    srch.feed(0.0, q if side == "hi" else p)
    srch.feed(w, p if side == "hi" else q)
    assert srch.open and srch.rounds == 1
    (s,) = srch.pending()
    assert 0.5 * TOL <= s <= w - 0.5 * TOL
    srch.feed(s, p)
    assert srch.done and srch.probes == 3 and srch.width <= TOL
    assert srch.value == s


def test_more_than_max_rounds_fails_without_value():
    srch = solve(exp_curve(123.4 * PS, 40 * PS, g_max=30.0), tol=1e-18, max_rounds=3)
    assert srch.failed is not None and "max_rounds=3" in srch.failed
    assert srch.value is None and not srch.done
    assert srch.rounds == 3 and srch.probes == 5 and srch.pending() == []


@pytest.mark.parametrize("max_rounds, done", [(3, True), (2, False)])
def test_max_rounds_limit_exactly_met_and_just_past(max_rounds, done):
    # A width of 8 tol with no metric takes exactly 3 rounds of bisection. tol is a power of two, so the halves are
    # exact.
    tol = 2.0 ** -40
    f = cliff_curve(2.3 * tol)
    srch = solve(f, lo=0.0, hi=8 * tol, tol=tol, max_rounds=max_rounds)
    assert srch.done is done
    assert (srch.value is not None) is done
    assert srch.rounds == max_rounds


def test_zero_max_rounds_allows_only_the_check():
    f = linear_curve(0.3 * TOL)
    assert solve(f, lo=0.0, hi=TOL, max_rounds=0).done
    srch = solve(f, lo=0.0, hi=1.01 * TOL, max_rounds=0)
    assert srch.value is None and srch.probes == 2


def test_tol_below_float_resolution_fails():
    srch = Search("k", 1.0, 1.0 + 4e-16, "hi", tol=1e-30, max_rounds=200)
    run([srch], lambda batch: [Probe(s >= 1.0 + 2.2e-16, None) for _, s in batch])
    assert srch.value is None and "floating point" in srch.failed


# ------------------------------------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------------------------------------

def test_secant_point_is_kept_half_tol_from_each_end():
    # With g = -0.1 at the pass end and a huge g at the fail end, the raw secant point lies next to the pass end.
    for side, ends, expect in (("hi", (0.0, 10 * TOL), 10 * TOL - 0.5 * TOL),
                               ("lo", (0.0, 10 * TOL), 0.5 * TOL)):
        srch = Search("k", *ends, side, TOL)
        p_end = ends[1] if side == "hi" else ends[0]
        f_end = ends[0] if side == "hi" else ends[1]
        srch.feed(p_end, Probe(True, -0.1))
        srch.feed(f_end, Probe(False, 1e9))
        assert srch.pending() == [pytest.approx(expect, rel=1e-12)]
    # The other way round, g = -1e-15 at the pass end makes the raw point land on it.
    for side, expect in (("hi", 10 * TOL - 0.5 * TOL), ("lo", 0.5 * TOL)):
        srch = Search("k", 0.0, 10 * TOL, side, TOL)
        srch.feed(10 * TOL if side == "hi" else 0.0, Probe(True, -1e-15))
        srch.feed(0.0 if side == "hi" else 10 * TOL, Probe(False, 0.5))
        assert srch.pending() == [pytest.approx(expect, rel=1e-12)]


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_secant_point_on_a_linear_curve_is_its_root(side):
    # a bracket of 1000 tol with slack for the projection (bisection 10 rounds, n_max 11)
    lo, hi = 0.0, 1000 * TOL
    t = 123.25 * TOL if side == "hi" else 876.75 * TOL
    f = linear_curve(t, side=side)
    srch = Search("k", lo, hi, side, TOL)
    srch.feed(lo, f(lo))
    srch.feed(hi, f(hi))
    assert srch.pending() == [pytest.approx(t, rel=1e-9)]


@pytest.mark.parametrize("g_fail", [None, -0.02, 0.0])
def test_fail_end_without_positive_metric_bisects(g_fail):
    # The fail end failed for another reason (an output that should hold moved, or no switching), so its metric
    # carries no sign change.
    for side in ("hi", "lo"):
        srch = Search("k", 0.0, 100 * TOL, side, TOL)
        srch.feed(100 * TOL if side == "hi" else 0.0, Probe(True, -0.05))
        srch.feed(0.0 if side == "hi" else 100 * TOL, Probe(False, g_fail))
        assert srch.pending() == [50 * TOL]


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_pass_end_without_metric_bisects(side):
    srch = Search("k", 0.0, 100 * TOL, side, TOL)
    srch.feed(100 * TOL if side == "hi" else 0.0, Probe(True, None))
    srch.feed(0.0 if side == "hi" else 100 * TOL, Probe(False, 0.3))
    assert srch.pending() == [50 * TOL]


def test_projection_keeps_the_point_near_the_midpoint_when_no_slack_is_left():
    # A width of 2**10 tol with max_rounds 10 leaves no slack (n_max = 10), so every point is the midpoint.
    w = 1024 * TOL
    srch = Search("k", 0.0, w, "hi", TOL, max_rounds=10)
    srch.feed(w, Probe(True, -0.1))
    srch.feed(0.0, Probe(False, 1e9))
    (s,) = srch.pending()
    assert s == pytest.approx(0.5 * w, rel=1e-6)


@pytest.mark.parametrize("g_second, expect_tol", [
    (-0.15, 51.2),    # Anderson-Bjoerck: m = 1 - (-0.15)/(-0.25) = 0.4, kept end 0.25 -> 0.1
    (-0.375, 32.0),   # m = -0.5 is not in (0, 1), Illinois halving, kept end 0.25 -> 0.125
])
@pytest.mark.parametrize("side", ["hi", "lo"])
def test_kept_end_is_scaled_after_two_secant_rounds_on_one_side(side, g_second, expect_tol):
    # Pass side hi, with g(0) = 0.25 and g(1024 tol) = -0.75. The secant lands at 256 tol, then at 128 tol, and both
    # pass.
    w = 1024 * TOL

    def at(x):                  # x in tol from the fail end
        return x * TOL if side == "hi" else w - x * TOL
    srch = Search("k", 0.0, w, side, TOL)
    srch.feed(at(0), Probe(False, 0.25))
    srch.feed(at(1024), Probe(True, -0.75))
    assert srch.pending() == [pytest.approx(at(256), rel=1e-12)]
    srch.feed(srch.pending()[0], Probe(True, -0.25))
    assert srch.pending() == [pytest.approx(at(128), rel=1e-12)]
    srch.feed(srch.pending()[0], Probe(True, g_second))
    assert srch.pending() == [pytest.approx(at(expect_tol), rel=1e-12)]


def test_no_scaling_after_a_round_on_the_other_side():
    w = 1024 * TOL
    srch = Search("k", 0.0, w, "hi", TOL)
    srch.feed(0.0, Probe(False, 0.25))
    srch.feed(w, Probe(True, -0.75))
    srch.feed(srch.pending()[0], Probe(True, -0.25))           # 256 tol passes, hi end replaced
    (s,) = srch.pending()                                     # 128 tol
    srch.feed(s, Probe(False, 0.125))                         # fails, lo end replaced, hi not scaled
    # secant between (128 tol, 0.125) and (256 tol, -0.25), at 128 + 0.125 * 128 / 0.375 tol
    assert srch.pending() == [pytest.approx((128 + 64 / 1.5) * TOL, rel=1e-12)]


def test_convex_curve_with_cliff_takes_fewer_rounds_than_bisection():
    f = exp_curve(100 * PS, 20 * PS, g_max=1.0)
    srch = solve(f, lo=0.0, hi=400 * PS)
    assert srch.done and 100 * PS <= srch.value <= 100 * PS + TOL
    assert srch.rounds < bisection_rounds(400 * PS, TOL)


def test_feeding_a_separation_not_pending_raises():
    srch = Search("setup/CLK/D", 0.0, 100 * PS, "hi")
    with pytest.raises(UchargeError, match="pending"):
        srch.feed(50 * PS, Probe(True, -0.1))
    srch.feed(0.0, Probe(False, None))
    with pytest.raises(UchargeError, match="pending"):
        srch.feed(0.0, Probe(False, None))              # fed twice
    srch.feed(100 * PS, Probe(True, -0.1))
    (s,) = srch.pending()
    with pytest.raises(UchargeError, match="pending"):
        srch.feed(s + 1e-15, Probe(True, -0.1))
    with pytest.raises(UchargeError, match="pending"):
        srch.feed(True, Probe(True, -0.1))


@pytest.mark.parametrize("probe, match", [
    ((True, -0.1), "expected a Probe"),
    (Probe(1, -0.1), "bool verdict"),
    (Probe(None, None), "bool verdict"),
    (Probe(True, float("nan")), "finite"),
    (Probe(False, float("inf")), "finite"),
    (Probe(True, "0.1"), "number"),
    (Probe(True, 1e-6), "passed with degradation metric"),
    (Probe(False, -1.10), "delay <= 0"),
    (Probe(False, -1.2), "delay <= 0"),
])
def test_garbled_probe_raises(probe, match):
    srch = Search("k", 0.0, 100 * PS, "hi")
    with pytest.raises(UchargeError, match=match):
        srch.feed(0.0, probe)
    assert srch.probes == 0 and srch.pending() == [0.0, 100 * PS]


def test_limits_of_the_metric_checks():
    srch = Search("k", 0.0, 100 * PS, "hi")
    srch.feed(100 * PS, Probe(True, 0.0))               # exactly 110 % passes
    srch.feed(0.0, Probe(False, -1.0999))               # just above a zero delay
    assert srch.open


@pytest.mark.parametrize("kwargs, match", [
    (dict(lo=1.0, hi=1.0), "lo < hi"),
    (dict(lo=2.0, hi=1.0), "lo < hi"),
    (dict(lo=float("nan")), "finite"),
    (dict(hi=None), "number"),
    (dict(pass_side="up"), "pass_side"),
    (dict(tol=0.0), "tol > 0"),
    (dict(tol=-1e-12), "tol > 0"),
    (dict(max_rounds=-1), "max_rounds"),
    (dict(max_rounds=2.0), "max_rounds"),
    (dict(max_rounds=True), "max_rounds"),
])
def test_bad_search_arguments_raise(kwargs, match):
    args = dict(lo=0.0, hi=1e-9, pass_side="hi", tol=TOL, max_rounds=12)
    args.update(kwargs)
    with pytest.raises(UchargeError, match=match):
        Search("k", **args)


# ------------------------------------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------------------------------------

def test_run_batches_every_open_search_into_one_call_a_round():
    curves = {
        "bracket_fails": lambda s: Probe(True, -0.1),                          # fails after round 0
        "tiny": linear_curve(0.4 * TOL),                                        # done after the check
        "linear": linear_curve(321.7 * PS),
        "steep": exp_curve(555.5 * PS, 5 * PS, g_max=1.0),
        "lo_side": exp_curve(mirror(222.2 * PS), 40 * PS, g_max=30.0, side="lo"),
    }
    searches = [Search("bracket_fails", LO, HI, "hi"), Search("tiny", 0.0, TOL, "hi"),
                Search("linear", LO, HI, "hi"), Search("steep", LO, HI, "hi"),
                Search("lo_side", LO, HI, "lo")]
    calls = []

    def evaluate(batch):
        calls.append(list(batch))
        return [curves[key](s) for key, s in batch]

    run(searches, evaluate)
    by_key = {srch.key: srch for srch in searches}
    assert by_key["bracket_fails"].failed and by_key["bracket_fails"].value is None
    assert by_key["tiny"].done and by_key["tiny"].rounds == 0
    for key in ("linear", "steep", "lo_side"):
        assert by_key[key].done, by_key[key].failed
    # The searches finish in different rounds, with one call per round (the bracket check and the rounds of the
    # longest search).
    rounds = sorted(by_key[k].rounds for k in ("linear", "steep", "lo_side"))
    assert len(set(rounds)) == 3
    assert len(calls) == 1 + max(rounds)
    # Round 0 holds both ends of every search, and round j >= 1 one point of each search still open in it.
    assert sorted(k for k, _ in calls[0]) == sorted([srch.key for srch in searches] * 2)
    for j, batch in enumerate(calls[1:], start=1):
        open_keys = sorted(k for k in ("linear", "steep", "lo_side") if by_key[k].rounds >= j)
        assert sorted(k for k, _ in batch) == open_keys
    # each probe asked for once
    assert sum(len(b) for b in calls) == sum(srch.probes for srch in searches)


def test_run_with_nothing_open_calls_nothing():
    calls = []
    run([], lambda batch: calls.append(batch) or [])
    assert calls == []


@pytest.mark.parametrize("result", [[], [Probe(False, None)] * 3, None, "PP"])
def test_run_with_wrong_result_count_raises(result):
    srch = Search("k", LO, HI, "hi")
    with pytest.raises(UchargeError, match="expected a list of 2 Probes"):
        run([srch], lambda batch: result)


def test_run_with_duplicate_keys_raises():
    with pytest.raises(UchargeError, match="appears twice"):
        run([Search("k", LO, HI, "hi"), Search("k", LO, HI, "lo")], lambda batch: [])


def test_run_with_a_garbled_probe_raises():
    srch = Search("k", LO, HI, "hi")
    with pytest.raises(UchargeError, match="expected a Probe"):
        run([srch], lambda batch: [None for _ in batch])


# ------------------------------------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("side, expect", [("hi", 40 * TOL), ("lo", 39 * TOL)])
def test_bisect_reference_returns_the_passing_end(side, expect):
    t = 39.5 * TOL
    f = (lambda s: s >= t) if side == "hi" else (lambda s: s <= t)
    assert bisect_reference(f, 0.0, 64 * TOL, side, TOL) == pytest.approx(expect, rel=1e-12)


@pytest.mark.parametrize("f", [lambda s: True, lambda s: False, lambda s: s < 1e-10])
def test_bisect_reference_checks_the_bracket(f):
    with pytest.raises(UchargeError, match="bracket"):
        bisect_reference(f, 0.0, 1e-9, "hi", TOL)


def test_bisect_reference_bad_arguments_raise():
    with pytest.raises(UchargeError):
        bisect_reference(lambda s: True, 1e-9, 0.0, "hi", TOL)
    with pytest.raises(UchargeError):
        bisect_reference(lambda s: True, 0.0, 1e-9, "hi", 0.0)
    with pytest.raises(UchargeError):
        bisect_reference(lambda s: True, 0.0, 1e-9, "sideways", TOL)


def test_bisection_rounds_limits():
    assert bisection_rounds(TOL, TOL) == 0
    assert bisection_rounds(1.01 * TOL, TOL) == 1
    assert bisection_rounds(2 * TOL, TOL) == 1
    assert bisection_rounds(2.02 * TOL, TOL) == 2
    assert bisection_rounds(1000 * PS, TOL) == 11
    with pytest.raises(UchargeError):
        bisection_rounds(1e-9, 0.0)
    with pytest.raises(UchargeError):
        bisection_rounds(float("nan"), TOL)
