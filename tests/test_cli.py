import json
import os

import pytest

from cellcornerpower import build, cli
from cellcornerpower.cache import CacheError

MISSION_PLAN = str(cli.ROOT / "config" / "mission.toml")


@pytest.fixture
def no_workers(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a worker was started")
    for name in ("characterise", "remake", "run_jobs"):
        monkeypatch.setattr(build, name, refuse)


def command(name, plan, root, *extra):
    head = [name, "sg13g2_dfrbp_1", "typ", "capacitance"] if name == "remake" else [name]
    return head + ["--plan", str(plan), "--root", str(root), *extra]


def refusal(argv):
    with pytest.raises(SystemExit) as caught:
        cli.main(argv)
    message = str(caught.value.code)
    assert "\n" not in message
    return message


# PLAN CHECKS

@pytest.mark.parametrize("name", ["build", "write", "remake"])
def test_unknown_corner_fails_in_one_line(name, cases, tmp_path, no_workers):
    message = refusal(command(name, cases / "plan_unknown_corner.toml", tmp_path))
    assert message.startswith(str(cases / "plan_unknown_corner.toml"))
    assert "corner 'nocorner' is not in" in message


@pytest.mark.parametrize("name", ["build", "write", "remake"])
def test_unknown_cell_fails_in_one_line(name, cases, tmp_path, no_workers):
    message = refusal(command(name, cases / "plan_unknown_cell.toml", tmp_path))
    assert message.startswith(str(cases / "plan_unknown_cell.toml"))
    assert "cell 'nocell'" in message and "nocell.toml" in message


@pytest.mark.parametrize("plan, words", [
    ("plan_garbled.toml", "line"),
    ("plan_cells_not_list.toml", "cells = [NAME, ...]"),
    ("plan_empty.toml", "no [[library]] entries"),
    ("plan_missing.toml", "No such file"),
])
def test_bad_plan_fails_in_one_line(plan, words, cases, tmp_path, no_workers):
    message = refusal(command("build", cases / plan, tmp_path))
    assert message.startswith(str(cases / plan)) and words in message


@pytest.mark.parametrize("corners", ["corners_garbled.toml", "corners_missing.toml"])
def test_bad_corner_file_fails_in_one_line(corners, cases, tmp_path, no_workers):
    message = refusal(command("build", MISSION_PLAN, tmp_path, "--corners", str(cases / corners)))
    assert message.startswith(str(cases / corners))


@pytest.mark.parametrize("argv, words", [
    (["remake", "sg13g2_dfrbp_1", "nocorner", "row"], "remake: corner 'nocorner'"),
    (["remake", "nocell", "typ", "row"], "remake: cell 'nocell'"),
])
def test_remake_of_unknown_corner_or_cell_fails_in_one_line(argv, words, tmp_path, no_workers):
    assert words in refusal(argv + ["--root", str(tmp_path)])


def test_write_without_results_fails_in_one_line(tmp_path):
    message = refusal(command("write", MISSION_PLAN, tmp_path))
    assert message.startswith("write: no results for sg13g2_dfrbp_1 at typ")


# WORKERS

@pytest.fixture
def three_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2})


def test_build_defaults_to_the_allowed_cores(three_cores, tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(build, "characterise", lambda root, pairs, workers, **options: seen.update(workers=workers))
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None, project_plan=True: [])
    cli.main(["build", "--root", str(tmp_path)])
    assert seen["workers"] == 3


def test_remake_defaults_to_the_allowed_cores(three_cores, tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(build, "remake", lambda root, pairs, kinds, workers, arc, **options:
                        seen.update(workers=workers))
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None, project_plan=True: [])
    cli.main(["remake", "sg13g2_dfrbp_1", "typ", "row", "--root", str(tmp_path)])
    assert seen["workers"] == 3


def test_remake_takes_every_pair_of_its_lists_in_one_call(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(build, "remake", lambda root, pairs, kinds, workers, arc, **options:
                        calls.append((pairs, kinds)))
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None, project_plan=True: [])
    cli.main(["remake", "sg13g2_dfrbp_1,sg13g2_lgcp_1", "typ,cold", "calibration", "constraint",
              "--root", str(tmp_path), "--jobs", "1"])
    assert calls == [([("sg13g2_dfrbp_1", "typ"), ("sg13g2_lgcp_1", "typ"), ("sg13g2_dfrbp_1", "cold"),
                       ("sg13g2_lgcp_1", "cold")], {"calibration", "constraint"})]


