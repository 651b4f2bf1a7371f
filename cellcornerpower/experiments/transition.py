from ..drivers import LADDER, Driver, within
from ..measure import MeasureError
from .calibration import FIRST_GUESS_CAP, point_at
from .switching import run_windows

SCAN_POINT = (3, 3)         # fourth index slew and fourth index load
MAX_TRIMS = 6


def senses(arc):
    return ["rise", "fall"] if arc.sense == "both" else [arc.sense]


def measured(windows, pin, sense):
    """Windows of the measured part whose step makes the calibrated edge on the related pin and moves an output."""
    return [w for w in windows if not w["lead"] and w["changed"].get(pin) == sense
            and any(entry["sense"] for entry in w["outputs"].values())]


def load_configs(arc, load, minimum):
    """Load sets of one point: the booked output at the index load, then each other output at it in turn."""
    configs = [(arc.book, {out: (load if out == arc.book else minimum) for out in arc.outputs})]
    for out in arc.outputs:
        if out != arc.book:
            configs.append((out, {o: (load if o == out else minimum) for o in arc.outputs}))
    return configs


def table_key(output, key):
    """Table that a row entry belongs to; an energy goes with its edge's delay table."""
    if key.endswith("_energy"):
        key = "cell_" + key[:-len("_energy")]
    return f"{output}/{key}"


def slowest(figures):
    """Index of the largest figure of each table, {table: [figure per variant, None where not measured]}."""
    chosen = {}
    for table, values in figures.items():
        measured_values = [(value, index) for index, value in enumerate(values) if value is not None]
        if not measured_values:
            raise MeasureError(f"no side state measures {table}")
        chosen[table] = max(measured_values)[1]
    return chosen


def scan_variants(cell, corner, header, arc, calibration, leakage, slews_grid, loads_grid):
    """Slowest side-state variant of each delay and transition table, every output at the scan load."""
    if len(arc.variants) == 1:
        return {"variants": {}, "figures": {}, "runs": 0}
    row, column = SCAN_POINT
    figures = {}
    runs = 0
    for index, sequence in enumerate(arc.variants):
        for sense in senses(arc):
            point = point_at(calibration[(arc.related_pin, sense)], slews_grid[row])
            drivers = {arc.related_pin: Driver(point["rung"], point["cs"])}
            loads = {out: loads_grid[0] for out in cell.outputs}
            loads.update({out: loads_grid[column] for out in arc.outputs})
            windows, _, _ = run_windows(cell, corner, header, sequence, drivers, loads, point["slew"], leakage,
                                        title=f"{arc.name} scan")
            runs += 1
            for window in measured(windows, arc.related_pin, sense):
                pin_time = window["pins"][arc.related_pin]["t"]
                for out in arc.outputs:
                    entry = window["outputs"][out]
                    if not entry["sense"]:
                        continue
                    for key, value in ((f"cell_{entry['sense']}", entry["t"] - pin_time),
                                       (f"{entry['sense']}_transition", entry["slew"])):
                        values = figures.setdefault(f"{out}/{key}", [None] * len(arc.variants))
                        values[index] = value if values[index] is None else max(values[index], value)
    return {"variants": slowest(figures), "figures": figures, "runs": runs}


def index_slew(point):
    """The slew that the table is indexed by: the target, or the fastest reachable slew where it is out of reach."""
    return point["target"] if point["reached"] else point["slew"]


def edge_slews(windows, pin, sense):
    found = [w["pins"][pin]["slew"] for w in measured(windows, pin, sense)]
    if not found:
        raise MeasureError(f"no measured {sense} edge of {pin}")
    return found


