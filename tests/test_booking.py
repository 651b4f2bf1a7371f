import importlib.util
import itertools
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from cellcornerpower import booking
from cellcornerpower.cells import CellError, evaluate, load_cell, parse_expression
from cellcornerpower.drivers import Driver, within
from cellcornerpower.experiments.hidden import hidden_windows
from cellcornerpower.experiments.switching import run_windows
from cellcornerpower.header import text_value
from cellcornerpower.kit import open_kit
from cellcornerpower.liberty import cell_model
from checks import sta

CASES = Path(__file__).resolve().parent / "cases"
FJ = 1e-15
SPEC = importlib.util.spec_from_file_location("booked_libraries", CASES / "booked_libraries.py")
booked_libraries = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(booked_libraries)
made_up_results = booked_libraries.made_up_results


def written_model(cell, results, header, corner):
    return cell_model(cell, results, header, open_kit(), corner, {"constraints"})


def written_group(model, pin, related="", when=""):
    found = [power for entry in model["pins"] if entry["name"] == pin for power in entry["powers"]
             if power["related_pin"] == related and power["when"] == when]
    assert len(found) == 1, f"{pin} related to '{related}' when '{when}': {len(found)} groups"
    return {table["name"]: np.asarray(table["values"], float) for table in found[0]["tables"]}


# ONE POINT BY HAND: REFERENCE ENERGY PLUS OUTPUT TABLE AGAINST THE EVENT'S WINDOW
# The booking adds and subtracts the same window energies, so the sums hold to rounding; 1 aJ leaves room for
# that and is thousands of times smaller than the gap between a state's rise and fall energies.

TOLERANCE = 1e-18
NO_LEAKAGE = [{"when": "1", "supply_power": 0.0}]
POINT_LOAD = 3          # 64.8 fF
SPACING_SLEW = 150e-12  # sets the stimulus spacing only; the bare sg13g2_buf_1 makes the edges


def event_windows(windows, pin):
    """{output: {edge: window}} of the measured windows whose pin edge moves an output."""
    found = {}
    for window in windows:
        if window["lead"] or pin not in window["changed"]:
            continue
        for out, entry in window["outputs"].items():
            if entry["sense"]:
                found.setdefault(out, {})[entry["sense"]] = window
    return found


def point_row(header, slews):
    """Row of the index whose slew the measured ones replace, its neighbours bracketing them."""
    grid = [value * header.time_scale for value in header.grid("delay", 1)]
    bounds = [0.0] + grid + [float("inf")]
    for row in range(len(grid)):
        if all(bounds[row] < slew < bounds[row + 2] for slew in slews):
            return row
    raise AssertionError(f"slews {slews} fit no row of {grid}")


def put_point(results, cell, pin, row, slews):
    """The measured index slews on the point's row of the arc and of the pin's hidden power, as a build stores the
    common index of a trimmed row."""
    for key, result in results.items():
        if result.get("row") == row and (key.startswith(f"hidden-{pin}-") or any(
                key == f"row-{arc.name}-{row}" for arc in cell.arcs if arc.related_pin == pin)):
            result["index_slew"] = dict(slews)


def hidden_energy(cell, corner, header, pin, when, driver, load):
    """Measured rise and fall of a pin's hidden-power state, with the slews at the pin."""
    entry = next(entry for entry in cell.hidden if entry.pin == pin and entry.when == when)
    windows, _, _ = run_windows(cell, corner, header, entry.sequence, {pin: driver},
                                {out: load for out in cell.outputs}, SPACING_SLEW, NO_LEAKAGE)
    found = {}
    for sense in booking.SENSES:
        window = hidden_windows(cell, corner, entry, windows, sense)[0]
        found[sense] = (window["energy"], window["pins"][pin]["slew"])
    return found


@pytest.fixture(scope="module")
def flip_flop_point(worker, corners, kit_header):
    """CLK to Q and Q_N of sg13g2_dfrbp_1 at one slew and one load: the arc's steps with Q at the load, with Q_N at
    it, with both at 1 fF, and the two reference states of the CLK rise."""
    cell = load_cell("sg13g2_dfrbp_1")
    corner = corners["typ"]
    arc = next(arc for arc in cell.arcs if arc.name == "CLK_Q")
    minimum = kit_header.grid("delay", 2)[0] * kit_header.cap_scale
    load = kit_header.grid("delay", 2)[POINT_LOAD] * kit_header.cap_scale
    driver = Driver(0, 0.0)
    runs = {}
    for name, loads in (("Q", {"Q": load, "Q_N": minimum}), ("Q_N", {"Q": minimum, "Q_N": load}),
                        ("minimum", {"Q": minimum, "Q_N": minimum})):
        windows, _, _ = run_windows(cell, corner, kit_header, arc.variants[0], {"CLK": driver}, loads,
                                    SPACING_SLEW, NO_LEAKAGE)
        runs[name] = event_windows(windows, "CLK")
    references = {when: hidden_energy(cell, corner, kit_header, "CLK", when, driver, minimum)
                  for when in ("D & RESET_B & Q", "!D & RESET_B & !Q")}
    return cell, corner, runs, references


