import importlib.util
from pathlib import Path

import pytest

# checks/ is not an installed package, so the module is loaded by path
PENDING_SOURCE = Path(__file__).resolve().parents[1] / "checks" / "pending.py"
spec = importlib.util.spec_from_file_location("pending", PENDING_SOURCE)
pending = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pending)

ENERGY_ROW = "sample_typ:arcs:sg13g2_dfrbp_1/typ/Q_N/energy  tool: signoff books the whole clock event on Q_N"
NOT_BUILT_ROW = "mission:check:shift_register  not built yet: needs the written mission library"
REFERENCE_ROW = "sample_typ:reference  kit median off by 12 %"
DELAY_ROW = "sample_typ:arcs:sg13g2_dfrbp_1/typ/Q/delay  misses by 6 % at the largest load"


@pytest.fixture(autouse=True)
def no_checks_built(tmp_path_factory, monkeypatch):
    """The shift register and design checks are built in the repository, so a folder of the other checks stands
    in for the rows that list them as not built; a test of the repository's own folder passes it."""
    empty = tmp_path_factory.mktemp("checks")
    for source in pending.CHECKS.glob("*.py"):
        if source.stem not in ("shift_register", "design_power"):
            (empty / source.name).write_text("")
    monkeypatch.setattr(pending.check, "__defaults__", (empty,))
    monkeypatch.setattr(pending.accuracy_problem, "__defaults__", (empty,))


def write_list(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    code = pending.main([str(path)])
    return code, capsys.readouterr().out


def test_clean_list_passes_and_counts_rows(tmp_path, capsys):
    path = write_list(
        tmp_path,
        "# cells and corners",
        "",
        "mission_low:corner:ss_1p08V_125C  not built yet: no kit library at this corner",
        "   ",
        ENERGY_ROW,
        "  # own checks",
        NOT_BUILT_ROW,
    )
    code, out = run(path, capsys)
    assert code == 0
    assert "3 rows, 0 accuracy rows: PASS" in out


@pytest.mark.parametrize(
    "row",
    [
        REFERENCE_ROW,
        "sample_typ:reference  not built yet: waiting for the kit median",
        DELAY_ROW,
        "sample_typ:arcs:sg13g2_dfrbp_1/typ/Q/slew  misses by 4 %",
        "sample_typ:arcs:*  whole arc check waived",
        "sample_typ:arcs:sg13g2_lgcp_1/*/GCLK/energy  all corners waived",
        "sample_typ:arcs  no item",
        "mission:check:kit_power  misses by 3 % at typ",
        "mission:check:power_unseen  two midpoints miss",
        "mission:check:constraint_unseen  tool: interpolation differs",
        "mission:check:timed_paths  one path off by 8 ps",
        "mission:check:shift_register  reads 16 % high",
        "mission:check:report_power  Not built yet: capital letter",
    ],
)
def test_accuracy_row_fails(tmp_path, capsys, row):
    path = write_list(tmp_path, row)
    code, out = run(path, capsys)
    assert code == 1
    assert f"line 1: {row.split()[0]}:" in out
    assert "1 rows, 1 accuracy rows: FAIL" in out


def test_own_gate_not_built_yet_passes(tmp_path, capsys):
    code, out = run(write_list(tmp_path, NOT_BUILT_ROW), capsys)
    assert code == 0
    assert "1 rows, 0 accuracy rows: PASS" in out


def test_tool_row_on_energy_item_passes(tmp_path, capsys):
    code, out = run(write_list(tmp_path, ENERGY_ROW), capsys)
    assert code == 0
    assert "0 accuracy rows: PASS" in out


@pytest.mark.parametrize(
    "line",
    [
        "mission:check:kit_power",
        "sample_typ:arcs:sg13g2_dfrbp_1/typ/Q/delay   ",
        "sample typ:reference  kit median off",
        "sample_typ:arcs:sg13g2_dfrbp_1/typ/Q$/energy  tool: junk in key",
        "sample_typ  no check in key",
        "sample_typ:arcs:sg13g2_dfrbp_1/typ/Q/energy:extra  too many parts",
    ],
)
def test_garbled_line_fails(tmp_path, capsys, line):
    path = write_list(tmp_path, NOT_BUILT_ROW, line)
    code, out = run(path, capsys)
    assert code == 2
    assert f"pending: ERROR: {path}:2: cannot read" in out
    with pytest.raises(pending.PendingError, match="cannot read"):
        pending.keys(path)


def test_missing_list_fails(tmp_path, capsys):
    path = tmp_path / "pending"
    code, out = run(path, capsys)
    assert code == 2
    assert f"pending: ERROR: {path}: no pending list" in out


def test_directory_in_place_of_list_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 2
    assert "no pending list" in out


@pytest.mark.parametrize("order", [(REFERENCE_ROW, DELAY_ROW), (DELAY_ROW, REFERENCE_ROW)])
def test_two_accuracy_rows_are_both_reported(tmp_path, capsys, order):
    path = write_list(tmp_path, order[0], ENERGY_ROW, order[1])
    code, out = run(path, capsys)
    assert code == 1
    assert "3 rows, 2 accuracy rows: FAIL" in out
    assert "sample_typ:reference:" in out
    assert "sample_typ:arcs:sg13g2_dfrbp_1/typ/Q/delay:" in out


@pytest.mark.parametrize("place", ["first", "last"])
def test_accuracy_row_first_or_last_fails(tmp_path, capsys, place):
    clean = [ENERGY_ROW, NOT_BUILT_ROW, "# end"]
    lines = [REFERENCE_ROW, *clean] if place == "first" else [*clean, REFERENCE_ROW]
    path = tmp_path / "pending"
    path.write_text("\n".join(lines))
    code, out = run(path, capsys)
    assert code == 1
    line = 1 if place == "first" else 4
    assert f"line {line}: sample_typ:reference:" in out
    assert "3 rows, 1 accuracy rows: FAIL" in out


@pytest.mark.parametrize("key", ["sample_typ:*", "mission:check:*", "mission:check"])
def test_wildcard_or_missing_item_over_gates_fails(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  not built yet: anything\n")
    assert pending.main([str(path)]) == 1


def test_key_given_twice_fails(tmp_path, capsys):
    path = write_list(tmp_path, NOT_BUILT_ROW, ENERGY_ROW, NOT_BUILT_ROW.replace("needs", "still needs"))
    code, out = run(path, capsys)
    assert code == 2
    assert "mission:check:shift_register is also the key of line 1" in out


# GATES NAMED ANYWHERE IN A KEY

@pytest.mark.parametrize(
    "row",
    [
        "mission:figure:kit_median  not met: 39.2 %",
        "mission:gate:timed_paths  12 % off",
        "mission:checks:power_unseen  two midpoints miss",
        "mission:check:kit_power  not built yet: anything",
        "mission:figure:kit-median  not met: 39.2 %",
        "mission:figure:KitMedian  not met: 39.2 %",
        "mission:check:kit_median  not built yet: a check of its own",
        "mission:check:report_power  not built yet: the shift register",
        "mission:arc:sg13g2_dfrbp_1/typ/kit_power  left out",
        "mission:figure:constraint_unseen_points  not met",
        "mission:arc:sg13g2_dlhq_1/typ/report_power  left out",
        "mission:sample:design_power  not built in CI",
        "mission:design_power:register  not met",
        "mission:check:table1  not built yet: it is",
        "mission:figure:timing_between  two centres miss",
    ],
)
def test_row_naming_a_gate_or_a_built_check_fails(tmp_path, capsys, row):
    code, out = run(write_list(tmp_path, row), capsys)
    assert code == 1
    assert f"pending: FAIL: line 1: {row.split()[0]}:" in out


@pytest.mark.parametrize(
    "row",
    [
        "mission:arc:sg13g2_dfrbp_1/hidden_power  left out, 43.2 %",
        "mission:arc:sg13g2_dfrbp_1/typ/hidden_power  left out, 43.2 %",
        "mission:arc:sg13g2_dllrq_1/typ/output_power  left out, 256.7 %",
        "mission:arc:sg13g2_dlhq_1/typ/constraint/hold_falling-D-fall  left out, 2.16 ps",
        "mission:arc:sg13g2_dfrbp_1/cold/timing/Q_N/RESET_B  left out, 5.1 %",
        "mission:figure:constraint_runs_per_point  not met: 7 runs a point",
        "mission:figure:table1  not met: worst 2.89 %",
        "mission:check:design_power  not built yet: two registers",
        "mission:check:no_such_check  not built yet: planned",
    ],
)
def test_row_just_short_of_a_gate_passes(tmp_path, capsys, row):
    code, out = run(write_list(tmp_path, row), capsys)
    assert code == 0, out


def test_not_built_yet_is_refused_once_the_check_exists(tmp_path, capsys):
    path = write_list(tmp_path, NOT_BUILT_ROW)
    checks = tmp_path / "checks"
    checks.mkdir()
    assert pending.check(path, checks)[1] == []
    (checks / "shift_register.py").write_text("")
    assert pending.check(path, checks)[1] == [
        "line 1: mission:check:shift_register: checks/shift_register.py exists, so it is built"]


@pytest.mark.parametrize("order", [("kit_median", "timed_paths"), ("timed_paths", "kit_median")])
def test_key_naming_two_gates_fails_in_either_order(tmp_path, order):
    path = write_list(tmp_path, f"mission:figure:{order[0]}/{order[1]}  not met")
    assert "accuracy gate" in pending.check(path)[1][0]


def test_left_out_key_writes_the_part_with_slashes():
    assert pending.left_out_key("sg13g2_lgcp_1", "cold", "timing:GCLK/CLK") == \
        "mission:arc:sg13g2_lgcp_1/cold/timing/GCLK/CLK"
    assert pending.left_out_key("sg13g2_dlhq_1", "typ", "hidden_power") == "mission:arc:sg13g2_dlhq_1/typ/hidden_power"



def test_rows_of_the_built_design_checks_are_refused_in_the_repository(tmp_path):
    path = write_list(tmp_path, NOT_BUILT_ROW, "mission:check:design_power  not built yet: two registers")
    assert [problem.split(": ", 2)[2] for problem in pending.check(path, pending.CHECKS)[1]] == [
        "checks/shift_register.py exists, so it is built", "checks/design_power.py exists, so it is built"]
