import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cellcornerpower import plan as plans
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.constraint import case_name, cases
from cellcornerpower.header import text_value
from cellcornerpower.liberty import absent_mission_cells, left_out, left_out_notes, lookup
from checks import power_unseen

REPOSITORY = Path(__file__).resolve().parents[1]
SAMPLES = REPOSITORY / "samples"
CORNERS = load_corners(REPOSITORY / "config" / "corners.toml")
MISSION = plans.read(REPOSITORY / "config" / "mission.toml")
RECORDED_CLOCK_GATE = REPOSITORY / "tests" / "cases" / "power_clock_gate_typ.json"


def listed_parts(corner, name, kind):
    """Names of the parts of one kind ("constraint", "timing") that the left-out list keeps out of a library."""
    return {arc.split(":", 1)[1] for listed, arc in left_out(corner) if listed == name and arc.startswith(f"{kind}:")}


def sample_path(corner_name):
    return SAMPLES / f"{CORNERS[corner_name].library}.lib"


def header_notes(path):
    comment = re.match(r"\s*/\*(.*?)\*/", path.read_text(), re.S)
    assert comment, f"{path.name} has no header comment"
    return [line.strip() for line in comment.group(1).splitlines() if line.strip()]


def cell_group(library, name):
    found = [group for group in library.get_groups("cell") if text_value(group.args[0]) == name]
    assert len(found) == 1, f"{len(found)} cells {name}"
    return found[0]


def written_constraints(cell):
    """{(pin, timing_type, related_pin, sense)} of the constraint tables written on the input pins."""
    found = set()
    for pin in cell.get_groups("pin"):
        if text_value(pin["direction"]) != "input":
            continue
        for timing in pin.get_groups("timing"):
            for sense in ("rise", "fall"):
                if timing.get_groups(f"{sense}_constraint"):
                    found.add((text_value(pin.args[0]), text_value(timing["timing_type"]),
                               text_value(timing["related_pin"]), sense))
    return found


def written_timings(cell):
    return {(text_value(pin.args[0]), text_value(timing["related_pin"]))
            for pin in cell.get_groups("pin") if text_value(pin["direction"]) == "output"
            for timing in pin.get_groups("timing")}


LIBRARIES = [(corner, name) for corner, names, _ in MISSION for name in names]


@pytest.fixture(scope="module")
def parsed():
    return {corner: parse_liberty(sample_path(corner).read_text()) for corner, _, _ in MISSION}


# EVERY PART THE DESCRIPTIONS MAKE

@pytest.mark.parametrize("corner, name", LIBRARIES)
def test_sample_holds_every_power_group_the_description_makes(corner, name):
    cell = load_cell(name)
    tables, _ = power_unseen.read_power(sample_path(corner), name)
    out = power_unseen.parts_out(name, left_out(corner), set())
    assert power_unseen.group_misses(cell, corner, tables, out) == []


@pytest.mark.parametrize("corner, name", LIBRARIES)
def test_sample_holds_every_constraint_table_the_description_makes(parsed, corner, name):
    cell = load_cell(name)
    out = listed_parts(corner, name, "constraint")
    described = {(case.pin, case.timing_type, case.related_pin, case.sense): case_name(case) for case in cases(cell)}
    written = written_constraints(cell_group(parsed[corner], name))
    assert sorted(table for key, table in described.items() if key not in written and table not in out) == []
    assert sorted(table for key, table in described.items() if key in written and table in out) == []
    assert written <= set(described)


@pytest.mark.parametrize("corner, name", LIBRARIES)
def test_sample_holds_every_timing_group_the_description_makes(parsed, corner, name):
    cell = load_cell(name)
    out = listed_parts(corner, name, "timing")
    described = {(output, arc.related_pin) for arc in cell.arcs for output in arc.outputs}
    written = written_timings(cell_group(parsed[corner], name))
    assert written == {key for key in described if f"{key[0]}/{key[1]}" not in out}


@pytest.mark.parametrize("corner", [corner for corner, _, _ in MISSION])
def test_sample_header_notes_agree_with_the_left_out_list(corner):
    held = next(names for name, names, _ in MISSION if name == corner)
    notes = header_notes(sample_path(corner))
    assert [note for note in notes if note.startswith("Left out:")] == left_out_notes(left_out(corner), set(), held)
    absent = ", ".join(absent_mission_cells(held))
    assert [note for note in notes if note.startswith("Not held")] == [
        f"Not held in this library: the mission's cells {absent}."]


# THE CLOCK GATE'S STEADY SIDE STATE

