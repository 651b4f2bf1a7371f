import pytest

from cellcornerpower.liberty import lookup

# corners all differ: v = 1 + 2 x + 3 y + 5 x y is bilinear, so interpolation is exact
INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.05, 0.2, 0.5]


def plane(x, y):
    return 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y


VALUES = [[plane(x, y) for y in INDEX_2] for x in INDEX_1]


def test_grid_point():
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.3, 0.05) == pytest.approx(plane(0.3, 0.05), abs=1e-12)


def test_off_grid_in_both_axes():
    # x = 0.2, y = 0.03 by hand: 1 + 0.4 + 0.09 + 0.03 = 1.52
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.2, 0.03) == pytest.approx(1.52, abs=1e-12)


def test_last_interval_of_both_axes():
    # x = 0.6, y = 0.4 by hand: 1 + 1.2 + 1.2 + 1.2 = 4.6
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.6, 0.4) == pytest.approx(4.6, abs=1e-12)


def test_not_bilinear_table_uses_its_own_cell():
    values = [[0.0, 0.0], [0.0, 4.0]]
    assert lookup([0.0, 1.0], [0.0, 1.0], values, 0.5, 0.5) == pytest.approx(1.0, abs=1e-12)
    assert lookup([0.0, 1.0], [0.0, 1.0], values, 0.25, 0.75) == pytest.approx(0.75, abs=1e-12)


def test_beyond_the_last_point_extrapolates_the_last_interval():
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.8, 0.6) == pytest.approx(plane(0.8, 0.6), abs=1e-12)


def test_table_of_wrong_shape_fails():
    with pytest.raises(ValueError):
        lookup(INDEX_1, INDEX_2, VALUES[:2], 0.2, 0.03)
