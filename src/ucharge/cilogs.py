# ------------------------------------------------------------------------------------------------------------
# cilogs.py  Stage, deck and bench times read from a CI run's logs
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import UchargeError

STAGES_FILE = "stages.tsv"
RUN_FILE    = "run.txt"
DECK_START  = "  deck "

DECK_LINE = re.compile(
    r"  deck (?P<n>\d+)/(?P<total>\d+) \[(?P<kind>[a-z_]+)\] (?P<title>.+): (?P<transients>\d+) transients, "
    r"(?P<failed>\d+) failed, (?:wall (?P<wall>\d+\.\d) s, cpu (?P<cpu>\d+\.\d) s|(?P<cached>cached))")
# the line of runs made before the deck kind and CPU were printed, read for an earlier run's transients only
EARLIER_DECK_LINE = re.compile(
    r"  deck (?P<n>\d+)/(?P<total>\d+): (?P<title>.+): (?P<transients>\d+) points, (?P<failed>\d+) failed, "
    r"(?:(?P<wall>\d+\.\d) s|(?P<cached>cached))")
CONSTRAINT_LINE = re.compile(
    r"(?P<cell>\S+): constraints in (?P<wall>\d+) s \((?P<rounds>\d+) rounds, (?P<transients>\d+) transients, "
    r"(?P<decks>\d+) decks\)")


# ------------------------------------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------------------------------------

@dataclass
class Stage:
    """One stage of .ci/run: wall and CPU seconds (the CPU of every process it waited for)."""

    name: str
    wall_s: float
    cpu_s: float
    exit: int


@dataclass
class Tally:
    """Decks, transients and seconds of a group of decks."""

    decks: int = 0
    cached: int = 0
    transients: int = 0
    cached_transients: int = 0
    wall_s: float = 0.0
    cpu_s: float = 0.0

    def add(self, deck: dict) -> None:
        self.decks += 1
        self.transients += deck["transients"]
        if deck["cached"]:
            self.cached += 1
            self.cached_transients += deck["transients"]
        else:
            self.wall_s += deck["wall_s"]
            self.cpu_s += deck["cpu_s"]

    def merge(self, other: "Tally") -> None:
        """Add another group's counts and seconds to this one."""
        for name in ("decks", "cached", "transients", "cached_transients", "wall_s", "cpu_s"):
            setattr(self, name, getattr(self, name) + getattr(other, name))


@dataclass
class LogProfile:
    """The decks of one log, by kind, and the constraint searches' own wall times per cell."""

    kinds: dict = field(default_factory=dict)        # kind -> Tally
    constraints: dict = field(default_factory=dict)  # cell -> wall seconds of its constraint searches

    @property
    def total(self) -> Tally:
        t = Tally()
        for k in self.kinds.values():
            t.merge(k)
        return t


# ------------------------------------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------------------------------------

