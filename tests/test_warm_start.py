# ------------------------------------------------------------------------------------------------------------
# test_warm_start.py  Warm-started constraint searches, gate ends and refine
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from ucharge import UchargeError, constraints
from ucharge import refine as refine_module
from ucharge.cell import cell_path, load_cell
from ucharge.characterize import Setup
from ucharge.constraints import (
    CORNER_TOL, DEGRADE, MAX_ROUNDS, TOL, Spec, _parallelogram, allowed, constraint_axes, constraint_tables,
    decide_entries, full_swing, ratio, sample_kinds, sample_starts, search_constraints, specs_on_axes, table_kinds,
    tolerance_ends,
)
from ucharge.gates.constraints import gate_entries
from ucharge.kit import Kit
from ucharge.liberty import constraint_groups
from ucharge.search import Probe, Search, bisect_reference, run

CORNER  = "tt_025C_1v80"
PS, NS  = 1e-12, 1e-9
AMPLE_Q = 2.0 ** -33   # ample-margin delay of Q
TAU     = 10 * PS      # separation over which the delay grows near the threshold
SHAPE   = 40 * PS      # this far below its threshold Q no longer switches
GRAIN   = 1e-21        # separations this close to a threshold count as on it


def quiet(_message):
    pass


@pytest.fixture(scope="module")
def ff():
    return load_cell("dfxtp_1")


@pytest.fixture(scope="module")
def st():
    header = Kit().header(CORNER)
    return Setup(header=header, corner=CORNER, process="tt", vdd=header.vdd, temp=header.temp,
                 netlist=Path("unused.spice"))


# ------------------------------------------------------------------------------------------------------------
# Made-up cell in place of ngspice
# ------------------------------------------------------------------------------------------------------------

def setup_curve(edge, variant, slew_rel, slew_con):
    extra = 40 * PS + 0.15 * slew_con if edge == "fall" else 0.0
    return 50 * PS + 0.12 * slew_con - 0.07 * slew_rel + 0.03 * slew_rel * slew_con / NS + extra


def hold_curve(edge, variant, slew_rel, slew_con):
    extra = -20 * PS - 0.15 * slew_con if edge == "fall" else 0.0
    return -25 * PS - 0.08 * slew_con + 0.06 * slew_rel - 0.02 * slew_rel * slew_con / NS + extra


def least_width(edge, variant, s):
    return (60 * PS if edge == "rise" else 75 * PS) + 0.3 * s + 12 * PS * variant


class MadeUpCell:
    """Verdicts of probe plans from their scheduled edges against made-up thresholds, with a transient count."""

    def __init__(self, st, setup=setup_curve, hold=hold_curve, width=least_width):
        self.st = st
        self.curves = {"setup_rising": setup, "hold_rising": hold}
        self.width = width
        self.transients = 0

    def threshold(self, kind, edge, variant, slew_rel, slew_con):
        if kind == "min_pulse_width":
            return max(self.width(edge, variant, slew_rel), full_swing(self.st, slew_rel))
        return self.curves[kind](edge, variant, slew_rel, slew_con)

    def truth(self, spec):
        return self.threshold(spec.kind, spec.edge, spec.variant, spec.slew_rel, spec.slew_con)

    def result(self, name, plan):
        kind, pin, edge = name.split("|", 1)[1].split(":")[:3]
        variant = 0
        if kind == "min_pulse_width":
            (_, _, slew_rel, t_first), (_, _, _, t_second) = plan.edges
            sep, slew_con, variant = t_second - t_first, slew_rel, plan.state["D"]  # the value the pulse stores
        else:
            (_, _, slew_con, t_data), = [e for e in plan.edges if e[0] == pin]
            (_, _, slew_rel, t_clock), = [e for e in plan.edges if e[0] != pin]
            sep = t_clock - t_data if kind == "setup_rising" else t_data - t_clock
        excess = sep - self.threshold(kind, edge, variant, slew_rel, slew_con)
        excess = max(excess, 0.0) if excess > -GRAIN else excess
        switching = [o for o, e in plan.expect.items() if e != "hold"]
        if excess < -SHAPE:
            return {"name": name, "shape_ok": False, "delays": {o: None for o in switching}}
        delay = AMPLE_Q * (1 + DEGRADE * math.exp(-excess / TAU))
        if excess >= 0:  # on the threshold the degradation limit must not round to a fail
            delay = min(delay, AMPLE_Q * (1 + DEGRADE) * (1 - 1e-12))
        return {"name": name, "shape_ok": True, "delays": {o: delay for o in switching}}


@pytest.fixture
def made_up(monkeypatch, st):
    def install(**curves):
        cell = MadeUpCell(st, **curves)

        def run_plans(prober, named):
            if not named:
                return {}
            prober.transients += len(named)
            prober.rounds += 1
            cell.transients += len(named)
            return {name: cell.result(name, plan) for name, plan in named}

        monkeypatch.setattr(constraints.Prober, "run", run_plans)
        return cell
    return install


def searched(ff, st, specs, starts=None, corners=()):
    return search_constraints(ff, st, None, "unused", 1, specs, starts, list(corners), log=quiet)


def check_values(cell, specs, sr):
    for s in specs:
        r = sr["results"][s.key]
        assert "value" in r, (s.key, r)
        assert cell.truth(s) - GRAIN <= r["value"] <= cell.truth(s) + TOL, s.key


# ------------------------------------------------------------------------------------------------------------
# Widening a bracket that does not hold
# ------------------------------------------------------------------------------------------------------------

T_PASS = 137.3 * PS


@pytest.mark.parametrize("side,lo,hi,needed", [
    ("hi", 200 * PS, 210 * PS, 3),   # both ends pass
    ("hi", 100 * PS, 110 * PS, 2),   # both ends fail
    ("lo", 100 * PS, 110 * PS, 2),   # both ends pass
    ("lo", 200 * PS, 210 * PS, 3),   # both ends fail
])
def test_search_widens_up_to_max_widen(side, lo, hi, needed):
    def passes(s):
        return s >= T_PASS if side == "hi" else s <= T_PASS

    want = bisect_reference(passes, -0.7 * NS, 1.3 * NS, side, TOL)
    for max_widen in (needed, needed - 1):
        srch = Search("setup_rising:D:rise:1:2:0", lo, hi, side, TOL, MAX_ROUNDS, max_widen)
        run([srch], lambda batch: [Probe(passes(s), None) for _, s in batch])
        if max_widen == needed:
            assert srch.done and srch.widened == needed
            assert abs(srch.value - want) <= TOL and passes(srch.value)
            assert srch.probes == 2 + srch.widened + srch.rounds
        else:
            assert srch.failed is not None and srch.value is None
            assert "bracket" in srch.failed and f"max_widen={max_widen}" in srch.failed


@pytest.mark.parametrize("lo, ok", [(100 * PS, True), (100 * PS - TOL, False)])
def test_search_lo_at_least_and_just_below(lo, ok):
    if ok:
        assert Search("min_pulse_width:CLK:rise:0:0:1", lo, lo + 10 * PS, "hi", TOL, MAX_ROUNDS, 8, TOL, 100 * PS,
                      least=100 * PS).pending() == [lo, lo + 10 * PS]
    else:
        with pytest.raises(UchargeError, match="lo >= least"):
            Search("min_pulse_width:CLK:rise:0:0:1", lo, lo + 10 * PS, "hi", TOL, MAX_ROUNDS, 8, TOL, 100 * PS,
                   least=100 * PS)


@pytest.mark.parametrize("least", [None, 100 * PS])
def test_search_widens_down_to_least_and_no_lower(least):
    # A pulse width passes from 103.3 ps; a start at 200 ps widens downwards.
    fed = []

    def verdicts(batch):
        fed.extend(s for _, s in batch)
        return [Probe(s >= 103.3 * PS, None) for _, s in batch]

    srch = Search("min_pulse_width:CLK:rise:0:0:1", 190 * PS, 210 * PS, "hi", TOL, MAX_ROUNDS, 8, TOL, 100 * PS,
                  least=least)
    run([srch], verdicts)
    assert srch.done and abs(srch.value - 103.5 * PS) < 1e-6 * PS
    if least is None:
        assert min(fed) < 100 * PS    # probes below the floor, as in the release build of commit ae15a88
    else:
        assert min(fed) == 100 * PS


def test_search_at_least_with_both_ends_passing_fails_without_going_lower():
    fed = []

    def verdicts(batch):
        fed.extend(s for _, s in batch)
        return [Probe(True, None) for _ in batch]

    srch = Search("min_pulse_width:CLK:rise:0:0:1", 110 * PS, 120 * PS, "hi", TOL, MAX_ROUNDS, 8, TOL, 100 * PS,
                  least=100 * PS)
    run([srch], verdicts)
    assert srch.failed is not None and "both ends pass" in srch.failed and min(fed) == 100 * PS


