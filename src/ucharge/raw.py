# ------------------------------------------------------------------------------------------------------------
# raw.py  Reader and checker of ngspice raw files
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ucharge import UchargeError

# Relative tolerance on the last time point against the analysis stop time. ngspice 45 ends a transient on the stop
# time itself or one float64 step short of it (seen with `option method=gear`: 9.999999999999999e-09 for 10n).
STOP_RTOL = 1e-9


class RawError(UchargeError):
    """A raw file that cannot be read or does not hold the analysis asked for."""


# ------------------------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------------------------


@dataclass
class Raw:
    path: str
    title: str
    plotname: str
    names: list[str]
    data: dict[str, np.ndarray]

    @property
    def time(self) -> np.ndarray:
        return self["time"]

    def __getitem__(self, name) -> np.ndarray:
        key = str(name).lower()
        for n in self.names:
            if n.lower() == key:
                return self.data[n]
        raise RawError(f"{self.path}: no vector '{name}' in plot '{self.plotname}'; it holds {', '.join(self.names)}")


def _header(buf: bytes, path: str) -> tuple[dict[str, str], list[str], str, int]:
    """Header fields, variable lines, format ('binary' or 'ascii') and offset of the data."""
    fields: dict[str, str] = {}
    var_lines: list[str] = []
    pos = 0
    in_vars = False
    while True:
        nl = buf.find(b"\n", pos)
        if nl < 0:
            raise RawError(f"{path}: header ends without a 'Binary:' or 'Values:' line")
        line = buf[pos:nl].decode("utf-8", errors="replace").rstrip("\r")
        pos = nl + 1
        if line in ("Binary:", "Values:"):
            return fields, var_lines, ("binary" if line == "Binary:" else "ascii"), pos
        if in_vars and line[:1] in ("\t", " "):
            var_lines.append(line)
            continue
        key, sep, value = line.partition(":")
        if not sep or not key or key[0] in "\t " or not all(c.isalpha() or c in ". " for c in key):
            raise RawError(f"{path}: expected a 'Key: value' header line before 'Binary:'/'Values:', found {line[:60]!r}")
        in_vars = key == "Variables"
        if key in fields:
            raise RawError(f"{path}: header line '{key}:' appears twice (a second plot inside the header?)")
        fields[key] = value.strip()


def _count(fields: dict[str, str], key: str, path: str) -> int:
    if key not in fields:
        raise RawError(f"{path}: header has no '{key}:' line")
    text = fields[key]
    try:
        n = int(text)
    except ValueError:
        raise RawError(f"{path}: expected an integer after '{key}:', found {text!r}") from None
    if n <= 0:
        raise RawError(f"{path}: expected a positive count after '{key}:', found {n}")
    return n


def read_raw(path) -> Raw:
    """Read the one real plot of an ngspice binary or ascii raw file."""
    path = str(path)
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise RawError(f"{path}: cannot read raw file ({e.strerror})") from None
    if not buf:
        raise RawError(f"{path}: empty file, expected an ngspice raw header starting with 'Title:'")

    # header
    fields, var_lines, fmt, start = _header(buf, path)
    for key in ("Title", "Plotname", "Flags"):
        if key not in fields:
            raise RawError(f"{path}: header has no '{key}:' line")
    flags = fields["Flags"].split()
    if "complex" in flags:
        raise RawError(f"{path}: plot '{fields['Plotname']}' holds complex data; expected a real plot")
    if "real" not in flags:
        raise RawError(f"{path}: expected 'Flags: real', found 'Flags: {fields['Flags']}'")
    nvars = _count(fields, "No. Variables", path)
    npoints = _count(fields, "No. Points", path)
    if "Variables" not in fields:
        raise RawError(f"{path}: header has no 'Variables:' line")
    if len(var_lines) != nvars:
        raise RawError(f"{path}: header states {nvars} variables, its 'Variables:' list has {len(var_lines)}")

    # variable lines
    names: list[str] = []
    for i, line in enumerate(var_lines):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(i):
            raise RawError(f"{path}: expected variable line '<{i}> <name> <type>', found {line.strip()!r}")
        if parts[1].lower() in (n.lower() for n in names):
            raise RawError(f"{path}: variable '{parts[1]}' is listed twice")
        names.append(parts[1])

    # Data of one plot only: reading the first of two would hide a `write` that grouped vectors of two analyses.
    if fmt == "binary":
        values = _binary(buf[start:], nvars, npoints, path)
    else:
        values = _ascii(buf[start:], nvars, npoints, path)

    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, col = bad[0]
        raise RawError(f"{path}: non-finite value {values[row, col]} in '{names[col]}' at point {row}; "
                       f"expected finite numbers ({len(bad)} such values)")
    data = {n: np.ascontiguousarray(values[:, k], dtype=np.float64) for k, n in enumerate(names)}
    return Raw(path=path, title=fields["Title"], plotname=fields["Plotname"], names=names, data=data)


