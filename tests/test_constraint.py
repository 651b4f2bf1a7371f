import copy
import math
import dataclasses
import functools
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from cellcornerpower import cells, decks, engine
from cellcornerpower.cells import CellError, cell_from_dict, load_cell
from cellcornerpower.drivers import Driver
from cellcornerpower.experiments import constraint
from cellcornerpower.experiments.calibration import WAVEFORM_VOLTAGES as WAVEFORM
from cellcornerpower.experiments.calibration import CalibrationError
from cellcornerpower.experiments.switching import first_spacing
from cellcornerpower.measure import MeasureError, NoCrossing, crossing
from test_constraint_search import SOLVE_CASES, ModelSearch, grid_slews

SAMPLE_CELLS = ("sg13g2_dfrbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")
BUILD_CORNER = {"sg13g2_dfrbp_1": "typ", "sg13g2_lgcp_1": "mission_low", "sg13g2_dlhq_1": "typ",
                "sg13g2_dllrq_1": "typ"}

START = 1.0e-9              # window of the observed edge
STOP = 2.0e-9
END = 2.5e-9
RELAXED_DELAY = 100e-12
RAMP = 40e-12
SLEW = 50e-12
SIDE = 20e-12               # bare rung slew of the pins that are not searched
SHIFT = -100e-12
FLOOR = 30e-12              # pulse-width floor of the stand-in drivers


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
    assert margin == pytest.approx((growth - 1.0 - constraint.DELAY_GROWTH) * RELAXED_DELAY, abs=1e-16)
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


# SEARCH OF A TABLE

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


# PULSE-WIDTH FLOOR

def test_pulse_floor_is_the_climb_to_the_input_threshold(kit_header):
    # a waveform that passes 50 % of its swing 0.4 ns after it leaves the rail
    waveform = [float(np.interp(share, [0.0, 0.5, 1.0], [0.0, 0.4e-9, 1.0e-9])) for share in WAVEFORM]
    assert constraint.pulse_floor({"waveform": waveform}, kit_header, "rise") == pytest.approx(0.4e-9, abs=1e-15)


# FLIPS OF AN OUTPUT THAT MUST STAY STILL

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


SETUP = ("sg13g2_dfrbp_1", "setup_rising", "D", "rise")
PULSE = ("sg13g2_dfrbp_1", "min_pulse_width", "CLK", "rise")


# RECORDED VECTORS

def search_for(where, corner, header, monkeypatch, side=None):
    """A Search of one dfrbp case on a deck that is never rendered."""
    monkeypatch.setattr(engine, "render_sequence", lambda *args, **kwargs: "deck")
    case = find_case(*where)
    lowest, highest = constraint.span_of(case, SLEW, SLEW, FLOOR)
    drivers = {case.pin: Driver(1, 0.0), case.related_pin: Driver(1, 0.0)}
    side = {"RESET_B": SIDE} if side is None else side
    return constraint.Search(load_cell(where[0]), corner, header, case, drivers, (SLEW, SLEW),
                             2.0 * max(abs(lowest), highest), side_slews=side)


def ramps(time, vdd, initial, changes):
    """A pin from its initial share of VDD through (start, share) ramps of RAMP each."""
    knots, shares = [0.0], [initial]
    for start, share in changes:
        knots += [start, start + RAMP]
        shares += [shares[-1], share]
    knots.append(time[-1])
    shares.append(shares[-1])
    return vdd * np.interp(time, knots, shares)


def sample(end, knots):
    return np.union1d(np.arange(0.0, end, 1e-12), [k for k in knots if 0.0 <= k <= end] + [end])


def setup_vectors(search, shift, delay, output_share=1.0, d_share=1.0, clock=True, end=None):
    """setup_rising D rise: D and CLK rise in step 1, D moved by shift; Q rises delay after CLK's midpoint."""
    sequence = search.case.sequence
    times = decks.step_times(sequence, search.spacing)
    vdd = search.corner.vdd
    t_clock = times[1] + search.header.threshold("input_threshold_pct_rise") * RAMP
    q_start = t_clock + delay - search.header.threshold("output_threshold_pct_rise") * RAMP
    end = times[-1] if end is None else end
    time = sample(end, [times[0], times[1], times[1] + shift, q_start] +
                  [t + RAMP for t in (times[0], times[1], times[1] + shift, q_start)])
    return {"time": time,
            "reset_b": ramps(time, vdd, 0.0, [(times[0], 1.0)]),
            "d": ramps(time, vdd, 0.0, [(times[1] + shift, d_share)]),
            "clk": ramps(time, vdd, 0.0, [(times[1], 1.0)] if clock else []),
            "q": ramps(time, vdd, 0.0, [(q_start, output_share)])}


