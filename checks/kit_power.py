import argparse
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import build
from cellcornerpower.cache import Cache
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners
from cellcornerpower.header import read_header, text_value
from cellcornerpower.kit import open_kit
from checks.power_unseen import read_power

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ"
LIMIT = 0.35


class CheckError(RuntimeError):
    pass


def kit_tables(lib_path, cell_name, energy_scale):
    """Output internal_power tables of one cell of the shipped library, in joules: {(pin, related, edge): 7x7}."""
    try:
        text = Path(lib_path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {lib_path}: {error}") from error
    found = re.search(rf"\n\s*cell\s*\(\s*\"?{re.escape(cell_name)}\"?\s*\)", text)
    if not found:
        raise CheckError(f"{lib_path}: no cell {cell_name}")
    opening = text.find("{", found.end())
    depth, end = 0, None
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            end = position + 1
            break
    if opening < 0 or end is None:
        raise CheckError(f"{lib_path}: the group of {cell_name} does not close")
    body = text[found.start():end]
    try:
        cell = parse_liberty("library (shipped) {" + body + "\n}").get_groups("cell")[0]
    except Exception as error:
        raise CheckError(f"{lib_path}: {cell_name} does not parse: {error}") from error
    tables = {}
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("internal_power"):
            if group["related_pin"] is None or group["when"] is not None:
                continue
            for edge in ("rise", "fall"):
                for table in group.get_groups(f"{edge}_power"):
                    try:
                        values = np.array(table.get_array("values"), dtype=float) * energy_scale
                    except Exception as error:
                        raise CheckError(f"{lib_path}: {cell_name} {edge}_power is garbled: {error}") from error
                    tables[(text_value(pin.args[0]), text_value(group["related_pin"]), edge)] = values.tolist()
    return tables


def like_for_like(event_energy, other_load, vdd):
    """The shipped convention: the whole event on each output pin, and half the other output's C V^2 on each
    edge."""
    return event_energy + 0.5 * other_load * vdd * vdd


def relative_error(ours, shipped):
    if shipped == 0.0:
        raise CheckError("a shipped energy of zero cannot be compared")
    return abs(ours - shipped) / abs(shipped)


def median_within(errors, limit=LIMIT):
    """Median relative error and whether it lies within the limit; no points is an error."""
    if not errors:
        raise CheckError("no point was compared")
    median = statistics.median(errors)
    return median, median <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.kit_power")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(build.jobs.CORNERS))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        kit = open_kit()
        header = read_header(kit.liberty())
        corners = load_corners(arguments.corners)
        corner = corners[CORNER]
        plan = tomllib.loads(Path(arguments.plan).read_text())["library"]
        names = [name for entry in plan if entry["corner"] == CORNER for name in entry["cells"]]
        if not names:
            raise CheckError(f"the plan builds no cell at {CORNER}, where the kit ships its tables")
        lib_path = Path(arguments.root) / "build" / "lib" / CORNER / f"{corner.library}.lib"
        loads = [value * header.cap_scale for value in header.grid("delay", 2)]
        slews = [value * header.time_scale for value in header.grid("delay", 1)]
        specs, cells = [], {}
        for name in names:
            cell = load_cell(name)
            done = build.load_results(arguments.root, name, CORNER)
            cells[name] = (cell, kit_tables(kit.liberty(), name, header.energy_scale), read_power(lib_path, name)[0])
            for arc in cell.arcs:
                scan = done.get(f"scan-{arc.name}")
                for row in range(len(slews)):
                    result = done[f"row-{arc.name}-{row}"]
                    specs.append({"kind": "kit_row", "cell": name, "corner": CORNER, "arc": arc.name, "row": row,
                                  "label": "kit", "corner_values": build.jobs.corner_values(corner),
                                  "variants": scan["variants"] if scan else {}, "drivers": result["drivers"],
                                  "slew": slews[row], "leakage": done["leakage"]["states"]})
        workers = arguments.jobs or len(os.sched_getaffinity(0))
        results = build.run_jobs(arguments.root, specs, workers, build.Progress(len(specs)), Cache(arguments.root))

        like, raw, rows = [], [], []
        for spec in specs:
            cell, shipped, written = cells[spec["cell"]]
            arc = next(a for a in cell.arcs if a.name == spec["arc"])
            energies = results[(spec["cell"], CORNER, build.jobs.name(spec))]["energies"]
            for key, values in energies.items():
                out, edge = key.split("/")
                table = shipped.get((out, arc.related_pin, edge))
                if table is None:
                    raise CheckError(f"the shipped {spec['cell']} has no {edge}_power on {out} related to "
                                     f"{arc.related_pin}")
                ours = written[(out, arc.related_pin, "", edge)]["values"]
                others = [o for o in arc.outputs if o != out]
                for column, value in enumerate(values):
                    other = loads[column] if others else 0.0
                    error = relative_error(like_for_like(value, other, corner.vdd), table[spec["row"]][column])
                    like.append(error)
                    raw.append(relative_error(ours[spec["row"]][column], table[spec["row"]][column]))
                rows.append((spec["cell"], out, arc.related_pin, edge, spec["row"], statistics.median(like[-len(values):])))
        median, inside = median_within(like)
        raw_median = statistics.median(raw)
        lines = ["# Power against the shipped typ tables", "",
                 f"Cells at {CORNER}: {', '.join(names)}. The shipped tables book a two-output cell's whole clock or "
                 "reset event on each output pin, with both outputs at the index load, and grow by half the other "
                 "output's C V^2 on each edge. Ours book the event once, on the first output, with the other at "
                 "1 fF. Like for like, this check runs each table row again with every output at the index load, "
                 "books the whole event on each pin and adds half the other output's C V^2 to each edge.", "",
                 "| comparison | points | median error | limit |", "| --- | --- | --- | --- |",
                 f"| output power, like for like | {len(like)} | {median * 100:.1f} % | 35 % |",
                 f"| output power, the written tables as they stand | {len(raw)} | {raw_median * 100:.1f} % | none |",
                 "| hidden power | 0 | not built yet (signoff/pending) | 35 % |", "",
                 "| cell | pin | related | edge | row | median error |", "| --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {c} | {o} | {r} | {e} | {row} | {m * 100:.1f} % |" for c, o, r, e, row, m in rows]
        path = Path(arguments.root) / "build" / "checks" / "kit_power.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"kit_power: FAIL: {error}")
        return 1
    print(f"kit_power: output power like for like, median {median * 100:.1f} % over {len(like)} points (raw "
          f"{raw_median * 100:.1f} %); limit 35 %: {'PASS' if inside else 'FAIL'}")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
