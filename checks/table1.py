import argparse
import re
import sys
from pathlib import Path

from cellcornerpower import decks, engine
from cellcornerpower.corners import load_corners
from cellcornerpower.measure import MeasureError, value_at
from checks import pending

ROOT = Path(__file__).resolve().parent.parent
DRIVER = "sg13g2_buf_1"
CN = 30e-15                 # load to ground
CP = 20e-15                 # load to the supply, unequal to CN so that the two edges differ
BARE = 1e-21                # the driver's minimum-load run: no load capacitor to speak of
EDGE = 1e-9                 # source edges, 5 ns apart
PERIOD = 5e-9
LIMIT = 0.02
MONITORS = ("supply", "driver", "input", "absolute")
ROW = "mission:figure:table1"
STATED = re.compile(r"^not met: worst ([0-9]+(?:\.[0-9]+)?) %")
BEYOND_ROW = 3             # exit code of a miss that the pending list does not hold at its figure


class CheckError(RuntimeError):
    pass


def expected(vdd, cn, cp):
    """Table 1 of the weighted-power paper: energy of each monitor on the rise, the fall and the cycle."""
    both = vdd * vdd * (cn + cp)
    return {"supply": (vdd * vdd * cn, vdd * vdd * cp), "driver": (both, 0.0), "input": (both, -both),
            "absolute": (both, both)}


def run(corner, cn, cp):
    """Monitor energies of the rise and the fall of one cycle."""
    netlist, _ = engine.stage_netlist([DRIVER])
    source = (f"0 0 {EDGE:.6e} 0 {EDGE + 20e-12:.6e} {corner.vdd} {EDGE + PERIOD:.6e} {corner.vdd} "
              f"{EDGE + PERIOD + 20e-12:.6e} 0")
    deck = decks.render("table1.sp.j2", corner=corner, netlist=netlist, options=engine.SPICE_OPTIONS,
                        driver=DRIVER, cn=f"{cn:.6e}", cp=f"{cp:.6e}", source=source)
    spice = engine.session()
    spice.load(deck)
    vectors = spice.run(f"tran {engine.TRAN_STEP:.3e} {EDGE + 2 * PERIOD + 10e-12:.6e}")
    time = vectors["time"]
    found = {}
    for name in MONITORS:
        charge = vectors[f"q_{name}"]
        points = [value_at(time, charge, when) * 1e-15 for when in (EDGE, EDGE + PERIOD, EDGE + 2 * PERIOD)]
        found[name] = (corner.vdd * (points[1] - points[0]), corner.vdd * (points[2] - points[1]))
    load = vectors["load"]
    if abs(value_at(time, load, EDGE + PERIOD) - corner.vdd) > 0.001 * corner.vdd or abs(load[-1]) > 0.001 * corner.vdd:
        raise MeasureError("the load did not reach its rails within the half periods")
    return found


def compare(measured, bare, vdd, cn, cp):
    """Rows of the table less the driver's own energy, each cycle sum against the paper's within 2 %."""
    rows = []
    for name, (rise, fall) in expected(vdd, cn, cp).items():
        got = (measured[name][0] - bare[name][0], measured[name][1] - bare[name][1])
        total, want = got[0] + got[1], rise + fall
        share = abs(total - want) / abs(want) if want else None
        rows.append({"monitor": name, "rise": got[0], "fall": got[1], "total": total, "expected": (rise, fall, want),
                     "share": share, "passes": share is None or share <= LIMIT})
    return rows


def stated_worst(path):
    """The worst error that the pending row of Table 1 states, as a share; no row or no figure is an error."""
    try:
        rows = {key: reason for _, key, reason in pending.read_rows(path)}
    except pending.PendingError as error:
        raise CheckError(str(error)) from error
    if ROW not in rows:
        raise CheckError(f"{path} has no row {ROW}")
    match = STATED.match(rows[ROW])
    if not match:
        raise CheckError(f"the row {ROW} does not begin 'not met: worst N %'")
    return float(match.group(1)) / 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.table1")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--corners", default=str(ROOT / "config" / "corners.toml"))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--pending", help="a miss is held to the worst error that this list's row states")
    arguments = parser.parse_args(argv)
    # the worker's session runs in its own folder, so a relative list path is taken from here first
    pending_path = Path(arguments.pending).resolve() if arguments.pending else None
    try:
        corner = load_corners(arguments.corners)[arguments.corner]
        engine.start_worker(arguments.root, "table1")
        rows = compare(run(corner, CN, CP), run(corner, BARE, BARE), corner.vdd, CN, CP)
        unit = corner.vdd * corner.vdd * (CN + CP)
        lines = ["# Table 1 on a plain capacitor load", "",
                 f"{DRIVER} drives Cn = {CN * 1e15:g} fF to ground and Cp = {CP * 1e15:g} fF to the supply at "
                 f"{corner.name} ({corner.vdd:g} V). Each monitor's energy of a run of the same driver with no load "
                 "capacitor is subtracted, so the table holds the load's energy alone. The unit is "
                 f"VDD^2 (Cn + Cp) = {unit * 1e15:.2f} fJ, and each cycle sum is held to the paper's within 2 %.", "",
                 "| monitor | 0 to 1 | paper | 1 to 0 | paper | cycle | paper | error |",
                 "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        labels = {"supply": "-Idd Vdd (supply)", "driver": "Id Vdd (driver)", "input": "Ii Vdd (input)",
                  "absolute": "abs(Ii) Vdd (input, gain 1)"}
        for row in rows:
            want = row["expected"]
            error = "-" if row["share"] is None else f"{row['share'] * 100:.2f} %"
            lines.append(f"| {labels[row['monitor']]} | {row['rise'] / unit:.4f} | {want[0] / unit:.2f} | "
                         f"{row['fall'] / unit:.4f} | {want[1] / unit:.2f} | {row['total'] / unit:.4f} | "
                         f"{want[2] / unit:.2f} | {error} |")
        path = Path(arguments.root) / "build" / "checks" / "table1.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"table1: ERROR: {error}")
        return 2
    misses = [row for row in rows if not row["passes"]]
    worst = max(row["share"] for row in rows if row["share"] is not None)
    for row in misses:
        print(f"table1: FAIL: {row['monitor']} monitor {row['share'] * 100:.2f} % off the paper's cycle sum")
    print(f"table1: supply, driver and absolute input monitors within {worst * 100:.2f} % of 1x, 1x and 2x "
          f"VDD^2 (Cn + Cp); {'FAIL' if misses else 'PASS'}")
    if not misses:
        return 0
    if pending_path is None:
        return 1
    try:
        return listed_miss(worst, pending_path)
    except CheckError as error:
        print(f"table1: ERROR: {error}")
        return 2


def listed_miss(worst, path):
    """Exit code of a miss: 1 where the pending row states at least the measured error, to its two decimals."""
    stated = stated_worst(path)
    if round(worst * 100, 2) > round(stated * 100, 2):
        print(f"table1: FAIL: worst {worst * 100:.2f} % exceeds the {stated * 100:.2f} % of {ROW}")
        return BEYOND_ROW
    print(f"table1: the miss is listed as {ROW} at {stated * 100:.2f} %")
    return 1


if __name__ == "__main__":
    sys.exit(main())
