# ------------------------------------------------------------------------------------------------------------
# test_cell.py  Expressions, cell descriptions, events and preambles
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import itertools
from pathlib import Path

import pytest

from ucharge import UchargeError
from ucharge.cell import Expr, cell_path, load_cell, simplest_sop, when_of, when_or
from ucharge.kit import Kit

DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def ports() -> list[str]:
    """Ports of the kit subcircuit."""
    return Kit().subckt_ports("dfxtp_1")


@pytest.fixture(scope="module")
def dff():
    return load_cell("dfxtp_1")


@pytest.fixture(scope="module")
def dff_text() -> str:
    return cell_path("dfxtp_1").read_text()


def write_copy(tmp_path: Path, text: str, old: str | None = None, new: str = "") -> Path:
    """A copy of the dfxtp_1 description with `old` replaced by `new` (old must occur exactly once)."""
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    p = tmp_path / "dfxtp_1.toml"
    p.write_text(text)
    return p


def all_values(names):
    for combo in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, combo))


# ------------------------------------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------------------------------------

CASES = [
    ("!A", lambda v: 1 - v["A"]),
    ("A'", lambda v: 1 - v["A"]),
    ("A''", lambda v: v["A"]),
    ("!!A", lambda v: v["A"]),
    ("A&B", lambda v: v["A"] & v["B"]),
    ("A*B", lambda v: v["A"] & v["B"]),
    ("A B", lambda v: v["A"] & v["B"]),
    ("A|B", lambda v: v["A"] | v["B"]),
    ("A+B", lambda v: v["A"] | v["B"]),
    ("A^B", lambda v: v["A"] ^ v["B"]),
    ("A|B&C", lambda v: v["A"] | (v["B"] & v["C"])),
    ("(A|B)&C", lambda v: (v["A"] | v["B"]) & v["C"]),
    ("A B|C", lambda v: (v["A"] & v["B"]) | v["C"]),
    ("A^B|C", lambda v: (v["A"] ^ v["B"]) | v["C"]),
    ("A|B^C", lambda v: v["A"] | (v["B"] ^ v["C"])),
    ("A^B&C", lambda v: v["A"] ^ (v["B"] & v["C"])),
    ("A'B", lambda v: (1 - v["A"]) & v["B"]),
    ("(A B)'", lambda v: 1 - (v["A"] & v["B"])),
    ("!(A+B) C", lambda v: (1 - (v["A"] | v["B"])) & v["C"]),
    ("A (B+C)", lambda v: v["A"] & (v["B"] | v["C"])),
    ("A&1", lambda v: v["A"]),
    ("A|0", lambda v: v["A"]),
    ("A&0", lambda v: 0),
    ("A|1", lambda v: 1),
    ("1", lambda v: 1),
    ("0", lambda v: 0),
    ("!0", lambda v: 1),
    ("  ( A ) ", lambda v: v["A"]),
]


@pytest.mark.parametrize("text,want", CASES, ids=[c[0] for c in CASES])
def test_expr_evaluates_like_liberty(text, want):
    e = Expr(text)
    for v in all_values(["A", "B", "C"]):
        assert e(v) == want(v), (text, v)


def test_expr_names_and_bracketed_names():
    assert Expr("IQ & !D | CLK'").names() == {"IQ", "D", "CLK"}
    assert Expr("1 | 0").names() == set()
    e = Expr("Q[0] & !Q[1]")
    assert e.names() == {"Q[0]", "Q[1]"}
    assert e({"Q[0]": 1, "Q[1]": 0}) == 1
    assert e({"Q[0]": 1, "Q[1]": 1}) == 0


@pytest.mark.parametrize("text", [
    "(A&B",  # unbalanced: open
    "A&B)",  # unbalanced: close
    "((A)",
    "A&",  # trailing operator
    "A|",
    "A^",
    "A+",
    "!",
    "A&&B",
    "A|*B",
    "A $ B",  # unknown character
    "A & 2",
    "A-B",
    "",
    "   ",
    "()",
])
def test_expr_garbled_raises(text):
    with pytest.raises(UchargeError, match="expression"):
        Expr(text)


def test_expr_missing_value_raises():
    e = Expr("A & B")
    with pytest.raises(UchargeError, match="no value for B"):
        e({"A": 1})


# ------------------------------------------------------------------------------------------------------------
# `when` terms
# ------------------------------------------------------------------------------------------------------------


