# ------------------------------------------------------------------------------------------------------------
# measure.py  Crossings, windows and charges of one raw file
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import numpy as np

from . import UchargeError
from .pulse import fit_triangle, Triangle

LEAVE_FRAC   = 0.02    # output leaves its rail, share of VDD
SETTLE_FRAC  = 1e-3    # settling band, share of peak
# Settling band of at least 5 nA: a node that a multiplexer deselects (sdfxtp_2 D with SCE high) relaxes for
# hundreds of ns, and its small tail would otherwise hold the event open.
SETTLE_FLOOR = 5e-9
HOLD_FRAC    = 0.10    # held output, share of VDD
MIN_TAIL     = 0.2e-9  # settled tail closing each analysis


class MeasureError(UchargeError):
    pass


def crossing(t: np.ndarray, v: np.ndarray, level: float, direction: str, t_from: float = -np.inf, nth: int = 1) -> float:
    """Time of the nth crossing of `level` in `direction` ('rise' or 'fall') at or after t_from."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"crossing direction {direction!r}")
    k0 = int(np.searchsorted(t, t_from, side="left"))
    k0 = max(k0, 1)
    a, b = v[k0 - 1 : -1], v[k0:]
    if direction == "rise":
        idx = np.nonzero((a < level) & (b >= level))[0]
    else:
        idx = np.nonzero((a > level) & (b <= level))[0]
    times = []
    for j in idx + k0:
        t0, t1, v0, v1 = t[j - 1], t[j], v[j - 1], v[j]
        tc = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if tc >= t_from:  # the first interval can straddle t_from
            times.append(tc)
            if len(times) == nth:
                return tc
    raise MeasureError(f"no {direction} crossing {nth} of {level:.4g} after t={t_from:.4g}")


def integrate(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of the piecewise-linear y(t) over [a, b], with the ends interpolated."""
    if b < a:
        raise MeasureError(f"integral over [{a}, {b}]: end before start")
    if a < t[0] or b > t[-1]:
        raise MeasureError(f"integral over [{a}, {b}] leaves the analysis [{t[0]}, {t[-1]}]")
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt))


def mean_over(t, y, a, b) -> float:
    if b <= a:
        raise MeasureError(f"mean over [{a}, {b}]: empty stretch")
    return integrate(t, y, a, b) / (b - a)


def settle_time(t: np.ndarray, i: np.ndarray, base: float, t_from: float, tstop: float) -> tuple[float, float]:
    """(settling time, peak |i - base| after t_from); a tail shorter than MIN_TAIL fails."""
    sel = t >= t_from
    dev = np.abs(i[sel] - base)
    ts = t[sel]
    if len(dev) == 0:
        raise MeasureError("no samples after the event start")
    peak = float(dev.max())
    if peak <= 0:
        raise MeasureError("no supply current after the event start")
    band = max(SETTLE_FRAC * peak, SETTLE_FLOOR)
    out = np.nonzero(dev > band)[0]
    if len(out) == 0:
        raise MeasureError(f"supply current peak {peak:.3g} A after the event lies inside the settling band")
    t_settle = float(ts[out[-1] + 1]) if out[-1] + 1 < len(ts) else float(ts[-1])
    if tstop - t_settle < MIN_TAIL:
        raise MeasureError(
            f"supply current not settled: outside {band:.3g} A ({SETTLE_FRAC:.1%} of its peak, at least "
            f"{SETTLE_FLOOR:.3g} A) until {t_settle:.4g} s, "
            f"analysis ends at {tstop:.4g} s"
        )
    return t_settle, peak


def _supply_currents(raw, pt):
    pw = [n for n in pt["vectors"] if n.startswith("i(v") and n[3:-1].upper() in pt["power_pins"]]
    gd = [n for n in pt["vectors"] if n.startswith("i(v") and n[3:-1].upper() in pt["ground_pins"]]
    if not pw or not gd:
        raise MeasureError("the point names no power or ground supply vectors")
    i_vdd = -np.sum([raw[n] for n in pw], axis=0)  # drawn from the supplies at VDD
    i_gnd = np.sum([raw[n] for n in gd], axis=0)  # returned into the ground supplies
    return i_vdd, i_gnd


def _tri(t, y, a, b, dq) -> Triangle:
    return fit_triangle(t, y, a, b, dq)


