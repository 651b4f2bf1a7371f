from .. import decks, engine
from ..cells import Sequence
from ..drivers import Driver
from ..measure import MeasureError, mean_between
from .switching import stored_state_ok

LEAD_SPACING = 1.0e-9
HOLD = 10e-6
HOLD_STEP = 2e-9
AVERAGE = 1.0e-9


def leakage_states(cell, corner, header, kit_root=None):
    """Mean supply current over the last nanosecond of a static hold after each state's lead-in."""
    results = []
    loads = {out: 1e-15 for out in cell.outputs}
    for when, sequence in cell.leakage:
        held = Sequence(sequence.initial, sequence.lead, [{}])
        deck = engine.render_sequence(cell, corner, held, {pin: Driver(1, 0.0) for pin in cell.inputs}, loads,
                                      LEAD_SPACING, f"leakage {when}", probes=cell.storage)
        vectors = engine.simulate(deck, LEAD_SPACING, held.starts[-1], step=HOLD_STEP, hold=HOLD)
        stop = float(vectors["time"][-1])
        bad = stored_state_ok(cell, vectors, corner.vdd, stop - AVERAGE, stop)
        if bad:
            described = ", ".join(f"{name} at {value:.3f} V" for name, value in bad.items())
            raise MeasureError(f"{cell.name} leakage state '{when}': not at a rail after the hold ({described})")
        current = mean_between(vectors["time"], vectors["vp#branch"], stop - AVERAGE, stop)
        results.append({"when": when, "current": current, "power": current * corner.vdd})
    return results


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
