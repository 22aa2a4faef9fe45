# ------------------------------------------------------------------------------------------------------------
# jobs.py  Deck jobs: points, their reference runs, rendered decks
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import replace

from . import UchargeError
from .cell import Cell
from .deck import Point, analyses, deck_text, stimulus
from .ngspice import Job


class HeaderTime:
    """Adapter giving deck.ramp_points the header's driver waveform with its time scale."""

    def __init__(self, header, scale):
        self.driver_waveform = header.driver_waveform
        self.time_scale = scale


def add_refs(cell: Cell, st, points: list[Point]) -> list[Point]:
    """Reference runs, one per state, loads and event time, placed before the event points that name them."""
    hdr = HeaderTime(st.header, st.time_scale)
    fast = cell.index["slew_ns"][0] * 1e-9
    groups: dict = {}
    for p in points:
        key = (tuple(sorted(p.state.items())), tuple(sorted(p.loads.items())), p.t_ev)
        groups.setdefault(key, []).append(p)
    refs = []
    for k, (key, pts) in enumerate(groups.items()):
        tstop = max(p.tstop for p in pts)
        p0 = pts[0]
        pwl, t_end, _, tst = stimulus(cell, hdr, st.vdd, p0.tags.get("full_state", p0.state), None, 0.0, p0.loads, fast,
                                      hold_after=tstop - p0.t_ev)
        if abs(t_end - p0.t_ev) > 1e-15 or tst < tstop:
            raise UchargeError(f"{cell.name}: reference preamble does not match its events")
        name = f"r{k}"
        longs = [p.tstop_long for p in pts if p.tstop_long is not None]
        refs.append(Point(name=name, kind="reference", pin=None, edge=None, state=p0.state, slew=0.0, loads=p0.loads,
                          pwl=pwl, t_ev=t_end, ramp=0.0, tstop=tst, tmax=p0.tmax, switching=[],
                          vectors=p0.vectors, tags={}, tstop_long=max(longs) if longs else None))
        for p in pts:
            p.ref = name
    return refs + points


def deck_job(template, title, cell, ports, st, points, root, kind: str | None = None) -> Job:
    """A deck of `points` with their reference runs; its kind defaults to the template's name."""
    if any(p.kind == "event" for p in points):
        points = add_refs(cell, st, points)
    text = deck_text(template, title, cell, ports, st.setup_text(), str(st.netlist), st.vdd, points)

    # second-run analyses, one block a point, put in place of the first run's by ngspice.run_job
    second = None
    if any(p.tstop_long is not None for p in points):
        blocks = {p.name: analyses([replace(p, tstop=p.tstop_long)], cell) for p in points if p.tstop_long is not None}
        second = {"first": analyses(points, cell), "blocks": blocks}
    pts = []
    for p in points:
        d = p.as_dict()
        d["outputs"] = cell.outputs
        d["power_pins"] = cell.power_pins
        d["ground_pins"] = cell.ground_pins
        pts.append(d)
    return Job(title=title, text=text, points=pts, context=st.context(cell), root=root,
               kind=kind or template.removesuffix(".sp"), second=second)
