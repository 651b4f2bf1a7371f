import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import build, plan as plans
from cellcornerpower.cache import Cache
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.transition import senses
from cellcornerpower.header import read_header, text_value
from cellcornerpower.kit import open_kit
from cellcornerpower.liberty import LEFT_OUT, arc_rows, left_out_entries, lookup, number, timing_tables

ROOT = Path(__file__).resolve().parent.parent
BOUND_PCT = 5.0
BOUND_PS = 2.0
FIGURE_SHARE = 0.1          # a left-out group's worst error may lie this share of its listed figure from it
RANDOM_POINTS = 4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling",
                    "hold_falling", "min_pulse_width", "min_period")


class CheckError(RuntimeError):
    pass


# WRITTEN LIBRARY

def read_timing(lib_path, cell_name):
    """Delay and slew tables of one cell of a written library, in ns and pF: {(output, related_pin): {table:
    {index_1, index_2, values}}}."""
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {lib_path}: {error}") from error
    except Exception as error:
        raise CheckError(f"{lib_path} does not parse: {error}") from error
    cells = [group for group in library.get_groups("cell") if text_value(group.args[0]) == cell_name]
    if not cells:
        raise CheckError(f"{lib_path}: no cell {cell_name}")
    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if text_value(timing["timing_type"]) in CONSTRAINT_TYPES:
                continue
            key = (text_value(pin.args[0]), text_value(timing["related_pin"]))
            tables = found.setdefault(key, {})
            for name in TABLES:
                for group in timing.get_groups(name):
                    try:
                        table = {"index_1": [float(v) for v in group.get_array("index_1")[0]],
                                 "index_2": [float(v) for v in group.get_array("index_2")[0]],
                                 "values": np.array(group.get_array("values"), dtype=float).tolist()}
                    except Exception as error:
                        raise CheckError(f"{lib_path}: {cell_name} {key[0]} related {key[1]} {name} is garbled: "
                                         f"{error}") from error
                    if np.shape(table["values"]) != (len(table["index_1"]), len(table["index_2"])):
                        raise CheckError(f"{lib_path}: {cell_name} {key[0]} related {key[1]} {name}: values do not "
                                         "match the indexes")
                    tables[name] = table
    return found


def left_out_groups(entries, cell_name, corner_name):
    """{(output, related_pin): entry} of the timing groups that the left-out list keeps out of one cell's library
    at a corner; each entry's figure must be in ps."""
    found = {}
    for entry in entries:
        if (entry["cell"], entry["corner"]) != (cell_name, corner_name) or not entry["arc"].startswith("timing:"):
            continue
        if entry["error_unit"] != "ps":
            raise CheckError(f"{cell_name} at {corner_name}: {entry['arc']} has its error '{entry['error']}' in the "
                             "left-out list, not in ps")
        output, related = entry["arc"].split(":", 1)[1].split("/")
        found[(output, related)] = entry
    return found


def built_tables(results, cell, arc, output, header):
    """The tables that the writer would write for one output of an arc from the build's rows, as read_timing
    gives them, to the written digits."""
    try:
        tables = timing_tables(arc_rows(cell, arc, results), arc, output, header)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise CheckError(f"{cell.name} {arc.name}: the rows of {output} are garbled or missing: "
                         f"{type(error).__name__} {error}") from error
    return {table["name"]: {"index_1": [float(number(v)) for v in table["index_1"]],
                            "index_2": [float(number(v)) for v in table["index_2"]],
                            "values": [[float(number(v)) for v in row] for row in table["values"]]}
            for table in tables}


# POINTS

def midpoints(axis):
    return [math.sqrt(axis[k] * axis[k + 1]) for k in range(len(axis) - 1)]


def between_points(index_1, index_2, which="every", seed=None):
    """Points between the index points of a table, as (slew, load) in its units. every: the geometric centre of
    every cell of the grid; ci: the centre of the first cell and of the last. With a seed, random points."""
    if seed is not None:
        generator = np.random.default_rng(seed)
        return [(math.exp(generator.uniform(math.log(index_1[0]), math.log(index_1[-1]))),
                 math.exp(generator.uniform(math.log(index_2[0]), math.log(index_2[-1]))))
                for _ in range(RANDOM_POINTS)]
    slews, loads = midpoints(index_1), midpoints(index_2)
    if which == "every":
        return [(slew, load) for slew in slews for load in loads]
    if which == "ci":
        return [(slews[0], loads[0]), (slews[-1], loads[-1])]
    raise CheckError(f"unknown point list '{which}'")


# COMPARISON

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


def compare(cell_name, corner, output, related, tables, fresh, time_scale, cap_scale, left_out=False):
    """Rows of one timing group against fresh runs of every side state of its arc, one row a point and table: a
    group with no when must time the slowest event that the arc can make, so each point's delay and slew are
    those of the side state and window slowest there, looked up at the slew measured at that run's pin and at the
    load. A table that an edge needs and the group lacks is an error."""
    slowest = {}
    for entry in fresh:
        found = entry["outputs"].get(output)
        if found is None:
            continue
        for name, value in ((f"cell_{found['edge']}", found["delay"]),
                            (f"{found['edge']}_transition", found["slew"])):
            if name not in tables:
                raise CheckError(f"{cell_name} at {corner}: {output} related {related} has no {name} table for an "
                                 f"edge that ngspice shows")
            key = (name, entry["slew"], entry["load"])
            if key not in slowest or value > slowest[key][0]:
                slowest[key] = (value, entry)
    rows = []
    for (name, _, _), (value, entry) in sorted(slowest.items(), key=lambda item: item[0]):
        table = tables[name]
        pin_slew = entry["pin_slew"] / time_scale
        load = entry["load"] / cap_scale
        written = lookup(table["index_1"], table["index_2"], table["values"], pin_slew, load)
        error, share = error_of(value / time_scale, written)
        rows.append({"cell": cell_name, "corner": corner, "group": f"{output}/{related}", "table": name,
                     "variant": entry["variant"], "slew": pin_slew, "load": load, "liberty": written,
                     "fresh": value / time_scale, "error": error, "share": share, "left_out": left_out})
    return rows


def left_out_misses(entry, rows):
    """Miss lines of one left-out group run again: it passes now, or its worst error lies more than a tenth of the
    listed figure from it."""
    top = worst(rows)
    where = f"{entry['cell']} at {entry['corner']}: {entry['arc']} (left out) at {point_text(top)}"
    figure = entry["error_value"]
    misses = []
    if top["share"] <= 1.0:
        misses.append(f"{where} now passes, worst {top['error']:.2f} ps ({top['share']:.2f} of its bound): write "
                      "it into the library")
    if abs(top["error"] - figure) > FIGURE_SHARE * figure:
        misses.append(f"{where} has its worst error {top['error']:.2f} ps where the left-out list gives "
                      f"{entry['error']}, more than a tenth apart")
    return misses


def point_text(row):
    return f"{row['table']} side state {row['variant']} at ({row['slew'] * 1e3:.1f} ps, {row['load'] * 1e3:.2f} fF)"


def report(rows, path):
    """The worst point of each table."""
    worst_rows = {}
    for row in rows:
        key = (row["cell"], row["corner"], row["group"], row["table"])
        if key not in worst_rows or row["share"] > worst_rows[key]["share"]:
            worst_rows[key] = row
    lines = ["| cell | corner | group | table | slowest side state | pin slew (ps) | load (fF) | Liberty (ps) | ngspice (ps) | "
             "error (ps) | share of bound |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for key in sorted(worst_rows):
        row = worst_rows[key]
        group = f"{row['group']} (left out)" if row["left_out"] else row["group"]
        lines.append(f"| {row['cell']} | {row['corner']} | {group} | {row['table']} | {row['variant']} | "
                     f"{row['slew'] * 1e3:.1f} | {row['load'] * 1e3:.2f} | {row['liberty'] * 1e3:.2f} | "
                     f"{row['fresh'] * 1e3:.2f} | {row['error']:.2f} | {row['share']:.2f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(f"{len(rows)} points, each against its slowest side state; the worst of each table:\n\n" + "\n".join(lines)
                          + "\n")


# RUNS

def arc_of(cell, output, related):
    for arc in cell.arcs:
        if arc.related_pin == related and output in arc.outputs:
            return arc
    raise CheckError(f"{cell.name}: no arc of the description times {output} from {related}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.timing_between")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--left-out", default=str(LEFT_OUT), help="list of the parts left out of the libraries")
    parser.add_argument("--points", choices=["every", "ci"], default="every",
                        help="every: the centre of every grid cell (the release); ci: the first and the last")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--seed", type=int, help="random points instead of the fixed list: a score, not a gate")
    arguments = parser.parse_args(argv)
    try:
        corners = load_corners(arguments.corners)
        header = read_header(open_kit().liberty())
        entries = left_out_entries(arguments.left_out)
        label = f"between-{arguments.points}" if arguments.seed is None else f"between-seed{arguments.seed}"
        groups = []
        for corner_name, names, kept in plans.read(arguments.plan):
            corner = corners[corner_name]
            lib_path = Path(arguments.root) / "build" / "lib" / corner.name / f"{corner.library}.lib"
            for name in names:
                cell = load_cell(name)
                written = read_timing(lib_path, name)
                left = left_out_groups(entries, name, corner.name)
                results = None
                for arc in cell.arcs:
                    for output in arc.outputs:
                        key = (output, arc.related_pin)
                        entry = left.get(key)
                        if entry is not None and key in written:
                            raise CheckError(f"{lib_path}: {name} has the timing group {output}/{arc.related_pin}, "
                                             "which the left-out list names")
                        if entry is None and key not in written:
                            raise CheckError(f"{lib_path}: {name} has no timing group of {output} related "
                                             f"{arc.related_pin}")
                        if entry is not None and arguments.seed is not None:
                            print(f"timing_between: {name} at {corner.name}: {entry['arc']} is left out; its figure "
                                  "stands at the fixed points, so it is not run with a seed")
                            continue
                        if entry is None:
                            tables = written[key]
                        else:
                            results = results or build.load_results(arguments.root, name, corner.name)
                            tables = built_tables(results, cell, arc, output, header)
                        missing = [table for table in TABLES if table not in tables]
                        if len(missing) > 2:
                            raise CheckError(f"{name} at {corner.name}: {output}/{arc.related_pin} has no delay or "
                                             "slew table")
                        first = next(iter(tables.values()))
                        groups.append({"cell": cell, "corner": corner, "arc": arc, "output": output,
                                       "tables": tables, "entry": entry,
                                       "points": between_points(first["index_1"], first["index_2"], arguments.points,
                                                                arguments.seed)})
        if not groups:
            raise CheckError("no timing group in the written libraries")

        # one job a side state, sense and loaded output; its points are the group's, in seconds and farads
        specs = []
        wanted = {}
        stored = {}
        for group in groups:
            cell, corner, arc = group["cell"], group["corner"], group["arc"]
            pair = (cell.name, corner.name)
            if pair not in stored:
                stored[pair] = build.load_results(arguments.root, *pair)
            points = [[round(slew * header.time_scale, 18), load * header.cap_scale] for slew, load in group["points"]]
            minimum = group["tables"][next(iter(group["tables"]))]["index_2"][0] * header.cap_scale
            for sense in senses(arc):
                wanted.setdefault(pair + (arc.related_pin, sense), set()).update(point[0] for point in points)
                for variant in range(len(arc.variants)):
                    spec = {"kind": "between", "cell": cell.name, "corner": corner.name,
                            "corner_values": build.jobs.corner_values(corner), "arc": arc.name, "sense": sense,
                            "target": group["output"], "variant": variant, "label": label, "points": points,
                            "minimum": minimum}
                    specs.append((group, spec))
        calibrations = [{"kind": "calibration", "cell": key[0], "corner": key[1], "pin": key[2], "sense": key[3],
                         "targets": sorted(slews), "label": label,
                         "corner_values": build.jobs.corner_values(corners[key[1]])}
                        for key, slews in sorted(wanted.items())]
        cache = Cache(arguments.root)
        workers = arguments.jobs or len(os.sched_getaffinity(0))
        progress = build.Progress(len(calibrations) + len(specs))
        drivers = build.run_jobs(arguments.root, calibrations, workers, progress, cache)
        for group, spec in specs:
            pair = (spec["cell"], spec["corner"])
            spec["calibration"] = [build.jobs.calibration_inputs(drivers[pair + (build.jobs.name(entry),)])
                                   for entry in calibrations if (entry["cell"], entry["corner"], entry["pin"],
                                                                 entry["sense"])
                                   == pair + (group["arc"].related_pin, spec["sense"])]
            spec["leakage"] = stored[pair]["leakage"]["states"]
        # a failed run fails the check, after the other jobs have run
        failures = {}
        results = build.run_jobs(arguments.root, [spec for _, spec in specs], workers, progress, cache, failures)
        if failures:
            raise CheckError("; ".join(f"{cell} at {corner}: {reason}" for (cell, corner), reason
                                       in sorted(failures.items())))

        rows, left_misses = [], []
        for group in groups:
            fresh = [dict(entry, variant=spec["variant"]) for owner, spec in specs if owner is group
                     for entry in results[(spec["cell"], spec["corner"], build.jobs.name(spec))]["points"]]
            found = compare(group["cell"].name, group["corner"].name, group["output"], group["arc"].related_pin,
                            group["tables"], fresh, header.time_scale, header.cap_scale,
                            left_out=group["entry"] is not None)
            if not found:
                raise CheckError(f"{group['cell'].name} at {group['corner'].name}: no side state of "
                                 f"{group['arc'].name} moved {group['output']}")
            rows += found
            if group["entry"] is not None:
                top = worst(found)
                print(f"timing_between: {group['cell'].name} at {group['corner'].name}: {group['entry']['arc']} is "
                      f"left out of the library and run again: worst {top['error']:.2f} ps ({top['share']:.2f} of its "
                      f"bound) at {point_text(top)}, listed {group['entry']['error']}")
                left_misses += left_out_misses(group["entry"], found)
        suffix = f"-{arguments.points}" if arguments.seed is None else f"-seed{arguments.seed}"
        report(rows, Path(arguments.root) / "build" / "checks" / f"timing_between{suffix}.md")
        written_rows = [row for row in rows if not row["left_out"]]
        top = worst(written_rows)
    except Exception as error:
        print(f"timing_between: ERROR: {error}")
        return 2
    misses = [row for row in written_rows if row["share"] > 1.0]
    tables_missed = sorted({(row["cell"], row["corner"], row["group"], row["table"]) for row in misses})
    for cell, corner, group, table in tables_missed:
        row = worst([row for row in misses if (row["cell"], row["corner"], row["group"], row["table"])
                     == (cell, corner, group, table)])
        print(f"timing_between: FAIL: {cell} at {corner}: {group} {point_text(row)}: {row['liberty'] * 1e3:.2f} ps "
              f"written, {row['fresh'] * 1e3:.2f} ps in ngspice, {row['error']:.2f} ps beyond 5 % or 2 ps "
              f"({row['share']:.2f} of its bound)")
    for line in left_misses:
        print(f"timing_between: FAIL: {line}")
    failed = misses or left_misses
    print(f"timing_between: {len(written_rows)} points, worst {top['error']:.2f} ps ({top['share']:.2f} of its bound) "
          f"at {top['cell']} {top['corner']} {top['group']} {point_text(top)}; {len(misses)} beyond 5 % or 2 ps in "
          f"{len(tables_missed)} tables; misses of the left-out list: {len(left_misses)}: "
          f"{'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