def pulse_vectors(search, shift, high=1.0, low=0.0):
    """min_pulse_width CLK rise: CLK rises to high in step 1 and falls to low at step 2 moved by shift."""
    times = decks.step_times(search.case.sequence, search.spacing)
    vdd = search.corner.vdd
    falls = times[2] + shift
    time = sample(times[-1], [times[0], times[1], falls, times[0] + RAMP, times[1] + RAMP, falls + RAMP])
    return {"time": time,
            "reset_b": ramps(time, vdd, 0.0, [(times[0], 1.0)]),
            "d": ramps(time, vdd, 1.0, []),
            "clk": ramps(time, vdd, 0.0, [(times[1], high), (falls, low)]),
            "q": ramps(time, vdd, 0.0, [(times[1] + 150e-12, 1.0)])}


def recorded(monkeypatch, make, short=0.0):
    """engine.simulate replaced by vectors made from the run's shift, ended at the run's stop time (short of it by
    a share, where given) with a settled supply current."""
    def simulate(deck, spacing, units, params=None, loaded=None, step=None, hold=0.0):
        stop = (decks.LEAD + units * spacing + hold) * (1.0 - short)
        found = make(params["shift"])
        time = found["time"]
        kept = time < stop
        clipped = {name: np.append(values[kept], np.interp(stop, time, values)) for name, values in found.items()
                   if name != "time"}
        clipped["time"] = np.append(time[kept], stop)
        clipped.setdefault("vp#branch", np.zeros_like(clipped["time"]))
        return clipped

    monkeypatch.setattr(engine, "simulate", simulate)


@pytest.mark.parametrize("growth", [1.05, 1.15])
def test_good_run_gives_value_and_margin(growth, monkeypatch, corners, kit_header):
    search = search_for(SETUP, corners["typ"], kit_header, monkeypatch)
    delay = growth * RELAXED_DELAY
    recorded(monkeypatch, lambda shift: setup_vectors(search, shift, delay))

    value, (measured, margin) = search.run(SHIFT)
    assert value == pytest.approx(-SHIFT, abs=1e-16)
    assert measured == pytest.approx(delay, abs=1e-16)
    assert margin == 0.0

    search.relaxed_delay = RELAXED_DELAY
    value, (measured, margin) = search.run(SHIFT)
    assert margin == pytest.approx((growth - 1.0 - constraint.DELAY_GROWTH) * RELAXED_DELAY, abs=1e-16)
    assert (margin < 0) == (growth < 1.0 + constraint.DELAY_GROWTH)


@pytest.mark.parametrize("final", [0.0, 0.6])
def test_output_missing_its_level_is_a_failing_margin(final, monkeypatch, corners, kit_header):
    search = search_for(SETUP, corners["typ"], kit_header, monkeypatch)
    search.relaxed_delay = RELAXED_DELAY
    recorded(monkeypatch, lambda shift: setup_vectors(search, shift, RELAXED_DELAY, output_share=final))

    value, (measured, margin) = search.run(SHIFT)

    assert value == pytest.approx(-SHIFT, abs=1e-16)
    assert (measured, margin) == (None, constraint.FAILED)


@pytest.mark.parametrize("where, make", [
    (SETUP, lambda search, shift: setup_vectors(search, shift, RELAXED_DELAY, d_share=0.45)),
    (PULSE, lambda search, shift: pulse_vectors(search, shift, high=0.45)),
    (PULSE, lambda search, shift: pulse_vectors(search, shift, low=0.55)),
], ids=["setup moved edge", "pulse first edge", "pulse moved edge"])
def test_moving_pin_short_of_its_threshold_is_a_failing_margin(where, make, monkeypatch, corners, kit_header):
    search = search_for(where, corners["typ"], kit_header, monkeypatch)
    recorded(monkeypatch, lambda shift: make(search, shift))

    assert search.run(SHIFT) == (None, (None, constraint.FAILED))


