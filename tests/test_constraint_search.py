import functools
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cellcornerpower import search
from cellcornerpower.cells import load_cell
from cellcornerpower.experiments.constraint import cases

REPOSITORY = Path(__file__).resolve().parents[1]
SAMPLE_CELLS = ("sg13g2_dfrbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")

GROWTH = 1.1                # delay over its relaxed value at the model's answer
D0 = 100e-12
CLIFF = 40e-12              # model's failed runs begin this far below its answer
OFFSET = 7e-12              # model's value at no shift, apart from the search's expected offset
SLEW = 50e-12
FLOOR = 30e-12              # pulse-width floor of the model's drivers


@functools.cache
def cell_cases(name):
    return tuple(cases(load_cell(name)))


def find_case(name, timing_type, pin, sense):
    return next(case for case in cell_cases(name) if (case.timing_type, case.pin, case.sense) == (timing_type, pin, sense))


def all_cases():
    return [(name, case) for name in SAMPLE_CELLS for case in cell_cases(name)]


def case_id(value):
    if hasattr(value, "timing_type"):
        return search.case_name(value)
    return None


def test_search_loads_no_simulator():
    program = ("import sys, cellcornerpower.search; "
               "print(' '.join(sorted(name for name in sys.modules if name.startswith('cellcornerpower'))))")
    loaded = subprocess.run([sys.executable, "-c", program], cwd=REPOSITORY, capture_output=True, text=True,
                            check=True).stdout.split()
    assert loaded == ["cellcornerpower", "cellcornerpower.search"]


# SEARCH ON A DELAY MODEL

class ModelSearch:
    """Stand-in for one constraint point, with delay = D0 + gain / (value - cliff) above its cliff.

    At or below the cliff a run fails as a real one does when the output misses its level. The gain puts
    the growth limit exactly at the answer. The model's offset differs from the expected one, as a real
    cell's does from its drivers' calibrated delays.
    """

    def __init__(self, case, answer, cliff=None, cell=None, corner=None):
        self.values = []
        self.case = case
        self.cell = cell or SimpleNamespace(name="model")
        self.corner = corner or SimpleNamespace(vdd=1.2)
        self.spacing = 1.5e-9
        self.expected_offset = 0.0
        self.runs = 0
        self.relaxed_delay = None
        self.answer = answer
        self.cliff = answer - CLIFF if cliff is None else cliff
        self.gain = (GROWTH - 1.0) * D0 * (answer - self.cliff)

    def passes(self, value):
        return value > self.cliff and D0 + self.gain / (value - self.cliff) <= GROWTH * D0

    def run(self, shift):
        self.runs += 1
        value = OFFSET + search.SIGNS[self.case.value] * shift
        self.values.append(value)
        if value <= self.cliff:
            return None, (None, search.FAILED)
        delay = D0 + self.gain / (value - self.cliff)
        if self.relaxed_delay is None:
            return value, (delay, 0.0)
        return value, (delay, delay - GROWTH * D0)


SOLVE_CASES = [find_case("sg13g2_dfrbp_1", "setup_rising", "D", "rise"),
               find_case("sg13g2_dfrbp_1", "hold_rising", "D", "fall"),
               find_case("sg13g2_dfrbp_1", "min_pulse_width", "CLK", "rise"),
               find_case("sg13g2_lgcp_1", "setup_rising", "GATE", "rise")]


def grid_slews(header, kind, axis):
    return [value * header.time_scale for value in header.grid(kind, axis)]


def span(case, slew=SLEW):
    return search.span_of(case, slew, slew, FLOOR)


