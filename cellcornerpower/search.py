import math

import numpy as np
from scipy.optimize import brentq

DELAY_GROWTH = 0.10         # criterion: clock-to-output delay over its relaxed value
STILL_LIMIT = 0.10          # criterion: peak disturbance of an output that must stay still, share of VDD
REACH_LIMIT = 0.90          # criterion: a pulse that must reach its rail, share of VDD
RESOLUTION = 0.1e-12
MAX_RUNS = 16
FIRST_STEP = 2e-12          # first step from a prediction, at least
FIRST_STEP_SHARE = 0.25     # and this share of its distance from the nearest solved neighbour, or of its value
WIDEN = 4.0                 # largest growth of a step that stays on one side
CLOSE = 0.9                 # step from a bracket end whose estimate lies within the resolution, in resolutions
FLAT = 0.1                  # a delay grown by less than this share of its allowed growth has no usable slope
FAILED = math.inf           # margin of a missed output level or a pulse too short, apart from every measured one
SIGNS = {"related - constrained": -1, "constrained - related": 1, "pulse": 1}


class SearchError(RuntimeError):
    pass


def case_name(case):
    return f"{case.timing_type}-{case.pin}-{case.sense}"


class Exhausted(Exception):
    pass


def predict(values, row, column, constrained, related):
    """Value at (row, column) of a table from its solved points: planar from the three neighbours above and to
    the left, else linear in the square root of the slew from the two before it along the row or the column (the
    sample's tables bend that way), else the one neighbour; None for the first point."""
    def at(i, j):
        if i < 0 or j < 0 or i >= len(values) or j >= len(values[i]):
            return None
        return values[i][j]

    left, up, diagonal = at(row, column - 1), at(row - 1, column), at(row - 1, column - 1)
    if None not in (left, up, diagonal):
        return left + up - diagonal
    for near, far, axis, k in ((left, at(row, column - 2), related, column),
                               (up, at(row - 2, column), constrained, row)):
        if near is not None and far is not None:
            root = [math.sqrt(slew) for slew in axis]
            return near + (near - far) * (root[k] - root[k - 1]) / (root[k - 1] - root[k - 2])
    return left if left is not None else up


def first_step(values, row, column, prediction, slew_change):
    """First step from a prediction where the run there gives no slope: a share of the distance that the
    prediction extrapolates from its nearest solved neighbour, or beside a single neighbour a share of the slew
    change from it, since a constraint moves with the slews."""
    near = [values[i][j] for i, j in ((row, column - 1), (row - 1, column))
            if 0 <= i < len(values) and 0 <= j < len(values[i])]
    distance = min(abs(prediction - value) for value in near)
    scale = distance if distance > 0.0 else max(abs(prediction), slew_change)
    return max(FIRST_STEP, FIRST_STEP_SHARE * scale)


class Runs:
    """Runs of one search by pin-level value: margins, cliffs (a missed level or pulse) and the bracket.

    The steps work on a smooth measure of the margin. A clock-to-output delay grows as d0 + b / (v - c) toward its
    failure at c, so for a delay criterion the measure is 1/G - 1/(d - d0) with G the allowed growth: linear in
    the value v under that law, zero where the margin is, and of the margin's sign. The runt pulse of an output
    that must stay still grows about exponentially as the edge nears the latch's decision, so there the measure
    is the logarithm of the peak disturbance over its limit, between a hundredth of the limit and half the
    swing; an output that flips is a cliff. Other criteria use the margin itself.

    An output that must stay still and flips takes longer to do so the nearer the edge comes to the latch's
    decision, as d = a - tau ln(c - v) (regeneration), so its flipped runs give the value c where flips end.
    """

    def __init__(self, growth=None, runt=None):
        self.margins = {}
        self.cliffs = set()
        self.order = []
        self.growth = growth
        self.runt = runt
        self.flips = {}

    def add(self, value, margin, cliff=False, flip=None):
        self.margins[value] = margin
        self.order.append(value)
        if cliff:
            self.cliffs.add(value)
        if flip is not None and margin > 0:
            self.flips[value] = flip

    def rename(self, moved):
        self.margins = {moved[value]: margin for value, margin in self.margins.items()}
        self.cliffs = {moved[value] for value in self.cliffs}
        self.order = [moved[value] for value in self.order]
        self.flips = {moved[value]: delay for value, delay in self.flips.items()}

    def flip_boundary(self, tau=None):
        """Value where the flips end, from the flipped runs at or below the failing end of the bracket: through
        the two nearest and a known tau, unless the three nearest give a tau of their own more than twice apart
        from it, or through those three without a tau; None where their delays do not grow toward it."""
        fail, _ = self.bracket()
        flipped = sorted((value, delay) for value, delay in self.flips.items() if fail is None or value <= fail)
        found = regeneration_boundary(flipped[-3:]) if len(flipped) >= 3 else None
        if found is not None and (tau is None or not 0.5 * tau <= found[1] <= 2.0 * tau):
            return found[0]
        if len(flipped) >= 2 and tau is not None and tau > 0.0:
            (v1, d1), (v2, d2) = flipped[-2:]
            if d2 > d1:
                ratio = math.exp(min((d2 - d1) / tau, 50.0))
                return (v1 - ratio * v2) / (1.0 - ratio)
        return None

    def flip_tau(self, boundary):
        """tau of the flipped runs below a found boundary, by least squares of d against ln(boundary - v), from
        the three nearest to it at least two resolutions away (the law holds near the boundary); None with fewer
        than two of them or delays that do not grow toward it."""
        flipped = sorted((value, delay) for value, delay in self.flips.items()
                         if boundary - value >= 2.0 * RESOLUTION)[-3:]
        if len(flipped) < 2 or any(later[1] <= earlier[1] for earlier, later in zip(flipped, flipped[1:])):
            return None
        logs = np.log([boundary - value for value, _ in flipped])
        delays = np.array([delay for _, delay in flipped])
        spread = float(np.var(logs))
        if spread <= 0.0:
            return None
        tau = -float(np.mean((logs - logs.mean()) * (delays - delays.mean()))) / spread
        return tau if tau > 0.0 else None

    def bracket(self):
        """Largest failing value, and the smallest passing value above it; None where there is none."""
        fails = [value for value, margin in self.margins.items() if margin > 0]
        fail = max(fails) if fails else None
        passes = [value for value, margin in self.margins.items() if margin <= 0 and (fail is None or value > fail)]
        return fail, (min(passes) if passes else None)

    def measure(self, value):
        """The smooth measure of a run; None for a cliff, a delay that has not grown, or a still output that
        barely moved or flipped."""
        if value in self.cliffs:
            return None
        margin = self.margins[value]
        if self.runt is not None:
            limit, highest = self.runt
            deviation = margin + limit
            return math.log(deviation / limit) if FLAT * FLAT * limit <= deviation <= highest else None
        if self.growth is None:
            return margin
        grown = margin + self.growth
        if grown < FLAT * self.growth:
            return None
        return 1.0 / self.growth - 1.0 / grown

    def smooth(self, value):
        return self.measure(value) is not None

    def slope(self):
        """Measure per second across the final bracket, where both of its ends are smooth."""
        fail, passed = self.bracket()
        if fail is None or passed is None or not (self.smooth(fail) and self.smooth(passed)):
            return None
        return (self.measure(passed) - self.measure(fail)) / (passed - fail)


