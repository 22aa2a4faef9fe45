# ------------------------------------------------------------------------------------------------------------
# ngspice.py  Deck runs, worker pool and result cache
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import concurrent.futures as cf
import fcntl
import hashlib
import json
import os
import resource
import shutil
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import UchargeError
from .deck import SETTLED_TAIL, deck_hash

SPICEINIT     = "set num_threads=1\n"
SECOND        = "@second"  # key suffix of a raw file of the second run
MEASURE_FILES = ("measure.py", "pulse.py", "raw.py")  # hashed with each cached result


def measure_code_hash() -> str:
    h = hashlib.sha256()
    for name in MEASURE_FILES:
        h.update(name.encode())
        p = resources.files("ucharge") / name
        h.update(p.read_bytes() if p.is_file() else b"")
    return h.hexdigest()[:16]


def cores() -> int:
    """Cores this process may use: CPU affinity, bounded by OMP_NUM_THREADS (signoff's grant to a bench)."""
    n = len(os.sched_getaffinity(0))
    omp = os.environ.get("OMP_NUM_THREADS", "")
    if omp.isdigit() and int(omp) > 0:
        n = min(n, int(omp))
    return max(1, n)


@dataclass
class Job:
    """A deck, the points it writes, and how to measure them."""

    title: str
    text: str
    points: list       # list[dict] of Point.as_dict()
    context: dict      # vdd, thresholds, ... passed to measure
    root: str          # build/runs
    kind: str = "deck"  # arc, hidden, leakage, constraint, capacitance: the profile's deck kind
    second: dict | None = None  # {"first": the deck's analyses, "blocks": {point: its analysis to the long stop}}


# ------------------------------------------------------------------------------------------------------------
# One deck
# ------------------------------------------------------------------------------------------------------------


def _measure_folder(folder: Path, job_points: list, context: dict, again: frozenset = frozenset()) -> list[dict]:
    """Measure every point from its raw file, those named in `again` (with their references) from the second run's
    folder; then the pulses per deck."""
    from .measure import deck_pulses, measure_point
    from .raw import RawError, check_raw, read_raw

    out = []
    raws: dict = {}

    # A point of the second run and its reference are read from folder/second under the key NAME@second, so that a
    # reference shared with a point of the first run keeps both of its runs apart.
    by_key = {p["name"]: p for p in job_points}
    points = []
    for p in job_points:
        if p["name"] in again:
            p = dict(p, tstop=p["tstop_long"], key=p["name"] + SECOND, ref=p["ref"] + SECOND if p.get("ref") else None)
            by_key[p["key"]] = p
        points.append(p)

    def load(key):
        if key not in raws:
            p = by_key[key]
            where = folder / "second" if key.endswith(SECOND) else folder
            raws[key] = read_raw(str(where / f"{p['name']}.raw"))
            check_raw(raws[key], p["tstop"], p["vectors"], p["tmax"])
        return raws[key]

    # raw files are read and checked once, a reference shared by its events
    for pt in points:
        try:
            raw = load(pt.get("key", pt["name"]))
            ref = load(pt["ref"]) if pt.get("ref") else None
            res = measure_point(raw, pt, context, ref)
            res["name"] = pt["name"]
        except (UchargeError, RawError) as e:
            res = {"name": pt["name"], "error": str(e)}
        out.append(res)

    # pulses per deck, once every point is measured
    if context.get("pulses", True):
        named = dict(raws)
        named.update({p["name"]: raws[p["key"]] for p in points if "key" in p and p["key"] in raws
                      and p["kind"] != "reference"})
        deck_pulses(points, out, named, context["vdd"])
    else:
        for r in out:
            r.pop("_pulse_inputs", None)
    return out


def second_run(job_points: list, results: list[dict]) -> frozenset:
    """Names of the events that run again to their long stop, with their references: those that failed in the first
    run or settled less than SETTLED_TAIL before its end."""
    again = set()
    for p, r in zip(job_points, results):
        if p["kind"] != "event" or p.get("tstop_long") is None or p["tstop_long"] <= p["tstop"]:
            continue
        if "error" in r or p["tstop"] - r["t_settle"] < SETTLED_TAIL:
            again.add(p["name"])
            if p.get("ref"):
                again.add(p["ref"])
    return frozenset(again)