def answer_in_span(case, share, slew=SLEW):
    lowest, highest = span(case, slew)
    return lowest + share * (highest - lowest)


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
@pytest.mark.parametrize("share", [0.05, 0.5, 0.95])
def test_search_returns_smallest_passing_value(case, share):
    lowest, highest = span(case)
    model = ModelSearch(case, answer_in_span(case, share))

    result = search.solve(model, lowest, highest)

    assert model.passes(result["value"])
    assert model.answer <= result["value"] <= model.answer + search.RESOLUTION
    assert result["value"] - result["resolution"] <= model.answer
    assert result["resolution"] <= search.RESOLUTION
    assert result["runs"] == model.runs <= search.MAX_RUNS
    assert result["offset"] == pytest.approx(OFFSET, abs=1e-18)
    assert result["relaxed_delay"] > D0


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
@pytest.mark.parametrize("share", [0.05, 0.5, 0.95])
@pytest.mark.parametrize("distance", [-30e-12, 30e-12])
def test_predicted_search_returns_smallest_passing_value(case, share, distance):
    lowest, highest = span(case)
    model = ModelSearch(case, answer_in_span(case, share))

    result = search.solve(model, lowest, highest, prediction=model.answer + distance)

    assert model.answer <= result["value"] <= model.answer + search.RESOLUTION
    assert result["runs"] == model.runs <= search.MAX_RUNS
    assert all(lowest <= value <= highest for value in model.values[1:])


@pytest.mark.parametrize("distance", [-30e-12, 30e-12])
def test_prediction_near_answer_takes_no_more_runs(distance, kit_header):
    case = SOLVE_CASES[0]
    worse = []
    for slew in grid_slews(kit_header, "constraint", 1):
        lowest, highest = span(case, slew)
        for share in np.linspace(0.05, 0.95, 19):
            answer = lowest + share * (highest - lowest)
            whole = search.solve(ModelSearch(case, answer), lowest, highest)
            predicted = search.solve(ModelSearch(case, answer), lowest, highest, prediction=answer + distance)
            if predicted["runs"] > whole["runs"]:
                worse.append((slew, answer, predicted["runs"], whole["runs"]))

    assert worse == []


@pytest.mark.parametrize("prediction", [None, -93.4567e-12])
def test_search_on_a_cliff_errs_on_safe_side(prediction, kit_header):
    case = SOLVE_CASES[0]
    widest = grid_slews(kit_header, "constraint", 1)[-1]
    lowest, highest = span(case, widest)
    # Without gain every margin is a tenth of D0 either way, so the search can only halve its bracket and
    # may run out of runs before it reaches the resolution.
    model = ModelSearch(case, -123.4567e-12, cliff=-123.4567e-12)

    result = search.solve(model, lowest, highest, prediction)

    assert result["runs"] == model.runs <= search.MAX_RUNS
    assert model.passes(result["value"])
    assert model.cliff < result["value"] <= model.cliff + result["resolution"]
    assert all(lowest <= value <= highest for value in model.values[1:])


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
@pytest.mark.parametrize("predicted", [False, True])
def test_search_passing_everywhere_has_no_bracket(case, predicted):
    lowest, highest = span(case)
    model = ModelSearch(case, lowest - 100e-12)

    with pytest.raises(search.SearchError, match="no bracket"):
        search.solve(model, lowest, highest, prediction=lowest + 50e-12 if predicted else None)

    assert model.runs <= search.MAX_RUNS


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
def test_search_failing_at_relaxed_value_raises(case):
    lowest, highest = span(case)
    model = ModelSearch(case, highest + 90e-12)

    with pytest.raises(search.SearchError, match="fails at the relaxed value"):
        search.solve(model, lowest, highest)

    assert model.runs == 1


# PREDICTION AND BRACKET ON RECORDED MARGINS

def neighbour_slope(case, answer):
    """Margin slope of the delay model at its answer, as the neighbouring point's search leaves it."""
    model = ModelSearch(case, answer)
    lowest, highest = span(case)
    return search.solve(model, lowest, highest)["slope"]


def test_prediction_within_the_first_step_closes_in_few_runs():
    case = SOLVE_CASES[0]
    answer = 83.21e-12
    slope = neighbour_slope(case, answer + 3e-12)
    model = ModelSearch(case, answer)
    model.expected_offset = OFFSET - 0.3e-12            # the drivers' calibrated delays, close to the cell's own
    lowest, highest = span(case)

    result = search.solve(model, lowest, highest, prediction=answer + 0.7e-12, relaxed_delay=D0, slope=slope)

    assert answer <= result["value"] <= answer + search.RESOLUTION
    assert result["runs"] <= 4


