import json
import math
from pathlib import Path

import numpy as np
import pytest

from cellcornerpower import liberty
from cellcornerpower.cells import load_cell
from cellcornerpower.experiments.calibration import CalibrationError
from cellcornerpower.experiments.constraint import case_name, cases
from checks import constraint_unseen as check

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE_CELLS = ("sg13g2_dfrbp_1", "sg13g2_lgcp_1")


@pytest.fixture
def tables():
    return check.read_tables(CASES / "constraint_table.lib", "sg13g2_dfrbp_1")


def test_reads_both_tables(tables):
    kinds = sorted((table["timing_type"], table["sense"]) for table in tables)
    assert kinds == [("min_pulse_width", "rise"), ("setup_rising", "rise")]


def test_fixed_points_are_off_grid_and_one_is_in_the_last_interval(tables):
    setup = next(table for table in tables if table["timing_type"] == "setup_rising")
    interior, last = check.unseen_points(setup)
    assert interior == pytest.approx((math.sqrt(0.1 * 0.2), math.sqrt(0.3 * 0.9)), rel=1e-9, abs=0)
    assert last == pytest.approx((math.sqrt(0.4 * 0.8), math.sqrt(0.9 * 2.7)), rel=1e-9, abs=0)


def test_pulse_table_points_have_one_axis(tables):
    pulse = next(table for table in tables if table["timing_type"] == "min_pulse_width")
    points = check.unseen_points(pulse)
    assert points == [(pytest.approx(math.sqrt(0.1 * 0.2), rel=1e-9, abs=0), None),
                      (pytest.approx(math.sqrt(0.4 * 0.8), rel=1e-9, abs=0), None)]
    assert check.table_value(pulse, (0.3, None)) == pytest.approx(0.15, rel=1e-9, abs=0)


def test_seeded_points_stay_inside_the_grid_and_repeat(tables):
    setup = next(table for table in tables if table["timing_type"] == "setup_rising")
    first = check.unseen_points(setup, seed=7)
    assert first == check.unseen_points(setup, seed=7)
    assert all(0.1 <= x <= 0.8 and 0.1 <= y <= 2.7 for x, y in first)


def test_value_between_points_is_bilinear(tables):
    setup = next(table for table in tables if table["timing_type"] == "setup_rising")
    # midway in both axes of the cell (0.2..0.4, 0.3..0.9): mean of 0.14, 0.18, 0.18, 0.24
    assert check.table_value(setup, (0.3, 0.6)) == pytest.approx(0.185, rel=1e-9, abs=0)


# POINTS ON THE KIT'S SQUARE GRID

@pytest.fixture
def square():
    found = check.read_tables(CASES / "constraint_square.lib", "sg13g2_dfrbp_1")
    return {table["timing_type"]: table for table in found}


def between(axis, interval, share):
    return axis[interval] + share * (axis[interval + 1] - axis[interval])


def transposed(table):
    return dict(table, values=np.transpose(table["values"]).tolist())


def test_square_table_has_the_kit_grid_and_unequal_corners(square, kit_header):
    setup = square["setup_rising"]
    assert setup["index_1"] == setup["index_2"] == kit_header.grid("constraint", 1) == kit_header.grid("constraint", 2)
    assert square["min_pulse_width"]["index_1"] == kit_header.grid("pulse", 1)
    values = np.array(setup["values"])
    for i in range(3):
        for j in range(3):
            corners = values[i:i + 2, j:j + 2].ravel()
            assert len(set(corners)) == 4
            # not additive either, so the cross term of the interpolation counts
            assert corners[0] + corners[3] != pytest.approx(corners[1] + corners[2], abs=1e-6)


def test_interior_point_is_off_the_diagonal_in_the_first_interval(square):
    setup = square["setup_rising"]
    grid = setup["index_1"]
    interior, last = check.unseen_points(setup)

    assert interior == pytest.approx((math.sqrt(grid[0] * grid[1]), math.sqrt(grid[1] * grid[2])), rel=1e-9, abs=0)
    assert grid[0] < interior[0] < grid[1] < interior[1] < grid[2]
    assert last == pytest.approx((math.sqrt(grid[2] * grid[3]),) * 2, rel=1e-9, abs=0)
    pulse_interior, pulse_last = check.unseen_points(square["min_pulse_width"])
    assert grid[0] < pulse_interior[0] < grid[1] and pulse_interior[1] is None
    assert grid[2] < pulse_last[0] < grid[3] and pulse_last[1] is None