def test_when_of_in_given_order():
    v = {"CLK": 1, "D": 0, "Q": 1}
    assert when_of(v, ["CLK", "D", "Q"]) == "CLK&!D&Q"
    assert when_of(v, ["Q", "CLK", "D"]) == "Q&CLK&!D"
    assert when_of(v, ["D"]) == "!D"


def test_when_of_and_or_evaluate_back():
    order = ["CLK", "D", "Q"]
    states = [{"CLK": 0, "D": 1, "Q": 0}, {"CLK": 1, "D": 1, "Q": 1}, {"CLK": 0, "D": 0, "Q": 1}]
    terms = [when_of(s, order) for s in states]
    text = when_or(terms)
    assert text == "(!CLK&D&!Q) | (CLK&D&Q) | (!CLK&!D&Q)"
    e = Expr(text)
    for v in all_values(order):
        assert e(v) == int(v in states), v


def test_when_or_single_and_single_literal_terms():
    assert when_or(["CLK&!D"]) == "CLK&!D"
    assert when_or(["!D", "CLK&Q"]) == "!D | (CLK&Q)"
    assert when_or(["D", "Q"]) == "D | Q"


def test_when_or_empty_raises():
    # an OR of no term is no condition: it must stop, not write an empty `when`
    with pytest.raises(UchargeError):
        when_or([])


def test_when_of_missing_pin_raises():
    with pytest.raises(UchargeError):
        when_of({"CLK": 1}, ["CLK", "D"])


# ------------------------------------------------------------------------------------------------------------
# dfxtp_1
# ------------------------------------------------------------------------------------------------------------


def test_dfxtp_1_pins_and_names(dff, ports):
    assert dff.name == DFF
    assert dff.short == "dfxtp_1"
    assert dff.kind == "ff"
    assert dff.inputs == ["CLK", "D"]
    assert dff.outputs == ["Q"]
    assert dff.clock_pins == ["CLK"]
    assert dff.variables == ["CLK", "D", "Q"]
    assert sorted(dff.power_pins) == ["VPB", "VPWR"]
    assert sorted(dff.ground_pins) == ["VGND", "VNB"]
    assert set(ports) == {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}
    c = load_cell(DFF, kit_ports=ports)  # the full name, checked against the kit subcircuit
    assert c.name == DFF


def test_dfxtp_1_events(dff):
    events = dff.events()
    assert len(events) == 16
    assert len({e.key for e in events}) == 16
    assert len(dff.hidden_events()) == 14
    arcs = dff.output_arcs()
    assert set(arcs) == {("Q", "CLK", "rise"), ("Q", "CLK", "fall")}
    (rise,) = arcs[("Q", "CLK", "rise")]
    (fall,) = arcs[("Q", "CLK", "fall")]
    assert (rise.pin, rise.edge) == ("CLK", "rise")
    assert rise.values == {"CLK": 0, "D": 1, "Q": 0}
    assert rise.switching == (("Q", "rise"),)
    assert rise.when(dff.variables) == "D&!Q"
    assert (fall.pin, fall.edge) == ("CLK", "rise")
    assert fall.values == {"CLK": 0, "D": 0, "Q": 1}
    assert fall.switching == (("Q", "fall"),)
    assert fall.when(dff.variables) == "!D&Q"
    # every event of D and every falling clock edge is hidden
    for e in events:
        if e.pin == "D" or e.edge == "fall":
            assert e.hidden, e


def test_dfxtp_1_leakage_states(dff):
    states = dff.leakage_states()
    assert len(states) == 8
    keys = {tuple(sorted(s.items())) for s in states}
    assert len(keys) == 8
    for s in states:
        assert set(s) == {"CLK", "D", "Q", "__stored__"}
        assert s["__stored__"] == s["Q"]


def test_dfxtp_1_logic(dff):
    # rising clock stores D; anything else keeps the stored value
    for d, q in itertools.product((0, 1), repeat=2):
        assert dff.next_stored({"CLK": 0, "D": d}, {"CLK": 1, "D": d}, q) == d
        assert dff.next_stored({"CLK": 1, "D": d}, {"CLK": 0, "D": d}, q) == q
        assert dff.next_stored({"CLK": 0, "D": d}, {"CLK": 0, "D": 1 - d}, q) == q
        assert dff.next_stored({"CLK": 1, "D": d}, {"CLK": 1, "D": 1 - d}, q) == q
    assert dff.outputs_of(1) == {"Q": 1}
    assert dff.outputs_of(0) == {"Q": 0}
    assert dff.stored_of({"Q": 1}) == 1
    assert dff.stored_of({"Q": 0}) == 0


