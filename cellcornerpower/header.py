from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
DEFAULTS = ("default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap", "default_max_transition",
            "default_output_pin_cap", "default_cell_leakage_power", "default_leakage_power_density",
            "default_max_fanout", "in_place_swap_mode")
TEMPLATES = {
    "delay": "TIMING_DELAY_7x7ds1",
    "power": "POWER_7x7ds1",
    "hidden": "passive_POWER_7x1ds1",
    "constraint": "CONSTRAINT_4x4",
    "pulse": "mpw_CONSTRAINT_4x4",
}
TIME_SCALE = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}
CAP_SCALE = {"pf": 1e-12, "ff": 1e-15}
POWER_SCALE = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}


class HeaderError(ValueError):
    pass


@dataclass
class Header:
    source: str
    units: dict
    thresholds: dict
    defaults: dict
    capacitive_load_unit: tuple
    templates: dict = field(default_factory=dict)

    @property
    def time_scale(self):
        return TIME_SCALE[self.units["time_unit"]]

    @property
    def cap_scale(self):
        return CAP_SCALE[self.capacitive_load_unit[1]] * self.capacitive_load_unit[0]

    @property
    def energy_scale(self):
        """internal_power unit in joules: capacitance unit times voltage unit squared."""
        return self.cap_scale

    @property
    def leakage_scale(self):
        return POWER_SCALE[self.units["leakage_power_unit"]]

    def threshold(self, name):
        return self.thresholds[name] / 100.0

    def grid(self, kind, axis=1):
        return list(self.templates[kind][f"index_{axis}"])


def text_value(value):
    return str(value).strip().strip('"')


def read_header(path):
    """Units, thresholds, defaults and index grids of a shipped Liberty file; the cells are not read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HeaderError(f"cannot read Liberty header {path}: {error}") from error
    cut = text.find("\n  cell (")
    if cut < 0:
        cut = text.find("cell (")
    head = text[:cut] + "\n}\n" if cut > 0 else text
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise HeaderError(f"{path}: Liberty header does not parse: {error}") from error

    def need(name):
        value = library[name]
        if value is None:
            raise HeaderError(f"{path}: header lacks '{name}'")
        return value

    units = {name: text_value(need(name)) for name in UNITS}
    for name, table in (("time_unit", TIME_SCALE), ("leakage_power_unit", POWER_SCALE)):
        if units[name] not in table:
            raise HeaderError(f"{path}: unsupported {name} {units[name]}")
    load_unit = need("capacitive_load_unit")
    try:
        load_unit = (float(load_unit[0]), text_value(load_unit[1]).lower())
    except (TypeError, IndexError, ValueError) as error:
        raise HeaderError(f"{path}: bad capacitive_load_unit {load_unit}") from error
    if load_unit[1] not in CAP_SCALE:
        raise HeaderError(f"{path}: unsupported capacitive_load_unit {load_unit}")
    thresholds = {}
    for name in THRESHOLDS:
        value = need(name)
        try:
            thresholds[name] = float(value)
        except (TypeError, ValueError) as error:
            raise HeaderError(f"{path}: '{name}' is not a number") from error
    defaults = {name: text_value(need(name)) for name in DEFAULTS}
    templates = {}
    for kind, name in TEMPLATES.items():
        group = None
        for group_name in ("lu_table_template", "power_lut_template"):
            try:
                group = library.get_group(group_name, name)
                break
            except (KeyError, Exception):
                group = None
        if group is None:
            raise HeaderError(f"{path}: header lacks template '{name}'")
        entry = {"name": name}
        for axis in (1, 2):
            if group[f"variable_{axis}"] is not None:
                entry[f"variable_{axis}"] = text_value(group[f"variable_{axis}"])
                entry[f"index_{axis}"] = [float(v) for v in group.get_array(f"index_{axis}")[0]]
        if "index_1" not in entry:
            raise HeaderError(f"{path}: template '{name}' has no index_1")
        templates[kind] = entry
    return Header(str(path), units, thresholds, defaults, load_unit, templates)
