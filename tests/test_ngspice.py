# ------------------------------------------------------------------------------------------------------------
# test_ngspice.py  Runs, cache and raw files on small RC decks
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import concurrent.futures as cf
import json
import os
import shutil
import stat
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ucharge import cli
from ucharge import ngspice as ng
from ucharge.deck import Point, ngspice_version, render
from ucharge.ngspice import Job, SPICEINIT, run_job

VDD     = 1.8
R1      = 1e3
TSTOP   = 10e-9
TMAX    = 0.1e-9
CASES   = Path(__file__).parent / "cases" / "core"
LIB     = "ucharge_sky130hd_plain_tt_025C_1v80"
CELL    = "sky130_fd_sc_hd__dfxtp_1"
VECTORS = ["time", "v(q)", "i(vvpwr)", "i(vvgnd)"]


# ------------------------------------------------------------------------------------------------------------
# Made-up ngspice and the RC deck
# ------------------------------------------------------------------------------------------------------------

def write_tool(folder: Path, name: str, body: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / name
    p.write_text("#!/bin/sh\n" + body)
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return p


def fake_failing_ngspice(tmp_path: Path, monkeypatch, prime: bool = True) -> Path:
    """An `ngspice` first on PATH that records its call and fails."""
    # deck_hash asks `ngspice -v` once per process, so with `prime` the real one is asked first.
    if prime:
        assert ngspice_version().startswith("ngspice-")
    marker = tmp_path / "fake_ngspice_called"
    write_tool(tmp_path / "fakebin", "ngspice", f'echo "$@" >> "{marker}"\nexit 1\n')
    monkeypatch.setenv("PATH", f"{tmp_path / 'fakebin'}{os.pathsep}{os.environ['PATH']}")
    return marker


def counting_ngspice(tmp_path: Path, monkeypatch) -> Path:
    """An `ngspice` first on PATH that records each call and runs the real ngspice."""
    real = shutil.which("ngspice")
    calls = tmp_path / "ngspice_calls"
    write_tool(tmp_path / "countbin", "ngspice", f'echo "$@" >> "{calls}"\nexec "{real}" "$@"\n')
    monkeypatch.setenv("PATH", f"{tmp_path / 'countbin'}{os.pathsep}{os.environ['PATH']}")
    return calls


def batch_calls(calls: Path) -> int:
    return sum(1 for ln in calls.read_text().splitlines() if ln.startswith("-b")) if calls.is_file() else 0


def rc_job(tmp_path: Path, rqs: list[float], abort: set[int] = frozenset()) -> Job:
    """One deck of the arc.sp template, with one leakage point per Rq."""
    # The RC cell is VPWR, 1k, Q, Rq and VGND in series, with Rq set per analysis by `alter`, so each analysis is a
    # leakage point that draws VDD / (1k + Rq) exactly. B1, turned on by ven in the analyses listed in `abort`, makes
    # the analysis abort with 'Timestep too small' at 3 ns, as in tests/cases/raw/abort_second.sp.
    cell = tmp_path / "rc_cell.spice"
    if not cell.is_file():
        cell.write_text(".subckt rccell vpwr q\nR1 vpwr q 1k\nCq q 0 1p\n.ends\n")
    points, lines = [], []
    for k, rq in enumerate(rqs):
        name = f"l{k}"
        pt = Point(name=name, kind="leakage", pin=None, edge=None, state={"Q": 1}, slew=0.0, loads={},
                   pwl={}, t_ev=2e-9, ramp=0.0, tstop=TSTOP, tmax=TMAX, switching=[], vectors=VECTORS,
                   tags={"rq": rq})
        d = pt.as_dict()
        d.update(outputs=["Q"], power_pins=["VPWR"], ground_pins=["VGND"])
        points.append(d)
        lines += [f"alter rq = {rq:g}", f"alter ven dc = {1 if k in abort else 0}",
                  f"tran {TMAX:.4e} {TSTOP:.12e} 0 {TMAX:.4e}", f"write ./{name}.raw {' '.join(VECTORS)}"]
    text = render(
        "arc.sp", kind="leakage", title="rc test", setup="", netlist=f'.include "{cell}"', options="",
        supplies="Vvpwr vpwr 0 1.8\nVvgnd vgnd 0 0",
        inputs="Ven en 0 DC 0",
        instance="X1 vpwr q rccell\nRq q vgnd 1meg\nRa a 0 1k\n"
                 "B1 0 a I = v(en) * (time > 3e-9 ? (v(a) > 0.5 ? -1m : 1m) : 0)",
        loads="", analyses="\n".join(lines),
    )
    ctx = {"vdd": VDD, "leak_avg": 4e-9, "leak_settle_frac": 0.01}
    return Job(title="rc test", text=text, points=points, context=ctx, root=str(tmp_path / "runs"))


def expect_w(rq: float) -> float:
    return VDD * VDD / (R1 + rq)


def check_values(results, rqs, failed=()):
    assert [r["name"] for r in results] == [f"l{k}" for k in range(len(rqs))]
    for k, (r, rq) in enumerate(zip(results, rqs)):
        if k in failed:
            assert "error" in r, r
            assert "leakage_w" not in r and "current_a" not in r, r
        else:
            assert "error" not in r, r
            assert r["leakage_w"] == pytest.approx(expect_w(rq), rel=1e-9, abs=0)


# ------------------------------------------------------------------------------------------------------------
# Runs and cache
# ------------------------------------------------------------------------------------------------------------

RQS = [1e6, 2e6]


@pytest.mark.ngspice
def test_run_job_measures_then_serves_from_cache(tmp_path, monkeypatch):
    job = rc_job(tmp_path, RQS)
    r1 = run_job(job)
    assert r1["cached"] is False
    check_values(r1["results"], RQS)
    folder = Path(r1["folder"])
    assert folder.parent == tmp_path / "runs"
    assert (folder / ".spiceinit").read_text() == SPICEINIT
    assert "num_threads=1" in SPICEINIT
    assert (folder / "deck.sp").read_text() == job.text
    assert (folder / "done").read_text().split() == ["l0.raw", "l1.raw"]
    assert not list(folder.glob("*.raw"))  # measured, then deleted
    saved = json.loads((folder / "results.json").read_text())
    assert saved["deck_hash"] == r1["hash"]
    assert saved["measure_hash"] == ng.measure_code_hash()
    # the second run starts no ngspice
    marker = fake_failing_ngspice(tmp_path, monkeypatch)
    r2 = run_job(job)
    assert r2["cached"] is True
    assert r2["results"] == r1["results"]
    assert not marker.exists()


@pytest.mark.ngspice
def test_two_processes_on_one_deck_run_ngspice_once(tmp_path, monkeypatch):
    # Two gates of signoff runs that share the gate cache may ask for the same deck at once.
    job = rc_job(tmp_path, RQS)
    calls = counting_ngspice(tmp_path, monkeypatch)
    with cf.ThreadPoolExecutor(2) as ex:
        out = list(ex.map(lambda _: run_job(job), range(2)))
    assert batch_calls(calls) == 1
    assert sorted(r["cached"] for r in out) == [False, True]
    assert out[0]["results"] == out[1]["results"]
    check_values(out[0]["results"], RQS)


@pytest.mark.ngspice
def test_keep_raw_and_new_measurement_code_remeasure_without_ngspice(tmp_path, monkeypatch):
    job = rc_job(tmp_path, RQS)
    r1 = run_job(job, keep_raw=True)
    folder = Path(r1["folder"])
    assert sorted(p.name for p in folder.glob("*.raw")) == ["l0.raw", "l1.raw"]
    marker = fake_failing_ngspice(tmp_path, monkeypatch)
    monkeypatch.setattr(ng, "measure_code_hash", lambda: "0123456789abcdef")
    r2 = run_job(job, keep_raw=True)
    assert r2["cached"] is False  # measured again, from the kept raw files
    check_values(r2["results"], RQS)
    assert not marker.exists()
    assert json.loads((folder / "results.json").read_text())["measure_hash"] == "0123456789abcdef"
    r3 = run_job(job)
    assert r3["cached"] is True
    assert not marker.exists()


@pytest.mark.ngspice
def test_new_measurement_code_reruns_when_raw_files_are_gone(tmp_path, monkeypatch):
    job = rc_job(tmp_path, RQS)
    r1 = run_job(job)
    assert not list(Path(r1["folder"]).glob("*.raw"))
    calls = counting_ngspice(tmp_path, monkeypatch)
    assert run_job(job)["cached"] is True
    assert batch_calls(calls) == 0
    monkeypatch.setattr(ng, "measure_code_hash", lambda: "fedcba9876543210")
    r2 = run_job(job)
    assert r2["cached"] is False
    assert batch_calls(calls) == 1
    check_values(r2["results"], RQS)


@pytest.mark.ngspice
def test_changed_deck_is_a_new_run(tmp_path):
    r1 = run_job(rc_job(tmp_path, RQS))
    r2 = run_job(rc_job(tmp_path, [1e6, 3e6]))
    assert r2["cached"] is False and r2["hash"] != r1["hash"]
    check_values(r2["results"], [1e6, 3e6])
    # a change in an included file is a new run too
    (tmp_path / "rc_cell.spice").write_text(".subckt rccell vpwr q\nR1 vpwr q 2k\nCq q 0 1p\n.ends\n")
    r3 = run_job(rc_job(tmp_path, RQS))
    assert r3["cached"] is False and r3["hash"] != r1["hash"]
    assert r3["results"][0]["leakage_w"] == pytest.approx(VDD * VDD / (2e3 + 1e6), rel=1e-9, abs=0)


@pytest.mark.ngspice
def test_aborted_second_of_three_analyses_fails_that_point_only(tmp_path):
    rqs = [1e6, 2e6, 3e6]
    r = run_job(rc_job(tmp_path, rqs, abort={1}))
    check_values(r["results"], rqs, failed={1})
    assert "stop" in r["results"][1]["error"]  # the raw file's last time is short of the stop time


@pytest.mark.ngspice
def test_aborted_last_analysis_fails_that_point_only(tmp_path):
    # the last analysis aborts, the first point keeps its value
    r = run_job(rc_job(tmp_path, RQS, abort={1}))
    check_values(r["results"], RQS, failed={1})


@pytest.mark.ngspice
def test_failed_result_is_not_taken_from_the_cache(tmp_path, monkeypatch):
    rqs = [1e6, 2e6, 3e6]
    job = rc_job(tmp_path, rqs, abort={1})
    r1 = run_job(job)
    check_values(r1["results"], rqs, failed={1})
    calls = counting_ngspice(tmp_path, monkeypatch)
    r2 = run_job(job)
    assert r2["cached"] is False
    assert batch_calls(calls) == 1  # run again
    check_values(r2["results"], rqs, failed={1})


@pytest.mark.ngspice
def test_failed_ngspice_run_gives_no_value_and_runs_again(tmp_path, monkeypatch):
    job = rc_job(tmp_path, RQS)
    with monkeypatch.context() as m:
        fake_failing_ngspice(tmp_path, m)
        r1 = run_job(job)
    assert r1["cached"] is False
    assert all("error" in r and "leakage_w" not in r for r in r1["results"])
    assert all("ngspice exited 1" in r["error"] for r in r1["results"])
    r2 = run_job(job)
    assert r2["cached"] is False
    check_values(r2["results"], RQS)


# ------------------------------------------------------------------------------------------------------------
# ucharge write
# ------------------------------------------------------------------------------------------------------------

def test_write_runs_no_ngspice(tmp_path, monkeypatch):
    """`ucharge write` rewrites the Liberty and the pulse table from results alone."""
    res_dir = tmp_path / "build" / "results" / LIB
    res_dir.mkdir(parents=True)
    shutil.copy(CASES / f"{CELL}.json", res_dir / f"{CELL}.json")
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "signoff" / "sky130hd_plain.toml", tmp_path / "signoff" / "sky130hd_plain.toml")
    marker = fake_failing_ngspice(tmp_path, monkeypatch, prime=False)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["write", "--netlist", "plain"]) == 0
    assert not marker.exists()
    lib = tmp_path / "build" / "liberty" / f"{LIB}.lib"
    pulses = tmp_path / "build" / "pulses" / f"{LIB}.csv"
    assert lib.is_file() and pulses.is_file()
    assert not (tmp_path / "build" / "runs").exists()
    # results' delays in Q's cell_rise and cell_fall against CLK (ns)
    result = json.loads((res_dir / f"{CELL}.json").read_text())
    parsed = parse_liberty(lib.read_text())
    (cell,) = [c for c in parsed.get_groups("cell") if str(c.args[0]).strip('"') == CELL]
    (pin_q,) = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Q"]
    timing = [t for t in pin_q.get_groups("timing") if str(t["related_pin"]).strip('"') == "CLK"]
    assert timing
    for arc in result["arcs"]:
        kind = "cell_rise" if arc["edge"] == "rise" else "cell_fall"
        tables = [g for t in timing for g in t.get_groups(kind)]
        assert len(tables) == 1, kind
        got = tables[0].get_array("values")
        want = [[v / 1e-9 for v in row] for row in arc["delay_s"]]
        assert got.shape == (len(want), len(want[0]))
        for i, row in enumerate(want):
            for j, v in enumerate(row):
                assert got[i][j] == pytest.approx(v, rel=0, abs=1e-10)
    # the same command again writes the same bytes (no dates, sorted groups)
    first = lib.read_bytes()
    assert cli.main(["write", "--netlist", "plain"]) == 0
    assert lib.read_bytes() == first
    assert not marker.exists()


