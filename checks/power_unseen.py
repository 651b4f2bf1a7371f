import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import build, plan as plans
from cellcornerpower.cache import Cache
from cellcornerpower.cells import CellError, cell_states, evaluate, load_cell, parse_expression
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.transition import senses
from cellcornerpower.header import text_value
from cellcornerpower.liberty import left_out, lookup

ROOT = Path(__file__).resolve().parent.parent
BOUND_SHARE = 0.05
BOUND_ENERGY = 0.5e-15
RANDOM_POINTS = 8
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
BINS = (0.25, 0.5, 0.75, 1.0)
BAR = 40                    # characters of the fullest bin


class CheckError(RuntimeError):
    pass


# WRITTEN LIBRARY

def unit(text, suffix):
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnum]?){suffix}\s*", str(text).strip().strip('"'), re.I)
    if not match:
        raise CheckError(f"cannot read the unit '{text}'")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def read_power(lib_path, cell_name):
    """Output internal_power tables, input internal_power (hidden power) tables and leakage groups of one cell, in
    joules, seconds, farads and watts. Hidden tables are keyed (pin, "", when, edge) and have no index_2."""
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {lib_path}: {error}") from error
    except Exception as error:
        raise CheckError(f"{lib_path} does not parse: {error}") from error
    try:
        time_scale = unit(library["time_unit"], "s")
        volt = unit(library["voltage_unit"], "V")
        load_scale = capacitive_unit(library)
        leakage_scale = unit(library["leakage_power_unit"], "W")
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise CheckError(f"{lib_path}: a unit is missing or garbled ({error})") from error
    energy_scale = load_scale * volt * volt
    cells = [group for group in library.get_groups("cell") if text_value(group.args[0]) == cell_name]
    if not cells:
        raise CheckError(f"{lib_path}: no cell {cell_name}")
    tables = {}
    for pin in cells[0].get_groups("pin"):
        if text_value(pin["direction"]) != "output":
            tables.update(read_hidden(lib_path, cell_name, pin, time_scale, energy_scale))
            continue
        for group in pin.get_groups("internal_power"):
            key = (text_value(pin.args[0]), text_value(group["related_pin"]), text_value(group["when"] or ""))
            if any(found[:3] == key for found in tables):
                raise CheckError(f"{lib_path}: {cell_name} {key[0]} has two internal_power groups related to "
                                 f"{key[1]}{f' when {key[2]!r}' if key[2] else ''}")
            for edge in ("rise", "fall"):
                for table in group.get_groups(f"{edge}_power"):
                    try:
                        index_1 = [float(v) * time_scale for v in table.get_array("index_1")[0]]
                        index_2 = [float(v) * load_scale for v in table.get_array("index_2")[0]]
                        values = np.array(table.get_array("values"), dtype=float) * energy_scale
                    except Exception as error:
                        raise CheckError(f"{lib_path}: {cell_name} {key[0]} {edge}_power is garbled: {error}") \
                            from error
                    if values.shape != (len(index_1), len(index_2)):
                        raise CheckError(f"{lib_path}: {cell_name} {key[0]} {edge}_power does not match its indexes")
                    tables[key + (edge,)] = {"index_1": index_1, "index_2": index_2, "values": values.tolist()}
    leakage = []
    for group in cells[0].get_groups("leakage_power"):
        try:
            leakage.append({"when": text_value(group["when"]), "value": float(group["value"]) * leakage_scale})
        except (TypeError, ValueError) as error:
            raise CheckError(f"{lib_path}: {cell_name} leakage_power is garbled: {error}") from error
    return tables, leakage


def read_hidden(lib_path, cell_name, pin, time_scale, energy_scale):
    """Hidden-power tables of one input pin: every group needs a when string and a 1-D rise_power and fall_power."""
    name = text_value(pin.args[0])
    found = {}
    for group in pin.get_groups("internal_power"):
        when = group["when"]
        if when is None:
            raise CheckError(f"{lib_path}: {cell_name} {name} has an internal_power group without when")
        if any(key[2] == text_value(when) for key in found):
            raise CheckError(f"{lib_path}: {cell_name} {name} has two internal_power groups with when "
                             f"'{text_value(when)}'")
        for edge in ("rise", "fall"):
            tables = group.get_groups(f"{edge}_power")
            if len(tables) != 1:
                raise CheckError(f"{lib_path}: {cell_name} {name} '{text_value(when)}' has {len(tables)} "
                                 f"{edge}_power tables")
            try:
                index_1 = [float(v) * time_scale for v in tables[0].get_array("index_1")[0]]
                values = np.array(tables[0].get_array("values"), dtype=float).reshape(-1) * energy_scale
            except Exception as error:
                raise CheckError(f"{lib_path}: {cell_name} {name} '{text_value(when)}' {edge}_power is garbled: "
                                 f"{error}") from error
            if len(values) != len(index_1):
                raise CheckError(f"{lib_path}: {cell_name} {name} {edge}_power does not match its index")
            found[(name, "", text_value(when), edge)] = {"index_1": index_1, "values": values.tolist()}
    return found


