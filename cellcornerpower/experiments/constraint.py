import dataclasses
import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .. import decks, engine
from ..drivers import SIDE_RUNG, Driver
from ..measure import MeasureError, NoCrossing, crossing, level, value_at
from .calibration import CalibrationError, point_at
from .switching import first_spacing

DELAY_GROWTH = 0.10         # criterion: clock-to-output delay over its relaxed value
STILL_LIMIT = 0.10          # criterion: peak disturbance of an output that must stay still, share of VDD
REACH_LIMIT = 0.90          # criterion: a pulse that must reach its rail, share of VDD
RESOLUTION = 0.1e-12
MAX_RUNS = 16
SEED_WINDOW = 100e-12
FAILED = 1e-9               # margin of a missed output level or a pulse too short: far on the failing side
SPAN_TOLERANCE = 1e-6       # share of a run's stop time, which the tran line writes to seven digits
SIGNS = {"related - constrained": -1, "constrained - related": 1, "pulse": 1}


class SearchError(RuntimeError):
    pass


@dataclass
class Case:
    timing_type: str
    pin: str
    related_pin: str
    value: str
    sense: str
    sequence: object
    moving: tuple
    observe: tuple
    output: str
    expect: str


def cases(cell):
    from ..cells import CellError, _sequence
    found = []
    for entry in cell.raw.get("constraint", []):
        for case in entry.get("case", []):
            where = f"{cell.name} {entry.get('timing_type', '?')} {entry.get('pin', '?')} {case.get('sense', '?')}"
            try:
                moving = case["moving"].split()
                observe = case["observe"].split()
                item = Case(entry["timing_type"], entry["pin"], entry["related_pin"], entry["value"], case["sense"],
                            _sequence(case, cell.pins, where), (int(moving[0]), moving[1]),
                            (int(observe[0]), observe[1]), case["output"], case["expect"])
            except (KeyError, IndexError, ValueError, AttributeError, TypeError) as error:
                raise CellError(f"{where}: bad constraint case ({error})") from error
            if item.value not in SIGNS or item.expect not in ("rise", "fall", "low", "high", "reach"):
                raise CellError(f"{where}: unknown value or expect")
            found.append(item)
    return found


def _edge(vectors, pin, sequence, step, spacing, vdd, header, shift=None):
    """Threshold crossing of a pin's edge in a step; a moved edge is searched from its source edge on."""
    steps = sequence.all_steps
    previous = sequence.initial[pin]
    for index in range(step):
        previous = steps[index].get(pin, previous)
    rising = steps[step][pin] > previous
    times = decks.step_times(sequence, spacing)
    if shift is None:
        start, stop = times[step], times[step + 1]
    else:
        start, stop = times[step] + shift, times[step] + shift + spacing
    threshold = header.threshold(f"input_threshold_pct_{'rise' if rising else 'fall'}") * vdd
    stop = min(stop, float(vectors["time"][-1]))
    return crossing(vectors["time"], vectors[pin.lower()], threshold, rising, start, stop)


