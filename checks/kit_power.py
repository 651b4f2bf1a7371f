import argparse
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import build
from cellcornerpower.cache import Cache
from cellcornerpower.cells import CellError, cell_states, evaluate, load_cell, parse_expression
from cellcornerpower.corners import load_corners
from cellcornerpower.header import read_header, text_value
from cellcornerpower.kit import open_kit
from cellcornerpower.liberty import LEFT_OUT, hidden_powers, left_out, left_out_entries
from cellcornerpower.plan import without as plan_without
from checks.power_unseen import read_power

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ"
LIMIT = 0.35
PARTS = ("hidden_power", "output_power")
GATE = "checks/kit_power"


class CheckError(RuntimeError):
    pass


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


def kit_tables(lib_path, cell_name, energy_scale):
    """Output internal_power tables of one cell of the shipped library, in joules: {(pin, related, edge): 7x7}."""
    cell = shipped_cell(lib_path, cell_name)
    tables = {}
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("internal_power"):
            if group["related_pin"] is None or group["when"] is not None:
                continue
            for edge in ("rise", "fall"):
                for table in group.get_groups(f"{edge}_power"):
                    try:
                        values = np.array(table.get_array("values"), dtype=float) * energy_scale
                    except Exception as error:
                        raise CheckError(f"{lib_path}: {cell_name} {edge}_power is garbled: {error}") from error
                    tables[(text_value(pin.args[0]), text_value(group["related_pin"]), edge)] = values.tolist()
    return tables


def kit_hidden(lib_path, cell_name, energy_scale):
    """Input internal_power tables with a when string of one shipped cell, in joules: [{pin, when, edge, values}];
    scalar tables (an edge booked on an output) and groups without when are left out and counted."""
    cell = shipped_cell(lib_path, cell_name)
    found, left_out = [], 0
    for pin in cell.get_groups("pin"):
        if text_value(pin["direction"]) != "input":
            continue
        for group in pin.get_groups("internal_power"):
            for edge in ("rise", "fall"):
                for table in group.get_groups(f"{edge}_power"):
                    try:
                        values = np.array(table.get_array("values"), dtype=float).reshape(-1) * energy_scale
                    except Exception as error:
                        raise CheckError(f"{lib_path}: {cell_name} {edge}_power is garbled: {error}") from error
                    if group["when"] is None or len(values) == 1:
                        left_out += 1
                        continue
                    found.append({"pin": text_value(pin.args[0]), "when": text_value(group["when"]), "edge": edge,
                                  "values": values.tolist()})
    return found, left_out


def hidden_pairs(cell, shipped, written):
    """(shipped table, our table) pairs of the same pin and edge whose when strings select a common state of the
    cell; written maps (pin, "", when, edge) to our tables. Our zero tables (an edge booked on an output) are left
    out."""
    states = cell_states(cell)
    pairs = []
    for table in shipped:
        try:
            theirs = {index for index, levels in enumerate(states)
                      if evaluate(parse_expression(table["when"]), levels)}
        except CellError as error:
            raise CheckError(f"shipped {cell.name} {table['pin']} '{table['when']}': {error}") from error
        for key, ours in written.items():
            if key[0] != table["pin"] or key[1] != "" or key[3] != table["edge"]:
                continue
            if not any(value != 0.0 for value in ours["values"]):
                continue
            mine = {index for index, levels in enumerate(states) if evaluate(parse_expression(key[2]), levels)}
            if theirs & mine:
                if len(ours["values"]) != len(table["values"]):
                    raise CheckError(f"{cell.name} {table['pin']}: our table has {len(ours['values'])} points, "
                                     f"the shipped one {len(table['values'])}")
                pairs.append((table, key[2], ours["values"]))
    return pairs


def measured_hidden(cell, results, header):
    """Hidden-power tables of one cell from its measured results, as the writer would write them, in joules, keyed
    like the written ones: (pin, "", when, edge)."""
    found = {}
    for pin in cell.inputs:
        for power in hidden_powers(cell, results, pin, header):
            for table in power["tables"]:
                found[(pin, "", power["when"], table["name"].split("_")[0])] = {
                    "index_1": [value * header.time_scale for value in table["index_1"]],
                    "values": [value * header.energy_scale for value in table["values"]]}
    return found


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
    """Why a left-out part measured again misses, or None: it now passes its gate and should be written, or its
    error moved from the entry's by more than a tenth of the entry's figure."""
    stated = entry["error_value"] / 100
    where = f"{entry['cell']} {entry['arc'].replace('_', ' ')}, left out at {entry['error']}"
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
            median = median_within(by_cell[name]["hidden" if part == "hidden_power" else "output"])[0]
            again.append((entry, median, judge(entry, median)))
    return again, unmade


