from ..drivers import Driver
from ..measure import MeasureError
from .calibration import point_at
from .switching import run_windows

SCAN_POINT = (3, 3)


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


def scan_variants(cell, corner, header, arc, calibration, leakage, slews_grid, loads_grid):
    """Index of the side-state variant with the slowest booked output."""
    if len(arc.variants) == 1:
        return {"variant": 0, "delays": [], "runs": 0}
    row, column = SCAN_POINT
    delays = []
    runs = 0
    for sequence in arc.variants:
        total = 0.0
        for sense in senses(arc):
            point = point_at(calibration[(arc.related_pin, sense)], slews_grid[row])
            drivers = {arc.related_pin: Driver(point["rung"], point["cs"])}
            loads = {out: loads_grid[0] for out in cell.outputs}
            loads[arc.book] = loads_grid[column]
            windows, _, _ = run_windows(cell, corner, header, sequence, drivers, loads, point["slew"], leakage,
                                        title=f"{arc.name} scan")
            runs += 1
            for window in measured(windows, arc.related_pin, sense):
                entry = window["outputs"][arc.book]
                if entry["sense"]:
                    total += entry["t"] - window["pins"][arc.related_pin]["t"]
        delays.append(total)
    return {"variant": max(range(len(delays)), key=lambda k: delays[k]), "delays": delays, "runs": runs}


def table_row(cell, corner, header, arc, variant, calibration, leakage, slews_grid, loads_grid, row):
    """Delay, slew and energy of every output of an arc at one index slew and every index load."""
    sequence = arc.variants[variant]
    minimum = loads_grid[0]
    outputs = {out: {} for out in arc.outputs}
    pin_slews = {}
    spacings = []
    runs = 0
    for sense in senses(arc):
        point = point_at(calibration[(arc.related_pin, sense)], slews_grid[row])
        drivers = {arc.related_pin: Driver(point["rung"], point["cs"])}
        loaded = {}
        baseline = None
        for column, load in enumerate(loads_grid):
            for target, loads in load_configs(arc, load, minimum):
                windows, spacing, _ = run_windows(cell, corner, header, sequence, drivers, loads, point["slew"],
                                                  leakage, title=f"{arc.name} {sense}", loaded=loaded)
                runs += 1
                spacings.append(spacing)
                chosen = measured(windows, arc.related_pin, sense)
                if not chosen:
                    raise MeasureError(f"{cell.name} {arc.name}: no measured {sense} edge of {arc.related_pin}")
                if column == 0 and target == arc.book:
                    baseline = {w["step"]: w["energy"] for w in chosen}
                for window in chosen:
                    entry = window["outputs"][target]
                    if not entry["sense"]:
                        continue
                    pin = window["pins"][arc.related_pin]
                    pin_slews.setdefault(sense, []).append(pin["slew"])
                    delay = entry["t"] - pin["t"]
                    if delay <= 0:
                        raise MeasureError(f"{cell.name} {arc.name}: {target} moves before {arc.related_pin}")
                    energy = window["energy"]
                    if target != arc.book:
                        energy -= baseline[window["step"]]
                    edge = entry["sense"]
                    record = outputs[target]
                    for key, value in ((f"cell_{edge}", delay), (f"{edge}_transition", entry["slew"]),
                                       (f"{edge}_energy", energy)):
                        record.setdefault(key, [None] * len(loads_grid))
                        if record[key][column] is None:
                            record[key][column] = value
    for out, record in outputs.items():
        for key, values in record.items():
            if None in values:
                raise MeasureError(f"{cell.name} {arc.name}: {out} {key} missing at some loads of row {row}")
    return {"row": row, "outputs": outputs, "pin_slews": pin_slews, "spacings": spacings, "runs": runs}
