import pytest

from checks import table1

VDD = 1.2
CN, CP = 30e-15, 20e-15
UNIT = VDD * VDD * (CN + CP)


def test_paper_table_by_hand():
    found = table1.expected(VDD, CN, CP)
    assert found["supply"] == pytest.approx((1.44 * 30e-15, 1.44 * 20e-15), rel=1e-9, abs=0)
    assert found["driver"] == pytest.approx((UNIT, 0.0), rel=1e-9, abs=0)
    assert found["input"] == pytest.approx((UNIT, -UNIT), rel=1e-9, abs=0)
    assert found["absolute"] == pytest.approx((UNIT, UNIT), rel=1e-9, abs=0)


def measured(scale):
    """Monitor energies scaled from the paper's, with a bare run of 1 fJ on every monitor added back."""
    paper = table1.expected(VDD, CN, CP)
    return {name: (rise * scale + 1e-15, fall * scale + 1e-15) for name, (rise, fall) in paper.items()}


BARE = {name: (1e-15, 1e-15) for name in table1.MONITORS}


@pytest.mark.parametrize("scale, passing", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_two_percent_limit_either_side(scale, passing):
    rows = table1.compare(measured(scale), BARE, VDD, CN, CP)
    assert all(row["passes"] for row in rows if row["share"] is not None) is passing
    # the signed input monitor sums to zero and has no share
    assert [row["share"] for row in rows if row["monitor"] == "input"] == [None]


def test_bare_run_is_subtracted():
    rows = table1.compare(measured(1.0), BARE, VDD, CN, CP)
    assert {row["monitor"]: row["total"] for row in rows}["absolute"] == pytest.approx(2 * UNIT, rel=1e-9, abs=0)


def test_missing_monitor_fails():
    found = measured(1.0)
    del found["driver"]
    with pytest.raises(KeyError):
        table1.compare(found, BARE, VDD, CN, CP)