def job_hash(job: Job) -> str:
    """The deck's hash, with the second run's analyses and the rule that picks its points."""
    if not job.second:
        return deck_hash(job.text)
    blocks = "\n".join(job.second["blocks"][k] for k in sorted(job.second["blocks"]))
    return deck_hash(f"{job.text}\n* second run, settled tail {SETTLED_TAIL:.6e}\n{blocks}")


def run_job(job: Job, keep_raw: bool = False) -> dict:
    """Run one deck (or take its cached results) and return {'hash', 'folder', 'results', 'cached', 'seconds',
    'cpu_s', 'transients'}."""
    h = job_hash(job)
    root = Path(job.root)
    root.mkdir(parents=True, exist_ok=True)

    # Processes that share a run root (the gates of two signoff runs) take turns on one folder.
    with open(root / f"{h[:24]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(job, h, root / h[:24], keep_raw)


def _ngspice(folder: Path, text: str, names: list[str]) -> tuple[int, str, float, bool]:
    """(exit code, log, CPU seconds, ran) of one deck in `folder`; a finished run whose raw files are all kept is not
    run again (ran False)."""
    done = folder / "done"
    if done.is_file() and all((folder / f"{n}.raw").is_file() for n in names):
        return 0, "", 0.0, False
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    exe = shutil.which("ngspice")
    if not exe:
        raise UchargeError("ngspice not found on PATH")
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    (folder / "cpu_s").write_text(f"{cpu:.3f}\n")
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    if proc.returncode == 0:
        done.write_text("\n".join(sorted(p.name for p in folder.glob("*.raw"))) + "\n")
    return proc.returncode, log, cpu, True


def _run_locked(job: Job, h: str, folder: Path, keep_raw: bool) -> dict:
    mh = measure_code_hash()

    # cached results, only without failures and for the same deck and measurement code
    res_file = folder / "results.json"
    if res_file.is_file():
        try:
            cached = json.loads(res_file.read_text())
        except json.JSONDecodeError:
            cached = None
        ok = cached and not any("error" in r for r in cached.get("results", []))
        if ok and cached.get("measure_hash") == mh and cached.get("deck_hash") == h:
            return {"hash": h, "folder": str(folder), "results": cached["results"], "cached": True, "seconds": 0.0,
                    "cpu_s": 0.0, "transients": cached.get("transients", len(cached["results"]))}

    # A failed run is run again, and a finished run (its `done` and raw files kept) is measured again, because no
    # failure is kept as a result.
    t0 = time.time()
    names = [p["name"] for p in job.points]
    rc, log, cpu, _ = _ngspice(folder, job.text, names)
    if rc != 0:
        tail = "\n".join(log.strip().splitlines()[-8:])
        results = [{"name": n, "error": f"ngspice exited {rc}: {tail}"} for n in names]
        _write_results(folder, h, mh, job, results, len(names))
        return {"hash": h, "folder": str(folder), "results": results, "cached": False, "seconds": time.time() - t0,
                "cpu_s": cpu, "transients": len(names)}

    # first run, then the second run of the events that did not settle in it
    results = _measure_folder(folder, job.points, dict(job.context, pulses=False))
    again = second_run(job.points, results)
    transients = len(names)
    if again:
        pts = [p for p in job.points if p["name"] in again]
        text = job.text.replace(job.second["first"], "\n".join(job.second["blocks"][p["name"]] for p in pts))
        rc2, log2, cpu2, _ = _ngspice(folder / "second", text, [p["name"] for p in pts])
        cpu += cpu2
        transients += len(pts)
        if rc2 != 0:
            tail = "\n".join(log2.strip().splitlines()[-8:])
            results = [{"name": n, "error": f"ngspice exited {rc2} in the second run: {tail}"} for n in names]
            _write_results(folder, h, mh, job, results, transients)
            return {"hash": h, "folder": str(folder), "results": results, "cached": False,
                    "seconds": time.time() - t0, "cpu_s": cpu, "transients": transients}
    results = _measure_folder(folder, job.points, job.context, again)
    _write_results(folder, h, mh, job, results, transients)

    # raw files are deleted unless kept
    if not keep_raw:
        for p in list(folder.glob("*.raw")) + list(folder.glob("second/*.raw")):
            p.unlink()
    return {"hash": h, "folder": str(folder), "results": results, "cached": False, "seconds": time.time() - t0,
            "cpu_s": cpu, "transients": transients}


def _write_results(folder: Path, h: str, mh: str, job: Job, results: list, transients: int) -> None:
    tmp = folder / "results.json.tmp"
    cpus = [f for f in (folder / "cpu_s", folder / "second" / "cpu_s") if f.is_file()]
    rec = {"deck_hash": h, "measure_hash": mh, "title": job.title, "results": results, "points": len(job.points),
           "second_run": transients - len(job.points), "transients": transients,
           "cpu_s": sum(float(f.read_text()) for f in cpus) if cpus else None}
    tmp.write_text(json.dumps(rec))
    tmp.replace(folder / "results.json")


# ------------------------------------------------------------------------------------------------------------
# Worker pool
# ------------------------------------------------------------------------------------------------------------


def deck_steps(job: Job) -> float:
    """A deck's cost estimate: the time steps of its transients at their largest step."""
    return sum(p["tstop"] / p["tmax"] for p in job.points if p.get("tmax"))


def longest_first(jobs: list[Job]) -> list[int]:
    """Indices of `jobs`, the longest deck first so that no long deck starts last; equal decks in job order."""
    return sorted(range(len(jobs)), key=lambda k: (-deck_steps(jobs[k]), k))


_SHARED: dict = {}  # "pool" -> SharedPool while shared_pool() is open


@dataclass
class SharedPool:
    """One process pool for the decks of several threads, a deck a free slot, threads served in turn."""

    pool: cf.ProcessPoolExecutor
    slots: threading.Semaphore


@contextmanager
def shared_pool(workers: int):
    """Every run_jobs call inside, from any thread, runs its decks on one pool of `workers` processes."""
    # A deck is submitted only when a slot is free, so the pool never queues: a thread that waits for its next deck
    # gets the next free slot in turn, and a short chain of decks (a constraint search's rounds) is not held behind
    # the whole phase of another cell.
    with cf.ProcessPoolExecutor(max_workers=workers) as pool:
        # With the fork start method the first task forks every worker: done here, before the callers' threads start.
        pool.submit(int).result()
        _SHARED["pool"] = SharedPool(pool, threading.Semaphore(workers))
        try:
            yield _SHARED["pool"]
        finally:
            _SHARED.pop("pool", None)


def run_jobs(jobs: list[Job], workers: int | None = None, keep_raw: bool = False, progress=True) -> list[dict]:
    """Run decks on a pool of `workers` processes (default: the cores this process may use), or on the shared pool
    where one is open; results in job order."""
    workers = workers or cores()
    out: list = [None] * len(jobs)
    if not jobs:
        return out
    order = longest_first(jobs)
    shared = _SHARED.get("pool")
    with (cf.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) if shared is None else _no_pool()) as own:
        futs = {}
        for k in order:
            if shared is None:
                futs[own.submit(run_job, jobs[k], keep_raw)] = k
                continue
            shared.slots.acquire()
            fut = shared.pool.submit(run_job, jobs[k], keep_raw)
            fut.add_done_callback(lambda _f: shared.slots.release())
            futs[fut] = k
        for n, fut in enumerate(cf.as_completed(futs), 1):
            k = futs[fut]
            r = fut.result()
            out[k] = r
            if progress:
                print(deck_line(n, len(jobs), jobs[k], r), file=sys.stderr, flush=True)
    return out


class LineWriter:
    """A text stream that passes whole lines only, one thread's at a time, so threads' lines never merge."""

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.local = threading.local()

    def write(self, text: str) -> int:
        buf = getattr(self.local, "buf", "") + text
        *lines, self.local.buf = buf.split("\n")
        if lines:
            with self.lock:
                self.stream.write("".join(line + "\n" for line in lines))
                self.stream.flush()
        return len(text)

    def flush(self) -> None:
        pass


@contextmanager
def _no_pool():
    yield None


def deck_line(n: int, total: int, job: Job, r: dict) -> str:
    """The progress line of one deck, which `ucharge bench` reads back from the logs."""
    bad = sum(1 for x in r["results"] if "error" in x)
    how = "cached" if r["cached"] else f"wall {r['seconds']:.1f} s, cpu {r['cpu_s']:.1f} s"
    return f"  deck {n}/{total} [{job.kind}] {job.title}: {r['transients']} transients, {bad} failed, {how}"
