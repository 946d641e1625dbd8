# ---------------------------------------------------------------------------
# test_flop.py  Routes, decks, values and Liberty of the scan flip-flop
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from jeage.characterise import Arc, cell_ports, condition, screen, slew_limits
from jeage.errors import FlowError, SimulationError
from jeage.flop import (DATA_GAP_NS, INPUT_STATES, SETUP_NS, Route, clock_entry, data_routes,
                        describe_flop, edge_states, flop_plan, input_job, input_schedule,
                        input_values, leakage_jobs, leakage_states, leakage_values, plan_total,
                        point_job, point_schedule, point_values, ramp_ns, settle_ns)
from jeage.kit import Kit, full_name
from jeage.kitlib import describe_cell
from jeage.liberty import merge, write_cell_library
from jeage.logic import Function
from jeage.spice import Job, run_jobs

CELL       = "sdfxtp_1"
NEXT_STATE = "(D&!SCE) | (SCD&SCE)"
VDD        = 1.8
PORTS      = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
CORNER     = {"name": "tt", "vdd": VDD, "temp": 25, "section": "tt", "models": "models.lib"}


@pytest.fixture(scope="module")
def flop():
    return describe_flop(Kit.load(), CELL)


# ---------------------------------------------------------------------------
# Routes from next_state
# ---------------------------------------------------------------------------

def test_four_routes_of_the_scan_flop():
    routes = [(route.pin, dict(route.sides), route.sense) for route in data_routes(NEXT_STATE)]
    assert routes == [("D", {"SCD": 0, "SCE": 0}, "positive_unate"),
                      ("D", {"SCD": 1, "SCE": 0}, "positive_unate"),
                      ("SCD", {"D": 0, "SCE": 1}, "positive_unate"),
                      ("SCD", {"D": 1, "SCE": 1}, "positive_unate")]


@pytest.mark.parametrize("rising", [True, False])
def test_each_edge_moves_next_state_through_every_route(rising):
    function = Function(NEXT_STATE)
    found = edge_states(NEXT_STATE, rising)
    assert len(found) == 4
    for route, before, after in found:
        assert function(before) is (not rising)
        assert function(after) is rising
        moved = [pin for pin in before if before[pin] != after[pin]]
        assert moved == [route.pin]


def test_a_plain_flop_has_one_route_and_an_inverting_one_starts_high():
    assert data_routes("D") == [Route("D", (), "positive_unate")]
    route, = data_routes("!D")
    assert route.levels(0) == {"D": 1}


def test_next_state_with_no_unate_input_is_an_error():
    with pytest.raises(FlowError, match="follows no input in one sense"):
        data_routes("A ^ B")


def test_the_kit_describes_the_storage_groups():
    description = describe_cell(Kit.load(), CELL)
    assert description.ff == {"variables": ["IQ", "IQ_N"], "clocked_on": "CLK",
                              "next_state": NEXT_STATE}
    assert description.test_cell["ff"]["next_state"] == "D"
    assert description.test_cell["pins"]["SCE"]["signal_type"] == "test_scan_enable"
    assert description.pin_attributes == {
        "CLK": {"clock": "true"}, "D": {"nextstate_type": "data"},
        "SCD": {"nextstate_type": "scan_in"}, "SCE": {"nextstate_type": "scan_enable"}}


def test_a_combinational_cell_has_no_storage_groups():
    description = describe_cell(Kit.load(), "nor3_4")
    assert (description.ff, description.test_cell, description.pin_attributes) == ({}, {}, {})


# ---------------------------------------------------------------------------
# Counts and waveforms
# ---------------------------------------------------------------------------

def transients(job):
    return len(re.findall(r"^tran ", job.deck, re.MULTILINE))


