import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELL_DIR = Path(__file__).resolve().parent.parent / "cells"
GROUPS = ("ff", "latch", "statetable")
DIRECTIONS = ("input", "output")


class CellError(ValueError):
    pass


@dataclass
class Sequence:
    initial: dict
    lead: list
    steps: list
    weights: list = None        # length of each step in units of the spacing; all 1 unless given

    @property
    def all_steps(self):
        return self.lead + self.steps

    @property
    def starts(self):
        """Start of every step and the end of the last, in units of the spacing."""
        weights = self.weights or [1.0] * len(self.all_steps)
        if len(weights) != len(self.all_steps):
            raise CellError("a sequence needs one weight per step")
        found = [0.0]
        for weight in weights:
            found.append(found[-1] + weight)
        return found


@dataclass
class Arc:
    name: str
    related_pin: str
    timing_type: str
    sense: str
    outputs: list
    book: str
    variants: list
    timing_sense: str = ""
    steady: int = 0             # side state of normal operation, whose energy the output power holds
    side_whens: list = None     # per variant, its side state as a when string
    causes: list = None         # per variant, (pin, when, sense) of the input edge that its extra energy is booked on
    clears: list = None         # per variant, (pin, when, sense) of a caused edge whose pending extra its event clears


@dataclass
class Hidden:
    pin: str
    when: str
    booked: dict                # sense: "output" (moves an output, booked on that arc) or "none" (cannot happen)
    sequence: Sequence = None   # steps whose edges of the pin are measured; None where both senses are booked
    reference: dict = field(default_factory=dict)   # booked sense: when of its reference state
    caused: dict = field(default_factory=dict)      # sense: [(pin, when, sense)] of the edges that make this one's extra


@dataclass
class Cell:
    name: str
    group: str
    pins: dict
    arcs: list
    capacitance: dict
    leakage: list
    storage: list
    raw: dict = field(repr=False, default_factory=dict)
    hidden: list = field(default_factory=list)

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]


def parse_levels(text, pins, where):
    levels = {}
    for item in text.split():
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=([01])", item)
        if not match:
            raise CellError(f"{where}: cannot read '{item}' (want PIN=0 or PIN=1)")
        if match.group(1) not in pins or pins[match.group(1)]["direction"] != "input":
            raise CellError(f"{where}: '{match.group(1)}' is not an input pin")
        levels[match.group(1)] = int(match.group(2))
    return levels


def _sequence(entry, pins, where, need_steps=True):
    try:
        initial = parse_levels(entry["initial"], pins, where)
        lead = [parse_levels(step, pins, where) for step in entry.get("lead", [])]
        steps = [parse_levels(step, pins, where) for step in entry.get("steps", [])]
    except (KeyError, AttributeError, TypeError) as error:
        raise CellError(f"{where}: bad or missing sequence field {error}") from error
    missing = [pin for pin, data in pins.items() if data["direction"] == "input" and pin not in initial]
    if missing:
        raise CellError(f"{where}: initial levels lack {', '.join(missing)}")
    if need_steps and not steps:
        raise CellError(f"{where}: no steps")
    return Sequence(initial, lead, steps)


