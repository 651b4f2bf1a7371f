import copy
import ctypes.util
import dataclasses
import json
import os
import re
import shutil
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
        store.load(SPEC)


def test_entry_under_another_key_raises(store):
    path = store.save(SPEC, RESULT)
    other = store.path(spec_with(row=4))
    shutil.copyfile(path, other)
    with pytest.raises(CacheError, match=re.escape(str(other))):
        store.load(spec_with(row=4))


def test_entry_without_result_raises(store):
    path = store.path(SPEC)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"format": cache.FORMAT, "key": store.key(SPEC)}))
    with pytest.raises(CacheError, match="no result"):
        store.load(SPEC)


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

    def submit(self, function, spec):
        future = Future()
        try:
            future.set_result(function(spec))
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
