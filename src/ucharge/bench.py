# ------------------------------------------------------------------------------------------------------------
# bench.py  Build budgets measured from one build
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import json
import math
import resource
import shutil
import statistics
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import UchargeError
from .ngspice import SPICEINIT

KINDS             = ("plain", "extracted")
TARGET_TABLE      = 1.2   # transients per delay/power table entry, on average
TARGET_CONSTRAINT = 8.0   # transients per constraint entry
TARGET_LOAD_SHARE = 0.10  # model loading, of ngspice CPU time
LOAD_REPEATS      = 3


# ------------------------------------------------------------------------------------------------------------
# Results files and run folders
# ------------------------------------------------------------------------------------------------------------


@dataclass
class LibraryCounts:
    """What one library's results files and run folders hold."""

    name: str
    cells: list = field(default_factory=list)
    netlists: list = field(default_factory=list)  # Path of each cell's netlist, as its results file records it
    corner: str = ""
    table_transients: int = 0
    table_entries: int = 0
    cons_transients: int = 0
    cons_entries: int = 0
    table_decks: dict = field(default_factory=dict)  # hash24 -> cpu_s, each run folder once
    cons_decks: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)        # hash24 -> ngspice runs (model loads) of the folder


def _read_json(path: Path, what: str) -> dict:
    try:
        d = json.loads(path.read_text())
    except FileNotFoundError:
        raise UchargeError(f"{path} not found: expected {what}") from None
    except json.JSONDecodeError as e:
        raise UchargeError(f"{path}: not JSON ({e}); expected {what}") from None
    if not isinstance(d, dict):
        raise UchargeError(f"{path}: expected {what} (a JSON object)")
    return d


def _count(value, path: Path, key: str, least: int = 0) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise UchargeError(f"{path}: {key} is {value!r}; expected a whole number >= {least}")
    return value


@dataclass
class RunRecord:
    """What one run folder's results.json records."""

    points: int        # points of the deck
    transients: int    # transients run: the points, and the second run's where it ran
    cpu_s: float
    runs: int          # ngspice runs, each a model load


def run_record(runs: Path, h: str, named_in: Path) -> RunRecord:
    """The record of run folder runs/H/results.json."""
    folder = runs / h
    if not folder.is_dir():
        raise UchargeError(f"{named_in} names deck {h}, but its run folder {folder} is missing")
    f = folder / "results.json"
    d = _read_json(f, "a run's results.json with 'transients' and 'cpu_s'")
    if "transients" not in d:
        raise UchargeError(f"{f}: no 'transients' (the count of the deck's transients)")
    n = _count(d["transients"], f, "transients", 1)
    cpu = d.get("cpu_s")
    if cpu is None:
        raise UchargeError(f"{f}: no 'cpu_s' (ngspice CPU seconds); rerun the deck (ucharge lib) to record it")
    if isinstance(cpu, bool) or not isinstance(cpu, (int, float)) or not math.isfinite(cpu) or cpu <= 0:
        raise UchargeError(f"{f}: cpu_s is {cpu!r}; expected positive CPU seconds")
    points = _count(d.get("points", n), f, "points", 1)
    second = _count(d.get("second_run", 0), f, "second_run", 0)
    if points + second != n:
        raise UchargeError(f"{f}: {points} points and {second} transients of a second run, but {n} transients")
    return RunRecord(points, n, float(cpu), 1 + (second > 0))


def _grid_points(table, path: Path, what: str) -> int:
    if not isinstance(table, list) or not table or not all(isinstance(r, list) for r in table):
        raise UchargeError(f"{path}: {what} is not a table (a list of rows)")
    n = len(table[0])
    if n == 0 or any(len(r) != n for r in table):
        raise UchargeError(f"{path}: {what} rows are empty or of unequal length")
    return len(table) * n


