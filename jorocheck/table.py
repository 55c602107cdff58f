from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from jorocheck.liberty.model import Table


def _axis(name: str, index) -> np.ndarray:
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D index, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name}: index holds NaN or infinity: {axis.tolist()}")
    if axis.size > 1 and not np.all(np.diff(axis) > 0):
        raise ValueError(f"{name}: index must be strictly increasing: {axis.tolist()}")
    return axis


def _point(name: str, x) -> float:
    value = float(x)
    if not math.isfinite(value):
        raise ValueError(f"lookup at {name} = {x!r}: expected a finite number")
    return value


def _interval(axis: np.ndarray, x: float) -> tuple[int, float]:
    """Lower index of the interval used for x and the weight of its upper point."""
    # Outside the grid the end interval is used and its weight is not clipped, so each axis is
    # extrapolated linearly on its own, as OpenSTA does (OpenSTA source, TableAxis::findAxisIndex
    # and Table2::findValue). An axis with one point is constant along it.
    if axis.size == 1:
        return 0, 0.0
    i = int(np.searchsorted(axis, x, side="right")) - 1
    i = min(max(i, 0), axis.size - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def lookup(table: Table, x1: float, x2: float | None = None) -> float:
    """The table's value at (x1, x2), or at x1 for a table with one axis, as a static timer
    finds it: bilinear inside the grid, linear extrapolation outside."""
    # First axis
    axis_1 = _axis("index_1", table.index_1)
    values = np.asarray(table.values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"table values hold NaN or infinity (template {table.template})")
    x1 = _point(table.variable_1 or "x1", x1)
    i, d1 = _interval(axis_1, x1)

    # One-axis table
    if table.index_2 is None:
        if values.shape != (axis_1.size,):
            raise ValueError(f"1-D table: values have shape {values.shape}, expected "
                             f"({axis_1.size},) for {axis_1.size} index_1 points")
        if x2 is not None:
            raise ValueError("1-D table: lookup takes x1 only, got x2 too")
        if axis_1.size == 1:
            return float(values[0])
        return float((1 - d1) * values[i] + d1 * values[i + 1])

    # Second axis and bilinear weights
    axis_2 = _axis("index_2", table.index_2)
    if values.shape != (axis_1.size, axis_2.size):
        raise ValueError(f"2-D table: values have shape {values.shape}, expected "
                         f"({axis_1.size}, {axis_2.size}) for index_1 x index_2")
    if x2 is None:
        raise ValueError("2-D table: lookup needs x2")
    x2 = _point(table.variable_2 or "x2", x2)
    j, d2 = _interval(axis_2, x2)
    i1 = i + 1 if axis_1.size > 1 else i
    j1 = j + 1 if axis_2.size > 1 else j
    return float((1 - d1) * (1 - d2) * values[i, j]
                 + d1 * (1 - d2) * values[i1, j]
                 + d1 * d2 * values[i1, j1]
                 + (1 - d1) * d2 * values[i, j1])


# MONOTONICITY

FALLS_WITH_LOAD = "falls as load grows"
CHANGES_DIRECTION = "changes direction"


@dataclass(frozen=True)
class Reversal:
    """A row (axis index_2, along load) or column (axis index_1, along slew) of a table that is
    not monotonic, with the size of its worst reversal in the table's own unit."""
    axis: str
    position: int  # index_1 position of a row, index_2 position of a column
    values: tuple[float, ...]
    size: float
    kind: str


def _grid(values) -> np.ndarray:
    try:
        grid = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"table values: expected a 2-D array of numbers ({error})") from None
    if grid.size == 0:
        raise ValueError(f"table values are empty (shape {grid.shape}); expected a 2-D table")
    if grid.ndim != 2:
        raise ValueError(f"table values: expected a 2-D array, got shape {grid.shape}")
    if not np.all(np.isfinite(grid)):
        raise ValueError(f"table values hold NaN or infinity: {grid.tolist()}")
    return grid


def reversals(values) -> list[Reversal]:
    """Every non-monotonic row and column of a 2-D delay or transition table, rows first.

    A row reverses where a value falls as load grows, by its largest step down. A column
    reverses where its non-zero steps along slew include both rises and falls, by the smaller
    of its largest rise and its largest fall.
    """
    grid = _grid(values)
    found = []

    # Rows along load
    for i, row in enumerate(grid):
        steps = np.diff(row)
        if steps.size and steps.min() < 0:
            found.append(Reversal("index_2", i, tuple(row.tolist()), float(-steps.min()),
                                  FALLS_WITH_LOAD))

    # Columns along slew
    for j, column in enumerate(grid.T):
        steps = np.diff(column)
        if steps.size and steps.max() > 0 and steps.min() < 0:
            size = float(min(steps.max(), -steps.min()))
            found.append(Reversal("index_1", j, tuple(column.tolist()), size,
                                  CHANGES_DIRECTION))

    return found
