import pytest

from cellcornerpower.liberty import lookup
from checks.constraint_unseen import table_value

# Unrelated values, all different, so every cell has its own slopes and a lookup in the wrong cell misses.
# Each expected value is (1-u)(1-v) v[i][j] + u(1-v) v[i+1][j] + (1-u)v v[i][j+1] + uv v[i+1][j+1] of its cell.
INDEX_1 = [0.1, 0.3, 0.7, 1.5]
INDEX_2 = [0.01, 0.05, 0.2, 0.5, 1.2]
VALUES = [
    [2.0, 7.0, 1.0, 9.0, 4.5],
    [5.0, 3.0, 8.0, 4.0, 10.0],
    [6.0, 11.0, 2.5, 13.0, 7.5],
    [12.0, 1.5, 9.5, 3.5, 20.0],
]


@pytest.mark.parametrize("x, y, expected", [(0.1, 0.01, 2.0), (0.7, 0.05, 11.0), (0.3, 0.5, 4.0), (1.5, 1.2, 20.0)])
def test_grid_point(x, y, expected):
    assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_off_grid_in_both_axes_in_an_interior_cell():
    # cell 0.3..0.7 by 0.2..0.5, u = 0.1 / 0.4 = 0.25, v = 0.06 / 0.3 = 0.2
    # 0.6 * 8 + 0.2 * 2.5 + 0.15 * 4 + 0.05 * 13 = 6.55
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.4, 0.26) == pytest.approx(6.55, abs=1e-12)


def test_last_interval_of_both_axes():
    # cell 0.7..1.5 by 0.5..1.2, u = 0.6 / 0.8 = 0.75, v = 0.14 / 0.7 = 0.2
    # 0.2 * 13 + 0.6 * 3.5 + 0.05 * 7.5 + 0.15 * 20 = 8.075
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.3, 0.64) == pytest.approx(8.075, abs=1e-12)


def test_first_interval_of_both_axes():
    # cell 0.1..0.3 by 0.01..0.05, u = 0.05 / 0.2 = 0.25, v = 0.03 / 0.04 = 0.75
    # 0.1875 * 2 + 0.0625 * 5 + 0.5625 * 7 + 0.1875 * 3 = 5.1875
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.15, 0.04) == pytest.approx(5.1875, abs=1e-12)


def test_beyond_the_last_point_extrapolates_the_last_interval():
    # cell 0.7..1.5 by 0.5..1.2, u = 1.2 / 0.8 = 1.5, v = 1.05 / 0.7 = 1.5
    # 0.25 * 13 - 0.75 * 3.5 - 0.75 * 7.5 + 2.25 * 20 = 40
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.9, 1.55) == pytest.approx(40.0, abs=1e-12)


@pytest.mark.parametrize("values", [VALUES[:3], [row[:4] for row in VALUES], [list(column) for column in zip(*VALUES)]],
                         ids=["row short", "column short", "transposed"])
def test_table_of_wrong_shape_fails(values):
    with pytest.raises(ValueError, match="does not match"):
        lookup(INDEX_1, INDEX_2, values, 0.4, 0.26)


# PULSE-WIDTH TABLES, ONE AXIS

PULSE = {"index_1": [0.1, 0.2, 0.4, 0.8], "index_2": None, "values": [[0.31, 0.12, 0.27, 0.05]]}


def test_pulse_table_in_its_last_interval():
    # 0.4..0.8, share 0.3 / 0.4 = 0.75: 0.27 + 0.75 * (0.05 - 0.27) = 0.105
    assert table_value(PULSE, (0.7, None)) == pytest.approx(0.105, abs=1e-12)


def test_pulse_table_in_an_interior_interval():
    # 0.2..0.4, share 0.05 / 0.2 = 0.25: 0.12 + 0.25 * (0.27 - 0.12) = 0.1575
    assert table_value(PULSE, (0.25, None)) == pytest.approx(0.1575, abs=1e-12)
