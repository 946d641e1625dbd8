# ---------------------------------------------------------------------------
# test_configs.py  Signoff configurations agree with the flow
# ---------------------------------------------------------------------------

import tomllib

import pytest

from jeage.kit import project_path
from jeage.pending import left_out, read_pending
from jeage.spice import OPTIONS

CONFIGS = sorted(project_path("signoff").glob("*.toml"))


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("path", CONFIGS, ids=lambda p: p.name)
def test_signoff_simulates_with_the_deck_options(path):
    assert load(path)["spice"]["options"] == OPTIONS


CI_CONFIGS = ["jeage-ci.toml", "jeage-ci-aged.toml", "jeage-ci-map.toml"]


@pytest.mark.parametrize("name", CI_CONFIGS)
def test_ci_sample_is_part_of_the_release(name):
    ci = load(project_path("signoff", name))["library"]["cells"]
    release = load(project_path("signoff", "jeage.toml"))["library"]["cells"]
    assert set(ci) <= set(release)


@pytest.mark.parametrize("name", CI_CONFIGS)
def test_ci_sample_holds_no_cell_left_out(name):
    settings = load(project_path("signoff", name))
    rows = read_pending()
    for cell in settings["library"]["cells"]:
        for corner in settings["corner"]:
            assert left_out(cell, corner["name"], rows) is None, cell


def test_the_ci_sample_reaches_tt_and_the_aged_corners():
    tt = [corner["name"] for corner in load(project_path("signoff", "jeage-ci.toml"))["corner"]]
    assert tt == ["tt"]
    for name in ("jeage-ci-aged.toml", "jeage-ci-map.toml"):
        aged = load(project_path("signoff", name))
        assert "tt" not in [corner["name"] for corner in aged["corner"]]


@pytest.mark.parametrize("name", ["jeage.toml", "jeage-ci-aged.toml"])
def test_every_aged_corner_is_unlike_the_kit_and_eol_worst_is_signed_off(name):
    corners = load(project_path("corners.toml"))
    names = []
    for corner in load(project_path("signoff", name))["corner"]:
        assert corner["name"] in corners
        aged = corners[corner["name"]]["workload"] != "none"
        assert ("unlike_kit" in corner) == aged, corner["name"]
        names.append(corner["name"])
    assert "eol_worst" in names and set(corners["eol_worst"]["combines"]) <= set(names)


def test_both_configurations_plant_the_same_faults():
    faults = [load(project_path("signoff", name))["fault"]
              for name in ("jeage.toml", "jeage-ci.toml")]
    assert faults[0] == faults[1]
    assert {fault["name"] for fault in faults[0]} == {
        "nbti_on_nmos", "stress_complement_a1", "hours_as_seconds"}
    for fault in faults[0]:
        lines = project_path(fault["patch"]).read_text().splitlines()
        assert lines[0].startswith("Deliberate test bug"), fault["patch"]
