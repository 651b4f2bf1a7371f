import tomllib
from pathlib import Path

from checks.pending import keys

PARTS = ("constraints", "hidden_power")     # parts of a cell that a plan may build without


class PlanError(ValueError):
    pass


def read(path):
    """[(corner, cells, {cell: parts})] of a plan; parts are what the entry's `without` table keeps out of that
    corner's build and library."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise PlanError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from error
    entries = data.get("library", [])
    plan = []
    for entry in entries if isinstance(entries, list) else [entries]:
        if not (isinstance(entry, dict) and isinstance(entry.get("corner"), str)
                and isinstance(entry.get("cells"), list) and all(isinstance(name, str) for name in entry["cells"])):
            raise PlanError(f"{path}: a [[library]] entry needs corner = NAME and cells = [NAME, ...]")
        unknown = set(entry) - {"corner", "cells", "without"}
        if unknown:
            raise PlanError(f"{path}: unknown key {', '.join(sorted(unknown))} in the {entry['corner']} entry")
        without = entry.get("without", {})
        if not isinstance(without, dict):
            raise PlanError(f"{path}: without = {{CELL = [PART, ...]}} in the {entry['corner']} entry")
        for name, parts in without.items():
            if name not in entry["cells"]:
                raise PlanError(f"{path}: the {entry['corner']} entry keeps parts of {name} out but does not build it")
            if not (isinstance(parts, list) and parts and all(part in PARTS for part in parts)):
                raise PlanError(f"{path}: {name} at {entry['corner']}: without takes a list of {', '.join(PARTS)}")
        kept = {name: frozenset(parts) for name, parts in without.items()}
        plan.append((entry["corner"], list(entry["cells"]), kept))
    if not plan:
        raise PlanError(f"{path}: no [[library]] entries")
    return plan


def without(path):
    """{(cell, corner): parts} that a plan neither measures nor writes."""
    return {(name, corner): parts for corner, _, kept in read(path) for name, parts in kept.items()}


def pending_key(cell, corner, part):
    return f"mission:sample:{cell}/{corner}/{part}"


def is_project_plan(path, root):
    """Whether a plan is one of the project's own, in the config folder of the build root or of this checkout;
    only those answer to the project's pending list."""
    path = Path(path).resolve()
    folders = {(Path(root) / "config").resolve(), (Path(__file__).resolve().parent.parent / "config")}
    return any(path.is_relative_to(folder) for folder in folders)


def unlisted(without_parts, pending_path):
    """Keys of the plan's kept-out parts that the pending list does not hold; a missing list or a garbled row
    raises checks.pending.PendingError."""
    listed = keys(pending_path)
    wanted = [pending_key(cell, corner, part) for (cell, corner), parts in sorted(without_parts.items())
              for part in sorted(parts)]
    return [key for key in wanted if key not in listed]
