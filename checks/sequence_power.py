import argparse
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from cellcornerpower import build, engine, plan as plans
from cellcornerpower.cells import (CellError, Sequence, evaluate, load_cell, matching_state, parse_expression,
                                   parse_levels, predicted_outputs)
from cellcornerpower.corners import load_corners
from cellcornerpower.drivers import LADDER, Driver
from cellcornerpower.experiments import power_check
from cellcornerpower.header import HeaderError, read_header
from cellcornerpower.liberty import lookup
from cellcornerpower.measure import STATE_TOLERANCE, MeasureError, level
from checks.power_unseen import CheckError, read_power, selected

ROOT = Path(__file__).resolve().parent.parent
SEQUENCES = ROOT / "config" / "sequences.toml"
BOUND_SHARE = 0.05
BOUND_ENERGY = 0.5e-15      # an edge
SEQUENCE_KEYS = {"name", "cell", "initial", "lead", "steps"}
DRIVE_KEYS = {"rung", "cs", "load", "step"}


# SEQUENCES

def read_sequences(path=SEQUENCES):
    """Drives {name: {rung, cs, load, step}} and sequences [{name, cell, sequence}] of the file; every sequence closed
    (inputs and outputs end as the lead-in left them) with one input edge a step."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from error
    drives = data.get("drive")
    if not isinstance(drives, dict) or not drives:
        raise CheckError(f"{path}: no [drive.NAME] table")
    for name, drive in drives.items():
        if not isinstance(drive, dict) or set(drive) != DRIVE_KEYS:
            raise CheckError(f"{path}: drive {name} needs exactly {', '.join(sorted(DRIVE_KEYS))}")
        if drive["rung"] not in range(len(LADDER)) or not all(isinstance(drive[key], float) and drive[key] >= 0
                                                                for key in ("cs", "load", "step")):
            raise CheckError(f"{path}: drive {name} has a rung off the ladder or a capacitance that is no number")
    found = []
    for entry in data.get("sequence", []):
        if not isinstance(entry, dict) or set(entry) != SEQUENCE_KEYS:
            raise CheckError(f"{path}: a sequence needs exactly {', '.join(sorted(SEQUENCE_KEYS))}")
        try:
            cell = load_cell(entry["cell"])
            sequence = Sequence(parse_levels(entry["initial"], cell.pins, entry["name"]),
                                [parse_levels(step, cell.pins, entry["name"]) for step in entry["lead"]],
                                [parse_levels(step, cell.pins, entry["name"]) for step in entry["steps"]])
        except (CellError, AttributeError, TypeError) as error:
            raise CheckError(f"{path}: sequence {entry['name']}: {error}") from error
        closed(cell, entry["name"], sequence)
        found.append({"name": entry["name"], "cell": cell, "sequence": sequence})
    if not found:
        raise CheckError(f"{path}: no sequence")
    return drives, found


def step_edges(sequence):
    """(pin, sense) of every measured step, which must move one input."""
    levels = dict(sequence.initial)
    for step in sequence.lead:
        levels.update(step)
    edges = []
    for index, step in enumerate(sequence.steps):
        moved = [pin for pin, value in step.items() if levels[pin] != value]
        if len(moved) != 1:
            raise CheckError(f"step {index} moves {len(moved)} inputs, not one")
        edges.append((moved[0], "rise" if step[moved[0]] else "fall"))
        levels.update(step)
    return edges


def closed(cell, name, sequence):
    """A sequence that ends with the inputs and outputs at the levels after its lead-in."""
    try:
        step_edges(sequence)
    except CheckError as error:
        raise CheckError(f"sequence {name}: {error}") from error
    predicted = predicted_outputs(cell, Sequence(sequence.initial, [{}] + sequence.lead, sequence.steps))
    start, end = len(sequence.lead), len(sequence.lead) + len(sequence.steps)
    levels = [dict(sequence.initial) for _ in range(2)]
    for step in sequence.all_steps[:len(sequence.lead)]:
        levels[0].update(step)
    for step in sequence.all_steps:
        levels[1].update(step)
    if None in predicted[start].values():
        raise CheckError(f"sequence {name}: the outputs are unknown after the lead-in")
    if levels[0] != levels[1] or predicted[start] != predicted[end]:
        raise CheckError(f"sequence {name} is not closed: it starts at {dict(levels[0], **predicted[start])} and "
                         f"ends at {dict(levels[1], **predicted[end])}")


# NGSPICE

def run_sequence(cell, corner, thresholds, sequence, drive, leakage):
    """Each measured step in ngspice: [{pin, sense, slew, energy, before, after, outputs}], energy the supply's
    over the step's window less the leakage of the state it ends in; before and after the levels of inputs and
    outputs; outputs the edges of the outputs. thresholds: (lower, upper) share of VDD for the pin's slew."""
    predicted = predicted_outputs(cell, Sequence(sequence.initial, [{}] + sequence.lead, sequence.steps))
    edges = step_edges(sequence)
    lead = len(sequence.lead)
    times = [power_check.START + index * drive["step"] for index in range(len(sequence.all_steps) + 1)]
    measures = []
    for offset, (pin, sense) in enumerate(edges):
        index = lead + offset
        start, stop = times[index], times[index + 1]
        measures.append(f".measure tran q{index} integ i(Vcell) from={start:.6e} to={stop:.6e}")
        first, second = (thresholds[0], thresholds[1]) if sense == "rise" else (thresholds[1], thresholds[0])
        measures.append(f".measure tran s{index} trig v({pin.lower()}) val={first * corner.vdd:.6g} {sense}=1 "
                        f"td={start:.6e} targ v({pin.lower()}) val={second * corner.vdd:.6g} {sense}=1 "
                        f"td={start:.6e}")
        measures.append(f".measure tran e{index} find v({pin.lower()}) at={stop:.6e}")
        for out in cell.outputs:
            measures += [f".measure tran a{index}_{out.lower()} find v({out.lower()}) at={start:.6e}",
                         f".measure tran b{index}_{out.lower()} find v({out.lower()}) at={stop:.6e}"]
    drivers = {pin: Driver(drive["rung"], drive["cs"]) for pin in cell.inputs}
    loads = {out: drive["load"] for out in cell.outputs}
    results = power_check.run_check(cell, corner, "closed sequence", sequence, drivers, loads, times, measures,
                                    times[-1] + 10e-12)
    whens = [state["when"] for state in leakage]
    found = []
    for offset, (pin, sense) in enumerate(edges):
        index = lead + offset
        names = [f"q{index}", f"s{index}", f"e{index}"] + [f"{side}{index}_{out.lower()}" for side in "ab"
                                                            for out in cell.outputs]
        missing = [name for name in names if name not in results]
        if missing:
            raise MeasureError(f"{cell.name} sequence step {offset}: ngspice gave no {', '.join(missing)}")
        if level(results[f"e{index}"], corner.vdd, STATE_TOLERANCE) != (sense == "rise"):
            raise MeasureError(f"{cell.name} sequence step {offset}: {pin} at {results[f'e{index}']:.3f} V at the "
                               "window's end")
        before = (power_check.state_levels(sequence, index - 1, predicted[1:]) if index
                  else dict(sequence.initial, **predicted[0]))
        after = power_check.state_levels(sequence, index, predicted[1:])
        outputs, charge = {}, 0.0
        for out in cell.outputs:
            start_level = level(results[f"a{index}_{out.lower()}"], corner.vdd, STATE_TOLERANCE)
            end_level = level(results[f"b{index}_{out.lower()}"], corner.vdd, STATE_TOLERANCE)
            if start_level != before[out] or end_level != after[out]:
                raise MeasureError(f"{cell.name} sequence step {offset}: {out} goes from "
                                   f"{results[f'a{index}_{out.lower()}']:.3f} to {results[f'b{index}_{out.lower()}']:.3f}"
                                   f" V, not from {before[out]} to {after[out]} as the function says")
            if start_level != end_level:
                outputs[out] = "rise" if end_level else "fall"
            charge += loads[out] * max(results[f"b{index}_{out.lower()}"] - results[f"a{index}_{out.lower()}"], 0.0)
        state = leakage[matching_state(whens, after)]
        energy = corner.vdd * results[f"q{index}"] - state["supply_power"] * (times[index + 1] - times[index])
        found.append({"pin": pin, "sense": sense, "slew": results[f"s{index}"] / thresholds[2], "energy": energy,
                      "load_energy": corner.vdd * charge, "before": before, "after": after, "outputs": outputs})
    return found


