import re

import pytest

from cellcornerpower import build, cli, plan
from checks.pending import PendingError
from cellcornerpower.cells import load_cell
from cellcornerpower.liberty import cell_model


def test_without_names_parts_by_cell_and_corner(cases):
    assert plan.without(cases / "plan_without.toml") == {("sg13g2_lgcp_1", "typ"): {"constraints", "hidden_power"}}
    assert [entry[:2] for entry in plan.read(cases / "plan_without.toml")] == [
        ("typ", ["sg13g2_dfrbp_1", "sg13g2_lgcp_1"]), ("mission_low", ["sg13g2_lgcp_1"])]


@pytest.mark.parametrize("without, words", [
    ('{sg13g2_lgcp_1 = ["tables"]}', "without takes a list"),
    ('{sg13g2_lgcp_1 = []}', "without takes a list"),
    ('{sg13g2_lgcp_1 = "constraints"}', "without takes a list"),
    ('{sg13g2_dfrbp_1 = ["constraints"]}', "does not build it"),
    ('["constraints"]', "without = {CELL = [PART, ...]}"),
])
def test_bad_without_fails(without, words, tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(f'[[library]]\ncorner = "typ"\ncells = ["sg13g2_lgcp_1"]\nwithout = {without}\n')
    with pytest.raises(plan.PlanError, match=words.replace("[", r"\[").replace("{", r"\{")):
        plan.read(path)


def test_unknown_key_of_an_entry_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text('[[library]]\ncorner = "typ"\ncells = ["sg13g2_lgcp_1"]\nwithuot = {}\n')
    with pytest.raises(plan.PlanError, match="unknown key withuot"):
        plan.read(path)


def test_phases_leave_out_only_the_named_parts():
    kinds = lambda stages: [spec["kind"] for stage in stages for spec in stage]
    _, whole = build.phases("sg13g2_lgcp_1", "typ")
    _, part = build.phases("sg13g2_lgcp_1", "typ", skip=frozenset({"constraints"}))
    _, bare = build.phases("sg13g2_lgcp_1", "typ", skip=frozenset({"constraints", "hidden_power"}))
    assert "constraint" in kinds(whole) and "hidden" in kinds(whole)
    assert "constraint" not in kinds(part) and "hidden" in kinds(part)
    assert "constraint" not in kinds(bare) and "hidden" not in kinds(bare)
    assert [k for k in kinds(whole) if k not in ("constraint", "hidden")] == kinds(bare)


def test_parts_kept_out_must_stand_in_the_pending_list(tmp_path):
    kept = {("sg13g2_lgcp_1", "typ"): frozenset({"constraints"})}
    pending = tmp_path / "pending"
    pending.write_text("# rows\nmission:sample:sg13g2_lgcp_1/typ/hidden_power  another part\n")
    assert plan.unlisted(kept, pending) == ["mission:sample:sg13g2_lgcp_1/typ/constraints"]
    pending.write_text("mission:sample:sg13g2_lgcp_1/typ/constraints  for the CI's time\n")
    assert plan.unlisted(kept, pending) == []


@pytest.mark.parametrize("text", [None, "mission:sample:sg13g2_lgcp_1/typ/constraints\n",
                                  "mission:sample:sg13g2_lgcp_1/typ/constraints  for the CI's time\nno key here\n"],
                         ids=["missing list", "row without a reason", "garbled row after the listed one"])
def test_missing_or_garbled_pending_list_fails(tmp_path, text):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    with pytest.raises(PendingError, match=str(pending)):
        plan.unlisted({("sg13g2_lgcp_1", "typ"): frozenset({"constraints"})}, pending)


@pytest.mark.parametrize("where, project", [("config/own.toml", True), ("config/nested/own.toml", True),
                                            ("own.toml", False), ("plans/config.toml", False)])
def test_project_plans_are_those_under_config(tmp_path, where, project):
    assert plan.is_project_plan(tmp_path / where, tmp_path) == project
    assert plan.is_project_plan(cli.ROOT / "config" / "sample.toml", tmp_path)


def test_write_refuses_a_kept_out_part_that_is_not_listed(tmp_path, corners):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("mission:sample:sg13g2_lgcp_1/typ/hidden_power  another part\n")
    with pytest.raises(SystemExit, match="mission:sample:sg13g2_lgcp_1/typ/constraints"):
        cli.write(tmp_path, [("typ", ["sg13g2_lgcp_1"])], corners,
                  without={("sg13g2_lgcp_1", "typ"): frozenset({"constraints"})})


def test_writer_needs_every_constraint_case_unless_they_are_left_out(typ_header, corners):
    cell = load_cell("sg13g2_lgcp_1")
    with pytest.raises(ValueError, match="no results for the constraint cases"):
        cell_model(cell, {}, typ_header, None, corners["typ"])
    # past the constraint check, the empty results fail at the leakage
    with pytest.raises(KeyError, match="leakage"):
        cell_model(cell, {}, typ_header, None, corners["typ"], {"constraints"})


def test_writer_leaves_out_one_constraint_table_and_needs_the_others(typ_header, corners):
    from cellcornerpower.liberty import constraint_timings
    results = {"constraint-hold_falling-D-fall": {"case": "hold_falling-D-fall", "pin": "D", "related_pin": "GATE",
                                                  "timing_type": "hold_falling", "sense": "fall", "index_1": [1e-9],
                                                  "index_2": [1e-9], "values": [[1e-12]]},
               "constraint-hold_falling-D-rise": {"case": "hold_falling-D-rise", "pin": "D", "related_pin": "GATE",
                                                  "timing_type": "hold_falling", "sense": "rise", "index_1": [1e-9],
                                                  "index_2": [1e-9], "values": [[2e-12]]}}
    kept = constraint_timings(results, "D", typ_header, {"hold_falling-D-fall"})
    assert [table["name"] for group in kept for table in group["tables"]] == ["rise_constraint"]
    whole = constraint_timings(results, "D", typ_header)
    assert sorted(table["name"] for group in whole for table in group["tables"]) == ["fall_constraint",
                                                                                     "rise_constraint"]
    # a table missing from the results is refused unless the left-out list names it
    cell = load_cell("sg13g2_dlhq_1")
    with pytest.raises(ValueError, match="setup_falling-D-rise"):
        cell_model(cell, dict(results), typ_header, None, corners["typ"], {"constraint:hold_falling-D-fall"})


def synthetic_results(cell, header):
    """Job results of a one-arc cell with every table at made-up values: enough for the writer."""
    slews = [value * header.time_scale for value in header.grid("delay", 1)]
    arc = cell.arcs[0]
    results = {"leakage": {"states": [{"when": when, "power": 1e-10} for when, _ in cell.leakage]},
               "capacitance": {"pins": {pin: {"capacitance": 2e-15, "rise_capacitance": 2e-15,
                                              "fall_capacitance": 2e-15} for pin in cell.inputs}}}
    for row, slew in enumerate(slews):
        values = [1e-12 * (row + 1) * (column + 1) for column in range(7)]
        results[f"row-{arc.name}-{row}"] = {
            "row": row, "index_slew": {"rise": slew, "fall": slew},
            "outputs": {out: {key: values for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                      "rise_energy", "fall_energy")} for out in arc.outputs}}
        if len(arc.variants) > 1:
            results[f"row-{arc.name}-{row}"]["side_energies"] = {
                str(variant): {out: {"rise_energy": values, "fall_energy": values} for out in arc.outputs}
                for variant in range(len(arc.variants))}
    return results


