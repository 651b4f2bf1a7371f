import argparse
import json
import subprocess
import sys
from pathlib import Path

from cellcornerpower import build, engine, jobs
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.constraint import case_name, cases, needed_drivers
from checks.constraint_unseen import search_calibration, stored_calibration

OUTPUT = Path(__file__).resolve().parent / "constraint_points.json"

# cell, corner, constraint case, constrained and related slew at the pins (s)
POINTS = [
    ("sg13g2_dfrbp_1", "typ", "hold_rising-D-fall", 237e-12, 247e-12),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/constraint_points.py",
                                     description="fresh constraint searches at single points for tests/test_samples")
    parser.add_argument("--root", required=True, help="a build root whose results hold the drivers' calibration")
    arguments = parser.parse_args(argv)
    corners = load_corners(jobs.CORNERS)
    root = str(Path(arguments.root).resolve())
    engine.start_worker(root, 0)
    commit = subprocess.run(["git", "-C", str(OUTPUT.parent), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    found = []
    for cell_name, corner_name, name, constrained, related in POINTS:
        cell = load_cell(cell_name)
        case = next(c for c in cases(cell) if case_name(c) == name)
        values = jobs.corner_values(corners[corner_name])
        fresh = {}
        for (pin, sense), slews in needed_drivers(case, [(constrained, related)]).items():
            spec = {"kind": "calibration", "cell": cell_name, "corner": corner_name, "corner_values": values,
                    "pin": pin, "sense": sense, "targets": sorted(slews)}
            fresh[(pin, sense)] = jobs.calibration_inputs(jobs.run(spec))
        spec = {"kind": "unseen", "cell": cell_name, "corner": corner_name, "corner_values": values, "case": name,
                "points": [[constrained, related]]}
        spec["calibration"] = search_calibration(spec, fresh, stored_calibration(root, cell_name, corner_name))
        result = jobs.run(spec)
        found.append({"cell": cell_name, "corner": corner_name, "case": name, "pin": case.pin,
                      "related_pin": case.related_pin, "timing_type": case.timing_type, "sense": case.sense,
                      "constrained": constrained, "related": related, "value": result["values"][0]})
    OUTPUT.write_text(json.dumps({"generated_by": f"tests/cases/constraint_points.py at {commit}, {result['ngspice']}",
                                  "points": found}, indent=1) + "\n")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
