import copy
import tomllib

import numpy as np
import pytest

from cellcornerpower import decks
from cellcornerpower.cells import CELL_DIR, CellError, Sequence, cell_from_dict, cell_states, hidden_states
from cellcornerpower.experiments.hidden import hidden_windows
from cellcornerpower.experiments.switching import SETTLE_FLOOR, measure_windows, run_windows
from cellcornerpower.measure import MeasureError, settled

SAMPLE_CELLS = ("sg13g2_dfrbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")

# a buffer on A with a second input B that its output ignores
GATED = {"name": "gated", "group": "statetable",
         "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                  "Y": {"direction": "output", "state_function": "IQ"}},
         "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]},
         "hidden": [{"pin": "B", "when": "!A", "initial": "A=0 B=0", "lead": [], "steps": ["B=1", "B=0"]},
                    {"pin": "B", "when": "A", "rise": "none", "fall": "none"}]}
SPACING = 1e-9
LEAKAGE = [{"when": "!A", "supply_power": 2e-9}, {"when": "A", "supply_power": 3e-9}]


def description(name):
    return tomllib.loads((CELL_DIR / f"{name}.toml").read_text())


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_sample_hidden_states_partition_every_input(name):
    cell = cell_from_dict(description(name))
    for pin in cell.inputs:
        assert hidden_states(cell, pin)


@pytest.mark.parametrize("change", ["drop", "duplicate", "overlap"])
def test_hidden_states_that_are_no_partition_fail(change):
    data = description("sg13g2_dfrbp_1")
    clk = [entry for entry in data["hidden"] if entry["pin"] == "CLK"]
    if change == "drop":
        data["hidden"].remove(clk[0])
    elif change == "duplicate":
        data["hidden"].append(copy.deepcopy(clk[0]))
    else:
        clk[2]["when"] = "D"              # D & !RESET_B widened to D, over D & RESET_B & Q and D & RESET_B & !Q
    cell = cell_from_dict(data)

    with pytest.raises(CellError, match="not one"):
        hidden_states(cell, "CLK")


def test_cell_states_follow_the_functions():
    cell = cell_from_dict(description("sg13g2_dfrbp_1"))
    states = cell_states(cell)
    assert len(states) == 16
    assert all(state["Q_N"] == 1 - state["Q"] for state in states)
    gate = cell_from_dict(description("sg13g2_lgcp_1"))
    assert all(state["GCLK"] == (state["CLK"] and state["GCLK"]) for state in cell_states(gate))


@pytest.mark.parametrize("garble, message", [
    ({"when": "B & A"}, "cannot name the pin"),
    ({"pin": "Y"}, "not an input"),
    ({"rise": "elsewhere"}, "'output' or 'none'"),
    ({"when": None}, "when string"),
])
def test_garbled_hidden_entry_fails(garble, message):
    data = copy.deepcopy(GATED)
    data["hidden"][0].update(garble)
    with pytest.raises(CellError, match=message):
        cell_from_dict(data)


def test_booked_entry_with_steps_fails():
    data = copy.deepcopy(GATED)
    data["hidden"][1]["steps"] = ["B=1"]
    with pytest.raises(CellError, match="no steps"):
        cell_from_dict(data)


# ONE WINDOW BY HAND

def gated_vectors(vdd, charge_fc, follow_b=False):
    """B rises in the first step and falls in the second; the supply integrator climbs by charge_fc over 100 ps
    after each edge. Y stays low, or follows B when follow_b."""
    sequence = cell_from_dict(GATED).hidden[0].sequence
    times = decks.step_times(sequence, SPACING)
    time = np.arange(0.0, times[-1] + 0.5e-12, 1e-12)
    b = vdd * (np.clip((time - times[0]) / 20e-12, 0, 1) - np.clip((time - times[1]) / 20e-12, 0, 1))
    charge = charge_fc * (np.clip((time - times[0]) / 100e-12, 0, 1) + np.clip((time - times[1]) / 100e-12, 0, 1))
    return {"time": time, "a": np.zeros_like(time), "b": b, "y": b if follow_b else np.zeros_like(time),
            "qt_vdd": charge, "vp#branch": np.zeros_like(time), "qt_a": np.zeros_like(time),
            "qt_b": np.zeros_like(time)}