@pytest.mark.parametrize("shares, expected", [
    # a quarter into the first interval of index_1 and three quarters into the second of index_2:
    # 0.1875 * 0.013 + 0.0625 * 0.127 + 0.5625 * -0.041 + 0.1875 * 0.069
    ((0, 0.25, 1, 0.75), 0.00025),
    # half into the last interval of index_1, a fifth into the last of index_2:
    # 0.4 * 0.238 + 0.4 * 0.497 + 0.1 * 0.147 + 0.1 * 0.431
    ((2, 0.5, 2, 0.2), 0.3518),
], ids=["interior", "last interval"])
def test_table_interpolates_off_the_grid_in_both_axes(square, shares, expected):
    setup = square["setup_rising"]
    point = (between(setup["index_1"], *shares[:2]), between(setup["index_2"], *shares[2:]))
    assert check.table_value(setup, point) == pytest.approx(expected, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("shares, expected", [((0, 0.25), 0.081 + 0.25 * 0.056), ((2, 0.5), 0.5 * (0.212 + 0.346))],
                         ids=["first interval", "last interval"])
def test_pulse_table_interpolates_off_the_grid(square, shares, expected):
    pulse = square["min_pulse_width"]
    assert check.table_value(pulse, (between(pulse["index_1"], *shares), None)) == pytest.approx(expected, rel=1e-9,
                                                                                                 abs=1e-12)


def fresh_of(table, points):
    """Fresh values in s, as the search jobs return them, that the given table interpolates exactly."""
    return [check.table_value(table, point) * 1e-9 for point in points]


def test_transposed_table_fails_at_the_interior_point(square):
    setup = square["setup_rising"]
    points = check.unseen_points(setup)
    fresh = fresh_of(setup, points)

    right = check.compare("sg13g2_dfrbp_1", "typ", "setup_rising-D-rise", setup, points, fresh)
    wrong = check.compare("sg13g2_dfrbp_1", "typ", "setup_rising-D-rise", transposed(setup), points, fresh)

    assert [row["share"] for row in right] == [pytest.approx(0.0, abs=1e-9)] * 2
    interior, last = wrong
    assert interior["share"] > 1.0
    assert interior["error"] == pytest.approx(abs(check.table_value(transposed(setup), points[0])
                                                  - check.table_value(setup, points[0])) * 1e3, rel=1e-9, abs=0)
    # the last point lies on the diagonal, where the transpose interpolates alike
    assert last["share"] == pytest.approx(0.0, abs=1e-9)


def test_diagonal_points_cannot_tell_a_transposed_table(square):
    setup = square["setup_rising"]
    grid = setup["index_1"]
    diagonal = [(math.sqrt(grid[1] * grid[2]),) * 2, (math.sqrt(grid[2] * grid[3]),) * 2]

    rows = check.compare("sg13g2_dfrbp_1", "typ", "setup_rising-D-rise", transposed(setup), diagonal,
                         fresh_of(setup, diagonal))

    assert max(row["share"] for row in rows) == pytest.approx(0.0, abs=1e-9)


def test_fresh_values_must_match_the_points(square):
    setup = square["setup_rising"]
    points = check.unseen_points(setup)

    with pytest.raises(check.CheckError, match="1 fresh values for 2 points"):
        check.compare("sg13g2_dfrbp_1", "typ", "setup_rising-D-rise", setup, points, fresh_of(setup, points)[:1])


def test_error_bound_is_five_percent_or_two_ps():
    assert check.error_of(0.020, 0.0219)[1] < 1.0        # 1.9 ps on 20 ps: inside 2 ps
    assert check.error_of(0.020, 0.0221)[1] > 1.0        # 2.1 ps: past it
    assert check.error_of(-0.020, -0.0221)[1] > 1.0      # a negative hold is held to the same bound
    assert check.error_of(1.000, 1.049)[1] < 1.0         # 4.9 % on 1 ns
    assert check.error_of(1.000, 1.051)[1] > 1.0         # 5.1 %: past it


@pytest.mark.parametrize("order", [(0.4, 1.3), (1.3, 0.4)])
def test_worst_is_the_largest_share_in_either_order(order):
    rows = [{"share": share, "name": str(share)} for share in order]
    assert check.worst(rows)["share"] == 1.3


def test_no_rows_is_an_error():
    with pytest.raises(check.CheckError):
        check.worst([])


def test_garbled_table_fails():
    with pytest.raises(check.CheckError):
        check.read_tables(CASES / "constraint_table_garbled.lib", "sg13g2_dfrbp_1")


def test_missing_library_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_tables(tmp_path / "missing.lib", "sg13g2_dfrbp_1")


def test_missing_cell_fails():
    with pytest.raises(check.CheckError):
        check.read_tables(CASES / "constraint_table.lib", "sg13g2_lgcp_1")


# EVERY CASE OF THE DESCRIPTION

def written_library(cell, leave_out=None):
    """A library with one table for every constraint case of the cell, but the one left out."""
    pins = {}
    for case in cases(cell):
        if case_name(case) == leave_out:
            continue
        pulse = case.value == "pulse"
        index_2 = "" if pulse else 'index_2 ("0.1, 0.3, 0.9, 2.7");'
        rows = ", ".join(['"0.11, 0.13, 0.17, 0.25"'] * (1 if pulse else 4))
        pins.setdefault(case.pin, []).append(
            f'timing () {{ related_pin : "{case.related_pin}"; timing_type : {case.timing_type}; '
            f'{case.sense}_constraint (T) {{ index_1 ("0.1, 0.2, 0.4, 0.8"); {index_2} values ({rows}); }} }}')
    groups = "\n".join(f"pin ({pin}) {{ direction : input; {' '.join(timings)} }}" for pin, timings in pins.items())
    return f'library (unseen_case) {{ time_unit : "1ns"; cell ({cell.name}) {{ {groups} }} }}\n'


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_every_case_is_planned_without_a_seed_from_the_table(name, tmp_path):
    cell = load_cell(name)
    lib_path = tmp_path / "written.lib"
    lib_path.write_text(written_library(cell))

    specs, expected = check.plan_specs(lib_path, cell, "typ")

    assert sorted(spec["case"] for spec in specs) == sorted(case_name(case) for case in cases(cell))
    assert len(expected) == len(specs)
    # a spec carries its case and points only, so no value of the written table reaches the search
    for spec in specs:
        assert set(spec) == {"kind", "cell", "corner", "case", "label", "points"}


@pytest.mark.parametrize("name, left_out", [(name, case_name(case)) for name in SAMPLE_CELLS
                                            for case in cases(load_cell(name))])
def test_case_without_a_written_table_fails(name, left_out, tmp_path):
    cell = load_cell(name)
    lib_path = tmp_path / "written.lib"
    lib_path.write_text(written_library(cell, leave_out=left_out))

    with pytest.raises(check.CheckError, match=f"no written table for {left_out}$"):
        check.plan_specs(lib_path, cell, "typ")


# DRIVER CALIBRATIONS OF THE SEARCHES

def calibration_entry(pin, sense, origin, bare=20e-12):
    return {"pin": pin, "sense": sense, "bare": {"0": 30e-12, "1": bare}, "points": [], "origin": origin}


def dfrbp_calibrations(origin):
    return {(pin, sense): calibration_entry(pin, sense, origin)
            for pin in ("CLK", "D", "RESET_B") for sense in ("rise", "fall")}


def unseen_spec(case):
    return {"kind": "unseen", "cell": "sg13g2_dfrbp_1", "corner": "typ", "case": case,
            "points": [[0.05e-9, 0.1e-9], [0.3e-9, 0.5e-9]]}


def test_searched_pins_take_the_fresh_calibration_and_side_pins_the_stored_one():
    fresh = {key: entry for key, entry in dfrbp_calibrations("fresh").items() if key in (("D", "rise"),
                                                                                        ("CLK", "rise"))}

    found = check.search_calibration(unseen_spec("setup_rising-D-rise"), fresh, dfrbp_calibrations("stored"))

    origins = {(entry["pin"], entry["sense"]): entry["origin"] for entry in found}
    assert origins == {("CLK", "rise"): "fresh", ("D", "rise"): "fresh", ("CLK", "fall"): "stored",
                       ("D", "fall"): "stored", ("RESET_B", "rise"): "stored", ("RESET_B", "fall"): "stored"}


def test_search_without_its_fresh_calibration_fails():
    fresh = {("D", "rise"): calibration_entry("D", "rise", "fresh")}

    with pytest.raises(check.CheckError, match="no off-grid calibration of CLK rise"):
        check.search_calibration(unseen_spec("setup_rising-D-rise"), fresh, dfrbp_calibrations("stored"))


def test_side_pin_without_its_bare_slew_fails():
    fresh = dfrbp_calibrations("fresh")
    stored = dfrbp_calibrations("stored")
    del stored[("RESET_B", "fall")]["bare"]["1"]

    with pytest.raises(CalibrationError, match="RESET_B fall: no bare rung 1 slew"):
        check.search_calibration(unseen_spec("setup_rising-D-rise"), fresh, stored)


def stored_results(root, files):
    folder = root / "build" / "results" / "typ" / "sg13g2_dfrbp_1"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)


