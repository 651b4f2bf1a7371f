import copy
import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from cellcornerpower.kit import open_kit
from checks import design_power
from checks.shift_register import CASES as CASES_OF_SHIFT_REGISTER
from checks.design_power import CYCLES, LEAD, Case, CheckError, burst, runs

PS, NS, FF, FJ = 1e-12, 1e-9, 1e-15, 1e-15
VDD = 1.2


# LIMIT

@pytest.mark.parametrize("sta, inside", [(1.0999e-6, True), (1.1001e-6, False), (0.9001e-6, True),
                                         (0.8999e-6, False)])
def test_limit_is_ten_percent_either_way(sta, inside):
    assert design_power.error_of(sta, 1e-6)[1] == inside


@pytest.mark.parametrize("spice", [0.0, -1e-6])
def test_ngspice_power_that_is_no_power_fails(spice):
    with pytest.raises(CheckError, match="not a power"):
        design_power.error_of(1e-6, spice)


# OPENSTA REPORT

def report(cases):
    return (cases / "design_power_report.txt").read_text()


def test_total_row_is_read_in_watts(cases):
    assert design_power.design_total(report(cases)) == {"internal": 5.973110e-06, "switching": 2.025000e-06,
                                                        "leakage": 3.642184e-10, "total": 7.998474e-06}


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("\nTotal ", "\nSum "), "0 Total rows"),
    (lambda text: text + next(line for line in text.splitlines() if line.startswith("Total")) + "\n",
     "2 Total rows"),
    (lambda text: text.replace("7.998474e-06 100.0%", "7.99x474e-06 100.0%"), "0 Total rows"),
    (lambda text: text.replace("5.973110e-06 2.025000e-06 3.642184e-10 7.998474e-06 100.0%",
                               "5.973110e-06 2.025.00e-06 3.642184e-10 7.998474e-06 100.0%"), "garbled"),
    (lambda text: "Warning: clock_gate.v line 2, module sg13g2_lgcp_1 not found.\n" + text, "OpenSTA warned"),
    (lambda text: "", "0 Total rows"),
])
def test_missing_or_garbled_report_fails(cases, change, words):
    with pytest.raises(CheckError, match=words):
        design_power.design_total(change(report(cases)))


# NETLIST

LIBRARY = {"sg13g2_dlhq_1": {"D": ("input", 1.6 * FF), "GATE": ("input", 1.7 * FF), "Q": ("output", 0.0)}}
MODULE = {
    "ports": {"clk": {"direction": "input", "bits": [2]},
              "d": {"direction": "input", "bits": [3, 4]},
              "q": {"direction": "output", "bits": [5, 6]}},
    "cells": {"$auto$dfflibmap.cc:1$7": {"type": "sg13g2_dlhq_1", "connections": {"D": [3], "GATE": [2], "Q": [8]}},
              "u2": {"type": "sg13g2_dlhq_1", "connections": {"D": [8], "GATE": ["1"], "Q": [5]}},
              "u3": {"type": "sg13g2_dlhq_1", "connections": {"D": [4], "GATE": ["0"], "Q": [6]}}},
    "netnames": {"clk": {"bits": [2]}, "d": {"bits": [3, 4]}, "q": {"bits": [5, 6]}, "inner": {"bits": [8]}},
}


def test_clean_module_gives_instances_and_nodes():
    assert design_power.instances(MODULE, LIBRARY) == [
        ("autodfflibmapcc17", "sg13g2_dlhq_1", {"D": "d_0", "GATE": "clk", "Q": "n8"}),
        ("u2", "sg13g2_dlhq_1", {"D": "n8", "GATE": "vdd_drv", "Q": "q_0"}),
        ("u3", "sg13g2_dlhq_1", {"D": "d_1", "GATE": "0", "Q": "q_1"}),
    ]


def test_clean_module_gives_ports_by_bit():
    assert design_power.design_ports(MODULE) == ({"clk": "clk", "d[0]": "d_0", "d[1]": "d_1"},
                                                 {"q[0]": "q_0", "q[1]": "q_1"})


@pytest.mark.parametrize("cell", ["$_DFF_P_", "$_DLATCH_P_", "sg13g2_dfrbp_1"])
def test_primitive_or_cell_outside_the_library_fails(cell):
    module = copy.deepcopy(MODULE)
    module["cells"]["u2"]["type"] = cell
    with pytest.raises(CheckError, match="not a cell of the library"):
        design_power.instances(module, LIBRARY)