def test_pulse_width_start_of_the_greater_variant_finds_the_lesser_above_the_floor(ff, st, made_up):
    # A table keeps the greater of the two stored values, so the sample start of the lesser lies far above it.
    def width(edge, variant, slew):
        return full_swing(st, slew) + (3 * PS if variant == 0 else 400 * PS)

    cell = made_up(width=width)
    seps, result = [], cell.result

    def recorded(name, plan):
        if name.split("|", 1)[1].startswith("min_pulse_width"):
            (_, _, _, t_first), (_, _, _, t_second) = plan.edges
            seps.append((plan.edges[0][2], t_second - t_first))
        return result(name, plan)

    cell.result = recorded
    specs = [s for s in specs_on_axes(ff, constraint_axes(ff), ["min_pulse_width"]) if s.i == 2]
    assert sorted({s.variant for s in specs}) == [0, 1]
    starts = {s.key: cell.threshold(s.kind, s.edge, 1, s.slew_rel, s.slew_con) for s in specs}
    sr = searched(ff, st, specs, starts)
    check_values(cell, specs, sr)
    assert all(sr["results"][s.key]["widened"] >= 1 for s in specs if s.variant == 0)
    assert all(sep >= full_swing(st, slew) - 1e-18 for slew, sep in seps)


@pytest.mark.parametrize("side", ["hi", "lo"])
@pytest.mark.parametrize("min_widen, first", [(0.0, 1.0 * PS), (10 * PS, 10 * PS), (0.9 * PS, 1.0 * PS)])
def test_first_widening_moves_at_least_min_widen(side, min_widen, first):
    # bracket [100, 100.5] ps, both ends on the same side of the threshold
    srch = Search("setup_rising:D:rise:1:2:0", 100 * PS, 100.5 * PS, side, TOL, MAX_ROUNDS, 8, TOL,
                  min_widen=min_widen)
    srch.feed(100 * PS, Probe(True, None))
    srch.feed(100.5 * PS, Probe(True, None))
    both_pass_moves = "lo" if side == "hi" else "hi"
    kept = 100 * PS if both_pass_moves == "lo" else 100.5 * PS
    (new,) = srch.pending()
    assert abs(abs(new - kept) - first) < 1e-6 * PS


def test_negative_min_widen_fails():
    with pytest.raises(UchargeError, match="min_widen >= 0"):
        Search("setup_rising:D:rise:1:2:0", 100 * PS, 101 * PS, "hi", TOL, MAX_ROUNDS, 8, TOL, min_widen=-1e-15)


@pytest.mark.parametrize("offset, probes", [(0.0, 2), (0.2 * PS, 3), (-0.2 * PS, 3)])
def test_sample_start_at_the_value_confirms_it_in_two_probes(ff, st, made_up, offset, probes):
    # A sample printed with rounding lies off the grid by a fraction of a step and costs one probe more.
    cell = made_up()
    s = one_setup(ff)
    truth = cell.truth(s)
    on_grid = math.ceil(truth / TOL - 1e-9) * TOL
    sr = searched(ff, st, [s], {s.key: on_grid + offset})
    r = sr["results"][s.key]
    assert r["value"] == pytest.approx(on_grid, abs=1e-18) and r["start"] == "sample"
    assert r["widened"] == 0 and r["probes"] == probes


@pytest.mark.parametrize("off", [3 * PS, -3 * PS])
def test_sample_start_off_by_more_than_a_step_widens_by_the_allowed_error(ff, st, made_up, off):
    cell = made_up()
    s = one_setup(ff)
    truth = cell.truth(s)
    sr = searched(ff, st, [s], {s.key: truth + off})
    check_values(cell, [s], sr)
    assert sr["results"][s.key]["widened"] == 1


# ------------------------------------------------------------------------------------------------------------
# search_constraints on dfxtp_1 from close starts and from none
# ------------------------------------------------------------------------------------------------------------

def test_close_starts_find_every_entry_in_few_transients(ff, st, made_up):
    cell = made_up()
    specs = specs_on_axes(ff, constraint_axes(ff))
    offsets = [0.9 * PS, -0.7 * PS, 0.3 * PS, -1.0 * PS]
    starts = {s.key: cell.truth(s) + offsets[k % 4] for k, s in enumerate(specs)}
    sr = searched(ff, st, specs, starts)
    check_values(cell, specs, sr)
    assert {r["start"] for r in sr["results"].values()} == {"sample", "floor"}
    assert sr["transients"] == cell.transients
    mean = cell.transients / len(specs)
    assert mean <= 8, f"{mean:.2f} transients per entry from close starts"


