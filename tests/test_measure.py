import math

import numpy as np
import pytest

from cellcornerpower import measure
from cellcornerpower.measure import MeasureError

VDD = 1.2


class FakeHeader:
    """Input threshold apart from the output one, and a slew derate of 0.5."""

    thresholds = {
        "input_threshold_pct_rise": 30.0, "input_threshold_pct_fall": 70.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
        "slew_derate_from_library": 0.5,
    }

    def threshold(self, name):
        return self.thresholds[name] / 100.0


def ramp(rising, start=1e-9, width=100e-12, stop=3e-9, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    share = np.clip((time - start) / width, 0.0, 1.0)
    return time, VDD * (share if rising else 1.0 - share)


def exponential(rising, start=1e-9, tau=100e-12, stop=3e-9, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    decay = np.where(time < start, 1.0, np.exp(-(time - start) / tau))
    return time, VDD * (1.0 - decay if rising else decay)


# CROSSINGS AND EDGES

def test_crossing_on_linear_ramp_is_exact():
    time, volts = ramp(True)
    assert measure.crossing(time, volts, 0.5 * VDD, True, 0.0, 3e-9) == pytest.approx(1.05e-9, abs=1e-15)


def test_crossing_ignores_crossing_before_window():
    time, volts = ramp(True)
    with pytest.raises(MeasureError):
        measure.crossing(time, volts, 0.5 * VDD, True, 1.06e-9, 3e-9)


def test_crossing_in_wrong_sense_raises():
    time, volts = ramp(True)
    with pytest.raises(MeasureError):
        measure.crossing(time, volts, 0.5 * VDD, False, 0.0, 3e-9)


def test_crossing_of_level_never_reached_raises():
    time, volts = ramp(True)
    with pytest.raises(MeasureError):
        measure.crossing(time, volts, 1.1 * VDD, True, 0.0, 3e-9)


def test_header_thresholds_are_the_kits(typ_header):
    assert typ_header.threshold("output_threshold_pct_rise") == 0.5
    assert typ_header.threshold("slew_lower_threshold_pct_fall") == 0.2
    assert typ_header.threshold("slew_upper_threshold_pct_rise") == 0.8


@pytest.mark.parametrize("rising", [True, False])
def test_edge_on_linear_ramp_gives_mid_delay_and_60_percent_slew(typ_header, rising):
    time, volts = ramp(rising)
    t_mid, slew = measure.edge(time, volts, VDD, rising, 0.5e-9, 3e-9, typ_header)
    assert t_mid == pytest.approx(1.05e-9, abs=1e-15)
    assert slew == pytest.approx(60e-12, abs=1e-15)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_on_exponential_gives_tau_ln2_delay_and_tau_ln4_slew(typ_header, rising):
    tau = 100e-12
    time, volts = exponential(rising, tau=tau)
    t_mid, slew = measure.edge(time, volts, VDD, rising, 0.5e-9, 3e-9, typ_header)
    assert t_mid - 1e-9 == pytest.approx(tau * math.log(2), rel=1e-4, abs=0)
    assert slew == pytest.approx(tau * math.log(4), rel=1e-4, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_input_edge_on_linear_ramp_with_kit_thresholds(typ_header, rising):
    time, volts = ramp(rising)
    t_mid, slew = measure.input_edge(time, volts, VDD, rising, 0.5e-9, 3e-9, typ_header)
    assert t_mid == pytest.approx(1.05e-9, abs=1e-15)
    assert slew == pytest.approx(60e-12, abs=1e-15)


def test_input_edge_uses_input_threshold_and_slew_derate():
    time, volts = ramp(True)
    t_mid, slew = measure.input_edge(time, volts, VDD, True, 0.5e-9, 3e-9, FakeHeader())
    assert t_mid == pytest.approx(1.03e-9, abs=1e-15)
    assert slew == pytest.approx(120e-12, abs=1e-15)

    time, volts = ramp(False)
    t_mid, _ = measure.input_edge(time, volts, VDD, False, 0.5e-9, 3e-9, FakeHeader())
    assert t_mid == pytest.approx(1.03e-9, abs=1e-15)


def test_edge_without_crossing_in_window_raises(typ_header):
    time, volts = ramp(True)
    with pytest.raises(MeasureError):
        measure.edge(time, volts, VDD, True, 1.5e-9, 3e-9, typ_header)
    with pytest.raises(MeasureError):
        measure.edge(time, volts, VDD, False, 0.5e-9, 3e-9, typ_header)


def test_edge_that_stops_between_slew_thresholds_raises(typ_header):
    time, volts = ramp(True)
    with pytest.raises(MeasureError):
        measure.edge(time, volts, VDD, True, 0.5e-9, 1.07e-9, typ_header)


# WINDOW ENERGY

def charged_capacitor(capacitance, leakage_a, internal_charge=0.0):
    """Load voltage and supply integrator (1 V per fC) for one rise at 1 ns and one fall at 3 ns.

    The supply gives C dV while the load rises and nothing while it falls, except internal_charge
    spread over the fall edge.
    """
    time = np.arange(0.0, 5e-9 + 0.5e-12, 1e-12)
    tau = 20e-12
    rise = np.where(time < 1e-9, 0.0, 1.0 - np.exp(-(time - 1e-9) / tau))
    fall = np.where(time < 3e-9, 1.0, np.exp(-(time - 3e-9) / tau))
    load = VDD * rise * fall
    supply = capacitance * VDD * rise + internal_charge * (1.0 - fall) + leakage_a * time
    return time, load, supply / 1e-15


def test_rise_window_energy_less_load_is_zero():
    # leakage energy 2.5 fJ over the window, far above the 0.014 fJ tolerance, so a dropped term fails
    capacitance, leakage_a = 10e-15, 1e-6
    time, load, charge = charged_capacitor(capacitance, leakage_a)
    start, stop = 0.9e-9, 3e-9
    loads = [(capacitance, measure.value_at(time, load, start), measure.value_at(time, load, stop))]
    energy = measure.window_energy(time, charge, start, stop, VDD, VDD * leakage_a, loads)
    assert abs(energy) < 1e-3 * capacitance * VDD ** 2
    assert VDD * leakage_a * (stop - start) > 100 * 1e-3 * capacitance * VDD ** 2
    flipped = measure.window_energy(time, charge, start, stop, VDD, -VDD * leakage_a, loads)
    assert abs(flipped) > 1e-3 * capacitance * VDD ** 2


def test_supply_energy_per_cycle_is_c_vdd_squared():
    capacitance = 10e-15
    time, _, charge = charged_capacitor(capacitance, 0.0)
    energy = measure.window_energy(time, charge, 0.9e-9, 5e-9, VDD, 0.0, [])
    assert energy == pytest.approx(capacitance * VDD ** 2, rel=0.005, abs=0)


def test_falling_load_is_not_subtracted():
    capacitance, internal_charge = 10e-15, 2e-15
    time, load, charge = charged_capacitor(capacitance, 0.0, internal_charge)
    start, stop = 2.9e-9, 5e-9
    loads = [(capacitance, measure.value_at(time, load, start), measure.value_at(time, load, stop))]
    assert loads[0][1] > loads[0][2]
    energy = measure.window_energy(time, charge, start, stop, VDD, 0.0, loads)
    assert energy == pytest.approx(internal_charge * VDD, rel=1e-6, abs=0)


def test_window_energy_outside_data_raises():
    time, _, charge = charged_capacitor(10e-15, 0.0)
    with pytest.raises(MeasureError):
        measure.window_energy(time, charge, 1e-9, 6e-9, VDD, 0.0, [])


# SETTLING AND RAIL LEVELS

def supply_current(end_share, peak=1e-3, leakage_a=1e-9):
    """Negative supply current: a pulse of the given peak above leakage, ending at end_share of it."""
    time = np.linspace(0.0, 1e-9, 101)
    current = -(leakage_a + peak * np.exp(-time / 0.1e-9))
    current[-1] = -(leakage_a + end_share * peak)
    return time, current, leakage_a


def test_settled_just_inside_one_percent():
    time, current, leakage_a = supply_current(0.0099)
    assert measure.settled(time, current, 0.0, 1e-9, leakage_a) is True


def test_settled_just_past_one_percent_is_false():
    time, current, leakage_a = supply_current(0.0101)
    assert measure.settled(time, current, 0.0, 1e-9, leakage_a) is False


def test_settled_current_at_leakage_is_settled():
    time = np.linspace(0.0, 1e-9, 11)
    assert measure.settled(time, np.full(11, -1e-9), 0.0, 1e-9, 1e-9) is True


def test_settled_window_without_points_raises():
    time, current, leakage_a = supply_current(0.0)
    with pytest.raises(MeasureError):
        measure.settled(time, current, 0.5e-9, 0.505e-9, leakage_a)


@pytest.mark.parametrize("voltage, expected", [
    (VDD * (1 - 0.0009), 1), (VDD * (1 + 0.0009), 1),
    (VDD * (1 - 0.0011), None), (VDD * (1 + 0.0011), None),
    (VDD * 0.0009, 0), (-VDD * 0.0009, 0),
    (VDD * 0.0011, None), (-VDD * 0.0011, None),
    (0.5 * VDD, None),
])
def test_level_within_tenth_of_percent_of_rail(voltage, expected):
    assert measure.level(voltage, VDD) == expected


# MEAN

def test_mean_between_on_piecewise_linear_matches_hand_value():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.mean_between(time, values, 0.5, 2.5) == pytest.approx(1.75, rel=1e-12, abs=0)
    assert measure.mean_between(time, values, 0.0, 3.0) == pytest.approx(4.0 / 3.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 3.1), (2.0, 2.0), (2.0, 1.0)])
def test_mean_between_outside_data_or_empty_raises(start, stop):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    with pytest.raises(MeasureError):
        measure.mean_between(time, values, start, stop)
