import json
import multiprocessing
import os
import shutil
import signal
import statistics
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from . import engine, grids, jobs
from .cache import Cache
from .cells import load_cell
from .corners import load_corners
from .experiments.constraint import case_name, cases

JOBS_PER_WORKER = 200
_journal = {}


class WorkerLost(RuntimeError):
    pass


def _init_worker(root, counter, journal, simulate):
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    os.environ["CCP_ROOT"] = str(root)
    _journal["folder"] = Path(journal)
    if simulate:
        engine.start_worker(root, number)


def _work(task, index, spec):
    """Run one job with its number in this worker's journal file while it runs, so that the parent can tell
    which job a worker held when it died."""
    folder = _journal.get("folder")
    if folder is None:
        return task(spec)
    record = folder / str(os.getpid())
    temporary = folder / f".{os.getpid()}"
    temporary.write_text(str(index))
    os.replace(temporary, record)
    try:
        return task(spec)
    finally:
        record.unlink(missing_ok=True)


def held_jobs(journal, processes):
    """{job number: exit code} of the workers that ended while they held a job, from the journal files they
    left; the code is None where the pool kept no record of the process."""
    held = {}
    for record in Path(journal).iterdir():
        if record.name.startswith("."):
            continue
        process = (processes or {}).get(int(record.name))
        held[int(record.read_text())] = process.exitcode if process is not None else None
    return held


def ending(code):
    if code is None:
        return "an unrecorded end"
    if code < 0:
        try:
            return signal.Signals(-code).name
        except ValueError:
            return f"signal {-code}"
    return f"exit code {code}"


def phases(cell_name, corner, values=None, skip=frozenset()):
    """Jobs of one cell and corner, in the order their inputs allow; values come from jobs.corner_values, and skip
    names parts of the cell that the plan does not build (plan.PARTS)."""
    cell = load_cell(cell_name)
    base = {"cell": cell_name, "corner": corner}
    if values is not None:
        base["corner_values"] = values
    # points that refinement adds to this corner's grids travel in the specs, so that they reach the cache keys
    def refined(case=None, kinds=("constraint", "pulse")):
        refinement = grids.added(corner, cell_name, case, kinds=kinds)
        return {"grids": refinement} if refinement else {}

    first = [dict(base, kind="leakage")]
    first += [dict(base, kind="calibration", pin=pin, sense=sense, **refined()) for pin in cell.inputs
              for sense in ("rise", "fall")]
    second = [dict(base, kind="capacitance")]
    second += [dict(base, kind="scan", arc=arc.name) for arc in cell.arcs if len(arc.variants) > 1]
    hidden_pins = [pin for pin in cell.inputs if any(entry.pin == pin for entry in cell.hidden)]
    if "hidden_power" not in skip:
        second += [dict(base, kind="hidden", pin=pin, row=row) for pin in hidden_pins for row in range(7)]
    third = [] if "constraints" in skip else [dict(base, kind="constraint", case=case_name(case),
                                                   **refined(case_name(case))) for case in cases(cell)]
    third += [dict(base, kind="row", arc=arc.name, row=row, **refined(arc.name, ("delay",))) for arc in cell.arcs
              for row in range(7)]
    return cell, [first, second, third]


class Progress:
    def __init__(self, total):
        self.total = total
        self.done = 0
        self.cached = 0
        self.runs = 0
        self.start = time.monotonic()

    def tick(self, label, cached=False):
        self.done += 1
        self.cached += cached
        left = self.total - self.done
        line = f"[{self.done}/{self.total}] {label} done, {left} left"

        # Cached jobs finish at once, so only simulated ones set the estimate.
        simulated = self.done - self.cached
        if simulated:
            eta = (time.monotonic() - self.start) / simulated * left
            line += f", about {eta / 60:.1f} min to go"
        print(line, flush=True)

    def summary(self):
        return f"cache: {self.cached} of {self.done} jobs from the cache, {self.runs} ngspice runs"


