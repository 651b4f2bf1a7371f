import tomllib

import pytest

from cellcornerpower.cells import CellError, cell_from_dict, check_references, load_cell, nearest_references

# every booked sense of the four cells: (pin, when of the event, sense) -> reference when
REFERENCES = {
    "sg13g2_dfrbp_1": {
        ("CLK", "D & RESET_B & !Q", "rise"): "D & RESET_B & Q",
        ("CLK", "!D & RESET_B & Q", "rise"): "!D & RESET_B & !Q",
        ("RESET_B", "Q", "rise"): "!Q & CLK & D",
        ("RESET_B", "Q", "fall"): "!Q & CLK & D",
    },
    "sg13g2_lgcp_1": {
        ("CLK", "GATE & !GCLK", "rise"): "!GATE & !GCLK",
        ("CLK", "GCLK", "rise"): "!GATE & !GCLK",
        ("CLK", "GCLK", "fall"): "!GATE & !GCLK",
    },
    "sg13g2_dlhq_1": {
        ("D", "GATE", "rise"): "!GATE & !Q",
        ("D", "GATE", "fall"): "!GATE & Q",
        ("GATE", "D & !Q", "rise"): "D & Q",
        ("GATE", "D & !Q", "fall"): "D & Q",
        ("GATE", "!D & Q", "rise"): "!D & !Q",
        ("GATE", "!D & Q", "fall"): "!D & !Q",
    },
    "sg13g2_dllrq_1": {
        ("D", "!GATE_N & RESET_B", "rise"): "GATE_N & RESET_B & !Q",
        ("D", "!GATE_N & RESET_B", "fall"): "GATE_N & RESET_B & Q",
        ("GATE_N", "RESET_B & D & !Q", "rise"): "RESET_B & D & Q",
        ("GATE_N", "RESET_B & D & !Q", "fall"): "RESET_B & D & Q",
        ("GATE_N", "RESET_B & !D & Q", "rise"): "RESET_B & !D & !Q",
        ("GATE_N", "RESET_B & !D & Q", "fall"): "RESET_B & !D & !Q",
        ("RESET_B", "!Q & !GATE_N & D", "rise"): "!Q & !GATE_N & !D",
        ("RESET_B", "!Q & !GATE_N & D", "fall"): "!Q & !GATE_N & !D",
        ("RESET_B", "Q", "rise"): "!Q & GATE_N & D",
        ("RESET_B", "Q", "fall"): "!Q & GATE_N & D",
    },
}


def booked(cell):
    return {(entry.pin, entry.when, sense): entry for entry in cell.hidden for sense in entry.booked}


def entry_of(cell, pin, when):
    return next(entry for entry in cell.hidden if entry.pin == pin and entry.when == when)


def case(cases, name):
    return tomllib.loads((cases / f"{name}.toml").read_text())


# THE FOUR CELLS

@pytest.mark.parametrize("name", sorted(REFERENCES))
def test_every_event_of_the_cell_has_its_reference(name):
    cell = load_cell(name)
    events = booked(cell)

    assert sorted(events) == sorted(REFERENCES[name])
    for (pin, when, sense), entry in events.items():
        nearest = nearest_references(cell, entry, sense)
        assert entry.reference[sense] == REFERENCES[name][(pin, when, sense)]
        assert entry.reference[sense] in [text for apart, text in nearest if apart == nearest[0][0]]


@pytest.mark.parametrize("name, pin, when, sense, found", [
    ("sg13g2_lgcp_1", "CLK", "GCLK", "fall", [(1, "!GATE & !GCLK")]),
    ("sg13g2_lgcp_1", "CLK", "GATE & !GCLK", "rise", [(2, "!GATE & !GCLK")]),
    ("sg13g2_dlhq_1", "D", "GATE", "rise", [(1, "!GATE & !Q"), (2, "!GATE & Q")]),
    ("sg13g2_dlhq_1", "D", "GATE", "fall", [(1, "!GATE & Q"), (2, "!GATE & !Q")]),
    ("sg13g2_dlhq_1", "GATE", "D & !Q", "fall", [(1, "D & Q"), (1, "!D & !Q")]),
])
def test_nearest_references_by_hand(name, pin, when, sense, found):
    cell = load_cell(name)
    assert nearest_references(cell, entry_of(cell, pin, when), sense) == found


def test_clock_gate_reload_state_is_no_reference_for_the_clock_fall():
    # GATE & !GCLK with CLK high is one level from the event but its CLK fall loads the latch
    cell = load_cell("sg13g2_lgcp_1")
    entry = entry_of(cell, "CLK", "GCLK")
    assert "GATE & !GCLK" not in [text for _, text in nearest_references(cell, entry, "fall")]

    entry.reference["fall"] = "GATE & !GCLK"
    with pytest.raises(CellError, match="sg13g2_lgcp_1: CLK fall in 'GCLK'.*moves the stored level int_GATE"):
        check_references(cell)


def test_equally_near_references_both_pass():
    cell = load_cell("sg13g2_dlhq_1")
    entry = entry_of(cell, "GATE", "D & !Q")
    entry.reference["fall"] = "!D & !Q"
    check_references(cell)


# SMALL DESCRIPTIONS