def capacitive_unit(library):
    found = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*([fpnum]?)f\s*\)", str(library), re.I)
    if not found:
        raise CheckError("no capacitive_load_unit")
    return float(found.group(1)) * UNITS[found.group(2).lower()]


# POINTS

def midpoints(axis):
    return [math.sqrt(axis[k] * axis[k + 1]) for k in range(len(axis) - 1)]


def unseen_points(index_1, index_2, seed=None):
    """The geometric midpoint of every interval on both axes, the last included; with a seed, random points."""
    if seed is None:
        return [(slew, load) for slew in midpoints(index_1) for load in midpoints(index_2)]
    generator = np.random.default_rng(seed)
    return [(math.exp(generator.uniform(math.log(index_1[0]), math.log(index_1[-1]))),
             math.exp(generator.uniform(math.log(index_2[0]), math.log(index_2[-1])))) for _ in range(RANDOM_POINTS)]


# GROUPS THE DESCRIPTION MAKES

def parts_out(name, left, kept):
    """Power parts of a cell that a corner's library holds none of: left out by the left-out list (cell, arc pairs
    of the corner) or built without by the plan (parts of the cell)."""
    listed = {arc for cell, arc in left if cell == name and arc in ("output_power", "hidden_power")}
    return listed | (set(kept) & {"hidden_power"})


def described_groups(cell, out):
    """(pin, related pin, when) of each power group that the cell description makes, less the parts out: the
    output power of every arc and output, and the hidden power of every pin and when state."""
    groups = []
    if "output_power" not in out:
        groups += [(output, arc.related_pin, "") for arc in cell.arcs for output in arc.outputs]
    if "hidden_power" not in out:
        groups += [(entry.pin, "", entry.when) for entry in cell.hidden]
    return groups


def group_name(key):
    pin, related, when = key
    if related:
        return f"output power {pin} related {related}"
    return f"hidden power {pin} when '{when}'"


def group_misses(cell, corner_name, tables, out):
    """A group that the description makes and the library lacks, and a group written that it does not make."""
    described = described_groups(cell, out)
    written = list(dict.fromkeys(key[:3] for key in tables))
    misses = [f"{cell.name} {corner_name} {group_name(key)} is missing from the library"
              for key in described if key not in written]
    for key in written:
        if key in described:
            continue
        part = "output_power" if key[1] else "hidden_power"
        why = (f"its cell's {part.replace('_', ' ')} is left out or built without" if part in out
               else "the cell description makes no such group")
        misses.append(f"{cell.name} {corner_name} {group_name(key)} is written, but {why}")
    return misses


# COMPARISON

def error_of(measured, written):
    """Error in joules and its share of the bound: 5 % of the measured energy or 0.5 fJ, whichever is larger."""
    error = abs(written - measured)
    return error, error / max(BOUND_SHARE * abs(measured), BOUND_ENERGY)


def worst(rows):
    if not rows:
        raise CheckError("no point was compared")
    return max(rows, key=lambda row: row["share"])


def miss_line(row):
    scale, unit_name = (1e12, "pW") if row["class"] == "leakage" else (1e15, "fJ")
    return (f"power_unseen: FAIL: {row['point']}: written {row['written'] * scale:.4f} {unit_name}, measured "
            f"{row['measured'] * scale:.4f} {unit_name}, {row['share']:.2f} of the bound")


def state_group(groups, levels):
    """The one leakage group whose written when string the levels satisfy; none or several is an error."""
    hits = []
    for group in groups:
        try:
            if evaluate(parse_expression(group["when"]), levels):
                hits.append(group)
        except CellError as error:
            raise CheckError(f"when '{group['when']}' cannot be evaluated: {error}") from error
    if len(hits) != 1:
        raise CheckError(f"levels {levels} satisfy {len(hits)} leakage groups, not one: the when states do not "
                         f"partition the cell's states")
    return hits[0]


