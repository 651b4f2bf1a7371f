import copy
import ctypes.util
import dataclasses
import json
import os
import re
import shutil
import signal
from concurrent.futures import Future
from pathlib import Path

import pytest

from cellcornerpower import build, cache, jobs
from cellcornerpower.cache import Cache, CacheError, Sources
from cellcornerpower.ngspice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

SPEC = {"kind": "row", "cell": "testcap", "corner": "typ", "arc": "A_to_Y", "row": 3, "variants": {},
        "leakage": [{"when": "!A", "current": 1.5e-12}],
        "calibration": [{"pin": "A", "sense": "rise", "count": 2, "cs": 1.2e-15}]}


# STAND-IN PROJECT AND KIT

def make_tree(base):
    """Copies of the project's code, templates and corners, the test cell testcap, and a small stand-in kit."""
    project = base / "project"
    shutil.copytree(REPOSITORY / "cellcornerpower", project / "cellcornerpower",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(REPOSITORY / "templates", project / "templates")
    (project / "config").mkdir()
    shutil.copyfile(REPOSITORY / "config" / "corners.toml", project / "config" / "corners.toml")
    (project / "cells").mkdir()
    shutil.copyfile(CASES / "testcap.toml", project / "cells" / "testcap.toml")
    (project / "tests" / "cases").mkdir(parents=True)
    shutil.copyfile(CASES / "testcap.spice", project / "tests" / "cases" / "testcap.spice")

    kit = base / "kit"
    kit.mkdir()
    (kit / "cells.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    (kit / ".spiceinit").write_text("osdi 'psp103.osdi'\n")
    (kit / "cornerMOSlv.lib").write_text(".lib mos_tt\n.include sg13g2_moslv_mod.lib\n.endl\n")
    (kit / "sg13g2_moslv_mod.lib").write_text(".model sg13_lv_nmos nmos level=1\n")
    (kit / "psp103.osdi").write_bytes(bytes(range(256)) * 4)
    (kit / "header.lib").write_text("library (sg13g2_stdcell_typ_1p20V_25C) {\n}\n")
    (kit / "libngspice.so.0").write_bytes(b"\x7fELF" + bytes(range(256)) * 8)
    return make_sources(base)


def make_sources(base):
    project = base / "project"
    kit = base / "kit"
    return Sources(code=project / "cellcornerpower", templates=project / "templates", cells=project / "cells",
                   repository=project, corners=project / "config" / "corners.toml",
                   cell_netlist=kit / "cells.spice", spiceinit=kit / ".spiceinit",
                   models=(kit / "cornerMOSlv.lib", kit / "sg13g2_moslv_mod.lib", kit / ".spiceinit",
                           kit / "psp103.osdi"),
                   header=kit / "header.lib", library=kit / "libngspice.so.0", options="method=gear")


@pytest.fixture
def sources(tmp_path):
    return make_tree(tmp_path / "stand-in")


@pytest.fixture
def store(tmp_path, sources):
    return Cache(tmp_path / "root", sources)


def spec_with(**changes):
    spec = copy.deepcopy(SPEC)
    spec.update(changes)
    return spec


# KEY

def test_key_is_sha256_and_repeatable(sources):
    first = cache.key(SPEC, sources)
    assert re.fullmatch(r"[0-9a-f]{64}", first)
    assert cache.key(copy.deepcopy(SPEC), sources) == first
    assert Cache(sources.repository / "root", sources).key(SPEC) == first


def test_key_ignores_field_order_paths_and_times(tmp_path, sources):
    reordered = dict(reversed(list(SPEC.items())))
    assert cache.key(reordered, sources) == cache.key(SPEC, sources)

    # moved elsewhere and touched
    moved = tmp_path / "moved"
    shutil.copytree(tmp_path / "stand-in", moved)
    for path in moved.rglob("*"):
        os.utime(path, (1e9, 1e9))
    assert cache.key(SPEC, make_sources(moved)) == cache.key(SPEC, sources)


def append(path, text="\n* edited\n"):
    with open(path, "ab") as stream:
        stream.write(text.encode())


def set_spec(**changes):
    def change(spec, sources):
        spec.update(changes)
        return sources
    return change


def set_leakage(spec, sources):
    spec["leakage"][0]["current"] = 1.6e-12
    return sources


def set_calibration(spec, sources):
    spec["calibration"][0]["cs"] = 1.3e-15
    return sources


def edit(locate, text="\n* edited\n"):
    def change(spec, sources):
        append(locate(sources), text)
        return sources
    return change


def add_module(spec, sources):
    (sources.code / "experiments" / "extra.py").write_text("SETTLING = 0.1\n")
    return sources


def set_options(spec, sources):
    return dataclasses.replace(sources, options="method=gear reltol=1e-4")


CHANGES = {
    "row": set_spec(row=4),
    "variants": set_spec(variants={"Y/cell_rise": 1}),
    "corner": set_spec(corner="mission_low"),
    "leakage input": set_leakage,
    "calibration input": set_calibration,
    "template": edit(lambda sources: sources.templates / "switching.sp.j2"),
    "measurement module": edit(lambda sources: sources.code / "measure.py", "\n# edited\n"),
    "search module": edit(lambda sources: sources.code / "experiments" / "constraint.py", "\n# edited\n"),
    "new module": add_module,
    "cell description": edit(lambda sources: sources.cells / "testcap.toml", "\n# edited\n"),
    "included netlist": edit(lambda sources: sources.repository / "tests" / "cases" / "testcap.spice"),
    "corners": edit(lambda sources: sources.corners, "\n# edited\n"),
    "kit cell netlist": edit(lambda sources: sources.cell_netlist),
    "spiceinit": edit(lambda sources: sources.spiceinit),
    "model file": edit(lambda sources: sources.models[1]),
    "osdi binary": edit(lambda sources: sources.models[3], "\x00"),
    "kit liberty header": edit(lambda sources: sources.header),
    "options": set_options,
    "libngspice": edit(lambda sources: sources.library, "\x00"),
}


@pytest.mark.parametrize("name", CHANGES)
def test_each_input_changes_the_key(sources, name):
    before = cache.key(SPEC, sources)
    spec = copy.deepcopy(SPEC)
    changed = CHANGES[name](spec, sources)
    assert cache.key(spec, changed) != before


@pytest.mark.parametrize("locate", [lambda sources: sources.code / "liberty.py", lambda sources: sources.code / "build.py",
                                    lambda sources: sources.templates / "library.lib.j2"],
                         ids=["liberty writer", "job control", "liberty template"])
def test_writers_and_job_control_leave_the_key(sources, locate):
    before = cache.key(SPEC, sources)
    append(locate(sources), "\n# edited\n")
    assert cache.key(SPEC, sources) == before


def test_missing_key_file_raises(sources):
    (sources.repository / "tests" / "cases" / "testcap.spice").unlink()
    with pytest.raises(CacheError, match="testcap.spice"):
        cache.key(SPEC, sources)


def test_project_sources_find_the_real_kit_and_library():
    sources = Sources.project()
    assert sources.library.is_file()
    assert sources.library.name.startswith("libngspice")
    assert any(path.suffix == ".osdi" for path in sources.models)
    assert re.fullmatch(r"[0-9a-f]{64}", cache.key(spec_with(cell="sg13g2_dfrbp_1"), sources))


def test_missing_library_means_no_key(monkeypatch):
    monkeypatch.setattr(cache, "LIBRARY_NAMES", ("libnosuchspice.so.0",))
    monkeypatch.setattr(ctypes.util, "find_library", lambda name: None)
    with pytest.raises(CacheError, match="libnosuchspice"):
        cache.find_library()


# ENTRIES

RESULT = {"pins": {"A": {"rise": 1.05e-14, "fall": 1.04e-14}}, "runs": 6, "ngspice": "ngspice-44"}


def test_entry_round_trips(store):
    path = store.save(SPEC, RESULT)
    assert path == store.folder / f"{store.key(SPEC)}.json"
    entry = json.loads(path.read_text())
    assert entry["key"] == store.key(SPEC)
    assert entry["format"] == cache.FORMAT
    assert store.load(copy.deepcopy(SPEC)) == RESULT


def test_missing_entry_is_a_miss(store):
    assert store.load(SPEC) is None
    store.save(SPEC, RESULT)
    assert store.load(spec_with(row=4)) is None


def test_garbled_entry_raises(store):
    path = store.save(SPEC, RESULT)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(CacheError, match=re.escape(str(path))):
        cache.read_entry(path)


def test_entry_under_another_key_raises(store):
    path = store.save(SPEC, RESULT)
    other = store.path(spec_with(row=4))
    shutil.copyfile(path, other)
    with pytest.raises(CacheError, match=re.escape(str(other))):
        cache.read_entry(other)


def test_entry_without_result_raises(store):
    path = store.path(SPEC)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"format": cache.FORMAT, "key": store.key(SPEC)}))
    with pytest.raises(CacheError, match="no result"):
        cache.read_entry(path)


