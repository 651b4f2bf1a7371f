import argparse
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import booking, build
from cellcornerpower.cache import Cache
from cellcornerpower.cells import CellError, cell_states, evaluate, load_cell, parse_expression
from cellcornerpower.corners import load_corners
from cellcornerpower.header import read_header, text_value
from cellcornerpower.kit import open_kit
from cellcornerpower.liberty import LEFT_OUT, left_out, left_out_entries
from cellcornerpower.plan import without as plan_without
from checks.power_unseen import read_power

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ"
LIMIT = 0.35
PARTS = ("hidden_power", "output_power")
KINDS = {"output_power": "output", "hidden_power": "hidden"}
GATE = "checks/kit_power"
EDGES = ("rise", "fall")

# shipped groups that hold energy of another state or of two edges; they stay in each cell's median
CONTRADICTED = (("sg13g2_dfrbp_1", "CLK", "D & RESET_B & Q", ("fall",)),
                ("sg13g2_dlhq_1", "GATE", "!D & !Q", ("fall",)),
                ("sg13g2_lgcp_1", "GATE", "!CLK", EDGES),
                ("sg13g2_dllrq_1", "D", "!RESET_B", EDGES))

RULE = ("Each point's error is |ours - shipped| / |shipped|, and each cell is judged by its own median, at most 35 "
        "% for its output power and for its hidden power each; the pooled medians are for reading only. Hidden "
        "power: OpenSTA uses only the mean of a group's rise and fall, so the mean of each shipped group (a scalar "
        "table counts at its value on every slew) is set against the mean of each of ours on the same pin whose "
        "when selects a common state of the cell; a shipped group without when counts on every state where its pin "
        "has no group with a when, and is not compared beside such groups. Output power of a cell with one output: "
        "our table as the library books it beside its input groups, the event less the related pin's reference "
        "energy, as the shipped table holds it. Output power of a cell with more outputs: each table row run again "
        "with every output at the index load, the whole event on each pin and half the other output's C V^2 added "
        "on each edge, as the shipped tables hold it.")


class CheckError(RuntimeError):
    pass


# SHIPPED LIBRARY

