import re
import statistics
import tomllib
from pathlib import Path

import numpy as np

from . import booking
from .corners import extrapolation_note
from .decks import environment
from .experiments.calibration import WAVEFORM_VOLTAGES
from .experiments.constraint import case_name, cases

WAVEFORM_TEMPLATE = "driver_waveform_template"
LEFT_OUT = Path(__file__).resolve().parent.parent / "config" / "left_out.toml"
MISSION_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1",
                 "sg13g2_sdfbbp_1")


def absent_mission_cells(held):
    held = set(held)
    return [name for name in MISSION_CELLS if name not in held]


def left_out_notes(leave_out, kept_out, held):
    """Notes of the (cell, part) pairs that the left-out list keeps out of a library that holds the cell."""
    notes = []
    for name, arc in sorted(set(leave_out) - set(kept_out)):
        if name not in held:
            continue
        kind, _, table = arc.partition(":")
        part = f"the {table} {kind} group" if table else arc.replace("_", " ")
        notes.append(f"Left out: {name} {part}, measured but missing an accuracy gate (signoff/pending gives its "
                     "error).")
    return notes


def number(value):
    return f"{value:.6g}"


def _lut(table, indent):
    pad = " " * indent
    lines = [f"{pad}{table['name']} ({table['template']}) {{"]
    lines.append(f'{pad}  index_1 ("{", ".join(number(v) for v in table["index_1"])}");')
    if table.get("index_2") is not None:
        lines.append(f'{pad}  index_2 ("{", ".join(number(v) for v in table["index_2"])}");')
    rows = table["values"] if table.get("index_2") is not None else [table["values"]]
    lines.append(f"{pad}  values ( \\")
    for index, row in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(number(v) for v in row)}"{end}')
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return "\n".join(lines) + "\n"


environment.filters["number"] = number
environment.filters["lut"] = _lut


