import pytest

from cellcornerpower import weighted


def test_approximate_clock_weight_of_the_paper():
    # delta = 1, u = 3.6: 1 + 2 / 2.6 = 1.769
    assert weighted.clock_weight_approximate(3.6, 1.0) == pytest.approx(1.769, abs=0.001)
    assert round(weighted.clock_weight_approximate(3.6, 1.0), 2) == 1.77


@pytest.mark.parametrize("stages", range(2, 7))
def test_equation_9_approaches_equation_10_from_below(stages):
    exact = weighted.clock_weight(3.6, 1.0, stages)
    longer = weighted.clock_weight(3.6, 1.0, stages + 1)
    assert exact < longer < weighted.clock_weight_approximate(3.6, 1.0)
    # by hand: 1 + (u^N - 1)(1 + delta) / (u^N (u - 1))
    grown = 3.6 ** stages
    assert exact == pytest.approx(1.0 + (grown - 1.0) * 2.0 / (grown * 2.6), rel=1e-12, abs=0)


def test_one_stage_weight_by_hand():
    # N = 1: 1 + (u - 1)(1 + delta) / (u (u - 1)) = 1 + (1 + delta) / u = 1 + 2 / 3.6
    assert weighted.clock_weight(3.6, 1.0, 1) == pytest.approx(1.0 + 2.0 / 3.6, rel=1e-12, abs=0)


@pytest.mark.parametrize("alpha, expected", [(0.25, 0.5), (0.5, 1.0), (0.0, 0.0)])
def test_data_weight(alpha, expected):
    assert weighted.data_weight(alpha) == expected
    assert weighted.sta_activity(alpha) == 2 * alpha


@pytest.mark.parametrize("taper, diffusion, stages", [(1.0, 1.0, 4), (3.6, -0.1, 4), (3.6, 1.0, 0), (3.6, 1.0, 2.5)])
def test_impossible_chains_fail(taper, diffusion, stages):
    with pytest.raises(weighted.WeightError):
        weighted.clock_weight(taper, diffusion, stages)


def test_negative_activity_fails():
    with pytest.raises(weighted.WeightError):
        weighted.data_weight(-0.01)


def test_figures_by_hand():
    # 60 fC at 1.2 V over two 10 ns periods, 150 ps mean delay
    found = weighted.figures(1.2, 60e-15, 20e-9, 150e-12)
    assert found["pdp"] == pytest.approx(72e-15, rel=1e-9, abs=0)
    assert found["power"] == pytest.approx(3.6e-6, rel=1e-9, abs=0)
    assert found["edp"] == pytest.approx(72e-15 * 150e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("experiment, delay", [(0.0, 1e-10), (1e-8, 0.0)])
def test_figures_need_positive_spans(experiment, delay):
    with pytest.raises(weighted.WeightError):
        weighted.figures(1.2, 1e-15, experiment, delay)