def test_clock_event_of_the_flip_flop_splits_evenly_and_sums_to_its_window(flip_flop_point, kit_header):
    cell, corner, runs, references = flip_flop_point
    slew = runs["Q"]["Q"]["rise"]["pins"]["CLK"]["slew"]
    for when, found in references.items():
        assert within(found["rise"][1], slew), f"CLK rise in {when} at {found['rise'][1] * 1e12:.2f} ps"
    for name in runs:
        for edge in booking.SENSES:
            assert within(runs[name]["Q"][edge]["pins"]["CLK"]["slew"], slew)
    row = point_row(kit_header, [slew, references["D & RESET_B & Q"]["fall"][1]])

    # every other row, state and load made up, far from the measured figures
    def hidden(pin, when, sense, at):
        if pin == "CLK" and at == row and when in references:
            return references[when][sense][0]
        return 40 * FJ

    def event(arc, variant, out, edge, at, column):
        if arc.name != "CLK_Q" or at != row or column not in (0, POINT_LOAD):
            return 90 * FJ if out == arc.book else 5 * FJ
        # Q_N less the same event with both outputs at 1 fF, as the row stores the output it does not book on
        q_edge = edge if out == "Q" else {"rise": "fall", "fall": "rise"}[edge]
        base = runs["minimum"]["Q"][q_edge]["energy"]
        if out == "Q":
            return base if column == 0 else runs["Q"]["Q"][edge]["energy"]
        assert runs["Q_N"]["Q"][q_edge] is runs["Q_N"]["Q_N"][edge]
        return 0.0 if column == 0 else runs["Q_N"]["Q_N"][edge]["energy"] - base

    results = made_up_results(cell, kit_header, hidden, event)
    put_point(results, cell, "CLK", row, {"rise": slew, "fall": references["D & RESET_B & Q"]["fall"][1]})
    model = written_model(cell, results, kit_header, corner)
    scale = kit_header.energy_scale
    tables = {out: written_group(model, out, "CLK") for out in ("Q", "Q_N")}
    clock = {when: written_group(model, "CLK", when=when) for when in ("D & RESET_B & !Q", "!D & RESET_B & Q")}

    # Q rises from D & RESET_B & !Q, whose CLK group holds the rise in D & RESET_B & Q; Q falls from
    # !D & RESET_B & Q, which holds the rise in !D & RESET_B & !Q
    events = {"rise": ("D & RESET_B & !Q", "D & RESET_B & Q"), "fall": ("!D & RESET_B & Q", "!D & RESET_B & !Q")}
    for q_edge, (state, reference) in events.items():
        written_reference = clock[state]["rise_power"][row] * scale
        assert written_reference == pytest.approx(references[reference]["rise"][0], rel=0, abs=TOLERANCE)
        wrong_edge = references[reference]["fall"][0]
        assert abs(wrong_edge - written_reference) > TOLERANCE
        qn_edge = {"rise": "fall", "fall": "rise"}[q_edge]
        for loaded, other, loaded_edge, other_edge in (("Q", "Q_N", q_edge, qn_edge), ("Q_N", "Q", qn_edge, q_edge)):
            by_hand = (tables[loaded][f"{loaded_edge}_power"][row][POINT_LOAD] * scale
                       + tables[other][f"{other_edge}_power"][row][0] * scale + written_reference)
            window = runs[loaded][loaded][loaded_edge]["energy"]
            assert by_hand == pytest.approx(window, rel=0, abs=TOLERANCE), (loaded, loaded_edge)
            assert abs(by_hand - written_reference + wrong_edge - window) > TOLERANCE
    # each output holds half the event at 1 fF less half the reference
    for out in ("Q", "Q_N"):
        share = tables[out]["fall_power" if out == "Q_N" else "rise_power"][row][0] * scale
        half = (runs["minimum"]["Q"]["rise"]["energy"] - references["D & RESET_B & Q"]["rise"][0]) / 2
        assert share == pytest.approx(half, rel=0, abs=TOLERANCE)


@pytest.fixture(scope="module")
def latch_point(worker, corners, kit_header):
    """D to Q of sg13g2_dlhq_1 at one slew and one load, and the closed latch's D edges with Q low and high."""
    cell = load_cell("sg13g2_dlhq_1")
    corner = corners["typ"]
    arc = next(arc for arc in cell.arcs if arc.name == "D_Q")
    minimum = kit_header.grid("delay", 2)[0] * kit_header.cap_scale
    load = kit_header.grid("delay", 2)[POINT_LOAD] * kit_header.cap_scale
    driver = Driver(0, 0.0)
    windows, _, _ = run_windows(cell, corner, kit_header, arc.variants[0], {"D": driver}, {"Q": load},
                                SPACING_SLEW, NO_LEAKAGE)
    references = {when: hidden_energy(cell, corner, kit_header, "D", when, driver, minimum)
                  for when in ("!GATE & !Q", "!GATE & Q")}
    return cell, corner, event_windows(windows, "D")["Q"], references