class Search:
    """One constraint point: runs at a shift of the moving edge, measures the value and the criterion's margin."""

    def __init__(self, cell, corner, header, case, drivers, slews, span, delays=(0.0, 0.0), side_slews=None):
        self.cell, self.corner, self.header, self.case = cell, corner, header, case
        self.span = span
        self.spacing = first_spacing(max(slews), 1e-15) + span
        # Lead-in steps only have to settle, so each is as long as its slowest driven edge needs. The last one
        # also leaves room for the moved edge, which may come up to half the span early; an empty step is added
        # where the sequence has no lead-in.
        sequence = case.sequence
        moving = case.moving
        observe = case.observe
        if not sequence.lead:
            sequence = dataclasses.replace(sequence, lead=[{}])
            moving, observe = (moving[0] + 1, moving[1]), (observe[0] + 1, observe[1])
        pin_slews = dict(side_slews or {})
        pin_slews.update({pin: slews[0] if pin == case.pin else slews[-1] for pin in (case.pin, case.related_pin)})
        weights = []
        for index, step in enumerate(sequence.all_steps):
            if index < len(sequence.lead):
                missing = sorted(pin for pin in step if pin not in pin_slews)
                if missing:
                    raise SearchError(f"{cell.name} {case_name(case)}: no slew for {', '.join(missing)}, "
                                      f"which lead-in step {index} drives")
                # an empty step has no edge to settle
                slowest = max((pin_slews[pin] for pin in step), default=0.0)
                length = first_spacing(slowest, 1e-15)
                if index == len(sequence.lead) - 1:
                    length += span / 2.0
                weights.append(length / self.spacing)
            else:
                weights.append(1.0)
        sequence = dataclasses.replace(sequence, weights=weights)
        self.case = dataclasses.replace(case, sequence=sequence, moving=moving, observe=observe)
        self.loads = {out: 1e-15 for out in cell.outputs}
        self.deck = engine.render_sequence(cell, corner, self.case.sequence, drivers, self.loads, self.spacing,
                                           f"{case.timing_type} {case.pin} {case.sense}", moving=self.case.moving)
        self.params = {f"cs_{pin.lower()}": driver.cs for pin, driver in drivers.items()}
        self.loaded = {}
        # value at no shift, from the drivers' calibrated delays (constrained, related), so that the first run
        # lands on the relaxed side
        starts = decks.step_times(sequence, self.spacing)
        self.other_step = None
        if case.value == "pulse":
            self.other_step = max(index for index in range(moving[0]) if moving[1] in sequence.all_steps[index])
            self.expected_offset = starts[moving[0]] - starts[self.other_step]
        elif case.value == "related - constrained":
            self.expected_offset = delays[1] - delays[0]
        else:
            self.expected_offset = delays[0] - delays[1]
        self.runs = 0
        self.relaxed_delay = None

    def run(self, shift):
        case = self.case
        params = dict(self.params, shift=shift)
        vectors = engine.simulate(self.deck, self.spacing, case.sequence.starts[-1], params, self.loaded)
        self.runs += 1
        try:
            end = decks.step_times(case.sequence, self.spacing)[-1]
            if float(vectors["time"][-1]) < end * (1.0 - SPAN_TOLERANCE):
                raise MeasureError(f"vectors end at {float(vectors['time'][-1]) * 1e9:.4f} ns, before the "
                                   f"sequence ends at {end * 1e9:.4f} ns")
            return self._measure(vectors, shift)
        except MeasureError as error:
            raise MeasureError(f"{self.cell.name} {case_name(case)} at shift {shift * 1e12:.2f} ps: {error}") \
                from error

    def _measure(self, vectors, shift):
        case = self.case
        moving_step, moving_pin = case.moving

        def edge(step, pin, moved=None):
            return _edge(vectors, pin, case.sequence, step, self.spacing, self.corner.vdd, self.header, moved)

        # edges of the moving pin
        found = {}
        try:
            found[case.moving] = edge(moving_step, moving_pin, shift)
            if case.value == "pulse":
                found[(self.other_step, moving_pin)] = edge(self.other_step, moving_pin)
        except NoCrossing:
            # A pulse or offset too short to cross its threshold at the pin is too short to work, so the run
            # fails. A missing edge of any other pin is a broken run and raises.
            return None, (None, FAILED)

        # value at the pins
        t_moving = found[case.moving]
        if case.value == "pulse":
            value = t_moving - found[(self.other_step, moving_pin)]
        else:
            fixed_pin = case.related_pin if moving_pin == case.pin else case.pin
            t_fixed = edge(moving_step, fixed_pin)
            t_constrained, t_related = ((t_moving, t_fixed) if moving_pin == case.pin else (t_fixed, t_moving))
            value = t_related - t_constrained if case.value == "related - constrained" else t_constrained - t_related

        # watched window
        observe_step, observe_pin = case.observe
        t_start = found.get(case.observe)
        if t_start is None:
            t_start = edge(observe_step, observe_pin)
        times = decks.step_times(case.sequence, self.spacing)
        t_stop = min(times[max(observe_step, moving_step) + 1] + max(shift, 0.0), float(vectors["time"][-1]))
        return value, self._margin(vectors, t_start, t_stop)

    def _margin(self, vectors, start, stop):
        case = self.case
        vdd = self.corner.vdd
        time = vectors["time"]
        wave = vectors[case.output.lower()]
        mask = (time >= start) & (time <= stop)
        if case.expect in ("rise", "fall"):
            rising = case.expect == "rise"
            if level(value_at(time, wave, stop), vdd, STILL_LIMIT) != int(rising):
                return None, FAILED
            threshold = self.header.threshold(f"output_threshold_pct_{case.expect}") * vdd
            try:
                delay = crossing(time, wave, threshold, rising, start, stop) - start
            except NoCrossing:
                return None, FAILED
            if self.relaxed_delay is None:
                return delay, 0.0
            return delay, delay - (1.0 + DELAY_GROWTH) * self.relaxed_delay
        if case.expect in ("low", "high"):
            rail = vdd if case.expect == "high" else 0.0
            inside = abs(wave[mask] - rail).max(initial=0.0)
            deviation = float(max(inside, abs(value_at(time, wave, start) - rail), abs(value_at(time, wave, stop) - rail)))
            return deviation, deviation - STILL_LIMIT * vdd
        begin = value_at(time, wave, start)
        excursion = float(abs(wave[mask] - begin).max(initial=0.0))
        return excursion, REACH_LIMIT * vdd - excursion


