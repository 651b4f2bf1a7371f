from pathlib import Path

import pytest

from checks import kit_power as check

REPOSITORY = Path(__file__).resolve().parents[1]


# OUTPUT POWER

def test_convention_transform_at_one_point_by_hand():
    # 51.03 fJ event, other output at 23.4 fF, 1.2 V: 51.03 + 0.5 * 23.4 * 1.44 = 51.03 + 16.848 fJ
    assert check.like_for_like(51.03e-15, 23.4e-15, 1.2) == pytest.approx(67.878e-15, abs=1e-21)


def test_single_output_adds_nothing():
    assert check.like_for_like(8.0e-15, 0.0, 1.0) == 8.0e-15


def test_shipped_zero_cannot_be_compared():
    with pytest.raises(check.CheckError):
        check.relative_error(1e-15, 0.0)


def test_shipped_tables_read_in_joules(cases):
    tables = check.kit_tables(cases / "power_written.lib", "case_cell", 1e-12)
    assert tables[("Y", "A", "rise")][1][1] == pytest.approx(0.05e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, cell", [("power_garbled.lib", "case_cell"), ("power_written.lib", "nokit_cell"),
                                        ("no_such.lib", "case_cell")])
def test_missing_or_garbled_shipped_table_fails(cases, name, cell):
    with pytest.raises(check.CheckError):
        check.kit_tables(cases / name, cell, 1e-12)


def test_one_output_table_as_written_at_one_point_by_hand(cases):
    shipped = check.kit_tables(cases / "kit_shipped.lib", "gated", 1e-12)
    # shipped rise 10, 20 / 30, 50 fJ; ours 12, 20 / 27, 60 fJ: 20 %, 0 %, 10 %, 20 %
    ours = {("Y", "B", "", "rise"): [[12e-15, 20e-15], [27e-15, 60e-15]]}

    errors, rows = check.output_errors(ours, shipped, "gated")

    assert errors == pytest.approx([0.2, 0.0, 0.1, 0.2], abs=1e-12)
    assert [row[-1] for row in rows] == pytest.approx([0.1, 0.15], abs=1e-12)


def test_output_table_of_another_shape_fails(cases):
    shipped = check.kit_tables(cases / "kit_shipped.lib", "gated", 1e-12)
    with pytest.raises(check.CheckError, match="shipped one"):
        check.output_errors({("Y", "B", "", "fall"): [[1e-15, 2e-15, 3e-15]]}, shipped, "gated")


def test_output_table_the_kit_lacks_fails(cases):
    shipped = check.kit_tables(cases / "kit_shipped.lib", "gated", 1e-12)
    with pytest.raises(check.CheckError, match="related to A"):
        check.output_errors({("Y", "A", "", "rise"): [[1e-15]]}, shipped, "gated")


# HIDDEN POWER

