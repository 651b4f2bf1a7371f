import pytest

from cellcornerpower.cells import load_cell
from cellcornerpower.drivers import Driver
from cellcornerpower.experiments.switching import run_windows
from cellcornerpower.experiments.transition import measured, table_row

LOADS = [1e-15, 64.8e-15]
# rung 0 with 37 fF of shaping gives a CLK rise of about 174 ps at typ
POINT = {"rung": 0, "cs": 37e-15, "slew": 174e-12, "target": 174e-12, "reached": True}


@pytest.fixture(scope="module")
def clock_to_q(worker, corners, kit_header):
    cell = load_cell("sg13g2_dfrbp_1")
    corner = corners["typ"]
    arc = next(arc for arc in cell.arcs if arc.name == "CLK_Q")
    calibration = {("CLK", "rise"): {"pin": "CLK", "sense": "rise", "points": [POINT]}}
    row = table_row(cell, corner, kit_header, arc, 0, calibration, None, [POINT["target"]], LOADS, 0)

    # same sequence, index load on both outputs
    windows, _, _ = run_windows(cell, corner, kit_header, arc.variants[0], {"CLK": Driver(POINT["rung"], POINT["cs"])},
                                {"Q": LOADS[1], "Q_N": LOADS[1]}, POINT["slew"])
    events = {window["outputs"]["Q"]["sense"]: window["energy"] for window in measured(windows, "CLK", "rise")}
    return row["outputs"], events


def test_both_clock_events_measured(clock_to_q):
    _, events = clock_to_q
    assert sorted(events) == ["fall", "rise"]


def test_q_rise_event_adds_up(clock_to_q):
    outputs, events = clock_to_q
    booked = outputs["Q"]["rise_energy"][1] + outputs["Q_N"]["fall_energy"][1]
    assert booked == pytest.approx(events["rise"], rel=0.02, abs=0.0)


def test_q_fall_event_adds_up(clock_to_q):
    outputs, events = clock_to_q
    booked = outputs["Q"]["fall_energy"][1] + outputs["Q_N"]["rise_energy"][1]
    assert booked == pytest.approx(events["fall"], rel=0.02, abs=0.0)


def test_other_output_holds_nothing_at_minimum_load(clock_to_q):
    outputs, _ = clock_to_q
    assert outputs["Q_N"]["rise_energy"][0] == 0.0
    assert outputs["Q_N"]["fall_energy"][0] == 0.0