@pytest.mark.parametrize("bits", [[3, 4], [], ["x"], [99]])
def test_pin_not_wired_to_one_known_bit_fails(bits):
    module = copy.deepcopy(MODULE)
    module["cells"]["u3"]["connections"]["D"] = bits
    with pytest.raises(CheckError, match="u3 pin D is wired"):
        design_power.instances(module, LIBRARY)


# TABLES

@pytest.mark.parametrize("x, expected", [
    (1.5, 10.0 + 0.5 * 3.0),                # first interval
    (3.0, 13.0 + 0.5 * -2.0),
    (6.0, 11.0 + 0.5 * 9.0),                # last interval
    (0.0, 10.0 - 1.0 * 3.0),                # below the first point, on the first slope
    (10.0, 11.0 + 1.5 * 9.0),               # past the last point, on the last slope
])
def test_interpolate_on_and_past_the_grid(x, expected):
    assert design_power.interpolate([1.0, 2.0, 4.0, 8.0], [10.0, 13.0, 11.0, 20.0], x) == pytest.approx(expected)


KEYS = [("D", "", "!GATE & !Q"), ("D", "", "!GATE & Q"), ("D", "", "GATE")]


@pytest.mark.parametrize("order", [1, -1])
def test_one_group_picks_the_key_whose_when_holds(order):
    keys = KEYS[::order]
    assert design_power.one_group(keys, {"GATE": 0, "Q": 1}, "lat D") == ("D", "", "!GATE & Q")
    assert design_power.one_group(keys, {"GATE": 1, "Q": 0}, "lat D") == ("D", "", "GATE")


@pytest.mark.parametrize("keys, words", [
    (KEYS[:2], "0 groups"),
    (KEYS + [("D", "", "Q")], "2 groups"),
    (KEYS[:2] + [("D", "", "GATE &")], "lat D: expression 'GATE &' ends early"),
    (KEYS[:2] + [("D", "", "GATE & CLK")], "lat D: no level for 'CLK'"),
])
def test_none_two_or_a_garbled_when_fails(keys, words):
    with pytest.raises(CheckError, match=words):
        design_power.one_group(keys, {"GATE": 1, "Q": 1}, "lat D")


# EVENT SUM

SLEWS = [20 * PS, 40 * PS, 80 * PS]
LOADS = [1 * FF, 5 * FF]
PINS = {"D": ("input", 1.6 * FF), "GATE": ("input", 1.7 * FF), "Q": ("output", 0.0)}
HIDDEN = [("D", "!GATE & !Q", [1.0, 2.0, 4.0], [1.1, 2.1, 4.1]),
          ("D", "!GATE & Q", [0.5, 0.7, 1.1], [0.6, 0.8, 1.4]),
          ("D", "GATE", [3.0, 3.4, 4.2], [2.0, 2.6, 3.0]),
          ("GATE", "!D & !Q", [5.5, 6.5, 7.5], [1.5, 1.9, 2.7]),
          ("GATE", "!D & Q", [5.0, 6.0, 8.0], [1.2, 1.6, 2.4]),
          ("GATE", "D & !Q", [7.0, 9.0, 13.0], [1.3, 1.7, 2.5]),
          ("GATE", "D & Q", [7.5, 9.5, 13.5], [4.0, 4.8, 6.4])]
ARCS = [("GATE", [[10, 14], [12, 18], [16, 26]], [[8, 10], [9, 12], [11, 16]]),
        ("D", [[20, 24], [22, 28], [26, 36]], [[17, 19], [18, 21], [20, 25]])]
TABLES = {}
for pin, when, rise, fall in HIDDEN:
    for sense, values in (("rise", rise), ("fall", fall)):
        TABLES[(pin, "", when, sense)] = {"index_1": SLEWS, "values": [value * FJ for value in values]}
for related, rise, fall in ARCS:
    for sense, values in (("rise", rise), ("fall", fall)):
        TABLES[("Q", related, "", sense)] = {"index_1": SLEWS, "index_2": LOADS,
                                             "values": [[value * FJ for value in row] for row in values]}
LEAKAGE = [{"when": "GATE", "value": 200e-12}, {"when": "!GATE & Q", "value": 400e-12},
           {"when": "!GATE & !Q", "value": 100e-12}]
EDGES = {"D": [(1.0 * NS, True, 30 * PS), (4.0 * NS, False, 60 * PS), (7.0 * NS, True, 30 * PS)],
         "GATE": [(2.0 * NS, True, 40 * PS), (3.0 * NS, False, 45 * PS), (5.0 * NS, True, 40 * PS),
                  (9.0 * NS, False, 45 * PS)],
         "Q": [(2.1 * NS, True, 50 * PS), (5.1 * NS, False, 50 * PS), (7.1 * NS, True, 50 * PS)]}
