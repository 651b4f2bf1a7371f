import shutil

import pytest

from checks import mapping as check
from cellcornerpower.kit import open_kit

STAT = """
4. Printing statistics.

=== shift4 ===
        5 cells
        4   $_DFF_PN0_
        1   case_icg

9. Printing statistics.

=== shift4 ===
        7 wires
       13 wire bits
        5 ports
        5 cells
        4   case_dffr
        1   case_icg
"""


def test_last_statistics_section_is_read():
    assert check.mapped_cells(STAT) == {"case_dffr": 4, "case_icg": 1}


@pytest.mark.parametrize("log", ["no statistics here", "Printing statistics.\n=== top ===\n        3 wires\n"],
                         ids=["no section", "no cells"])
def test_missing_statistics_fail(log):
    with pytest.raises(check.CheckError):
        check.mapped_cells(log)


def test_mapping_of_the_library_cells_passes():
    assert check.judge({"case_dffr": 4, "case_icg": 1}, "all quiet", ["case_dffr"], ["case_icg"], 4) == []


@pytest.mark.parametrize("cells, log, reason", [
    ({"case_dffr": 4, "case_icg": 1}, "Warning: Wire shift4.r is used but has no driver.", "warning"),
    ({"case_dffr": 3, "$_DFF_PN0_": 1, "case_icg": 1}, "", "unmapped"),
    ({"other_dff": 4, "case_icg": 1}, "", "flip-flops"),
    ({"case_dffr": 4}, "", "clock gates"),
])
def test_each_failing_mapping_names_its_reason(cells, log, reason):
    failures = check.judge(cells, log, ["case_dffr"], ["case_icg"], 4)
    assert any(reason in failure for failure in failures)


def test_library_cells_finds_flops_and_gates(cases):
    assert check.library_cells(cases / "mapping_cells.lib") == (["case_dffr"], ["case_icg"])


@pytest.mark.parametrize("name", ["power_written.lib", "power_garbled.lib", "no_such.lib"])
def test_library_without_cells_to_map_or_unreadable_fails(cases, name):
    with pytest.raises(check.CheckError):
        check.library_cells(cases / name)


def test_yosys_maps_the_gated_register_onto_a_case_library(cases):
    yosys = shutil.which("yosys")
    assert yosys, "no yosys on PATH"
    found = check.map_library(cases / "mapping_cells.lib", open_kit().liberty(), yosys)
    assert found["failures"] == []
    assert found["cells"] == {"case_dffr": 4, "case_icg": 1}
