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
from cellcornerpower.header import read_header, text_value
from cellcornerpower.kit import open_kit
from cellcornerpower.liberty import LEFT_OUT, constraint_timings, left_out_entries, lookup, number
from cellcornerpower.plan import without as plan_without

ROOT = Path(__file__).resolve().parent.parent
BOUND_PCT = 5.0
BOUND_PS = 2.0
FIGURE_SHARE = 0.1          # a left-out table's worst error may lie this share of its listed figure from it
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling",
                    "hold_falling", "min_pulse_width")


class CheckError(RuntimeError):
    pass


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


def unseen_points(table, seed=None, every=False):
    """The fixed list: an interior point at the geometric midpoints of the first interval of index_1 and the second
    of index_2, and a point at the midpoints of the last interval of each axis. With every, the centre of every
    cell of the grid instead; with a seed, two points drawn at random inside the grid."""
    axes = [table["index_1"]] + ([table["index_2"]] if table["index_2"] else [])
    if every and seed is None:
        centres = [[math.sqrt(axis[k] * axis[k + 1]) for k in range(len(axis) - 1)] for axis in axes]
        if len(centres) == 1:
            return [(value, None) for value in centres[0]]
        return [(first, second) for first in centres[0] for second in centres[1]]
    if seed is not None:
        generator = np.random.default_rng(seed)
        draws = [[math.exp(generator.uniform(math.log(axis[0]), math.log(axis[-1]))) for axis in axes]
                 for _ in range(2)]
    else:
        # Both axes of the kit's constraint grid hold the same slews, and on its diagonal a table and its transpose
        # interpolate alike, so the interior point takes a different interval on each axis.
        interior = [math.sqrt(axes[0][0] * axes[0][1])]
        if len(axes) > 1:
            second = min(1, len(axes[1]) - 2)
            interior.append(math.sqrt(axes[1][second] * axes[1][second + 1]))
        draws = [interior, [math.sqrt(axis[-2] * axis[-1]) for axis in axes]]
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


def search_spec(cell, corner, case, table, seed=None, every=False):
    """One search job at the points of a table, and the table with its points."""
    points = unseen_points(table, seed, every)
    # Each search starts from its own relaxed run over the whole range. A seed from the written table would pull a
    # search stopped at its run limit toward the value under test.
    spec = {"kind": "unseen", "cell": cell.name, "corner": corner, "case": case_name(case),
            "label": case_name(case) + (f"-seed{seed}" if seed is not None else "-every" if every else ""),
            "points": [[point[0] * 1e-9, None if point[1] is None else point[1] * 1e-9] for point in points]}
    return spec, (table, points)


def plan_specs(lib_path, cell, corner, seed=None, left=frozenset(), every=False):
    """One search job per written table; every constraint case of the cell must have its table, but for the cases
    that left names, which must have none."""
    specs = []
    expected = []
    written = set()
    for table in read_tables(lib_path, cell.name):
        case = match_case(cell, table)
        written.add(case_name(case))
        spec, item = search_spec(cell, corner, case, table, seed, every)
        specs.append(spec)
        expected.append(item)
    present = sorted(written & set(left))
    if present:
        raise CheckError(f"{lib_path}: {cell.name} has a table for {', '.join(present)}, which the left-out list names")
    missing = [case_name(case) for case in cases(cell) if case_name(case) not in written | set(left)]
    if missing:
        raise CheckError(f"{lib_path}: {cell.name} has no written table for {', '.join(missing)}")
    return specs, expected


# LEFT-OUT TABLES

def left_out_tables(entries, cell_name, corner_name):
    """{case: entry} of the constraint tables that the left-out list keeps out of one cell's library at a corner;
    each entry's figure must be in ps."""
    found = {}
    for entry in entries:
        if (entry["cell"], entry["corner"]) != (cell_name, corner_name) or not entry["arc"].startswith("constraint:"):
            continue
        if entry["error_unit"] != "ps":
            raise CheckError(f"{cell_name} at {corner_name}: {entry['arc']} has its error '{entry['error']}' in the "
                             "left-out list, not in ps")
        found[entry["arc"].split(":", 1)[1]] = entry
    return found


