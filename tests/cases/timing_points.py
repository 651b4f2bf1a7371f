import argparse
import json
import subprocess
import sys
from pathlib import Path

from cellcornerpower import build, engine, jobs
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners

OUTPUT = Path(__file__).resolve().parent / "timing_points.json"

# cell, corner, arc, related sense, loaded output, index slew (s), load (F); every side state of the arc runs
POINTS = [
    ("sg13g2_dfrbp_1", "mission_low", "RESET_B_Q", "fall", "Q_N", 2.5074e-9, 1e-15),
    ("sg13g2_dfrbp_1", "typ", "CLK_Q", "rise", "Q_N", 18.6e-12, 12.2e-15),
]


def calibrated(results, pin, sense, slew):
    """The build's calibration of one pin and sense, and its target within 1 % of the asked slew."""
    entry = results[f"calibration-{pin}-{sense}"]
    target = next(point["target"] for point in entry["points"] if abs(point["target"] / slew - 1) <= 0.01)
    return jobs.calibration_inputs(entry), target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/timing_points.py",
                                     description="direct ngspice runs of single timing points for tests/test_samples")
    parser.add_argument("--root", required=True, help="a build root whose results hold the drivers' calibration")
    arguments = parser.parse_args(argv)
    corners = load_corners(jobs.CORNERS)
    engine.start_worker(arguments.root, 0)
    commit = subprocess.run(["git", "-C", str(OUTPUT.parent), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    found = []
    for cell_name, corner_name, arc_name, sense, output, slew, load in POINTS:
        cell = load_cell(cell_name)
        arc = next(arc for arc in cell.arcs if arc.name == arc_name)
        results = build.load_results(arguments.root, cell_name, corner_name)
        entry, target = calibrated(results, arc.related_pin, sense, slew)
        for variant in range(len(arc.variants)):
            spec = {"kind": "between", "cell": cell_name, "corner": corner_name,
                    "corner_values": jobs.corner_values(corners[corner_name]), "arc": arc_name, "sense": sense,
                    "target": output, "variant": variant, "points": [[target, load]], "minimum": 1e-15,
                    "leakage": results["leakage"]["states"], "calibration": [entry]}
            result = jobs.run(spec)
            for point in result["points"]:
                edge = point["outputs"][output]
                found.append({"cell": cell_name, "corner": corner_name, "arc": arc_name,
                              "related_pin": arc.related_pin, "side_state": arc.side_whens[variant], "output": output,
                              "edge": edge["edge"], "index_slew": target, "pin_slew": point["pin_slew"], "load": load,
                              "delay": edge["delay"], "slew": edge["slew"]})
    OUTPUT.write_text(json.dumps({"generated_by": f"tests/cases/timing_points.py at {commit}, {result['ngspice']}",
                                  "points": found}, indent=1) + "\n")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