PIN_LOADS = {"D": 0.0, "GATE": 0.0, "Q": 3 * FF}
START, STOP = 0.5 * NS, 10 * NS


def event_sum(edges):
    return design_power.event_sum("lat", PINS, TABLES, LEAKAGE, edges, PIN_LOADS, {"D": 0, "GATE": 0, "Q": 0},
                                  START, STOP, VDD)


def test_event_sum_of_a_recorded_sequence_against_a_hand_sum():
    internal = (1.5        # 1.0 ns D rise at 30 ps, !GATE & !Q: halfway from 1.0 to 2.0
                + 9.0      # 2.0 ns GATE rise at 40 ps, D & !Q
                + 15.0     # 2.1 ns Q rise after GATE's, at 40 ps and 3 fF: halfway from 12 to 18
                + 5.0      # 3.0 ns GATE fall at 45 ps, D & Q: 4.8 + 1.6 / 8
                + 1.1      # 4.0 ns D fall at 60 ps, !GATE & Q: halfway from 0.8 to 1.4
                + 6.0      # 5.0 ns GATE rise at 40 ps, !D & Q
                + 10.5     # 5.1 ns Q fall after GATE's (5.0 ns, not D's 4.0 ns), at 40 ps and 3 fF
                + 3.2      # 7.0 ns D rise at 30 ps, GATE: halfway from 3.0 to 3.4
                + 23.5     # 7.1 ns Q rise after D's (7.0 ns, not GATE's 5.0 ns), at 30 ps and 3 fF: (20+24+22+28)/4
                + 5.0      # 9.0 ns GATE fall at 45 ps, D & Q
                ) * FJ
    switching = 3 * 0.5 * 3 * FF * VDD ** 2
    leakage = (100e-12 * 1.5 * NS          # 0.5 to 2.0 ns, !GATE & !Q
               + 200e-12 * 1.0 * NS        # 2.0 to 3.0 ns, GATE
               + 400e-12 * 2.0 * NS        # 3.0 to 5.0 ns, !GATE & Q
               + 200e-12 * 4.0 * NS        # 5.0 to 9.0 ns, GATE
               + 400e-12 * 1.0 * NS)       # 9.0 to 10.0 ns, !GATE & Q

    found = event_sum(EDGES)

    assert found["internal"] == pytest.approx(internal, rel=1e-12)
    assert found["switching"] == pytest.approx(switching, rel=1e-12)
    assert found["leakage"] == pytest.approx(leakage, rel=1e-12)


def test_output_edge_with_no_related_edge_before_it_fails():
    with pytest.raises(CheckError, match="Q rise at 2.100 ns follows no related edge"):
        event_sum({"D": [], "GATE": [], "Q": EDGES["Q"]})


# EDGES OF A NET

SWINGS = (np.array([0.0, 1.0, 1.1, 3.0, 3.2, 5.0, 5.05, 7.0]) * NS,
          np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD]))


def test_net_edges_finds_each_full_swing(kit_header):
    found = design_power.net_edges(*SWINGS, VDD, kit_header, 0.0, 7 * NS)

    # the first ramp runs 0 to 1.2 V over 1.0 to 1.1 ns: 0.24 V at 1.02 ns, 0.96 V at 1.08 ns
    assert found[0] == pytest.approx((1.05 * NS, True, 60 * PS))
    assert [moment for moment, _, _ in found] == pytest.approx([1.05 * NS, 3.1 * NS, 5.025 * NS])
    assert [rising for _, rising, _ in found] == [True, False, True]
    assert [slew for _, _, slew in found] == pytest.approx([60 * PS, 120 * PS, 30 * PS])


@pytest.mark.parametrize("start, stop, kept", [(2 * NS, 7 * NS, [3.1 * NS, 5.025 * NS]),
                                               (0.0, 4 * NS, [1.05 * NS, 3.1 * NS]),
                                               (1.06 * NS, 3.09 * NS, [])])
def test_net_edges_drops_edges_outside_the_span(kit_header, start, stop, kept):
    found = design_power.net_edges(*SWINGS, VDD, kit_header, start, stop)
    assert [moment for moment, _, _ in found] == pytest.approx(kept)


def test_runt_fails(kit_header):
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.2, 5.0, 5.05, 5.1, 7.0]) * NS
    values = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, 0.8, 0.0, 0.0])     # above the middle, below 80 %
    with pytest.raises(CheckError, match="runt near 5.0"):
        design_power.net_edges(time, values, VDD, kit_header, 0.0, 7 * NS)