def written_table(result, header):
    """A constraint table as the writer would write it from its job result, in the library's units."""
    try:
        groups = constraint_timings({f"constraint-{result['case']}": result}, result["pin"], header)
        table = groups[0]["tables"][0]
        pulse = table["index_2"] is None
        rows = [table["values"]] if pulse else table["values"]
        return {"pin": result["pin"], "related_pin": result["related_pin"], "timing_type": result["timing_type"],
                "sense": result["sense"], "index_1": [float(number(value)) for value in table["index_1"]],
                "index_2": None if pulse else [float(number(value)) for value in table["index_2"]],
                "values": [[float(number(value)) for value in row] for row in rows]}
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise CheckError(f"the result of {result.get('case', 'a constraint table')} is garbled: "
                         f"{type(error).__name__} {error}") from error


def on_every_list(entry):
    """A left-out table whose gate is the centre of every grid cell is searched there on either list, so that its
    figure stands at the points that left it out."""
    return "--every" in entry.get("gate", "")


def left_out_specs(root, cell, corner, left, header, every=False):
    """One search job per left-out table, at the points of the table that its results would write; the build must
    hold those results. left names the tables, or maps them to their entries of the left-out list."""
    try:
        results = build.load_results(root, cell.name, corner)
    except (OSError, ValueError) as error:
        raise CheckError(f"{cell.name} at {corner}: no results of the left-out tables ({error})") from error
    specs, expected = [], []
    for name in sorted(left):
        if f"constraint-{name}" not in results:
            raise CheckError(f"{cell.name} at {corner}: {name} is left out, but the build holds no result for it")
        table = written_table(results[f"constraint-{name}"], header)
        case = match_case(cell, table)
        if case_name(case) != name:
            raise CheckError(f"{cell.name} at {corner}: the result constraint-{name} holds {case_name(case)}")
        entry = left[name] if isinstance(left, dict) else {}
        spec, item = search_spec(cell, corner, case, table, every=every or on_every_list(entry))
        specs.append(spec)
        expected.append(item)
    return specs, expected


def left_out_misses(entry, rows, figure_stands=True):
    """Miss lines of one left-out table searched again: it passes now, or, where its figure stands at these
    points (the fixed list), its worst error lies more than a tenth of the listed figure from it."""
    top = worst(rows)
    where = f"{entry['cell']} at {entry['corner']}: {entry['arc'].split(':', 1)[1]} (left out) at {point_text(top)}"
    figure = entry["error_value"]
    misses = []
    if top["share"] <= 1.0:
        misses.append(f"{where} now passes, worst {top['error']:.2f} ps ({top['share']:.2f} of its bound): write "
                      "it into the library")
    if figure_stands and abs(top["error"] - figure) > FIGURE_SHARE * figure:
        misses.append(f"{where} has its worst error {top['error']:.2f} ps where the left-out list gives "
                      f"{entry['error']}, more than a tenth apart")
    return misses


# COMPARISON

def point_text(row):
    related = "" if row["related"] is None else f", {row['related'] * 1e3:.1f}"
    return f"({row['constrained'] * 1e3:.1f}{related}) ps"