def test_data_event_of_the_open_latch_sums_to_its_window(latch_point, kit_header):
    cell, corner, windows, references = latch_point
    slews = {edge: windows[edge]["pins"]["D"]["slew"] for edge in booking.SENSES}
    for when, found in references.items():
        for sense in booking.SENSES:
            assert within(found[sense][1], slews[sense]), f"D {sense} in {when}"
    row = point_row(kit_header, list(slews.values()))

    def hidden(pin, when, sense, at):
        return references[when][sense][0] if pin == "D" and at == row else 40 * FJ

    def event(arc, variant, out, edge, at, column):
        if arc.name == "D_Q" and at == row and column == POINT_LOAD:
            return windows[edge]["energy"]
        return 90 * FJ

    results = made_up_results(cell, kit_header, hidden, event)
    put_point(results, cell, "D", row, slews)
    model = written_model(cell, results, kit_header, corner)
    scale = kit_header.energy_scale
    table = written_group(model, "Q", "D")
    open_latch = written_group(model, "D", when="GATE")

    # Q rises on a D rise, whose reference is the closed latch with Q low; Q falls on a D fall, with Q high
    for edge, reference in (("rise", "!GATE & !Q"), ("fall", "!GATE & Q")):
        written_reference = open_latch[f"{edge}_power"][row] * scale
        assert written_reference == pytest.approx(references[reference][edge][0], rel=0, abs=TOLERANCE)
        wrong_edge = references[reference]["fall" if edge == "rise" else "rise"][0]
        assert abs(wrong_edge - written_reference) > TOLERANCE
        by_hand = table[f"{edge}_power"][row][POINT_LOAD] * scale + written_reference
        assert by_hand == pytest.approx(windows[edge]["energy"], rel=0, abs=TOLERANCE), edge


# SIDE STATES: A GROUP EACH, OR THE EXTRA ON THE EDGE THAT CAUSES IT

SIDE_ROW, SIDE_COLUMN = 2, 3


def bound(energy):
    """The power bound: 5 % of the energy or 0.5 fJ, whichever is larger."""
    return max(0.05 * abs(energy), 0.5 * FJ)


def side_results(cell, header, arc_name, variant_apart, share, edge, column, steady_energy):
    """Made-up results whose side state variant_apart differs from the others by share of the bound at one point
    of one edge of the booked output."""
    def hidden(pin, when, sense, row):
        return 1.0 * FJ

    def event(arc, variant, out, found_edge, row, at):
        if out != arc.book:
            return 0.5 * at * FJ
        energy = steady_energy + 0.1 * FJ * at
        if arc.name == arc_name and variant == variant_apart and found_edge == edge and (row, at) == (SIDE_ROW,
                                                                                                      column):
            return energy + share * bound(energy)
        return energy

    return made_up_results(cell, header, hidden, event)