def inside(runs, fail, passed, weights, same_side, slope, resolution=RESOLUTION, tau=None):
    """Next value inside the bracket (fail, passed). Where the failing end is a flip of an output that must stay
    still, just past the end of the flips that its flipped runs give. Where both ends are smooth, inverse
    quadratic interpolation through them and the nearest other smooth run, or a secant step on the weighted
    measures where that has no third run or leaves the bracket; a Newton step from the smooth end with the known
    slope, a tenth past its estimate, where only one is and the step stays inside; else bisection, and bisection
    too after three steps that moved the same end. An estimate within the resolution of an end steps just inside
    the resolution from it."""
    smooth_fail, smooth_pass = runs.smooth(fail), runs.smooth(passed)
    estimate = 0.5 * (fail + passed)
    boundary = runs.flip_boundary(tau) if fail in runs.flips else None
    if same_side >= 3:
        pass
    elif boundary is not None and fail < boundary < passed:
        # just past the end of the flips, so that the next run likely holds
        estimate = boundary + 0.5 * resolution
    elif smooth_fail and smooth_pass:
        m_fail = runs.measure(fail) * weights["fail"]
        m_pass = runs.measure(passed) * weights["pass"]
        estimate = passed - m_pass * (passed - fail) / (m_pass - m_fail)
        quadratic = inverse_quadratic(runs, fail, passed)
        if quadratic is not None and fail < quadratic < passed:
            estimate = quadratic
    elif (smooth_fail or smooth_pass) and slope is not None and slope < 0.0:
        # a tenth past the Newton estimate, so that the next run likely lands on the other side
        start = fail if smooth_fail else passed
        newton = start - 1.1 * runs.measure(start) / slope
        if fail < newton < passed:
            estimate = newton
    if estimate - fail < resolution:
        return fail + CLOSE * resolution
    if passed - estimate < resolution:
        return passed - CLOSE * resolution
    return estimate


def regeneration_boundary(flipped):
    """(c, tau) of d = a - tau ln(c - v) through three flipped runs [(v, d)] in rising v, whose delays grow ever
    faster toward c; None otherwise."""
    (v1, d1), (v2, d2), (v3, d3) = flipped
    if not (v1 < v2 < v3 and d1 < d2 < d3):
        return None
    if (d3 - d2) * (v2 - v1) <= (d2 - d1) * (v3 - v2):
        return None

    def gap(c):
        return (d3 - d2) * math.log((c - v1) / (c - v2)) - (d2 - d1) * math.log((c - v2) / (c - v3))

    low, high = v3 + 1e-6 * (v3 - v1), v3 + (v3 - v1)
    for _ in range(60):
        if gap(high) > 0.0:
            break
        high = v3 + 2.0 * (high - v3)
    else:
        return None
    if gap(low) >= 0.0:
        return None
    c = brentq(gap, low, high, xtol=1e-3 * RESOLUTION)
    return c, (d2 - d1) / math.log((c - v1) / (c - v2))


def inverse_quadratic(runs, fail, passed):
    """Value where the quadratic in the measure through both bracket ends and the nearest other smooth run gives
    a zero measure (inverse quadratic interpolation); None without a third smooth run of its own measure."""
    ends = [(fail, runs.measure(fail)), (passed, runs.measure(passed))]
    others = [(abs(value - 0.5 * (fail + passed)), value) for value in runs.order
              if value not in (fail, passed) and runs.smooth(value)]
    for _, value in sorted(set(others)):
        measure = runs.measure(value)
        if all(measure != known for _, known in ends) and ends[0][1] != ends[1][1]:
            points = ends + [(value, measure)]
            break
    else:
        return None
    estimate = 0.0
    for i, (value, measure) in enumerate(points):
        term = value
        for j, (_, other) in enumerate(points):
            if j != i:
                term *= other / (other - measure)
        estimate += term
    return estimate


def known_slope(runs, neighbour):
    """Slope of the measure through the last two smooth runs, else the neighbouring point's."""
    smooth = [value for value in runs.order if runs.smooth(value)]
    if len(smooth) >= 2 and smooth[-1] != smooth[-2]:
        found = (runs.measure(smooth[-1]) - runs.measure(smooth[-2])) / (smooth[-1] - smooth[-2])
        if found < 0.0:
            return found
    return neighbour


