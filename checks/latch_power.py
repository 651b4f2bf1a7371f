import argparse
import re
import shutil
import sys
from pathlib import Path

from cellcornerpower import decks, engine
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.power_check import RESULT
from cellcornerpower.header import read_header
from cellcornerpower.kit import open_kit
from cellcornerpower.measure import MeasureError, NoCrossing, edge
from checks import sta

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "checks" / "designs" / "open_latch.v"
CELL = "sg13g2_dlhq_1"
CORNER = "typ"
LIMIT = 0.10
PERIOD = 4e-9               # between two D edges: one transition a period
FIRST = 1e-9                # first D edge, a rise
LEAD = 2                    # D edges before the averaged span
EDGES = 8                   # D edges in the averaged span, four of each sense
LOADS = (5e-15, 30e-15)     # capacitance on q
STEP = 10e-12
ROW = re.compile(r"^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+lat\s*$", re.M)


class CheckError(RuntimeError):
    pass


def span():
    """Averaged span: from halfway between two D edges, over EDGES edges."""
    start = FIRST + (LEAD - 0.5) * PERIOD
    return start, start + EDGES * PERIOD


def source(vdd):
    """D toggles every PERIOD from FIRST, rising first, 20 ps ideal edges, to one period past the span."""
    points, level = [(0.0, 0)], 0
    for index in range(LEAD + EDGES + 1):
        time = FIRST + index * PERIOD
        points += [(time, level), (time + 20e-12, 1 - level)]
        level = 1 - level
    return " ".join(f"{time:.6e} {value * vdd:.6g}" for time, value in points)


def spice_power(corner, header, load):
    """Average power of the latch's own supply over the span, and the D pin's rise and fall slews."""
    netlist, ports = engine.stage_netlist([CELL])
    nets = {"D": "d", "GATE": "vdd_drv", "Q": "q", "VDD": "vdd_cell", "VSS": "0"}
    try:
        nodes = [nets[port] for port in ports[CELL]]
    except KeyError as error:
        raise CheckError(f"{CELL}: port {error} is not wired") from error
    start, stop = span()
    deck = decks.render("open_latch.sp.j2", corner=corner, netlist=netlist, options=engine.SPICE_OPTIONS,
                        points=source(corner.vdd), nodes=nodes, load=f"{load:.6e}", start=f"{start:.6e}",
                        stop=f"{stop:.6e}")
    spice = engine.session()
    spice.load(deck)
    first = len(spice.lines)
    vectors = spice.run(f"tran {STEP:.3e} {stop + PERIOD:.6e}")
    found = {}
    for line in spice.lines[first:]:
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if "charge" not in found:
        raise CheckError(f"ngspice run with {load * 1e15:g} fF on q gave no supply charge")
    time = vectors["time"]
    try:
        _, rise = edge(time, vectors["d"], corner.vdd, True, start, start + PERIOD, header)
        _, fall = edge(time, vectors["d"], corner.vdd, False, start + PERIOD, start + 2 * PERIOD, header)
    except (NoCrossing, MeasureError) as error:
        raise CheckError(f"ngspice run with {load * 1e15:g} fF on q: {error}") from error
    return corner.vdd * found["charge"] / (stop - start), {"rise": rise, "fall": fall}


def sta_script(lib_path, slews, load, header):
    scale = header.time_scale
    return "\n".join([
        f"read_liberty {lib_path}", f"read_verilog {DESIGN}", "link_design open_latch",
        f"create_clock -name clk -period {PERIOD / scale:g}",
        f"set_input_transition -rise {slews['rise'] / scale:.6g} [get_ports d]",
        f"set_input_transition -fall {slews['fall'] / scale:.6g} [get_ports d]",
        f"set_load {load / header.cap_scale:.6g} [get_ports q]",
        # one transition a clock period on D, and on Q, which follows D through the open latch
        "set_power_activity -input_ports d -activity 1 -duty 0.5 -clock clk",
        "set_power_activity -pins [get_pins lat/Q] -activity 1 -duty 0.5 -clock clk",
        # GATE is tied high, but report_power weighs the when strings of the hidden-power groups by the pin's own
        # activity, not by the tie: without this line the !GATE groups of D count half
        "set_power_activity -pins [get_pins lat/GATE] -activity 0 -duty 1",
        "report_power -instances [get_cells lat] -digits 6", ""])


