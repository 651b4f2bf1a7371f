import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from cellcornerpower import decks, engine, plan as plans
from cellcornerpower.cells import CellError, evaluate, parse_expression
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.power_check import RESULT
from cellcornerpower.header import read_header, text_value
from cellcornerpower.kit import open_kit
from cellcornerpower.liberty import lookup
from cellcornerpower.measure import MeasureError, NoCrossing, edge, level
from checks import mapping, sta
from checks.pending import PendingError, keys as pending_keys
from checks.power_unseen import CheckError as PowerError, read_power

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "checks" / "designs"
PENDING = ROOT / "signoff" / "pending"
LIMIT = 0.10
PERIOD = 4e-9               # clock period
FIRST = 1e-9                # first rising clock edge
LEAD = 2                    # cycles before the averaged span
CYCLES = 64                 # cycles in the averaged span
SKEW = 0.35                 # span bounds this far into a cycle, where every net is still
CHANGE = 0.75               # data and enable change this far into the cycle before the edge that takes them
RELEASE = 0.6               # reset released this far into the first cycle
RAMP = 20e-12               # ideal source edge ahead of each port buffer
STEP = 50e-12
OPTIONS = "method=gear chgtol=1e-16"
BUFFER = "sg13g2_buf_2"
SEED = 20                   # data streams
TIMEOUT = 300
TOTAL = re.compile(r"^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+[0-9.]+%\s*$", re.M)


class CheckError(RuntimeError):
    pass


@dataclass
class Case:
    """One design at one data activity. clocks: port -> phase of its rising edge in the cycle; streams: ports whose
    level comes from a stream of that activity; levels: port -> level taken at each rising edge, cycles 0 to
    LEAD + CYCLES; resets: ports low until the release; loads: output port -> F; listed: the pending row of a
    known miss."""
    name: str
    design: str
    activity: float
    clocks: dict
    streams: tuple = ()
    levels: dict = field(default_factory=dict)
    resets: tuple = ()
    loads: dict = field(default_factory=dict)
    mapped: bool = False
    listed: str = ""            # key of the signoff/pending row of a case that misses and is reported, not gated


def held(value):
    return (value,) * (LEAD + CYCLES + 1)


def burst(first, count):
    """High but for count cycles of the span from its cycle first."""
    return tuple(0 if LEAD + 1 + first <= cycle < LEAD + 1 + first + count else 1
                 for cycle in range(LEAD + CYCLES + 1))


def quarter():
    """High through the lead, then low one cycle in four."""
    return tuple(1 if cycle <= LEAD or cycle % 4 != 3 else 0 for cycle in range(LEAD + CYCLES + 1))