def simulate(cell, init: dict, steps: list, stored: int) -> tuple[dict, int]:
    cur = {p: init[p] for p in cell.inputs}
    for p, v in steps:
        assert p in cell.inputs, p
        after = dict(cur)
        after[p] = v
        stored = cell.next_stored(cur, after, stored)
        cur = after
    return cur, stored


def test_preamble_reaches_every_leakage_state_from_both_start_values(dff):
    for target in dff.leakage_states():
        init, steps = dff.preamble(target)
        assert set(init) >= set(dff.inputs)
        for start in (0, 1):
            inputs, stored = simulate(dff, init, steps, start)
            assert inputs == {p: target[p] for p in dff.inputs}, (target, start)
            assert dff.outputs_of(stored) == {o: target[o] for o in dff.outputs}, (target, start)


def test_preamble_reaches_every_event_state(dff):
    for e in dff.events():
        target = e.values
        init, steps = dff.preamble(target)
        for start in (0, 1):
            inputs, stored = simulate(dff, init, steps, start)
            assert inputs == {p: target[p] for p in dff.inputs}
            assert dff.outputs_of(stored) == {o: target[o] for o in dff.outputs}


# ------------------------------------------------------------------------------------------------------------
# Descriptions that must fail (modified copies of dfxtp_1.toml)
# ------------------------------------------------------------------------------------------------------------


def test_modified_copy_unchanged_loads(tmp_path, dff_text, ports):
    p = write_copy(tmp_path, dff_text)
    c = load_cell(p, kit_ports=ports)
    assert c.path == p
    assert len(c.events()) == 16


def test_pin_missing_from_kit_subcircuit_fails(tmp_path, dff_text, ports):
    p = write_copy(tmp_path, dff_text, "[pins.D]\n", '[pins.DE]\ndirection = "input"\n\n[pins.D]\n')
    load_cell(p)  # without the kit's ports the description alone reads
    with pytest.raises(UchargeError, match=r"DE.*not ports of the kit") as e:
        load_cell(p, kit_ports=ports)
    assert str(p) in str(e.value)


def test_supply_missing_from_kit_subcircuit_fails(tmp_path, dff_text, ports):
    p = write_copy(tmp_path, dff_text, 'VNB = "pwell"\n', 'VNB = "pwell"\nVSUBS = "pwell"\n')
    with pytest.raises(UchargeError, match=r"VSUBS.*not ports of the kit"):
        load_cell(p, kit_ports=ports)


def test_kit_port_not_described_fails(tmp_path, dff_text, ports):
    p = write_copy(tmp_path, dff_text, 'VPB = "nwell"\n', "")
    with pytest.raises(UchargeError, match=r"VPB.*not described") as e:
        load_cell(p, kit_ports=ports)
    assert str(p) in str(e.value)
    # the same with the original description and one kit port more
    with pytest.raises(UchargeError, match=r"EXTRA.*not described"):
        load_cell(cell_path("dfxtp_1"), kit_ports=ports + ["EXTRA"])


@pytest.mark.parametrize("key", ["names", "clocked_on", "next_state"])
def test_missing_ff_key_fails(tmp_path, dff_text, key):
    lines = [ln for ln in dff_text.splitlines(keepends=True)]
    start = lines.index("[ff]\n")
    out, removed = [], 0
    for k, ln in enumerate(lines):
        if k > start and ln.startswith(f"{key} =") and not removed:
            removed = 1
            continue
        out.append(ln)
    assert removed
    p = write_copy(tmp_path, "".join(out))
    with pytest.raises(UchargeError, match=rf"\[ff\] is missing '{key}'") as e:
        load_cell(p)
    assert str(p) in str(e.value)


def test_missing_ff_group_fails(tmp_path, dff_text):
    text = dff_text.replace("[ff]\n", "[ffx]\n")
    p = write_copy(tmp_path, text)
    with pytest.raises(UchargeError, match=r"needs a \[ff\] group"):
        load_cell(p)


@pytest.mark.parametrize("key", ["slew_ns", "load_pf"])
@pytest.mark.parametrize("axis", [
    "[0.01, 0.02, 0.02, 0.04]",  # equal neighbours: just past strictly increasing
    "[0.01, 0.03, 0.02, 0.04]",  # one step down in the middle
    "[0.01, 0.02, 0.04, 0.039999]",  # down in the last interval
    "[0.02, 0.01]",
    "[0.0, 0.01, 0.02]",  # not positive
    "[-0.01, 0.01, 0.02]",
    "[0.01]",  # one value is no axis
    "[]",
])
def test_bad_index_fails(tmp_path, dff_text, key, axis):
    old = next(ln for ln in dff_text.splitlines() if ln.startswith(f"{key} ="))
    p = write_copy(tmp_path, dff_text, old, f"{key} = {axis}")
    with pytest.raises(UchargeError, match=rf"\[index\] {key} must be positive and increasing"):
        load_cell(p)


@pytest.mark.parametrize("key", ["slew_ns", "load_pf"])
def test_index_just_increasing_loads(tmp_path, dff_text, key):
    old = next(ln for ln in dff_text.splitlines() if ln.startswith(f"{key} ="))
    p = write_copy(tmp_path, dff_text, old, f"{key} = [0.01, 0.0100001, 0.02]")
    assert load_cell(p).index[key] == [0.01, 0.0100001, 0.02]


def test_missing_index_key_fails(tmp_path, dff_text):
    old = next(ln for ln in dff_text.splitlines() if ln.startswith("hold_load_pf ="))
    p = write_copy(tmp_path, dff_text, old, "")
    with pytest.raises(UchargeError, match="hold_load_pf"):
        load_cell(p)


@pytest.mark.parametrize("key", ["name", "kind", "supplies", "index"])
def test_missing_top_key_fails(tmp_path, dff_text, key):
    if key in ("name", "kind"):
        old = next(ln for ln in dff_text.splitlines() if ln.startswith(f"{key} ="))
        text = dff_text.replace(old + "\n", "")
    else:
        text = dff_text.replace(f"[{key}]\n", f"[other_{key}]\n")
    p = write_copy(tmp_path, text)
    with pytest.raises(UchargeError, match=f"missing '{key}'"):
        load_cell(p)


def test_unknown_kind_fails(tmp_path, dff_text):
    p = write_copy(tmp_path, dff_text.replace("[ff]\n", "[nokind]\n"), 'kind = "ff"', 'kind = "nokind"')
    with pytest.raises(UchargeError, match="kind 'nokind' is not built yet") as e:
        load_cell(p)
    assert str(p) in str(e.value)


def test_pin_direction_and_function_fail(tmp_path, dff_text):
    p = write_copy(tmp_path, dff_text, '[pins.D]\ndirection = "input"', '[pins.D]\ndirection = "inout"')
    with pytest.raises(UchargeError, match="pin D needs direction"):
        load_cell(p)
    p = write_copy(tmp_path, dff_text, 'function = "IQ"\n', "")
    with pytest.raises(UchargeError, match="output Q needs a function"):
        load_cell(p)
    p = write_copy(tmp_path, dff_text, 'function = "IQ"', 'function = "IQX"')
    with pytest.raises(UchargeError, match="unknown IQX"):
        load_cell(p)
    p = write_copy(tmp_path, dff_text, 'function = "IQ"', 'function = "IQ &"')
    with pytest.raises(UchargeError, match="expression"):
        load_cell(p)


def test_not_toml_fails(tmp_path):
    p = tmp_path / "dfxtp_1.toml"
    p.write_text('name = "sky130_fd_sc_hd__dfxtp_1"\n[pins.CLK\ndirection = input\n')
    with pytest.raises(UchargeError, match="not TOML") as e:
        load_cell(p)
    assert str(p) in str(e.value)


def test_missing_file_fails(tmp_path):
    p = tmp_path / "nokit_cell.toml"
    with pytest.raises(UchargeError, match="not found") as e:
        load_cell(p)
    assert str(p) in str(e.value)
    with pytest.raises(UchargeError, match="not found"):
        load_cell("nokit_cell")


# ------------------------------------------------------------------------------------------------------------
# dfrtp_4 (asynchronous clear) and sdfxtp_2 (scan flip-flop)
# ------------------------------------------------------------------------------------------------------------


def edge_counts(events) -> dict[tuple[str, str], int]:
    out: dict[tuple[str, str], int] = {}
    for e in events:
        out[(e.pin, e.edge)] = out.get((e.pin, e.edge), 0) + 1
    return out