@pytest.mark.parametrize("steady_energy", [20 * FJ, 6 * FJ])        # bound 5 %, and 0.5 fJ
@pytest.mark.parametrize("share, apart", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_side_state_of_an_output_whose_function_leaves_out_the_related_pin(kit_header, steady_energy, share,
                                                                           apart):
    cell = load_cell("sg13g2_dfrbp_1")
    arc = next(arc for arc in cell.arcs if arc.name == "RESET_B_Q")
    assert not booking.names_pin(cell, "Q", "RESET_B") and arc.steady == 0
    # the side states' own rule, without the variant that clears a pending reload and so is always apart
    arc.clears = [None] * len(arc.variants)
    results = side_results(cell, kit_header, "RESET_B_Q", 1, share, "fall", SIDE_COLUMN, steady_energy)

    plain = side_results(cell, kit_header, "RESET_B_Q", 1, 0.0, "fall", SIDE_COLUMN, steady_energy)

    _, outputs = booking.book_cell(cell, results, kit_header)
    _, outputs_plain = booking.book_cell(cell, plain, kit_header)

    groups = [group for group in outputs["Q"] if group["related_pin"] == "RESET_B"]
    if not apart:
        assert [group["when"] for group in groups] == [""]
        steady = next(group for group in outputs_plain["Q"] if group["related_pin"] == "RESET_B")
        assert np.array_equal(groups[0]["tables"]["fall"], steady["tables"]["fall"])
        return
    assert [group["when"] for group in groups] == [f"{when} & !RESET_B" for when in arc.side_whens]
    tables = [group["tables"]["fall"] for group in groups]
    limit = bound(steady_energy + 0.1 * FJ * SIDE_COLUMN)
    gap = tables[1][SIDE_ROW][SIDE_COLUMN] - tables[0][SIDE_ROW][SIDE_COLUMN]
    assert gap == pytest.approx(share * limit, rel=1e-9, abs=0)
    assert np.array_equal(tables[2], tables[0]) and np.array_equal(tables[3], tables[0])


@pytest.mark.parametrize("steady_energy", [20 * FJ, 6 * FJ])
@pytest.mark.parametrize("share, apart", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_side_state_of_an_output_whose_function_names_the_related_pin(kit_header, steady_energy, share, apart):
    # the clock gate's description with a lead-in before each variant
    cell = load_cell("side_states_good", CASES)
    arc = next(arc for arc in cell.arcs if arc.name == "CLK_GCLK")
    assert booking.names_pin(cell, "GCLK", "CLK") and arc.causes[1] == ("GATE", "CLK & GCLK", "fall")
    results = side_results(cell, kit_header, "CLK_GCLK", 1, share, "fall", 0, steady_energy)
    plain = side_results(cell, kit_header, "CLK_GCLK", 1, 0.0, "fall", 0, steady_energy)

    hidden, outputs = booking.book_cell(cell, results, kit_header)
    hidden_plain, outputs_plain = booking.book_cell(cell, plain, kit_header)

    groups = [group for group in outputs["GCLK"] if group["related_pin"] == "CLK"]
    assert [group["when"] for group in groups] == [""]
    for edge in booking.SENSES:
        assert np.array_equal(groups[0]["tables"][edge], outputs_plain["GCLK"][0]["tables"][edge])
    found = np.array(hidden["GATE"]["groups"]["CLK & GCLK"]["fall"])
    before = np.array(hidden_plain["GATE"]["groups"]["CLK & GCLK"]["fall"])
    extra = found - before
    if not apart:
        assert np.array_equal(found, before)
        return
    assert extra[SIDE_ROW] == pytest.approx(share * bound(steady_energy), rel=1e-9, abs=0)
    assert np.count_nonzero(extra) == 1
    # the rise of GATE in the same state cancels the pending reload and gives it back; other states keep theirs
    given = np.array(hidden_plain["GATE"]["groups"]["CLK & GCLK"]["rise"]) - np.array(hidden["GATE"]["groups"][
        "CLK & GCLK"]["rise"])
    assert np.allclose(given, extra, rtol=0, atol=1e-21)
    assert hidden["GATE"]["groups"]["!CLK"] == hidden_plain["GATE"]["groups"]["!CLK"]


# THE MASTER'S PENDING RELOAD ACROSS A RESET WHILE CLK IS HIGH

RELOAD_HIDDEN = {("CLK", "D & RESET_B & !Q", "fall"): 9.0, ("CLK", "D & RESET_B & Q", "fall"): 2.0,
                 ("CLK", "!D & RESET_B & Q", "fall"): 11.0, ("CLK", "!D & RESET_B & !Q", "fall"): 3.0}


def reload_results(cell, header):
    """Made-up results of sg13g2_dfrbp_1: reloads of 7 fJ (D high) and 8 fJ (D low), every other state and sense
    its own energy, and the side states of RESET_B to Q 10 fJ apart."""
    whens = [entry.when for entry in cell.hidden]

    def hidden(pin, when, sense, row):
        own = RELOAD_HIDDEN.get((pin, when, sense), 1.0 + 0.1 * whens.index(when) + (0.05 if sense == "fall" else 0))
        return (own + 0.01 * row) * FJ

    def event(arc, variant, out, edge, row, column):
        if out != arc.book:
            return 1.5 * column * FJ
        return (60.0 + 10.0 * variant + 0.3 * row + 1.9 * column) * FJ

    return made_up_results(cell, header, hidden, event)


def test_reset_release_with_d_high_carries_the_reload_as_the_d_rise_does(kit_header):
    cell = load_cell("sg13g2_dfrbp_1")
    results = reload_results(cell, kit_header)
    plain_cell = load_cell("sg13g2_dfrbp_1")
    entry = next(entry for entry in plain_cell.hidden if entry.pin == "CLK" and entry.when == "D & RESET_B & !Q")
    entry.caused = {"fall": [("D", "CLK & RESET_B & !Q", "rise")]}

    hidden, _ = booking.book_cell(cell, results, kit_header)
    plain, _ = booking.book_cell(plain_cell, results, kit_header)

    for pin, when in (("D", "CLK & RESET_B & !Q"), ("RESET_B", "!Q & CLK & D")):
        own = {sense: np.array([r["groups"][[e.when for e in cell.hidden if e.pin == pin].index(when)][sense]
                                for r in booking.hidden_rows(cell, results, pin)]) for sense in booking.SENSES}
        # the edge that leaves D unlike Q carries the whole 7 fJ, and the opposite edge in the state gives it back
        assert np.allclose(hidden[pin]["groups"][when]["rise"], own["rise"] + 7 * FJ, rtol=0, atol=1e-21)
        assert np.allclose(hidden[pin]["groups"][when]["fall"], own["fall"] - 7 * FJ, rtol=0, atol=1e-21)
    assert hidden["D"]["groups"] == plain["D"]["groups"]
    assert hidden["RESET_B"]["groups"]["!Q & CLK & !D"] == plain["RESET_B"]["groups"]["!Q & CLK & !D"]
    assert np.allclose(plain["RESET_B"]["groups"]["!Q & CLK & D"]["rise"],
                       np.array(hidden["RESET_B"]["groups"]["!Q & CLK & D"]["rise"]) - 7 * FJ, rtol=0, atol=1e-21)


def test_reset_with_clk_high_and_d_low_gives_the_pending_reload_back(kit_header):
    cell = load_cell("sg13g2_dfrbp_1")
    results = reload_results(cell, kit_header)
    plain_cell = load_cell("sg13g2_dfrbp_1")
    next(arc for arc in plain_cell.arcs if arc.name == "RESET_B_Q").clears = [None] * 4

    _, outputs = booking.book_cell(cell, results, kit_header)
    _, plain = booking.book_cell(plain_cell, results, kit_header)

    def side(found, out, edge, when):
        group = next(group for group in found[out] if group["related_pin"] == "RESET_B" and group["when"] == when)
        return np.asarray(group["tables"][edge])

    when = "CLK & !D & !RESET_B"
    given = side(outputs, "Q", "fall", when) + side(outputs, "Q_N", "rise", when)
    before = side(plain, "Q", "fall", when) + side(plain, "Q_N", "rise", when)
    # the 8 fJ that the D fall in CLK & RESET_B & Q carried, split evenly between Q and Q_N
    assert np.allclose(given - before, -8 * FJ, rtol=0, atol=1e-21)
    assert np.allclose(side(outputs, "Q", "fall", when) - side(plain, "Q", "fall", when), -4 * FJ, rtol=0,
                       atol=1e-21)
    for other in ("!CLK & D & !RESET_B", "CLK & D & !RESET_B", "!CLK & !D & !RESET_B"):
        assert np.array_equal(side(outputs, "Q", "fall", other), side(plain, "Q", "fall", other))


def test_a_side_state_that_clears_where_the_output_names_the_related_pin_fails(kit_header):
    cell = load_cell("side_states_good", CASES)
    next(arc for arc in cell.arcs if arc.name == "CLK_GCLK").clears = [None, ("CLK", "GATE & !GCLK", "fall")]
    results = side_results(cell, kit_header, "CLK_GCLK", 1, 0.0, "fall", 0, 20 * FJ)
    with pytest.raises(booking.BookingError, match="a side state clears a pending extra, and GCLK names CLK"):
        booking.book_cell(cell, results, kit_header)


def test_clock_gate_books_the_gclk_rise_of_a_variant_without_lead_in(kit_header):
    cell = load_cell("sg13g2_lgcp_1")
    arc = next(arc for arc in cell.arcs if arc.name == "CLK_GCLK")
    assert arc.variants[arc.steady].lead == []
    results = side_results(cell, kit_header, "CLK_GCLK", 1, 0.0, "fall", 0, 20 * FJ)

    _, outputs = booking.book_cell(cell, results, kit_header)

    assert sorted(outputs["GCLK"][0]["tables"]) == ["fall", "rise"]


# THE WRITER'S FLOOR: AN OUTPUT TABLE NO MORE NEGATIVE THAN THE BOUND

@pytest.mark.parametrize("reference", [40 * FJ, 1.5 * FJ])         # bound 5 % of the event, and 0.5 fJ
@pytest.mark.parametrize("share, refused", [(1.001, True), (0.999, False)])
def test_writer_refuses_an_output_table_past_the_bound_below_zero(kit_header, corners, reference, share,
                                                                  refused):
    cell = load_cell("sg13g2_dlhq_1")
    row, column = 2, 4
    event_energy = reference / (1 + share * 0.05)
    if 0.05 * event_energy < 0.5 * FJ:
        event_energy = reference - share * 0.5 * FJ
    assert event_energy - reference == pytest.approx(-share * bound(event_energy), rel=1e-12, abs=0)

    def hidden(pin, when, sense, at):
        return reference if (pin, when, sense, at) == ("D", "!GATE & !Q", "rise", row) else 1.0 * FJ

    def event(arc, variant, out, edge, at, found_column):
        if (arc.name, edge, at, found_column) == ("D_Q", "rise", row, column):
            return event_energy
        return 60 * FJ

    results = made_up_results(cell, kit_header, hidden, event)
    if refused:
        with pytest.raises(booking.BookingError, match="D_Q Q rise .* negative past the power bound"):
            written_model(cell, results, kit_header, corners["typ"])
        return
    model = written_model(cell, results, kit_header, corners["typ"])
    value = written_group(model, "Q", "D")["rise_power"][row][column] * kit_header.energy_scale
    assert value == pytest.approx(event_energy - reference, rel=1e-9, abs=0)
    assert value < 0


# DESCRIPTION CHECKS OF SIDE STATES AND CAUSED ENERGY

def test_side_state_description_that_holds_every_key_loads():
    cell = load_cell("side_states_good", CASES)
    arc = cell.arcs[0]
    assert arc.side_whens == ["GATE", "!GATE"] and arc.steady == 0
    assert arc.causes == [None, ("GATE", "CLK & GCLK", "fall")]
    assert next(entry for entry in cell.hidden if entry.when == "GATE & !GCLK").caused == {
        "fall": [("GATE", "CLK & !GCLK", "rise")]}


@pytest.mark.parametrize("name, message", [
    ("side_states_garbled_target", "an edge is named by pin, when and sense"),
    ("side_states_garbled_target_when", "unexpected '&' in 'CLK & & GCLK'"),
    ("side_states_target_booked", "CLK fall in 'GCLK', which no hidden-power state of CLK measures"),
    ("side_states_target_absent", "GATE fall in 'GCLK', which no hidden-power state of GATE measures"),
    ("side_states_caused_target_booked", "caused by CLK fall in 'GCLK', which no hidden-power state"),
    ("side_states_caused_without_reference", "caused fall needs a reference state"),
    ("side_states_same_side_state", "two variants have the same side state"),
    ("side_states_steady_causes", "the steady variant adds no energy"),
    ("side_states_steady_clears", "the steady variant clears no pending extra"),
    ("side_states_clears_not_caused", "clears CLK fall in '!GATE & !GCLK', which no hidden-power state books as "
                                      "caused"),
    ("side_states_caused_none", "caused names no edge"),
    ("side_states_caused_twice", "CLK fall in 'GATE & !GCLK' names an edge twice"),
])
def test_side_state_description_that_is_wrong_fails(name, message):
    with pytest.raises(CellError, match=re.escape(message)):
        load_cell(name, CASES)


# OPENSTA'S REPORT AGAINST THE SAME TABLES BY HAND

STA_SLEW = 0.0966         # ns, an index point of every table
STA_LOAD = 0.0234         # pF
PERIOD = 1.0                # ns a step
# a recorded sequence of (GATE, D), one step a period, that returns to its start: Q follows D while GATE is high
RECORDED = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1),
            (1, 1), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (0, 0)]
