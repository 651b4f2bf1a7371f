from .. import decks, engine
from ..cells import Sequence
from ..drivers import SIDE_RUNG, Driver
from ..measure import MeasureError, mean_between
from .switching import stored_state_ok

LEAD_SPACING = 1.0e-9
HOLD = 10e-6
HOLD_STEP = 2e-9
AVERAGE = 1.0e-9


def leakage_states(cell, corner, header, kit_root=None):
    """Mean power of every source over the last nanosecond of a static hold after each state's lead-in: the cell's
    supply and the DC power delivered into each input pin."""
    results = []
    loads = {out: 1e-15 for out in cell.outputs}
    for when, sequence in cell.leakage:
        held = Sequence(sequence.initial, sequence.lead, [{}])
        deck = engine.render_sequence(cell, corner, held, {pin: Driver(SIDE_RUNG, 0.0) for pin in cell.inputs}, loads,
                                      LEAD_SPACING, f"leakage {when}", probes=cell.storage)
        vectors = engine.simulate(deck, LEAD_SPACING, held.starts[-1], step=HOLD_STEP, hold=HOLD)
        stop = float(vectors["time"][-1])
        inputs = dict(held.initial)
        for step in held.all_steps:
            inputs.update(step)
        bad = stored_state_ok(cell, vectors, corner.vdd, stop - AVERAGE, stop, when, inputs)
        if bad:
            described = ", ".join(f"{name} at {value:.3f} V" for name, value in bad.items())
            raise MeasureError(f"{cell.name} leakage state '{when}': not at a rail or not in its state after the "
                               f"hold ({described})")
        results.append(source_powers(cell, corner, vectors, stop - AVERAGE, stop, when))
    return results


def source_powers(cell, corner, vectors, start, stop, when):
    """Mean power of the cell's supply and of each input pin's branch (V times I) over [start, stop]."""
    time = vectors["time"]
    current = mean_between(time, vectors["vp#branch"], start, stop)
    inputs = {pin: mean_between(time, vectors[pin.lower()] * vectors[f"vin_{pin.lower()}#branch"], start, stop)
              for pin in cell.inputs}
    supply = current * corner.vdd
    return {"when": when, "current": current, "supply_power": supply, "input_power": inputs,
            "power": supply + sum(inputs.values())}


def operating_point(cell, corner, levels):
    """Node voltages and supply current of a bare DC operating point; kept to show why leakage never uses one."""
    netlist, ports = engine.stage_netlist([cell.name])
    deck = decks.render("operating_point.sp.j2", cell=cell, corner=corner, netlist=netlist, levels=levels,
                        outputs=cell.outputs, ports=engine.cell_ports(cell, ports[cell.name]))
    spice = engine.session()
    spice.load(deck)
    spice.command("op")
    problems = spice.errors()
    if problems:
        raise MeasureError("operating point failed: " + "; ".join(problems[:3]))
    found = {}
    for name in cell.outputs + [f"xdut.{node}" for node in cell.storage]:
        spice.command(f"let probe_value = v({name.lower()})")
        found[name] = spice.vector_value("probe_value")
    spice.command("let probe_value = i(vp)")
    found["i(vp)"] = spice.vector_value("probe_value")
    return found
