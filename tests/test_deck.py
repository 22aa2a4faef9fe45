# ------------------------------------------------------------------------------------------------------------
# test_deck.py  Input ramps, deck hash and stimuli of dfxtp_1 events
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.cell import load_cell
from ucharge.jobs import HeaderTime
from ucharge.deck import _pwl_text, deck_hash, ramp_points, stimulus
from ucharge.kit import Kit

CORNER = "tt_025C_1v80"
VDD    = 1.8


@pytest.fixture(scope="module")
def header():
    return Kit().header(CORNER)


@pytest.fixture(scope="module")
def hdr(header):
    """The header with its time scale, as the characteriser passes it to ramp_points."""
    return HeaderTime(header, header.scale("time"))


@pytest.fixture(scope="module")
def dff():
    return load_cell("dfxtp_1")


def t_at(pts, level):
    """Time at which the monotonic piecewise-linear ramp `pts` passes `level`."""
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    if v[-1] < v[0]:
        t, v = t, -v
        level = -level
    assert np.all(np.diff(v) > 0)
    return float(np.interp(level, v, t))


def slew_20_80(pts, rising):
    lo, hi = 0.2 * VDD, 0.8 * VDD
    return (t_at(pts, hi) - t_at(pts, lo)) if rising else (t_at(pts, lo) - t_at(pts, hi))


# ------------------------------------------------------------------------------------------------------------
# Input ramps
# ------------------------------------------------------------------------------------------------------------


def test_header_thresholds_are_20_80_and_derate_1(header):
    # the 20 %-80 % checks below hold for this header only
    assert header.slew_derate == 1.0
    for e in ("rise", "fall"):
        assert header.thresholds[f"slew_lower_threshold_pct_{e}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{e}"] == 80.0
    assert header.scale("time") == 1e-9


def test_ramp_at_every_index_slew(header, hdr):
    idx = np.asarray(header.driver_waveform["index_1"], float) * 1e-9
    assert len(idx) >= 3
    for s in idx:
        for rising in (True, False):
            pts = ramp_points(hdr, float(s), VDD, rising)
            assert pts[0] == (0.0, 0.0 if rising else VDD)
            assert pts[-1][1] == pytest.approx(VDD if rising else 0.0, abs=1e-12)
            assert abs(slew_20_80(pts, rising) - s) <= 1e-15, (s, rising)


def table_t(header, slew, vn):
    """Time of normalized voltage vn at `slew` (s), linear on the two nearest index values."""
    # written from the header's table, independently of ramp_points
    dw = header.driver_waveform
    idx = np.asarray(dw["index_1"], float) * 1e-9
    k = list(np.asarray(dw["index_2"], float)).index(vn)
    col = np.asarray(dw["values"], float)[:, k] * 1e-9
    j = int(np.clip(np.searchsorted(idx, slew) - 1, 0, len(idx) - 2))
    return col[j] + (slew - idx[j]) * (col[j + 1] - col[j]) / (idx[j + 1] - idx[j])


@pytest.mark.parametrize("where", ["between", "last_interval", "past_last", "before_first"])
def test_ramp_off_the_index(header, hdr, where):
    idx = np.asarray(header.driver_waveform["index_1"], float) * 1e-9
    s = {
        "between": 0.4 * idx[2] + 0.6 * idx[3],
        "last_interval": 0.3 * idx[-2] + 0.7 * idx[-1],
        "past_last": idx[-1] + 0.8e-9,
        "before_first": 0.5 * idx[0],
    }[where]
    pts = ramp_points(hdr, float(s), VDD, True)
    vn = np.asarray(header.driver_waveform["index_2"], float)
    assert len(pts) == len(vn)
    t0 = table_t(header, s, float(vn[0]))
    for (t, v), x in zip(pts, vn):
        assert v == pytest.approx(x * VDD, abs=1e-15)
        assert t == pytest.approx(table_t(header, s, float(x)) - t0, abs=1e-18)
    # the kit's waveform is linear in the slew, so the 20 %-80 % time stays equal to the slew off the index too
    assert abs(slew_20_80(pts, True) - s) <= 1e-15


def test_ramp_fall_mirrors_rise(hdr):
    for s in (0.01e-9, 0.07e-9, 1.5e-9, 2.3e-9):
        r = ramp_points(hdr, s, VDD, True)
        f = ramp_points(hdr, s, VDD, False)
        assert [t for t, _ in r] == [t for t, _ in f]
        for (_, vr), (_, vf) in zip(r, f):
            assert vr + vf == pytest.approx(VDD, abs=1e-15)
        assert abs(slew_20_80(f, False) - s) <= 1e-15


def test_ramp_longer_for_slower_slew(hdr):
    a = ramp_points(hdr, 0.05e-9, VDD, True)[-1][0]
    b = ramp_points(hdr, 0.06e-9, VDD, True)[-1][0]
    assert b > a > 0


class BadWave:
    def __init__(self, values, time_scale=1e-9):
        self.driver_waveform = {"index_1": [0.01, 0.1], "index_2": [0.0, 0.5, 1.0], "values": values}
        self.time_scale = time_scale


def test_ramp_garbled_waveform_raises():
    with pytest.raises(UchargeError, match="values do not match"):
        ramp_points(BadWave([[0.0, 0.1], [0.0, 0.2]]), 0.05e-9, VDD, True)
    # times that do not increase with the voltage
    with pytest.raises(UchargeError, match="no increasing times"):
        ramp_points(BadWave([[0.0, 0.02, 0.01], [0.0, 0.2, 0.1]]), 0.05e-9, VDD, True)