def shipped_cell(lib_path, cell_name):
    """The cell group of one cell of the shipped library, parsed on its own."""
    try:
        text = Path(lib_path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {lib_path}: {error}") from error
    found = re.search(rf"\n\s*cell\s*\(\s*\"?{re.escape(cell_name)}\"?\s*\)", text)
    if not found:
        raise CheckError(f"{lib_path}: no cell {cell_name}")
    opening = text.find("{", found.end())
    depth, end = 0, None
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            end = position + 1
            break
    if opening < 0 or end is None:
        raise CheckError(f"{lib_path}: the group of {cell_name} does not close")
    body = text[found.start():end]
    try:
        return parse_liberty("library (shipped) {" + body + "\n}").get_groups("cell")[0]
    except Exception as error:
        raise CheckError(f"{lib_path}: {cell_name} does not parse: {error}") from error


def table_values(table, lib_path, cell_name, edge):
    try:
        return np.array(table.get_array("values"), dtype=float)
    except Exception as error:
        raise CheckError(f"{lib_path}: {cell_name} {edge}_power is garbled: {error}") from error


def kit_tables(lib_path, cell_name, energy_scale):
    """Output internal_power tables of one cell of the shipped library, in joules: {(pin, related, edge): 7x7}."""
    cell = shipped_cell(lib_path, cell_name)
    tables = {}
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("internal_power"):
            if group["related_pin"] is None or group["when"] is not None:
                continue
            for edge in EDGES:
                for table in group.get_groups(f"{edge}_power"):
                    values = table_values(table, lib_path, cell_name, edge) * energy_scale
                    tables[(text_value(pin.args[0]), text_value(group["related_pin"]), edge)] = values.tolist()
    return tables


def kit_hidden(lib_path, cell_name, energy_scale):
    """Input internal_power groups of one shipped cell, in joules: [{pin, when, tables: {edge: values}}], a scalar
    table as one value and when None for a group without when."""
    cell = shipped_cell(lib_path, cell_name)
    found = []
    for pin in cell.get_groups("pin"):
        if text_value(pin["direction"]) != "input":
            continue
        for group in pin.get_groups("internal_power"):
            tables = {}
            for edge in EDGES:
                for table in group.get_groups(f"{edge}_power"):
                    values = table_values(table, lib_path, cell_name, edge).reshape(-1) * energy_scale
                    index = table.get_array("index_1") if table["index_1"] is not None else None
                    if index is not None and len(values) != np.size(index):
                        raise CheckError(f"{lib_path}: {cell_name} {text_value(pin.args[0])} {edge}_power when "
                                         f"'{text_value(group['when'])}' has {len(values)} values on "
                                         f"{np.size(index)} slews")
                    tables[edge] = values.tolist()
            if not tables:
                raise CheckError(f"{lib_path}: {cell_name} {text_value(pin.args[0])} when "
                                 f"'{text_value(group['when'])}' holds no power table")
            when = text_value(group["when"]) if group["when"] is not None else None
            found.append({"pin": text_value(pin.args[0]), "when": when, "tables": tables})
    return found


# HIDDEN POWER

def edge_mean(tables, points):
    """OpenSTA's energy of an input group at each index slew: the mean of its rise and fall. A scalar table counts
    at its value on every slew, and a missing edge as zero, as OpenSTA reads them."""
    total = np.zeros(points)
    for edge in EDGES:
        values = np.asarray(tables.get(edge, [0.0]), dtype=float)
        if len(values) not in (1, points):
            raise CheckError(f"a {edge} table of {len(values)} points beside one of {points}")
        total += values
    return (total / 2).tolist()


def table_points(tables):
    return max(len(values) for values in tables.values())


def selector(cell):
    states = cell_states(cell)

    def selected(when):
        try:
            tree = parse_expression(when)
            return {index for index, levels in enumerate(states) if evaluate(tree, levels)}
        except CellError as error:
            raise CheckError(f"{cell.name} when '{when}': {error}") from error

    return states, selected


def shipped_states(cell, shipped):
    """The states of the cell that each shipped group selects, by position. A group without when is every state
    where its pin has no group with a when, since OpenSTA then reads it on every edge of the pin; beside groups
    with a when it selects none and is not compared."""
    states, selected = selector(cell)
    found = []
    for group in shipped:
        if group["when"] is not None:
            found.append(selected(group["when"]))
        elif any(each["pin"] == group["pin"] and each["when"] is not None for each in shipped):
            found.append(set())
        else:
            found.append(set(range(len(states))))
    return found


def repeats(group, shipped):
    """Whether each edge table of a group without when is the same edge's table of a group with a when on its pin."""
    return all(any(each["pin"] == group["pin"] and each["when"] is not None and each["tables"].get(edge) == values
                   for each in shipped) for edge, values in group["tables"].items())


def hidden_pairs(cell, shipped, ours):
    """(shipped group, our when, shipped means, our means) for each shipped group and each of our groups on the
    same pin whose when strings select a common state of the cell. ours: {(pin, when): {edge: values}}."""
    _, selected = selector(cell)
    pairs = []
    for group, theirs in zip(shipped, shipped_states(cell, shipped)):
        for (pin, when), tables in ours.items():
            if pin != group["pin"] or not theirs & selected(when):
                continue
            points = table_points(tables)
            if table_points(group["tables"]) not in (1, points):
                raise CheckError(f"{cell.name} {pin}: our table has {points} points, the shipped one "
                                 f"{table_points(group['tables'])}")
            pairs.append((group, when, edge_mean(group["tables"], points), edge_mean(tables, points)))
    return pairs


def written_hidden(written):
    """Our hidden-power groups from the written library: {(pin, when): {edge: values}}."""
    found = {}
    for (pin, related, when, edge), table in written.items():
        if related == "":
            found.setdefault((pin, when), {})[edge] = list(table["values"])
    return found


def booked_hidden(booked):
    """Our hidden-power groups as booking.book_cell books them: {(pin, when): {edge: values}}."""
    return {(pin, when): {edge: list(values) for edge, values in senses.items()}
            for pin, found in booked.items() for when, senses in found["groups"].items()}


def contradicted(cell, shipped, ours):
    """The shipped groups named as contradicting themselves in this cell, each edge with our groups of a common
    state: [(pin, edge, shipped when, shipped values, [(our when, our values)])]. ours None: not measured."""
    _, selected = selector(cell)
    found = []
    for name, pin, when, edges in CONTRADICTED:
        if name != cell.name:
            continue
        groups = [group for group in shipped if group["pin"] == pin and group["when"] is not None
                  and selected(group["when"]) == selected(when)]
        if len(groups) != 1:
            raise CheckError(f"the shipped {name} has {len(groups)} groups on {pin} when '{when}', not one")
        group = groups[0]
        for edge in edges:
            if edge not in group["tables"]:
                raise CheckError(f"the shipped {name} {pin} when '{group['when']}' has no {edge}_power")
            mine = None
            if ours is not None:
                mine = [(our_when, tables[edge]) for (our_pin, our_when), tables in ours.items()
                        if our_pin == pin and edge in tables and selected(our_when) & selected(when)]
            found.append((pin, edge, group["when"], group["tables"][edge], mine))
    return found


# OUTPUT POWER

def like_for_like(event_energy, other_load, vdd):
    """The shipped convention of a cell with more outputs: the whole event on each output pin, and half the other
    output's C V^2 on each edge."""
    return event_energy + 0.5 * other_load * vdd * vdd


def written_outputs(written):
    """Our output-power tables: {(out, related, when, edge): rows x loads}."""
    return {key: table["values"] for key, table in written.items() if key[1] != ""}


def booked_outputs(booked):
    return {(out, group["related_pin"], group["when"], edge): np.asarray(values).tolist()
            for out, groups in booked.items() for group in groups for edge, values in group["tables"].items()}


def output_errors(ours, shipped, name):
    """Errors of each of our output tables of a cell with one output against the shipped group of its pin, related
    pin and edge, every when of ours against the shipped group without when: ([errors], [(out, related, when,
    edge, row, median)])."""
    errors, rows = [], []
    for (out, related, when, edge), table in sorted(ours.items()):
        theirs = shipped.get((out, related, edge))
        if theirs is None:
            raise CheckError(f"the shipped {name} has no {edge}_power on {out} related to {related}")
        if np.shape(table) != np.shape(theirs):
            raise CheckError(f"{name} {out} {edge}_power related to {related}: ours is {np.shape(table)}, the "
                             f"shipped one {np.shape(theirs)}")
        for row, (mine, shipped_row) in enumerate(zip(table, theirs)):
            found = [relative_error(value, other) for value, other in zip(mine, shipped_row)]
            errors += found
            rows.append((name, out, related, when, edge, row, statistics.median(found)))
    return errors, rows


def hidden_errors(ours, shipped):
    """Errors of our means against the shipped ones at each slew, and the slews where the shipped rise and fall
    cancel to a mean of zero, which no relative error can measure and which are listed instead."""
    errors, cancelled = [], []
    for index, (value, other) in enumerate(zip(ours, shipped)):
        if other == 0.0:
            cancelled.append(index)
        else:
            errors.append(relative_error(value, other))
    return errors, cancelled


def relative_error(ours, shipped):
    if shipped == 0.0:
        raise CheckError("a shipped energy of zero cannot be compared")
    return abs(ours - shipped) / abs(shipped)


# GATE

def cell_median(errors):
    """Median of one cell's errors of one part, or None where no point was compared."""
    return statistics.median(errors) if errors else None


def judge_cells(by_cell, leave, unmeasured, limit=LIMIT):
    """Each written part of each cell whose own median misses the limit, or that compared no point: ([misses],
    {cell: verdict}). Left-out parts are judged by measure_again."""
    misses, verdicts = [], {}
    for name, found in by_cell.items():
        verdicts[name] = "PASS"
        for part, kind in KINDS.items():
            if (name, part) in leave or (part == "hidden_power" and name in unmeasured):
                continue
            median = cell_median(found[kind])
            words = part.replace("_", " ")
            if median is None:
                misses.append(f"{name} {words}: written, but no point was compared")
            elif median > limit:
                misses.append(f"{name} {words}: median {median * 100:.1f} %, beyond {limit * 100:g} %")
            else:
                continue
            verdicts[name] = "FAIL"
    return misses, verdicts


def gate_entries(path=LEFT_OUT):
    """{(cell, part): entry} of the left-out list whose gate is this check: the hidden and output power at typ,
    each with its error in %. An entry of another gate at those parts, or of this gate elsewhere, fails."""
    try:
        entries = left_out_entries(path)
    except ValueError as error:
        raise CheckError(str(error)) from error
    found = {}
    for entry in entries:
        ours = str(entry.get("gate", "")).startswith(GATE)
        where = f"left-out {entry['cell']} {entry['arc']} at {entry.get('corner')}"
        if ours != (entry.get("corner") == CORNER and entry["arc"] in PARTS):
            raise CheckError(f"{where}: {GATE} is the gate of hidden and output power at {CORNER}, and only of them")
        if not ours:
            continue
        if entry["error_unit"] != "%":
            raise CheckError(f"{where}: the error {entry['error']} is not a median in %")
        found[(entry["cell"], entry["arc"])] = entry
    return found


def judge(entry, median, limit=LIMIT):
    """Why a left-out part measured again misses, or None: no point compared, it now passes its gate and should be
    written, or its error moved from the entry's by more than a tenth of the entry's figure."""
    stated = entry["error_value"] / 100
    where = f"{entry['cell']} {entry['arc'].replace('_', ' ')}, left out at {entry['error']}"
    if median is None:
        return f"{where}: made by this build, but no point was compared"
    if median <= limit:
        return (f"{where}, now {median * 100:.1f} %, within {limit * 100:g} %: write it (drop its entry and its "
                "pending row)")
    if abs(median - stated) > stated / 10:
        return (f"{where}, now {median * 100:.1f} %, more than a tenth of {entry['error']} away: restate the "
                "entry and its row")
    return None


def measure_again(gated, by_cell, unmeasured):
    """Each left-out part of this gate that the build makes, judged by its cell's own median: [(entry, median,
    miss or None)]; and those it does not make: [(entry, why)]. by_cell holds each built cell's errors by kind
    ("output", "hidden"); unmeasured names the cells built without hidden power."""
    again, unmade = [], []
    for (name, part), entry in sorted(gated.items()):
        if name not in by_cell:
            unmade.append((entry, f"the plan builds no {name} at {CORNER}"))
        elif part == "hidden_power" and name in unmeasured:
            unmade.append((entry, f"the plan builds {name} without hidden power"))
        else:
            median = cell_median(by_cell[name][KINDS[part]])
            again.append((entry, median, judge(entry, median)))
    return again, unmade


# REPORT

def percent(value):
    return "-" if value is None else f"{value * 100:.1f} %"


def femtojoules(values):
    return ", ".join(f"{value * 1e15:.2f}" for value in values)


def cell_rows(by_cell, sources, verdicts):
    lines = ["| cell | output power points | median | ours from | hidden power points | median | ours from | "
             "verdict |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, found in by_cell.items():
        lines.append(f"| {name} | {len(found['output'])} | {percent(cell_median(found['output']))} | "
                     f"{sources[name]['output']} | {len(found['hidden'])} | {percent(cell_median(found['hidden']))} | "
                     f"{sources[name]['hidden']} | {verdicts[name]} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.kit_power")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--left-out", default=str(LEFT_OUT))
    parser.add_argument("--shipped", default=None, help="the shipped typ library (default: the kit's)")
    arguments = parser.parse_args(argv)
    try:
        shipped_path = Path(arguments.shipped) if arguments.shipped else Path(open_kit().liberty())
        try:
            header = read_header(shipped_path)
        except Exception as error:
            raise CheckError(f"the shipped library {shipped_path} has no readable header: {error}") from error
        corner = load_corners(arguments.corners)[CORNER]
        plan = tomllib.loads(Path(arguments.plan).read_text())["library"]
        names = [name for entry in plan if entry["corner"] == CORNER for name in entry["cells"]]
        if not names:
            raise CheckError(f"the plan builds no cell at {CORNER}, where the kit ships its tables")
        leave = left_out(CORNER, arguments.left_out)
        gated = gate_entries(arguments.left_out)
        kept_out = plan_without(arguments.plan)
        shipped = {name: (kit_tables(shipped_path, name, header.energy_scale),
                          kit_hidden(shipped_path, name, header.energy_scale)) for name in names}

        lib_path = Path(arguments.root) / "build" / "lib" / CORNER / f"{corner.library}.lib"
        loads = [value * header.cap_scale for value in header.grid("delay", 2)]
        slews = [value * header.time_scale for value in header.grid("delay", 1)]
        cells, specs = {}, []
        for name in names:
            cell = load_cell(name)
            results = build.load_results(arguments.root, name, CORNER)
            written = read_power(lib_path, name)[0]
            measured = "hidden_power" not in kept_out.get((name, CORNER), ())
            cells[name] = (cell, results, written, measured)
            if len(cell.outputs) > 1:
                for arc in cell.arcs:
                    scan = results.get(f"scan-{arc.name}")
                    for row in range(len(slews)):
                        result = results[f"row-{arc.name}-{row}"]
                        specs.append({"kind": "kit_row", "cell": name, "corner": CORNER, "arc": arc.name, "row": row,
                                      "label": "kit", "corner_values": build.jobs.corner_values(corner),
                                      "variants": scan["variants"] if scan else {}, "drivers": result["drivers"],
                                      "slew": slews[row], "leakage": results["leakage"]["states"]})
        workers = arguments.jobs or len(os.sched_getaffinity(0))
        reruns = build.run_jobs(arguments.root, specs, workers, build.Progress(len(specs)), Cache(arguments.root))

        by_cell = {name: {"output": [], "hidden": []} for name in names}
        sources = {name: {"output": "-", "hidden": "-"} for name in names}
        output_rows, hidden_rows, listed, unmeasured, zeros = [], [], [], [], []
        skipped = []
        for name in names:
            cell, results, written, measured = cells[name]
            output_tables, hidden_groups = shipped[name]
            for group, found in zip(hidden_groups, shipped_states(cell, hidden_groups)):
                if not found:
                    skipped.append(repeats(group, hidden_groups))
            ours_written = written_hidden(written)
            hidden_out = (name, "hidden_power") in leave
            output_out = (name, "output_power") in leave
            if hidden_out and ours_written:
                raise CheckError(f"{name} hidden power is on the left-out list but written")
            if not hidden_out and measured and not ours_written:
                raise CheckError(f"{name} hidden power is not left out, but the library holds none")
            if output_out and any(key[1] != "" for key in written):
                raise CheckError(f"{name} output power is on the left-out list but written")
            booked = None
            if measured and (hidden_out or (len(cell.outputs) == 1 and output_out)):
                try:
                    booked = booking.book_cell(cell, results, header, hidden_written=True)
                except booking.BookingError as error:
                    raise CheckError(f"{name}: {error}") from error

            # hidden power
            ours = None
            if not measured:
                unmeasured.append(name)
                sources[name]["hidden"] = "not measured by this plan"
            else:
                ours = booked_hidden(booked[0]) if hidden_out else ours_written
                sources[name]["hidden"] = "its results (left out)" if hidden_out else "the library"
                for group, when, theirs, mine in hidden_pairs(cell, hidden_groups, ours):
                    errors, cancelled = hidden_errors(mine, theirs)
                    by_cell[name]["hidden"] += errors
                    hidden_rows.append((name, group["pin"], group["when"] or "none", when, theirs, mine,
                                        cell_median(errors)))
                    zeros += [(name, group["pin"], group["when"] or "none", when, index) for index in cancelled]
            listed += [(name,) + item for item in contradicted(cell, hidden_groups, ours)]

            # output power
            if len(cell.outputs) > 1:
                sources[name]["output"] = "rerun, both outputs loaded"
                for spec in [spec for spec in specs if spec["cell"] == name]:
                    arc = next(a for a in cell.arcs if a.name == spec["arc"])
                    energies = reruns[(name, CORNER, build.jobs.name(spec))]["energies"]
                    for key, values in sorted(energies.items()):
                        out, edge = key.split("/")
                        theirs = output_tables.get((out, arc.related_pin, edge))
                        if theirs is None:
                            raise CheckError(f"the shipped {name} has no {edge}_power on {out} related to "
                                             f"{arc.related_pin}")
                        others = [other for other in arc.outputs if other != out]
                        errors = [relative_error(like_for_like(value, loads[column] if others else 0.0, corner.vdd),
                                                 theirs[spec["row"]][column])
                                  for column, value in enumerate(values)]
                        by_cell[name]["output"] += errors
                        output_rows.append((name, out, arc.related_pin, "", edge, spec["row"],
                                            statistics.median(errors)))
            else:
                if not measured:
                    raise CheckError(f"{name} is built without hidden power, so no table of it books the event less "
                                     "the related pin's reference energy to compare with the shipped one")
                if hidden_out or output_out:
                    ours_output = booked_outputs(booked[1])
                    sources[name]["output"] = "its results, booked with hidden power" + (
                        " (left out)" if output_out else "")
                else:
                    ours_output = written_outputs(written)
                    sources[name]["output"] = "the library"
                errors, rows = output_errors(ours_output, output_tables, name)
                by_cell[name]["output"] += errors
                output_rows += rows

        misses, verdicts = judge_cells(by_cell, leave, unmeasured)
        again, unmade = measure_again(gated, by_cell, unmeasured)
        misses += [miss for _, _, miss in again if miss]
        for entry, _, miss in again:
            if miss and entry["cell"] in verdicts:
                verdicts[entry["cell"]] = f"FAIL, its left-out {entry['arc'].replace('_', ' ')} measured again"
        pooled = {kind: cell_median([error for name in names if (name, part) not in leave
                                     for error in by_cell[name][kind]])
                  for part, kind in KINDS.items()}

        lines = ["# Power against the shipped typ tables", "", RULE, ""]
        lines += cell_rows(by_cell, sources, verdicts)
        lines += ["", f"Pooled over the written cells, for reading: output power {percent(pooled['output'])}, hidden "
                  f"power {percent(pooled['hidden'])}. Shipped input groups without when beside groups with a when "
                  f"on the same pin, not compared: {len(skipped)}, of which {sum(skipped)} repeat, edge by edge, a "
                  "table of a group with a when. Shipped means of zero, where rise and fall cancel, not compared: "
                  f"{len(zeros)}" + "".join(f"; {name} {pin} when {when} against our {ours} at slew {index + 1}"
                                            for name, pin, when, ours, index in zeros) + "."]
        lines += ["", "## Shipped groups that contradict themselves", "",
                  "These stay in their cell's median. Energies in fJ at each index slew.", "",
                  "| cell | pin | edge | shipped when | shipped | our when | ours |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for name, pin, edge, when, theirs, mine in listed:
            if mine is None:
                lines.append(f"| {name} | {pin} | {edge} | {when} | {femtojoules(theirs)} | - | not measured by "
                             "this plan |")
            for our_when, values in mine or []:
                lines.append(f"| {name} | {pin} | {edge} | {when} | {femtojoules(theirs)} | {our_when} | "
                             f"{femtojoules(values)} |")
        lines += [f"| {name} | {pin} | {', '.join(edges)} | {when} | - | - | not built by this plan |"
                  for name, pin, when, edges in CONTRADICTED if name not in names]
        lines += ["", "## Left-out parts measured again", "",
                  "Each hidden- or output-power part that config/left_out.toml leaves out at typ is measured again "
                  "from the results of any build that makes it, by its cell's own median. It fails when it now lies "
                  "within 35 %, so that it is written, or more than a tenth of the entry's figure from the entry's "
                  "error.", "",
                  "| cell | part left out | entry's error | measured | verdict |", "| --- | --- | --- | --- | --- |"]
        lines += [f"| {entry['cell']} | {entry['arc']} | {entry['error']} | {percent(value)} | "
                  f"{'FAIL' if miss else 'as the entry states'} |" for entry, value, miss in again]
        lines += [f"| {entry['cell']} | {entry['arc']} | {entry['error']} | not made by this build ({why}) | - |"
                  for entry, why in unmade]
        lines += ["", "## Output power by row", "", "| cell | pin | related | when | edge | row | median error |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {c} | {o} | {r} | {w or '-'} | {e} | {row} | {percent(m)} |"
                  for c, o, r, w, e, row, m in output_rows]
        lines += ["", "## Hidden power by group", "",
                  "Means of rise and fall in fJ at each index slew.", "",
                  "| cell | pin | shipped when | our when | shipped | ours | median error |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {c} | {p} | {k} | {w} | {femtojoules(t)} | {femtojoules(o)} | {percent(m)} |"
                  for c, p, k, w, t, o, m in hidden_rows]
        path = Path(arguments.root) / "build" / "checks" / "kit_power.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"kit_power: ERROR: {error}")
        return 2
    for miss in misses:
        print(f"kit_power: FAIL: {miss}")
    medians = "; ".join(f"{name} output {percent(cell_median(by_cell[name]['output']))}, hidden "
                        f"{percent(cell_median(by_cell[name]['hidden']))}" for name in names)
    print(f"kit_power: medians per cell: {medians}; limit 35 % each; pooled for reading, output "
          f"{percent(pooled['output'])}, hidden {percent(pooled['hidden'])}; left-out parts measured again "
          f"{len(again)}, not made by this build {len(unmade)}: {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