def test_no_starts_full_brackets_and_parallelograms(ff, st, made_up):
    cell = made_up()
    specs = specs_on_axes(ff, constraint_axes(ff))
    sr = searched(ff, st, specs)
    check_values(cell, specs, sr)
    assert {r["start"] for r in sr["results"].values()} == {"full", "parallelogram", "floor"}
    mean = cell.transients / len(specs)
    assert mean <= 3 + MAX_ROUNDS, f"{mean:.2f} transients per entry with no starts"


# ------------------------------------------------------------------------------------------------------------
# Far starts and a cell that never passes within the widenings
# ------------------------------------------------------------------------------------------------------------

def one_setup(ff, i=3, j=2, edge="fall"):
    axes = constraint_axes(ff)
    (s,) = [s for s in specs_on_axes(ff, axes, ["setup_rising"]) if s.i == i and s.j == j and s.edge == edge]
    return s


@pytest.mark.parametrize("off", [300 * PS, -300 * PS])
def test_far_start_widens_and_finds(ff, st, made_up, off):
    cell = made_up()
    s = one_setup(ff)
    sr = searched(ff, st, [s], {s.key: cell.truth(s) + off})
    check_values(cell, [s], sr)
    assert sr["results"][s.key]["widened"] >= 2


def test_cell_that_never_passes_fails_naming_the_entry(ff, st, made_up):
    made_up(setup=lambda edge, variant, slew_rel, slew_con: 3 * NS)  # passes at the ample 5 ns only
    s_start, s_full = one_setup(ff, 1, 1), one_setup(ff, 0, 0)
    sr = searched(ff, st, [s_start, s_full], {s_start.key: 50 * PS})
    for s in (s_start, s_full):
        assert "value" not in sr["results"][s.key] and "error" in sr["results"][s.key]
    assert "max_widen=9" in sr["results"][s_start.key]["error"]  # the sample's one-step bracket and 8 widenings
    assert "both ends fail" in sr["results"][s_full.key]["error"]
    for s in (s_start, s_full):
        with pytest.raises(UchargeError, match=re.escape(s.key)):
            constraint_tables(ff, [s], sr["results"])


# ------------------------------------------------------------------------------------------------------------
# _parallelogram
# ------------------------------------------------------------------------------------------------------------

def grid_value(i, j):
    return (10 * i + 3 * j + i * j * j) * PS


def found_at(spec, points):
    return {dataclasses.replace(spec, i=i, j=j).key: grid_value(i, j) for i, j in points}


SPEC_33 = Spec("setup_rising", "D", "CLK", "rise", 3, 3)


@pytest.mark.parametrize("points,want,other", [
    # the larger (i'=2, j'=0) is met first in the loop, the smaller (1, 2) later
    ([(3, 0), (2, 3), (2, 0), (3, 2), (1, 3), (1, 2)], ((3, 2), (1, 3), (1, 2)), ((3, 0), (2, 3), (2, 0))),
    # the smaller (2, 1) is met first, the larger (1, 0) later
    ([(3, 1), (2, 3), (2, 1), (3, 0), (1, 3), (1, 0)], ((3, 1), (2, 3), (2, 1)), ((3, 0), (1, 3), (1, 0))),
])
def test_parallelogram_takes_the_smallest(points, want, other):
    def rule(c):
        return grid_value(*c[0]) + grid_value(*c[1]) - grid_value(*c[2])

    assert rule(want) != rule(other)
    assert _parallelogram(SPEC_33, found_at(SPEC_33, points)) == pytest.approx(rule(want), abs=1e-18)


@pytest.mark.parametrize("spec,points", [
    (SPEC_33, []),
    (SPEC_33, [(3, 2), (2, 3)]),                  # the far corner unknown
    (dataclasses.replace(SPEC_33, i=0), [(0, 2), (0, 1)]),
])
def test_parallelogram_none_without_three_corners(spec, points):
    assert _parallelogram(spec, found_at(spec, points)) is None


# ------------------------------------------------------------------------------------------------------------
# tolerance_ends
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("v,ends", [
    (120 * PS, (120 * PS / 1.05, 120 * PS / 0.95)),   # 5 % side
    (1 * PS, (-1 * PS, 3 * PS)),                      # 2 ps floor
    (-90 * PS, (-90 * PS / 0.95, -90 * PS / 1.05)),   # negative value
])
def test_tolerance_ends(v, ends):
    lo, hi = tolerance_ends(v)
    assert lo < v < hi
    assert (lo, hi) == pytest.approx(ends, abs=1e-21)
    for e in (lo, hi):
        assert ratio(v, e) == pytest.approx(1.0, abs=1e-9)
    assert ratio(v, lo - 1e-15) > 1.0 and ratio(v, hi + 1e-15) > 1.0
    assert ratio(v, lo + 1e-15) < 1.0 and ratio(v, hi - 1e-15) < 1.0


