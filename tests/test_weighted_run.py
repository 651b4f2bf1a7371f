import pytest

from cellcornerpower.cells import CellError, cell_from_dict, load_cell
from cellcornerpower.experiments import weighted

TOLERANCE = 0.01            # far inside what a factor of 2, w_c twice or a swapped monitor moves


@pytest.fixture(scope="module")
def both_runs(worker, corners, kit_header):
    cell = load_cell("sg13g2_dfrbp_1")
    options = weighted.Options()
    return (cell, corners["typ"], options, weighted.weighted_run(cell, corners["typ"], kit_header, options),
            weighted.check_run(cell, corners["typ"], kit_header, options))


def hand(check, vdd, w_c, w_d, t_fin):
    """The paper's formulas on separately integrated monitors: Q_sw = Q_supply + 0.5 w_c Q_clock + 0.5 w_d Q_data,
    PWR = VDD Q_sw / T_fin, PDP = VDD Q_sw, EDP = PDP T_spec."""
    q_sw = check["supply"] + 0.5 * w_c * check["CLK"] + 0.5 * w_d * check["D"]
    return {"power": vdd * q_sw / t_fin, "pdp": vdd * q_sw, "edp": vdd * q_sw * check["t_spec"]}


@pytest.mark.parametrize("figure", ["power", "pdp", "edp"])
def test_weighted_figures_against_a_hand_calculation(both_runs, figure):
    cell, corner, options, report, check = both_runs
    expected = hand(check, corner.vdd, options.w_c, options.w_d, 2 * options.period)

    assert report[figure] == pytest.approx(expected[figure], rel=TOLERANCE, abs=0)


def test_tolerance_catches_a_factor_of_two_w_c_twice_and_swapped_monitors(both_runs):
    cell, corner, options, report, check = both_runs
    right = hand(check, corner.vdd, options.w_c, options.w_d, 2 * options.period)["pdp"]
    wrong = {"factor of 2": 2 * right,
             "w_c twice": hand(check, corner.vdd, options.w_c ** 2, options.w_d, 2 * options.period)["pdp"],
             "clock and data swapped": hand(dict(check, CLK=check["D"], D=check["CLK"]), corner.vdd, options.w_c,
                                            options.w_d, 2 * options.period)["pdp"]}
    for name, value in wrong.items():
        assert abs(value - right) / right > 2 * TOLERANCE, name


def test_t_spec_against_its_own_measure(both_runs):
    cell, corner, options, report, check = both_runs
    # rise and fall of Q after the two clock rises, each from the run's own vectors and from trig and targ
    assert [entry["edge"] for entry in report["delays"]] == ["rise", "fall"]
    assert report["t_spec"] == pytest.approx(check["t_spec"], abs=0.5e-12)


def test_experiment_must_end_where_it_started():
    data = load_cell("sg13g2_dfrbp_1").raw
    broken = dict(data, weighted=dict(data["weighted"], steps=data["weighted"]["steps"][:-1],
                                      shares=[0.5, 0.25, 0.25, 0.5, 0.5]))
    with pytest.raises(CellError, match="end where"):
        weighted.experiment(cell_from_dict(broken), weighted.PERIOD)


@pytest.mark.parametrize("shares", [[0.5, 0.25, 0.25, 0.5, 0.25], [0.5, 0.25, 0.25, 0.5, 0.25, 0.5], None])
def test_shares_must_cover_two_periods_a_step_each(shares):
    data = load_cell("sg13g2_dfrbp_1").raw
    entry = dict(data["weighted"])
    if shares is None:
        entry.pop("shares")
    else:
        entry["shares"] = shares
    with pytest.raises(CellError, match="two periods"):
        weighted.experiment(cell_from_dict(dict(data, weighted=entry)), weighted.PERIOD)


def test_cell_without_experiment_fails():
    data = dict(load_cell("sg13g2_dfrbp_1").raw)
    data.pop("weighted")
    with pytest.raises(CellError, match="no \\[weighted\\]"):
        weighted.experiment(cell_from_dict(data), weighted.PERIOD)


def test_gains_weight_clock_and_data_and_hold_the_rest():
    options = weighted.Options(alpha=0.1, taper=3.0, diffusion=0.5, stages=3)
    gains = weighted.gains(load_cell("sg13g2_dfrbp_1"), options)
    assert set(gains) == {"CLK", "D"}
    assert gains["CLK"] == pytest.approx(0.5 * options.w_c, rel=1e-9, abs=0)
    assert gains["D"] == pytest.approx(0.5 * 0.1 / 0.5, rel=1e-9, abs=0)
