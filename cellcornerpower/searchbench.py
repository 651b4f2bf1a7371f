import statistics
import time
from datetime import datetime, timezone
from pathlib import Path

from scipy.optimize import brentq

from . import build, engine
from .cells import load_cell
from .corners import load_corners
from .drivers import Driver
from .experiments.calibration import point_at
from .experiments.constraint import (DELAY_GROWTH, FAILED, MAX_RUNS, RESOLUTION, SIGNS, STILL_LIMIT, Exhausted,
                                     Search, SearchError, _related_sense, case_name, cases, constraint_table,
                                     pulse_floor, side_slews, span_of)
from .header import read_header
from .jobs import CORNERS
from .kit import open_kit

CELL = "sg13g2_dfrbp_1"
CORNER = "typ"
CASE = "setup_rising-D-rise"
SEED_WINDOW = 100e-12       # the first sample's bracket around the neighbouring point


class SearchBenchError(RuntimeError):
    pass


# THE FIRST SAMPLE'S SEARCH, kept as the reference of the comparison

def brent_solve(search, lowest, highest, seed=None, relaxed_delay=None):
    """Brent's method on the margin, in a bracket 100 ps either side of the neighbouring point and then over the
    whole range, as the first sample searched."""
    sign = SIGNS[search.case.value]
    delay_criterion = search.case.expect in ("rise", "fall")
    state = {"pass": None, "fail": None, "measured": {}, "cache": {}}
    if relaxed_delay is not None and delay_criterion:
        search.relaxed_delay = relaxed_delay
        offset = search.expected_offset
        measure = relaxed_delay
    else:
        relaxed_shift = sign * (highest - search.expected_offset)
        value, (measure, margin) = search.run(relaxed_shift)
        if margin > 0 or measure is None or value is None:
            raise SearchError(f"{case_name(search.case)}: fails at the relaxed value")
        search.relaxed_delay = measure if delay_criterion else None
        offset = value - sign * relaxed_shift
        state["pass"] = value
        state["measured"][value] = value
    failed = DELAY_GROWTH * measure if search.relaxed_delay is not None else STILL_LIMIT * search.corner.vdd
    if state["pass"] is not None:
        state["cache"][state["pass"]] = -failed if search.relaxed_delay is not None else margin

    def margin_at(target):
        if target in state["cache"]:
            return state["cache"][target]
        if search.runs >= MAX_RUNS:
            raise Exhausted()
        measured, (_, found) = search.run((target - offset) * sign)
        found = failed if found >= FAILED else found
        state["cache"][target] = found
        state["measured"][target] = target if measured is None else measured
        if found <= 0:
            state["pass"] = target if state["pass"] is None else min(state["pass"], target)
        else:
            state["fail"] = target if state["fail"] is None else max(state["fail"], target)
        return found

    brackets = []
    if seed is not None:
        brackets.append((max(lowest, seed - SEED_WINDOW), min(highest, seed + SEED_WINDOW)))
    brackets.append((lowest, highest if state["pass"] is None else state["pass"]))
    for low, high in brackets:
        try:
            if not (margin_at(low) > 0 >= margin_at(high)):
                continue
            brentq(margin_at, low, high, xtol=RESOLUTION, maxiter=MAX_RUNS)
        except Exhausted:
            if state["fail"] is None or state["pass"] is None:
                break
        return {"value": state["measured"][state["pass"]], "runs": search.runs,
                "resolution": state["pass"] - state["fail"], "relaxed_delay": search.relaxed_delay}
    raise SearchError(f"{case_name(search.case)}: no bracket between {lowest * 1e12:.1f} and {highest * 1e12:.1f} ps")