@pytest.mark.parametrize("damage", [lambda data: data[:-20], lambda data: b"",
                                    lambda data: data.replace(b'"key"', b'"yek"'), lambda data: b"\xff\xfe{"],
                         ids=["cut short", "empty", "no key", "not text"])
def test_damaged_entry_is_set_aside_and_misses(store, capsys, damage):
    path = store.save(SPEC, RESULT)
    path.write_bytes(damage(path.read_bytes()))
    kept = path.read_bytes()
    assert store.load(SPEC) is None
    assert not path.exists()
    aside = store.folder / cache.DAMAGED / f"{path.stem}-0.json"
    assert aside.read_bytes() == kept
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"cache: cache entry {path} ") and lines[0].endswith(
        f"; moved to {aside}, and the job runs again")

    # a second damaged entry of the same key keeps the first one set aside
    path.write_text("{")
    assert store.load(SPEC) is None
    assert aside.read_bytes() == kept
    assert (store.folder / cache.DAMAGED / f"{path.stem}-1.json").read_text() == "{"


def test_damaged_entry_that_cannot_be_moved_raises(store, monkeypatch):
    path = store.save(SPEC, RESULT)
    path.write_text("{")

    def refuse(source, target):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(cache.os, "replace", refuse)
    with pytest.raises(CacheError, match="cannot be moved aside"):
        store.load(SPEC)
    assert path.read_text() == "{"


