# ------------------------------------------------------------------------------------------------------------
# deck.py  Deck templates, stimuli and analyses
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import functools
import hashlib
import re
import shutil
import string
import subprocess
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from . import UchargeError

# Preamble and event timing, seconds. SETTLE_AFTER: hidden events on the extracted netlist settled up to 3.2 ns
# after the input crossed, and 4 ns left one unseen point unsettled. An event runs first to SETTLE_FIRST, and again
# to SETTLE_AFTER unless its supply current settled SETTLED_TAIL before the end of the first run.
T_FIRST          = 0.2e-9
GAP              = 1.2e-9
GAP_LOADED_PER_F = 30e-9 / 1e-12   # extra gap per farad of the largest load, after a change that may switch an output
SETTLE_FIRST     = 2.5e-9
SETTLE_AFTER     = 6.0e-9
SETTLED_TAIL     = 1.0e-9
SETTLE_PER_F     = 40e-9 / 1e-12
TMAX_EVENT       = 2e-12
BASELINE         = 0.5e-9          # quiet stretch before the event, whose mean current is the leakage baseline


# ------------------------------------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------------------------------------

def template(name: str) -> str:
    path = resources.files("ucharge") / "decks" / name
    try:
        return path.read_text()
    except FileNotFoundError:
        raise UchargeError(f"deck template {name} not found in {path}") from None


def render(name: str, **fields) -> str:
    try:
        return string.Template(template(name)).substitute(**fields)
    except KeyError as e:
        raise UchargeError(f"deck template {name}: no value for field {e}") from None


# ------------------------------------------------------------------------------------------------------------
# Deck hash
# ------------------------------------------------------------------------------------------------------------

