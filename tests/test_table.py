import pytest

from jiffywire.drivers.table import TableError, bilinear, midpoints

SLEWS = (5.0, 10.0, 20.0, 40.0)
LOADS = (1.0, 2.0, 4.0)


def plane(x, y):
    # every corner of every interval differs, and the cross term catches
    # swapped axes
    return 3.0 + 0.5 * x + 7.0 * y + 0.25 * x * y


VALUES = [[plane(x, y) for y in LOADS] for x in SLEWS]


def test_grid_points_are_exact():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(VALUES[i][j], rel=1e-15)


def test_off_grid_in_both_axes():
    # bilinear is exact on x, y and xy terms
    assert bilinear(SLEWS, LOADS, VALUES, 7.0, 1.5) == pytest.approx(plane(7.0, 1.5), rel=1e-12)
    assert bilinear(SLEWS, LOADS, VALUES, 13.0, 3.1) == pytest.approx(plane(13.0, 3.1), rel=1e-12)


def test_last_interval_in_both_axes():
    assert bilinear(SLEWS, LOADS, VALUES, 33.0, 3.5) == pytest.approx(plane(33.0, 3.5), rel=1e-12)
    assert bilinear(SLEWS, LOADS, VALUES, 40.0, 4.0) == pytest.approx(plane(40.0, 4.0), rel=1e-12)


def test_swapped_axes_give_another_value():
    swapped = [list(column) for column in zip(*VALUES)]
    assert bilinear(LOADS, SLEWS, swapped, 1.5, 7.0) == pytest.approx(plane(7.0, 1.5), rel=1e-12)
    with pytest.raises(TableError, match="not 4 by 3"):
        bilinear(SLEWS, LOADS, swapped, 7.0, 1.5)


def test_curved_table_by_hand():
    # values x^2 on index 0, 2: the midpoint reads 2, not 1
    assert bilinear((0.0, 2.0), (0.0, 1.0), [[0.0, 0.0], [4.0, 4.0]], 1.0, 0.5) == pytest.approx(2.0)


def test_outside_the_index_fails():
    with pytest.raises(TableError, match="outside"):
        bilinear(SLEWS, LOADS, VALUES, 4.999, 1.5)
    with pytest.raises(TableError, match="outside"):
        bilinear(SLEWS, LOADS, VALUES, 7.0, 4.001)


def test_bad_index_or_value_fails():
    with pytest.raises(TableError, match="not increasing"):
        bilinear((5.0, 5.0, 20.0, 40.0), LOADS, VALUES, 5.0, 1.0)
    holed = [row[:] for row in VALUES]
    holed[1][1] = float("nan")
    with pytest.raises(TableError, match="not finite"):
        bilinear(SLEWS, LOADS, holed, 7.0, 1.5)


def test_midpoints():
    assert midpoints((5.0, 10.0, 20.0)) == [7.5, 15.0]