def load_cell(name, directory=CELL_DIR):
    path = Path(directory) / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CellError(f"no cell description {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from error
    cell = cell_from_dict(data, str(path))
    check_references(cell)
    return cell


GROUP_KEYS = {"ff": (("clocked_on", "next_state"), ("clear", "preset")),
              "latch": (("enable", "data_in"), ("clear", "preset"))}


def _check_group(group, table, where):
    """The ff or latch group names its state, its required functions, and parses every function it holds."""
    if group not in GROUP_KEYS:
        return
    needed, optional = GROUP_KEYS[group]
    if not isinstance(table, dict):
        raise CellError(f"{where}: [{group}] is not a table")
    missing = [key for key in needed if key not in table]
    if missing:
        raise CellError(f"{where}: [{group}] lacks {', '.join(missing)}")
    for key in needed + optional:
        if key in table:
            if not isinstance(table[key], str):
                raise CellError(f"{where}: [{group}] {key} is not a string")
            try:
                parse_expression(table[key])
            except CellError as error:
                raise CellError(f"{where}: [{group}] {key}: {error}") from error


def cell_from_dict(data, where="cell"):
    try:
        name = data["name"]
        group = data["group"]
        pins = data["pins"]
    except KeyError as error:
        raise CellError(f"{where}: missing {error}") from error
    if group not in GROUPS:
        raise CellError(f"{where}: group '{group}' is not one of {', '.join(GROUPS)}")
    if group not in data:
        raise CellError(f"{where}: group '{group}' has no [{group}] table")
    _check_group(group, data[group], where)
    for pin, entry in pins.items():
        if not isinstance(entry, dict) or entry.get("direction") not in DIRECTIONS:
            raise CellError(f"{where}: pin {pin} needs a direction of input or output")
    arcs = []
    for entry in data.get("arc", []):
        label = f"{where}: arc {entry.get('name', '?')}"
        try:
            arc = Arc(entry["name"], entry["related_pin"], entry["timing_type"], entry["sense"],
                      list(entry["outputs"]), entry["book"],
                      [_sequence(v, pins, label) for v in entry["variant"]], entry.get("timing_sense", ""))
        except KeyError as error:
            raise CellError(f"{label}: missing {error}") from error
        if arc.related_pin not in pins or any(out not in pins for out in arc.outputs):
            raise CellError(f"{label}: unknown pin")
        if arc.sense not in ("rise", "fall", "both"):
            raise CellError(f"{label}: sense must be rise, fall or both")
        if arc.book not in arc.outputs:
            raise CellError(f"{label}: book must name one of its outputs")
        _side_states(arc, entry, pins, label)
        arcs.append(arc)
    capacitance = {}
    for entry in data.get("capacitance", []):
        pin = entry.get("pin")
        if pin not in pins:
            raise CellError(f"{where}: capacitance of unknown pin {pin}")
        capacitance[pin] = _sequence(entry, pins, f"{where}: capacitance {pin}")
    leakage = []
    for entry in data.get("leakage", []):
        if "when" not in entry:
            raise CellError(f"{where}: leakage state without when")
        parse_expression(entry["when"])
        leakage.append((entry["when"], _sequence(entry, pins, f"{where}: leakage {entry['when']}", need_steps=False)))
    hidden = [_hidden(entry, pins, where) for entry in data.get("hidden", [])]
    return Cell(name, group, pins, arcs, capacitance, leakage, list(data.get("storage", [])), data, hidden)


BOOKINGS = ("output", "none")


def _edge_target(text, pins, label):
    """(pin, when, sense) of an input edge named by a table {pin, when, sense}."""
    if not isinstance(text, dict) or set(text) != {"pin", "when", "sense"}:
        raise CellError(f"{label}: an edge is named by pin, when and sense")
    if text["pin"] not in pins or pins[text["pin"]]["direction"] != "input":
        raise CellError(f"{label}: {text['pin']} is not an input pin")
    if text["sense"] not in ("rise", "fall"):
        raise CellError(f"{label}: sense must be rise or fall")
    parse_expression(text["when"])
    return (text["pin"], text["when"], text["sense"])


def _side_states(arc, entry, pins, label):
    """Side state of every variant, the steady one, and where a variant's extra energy is booked."""
    variants = entry["variant"]
    arc.steady = entry.get("steady", 0)
    if not isinstance(arc.steady, int) or not 0 <= arc.steady < len(variants):
        raise CellError(f"{label}: steady must be the index of a variant")
    arc.side_whens = [variant.get("when") for variant in variants]
    arc.causes = [None] * len(variants)
    arc.clears = [None] * len(variants)
    if len(variants) == 1:
        return
    for index, variant in enumerate(variants):
        text = variant.get("when")
        if not isinstance(text, str):
            raise CellError(f"{label}: variant {index} needs its side state as a when string")
        if arc.related_pin in _names(parse_expression(text)):
            raise CellError(f"{label}: variant {index}: a side state cannot name the related pin")
        if "causes" in variant:
            if index == arc.steady:
                raise CellError(f"{label}: the steady variant adds no energy to book elsewhere")
            arc.causes[index] = _edge_target(variant["causes"], pins, f"{label}: variant {index} causes")
        if "clears" in variant:
            if index == arc.steady:
                raise CellError(f"{label}: the steady variant clears no pending extra")
            arc.clears[index] = _edge_target(variant["clears"], pins, f"{label}: variant {index} clears")
    if len(set(arc.side_whens)) != len(variants):
        raise CellError(f"{label}: two variants have the same side state")


def _hidden(entry, pins, where):
    pin, when = entry.get("pin"), entry.get("when")
    label = f"{where}: hidden {pin} '{when}'"
    if pin not in pins or pins[pin]["direction"] != "input":
        raise CellError(f"{label}: not an input pin")
    if not isinstance(when, str):
        raise CellError(f"{label}: needs a when string")
    tree = parse_expression(when)
    if pin in _names(tree):
        raise CellError(f"{label}: a pin's hidden-power state cannot name the pin")
    booked = {sense: entry[sense] for sense in ("rise", "fall") if sense in entry}
    if any(value not in BOOKINGS for value in booked.values()):
        raise CellError(f"{label}: a booked sense is 'output' or 'none'")
    reference = entry.get("reference", {})
    if not isinstance(reference, dict) or not all(isinstance(text, str) for text in reference.values()):
        raise CellError(f"{label}: reference is a table of when strings by sense")
    for sense, text in reference.items():
        try:
            parse_expression(text)
        except CellError as error:
            raise CellError(f"{label}: reference for {sense}: {error}") from error
    caused = entry.get("caused", {})
    if not isinstance(caused, dict):
        raise CellError(f"{label}: caused is a table of edges by sense")
    caused = {sense: [_edge_target(target, pins, f"{label}: caused {sense}")
                      for target in (targets if isinstance(targets, list) else [targets])]
              for sense, targets in caused.items()}
    if any(not targets for targets in caused.values()):
        raise CellError(f"{label}: caused names no edge")
    for sense in caused:
        if sense in booked or sense not in ("rise", "fall"):
            raise CellError(f"{label}: caused names '{sense}', which is not a measured sense")
        if sense not in reference:
            raise CellError(f"{label}: caused {sense} needs a reference state")
    for sense in reference:
        if sense not in booked and sense not in caused:
            raise CellError(f"{label}: reference for '{sense}', which is not a booked sense or a caused one")
    sequence = None
    if len(booked) < 2:
        sequence = _sequence(entry, pins, label)
    elif "steps" in entry:
        raise CellError(f"{label}: both senses are booked, so it has no steps to run")
    return Hidden(pin, when, booked, sequence, dict(reference), caused)


def _names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_names(branch) for branch in tree[1:]))


