# ------------------------------------------------------------------------------------------------------------
# test_gates.py  Gate helpers without ngspice: points, energies, dQ, worst picks
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import itertools
import math
from pathlib import Path

import pytest

from ucharge import UchargeError
from ucharge.cell import load_cell
from ucharge.gates import common, energy, hidden, pulses
from ucharge.kit import Kit
from ucharge.libread import read_cell_power

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "gates"
CORNER = "tt_025C_1v80"
VDD    = 1.8

# The plain library as committed (liberty/ equals build/liberty/, signoff [[rebuilt]]), and rows cut from the pulse
# table of the same build, because build/ is not in a fresh clone, where the tests run before the build.
BUILT_LIB  = ROOT / "liberty" / f"ucharge_sky130hd_plain_{CORNER}.lib"
CUT_PULSES = CASES / "pulses_dfxtp_1_plain_cut.csv"


# ------------------------------------------------------------------------------------------------------------
# Unseen points
# ------------------------------------------------------------------------------------------------------------

SLEWS_7 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS_7 = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058]


def _inside(axis, x):
    """Index of the interval that holds x strictly inside; fails when x is on a grid value or outside."""
    hits = [i for i in range(len(axis) - 1) if axis[i] < x < axis[i + 1]]
    assert len(hits) == 1, f"{x} is not strictly inside one interval of {axis}"
    return hits[0]


def test_midpoints_are_geometric_means_strictly_inside():
    m = common.midpoints(SLEWS_7)
    assert len(m) == 6
    for i, x in enumerate(m):
        assert _inside(SLEWS_7, x) == i
        assert x == pytest.approx(math.sqrt(SLEWS_7[i] * SLEWS_7[i + 1]), rel=1e-15)
        assert x / SLEWS_7[i] == pytest.approx(SLEWS_7[i + 1] / x, rel=1e-12)


def _where(axis, x):
    """('on', k) for an index value, ('in', i) for a value strictly inside interval i; fails otherwise."""
    if x in axis:
        return ("on", axis.index(x))
    return ("in", _inside(axis, x))


def test_unseen_2d_seven_by_seven_is_diagonal_corners_and_grid_lines():
    pts = common.unseen_2d(SLEWS_7, LOADS_7)
    assert len(pts) == 44 and len(set(pts)) == 44
    where = [(_where(SLEWS_7, s), _where(LOADS_7, c)) for s, c in pts]
    diag = [(("in", i), ("in", i)) for i in range(6)] + [(("in", 5), ("in", 0)), (("in", 0), ("in", 5))]
    # the middle value of a 7-value axis is its fourth
    rows = [(("in", i), ("on", k)) for k in (0, 3, 6) for i in range(6)]
    cols = [(("on", k), ("in", j)) for k in (0, 3, 6) for j in range(6)]
    assert where == diag + rows + cols
    for (s, c), (ws, wc) in zip(pts, where):
        if ws[0] == "in":
            assert s == pytest.approx(math.sqrt(SLEWS_7[ws[1]] * SLEWS_7[ws[1] + 1]), rel=1e-15)
        if wc[0] == "in":
            assert c == pytest.approx(math.sqrt(LOADS_7[wc[1]] * LOADS_7[wc[1] + 1]), rel=1e-15)


def test_unseen_2d_two_values_gives_midpoint_and_the_two_edges_of_each_axis():
    pts = common.unseen_2d([0.1, 0.4], [0.002, 0.008])
    # one interval: diagonal = both corners; the middle value of a two-value axis is its first (equally near)
    assert pts == [(pytest.approx(0.2), pytest.approx(0.004)), (pytest.approx(0.2), 0.002), (pytest.approx(0.2), 0.008),
                   (0.1, pytest.approx(0.004)), (0.4, pytest.approx(0.004))]


def test_unseen_2d_axes_of_unequal_length():
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.002, 0.004, 0.008, 0.016]
    pts = common.unseen_2d(slews, loads)
    where = [(_where(slews, s), _where(loads, c)) for s, c in pts]
    # diagonal over the shorter slew axis; every load interval on the slew grid lines; middle values 0.1 and 0.004
    assert where[:4] == [(("in", 0), ("in", 0)), (("in", 1), ("in", 1)), (("in", 1), ("in", 0)), (("in", 0), ("in", 3))]
    assert where[4:] == ([(("in", i), ("on", k)) for k in (0, 2, 4) for i in range(2)]
                         + [(("on", k), ("in", j)) for k in (0, 1, 2) for j in range(4)])
    assert len(pts) == 4 + 6 + 12


