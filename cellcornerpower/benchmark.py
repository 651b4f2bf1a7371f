import contextlib
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import build, engine, jobs
from .cells import load_cell
from .experiments.transition import senses
from .kit import open_kit

CELL = "sg13g2_dfrbp_1"
CORNER = "typ"
ARC = "CLK_Q"
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I | re.M)
POINTS = re.compile(r"^length\(time\)\s*=\s*(\S+)", re.M)
VERSION = re.compile(r"ngspice-\S+")


class BenchmarkError(RuntimeError):
    pass


@dataclass
class Run:
    deck: str
    analysis: str
    params: dict
    points: int


def row_spec(root, row):
    """Row job of the arc, with the stored leakage and calibration of the cell as inputs."""
    try:
        done = build.load_results(root, CELL, CORNER)
    except FileNotFoundError as error:
        raise BenchmarkError(f"{error}; build {CELL} at {CORNER} before the benchmark") from error
    arc = next(a for a in load_cell(CELL).arcs if a.name == ARC)
    needed = ["leakage"] + [f"calibration-{arc.related_pin}-{sense}" for sense in senses(arc)]
    missing = [name for name in needed if name not in done]
    if missing:
        raise BenchmarkError(f"stored results of {CELL} at {CORNER} lack {', '.join(missing)}; "
                             f"build {CELL} at {CORNER} before the benchmark")
    return {"kind": "row", "cell": CELL, "corner": CORNER, "arc": ARC, "row": row, "leakage": done["leakage"]["states"],
            "calibration": [value for key, value in done.items() if key.startswith("calibration-")]}


@contextlib.contextmanager
def recorded(spice):
    """Runs of the session as it receives them: deck text, tran command, alterparam values and time points."""
    runs = []
    loaded = {}
    load, run = spice.load, spice.run

    def load_and_keep(deck_text):
        load(deck_text)
        loaded["deck"] = deck_text

    def run_and_keep(analysis, params=None):
        vectors = run(analysis, params)
        runs.append(Run(loaded["deck"], analysis, dict(params or {}), len(vectors["time"])))
        return vectors

    spice.load, spice.run = load_and_keep, run_and_keep
    try:
        yield runs
    finally:
        del spice.load, spice.run


def param_text(value):
    return f"{value:.9g}" if isinstance(value, float) else f"{value}"


def standalone_deck(deck, params, analysis):
    """Deck for ngspice -b: the alterparam values as .param lines after the deck's own, then a control block.

    ngspice takes the last definition of a parameter, so the added lines override the rendered values.
    The control block prints the number of time points for comparison with the shared-library run.
    """
    lines = deck.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    found = [index for index, line in enumerate(lines) if line.lstrip().lower().startswith(".param")]
    if not found:
        raise BenchmarkError("deck has no .param line to follow")
    overrides = [f".param {name}={param_text(value)}" for name, value in params.items()]
    control = [".control", "set num_threads=1", analysis, "print length(time)", "quit", ".endc", ".end"]
    return "\n".join(lines[:found[-1] + 1] + overrides + lines[found[-1] + 1:] + control) + "\n"


