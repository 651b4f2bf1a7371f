import argparse
import re
import sys
from pathlib import Path

from cellcornerpower.cells import CELL_DIR, CellError, load_cell
from cellcornerpower.corners import CornerError, load_corners
from cellcornerpower.liberty import LEFT_OUT, left_out_entries, parts
from checks import pending

ROOT = Path(__file__).resolve().parent.parent
FIELDS = ("cell", "corner", "arc", "gate", "error")


class CheckError(RuntimeError):
    pass


def read_entries(path):
    """Entries of the left-out list; an unreadable list or an entry without one of its fields fails."""
    try:
        entries = left_out_entries(path)
    except ValueError as error:
        raise CheckError(str(error)) from error
    for number, entry in enumerate(entries, 1):
        missing = [name for name in FIELDS if not isinstance(entry.get(name), str) or not entry[name].strip()]
        if missing:
            raise CheckError(f"{path}: entry {number} has no {', '.join(missing)}")
    return entries


def states(error, reason):
    """Whether a row's reason holds the entry's error as written, and not inside a longer figure."""
    return re.search(rf"(?<![\d.]){re.escape(error)}", reason) is not None


def misses(entries, corners, rows, cells=CELL_DIR):
    """Each point where the left-out list and the pending list disagree: an entry at no known corner, on a cell or
    part that the cell descriptions do not make, given twice, without its row or with a row that does not state
    its error; and a left-out row at a known corner that no entry holds."""
    reasons = {key: reason for _, key, reason in rows}
    found, seen = [], set()
    for entry in entries:
        name, corner, part = entry["cell"], entry["corner"], entry["arc"]
        where = f"{name} at {corner}, {part}"
        key = pending.left_out_key(name, corner, part)
        if (name, corner, part) in seen:
            found.append(f"{where}: given twice")
            continue
        seen.add((name, corner, part))
        if corner not in corners:
            found.append(f"{where}: no corner {corner} in the corner file")
        if not (Path(cells) / f"{name}.toml").is_file():
            found.append(f"{where}: no cell description {name}")
        elif part not in parts(load_cell(name, cells)):
            found.append(f"{where}: the cell description makes no such part")
        if key not in reasons:
            found.append(f"{where}: no row {key} in the pending list")
        elif not states(entry["error"], reasons[key]):
            found.append(f"{where}: the row {key} does not state the entry's error {entry['error']}")

    keys = {pending.left_out_key(*item) for item in seen}
    for _, key, _ in rows:
        item = key.split(":")[2].split("/") if key.startswith("mission:arc:") else []
        if len(item) > 2 and item[1] in corners and key not in keys:
            found.append(f"{key}: a left-out row without its entry in the left-out list")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.left_out")
    parser.add_argument("--left-out", default=str(LEFT_OUT))
    parser.add_argument("--corners", default=str(ROOT / "config" / "corners.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--cells", default=str(CELL_DIR))
    arguments = parser.parse_args(argv)
    try:
        entries = read_entries(arguments.left_out)
        corners = load_corners(arguments.corners)
        rows = pending.read_rows(arguments.pending)
        found = misses(entries, corners, rows, arguments.cells)
    except (CheckError, CornerError, CellError, pending.PendingError) as error:
        print(f"left_out: ERROR: {error}")
        return 2
    for miss in found:
        print(f"left_out: FAIL: {miss}")
    print(f"left_out: {len(entries)} entries, {len(found)} misses against {arguments.pending}: "
          f"{'FAIL' if found else 'PASS'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
