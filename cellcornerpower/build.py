import json
import multiprocessing
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from . import engine, jobs
from .cells import load_cell

JOBS_PER_WORKER = 200
_counter = None


def _init_worker(root, counter):
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    os.environ["CCP_ROOT"] = str(root)
    engine.start_worker(root, number)


def phases(cell_name, corner):
    """Jobs of one cell and corner, in the order their inputs allow."""
    cell = load_cell(cell_name)
    base = {"cell": cell_name, "corner": corner}
    first = [dict(base, kind="leakage")]
    first += [dict(base, kind="calibration", pin=pin, sense=sense) for pin in cell.inputs for sense in ("rise", "fall")]
    second = [dict(base, kind="capacitance")]
    second += [dict(base, kind="scan", arc=arc.name) for arc in cell.arcs if len(arc.variants) > 1]
    third = [dict(base, kind="row", arc=arc.name, row=row) for arc in cell.arcs for row in range(7)]
    return cell, [first, second, third]


class Progress:
    def __init__(self, total):
        self.total = total
        self.done = 0
        self.start = time.monotonic()

    def tick(self, label):
        self.done += 1
        elapsed = time.monotonic() - self.start
        left = self.total - self.done
        eta = elapsed / self.done * left
        print(f"[{self.done}/{self.total}] {label} done, {left} left, about {eta / 60:.1f} min to go", flush=True)


def run_jobs(root, specs, workers, progress):
    """Run specs in a pool; any failed job stops the build with its error."""
    results = {}
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=JOBS_PER_WORKER,
                             initializer=_init_worker, initargs=(str(root), counter)) as pool:
        pending = {pool.submit(jobs.run, spec): spec for spec in specs}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                spec = pending.pop(future)
                result = future.result()
                jobs.save(root, spec, result)
                results[(spec["cell"], spec["corner"], jobs.name(spec))] = result
                progress.tick(f"{spec['cell']} {spec['corner']} {jobs.name(spec)} ({result.get('runs', '-')} runs)")
    return results


def characterise(root, pairs, workers):
    """Characterise (cell, corner) pairs phase by phase; returns {(cell, corner): {job name: result}}."""
    plans = {pair: phases(*pair) for pair in pairs}
    total = sum(len(stage) for _, stages in plans.values() for stage in stages)
    progress = Progress(total)
    collected = {pair: {} for pair in pairs}
    for stage in range(3):
        specs = []
        for pair, (cell, stages) in plans.items():
            done = collected[pair]
            for spec in stages[stage]:
                spec = dict(spec)
                if stage >= 1:
                    spec["leakage"] = done["leakage"]["states"]
                    spec["calibration"] = [value for key, value in done.items() if key.startswith("calibration-")]
                if stage == 2:
                    scan = done.get(f"scan-{spec['arc']}")
                    spec["variant"] = scan["variant"] if scan else 0
                specs.append(spec)
        results = run_jobs(root, specs, workers, progress)
        for spec in specs:
            collected[(spec["cell"], spec["corner"])][jobs.name(spec)] = results[(spec["cell"], spec["corner"],
                                                                                  jobs.name(spec))]
    return collected


def remake(root, cell_name, corner, kinds, workers, arc=None):
    """Run again only the jobs of the given kinds, with the stored leakage, calibration and scans as inputs."""
    done = load_results(root, cell_name, corner)
    _, stages = phases(cell_name, corner)
    specs = []
    for stage, jobs_of_stage in enumerate(stages):
        for spec in jobs_of_stage:
            if spec["kind"] not in kinds or (arc and spec.get("arc", arc) != arc):
                continue
            spec = dict(spec)
            if stage >= 1:
                spec["leakage"] = done["leakage"]["states"]
                spec["calibration"] = [value for key, value in done.items() if key.startswith("calibration-")]
            if stage == 2:
                scan = done.get(f"scan-{spec['arc']}")
                spec["variant"] = scan["variant"] if scan else 0
            specs.append(spec)
    if not specs:
        raise ValueError(f"no jobs of kinds {kinds} for {cell_name}")
    return run_jobs(root, specs, workers, Progress(len(specs)))


def load_results(root, cell, corner):
    folder = Path(root) / "build" / "results" / corner / cell
    if not folder.is_dir():
        raise FileNotFoundError(f"no results for {cell} at {corner} in {folder}")
    return {path.stem: json.loads(path.read_text()) for path in sorted(folder.glob("*.json"))}