# ------------------------------------------------------------------------------------------------------------
# deck_hash
# ------------------------------------------------------------------------------------------------------------


@pytest.mark.ngspice  # deck_hash asks `ngspice -v`
def test_deck_hash_follows_included_content(tmp_path):
    inc = tmp_path / "cell.spice"
    lib = tmp_path / "models.lib"
    inc.write_text(".subckt c a b\nR1 a b 1k\n.ends\n")
    lib.write_text(".lib tt\n.endl tt\n")
    text = f'* deck\n.lib "{lib}" tt\n.include "{inc}"\nX1 n1 0 c\n.end\n'
    h1 = deck_hash(text)
    assert h1 == deck_hash(text)
    assert len(h1) == 64
    # content of an included file, same length
    inc.write_text(".subckt c a b\nR1 a b 2k\n.ends\n")
    h2 = deck_hash(text)
    assert h2 != h1
    inc.write_text(".subckt c a b\nR1 a b 1k\n.ends\n")
    assert deck_hash(text) == h1
    # content of the .lib file
    lib.write_text(".lib tt\n* other\n.endl tt\n")
    assert deck_hash(text) != h1
    # the deck's own text
    lib.write_text(".lib tt\n.endl tt\n")
    assert deck_hash(text) == h1
    assert deck_hash(text.replace("n1", "n2")) != h1


@pytest.mark.ngspice
def test_deck_hash_missing_include_raises(tmp_path):
    missing = tmp_path / "nokit.spice"
    with pytest.raises(UchargeError, match="does not exist") as e:
        deck_hash(f'.include "{missing}"\n.end\n')
    assert str(missing) in str(e.value)
    with pytest.raises(UchargeError, match="does not exist"):
        deck_hash(f".lib {missing} tt\n.end\n")


# ------------------------------------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------------------------------------


def pwl_value(points, t):
    ts = np.array([p[0] for p in points])
    vs = np.array([p[1] for p in points])
    return float(np.interp(t, ts, vs))


def check_stimulus(cell, pwl, t_ev, ramp, tstop, target, event):
    for p in cell.inputs:
        ts = [q[0] for q in pwl[p]]
        assert ts[0] == 0.0
        assert all(b > a for a, b in zip(ts, ts[1:])), (p, ts)
        _pwl_text(pwl[p])  # the deck's own writer accepts it
        # every input is at the target state at the event
        assert pwl_value(pwl[p], t_ev) == pytest.approx(target[p] * VDD, abs=1e-12), p
        for _, v in pwl[p]:
            assert -1e-12 <= v <= VDD + 1e-12
    # a whole picosecond, written back exactly in the deck's format
    assert abs(tstop / 1e-12 - round(tstop / 1e-12)) < 1e-6
    assert float(f"{tstop:.12e}") == pytest.approx(tstop, rel=1e-15, abs=0)
    assert tstop >= t_ev + ramp
    if event is not None:
        pin, edge = event
        before = target[pin]
        after = 1 - before
        assert (edge == "rise") == (after == 1)
        pts = pwl[pin]
        k = [q[0] for q in pts].index(t_ev)  # the edge starts on t_ev exactly
        assert pts[k][1] == before * VDD
        assert pts[k + 1][0] > t_ev
        assert pts[-1][0] == pytest.approx(t_ev + ramp, abs=1e-18)
        assert pts[-1][1] == pytest.approx(after * VDD, abs=1e-12)
        # the other inputs do not move from t_ev on
        for p in cell.inputs:
            if p != pin:
                assert pwl[p][-1][0] < t_ev


@pytest.mark.parametrize("slew", [0.01e-9, 0.0531329e-9, 0.2e-9, 1.5e-9, 2.0e-9])
def test_stimulus_of_every_event(dff, hdr, slew):
    fast = dff.index["slew_ns"][0] * 1e-9
    for load in (0.0005e-12, 0.162058e-12):
        for ev in dff.events():
            loads = {"Q": load}
            pwl, t_ev, ramp, tstop = stimulus(dff, hdr, VDD, ev.values, (ev.pin, ev.edge), slew, loads, fast)
            assert ramp > 0
            check_stimulus(dff, pwl, t_ev, ramp, tstop, ev.values, (ev.pin, ev.edge))
            assert abs(ramp * 0.6 - slew) <= 1e-15  # 0-100 % of the kit's linear waveform: slew / 0.6


def test_stimulus_without_event(dff, hdr):
    fast = dff.index["slew_ns"][0] * 1e-9
    for target in dff.leakage_states():
        pwl, t_end, ramp, tstop = stimulus(dff, hdr, VDD, target, None, 0.0, {"Q": 0.0005e-12}, fast,
                                           hold_after=1e-3)
        assert ramp == 0.0
        check_stimulus(dff, pwl, t_end, ramp, tstop, target, None)
        assert tstop >= t_end + 1e-3 - 1e-15


def test_pwl_text_refuses_repeated_time():
    with pytest.raises(UchargeError, match="not increasing"):
        _pwl_text([(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.8)])
    assert _pwl_text([(0.0, 0.0), (1e-9, 1.8)]).split() == ["0.000000000e+00", "0", "1.000000000e-09", "1.8"]
