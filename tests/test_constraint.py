import copy
import math
import dataclasses
import functools
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from cellcornerpower import cells
from cellcornerpower.cells import CellError, cell_from_dict, load_cell
from cellcornerpower.experiments import constraint
from cellcornerpower.experiments.calibration import WAVEFORM_VOLTAGES as WAVEFORM
from cellcornerpower.experiments.constraint import SearchError

SAMPLE_CELLS = ("sg13g2_dfrbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")
BUILD_CORNER = {"sg13g2_dfrbp_1": "typ", "sg13g2_lgcp_1": "mission_low", "sg13g2_dlhq_1": "typ",
                "sg13g2_dllrq_1": "typ"}

START = 1.0e-9              # window of the observed edge
STOP = 2.0e-9
END = 2.5e-9
RELAXED_DELAY = 100e-12
RAMP = 40e-12

GROWTH = 1.1                # delay over its relaxed value at the model's answer
D0 = 100e-12
CLIFF = 40e-12              # model's failed runs begin this far below its answer
OFFSET = 7e-12              # model's value at no shift, apart from the search's expected offset
SLEW = 50e-12
FLOOR = 30e-12              # pulse-width floor of the model's drivers


@functools.cache
def cell_cases(name):
    return tuple(constraint.cases(load_cell(name)))


def find_case(name, timing_type, pin, sense):
    return next(case for case in cell_cases(name) if (case.timing_type, case.pin, case.sense) == (timing_type, pin, sense))


def all_cases():
    return [(name, case) for name in SAMPLE_CELLS for case in cell_cases(name)]


def case_id(value):
    if isinstance(value, constraint.Case):
        return constraint.case_name(value)
    return None


# CRITERION ON SYNTHETIC VECTORS

def criterion(case, corner, header, relaxed_delay=None):
    """A Search with only what its margin reads, so that no deck is rendered."""
    search = object.__new__(constraint.Search)
    search.case, search.corner, search.header = case, corner, header
    search.relaxed_delay = relaxed_delay
    return search


def vectors(case, vdd, knots, falling=False):
    """Piecewise linear output through (time, share of its swing) knots, sampled every picosecond and at each knot.

    A falling output starts at VDD, so its share of VDD is one less its share of the swing.
    """
    times, swing = zip(*knots)
    time = np.union1d(np.arange(0.0, END, 1e-12), times)
    share = np.interp(time, times, swing)
    return {"time": time, case.output.lower(): vdd * (1.0 - share if falling else share)}


def edge_knots(threshold, falling, crossing_time, final=1.0):
    """One output edge whose threshold crossing lies at crossing_time, settling at final (share of its swing)."""
    reached = 1.0 - threshold if falling else threshold
    begin = crossing_time - reached * RAMP
    return [(0.0, 0.0), (begin, 0.0), (begin + RAMP, final), (END, final)]


def bump_knots(peak):
    return [(0.0, 0.0), (START + 200e-12, 0.0), (START + 250e-12, peak), (START + 300e-12, 0.0), (END, 0.0)]


def pulse_knots(peak):
    return [(0.0, 0.0), (START + 100e-12, 0.0), (START + 150e-12, peak), (START + 250e-12, peak),
            (START + 300e-12, 0.0), (END, 0.0)]


EDGE_CASES = [("sg13g2_dfrbp_1", "setup_rising", "D", "rise"),
              ("sg13g2_dfrbp_1", "setup_rising", "D", "fall"),
              ("sg13g2_lgcp_1", "setup_rising", "GATE", "rise"),
              # a latch's setup: the D-to-Q delay from D's own crossing
              ("sg13g2_dlhq_1", "setup_falling", "D", "rise"),
              ("sg13g2_dlhq_1", "setup_falling", "D", "fall"),
              ("sg13g2_dllrq_1", "recovery_rising", "RESET_B", "rise")]
STILL_CASES = [("sg13g2_dfrbp_1", "removal_rising", "RESET_B", "rise"),
               ("sg13g2_lgcp_1", "setup_rising", "GATE", "fall"),
               ("sg13g2_lgcp_1", "hold_rising", "GATE", "rise"),
               # a closed latch's hold
               ("sg13g2_dlhq_1", "hold_falling", "D", "rise"),
               ("sg13g2_dllrq_1", "removal_rising", "RESET_B", "rise")]