def run_jobs(root, specs, workers, progress, cache, failures=None, task=None):
    """Take what the cache holds and run the rest in a pool. A failed job stops the build with its error, or,
    where failures is a dict, is recorded there under its (cell, corner) and the others go on.

    A worker that dies breaks the pool: a new pool runs the unfinished jobs again, and a job whose worker dies a
    second time fails in one line naming it and the worker's signal. task runs one spec in a worker: jobs.run in
    an ngspice session by default; a test passes its own, which starts no session.
    """
    results = {}

    # cache hits
    misses = []
    for spec in specs:
        result = cache.load(spec)
        if result is None:
            misses.append(spec)
            continue
        jobs.save(root, spec, result)
        results[(spec["cell"], spec["corner"], jobs.name(spec))] = result
        progress.tick(f"{spec['cell']} {spec['corner']} {jobs.name(spec)} (cached)", cached=True)

    # The pool starts only for misses, so a fully cached stage starts no libngspice session.
    if not misses:
        return results
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    run_folder = Path(root) / "build" / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    losses = {}
    waiting = list(range(len(misses)))
    while waiting:
        journal = Path(tempfile.mkdtemp(prefix="journal-", dir=run_folder))
        try:
            broken = _pool_round(root, misses, waiting, workers, progress, cache, failures, task, results, context,
                                 counter, journal)
            if not broken:
                break
            waiting, processes, breakage = broken
            held = {index: code for index, code in held_jobs(journal, processes).items() if index in waiting}
        finally:
            shutil.rmtree(journal, ignore_errors=True)

        # The pool stops its other workers with SIGTERM once one has died, so those are not counted as losses.
        lost = {index: code for index, code in held.items() if code != -signal.SIGTERM} or held
        if not lost:
            _fail(misses, waiting, f"the worker pool broke with no job running ({breakage})", failures, progress)
            break
        for index, code in sorted(lost.items()):
            spec = misses[index]
            label = f"{spec['cell']} {spec['corner']} {jobs.name(spec)}"
            losses[index] = losses.get(index, 0) + 1
            if losses[index] > 1:
                waiting.remove(index)
                _fail(misses, [index], f"its worker ended by {ending(code)} twice", failures, progress)
            else:
                print(f"lost worker: the worker running {label} ended by {ending(code)}; a new pool runs it once "
                      f"more with {len(waiting) - 1} other unfinished jobs", flush=True)
    return results


def _fail(misses, indexes, reason, failures, progress):
    """Jobs that cannot be run: an error, or entries in failures."""
    for index in indexes:
        spec = misses[index]
        if failures is None:
            raise WorkerLost(f"{spec['cell']} {spec['corner']} {jobs.name(spec)}: {reason}")
        failures.setdefault((spec["cell"], spec["corner"]), f"{jobs.name(spec)}: {reason}")
        progress.tick(f"{spec['cell']} {spec['corner']} {jobs.name(spec)} (failed: {reason})")


def _pool_round(root, misses, waiting, workers, progress, cache, failures, task, results, context, counter, journal):
    """Run the waiting jobs in one pool; returns None, or, where a worker died, the jobs left unfinished, the
    pool's processes by pid and the pool's error."""
    unfinished = []
    breakage = None
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=JOBS_PER_WORKER,
                             initializer=_init_worker, initargs=(str(root), counter, str(journal), task is None)) as pool:
        # The exit codes of dead workers are read from the pool's own table of processes; no public call gives
        # them.
        processes = getattr(pool, "_processes", None)
        pending = {pool.submit(_work, task or jobs.run, index, misses[index]): index for index in waiting}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                index = pending.pop(future)
                spec = misses[index]
                label = f"{spec['cell']} {spec['corner']} {jobs.name(spec)}"
                try:
                    result = future.result()
                except BrokenProcessPool as error:
                    unfinished.append(index)
                    breakage = error
                    continue
                except Exception as error:
                    if failures is None:
                        raise
                    failures.setdefault((spec["cell"], spec["corner"]), f"{jobs.name(spec)}: {error}")
                    progress.tick(f"{label} (failed: {error})")
                    continue
                jobs.save(root, spec, result)
                cache.save(spec, result)
                results[(spec["cell"], spec["corner"], jobs.name(spec))] = result
                progress.runs += result.get("runs", 0)
                progress.tick(f"{label} ({result.get('runs', '-')} runs)")
    return (sorted(unfinished), processes, breakage) if unfinished else None


