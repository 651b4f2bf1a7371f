import dataclasses

import numpy as np

import pytest

from cellcornerpower.cells import load_cell
from cellcornerpower.experiments.leakage import leakage_states, operating_point
from cellcornerpower.measure import STATE_TOLERANCE, level

STATE = "CLK & D & RESET_B & Q"
LEVELS = {"CLK": 1, "D": 1, "RESET_B": 1}


@pytest.fixture(scope="module")
def dfrbp():
    return load_cell("sg13g2_dfrbp_1")


def test_bare_operating_point_is_refused(worker, corners, dfrbp):
    corner = corners["hot"]
    found = operating_point(dfrbp, corner, LEVELS)
    current = found.pop("i(vp)")
    storage = [f"xdut.{node}" for node in dfrbp.storage]

    # storage nodes at mid-rail
    for name in storage:
        assert abs(found[name] - corner.vdd / 2) < 0.1 * corner.vdd, name

    # refused by the state rule
    assert any(level(value, corner.vdd, STATE_TOLERANCE) is None for value in found.values())

    # crowbar current of the unresolved state
    assert 10e-6 <= current < 100e-6


def test_lead_in_sets_the_state(worker, corners, kit_header, dfrbp):
    held = [entry for entry in dfrbp.leakage if entry[0] == STATE]
    assert len(held) == 1

    # leakage_states raises when the state rule refuses the end of the hold
    found = leakage_states(dataclasses.replace(dfrbp, leakage=held), corners["hot"], kit_header)
    assert [state["when"] for state in found] == [STATE]
    assert 0.0 < found[0]["power"] < 100e-9


def test_leakage_is_the_power_of_every_source(worker, corners, kit_header, dfrbp):
    from cellcornerpower import engine
    from cellcornerpower.cells import Sequence
    from cellcornerpower.drivers import Driver
    from cellcornerpower.experiments import leakage

    corner = corners["typ"]
    held = [entry for entry in dfrbp.leakage if entry[0] == STATE]
    found = leakage_states(dataclasses.replace(dfrbp, leakage=held), corner, kit_header)[0]

    # the same hold again, summed by hand over the cell's supply and every input branch
    sequence = Sequence(held[0][1].initial, held[0][1].lead, [{}])
    deck = engine.render_sequence(dfrbp, corner, sequence, {pin: Driver(1, 0.0) for pin in dfrbp.inputs},
                                  {out: 1e-15 for out in dfrbp.outputs}, leakage.LEAD_SPACING, "hand sum",
                                  probes=dfrbp.storage)
    vectors = engine.simulate(deck, leakage.LEAD_SPACING, sequence.starts[-1], step=leakage.HOLD_STEP,
                              hold=leakage.HOLD)
    time = vectors["time"]
    last = time >= time[-1] - leakage.AVERAGE
    power = corner.vdd * vectors["vp#branch"]
    for pin in dfrbp.inputs:
        power = power + vectors[pin.lower()] * vectors[f"vin_{pin.lower()}#branch"]
    by_hand = np.trapezoid(power[last], time[last]) / (time[last][-1] - time[last][0])

    assert found["power"] == pytest.approx(by_hand, rel=0.01, abs=0)
    assert found["power"] == pytest.approx(found["supply_power"] + sum(found["input_power"].values()), rel=1e-12, abs=0)
    # every input of this state is high, so each branch takes some gate current
    assert all(value > 0.0 for value in found["input_power"].values())
