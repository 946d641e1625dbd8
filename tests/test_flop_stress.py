# ---------------------------------------------------------------------------
# test_flop_stress.py  Stress states and fractions of a flip-flop
# ---------------------------------------------------------------------------

import itertools

import pytest

from jeage.ageing import (STATE_RAIL_SHARE, FlopStates, flop_stress_levels, flop_stress_table,
                          kit_inputs, loading_levels, reached, shift_table, device_parameters,
                          state_weights, stress_table)
from jeage.errors import FlowError
from jeage.kit import project_path
from jeage.logic import Function
from jeage.nbti import read_coefficients, static_shift
from jeage.workloads import read_workload

NEXT_STATE = "(D&!SCE) | (SCD&SCE)"
NAMES      = ["CLK", "D", "SCD", "SCE", "IQ"]
VECTORS    = list(itertools.product((0, 1), repeat=len(NAMES)))
HAND       = project_path("tests", "cases", "workload_flop_hand.toml")


class Fixed:
    """A workload of fixed probabilities of logic 1; a clock's is its duty."""

    def __init__(self, values):
        self.values = values

    def probability(self, cell, pin, clocks=()):
        return self.values[pin]


def states(levels=None):
    return FlopStates(None, ["CLK", "D", "SCD", "SCE"], NAMES, VECTORS, levels or [],
                      Function(NEXT_STATE), "CLK", "Q", "IQ")


# ---------------------------------------------------------------------------
# Loading the stored value
# ---------------------------------------------------------------------------

def test_loading_moves_the_fewest_inputs():
    function = Function(NEXT_STATE)
    assert loading_levels(function, {"D": 1, "SCD": 0, "SCE": 0}, 0) == \
        {"D": 0, "SCD": 0, "SCE": 0}
    assert loading_levels(function, {"D": 1, "SCD": 1, "SCE": 0}, 0) == \
        {"D": 0, "SCD": 1, "SCE": 0}


def test_loading_takes_the_least_moved_not_the_first_counted():
    # (0, 0, 0) comes first in counting order and moves three inputs; (1, 0, 1)
    # moves one
    function = Function(NEXT_STATE)
    assert loading_levels(function, {"D": 1, "SCD": 1, "SCE": 1}, 0) == \
        {"D": 1, "SCD": 0, "SCE": 1}
    assert loading_levels(function, {"D": 0, "SCD": 0, "SCE": 0}, 1) == \
        {"D": 1, "SCD": 0, "SCE": 0}


def test_loading_a_value_that_next_state_never_takes_fails():
    with pytest.raises(FlowError, match="never takes the value 1"):
        loading_levels(Function("D&!D"), {"D": 0}, 1)


# ---------------------------------------------------------------------------
# State weights
# ---------------------------------------------------------------------------

def test_state_weights_by_hand():
    # Stored 1 with probability 0.4 * 0.7 + 0.6 * 0.2 = 0.40, and the state
    # CLK=1 D=0 SCD=1 SCE=1 IQ=1 weighs 0.3 * 0.8 * 0.7 * 0.4 * 0.40
    weights, stored = state_weights("cell", Fixed({"CLK": 0.3, "D": 0.2, "SCD": 0.7,
                                                   "SCE": 0.4}), states(), ["CLK"])
    assert stored == pytest.approx(0.40)
    assert sum(weights) == pytest.approx(1.0)
    assert weights[VECTORS.index((1, 0, 1, 1, 1))] == pytest.approx(0.3 * 0.8 * 0.7 * 0.4 * 0.40)


def test_stored_probability_follows_d_and_scd_in_both_orders():
    _, low_d = state_weights("cell", Fixed({"CLK": 0.5, "D": 0.2, "SCD": 0.7, "SCE": 0.4}),
                             states(), ["CLK"])
    _, high_d = state_weights("cell", Fixed({"CLK": 0.5, "D": 0.7, "SCD": 0.2, "SCE": 0.4}),
                              states(), ["CLK"])
    assert low_d == pytest.approx(0.40) and high_d == pytest.approx(0.50)


def test_scan_enable_never_set_stores_d_alone():
    _, stored = state_weights("cell", Fixed({"CLK": 0.5, "D": 0.1, "SCD": 0.1, "SCE": 0.0}),
                              states(), ["CLK"])
    assert stored == pytest.approx(0.1)