def library_counts(results_dir: Path, runs: Path, root: Path = Path(".")) -> LibraryCounts:
    """Counts of every CELL.json in results_dir and of the run folders (runs/HASH24) they name."""
    files = sorted(results_dir.glob("*.json")) if results_dir.is_dir() else []
    if not files:
        raise UchargeError(f"{results_dir}: no results files (CELL.json); run `make lib` first")
    lc = LibraryCounts(name=results_dir.name)
    for f in files:
        d = _read_json(f, "a cell's results (ucharge lib)")
        for key in ("cell", "corner", "netlist", "decks", "arcs", "hidden_groups"):
            if key not in d:
                raise UchargeError(f"{f}: no '{key}'; expected a cell's results written by ucharge lib")
        lc.cells.append(d["cell"])
        if lc.corner and d["corner"] != lc.corner:
            raise UchargeError(f"{f}: corner {d['corner']!r}, other cells of {results_dir} have {lc.corner!r}")
        lc.corner = d["corner"]

        # netlist paths relative to root unless absolute
        net = Path(d["netlist"])
        lc.netlists.append(net if net.is_absolute() else root / net)

        # delay, power and hidden-power decks
        decks = d["decks"]
        if not isinstance(decks, dict) or not decks:
            raise UchargeError(f"{f}: 'decks' is empty or not a mapping of deck name to {{hash, points}}")
        for name, v in decks.items():
            if not isinstance(v, dict) or not isinstance(v.get("hash"), str) or not v["hash"]:
                raise UchargeError(f"{f}: deck {name!r} has no hash")
            rec = run_record(runs, v["hash"], f)
            if "points" in v and _count(v["points"], f, f"decks.{name}.points", 1) != rec.points:
                raise UchargeError(f"{f}: deck {name!r} records {v['points']} points, its "
                                   f"{runs / v['hash'] / 'results.json'} {rec.points}")
            lc.table_transients += rec.transients
            lc.table_decks[v["hash"]] = rec.cpu_s
            lc.loads[v["hash"]] = rec.runs

        # table entries
        if not d["arcs"]:
            raise UchargeError(f"{f}: no output arcs")
        for k, a in enumerate(d["arcs"]):
            lc.table_entries += _grid_points(a.get("delay_s"), f, f"arcs[{k}].delay_s")
        for k, g in enumerate(d["hidden_groups"]):
            e = g.get("energy_j")
            if not isinstance(e, list) or not e:
                raise UchargeError(f"{f}: hidden_groups[{k}].energy_j is missing or empty")
            lc.table_entries += len(e)

        # constraint rounds
        c = d.get("constraints")
        if c is None:
            continue
        for key in ("decks", "transients", "entries"):
            if key not in c:
                raise UchargeError(f"{f}: constraints has no '{key}'")
        nt = _count(c["transients"], f, "constraints.transients", 1)
        ne = _count(c["entries"], f, "constraints.entries", 1)
        if not isinstance(c["decks"], list) or not c["decks"]:
            raise UchargeError(f"{f}: constraints.decks is empty or not a list of deck hashes")
        summed = 0
        for h in c["decks"]:
            if not isinstance(h, str) or not h:
                raise UchargeError(f"{f}: constraints.decks holds {h!r}; expected deck hashes")
            rec = run_record(runs, h, f)
            summed += rec.transients
            lc.cons_decks[h] = rec.cpu_s
            lc.loads[h] = rec.runs
        if summed != nt:
            raise UchargeError(f"{f}: constraints.transients is {nt}, its decks' results.json hold {summed}")
        lc.cons_transients += nt
        lc.cons_entries += ne
    return lc


# ------------------------------------------------------------------------------------------------------------
# Model loading
# ------------------------------------------------------------------------------------------------------------


def load_deck_text(setup: str, netlist: Path) -> str:
    """Deck that only loads the models and includes the netlist; `setup` is deck.setup_lines(...)."""
    return (f"* ucharge bench: model load only\n{setup}\n.include \"{Path(netlist).resolve()}\"\n"
            ".control\nquit\n.endc\n.end\n")