def test_stored_calibration_is_read_from_the_build(tmp_path):
    entry = dict(calibration_entry("RESET_B", "rise", "stored"), runs=3, seconds=1.5)
    stored_results(tmp_path, {"calibration-RESET_B-rise.json": json.dumps(entry), "leakage.json": "{}"})

    found = check.stored_calibration(tmp_path, "sg13g2_dfrbp_1", "typ")

    assert found == {("RESET_B", "rise"): {key: entry[key] for key in ("pin", "sense", "bare", "points")}}


@pytest.mark.parametrize("files", [None, {"calibration-D-rise.json": "{not json"},
                                   {"calibration-D-rise.json": json.dumps({"pin": "D", "sense": "rise"})}],
                         ids=["no results", "garbled", "no bare"])
def test_stored_calibration_missing_or_garbled_fails(files, tmp_path):
    if files is not None:
        stored_results(tmp_path, files)

    with pytest.raises(check.CheckError, match="no stored calibration"):
        check.stored_calibration(tmp_path, "sg13g2_dfrbp_1", "typ")


def test_left_out_table_must_be_absent_and_the_others_present(cases):
    from cellcornerpower.cells import load_cell
    cell = load_cell("sg13g2_dfrbp_1")
    lib = cases / "constraint_table.lib"
    written = {check.case_name(check.match_case(cell, table)) for table in check.read_tables(lib, cell.name)}
    names = {check.case_name(case) for case in check.cases(cell)}
    some = sorted(written)[0]
    # a written table that the left-out list names fails
    with pytest.raises(check.CheckError, match="left-out list names"):
        check.plan_specs(lib, cell, "typ", left={some})
    # naming every unwritten case lets the written ones through
    specs, _ = check.plan_specs(lib, cell, "typ", left=names - written)
    assert {spec["case"] for spec in specs} == written


