import statistics
from pathlib import Path

from .corners import extrapolation_note
from .drivers import tolerance


def corner_report(path, corner, header, cells_with_results, library_path):
    """Short text report of one library: conditions, drivers out of reach, capacitances, leakage and run counts."""
    lines = [f"# {corner.library}", "",
             f"Corner {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temp:g} C. "
             f"Library {Path(library_path).name}, written by `cellcornerpower write` from the stored results.", ""]
    note = extrapolation_note(corner)
    if note:
        lines += [note.capitalize() + ".", ""]
    lines += ["| cell | pin | capacitance (fF) | rise (fF) | fall (fF) |", "| --- | --- | --- | --- | --- |"]
    for cell, results in cells_with_results:
        for pin, caps in results["capacitance"]["pins"].items():
            lines.append(f"| {cell.name} | {pin} | {caps['capacitance'] * 1e15:.3f} | "
                         f"{caps['rise_capacitance'] * 1e15:.3f} | {caps['fall_capacitance'] * 1e15:.3f} |")
    lines += ["", "| cell | leakage state | power (pW) |", "| --- | --- | --- |"]
    for cell, results in cells_with_results:
        for state in results["leakage"]["states"]:
            lines.append(f"| {cell.name} | {state['when']} | {state['power'] * 1e12:.1f} |")
    lines += ["", "| cell | pin | sense | first index slew (ps) | reached (ps) | rung |", "| --- | --- | --- | --- | --- | --- |"]
    reach = []
    for cell, results in cells_with_results:
        for key, result in sorted(results.items()):
            if not key.startswith("calibration-"):
                continue
            point = result["points"][0]
            lines.append(f"| {cell.name} | {result['pin']} | {result['sense']} | {point['target'] * 1e12:.1f} | "
                         f"{point['slew'] * 1e12:.2f} | {point['rung']} |")
            if not point["reached"]:
                reach.append(f"{cell.name} {result['pin']} {result['sense']}")
    lines.append("")
    if reach:
        lines.append("The first index slew is out of reach of the driver ladder for " + ", ".join(reach)
                     + "; those tables start at the fastest reachable slew.")
    else:
        lines.append("Every index slew was reached by a calibrated driver.")
    lines += ["", "Slew at the pin in the arc runs against the index slew, worst row of each table. The calibration "
              "tolerance is 1 % or 0.5 ps, whichever is larger, and a run outside it fails.", "",
              "| cell | arc | table | index slew (ps) | worst deviation (ps) | share of tolerance | trims in the arc |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for cell, results in cells_with_results:
        for arc in cell.arcs:
            rows = [r for key, r in sorted(results.items()) if key.startswith(f"row-{arc.name}-")]
            trims = sum(d["trims"] for r in rows for entries in r["drivers"].values() for d in entries)
            for table, (index, error) in worst_deviations(rows).items():
                lines.append(f"| {cell.name} | {arc.name} | {table} | {index * 1e12:.1f} | {error * 1e12:+.2f} | "
                             f"{abs(error) / tolerance(index):.2f} | {trims} |")
    lines += ["", "Constraint searches: runs a point, the relaxed runs included, and the final bracket of each table.", "",
              "| cell | table | points | runs | median runs a point | widest final bracket (ps) |",
              "| --- | --- | --- | --- | --- | --- |"]
    for cell, results in cells_with_results:
        for key, result in sorted(results.items()):
            if key.startswith("constraint-"):
                counts = result["runs_per_point"]
                lines.append(f"| {cell.name} | {result['case']} | {len(counts)} | {sum(counts)} | "
                             f"{statistics.median(counts):g} | {result['worst_resolution'] * 1e12:.3f} |")
    runs = sum(result["runs"] for _, results in cells_with_results for result in results.values())
    lines += ["", f"ngspice runs behind these results: {runs}.", ""]
    Path(path).write_text("\n".join(lines))
    return path


def worst_deviations(rows):
    """Pin-slew deviation with the largest share of its tolerance in each table over the rows of an arc:
    {table: (index slew, deviation)}."""
    worst = {}
    for row in rows:
        for table, (index, error) in row["slew_deviation"].items():
            if table not in worst or abs(error) / tolerance(index) >= abs(worst[table][1]) / tolerance(worst[table][0]):
                worst[table] = (index, error)
    return dict(sorted(worst.items()))