@pytest.mark.parametrize("stop, passes", [(2 * NS, True), (3.2 * NS, False)])
def test_edge_cut_off_by_the_end_of_the_run_fails_only_inside_the_span(kit_header, stop, passes):
    # the fall past 3.0 ns ends at 0.5 V, below the middle but not past 20 %
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.1]) * NS
    values = np.array([0.0, 0.0, VDD, VDD, 0.5])
    if passes:
        [found] = design_power.net_edges(time, values, VDD, kit_header, 0.0, stop)
        assert found == pytest.approx((1.05 * NS, True, 60 * PS))
    else:
        with pytest.raises(CheckError, match="runt near 3.0"):
            design_power.net_edges(time, values, VDD, kit_header, 0.0, stop)


# STIMULUS

def toggles(levels):
    return [cycle for cycle in range(1, len(levels)) if levels[cycle] != levels[cycle - 1]]


@pytest.mark.parametrize("activity, count", [(0.0, 0), (0.25, 16), (1.0, CYCLES)])
def test_stream_toggles_inside_the_span_only(activity, count):
    levels = design_power.stream(activity)
    assert len(levels) == LEAD + CYCLES + 1
    assert levels[:LEAD + 1] == [0] * (LEAD + 1)
    assert len(toggles(levels)) == count
    assert all(LEAD + 1 <= cycle <= LEAD + CYCLES for cycle in toggles(levels))
    assert design_power.stream(activity) == levels


@pytest.mark.parametrize("activity", [1.001, 1.01, -0.001])
def test_stream_of_an_activity_outside_zero_to_one_fails(activity):
    with pytest.raises(CheckError, match="not between 0 and 1"):
        design_power.stream(activity)


def test_burst_and_runs_cover_lead_and_span():
    assert len(burst(32, 4)) == len(runs(8)) == LEAD + CYCLES + 1
    assert [cycle for cycle, value in enumerate(burst(32, 4)) if value == 0] == [35, 36, 37, 38]
    assert toggles(runs(8)) == [11, 19, 27, 35, 43, 51, 59]
    assert runs(8)[:LEAD + 2] == (1,) * (LEAD + 2)


def test_activities_by_hand():
    case = Case("by hand", "clock_gate", 0.25, {"clk": 0.0}, streams=("d",),
                levels={"en": burst(32, 4), "sel": runs(8)}, resets=("rst_n",))
    assert design_power.activities(case) == {
        "rst_n": (0.0, 1.0),
        "d": (16 / 64, sum(design_power.stream(0.25)[LEAD + 1:]) / 64),
        "en": (2 / 64, 60 / 64),           # low at cycles 35 to 38 of the span
        "sel": (7 / 64, 32 / 64),          # eight runs of eight cycles, the first high
    }


def test_levels_of_the_wrong_length_fail():
    case = Case("short", "clock_gate", 0.0, {"clk": 0.0}, levels={"en": (1,) * (LEAD + CYCLES)})
    with pytest.raises(CheckError, match="en has 66 levels, not 67"):
        design_power.activities(case)


# NGSPICE AGAINST A HAND CALCULATION

