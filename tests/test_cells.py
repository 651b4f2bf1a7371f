import itertools

import pytest

from cellcornerpower import cells
from cellcornerpower.cells import CellError


def all_levels(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def truth(text, levels):
    return cells.evaluate(cells.parse_expression(text), levels)


# REAL DESCRIPTIONS

def test_dfrbp_description_loads():
    cell = cells.load_cell("sg13g2_dfrbp_1")
    assert cell.group == "ff"
    assert cell.inputs == ["CLK", "D", "RESET_B"]
    assert cell.outputs == ["Q", "Q_N"]
    assert [arc.name for arc in cell.arcs] == ["CLK_Q", "RESET_B_Q"]
    assert len(cell.arcs[1].variants) == 4
    assert sorted(cell.capacitance) == ["CLK", "D", "RESET_B"]
    assert len(cell.leakage) == 12
    assert cell.arcs[0].variants[0].all_steps[0] == {"RESET_B": 1}


def test_lgcp_description_loads():
    cell = cells.load_cell("sg13g2_lgcp_1")
    assert cell.group == "statetable"
    assert cell.inputs == ["CLK", "GATE"]
    assert cell.outputs == ["GCLK"]
    assert cell.arcs[0].sense == "both"
    assert cell.arcs[0].timing_sense == "positive_unate"
    assert len(cell.leakage) == 6


def test_small_description_from_cases_loads(cases):
    cell = cells.load_cell("latch_good", cases)
    assert cell.arcs[0].variants[0].steps == [{"GATE": 1}, {"GATE": 0}]


# BROKEN DESCRIPTIONS

def test_missing_description_raises(cases):
    with pytest.raises(CellError, match="no cell description"):
        cells.load_cell("nosuchcell", cases)


def test_garbled_toml_raises(cases):
    with pytest.raises(CellError, match="cell_garbled.toml"):
        cells.load_cell("cell_garbled", cases)


def test_missing_group_raises(cases):
    with pytest.raises(CellError, match="missing 'group'"):
        cells.load_cell("cell_missing_group", cases)


def test_unknown_pin_in_step_raises(cases):
    with pytest.raises(CellError, match="'EN' is not an input pin"):
        cells.load_cell("cell_unknown_step_pin", cases)


def test_book_not_among_outputs_raises(cases):
    with pytest.raises(CellError, match="book must name one of its outputs"):
        cells.load_cell("cell_book_not_output", cases)


# BOOLEAN EXPRESSIONS

@pytest.mark.parametrize("text, reference", [
    ("A", lambda a, b, c: a),
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("A''", lambda a, b, c: a),
    ("A & B", lambda a, b, c: a and b),
    ("A * B", lambda a, b, c: a and b),
    ("A B", lambda a, b, c: a and b),
    ("A | B", lambda a, b, c: a or b),
    ("A + B", lambda a, b, c: a or b),
    ("A ^ B", lambda a, b, c: a != b),
    ("A + B * C", lambda a, b, c: a or (b and c)),
    ("A * B + C", lambda a, b, c: (a and b) or c),
    ("(A + B) C", lambda a, b, c: (a or b) and c),
    ("(A + B)'", lambda a, b, c: not (a or b)),
    ("!(A & B) | C", lambda a, b, c: (not (a and b)) or c),
    ("A'B + C'", lambda a, b, c: ((not a) and b) or (not c)),
    ("A ^ B + C", lambda a, b, c: (a != b) or c),
    ("A & 1 | 0", lambda a, b, c: a),
])
def test_expression_matches_truth_table(text, reference):
    for levels in all_levels(["A", "B", "C"]):
        assert truth(text, levels) == bool(reference(levels["A"], levels["B"], levels["C"])), levels


@pytest.mark.parametrize("text, reference", [
    ("A & B ^ C", lambda a, b, c: a and (b != c)),
    ("A ^ B & C", lambda a, b, c: (a != b) and c),
    ("A ^ B C", lambda a, b, c: (a != b) and c),
])
def test_xor_binds_tighter_than_and(text, reference):
    for levels in all_levels(["A", "B", "C"]):
        assert truth(text, levels) == bool(reference(levels["A"], levels["B"], levels["C"])), levels


def test_pin_names_with_brackets_are_read():
    assert truth("A[0] & !A[1]", {"A[0]": 1, "A[1]": 0})


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "& A"])
def test_bad_expression_raises(text):
    with pytest.raises(CellError):
        cells.parse_expression(text)


def test_expression_without_level_for_pin_raises():
    with pytest.raises(CellError, match="no level for 'B'"):
        truth("A & B", {"A": 1})


# WHEN STATES

def dfrbp_legal_states():
    """Every level of CLK, D, RESET_B and Q, except Q high while reset is asserted."""
    return [levels for levels in all_levels(["CLK", "D", "RESET_B", "Q"])
            if levels["RESET_B"] or not levels["Q"]]


def test_dfrbp_leakage_whens_match_each_legal_state_once():
    whens = [when for when, _ in cells.load_cell("sg13g2_dfrbp_1").leakage]
    states = dfrbp_legal_states()
    assert len(states) == 12
    matched = [cells.matching_state(whens, levels) for levels in states]
    assert sorted(matched) == list(range(12))


def test_dfrbp_leakage_whens_leave_reset_with_q_high_unmatched():
    whens = [when for when, _ in cells.load_cell("sg13g2_dfrbp_1").leakage]
    with pytest.raises(CellError):
        cells.matching_state(whens, {"CLK": 0, "D": 0, "RESET_B": 0, "Q": 1})


def test_overlapping_whens_raise():
    whens = ["A", "A & B", "!A"]
    assert cells.matching_state(whens, {"A": 0, "B": 1}) == 2
    with pytest.raises(CellError, match="satisfy 2"):
        cells.matching_state(whens, {"A": 1, "B": 1})


def test_whens_with_gap_raise():
    whens = ["A & B", "!A"]
    assert cells.matching_state(whens, {"A": 1, "B": 1}) == 0
    with pytest.raises(CellError, match="satisfy 0"):
        cells.matching_state(whens, {"A": 1, "B": 0})


# LATCH DESCRIPTIONS

def latch_text(cases, change):
    import tomllib
    data = tomllib.loads((cases / "latch_good.toml").read_text())
    change(data["latch"])
    return data


@pytest.mark.parametrize("change, words", [
    (lambda group: group.pop("enable"), "lacks enable"),
    (lambda group: group.pop("data_in"), "lacks data_in"),
    (lambda group: group.update(clear="!RESET_B &"), "clear"),
    (lambda group: group.update(clear="(!RESET_B"), "clear"),
    (lambda group: group.update(enable=1), "enable is not a string"),
])
def test_broken_latch_group_fails(cases, change, words):
    with pytest.raises(CellError, match=words):
        cells.cell_from_dict(latch_text(cases, change), "latch_good")


def test_latch_with_a_clear_loads(cases):
    cell = cells.cell_from_dict(latch_text(cases, lambda group: group.update(clear="!RESET_B")), "latch_good")
    assert cell.raw["latch"]["clear"] == "!RESET_B"


def test_sample_latch_follows_d_while_open_and_holds_while_closed():
    cell = cells.load_cell("sg13g2_dlhq_1")
    arc = next(arc for arc in cell.arcs if arc.name == "D_Q")
    assert [out["Q"] for out in cells.predicted_outputs(cell, arc.variants[0])] == [0, 1, 0]
    gate = next(arc for arc in cell.arcs if arc.name == "GATE_Q")
    # lead: open (Q=0), close, D=1; then Q rises at the opening, holds, falls at the next opening
    assert [out["Q"] for out in cells.predicted_outputs(cell, gate.variants[0])] == [0, 0, 0, 1, 1, 1, 0, 0, 0]
