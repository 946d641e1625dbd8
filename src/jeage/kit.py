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

def load_corner(kit, name):
    """A corner of corners.toml, with the kit's model library."""
    path = project_path("corners.toml")
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)
    if name not in corners:
        raise KitError(f"corner {name} is not in {path}")
    return dict(corners[name], name=name, models=str(kit.path("models")))
