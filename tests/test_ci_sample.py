# ------------------------------------------------------------------------------------------------------------
# test_ci_sample.py  The CI sample's constraint tables, release starts, split energy benches
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import tomllib
from pathlib import Path

import pytest

from ucharge.cell import load_cell
from ucharge.constraints import built_kinds, table_kinds
from ucharge.project import paths

ROOT = Path(__file__).resolve().parent.parent
CIS  = ["dfxtp_1", "dlclkp_2", "dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1"]


def configs():
    spec = importlib.util.spec_from_file_location("signoff_configs", ROOT / "scripts" / "signoff_configs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------------------------------------
# Constraint tables of the CI sample
# ------------------------------------------------------------------------------------------------------------

def test_ci_builds_constraint_tables_of_dfxtp_1_plain_only():
    for short in CIS:
        cell = load_cell(short)
        plain, extracted = built_kinds(cell, "plain", False), built_kinds(cell, "extracted", False)
        assert extracted == []
        assert plain == (["setup_rising", "hold_rising", "min_pulse_width"] if short == "dfxtp_1" else [])
        # the release builds every kind on both netlists, less those its description leaves out
        for netlist in ("plain", "extracted"):
            left = cell.raw["constraints"].get("left_out", {}).get(netlist, {})
            assert built_kinds(cell, netlist, True) == [k for k in table_kinds(cell) if k not in left]
    # the release builds the recovery and removal tables of dfrtp_4 again since their probe and index were corrected
    assert built_kinds(load_cell("dfrtp_4"), "plain", True) == [
        "hold_rising", "min_pulse_width", "recovery_rising", "removal_rising", "setup_rising"]


def test_release_starts_from_its_own_sample_then_the_ci_sample():
    name = "ucharge_sky130hd_plain_tt_025C_1v80"
    assert paths("plain", "tt_025C_1v80")["samples"] == [Path("liberty") / f"{name}.lib"]
    assert paths("plain", "tt_025C_1v80", True)["samples"] == [Path("liberty/release") / f"{name}.lib",
                                                                 Path("liberty") / f"{name}.lib"]


def test_release_starts_prefer_the_release_sample(monkeypatch):
    import ucharge.characterize as C

    calls = []

    def starts(lib, cell, specs):
        calls.append(lib)
        return {"a": 1.0, "b": 2.0} if lib == "release.lib" else {"b": 9.0, "c": 3.0}

    captured = {}

    def search(cell, st, ports, root, workers, specs, got, corners):
        captured.update(got)
        raise RuntimeError("stop here")

    monkeypatch.setattr(C, "sample_starts", starts)
    monkeypatch.setattr(C, "specs_on_axes", lambda cell, axes, kinds: [])
    monkeypatch.setattr(C, "constraint_axes", lambda cell: {})
    monkeypatch.setattr(C, "search_constraints", search)
    with pytest.raises(RuntimeError, match="stop here"):
        C.build_constraints(load_cell("dfxtp_1"), None, [], "", 1, ["setup_rising"], ["release.lib", "ci.lib"])
    assert calls == ["release.lib", "ci.lib"]
    assert captured == {"a": 1.0, "b": 2.0, "c": 3.0}


# ------------------------------------------------------------------------------------------------------------
# Signoff configurations
# ------------------------------------------------------------------------------------------------------------

def bench_names(text: str) -> list[str]:
    return [b["name"] for b in tomllib.loads(text).get("bench", [])]


def test_committed_configurations_are_the_generated_ones():
    m = configs()
    for (release, kind), name in m.CONFIG_NAMES.items():
        assert (ROOT / "signoff" / f"{name}.toml").read_text() == m.config(kind, release).rstrip() + "\n", name


def test_ci_configurations_gate_only_the_constraint_tables_they_hold():
    m = configs()
    plain, extracted = bench_names(m.config("plain")), bench_names(m.config("extracted"))
    assert [b for b in plain if b.startswith("constraints_")] == [
        "constraints_dfxtp_1_setup", "constraints_dfxtp_1_hold", "constraints_dfxtp_1_mpw"]
    assert not [b for b in extracted if b.startswith("constraints_")]
    release = bench_names(m.config("plain", True))
    for short in CIS:
        assert any(b.startswith(f"constraints_{short}_") for b in release), short
    assert [b for b in bench_names(m.config("extracted", True)) if b.startswith("constraints_")] == [
        "constraints_dfxtp_1_mpw", "constraints_dlclkp_2_setup", "constraints_dlclkp_2_hold",
        "constraints_dlclkp_2_mpw"]  # dfxtp_1 setup and hold left out of the extracted library


def test_energy_bench_split_by_related_pin_and_the_fault_names_its_part():
    m = configs()
    text = m.config("plain")
    names = bench_names(text)
    assert "energy_dfrtp_4" not in names
    assert {"energy_dfrtp_4_CLK", "energy_dfrtp_4_RESET_B", "energy_dfxtp_1", "energy_sdfxtp_2"} <= set(names)
    benches = {b["name"]: b for b in tomllib.loads(text)["bench"]}
    assert benches["energy_dfrtp_4_CLK"]["command"].endswith("--pins CLK")
    assert "--pins" not in benches["energy_dfxtp_1"]["command"]
    faults = {f["name"]: f for f in tomllib.loads(text)["fault"]}
    assert faults["clock_inverter_length"]["fails"] == "spec:energy_dfrtp_4_CLK"


# ------------------------------------------------------------------------------------------------------------
# Tables left out after their build
# ------------------------------------------------------------------------------------------------------------

def test_writer_leaves_out_the_kinds_a_description_leaves_out():
    from ucharge.cli import without_left_out

    cell = load_cell("dfrtp_4")
    cell.raw.setdefault("constraints", {})["left_out"] = {"plain": {"removal_rising": "misses"}}
    result = {"cell": cell.name, "constraints": {"tables": [{"kind": "removal_rising"}, {"kind": "setup_rising"},
                                                            {"kind": "recovery_rising"}], "transients": 7}}
    plain = without_left_out(result, cell, "plain")
    assert [t["kind"] for t in plain["constraints"]["tables"]] == ["setup_rising", "recovery_rising"]
    assert plain["constraints"]["transients"] == 7
    assert [t["kind"] for t in without_left_out(result, cell, "extracted")["constraints"]["tables"]] == [
        "removal_rising", "setup_rising", "recovery_rising"]
    assert len(result["constraints"]["tables"]) == 3  # the result itself is not changed
    only = {"cell": cell.name, "constraints": {"tables": [{"kind": "removal_rising"}]}}
    assert without_left_out(only, cell, "plain")["constraints"] is None
    assert without_left_out({"cell": cell.name, "constraints": None}, cell, "plain")["constraints"] is None