@pytest.mark.parametrize("cells, corners, words", [
    ("sg13g2_dfrbp_1,nocell", "typ", "remake: cell 'nocell'"),
    ("sg13g2_dfrbp_1", "typ,nocorner", "remake: corner 'nocorner'"),
])
def test_remake_list_with_one_unknown_name_fails_in_one_line(cells, corners, words, tmp_path, no_workers):
    assert words in refusal(["remake", cells, corners, "row", "--root", str(tmp_path)])


@pytest.mark.parametrize("jobs, passing", [("0", False), ("1", True)])
def test_jobs_limit(jobs, passing, tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(build, "characterise", lambda root, pairs, workers, **options: seen.update(workers=workers))
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None, project_plan=True: [])
    if passing:
        cli.main(["build", "--root", str(tmp_path), "--jobs", jobs])
        assert seen["workers"] == 1
    else:
        with pytest.raises(SystemExit):
            cli.main(["build", "--root", str(tmp_path), "--jobs", jobs])
        assert seen == {}


def test_build_that_fails_a_cell_and_corner_writes_the_rest_and_says_so(monkeypatch, capsys):
    import os
    from cellcornerpower import build, cli
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})

    def characterise(root, pairs, workers, failures=None, **options):
        failures[("sg13g2_dfrbp_1", "typ")] = "row-CLK_Q-6: windows [4] unsettled"

    seen = {}
    monkeypatch.setattr(build, "characterise", characterise)
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None, project_plan=True: seen.update(failed=set(failed)) or [])

    assert cli.main(["build"]) == 1
    assert seen["failed"] == {("sg13g2_dfrbp_1", "typ")}
    assert "sg13g2_dfrbp_1 at typ failed and is left out" in capsys.readouterr().out


# A USER'S OWN PLAN

KEPT_OUT = ["constraints", "hidden_power"]