def test_refresh_skips_and_overwrites_a_damaged_entry(tmp_path, sources, store):
    path = store.save(SPEC, RESULT)
    path.write_text("{")
    refreshing = Cache(tmp_path / "root", sources, refresh=True)
    assert refreshing.load(SPEC) is None
    refreshing.save(SPEC, RESULT)
    assert store.load(SPEC) == RESULT


def test_long_vector_is_refused(store):
    store.save(SPEC, {"pins": {"A": {"samples": [0.0] * cache.LONGEST_LIST}}})
    waveform = {"pins": {"A": {"samples": [0.0] * (cache.LONGEST_LIST + 1)}}}
    with pytest.raises(CacheError, match="samples"):
        store.save(spec_with(row=4), waveform)
    assert not store.path(spec_with(row=4)).exists()


def test_write_leaves_no_temporary_file(store, monkeypatch):
    path = store.save(SPEC, RESULT)
    assert list(store.folder.iterdir()) == [path]

    # a write that fails at the rename
    def refuse(source, target):
        raise OSError("rename refused")
    monkeypatch.setattr(cache.os, "replace", refuse)
    with pytest.raises(OSError, match="rename refused"):
        store.save(spec_with(row=4), RESULT)
    assert list(store.folder.iterdir()) == [path]


# RUN_JOBS WITH AN IN-PROCESS POOL

class InlinePool:
    """Stands in for the worker pool; counts how often a pool is started."""
    started = 0

    def __init__(self, **options):
        InlinePool.started += 1

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def submit(self, function, *arguments):
        future = Future()
        try:
            future.set_result(function(*arguments))
        except Exception as error:
            future.set_exception(error)
        return future


