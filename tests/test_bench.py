# ------------------------------------------------------------------------------------------------------------
# test_bench.py  Bench figures from made-up builds
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import json
import os
import stat
from pathlib import Path

import pytest

from ucharge import UchargeError
from ucharge import bench as B
from ucharge.characterize import stage_plain
from ucharge.cli import main
from ucharge.project import lib_name
from ucharge.deck import setup_lines
from ucharge.models import stage_models
from ucharge.kit import CORNERS, Kit

CORNER = "tt_025C_1v80"


def run_folder(runs: Path, h: str, transients: int, cpu_s) -> None:
    (runs / h).mkdir(parents=True, exist_ok=True)
    rec = {"deck_hash": h + "0" * 40, "transients": transients, "results": []}
    if cpu_s is not ...:
        rec["cpu_s"] = cpu_s
    (runs / h / "results.json").write_text(json.dumps(rec))


def grid(rows: int, cols: int) -> list:
    return [[1e-10 * (i + 1) * (j + 2) for j in range(cols)] for i in range(rows)]


def cell_result(root: Path, kind: str, cell: str, decks: dict, arcs: list, groups: list, cons=None,
                netlist_bytes: int = 100) -> dict:
    """A results file as characterize writes it, holding only what the bench reads."""
    # decks: name -> (hash, points)
    net = root / "build" / "netlists" / kind / f"{cell}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text("*" * (netlist_bytes - 1) + "\n")
    d = {"cell": cell, "corner": CORNER, "netlist": str(net.relative_to(root)),
         "decks": {k: {"hash": h, "points": n} for k, (h, n) in decks.items()},
         "arcs": [{"delay_s": grid(r, c)} for r, c in arcs],
         "hidden_groups": [{"energy_j": [1e-15] * n} for n in groups],
         "constraints": cons}
    f = root / "build" / "results" / lib_name(kind, CORNER) / f"{cell}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(d))
    return d


def made_up_build(root: Path) -> None:
    """Two libraries with unequal counts."""
    runs = root / "build" / "runs"
    run_folder(runs, "a1", 30, 10.0)
    run_folder(runs, "a2", 20, 5.0)
    run_folder(runs, "c1", 40, 8.0)
    run_folder(runs, "c2", 25, 2.0)
    run_folder(runs, "b1", 9, 5.0)
    run_folder(runs, "x1", 12, 4.0)

    # plain cellA: 22 arc and 7 hidden entries; constraints of 65 transients, 5 entries
    cell_result(root, "plain", "cellA", {"arc:q": ("a1", 30), "hidden_groups": ("a2", 20)}, [(3, 4), (2, 5)], [3, 4],
                {"decks": ["c1", "c2"], "transients": 65, "entries": 5}, netlist_bytes=300)

    # plain cellB: 6 arc entries, no hidden groups, no constraints
    cell_result(root, "plain", "cellB", {"arc:q": ("b1", 9)}, [(2, 3)], [], netlist_bytes=500)

    # extracted cellA: 2 arc and 2 hidden entries, no constraints
    cell_result(root, "extracted", "cellA", {"arc:q": ("x1", 12)}, [(1, 2)], [2])


def counts(root: Path, kind: str) -> B.LibraryCounts:
    return B.library_counts(root / "build" / "results" / lib_name(kind, CORNER), root / "build" / "runs", root)


# ------------------------------------------------------------------------------------------------------------
# Counts and ratios
# ------------------------------------------------------------------------------------------------------------


def test_library_counts_from_made_up_results(tmp_path):
    made_up_build(tmp_path)
    p = counts(tmp_path, "plain")
    assert (p.table_transients, p.table_entries) == (30 + 20 + 9, 12 + 10 + 3 + 4 + 6)
    assert (p.cons_transients, p.cons_entries) == (65, 5)
    assert p.table_decks == {"a1": 10.0, "a2": 5.0, "b1": 5.0}
    assert p.cons_decks == {"c1": 8.0, "c2": 2.0}
    assert p.cells == ["cellA", "cellB"]
    x = counts(tmp_path, "extracted")
    assert (x.table_transients, x.table_entries, x.cons_entries) == (12, 4, 0)


def test_figures_per_library_and_total(tmp_path):
    made_up_build(tmp_path)
    libs = {"plain": counts(tmp_path, "plain"), "extracted": counts(tmp_path, "extracted")}
    f = B.figures(libs, {"plain": 0.5, "extracted": 0.25})
    assert f["table"]["plain"].value == pytest.approx(59 / 35)
    assert f["table"]["extracted"].value == pytest.approx(12 / 4)
    assert f["table"]["total"].value == pytest.approx(71 / 39)
    assert f["constraint"]["plain"].value == pytest.approx(13.0)
    assert f["constraint"]["extracted"] is None
    assert f["constraint"]["total"].value == pytest.approx(13.0)
    assert f["load_cons"]["plain"].value == pytest.approx(2 * 0.5 / 10.0)
    assert f["load_cons"]["extracted"] is None
    assert f["load_all"]["plain"].value == pytest.approx(5 * 0.5 / 30.0)
    assert f["load_all"]["extracted"].value == pytest.approx(1 * 0.25 / 4.0)
    assert f["load_all"]["total"].value == pytest.approx((5 * 0.5 + 0.25) / 34.0)