@pytest.mark.parametrize("left, timings, powers", [
    (set(), 1, 1),
    ({"timing:GCLK/CLK"}, 0, 1),
    ({"output_power"}, 1, 0),
])
def test_writer_leaves_out_a_timing_group_or_the_output_power_by_name(typ_header, corners, left, timings, powers):
    from cellcornerpower.kit import open_kit
    cell = load_cell("sg13g2_lgcp_1")
    model = cell_model(cell, synthetic_results(cell, typ_header), typ_header, open_kit(), corners["cold"],
                       {"constraints", "hidden_power"} | left)
    gclk = next(pin for pin in model["pins"] if pin["name"] == "GCLK")
    assert (len(gclk["timings"]), len(gclk["powers"])) == (timings, powers)


@pytest.mark.parametrize("left", ["timing:GCLK/GATE", "timing:GCLK/CLK ", "constraint:hold_falling-D-fall",
                                  "output power"])
def test_writer_refuses_a_left_out_name_that_matches_no_group(typ_header, corners, left):
    from cellcornerpower.kit import open_kit
    cell = load_cell("sg13g2_lgcp_1")
    with pytest.raises(ValueError, match=f"sg13g2_lgcp_1: {re.escape(left)} left out, but the cell description makes no such part"):
        cell_model(cell, synthetic_results(cell, typ_header), typ_header, open_kit(), corners["cold"],
                   {"constraints", "hidden_power", left})
