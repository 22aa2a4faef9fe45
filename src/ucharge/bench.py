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


def run_record(runs: Path, h: str, named_in: Path) -> tuple[int, float]:
    """(transients, cpu_s) of run folder runs/H/results.json."""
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
    return n, float(cpu)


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
            n, cpu = run_record(runs, v["hash"], f)
            if "points" in v and _count(v["points"], f, f"decks.{name}.points", 1) != n:
                raise UchargeError(f"{f}: deck {name!r} records {v['points']} points, its "
                                   f"{runs / v['hash'] / 'results.json'} {n} transients")
            lc.table_transients += n
            lc.table_decks[v["hash"]] = cpu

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
            n, cpu = run_record(runs, h, f)
            summed += n
            lc.cons_decks[h] = cpu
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
    return f"{n} deck" if n == 1 else f"{n} decks"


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
        nc, cc = len(lc.cons_decks), sum(lc.cons_decks.values())
        rows["load_cons"][kind] = (Figure(nc * ld, cc, f"{_decks(nc)} x {ld:.2f} s / {cc:.1f} s", True)
                                   if nc else None)
        decks = {**lc.table_decks, **lc.cons_decks}
        na, ca = len(decks), sum(decks.values())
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
- Model loading share: decks x the load CPU of the library's netlist kind / the sum of those decks' cpu_s (each run
  folder once). The load CPU is the median of {n} runs of a deck that loads the models with the characteriser's
  `.lib` and `.temp` lines and includes the kind's largest netlist, with a `.control` block of nothing but `quit`;
  it holds ngspice's start-up as well as the model and netlist parsing.
- Sizes: `du -sk`, in MB of 1024 KiB."""


def table_text(libs: dict, load_s: dict, netlists: dict, build_mb: float, runs_mb: float,
               repeats: int = LOAD_REPEATS) -> str:
    rows = figures(libs, load_s)
    kinds = list(libs)
    head = ["figure"] + [f"{k} ({libs[k].name})" for k in kinds] + ["total", "target"]
    out = ["# ucharge bench", "",
           "Measured by `ucharge bench` from one build: the results files in build/results and the run folders they "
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
              load_s: dict | None = None) -> str:
    """Figures of root/build, written to root/build/reports/bench.md; returns the text."""
    from .project import lib_name
    from .deck import setup_lines
    from .kit import CORNERS, Kit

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
        setup = setup_lines(str(Kit().models_lib), c["process"], c["temp"])
        load_s = {k: load_cpu(setup, netlists[k], repeats) for k in kinds}

    text = table_text(libs, load_s, netlists, du_mb(build), du_mb(runs), repeats)
    out = build / "reports" / "bench.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
