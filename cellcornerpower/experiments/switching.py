from .. import decks, engine
from ..cells import CellError, evaluate, matching_state, parse_expression, predicted_outputs
from ..measure import (STATE_TOLERANCE, MeasureError, edge, input_edge, level, mean_between, settled, value_at,
                       window_energy)

SPACING_RETRIES = 2         # a window of RESET_B to Q at cold and 2,507 ps did not settle in twice the spacing
# A quiet window, one whose edge leaves the outputs still, draws a peak of a few hundred nA at the slowest slews,
# and its tail above leakage decays over tens of ns (1 to 7 nA at 8 to 16 ns on D of sg13g2_dfrbp_1 in reset,
# 2.5 ns). The solver's current at a window's end, a breakpoint after long quiet steps, is itself off by some nA
# (-9.3 nA at the end of a quiet window of RESET_B to Q at cold, 0.6 nA 1.5 ns before). A window whose end current
# lies within 10 nA of leakage has settled: that tail carries at most 0.1 fJ into a 8 ns window, a fifth of the
# 0.5 fJ bound of the unseen-point check. Windows with a peak above 1 uA meet the 1 % of their peak first.
SETTLE_FLOOR = 10e-9


def first_spacing(slew, load):
    """Stimulus spacing from the slowest expected edge: driver chain, input slew and output settling."""
    return 0.6e-9 + 3.0 * slew + 20e-9 / 1e-12 * load


def _voltage(vectors, pin):
    return vectors[pin.lower()]


def run_windows(cell, corner, header, sequence, drivers, loads, slew, leakage, title="switching",
                spacing=None, loaded=None, probes=(), floor=SETTLE_FLOOR):
    """Run a sequence and measure every window of its steps; doubles the spacing if a window is unsettled, at most
    SPACING_RETRIES times.

    The deck text depends only on the driver rungs, so points that share them reuse the loaded deck and
    differ by alterparam (shaping capacitors, loads and spacing).
    """
    spacing = spacing or first_spacing(slew, max(loads.values()))
    deck = engine.render_sequence(cell, corner, sequence, drivers, {out: 1e-15 for out in cell.outputs}, 1e-9,
                                  title, probes)
    params = {f"cs_{pin.lower()}": driver.cs for pin, driver in drivers.items()}
    params.update({f"cl_{out.lower()}": value for out, value in loads.items()})
    for attempt in range(SPACING_RETRIES + 1):
        vectors = engine.simulate(deck, spacing, sequence.starts[-1], params, loaded)
        windows, unsettled = measure_windows(cell, corner, header, sequence, vectors, spacing, loads, leakage,
                                             floor)
        if not unsettled:
            return windows, spacing, vectors
        spacing *= 2.0
    raise MeasureError(f"{cell.name} {title}: windows {unsettled} unsettled at a spacing of {spacing / 2:.3g} s")