class Exhausted(Exception):
    pass


def solve(search, lowest, highest, seed=None, relaxed_delay=None):
    """Constraint value where the criterion's margin crosses zero, by Brent's method on the edge shift.

    The first run is made at the relaxed end and gives the relaxed delay, unless a neighbour with the same related
    slew has given it already. The search stops at a bracket of 0.1 ps or after 16 runs, whichever comes first,
    and returns the smallest value that passed, so an unfinished search errs on the safe side by at most its last
    bracket.
    """
    sign = SIGNS[search.case.value]
    delay_criterion = search.case.expect in ("rise", "fall")
    state = {"pass": None, "fail": None, "measured": {}, "cache": {}}
    if relaxed_delay is not None and delay_criterion:
        search.relaxed_delay = relaxed_delay
        offset = search.expected_offset
        measure = relaxed_delay
    else:
        relaxed_shift = sign * (highest - search.expected_offset)
        value, (measure, margin) = search.run(relaxed_shift)
        if margin > 0 or measure is None or value is None:
            raise SearchError(f"{search.cell.name} {search.case.timing_type} {search.case.pin} "
                              f"{search.case.sense}: fails at the relaxed value")
        search.relaxed_delay = measure if delay_criterion else None
        offset = value - sign * relaxed_shift           # value = offset + sign * shift
        state["pass"] = value
        state["measured"][value] = value
    # a run that misses its output level or its pulse gets a margin as large as the relaxed run's, so that Brent's
    # interpolation across the step behaves as a bisection
    failed = DELAY_GROWTH * measure if search.relaxed_delay is not None else STILL_LIMIT * search.corner.vdd
    if state["pass"] is not None:
        state["cache"][state["pass"]] = -failed if search.relaxed_delay is not None else margin

    def margin_at(target):
        if target in state["cache"]:
            return state["cache"][target]
        if search.runs >= MAX_RUNS:
            raise Exhausted()
        measured, (_, found) = search.run((target - offset) * sign)
        found = failed if found >= FAILED else found
        state["cache"][target] = found
        state["measured"][target] = target if measured is None else measured
        if found <= 0:
            state["pass"] = target if state["pass"] is None else min(state["pass"], target)
        else:
            state["fail"] = target if state["fail"] is None else max(state["fail"], target)
        return found

    brackets = []
    if seed is not None:
        brackets.append((max(lowest, seed - SEED_WINDOW), min(highest, seed + SEED_WINDOW)))
    brackets.append((lowest, highest if state["pass"] is None else state["pass"]))
    for low, high in brackets:
        try:
            if not (margin_at(low) > 0 >= margin_at(high)):
                continue
            brentq(margin_at, low, high, xtol=RESOLUTION, maxiter=MAX_RUNS)
        except Exhausted:
            if state["fail"] is None or state["pass"] is None:
                break
        return {"value": state["measured"][state["pass"]], "runs": search.runs, "offset": offset,
                "resolution": state["pass"] - state["fail"], "relaxed_delay": search.relaxed_delay}
    raise SearchError(f"{search.cell.name} {search.case.timing_type} {search.case.pin} {search.case.sense}: "
                      f"no bracket between {lowest * 1e12:.1f} and {highest * 1e12:.1f} ps")


