from ..drivers import Driver
from .switching import run_windows


def pin_capacitance(cell, corner, header, leakage, drivers=None):
    """Input charge of the 0.5-scaled integrator over a rise and fall cycle, outputs held."""
    results = {}
    loads = {out: 1e-15 for out in cell.outputs}
    for pin, sequence in cell.capacitance.items():
        chosen = dict(drivers or {})
        chosen.setdefault(pin, Driver(1, 0.0))
        windows, spacing, _ = run_windows(cell, corner, header, sequence, chosen, loads, 20e-12, leakage,
                                          title=f"capacitance {pin}")
        rise = fall = None
        for window in windows:
            if window["lead"]:
                continue
            if any(entry["sense"] for entry in window["outputs"].values()):
                raise RuntimeError(f"{cell.name} capacitance of {pin}: an output switched")
            sense = window["changed"].get(pin)
            if sense == "rise":
                rise = window
            elif sense == "fall":
                fall = window
        if rise is None or fall is None:
            raise RuntimeError(f"{cell.name} capacitance of {pin}: sequence lacks a rise or a fall")
        q_rise = rise["input_charge"][pin]
        q_fall = fall["input_charge"][pin]
        results[pin] = {
            "capacitance": (q_rise + q_fall) / corner.vdd,
            "rise_capacitance": 2.0 * q_rise / corner.vdd,
            "fall_capacitance": 2.0 * q_fall / corner.vdd,
            "slew_rise": rise["pins"][pin]["slew"],
            "slew_fall": fall["pins"][pin]["slew"],
            "rise_energy": rise["energy"],
            "fall_energy": fall["energy"],
        }
    return results