def test_hidden_window_energy_against_a_hand_calculation(corners, typ_header):
    corner = corners["typ"]
    cell = cell_from_dict(GATED)
    entry = cell.hidden[0]
    windows, unsettled = measure_windows(cell, corner, typ_header, entry.sequence, gated_vectors(corner.vdd, 6.0),
                                         SPACING, {"Y": 1e-15}, LEAKAGE)

    chosen = hidden_windows(cell, corner, entry, windows, "rise")

    # 6 fC from a 1.2 V supply, less 2 nW of the state !A over the 1 ns window
    assert unsettled == []
    assert len(chosen) == 1
    assert chosen[0]["energy"] == pytest.approx(1.2 * 6e-15 - 2e-9 * 1e-9, rel=1e-9, abs=0)
    assert hidden_windows(cell, corner, entry, windows, "fall")[0]["step"] == 1


def test_hidden_window_whose_output_moves_fails(corners, typ_header):
    corner = corners["typ"]
    data = copy.deepcopy(GATED)
    data["pins"]["Y"]["state_function"] = "IQ | B"          # stand-in for a cell whose output follows B
    cell = cell_from_dict(data)
    entry = cell.hidden[0]
    windows, _ = measure_windows(cell, corner, typ_header, entry.sequence,
                                 gated_vectors(corner.vdd, 6.0, follow_b=True), SPACING, {"Y": 1e-15}, LEAKAGE)

    with pytest.raises(MeasureError, match="moves"):
        hidden_windows(cell, corner, entry, windows, "rise")


def test_hidden_window_in_another_state_fails(corners, typ_header):
    corner = corners["typ"]
    cell = cell_from_dict(GATED)
    entry = cell.hidden[0]
    windows, _ = measure_windows(cell, corner, typ_header, entry.sequence, gated_vectors(corner.vdd, 6.0),
                                 SPACING, {"Y": 1e-15}, LEAKAGE)
    wrong = copy.copy(entry)
    wrong.when = "A"

    with pytest.raises(MeasureError, match="is not 'A'"):
        hidden_windows(cell, corner, wrong, windows, "rise")


def test_hidden_steps_without_the_edge_fail(corners, typ_header):
    corner = corners["typ"]
    cell = cell_from_dict(GATED)
    entry = copy.copy(cell.hidden[0])
    entry.sequence = Sequence({"A": 0, "B": 0}, [], [{"B": 1}])
    windows = [{"lead": False, "changed": {"B": "rise"}, "outputs": {"Y": {"sense": None, "v_start": 0.0}}}]

    with pytest.raises(MeasureError, match="no fall edge"):
        hidden_windows(cell, corner, entry, windows, "fall")


@pytest.mark.parametrize("end, passing", [(0.99 * SETTLE_FLOOR, True), (1.01 * SETTLE_FLOOR, False)])
def test_settle_floor_of_hidden_windows(end, passing):
    # a 300 nA peak, whose 1 % is 3 nA: only the floor lets a tail near 10 nA pass
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 300e-9, end])

    assert settled(time, current, 0.0, 2e-9, 0.0, SETTLE_FLOOR) == passing
    assert not settled(time, current, 0.0, 2e-9, 0.0)


# ONE WINDOW OF THE CLOSED LATCH, BY HAND FROM A .measure integ RUN