def test_small_descriptions_with_references_load(cases):
    latch = load_cell("reference_latch", cases)
    gate = load_cell("reference_clock_gate", cases)
    assert entry_of(latch, "D", "GATE").reference == {"rise": "!GATE & !Q", "fall": "!GATE & Q"}
    assert entry_of(gate, "CLK", "GCLK").reference == {"rise": "!GATE & !GCLK", "fall": "!GATE & !GCLK"}


@pytest.mark.parametrize("name, message", [
    ("reference_missing", "reference_missing: CLK fall in 'GCLK': booked 'output' but names no reference state"),
    ("reference_reload", "reference_reload: CLK fall in 'GCLK': in the reference 'GATE & !GCLK' state CLK=1 GATE=1 "
                         "int_GATE=0 the fall of CLK moves the stored level int_GATE"),
    ("reference_moves_output", "reference_moves_output: CLK rise in 'GCLK': in the reference 'GATE & !GCLK' state "
                               "CLK=0 GATE=1 int_GATE=1 the rise of CLK moves GCLK"),
    ("reference_far", "reference_far: D rise in 'GATE': reference '!GATE & Q' is 2 levels from the event, "
                      "'!GATE & !Q' only 1"),
    ("reference_garbled", "reference_garbled: D rise in 'GATE': reference '!GATE & !QQ' is not a when of D measured "
                          "for rise"),
])
def test_broken_reference_fails_on_load(cases, name, message):
    with pytest.raises(CellError) as error:
        load_cell(name, cases)
    assert message in str(error.value)


@pytest.mark.parametrize("sense, near, far", [("rise", "!GATE & !Q", "!GATE & Q"), ("fall", "!GATE & Q", "!GATE & !Q")])
def test_nearer_reference_passes_and_farther_fails_in_both_orders(cases, sense, near, far):
    cell = cell_from_dict(case(cases, "reference_latch"))
    entry = entry_of(cell, "D", "GATE")
    entry.reference[sense] = near
    check_references(cell)

    entry.reference[sense] = far
    with pytest.raises(CellError, match=f"D {sense} in 'GATE': reference '{far}' is 2 levels"):
        check_references(cell)


def garbled_latch(cases, change):
    data = case(cases, "reference_latch")
    change(next(entry for entry in data["hidden"] if entry["pin"] == "D" and entry["when"] == "GATE"))
    return data


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["reference"].update(rise="!Q & !GATE"), "'!Q & !GATE' is not a when of D"),
    (lambda entry: entry["reference"].update(rise="GATE"), "'GATE' is not a when of D measured for rise"),
    (lambda entry: entry["reference"].update(rise="!GATE & !X"), "'!GATE & !X' is not a when of D"),
])
def test_reference_outside_the_measured_whens_fails(cases, change, message):
    with pytest.raises(CellError, match=message):
        check_references(cell_from_dict(garbled_latch(cases, change), "reference_latch"))


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.update(reference="!GATE & !Q"), "reference is a table of when strings by sense"),
    (lambda entry: entry["reference"].update(rise=1), "reference is a table of when strings by sense"),
    (lambda entry: entry["reference"].update(rise="!GATE &"), "reference for rise: expression"),
    (lambda entry: entry["reference"].update(both="!GATE & Q"), "reference for 'both', which is not a booked sense"),
])
def test_garbled_reference_fails_when_read(cases, change, message):
    with pytest.raises(CellError, match=message):
        cell_from_dict(garbled_latch(cases, change), "reference_latch")


def test_reference_for_a_measured_sense_fails(cases):
    data = case(cases, "reference_latch")
    measured = next(entry for entry in data["hidden"] if entry["when"] == "!GATE & Q")
    measured["reference"] = {"rise": "!GATE & !Q"}
    with pytest.raises(CellError, match="reference for 'rise', which is not a booked sense"):
        cell_from_dict(data, "reference_latch")


def test_dropped_reference_entry_fails(cases):
    data = case(cases, "reference_latch")
    data["hidden"] = [entry for entry in data["hidden"] if entry["when"] != "!GATE & !Q"]
    with pytest.raises(CellError, match="'!GATE & !Q' is not a when of D measured for rise \\(!GATE & Q\\)"):
        check_references(cell_from_dict(data, "reference_latch"))


def test_entry_with_one_of_its_two_references_fails(cases):
    data = garbled_latch(cases, lambda entry: entry["reference"].pop("fall"))
    with pytest.raises(CellError, match="D fall in 'GATE': booked 'output' but names no reference state"):
        check_references(cell_from_dict(data, "reference_latch"))


# CAUSED EDGES

def test_caused_fall_of_the_flip_flop_takes_the_state_with_d_like_q():
    cell = load_cell("sg13g2_dfrbp_1")
    for when, reference in (("D & RESET_B & !Q", "D & RESET_B & Q"), ("!D & RESET_B & Q", "!D & RESET_B & !Q")):
        entry = entry_of(cell, "CLK", when)
        nearest = nearest_references(cell, entry, "fall")
        assert entry.reference["fall"] == reference
        assert (1, reference) in nearest and nearest[0][0] == 1
        assert when not in [text for _, text in nearest]


def test_caused_edge_naming_its_own_state_fails():
    # the description shows no master, so the CLK fall's own state looks like the nearest reference
    cell = load_cell("sg13g2_dfrbp_1")
    entry_of(cell, "CLK", "D & RESET_B & !Q").reference["fall"] = "D & RESET_B & !Q"
    with pytest.raises(CellError, match="CLK fall in 'D & RESET_B & !Q': a caused edge takes another state as its reference"):
        check_references(cell)