def runs(length):
    """High through the lead, then alternating every length cycles of the span."""
    return tuple(1 if cycle <= LEAD else 1 - (cycle - LEAD - 1) // length % 2 for cycle in range(LEAD + CYCLES + 1))


LOAD = 10e-15
TWO_PHASE = {"clk": 0.0, "clk_n": 0.5}
CASES = [Case(f"latch register, {activity:g}", "latch_register", activity, TWO_PHASE, streams=("d",),
              loads={"q": LOAD}) for activity in (0.25, 1.0)]
CASES += [Case(f"latch register with a reset slave, {activity:g}", "latch_register_reset", activity, {"clk": 0.0},
               streams=("d",), resets=("rst_n",), loads={"q": LOAD}) for activity in (0.25, 1.0)]
CASES += [Case("clock gate, enable steady", "clock_gate", 0.0, {"clk": 0.0}, levels={"en": held(1)},
               loads={"gclk": LOAD}),
          Case("clock gate, enable toggling every cycle", "clock_gate", 0.0, {"clk": 0.0}, levels={"en": runs(1)},
               loads={"gclk": LOAD}),
          Case("clock gate, enable toggling every eight cycles", "clock_gate", 0.0, {"clk": 0.0},
               levels={"en": runs(8)}, loads={"gclk": LOAD})]


# STIMULUS

def span():
    start = FIRST + (LEAD + SKEW) * PERIOD
    return start, start + CYCLES * PERIOD


def stream(activity, seed=SEED):
    """Level taken at each rising edge, cycles 0 to LEAD + CYCLES: low through the lead, then round(activity *
    CYCLES) toggles at cycles drawn from a fixed seed."""
    count = round(activity * CYCLES)
    if not 0 <= activity <= 1:
        raise CheckError(f"activity {activity} is not between 0 and 1 transition a cycle")
    toggles = set(int(k) for k in np.random.default_rng(seed).choice(CYCLES, size=count, replace=False) + LEAD + 1)
    levels, value = [], 0
    for cycle in range(LEAD + CYCLES + 1):
        if cycle in toggles:
            value = 1 - value
        levels.append(value)
    return levels


def clock_points(phase, vdd):
    points, time = [(0.0, 0.0)], FIRST + phase * PERIOD
    stop = FIRST + (LEAD + CYCLES + 1) * PERIOD
    while time < stop:
        points += [(time, 0.0), (time + RAMP, vdd), (time + PERIOD / 2, vdd), (time + PERIOD / 2 + RAMP, 0.0)]
        time += PERIOD
    return points


def level_points(levels, vdd):
    """Source of a port whose level for the edge of cycle k is set at CHANGE of cycle k - 1."""
    points = [(0.0, levels[0] * vdd)]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            time = FIRST + (cycle - 1 + CHANGE) * PERIOD
            points += [(time, levels[cycle - 1] * vdd), (time + RAMP, levels[cycle] * vdd)]
    return points


def port_levels(case):
    """{port: levels a cycle} of every non-clock input that moves or is held."""
    found = {port: stream(case.activity) for port in case.streams}
    for port, levels in case.levels.items():
        if len(levels) != LEAD + CYCLES + 1:
            raise CheckError(f"{case.name}: {port} has {len(levels)} levels, not {LEAD + CYCLES + 1}")
        found[port] = list(levels)
    return found


def sources(case, inputs, vdd):
    """PWL text of every input port."""
    levels = port_levels(case)
    found = {}
    for port in inputs:
        if port in case.clocks:
            points = clock_points(case.clocks[port], vdd)
        elif port in case.resets:
            release = FIRST + RELEASE * PERIOD
            points = [(0.0, 0.0), (release, 0.0), (release + RAMP, vdd)]
        elif port in levels:
            points = level_points(levels[port], vdd)
        else:
            raise CheckError(f"{case.design}: input port {port} has no stimulus")
        found[port] = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return found


def activities(case):
    """{port: (transitions a cycle, duty)} of the non-clock inputs over the span, as a user sets them."""
    found = {port: (0.0, 1.0) for port in case.resets}
    for port, levels in port_levels(case).items():
        inside = levels[LEAD:]
        moves = sum(inside[k] != inside[k - 1] for k in range(1, len(inside)))
        found[port] = (moves / CYCLES, sum(inside[1:]) / CYCLES)
    return found


# NETLIST

def elaborate(yosys, lib_path, case, folder):
    """Yosys netlist of the case's design on the library: mapped (synth, clockgate, dfflibmap) or as written.
    Returns (verilog path, module dict of the JSON netlist)."""
    verilog = Path(folder) / f"{case.design}.v"
    netlist = Path(folder) / f"{case.design}.json"
    steps = [f"read_liberty -lib {lib_path}", f"read_verilog {DESIGNS / (case.design + '.v')}"]
    if case.mapped:
        steps += [f"synth -top {case.design} -flatten", f"clockgate -liberty {lib_path}",
                  f"dfflibmap -liberty {lib_path}", "opt_clean"]
    else:
        steps.append(f"hierarchy -top {case.design}")
    steps += ["check", f"write_verilog -noattr {verilog}", f"write_json {netlist}"]
    try:
        done = subprocess.run([yosys, "-p", "; ".join(steps)], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"Yosys did not end within {TIMEOUT} s on {case.design}") from error
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise CheckError(f"Yosys ended with {done.returncode} on {case.design}: {log.strip().splitlines()[-1:]}")
    warned = [line.strip() for line in log.splitlines() if re.search(r"\bwarning\b", line, re.I)]
    if warned:
        raise CheckError(f"Yosys warned on {case.design}: {'; '.join(warned)}")
    try:
        module = json.loads(netlist.read_text())["modules"][case.design]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"Yosys wrote no netlist of {case.design}: {error}") from error
    return verilog, module


