# ---------------------------------------------------------------------------
# test_worst.py  eol_worst as the per-point maximum of the eol corners
# ---------------------------------------------------------------------------

import copy
import itertools
from string import Template

import pytest

from jeage.errors import FlowError
from jeage.gates import read_configuration
from jeage.kit import load_corner, project_path, Kit
from jeage.liberty import read_measurement
from jeage.worst import (RELATIVE_TOLERANCE, figure_problems, library_figures, library_tables,
                         measurement_reader, tool_read_problems, worst_measurement,
                         worst_problems)

CORNERS  = ["eol_uniform", "eol_skewed", "eol_idle"]
BUILD    = project_path("build")
CI       = project_path("signoff", "jeage-ci-aged.toml")
TINY     = project_path("tests", "cases", "tiny_gates.lib")


def arc(delay_rise, transition_rise, index_1=(0.01, 0.5), index_2=(0.001, 0.01)):
    """One timing group whose tables hold one value at (0.5, 0.01) and fixed ones elsewhere."""
    def table(value, base):
        return [[base, base + 0.01], [base + 0.02, value]]
    return {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
            "timing_type": "combinational", "index_1": list(index_1), "index_2": list(index_2),
            "cell_rise": table(delay_rise, 0.1), "rise_transition": table(transition_rise, 0.2),
            "cell_fall": table(0.05, 0.03), "fall_transition": table(0.06, 0.04)}


def measurement(corner, delay, transition):
    return {"cell": "sky130_fd_sc_hd__trial_1", "corner": corner,
            "pins": {"A": {"direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002,
                           "fall_capacitance": 0.002}},
            "arcs": [arc(delay, transition)],
            "power": [{"related_pin": "A", "pin": "Y", "rise_power": [[0.1]],
                       "fall_power": [[0.2]]}],
            "leakage": {"A": 1.0, "!A": 2.0}}


# ---------------------------------------------------------------------------
# Combination
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", list(itertools.permutations([0.31, 0.32, 0.33])))
def test_the_largest_delay_wins_with_its_own_transition_in_every_order(order):
    # Each corner's transition is ten times its delay, so a transition taken from
    # another corner than the delay shows
    found = worst_measurement([measurement(c, d, 10 * d) for c, d in zip(CORNERS, order)],
                              CORNERS, "eol_worst")
    table = found["arcs"][0]
    assert table["cell_rise"][1][1] == 0.33
    assert table["rise_transition"][1][1] == pytest.approx(3.3)
    assert table["source"]["cell_rise"][1][1] == CORNERS[order.index(0.33)]
    assert found["corner"] == "eol_worst" and found["combines"] == CORNERS


def test_a_falling_arc_takes_its_largest_delay_too():
    first = measurement("eol_uniform", 0.3, 1.0)
    second = measurement("eol_idle", 0.3, 1.0)
    second["arcs"][0]["cell_fall"][0][0] = 0.031
    found = worst_measurement([first, second], ["eol_uniform", "eol_idle"], "eol_worst")
    assert found["arcs"][0]["cell_fall"][0][0] == 0.031
    assert found["arcs"][0]["source"]["cell_fall"][0][0] == "eol_idle"


def test_other_figures_take_the_largest_of_the_corners():
    low = measurement("eol_uniform", 0.3, 1.0)
    high = copy.deepcopy(low)
    high["leakage"]["A"] = 1.5
    high["pins"]["A"]["capacitance"] = 0.0025
    high["power"][0]["fall_power"] = [[0.25]]
    for order in ([low, high], [high, low]):
        found = worst_measurement(order, ["eol_uniform", "eol_idle"], "eol_worst")
        assert found["leakage"] == {"A": 1.5, "!A": 2.0}
        assert found["pins"]["A"]["capacitance"] == 0.0025
        assert found["power"][0]["fall_power"] == [[0.25]]


