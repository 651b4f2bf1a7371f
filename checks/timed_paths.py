import argparse
import re
import shutil
import sys
from pathlib import Path

from cellcornerpower import decks, engine
from cellcornerpower.corners import load_corners
from cellcornerpower.header import read_header
from cellcornerpower.kit import open_kit
from cellcornerpower.measure import MeasureError, NoCrossing, crossing, edge
from checks import sta

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "checks" / "designs" / "timed_paths.v"
CORNER = "typ"
LIMIT = 0.10
PERIOD = 4e-9
FIRST = 1e-9                # first clock rise; the second launches a rising q1, the third a falling one
LOADS = (0.0, 30e-15)       # extra capacitance on q1, the net of the paths
STEP = 5e-12
ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$", re.M)
CELLS = ("sg13g2_lgcp_1", "sg13g2_dfrbp_1")


class CheckError(RuntimeError):
    pass


def source(edges, vdd):
    """PWL of an ideal source through (time, level) edges, 20 ps each, from level 0."""
    points, level = [(0.0, 0)], 0
    for time, value in edges:
        points += [(time, level), (time + 20e-12, value)]
        level = value
    return " ".join(f"{time:.6e} {value * vdd:.6g}" for time, value in points)


def stimulus(vdd):
    clock = []
    for cycle in range(3):
        clock += [(FIRST + cycle * PERIOD, 1), (FIRST + (cycle + 0.5) * PERIOD, 0)]
    data = [(FIRST + 0.75 * PERIOD, 1), (FIRST + 1.75 * PERIOD, 0)]
    return [{"name": "clk", "points": source(clock, vdd)}, {"name": "d", "points": source(data, vdd)}]


def instances(ports):
    """Kit port order of each instance, from the staged netlist's .subckt lines."""
    wiring = {"icg": ("sg13g2_lgcp_1", {"CLK": "clk", "GATE": "vdd", "GCLK": "gclk"}),
              "ff1": ("sg13g2_dfrbp_1", {"CLK": "gclk", "D": "d", "RESET_B": "vdd", "Q": "q1", "Q_N": "q1_n"}),
              "ff2": ("sg13g2_dfrbp_1", {"CLK": "gclk", "D": "q1", "RESET_B": "vdd", "Q": "q2", "Q_N": "q2_n"})}
    found = []
    for name, (cell, nets) in wiring.items():
        nets = dict(nets, VDD="vdd", VSS="0")
        try:
            found.append({"name": name, "cell": cell, "nodes": [nets[port] for port in ports[cell]]})
        except KeyError as error:
            raise CheckError(f"{cell}: port {error} is not wired") from error
    return found


def spice_paths(corner, header, extra):
    """Arrival at ff2/D from the clk port's 50 % crossing, for the rising and the falling q1, and the clk port's
    rise and fall slews, from one ngspice run."""
    netlist, ports = engine.stage_netlist(list(CELLS))
    deck = decks.render("timed_paths.sp.j2", corner=corner, netlist=netlist, options=engine.SPICE_OPTIONS,
                        ports=stimulus(corner.vdd), instances=instances(ports), extra=f"{extra:.6e}")
    spice = engine.session()
    spice.load(deck)
    vectors = spice.run(f"tran {STEP:.3e} {FIRST + 2.8 * PERIOD:.6e}")
    time, vdd = vectors["time"], corner.vdd
    found = {}
    try:
        for cycle, sense in ((1, "rise"), (2, "fall")):
            start, stop = FIRST + (cycle - 0.25) * PERIOD, FIRST + (cycle + 0.5) * PERIOD
            t_clock = crossing(time, vectors["clk"], header.threshold("input_threshold_pct_rise") * vdd, True,
                               start, stop)
            t_q = crossing(time, vectors["q1"], header.threshold(f"output_threshold_pct_{sense}") * vdd,
                           sense == "rise", t_clock, stop)
            found[sense] = t_q - t_clock
        _, rise = edge(time, vectors["clk"], vdd, True, FIRST - 0.25 * PERIOD, FIRST + 0.25 * PERIOD, header)
        _, fall = edge(time, vectors["clk"], vdd, False, FIRST + 0.25 * PERIOD, FIRST + 0.75 * PERIOD, header)
    except (NoCrossing, MeasureError) as error:
        raise CheckError(f"ngspice run with {extra * 1e15:g} fF on q1: {error}") from error
    return found, {"rise": rise, "fall": fall}


