import pytest

from checks import power_unseen as check
from cellcornerpower.cells import Sequence
from cellcornerpower.drivers import Driver
from cellcornerpower.experiments import power_check

LOAD = 100e-15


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
         "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]}}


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
    return {"pin": "B", "when": "stimulus", "sense": sense, "slew": slew, "energy": energy, "levels": when_levels}


def test_hidden_value_off_the_grid_and_in_the_last_interval():
    table = {"index_1": [1.0, 4.0, 16.0], "values": [2.0, 3.0, 7.0]}
    assert check.hidden_value(table, 2.0) == pytest.approx(2.0 + 1.0 / 3.0, rel=1e-9, abs=0)
    assert check.hidden_value(table, 10.0) == pytest.approx(5.0, rel=1e-9, abs=0)
    with pytest.raises(check.CheckError):
        check.hidden_value(table, 17.0)


def test_each_hidden_group_meets_the_edge_of_its_state(cases):
    tables, _ = check.read_power(cases / "power_hidden.lib", "gated")
    found = [measured({"A": 0, "B": 0, "Y": 0}, "rise", 0.2e-9, 2.33e-15),
             measured({"A": 0, "B": 1, "Y": 0}, "fall", 0.2e-9, 4.33e-15)]

    rows = check.hidden_rows(gated_cell(), tables, found)

    assert len(rows) == 2
    assert all(row["share"] < 1.0 for row in rows)
    assert {row["pin"] for row in rows} == {"B '!A'"}


def test_hidden_group_with_energy_but_no_stimulus_fails(cases):
    tables, _ = check.read_power(cases / "power_hidden.lib", "gated")
    tables[("B", "", "A", "rise")]["values"] = [1e-15, 1e-15, 1e-15]
    found = [measured({"A": 0, "B": 0, "Y": 0}, "rise", 0.2e-9, 2.33e-15),
             measured({"A": 0, "B": 1, "Y": 0}, "fall", 0.2e-9, 4.33e-15)]

    with pytest.raises(check.CheckError, match="not zero"):
        check.hidden_rows(gated_cell(), tables, found)


def test_hidden_label_of_another_state_meets_that_state(cases):
    # the writer's label '!A' on the data of A: the edge of state !A meets the zeros and misses
    tables, _ = check.read_power(cases / "power_hidden.lib", "gated")
    for sense in ("rise", "fall"):
        tables[("B", "", "!A", sense)]["values"] = [0.0, 0.0, 0.0]
    found = [measured({"A": 0, "B": 0, "Y": 0}, "rise", 0.2e-9, 2.33e-15)]

    rows = check.hidden_rows(gated_cell(), tables, found)

    assert max(row["share"] for row in rows) > 1.0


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