def _binary(body: bytes, nvars: int, npoints: int, path: str) -> np.ndarray:
    size = nvars * npoints * 8
    if len(body) < size:
        raise RawError(f"{path}: header states {npoints} points of {nvars} float64 values ({size} bytes), "
                       f"the file holds {len(body)} bytes of data")
    if len(body) > size:
        extra = body[size:]
        if extra.startswith(b"Title:"):
            raise RawError(f"{path}: a second plot follows the first; expected one plot per file")
        raise RawError(f"{path}: header states {size} bytes of data, the file holds {len(body) - size} more")
    return np.frombuffer(body, dtype="<f8").reshape(npoints, nvars).astype(np.float64)


def _ascii(body: bytes, nvars: int, npoints: int, path: str) -> np.ndarray:
    text = body.decode("ascii", errors="replace")
    tokens = text.split()
    per = nvars + 1  # point index, then one value per variable
    need = npoints * per
    if len(tokens) < need:
        raise RawError(f"{path}: header states {npoints} points of {nvars} values, "
                       f"the data holds {len(tokens) // per} complete points")
    if len(tokens) > need:
        if tokens[need] == "Title:":
            raise RawError(f"{path}: a second plot follows the first; expected one plot per file")
        raise RawError(f"{path}: header states {npoints} points, more data follows them: {tokens[need][:40]!r}")
    if not text.endswith("\n"):
        raise RawError(f"{path}: data ends inside a line; expected the last value to end with a newline")
    rows = np.empty((npoints, nvars), dtype=np.float64)
    for p in range(npoints):
        idx = tokens[p * per]
        if idx != str(p):
            raise RawError(f"{path}: expected point index {p}, found {idx!r}")
        for k in range(nvars):
            tok = tokens[p * per + 1 + k]
            try:
                rows[p, k] = float(tok)
            except ValueError:
                raise RawError(f"{path}: expected a real number at point {p}, variable {k}, found {tok!r}") from None
    return rows


# ------------------------------------------------------------------------------------------------------------
# Check against the analysis
# ------------------------------------------------------------------------------------------------------------


def _need_rows(stop: float, max_step: float) -> int:
    """Least rows >= stop / max_step; a ratio within 1e-9 of a whole number counts as that number."""
    ratio = stop / max_step
    near = round(ratio)
    if abs(ratio - near) <= 1e-9 * ratio:
        return int(near)
    return math.ceil(ratio)


def check_raw(raw: Raw, stop: float, vectors: list[str], max_step: float) -> None:
    """Check a transient raw file against the analysis that wrote it."""
    p = raw.path
    for label, v in (("stop", stop), ("max_step", max_step)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise RawError(f"{p}: check_raw expects a positive finite {label}, found {v!r}")

    # A repeated time point is refused: ngspice 45 wrote none in the runs made for this module, steps of zero width
    # and aborted transients included.
    t = raw.time
    if t.size >= 2:
        dt = np.diff(t)
        bad = np.flatnonzero(dt <= 0)
        if bad.size:
            i = int(bad[0])
            raise RawError(f"{p}: expected strictly increasing time, found time[{i}]={t[i]!r} "
                           f"then time[{i + 1}]={t[i + 1]!r} ({bad.size} such steps)")

    # An analysis that aborts inside .control still writes the points it reached.
    last = float(t[-1])
    if abs(last - stop) > STOP_RTOL * stop:
        raise RawError(f"{p}: expected the last time point at stop={stop!r} (relative tolerance {STOP_RTOL}), "
                       f"found {last!r}; the analysis ended early or is not the one asked for")

    # vectors and row count
    have = {n.lower() for n in raw.names}
    missing = [v for v in vectors if v.lower() not in have]
    if missing:
        raise RawError(f"{p}: expected vectors {', '.join(missing)}, not found; it holds {', '.join(raw.names)}")
    need = _need_rows(stop, max_step)
    if t.size < need:
        raise RawError(f"{p}: expected at least {need} rows (stop {stop!r} / max step {max_step!r}), found {t.size}")