def _number(text: str, where: str, what: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise UchargeError(f"{where}: {what} is {text!r}; expected a number") from None
    if not math.isfinite(v) or v < 0:
        raise UchargeError(f"{where}: {what} is {text!r}; expected a finite number >= 0")
    return v


def read_stages(path: Path) -> list[Stage]:
    """The stages of build/ci/stages.tsv, in the order they ran; a line that does not parse fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise UchargeError(f"{path} not found: expected the stage times that .ci/run writes") from None
    if not lines or lines[0].split("\t") != ["stage", "wall_s", "cpu_s", "exit"]:
        raise UchargeError(f"{path}: expected the header 'stage wall_s cpu_s exit' (tab-separated)")
    out = []
    for k, line in enumerate(lines[1:], 2):
        where = f"{path}:{k}"
        f = line.split("\t")
        if len(f) != 4 or not f[0] or not f[3].lstrip("-").isdigit():
            raise UchargeError(f"{where}: {line!r} is not 'stage wall_s cpu_s exit'")
        out.append(Stage(f[0], _number(f[1], where, "wall_s"), _number(f[2], where, "cpu_s"), int(f[3])))
    if not out:
        raise UchargeError(f"{path}: no stage")
    names = [s.name for s in out]
    if len(set(names)) != len(names):
        raise UchargeError(f"{path}: a stage stands twice in {names}")
    return out


def parse_deck(line: str, where: str, earlier: bool = False) -> dict:
    """One progress line of ngspice.deck_line (`earlier`: of the earlier form); one that does not parse fails."""
    if earlier:
        m = EARLIER_DECK_LINE.fullmatch(line.rstrip("\n"))
        if not m:
            raise UchargeError(f"{where}: {line.strip()!r} is not a deck line of the earlier form")
        cached = m["cached"] is not None
        return {"kind": "deck", "title": m["title"], "transients": int(m["transients"]),
                "failed": int(m["failed"]), "cached": cached, "wall_s": 0.0 if cached else float(m["wall"]),
                "cpu_s": math.nan}
    m = DECK_LINE.fullmatch(line.rstrip("\n"))
    if not m:
        raise UchargeError(f"{where}: {line.strip()!r} is not a deck line "
                           "('deck N/M [kind] title: T transients, F failed, wall W s, cpu C s' or '..., cached')")
    n, total = int(m["n"]), int(m["total"])
    if not 1 <= n <= total:
        raise UchargeError(f"{where}: deck {n}/{total} is out of range")
    cached = m["cached"] is not None
    return {"kind": m["kind"], "title": m["title"], "transients": int(m["transients"]), "failed": int(m["failed"]),
            "cached": cached, "wall_s": 0.0 if cached else float(m["wall"]), "cpu_s": 0.0 if cached else float(m["cpu"])}


def read_log(path: Path, earlier: bool = False) -> LogProfile:
    """Decks by kind and constraint search times of one log (a build stage's or a signoff bench's)."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise UchargeError(f"{path} not found: expected a log") from None
    prof = LogProfile()
    for k, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{k}"
        if DECK_START in line and (not line.startswith(DECK_START) or line.count(DECK_START) > 1):
            raise UchargeError(f"{where}: a deck line merged with other output: {line.strip()[:160]!r}")
        if line.startswith(DECK_START):
            d = parse_deck(line, where, earlier)
            prof.kinds.setdefault(d["kind"], Tally()).add(d)
        elif ": constraints in " in line:
            m = CONSTRAINT_LINE.fullmatch(line.strip())
            if not m:
                raise UchargeError(f"{where}: {line.strip()!r} is not a constraint time line")
            prof.constraints[m["cell"]] = prof.constraints.get(m["cell"], 0.0) + float(m["wall"])
    return prof


def read_run(path: Path) -> dict:
    """commit, cores and start time of build/ci/run.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise UchargeError(f"{path} not found: expected the run record that .ci/run writes") from None
    d = {}
    for k, line in enumerate(lines, 1):
        key, _, value = line.partition(" ")
        if key not in ("commit", "cores", "started") or not value:
            raise UchargeError(f"{path}:{k}: {line!r} is not 'commit|cores|started VALUE'")
        d[key] = value
    missing = {"commit", "cores", "started"} - set(d)
    if missing:
        raise UchargeError(f"{path}: no {sorted(missing)}")
    if not d["cores"].isdigit() or int(d["cores"]) < 1:
        raise UchargeError(f"{path}: cores is {d['cores']!r}; expected a whole number >= 1")
    return d


# ------------------------------------------------------------------------------------------------------------
# Signoff folders
# ------------------------------------------------------------------------------------------------------------

@dataclass
class Command:
    """One command signoff ran (a bench, or a fault's patch, build or run): its wall seconds and decks."""

    name: str
    wall_s: float
    decks: LogProfile


def command_of(log: Path, name: str, earlier: bool = False) -> Command:
    """Wall seconds from the start of a signoff command (its .cmd file) to its log's last write, and its decks."""
    cmd = log.with_name(log.name + ".cmd")
    if not cmd.is_file() or not log.is_file():
        raise UchargeError(f"{log}: signoff's command log or its .cmd file is missing")
    wall = log.stat().st_mtime - cmd.stat().st_mtime
    if wall < 0:
        raise UchargeError(f"{log}: written before its command started")
    return Command(name, wall, read_log(log, earlier))


def read_report_seconds(path: Path) -> dict:
    """check -> seconds of a signoff report.json; a check without seconds fails."""
    import json

    try:
        d = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise UchargeError(f"{path} not found: expected signoff's report") from None
    except json.JSONDecodeError as e:
        raise UchargeError(f"{path}: not JSON ({e})") from None
    checks = d.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise UchargeError(f"{path}: no checks")
    out = {}
    for name, c in checks.items():
        s = c.get("seconds") if isinstance(c, dict) else None
        if isinstance(s, bool) or not isinstance(s, (int, float)) or not math.isfinite(s) or s < 0:
            raise UchargeError(f"{path}: check {name} has seconds {s!r}; expected a number >= 0")
        out[name] = float(s)
    return out


def read_signoff(folder: Path, earlier: bool = False) -> dict:
    """Checks' seconds, benches and faults of one signoff run folder (build/signoff/NAME)."""
    folder = Path(folder)
    checks = read_report_seconds(folder / "report.json")
    benches = [command_of(log, log.parent.parent.name, earlier)
               for log in sorted(folder.glob("spec/*/*/command.log"))]
    faults = []
    for f in sorted(p for p in (folder / "faults").glob("*") if p.is_dir()):
        parts = {step: command_of(f / f"{step}.log", step, earlier) for step in ("patch", "build", "run")
                 if (f / f"{step}.log.cmd").is_file()}
        if "run" not in parts:
            raise UchargeError(f"{f}: the fault has no run log")
        runs = [command_of(log, log.parent.parent.name, earlier) for log in sorted(f.glob("run/spec/*/*/command.log"))]
        faults.append({"name": f.name, "parts": parts, "benches": runs})
    return {"checks": checks, "benches": benches, "faults": faults}


STAGE_OUT = re.compile(r"=== stage (?P<name>\S+): (?P<wall>\d+) s, exit (?P<exit>-?\d+)")


def stages_of_output(path: Path) -> list[Stage]:
    """Stage wall times of a CI run's printed output, for a run made before build/ci/stages.tsv (no CPU)."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise UchargeError(f"{path} not found: expected a CI run's output") from None
    out = []
    for k, line in enumerate(lines, 1):
        if line.startswith("=== stage ") and not line.startswith("=== stage: ") and line.strip() != "=== stage times":
            m = STAGE_OUT.fullmatch(line.strip())
            if not m:
                raise UchargeError(f"{path}:{k}: {line.strip()!r} is not '=== stage NAME: N s, exit R'")
            out.append(Stage(m["name"], float(m["wall"]), math.nan, int(m["exit"])))
    if not out:
        raise UchargeError(f"{path}: no stage line")
    return out