def test_write_without_results_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "signoff" / "sky130hd_plain.toml", tmp_path / "signoff" / "sky130hd_plain.toml")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["write", "--netlist", "plain"]) == 2
    assert not (tmp_path / "build" / "liberty").exists()


# ------------------------------------------------------------------------------------------------------------
# Deck order
# ------------------------------------------------------------------------------------------------------------

def _job_of(steps: list[tuple[float, float]]) -> ng.Job:
    return ng.Job(title="t", text="", points=[{"tstop": a, "tmax": b} for a, b in steps], context={}, root=".")


def test_longest_first_both_orders_and_ties():
    short, long_ = _job_of([(10e-9, 2e-12)]), _job_of([(10e-9, 2e-12), (30e-9, 2e-12)])
    assert ng.longest_first([short, long_]) == [1, 0]
    assert ng.longest_first([long_, short]) == [0, 1]
    # Equal cost keeps the job order. A small step counts more steps than a long stop time at a large step.
    assert ng.longest_first([short, _job_of([(10e-9, 2e-12)])]) == [0, 1]
    assert ng.longest_first([_job_of([(1e-3, 1e-4)]), short]) == [1, 0]


# ------------------------------------------------------------------------------------------------------------
# ucharge report
# ------------------------------------------------------------------------------------------------------------

