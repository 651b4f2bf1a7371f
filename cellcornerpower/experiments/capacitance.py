from ..drivers import Driver
from .calibration import point_at
from .switching import run_windows

# The rung's output first moves against the edge (feedthrough of its input), and the absolute monitor counts that
# charge twice; on a plain 10 fF capacitor it reads 1.6 % high at a 329 ps slew and 0.6 % at 641 ps.
SLEW_INDEX = 4


def pin_capacitance(cell, corner, header, leakage, calibration):
    """Input charge of the 0.5-scaled integrator over a rise and a fall, outputs held, each edge behind its own
    calibrated driver."""
    results = {}
    loads = {out: 1e-15 for out in cell.outputs}
    for pin, sequence in cell.capacitance.items():
        charges = {}
        slews = {}
        energies = {}
        for sense in ("rise", "fall"):
            slew = header.grid("delay")[SLEW_INDEX] * header.time_scale
            point = point_at(calibration[(pin, sense)], slew)
            drivers = {pin: Driver(point["rung"], point["cs"])}
            windows, _, _ = run_windows(cell, corner, header, sequence, drivers, loads, point["slew"], leakage,
                                        title=f"capacitance {pin} {sense}")
            for window in windows:
                if window["lead"]:
                    continue
                if any(entry["sense"] for entry in window["outputs"].values()):
                    raise RuntimeError(f"{cell.name} capacitance of {pin}: an output switched")
                if window["changed"].get(pin) == sense:
                    charges[sense] = window["input_charge"][pin]
                    slews[sense] = window["pins"][pin]["slew"]
                    energies[sense] = window["energy"]
            if sense not in charges:
                raise RuntimeError(f"{cell.name} capacitance of {pin}: sequence lacks a {sense}")
        results[pin] = {
            "capacitance": (charges["rise"] + charges["fall"]) / corner.vdd,
            "rise_capacitance": 2.0 * charges["rise"] / corner.vdd,
            "fall_capacitance": 2.0 * charges["fall"] / corner.vdd,
            "slew_rise": slews["rise"],
            "slew_fall": slews["fall"],
            "rise_energy": energies["rise"],
            "fall_energy": energies["fall"],
        }
    return results
