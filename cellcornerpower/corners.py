import tomllib
from dataclasses import dataclass
from pathlib import Path

MODEL_RANGE_C = (-40.0, 125.0)


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    process: str
    vdd: float
    temp: float
    library: str

    @property
    def extrapolated(self):
        return not (MODEL_RANGE_C[0] <= self.temp <= MODEL_RANGE_C[1])


def extrapolation_note(corner):
    if corner.extrapolated:
        return (f"model extrapolation: {corner.temp:g} C lies outside the models' "
                f"{MODEL_RANGE_C[0]:g} to {MODEL_RANGE_C[1]:g} C")
    return ""


def make_corner(entry, where):
    """A corner from its name and values, as a corner file or a job spec holds them."""
    try:
        corner = Corner(str(entry["name"]), str(entry["section"]), str(entry["process"]),
                        float(entry["vdd"]), float(entry["temp"]), str(entry["library"]))
    except (KeyError, TypeError, ValueError) as error:
        name = entry.get("name", "?") if isinstance(entry, dict) else "?"
        raise CornerError(f"{where}: corner {name}: bad or missing {error}") from error
    if corner.vdd <= 0:
        raise CornerError(f"{where}: corner {corner.name}: vdd must be positive")
    return corner


def load_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from error
    corners = {}
    for entry in data.get("corner", []):
        corner = make_corner(entry, path)
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners
