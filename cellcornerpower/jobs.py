import json
import os
import time
from pathlib import Path

from . import engine, grids
from .cells import load_cell
from .corners import load_corners, make_corner
from .experiments import kit_compare, power_check
from .experiments.calibration import calibrate
from .experiments.capacitance import pin_capacitance
from .experiments.constraint import case_name, cases, constraint_table, search_points
from .experiments import weighted
from .experiments.hidden import hidden_row
from .experiments.leakage import leakage_states
from .experiments.transition import between_points, scan_variants, table_row
from .header import read_header
from .kit import open_kit

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "config" / "corners.toml"
CORNER_VALUES = ("section", "process", "vdd", "temp", "library")
CALIBRATION_INPUTS = ("pin", "sense", "bare", "points")


def corner_values(corner):
    """The values a spec carries for its corner, so that a corner from any file reaches the job and its cache key."""
    return {name: getattr(corner, name) for name in CORNER_VALUES}


def spec_corner(spec):
    """The corner of a spec: from its own values, else the project's corner of that name."""
    if "corner_values" in spec:
        return make_corner(dict(spec["corner_values"], name=spec["corner"]), "job spec")
    return load_corners(CORNERS)[spec["corner"]]


def context(spec):
    kit = open_kit()
    corner = spec_corner(spec)
    cell = load_cell(spec["cell"])
    header = read_header(kit.liberty())
    return kit, corner, cell, header


def calibration_inputs(result):
    """What later jobs read of a calibration result: its pin, sense, bare rung slews and driver points. Its run
    count, wall time and job record stay out, so that a calibration run again to the same values leaves the
    cache keys of the jobs after it alone."""
    return {key: result[key] for key in CALIBRATION_INPUTS}


def _calibration(spec):
    return {(entry["pin"], entry["sense"]): entry for entry in spec.get("calibration", [])}


def calibration_targets(header, refinement=None):
    """Every slew that a table of the library indexes: delay, power and constraint grids, with the points that
    refinement (grids.added of the corner) adds."""
    refinement = refinement or {}
    values = set(header.grid("delay", 1)) | set(header.grid("hidden", 1))
    values |= set(grids.index(header, "constraint", 1, refinement)) | set(grids.index(header, "constraint", 2, refinement))
    values |= set(grids.index(header, "pulse", 1, refinement))
    return sorted(value * header.time_scale for value in values)


def run(spec):
    """Run one job in this worker's ngspice session and return its JSON-ready result."""
    before = engine.session().jobs
    started = time.monotonic()
    kit, corner, cell, header = context(spec)
    kind = spec["kind"]
    slews = [value * header.time_scale for value in header.grid("delay", 1)]
    loads = [value * header.cap_scale for value in header.grid("delay", 2)]
    if kind == "leakage":
        result = {"states": leakage_states(cell, corner, header)}
    elif kind == "calibration":
        targets = spec.get("targets") or calibration_targets(header, spec.get("grids"))
        result = calibrate(cell, corner, header, spec["pin"], spec["sense"], targets)
    elif kind == "capacitance":
        result = {"pins": pin_capacitance(cell, corner, header, spec["leakage"], _calibration(spec))}
    elif kind == "scan":
        arc = next(a for a in cell.arcs if a.name == spec["arc"])
        result = scan_variants(cell, corner, header, arc, _calibration(spec), spec["leakage"], slews, loads)
    elif kind == "constraint":
        case = next(c for c in cases(cell) if case_name(c) == spec["case"])
        grid = "pulse" if case.value == "pulse" else "constraint"
        refinement = spec.get("grids", {})
        constrained = [value * header.time_scale for value in grids.index(header, grid, 1, refinement)]
        related = [] if case.value == "pulse" else [value * header.time_scale
                                                    for value in grids.index(header, grid, 2, refinement)]
        result = constraint_table(cell, corner, header, case, _calibration(spec), constrained, related)
    elif kind == "unseen":
        case = next(c for c in cases(cell) if case_name(c) == spec["case"])
        points = [(point[0], point[1]) for point in spec["points"]]
        result = {"case": spec["case"], "points": spec["points"],
                  "values": search_points(cell, corner, header, case, points, _calibration(spec))}
    elif kind == "between":
        arc = next(a for a in cell.arcs if a.name == spec["arc"])
        points = [(point[0], point[1]) for point in spec["points"]]
        result = {"points": between_points(cell, corner, header, arc, spec["variant"], spec["sense"], spec["target"],
                                           _calibration(spec), spec["leakage"], points, spec["minimum"])}
    elif kind == "power_leakage":
        result = {"states": power_check.hold_powers(cell, corner)}
    elif kind == "power_points":
        arc = next(a for a in cell.arcs if a.name == spec["arc"])
        points = [(point[0], point[1]) for point in spec["points"]]
        result = {"energies": power_check.arc_points(cell, corner, header, arc, spec["variants"],
                                                     _calibration(spec), points, spec["minimum"], spec["leakage"])}
    elif kind == "power_hidden":
        result = {"energies": power_check.hidden_points(cell, corner, header, spec["pin"], spec["sense"],
                                                        _calibration(spec), spec["slew"], spec["leakage"])}
    elif kind == "weighted":
        options = weighted.Options(**spec["options"])
        result = weighted.weighted_run(cell, corner, header, options)
    elif kind == "kit_row":
        arc = next(a for a in cell.arcs if a.name == spec["arc"])
        result = {"row": spec["row"], "energies": kit_compare.both_loaded_row(
            cell, corner, header, arc, spec["variants"], spec["drivers"], spec["leakage"], spec["slew"], loads)}
    elif kind == "hidden":
        hidden_slews = [value * header.time_scale for value in header.grid("hidden", 1)]
        result = hidden_row(cell, corner, header, spec["pin"], _calibration(spec), spec["leakage"], hidden_slews,
                            loads[0], spec["row"])
    elif kind == "row":
        arc = next(a for a in cell.arcs if a.name == spec["arc"])
        refined = [value * header.cap_scale for value in grids.index(header, "delay", 2, spec.get("grids", {}))]
        result = table_row(cell, corner, header, arc, _calibration(spec), spec["leakage"], slews, refined,
                           spec["row"], power_loads=loads)
    else:
        raise ValueError(f"unknown job kind {kind}")
    result["job"] = {key: value for key, value in spec.items() if key in ("kind", "cell", "corner", "pin", "sense",
                                                                         "arc", "row", "variants", "case")}
    result["ngspice"] = engine.session().version
    result["runs"] = engine.session().jobs - before
    result["seconds"] = round(time.monotonic() - started, 2)
    return result


def name(spec):
    parts = [spec["kind"]] + [str(spec[key]) for key in ("pin", "sense", "arc", "target", "variant", "row", "case",
                                                          "label") if key in spec]
    return "-".join(parts)


def result_path(root, spec):
    """Where a job's result is kept; jobs of a check (those with a label) stay out of the library's results."""
    folder = Path(root) / "build" / ("checks/results" if "label" in spec else "results")
    return folder / spec["corner"] / spec["cell"] / f"{name(spec)}.json"


def save(root, spec, result):
    path = result_path(root, spec)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(result, indent=1))
    os.replace(temporary, path)
    return path