def test_counts_by_hand(flop, tmp_path):
    # 4 routes at 4 grid corners; 2**5 leakage states in two jobs; 4 inputs at
    # the 7 slews of power_inputs_1; the 13 by 13 halved grid for each kept route
    counts = flop_plan(flop)
    assert counts == {"routes": 4, "screening_jobs": 4, "screening_transients": 16,
                      "leakage_jobs": 2, "leakage_transients": 32, "input_jobs": 4,
                      "input_transients": 28, "grid_jobs": 4, "grid_transients": 4 * 169}
    assert plan_total(flop_plan(flop, kept=[1, 2])) == (4 + 2 + 4 + 2, 16 + 32 + 28 + 2 * 169)

    # The decks hold as many transients as the plan says
    netlist, limits, arc = tmp_path / "cell.sp", slew_limits(Kit.load()), flop.arc
    screening = [point_job(flop, arc, k, arc.corners(), netlist, PORTS, CORNER, limits, "screen")
                 for k in range(4)]
    leakage, _, _ = leakage_jobs(flop, CORNER, netlist, PORTS, arc.index_1[0])
    inputs = [input_job(flop, pin, CORNER, netlist, PORTS, arc.index_1[0]) for pin in flop.inputs]
    fine = arc.halved()
    grid = point_job(flop, fine, 0, fine.grid(), netlist, PORTS, CORNER, limits, "grid")
    assert [transients(job) for job in screening] == [4] * 4
    assert [transients(job) for job in leakage] == [16, 16]
    assert [transients(job) for job in inputs] == [7] * 4
    assert transients(grid) == 169


def test_leakage_jobs_integrate_by_gear_and_the_timing_decks_do_not(flop, tmp_path):
    leakage, _, _ = leakage_jobs(flop, CORNER, tmp_path / "c.sp", PORTS, 0.01)
    grid = point_job(flop, flop.arc, 0, [(0, 0)], tmp_path / "c.sp", PORTS, CORNER,
                     slew_limits(Kit.load()), "grid")
    assert all(".option method=gear" in job.deck for job in leakage)
    assert "method=gear" not in grid.deck


def test_the_data_moves_with_the_clock_low_and_a_setup_wait_before_each_timed_edge(flop):
    route = flop.routes[2]
    waves, windows, stop = point_schedule(flop, route, 1.5, 0.162974, 0.01)
    clock = waves["CLK"].points
    moved = waves["SCD"].points
    assert [level for _, level in clock] == [0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1]

    # First edge at the fastest slew, timed edges at the point's
    assert clock[2][0] - clock[1][0] == pytest.approx(ramp_ns(0.01))
    assert clock[6][0] - clock[5][0] == pytest.approx(ramp_ns(1.5))
    assert moved[1][0] == pytest.approx(clock[4][0] + DATA_GAP_NS)
    assert windows[0][0] - moved[2][0] == pytest.approx(SETUP_NS)
    assert windows[1][1] == pytest.approx(stop)
    assert windows[0][1] - windows[0][0] == pytest.approx(ramp_ns(1.5) + settle_ns(0.162974))


def test_settling_grows_with_the_load():
    assert settle_ns(0.0005) == pytest.approx(3.03)
    assert settle_ns(0.162974) == pytest.approx(11.15)


def test_no_input_deck_clocks_in_another_value(flop):
    assert Function(NEXT_STATE)(INPUT_STATES["CLK"]) is False
    for pin in ("D", "SCD", "SCE"):
        waves, t1, _, _ = input_schedule(flop, pin, 0.5, 0.01)
        clock = [level for _, level in waves["CLK"].points]
        assert clock == [0, 0, 1]
        assert waves[pin].points[1][0] == pytest.approx(t1)
        assert Function(NEXT_STATE)({**INPUT_STATES[pin], pin: 0}) is False


def test_the_clock_deck_lowers_the_clock_before_its_own_edges(flop):
    waves, t1, t2, _ = input_schedule(flop, "CLK", 0.5, 0.01)
    times = [time for time, _ in waves["CLK"].points]
    assert [level for _, level in waves["CLK"].points] == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert times[5] == pytest.approx(t1) and times[7] == pytest.approx(t2)


# ---------------------------------------------------------------------------
# Slowest route
# ---------------------------------------------------------------------------

def small_flop(flop, routes):
    arc = Arc("CLK", "Q", [0.01, 1.5], [0.001, 0.1], [(route, "non_unate") for route in routes],
              "rising_edge")
    return dataclasses.replace(flop, arc=arc)


