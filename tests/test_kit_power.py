import pytest

from checks import kit_power as check


def test_convention_transform_at_one_point_by_hand():
    # 51.03 fJ event, other output at 23.4 fF, 1.2 V: 51.03 + 0.5 * 23.4 * 1.44 = 51.03 + 16.848 fJ
    assert check.like_for_like(51.03e-15, 23.4e-15, 1.2) == pytest.approx(67.878e-15, abs=1e-21)


def test_single_output_adds_nothing():
    assert check.like_for_like(8.0e-15, 0.0, 1.0) == 8.0e-15


@pytest.mark.parametrize("errors, inside", [([0.1, 0.349, 0.9], True), ([0.1, 0.351, 0.9], False),
                                            ([0.9, 0.349, 0.1], True), ([0.9, 0.351, 0.1], False)])
def test_median_limit_in_both_orders(errors, inside):
    assert check.median_within(errors)[1] is inside


def test_no_points_fails():
    with pytest.raises(check.CheckError):
        check.median_within([])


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


# HIDDEN POWER

def gated_cell():
    from cellcornerpower.cells import cell_from_dict
    return cell_from_dict({"name": "gated", "group": "statetable",
                           "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                    "Y": {"direction": "output", "state_function": "IQ"}},
                           "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]}})


OURS = {("B", "", "!A & !Y", "rise"): {"values": [1.0, 2.0]}, ("B", "", "A", "rise"): {"values": [0.0, 0.0]},
        ("B", "", "!A & Y", "rise"): {"values": [3.0, 4.0]}}


def test_hidden_pairs_meet_on_a_common_state_and_skip_zero_tables():
    shipped = [{"pin": "B", "when": "!A", "edge": "rise", "values": [1.5, 2.5]},
               {"pin": "B", "when": "A", "edge": "rise", "values": [1.0, 1.0]}]

    pairs = check.hidden_pairs(gated_cell(), shipped, OURS)

    # the shipped !A meets both of our !A groups; the shipped A meets only our zero table, which is left out
    assert sorted(when for _, when, _ in pairs) == ["!A & !Y", "!A & Y"]


def test_hidden_pairs_of_unequal_length_fail():
    shipped = [{"pin": "B", "when": "!A", "edge": "rise", "values": [1.5, 2.5, 3.5]}]
    with pytest.raises(check.CheckError, match="points"):
        check.hidden_pairs(gated_cell(), shipped, OURS)


def test_garbled_shipped_when_fails():
    shipped = [{"pin": "B", "when": "!A &", "edge": "rise", "values": [1.5, 2.5]}]
    with pytest.raises(check.CheckError):
        check.hidden_pairs(gated_cell(), shipped, OURS)


def test_written_row_of_a_one_output_arc():
    from types import SimpleNamespace
    arc = SimpleNamespace(related_pin="D", outputs=["Q"])
    written = {("Q", "D", "", "rise"): {"values": [[1e-15, 2e-15], [3e-15, 4e-15]]},
               ("Q", "D", "", "fall"): {"values": [[5e-15, 6e-15], [7e-15, 8e-15]]},
               ("Q", "GATE", "", "rise"): {"values": [[9e-15, 9e-15], [9e-15, 9e-15]]},
               ("D", "", "!GATE", "rise"): {"values": [[9e-15], [9e-15]]}}
    assert check.written_row(written, arc, 1) == {"Q/rise": [3e-15, 4e-15], "Q/fall": [7e-15, 8e-15]}


def test_written_row_without_a_table_fails():
    from types import SimpleNamespace
    with pytest.raises(check.CheckError, match="related to CLK"):
        check.written_row({}, SimpleNamespace(related_pin="CLK", outputs=["GCLK"]), 0)


# LEFT-OUT PARTS MEASURED AGAIN

def entry(cell="sg13g2_dlhq_1", part="hidden_power", error="36.9 %"):
    value, unit = error.split()
    return {"cell": cell, "corner": "typ", "arc": part, "gate": "checks/kit_power, median at most 35 %",
            "error": error, "error_value": float(value), "error_unit": unit}


@pytest.mark.parametrize("median, words", [(0.35, "within 35 %: write it"), (0.3510, None), (0.3690, None)])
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
    with pytest.raises(check.CheckError, match="no point"):
        check.measure_again({("sg13g2_dlhq_1", "hidden_power"): entry()},
                            {"sg13g2_dlhq_1": {"output": [0.3], "hidden": []}}, set())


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
    assert set(check.gate_entries()) >= {("sg13g2_dllrq_1", "output_power"), ("sg13g2_dfrbp_1", "hidden_power")}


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
