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
from jeage.worst import (RELATIVE_TOLERANCE, constraint_problems, constraint_tables,
                         figure_problems, library_figures, library_tables, measurement_reader,
                         tool_read_problems, worst_measurement, worst_problems,
                         written_worst_problems)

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


# ---------------------------------------------------------------------------
# Flip-flops: constraints, input power and storage groups
# ---------------------------------------------------------------------------

def flop_measurement(corner, setup, pulse, input_energy=0.01):
    """A trial flip-flop whose setup rise table holds SETUP at (0.5, 0.5) and whose
    pulse width rise table holds PULSE at 0.5."""
    found = measurement(corner, 0.3, 0.1)
    found["ff"] = {"variables": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "A"}
    found["test_cell"] = {"ff": found["ff"], "pins": {}}
    found["input_power"] = [{"pin": "A", "index_1": [0.01, 0.5], "state": "CLK=1",
                             "rise_power": [0.005, input_energy], "fall_power": [0.004, 0.006]}]
    found["constraints"] = [
        {"related_pin": "CLK", "pin": "A", "timing_type": "setup_rising",
         "index_1": [0.01, 0.5], "index_2": [0.01, 0.5], "violation_delay_degrade_pct": 10.0,
         "states": ["none"], "by_state": {}, "chosen": {},
         "rise_constraint": [[0.1, 0.12], [0.14, setup]],
         "fall_constraint": [[0.2, 0.22], [0.24, 0.26]]},
        {"related_pin": "CLK", "pin": "CLK", "timing_type": "min_pulse_width",
         "index_1": [0.01, 0.5], "violation_delay_degrade_pct": 10.0, "states": ["none"],
         "by_state": {}, "chosen": {}, "rise_constraint": [0.16, pulse],
         "fall_constraint": [0.26, 0.9]}]
    return found


@pytest.mark.parametrize("order", list(itertools.permutations([0.0, 0.004, 0.009])))
def test_larger_setup_and_pulse_width_win_in_every_order(order):
    setups = [0.15 + shift for shift in order]
    pulses = [0.83 - shift for shift in order]
    found = worst_measurement([flop_measurement(c, s, p) for c, s, p in
                               zip(CORNERS, setups, pulses)], CORNERS, "eol_worst")
    setup, pulse = found["constraints"]
    assert setup["rise_constraint"][1][1] == max(setups)
    assert setup["source"]["rise_constraint"][1][1] == CORNERS[setups.index(max(setups))]
    assert pulse["rise_constraint"][1] == max(pulses)
    assert pulse["source"]["rise_constraint"][1] == CORNERS[pulses.index(max(pulses))]
    assert setup["fall_constraint"] == [[0.2, 0.22], [0.24, 0.26]]
    assert "by_state" not in setup and found["ff"]["clocked_on"] == "CLK"


def test_a_larger_hold_wins_although_it_is_nearer_zero():
    holds = [-0.2, -0.05, -0.1]
    corners = []
    for corner, hold in zip(CORNERS, holds):
        found = flop_measurement(corner, 0.15, 0.83)
        found["constraints"][0].update(timing_type="hold_rising")
        found["constraints"][0]["rise_constraint"][1][1] = hold
        corners.append(found)
    worst = worst_measurement(corners, CORNERS, "eol_worst")
    assert worst["constraints"][0]["rise_constraint"][1][1] == -0.05


def test_input_power_takes_the_largest_at_each_point():
    found = worst_measurement([flop_measurement(c, 0.15, 0.83, energy) for c, energy in
                               zip(CORNERS, (0.011, 0.013, 0.012))], CORNERS, "eol_worst")
    assert found["input_power"][0]["rise_power"] == [0.005, 0.013]


