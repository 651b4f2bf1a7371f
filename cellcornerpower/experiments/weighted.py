import re
from dataclasses import dataclass

from .. import decks, engine
from ..cells import CellError, Sequence, _sequence, predicted_outputs
from ..drivers import LADDER, SIDE_RUNG
from ..measure import MeasureError, NoCrossing, crossing, level, value_at
from ..weighted import clock_weight, data_weight, figures
from .power_check import source_points

PERIOD = 10e-9              # clock period of the experiment; two of them make T_fin
CHECK_STEP = 10e-12         # largest step of the check deck, whose .measure integ sums the saved points
RESULT = re.compile(r"^(?:stdout\s+)?(\w+)\s*=\s*([-+0-9.eE]+)")
ROLES = {"clock": "clock", "data": "data"}       # other pins are held and carry no weight


@dataclass
class Options:
    alpha: float = 0.25         # complete transitions (0 to 1 to 0) per clock cycle
    taper: float = 3.6
    diffusion: float = 1.0
    stages: int = 4
    period: float = PERIOD

    @property
    def w_c(self):
        return clock_weight(self.taper, self.diffusion, self.stages)

    @property
    def w_d(self):
        return data_weight(self.alpha)


def experiment(cell, period):
    """The cell description's weighted sequence: a lead-in, then two clock periods whose steps fall at the shares
    of a period that the description gives, every node ending where it started."""
    entry = cell.raw.get("weighted")
    if not isinstance(entry, dict):
        raise CellError(f"{cell.name}: no [weighted] experiment in the description")
    sequence = _sequence(entry, cell.pins, f"{cell.name} weighted")
    shares = entry.get("shares")
    if not isinstance(shares, list) or len(shares) != len(sequence.steps) or abs(sum(shares) - 2.0) > 1e-9:
        raise CellError(f"{cell.name} weighted: one share of a period per step, two periods in all")
    levels = dict(sequence.initial)
    for step in sequence.lead:
        levels.update(step)
    start = dict(levels)
    for step in sequence.steps:
        levels.update(step)
    predicted = predicted_outputs(cell, sequence)
    before = predicted[len(sequence.lead) - 1] if sequence.lead else None
    if levels != start or before is None or predicted[-1] != before or None in before.values():
        raise CellError(f"{cell.name} weighted: the inputs and outputs must end where the lead-in left them")
    weights = [0.5] * len(sequence.lead) + list(shares)
    return Sequence(sequence.initial, sequence.lead, sequence.steps, weights), entry


def roles(cell):
    """Monitored pins and their kind: the clock and data inputs; async and scan pins are held."""
    found = {pin: ROLES[cell.pins[pin].get("role")] for pin in cell.inputs if cell.pins[pin].get("role") in ROLES}
    if "clock" not in found.values():
        raise CellError(f"{cell.name}: no clock pin to weight")
    return found


def gains(cell, options):
    """Gain of each input monitor into qt_weighted: 0.5 w_c on the clock, 0.5 w_d on the data."""
    weight = {"clock": options.w_c, "data": options.w_d}
    return {pin: 0.5 * weight[kind] for pin, kind in roles(cell).items()}


def _span(sequence, period):
    times = decks.step_times(sequence, period)
    return times[len(sequence.lead)], times[-1]


def spec_delays(cell, sequence, vectors, period, header, vdd):
    """Clock-to-output delays of the clock arc's booked output over the measured steps (T_spec is their mean)."""
    clock = next(pin for pin, kind in roles(cell).items() if kind == "clock")
    arc = next((a for a in cell.arcs if a.related_pin == clock), None)
    if arc is None:
        raise CellError(f"{cell.name}: no arc from {clock} for T_spec")
    out = arc.book
    time = vectors["time"]
    times = decks.step_times(sequence, period)
    found = []
    for index in range(len(sequence.lead), len(sequence.all_steps)):
        start, stop = times[index], times[index + 1]
        before, after = level(value_at(time, vectors[out.lower()], start), vdd), level(
            value_at(time, vectors[out.lower()], stop), vdd)
        if clock not in sequence.all_steps[index] or before is None or after is None or before == after:
            continue
        rising_clock = sequence.all_steps[index][clock] == 1
        sense = "rise" if after else "fall"
        try:
            t_in = crossing(time, vectors[clock.lower()],
                            header.threshold(f"input_threshold_pct_{'rise' if rising_clock else 'fall'}") * vdd,
                            rising_clock, start, stop)
            t_out = crossing(time, vectors[out.lower()], header.threshold(f"output_threshold_pct_{sense}") * vdd,
                             sense == "rise", start, stop)
        except NoCrossing as error:
            raise MeasureError(f"{cell.name} weighted: {error}") from error
        found.append({"output": out, "edge": sense, "delay": t_out - t_in})
    if not found:
        raise MeasureError(f"{cell.name} weighted: no output edge after a {clock} edge")
    return found


def weighted_run(cell, corner, header, options):
    """The weighted switching experiment of the paper (section 4): the charge on qt_weighted over two clock
    periods, each monitor's charge on its own node, and T_spec from the same run."""
    sequence, _ = experiment(cell, options.period)
    extra = cell.raw.get("netlist")
    netlist, ports = engine.stage_netlist([cell.name, "sg13g2_inv_1"], engine.REPOSITORY / extra if extra else None)
    weights = gains(cell, options)
    buffer = LADDER[SIDE_RUNG][0]
    deck = decks.render("weighted.sp.j2", cell=cell, corner=corner, netlist=netlist, options=engine.SPICE_OPTIONS,
                        period=f"{options.period:.6e}", lead=f"{decks.LEAD:.6e}",
                        source_ramp=f"{decks.SOURCE_RAMP:.6e}",
                        drivers=[{"name": pin, "pwl": decks.pwl(sequence, pin), "buffer": buffer}
                                 for pin in cell.inputs],
                        monitored=[{"name": pin, "gain": f"{gain:.9g}"} for pin, gain in weights.items()],
                        outputs=cell.outputs, ports=engine.cell_ports(cell, ports[cell.name]))
    vectors = engine.simulate(deck, options.period, sequence.starts[-1], hold=0.2e-9)
    start, stop = _span(sequence, options.period)
    time = vectors["time"]
    if float(time[-1]) < stop:
        raise MeasureError(f"{cell.name} weighted: vectors end before the experiment")

    def charge(node):
        return (value_at(time, vectors[node], stop) - value_at(time, vectors[node], start)) * 1e-15

    delays = spec_delays(cell, sequence, vectors, options.period, header, corner.vdd)
    t_spec = sum(entry["delay"] for entry in delays) / len(delays)
    q_sw = charge("qt_weighted")
    parts = {"supply": charge("qt_supply")}
    parts.update({pin: charge(f"qt_{pin.lower()}") for pin in weights})
    result = {"q_sw": q_sw, "t_fin": stop - start, "t_spec": t_spec, "delays": delays, "charges": parts,
              "gains": weights, "roles": roles(cell), "w_c": options.w_c, "w_d": options.w_d,
              "driver": buffer, "load": "4 sg13g2_inv_1 inputs on each output"}
    result.update(figures(corner.vdd, q_sw, stop - start, t_spec))
    return result


def spec_measures(cell, sequence, times, header, vdd):
    """.measure trig/targ lines of each clock-to-output delay of the experiment, by the cell's function."""
    clock = next(pin for pin, kind in roles(cell).items() if kind == "clock")
    arc = next((a for a in cell.arcs if a.related_pin == clock), None)
    if arc is None:
        raise CellError(f"{cell.name}: no arc from {clock} for T_spec")
    out = arc.book
    padded = Sequence(sequence.initial, [{}] + sequence.lead, sequence.steps)
    predicted = predicted_outputs(cell, padded)
    lines, names = [], []
    for index in range(len(sequence.lead), len(sequence.all_steps)):
        step = sequence.all_steps[index]
        before, after = predicted[index][out], predicted[index + 1][out]
        if clock not in step or before is None or after is None or before == after:
            continue
        edge = "rise" if step[clock] else "fall"
        sense = "rise" if after else "fall"
        name = f"d{index}"
        lines.append(f".measure tran {name} trig v({clock.lower()}) "
                     f"val={header.threshold(f'input_threshold_pct_{edge}') * vdd:.6g} td={times[index]:.6e} "
                     f"{edge}=1 targ v({out.lower()}) val={header.threshold(f'output_threshold_pct_{sense}') * vdd:.6g} "
                     f"td={times[index]:.6e} {sense}=1")
        names.append(name)
    if not names:
        raise CellError(f"{cell.name} weighted: no output edge after a {clock} edge")
    return lines, names


def check_run(cell, corner, header, options):
    """The same experiment in a deck of its own, each monitor integrated by .measure integ over the two periods
    and each clock-to-output delay measured by trig and targ: {"supply": C, pin: absolute input charge in C,
    "t_spec": s}, no weighting."""
    sequence, _ = experiment(cell, options.period)
    extra = cell.raw.get("netlist")
    netlist, ports = engine.stage_netlist([cell.name, "sg13g2_inv_1"], engine.REPOSITORY / extra if extra else None)
    times = decks.step_times(sequence, options.period)
    start, stop = _span(sequence, options.period)
    span = f"from={start:.6e} to={stop:.6e}"
    measures = [f".measure tran q_supply integ i(Vcell) {span}"]
    measures += [f".measure tran q_{pin.lower()} integ v(a_{pin}) {span}" for pin in roles(cell)]
    delay_lines, delay_names = spec_measures(cell, sequence, times, header, corner.vdd)
    measures += delay_lines
    deck = decks.render("weighted_check.sp.j2", cell=cell, corner=corner, netlist=netlist,
                        options=engine.SPICE_OPTIONS, outputs=cell.outputs,
                        drivers=[{"name": pin, "points": source_points(sequence, pin, times, corner.vdd),
                                  "buffer": LADDER[SIDE_RUNG][0]} for pin in cell.inputs],
                        measures=measures, ports=engine.cell_ports(cell, ports[cell.name]))
    spice = engine.session()
    spice.load(deck)
    first = len(spice.lines)
    spice.run(f"tran {CHECK_STEP:.3e} {stop + 0.2e-9:.6e}")
    found = {}
    for line in spice.lines[first:]:
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    wanted = ["q_supply"] + [f"q_{pin.lower()}" for pin in roles(cell)] + delay_names
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"{cell.name} weighted check: no result for {', '.join(missing)}")
    result = {"supply": found["q_supply"]}
    result.update({pin: found[f"q_{pin.lower()}"] for pin in roles(cell)})
    result["t_spec"] = sum(found[name] for name in delay_names) / len(delay_names)
    return result