def edge_setup(where, corners, kit_header):
    """Case, its build corner, its edge sense and the output threshold of one edge criterion."""
    case = find_case(*where)
    falling = case.expect == "fall"
    return (case, corners[BUILD_CORNER[where[0]]], falling,
            kit_header.threshold(f"output_threshold_pct_{case.expect}"))


@pytest.mark.parametrize("where", EDGE_CASES, ids="-".join)
@pytest.mark.parametrize("growth, passing", [(1.099, True), (1.101, False)])
def test_delay_growth_limit(where, growth, passing, corners, kit_header):
    case, corner, falling, threshold = edge_setup(where, corners, kit_header)
    wave = vectors(case, corner.vdd, edge_knots(threshold, falling, START + growth * RELAXED_DELAY), falling)

    delay, margin = criterion(case, corner, kit_header, RELAXED_DELAY)._margin(wave, START, STOP)

    assert delay == pytest.approx(growth * RELAXED_DELAY, abs=1e-16)
    assert margin == pytest.approx((growth - GROWTH) * RELAXED_DELAY, abs=1e-16)
    assert (margin < 0) == passing


@pytest.mark.parametrize("where", EDGE_CASES, ids="-".join)
def test_relaxed_run_measures_its_delay(where, corners, kit_header):
    case, corner, falling, threshold = edge_setup(where, corners, kit_header)
    wave = vectors(case, corner.vdd, edge_knots(threshold, falling, START + 3.0 * RELAXED_DELAY), falling)

    delay, margin = criterion(case, corner, kit_header)._margin(wave, START, STOP)

    assert delay == pytest.approx(3.0 * RELAXED_DELAY, abs=1e-16)
    assert margin == 0.0


@pytest.mark.parametrize("where", EDGE_CASES, ids="-".join)
@pytest.mark.parametrize("shape", ["settles short", "runt"])
def test_wrong_final_level_fails(where, shape, corners, kit_header):
    case, corner, falling, threshold = edge_setup(where, corners, kit_header)
    crossing_time = START + RELAXED_DELAY
    if shape == "settles short":
        knots = edge_knots(threshold, falling, crossing_time, final=0.6)
    else:
        knots = edge_knots(threshold, falling, crossing_time)[:3]
        knots += [(crossing_time + 150e-12, 1.0), (crossing_time + 150e-12 + RAMP, 0.0), (END, 0.0)]
    wave = vectors(case, corner.vdd, knots, falling)

    assert criterion(case, corner, kit_header, RELAXED_DELAY)._margin(wave, START, STOP) == (None, constraint.FAILED)


@pytest.mark.parametrize("where", EDGE_CASES, ids="-".join)
@pytest.mark.parametrize("final, passing", [(0.901, True), (0.899, False)])
def test_final_level_limit(where, final, passing, corners, kit_header):
    case, corner, falling, threshold = edge_setup(where, corners, kit_header)
    wave = vectors(case, corner.vdd, edge_knots(threshold, falling, START + RELAXED_DELAY, final), falling)

    delay, margin = criterion(case, corner, kit_header, RELAXED_DELAY)._margin(wave, START, STOP)

    assert (margin != constraint.FAILED) == passing
    assert (delay is not None) == passing


@pytest.mark.parametrize("where", STILL_CASES, ids="-".join)
@pytest.mark.parametrize("rail", ["low", "high"])
@pytest.mark.parametrize("peak, passing", [(0.099, True), (0.101, False)])
def test_still_output_disturbance_limit(where, rail, peak, passing, corners, kit_header):
    case = find_case(*where)
    assert case.expect == "low"
    case = dataclasses.replace(case, expect=rail)
    corner = corners[BUILD_CORNER[where[0]]]
    wave = vectors(case, corner.vdd, bump_knots(peak), falling=rail == "high")

    deviation, margin = criterion(case, corner, kit_header)._margin(wave, START, STOP)

    assert deviation == pytest.approx(peak * corner.vdd, abs=1e-12)
    assert (margin < 0) == passing