def test_different_index_vectors_are_joined_from_the_fine_tables():
    first = measurement("eol_uniform", 0.30, 1.0)
    second = measurement("eol_idle", 0.34, 1.1)
    # The second corner added a slew of 0.2 ns; both keep it in their fine tables
    fine_index = [0.01, 0.2, 0.5]
    for measured, extra in ((first, 0.20), (second, 0.21)):
        written = measured["arcs"][0]
        fine = {"index_1": fine_index, "index_2": written["index_2"]}
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            rows = written[name]
            fine[name] = [rows[0], [extra, extra], rows[1]]
        written["fine"] = fine
    second["arcs"][0]["index_1"] = fine_index
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        second["arcs"][0][name] = second["arcs"][0]["fine"][name]
    found = worst_measurement([first, second], ["eol_uniform", "eol_idle"], "eol_worst")
    table = found["arcs"][0]
    assert table["index_1"] == fine_index
    assert table["cell_rise"][1] == [0.21, 0.21]
    assert table["cell_rise"][2][1] == 0.34


def test_a_point_in_neither_table_is_an_error():
    first = measurement("eol_uniform", 0.30, 1.0)
    second = measurement("eol_idle", 0.34, 1.1)
    second["arcs"][0]["index_1"] = [0.01, 0.2]
    with pytest.raises(FlowError, match="no cell_rise value at \\(0.2, 0.001\\)"):
        worst_measurement([first, second], ["eol_uniform", "eol_idle"], "eol_worst")


def test_corners_with_other_timing_groups_are_an_error():
    first = measurement("eol_uniform", 0.30, 1.0)
    second = measurement("eol_idle", 0.34, 1.1)
    second["arcs"][0]["timing_sense"] = "positive_unate"
    with pytest.raises(FlowError, match="other timing groups"):
        worst_measurement([first, second], ["eol_uniform", "eol_idle"], "eol_worst")


# ---------------------------------------------------------------------------
# The check of a written library
# ---------------------------------------------------------------------------

KEY = ("trial", "A", "Y", "negative_unate", "combinational")


def tables(delay, transition):
    return {KEY + ("cell_rise",): ([0.01, 0.5], [0.001], [[0.1], [delay]]),
            KEY + ("rise_transition",): ([0.01, 0.5], [0.001], [[0.2], [transition]])}


@pytest.mark.parametrize("order", list(itertools.permutations([0.31, 0.32, 0.33])))
def test_check_passes_the_maximum_and_fails_any_other_corner(order):
    corners = [tables(d, 10 * d) for d in order]
    assert worst_problems(tables(0.33, 3.3), corners) == []
    assert len(worst_problems(tables(0.32, 3.2), corners)) == 1
    # The largest delay with the transition of another corner
    assert len(worst_problems(tables(0.33, 3.2), corners)) == 1


def test_check_without_a_delay_table_or_a_point_fails():
    with pytest.raises(FlowError, match="no delay table"):
        worst_problems({}, [tables(0.3, 3.0)])
    shifted = {key: ([0.01, 0.4], index_2, values)
               for key, (_, index_2, values) in tables(0.3, 3.0).items()}
    with pytest.raises(FlowError, match="no value at \\(0.5, 0.001\\)"):
        worst_problems(tables(0.3, 3.0), [shifted])


def test_tool_read_fails_on_a_warning(tmp_path):
    assert tool_read_problems(TINY, tmp_path / "clean") == []
    broken = tmp_path / "broken.lib"
    text = TINY.read_text()
    broken.write_text(text.replace('function  : "!A"', 'function  : "!Q"', 1))
    problems = tool_read_problems(broken, tmp_path / "broken")
    assert any("unknown port Q" in problem for problem in problems), problems


def test_tool_read_of_a_missing_library_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        tool_read_problems(tmp_path / "absent.lib", tmp_path)


# ---------------------------------------------------------------------------
# The check of leakage, internal power and pin capacitance
# ---------------------------------------------------------------------------

# One cell whose leakage in state A, rise energy at (0.5, 0.001) and capacitance
# of pin A are set by each test
LIBRARY = Template("""\
library ("trial") {
    cell ("trial_1") {
        leakage_power () {
            value : $leakage;
            when : "A";
        }
        leakage_power () {
            value : 2.0;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : $capacitance;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.5");
                    index_2("0.001");
                    values("0.1", "$energy");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.5");
                    index_2("0.001");
                    values("0.2", "0.25");
                }
                related_pin : "A";
            }
        }
    }
}
""")


def figures(folder, name, leakage, energy, capacitance, *edits):
    """The figures of the library, with each (old, new) of EDITS made at its first place."""
    text = LIBRARY.substitute(leakage=repr(leakage), energy=repr(energy),
                              capacitance=repr(capacitance))
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / f"{name}.lib"
    path.write_text(text)
    return library_figures(path)


