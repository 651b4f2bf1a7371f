import numpy as np

from .. import decks, engine
from ..drivers import LADDER, MAX_CALIBRATION_RUNS, SIDE_RUNG, Driver, within
from ..measure import MeasureError, crossing, input_edge
from .switching import first_spacing

WAVEFORM_VOLTAGES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65,
                     0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 1.0)
WAVEFORM_ENDS = (0.002, 0.998)
FIRST_GUESS_CAP = 10e-15


class CalibrationError(RuntimeError):
    pass


def edge_window(sequence, pin, sense):
    steps = sequence.all_steps
    level = sequence.initial[pin]
    for index, step in enumerate(steps):
        if pin in step and step[pin] != level:
            level = step[pin]
            if (sense == "rise") == bool(level):
                return index
    raise CalibrationError(f"sequence has no {sense} edge on {pin}")


def normalized_waveform(time, wave, vdd, rising, start, stop):
    """Times at which the pin passes each share of its swing, from the first share's time."""
    share = wave / vdd if rising else 1.0 - wave / vdd
    t_mid = crossing(time, share, 0.5, True, start, stop)
    mask = (time >= start) & (time <= t_mid)
    low = np.nonzero(share[mask] <= WAVEFORM_ENDS[0])[0]
    if len(low) == 0:
        raise MeasureError("pin waveform does not start at its rail")
    t_base = float(time[mask][low[-1]])
    t_low = crossing(time, share, WAVEFORM_ENDS[0], True, t_base, stop)
    t_high = crossing(time, share, WAVEFORM_ENDS[1], True, t_mid, stop)
    times = []
    for voltage in WAVEFORM_VOLTAGES:
        if voltage <= WAVEFORM_ENDS[0]:
            times.append(t_low)
        elif voltage >= WAVEFORM_ENDS[1]:
            times.append(t_high)
        else:
            times.append(crossing(time, share, voltage, True, t_base, stop))
    times = np.maximum.accumulate(np.array(times))
    return [float(t - times[0]) for t in times]


def calibrate(cell, corner, header, pin, sense, targets):
    """Rung and shaping capacitor of the pin's driver for each target slew of one edge sense."""
    sequence = cell.capacitance[pin]
    window = edge_window(sequence, pin, sense)
    loads = {out: 1e-15 for out in cell.outputs}
    runs = 0
    loaded = {}

    def measure(rung, cs, target):
        nonlocal runs
        spacing = first_spacing(max(target, 0.05e-9), 0.0) + 20.0 * cs / 1e-12 * 1e-9 / LADDER[rung][1]
        drivers = {pin: Driver(rung, 0.0)}
        deck = engine.render_sequence(cell, corner, sequence, drivers, loads, spacing, f"calibration {pin} {sense}")
        vectors = engine.simulate(deck, spacing, sequence.starts[-1], {f"cs_{pin.lower()}": cs}, loaded)
        runs += 1
        times = decks.step_times(sequence, spacing)
        start, stop = times[window], times[window + 1]
        _, slew = input_edge(vectors["time"], vectors[pin.lower()], corner.vdd, sense == "rise", start, stop, header)
        return slew, vectors, start, stop

    # ladder probe at no shaping capacitor, weakest rung first, only as far as a target needs
    bare = {}

    def bare_slew(rung):
        if rung not in bare:
            bare[rung] = measure(rung, 0.0, targets[0])[0]
        return bare[rung]

    points = []
    for target in targets:
        rung = next((r for r in range(len(LADDER)) if bare_slew(r) <= target or within(bare_slew(r), target)), None)
        if rung is None:
            rung = min(bare, key=bare.get)
            slew, vectors, start, stop = measure(rung, 0.0, target)
            points.append(_point(target, rung, 0.0, slew, vectors, start, stop, corner, header, pin, sense,
                                 reached=False))
            continue
        xs, ys = [0.0], [bare[rung]]
        if within(bare[rung], target):
            slew, vectors, start, stop = measure(rung, 0.0, target)
            points.append(_point(target, rung, 0.0, slew, vectors, start, stop, corner, header, pin, sense))
            continue
        cs = FIRST_GUESS_CAP * (target / bare[rung] - 1.0) * LADDER[rung][1]
        for attempt in range(MAX_CALIBRATION_RUNS - 1):
            slew, vectors, start, stop = measure(rung, cs, target)
            xs.append(cs)
            ys.append(slew)
            if within(slew, target):
                points.append(_point(target, rung, cs, slew, vectors, start, stop, corner, header, pin, sense))
                break
            if ys[-1] == ys[-2]:
                raise CalibrationError(f"{pin} {sense}: slew does not move with the shaping capacitor")
            cs = xs[-1] + (target - ys[-1]) * (xs[-1] - xs[-2]) / (ys[-1] - ys[-2])
            cs = max(cs, 0.0)
        else:
            raise CalibrationError(f"{cell.name} {pin} {sense}: slew {target * 1e12:.1f} ps not reached in "
                                   f"{MAX_CALIBRATION_RUNS} runs (last {ys[-1] * 1e12:.2f} ps)")
    # the side rung drives this pin wherever another pin is calibrated, and its slew sets lead-in lengths
    bare_slew(SIDE_RUNG)
    return {"pin": pin, "sense": sense, "bare": {str(k): v for k, v in sorted(bare.items())}, "points": points,
            "runs": runs}


def point_at(entry, slew):
    """The calibrated point of one target slew."""
    for point in entry["points"]:
        if abs(point["target"] - slew) <= 1e-16:
            return point
    raise CalibrationError(f"{entry['pin']} {entry['sense']}: no calibration at {slew * 1e12:.2f} ps")


def _point(target, rung, cs, slew, vectors, start, stop, corner, header, pin, sense, reached=True):
    """One calibrated driver: its slew, its delay from the ideal source's edge to the pin's midpoint, its shape."""
    time, wave = vectors["time"], vectors[pin.lower()]
    waveform = normalized_waveform(time, wave, corner.vdd, sense == "rise", start, stop)
    middle = crossing(time, wave, header.threshold(f"input_threshold_pct_{sense}") * corner.vdd, sense == "rise",
                      start, stop)
    return {"target": target, "rung": rung, "cs": cs, "slew": slew, "reached": reached, "delay": middle - start,
            "waveform": waveform}
