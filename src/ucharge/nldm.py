"""NLDM table lookup as OpenSTA does it.

Read in OpenSTA's ``liberty/TableModel.cc`` (The-OpenROAD-Project/OpenSTA): ``TableAxis::findAxisIndex``,
``Table1::findValue`` and ``Table2::findValue``.

- ``findAxisIndex(x)`` returns 0 when the axis has one point or ``x <= index[0]``; ``size - 2`` when
  ``x >= index[-1]``; otherwise, by bisection, the largest ``i`` with ``index[i] <= x``. So a point outside the
  table uses the outermost interval on that side, and a point on an inner grid value uses the interval that
  starts there.
- ``Table1::findValue``: ``dx = (x - x_l) / (x_u - x_l)``, value ``(1 - dx) y_l + dx y_u`` with no clipping,
  so outside the table the value is the linear extrapolation of the outermost interval.
- ``Table2::findValue``: with both axes longer than one point,
  ``(1-dx1)(1-dx2) y00 + dx1 (1-dx2) y10 + dx1 dx2 y11 + (1-dx1) dx2 y01``, each ``dx`` found as above (rows of
  ``values`` follow index_1). A one-point axis is constant on that axis: the table is interpolated along the
  other axis only, and a 1x1 table is its value.
- Older OpenSTA sources compute in single precision (``float``); the newer unified ``Table::findValue`` computes
  the fractions in ``double``. These functions compute in double precision; the tests compare with OpenSTA 3.1.0
  (``sta`` on this machine) within 1e-4 ns.
- ``TableModel::findValue`` multiplies the table value by the library's PVT scale factor (``k_*`` attributes);
  ucharge's headers carry none, so the factor is 1 and is not applied here.

One-point axis: an older stored ``Table1::findValue`` returns ``value(axis_value1)`` (the lookup point cast to an
index), the newer ``Table::findValue`` returns ``value(0)``. This module returns the single value for every point,
as OpenSTA 3.1.0 did in a run here (a one-point cell_rise table gave the same delay at transitions 0.1 to 2.4 ns).
"""

from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from . import UchargeError


def _axis(index: Sequence[float], name: str) -> np.ndarray:
    try:
        axis = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as exc:
        raise UchargeError(f"nldm: {name} is not a list of numbers: {index!r}") from exc
    if axis.ndim != 1 or axis.size == 0:
        raise UchargeError(f"nldm: {name} must be a non-empty 1-D list, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise UchargeError(f"nldm: {name} holds non-finite values: {axis.tolist()}")
    if axis.size > 1 and not np.all(np.diff(axis) > 0):
        raise UchargeError(f"nldm: {name} must increase strictly: {axis.tolist()}")
    return axis


def _point(x: float, name: str) -> float:
    try:
        value = float(x)
    except (TypeError, ValueError) as exc:
        raise UchargeError(f"nldm: lookup point {name} is not a number: {x!r}") from exc
    if not math.isfinite(value):
        raise UchargeError(f"nldm: lookup point {name} is not finite: {x!r}")
    return value


def find_axis_index(axis: np.ndarray, x: float) -> int:
    """Lower index of the interval used for ``x``, as OpenSTA's ``TableAxis::findAxisIndex``."""
    size = axis.size
    if size <= 1 or x <= axis[0]:
        return 0
    if x >= axis[-1]:
        return size - 2
    lower, upper = -1, size
    while upper - lower > 1:
        mid = (upper + lower) >> 1
        if x >= axis[mid]:
            lower = mid
        else:
            upper = mid
    return lower


def _fraction(axis: np.ndarray, i: int, x: float) -> float:
    return (x - axis[i]) / (axis[i + 1] - axis[i])


def lookup1(index: Sequence[float], values: Sequence[float], x: float) -> float:
    """Value of a 1-D table at ``x``: linear inside, linear extrapolation of the outermost interval outside."""
    axis = _axis(index, "index_1")
    vals = _axis_values(values, (axis.size,))
    x = _point(x, "x")
    if axis.size == 1:
        return float(vals[0])
    i = find_axis_index(axis, x)
    dx = _fraction(axis, i, x)
    return float((1.0 - dx) * vals[i] + dx * vals[i + 1])


def lookup2(index_1: Sequence[float], index_2: Sequence[float], values, x: float, y: float) -> float:
    """Value of a 2-D table (rows of ``values`` follow ``index_1``) at (``x`` on index_1, ``y`` on index_2):
    bilinear inside, linear extrapolation from the outermost interval outside, constant along a one-point axis."""
    axis1 = _axis(index_1, "index_1")
    axis2 = _axis(index_2, "index_2")
    vals = _axis_values(values, (axis1.size, axis2.size))
    x = _point(x, "x")
    y = _point(y, "y")
    n1, n2 = axis1.size, axis2.size
    if n1 == 1 and n2 == 1:
        return float(vals[0, 0])
    if n1 == 1:
        j = find_axis_index(axis2, y)
        dy = _fraction(axis2, j, y)
        return float((1.0 - dy) * vals[0, j] + dy * vals[0, j + 1])
    if n2 == 1:
        i = find_axis_index(axis1, x)
        dx = _fraction(axis1, i, x)
        return float((1.0 - dx) * vals[i, 0] + dx * vals[i + 1, 0])
    i = find_axis_index(axis1, x)
    j = find_axis_index(axis2, y)
    dx = _fraction(axis1, i, x)
    dy = _fraction(axis2, j, y)
    return float((1.0 - dx) * (1.0 - dy) * vals[i, j]
                 + dx * (1.0 - dy) * vals[i + 1, j]
                 + dx * dy * vals[i + 1, j + 1]
                 + (1.0 - dx) * dy * vals[i, j + 1])


def _axis_values(values, shape: tuple[int, ...]) -> np.ndarray:
    try:
        vals = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise UchargeError(f"nldm: values are not numbers: {values!r}") from exc
    if len(shape) == 2 and vals.ndim == 1 and 1 in shape and vals.size == shape[0] * shape[1]:
        vals = vals.reshape(shape)
    if vals.shape != shape:
        raise UchargeError(f"nldm: values have shape {vals.shape}; expected {shape} from the index lengths")
    if not np.all(np.isfinite(vals)):
        raise UchargeError(f"nldm: values hold non-finite entries: {vals.tolist()}")
    return vals