def leakage_rows(cell, corner_name, groups, states):
    rows = []
    for state in states:
        written = state_group(groups, state["levels"])
        error = abs(written["value"] - state["power"])
        rows.append({"cell": cell.name, "corner": corner_name, "class": "leakage", "pin": state["when"],
                     "related": "-", "slew": 0.0, "load": 0.0, "written": written["value"],
                     "measured": state["power"], "error": error, "share": error / (BOUND_SHARE * abs(state["power"])),
                     "point": f"{cell.name} {corner_name} leakage in state '{state['when']}'"})
    return rows


def output_rows(cell, corner_name, tables, energies):
    """Each measured output edge against its written table: (rows, misses), a measured edge whose table is
    missing being a miss."""
    rows, misses = [], []
    for found in energies:
        key = (found["output"], found["related_pin"], "", found["edge"])
        if key not in tables:
            misses.append(f"{cell.name} {corner_name} output power {found['output']} related {found['related_pin']} "
                          f"has no {found['edge']}_power, where the cell makes that edge")
            continue
        table = tables[key]
        written = lookup(table["index_1"], table["index_2"], table["values"], found["slew"], found["load"])
        error, share = error_of(found["energy"], written)
        rows.append({"cell": cell.name, "corner": corner_name, "class": f"output {found['edge']} power",
                     "pin": found["output"], "related": found["related_pin"], "slew": found["slew"],
                     "load": found["load"], "written": written, "measured": found["energy"], "error": error,
                     "share": share,
                     "point": f"{cell.name} {corner_name} output {found['edge']} power {found['output']} related "
                              f"{found['related_pin']} at {found['slew'] * 1e12:.1f} ps, "
                              f"{found['load'] * 1e15:.2f} fF"})
    return rows, list(dict.fromkeys(misses))


def hidden_groups(tables, cell, pin):
    """Written when strings of one pin's hidden power, checked to partition the cell's states."""
    whens = sorted({key[2] for key in tables if key[0] == pin and key[1] == ""})
    if not whens:
        raise CheckError(f"{cell.name}: no hidden power written for {pin}")
    for levels in cell_states(cell):
        try:
            hits = [when for when in whens if evaluate(parse_expression(when), levels)]
        except CellError as error:
            raise CheckError(f"{cell.name} {pin}: a when string cannot be evaluated: {error}") from error
        if len(hits) != 1:
            raise CheckError(f"{cell.name} {pin}: the state {levels} satisfies {len(hits)} of the written "
                             f"hidden-power states {whens}, not one")
    return whens


def hidden_value(table, slew):
    index = table["index_1"]
    if not index[0] <= slew <= index[-1]:
        raise CheckError(f"slew {slew * 1e12:.2f} ps lies outside the table")
    return float(np.interp(slew, index, table["values"]))


def hidden_rows(cell, corner_name, tables, found, pins):
    """Each written hidden group of the pins and sense against every measured edge whose state its when string
    selects: (rows, misses). A group that selects no measured edge must be zero (an edge booked on an output arc
    or impossible). The written states of a pin must partition the cell's states, unless a described group is
    missing, which group_misses reports."""
    rows, misses = [], []
    for pin in pins:
        described = [entry.when for entry in cell.hidden if entry.pin == pin]
        written = sorted({key[2] for key in tables if key[0] == pin and key[1] == ""})
        if all(when in written for when in described):
            written = hidden_groups(tables, cell, pin)
        for when in written:
            tree = parse_expression(when)
            for sense in ("rise", "fall"):
                table = tables[(pin, "", when, sense)]
                chosen = [entry for entry in found if entry["pin"] == pin and entry["sense"] == sense
                          and evaluate(tree, entry["levels"])]
                if not chosen:
                    if any(value != 0.0 for value in table["values"]):
                        misses.append(f"{cell.name} {corner_name} hidden {sense} power {pin} when '{when}' holds up "
                                      f"to {max(map(abs, table['values'])) * 1e15:.4f} fJ, but no measured edge "
                                      "starts in a state that it selects, so it must be zero")
                    continue
                for entry in chosen:
                    written_energy = hidden_value(table, entry["slew"])
                    error, share = error_of(entry["energy"], written_energy)
                    rows.append({"cell": cell.name, "corner": corner_name, "class": f"hidden {pin} {sense}",
                                 "pin": f"{pin} '{when}'", "related": entry["when"], "slew": entry["slew"],
                                 "load": 0.0, "written": written_energy, "measured": entry["energy"], "error": error,
                                 "share": share,
                                 "point": f"{cell.name} {corner_name} hidden {sense} power {pin} when '{when}', edge "
                                          f"of state '{entry['when']}', at {entry['slew'] * 1e12:.1f} ps"})
    return rows, misses


