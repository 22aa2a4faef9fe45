# ------------------------------------------------------------------------------------------------------------
# test_cilogs.py  Stage, deck and bench times read from made-up CI logs
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import pytest

from ucharge import UchargeError
from ucharge import cilogs as L
from ucharge.ngspice import Job, deck_line

HEADER = "stage\twall_s\tcpu_s\texit\n"


def job(kind: str = "arc", title: str = "dfxtp_1 CLK->Q rise CLK_rise_D1Q0") -> Job:
    return Job(title=title, text="", points=[], context={}, root="", kind=kind)


def ran(n: int, wall: float, cpu: float, failed: int = 0, second: int = 0) -> dict:
    return {"results": [{"name": f"p{k}", **({"error": "x"} if k < failed else {})} for k in range(n)],
            "cached": False, "seconds": wall, "cpu_s": cpu, "transients": n + second}


# ------------------------------------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------------------------------------

def test_stages_in_order(tmp_path):
    p = tmp_path / "stages.tsv"
    p.write_text(HEADER + "install\t21\t30.5\t0\nbuild_plain\t613\t4801.2\t0\nsignoff_plain\t900\t1700.0\t1\n")
    got = L.read_stages(p)
    assert [(s.name, s.wall_s, s.cpu_s, s.exit) for s in got] == [
        ("install", 21, 30.5, 0), ("build_plain", 613, 4801.2, 0), ("signoff_plain", 900, 1700.0, 1)]


@pytest.mark.parametrize("body,match", [
    ("install\t21\t30.5\n", "is not 'stage wall_s cpu_s exit'"),
    ("install\t21\tlots\t0\n", "cpu_s is 'lots'"),
    ("install\t-1\t3\t0\n", "wall_s is '-1'"),
    ("install\tnan\t3\t0\n", "wall_s is 'nan'"),
    ("install\t2\t3\tzero\n", "is not 'stage wall_s cpu_s exit'"),
    ("install\t2\t3\t0\ninstall\t2\t3\t0\n", "stands twice"),
    ("", "no stage"),
])
def test_garbled_stage_lines_fail(tmp_path, body, match):
    p = tmp_path / "stages.tsv"
    p.write_text(HEADER + body)
    with pytest.raises(UchargeError, match=match):
        L.read_stages(p)


def test_missing_or_headless_stage_file_fails(tmp_path):
    with pytest.raises(UchargeError, match="not found"):
        L.read_stages(tmp_path / "stages.tsv")
    (tmp_path / "stages.tsv").write_text("install\t21\t30.5\t0\n")
    with pytest.raises(UchargeError, match="header"):
        L.read_stages(tmp_path / "stages.tsv")


# ------------------------------------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------------------------------------

def test_deck_line_round_trip():
    line = deck_line(3, 8, job("hidden", "dfxtp_1 hidden groups of D over the slew index"), ran(28, 18.94, 17.31, 1))
    d = L.parse_deck(line, "log:1")
    assert d == {"kind": "hidden", "title": "dfxtp_1 hidden groups of D over the slew index", "transients": 28,
                 "failed": 1, "cached": False, "wall_s": 18.9, "cpu_s": 17.3}
    cached = deck_line(1, 1, job(), {"results": [{}] * 5, "cached": True, "seconds": 0.0, "cpu_s": 0.0,
                                        "transients": 5})
    assert L.parse_deck(cached, "log:2")["cached"] is True

    # a deck with a second run counts its transients too
    second = deck_line(2, 2, job(), ran(28, 20.0, 19.0, second=5))
    assert L.parse_deck(second, "log:3")["transients"] == 33


@pytest.mark.parametrize("line", [
    "  deck 1/2: dfxtp_1 leakage per state: 8 points, 0 failed, 5.7 s",       # the earlier form, no kind
    "  deck 1/2 [arc] title: 8 transients, 0 failed, wall 5.7 s",              # no CPU
    "  deck 1/2 [arc] title: 8 transients, 0 failed, wall 5.7 s, cpu x s",
    "  deck 3/2 [arc] title: 8 transients, 0 failed, wall 5.7 s, cpu 1.0 s",   # past its total
    "  deck 0/2 [arc] title: 8 transients, 0 failed, wall 5.7 s, cpu 1.0 s",
])
def test_garbled_deck_line_fails(line):
    with pytest.raises(UchargeError, match="log:7"):
        L.parse_deck(line, "log:7")


