import math
from pathlib import Path

import numpy as np
import pytest

from checks import timing_between as check

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "timing_between_table.lib"
CELL = "sg13g2_dfrbp_1"


@pytest.fixture
def tables():
    return check.read_timing(LIBRARY, CELL)[("Q", "CLK")]


# WRITTEN LIBRARY

def test_reads_the_output_tables_and_skips_the_constraint():
    found = check.read_timing(LIBRARY, CELL)

    assert list(found) == [("Q", "CLK")]
    assert sorted(found[("Q", "CLK")]) == ["cell_rise", "rise_transition"]
    cell_rise = found[("Q", "CLK")]["cell_rise"]
    assert cell_rise["index_1"] == [0.02, 0.1, 0.5]
    assert cell_rise["index_2"] == [0.001, 0.01, 0.1]
    assert cell_rise["values"][2] == [0.118, 0.153, 0.402]


def test_every_grid_cell_has_unequal_corners(tables):
    for table in tables.values():
        values = np.array(table["values"])
        for i in range(2):
            for j in range(2):
                corners = values[i:i + 2, j:j + 2].ravel()
                assert len(set(corners)) == 4
                # not additive either, so the cross term of the interpolation counts
                assert corners[0] + corners[3] != pytest.approx(corners[1] + corners[2], abs=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("0.118, 0.153, 0.402", "0.118, 0.1x3, 0.402", "cell_rise is garbled"),
    ('index_2 ("0.001, 0.01, 0.1")', 'index_2 ("0.001, 0.01, 0.1, 1.0")', "values do not match the indexes"),
], ids=["garbled values", "shape off the indexes"])
def test_bad_table_fails(old, new, message, tmp_path):
    lib_path = tmp_path / "written.lib"
    lib_path.write_text(LIBRARY.read_text().replace(old, new, 1))

    with pytest.raises(check.CheckError, match=message):
        check.read_timing(lib_path, CELL)


def test_missing_cell_fails():
    with pytest.raises(check.CheckError, match="no cell sg13g2_lgcp_1"):
        check.read_timing(LIBRARY, "sg13g2_lgcp_1")


def test_missing_library_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read"):
        check.read_timing(tmp_path / "missing.lib", CELL)


# POINTS