ROW = re.compile(r"^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+(\S+)\s*$", re.M)


def library_powers(path, cell_name):
    """internal_power groups of one cell: {pin: [{related, when, tables: {name: (index_1, index_2, values)}}]}."""
    library = parse_liberty(Path(path).read_text())
    cell = next(group for group in library.get_groups("cell") if text_value(group.args[0]) == cell_name)
    found = {}
    for pin in cell.get_groups("pin"):
        groups = []
        for group in pin.get_groups("internal_power"):
            tables = {}
            for name in ("rise_power", "fall_power"):
                for table in group.get_groups(name):
                    index_2 = table.get_array("index_2")[0] if table.get("index_2") is not None else None
                    tables[name] = (list(table.get_array("index_1")[0]), index_2,
                                    np.array(table.get_array("values"), float))
            groups.append({"related": text_value(group["related_pin"] or ""),
                           "when": text_value(group["when"] or ""), "tables": tables})
        found[text_value(pin.args[0])] = groups
    return found


def at_point(group, name, slew, load=None):
    """A table's value at index points, 0 where the group has no such table (OpenSTA's reading)."""
    if name not in group["tables"]:
        return 0.0
    index_1, index_2, values = group["tables"][name]
    i = [round(value, 9) for value in index_1].index(slew)
    if index_2 is None:
        return float(values.reshape(-1)[i])
    return float(values[i][[round(value, 9) for value in index_2].index(load)])


