# ------------------------------------------------------------------------------------------------------------
# test_latch.py  Clock gate states, events, preamble and slowest state
# ------------------------------------------------------------------------------------------------------------

import pytest

from ucharge import UchargeError
from ucharge.cell import load_cell
from ucharge.liberty import slowest

PORTS = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


@pytest.fixture(scope="module")
def icg():
    return load_cell("dlclkp_2", PORTS)


def test_legal_states(icg):
    # While CLK is low the latch is transparent and stores GATE. The kit lists leakage for the same six states.
    states = icg.leakage_states()
    assert len(states) == 6
    for s in states:
        if s["CLK"] == 0:
            assert s["__stored__"] == s["GATE"] and s["GCLK"] == 0
        else:
            assert s["GCLK"] == s["__stored__"]


def test_events_and_arcs(icg):
    ev = icg.events()
    assert len(ev) == 12
    arcs = icg.output_arcs()
    assert sorted(arcs) == [("GCLK", "CLK", "fall"), ("GCLK", "CLK", "rise")]
    # GCLK rises only with GATE latched high. It falls in two side states (GATE high or low while CLK was high).
    assert [e.key for e in arcs[("GCLK", "CLK", "rise")]] == ["CLK_rise_GATE1GCLK0"]
    assert sorted(e.key for e in arcs[("GCLK", "CLK", "fall")]) == ["CLK_fall_GATE0GCLK1", "CLK_fall_GATE1GCLK1"]
    hidden = {e.key for e in icg.hidden_events()}
    assert "CLK_rise_GATE0GCLK0" in hidden  # GATE low latched, GCLK holds low
    assert "GATE_rise_CLK1GCLK0" in hidden and "GATE_fall_CLK1GCLK1" in hidden  # GATE while the latch is closed


def test_next_stored(icg):
    # The latch takes GATE as CLK falls, keeps what it followed as CLK rises and ignores GATE while closed.
    assert icg.next_stored({"CLK": 1, "GATE": 1}, {"CLK": 0, "GATE": 1}, 0) == 1
    assert icg.next_stored({"CLK": 0, "GATE": 1}, {"CLK": 1, "GATE": 1}, 1) == 1
    assert icg.next_stored({"CLK": 1, "GATE": 0}, {"CLK": 1, "GATE": 1}, 0) == 0
    assert icg.next_stored({"CLK": 0, "GATE": 0}, {"CLK": 0, "GATE": 1}, 0) == 1


@pytest.mark.parametrize("start", [0, 1])
def test_preamble_reaches_every_state(icg, start):
    for target in icg.leakage_states():
        init, steps = icg.preamble(target)
        cur = dict(init)
        stored = start
        if not icg.legal(cur, stored):  # transparent at power-up, the latch follows its data
            stored = 1 - stored
        for p, v in steps:
            after = dict(cur)
            after[p] = v
            stored = icg.next_stored(cur, after, stored)
            cur = after
        assert {p: cur[p] for p in icg.inputs} == {p: target[p] for p in icg.inputs}
        assert stored == target["__stored__"]


def test_illegal_state_refused(icg):
    with pytest.raises(UchargeError, match="not a steady state"):
        icg.preamble({"CLK": 0, "GATE": 0, "GCLK": 0, "__stored__": 1})


# ------------------------------------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------------------------------------

def _arc(when, delays, slews):
    return {"when": when, "delay_s": delays, "slew_s": slews}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_both_orders(order):
    a = _arc("!GATE&GCLK", [[1.0, 4.0], [2.0, 2.0]], [[10.0, 40.0], [20.0, 21.0]])
    b = _arc("GATE&GCLK", [[3.0, 1.0], [2.0, 5.0]], [[30.0, 11.0], [22.0, 50.0]])
    states = [a, b] if order == 0 else [b, a]
    d, s = slowest(states)
    assert d == [[3.0, 4.0], [2.0, 5.0]]
    # The transition is taken from the slower state. On a tie (2.0 = 2.0) the state first by `when` ("!GATE&GCLK")
    # is kept.
    assert s == [[30.0, 40.0], [20.0, 50.0]]