def test_dfrtp_4_pin_missing_from_kit_subcircuit_fails():
    ports = Kit().subckt_ports("dfrtp_4")
    assert set(ports) == {"CLK", "D", "RESET_B", "Q", "VGND", "VNB", "VPB", "VPWR"}
    assert load_cell("dfrtp_4", kit_ports=ports).name == "sky130_fd_sc_hd__dfrtp_4"
    with pytest.raises(UchargeError, match=r"pins \['RESET_B'\] are not ports of the kit subcircuit "
                                           r"sky130_fd_sc_hd__dfrtp_4") as e:
        load_cell("dfrtp_4", kit_ports=[p for p in ports if p != "RESET_B"])
    assert "dfrtp_4.toml" in str(e.value)


def test_clear_naming_no_input_pin_fails(tmp_path):
    text = cell_path("dfrtp_4").read_text()
    assert text.count('clear      = "!RESET_B"') == 1
    p = tmp_path / "dfrtp_4.toml"
    p.write_text(text.replace('clear      = "!RESET_B"', 'clear      = "!RESETX"'))
    with pytest.raises(UchargeError, match=r"\[ff\] clear names \['RESETX'\], which are not input pins"):
        load_cell(p)
    p.write_text(text.replace('clear      = "!RESET_B"', 'clear      = "!Q"'))
    with pytest.raises(UchargeError, match=r"\[ff\] clear names \['Q'\]"):
        load_cell(p)


def test_sdfxtp_2_events_against_its_description():
    c = load_cell("sdfxtp_2")
    assert c.inputs == ["CLK", "D", "SCD", "SCE"]
    assert c.outputs == ["Q"]
    events = c.events()
    assert len(events) == 4 * 2 * 16
    assert len({e.key for e in events}) == len(events)
    want = {("CLK", "rise"): 8, ("CLK", "fall"): 16}
    want.update({(p, e): 16 for p in ("D", "SCD", "SCE") for e in ("rise", "fall")})
    assert edge_counts(c.hidden_events()) == want
    assert len(c.hidden_events()) == 120
    nxt = Expr(c.storage["next_state"])
    for e in c.hidden_events():
        if (e.pin, e.edge) == ("CLK", "rise"):
            assert nxt(e.values) == e.values["Q"], e
    arcs = c.output_arcs()
    assert set(arcs) == {("Q", "CLK", "rise"), ("Q", "CLK", "fall")}
    sides = {"rise": {"D&!SCD&!SCE&!Q", "D&SCD&!SCE&!Q", "!D&SCD&SCE&!Q", "D&SCD&SCE&!Q"},
             "fall": {"!D&!SCD&!SCE&Q", "!D&SCD&!SCE&Q", "!D&!SCD&SCE&Q", "D&!SCD&SCE&Q"}}
    for (_, _, edge), evs in arcs.items():
        assert len(evs) == 4
        assert {e.when(c.variables) for e in evs} == sides[edge]
        for e in evs:
            assert (e.pin, e.edge) == ("CLK", "rise")
            assert nxt(e.values) == 1 - e.values["Q"]
    states = c.leakage_states()
    assert len(states) == 32
    assert len({tuple(sorted(s.items())) for s in states}) == 32
    assert all(s["__stored__"] == s["Q"] for s in states)


def test_dfrtp_4_events_against_its_description():
    c = load_cell("dfrtp_4")
    assert c.inputs == ["CLK", "D", "RESET_B"]
    events = c.events()
    assert len(events) == 36
    assert edge_counts(c.hidden_events()) == {("CLK", "rise"): 4, ("CLK", "fall"): 6, ("D", "rise"): 6,
                                              ("D", "fall"): 6, ("RESET_B", "rise"): 4, ("RESET_B", "fall"): 4}
    arcs = c.output_arcs()
    assert {k: len(v) for k, v in arcs.items()} == {("Q", "CLK", "rise"): 1, ("Q", "CLK", "fall"): 1,
                                                    ("Q", "RESET_B", "fall"): 4}
    clears = arcs[("Q", "RESET_B", "fall")]
    assert {e.when(c.variables) for e in clears} == {"!CLK&!D&Q", "!CLK&D&Q", "CLK&!D&Q", "CLK&D&Q"}
    assert all(e.edge == "fall" and e.stored == 1 and e.stored_after == 0 for e in clears)
    for e in events:
        if (e.pin, e.edge) == ("RESET_B", "rise") or (e.pin == "CLK" and e.values["RESET_B"] == 0):
            assert e.hidden and e.values["Q"] == 0 and e.stored_after == 0, e
    states = c.leakage_states()
    assert len(states) == 12
    assert not [s for s in states if s["RESET_B"] == 0 and s["Q"] == 1]


