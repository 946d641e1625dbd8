# ---------------------------------------------------------------------------
# test_kit.py  Kit settings, kit files and the Magic version
# ---------------------------------------------------------------------------

import os
import re

import pytest

from jeage.errors import ExtractionError, KitError
from jeage.extract import check_magic_version
from jeage.kit import Kit

KIT_SETTINGS = """\
[kit]
name          = "nokit"
library       = "sky130_fd_sc_hd"
gds           = "nokit/gds/missing.gds"
magic_version = "8.3"

[supplies]
power  = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]
"""


def made_up_kit(tmp_path):
    settings = tmp_path / "tech" / "kit.toml"
    settings.parent.mkdir()
    settings.write_text(KIT_SETTINGS)
    return Kit.load(settings, pdk_root=tmp_path)


def fake_magic(tmp_path, monkeypatch, banner):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "magic"
    script.write_text(f"#!/bin/sh\necho '{banner}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

def test_missing_kit_file_is_named(tmp_path):
    kit = made_up_kit(tmp_path)
    missing = tmp_path / "nokit" / "gds" / "missing.gds"
    with pytest.raises(KitError, match=f"kit file {re.escape(str(missing))} \\(gds\\) not found"):
        kit.path("gds")


def test_absent_kit_entry_is_named(tmp_path):
    kit = made_up_kit(tmp_path)
    with pytest.raises(KitError, match="no entry 'lef'"):
        kit.path("lef")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit.load()


def test_missing_settings_file_raises(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "kit.toml"))):
        Kit.load(tmp_path / "kit.toml", pdk_root=tmp_path)


# ---------------------------------------------------------------------------
# Magic version
# ---------------------------------------------------------------------------

def test_wrong_magic_version_names_both(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "nokit 8.2.100")
    with pytest.raises(ExtractionError, match=r"Magic 8\.2\.100 found, the flow needs Magic 8\.3"):
        check_magic_version(made_up_kit(tmp_path))


def test_matching_magic_version_passes(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "8.3.629")
    assert check_magic_version(made_up_kit(tmp_path)) == "8.3.629"


def test_corner_comes_with_the_model_library():
    from jeage.kit import load_corner

    corner = load_corner(Kit.load(), "tt")
    assert (corner["name"], corner["vdd"], corner["temp"], corner["section"]) == ("tt", 1.8, 25, "tt")
    assert corner["models"].endswith("sky130.lib.spice")


def test_unknown_corner_is_an_error():
    from jeage.kit import load_corner

    with pytest.raises(KitError, match="nokit_corner"):
        load_corner(Kit.load(), "nokit_corner")