def sta_script(lib_path, slews, extra, header):
    scale = header.time_scale
    return "\n".join([
        f"read_liberty {lib_path}", f"read_verilog {DESIGN}", "link_design timed_paths",
        f"create_clock -name clk -period {PERIOD / scale:g} [get_ports clk]", "set_propagated_clock [all_clocks]",
        f"set_input_transition -rise {slews['rise'] / scale:.6g} [get_ports clk]",
        f"set_input_transition -fall {slews['fall'] / scale:.6g} [get_ports clk]",
        f"set_load {extra / header.cap_scale:.6g} [get_nets q1]",
        # a left-out setup table leaves its edge at ff2/D unconstrained; its arrival is timed all the same
        "report_checks -rise_to [get_pins ff2/D] -unconstrained -digits 5",
        "report_checks -fall_to [get_pins ff2/D] -unconstrained -digits 5", ""])


def arrivals(report, scale):
    """Data arrival times of the two reported paths, rise first, in seconds: the first of each path's report,
    whose summary repeats it negated. Anything else is an error."""
    paths = report.split("Startpoint:")[1:]
    found = []
    for path in paths:
        values = ARRIVAL.findall(path)
        if not values:
            raise CheckError("a reported path has no data arrival time")
        found.append(float(values[0]) * scale)
    if len(found) != 2:
        raise CheckError(f"OpenSTA reported {len(found)} paths, not 2")
    if sta.warnings(report):
        raise CheckError("OpenSTA warned: " + "; ".join(sta.warnings(report)))
    return {"rise": found[0], "fall": found[1]}


def sta_paths(sta_command, lib_path, slews, extra, header):
    try:
        report = sta.run(sta_command, sta_script(lib_path, slews, extra, header))
    except sta.StaError as error:
        raise CheckError(str(error)) from error
    return arrivals(report, header.time_scale), report


def error_of(sta_value, spice_value):
    """Relative error of an OpenSTA arrival against ngspice's, and whether it lies within 10 %."""
    if spice_value <= 0.0:
        raise CheckError(f"ngspice arrival {spice_value!r} is not a delay")
    share = abs(sta_value - spice_value) / spice_value
    return share, share <= LIMIT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.timed_paths")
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
        missing = [cell for cell in CELLS if f"cell ({cell})" not in text and f'cell ("{cell}")' not in text]
        if missing:
            raise CheckError(f"{lib_path} lacks {', '.join(missing)}")
        engine.start_worker(arguments.root, "timed_paths")
        rows = []
        for extra in LOADS:
            measured, slews = spice_paths(corner, header, extra)
            timed, _ = sta_paths(sta_command, lib_path, slews, extra, header)
            for sense in ("rise", "fall"):
                share, inside = error_of(timed[sense], measured[sense])
                rows.append({"load": extra, "sense": sense, "sta": timed[sense], "spice": measured[sense],
                             "share": share, "inside": inside, "slews": slews})
        lines = ["# Timed paths", "",
                 f"Paths at {corner.name} from the clk port through sg13g2_lgcp_1 (GATE high) and the CLK to Q arc "
                 "of a sg13g2_dfrbp_1 into the D of a second one, which checks its setup. ngspice runs the kit's "
                 "netlists of the same three cells with bare sg13g2_buf_2 drivers; OpenSTA reads only our library, "
                 "with the clk port's rise and fall slews measured in that run, a propagated clock and the extra "
                 "load set on q1. The arrival is taken from the clk port's 50 % crossing to q1's. Limit 10 % of each "
                 "path.", "",
                 "| extra load on q1 (fF) | q1 | OpenSTA arrival (ps) | ngspice (ps) | error | result |",
                 "| --- | --- | --- | --- | --- | --- |"]
        for row in rows:
            lines.append(f"| {row['load'] * 1e15:g} | {row['sense']} | {row['sta'] * 1e12:.1f} | "
                         f"{row['spice'] * 1e12:.1f} | {row['share'] * 100:.2f} % | "
                         f"{'pass' if row['inside'] else 'FAIL'} |")
        path = Path(arguments.root) / "build" / "checks" / "timed_paths.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"timed_paths: ERROR: {error}")
        return 2
    worst = max(rows, key=lambda row: row["share"])
    failed = [row for row in rows if not row["inside"]]
    for row in failed:
        print(f"timed_paths: FAIL: {row['sense']} at {row['load'] * 1e15:g} fF, {row['share'] * 100:.2f} % off "
              "ngspice")
    print(f"timed_paths: {len(rows)} paths, worst {worst['share'] * 100:.2f} % ({worst['sense']}, "
          f"{worst['load'] * 1e15:g} fF); limit 10 %: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
