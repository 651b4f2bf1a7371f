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

    def as_dict(self):
        return {"name": self.name, "section": self.section, "process": self.process, "vdd": self.vdd,
                "temp": self.temp, "library": self.library}


def extrapolation_note(corner):
    if corner.extrapolated:
        return (f"model extrapolation: {corner.temp:g} C lies outside the models' "
                f"{MODEL_RANGE_C[0]:g} to {MODEL_RANGE_C[1]:g} C")
    return ""


def load_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from error
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["section"]), str(entry["process"]),
                            float(entry["vdd"]), float(entry["temp"]), str(entry["library"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')}: bad or missing {error}") from error
        if corner.vdd <= 0:
            raise CornerError(f"{path}: corner {corner.name}: vdd must be positive")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners
