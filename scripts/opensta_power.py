# ------------------------------------------------------------------------------------------------------------
# opensta_power.py  Gated shift register power: ngspice, Liberty events, OpenSTA
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import hashlib
import heapq
import itertools
import os
import random
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ucharge import UchargeError
from ucharge.activity import (
    logic_crossings, parse_report_power, read_vcd, require_signals, window_power, write_vcd,
)
from ucharge.cell import Cell, Expr, load_cell
from ucharge.characterize import subckt_ports
from ucharge.project import setup_for
from ucharge.deck import deck_hash, ramp_points
from ucharge.gates.common import e_lib, holds, table_at
from ucharge.kit import Kit, find_groups, read_header_file, require_tool
from ucharge.libread import cell_tree, read_cell_power
from ucharge.measure import crossing
from ucharge.ngspice import SPICEINIT
from ucharge.raw import check_raw, read_raw
from ucharge.report import git_head

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "opensta_power"
REPORT    = ROOT / "reports" / "opensta_power.md"
BUILD     = ROOT / "build" / "opensta_power"
GENERATOR = "scripts/opensta_power.py"

# ------------------------------------------------------------------------------------------------------------
# Design and stimulus
# ------------------------------------------------------------------------------------------------------------

CORNER      = "tt_025C_1v80"
PERIOD      = 5e-9
SLEW        = 50e-12      # Liberty transition of every primary input
CYCLES      = 40
GATED_FROM  = 30          # first cycle with GATE low
PREAMBLE    = 5           # cycles before cycle 0, not counted
Q_LOAD      = 5e-15
SEED        = 9
T_FIRST     = 2e-9        # ramp start of the first preamble rising edge
DATA_AT     = 0.75        # D and GATE ramps start this share of the period after the rising edge
CYCLE_START = -0.125      # a cycle starts this share of the period from its rising edge
TMAX        = 2e-12       # maximum transient step
ORDER_DELAY = 1e-12       # output change after its cause in the logic walk, for order only
CAUSE_MAX   = PERIOD / 4  # latest output crossing after its cause
EDGE_GAP    = 0.25e-9     # least distance of a crossing from a window boundary
SLEW_SPAN   = PERIOD / 8  # lower slew threshold crossed at most this long before the 50 % crossing

QUIET_EVERY = 8           # cycles between changes of D in the quiet-data run
QUIET_FIRST = 4           # a cycle of the quiet-data run whose rising edge samples a changed D
EVERY_SLACK = PERIOD / 10 # least distance of two D changes from QUIET_EVERY periods that fails

WINDOWS       = {"all": (0, CYCLES), "active": (0, GATED_FROM), "gated": (GATED_FROM, CYCLES)}
QUIET_WINDOWS = {"quiet": (0, CYCLES)}
WINDOW_TEXT   = {"all": "cycles 0-39", "active": "cycles 0-29 (GATE high)", "gated": "cycles 30-39 (GATE low)",
                 "quiet": "cycles 0-39 (quiet data)"}

TOP       = "shift_register"
SCOPE     = "tb/dut"
INPUTS    = ["CLK", "GATE", "D"]
OUTPUT    = "Q"
NETS      = ["CLK", "GATE", "D", "gclk", "q0", "q1", "q2", "Q"]
INSTANCES = [
    ("u_cg",  "dlclkp_2", {"CLK": "CLK",  "GATE": "GATE", "GCLK": "gclk"}),
    ("u_ff0", "dfxtp_1",  {"CLK": "gclk", "D": "D",       "Q": "q0"}),
    ("u_ff1", "dfxtp_1",  {"CLK": "gclk", "D": "q0",      "Q": "q1"}),
    ("u_ff2", "dfxtp_1",  {"CLK": "gclk", "D": "q1",      "Q": "q2"}),
    ("u_ff3", "dfxtp_1",  {"CLK": "gclk", "D": "q2",      "Q": "Q"}),
]


@dataclass
class Instance:
    name: str
    cell: Cell
    pins: dict[str, str]  # cell pin -> net

    @property
    def source(self) -> str:
        return f"v{self.name}"


def design(cells: dict[str, Cell]) -> list[Instance]:
    out = []
    for name, short, pins in INSTANCES:
        cell = cells[short]
        if set(pins) != set(cell.pins):
            raise UchargeError(f"{name}: pins {sorted(pins)} do not match {cell.name} pins {sorted(cell.pins)}")
        out.append(Instance(name, cell, dict(pins)))
    return out


@dataclass(frozen=True)
class Stimulus:
    file: str                   # stimulus file under CASES
    gate_low_from: int | None   # first cycle with GATE low; None holds GATE high
    windows: tuple[str, ...]
    text: str                   # for the deck title


RANDOM = Stimulus("stimulus.toml", GATED_FROM, tuple(WINDOWS), f"random data, GATE low from cycle {GATED_FROM}")
QUIET  = Stimulus("stimulus_quiet.toml", None, tuple(QUIET_WINDOWS), f"D changing every {QUIET_EVERY} cycles, "
                  f"GATE high")


def d_pattern(seed: int = SEED) -> list[int]:
    """D at the rising edge of cycles -PREAMBLE to CYCLES."""
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(PREAMBLE + CYCLES + 1)]


def quiet_pattern(every: int = QUIET_EVERY, first: int = QUIET_FIRST) -> list[int]:
    """D at the rising edge of cycles -PREAMBLE to CYCLES, changed before cycle `first` and every `every` cycles."""
    return [((c - first) // every + 1) % 2 for c in range(-PREAMBLE, CYCLES + 1)]


def stimulus_pattern(stimulus: Stimulus) -> list[int]:
    return quiet_pattern() if stimulus == QUIET else d_pattern()


def check_every(times: list[float], every: int, where: str) -> None:
    """Consecutive changes of D must lie `every` periods apart, within EVERY_SLACK."""
    if len(times) < 2:
        raise UchargeError(f"{where}: D changes {len(times)} times; expected two or more, {every} cycles apart")
    for a, b in zip(times, times[1:]):
        if abs(b - a - every * PERIOD) >= EVERY_SLACK:
            raise UchargeError(f"{where}: D changes at {a:.6g} s and {b:.6g} s, {(b - a) / PERIOD:.3f} periods "
                               f"apart; expected {every}")


def d_ramp_times(ramps: list[tuple[float, str, int]]) -> list[float]:
    return [t for t, p, _ in ramps if p == "D"]


def rise_time(k: int) -> float:
    """Ramp start of the rising CLK edge of cycle k."""
    return T_FIRST + (k + PREAMBLE) * PERIOD


def window(name: str) -> tuple[float, float]:
    c0, c1 = {**WINDOWS, **QUIET_WINDOWS}[name]
    return rise_time(c0) + CYCLE_START * PERIOD, rise_time(c1) + CYCLE_START * PERIOD


def t_stop() -> float:
    return rise_time(CYCLES)


def input_ramps(pattern: list[int], gate_low_from: int | None = GATED_FROM) \
        -> tuple[dict[str, int], list[tuple[float, str, int]]]:
    """Initial input values and every input ramp (start time, input, new value), in time order."""
    if len(pattern) != PREAMBLE + CYCLES + 1 or any(v not in (0, 1) for v in pattern):
        raise UchargeError(f"D pattern {pattern}: expected {PREAMBLE + CYCLES + 1} values of 0 or 1")
    initial = {"CLK": 0, "GATE": 1, "D": pattern[0]}
    ramps = []
    for k in range(-PREAMBLE, CYCLES):
        t = rise_time(k)
        ramps += [(t, "CLK", 1), (t + PERIOD / 2, "CLK", 0)]
        now, nxt = pattern[k + PREAMBLE], pattern[k + PREAMBLE + 1]
        if nxt != now:
            ramps.append((t + DATA_AT * PERIOD, "D", nxt))
        if gate_low_from is not None and k == gate_low_from - 1:
            ramps.append((t + DATA_AT * PERIOD, "GATE", 0))
    return initial, sorted(ramps)


def pwl_points(initial: dict[str, int], ramps, header, vdd: float) -> dict[str, list[tuple[float, float]]]:
    shapes = {v: ramp_points(header, SLEW, vdd, bool(v)) for v in (0, 1)}
    out = {p: [(0.0, initial[p] * vdd)] for p in INPUTS}
    for t, p, v in ramps:
        out[p].append((t, (1 - v) * vdd))
        out[p].extend((t + dt, vv) for dt, vv in shapes[v][1:])
    return out


def ramp_half_time(header, vdd: float, rising: bool, threshold_pct: float) -> float:
    """Time from ramp start to the input threshold."""
    pts = ramp_points(header, SLEW, vdd, rising)
    ts = np.array([p[0] for p in pts])
    vs = np.array([float(p[1]) for p in pts])
    level = threshold_pct / 100 * vdd
    return float(np.interp(level, vs, ts) if rising else np.interp(level, vs[::-1], ts[::-1]))


# ------------------------------------------------------------------------------------------------------------
# Logic walk
# ------------------------------------------------------------------------------------------------------------


def walk(instances: list[Instance], nets0: dict[str, int], input_changes, delay: float = ORDER_DELAY):
    """Net changes and instance input edges from the initial net values and the input changes (time, net, value)."""
    # change: {net, value, t, cause}, cause the index of the change that made it (None for an input)
    # event: {instance, pin, edge, change, state, switching}, state of inputs and outputs before the edge
    nets = sorted({n for i in instances for n in i.pins.values()})
    missing = [n for n in nets if n not in nets0]
    if missing:
        raise UchargeError(f"no initial value for nets {missing}")
    values = {n: int(nets0[n]) for n in nets}
    drivers = {i.pins[o]: i for i in instances for o in i.cell.outputs}
    loads: dict[str, list[tuple[Instance, str]]] = {}
    stored = {}
    for i in instances:
        for p in i.cell.inputs:
            loads.setdefault(i.pins[p], []).append((i, p))
        ins = {p: values[i.pins[p]] for p in i.cell.inputs}
        stored[i.name] = i.cell.stored_of({o: values[i.pins[o]] for o in i.cell.outputs}, ins)
    queue, seq = [], 0
    for t, net, v in input_changes:
        if net not in values or net in drivers:
            raise UchargeError(f"input change of {net}: not a primary input of the design")
        heapq.heappush(queue, (t, seq, net, int(v), None))
        seq += 1
    changes, events = [], []
    pending: dict[str, tuple[float, int]] = {}
    while queue:
        t, _, net, value, cause = heapq.heappop(queue)
        if values[net] == value:
            raise UchargeError(f"net {net} set to {value} at {t:.4g} s, which it already holds")
        k = len(changes)
        changes.append({"net": net, "value": value, "t": t, "cause": cause})
        edge = "rise" if value else "fall"
        for inst, pin in loads.get(net, []):
            cell = inst.cell
            before = {p: values[inst.pins[p]] for p in cell.inputs}
            after = dict(before)
            after[pin] = value
            s0 = stored[inst.name]
            s1 = cell.next_stored(before, after, s0)
            out0, out1 = cell.outputs_of(s0, before), cell.outputs_of(s1, after)
            # An output change due at this same time (a shift stage's D and Q) counts as made.
            for o in cell.outputs:
                onet = inst.pins[o]
                if out0[o] != values[onet] and pending.get(onet) != (t, out0[o]):
                    raise UchargeError(f"{inst.name}/{pin} moves at {t:.4g} s while its output {o} is still changing")
            switching = [(o, "rise" if out1[o] else "fall") for o in cell.outputs if out1[o] != out0[o]]
            events.append({"instance": inst.name, "pin": pin, "edge": edge, "change": k,
                           "state": {**before, **out0}, "switching": switching})
            stored[inst.name] = s1
            for o, _ in switching:
                heapq.heappush(queue, (t + delay, seq, inst.pins[o], out1[o], k))
                pending[inst.pins[o]] = (t + delay, out1[o])
                seq += 1
        values[net] = value
        if pending.get(net) == (t, value):
            del pending[net]
    return changes, events


# ------------------------------------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------------------------------------


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, str]]:
    """Every crossing of `level` over the analysis, (time, 'rise' | 'fall'), in time order."""
    return [(tc, "rise" if value else "fall") for tc, value in logic_crossings(t, v, level, t[0], t[-1])[1]]


