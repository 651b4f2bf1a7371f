import argparse
import contextlib
import dataclasses
import os
import subprocess
import sys
import time
from pathlib import Path

from checks.pending import PendingError

from . import benchmark, build, jobs, searchbench
from . import plan as plan_file
from .cache import Cache, CacheError
from .cells import CellError, load_cell
from .corners import CornerError, load_corners
from .experiments import weighted
from .header import read_header
from .kit import open_kit
from .liberty import left_out, write_library
from .report import corner_report, weighted_report
from .weighted import WeightError

ROOT = Path(__file__).resolve().parent.parent
PENDING_REASON = "signoff/pending gives the reason"
OWN_PLAN_REASON = "left out by the plan's own without table; the project's pending list does not cover this plan"


def library_path(root, corner):
    return Path(root) / "build" / "lib" / corner.name / f"{corner.library}.lib"


def allowed_cores():
    """Cores this process may run on, which taskset or a CI runner can make fewer than the machine has."""
    return len(os.sched_getaffinity(0))


def worker_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers; at least 1 is needed")
    return value


def read_plan(path):
    try:
        return [(corner, cells) for corner, cells, _ in plan_file.read(path)]
    except plan_file.PlanError as error:
        raise SystemExit(str(error)) from error


def read_without(path):
    try:
        return plan_file.without(path)
    except plan_file.PlanError as error:
        raise SystemExit(str(error)) from error


def read_corners(path):
    try:
        return load_corners(path)
    except CornerError as error:
        raise SystemExit(str(error)) from error


def check_plan(where, plan, corners, corners_path):
    """Refuse a corner or cell without a description before any worker starts."""
    for corner, cells in plan:
        if corner not in corners:
            raise SystemExit(f"{where}: corner '{corner}' is not in {corners_path}")
        for name in cells:
            try:
                load_cell(name)
            except CellError as error:
                raise SystemExit(f"{where}: cell '{name}': {error}") from error


@contextlib.contextmanager
def in_one_line(command):
    """A cache that cannot be read or a job whose worker died twice ends the command in one line."""
    try:
        yield
    except (CacheError, build.WorkerLost) as error:
        raise SystemExit(f"{command}: {error}") from error


def check_listed(where, root, without):
    """Refuse a project plan that keeps parts out without their rows in the pending list."""
    if not without:
        return
    try:
        missing = plan_file.unlisted(without, Path(root) / "signoff" / "pending")
    except PendingError as error:
        raise SystemExit(f"{where}: {error}") from error
    if missing:
        raise SystemExit(f"{where}: the plan builds parts without a pending row: {', '.join(missing)}")


def write(root, plan, corners, failed=(), without=None, project_plan=True):
    """Write each corner's library and report; a (cell, corner) of failed is left out, and a corner left with no
    cell writes nothing. without: {(cell, corner): parts} that the plan does not build; a project plan needs a
    pending row for each of them, and a user's own plan only has them noted."""
    without = without or {}
    if project_plan:
        check_listed("write", root, without)
    reason = PENDING_REASON if project_plan else OWN_PLAN_REASON
    kit = open_kit()
    header = read_header(kit.liberty())
    written = []
    for corner_name, cells in plan:
        corner = corners[corner_name]
        cells = [name for name in cells if (name, corner_name) not in failed]
        if not cells:
            continue
        try:
            pairs = [(load_cell(name), build.load_results(root, name, corner_name)) for name in cells]
        except FileNotFoundError as error:
            raise SystemExit(f"write: {error}; build them first") from error
        kept_out = {(name, part) for (name, where), parts in without.items() if where == corner_name for part in parts}
        path = write_library(library_path(root, corner), corner, header, kit, pairs, left_out(corner_name), kept_out,
                             kept_reason=reason)
        written.append(path)
        written.append(corner_report(path.with_name("report.md"), corner, header, pairs, path, kept_out, reason))
    return written


