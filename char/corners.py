"""Corners of the locked specification, and the Liberty names that go with them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rhd.limits.toml"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty(self):
        """Library name as in the plan's corner table, e.g. rhd_ss_1p08V_125C."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m")
        return f"rhd_{self.name}_{volts}V_{degrees}C"


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"limits file {path} is missing")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    corners = {}
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners
