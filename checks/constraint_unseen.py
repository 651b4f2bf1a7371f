import argparse
import os
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import build
from cellcornerpower.cache import Cache
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.constraint import case_name, cases, needed_drivers, side_slews
from cellcornerpower.header import text_value
from cellcornerpower.liberty import left_out, lookup
from cellcornerpower.plan import without as plan_without
from checks import pending

ROOT = Path(__file__).resolve().parent.parent
BOUND_PCT = 5.0
BOUND_PS = 2.0
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling",
                    "hold_falling", "min_pulse_width")


class CheckError(RuntimeError):
    pass


def pending_keys(path):
    """Keys of the rows of the pending list; a missing list or an unreadable row fails."""
    try:
        return pending.keys(path)
    except pending.PendingError as error:
        raise CheckError(str(error)) from error


def read_tables(lib_path, cell_name):
    """Constraint tables of one cell of a written library, in ns: [{pin, related_pin, timing_type, sense, ...}]."""
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {lib_path}: {error}") from error
    except Exception as error:
        raise CheckError(f"{lib_path} does not parse: {error}") from error
    cells = [group for group in library.get_groups("cell") if text_value(group.args[0]) == cell_name]
    if not cells:
        raise CheckError(f"{lib_path}: no cell {cell_name}")
    tables = []
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = text_value(timing["timing_type"])
            if timing_type not in CONSTRAINT_TYPES:
                continue
            for sense in ("rise", "fall"):
                for group in timing.get_groups(f"{sense}_constraint"):
                    try:
                        index_1 = [float(v) for v in group.get_array("index_1")[0]]
                        index_2 = ([float(v) for v in group.get_array("index_2")[0]]
                                   if group["index_2"] is not None else None)
                        values = np.array(group.get_array("values"), dtype=float)
                    except Exception as error:
                        raise CheckError(f"{lib_path}: {cell_name} {text_value(pin.args[0])} {timing_type} "
                                         f"{sense}_constraint is garbled: {error}") from error
                    if index_2 is None:
                        values = values.reshape(1, -1)
                        if values.shape[1] != len(index_1):
                            raise CheckError(f"{cell_name} {timing_type} {sense}: values do not match index_1")
                    elif values.shape != (len(index_1), len(index_2)):
                        raise CheckError(f"{cell_name} {timing_type} {sense}: values do not match the indexes")
                    tables.append({"pin": text_value(pin.args[0]), "related_pin": text_value(timing["related_pin"]),
                                   "timing_type": timing_type, "sense": sense, "index_1": index_1,
                                   "index_2": index_2, "values": values.tolist()})
    return tables


def unseen_points(table, seed=None):
    """The fixed list: the geometric midpoint of the second interval of each axis, and of the last interval.
    With a seed, two points drawn at random inside the grid instead."""
    axes = [table["index_1"]] + ([table["index_2"]] if table["index_2"] else [])
    if seed is not None:
        generator = np.random.default_rng(seed)
        draws = [[math.exp(generator.uniform(math.log(axis[0]), math.log(axis[-1]))) for axis in axes]
                 for _ in range(2)]
    else:
        draws = [[math.sqrt(axis[1] * axis[2]) for axis in axes], [math.sqrt(axis[-2] * axis[-1]) for axis in axes]]
    return [(point[0], point[1] if len(point) > 1 else None) for point in draws]


def table_value(table, point):
    if table["index_2"] is None:
        return float(np.interp(point[0], table["index_1"], table["values"][0]))
    return lookup(table["index_1"], table["index_2"], table["values"], point[0], point[1])


def error_of(fresh_ns, table_ns):
    """Error in ps and its share of the bound: 5 % of the fresh value or 2 ps, whichever is larger."""
    error_ps = abs(table_ns - fresh_ns) * 1e3
    bound_ps = max(BOUND_PCT / 100.0 * abs(fresh_ns) * 1e3, BOUND_PS)
    return error_ps, error_ps / bound_ps


def worst(rows):
    """The row with the largest share of its bound; an empty list is an error."""
    if not rows:
        raise CheckError("no point was compared")
    return max(rows, key=lambda row: row["share"])


