import math
from pathlib import Path

import pytest

from checks import constraint_unseen as check

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def tables():
    return check.read_tables(CASES / "constraint_table.lib", "sg13g2_dfrbp_1")


def test_reads_both_tables(tables):
    kinds = sorted((table["timing_type"], table["sense"]) for table in tables)
    assert kinds == [("min_pulse_width", "rise"), ("setup_rising", "rise")]


def test_fixed_points_are_off_grid_and_one_is_in_the_last_interval(tables):
    setup = next(table for table in tables if table["timing_type"] == "setup_rising")
    interior, last = check.unseen_points(setup)
    assert interior == pytest.approx((math.sqrt(0.2 * 0.4), math.sqrt(0.3 * 0.9)))
    assert last == pytest.approx((math.sqrt(0.4 * 0.8), math.sqrt(0.9 * 2.7)))


def test_pulse_table_points_have_one_axis(tables):
    pulse = next(table for table in tables if table["timing_type"] == "min_pulse_width")
    points = check.unseen_points(pulse)
    assert all(point[1] is None for point in points)
    assert check.table_value(pulse, (0.3, None)) == pytest.approx(0.15)


def test_seeded_points_stay_inside_the_grid_and_repeat(tables):
    setup = next(table for table in tables if table["timing_type"] == "setup_rising")
    first = check.unseen_points(setup, seed=7)
    assert first == check.unseen_points(setup, seed=7)
    assert all(0.1 <= x <= 0.8 and 0.1 <= y <= 2.7 for x, y in first)


def test_value_between_points_is_bilinear(tables):
    setup = next(table for table in tables if table["timing_type"] == "setup_rising")
    # midway in both axes of the cell (0.2..0.4, 0.3..0.9): mean of 0.14, 0.18, 0.18, 0.24
    assert check.table_value(setup, (0.3, 0.6)) == pytest.approx(0.185)


def test_error_bound_is_five_percent_or_two_ps():
    assert check.error_of(0.020, 0.0219)[1] < 1.0        # 1.9 ps on 20 ps: inside 2 ps
    assert check.error_of(0.020, 0.0221)[1] > 1.0        # 2.1 ps: past it
    assert check.error_of(-0.020, -0.0221)[1] > 1.0      # a negative hold is held to the same bound
    assert check.error_of(1.000, 1.049)[1] < 1.0         # 4.9 % on 1 ns
    assert check.error_of(1.000, 1.051)[1] > 1.0         # 5.1 %: past it


@pytest.mark.parametrize("order", [(0.4, 1.3), (1.3, 0.4)])
def test_worst_is_the_largest_share_in_either_order(order):
    rows = [{"share": share, "name": str(share)} for share in order]
    assert check.worst(rows)["share"] == 1.3


def test_no_rows_is_an_error():
    with pytest.raises(check.CheckError):
        check.worst([])


def test_garbled_table_fails():
    with pytest.raises(check.CheckError):
        check.read_tables(CASES / "constraint_table_garbled.lib", "sg13g2_dfrbp_1")


def test_missing_library_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_tables(tmp_path / "missing.lib", "sg13g2_dfrbp_1")


def test_missing_cell_fails():
    with pytest.raises(check.CheckError):
        check.read_tables(CASES / "constraint_table.lib", "sg13g2_lgcp_1")