@pytest.mark.parametrize("peak, passing", [(0.901, True), (0.899, False)])
def test_pulse_reach_limit(peak, passing, corners, kit_header):
    case = find_case("sg13g2_lgcp_1", "min_pulse_width", "CLK", "rise")
    assert case.expect == "reach"
    corner = corners["mission_low"]
    wave = vectors(case, corner.vdd, pulse_knots(peak))

    excursion, margin = criterion(case, corner, kit_header)._margin(wave, START, STOP)

    assert excursion == pytest.approx(peak * corner.vdd, abs=1e-12)
    assert (margin < 0) == passing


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
        value = OFFSET + constraint.SIGNS[self.case.value] * shift
        self.values.append(value)
        if value <= self.cliff:
            return None, (None, constraint.FAILED)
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
    return constraint.span_of(case, slew, slew, FLOOR)


def answer_in_span(case, share, slew=SLEW):
    lowest, highest = span(case, slew)
    return lowest + share * (highest - lowest)


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
@pytest.mark.parametrize("share", [0.05, 0.5, 0.95])
def test_search_returns_smallest_passing_value(case, share):
    lowest, highest = span(case)
    model = ModelSearch(case, answer_in_span(case, share))

    result = constraint.solve(model, lowest, highest)

    assert model.passes(result["value"])
    assert model.answer <= result["value"] <= model.answer + constraint.RESOLUTION
    assert result["value"] - result["resolution"] <= model.answer
    assert result["resolution"] <= constraint.RESOLUTION
    assert result["runs"] == model.runs <= constraint.MAX_RUNS
    assert result["offset"] == pytest.approx(OFFSET, abs=1e-18)
    assert result["relaxed_delay"] > D0


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
@pytest.mark.parametrize("share", [0.05, 0.5, 0.95])
@pytest.mark.parametrize("distance", [-30e-12, 30e-12])
def test_predicted_search_returns_smallest_passing_value(case, share, distance):
    lowest, highest = span(case)
    model = ModelSearch(case, answer_in_span(case, share))

    result = constraint.solve(model, lowest, highest, prediction=model.answer + distance)

    assert model.answer <= result["value"] <= model.answer + constraint.RESOLUTION
    assert result["runs"] == model.runs <= constraint.MAX_RUNS
    assert all(lowest <= value <= highest for value in model.values[1:])


@pytest.mark.parametrize("distance", [-30e-12, 30e-12])
def test_prediction_near_answer_takes_no_more_runs(distance, kit_header):
    case = SOLVE_CASES[0]
    worse = []
    for slew in grid_slews(kit_header, "constraint", 1):
        lowest, highest = span(case, slew)
        for share in np.linspace(0.05, 0.95, 19):
            answer = lowest + share * (highest - lowest)
            whole = constraint.solve(ModelSearch(case, answer), lowest, highest)
            predicted = constraint.solve(ModelSearch(case, answer), lowest, highest, prediction=answer + distance)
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

    result = constraint.solve(model, lowest, highest, prediction)

    assert result["runs"] == model.runs <= constraint.MAX_RUNS
    assert model.passes(result["value"])
    assert model.cliff < result["value"] <= model.cliff + result["resolution"]
    assert all(lowest <= value <= highest for value in model.values[1:])


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
@pytest.mark.parametrize("predicted", [False, True])
def test_search_passing_everywhere_has_no_bracket(case, predicted):
    lowest, highest = span(case)
    model = ModelSearch(case, lowest - 100e-12)

    with pytest.raises(SearchError, match="no bracket"):
        constraint.solve(model, lowest, highest, prediction=lowest + 50e-12 if predicted else None)

    assert model.runs <= constraint.MAX_RUNS


@pytest.mark.parametrize("case", SOLVE_CASES, ids=case_id)
def test_search_failing_at_relaxed_value_raises(case):
    lowest, highest = span(case)
    model = ModelSearch(case, highest + 90e-12)

    with pytest.raises(SearchError, match="fails at the relaxed value"):
        constraint.solve(model, lowest, highest)

    assert model.runs == 1


# PREDICTION AND BRACKET ON RECORDED MARGINS

def neighbour_slope(case, answer):
    """Margin slope of the delay model at its answer, as the neighbouring point's search leaves it."""
    model = ModelSearch(case, answer)
    lowest, highest = span(case)
    return constraint.solve(model, lowest, highest)["slope"]