def test_dfrtp_4_logic():
    c = load_cell("dfrtp_4")
    for clk, d in itertools.product((0, 1), repeat=2):
        # RESET_B falling clears; rising leaves the cleared value
        assert c.next_stored({"CLK": clk, "D": d, "RESET_B": 1}, {"CLK": clk, "D": d, "RESET_B": 0}, 1) == 0
        assert c.next_stored({"CLK": clk, "D": d, "RESET_B": 0}, {"CLK": clk, "D": d, "RESET_B": 1}, 0) == 0
    for d in (0, 1):
        # a rising clock stores D only with RESET_B high
        assert c.next_stored({"CLK": 0, "D": d, "RESET_B": 1}, {"CLK": 1, "D": d, "RESET_B": 1}, 1 - d) == d
        assert c.next_stored({"CLK": 0, "D": d, "RESET_B": 0}, {"CLK": 1, "D": d, "RESET_B": 0}, 0) == 0


def test_dfrtp_4_refuses_reset_low_with_q_high():
    c = load_cell("dfrtp_4")
    low = {"CLK": 0, "D": 1, "RESET_B": 0}
    assert c.legal(low, 0) and not c.legal(low, 1)
    assert c.legal({**low, "RESET_B": 1}, 1)
    with pytest.raises(UchargeError, match="not a steady state"):
        c.preamble({**low, "__stored__": 1})
    with pytest.raises(UchargeError, match="no stored value gives outputs"):
        c.preamble({**low, "Q": 1})
    with pytest.raises(UchargeError, match="no stored value gives outputs"):
        c.stored_of({"Q": 1}, low)


def test_edfxtp_1_logic_against_a_truth_table():
    c = load_cell("edfxtp_1")
    assert c.inputs == ["CLK", "D", "DE"] and c.outputs == ["Q"]
    # CLK rise: (DE, D, Q before) -> Q after; DE low keeps Q, DE high takes D
    table = {(0, 0, 0): 0, (0, 0, 1): 1, (0, 1, 0): 0, (0, 1, 1): 1,
             (1, 0, 0): 0, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1}
    for (de, d, q), want in table.items():
        before, after = {"CLK": 0, "D": d, "DE": de}, {"CLK": 1, "D": d, "DE": de}
        assert c.next_stored(before, after, q) == want, (de, d, q)
        # no other edge stores anything
        for pin in ("D", "DE"):
            moved = {**after, pin: 1 - after[pin]}
            assert c.next_stored(after, moved, q) == q
        assert c.next_stored(after, before, q) == q
    arcs = c.output_arcs()
    assert {k: [e.key for e in v] for k, v in arcs.items()} == {
        ("Q", "CLK", "rise"): ["CLK_rise_D1DE1Q0"], ("Q", "CLK", "fall"): ["CLK_rise_D0DE1Q1"]}
    # hidden: every D and DE edge, every CLK fall, CLK rise where DE is low or D equals Q
    assert edge_counts(c.hidden_events()) == {("CLK", "rise"): 6, ("CLK", "fall"): 8, ("D", "rise"): 8,
                                              ("D", "fall"): 8, ("DE", "rise"): 8, ("DE", "fall"): 8}


def test_dlxtp_1_logic_against_a_truth_table():
    c = load_cell("dlxtp_1")
    assert c.kind == "latch" and c.inputs == ["GATE", "D"] and c.outputs == ["Q"]
    # (GATE before, GATE after, D, Q before) -> Q after: open follows D, closed holds
    table = {(0, 0, 0, 0): 0, (0, 0, 0, 1): 1, (0, 0, 1, 0): 0, (0, 0, 1, 1): 1,
             (0, 1, 0, 0): 0, (0, 1, 0, 1): 0, (0, 1, 1, 0): 1, (0, 1, 1, 1): 1,
             (1, 0, 0, 0): 0, (1, 0, 1, 1): 1, (1, 1, 0, 0): 0, (1, 1, 1, 1): 1}
    for (g0, g1, d, q), want in table.items():
        assert c.next_stored({"GATE": g0, "D": d}, {"GATE": g1, "D": d}, q) == want, (g0, g1, d, q)
    # D moving: followed while open, ignored while closed
    assert c.next_stored({"GATE": 1, "D": 0}, {"GATE": 1, "D": 1}, 0) == 1
    assert c.next_stored({"GATE": 0, "D": 0}, {"GATE": 0, "D": 1}, 0) == 0
    # an open latch holds its data only
    assert c.legal({"GATE": 1, "D": 1}, 1) and not c.legal({"GATE": 1, "D": 1}, 0)
    arcs = c.output_arcs()
    assert {k: [e.key for e in v] for k, v in arcs.items()} == {
        ("Q", "GATE", "rise"): ["GATE_rise_D1Q0"], ("Q", "GATE", "fall"): ["GATE_rise_D0Q1"],
        ("Q", "D", "rise"): ["D_rise_GATE1Q0"], ("Q", "D", "fall"): ["D_fall_GATE1Q1"]}
    # hidden: D with the latch closed, GATE with D equal to Q; a `when` of GATE may name Q
    assert edge_counts(c.hidden_events()) == {("GATE", "rise"): 2, ("GATE", "fall"): 2, ("D", "rise"): 2,
                                              ("D", "fall"): 2}
    assert c.when_names("GATE") == ["D", "Q"]