def test_load_cpu_per_kind_not_swapped(tmp_path):
    made_up_build(tmp_path)
    libs = {"plain": counts(tmp_path, "plain"), "extracted": counts(tmp_path, "extracted")}
    a = B.figures(libs, {"plain": 0.5, "extracted": 0.25})["load_all"]
    b = B.figures(libs, {"plain": 0.25, "extracted": 0.5})["load_all"]
    assert a["plain"].value == pytest.approx(2 * b["plain"].value)
    assert b["extracted"].value == pytest.approx(2 * a["extracted"].value)


def test_run_bench_writes_table(tmp_path):
    made_up_build(tmp_path)
    text = B.run_bench(tmp_path, CORNER, load_s={"plain": 0.5, "extracted": 0.25})
    assert (tmp_path / "build" / "reports" / "bench.md").read_text() == text
    rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:-1]] for ln in text.splitlines()
            if ln.startswith("| ") and not ln.startswith("| figure")}
    assert rows["transients per delay/power table entry"][0] == "1.686 (59/35), missed"
    assert rows["transients per delay/power table entry"][3] == "<= 1.2"
    assert rows["transients per constraint entry"][0] == "13.000 (65/5), missed"
    assert rows["transients per constraint entry"][1] == "n/a: no constraint tables"
    assert rows["model loading, share of ngspice CPU in the constraint searches"][0].startswith("10.00 %")
    assert rows["model loading, share of ngspice CPU in the constraint searches"][0].endswith(", met")
    assert rows["build size (du build/)"][2].endswith(" MB")
    assert "cellA, cellB" in text and "netlist cellB.spice" in text  # the larger plain netlist is the load deck's
    assert "reference runs" in text


@pytest.mark.parametrize("value,limit,expect", [(1.2, 1.2, "met"), (1.2 + 1e-9, 1.2, "missed"),
                                                (8.0, 8.0, "met"), (8.001, 8.0, "missed")])
def test_verdict_at_and_just_past_limit(value, limit, expect):
    assert B.verdict(value, limit) == expect


def test_load_share_at_and_just_past_ten_percent():
    assert B.Figure(2 * 1.0, 20.0, "", True).cell(B.TARGET_LOAD_SHARE).endswith("met")
    assert B.Figure(2 * 1.0, 19.99, "", True).cell(B.TARGET_LOAD_SHARE).endswith("missed")


def test_table_ratio_at_and_just_past_limit(tmp_path):
    runs = tmp_path / "build" / "runs"
    run_folder(runs, "d1", 60, 1.0)
    cell_result(tmp_path, "plain", "c", {"arc": ("d1", 60)}, [(5, 10)], [])
    f = B.figures({"plain": counts(tmp_path, "plain")}, {"plain": 0.01})
    assert f["table"]["plain"].cell(B.TARGET_TABLE).endswith("met")
    run_folder(runs, "d1", 61, 1.0)
    cell_result(tmp_path, "plain", "c", {"arc": ("d1", 61)}, [(5, 10)], [])
    f = B.figures({"plain": counts(tmp_path, "plain")}, {"plain": 0.01})
    assert f["table"]["plain"].cell(B.TARGET_TABLE).endswith("missed")


def test_constraint_ratio_at_and_just_past_limit(tmp_path):
    runs = tmp_path / "build" / "runs"
    run_folder(runs, "d1", 7, 1.0)
    for n, expect in ((80, "met"), (81, "missed")):
        run_folder(runs, "k1", n, 1.0)
        cell_result(tmp_path, "plain", "c", {"arc": ("d1", 7)}, [(1, 7)], [],
                    {"decks": ["k1"], "transients": n, "entries": 10})
        f = B.figures({"plain": counts(tmp_path, "plain")}, {"plain": 0.01})
        assert f["constraint"]["plain"].cell(B.TARGET_CONSTRAINT).endswith(expect)


