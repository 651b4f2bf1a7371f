import re

from .. import decks, engine
from ..cells import Sequence, evaluate, matching_state, parse_expression, predicted_outputs
from ..drivers import SIDE_RUNG, Driver
from ..measure import STATE_TOLERANCE, MeasureError, level
from .calibration import point_at
from .transition import senses

START = 1.0e-9              # first step of a check deck
RAMP = 20e-12               # ideal source edge ahead of the buffers
SETTLE = 1.0e-9             # a step lasts this, plus four slews, plus 25 ns per pF of its largest load
HOLD = 10e-6                # static hold of a leakage state
HOLD_STEP = 2e-9            # largest step of the hold, where gear lets the step grow
AVERAGE = 20e-9             # the hold's last 20 ns, ten of its largest steps
STEP = 10e-12              # largest step: .measure integ sums the saved points; 0.5 % off at 20 ps on a 30 ps edge
RESULT = re.compile(r"^(?:stdout\s+)?(\w+)\s*=\s*([-+0-9.eE]+)")


def chain(pin, driver):
    """Buffer stages from the ideal source to the shaping capacitor of one pin."""
    stages = []
    previous = f"s_{pin}"
    for index, name in enumerate(driver.pre):
        stages.append({"cell": name, "input": previous, "output": f"p{index}_{pin}"})
        previous = f"p{index}_{pin}"
    stages += [{"cell": driver.subckt, "input": previous, "output": f"d_{pin}"} for _ in range(driver.count)]
    return stages


def source_points(sequence, pin, times, vdd):
    value = sequence.initial[pin]
    points = [(0.0, value)]
    for index, step in enumerate(sequence.all_steps):
        if pin in step and step[pin] != value:
            points += [(times[index], value), (times[index] + RAMP, step[pin])]
            value = step[pin]
    return " ".join(f"{time:.6e} {share * vdd:.6g}" for time, share in points)


def run_check(cell, corner, title, sequence, drivers, loads, times, measures, stop=None, step=STEP, options=None):
    """Render and run one check deck; the .measure results by name. options replaces the simulator options."""
    extra = cell.raw.get("netlist")
    netlist, ports = engine.stage_netlist([cell.name], engine.REPOSITORY / extra if extra else None)
    pins = []
    for pin in cell.inputs:
        driver = drivers.get(pin) or Driver(SIDE_RUNG, 0.0)
        pins.append({"name": pin, "points": source_points(sequence, pin, times, corner.vdd),
                     "chain": chain(pin, driver), "cs": f"{driver.cs:.6e}"})
    deck = decks.render("power_check.sp.j2", cell=cell, corner=corner, title=title, netlist=netlist,
                        options=options or engine.SPICE_OPTIONS, pins=pins, loads=loads, measures=measures,
                        ports=engine.cell_ports(cell, ports[cell.name]))
    spice = engine.session()
    spice.load(deck)
    start = len(spice.lines)
    spice.run(f"tran {step:.3e} {stop or times[-1]:.6e}")
    found = {}
    for line in spice.lines[start:]:
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def state_levels(sequence, index, predicted):
    levels = dict(sequence.initial)
    for step in sequence.all_steps[:index + 1]:
        levels.update(step)
    levels.update(predicted[index])
    return levels