def compare(cell_name, corner, table_name, table, points, fresh, left_out=False):
    """Rows of one table against its fresh searches, values in ns and errors in ps."""
    if len(fresh) != len(points):
        raise CheckError(f"{cell_name} {corner} {table_name}: {len(fresh)} fresh values for {len(points)} points")
    rows = []
    for point, value in zip(points, fresh):
        liberty_ns = table_value(table, point)
        error, share = error_of(value * 1e9, liberty_ns)
        rows.append({"cell": cell_name, "corner": corner, "table": table_name, "constrained": point[0],
                     "related": point[1], "liberty": liberty_ns, "fresh": value * 1e9, "error": error, "share": share,
                     "left_out": left_out})
    return rows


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
        table = f"{row['table']} (left out)" if row["left_out"] else row["table"]
        lines.append(f"| {row['cell']} | {row['corner']} | {table} | {row['constrained'] * 1e3:.1f} | {related} | "
                     f"{row['liberty'] * 1e3:.2f} | {row['fresh'] * 1e3:.2f} | {row['error']:.2f} | "
                     f"{row['share']:.2f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_left_out(path):
    try:
        return left_out_entries(path)
    except ValueError as error:
        raise CheckError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.constraint_unseen")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS), help="corner file that the plan's corners name")
    parser.add_argument("--left-out", default=str(LEFT_OUT), help="list of the parts left out of the libraries")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--seed", type=int, help="random points instead of the fixed list: a score, not a gate")
    parser.add_argument("--every", action="store_true", help="the centre of every grid cell (the release's list)")
    arguments = parser.parse_args(argv)
    try:
        corners = load_corners(arguments.corners)
        plan = tomllib.loads(Path(arguments.plan).read_text())["library"]
        kept_out = plan_without(arguments.plan)
        entries = read_left_out(arguments.left_out)
        header = None
        searches = []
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
                cell = load_cell(name)
                left = left_out_tables(entries, name, corner.name)
                found_specs, found_expected = plan_specs(lib_path, cell, corner.name, arguments.seed, set(left),
                                                         arguments.every)
                searches += [{"spec": spec, "table": table, "points": points, "entry": None}
                             for spec, (table, points) in zip(found_specs, found_expected)]
                if not left:
                    continue
                if arguments.seed is not None:
                    for case in sorted(left):
                        print(f"constraint_unseen: {name} at {corner.name}: {case} is left out of the library; its "
                              "figure stands at the fixed points, so it is not searched with a seed")
                    continue
                header = header or read_header(open_kit().liberty())
                found_specs, found_expected = left_out_specs(arguments.root, cell, corner.name, left, header,
                                                             arguments.every)
                searches += [{"spec": spec, "table": table, "points": points, "entry": left[spec["case"]]}
                             for spec, (table, points) in zip(found_specs, found_expected)]
        if not searches:
            raise CheckError("no constraint table in the written libraries")
        specs = [search["spec"] for search in searches]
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
            # only what a search reads of a calibration, so that its run count and wall time stay out of the key
            fresh = {(entry["pin"], entry["sense"]):
                     build.jobs.calibration_inputs(drivers[pair + (build.jobs.name(entry),)])
                     for entry in calibration_specs if (entry["cell"], entry["corner"]) == pair}
            spec["calibration"] = search_calibration(spec, fresh, stored[pair])
        results = build.run_jobs(arguments.root, specs, workers, progress, cache)

        rows, left_misses = [], []
        for search in searches:
            spec, entry = search["spec"], search["entry"]
            fresh = results[(spec["cell"], spec["corner"], build.jobs.name(spec))]["values"]
            found = compare(spec["cell"], spec["corner"], spec["case"], search["table"], search["points"], fresh,
                            left_out=entry is not None)
            rows += found
            if entry is not None:
                top = worst(found)
                print(f"constraint_unseen: {spec['cell']} at {spec['corner']}: {spec['case']} is left out of the "
                      f"library and searched again: worst {top['error']:.2f} ps ({top['share']:.2f} of its bound) "
                      f"at {point_text(top)}, listed {entry['error']}")
                left_misses += left_out_misses(entry, found,
                                               figure_stands=not arguments.every or on_every_list(entry))
        suffix = (f"-seed{arguments.seed}" if arguments.seed is not None else "-every" if arguments.every else "")
        report(rows, Path(arguments.root) / "build" / "checks" / f"constraint_unseen{suffix}.md")
        written = [row for row in rows if not row["left_out"]]
        top = worst(written)
    except Exception as error:
        print(f"constraint_unseen: ERROR: {error}")
        return 2
    misses = [row for row in written if row["share"] > 1.0]
    for row in misses:
        print(f"constraint_unseen: FAIL: {row['cell']} at {row['corner']}: {row['table']} at {point_text(row)}: "
              f"{row['liberty'] * 1e3:.2f} ps written, {row['fresh'] * 1e3:.2f} ps searched, {row['error']:.2f} ps "
              f"beyond 5 % or 2 ps ({row['share']:.2f} of its bound)")
    for line in left_misses:
        print(f"constraint_unseen: FAIL: {line}")
    left_tables = sum(search["entry"] is not None for search in searches)
    failed = misses or left_misses
    print(f"constraint_unseen: {len(written)} points, worst {top['error']:.2f} ps ({top['share']:.2f} of its bound) "
          f"at {top['cell']} {top['table']}; {len(misses)} beyond 5 % or 2 ps; left-out tables searched again: "
          f"{left_tables}, misses of the left-out list: {len(left_misses)}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
