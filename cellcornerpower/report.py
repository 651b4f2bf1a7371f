import statistics
from pathlib import Path

from .corners import extrapolation_note
from .drivers import tolerance


def corner_report(path, corner, header, cells_with_results, library_path, kept_out=frozenset(), kept_reason=""):
    """Short text report of one library: conditions, parts the plan does not build, drivers out of reach,
    capacitances, leakage and run counts."""
    lines = [f"# {corner.library}", "",
             f"Corner {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temp:g} C. "
             f"Library {Path(library_path).name}, written by `cellcornerpower write` from the stored results.", ""]
    note = extrapolation_note(corner)
    if note:
        lines += [note.capitalize() + ".", ""]
    if kept_out:
        lines += [f"Not built by this plan ({kept_reason}): "
                  + ", ".join(f"{name} {part.replace('_', ' ')}" for name, part in sorted(kept_out)) + ".", ""]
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


def weighted_report(path, corner, cells, results, options, run):
    """The weighted power of each cell at one corner, laid out as Table 2 of the weighted-power paper: the
    conditions, then the measured values, a column a cell. results maps a cell's name to its weighted run."""
    names = [cell.name for cell in cells]
    first = results[names[0]]
    lines = ["# Weighted power", "",
             f"Run: {run}. Each column is one weighted switching experiment (\"Measuring the weighted power of "
             "CMOS latching circuits\", section 4) of two clock periods, in which the output rises once and falls "
             "once and every node ends where it started. The charge on `qt_weighted` sums the supply monitor "
             "(gain 1), the clock input monitor (gain 0.5 w_c, absolute) and the data input monitors (gain 0.5 w_d, "
             "absolute); pins that are static in normal operation are held and carry no weight. PWR = VDD Q_sw / "
             "T_fin, PDP = VDD Q_sw, EDP = PDP T_spec, with T_spec the mean clock-to-output delay of the same run.",
             ""]
    note = extrapolation_note(corner)
    if note:
        lines += [note.capitalize() + ".", ""]
    lines += [f"alpha counts complete transitions (0 to 1 to 0) per clock cycle, as the paper does: alpha = "
              f"{options.alpha:g} here. OpenSTA's `set_power_activity -activity` counts single transitions per clock "
              f"period, so the matching OpenSTA activity is {2.0 * options.alpha:g}.", "",
              "| conditions | |", "| --- | --- |",
              f"| process | IHP sg13g2, section {corner.section} |", f"| corner | {corner.name} |",
              f"| VDD | {corner.vdd:g} V |", f"| T | {corner.temp:g} C |",
              f"| drivers | bare {first['driver']} on every input |", f"| load | {first['load']} |",
              f"| clock period | {options.period * 1e9:g} ns (T_fin = {first['t_fin'] * 1e9:g} ns) |",
              f"| w_c | {options.w_c:.4f} (equation 9: u = {options.taper:g}, delta = {options.diffusion:g}, "
              f"N = {options.stages}) |",
              f"| w_d | {options.w_d:.4f} (alpha / 0.5, alpha = {options.alpha:g}) |", "",
              "| measured value | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    rows = (("avg. power", "power", 1.0, "W"), ("PDP", "pdp", 1.0, "J"), ("EDP", "edp", 1.0, "Js"),
            ("T_spec", "t_spec", 1e12, "ps"), ("Q_sw", "q_sw", 1e15, "fC"))
    for label, key, scale, unit in rows:
        cells_text = [f"{results[name][key] * scale:.4g} {unit}" if unit in ("ps", "fC")
                      else f"{results[name][key]:.3E} {unit}" for name in names]
        lines.append(f"| {label} | " + " | ".join(cells_text) + " |")
    lines += ["", "| cell | supply charge (fC) | input | role | absolute input charge / 2 (fC) | gain |",
              "| --- | --- | --- | --- | --- | --- |"]
    for name in names:
        result = results[name]
        for pin, gain in result["gains"].items():
            lines.append(f"| {name} | {result['charges']['supply'] * 1e15:.3f} | {pin} | {result['roles'][pin]} | "
                         f"{result['charges'][pin] * 1e15:.3f} | {gain:.4f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