def first_slope(entry, point):
    """Slew per farad of shaping capacitance near a calibrated point: from the calibration of the same rung, or
    the calibration's own first guess where the point has no shaping capacitor."""
    same = [p for p in entry["points"] if p["rung"] == point["rung"] and p["cs"] != point["cs"]]
    if same:
        other = min(same, key=lambda p: abs(p["cs"] - point["cs"]))
        return (other["slew"] - point["slew"]) / (other["cs"] - point["cs"])
    if point["cs"] > 0.0:
        bare = entry.get("bare", {}).get(str(point["rung"]))
        if bare is not None:
            return (point["slew"] - bare) / point["cs"]
    return point["slew"] / (FIRST_GUESS_CAP * LADDER[point["rung"]][1])


def trimmed_driver(entry, point, run):
    """Shaping capacitor that gives the index slew at the pin in the arc's own run, by secant steps on the mean
    slew of its edges from the calibrated capacitor; the calibration holds the outputs, and a switching cell
    loads the pin differently.

    run(cs) returns (the pin slew of every measured edge, result). Returns (cs, index slew, result of the last
    run, trims); every edge of the last run lies within the calibration tolerance of the index slew. A bare rung that
    the arc run leaves too slow is indexed by the slew at the pin.
    """
    cs = point["cs"]
    slews, result = run(cs)
    if not point["reached"]:
        return cs, sum(slews) / len(slews), result, 0
    target = point["target"]
    xs, ys = [cs], [sum(slews) / len(slews)]
    slope = first_slope(entry, point)
    for trim in range(MAX_TRIMS + 1):
        if all(within(slew, target) for slew in slews):
            return xs[-1], target, result, trim
        if trim == MAX_TRIMS:
            break
        if len(xs) > 1 and ys[-1] != ys[-2]:
            slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
        if slope <= 0.0:
            break
        proposal = xs[-1] + (target - ys[-1]) / slope
        if proposal < 0.0 and xs[-1] == 0.0:
            # The bare rung is as fast as the rung goes, and the switching cell holds the pin slower than the index:
            # the table is indexed by the pin's own slew, as where the calibration cannot reach the index.
            pinned = sum(slews) / len(slews)
            if all(within(slew, pinned) for slew in slews):
                return 0.0, pinned, result, trim
            break
        cs = max(proposal, 0.0)
        slews, result = run(cs)
        xs.append(cs)
        ys.append(sum(slews) / len(slews))
    raise MeasureError(f"{entry['pin']} {entry['sense']}: pin slews {', '.join(f'{v * 1e12:.2f}' for v in slews)} "
                       f"ps in the arc run, not within tolerance of {target * 1e12:.2f} ps after {len(xs) - 1} trims")


def larger(value, held, held_state, state):
    """Whether a side state's figure replaces the one an entry holds: the first figure of an entry, or a larger one
    from another side state; a later window of the same side state never does."""
    if held_state is None:
        return True
    return held_state != state and value > held