def linear_points(base, rise_extra, fall_extra):
    """Fine 3 by 3 points, linear in slew and load so that no index point is added."""
    points = []
    for a in range(3):
        for b in range(3):
            delay = base + 0.1 * a + 0.2 * b
            points.append({"cell_rise": delay + rise_extra, "rise_transition": 0.05 + rise_extra,
                           "rise_power": 0.01 + rise_extra,
                           "cell_fall": delay + fall_extra, "fall_transition": 0.04 + fall_extra,
                           "fall_power": 0.02 + fall_extra})
    return points


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_edge_takes_its_slowest_route_with_that_routes_transition(flop, order):
    routes = data_routes(NEXT_STATE)[:2]
    flop = small_flop(flop, [routes[k] for k in order])

    # Route 0 is slower rising, route 1 slower falling
    made = {0: linear_points(0.3, 0.02, 0.0), 1: linear_points(0.3, 0.0, 0.03)}
    values = {position: made[k] for position, k in enumerate(order)}
    entry, power = clock_entry(flop, values, [0, 1])
    slow_rise, slow_fall = order.index(0), order.index(1)
    assert entry["chosen"]["cell_rise"] == [[slow_rise] * 2] * 2
    assert entry["chosen"]["cell_fall"] == [[slow_fall] * 2] * 2
    assert entry["cell_rise"][1][1] == pytest.approx(0.3 + 0.2 + 0.4 + 0.02)
    assert entry["rise_transition"][0][0] == pytest.approx(0.07)
    assert entry["fall_transition"][0][0] == pytest.approx(0.07)
    assert power["rise_power"][0][0] == pytest.approx(0.03)
    assert entry["timing_type"] == "rising_edge" and entry["timing_sense"] == "non_unate"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_screening_keeps_the_slowest_route_of_each_edge(flop, order):
    flop = small_flop(flop, data_routes(NEXT_STATE)[:3])
    corner = {"cell_rise": 0.3, "rise_transition": 0.05, "cell_fall": 0.3, "fall_transition": 0.04}
    slow_rise = dict(corner, cell_rise=0.31)
    slow_fall = dict(corner, cell_fall=0.32)
    made = {0: [slow_rise] * 4, 1: [slow_fall] * 4}
    screening = [made[order[0]], made[order[1]], [corner] * 4]
    assert screen(flop.arc, screening) == [0, 1]


# ---------------------------------------------------------------------------
# Values and their checks
# ---------------------------------------------------------------------------

LEAKAGE = {condition(state): 0.01 for state in leakage_states(describe_flop(Kit.load(), CELL))}


def point_results(**changes):
    found = {"d1_0": 3.1e-10, "s1_0": 2.5e-11, "e1_0": -2.2e-14, "d2_0": 2.9e-10, "s2_0": 1.9e-11,
             "e2_0": -2.3e-14, "a_0": 0.0, "b_0": VDD, "c_0": 0.0}
    found.update(changes)
    return found


def values_of(flop, results):
    return point_values(results, 0, flop, flop.routes[0], 0.01, 0.0005, VDD, LEAKAGE, 0.01)


def test_point_values_and_energy(flop):
    values = values_of(flop, point_results())
    assert values["cell_rise"] == pytest.approx(0.31)
    assert values["fall_transition"] == pytest.approx(0.019)
    _, windows, _ = point_schedule(flop, flop.routes[0], 0.01, 0.0005, 0.01)
    window = (windows[0][1] - windows[0][0]) * 1e-9
    expected = (VDD * 2.2e-14 - 0.01e-9 * window - 0.5 * 0.0005e-12 * VDD ** 2) * 1e12
    assert values["rise_power"] == pytest.approx(expected)


@pytest.mark.parametrize("changes, message", [
    ({"d1_0": math.nan}, "d1_0 is 'nan'"),
    ({"s2_0": "2e-11x"}, "s2_0 is '2e-11x'"),
    ({"s1_0": -1e-12}, "not physical"),
])
def test_garbled_measure_is_an_error(flop, changes, message):
    with pytest.raises(SimulationError, match=re.escape(message)):
        values_of(flop, point_results(**changes))


def test_missing_measure_is_an_error(flop):
    results = point_results()
    del results["e2_0"]
    with pytest.raises(SimulationError, match="no value for e2_0"):
        values_of(flop, results)


@pytest.mark.parametrize("key, volts, fails", [
    ("a_0", 0.1 * VDD - 1e-6, False), ("a_0", 0.1 * VDD + 1e-6, True),
    ("b_0", 0.9 * VDD + 1e-6, False), ("b_0", 0.9 * VDD - 1e-6, True),
    ("c_0", 0.1 * VDD + 1e-6, True)])