# LEFT-OUT TABLES

FIGURE = 2.16               # ps, the listed error of the entry below


def left_entry(error=f"{FIGURE} ps"):
    value, unit = error.split()
    return {"cell": "sg13g2_dlhq_1", "corner": "typ", "arc": "constraint:hold_falling-D-fall", "error": error,
            "error_value": float(value), "error_unit": unit}


def searched(*pairs):
    """Rows of one left-out table: (error in ps, share of its bound) at the two fixed points."""
    return [{"cell": "sg13g2_dlhq_1", "corner": "typ", "table": "hold_falling-D-fall", "constrained": x,
             "related": 0.8076, "error": error, "share": share}
            for (error, share), x in zip(pairs, (0.098, 1.7796))]


@pytest.mark.parametrize("ratio, apart", [(1.099, False), (1.101, True), (0.901, False), (0.899, True)])
def test_left_out_figure_within_a_tenth(ratio, apart):
    misses = check.left_out_misses(left_entry(), searched((FIGURE * ratio, 1.2), (0.5, 0.25)))

    assert len(misses) == apart
    if apart:
        assert misses[0].startswith("sg13g2_dlhq_1 at typ: hold_falling-D-fall (left out) at (98.0, 807.6) ps")
        assert "where the left-out list gives 2.16 ps" in misses[0]