def test_latch_hidden_group_holding_a_switching_state_is_refused():
    c = load_cell("dlxtp_1")
    # D rising with GATE high moves Q: it is an arc, never a hidden state
    with pytest.raises(UchargeError, match="D_rise_GATE1Q0 is not a hidden state of D rise"):
        c.hidden_whens("D", "rise", [["D_rise_GATE0Q0", "D_rise_GATE1Q0"]])
    assert c.hidden_whens("D", "rise", [["D_rise_GATE0Q0", "D_rise_GATE0Q1"]]) == ["!GATE"]


def test_preamble_of_an_enable_flop_stores_whatever_the_power_up_value():
    c = load_cell("edfxtp_1")
    for target in [e.values for e in c.events()] + c.leakage_states():
        init, steps = c.preamble(target)
        # the clock pulse of the preamble stores with DE high, so the start value does not matter
        assert init["DE"] == 1
        for start in (0, 1):
            inputs, stored = simulate(c, init, steps, start)
            assert inputs == {p: target[p] for p in c.inputs}, (target, start)
            assert c.outputs_of(stored) == {o: target[o] for o in c.outputs}, (target, start)


@pytest.mark.parametrize("short", ["dfrtp_4", "sdfxtp_2"])
def test_preamble_reaches_every_state_of_the_new_cells(short):
    c = load_cell(short)
    for target in [e.values for e in c.events()] + c.leakage_states():
        init, steps = c.preamble(target)
        for start in (0, 1):
            inputs, stored = simulate(c, init, steps, start)
            assert inputs == {p: target[p] for p in c.inputs}, (target, start)
            assert c.outputs_of(stored) == {o: target[o] for o in c.outputs}, (target, start)


# ------------------------------------------------------------------------------------------------------------
# `when` vocabulary
# ------------------------------------------------------------------------------------------------------------


def _truth(text, names):
    return {a for a in itertools.product((0, 1), repeat=len(names)) if text is None or Expr(text)(dict(zip(names, a)))}


def test_simplest_sop_drops_a_free_variable():
    assert simplest_sop([(0, 0), (0, 1)], [(1, 0), (1, 1)], ["CLK", "Q"]) == "!CLK"
    assert simplest_sop([(0, 0), (1, 1)], [(1, 0), (0, 1)], ["D", "Q"]) == "(!D&!Q) | (D&Q)"


def test_simplest_sop_uses_free_assignments():
    # (0, 1) is in neither set: `!CLK` covers it and is simpler than !CLK&!GCLK
    assert simplest_sop([(0, 0)], [(1, 0), (1, 1)], ["CLK", "GCLK"]) == "!CLK"


def test_simplest_sop_no_off_set_always_holds():
    assert simplest_sop([(0, 1)], [], ["A", "B"]) is None


def test_simplest_sop_is_the_same_in_both_orders():
    names = ["A", "B", "C"]
    on = [(1, 0, 0), (0, 1, 1), (1, 1, 1)]
    off = [(0, 0, 0), (1, 1, 0), (0, 0, 1)]
    a = simplest_sop(on, off, names)
    assert a == simplest_sop(list(reversed(on)), list(reversed(off)), names)
    held = _truth(a, names)
    assert set(on) <= held and not (set(off) & held)


