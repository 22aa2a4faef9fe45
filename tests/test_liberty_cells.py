# ------------------------------------------------------------------------------------------------------------
# test_liberty_cells.py  Liberty and report of the reset and scan flip-flops
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ucharge import UchargeError
from ucharge.cell import load_cell, when_of, when_or
from ucharge.characterize import held_hidden, split_edges
from ucharge.kit import Kit, find_groups, group_to_dict, require_tool
from ucharge.liberty import write_library
from ucharge.report import cell_figures, hidden_lines

CORNER   = "tt_025C_1v80"
LIB_NAME = "ucharge_test_cells"
RESET    = "sky130_fd_sc_hd__dfrtp_4"
SCAN     = "sky130_fd_sc_hd__sdfxtp_2"


def made_up_result(cell) -> dict:
    """Assembled result made up from the description alone, every value distinct (no ngspice run)."""
    slews, loads = cell.index["slew_ns"], cell.index["load_pf"]
    res = {"cell": cell.name, "vdd": 1.8, "index": dict(cell.index), "constraints": None}
    res["leakage"] = [{"when": when_of(s, cell.variables), "leakage_w": (10.0 + k) * 1e-12}
                      for k, s in enumerate(cell.leakage_states())]
    res["capacitance"] = {p: {"rise": {"value_f": (1.0 + 0.1 * k) * 1e-15},
                              "fall": {"value_f": (1.05 + 0.1 * k) * 1e-15}} for k, p in enumerate(cell.inputs)}
    hidden = cell.hidden_events()
    res["ref_slew_s"] = cell.index["slew_ns"][3] * 1e-9
    res["hidden_ref"] = {e.key: {"pin": e.pin, "edge": e.edge, "when": e.when(cell.variables),
                                 "energy_j": (1.0 + 0.001 * k) * 1e-15} for k, e in enumerate(hidden)}
    # states merged two by two per pin and edge, an odd one alone
    res["hidden_groups"] = []
    for pin, edge in sorted({(e.pin, e.edge) for e in hidden}):
        mine = [e for e in hidden if (e.pin, e.edge) == (pin, edge)]
        pairs = [mine[k:k + 2] for k in range(0, len(mine), 2)]
        whens = cell.hidden_whens(pin, edge, [[e.key for e in pair] for pair in pairs])
        for k, (pair, when) in enumerate(zip(pairs, whens)):
            res["hidden_groups"].append({
                "pin": pin, "edge": edge, "when": when,
                "states": [e.key for e in pair],
                "ref_energy_j": {e.key: res["hidden_ref"][e.key]["energy_j"] for e in pair},
                "energy_j": [(1.0 + k + 0.01 * i) * 1e-15 for i in range(len(slews))]})
    # One arc per switching state. Delays grow with the state's number, so one side state is the slowest.
    res["arcs"] = []
    for (out, rel, edge), events in sorted(cell.output_arcs().items()):
        for k, e in enumerate(events):
            res["arcs"].append({
                "output": out, "related_pin": rel, "edge": edge, "when": cell.side_whens(out, rel)[e.key],
                "state": e.key,
                "energy_j": [[(20.0 + k + i + 1000 * c) * 1e-15 for c in loads] for i in range(len(slews))],
                "delay_s": [[(0.2 + 0.01 * k + 0.1 * s + 2 * c) * 1e-9 for c in loads] for s in slews],
                "slew_s": [[(0.02 + 0.001 * k + 0.1 * s + 3 * c) * 1e-9 for c in loads] for s in slews]})

    # base-and-delta split of the switching edges, as the build assembles it
    split_edges(cell, res["hidden_groups"])
    for a in res["arcs"]:
        a["hidden_j"], a["hidden_when"] = held_hidden(cell, a, res["hidden_groups"])
    return res


@pytest.fixture(scope="module")
def library(tmp_path_factory) -> Path:
    kit = Kit()
    cells = {c.name: c for c in (load_cell(RESET), load_cell(SCAN))}
    path = tmp_path_factory.mktemp("lib") / f"{LIB_NAME}.lib"
    return write_library([made_up_result(c) for c in cells.values()], kit.header(CORNER), kit, cells, LIB_NAME, path,
                         "tests/test_liberty_cells.py")


