# ------------------------------------------------------------------------------------------------------------
# test_raw.py  Raw reader on ngspice 45 runs and garbled copies
# ------------------------------------------------------------------------------------------------------------

import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ucharge import UchargeError
from ucharge.raw import Raw, RawError, check_raw, read_raw

# decks that ngspice 45 runs in tmp_path
CASES = Path(__file__).parent / "cases" / "raw"


def run_deck(name: str, folder: Path) -> subprocess.CompletedProcess:
    """Run tests/cases/raw/NAME with `ngspice -b` in FOLDER (one thread) and return the finished process."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(CASES / name, folder / name)
    return subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def rc_dir(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("rc")
    proc = run_deck("rc_step.sp", folder)
    assert proc.returncode == 0, proc.stderr
    return folder


def copy_with(rc_dir: Path, tmp_path: Path, name: str, edit) -> Path:
    """Copy a raw file of the RC run into tmp_path with its bytes passed through EDIT."""
    out = tmp_path / name
    out.write_bytes(edit((rc_dir / name).read_bytes()))
    return out


def rc_closed_form(t):
    """v(out) of R = 1k, C = 1p driven by a 0 -> 1 V ramp from t0 = 1 ns lasting tr = 1 ps, for t after the ramp."""
    tau, t0, tr = 1e-9, 1e-9, 1e-12
    v_end = 1.0 - (tau / tr) * (1.0 - np.exp(-tr / tau))
    return 1.0 - (1.0 - v_end) * np.exp(-(t - t0 - tr) / tau)


# ------------------------------------------------------------------------------------------------------------
# Real run
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_binary_and_ascii_read_equal_and_match_closed_form(rc_dir):
    b = read_raw(rc_dir / "rc_bin.raw")
    a = read_raw(rc_dir / "rc_asc.raw")
    assert b.names == a.names == ["time", "v(out)", "v(in)", "i(v1)"]
    assert b.title == a.title == "rc step"
    assert b.plotname == a.plotname == "Transient Analysis"
    for n in b.names:
        assert b.data[n].dtype == np.float64
        # ascii holds 16 significant digits, binary the full float64
        np.testing.assert_allclose(a[n], b[n], rtol=1e-14, atol=0)
    t = b.time
    assert t[0] == 0.0 and t[-1] == pytest.approx(6e-9, rel=1e-12)
    for when in (1.5e-9, 2.5e-9, 4e-9):
        k = int(np.argmin(np.abs(t - when)))
        v = rc_closed_form(t[k])
        assert b["v(out)"][k] == pytest.approx(v, rel=1e-3)
        assert b["V(IN)"][k] == pytest.approx(1.0, rel=1e-12)
        # The branch current of V1 flows into its + terminal, so it is minus the current through R1.
        assert b["i(v1)"][k] == pytest.approx(-(1.0 - v) / 1e3, rel=1e-3)


# ------------------------------------------------------------------------------------------------------------
# Aborted analyses
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_aborted_second_analysis_fails_check(tmp_path):
    # The second transient of one .control block aborts. ngspice 45 printed the two lines below on stderr,
    # 'No. of Data Rows : 347' and 'binary raw file "second.raw"' on stdout, and exited 0. The deck ends with `quit`,
    # because without it ngspice 45 exits 1 when the last analysis of the block aborted.
    #   doAnalyses: TRAN:  Timestep too small; time = 3e-09, timestep = 1.25e-23: trouble with node "a"
    #   tran simulation(s) aborted
    proc = run_deck("abort_second.sp", tmp_path)
    assert proc.returncode == 0
    assert "Timestep too small" in proc.stderr
    assert "tran simulation(s) aborted" in proc.stderr
    first = read_raw(tmp_path / "first.raw")
    second = read_raw(tmp_path / "second.raw")
    check_raw(first, 6e-9, ["v(out)", "v(in)"], 10e-12)
    with pytest.raises(RawError, match=r"second\.raw: expected the last time point at stop=6e-09.*found 2\.99"):
        check_raw(second, 6e-9, ["v(out)", "v(in)", "v(a)"], 10e-12)


@pytest.mark.ngspice
def test_analysis_aborted_at_operating_point_leaves_no_raw_file(tmp_path):
    proc = run_deck("abort_op.sp", tmp_path)
    # ngspice 45 printed 'Error: Transient op failed, timestep too small' and "Error during 'write': no writable
    # vector found." and exited 0. The failed point is a missing file.
    assert proc.returncode == 0
    assert "Transient op failed" in proc.stderr
    check_raw(read_raw(tmp_path / "first.raw"), 6e-9, ["v(out)"], 10e-12)
    with pytest.raises(RawError, match=r"second\.raw: cannot read raw file"):
        read_raw(tmp_path / "second.raw")


# ------------------------------------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match=r"nothere\.raw: cannot read"):
        read_raw(tmp_path / "nothere.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match=r"empty\.raw: empty file"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.ngspice
@pytest.mark.parametrize("name,marker", [("rc_bin.raw", b"Binary:"), ("rc_asc.raw", b"Values:")])
def test_header_cut_before_data_line(rc_dir, tmp_path, name, marker):
    p = copy_with(rc_dir, tmp_path, name, lambda b: b[: b.index(marker)])
    with pytest.raises(RawError, match=r"header ends without a 'Binary:' or 'Values:' line"):
        read_raw(p)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
def test_points_line_garbled(rc_dir, tmp_path, name):
    p = copy_with(rc_dir, tmp_path, name, lambda b: b.replace(b"No. Points: 1217", b"No. Points: 12x7"))
    with pytest.raises(RawError, match=r"expected an integer after 'No. Points:', found '12x7'"):
        read_raw(p)


@pytest.mark.ngspice
def test_variables_line_missing(rc_dir, tmp_path):
    p = copy_with(rc_dir, tmp_path, "rc_bin.raw", lambda b: b.replace(b"No. Variables: 4\n", b""))
    with pytest.raises(RawError, match=r"no 'No. Variables:' line"):
        read_raw(p)


@pytest.mark.ngspice
def test_point_count_zero(rc_dir, tmp_path):
    p = copy_with(rc_dir, tmp_path, "rc_bin.raw", lambda b: b.replace(b"No. Points: 1217", b"No. Points: 0"))
    with pytest.raises(RawError, match=r"expected a positive count after 'No. Points:', found 0"):
        read_raw(p)


@pytest.mark.ngspice
def test_binary_data_short_by_8_bytes(rc_dir, tmp_path):
    p = copy_with(rc_dir, tmp_path, "rc_bin.raw", lambda b: b[:-8])
    with pytest.raises(RawError, match=r"header states 1217 points .* holds 38936 bytes"):
        read_raw(p)


@pytest.mark.ngspice
def test_binary_data_long_by_8_bytes(rc_dir, tmp_path):
    p = copy_with(rc_dir, tmp_path, "rc_bin.raw", lambda b: b + b[-8:])
    with pytest.raises(RawError, match=r"holds 8 more"):
        read_raw(p)


@pytest.mark.ngspice
def test_binary_nan_in_data(rc_dir, tmp_path):
    def put_nan(b):
        start = b.index(b"Binary:\n") + 8
        k = start + (10 * 4 + 1) * 8  # point 10, v(out)
        return b[:k] + struct.pack("<d", float("nan")) + b[k + 8:]

    p = copy_with(rc_dir, tmp_path, "rc_bin.raw", put_nan)
    with pytest.raises(RawError, match=r"non-finite value nan in 'v\(out\)' at point 10"):
        read_raw(p)


@pytest.mark.ngspice
def test_ascii_inf_in_data(rc_dir, tmp_path):
    def put_inf(b):
        lines = b.split(b"\n")
        k = next(i for i, line in enumerate(lines) if line.startswith(b" 10\t"))
        lines[k + 2] = b"\tinf"  # point 10, v(in), after the lines of time and v(out)
        return b"\n".join(lines)

    p = copy_with(rc_dir, tmp_path, "rc_asc.raw", put_inf)
    with pytest.raises(RawError, match=r"non-finite value inf in 'v\(in\)' at point 10"):
        read_raw(p)


@pytest.mark.ngspice
def test_ascii_last_point_missing(rc_dir, tmp_path):
    p = copy_with(rc_dir, tmp_path, "rc_asc.raw", lambda b: b[: b.rindex(b" 1216\t")])
    with pytest.raises(RawError, match=r"header states 1217 points of 4 values, the data holds 1216"):
        read_raw(p)


@pytest.mark.ngspice
def test_ascii_cut_inside_last_number(rc_dir, tmp_path):
    p = copy_with(rc_dir, tmp_path, "rc_asc.raw", lambda b: b.rstrip(b"\n")[:-3])
    with pytest.raises(RawError, match=r"data ends inside a line"):
        read_raw(p)


@pytest.mark.ngspice
def test_ascii_point_index_out_of_order(rc_dir, tmp_path):
    p = copy_with(rc_dir, tmp_path, "rc_asc.raw", lambda b: b.replace(b"\n 7\t", b"\n 8\t", 1))
    with pytest.raises(RawError, match=r"expected point index 7, found '8'"):
        read_raw(p)


@pytest.mark.ngspice
def test_ascii_value_garbled(rc_dir, tmp_path):
    def garble(b):
        k = b.index(b"\n 5\t") + 4
        return b[:k] + b"1.0x0" + b[k + 5:]

    p = copy_with(rc_dir, tmp_path, "rc_asc.raw", garble)
    with pytest.raises(RawError, match=r"expected a real number at point 5, variable 0"):
        read_raw(p)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["two_bin.raw", "two_asc.raw"])
def test_second_plot_in_file_raises(tmp_path, name):
    proc = run_deck("two_plots.sp", tmp_path)
    assert proc.returncode == 0, proc.stderr
    with pytest.raises(RawError, match=r"a second plot follows the first"):
        read_raw(tmp_path / name)


@pytest.mark.ngspice
def test_complex_plot_raises(tmp_path):
    proc = run_deck("two_plots.sp", tmp_path)
    assert proc.returncode == 0, proc.stderr
    with pytest.raises(RawError, match=r"ac\.raw: plot 'AC Analysis' holds complex data"):
        read_raw(tmp_path / "ac.raw")


# ------------------------------------------------------------------------------------------------------------
# Raw lookup
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_lookup_is_case_insensitive_and_missing_vector_names_file(rc_dir):
    r = read_raw(rc_dir / "rc_bin.raw")
    assert r["V(OUT)"] is r.data["v(out)"]
    with pytest.raises(RawError, match=r"rc_bin\.raw: no vector 'v\(q\)'"):
        r["v(q)"]
    assert issubclass(RawError, UchargeError)


def test_time_missing_raises():
    r = Raw(path="op.raw", title="t", plotname="Operating Point", names=["v(a)"], data={"v(a)": np.array([1.0])})
    with pytest.raises(RawError, match=r"op\.raw: no vector 'time'"):
        r.time


# ------------------------------------------------------------------------------------------------------------
# check_raw limits
# ------------------------------------------------------------------------------------------------------------

# on the real RC run (stop 6 ns, 1217 rows)
@pytest.mark.ngspice
def test_check_stop_limits(rc_dir):
    r = read_raw(rc_dir / "rc_bin.raw")
    last = float(r.time[-1])
    check_raw(r, last, ["v(out)"], 5e-12)
    check_raw(r, last * (1 + 0.5e-9), ["v(out)"], 5e-12)
    check_raw(r, last * (1 - 0.5e-9), ["v(out)"], 5e-12)
    for stop in (last * (1 + 1e-6), last * (1 + 2e-9), last * (1 - 2e-9), last * (1 - 1e-6)):
        with pytest.raises(RawError, match=r"expected the last time point at stop="):
            check_raw(r, stop, ["v(out)"], 5e-12)


@pytest.mark.ngspice
def test_check_missing_vector(rc_dir):
    r = read_raw(rc_dir / "rc_bin.raw")
    check_raw(r, 6e-9, ["v(out)", "V(IN)", "i(v1)"], 5e-12)
    with pytest.raises(RawError, match=r"expected vectors v\(q\), i\(vpwr\), not found"):
        check_raw(r, 6e-9, ["v(out)", "v(q)", "i(vpwr)"], 5e-12)


@pytest.mark.ngspice
def test_check_row_count(rc_dir):
    r = read_raw(rc_dir / "rc_bin.raw")
    n = r.time.size
    assert n == 1217
    check_raw(r, 6e-9, [], 6e-9 / n)
    with pytest.raises(RawError, match=r"expected at least 1218 rows .* found 1217"):
        check_raw(r, 6e-9, [], 6e-9 / (n + 1))
    with pytest.raises(RawError, match=r"expected at least 1218 rows"):
        check_raw(r, 6e-9, [], 6e-9 / (n + 0.5))


def synthetic(t):
    t = np.asarray(t, dtype=np.float64)
    return Raw(path="syn.raw", title="s", plotname="Transient Analysis", names=["time", "v(q)"],
               data={"time": t, "v(q)": np.zeros_like(t)})


def test_check_time_order():
    check_raw(synthetic([0.0, 1e-9, 2e-9, 3e-9]), 3e-9, ["v(q)"], 1e-9)
    # Equal neighbours fail as well, because ngspice 45 wrote no repeated time in the runs made for this module.
    for t in ([0.0, 1e-9, 1e-9, 3e-9], [0.0, 2e-9, 1e-9, 3e-9], [0.0, 1e-9, 3e-9, 3e-9]):
        with pytest.raises(RawError, match=r"syn\.raw: expected strictly increasing time"):
            check_raw(synthetic(t), 3e-9, ["v(q)"], 1e-9)


@pytest.mark.parametrize("stop,max_step", [(0.0, 1e-12), (-1e-9, 1e-12), (float("nan"), 1e-12),
                                           (1e-9, 0.0), (1e-9, float("inf")), (1e-9, -1e-12)])
def test_check_bad_arguments(stop, max_step):
    with pytest.raises(RawError, match=r"syn\.raw: check_raw expects a positive finite"):
        check_raw(synthetic([0.0, 1e-9]), stop, [], max_step)