def timed(changes: list[dict], measured: dict[str, list[tuple[float, str]]]) -> list[float]:
    """Time of every change: the ngspice crossing of its net at the same place in that net's order."""
    used = {n: 0 for n in measured}
    times: list[float] = []
    for k, ch in enumerate(changes):
        net = ch["net"]
        if net not in measured:
            raise UchargeError(f"no ngspice crossings of net {net}")
        j = used[net]
        if j >= len(measured[net]):
            raise UchargeError(f"net {net}: the walk changes it {j + 1} times or more, ngspice shows "
                               f"{len(measured[net])} crossings")
        t, edge = measured[net][j]
        want = "rise" if ch["value"] else "fall"
        if edge != want:
            raise UchargeError(f"net {net}: change {j + 1} is a {want} in the walk, a {edge} in ngspice at {t:.4g} s")
        if ch["cause"] is not None:
            tc = times[ch["cause"]]
            if not tc < t <= tc + CAUSE_MAX:
                raise UchargeError(f"net {net}: crossing at {t:.4g} s is not within {CAUSE_MAX:.3g} s after its cause "
                                   f"at {tc:.4g} s")
        used[net] = j + 1
        times.append(t)
    for net, lst in measured.items():
        if used[net] != len(lst):
            raise UchargeError(f"net {net}: ngspice shows {len(lst)} crossings, the walk changes it {used[net]} times")
    return times


def slew_of(t: np.ndarray, v: np.ndarray, t50: float, edge: str, thresholds: dict, derate: float, vdd: float) -> float:
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    if edge == "rise":
        return (crossing(t, v, upper, "rise", t50) - crossing(t, v, lower, "rise", t50 - SLEW_SPAN)) / derate
    return (crossing(t, v, lower, "fall", t50) - crossing(t, v, upper, "fall", t50 - SLEW_SPAN)) / derate


def window_energy(raw, source: str, vdd: float, a: float, b: float) -> float:
    """Energy drawn from one instance's VPWR source over [a, b]."""
    return window_power(raw, [f"i({source})"], vdd, a, b) * (b - a)


def check_boundaries(times: list[float], windows=tuple(WINDOWS)) -> None:
    for name in windows:
        for edge in window(name):
            near = [t for t in times if abs(t - edge) < EDGE_GAP]
            if near:
                raise UchargeError(f"window {name}: a crossing at {near[0]:.4g} s lies within {EDGE_GAP:.3g} s of "
                                   f"its boundary {edge:.4g} s")


# ------------------------------------------------------------------------------------------------------------
# Liberty event by event
# ------------------------------------------------------------------------------------------------------------


def pin_caps(lib: str, cell: Cell) -> dict[str, dict[str, float]]:
    """Input pin capacitance per edge in farads, from the Liberty."""
    tree, header = cell_tree(lib, cell.name)
    out = {}
    for pin in cell.inputs:
        groups = find_groups(tree, "pin", pin)
        if len(groups) != 1:
            raise UchargeError(f"{lib}: cell {cell.name} has {len(groups)} pin groups {pin}; expected one")
        attrs = groups[0]["attributes"]
        out[pin] = {}
        for edge in ("rise", "fall"):
            value = attrs.get(f"{edge}_capacitance", attrs.get("capacitance"))
            if value is None:
                raise UchargeError(f"{lib}: {cell.name} pin {pin} has no {edge}_capacitance or capacitance")
            out[pin][edge] = float(value) * header["cap_scale_f"]
    return out


def output_functions(lib: str, cell: Cell) -> dict[str, str]:
    """The Liberty `function` of every output pin of the cell."""
    tree, _ = cell_tree(lib, cell.name)
    out = {}
    for pin in cell.outputs:
        groups = find_groups(tree, "pin", pin)
        func = groups[0]["attributes"].get("function") if len(groups) == 1 else None
        if func is None:
            raise UchargeError(f"{lib}: {cell.name} output {pin} has no function")
        out[pin] = str(func)
    return out


def leakage_groups(lib: str, cell: Cell, corner: str = CORNER) -> list[tuple[str, float]]:
    """(`when`, watts) of every leakage_power group of the cell."""
    tree, _ = cell_tree(lib, cell.name)
    scale = read_header_file(lib, corner).scale("leakage_power")
    out = []
    for g in find_groups(tree, "leakage_power"):
        when, value = g["attributes"].get("when"), g["attributes"].get("value")
        if when is None or value is None:
            raise UchargeError(f"{lib}: {cell.name} leakage_power without when or value; expected both")
        out.append((str(when), float(value) * scale))
    if not out:
        raise UchargeError(f"{lib}: {cell.name} has no leakage_power groups")
    return out


def net_loads(instances: list[Instance], caps: dict[str, dict]) -> dict[str, dict[str, float]]:
    """Load of every driven net per edge: the Liberty capacitance of its load pins, plus Q_LOAD on the output."""
    out = {}
    for drv in instances:
        for o in drv.cell.outputs:
            net = drv.pins[o]
            out[net] = {}
            for edge in ("rise", "fall"):
                c = Q_LOAD if net == OUTPUT else 0.0
                c += sum(caps[i.cell.short][p][edge] for i in instances for p in i.cell.inputs if i.pins[p] == net)
                out[net][edge] = c
    return out


def group_terms(power: dict, pin: str, edge: str, state: dict, slew: float, loads: dict, switching, vdd: float):
    """Parts of e_lib for one event, keyed (pin, group index, edge) or ('switching', output), in joules."""
    where = f"{power['path']}: {power['cell']}"
    out = []
    for k, g in enumerate(power["pins"][pin]["groups"]):
        if g["related_pin"] is None and holds(g["when"], state) and g.get(f"{edge}_power") is not None:
            out.append(((pin, k, edge), table_at(power, g[f"{edge}_power"], slew, None, where)))
    for o, oedge in switching:
        for k, g in enumerate(power["pins"][o]["groups"]):
            t = g.get(f"{oedge}_power")
            if g["related_pin"] == pin and t is not None and holds(g["when"], state):
                out.append(((o, k, oedge), table_at(power, t, slew, loads[o], where)))
        out.append((("switching", o), 0.5 * loads[o] * vdd * vdd))
    return out


def event_energies(instances, events, changes, slews, powers, loads_by_net, vdd):
    """Each event's e_lib in joules and its parts; the parts must sum to e_lib."""
    by_name = {i.name: i for i in instances}
    out = []
    for ev in events:
        inst = by_name[ev["instance"]]
        power = powers[inst.cell.short]
        slew = slews[ev["change"]]
        loads = {o: loads_by_net[inst.pins[o]][oedge] for o, oedge in ev["switching"]}
        e = e_lib(power, ev["pin"], ev["edge"], ev["state"], slew, loads, ev["switching"], vdd)
        parts = group_terms(power, ev["pin"], ev["edge"], ev["state"], slew, loads, ev["switching"], vdd)
        if abs(sum(p for _, p in parts) - e) > 1e-9 * max(abs(e), 1e-18):
            raise UchargeError(f"{inst.name}/{ev['pin']} {ev['edge']}: group parts do not sum to e_lib")
        out.append((e, parts))
    return out


def state_timeline(inst: Instance, nets0: dict, changes: list[dict], times: list[float]):
    """(time, state) of the instance from t = 0, its pin values after the changes of its nets."""
    values = {p: int(nets0[n]) for p, n in inst.pins.items()}
    line = [(0.0, dict(values))]
    own = {n: p for p, n in inst.pins.items()}
    outputs = {inst.pins[o] for o in inst.cell.outputs}
    caused: dict[int, int] = {}
    for ch in changes:
        if ch["net"] in outputs and ch["cause"] is not None:
            caused[ch["cause"]] = caused.get(ch["cause"], 0) + 1
    # A new state is entered only when the last output pending from an input change has moved.
    pending = 0
    for k in sorted(range(len(changes)), key=lambda k: times[k]):
        ch = changes[k]
        if ch["net"] not in own:
            continue
        values[own[ch["net"]]] = ch["value"]
        pending += caused.get(k, 0) - (ch["net"] in outputs)
        if pending < 0:
            raise UchargeError(f"{inst.name}: output {ch['net']} moves at {times[k]:.4g} s before its cause or "
                               f"without one")
        if pending == 0:
            line.append((times[k], dict(values)))
    return line


def leakage_energy(groups: list[tuple[str, float]], line, a: float, b: float) -> float:
    """Leakage energy of the states held inside [a, b]."""
    e = 0.0
    for k, (t, state) in enumerate(line):
        t1 = line[k + 1][0] if k + 1 < len(line) else np.inf
        lo, hi = max(t, a), min(t1, b)
        if hi <= lo:
            continue
        held = [w for when, w in groups if holds(when, state)]
        if not held:
            raise UchargeError(f"no leakage_power group holds in state {state}")
        e += sum(held) * (hi - lo)
    return e


# ------------------------------------------------------------------------------------------------------------
# ngspice deck
# ------------------------------------------------------------------------------------------------------------