def cell_tree(path: Path, name: str) -> dict:
    tree = group_to_dict(parse_liberty(path.read_text()), str(path))
    (cell,) = find_groups(tree, "cell", name)
    return cell


def child_kinds(group: dict) -> list[str]:
    return sorted(g["group"] for g in group["groups"])


# ------------------------------------------------------------------------------------------------------------
# dfrtp_4 clear arc
# ------------------------------------------------------------------------------------------------------------

def test_ff_group_has_the_clear(library):
    (ff,) = find_groups(cell_tree(library, RESET), "ff")
    assert ff["args"] == ["IQ", "IQ_N"]
    assert ff["attributes"] == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}


def test_clear_arc_sense_and_tables(library):
    (q,) = find_groups(cell_tree(library, RESET), "pin", "Q")
    timing = {g["attributes"]["related_pin"]: g for g in find_groups(q, "timing")}
    assert sorted(timing) == ["CLK", "RESET_B"]
    clear = timing["RESET_B"]
    assert clear["attributes"]["timing_type"] == "clear"
    assert clear["attributes"]["timing_sense"] == "positive_unate"
    assert child_kinds(clear) == ["cell_fall", "fall_transition"]
    clock = timing["CLK"]
    assert (clock["attributes"]["timing_type"], clock["attributes"]["timing_sense"]) == ("rising_edge", "non_unate")
    assert child_kinds(clock) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    # The clear arc's delay is that of its slowest side state, the last of the four (0.03 ns above the first).
    (cell_fall,) = find_groups(clear, "cell_fall")
    assert cell_fall["attributes"]["values"][0][0] == pytest.approx(0.2 + 0.03 + 0.1 * 0.01 + 2 * 0.0005, abs=1e-9)


def test_clear_arc_power_has_one_group_per_side_state_on_the_fall_only(library):
    (q,) = find_groups(cell_tree(library, RESET), "pin", "Q")
    groups = [g for g in find_groups(q, "internal_power") if g["attributes"]["related_pin"] == "RESET_B"]
    # side inputs only, the output Q not named
    assert sorted(g["attributes"]["when"] for g in groups) == ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
    for g in groups:
        assert child_kinds(g) == ["fall_power"]


# ------------------------------------------------------------------------------------------------------------
# sdfxtp_2 scan cell
# ------------------------------------------------------------------------------------------------------------

def test_scan_cell_ff_and_test_cell(library):
    cell = cell_tree(library, SCAN)
    (ff,) = find_groups(cell, "ff")
    assert ff["attributes"] == {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}
    for pin, kind in (("D", "data"), ("SCD", "scan_in"), ("SCE", "scan_enable")):
        (p,) = find_groups(cell, "pin", pin)
        assert p["attributes"]["nextstate_type"] == kind
    (tc,) = find_groups(cell, "test_cell")
    (tff,) = find_groups(tc, "ff")
    assert tff["attributes"] == {"clocked_on": "CLK", "next_state": "D"}
    pins = {p["args"][0]: p["attributes"] for p in find_groups(tc, "pin")}
    assert pins == {"CLK": {"direction": "input"}, "D": {"direction": "input"},
                    "Q": {"direction": "output", "function": "IQ", "signal_type": "test_scan_out"},
                    "SCD": {"direction": "input", "signal_type": "test_scan_in"},
                    "SCE": {"direction": "input", "signal_type": "test_scan_enable"}}


# ------------------------------------------------------------------------------------------------------------
# OpenSTA and Yosys
# ------------------------------------------------------------------------------------------------------------