@pytest.mark.parametrize("share", [0.501, 0.499])
def test_pulse_limit_at_the_input_threshold(share, monkeypatch, corners, kit_header):
    search = search_for(PULSE, corners["typ"], kit_header, monkeypatch)
    assert kit_header.threshold("input_threshold_pct_rise") == 0.5
    recorded(monkeypatch, lambda shift: pulse_vectors(search, shift, high=share))

    value, (measured, margin) = search.run(SHIFT)

    assert (margin == constraint.FAILED) == (share < 0.5)
    assert (value is None) == (share < 0.5)


@pytest.mark.parametrize("make, short, far, message", [
    (lambda search, shift: setup_vectors(search, shift, RELAXED_DELAY, clock=False), 0.0, False, "no rising crossing"),
    (lambda search, shift: setup_vectors(search, shift, RELAXED_DELAY), 0.5, False, "before the run's end"),
    (lambda search, shift: setup_vectors(search, SHIFT, RELAXED_DELAY), 0.5, True, "before the run's end"),
], ids=["related edge missing", "vectors end before the watched window", "moved window past the vectors"])
def test_other_measurement_errors_raise(make, short, far, message, monkeypatch, corners, kit_header):
    search = search_for(SETUP, corners["typ"], kit_header, monkeypatch)
    recorded(monkeypatch, lambda shift: make(search, shift), short=short)
    # the last case moves D far past the clock, with vectors of an ordinary run that end half way
    shift = 10 * search.spacing if far else SHIFT

    with pytest.raises(MeasureError, match=message):
        search.run(shift)


@pytest.mark.parametrize("short, passing", [(0.5e-6, True), (2e-6, False)])
def test_vectors_end_limit(short, passing, monkeypatch, corners, kit_header):
    search = search_for(SETUP, corners["typ"], kit_header, monkeypatch)
    recorded(monkeypatch, lambda shift: setup_vectors(search, shift, RELAXED_DELAY), short=short)

    if passing:
        assert search.run(SHIFT)[0] == pytest.approx(-SHIFT, abs=1e-16)
    else:
        with pytest.raises(MeasureError, match="before the run's end"):
            search.run(SHIFT)


def test_broken_run_stops_the_search(monkeypatch, corners, kit_header):
    search = search_for(SETUP, corners["typ"], kit_header, monkeypatch)
    recorded(monkeypatch, lambda shift: setup_vectors(search, shift, RELAXED_DELAY, clock=False))
    lowest, highest = constraint.span_of(search.case, SLEW, SLEW)

    with pytest.raises(MeasureError, match="no rising crossing"):
        constraint.solve(search, lowest, highest)

    assert search.runs == 1


# CROSSING KINDS

def test_missing_crossing_is_its_own_error():
    time = np.linspace(0.0, 1e-9, 101)
    volts = np.interp(time, [0.0, 0.4e-9, 0.5e-9, 1e-9], [0.0, 0.0, 1.2, 1.2])

    with pytest.raises(NoCrossing):
        crossing(time, volts, 0.6, False, 0.0, 1e-9)
    with pytest.raises(NoCrossing):
        crossing(time, volts, 0.6, True, 0.6e-9, 1e-9)


@pytest.mark.parametrize("start, stop", [(1e-9, 2e-9), (1.5e-9, 2e-9), (-2e-9, -1e-9), (-2e-9, 0.0)],
                         ids=["from the end", "after the end", "before the start", "up to the start"])
def test_window_outside_the_vectors_is_not_a_missing_crossing(start, stop):
    time = np.linspace(0.0, 1e-9, 101)
    volts = np.interp(time, [0.0, 0.4e-9, 0.5e-9, 1e-9], [0.0, 0.0, 1.2, 1.2])

    with pytest.raises(MeasureError) as raised:
        crossing(time, volts, 0.6, True, start, stop)

    assert not isinstance(raised.value, NoCrossing)


# SLEW OF PINS THAT ARE NOT SEARCHED

def bare_calibration(slews):
    """Calibration entries with only their ladder probe: {(pin, sense): {rung: slew}}."""
    return {(pin, sense): {"pin": pin, "sense": sense, "bare": bare, "points": []}
            for (pin, sense), bare in slews.items()}