def test_log_sums_decks_by_kind(tmp_path):
    lines = [deck_line(1, 3, job("arc"), ran(56, 60.0, 58.0)),
             deck_line(2, 3, job("arc"), ran(56, 40.0, 39.0)),
             deck_line(3, 3, job("leakage"), ran(8, 5.0, 4.0)),
             "dfxtp_1: constraints (266 searches, 266 started from the sample, 2 pulse-width corners)",
             deck_line(1, 1, job("constraint", "dfxtp_1 constraints round 0 (1/1)"), ran(60, 9.0, 8.5)),
             "dfxtp_1: constraints in 212 s (9 rounds, 1667 transients, 30 decks)",
             "characterised 1 cells (plain) in 400 s"]
    p = tmp_path / "build_plain.log"
    p.write_text("\n".join(lines) + "\n")
    prof = L.read_log(p)
    assert sorted(prof.kinds) == ["arc", "constraint", "leakage"]
    arc = prof.kinds["arc"]
    assert (arc.decks, arc.transients, arc.wall_s, arc.cpu_s) == (2, 112, 100.0, 97.0)
    assert prof.total.transients == 112 + 8 + 60
    assert prof.total.cpu_s == pytest.approx(97.0 + 4.0 + 8.5)
    assert prof.constraints == {"dfxtp_1": 212.0}


@pytest.mark.parametrize("first_cached", [True, False])
def test_cached_decks_count_their_transients_apart(tmp_path, first_cached):
    cached = deck_line(1, 2, job("arc"), {"results": [{}] * 53, "cached": True, "seconds": 0.0, "cpu_s": 0.0,
                                             "transients": 53})
    run = deck_line(2, 2, job("arc"), ran(56, 60.0, 58.0))
    p = tmp_path / "command.log"
    p.write_text("\n".join([cached, run] if first_cached else [run, cached]) + "\n")
    t = L.read_log(p).total
    assert (t.decks, t.cached, t.transients, t.cached_transients, t.cpu_s) == (2, 1, 109, 53, 58.0)


def test_garbled_constraint_time_line_fails(tmp_path):
    p = tmp_path / "build_plain.log"
    p.write_text("dfxtp_1: constraints in a while\n")
    with pytest.raises(UchargeError, match="build_plain.log:1"):
        L.read_log(p)


def test_missing_log_fails(tmp_path):
    with pytest.raises(UchargeError, match="not found"):
        L.read_log(tmp_path / "nothing.log")


# ------------------------------------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------------------------------------

def test_run_record(tmp_path):
    p = tmp_path / "run.txt"
    p.write_text("commit 1ed99bd\ncores 2\nstarted 2026-12-23T19:31:00Z\n")
    assert L.read_run(p) == {"commit": "1ed99bd", "cores": "2", "started": "2026-12-23T19:31:00Z"}
    p.write_text("commit 1ed99bd\ncores two\nstarted now\n")
    with pytest.raises(UchargeError, match="cores"):
        L.read_run(p)
    p.write_text("commit 1ed99bd\n")
    with pytest.raises(UchargeError, match="no"):
        L.read_run(p)


# ------------------------------------------------------------------------------------------------------------
# Signoff folders and the profile
# ------------------------------------------------------------------------------------------------------------