def visited_holds(cell, corner, sequence):
    """power_check.hold_powers of the leakage states that the measured steps end in."""
    predicted = predicted_outputs(cell, Sequence(sequence.initial, [{}] + sequence.lead, sequence.steps))
    after = [power_check.state_levels(sequence, index, predicted[1:])
             for index in range(len(sequence.lead), len(sequence.all_steps))]
    whens = [when for when, _ in cell.leakage]
    visited = sorted({matching_state(whens, levels) for levels in after})
    return power_check.hold_powers(replace(cell, leakage=[cell.leakage[index] for index in visited]), corner)


# THE LIBRARY'S BOOKING

def hidden_energy(tables, pin, sense, before, slew):
    """The input group of the pin whose when the levels before the edge select, at the slew."""
    whens = sorted({key[2] for key in tables if key[0] == pin and key[1] == ""})
    hits = [when for when in whens if evaluate(parse_expression(when), before)]
    if len(hits) != 1:
        raise CheckError(f"{pin} {sense}: {len(hits)} input groups select {before}, not one")
    table = tables[(pin, "", hits[0], sense)]
    if not table["index_1"][0] <= slew <= table["index_1"][-1]:
        raise CheckError(f"{pin} {sense}: slew {slew * 1e12:.1f} ps outside the table")
    return float(np.interp(slew, table["index_1"], table["values"])), f"{pin} {sense} '{hits[0]}'"


