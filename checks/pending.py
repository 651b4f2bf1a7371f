import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")
KEY = re.compile(r"^[A-Za-z0-9_*.\-]+(:[A-Za-z0-9_*./\-]+){1,2}$")
OWN_GATES = ("kit_power", "power_unseen", "constraint_unseen", "timed_paths", "shift_register", "report_power",
             "latch_power")
TIMING_ITEMS = re.compile(r"delay|slew|cell_rise|cell_fall|transition", re.I)
NOT_BUILT = "not built yet"


class PendingError(ValueError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match or not KEY.match(match.group(1)):
            raise PendingError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.append((number, match.group(1), match.group(2).strip()))
    return rows


def keys(path):
    """Keys of the rows of a pending list; a missing list or an unreadable row fails."""
    return {key for _, key, _ in read_rows(path)}


def accuracy_problem(key, reason):
    """Why a row may not stand, or None: an accuracy gate is never pending once it exists."""
    parts = key.split(":")
    check = parts[1]
    item = parts[2] if len(parts) > 2 else ""
    if check == "*" or check == "reference":
        return "the kit median is an accuracy gate, and a wildcard check covers it"
    if check == "arcs" and (not item or "*" in item or TIMING_ITEMS.search(item)):
        return "a delay or slew item is an accuracy gate"
    if check == "check" and (not item or "*" in item):
        return "a wildcard or missing item covers our own accuracy gates"
    if check == "check" and item in OWN_GATES and not reason.startswith(NOT_BUILT):
        return f"{item} is an accuracy gate; only a check that is {NOT_BUILT} may be listed"
    return None


def check(path):
    problems = []
    rows = read_rows(path)
    for number, key, reason in rows:
        problem = accuracy_problem(key, reason)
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
        print(f"pending: FAIL: {error}")
        return 1
    for problem in problems:
        print(f"pending: {problem}")
    print(f"pending: {len(rows)} rows, {len(problems)} accuracy rows: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