def with_inputs(spec, stage, done):
    """A spec with the results its job reads: leakage and calibration after the first stage. Only values that
    decide the figures go in, since the spec is the job's cache key."""
    spec = dict(spec)
    if stage >= 1:
        spec["leakage"] = done["leakage"]["states"]
        spec["calibration"] = [jobs.calibration_inputs(value) for key, value in sorted(done.items())
                               if key.startswith("calibration-")]
    return spec


def characterise(root, pairs, workers, use_cache=True, corners=None, failures=None, without=None):
    """Characterise (cell, corner) pairs phase by phase; returns {(cell, corner): {job name: result}}.

    corners maps a name to its Corner; the project's corner file is read without it. With a failures dict, a
    pair whose job fails is recorded there and runs no further phase, and the other pairs go on. without maps a
    pair to the parts that the plan does not build.
    """
    corners = corners or load_corners(jobs.CORNERS)
    without = without or {}
    plans = {(cell, corner): phases(cell, corner, jobs.corner_values(corners[corner]),
                                    without.get((cell, corner), frozenset())) for cell, corner in pairs}
    total = sum(len(stage) for _, stages in plans.values() for stage in stages)
    progress = Progress(total)
    cache = Cache(root, refresh=not use_cache)
    collected = {pair: {} for pair in pairs}
    for stage in range(3):
        specs = []
        for pair, (cell, stages) in plans.items():
            if failures and pair in failures:
                progress.total -= len(stages[stage])
                continue
            done = collected[pair]
            specs += [with_inputs(spec, stage, done) for spec in stages[stage]]
        results = run_jobs(root, specs, workers, progress, cache, failures)
        for spec in specs:
            if failures and (spec["cell"], spec["corner"]) in failures:
                continue
            collected[(spec["cell"], spec["corner"])][jobs.name(spec)] = results[(spec["cell"], spec["corner"],
                                                                                  jobs.name(spec))]
    print(progress.summary(), flush=True)
    counts = search_counts(collected)
    if counts:
        print(f"constraint searches: {len(counts)} points, median {statistics.median(counts):g} runs a point, "
              f"the relaxed runs included", flush=True)
    return collected


def search_counts(collected):
    """Runs of every constraint point of the build, from the results of its constraint jobs."""
    return [count for results in collected.values() for name, result in sorted(results.items())
            if name.startswith("constraint-") for count in result.get("runs_per_point", [])]


def remake(root, pairs, kinds, workers, arc=None, use_cache=True, corners=None, without=None):
    """Run again only the jobs of the given kinds of the (cell, corner) pairs in one pool, stage by stage, each
    stage with the stored leakage, calibration and scans as inputs, so that remade calibrations reach the jobs
    after them; without maps a pair to the parts that the plan does not build, as for phases."""
    corners = corners or load_corners(jobs.CORNERS)
    without = without or {}
    plans = {(cell, corner): phases(cell, corner, jobs.corner_values(corners[corner]),
                                    without.get((cell, corner), frozenset()))[1] for cell, corner in pairs}
    chosen = {pair: [[spec for spec in stage if spec["kind"] in kinds and (not arc or spec.get("arc", arc) == arc)]
                     for stage in stages] for pair, stages in plans.items()}
    if not any(spec for stages in chosen.values() for stage in stages for spec in stage):
        raise ValueError(f"no jobs of kinds {', '.join(sorted(kinds))} for "
                         f"{', '.join(f'{cell} at {corner}' for cell, corner in pairs)}")
    progress = Progress(sum(len(stage) for stages in chosen.values() for stage in stages))
    cache = Cache(root, refresh=not use_cache)
    results = {}
    for stage in range(3):
        specs = [with_inputs(spec, stage, load_results(root, *pair)) for pair, stages in chosen.items()
                 for spec in stages[stage]]
        if specs:
            results.update(run_jobs(root, specs, workers, progress, cache))
    print(progress.summary(), flush=True)
    return results


def load_results(root, cell, corner):
    folder = Path(root) / "build" / "results" / corner / cell
    if not folder.is_dir():
        raise FileNotFoundError(f"no results for {cell} at {corner} in {folder}")
    return {path.stem: json.loads(path.read_text()) for path in sorted(folder.glob("*.json"))}