def output_energy(tables, out, edge, pin, after, slew, load):
    """The output group of the output's edge related to the pin whose when the levels after the edge select."""
    whens = sorted({key[2] for key in tables if key[:2] == (out, pin)})
    hits = selected(whens, after)
    if len(hits) != 1:
        raise CheckError(f"{out} {edge} related {pin}: {len(hits)} output groups select {after}, not one")
    table = tables.get((out, pin, hits[0], edge))
    if table is None:
        raise CheckError(f"{out} related {pin} when '{hits[0]}' has no {edge}_power")
    value = lookup(table["index_1"], table["index_2"], table["values"], slew, load)
    return value, f"{out} {edge} related {pin}" + (f" '{hits[0]}'" if hits[0] else "")


def booked(tables, step, load, vdd):
    """The library's energy of one step: its input group, the output groups of the outputs it moves, and half of
    C V^2 for each output edge. (energy, parts)"""
    energy, part = hidden_energy(tables, step["pin"], step["sense"], step["before"], step["slew"])
    parts = [part]
    for out, edge in sorted(step["outputs"].items()):
        value, part = output_energy(tables, out, edge, step["pin"], step["after"], step["slew"], load)
        energy += value + 0.5 * load * vdd * vdd
        parts.append(part)
    return energy, parts


def compare(steps, written):
    """A closed sequence's energy in ngspice against the library's: the bound is 5 % of ngspice's energy or
    0.5 fJ an edge, whichever is larger. (ngspice, library, share of the bound)"""
    if not steps or len(steps) != len(written):
        raise CheckError(f"{len(steps)} steps run against {len(written)} booked")
    measured = sum(step["energy"] for step in steps)
    total = sum(written)
    return measured, total, abs(total - measured) / max(BOUND_SHARE * abs(measured), BOUND_ENERGY * len(steps))


def check_sequence(lib_path, corner, entry, drive, leakage):
    """One sequence at one corner against one library: {name, cell, corner, steps, written, parts, measured,
    library, share}."""
    tables, _ = read_power(lib_path, entry["cell"].name)
    try:
        header = read_header(lib_path)
        thresholds = {sense: (header.threshold(f"slew_lower_threshold_pct_{sense}"),
                              header.threshold(f"slew_upper_threshold_pct_{sense}")) for sense in ("rise", "fall")}
        derate = header.thresholds["slew_derate_from_library"]
    except (HeaderError, KeyError) as error:
        raise CheckError(f"{lib_path}: slew thresholds: {error}") from error
    if thresholds["rise"] != thresholds["fall"]:
        raise CheckError(f"{lib_path}: rise and fall slew thresholds differ, which this check does not measure")
    steps = run_sequence(entry["cell"], corner, thresholds["rise"] + (derate,), entry["sequence"], drive, leakage)
    written, parts = [], []
    for step in steps:
        energy, named = booked(tables, step, drive["load"], corner.vdd)
        written.append(energy)
        parts.append(named)
    measured, total, share = compare(steps, written)
    return {"name": entry["name"], "cell": entry["cell"].name, "corner": corner.name, "steps": steps,
            "written": written, "parts": parts, "measured": measured, "library": total, "share": share}