@pytest.mark.parametrize("edit, message", [
    (lambda m: m["constraints"][0].update(index_2=[0.01, 0.6]), "index_2 differ"),
    (lambda m: m["constraints"].pop(1), "other constraint groups"),
    (lambda m: m["ff"].update(next_state="!A"), "another ff group"),
    (lambda m: m["input_power"].clear(), "0 input power entries of A"),
    (lambda m: m["constraints"][0]["rise_constraint"][0].append(0.3), "differ in shape"),
    (lambda m: m["constraints"][0]["rise_constraint"][0].__setitem__(0, "0.1"),
     "is not a finite number"),
])
def test_a_flop_corner_off_the_others_is_an_error(edit, message):
    corners = [flop_measurement(c, 0.15, 0.83) for c in CORNERS]
    edit(corners[2])
    with pytest.raises(FlowError, match=message):
        worst_measurement(corners, CORNERS, "eol_worst")


def test_a_table_that_one_corner_left_out_is_left_out_and_named():
    corners = [flop_measurement(c, 0.15, 0.83) for c in CORNERS]
    del corners[2]["constraints"][0]["fall_constraint"]
    found = worst_measurement(corners, CORNERS, "eol_worst")
    setup = found["constraints"][0]
    assert "fall_constraint" not in setup and setup["rise_constraint"][1][1] == 0.15
    assert found["left_out_constraints"] == [{"pin": "A", "timing_type": "setup_rising",
                                              "table": "fall_constraint",
                                              "lacking": ["eol_idle"]}]


def test_a_group_that_every_corner_emptied_is_dropped():
    corners = [flop_measurement(c, 0.15, 0.83) for c in CORNERS]
    for position, found in enumerate(corners):
        if position:
            del found["constraints"][0]["fall_constraint"]
        else:
            del found["constraints"][0]["rise_constraint"]
    found = worst_measurement(corners, CORNERS, "eol_worst")
    assert [entry["timing_type"] for entry in found["constraints"]] == ["min_pulse_width"]
    assert [row["table"] for row in found["left_out_constraints"]] == ["rise_constraint",
                                                                       "fall_constraint"]


# One flip-flop whose setup rise value at (0.5, 0.5) and pulse width at 0.5 are
# set by each test
FLOP_LIBRARY = Template("""\
library ("trial") {
    cell ("trial_ff") {
        pin ("CLK") {
            direction : "input";
            timing () {
                rise_constraint ("constraint_2") {
                    index_1("0.01, 0.5");
                    values("0.16, $pulse");
                }
                related_pin : "CLK";
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                rise_constraint ("constraint_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.1, 0.12", "0.14, $setup");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
    }
}
""")


def flop_tables(folder, name, setup, pulse, edit=None):
    text = FLOP_LIBRARY.substitute(setup=repr(setup), pulse=repr(pulse))
    if edit:
        assert edit[0] in text
        text = text.replace(*edit, 1)
    path = folder / f"{name}.lib"
    path.write_text(text)
    return constraint_tables(path)


def test_constraint_tables_read_one_and_two_axis_tables(tmp_path):
    tables = flop_tables(tmp_path, "one", 0.15, 0.83)
    assert tables[("trial_ff", "CLK", "D", "setup_rising", "rise_constraint")] == \
        ([0.01, 0.5], [0.01, 0.5], [[0.1, 0.12], [0.14, 0.15]])
    assert tables[("trial_ff", "CLK", "CLK", "min_pulse_width", "rise_constraint")] == \
        ([0.01, 0.5], [None], [[0.16], [0.83]])


@pytest.mark.parametrize("order", list(itertools.permutations([1.0, 1.1, 1.2])))
def test_constraint_check_passes_the_largest_and_fails_any_other_in_every_order(order, tmp_path):
    corners = {name: flop_tables(tmp_path, name, 0.15 * factor, 0.83 * factor)
               for name, factor in zip(CORNERS, order)}
    largest = flop_tables(tmp_path, "worst", 0.15 * 1.2, 0.83 * 1.2)
    assert constraint_problems(largest, corners) == []
    for name, factor in zip(CORNERS, order):
        if factor != 1.2:
            problems = constraint_problems(corners[name], corners)
            assert len(problems) == 2 and "against the largest" in problems[0]


