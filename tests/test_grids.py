import math
import shutil

import pytest
from liberty.parser import parse_liberty

from cellcornerpower import grids, jobs
from cellcornerpower.liberty import _lut, lookup, constraint_timings, refined_templates, table_template
from checks import sta

KIT = [0.0186, 0.51636, 1.263, 2.5074]
MIDPOINT = 0.098                # of 18.6 and 516.36 ps, in ns


def write(tmp_path, text):
    path = tmp_path / "grids.toml"
    path.write_text(text)
    return path


ENTRY = '''[[refine]]
corner = "typ"
grid = "constraint"
axis = 1
add = [0.098]
round = 1
asked_by = "checks/constraint_unseen at 98.0 ps: 11.46 ps against 2 ps"
'''


# READING

def test_entry_adds_its_points_at_its_corner_only(tmp_path):
    path = write(tmp_path, ENTRY)
    assert grids.added("typ", path=path) == {"constraint": {"1": [(1, 0.098)]}}
    assert grids.added("hot", path=path) == {}


@pytest.mark.parametrize("change, words", [
    (("grid = \"constraint\"", "grid = \"hidden\""), "grid = one of"),
    (("grid = \"constraint\"", "grid = \"delay\""), "axis must be"),
    (("axis = 1", "axis = 3"), "axis must be"),
    (("add = [0.098]", "add = []"), "add takes"),
    (("add = [0.098]", "add = [-0.098]"), "add takes"),
    (("round = 1", "round = 4"), "round must be 1 to 3"),
    (("grid = \"constraint\"\naxis = 1", "grid = \"delay\"\naxis = 2"), None),
    (("grid = \"constraint\"\naxis = 1\nadd = [0.098]\nround = 1", "grid = \"delay\"\naxis = 2\nadd = [0.098]\nround = 3"),
     "round must be 1 to 2"),
    (("asked_by = \"checks/constraint_unseen at 98.0 ps: 11.46 ps against 2 ps\"", "asked_by = \"\""), "asked_by"),
    (("round = 1", "round = 1\nrounds = 2"), "unknown key rounds"),
    (("[[refine]]", "[[refine]"), "grids.toml"),
])
def test_garbled_entry_fails(tmp_path, change, words):
    assert change[0] in ENTRY
    if words is None:
        assert grids.read(write(tmp_path, ENTRY.replace(*change)))
        return
    with pytest.raises(grids.GridError, match=words):
        grids.read(write(tmp_path, ENTRY.replace(*change)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(grids.GridError, match="cannot read"):
        grids.read(tmp_path / "absent.toml")


def test_project_file_reads():
    assert grids.read()


# ROUNDS

def test_first_round_adds_the_midpoint_of_the_first_interval():
    assert grids.refine(KIT, [(1, MIDPOINT)]) == [0.0186, 0.098, 0.51636, 1.263, 2.5074]


def test_second_round_takes_a_midpoint_of_the_first_round_index():
    second = (0.0186 * 0.098) ** 0.5
    assert grids.refine(KIT, [(2, second), (1, MIDPOINT)])[1] == second


def test_third_round_stands_on_constraint_grids_only():
    points = [(1, MIDPOINT), (2, math.sqrt(MIDPOINT * 0.51636)), (3, math.sqrt(MIDPOINT * math.sqrt(MIDPOINT * 0.51636)))]
    assert len(grids.refine(KIT, points, grids.ROUNDS["constraint"])) == 7
    with pytest.raises(grids.GridError, match="at most 2 rounds"):
        grids.refine(KIT, points, grids.ROUNDS["delay"])


def centre_misses(index_1, table):
    """Centres of the cells of a table on index_1 by the kit's related index whose bilinear lookup misses 5 % or
    2 ps against the function itself: [(constrained centre, error)]."""
    values = [[table(x, y) for y in KIT] for x in index_1]
    found = []
    for low, high in zip(index_1, index_1[1:]):
        for near, far in zip(KIT, KIT[1:]):
            x, y = math.sqrt(low * high), math.sqrt(near * far)
            error = abs(lookup(index_1, KIT, values, x, y) - table(x, y))
            if error > max(0.05 * abs(table(x, y)), 2.0):
                found.append((x, error))
    return found


def test_a_kink_inside_one_cell_closes_in_the_third_round():
    def kinked(x, y):
        return 50 + 100 * y + 300 * abs(x - 0.15)          # ps, on slews in ns; the bend lies at 150 ps

    points = [(1, MIDPOINT)]
    for round_number in (2, 3):
        index_1 = grids.refine(KIT, points, grids.ROUNDS["constraint"])
        found = centre_misses(index_1, kinked)
        assert found and len({round(x, 6) for x, _ in found}) == 1
        points.append((round_number, found[0][0]))        # the failing centre's own coordinate
    assert [round(value, 4) for _, value in points] == [0.098, 0.225, 0.1485]
    assert centre_misses(grids.refine(KIT, points, grids.ROUNDS["constraint"]), kinked) == []


@pytest.mark.parametrize("points", [
    [(1, 0.1)],                        # 2 % off the midpoint
    [(1, 0.0426)],                     # a second-round point given as the first
    [(1, MIDPOINT), (2, MIDPOINT)],    # the first round's interval is split already
])
def test_point_that_is_no_midpoint_of_its_round_fails(points):
    with pytest.raises(grids.GridError, match="no interval's geometric midpoint"):
        grids.refine(KIT, points)


def test_just_inside_the_midpoint_tolerance_passes():
    exact = (0.0186 * 0.51636) ** 0.5
    assert grids.refine(KIT, [(1, exact * (1 + 0.9e-3))])
    with pytest.raises(grids.GridError):
        grids.refine(KIT, [(1, exact * (1 + 1.1e-3))])


def test_index_of_an_unrefined_axis_is_the_kit_grid(typ_header):
    refinement = {"constraint": {"1": [(1, MIDPOINT)]}}
    assert grids.index(typ_header, "constraint", 2, refinement) == typ_header.grid("constraint", 2)
    assert grids.index(typ_header, "pulse", 1, refinement) == typ_header.grid("pulse", 1)
    assert len(grids.index(typ_header, "constraint", 1, refinement)) == 5


def test_calibration_reaches_the_added_slew(typ_header):
    plain = jobs.calibration_targets(typ_header)
    refined = jobs.calibration_targets(typ_header, {"pulse": {"1": [(1, MIDPOINT)]}})
    assert MIDPOINT * typ_header.time_scale not in plain
    assert sorted(set(refined) - set(plain)) == [MIDPOINT * typ_header.time_scale]


# WRITER

def constraint_result(case, sense, index_1, index_2, pin="D", related="CLK", timing_type="setup_rising"):
    values = [[1e-12 * (1 + row + 10 * column) for column in range(len(index_2 or [0]))] for row in range(len(index_1))]
    return {"case": case, "pin": pin, "related_pin": related, "timing_type": timing_type, "sense": sense,
            "index_1": [value * 1e-9 for value in index_1],
            "index_2": None if index_2 is None else [value * 1e-9 for value in index_2], "values": values}


def test_refined_table_takes_a_template_of_its_own_size(typ_header):
    refined = grids.refine(KIT, [(1, MIDPOINT)])
    assert table_template(typ_header, "constraint", KIT, KIT) == "CONSTRAINT_4x4"
    assert table_template(typ_header, "constraint", refined, KIT) == "CONSTRAINT_4x4_5x4"
    assert table_template(typ_header, "pulse", refined) == "mpw_CONSTRAINT_4x4_5"


def refined_library(typ_header):
    """A library of one cell with a refined setup table beside a table on the kit's index."""
    refined = grids.refine(KIT, [(1, MIDPOINT)])
    results = {"constraint-a": constraint_result("setup_rising-D-rise", "rise", refined, KIT),
               "constraint-b": constraint_result("setup_rising-D-fall", "fall", KIT, KIT)}
    timings = constraint_timings(results, "D", typ_header)
    cell = {"pins": [{"timings": timings}]}
    templates = [{"name": entry["name"], "axes": [(entry[f"variable_{axis}"], entry[f"index_{axis}"])
                                                 for axis in (1, 2) if f"index_{axis}" in entry]}
                 for entry in (typ_header.templates["constraint"],)]
    templates += [{"name": found["name"], "axes": [(axis["variable"], axis["points"]) for axis in found["axes"]]}
                  for found in refined_templates([cell], typ_header)]
    lines = ["library (refined) {", "  delay_model : table_lookup;", "  time_unit : \"1ns\";",
             "  capacitive_load_unit (1, pf);", "  voltage_unit : \"1V\";", "  current_unit : \"1uA\";",
             "  nom_voltage : 1.2;", "  nom_temperature : 25;", "  nom_process : 1;"]
    for template in templates:
        lines.append(f"  lu_table_template ({template['name']}) {{")
        lines += [f"    variable_{number} : {variable};" for number, (variable, _) in enumerate(template["axes"], 1)]
        lines += [f"    index_{number} (\"{', '.join(str(v) for v in points)}\");"
                  for number, (_, points) in enumerate(template["axes"], 1)]
        lines.append("  }")
    lines += ["  cell (refined_ff) {", "    area : 1;", "    ff (IQ, IQN) {", "      clocked_on : \"CLK\";",
              "      next_state : \"D\";", "    }", "    pin (CLK) {", "      direction : input;", "      clock : true;",
              "      capacitance : 0.002;", "    }", "    pin (Q) {", "      direction : output;",
              "      function : \"IQ\";", "    }", "    pin (D) {", "      direction : input;",
              "      capacitance : 0.002;"]
    for timing in timings:
        lines += ["      timing () {", f"        related_pin : \"{timing['related_pin']}\";",
                  f"        timing_type : {timing['timing_type']};"]
        lines += [_lut(table, 8).rstrip("\n") for table in timing["tables"]]
        lines.append("      }")
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n", refined


def test_two_tables_of_one_group_on_different_indices_read_back(typ_header, tmp_path):
    text, refined = refined_library(typ_header)
    path = tmp_path / "refined.lib"
    path.write_text(text)
    library = parse_liberty(text)
    names = [str(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert names == ["CONSTRAINT_4x4", "CONSTRAINT_4x4_5x4"]
    program = shutil.which("sta")
    if program is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    report = sta.run(program, f"read_liberty {path}\nreport_lib_cell refined/refined_ff\n")
    assert sta.warnings(report) == []
    assert "refined_ff" in report


# ONE TABLE

ONE_TABLE = ENTRY + '''
[[refine]]
corner = "typ"
grid = "constraint"
axis = 1
add = [0.0427]
round = 2
cell = "sg13g2_dfrbp_1"
case = "setup_rising-D-fall"
asked_by = "checks/constraint_unseen at 42.7 ps: 4.60 ps against 2 ps"
'''


def test_one_table_entry_reaches_that_table_and_its_cell_drivers_only(tmp_path):
    path = write(tmp_path, ONE_TABLE)
    everywhere = {"constraint": {"1": [(1, 0.098)]}}
    assert grids.added("typ", path=path) == everywhere
    assert grids.added("typ", "sg13g2_dfrbp_1", "setup_rising-D-rise", path) == everywhere
    assert grids.added("typ", "sg13g2_dlhq_1", "setup_rising-D-fall", path) == everywhere
    both = {"constraint": {"1": [(1, 0.098), (2, 0.0427)]}}
    assert grids.added("typ", "sg13g2_dfrbp_1", "setup_rising-D-fall", path) == both
    assert grids.added("typ", "sg13g2_dfrbp_1", path=path) == both


def test_case_without_its_cell_fails(tmp_path):
    with pytest.raises(grids.GridError, match="both cell"):
        grids.read(write(tmp_path, ONE_TABLE.replace('cell = "sg13g2_dfrbp_1"\n', "")))


# DELAY TABLES

DELAY_ENTRY = '''[[refine]]
corner = "typ"
grid = "delay"
axis = 2
add = [0.004837]
round = 1
cell = "sg13g2_dfrbp_1"
case = "CLK_Q"
asked_by = "checks/timing_between at the centre of the first grid cell: 2.15 of the bound"
'''


def test_delay_entry_reaches_its_arc_and_no_driver_or_constraint(tmp_path):
    path = write(tmp_path, ENTRY + "\n" + DELAY_ENTRY)
    delay = {"delay": {"2": [(1, 0.004837)]}}
    assert grids.added("typ", "sg13g2_dfrbp_1", "CLK_Q", path, kinds=("delay",)) == delay
    assert grids.added("typ", "sg13g2_dfrbp_1", "RESET_B_Q", path, kinds=("delay",)) == {}
    assert grids.added("typ", "sg13g2_dfrbp_1", path=path, kinds=("constraint", "pulse")) == {
        "constraint": {"1": [(1, 0.098)]}}


def test_delay_load_point_is_the_midpoint_of_a_load_interval(typ_header):
    loads = typ_header.grid("delay", 2)
    middle = (loads[0] * loads[1]) ** 0.5
    refined = grids.index(typ_header, "delay", 2, {"delay": {"2": [(1, middle)]}})
    assert refined == sorted(loads + [middle])
    with pytest.raises(grids.GridError, match="no interval's geometric midpoint"):
        grids.index(typ_header, "delay", 2, {"delay": {"2": [(1, loads[0] * 2)]}})


def test_refined_delay_table_takes_its_loads_and_a_template_of_its_size(typ_header):
    from types import SimpleNamespace
    from cellcornerpower.liberty import timing_tables
    loads = typ_header.grid("delay", 2)
    ran = sorted(loads + [(loads[0] * loads[1]) ** 0.5])
    rows = [{"row": row, "index_slew": {"rise": 20e-12 * (row + 1)}, "loads": [value * 1e-12 for value in ran],
             "outputs": {"Q": {"cell_rise": [1e-10 + 1e-12 * column for column in range(len(ran))],
                               "rise_transition": [2e-11] * len(ran)}}} for row in range(7)]
    arc = SimpleNamespace(name="CLK_Q", sense="rise")
    tables = timing_tables(rows, arc, "Q", typ_header)
    assert [table["name"] for table in tables] == ["cell_rise", "rise_transition"]
    assert tables[0]["index_2"] == pytest.approx(ran, rel=1e-12)
    assert tables[0]["template"] == f"{typ_header.templates['delay']['name']}_7x8"
    assert len(tables[0]["values"][0]) == 8
    mixed = [dict(rows[0], loads=[value * 1e-12 for value in loads])] + rows[1:]
    with pytest.raises(ValueError, match="different loads"):
        timing_tables(mixed, arc, "Q", typ_header)