def command(folder, name: str, start: float, end: float, lines=()) -> None:
    import os

    folder.mkdir(parents=True, exist_ok=True)
    cmd, log = folder / f"{name}.cmd", folder / name
    cmd.write_text("cd . && true\n")
    log.write_text("".join(f"{ln}\n" for ln in lines))
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def signoff_folder(root, name: str, faults: bool) -> None:
    import json

    top = root / "signoff" / name
    top.mkdir(parents=True)
    (top / "report.json").write_text(json.dumps({"checks": {"logic": {"seconds": 14.2}, "spec": {"seconds": 593.0}}}))
    command(top / "spec" / "energy_x" / "tt", "command.log", 1000.0, 1500.0,
            [deck_line(1, 2, job("arc", "x energy gate"), ran(53, 240.0, 238.0)),
             deck_line(2, 2, job("arc", "x energy gate"), ran(53, 250.0, 247.5))])
    command(top / "spec" / "caplk_x" / "tt", "command.log", 1000.0, 1030.0,
            [deck_line(1, 1, job("capacitance", "x capacitance gate"), ran(27, 17.0, 16.0))])
    if faults:
        f = top / "faults" / "clock"
        command(f, "build.log", 2000.0, 2165.0, [deck_line(1, 1, job(), ran(56, 80.0, 79.0))])
        command(f, "run.log", 2165.0, 2318.0)
        command(f / "run" / "spec" / "energy_x" / "tt", "command.log", 2166.0, 2317.0,
                [deck_line(1, 1, job(), ran(53, 150.0, 149.0))])


def ci_build(root, stages: str) -> None:
    ci = root / "ci"
    ci.mkdir(parents=True)
    (ci / "stages.tsv").write_text(HEADER + stages)
    (ci / "run.txt").write_text("commit abc\ncores 2\nstarted 2026-12-23T21:00:00Z\n")
    for line in stages.splitlines():
        name = line.split("\t")[0]
        text = "dfxtp_1: constraints in 212 s (9 rounds, 1667 transients, 30 decks)\n" if name == "build_plain" else ""
        (ci / f"{name}.log").write_text(text)
    signoff_folder(root, "sky130hd_plain", True)
    signoff_folder(root, "sky130hd_extracted", False)


STAGES = ("install\t30\t29\t0\ntests\t20\t28\t0\nbuild_plain\t1000\t1900\t0\nbuild_extracted\t130\t250\t0\n"
          "signoff\t1650\t3180\t0\n")


def test_signoff_folder_walls_and_decks(tmp_path):
    ci_build(tmp_path, STAGES)
    so = L.read_signoff(tmp_path / "signoff" / "sky130hd_plain")
    assert so["checks"] == {"logic": 14.2, "spec": 593.0}
    walls = {b.name: (b.wall_s, b.decks.total.transients, b.decks.total.cpu_s) for b in so["benches"]}
    assert walls == {"energy_x": (500.0, 106, pytest.approx(485.5)), "caplk_x": (30.0, 27, 16.0)}
    (fault,) = so["faults"]
    assert fault["parts"]["build"].wall_s == 165.0 and fault["parts"]["run"].wall_s == 153.0
    assert [b.name for b in fault["benches"]] == ["energy_x"]


def test_signoff_folder_without_report_or_with_a_log_written_before_its_start_fails(tmp_path):
    ci_build(tmp_path, STAGES)
    top = tmp_path / "signoff" / "sky130hd_plain"
    command(top / "spec" / "late" / "tt", "command.log", 3000.0, 2990.0)
    with pytest.raises(UchargeError, match="written before its command started"):
        L.read_signoff(top)
    (top / "report.json").unlink()
    with pytest.raises(UchargeError, match="report.json not found"):
        L.read_signoff(top)


def test_budget_rows_sum_their_stages(tmp_path):
    from ucharge import bench as B

    ci_build(tmp_path, STAGES)
    rows = {r[0]: (r[1], r[2]) for r in B.stage_budget_rows(B.read_ci(tmp_path, "2 cores"))}
    assert rows["plain sample with the dfxtp_1 constraint tables"] == (1000, 1200)
    assert rows["install and tests"] == (50, 180)
    assert rows["signoff runs with faults"] == (1650, 1200)
    assert rows["whole"][0] == 30 + 20 + 1000 + 130 + 1650


@pytest.mark.parametrize("order", [1, -1])
def test_largest_stage_in_both_orders(tmp_path, order):
    from ucharge import bench as B

    lines = ["install\t30\t29\t0", "build_plain\t1000\t1900\t0", "build_extracted\t130\t250\t0",
             "signoff\t1650\t3180\t0", "tests\t20\t28\t0"]
    ci_build(tmp_path, "\n".join(lines[::order]) + "\n")
    text = B.profile_text([B.read_ci(tmp_path, "2 cores")])
    assert "Largest stage: signoff (1650 s)." in text
    assert "| signoff runs with faults | 1650 s (27.5 min), missed |" in text
    assert "| whole | 2830 s (47.2 min), target 45 min missed, limit met |" in text


