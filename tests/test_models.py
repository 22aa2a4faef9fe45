# ------------------------------------------------------------------------------------------------------------
# test_models.py  Staged model sections against the kit's whole section
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from ucharge import UchargeError
from ucharge import models as M
from ucharge.characterize import stage_plain
from ucharge.kit import Kit
from ucharge.ngspice import SPICEINIT

CELL = "sky130_fd_sc_hd__dfxtp_1"


def block(name: str, body: str = "M1 d g s b nmos_x w=1 l=1") -> str:
    return f".subckt {name} d g s b\n{body}\n.ends {name}\n"


# ------------------------------------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------------------------------------

def test_instantiated_takes_last_name_before_parameters_and_joins_continuations():
    text = ("* comment X9 a b nope\n"
            "X1 a b c d DEV_A w=1 l=2\n"
            "x2 a b c d\n+ dev_b\n+ w=3\n"
            "M3 a b c d nmos\n"
            "X4 a b c d dev_a $ trailing X5 a b dev_z\n")
    assert M.instantiated(text) == {"dev_a", "dev_b"}


# ------------------------------------------------------------------------------------------------------------
# Subcircuit subsets
# ------------------------------------------------------------------------------------------------------------

def test_subset_keeps_wanted_and_nested_blocks_in_file_order():
    text = ("* header\n" + block("c_dev") + "\n" + block("a_dev", "X1 d g s b c_dev") + block("b_dev")
            + block("d_unused"))
    body, kept = M.subset(text, {"a_dev", "zz_elsewhere"})
    assert kept == ["c_dev", "a_dev"]
    assert body == block("c_dev") + block("a_dev", "X1 d g s b c_dev")


def test_subset_of_nothing_wanted_keeps_no_block():
    assert M.subset(block("a_dev"), {"other"}) == ("", [])


def test_subset_refuses_a_file_with_a_top_level_parameter():
    assert M.subset(block("a_dev") + ".param p=1\n", {"a_dev"}) is None
    assert M.subset(".model m nmos\n" + block("a_dev"), {"a_dev"}) is None


def test_subset_keeps_a_nested_definition_inside_its_block():
    inner = ".subckt a_dev d g s b\n.subckt in d g s b\nM1 d g s b n\n.ends in\nX1 d g s b in\n.ends a_dev\n"
    body, kept = M.subset(inner + block("b_dev"), {"a_dev"})
    assert kept == ["a_dev"] and body == inner


@pytest.mark.parametrize("text, words", [
    (".subckt a_dev d g s b\nM1 d g s b n\n", "has no .ends"),
    (block("a_dev") + block("A_DEV"), "defined twice"),
    (".subckt\n.ends\n", "no name"),
])
def test_subset_garbled_file_fails(text, words):
    with pytest.raises(UchargeError, match=words):
        M.subset(text, {"a_dev"})


# ------------------------------------------------------------------------------------------------------------
# Sections and staging
# ------------------------------------------------------------------------------------------------------------

def test_lib_section_and_missing_section(tmp_path):
    lib = tmp_path / "m.lib"
    lib.write_text(".lib ff\n.param x=2\n.endl ff\n.lib tt\n.param x=1\n.include sub/f.spice\n.endl tt\n")
    assert M.lib_section(lib, "tt") == [".param x=1", ".include sub/f.spice"]
    with pytest.raises(UchargeError, match="no whole section"):
        M.lib_section(lib, "ss")
    lib.write_text(".lib tt\n.param x=1\n")
    with pytest.raises(UchargeError, match="no whole section"):
        M.lib_section(lib, "tt")


def big_file(path: Path, size: int) -> str:
    """A file of two subcircuits padded by comment lines to `size` bytes."""
    head = block("a_dev") + block("b_dev")
    pad = size - len(head)
    path.write_text(head + ("*" * (pad - 1) + "\n" if pad > 0 else ""))
    assert path.stat().st_size == size
    return head


@pytest.mark.parametrize("size, cut", [(M.SUBSET_MIN_BYTES - 1, False), (M.SUBSET_MIN_BYTES, True)])
def test_models_text_cuts_files_from_the_size_limit(tmp_path, size, cut):
    (tmp_path / "sub").mkdir()
    big_file(tmp_path / "sub" / "f.spice", size)
    text = M.models_text([".param x=1", ".include sub/f.spice"], tmp_path, {"b_dev"})
    path = (tmp_path / "sub" / "f.spice").resolve()
    if cut:
        assert text == f".param x=1\n* {path}: subcircuits b_dev\n{block('b_dev').rstrip()}\n"
    else:
        assert text == f'.param x=1\n.include "{path}"\n'