def test_closed_latch_hidden_window_against_a_measure_integ_run(worker, corners, kit_header):
    from cellcornerpower.cells import load_cell
    from cellcornerpower.drivers import Driver
    from cellcornerpower.experiments import power_check
    from cellcornerpower.experiments.calibration import calibrate
    cell = load_cell("sg13g2_dlhq_1")
    corner = corners["typ"]
    slew = 174e-12
    point = calibrate(cell, corner, kit_header, "D", "rise", [slew])["points"][0]
    driver = {"D": Driver(point["rung"], point["cs"])}
    entry = next(e for e in cell.hidden if e.pin == "D" and e.when == "!GATE & !Q")
    no_leakage = [{"when": "1", "supply_power": 0.0}]
    windows, _, _ = run_windows(cell, corner, kit_header, entry.sequence, driver, {"Q": 1e-15}, slew, no_leakage)
    measured = hidden_windows(cell, corner, entry, windows, "rise")[0]["energy"]

    # the check's own deck, the same D rise with GATE low: E = VDD * integral of the supply current
    step = len(entry.sequence.lead)
    times = [power_check.START + index * (power_check.SETTLE + 4 * slew)
             for index in range(len(entry.sequence.all_steps) + 1)]
    results = power_check.run_check(cell, corner, "closed latch, D rise", entry.sequence, driver, {"Q": 1e-15}, times,
                                    [f".measure tran q integ i(Vcell) from={times[step]:.6e} to={times[step + 1]:.6e}"],
                                    times[-1] + 10e-12)
    by_hand = corner.vdd * results["q"]

    # 1.38693 fJ against 1.38709 fJ on 2026-12-20, 0.16 aJ apart. The test holds them to 5 aJ, a third of a
    # percent of the window, because the check's own 5 % or 0.5 fJ would let a 0.4 fJ error pass here.
    assert by_hand > 1e-15
    assert measured == pytest.approx(by_hand, rel=0, abs=5e-18)


# ONE INDEX FOR EVERY STATE OF A ROW

TWO_STATES = {"name": "twostates", "group": "statetable",
              "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                       "Y": {"direction": "output", "state_function": "IQ"}},
              "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]},
              "hidden": [{"pin": "B", "when": "!A", "initial": "A=0 B=0", "lead": [], "steps": ["B=1", "B=0"]},
                         {"pin": "B", "when": "A", "initial": "A=1 B=0", "lead": [], "steps": ["B=1", "B=0"]}]}


def two_state_row(monkeypatch, slews):
    """hidden_row on B at an 18.6 ps index that a bare rung reached at 19.08 ps in the calibration; in the arc run
    the pin's slew is slews[when] whatever the shaping capacitor."""
    from cellcornerpower.experiments import hidden

    def run_windows(cell, corner, header, sequence, drivers, loads, slew, leakage, title="", loaded=None, **rest):
        when = "A" if sequence.initial["A"] else "!A"
        return [{"pins": {"B": {"slew": slews[when]}}, "energy": 1e-15}], 1e-9, {}

    monkeypatch.setattr(hidden, "run_windows", run_windows)
    monkeypatch.setattr(hidden, "hidden_windows", lambda cell, corner, entry, windows, sense: windows)
    point = {"target": 18.6e-12, "rung": 4, "cs": 0.0, "slew": 19.08e-12, "reached": True}
    calibration = {("B", sense): {"pin": "B", "sense": sense, "bare": {"4": 19.08e-12}, "points": [point]}
                   for sense in ("rise", "fall")}
    return hidden.hidden_row(cell_from_dict(TWO_STATES), None, None, "B", calibration, [], [18.6e-12], 1e-15, 0)


def test_row_with_one_state_too_slow_on_its_bare_rung_takes_its_pin_slew(monkeypatch):
    # !A reaches the pin at 19.05 ps, within 0.5 ps of the index; A at 19.12 ps, which no capacitor makes faster
    row = two_state_row(monkeypatch, {"!A": 19.05e-12, "A": 19.12e-12})
    assert row["index_slew"]["rise"] == pytest.approx(19.12e-12, rel=0, abs=1e-18)
    assert row["slew_deviation"]["rise"][1] == pytest.approx(-0.07e-12, rel=0, abs=1e-18)


def test_row_on_its_index_keeps_the_index(monkeypatch):
    row = two_state_row(monkeypatch, {"!A": 19.05e-12, "A": 18.9e-12})
    assert row["index_slew"]["fall"] == 18.6e-12


def test_row_whose_states_lie_apart_from_the_measured_index_fails(monkeypatch):
    # A only measurable at 19.9 ps, and !A 0.85 ps from it
    with pytest.raises(MeasureError, match="different slews"):
        two_state_row(monkeypatch, {"!A": 19.05e-12, "A": 19.9e-12})