def hold_powers(cell, corner, hold=HOLD, options=None):
    """Power of every source at the end of a static hold after each leakage state's lead-in, by .measure avg;
    hold and options (the simulator's) may differ from the characterisation's for a second method."""
    found = []
    for when, sequence in cell.leakage:
        held = Sequence(sequence.initial, sequence.lead, [{}])
        times = [START + index * (SETTLE + 4 * 50e-12) for index in range(len(held.all_steps) + 1)]
        times[-1] = times[-2] + hold
        window = f"from={times[-1] - AVERAGE:.6e} to={times[-1]:.6e}"
        measures = [f".measure tran icell avg i(Vcell) {window}"]
        for pin in cell.inputs:
            measures += [f".measure tran i_{pin.lower()} avg i(Vi_{pin}) {window}",
                         f".measure tran v_{pin.lower()} avg v({pin.lower()}) {window}"]
        for out in cell.outputs:
            measures.append(f".measure tran v_{out.lower()} avg v({out.lower()}) {window}")
        results = run_check(cell, corner, f"leakage {when}", held,
                            {pin: Driver(SIDE_RUNG, 0.0) for pin in cell.inputs},
                            {out: 1e-15 for out in cell.outputs}, times, measures, times[-1] + 10e-12,
                            HOLD_STEP, options)
        levels = {pin: held.initial[pin] for pin in cell.inputs}
        for step in held.all_steps:
            levels.update(step)
        for out in cell.outputs:
            found_level = level(results[f"v_{out.lower()}"], corner.vdd, STATE_TOLERANCE)
            if found_level is None:
                raise MeasureError(f"{cell.name} leakage check '{when}': {out} not at a rail")
            levels[out] = found_level
        if not evaluate(parse_expression(when), levels):
            raise MeasureError(f"{cell.name} leakage check '{when}': the hold ended in {levels}")
        supply = corner.vdd * results["icell"]
        inputs = sum(results[f"v_{pin.lower()}"] * results[f"i_{pin.lower()}"] for pin in cell.inputs)
        found.append({"when": when, "levels": levels, "supply_power": supply, "power": supply + inputs})
    return found


def step_times(sequence, predicted, related, slew, load, measured):
    """Start of every step and the end of the last. A measured step, and one that moves an output, lasts SETTLE,
    four of its driven edge's slews and 25 ns per pF of the largest load; any other step only has to settle its
    input edge: the related pin's four slews, or four of a side rung's 50 ps."""
    times = [START]
    before = {}
    for index, step in enumerate(sequence.all_steps):
        after = predicted[index]
        moves = index in measured or None in after.values() or any(
            before.get(out) is None or before[out] != value for out, value in after.items())
        edge = slew if related in step else 50e-12
        times.append(times[-1] + SETTLE + 4 * edge + (25e-9 / 1e-12 * load if moves else 0.0))
        before = after
    return times


def edge_steps(sequence, pin, sense):
    """Indexes of the measured steps that make the pin's edge of this sense."""
    found = []
    previous = dict(sequence.initial)
    for index, step in enumerate(sequence.all_steps):
        changed = step.get(pin, previous[pin]) != previous[pin]
        rising = step.get(pin) == 1
        previous.update(step)
        if index >= len(sequence.lead) and changed and rising == (sense == "rise"):
            found.append(index)
    return found


def window_energies(cell, corner, sequence, drivers, loads, related, sense, slew, leakage):
    """Supply energy of every measured window whose step makes the related pin's edge of this sense, less the
    leakage of the state it ends in and the charge of every rising load: [(step, {output: edge}, energy)]."""
    predicted = predicted_outputs(cell, sequence)
    windows = edge_steps(sequence, related, sense)
    if not windows:
        raise MeasureError(f"{cell.name}: no {sense} edge of {related} in the check sequence")
    times = step_times(sequence, predicted, related, slew, max(loads.values()), windows)
    measures = []
    for index in windows:
        span = f"from={times[index]:.6e} to={times[index + 1]:.6e}"
        measures.append(f".measure tran q{index} integ i(Vcell) {span}")
        for out in cell.outputs:
            measures += [f".measure tran a{index}_{out.lower()} find v({out.lower()}) at={times[index]:.6e}",
                         f".measure tran b{index}_{out.lower()} find v({out.lower()}) at={times[index + 1]:.6e}"]
    # the run goes past the last window, so that a measure at its end has a point beyond it
    results = run_check(cell, corner, f"{related} {sense}", sequence, drivers, loads, times, measures,
                        times[-1] + 10e-12)
    whens = [state["when"] for state in leakage]
    found = []
    for index in windows:
        edges = {}
        charge = 0.0
        for out in cell.outputs:
            before, after = results[f"a{index}_{out.lower()}"], results[f"b{index}_{out.lower()}"]
            ends = level(after, corner.vdd, STATE_TOLERANCE)
            if ends is None or (predicted[index][out] is not None and ends != predicted[index][out]):
                raise MeasureError(f"{cell.name} check: {out} ends window {index} at {after:.3f} V, not at the "
                                   f"level {predicted[index][out]} of the function")
            if level(before, corner.vdd, STATE_TOLERANCE) == 1 - ends:
                edges[out] = "rise" if ends else "fall"
            charge += loads[out] * max(after - before, 0.0)
        state = leakage[matching_state(whens, state_levels(sequence, index, predicted))]
        energy = (corner.vdd * results[f"q{index}"] - state["supply_power"] * (times[index + 1] - times[index])
                  - corner.vdd * charge)
        found.append((index, edges, energy))
    return found