def _cpu_of_run(text: str) -> float:
    """User+system CPU seconds of one ngspice run of `text`, in its own folder under /tmp."""
    exe = shutil.which("ngspice")
    if not exe:
        raise UchargeError("ngspice not found on PATH")
    with tempfile.TemporaryDirectory(prefix="ucharge_bench_") as tmp:
        folder = Path(tmp)
        (folder / "load.sp").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        proc = subprocess.run([exe, "-b", "load.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if proc.returncode != 0:
        tail = "\n".join((proc.stdout + proc.stderr).strip().splitlines()[-8:])
        raise UchargeError(f"model-load deck: ngspice exited {proc.returncode}: {tail}")
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    if not cpu > 0:
        raise UchargeError(f"model-load deck: ngspice used {cpu} CPU seconds; expected a positive figure")
    return cpu


def load_cpu(setup: str, netlist: Path, repeats: int = LOAD_REPEATS) -> float:
    """Median CPU seconds of `repeats` ngspice runs of the load-only deck of `setup` and `netlist`."""
    if repeats < 1:
        raise UchargeError(f"model-load timing: repeats is {repeats}; expected at least 1")
    if not Path(netlist).is_file():
        raise UchargeError(f"{netlist}: netlist not found (the model-load deck includes it)")
    text = load_deck_text(setup, netlist)
    return float(statistics.median(_cpu_of_run(text) for _ in range(repeats)))


def largest_netlist(netlists: list) -> Path:
    """Largest of the netlists in bytes, ties broken by path."""
    missing = [p for p in netlists if not Path(p).is_file()]
    if missing:
        raise UchargeError(f"{missing[0]}: netlist named in a results file not found")
    if not netlists:
        raise UchargeError("no netlists to time the model load with")
    return max((Path(p) for p in netlists), key=lambda p: (p.stat().st_size, str(p)))


# ------------------------------------------------------------------------------------------------------------
# Figures and the table
# ------------------------------------------------------------------------------------------------------------


def du_mb(path: Path) -> float:
    """Disk usage of `path` in MB (MiB, as `du -sk` counts it / 1024)."""
    if not Path(path).exists():
        raise UchargeError(f"{path} not found: expected the build folder")
    proc = subprocess.run(["du", "-sk", str(path)], capture_output=True, text=True)
    fields = proc.stdout.split()
    if proc.returncode != 0 or not fields or not fields[0].isdigit():
        raise UchargeError(f"du -sk {path} failed: {proc.stderr.strip()[:200]}")
    return int(fields[0]) / 1024.0


def verdict(value: float, limit: float) -> str:
    return "met" if value <= limit else "missed"


@dataclass
class Figure:
    """One ratio: numerator, denominator, its value, and how it is printed."""

    num: float
    den: float
    text: str  # e.g. "234/154"
    percent: bool = False

    @property
    def value(self) -> float:
        return self.num / self.den

    def cell(self, limit: float) -> str:
        v = f"{100 * self.value:.2f} %" if self.percent else f"{self.value:.3f}"
        return f"{v} ({self.text}), {verdict(self.value, limit)}"


def _decks(n: int) -> str:
    return f"{n} run" if n == 1 else f"{n} runs"


def figures(libs: dict, load_s: dict) -> dict:
    """{row: {kind or 'total': Figure, or None without constraint tables}} of {kind: LibraryCounts}."""
    rows: dict = {"table": {}, "constraint": {}, "load_cons": {}, "load_all": {}}
    tot = {"tt": 0, "te": 0, "ct": 0, "ce": 0, "lc": 0.0, "cc": 0.0, "la": 0.0, "ca": 0.0, "nc": 0, "na": 0}
    for kind, lc in libs.items():
        if kind not in load_s:
            raise UchargeError(f"no model-load CPU for netlist kind {kind!r}")
        ld = load_s[kind]
        if lc.table_entries < 1:
            raise UchargeError(f"{lc.name}: no delay/power table entries")
        rows["table"][kind] = Figure(lc.table_transients, lc.table_entries,
                                     f"{lc.table_transients}/{lc.table_entries}")
        rows["constraint"][kind] = (Figure(lc.cons_transients, lc.cons_entries,
                                           f"{lc.cons_transients}/{lc.cons_entries}") if lc.cons_entries else None)
        nc, cc = sum(lc.loads[h] for h in lc.cons_decks), sum(lc.cons_decks.values())
        rows["load_cons"][kind] = (Figure(nc * ld, cc, f"{_decks(nc)} x {ld:.2f} s / {cc:.1f} s", True)
                                   if nc else None)
        decks = {**lc.table_decks, **lc.cons_decks}
        na, ca = sum(lc.loads[h] for h in decks), sum(decks.values())
        rows["load_all"][kind] = Figure(na * ld, ca, f"{_decks(na)} x {ld:.2f} s / {ca:.1f} s", True)
        tot["tt"] += lc.table_transients
        tot["te"] += lc.table_entries
        tot["ct"] += lc.cons_transients
        tot["ce"] += lc.cons_entries
        tot["lc"] += nc * ld
        tot["cc"] += cc
        tot["nc"] += nc
        tot["la"] += na * ld
        tot["ca"] += ca
        tot["na"] += na
    rows["table"]["total"] = Figure(tot["tt"], tot["te"], f"{tot['tt']}/{tot['te']}")
    rows["constraint"]["total"] = (Figure(tot["ct"], tot["ce"], f"{tot['ct']}/{tot['ce']}") if tot["ce"] else None)
    rows["load_cons"]["total"] = (Figure(tot["lc"], tot["cc"], f"{_decks(tot['nc'])}, {tot['lc']:.1f} s / "
                                         f"{tot['cc']:.1f} s", True) if tot["nc"] else None)
    rows["load_all"]["total"] = Figure(tot["la"], tot["ca"], f"{_decks(tot['na'])}, {tot['la']:.1f} s / "
                                       f"{tot['ca']:.1f} s", True)
    return rows


ROWS = (
    ("table", "transients per delay/power table entry", TARGET_TABLE, f"<= {TARGET_TABLE:g}"),
    ("constraint", "transients per constraint entry", TARGET_CONSTRAINT, f"<= {TARGET_CONSTRAINT:g}"),
    ("load_cons", "model loading, share of ngspice CPU in the constraint searches", TARGET_LOAD_SHARE,
     f"<= {100 * TARGET_LOAD_SHARE:g} %"),
    ("load_all", "model loading, share of ngspice CPU over all decks", TARGET_LOAD_SHARE,
     f"<= {100 * TARGET_LOAD_SHARE:g} %"),
)

NOTES = """\
Notes:
- Transients per delay/power table entry: the numerator is every transient of every deck a results file lists under
  "decks" (all decks but the constraint rounds): the event runs, the reference runs (one per state and load set, the
  event's preamble with no event, subtracted from the event runs), the hidden-state runs at the reference slew and
  over the slew index (pin capacitance is taken from these), and the leakage decks. The denominator is the delay
  and power table entries only: each output arc state's grid points and each hidden group's slews (a group's point
  at the reference slew is its representative's run at that slew); reference runs, the runs of hidden states that
  represent no group, and leakage runs add transients and no entries.
- Transients per constraint entry: constraints.transients / constraints.entries of each results file, summed; every
  round's transients count, the ample-margin probes included.
- Model loading share: ngspice runs x the load CPU of the library's netlist kind / the sum of those decks' cpu_s (each run
  folder once). The load CPU is the median of {n} runs of a deck that loads the models as the characteriser's decks
  do (the staged model section, with the model subcircuits of the netlist's devices only, and the `.temp` line) and
  includes the kind's largest netlist, with a `.control` block of nothing but `quit`; it holds ngspice's start-up as
  well as the model and netlist parsing.
- Sizes: `du -sk`, in MB of 1024 KiB."""


def table_text(libs: dict, load_s: dict, netlists: dict, build_mb: float, runs_mb: float,
               repeats: int = LOAD_REPEATS) -> str:
    rows = figures(libs, load_s)
    kinds = list(libs)
    head = ["figure"] + [f"{k} ({libs[k].name})" for k in kinds] + ["total", "target"]
    out = ["# ucharge bench", "",
           "Generated by `ucharge bench`; do not edit. Measured from one build: the results files in build/results and the run folders they "
           "name in build/runs; the model load CPU measured in the same bench run.", "",
           "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for key, label, limit, target in ROWS:
        cells = []
        for k in kinds + ["total"]:
            f = rows[key][k]
            cells.append(f.cell(limit) if f is not None else "n/a: no constraint tables")
        out.append("| " + " | ".join([label] + cells + [target]) + " |")
    blank = [""] * len(kinds)
    out.append("| " + " | ".join(["build size (du build/)"] + blank + [f"{build_mb:.1f} MB", "none, recorded"]) + " |")
    out.append("| " + " | ".join(["runs size (du build/runs)"] + blank + [f"{runs_mb:.1f} MB", "none, recorded"])
               + " |")
    out.append("")
    for k in kinds:
        short = ", ".join(c.split("__")[-1] for c in libs[k].cells)
        out.append(f"- {k}: cells {short}; model load {load_s[k]:.3f} s CPU (median of {repeats}, netlist "
                   f"{netlists[k].name})")
    out.append("")
    out.append(NOTES.format(n=repeats))
    return "\n".join(out) + "\n"


def run_bench(root: Path = Path("."), corner: str = "tt_025C_1v80", kinds=KINDS, repeats: int = LOAD_REPEATS,
              load_s: dict | None = None, ci: list | None = None, before: tuple | None = None,
              out: Path | None = None) -> str:
    """Figures of root/build and of the CI runs' logs, written to `out` (root/build/reports/bench.md); the text."""
    from .project import lib_name
    from .deck import setup_lines
    from .kit import CORNERS, Kit
    from .models import stage_models

    build = root / "build"
    runs = build / "runs"
    libs = {k: library_counts(build / "results" / lib_name(k, corner), runs, root) for k in kinds}
    for k, lc in libs.items():
        if lc.corner != corner:
            raise UchargeError(f"{build / 'results' / lc.name}: results are for corner {lc.corner!r}, not {corner!r}")
    netlists = {k: largest_netlist(lc.netlists) for k, lc in libs.items()}

    # A given load_s ({kind: CPU seconds}) replaces the model-load runs, as the tests of made-up builds do.
    if load_s is None:
        if corner not in CORNERS:
            raise UchargeError(f"corner {corner!r}: expected one of {sorted(CORNERS)}")
        c = CORNERS[corner]
        load_s = {}
        for k in kinds:
            models = stage_models(Kit().models_lib, c["process"], [netlists[k]], build / "models")
            setup = setup_lines(None, c["process"], c["temp"], models_file=str(models.resolve()))
            load_s[k] = load_cpu(setup, netlists[k], repeats)

    text = table_text(libs, load_s, netlists, du_mb(build), du_mb(runs), repeats)

    # CI runs ([(build folder, label)], the first profiled), and an earlier run (build folder, output, label)
    if ci:
        runs_ci = [read_ci(Path(d), label, profile=(k == 0)) for k, (d, label) in enumerate(ci)]
        old = read_before(Path(before[0]), Path(before[1]), before[2]) if before else None
        text += "\n" + profile_text(runs_ci, old)
    out = out or build / "reports" / "bench.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


# ------------------------------------------------------------------------------------------------------------
# CI profile from a run's logs
# ------------------------------------------------------------------------------------------------------------

# Stage budgets on 2 cores, seconds: (row, stages summed, budget). The plain sample (16 min) and the dfxtp_1
# constraint tables (4 min) are built side by side on one pool, so their budgets are compared together.
BUDGETS = (
    ("install and tests", ("install", "tests"), 180),
    ("plain sample with the dfxtp_1 constraint tables", ("build_plain",), 1200),
    ("extracted sample", ("build_extracted",), 360),
    ("signoff runs with faults", ("signoff",), 1200),
)
WHOLE_LIMIT  = 3600                  # the specification's 60 minutes
WHOLE_TARGET = {2: 2700, 8: 900}     # cores -> target seconds
SIGNOFF_RUNS = ("sky130hd_plain", "sky130hd_extracted")


@dataclass
class CiRun:
    """One CI run's logs: record, stages, build decks and signoff folders."""

    label: str
    run: dict
    stages: list
    builds: dict   # stage -> cilogs.LogProfile
    signoff: dict  # configuration -> cilogs.read_signoff


def read_ci(build: Path, label: str, profile: bool = True) -> CiRun:
    """The logs .ci/run leaves in BUILD/ci and signoff's folders in BUILD/signoff; without `profile`, the stage
    times and run record only."""
    from . import cilogs

    ci = Path(build) / "ci"
    stages = cilogs.read_stages(ci / cilogs.STAGES_FILE)
    run = cilogs.read_run(ci / cilogs.RUN_FILE)
    if not profile:
        return CiRun(label, run, stages, {}, {})
    builds = {s.name: cilogs.read_log(ci / f"{s.name}.log") for s in stages if s.name.startswith("build_")}
    signoff = {n: cilogs.read_signoff(Path(build) / "signoff" / n) for n in SIGNOFF_RUNS}
    return CiRun(label, run, stages, builds, signoff)


def stage_budget_rows(run: CiRun) -> list[tuple[str, float, float | None]]:
    """(row, seconds, budget on 2 cores) of the architecture's stage budgets, and the whole run."""
    walls = {s.name: s.wall_s for s in run.stages}
    rows = []
    for label, names, budget in BUDGETS:
        # runs before the signoff runs shared one stage had one stage each
        if names == ("signoff",) and "signoff" not in walls:
            names = tuple(n for n in walls if n.startswith("signoff_")) or names
        missing = [n for n in names if n not in walls]
        if missing:
            raise UchargeError(f"{run.label}: no stage {missing} in its stages.tsv")
        rows.append((label, sum(walls[n] for n in names), budget))
    rows.append(("whole", sum(walls.values()), None))
    return rows


def _min(s: float) -> str:
    return f"{s:.0f} s ({s / 60:.1f} min)"


def _tally_row(name: str, t) -> str:
    per = f"{t.cpu_s / t.transients:.2f}" if t.transients and t.decks > t.cached else "n/a"
    return f"| {name} | {t.decks} | {t.cached} | {t.transients} | {t.wall_s:.0f} | {t.cpu_s:.0f} | {per} |"


def profile_text(runs: list[CiRun], before: tuple | None = None) -> str:
    """The CI section of reports/bench.md: stage budgets of every run, the first run's profile, before and after."""
    from .gates.common import worst

    out = ["## CI runs, stage by stage", "",
           "Wall seconds per stage from each run's build/ci/stages.tsv (written by .ci/run). Budgets are those of the "
           "2-core machine; the plain sample (16 min) and the dfxtp_1 constraint tables (4 min) are built side by "
           "side on one pool and are compared with their sum.", ""]
    head = ["stage"] + [f"{r.label}" for r in runs] + ["budget on 2 cores"]
    out += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    rows = [stage_budget_rows(r) for r in runs]
    for k, (label, _, budget) in enumerate(rows[0]):
        cells = []
        for r, rr in zip(runs, rows):
            value = rr[k][1]
            cores = int(r.run["cores"])
            if label == "whole":
                target = WHOLE_TARGET.get(cores)
                verdict_ = ("" if target is None else f", target {target // 60} min "
                            + ("met" if value <= target else "missed")) + \
                           (", limit met" if value <= WHOLE_LIMIT else ", limit missed")
            else:
                verdict_ = "" if cores != 2 else (", met" if value <= budget else ", missed")
            cells.append(_min(value) + verdict_)
        bud = f"{budget // 60} min" if budget else "60 min (target 45 on 2 cores, 15 on 8)"
        out.append("| " + " | ".join([label] + cells + [bud]) + " |")
    out.append("")
    for r in runs:
        out.append(f"- {r.label}: commit {r.run['commit']}, {r.run['cores']} cores, started {r.run['started']}")
    out.append("")

    # first run's profile
    r = runs[0]
    big = worst([(s.name, s.wall_s) for s in r.stages], "stage wall")
    out += [f"## Profile of {r.label}", "", "Stages (CPU: every process the stage waited for).", "",
            "| stage | wall s | CPU s | exit |", "|---|---|---|---|"]
    out += [f"| {s.name} | {s.wall_s:.0f} | {s.cpu_s:.0f} | {s.exit} |" for s in r.stages]
    out += ["", f"Largest stage: {big[0]} ({big[1]:.0f} s).", "",
            "Build decks by kind (wall and CPU summed over decks, which run side by side; CPU is ngspice's).", "",
            "| stage, kind | decks | cached | transients | wall s | CPU s | CPU s per transient |",
            "|---|---|---|---|---|---|---|"]
    for name, prof in r.builds.items():
        for kind in sorted(prof.kinds):
            out.append(_tally_row(f"{name}, {kind}", prof.kinds[kind]))
        out.append(_tally_row(f"{name}, all", prof.total))
        for cell, wall in sorted(prof.constraints.items()):
            out.append(f"| {name}, {cell} constraint searches (wall of the searches) | | | | {wall:.0f} | | |")
    for conf, so in r.signoff.items():
        out += ["", f"Signoff {conf}: checks (seconds from its report.json).", "",
                "| check | seconds |", "|---|---|"]
        out += [f"| {c} | {s:.0f} |" for c, s in so["checks"].items()]
        if so["benches"]:
            out += ["", f"Signoff {conf}: benches, longest first (wall from the start of the command to the last "
                    "write of its log; ngspice CPU from its deck lines; one core each).", "",
                    "| bench | wall s | decks | cached decks | transients | ngspice CPU s |", "|---|---|---|---|---|---|"]
            for b in sorted(so["benches"], key=lambda b: (-b.wall_s, b.name)):
                t = b.decks.total
                out.append(f"| {b.name} | {b.wall_s:.0f} | {t.decks} | {t.cached} | {t.transients} | {t.cpu_s:.0f} |")
        if so["faults"]:
            out += ["", f"Signoff {conf}: faults (each in its own copy; run is signoff on the item it must fail).", "",
                    "| fault | patch and build s | build transients | run s | benches run | bench transients "
                    "| bench transients cached |", "|---|---|---|---|---|---|---|"]
            for f in so["faults"]:
                pb = sum(f["parts"][p].wall_s for p in ("patch", "build") if p in f["parts"])
                bt = f["parts"]["build"].decks.total.transients if "build" in f["parts"] else 0
                names = ", ".join(b.name for b in f["benches"]) or "none"
                rt = sum(b.decks.total.transients for b in f["benches"])
                rc = sum(b.decks.total.cached_transients for b in f["benches"])
                out.append(f"| {f['name']} | {pb:.0f} | {bt} | {f['parts']['run'].wall_s:.0f} | {names} | {rt} "
                           f"| {rc} |")

    # before and after
    if before is not None:
        label, stages, signoff = before
        out += ["", f"## Before and after: {label} against {r.label}", "",
                "Stage walls (the earlier run had one build and one signoff stage).", "",
                "| stage | before s | after s |", "|---|---|---|"]
        after = {s.name: s.wall_s for s in r.stages}
        b_st = {s.name: s.wall_s for s in stages}
        for name in list(b_st) + [n for n in after if n not in b_st]:
            fmt = lambda d: f"{d[name]:.0f}" if name in d else "-"  # noqa: E731
            out.append(f"| {name} | {fmt(b_st)} | {fmt(after)} |")
        for conf in SIGNOFF_RUNS:
            bb = {b.name: b for b in signoff[conf]["benches"]}
            aa = {b.name: b for b in r.signoff[conf]["benches"]}
            out += ["", f"Signoff {conf}: bench walls and transients, before and after ('-': no such bench).", "",
                    "| bench | before s | after s | before transients | after transients |", "|---|---|---|---|---|"]
            for name in sorted(set(bb) | set(aa)):
                def cell(d, f):
                    return f(d[name]) if name in d else "-"
                out.append(f"| {name} | {cell(bb, lambda b: f'{b.wall_s:.0f}')} | {cell(aa, lambda b: f'{b.wall_s:.0f}')}"
                           f" | {cell(bb, lambda b: b.decks.total.transients)}"
                           f" | {cell(aa, lambda b: b.decks.total.transients)} |")
            bf = {f["name"]: f for f in signoff[conf]["faults"]}
            af = {f["name"]: f for f in r.signoff[conf]["faults"]}
            if bf or af:
                out += ["", f"Signoff {conf}: faults, patch and build plus run, before and after.", "",
                        "| fault | before s | after s | benches before | benches after |", "|---|---|---|---|---|"]
                for name in sorted(set(bf) | set(af)):
                    def tot(d):
                        return f"{sum(p.wall_s for p in d[name]['parts'].values()):.0f}" if name in d else "-"

                    def benches(d):
                        return ", ".join(b.name for b in d[name]["benches"]) if name in d else "-"
                    out.append(f"| {name} | {tot(bf)} | {tot(af)} | {benches(bf)} | {benches(af)} |")
    return "\n".join(out) + "\n"


def read_before(build: Path, output: Path, label: str) -> tuple:
    """An earlier CI run: stage walls from its printed output, signoff folders as for read_ci."""
    from . import cilogs

    return label, cilogs.stages_of_output(output), {n: cilogs.read_signoff(Path(build) / "signoff" / n, earlier=True)
                                                   for n in SIGNOFF_RUNS}