def outside(runs, lowest, highest, step):
    """Next value while every run lies on one side of the constraint: where every run flipped an output that must
    stay still, just past the end of the flips that they give; a Newton step from the last run where it is
    smooth, with the slope of the last two smooth runs or of the neighbouring point, a tenth past its estimate;
    otherwise the first step, then each step WIDEN times the last. A step from the flips that follows one which
    fell short is at least WIDEN times it. A step is at least the resolution and at most WIDEN times the last
    step; None at the end of the range."""
    fail, passed = runs.bracket()
    last = runs.order[-1]
    toward = 1.0 if passed is None else -1.0          # failing values lie below the constraint
    slope = known_slope(runs, step["slope"])
    boundary = runs.flip_boundary(step.get("tau")) if passed is None and last in runs.flips else None
    # a step estimated from this point's own runs may grow further than one from the neighbour or none
    widen = WIDEN
    flipped_before = step.get("flip_move", False)
    step["flip_move"] = False
    if boundary is not None and boundary > last:
        # an estimate that fell short once is not trusted to creep: the step then grows as a plain one would
        move = boundary - last + 0.5 * RESOLUTION
        if flipped_before:
            move = max(move, WIDEN * step["moved"])
        step["flip_move"] = True
    elif slope is not None and slope < 0.0 and runs.smooth(last):
        move = 1.1 * (-runs.measure(last) / slope) * toward + 0.5 * RESOLUTION
        if slope != step["slope"]:
            widen = WIDEN * WIDEN
    else:
        move = WIDEN * step["moved"] if step["moved"] else step["first"]
    move = min(max(move, RESOLUTION), widen * max(step["moved"], step["first"]))
    step["moved"] = move
    value = min(max(last + toward * move, lowest), highest)
    return None if value == last else value


