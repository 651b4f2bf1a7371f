import numpy as np

from .cells import Sequence, _names, evaluate, parse_expression, predicted_outputs
from .drivers import within

BOUND_SHARE = 0.05
BOUND_ENERGY = 0.5e-15
SENSES = ("rise", "fall")


class BookingError(ValueError):
    pass


def bound(energy):
    """The power bound of checks/power_unseen: 5 % of the energy or 0.5 fJ, whichever is larger."""
    return max(BOUND_SHARE * abs(energy), BOUND_ENERGY)


# HIDDEN ROWS

def hidden_rows(cell, results, pin):
    rows = sorted((r for key, r in results.items() if key.startswith(f"hidden-{pin}-")), key=lambda r: r["row"])
    whens = [entry.when for entry in cell.hidden if entry.pin == pin]
    for r in rows:
        found = [group["when"] for group in r["groups"]]
        if found != whens:
            raise BookingError(f"{cell.name} hidden {pin} row {r['row']}: states {found}, not {whens}")
    return rows


def measured_sense(rows, sense):
    """The sense whose index a table of this sense is written on: itself where measured in any state."""
    measured = [found for found in SENSES if found in rows[0]["index_slew"]]
    if not measured:
        raise BookingError("no sense measured in any state")
    return sense if sense in measured else measured[0]


def measured_energy(cell, rows, pin, when, sense):
    """Energies of one measured state and sense by row, with their index slews."""
    position = [entry.when for entry in cell.hidden if entry.pin == pin].index(when)
    entry = cell.hidden[[i for i, e in enumerate(cell.hidden) if e.pin == pin][position]]
    if sense in entry.booked:
        raise BookingError(f"{cell.name} {pin} {sense} in '{when}' is not measured")
    return ([r["index_slew"][sense] for r in rows], [r["groups"][position][sense] for r in rows])


def reference_at(cell, rows, pin, when, sense, slew):
    """Energy of a pin's edge in a measured state at a slew, linear between its index slews."""
    index, values = measured_energy(cell, rows, pin, when, sense)
    # an end point out of the ladder's reach is indexed by the slew measured at the pin in each run, so the arc's
    # and the hidden rows' first slews may differ within the calibration tolerance
    inside = index[0] <= slew <= index[-1] or within(slew, index[0]) or within(slew, index[-1])
    if not inside:
        raise BookingError(f"{cell.name} {pin} {sense}: slew {slew * 1e12:.2f} ps outside the hidden index")
    return float(np.interp(slew, index, values))


def hidden_tables(cell, results, pin):
    """Each when state of a pin with its rise and fall energy by row, before the extras that other edges book on
    it: a measured sense holds its own energy; a sense that moves an output, cannot occur, or whose extra another
    edge caused holds the energy of its reference state. {when: {sense: [by row]}}"""
    rows = hidden_rows(cell, results, pin)
    tables = {}
    for entry in [entry for entry in cell.hidden if entry.pin == pin]:
        tables[entry.when] = {}
        for sense in SENSES:
            if sense in entry.booked or sense in entry.caused:
                _, values = measured_energy(cell, rows, pin, entry.reference[sense], sense)
            else:
                _, values = measured_energy(cell, rows, pin, entry.when, sense)
            tables[entry.when][sense] = list(values)
    return rows, tables


# OUTPUT EVENTS

def related_sense(arc, edge):
    return edge if arc.sense == "both" else arc.sense


def event_state(cell, arc, variant, out, edge):
    """Levels just before the first step of a variant's measured part in which the related pin's edge moves the
    output with this edge."""
    sequence = arc.variants[variant]
    # an empty first step gives the outputs of the initial levels
    padded = predicted_outputs(cell, Sequence(sequence.initial, [{}] + sequence.lead, sequence.steps))
    sense = related_sense(arc, edge)
    levels = dict(sequence.initial)
    for index, step in enumerate(sequence.all_steps):
        before, after = padded[index], padded[index + 1]
        changed = arc.related_pin in step and step[arc.related_pin] != levels[arc.related_pin]
        rising = step.get(arc.related_pin) == 1
        if (index >= len(sequence.lead) and changed and rising == (sense == "rise") and before[out] is not None
                and after[out] is not None and after[out] != before[out] and after[out] == (edge == "rise")):
            return dict(levels, **before)
        levels.update(step)
    raise BookingError(f"{cell.name} {arc.name} variant {variant}: no {edge} of {out} on a {sense} of "
                       f"{arc.related_pin}")


def event_reference(cell, arc, variant, out, edge):
    """The reference state of an output event: the when of the related pin's hidden state that books the event."""
    levels = event_state(cell, arc, variant, out, edge)
    sense = related_sense(arc, edge)
    found = [entry for entry in cell.hidden if entry.pin == arc.related_pin
             and evaluate(parse_expression(entry.when), levels)]
    if len(found) != 1:
        raise BookingError(f"{cell.name} {arc.name}: the event state {levels} lies in {len(found)} hidden-power states "
                           f"of {arc.related_pin}, not one")
    entry = found[0]
    if entry.booked.get(sense) != "output":
        raise BookingError(f"{cell.name} {arc.name}: {arc.related_pin} {sense} in '{entry.when}' is not booked on an "
                           "output")
    return entry.reference[sense]