@pytest.fixture
def inline_pool(monkeypatch):
    InlinePool.started = 0
    monkeypatch.setattr(build, "ProcessPoolExecutor", InlinePool)
    return InlinePool


def fake_run(spec):
    if spec["row"] == 5:
        raise SpiceError("'tran' failed: timestep too small")
    return {"delay": 1e-11 * (spec["row"] + 1), "runs": 3}


def test_warm_rerun_starts_no_pool(tmp_path, store, inline_pool, monkeypatch, capsys):
    root = tmp_path / "root"
    specs = [spec_with(row=row) for row in range(3)]

    # cold
    monkeypatch.setattr(jobs, "run", fake_run)
    progress = build.Progress(len(specs))
    cold = build.run_jobs(root, specs, 1, progress, store)
    assert inline_pool.started == 1
    assert progress.summary() == "cache: 0 of 3 jobs from the cache, 9 ngspice runs"

    # warm
    def refuse(spec):
        raise AssertionError("a cached job was run")
    monkeypatch.setattr(jobs, "run", refuse)
    capsys.readouterr()
    progress = build.Progress(len(specs))
    warm = build.run_jobs(root, specs, 1, progress, store)
    assert inline_pool.started == 1
    assert warm == cold
    assert progress.summary() == "cache: 3 of 3 jobs from the cache, 0 ngspice runs"
    assert capsys.readouterr().out.count("(cached)") == 3
    for spec in specs:
        assert json.loads(jobs.result_path(root, spec).read_text()) == cold[("testcap", "typ", jobs.name(spec))]


def test_failed_job_is_not_cached(tmp_path, store, inline_pool, monkeypatch):
    monkeypatch.setattr(jobs, "run", fake_run)
    with pytest.raises(SpiceError):
        build.run_jobs(tmp_path / "root", [spec_with(row=5)], 1, build.Progress(1), store)
    assert store.load(spec_with(row=5)) is None


def test_truncated_entry_is_set_aside_and_its_job_run_again(tmp_path, store, inline_pool, monkeypatch, capsys):
    root = tmp_path / "root"
    specs = [spec_with(row=row) for row in range(3)]
    monkeypatch.setattr(jobs, "run", fake_run)
    build.run_jobs(root, specs, 1, build.Progress(len(specs)), store)
    path = store.path(specs[1])
    path.write_text(path.read_text()[:-20])
    capsys.readouterr()

    ran = []
    monkeypatch.setattr(jobs, "run", lambda spec: ran.append(spec["row"]) or fake_run(spec))
    progress = build.Progress(len(specs))
    build.run_jobs(root, specs, 1, progress, store)
    assert ran == [1]
    assert progress.summary() == "cache: 2 of 3 jobs from the cache, 3 ngspice runs"
    assert store.load(specs[1]) == fake_run(specs[1])
    said = [line for line in capsys.readouterr().out.splitlines() if line.startswith("cache:")]
    aside = store.folder / cache.DAMAGED / f"{path.stem}-0.json"
    assert len(said) == 1
    assert re.fullmatch(rf"cache: cache entry {re.escape(str(path))} is not valid JSON \(.+\); moved to "
                        rf"{re.escape(str(aside))}, and the job runs again", said[0])
    assert aside.is_file()


# LOST WORKERS, IN A REAL POOL

def killing_run(spec):
    """Kills its own worker on row 1: the first time only, or every time."""
    mark = Path(spec["marks"]) / f"killed-{os.getpid()}"
    if spec["row"] == 1 and (spec["kill"] == "always" or not list(Path(spec["marks"]).iterdir())):
        mark.write_text("")
        os.kill(os.getpid(), signal.SIGKILL)
    return {"delay": 1e-11 * (spec["row"] + 1), "runs": 3}


def killing_specs(tmp_path, kill):
    marks = tmp_path / "marks"
    marks.mkdir()
    return [spec_with(row=row, marks=str(marks), kill=kill) for row in range(4)], marks


