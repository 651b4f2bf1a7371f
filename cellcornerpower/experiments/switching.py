from .. import decks, engine
from ..cells import matching_state
from ..measure import MeasureError, edge, mean_between, input_edge, level, settled, value_at, window_energy

SPACING_RETRIES = 1


def first_spacing(slew, load):
    """Stimulus spacing from the slowest expected edge: driver chain, input slew and output settling."""
    return 0.6e-9 + 3.0 * slew + 20e-9 / 1e-12 * load


def _voltage(vectors, pin):
    return vectors[pin.lower()]


def run_windows(cell, corner, header, sequence, drivers, loads, slew, leakage=None, title="switching",
                spacing=None, loaded=None, probes=()):
    """Run a sequence and measure every window of its steps; doubles the spacing once if a window is unsettled.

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
        windows, unsettled = measure_windows(cell, corner, header, sequence, vectors, spacing, loads, leakage)
        if not unsettled:
            return windows, spacing, vectors
        spacing *= 2.0
    raise MeasureError(f"{cell.name} {title}: windows {unsettled} unsettled after doubling the spacing "
                       f"to {spacing / 2:.3g} s")


def measure_windows(cell, corner, header, sequence, vectors, spacing, loads, leakage=None):
    vdd = corner.vdd
    time = vectors["time"]
    charge = vectors["qt_vdd"]
    current = vectors["vp#branch"]
    steps = sequence.all_steps
    times = decks.step_times(sequence, spacing)
    times[-1] = float(time[-1])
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
        window["levels"] = end_levels
        leak_w = 0.0
        if leakage is not None and None not in end_levels.values():
            whens = [state["when"] for state in leakage]
            leak_w = leakage[matching_state(whens, end_levels)]["power"]
        elif leakage is not None:
            unsettled.append(index)
        if not settled(time, current, start, stop, leak_w / vdd):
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


def stored_state_ok(cell, vectors, vdd, start, stop):
    """Outputs and listed storage nodes at the end of a hold lie within 1 % of VDD of a rail."""
    from ..measure import STATE_TOLERANCE
    bad = {}
    for name in cell.outputs + [f"xdut.{node}".lower() for node in cell.storage]:
        wave = vectors[name.lower()]
        voltage = mean_between(vectors["time"], wave, start, stop)
        if level(voltage, vdd, STATE_TOLERANCE) is None:
            bad[name] = voltage
    return bad
