import math

import numpy as np
import pytest

from jorocheck.liberty.model import Table
from jorocheck.table import lookup


def table(index_1, values, index_2=None):
    return Table(variable_1="input_net_transition", index_1=np.array(index_1, dtype=float),
                 values=np.array(values, dtype=float),
                 variable_2=None if index_2 is None else "total_output_net_capacitance",
                 index_2=None if index_2 is None else np.array(index_2, dtype=float))


# Expected values come from the bilinear formula, written out in each test. With
# d1 = (x1 - x1_lo) / (x1_hi - x1_lo) and d2 likewise,
# v = (1-d1)(1-d2) v00 + d1 (1-d2) v10 + d1 d2 v11 + (1-d1) d2 v01.
# Outside the grid the end interval is used with d1 or d2 below 0 or above 1.

# 2 x 3: corners 1, 5, 4, 13 all differ; not a sum of row and column terms.
T23 = table([1.0, 3.0], [[1.0, 2.0, 5.0],
                         [4.0, 7.0, 13.0]], [10.0, 20.0, 40.0])

# 3 x 3: corners 1, 4, 6, 20 all differ.
T33 = table([0.1, 0.2, 0.5], [[1.0, 2.0, 4.0],
                              [3.0, 5.0, 9.0],
                              [6.0, 11.0, 20.0]], [1.0, 2.0, 4.0])


def test_2x3_off_grid_both_axes_first_interval():
    # x1 = 2: d1 = (2-1)/(3-1) = 0.5; x2 = 12: d2 = (12-10)/(20-10) = 0.2
    # v00=1 v10=4 v11=7 v01=2
    expected = 0.5 * 0.8 * 1 + 0.5 * 0.8 * 4 + 0.5 * 0.2 * 7 + 0.5 * 0.2 * 2  # 2.9
    assert expected == pytest.approx(2.9)
    assert lookup(T23, 2.0, 12.0) == pytest.approx(expected, rel=1e-12)


def test_2x3_last_interval_of_axis_2():
    # x1 = 2.5: d1 = 1.5/2 = 0.75; x2 = 30 in [20, 40]: d2 = 0.5
    # v00=2 v10=7 v11=13 v01=5
    expected = 0.25 * 0.5 * 2 + 0.75 * 0.5 * 7 + 0.75 * 0.5 * 13 + 0.25 * 0.5 * 5  # 8.375
    assert expected == pytest.approx(8.375)
    assert lookup(T23, 2.5, 30.0) == pytest.approx(expected, rel=1e-12)


def test_3x3_last_interval_of_both_axes():
    # x1 = 0.35 in [0.2, 0.5]: d1 = 0.5; x2 = 3 in [2, 4]: d2 = 0.5
    # v00=5 v10=11 v11=20 v01=9
    expected = 0.25 * (5 + 11 + 20 + 9)  # 11.25
    assert lookup(T33, 0.35, 3.0) == pytest.approx(expected, rel=1e-12)


def test_3x3_off_grid_first_axis_last_interval_second_axis_first_interval():
    # x1 = 0.4 in [0.2, 0.5]: d1 = 0.2/0.3 = 2/3; x2 = 1.25 in [1, 2]: d2 = 0.25
    # v00=3 v10=6 v11=11 v01=5
    d1, d2 = 2 / 3, 0.25
    expected = (1 - d1) * (1 - d2) * 3 + d1 * (1 - d2) * 6 + d1 * d2 * 11 + (1 - d1) * d2 * 5
    # = 3/4 + 3 + 11/6 + 5/12 = (9 + 36 + 22 + 5)/12 = 6
    assert expected == pytest.approx(6.0)
    assert lookup(T33, 0.4, 1.25) == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("t", [T23, T33], ids=["2x3", "3x3"])
def test_exactly_on_grid_points(t):
    for i, x1 in enumerate(t.index_1):
        for j, x2 in enumerate(t.index_2):
            assert lookup(t, x1, x2) == t.values[i, j]


def test_3x3_just_past_upper_end_of_axis_1():
    # x1 = 0.6 past 0.5, end interval [0.2, 0.5]: d1 = 0.4/0.3 = 4/3; x2 = 4 (grid, d2 = 1)
    # v = (1 - 4/3) * 9 + 4/3 * 20 = -3 + 80/3 = 71/3
    assert lookup(T33, 0.6, 4.0) == pytest.approx(71 / 3, rel=1e-12)


def test_3x3_just_below_lower_end_of_axis_1():
    # x1 = 0.09, end interval [0.1, 0.2] (rows 0, 1): d1 = -0.1; x2 = 2 (grid column 1)
    # v = 1.1 * 2 - 0.1 * 5 = 1.7
    assert lookup(T33, 0.09, 2.0) == pytest.approx(1.1 * 2 - 0.1 * 5, rel=1e-12)  # 1.7


def test_3x3_just_past_upper_end_of_axis_2():
    # x1 = 0.2 (grid row 1); x2 = 5 past 4, end interval [2, 4]: d2 = 3/2
    # v = (1 - 1.5) * 5 + 1.5 * 9 = 11
    assert lookup(T33, 0.2, 5.0) == pytest.approx(11.0, rel=1e-12)


