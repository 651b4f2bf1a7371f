from ..cells import CellError, evaluate, hidden_states, parse_expression
from ..drivers import Driver, within
from ..measure import MeasureError, level
from .calibration import point_at
from .switching import run_windows
from .transition import trimmed_driver

SENSES = ("rise", "fall")


def pre_levels(sequence, windows, index):
    """Input and output levels just before the step of window index: the inputs as the sequence sets them, the
    outputs as measured at the window's start."""
    levels = dict(sequence.initial)
    for step in sequence.all_steps[:index]:
        levels.update(step)
    return levels


def hidden_windows(cell, corner, entry, windows, sense):
    """Measured windows whose step makes only an edge of this sense on the entry's pin. Each must leave every
    output where it was and start in a state that the entry's when string selects."""
    chosen = []
    tree = parse_expression(entry.when)
    for index, window in enumerate(windows):
        if window["lead"] or window["changed"] != {entry.pin: sense}:
            continue
        levels = pre_levels(entry.sequence, windows, index)
        for out, found in window["outputs"].items():
            if found["sense"]:
                raise MeasureError(f"{cell.name} hidden {entry.pin} {sense} '{entry.when}': {out} moves in window "
                                   f"{index}")
            at = level(found["v_start"], corner.vdd)
            if at is None:
                raise MeasureError(f"{cell.name} hidden {entry.pin} {sense} '{entry.when}': {out} not at a rail "
                                   f"before window {index}")
            levels[out] = at
        if not evaluate(tree, levels):
            raise MeasureError(f"{cell.name} hidden {entry.pin} {sense}: the state before window {index}, {levels}, "
                               f"is not '{entry.when}'")
        chosen.append(window)
    if not chosen:
        raise MeasureError(f"{cell.name} hidden {entry.pin} '{entry.when}': no {sense} edge in its steps")
    return chosen


def hidden_row(cell, corner, header, pin, calibration, leakage, slews_grid, minimum, row):
    """Hidden energy of every when state of one input pin at one index slew, the outputs at the smallest load.

    A sense that the cell description books elsewhere (an edge that moves an output, booked on that arc) or
    that cannot happen in the state is written as zero and not run. Every measured edge's slew at the pin must
    lie within the calibration tolerance of the index slew.
    """
    entries = [entry for entry in cell.hidden if entry.pin == pin]
    if not entries:
        raise CellError(f"{cell.name}: no hidden-power states for {pin}")
    hidden_states(cell, pin)
    loads = {out: minimum for out in cell.outputs}
    groups = []
    found = {}
    index = {}
    deviation = {}
    driven = {}
    runs = 0
    for entry in entries:
        group = {"when": entry.when, "booked": dict(entry.booked)}
        for sense in SENSES:
            if sense in entry.booked:
                group[sense] = 0.0
                continue
            calibrated = calibration[(pin, sense)]
            point = point_at(calibrated, slews_grid[row])
            loaded = {}

            def run(cs):
                windows, _, _ = run_windows(cell, corner, header, entry.sequence, {pin: Driver(point["rung"], cs)},
                                            loads, point["slew"], leakage, title=f"hidden {pin} {sense}",
                                            loaded=loaded)
                chosen = hidden_windows(cell, corner, entry, windows, sense)
                return [window["pins"][pin]["slew"] for window in chosen], chosen

            cs, target, chosen, trims = trimmed_driver(calibrated, point, run)
            runs += trims + 1
            found.setdefault(sense, []).append((target, point["reached"] and target == point["target"], chosen))
            driven.setdefault(sense, []).append({"when": entry.when, "rung": point["rung"], "cs": cs, "trims": trims})
            # the first measured edge; a later one of the same sense in the same state is its repeat
            group[sense] = chosen[0]["energy"]
        groups.append(group)
    # One index a sense for all states: the index slew, or where a state's pin could only be measured (its bare
    # rung too slow in the arc run, or the slew out of reach) the mean of those measured slews; every state's
    # edges must lie within the tolerance of it.
    for sense, states in found.items():
        measured = [target for target, on_index, _ in states if not on_index]
        index[sense] = sum(measured) / len(measured) if measured else states[0][0]
        for target, _, chosen in states:
            for window in chosen:
                slew = window["pins"][pin]["slew"]
                if not within(slew, index[sense]):
                    raise MeasureError(f"{cell.name} hidden {pin} {sense}: states reach the pin at different slews "
                                       f"({slew * 1e12:.2f} and {index[sense] * 1e12:.2f} ps)")
                error = slew - index[sense]
                if sense not in deviation or abs(error) >= abs(deviation[sense][1]):
                    deviation[sense] = [index[sense], error]
    return {"pin": pin, "row": row, "groups": groups, "index_slew": index, "slew_deviation": deviation,
            "drivers": driven, "runs": runs}
