# ------------------------------------------------------------------------------------------------------------
# test_caplk.py  Capacitance and leakage gate: Liberty reading, error figure
# ------------------------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ucharge import UchargeError
from ucharge.gates.caplk import error_pct, read_cap_leak

LIB = Path(__file__).parents[1] / "liberty" / "ucharge_sky130hd_plain_tt_025C_1v80.lib"


def test_read_committed_sample():
    d = read_cap_leak(str(LIB), "sky130_fd_sc_hd__dfxtp_1")
    assert set(d["caps"]) == {"CLK", "D"}
    # Capacitance in farads (about 1 fF) and leakage in watts (tens of pW), so that a unit slip fails here.
    for pin in d["caps"].values():
        for c in pin.values():
            assert 0.5e-15 < c < 5e-15
    assert len(d["leakage"]) == 8
    for w in d["leakage"].values():
        assert 1e-12 < w < 100e-12


def test_missing_cell_raises():
    with pytest.raises(UchargeError):
        read_cap_leak(str(LIB), "sky130_fd_sc_hd__nokit_1")


@pytest.mark.parametrize("lib,direct,want", [(1.05, 1.0, 5.0), (0.95, 1.0, 5.0), (1.0, 1.05, 100 * 0.05 / 1.05)])
def test_error_pct_both_sides(lib, direct, want):
    assert error_pct(lib, direct) == pytest.approx(want)


def test_error_pct_just_past_the_limit():
    assert error_pct(1.0501, 1.0) > 5.0 > error_pct(1.0499, 1.0)


def test_error_pct_zero_direct_raises():
    with pytest.raises(UchargeError):
        error_pct(1.0, 0.0)
