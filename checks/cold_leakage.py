import argparse
import sys
import tomllib
from pathlib import Path

from cellcornerpower import build, engine
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners
from cellcornerpower.experiments.power_check import hold_powers
from checks.power_unseen import state_group

ROOT = Path(__file__).resolve().parent.parent
CORNER = "cold"
LIMIT = 0.10
HOLD = 100e-6               # ten times the characterisation's hold
ABSTOL = 1e-15              # a thousandth of the simulator's default absolute current tolerance
SECOND = f"{engine.SPICE_OPTIONS} abstol={ABSTOL:g}"


class CheckError(RuntimeError):
    pass


def compare(written, second):
    """Relative difference of the written leakage from the second method's, and whether it lies within 10 %."""
    if second <= 0.0:
        raise CheckError(f"the second method's leakage {second!r} W is no power")
    share = abs(written - second) / second
    return share, share <= LIMIT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.cold_leakage")
    parser.add_argument("--plan", default=str(ROOT / "config" / "mission.toml"),
                        help="cells to check: those the plan builds at the corner, from their measured results, "
                             "whether or not their library was written")
    parser.add_argument("--corners", default=str(ROOT / "config" / "corners.toml"))
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    try:
        corner = load_corners(arguments.corners)[arguments.corner]
        plan = tomllib.loads(Path(arguments.plan).read_text())["library"]
        names = [name for entry in plan if entry["corner"] == corner.name for name in entry["cells"]]
        if not names:
            raise CheckError(f"the plan builds no cell at {corner.name}")
        engine.start_worker(arguments.root, "cold_leakage")
        rows = []
        for name in names:
            try:
                states = build.load_results(arguments.root, name, corner.name)["leakage"]["states"]
                groups = [{"when": state["when"], "value": float(state["power"])} for state in states]
            except (OSError, KeyError, TypeError, ValueError) as error:
                raise CheckError(f"no measured leakage of {name} at {corner.name}: {error}") from error
            for state in hold_powers(load_cell(name), corner, hold=HOLD, options=SECOND):
                written = state_group(groups, state["levels"])
                share, inside = compare(written["value"], state["power"])
                rows.append({"cell": name, "when": written["when"], "written": written["value"],
                             "second": state["power"], "share": share, "inside": inside})
        lines = [f"# Leakage at {corner.name} by a second method", "",
                 f"At {corner.temp:g} C a state's leakage can fall toward the simulator's absolute current tolerance "
                 "(1e-12 A by default), where the figure would be the solver's. Each state is held again in a deck "
                 f"of its own for {HOLD * 1e6:g} us, ten times the characterisation's hold, with abstol = "
                 f"{ABSTOL:g} A, and the power of every source averaged over the hold's last 20 ns. The "
                 "characterisation's figure (its leakage job, whether or not the cell's library was written) must "
                 "lie within 10 % of it.", "",
                 "| cell | state | characterisation (pW) | second method (pW) | difference | result |",
                 "| --- | --- | --- | --- | --- | --- |"]
        for row in rows:
            lines.append(f"| {row['cell']} | {row['when']} | {row['written'] * 1e12:.3f} | "
                         f"{row['second'] * 1e12:.3f} | {row['share'] * 100:.1f} % | "
                         f"{'pass' if row['inside'] else 'listed'} |")
        path = Path(arguments.root) / "build" / "checks" / f"leakage_{corner.name}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"cold_leakage: ERROR: {error}")
        return 2
    outside = [row for row in rows if not row["inside"]]
    for row in outside:
        print(f"cold_leakage: FAIL: {row['cell']} '{row['when']}' written {row['written'] * 1e12:.3f} pW, second method "
              f"{row['second'] * 1e12:.3f} pW ({row['share'] * 100:.1f} %)")
    print(f"cold_leakage: {len(rows)} states at {corner.name}, {len(outside)} beyond 10 %: "
          f"{'FAIL' if outside else 'PASS'}")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
