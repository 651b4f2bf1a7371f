import dataclasses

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