def node_names(module):
    """SPICE node of every bit: ports by name, ties by supply, the rest by number."""
    names = {"0": "0", "1": "vdd_drv"}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names[bit] = port.lower() if len(bits) == 1 else f"{port.lower()}_{index}"
    for entry in module["netnames"].values():
        for bit in entry["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{bit}"
    return names


def instances(module, library_cells):
    """[(instance, cell, {pin: node})] of the netlist; a cell the library does not hold fails."""
    names = node_names(module)
    found = []
    for instance, entry in sorted(module["cells"].items()):
        if entry["type"] not in library_cells:
            raise CheckError(f"{instance} is a {entry['type']}, not a cell of the library")
        pins = {}
        for pin, bits in entry["connections"].items():
            if len(bits) != 1 or bits[0] not in names:
                raise CheckError(f"{instance} pin {pin} is wired to {bits}")
            pins[pin] = names[bits[0]]
        found.append((re.sub(r"\W", "", instance) or "u", entry["type"], pins))
    return found


def design_ports(module):
    """(inputs, outputs) as {port: node}."""
    names = node_names(module)
    inputs, outputs = {}, {}
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            label = port if len(entry["bits"]) == 1 else f"{port}[{index}]"
            (inputs if entry["direction"] == "input" else outputs)[label] = names[bit]
    return inputs, outputs


# LIBRARY

def library_cells(lib_path):
    """{cell: {pin: (direction, capacitance in F)}} of a written library."""
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {lib_path}: {error}") from error
    except Exception as error:
        raise CheckError(f"{lib_path} does not parse: {error}") from error
    found = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*([fp])f\s*\)", str(library), re.I)
    if not found:
        raise CheckError(f"{lib_path}: no capacitive_load_unit")
    scale = float(found.group(1)) * {"f": 1e-15, "p": 1e-12}[found.group(2).lower()]
    cells = {}
    for cell in library.get_groups("cell"):
        pins = {}
        for pin in cell.get_groups("pin"):
            direction = text_value(pin["direction"])
            if direction == "internal":
                continue
            capacitance = pin["capacitance"]
            pins[text_value(pin.args[0])] = (direction, float(capacitance) * scale if capacitance is not None else 0.0)
        cells[text_value(cell.args[0])] = pins
    return cells


def cell_power(lib_path, names):
    try:
        return {name: read_power(lib_path, name) for name in names}
    except PowerError as error:
        raise CheckError(str(error)) from error


# EVENTS

def net_edges(time, values, vdd, header, start, stop):
    """(time, rising, slew) of every full swing of a net whose threshold crossing lies in [start, stop]."""
    middle = header.threshold("output_threshold_pct_rise") * vdd
    above = values > middle
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for number, index in enumerate(crossings):
        if time[index + 1] < start or time[index] > stop:
            continue
        rising = bool(above[index + 1])
        before = time[crossings[number - 1]] if number else time[0]
        after = time[crossings[number + 1] + 1] if number + 1 < len(crossings) else time[-1]
        try:
            moment, slew = edge(time, values, vdd, rising, before, after, header)
        except (NoCrossing, MeasureError) as error:
            raise CheckError(f"a runt near {time[index] * 1e9:.3f} ns: {error}") from error
        if start <= moment <= stop:
            found.append((moment, rising, slew))
    return found


def interpolate(index, values, x):
    """1-D table value, extrapolated linearly past either end as OpenSTA does."""
    index = np.asarray(index, float)
    k = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
    share = (x - index[k]) / (index[k + 1] - index[k])
    return float(values[k] + share * (values[k + 1] - values[k]))