def test_a_constraint_just_past_the_tolerance_fails(tmp_path):
    corners = {name: flop_tables(tmp_path, name, 0.15, 0.83) for name in CORNERS}
    near = flop_tables(tmp_path, "near", 0.15 * (1 - 0.5 * RELATIVE_TOLERANCE), 0.83)
    past = flop_tables(tmp_path, "past", 0.15 * (1 - 2 * RELATIVE_TOLERANCE), 0.83)
    assert constraint_problems(near, corners) == []
    problem, = constraint_problems(past, corners)
    assert "setup_rising" in problem and "at (0.5, 0.5)" in problem


def test_a_table_left_out_by_a_corner_may_be_left_out_and_one_every_corner_holds_may_not(
        tmp_path):
    corners = {name: flop_tables(tmp_path, name, 0.15, 0.83) for name in CORNERS}
    worst = dict(corners["eol_uniform"])
    key = ("trial_ff", "CLK", "D", "setup_rising", "rise_constraint")
    del worst[key]
    problem, = constraint_problems(worst, corners)
    assert "every corner holds the table, and eol_worst lacks it" in problem
    corners["eol_idle"] = {k: v for k, v in corners["eol_idle"].items() if k != key}
    assert constraint_problems(worst, corners) == []


def test_a_missing_or_garbled_constraint_table_fails(tmp_path):
    corners = {name: flop_tables(tmp_path, name, 0.15, 0.83) for name in CORNERS}
    lacking = flop_tables(tmp_path, "lacking", 0.15, 0.83,
                          ('timing_type : "min_pulse_width";', 'timing_type : "hold_rising";'))
    with pytest.raises(FlowError, match="eol_uniform lacks the constraint table"):
        constraint_problems(lacking, corners)
    with pytest.raises(FlowError, match="is not a number"):
        flop_tables(tmp_path, "garbled", "x", 0.83)
    with pytest.raises(FlowError, match="holds no constraint table"):
        constraint_problems({}, corners)
    axis = ('index_2("0.01, 0.5");', 'index_2("0.01, 0.6");')
    moved = flop_tables(tmp_path, "moved", 0.15, 0.83, axis)
    with pytest.raises(FlowError, match="other index vectors"):
        constraint_problems(moved, corners)


# ---------------------------------------------------------------------------
# The whole check of a written eol_worst library of a flip-flop
# ---------------------------------------------------------------------------

# The eol_idle sample of sdfxtp_1 as written at 13e97aa, which still held its
# constraint tables; the committed sample leaves them out after their check
SAMPLE = project_path("tests", "cases", "sdfxtp_1_eol_idle_constraints.lib")


def raised(folder, name, after, by=0.001):
    """The committed sdfxtp_1 sample with the first value after the line holding
    AFTER raised by BY."""
    lines = SAMPLE.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if after in line)
    k = next(k for k in range(start, len(lines)) if "values(" in lines[k])
    head, rest = lines[k].split('values("', 1)
    first, tail = rest.split(",", 1)
    lines[k] = f'{head}values("{float(first) + by:.10f},{tail}'
    path = folder / f"{name}.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def flop_check(worst, corners):
    return written_worst_problems(worst, dict(zip(CORNERS, corners)),
                                  {name: {"cell": "sky130_fd_sc_hd__sdfxtp_1", "arcs": []}
                                   for name in CORNERS})


def test_the_written_flop_check_passes_equal_libraries():
    assert flop_check(SAMPLE, [SAMPLE] * 3) == []


@pytest.mark.parametrize("after", ["rise_constraint (", "cell_rise ("])
@pytest.mark.parametrize("position", [0, 2])
def test_the_written_flop_check_finds_a_corner_above_eol_worst(after, position, tmp_path):
    corners = [SAMPLE] * 3
    corners[position] = raised(tmp_path, "above", after)
    problems = flop_check(SAMPLE, corners)
    assert len(problems) == 1 and "against the largest" in problems[0]
    assert flop_check(corners[position], corners) == []


def test_the_written_flop_check_needs_a_measurement_of_each_corner():
    with pytest.raises(FlowError, match="set against measurements"):
        written_worst_problems(SAMPLE, dict(zip(CORNERS, [SAMPLE] * 3)),
                               {"eol_idle": {"cell": "sky130_fd_sc_hd__sdfxtp_1", "arcs": []}})