def mean_energy(group, slew, load=None):
    return (at_point(group, "rise_power", slew, load) + at_point(group, "fall_power", slew, load)) / 2


def probability(when, duties):
    """Probability of a when string with every pin independent at its duty."""
    tree = parse_expression(when)
    pins = sorted(duties)
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, levels))
        if evaluate(tree, state):
            total += np.prod([duties[pin] if level else 1 - duties[pin] for pin, level in state.items()])
    return total


def recorded_activity(sequence):
    """Q after each step, and each signal's duty and transitions per ns over the sequence, taken as repeating.
    Q starts low, and the sequence must leave it low."""
    q_levels, q = [], 0
    for gate, d in sequence:
        q = d if gate else q
        q_levels.append(q)
    assert q_levels[-1] == 0
    signals = {"GATE": [step[0] for step in sequence], "D": [step[1] for step in sequence], "Q": q_levels}
    span = len(sequence) * PERIOD
    return q_levels, {name: {"duty": sum(levels) / len(levels),
                             "density": sum(levels[i] != levels[i - 1] for i in range(len(levels))) / span}
                      for name, levels in signals.items()}


def opensta_internal(powers, activity, slew, load, weigh_when=True):
    """Internal energy a ns as OpenSTA's power/Power.cc reads the groups (findInputInternalPower,
    findOutputInternalPower, findInputDuty; the two tests below run the installed sta against it): each group
    the mean of its rise and fall at the index point, a missing table counted as 0; an input group at its pin's
    density times the probability of its when, from each pin's duty taken as independent; each output's density
    split between its groups by the related pin's density times the probability of the group's when, or 0.5
    without one. weigh_when=False gives every output group 0.5. Only for outputs whose functions name no input
    (IQ, IQN), where OpenSTA would take a boolean difference instead."""
    duties = {pin: found["duty"] for pin, found in activity.items()}
    total = 0.0
    for pin, groups in powers.items():
        if not groups[0]["related"]:
            for group in groups:
                duty = probability(group["when"], duties) if group["when"] else 1.0
                total += activity[pin]["density"] * duty * mean_energy(group, slew)
            continue
        duty = [probability(group["when"], duties) if group["when"] and weigh_when else 0.5 for group in groups]
        shares = [activity[group["related"]]["density"] * found for group, found in zip(groups, duty)]
        for group, share in zip(groups, shares):
            total += activity[pin]["density"] * share / sum(shares) * mean_energy(group, slew, load)
    return total