def sta_read(path: Path) -> str:
    tcl = path.with_suffix(".tcl")
    tcl.write_text(f"read_liberty {path.name}\n"
                   f"puts \"cells [llength [get_lib_cells {LIB_NAME}/*]]\"\n"
                   f"set names {{}}\n"
                   f"foreach p [get_lib_pins {LIB_NAME}/{SCAN}/*] {{ lappend names [get_full_name $p] }}\n"
                   f"puts \"scan pins [lsort $names]\"\n")
    proc = subprocess.run([require_tool("sta"), "-no_init", "-no_splash", "-exit", tcl.name], cwd=path.parent,
                          capture_output=True, text=True, timeout=120)
    return f"rc {proc.returncode}\n" + proc.stdout + proc.stderr


def yosys_read(path: Path) -> str:
    proc = subprocess.run([require_tool("yosys"), "-p", f"read_liberty -lib {path.name}"], cwd=path.parent,
                          capture_output=True, text=True, timeout=120)
    return f"rc {proc.returncode}\n" + proc.stdout + proc.stderr


def clean(out: str) -> bool:
    return out.startswith("rc 0\n") and not re.search(r"\b(warning|error)\b", out, re.I)


def test_opensta_reads_the_library_with_no_warning(library):
    out = sta_read(library)
    assert clean(out), out
    # OpenSTA lists the ff group's state variables as pins of the cell too
    assert "cells 2" in out and "scan pins CLK D IQ IQ_N Q SCD SCE" in out, out


def test_yosys_reads_the_library_with_no_warning(library):
    out = yosys_read(library)
    assert clean(out), out
    assert "Imported 2 cell types from liberty file." in out, out


def test_both_tools_report_a_garbled_copy(library, tmp_path):
    text = library.read_text()
    # unknown direction on a test_cell pin
    old = '                signal_type : "test_scan_in";\n'
    assert text.count(old) == 1
    bad = tmp_path / f"{LIB_NAME}.lib"
    bad.write_text(text.replace(old, old + '                direction : "sideways";\n'))
    out = sta_read(bad)
    assert not clean(out) and re.search(r"warning.*unknown port direction", out, re.I), out
    # library cut inside the scan cell
    bad.write_text(text[: text.index("test_cell")])
    out = yosys_read(bad)
    assert not clean(out), out


# ------------------------------------------------------------------------------------------------------------
# Report sections
# ------------------------------------------------------------------------------------------------------------

def test_report_hidden_section_counts_states_and_groups():
    lines = hidden_lines(made_up_result(load_cell(SCAN)))
    assert lines[0].startswith("Hidden power: 120 hidden states measured at the reference slew "
                               "122.5 ps, merged within 0.5 fJ into 60 groups.")
    rows = {tuple(c.strip() for c in ln.split("|")[1:5]) for ln in lines if ln.count("|") == 7}
    assert ("CLK", "rise", "8", "4") in rows and ("CLK", "fall", "16", "8") in rows
    for pin in ("D", "SCD", "SCE"):
        assert (pin, "rise", "16", "8") in rows and (pin, "fall", "16", "8") in rows
    # `|` of a merged `when` escaped in the table
    assert any(r"`(!D&SCD&!SCE&!Q) \| (" in ln for ln in lines)
    reset = hidden_lines(made_up_result(load_cell(RESET)))
    assert "| RESET_B | fall | 4 | 2 |" in "\n".join(reset)


@pytest.mark.parametrize("damage, message", [
    (lambda r: r["hidden_groups"][0]["states"].pop(), "are in no group"),
    (lambda r: r["hidden_groups"][1]["states"].append(r["hidden_groups"][0]["states"][0]), "is in groups"),
    (lambda r: r["hidden_ref"].pop(r["hidden_groups"][0]["states"][0]), "has no reference energy"),
])
def test_report_hidden_section_refuses_garbled_results(damage, message):
    r = made_up_result(load_cell(RESET))
    damage(r)
    with pytest.raises(UchargeError, match=message):
        hidden_lines(r)


