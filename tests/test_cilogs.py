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


def ran(n: int, wall: float, cpu: float, failed: int = 0) -> dict:
    return {"results": [{"name": f"p{k}", **({"error": "x"} if k < failed else {})} for k in range(n)],
            "cached": False, "seconds": wall, "cpu_s": cpu}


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
    cached = deck_line(1, 1, job(), {"results": [{}] * 5, "cached": True, "seconds": 0.0, "cpu_s": 0.0})
    assert L.parse_deck(cached, "log:2")["cached"] is True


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
