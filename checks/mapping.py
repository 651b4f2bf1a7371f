import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from cellcornerpower.corners import load_corners
from cellcornerpower.header import text_value
from cellcornerpower.kit import open_kit

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "checks" / "designs"
GATED = ("shift4", 4)               # a 4-bit shift register with an enable, for a library with a clock gate
PLAIN = ("shift4_plain", 4)         # the same without the enable, for a library with flip-flops only
STAT = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")


class CheckError(RuntimeError):
    pass


def library_cells(lib_path):
    """(flip-flops, clock gates) that a written library holds."""
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {lib_path}: {error}") from error
    except Exception as error:
        raise CheckError(f"{lib_path} does not parse: {error}") from error
    flops, gates = [], []
    for cell in library.get_groups("cell"):
        name = text_value(cell.args[0])
        if cell.get_groups("ff"):
            flops.append(name)
        if cell["clock_gating_integrated_cell"] is not None:
            gates.append(name)
    if not flops and not gates:
        raise CheckError(f"{lib_path} holds no flip-flop and no clock gate to map onto")
    return flops, gates


def script(lib_path, kit_lib, design, flops, gates):
    """Yosys script: the design's enable becomes a clock gate of the library where it has one; its flip-flops
    map onto the library's, or onto the kit's where the library has none (cells we do not write there)."""
    lines = [f"read_liberty -lib {lib_path}"]
    if not flops:
        lines.append(f"read_liberty -lib -ignore_redef {kit_lib}")
    lines += [f"read_verilog {DESIGNS / (design + '.v')}", f"synth -top {design} -flatten"]
    if gates:
        lines.append(f"clockgate -liberty {lib_path}")
    lines += [f"dfflibmap -liberty {lib_path if flops else kit_lib}", "opt_clean", "check", "stat"]
    return "; ".join(lines)


def mapped_cells(log):
    """Cell counts of the last statistics section of a Yosys log: {type: count}."""
    sections = log.split("Printing statistics.")
    if len(sections) < 2:
        raise CheckError("the Yosys log has no statistics section")
    found = {}
    for line in sections[-1].splitlines():
        match = STAT.match(line)
        if match and not match.group(2).endswith(("wires", "bits", "ports", "cells")) and not match.group(
                2) in ("wire", "port", "cell"):
            found[match.group(2)] = found.get(match.group(2), 0) + int(match.group(1))
    if not found:
        raise CheckError("the Yosys statistics list no cells")
    return found


def warnings(log):
    return [line.strip() for line in log.splitlines() if re.search(r"\bwarning\b", line, re.I)]


def judge(cells, log, flops, gates, count):
    """Reasons that a mapping fails: a warning, a cell left unmapped, flip-flops not the library's, no gate of
    the library where it has one."""
    failures = [f"warning: {line}" for line in warnings(log)]
    unmapped = sorted(name for name in cells if name.startswith("$"))
    if unmapped:
        failures.append(f"unmapped cells: {', '.join(unmapped)}")
    if flops and sum(cells.get(name, 0) for name in flops) != count:
        failures.append(f"{sum(cells.get(name, 0) for name in flops)} of {count} flip-flops are the library's")
    if gates and sum(cells.get(name, 0) for name in gates) != 1:
        failures.append(f"{sum(cells.get(name, 0) for name in gates)} clock gates of the library, not 1")
    return failures


def map_library(lib_path, kit_lib, yosys):
    flops, gates = library_cells(lib_path)
    design, count = GATED if gates else PLAIN
    try:
        done = subprocess.run([yosys, "-p", script(lib_path, kit_lib, design, flops, gates)], capture_output=True,
                              text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"Yosys did not end within 300 s on {lib_path}") from error
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise CheckError(f"Yosys ended with {done.returncode} on {lib_path}: {log.strip().splitlines()[-1:]}")
    cells = mapped_cells(log)
    return {"library": Path(lib_path).name, "design": design, "cells": cells,
            "failures": judge(cells, log, flops, gates, count)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.mapping")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(ROOT / "config" / "corners.toml"))
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    try:
        yosys = shutil.which("yosys")
        if yosys is None:
            raise CheckError("no yosys on PATH")
        kit_lib = open_kit().liberty()
        corners = load_corners(arguments.corners)
        plan = tomllib.loads(Path(arguments.plan).read_text())["library"]
        rows = []
        for entry in plan:
            corner = corners[entry["corner"]]
            lib_path = Path(arguments.root) / "build" / "lib" / corner.name / f"{corner.library}.lib"
            rows.append(dict(map_library(lib_path, kit_lib, yosys), corner=corner.name))
        lines = ["# Mapping onto the written libraries", "",
                 "Yosys maps a 4-bit shift register with asynchronous reset onto each written library: its enable "
                 "becomes a clock gate by `clockgate` where the library holds one, and its flip-flops map by "
                 "`dfflibmap` onto the library's, or onto the kit's where the library holds none. A warning, an "
                 "unmapped cell, or a flip-flop or gate that is not the library's fails.", "",
                 "| corner | library | design | mapped cells | result |", "| --- | --- | --- | --- | --- |"]
        for row in rows:
            cells = ", ".join(f"{count} {name}" for name, count in sorted(row["cells"].items()))
            lines.append(f"| {row['corner']} | {row['library']} | {row['design']} | {cells} | "
                         f"{'; '.join(row['failures']) or 'pass'} |")
        path = Path(arguments.root) / "build" / "checks" / "mapping.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"mapping: ERROR: {error}")
        return 2
    failed = [row for row in rows if row["failures"]]
    for row in failed:
        print(f"mapping: FAIL: {row['library']}: {'; '.join(row['failures'])}")
    print(f"mapping: {len(rows)} libraries, {len(failed)} failed: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