def one_group(keys, state, what):
    """The one key of keys whose when (its third item) holds in state."""
    try:
        hits = [key for key in keys if not key[2] or evaluate(parse_expression(key[2]), state)]
    except CellError as error:
        raise CheckError(f"{what}: {error}") from error
    if len(hits) != 1:
        raise CheckError(f"{what}: {len(hits)} groups hold in {state}, not 1")
    return hits[0]


def causes(pins, tables, edges):
    """{(output, moment): (related pin, its moment, its slew)} for every output edge: the related pin of the
    output's groups that crossed last before it; None where none did."""
    found = {}
    for pin, moves in edges.items():
        if pins[pin][0] == "input":
            continue
        related = {key[1] for key in tables if key[0] == pin and key[1]}
        for moment, _, _ in moves:
            before = [(when, name, slew) for name in related for when, _, slew in edges.get(name, ()) if when < moment]
            found[(pin, moment)] = (lambda last: (last[1], last[0], last[2]))(max(before)) if before else None
    return found


def event_sum(instance, pins, tables, leakage, edges, loads, levels, start, stop, vdd):
    """Energy of one instance over [start, stop] from the library's tables and the edges ngspice showed:
    each input edge on its pin's group of the state before it, at its own slew; each output edge on the group of
    the related pin that crossed last, at that edge's slew and the output's load; each output net's C V^2 / 2 an
    edge; and leakage by state over time. edges: {pin: [(moment, rising, slew)]} from before start on, so that
    each output finds its cause. Returns {internal, switching, leakage} in joules."""
    cause_of = causes(pins, tables, edges)
    events = sorted((moment, pin, rising, slew) for pin, found in edges.items() for moment, rising, slew in found
                    if start <= moment <= stop)
    outputs = [(moment, pin, rising, slew) for moment, pin, rising, slew in events if pins[pin][0] != "input"]
    state = dict(levels)
    internal = switching = 0.0
    leaked, moment_before = 0.0, start
    leakage_keys = [("", "", entry["when"] or "") for entry in leakage]
    power_of = {("", "", entry["when"] or ""): entry["value"] for entry in leakage}

    def leak(until):
        key = one_group(leakage_keys, state, f"{instance} leakage") if leakage_keys else None
        return (power_of[key] if key else 0.0) * (until - moment_before)

    def seen(moment, pin):
        """The state that an input edge meets: an output already moving for an earlier cause counts as moved,
        since a flip-flop's D driven by a like flip-flop crosses within picoseconds of the cell's own Q."""
        found = dict(state)
        for other, output, rising, slew in outputs:
            cause = cause_of[(output, other)]
            if other > moment and other - slew / 2 <= moment and cause and cause[0] != pin and cause[1] < moment:
                found[output] = int(rising)
        return found

    for moment, pin, rising, slew in events:
        sense = "rise" if rising else "fall"
        leaked += leak(moment)
        moment_before = moment
        if pins[pin][0] == "input":
            keys = {key[:3] for key in tables if key[0] == pin and not key[1]}
            if keys:
                key = one_group(keys, seen(moment, pin), f"{instance} {pin} {sense}")
                internal += interpolate(tables[key + (sense,)]["index_1"], tables[key + (sense,)]["values"], slew)
        else:
            switching += 0.5 * loads[pin] * vdd * vdd
            related = {key[1] for key in tables if key[0] == pin and key[1]}
            # a library without the output's power groups: OpenSTA charges its net alone
            if related:
                cause = cause_of[(pin, moment)]
                if cause is None:
                    raise CheckError(f"{instance} {pin} {sense} at {moment * 1e9:.3f} ns follows no related edge")
                keys = {key[:3] for key in tables if key[0] == pin and key[1] == cause[0]}
                key = one_group(keys, state, f"{instance} {pin} {sense} by {cause[0]}")
                table = tables.get(key + (sense,))
                if table is not None:
                    internal += lookup(table["index_1"], table["index_2"], table["values"], cause[2], loads[pin])
        state[pin] = int(rising)
    leaked += leak(stop)
    return {"internal": internal, "switching": switching, "leakage": leaked}


# RUNS