@pytest.mark.parametrize("order", list(itertools.permutations([1.0, 1.1, 1.2])))
def test_figure_check_passes_the_largest_and_fails_any_other_in_every_order(order, tmp_path):
    corners = {name: figures(tmp_path, name, factor, 0.3 * factor, 0.002 * factor)
               for name, factor in zip(CORNERS, order)}
    assert figure_problems(figures(tmp_path, "largest", 1.2, 0.3 * 1.2, 0.002 * 1.2),
                           corners) == []
    problems = figure_problems(figures(tmp_path, "middle", 1.1, 0.3 * 1.1, 0.002 * 1.1), corners)
    assert len(problems) == 3
    assert any("leakage_power when A:" in problem for problem in problems)
    assert any("internal_power of A to Y rise_power: 0.33 at (0.5, 0.001)" in problem
               for problem in problems)
    assert any("pin A capacitance:" in problem for problem in problems)


@pytest.mark.parametrize("figure", ["leakage", "energy", "capacitance"])
def test_a_figure_just_past_the_tolerance_fails(figure, tmp_path):
    base = {"leakage": 0.01, "energy": 0.01, "capacitance": 0.01}
    corners = {name: figures(tmp_path, name, **base) for name in CORNERS}
    for factor, count in ((1 + 0.9 * RELATIVE_TOLERANCE, 0), (1 - 0.9 * RELATIVE_TOLERANCE, 0),
                          (1 + 1.1 * RELATIVE_TOLERANCE, 1), (1 - 1.1 * RELATIVE_TOLERANCE, 1)):
        moved = dict(base, **{figure: 0.01 * factor})
        assert len(figure_problems(figures(tmp_path, "worst", **moved), corners)) == count, factor


@pytest.mark.parametrize("edit, message", [
    (('when : "A";', ""), "leakage_power has no when"),
    (("value : 2.0;", ""), "leakage_power when !A has no value"),
    (("value : 2.0;", "value : 2.0x;"), "2.0x is not a number"),
    (("value : 2.0;", "value : nan;"), "not a finite number"),
    (("rise_capacitance : 0.002;", ""), "pin A has no rise_capacitance"),
    (('values("0.2", "0.25");', 'values("0.2", "0.2 5");'), "fall_power values"),
    (('values("0.2", "0.25");', 'values("0.2");'), "do not fill its 2 by 1 index"),
    (('related_pin : "A";', ""), "internal_power has no related_pin"),
    (('direction : "input";', ""), "pin A has no direction"),
])
def test_a_missing_or_garbled_figure_in_a_library_is_an_error(edit, message, tmp_path):
    with pytest.raises(FlowError, match=message):
        figures(tmp_path, "garbled", 1.0, 0.3, 0.002, edit)


def test_a_missing_group_or_library_is_an_error(tmp_path):
    corners = {name: figures(tmp_path, name, 1.0, 0.3, 0.002) for name in CORNERS}
    no_state = figures(tmp_path, "no_state", 1.0, 0.3, 0.002,
                       ("leakage_power () {", "unknown_group () {"))
    with pytest.raises(FlowError, match="eol_worst has no trial_1 leakage_power when A, which "
                                        "eol_uniform holds"):
        figure_problems(no_state, corners)
    with pytest.raises(FlowError, match="eol_skewed has no trial_1 leakage_power when A, which "
                                        "eol_worst holds"):
        figure_problems(corners["eol_uniform"], dict(corners, eol_skewed=no_state))
    with pytest.raises(FlowError, match="fall_power is missing"):
        figures(tmp_path, "no_fall", 1.0, 0.3, 0.002, ("fall_power", "unknown_group"))
    with pytest.raises(FlowError, match="holds no internal power table"):
        figures(tmp_path, "no_power", 1.0, 0.3, 0.002, ("internal_power", "unknown_group"))
    with pytest.raises(FlowError, match="not found"):
        library_figures(tmp_path / "absent.lib")
    with pytest.raises(FlowError, match="no corner"):
        figure_problems(corners["eol_idle"], {})