def gated_cell():
    from cellcornerpower.cells import cell_from_dict
    return cell_from_dict({"name": "gated", "group": "statetable",
                           "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                    "Y": {"direction": "output", "state_function": "IQ"}},
                           "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]}})


OURS = {("B", "!A & !Y"): {"rise": [4e-15, 5e-15, 6e-15], "fall": [8e-15, 9e-15, 10e-15]},
        ("B", "!A & Y"): {"rise": [5e-15, 5e-15, 5e-15], "fall": [9.4e-15, 9e-15, 9e-15]},
        ("B", "A"): {"rise": [3.3e-15, 3e-15, 3e-15], "fall": [3e-15, 3e-15, 3e-15]}}


def test_hidden_mean_at_one_point_by_hand(cases):
    shipped = check.kit_hidden(cases / "kit_shipped.lib", "gated", 1e-12)

    pairs = check.hidden_pairs(gated_cell(), shipped, OURS)

    # shipped !A at the first slew: (4 + 8) / 2 = 6 fJ; ours in !A & Y: (5 + 9.4) / 2 = 7.2 fJ, 20 % over.
    # shipped A * Y holds a scalar 0 rise, read as 0 at every slew: (0 + 6) / 2 = 3 fJ; ours in A: (3.3 + 3) / 2 =
    # 3.15 fJ, 5 % over. The group without when sits beside groups with a when on B and is not compared
    found = {(group["when"], when): (theirs, mine) for group, when, theirs, mine in pairs}
    assert sorted(found) == [("!A", "!A & !Y"), ("!A", "!A & Y"), ("(A * Y)", "A")]
    theirs, mine = found[("!A", "!A & Y")]
    assert theirs[0] == pytest.approx(6e-15, abs=1e-24) and mine[0] == pytest.approx(7.2e-15, abs=1e-24)
    assert check.relative_error(mine[0], theirs[0]) == pytest.approx(0.2, abs=1e-12)
    theirs, mine = found[("(A * Y)", "A")]
    assert theirs == pytest.approx([3e-15] * 3, abs=1e-24) and mine[0] == pytest.approx(3.15e-15, abs=1e-24)
    assert check.relative_error(mine[0], theirs[0]) == pytest.approx(0.05, abs=1e-12)


def test_group_without_when_counts_on_every_state_only_where_its_pin_has_no_when(cases):
    shipped = check.kit_hidden(cases / "kit_shipped.lib", "gated", 1e-12)
    every = set(range(len(check.cell_states(gated_cell()))))

    assert check.shipped_states(gated_cell(), shipped)[2] == set()
    assert check.repeats(shipped[2], shipped)
    alone = [shipped[2]]
    assert check.shipped_states(gated_cell(), alone) == [every]
    assert not check.repeats(alone[0], alone)
    # alone, it meets every one of our groups on B: 6 fJ against our A's 3.15 fJ at the first slew, 47.5 % under
    found = {when: (theirs, mine) for _, when, theirs, mine in check.hidden_pairs(gated_cell(), alone, OURS)}
    assert sorted(found) == ["!A & !Y", "!A & Y", "A"]
    assert check.relative_error(found["A"][1][0], found["A"][0][0]) == pytest.approx(0.475, abs=1e-12)


def test_shipped_mean_of_zero_is_listed_not_compared():
    # the shipped sg13g2_dllrq_1 RESET_B when (!D * GATE_N * !Q) at its last slew: rise 0.073173 fJ, fall -0.073173
    mean = check.edge_mean({"rise": [0.073173e-15], "fall": [-0.073173e-15]}, 1)
    errors, cancelled = check.hidden_errors([0.02e-15, 1.1e-15], mean + [1e-15])
    assert mean == [0.0]
    assert cancelled == [0] and errors == pytest.approx([0.1], abs=1e-12)


def test_missing_edge_counts_as_zero_and_halves():
    assert check.edge_mean({"fall": [2.0, 4.0]}, 2) == [1.0, 2.0]


def test_hidden_pairs_of_unequal_length_fail():
    shipped = [{"pin": "B", "when": "!A", "tables": {"rise": [1.0, 2.0], "fall": [1.0, 2.0]}}]
    with pytest.raises(check.CheckError, match="points"):
        check.hidden_pairs(gated_cell(), shipped, OURS)


def test_garbled_shipped_when_fails():
    shipped = [{"pin": "B", "when": "!A &", "tables": {"rise": [1.0] * 3, "fall": [1.0] * 3}}]
    with pytest.raises(check.CheckError):
        check.hidden_pairs(gated_cell(), shipped, OURS)


@pytest.mark.parametrize("name", ["kit_shipped_garbled.lib", "no_such.lib"])
def test_missing_or_garbled_shipped_hidden_table_fails(cases, name):
    with pytest.raises(check.CheckError):
        check.kit_hidden(cases / name, "gated", 1e-12)


def test_shipped_hidden_table_short_of_its_index_fails(cases, tmp_path):
    path = tmp_path / "short.lib"
    path.write_text((cases / "kit_shipped.lib").read_text().replace('values ("0.004, 0.005, 0.006")',
                                                                    'values ("0.004, 0.005")', 1))
    with pytest.raises(check.CheckError, match="2 values on 3 slews"):
        check.kit_hidden(path, "gated", 1e-12)


def test_contradicting_groups_listed_with_ours(monkeypatch, cases):
    monkeypatch.setattr(check, "CONTRADICTED", (("gated", "B", "!A", ("fall",)),))
    shipped = check.kit_hidden(cases / "kit_shipped.lib", "gated", 1e-12)

    listed = check.contradicted(gated_cell(), shipped, OURS)

    assert [(pin, edge, when, [w for w, _ in mine]) for pin, edge, when, _, mine in listed] == [
        ("B", "fall", "!A", ["!A & !Y", "!A & Y"])]
    assert listed[0][3] == pytest.approx([8e-15, 9e-15, 10e-15], abs=1e-24)
    assert check.contradicted(gated_cell(), shipped, None)[0][4] is None


def test_contradicting_group_the_kit_lacks_fails(monkeypatch, cases):
    monkeypatch.setattr(check, "CONTRADICTED", (("gated", "B", "A & !Y", ("fall",)),))
    shipped = check.kit_hidden(cases / "kit_shipped.lib", "gated", 1e-12)
    with pytest.raises(check.CheckError, match="0 groups"):
        check.contradicted(gated_cell(), shipped, OURS)


# EACH CELL ITS OWN MEDIAN

def test_median_limit():
    assert check.cell_median([0.1, 0.349, 0.9]) == 0.349
    assert check.cell_median([]) is None


@pytest.mark.parametrize("order", [("sg13g2_dlhq_1", "sg13g2_lgcp_1"), ("sg13g2_lgcp_1", "sg13g2_dlhq_1")])
def test_each_cell_judged_by_its_own_median_in_both_orders(order):
    # pooled, the hidden errors read 0.34 and pass; lgcp alone reads 0.40 and fails, dlhq alone 0.10
    errors = {"sg13g2_dlhq_1": {"output": [0.1], "hidden": [0.05, 0.1, 0.34]},
              "sg13g2_lgcp_1": {"output": [0.2], "hidden": [0.34, 0.40, 0.9]}}
    by_cell = {name: errors[name] for name in order}

    misses, verdicts = check.judge_cells(by_cell, set(), set())

    assert verdicts == {"sg13g2_dlhq_1": "PASS", "sg13g2_lgcp_1": "FAIL"}
    assert misses == ["sg13g2_lgcp_1 hidden power: median 40.0 %, beyond 35 %"]


@pytest.mark.parametrize("order", [(0.1, 0.9), (0.9, 0.1)])
def test_a_worse_cell_is_not_hidden_by_a_better_one(order):
    by_cell = {f"cell{index}": {"output": [value] * 3, "hidden": [0.1]} for index, value in enumerate(order)}
    misses, _ = check.judge_cells(by_cell, set(), set())
    assert misses == [f"cell{order.index(0.9)} output power: median 90.0 %, beyond 35 %"]


@pytest.mark.parametrize("median, passes", [(0.3501, False), (0.35, True), (0.3499, True)])
def test_a_cell_just_past_the_limit_fails(median, passes):
    by_cell = {"sg13g2_dlhq_1": {"output": [0.1, median, 0.9], "hidden": [0.1]}}
    misses, verdicts = check.judge_cells(by_cell, set(), set())
    assert (misses == []) is passes
    assert verdicts["sg13g2_dlhq_1"] == ("PASS" if passes else "FAIL")


def test_an_empty_gated_set_fails():
    by_cell = {"sg13g2_dlhq_1": {"output": [0.1], "hidden": []}}
    misses, verdicts = check.judge_cells(by_cell, set(), set())
    assert misses == ["sg13g2_dlhq_1 hidden power: written, but no point was compared"]
    assert verdicts["sg13g2_dlhq_1"] == "FAIL"


def test_left_out_or_unmeasured_parts_are_not_gated_here():
    by_cell = {"sg13g2_dlhq_1": {"output": [0.9], "hidden": []}, "sg13g2_lgcp_1": {"output": [0.1], "hidden": []}}
    misses, _ = check.judge_cells(by_cell, {("sg13g2_dlhq_1", "output_power"), ("sg13g2_dlhq_1", "hidden_power")},
                                  {"sg13g2_lgcp_1"})
    assert misses == []


# LEFT-OUT PARTS MEASURED AGAIN

def entry(cell="sg13g2_dlhq_1", part="hidden_power", error="36.9 %"):
    value, unit = error.split()
    return {"cell": cell, "corner": "typ", "arc": part, "gate": "checks/kit_power, median at most 35 %",
            "error": error, "error_value": float(value), "error_unit": unit}


@pytest.mark.parametrize("median, words", [(0.35, "within 35 %: write it"), (0.3510, None), (0.3690, None),
                                           (None, "no point was compared")])
def test_left_out_part_that_now_passes_fails(median, words):
    miss = check.judge(entry(), median)
    assert miss is None if words is None else words in miss


@pytest.mark.parametrize("median, moved", [(0.4752 + 1e-6, True), (0.4752 - 1e-6, False),
                                           (0.3888 - 1e-6, True), (0.3888 + 1e-6, False)])
def test_left_out_error_moved_by_a_tenth_fails(median, moved):
    # 43.2 % stated: a tenth is 4.32 points, so 38.88 % to 47.52 % stands
    miss = check.judge(entry("sg13g2_dfrbp_1", error="43.2 %"), median)
    assert (miss is not None) is moved
    if moved:
        assert "more than a tenth of 43.2 % away" in miss


def test_measured_again_by_the_cell_own_median():
    gated = {("sg13g2_dlhq_1", "hidden_power"): entry(),
             ("sg13g2_dllrq_1", "hidden_power"): entry("sg13g2_dllrq_1", error="41.2 %"),
             ("sg13g2_dllrq_1", "output_power"): entry("sg13g2_dllrq_1", "output_power", "256.7 %"),
             ("sg13g2_dfrbp_1", "hidden_power"): entry("sg13g2_dfrbp_1", error="43.2 %"),
             ("sg13g2_lgcp_1", "hidden_power"): entry("sg13g2_lgcp_1", error="52.8 %")}
    # pooled, the two latches' hidden power would read 0.38; each alone, dlhq now passes and dllrq stands
    by_cell = {"sg13g2_dlhq_1": {"output": [0.3], "hidden": [0.2, 0.3, 0.34]},
               "sg13g2_dllrq_1": {"output": [2.5, 2.6, 2.567], "hidden": [0.40, 0.412, 0.45]},
               "sg13g2_lgcp_1": {"output": [1.6], "hidden": []}}
    again, unmade = check.measure_again(gated, by_cell, {"sg13g2_lgcp_1"})
    judged = {(e["cell"], e["arc"]): (round(median, 4), miss) for e, median, miss in again}
    assert judged[("sg13g2_dlhq_1", "hidden_power")][0] == 0.3
    assert "write it" in judged[("sg13g2_dlhq_1", "hidden_power")][1]
    assert judged[("sg13g2_dllrq_1", "hidden_power")] == (0.412, None)
    assert judged[("sg13g2_dllrq_1", "output_power")] == (2.567, None)
    assert sorted((e["cell"], why) for e, why in unmade) == [
        ("sg13g2_dfrbp_1", "the plan builds no sg13g2_dfrbp_1 at typ"),
        ("sg13g2_lgcp_1", "the plan builds sg13g2_lgcp_1 without hidden power")]


def test_left_out_part_made_but_not_compared_fails():
    again, _ = check.measure_again({("sg13g2_dlhq_1", "hidden_power"): entry()},
                                   {"sg13g2_dlhq_1": {"output": [0.3], "hidden": []}}, set())
    assert again[0][1] is None and "no point was compared" in again[0][2]


LIST = """[[left_out]]
cell = "sg13g2_dlhq_1"
corner = "typ"
arc = "hidden_power"
gate = "checks/kit_power, hidden power median against the shipped typ tables at most 35 %"
error = "36.9 %"

[[left_out]]
cell = "sg13g2_dlhq_1"
corner = "typ"
arc = "constraint:hold_falling-D-fall"
gate = "checks/constraint_unseen, 5 % or 2 ps at two unseen points a table"
error = "2.16 ps"
"""


def test_gate_entries_are_the_hidden_and_output_power_at_typ(tmp_path):
    path = tmp_path / "left_out.toml"
    path.write_text(LIST)
    assert list(check.gate_entries(path)) == [("sg13g2_dlhq_1", "hidden_power")]
    assert set(check.gate_entries()) >= {("sg13g2_dllrq_1", "output_power")}


@pytest.mark.parametrize("old, new, words", [
    ('error = "36.9 %"\n', "", "cannot read the left-out list"),
    ('error = "36.9 %"', 'error = ""', "cannot read the left-out list"),
    ('error = "36.9 %"', 'error = "0.37 fJ"', "is not ps or %"),
    ('error = "36.9 %"', 'error = "2.16 ps"', "is not a median in %"),
    ('corner = "typ"\narc = "hidden_power"', 'corner = "mission_low"\narc = "hidden_power"', "gate of hidden"),
    ('gate = "checks/kit_power, hidden', 'gate = "checks/power_unseen, hidden', "gate of hidden"),
])
def test_an_entry_without_its_figure_or_off_this_gate_fails(tmp_path, old, new, words):
    assert old in LIST
    path = tmp_path / "left_out.toml"
    path.write_text(LIST.replace(old, new))
    with pytest.raises(check.CheckError, match=words):
        check.gate_entries(path)


# THE CHECK THAT CANNOT RUN

@pytest.mark.parametrize("name, words", [("no_such.lib", "no readable header"),
                                         ("header_garbled.lib", "no readable header"),
                                         ("header_typ.lib", "no cell sg13g2_dfrbp_1"),
                                         ("kit_typ_garbled.lib", "fall_power is garbled")])
def test_missing_or_garbled_shipped_library_is_an_error(cases, tmp_path, capsys, name, words):
    code = check.main(["--plan", str(REPOSITORY / "config" / "sample.toml"), "--root", str(tmp_path),
                       "--shipped", str(cases / name)])
    out = capsys.readouterr().out
    assert code == 2
    assert out.startswith("kit_power: ERROR: ") and words in out
