import importlib.util
import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from checks import power_unseen as check
from cellcornerpower.cells import Sequence, load_cell
from cellcornerpower.drivers import Driver
from cellcornerpower.experiments import power_check

LOAD = 100e-15
REPOSITORY = Path(__file__).resolve().parent.parent
CASES_DIR = REPOSITORY / "tests" / "cases"
FAULTS = REPOSITORY / "tests" / "faults"


# WRITTEN LIBRARY

def test_tables_and_leakage_are_read_in_si_units(cases):
    tables, leakage = check.read_power(cases / "power_written.lib", "case_cell")
    rise = tables[("Y", "A", "", "rise")]
    assert rise["index_1"] == pytest.approx([0.1e-9, 0.4e-9], rel=1e-9, abs=0)
    assert rise["index_2"] == pytest.approx([1e-15, 100e-15], rel=1e-9, abs=0)
    assert rise["values"][1][1] == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    assert [group["value"] for group in leakage] == pytest.approx([10e-12, 20e-12], rel=1e-9, abs=0)


@pytest.mark.parametrize("name, cell", [("power_garbled.lib", "case_cell"), ("power_written.lib", "other_cell"),
                                        ("no_such.lib", "case_cell")])
def test_garbled_or_missing_library_fails(cases, name, cell):
    with pytest.raises(check.CheckError):
        check.read_power(cases / name, cell)



@pytest.mark.parametrize("name, cell, words", [
    ("power_hidden_repeated_when.lib", "gated", "B has two internal_power groups with when '!A'"),
    ("power_repeated_group.lib", "case_cell", "Y has two internal_power groups related to A")],
    ids=["hidden_when", "output_related_pin"])
def test_repeated_group_on_one_pin_fails(cases, name, cell, words):
    with pytest.raises(check.CheckError, match=re.escape(words)):
        check.read_power(cases / name, cell)