def spice_run(case, corner, header, module, library):
    """ngspice run of the case: average power of the cells' supply over the span, each port's mean rise and fall
    slew, and the event sum of the library's tables over the edges of every cell pin."""
    cells = instances(module, library)
    netlist, ports = engine.stage_netlist(sorted({cell for _, cell, _ in cells}))
    inputs, outputs = design_ports(module)
    for port in case.loads:
        if port not in outputs:
            raise CheckError(f"{case.design} has no output port {port} to load")
    texts = sources(case, inputs, corner.vdd)
    buffer_ports = ports[BUFFER]
    driver = []
    for port, node in inputs.items():
        wiring = {"A": f"s_{node}", "X": node, "VDD": "vdd_drv", "VSS": "0"}
        driver.append({"name": node, "points": texts[port], "nodes": [wiring[name] for name in buffer_ports]})
    placed = []
    for name, cell, pins in cells:
        wiring = dict(pins, VDD="vdd_cell", VSS="0")
        try:
            nodes = [wiring[port] for port in ports[cell]]
        except KeyError as error:
            raise CheckError(f"{name}: port {error} of {cell} is not wired") from error
        placed.append({"name": name, "cell": cell, "nodes": nodes})
    loads = [{"node": outputs[port], "value": f"{value:.6e}"} for port, value in case.loads.items()]
    saved = sorted({node for _, _, pins in cells for node in pins.values() if node not in ("0", "vdd_drv")})
    start, stop = span()
    deck = decks.render("design_power.sp.j2", design=case.design, title=case.name, corner=corner, netlist=netlist,
                        options=OPTIONS, sources=driver, buffer=BUFFER, instances=placed, loads=loads,
                        start=f"{start:.6e}", stop=f"{stop:.6e}", saved=saved)
    spice = engine.session()
    spice.load(deck)
    first = len(spice.lines)
    vectors = spice.run(f"tran {STEP:.3e} {stop + SKEW * PERIOD:.6e}")
    found = {}
    for line in spice.lines[first:]:
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if "charge" not in found:
        raise CheckError(f"{case.name}: the ngspice run gave no supply charge")
    time = vectors["time"]
    edges = {}
    for node in saved:
        if node not in vectors:
            raise CheckError(f"{case.name}: ngspice saved no vector of {node}")
        try:
            edges[node] = net_edges(time, vectors[node], corner.vdd, header, 0.0, stop)
        except CheckError as error:
            raise CheckError(f"{case.name}: net {node}: {error}") from error
    slews = {}
    for port, node in inputs.items():
        if node not in edges:
            raise CheckError(f"{case.name}: input port {port} reaches no cell")
        slews[port] = {sense: float(np.mean(values)) for sense, values in (
            ("rise", [slew for _, moving, slew in edges[node] if moving]),
            ("fall", [slew for _, moving, slew in edges[node] if not moving])) if values}
    return {"power": corner.vdd * found["charge"] / (stop - start), "slews": slews, "edges": edges,
            "levels": {node: level(float(np.interp(start, time, vectors[node])), corner.vdd) for node in saved}}


def net_loads(cells, library, case, outputs):
    """Capacitance on every node: the port's load and the input pins it feeds."""
    loads = {}
    for port, value in case.loads.items():
        loads[outputs[port]] = loads.get(outputs[port], 0.0) + value
    for _, cell, pins in cells:
        for pin, node in pins.items():
            direction, capacitance = library[cell][pin]
            if direction == "input":
                loads[node] = loads.get(node, 0.0) + capacitance
    return loads