def test_earlier_output_stage_lines(tmp_path):
    p = tmp_path / "ci.out"
    p.write_text("=== stage: build\n=== stage build: 1095 s, exit 0\n=== stage times\n  build 1095 s (exit 0)\n")
    (st,) = L.stages_of_output(p)
    assert (st.name, st.wall_s, st.exit) == ("build", 1095.0, 0)
    p.write_text("=== stage build: long, exit 0\n")
    with pytest.raises(UchargeError, match="ci.out:1"):
        L.stages_of_output(p)


def test_ci_stage_cpu_against_a_known_burn(tmp_path):
    import re
    import subprocess
    import sys

    # the stage CPU of .ci/run, its own child_cpu function, around a child that burns a measured CPU time
    text = (L.Path(__file__).resolve().parent.parent / ".ci" / "run").read_text()
    fn = re.search(r"^child_cpu\(\) \{\n.*?^\}\n", text, re.M | re.S).group(0)
    burn = ("import resource, time\nt = time.process_time()\nwhile time.process_time() - t < 0.8: pass\n"
            "print(resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_stime)")
    script = tmp_path / "cpu.sh"
    script.write_text(fn + f'c0=$(child_cpu)\nown=$({sys.executable} -c "$BURN")\nc1=$(child_cpu)\n'
                      'echo "$own $(( c1 - c0 )) $(getconf CLK_TCK)"\n')
    out = subprocess.run(["bash", str(script)], capture_output=True, text=True, env={"BURN": burn, "PATH": "/usr/bin:/bin"},
                         check=True).stdout.split()
    own, ticks, tck = float(out[0]), int(out[1]), int(out[2])
    assert own >= 0.8
    assert ticks / tck == pytest.approx(own, abs=0.05)


def test_merged_deck_lines_fail(tmp_path):
    a = deck_line(2, 2, job("hidden"), ran(21, 22.3, 15.3))
    b = deck_line(1, 8, job("arc"), ran(56, 83.9, 81.6))
    for text in (a + b, "dlclkp_2: phase 2 (7 hidden groups from 9 states)" + b):
        p = tmp_path / "build_plain.log"
        p.write_text(text + "\n")
        with pytest.raises(UchargeError, match="merged"):
            L.read_log(p)


def test_line_writer_keeps_threads_lines_whole():
    import io
    import threading

    from ucharge.ngspice import LineWriter

    out = io.StringIO()
    w = LineWriter(out)

    def talk(tag):
        for k in range(200):
            w.write(f"  deck {k} ")
            w.write(f"[{tag}] part")
            w.write(" end\n")

    threads = [threading.Thread(target=talk, args=(t,)) for t in ("a", "b", "c")]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    lines = out.getvalue().splitlines()
    assert len(lines) == 600
    assert all(ln.count("  deck ") == 1 and ln.endswith(" part end") for ln in lines)


def test_secondary_run_reads_stage_times_only(tmp_path):
    from ucharge import bench as B

    ci_build(tmp_path, STAGES)
    (tmp_path / "ci" / "build_plain.log").write_text(deck_line(1, 1, job(), ran(5, 1.0, 1.0)) * 2 + "\n")
    with pytest.raises(UchargeError, match="merged"):
        B.read_ci(tmp_path, "2 cores")
    run = B.read_ci(tmp_path, "2 cores", profile=False)
    assert [s.name for s in run.stages][:3] == ["install", "tests", "build_plain"] and run.builds == {}


def test_budget_row_of_a_run_with_one_signoff_stage_each(tmp_path):
    from ucharge import bench as B

    ci_build(tmp_path, STAGES.replace("signoff\t1650\t3180\t0\n", "signoff_plain\t900\t3000\t0\n"
                                      "signoff_extracted\t170\t260\t0\n"))
    rows = {r[0]: r[1] for r in B.stage_budget_rows(B.read_ci(tmp_path, "8 cores", profile=False))}
    assert rows["signoff runs with faults"] == 1070
