import math
import tomllib
from pathlib import Path

GRIDS = Path(__file__).resolve().parent.parent / "config" / "grids.toml"
KINDS = {"constraint": (1, 2), "pulse": (1,), "delay": (2,)}      # a delay slew point would need a row of its own
ROUNDS = {"constraint": 3, "pulse": 3, "delay": 2}      # a kink loses only half its error a halving
MAX_ROUNDS = max(ROUNDS.values())
MIDPOINT_TOLERANCE = 1e-3      # points are written to a few digits in the header's unit


class GridError(ValueError):
    pass


def read(path=GRIDS):
    """[[refine]] entries of the grid file: index points added to a kit grid at one corner, for every table of the
    grid or, with cell and case, for one table, each with the round that added it and the check and figure that
    asked for it."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("refine", [])
    except OSError as error:
        raise GridError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from error
    if not isinstance(entries, list):
        raise GridError(f"{path}: refine must be a list of [[refine]] entries")
    for entry in entries:
        where = f"{path}: [[refine]] {entry.get('corner')} {entry.get('grid')}"
        unknown = set(entry) - {"corner", "grid", "axis", "add", "round", "asked_by", "cell", "case"}
        if unknown:
            raise GridError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        if not isinstance(entry.get("corner"), str) or entry.get("grid") not in KINDS:
            raise GridError(f"{where}: needs corner = NAME and grid = one of {', '.join(KINDS)}")
        if entry.get("axis") not in KINDS[entry["grid"]]:
            raise GridError(f"{where}: axis must be one of {KINDS[entry['grid']]}")
        add = entry.get("add")
        if not (isinstance(add, list) and add and all(isinstance(v, (int, float)) and v > 0 for v in add)):
            raise GridError(f"{where}: add takes a list of positive index values")
        if entry.get("round") not in range(1, ROUNDS[entry["grid"]] + 1):
            raise GridError(f"{where}: round must be 1 to {ROUNDS[entry['grid']]}")
        if ("case" in entry) != ("cell" in entry) or not all(isinstance(entry.get(key, ""), str)
                                                               for key in ("cell", "case")):
            raise GridError(f"{where}: one table is named by both cell = NAME and case = NAME")
        if not (isinstance(entry.get("asked_by"), str) and entry["asked_by"].strip()):
            raise GridError(f"{where}: asked_by must name the check and figure that asked for the points")
    return entries


def added(corner, cell=None, case=None, path=GRIDS, kinds=None):
    """{grid: {axis: [(round, value), ...]}} of one corner, axes as strings so that a job spec carries them: the
    points of every table of the grid, and those of one table where cell and case name it (a constraint case, or
    the arc of a delay table). With a cell and no case, the points of all its tables. kinds limits the grids."""
    found = {}
    for entry in read(path):
        if entry["corner"] != corner or kinds is not None and entry["grid"] not in kinds:
            continue
        if "cell" in entry and (entry["cell"] != cell or case is not None and entry["case"] != case):
            continue
        axis = found.setdefault(entry["grid"], {}).setdefault(str(entry["axis"]), [])
        axis += [(entry["round"], float(value)) for value in entry["add"]]
    return {grid: {axis: sorted(points) for axis, points in axes.items()} for grid, axes in found.items()}


def refine(kit_index, points, rounds=MAX_ROUNDS):
    """The kit's index with each round's points; every point must be the geometric midpoint of an interval of the
    index that the rounds before it left."""
    index = sorted(kit_index)
    for round_number in range(1, rounds + 1):
        new = [value for number, value in points if number == round_number]
        for value in new:
            if not any(abs(value / math.sqrt(low * high) - 1) <= MIDPOINT_TOLERANCE
                       for low, high in zip(index, index[1:])):
                raise GridError(f"round {round_number}: {value:g} is no interval's geometric midpoint of "
                                f"{', '.join(f'{v:g}' for v in index)}")
        index = sorted(set(index) | set(new))
    if any(number not in range(1, rounds + 1) for number, _ in points):
        raise GridError(f"at most {rounds} rounds of refinement")
    return index


def index(header, grid, axis, refinement):
    """One axis of a grid in the header's unit: the kit's points and those that refinement (as from added) adds."""
    return refine(header.grid(grid, axis), [tuple(point) for point in refinement.get(grid, {}).get(str(axis), [])],
                  ROUNDS.get(grid, MAX_ROUNDS))