def measure_point(raw, pt: dict, ctx: dict, ref=None) -> dict:
    if pt["kind"] == "leakage":
        return measure_leakage(raw, pt, ctx)
    if pt["kind"] == "reference":
        return {"reference": True}
    if pt["kind"] == "constraint":
        return measure_constraint(raw, pt, ctx)
    return measure_event(raw, pt, ctx, ref)


def measure_leakage(raw, pt: dict, ctx: dict) -> dict:
    t = raw.time
    i_vdd, _ = _supply_currents(raw, pt)
    vdd = ctx["vdd"]
    a, b = pt["tstop"] - ctx["leak_avg"], pt["tstop"]
    if a <= pt["t_ev"]:
        raise MeasureError("leakage stretch starts before the preamble ends")
    m = mean_over(t, i_vdd, a, b)
    h1 = mean_over(t, i_vdd, a, (a + b) / 2)
    h2 = mean_over(t, i_vdd, (a + b) / 2, b)
    if abs(h1 - h2) > ctx["leak_settle_frac"] * abs(m):
        raise MeasureError(f"leakage not settled: {h1:.4g} A then {h2:.4g} A over the stretch")
    for o in pt["outputs"]:
        v = float(np.interp(b, t, raw[f"v({o.lower()})"]))
        want = pt["state"][o] * vdd
        if abs(v - want) > HOLD_FRAC * vdd:
            raise MeasureError(f"output {o} at {v:.3f} V in leakage state {pt['state']}, expected {want:.2f} V")
    return {"leakage_w": float(m * vdd), "current_a": float(m)}