def deck_text(setup_text: str, netlists: dict[str, Path], ports: dict[str, list[str]], instances: list[Instance],
              pwls: dict[str, list], vdd: float, vectors: list[str], stimulus: Stimulus = RANDOM) -> str:
    lines = [
        f"* gated shift register: 4 dfxtp_1 clocked through one dlclkp_2, {PREAMBLE} + {CYCLES} cycles of "
        f"{PERIOD * 1e9:g} ns, {stimulus.text}",
        f"* Generated by {GENERATOR}",
        setup_text,
    ]
    lines += [f'.include "{Path(netlists[s]).resolve()}"' for s in sorted(netlists)]
    lines += [
        "* Gear integration, as the characterisation decks use",
        ".option method=gear",
        "* one supply per instance for VPWR and VPB, so that each instance's charge is measured",
    ]
    lines += [f"V{i.name} vdd_{i.name} 0 {vdd:g}" for i in instances]
    lines.append("* inputs")
    for p in INPUTS:
        pts = pwls[p]
        lines.append(f"V{p} {p.lower()} 0 PWL(")
        lines += [f"+ {t:.12e} {v:.6g}" for t, v in pts]
        lines.append("+ )")
    lines.append("* the design")
    for i in instances:
        nodes = []
        for port in ports[i.cell.short]:
            if port in i.pins:
                nodes.append(i.pins[port].lower())
            elif i.cell.supplies.get(port) in ("primary_power", "nwell"):
                nodes.append(f"vdd_{i.name}")
            elif i.cell.supplies.get(port) in ("primary_ground", "pwell"):
                nodes.append("0")
            else:
                raise UchargeError(f"{i.cell.name}: subcircuit port {port} is neither a pin nor a supply")
        lines.append(f"X{i.name} {' '.join(nodes)} {i.cell.name}")
    lines.append(f"C{OUTPUT} {OUTPUT.lower()} 0 {Q_LOAD:g}")
    lines += [
        ".control",
        "set filetype=binary",
        f"tran {TMAX:.4e} {t_stop():.12e} 0 {TMAX:.4e}",
        f"write shift.raw {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vectors_of(instances: list[Instance]) -> list[str]:
    return ["time"] + [f"v({n.lower()})" for n in NETS] + [f"i({i.source})" for i in instances]


def run_deck(text: str, vectors: list[str], root: Path):
    """Checked raw file, folder and ngspice seconds; the deck runs in a folder named by its hash unless done."""
    folder = root / deck_hash(text)[:24]
    raw_path = folder / "shift.raw"
    done = folder / "done"
    if not (done.is_file() and raw_path.is_file()):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        print(f"ngspice: {folder / 'deck.sp'}", file=sys.stderr, flush=True)
        started = time.monotonic()
        proc = subprocess.run([require_tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        seconds = time.monotonic() - started
        (folder / "ngspice.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise UchargeError(f"ngspice exited {proc.returncode} on {folder / 'deck.sp'}")
        done.write_text(f"shift.raw {seconds:.1f}\n")
    fields = done.read_text().split()
    if len(fields) != 2 or fields[0] != "shift.raw":
        raise UchargeError(f"{done}: expected 'shift.raw SECONDS'; delete the folder to run the deck again")
    raw = read_raw(raw_path)
    check_raw(raw, t_stop(), vectors, TMAX)
    return raw, folder, float(fields[1])


# ------------------------------------------------------------------------------------------------------------
# OpenSTA inputs
# ------------------------------------------------------------------------------------------------------------


def generated_line(comment: str) -> str:
    return f"{comment} Generated by {GENERATOR}; do not edit."


def verilog_text() -> str:
    wires = [n for n in NETS if n not in INPUTS and n != OUTPUT]
    lines = [
        generated_line("//"),
        "// " + "-" * 108,
        f"// shift_register.v  Four dfxtp_1 clocked through one dlclkp_2",
        "// " + "-" * 108,
        "",
        f"module {TOP} ({', '.join(INPUTS + [OUTPUT])});",
    ]
    lines += [f"  input {p};" for p in INPUTS] + [f"  output {OUTPUT};"] + [f"  wire {w};" for w in wires]
    for name, short, pins in INSTANCES:
        conns = ", ".join(f".{p}({n})" for p, n in pins.items())
        lines.append(f"  sky130_fd_sc_hd__{short} {name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def tcl_text() -> str:
    return "\n".join([
        generated_line("#"),
        "# " + "-" * 108,
        "# power.tcl  OpenSTA report_power of the gated shift register",
        "# " + "-" * 108,
        "# set by the caller: liberty, verilog, vcd, debug",
        "",
        "read_liberty $liberty",
        "read_verilog $verilog",
        f"link_design {TOP}",
        "",
        "# read_vcd needs a clock; a propagated clock gives the flip-flops the computed GCLK slew",
        f"create_clock -name clk -period {PERIOD * 1e9:g} [get_ports CLK]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {SLEW * 1e9:g} [all_inputs]",
        f"set_load {Q_LOAD * 1e12:g} [get_ports {OUTPUT}]",
        "",
        f"read_vcd -scope {SCOPE} $vcd",
        "if {$debug} {",
        "  sta::set_debug power 2",
        "}",
        "puts \"REPORT total\"",
        "report_power -digits 6",
        "puts \"REPORT instances\"",
        "report_power -instances [get_cells *] -digits 6",
    ]) + "\n"


def stimulus_text(pattern: list[int], stimulus: Stimulus = RANDOM) -> str:
    if stimulus == QUIET:
        title = f"# {stimulus.file}  Clock, gate and quiet data of the shift register"
        own = ['gate               = "high"', f"d_change_every     = {QUIET_EVERY}"]
    else:
        title = f"# {stimulus.file}  Clock, gate and data of the shift register"
        own = [f"gate_low_from      = {stimulus.gate_low_from}"]
    return "\n".join([
        generated_line("#"),
        "# " + "-" * 108,
        title,
        "# " + "-" * 108,
        "",
        f"period_ns          = {PERIOD * 1e9:g}",
        f"transition_ns      = {SLEW * 1e9:g}",
        f"preamble_cycles    = {PREAMBLE}",
        f"cycles             = {CYCLES}",
        own[0],
        f"q_load_ff          = {Q_LOAD * 1e15:g}",
        f"first_edge_ns      = {T_FIRST * 1e9:g}",
        f"data_change_share  = {DATA_AT:g}",
        f"cycle_start_share  = {CYCLE_START:g}",
    ] + (own[1:] if stimulus == QUIET else [f"seed               = {SEED}"]) + [
        "# D at the rising edge of cycles -preamble_cycles to cycles",
        f"d = {pattern}",
    ]) + "\n"


def read_stimulus(path: Path) -> dict:
    """A stimulus file read back; a missing file, a line that is not TOML or a D list of other form fails."""
    try:
        text = path.read_text()
    except OSError as e:
        raise UchargeError(f"{path}: cannot read the stimulus ({e.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise UchargeError(f"{path}: not a TOML stimulus ({e})") from None
    d = data.get("d")
    if not isinstance(d, list) or len(d) != PREAMBLE + CYCLES + 1 or any(type(v) is not int or v not in (0, 1)
                                                                         for v in d):
        raise UchargeError(f"{path}: d is {d!r}; expected {PREAMBLE + CYCLES + 1} values of 0 or 1")
    for key in ("period_ns", "cycles", "preamble_cycles"):
        if key not in data:
            raise UchargeError(f"{path}: no {key}")
    return data


def check_stimulus_file(path: Path, pattern: list[int], stimulus: Stimulus) -> None:
    """The written stimulus must hold the simulated D, and the quiet one D changing every QUIET_EVERY cycles."""
    data = read_stimulus(path)
    if data["d"] != pattern:
        raise UchargeError(f"{path}: d differs from the simulated pattern")
    if stimulus == QUIET:
        every = data.get("d_change_every")
        if every != QUIET_EVERY:
            raise UchargeError(f"{path}: d_change_every is {every!r}; expected {QUIET_EVERY}")
        changes = [k * PERIOD for k in range(1, len(pattern)) if pattern[k] != pattern[k - 1]]
        check_every(changes, every, str(path))


def pin_waves(instances, nets0, changes, times, a: float, b: float) -> dict[str, tuple[int, list]]:
    """The activity of every top port and instance pin over [a, b]: its value at a and its changes inside."""
    net_waves = {}
    for n in NETS:
        value = int(nets0[n])
        inside = []
        for k in sorted(range(len(changes)), key=lambda k: times[k]):
            if changes[k]["net"] != n:
                continue
            if times[k] < a:
                value = changes[k]["value"]
            elif times[k] <= b:
                inside.append((times[k], changes[k]["value"]))
        net_waves[n] = (value, inside)
    waves = {p: net_waves[p] for p in INPUTS + [OUTPUT]}
    for i in instances:
        for p, n in i.pins.items():
            waves[f"{i.name}/{p}"] = net_waves[n]
    return waves


def check_pins(waves: dict, instances: list[Instance]) -> None:
    """Every top port and every instance pin of the design must be in the activity."""
    need = INPUTS + [OUTPUT] + [f"{i.name}/{p}" for i in instances for p in i.cell.pins]
    missing = [p for p in need if p not in waves]
    if missing:
        raise UchargeError(f"activity has no waveform for pins {missing}")


def annotated(text: str, expected: int) -> int:
    """OpenSTA's count of annotated pins, which must be the count of pins in the VCD."""
    m = re.findall(r"^Annotated (\d+) pin activities\.", text, re.M)
    if len(m) != 1:
        raise UchargeError(f"OpenSTA printed {len(m)} 'Annotated N pin activities.' lines; expected one")
    n = int(m[0])
    if n != expected:
        raise UchargeError(f"OpenSTA annotated {n} pins from the VCD; expected {expected}")
    return n


def run_sta(lib: Path, vcd: Path, debug: bool, folder: Path, tag: str = "lib") -> str:
    run = folder / f"sta_{tag}_{vcd.stem}{'_debug' if debug else ''}.tcl"
    run.write_text(f"set liberty {{{lib.resolve()}}}\nset verilog {{{(CASES / 'shift_register.v').resolve()}}}\n"
                   f"set vcd {{{vcd.resolve()}}}\nset debug {int(debug)}\n"
                   f"source {{{(CASES / 'power.tcl').resolve()}}}\n")
    proc = subprocess.run([require_tool("sta"), "-no_init", "-no_splash", "-exit", str(run)], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    (folder / f"{run.stem}.log").write_text(out)
    if proc.returncode != 0:
        raise UchargeError(f"sta exited {proc.returncode} on {run}: {out[-400:]}")
    bad = [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    if bad:
        raise UchargeError(f"sta on {run}: {bad[0]}")
    return out


def sta_version() -> str:
    out = subprocess.run([require_tool("sta"), "-version"], capture_output=True, text=True, timeout=60).stdout.strip()
    if not out:
        raise UchargeError("sta -version printed nothing")
    return out


_NUM      = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
_FIND     = re.compile(r"^power: find power (\S+)$")
_HEAD     = re.compile(rf"^power: internal (input|output) (\S+)/(\S+) cap {_NUM}$")
_COLUMNS  = re.compile(r"^power:\s+when\s+act/ns\s+duty\s+(?:wgt\s+)?energy\s+power$")
_IN_LINE  = re.compile(rf"^power:\s+(\S+)\s+(?:(\S+)\s+)?({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+(\S+)$")
_OUT_LINE = re.compile(rf"^power:\s*(\S+) -> (\S+)\s+(?:(\S+)\s+)?({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+"
                      rf"({_NUM})\s+(\S+)$")
_SW_LINE  = re.compile(rf"^power: switching \S+/(\S+) activity = ({_NUM}) volt = ({_NUM}) ({_NUM})$")
_LEAK     = re.compile(rf"^power: leakage \S+ \S+ (?:\S+ )?{_NUM} \* {_NUM}$|^power: leakage \S+/\S+ {_NUM}$")


def debug_groups(text: str) -> dict:
    """OpenSTA's power per internal_power group, from the trace of `sta::set_debug power 2`."""
    # {(instance, pin, group index): {related_pin, when, density, duty, energy, power}}, density in transitions
    # per second and weight added on an output group, and {(instance, 'switching', pin): {power}}.
    # A 'power:' line of a form that OpenSTA 3.1 does not print raises.
    out: dict = {}
    inst = pin = kind = None
    count: dict = {}
    for line in text.splitlines():
        if not line.startswith("power:"):
            continue
        m = _FIND.match(line)
        if m:
            inst, kind = m.group(1), None
            continue
        m = _HEAD.match(line)
        if m:
            if m.group(2) != inst:
                raise UchargeError(f"OpenSTA debug: {line!r} inside instance {inst}")
            kind, pin = m.group(1), m.group(3)
            continue
        if _COLUMNS.match(line) or _LEAK.match(line):
            continue
        m = _SW_LINE.match(line)
        if m and inst is not None:
            out[(inst, "switching", m.group(1))] = {"power": float(m.group(4))}
            kind = None
            continue
        m = _OUT_LINE.match(line) if kind == "output" else _IN_LINE.match(line) if kind == "input" else None
        if m is None:
            raise UchargeError(f"OpenSTA debug line not understood: {line!r}")
        k = count.setdefault((inst, pin), 0)
        count[(inst, pin)] = k + 1
        if kind == "input":
            if m.group(1) != pin:
                raise UchargeError(f"OpenSTA debug: {line!r} under pin {inst}/{pin}")
            out[(inst, pin, k)] = {"related_pin": None, "when": m.group(2), "density": float(m.group(3)) * 1e9,
                                   "duty": float(m.group(4)), "energy": float(m.group(5)),
                                   "power": float(m.group(6))}
        else:
            if m.group(2) != pin:
                raise UchargeError(f"OpenSTA debug: {line!r} under pin {inst}/{pin}")
            out[(inst, pin, k)] = {"related_pin": m.group(1), "when": m.group(3),
                                   "density": float(m.group(4)) * 1e9, "duty": float(m.group(5)),
                                   "weight": float(m.group(6)), "energy": float(m.group(7)),
                                   "power": float(m.group(8))}
    if not out:
        raise UchargeError("no OpenSTA power debug lines")
    return out


def same_function(a: str | None, b: str | None) -> bool:
    if a is None or b is None:
        return a is None and b is None
    ea, eb = Expr(a), Expr(b)
    names = sorted(ea.names() | eb.names())
    return all(ea(dict(zip(names, c))) == eb(dict(zip(names, c)))
               for c in itertools.product((0, 1), repeat=len(names)))


# ------------------------------------------------------------------------------------------------------------
# The study
# ------------------------------------------------------------------------------------------------------------


def simulate(netlist: str, stimulus: Stimulus = RANDOM) -> dict:
    """Deck, ngspice run, logic walk and the measured times and slews of every net change."""
    kit = Kit()
    header = kit.header(CORNER)
    setups, ports, cells = {}, {}, {}
    for short in sorted({s for _, s, _ in INSTANCES}):
        name = kit.cell_name(short)
        setups[short] = setup_for(kit, netlist, CORNER, name)
        ports[short] = subckt_ports(setups[short].netlist, name)
        cells[short] = load_cell(short, kit_ports=ports[short])
    instances = design(cells)
    st = setups["dfxtp_1"]
    vdd = st.vdd
    th = dict(header.thresholds)
    for kind in ("input", "output", "slew_lower", "slew_upper"):
        if th[f"{kind}_threshold_pct_rise"] != th[f"{kind}_threshold_pct_fall"]:
            raise UchargeError(f"{header.path}: {kind} thresholds differ for rise and fall; this study takes one")

    pattern = stimulus_pattern(stimulus)
    initial, ramps = input_ramps(pattern, stimulus.gate_low_from)
    if stimulus == QUIET:
        check_every(d_ramp_times(ramps), QUIET_EVERY, "quiet-data stimulus")
    pwls = pwl_points(initial, ramps, header, vdd)
    vectors = vectors_of(instances)
    text = deck_text(st.setup_text(), {s: setups[s].netlist for s in setups}, ports, instances, pwls, vdd, vectors,
                     stimulus)
    raw, folder, seconds = run_deck(text, vectors, BUILD / netlist)

    # initial state from the operating point
    t = raw.time
    nets0 = {}
    for n in NETS:
        v0 = float(raw[f"v({n.lower()})"][0])
        if 0.1 * vdd < v0 < 0.9 * vdd:
            raise UchargeError(f"net {n} starts at {v0:.3f} V, between the rails")
        nets0[n] = int(v0 > vdd / 2)
    for p in INPUTS:
        if nets0[p] != initial[p]:
            raise UchargeError(f"input {p} starts at {nets0[p]} in ngspice, {initial[p]} in the stimulus")

    # walk and measured times
    half = {v: ramp_half_time(header, vdd, bool(v), th["input_threshold_pct_rise"]) for v in (0, 1)}
    changes, events = walk(instances, nets0, [(t0 + half[v], p, v) for t0, p, v in ramps])
    measured = {}
    for n in NETS:
        level = th[f"{'input' if n in INPUTS else 'output'}_threshold_pct_rise"] / 100 * vdd
        measured[n] = crossings(t, raw[f"v({n.lower()})"], level)
    times = timed(changes, measured)
    check_boundaries(times, stimulus.windows)
    derate = float(header.slew_derate)
    measured_slews = [slew_of(t, raw[f"v({ch['net'].lower()})"], times[k], "rise" if ch["value"] else "fall", th,
                              derate, vdd) for k, ch in enumerate(changes)]
    slews = [SLEW if ch["net"] in INPUTS else measured_slews[k] for k, ch in enumerate(changes)]
    return {"netlist": netlist, "stimulus": stimulus, "windows": stimulus.windows, "raw": raw, "folder": folder,
            "instances": instances, "cells": cells, "vdd": vdd,
            "nets0": nets0, "changes": changes, "events": events, "times": times, "slews": slews,
            "measured_slews": measured_slews, "pattern": pattern, "deck": folder / "deck.sp",
            "netlists": {s: setups[s].netlist for s in setups}, "ngspice_s": seconds}


def liberty_figures(run: dict, lib: str) -> dict:
    """Energy per window and instance from the Liberty, event by event, with the part of every group."""
    instances, cells = run["instances"], run["cells"]
    powers = {s: read_cell_power(lib, c.name) for s, c in cells.items()}
    caps = {s: pin_caps(lib, c) for s, c in cells.items()}
    leaks = {s: leakage_groups(lib, c) for s, c in cells.items()}
    loads = net_loads(instances, caps)
    energies = event_energies(instances, run["events"], run["changes"], run["slews"], powers, loads, run["vdd"])
    out = {}
    for w in run["windows"]:
        a, b = window(w)
        per = {i.name: {"events_j": 0.0, "leakage_j": 0.0, "count": 0, "parts": {}} for i in instances}
        for ev, (e, parts) in zip(run["events"], energies):
            if a <= run["times"][ev["change"]] < b:
                d = per[ev["instance"]]
                d["events_j"] += e
                d["count"] += 1
                for key, part in parts:
                    c = d["parts"].setdefault(key, [0, 0.0])
                    c[0] += 1
                    c[1] += part
        for i in instances:
            line = state_timeline(i, run["nets0"], run["changes"], run["times"])
            per[i.name]["leakage_j"] = leakage_energy(leaks[i.cell.short], line, a, b)
        out[w] = per
    functions = {s: output_functions(lib, c) for s, c in cells.items()}
    return {"windows": out, "powers": powers, "loads": loads, "functions": functions}


def ngspice_figures(run: dict) -> dict:
    out = {}
    for w in run["windows"]:
        a, b = window(w)
        out[w] = {i.name: window_energy(run["raw"], i.source, run["vdd"], a, b) for i in run["instances"]}
    return out


def write_cases(runs: list[dict]) -> None:
    CASES.mkdir(parents=True, exist_ok=True)
    files = [("shift_register.v", verilog_text()), ("power.tcl", tcl_text())]
    files += [(r["stimulus"].file, stimulus_text(r["pattern"], r["stimulus"])) for r in runs]
    for name, text in files:
        p = CASES / name
        if not p.is_file() or p.read_text() != text:
            p.write_text(text)
    for r in runs:
        check_stimulus_file(CASES / r["stimulus"].file, r["pattern"], r["stimulus"])


def vcd_path(netlist: str, name: str) -> Path:
    return CASES / f"{netlist}_{name}.vcd"


def check_vcd(path: Path, instances: list[Instance]) -> int:
    """Signal count of a written VCD, read back; every top port and instance pin must be in it."""
    vcd = read_vcd(path)
    need = [f"{SCOPE}/{p}" for p in INPUTS + [OUTPUT]]
    need += [f"{SCOPE}/{i.name}/{p}" for i in instances for p in i.cell.pins]
    require_signals(vcd, need, str(path))
    return len(vcd["signals"])


def check_quiet_vcd(path: Path) -> int:
    """Changes of D in a quiet-data VCD, which must lie QUIET_EVERY periods apart."""
    vcd = read_vcd(path)
    require_signals(vcd, [f"{SCOPE}/D"], str(path))
    times = [t for t, _ in vcd["signals"][f"{SCOPE}/D"][1]]
    check_every(times, QUIET_EVERY, str(path))
    return len(times)


def opensta_figures(run: dict, lib: Path, debug: bool = True, tag: str = "lib") -> dict:
    """OpenSTA's report_power per window from the VCD of that window, and with `debug` its power per group."""
    out = {}
    for w in run["windows"]:
        a, b = window(w)
        waves = pin_waves(run["instances"], run["nets0"], run["changes"], run["times"], a, b)
        check_pins(waves, run["instances"])
        vcd = vcd_path(run["netlist"], w)
        write_vcd(vcd, waves, a, b, SCOPE, comment=f"Generated by {GENERATOR} from the {run['netlist']} ngspice run "
                  f"({WINDOW_TEXT[w]}); do not edit.")
        n_signals = check_vcd(vcd, run["instances"])
        if run["stimulus"] == QUIET:
            check_quiet_vcd(vcd)
        text = run_sta(lib, vcd, False, run["folder"], tag)
        annotated(text, n_signals)
        report = parse_report_power(text)
        out[w] = {"report": report, "vcd": vcd}
        if debug:
            trace = run_sta(lib, vcd, True, run["folder"], tag)
            if parse_report_power(trace)["total"] != report["total"]:
                raise UchargeError(f"{w}: report_power with the debug trace differs from the one without")
            out[w]["groups"] = debug_groups(trace)
    return out


# ------------------------------------------------------------------------------------------------------------
# Group by group
# ------------------------------------------------------------------------------------------------------------


def group_counts(run: dict, powers: dict, a: float, b: float) -> dict:
    """Transitions inside [a, b] that each internal_power group covers: {(instance, pin, index): {rise, fall}}."""
    by_name = {i.name: i for i in run["instances"]}
    out = {}
    for i in run["instances"]:
        for pin, spec in powers[i.cell.short]["pins"].items():
            for k in range(len(spec["groups"])):
                out[(i.name, pin, k)] = {"rise": 0, "fall": 0}
    for ev in run["events"]:
        if not a <= run["times"][ev["change"]] < b:
            continue
        inst = by_name[ev["instance"]]
        pins = powers[inst.cell.short]["pins"]
        for k, g in enumerate(pins.get(ev["pin"], {"groups": []})["groups"]):
            if g["related_pin"] is None and holds(g["when"], ev["state"]):
                out[(inst.name, ev["pin"], k)][ev["edge"]] += 1
        for o, oedge in ev["switching"]:
            for k, g in enumerate(pins[o]["groups"]):
                if g["related_pin"] == ev["pin"] and holds(g["when"], ev["state"]):
                    out[(inst.name, o, k)][oedge] += 1
    return out


CATEGORIES = {
    "output_function": "output groups whose output function contains the related pin",
    "output_when":     "other output groups",
    "clock_when":      "input groups whose `when` names the clock pin",
    "state_when":      "other input groups",
}


def category(cell: Cell, functions: dict[str, str], pin: str, group: dict) -> str:
    """How OpenSTA weights the group: see CATEGORIES."""
    if group["related_pin"] is not None:
        if group["related_pin"] in Expr(functions[pin]).names():
            return "output_function"
        return "output_when"
    names = Expr(group["when"]).names() if group["when"] else set()
    return "clock_when" if names & set(cell.clock_pins) else "state_when"


def group_rows(run: dict, lf: dict, sta_window: dict, w: str) -> list[dict]:
    """Liberty event by event against OpenSTA's debug trace, one row per internal_power group."""
    a, b = window(w)
    span = b - a
    counts = group_counts(run, lf["powers"], a, b)
    groups = sta_window["groups"]
    rows = []
    for i in run["instances"]:
        parts = lf["windows"][w][i.name]["parts"]
        power = lf["powers"][i.cell.short]
        sta_sum = sta_abs = 0.0
        for pin, spec in power["pins"].items():
            listed = sorted(k for (n, p, k) in [g for g in groups if g[1] != "switching"] if n == i.name and p == pin)
            if listed != list(range(len(spec["groups"]))):
                raise UchargeError(f"{w}: OpenSTA traced groups {listed} of {i.name}/{pin}; the Liberty has "
                                   f"{len(spec['groups'])}")
            for k, g in enumerate(spec["groups"]):
                s = groups[(i.name, pin, k)]
                if s["related_pin"] != g["related_pin"] or not same_function(s["when"], g["when"]):
                    raise UchargeError(f"{w}: OpenSTA group {k} of {i.name}/{pin} is {s['related_pin']} when "
                                       f"{s['when']}; the Liberty's is {g['related_pin']} when {g['when']}")
                lib_j = sum(parts.get((pin, k, e), [0, 0.0])[1] for e in ("rise", "fall"))
                n = counts[(i.name, pin, k)]["rise"] + counts[(i.name, pin, k)]["fall"]
                rate_sta = s["density"] * s.get("weight", s["duty"])
                rows.append({
                    "category": category(i.cell, lf["functions"][i.cell.short], pin, g), "instance": i.name,
                    "pin": pin, "index": k, "related_pin": g["related_pin"], "when": g["when"],
                    "edges": "/".join(e for e in ("rise", "fall") if g.get(f"{e}_power") is not None),
                    "count": n, "rises": counts[(i.name, pin, k)]["rise"], "rate_event": n / span,
                    "rate_sta": rate_sta, "duty": s["duty"],
                    "weight": s.get("weight"), "density": s["density"],
                    "energy_event": lib_j / n if n else None, "energy_sta": s["energy"],
                    "lib_w": lib_j / span, "sta_w": s["power"],
                    "rate_part_w": s["power"] - n / span * s["energy"],
                    "energy_part_w": n / span * s["energy"] - lib_j / span,
                })
                sta_sum += s["power"]
                sta_abs += abs(s["power"])
        reported = sta_window["report"]["instances"][i.name]["internal_w"]
        # the trace prints three digits per group
        if abs(sta_sum - reported) > 5e-3 * sta_abs + 1e-12 * max(abs(reported), 1e-6):
            raise UchargeError(f"{w}: OpenSTA's traced groups of {i.name} sum to {sta_sum:.4g} W, its report_power "
                               f"internal power is {reported:.4g} W")
    return rows


def split_difference(run: dict, lf: dict, sta_window: dict, rows: list[dict], w: str) -> dict:
    """OpenSTA less Liberty event by event over window w in watts, split in four parts that sum to it."""
    a, b = window(w)
    span = b - a
    per = lf["windows"][w]
    sw_lib = sum(p for d in per.values() for key, (_, p) in d["parts"].items() if key[0] == "switching") / span
    leak_lib = sum(d["leakage_j"] for d in per.values()) / span
    rep = sta_window["report"]["instances"]
    sw_sta = sum(rep[i.name]["switching_w"] for i in run["instances"])
    leak_sta = sum(rep[i.name]["leakage_w"] for i in run["instances"])
    internal_sta = sum(rep[i.name]["internal_w"] for i in run["instances"])
    internal_lib = sum(r["lib_w"] for r in rows)
    rate = sum(r["rate_part_w"] for r in rows)
    balanced = sum(r["energy_part_w"] for r in rows if 2 * r["rises"] == r["count"])
    mixed = sum(r["energy_part_w"] for r in rows if 2 * r["rises"] != r["count"])
    # the traced group powers carry three digits; what they miss of report_power goes with the energies
    rounding = internal_sta - sum(r["sta_w"] for r in rows)
    return {"rate_w": rate, "energy_w": balanced + mixed + rounding, "balanced_w": balanced, "mixed_w": mixed,
            "rounding_w": rounding, "switching_w": sw_sta - sw_lib, "leakage_w": leak_sta - leak_lib,
            "internal_lib_w": internal_lib, "internal_sta_w": internal_sta}


# ------------------------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------------------------

SMALL_W     = 0.01e-6   # below this ngspice power an error is given in nW, not in percent
GROUP_FLOOR = 0.1e-6    # least weights part of a group listed in the report, watts


def pct(x: float, ref: float) -> str:
    if abs(ref) < SMALL_W:
        return f"{(x - ref) * 1e9:+.2f} nW"
    return f"{(x / ref - 1) * 100:+.1f} %"


def uw(x: float) -> str:
    if abs(x) < 0.5e-11:
        return "0.000"
    return f"{x * 1e6:.5f}" if abs(x) < SMALL_W else f"{x * 1e6:.3f}"


def library_line(lib: Path) -> str:
    """The Liberty file, when it was written and its SHA-256."""
    stamp = datetime.fromtimestamp(lib.stat().st_mtime, tz=timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    digest = hashlib.sha256(lib.read_bytes()).hexdigest()[:12]
    first = lib.read_text().splitlines()[0].strip()
    m = re.search(r"Command: (.+?) \*/$", first)
    by = f" by `{m.group(1)}`" if m else ""
    sample = f"liberty/{lib.name}"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    shown = subprocess.run(["git", "show", f"HEAD:{sample}"], capture_output=True)
    same = head and shown.returncode == 0 and shown.stdout == lib.read_bytes()
    # The committed sample's file time is that of the checkout, so its commit is named instead.
    if same and _relative(lib) == sample:
        last = subprocess.run(["git", "log", "-1", "--format=%h", "--", sample], capture_output=True,
                              text=True).stdout.strip()
        return f"{sample} (SHA-256 {digest}{by}, as committed at commit {last or head})"
    also = f", the same bytes as {sample} at commit {head}" if same else ""
    return f"{_relative(lib)} (SHA-256 {digest}, written {stamp}{by}{also})"


def _relative(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def cycle_power(run: dict, inst: Instance, k: int) -> float:
    """ngspice supply power of one instance over cycle k."""
    a = rise_time(k) + CYCLE_START * PERIOD
    return window_energy(run["raw"], inst.source, run["vdd"], a, a + PERIOD) / PERIOD


def totals(run: dict, ng: dict, lf: dict, sta: dict, w: str) -> dict:
    a, b = window(w)
    span = b - a
    per = lf["windows"][w]
    out = {"ngspice": {i.name: ng[w][i.name] / span for i in run["instances"]},
           "liberty": {n: (d["events_j"] + d["leakage_j"]) / span for n, d in per.items()},
           "sta": {n: r["total_w"] for n, r in sta[w]["report"]["instances"].items()}}
    for k in out:
        out[k]["total"] = sum(v for n, v in out[k].items())
    reported = sta[w]["report"]["total"]["total_w"]
    if abs(out["sta"]["total"] - reported) > 1e-5 * reported:
        raise UchargeError(f"{w}: OpenSTA's instances sum to {out['sta']['total']:.6g} W, its total is "
                           f"{reported:.6g} W")
    out["sta"]["total"] = reported
    return out


def write_report(path: Path, command: str, lib: Path, baseline: tuple | None, run: dict, ng: dict, lf: dict,
                 sta: dict, base: dict | None, quiet: dict) -> dict:
    tot = {w: totals(run, ng, lf, sta, w) for w in WINDOWS}
    rows = {w: group_rows(run, lf, sta[w], w) for w in WINDOWS}
    split = {w: split_difference(run, lf, sta[w], rows[w], w) for w in WINDOWS}
    gated = tot["gated"]
    gated_err = (gated["sta"]["total"] / gated["ngspice"]["total"] - 1) * 100
    L = []
    L.append(f"Generated by `{command}`; do not edit. Written at commit {git_head()}.")
    L.append("")
    L.append("# OpenSTA power of a gated shift register against ngspice")
    L.append("")

    L.append("## 1. Design")
    L.append("")
    L.append("The design is a 4-bit shift register of dfxtp_1 whose clock is gated by one dlclkp_2. It is simulated "
             "at transistor level in ngspice with the kit's plain SPICE netlists and given to OpenSTA with a VCD of "
             "the same activity. The stimulus is listed below, and a second run with quiet data is described in "
             "section 6.")
    L.append("")
    L.append("| item | value |")
    L.append("|---|---|")
    L.append("| clock gate | u_cg (dlclkp_2), CLK and GATE from the ports, GCLK on net gclk |")
    L.append("| flip-flops | u_ff0 to u_ff3 (dfxtp_1) clocked by gclk, D of u_ff0 from port D, each Q to the next D, "
             "Q of u_ff3 on port Q |")
    L.append(f"| clock | {PERIOD * 1e9:g} ns period, 50 % duty, {SLEW * 1e12:g} ps transitions on every input "
             f"(the kit's driver waveform) |")
    L.append(f"| cycles | {PREAMBLE} settling cycles, then cycles 0 to {CYCLES - 1} |")
    L.append(f"| GATE | high for cycles 0 to {GATED_FROM - 1}, low for cycles {GATED_FROM} to {CYCLES - 1} |")
    L.append(f"| D | a fixed random pattern (Python `random.Random({SEED})`), changed {DATA_AT * 100:g} % of a "
             f"period after the clock rise |")
    L.append(f"| load | {Q_LOAD * 1e15:g} fF on Q of u_ff3, and only pin capacitances on every other net |")
    L.append(f"| corner | {CORNER}, VDD {run['vdd']:g} V |")
    L.append(f"| windows | cycle k spans the {abs(CYCLE_START) * PERIOD * 1e12:g} ps before its clock rise to the "
             f"same point of cycle k + 1 |")
    L.append("")

    L.append("## 2. Runs")
    L.append("")
    L.append("Every figure of this report comes from the runs below.")
    L.append("")
    L.append("| run | what |")
    L.append("|---|---|")
    L.append(f"| command | `{command}` |")
    for r, what in ((run, "random data"), (quiet["run"], "quiet data (section 6)")):
        L.append(f"| ngspice, {what} | one transient of {t_stop() * 1e9:g} ns (maximum step {TMAX * 1e12:g} ps, "
                 f"Gear integration, one supply per instance) that took {r['ngspice_s']:.0f} s, deck "
                 f"{_relative(r['deck'])} |")
    L.append(f"| Liberty | {library_line(lib)} |")
    L.append(f"| OpenSTA | version {sta_version()} (`sta -version`) with `read_liberty`, `read_verilog`, `read_vcd "
             f"-scope {SCOPE}` and `report_power`, a propagated clock, and the debug trace of "
             f"`sta::set_debug power 2` |")
    vcds = [vcd_path(run["netlist"], w).name for w in list(WINDOWS) + list(QUIET_WINDOWS)]
    L.append(f"| inputs | {RANDOM.file} and {QUIET.file}, shift_register.v, power.tcl and one VCD per window "
             f"({', '.join(vcds)}) in tests/cases/opensta_power |")
    if baseline is not None:
        L.append(f"| earlier Liberty | {baseline[1]} at commit {baseline[2]}, read with `git show` |")
    L.append("")
    L.append("The three figures of a window are made as follows:")
    L.append("")
    L.append("- The ngspice figure is the charge drawn from each instance's supply over the window, times VDD, "
             "divided by the window's length.")
    L.append("- The Liberty event by event adds, for every transition of an instance pin, the internal_power "
             "groups whose `when` holds in the state before it and 1/2 C VDD^2 per output transition. A table is "
             "looked up at the transition measured in ngspice and at the load of the Liberty pin capacitances "
             "(plus the port load). The leakage_power of each state is added for the time it is held.")
    L.append("- The OpenSTA figure is `report_power` with the window's VCD.")
    L.append("")
    L.append("## 3. Power per window")
    L.append("")
    L.append("The table gives the average supply power of the whole design. Errors are against ngspice.")
    L.append("")
    L.append("| window | ngspice (uW) | Liberty event by event (uW) | error | OpenSTA report_power (uW) | error |")
    L.append("|---|---|---|---|---|---|")
    for w in WINDOWS:
        t = tot[w]
        L.append(f"| {WINDOW_TEXT[w]} | {uw(t['ngspice']['total'])} | {uw(t['liberty']['total'])} | "
                 f"{pct(t['liberty']['total'], t['ngspice']['total'])} | {uw(t['sta']['total'])} | "
                 f"{pct(t['sta']['total'], t['ngspice']['total'])} |")
    L.append("")
    verdict = "is met" if abs(gated_err) <= 10.0 else "is not met"
    L.append(f"The acceptance bound of 10 % on the OpenSTA error of the gated window {verdict} "
             f"({gated_err:+.1f} %). The OpenSTA error is "
             f"{pct(tot['active']['sta']['total'], tot['active']['ngspice']['total'])} in the window of "
             f"{WINDOW_TEXT['active']} and {pct(tot['all']['sta']['total'], tot['all']['ngspice']['total'])} over "
             f"{WINDOW_TEXT['all']}, and section 5 gives the causes.")
    if base is not None:
        L.append("")
        L.append("The earlier Liberty, read by OpenSTA with the same VCDs, gives the following totals.")
        L.append("")
        L.append("| window | ngspice (uW) | OpenSTA report_power, earlier Liberty (uW) | error |")
        L.append("|---|---|---|---|")
        for w in WINDOWS:
            ref = tot[w]["ngspice"]["total"]
            got = base[w]["report"]["total"]["total_w"]
            L.append(f"| {WINDOW_TEXT[w]} | {uw(ref)} | {uw(got)} | {pct(got, ref)} |")
    L.append("")

    L.append("## 4. Power per instance")
    L.append("")
    L.append("The table splits each window by instance. The ngspice figure of an instance includes the charging "
             "of the net it drives.")
    L.append("")
    L.append("| window | instance | ngspice (uW) | Liberty event by event (uW) | error | OpenSTA (uW) | error |")
    L.append("|---|---|---|---|---|---|---|")
    for w in WINDOWS:
        t = tot[w]
        for i in run["instances"]:
            n = i.name
            L.append(f"| {WINDOW_TEXT[w]} | {n} ({i.cell.short}) | {uw(t['ngspice'][n])} | {uw(t['liberty'][n])} | "
                     f"{pct(t['liberty'][n], t['ngspice'][n])} | {uw(t['sta'][n])} | "
                     f"{pct(t['sta'][n], t['ngspice'][n])} |")
    L.append("")

    idle = [i for i in run["instances"] if lf["windows"]["gated"][i.name]["count"] == 0]
    if idle:
        c0, c1 = WINDOWS["gated"]
        gated_span = window("gated")[1] - window("gated")[0]
        first = {i.name: cycle_power(run, i, c0) for i in idle}
        last = {i.name: cycle_power(run, i, c1 - 1) for i in idle}
        L.append(f"Note that {', '.join(i.name for i in idle)} make no transition in the window of "
                 f"{WINDOW_TEXT['gated']}. Their ngspice supply power falls from cycle to cycle there, from "
                 + ", ".join(f"{first[n] * 1e9:.2f}" for n in first) + f" nW in cycle {c0} to "
                 + ", ".join(f"{last[n] * 1e9:.2f}" for n in last) + f" nW in cycle {c1 - 1}, against a leakage of "
                 + ", ".join(f"{lf['windows']['gated'][n]['leakage_j'] / gated_span * 1e12:.1f}" for n in first)
                 + " pW in the Liberty. This settling current after the last clock pulse is not modelled by the "
                   "Liberty.")
        L.append("")

    L.append("## 5. What OpenSTA's duty weighting leaves")
    L.append("")
    L.append("OpenSTA does not see the state of a cell at each transition. It gives every internal_power group the "
             "transition density of its pin from the VCD times a duty. For an input pin the duty is the share of "
             "time the group's `when` holds, and for an output pin it is a weight among the groups of that output. "
             "The Liberty event by event takes the state before each transition instead. The difference of OpenSTA "
             "from the Liberty event by event is split into four parts, which sum to it:")
    L.append("")
    L.append("- The group weights part is, for each internal_power group, OpenSTA's power less its own energy per "
             "transition times the rate of the transitions the group covers in the activity.")
    L.append("- The group energies part is that rate times the difference of OpenSTA's energy per transition (the "
             "mean of its rise and fall tables at the slews it computes) from the Liberty's mean over the "
             "transitions covered.")
    L.append("- The switching and leakage parts are OpenSTA's figures less those of the Liberty event by event.")
    L.append("")
    L.append("The split is given below in uW, with the part of the group weights also as a share of the ngspice "
             "power.")
    L.append("")
    L.append("| window | OpenSTA less Liberty | group weights | share of ngspice | group energies | switching | "
             "leakage |")
    L.append("|---|---|---|---|---|---|---|")
    for w in WINDOWS:
        sp, t = split[w], tot[w]
        L.append(f"| {WINDOW_TEXT[w]} | {uw(t['sta']['total'] - t['liberty']['total'])} | {uw(sp['rate_w'])} | "
                 f"{sp['rate_w'] / t['ngspice']['total'] * 100:+.1f} % | {uw(sp['energy_w'])} | "
                 f"{uw(sp['switching_w'])} | {uw(sp['leakage_w'])} |")
    L.append("")
    L.append("The group weights part is split by the kind of group in the next table (uW).")
    L.append("")
    L.append("| window | " + " | ".join(CATEGORIES.values()) + " |")
    L.append("|---|" + "---|" * len(CATEGORIES))
    for w in WINDOWS:
        by = {c: sum(r["rate_part_w"] for r in rows[w] if r["category"] == c) for c in CATEGORIES}
        L.append(f"| {WINDOW_TEXT[w]} | " + " | ".join(uw(by[c]) for c in CATEGORIES) + " |")
    L.append("")
    L += duty_text(run, lf["functions"], rows, tot)
    L.append("")
    sp = split["active"]
    balanced = [r for r in rows["active"] if r["count"] and 2 * r["rises"] == r["count"]]
    example = ""
    falls = [ev["state"] for ev in run["events"]
             if (ev["instance"], ev["pin"], ev["edge"]) == ("u_ff0", "CLK", "fall")]
    if falls and all(st["D"] == st["Q"] for st in falls):
        example = (" (at every falling clock edge of u_ff0, for instance, D equals Q, so its clock groups of the "
                   "states D = Q cover more falls than rises)")
    if balanced:
        worst_e = max(abs(r["energy_sta"] - r["energy_event"]) for r in balanced)
        even = (f"The {len(balanced)} groups whose covered transitions are half rises and half falls give "
                f"{uw(sp['balanced_w'])} uW. Their OpenSTA energy per transition differs from the Liberty's at the "
                f"measured slews by {worst_e * 1e15:.2f} fJ at most, which is the effect of the slews OpenSTA "
                f"computes.")
    else:
        even = "No group covers half rises and half falls, so the effect of OpenSTA's slews is not separated."
    L.append(f"Of the group energies part in the window of {WINDOW_TEXT['active']}, {uw(sp['mixed_w'])} uW come "
             f"from groups whose covered transitions are not half rises and half falls, which the mean of the "
             f"two tables assumes{example}. {even}")
    L.append("")
    L.append(f"The groups whose weights move OpenSTA's power by {GROUP_FLOOR * 1e6:g} uW or more in the window of "
             f"{WINDOW_TEXT['active']} are listed below, from the debug trace. A rate is in transitions per ns. "
             f"The events' rate counts the transitions in the window that the group covers, and OpenSTA's rate is "
             f"its density times the duty (input pins) or times the weight (output pins). An energy is per "
             f"transition, in fJ, and the Liberty has none where the group covers no transition. Note that no group "
             f"moves OpenSTA's power by more than {max(abs(r['rate_part_w']) for r in rows['gated']) * 1e6:.3f} uW in "
             f"the window of "
             f"{WINDOW_TEXT['gated']}.")
    L.append("")
    L.append("| group | Liberty tables | rate, events | rate, OpenSTA | energy, Liberty | energy, OpenSTA | "
             "weights part (uW) |")
    L.append("|---|---|---|---|---|---|---|")
    for r in rows["active"]:
        if abs(r["rate_part_w"]) < GROUP_FLOOR:
            continue
        e_lib = "-" if r["energy_event"] is None else f"{r['energy_event'] * 1e15:.2f}"
        L.append(f"| {group_name(r)} | {r['edges']} | {r['rate_event'] * 1e-9:.4f} | {r['rate_sta'] * 1e-9:.4f} | "
                 f"{e_lib} | {r['energy_sta'] * 1e15:.2f} | {uw(r['rate_part_w'])} |")
    L.append("")
    figures = quiet_figures(quiet)
    L += quiet_text(quiet, figures, baseline is not None)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L).rstrip("\n") + "\n")
    return {"totals": tot, "rows": rows, "split": split, "gated_error_pct": gated_err, "quiet": figures}


def group_name(r: dict) -> str:
    where = f"{r['instance']}/{r['pin']}"
    if r["related_pin"]:
        where += f" from {r['related_pin']}"
    # a bar inside a Markdown table cell must be escaped, code span or not
    return where + (f" when `{r['when']}`".replace("|", "\\|") if r["when"] else "")


def and_list(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def duty_text(run: dict, functions: dict, rows: dict, tot: dict) -> list[str]:
    """The causes of the group weights part in the window with GATE high, with their figures."""
    w = "active"
    ref = tot[w]["ngspice"]["total"]
    active = rows[w]
    out = [f"In the window of {WINDOW_TEXT[w]} the part has the following causes:", ""]

    def share(x: float) -> str:
        return f"{x * 1e6:+.3f} uW ({x / ref * 100:+.1f} % of ngspice)"

    gclk = [r for r in active if r["category"] == "output_function"]
    for inst in sorted({r["instance"] for r in gclk}):
        mine = [r for r in gclk if r["instance"] == inst]
        if len(mine) < 2:
            continue
        pin, rel = mine[0]["pin"], mine[0]["related_pin"]
        covered = [r for r in mine if r["count"]]
        idle = [r for r in mine if not r["count"]]
        duties = sorted({f"{r['duty']:.3f}" for r in mine})
        weights = sorted({f"{r['weight']:.3f}" for r in mine})
        short = next(i for i in run["instances"] if i.name == inst).cell.short
        text = (f"- The groups of {inst}/{pin} from {rel} ("
                + " and ".join(f"when `{r['when']}`" for r in mine) + f") are given the duty {' and '.join(duties)} "
                f"and the weight {' and '.join(weights)} in the trace. The output function "
                f"`{functions[short][pin]}` contains {rel}. OpenSTA then takes the duty from the function's "
                f"sensitivity to {rel} and does not read the `when`, and the groups share the {pin} transitions "
                f"equally.")
        if covered and idle:
            text += (f" All {sum(r['count'] for r in covered)} transitions of the window are covered by "
                     + " and ".join(f"`{r['when']}`" for r in covered) + ". The share given to "
                     + " and ".join(f"`{r['when']}`" for r in idle) + " (energy "
                     + " and ".join(f"{r['energy_sta'] * 1e15:.2f} fJ" for r in idle) + " against "
                     + " and ".join(f"{r['energy_sta'] * 1e15:.2f} fJ" for r in covered) + ") makes "
                     + share(sum(r["rate_part_w"] for r in mine)) + ".")
        else:
            text += f" This makes {share(sum(r['rate_part_w'] for r in mine))}."
        out.append(text)

    clock = [r for r in active if r["category"] == "clock_when"]
    if clock:
        duties = sorted({f"{r['duty']:.2f}" for r in clock})
        under: dict[str, list[str]] = {}
        for inst, pin in sorted({(r["instance"], r["pin"]) for r in clock}):
            held = sorted({r["when"] for r in clock if (r["instance"], r["pin"]) == (inst, pin) and r["count"]})
            under.setdefault(" and ".join(f"`{h}`" for h in held) or "no group", []).append(f"{inst}/{pin}")
        out.append("- Input groups keyed on the clock pin are weighted by the share of time the clock is high or low "
                   f"in the VCD (the trace gives them the duty {' and '.join(duties)}), not by the clock state at "
                   "each transition. In this window "
                   + ", and ".join(f"every transition of {and_list(pins)} is covered by {h}"
                                   for h, pins in sorted(under.items()))
                   + ". This makes " + share(sum(r["rate_part_w"] for r in clock)) + ".")
    other = [r for r in active if r["category"] == "state_when"]
    if other:
        big = max(abs(r["rate_part_w"]) for r in other)
        out.append("- The other input groups are keyed on data and output states (the CLK groups of dfxtp_1 on D "
                   "and Q, the CLK groups of dlclkp_2 on GATE). OpenSTA computes their duty from the share of time "
                   "each named pin is high in the VCD, as if the pins were independent, and the state at each clock "
                   "edge differs from that because D and Q of a shift register are related. Single groups move by "
                   f"up to {big * 1e6:.3f} uW in either direction, and together they make "
                   + share(sum(r["rate_part_w"] for r in other)) + ".")
    rest = [r for r in active if r["category"] == "output_when"]
    if rest:
        out.append("- The other output groups make " + share(sum(r["rate_part_w"] for r in rest)) + ".")
    out.append("")
    g = rows["gated"]
    out.append(f"In the window of {WINDOW_TEXT['gated']} GCLK does not move, GATE is low throughout and the data "
               f"of u_ff0 moves with CLK low, as the duties say. The group weights part there is "
               f"{sum(r['rate_part_w'] for r in g) * 1e6:+.4f} uW.")
    return out


# ------------------------------------------------------------------------------------------------------------
# Quiet-data window
# ------------------------------------------------------------------------------------------------------------


def d_q_kind(when: str | None) -> str:
    """'equal' for a `when` that holds only with D = Q, 'differ' for one that holds only with D != Q."""
    if when is not None:
        expr = Expr(when)
        names = sorted(expr.names() | {"D", "Q"})
        held = [v for v in (dict(zip(names, c)) for c in itertools.product((0, 1), repeat=len(names))) if expr(v)]
        if held and all(v["D"] == v["Q"] for v in held):
            return "equal"
        if held and all(v["D"] != v["Q"] for v in held):
            return "differ"
    raise UchargeError(f"CLK-fall group when {when!r}: expected a `when` that holds only with D = Q or only with "
                       f"D != Q")


def d_change_cycles(pattern: list[int]) -> list[int]:
    """Cycles whose D ramp changes D, from D at the rising edge of cycles -PREAMBLE to CYCLES."""
    return [k for k in range(-PREAMBLE, CYCLES) if pattern[k + PREAMBLE + 1] != pattern[k + PREAMBLE]]


def clock_falls(run: dict, name: str, a: float, b: float) -> tuple[int, int]:
    """CLK falls of a flip-flop inside [a, b], and those of them with D = Q."""
    states = [ev["state"] for ev in run["events"] if (ev["instance"], ev["pin"], ev["edge"]) == (name, "CLK", "fall")
              and a <= run["times"][ev["change"]] < b]
    return len(states), sum(st["D"] == st["Q"] for st in states)


def fall_rows(run: dict, rows: list[dict], tot: dict, w: str) -> list[dict]:
    """Per dfxtp_1 instance, its CLK falls and its CLK-fall groups of D = Q and of D != Q over window w."""
    a, b = window(w)
    out = []
    for i in run["instances"]:
        if i.cell.short != "dfxtp_1":
            continue
        groups: dict[str, list[dict]] = {"equal": [], "differ": []}
        for r in rows:
            if (r["instance"], r["pin"], r["related_pin"], r["edges"]) == (i.name, "CLK", None, "fall"):
                groups[d_q_kind(r["when"])].append(r)
        if not groups["equal"] or not groups["differ"]:
            raise UchargeError(f"{w}: {i.name} has {len(groups['equal'])} CLK-fall groups of D = Q and "
                               f"{len(groups['differ'])} of D != Q; expected one or more of each")
        falls, equal = clock_falls(run, i.name, a, b)
        fall_diff = sum(r["sta_w"] - r["lib_w"] for r in groups["equal"] + groups["differ"])
        out.append({"instance": i.name, "falls": falls, "equal": equal,
                    "whens": [r["when"] for r in groups["differ"]], "duties": [r["duty"] for r in groups["differ"]],
                    "differ_lib_w": sum(r["lib_w"] for r in groups["differ"]),
                    "differ_sta_w": sum(r["sta_w"] for r in groups["differ"]),
                    "fall_diff_w": fall_diff, "ngspice_w": tot["ngspice"][i.name],
                    "rest_w": tot["sta"][i.name] - tot["liberty"][i.name] - fall_diff})
    if not out:
        raise UchargeError(f"{w}: no dfxtp_1 instance")
    return out


def largest_other(run: dict, rows: list[dict], w: str) -> dict:
    """The input group of dfxtp_1, other than the CLK-fall groups, whose OpenSTA less Liberty sums largest over
    the instances, with the transitions of its pin and edge and those on which its `when` holds."""
    a, b = window(w)
    flops = {i.name for i in run["instances"] if i.cell.short == "dfxtp_1"}
    by: dict[tuple, dict] = {}
    for r in rows:
        if r["instance"] not in flops or r["related_pin"] is not None or r["edges"] not in ("rise", "fall"):
            continue
        if (r["pin"], r["edges"]) == ("CLK", "fall"):
            continue
        key = (r["pin"], r["edges"], r["when"])
        d = by.setdefault(key, {"pin": r["pin"], "edge": r["edges"], "when": r["when"], "diff_w": 0.0, "duties": [],
                                "held": 0, "edges": 0})
        d["diff_w"] += r["sta_w"] - r["lib_w"]
        d["duties"].append(r["duty"])
        for ev in run["events"]:
            if ((ev["instance"], ev["pin"], ev["edge"]) == (r["instance"], r["pin"], r["edges"])
                    and a <= run["times"][ev["change"]] < b):
                d["edges"] += 1
                d["held"] += bool(holds(r["when"], ev["state"]))
    if not by:
        raise UchargeError(f"{w}: no input group of dfxtp_1 besides the CLK-fall groups")
    return max(by.values(), key=lambda d: abs(d["diff_w"]))


def quiet_figures(quiet: dict) -> dict:
    run, w = quiet["run"], "quiet"
    tot = totals(run, quiet["ng"], quiet["lf"], quiet["sta"], w)
    rows = group_rows(run, quiet["lf"], quiet["sta"][w], w)
    return {"totals": tot, "falls": fall_rows(run, rows, tot, w), "other": largest_other(run, rows, w),
            "base_w": quiet["base"][w]["report"]["total"]["total_w"] if quiet["base"] else None}


def quiet_text(quiet: dict, figures: dict, baseline: bool) -> list[str]:
    run, w = quiet["run"], "quiet"
    t, falls = figures["totals"], figures["falls"]
    L = ["## 6. Quiet-data window", ""]
    L.append(f"The quiet-data window repeats the design of section 1 with the data of u_ff0 changing every "
             f"{QUIET_EVERY} cycles. It comes from the second ngspice run of section 2, and its own VCD is given to "
             f"OpenSTA as for the other windows. The clock, the loads and the corner are those of section 1, and the "
             f"stimulus differs as listed below.")
    L.append("")
    cycles = d_change_cycles(run["pattern"])
    L.append("| item | value |")
    L.append("|---|---|")
    L.append(f"| GATE | high throughout, from the first settling cycle to cycle {CYCLES - 1} |")
    L.append(f"| D | changed every {QUIET_EVERY} cycles, {DATA_AT * 100:g} % of a period after the clock rise of "
             f"cycles {and_list([str(c) for c in cycles])}, with no random choice |")
    L.append(f"| window | {WINDOW_TEXT[w]}, spanning the cycles as in section 1 |")
    L.append(f"| inputs | {QUIET.file} and {vcd_path(run['netlist'], w).name} in tests/cases/opensta_power |")
    L.append("")
    L.append("The table gives the average supply power of each instance and of the whole design in this window. "
             "Errors are against ngspice.")
    L.append("")
    L.append("| instance | ngspice (uW) | Liberty event by event (uW) | error | OpenSTA report_power (uW) | error |")
    L.append("|---|---|---|---|---|---|")
    for i in run["instances"]:
        n = i.name
        L.append(f"| {n} ({i.cell.short}) | {uw(t['ngspice'][n])} | {uw(t['liberty'][n])} | "
                 f"{pct(t['liberty'][n], t['ngspice'][n])} | {uw(t['sta'][n])} | {pct(t['sta'][n], t['ngspice'][n])} |")
    L.append(f"| whole design | {uw(t['ngspice']['total'])} | {uw(t['liberty']['total'])} | "
             f"{pct(t['liberty']['total'], t['ngspice']['total'])} | {uw(t['sta']['total'])} | "
             f"{pct(t['sta']['total'], t['ngspice']['total'])} |")
    L.append("")
    if baseline:
        L.append(f"The earlier Liberty of section 2, read by OpenSTA with the same VCD, gives "
                 f"{uw(figures['base_w'])} uW for the whole design ({pct(figures['base_w'], t['ngspice']['total'])}).")
        L.append("")
    difference = t["sta"]["total"] - t["liberty"]["total"]
    fall_total = sum(f["fall_diff_w"] for f in falls)
    rest_total = sum(f["rest_w"] for f in falls)
    whens = " and ".join(f"`{x}`" for x in falls[0]["whens"])
    others = and_list([f"{i.name} ({i.cell.short})" for i in run["instances"] if i.cell.short != "dfxtp_1"])
    L.append(f"OpenSTA's power differs from the Liberty event by event by {difference * 1e6:+.3f} uW in this window. "
             f"The CLK-fall groups of the dfxtp_1 instances make {fall_total * 1e6:+.3f} uW of it, their other "
             f"groups, switching and leakage {rest_total * 1e6:+.3f} uW, and {others} "
             f"{(difference - fall_total - rest_total) * 1e6:+.3f} uW. The CLK-fall groups are compared below. The "
             f"falls are counted in the logic walk of the ngspice run, the duties and OpenSTA's powers are read from "
             f"the debug trace of `sta::set_debug power 2`, and the Liberty powers are those of the Liberty event by "
             f"event. The D != Q groups are those of {whens}.")
    L.append("")
    L.append("| instance | CLK falls | falls with D = Q | OpenSTA duty of the D != Q groups | D != Q groups, "
             "Liberty event by event (uW) | D != Q groups, OpenSTA (uW) | CLK-fall groups, OpenSTA less Liberty "
             "(uW) | share of the instance's ngspice power |")
    L.append("|---|---|---|---|---|---|---|---|")
    for f in falls:
        L.append(f"| {f['instance']} | {f['falls']} | {f['equal']} | "
                 f"{' and '.join(f'{d:.3f}' for d in f['duties'])} | {uw(f['differ_lib_w'])} | "
                 f"{uw(f['differ_sta_w'])} | {uw(f['fall_diff_w'])} | "
                 f"{f['fall_diff_w'] / f['ngspice_w'] * 100:+.1f} % |")
    L.append("")
    held = [f["instance"] for f in falls if f["equal"] == f["falls"]]
    mixed = [f for f in falls if f["equal"] != f["falls"]]
    facts = []
    if held:
        facts.append(f"every CLK fall of {and_list(held)} has D = Q")
    if len({(f["equal"], f["falls"]) for f in mixed}) == 1:
        several = len(mixed) > 1
        facts.append(f"{and_list([f['instance'] for f in mixed])} {'have' if several else 'has'} D = Q on "
                     f"{mixed[0]['equal']} of {'their' if several else 'its'} {mixed[0]['falls']} falls"
                     f"{' each' if several else ''}")
    elif mixed:
        facts.append(and_list([f"{f['instance']} has D = Q on {f['equal']} of its {f['falls']} falls"
                               for f in mixed]))
    if mixed:
        facts[-1] += " (the fall after a change of the stage before has D != Q)"
    other = figures["other"]
    share = "mostly" if abs(other["diff_w"]) > 0.5 * abs(rest_total) else "in part"
    when = f" when `{other['when']}`" if other["when"] else ""
    L.append(f"The other groups of each flip-flop make "
             + and_list([f"{f['rest_w'] * 1e6:+.3f}" for f in falls]) + f" uW (with switching and leakage), "
             f"{share} from the group of {other['pin']}{when} with a {other['edge']} table "
             f"({other['diff_w'] * 1e6:+.3f} uW in the {len(falls)} instances). OpenSTA gives it the duty "
             + " and ".join(sorted({f"{d:.2f}" for d in other["duties"]})) + f" by the same weighting, while its "
             f"`when` holds on {other['held']} of the {other['edges']} {other['pin']} {other['edge']}s of the "
             f"events.")
    L.append("")
    worst = max(abs(t["liberty"][i.name] / t["ngspice"][i.name] - 1) for i in run["instances"]) * 100
    L.append("No Liberty table can correct this figure. OpenSTA 3.1 weights the table of every `when` by the "
             "probability of its condition, computed from the time-averaged duties of the pins it names as if "
             "they were independent. The duty of a D != Q group is thus the share of time one of D and Q is high "
             f"times the share of time the other is low. In this window {', and '.join(facts)}. The weights are "
             "OpenSTA's and not the library's, and an energy written in the D != Q groups to cancel them here "
             "would be wrong in any activity where D and Q are related otherwise. The energy gate, which evaluates "
             "each event's state, is therefore the accuracy gate of the tables. The Liberty event by event, which "
             f"also takes the state before each transition, is within {worst:.1f} % of ngspice for each instance "
             "in this window. The figure of this window is reported and is not gated.")
    return L


def committed_liberty(spec: str) -> tuple[Path, str, str]:
    """A Liberty file as committed, from COMMIT:PATH: (the copy under build/, its path, the commit)."""
    rev, sep, path = spec.partition(":")
    if not sep or not rev or not path:
        raise UchargeError(f"--baseline {spec!r}: expected COMMIT:PATH")
    commit = subprocess.run(["git", "rev-parse", "--short", f"{rev}^{{commit}}"], capture_output=True, text=True)
    text = subprocess.run(["git", "show", f"{rev}:{path}"], capture_output=True, text=True)
    if commit.returncode != 0 or text.returncode != 0 or not text.stdout:
        raise UchargeError(f"--baseline {spec!r}: git cannot show it ({(commit.stderr + text.stderr).strip()})")
    copy = BUILD / f"baseline_{commit.stdout.strip()}.lib"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text.stdout)
    return copy, path, commit.stdout.strip()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Power of the gated shift register: ngspice, Liberty, OpenSTA")
    ap.add_argument("--lib", required=True, help="the Liberty file ucharge wrote")
    ap.add_argument("--netlist", choices=("plain", "extracted"), required=True)
    ap.add_argument("--baseline", help="an earlier Liberty whose OpenSTA totals are shown beside, as COMMIT:PATH "
                                       "of the repository")
    ap.add_argument("--out", default=str(REPORT), help="report to write")
    args = ap.parse_args(argv)
    started = time.monotonic()
    lib = Path(args.lib).resolve()
    if not lib.is_file():
        raise UchargeError(f"{lib}: no such Liberty file")
    command = " ".join([GENERATOR] + [_relative(Path(a)) if Path(a).exists() else a for a in
                                      (argv if argv is not None else sys.argv[1:])])
    os.chdir(ROOT)
    baseline = committed_liberty(args.baseline) if args.baseline else None
    run = simulate(args.netlist, RANDOM)
    quiet_run = simulate(args.netlist, QUIET)
    write_cases([run, quiet_run])
    ng = ngspice_figures(run)
    lf = liberty_figures(run, str(lib))
    sta = opensta_figures(run, lib)
    base = opensta_figures(run, baseline[0], debug=False, tag="baseline") if baseline else None
    quiet = {"run": quiet_run, "ng": ngspice_figures(quiet_run), "lf": liberty_figures(quiet_run, str(lib)),
             "sta": opensta_figures(quiet_run, lib),
             "base": opensta_figures(quiet_run, baseline[0], debug=False, tag="baseline") if baseline else None}
    out = Path(args.out)
    figures = write_report(out, command, lib, baseline, run, ng, lf, sta, base, quiet)
    q = figures["quiet"]["totals"]
    print(f"wrote {_relative(out)}; gated-window OpenSTA error {figures['gated_error_pct']:+.1f} %; quiet-data "
          f"window OpenSTA error {pct(q['sta']['total'], q['ngspice']['total'])}; {time.monotonic() - started:.0f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except UchargeError as e:
        print(f"opensta_power: {e}", file=sys.stderr)
        sys.exit(2)