# ------------------------------------------------------------------------------------------------------------
# decide_entries
# ------------------------------------------------------------------------------------------------------------

def gate(ff, st, entries):
    return decide_entries(ff, st, None, "unused", 1, entries, log=quiet)


OFF_GRID = Spec("setup_rising", "D", "CLK", "fall", 0, 0, 0, slew_rel=123 * PS, slew_con=321 * PS)


def test_gate_value_within_the_bound_passes(ff, st, made_up):
    cell = made_up()
    truth = cell.truth(OFF_GRID)
    v = truth + 0.5 * allowed(truth)
    out = gate(ff, st, [("p", [OFF_GRID], v)])
    r = out["results"]["p"]
    lo, hi = tolerance_ends(v)
    assert r["passed"] and truth <= r["estimate_s"] <= truth + (hi - lo) / 8
    assert out["transients"] == 1 + 2 + 3  # ample, both ends, three halvings


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_gate_value_ten_percent_off_is_a_miss(ff, st, made_up, factor):
    cell = made_up()
    truth = cell.truth(OFF_GRID)
    assert truth > 40 * PS
    r = gate(ff, st, [("m", [OFF_GRID], factor * truth)])["results"]["m"]
    assert not r["passed"] and truth <= r["direct_s"] <= truth + TOL
    assert r["ratio"] > 1.0 and r["ratio"] == ratio(factor * truth, r["direct_s"])


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_two_variants_take_the_worse(ff, st, made_up, reverse):
    cell = made_up()
    pair = [Spec("min_pulse_width", "CLK", "CLK", "rise", 0, 0, v, slew_rel=20 * PS, slew_con=20 * PS) for v in (0, 1)]
    better, worse = (cell.truth(s) for s in pair)
    assert worse - better > 2 * allowed(worse)
    pair = pair[::-1] if reverse else pair
    out = gate(ff, st, [("near_worse", pair, worse + 0.3 * allowed(worse)), ("near_better", pair, better)])
    near_worse, near_better = out["results"]["near_worse"], out["results"]["near_better"]
    assert near_worse["passed"] and worse <= near_worse["estimate_s"] <= worse + allowed(worse)
    assert not near_better["passed"] and worse <= near_better["direct_s"] <= worse + TOL


# ------------------------------------------------------------------------------------------------------------
# min_pulse_width corner
# ------------------------------------------------------------------------------------------------------------

def pulse_specs(ff):
    return specs_on_axes(ff, constraint_axes(ff), ["min_pulse_width"])


def table_of(tables, edge):
    (t,) = [t for t in tables if t["kind"] == "min_pulse_width" and t["edge"] == edge]
    return t


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_corner_found_and_inserted(ff, st, made_up, edge):
    cell = made_up()
    specs = pulse_specs(ff)
    sr = searched(ff, st, specs, corners=[("CLK", edge)])
    c = sr["corners"][("CLK", edge)]
    # the floor and the wider variant's least width are both straight lines in the slew
    w0, slope = cell.width(edge, 1, 0.0), (cell.width(edge, 1, NS) - cell.width(edge, 1, 0.0)) / NS
    assert abs(math.log(c["slew_s"] * (full_swing(st, NS) / NS - slope) / w0)) <= CORNER_TOL
    axis = constraint_axes(ff)["min_pulse_width"][0]
    tables = constraint_tables(ff, specs, sr["results"], corners=sr["corners"])
    t, other = table_of(tables, edge), table_of(tables, "fall" if edge == "rise" else "rise")
    assert t["index_1_s"] == sorted(axis + [c["slew_s"]]) and t["corner_s"] == c["slew_s"]
    assert t["values_s"][t["index_1_s"].index(c["slew_s"])] == full_swing(st, c["slew_s"])
    assert other["index_1_s"] == axis and "corner_s" not in other


@pytest.mark.parametrize("factor,inserted", [(1.009, False), (1 / 1.009, False), (1.0101, True), (1 / 1.0101, True)])
def test_corner_within_one_percent_not_inserted(ff, factor, inserted):
    specs = pulse_specs(ff)
    results = {s.key: {"value": (100 + s.i) * PS} for s in specs}
    axis = constraint_axes(ff)["min_pulse_width"][0]
    corner = {"slew_s": axis[2] * factor, "value_s": 7 * PS}
    t = table_of(constraint_tables(ff, specs, results, corners={("CLK", "rise"): corner}), "rise")
    assert len(t["index_1_s"]) == len(axis) + inserted
    assert (corner["slew_s"] in t["index_1_s"]) == inserted and (7 * PS in t["values_s"]) == inserted