def test_prediction_within_the_first_step_closes_in_few_runs():
    case = SOLVE_CASES[0]
    answer = 83.21e-12
    slope = neighbour_slope(case, answer + 3e-12)
    model = ModelSearch(case, answer)
    model.expected_offset = OFFSET - 0.3e-12            # the drivers' calibrated delays, close to the cell's own
    lowest, highest = span(case)

    result = constraint.solve(model, lowest, highest, prediction=answer + 0.7e-12, relaxed_delay=D0, slope=slope)

    assert answer <= result["value"] <= answer + constraint.RESOLUTION
    assert result["runs"] <= 4


def test_prediction_off_by_far_widens_its_steps():
    case = SOLVE_CASES[0]
    answer = 83.21e-12
    model = ModelSearch(case, answer)
    lowest, highest = span(case)

    result = constraint.solve(model, lowest, highest, prediction=answer + 150e-12, relaxed_delay=D0)

    assert answer <= result["value"] <= answer + constraint.RESOLUTION
    moves = np.abs(np.diff(model.values[:4]))
    assert moves[1] > moves[0]
    assert result["runs"] <= constraint.MAX_RUNS


def test_steps_stay_inside_the_range_on_a_cliff_past_a_steep_margin():
    # The margin grows steeply toward a cliff 0.3 ps below the answer, where a secant through two passing runs
    # would step far past the cliff and out of the range.
    case = SOLVE_CASES[0]
    lowest, highest = span(case)
    answer = lowest + 5e-12
    model = ModelSearch(case, answer, cliff=answer - 0.3e-12)

    result = constraint.solve(model, lowest, highest, prediction=answer + 40e-12, relaxed_delay=D0)

    assert answer <= result["value"] <= answer + constraint.RESOLUTION
    assert all(lowest <= value <= highest for value in model.values[1:])


def test_whole_range_pulse_search_at_the_widest_slew(kit_header):
    # A 2.507 ns driver: pulses narrower than the floor never cross the threshold at the pin and fail as a cliff.
    case = SOLVE_CASES[2]
    widest = grid_slews(kit_header, "pulse", 1)[-1]
    floor = 0.62e-9
    lowest, highest = constraint.span_of(case, widest, widest, floor)
    model = ModelSearch(case, floor + 0.3538e-9, cliff=floor)

    result = constraint.solve(model, lowest, highest)

    assert model.answer <= result["value"] <= model.answer + constraint.RESOLUTION
    assert result["runs"] <= constraint.MAX_RUNS
    assert lowest == floor


def test_prediction_from_solved_neighbours():
    constrained = [1.0, 2.0, 4.0]
    related = [1.0, 3.0, 5.0]
    values = [[10.0, 14.0, 18.0], [12.0, 17.0]]

    # planar from three neighbours, linear in the square root of the slew along the row or the column from two,
    # one neighbour, nothing
    assert constraint.predict(values, 1, 2, constrained, related) == 17.0 + 18.0 - 14.0
    assert constraint.predict([[10.0, 14.0]], 0, 2, constrained, related) == pytest.approx(
        14.0 + 4.0 * (5 ** 0.5 - 3 ** 0.5) / (3 ** 0.5 - 1.0), rel=1e-12, abs=0)
    assert constraint.predict([[10.0], [12.0]], 2, 0, constrained, related) == pytest.approx(
        12.0 + 2.0 * (4 ** 0.5 - 2 ** 0.5) / (2 ** 0.5 - 1.0), rel=1e-12, abs=0)
    assert constraint.predict([[10.0]], 0, 1, constrained, related) == 10.0
    assert constraint.predict([[]], 0, 0, constrained, related) is None


def table_answer(name, constrained_slew, related_slew):
    base = {"setup_rising-D-rise": 60e-12, "hold_rising-D-fall": -25e-12, "min_pulse_width-CLK-rise": 180e-12}[name]
    return base + 0.2 * constrained_slew - 0.1 * related_slew