def test_output_off_its_level_before_a_timed_edge(flop, key, volts, fails):
    results = point_results(**{key: volts})
    if fails:
        with pytest.raises(SimulationError, match="where it should hold"):
            values_of(flop, results)
    else:
        values_of(flop, results)


def leakage_results(flop, k, q, supply=-8e-12, middle=None):
    return {f"q_{k}": q, f"supply_{k}": supply, f"middle_{k}": supply if middle is None else middle}


def test_leakage_of_a_state(flop):
    states = leakage_states(flop)
    k = next(k for k, s in enumerate(states) if s == {"CLK": 1, "D": 0, "Q": 1, "SCD": 1, "SCE": 0})
    values = leakage_values(flop, leakage_results(flop, k, VDD), [k], states, VDD)
    assert values == {"CLK&!D&Q&SCD&!SCE": pytest.approx(VDD * 8e-12 * 1e9)}


@pytest.mark.parametrize("q, fails", [(0.9 * VDD + 1e-6, False), (0.9 * VDD - 1e-6, True),
                                      (0.0, True)])
def test_a_state_that_does_not_hold_its_output_is_an_error(flop, q, fails):
    states = leakage_states(flop)
    k = next(k for k, s in enumerate(states) if s["Q"] == 1)
    results = leakage_results(flop, k, q)
    if fails:
        with pytest.raises(SimulationError, match=f"state {k} .*should hold 1"):
            leakage_values(flop, results, [k], states, VDD)
    else:
        leakage_values(flop, results, [k], states, VDD)


def test_a_supply_that_takes_current_is_no_leakage(flop):
    with pytest.raises(SimulationError, match="not a leakage"):
        leakage_values(flop, leakage_results(flop, 0, 0.0, supply=1e-12), [0],
                       leakage_states(flop), VDD)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_a_current_still_moving_has_not_settled(flop, share, fails):
    results = leakage_results(flop, 0, 0.0, supply=-8e-12, middle=-8e-12 * (1 + share))
    if fails:
        with pytest.raises(SimulationError, match="has not settled"):
            leakage_values(flop, results, [0], leakage_states(flop), VDD)
    else:
        leakage_values(flop, results, [0], leakage_states(flop), VDD)


def input_results(moved=0.0):
    found = {}
    for n in range(7):
        found.update({f"q1_{n}": -7.5e-15, f"e1_{n}": -1e-14, f"q2_{n}": 7.4e-15,
                      f"e2_{n}": -2e-14, f"low_{n}": 0.0, f"high_{n}": moved})
    return found


def test_input_energy_and_charge(flop):
    tables, charges = input_values(flop, "D", input_results(), VDD, LEAKAGE, 0.01)
    assert charges == {"charge_rise": pytest.approx(7.5e-3), "charge_fall": pytest.approx(7.4e-3)}
    assert len(tables["rise_power"]) == 7
    assert tables["rise_power"][0] == pytest.approx(0.018, rel=1e-3)


def test_an_input_edge_that_moves_the_output_is_an_error(flop):
    with pytest.raises(SimulationError, match="input D, slew 0.01 ns.*should hold 0"):
        input_values(flop, "D", input_results(moved=0.5), VDD, LEAKAGE, 0.01)


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

SLEWS   = [0.01, 1.5]
LOADS   = [0.0005, 0.162974]
POWER_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]


def distinct(start):
    """A 3 by 3 table whose values all differ, and differ from every other table's."""
    return [[round(start + 0.01 * (3 * i + j), 4) for j in range(3)] for i in range(3)]


def constraints():
    found, start = [], 0.05
    for pin in ("D", "SCD", "SCE"):
        for kind in ("setup_rising", "hold_rising"):
            found.append({"related_pin": "CLK", "pin": pin, "timing_type": kind,
                          "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
                          "rise_constraint": distinct(start),
                          "fall_constraint": distinct(start + 0.1)})
            start += 0.2
    found.append({"related_pin": "CLK", "pin": "SCE", "timing_type": "hold_rising",
                  "index_1": [0.01, 1.5], "index_2": CONSTRAINT_SLEWS,
                  "rise_constraint": [[-0.011, -0.012, -0.013], [-0.014, -0.015, -0.016]],
                  "fall_constraint": [[0.021, 0.022, 0.023], [0.024, 0.025, 0.026]]})
    found.append({"related_pin": "CLK", "pin": "CLK", "timing_type": "min_pulse_width",
                  "index_1": CONSTRAINT_SLEWS, "rise_constraint": [0.17, 0.42, 1.08],
                  "fall_constraint": [0.24, 0.51, 1.19]})
    return found