def measure_windows(cell, corner, header, sequence, vectors, spacing, loads, leakage, floor=SETTLE_FLOOR):
    """Energy, edges and end levels of every window; leakage is the list of the cell's states with their power.
    A window has settled once its supply current lies within 1 % of its peak or within floor amperes of the
    leakage.

    Each window's end levels are compared with the levels that the cell's function predicts, so a lost edge in a
    lead-in fails the run instead of booking the figure under another state.
    """
    if leakage is None:
        raise MeasureError(f"{cell.name}: no leakage figure given for the windows")
    vdd = corner.vdd
    time = vectors["time"]
    charge = vectors["qt_vdd"]
    current = vectors["vp#branch"]
    steps = sequence.all_steps
    times = decks.step_times(sequence, spacing)
    # the tran command carries the stop time to seven digits
    if time[-1] < times[-1] * (1.0 - 1e-6):
        raise MeasureError(f"{cell.name}: data end at {time[-1]:.4g} s, before the last window's stop "
                           f"{times[-1]:.4g} s")
    times[-1] = min(times[-1], float(time[-1]))
    predicted = predicted_outputs(cell, sequence)
    levels = dict(sequence.initial)
    windows = []
    unsettled = []
    first = len(sequence.lead)
    for index, step in enumerate(steps):
        start, stop = times[index], times[index + 1]
        changed = {pin: ("rise" if value else "fall") for pin, value in step.items() if levels[pin] != value}
        levels.update(step)
        window = {"step": index - first, "lead": index < first, "start": start, "stop": stop,
                  "changed": changed, "pins": {}, "outputs": {}}
        for pin, sense in changed.items():
            t_mid, pin_slew = input_edge(time, _voltage(vectors, pin), vdd, sense == "rise", start, stop, header)
            window["pins"][pin] = {"t": t_mid, "slew": pin_slew}
        end_levels = dict(levels)
        for out in cell.outputs:
            wave = _voltage(vectors, out)
            before, after = value_at(time, wave, start), value_at(time, wave, stop)
            level_before, level_after = level(before, vdd), level(after, vdd)
            if level_after is None:
                unsettled.append(index)
            entry = {"v_start": before, "v_stop": after, "sense": None}
            if level_before is not None and level_after is not None and level_before != level_after:
                entry["sense"] = "rise" if level_after else "fall"
                entry["t"], entry["slew"] = edge(time, wave, vdd, level_after == 1, start, stop, header)
            window["outputs"][out] = entry
            end_levels[out] = level_after
            expected = predicted[index][out]
            if expected is None and index >= first and cell.pins[out].get("function", cell.pins[out].get(
                    "state_function")):
                raise CellError(f"{cell.name} {title_of(sequence)}: {out} unknown after the lead-in")
            if expected is not None and level_after is not None and level_after != expected:
                raise MeasureError(f"{cell.name}: {out} ends window {index} at {after:.3f} V, where the function "
                                   f"gives {expected}")
        window["levels"] = end_levels
        leak_w = 0.0
        if None not in end_levels.values():
            whens = [state["when"] for state in leakage]
            leak_w = leakage[matching_state(whens, end_levels)]["supply_power"]
        else:
            unsettled.append(index)
        if not settled(time, current, start, stop, leak_w / vdd, floor):
            unsettled.append(index)
        load_changes = [(loads[out], window["outputs"][out]["v_start"], window["outputs"][out]["v_stop"])
                        for out in cell.outputs]
        window["energy"] = window_energy(time, charge, start, stop, vdd, leak_w, load_changes)
        window["leakage"] = leak_w
        window["input_charge"] = {pin: (value_at(time, vectors[f"qt_{pin.lower()}"], stop)
                                        - value_at(time, vectors[f"qt_{pin.lower()}"], start)) * 1e-15
                                  for pin in cell.inputs}
        windows.append(window)
    return windows, sorted(set(unsettled))


def title_of(sequence):
    return " ".join(f"{pin}={value}" for pin, value in sequence.initial.items())


def stored_state_ok(cell, vectors, vdd, start, stop, when=None, inputs=None):
    """Outputs and listed storage nodes at the end of a hold that miss a rail by more than 1 % of VDD, or outputs
    whose levels do not satisfy the state's when string; {name: voltage}."""
    bad = {}
    outputs = {}
    for name in cell.outputs + [f"xdut.{node}".lower() for node in cell.storage]:
        wave = vectors[name.lower()]
        voltage = mean_between(vectors["time"], wave, start, stop)
        found = level(voltage, vdd, STATE_TOLERANCE)
        if found is None:
            bad[name] = voltage
        elif name in cell.outputs:
            outputs[name] = (found, voltage)
    if when is not None and not bad:
        levels = dict(inputs, **{name: found for name, (found, _) in outputs.items()})
        if not evaluate(parse_expression(when), levels):
            bad.update({name: voltage for name, (_, voltage) in outputs.items()})
    return bad
