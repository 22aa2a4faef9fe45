# ------------------------------------------------------------------------------------------------------------
# search.py  Bracketed secant search of one constraint entry
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

from . import UchargeError

__all__ = ["Probe", "Search", "run", "bisect_reference", "bisection_rounds"]

_SIDES          = ("hi", "lo")
_G_FLOOR        = -1.10   # g = delay/delay_ample - 1.10 > -1.10 for any positive delay
_PROJECT_MARGIN = 1e-9    # relative: keeps the projected bracket under tol * 2**k against rounding of s


@dataclass(frozen=True)
class Probe:
    """One transient's result: the definition's verdict and the degradation g(s) (None where no delay exists)."""

    passed: bool
    metric: float | None


def _number(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise UchargeError(f"search: expected a number for {what}, got {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise UchargeError(f"search: expected a finite number for {what}, got {x!r}")
    return x


def _check_probe(key, s: float, probe) -> None:
    if not isinstance(probe, Probe):
        raise UchargeError(f"search {key!r}: expected a Probe for s={s!r}, got {probe!r}")
    if not isinstance(probe.passed, bool):
        raise UchargeError(f"search {key!r}: expected a bool verdict for s={s!r}, got {probe.passed!r}")
    if probe.metric is None:
        return
    g = _number(probe.metric, f"the metric of search {key!r} at s={s!r}")
    if g <= _G_FLOOR:
        raise UchargeError(f"search {key!r}: metric {g!r} at s={s!r} means a delay <= 0; expected metric > -1.10")
    if probe.passed and g > 0.0:
        raise UchargeError(f"search {key!r}: probe at s={s!r} passed with degradation metric {g!r} > 0; "
                           "expected metric <= 0 for a passing probe (delay at most 110 % of ample)")


def bisection_rounds(width: float, tol: float) -> int:
    """Rounds plain bisection takes after its bracket check to bring a bracket of this width to at most tol."""
    width = _number(width, "width of bisection_rounds")
    tol = _number(tol, "tol of bisection_rounds")
    if not tol > 0.0 or width < 0.0:
        raise UchargeError(f"bisection_rounds: expected width >= 0 and tol > 0, got width={width!r} tol={tol!r}")
    n = 0
    while width > tol:
        width *= 0.5
        n += 1
    return n


class Search:
    """Search of one constraint point on [lo, hi]; `pass_side` is 'hi' where larger s passes, else 'lo'. A bracket
    widens no lower than `least` (a pulse width's full-swing floor, whose probe has failed), and its new end lies
    at least `min_widen` beyond the kept end."""

    def __init__(self, key, lo: float, hi: float, pass_side: str, tol: float = 0.5e-12, max_rounds: int = 12,
                 max_widen: int = 0, grid: float | None = None, origin: float = 0.0, least: float | None = None,
                 min_widen: float = 0.0):
        lo = _number(lo, f"lo of search {key!r}")
        hi = _number(hi, f"hi of search {key!r}")
        if not lo < hi:
            raise UchargeError(f"search {key!r}: expected lo < hi, got lo={lo!r} hi={hi!r}")
        if pass_side not in _SIDES:
            raise UchargeError(f"search {key!r}: expected pass_side 'hi' or 'lo', got {pass_side!r}")
        tol = _number(tol, f"tol of search {key!r}")
        if not tol > 0.0:
            raise UchargeError(f"search {key!r}: expected tol > 0, got {tol!r}")
        if isinstance(max_rounds, bool) or not isinstance(max_rounds, int) or max_rounds < 0:
            raise UchargeError(f"search {key!r}: expected max_rounds an int >= 0, got {max_rounds!r}")
        if isinstance(max_widen, bool) or not isinstance(max_widen, int) or max_widen < 0:
            raise UchargeError(f"search {key!r}: expected max_widen an int >= 0, got {max_widen!r}")
        if grid is not None:
            # Every probe lies on origin + k * grid and the stop is one step, so that the value is the least
            # passing grid point whatever the start.
            grid = _number(grid, f"grid of search {key!r}")
            origin = _number(origin, f"origin of search {key!r}")
            if not grid > 0.0 or abs(tol - grid) > 1e-9 * grid:
                raise UchargeError(f"search {key!r}: expected a grid > 0 equal to tol, got grid={grid!r} tol={tol!r}")
            lo = origin + math.floor((lo - origin) / grid + 1e-9) * grid
            hi = origin + math.ceil((hi - origin) / grid - 1e-9) * grid
            if not lo < hi:
                hi = lo + grid
        if least is not None:
            least = _number(least, f"least of search {key!r}")
            if lo < least:
                raise UchargeError(f"search {key!r}: expected lo >= least, got lo={lo!r} least={least!r}")
        min_widen = _number(min_widen, f"min_widen of search {key!r}")
        if min_widen < 0.0:
            raise UchargeError(f"search {key!r}: expected min_widen >= 0, got {min_widen!r}")
        self.grid, self.origin, self.least, self.min_widen = grid, origin, least, min_widen
        self.key = key
        self.lo = lo
        self.hi = hi
        self.pass_side = pass_side
        self.fail_side = "lo" if pass_side == "hi" else "hi"
        self.tol = tol
        self.max_rounds = max_rounds
        self.max_widen = max_widen
        self.widened = 0
        self.done = False
        self.failed: str | None = None           # the reason
        self.value: float | None = None          # passing end of the final bracket
        self.rounds = 0                          # after the bracket check
        self.probes = 0                          # transients fed, the bracket ends included
        self._pending: list[float] = [lo, hi]
        self._check: dict[float, Probe] = {}
        self._checking = True                    # round 0: the two bracket ends
        self._g: dict[str, float | None] = {"lo": None, "hi": None}   # working metrics of the ends (scaled)
        self._last_side: str | None = None       # the end the previous round replaced
        self._secant = False                     # whether the pending point is a secant point
        self._n_max = 0                          # round bound of the projection, set after the bracket check

    @property
    def open(self) -> bool:
        return not self.done and self.failed is None

    @property
    def width(self) -> float:
        return self.hi - self.lo

    def pending(self) -> list[float]:
        """Separations to probe this round: both bracket ends first, then one point a round; [] when finished."""
        return list(self._pending) if self.open else []

    def _end(self, side: str) -> float:
        return self.hi if side == "hi" else self.lo

    def feed(self, s: float, probe: Probe) -> None:
        """Record the result for a pending separation; a separation not pending, or a garbled probe, raises."""
        if not self.open:
            raise UchargeError(f"search {self.key!r}: fed s={s!r} but the search is "
                               f"{'done' if self.done else 'failed'}; expected no more probes")
        if isinstance(s, bool) or not isinstance(s, (int, float)) or s not in self._pending:
            raise UchargeError(f"search {self.key!r}: fed s={s!r}; expected one of the pending {self._pending!r}")
        _check_probe(self.key, s, probe)
        s = float(s)
        self._pending.remove(s)
        self.probes += 1
        if self._checking:
            self._check[s] = probe
            if not self._pending:
                self._finish_check()
        else:
            self._narrow(s, probe)

    def _finish_check(self) -> None:
        p_lo, p_hi = self._check[self.lo], self._check[self.hi]
        where = f"bracket [{self.lo!r}, {self.hi!r}]"
        if p_lo.passed == p_hi.passed and self.widened < self.max_widen:
            self._widen(p_lo.passed)
            return
        self._checking = False
        if p_lo.passed == p_hi.passed and self.max_widen:
            where += f" after {self.widened} widenings (max_widen={self.max_widen})"
        if p_lo.passed and p_hi.passed:
            self.failed = f"{where}: both ends pass; expected the {self.fail_side} end to fail"
        elif not p_lo.passed and not p_hi.passed:
            self.failed = f"{where}: both ends fail; expected the {self.pass_side} end to pass"
        elif not self._check[self._end(self.pass_side)].passed:
            self.failed = (f"{where}: the {self.pass_side} end fails and the {self.fail_side} end passes; "
                           f"expected pass_side {self.pass_side!r}")
        if self.failed is not None:
            return
        self._g = {"lo": p_lo.metric, "hi": p_hi.metric}
        nb = bisection_rounds(self.width, self.tol)
        self._n_max = nb + 1 if nb + 1 <= self.max_rounds else nb
        self._advance()

    def _widen(self, both_pass: bool) -> None:
        """Both ends gave one verdict: the known end stays and the other moves out by twice the width (at least
        min_widen)."""
        width = max(self.hi - self.lo, 0.5 * self.min_widen)
        toward = self.fail_side if both_pass else self.pass_side
        if toward == "lo":
            lo = self._snap(self.lo - 2.0 * width)
            if self.least is not None:
                lo = max(lo, self.least)
                if lo >= self.lo:
                    # no room below the least separation: the check ends with both ends passing
                    self.widened = self.max_widen
                    self._finish_check()
                    return
            self.hi, self.lo = self.lo, lo
            self._pending = [self.lo]
        else:
            self.lo, self.hi = self.hi, self._snap(self.hi + 2.0 * width)
            self._pending = [self.hi]
        self.widened += 1

    def _narrow(self, s: float, probe: Probe) -> None:
        side = self.pass_side if probe.passed else self.fail_side
        kept = "lo" if side == "hi" else "hi"
        g_replaced = self._g[side]
        if side == "hi":
            self.hi = s
        else:
            self.lo = s
        self._g[side] = probe.metric

        # Anderson-Bjoerck scaling of the kept end
        if self._secant and side == self._last_side and self._g[kept] is not None:
            m = 0.5
            if probe.metric is not None and g_replaced is not None and g_replaced != 0.0:
                m_ab = 1.0 - probe.metric / g_replaced
                if 0.0 < m_ab < 1.0:
                    m = m_ab
            self._g[kept] = m * self._g[kept]
        self._last_side = side
        self._advance()

    def _snap(self, x: float) -> float:
        """x on the grid (the nearest point), or x itself without one."""
        if self.grid is None:
            return x
        return self.origin + round((x - self.origin) / self.grid) * self.grid

    def _advance(self) -> None:
        """After a round: done, failed on the round limit, or the next round's point."""
        if self.width <= self.tol * (1.0 + 1e-9 if self.grid is not None else 1.0):
            self.done = True
            self.value = self._end(self.pass_side)
            return
        if self.rounds >= self.max_rounds:
            self.failed = (f"bracket [{self.lo!r}, {self.hi!r}] of width {self.width!r} s is wider than tol "
                           f"{self.tol!r} s after {self.rounds} rounds; expected at most max_rounds={self.max_rounds}")
            return
        s, self._secant = self._next_point()
        if self.grid is not None:
            s = min(max(self._snap(s), self._snap(self.lo + self.grid)), self._snap(self.hi - self.grid))
        if not self.lo < s < self.hi:
            self.failed = (f"bracket [{self.lo!r}, {self.hi!r}] cannot be split in floating point; "
                           f"expected tol {self.tol!r} s above the resolution of s")
            return
        self.rounds += 1
        self._pending = [s]

    def _next_point(self) -> tuple[float, bool]:
        lo, hi, tol = self.lo, self.hi, self.tol
        mid = lo + 0.5 * (hi - lo)
        g_pass, g_fail = self._g[self.pass_side], self._g[self.fail_side]
        if g_pass is None or g_fail is None or not g_pass <= 0.0 < g_fail:
            return mid, False

        # secant root, kept within the ITP radius of the midpoint
        g_lo, g_hi = self._g["lo"], self._g["hi"]
        s = lo - g_lo * (hi - lo) / (g_hi - g_lo)
        if not (math.isfinite(s) and lo <= s <= hi):
            return mid, False
        # the bracket after this round (round index self.rounds) stays within tol * 2**(n_max - rounds - 1)
        k = min(self._n_max - self.rounds, 1000)
        r = max(0.0, 0.5 * tol * (1.0 - _PROJECT_MARGIN) * 2.0 ** k - 0.5 * (hi - lo))
        left = max(lo + 0.5 * tol, mid - r)
        right = min(hi - 0.5 * tol, mid + r)
        return min(max(s, left), right), True


def run(searches: list[Search], evaluate: Callable[[list[tuple[object, float]]], list[Probe]]) -> None:
    """Drive searches in rounds, with one call of evaluate a round on every pending (key, s), one Probe each."""
    searches = list(searches)
    for i, srch in enumerate(searches):
        if not isinstance(srch, Search):
            raise UchargeError(f"search run: expected Search objects, got {srch!r}")
        if any(srch.key == other.key for other in searches[:i]):
            raise UchargeError(f"search run: key {srch.key!r} appears twice; expected one search per key")
    while True:
        batch = [(srch, s) for srch in searches for s in srch.pending()]
        if not batch:
            return
        results = evaluate([(srch.key, s) for srch, s in batch])
        if not isinstance(results, (list, tuple)) or len(results) != len(batch):
            got = len(results) if isinstance(results, (list, tuple)) else type(results).__name__
            raise UchargeError(f"search run: evaluate returned {got} results; expected a list of {len(batch)} Probes")
        for (srch, s), probe in zip(batch, results):
            srch.feed(s, probe)


def bisect_reference(f_pass: Callable[[float], bool], lo, hi, pass_side, tol) -> float:
    """Plain bisection with the same bracket check, stop and result as `Search`: the passing end once hi-lo <= tol."""
    lo = _number(lo, "lo of bisect_reference")
    hi = _number(hi, "hi of bisect_reference")
    tol = _number(tol, "tol of bisect_reference")
    if not lo < hi or not tol > 0.0 or pass_side not in _SIDES:
        raise UchargeError(f"bisect_reference: expected lo < hi, tol > 0, pass_side 'hi' or 'lo'; "
                           f"got lo={lo!r} hi={hi!r} tol={tol!r} pass_side={pass_side!r}")
    p_lo, p_hi = bool(f_pass(lo)), bool(f_pass(hi))
    want_lo, want_hi = (False, True) if pass_side == "hi" else (True, False)
    if (p_lo, p_hi) != (want_lo, want_hi):
        raise UchargeError(f"bisect_reference: bracket [{lo!r}, {hi!r}] gives pass lo={p_lo} hi={p_hi}; "
                           f"expected lo={want_lo} hi={want_hi} for pass_side {pass_side!r}")
    while hi - lo > tol:
        mid = lo + 0.5 * (hi - lo)
        if bool(f_pass(mid)) == (pass_side == "hi"):
            hi = mid
        else:
            lo = mid
    return hi if pass_side == "hi" else lo