def report_internal(report, instance):
    if sta.warnings(report):
        raise AssertionError("OpenSTA warned: " + "; ".join(sta.warnings(report)))
    rows = [row for row in ROW.findall(report) if row[4] == instance]
    assert len(rows) == 1, report
    return float(rows[0][0])


def latch_script(activity):
    lines = [f"read_liberty {CASES / 'booked_latch.lib'}", f"read_verilog {CASES / 'one_latch.v'}",
             "link_design one_latch", f"set_input_transition {STA_SLEW} [get_ports {{d gate}}]",
             f"set_load {STA_LOAD} [get_ports q]"]
    for port, pin in (("d", "D"), ("gate", "GATE")):
        lines.append(f"set_power_activity -input_ports {port} -density {activity[pin]['density']:.9g} "
                     f"-duty {activity[pin]['duty']:.9g}")
    # Q's activity from the same sequence, as a user sets every net's activity from a simulation
    lines.append(f"set_power_activity -pins [get_pins lat/Q] -density {activity['Q']['density']:.9g} "
                 f"-duty {activity['Q']['duty']:.9g}")
    lines.append("report_power -instances [get_cells lat] -digits 6")
    return "\n".join(lines) + "\n"


def test_booked_libraries_are_what_their_generator_writes(tmp_path, monkeypatch):
    committed = {path: path.read_text() for path in (booked_libraries.LATCH_LIBRARY, booked_libraries.SIDES_LIBRARY)}
    monkeypatch.setattr(booked_libraries, "LATCH_LIBRARY", tmp_path / "latch.lib")
    monkeypatch.setattr(booked_libraries, "SIDES_LIBRARY", tmp_path / "sides.lib")
    written = booked_libraries.write()
    assert [path.read_text() for path in written] == list(committed.values()), \
        "run tests/cases/booked_libraries.py again and commit the libraries"


@pytest.mark.skipif(shutil.which("sta") is None, reason="no sta on PATH")
def test_opensta_latch_power_against_the_tables_by_hand():
    powers = library_powers(CASES / "booked_latch.lib", "sg13g2_dlhq_1")
    q_levels, activity = recorded_activity(RECORDED)
    slew, load = STA_SLEW, STA_LOAD
    group = {(pin, entry["related"], entry["when"]): entry for pin, entries in powers.items() for entry in entries}

    # the events: each input edge by the state before it, each Q edge by the pin that moved it
    events = 0.0
    for index, (gate, d) in enumerate(RECORDED):
        before_gate, before_d = RECORDED[index - 1]
        before_q = q_levels[index - 1]
        for pin, old, new in (("D", before_d, d), ("GATE", before_gate, gate)):
            if old == new:
                continue
            state = {"GATE": before_gate, "D": before_d, "Q": before_q}
            whens = [when for (found, related, when) in group if found == pin and not related
                     and evaluate(parse_expression(when), state)]
            assert len(whens) == 1
            events += at_point(group[(pin, "", whens[0])], f"{'rise' if new else 'fall'}_power", slew)
        assert before_gate == gate or before_d == d
        if q_levels[index] != before_q:
            cause = "D" if before_gate and gate else "GATE"
            events += at_point(group[("Q", cause, "")], f"{'rise' if q_levels[index] else 'fall'}_power", slew, load)
    event_power = events / (len(RECORDED) * PERIOD) * 1e-12 / 1e-9

    # OpenSTA's weighting (opensta_internal); Q's function names neither D nor GATE, and its groups carry no when
    weighted = opensta_internal(powers, activity, slew, load)
    weighted_power = weighted * 1e-12 / 1e-9

    reported = report_internal(sta.run(shutil.which("sta"), latch_script(activity)), "lat")

    print(f"sg13g2_dlhq_1 over the recorded sequence: OpenSTA internal {reported * 1e6:.6f} uW, the tables with "
          f"OpenSTA's weighting {weighted_power * 1e6:.6f} uW, the tables summed over the events "
          f"{event_power * 1e6:.6f} uW")
    assert reported == pytest.approx(weighted_power, rel=2e-6, abs=0)
    # the sequence must be one where OpenSTA's weighting and the events part, or the match above shows nothing
    assert abs(event_power - weighted_power) > 1e-5 * weighted_power


# OPENSTA AND THE WHEN OF AN OUTPUT GROUP WHOSE FUNCTION DOES NOT NAME THE RELATED PIN