@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise UchargeError("ngspice not found on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        raise UchargeError(f"ngspice -v printed no version: {out[:200]!r}")
    return m.group(0)


@functools.lru_cache(maxsize=256)
def _file_hash(path: str, mtime: float) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


_INCLUDE = re.compile(r'^(\s*\.(?:include|lib)\s+)"?([^"\s]+)"?', re.I | re.M)


def deck_hash(text: str) -> str:
    """SHA-256 of the deck with each included file replaced by its content hash, plus the ngspice version."""

    def sub(m):
        p = Path(m.group(2))
        if not p.is_file():
            raise UchargeError(f"deck includes {p}, which does not exist")
        return m.group(1) + "sha256:" + _file_hash(str(p.resolve()), p.stat().st_mtime)

    body = _INCLUDE.sub(sub, text)
    return hashlib.sha256((ngspice_version() + "\n" + body).encode()).hexdigest()


# ------------------------------------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------------------------------------

def ramp_points(header, slew: float, vdd: float, rising: bool) -> list[tuple[float, float]]:
    """(time from ramp start, voltage) of one input edge at index slew `slew` (s), from the driver waveform."""
    dw = header.driver_waveform
    scale = header.time_scale if hasattr(header, "time_scale") else header.scale("time")
    idx = np.asarray(dw["index_1"], float) * scale
    vn = np.asarray(dw["index_2"], float)
    vals = np.asarray(dw["values"], float) * scale
    if vals.shape != (len(idx), len(vn)):
        raise UchargeError("normalized_driver_waveform: values do not match index_1 x index_2")
    pts = []
    # each normalized voltage's time at this slew, linear on the slew axis and extrapolated past its ends
    for k, v in enumerate(vn):
        col = vals[:, k]
        if slew <= idx[0]:
            t = col[0] + (slew - idx[0]) * (col[1] - col[0]) / (idx[1] - idx[0])
        elif slew >= idx[-1]:
            t = col[-1] + (slew - idx[-1]) * (col[-1] - col[-2]) / (idx[-1] - idx[-2])
        else:
            t = float(np.interp(slew, idx, col))
        pts.append((t, (v if rising else 1.0 - v) * vdd))
    t0 = pts[0][0]
    pts = [(t - t0, v) for t, v in pts]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise UchargeError(f"normalized_driver_waveform gives no increasing times at slew {slew}")
    return pts


@dataclass
class Point:
    """One transient: the stimulus of every input, the loads, the stop time and what is measured."""

    name: str
    kind: str                    # event, leakage, reference, constraint or activity
    pin: str | None
    edge: str | None
    state: dict
    slew: float                  # seconds (index value)
    loads: dict                  # output -> farads
    pwl: dict                    # input -> [(t, v)]
    t_ev: float
    ramp: float                  # 0-100 % time of the event edge
    tstop: float
    tmax: float
    switching: list              # [(output, edge)]
    vectors: list = field(default_factory=list)
    tags: dict = field(default_factory=dict)
    ref: str | None = None       # the point with the same preamble and no event, whose currents are subtracted
    tstop_long: float | None = None  # stop time of the second run, for an event not settled in the first

    def as_dict(self) -> dict:
        d = dict(self.__dict__)
        d["pwl"] = {k: [list(p) for p in v] for k, v in self.pwl.items()}
        return d


def stimulus(cell, header, vdd: float, target: dict, event: tuple[str, str] | None, slew: float, loads: dict,
             fast_slew: float, hold_after: float | None = None, gap: float = GAP, preamble: tuple | None = None):
    """(pwl, t_ev, ramp, tstop) of the preamble that sets `target` (the cell's, or `preamble` = (init, steps)), then
    of the edge `event` (pin, edge) if any."""
    init, steps = preamble if preamble is not None else cell.preamble(target)
    fast = ramp_points(header, fast_slew, vdd, True)
    fast_full = fast[-1][0]
    cur = {p: init.get(p, target[p]) for p in cell.inputs}
    pwl = {p: [(0.0, cur[p] * vdd)] for p in cell.inputs}
    cmax = max(loads.values()) if loads else 0.0
    t = T_FIRST
    moves = cell.step_moves_output(init, steps)
    for k, (p, v) in enumerate(steps):
        pts = ramp_points(header, fast_slew, vdd, bool(v))
        pwl[p].append((t, cur[p] * vdd))
        pwl[p].extend((t + dt, vv) for dt, vv in pts[1:])
        cur[p] = v
        t += fast_full + gap + (GAP_LOADED_PER_F * cmax if moves[k] else 0.0)
    for p in cell.inputs:
        if cur[p] != target[p]:
            raise UchargeError(f"{cell.name}: preamble leaves {p}={cur[p]}, target {target[p]}")
    if event is None:
        tstop = _ceil_ps(t + (hold_after if hold_after is not None else SETTLE_AFTER))
        return pwl, t, 0.0, tstop
    pin, edge = event
    pts = ramp_points(header, slew, vdd, edge == "rise")
    t_ev = t
    pwl[pin].append((t_ev, cur[pin] * vdd))
    pwl[pin].extend((t_ev + dt, vv) for dt, vv in pts[1:])
    ramp = pts[-1][0]
    return pwl, t_ev, ramp, event_stop(t_ev, ramp, cmax, SETTLE_FIRST)


def event_stop(t_ev: float, ramp: float, cmax: float, after: float) -> float:
    """Stop time of an event run: `after` past the event ramp, plus the time per farad of the largest load."""
    return _ceil_ps(t_ev + ramp + after + SETTLE_PER_F * cmax)


def _ceil_ps(t: float) -> float:
    """A stop time rounded up to a whole picosecond."""
    # The deck prints it to 13 digits; check_raw's tolerance covers the last bit.
    return float(np.ceil(t / 1e-12 - 1e-6)) * 1e-12


# ------------------------------------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------------------------------------

def _pwl_text(points) -> str:
    # a PWL takes no repeated time
    out, last = [], -1.0
    for t, v in points:
        if t <= last:
            raise UchargeError(f"PWL times not increasing at {t}")
        out.append(f"{t:.9e} {v:.6g}")
        last = t
    return " ".join(out)


def analyses(points: list[Point], cell, raw_dir: str = ".") -> str:
    lines = []
    for pt in points:
        for p in cell.inputs:
            lines.append(f"alter @v{p.lower()}[pwl] = [ {_pwl_text(pt.pwl[p])} ]")
        for o, c in pt.loads.items():
            lines.append(f"alter @cl{o.lower()}[capacitance] = {c:.6e}")
        lines.append(f"tran {pt.tmax:.4e} {pt.tstop:.12e} 0 {pt.tmax:.4e}")
        lines.append(f"write {raw_dir}/{pt.name}.raw {' '.join(pt.vectors)}")
    return "\n".join(lines)


def event_vectors(cell) -> list[str]:
    v = ["time"] + [f"v({p.lower()})" for p in cell.inputs + cell.outputs]
    v += [f"i(v{s.lower()})" for s in cell.power_pins + cell.ground_pins]
    v += [f"i(v{p.lower()})" for p in cell.inputs]
    return v


def deck_text(template_name: str, title: str, cell, kit_ports: list[str], setup: str, netlist: str, vdd: float,
              points: list[Point], options: str = "") -> str:
    supplies = []
    for s, kind in cell.supplies.items():
        val = vdd if kind in ("primary_power", "nwell") else 0.0
        supplies.append(f"V{s} {s.lower()} 0 {val:g}")
    inputs = [f"V{p} {p.lower()} 0 PWL(0 0)" for p in cell.inputs]
    instance = "X1 " + " ".join(x.lower() for x in kit_ports) + " " + cell.name
    loads = [f"CL{o} {o.lower()} 0 1e-15" for o in cell.outputs]
    return render(
        template_name,
        kind=points[0].kind if points else "empty",
        title=title,
        setup=setup,
        netlist=f'.include "{Path(netlist).resolve()}"',
        options=options,
        supplies="\n".join(supplies),
        inputs="\n".join(inputs),
        instance=instance,
        loads="\n".join(loads),
        analyses=analyses(points, cell),
    )


def setup_lines(models_lib: str | None, process: str, temp: float, signoff_header: str | None = None,
                models_file: str | None = None) -> str:
    """The model section of a deck: a gate's include of signoff's header, the characteriser's staged model section
    (models.stage_models), or the kit's `.lib` load."""
    if signoff_header:
        return f'.include "{signoff_header}"'
    if models_file:
        return f'.include "{models_file}"\n.temp {temp:g}\n.option seed=1'
    return f'.lib "{models_lib}" {process}\n.temp {temp:g}\n.option seed=1'