@pytest.mark.parametrize("order", [1, -1])
def test_left_out_figure_is_taken_at_the_largest_share(order):
    # the larger error has the smaller share: the figure stands for the point that misses by most of its bound
    pairs = [(FIGURE, 1.08), (FIGURE * 1.5, 0.6)][::order]

    assert check.left_out_misses(left_entry(), searched(*pairs)) == []


@pytest.mark.parametrize("share, passes", [(1.001, False), (0.999, True)])
def test_left_out_table_that_now_passes_fails(share, passes):
    misses = check.left_out_misses(left_entry(), searched((FIGURE, share), (0.5, 0.25)))

    assert len(misses) == passes
    if passes:
        assert "now passes, worst 2.16 ps (1.00 of its bound): write it into the library" in misses[0]


@pytest.mark.parametrize("name, message", [("no_error", "'error'"), ("no_unit", "not enough values"),
                                           ("percent", "not in ps")])
def test_left_out_figure_missing_or_garbled_fails(name, message):
    with pytest.raises(check.CheckError, match=message):
        entries = check.read_left_out(CASES / f"constraint_left_out_{name}.toml")
        check.left_out_tables(entries, "sg13g2_dlhq_1", "typ")


def test_left_out_tables_of_one_cell_and_corner():
    entries = check.read_left_out(CASES / "constraint_left_out_listed.toml")

    found = check.left_out_tables(entries, "sg13g2_dlhq_1", "typ")

    assert sorted(found) == ["hold_falling-D-fall"]
    assert found["hold_falling-D-fall"]["error_unit"] == "ps"
    assert check.left_out_tables(entries, "sg13g2_dfrbp_1", "typ") == {}


GRID_S = [0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9]


def hold_result(values=None):
    """A job result of the latch's hold table, in s, with more digits than the writer keeps."""
    values = values or [[-1.23456789e-11 + 1.1e-12 * i - 2.3e-12 * j - 0.17e-12 * i * j for j in range(4)]
                        for i in range(4)]
    return {"case": "hold_falling-D-fall", "timing_type": "hold_falling", "pin": "D", "related_pin": "GATE",
            "sense": "fall", "index_1": GRID_S, "index_2": GRID_S, "values": values}


def test_left_out_table_is_the_one_the_writer_writes(kit_header):
    result = hold_result()

    table = check.written_table(result, kit_header)

    written = liberty.constraint_timings({"constraint-hold_falling-D-fall": result}, "D", kit_header)[0]["tables"][0]
    assert table["index_1"] == table["index_2"] == [0.0186, 0.51636, 1.263, 2.5074]
    assert table["values"] == [[float(liberty.number(value)) for value in row] for row in written["values"]]
    assert table["values"][0][0] == -0.0123457
    assert (table["pin"], table["related_pin"], table["timing_type"], table["sense"]) == ("D", "GATE", "hold_falling",
                                                                                      "fall")


def test_left_out_pulse_table_has_one_row(kit_header):
    result = dict(hold_result(), case="min_pulse_width-GATE-rise", timing_type="min_pulse_width", pin="GATE",
                  related_pin="GATE", sense="rise", index_2=None, values=[[1.2e-10], [1.5e-10], [2.1e-10], [3.3e-10]])

    table = check.written_table(result, kit_header)

    assert table["index_2"] is None
    assert table["values"] == [[0.12, 0.15, 0.21, 0.33]]


@pytest.mark.parametrize("garble", ["values", "index_1", "pin"])
def test_garbled_left_out_result_fails(garble, kit_header):
    result = hold_result()
    del result[garble]

    with pytest.raises(check.CheckError, match="garbled"):
        check.written_table(result, kit_header)


def latch_results(root, files):
    folder = root / "build" / "results" / "typ" / "sg13g2_dlhq_1"
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        (folder / f"{name}.json").write_text(json.dumps(data))


def test_left_out_table_is_searched_at_the_fixed_points(tmp_path, kit_header):
    latch_results(tmp_path, {"constraint-hold_falling-D-fall": hold_result()})
    cell = load_cell("sg13g2_dlhq_1")

    specs, expected = check.left_out_specs(tmp_path, cell, "typ", {"hold_falling-D-fall"}, kit_header)

    assert [spec["case"] for spec in specs] == ["hold_falling-D-fall"]
    table, points = expected[0]
    assert points == check.unseen_points(table)
    assert specs[0]["points"] == [[x * 1e-9, y * 1e-9] for x, y in points]


