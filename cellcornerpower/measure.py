import numpy as np

RAIL_TOLERANCE = 0.001      # outputs at a window's end, share of VDD
CURRENT_TOLERANCE = 0.01    # supply current at a window's end, share of its peak above leakage
STATE_TOLERANCE = 0.01      # stored nodes after a static hold, share of VDD


class MeasureError(RuntimeError):
    pass


class NoCrossing(MeasureError):
    pass


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s outside the simulated span")
    return float(np.interp(when, time, values))


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which values cross level in the given sense, linearly interpolated."""
    if start >= time[-1] or stop <= time[0]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the simulated span")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    t = time[first:last + 1]
    v = values[first:last + 1]
    if len(t) < 2:
        raise MeasureError("window holds fewer than two points")
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if len(hits) == 0:
        raise NoCrossing(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V in the window")
    for k in hits:
        found = float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
        if start <= found <= stop:
            return found
    raise NoCrossing(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V in the window")


def edge(time, values, vdd, rising, start, stop, header):
    """Threshold crossing and 20 to 80 % transition time of one edge, by the library's thresholds."""
    sense = "rise" if rising else "fall"
    mid = header.threshold(f"output_threshold_pct_{sense}") * vdd
    lower = header.threshold(f"slew_lower_threshold_pct_{sense}") * vdd
    upper = header.threshold(f"slew_upper_threshold_pct_{sense}") * vdd
    t_mid = crossing(time, values, mid, rising, start, stop)
    if rising:
        t_first = crossing(time, values, lower, True, start, stop)
        t_second = crossing(time, values, upper, True, t_first, stop)
    else:
        t_first = crossing(time, values, upper, False, start, stop)
        t_second = crossing(time, values, lower, False, t_first, stop)
    slew = (t_second - t_first) / header.thresholds["slew_derate_from_library"]
    return t_mid, slew


def input_edge(time, values, vdd, rising, start, stop, header):
    sense = "rise" if rising else "fall"
    mid = header.threshold(f"input_threshold_pct_{sense}") * vdd
    t_mid = crossing(time, values, mid, rising, start, stop)
    _, slew = edge(time, values, vdd, rising, start, stop, header)
    return t_mid, slew


def level(voltage, vdd, tolerance=RAIL_TOLERANCE):
    """1 or 0 when voltage lies within tolerance of a rail, else None."""
    if abs(voltage - vdd) <= tolerance * vdd:
        return 1
    if abs(voltage) <= tolerance * vdd:
        return 0
    return None


def window_energy(time, charge, start, stop, vdd, leakage_w, loads):
    """Supply energy of a window in joules, less leakage and the charge that rising loads took.

    charge is the integrator node in volts (1 V per fC); loads is a list of (C, V at start, V at stop).
    A falling load returns its charge to ground, not to the supply, so only a rise is subtracted.
    """
    supply = vdd * (value_at(time, charge, stop) - value_at(time, charge, start)) * 1e-15
    load = sum(c * vdd * max(v_stop - v_start, 0.0) for c, v_start, v_stop in loads)
    return supply - leakage_w * (stop - start) - load


def settled(time, current, start, stop, leakage_a, floor_a=0.0):
    """Supply current at the window's end within 1 % of its peak above leakage, or within floor_a of leakage."""
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError("window holds fewer than two points")
    peak = float(np.max(np.abs(current[mask]))) - abs(leakage_a)
    end = abs(value_at(time, current, stop)) - abs(leakage_a)
    if peak <= 0:
        return True
    return end <= max(CURRENT_TOLERANCE * peak, floor_a)


def mean_between(time, values, start, stop):
    """Mean of a piecewise linear waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"averaging span {start:.4g} to {stop:.4g} s outside the simulated span")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.trapezoid(v, t) / (stop - start))