def measured_row(result, arc):
    """Energies of one row of a one-output arc from its job result, for a cell whose output power the library
    leaves out: {"OUT/edge": [J per load]}."""
    found = {}
    for out in arc.outputs:
        for edge in ("rise", "fall"):
            values = result["outputs"].get(out, {}).get(f"{edge}_energy")
            if values is not None:
                found[f"{out}/{edge}"] = list(values)
    if not found:
        raise CheckError(f"row {result.get('row')} of {arc.name} holds no energy")
    return found


def written_row(written, arc, row):
    """Energies of one row of a one-output arc's written tables, {"OUT/edge": [J per load]}."""
    found = {}
    for (out, related, when, edge), table in written.items():
        if related == arc.related_pin and when == "" and out in arc.outputs:
            found[f"{out}/{edge}"] = list(table["values"][row])
    if not found:
        raise CheckError(f"no written output power related to {arc.related_pin}")
    return found


def like_for_like(event_energy, other_load, vdd):
    """The shipped convention: the whole event on each output pin, and half the other output's C V^2 on each
    edge."""
    return event_energy + 0.5 * other_load * vdd * vdd


def relative_error(ours, shipped):
    if shipped == 0.0:
        raise CheckError("a shipped energy of zero cannot be compared")
    return abs(ours - shipped) / abs(shipped)