def test_report_runs_no_ngspice(tmp_path, monkeypatch):
    """`ucharge report` writes the cell report and the pulse sample from a written build."""
    res_dir = tmp_path / "build" / "results" / LIB
    res_dir.mkdir(parents=True)
    shutil.copy(CASES / f"{CELL}.json", res_dir / f"{CELL}.json")
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "signoff" / "sky130hd_plain.toml", tmp_path / "signoff" / "sky130hd_plain.toml")
    # an extracted configuration without this cell: the report then has a plain section only
    (tmp_path / "signoff" / "sky130hd_extracted.toml").write_text(
        '[library]\ncells = ["sky130_fd_sc_hd__dlclkp_2"]\n')
    (tmp_path / "reports").mkdir()
    marker = fake_failing_ngspice(tmp_path, monkeypatch, prime=False)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["write", "--netlist", "plain"]) == 0
    assert cli.main(["report"]) == 0
    assert not marker.exists()
    short = CELL.split("__")[-1]
    report = (tmp_path / "reports" / f"{short}.md").read_text()
    assert "Hidden power: " in report
    sample = (tmp_path / "reports" / f"pulses_{short}_sample.csv").read_text().splitlines()
    rows = [r for r in sample if not r.startswith("#")]
    # header, then three slews x three loads of each rising output arc's components
    assert rows[0].startswith("cell,") and len(rows) > 9
    assert all(r.split(",")[0] == CELL and r.split(",")[3] == "rise" for r in rows[1:])