@pytest.mark.parametrize("rise, fall", [(21e-12, 19e-12), (19e-12, 21e-12)])
def test_side_slew_is_the_larger_bare_edge(rise, fall):
    case = find_case(*SETUP)
    calibration = bare_calibration({("RESET_B", "rise"): {"0": 30e-12, "1": rise},
                                    ("RESET_B", "fall"): {"0": 30e-12, "1": fall}})

    assert constraint.side_slews(load_cell("sg13g2_dfrbp_1"), case, calibration) == {"RESET_B": 21e-12}


@pytest.mark.parametrize("garble", ["rung 1 not probed", "no entry", "no bare", "not a number", "negative",
                                    "not finite"])
def test_side_slew_missing_or_garbled_fails(garble):
    case = find_case(*SETUP)
    slews = {("RESET_B", "rise"): {"0": 30e-12, "1": 20e-12}, ("RESET_B", "fall"): {"0": 30e-12, "1": 20e-12}}
    fall = slews[("RESET_B", "fall")]
    if garble == "rung 1 not probed":
        del fall["1"]
    elif garble == "not a number":
        fall["1"] = "fast"
    elif garble == "negative":
        fall["1"] = -20e-12
    elif garble == "not finite":
        fall["1"] = math.nan
    calibration = bare_calibration(slews)
    if garble == "no entry":
        del calibration[("RESET_B", "fall")]
    elif garble == "no bare":
        del calibration[("RESET_B", "fall")]["bare"]

    with pytest.raises(CalibrationError, match="RESET_B fall"):
        constraint.side_slews(load_cell("sg13g2_dfrbp_1"), case, calibration)


@pytest.mark.parametrize("side", [15e-12, 60e-12])
def test_lead_in_follows_the_measured_side_slew(side, monkeypatch, corners, kit_header):
    where = ("sg13g2_dfrbp_1", "setup_rising", "D", "fall")
    assert [sorted(step) for step in find_case(*where).sequence.lead] == [["RESET_B"], ["CLK"], ["CLK"]]

    search = search_for(where, corners["typ"], kit_header, monkeypatch, side={"RESET_B": side})
    weights = search.case.sequence.weights

    assert weights[0] * search.spacing == pytest.approx(first_spacing(side, 1e-15), abs=1e-18)
    assert weights[1] * search.spacing == pytest.approx(first_spacing(SLEW, 1e-15), abs=1e-18)


def test_lead_in_without_a_side_slew_fails(monkeypatch, corners, kit_header):
    with pytest.raises(constraint.SearchError, match="no slew for RESET_B"):
        search_for(SETUP, corners["typ"], kit_header, monkeypatch, side={})


def test_table_searches_get_the_measured_side_slews(monkeypatch, kit_header):
    seen = []

    def build(cell, corner, header, case, drivers, slews, span, delays=(0.0, 0.0), side_slews=None):
        seen.append(side_slews)
        raise constraint.SearchError("stop after the first search")

    monkeypatch.setattr(constraint, "Search", build)
    case = find_case(*SETUP)
    slew = kit_header.grid("constraint", 1)[0] * kit_header.time_scale
    calibration = bare_calibration({("RESET_B", "rise"): {"1": 22e-12}, ("RESET_B", "fall"): {"1": 18e-12}})
    for pin in ("D", "CLK"):
        calibration[(pin, "rise")] = {"pin": pin, "sense": "rise", "bare": {"0": 30e-12},
                                      "points": [{"target": slew, "rung": 0, "cs": 0.0, "delay": 0.0}]}

    with pytest.raises(constraint.SearchError, match="stop after"):
        constraint.constraint_table(load_cell("sg13g2_dfrbp_1"), SimpleNamespace(vdd=1.2), kit_header, case,
                                    calibration, [slew], [slew])
    assert seen == [{"RESET_B": 22e-12}]

    del calibration[("RESET_B", "rise")]["bare"]["1"]
    with pytest.raises(CalibrationError, match="RESET_B rise: no bare rung 1 slew"):
        constraint.constraint_table(load_cell("sg13g2_dfrbp_1"), SimpleNamespace(vdd=1.2), kit_header, case,
                                    calibration, [slew], [slew])
    assert len(seen) == 1