def test_tables_keep_their_own_answers(monkeypatch, kit_header):
    def build(cell, corner, header, case, drivers, slews, span, delays=(0.0, 0.0), side_slews=None):
        return ModelSearch(case, table_answer(constraint.case_name(case), slews[0], slews[-1]), cell=cell,
                           corner=corner)

    monkeypatch.setattr(constraint, "Search", build)
    cell = load_cell("sg13g2_dfrbp_1")
    corner = SimpleNamespace(vdd=1.2)
    constrained_slews = grid_slews(kit_header, "constraint", 1)
    related_slews = grid_slews(kit_header, "constraint", 2)
    calibration = {}
    for pin, sense in (("D", "rise"), ("D", "fall"), ("CLK", "rise"), ("CLK", "fall"), ("RESET_B", "rise"),
                      ("RESET_B", "fall")):
        calibration[(pin, sense)] = {"pin": pin, "sense": sense, "bare": {"1": 20e-12}, "points": [
            {"target": slew, "rung": 0, "cs": 0.0, "delay": 0.0, "waveform": [share * 60e-12 for share in WAVEFORM]}
            for slew in constrained_slews + related_slews]}
    setup, hold, pulse = SOLVE_CASES[:3]

    # tables in turn, the first again at the end
    tables = [constraint.constraint_table(cell, corner, kit_header, case, calibration, constrained_slews, related_slews)
              for case in (setup, hold, pulse, setup)]

    assert tables[3]["values"] == tables[0]["values"]
    for table in tables:
        columns = [None] if table["index_2"] is None else table["index_2"]
        for row, constrained_slew in zip(table["values"], table["index_1"]):
            assert len(row) == len(columns)
            for value, related_slew in zip(row, columns):
                answer = table_answer(table["case"], constrained_slew, related_slew or constrained_slew)
                assert answer <= value <= answer + constraint.RESOLUTION
        assert table["runs_searched"] <= constraint.MAX_RUNS * table["searches"]
    assert all(abs(first - second) > 50e-12 for first, second in zip(np.ravel(tables[0]["values"]),
                                                                      np.ravel(tables[1]["values"])))


@pytest.mark.parametrize("cell_name, case_key, shared_by", [
    ("sg13g2_dfrbp_1", ("setup_rising", "D", "rise"), "column"),
    ("sg13g2_dlhq_1", ("setup_falling", "D", "rise"), "row")])
def test_relaxed_delay_is_shared_along_the_observed_edge(monkeypatch, kit_header, cell_name, case_key, shared_by):
    # a clock-to-output delay depends on the related (clock) slew, a latch's D-to-Q delay on the constrained one
    seen = {}

    def solve(search, lowest, highest, prediction=None, relaxed_delay=None, slope=None, step=None, tau=None):
        row, column = search.point
        seen[(row, column)] = relaxed_delay
        return {"value": 0.0, "target": 0.0, "resolution": 0.0, "runs": 1, "slope": None, "tau": None,
                "relaxed_delay": f"relaxed at row {row}, column {column}"}

    points = iter((row, column) for row in range(2) for column in range(2))

    def build(cell, corner, header, case, drivers, slews, span, delays=(0.0, 0.0), side_slews=None):
        return SimpleNamespace(point=next(points))

    monkeypatch.setattr(constraint, "Search", build)
    monkeypatch.setattr(constraint, "solve", solve)
    cell = load_cell(cell_name)
    case = find_case(cell_name, *case_key)
    slews = grid_slews(kit_header, "constraint", 1)[:2]
    calibration = {(pin, sense): {"pin": pin, "sense": sense, "bare": {"1": 20e-12}, "points": [
        {"target": slew, "rung": 0, "cs": 0.0, "delay": 0.0, "waveform": [share * 60e-12 for share in WAVEFORM]}
        for slew in slews]} for pin in cell.inputs for sense in ("rise", "fall")}
    constraint.constraint_table(cell, SimpleNamespace(vdd=1.2), kit_header, case, calibration, slews, slews)

    assert seen[(0, 0)] is None
    if shared_by == "column":
        assert seen == {(0, 0): None, (0, 1): None, (1, 0): "relaxed at row 0, column 0",
                        (1, 1): "relaxed at row 0, column 1"}
    else:
        assert seen == {(0, 0): None, (0, 1): "relaxed at row 0, column 0", (1, 0): None,
                        (1, 1): "relaxed at row 1, column 0"}


# CASES OF THE SAMPLE CELLS

