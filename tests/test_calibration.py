import numpy as np
import pytest

from cellcornerpower.cells import load_cell
from cellcornerpower.drivers import within
from cellcornerpower.experiments.calibration import WAVEFORM_VOLTAGES, calibrate

TARGET = 174e-12


# TOLERANCE

@pytest.mark.parametrize("offset, passes", [(0.99e-12, True), (-0.99e-12, True), (1.01e-12, False),
                                            (-1.01e-12, False)])
def test_relative_bound_governs_at_100ps(offset, passes):
    assert within(100e-12 + offset, 100e-12) is passes


@pytest.mark.parametrize("offset, passes", [(0.49e-12, True), (-0.49e-12, True), (0.51e-12, False),
                                            (-0.51e-12, False)])
def test_absolute_bound_governs_at_18p6ps(offset, passes):
    assert within(18.6e-12 + offset, 18.6e-12) is passes


# CLK OF sg13g2_dfrbp_1 AT typ

@pytest.fixture(scope="module", params=["rise", "fall"])
def clock_edge(request, worker, corners, kit_header):
    return calibrate(load_cell("sg13g2_dfrbp_1"), corners["typ"], kit_header, "CLK", request.param, [TARGET])


def test_calibrated_slew_within_tolerance(clock_edge):
    point = clock_edge["points"][0]
    assert point["reached"] is True
    assert point["target"] == TARGET
    assert within(point["slew"], TARGET)


def test_calibration_runs_bounded(clock_edge):
    assert clock_edge["runs"] <= 12 + len(clock_edge["bare"])


def test_driver_waveform_shape(clock_edge):
    waveform = clock_edge["points"][0]["waveform"]
    assert len(waveform) == len(WAVEFORM_VOLTAGES) == 25
    assert waveform[0] == 0.0
    assert np.all(np.diff(waveform) >= 0.0)