@pytest.mark.parametrize("width", [
    lambda edge, variant, s: 1 * PS + 0.3 * s,    # the floor everywhere
    lambda edge, variant, s: 60 * PS + 2.0 * s,   # the least width everywhere
])
def test_no_corner_in_range(ff, st, made_up, width):
    cell = made_up(width=width)
    specs = pulse_specs(ff)
    sr = searched(ff, st, specs, corners=[("CLK", "rise")])
    assert sr["corners"] == {("CLK", "rise"): None}
    check_values(cell, specs, sr)
    t = table_of(constraint_tables(ff, specs, sr["results"], corners=sr["corners"]), "rise")
    assert t["index_1_s"] == constraint_axes(ff)["min_pulse_width"][0] and "corner_s" not in t


# ------------------------------------------------------------------------------------------------------------
# refine
# ------------------------------------------------------------------------------------------------------------

KIT_AXIS = [0.01 * NS, 0.5 * NS, 1.5 * NS]
KINK = 200 * PS


def kinked_setup(edge, variant, slew_rel, slew_con):
    return 50 * PS - 0.07 * slew_rel + 0.3 * max(0.0, slew_con - KINK) + (40 * PS if edge == "fall" else 0.0)


@pytest.fixture
def refine_made_up(monkeypatch, made_up, st):
    import ucharge.characterize
    import ucharge.project

    monkeypatch.setattr(ucharge.project, "setup_for", lambda kit, netlist, corner, cell: st)
    monkeypatch.setattr(ucharge.characterize, "subckt_ports", lambda netlist, name: None)
    made_up(setup=kinked_setup)

    def go(max_values=refine_module.MAX_VALUES):
        return refine_module.refine("sky130_fd_sc_hd__dfxtp_1", ["plain"], 1, CORNER, max_values=max_values,
                                    log=quiet)
    return go


def test_one_round_misses_grow_the_interval_of_a_kink(ff, st, made_up):
    made_up(setup=kinked_setup)
    axes = refine_module.kit_axes(str(Kit().liberty_path(CORNER)), ff, table_kinds(ff))
    assert sorted(axes) == ["hold_rising", "min_pulse_width", "setup_rising"]
    for kind, (rel, con) in axes.items():
        assert rel == pytest.approx(KIT_AXIS) and (con is None) == (kind == "min_pulse_width")
    _, corners, gate_out, entries, _ = refine_module.one_round(ff, st, None, "unused", 1, axes, {}, None, None, quiet)
    assert all(corners[("CLK", edge)] is not None for edge in ("rise", "fall"))
    misses = [(specs[0].kind, specs[0].slew_rel, specs[0].slew_con) for label, specs, _ in entries
              if not gate_out["results"][label]["passed"]]
    assert misses and {m[0] for m in misses} == {"setup_rising"}
    grown = refine_module.misses_to_axes(axes, misses)
    assert grown["setup_rising"][1] == sorted(KIT_AXIS + [math.sqrt(KIT_AXIS[0] * KIT_AXIS[1])])
    assert KIT_AXIS[0] < KINK < KIT_AXIS[1]
    assert grown["hold_rising"] == axes["hold_rising"] and grown["min_pulse_width"] == axes["min_pulse_width"]


def test_tables_on_indices_of_unequal_length(ff):
    longer = [0.01 * NS, 0.07 * NS, 0.5 * NS, 1.5 * NS]
    axes = {"setup_rising": (longer, longer), "hold_rising": (KIT_AXIS, KIT_AXIS), "min_pulse_width": (KIT_AXIS, None)}
    specs = specs_on_axes(ff, axes)
    tables = constraint_tables(ff, specs, {s.key: {"value": 100 * PS} for s in specs})
    assert {t["kind"]: len(t["values_s"]) for t in tables} == {"setup_rising": 4, "hold_rising": 3,
                                                                 "min_pulse_width": 3}


@pytest.mark.parametrize("max_values,stops", [
    (4, True), (5, False)])
def test_refine_grows_the_kink_interval_up_to_max_values(refine_made_up, max_values, stops):
    out = refine_made_up(max_values)  # round 1 grows the setup_rising related index to 5 values
    assert out["history"][0]["plain"]["misses"] > 0
    if stops:
        assert not out["passed"] and len(out["history"]) == 1
        assert out["reason"] == f"setup_rising would need more than {max_values} values an axis"
        return
    con = out["history"][1]["axes"]["setup_rising"][1]
    assert con == pytest.approx([0.01, math.sqrt(0.01 * 0.5), 0.5, 1.5], rel=1e-9)
    for row in out["history"]:
        for kind in ("hold_rising", "min_pulse_width"):
            assert row["axes"][kind][0] == pytest.approx([x / NS for x in KIT_AXIS], rel=1e-9)