def brent_table(cell, corner, header, case, calibration, constrained_slews, related_slews):
    """A constraint table as the first sample searched it: full-span runs, each point seeded by its left or upper
    neighbour."""
    values, counts = [], []
    related_sense = _related_sense(case)
    columns = [None] if case.value == "pulse" else related_slews
    side = side_slews(cell, case, calibration)
    relaxed = {}
    for constrained_slew in constrained_slews:
        row = []
        for column, related_slew in enumerate(columns):
            seed = row[-1] if row else (values[-1][column] if values else None)
            constrained = point_at(calibration[(case.pin, case.sense)], constrained_slew)
            drivers = {case.pin: Driver(constrained["rung"], constrained["cs"])}
            slews, delays = (constrained_slew,), (constrained["delay"], 0.0)
            if related_slew is not None:
                related = point_at(calibration[(case.related_pin, related_sense)], related_slew)
                drivers[case.related_pin] = Driver(related["rung"], related["cs"])
                slews, delays = (constrained_slew, related_slew), (constrained["delay"], related["delay"])
            floor = pulse_floor(constrained, header, case.sense) if case.value == "pulse" else None
            lowest, highest = span_of(case, constrained_slew, related_slew or constrained_slew, floor)
            search = Search(cell, corner, header, case, drivers, slews, 2.0 * max(abs(lowest), highest), delays,
                            side)
            search.full_span = True
            result = brent_solve(search, lowest, highest, seed,
                                 relaxed.get(column) if related_slew is not None else None)
            relaxed.setdefault(column, result["relaxed_delay"])
            row.append(result["value"])
            counts.append(result["runs"])
        values.append(row)
    return {"values": values, "runs_per_point": counts}


# COMPARISON ON ONE CORE

def compare(root, rows, core=None):
    """One constraint table of the sample, searched both ways in one libngspice session on one core."""
    import os
    root = Path(root).resolve()
    kit = open_kit()
    header = read_header(kit.liberty())
    corner = load_corners(CORNERS)[CORNER]
    cell = load_cell(CELL)
    case = next(c for c in cases(cell) if case_name(c) == CASE)
    try:
        done = build.load_results(root, CELL, CORNER)
    except FileNotFoundError as error:
        raise SearchBenchError(f"{error}; build {CELL} at {CORNER} first") from error
    calibration = {(r["pin"], r["sense"]): r for key, r in done.items() if key.startswith("calibration-")}
    constrained = [value * header.time_scale for value in header.grid("constraint", 1)][:rows]
    related = [value * header.time_scale for value in header.grid("constraint", 2)]
    core = min(os.sched_getaffinity(0)) if core is None else core
    os.sched_setaffinity(0, {core})
    now = datetime.now(timezone.utc)
    engine.ensure_worker(root / "build" / "searchbench", 0)

    found = {}
    for name, method in (("first sample: Brent, seeded, full-span runs", brent_table),
                         ("predicted, secant, runs ended when settled", constraint_table)):
        started = time.perf_counter()
        table = method(cell, corner, header, case, calibration, constrained, related)
        found[name] = (table, time.perf_counter() - started)

    lines = ["# Constraint search benchmark", "",
             f"Table {CASE} of {CELL} at {CORNER}, the first {rows} rows of the 4 by 4 grid, both searches in one "
             f"libngspice session on core {core}, {now.strftime('%Y-%m-%d %H:%M UTC')}.", "",
             "| search | points | runs | median runs a point | seconds | seconds a point |",
             "| --- | --- | --- | --- | --- | --- |"]
    for name, (table, seconds) in found.items():
        counts = table["runs_per_point"]
        lines.append(f"| {name} | {len(counts)} | {sum(counts)} | {statistics.median(counts):g} | {seconds:.1f} | "
                     f"{seconds / len(counts):.2f} |")
    (first, _), (second, _) = found.values()
    worst = max(abs(a - b) for row_a, row_b in zip(first["values"], second["values"]) for a, b in zip(row_a, row_b))
    lines += ["", f"The two searches' values differ by at most {worst * 1e12:.2f} ps.", ""]
    text = "\n".join(lines)
    folder = root / "build" / "benchmark"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "constraint.md").write_text(text)
    return text


# WHERE THE TIME GOES

SAMPLE = (("sg13g2_dfrbp_1", "typ", "CLK_Q", "setup_rising-D-rise"),
          ("sg13g2_lgcp_1", "mission_low", "CLK_GCLK", "setup_rising-GATE-rise"))