def flop_measurement():
    description = describe_cell(Kit.load(), CELL)
    pins = {pin: {"direction": "input", "capacitance": 0.0018 + 0.0001 * n,
                  "rise_capacitance": 0.0019 + 0.0001 * n, "fall_capacitance": 0.0017 + 0.0001 * n,
                  **description.pin_attributes[pin]}
            for n, pin in enumerate(["CLK", "D", "SCD", "SCE"])}
    pins["Q"] = {"direction": "output", "function": "IQ", "max_capacitance": LOADS[-1]}
    arc = {"related_pin": "CLK", "pin": "Q", "timing_sense": "non_unate",
           "timing_type": "rising_edge", "index_1": SLEWS, "index_2": LOADS,
           "cell_rise": [[0.27, 1.57], [0.49, 1.69]], "cell_fall": [[0.29, 1.04], [0.50, 1.06]],
           "rise_transition": [[0.026, 1.72], [0.027, 1.73]],
           "fall_transition": [[0.019, 0.70], [0.018, 0.71]]}
    power = {"related_pin": "CLK", "pin": "Q", "index_1": SLEWS, "index_2": LOADS,
             "rise_power": [[0.039, 0.30], [0.038, 0.31]],
             "fall_power": [[0.040, -0.22], [0.041, -0.23]]}
    input_power = [{"pin": pin, "index_1": POWER_SLEWS,
                    "rise_power": [0.01 + 0.001 * n + 0.0001 * k for k in range(7)],
                    "fall_power": [0.02 + 0.001 * n + 0.0001 * k for k in range(7)]}
                   for n, pin in enumerate(["CLK", "D", "SCD", "SCE"])]
    return {"cell": full_name(CELL), "corner": "tt", "netlist": "hand-made", "pins": pins,
            "arcs": [arc], "power": [power], "input_power": input_power,
            "leakage": {"!CLK&!D&!Q&!SCD&!SCE": 0.0165, "CLK&D&Q&SCD&SCE": 0.0193},
            "ff": description.ff, "test_cell": description.test_cell,
            "constraints": constraints()}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("flop") / f"{full_name(CELL)}.lib"
    write_cell_library(Kit.load(), flop_measurement(), 26.2752, path)
    return path


@pytest.fixture(scope="module")
def cell(written):
    return parse_liberty(written.read_text()).get_group("cell", full_name(CELL))


def text(value):
    return str(value).strip('"')


def timing_groups(cell, pin, kind):
    return [group for group in cell.get_group("pin", pin).get_groups("timing")
            if text(group["timing_type"]) == kind]


