from ..drivers import Driver
from ..measure import MeasureError
from .switching import run_windows
from .transition import measured, senses


def both_loaded_row(cell, corner, header, arc, variants, drivers, leakage, slew, loads_grid):
    """Whole event energy of each output edge with every output of the arc at the index load, for one row.

    drivers holds the row's own trimmed driver of each sense and variant, so that the pin sees the index slew.
    """
    found = {}
    for sense in senses(arc):
        for entry in drivers[sense]:
            variant = entry["variant"]
            tables = [out for out in arc.outputs
                      if variants.get(f"{out}/cell_rise", 0) == variant or variants.get(f"{out}/cell_fall", 0) == variant
                      or not variants]
            if not tables:
                continue
            driver = {arc.related_pin: Driver(entry["rung"], entry["cs"])}
            loaded = {}
            for column, load in enumerate(loads_grid):
                loads = {out: load for out in cell.outputs}
                windows, _, _ = run_windows(cell, corner, header, arc.variants[variant], driver, loads, slew, leakage,
                                            title=f"{arc.name} both loaded", loaded=loaded)
                chosen = measured(windows, arc.related_pin, sense)
                if not chosen:
                    raise MeasureError(f"{cell.name} {arc.name}: no measured {sense} edge of {arc.related_pin}")
                for window in chosen:
                    for out in tables:
                        edge = window["outputs"][out]["sense"]
                        if edge and variants.get(f"{out}/cell_{edge}", 0) == variant:
                            values = found.setdefault(f"{out}/{edge}", [None] * len(loads_grid))
                            if values[column] is None:
                                values[column] = window["energy"]
    return found
