# ------------------------------------------------------------------------------------------------------------
# characterize.py  Plans, runs and assembles one cell at a corner
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import UchargeError
from .cell import Cell, Event, Expr, load_cell, when_of
from .constraints import constraint_axes, constraint_tables, sample_starts, search_constraints, specs_on_axes
from .deck import BASELINE, SETTLE_AFTER, TMAX_EVENT, Point, event_stop, event_vectors, setup_lines, stimulus
from .jobs import HeaderTime, deck_job
from .ngspice import Job, run_jobs

# Leakage is held 1 ms and averaged over its last 300 us, because the preamble's tails decay over about 100 us.
MERGE_FJ         = 0.5     # hidden-state merge width, fJ
LEAK_HOLD        = 1e-3    # hold after the preamble
LEAK_AVG         = 300e-6  # averaging stretch
LEAK_SETTLE_FRAC = 0.01    # agreement of its two halves
LEAK_TMAX        = 1e-4    # largest gear step
HIDDEN_PER_DECK  = 48      # hidden states at the reference slew, events a deck


def unit_seconds(unit: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*(fs|ps|ns|us|ms|s)\s*", unit)
    if not m:
        raise UchargeError(f"time_unit {unit!r} not understood")
    k = float(m.group(1) or 1)
    return k * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[m.group(2)]


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", netlist.read_text())  # join continuation lines
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise UchargeError(f"{netlist}: no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


# ------------------------------------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------------------------------------

@dataclass
class Setup:
    """Everything a deck needs that is not the cell: header, corner, models, netlist."""

    header: object
    corner: str
    process: str
    vdd: float
    temp: float
    netlist: Path
    models_lib: str | None = None
    models_file: str | None = None
    signoff_header: str | None = None

    @property
    def time_scale(self) -> float:
        return unit_seconds(self.header.time_unit)

    def setup_text(self) -> str:
        return setup_lines(self.models_lib, self.process, self.temp, self.signoff_header, self.models_file)

    def context(self, cell: Cell) -> dict:
        return {
            "vdd": self.vdd,
            "thresholds": dict(self.header.thresholds),
            "slew_derate": float(self.header.slew_derate),
            "baseline": BASELINE,
            "leak_avg": LEAK_AVG,
            "leak_settle_frac": LEAK_SETTLE_FRAC,
        }


# ------------------------------------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------------------------------------

def plan_event(cell: Cell, st: Setup, ev: Event, slew: float, loads: dict, name: str, tags: dict) -> Point:
    hdr = HeaderTime(st.header, st.time_scale)
    fast = cell.index["slew_ns"][0] * 1e-9
    pwl, t_ev, ramp, tstop = stimulus(cell, hdr, st.vdd, ev.full_state, (ev.pin, ev.edge), slew, loads, fast)
    tstop_long = event_stop(t_ev, ramp, max(loads.values()) if loads else 0.0, SETTLE_AFTER)
    return Point(
        name=name, kind="event", pin=ev.pin, edge=ev.edge, state=ev.values, slew=slew, loads=loads, pwl=pwl,
        t_ev=t_ev, ramp=ramp, tstop=tstop, tmax=TMAX_EVENT, switching=[list(s) for s in ev.switching],
        vectors=event_vectors(cell), tags={**tags, "full_state": ev.full_state}, tstop_long=tstop_long,
    )


def plan_leakage(cell: Cell, st: Setup, state: dict, name: str) -> Point:
    hdr = HeaderTime(st.header, st.time_scale)
    fast = cell.index["slew_ns"][0] * 1e-9
    loads = {o: cell.index["hold_load_pf"] * 1e-12 for o in cell.outputs}
    pwl, t_end, _, tstop = stimulus(cell, hdr, st.vdd, state, None, 0.0, loads, fast, hold_after=LEAK_HOLD)
    return Point(
        name=name, kind="leakage", pin=None, edge=None, state=state, slew=0.0, loads=loads, pwl=pwl, t_ev=t_end,
        ramp=0.0, tstop=tstop, tmax=LEAK_TMAX, switching=[],
        vectors=event_vectors(cell), tags={"when": when_of(state, cell.variables)},
    )


def _hold_loads(cell):
    return {o: cell.index["hold_load_pf"] * 1e-12 for o in cell.outputs}


def ref_slew(cell) -> float:
    """The reference slew of the hidden-state merge: the middle slew of the index."""
    s = cell.index["slew_ns"]
    return s[len(s) // 2] * 1e-9


def plan_phase1(cell: Cell, st: Setup, ports, root: str) -> dict[str, Job]:
    slews = [s * 1e-9 for s in cell.index["slew_ns"]]
    loads = [c * 1e-12 for c in cell.index["load_pf"]]
    jobs: dict[str, Job] = {}
    for (o, rel, oedge), evs in sorted(cell.output_arcs().items()):
        for ev in evs:
            pts = []
            for i, s in enumerate(slews):
                for j, c in enumerate(loads):
                    ld = _hold_loads(cell)
                    ld[o] = c
                    pts.append(plan_event(cell, st, ev, s, ld, f"p{i}_{j}", {"i": i, "j": j}))
            jobs[f"arc:{o}:{rel}:{oedge}:{ev.key}"] = deck_job(
                "arc.sp", f"{cell.short} {rel}->{o} {oedge} {ev.key}", cell, ports, st, pts, root)

    # hidden states at the reference slew
    # Decks are cut between states, not within one: the events of one state (every pin that can move there)
    # share one reference run.
    hidden = cell.hidden_events()
    by_state: dict = {}
    for ev in hidden:
        by_state.setdefault(tuple(sorted(ev.full_state.items())), []).append(ev)
    n_decks = -(-len(hidden) // HIDDEN_PER_DECK)
    chunks = [[] for _ in range(n_decks)]
    for k, state in enumerate(sorted(by_state)):
        chunks[k % n_decks] += by_state[state]
    for k, evs in enumerate(chunks):
        evs = sorted(evs, key=hidden.index)
        pts = [plan_event(cell, st, ev, ref_slew(cell), _hold_loads(cell), f"h_{ev.key}", {"key": ev.key}) for ev in evs]
        part = f" ({k + 1}/{n_decks})" if n_decks > 1 else ""
        jobs[f"hidden_ref:{k}"] = deck_job("arc.sp", f"{cell.short} hidden states at the reference slew{part}",
                                           cell, ports, st, pts, root, kind="hidden")

    # leakage
    pts = [plan_leakage(cell, st, s, f"l{k}") for k, s in enumerate(cell.leakage_states())]
    jobs["leakage"] = deck_job("leakage.sp", f"{cell.short} leakage per state", cell, ports, st, pts, root)
    return jobs


# ------------------------------------------------------------------------------------------------------------
# Hidden-state merge
# ------------------------------------------------------------------------------------------------------------

def merge_hidden(energies: dict[str, float], tol: float = MERGE_FJ * 1e-15) -> list[list[str]]:
    """Groups of state keys, sorted by energy (ties by key), each within `tol` of its first."""
    if not energies:
        return []
    order = sorted(energies, key=lambda k: (energies[k], k))
    groups, cur = [], [order[0]]
    for k in order[1:]:
        if energies[k] - energies[cur[0]] <= tol:
            cur.append(k)
        else:
            groups.append(cur)
            cur = [k]
    groups.append(cur)
    return groups


def group_mean(energies: list[float], pulses: list[dict], ref_energy: dict[str, float], rep: str) -> tuple:
    """A merged group's energy over the slew index and its pulses, from its representative's."""
    if rep not in ref_energy:
        raise UchargeError(f"group representative {rep} has no reference energy")
    shift = float(np.mean([e - ref_energy[rep] for e in ref_energy.values()]))
    out_e, out_p = [], []
    for e, pl in zip(energies, pulses):
        scale = (e + shift) / e if e else 1.0
        if not e and shift:
            raise UchargeError(f"group of {rep}: zero energy at a slew; its pulses cannot carry the mean")
        out_e.append(e + shift)
        out_p.append({c: ({**v, "dq": v["dq"] * scale} if isinstance(v, dict) and "dq" in v else v)
                      for c, v in pl.items()} if isinstance(pl, dict) else pl)
    return out_e, out_p


def split_edges(cell: Cell, groups: list[dict]) -> None:
    """Base-and-delta split of the hidden groups of every switching edge, in place: `base` marks the group of the
    edge's least hidden state, and `liberty_j` is the table the Liberty writes (a delta group's energy less the base)."""
    for g in groups:
        g["base"] = False
        g["liberty_j"] = list(g["energy_j"])
    for pin, edge in sorted(cell.switching_edges()):
        gs = [g for g in groups if (g["pin"], g["edge"]) == (pin, edge)]
        if not gs:
            raise UchargeError(f"{cell.name}: switching edge {pin} {edge} has hidden states but no group")
        least = min((e, k) for g in gs for k, e in g["ref_energy_j"].items())[1]
        (base,) = [g for g in gs if least in g["states"]]
        base["base"] = True
        for g in gs:
            if g is base:
                continue
            if g["when"] is None:
                raise UchargeError(f"{cell.name}: delta group {sorted(g['states'])} of {pin} {edge} has no `when`")
            g["liberty_j"] = [e - b for e, b in zip(g["energy_j"], base["energy_j"])]


def held_hidden(cell: Cell, arc: dict, groups: list[dict]) -> tuple[list[float] | None, list[str]]:
    """Energy over the slew index that the input groups add to an output arc's event (the base of its edge and the
    delta whose `when` holds in the state before it), and that delta's `when`; (None, []) where the edge has none."""
    ev = next(e for e in cell.events() if e.key == arc["state"])
    gs = [g for g in groups if g["pin"] == ev.pin and g["edge"] == ev.edge]
    if not gs:
        return None, []
    bases = [g for g in gs if g["base"]]
    if len(bases) != 1:
        raise UchargeError(f"{cell.name}: {len(bases)} base groups of {ev.pin} {ev.edge}; expected one")
    deltas = [g for g in gs if not g["base"] and Expr(g["when"])(ev.values)]
    if len(deltas) > 1:
        raise UchargeError(f"{cell.name}: {len(deltas)} delta groups hold switching state {ev.key}; expected one at "
                           f"most")
    energy = [sum(v) for v in zip(*(g["liberty_j"] for g in bases + deltas))]
    return energy, [g["when"] for g in deltas]


# ------------------------------------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------------------------------------

def _need(results: list[dict], what: str) -> list[dict]:
    bad = [r for r in results if "error" in r]
    if bad:
        raise UchargeError(f"{what}: {len(bad)} of {len(results)} points failed; first: {bad[0]['name']}: {bad[0]['error']}")
    return [r for r in results if not r.get("reference")]


def arc_entry(cell: Cell, key: str, rows: list[dict]) -> dict:
    """One output arc of the result from the grid points of its phase-1 deck (key arc:OUTPUT:PIN:EDGE:STATE)."""
    _, o, rel, oedge, evkey = key.split(":")
    grid = {r["name"]: r for r in rows}
    n_s, n_c = len(cell.index["slew_ns"]), len(cell.index["load_pf"])

    def table(f):
        return [[f(grid[f"p{i}_{j}"]) for j in range(n_c)] for i in range(n_s)]

    return {
        "output": o, "related_pin": rel, "edge": oedge, "state": evkey,
        "when": cell.side_whens(o, rel)[evkey],
        "delay_s": table(lambda r: r["outputs"][o]["delay"]),
        "slew_s": table(lambda r: r["outputs"][o]["slew"]),
        "energy_j": table(lambda r: r["energy"]),
        "charge_c": table(lambda r: r["charge"]),
        "pulses": table(lambda r: r["pulses"]),
        "peak_a": table(lambda r: r["peak_a"]),
        "model_peak_a": table(lambda r: r["model_peak_a"]),
        "t_peak_s": table(lambda r: r["t_peak"]),
        "c_out_f": grid["p0_0"].get("c_out_f"),
        "model_t_peak_s": table(lambda r: r["model_t_peak"]),
    }


def characterize(cell_name: str, st: Setup, root: str, workers: int | None = None, keep_raw: bool = False,
                 constraint_kinds: list[str] | None = None, samples: list[str] | None = None) -> dict:
    """Run and assemble one cell; a failed point raises, nothing is defaulted."""
    ports = subckt_ports(st.netlist, load_cell(cell_name).name)
    cell = load_cell(cell_name, kit_ports=ports)
    print(f"{cell.short} ({st.netlist}): phase 1", file=sys.stderr, flush=True)
    jobs1 = plan_phase1(cell, st, ports, root)
    keys = list(jobs1)
    res1 = dict(zip(keys, run_jobs([jobs1[k] for k in keys], workers, keep_raw)))

    # hidden-state merge at the reference point
    href = []
    for key in keys:
        if key.startswith("hidden_ref:"):
            href += _need(res1[key]["results"], jobs1[key].title)
    ref_e = {r["name"][2:]: r["energy"] for r in href}
    hidden = {e.key: e for e in cell.hidden_events()}
    groups = []
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            keys_pe = [k for k, e in hidden.items() if e.pin == pin and e.edge == edge]
            merged = merge_hidden({k: ref_e[k] for k in keys_pe})
            for g, when in zip(merged, cell.hidden_whens(pin, edge, merged)):
                # Representative: the pin and edge's first hidden state, which gives the pin capacitance (the
                # capacitance gate runs the same event), else the group's middle state.
                rep = keys_pe[0] if keys_pe[0] in g else g[len(g) // 2]
                groups.append({"pin": pin, "edge": edge, "states": g, "rep": rep, "when": when})

    # hidden groups over the slew index
    slews = [s * 1e-9 for s in cell.index["slew_ns"]]
    k_ref = slews.index(ref_slew(cell))  # run in phase 1 already
    pts = []
    for gi, g in enumerate(groups):
        for i, s in enumerate(slews):
            if i != k_ref:
                pts.append(plan_event(cell, st, hidden[g["rep"]], s, _hold_loads(cell), f"g{gi}_{i}",
                                      {"g": gi, "i": i}))
    print(f"{cell.short}: phase 2 ({len(groups)} hidden groups from {len(hidden)} states)", file=sys.stderr, flush=True)
    # one deck per pin
    pins2 = sorted({groups[p.tags["g"]]["pin"] for p in pts})
    jobs2 = [deck_job("arc.sp", f"{cell.short} hidden groups of {pin} over the slew index", cell, ports, st,
                      [p for p in pts if groups[p.tags["g"]]["pin"] == pin], root, kind="hidden") for pin in pins2]
    res2s = run_jobs(jobs2, workers, keep_raw)
    gres = []
    for pin, r in zip(pins2, res2s):
        gres += _need(r["results"], f"{cell.short} hidden groups of {pin}")
    by_name = {r["name"]: r for r in gres} | {r["name"]: r for r in href}
    group_rows = []
    for gi, g in enumerate(groups):
        rows = [by_name[f"h_{g['rep']}"] if i == k_ref else by_name[f"g{gi}_{i}"] for i in range(len(slews))]
        group_rows.append(rows)
        g["ref_energy_j"] = {k: ref_e[k] for k in g["states"]}
        g["energy_j"], g["pulses"] = group_mean([r["energy"] for r in rows], [r["pulses"] for r in rows],
                                                g["ref_energy_j"], g["rep"])

    # pin capacitance
    caps = {}
    for pin in cell.inputs:
        caps[pin] = {}
        for edge in ("rise", "fall"):
            first = next(e.key for e in cell.hidden_events() if e.pin == pin and e.edge == edge)
            (gi,) = [k for k, g in enumerate(groups) if g["rep"] == first]
            vals = [r["pin_cap"] for r in group_rows[gi]]
            caps[pin][edge] = {"per_slew_f": vals, "value_f": float(np.median(vals)), "state": first}

    # output arcs and constraints
    arcs = [arc_entry(cell, key, _need(res1[key]["results"], jobs1[key].title)) for key in keys
            if key.startswith("arc:")]
    split_edges(cell, groups)
    for a in arcs:
        a["hidden_j"], a["hidden_when"] = held_hidden(cell, a, groups)
    cons = None
    if constraint_kinds:
        cons = build_constraints(cell, st, ports, root, workers or 1, constraint_kinds, samples or [])

    # leakage
    leak_rows = _need(res1["leakage"]["results"], f"{cell.short} leakage")
    leak = []
    for k, s in enumerate(cell.leakage_states()):
        r = next(x for x in leak_rows if x["name"] == f"l{k}")
        leak.append({"when": when_of(s, cell.variables), "leakage_w": r["leakage_w"]})
    return {
        "cell": cell.name, "short": cell.short, "corner": st.corner, "vdd": st.vdd, "netlist": str(st.netlist),
        "index": cell.index, "ref_slew_s": ref_slew(cell), "arcs": arcs, "hidden_groups": groups,
        "hidden_ref": {k: {"energy_j": ref_e[k], "when": hidden[k].when(cell.variables), "pin": hidden[k].pin,
                           "edge": hidden[k].edge} for k in hidden},
        "capacitance": caps, "leakage": leak, "constraints": cons,
        "decks": {k: {"hash": v["hash"][:24], "points": len(v["results"])} for k, v in res1.items()}
        | {f"hidden_groups_{pin}": {"hash": r["hash"][:24], "points": len(r["results"])} for pin, r in zip(pins2, res2s)},
    }


def build_constraints(cell, st: Setup, ports, root: str, workers: int, kinds: list[str], samples: list) -> dict:
    """The constraint tables of `kinds` on the description's index, with every min_pulse_width corner inserted."""
    specs = specs_on_axes(cell, constraint_axes(cell), kinds)

    # starts from the committed samples, the first that holds a point giving its value
    starts: dict = {}
    for lib in samples:
        starts = sample_starts(lib, cell, specs) | starts
    corners = sorted({(s.pin, s.edge) for s in specs if s.kind == "min_pulse_width"})
    print(f"{cell.short}: constraints ({len(specs)} searches, {len(starts)} started from the sample, "
          f"{len(corners)} pulse-width corners)", file=sys.stderr, flush=True)
    t0 = time.time()
    sr = search_constraints(cell, st, ports, root, workers, specs, starts, corners)
    print(f"{cell.short}: constraints in {time.time() - t0:.0f} s ({sr['rounds']} rounds, {sr['transients']} "
          f"transients, {len(sr['decks'])} decks)", file=sys.stderr, flush=True)
    tables = constraint_tables(cell, specs, sr["results"], corners=sr["corners"])
    entries = sum(len(t["values_s"]) * (len(t["values_s"][0]) if isinstance(t["values_s"][0], list) else 1)
                  for t in tables)
    starts_used: dict = {}
    for r in sr["results"].values():
        starts_used[r.get("start", "error")] = starts_used.get(r.get("start", "error"), 0) + 1
    return {"kinds": sorted(kinds), "tables": tables, "transients": sr["transients"], "rounds": sr["rounds"],
            "searches": len(specs), "decks": sr["decks"], "entries": entries, "starts": starts_used,
            "corners": {f"{pin}:{edge}": c for (pin, edge), c in sorted(sr["corners"].items())}}


# ------------------------------------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------------------------------------

def stage_plain(kit, cell_name: str, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{cell_name}.spice"
    text = f"* {cell_name}: the kit's SPICE subcircuit, staged by ucharge from {kit.spice_netlist}\n" + kit.subckt(cell_name) + "\n"
    if not p.is_file() or p.read_text() != text:
        p.write_text(text)
    return p


def stage_extracted(cell_name: str, config: str = "signoff/sky130hd_extracted.toml") -> Path:
    """The Magic C-only extraction that signoff simulates for parasitics = "c": `signoff extract CONFIG CELL`."""
    p = Path("build/extracted") / f"{cell_name}.spice"
    if p.is_file():
        return p
    exe = shutil.which("signoff")
    if not exe:
        raise UchargeError("signoff not found on PATH (it writes the extracted netlists)")
    proc = subprocess.run([exe, "extract", config, cell_name], capture_output=True, text=True)
    if proc.returncode != 0 or not p.is_file():
        raise UchargeError(f"signoff extract {config} {cell_name} failed: {proc.stdout[-400:]}{proc.stderr[-400:]}")
    return p


# ------------------------------------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------------------------------------

def write_result(result: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(result, indent=1, sort_keys=True))
    tmp.replace(path)