def names_pin(cell, out, pin):
    text = cell.pins[out].get("function") or cell.pins[out].get("state_function") or ""
    return pin in _names(parse_expression(text))


def arc_rows(results, arc):
    rows = sorted((r for key, r in results.items() if key.startswith(f"row-{arc.name}-")), key=lambda r: r["row"])
    if len(rows) != 7:
        raise BookingError(f"{arc.name}: {len(rows)} of 7 rows")
    return rows


def event_energies(rows, arc, variant, out, edge):
    """Energies of an output's edge by row and load in one side state, as the row measured them: the booked output
    with the others at the smallest load, any other output less the same event with every output there."""
    key = f"{edge}_energy"
    if len(arc.variants) == 1:
        return np.array([r["outputs"][out][key] for r in rows], float)
    return np.array([r["side_energies"][str(variant)][out][key] for r in rows], float)


def booked_event(cell, arc, rows, hidden, variant, out, edge, cleared=None):
    """An output's table in one side state: the event less its reference energy and less any pending extra that it
    clears (cleared, by row), split evenly between the outputs that switch together, each adding what its own load
    adds. Also the whole event's energies."""
    sense = related_sense(arc, edge)
    slews = [r["index_slew"][sense] for r in rows]
    reference_when = event_reference(cell, arc, variant, out, edge)
    reference = np.array([reference_at(cell, hidden, arc.related_pin, reference_when, sense, slew)
                          for slew in slews])[:, None]
    if cleared is not None:
        reference = reference + np.asarray(cleared, float)[:, None]
    own = event_energies(rows, arc, variant, out, edge)
    if len(arc.outputs) == 1:
        return own - reference, own
    book_edge = _partner_edge(cell, arc, variant, out, edge, arc.book)
    base = event_energies(rows, arc, variant, arc.book, book_edge)[:, :1]
    share = (base - reference) / len(arc.outputs)
    if out == arc.book:
        return share + (own - base), own
    return share + own, own + base


def _partner_edge(cell, arc, variant, out, edge, other):
    """The edge that another output makes in the same event."""
    if other == out:
        return edge
    state = event_state(cell, arc, variant, out, edge)
    if state[other] is None:
        raise BookingError(f"{cell.name} {arc.name}: {other} unknown before the {edge} of {out}")
    sequence = arc.variants[variant]
    padded = predicted_outputs(cell, Sequence(sequence.initial, [{}] + sequence.lead, sequence.steps))
    for before, after in zip(padded, padded[1:]):
        if all(before[name] == state[name] for name in cell.outputs) and after[out] != before[out]:
            if after[other] == before[other]:
                break
            return "rise" if after[other] else "fall"
    raise BookingError(f"{cell.name} {arc.name}: {other} does not switch with the {edge} of {out}")


def caused_extra(cell, rows_of, target, slews):
    """The pending extra of a caused edge (pin, when, sense) at slews: its energy less its reference's, each linear
    between its own index slews."""
    pin, when, sense = target
    entries = [entry for entry in cell.hidden if entry.pin == pin and entry.when == when and sense in entry.caused]
    if not entries:
        raise BookingError(f"{cell.name}: no caused {pin} {sense} in '{when}'")
    found = []
    for slew in slews:
        own = reference_at(cell, rows_of[pin], pin, when, sense, slew)
        found.append(own - reference_at(cell, rows_of[pin], pin, entries[0].reference[sense], sense, slew))
    return np.array(found)