def test_ff_and_test_cell(cell):
    ff = cell.get_group("ff")
    assert [text(name) for name in ff.args] == ["IQ", "IQ_N"]
    assert text(ff["clocked_on"]) == "CLK" and text(ff["next_state"]) == NEXT_STATE
    test_cell = cell.get_group("test_cell")
    assert text(test_cell.get_group("ff")["next_state"]) == "D"
    signals = {text(pin.args[0]): text(pin["signal_type"]) for pin in test_cell.get_groups("pin")
               if pin["signal_type"] is not None}
    assert signals == {"Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}


def test_clock_and_nextstate_type(cell):
    assert text(cell.get_group("pin", "CLK")["clock"]) == "true"
    kinds = {pin: text(cell.get_group("pin", pin)["nextstate_type"]) for pin in ("D", "SCD", "SCE")}
    assert kinds == {"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    assert cell.get_group("pin", "D")["clock"] is None


def test_rising_edge_group(cell):
    group, = timing_groups(cell, "Q", "rising_edge")
    assert text(group["related_pin"]) == "CLK" and text(group["timing_sense"]) == "non_unate"
    assert group.get_group("cell_rise").get_array("values")[1][1] == pytest.approx(1.69)


@pytest.mark.parametrize("number", range(6))
def test_setup_and_hold_tables_at_every_point(cell, number):
    entry = constraints()[number]
    group = next(g for g in timing_groups(cell, entry["pin"], entry["timing_type"])
                 if text(g.get_group("rise_constraint").args[0]) == "vio_3_3_1")
    assert text(group["related_pin"]) == "CLK"
    for table in ("rise_constraint", "fall_constraint"):
        found = group.get_group(table)
        assert found.get_array("index_1").ravel().tolist() == pytest.approx(CONSTRAINT_SLEWS)
        for got, want in zip(found.get_array("values").tolist(), entry[table]):
            assert got == pytest.approx(want)


def test_a_new_constraint_shape_gets_a_template_in_the_kits_pattern(written, cell):
    library = parse_liberty(written.read_text())
    template = library.get_group("lu_table_template", "vio_2_3_1")
    assert text(template["variable_1"]) == "related_pin_transition"
    assert text(template["variable_2"]) == "constrained_pin_transition"
    assert template.get_array("index_1").size == 2
    group, = [g for g in timing_groups(cell, "SCE", "hold_rising")
              if text(g.get_group("rise_constraint").args[0]) == "vio_2_3_1"]
    assert group.get_group("rise_constraint").get_array("values")[1][2] == pytest.approx(-0.016)


def test_min_pulse_width_on_the_clock(cell):
    group, = timing_groups(cell, "CLK", "min_pulse_width")
    rise = group.get_group("rise_constraint")
    assert text(rise.args[0]) == "constraint_3_0_1"
    assert rise.get_array("values").ravel().tolist() == pytest.approx([0.17, 0.42, 1.08])
    fall = group.get_group("fall_constraint").get_array("values").ravel().tolist()
    assert fall == pytest.approx([0.24, 0.51, 1.19])


def test_input_internal_power_by_transition(cell):
    power = cell.get_group("pin", "SCD").get_group("internal_power")
    assert power["related_pin"] is None
    rise = power.get_group("rise_power")
    assert text(rise.args[0]) == "power_inputs_1"
    assert rise.get_array("values").ravel().tolist() == pytest.approx(
        [0.012 + 0.0001 * k for k in range(7)])


def test_output_power_and_leakage_with_when(cell):
    power = cell.get_group("pin", "Q").get_group("internal_power")
    assert text(power["related_pin"]) == "CLK"
    assert power.get_group("fall_power").get_array("values")[1][1] == pytest.approx(-0.23)
    when = {text(g["when"]): g["value"] for g in cell.get_groups("leakage_power")}
    assert when == pytest.approx({"!CLK&!D&!Q&!SCD&!SCE": 0.0165, "CLK&D&Q&SCD&SCE": 0.0193})


def test_max_transition_of_a_data_pin_comes_from_its_own_tables(cell):
    assert cell.get_group("pin", "D")["max_transition"] == pytest.approx(1.5)


def test_opensta_reads_the_flop_with_no_warning(written, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log


def test_opensta_warns_on_a_missing_template(written, tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(written.read_text().replace('rise_constraint ("vio_2_3_1")',
                                                  'rise_constraint ("vio_9_9_1")'))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {broken}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert "vio_9_9_1 not found" in result.stdout + result.stderr


def test_yosys_reads_the_flop(written):
    if shutil.which("yosys") is None:
        pytest.fail("Yosys is not on PATH")
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr


def test_merge_finds_the_new_constraint_templates(written, tmp_path):
    output = merge([written], "tt", Kit.load(), tmp_path / "tt.lib")
    library = parse_liberty(output.read_text())
    assert library.get_group("lu_table_template", "vio_2_3_1") is not None
    assert library.get_group("lu_table_template", "constraint_3_0_1") is not None


@pytest.mark.parametrize("change, message", [
    (lambda c: c.update(timing_type="recovery_rising"), "not a constraint the writer knows"),
    (lambda c: (c.pop("fall_constraint"), c.pop("rise_constraint")),
     "no rise_constraint or fall_constraint"),
    (lambda c: c["rise_constraint"].pop(), "does not fit its index of 3 points"),
    (lambda c: c["rise_constraint"][0].append(0.3), "does not fit its index of 3 points"),
    (lambda c: c.pop("index_2"), "no index_2"),
    (lambda c: c.update(pin="SCX"), "a table of pin SCX, which the cell does not have"),
])
def test_garbled_constraint_is_an_error(tmp_path, change, message):
    measured = flop_measurement()
    change(measured["constraints"][0])
    with pytest.raises(FlowError, match=message):
        write_cell_library(Kit.load(), measured, 26.2752, tmp_path / "x.lib")


def test_a_group_left_with_one_table_writes_that_table_alone(tmp_path):
    measured = flop_measurement()
    del measured["constraints"][0]["fall_constraint"]
    entry = measured["constraints"][0]
    path = write_cell_library(Kit.load(), measured, 26.2752, tmp_path / "x.lib")
    cell = parse_liberty(path.read_text()).get_group("cell")
    group = next(g for g in timing_groups(cell, entry["pin"], entry["timing_type"])
                 if not g.get_groups("fall_constraint"))
    values = group.get_group("rise_constraint").get_array("values").tolist()
    assert values[0] == pytest.approx(entry["rise_constraint"][0])


def test_input_power_off_the_kit_index_is_an_error(tmp_path):
    measured = flop_measurement()
    measured["input_power"][1]["index_1"] = POWER_SLEWS[:6]
    with pytest.raises(FlowError, match="pin D internal power: 6 slews"):
        write_cell_library(Kit.load(), measured, 26.2752, tmp_path / "x.lib")


def test_rising_edge_without_output_power_is_an_error(tmp_path):
    measured = flop_measurement()
    measured["power"] = []
    with pytest.raises(FlowError, match="CLK to Q: the measurement has no rise_power"):
        write_cell_library(Kit.load(), measured, 26.2752, tmp_path / "x.lib")


# ---------------------------------------------------------------------------
# Simulated
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_one_clock_to_output_point_against_a_deck_of_its_own(extracted):
    kit, netlist, corner, folder = extracted(CELL)
    flop = describe_flop(kit, CELL)
    arc = flop.arc
    i, j = 3, 3
    slew, load = arc.index_1[i], arc.index_2[j]
    ports = cell_ports(netlist, CELL)
    job = point_job(flop, arc, 0, [(i, j)], netlist, ports, corner, slew_limits(kit), "one point")

    # Second deck: D by its own PWL, the clock a pulse train of three periods,
    # the delay from the clock's third crossing to the output's first rise
    ramp, fast = slew / 0.6, 0.01 / 0.6
    deck = f"""* sdfxtp_1 clock to output by a clock pulse train
.lib {corner['models']} tt
.include {netlist.resolve()}
.temp 25
.option gmin=1e-15
Vvpwr VPWR 0 {VDD}
Vvpb  VPB  0 {VDD}
Vvgnd VGND 0 0
Vvnb  VNB  0 0
Vscd  SCD  0 0
Vsce  SCE  0 0
Vd    D    0 pwl(0 0 20n 0 {20 + fast}n {VDD})
Vclk  CLK  0 pwl(0 0 1n 0 {1 + fast}n {VDD} 15n {VDD} {15 + fast}n 0
+ 25n 0 {25 + ramp}n {VDD})
Cload Q 0 {load}p
Xcell {' '.join(ports)} {full_name(CELL)}
.control
set num_threads=1
tran 5p 45n 0 5p
meas tran clock when v(CLK)={VDD / 2} rise=2
meas tran output when v(Q)={VDD / 2} rise=1 td=20n
meas tran low when v(Q)={0.2 * VDD} rise=1 td=20n
meas tran high when v(Q)={0.8 * VDD} rise=1 td=20n
let delay = output - clock
let transition = high - low
echo RESULT delay $&delay
echo RESULT transition $&transition
.endc
.end
"""
    ours, second = run_jobs([job, Job("sdfxtp_1/clock_to_output/pulse_train", deck,
                                      ["delay", "transition"])], 2, folder / "build")
    print(f"CLK to Q rise at {slew} ns, {load} pF: flow {ours['d1_0'] * 1e12:.2f} ps, "
          f"own deck {second['delay'] * 1e12:.2f} ps")
    assert ours["d1_0"] == pytest.approx(second["delay"], abs=0.5e-12)
    assert ours["s1_0"] == pytest.approx(second["transition"], abs=0.5e-12)
    assert 0.2e-9 < ours["d1_0"] < 0.6e-9