def test_misses_insert_on_their_axes():
    axes = {"setup_rising": (KIT_AXIS, KIT_AXIS), "min_pulse_width": (KIT_AXIS, None)}
    mid_low, mid_high = math.sqrt(KIT_AXIS[0] * KIT_AXIS[1]), math.sqrt(KIT_AXIS[1] * KIT_AXIS[2])
    grown = refine_module.misses_to_axes(axes, [("setup_rising", KIT_AXIS[1], 70 * PS)])  # on a related value
    assert grown["setup_rising"] == (KIT_AXIS, sorted(KIT_AXIS + [mid_low]))
    assert grown["min_pulse_width"] == (KIT_AXIS, None)
    misses = [("setup_rising", 800 * PS, KIT_AXIS[2]), ("min_pulse_width", 70 * PS, None)]
    grown = refine_module.misses_to_axes(axes, misses)  # on a constrained value
    assert grown["setup_rising"] == (sorted(KIT_AXIS + [mid_high]), KIT_AXIS)
    assert grown["min_pulse_width"] == (sorted(KIT_AXIS + [mid_low]), None)
    grown = refine_module.misses_to_axes(axes, [("setup_rising", 800 * PS, 70 * PS)])  # inside on both axes
    assert grown["setup_rising"] == (sorted(KIT_AXIS + [mid_high]), sorted(KIT_AXIS + [mid_low]))
    assert refine_module.insert_midpoints(KIT_AXIS, [KIT_AXIS[1] * (1 + 2e-9)]) == sorted(KIT_AXIS + [mid_high])
    assert refine_module.insert_midpoints(KIT_AXIS, [KIT_AXIS[1] * (1 + 0.5e-9)]) == KIT_AXIS


def test_description_block_round_trip(ff, tmp_path):
    path = tmp_path / "dfxtp_1.toml"
    shutil.copy(cell_path("dfxtp_1"), path)
    head = path.read_text().split(refine_module.MARKER)[0]
    grid = [0.01 * NS, 0.0707107 * NS, 0.5 * NS, 1.5 * NS]
    axes = {"setup_rising": (grid, grid[1:]), "hold_rising": (grid[:3], grid), "min_pulse_width": (grid, None)}
    refine_module.write_description(path, refine_module.description_block(ff, axes, ["hold_rising"],
                                                                          {k: "a test" for k in axes}))
    assert path.read_text().startswith(head + refine_module.MARKER)
    cell = load_cell(path)
    assert sample_kinds(cell) == ["hold_rising"] == refine_module.sample_of(path)
    got = constraint_axes(cell)
    for kind, (rel, con) in axes.items():
        assert got[kind][0] == pytest.approx(rel, rel=1e-6)
        assert got[kind][1] is None if con is None else got[kind][1] == pytest.approx(con, rel=1e-6)
    path.write_text(head)
    with pytest.raises(UchargeError, match="no line"):
        refine_module.write_description(path, "[constraints]\n")


# ------------------------------------------------------------------------------------------------------------
# sample_starts
# ------------------------------------------------------------------------------------------------------------

def written_sample(tmp_path, ff, st, garble=None) -> tuple[Path, list, list]:
    cell, header = MadeUpCell(st), st.header
    specs = specs_on_axes(ff, constraint_axes(ff))
    results = {s.key: {"value": cell.truth(s)} for s in specs}
    corner = {("CLK", "rise"): {"slew_s": 52 * PS, "value_s": full_swing(st, 52 * PS)}}
    tables = constraint_tables(ff, specs, results, corners=corner)
    groups = {p: constraint_groups({"constraints": {"tables": tables}}, p, header.scale("time"), header)
              for p in ("CLK", "D")}
    pins = "".join(f'    pin ("{p}") {{\n      direction : "input";\n' + "\n".join(groups[p]) + "\n    }\n"
                   for p in ("CLK", "D"))
    text = (f'library ("warm_start_case") {{\n{header.text.rstrip()}\n  cell ("{ff.name}") {{\n    area : 20.0;\n'
            f'    ff ("IQ", "IQ_N") {{\n      clocked_on : "CLK";\n      next_state : "D";\n    }}\n{pins}'
            f'    pin ("Q") {{\n      direction : "output";\n      function : "IQ";\n    }}\n  }}\n}}\n')
    path = tmp_path / "sample.lib"
    path.write_text(text if garble is None else garble(text))
    return path, specs, tables