# CLK low nine tenths of the time and D high as often make !CLK & D the likely side state of a RESET_B fall
FLOP_ACTIVITY = {"CLK": {"density": 0.2, "duty": 0.1}, "D": {"density": 0.01, "duty": 0.9},
                 "RESET_B": {"density": 0.02, "duty": 0.8}, "Q": {"density": 0.1, "duty": 0.5},
                 "Q_N": {"density": 0.1, "duty": 0.5}}


def flop_script(activity):
    lines = [f"read_liberty {CASES / 'booked_sides.lib'}", f"read_verilog {CASES / 'one_flop.v'}",
             "link_design one_flop", f"set_input_transition {STA_SLEW} [all_inputs]",
             f"set_load {STA_LOAD} [get_ports {{q q_n}}]"]
    for pin in ("CLK", "D", "RESET_B"):
        lines.append(f"set_power_activity -input_ports {pin.lower()} -density {activity[pin]['density']:.9g} "
                     f"-duty {activity[pin]['duty']:.9g}")
    for pin in ("Q", "Q_N"):
        lines.append(f"set_power_activity -pins [get_pins ff/{pin}] -density {activity[pin]['density']:.9g} "
                     f"-duty {activity[pin]['duty']:.9g}")
    lines.append("report_power -instances [get_cells ff] -digits 6")
    return "\n".join(lines) + "\n"


@pytest.mark.skipif(shutil.which("sta") is None, reason="no sta on PATH")
def test_opensta_weighs_the_when_of_each_side_state_group():
    powers = library_powers(CASES / "booked_sides.lib", "sg13g2_dfrbp_1")
    sides = [group for group in powers["Q"] if group["related"] == "RESET_B"]
    assert [group["when"] for group in sides] == ["!CLK & D & !RESET_B", "CLK & D & !RESET_B",
                                                  "!CLK & !D & !RESET_B", "CLK & !D & !RESET_B"]
    energies = [mean_energy(group, STA_SLEW, STA_LOAD) for group in sides]
    assert len(set(energies)) == 4

    reported = report_internal(sta.run(shutil.which("sta"), flop_script(FLOP_ACTIVITY)), "ff")
    weighed = opensta_internal(powers, FLOP_ACTIVITY, STA_SLEW, STA_LOAD) * 1e-12 / 1e-9
    unweighed = opensta_internal(powers, FLOP_ACTIVITY, STA_SLEW, STA_LOAD, weigh_when=False) * 1e-12 / 1e-9

    # the share of Q's transitions that the RESET_B groups take, and what one group without when would take
    duties = {pin: found["duty"] for pin, found in FLOP_ACTIVITY.items()}
    reset, clock = FLOP_ACTIVITY["RESET_B"]["density"], FLOP_ACTIVITY["CLK"]["density"]
    side_duties = [float(probability(group["when"], duties)) for group in sides]
    side_share = reset * sum(side_duties) / (clock * 0.5 + reset * sum(side_duties))
    plain_share = reset * 0.5 / (clock * 0.5 + reset * 0.5)
    print(f"sg13g2_dfrbp_1 RESET_B side states at duties {[round(value, 4) for value in side_duties]}: OpenSTA "
          f"internal {reported * 1e6:.6f} uW, the tables with each when weighed {weighed * 1e6:.6f} uW, "
          f"with none weighed {unweighed * 1e6:.6f} uW; the RESET_B groups take {side_share:.4f} of Q's "
          f"transitions, one group without when would take {plain_share:.4f}")
    assert reported == pytest.approx(weighed, rel=2e-6, abs=0)
    assert abs(weighed - unweighed) > 1e-3 * weighed


def made_up_hidden_rows(cell, pin, first):
    """Hidden rows of one pin whose first index slew lies off the kit's, each state's energy its row number in fJ."""
    slews = [first] + [value * 1e-9 for value in (0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)]
    entries = [entry for entry in cell.hidden if entry.pin == pin]
    return [{"row": row, "index_slew": {"rise": slew, "fall": slew},
             "groups": [{"when": entry.when, "rise": (row + 1) * FJ, "fall": (row + 2) * FJ} for entry in entries]}
            for row, slew in enumerate(slews)]


@pytest.mark.parametrize("below, inside", [(0.49e-12, True), (0.51e-12, False)])
def test_reference_below_an_out_of_reach_first_slew(below, inside):
    # the first slew out of the ladder's reach: the arc row and the hidden rows each index it by their own pin slew
    cell = load_cell("sg13g2_dlhq_1")
    rows = made_up_hidden_rows(cell, "D", 19.13e-12)
    if not inside:
        with pytest.raises(booking.BookingError, match="outside the hidden index"):
            booking.reference_at(cell, rows, "D", "!GATE & !Q", "rise", 19.13e-12 - below)
        return
    assert booking.reference_at(cell, rows, "D", "!GATE & !Q", "rise", 19.13e-12 - below) == 1 * FJ
    assert booking.reference_at(cell, rows, "D", "!GATE & !Q", "fall", 2.5074e-9 + below) == 8 * FJ