def test_clock_gate_into_a_large_load_draws_c_v_squared_f(worker, corners, kit_header, tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "no yosys on PATH"
    # the shipped library serves for the cell's pins and the Yosys netlist; no table of it is read
    shipped = open_kit().liberty()
    corner = corners["typ"]
    steady = next(case for case in design_power.CASES if case.name == "clock gate, enable steady")
    case = dataclasses.replace(steady, loads={"gclk": 200 * FF})
    library = design_power.library_cells(shipped)
    _, module = design_power.elaborate(yosys, shipped, case, tmp_path)

    run = design_power.spice_run(case, corner, kit_header, module, library)

    # the load alone, charged from the cell's supply once a cycle: 200 fF * 1.44 V^2 / 4 ns = 72 uW
    by_hand = 200 * FF * corner.vdd ** 2 / design_power.PERIOD
    assert by_hand <= run["power"] <= 1.25 * by_hand


def test_check_reads_a_relative_plan_before_its_worker_moves(tmp_path, monkeypatch, capsys):
    (tmp_path / "plan.toml").write_text('[[library]]\ncorner = "typ"\ncells = ["sg13g2_dlhq_1"]\n')
    monkeypatch.chdir(tmp_path)
    code = design_power.main(["--plan", "plan.toml", "--root", "root"])
    out = capsys.readouterr().out
    # the plan is read; the missing library of its corner ends the check before any worker starts
    assert code == 2
    assert "cannot read" in out and str(tmp_path / "root" / "build" / "lib" / "typ") in out


def test_check_of_a_plan_without_corners_fails(tmp_path, capsys):
    (tmp_path / "plan.toml").write_text("")
    assert design_power.main(["--plan", str(tmp_path / "plan.toml"), "--root", str(tmp_path)]) == 2
    assert "design_power: ERROR:" in capsys.readouterr().out


# VERDICT

def verdict_row(name, share, listed=""):
    case = Case(name, "clock_gate", 0.0, {"clk": 0.0}, listed=listed)
    return {"case": case, "corner": "typ", "share": share, "inside": share <= design_power.LIMIT,
            "table_share": 0.001}


@pytest.mark.parametrize("order", [(0.02, 0.07), (0.07, 0.02)])
def test_worst_of_two_passing_cases_either_order(order):
    lines, code = design_power.outcome("design_power", [verdict_row("a", order[0]), verdict_row("b", order[1])])
    assert code == 0
    assert lines[-1].startswith("design_power: 2 runs, worst 7.00 % (") and lines[-1].endswith("PASS")


def test_listed_miss_is_reported_and_does_not_fail():
    rows = [verdict_row("gated", 0.05), verdict_row("listed", 0.30, "mission:figure:x")]
    lines, code = design_power.outcome("design_power", rows)
    assert code == 0
    assert any(line.startswith("design_power: listed miss: listed at typ: OpenSTA 30.00 %") for line in lines)
    # the worst figure is that of the gated cases
    assert "worst 5.00 %" in lines[-1]


def test_unlisted_miss_fails_and_a_listed_pass_says_its_row_can_go():
    rows = [verdict_row("gated", 0.1001), verdict_row("listed", 0.02, "mission:figure:x")]
    lines, code = design_power.outcome("design_power", rows)
    assert code == 1
    assert "design_power: FAIL: gated at typ: OpenSTA 10.01 %" in "\n".join(lines)
    assert "its row mission:figure:x can go" in "\n".join(lines)


@pytest.mark.parametrize("rows", [[], [{"case": Case("a", "clock_gate", 0.0, {}), "corner": "typ", "not_run": "no"}],
                                  [verdict_row("listed", 0.02, "mission:figure:x")]])
def test_no_gated_case_run_is_an_error(rows):
    assert design_power.outcome("design_power", rows)[1] == 2


def test_listed_case_needs_its_pending_row(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("mission:figure:x  not met: a reason\n")
    design_power.listed_rows([Case("a", "clock_gate", 0.0, {}, listed="mission:figure:x")], pending)
    with pytest.raises(CheckError, match="mission:figure:y is no row"):
        design_power.listed_rows([Case("a", "clock_gate", 0.0, {}, listed="mission:figure:y")], pending)
    with pytest.raises(CheckError):
        design_power.listed_rows([Case("a", "clock_gate", 0.0, {}, listed="mission:figure:x")], tmp_path / "none")


# CASES A LIBRARY CANNOT CARRY

def test_written_design_names_cells_the_library_lacks(cases):
    reset_slave = next(case for case in design_power.CASES if case.design == "latch_register_reset")
    library = {"sg13g2_dlhq_1": {}}
    assert design_power.lacking(reset_slave, library, None) == "the library holds no sg13g2_dllrq_1"
    library["sg13g2_dllrq_1"] = {}
    assert design_power.lacking(reset_slave, library, None) is None


def test_design_without_cells_or_file_fails():
    with pytest.raises(CheckError, match="cannot read the design"):
        design_power.lacking(Case("a", "no_such_design", 0.0, {}), {}, None)


@pytest.mark.parametrize("library, reason", [
    ("booked_latch.lib", "the library holds no flip-flop and clock gate to map the register onto"),
    ("booked_sides.lib", "the library holds no flip-flop and clock gate to map the register onto"),
])
def test_mapped_register_needs_a_flip_flop_and_a_clock_gate(cases, library, reason):
    register = next(case for case in CASES_OF_SHIFT_REGISTER if case.mapped)
    assert design_power.lacking(register, {"a cell": {}}, cases / library) == reason


def test_mapped_register_on_an_unreadable_library_fails(tmp_path):
    register = next(case for case in CASES_OF_SHIFT_REGISTER if case.mapped)
    with pytest.raises(CheckError):
        design_power.lacking(register, {}, tmp_path / "none.lib")
