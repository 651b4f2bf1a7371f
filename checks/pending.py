import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")
KEY = re.compile(r"^[A-Za-z0-9_*.\-]+(:[A-Za-z0-9_*./\-]+){1,2}$")
CHECKS = Path(__file__).resolve().parent
NOT_BUILT = "not built yet"

# our accuracy gates, each with the check that holds it; kit_median and report_power are gates of a check of
# another name, so no row may name them at all
GATES = {"kit_median": None, "kit_power": "kit_power", "power_unseen": "power_unseen",
         "constraint_unseen": "constraint_unseen", "timed_paths": "timed_paths", "report_power": None,
         "shift_register": "shift_register", "design_power": "design_power", "timing_between": "timing_between"}
TIMING_ITEMS = re.compile(r"delay|slew|cell_rise|cell_fall|transition", re.I)


class PendingError(ValueError):
    pass


def read_rows(path):
    """(line number, key, reason) of each row of a pending list; a missing list, an unreadable row or a key given
    twice fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows, seen = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match or not KEY.match(match.group(1)):
            raise PendingError(f"{path}:{number}: cannot read '{line.strip()}'")
        key = match.group(1)
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is also the key of line {seen[key]}")
        seen[key] = number
        rows.append((number, key, match.group(2).strip()))
    return rows


def keys(path):
    """Keys of the rows of a pending list; a missing list or an unreadable row fails."""
    return {key for _, key, _ in read_rows(path)}


def left_out_key(cell, corner, part):
    """The row key of a part that config/left_out.toml leaves out of a library."""
    return f"mission:arc:{cell}/{corner}/{part.replace(':', '/')}"


def compact(text):
    return re.sub(r"[^a-z0-9*]", "", text.lower())


def accuracy_problem(key, reason, checks=CHECKS):
    """Why a row may not stand, or None. A key that names one of our gates anywhere is refused, but for
    PREFIX:check:NAME not built yet while checks/NAME.py does not exist; signoff's reference and its delay and slew
    items are refused as keys of their own."""
    parts = key.split(":")
    check = parts[1]
    item = parts[2] if len(parts) > 2 else ""
    not_built = reason.startswith(NOT_BUILT)
    if check == "check" and item and not_built and (Path(checks) / f"{item}.py").is_file():
        return f"checks/{item}.py exists, so it is built"

    # names are compared without case or separators, so that kit-median and KitMedian are kit_median too
    named = [gate for gate in GATES if compact(gate) in compact(key)]
    for gate in named:
        if not (check == "check" and item == gate == GATES[gate]):
            return f"the key names the accuracy gate {gate}"
        if not not_built:
            return f"{gate} is an accuracy gate; only a check that is {NOT_BUILT} may be listed"

    if check == "*" or check == "reference":
        return "the kit median is an accuracy gate, and a wildcard check covers it"
    if check == "arcs" and (not item or "*" in item or TIMING_ITEMS.search(item)):
        return "a delay or slew item is an accuracy gate"
    if check == "check" and (not item or "*" in item):
        return "a wildcard or missing item covers our own accuracy gates"
    return None


def check(path, checks=CHECKS):
    problems = []
    rows = read_rows(path)
    for number, key, reason in rows:
        problem = accuracy_problem(key, reason, checks)
        if problem:
            problems.append(f"line {number}: {key}: {problem}")
    return rows, problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m checks.pending signoff/pending", file=sys.stderr)
        return 2
    try:
        rows, problems = check(argv[0])
    except PendingError as error:
        print(f"pending: ERROR: {error}")
        return 2
    for problem in problems:
        print(f"pending: FAIL: {problem}")
    print(f"pending: {len(rows)} rows, {len(problems)} accuracy rows: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