def run_name(root):
    """The commit that a report comes from, with a mark where the tree holds uncommitted changes, and the date."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "outside a git checkout", ""
    return (f"`cellcornerpower weighted` on commit {commit}{' with uncommitted changes' if dirty else ''}, "
            f"{time.strftime('%Y-%m-%d', time.gmtime())}")


def weighted_reports(root, plan, corners, options, workers):
    """Run the weighted experiment of each cell of the plan (cached) and write one report per corner."""
    specs = [{"kind": "weighted", "cell": name, "corner": corner, "label": "weighted",
              "corner_values": jobs.corner_values(corners[corner]), "options": dataclasses.asdict(options)}
             for corner, cells in plan for name in cells]
    results = build.run_jobs(root, specs, workers, build.Progress(len(specs)), Cache(root))
    written = []
    for corner_name, cells in plan:
        corner = corners[corner_name]
        found = {name: results[(name, corner_name, jobs.name(spec))] for spec in specs for name in [spec["cell"]]
                 if spec["corner"] == corner_name}
        path = Path(root) / "build" / "lib" / corner_name / "weighted.md"
        written.append(weighted_report(path, corner, [load_cell(name) for name in cells], found, options,
                                       run_name(root)))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellcornerpower")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="characterise and write the libraries of a plan")
    build_command.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    build_command.add_argument("--corners", default=str(jobs.CORNERS), help="corner file that the plan's corners name")
    build_command.add_argument("--jobs", type=worker_count, default=allowed_cores(),
                               help="workers; the cores this process may use by default")
    build_command.add_argument("--root", default=str(ROOT))
    build_command.add_argument("--no-cache", action="store_true", help="run every job and overwrite its cache entry")
    write_command = commands.add_parser("write", help="rewrite the Liberty files from stored results")
    write_command.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    write_command.add_argument("--corners", default=str(jobs.CORNERS), help="corner file that the plan's corners name")
    write_command.add_argument("--root", default=str(ROOT))
    remake_command = commands.add_parser("remake", help="run some job kinds again from stored inputs, then write")
    remake_command.add_argument("cell", help="a cell, or cells joined by commas")
    remake_command.add_argument("corner", help="a corner, or corners joined by commas")
    remake_command.add_argument("kinds", nargs="+", choices=["calibration", "capacitance", "scan", "hidden", "row",
                                                             "constraint"])
    remake_command.add_argument("--arc", help="only the rows of this arc")
    remake_command.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    remake_command.add_argument("--corners", default=str(jobs.CORNERS), help="corner file that the plan's corners name")
    remake_command.add_argument("--jobs", type=worker_count, default=allowed_cores(),
                                help="workers; the cores this process may use by default")
    remake_command.add_argument("--root", default=str(ROOT))
    remake_command.add_argument("--no-cache", action="store_true", help="run every job and overwrite its cache entry")
    weighted_command = commands.add_parser("weighted", help="the weighted switching experiment of every cell of "
                                                            "the plan, and its report per corner")
    weighted_command.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    weighted_command.add_argument("--corners", default=str(jobs.CORNERS), help="corner file that the plan's corners name")
    weighted_command.add_argument("--alpha", type=float, default=0.25,
                                  help="data activity: complete transitions (0 to 1 to 0) per clock cycle")
    weighted_command.add_argument("--taper", type=float, default=3.6, help="u of the clock buffer chain")
    weighted_command.add_argument("--diffusion", type=float, default=1.0, help="delta of the clock buffer chain")
    weighted_command.add_argument("--stages", type=int, default=4, help="N of the clock buffer chain")
    weighted_command.add_argument("--period", type=float, default=10.0, help="clock period in ns")
    weighted_command.add_argument("--jobs", type=worker_count, default=allowed_cores(),
                                  help="workers; the cores this process may use by default")
    weighted_command.add_argument("--root", default=str(ROOT))
    job_command = commands.add_parser("job", help="run one job in this process")
    job_command.add_argument("cell")
    job_command.add_argument("corner")
    job_command.add_argument("kind", choices=["leakage", "calibration"])
    job_command.add_argument("--pin")
    job_command.add_argument("--sense", choices=["rise", "fall"])
    job_command.add_argument("--root", default=str(ROOT))
    benchmark_command = commands.add_parser("benchmark", help="time one table row against its pure transients and "
                                                                "against ngspice -b, on one core")
    benchmark_command.add_argument("--row", type=int, choices=range(7), default=3)
    benchmark_command.add_argument("--core", type=int, help="core to run on; the lowest allowed one by default")
    benchmark_command.add_argument("--search-rows", type=int, choices=range(5), default=2,
                                   help="rows of the setup table searched both ways, the first sample's and today's "
                                        "(0: none)")
    benchmark_command.add_argument("--profile", action="store_true",
                                   help="only where the time of one table run and one constraint run goes")
    benchmark_command.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)

    open_kit()

    # plan and corners, checked before any worker starts
    if arguments.command in ("build", "write", "remake", "weighted"):
        corners = read_corners(arguments.corners)
        if arguments.command == "remake":
            remade = [(cell, corner) for corner in arguments.corner.split(",") for cell in arguments.cell.split(",")]
            check_plan("remake", [(corner, [cell]) for cell, corner in remade], corners, arguments.corners)
        plan = read_plan(arguments.plan)
        without = read_without(arguments.plan)
        project_plan = plan_file.is_project_plan(arguments.plan, arguments.root)
        check_plan(arguments.plan, plan, corners, arguments.corners)
        if project_plan and arguments.command != "weighted":
            check_listed(arguments.plan, arguments.root, without)

    if arguments.command == "build":
        start = time.monotonic()
        pairs = [(cell, corner) for corner, cells in plan for cell in cells]
        failures = {}
        with in_one_line("build"):
            build.characterise(arguments.root, pairs, arguments.jobs, use_cache=not arguments.no_cache,
                               corners=corners, failures=failures, without=without)
        for path in write(arguments.root, plan, corners, set(failures), without, project_plan):
            print(f"wrote {path}")
        print(f"build: {(time.monotonic() - start) / 60:.1f} min on {arguments.jobs} workers")
        if failures:
            for (cell, corner), reason in sorted(failures.items()):
                print(f"build: {cell} at {corner} failed and is left out of its library: {reason}")
            return 1
    elif arguments.command == "remake":
        try:
            with in_one_line("remake"):
                build.remake(arguments.root, remade, set(arguments.kinds), arguments.jobs, arguments.arc,
                             use_cache=not arguments.no_cache, corners=corners, without=without)
        except FileNotFoundError as error:
            raise SystemExit(f"remake: {error}; build them first") from error
        for path in write(arguments.root, plan, corners, without=without, project_plan=project_plan):
            print(f"wrote {path}")
    elif arguments.command == "weighted":
        try:
            options = weighted.Options(arguments.alpha, arguments.taper, arguments.diffusion, arguments.stages,
                                       arguments.period * 1e-9)
            options.w_c, options.w_d
        except WeightError as error:
            raise SystemExit(f"weighted: {error}") from error
        with in_one_line("weighted"):
            written = weighted_reports(arguments.root, plan, corners, options, arguments.jobs)
        for path in written:
            print(f"wrote {path}")
    elif arguments.command == "write":
        for path in write(arguments.root, plan, corners, without=without, project_plan=project_plan):
            print(f"wrote {path}")
    elif arguments.command == "job":
        from . import engine
        engine.start_worker(arguments.root, os.getpid())
        spec = {"kind": arguments.kind, "cell": arguments.cell, "corner": arguments.corner}
        if arguments.kind == "calibration":
            if not (arguments.pin and arguments.sense):
                parser.error("a calibration job needs --pin and --sense")
            spec.update(pin=arguments.pin, sense=arguments.sense)
        result = jobs.run(spec)
        print(f"wrote {jobs.save(arguments.root, spec, result)}")
    elif arguments.command == "benchmark":
        try:
            if arguments.profile:
                print(searchbench.where_time_goes(arguments.root), end="")
                return 0
            print(benchmark.benchmark(arguments.root, arguments.row, arguments.core), end="")
            if arguments.search_rows:
                print(searchbench.compare(arguments.root, arguments.search_rows, arguments.core), end="")
        except (benchmark.BenchmarkError, searchbench.SearchBenchError) as error:
            raise SystemExit(f"benchmark: {error}") from error
    return 0


if __name__ == "__main__":
    sys.exit(main())