def table_sum(case, module, library, power, run, vdd):
    """Power of the library's tables summed over the run's events, {internal, switching, leakage, total} in W."""
    cells = instances(module, library)
    _, outputs = design_ports(module)
    loads = net_loads(cells, library, case, outputs)
    start, stop = span()
    total = {"internal": 0.0, "switching": 0.0, "leakage": 0.0}
    by_instance = {}
    for name, cell, pins in cells:
        tables, leakage = power[cell]
        levels = {}
        for pin, node in pins.items():
            if node in ("0", "vdd_drv"):
                levels[pin] = 0 if node == "0" else 1
            elif run["levels"][node] is None:
                raise CheckError(f"{case.name}: {name} {pin} is between the rails at the span's start")
            else:
                levels[pin] = run["levels"][node]
        edges = {pin: run["edges"].get(node, []) for pin, node in pins.items()}
        energies = event_sum(name, library[cell], tables, leakage, edges,
                             {pin: loads.get(node, 0.0) for pin, node in pins.items()}, levels, start, stop, vdd)
        for kind, value in energies.items():
            total[kind] += value / (stop - start)
        by_instance[name] = sum(energies.values()) / (stop - start)
    total["total"] = sum(total.values())
    return total, by_instance


def sta_script(case, lib_path, verilog, header, slews, module):
    scale, cap = header.time_scale, header.cap_scale
    inputs, outputs = design_ports(module)
    lines = [f"read_liberty {lib_path}", f"read_verilog {verilog}", f"link_design {case.design}"]
    for port, phase in case.clocks.items():
        rise = phase * PERIOD / scale
        lines.append(f"create_clock -name {port} -period {PERIOD / scale:g} -waveform {{{rise:g} "
                     f"{rise + PERIOD / 2 / scale:g}}} [get_ports {port}]")
        if set(slews[port]) != {"rise", "fall"}:
            raise CheckError(f"{case.name}: clock {port} has no rise or fall at its pins")
        lines.append(f"set_clock_transition -rise {slews[port]['rise'] / scale:.6g} [get_clocks {port}]")
        lines.append(f"set_clock_transition -fall {slews[port]['fall'] / scale:.6g} [get_clocks {port}]")
    if not case.clocks:
        lines.append(f"create_clock -name virtual -period {PERIOD / scale:g}")
    for port in inputs:
        if port in case.clocks:
            continue
        for sense, value in slews[port].items():
            lines.append(f"set_input_transition -{sense} {value / scale:.6g} [get_ports {port}]")
    for port, value in case.loads.items():
        lines.append(f"set_load {value / cap:.6g} [get_ports {{{port}}}]")
    for port, (moves, duty) in activities(case).items():
        lines.append(f"set_power_activity -input_ports {port} -activity {moves:.6g} -duty {duty:.6g}")
    lines += ["report_power -digits 6", ""]
    return "\n".join(lines)


def design_total(report):
    """(internal, switching, leakage, total) of the Total row of report_power, in watts."""
    if sta.warnings(report):
        raise CheckError("OpenSTA warned: " + "; ".join(sta.warnings(report)))
    rows = TOTAL.findall(report)
    if len(rows) != 1:
        raise CheckError(f"OpenSTA reported {len(rows)} Total rows, not 1")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError as error:
        raise CheckError(f"OpenSTA's Total row is garbled: {error}") from error
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def error_of(sta_value, spice_value):
    """Relative error of a figure against ngspice's average power, and whether it lies within 10 %."""
    if not spice_value > 0.0:
        raise CheckError(f"ngspice power {spice_value!r} is not a power")
    share = abs(sta_value - spice_value) / spice_value
    return share, share <= LIMIT


def missing_parts(module, library, power):
    """Why a case cannot run on a library: a cell it lacks, or a cell written without output power."""
    needed = sorted({entry["type"] for entry in module["cells"].values()})
    lacking = [cell for cell in needed if cell not in library]
    if lacking:
        return f"the library holds no {', '.join(lacking)}"
    bare = [cell for cell in needed if not any(key[1] for key in power[cell][0])]
    if bare:
        return f"the library holds {', '.join(bare)} without output power"
    return None


INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", re.M)


def lacking(case, library, lib_path):
    """Why Yosys cannot make the case's netlist on a library, or None: a mapped design needs a flip-flop and a
    clock gate of the library, a written one every cell it instantiates."""
    if case.mapped:
        try:
            flops, gates = mapping.library_cells(lib_path)
        except mapping.CheckError as error:
            # a library that parsed here and holds neither kind
            if not library:
                raise CheckError(str(error)) from error
            flops = gates = []
        if not flops or not gates:
            return "the library holds no flip-flop and clock gate to map the register onto"
        return None
    try:
        named = sorted(set(INSTANCE.findall((DESIGNS / f"{case.design}.v").read_text())))
    except OSError as error:
        raise CheckError(f"cannot read the design {case.design}: {error}") from error
    if not named:
        raise CheckError(f"the design {case.design} instantiates no cell")
    missing = [cell for cell in named if cell not in library]
    return f"the library holds no {', '.join(missing)}" if missing else None


