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
from .deck import deck_hash

SPICEINIT     = "set num_threads=1\n"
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


# ------------------------------------------------------------------------------------------------------------
# One deck
# ------------------------------------------------------------------------------------------------------------


def _measure_folder(folder: Path, job_points: list, context: dict) -> list[dict]:
    from .measure import deck_pulses, measure_point
    from .raw import RawError, check_raw, read_raw

    out = []
    raws: dict = {}

    def load(name, p):
        if name not in raws:
            raws[name] = read_raw(str(folder / f"{name}.raw"))
            check_raw(raws[name], p["tstop"], p["vectors"], p["tmax"])
        return raws[name]

    # raw files are read and checked once, a reference shared by its events
    by_name = {p["name"]: p for p in job_points}
    for pt in job_points:
        try:
            raw = load(pt["name"], pt)
            ref = load(pt["ref"], by_name[pt["ref"]]) if pt.get("ref") else None
            res = measure_point(raw, pt, context, ref)
            res["name"] = pt["name"]
        except (UchargeError, RawError) as e:
            res = {"name": pt["name"], "error": str(e)}
        out.append(res)

    # pulses per deck, once every point is measured
    if context.get("pulses", True):
        deck_pulses(job_points, out, raws, context["vdd"])
    else:
        for r in out:
            r.pop("_pulse_inputs", None)
    return out


def run_job(job: Job, keep_raw: bool = False) -> dict:
    """Run one deck (or take its cached results) and return {'hash', 'folder', 'results', 'cached', 'seconds'}."""
    h = deck_hash(job.text)
    root = Path(job.root)
    root.mkdir(parents=True, exist_ok=True)

    # Processes that share a run root (the gates of two signoff runs) take turns on one folder.
    with open(root / f"{h[:24]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(job, h, root / h[:24], keep_raw)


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
                    "cpu_s": 0.0}

    # A failed run is run again, and a finished run (its `done` and raw files kept) is measured again, because no
    # failure is kept as a result.
    t0 = time.time()
    done = folder / "done"
    raws_kept = done.is_file() and all((folder / f"{p['name']}.raw").is_file() for p in job.points)
    log = ""
    if not raws_kept:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # ngspice run
        (folder / "deck.sp").write_text(job.text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        exe = shutil.which("ngspice")
        if not exe:
            raise UchargeError("ngspice not found on PATH")
        ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        proc = subprocess.run(
            [exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL
        )
        ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
        (folder / "cpu_s").write_text(f"{cpu:.3f}\n")
        log = proc.stdout + proc.stderr
        (folder / "ngspice.log").write_text(log)
        if proc.returncode != 0:
            tail = "\n".join(log.strip().splitlines()[-8:])
            results = [{"name": p["name"], "error": f"ngspice exited {proc.returncode}: {tail}"} for p in job.points]
            _write_results(folder, h, mh, job, results)
            return {"hash": h, "folder": str(folder), "results": results, "cached": False, "seconds": time.time() - t0,
                    "cpu_s": cpu}
        done.write_text("\n".join(sorted(p.name for p in folder.glob("*.raw"))) + "\n")

    # measurement; raw files are deleted unless kept
    results = _measure_folder(folder, job.points, job.context)
    _write_results(folder, h, mh, job, results)
    if not keep_raw:
        for p in folder.glob("*.raw"):
            p.unlink()
    # CPU of this run only; a deck measured again from kept raw files ran no ngspice
    cpu_run = float((folder / "cpu_s").read_text()) if not raws_kept else 0.0
    return {"hash": h, "folder": str(folder), "results": results, "cached": False, "seconds": time.time() - t0,
            "cpu_s": cpu_run}


def _write_results(folder: Path, h: str, mh: str, job: Job, results: list) -> None:
    tmp = folder / "results.json.tmp"
    cpu = folder / "cpu_s"
    rec = {"deck_hash": h, "measure_hash": mh, "title": job.title, "results": results,
           "transients": len(job.points), "cpu_s": float(cpu.read_text()) if cpu.is_file() else None}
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
    return f"  deck {n}/{total} [{job.kind}] {job.title}: {len(r['results'])} transients, {bad} failed, {how}"
