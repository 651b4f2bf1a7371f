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


def test_pending_keys_read_the_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nmission:arc:x/hidden_power   left out\n\nother:row   reason\n")
    assert check.pending_keys(path) == {"mission:arc:x/hidden_power", "other:row"}
    with pytest.raises(check.CheckError):
        check.pending_keys(tmp_path / "missing")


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
