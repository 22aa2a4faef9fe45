# ------------------------------------------------------------------------------------------------------------
# test_second_run.py  Short first runs and the second run of unsettled events
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import replace

import pytest

from ucharge.characterize import load_cell, plan_event, subckt_ports
from ucharge.deck import SETTLE_AFTER, SETTLE_FIRST, SETTLED_TAIL, event_stop
from ucharge.jobs import deck_job
from ucharge.kit import Kit
from ucharge.ngspice import run_job, second_run
from ucharge.project import setup_for

NS   = 1e-9
CELL = "sky130_fd_sc_hd__dfxtp_1"


def point(name: str, tstop: float = 10 * NS, tstop_long: float | None = 14 * NS, kind: str = "event",
          ref: str | None = "r0") -> dict:
    return {"name": name, "kind": kind, "tstop": tstop, "tstop_long": tstop_long, "ref": ref}


# ------------------------------------------------------------------------------------------------------------
# Which events run again
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("tail, again", [(SETTLED_TAIL * 0.999, True), (SETTLED_TAIL * 1.001, False)])
def test_settled_tail_just_short_of_and_just_past_its_limit(tail, again):
    pts = [point("r0", kind="reference", ref=None), point("p0")]
    res = [{"reference": True}, {"t_settle": 10 * NS - tail}]
    assert second_run(pts, res) == (frozenset({"p0", "r0"}) if again else frozenset())


def test_failed_event_runs_again_with_its_reference_and_others_do_not():
    pts = [point("r0", kind="reference", ref=None), point("r1", kind="reference", ref=None),
           point("p0"), point("p1", ref="r1")]
    res = [{"reference": True}, {"reference": True}, {"t_settle": 5 * NS},
           {"error": "supply current not settled"}]
    assert second_run(pts, res) == frozenset({"p1", "r1"})


def test_points_without_a_longer_stop_never_run_again():
    pts = [point("l0", kind="leakage", ref=None), point("p0", tstop_long=None), point("p1", tstop_long=10 * NS)]
    res = [{"error": "leakage not settled"}, {"error": "x"}, {"error": "x"}]
    assert second_run(pts, res) == frozenset()


def test_first_stop_is_shorter_by_the_two_settling_times():
    first = event_stop(2 * NS, 0.1 * NS, 5e-15, SETTLE_FIRST)
    long = event_stop(2 * NS, 0.1 * NS, 5e-15, SETTLE_AFTER)
    assert long - first == pytest.approx(SETTLE_AFTER - SETTLE_FIRST, abs=1.01e-12)


# ------------------------------------------------------------------------------------------------------------
# Against one long run (ngspice, dfxtp_1 plain)
# ------------------------------------------------------------------------------------------------------------

def dfxtp_job(root, cut_first: bool, long_only: bool):
    """CLK->Q rise of dfxtp_1 at the fastest slew and three loads. With `cut_first` the heaviest load's first run
    stops 0.3 ns after its ramp, so that it must run again; with `long_only` every point runs once to its long stop."""
    st = setup_for(Kit(), "plain", "tt_025C_1v80", CELL)
    ports = subckt_ports(st.netlist, load_cell(CELL).name)
    cell = load_cell(CELL, kit_ports=ports)
    ev = next(e for e in cell.output_arcs()[("Q", "CLK", "rise")] if e.values.get("D") == 1)
    slew = cell.index["slew_ns"][0] * NS
    pts = []
    loads = cell.index["load_pf"]
    for j, c in enumerate((loads[0], loads[1], loads[-1])):
        p = plan_event(cell, st, ev, slew, {"Q": c * 1e-12}, f"p0_{j}", {"i": 0, "j": j})
        if cut_first and j == 2:
            p = replace(p, tstop=event_stop(p.t_ev, p.ramp, 0.0, 0.3 * NS))
        if long_only:
            p = replace(p, tstop=p.tstop_long, tstop_long=None)
        pts.append(p)
    return deck_job("arc.sp", f"dfxtp_1 second run test {cut_first} {long_only}", cell, ports, st, pts, str(root))


def test_two_runs_measure_as_one_long_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    two = run_job(dfxtp_job(tmp_path / "runs", cut_first=True, long_only=False))
    one = run_job(dfxtp_job(tmp_path / "runs", cut_first=False, long_only=True))
    assert not any("error" in r for r in two["results"] + one["results"])

    # Each load has its reference run. The light loads ran once, the heaviest and its reference again, and the
    # measures and pulses (C_out fitted over all three loads) match the long run exactly.
    assert two["transients"] == 6 + 2 and one["transients"] == 6
    rec = json.loads((tmp_path / "runs" / two["hash"][:24] / "results.json").read_text())
    assert (rec["points"], rec["second_run"]) == (6, 2)
    second = (tmp_path / "runs" / two["hash"][:24] / "second" / "deck.sp").read_text()
    assert "p0_2.raw" in second and "p0_0.raw" not in second and "p0_1.raw" not in second
    assert all(r.get("pulses") for r in two["results"] if r["name"].startswith("p"))
    assert json.dumps(two["results"], sort_keys=True) == json.dumps(one["results"], sort_keys=True)