def cell_states(cell):
    """Every level of the inputs and the stored state, with the outputs that the functions give:
    [{pin: level}]. Unreachable states (a stored 1 under an active clear) are included, so a partition must
    cover them too."""
    group = cell.raw.get(cell.group, {})
    names = group.get("state") or [group.get("internal")]
    if not names or names[0] is None:
        raise CellError(f"{cell.name}: the {cell.group} group names no state")
    found = []
    inputs = cell.inputs
    for mask in range(1 << (len(inputs) + 1)):
        levels = {pin: (mask >> bit) & 1 for bit, pin in enumerate(inputs)}
        stored = (mask >> len(inputs)) & 1
        context = dict(levels, **{names[0]: stored}, **({names[1]: 1 - stored} if len(names) > 1 else {}))
        for out in cell.outputs:
            text = cell.pins[out].get("function") or cell.pins[out].get("state_function")
            if not text:
                raise CellError(f"{cell.name}: {out} has no function")
            levels[out] = int(evaluate(parse_expression(text), context))
        found.append(levels)
    return found


def hidden_states(cell, pin):
    """The hidden-power when strings of one pin, checked to partition the cell's states: each state satisfies
    exactly one."""
    whens = [entry.when for entry in cell.hidden if entry.pin == pin]
    if not whens:
        raise CellError(f"{cell.name}: no hidden-power states for {pin}")
    for levels in cell_states(cell):
        hits = [when for when in whens if evaluate(parse_expression(when), levels)]
        if len(hits) != 1:
            shown = " ".join(f"{name}={value}" for name, value in levels.items())
            raise CellError(f"{cell.name} {pin}: the state {shown} satisfies {len(hits)} of the hidden-power "
                            f"states {whens}, not one")
    return whens


