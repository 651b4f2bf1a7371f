"""Makes power_clock_gate_typ.json: the typ results that the writer makes the Liberty groups of sg13g2_lgcp_1 from,
and the fresh events that checks.power_unseen measures on GCLK related CLK. Run from a clone whose build/ holds the CI
sample (config/sample.toml) and whose cache holds a run of the check:

    .venv/bin/python tests/cases/power_clock_gate_typ.py
"""
import json
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY))

from cellcornerpower import build  # noqa: E402
from checks import power_unseen  # noqa: E402

CELL = "sg13g2_lgcp_1"
CORNER = "typ"
OUTPUT = Path(__file__).with_suffix(".json")


def writer_results(results):
    kept = {"leakage": results["leakage"], "capacitance": results["capacitance"]}
    for key, result in results.items():
        if key.startswith("row-"):
            kept[key] = {name: result[name] for name in ("row", "index_slew", "outputs", "side_energies")
                         if name in result}
        elif key.startswith("calibration-"):
            kept[key] = {"pin": result["pin"], "sense": result["sense"],
                         "points": [{name: point[name] for name in ("target", "slew", "reached", "waveform")}
                                    for point in result["points"]]}
    return kept


def main():
    energies = []
    compare = power_unseen.output_rows

    # the check's own comparison, with its energies of this cell and corner kept
    def recording(cell, corner_name, tables, found, hidden_written=True):
        if (cell.name, corner_name) == (CELL, CORNER):
            energies.extend(found)
        return compare(cell, corner_name, tables, found, hidden_written)

    power_unseen.output_rows = recording
    status = power_unseen.main(["--plan", str(REPOSITORY / "config" / "sample.toml"), "--root", str(REPOSITORY),
                                "--jobs", "2"])
    if status != 0 or not energies:
        sys.exit(f"checks.power_unseen ended with {status} and {len(energies)} energies of {CELL} at {CORNER}")
    results = writer_results(build.load_results(REPOSITORY, CELL, CORNER))
    energies.sort(key=lambda entry: (entry["output"], entry["related_pin"], entry["variant"], entry["edge"],
                                     entry["slew"], entry["load"]))
    OUTPUT.write_text(json.dumps({"cell": CELL, "corner": CORNER, "results": results, "energies": energies},
                                 indent=1, sort_keys=True) + "\n")
    print(f"wrote {OUTPUT}: {len(results)} results, {len(energies)} energies")


if __name__ == "__main__":
    main()
