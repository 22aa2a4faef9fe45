# ------------------------------------------------------------------------------------------------------------
# activity.py  VCD activity, OpenSTA power reports and window power
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import UchargeError
from .kit import require_tool
from .measure import integrate

TICK_EPS    = 1e-6        # times this share of a tick apart are equal (float error of window arithmetic)
FLOAT32_REL = 2.0 ** -23  # OpenSTA sums its power in single precision


# ------------------------------------------------------------------------------------------------------------
# VCD writing
# ------------------------------------------------------------------------------------------------------------


def _vcd_id(k: int) -> str:
    """Identifier code k of a VCD: printable ASCII from '!' to '~', as many characters as needed."""
    chars = [chr(33 + k % 94)]
    k //= 94
    while k:
        k -= 1
        chars.append(chr(33 + k % 94))
        k //= 94
    return "".join(reversed(chars))


def _bit(value, where: str) -> int:
    if isinstance(value, bool) or value not in (0, 1):
        raise UchargeError(f"{where}: value {value!r}; expected 0 or 1")
    return int(value)


def _ticks(t_s: float, tick_s: float, where: str) -> int:
    n = round(t_s / tick_s)
    if abs(t_s / tick_s - n) > TICK_EPS:
        raise UchargeError(f"{where}: {t_s!r} s is not a whole number of {tick_s!r} s ticks")
    return int(n)


def vcd_text(waves: dict[str, tuple[int, list[tuple[float, int]]]], t_start_s: float, t_stop_s: float, scope: str,
             timescale_ps: int = 1, comment: str | None = None) -> str:
    """The text that write_vcd writes."""
    if not isinstance(timescale_ps, int) or isinstance(timescale_ps, bool) or timescale_ps <= 0:
        raise UchargeError(f"VCD timescale {timescale_ps!r} ps; expected a positive whole number")
    if not (math.isfinite(t_start_s) and math.isfinite(t_stop_s) and t_stop_s > t_start_s):
        raise UchargeError(f"VCD window [{t_start_s!r}, {t_stop_s!r}] s: expected a finite stop after the start")
    scopes = [s for s in scope.split("/") if s]
    if not scopes or any(re.search(r"\s", s) for s in scopes):
        raise UchargeError(f"VCD scope {scope!r}: expected one or more '/'-separated names without spaces")
    if not waves:
        raise UchargeError("VCD: no signal to write")
    tick = timescale_ps * 1e-12
    eps = TICK_EPS * tick
    n_stop = _ticks(t_stop_s - t_start_s, tick, "VCD window length")

    # initial values and changes inside the window
    names = sorted(waves)
    ids = {name: _vcd_id(k) for k, name in enumerate(names)}
    initial: dict[str, int] = {}
    changes: list[tuple[int, int, str, int]] = []
    for order, name in enumerate(names):
        parts = name.split("/")
        if any(not p or re.search(r"\s", p) for p in parts):
            raise UchargeError(f"VCD signal {name!r}: expected '/'-separated names without spaces")
        init, moves = waves[name]
        cur = _bit(init, f"VCD signal {name} initial")
        last_t = -math.inf
        inside = []
        for t, v in moves:
            v = _bit(v, f"VCD signal {name} at {t!r} s")
            if not math.isfinite(t) or t < last_t:
                raise UchargeError(f"VCD signal {name}: change at {t!r} s after one at {last_t!r} s; "
                                   f"expected times in order")
            last_t = t
            if t < t_start_s - eps:
                cur = v
            elif t <= t_stop_s + eps:  # a change on either edge belongs to the window
                inside.append((t, v))
        initial[name] = cur
        for t, v in inside:
            if v == cur:
                continue
            cur = v
            n = min(max(round((t - t_start_s) / tick), 0), n_stop)
            changes.append((n, order, name, v))
    changes.sort(key=lambda c: (c[0], c[1]))

    # header and scopes
    lines = []
    if comment:
        lines.append(f"$comment {comment} $end")
    lines.append(f"$timescale {timescale_ps}ps $end")
    for s in scopes:
        lines.append(f"$scope module {s} $end")

    def emit_scope(prefix: list[str]) -> None:
        here = [n for n in names if n.split("/")[:-1] == prefix]
        for n in here:
            lines.append(f"$var wire 1 {ids[n]} {n.split('/')[-1]} $end")
        subs = sorted({n.split("/")[len(prefix)] for n in names
                       if len(n.split("/")) > len(prefix) + 1 and n.split("/")[:len(prefix)] == prefix})
        for sub in subs:
            lines.append(f"$scope module {sub} $end")
            emit_scope(prefix + [sub])
            lines.append("$upscope $end")

    emit_scope([])
    lines += ["$upscope $end"] * len(scopes)
    lines.append("$enddefinitions $end")

    # values
    lines.append("#0")
    lines.append("$dumpvars")
    lines += [f"{initial[n]}{ids[n]}" for n in names]
    lines.append("$end")
    at = 0
    for n, _, name, v in changes:
        if n != at:
            lines.append(f"#{n}")
            at = n
        lines.append(f"{v}{ids[name]}")
    if at != n_stop:
        lines.append(f"#{n_stop}")
    return "\n".join(lines) + "\n"