def test_simplest_sop_fewest_terms_then_literals():
    # on: A=1 everywhere but off (1,0,0): A&B | A&C, two terms of two literals; no single term covers
    got = simplest_sop([(1, 1, 0), (1, 0, 1), (1, 1, 1)], [(1, 0, 0), (0, 1, 1)], ["A", "B", "C"])
    held = _truth(got, ["A", "B", "C"])
    assert {(1, 1, 0), (1, 0, 1), (1, 1, 1)} <= held and not ({(1, 0, 0), (0, 1, 1)} & held)
    assert got.count("|") == 1 and got.count("&") == 2


@pytest.mark.parametrize("on, off, message", [
    ([], [(0,)], "no assignment to hold on"),
    ([(1,)], [(1,)], "both in and out"),
    ([(1, 0)], [(0,)], "not one 0 or 1 per name"),
    ([(2,)], [(0,)], "not one 0 or 1 per name"),
])
def test_simplest_sop_garbled_sets_raise(on, off, message):
    with pytest.raises(UchargeError, match=message):
        simplest_sop(on, off, ["A"])


def test_when_names_leave_out_an_output_whose_function_holds_the_pin():
    gate = load_cell("dlclkp_2")
    assert gate.when_names("CLK") == ["GATE"]            # GCLK = CLK&IQ
    assert gate.when_names("GATE") == ["CLK", "GCLK"]
    assert load_cell("dfxtp_1").when_names("CLK") == ["D", "Q"]


def test_dfxtp_1_hidden_whens(dff):
    d_rise = [e.key for e in dff.hidden_events() if e.pin == "D" and e.edge == "rise"]
    low = [e.key for e in dff.hidden_events() if e.pin == "D" and e.edge == "rise" and not e.values["CLK"]]
    high = [k for k in d_rise if k not in low]
    assert dff.hidden_whens("D", "rise", [low, high]) == ["!CLK", "CLK"]
    assert dff.hidden_whens("D", "rise", [d_rise]) == [None]
    clk_rise = [e.key for e in dff.hidden_events() if e.pin == "CLK" and e.edge == "rise"]
    assert dff.hidden_whens("CLK", "rise", [clk_rise]) == ["(!D&!Q) | (D&Q)"]


def test_dlclkp_2_clock_fall_groups_are_keyed_on_gate():
    gate = load_cell("dlclkp_2")
    fall = sorted(e.key for e in gate.hidden_events() if e.pin == "CLK" and e.edge == "fall")
    assert fall == ["CLK_fall_GATE0GCLK0", "CLK_fall_GATE1GCLK0"]
    # latched 0 with either GATE value; GATE cannot tell them from the states in which GCLK falls
    assert gate.hidden_whens("CLK", "fall", [[fall[0]], [fall[1]]]) == ["!GATE", "GATE"]
    assert gate.hidden_whens("CLK", "fall", [fall]) == [None]
    rise = [e.key for e in gate.hidden_events() if e.pin == "CLK" and e.edge == "rise"]
    assert gate.hidden_whens("CLK", "rise", [rise]) == ["!GATE"]
    # GATE's groups name CLK alone: GCLK is low whenever CLK is
    g_rise = [e.key for e in gate.hidden_events() if e.pin == "GATE" and e.edge == "rise"]
    low = [e.key for e in gate.hidden_events() if e.pin == "GATE" and e.edge == "rise" and not e.values["CLK"]]
    assert gate.hidden_whens("GATE", "rise", [low, [k for k in g_rise if k not in low]]) == ["!CLK", "CLK"]


def test_hidden_whens_refuse_groups_no_pin_tells_apart():
    gate = load_cell("dlclkp_2")
    with pytest.raises(UchargeError, match="is not a hidden state"):
        gate.hidden_whens("CLK", "fall", [["CLK_fall_GATE1GCLK1"]])


def test_side_whens_name_side_inputs_only():
    gate = load_cell("dlclkp_2")
    assert gate.side_whens("GCLK", "CLK") == {"CLK_rise_GATE1GCLK0": "GATE", "CLK_fall_GATE0GCLK1": "!GATE",
                                              "CLK_fall_GATE1GCLK1": "GATE"}
    assert set(load_cell("dfxtp_1").side_whens("Q", "CLK").values()) == {None}
    scan = load_cell("sdfxtp_2").side_whens("Q", "CLK")
    assert len(scan) == 8 and all("Q" not in w.replace("SCD", "") for w in scan.values())
    # the eight side states over D, SCD, SCE: each `when` holds in its own state alone
    for w in scan.values():
        assert len(_truth(w, ["D", "SCD", "SCE"])) == 1
