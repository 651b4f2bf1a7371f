import json
import statistics
import sys
from pathlib import Path

RESOLUTION_PS = 0.5
USAGE = "python tools/compare_constraints.py OLD_ROOT NEW_ROOT: constraint values of two builds side by side"


def tables(root):
    found = {}
    for path in sorted(Path(root, "build", "results").glob("*/*/constraint-*.json")):
        result = json.loads(path.read_text())
        found[(path.parent.parent.name, path.parent.name, result["case"])] = result
    return found


def main(old_root, new_root):
    old, new = tables(old_root), tables(new_root)
    if not old or set(old) != set(new):
        raise SystemExit(f"the builds hold different constraint tables: {sorted(set(old) ^ set(new))}")
    lines = ["| corner | cell | table | points | largest difference (ps) | allowed there (ps) | beyond | runs a point "
             "before | after |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    beyond = []
    counts = []
    for key in sorted(old):
        before, after = old[key], new[key]
        worst = (0.0, RESOLUTION_PS)
        misses = 0
        for row_before, row_after in zip(before["values"], after["values"]):
            for a, b in zip(row_before, row_after):
                allowed = max(RESOLUTION_PS, before["worst_resolution"] * 1e12, after["worst_resolution"] * 1e12)
                difference = abs(a - b) * 1e12
                misses += difference > allowed
                if difference - allowed > worst[0] - worst[1]:
                    worst = (difference, allowed)
        if misses:
            beyond.append(key)
        counts += after.get("runs_per_point", [])
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {after['searches']} | {worst[0]:.2f} | {worst[1]:.2f} | "
                     f"{misses} | {before['runs_searched'] / before['searches']:.1f} | "
                     f"{after['runs_searched'] / after['searches']:.1f} |")
    lines.append("")
    lines.append(f"Median runs a point after: {statistics.median(counts):g} over {len(counts)} points.")
    print("\n".join(lines))
    return 1 if beyond else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    sys.exit(main(*sys.argv[1:]))
