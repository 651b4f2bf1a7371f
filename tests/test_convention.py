import pytest

from cellcornerpower.cells import load_cell
from cellcornerpower.drivers import Driver
from cellcornerpower.experiments.calibration import calibrate
from cellcornerpower.experiments.switching import run_windows
from cellcornerpower.experiments.transition import measured, table_row

LOADS = [1e-15, 64.8e-15]
# Both sides of the sum rule are taken with the leakage of every state set to 0 W, so they compare like with like.
NO_LEAKAGE = [{"when": "1", "supply_power": 0.0}]
SLEW = 174e-12


@pytest.fixture(scope="module")
def clock_to_q(worker, corners, kit_header):
    cell = load_cell("sg13g2_dfrbp_1")
    corner = corners["typ"]
    arc = next(arc for arc in cell.arcs if arc.name == "CLK_Q")
    calibration = {("CLK", "rise"): calibrate(cell, corner, kit_header, "CLK", "rise", [SLEW])}
    point = calibration[("CLK", "rise")]["points"][0]
    row = table_row(cell, corner, kit_header, arc, calibration, NO_LEAKAGE, [SLEW], LOADS, 0)
    cs = row["drivers"]["rise"][0]["cs"]

    # same sequence, index load on both outputs
    windows, _, _ = run_windows(cell, corner, kit_header, arc.variants[0], {"CLK": Driver(point["rung"], cs)},
                                {"Q": LOADS[1], "Q_N": LOADS[1]}, SLEW, NO_LEAKAGE)
    events = {window["outputs"]["Q"]["sense"]: window["energy"] for window in measured(windows, "CLK", "rise")}
    return row["outputs"], events


def test_both_clock_events_measured(clock_to_q):
    _, events = clock_to_q
    assert sorted(events) == ["fall", "rise"]


def test_q_rise_event_adds_up(clock_to_q):
    outputs, events = clock_to_q
    booked = outputs["Q"]["rise_energy"][1] + outputs["Q_N"]["fall_energy"][1]
    assert booked == pytest.approx(events["rise"], rel=0.005, abs=0.0)


def test_q_fall_event_adds_up(clock_to_q):
    outputs, events = clock_to_q
    booked = outputs["Q"]["fall_energy"][1] + outputs["Q_N"]["rise_energy"][1]
    assert booked == pytest.approx(events["fall"], rel=0.005, abs=0.0)


def test_other_output_holds_nothing_at_minimum_load(clock_to_q):
    outputs, _ = clock_to_q
    assert outputs["Q_N"]["rise_energy"][0] == 0.0
    assert outputs["Q_N"]["fall_energy"][0] == 0.0