def test_repeated_when_stops_the_check_on_its_error_path(tmp_path, capsys):
    library = tmp_path / "build" / "lib" / "mission_low" / "sg13g2_seq_typ_1p00V_25C.lib"
    library.parent.mkdir(parents=True)
    text = (CASES_DIR / "power_hidden_repeated_when.lib").read_text()
    library.write_text(text.replace("cell (gated)", "cell (sg13g2_lgcp_1)"))
    plan = tmp_path / "plan.toml"
    plan.write_text('[[library]]\ncorner = "mission_low"\ncells = ["sg13g2_lgcp_1"]\n')

    assert check.main(["--plan", str(plan), "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().out.splitlines() == [
        f"power_unseen: ERROR: {library}: sg13g2_lgcp_1 B has two internal_power groups with when '!A'"]


@pytest.mark.parametrize("plan", ["plan_garbled.toml", "no_such_plan.toml", "sample"])
def test_garbled_plan_or_missing_library_stops_the_check_on_its_error_path(plan, tmp_path, capsys):
    path = REPOSITORY / "config" / "sample.toml" if plan == "sample" else CASES_DIR / plan
    assert check.main(["--plan", str(path), "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().out.startswith("power_unseen: ERROR: ")


# POINTS AND BOUND

def test_midpoints_cover_every_interval_the_last_included():
    points = check.unseen_points([1.0, 4.0, 16.0], [1.0, 9.0])
    assert points == [(2.0, 3.0), (8.0, 3.0)]


def test_random_points_repeat_and_stay_inside():
    first = check.unseen_points([1.0, 16.0], [1.0, 9.0], seed=3)
    assert first == check.unseen_points([1.0, 16.0], [1.0, 9.0], seed=3)
    assert all(1.0 <= slew <= 16.0 and 1.0 <= load <= 9.0 for slew, load in first)


@pytest.mark.parametrize("measured, written, inside", [
    (100e-15, 104.9e-15, True), (100e-15, 105.1e-15, False),      # 5 % of the measured energy
    (4e-15, 4.49e-15, True), (4e-15, 4.51e-15, False),            # 0.5 fJ where that is larger
    (105.1e-15, 100e-15, True), (104.9e-15, 110.2e-15, False)])
def test_bound_is_five_percent_or_half_a_femtojoule(measured, written, inside):
    _, share = check.error_of(measured, written)
    assert (share <= 1.0) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_in_either_order(order):
    rows = [{"share": 0.3, "name": "a"}, {"share": 0.7, "name": "b"}][::order]
    assert check.worst(rows)["name"] == "b"


def test_no_rows_fails():
    with pytest.raises(check.CheckError):
        check.worst([])


# STATES OF THE WRITTEN WHEN STRINGS

GROUPS = [{"when": "!A & !Y", "value": 1.0}, {"when": "!A & Y", "value": 2.0}, {"when": "A", "value": 3.0}]


def test_each_state_finds_its_one_group():
    assert check.state_group(GROUPS, {"A": 0, "Y": 1})["value"] == 2.0
    assert check.state_group(GROUPS, {"A": 1, "Y": 0})["value"] == 3.0


@pytest.mark.parametrize("groups", [GROUPS + [{"when": "A & Y", "value": 4.0}], GROUPS[1:]],
                         ids=["overlap", "gap"])
def test_when_states_that_are_no_partition_fail(groups):
    with pytest.raises(check.CheckError, match="partition"):
        for levels in ({"A": 0, "Y": 0}, {"A": 1, "Y": 1}):
            check.state_group(groups, levels)


def test_garbled_when_fails():
    with pytest.raises(check.CheckError):
        check.state_group([{"when": "A &", "value": 1.0}], {"A": 1})


# THE CHECK'S OWN DECK

def test_check_deck_gives_c_vdd_squared_a_cycle(worker, corners, case_cell):
    cell = case_cell("testswitch")
    corner = corners["typ"]
    sequence = Sequence({"A": 0}, [], [{"A": 1}, {"A": 0}])
    times = [1e-9, 3e-9, 5e-9]
    results = power_check.run_check(cell, corner, "plain load", sequence, {"A": Driver(1, 0.0)}, {"Y": LOAD}, times,
                                    [".measure tran cycle integ i(Vcell) from=0.9e-9 to=5e-9",
                                     ".measure tran rising integ i(Vcell) from=1e-9 to=3e-9"])
    assert corner.vdd * results["cycle"] == pytest.approx(LOAD * corner.vdd ** 2, rel=0.01, abs=0)
    assert corner.vdd * results["rising"] == pytest.approx(LOAD * corner.vdd ** 2, rel=0.01, abs=0)


def test_window_energy_less_the_load_is_near_zero(worker, corners, case_cell):
    cell = case_cell("testswitch")
    corner = corners["typ"]
    sequence = Sequence({"A": 0}, [{"A": 1}, {"A": 0}], [{"A": 1}, {"A": 0}])
    leakage = [{"when": "!A", "supply_power": 0.0}, {"when": "A", "supply_power": 0.0}]
    for sense in ("rise", "fall"):
        found = power_check.window_energies(cell, corner, sequence, {"A": Driver(1, 0.0)}, {"Y": LOAD}, "A",
                                            sense, 30e-12, leakage)
        assert [edges for _, edges, _ in found] == [{"Y": sense}]
        assert abs(found[0][2]) < 0.002 * LOAD * corner.vdd ** 2


# HIDDEN POWER

GATED = {"name": "gated", "group": "statetable",
         "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                  "Y": {"direction": "output", "state_function": "IQ"}},
         "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]},
         "hidden": [{"pin": "B", "when": "!A", "initial": "A=0 B=0", "lead": [], "steps": ["B=1", "B=0"]},
                    {"pin": "B", "when": "A", "rise": "none", "fall": "none",
                     "reference": {"rise": "!A", "fall": "!A"}}]}


def gated_cell():
    from cellcornerpower.cells import cell_from_dict
    return cell_from_dict(GATED)


def test_hidden_tables_are_read_in_si_units(cases):
    tables, _ = check.read_power(cases / "power_hidden.lib", "gated")
    rise = tables[("B", "", "!A", "rise")]
    assert rise["index_1"] == pytest.approx([0.1e-9, 0.4e-9, 1.6e-9], rel=1e-9, abs=0)
    assert rise["values"] == pytest.approx([2e-15, 3e-15, 7e-15], rel=1e-9, abs=0)
    assert tables[("B", "", "A", "fall")]["values"] == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("name", ["power_hidden_no_when.lib", "power_hidden_garbled.lib",
                                  "power_hidden_missing_fall.lib"])
def test_garbled_hidden_groups_fail(cases, name):
    with pytest.raises(check.CheckError):
        check.read_power(cases / name, "gated")


def measured(when_levels, sense, slew, energy):
    return {"pin": "B", "when": "!A", "sense": sense, "slew": slew, "energy": energy, "levels": when_levels}


def gated_expected(rise=2.33e-15, fall=4.33e-15):
    return check.hidden_expected(gated_cell(), [measured({"A": 0, "B": 0, "Y": 0}, "rise", 0.2e-9, rise),
                                                measured({"A": 0, "B": 1, "Y": 0}, "fall", 0.2e-9, fall)])


def gated_tables(cases, booked=(2e-15, 3e-15, 7e-15)):
    """The case's tables with the booked state A holding the rise energy of its reference !A on both senses."""
    tables, _ = check.read_power(cases / "power_hidden.lib", "gated")
    for sense in ("rise", "fall"):
        tables[("B", "", "A", sense)]["values"] = list(booked) if sense == "rise" else [4e-15, 5e-15, 9e-15]
    return tables


def test_hidden_value_off_the_grid_and_in_the_last_interval():
    table = {"index_1": [1.0, 4.0, 16.0], "values": [2.0, 3.0, 7.0]}
    assert check.hidden_value(table, 2.0) == pytest.approx(2.0 + 1.0 / 3.0, rel=1e-9, abs=0)
    assert check.hidden_value(table, 10.0) == pytest.approx(5.0, rel=1e-9, abs=0)
    with pytest.raises(check.CheckError):
        check.hidden_value(table, 17.0)


def test_each_hidden_group_meets_the_edge_of_its_state(cases):
    rows, misses = check.hidden_rows(gated_cell(), "typ", gated_tables(cases), gated_expected(), ["B"])

    assert (len(rows), misses) == (4, [])
    assert all(row["share"] < 1.0 for row in rows)
    assert {row["pin"] for row in rows} == {"B '!A'", "B 'A'"}


def test_booked_state_holds_its_reference_not_zero(cases):
    # the booked state A written as zeros, the rule before reference states: its reference !A meets them
    tables = gated_tables(cases, booked=(0.0, 0.0, 0.0))

    rows, _ = check.hidden_rows(gated_cell(), "typ", tables, gated_expected(), ["B"])

    missed = [row for row in rows if row["share"] > 1.0]
    assert [(row["pin"], row["class"], row["related"]) for row in missed] == [("B 'A'", "hidden B rise", "'!A'")]
    assert missed[0]["measured"] == pytest.approx(2.33e-15, rel=1e-12, abs=0)


def test_hidden_label_of_another_state_meets_that_state(cases):
    # the writer's label '!A' on the data of A: the edge of state !A meets other energies and misses
    tables = gated_tables(cases, booked=(9e-15, 9e-15, 9e-15))
    for sense in ("rise", "fall"):
        tables[("B", "", "!A", sense)], tables[("B", "", "A", sense)] = (tables[("B", "", "A", sense)],
                                                                         tables[("B", "", "!A", sense)])

    rows, _ = check.hidden_rows(gated_cell(), "typ", tables, gated_expected(), ["B"])

    assert max(row["share"] for row in rows if row["pin"] == "B '!A'") > 1.0


def test_hidden_state_without_its_fresh_reference_fails():
    found = [measured({"A": 0, "B": 0, "Y": 0}, "rise", 0.2e-9, 2.33e-15)]
    found[0]["when"] = "A & Y"
    with pytest.raises(check.CheckError, match="no fresh edge of '!A'"):
        check.hidden_expected(gated_cell(), found)


def test_written_hidden_states_that_are_no_partition_fail(cases):
    tables, _ = check.read_power(cases / "power_hidden.lib", "gated")
    for sense in ("rise", "fall"):
        tables[("B", "", "A & Y", sense)] = tables.pop(("B", "", "A", sense))

    with pytest.raises(check.CheckError, match="not one"):
        check.hidden_groups(tables, gated_cell(), "B")


def test_check_steps_are_full_only_where_measured_or_an_output_moves():
    from cellcornerpower.cells import load_cell, predicted_outputs
    cell = load_cell("sg13g2_dfrbp_1")
    sequence = next(arc for arc in cell.arcs if arc.name == "CLK_Q").variants[0]
    # lead RESET_B=1; steps CLK=1 (Q rises), CLK=0, D=0, CLK=1 (Q falls), CLK=0, D=1
    predicted = predicted_outputs(cell, sequence)
    slew, load = 600e-12, 200e-15
    times = power_check.step_times(sequence, predicted, "CLK", slew, load, [1, 4])
    lengths = [round((b - a) * 1e12, 3) for a, b in zip(times, times[1:])]
    full = round((power_check.SETTLE + 4 * slew + 25e-9 / 1e-12 * load) * 1e12, 3)
    clock = round((power_check.SETTLE + 4 * slew) * 1e12, 3)
    side = round((power_check.SETTLE + 4 * 50e-12) * 1e12, 3)
    first = round((power_check.SETTLE + 4 * 50e-12 + 25e-9 / 1e-12 * load) * 1e12, 3)
    # the lead's outputs are new, so it settles the load too; CLK falls and D edges only settle their own edge
    assert lengths == [first, full, clock, side, full, clock, side]
    assert times[0] == power_check.START


def test_check_step_that_moves_an_output_unmeasured_stays_full():
    from cellcornerpower.cells import load_cell, predicted_outputs
    cell = load_cell("sg13g2_dfrbp_1")
    sequence = next(arc for arc in cell.arcs if arc.name == "CLK_Q").variants[0]
    predicted = predicted_outputs(cell, sequence)
    # only the second CLK rise measured: the first still moves Q and keeps its full length
    times = power_check.step_times(sequence, predicted, "CLK", 100e-12, 50e-15, [4])
    lengths = [b - a for a, b in zip(times, times[1:])]
    assert lengths[1] == pytest.approx(lengths[4], rel=1e-12, abs=0)
    assert lengths[2] < lengths[1]



# GROUPS THE DESCRIPTION MAKES

def test_dropped_hidden_group_misses(cases):
    tables, _ = check.read_power(cases / "power_hidden_dropped.lib", "gated")
    assert check.group_misses(gated_cell(), "mission_low", tables, set()) == [
        "gated mission_low hidden power B when '!A' is missing from the library"]


@pytest.mark.parametrize("left, kept", [({("gated", "hidden_power")}, ()), (set(), frozenset({"hidden_power"}))],
                         ids=["left_out", "built_without"])
def test_hidden_power_left_out_or_built_without_is_not_missing(cases, left, kept):
    tables, _ = check.read_power(cases / "power_hidden_none.lib", "gated")
    out = check.parts_out("gated", left, kept)

    assert out == {"hidden_power"}
    assert check.group_misses(gated_cell(), "typ", tables, out) == []
    assert len(check.group_misses(gated_cell(), "typ", tables, set())) == 2


def test_parts_of_other_cells_or_other_kinds_are_not_out():
    left = {("other", "hidden_power"), ("gated", "constraint:hold_rising-B-rise"), ("gated", "timing:Y/A")}
    assert check.parts_out("gated", left, frozenset({"constraints"})) == set()
    assert check.parts_out("gated", {("gated", "output_power")}, ()) == {"output_power"}


def test_hidden_group_written_although_left_out_misses(cases):
    tables, _ = check.read_power(cases / "power_hidden_dropped.lib", "gated")
    assert check.group_misses(gated_cell(), "typ", tables, {"hidden_power"}) == [
        "gated typ hidden power B when 'A' is written, but its cell's hidden power is left out or built without"]


def clock_gate_tables(drop=(), add=()):
    cell = load_cell("sg13g2_lgcp_1")
    keys = [("GCLK", "CLK", "")] + [(entry.pin, "", entry.when) for entry in cell.hidden] + list(add)
    return cell, {key + (edge,): {} for key in keys if key not in drop for edge in ("rise", "fall")}


def test_every_described_group_written_passes():
    cell, tables = clock_gate_tables()
    assert check.group_misses(cell, "mission_low", tables, set()) == []


@pytest.mark.parametrize("out, misses", [
    (set(), ["sg13g2_lgcp_1 typ output power GCLK related CLK is missing from the library"]),
    ({"output_power"}, [])], ids=["written", "left_out"])
def test_dropped_output_group_misses_unless_left_out(out, misses):
    cell, tables = clock_gate_tables(drop=[("GCLK", "CLK", "")])
    assert check.group_misses(cell, "typ", tables, out) == misses


def test_group_the_description_does_not_make_misses():
    cell, tables = clock_gate_tables(add=[("GATE", "", "CLK")])
    assert check.group_misses(cell, "typ", tables, set()) == [
        "sg13g2_lgcp_1 typ hidden power GATE when 'CLK' is written, but the cell description makes no such group"]


def test_present_group_of_a_pin_with_a_dropped_group_is_still_compared(cases):
    tables, _ = check.read_power(cases / "power_hidden_dropped.lib", "gated")
    expected = check.hidden_expected(gated_cell(), [measured({"A": 0, "B": 0, "Y": 0}, "rise", 0.2e-9, 1.0e-15)])

    rows, misses = check.hidden_rows(gated_cell(), "typ", tables, expected, ["B"])

    # 1 fJ measured on the reference !A against the zeros written in A, past 0.5 fJ
    assert [row["share"] for row in rows] == pytest.approx([2.0], rel=1e-9, abs=0)
    assert misses == ["gated typ hidden fall power B when 'A' selects no state that the cell description books"]


# MISS LINES

CASE_CELL = {"name": "case_cell", "group": "statetable",
             "pins": {"A": {"direction": "input"}, "Y": {"direction": "output", "state_function": "IQ"}},
             "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]},
             "arc": [{"name": "A_Y", "related_pin": "A", "timing_type": "combinational", "sense": "both",
                      "outputs": ["Y"], "book": "Y",
                      "variant": [{"initial": "A=0", "lead": [], "steps": ["A=1", "A=0"]}]}]}


def case_energy(share_of_written, edge="rise"):
    from cellcornerpower.cells import cell_from_dict
    tables, _ = check.read_power(CASES_DIR / "power_written.lib", "case_cell")
    table = tables[("Y", "A", "", "rise")]
    written = check.lookup(table["index_1"], table["index_2"], table["values"], 0.2e-9, 50e-15)
    return cell_from_dict(CASE_CELL), tables, event("A_Y", "Y", "A", edge, 0.2e-9, 50e-15,
                                                    written / (1.0 + share_of_written), {"Y": edge},
                                                    {"A": int(edge == "rise"), "Y": int(edge == "rise")})


def event(arc, output, related, edge, slew, load, energy, edges, levels, variant=0, minimum=1e-15):
    return {"arc": arc, "output": output, "related_pin": related, "variant": variant, "edge": edge, "slew": slew,
            "load": load, "minimum": minimum, "energy": energy, "edges": edges, "levels": levels}


@pytest.mark.parametrize("off, inside", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_output_point_just_past_the_bound_either_way_misses(off, inside):
    cell, tables, energy = case_energy(off)
    rows, misses = check.output_rows(cell, "typ", tables, [energy], hidden_written=False)
    assert (rows[0]["share"] <= 1.0, misses) == (inside, [])


def test_output_miss_line_names_the_point_and_both_figures():
    cell, tables, energy = case_energy(0.06)
    rows, _ = check.output_rows(cell, "typ", tables, [energy], hidden_written=False)
    assert check.miss_line(rows[0]) == ("power_unseen: FAIL: case_cell typ output rise power Y related A at 200.0 ps, "
                                        "50.00 fF: written 23.2660 fJ, measured 21.9491 fJ, 1.20 of the bound")


def test_measured_edge_without_its_table_misses():
    cell, tables, energy = case_energy(0.0, edge="fall")
    del tables[("Y", "A", "", "fall")]
    rows, misses = check.output_rows(cell, "typ", tables, [energy, energy], hidden_written=False)
    assert (rows, misses) == ([], ["case_cell typ output fall power Y related A has no fall_power, where the cell "
                                   "makes that edge"])


# EVENT TOTALS

FEMTO = 1e-15
NANO = 1e-9


def output_group(values, index_1=(0.1 * NANO, 0.4 * NANO), index_2=(1 * FEMTO, 100 * FEMTO)):
    return {"index_1": list(index_1), "index_2": list(index_2),
            "values": [[value * FEMTO for value in row] for row in values]}


def hidden_group(values, index_1=(0.1 * NANO, 0.4 * NANO, 1.6 * NANO)):
    return {"index_1": list(index_1), "values": [value * FEMTO for value in values]}


def clock_gate_written(reference=(2.0, 3.0, 7.0), drop=(), own=(5.0, 5.0, 5.0)):
    """GCLK related CLK and the hidden groups of CLK as a library of sg13g2_lgcp_1 might hold them."""
    tables = {("GCLK", "CLK", "", "rise"): output_group([[10.0, 20.0], [30.0, 40.0]]),
              ("GCLK", "CLK", "", "fall"): output_group([[12.0, 14.0], [16.0, 18.0]])}
    groups = {"!GATE & !GCLK": reference, "GATE & !GCLK": own, "GCLK": (6.0, 6.0, 6.0)}
    for when, values in groups.items():
        for sense in ("rise", "fall"):
            if when not in drop:
                tables[("CLK", "", when, sense)] = hidden_group(values)
    return tables


def test_event_total_is_the_output_table_plus_the_group_before_the_edge():
    cell = load_cell("sg13g2_lgcp_1")
    # by hand at 0.2 ns (a third into the slew interval) and 20 fF (19/99 into the load interval):
    # GCLK rise 10 + 20/3 + 10 * 19/99 fJ, CLK rise in GATE & !GCLK, the state before the edge, 2 + 1/3 fJ
    hand = (10.0 + 20.0 / 3.0 + 10.0 * 19.0 / 99.0 + 2.0 + 1.0 / 3.0) * FEMTO
    found = event("CLK_GCLK", "GCLK", "CLK", "rise", 0.2 * NANO, 20 * FEMTO, hand * 1.04, {"GCLK": "rise"},
                  {"CLK": 1, "GATE": 1, "GCLK": 1})

    rows, misses = check.output_rows(cell, "mission_low", clock_gate_written(own=(2.0, 3.0, 7.0)), [found])

    assert misses == []
    assert rows[0]["written"] == pytest.approx(hand, rel=1e-9, abs=0)
    assert rows[0]["share"] == pytest.approx(0.04 / 1.04 / 0.05, rel=1e-6, abs=0)
    assert rows[0]["related"] == "GCLK rise at the load + CLK 'GATE & !GCLK'"


def test_event_total_takes_the_group_before_the_edge_not_the_reference_state():
    # as OpenSTA does: GATE & !GCLK, the state before the edge, raised by 1 fJ moves the written total by 1 fJ;
    # the reference state's group is not read, since it may carry a reload booked on its own edges
    cell = load_cell("sg13g2_lgcp_1")
    found = event("CLK_GCLK", "GCLK", "CLK", "rise", 0.2 * NANO, 20 * FEMTO, 20 * FEMTO, {"GCLK": "rise"},
                  {"CLK": 1, "GATE": 1, "GCLK": 1})
    low, _ = check.output_rows(cell, "mission_low", clock_gate_written(), [found])
    high, _ = check.output_rows(cell, "mission_low", clock_gate_written(own=(6.0, 6.0, 6.0)), [found])
    moved, _ = check.output_rows(cell, "mission_low", clock_gate_written(reference=(3.0, 4.0, 8.0)), [found])
    assert high[0]["written"] - low[0]["written"] == pytest.approx(1 * FEMTO, rel=1e-9, abs=0)
    assert moved[0]["written"] == low[0]["written"]


def test_missing_group_before_the_edge_fails():
    cell = load_cell("sg13g2_lgcp_1")
    found = event("CLK_GCLK", "GCLK", "CLK", "fall", 0.2 * NANO, 20 * FEMTO, 20 * FEMTO, {"GCLK": "fall"},
                  {"CLK": 0, "GATE": 1, "GCLK": 0})

    rows, misses = check.output_rows(cell, "mission_low", clock_gate_written(drop=["GCLK"]), [found])

    assert rows == []
    assert misses == ["sg13g2_lgcp_1 mission_low output fall power GCLK related CLK: 0 written hidden-power groups "
                      "of CLK select the state before the event, CLK=1 GATE=1 GCLK=1, not one"]


def test_without_hidden_power_the_output_table_holds_the_whole_event():
    cell = load_cell("sg13g2_lgcp_1")
    hand = (10.0 + 20.0 / 3.0 + 10.0 * 19.0 / 99.0) * FEMTO
    found = event("CLK_GCLK", "GCLK", "CLK", "rise", 0.2 * NANO, 20 * FEMTO, hand, {"GCLK": "rise"},
                  {"CLK": 1, "GATE": 1, "GCLK": 1})
    rows, misses = check.output_rows(cell, "typ", clock_gate_written(drop=["!GATE & !GCLK"]), [found],
                                     hidden_written=False)
    assert (rows[0]["written"], misses) == (pytest.approx(hand, rel=1e-9, abs=0), [])


def flip_flop_written():
    tables = {("Q", "CLK", "", "rise"): output_group([[20.0, 30.0], [40.0, 50.0]]),
              ("Q", "CLK", "", "fall"): output_group([[21.0, 31.0], [41.0, 51.0]]),
              ("Q_N", "CLK", "", "rise"): output_group([[1.0, 11.0], [3.0, 13.0]]),
              ("Q_N", "CLK", "", "fall"): output_group([[2.0, 12.0], [4.0, 14.0]])}
    cell = load_cell("sg13g2_dfrbp_1")
    for entry in cell.hidden:
        if entry.pin == "CLK":
            values = (8.0, 9.0, 10.0) if entry.when == "D & RESET_B & !Q" else (1.0, 1.0, 1.0)
            for sense in ("rise", "fall"):
                tables[("CLK", "", entry.when, sense)] = hidden_group(values)
    return cell, tables


@pytest.mark.parametrize("target", ["Q", "Q_N"])
def test_two_outputs_add_the_other_at_the_smallest_load(target):
    cell, tables = flip_flop_written()
    # CLK rise with D high: Q rises, Q_N falls; the group of the state before it, D & RESET_B & !Q, holds 8 + 1/3 fJ
    # at 0.2 ns
    u, v = 1.0 / 3.0, 19.0 / 99.0
    at_load = {"Q": 20.0 + 20.0 * u + 10.0 * v, "Q_N": 2.0 + 2.0 * u + 10.0 * v}
    at_minimum = {"Q": 20.0 + 20.0 * u, "Q_N": 2.0 + 2.0 * u}
    other = "Q_N" if target == "Q" else "Q"
    hand = (at_load[target] + at_minimum[other] + 8.0 + 1.0 / 3.0) * FEMTO
    edge = "rise" if target == "Q" else "fall"
    found = event("CLK_Q", target, "CLK", edge, 0.2 * NANO, 20 * FEMTO, hand, {"Q": "rise", "Q_N": "fall"},
                  {"CLK": 1, "D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0})

    rows, misses = check.output_rows(cell, "typ", tables, [found])

    assert misses == []
    assert rows[0]["written"] == pytest.approx(hand, rel=1e-9, abs=0)
    assert rows[0]["related"] == (f"{target} {edge} at the load + {other} {'fall' if other == 'Q_N' else 'rise'} "
                                  "at the smallest load + CLK 'D & RESET_B & !Q'")


def test_two_outputs_without_the_other_table_miss():
    cell, tables = flip_flop_written()
    del tables[("Q_N", "CLK", "", "fall")]
    found = event("CLK_Q", "Q", "CLK", "rise", 0.2 * NANO, 20 * FEMTO, 1e-14, {"Q": "rise", "Q_N": "fall"},
                  {"CLK": 1, "D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0})
    rows, misses = check.output_rows(cell, "typ", tables, [found])
    assert rows == []
    assert misses == ["sg13g2_dfrbp_1 typ output rise power Q related CLK: Q_N, which switches with it, has no "
                      "fall_power, where the cell makes that edge"]


RESET_SIDES = {"!CLK & D & !RESET_B": 10.0, "CLK & D & !RESET_B": 20.0, "!CLK & !D & !RESET_B": 30.0,
               "CLK & !D & !RESET_B": 40.0}


def reset_written(apart=True):
    cell = load_cell("sg13g2_dfrbp_1")
    tables = {}
    for when, value in RESET_SIDES.items() if apart else [("", 10.0)]:
        tables[("Q", "RESET_B", when, "fall")] = output_group([[value, value], [value, value]])
        tables[("Q_N", "RESET_B", when, "rise")] = output_group([[1.0, 1.0], [1.0, 1.0]])
    for entry in cell.hidden:
        if entry.pin == "RESET_B":
            for sense in ("rise", "fall"):
                tables[("RESET_B", "", entry.when, sense)] = hidden_group((0.5, 0.5, 0.5))
    return cell, tables


@pytest.mark.parametrize("variant, levels, when", [
    (0, {"CLK": 0, "D": 1}, "!CLK & D & !RESET_B"), (1, {"CLK": 1, "D": 1}, "CLK & D & !RESET_B"),
    (3, {"CLK": 1, "D": 0}, "CLK & !D & !RESET_B")])
def test_side_state_meets_the_group_that_its_levels_select(variant, levels, when):
    cell, tables = reset_written()
    found = event("RESET_B_Q", "Q", "RESET_B", "fall", 0.2 * NANO, 20 * FEMTO, 1e-14, {"Q": "fall", "Q_N": "rise"},
                  dict(levels, RESET_B=0, Q=0, Q_N=1), variant=variant)
    cleared = {("RESET_B_Q", 3, round(0.2 * NANO, 18)): (7.0 * FEMTO, "less CLK fall")}

    rows, misses = check.output_rows(cell, "typ", tables, [found], cleared=cleared)

    assert misses == []
    assert rows[0]["written"] == pytest.approx((RESET_SIDES[when] + 1.0 + 0.5) * FEMTO, rel=1e-9, abs=0)
    # the RESET_B fall with CLK high and D low clears the master's pending reload and gives it back
    assert rows[0]["measured"] == pytest.approx((10.0 - (7.0 if variant == 3 else 0.0)) * FEMTO, rel=1e-12, abs=0)
    assert rows[0]["point"] == (f"sg13g2_dfrbp_1 typ output fall power Q related RESET_B when '{when}' at 200.0 ps, "
                                "20.00 fF")


@pytest.mark.parametrize("share, inside", [(0.999, True), (1.001, False)])
def test_side_state_that_clears_is_held_to_its_event_less_the_extra(share, inside):
    cell, tables = reset_written()
    # written 40 + 1 + 0.5 fJ; the event less the extra 5 % of it away, either side of the bound
    expected = 41.5 * FEMTO / (1 + 0.05 * share)
    found = event("RESET_B_Q", "Q", "RESET_B", "fall", 0.2 * NANO, 20 * FEMTO, expected + 8.0 * FEMTO,
                  {"Q": "fall", "Q_N": "rise"}, {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0, "Q_N": 1}, variant=3)

    rows, misses = check.output_rows(cell, "typ", tables, [found],
                                     cleared={("RESET_B_Q", 3, round(0.2 * NANO, 18)): (8.0 * FEMTO, "less CLK fall")})

    assert misses == []
    assert rows[0]["share"] == pytest.approx(share, rel=1e-9)
    assert (rows[0]["share"] <= 1.0) == inside


def test_side_state_that_clears_without_its_fresh_extra_misses():
    cell, tables = reset_written()
    found = event("RESET_B_Q", "Q", "RESET_B", "fall", 0.2 * NANO, 20 * FEMTO, 41.5 * FEMTO,
                  {"Q": "fall", "Q_N": "rise"}, {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0, "Q_N": 1}, variant=3)

    rows, misses = check.output_rows(cell, "typ", tables, [found],
                                     cleared={("RESET_B_Q", 3, 0.3 * NANO): (8.0 * FEMTO, "less CLK fall")})

    assert rows == []
    assert misses == ["sg13g2_dfrbp_1 typ output fall power Q related RESET_B: no fresh extra that its side state "
                      "clears at 200.0 ps"]


def test_cleared_extra_is_the_caused_clock_fall_less_its_reference():
    cell, found = flip_flop_fresh()
    energy = {(entry["pin"], entry["when"], entry["sense"]): entry["energy"] for entry in found}

    cleared = check.cleared_extras(cell, found)

    reload = energy[("CLK", "!D & RESET_B & Q", "fall")] - energy[("CLK", "!D & RESET_B & !Q", "fall")]
    assert list(cleared) == [("RESET_B_Q", 3, round(0.2 * NANO, 18))]
    assert cleared[("RESET_B_Q", 3, round(0.2 * NANO, 18))][0] == pytest.approx(reload, rel=1e-12, abs=0)


def test_cleared_extra_without_its_reference_edge_fails():
    cell, found = flip_flop_fresh()
    found = [entry for entry in found if (entry["pin"], entry["when"]) != ("CLK", "!D & RESET_B & !Q")]
    with pytest.raises(check.CheckError, match="no fresh CLK fall in '!D & RESET_B & !Q'"):
        check.cleared_extras(cell, found)


def test_reset_release_with_d_high_carries_the_reload_and_the_reset_gives_it_back():
    cell, found = flip_flop_fresh()
    energy = {(entry["pin"], entry["when"], entry["sense"]): entry["energy"] for entry in found}

    expected = {(entry["pin"], entry["when"], entry["sense"]): entry for entry in check.hidden_expected(cell, found)}

    reload = energy[("CLK", "D & RESET_B & !Q", "fall")] - energy[("CLK", "D & RESET_B & Q", "fall")]
    for pin, when in (("D", "CLK & RESET_B & !Q"), ("RESET_B", "!Q & CLK & D")):
        assert expected[(pin, when, "rise")]["energy"] == pytest.approx(energy[(pin, when, "rise")] + reload,
                                                                        rel=1e-12, abs=0)
        assert expected[(pin, when, "fall")]["energy"] == pytest.approx(energy[(pin, when, "fall")] - reload,
                                                                        rel=1e-12, abs=0)
    assert expected[("RESET_B", "!Q & CLK & !D", "rise")]["energy"] == energy[("RESET_B", "!Q & CLK & !D", "rise")]


def test_only_the_steady_side_state_meets_a_group_without_when():
    cell, tables = reset_written(apart=False)
    found = [event("RESET_B_Q", "Q", "RESET_B", "fall", 0.2 * NANO, 20 * FEMTO, 1.15e-14,
                   {"Q": "fall", "Q_N": "rise"}, {"CLK": int(variant % 2), "D": 1, "RESET_B": 0, "Q": 0, "Q_N": 1},
                   variant=variant) for variant in (1, 0)]

    rows, misses = check.output_rows(cell, "typ", tables, found)

    assert misses == []
    assert [row["point"] for row in rows] == ["sg13g2_dfrbp_1 typ output fall power Q related RESET_B at 200.0 ps, "
                                              "20.00 fF"]


def test_side_state_that_no_written_group_selects_misses():
    cell, tables = reset_written()
    for key in [key for key in tables if key[2] == "CLK & !D & !RESET_B"]:
        del tables[key]
    found = event("RESET_B_Q", "Q", "RESET_B", "fall", 0.2 * NANO, 20 * FEMTO, 1e-14, {"Q": "fall", "Q_N": "rise"},
                  {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0, "Q_N": 1}, variant=3)
    rows, misses = check.output_rows(cell, "typ", tables, [found])
    assert rows == []
    assert misses == ["sg13g2_dfrbp_1 typ output fall power Q related RESET_B has 0 groups whose when the side state "
                      "CLK=1 D=0 RESET_B=0 Q=0 Q_N=1 satisfies, not one"]


def test_side_state_groups_beside_a_group_without_when_miss():
    cell, tables = reset_written()
    tables[("Q", "RESET_B", "", "fall")] = output_group([[1.0, 1.0], [1.0, 1.0]])
    misses = check.group_misses(cell, "typ", tables, {"hidden_power"})
    assert "sg13g2_dfrbp_1 typ output power Q related RESET_B when '!CLK & D & !RESET_B' is written beside a group " \
           "without when" in misses


# EXTRAS BOOKED ON ANOTHER EDGE

def flip_flop_fresh(slew=0.2 * NANO):
    return clock_gate_fresh(slew, "sg13g2_dfrbp_1")


def clock_gate_fresh(slew=0.2 * NANO, name="sg13g2_lgcp_1"):
    """Fresh hidden edges of a cell, sg13g2_lgcp_1 unless named, at one slew, a different energy for every state and
    sense."""
    cell = load_cell(name)
    found = []
    for number, entry in enumerate(cell.hidden):
        for sense in ("rise", "fall"):
            if sense in entry.booked:
                continue
            steps = power_check.edge_steps(entry.sequence, entry.pin, sense)
            found.append({"pin": entry.pin, "when": entry.when, "sense": sense, "slew": slew,
                          "energy": (number + 1 + (0.5 if sense == "fall" else 0.0)) * FEMTO,
                          "levels": power_check.edge_state(cell, entry.sequence, steps[0])})
    return cell, found


def test_caused_reload_goes_on_the_edge_that_caused_it():
    cell, found = clock_gate_fresh()
    energy = {(entry["pin"], entry["when"], entry["sense"]): entry["energy"] for entry in found}

    expected = {(entry["pin"], entry["when"], entry["sense"]): entry for entry in check.hidden_expected(cell, found)}

    reload = energy[("CLK", "GATE & !GCLK", "fall")] - energy[("CLK", "!GATE & !GCLK", "fall")]
    assert expected[("GATE", "CLK & !GCLK", "rise")]["energy"] == pytest.approx(
        energy[("GATE", "CLK & !GCLK", "rise")] + reload, rel=1e-12, abs=0)
    assert expected[("GATE", "CLK & !GCLK", "fall")]["energy"] == pytest.approx(
        energy[("GATE", "CLK & !GCLK", "fall")] - reload, rel=1e-12, abs=0)
    # the CLK fall that reloads holds only its reference
    assert expected[("CLK", "GATE & !GCLK", "fall")]["energy"] == energy[("CLK", "!GATE & !GCLK", "fall")]
    assert expected[("CLK", "GATE & !GCLK", "rise")]["energy"] == energy[("CLK", "!GATE & !GCLK", "rise")]
    assert expected[("CLK", "GCLK", "fall")]["energy"] == energy[("CLK", "!GATE & !GCLK", "fall")]
    assert expected[("GATE", "!CLK", "rise")]["energy"] == energy[("GATE", "!CLK", "rise")]


def side_extra_events(slew, steady, changed):
    """Fresh CLK_GCLK events at the smallest load, the steady side state and GATE falling while CLK is high."""
    levels = {"CLK": 0, "GATE": 1, "GCLK": 0}
    return [event("CLK_GCLK", "GCLK", "CLK", edge, slew, FEMTO, energy, {"GCLK": edge}, levels, variant=variant)
            for variant, energies in ((0, steady), (1, changed)) for edge, energy in zip(("rise", "fall"), energies)]


def test_side_state_extra_goes_on_the_gate_fall_that_causes_it():
    cell, found = clock_gate_fresh()
    energy = {(entry["pin"], entry["when"], entry["sense"]): entry["energy"] for entry in found}
    events = side_extra_events(0.2 * NANO, (8.0 * FEMTO, 18.0 * FEMTO), (8.1 * FEMTO, 29.0 * FEMTO))

    extras = check.arc_extras(cell, events)
    expected = {(entry["pin"], entry["when"], entry["sense"]): entry
                for entry in check.hidden_expected(cell, found, extras)}

    assert list(extras) == [("GATE", "CLK & GCLK", "fall", 0.2 * NANO)]
    assert expected[("GATE", "CLK & GCLK", "fall")]["energy"] == pytest.approx(
        energy[("GATE", "CLK & GCLK", "fall")] + 11.1 * FEMTO, rel=1e-12, abs=0)
    # the GATE rise in the same state cancels the pending reload and gives it back
    assert expected[("GATE", "CLK & GCLK", "rise")]["energy"] == pytest.approx(
        energy[("GATE", "CLK & GCLK", "rise")] - 11.1 * FEMTO, rel=1e-12, abs=0)


def test_side_state_extra_is_none_where_the_output_is_written_per_side_state():
    cell, _ = clock_gate_fresh()
    events = side_extra_events(0.2 * NANO, (8.0 * FEMTO, 18.0 * FEMTO), (8.1 * FEMTO, 29.0 * FEMTO))
    assert check.arc_extras(cell, events, written_apart={"CLK_GCLK"}) == {}


def test_side_state_extra_without_its_steady_event_fails():
    cell, _ = clock_gate_fresh()
    events = side_extra_events(0.2 * NANO, (8.0 * FEMTO, 18.0 * FEMTO), (8.1 * FEMTO, 29.0 * FEMTO))[2:]
    with pytest.raises(check.CheckError, match="no steady"):
        check.arc_extras(cell, events)


def clock_gate_hidden_written(cell, expected, change=None):
    tables = {}
    for entry in expected:
        key = (entry["pin"], "", entry["when"], entry["sense"])
        value = entry["energy"] + (change[1] if change and change[0] == key else 0.0)
        tables[key] = {"index_1": [0.1 * NANO, 0.4 * NANO], "values": [value, value]}
    return tables


@pytest.mark.parametrize("change, missed", [
    (None, []), ((("GATE", "", "CLK & !GCLK", "rise"), -0.51 * FEMTO), ["GATE 'CLK & !GCLK'"]),
    ((("GATE", "", "CLK & GCLK", "fall"), 0.49 * FEMTO), [])])
def test_written_group_meets_its_window_plus_the_extra(change, missed):
    cell, found = clock_gate_fresh()
    events = side_extra_events(0.2 * NANO, (8.0 * FEMTO, 18.0 * FEMTO), (8.1 * FEMTO, 29.0 * FEMTO))
    expected = check.hidden_expected(cell, found, check.arc_extras(cell, events))
    tables = clock_gate_hidden_written(cell, expected, change)

    rows, misses = check.hidden_rows(cell, "mission_low", tables, expected, ["CLK", "GATE"])

    assert misses == []
    assert len(rows) == 12
    assert [row["pin"] for row in rows if row["share"] > 1.0] == missed


def test_hidden_and_leakage_miss_lines(cases):
    tables, leakage = check.read_power(cases / "power_hidden.lib", "gated")
    expected = check.hidden_expected(gated_cell(), [measured({"A": 0, "B": 0, "Y": 0}, "rise", 0.2e-9, 4e-15)])
    rows, _ = check.hidden_rows(gated_cell(), "mission_low", tables, expected[:1], ["B"])
    held = [{"when": "!A", "levels": {"A": 0, "B": 0, "Y": 0}, "power": 9e-12}]
    rows += check.leakage_rows(gated_cell(), "mission_low", leakage, held)

    assert [check.miss_line(row) for row in rows] == [
        "power_unseen: FAIL: gated mission_low hidden rise power B when '!A', edge of state '!A', at 200.0 ps: "
        "written 2.3333 fJ, measured 4.0000 fJ, 3.33 of the bound",
        "power_unseen: FAIL: gated mission_low leakage in state '!A': written 10.0000 pW, measured 9.0000 pW, "
        "2.22 of the bound"]



# THE RISE AND FALL SWAP

def patched_writer(tmp_path, patch):
    tree = tmp_path / "tree"
    (tree / "cellcornerpower").mkdir(parents=True)
    shutil.copy(REPOSITORY / "cellcornerpower" / "liberty.py", tree / "cellcornerpower")
    subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(tree), "-i", str(FAULTS / patch)], check=True,
                   capture_output=True)
    spec = importlib.util.spec_from_file_location("cellcornerpower.liberty_patched",
                                                  tree / "cellcornerpower" / "liberty.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock_gate_comparison(tmp_path, writer, header, corners):
    # the typ results and fresh events recorded by tests/cases/power_clock_gate_typ.py; typ holds no hidden power
    # of the clock gate, so each output table holds the whole event of the steady side state
    from cellcornerpower.kit import open_kit
    record = json.loads((CASES_DIR / "power_clock_gate_typ.json").read_text())
    cell = load_cell(record["cell"])
    path = tmp_path / "typ.lib"
    writer.write_library(path, corners["typ"], header, open_kit(), [(cell, record["results"])],
                         kept_out={(cell.name, "constraints"), (cell.name, "hidden_power")})
    tables, _ = check.read_power(path, cell.name)
    return check.output_rows(cell, "typ", tables, record["energies"], hidden_written=False)


def swap_says():
    faults = tomllib.loads((REPOSITORY / "signoff" / "sample_typ.toml").read_text())["fault"]
    return next(fault["says"] for fault in faults if fault["patch"].endswith("power_rise_fall_swapped.patch"))


def test_clock_gate_as_written_meets_its_measured_energies(tmp_path, typ_header, corners):
    from cellcornerpower import liberty
    rows, misses = clock_gate_comparison(tmp_path, liberty, typ_header, corners)
    assert misses == []
    assert len(rows) == 72
    assert max(row["share"] for row in rows) <= 1.0


def test_rise_and_fall_swap_misses_gclk_related_clk_on_the_fault_line(tmp_path, typ_header, corners):
    writer = patched_writer(tmp_path, "power_rise_fall_swapped.patch")
    rows, misses = clock_gate_comparison(tmp_path, writer, typ_header, corners)
    lines = [check.miss_line(row) for row in rows if row["share"] > 1.0]

    assert misses == []
    assert {(row["pin"], row["related_pin"]) for row in rows if row["share"] > 1.0} == {("GCLK", "CLK")}
    assert [line for line in lines if line.startswith(swap_says())] != []


def test_clearing_slews_are_the_arc_midpoints_to_the_attosecond():
    # the hidden pins' slews are rounded so, and a CLK fall job of one slew is one job name
    cell = load_cell("sg13g2_dfrbp_1")
    tables = {("Q", "RESET_B", "CLK & !D & !RESET_B", "fall"):
              output_group([[1.0, 1.0], [1.0, 1.0]], index_1=(0.0186 * NANO, 0.0966 * NANO))}
    assert check.clearing_slews(cell, {"RESET_B_Q"}, tables) == [
        ("CLK", "fall", [round(math.sqrt(0.0186 * NANO * 0.0966 * NANO), 18)])]
    assert check.clearing_slews(cell, set(), tables) == []