def measure_event(raw, pt: dict, ctx: dict, ref=None) -> dict:
    """Delays, slews, charges and pin capacitance of one event, less the reference run `ref` where given."""
    t = raw.time
    vdd = ctx["vdd"]
    th = ctx["thresholds"]
    derate = ctx["slew_derate"]
    i_vdd, i_gnd = _supply_currents(raw, pt)
    t_ev, tstop = pt["t_ev"], pt["tstop"]
    pin, edge = pt["pin"], pt["edge"]
    isrc = -raw[f"i(v{pin.lower()})"]

    # reference subtraction
    if ref is not None:
        tr = ref.time
        if tr[-1] < tstop * (1 - 1e-9):
            raise MeasureError("the reference run ends before this event's analysis")
        r_vdd, r_gnd = _supply_currents(ref, pt)
        i_vdd = i_vdd - np.interp(t, tr, r_vdd)
        i_gnd = i_gnd - np.interp(t, tr, r_gnd)
        isrc = isrc + np.interp(t, tr, ref[f"i(v{pin.lower()})"])

    # baseline, input crossing and settling
    if t_ev - ctx["baseline"] < t[0]:
        raise MeasureError("no quiet stretch before the event")
    base = mean_over(t, i_vdd, t_ev - ctx["baseline"], t_ev)
    base_g = mean_over(t, i_gnd, t_ev - ctx["baseline"], t_ev)
    vin = raw[f"v({pin.lower()})"]
    t_in = crossing(t, vin, th[f"input_threshold_pct_{edge}"] / 100 * vdd, edge, t_ev)
    t_settle, peak = settle_time(t, i_vdd, base, t_ev, tstop)
    if ref is not None and abs(base) > SETTLE_FRAC * peak:
        raise MeasureError(f"run and reference differ by {base:.3g} A before the event (peak {peak:.3g} A)")
    res: dict = {"t_in": t_in, "baseline_a": base, "t_settle": t_settle, "outputs": {}}

    # switching and held outputs
    switching = dict(pt["switching"])
    t_leave = None
    for o in pt["outputs"]:
        vo = raw[f"v({o.lower()})"]
        if o not in switching:
            want = pt["state"][o] * vdd
            sel = t >= t_ev
            dev = float(np.max(np.abs(vo[sel] - want)))
            if dev > HOLD_FRAC * vdd:
                raise MeasureError(f"output {o} should hold at {want:.2f} V but moves by {dev:.3f} V")
            res["outputs"][o] = {"hold_dev_v": dev}
            continue
        oe = switching[o]
        lo, hi = (LEAVE_FRAC * vdd, (1 - LEAVE_FRAC) * vdd)
        leave_lvl, arrive_lvl = (lo, hi) if oe == "rise" else (hi, lo)
        t_lv = crossing(t, vo, leave_lvl, oe, t_ev)
        t50 = crossing(t, vo, th[f"output_threshold_pct_{oe}"] / 100 * vdd, oe, t_lv)
        s_lo = crossing(t, vo, th[f"slew_lower_threshold_pct_{oe}"] / 100 * vdd, oe, t_lv)
        s_hi = crossing(t, vo, th[f"slew_upper_threshold_pct_{oe}"] / 100 * vdd, oe, t_lv)
        t_ar = crossing(t, vo, arrive_lvl, oe, t_lv)
        slew = (s_hi - s_lo) if oe == "rise" else (s_lo - s_hi)
        final = float(vo[-1])
        if abs(final - (vdd if oe == "rise" else 0.0)) > HOLD_FRAC * vdd:
            raise MeasureError(f"output {o} ends at {final:.3f} V after its {oe}")
        res["outputs"][o] = {
            "edge": oe, "delay": t50 - t_in, "slew": slew / derate, "t_leave": t_lv, "t50": t50, "t_arrive": t_ar,
        }
        t_leave = t_lv if t_leave is None else min(t_leave, t_lv)

    # The event lasts until the last arrival, because a falling output discharges to ground after the supply settles.
    arrivals = [d["t_arrive"] for d in res["outputs"].values() if "t_arrive" in d]
    if arrivals and max(arrivals) > t_settle:
        t_settle = max(arrivals)
        if tstop - t_settle < MIN_TAIL:
            raise MeasureError(f"an output arrives at {t_settle:.4g} s, too near the end of the analysis")
        res["t_settle"] = t_settle

    # window charges and peak
    y = i_vdd - base
    yg = i_gnd - base_g
    if t_leave is not None:
        if not (t_ev < t_leave < t_settle):
            raise MeasureError("output leaves its rail outside the event")
        q_in = integrate(t, y, t_ev, t_leave)
        q_out = integrate(t, y, t_leave, t_settle)
        q_gnd_out = integrate(t, yg, t_leave, t_settle)
    else:
        q_in = integrate(t, y, t_ev, t_settle)
        q_out = 0.0
        q_gnd_out = 0.0
    res.update(
        q_in=q_in, q_out=q_out, q_gnd_out=q_gnd_out, charge=q_in + q_out, energy=vdd * (q_in + q_out),
        peak_a=float(np.max(np.abs(y[t >= t_ev]))),
    )
    k = int(np.argmax(np.abs(np.where(t >= t_ev, y, 0.0))))
    res["t_peak"] = float(t[k]) - t_in

    # pin capacitance
    q_src = integrate(t, isrc, t_ev, t_settle)
    swing = vdd if edge == "rise" else -vdd
    res["q_source"] = q_src
    res["pin_cap"] = q_src / swing

    res["_pulse_inputs"] = {"t_ev": t_ev, "t_leave": t_leave, "win_end": t_leave if t_leave is not None else t_settle}
    return res


def fit_c_out(loads, net_charges, vdd: float) -> float:
    """C_out of one arc and state, from net output-window charge against load; a negative fit is kept."""
    from .pulse import charging_slope

    _, b = charging_slope(loads, net_charges)
    return b / vdd