def median_within(errors, limit=LIMIT):
    """Median relative error and whether it lies within the limit; no points is an error."""
    if not errors:
        raise CheckError("no point was compared")
    median = statistics.median(errors)
    return median, median <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.kit_power")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--left-out", default=str(LEFT_OUT))
    arguments = parser.parse_args(argv)
    try:
        kit = open_kit()
        header = read_header(kit.liberty())
        corners = load_corners(arguments.corners)
        corner = corners[CORNER]
        plan = tomllib.loads(Path(arguments.plan).read_text())["library"]
        names = [name for entry in plan if entry["corner"] == CORNER for name in entry["cells"]]
        if not names:
            raise CheckError(f"the plan builds no cell at {CORNER}, where the kit ships its tables")
        lib_path = Path(arguments.root) / "build" / "lib" / CORNER / f"{corner.library}.lib"
        loads = [value * header.cap_scale for value in header.grid("delay", 2)]
        slews = [value * header.time_scale for value in header.grid("delay", 1)]
        specs, cells, done_of = [], {}, {}
        leave = left_out(CORNER, arguments.left_out)
        gated = gate_entries(arguments.left_out)
        for name in names:
            cell = load_cell(name)
            done = done_of[name] = build.load_results(arguments.root, name, CORNER)
            if (name, "output_power") in leave:
                if len(cell.outputs) > 1:
                    raise CheckError(f"{name}: output power left out of a cell with more outputs is not compared")
            cells[name] = (cell, kit_tables(kit.liberty(), name, header.energy_scale), read_power(lib_path, name)[0])
            for arc in cell.arcs:
                scan = done.get(f"scan-{arc.name}")
                for row in range(len(slews)):
                    result = done[f"row-{arc.name}-{row}"]
                    specs.append({"kind": "kit_row", "cell": name, "corner": CORNER, "arc": arc.name, "row": row,
                                  "label": "kit", "corner_values": build.jobs.corner_values(corner),
                                  "variants": scan["variants"] if scan else {}, "drivers": result["drivers"],
                                  "slew": slews[row], "leakage": done["leakage"]["states"]})
        # a cell with one output books each event whole on it at the index load already: its written tables are
        # like for like, and only cells with more outputs are run again
        rerun = [spec for spec in specs if len(cells[spec["cell"]][0].outputs) > 1]
        workers = arguments.jobs or len(os.sched_getaffinity(0))
        results = build.run_jobs(arguments.root, rerun, workers, build.Progress(len(rerun)), Cache(arguments.root))

        like, raw, rows = [], [], []
        by_cell = {name: {"output": [], "hidden": []} for name in names}
        for spec in specs:
            cell, shipped, written = cells[spec["cell"]]
            arc = next(a for a in cell.arcs if a.name == spec["arc"])
            outside = (spec["cell"], "output_power") in leave
            if outside:
                if any(key[1] == arc.related_pin and key[2] == "" for key in written):
                    raise CheckError(f"{spec['cell']} output power is on the left-out list but written")
                energies = measured_row(done_of[spec["cell"]][f"row-{arc.name}-{spec['row']}"], arc)
            elif len(cell.outputs) > 1:
                energies = results[(spec["cell"], CORNER, build.jobs.name(spec))]["energies"]
            else:
                energies = written_row(written, arc, spec["row"])
            for key, values in energies.items():
                out, edge = key.split("/")
                table = shipped.get((out, arc.related_pin, edge))
                if table is None:
                    raise CheckError(f"the shipped {spec['cell']} has no {edge}_power on {out} related to "
                                     f"{arc.related_pin}")
                others = [o for o in arc.outputs if o != out]
                errors = []
                for column, value in enumerate(values):
                    other = loads[column] if others else 0.0
                    errors.append(relative_error(like_for_like(value, other, corner.vdd), table[spec["row"]][column]))
                by_cell[spec["cell"]]["output"] += errors
                if not outside:
                    ours = written[(out, arc.related_pin, "", edge)]["values"]
                    like += errors
                    raw += [relative_error(ours[spec["row"]][column], table[spec["row"]][column])
                            for column in range(len(values))]
                rows.append((spec["cell"], out, arc.related_pin, edge, spec["row"], statistics.median(errors)))
        # hidden power: the written tables against the gate; an arc that the library leaves out is measured from
        # its results, reported, and must stand in the pending list
        hidden, hidden_rows, skipped_tables, held_out = [], [], 0, {}
        kept_out = plan_without(arguments.plan)
        unmeasured = []
        for name in names:
            cell, _, written = cells[name]
            shipped, skipped = kit_hidden(kit.liberty(), name, header.energy_scale)
            skipped_tables += skipped
            outside = (name, "hidden_power") in leave
            if outside:
                if any(key[1] == "" for key in written):
                    raise CheckError(f"{name} hidden power is on the left-out list but written")
                if "hidden_power" in kept_out.get((name, CORNER), ()):
                    unmeasured.append(name)
                    continue
                tables = measured_hidden(cell, build.load_results(arguments.root, name, CORNER), header)
            else:
                tables = written
            errors_of_cell = []
            for table, when, ours in hidden_pairs(cell, shipped, tables):
                errors = [relative_error(value, theirs) for value, theirs in zip(ours, table["values"])]
                errors_of_cell += errors
                hidden_rows.append((name, table["pin"], table["edge"], table["when"], when,
                                    statistics.median(errors), "left out" if outside else "written"))
            by_cell[name]["hidden"] = errors_of_cell
            if outside:
                held_out[name] = median_within(errors_of_cell)[0]
            else:
                hidden += errors_of_cell
        median, inside = median_within(like)
        if hidden:
            hidden_median, hidden_inside = median_within(hidden)
            hidden_line = f"| hidden power, written | {len(hidden)} | {hidden_median * 100:.1f} % | 35 % |"
            hidden_text = f"hidden power, median {hidden_median * 100:.1f} % over {len(hidden)} points"
        else:
            if not held_out and not unmeasured:
                raise CheckError("no hidden power was compared")
            hidden_inside = True
            hidden_line = "| hidden power, written | 0 | none written at typ | 35 % |"
            hidden_text = "no hidden power written at typ"
        hidden_line += "".join(f"\n| hidden power of {name}, left out | - | {value * 100:.1f} % | 35 % |"
                               for name, value in sorted(held_out.items()))
        hidden_text += "".join(f"; {name} hidden power left out (median {value * 100:.1f} %, in signoff/pending)"
                               for name, value in sorted(held_out.items()))
        hidden_line += "".join(f"\n| hidden power of {name}, left out | - | not measured by this plan | 35 % |"
                               for name in unmeasured)
        hidden_text += "".join(f"; {name} hidden power left out and not measured by this plan (signoff/pending "
                               "gives the error of the release build)" for name in unmeasured)
        again, unmade = measure_again(gated, by_cell, unmeasured)
        misses = [miss for _, _, miss in again if miss]
        if not inside:
            misses.append(f"output power like for like, median {median * 100:.1f} % over {len(like)} points, "
                          "beyond 35 %")
        if not hidden_inside:
            misses.append(f"hidden power written, median {hidden_median * 100:.1f} % over {len(hidden)} points, "
                          "beyond 35 %")

        raw_median = statistics.median(raw)
        lines = ["# Power against the shipped typ tables", "",
                 f"Cells at {CORNER}: {', '.join(names)}. The shipped tables book a two-output cell's whole clock or "
                 "reset event on each output pin, with both outputs at the index load, and grow by half the other "
                 "output's C V^2 on each edge. Ours book the event once, on the first output, with the other at "
                 "1 fF. Like for like, this check runs each table row of a cell with more outputs again with every "
                 "output at the index load, books the whole event on each pin and adds half the other output's "
                 "C V^2 to each edge; a cell with one output is compared as written.", "",
                 "| comparison | points | median error | limit |", "| --- | --- | --- | --- |",
                 f"| output power, like for like | {len(like)} | {median * 100:.1f} % | 35 % |",
                 f"| output power, the written tables as they stand | {len(raw)} | {raw_median * 100:.1f} % | none |",
                 hidden_line, "",
                 "Hidden power pairs each shipped group that has a when string with every one of ours on the same "
                 "pin and edge whose when string selects a common state of the cell. Shipped groups without when "
                 f"and scalar tables are not compared ({skipped_tables} tables); nor are our zero tables, whose edge "
                 "moves an output and is booked on that output's table. A cell whose hidden power misses the limit "
                 "is left out of the library (config/left_out.toml) and listed in signoff/pending; where the plan "
                 "measures it, its error is measured from its results."]
        lines += ["", "Each cell alone, for reading; the gate is the median over all written tables above, and a part that the library leaves out is measured from its results.", "",
                  "| cell | output power points | median | hidden power points | median |",
                  "| --- | --- | --- | --- | --- |"]
        for name, found in by_cell.items():
            medians = [f"{statistics.median(found[kind]) * 100:.1f} %" if found[kind] else "-"
                       for kind in ("output", "hidden")]
            marks = [" (left out)" if (name, part) in leave else "" for part in ("output_power", "hidden_power")]
            lines.append(f"| {name} | {len(found['output'])} | {medians[0]}{marks[0]} | {len(found['hidden'])} | "
                         f"{medians[1]}{marks[1]} |")
        lines += ["", "Each hidden- or output-power part that config/left_out.toml leaves out at typ is measured again "
                  "from the results of any build that makes it, by the cell's own median. It fails when it now "
                  "lies within 35 %, so that it is written, or when it lies more than a tenth of the entry's figure "
                  "from the entry's error.", "",
                  "| cell | part left out | entry's error | measured | verdict |", "| --- | --- | --- | --- | --- |"]
        lines += [f"| {entry['cell']} | {entry['arc']} | {entry['error']} | {value * 100:.1f} % | "
                  f"{'FAIL' if miss else 'as the entry states'} |" for entry, value, miss in again]
        lines += [f"| {entry['cell']} | {entry['arc']} | {entry['error']} | not made by this build ({why}) | - |"
                  for entry, why in unmade]
        lines += ["", "| cell | pin | related | edge | row | median error |", "| --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {c} | {o} | {r} | {e} | {row} | {m * 100:.1f} % |" for c, o, r, e, row, m in rows]
        lines += ["", "| cell | pin | edge | shipped when | our when | median error | ours |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {c} | {p} | {e} | {k} | {o} | {m * 100:.1f} % | {w} |" for c, p, e, k, o, m, w in hidden_rows]
        path = Path(arguments.root) / "build" / "checks" / "kit_power.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"kit_power: ERROR: {error}")
        return 2
    for miss in misses:
        print(f"kit_power: FAIL: {miss}")
    print(f"kit_power: output power like for like, median {median * 100:.1f} % over {len(like)} points (raw "
          f"{raw_median * 100:.1f} %); {hidden_text}; limit 35 % each; left-out parts measured again "
          f"{len(again)}, not made by this build {len(unmade)}: {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