def test_job_of_a_killed_worker_runs_again(tmp_path, store, capsys):
    specs, marks = killing_specs(tmp_path, "once")
    progress = build.Progress(len(specs))
    failures = {}
    results = build.run_jobs(tmp_path / "root", specs, 2, progress, store, failures, task=killing_run)
    assert failures == {}
    assert len(list(marks.iterdir())) == 1
    assert sorted(results) == [("testcap", "typ", f"row-A_to_Y-{row}") for row in range(4)]
    assert [store.load(spec) for spec in specs] == [{"delay": 1e-11 * (row + 1), "runs": 3} for row in range(4)]
    lost = [line for line in capsys.readouterr().out.splitlines() if line.startswith("lost worker")]
    assert len(lost) == 1
    assert re.fullmatch(r"lost worker: the worker running testcap typ row-A_to_Y-1 ended by SIGKILL; a new pool runs "
                        r"it once more with [0-3] other unfinished jobs", lost[0])
    assert progress.summary() == "cache: 0 of 4 jobs from the cache, 12 ngspice runs"
    assert not [path for path in (tmp_path / "root" / "build" / "run").iterdir() if path.name.startswith("journal")]


def test_job_whose_worker_dies_twice_fails_in_one_line(tmp_path, store, capsys):
    specs, marks = killing_specs(tmp_path, "always")
    failures = {}
    results = build.run_jobs(tmp_path / "root", specs, 2, build.Progress(len(specs)), store, failures,
                             task=killing_run)
    assert failures == {("testcap", "typ"): "row-A_to_Y-1: its worker ended by SIGKILL twice"}
    assert len(list(marks.iterdir())) == 2
    assert ("testcap", "typ", "row-A_to_Y-1") not in results
    assert store.load(specs[1]) is None
    out = capsys.readouterr().out
    assert out.count("lost worker: the worker running testcap typ row-A_to_Y-1 ended by SIGKILL") == 1
    assert "testcap typ row-A_to_Y-1 (failed: its worker ended by SIGKILL twice)" in out

    # without a failures dict the second loss is an error of that one line
    shutil.rmtree(marks)
    marks.mkdir()
    with pytest.raises(build.WorkerLost) as caught:
        build.run_jobs(tmp_path / "root", [specs[1]], 1, build.Progress(1), store, task=killing_run)
    assert str(caught.value) == "testcap typ row-A_to_Y-1: its worker ended by SIGKILL twice"


def test_pool_that_breaks_with_no_job_held_fails_its_jobs_and_stops(tmp_path, store, monkeypatch):
    specs, _ = killing_specs(tmp_path, "always")
    monkeypatch.setattr(build, "held_jobs", lambda journal, processes: {})
    failures = {}
    build.run_jobs(tmp_path / "root", specs[1:2], 1, build.Progress(1), store, failures, task=killing_run)
    assert list(failures) == [("testcap", "typ")]
    assert failures[("testcap", "typ")].startswith("row-A_to_Y-1: the worker pool broke with no job running (")


@pytest.mark.parametrize("code, words", [(-9, "SIGKILL"), (-11, "SIGSEGV"), (3, "exit code 3"),
                                         (None, "an unrecorded end")])
def test_ending_names_the_signal(code, words):
    assert build.ending(code) == words


# INPUTS OF LATER JOBS

def calibration_result(pin, sense, seconds, slew=2.0e-11):
    """A calibration job's result as jobs.run returns it, with its run count, time and job record."""
    return {"pin": pin, "sense": sense, "bare": {"1": 1.5e-11, "3": 9.0e-11},
            "points": [{"target": 2e-11, "rung": 1, "cs": 1e-15, "slew": slew, "reached": True, "delay": 3e-11,
                        "waveform": [0.0, 1e-11, 2e-11]}],
            "runs": 6, "seconds": seconds, "ngspice": "ngspice-44",
            "job": {"kind": "calibration", "cell": "sg13g2_lgcp_1", "corner": "typ", "pin": pin, "sense": sense}}