def arc_points(cell, corner, header, arc, variants, calibration, points, minimum, leakage):
    """Whole energy of every output edge that an arc's variants make at (slew, load) points, with that output at
    the load and every other output at the smallest load: [{output, related_pin, arc, variant, edge, slew, load,
    minimum, energy, edges, levels}], edges being every output's edge in the same window and levels the inputs
    and outputs just after the related pin's edge."""
    found = []
    for variant in variants:
        sequence = arc.variants[variant]
        predicted = predicted_outputs(cell, sequence)
        for sense in senses(arc):
            for slew in sorted({point[0] for point in points}):
                calibrated = point_at(calibration[(arc.related_pin, sense)], slew)
                drivers = {arc.related_pin: Driver(calibrated["rung"], calibrated["cs"])}
                for load in [point[1] for point in points if point[0] == slew]:
                    # two outputs at the smallest load make one deck, whichever is the target
                    runs = {}
                    for target in arc.outputs:
                        loads = {out: (load if out == target else minimum) for out in cell.outputs}
                        key = tuple(sorted(loads.items()))
                        if key not in runs:
                            runs[key] = window_energies(cell, corner, sequence, drivers, loads, arc.related_pin,
                                                        sense, slew, leakage)
                        for index, edges, energy in runs[key]:
                            if target not in edges:
                                continue
                            found.append({"output": target, "related_pin": arc.related_pin, "arc": arc.name,
                                          "variant": variant, "edge": edges[target], "slew": slew, "load": load,
                                          "minimum": minimum, "energy": energy, "edges": edges,
                                          "levels": state_levels(sequence, index, predicted)})
    return found


def edge_state(cell, sequence, index):
    """Levels of the inputs and outputs just before step index, by the cell's function."""
    padded = Sequence(sequence.initial, [{}] + sequence.lead, sequence.steps)
    levels = dict(sequence.initial)
    for step in sequence.all_steps[:index]:
        levels.update(step)
    outputs = predicted_outputs(cell, padded)[index]
    if None in outputs.values():
        raise MeasureError(f"{cell.name}: outputs unknown before step {index}")
    levels.update(outputs)
    return levels


def hidden_points(cell, corner, header, pin, sense, calibration, slew, leakage):
    """Supply energy of the first edge of this sense on a pin in the steps of each hidden-power state that measures
    it, at one slew with the outputs at the smallest load, each by its own deck: [{pin, when, sense, slew, energy,
    levels}], levels being the state before the edge, from the cell's function."""
    entries = [entry for entry in cell.hidden if entry.pin == pin and sense not in entry.booked]
    if not entries:
        raise MeasureError(f"{cell.name}: no hidden-power state measures {pin} {sense}")
    calibrated = point_at(calibration[(pin, sense)], slew)
    drivers = {pin: Driver(calibrated["rung"], calibrated["cs"])}
    minimum = header.grid("delay", 2)[0] * header.cap_scale
    found = []
    for entry in entries:
        index, edges, energy = window_energies(cell, corner, entry.sequence, drivers,
                                               {out: minimum for out in cell.outputs}, pin, sense, slew, leakage)[0]
        if edges:
            raise MeasureError(f"{cell.name} hidden {pin} {sense} '{entry.when}': {', '.join(edges)} moved")
        found.append({"pin": pin, "when": entry.when, "sense": sense, "slew": slew, "energy": energy,
                      "levels": edge_state(cell, entry.sequence, index)})
    return found
