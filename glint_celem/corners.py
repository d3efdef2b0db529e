"""Corners from the limits file"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/glint_celem.limits.toml")
KEYS = ("name", "process", "vdd", "temp", "lib")


class CornerError(RuntimeError):
    """The limits file is missing, cannot be read or names a corner badly."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: Path

    @property
    def models(self):
        """Section of the kit's cornerMOSlv.lib."""
        return f"mos_{self.process}"

    @property
    def library(self):
        """Liberty library name, the stem of the file that sign-off reads."""
        return self.lib.stem


def read_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, in its order."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: cannot read TOML: {error}") from None

    # Check each corner table
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path} has no [[corner]]")
    corners = []
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise CornerError(f"{path}: corner {index} is no table")
        missing = [key for key in KEYS if key not in table]
        if missing:
            raise CornerError(f"{path}: corner {index} has no {', '.join(missing)}")
        libs = table["lib"]
        if not isinstance(libs, list) or len(libs) != 1:
            raise CornerError(f"{path}: corner {table['name']} needs one lib path, not {libs!r}")
        try:
            vdd = float(table["vdd"])
            temp = float(table["temp"])
        except (TypeError, ValueError):
            raise CornerError(f"{path}: corner {table['name']} has a vdd or temp that is no number") from None
        if vdd <= 0:
            raise CornerError(f"{path}: corner {table['name']} has vdd {vdd}")
        corners.append(Corner(str(table["name"]), str(table["process"]), vdd, temp, Path(libs[0])))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: corner names repeat: {' '.join(names)}")
    return corners


def select(corners, names):
    """Corners by name, in the limits file's order; every name must exist."""
    if not names:
        return list(corners)
    known = {corner.name for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"unknown corner {' '.join(unknown)}; the limits file has {' '.join(sorted(known))}")
    return [corner for corner in corners if corner.name in names]