def test_weights_that_do_not_sum_to_one_fail():
    with pytest.raises(FlowError, match="weights sum to"):
        stress_table("cell", None, None, ["A"], [(0,), (1,)], [{}, {}], 1.8,
                     weights=[0.5, 0.4])


def test_weights_of_another_length_fail():
    with pytest.raises(FlowError, match="2 states with 1 weights"):
        stress_table("cell", None, None, ["A"], [(0,), (1,)], [{}, {}], 1.8, weights=[1.0])


# ---------------------------------------------------------------------------
# States reached
# ---------------------------------------------------------------------------

def level_sets(q_offset=0.0, clock_offset=0.0):
    return [{"Q.t0": 1.8 * vector[4] + q_offset, "CLK.t0": 1.8 * vector[0] + clock_offset}
            for vector in VECTORS]


def test_states_within_the_rail_share_are_reached():
    inside = STATE_RAIL_SHARE * 1.8 - 1e-6
    assert reached(NAMES, VECTORS, level_sets(inside), {"IQ": "Q.t0", "CLK": "CLK.t0"}, 1.8) == []


def test_a_stored_value_just_past_the_rail_share_is_not_reached():
    past = STATE_RAIL_SHARE * 1.8 + 1e-6
    problems = reached(NAMES, VECTORS, level_sets(-past), {"IQ": "Q.t0", "CLK": "CLK.t0"}, 1.8)
    assert len(problems) == 32 and "Q.t0 ends at -0.180 V, not at 0" in problems[0]


def test_a_clock_off_its_level_is_not_reached():
    problems = reached(NAMES, VECTORS, level_sets(clock_offset=0.9),
                       {"IQ": "Q.t0", "CLK": "CLK.t0"}, 1.8)
    assert len(problems) == 32


def test_a_missing_node_level_fails():
    levels = level_sets()
    del levels[3]["Q.t0"]
    with pytest.raises(KeyError):
        reached(NAMES, VECTORS, levels, {"IQ": "Q.t0", "CLK": "CLK.t0"}, 1.8)


# ---------------------------------------------------------------------------
# sdfxtp_1 against the hand calculation
# ---------------------------------------------------------------------------

def rows_by_gate(rows):
    found = {}
    for row in rows:
        found.setdefault(row.gate, []).append(row)
    return found


@pytest.mark.ngspice
def test_sdfxtp_1_fractions_against_the_hand_calculation(extracted, tmp_path):
    # Under the hand workload the clock is high 0.3 of the time, D 0.2, SCD 0.7
    # and SCE 0.4, and the stored value is 1 with probability 0.40. The PMOS on
    # CLK (clock path) is stressed 0.7 of the time, that on the inverted clock
    # 0.3, the scan mux PMOS on SCD 0.3, on SCE 0.6 and on the inverted SCE
    # 0.4, and the PMOS whose gate falls when 1 is stored 0.40
    kit, netlist, corner, _ = extracted("sdfxtp_1")
    found = flop_stress_levels(kit, "sdfxtp_1", netlist, corner, 4, tmp_path)
    workload = read_workload(HAND, kit_inputs(kit))
    rows = rows_by_gate(flop_stress_table("sdfxtp_1", workload, found, corner["vdd"], ["CLK"]))
    hand = {"CLK": 0.7, "a_27_47": 0.3, "SCD": 0.3, "SCE": 0.6, "a_299_47": 0.4,
            "a_1520_315": 0.40}
    for gate, value in hand.items():
        assert rows[gate], f"no PMOS on {gate}"
        for row in rows[gate]:
            assert row.fraction == pytest.approx(value, abs=1e-9), \
                f"PMOS {row.device} on {gate}: stress fraction {row.fraction:.4f} against {value}"

    # Under idle the scan enable is never set, so its PMOS are stressed all the
    # time and take the static shift
    idle = dict(corner, name="eol_idle", age_s=87600 * 3600.0)
    rows = flop_stress_table("sdfxtp_1", read_workload("idle", kit_inputs(kit)), found,
                             corner["vdd"], ["CLK"])
    scan = [row for row in rows if row.gate == "SCE"]
    assert scan and all(row.fraction == 1.0 for row in scan)
    keys = {(row.model, row.width_um, row.length_um) for row in scan}
    shifts = shift_table(scan, device_parameters(keys, idle, 4, tmp_path), idle)
    coefficients = read_coefficients()
    for row in shifts:
        assert row.shift == pytest.approx(static_shift(row.kv, idle["age_s"],
                                                       coefficients.delta_v), rel=1e-12)
