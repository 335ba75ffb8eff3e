import pytest

from slipwindow.table import bilinear, midpoint

INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.02, 0.4, 1.2]
# a plane plus a cross term, so every corner differs and bilinear interpolation is exact
VALUES = [[1 + 2 * x + 3 * y + 5 * x * y for y in INDEX_2] for x in INDEX_1]


def plane(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


def test_corners_differ():
    corners = [VALUES[0][0], VALUES[0][-1], VALUES[-1][0], VALUES[-1][-1]]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y", [(0.3, 0.1), (1.0, 0.8), (1.2, 0.05), (0.02, 1.0)])
def test_off_grid_in_both_axes(x, y):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(plane(x, y))


def test_last_interval_by_hand():
    # centre of the last interval of both axes: the mean of its four corners
    expected = (VALUES[1][1] + VALUES[1][2] + VALUES[2][1] + VALUES[2][2]) / 4
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 0.8) == pytest.approx(expected)


def test_axes_not_swapped():
    values = [[0, 10, 20], [100, 110, 120], [200, 210, 220]]
    assert bilinear(INDEX_1, INDEX_2, values, 1.5, 0.02) == 200
    assert bilinear(INDEX_1, INDEX_2, values, 0.01, 1.2) == 20


def test_on_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_short_axis_fails():
    with pytest.raises(ValueError):
        bilinear([0.5], INDEX_2, [VALUES[0]], 0.5, 0.4)


def test_midpoint():
    assert midpoint(INDEX_1, 1) == 1.0
    assert midpoint([0.01, 0.0230506], 0) == 0.0165253
