import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from .. import decks, engine
from ..drivers import SIDE_RUNG, Driver
from ..measure import MeasureError, NoCrossing, crossing, level, settled, value_at
from ..search import (DELAY_GROWTH, FAILED, FIRST_STEP, REACH_LIMIT, SIGNS, STILL_LIMIT, SearchError, case_name,
                      first_step, predict, solve, span_of)
# kept importable from here for the search benchmark
from ..search import MAX_RUNS, RESOLUTION, Exhausted  # noqa: F401
from .calibration import WAVEFORM_VOLTAGES, CalibrationError, point_at
from .switching import first_spacing

SETTLE_RETRIES = 1
SPAN_TOLERANCE = 1e-6       # share of a run's stop time, which the tran line writes to seven digits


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
        self.settle = first_spacing(max(slews), 1e-15)
        self.spacing = self.settle + span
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
        self.flip = None                # time an output that must stay still took to flip, in the last run
        self.full_span = False          # every run over the whole last step, as the first sample's search ran

    def run(self, shift):
        """One run at a shift of the moved edge, ended once the output and the supply current have settled after
        the last edge (the window rule of the switching runs); an unsettled end doubles the time once."""
        case = self.case
        params = dict(self.params, shift=shift)
        last = len(case.sequence.all_steps) - 1
        times = decks.step_times(case.sequence, self.spacing)
        last_edge = max(times[last], times[case.moving[0]] + shift)
        first_edge = min(times[last], times[case.moving[0]] + shift)
        settle = self.settle if not self.full_span else times[-1] - last_edge
        self.flip = None
        try:
            for attempt in range(SETTLE_RETRIES + 1):
                end = last_edge + settle
                vectors = engine.simulate(self.deck, self.spacing, case.sequence.starts[last], params, self.loaded,
                                          hold=end - times[last])
                self.runs += 1
                if float(vectors["time"][-1]) < end * (1.0 - SPAN_TOLERANCE):
                    raise MeasureError(f"vectors end at {float(vectors['time'][-1]) * 1e9:.4f} ns, before the "
                                       f"run's end at {end * 1e9:.4f} ns")
                if self.full_span or self._settled(vectors, first_edge):
                    break
                settle *= 2.0
            return self._measure(vectors, shift)
        except MeasureError as error:
            raise MeasureError(f"{self.cell.name} {case_name(case)} at shift {shift * 1e12:.2f} ps: {error}") \
                from error

    def _settled(self, vectors, start):
        """The output at a rail, and the supply current within 1 % of its peak since the earlier of the last
        step's edges."""
        time = vectors["time"]
        stop = float(time[-1])
        wave = vectors[self.case.output.lower()]
        return (level(float(wave[-1]), self.corner.vdd) is not None
                and settled(time, vectors["vp#branch"], start, stop, 0.0))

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
            if deviation > 0.5 * vdd:
                # flipped: the time it took, which grows as the edge nears the latch's decision
                try:
                    self.flip = crossing(time, wave, 0.5 * vdd, case.expect == "low", start, stop) - start
                except NoCrossing:
                    self.flip = None
            return deviation, deviation - STILL_LIMIT * vdd
        begin = value_at(time, wave, start)
        excursion = float(abs(wave[mask] - begin).max(initial=0.0))
        return excursion, REACH_LIMIT * vdd - excursion


def pulse_floor(point, header, sense):
    """Time the pin takes from its rail to the input threshold on the leading edge, behind its calibrated driver:
    a shorter source pulse turns back before the pin crosses the threshold."""
    share = header.threshold(f"input_threshold_pct_{sense}")
    waveform = point["waveform"]
    return float(np.interp(share, WAVEFORM_VOLTAGES, waveform) - waveform[0])


def constraint_table(cell, corner, header, case, calibration, constrained_slews, related_slews):
    """Every point of one constraint table, row by row; each search starts from a prediction by the solved points
    of the same table and the margin's slope at the last of them."""
    values = []
    resolutions = []
    counts = []
    runs = 0
    related_sense = _related_sense(case)
    columns = [None] if case.value == "pulse" else related_slews
    side = side_slews(cell, case, calibration)
    relaxed = {}
    slope = None
    tau = None
    # Predictions are made on the values the searches ran at, a fixed map of the shift. They equal the pin-level
    # values, except for pulses near their floor, which are narrower at the pin than at the source; a pulse's
    # value is predicted above its floor.
    targets = []
    for row_index, constrained_slew in enumerate(constrained_slews):
        row = []
        values.append(row)
        targets.append([])
        for column, related_slew in enumerate(columns):
            constrained = point_at(calibration[(case.pin, case.sense)], constrained_slew)
            drivers = {case.pin: Driver(constrained["rung"], constrained["cs"])}
            slews = (constrained_slew,)
            delays = (constrained["delay"], 0.0)
            if related_slew is not None:
                related = point_at(calibration[(case.related_pin, related_sense)], related_slew)
                drivers[case.related_pin] = Driver(related["rung"], related["cs"])
                slews = (constrained_slew, related_slew)
                delays = (constrained["delay"], related["delay"])
            floor = pulse_floor(constrained, header, case.sense) if case.value == "pulse" else None
            lowest, highest = span_of(case, constrained_slew, related_slew or constrained_slew, floor)
            search = Search(cell, corner, header, case, drivers, slews, 2.0 * max(abs(lowest), highest), delays,
                            side)
            above = floor or 0.0
            prediction = predict(targets, row_index, column, constrained_slews,
                                 related_slews if related_slew is not None else None)
            change = (constrained_slew - constrained_slews[row_index - 1] if row_index else
                      (related_slew or 0.0) - (related_slews[column - 1] if column else 0.0))
            step = FIRST_STEP if prediction is None else first_step(targets, row_index, column, prediction, change)
            prediction = None if prediction is None else above + prediction
            # the relaxed delay to the output depends on the observed edge alone: a clock's, so rows share it by
            # column, or a latch's data edge watched from its own crossing, so columns share it by row
            shared = row_index if case.observe[1] == case.pin else column
            result = solve(search, lowest, highest, prediction,
                           relaxed.get(shared) if related_slew is not None else None, slope, step, tau)
            relaxed.setdefault(shared, result["relaxed_delay"])
            slope = result["slope"] if result["slope"] is not None else slope
            tau = result["tau"] if result["tau"] is not None else tau
            row.append(result["value"])
            targets[-1].append(result["target"] - above)
            resolutions.append(result["resolution"])
            counts.append(result["runs"])
            runs += result["runs"]
    return {"case": case_name(case), "timing_type": case.timing_type, "pin": case.pin,
            "related_pin": case.related_pin, "sense": case.sense, "values": values,
            "index_1": list(constrained_slews), "index_2": None if case.value == "pulse" else list(related_slews),
            "worst_resolution": max(resolutions), "searches": len(resolutions), "runs_searched": runs,
            "runs_per_point": counts}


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


def search_points(cell, corner, header, case, points, calibration):
    """Fresh searches at given (constrained, related) slews, each behind drivers calibrated for that slew, over
    the whole range."""
    found = []
    for constrained_slew, related_slew in points:
        table = constraint_table(cell, corner, header, case, calibration, [constrained_slew],
                                 [] if related_slew is None else [related_slew])
        found.append(table["values"][0][0])
    return found