def test_a_power_point_that_a_corner_lacks_is_an_error_and_one_that_eol_worst_lacks_fails(
        tmp_path):
    corners = {name: figures(tmp_path, name, 1.0, 0.3, 0.002) for name in CORNERS}
    fewer = figures(tmp_path, "fewer", 1.0, 0.3, 0.002,
                    ('index_1("0.01, 0.5");', 'index_1("0.01, 0.4");'))
    with pytest.raises(FlowError, match="eol_skewed has no value at \\(0.5, 0.001\\)"):
        figure_problems(corners["eol_idle"], dict(corners, eol_skewed=fewer))
    more = figures(tmp_path, "more", 1.0, 0.3, 0.002,
                   ('index_1("0.01, 0.5");', 'index_1("0.01, 0.4, 0.5");'),
                   ('values("0.1", "0.3");', 'values("0.1", "0.2", "0.3");'))
    problems = figure_problems(corners["eol_idle"], dict(corners, eol_skewed=more))
    assert problems == ["trial_1 internal_power of A to Y rise_power: eol_worst lacks the point "
                        "(0.4, 0.001) of eol_skewed"]


# ---------------------------------------------------------------------------
# The built eol_worst of the CI sample
# ---------------------------------------------------------------------------

def built(path):
    if not path.is_file():
        pytest.fail(f"{path} not found; run make library and make eol-worst first")
    return path


def test_every_built_eol_worst_value_is_the_largest_of_the_eol_corners():
    corner = load_corner(Kit.load(), "eol_worst")
    assert corner["combines"] == CORNERS
    _, _, cells = read_configuration(CI)
    for cell in cells:
        worst = library_tables(built(BUILD / "lib" / "eol_worst" / f"{cell}.lib"))
        written = [library_tables(built(BUILD / "lib" / name / f"{cell}.lib")) for name in CORNERS]
        fines = [measurement_reader(read_measurement(BUILD / "measure" / name / f"{cell}.json"))
                 for name in CORNERS]
        assert worst_problems(worst, written, fines) == [], cell


def test_the_merged_eol_worst_is_read_by_opensta_and_yosys_without_a_warning(tmp_path):
    assert tool_read_problems(built(BUILD / "lib" / "eol_worst.lib"), tmp_path) == []


def test_every_built_eol_worst_leakage_energy_and_capacitance_is_the_largest_of_the_eol_corners():
    _, _, cells = read_configuration(CI)
    for cell in cells:
        worst = library_figures(built(BUILD / "lib" / "eol_worst" / f"{cell}.lib"))
        corners = {name: library_figures(built(BUILD / "lib" / name / f"{cell}.lib"))
                   for name in CORNERS}
        assert figure_problems(worst, corners) == [], cell


@pytest.mark.parametrize("lose", ["power", "leakage", "pin"])
def test_a_corner_without_a_power_leakage_or_pin_entry_is_an_error(lose):
    first = measurement("eol_uniform", 0.3, 1.0)
    second = measurement("eol_idle", 0.3, 1.0)
    if lose == "power":
        second["power"][0]["pin"] = "Z"
    elif lose == "leakage":
        del second["leakage"]["!A"]
    else:
        del second["pins"]["A"]["capacitance"]
    with pytest.raises(FlowError, match="corner eol_idle has no"):
        worst_measurement([first, second], ["eol_uniform", "eol_idle"], "eol_worst")


# ---------------------------------------------------------------------------
# The netlist that signoff simulates for eol_worst
# ---------------------------------------------------------------------------

def test_reference_is_the_corner_with_the_least_largest_share_in_every_order():
    from jeage.worst import reference_corner

    # eol_worst holds 0.33 ns at (0.5, 0.01); the corners lie 0, 10 and 30 ps away
    values = {"eol_uniform": 0.32, "eol_skewed": 0.30, "eol_idle": 0.33}
    for order in itertools.permutations(CORNERS):
        found = {name: measurement(name, values[name], 3.0) for name in order}
        worst = worst_measurement([found[name] for name in order], list(order), "eol_worst")
        name, share = reference_corner(worst, found)
        assert name == "eol_idle" and share == pytest.approx(0.0)


def test_reference_takes_the_first_of_equals_and_needs_every_corner():
    from jeage.worst import reference_corner

    found = {name: measurement(name, 0.33, 3.0) for name in CORNERS}
    worst = worst_measurement([found[name] for name in CORNERS], CORNERS, "eol_worst")
    assert reference_corner(worst, found)[0] == "eol_uniform"
    del found["eol_skewed"]
    with pytest.raises(FlowError, match="no eol_skewed measurement"):
        reference_corner(worst, found)