def output_groups(cell, results, header, arc, out, hidden, extras, rows_of=None):
    """Output internal_power groups of one output and arc: [{when, tables: {edge: rows x loads}}]. A side state
    whose event differs from the steady one by more than the bound gets its own group with its when where OpenSTA
    weighs that when (the output's function does not name the related pin); else the steady group stands and the
    extra goes into extras[(pin, when, sense)] by row, on the input edge that the cell description names. A side
    state whose event clears a pending extra gets its own group, which gives that extra back."""
    rows = arc_rows(results, arc)
    edges = [edge for edge in SENSES if f"cell_{edge}" in rows[0]["outputs"][out]]
    clearing = {variant for variant, target in enumerate(arc.clears or []) if target is not None}
    if clearing and names_pin(cell, out, arc.related_pin):
        raise BookingError(f"{cell.name} {arc.name}: a side state clears a pending extra, and {out} names "
                           f"{arc.related_pin}, so no group of its own can give it back")
    booked = {}
    cleared = {}
    for variant in range(len(arc.variants)):
        for edge in edges:
            table, whole = booked_event(cell, arc, rows, hidden, variant, out, edge)
            booked[(variant, edge)] = (table, whole)
            if variant in clearing:
                slews = [r["index_slew"][related_sense(arc, edge)] for r in rows]
                cleared[(variant, edge)] = caused_extra(cell, rows_of, arc.clears[variant], slews)
    for (variant, edge), (table, whole) in booked.items():
        floor = -np.vectorize(bound)(whole)
        if np.any(table < floor):
            worst = float(np.min(table - floor))
            raise BookingError(f"{cell.name} {arc.name} {out} {edge} in side state {variant}: the event less its "
                               f"reference is negative past the power bound by {-worst * 1e15:.3f} fJ, so the "
                               "reference state is wrong")
    differing = set(clearing)
    for (variant, edge), (_, whole) in booked.items():
        steady = booked[(arc.steady, edge)][1]
        if variant != arc.steady and np.any(np.abs(whole - steady) > np.vectorize(bound)(steady)):
            differing.add(variant)
    if differing and not names_pin(cell, out, arc.related_pin):
        after = f"{'!' if related_sense(arc, edges[0]) == 'fall' else ''}{arc.related_pin}"
        for key, extra in cleared.items():
            booked[key] = booked_event(cell, arc, rows, hidden, key[0], out, key[1], extra)
        return [{"when": f"{arc.side_whens[variant]} & {after}",
                 "tables": {edge: booked[(variant, edge)][0] for edge in edges}}
                for variant in range(len(arc.variants))], rows
    for variant in sorted(differing):
        target = arc.causes[variant]
        if target is None:
            raise BookingError(f"{cell.name} {arc.name}: side state '{arc.side_whens[variant]}' differs from the "
                               f"steady one past the bound, {out} names {arc.related_pin}, and the description "
                               "names no edge that causes it")
        if out != arc.book:
            continue
        for edge in edges:
            extra = booked[(variant, edge)][1][:, 0] - booked[(arc.steady, edge)][1][:, 0]
            if np.any(np.abs(extra) > np.vectorize(bound)(booked[(arc.steady, edge)][1][:, 0])):
                found = extras.setdefault(target, np.zeros(len(rows)))
                found += extra
    return [{"when": "", "tables": {edge: booked[(arc.steady, edge)][0] for edge in edges}}], rows


def book_cell(cell, results, header, hidden_written=True):
    """Hidden and output power of a cell as the library books them, in joules.

    Returns (hidden, outputs): hidden {pin: {"index": {sense: [slews]}, "groups": {when: {sense: [by row]}}}} and
    outputs {out: [{related_pin, when, index: {edge: [slews]}, tables: {edge: rows x loads}}]}. Without written
    hidden power the output tables hold the whole event on the booked output (nothing subtracted, no split), since
    no input group would carry the reference energy.
    """
    pins = list(dict.fromkeys(entry.pin for entry in cell.hidden))
    hidden = {}
    rows_of = {}
    for pin in pins:
        rows, tables = hidden_tables(cell, results, pin)
        rows_of[pin] = rows
        hidden[pin] = {"index": {sense: [r["index_slew"][measured_sense(rows, sense)] for r in rows]
                                 for sense in SENSES}, "groups": tables}
    extras = {}
    for entry in cell.hidden:
        for sense, targets in entry.caused.items():
            _, own = measured_energy(cell, rows_of[entry.pin], entry.pin, entry.when, sense)
            _, reference = measured_energy(cell, rows_of[entry.pin], entry.pin, entry.reference[sense], sense)
            # each edge that makes the pending extra carries it whole
            for target in targets:
                extras.setdefault(target, np.zeros(len(own)))
                extras[target] += np.array(own) - np.array(reference)
    outputs = {out: [] for out in cell.outputs}
    for arc in cell.arcs:
        for out in arc.outputs:
            if hidden_written:
                groups, rows = output_groups(cell, results, header, arc, out, rows_of[arc.related_pin], extras,
                                             rows_of)
            else:
                rows = arc_rows(results, arc)
                edges = [edge for edge in SENSES if f"cell_{edge}" in rows[0]["outputs"][out]]
                groups = [{"when": "", "tables": {edge: event_energies(rows, arc, arc.steady, out, edge)
                                                  for edge in edges}}]
            for group in groups:
                index = {edge: [r["index_slew"][related_sense(arc, edge)] for r in rows] for edge in group["tables"]}
                outputs[out].append(dict(group, related_pin=arc.related_pin, index=index))
    # the opposite edge in the same state cancels the pending reload, so it gives the extra back
    for (pin, when, sense), extra in extras.items():
        groups = hidden[pin]["groups"][when]
        other = "fall" if sense == "rise" else "rise"
        groups[sense] = [value + add for value, add in zip(groups[sense], extra)]
        groups[other] = [value - add for value, add in zip(groups[other], extra)]
    return hidden, outputs