def match_case(cell, table):
    for case in cases(cell):
        if (case.pin, case.related_pin, case.timing_type, case.sense) == (table["pin"], table["related_pin"],
                                                                          table["timing_type"], table["sense"]):
            return case
    raise CheckError(f"{cell.name}: no search case for {table['pin']} {table['timing_type']} {table['sense']}")


def plan_specs(lib_path, cell, corner, seed=None, left=frozenset()):
    """One search job per written table; every constraint case of the cell must have its table, but for the cases
    that left names, which must have none."""
    specs = []
    expected = []
    written = set()
    for table in read_tables(lib_path, cell.name):
        case = match_case(cell, table)
        written.add(case_name(case))
        points = unseen_points(table, seed)
        # Each search starts from its own relaxed run over the whole range. A seed from the written table would
        # pull a search stopped at its run limit toward the value under test.
        specs.append({"kind": "unseen", "cell": cell.name, "corner": corner, "case": case_name(case),
                      "label": f"{case_name(case)}{'' if seed is None else f'-seed{seed}'}",
                      "points": [[point[0] * 1e-9, None if point[1] is None else point[1] * 1e-9]
                                 for point in points]})
        expected.append((table, points))
    present = sorted(written & set(left))
    if present:
        raise CheckError(f"{lib_path}: {cell.name} has a table for {', '.join(present)}, which the left-out list names")
    missing = [case_name(case) for case in cases(cell) if case_name(case) not in written | set(left)]
    if missing:
        raise CheckError(f"{lib_path}: {cell.name} has no written table for {', '.join(missing)}")
    return specs, expected


def driver_specs(specs):
    """One calibration job per cell, corner, pin and sense, for every off-grid slew that the searches use."""
    wanted = {}
    for spec in specs:
        cell = load_cell(spec["cell"])
        case = next(c for c in cases(cell) if case_name(c) == spec["case"])
        points = [(point[0], point[1]) for point in spec["points"]]
        for (pin, sense), slews in needed_drivers(case, points).items():
            wanted.setdefault((spec["cell"], spec["corner"], pin, sense), set()).update(slews)
    return [{"kind": "calibration", "cell": cell, "corner": corner, "pin": pin, "sense": sense,
             "targets": sorted(slews), "label": "unseen"}
            for (cell, corner, pin, sense), slews in sorted(wanted.items())]


def stored_calibration(root, cell_name, corner):
    """The build's driver calibrations of one cell and corner: {(pin, sense): entry}."""
    try:
        results = build.load_results(root, cell_name, corner)
        return {(result["pin"], result["sense"]): {key: result[key] for key in ("pin", "sense", "bare", "points")}
                for name, result in results.items() if name.startswith("calibration-")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"no stored calibration of {cell_name} at {corner}: {error}") from error


def search_calibration(spec, fresh, stored):
    """Driver calibrations of one search job: the off-grid ones made for its points, and the build's own for
    every other pin and sense, whose bare slews set the lead-in of the pins that are not searched."""
    cell = load_cell(spec["cell"])
    case = next(c for c in cases(cell) if case_name(c) == spec["case"])
    found = dict(stored)
    for key in needed_drivers(case, [(point[0], point[1]) for point in spec["points"]]):
        if key not in fresh:
            raise CheckError(f"{spec['cell']} {spec['case']}: no off-grid calibration of {' '.join(key)}")
        found[key] = fresh[key]
    side_slews(cell, case, found)
    return [found[key] for key in sorted(found)]


