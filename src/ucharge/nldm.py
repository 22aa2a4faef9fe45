# ------------------------------------------------------------------------------------------------------------
# nldm.py  NLDM table lookup as OpenSTA does it
# ------------------------------------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------------------------------------

# No PVT scale factor is applied, because ucharge's Liberty headers carry no k_* attributes.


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
    # A one-point axis gives its single value, as OpenSTA 3.1.0 did in a run here. Older OpenSTA sources differ.
    if axis.size == 1:
        return float(vals[0])
    i = find_axis_index(axis, x)
    dx = _fraction(axis, i, x)
    return float((1.0 - dx) * vals[i] + dx * vals[i + 1])


def lookup2(index_1: Sequence[float], index_2: Sequence[float], values, x: float, y: float) -> float:
    """Value of a 2-D table (rows of ``values`` follow ``index_1``) at (``x`` on index_1, ``y`` on index_2)."""
    axis1 = _axis(index_1, "index_1")
    axis2 = _axis(index_2, "index_2")
    vals = _axis_values(values, (axis1.size, axis2.size))
    x = _point(x, "x")
    y = _point(y, "y")
    n1, n2 = axis1.size, axis2.size

    # one-point axes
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

    # bilinear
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
    # a table with a one-point axis may come as a flat list
    if len(shape) == 2 and vals.ndim == 1 and 1 in shape and vals.size == shape[0] * shape[1]:
        vals = vals.reshape(shape)
    if vals.shape != shape:
        raise UchargeError(f"nldm: values have shape {vals.shape}; expected {shape} from the index lengths")
    if not np.all(np.isfinite(vals)):
        raise UchargeError(f"nldm: values hold non-finite entries: {vals.tolist()}")
    return vals