# ------------------------------------------------------------------------------------------------------------
# Shared pool
# ------------------------------------------------------------------------------------------------------------

def _timed_job(job, keep_raw=False):
    """Stands in for run_job: records its start and end in the job's root folder."""
    import time

    start = time.time()
    time.sleep(0.3)
    Path(job.root, f"{job.title}.span").write_text(f"{start} {time.time()}\n")
    return {"hash": job.title, "results": [{"name": job.title}], "cached": False, "seconds": 0.3, "cpu_s": 0.0}


def test_shared_pool_runs_threads_on_its_slots_only(tmp_path, monkeypatch):
    import concurrent.futures as cf

    monkeypatch.setattr(ng, "run_job", _timed_job)  # set before the pool forks its workers
    jobs = {t: [Job(title=f"{t}{k}", text="", points=[], context={}, root=str(tmp_path)) for k in range(3)]
            for t in ("a", "b", "c")}
    with ng.shared_pool(2), cf.ThreadPoolExecutor(3) as threads:
        outs = {t: threads.submit(ng.run_jobs, js, 8, False, False) for t, js in jobs.items()}
        got = {t: [r["hash"] for r in f.result()] for t, f in outs.items()}
    assert got == {t: [j.title for j in js] for t, js in jobs.items()}  # each call's results in its job order

    # at most two decks at once, whatever the callers ask for
    spans = [tuple(map(float, p.read_text().split())) for p in tmp_path.glob("*.span")]
    assert len(spans) == 9
    edges = sorted([(s, 1) for s, _ in spans] + [(e, -1) for _, e in spans], key=lambda x: (x[0], x[1]))
    running = most = 0
    for _, step in edges:
        running += step
        most = max(most, running)
    assert most == 2


def _broken_job(job, keep_raw=False):
    raise ng.UchargeError(f"deck {job.title} broke")


def test_shared_pool_passes_a_deck_error_to_its_caller(tmp_path, monkeypatch):
    monkeypatch.setattr(ng, "run_job", _broken_job)
    with ng.shared_pool(2):
        with pytest.raises(ng.UchargeError, match="deck x broke"):
            ng.run_jobs([Job(title="x", text="", points=[], context={}, root=str(tmp_path))], 2, False, False)
    assert "pool" not in ng._SHARED