# BOOLEAN EXPRESSIONS (Liberty operators)
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([!'&*|+^()])|([01]))")


def _tokens(text):
    position = 0
    found = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CellError(f"cannot read expression '{text}' at '{text[position:]}'")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return found


def parse_expression(text):
    tokens = _tokens(text)
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else None

    def take():
        token = peek()
        position[0] += 1
        return token

    def primary():
        token = take()
        if token is None:
            raise CellError(f"expression '{text}' ends early")
        if token == "!":
            node = ("not", primary())
        elif token == "(":
            node = disjunction()
            if take() != ")":
                raise CellError(f"expression '{text}' lacks ')'")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise CellError(f"unexpected '{token}' in '{text}'")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            node = ("xor", node, primary())
        return node

    def conjunction():
        node = exclusive()
        while True:
            token = peek()
            if token in ("&", "*"):
                take()
                node = ("and", node, exclusive())
            elif token is not None and (token in ("!", "(") or token[0].isalnum() or token[0] == "_"):
                node = ("and", node, exclusive())
            else:
                return node

    def disjunction():
        node = conjunction()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, conjunction())
        return node

    tree = disjunction()
    if peek() is not None:
        raise CellError(f"unexpected '{peek()}' in '{text}'")
    return tree


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise CellError(f"no level for '{tree[1]}'")
        return bool(levels[tree[1]])
    if kind == "const":
        return bool(tree[1])
    if kind == "not":
        return not evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def matching_state(whens, levels):
    """Index of the one when string that the levels satisfy; none or several is an error."""
    hits = [index for index, text in enumerate(whens) if evaluate(parse_expression(text), levels)]
    if len(hits) != 1:
        raise CellError(f"levels {levels} satisfy {len(hits)} of the when states {whens}")
    return hits[0]


# LOGIC MODEL (Liberty ff, latch and statetable groups)

def _known(tree, levels, unknown):
    """Value of an expression where the names in unknown may take either level; None when it depends on them."""
    found = set()
    for mask in range(1 << len(unknown)):
        trial = dict(levels)
        trial.update({name: (mask >> bit) & 1 for bit, name in enumerate(unknown)})
        found.add(evaluate(tree, trial))
    return int(found.pop()) if len(found) == 1 else None


def _statetable_next(rows, inputs, levels, state):
    for row in rows:
        try:
            pattern, current, after = (part.split() for part in row.split(":"))
        except ValueError as error:
            raise CellError(f"statetable row '{row}' is not 'inputs : state : next'") from error
        if len(pattern) != len(inputs) or len(current) != 1 or len(after) != 1:
            raise CellError(f"statetable row '{row}' does not fit inputs {inputs}")
        if any(symbol not in "LH-" for symbol in pattern + current) or after[0] not in "LHN":
            raise CellError(f"statetable row '{row}' holds a symbol other than L, H, N or -")
        if all(symbol == "-" or int(symbol == "H") == levels[name] for symbol, name in zip(pattern, inputs)):
            if current[0] != "-" and (state is None or int(current[0] == "H") != state):
                continue
            return state if after[0] == "N" else int(after[0] == "H")
    raise CellError(f"no statetable row for {levels}")


def predicted_outputs(cell, sequence):
    """Output levels after each step of a sequence by the cell's Liberty group; None where the state is unknown.

    The state starts unknown and is set by a clear, a preset, a clock edge, an open latch or a statetable row.
    """
    group = cell.raw.get(cell.group, {})
    if cell.group == "statetable" and "inputs" not in group:
        return [{out: None for out in cell.outputs} for _ in sequence.all_steps]
    names = group.get("state") or [group.get("internal")]
    if not names or names[0] is None:
        raise CellError(f"{cell.name}: the {cell.group} group names no state")
    functions = {}
    for out in cell.outputs:
        text = cell.pins[out].get("function") or cell.pins[out].get("state_function")
        functions[out] = parse_expression(text) if text else None
    clear = parse_expression(group["clear"]) if "clear" in group else None
    preset = parse_expression(group["preset"]) if "preset" in group else None
    levels = dict(sequence.initial)
    state = None
    found = []

    def update(before):
        nonlocal state
        if clear is not None and evaluate(clear, levels):
            state = 0
        elif preset is not None and evaluate(preset, levels):
            state = 1
        elif cell.group == "ff":
            clock = parse_expression(group["clocked_on"])
            if before is not None and evaluate(clock, levels) and not evaluate(clock, before):
                state = _known(parse_expression(group["next_state"]), dict(before, **_state_levels(state)),
                               [] if state is not None else names[:1])
        elif cell.group == "latch":
            if evaluate(parse_expression(group["enable"]), levels):
                state = int(evaluate(parse_expression(group["data_in"]), levels))
        else:
            state = _statetable_next(group["table"], group["inputs"].split(), levels, state)

    def _state_levels(value):
        if value is None:
            return {}
        return {names[0]: value, **({names[1]: 1 - value} if len(names) > 1 else {})}

    update(None)
    for step in sequence.all_steps:
        before = dict(levels)
        levels.update(step)
        update(before)
        unknown = names if state is None else []
        context = dict(levels, **_state_levels(state))
        found.append({out: None if tree is None else _known(tree, context, unknown)
                      for out, tree in functions.items()})
    return found


# REFERENCE STATES (judged by the Liberty group: inputs and the one stored level)

def _state_names(cell):
    group = cell.raw.get(cell.group, {})
    names = group.get("state") or [group.get("internal")]
    if not names or names[0] is None:
        raise CellError(f"{cell.name}: the {cell.group} group names no state")
    return names


def _context(cell, inputs, stored):
    names = _state_names(cell)
    return dict(inputs, **{names[0]: stored}, **({names[1]: 1 - stored} if len(names) > 1 else {}))


def _levels(cell, inputs, stored):
    """Inputs, stored level and outputs of one state, for evaluating when strings."""
    context = _context(cell, inputs, stored)
    for out in cell.outputs:
        text = cell.pins[out].get("function") or cell.pins[out].get("state_function")
        if not text:
            raise CellError(f"{cell.name}: {out} has no function")
        context[out] = int(evaluate(parse_expression(text), context))
    return context


def _forced(cell, inputs, stored):
    """The level that an active clear or preset forces; None where neither is active."""
    group = cell.raw[cell.group]
    context = _context(cell, inputs, stored)
    if "clear" in group and evaluate(parse_expression(group["clear"]), context):
        return 0
    if "preset" in group and evaluate(parse_expression(group["preset"]), context):
        return 1
    return None


def _held(cell, inputs, stored):
    """The stored level that steady inputs leave; a state whose level differs is unreachable."""
    group = cell.raw[cell.group]
    if cell.group == "statetable":
        if "inputs" not in group or "table" not in group:
            raise CellError(f"{cell.name}: the statetable lacks inputs or table, so no reference can be judged")
        return _statetable_next(group["table"], group["inputs"].split(), inputs, stored)
    forced = _forced(cell, inputs, stored)
    if forced is not None:
        return forced
    context = _context(cell, inputs, stored)
    if cell.group == "latch" and evaluate(parse_expression(group["enable"]), context):
        return int(evaluate(parse_expression(group["data_in"]), context))
    return stored


def _after_edge(cell, inputs, stored, pin):
    after = dict(inputs, **{pin: 1 - inputs[pin]})
    if cell.group != "ff":
        return after, _held(cell, after, stored)
    group = cell.raw["ff"]
    forced = _forced(cell, after, stored)
    if forced is not None:
        return after, forced
    clock = parse_expression(group["clocked_on"])
    if evaluate(clock, after) and not evaluate(clock, inputs):
        return after, int(evaluate(parse_expression(group["next_state"]), _context(cell, inputs, stored)))
    return after, stored


def _model_states(cell):
    inputs = cell.inputs
    for mask in range(1 << len(inputs)):
        levels = {pin: (mask >> bit) & 1 for bit, pin in enumerate(inputs)}
        for stored in (0, 1):
            yield levels, stored


def _edge_states(cell, pin, sense, when):
    """Reachable states of a when string in which the pin stands before its edge of that sense."""
    tree = parse_expression(when)
    before = 0 if sense == "rise" else 1
    return [(inputs, stored) for inputs, stored in _model_states(cell)
            if inputs[pin] == before and _held(cell, inputs, stored) == stored
            and evaluate(tree, _levels(cell, inputs, stored))]


def _event_states(cell, pin, sense, when):
    """States of a booked when before the edge: the reachable ones, else (an edge that cannot occur) every one,
    else those of the when with the pin set to its level before the edge."""
    found = _edge_states(cell, pin, sense, when)
    if found:
        return found
    tree = parse_expression(when)
    before = 0 if sense == "rise" else 1
    satisfied = [(inputs, stored) for inputs, stored in _model_states(cell)
                 if evaluate(tree, _levels(cell, inputs, stored))]
    found = [(inputs, stored) for inputs, stored in satisfied if inputs[pin] == before]
    if found:
        return found
    forced = []
    for inputs, stored in satisfied:
        state = (dict(inputs, **{pin: before}), stored)
        if state not in forced:
            forced.append(state)
    return forced


def _moves(cell, pin, state):
    """Outputs and stored level that the pin's edge moves in a state."""
    inputs, stored = state
    after, stored_after = _after_edge(cell, inputs, stored, pin)
    before_levels, after_levels = _levels(cell, inputs, stored), _levels(cell, after, stored_after)
    moved = [out for out in cell.outputs if before_levels[out] != after_levels[out]]
    if stored_after != stored:
        moved.append(f"the stored level {_state_names(cell)[0]}")
    return moved


def _distance(first, second):
    return sum(first[0][pin] != second[0][pin] for pin in first[0]) + (first[1] != second[1])


def _shown(cell, state):
    inputs, stored = state
    return " ".join([f"{pin}={level}" for pin, level in inputs.items()] + [f"{_state_names(cell)[0]}={stored}"])


def _admissible(cell, pin, sense, when):
    """Whether the edge in every reachable state of the when moves nothing, with one such state at least."""
    states = _edge_states(cell, pin, sense, when)
    return bool(states) and not any(_moves(cell, pin, state) for state in states)


def _nearness(cell, entry, sense, when):
    events = _event_states(cell, entry.pin, sense, entry.when)
    return min(_distance(event, state) for event in events for state in _edge_states(cell, entry.pin, sense, when))


def nearest_references(cell, entry, sense):
    """The measured when strings of the pin that are admissible references for a booked or caused sense, nearest
    first: [(levels apart, when)]. A caused edge draws more in its own state than its reference, which may hold a
    stored level that the description does not show (the master of a flip-flop), so its own state is no
    reference."""
    measured = [other.when for other in cell.hidden if other.pin == entry.pin and sense not in other.booked
                and not (sense in entry.caused and other.when == entry.when)]
    found = [(_nearness(cell, entry, sense, when), when) for when in measured
             if _admissible(cell, entry.pin, sense, when)]
    return sorted(found, key=lambda item: item[0])


def check_references(cell):
    """Every booked sense of a hidden-power state names a measured state of its pin in which the same edge moves
    no output and no stored level, and no other such state is nearer to the event."""
    for entry in cell.hidden:
        for sense in ("rise", "fall"):
            if sense in entry.booked or sense in entry.caused:
                _check_reference(cell, entry, sense)
        for sense, targets in entry.caused.items():
            for target in targets:
                _check_target(cell, target, f"{cell.name}: {entry.pin} {sense} in '{entry.when}' caused by")
            if len(set(targets)) != len(targets):
                raise CellError(f"{cell.name}: {entry.pin} {sense} in '{entry.when}' names an edge twice")
    for arc in cell.arcs:
        for index, target in enumerate(arc.causes or []):
            if target is not None:
                _check_target(cell, target, f"{cell.name}: {arc.name} variant {index} caused by")
        for index, target in enumerate(arc.clears or []):
            if target is None:
                continue
            pin, when, sense = target
            found = [entry for entry in cell.hidden if entry.pin == pin and entry.when == when]
            if not found or sense not in found[0].caused:
                raise CellError(f"{cell.name}: {arc.name} variant {index} clears {pin} {sense} in '{when}', which "
                                "no hidden-power state books as caused")


def _check_target(cell, target, label):
    """An edge that extra energy is booked on: a when of the pin's partition that measures that sense."""
    pin, when, sense = target
    found = [entry for entry in cell.hidden if entry.pin == pin and entry.when == when]
    if not found or sense in found[0].booked:
        raise CellError(f"{label} {pin} {sense} in '{when}', which no hidden-power state of {pin} measures")


def _check_reference(cell, entry, sense):
    label = f"{cell.name}: {entry.pin} {sense} in '{entry.when}'"
    reference = entry.reference.get(sense)
    if reference is None:
        raise CellError(f"{label}: booked '{entry.booked.get(sense, 'caused')}' but names no reference state")
    measured = [other.when for other in cell.hidden if other.pin == entry.pin and sense not in other.booked]
    if sense in entry.caused and reference == entry.when:
        raise CellError(f"{label}: a caused edge takes another state as its reference, not its own")
    if reference not in measured:
        raise CellError(f"{label}: reference '{reference}' is not a when of {entry.pin} measured for {sense} "
                        f"({', '.join(measured) or 'none'})")
    if not _event_states(cell, entry.pin, sense, entry.when):
        raise CellError(f"{label}: no state of the cell satisfies the when")
    named = _edge_states(cell, entry.pin, sense, reference)
    if not named:
        raise CellError(f"{label}: reference '{reference}' holds no reachable state with {entry.pin} "
                        f"{'low' if sense == 'rise' else 'high'}")
    for state in named:
        moved = _moves(cell, entry.pin, state)
        if moved:
            raise CellError(f"{label}: in the reference '{reference}' state {_shown(cell, state)} the {sense} of "
                            f"{entry.pin} moves {', '.join(moved)}")
    nearest = nearest_references(cell, entry, sense)[0]
    apart = _nearness(cell, entry, sense, reference)
    if apart > nearest[0]:
        raise CellError(f"{label}: reference '{reference}' is {apart} levels from the event, '{nearest[1]}' only "
                        f"{nearest[0]}")