def instance_power(report):
    """Internal, switching, leakage and total power of the latch's row, in watts. Anything else is an error."""
    if sta.warnings(report):
        raise CheckError("OpenSTA warned: " + "; ".join(sta.warnings(report)))
    rows = ROW.findall(report)
    if len(rows) != 1:
        raise CheckError(f"OpenSTA reported {len(rows)} rows for the latch, not 1")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def sta_power(sta_command, lib_path, slews, load, header):
    try:
        return instance_power(sta.run(sta_command, sta_script(lib_path, slews, load, header)))
    except sta.StaError as error:
        raise CheckError(str(error)) from error


def error_of(sta_value, spice_value):
    """Relative error of OpenSTA's total against ngspice's average power, and whether it lies within 10 %."""
    if spice_value <= 0.0:
        raise CheckError(f"ngspice power {spice_value!r} is not a power")
    share = abs(sta_value - spice_value) / spice_value
    return share, share <= LIMIT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.latch_power")
    parser.add_argument("--corners", default=str(ROOT / "config" / "corners.toml"))
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    try:
        sta_command = shutil.which("sta")
        if sta_command is None:
            raise CheckError("no sta on PATH")
        kit = open_kit()
        header = read_header(kit.liberty())
        corner = load_corners(arguments.corners)[CORNER]
        lib_path = Path(arguments.root) / "build" / "lib" / corner.name / f"{corner.library}.lib"
        text = lib_path.read_text() if lib_path.exists() else ""
        if f"cell ({CELL})" not in text and f'cell ("{CELL}")' not in text:
            raise CheckError(f"{lib_path} lacks {CELL}")
        engine.start_worker(arguments.root, "latch_power")
        rows = []
        for load in LOADS:
            measured, slews = spice_power(corner, header, load)
            reported = sta_power(sta_command, lib_path, slews, load, header)
            share, inside = error_of(reported["total"], measured)
            rows.append(dict(reported, load=load, spice=measured, share=share, inside=inside, slews=slews))
        lines = ["# Open latch power", "",
                 f"{CELL} at {corner.name} with GATE tied high and D toggling once every {PERIOD * 1e9:g} ns. ngspice "
                 f"runs the kit's netlist behind a bare sg13g2_buf_2 and averages the latch's own supply power over "
                 f"{EDGES} D edges. OpenSTA reads only our library, with D's rise and fall slews measured at the pin "
                 "in that run and the same load on q; the activities are set, not propagated: 1 transition a "
                 f"{PERIOD * 1e9:g} ns clock period on the d port and on lat/Q, duty 0.5, and none on lat/GATE, "
                 "duty 1. The latch's row of "
                 "report_power holds its internal power, the switching power of q and its leakage; D's switching "
                 "power belongs to the driver in both. Limit 10 % of the total.", "",
                 "| load on q (fF) | internal (uW) | switching (uW) | leakage (nW) | OpenSTA total (uW) | "
                 "ngspice (uW) | error | result |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        for row in rows:
            lines.append(f"| {row['load'] * 1e15:g} | {row['internal'] * 1e6:.4f} | {row['switching'] * 1e6:.4f} | "
                         f"{row['leakage'] * 1e9:.3f} | {row['total'] * 1e6:.4f} | {row['spice'] * 1e6:.4f} | "
                         f"{row['share'] * 100:.2f} % | {'pass' if row['inside'] else 'FAIL'} |")
        path = Path(arguments.root) / "build" / "checks" / "latch_power.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"latch_power: ERROR: {error}")
        return 2
    worst = max(rows, key=lambda row: row["share"])
    failed = [row for row in rows if not row["inside"]]
    for row in failed:
        print(f"latch_power: FAIL: {row['load'] * 1e15:g} fF, {row['share'] * 100:.2f} % off ngspice")
    print(f"latch_power: {len(rows)} loads, worst {worst['share'] * 100:.2f} % ({worst['load'] * 1e15:g} fF); "
          f"limit 10 %: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
