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


# ---------------------------------------------------------------------------
# Ages of the corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, seconds", [
    ("1 s", 1.0), ("1e4 s", 1e4), ("2 h", 7200.0), ("3 d", 259200.0), ("2 y", 63072000.0),
    ("87600 h", 3.1536e8), ("0 s", 0.0)])
def test_ages_in_each_unit_against_hand_values(text, seconds):
    from jeage.kit import age_seconds

    value = age_seconds(text)
    assert value == pytest.approx(seconds, rel=1e-12), f"'{text}' is {value} s against {seconds} s"


@pytest.mark.parametrize("text, words", [
    ("87600 hours", "unit 'hours'"), ("87600", "not a number and a unit"),
    ("-1 h", "negative"), ("ten h", "'ten' is not a number"), ("", "not a number and a unit")])
def test_a_garbled_missing_or_negative_age_is_an_error(text, words):
    from jeage.kit import age_seconds

    with pytest.raises(KitError, match=words):
        age_seconds(text)


@pytest.mark.parametrize("corner", ["eol_uniform", "eol_skewed", "eol_idle", "eol_worst"])
def test_eol_corners_are_ten_years_of_365_days(corner):
    from jeage.kit import load_corner

    value = load_corner(Kit.load(), corner)["age_s"]
    assert value == 3.1536e8, f"{corner} age {value} s against 3.1536e8 s"


def test_eol_shift_of_the_reference_pmos_against_a_hand_calculation():
    # The shift of tests/test_nbti.py's hand calculation, at the corner's own age
    from jeage.kit import load_corner
    from jeage.nbti import read_coefficients, shift, stress_rate

    coefficients = read_coefficients()
    corner = load_corner(Kit.load(), "eol_uniform")
    kv = stress_rate(coefficients, 4.23e-9, 0.897048, corner["vdd"], 0.0, corner["temp"])
    value = shift(kv, 0.5, corner["age_s"], coefficients.eta, coefficients.delta_v)
    assert value == pytest.approx(0.027639, rel=1e-3), \
        f"{1e3 * value:.3f} mV at {corner['age_s']} s against 27.639 mV at 3.1536e8 s"


def test_a_corner_without_an_age_is_an_error(tmp_path):
    from jeage.kit import load_corner

    path = tmp_path / "corners.toml"
    path.write_text('[tt]\nvdd = 1.8\ntemp = 25\nsection = "tt"\n')
    with pytest.raises(KitError, match="corner tt has no age"):
        load_corner(Kit.load(), "tt", path)