def test_largest_netlist_in_both_orders(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text("x" * 10)
    b.write_text("x" * 20)
    assert B.largest_netlist([a, b]) == b
    assert B.largest_netlist([b, a]) == b


def test_load_cpu_takes_the_median(tmp_path, monkeypatch):
    net = tmp_path / "n.spice"
    net.write_text("* empty\n")
    for seq in ([5.0, 1.0, 3.0], [1.0, 3.0, 5.0], [3.0, 5.0, 1.0]):
        it = iter(seq)
        monkeypatch.setattr(B, "_cpu_of_run", lambda text: next(it))
        assert B.load_cpu("* setup", net) == 3.0


# ------------------------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------------------------


def test_missing_run_folder_fails(tmp_path):
    made_up_build(tmp_path)
    (tmp_path / "build" / "runs" / "a2" / "results.json").unlink()
    (tmp_path / "build" / "runs" / "a2").rmdir()
    with pytest.raises(UchargeError, match=r"names deck a2, but its run folder .*a2 is missing"):
        counts(tmp_path, "plain")


def test_missing_constraint_run_folder_fails(tmp_path):
    made_up_build(tmp_path)
    (tmp_path / "build" / "runs" / "c2" / "results.json").unlink()
    (tmp_path / "build" / "runs" / "c2").rmdir()
    with pytest.raises(UchargeError, match="c2"):
        counts(tmp_path, "plain")


def test_missing_cpu_s_fails(tmp_path):
    made_up_build(tmp_path)
    run_folder(tmp_path / "build" / "runs", "c1", 40, ...)
    with pytest.raises(UchargeError, match=r"c1/results.json: no 'cpu_s'"):
        counts(tmp_path, "plain")


@pytest.mark.parametrize("cpu", [None, 0.0, -1.0, "3.1", True])
def test_null_zero_or_garbled_cpu_s_fails(tmp_path, cpu):
    made_up_build(tmp_path)
    run_folder(tmp_path / "build" / "runs", "a1", 30, cpu)
    with pytest.raises(UchargeError, match="a1/results.json"):
        counts(tmp_path, "plain")


def test_garbled_run_results_fail(tmp_path):
    made_up_build(tmp_path)
    (tmp_path / "build" / "runs" / "b1" / "results.json").write_text("{not json")
    with pytest.raises(UchargeError, match="b1/results.json: not JSON"):
        counts(tmp_path, "plain")


def test_points_disagreeing_with_run_fail(tmp_path):
    made_up_build(tmp_path)
    run_folder(tmp_path / "build" / "runs", "a1", 31, 10.0)
    with pytest.raises(UchargeError, match="records 30 points"):
        counts(tmp_path, "plain")


def test_constraint_transients_disagreeing_with_decks_fail(tmp_path):
    made_up_build(tmp_path)
    run_folder(tmp_path / "build" / "runs", "c2", 26, 2.0)
    with pytest.raises(UchargeError, match="constraints.transients is 65, its decks' results.json hold 66"):
        counts(tmp_path, "plain")


def test_ragged_table_fails(tmp_path):
    made_up_build(tmp_path)
    f = tmp_path / "build" / "results" / lib_name("plain", CORNER) / "cellB.json"
    d = json.loads(f.read_text())
    d["arcs"][0]["delay_s"][1].pop()
    f.write_text(json.dumps(d))
    with pytest.raises(UchargeError, match=r"cellB.json: arcs\[0\].delay_s rows"):
        counts(tmp_path, "plain")


def test_missing_library_fails(tmp_path):
    made_up_build(tmp_path)
    for f in (tmp_path / "build" / "results" / lib_name("extracted", CORNER)).glob("*.json"):
        f.unlink()
    with pytest.raises(UchargeError, match="no results files"):
        B.run_bench(tmp_path, CORNER, load_s={"plain": 0.5, "extracted": 0.25})
    assert not (tmp_path / "build" / "reports" / "bench.md").exists()


def test_missing_netlist_fails(tmp_path):
    made_up_build(tmp_path)
    (tmp_path / "build" / "netlists" / "extracted" / "cellA.spice").unlink()
    with pytest.raises(UchargeError, match="cellA.spice: netlist named in a results file not found"):
        B.run_bench(tmp_path, CORNER, load_s={"plain": 0.5, "extracted": 0.25})


def test_cli_bench_exits_nonzero_naming_the_folder(tmp_path, monkeypatch, capsys):
    made_up_build(tmp_path)
    (tmp_path / "build" / "runs" / "x1" / "results.json").unlink()
    (tmp_path / "build" / "runs" / "x1").rmdir()
    monkeypatch.chdir(tmp_path)
    assert main(["bench"]) == 2
    assert "names deck x1" in capsys.readouterr().err


def test_failing_ngspice_fails_the_load_timing(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: no such file' >&2\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    net = tmp_path / "n.spice"
    net.write_text("* empty\n")
    with pytest.raises(UchargeError, match="model-load deck: ngspice exited 1"):
        B.load_cpu("* setup", net, repeats=1)


# ------------------------------------------------------------------------------------------------------------
# One real model-load deck
# ------------------------------------------------------------------------------------------------------------


def test_real_model_load_deck_takes_positive_cpu(tmp_path):
    kit = Kit()
    net = stage_plain(kit, "sky130_fd_sc_hd__dfxtp_1", tmp_path)
    c = CORNERS[CORNER]
    models = stage_models(kit.models_lib, c["process"], [net], tmp_path / "models")
    setup = setup_lines(None, c["process"], c["temp"], models_file=str(models))
    text = B.load_deck_text(setup, net)
    assert f'.include "{models}"' in text and f'.include "{net.resolve()}"' in text
    assert "\n.control\nquit\n.endc\n" in text and "tran" not in text
    cpu = B.load_cpu(setup, net, repeats=1)
    assert cpu > 0.0
