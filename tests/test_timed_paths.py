import types

import pytest

from checks import timed_paths as check

REPORT = """Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ff2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

   0.00000    0.00000   clock clk (rise edge)
   0.14800    0.14800   icg/GCLK (sg13g2_lgcp_1)
   0.33100    0.47900 ^ ff1/Q (sg13g2_dfrbp_1)
              0.47900   data arrival time

              3.95104   data required time
             -0.47900   data arrival time
-------
Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
   0.36200    0.51000 v ff1/Q (sg13g2_dfrbp_1)
              0.51000   data arrival time
"""


def test_two_arrivals_are_read_rise_first():
    found = check.arrivals(REPORT, 1e-9)
    assert found["rise"] == pytest.approx(0.479e-9, rel=1e-9, abs=0)
    assert found["fall"] == pytest.approx(0.510e-9, rel=1e-9, abs=0)


UNCONSTRAINED_FALL = REPORT.split("-------")[0] + """Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ff2 (rising edge-triggered flip-flop)
Path Group: unconstrained
Path Type: max
   0.00000    0.14800 ^ ff1/CLK (sg13g2_dfrbp_1)
   0.36200    0.51000 v ff1/Q (sg13g2_dfrbp_1)
   0.00000    0.51000 v ff2/D (sg13g2_dfrbp_1)
              0.51000   data arrival time
(Path is unconstrained)
"""


def test_unconstrained_fall_is_timed_like_a_checked_one():
    # the setup of a falling D left out of the library leaves that path without a check
    assert check.arrivals(UNCONSTRAINED_FALL, 1e-9) == check.arrivals(REPORT, 1e-9)
    header = types.SimpleNamespace(time_scale=1e-9, cap_scale=1e-12)
    script = check.sta_script("x.lib", {"rise": 50e-12, "fall": 50e-12}, 0.0, header).splitlines()
    reports = [line for line in script if line.startswith("report_checks")]
    assert len(reports) == 2 and all("-unconstrained" in line for line in reports)


@pytest.mark.parametrize("report", [REPORT.split("-------")[0], "", REPORT + "\nWarning: liberty cell not found\n"],
                         ids=["one path", "empty", "warning"])
def test_missing_path_or_warning_fails(report):
    with pytest.raises(check.CheckError):
        check.arrivals(report, 1e-9)


@pytest.mark.parametrize("sta, spice, inside", [(110e-12, 100e-12, True), (110.2e-12, 100e-12, False),
                                                 (90.1e-12, 100e-12, True), (89.9e-12, 100e-12, False)])
def test_limit_is_ten_percent_either_way(sta, spice, inside):
    assert check.error_of(sta, spice)[1] == inside


def test_spice_arrival_that_is_no_delay_fails():
    with pytest.raises(check.CheckError):
        check.error_of(100e-12, 0.0)


def test_stimulus_launches_a_rise_then_a_fall():
    ports = {port["name"]: port["points"] for port in check.stimulus(1.2)}
    data = [float(value) for value in ports["d"].split()]
    times, levels = data[0::2], data[1::2]
    # d rises before the second clock rise and falls before the third
    rise_at = times[levels.index(1.2)]
    fall_at = times[len(levels) - 1 - levels[::-1].index(1.2) + 1]
    assert check.FIRST < rise_at < check.FIRST + check.PERIOD
    assert check.FIRST + check.PERIOD < fall_at < check.FIRST + 2 * check.PERIOD


def test_unwired_port_fails():
    ports = {"sg13g2_lgcp_1": ["CLK", "GATE", "GCLK", "VDD", "VSS"],
             "sg13g2_dfrbp_1": ["CLK", "D", "RESET_B", "Q", "Q_N", "SCAN", "VDD", "VSS"]}
    with pytest.raises(check.CheckError, match="SCAN"):
        check.instances(ports)