def write_vcd(path, waves: dict[str, tuple[int, list[tuple[float, int]]]], t_start_s: float, t_stop_s: float,
              scope: str, timescale_ps: int = 1, comment: str | None = None) -> None:
    """VCD of `waves` over [t_start_s, t_stop_s], times from t_start_s; `scope` is a '/'-separated module path."""
    text = vcd_text(waves, t_start_s, t_stop_s, scope, timescale_ps, comment)
    Path(path).write_text(text)


# ------------------------------------------------------------------------------------------------------------
# VCD reading
# ------------------------------------------------------------------------------------------------------------


def read_vcd(path) -> dict:
    """parse_vcd of a file."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise UchargeError(f"{path}: cannot read VCD ({e.strerror})") from None
    return parse_vcd(text, str(path))


def parse_vcd(text: str, where: str = "VCD") -> dict:
    """{"timescale_s", "duration_s", "signals": {"scope/.../name": (initial, [(t_s from the first time, value)])}}."""
    tokens = text.split()
    k = 0
    scope: list[str] = []
    names_of: dict[str, list[str]] = {}
    tick = None
    times: list[int] = []
    values: dict[str, list[tuple[int, int]]] = {}
    in_defs = True

    def stmt() -> list[str]:
        nonlocal k
        out = []
        while k < len(tokens) and tokens[k] != "$end":
            out.append(tokens[k])
            k += 1
        if k >= len(tokens):
            raise UchargeError(f"{where}: statement without $end")
        k += 1
        return out

    while k < len(tokens):
        tok = tokens[k]
        k += 1
        if in_defs:
            if tok in ("$comment", "$date", "$version"):
                stmt()
            elif tok == "$timescale":
                body = "".join(stmt())
                m = re.fullmatch(r"(\d+)(fs|ps|ns|us|ms|s)", body)
                if not m:
                    raise UchargeError(f"{where}: $timescale {body!r} not understood")
                tick = int(m.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3,
                                          "s": 1.0}[m.group(2)]
            elif tok == "$scope":
                body = stmt()
                if len(body) != 2:
                    raise UchargeError(f"{where}: $scope {' '.join(body)!r}; expected a kind and a name")
                scope.append(body[1])
            elif tok == "$upscope":
                stmt()
                if not scope:
                    raise UchargeError(f"{where}: $upscope outside any scope")
                scope.pop()
            elif tok == "$var":
                body = stmt()
                if len(body) != 4 or body[0] not in ("wire", "reg") or body[1] != "1":
                    raise UchargeError(f"{where}: $var {' '.join(body)!r}; expected a one-bit wire or reg")
                names_of.setdefault(body[2], []).append("/".join(scope + [body[3]]))
            elif tok == "$enddefinitions":
                stmt()
                in_defs = False
                if scope:
                    raise UchargeError(f"{where}: scope {'/'.join(scope)} is not closed")
            else:
                raise UchargeError(f"{where}: {tok!r} in the definitions not understood")
            continue
        if tok in ("$dumpvars", "$end"):
            continue
        if tok.startswith("#"):
            try:
                n = int(tok[1:])
            except ValueError:
                raise UchargeError(f"{where}: time {tok!r} not understood") from None
            if times and n < times[-1]:
                raise UchargeError(f"{where}: time #{n} after #{times[-1]}")
            times.append(n)
            continue
        if not times:
            raise UchargeError(f"{where}: value {tok!r} before the first time")
        v, ident = tok[:1], tok[1:]
        if v not in ("0", "1"):
            raise UchargeError(f"{where}: value {tok!r}; expected 0 or 1 then an identifier")
        if ident not in names_of:
            raise UchargeError(f"{where}: value {tok!r} of an identifier no $var defines")
        values.setdefault(ident, []).append((times[-1], int(v)))
    if tick is None:
        raise UchargeError(f"{where}: no $timescale")
    if in_defs:
        raise UchargeError(f"{where}: no $enddefinitions")
    if not times:
        raise UchargeError(f"{where}: no time")
    t0 = times[0]
    signals = {}
    for ident, names in names_of.items():
        seq = values.get(ident)
        if not seq or seq[0][0] != t0:
            raise UchargeError(f"{where}: {names[0]} has no value at the first time #{t0}")
        init, cur, moves = seq[0][1], seq[0][1], []
        for n, v in seq[1:]:
            if v != cur:
                moves.append(((n - t0) * tick, v))
                cur = v
        for name in names:
            if name in signals:
                raise UchargeError(f"{where}: {name} is defined twice")
            signals[name] = (init, moves)
    return {"timescale_s": tick, "duration_s": (times[-1] - t0) * tick, "signals": signals}


def require_signals(vcd: dict, names: list[str], where: str) -> None:
    """Every name in `names` must be a signal of the read VCD."""
    missing = [n for n in names if n not in vcd["signals"]]
    if missing:
        raise UchargeError(f"{where}: no {', '.join(missing)} in the VCD; it holds {', '.join(sorted(vcd['signals']))}")


# ------------------------------------------------------------------------------------------------------------
# OpenSTA report_power
# ------------------------------------------------------------------------------------------------------------

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_GROUP_HEAD = re.compile(r"^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
_INST_HEAD = re.compile(r"^\s*Internal\s+Switching\s+Leakage\s+Total\s*$")
_UNITS = re.compile(r"^\s*Power\s+Power\s+Power\s+Power\s+\(Watts\)\s*$")
_RULE = re.compile(r"^\s*-{10,}\s*$")
_GROUP_ROW = re.compile(rf"^(\S+)\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})%\s*$")
_PCT_ROW = re.compile(rf"^\s*({_NUM})%\s+({_NUM})%\s+({_NUM})%\s*$")
_INST_ROW = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+(\S+)\s*$")
_KEYS = ("internal_w", "switching_w", "leakage_w", "total_w")


def _half_ulp(token: str) -> float:
    """Half a unit in the last printed digit of a number."""
    m = re.fullmatch(r"[-+]?(\d*)\.?(\d*)(?:[eE]([-+]?\d+))?", token)
    frac = m.group(2) if m else ""
    exp = int(m.group(3)) if m and m.group(3) else 0
    return 0.5 * 10.0 ** (exp - len(frac))


def _row(tokens: list[str], where: str) -> dict:
    vals = [float(x) for x in tokens]
    if not all(math.isfinite(v) for v in vals):
        raise UchargeError(f"{where}: a value that is not finite")
    row = dict(zip(_KEYS, vals))

    # A row adds up within half a unit of each printed last digit and four single-precision roundings.
    tol = sum(_half_ulp(x) for x in tokens) + 4 * FLOAT32_REL * max(abs(v) for v in vals)
    if abs(row["internal_w"] + row["switching_w"] + row["leakage_w"] - row["total_w"]) > tol:
        raise UchargeError(f"{where}: internal + switching + leakage differs from the total")
    row["_tokens"] = tokens
    return row


def _need(lines: list[str], i: int, pattern: re.Pattern, what: str) -> None:
    if i >= len(lines) or not pattern.match(lines[i]):
        got = lines[i] if i < len(lines) else "the end of the report"
        raise UchargeError(f"report_power line {i + 1}: expected {what}, found {got!r}")


def _clean(row: dict) -> dict:
    return {k: row[k] for k in _KEYS}


def parse_report_power(text: str) -> dict:
    """Watts of `report_power` and `report_power -instances`: {"total", "groups": {name}, "instances": {name}}."""
    lines = text.splitlines()
    total, groups, instances = None, {}, {}
    i = 0
    while i < len(lines):
        line = lines[i]
        # group table and Total line
        if _GROUP_HEAD.match(line):
            if total is not None:
                raise UchargeError(f"report_power line {i + 1}: a second group table")
            _need(lines, i + 1, _UNITS, "the units line")
            _need(lines, i + 2, _RULE, "a rule")
            i += 3
            parts = []
            while i < len(lines) and not _RULE.match(lines[i]):
                m = _GROUP_ROW.match(lines[i])
                if not m:
                    raise UchargeError(f"report_power line {i + 1}: group row {lines[i]!r} does not parse")
                name = m.group(1)
                if name in groups or name == "Total":
                    raise UchargeError(f"report_power line {i + 1}: group {name} where a group row was expected")
                groups[name] = _row(list(m.groups()[1:5]), f"report_power line {i + 1}")
                parts.append(groups[name])
                i += 1
            _need(lines, i, _RULE, "the rule above the Total line")
            i += 1
            m = _GROUP_ROW.match(lines[i]) if i < len(lines) else None
            if not m or m.group(1) != "Total":
                got = lines[i] if i < len(lines) else "the end of the report"
                raise UchargeError(f"report_power line {i + 1}: expected the Total line, found {got!r}")
            row = _row(list(m.groups()[1:5]), f"report_power line {i + 1}")
            for k, key in enumerate(_KEYS):
                tok = [p["_tokens"][k] for p in parts] + [row["_tokens"][k]]
                tol = sum(_half_ulp(x) for x in tok) + 4 * FLOAT32_REL * len(tok) * abs(row[key])
                if abs(sum(p[key] for p in parts) - row[key]) > tol:
                    raise UchargeError(f"report_power line {i + 1}: the Total {key} differs from the sum of groups")
            total = row
            i += 1
            if i < len(lines) and _PCT_ROW.match(lines[i]):
                i += 1
            continue

        # instance table, to a blank line or the end
        if _INST_HEAD.match(line):
            _need(lines, i + 1, _UNITS, "the units line")
            _need(lines, i + 2, _RULE, "a rule")
            i += 3
            while i < len(lines) and lines[i].strip():
                m = _INST_ROW.match(lines[i])
                if not m:
                    raise UchargeError(f"report_power line {i + 1}: instance row {lines[i]!r} does not parse")
                name = m.group(5)
                if name in instances:
                    raise UchargeError(f"report_power line {i + 1}: instance {name} listed twice")
                instances[name] = _row(list(m.groups()[:4]), f"report_power line {i + 1}")
                i += 1
            continue
        i += 1
    if total is None:
        raise UchargeError("report_power: no Total line (no group table in the text)")
    return {"total": _clean(total), "groups": {k: _clean(v) for k, v in groups.items()},
            "instances": {k: _clean(v) for k, v in instances.items()}}


# ------------------------------------------------------------------------------------------------------------
# Design and Tcl
# ------------------------------------------------------------------------------------------------------------


def verilog_instance(cell: str, inputs: list[str], outputs: list[str], file_name: str, module: str = "top",
                     instance: str = "u1", first_line: str | None = None) -> str:
    """A module whose ports are the cell's signal pins, each on a net of its name, holding one instance."""
    pins = list(inputs) + list(outputs)
    lines = [first_line] if first_line else []
    lines += [
        "// " + "-" * 108,
        f"// {file_name}  One {cell.split('__')[-1]} instance for OpenSTA",
        "// " + "-" * 108,
        "",
        f"module {module} ({', '.join(pins)});",
    ]
    lines += [f"  input  {p};" for p in inputs] + [f"  output {p};" for p in outputs]
    lines.append("")
    conns = ", ".join(f".{p}({p})" for p in pins)
    lines.append(f"  {cell} {instance} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def power_tcl(name: str, verilog: str, clock: str, period_ns: float, transition_ns: float, loads_pf: dict,
              vcds: dict[str, str], instance: str = "u1", marker: str = "UCHARGE_WINDOW",
              first_line: str | None = None) -> str:
    """OpenSTA script of both power reports per window VCD, the Liberty named by $UCHARGE_STA_LIB."""
    lines = [first_line] if first_line else []
    lines += [
        "# " + "-" * 108,
        f"# {name}  OpenSTA power of one instance per window",
        "# " + "-" * 108,
        "",
        "set case_dir [file dirname [file normalize [info script]]]",
        "read_liberty $::env(UCHARGE_STA_LIB)",
        f"read_verilog [file join $case_dir {verilog}]",
        "link_design top",
        "",
        "# clock and drivers",
        f"create_clock -name clk -period {period_ns:g} [get_ports {clock}]",
        f"set_clock_transition {transition_ns:g} [get_clocks clk]",
        f"set_input_transition {transition_ns:g} [all_inputs]",
    ]
    for o in sorted(loads_pf):
        lines.append(f"set_load {loads_pf[o]:g} [get_ports {o}]")
    lines += [
        "",
        "if {[info exists ::env(UCHARGE_STA_DEBUG)]} {",
        "  sta::set_debug power 2",
        "}",
        "",
        "# one report per window",
        "foreach {window vcd} {",
    ]
    for w, f in vcds.items():
        lines.append(f"  {w} {f}")
    lines += [
        "} {",
        f"  puts \"{marker} $window\"",
        "  read_vcd -scope top [file join $case_dir $vcd]",
        "  report_activity_annotation -report_unannotated",
        "  report_power -digits 8",
        f"  report_power -instances {instance} -digits 8",
        "  puts \"\"",
        "}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------------------
# Running OpenSTA
# ------------------------------------------------------------------------------------------------------------


def run_sta(tcl: Path, lib: Path, cwd: Path, debug: bool = False) -> str:
    """Output of `sta` on a script; a non-zero exit or an Error or Warning line raises."""
    exe = require_tool("sta")
    env = dict(os.environ, UCHARGE_STA_LIB=str(Path(lib).resolve()))
    if debug:
        env["UCHARGE_STA_DEBUG"] = "1"
    else:
        env.pop("UCHARGE_STA_DEBUG", None)
    proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(Path(tcl).resolve())], cwd=cwd, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    if proc.returncode != 0:
        tail = "\n".join(out.strip().splitlines()[-8:])
        raise UchargeError(f"sta exited {proc.returncode} on {tcl}: {tail}")
    bad = [x for x in out.splitlines() if re.match(r"\s*(Error|Warning)\b", x)]
    if bad:
        raise UchargeError(f"sta on {tcl}: {bad[0]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    return out


def split_windows(text: str, windows: list[str], marker: str = "UCHARGE_WINDOW") -> dict[str, str]:
    """Output after each marker line, by window name; a missing, unknown or repeated window raises."""
    out: dict[str, list[str]] = {}
    cur = None
    for line in text.splitlines():
        m = re.fullmatch(rf"{re.escape(marker)} (\S+)", line.strip())
        if m:
            cur = m.group(1)
            if cur in out:
                raise UchargeError(f"sta output: window {cur} printed twice")
            if cur not in windows:
                raise UchargeError(f"sta output: window {cur} is not one of {', '.join(windows)}")
            out[cur] = []
        elif cur is not None:
            out[cur].append(line)
    missing = [w for w in windows if w not in out]
    if missing:
        raise UchargeError(f"sta output: no {marker} line of window {', '.join(missing)}")
    return {w: "\n".join(out[w]) + "\n" for w in windows}


def check_annotation(text: str, where: str) -> int:
    """Pins annotated from the VCD, read from `report_activity_annotation`; an unannotated pin raises."""
    m = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    u = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not m or not u:
        raise UchargeError(f"{where}: no activity annotation report in the sta output")
    if int(u.group(1)) != 0:
        pins = re.search(r"Unannotated pins:\n((?:\s+\S+\n?)*)", text)
        names = " ".join(pins.group(1).split()) if pins else "?"
        raise UchargeError(f"{where}: {u.group(1)} pins have no activity from the VCD: {names}")
    return int(m.group(1))


# ------------------------------------------------------------------------------------------------------------
# Window power and crossings from a raw file
# ------------------------------------------------------------------------------------------------------------


def supply_current(raw, power_vectors: list[str]) -> np.ndarray:
    """Current drawn from the supply sources at VDD."""
    if not power_vectors:
        raise UchargeError(f"{raw.path}: no supply vector named")

    # ngspice's branch current flows into the source's positive terminal
    return -np.sum([raw[n] for n in power_vectors], axis=0)


def window_power(raw, power_vectors: list[str], vdd: float, t_start_s: float, t_stop_s: float) -> float:
    """Average power over a window: VDD x the charge drawn from the supplies at VDD / the window's length."""
    if not t_stop_s > t_start_s:
        raise UchargeError(f"window [{t_start_s}, {t_stop_s}]: stop not after start")
    q = integrate(raw.time, supply_current(raw, power_vectors), t_start_s, t_stop_s)
    return vdd * q / (t_stop_s - t_start_s)


def logic_crossings(t: np.ndarray, v: np.ndarray, level: float, t_start_s: float, t_stop_s: float):
    """(value at t_start_s, [(time of a crossing of `level`, new value), ...]) inside [t_start_s, t_stop_s]."""
    if t_start_s < t[0] or t_stop_s > t[-1]:
        raise UchargeError(f"window [{t_start_s}, {t_stop_s}] leaves the analysis [{t[0]}, {t[-1]}]")
    init = int(np.interp(t_start_s, t, v) > level)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0] + 1
    out = []
    for j in idx:
        t0, t1, v0, v1 = t[j - 1], t[j], v[j - 1], v[j]
        tc = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if t_start_s < tc <= t_stop_s:
            out.append((tc, int(above[j])))
    return init, out


def check_toggles(simulated: dict, expected: dict, tolerance_s: float, where: str) -> dict[str, int]:
    """Change count per VCD signal, each change matched to its ngspice crossing; a mismatch raises."""
    counts = {}
    for name in sorted(expected):
        if name not in simulated:
            raise UchargeError(f"{where}: no simulated waveform of {name}")
        s_init, s_moves = simulated[name]
        e_init, e_moves = expected[name]
        if s_init != e_init:
            raise UchargeError(f"{where}: {name} starts at {s_init} in ngspice, at {e_init} in the VCD")
        if len(s_moves) != len(e_moves):
            raise UchargeError(f"{where}: {name} crosses its threshold {len(s_moves)} times in ngspice, "
                               f"the VCD changes it {len(e_moves)} times")
        for (ts, vs), (te, ve) in zip(s_moves, e_moves):
            if vs != ve or abs(ts - te) > tolerance_s:
                raise UchargeError(f"{where}: {name} goes to {vs} at {ts * 1e9:.4f} ns in ngspice, "
                                   f"to {ve} at {te * 1e9:.4f} ns in the VCD")
        counts[name] = len(e_moves)
    return counts