def test_sample_clock_gate_fall_at_typ_holds_the_steady_side_state():
    # the steady events of GCLK related CLK that checks/power_unseen measured at typ, recorded with the results
    record = json.loads(RECORDED_CLOCK_GATE.read_text())
    cell = load_cell(record["cell"])
    tables, _ = power_unseen.read_power(sample_path(record["corner"]), cell.name)
    rows, misses = power_unseen.output_rows(cell, record["corner"], tables, record["energies"])
    assert misses == []
    falls = [row for row in rows if row["class"] == "output fall power"]
    assert len(falls) == 36
    assert max(row["share"] for row in rows) <= 1.0


# TIMING AT SINGLE POINTS

RECORDED_TIMING = json.loads((REPOSITORY / "tests" / "cases" / "timing_points.json").read_text())["points"]
TIMING_POINTS = sorted({(p["cell"], p["corner"], p["related_pin"], p["output"], p["edge"], p["index_slew"], p["load"])
                        for p in RECORDED_TIMING})


@pytest.mark.parametrize("key", TIMING_POINTS,
                         ids=[f"{key[1]}-{key[2]}-{key[3]}-{key[4]}-{key[6] * 1e15:g}fF" for key in TIMING_POINTS])
def test_timing_table_agrees_with_a_direct_run(key):
    # a table without when must time the slowest side state, each figure at its own run's pin slew
    from checks import timing_between
    cell, corner, related, output, edge = key[:5]
    runs = [p for p in RECORDED_TIMING
            if (p["cell"], p["corner"], p["related_pin"], p["output"], p["edge"], p["index_slew"], p["load"]) == key]
    tables = timing_between.read_timing(sample_path(corner), cell)[(output, related)]
    for name, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
        slowest = max(runs, key=lambda p: p[figure])
        table = tables[name]
        written = lookup(table["index_1"], table["index_2"], table["values"], slowest["pin_slew"] * 1e9,
                         slowest["load"] * 1e12)
        error, share = timing_between.error_of(slowest[figure] * 1e9, written)
        assert share <= 1.0, (f"{name}: {written * 1e3:.2f} ps written against {slowest[figure] * 1e12:.2f} ps in "
                              f"ngspice ({slowest['side_state'] or 'its one side state'}), {error:.2f} ps "
                              f"({share:.2f} of the bound)")


RECORDED_CONSTRAINTS = json.loads((REPOSITORY / "tests" / "cases" / "constraint_points.json").read_text())["points"]


@pytest.mark.parametrize("point", RECORDED_CONSTRAINTS,
                         ids=[f"{p['corner']}-{p['case']}" for p in RECORDED_CONSTRAINTS])
def test_constraint_table_agrees_with_a_fresh_search(point):
    # a table that misses at the centre of a grid cell after its last round is left out, listed, and not compared
    from checks import constraint_unseen
    tables = [table for table in constraint_unseen.read_tables(sample_path(point["corner"]), point["cell"])
              if (table["pin"], table["related_pin"], table["timing_type"], table["sense"])
              == (point["pin"], point["related_pin"], point["timing_type"], point["sense"])]
    if point["case"] in listed_parts(point["corner"], point["cell"], "constraint"):
        assert tables == [], f"{point['case']} is left out but written"
        return
    assert len(tables) == 1, f"{len(tables)} tables of {point['case']}"
    written = constraint_unseen.table_value(tables[0], (point["constrained"] * 1e9, point["related"] * 1e9))
    error, share = constraint_unseen.error_of(point["value"] * 1e9, written)
    assert share <= 1.0, (f"{written * 1e3:.2f} ps written against {point['value'] * 1e12:.2f} ps searched, "
                          f"{error:.2f} ps ({share:.2f} of the bound)")


# A RESET WHILE CLK IS HIGH, THE WHOLE CLOSED SEQUENCE

def test_reset_while_clk_is_high_closes_against_ngspice(worker):
    # from CLK, D and Q high: RESET_B fall, RESET_B rise, CLK fall (the master's reload), CLK rise
    from checks import sequence_power
    drives, sequences = sequence_power.read_sequences()
    entry = next(entry for entry in sequences if entry["name"] == "reset_clk_high_d_high")
    corner = CORNERS["typ"]
    leakage = sequence_power.visited_holds(entry["cell"], corner, entry["sequence"])
    row = sequence_power.check_sequence(sample_path("typ"), corner, entry, drives["edges"], leakage)
    edges = [f"{step['pin']} {step['sense']} {step['energy'] * 1e15:.2f} against {written * 1e15:.2f} fJ"
             for step, written in zip(row["steps"], row["written"])]
    assert row["share"] <= 1.0, (f"library {row['library'] * 1e15:.2f} fJ against ngspice {row['measured'] * 1e15:.2f}"
                                 f" fJ, {row['share']:.2f} of the bound; by edge, ngspice against library: "
                                 + "; ".join(edges))
