import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import booking, build, plan as plans
from cellcornerpower.cache import Cache
from cellcornerpower.cells import CellError, cell_states, evaluate, load_cell, parse_expression
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments import power_check
from cellcornerpower.experiments.transition import senses
from cellcornerpower.header import text_value
from cellcornerpower.liberty import left_out, lookup
from cellcornerpower.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BOUND_SHARE = 0.05
BOUND_ENERGY = 0.5e-15
RANDOM_POINTS = 8
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
BINS = (0.25, 0.5, 0.75, 1.0)
OPPOSITE = {"rise": "fall", "fall": "rise"}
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


def side_whens(arc):
    """When strings of an arc's output groups written one per side state: the side state and the related pin's
    level after its edge."""
    after = f"{'!' if arc.sense == 'fall' else ''}{arc.related_pin}"
    return [f"{when} & {after}" for when in arc.side_whens]


def described_groups(cell, out):
    """(pin, related pin, when) of each power group that the cell description may make, less the parts out: the
    output power of every arc and output, with no when or, for an arc with several side states, one group per side
    state; and the hidden power of every pin and when state."""
    groups = []
    if "output_power" not in out:
        for arc in cell.arcs:
            for output in arc.outputs:
                groups.append((output, arc.related_pin, ""))
                if len(arc.variants) > 1:
                    groups += [(output, arc.related_pin, when) for when in side_whens(arc)]
    if "hidden_power" not in out:
        groups += [(entry.pin, "", entry.when) for entry in cell.hidden]
    return groups


def group_name(key):
    pin, related, when = key
    if related:
        return f"output power {pin} related {related}" + (f" when '{when}'" if when else "")
    return f"hidden power {pin} when '{when}'"


def group_misses(cell, corner_name, tables, out):
    """A group that the description makes and the library lacks, and a group written that it does not make. An
    arc's output is written either as one group without when or as one group for each side state, never both."""
    described = described_groups(cell, out)
    written = list(dict.fromkeys(key[:3] for key in tables))
    misses = []
    for key in described:
        if key in written:
            continue
        if key[1]:
            side = [found[2] for found in written if found[:2] == key[:2]]
            # written one group per side state, or without when, or not at all (told once, on the group without)
            if (not key[2] and side) or (key[2] and (not side or "" in side)):
                continue
        misses.append(f"{cell.name} {corner_name} {group_name(key)} is missing from the library")
    for key in written:
        if key[1] and key[2] and (key[0], key[1], "") in written:
            misses.append(f"{cell.name} {corner_name} {group_name(key)} is written beside a group without when")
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


def selected(whens, levels):
    """The written when strings that the levels satisfy; an empty when satisfies every level."""
    hits = []
    for when in whens:
        try:
            if not when or evaluate(parse_expression(when), levels):
                hits.append(when)
        except CellError as error:
            raise CheckError(f"when '{when}' cannot be evaluated: {error}") from error
    return hits


def output_table(tables, output, related, edge, levels, steady):
    """The written table of an output edge in the side state of the levels: (when, table, None), or (None, None,
    reason). A pin written without when holds only the steady side state; reason None means the event is not
    compared."""
    whens = sorted({key[2] for key in tables if key[:2] == (output, related)})
    if not whens:
        return None, None, "has no output power group"
    if whens == [""]:
        if not steady:
            return None, None, None
        when = ""
    else:
        hits = selected(whens, levels)
        if len(hits) != 1:
            return None, None, f"has {len(hits)} groups whose when the side state {shown(levels)} satisfies, not one"
        when = hits[0]
    table = tables.get((output, related, when, edge))
    if table is None:
        named = f" when '{when}'" if when else ""
        return None, None, f"has no {edge}_power{named}, where the cell makes that edge"
    return when, table, None


def shown(levels):
    return " ".join(f"{name}={value}" for name, value in levels.items())


