# ------------------------------------------------------------------------------------------------------------
# pulse.py  Charge-based supply-current pulses per event
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Any, Callable, Iterable, NamedTuple, Sequence, TypeVar

import numpy as np
from scipy.optimize import minimize

from ucharge import UchargeError

_WHERE = "ucharge/pulse.py"

# SI units throughout. A positive current is drawn from VDD, and a negative dQ flows back into VDD.

# Shape limits as shares of the fit window. Tp is kept off Ts and Te because a vertical edge would make the
# least-squares objective discontinuous in the parameters.
_MIN_LENGTH   = 1e-6   # shortest triangle
_EDGE         = 1e-6   # least distance of Tp from Ts or Te
_BALANCE_RTOL = 1e-12  # charge balance of split_event, rounding only

T = TypeVar("T")


def _err(what: str) -> UchargeError:
    return UchargeError(f"{_WHERE}: {what}")


def _finite(name: str, value: Any) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise _err(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(x):
        raise _err(f"{name} must be finite, got {x!r}")
    return x


@dataclass(frozen=True)
class Triangle:
    """Asymmetric triangular current pulse: 0 at ts, peak at tp, 0 at te, area dq, cut at tcut."""

    ts: float
    tp: float
    te: float
    tcut: float
    dq: float

    def __post_init__(self) -> None:
        for name in ("ts", "tp", "te", "tcut", "dq"):
            object.__setattr__(self, name, _finite(f"Triangle.{name}", getattr(self, name)))
        if not (self.ts <= self.tp <= self.te):
            raise _err(f"Triangle expects ts <= tp <= te, got ts={self.ts!r} tp={self.tp!r} te={self.te!r}")
        if self.tcut > self.te:
            raise _err(f"Triangle expects tcut <= te, got tcut={self.tcut!r} te={self.te!r}")

    @property
    def peak(self) -> float:
        """Signed peak current 2 dq / (te - ts)."""
        length = self.te - self.ts
        if length <= 0.0:  # a zero-length triangle carries dq = 0 only
            if self.dq != 0.0:
                raise _err(f"Triangle of zero length (ts = te = {self.ts!r}) with dq = {self.dq!r}: "
                           "expected te > ts for a nonzero charge")
            return 0.0
        return 2.0 * self.dq / length

    def current(self, t: np.ndarray) -> np.ndarray:
        """Current at times t: piecewise linear, 0 outside [ts, min(te, tcut)] (both ends included)."""
        t = np.asarray(t, dtype=float)
        if not np.all(np.isfinite(t)):
            raise _err("Triangle.current expects finite times")
        peak = self.peak
        out = np.zeros_like(t)
        if peak == 0.0:
            return out
        end = min(self.te, self.tcut)
        inside = (t >= self.ts) & (t <= end)
        rising = inside & (t <= self.tp)
        falling = inside & (t > self.tp)
        if self.tp > self.ts:
            out[rising] = peak * (t[rising] - self.ts) / (self.tp - self.ts)
        else:
            out[rising] = peak
        if np.any(falling):  # t > tp inside [ts, te] implies te > tp
            out[falling] = peak * (self.te - t[falling]) / (self.te - self.tp)
        return out

    def charge(self) -> float:
        """Area of the pulse up to tcut; equal to dq when tcut >= te."""
        self.peak  # raises for a zero-length triangle with dq != 0
        ts, tp, te, tc, dq = self.ts, self.tp, self.te, self.tcut, self.dq
        if dq == 0.0 or tc >= te:
            return dq
        if tc <= ts:
            return 0.0
        if tc <= tp:  # here ts < tc <= tp, so tp > ts
            return dq * (tc - ts) ** 2 / ((tp - ts) * (te - ts))
        return dq * (1.0 - (te - tc) ** 2 / ((te - tp) * (te - ts)))  # tp < tc < te

    def vertices(self) -> tuple[float, ...]:
        """The times where the current's slope can change: ts, tp, te and tcut."""
        return (self.ts, self.tp, self.te, self.tcut)


class Components(NamedTuple):
    """The triangles of one event (None where a component does not exist) and the event's integrated charge."""

    differential: Triangle
    charging: Triangle | None
    short_circuit: Triangle | None
    dq: float


# ------------------------------------------------------------------------------------------------------------
# Sampled waveforms
# ------------------------------------------------------------------------------------------------------------


def _waveform(t: Any, i: Any, what: str) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or i.ndim != 1 or t.shape != i.shape:
        raise _err(f"{what} expects t and i as 1-D arrays of one length, got shapes {t.shape} and {i.shape}")
    if t.size < 2:
        raise _err(f"{what} expects at least 2 samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise _err(f"{what} expects finite t and i")
    if not np.all(np.diff(t) > 0.0):
        raise _err(f"{what} expects strictly increasing times")
    return t, i


def _inside(t: np.ndarray, a: float, b: float, what: str) -> None:
    if not (t[0] <= a < b <= t[-1]):
        raise _err(f"{what} expects a window t[0] <= start < end <= t[-1], got [{a!r}, {b!r}] "
                   f"on samples [{t[0]!r}, {t[-1]!r}]")


def _clip(t: np.ndarray, i: np.ndarray, a: float, b: float) -> tuple[np.ndarray, np.ndarray]:
    """Samples of the piecewise-linear i(t) on [a, b], with the window ends added by linear interpolation."""
    keep = (t > a) & (t < b)
    tw = np.concatenate(([a], t[keep], [b]))
    iw = np.concatenate(([np.interp(a, t, i)], i[keep], [np.interp(b, t, i)]))
    return tw, iw


def _trapz(t: np.ndarray, i: np.ndarray) -> float:
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def window_charge(t: Any, i: Any, start: float, end: float) -> float:
    """Integral of the piecewise-linear i(t) over [start, end]; the ends may fall between samples."""
    t, i = _waveform(t, i, "window_charge")
    start = _finite("window_charge start", start)
    end = _finite("window_charge end", end)
    _inside(t, start, end, "window_charge")
    return _trapz(*_clip(t, i, start, end))


# ------------------------------------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------------------------------------


def _sq_error(x: np.ndarray, y: np.ndarray, s: float, p: float, e: float, h: float) -> float:
    """Exact integral of (triangle - y)^2 over x, y piecewise linear on x, triangle (s, p, e, peak h), s < p < e."""
    # vertices merged into the grid
    v = np.array([s, p, e])
    v = v[(v > x[0]) & (v < x[-1])]
    xm = np.concatenate((x, v))
    order = np.argsort(xm, kind="stable")
    xm = xm[order]
    ym = np.concatenate((y, np.interp(v, x, y)))[order]
    tri = np.interp(xm, [s, p, e], [0.0, h, 0.0], left=0.0, right=0.0)
    d = tri - ym

    # integral of d^2, d linear on each segment
    return float(np.sum(np.diff(xm) * (d[:-1] ** 2 + d[:-1] * d[1:] + d[1:] ** 2)) / 3.0)


def fit_triangle(t: Any, i: Any, ts: float, te: float, dq: float, fix_ts: bool = True) -> Triangle:
    """Triangle of the given area dq fitted to i(t) over [ts, te]; Ts fitted too where fix_ts is False."""
    t, i = _waveform(t, i, "fit_triangle")
    t0 = _finite("fit_triangle ts", ts)
    t1 = _finite("fit_triangle te", te)
    dq = _finite("fit_triangle dq", dq)
    _inside(t, t0, t1, "fit_triangle")
    n_in = int(np.count_nonzero((t >= t0) & (t <= t1)))
    if n_in < 3:
        raise _err(f"fit_triangle expects at least 3 samples in the window [{t0!r}, {t1!r}], got {n_in}")
    if dq == 0.0:
        raise _err("fit_triangle expects a nonzero dq: a window with no net charge has no triangle")

    width = t1 - t0
    sign = 1.0 if dq > 0.0 else -1.0
    tw, iw = _clip(t, i, t0, t1)
    # Normalised units: time in window widths from the window start, current in |dq| / width.
    x = (tw - t0) / width
    y = iw * sign * width / abs(dq)  # the triangle to fit has area +1 in these units
    pos = np.maximum(y, 0.0)
    area_pos = _trapz(x, pos)
    if area_pos <= 0.0:
        raise _err(f"fit_triangle: no current of the sign of dq = {dq!r} in the window [{t0!r}, {t1!r}]")
    centroid = float(np.sum(np.diff(x) * (x[1:] * (2 * pos[1:] + pos[:-1]) + x[:-1] * (2 * pos[:-1] + pos[1:]))
                            / 6.0) / area_pos)
    p0 = float(x[int(np.argmax(y))])

    # parameters as shares of the window: start unless fixed, length, peak position
    def shape(q: np.ndarray) -> tuple[float, float, float]:
        if fix_ts:
            s, u, v = 0.0, q[0], q[1]
        else:
            s, u, v = q[0], q[1], q[2]
        e = s + u * (1.0 - s)
        return s, s + v * (e - s), e

    def objective(q: np.ndarray) -> float:
        s, p, e = shape(q)
        return _sq_error(x, y, s, p, e, 2.0 / (e - s))

    # deterministic start and bounded Powell
    lo, hi = _EDGE, 1.0 - _EDGE
    e0 = min(max(3.0 * centroid - p0, p0), 1.0)  # from the centroid with s = 0
    u0 = min(max(e0, _MIN_LENGTH), 1.0)
    v0 = min(max(p0 / u0, lo), hi)
    if fix_ts:
        start = np.array([u0, v0])
        bounds = [(_MIN_LENGTH, 1.0), (lo, hi)]
    else:
        start = np.array([0.0, u0, v0])
        bounds = [(0.0, 1.0 - _MIN_LENGTH), (_MIN_LENGTH, 1.0), (lo, hi)]

    res = minimize(objective, start, method="Powell", bounds=bounds,
                   options={"xtol": 1e-7, "ftol": 1e-12, "maxiter": 20000})
    if not res.success:
        raise _err(f"fit_triangle: the minimiser did not converge on the window [{t0!r}, {t1!r}]: {res.message}")
    s, p, e = shape(np.asarray(res.x, dtype=float))
    ts_f = t0 + s * width
    te_f = min(t0 + e * width, t1)
    tp_f = min(max(t0 + p * width, ts_f), te_f)
    return Triangle(ts=ts_f, tp=tp_f, te=te_f, tcut=te_f, dq=dq)


# ------------------------------------------------------------------------------------------------------------
# Components of one event
# ------------------------------------------------------------------------------------------------------------


def split_event(t: Any, i: Any, t_in_start: float, t_out_leave: float | None, t_settle: float,
                dq_charge: float | None = None,
                crossings: tuple[float, float, float] | None = None) -> Components:
    """One event's supply current, less its leakage baseline, split into the model's three triangles."""
    t, i = _waveform(t, i, "split_event")
    a = _finite("split_event t_in_start", t_in_start)
    c = _finite("split_event t_settle", t_settle)
    if (dq_charge is None) != (crossings is None):
        raise _err("split_event expects dq_charge and crossings together (rising output) or neither")

    # output holds: the input window runs to t_settle
    if t_out_leave is None:
        if dq_charge is not None:
            raise _err("split_event: an output that holds (t_out_leave None) has no charging component; "
                       "expected dq_charge and crossings None")
        _inside(t, a, c, "split_event input window")
        total = window_charge(t, i, a, c)
        diff = fit_triangle(t, i, a, c, total)
        _check_balance((diff.dq,), total, t, i, a, c)
        return Components(diff, None, None, total)

    b = _finite("split_event t_out_leave", t_out_leave)
    if not (a < b < c):
        raise _err(f"split_event expects t_in_start < t_out_leave < t_settle, got {a!r}, {b!r}, {c!r}")

    # input window [a, b], output window [b, c]
    _inside(t, a, c, "split_event")
    q_in = window_charge(t, i, a, b)
    q_out = window_charge(t, i, b, c)
    total = window_charge(t, i, a, c)
    diff = fit_triangle(t, i, a, b, q_in)

    if dq_charge is None:  # falling output: no charging current from VDD
        sc = fit_triangle(t, i, b, c, q_out)
        _check_balance((diff.dq, sc.dq), total, t, i, a, c)
        return Components(diff, None, sc, total)

    # rising output: VDD x (C_load + C_out) on the 2 %, 50 % and 98 % crossings
    dqc = _finite("split_event dq_charge", dq_charge)
    if dqc <= 0.0:
        raise _err(f"split_event expects dq_charge > 0 (VDD x (C_load + C_out)), got {dqc!r}")
    try:
        t02, t50, t98 = (_finite(f"split_event crossings[{k}]", x) for k, x in enumerate(crossings))
    except ValueError:
        raise _err(f"split_event expects crossings as (t02, t50, t98), got {crossings!r}") from None
    if not (b <= t02 < t50 < t98 <= c):
        raise _err(f"split_event expects t_out_leave <= t02 < t50 < t98 <= t_settle, got "
                   f"{b!r} <= {t02!r} < {t50!r} < {t98!r} <= {c!r}")
    charging = Triangle(ts=t02, tp=t50, te=t98, tcut=t98, dq=dqc)
    # The residual is taken on the samples and the charging triangle's vertices, so that its trapezoid integral
    # over the output window is exactly q_out - dq_charge.
    tr = np.union1d(t, np.array([t02, t50, t98]))
    ir = np.interp(tr, t, i) - charging.current(tr)
    sc = fit_triangle(tr, ir, b, c, q_out - dqc)
    _check_balance((diff.dq, charging.dq, sc.dq), total, t, i, a, c)
    return Components(diff, charging, sc, total)


def _check_balance(parts: Sequence[float], total: float, t: np.ndarray, i: np.ndarray, a: float, c: float) -> None:
    scale = max(window_charge(t, np.abs(i), a, c), *(abs(q) for q in parts))
    if abs(sum(parts) - total) > _BALANCE_RTOL * scale:
        raise _err(f"split_event: component charges {list(parts)!r} sum to {sum(parts)!r}, expected the "
                   f"integrated charge {total!r} within {_BALANCE_RTOL} relative")


# ------------------------------------------------------------------------------------------------------------
# Charging check, peak and worst
# ------------------------------------------------------------------------------------------------------------


def charging_slope(loads: Any, charges: Any) -> tuple[float, float]:
    """Least-squares slope and intercept of charge (C) against load (F); a charging charge has slope VDD."""
    x = np.asarray(loads, dtype=float)
    y = np.asarray(charges, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.shape != y.shape:
        raise _err(f"charging_slope expects loads and charges as 1-D arrays of one length, "
                   f"got shapes {x.shape} and {y.shape}")
    if x.size < 3:
        raise _err(f"charging_slope expects at least 3 loads, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise _err("charging_slope expects finite loads and charges")
    if not np.all(np.diff(x) > 0.0):
        raise _err(f"charging_slope expects a strictly increasing load axis, got {x.tolist()!r}")
    xm = float(np.mean(x))
    ym = float(np.mean(y))
    slope = float(np.sum((x - xm) * (y - ym)) / np.sum((x - xm) ** 2))
    return slope, ym - slope * xm


def _side_value(tri: Triangle, t: float, side: int) -> float:
    """The triangle's current at t (side 0), just before t (side -1) or just after t (side +1)."""
    if side == 0:
        return float(tri.current(np.array([t]))[0])
    peak = tri.peak
    end = min(tri.te, tri.tcut)
    if peak == 0.0:
        return 0.0
    if side < 0 and not (tri.ts < t <= end):
        return 0.0
    if side > 0 and not (tri.ts <= t < end):
        return 0.0
    if t < tri.tp or (t == tri.tp and side < 0):
        return peak * (t - tri.ts) / (tri.tp - tri.ts)  # ts <= t < tp, or ts < t = tp from the left: tp > ts
    return peak * (tri.te - t) / (tri.te - tri.tp)  # tp <= t < end from the right or tp < t <= end: te > tp


def peak_of(triangles: Iterable[Triangle]) -> tuple[float, float]:
    """Signed current of largest magnitude of the summed triangles, and its time; ties pick the earliest."""
    tris = list(triangles)
    if not tris:
        raise _err("peak_of expects at least one triangle")
    for k, tri in enumerate(tris):
        if not isinstance(tri, Triangle):
            raise _err(f"peak_of expects Triangles, got {type(tri).__name__} at position {k}")
        tri.peak  # raises for a zero-length triangle with dq != 0

    # Each vertex is taken on both sides, because a cut or a vertical edge is a step. math.fsum makes the answer
    # independent of the triangles' order.
    times = sorted({v for tri in tris for v in tri.vertices()})
    best_val, best_t = 0.0, None
    for v in times:
        for side in (-1, 0, 1):
            val = math.fsum(_side_value(tri, v, side) for tri in tris)
            if best_t is None or abs(val) > abs(best_val):
                best_val, best_t = val, v
    return best_val, best_t


def worst(items: Iterable[T], key: Callable[[T], Any]) -> T:
    """The item with the largest key; ties pick the first; an empty sequence or a NaN key raises."""
    best = None
    best_key = None
    found = False
    for item in items:
        k = key(item)
        if k != k:  # NaN
            raise _err(f"worst: key of {item!r} is NaN, expected a comparable value")
        if not found or k > best_key:
            best, best_key, found = item, k, True
    if not found:
        raise _err("worst expects at least one item")
    return best
