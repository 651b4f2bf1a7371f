import functools
import math
from types import SimpleNamespace

import numpy as np
import pytest

from cellcornerpower import decks, engine
from cellcornerpower.cells import load_cell
from cellcornerpower.drivers import Driver
from cellcornerpower.experiments import constraint
from cellcornerpower.experiments.calibration import CalibrationError
from cellcornerpower.experiments.switching import first_spacing
from cellcornerpower.measure import MeasureError, NoCrossing, crossing

RAMP = 40e-12
SLEW = 50e-12
SIDE = 20e-12               # bare rung slew of the pins that are not searched
RELAXED_DELAY = 100e-12
SHIFT = -100e-12
FLOOR = 30e-12              # pulse-width floor of the stand-in drivers


@functools.cache
def find_case(name, timing_type, pin, sense):
    return next(case for case in constraint.cases(load_cell(name))
                if (case.timing_type, case.pin, case.sense) == (timing_type, pin, sense))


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
