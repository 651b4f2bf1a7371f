import json
import math
from pathlib import Path

import pytest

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
    assert interior == pytest.approx((math.sqrt(0.2 * 0.4), math.sqrt(0.3 * 0.9)), rel=1e-9, abs=0)
    assert last == pytest.approx((math.sqrt(0.4 * 0.8), math.sqrt(0.9 * 2.7)), rel=1e-9, abs=0)


def test_pulse_table_points_have_one_axis(tables):
    pulse = next(table for table in tables if table["timing_type"] == "min_pulse_width")
    points = check.unseen_points(pulse)
    assert all(point[1] is None for point in points)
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
