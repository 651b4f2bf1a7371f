import pytest

from checks import cold_leakage as check


@pytest.mark.parametrize("written, second, inside", [
    (10.99e-12, 10e-12, True), (11.01e-12, 10e-12, False),       # written above the second method
    (9.01e-12, 10e-12, True), (8.99e-12, 10e-12, False)])        # and below it
def test_ten_percent_of_the_second_method_either_way(written, second, inside):
    assert check.compare(written, second)[1] == inside


@pytest.mark.parametrize("second", [0.0, -1e-12])
def test_second_method_without_a_power_fails(second):
    with pytest.raises(check.CheckError):
        check.compare(1e-12, second)


def test_second_method_holds_longer_with_a_tighter_current_tolerance():
    assert check.HOLD >= 10 * 10e-6
    assert "abstol=1e-15" in check.SECOND