def test_sample_cells_have_every_constraint_case():
    found = {name: sorted((case.timing_type, case.pin, case.sense) for case in cell_cases(name))
             for name in SAMPLE_CELLS}

    assert found["sg13g2_dfrbp_1"] == sorted([
        ("setup_rising", "D", "rise"), ("setup_rising", "D", "fall"),
        ("hold_rising", "D", "rise"), ("hold_rising", "D", "fall"),
        ("recovery_rising", "RESET_B", "rise"), ("removal_rising", "RESET_B", "rise"),
        ("min_pulse_width", "CLK", "rise"), ("min_pulse_width", "CLK", "fall"),
        ("min_pulse_width", "RESET_B", "fall")])
    assert found["sg13g2_lgcp_1"] == sorted([
        ("setup_rising", "GATE", "rise"), ("setup_rising", "GATE", "fall"),
        ("hold_rising", "GATE", "rise"), ("hold_rising", "GATE", "fall"),
        ("min_pulse_width", "CLK", "rise"), ("min_pulse_width", "CLK", "fall")])
    assert found["sg13g2_dlhq_1"] == sorted([
        ("setup_falling", "D", "rise"), ("setup_falling", "D", "fall"),
        ("hold_falling", "D", "rise"), ("hold_falling", "D", "fall"),
        ("min_pulse_width", "GATE", "rise")])
    assert found["sg13g2_dllrq_1"] == sorted([
        ("setup_rising", "D", "rise"), ("setup_rising", "D", "fall"),
        ("hold_rising", "D", "rise"), ("hold_rising", "D", "fall"),
        ("recovery_rising", "RESET_B", "rise"), ("removal_rising", "RESET_B", "rise"),
        ("min_pulse_width", "GATE_N", "fall"), ("min_pulse_width", "RESET_B", "fall")])


def test_latch_setup_is_watched_from_the_data_edge_and_hold_from_the_closing_edge():
    setup = find_case("sg13g2_dlhq_1", "setup_falling", "D", "rise")
    hold = find_case("sg13g2_dlhq_1", "hold_falling", "D", "fall")
    assert setup.observe == setup.moving == (1, "D")
    assert hold.observe == (1, "GATE") and hold.expect == "high"


def changes(sequence, step, pin):
    steps = sequence.all_steps
    if not 0 <= step < len(steps):
        return False
    previous = sequence.initial[pin]
    for levels in steps[:step]:
        previous = levels.get(pin, previous)
    return steps[step].get(pin, previous) != previous


@pytest.mark.parametrize("name, case", all_cases(), ids=case_id)
def test_moving_and_observed_edges_change_their_pins(name, case):
    moving_step, moving_pin = case.moving
    observe_step, observe_pin = case.observe

    assert changes(case.sequence, moving_step, moving_pin)
    assert changes(case.sequence, observe_step, observe_pin)
    assert case.output in load_cell(name).outputs
    if case.value == "pulse":
        assert moving_pin == case.pin
        assert any(changes(case.sequence, step, moving_pin) for step in range(moving_step))
    else:
        fixed_pin = case.related_pin if moving_pin == case.pin else case.pin
        assert moving_pin in (case.pin, case.related_pin)
        assert changes(case.sequence, moving_step, fixed_pin)


@pytest.mark.parametrize("where", STILL_CASES, ids="-".join)
def test_outputs_that_must_stay_still_are_limited_in_disturbance(where):
    assert find_case(*where).expect == "low"


@functools.cache
def description(name):
    return tomllib.loads((cells.CELL_DIR / f"{name}.toml").read_text())


def garbled(edit):
    data = copy.deepcopy(description("sg13g2_dfrbp_1"))
    entry = data["constraint"][0]
    edit(entry, entry["case"][0])
    return cell_from_dict(data, "garbled")