def test_prediction_off_by_far_widens_its_steps():
    case = SOLVE_CASES[0]
    answer = 83.21e-12
    model = ModelSearch(case, answer)
    lowest, highest = span(case)

    result = search.solve(model, lowest, highest, prediction=answer + 150e-12, relaxed_delay=D0)

    assert answer <= result["value"] <= answer + search.RESOLUTION
    moves = np.abs(np.diff(model.values[:4]))
    assert moves[1] > moves[0]
    assert result["runs"] <= search.MAX_RUNS


def test_steps_stay_inside_the_range_on_a_cliff_past_a_steep_margin():
    # The margin grows steeply toward a cliff 0.3 ps below the answer, where a secant through two passing runs
    # would step far past the cliff and out of the range.
    case = SOLVE_CASES[0]
    lowest, highest = span(case)
    answer = lowest + 5e-12
    model = ModelSearch(case, answer, cliff=answer - 0.3e-12)

    result = search.solve(model, lowest, highest, prediction=answer + 40e-12, relaxed_delay=D0)

    assert answer <= result["value"] <= answer + search.RESOLUTION
    assert all(lowest <= value <= highest for value in model.values[1:])


def test_whole_range_pulse_search_at_the_widest_slew(kit_header):
    # A 2.507 ns driver: pulses narrower than the floor never cross the threshold at the pin and fail as a cliff.
    case = SOLVE_CASES[2]
    widest = grid_slews(kit_header, "pulse", 1)[-1]
    floor = 0.62e-9
    lowest, highest = search.span_of(case, widest, widest, floor)
    model = ModelSearch(case, floor + 0.3538e-9, cliff=floor)

    result = search.solve(model, lowest, highest)

    assert model.answer <= result["value"] <= model.answer + search.RESOLUTION
    assert result["runs"] <= search.MAX_RUNS
    assert lowest == floor


def test_prediction_from_solved_neighbours():
    constrained = [1.0, 2.0, 4.0]
    related = [1.0, 3.0, 5.0]
    values = [[10.0, 14.0, 18.0], [12.0, 17.0]]

    # planar from three neighbours, linear in the square root of the slew along the row or the column from two,
    # one neighbour, nothing
    assert search.predict(values, 1, 2, constrained, related) == 17.0 + 18.0 - 14.0
    assert search.predict([[10.0, 14.0]], 0, 2, constrained, related) == pytest.approx(
        14.0 + 4.0 * (5 ** 0.5 - 3 ** 0.5) / (3 ** 0.5 - 1.0), rel=1e-12, abs=0)
    assert search.predict([[10.0], [12.0]], 2, 0, constrained, related) == pytest.approx(
        12.0 + 2.0 * (4 ** 0.5 - 2 ** 0.5) / (2 ** 0.5 - 1.0), rel=1e-12, abs=0)
    assert search.predict([[10.0]], 0, 1, constrained, related) == 10.0
    assert search.predict([[]], 0, 0, constrained, related) is None


# SEARCH SPANS

SETUP_LIKE = [(name, case) for name, case in all_cases() if case.value != "pulse"]
PULSES = [(name, case) for name, case in all_cases() if case.value == "pulse"]


@pytest.mark.parametrize("name, case", SETUP_LIKE, ids=case_id)
def test_setup_like_span_is_symmetric_and_grows_with_both_slews(name, case, kit_header):
    constrained_slews = grid_slews(kit_header, "constraint", 1)
    related_slews = grid_slews(kit_header, "constraint", 2)

    for constrained_slew in constrained_slews:
        for related_slew in related_slews:
            lowest, highest = search.span_of(case, constrained_slew, related_slew)
            assert lowest == -highest
            assert highest > 0
    for smaller, larger in zip(constrained_slews, constrained_slews[1:]):
        assert search.span_of(case, larger, SLEW)[1] > search.span_of(case, smaller, SLEW)[1]
    for smaller, larger in zip(related_slews, related_slews[1:]):
        assert search.span_of(case, SLEW, larger)[1] > search.span_of(case, SLEW, smaller)[1]


