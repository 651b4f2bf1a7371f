import pytest

from checks import latch_power


def report(cases):
    return (cases / "latch_power_report.txt").read_text()


def test_latch_row_is_read_in_watts(cases):
    found = latch_power.instance_power(report(cases))
    assert found == {"internal": 1.25e-6, "switching": 3e-7, "leakage": 4e-10, "total": 1.5504e-6}


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(" lat\n", " other\n"), "0 rows"),
    (lambda text: text + text.splitlines()[-1] + "\n", "2 rows"),
    (lambda text: text.replace("1.250000e-06", "1.25e-06 x"), "0 rows"),
    (lambda text: "Warning: lat/GATE is tied to a constant\n" + text, "OpenSTA warned"),
    (lambda text: "", "0 rows"),
])
def test_garbled_or_missing_report_fails(cases, change, words):
    with pytest.raises(latch_power.CheckError, match=words):
        latch_power.instance_power(change(report(cases)))


@pytest.mark.parametrize("sta, inside", [(1.0999e-6, True), (1.1001e-6, False), (0.9001e-6, True),
                                         (0.8999e-6, False)])
def test_limit_is_ten_percent_either_way(sta, inside):
    assert latch_power.error_of(sta, 1e-6)[1] == inside


def test_power_that_is_no_power_fails():
    with pytest.raises(latch_power.CheckError):
        latch_power.error_of(1e-6, 0.0)


def test_span_holds_four_edges_of_each_sense():
    start, stop = latch_power.span()
    edges = [latch_power.FIRST + index * latch_power.PERIOD for index in range(latch_power.LEAD + latch_power.EDGES + 1)]
    inside = [index for index, time in enumerate(edges) if start < time < stop]
    assert len(inside) == latch_power.EDGES
    assert sum(1 for index in inside if index % 2 == 0) == latch_power.EDGES // 2
    # the source ends past the span, so the run covers it
    last = float(latch_power.source(1.2).split()[-2])
    assert last > stop
