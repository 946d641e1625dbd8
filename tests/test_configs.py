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


def test_ci_sample_is_part_of_the_release():
    ci = load(project_path("signoff", "jeage-ci.toml"))["library"]["cells"]
    release = load(project_path("signoff", "jeage.toml"))["library"]["cells"]
    assert set(ci) <= set(release)


def test_ci_sample_holds_no_cell_left_out():
    settings = load(project_path("signoff", "jeage-ci.toml"))
    rows = read_pending()
    for cell in settings["library"]["cells"]:
        for corner in settings["corner"]:
            assert left_out(cell, corner["name"], rows) is None, cell