# REPORT

def report(rows, path):
    lines = ["# Closed sequences", "",
             "Each closed input sequence (config/sequences.toml) runs in one ngspice deck, every input behind its "
             "drive's buffer and capacitor, every output at the drive's load. A step's energy is the supply's over "
             "its window by `.measure integ`, less the leakage of the state that it ends in (the check's own holds). "
             "The library books a step as the input group that its when selects before the edge, at the slew "
             "measured at the pin, plus the output group of each output that moves (its when selected after the "
             "edge) at that slew and the load, plus half of C V^2 for each output edge. The sequence's sums agree "
             "within 5 % of the ngspice energy or 0.5 fJ an edge, whichever is larger.", "",
             "| sequence | cell | corner | drive | steps | ngspice (fJ) | library (fJ) | share |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['cell']} | {row['corner']} | {row['drive']} | {len(row['steps'])} | "
                     f"{row['measured'] * 1e15:.2f} | {row['library'] * 1e15:.2f} | {row['share']:.2f} |")
    for row in rows:
        lines += ["", f"## {row['name']}, {row['corner']}, drive {row['drive']}", "",
                  "| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |", "| --- | --- | --- | --- | --- | --- |"]
        for number, (step, written, parts) in enumerate(zip(row["steps"], row["written"], row["parts"])):
            lines.append(f"| {number} | {step['pin']} {step['sense']} | {step['slew'] * 1e12:.1f} | "
                         f"{step['energy'] * 1e15:.2f} | {written * 1e15:.2f} | {'; '.join(parts)} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.sequence_power")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--sequences", default=str(SEQUENCES))
    arguments = parser.parse_args(argv)
    rows = []
    try:
        corners = load_corners(arguments.corners)
        drives, sequences = read_sequences(arguments.sequences)
        engine.start_worker(arguments.root, "sequence_power")
        for corner_name, names, kept in plans.read(arguments.plan):
            corner = corners[corner_name]
            lib_path = Path(arguments.root) / "build" / "lib" / corner.name / f"{corner.library}.lib"
            for name in names:
                chosen = [entry for entry in sequences if entry["cell"].name == name]
                if not chosen:
                    continue
                if "hidden_power" in kept.get(name, ()):
                    print(f"sequence_power: {name} at {corner.name} is built without hidden power; not run")
                    continue
                for entry in chosen:
                    leakage = visited_holds(entry["cell"], corner, entry["sequence"])
                    for drive_name, drive in drives.items():
                        row = check_sequence(lib_path, corner, entry, drive, leakage)
                        row["drive"] = drive_name
                        rows.append(row)
        if not rows:
            raise CheckError("no sequence ran")
        report(rows, Path(arguments.root) / "build" / "checks" / "sequence_power.md")
    except Exception as error:
        print(f"sequence_power: ERROR: {error}")
        return 2
    lines, failed = verdict(rows)
    print("\n".join(lines))
    return 1 if failed else 0


def verdict(rows):
    """A FAIL line for each sequence beyond its bound and a summary naming the worst: (lines, failed)."""
    if not rows:
        raise CheckError("no sequence ran")
    beyond = [row for row in rows if row["share"] > 1.0]
    lines = [f"sequence_power: FAIL: {row['name']} {row['cell']} {row['corner']} drive {row['drive']}: library "
             f"{row['library'] * 1e15:.2f} fJ, ngspice {row['measured'] * 1e15:.2f} fJ, {row['share']:.2f} of the "
             "bound" for row in beyond]
    top = max(rows, key=lambda row: row["share"])
    lines.append(f"sequence_power: {len(rows)} sequences, worst {top['share']:.2f} of its bound ({top['name']} at "
                 f"{top['corner']}, drive {top['drive']}); {len(beyond)} beyond 5 % or 0.5 fJ an edge: "
                 f"{'FAIL' if beyond else 'PASS'}")
    return lines, bool(beyond)


if __name__ == "__main__":
    raise SystemExit(main())