def report(rows, path):
    lines = ["| cell | corner | table | constrained slew (ps) | related slew (ps) | Liberty (ps) | fresh search (ps) | "
             "error (ps) | share of bound |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        related = "-" if row["related"] is None else f"{row['related'] * 1e3:.1f}"
        lines.append(f"| {row['cell']} | {row.get('corner', '-')} | {row['table']} | {row['constrained'] * 1e3:.1f} | {related} | "
                     f"{row['liberty'] * 1e3:.2f} | {row['fresh'] * 1e3:.2f} | {row['error']:.2f} | "
                     f"{row['share']:.2f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.constraint_unseen")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS), help="corner file that the plan's corners name")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--seed", type=int, help="random points instead of the fixed list: a score, not a gate")
    arguments = parser.parse_args(argv)
    try:
        corners = load_corners(arguments.corners)
        plan = tomllib.loads(Path(arguments.plan).read_text())["library"]
        kept_out = plan_without(arguments.plan)
        listed = pending_keys(Path(arguments.root) / "signoff" / "pending")
        specs, expected = [], []
        for entry in plan:
            corner = corners[entry["corner"]]
            lib_path = Path(arguments.root) / "build" / "lib" / corner.name / f"{corner.library}.lib"
            for name in entry["cells"]:
                if "constraints" in kept_out.get((name, corner.name), ()):
                    if read_tables(lib_path, name):
                        raise CheckError(f"{lib_path}: {name} has constraint tables that the plan does not build")
                    print(f"constraint_unseen: {name} at {corner.name} is built without constraint tables by "
                          f"{arguments.plan}; not checked here")
                    continue
                left = {arc.split(":", 1)[1] for cell_name, arc in left_out(corner.name)
                        if cell_name == name and arc.startswith("constraint:")}
                unlisted = [case for case in sorted(left) if f"mission:arc:{name}/{corner.name}/{case}" not in listed]
                if unlisted:
                    raise CheckError(f"{name} at {corner.name}: {', '.join(unlisted)} left out but not listed in "
                                     "signoff/pending")
                for case in sorted(left):
                    print(f"constraint_unseen: {name} at {corner.name}: {case} is left out of the library "
                          "(config/left_out.toml); not checked here")
                found_specs, found_expected = plan_specs(lib_path, load_cell(name), corner.name, arguments.seed,
                                                         left)
                specs += found_specs
                expected += [(name, item) for item in found_expected]
        if not specs:
            raise CheckError("no constraint table in the written libraries")
        cache = Cache(arguments.root)
        workers = arguments.jobs or len(os.sched_getaffinity(0))
        pairs = sorted({(spec["cell"], spec["corner"]) for spec in specs})
        stored = {pair: stored_calibration(arguments.root, *pair) for pair in pairs}
        calibration_specs = driver_specs(specs)
        for spec in specs + calibration_specs:
            spec["corner_values"] = build.jobs.corner_values(corners[spec["corner"]])
        progress = build.Progress(len(calibration_specs) + len(specs))
        drivers = build.run_jobs(arguments.root, calibration_specs, workers, progress, cache)
        for spec in specs:
            pair = (spec["cell"], spec["corner"])
            fresh = {(entry["pin"], entry["sense"]): drivers[pair + (build.jobs.name(entry),)]
                     for entry in calibration_specs if (entry["cell"], entry["corner"]) == pair}
            spec["calibration"] = search_calibration(spec, fresh, stored[pair])
        results = build.run_jobs(arguments.root, specs, workers, progress, cache)
        rows = []
        for spec, (cell_name, (table, points)) in zip(specs, expected):
            fresh = results[(spec["cell"], spec["corner"], build.jobs.name(spec))]["values"]
            for point, value in zip(points, fresh):
                liberty_ns = table_value(table, point)
                error, share = error_of(value * 1e9, liberty_ns)
                rows.append({"cell": cell_name, "corner": spec["corner"], "table": spec["case"], "constrained": point[0], "related": point[1],
                             "liberty": liberty_ns, "fresh": value * 1e9, "error": error, "share": share})
        suffix = "" if arguments.seed is None else f"-seed{arguments.seed}"
        report(rows, Path(arguments.root) / "build" / "checks" / f"constraint_unseen{suffix}.md")
        top = worst(rows)
    except Exception as error:
        print(f"constraint_unseen: ERROR: {error}")
        return 2
    misses = [row for row in rows if row["share"] > 1.0]
    print(f"constraint_unseen: {len(rows)} points, worst {top['error']:.2f} ps ({top['share']:.2f} of its bound) "
          f"at {top['cell']} {top['table']}; {len(misses)} beyond 5 % or 2 ps: {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