@pytest.mark.parametrize("name, case", PULSES, ids=case_id)
def test_pulse_span_starts_above_zero(name, case, kit_header):
    for slew in grid_slews(kit_header, "pulse", 1):
        lowest, highest = span(case, slew)
        assert 0 < lowest < highest


@pytest.mark.parametrize("name, case", [(name, case) for name, case in all_cases() if case.value == "pulse"],
                         ids=case_id)
def test_pulse_span_needs_its_floor(name, case):
    with pytest.raises(search.SearchError, match="floor"):
        search.span_of(case, SLEW, SLEW)


class StillModel(ModelSearch):
    """An output that must stay low, whose runt pulse peaks at limit * exp((answer - value) / tau) and flips to the
    other rail past half the swing."""

    TAU = 2e-12

    def run(self, shift):
        self.runs += 1
        value = OFFSET + search.SIGNS[self.case.value] * shift
        self.values.append(value)
        limit = search.STILL_LIMIT * self.corner.vdd
        deviation = min(limit * math.exp((self.answer - value) / self.TAU), self.corner.vdd)
        if deviation > 0.5 * self.corner.vdd:
            deviation = self.corner.vdd
        return value, (deviation, deviation - limit)

    def passes(self, value):
        return value >= self.answer


@pytest.mark.parametrize("distance", [-3e-12, 3e-12])
def test_still_output_fails_are_measured_not_cliffs(distance):
    # a failing margin of a still output is a voltage and must not be taken for a missed level
    case = find_case("sg13g2_lgcp_1", "setup_rising", "GATE", "fall")
    lowest, highest = span(case)
    model = StillModel(case, 63.3e-12)

    result = search.solve(model, lowest, highest, prediction=model.answer + distance, step=5e-12)

    assert model.answer <= result["value"] <= model.answer + search.RESOLUTION
    assert result["slope"] is not None
    assert model.runs <= 6


# FLIPS OF AN OUTPUT THAT MUST STAY STILL

FLIP_TAU = 50e-12
FLIP_A = 300e-12


def flip_delay(boundary, value, a=FLIP_A, tau=FLIP_TAU):
    return a - tau * math.log((boundary - value) / 1e-12)


def test_regeneration_boundary_through_three_flips():
    boundary = -46.3e-12
    flipped = [(v, flip_delay(boundary, v)) for v in (-52e-12, -48e-12, -47e-12)]

    found, tau = search.regeneration_boundary(flipped)

    assert found == pytest.approx(boundary, abs=1e-3 * search.RESOLUTION)
    assert tau == pytest.approx(FLIP_TAU, rel=1e-6, abs=0)


@pytest.mark.parametrize("delays", [(300e-12, 320e-12, 310e-12),       # not growing
                                    (300e-12, 310e-12, 320e-12),       # growing in step with the value
                                    (300e-12, 330e-12, 340e-12)])      # growing ever slower
def test_regeneration_boundary_needs_ever_faster_growth(delays):
    flipped = list(zip((-50e-12, -48e-12, -46e-12), delays))

    assert search.regeneration_boundary(flipped) is None


def flip_runs(boundary, values, order=1):
    runs = search.Runs(runt=(0.12, 0.6))
    for value in values[::order]:
        if value < boundary:
            runs.add(value, 1.08, flip=flip_delay(boundary, value))
        else:
            runs.add(value, -0.1188)
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_flip_boundary_takes_the_flips_nearest_the_bracket(order):
    # the far flip at -80 ps lies off the law; the two nearest with a known tau, or the three nearest, find it
    boundary = -46.3e-12
    runs = flip_runs(boundary, [-80e-12, -50e-12, -47.5e-12, -46.9e-12, -40e-12], order)
    runs.flips[-80e-12] = 200e-12

    assert runs.flip_boundary(FLIP_TAU) == pytest.approx(boundary, abs=1e-3 * search.RESOLUTION)
    assert runs.flip_boundary() == pytest.approx(boundary, abs=1e-3 * search.RESOLUTION)
    assert runs.flip_tau(boundary) == pytest.approx(FLIP_TAU, rel=1e-3, abs=0)


