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
            assert bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(VALUES[i][j], rel=1e-15, abs=0)


def test_off_grid_in_both_axes():
    # bilinear is exact on x, y and xy terms
    assert bilinear(SLEWS, LOADS, VALUES, 7.0, 1.5) == pytest.approx(plane(7.0, 1.5), rel=1e-12, abs=0)
    assert bilinear(SLEWS, LOADS, VALUES, 13.0, 3.1) == pytest.approx(plane(13.0, 3.1), rel=1e-12, abs=0)


def test_last_interval_in_both_axes():
    assert bilinear(SLEWS, LOADS, VALUES, 33.0, 3.5) == pytest.approx(plane(33.0, 3.5), rel=1e-12, abs=0)
    assert bilinear(SLEWS, LOADS, VALUES, 40.0, 4.0) == pytest.approx(plane(40.0, 4.0), rel=1e-12, abs=0)


def test_swapped_axes_give_another_value():
    swapped = [list(column) for column in zip(*VALUES)]
    assert bilinear(LOADS, SLEWS, swapped, 1.5, 7.0) == pytest.approx(plane(7.0, 1.5), rel=1e-12, abs=0)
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


# a curved table, x^2 + y^2: every corner of every interval differs, and
# unlike a plane each interval extended gives its own value, so a point read
# from the wrong interval misses
CURVED = [[x * x + y * y for y in LOADS] for x in SLEWS]


def test_curved_table_off_the_grid_in_both_axes():
    # x 7 in 5..10 at u = 0.4: 25 + 0.4 * (100 - 25) = 55
    # y 1.25 in 1..2 at v = 0.25: 1 + 0.25 * (4 - 1) = 1.75
    assert bilinear(SLEWS, LOADS, CURVED, 7.0, 1.25) == pytest.approx(56.75, rel=1e-12, abs=0)
    # x 12 in 10..20 at u = 0.2: 100 + 0.2 * (400 - 100) = 160
    # y 1.75 in 1..2 at v = 0.75: 1 + 0.75 * 3 = 3.25
    assert bilinear(SLEWS, LOADS, CURVED, 12.0, 1.75) == pytest.approx(163.25, rel=1e-12, abs=0)


def test_curved_table_in_the_last_interval_of_each_axis():
    # x 30 in 20..40 at u = 0.5: (400 + 1600) / 2 = 1000
    # y 3 in 2..4 at v = 0.5: (4 + 16) / 2 = 10
    # (from 10..20 and 1..2 extended: 100 + 2 * 300 + 1 + 2 * 3 = 707)
    assert bilinear(SLEWS, LOADS, CURVED, 30.0, 3.0) == pytest.approx(1010.0, rel=1e-12, abs=0)
    # x 25 at u = 0.25: 400 + 0.25 * 1200 = 700; y 3.5 at v = 0.75: 4 + 0.75 * 12 = 13
    # (u and v swapped: 400 + 0.75 * 1200 + 4 + 0.25 * 12 = 1307)
    assert bilinear(SLEWS, LOADS, CURVED, 25.0, 3.5) == pytest.approx(713.0, rel=1e-12, abs=0)
    # the last interval of one axis alone
    # x 30: 1000; y 1.5 in 1..2 at v = 0.5: 2.5
    assert bilinear(SLEWS, LOADS, CURVED, 30.0, 1.5) == pytest.approx(1002.5, rel=1e-12, abs=0)
    # x 7 in 5..10 at u = 0.4: 55; y 3: 10
    assert bilinear(SLEWS, LOADS, CURVED, 7.0, 3.0) == pytest.approx(65.0, rel=1e-12, abs=0)


def test_curved_table_at_the_ends_of_the_index():
    # 40^2 + 4^2 and 5^2 + 1^2: grid points, exact from their own interval
    assert bilinear(SLEWS, LOADS, CURVED, 40.0, 4.0) == 1616.0
    assert bilinear(SLEWS, LOADS, CURVED, 5.0, 1.0) == 26.0
    # 40^2 + 2.5^2 read 1600 + (4 + 0.25 * 12) = 1607; 12^2 read 160 as above, + 16
    assert bilinear(SLEWS, LOADS, CURVED, 40.0, 2.5) == pytest.approx(1607.0, rel=1e-12, abs=0)
    assert bilinear(SLEWS, LOADS, CURVED, 12.0, 4.0) == pytest.approx(176.0, rel=1e-12, abs=0)


def test_curved_table_not_square_in_each_order():
    # x^2 * y, a product, on the 4 by 3 table and on its transpose
    product = [[x * x * y for y in LOADS] for x in SLEWS]
    transposed = [list(column) for column in zip(*product)]
    # x 25 in 20..40 at u = 0.25: 400 + 0.25 * 1200 = 700; y 1.25 in 1..2: 700 * 1.25
    assert bilinear(SLEWS, LOADS, product, 25.0, 1.25) == pytest.approx(875.0, rel=1e-12, abs=0)
    assert bilinear(LOADS, SLEWS, transposed, 1.25, 25.0) == pytest.approx(875.0, rel=1e-12, abs=0)


def test_a_grid_point_reads_no_value_outside_its_interval():
    # the first grid point of each axis lies in the first interval alone:
    # a hole in the last row or column is no corner of it
    holed = [row[:] for row in CURVED]
    holed[-1][1] = float("nan")
    holed[1][-1] = float("nan")
    # x 5: 25; y 1.5 in 1..2 at v = 0.5: 2.5
    assert bilinear(SLEWS, LOADS, holed, 5.0, 1.5) == pytest.approx(27.5, rel=1e-12, abs=0)
    # x 7 at u = 0.4: 55; y 1: 1
    assert bilinear(SLEWS, LOADS, holed, 7.0, 1.0) == pytest.approx(56.0, rel=1e-12, abs=0)
    assert bilinear(SLEWS, LOADS, holed, 5.0, 1.0) == 26.0