GARBLES = {
    "missing moving": (lambda entry, case: case.pop("moving"), "bad constraint case"),
    "missing output": (lambda entry, case: case.pop("output"), "bad constraint case"),
    "moving without pin": (lambda entry, case: case.update(moving="1"), "bad constraint case"),
    "observed step not a number": (lambda entry, case: case.update(observe="one CLK"), "bad constraint case"),
    "unknown expect": (lambda entry, case: case.update(expect="settle"), "unknown value or expect"),
    "unknown value": (lambda entry, case: entry.update(value="constrained + related"), "unknown value or expect"),
    "unknown pin in a step": (lambda entry, case: case.update(steps=["EN=1 CLK=1"]), "'EN' is not an input pin"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_case_raises(garble):
    edit, message = GARBLES[garble]
    cell = garbled(edit)

    with pytest.raises(CellError, match=message):
        constraint.cases(cell)


@pytest.mark.parametrize("garble", [
    lambda entry, case: case.pop("sense"),
    lambda entry, case: entry.pop("timing_type"),
    lambda entry, case: case.update(moving=1),
], ids=["missing sense", "missing timing_type", "moving not text"])
def test_garbled_case_outside_check_raises(garble):
    cell = garbled(garble)

    with pytest.raises(CellError):
        constraint.cases(cell)


# SEARCH SPANS

SETUP_LIKE = [(name, case) for name, case in all_cases() if case.value != "pulse"]
PULSES = [(name, case) for name, case in all_cases() if case.value == "pulse"]


@pytest.mark.parametrize("name, case", SETUP_LIKE, ids=case_id)
def test_setup_like_span_is_symmetric_and_grows_with_both_slews(name, case, kit_header):
    constrained_slews = grid_slews(kit_header, "constraint", 1)
    related_slews = grid_slews(kit_header, "constraint", 2)

    for constrained_slew in constrained_slews:
        for related_slew in related_slews:
            lowest, highest = constraint.span_of(case, constrained_slew, related_slew)
            assert lowest == -highest
            assert highest > 0
    for smaller, larger in zip(constrained_slews, constrained_slews[1:]):
        assert constraint.span_of(case, larger, SLEW)[1] > constraint.span_of(case, smaller, SLEW)[1]
    for smaller, larger in zip(related_slews, related_slews[1:]):
        assert constraint.span_of(case, SLEW, larger)[1] > constraint.span_of(case, SLEW, smaller)[1]


@pytest.mark.parametrize("name, case", PULSES, ids=case_id)
def test_pulse_span_starts_above_zero(name, case, kit_header):
    for slew in grid_slews(kit_header, "pulse", 1):
        lowest, highest = span(case, slew)
        assert 0 < lowest < highest


@pytest.mark.parametrize("name, case", [(name, case) for name, case in all_cases() if case.value == "pulse"],
                         ids=case_id)
def test_pulse_span_needs_its_floor(name, case):
    with pytest.raises(SearchError, match="floor"):
        constraint.span_of(case, SLEW, SLEW)


def test_pulse_floor_is_the_climb_to_the_input_threshold(kit_header):
    # a waveform that passes 50 % of its swing 0.4 ns after it leaves the rail
    waveform = [float(np.interp(share, [0.0, 0.5, 1.0], [0.0, 0.4e-9, 1.0e-9])) for share in WAVEFORM]
    assert constraint.pulse_floor({"waveform": waveform}, kit_header, "rise") == pytest.approx(0.4e-9, abs=1e-15)


class StillModel(ModelSearch):
    """An output that must stay low, whose runt pulse peaks at limit * exp((answer - value) / tau) and flips to the
    other rail past half the swing."""

    TAU = 2e-12

    def run(self, shift):
        self.runs += 1
        value = OFFSET + constraint.SIGNS[self.case.value] * shift
        self.values.append(value)
        limit = constraint.STILL_LIMIT * self.corner.vdd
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

    result = constraint.solve(model, lowest, highest, prediction=model.answer + distance, step=5e-12)

    assert model.answer <= result["value"] <= model.answer + constraint.RESOLUTION
    assert result["slope"] is not None
    assert model.runs <= 6


# FLIPS OF AN OUTPUT THAT MUST STAY STILL

FLIP_TAU = 50e-12
FLIP_A = 300e-12


def flip_delay(boundary, value, a=FLIP_A, tau=FLIP_TAU):
    return a - tau * math.log((boundary - value) / 1e-12)


@pytest.mark.parametrize("where", STILL_CASES, ids="-".join)
@pytest.mark.parametrize("peak, flips", [(0.499, False), (0.501, True)])
def test_flip_delay_is_measured_past_half_the_swing(where, peak, flips, corners, kit_header):
    case = find_case(*where)
    corner = corners[BUILD_CORNER[where[0]]]
    search = criterion(case, corner, kit_header)
    search.flip = None
    knots = [(0.0, 0.0), (START + 100e-12, 0.0), (START + 200e-12, peak), (END, peak)]

    search._margin(vectors(case, corner.vdd, knots), START, STOP)

    if flips:
        # half the swing is crossed at 100 ps + 100 ps * 0.5 / peak from the start
        assert search.flip == pytest.approx(100e-12 + 100e-12 * 0.5 / peak, abs=1e-15)
    else:
        assert search.flip is None


def test_regeneration_boundary_through_three_flips():
    boundary = -46.3e-12
    flipped = [(v, flip_delay(boundary, v)) for v in (-52e-12, -48e-12, -47e-12)]

    found, tau = constraint.regeneration_boundary(flipped)

    assert found == pytest.approx(boundary, abs=1e-3 * constraint.RESOLUTION)
    assert tau == pytest.approx(FLIP_TAU, rel=1e-6, abs=0)


@pytest.mark.parametrize("delays", [(300e-12, 320e-12, 310e-12),       # not growing
                                    (300e-12, 310e-12, 320e-12),       # growing in step with the value
                                    (300e-12, 330e-12, 340e-12)])      # growing ever slower
def test_regeneration_boundary_needs_ever_faster_growth(delays):
    flipped = list(zip((-50e-12, -48e-12, -46e-12), delays))

    assert constraint.regeneration_boundary(flipped) is None


def flip_runs(boundary, values, order=1):
    runs = constraint.Runs(runt=(0.12, 0.6))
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

    assert runs.flip_boundary(FLIP_TAU) == pytest.approx(boundary, abs=1e-3 * constraint.RESOLUTION)
    assert runs.flip_boundary() == pytest.approx(boundary, abs=1e-3 * constraint.RESOLUTION)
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
    runs = constraint.Runs()
    for value in (-30.0, 1.0, 2.5, 3.0):
        runs.add(value, (value - 2.0) + 0.3 * (value - 2.0) ** 2)

    found = constraint.inverse_quadratic(runs, 1.0, 3.0)

    secant = 3.0 - runs.measure(3.0) * 2.0 / (runs.measure(3.0) - runs.measure(1.0))
    assert abs(found - 2.0) < 0.3 * abs(secant - 2.0)
    assert constraint.inverse_quadratic(flip_runs(0.0, [-2.0, 1.0]), -2.0, 1.0) is None


class FlipModel(ModelSearch):
    """An output that must stay low and flips below its answer, after a time that grows as the value nears it."""

    def run(self, shift):
        self.runs += 1
        value = OFFSET + constraint.SIGNS[self.case.value] * shift
        self.values.append(value)
        if value < self.answer:
            self.flip = flip_delay(self.answer, value)
            return value, (self.corner.vdd, self.corner.vdd - constraint.STILL_LIMIT * self.corner.vdd)
        self.flip = None
        return value, (1e-3, 1e-3 - constraint.STILL_LIMIT * self.corner.vdd)

    def passes(self, value):
        return value >= self.answer


@pytest.mark.parametrize("distance", [-5e-12, -0.4e-12, 0.4e-12, 5e-12])
@pytest.mark.parametrize("tau", [None, FLIP_TAU])
def test_flips_guide_a_search_with_no_runt(distance, tau):
    case = find_case("sg13g2_dfrbp_1", "removal_rising", "RESET_B", "rise")
    lowest, highest = span(case)
    answer = -46.3e-12
    model, bisected = FlipModel(case, answer), FlipModel(case, answer)

    result = constraint.solve(model, lowest, highest, prediction=answer + distance, step=5e-12, tau=tau)
    model.flip = None
    bisected.run = lambda shift, run=bisected.run: (run(shift), setattr(bisected, "flip", None))[0]
    baseline = constraint.solve(bisected, lowest, highest, prediction=answer + distance, step=5e-12)

    assert answer <= result["value"] <= answer + constraint.RESOLUTION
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

    result = constraint.solve(model, lowest, highest, prediction=answer - 40e-12, step=2e-12, tau=1e-13)

    assert answer <= result["value"] <= answer + constraint.RESOLUTION
    assert result["runs"] <= 12