def test_flip_boundary_needs_two_flips_and_tau_or_three():
    boundary = -46.3e-12
    assert flip_runs(boundary, [-50e-12, -40e-12]).flip_boundary(FLIP_TAU) is None
    assert flip_runs(boundary, [-50e-12, -47e-12, -40e-12]).flip_boundary() is None
    assert flip_runs(boundary, [-50e-12, -47e-12, -40e-12]).flip_boundary(-FLIP_TAU) is None
    assert flip_runs(boundary, [-50e-12, -47e-12, -40e-12]).flip_tau(boundary) is not None
    assert flip_runs(boundary, [-47e-12, -40e-12]).flip_tau(boundary) is None


def test_inverse_quadratic_finds_the_zero_of_a_curved_measure():
    # measure m(v) = v - 2 + 0.3 (v - 2)^2 near its zero at 2, in units of 1 ps; the third run is the nearest
    # other smooth one
    runs = search.Runs()
    for value in (-30.0, 1.0, 2.5, 3.0):
        runs.add(value, (value - 2.0) + 0.3 * (value - 2.0) ** 2)

    found = search.inverse_quadratic(runs, 1.0, 3.0)

    secant = 3.0 - runs.measure(3.0) * 2.0 / (runs.measure(3.0) - runs.measure(1.0))
    assert abs(found - 2.0) < 0.3 * abs(secant - 2.0)
    assert search.inverse_quadratic(flip_runs(0.0, [-2.0, 1.0]), -2.0, 1.0) is None


class FlipModel(ModelSearch):
    """An output that must stay low and flips below its answer, after a time that grows as the value nears it."""

    def run(self, shift):
        self.runs += 1
        value = OFFSET + search.SIGNS[self.case.value] * shift
        self.values.append(value)
        if value < self.answer:
            self.flip = flip_delay(self.answer, value)
            return value, (self.corner.vdd, self.corner.vdd - search.STILL_LIMIT * self.corner.vdd)
        self.flip = None
        return value, (1e-3, 1e-3 - search.STILL_LIMIT * self.corner.vdd)

    def passes(self, value):
        return value >= self.answer


@pytest.mark.parametrize("distance", [-5e-12, -0.4e-12, 0.4e-12, 5e-12])
@pytest.mark.parametrize("tau", [None, FLIP_TAU])
def test_flips_guide_a_search_with_no_runt(distance, tau):
    case = find_case("sg13g2_dfrbp_1", "removal_rising", "RESET_B", "rise")
    lowest, highest = span(case)
    answer = -46.3e-12
    model, bisected = FlipModel(case, answer), FlipModel(case, answer)

    result = search.solve(model, lowest, highest, prediction=answer + distance, step=5e-12, tau=tau)
    model.flip = None
    bisected.run = lambda shift, run=bisected.run: (run(shift), setattr(bisected, "flip", None))[0]
    baseline = search.solve(bisected, lowest, highest, prediction=answer + distance, step=5e-12)

    assert answer <= result["value"] <= answer + search.RESOLUTION
    # two flips and the neighbour's tau place the boundary; without tau it takes three, which bisection may
    # give as soon
    if tau is None:
        assert result["runs"] <= baseline["runs"]
    else:
        assert result["runs"] < baseline["runs"]


def test_flip_tau_needs_delays_that_grow_toward_the_boundary():
    boundary = -46.3e-12
    runs = flip_runs(boundary, [-50e-12, -48e-12, -47e-12, -40e-12])
    runs.flips[-48e-12] = runs.flips[-47e-12] + 1e-12

    assert runs.flip_tau(boundary) is None


def test_flip_steps_that_fall_short_grow():
    # a tau far too small makes every estimate from two flips land just past the last one
    case = find_case("sg13g2_dfrbp_1", "removal_rising", "RESET_B", "rise")
    lowest, highest = span(case)
    answer = -46.3e-12
    model = FlipModel(case, answer)

    result = search.solve(model, lowest, highest, prediction=answer - 40e-12, step=2e-12, tau=1e-13)

    assert answer <= result["value"] <= answer + search.RESOLUTION
    assert result["runs"] <= 12