EVERY_GATE = "checks/constraint_unseen --every, 5 % or 2 ps at the centre of every grid cell"


@pytest.mark.parametrize("gate, every, centres", [
    ("checks/constraint_unseen, 5 % or 2 ps at two unseen points a table", False, False),
    ("checks/constraint_unseen, 5 % or 2 ps at two unseen points a table", True, True),
    (EVERY_GATE, False, True),
    (EVERY_GATE, True, True),
])
def test_left_out_table_is_searched_on_the_list_of_its_gate(gate, every, centres, tmp_path, kit_header):
    latch_results(tmp_path, {"constraint-hold_falling-D-fall": hold_result()})
    left = {"hold_falling-D-fall": dict(left_entry(), gate=gate)}

    _, expected = check.left_out_specs(tmp_path, load_cell("sg13g2_dlhq_1"), "typ", left, kit_header, every)

    table, points = expected[0]
    assert points == check.unseen_points(table, every=centres)
    assert len(points) == (9 if centres else 2)


@pytest.mark.parametrize("gate, stands", [("checks/constraint_unseen, 5 % or 2 ps at two unseen points a table", False),
                                          (EVERY_GATE, True), ("", False)])
def test_every_list_is_named_by_the_gate(gate, stands):
    assert check.on_every_list({"gate": gate}) == stands
    assert not check.on_every_list({})


@pytest.mark.parametrize("files, message", [(None, "no results of the left-out tables"),
                                            ({"leakage": {}}, "holds no result for it")],
                         ids=["no results", "no result of the table"])
def test_left_out_table_without_its_result_fails(files, message, tmp_path, kit_header):
    if files is not None:
        latch_results(tmp_path, files)

    with pytest.raises(check.CheckError, match=message):
        check.left_out_specs(tmp_path, load_cell("sg13g2_dlhq_1"), "typ", {"hold_falling-D-fall"}, kit_header)


# THE CHECK ON A LATCH LIBRARY, WITH STAND-IN SEARCHES

GRID_NS = [0.0186, 0.51636, 1.263, 2.5074]


def grid_table(base, constrained, related, cross, pulse=False):
    """A table on the kit grid in ns, base + constrained * i + related * j + cross * i * j at grid point (i, j)."""
    if pulse:
        return {"index_1": GRID_NS, "index_2": None, "values": [[base + constrained * i for i in range(4)]]}
    return {"index_1": GRID_NS, "index_2": GRID_NS,
            "values": [[round(base + constrained * i + related * j + cross * i * j, 6) for j in range(4)]
                       for i in range(4)]}


LATCH_TABLES = {"setup_falling-D-rise": grid_table(0.05, 0.1, -0.03, 0.01),
                "setup_falling-D-fall": grid_table(0.07, 0.12, -0.02, 0.015),
                "hold_falling-D-rise": grid_table(-0.02, -0.05, 0.03, -0.004),
                "hold_falling-D-fall": grid_table(-0.0158, -0.0021, 0.0013, -0.0004),
                "min_pulse_width-GATE-rise": grid_table(0.11, 0.06, 0.0, 0.0, pulse=True)}


def latch_library(tables):
    def numbers(values):
        return ", ".join(f"{value:g}" for value in values)

    cell = load_cell("sg13g2_dlhq_1")
    pins = {}
    for case in cases(cell):
        table = tables.get(case_name(case))
        if table is None:
            continue
        index_2 = "" if table["index_2"] is None else f'index_2 ("{numbers(table["index_2"])}");'
        rows = ", ".join(f'"{numbers(row)}"' for row in table["values"])
        pins.setdefault(case.pin, []).append(
            f'timing () {{ related_pin : "{case.related_pin}"; timing_type : {case.timing_type}; '
            f'{case.sense}_constraint (T) {{ index_1 ("{numbers(table["index_1"])}"); {index_2} values ({rows}); }} }}')
    groups = "\n".join(f"pin ({pin}) {{ direction : input; {' '.join(timings)} }}" for pin, timings in pins.items())
    return f'library (unseen_latch) {{ time_unit : "1ns"; cell (sg13g2_dlhq_1) {{ {groups} }} }}\n'


