# ---------------------------------------------------------------------------
# kit.py  Kit file locations and cell views
# ---------------------------------------------------------------------------

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError

ROOT = Path(__file__).resolve().parents[2]
LIBRARY_PREFIX = "sky130_fd_sc_hd__"


def project_path(*parts):
    return ROOT.joinpath(*parts)


def full_name(cell):
    return cell if cell.startswith(LIBRARY_PREFIX) else LIBRARY_PREFIX + cell


def short_name(cell):
    return cell[len(LIBRARY_PREFIX):] if cell.startswith(LIBRARY_PREFIX) else cell


@dataclass
class Kit:
    root: Path
    settings: dict

    @classmethod
    def load(cls, toml_path=None, pdk_root=None):
        toml_path = Path(toml_path or project_path("tech", "kit.toml"))
        if not toml_path.is_file():
            raise KitError(f"kit settings {toml_path} not found")
        with open(toml_path, "rb") as handle:
            settings = tomllib.load(handle)
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set, so no kit file can be found")
        return cls(Path(pdk_root), settings)

    # ------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------

    def path(self, key):
        relative = self.settings["kit"].get(key)
        if relative is None:
            raise KitError(f"tech/kit.toml has no entry '{key}'")
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit file {path} ({key}) not found")
        return path

    @property
    def supplies(self):
        section = self.settings["supplies"]
        return section["power"] + section["ground"]

    # ------------------------------------------------------------------
    # Cell views
    # ------------------------------------------------------------------

    def schematic_text(self, cell):
        text = self.path("schematic").read_text()
        name = full_name(cell)
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match is None:
            raise KitError(f"cell {name} not found in {self.path('schematic')}")
        return match.group(0) + "\n"

    def lef_size(self, cell):
        text = self.path("lef").read_text()
        name = full_name(cell)
        match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}",
                          text, re.MULTILINE | re.DOTALL)
        if match is None:
            raise KitError(f"cell {name} not found in {self.path('lef')}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
        if size is None:
            raise KitError(f"cell {name} has no SIZE in {self.path('lef')}")
        return float(size.group(1)), float(size.group(2))


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

SECONDS_PER_UNIT = {"s": 1.0, "h": 3600.0, "d": 86400.0, "y": 365 * 86400.0}
AGE              = re.compile(r"^\s*(\S+)\s*([a-z]+)\s*$")


def age_seconds(text):
    """An age such as '87600 h' in seconds; the one place a unit is converted."""
    match = AGE.match(str(text))
    if match is None:
        raise KitError(f"age '{text}' is not a number and a unit (s, h, d or y)")
    number, unit = match.groups()
    if unit not in SECONDS_PER_UNIT:
        raise KitError(f"age '{text}': unit '{unit}' is not one of s, h, d or y")
    try:
        value = float(number)
    except ValueError:
        raise KitError(f"age '{text}': '{number}' is not a number") from None
    if not value >= 0 or value == float("inf"):
        raise KitError(f"age '{text}' is negative or not finite")
    return value * SECONDS_PER_UNIT[unit]


def read_corners(path=None):
    path = Path(path or project_path("corners.toml"))
    if not path.is_file():
        raise KitError(f"corner list {path} not found")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"corner list {path} can't be read: {error}") from None


def load_corner(kit, name, path=None):
    """A corner of corners.toml, with its age in seconds and the kit's model library."""
    corners = read_corners(path)
    if name not in corners:
        raise KitError(f"corner {name} is not in {path or project_path('corners.toml')}")
    corner = corners[name]
    if "age" not in corner:
        raise KitError(f"corner {name} has no age")
    return dict(corner, name=name, age_s=age_seconds(corner["age"]), models=str(kit.path("models")))