def solve(search, lowest, highest, prediction=None, relaxed_delay=None, slope=None, step=FIRST_STEP, tau=None):
    """Constraint value where the criterion's margin crosses zero, searched on the pin-level value.

    A delay criterion starts with a run at the relaxed end, unless a point of the same column has given the
    relaxed delay already. With a prediction, the first run is made there and the next ones step toward the
    constraint by secant or Newton steps (slope: the margin's slope at the neighbouring point) until a pass and a
    fail bracket it, at last over the whole range; without one, the whole range is the bracket. Inside it the
    steps are secant steps on the margin, or bisection across a cliff. The search stops at a bracket of 0.1 ps or
    after 16 runs and returns the smallest passing value above the largest failing one, so an unfinished search
    errs on the safe side by at most its last bracket.
    """
    sign = SIGNS[search.case.value]
    delay_criterion = search.case.expect in ("rise", "fall")
    # The runs are kept by value = offset + sign * shift, a fixed map of the shift: the offset comes from the
    # first run that measures its value and does not move after it, so the bracket stays that of the shift even
    # where a pulse near its floor is narrower at the pin than at its source.
    frame = {"offset": search.expected_offset, "fixed": False}
    shifts, measured_at = {}, {}
    relaxed = None
    if delay_criterion and relaxed_delay is not None:
        search.relaxed_delay = relaxed_delay
    elif delay_criterion:
        relaxed_shift = sign * (highest - frame["offset"])
        value, (measure, margin) = search.run(relaxed_shift)
        if margin > 0 or measure is None or value is None:
            raise SearchError(f"{search.cell.name} {case_name(search.case)}: fails at the relaxed value")
        search.relaxed_delay = measure
        frame.update(offset=value - sign * relaxed_shift, fixed=True)
        relaxed = (value, -DELAY_GROWTH * measure)
        shifts[value], measured_at[value] = relaxed_shift, value
    # a run that misses its output level or its pulse counts as far on the failing side as the relaxed run lies
    # on the passing side
    cliff_margin = DELAY_GROWTH * search.relaxed_delay if delay_criterion else STILL_LIMIT * search.corner.vdd
    still = search.case.expect in ("low", "high")
    vdd = search.corner.vdd
    runs = Runs(cliff_margin if delay_criterion else None, (STILL_LIMIT * vdd, 0.5 * vdd) if still else None)
    # A pulse narrower at its source than the floor may still cross at the pin, so steps may go below the floor
    # down to the resolution; only the first runs start from it.
    bottom = RESOLUTION if search.case.value == "pulse" else lowest

    def run(target):
        if search.runs >= MAX_RUNS:
            raise Exhausted()
        shift = (target - frame["offset"]) * sign
        measured, (_, margin) = search.run(shift)
        if measured is not None and not frame["fixed"]:
            frame.update(offset=measured - sign * shift, fixed=True)
            moved = {old: frame["offset"] + sign * shifts[old] for old in shifts}
            runs.rename(moved)
            for table in (shifts, measured_at):
                table.update({moved[old]: table.pop(old) for old in list(table)})
        value = frame["offset"] + sign * shift
        shifts[value], measured_at[value] = shift, measured
        cliff = margin >= FAILED
        runs.add(value, cliff_margin if cliff else margin, cliff, getattr(search, "flip", None))

    def pin_width(fail, passed):
        """Width of the bracket at the pin, where both of its ends measured their value."""
        if measured_at.get(fail) is None or measured_at.get(passed) is None:
            return passed - fail
        return measured_at[passed] - measured_at[fail]

    try:
        # bracket
        steps = {"first": step, "moved": 0.0, "slope": slope, "tau": tau}
        if prediction is None:
            if relaxed is not None:
                runs.add(*relaxed)
            run(lowest)
            if runs.bracket()[1] is None:
                run(highest)
        else:
            run(min(max(prediction, lowest), highest))
        while None in runs.bracket():
            value = outside(runs, bottom, highest, steps)
            if value is None:
                break
            run(value)
        fail, passed = runs.bracket()
        if fail is None or passed is None:
            raise SearchError(f"{search.cell.name} {case_name(search.case)}: no bracket between "
                              f"{lowest * 1e12:.1f} and {highest * 1e12:.1f} ps")

        # steps inside the bracket; the end that stays while the other moves twice has its margin halved each
        # further time (the Illinois rule), so that a curved margin does not stall the secant
        weights = {"fail": 1.0, "pass": 1.0}
        moved, same_side = None, 0
        while pin_width(fail, passed) > RESOLUTION:
            # near its floor a pulse changes faster at the pin than at its source, so the resolution of the steps
            # is scaled to the pin
            scale = (passed - fail) / pin_width(fail, passed)
            before = fail
            run(inside(runs, fail, passed, weights, same_side, known_slope(runs, slope), RESOLUTION * min(scale, 1.0),
                       tau))
            fail, passed = runs.bracket()
            side = "fail" if fail != before else "pass"
            same_side = same_side + 1 if side == moved else 1
            weights[side] = 1.0
            if same_side >= 2:
                weights["pass" if side == "fail" else "fail"] *= 0.5
            if same_side > 3:
                same_side = 0
            moved = side
    except Exhausted:
        fail, passed = runs.bracket()
        if fail is None or passed is None:
            raise SearchError(f"{search.cell.name} {case_name(search.case)}: no bracket in {MAX_RUNS} runs")
    return {"value": measured_at[passed], "target": passed, "runs": search.runs, "offset": frame["offset"],
            "resolution": pin_width(fail, passed), "relaxed_delay": search.relaxed_delay, "slope": runs.slope(),
            "tau": runs.flip_tau(0.5 * (fail + passed))}


def span_of(case, slew_constrained, slew_related, floor=None):
    """Range of the searched value: setup-like values either side of zero, pulse widths from the narrowest
    source pulse that crosses its threshold at the pin. Near that floor a pulse is narrower at the pin than at
    its source, so measured widths may lie below it."""
    if case.value == "pulse":
        if floor is None:
            raise SearchError(f"{case_name(case)}: a pulse-width range needs its floor")
        return floor, 0.5e-9 + 2.0 * slew_constrained
    reach = 0.3e-9 + 0.75 * (slew_constrained + slew_related)
    return -reach, reach