def stage_results(seconds, slew=2.0e-11):
    """Results of the first two stages of sg13g2_lgcp_1, as characterise collects them."""
    done = {"leakage": {"states": [{"when": "!CLK & !GATE", "power": 1e-10, "current": 8e-11}], "runs": 4,
                        "seconds": seconds}}
    for pin in ("CLK", "GATE"):
        for sense in ("rise", "fall"):
            done[f"calibration-{pin}-{sense}"] = calibration_result(pin, sense, seconds, slew)
    done["scan-CLK_GCLK"] = {"variants": {"GCLK/cell_rise": 1}, "figures": {}, "runs": 8, "seconds": seconds}
    return done


def later_keys(done):
    cell, stages = build.phases("sg13g2_lgcp_1", "typ")
    store = Cache(REPOSITORY, Sources.project())
    return {jobs.name(spec): store.key(build.with_inputs(spec, stage, done))
            for stage in (1, 2) for spec in stages[stage]}


def test_calibration_run_again_to_equal_values_leaves_later_keys_alone():
    first = later_keys(stage_results(seconds=41.7))
    assert len(first) > 20
    assert later_keys(stage_results(seconds=44.2)) == first

    # a run count or job record that differs leaves them alone too; a changed figure changes every one
    again = stage_results(seconds=41.7)
    again["calibration-CLK-rise"]["runs"] = 9
    assert later_keys(again) == first
    changed = later_keys(stage_results(seconds=41.7, slew=2.01e-11))
    assert all(changed[name] != key for name, key in first.items())


def test_later_jobs_receive_what_they_read_of_the_stages_before():
    done = stage_results(seconds=41.7)
    _, stages = build.phases("sg13g2_lgcp_1", "typ")
    row = build.with_inputs(next(spec for spec in stages[2] if spec["kind"] == "row"), 2, done)
    assert row["leakage"] == done["leakage"]["states"]
    assert "variants" not in row          # a row runs every side state
    assert row["calibration"] == [{key: done[f"calibration-{pin}-{sense}"][key]
                                   for key in ("pin", "sense", "bare", "points")}
                                  for pin, sense in (("CLK", "fall"), ("CLK", "rise"), ("GATE", "fall"), ("GATE", "rise"))]
    assert "seconds" not in json.dumps(row) and '"runs"' not in json.dumps(row)


# REMAKE

def test_remade_calibration_reaches_the_constraint_jobs_after_it(tmp_path, monkeypatch):
    cell, corner = "sg13g2_dlhq_1", "typ"
    folder = tmp_path / "build" / "results" / corner / cell
    folder.mkdir(parents=True)
    (folder / "leakage.json").write_text(json.dumps({"states": {"0": 1e-9}}))
    for pin in ("D", "GATE"):
        for sense in ("rise", "fall"):
            stored = {"pin": pin, "sense": sense, "bare": "stored", "points": []}
            (folder / f"calibration-{pin}-{sense}.json").write_text(json.dumps(stored))
    seen = []

    def run_jobs(root, specs, workers, progress, cache_used):
        seen.append(specs)
        for spec in specs:
            result = ({"pin": spec["pin"], "sense": spec["sense"], "bare": "remade", "points": []}
                      if spec["kind"] == "calibration" else {"values": []})
            jobs.save(root, spec, result)
        return {}

    monkeypatch.setattr(build, "run_jobs", run_jobs)
    build.remake(tmp_path, [(cell, corner)], {"calibration", "constraint"}, 1)
    assert [sorted({spec["kind"] for spec in stage}) for stage in seen] == [["calibration"], ["constraint"]]
    assert {entry["bare"] for spec in seen[1] for entry in spec["calibration"]} == {"remade"}


def test_remake_of_no_job_fails(tmp_path):
    with pytest.raises(ValueError, match="no jobs of kinds constraint for sg13g2_dlhq_1 at typ"):
        build.remake(tmp_path, [("sg13g2_dlhq_1", "typ")], {"constraint"}, 1,
                     without={("sg13g2_dlhq_1", "typ"): frozenset({"constraints"})})