def test_every_point_is_the_centre_of_its_grid_cell(tables):
    index_1, index_2 = tables["cell_rise"]["index_1"], tables["cell_rise"]["index_2"]

    points = check.between_points(index_1, index_2, "every")

    assert len(points) == (len(index_1) - 1) * (len(index_2) - 1)
    grid_cells = [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    for (slew, load), (i, j) in zip(points, grid_cells):
        assert slew == pytest.approx(math.sqrt(index_1[i] * index_1[i + 1]), rel=1e-9, abs=0)
        assert load == pytest.approx(math.sqrt(index_2[j] * index_2[j + 1]), rel=1e-9, abs=0)
        assert index_1[i] < slew < index_1[i + 1] and index_2[j] < load < index_2[j + 1]


def test_ci_points_are_the_first_and_the_last_centre(tables):
    index_1, index_2 = tables["cell_rise"]["index_1"], tables["cell_rise"]["index_2"]

    first, last = check.between_points(index_1, index_2, "ci")

    assert first == pytest.approx((math.sqrt(0.02 * 0.1), math.sqrt(0.001 * 0.01)), rel=1e-9, abs=0)
    assert last == pytest.approx((math.sqrt(0.1 * 0.5), math.sqrt(0.01 * 0.1)), rel=1e-9, abs=0)


def test_unknown_point_list_fails(tables):
    with pytest.raises(check.CheckError, match="unknown point list 'release'"):
        check.between_points(tables["cell_rise"]["index_1"], tables["cell_rise"]["index_2"], "release")


def test_seeded_points_stay_inside_the_grid_and_repeat(tables):
    index_1, index_2 = tables["cell_rise"]["index_1"], tables["cell_rise"]["index_2"]

    points = check.between_points(index_1, index_2, seed=7)

    assert len(points) == check.RANDOM_POINTS
    assert points == check.between_points(index_1, index_2, seed=7)
    assert all(0.02 <= slew <= 0.5 and 0.001 <= load <= 0.1 for slew, load in points)


# BOUND AND WORST POINT

@pytest.mark.parametrize("fresh, error, over", [(0.100, 5.01, True), (0.100, 4.99, False),
                                                (0.010, 2.01, True), (0.010, 1.99, False)],
                         ids=["past 5 %", "inside 5 %", "past 2 ps", "inside 2 ps"])
def test_bound_is_five_percent_or_two_ps(fresh, error, over):
    found, share = check.error_of(fresh, fresh + error * 1e-3)

    assert found == pytest.approx(error, rel=1e-9)
    assert (share > 1.0) == over


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_in_either_order(order):
    # the larger share has the smaller error, so the pick is by share
    rows = [{"share": 0.7, "error": 3.1}, {"share": 1.4, "error": 2.8}][::order]

    assert check.worst(rows)["share"] == 1.4


def test_no_rows_is_an_error():
    with pytest.raises(check.CheckError, match="no point was compared"):
        check.worst([])


# COMPARISON WITH SIDE STATES

TARGET_S = 0.25e-9
PIN_S = 0.3e-9
LOAD_F = 0.028e-12


def fresh_entry(variant, delay_ps, slew_ps, output="Q", edge="rise", target=TARGET_S, pin_slew=PIN_S, load=LOAD_F):
    return {"slew": target, "load": load, "step": 3, "pin_slew": pin_slew, "variant": variant,
            "outputs": {output: {"edge": edge, "delay": delay_ps * 1e-12, "slew": slew_ps * 1e-12}}}


def compared(tables, fresh):
    rows = check.compare(CELL, "typ", "Q", "CLK", tables, fresh, time_scale=1e-9, cap_scale=1e-12)
    return {row["table"]: row for row in rows}


@pytest.mark.parametrize("order", [1, -1])
def test_each_table_takes_its_slowest_side_state(tables, order):
    fresh = [fresh_entry(0, 180.0, 150.0), fresh_entry(1, 172.0, 166.0)][::order]

    rows = compared(tables, fresh)

    assert rows["cell_rise"]["variant"] == 0
    assert rows["cell_rise"]["fresh"] == pytest.approx(0.180, rel=1e-9)
    assert rows["rise_transition"]["variant"] == 1
    assert rows["rise_transition"]["fresh"] == pytest.approx(0.166, rel=1e-9)


@pytest.mark.parametrize("target, pin_slew, load, cell_rise, rise_transition", [
    # a quarter into the first interval of both axes:
    # 0.5625 * 0.050 + 0.1875 * 0.062 + 0.1875 * 0.075 + 0.0625 * 0.091, and alike for the slew
    (0.05, 0.04, 0.00325, 0.0595, 0.031),
    # half into the last interval of the slew, a fifth into the last of the load:
    # 0.4 * 0.091 + 0.4 * 0.153 + 0.1 * 0.334 + 0.1 * 0.402, and alike for the slew
    (0.25, 0.3, 0.028, 0.1712, 0.1644),
], ids=["first interval", "last interval"])
def test_lookup_is_bilinear_at_the_measured_pin_slew(tables, target, pin_slew, load, cell_rise, rise_transition):
    fresh = [fresh_entry(0, 150.0, 150.0, target=target * 1e-9, pin_slew=pin_slew * 1e-9, load=load * 1e-12)]

    rows = compared(tables, fresh)

    assert rows["cell_rise"]["slew"] == pytest.approx(pin_slew, rel=1e-9)
    assert rows["cell_rise"]["liberty"] == pytest.approx(cell_rise, rel=1e-9)
    assert rows["rise_transition"]["liberty"] == pytest.approx(rise_transition, rel=1e-9)
    table = tables["cell_rise"]
    at_target = check.lookup(table["index_1"], table["index_2"], table["values"], target, load)
    assert at_target != pytest.approx(cell_rise, abs=1e-4)


def test_edge_without_its_table_fails(tables):
    with pytest.raises(check.CheckError, match="no cell_fall table"):
        compared(tables, [fresh_entry(0, 180.0, 150.0, edge="fall")])


def test_entry_that_does_not_move_the_output_is_skipped(tables):
    assert compared(tables, [fresh_entry(0, 180.0, 150.0, output="Q_N")]) == {}


# LEFT-OUT GROUPS

FIGURE = 6.0                # ps, the listed error of the entry below


def listed(cell=CELL, corner="typ", arc="timing:Q/CLK", error=f"{FIGURE} ps"):
    value, unit = error.split()
    return {"cell": cell, "corner": corner, "arc": arc, "error": error, "error_value": float(value),
            "error_unit": unit}


def rerun(error, share):
    return [{"table": "cell_rise", "variant": 1, "slew": 0.3, "load": 0.028, "error": error, "share": share},
            {"table": "rise_transition", "variant": 0, "slew": 0.3, "load": 0.028, "error": 0.4, "share": 0.2}]


@pytest.mark.parametrize("share", [1.0, 0.6])
def test_left_out_group_that_now_passes_is_a_miss(share):
    misses = check.left_out_misses(listed(), rerun(FIGURE, share))

    assert len(misses) == 1
    assert misses[0].startswith("sg13g2_dfrbp_1 at typ: timing:Q/CLK (left out) at cell_rise side state 1 at "
                                "(300.0 ps, 28.00 fF) now passes")


@pytest.mark.parametrize("ratio, apart", [(1.101, True), (1.099, False), (0.899, True), (0.901, False), (1.0, False)])
def test_left_out_figure_within_a_tenth(ratio, apart):
    misses = check.left_out_misses(listed(), rerun(FIGURE * ratio, 1.3))

    assert len(misses) == apart
    if apart:
        assert "where the left-out list gives 6.0 ps, more than a tenth apart" in misses[0]


def test_left_out_figure_in_percent_fails():
    with pytest.raises(check.CheckError, match="not in ps"):
        check.left_out_groups([listed(error="6.2 %")], CELL, "typ")


def test_left_out_entries_of_other_cells_and_corners_are_ignored():
    entries = [listed(cell="sg13g2_lgcp_1", arc="timing:GCLK/CLK", error="6.2 %"),
               listed(corner="cold", error="6.2 %")]

    assert check.left_out_groups(entries, CELL, "typ") == {}


def test_left_out_entry_names_its_output_and_related_pin():
    entry = listed(arc="timing:Q_N/RESET_B")

    assert check.left_out_groups([entry], CELL, "typ") == {("Q_N", "RESET_B"): entry}


# THE CHECK WITHOUT A LIBRARY

def test_root_without_a_library_is_an_error(tmp_path, monkeypatch, capsys):
    (tmp_path / "build" / "lib").mkdir(parents=True)
    plan = tmp_path / "plan.toml"
    plan.write_text(f'[[library]]\ncorner = "typ"\ncells = ["{CELL}"]\n')

    # pytest.fail, not an assertion: main turns every Exception into its error status, which would hide a run
    def run_jobs(*arguments, **options):
        pytest.fail("the check simulated before it read the library")

    monkeypatch.setattr(check.build, "run_jobs", run_jobs)

    assert check.main(["--plan", str(plan), "--root", str(tmp_path), "--jobs", "1"]) == 2
    assert "timing_between: ERROR: cannot read" in capsys.readouterr().out
