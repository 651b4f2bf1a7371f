import os

import pytest

from cellcornerpower import build, cli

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
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None: [])
    cli.main(["build", "--root", str(tmp_path)])
    assert seen["workers"] == 3


def test_remake_defaults_to_the_allowed_cores(three_cores, tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(build, "remake", lambda root, cell, corner, kinds, workers, arc, **options:
                        seen.update(workers=workers))
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None: [])
    cli.main(["remake", "sg13g2_dfrbp_1", "typ", "row", "--root", str(tmp_path)])
    assert seen["workers"] == 3


@pytest.mark.parametrize("jobs, passing", [("0", False), ("1", True)])
def test_jobs_limit(jobs, passing, tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(build, "characterise", lambda root, pairs, workers, **options: seen.update(workers=workers))
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None: [])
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
    monkeypatch.setattr(cli, "write", lambda root, plan, corners, failed=(), without=None: seen.update(failed=set(failed)) or [])

    assert cli.main(["build"]) == 1
    assert seen["failed"] == {("sg13g2_dfrbp_1", "typ")}
    assert "sg13g2_dfrbp_1 at typ failed and is left out" in capsys.readouterr().out