def table_row(cell, corner, header, arc, calibration, leakage, slews_grid, loads_grid, row, power_loads=None):
    """Delay, slew and energy of every output of an arc at one index slew and every index load.

    An arc with several side states (a clear with no when) runs every one of them at every load, and each entry of
    a delay or slew table is the largest that any side state gives there; slowest names that side state by table
    and load. Every measured edge's slew at the pin must lie within the calibration tolerance of the index slew;
    the driver is trimmed at the smallest load, and trimmed again at a load whose output slows the pin's edge past
    the tolerance.

    Energies come from the arc's steady side state, and side_energies holds each output's energies in each side
    state ({variant: {output: {edge_energy: [by load]}}}). They are kept at the loads of power_loads alone (all
    loads by default), since refinement adds load points to the delay and slew tables only.
    """
    power_loads = list(loads_grid if power_loads is None else power_loads)
    missing = [load for load in power_loads if load not in loads_grid]
    if missing:
        raise MeasureError(f"{cell.name} {arc.name}: power loads {missing} are not on the row's loads")
    power_column = {loads_grid.index(load): position for position, load in enumerate(power_loads)}
    minimum = loads_grid[0]
    outputs = {out: {} for out in arc.outputs}
    slowest_state = {}
    pin_slews = {}
    deviation = {}
    index = {}
    driven = {}
    spacings = []
    runs = 0

    side = {}
    several = len(arc.variants) > 1

    def recorded(name, variant):
        return variant == arc.steady if name.endswith("_energy") else True

    for variant in range(len(arc.variants)) if several else [0]:
        sequence = arc.variants[variant]
        for sense in senses(arc):
            entry = calibration[(arc.related_pin, sense)]
            point = point_at(entry, slews_grid[row])
            loaded = {}
            first_loads = {out: minimum for out in arc.outputs}

            def run_first(cs):
                result = run_windows(cell, corner, header, sequence, {arc.related_pin: Driver(point["rung"], cs)},
                                     first_loads, point["slew"], leakage, title=f"{arc.name} {sense}",
                                     loaded=loaded)
                return edge_slews(result[0], arc.related_pin, sense), result

            cs, target, first, trims = trimmed_driver(entry, point, run_first)
            runs += trims + 1
            spacings.append(first[1])
            index.setdefault(sense, target)
            if not within(target, index[sense]):
                raise MeasureError(f"{cell.name} {arc.name}: side states reach the pin at different slews "
                                   f"({target * 1e12:.2f} and {index[sense] * 1e12:.2f} ps)")
            target = index[sense]
            driven.setdefault(sense, []).append({"variant": variant, "rung": point["rung"], "cs": cs,
                                                 "trims": trims})
            drivers = {arc.related_pin: Driver(point["rung"], cs)}
            calibrated = entry
            baseline = None
            for column, load in enumerate(loads_grid):
                done = {tuple(sorted(first_loads.items())): first} if column == 0 else {}
                for output, loads in load_configs(arc, load, minimum):
                    # at the first column every load set is the same, so it is run once
                    key = tuple(sorted(loads.items()))
                    if key not in done:
                        done[key] = run_windows(cell, corner, header, sequence, drivers, loads, point["slew"],
                                                leakage, title=f"{arc.name} {sense}", loaded=loaded)
                        runs += 1
                        spacings.append(done[key][1])
                        slews = edge_slews(done[key][0], arc.related_pin, sense)
                        if point["reached"] and not all(within(slew, target) for slew in slews):
                            def run_loaded(trial, loads=loads):
                                result = run_windows(cell, corner, header, sequence,
                                                     {arc.related_pin: Driver(point["rung"], trial)}, loads,
                                                     point["slew"], leakage, title=f"{arc.name} {sense}",
                                                     loaded=loaded)
                                return edge_slews(result[0], arc.related_pin, sense), result

                            start = (slews, done[key])
                            trial_cs, _, done[key], load_trims = trimmed_driver(
                                calibrated, dict(point, cs=cs), lambda trial: start if trial == cs else
                                run_loaded(trial))
                            runs += load_trims
                            spacings.append(done[key][1])
                            driven[sense][-1].setdefault("loads", {})[str(column)] = {"cs": trial_cs,
                                                                                     "trims": load_trims}
                    windows = done[key][0]
                    chosen = measured(windows, arc.related_pin, sense)
                    if not chosen:
                        raise MeasureError(f"{cell.name} {arc.name}: no measured {sense} edge of {arc.related_pin}")
                    if column == 0 and output == arc.book:
                        baseline = {w["step"]: w["energy"] for w in chosen}
                    for window in chosen:
                        entry = window["outputs"][output]
                        if not entry["sense"]:
                            continue
                        edge = entry["sense"]
                        powered = column in power_column
                        figures = [name for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_energy")
                                   if recorded(name, variant) and (powered or not name.endswith("_energy"))]
                        if several and powered:
                            energies = side.setdefault(str(variant), {}).setdefault(output, {}).setdefault(
                                f"{edge}_energy", [None] * len(power_loads))
                            if energies[power_column[column]] is None:
                                energy = window["energy"]
                                if output != arc.book:
                                    energy -= baseline[window["step"]]
                                energies[power_column[column]] = energy
                        if not figures:
                            continue
                        pin = window["pins"][arc.related_pin]
                        if not within(pin["slew"], target):
                            raise MeasureError(f"{cell.name} {arc.name}: {arc.related_pin} {sense} reached the pin "
                                               f"at {pin['slew'] * 1e12:.2f} ps against the index "
                                               f"{target * 1e12:.2f} ps")
                        pin_slews.setdefault(sense, []).append(pin["slew"])
                        delay = entry["t"] - pin["t"]
                        if delay <= 0:
                            raise MeasureError(f"{cell.name} {arc.name}: {output} moves before {arc.related_pin}")
                        energy = window["energy"]
                        if output != arc.book:
                            energy -= baseline[window["step"]]
                        values = {f"cell_{edge}": delay, f"{edge}_transition": entry["slew"],
                                  f"{edge}_energy": energy}
                        record = outputs[output]
                        for name in figures:
                            energy_figure = name.endswith("_energy")
                            place = power_column[column] if energy_figure else column
                            size = len(power_loads) if energy_figure else len(loads_grid)
                            record.setdefault(name, [None] * size)
                            states = slowest_state.setdefault(f"{output}/{name}", [None] * size)
                            # a side state's first measured window gives its figure; the table keeps the largest
                            if not larger(values[name], record[name][place], states[place], variant):
                                continue
                            record[name][place] = values[name]
                            states[place] = variant
                            table = table_key(output, name)
                            error = pin["slew"] - target
                            if table not in deviation or abs(error) >= abs(deviation[table][1]):
                                deviation[table] = [target, error]
    for out, record in list(outputs.items()) + [(f"{out} variant {key}", record) for key, found in side.items()
                                                for out, record in found.items()]:
        for key, values in record.items():
            if None in values:
                raise MeasureError(f"{cell.name} {arc.name}: {out} {key} missing at some loads of row {row}")
    result = {"row": row, "outputs": outputs, "pin_slews": pin_slews, "index_slew": index,
              "slew_deviation": deviation, "drivers": driven, "spacings": spacings, "runs": runs}
    if power_loads != list(loads_grid):
        result["loads"] = list(loads_grid)
    if several:
        result["side_energies"] = side
        result["slowest"] = {key: states for key, states in slowest_state.items() if not key.endswith("_energy")}
    return result