def store_results(root, cell_name, corner, header):
    """Made-up job results of sg13g2_lgcp_1, stored as a build stores them: all that the writer and the report
    read of a build without constraints and hidden power."""
    from cellcornerpower.cells import load_cell
    from cellcornerpower.experiments.calibration import WAVEFORM_VOLTAGES
    cell = load_cell(cell_name)
    slews = [value * header.time_scale for value in header.grid("delay", 1)]
    results = {"leakage": {"states": [{"when": when, "power": 1e-10} for when, _ in cell.leakage], "runs": 2},
               "capacitance": {"pins": {pin: {"capacitance": 2e-15, "rise_capacitance": 2e-15,
                                              "fall_capacitance": 2e-15} for pin in cell.inputs}, "runs": 4}}
    for pin in cell.inputs:
        for sense in ("rise", "fall"):
            points = [{"target": slew, "rung": 1, "cs": 0.0, "slew": slew, "reached": True, "delay": 1e-11,
                       "waveform": [slew * share for share in WAVEFORM_VOLTAGES]} for slew in slews]
            results[f"calibration-{pin}-{sense}"] = {"pin": pin, "sense": sense, "bare": {}, "points": points,
                                                     "runs": 3}
    for arc in cell.arcs:
        for row, slew in enumerate(slews):
            values = [1e-12 * (row + 1) * (column + 1) for column in range(7)]
            results[f"row-{arc.name}-{row}"] = {
                "row": row, "index_slew": {"rise": slew, "fall": slew},
                "outputs": {out: {key: values for key in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition", "rise_energy", "fall_energy")}
                            for out in arc.outputs},
                "drivers": {"rise": [{"trims": 0}], "fall": [{"trims": 1}]},
                "slew_deviation": {"cell_rise": [slew, 1e-13]}, "runs": 14}
            if len(arc.variants) > 1:
                results[f"row-{arc.name}-{row}"]["side_energies"] = {
                    str(variant): {out: {"rise_energy": values, "fall_energy": values} for out in arc.outputs}
                    for variant in range(len(arc.variants))}
    folder = root / "build" / "results" / corner / cell_name
    folder.mkdir(parents=True)
    for name, result in results.items():
        (folder / f"{name}.json").write_text(json.dumps(result))


def own_plan(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'[[library]]\ncorner = "mission_low"\ncells = ["sg13g2_lgcp_1"]\n'
                    f'without = {{sg13g2_lgcp_1 = {json.dumps(KEPT_OUT)}}}\n')
    return path


def test_own_plan_with_without_writes_its_library_and_notes_the_parts(tmp_path, typ_header, capsys):
    store_results(tmp_path, "sg13g2_lgcp_1", "mission_low", typ_header)
    plan = own_plan(tmp_path / "plans" / "lgcp.toml")
    assert cli.main(command("write", plan, tmp_path)) == 0
    written = capsys.readouterr().out
    folder = tmp_path / "build" / "lib" / "mission_low"
    library = next(folder.glob("*.lib"))
    assert f"wrote {library}" in written
    comment = library.read_text().split("*/", 1)[0]
    report = (folder / "report.md").read_text()
    for part in ("constraints", "hidden power"):
        assert f"Not built by this plan: sg13g2_lgcp_1 {part} ({cli.OWN_PLAN_REASON})." in comment
        assert f"sg13g2_lgcp_1 {part}" in report
    assert f"Not built by this plan ({cli.OWN_PLAN_REASON})" in report
    assert not [line for line in comment.splitlines() if "Not built" in line and "signoff/pending" in line]


def test_own_plan_build_exits_0(tmp_path, typ_header, monkeypatch):
    store_results(tmp_path, "sg13g2_lgcp_1", "mission_low", typ_header)
    seen = {}
    monkeypatch.setattr(build, "characterise", lambda root, pairs, workers, **options: seen.update(options))
    assert cli.main(command("build", own_plan(tmp_path / "lgcp.toml"), tmp_path, "--jobs", "1")) == 0
    assert seen["without"] == {("sg13g2_lgcp_1", "mission_low"): frozenset(KEPT_OUT)}
    assert (tmp_path / "build" / "lib" / "mission_low" / "report.md").is_file()


@pytest.mark.parametrize("name", ["build", "write", "remake"])
def test_project_plan_without_its_rows_is_refused_before_any_worker(name, tmp_path, typ_header, no_workers):
    store_results(tmp_path, "sg13g2_lgcp_1", "mission_low", typ_header)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("mission:sample:sg13g2_lgcp_1/mission_low/constraints  listed\n")
    plan = own_plan(tmp_path / "config" / "lgcp.toml")
    message = refusal(command(name, plan, tmp_path))
    assert message == (f"{plan}: the plan builds parts without a pending row: "
                       "mission:sample:sg13g2_lgcp_1/mission_low/hidden_power")
    assert not (tmp_path / "build" / "lib").exists()


def test_project_plan_with_a_garbled_pending_row_is_refused(tmp_path, no_workers):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "mission:sample:sg13g2_lgcp_1/mission_low/constraints  listed\n"
        "mission:sample:sg13g2_lgcp_1/mission_low/hidden_power\n")
    message = refusal(command("build", own_plan(tmp_path / "config" / "lgcp.toml"), tmp_path))
    assert "signoff/pending:2: cannot read" in message


def test_write_of_a_project_plan_checks_its_rows_too(tmp_path, typ_header, corners):
    store_results(tmp_path, "sg13g2_lgcp_1", "mission_low", typ_header)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    with pytest.raises(SystemExit, match="write: the plan builds parts without a pending row"):
        cli.write(tmp_path, [("mission_low", ["sg13g2_lgcp_1"])], corners,
                  without={("sg13g2_lgcp_1", "mission_low"): frozenset(KEPT_OUT)})
    written = cli.write(tmp_path, [("mission_low", ["sg13g2_lgcp_1"])], corners,
                        without={("sg13g2_lgcp_1", "mission_low"): frozenset(KEPT_OUT)}, project_plan=False)
    assert [path.name for path in written] == [f"{corners['mission_low'].library}.lib", "report.md"]


@pytest.mark.parametrize("error", [build.WorkerLost("sg13g2_lgcp_1 typ row-CLK_GCLK-3: its worker ended by SIGKILL "
                                                    "twice"),
                                   CacheError("cache entry build/cache/x.json is not valid JSON (line 1), and it "
                                              "cannot be moved aside (Permission denied); remove it")])
def test_lost_job_or_unreadable_cache_ends_remake_in_one_line(error, tmp_path, monkeypatch):
    def remake(*arguments, **options):
        raise error
    monkeypatch.setattr(build, "remake", remake)
    assert refusal(["remake", "sg13g2_dfrbp_1", "typ", "row", "--root", str(tmp_path)]) == f"remake: {error}"