def span_of(case, slew_constrained, slew_related):
    """Range of the searched value: setup-like values either side of zero, pulse widths above a floor."""
    if case.value == "pulse":
        return 30e-12, 0.5e-9 + 2.0 * slew_constrained
    reach = 0.3e-9 + 0.75 * (slew_constrained + slew_related)
    return -reach, reach


def case_name(case):
    return f"{case.timing_type}-{case.pin}-{case.sense}"


def constraint_table(cell, corner, header, case, calibration, constrained_slews, related_slews, first_seed=None):
    """Every point of one constraint table, row by row; each search is seeded by its left or upper neighbour."""
    values = []
    resolutions = []
    runs = 0
    related_sense = _related_sense(case)
    columns = [None] if case.value == "pulse" else related_slews
    side = side_slews(cell, case, calibration)
    relaxed = {}
    for constrained_slew in constrained_slews:
        row = []
        for column, related_slew in enumerate(columns):
            seed = row[-1] if row else (values[-1][column] if values else first_seed)
            constrained = point_at(calibration[(case.pin, case.sense)], constrained_slew)
            drivers = {case.pin: Driver(constrained["rung"], constrained["cs"])}
            slews = (constrained_slew,)
            delays = (constrained["delay"], 0.0)
            if related_slew is not None:
                related = point_at(calibration[(case.related_pin, related_sense)], related_slew)
                drivers[case.related_pin] = Driver(related["rung"], related["cs"])
                slews = (constrained_slew, related_slew)
                delays = (constrained["delay"], related["delay"])
            lowest, highest = span_of(case, constrained_slew, related_slew or constrained_slew)
            search = Search(cell, corner, header, case, drivers, slews, 2.0 * max(abs(lowest), highest), delays,
                            side)
            # the relaxed clock-to-output delay depends on the related edge alone, so rows share it by column
            result = solve(search, lowest, highest, seed, relaxed.get(column) if related_slew is not None else None)
            relaxed.setdefault(column, result["relaxed_delay"])
            row.append(result["value"])
            resolutions.append(result["resolution"])
            runs += result["runs"]
        values.append(row)
    return {"case": case_name(case), "timing_type": case.timing_type, "pin": case.pin,
            "related_pin": case.related_pin, "sense": case.sense, "values": values,
            "index_1": list(constrained_slews), "index_2": None if case.value == "pulse" else list(related_slews),
            "worst_resolution": max(resolutions), "searches": len(resolutions), "runs_searched": runs}


def side_slews(cell, case, calibration):
    """Slew of every pin that the lead-in drives and the search does not, behind the bare side rung: the larger
    of its two edges, from the calibration's ladder probe."""
    pins = sorted({pin for step in case.sequence.lead for pin in step} - {case.pin, case.related_pin})
    found = {}
    for pin in pins:
        edges = []
        for sense in ("rise", "fall"):
            where = f"{cell.name} {case_name(case)}: {pin} {sense}"
            try:
                slew = float(calibration[(pin, sense)]["bare"][str(SIDE_RUNG)])
            except (KeyError, TypeError, ValueError) as error:
                raise CalibrationError(f"{where}: no bare rung {SIDE_RUNG} slew in the calibration "
                                       f"({type(error).__name__} {error})") from error
            if not (math.isfinite(slew) and slew > 0.0):
                raise CalibrationError(f"{where}: bare rung {SIDE_RUNG} slew {slew!r} is not a slew")
            edges.append(slew)
        found[pin] = max(edges)
    return found


def _related_sense(case):
    if case.timing_type.endswith("_rising"):
        return "rise"
    if case.timing_type.endswith("_falling"):
        return "fall"
    return case.sense


def needed_drivers(case, points):
    """(pin, sense, slews) of the drivers that searches at these points need."""
    found = {(case.pin, case.sense): {point[0] for point in points}}
    related = {point[1] for point in points if point[1] is not None}
    if related:
        found.setdefault((case.related_pin, _related_sense(case)), set()).update(related)
    return found


def search_points(cell, corner, header, case, points, seeds, calibration):
    """Fresh searches at given (constrained, related) slews, each behind drivers calibrated for that slew."""
    found = []
    for (constrained_slew, related_slew), seed in zip(points, seeds):
        table = constraint_table(cell, corner, header, case, calibration, [constrained_slew],
                                 [] if related_slew is None else [related_slew], seed)
        found.append(table["values"][0][0])
    return found