def event_pulses(raw, ref, pt: dict, res: dict, vdd: float, c_out: float | None) -> dict:
    """Triangles of one measured event; times relative to the moving pin's 50 % crossing."""
    t = raw.time
    i_vdd, i_gnd = _supply_currents(raw, pt)
    if ref is not None:
        r_vdd, _ = _supply_currents(ref, pt)
        i_vdd = i_vdd - np.interp(t, ref.time, r_vdd)
    y = i_vdd - res["baseline_a"]
    pi = res["_pulse_inputs"]
    t_in, t_settle = res["t_in"], res["t_settle"]
    tris: dict = {"differential": _tri(t, y, pi["t_ev"], pi["win_end"], res["q_in"])}
    if pi["t_leave"] is not None:
        (o, d), = [(o, d) for o, d in res["outputs"].items() if "edge" in d][:1]
        if d["edge"] == "rise":
            if c_out is None:
                raise MeasureError("a rising output needs C_out for its charging pulse")
            load = pt["loads"][o]
            ch = Triangle(d["t_leave"], d["t50"], d["t_arrive"], d["t_arrive"], vdd * (load + c_out))
            tris["charging"] = ch
            rest = y - ch.current(t)
            tris["short_circuit"] = _tri(t, rest, pi["t_leave"], t_settle, res["q_out"] - ch.dq)
        else:
            tris["short_circuit"] = _tri(t, y, pi["t_leave"], t_settle, res["q_out"])
    total = sum(tr.dq for tr in tris.values())
    if abs(total - res["charge"]) > 1e-12 * max(abs(res["q_in"]) + abs(res["q_out"]), 1e-18):
        raise MeasureError("pulse components do not add up to the integrated charge")
    sel = (t >= pi["t_ev"]) & (t <= t_settle)
    model = np.zeros(int(sel.sum()))
    for tr in tris.values():
        model += tr.current(t[sel])
    kk = int(np.argmax(np.abs(model)))
    return {
        "pulses": {n: {"ts": tr.ts - t_in, "tp": tr.tp - t_in, "te": tr.te - t_in, "tcut": tr.tcut - t_in, "dq": tr.dq}
                   for n, tr in tris.items()},
        "model_peak_a": float(model[kk]),
        "model_t_peak": float(t[sel][kk]) - t_in,
        "c_out_f": c_out,
    }


def deck_pulses(points: list[dict], results: list[dict], raws: dict, vdd: float) -> None:
    """C_out per (pin, edge, state, output) at the fastest slew, then each event's triangles, added in place."""
    by = {r["name"]: r for r in results}
    groups: dict = {}
    for pt in points:
        r = by[pt["name"]]
        if pt["kind"] != "event" or "error" in r:
            continue
        rising = [o for o, d in r["outputs"].items() if d.get("edge") == "rise"]
        key = (pt["pin"], pt["edge"], tuple(sorted(pt["state"].items())), tuple(rising))
        groups.setdefault(key, []).append(pt)
    for key, pts in groups.items():
        c_out = None
        if key[3]:
            o = key[3][0]
            smin = min(p["slew"] for p in pts)
            fast = sorted((p for p in pts if p["slew"] == smin), key=lambda p: p["loads"][o])
            if len({p["loads"][o] for p in fast}) >= 3:
                loads = [p["loads"][o] for p in fast]
                net = [by[p["name"]]["q_out"] - by[p["name"]]["q_gnd_out"] for p in fast]
                c_out = fit_c_out(loads, net, vdd)
            else:  # fewer than three loads: no pulses
                for p in pts:
                    by[p["name"]]["pulses"] = None
                continue
        for p in pts:
            r = by[p["name"]]
            try:
                r.update(event_pulses(raws[p["name"]], raws.get(p.get("ref")), p, r, vdd, c_out))
            except UchargeError as e:
                r.clear()
                r.update({"name": p["name"], "error": f"pulses: {e}"})
    for r in results:
        r.pop("_pulse_inputs", None)


def measure_constraint(raw, pt: dict, ctx: dict) -> dict:
    """Output delays of one probe from its clock edge (None where not arrived), and whether every output behaved."""
    t = raw.time
    vdd = ctx["vdd"]
    th = ctx["thresholds"]
    clk = pt["pin"]
    t_ref = pt["tags"]["t_ref"]
    edge = pt["edge"]
    vclk = raw[f"v({clk.lower()})"]
    t_clk = crossing(t, vclk, th[f"input_threshold_pct_{edge}"] / 100 * vdd, edge, t_ref - 1e-9)
    ok, delays = True, {}
    sel = t >= pt["t_ev"] - 1e-12
    for o, exp in pt["tags"]["expect"].items():
        vo = raw[f"v({o.lower()})"]
        v0 = pt["state"][o] * vdd
        if exp == "hold":
            dev = float(np.max(np.abs(vo[sel] - v0)))
            if dev > HOLD_FRAC * vdd:
                ok = False
            continue
        final = float(vo[-1])
        want = vdd if exp == "rise" else 0.0
        try:
            t50 = crossing(t, vo, th[f"output_threshold_pct_{exp}"] / 100 * vdd, exp, t_clk - 1e-9)
        except MeasureError:
            t50 = None
        if t50 is None or abs(final - want) > HOLD_FRAC * vdd:
            ok = False
            delays[o] = None
        else:
            delays[o] = t50 - t_clk
    return {"shape_ok": ok, "delays": delays}