def reference_energy(cell, tables, arc, found):
    """The related pin's written hidden power that OpenSTA adds to the event: the group whose when the levels just
    before the related pin's edge select, at the event's slew; for a sense booked on the output it holds the
    energy of the event's reference state. (energy, when of the group) or (None, reason)."""
    sense = booking.related_sense(arc, found["edge"])
    try:
        levels = booking.event_state(cell, arc, found["variant"], found["output"], found["edge"])
    except booking.BookingError as error:
        return None, str(error)
    whens = sorted({key[2] for key in tables if key[0] == arc.related_pin and key[1] == ""})
    hits = selected([text for text in whens if text], levels)
    if len(hits) != 1:
        return None, (f"{len(hits)} written hidden-power groups of {arc.related_pin} select the state before the "
                      f"event, {shown(levels)}, not one")
    table = tables.get((arc.related_pin, "", hits[0], sense))
    if table is None:
        return None, f"the hidden-power group of {arc.related_pin} when '{hits[0]}' has no {sense}_power"
    return hidden_value(table, found["slew"]), hits[0]


def output_rows(cell, corner_name, tables, energies, hidden_written=True, cleared=None):
    """Each fresh event against its written total: the table of the output's edge at the load, the table of every
    other output that switched with it at the smallest load, and, where hidden power is written, the related pin's
    hidden group that the levels before its edge select at the same slew. A side state that clears a pending extra
    is held to its event less that extra (cleared, from cleared_extras). (rows, misses); a table that the event
    needs and the library lacks is a miss."""
    rows, misses = [], []
    cleared = cleared or {}
    arcs = {arc.name: arc for arc in cell.arcs}
    for found in energies:
        arc = arcs[found["arc"]]
        label = (f"{cell.name} {corner_name} output {found['edge']} power {found['output']} related "
                 f"{found['related_pin']}")
        steady = found["variant"] == arc.steady
        when, table, reason = output_table(tables, found["output"], arc.related_pin, found["edge"], found["levels"],
                                           steady)
        if table is None:
            if reason:
                misses.append(f"{label} {reason}")
            continue
        written = lookup(table["index_1"], table["index_2"], table["values"], found["slew"], found["load"])
        parts = [f"{found['output']} {found['edge']} at the load"]
        missing = False
        for other, edge in sorted(found["edges"].items()):
            if other == found["output"] or other not in arc.outputs:
                continue
            _, other_table, reason = output_table(tables, other, arc.related_pin, edge, found["levels"], steady)
            if other_table is None:
                misses.append(f"{label}: {other}, which switches with it, {reason or 'is not written here'}")
                missing = True
                continue
            written += lookup(other_table["index_1"], other_table["index_2"], other_table["values"], found["slew"],
                              found["minimum"])
            parts.append(f"{other} {edge} at the smallest load")
        if hidden_written:
            reference, text = reference_energy(cell, tables, arc, found)
            if reference is None:
                misses.append(f"{label}: {text}")
                continue
            written += reference
            parts.append(f"{arc.related_pin} '{text}'")
        if missing:
            continue
        measured = found["energy"]
        target = (arc.clears or [None] * len(arc.variants))[found["variant"]]
        if target is not None and hidden_written:
            extra = cleared.get((arc.name, found["variant"], round(found["slew"], 18)))
            if extra is None:
                misses.append(f"{label}: no fresh extra that its side state clears at {found['slew'] * 1e12:.1f} ps")
                continue
            measured -= extra[0]
            parts.append(f"event {extra[1]}")
        error, share = error_of(measured, written)
        named = f" when '{when}'" if when else ""
        rows.append({"cell": cell.name, "corner": corner_name, "class": f"output {found['edge']} power",
                     "pin": found["output"] + (f" '{when}'" if when else ""), "related_pin": arc.related_pin,
                     "related": " + ".join(parts),
                     "slew": found["slew"], "load": found["load"], "written": written, "measured": measured,
                     "error": error, "share": share,
                     "point": f"{label}{named} at {found['slew'] * 1e12:.1f} ps, "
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


def arc_extras(cell, energies, written_apart=()):
    """Extra energy of each side state that the description books on an input edge, at the slews of the extra
    points: the fresh event of the side state less the steady one, both at the smallest load, summed over the
    booked output's edges. {(pin, when, sense, slew): (energy, text)}; written_apart names the arcs whose output is
    written one group per side state, which carry no extra elsewhere."""
    extras = {}
    arcs = {arc.name: arc for arc in cell.arcs}
    events = {}
    for found in energies:
        arc = arcs[found["arc"]]
        if found["output"] != arc.book or found["load"] != found["minimum"]:
            continue
        key = (arc.name, found["variant"], found["slew"], found["edge"])
        if key in events:
            raise CheckError(f"{cell.name} {arc.name} side state {found['variant']}: two {found['edge']} edges of "
                             f"{arc.book}, so its extra is not one event")
        events[key] = found["energy"]
    for arc in cell.arcs:
        if arc.name in written_apart:
            continue
        for variant, target in enumerate(arc.causes or []):
            if target is None:
                continue
            slews = sorted({key[2] for key in events if key[:2] == (arc.name, variant)})
            for slew in slews:
                edges = [key[3] for key in events if key[:3] == (arc.name, variant, slew)]
                missing = [edge for edge in edges if (arc.name, arc.steady, slew, edge) not in events]
                if missing:
                    raise CheckError(f"{cell.name} {arc.name}: no steady {', '.join(missing)} of {arc.book} at "
                                     f"{slew * 1e12:.1f} ps to take its side state's extra from")
                extra = sum(events[(arc.name, variant, slew, edge)] - events[(arc.name, arc.steady, slew, edge)]
                            for edge in edges)
                key = tuple(target) + (slew,)
                energy, text = extras.get(key, (0.0, ""))
                extras[key] = (energy + extra, " + ".join(filter(None, [text, f"{arc.name} in "
                                                                               f"'{arc.side_whens[variant]}'"])))
    return extras


def hidden_expected(cell, found, extras=None):
    """Each described hidden-power state, sense and slew with the energy that its group must hold: a measured
    sense its own fresh edge, a sense booked on an output, impossible or caused elsewhere the fresh edge of its
    reference state, each plus the fresh extras booked on it (a caused reload: the fresh caused edge less the
    fresh reference edge; a side state: extras from arc_extras). [{pin, when, sense, slew, energy, levels, basis}],
    levels being the states that the group must be selected by."""
    fresh = {(entry["pin"], entry["when"], entry["sense"], entry["slew"]): entry for entry in found}
    extras = extras or {}
    states = cell_states(cell)
    expected = []
    for entry in cell.hidden:
        for sense in ("rise", "fall"):
            slews = sorted({key[3] for key in fresh if key[0] == entry.pin and key[2] == sense})
            for slew in slews:
                source = entry.reference[sense] if sense in entry.booked or sense in entry.caused else entry.when
                own = fresh.get((entry.pin, source, sense, slew))
                if own is None:
                    raise CheckError(f"{cell.name} {entry.pin} {sense}: no fresh edge of '{source}' at "
                                     f"{slew * 1e12:.1f} ps")
                energy = own["energy"]
                basis = [f"'{source}'"]
                # the target edge takes the extra, and the other edge in the same state, which cancels it, gives it
                # back
                for other in cell.hidden:
                    for other_sense, target in [(found_sense, target) for found_sense, targets in other.caused.items()
                                                for target in targets]:
                        if tuple(target[:2]) != (entry.pin, entry.when):
                            continue
                        sign = 1.0 if target[2] == sense else -1.0
                        caused = fresh.get((other.pin, other.when, other_sense, slew))
                        reference = fresh.get((other.pin, other.reference[other_sense], other_sense, slew))
                        if caused is None or reference is None:
                            raise CheckError(f"{cell.name} {other.pin} {other_sense} in '{other.when}': no fresh "
                                             f"caused and reference edges at {slew * 1e12:.1f} ps")
                        energy += sign * (caused["energy"] - reference["energy"])
                        basis.append(f"{'' if sign > 0 else 'less '}{other.pin} {other_sense} in '{other.when}' less "
                                     f"'{other.reference[other_sense]}'")
                for target_sense, sign in ((sense, 1.0), (OPPOSITE[sense], -1.0)):
                    extra = extras.get((entry.pin, entry.when, target_sense, slew))
                    if extra is None and any(tuple(key[:3]) == (entry.pin, entry.when, target_sense) for key in extras):
                        raise CheckError(f"{cell.name} {entry.pin} {target_sense} in '{entry.when}': no fresh "
                                         f"side-state extra at {slew * 1e12:.1f} ps")
                    if extra is not None:
                        energy += sign * extra[0]
                        basis.append(("" if sign > 0 else "less ") + extra[1])
                if source == entry.when:
                    levels = [own["levels"]]
                else:
                    tree = parse_expression(entry.when)
                    levels = [state for state in states if evaluate(tree, state)]
                expected.append({"pin": entry.pin, "when": entry.when, "sense": sense, "slew": slew,
                                 "energy": energy, "levels": levels, "basis": " + ".join(basis)})
    return expected


def hidden_rows(cell, corner_name, tables, expected, pins):
    """Each written hidden group of the pins and sense against every described state whose levels its when string
    selects: (rows, misses). A group that selects no described state misses. The written states of a pin must
    partition the cell's states, unless a described group is missing, which group_misses reports."""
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
                chosen = [entry for entry in expected if entry["pin"] == pin and entry["sense"] == sense
                          and any(evaluate(tree, levels) for levels in entry["levels"])]
                if not chosen:
                    misses.append(f"{cell.name} {corner_name} hidden {sense} power {pin} when '{when}' selects no "
                                  "state that the cell description books")
                    continue
                for entry in chosen:
                    written_energy = hidden_value(table, entry["slew"])
                    error, share = error_of(entry["energy"], written_energy)
                    rows.append({"cell": cell.name, "corner": corner_name, "class": f"hidden {pin} {sense}",
                                 "pin": f"{pin} '{when}'", "related": entry["basis"], "slew": entry["slew"],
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
             "is 5 % of the measured energy or 0.5 fJ, whichever is larger; leakage is held to 5 %.", "",
             "An output point is the whole event, with that output at the load and any other at the smallest load, "
             "against the sum of the written tables of every output that switched (the others at the smallest "
             "load) and the related pin's hidden group that the levels before its edge select, which holds the "
             "energy of the event's reference state. A side state that clears a pending reload is held to its "
             "event less that reload. A side state meets the "
             "group whose when its levels select; a group without when, the steady side state only. A hidden "
             "group holds its own edge, or for an edge booked on an output, impossible or caused elsewhere the "
             "edge of its reference state, plus any extra booked on it: a caused reload (the caused edge less its "
             "reference) or a side state's extra (its event less the steady one at the smallest load). The "
             "column 'related' names what each written figure adds up."]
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


def written_apart(tables, cell):
    """Arcs whose output power is written one group per side state."""
    return {arc.name for arc in cell.arcs
            if any(key[1] == arc.related_pin and key[2] and key[0] in arc.outputs for key in tables)}


def extra_targets(cell, apart):
    """Hidden-power edges (pin, sense) that carry extra energy caused by another edge: {(pin, sense): [(kind, arc or
    pin, sense)]}, kind "arc" for a side state's extra, "hidden" for a caused reload."""
    found = {}
    for arc in cell.arcs:
        if arc.name in apart:
            continue
        for target in arc.causes or []:
            if target is not None:
                found.setdefault((target[0], target[2]), []).append(("arc", arc.name, None))
    for entry in cell.hidden:
        for sense, targets in entry.caused.items():
            for target in targets:
                found.setdefault((target[0], target[2]), []).append(("hidden", entry.pin, sense))
    return found


def cleared_extras(cell, fresh):
    """The pending extra that each clearing side state gives back, at the slews of the fresh caused edges: the caused
    edge less its reference. {(arc, variant, slew to the attosecond): (energy, text)}"""
    energies = {(entry["pin"], entry["when"], entry["sense"], entry["slew"]): entry["energy"] for entry in fresh}
    found = {}
    for arc in cell.arcs:
        for variant, target in enumerate(arc.clears or []):
            if target is None:
                continue
            pin, when, sense = target
            reference = next(entry.reference[sense] for entry in cell.hidden if entry.pin == pin
                             and entry.when == when)
            for slew in sorted({key[3] for key in energies if key[:3] == (pin, when, sense)}):
                if (pin, reference, sense, slew) not in energies:
                    raise CheckError(f"{cell.name} {arc.name}: no fresh {pin} {sense} in '{reference}' at "
                                     f"{slew * 1e12:.1f} ps to take the cleared extra from")
                found[(arc.name, variant, round(slew, 18))] = (
                    energies[(pin, when, sense, slew)] - energies[(pin, reference, sense, slew)],
                    f"less {pin} {sense} in '{when}' less '{reference}'")
    return found


def clearing_slews(cell, apart, tables):
    """(pin, sense, slews) of the caused edges whose extra a side state written apart clears, at the midpoints of
    its arc's written index."""
    found = []
    for arc in cell.arcs:
        if arc.name not in apart:
            continue
        for target in {target for target in arc.clears or [] if target is not None}:
            index = next(tables[key]["index_1"] for key in tables if key[1] == arc.related_pin
                         and key[0] in arc.outputs)
            # to the attosecond, as the hidden pins' slews, so that a slew and its job name are one
            found.append((target[0], target[2], [round(slew, 18) for slew in midpoints(index)]))
    return found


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
        hidden_work = {}
        compared = {}
        misses = []
        for corner_name, names, kept in plans.read(arguments.plan):
            corner = corners[corner_name]
            lib_path = Path(arguments.root) / "build" / "lib" / corner.name / f"{corner.library}.lib"
            left = left_out(corner.name)
            for name in names:
                cell = load_cell(name)
                tables, leakage = read_power(lib_path, name)
                values = build.jobs.corner_values(corner)
                base = {"cell": name, "corner": corner.name, "corner_values": values, "label": label}
                out = parts_out(name, left, kept.get(name, ()))
                for part in sorted(out):
                    why = ("left out (config/left_out.toml)" if (name, part) in left
                           else "built without (the plan's without table)")
                    print(f"power_unseen: {name} at {corner.name}: {part.replace('_', ' ')} {why}; not checked here")
                misses += group_misses(cell, corner.name, tables, out)
                apart = written_apart(tables, cell)
                minimum = None
                for arc in [] if "output_power" in out else cell.arcs:
                    found = [key for key in tables if key[1] == arc.related_pin and key[0] in arc.outputs]
                    if not found:
                        continue
                    any_table = tables[found[0]]
                    minimum = any_table["index_2"][0]
                    points = unseen_points(any_table["index_1"], any_table["index_2"], arguments.seed)
                    variants = list(range(len(arc.variants))) if arc.name in apart else [arc.steady]
                    # one job a slew, so that the workers share an arc's points
                    for slew in sorted({point[0] for point in points}):
                        chosen = [point for point in points if point[0] == slew]
                        work.append((cell, corner, arc, chosen,
                                     dict(base, kind="power_points", arc=arc.name, row=f"{slew * 1e12:.2f}ps",
                                          points=[list(point) for point in chosen], variants=variants,
                                          minimum=minimum)))
                work.append((cell, corner, None, None, dict(base, kind="power_leakage")))
                # the description's pins, less those whose groups are all missing
                pins = [] if "hidden_power" in out else [
                    pin for pin in dict.fromkeys(entry.pin for entry in cell.hidden)
                    if any(key[0] == pin and key[1] == "" for key in tables)]
                if pins and "output_power" not in out:
                    for source, source_sense, slews in clearing_slews(cell, apart, tables):
                        for slew in slews:
                            spec = dict(base, kind="power_hidden", pin=source, sense=source_sense,
                                        row=f"{slew * 1e12:.6f}ps", slew=slew)
                            hidden_work.setdefault(build.jobs.name(spec) + f"@{name}/{corner.name}",
                                                   (cell, corner, spec))
                targets = extra_targets(cell, apart)
                loads = [tables[key]["index_2"][0] for key in tables if key[1]]
                minimum = min(loads) if loads else None
                for pin in pins:
                    index = next(tables[key]["index_1"] for key in tables if key[0] == pin and key[1] == "")
                    # to the attosecond, so that a slew and its job name are one
                    slews = sorted({round(point[0], 18) for point in unseen_points(index, [1.0, 2.0], arguments.seed)})
                    for sense in ("rise", "fall"):
                        wanted = [(pin, sense)]
                        for kind, source, source_sense in targets.get((pin, sense), []):
                            if kind == "hidden":
                                wanted.append((source, source_sense))
                                continue
                            arc = next(arc for arc in cell.arcs if arc.name == source)
                            if minimum is None:
                                raise CheckError(f"{name} at {corner.name}: the extra of {arc.name} on {pin} "
                                                 f"{sense} needs the smallest output load, and no output power is "
                                                 "written")
                            variants = sorted({arc.steady} | {index for index, target in enumerate(arc.causes)
                                                              if target is not None and target[0] == pin
                                                              and target[2] == sense})
                            for slew in slews:
                                work.append((cell, corner, arc, [(slew, minimum)],
                                             dict(base, kind="power_points", arc=arc.name,
                                                  row=f"extra-{pin}-{sense}-{slew * 1e12:.6f}ps",
                                                  points=[[slew, minimum]], variants=variants, minimum=minimum)))
                        for source, source_sense in wanted:
                            for slew in slews:
                                spec = dict(base, kind="power_hidden", pin=source, sense=source_sense,
                                            row=f"{slew * 1e12:.6f}ps", slew=slew)
                                hidden_work.setdefault(build.jobs.name(spec) + f"@{name}/{corner.name}",
                                                       (cell, corner, spec))
                compared[(name, corner.name)] = (cell, tables, leakage, pins, "hidden_power" not in out, apart)
        hidden_work = list(hidden_work.values())
        cache = Cache(arguments.root)
        workers = arguments.jobs or len(os.sched_getaffinity(0))

        # drivers at the unseen slews, then the holds, then the points
        wanted = {}
        for cell, corner, arc, points, spec in work:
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
        holds = [spec for _, _, arc, _, spec in work if arc is None]
        progress = build.Progress(len(calibrations) + len(work) + len(hidden_work))
        drivers = build.run_jobs(arguments.root, calibrations + holds, workers, progress, cache)
        point_specs = []
        for cell, corner, arc, points, spec in work:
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
        for pair, (cell, tables, leakage, pins, hidden_written, apart) in sorted(compared.items()):
            rows += leakage_rows(cell, pair[1], leakage, drivers[pair + (f"power_leakage-{label}",)]["states"])
            energies = [entry for _, corner, arc, _, spec in work
                        if arc is not None and (spec["cell"], corner.name) == pair
                        for entry in results[pair + (build.jobs.name(spec),)]["energies"]]
            extra_points = [entry for entry in energies if entry["load"] == entry["minimum"]]
            points = [entry for entry in energies if entry["load"] != entry["minimum"]]
            fresh = [entry for _, corner, spec in hidden_work if (spec["cell"], corner.name) == pair
                     for entry in results[pair + (build.jobs.name(spec),)]["energies"]]
            found, missing = output_rows(cell, pair[1], tables, points, hidden_written, cleared_extras(cell, fresh))
            rows += found
            misses += missing
            if pins:
                expected = hidden_expected(cell, fresh, arc_extras(cell, extra_points, apart))
                found, missing = hidden_rows(cell, pair[1], tables, expected, pins)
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
