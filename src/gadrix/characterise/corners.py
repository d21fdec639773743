"""Corners of the specification, read from the locked limits file."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/gadrix.limits.toml")
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def mos_section(self) -> str:
        return MOS_SECTIONS[self.process]


def load_corners(limits: Path = LIMITS) -> dict[str, Corner]:
    try:
        data = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise CornerError(f"{limits}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{limits}: {error}") from None

    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{limits}: corner {entry.get('name', '?')} lacks {error}") from None
        if corner.process not in MOS_SECTIONS:
            raise CornerError(f"{limits}: corner {corner.name} has unknown process {corner.process}")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{limits}: no [[corner]] entries")
    return corners


def corner(name: str, limits: Path = LIMITS) -> Corner:
    corners = load_corners(limits)
    if name not in corners:
        raise CornerError(f"{limits}: no corner named {name} (have {', '.join(corners)})")
    return corners[name]
