import pytest

from cellcornerpower.cells import Sequence
from cellcornerpower.drivers import Driver
from cellcornerpower.experiments.calibration import calibrate
from cellcornerpower.experiments.capacitance import SLEW_INDEX, pin_capacitance
from cellcornerpower.experiments.switching import run_windows
from cellcornerpower.measure import value_at

PIN_CAP = 10e-15
LOAD = 100e-15
# the test cells are plain capacitors and an ideal switch, which draw no static current
NO_LEAKAGE = [{"when": "!A", "supply_power": 0.0}, {"when": "A", "supply_power": 0.0}]


def supply_energy(vectors, window, vdd):
    """Supply energy of a window straight from the integrator, 1 V per fC."""
    charge = value_at(vectors["time"], vectors["qt_vdd"], window["stop"]) - value_at(
        vectors["time"], vectors["qt_vdd"], window["start"])
    return vdd * charge * 1e-15


# INPUT MONITOR

@pytest.fixture(scope="module")
def testcap(worker, corners, kit_header, case_cell):
    cell = case_cell("testcap")
    targets = [value * 1e-9 for value in kit_header.grid("delay")[:SLEW_INDEX + 1]]
    calibration = {("A", sense): calibrate(cell, corners["typ"], kit_header, "A", sense, targets)
                   for sense in ("rise", "fall")}
    return pin_capacitance(cell, corners["typ"], kit_header, NO_LEAKAGE, calibration)["A"]


@pytest.mark.parametrize("key", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_input_monitor_reads_plain_capacitor(testcap, key):
    assert testcap[key] == pytest.approx(PIN_CAP, rel=0.01, abs=0.0)


# SUPPLY MONITOR

@pytest.fixture(scope="module")
def switched(worker, corners, kit_header, case_cell):
    cell = case_cell("testswitch")
    corner = corners["typ"]
    sequence = Sequence({"A": 0}, [], [{"A": 1}, {"A": 0}])
    windows, _, vectors = run_windows(cell, corner, kit_header, sequence, {"A": Driver(1, 0.0)}, {"Y": LOAD},
                                      20e-12, NO_LEAKAGE)
    edges = {window["changed"]["A"]: window for window in windows if "A" in window["changed"]}
    return corner.vdd, edges, vectors


def test_output_follows_input(switched):
    _, edges, _ = switched
    assert edges["rise"]["outputs"]["Y"]["sense"] == "rise"
    assert edges["fall"]["outputs"]["Y"]["sense"] == "fall"


def test_supply_charge_over_cycle_is_load_energy(switched):
    vdd, edges, vectors = switched
    total = sum(supply_energy(vectors, edges[sense], vdd) for sense in ("rise", "fall"))
    assert total == pytest.approx(LOAD * vdd ** 2, rel=0.005, abs=0.0)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_window_energy_less_load_is_near_zero(switched, sense):
    vdd, edges, _ = switched
    assert abs(edges[sense]["energy"]) < 0.001 * LOAD * vdd ** 2