def between_points(cell, corner, header, arc, variant, sense, target, calibration, leakage, points, minimum):
    """Delay and slew of every output edge that one side state of an arc makes at (slew, load) points, with the
    target output at the load and every other output at the smallest load, the driver calibrated for the slew:
    [{slew, load, step, pin_slew, outputs: {output: {edge, delay, slew}}}], pin_slew measured at the pin."""
    sequence = arc.variants[variant]
    found = []
    for slew, load in points:
        point = point_at(calibration[(arc.related_pin, sense)], slew)
        loads = {out: (load if out == target else minimum) for out in cell.outputs}
        drivers = {arc.related_pin: Driver(point["rung"], point["cs"])}
        windows, _, _ = run_windows(cell, corner, header, sequence, drivers, loads, point["slew"], leakage,
                                    title=f"{arc.name} {sense} between")
        chosen = measured(windows, arc.related_pin, sense)
        if not chosen:
            raise MeasureError(f"{cell.name} {arc.name}: no measured {sense} edge of {arc.related_pin}")
        for window in chosen:
            pin = window["pins"][arc.related_pin]
            edges = {out: {"edge": entry["sense"], "delay": entry["t"] - pin["t"], "slew": entry["slew"]}
                     for out, entry in window["outputs"].items() if entry["sense"]}
            found.append({"slew": slew, "load": load, "step": window["step"], "pin_slew": pin["slew"],
                          "outputs": edges})
    return found