def lef_area(lef_path, cell_name):
    text = Path(lef_path).read_text()
    match = re.search(rf"MACRO {re.escape(cell_name)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise ValueError(f"{cell_name} not in {lef_path}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _stack(rows, output, key, scale):
    return [[value / scale for value in row["outputs"][output][key]] for row in rows]


def _group_text(cell):
    raw = cell.raw
    if cell.group in ("ff", "latch"):
        group = raw[cell.group]
        keys = {"ff": ("clear", "preset", "clocked_on", "next_state", "clear_preset_var1", "clear_preset_var2"),
                "latch": ("clear", "preset", "enable", "data_in", "clear_preset_var1", "clear_preset_var2")}
        lines = [f"    {cell.group} ({', '.join(group['state'])}) {{"]
        lines += [f'      {key} : "{group[key]}";' for key in keys[cell.group] if key in group]
        lines.append("    }")
        return "\n".join(lines) + "\n"
    if cell.group == "statetable":
        group = raw["statetable"]
        table = ", \\\n               ".join(group["table"])
        return (f'    statetable ("{group["inputs"]}", "{group["internal"]}") {{\n'
                f'      table : "{table}";\n    }}\n'
                f'    pin ({group["internal"]}) {{\n      direction : internal;\n'
                f'      internal_node : "{group["internal"]}";\n    }}\n')
    raise ValueError(f"group {cell.group} not written yet")


def table_template(header, kind, index_1, index_2=None):
    """The kit's template of a kind, or, for a table that refinement gave more points, a template of the same
    variables named by its size."""
    entry = header.templates[kind]
    sizes = [len(index_1)] + ([] if index_2 is None else [len(index_2)])
    if sizes == [len(entry[f"index_{axis}"]) for axis in (1, 2) if f"index_{axis}" in entry]:
        return entry["name"]
    return f"{entry['name']}_{'x'.join(str(size) for size in sizes)}"


def refined_templates(cells, header):
    """lu_table_template groups for the tables whose template is not the kit's, from the first table of each."""
    kit_names = {entry["name"] for entry in header.templates.values()}
    found = {}
    for cell in cells:
        for pin in cell["pins"]:
            for timing in pin["timings"]:
                for table in timing["tables"]:
                    if table["template"] in kit_names or table["template"] in found:
                        continue
                    entry = header.templates[table["kind"]]
                    axes = [axis for axis in (1, 2) if f"index_{axis}" in entry]
                    found[table["template"]] = {
                        "group": "lu_table_template", "name": table["template"],
                        "axes": [{"variable": entry[f"variable_{axis}"],
                                  "points": [number(v) for v in table[f"index_{axis}"]]} for axis in axes]}
    return list(found.values())


def constraint_timings(results, pin, header, tables_out=frozenset()):
    """Setup, hold, recovery, removal and pulse-width groups of one constrained pin, less the cases of
    tables_out."""
    groups = {}
    for key, result in sorted(results.items()):
        if not key.startswith("constraint-") or result["pin"] != pin or result["case"] in tables_out:
            continue
        group = groups.setdefault((result["timing_type"], result["related_pin"]),
                                  {"related_pin": result["related_pin"], "timing_type": result["timing_type"],
                                   "timing_sense": "", "tables": []})
        pulse = result["index_2"] is None
        kind = "pulse" if pulse else "constraint"
        values = [[value / header.time_scale for value in row] for row in result["values"]]
        index_1 = [value / header.time_scale for value in result["index_1"]]
        index_2 = None if pulse else [value / header.time_scale for value in result["index_2"]]
        group["tables"].append({
            "name": f"{result['sense']}_constraint", "template": table_template(header, kind, index_1, index_2),
            "kind": kind, "index_1": index_1, "index_2": index_2,
            "values": [row[0] for row in values] if pulse else values})
    for group in groups.values():
        group["tables"].sort(key=lambda table: table["name"] != "rise_constraint")
    return list(groups.values())


def left_out_entries(path=LEFT_OUT):
    """Entries of the left-out list, each with its measured error split into value and unit ("ps" or "%")."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("left_out", [])
        found = []
        for entry in entries:
            value, unit = entry["error"].split()
            if unit not in ("ps", "%"):
                raise ValueError(f"unit '{unit}' of {entry['cell']} {entry['arc']} is not ps or %")
            found.append(dict(entry, error_value=float(value), error_unit=unit))
        return found
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ValueError(f"cannot read the left-out list {path}: {error}") from error


def left_out(corner_name, path=LEFT_OUT):
    """(cell, arc) pairs that the written library of a corner leaves out, from the left-out list."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("left_out", [])
        return {(entry["cell"], entry["arc"]) for entry in entries if entry["corner"] == corner_name}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the left-out list {path}: {error}") from error


def parts(cell):
    """Names of the parts that a cell description makes, by which a library may leave them out."""
    names = {"output_power"} | {f"timing:{out}/{arc.related_pin}" for arc in cell.arcs for out in arc.outputs}
    if cell.hidden:
        names.add("hidden_power")
    found = [case_name(case) for case in cases(cell)]
    if found:
        names |= {"constraints"} | {f"constraint:{name}" for name in found}
    return names


def cell_model(cell, results, header, kit, corner, leave_out=frozenset()):
    """Liberty groups of one cell from its job results; leave_out names parts not written: "hidden_power",
    "constraints", "output_power", one constraint table ("constraint:CASE") or one output's timing group
    ("timing:OUT/RELATED").
    Every constraint case of the cell has its table unless it is left out."""
    unknown = sorted(set(leave_out) - parts(cell))
    if unknown:
        raise ValueError(f"{cell.name}: {', '.join(unknown)} left out, but the cell description makes no such part")
    tables_out = {name.split(":", 1)[1] for name in leave_out if name.startswith("constraint:")}
    if "constraints" not in leave_out:
        missing = [case_name(case) for case in cases(cell)
                   if f"constraint-{case_name(case)}" not in results and case_name(case) not in tables_out]
        if missing:
            raise ValueError(f"{cell.name}: no results for the constraint cases {', '.join(missing)}")
    calibration = {(r["pin"], r["sense"]): r for key, r in results.items() if key.startswith("calibration-")}
    loads = header.grid("delay", 2)
    energy = header.energy_scale
    time_scale = header.time_scale
    leakage = results["leakage"]["states"]
    leak_values = [state["power"] / header.leakage_scale for state in leakage]
    capacitance = results["capacitance"]["pins"]
    attributes = []
    if "clock_gating_integrated_cell" in cell.raw:
        attributes.append(("clock_gating_integrated_cell", f'"{cell.raw["clock_gating_integrated_cell"]}"'))
    hidden_written = "hidden_power" not in leave_out and any(key.startswith("hidden-") for key in results)
    booked_hidden, booked_outputs = booking.book_cell(cell, results, header, hidden_written)
    pins = []
    for name in cell.inputs:
        data = cell.pins[name]
        caps = capacitance[name]
        entry = [("direction", "input")]
        if data.get("role") == "clock":
            entry.append(("clock", "true"))
        if data.get("clock_gate"):
            entry.append((data["clock_gate"], "true"))
        entry += [("capacitance", number(caps["capacitance"] / header.cap_scale)),
                  ("rise_capacitance", number(caps["rise_capacitance"] / header.cap_scale)),
                  ("fall_capacitance", number(caps["fall_capacitance"] / header.cap_scale)),
                  ("max_transition", number(header.grid("delay", 1)[-1])),
                  ("driver_waveform_rise", f'"{waveform_name(cell.name, name, "rise")}"'),
                  ("driver_waveform_fall", f'"{waveform_name(cell.name, name, "fall")}"'),
                  ("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]
        timings = [] if "constraints" in leave_out else constraint_timings(results, name, header, tables_out)
        pins.append({"name": name, "attributes": entry, "timings": timings,
                     "powers": hidden_powers(cell, booked_hidden, name, header) if hidden_written else []})
    for name in cell.outputs:
        data = cell.pins[name]
        entry = [("direction", "output")]
        if data.get("clock_gate"):
            entry.append((data["clock_gate"], "true"))
        if "function" in data:
            entry.append(("function", f'"{data["function"]}"'))
        if "state_function" in data:
            entry.append(("state_function", f'"{data["state_function"]}"'))
        entry += [("max_capacitance", number(loads[-1])), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]
        pin = {"name": name, "attributes": entry, "timings": [], "powers": []}
        for arc in cell.arcs:
            if name not in arc.outputs:
                continue
            rows = arc_rows(cell, arc, results)
            edges = [edge for edge in ("rise", "fall") if f"cell_{edge}" in rows[0]["outputs"][name]]
            timing_type = arc.timing_type
            sense = arc.timing_sense or ("non_unate" if timing_type.endswith("_edge") else "")
            if timing_type == "clear":
                falls = edges == ["fall"]
                timing_type = "clear" if falls else "preset"
                sense = "positive_unate" if falls else "negative_unate"
            timing = {"related_pin": arc.related_pin, "timing_type": timing_type, "timing_sense": sense,
                      "tables": timing_tables(rows, arc, name, header)}
            # a delay or slew table that misses signoff's bound at this corner leaves out its timing group by
            # name (timing:OUT/RELATED); the arc's power stays
            if f"timing:{name}/{arc.related_pin}" not in leave_out:
                pin["timings"].append(timing)
            if "output_power" in leave_out:
                continue
            for group in booked_outputs[name]:
                if group["related_pin"] != arc.related_pin:
                    continue
                pin["powers"].append({"related_pin": arc.related_pin, "when": group["when"], "tables": [
                    {"name": f"{edge}_power", "template": header.templates["power"]["name"],
                     "index_1": [value / time_scale for value in group["index"][edge]], "index_2": loads,
                     "values": (np.asarray(values) / energy).tolist()}
                    for edge, values in group["tables"].items()]})
        pins.append(pin)
    return {"name": cell.name, "area": lef_area(kit.base / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", cell.name),
            "attributes": attributes, "cell_leakage": number(statistics.fmean(leak_values)),
            "leakage": [{"when": state["when"], "value": number(value)} for state, value in zip(leakage, leak_values)],
            "group_text": _group_text(cell), "pins": pins,
            "out_of_reach": sorted({f"{pin} {sense}" for (pin, sense), r in calibration.items()
                                    if not all(p["reached"] for p in r["points"])}),
            "capacitance": {pin: caps["capacitance"] for pin, caps in capacitance.items()}}


def arc_rows(cell, arc, results):
    rows = sorted((r for key, r in results.items() if key.startswith(f"row-{arc.name}-")), key=lambda r: r["row"])
    if len(rows) != 7:
        raise ValueError(f"{cell.name} {arc.name}: {len(rows)} of 7 rows")
    return rows


def timing_tables(rows, arc, output, header):
    """Delay and slew tables of one output of an arc from its row results, in the library's units, on the loads
    that the rows ran (the kit's, with those that refinement added)."""
    found = {tuple(r.get("loads", ())) for r in rows}
    if len(found) != 1:
        raise ValueError(f"{arc.name}: the rows ran different loads")
    ran = found.pop()
    loads = [value / header.cap_scale for value in ran] if ran else header.grid("delay", 2)
    tables = []
    for edge in [edge for edge in ("rise", "fall") if f"cell_{edge}" in rows[0]["outputs"][output]]:
        pin_sense = edge if arc.sense == "both" else arc.sense
        index_1 = [r["index_slew"][pin_sense] / header.time_scale for r in rows]
        for key in (f"cell_{edge}", f"{edge}_transition"):
            tables.append({"name": key, "template": table_template(header, "delay", index_1, loads), "kind": "delay",
                           "index_1": index_1, "index_2": loads, "values": _stack(rows, output, key, header.time_scale)})
    return tables


def hidden_powers(cell, booked, pin, header):
    """internal_power groups of an input pin, one per when state of the cell description, in its order, from the
    booked energies (booking.book_cell)."""
    if pin not in booked:
        return []
    found = booked[pin]
    rows = len(header.grid("hidden", 1))
    powers = []
    for when in [entry.when for entry in cell.hidden if entry.pin == pin]:
        tables = []
        for sense in ("rise", "fall"):
            values = found["groups"][when][sense]
            if len(values) != rows:
                raise ValueError(f"{cell.name} hidden {pin}: {len(values)} of {rows} rows")
            tables.append({"name": f"{sense}_power", "template": header.templates["hidden"]["name"],
                           "index_1": [value / header.time_scale for value in found["index"][sense]],
                           "values": [value / header.energy_scale for value in values]})
        powers.append({"related_pin": "", "when": when, "tables": tables})
    return powers


def waveform_name(cell_name, pin, sense):
    return f"{cell_name}_{pin}_{sense}"


def waveforms(cells_with_results, header):
    """Each driven pin's own rise and fall waveforms, measured at that pin behind its calibrated driver."""
    found = []
    for cell, results in cells_with_results:
        for pin in cell.inputs:
            for sense in ("rise", "fall"):
                calibration = results[f"calibration-{pin}-{sense}"]
                points = calibration["points"]
                index_1 = [(p["target"] if p["reached"] else p["slew"]) / header.time_scale for p in points]
                values = [[t / header.time_scale for t in p["waveform"]] for p in points]
                found.append({"name": waveform_name(cell.name, pin, sense), "template": WAVEFORM_TEMPLATE,
                              "index_1": [number(v) for v in index_1],
                              "index_2": [number(v) for v in WAVEFORM_VOLTAGES],
                              "values": [[number(v) for v in row] for row in values]})
    return found


def write_library(path, corner, header, kit, cells_with_results, leave_out=frozenset(), kept_out=frozenset(),
                  kept_reason="signoff/pending gives the reason"):
    """leave_out: (cell, arc) pairs measured but not written, because their model misses an accuracy gate;
    kept_out: (cell, part) pairs that the plan neither measures nor writes, noted with kept_reason."""
    cells = [cell_model(cell, results, header, kit, corner,
                        {arc for name, arc in set(leave_out) | set(kept_out) if name == cell.name})
             for cell, results in cells_with_results]
    held = {cell.name for cell, _ in cells_with_results}
    driver = waveforms(cells_with_results, header)
    notes = ["Each input pin's driver waveforms are measured at that pin behind its calibrated sg13g2 buffer driver."]
    extrapolation = extrapolation_note(corner)
    if extrapolation:
        notes.append(extrapolation.capitalize() + ".")
    for cell in cells:
        for item in cell["out_of_reach"]:
            notes.append(f"{cell['name']} {item}: the first index slew is out of reach of the driver ladder; "
                         "that table starts at the fastest reachable slew.")
    for cell, model in zip([cell for cell, _ in cells_with_results], cells):
        hidden = any(pin["powers"] for pin in model["pins"] if pin["name"] in cell.inputs)
        for arc in cell.arcs:
            if len(arc.outputs) > 1:
                outputs = " and ".join(arc.outputs)
                notes.append(f"{cell.name}: the {arc.related_pin} event switches {outputs} together, and OpenSTA adds "
                             "the internal power of every output pin, so " + (
                                 f"each holds an even share of it, less the {arc.related_pin} energy that the "
                                 "input group holds, plus what its own load adds." if hidden else
                                 f"it is booked once, on {arc.book}; "
                                 f"{' and '.join(out for out in arc.outputs if out != arc.book)} holds only what "
                                 "its own load adds."))
        if hidden:
            notes.append(f"{cell.name}: every input edge is booked on its pin in every state of its when partition; "
                         "where the edge moves an output, the input group holds the energy of the same edge in a "
                         "reference state and the output group what the event draws beyond it.")
    notes.append("leakage_power is the power of every source in a static hold: the cell's supply and the DC power "
                 "delivered into each input pin.")
    absent = absent_mission_cells(held)
    if absent:
        notes.append(f"Not held in this library: the mission's cells {', '.join(absent)}.")
    notes += left_out_notes(leave_out, kept_out, held)
    notes += [f"Not built by this plan: {name} {part.replace('_', ' ')} ({kept_reason})."
              for name, part in sorted(kept_out)]
    templates = []
    for kind, group in (("delay", "lu_table_template"), ("power", "power_lut_template"),
                        ("hidden", "power_lut_template"), ("constraint", "lu_table_template"),
                        ("pulse", "lu_table_template")):
        entry = header.templates[kind]
        axes = [axis for axis in (1, 2) if f"index_{axis}" in entry]
        templates.append({"group": group, "name": entry["name"],
                          "axes": [{"variable": entry[f"variable_{axis}"],
                                    "points": [number(v) for v in entry[f"index_{axis}"]]} for axis in axes]})
    templates += refined_templates(cells, header)
    templates.append({"group": "lu_table_template", "name": WAVEFORM_TEMPLATE,
                      "axes": [{"variable": "input_net_transition", "points": driver[0]["index_1"]},
                               {"variable": "normalized_voltage", "points": driver[0]["index_2"]}]})
    comment = f"cellcornerpower, corner {corner.name}" + (f"; {extrapolation}" if extrapolation else "")
    library = {"name": corner.library, "notes": notes, "comment": comment, "templates": templates,
               "waveforms": driver, "cells": cells}
    text = environment.get_template("library.lib.j2").render(library=library, header=header, corner=corner)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def lookup(index_1, index_2, values, x, y):
    """Bilinear interpolation of a Liberty table, extrapolating linearly past its last interval."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table of shape {values.shape} does not match its indexes")

    def bracket(index, value):
        k = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