def latch_root(tmp_path, corners, written, left_result=True, figure=f"{FIGURE} ps"):
    """A build root with the latch's library at typ, its stored calibrations, the left-out hold table's result
    and a pending row for it; returns the check's arguments."""
    library = tmp_path / "build" / "lib" / "typ" / f"{corners['typ'].library}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(latch_library(written))
    files = {f"calibration-{pin}-{sense}": calibration_entry(pin, sense, "stored")
             for pin in ("D", "GATE") for sense in ("rise", "fall")}
    if left_result:
        hold = LATCH_TABLES["hold_falling-D-fall"]
        files["constraint-hold_falling-D-fall"] = hold_result([[value * 1e-9 for value in row]
                                                               for row in hold["values"]])
    latch_results(tmp_path, files)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "mission:arc:sg13g2_dlhq_1/typ/hold_falling-D-fall    left out of the typ library\n")
    (tmp_path / "plan.toml").write_text('[[library]]\ncorner = "typ"\ncells = ["sg13g2_dlhq_1"]\n')
    error = "" if figure is None else f'error = "{figure}"\n'
    (tmp_path / "left_out.toml").write_text(
        '[[left_out]]\ncell = "sg13g2_dlhq_1"\ncorner = "typ"\narc = "constraint:hold_falling-D-fall"\n'
        f'gate = "checks/constraint_unseen"\n{error}')
    return ["--plan", str(tmp_path / "plan.toml"), "--root", str(tmp_path), "--left-out",
            str(tmp_path / "left_out.toml"), "--jobs", "1"]


def stand_in_searches(monkeypatch, offsets):
    """build.run_jobs replaced: calibrations come back as stored, and each search finds the true table's value
    at its points, moved by the table's offset in ps."""
    def run_jobs(root, specs, workers, progress, cache, failures=None):
        found = {}
        for spec in specs:
            key = (spec["cell"], spec["corner"], check.build.jobs.name(spec))
            if spec["kind"] == "calibration":
                found[key] = calibration_entry(spec["pin"], spec["sense"], "fresh")
                continue
            table = LATCH_TABLES[spec["case"]]
            points = [(x * 1e9, None if y is None else y * 1e9) for x, y in spec["points"]]
            found[key] = {"values": [(check.table_value(table, point) + offsets.get(spec["case"], 0.0) * 1e-3) * 1e-9
                                     for point in points]}
        return found

    monkeypatch.setattr(check.build, "run_jobs", run_jobs)


WRITTEN = {name: table for name, table in LATCH_TABLES.items() if name != "hold_falling-D-fall"}


@pytest.mark.parametrize("offset, status, says", [
    (FIGURE, 0, "left-out tables searched again: 1, misses of the left-out list: 0: PASS"),
    (1.5, 1, "constraint_unseen: FAIL: sg13g2_dlhq_1 at typ: hold_falling-D-fall (left out) at (98.0, 807.6) ps now "
             "passes, worst 1.50 ps (0.75 of its bound): write it into the library"),
    (2.5, 1, "constraint_unseen: FAIL: sg13g2_dlhq_1 at typ: hold_falling-D-fall (left out) at (98.0, 807.6) ps "
             "has its worst error 2.50 ps where the left-out list gives 2.16 ps, more than a tenth apart"),
], ids=["as listed", "now passes", "off its figure"])
def test_left_out_table_is_searched_again(offset, status, says, tmp_path, corners, monkeypatch, capsys):
    arguments = latch_root(tmp_path, corners, WRITTEN)
    stand_in_searches(monkeypatch, {"hold_falling-D-fall": offset})

    assert check.main(arguments) == status

    out = capsys.readouterr().out
    assert says in out
    assert (f"hold_falling-D-fall is left out of the library and searched again: worst {offset:.2f} ps "
            f"({offset / 2.0:.2f} of its bound) at (98.0, 807.6) ps, listed 2.16 ps") in out
    report = (tmp_path / "build" / "checks" / "constraint_unseen.md").read_text()
    assert report.count("hold_falling-D-fall (left out)") == 2