def test_middle_value_nearest_the_geometric_centre():
    assert common.middle_value([1.0, 2.0, 3.0, 100.0]) == 3.0       # centre 10: log distance to 3 is less
    assert common.middle_value([1.0, 10.0, 50.0, 100.0]) == 10.0    # 10 is the centre itself
    assert common.middle_value([1.0, 4.0]) == 1.0                   # equally near: the lesser
    assert common.middle_value([0.01, 0.09, 1.1, 100.0]) == 1.1     # centre 1: 1.1 nearer than 0.09


@pytest.mark.parametrize("axis", [[0.1], [], [0.2, 0.1], [0.1, 0.1], [0.0, 0.1], [-0.1, 0.1], [float("nan"), 0.1],
                                  [0.1, float("inf")]])
def test_midpoints_garbled_axis_raises(axis):
    with pytest.raises(UchargeError, match="index axis"):
        common.midpoints(axis)
    with pytest.raises(UchargeError, match="index axis"):
        common.unseen_2d(axis, [0.001, 0.01])


# ------------------------------------------------------------------------------------------------------------
# A small Liberty
# ------------------------------------------------------------------------------------------------------------

CELL = "gates_case_ff"
S_NS = [0.01, 0.1, 1.0]          # index_1 of every table (ns)
C_PF = [0.001, 0.01, 0.1]        # index_2 of the output tables (pF)

# distinct values everywhere (pJ); every corner of every interval differs
Q_RISE      = [[0.011, 0.013, 0.019], [0.023, 0.029, 0.031], [0.037, 0.041, 0.047]]
Q_FALL      = [[0.053, 0.059, 0.061], [0.067, 0.071, 0.073], [0.079, 0.083, 0.089]]
CLK_RISE    = [0.002, 0.003, 0.007]
D_RISE_CLK1 = [0.0011, 0.0017, 0.0029]     # D rise while CLK is high
D_RISE_CLK0 = [0.0041, 0.0043, 0.0053]     # D rise while CLK is low
D_FALL_CLK1 = [0.0061, 0.0067, 0.0071]
WHEN_CLK1   = "CLK"
WHEN_CLK0   = "(!CLK&!Q) | (!CLK&Q)"


def _row(vals):
    return '"' + ", ".join(repr(v) for v in vals) + '"'


def _t1(kind, vals, template="power_inputs_1"):
    return (f'            {kind} ("{template}") {{\n                index_1 ({_row(S_NS)});\n'
            f'                values ({_row(vals)});\n            }}\n')


def _t2(kind, vals, template="power_outputs_1", index_1=S_NS, index_2=C_PF):
    rows = ", \\\n                    ".join(_row(r) for r in vals)
    return (f'            {kind} ("{template}") {{\n                index_1 ({_row(index_1)});\n'
            f'                index_2 ({_row(index_2)});\n                values ({rows});\n            }}\n')


def _group(tables, when=None, related=None):
    w = f'            when : "{when}";\n' if when else ""
    r = f'            related_pin : "{related}";\n' if related else ""
    return f'        internal_power () {{\n{r}{"".join(tables)}{w}        }}\n'


def _cell(d_groups=None, q_groups=None, clk_groups=None):
    if clk_groups is None:
        clk_groups = [_group([_t1("rise_power", CLK_RISE)], "(!D&!Q) | (D&Q)")]
    if d_groups is None:
        d_groups = [_group([_t1("rise_power", D_RISE_CLK1)], WHEN_CLK1),
                    _group([_t1("rise_power", D_RISE_CLK0)], WHEN_CLK0),
                    _group([_t1("fall_power", D_FALL_CLK1)], WHEN_CLK1)]
    if q_groups is None:
        q_groups = [_group([_t2("rise_power", Q_RISE), _t2("fall_power", Q_FALL)], related="CLK")]
    return (f'    cell ("{CELL}") {{\n'
            f'      pin ("CLK") {{\n        direction : "input";\n{"".join(clk_groups)}      }}\n'
            f'      pin ("D") {{\n        direction : "input";\n{"".join(d_groups)}      }}\n'
            f'      pin ("Q") {{\n        direction : "output";\n{"".join(q_groups)}      }}\n'
            f'    }}\n')


LOAD_SLEW_TEMPLATE = """  power_lut_template ("gates_case_load_slew") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_transition_time";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
"""


@pytest.fixture(scope="module")
def kit_header():
    return Kit().header(CORNER)


def write_lib(tmp_path: Path, header, cell_text: str, extra: str = "", name: str = "case.lib") -> dict:
    path = tmp_path / name
    path.write_text(f'library ("gates_case") {{\n{header.text.rstrip()}\n{extra}{cell_text}}}\n')
    return read_cell_power(path, CELL)