def test_models_text_keeps_a_large_file_that_is_not_only_subcircuits(tmp_path):
    p = tmp_path / "f.spice"
    big_file(p, M.SUBSET_MIN_BYTES + 10)
    p.write_text(p.read_text() + ".param late=1\n")
    assert M.models_text([f".include '{p}'"], tmp_path, {"a_dev"}) == f'.include "{p.resolve()}"\n'


@pytest.mark.parametrize("line, words", [
    (".include nowhere.spice", "does not exist"),
    (".lib other.lib tt", "nested .lib"),
])
def test_models_text_missing_or_unsupported_line_fails(tmp_path, line, words):
    with pytest.raises(UchargeError, match=words):
        M.models_text([line], tmp_path, set())


def test_stage_models_names_file_by_content(tmp_path):
    lib = tmp_path / "m.lib"
    lib.write_text(".lib tt\n.param x=1\n.endl tt\n")
    net = tmp_path / "n.spice"
    net.write_text(".subckt c a b\nX1 a b a b dev_a\n.ends c\n")
    p1 = M.stage_models(lib, "tt", [net], tmp_path / "out")
    p2 = M.stage_models(lib, "tt", [net], tmp_path / "out")
    assert p1 == p2 and p1.read_text().endswith(".param x=1\n") and "subcircuits of dev_a" in p1.read_text()
    lib.write_text(".lib tt\n.param x=2\n.endl tt\n")
    assert M.stage_models(lib, "tt", [net], tmp_path / "out") != p1


def test_one_header_in_two_folders_stages_the_same_text(tmp_path):
    # signoff writes each bench's header into the bench's own folder, a fault copy's into another
    net = tmp_path / "n.spice"
    net.write_text(".subckt c a b\nX1 a b a b dev_a\n.ends c\n")
    staged = []
    for folder in ("bench_a", "fault/run/bench_a"):
        header = tmp_path / folder / "header.spice"
        header.parent.mkdir(parents=True)
        header.write_text(".param x=1\n.temp 25\n")
        staged.append(M.stage_models(header, None, [net], tmp_path / folder / "models"))
    assert staged[0] != staged[1] and staged[0].read_text() == staged[1].read_text()


# ------------------------------------------------------------------------------------------------------------
# Second simulation: the staged section against the kit's whole section
# ------------------------------------------------------------------------------------------------------------

def raw_data(path: Path) -> bytes:
    """A binary raw file from its data on (the header holds the date)."""
    b = path.read_bytes()
    return b[b.index(b"Binary:\n"):]


def test_staged_models_give_the_same_transient_as_the_kit_section(tmp_path):
    kit = Kit()
    net = stage_plain(kit, CELL, tmp_path / "net")
    staged = M.stage_models(kit.models_lib, "tt", [net], tmp_path / "models")
    body = (f'.include "{net}"\n'
            "VVPWR vpwr 0 1.8\nVVGND vgnd 0 0\nVVPB vpb 0 1.8\nVVNB vnb 0 0\nVD d 0 1.8\n"
            "VCLK clk 0 PWL(0 0 0.2n 0 0.25n 1.8 1.2n 1.8 1.25n 0 2.2n 0 2.25n 1.8)\n"
            f"X1 clk d vgnd vnb vpb vpwr q {CELL}\nCLQ q 0 2f\n"
            ".control\nset filetype=binary\ntran 2p 3n 0 2p\nwrite ./r.raw time v(q) i(vvpwr)\nquit\n.endc\n.end\n")
    raws = {}
    for name, setup in (("kit", f'.lib "{kit.models_lib}" tt'), ("staged", f'.include "{staged}"')):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(f"* model section {name}\n{setup}\n.temp 25\n.option seed=1\n{body}")
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True,
                       stdin=subprocess.DEVNULL)
        raws[name] = raw_data(folder / "r.raw")
    assert len(raws["kit"]) > 1000 and raws["staged"] == raws["kit"]
    assert "sky130_fd_pr__nfet_01v8_lvt" not in staged.read_text().lower()