def test_transposed_written_table_fails(tmp_path, corners, monkeypatch, capsys):
    setup = WRITTEN["setup_falling-D-rise"]
    arguments = latch_root(tmp_path, corners, dict(WRITTEN, **{"setup_falling-D-rise": transposed(setup)}))
    stand_in_searches(monkeypatch, {"hold_falling-D-fall": FIGURE})

    assert check.main(arguments) == 1

    out = capsys.readouterr().out
    assert "constraint_unseen: FAIL: sg13g2_dlhq_1 at typ: setup_falling-D-rise at (98.0, 807.6) ps" in out
    assert "1 beyond 5 % or 2 ps" in out


@pytest.mark.parametrize("change, message", [
    ({"left_result": False}, "hold_falling-D-fall is left out, but the build holds no result for it"),
    ({"figure": None}, "cannot read the left-out list"),
    ({"figure": "2.16"}, "cannot read the left-out list"),
    ({"figure": "8 %"}, "not in ps"),
], ids=["no result", "no figure", "figure without unit", "figure in percent"])
def test_left_out_table_that_cannot_be_searched_is_an_error(change, message, tmp_path, corners, monkeypatch, capsys):
    arguments = latch_root(tmp_path, corners, WRITTEN, **change)
    stand_in_searches(monkeypatch, {})

    assert check.main(arguments) == 2

    out = capsys.readouterr().out
    assert "constraint_unseen: ERROR: " in out and message in out


def test_search_specs_carry_no_run_count_or_wall_time_of_their_calibrations(tmp_path, corners, monkeypatch):
    arguments = latch_root(tmp_path, corners, WRITTEN)
    searches = []

    def run_jobs(root, specs, workers, progress, cache, failures=None):
        found = {}
        for spec in specs:
            key = (spec["cell"], spec["corner"], check.build.jobs.name(spec))
            if spec["kind"] == "calibration":
                found[key] = dict(calibration_entry(spec["pin"], spec["sense"], "fresh"), runs=5, seconds=12.3)
                continue
            searches.append(spec)
            table = LATCH_TABLES[spec["case"]]
            points = [(x * 1e9, None if y is None else y * 1e9) for x, y in spec["points"]]
            found[key] = {"values": [check.table_value(table, point) * 1e-9 for point in points]}
        return found

    monkeypatch.setattr(check.build, "run_jobs", run_jobs)
    check.main(arguments)

    assert searches
    assert all(set(entry) == set(check.build.jobs.CALIBRATION_INPUTS) for spec in searches
               for entry in spec["calibration"])


def test_every_list_takes_the_centre_of_every_cell(tables):
    setup = next(table for table in tables if table["timing_type"] == "setup_rising")
    points = check.unseen_points(setup, every=True)
    assert len(points) == (len(setup["index_1"]) - 1) * (len(setup["index_2"]) - 1)
    assert points[0] == pytest.approx((math.sqrt(0.1 * 0.2), math.sqrt(0.1 * 0.3)), rel=1e-9, abs=0)
    for constrained, related in points:
        assert any(low < constrained < high for low, high in zip(setup["index_1"], setup["index_1"][1:]))
        assert any(low < related < high for low, high in zip(setup["index_2"], setup["index_2"][1:]))
    pulse = next(table for table in tables if table["timing_type"] == "min_pulse_width")
    assert [point[1] for point in check.unseen_points(pulse, every=True)] == [None] * (len(pulse["index_1"]) - 1)
    # a seed draws random points whatever the list
    assert len(check.unseen_points(setup, seed=7, every=True)) == 2


def test_every_list_judges_a_left_out_table_by_passing_alone():
    entry = {"cell": "sg13g2_dfrbp_1", "corner": "typ", "arc": "constraint:setup_rising-D-fall", "error": "4.60 ps",
             "error_value": 4.6}
    rows = [{"constrained": 0.04, "related": 0.8, "error": 3.0, "share": 1.5}]
    assert len(check.left_out_misses(entry, rows)) == 1
    assert check.left_out_misses(entry, rows, figure_stands=False) == []
    passing = [dict(rows[0], share=0.9)]
    assert len(check.left_out_misses(entry, passing, figure_stands=False)) == 1