class Meter:
    """Wraps a session's load and run: wall time of each, and ngspice's accepted and rejected time points."""

    def __init__(self, spice):
        self.spice = spice
        self.entries = []
        self.load, self.run = spice.load, spice.run
        spice.load, spice.run = self._load, self._run

    def _load(self, deck):
        started = time.perf_counter()
        self.load(deck)
        self.entries.append({"load": time.perf_counter() - started})

    def _run(self, analysis, params=None):
        self.spice.timings = []
        started = time.perf_counter()
        vectors = self.run(analysis, params)
        whole = time.perf_counter() - started
        start = len(self.spice.lines)
        self.spice.command("rusage accept")
        self.spice.command("rusage rejected")
        counts = {}
        for line in self.spice.lines[start:]:
            for key, label in (("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints")):
                if label in line:
                    counts[key] = int(float(line.split("=")[-1]))
        if set(counts) != {"accepted", "rejected"}:
            raise SearchBenchError(f"ngspice's rusage gave no time points after '{analysis}'")
        transient = self.spice.timings[0][1]
        self.entries.append({"span": float(vectors["time"][-1]), "transient": transient, "read": whole - transient,
                             **counts})
        return vectors

    def close(self):
        self.spice.load, self.spice.run = self.load, self.run
        self.spice.timings = None


def where_time_goes(root):
    """One table run and one constraint run of each sample cell, with the constraint run both over the whole last
    step and ended when settled; one row each."""
    from .experiments.switching import run_windows
    from .experiments.transition import SCAN_POINT
    root = Path(root).resolve()
    kit = open_kit()
    header = read_header(kit.liberty())
    corners = load_corners(CORNERS)
    spice = engine.ensure_worker(root / "build" / "searchbench", 0)
    rows = []
    for cell_name, corner_name, arc_name, case_label in SAMPLE:
        cell, corner = load_cell(cell_name), corners[corner_name]
        try:
            done = build.load_results(root, cell_name, corner_name)
        except FileNotFoundError as error:
            raise SearchBenchError(f"{error}; build the sample first") from error
        calibration = {(r["pin"], r["sense"]): r for key, r in done.items() if key.startswith("calibration-")}
        leakage = done["leakage"]["states"]
        arc = next(a for a in cell.arcs if a.name == arc_name)
        slew = header.grid("delay", 1)[SCAN_POINT[0]] * header.time_scale
        sense = "rise" if arc.sense in ("rise", "both") else arc.sense
        point = point_at(calibration[(arc.related_pin, sense)], slew)

        meter = Meter(spice)
        started = time.perf_counter()
        run_windows(cell, corner, header, arc.variants[0], {arc.related_pin: Driver(point["rung"], point["cs"])},
                    {out: 1e-15 for out in cell.outputs}, point["slew"], leakage, title="profile")
        rows.append((f"{cell_name} {arc_name}, one point", time.perf_counter() - started, meter))
        meter.close()

        case = next(c for c in cases(cell) if case_name(c) == case_label)
        slews = [value * header.time_scale for value in header.grid("constraint", 1)]
        constrained = point_at(calibration[(case.pin, case.sense)], slews[1])
        related = point_at(calibration[(case.related_pin, _related_sense(case))], slews[1])
        drivers = {case.pin: Driver(constrained["rung"], constrained["cs"]),
                   case.related_pin: Driver(related["rung"], related["cs"])}
        lowest, highest = span_of(case, slews[1], slews[1])
        for full_span in (True, False):
            search = Search(cell, corner, header, case, drivers, (slews[1], slews[1]),
                            2.0 * max(abs(lowest), highest), (constrained["delay"], related["delay"]),
                            side_slews(cell, case, calibration))
            search.full_span = full_span
            meter = Meter(spice)
            started = time.perf_counter()
            search.run(SIGNS[case.value] * (highest - search.expected_offset))
            kind = "whole last step" if full_span else "ended when settled"
            rows.append((f"{cell_name} {case_label}, relaxed run, {kind}", time.perf_counter() - started, meter))
            meter.close()

    lines = ["| run | simulated span (ns) | accepted points | rejected points | deck load (s) | transient (s) | "
             "vectors, measurement and Python (s) | whole (s) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for label, whole, meter in rows:
        runs = [entry for entry in meter.entries if "span" in entry]
        load = sum(entry.get("load", 0.0) for entry in meter.entries)
        transient = sum(entry["transient"] for entry in runs)
        lines.append(f"| {label} | {sum(e['span'] for e in runs) * 1e9:.2f} | {sum(e['accepted'] for e in runs)} | "
                     f"{sum(e['rejected'] for e in runs)} | {load:.2f} | {transient:.2f} | "
                     f"{whole - load - transient:.2f} | {whole:.2f} |")
    return "\n".join(lines) + "\n"