def test_report_keeps_the_cells_own_and_the_library_figures():
    cells = ["sky130_fd_sc_hd__dfxtp_1", RESET, SCAN]
    figures = {"spec.hidden_sdfxtp_2_CLK": 0.3, "spec.hidden_dfxtp_1": 0.2, "spec.energy_dfrtp_4": 0.1,
               "kit_median_error_tt_025C_1v80_plain_pct": 15.0, "verdict_text": "PASS"}
    assert cell_figures(figures, SCAN, cells) == [("kit_median_error_tt_025C_1v80_plain_pct", 15.0),
                                                   ("spec.hidden_sdfxtp_2_CLK", 0.3)]
    assert cell_figures(figures, "sky130_fd_sc_hd__dfxtp_1", cells) == [
        ("kit_median_error_tt_025C_1v80_plain_pct", 15.0), ("spec.hidden_dfxtp_1", 0.2)]


# ------------------------------------------------------------------------------------------------------------
# Report head
# ------------------------------------------------------------------------------------------------------------

def test_report_head_ignores_the_reports_being_written(tmp_path, monkeypatch):
    from ucharge.report import git_head

    def git(*args):
        subprocess.run(["git", "-c", "user.email=t@t", "-c", "user.name=t", *args], cwd=tmp_path, check=True,
                       capture_output=True)

    (tmp_path / "reports").mkdir()
    (tmp_path / "src").mkdir()
    (tmp_path / "reports" / "a.md").write_text("a\n")
    (tmp_path / "src" / "b.py").write_text("b\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-qm", "first")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports" / "a.md").write_text("a, written again\n")
    assert "uncommitted" not in git_head()
    (tmp_path / "src" / "b.py").write_text("b, changed\n")
    assert git_head().endswith("with uncommitted changes")


# ------------------------------------------------------------------------------------------------------------
# Cells a library leaves out
# ------------------------------------------------------------------------------------------------------------

def _config(tmp_path, netlist: str, cells: list[str]) -> None:
    (tmp_path / "signoff").mkdir(exist_ok=True)
    names = ", ".join(f'"sky130_fd_sc_hd__{c}"' for c in cells)
    (tmp_path / "signoff" / f"sky130hd_{netlist}.toml").write_text(f"[library]\ncells = [{names}]\n")


def test_library_cells_leave_out_what_the_description_leaves_out(tmp_path, monkeypatch):
    from ucharge.project import library_cells

    import ucharge.project as project

    # dfxtp_1's description made up to leave it out of the extracted library only
    def described(name):
        cell = load_cell(name)
        if cell.name == "sky130_fd_sc_hd__dfxtp_1":
            cell.raw = {**cell.raw, "left_out": {"extracted": "a gate missed (made up)"}}
        return cell

    monkeypatch.setattr(project, "load_cell", described)
    monkeypatch.chdir(tmp_path)
    _config(tmp_path, "extracted", ["dfxtp_1", "dlclkp_2"])
    _config(tmp_path, "plain", ["dfxtp_1", "dlclkp_2"])
    assert library_cells("extracted") == ["sky130_fd_sc_hd__dlclkp_2"]
    assert library_cells("plain") == ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2"]
    _config(tmp_path, "extracted", ["dfxtp_1"])
    with pytest.raises(UchargeError, match="every cell of the extracted configuration is left out"):
        library_cells("extracted")
    (tmp_path / "signoff" / "sky130hd_plain.toml").unlink()
    with pytest.raises(UchargeError, match="not found"):
        library_cells("plain")


def test_release_build_reads_the_release_configuration(tmp_path, monkeypatch):
    from ucharge.project import config_path, library_cells

    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sky130hd_plain.toml").write_text('[library]\ncells = ["sky130_fd_sc_hd__dfxtp_1"]\n')
    (tmp_path / "signoff" / "sky130hd_release.toml").write_text(
        '[library]\ncells = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"]\n')
    monkeypatch.chdir(tmp_path)
    assert library_cells("plain") == ["sky130_fd_sc_hd__dfxtp_1"]
    assert library_cells("plain", release=True) == ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"]
    assert config_path("extracted", release=True) == Path("signoff/sky130hd_release_extracted.toml")
    # the extracted release configuration is missing here: the build fails, it never falls back
    with pytest.raises(UchargeError, match="sky130hd_release_extracted.toml not found"):
        library_cells("extracted", release=True)