def run_case(case, corner, header, lib_path, yosys, sta_command, library, folder):
    """The case's row, or {"case", "corner", "not_run": reason} where the library cannot carry it."""
    reason = lacking(case, library, lib_path)
    if reason:
        return {"case": case, "corner": corner.name, "not_run": reason}
    verilog, module = elaborate(yosys, lib_path, case, folder)
    held = sorted({entry["type"] for entry in module["cells"].values()} & set(library))
    power = cell_power(lib_path, held)
    reason = missing_parts(module, library, power)
    if reason:
        return {"case": case, "corner": corner.name, "not_run": reason}
    cells = instances(module, library)
    run = spice_run(case, corner, header, module, library)
    tables, by_instance = table_sum(case, module, library, power, run, corner.vdd)
    try:
        reported = design_total(sta.run(sta_command, sta_script(case, lib_path, verilog, header, run["slews"],
                                                                module)))
    except sta.StaError as error:
        raise CheckError(f"{case.name}: {error}") from error
    share, inside = error_of(reported["total"], run["power"])
    table_share, _ = error_of(tables["total"], run["power"])
    return {"case": case, "corner": corner.name, "spice": run["power"], "sta": reported, "tables": tables,
            "share": share, "inside": inside, "table_share": table_share, "by_instance": by_instance,
            "cells": ", ".join(f"{name} {cell}" for name, cell, _ in cells)}


def report_lines(rows, title, text):
    lines = [f"# {title}", "", text, "",
             "| corner | design | port activities (transitions a cycle, duty) | ngspice (uW) | OpenSTA internal, switching, leakage (uW) | "
             "OpenSTA total (uW) | error | tables over the events (uW) | error | result |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in [row for row in rows if "not_run" not in row]:
        reported = row["sta"]
        shown = ", ".join(f"{port} {moves:.3g} {duty:.3g}" for port, (moves, duty) in sorted(activities(row["case"]).items()))
        lines.append(f"| {row['corner']} | {row['case'].name} | {shown} | "
                     f"{row['spice'] * 1e6:.4f} | {reported['internal'] * 1e6:.4f}, "
                     f"{reported['switching'] * 1e6:.4f}, {reported['leakage'] * 1e6:.5f} | "
                     f"{reported['total'] * 1e6:.4f} | {row['share'] * 100:.2f} % | "
                     f"{row['tables']['total'] * 1e6:.4f} | {row['table_share'] * 100:.2f} % | "
                     f"{'pass' if row['inside'] else 'listed miss' if row['case'].listed else 'FAIL'} |")
    for row in [row for row in rows if "not_run" in row]:
        lines += ["", f"{row['case'].name} at {row['corner']}: not run, since {row['not_run']} (signoff/pending)."]
    misses = [row for row in rows if "not_run" not in row and not row["inside"]]
    for row in misses:
        whose = ("the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or "
                 "activity propagation" if row["table_share"] <= LIMIT else
                 "the tables summed over the events miss as well, so the miss is the library's")
        lines += ["", f"{row['case'].name} at {row['corner']}: OpenSTA {row['share'] * 100:.2f} % off ngspice, the "
                      f"tables over the events {row['table_share'] * 100:.2f} %; {whose}."]
    return lines


def check(name, cases, title, text, argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m checks.{name}")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"))
    parser.add_argument("--corners", default=str(ROOT / "config" / "corners.toml"))
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    # the worker moves into its run folder, so paths are taken from here first
    plan, corners_path, root = (Path(value).resolve() for value in (arguments.plan, arguments.corners, arguments.root))
    try:
        yosys, sta_command = shutil.which("yosys"), shutil.which("sta")
        if yosys is None or sta_command is None:
            raise CheckError(f"no {'yosys' if yosys is None else 'sta'} on PATH")
        header = read_header(open_kit().liberty())
        corners = load_corners(corners_path)
        libraries = []
        for corner_name, _, _ in plans.read(plan):
            corner = corners[corner_name]
            lib_path = root / "build" / "lib" / corner.name / f"{corner.library}.lib"
            libraries.append((corner, lib_path, library_cells(lib_path)))
        if not libraries:
            raise CheckError(f"{plan} names no corner")
        listed_rows(cases, PENDING)
        engine.start_worker(root, name)
        rows = []
        for corner, lib_path, library in libraries:
            for case in cases:
                with tempfile.TemporaryDirectory() as folder:
                    rows.append(run_case(case, corner, header, lib_path, yosys, sta_command, library, folder))
        path = root / "build" / "checks" / f"{name}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(report_lines(rows, title, text)) + "\n")
    except Exception as error:
        print(f"{name}: ERROR: {error}")
        return 2
    lines, code = outcome(name, rows)
    print("\n".join(lines))
    return code