# The expected values are computed here: the bilinear and linear formulas are written out, not taken from
# ucharge.nldm.
def bilinear(xs, ys, v, x, y):
    """v[i][j] at (xs[i], ys[j]); x and y strictly inside the axes."""
    i = max(k for k in range(len(xs) - 1) if xs[k] < x)
    j = max(k for k in range(len(ys) - 1) if ys[k] < y)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
            + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


def linear(xs, v, x):
    i = max(k for k in range(len(xs) - 1) if xs[k] < x)
    t = (x - xs[i]) / (xs[i + 1] - xs[i])
    return (1 - t) * v[i] + t * v[i + 1]


def test_kit_header_units_are_the_ones_the_formulas_below_assume(kit_header, tmp_path):
    p = write_lib(tmp_path, kit_header, _cell())
    assert p["time_scale_s"] == pytest.approx(1e-9)
    assert p["cap_scale_f"] == pytest.approx(1e-12)
    assert p["energy_scale_j"] == pytest.approx(1e-12)


# (slew ns, load pF): first x first, first x last, last x first, last x last interval; none on a grid value
POINTS = [(0.05, 0.004), (0.05, 0.05), (0.5, 0.004), (0.5, 0.05)]


@pytest.mark.parametrize("s_ns, c_pf", POINTS)
def test_table_at_two_axes_off_grid(kit_header, tmp_path, s_ns, c_pf):
    p = write_lib(tmp_path, kit_header, _cell())
    g = p["pins"]["Q"]["groups"][0]
    for kind, vals in (("rise_power", Q_RISE), ("fall_power", Q_FALL)):
        got = common.table_at(p, g[kind], s_ns * 1e-9, c_pf * 1e-12, "case")
        assert got == pytest.approx(bilinear(S_NS, C_PF, vals, s_ns, c_pf) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("s_ns, c_pf", POINTS)
def test_table_at_load_then_slew_template(kit_header, tmp_path, s_ns, c_pf):
    """index_1 the load, index_2 the slew: the same energies from the transposed table."""
    transposed = [[Q_RISE[i][j] for i in range(3)] for j in range(3)]
    q = [_group([_t2("rise_power", transposed, "gates_case_load_slew", C_PF, S_NS)], related="CLK")]
    p = write_lib(tmp_path, kit_header, _cell(q_groups=q), LOAD_SLEW_TEMPLATE)
    got = common.table_at(p, p["pins"]["Q"]["groups"][0]["rise_power"], s_ns * 1e-9, c_pf * 1e-12, "case")
    assert got == pytest.approx(bilinear(S_NS, C_PF, Q_RISE, s_ns, c_pf) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("s_ns", [0.05, 0.5])
def test_table_at_one_axis_off_grid(kit_header, tmp_path, s_ns):
    p = write_lib(tmp_path, kit_header, _cell())
    t = p["pins"]["D"]["groups"][1]["rise_power"]
    got = common.table_at(p, t, s_ns * 1e-9, None, "case")
    assert got == pytest.approx(linear(S_NS, D_RISE_CLK0, s_ns) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("template", ["del_1_7_7", "nokit_template"])
def test_table_at_unknown_template_variables_raise(kit_header, tmp_path, template):
    """del_1_7_7 is in the kit header with input_net_transition (a delay template); nokit_template is in no header."""
    q = [_group([_t2("rise_power", Q_RISE, template)], related="CLK")]
    p = write_lib(tmp_path, kit_header, _cell(q_groups=q))
    with pytest.raises(UchargeError, match="template variables"):
        common.table_at(p, p["pins"]["Q"]["groups"][0]["rise_power"], 0.05e-9, 0.004e-12, "case")
    with pytest.raises(UchargeError, match="template variables"):
        common.e_lib(p, "CLK", "rise", {"CLK": 0, "D": 1, "Q": 0}, 0.05e-9, {"Q": 0.004e-12}, (("Q", "rise"),), VDD)


# ------------------------------------------------------------------------------------------------------------
# e_lib
# ------------------------------------------------------------------------------------------------------------

S_EV = 0.5e-9      # last slew interval
C_EV = 0.05e-12    # last load interval


def _d_rise(clk: int, q: int) -> dict:
    return {"CLK": clk, "D": 0, "Q": q}


def test_e_lib_hidden_adds_exactly_the_groups_whose_when_holds(kit_header, tmp_path):
    p = write_lib(tmp_path, kit_header, _cell())
    e1 = linear(S_NS, D_RISE_CLK1, 0.5) * 1e-12
    e0 = linear(S_NS, D_RISE_CLK0, 0.5) * 1e-12
    for q in (0, 1):
        assert common.e_lib(p, "D", "rise", _d_rise(1, q), S_EV, {"Q": 0.0005e-12}, (), VDD) == pytest.approx(e1,
                                                                                                        rel=1e-12)
        assert common.e_lib(p, "D", "rise", _d_rise(0, q), S_EV, {"Q": 0.0005e-12}, (), VDD) == pytest.approx(e0,
                                                                                                        rel=1e-12)
    # the fall group (CLK high) is added on a fall only
    e_f = common.e_lib(p, "D", "fall", {"CLK": 1, "D": 1, "Q": 0}, S_EV, {}, (), VDD)
    assert e_f == pytest.approx(linear(S_NS, D_FALL_CLK1, 0.5) * 1e-12, rel=1e-12)
    assert common.e_lib(p, "D", "fall", {"CLK": 0, "D": 1, "Q": 0}, S_EV, {}, (), VDD) == 0.0


def test_e_lib_inverted_when_double_counts_one_state_and_drops_another(kit_header, tmp_path):
    good = write_lib(tmp_path, kit_header, _cell(), name="good.lib")
    inverted = [_group([_t1("rise_power", D_RISE_CLK1)], f"!({WHEN_CLK1})"),
                _group([_t1("rise_power", D_RISE_CLK0)], WHEN_CLK0),
                _group([_t1("fall_power", D_FALL_CLK1)], WHEN_CLK1)]
    bad = write_lib(tmp_path, kit_header, _cell(d_groups=inverted), name="inverted.lib")
    e1 = linear(S_NS, D_RISE_CLK1, 0.5) * 1e-12
    e0 = linear(S_NS, D_RISE_CLK0, 0.5) * 1e-12
    for q in (0, 1):
        g0 = common.e_lib(good, "D", "rise", _d_rise(0, q), S_EV, {}, (), VDD)
        b0 = common.e_lib(bad, "D", "rise", _d_rise(0, q), S_EV, {}, (), VDD)
        g1 = common.e_lib(good, "D", "rise", _d_rise(1, q), S_EV, {}, (), VDD)
        b1 = common.e_lib(bad, "D", "rise", _d_rise(1, q), S_EV, {}, (), VDD)
        assert g0 == pytest.approx(e0, rel=1e-12) and b0 == pytest.approx(e0 + e1, rel=1e-12)  # counted twice
        assert g1 == pytest.approx(e1, rel=1e-12) and b1 == 0.0                                 # dropped
        assert abs(b0 - g0) > 1e-16 and abs(b1 - g1) > 1e-16


@pytest.mark.parametrize("state, oedge, table", [({"CLK": 0, "D": 1, "Q": 0}, "rise", Q_RISE),
                                                 ({"CLK": 0, "D": 0, "Q": 1}, "fall", Q_FALL)])
def test_e_lib_output_event_adds_arc_table_and_half_cv2(kit_header, tmp_path, state, oedge, table):
    p = write_lib(tmp_path, kit_header, _cell())
    got = common.e_lib(p, "CLK", "rise", state, S_EV, {"Q": C_EV}, (("Q", oedge),), VDD)
    want = bilinear(S_NS, C_PF, table, 0.5, 0.05) * 1e-12 + 0.5 * C_EV * VDD * VDD
    assert got == pytest.approx(want, rel=1e-12)


def test_e_lib_output_event_also_adds_a_holding_input_group(kit_header, tmp_path):
    clk = [_group([_t1("rise_power", CLK_RISE)], "D&!Q")]
    p = write_lib(tmp_path, kit_header, _cell(clk_groups=clk))
    got = common.e_lib(p, "CLK", "rise", {"CLK": 0, "D": 1, "Q": 0}, S_EV, {"Q": C_EV}, (("Q", "rise"),), VDD)
    want = (linear(S_NS, CLK_RISE, 0.5) + bilinear(S_NS, C_PF, Q_RISE, 0.5, 0.05)) * 1e-12 + 0.5 * C_EV * VDD ** 2
    assert got == pytest.approx(want, rel=1e-12)


def test_e_lib_missing_related_arc_raises(kit_header, tmp_path):
    p = write_lib(tmp_path, kit_header, _cell())
    with pytest.raises(UchargeError, match="Q has no rise_power related to D whose when holds"):
        common.e_lib(p, "D", "rise", {"CLK": 1, "D": 0, "Q": 0}, S_EV, {"Q": C_EV}, (("Q", "rise"),), VDD)


def test_e_lib_missing_edge_table_of_the_arc_raises(kit_header, tmp_path):
    q = [_group([_t2("rise_power", Q_RISE)], related="CLK")]
    p = write_lib(tmp_path, kit_header, _cell(q_groups=q))
    with pytest.raises(UchargeError, match="no fall_power related to CLK"):
        common.e_lib(p, "CLK", "rise", {"CLK": 0, "D": 0, "Q": 1}, S_EV, {"Q": C_EV}, (("Q", "fall"),), VDD)


def test_e_lib_unknown_pin_or_missing_state_value_raises(kit_header, tmp_path):
    p = write_lib(tmp_path, kit_header, _cell())
    with pytest.raises(UchargeError, match="no pin SET_B"):
        common.e_lib(p, "SET_B", "rise", {"CLK": 0, "D": 0, "Q": 0}, S_EV, {}, (), VDD)
    with pytest.raises(UchargeError, match="no value for"):
        common.e_lib(p, "D", "rise", {"D": 0, "Q": 0}, S_EV, {}, (), VDD)


# ------------------------------------------------------------------------------------------------------------
# pulses.dq_energy
# ------------------------------------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def dff():
    return load_cell("dfxtp_1")


@pytest.fixture(scope="module")
def built_power(dff):
    return read_cell_power(BUILT_LIB, dff.name)


def _cut_lines():
    lines = CUT_PULSES.read_text().splitlines()
    head = [ln for ln in lines if ln.startswith("#") or ln.startswith("cell,")]
    rows = [ln for ln in lines if not (ln.startswith("#") or ln.startswith("cell,"))]
    assert len(head) == 8 and len(rows) == 69
    return head, rows


def _write(tmp_path: Path, head, rows, name="pulses.csv") -> Path:
    path = tmp_path / name
    path.write_text("\n".join(head + rows) + "\n")
    return path


DQ = 12  # column of dq_fc


def _edit(row: str, col: int, fn) -> str:
    f = row.split(",")
    f[col] = fn(f[col])
    return ",".join(f)


def test_dq_energy_on_the_built_plain_rows_passes(dff, built_power):
    worst, n = pulses.dq_energy(dff, built_power, CUT_PULSES, VDD)
    assert n == 42                      # 9 rise + 9 fall output points, 8 hidden groups x 3 slews
    assert 0.0 <= worst < 1.0


def test_dq_written_in_pc_while_labelled_fc_fails(dff, built_power, tmp_path):
    """The planted pC fault at unit level: every dQ divided by 1000, the header still in fC."""
    head, rows = _cut_lines()
    bad = _write(tmp_path, head, [_edit(r, DQ, lambda x: f"{float(x) / 1000:.6f}") for r in rows])
    worst, n = pulses.dq_energy(dff, built_power, bad, VDD)
    assert n == 42
    assert worst > 99.0


def test_dq_energy_output_row_with_edge_swapped_raises(dff, built_power, tmp_path):
    """A rise differential row moved to the fall set gives that set two differential rows."""
    head, rows = _cut_lines()
    k = next(i for i, r in enumerate(rows) if ",Q,CLK,rise,,0.122474,0.00900162,differential," in r)
    rows[k] = _edit(rows[k], 3, lambda e: "fall")
    with pytest.raises(UchargeError, match="two differential rows for Q CLK fall at 0.122474 ns 0.00900162 pF"):
        pulses.dq_energy(dff, built_power, _write(tmp_path, head, rows), VDD)


def test_dq_energy_output_charging_row_with_edge_swapped_reports_error(dff, built_power, tmp_path):
    head, rows = _cut_lines()
    k = next(i for i, r in enumerate(rows) if ",Q,CLK,rise,,0.122474,0.00900162,charging," in r)
    rows[k] = _edit(rows[k], 3, lambda e: "fall")
    errs = dict(pulses.dq_errors(dff, built_power, _write(tmp_path, head, rows), VDD))
    assert errs["Q CLK rise at 0.122474 ns 0.00900162 pF"] > 10.0
    assert errs["Q CLK fall at 0.122474 ns 0.00900162 pF"] > 10.0


def test_dq_energy_hidden_row_with_edge_swapped_raises(dff, built_power, tmp_path):
    head, rows = _cut_lines()
    k = next(i for i, r in enumerate(rows) if f",D,,rise,{WHEN_CLK1},0.122474," in r)
    rows[k] = _edit(rows[k], 3, lambda e: "fall")
    with pytest.raises(UchargeError, match=f"two .* rows for D - fall when {WHEN_CLK1} at 0.122474 ns"):
        pulses.dq_energy(dff, built_power, _write(tmp_path, head, rows), VDD)


def test_dq_energy_worst_does_not_depend_on_row_order(dff, built_power, tmp_path):
    """Two sets damaged unequally, rows in either order: the worst is the 3 % one."""
    # +2 % and -3 % on every component
    head, rows = _cut_lines()
    up = ",Q,CLK,rise,,0.01,0.0005,"
    down = ",Q,CLK,fall,,1.5,0.162058,"
    damaged = [_edit(r, DQ, lambda x: repr(float(x) * 1.02)) if up in r
               else _edit(r, DQ, lambda x: repr(float(x) * 0.97)) if down in r else r for r in rows]
    fwd = pulses.dq_energy(dff, built_power, _write(tmp_path, head, damaged, "fwd.csv"), VDD)
    rev = pulses.dq_energy(dff, built_power, _write(tmp_path, head, damaged[::-1], "rev.csv"), VDD)
    assert fwd == rev
    assert fwd[0] == pytest.approx(3.0, abs=0.01)
    errs = pulses.dq_errors(dff, built_power, _write(tmp_path, head, damaged, "fwd.csv"), VDD)
    label, value = common.worst(errs, "dq")
    assert common.worst(errs[::-1], "dq") == (label, value)
    assert label == "Q CLK fall at 1.5 ns 0.162058 pF"
    assert dict(errs)["Q CLK rise at 0.01 ns 0.0005 pF"] == pytest.approx(2.0, abs=0.01)


def test_pulse_reader_takes_each_row_set_of_a_split_edge_by_its_state(dff, built_power, tmp_path):
    """dfxtp_1 CLK rise is a switching edge: the plain Liberty writes its one group as a base without `when`, and the
    pulse rows keep the states' `when`. Made up on top: a delta of 4 fJ for D = Q = 1, and the row set split in two."""
    import copy

    import numpy as np

    power = copy.deepcopy(built_power)
    groups = power["pins"]["CLK"]["groups"]
    (base,) = [g for g in groups if g["related_pin"] is None and g.get("rise_power") is not None]
    assert base["when"] is None
    delta = copy.deepcopy(base)
    delta["when"] = "D&Q"
    delta["rise_power"]["values"] = np.full_like(np.asarray(base["rise_power"]["values"], float),
                                                 4e-15 / power["energy_scale_j"])
    groups.append(delta)

    head, rows = _cut_lines()
    both = ",CLK,,rise,(!D&!Q) | (D&Q),"
    split = [r.replace(both, ",CLK,,rise,!D&!Q,") for r in rows] + [r.replace(both, ",CLK,,rise,D&Q,")
                                                                     for r in rows if both in r]
    errs = dict(pulses.dq_errors(dff, power, _write(tmp_path, head, split), VDD))
    low = {k: v for k, v in errs.items() if k.startswith("CLK - rise when !D&!Q ")}
    high = {k: v for k, v in errs.items() if k.startswith("CLK - rise when D&Q ")}
    assert len(low) == len(high) == 3
    # the base state reads the base alone; the delta state reads base + 4 fJ against the same charge
    assert max(low.values()) < 1.0
    assert all(25.0 < v < 60.0 for v in high.values())

    # a row set keyed by a switching state of the edge names no hidden event
    bad = [r.replace(both, ",CLK,,rise,D&!Q,") for r in rows]
    with pytest.raises(UchargeError, match="no hidden event of CLK rise when D&!Q"):
        pulses.dq_errors(dff, power, _write(tmp_path, head, bad, "bad.csv"), VDD)


GARBLED = {  # case: (damage to (header lines, rows), what the message says)
    "header in pC": (lambda h, r: ([x.replace("dq_fc", "dq_pc") for x in h], r), "columns"),
    "row short of a field": (lambda h, r: (h, [r[0].rsplit(",", 1)[0]] + r[1:]), "has 14 fields"),
    "field not a number": (lambda h, r: (h, [_edit(r[0], DQ, lambda x: "8.5fC")] + r[1:]), "not a finite number"),
    "dq not finite": (lambda h, r: (h, [_edit(r[0], DQ, lambda x: "nan")] + r[1:]), "not a finite number"),
    "no header": (lambda h, r: ([x for x in h if x.startswith("#")], r), "columns"),
    "comments only": (lambda h, r: ([x for x in h if x.startswith("#")], []), "empty pulse table"),
    "no rows of the cell": (lambda h, r: (h, [x.replace("sky130_fd_sc_hd__dfxtp_1", "nokit_dfxtp_1") for x in r]),
                            "no rows of sky130_fd_sc_hd__dfxtp_1"),
    "hidden when that never holds": (lambda h, r: (h, [x.replace(f",{WHEN_CLK1},", ",CLK&!CLK,") for x in r]),
                                     "no hidden event of"),
    "output when of no event": (lambda h, r: (h, [x.replace(",Q,CLK,rise,,", ",Q,CLK,rise,D&Q,") for x in r]),
                                "no single event of CLK makes Q rise when D&Q"),
    "when not an expression": (lambda h, r: (h, [x.replace(",!D&Q,", ",!D&&Q,") for x in r]), "unexpected"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_dq_energy_garbled_table_raises(dff, built_power, tmp_path, case):
    damage, message = GARBLED[case]
    head, rows = damage(*_cut_lines())
    with pytest.raises(UchargeError, match=message):
        pulses.dq_energy(dff, built_power, _write(tmp_path, head, rows), VDD)


# ------------------------------------------------------------------------------------------------------------
# Worst figure picks
# ------------------------------------------------------------------------------------------------------------


def _both_orders(pick, figures):
    """The pick over every order of the figures; all must agree."""
    answers = {pick(list(p)) for p in itertools.permutations(figures)}
    assert len(answers) == 1, answers
    return answers.pop()


def test_worst_unequal_values_in_every_order():
    figs = [("a", 1.0), ("b", 3.0), ("c", 2.0)]
    assert _both_orders(lambda f: common.worst(f, "t"), figs) == ("b", 3.0)


def test_worst_tie_goes_to_the_least_key_in_every_order():
    figs = [("b", 2.0), ("a", 2.0), ("c", 1.0)]
    assert _both_orders(lambda f: common.worst(f, "t"), figs) == ("a", 2.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_worst_non_finite_raises_wherever_it_stands(bad):
    for figs in ([("a", 0.0), ("b", bad)], [("b", bad), ("a", 0.0)]):
        with pytest.raises(UchargeError, match="finite"):
            common.worst(figs, "t")


def test_worst_of_nothing_raises():
    with pytest.raises(UchargeError, match="no figure"):
        common.worst([], "t")


def test_energy_ratio_floor_and_limit():
    fj = 1e-15
    # above 20 fJ the floor is 5 % of the simulated energy, below it 1 fJ
    assert energy.energy_ratio(104.9 * fj, 100 * fj) == pytest.approx(0.98)
    assert energy.energy_ratio(105.1 * fj, 100 * fj) == pytest.approx(1.02)    # just past 1
    assert energy.energy_ratio(94.9 * fj, 100 * fj) == pytest.approx(1.02)
    assert energy.energy_ratio(10.99 * fj, 10 * fj) == pytest.approx(0.99)
    assert energy.energy_ratio(11.01 * fj, 10 * fj) == pytest.approx(1.01)     # just past 1 on the 1 fJ floor
    assert energy.energy_ratio(20.0 * fj + 1.01 * fj, 20.0 * fj) == pytest.approx(1.01)
    assert energy.energy_ratio(-10 * fj, -10.5 * fj) == pytest.approx(0.5)     # a negative energy (charge back)


def test_energy_gate_worst_ratio_in_every_order_and_tie():
    fj = 1e-15
    pts = [("CLK_rise_D1Q0 u0", energy.energy_ratio(10.5 * fj, 10 * fj)),      # 0.5
           ("CLK_rise_D1Q0 u1", energy.energy_ratio(105.2 * fj, 100 * fj)),    # 1.04
           ("CLK_rise_D0Q1 u0", energy.energy_ratio(96 * fj, 100 * fj))]       # 0.8
    assert _both_orders(lambda f: common.worst(f, "t"), pts) == ("CLK_rise_D1Q0 u1", pytest.approx(1.04))
    tie = [("CLK_rise_D1Q0 u3", energy.energy_ratio(10.5 * fj, 10 * fj)),
           ("CLK_rise_D0Q1 u3", energy.energy_ratio(10.5 * fj, 10 * fj))]
    assert tie[0][1] == tie[1][1]
    assert _both_orders(lambda f: common.worst(f, "t"), tie)[0] == "CLK_rise_D0Q1 u3"


def test_hidden_worst_per_state_and_overall_in_every_order():
    fj = 1e-15
    errs = [("D_rise_CLK1Q0", "D_rise_CLK1Q0_0", 0.3 * fj), ("D_rise_CLK1Q0", "D_rise_CLK1Q0_1", 1.7 * fj),
            ("D_rise_CLK0Q0", "D_rise_CLK0Q0_0", 2.5 * fj), ("D_rise_CLK0Q0", "D_rise_CLK0Q0_1", 0.1 * fj)]

    def pick(f):
        per, w = hidden.hidden_worst(f)
        return tuple(sorted(per.items())), w

    per, w = _both_orders(pick, errs)
    assert dict(per) == {"D_rise_CLK1Q0": 1.7 * fj, "D_rise_CLK0Q0": 2.5 * fj}
    assert w == ("D_rise_CLK0Q0_0", 2.5 * fj)
    tie = [("D_fall_CLK1Q1", "D_fall_CLK1Q1_2", 1.5 * fj), ("D_fall_CLK0Q1", "D_fall_CLK0Q1_4", 1.5 * fj)]
    assert _both_orders(pick, tie)[1] == ("D_fall_CLK0Q1_4", 1.5 * fj)


def test_hidden_worst_non_finite_error_raises():
    with pytest.raises(UchargeError, match="finite"):
        hidden.hidden_worst([("D_rise_CLK1Q0", "a", float("nan")), ("D_rise_CLK1Q0", "b", 1e-15)])


LOADS_F = [0.5e-15, 1.31e-15, 3.43e-15, 9.0e-15, 23.6e-15, 61.8e-15, 162.1e-15]


def _charges(slope, q0=40e-15):
    return [q0 + slope * c for c in LOADS_F]


def test_slope_error_just_inside_and_past_two_percent():
    assert pulses.slope_error_pct(LOADS_F, _charges(VDD * 1.0199), VDD) == pytest.approx(1.99, abs=1e-6)
    assert pulses.slope_error_pct(LOADS_F, _charges(VDD * 1.0201), VDD) == pytest.approx(2.01, abs=1e-6)
    assert pulses.slope_error_pct(LOADS_F, _charges(VDD * 0.9799), VDD) == pytest.approx(2.01, abs=1e-6)


def test_charge_slope_worst_arc_in_every_order_and_tie():
    arcs = [("CLK->Q rise CLK_rise_D1Q0", LOADS_F, _charges(VDD * 1.01)),
            ("CLK->Q rise CLK_rise_D1Q0 second", LOADS_F, _charges(VDD * 0.97)),
            ("CLK->Q rise CLK_rise_D1Q0 third", LOADS_F, _charges(VDD * 1.005))]
    label, err = _both_orders(lambda a: pulses.worst_slope_error(a, VDD), arcs)
    assert label == "CLK->Q rise CLK_rise_D1Q0 second" and err == pytest.approx(3.0, abs=1e-6)
    same = _charges(VDD * 1.02)
    tie = [("CLK->Q rise b", LOADS_F, same), ("CLK->Q rise a", LOADS_F, list(same))]
    assert _both_orders(lambda a: pulses.worst_slope_error(a, VDD), tie)[0] == "CLK->Q rise a"


def test_charge_slope_without_arcs_or_with_a_garbled_charge_raises():
    with pytest.raises(UchargeError, match="no output-rise arc"):
        pulses.worst_slope_error([], VDD)
    bad = _charges(VDD)
    bad[3] = float("nan")
    with pytest.raises(UchargeError):
        pulses.worst_slope_error([("a", LOADS_F, _charges(VDD)), ("b", LOADS_F, bad)], VDD)
    with pytest.raises(UchargeError):
        pulses.worst_slope_error([("a", LOADS_F[:2], _charges(VDD)[:2])], VDD)


# ------------------------------------------------------------------------------------------------------------
# states_of, emit
# ------------------------------------------------------------------------------------------------------------


def test_states_of_an_or_of_two_product_terms():
    assert common.states_of("(CLK&!Q) | (!CLK&Q)", ["CLK", "Q"]) == [{"CLK": 0, "Q": 1}, {"CLK": 1, "Q": 0}]
    got = common.states_of("(CLK&!Q) | (!CLK&Q)", ["CLK", "D", "Q"])
    assert got == [{"CLK": 0, "D": 0, "Q": 1}, {"CLK": 0, "D": 1, "Q": 1},
                   {"CLK": 1, "D": 0, "Q": 0}, {"CLK": 1, "D": 1, "Q": 0}]
    # overlapping terms give each state once
    assert common.states_of("(CLK&Q) | (CLK)", ["CLK", "Q"]) == [{"CLK": 1, "Q": 0}, {"CLK": 1, "Q": 1}]
    assert common.states_of("CLK&!CLK", ["CLK", "Q"]) == []


def test_states_of_unknown_variable_or_garbled_when_raises():
    with pytest.raises(UchargeError, match="no value for D"):
        common.states_of("(CLK&D) | Q", ["CLK", "Q"])
    with pytest.raises(UchargeError):
        common.states_of("(CLK&!Q", ["CLK", "Q"])
    with pytest.raises(UchargeError):
        common.states_of("CLK&&Q", ["CLK", "Q"])


def test_holds_without_when_is_true():
    assert common.holds(None, {}) is True
    assert common.holds("D&!Q", {"D": 1, "Q": 0}) is True
    assert common.holds("D&!Q", {"D": 1, "Q": 1}) is False


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_emit_refuses_non_finite(bad, capsys):
    with pytest.raises(UchargeError, match="worst_ratio is not finite"):
        common.emit("worst_ratio", bad)
    assert capsys.readouterr().out == ""


def test_emit_prints_figure_line(capsys):
    common.emit("dq_energy_error_pct", 0.00687398)
    common.emit("points", 8)
    assert capsys.readouterr().out == "dq_energy_error_pct = 0.00687398\npoints = 8\n"