def test_sample_starts_on_the_index_only(ff, st, tmp_path):
    path, specs, tables = written_sample(tmp_path, ff, st)
    off = [dataclasses.replace(s, slew_rel=s.slew_rel * 1.2) for s in specs[:3]]
    off += [dataclasses.replace(s, slew_con=s.slew_con * 0.8) for s in specs if s.kind == "setup_rising"][:3]
    at_corner = dataclasses.replace(pulse_specs(ff)[0], i=9, slew_rel=52 * PS, slew_con=52 * PS)
    starts = sample_starts(path, ff, specs + off + [at_corner])
    assert sorted(starts) == sorted({s.key for s in specs} | {at_corner.key})
    assert starts[at_corner.key] == pytest.approx(full_swing(st, 52 * PS), abs=1e-18)
    by_table = {(t["kind"], t["pin"], t["edge"]): t for t in tables}
    for s in specs:
        t = by_table[(s.kind, s.pin, s.edge)]
        row = t["values_s"][t["index_1_s"].index(s.slew_rel)]  # the pulse table holds the corner
        want = row if s.kind == "min_pulse_width" else row[s.j]
        assert starts[s.key] == pytest.approx(want, abs=1e-18), s.key
    assert sample_starts(tmp_path / "absent.lib", ff, pulse_specs(ff)) == {}


@pytest.mark.parametrize("garble", [
    pytest.param(lambda text: text.replace("values(\"", "values(\"abc, ", 1), id="word"),
    pytest.param(lambda text: re.sub(r'values\("[^,"]*, ', 'values("', text, count=1), id="short 1-D"),
    pytest.param(lambda text: re.sub(r'values\("([^"]*)", \\', r'values("\1, 0.1", \\', text, count=1),
                 id="ragged 2-D"),
    pytest.param(lambda text: re.sub(r'", \\\n\s*"[^"]*"\);', '");', text, count=1), id="2-D row missing"),
])
def test_sample_starts_garbled_table_raises(ff, st, tmp_path, garble):
    path, specs, _ = written_sample(tmp_path, ff, st, garble)
    with pytest.raises(UchargeError):
        sample_starts(path, ff, specs)


# ------------------------------------------------------------------------------------------------------------
# Interpolation in the gate
# ------------------------------------------------------------------------------------------------------------

IDX_1 = [0.01, 0.2, 0.9, 1.5]
IDX_2 = [0.02, 0.4, 1.1, 1.3]
VALS  = [[0.051, 0.164, 0.243, 0.262],
         [-0.018, 0.083, 0.147, 0.171],
         [-0.045, 0.050, 0.110, 0.139],
         [-0.061, 0.027, 0.093, 0.097]]
MPW   = [0.17, 0.41, 0.83, 2.5]


def bilinear(xs, ys, values, x, y):
    i = min(max(k for k in range(len(xs)) if xs[k] <= x), len(xs) - 2)
    j = min(max(k for k in range(len(ys)) if ys[k] <= y), len(ys) - 2)
    tx, ty = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * values[i][j] + tx * (1 - ty) * values[i + 1][j]
            + (1 - tx) * ty * values[i][j + 1] + tx * ty * values[i + 1][j + 1])


def test_gate_entries_interpolate_bilinear(ff):
    two_d = {"index_1": IDX_1, "index_2": IDX_2, "values": VALS}
    one_d = {"index_1": IDX_1, "index_2": None, "values": MPW}
    lib = {"time_scale_s": NS, "tables": {
        ("setup_rising", "D", "CLK", "rise"): two_d, ("setup_rising", "D", "CLK", "fall"): two_d,
        ("min_pulse_width", "CLK", "CLK", "rise"): one_d, ("min_pulse_width", "CLK", "CLK", "fall"): one_d}}
    entries = gate_entries(ff, lib, ["setup_rising", "min_pulse_width"])
    off_both = last = 0
    for _, specs, v in entries:
        x, y = specs[0].slew_rel / NS, specs[0].slew_con / NS
        if specs[0].kind == "min_pulse_width":
            want = bilinear(IDX_1, [0.0, 1.0], [[m, m] for m in MPW], x, 0.5)
        else:
            want = bilinear(IDX_1, IDX_2, VALS, x, y)
            off_both += all(abs(x - a) > 1e-9 for a in IDX_1) and all(abs(y - b) > 1e-9 for b in IDX_2)
        last += x > IDX_1[-2] and (specs[0].kind == "min_pulse_width" or y > IDX_2[-2])
        assert v == pytest.approx(want * NS, rel=1e-12, abs=1e-21)
    assert off_both >= 2 and last >= 3