def listed_rows(cases, pending):
    """Every listed case's key stands in the pending list; a missing list or key fails."""
    try:
        standing = pending_keys(pending)
    except PendingError as error:
        raise CheckError(str(error)) from error
    unlisted = sorted({case.listed for case in cases if case.listed} - standing)
    if unlisted:
        raise CheckError(f"{', '.join(unlisted)} is no row of {pending}")


def outcome(name, rows):
    """Printed lines and exit code of the rows: a case that misses fails, but for a listed one; no case run is an
    error."""
    lines = [f"{name}: not run: {row['case'].name} at {row['corner']}, since {row['not_run']}"
             for row in rows if "not_run" in row]
    rows_run = [row for row in rows if "not_run" not in row]
    if not rows_run:
        return lines + [f"{name}: ERROR: no case ran"], 2
    for row in rows_run:
        if row["case"].listed and not row["inside"]:
            lines.append(f"{name}: listed miss: {row['case'].name} at {row['corner']}: OpenSTA "
                         f"{row['share'] * 100:.2f} % off ngspice, the tables over the events "
                         f"{row['table_share'] * 100:.2f} % ({row['case'].listed})")
        elif row["case"].listed:
            lines.append(f"{name}: {row['case'].name} at {row['corner']} passes; its row {row['case'].listed} can go")
    failed = [row for row in rows_run if not row["inside"] and not row["case"].listed]
    for row in failed:
        lines.append(f"{name}: FAIL: {row['case'].name} at {row['corner']}: OpenSTA {row['share'] * 100:.2f} % off "
                     f"ngspice, the tables over the events {row['table_share'] * 100:.2f} %")
    gated = [row for row in rows_run if not row["case"].listed]
    if not gated:
        return lines + [f"{name}: ERROR: only listed cases ran"], 2
    worst = max(gated, key=lambda row: row["share"])
    lines.append(f"{name}: {len(rows_run)} runs, worst {worst['share'] * 100:.2f} % ({worst['case'].name} at "
                 f"{worst['corner']}); limit 10 %: {'FAIL' if failed else 'PASS'}")
    return lines, 1 if failed else 0


TEXT = ("Each design runs in ngspice for 64 clock cycles of 4 ns behind bare sg13g2_buf_2 port drivers, and the "
        "cells' own supply power is averaged over them. OpenSTA reads only our library of the corner, with the "
        "clocks' transitions and the other ports' slews measured at the cells' pins in that run, the same loads, and "
        "each non-clock input port's transitions a cycle and duty set with set_power_activity from the same "
        "stimulus; it propagates the rest. Beside it, the library's tables summed over the edges that ngspice "
        "showed at every cell pin, each at its own slew, load and state. The bound, 10 %, is on OpenSTA's total.")


def main(argv=None):
    return check("design_power", CASES, "Design power against ngspice", TEXT, argv)


if __name__ == "__main__":
    sys.exit(main())