def test_3x3_just_below_lower_end_of_axis_2():
    # x1 = 0.2 (row 1); x2 = 0.8, end interval [1, 2]: d2 = -0.2
    # v = 1.2 * 3 - 0.2 * 5 = 2.6
    assert lookup(T33, 0.2, 0.8) == pytest.approx(2.6, rel=1e-12)


def test_3x3_past_both_upper_ends():
    # d1 = (0.6 - 0.2)/0.3 = 4/3, d2 = (5 - 2)/2 = 3/2; v00=5 v10=11 v11=20 v01=9
    # (-1/3)(-1/2)5 + (4/3)(-1/2)11 + (4/3)(3/2)20 + (-1/3)(3/2)9 = 5/6 - 22/3 + 40 - 9/2 = 29
    assert lookup(T33, 0.6, 5.0) == pytest.approx(29.0, rel=1e-12)


def test_3x3_below_both_lower_ends():
    # d1 = (0.05 - 0.1)/0.1 = -1/2, d2 = (0.5 - 1)/1 = -1/2; v00=1 v10=3 v11=5 v01=2
    # (3/2)(3/2)1 + (-1/2)(3/2)3 + (-1/2)(-1/2)5 + (3/2)(-1/2)2 = 9/4 - 9/4 + 5/4 - 6/4 = -1/4
    assert lookup(T33, 0.05, 0.5) == pytest.approx(-0.25, rel=1e-12)


def test_2x3_past_upper_end_of_axis_1_off_grid_axis_2():
    # x1 = 4 past 3: d1 = (4-1)/2 = 1.5; x2 = 15: d2 = 0.5; v00=1 v10=4 v11=7 v01=2
    # (-0.5)(0.5)1 + 1.5(0.5)4 + 1.5(0.5)7 + (-0.5)(0.5)2 = -0.25 + 3 + 5.25 - 0.5 = 7.5
    assert lookup(T23, 4.0, 15.0) == pytest.approx(7.5, rel=1e-12)


def test_one_axis_table():
    t = table([1.0, 2.0, 4.0], [10.0, 30.0, 20.0])
    assert lookup(t, 1.5) == pytest.approx(20.0)           # 10 + 0.5 * 20
    assert lookup(t, 3.0) == pytest.approx(25.0)           # last interval: 30 - 0.5 * 10
    assert lookup(t, 2.0) == 30.0
    assert lookup(t, 5.0) == pytest.approx(15.0)           # 30 + (3/2)(-10)
    assert lookup(t, 0.0) == pytest.approx(-10.0)          # 10 + (-1)(20)


def test_axis_with_one_point_is_constant_along_it():
    t = table([0.5], [[2.0, 8.0]], [1.0, 3.0])
    assert lookup(t, 7.0, 2.0) == pytest.approx(5.0)       # 2 + 0.5 * 6
    assert lookup(t, -1.0, 2.0) == pytest.approx(5.0)
    assert lookup(t, 0.5, 4.0) == pytest.approx(11.0)      # 8 + (1/2)(6)
    t = table([1.0, 3.0], [[2.0], [8.0]], [0.5])
    assert lookup(t, 2.0, 99.0) == pytest.approx(5.0)
    assert lookup(table([0.5], [[4.0]], [1.0]), 3.0, -2.0) == 4.0
    assert lookup(table([0.5], [4.0]), 3.0) == 4.0


@pytest.mark.parametrize("x1, x2", [(math.nan, 15.0), (2.0, math.nan), (math.inf, 15.0)])
def test_nan_point_raises(x1, x2):
    with pytest.raises(ValueError, match="finite"):
        lookup(T23, x1, x2)


def test_nan_in_table_raises():
    t = table([1.0, 3.0], [[1.0, math.nan, 5.0], [4.0, 7.0, 13.0]], [10.0, 20.0, 40.0])
    with pytest.raises(ValueError, match="NaN"):
        lookup(t, 2.0, 15.0)
    t = table([1.0, math.nan], [[1.0, 2.0, 5.0], [4.0, 7.0, 13.0]], [10.0, 20.0, 40.0])
    with pytest.raises(ValueError, match="index_1"):
        lookup(t, 2.0, 15.0)


@pytest.mark.parametrize("t, x2", [
    (table([1.0, 3.0], [[1.0, 2.0], [4.0, 7.0]], [10.0, 20.0, 40.0]), 15.0),
    (table([1.0, 3.0, 5.0], [[1.0, 2.0, 5.0], [4.0, 7.0, 13.0]], [10.0, 20.0, 40.0]), 15.0),
    (table([1.0, 3.0], [1.0, 2.0, 3.0]), None),
    (table([1.0, 3.0], [[1.0, 2.0]]), None),
])
def test_mismatched_shapes_raise(t, x2):
    with pytest.raises(ValueError, match="shape"):
        lookup(t, 2.0, x2)


def test_index_not_increasing_raises():
    t = table([3.0, 1.0], [[1.0, 2.0, 5.0], [4.0, 7.0, 13.0]], [10.0, 20.0, 40.0])
    with pytest.raises(ValueError, match="increasing"):
        lookup(t, 2.0, 15.0)


def test_axis_count_mismatch_in_call():
    with pytest.raises(ValueError, match="needs x2"):
        lookup(T23, 2.0)
    with pytest.raises(ValueError, match="x1 only"):
        lookup(table([1.0, 2.0], [1.0, 2.0]), 1.5, 3.0)