def histogram(rows):
    lines = []
    for name in sorted({row["class"] for row in rows}):
        shares = [row["share"] for row in rows if row["class"] == name]
        lines += ["", f"{name}: {len(shares)} points, worst {max(shares):.2f} of the bound", ""]
        edges = [0.0, *BINS, math.inf]
        counts = [sum(low <= share < high for share in shares) for low, high in zip(edges, edges[1:])]
        labels = [f"{low:4.2f} to {high:4.2f}" for low, high in zip(edges, edges[1:-1])] + ["past the bound"]
        for label, count in zip(labels, counts):
            bar = "#" * round(BAR * count / max(counts))
            lines.append(f"    {label:>14} | {bar} {count}")
    return lines


def report(rows, misses, path, seed):
    lines = ["# Power at unseen points", "",
             "Each point is a separate deck whose supply charge `.measure integ` integrates, less the leakage of the "
             "state a window ends in (from the check's own holds) and the charge of every rising load. The bound "
             "is 5 % of the measured energy or 0.5 fJ, whichever is larger; leakage is held to 5 %."]
    if seed is not None:
        lines += ["", f"Random points, seed {seed}: a score, not a gate."]
    if misses:
        lines += ["", "## Power groups missing or out of place", ""] + [f"- {text}" for text in misses]
    lines += histogram(rows)
    lines += ["", "| cell | corner | class | pin | related | slew (ps) | load (fF) | Liberty (fJ) | measured (fJ) "
                  "| share |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in sorted(rows, key=lambda row: -row["share"])[:20]:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['class']} | {row['pin']} | {row['related']} | "
                     f"{row['slew'] * 1e12:.1f} | {row['load'] * 1e15:.2f} | {row['written'] * 1e15:.4f} | "
                     f"{row['measured'] * 1e15:.4f} | {row['share']:.2f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.power_unseen")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--seed", type=int, help="random points instead of the fixed list: a score, not a gate")
    arguments = parser.parse_args(argv)
    try:
        corners = load_corners(arguments.corners)
        label = "power" if arguments.seed is None else f"power-seed{arguments.seed}"
        work = []
        hidden_work = []
        hidden_tables = {}
        misses = []
        for corner_name, names, kept in plans.read(arguments.plan):
            corner = corners[corner_name]
            lib_path = Path(arguments.root) / "build" / "lib" / corner.name / f"{corner.library}.lib"
            left = left_out(corner.name)
            for name in names:
                cell = load_cell(name)
                tables, leakage = read_power(lib_path, name)
                done = build.load_results(arguments.root, name, corner.name)
                values = build.jobs.corner_values(corner)
                base = {"cell": name, "corner": corner.name, "corner_values": values, "label": label}
                out = parts_out(name, left, kept.get(name, ()))
                for part in sorted(out):
                    why = ("left out (config/left_out.toml)" if (name, part) in left
                           else "built without (the plan's without table)")
                    print(f"power_unseen: {name} at {corner.name}: {part.replace('_', ' ')} {why}; not checked here")
                misses += group_misses(cell, corner.name, tables, out)
                for arc in [] if "output_power" in out else cell.arcs:
                    found = [key for key in tables if key[1] == arc.related_pin and key[2] == ""]
                    if not found:
                        continue
                    any_table = tables[found[0]]
                    points = unseen_points(any_table["index_1"], any_table["index_2"], arguments.seed)
                    scan = done.get(f"scan-{arc.name}")
                    # one job a slew, so that the workers share an arc's points
                    for slew in sorted({point[0] for point in points}):
                        chosen = [point for point in points if point[0] == slew]
                        work.append((cell, corner, arc, tables, chosen,
                                     dict(base, kind="power_points", arc=arc.name, row=f"{slew * 1e12:.2f}ps",
                                          points=[list(point) for point in chosen],
                                          variants=scan["variants"] if scan else {},
                                          minimum=any_table["index_2"][0])))
                work.append((cell, corner, None, leakage, None, dict(base, kind="power_leakage")))
                # the description's pins, less those whose groups are all missing
                pins = [] if "hidden_power" in out else [
                    pin for pin in dict.fromkeys(entry.pin for entry in cell.hidden)
                    if any(key[0] == pin and key[1] == "" for key in tables)]
                for pin in pins:
                    index = next(tables[key]["index_1"] for key in tables if key[0] == pin and key[1] == "")
                    slews = [point[0] for point in unseen_points(index, [1.0, 2.0], arguments.seed)]
                    for sense in ("rise", "fall"):
                        for slew in sorted(set(slews)):
                            hidden_work.append((cell, corner, dict(base, kind="power_hidden", pin=pin, sense=sense,
                                                                   row=f"{slew * 1e12:.2f}ps", slew=slew)))
                hidden_tables[(name, corner.name)] = (cell, tables, pins)
        cache = Cache(arguments.root)
        workers = arguments.jobs or len(os.sched_getaffinity(0))

        # drivers at the unseen slews, then the holds, then the points
        wanted = {}
        for cell, corner, arc, _, points, spec in work:
            if arc is None:
                continue
            for sense in senses(arc):
                wanted.setdefault((cell.name, corner.name, arc.related_pin, sense), set()).update(p[0] for p in points)
        for cell, corner, spec in hidden_work:
            wanted.setdefault((cell.name, corner.name, spec["pin"], spec["sense"]), set()).add(spec["slew"])
        calibrations = [{"kind": "calibration", "cell": key[0], "corner": key[1], "pin": key[2], "sense": key[3],
                         "targets": sorted(slews), "label": label,
                         "corner_values": build.jobs.corner_values(corners[key[1]])}
                        for key, slews in sorted(wanted.items())]
        holds = [spec for _, _, arc, _, _, spec in work if arc is None]
        progress = build.Progress(len(calibrations) + len(work) + len(hidden_work))
        drivers = build.run_jobs(arguments.root, calibrations + holds, workers, progress, cache)
        point_specs = []
        for cell, corner, arc, tables, points, spec in work:
            if arc is None:
                continue
            pair = (cell.name, corner.name)
            spec["calibration"] = [build.jobs.calibration_inputs(drivers[pair + (build.jobs.name(entry),)])
                                   for entry in calibrations if (entry["cell"], entry["corner"]) == pair]
            spec["leakage"] = drivers[pair + (f"power_leakage-{label}",)]["states"]
            point_specs.append(spec)
        for cell, corner, spec in hidden_work:
            pair = (cell.name, corner.name)
            spec["calibration"] = [build.jobs.calibration_inputs(drivers[pair + (build.jobs.name(entry),)])
                                   for entry in calibrations if (entry["cell"], entry["corner"]) == pair
                                   and entry["pin"] == spec["pin"] and entry["sense"] == spec["sense"]]
            spec["leakage"] = drivers[pair + (f"power_leakage-{label}",)]["states"]
            point_specs.append(spec)
        results = build.run_jobs(arguments.root, point_specs, workers, progress, cache)

        rows = []
        for cell, corner, arc, tables, points, spec in work:
            pair = (cell.name, corner.name)
            if arc is None:
                rows += leakage_rows(cell, corner.name, tables, drivers[pair + (f"power_leakage-{label}",)]["states"])
                continue
            energies = results[pair + (build.jobs.name(spec),)]["energies"]
            found, missing = output_rows(cell, corner.name, tables, energies)
            rows += found
            misses += missing
        for pair, (cell, tables, pins) in sorted(hidden_tables.items()):
            found = [entry for _, corner, spec in hidden_work if (spec["cell"], corner.name) == pair
                     for entry in results[pair + (build.jobs.name(spec),)]["energies"]]
            found, missing = hidden_rows(cell, pair[1], tables, found, pins)
            rows += found
            misses += missing
        misses = list(dict.fromkeys(misses))
        suffix = "" if arguments.seed is None else f"-seed{arguments.seed}"
        report(rows, misses, Path(arguments.root) / "build" / "checks" / f"power_unseen{suffix}.md", arguments.seed)
        if not misses:
            worst(rows)
    except Exception as error:
        print(f"power_unseen: ERROR: {error}")
        return 2

    beyond = sorted((row for row in rows if row["share"] > 1.0), key=lambda row: -row["share"])
    for text in misses:
        print(f"power_unseen: FAIL: {text}")
    for row in beyond:
        print(miss_line(row))
    summary = f"power_unseen: {len(rows)} points"
    if rows:
        top = worst(rows)
        summary += f", worst {top['share']:.2f} of its bound at {top['point']}"
    summary += f"; {len(beyond)} beyond 5 % or 0.5 fJ"
    if misses:
        summary += f", {len(misses)} power groups missing or out of place"
    print(f"{summary}: {'FAIL' if beyond or misses else 'PASS'}")
    return 1 if beyond or misses else 0


if __name__ == "__main__":
    sys.exit(main())