def write_decks(runs, folder, run_folder, spiceinit):
    """One deck file per run, with a copy of .spiceinit and of every file the decks include."""
    folder.mkdir(parents=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    names = []
    for number, run in enumerate(runs):
        for included in INCLUDE.findall(run.deck):
            if not (folder / included).exists():
                shutil.copyfile(Path(run_folder) / included, folder / included)
        name = f"run-{number:03d}.sp"
        (folder / name).write_text(standalone_deck(run.deck, run.params, run.analysis))
        names.append(name)
    return names


def run_batch(folder, names, kit):
    """Run each deck as its own ngspice -b process; returns the wall time and time points of each."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchmarkError("no ngspice program on PATH")
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root))
    seconds = []
    points = []
    for name in names:
        started = time.perf_counter()
        finished = subprocess.run([program, "-b", name], cwd=folder, env=environment, capture_output=True,
                                  text=True)
        seconds.append(time.perf_counter() - started)
        log = finished.stdout + finished.stderr
        (folder / name).with_suffix(".log").write_text(log)
        found = POINTS.search(log)
        if finished.returncode != 0 or found is None:
            raise BenchmarkError(f"ngspice -b {name} in {folder} failed (exit {finished.returncode}); "
                                 f"see {name[:-3]}.log")
        points.append(int(float(found.group(1))))
    return seconds, points


def _output(command):
    return subprocess.run(command, capture_output=True, text=True).stdout.strip()


def _version(text):
    found = VERSION.search(text)
    return found.group(0) if found else "unknown"


def report_text(figures):
    ours, transient, batch = figures["ours"], figures["transient"], figures["batch"]
    return "\n".join([
        "# Benchmark",
        "",
        f"One delay and power table row of {CELL} at {CORNER}, arc {ARC}, row {figures['row']}, run on core "
        f"{figures['core']} on {figures['date']}. The host reports nproc {figures['nproc']} "
        f"(nproc --all {figures['nproc_all']}).",
        "",
        "| runs | our wall time (s) | sum of transient times (s) | sum of ngspice -b wall times (s) "
        "| our wall / transient sum | our wall / ngspice -b sum |",
        "| --- | --- | --- | --- | --- | --- |",
        f"| {figures['runs']} | {ours:.1f} | {transient:.1f} | {batch:.1f} | {ours / transient:.2f} "
        f"| {ours / batch:.2f} |",
        "",
        f"Our wall time is that of the row job through jobs.run in a fresh libngspice session "
        f"({figures['library']}). The transient times are those of the tran commands of its runs. The same decks, "
        f"with their alterparam values written as .param lines, were then run one ngspice -b process each "
        f"({figures['program']}). The number of time points agreed with the shared-library run in "
        f"{figures['matched']} of {figures['runs']} runs. Decks, logs and the times of each run are in "
        f"{figures['folder']}.",
        "",
    ])


def benchmark(root, row, core=None):
    """Time one table row in process, its pure transients, and its decks as ngspice -b processes, on one core."""
    root = Path(root).resolve()
    kit = open_kit()
    spec = row_spec(root, row)
    nproc, nproc_all = _output(["nproc"]), _output(["nproc", "--all"])
    core = min(os.sched_getaffinity(0)) if core is None else core
    os.sched_setaffinity(0, {core})
    now = datetime.now(timezone.utc)
    folder = root / "build" / "benchmark" / now.strftime("%Y%m%d-%H%M%S")

    # in process
    spice = engine.start_worker(folder, 0)
    spice.timings = []
    with recorded(spice) as runs:
        started = time.perf_counter()
        jobs.run(spec)
        ours = time.perf_counter() - started
    transient = sum(seconds for analysis, seconds in spice.timings if analysis.startswith("tran"))

    # one process per deck
    decks = folder / "decks"
    names = write_decks(runs, decks, spice.run_dir, kit.spiceinit)
    seconds, points = run_batch(decks, names, kit)

    figures = {"row": row, "core": core, "date": now.strftime("%Y-%m-%d %H:%M UTC"), "nproc": nproc,
               "nproc_all": nproc_all, "runs": len(runs), "ours": ours, "transient": transient, "batch": sum(seconds),
               "library": _version(spice.version), "program": _version(_output(["ngspice", "--version"])),
               "matched": sum(run.points == count for run, count in zip(runs, points)),
               "folder": folder.relative_to(root)}
    text = report_text(figures)
    (root / "build" / "benchmark" / "report.md").write_text(text)
    lines = ["| run | points | tran (s) | ngspice -b (s) |", "| --- | --- | --- | --- |"]
    lines += [f"| {name} | {run.points} | {timing[1]:.2f} | {wall:.2f} |"
              for name, run, timing, wall in zip(names, runs, spice.timings, seconds)]
    (folder / "runs.md").write_text("\n".join(lines) + "\n")
    return text
