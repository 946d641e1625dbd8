# ---------------------------------------------------------------------------
# test_ageingreport.py  Aged over fresh ratios and the eol_worst gap
# ---------------------------------------------------------------------------

import pytest

from jeage.ageingreport import (Gap, constraint_pairs, corner_gaps, flop_section, gap_section,
                                least_squares_ratio, median_ratio, netlist_gaps)
from jeage.errors import FlowError

CORNERS = ["eol_uniform", "eol_skewed", "eol_idle"]


def test_least_squares_ratio_against_a_hand_calculation():
    # (0.1 * 0.11 + 0.2 * 0.23) / (0.01 + 0.04) = 0.057 / 0.05 = 1.14
    assert least_squares_ratio([(0.1, 0.11), (0.2, 0.23)]) == pytest.approx(1.14)


def test_a_negative_or_near_zero_fresh_value_carries_little_weight():
    # A fresh value of 1 fs aged to 10 fs would be a ratio of 10 on its own
    assert least_squares_ratio([(0.1, 0.11), (1e-6, 1e-5)]) == pytest.approx(1.1, rel=1e-6)
    assert least_squares_ratio([(0.1, 0.11), (-0.05, -0.06)]) == pytest.approx(
        (0.011 + 0.003) / (0.01 + 0.0025))


def test_median_ratio_leaves_out_fresh_values_under_two_ps():
    pairs = [(0.1, 0.11), (0.2, 0.24), (0.0019, 0.02), (-0.003, -0.0036)]
    assert median_ratio(pairs) == pytest.approx(1.2)
    assert median_ratio([(0.002, 0.0022)]) == pytest.approx(1.1)
    with pytest.raises(FlowError, match="2 ps"):
        median_ratio([(0.0019, 0.002)])
    with pytest.raises(FlowError, match="no fresh value"):
        least_squares_ratio([(0.0, 0.1)])


# ---------------------------------------------------------------------------
# eol_worst against each eol netlist
# ---------------------------------------------------------------------------

def measured(corner, rise, fall=(0.05, 0.06)):
    """One timing group of a trial cell at two slews, with cell_rise RISE and cell_fall FALL."""
    return {"cell": "sky130_fd_sc_hd__trial_1", "corner": corner, "combines": CORNERS,
            "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                      "timing_type": "combinational", "index_1": [0.01, 1.5], "index_2": [0.001],
                      "cell_rise": [[rise[0]], [rise[1]]], "cell_fall": [[fall[0]], [fall[1]]]}]}


def rise_gap(worst, corner):
    return next(gap for gap in corner_gaps(worst, corner) if gap.table == "cell_rise")


def test_the_largest_gap_is_picked_at_either_point():
    worst = measured("eol_worst", (0.110, 0.530))
    first = rise_gap(worst, measured("eol_uniform", (0.100, 0.528)))
    assert (first.slew, first.gap) == (0.01, pytest.approx(0.010))
    second = rise_gap(worst, measured("eol_uniform", (0.1095, 0.500)))
    assert (second.slew, second.gap) == (1.5, pytest.approx(0.030))
    assert second.corner == "eol_uniform" and second.share == pytest.approx(0.030 / 0.0265)


def test_the_gap_is_taken_relative_to_the_tolerance_and_in_either_sign():
    # 10 ps at 110 ps (5.5 ps) outweighs 12 ps at 512 ps (25.6 ps)
    worst = measured("eol_worst", (0.110, 0.512))
    assert rise_gap(worst, measured("eol_idle", (0.100, 0.500))).slew == 0.01
    # A corner above eol_worst by 4 ps at 100 ps outweighs one 1 ps under it
    worst = measured("eol_worst", (0.100, 0.500))
    found = rise_gap(worst, measured("eol_idle", (0.104, 0.499)))
    assert (found.slew, found.gap) == (0.01, pytest.approx(-0.004))


def test_each_corner_gets_its_own_largest_gap():
    worst = measured("eol_worst", (0.110, 0.530))
    eol = {"eol_uniform": measured("eol_uniform", (0.110, 0.500)),
           "eol_skewed": measured("eol_skewed", (0.110, 0.530)),
           "eol_idle": measured("eol_idle", (0.100, 0.530))}
    gaps = netlist_gaps(worst, eol)
    assert list(gaps) == CORNERS
    rises = {name: next(gap for gap in found if gap.table == "cell_rise")
             for name, found in gaps.items()}
    assert rises["eol_uniform"].slew == 1.5 and rises["eol_uniform"].exceeds
    assert rises["eol_skewed"].gap == 0.0 and not rises["eol_skewed"].exceeds
    assert rises["eol_idle"].slew == 0.01 and rises["eol_idle"].exceeds


@pytest.mark.parametrize("worst, value, exceeds", [
    # 5 % of 100 ps is 5 ps; under 40 ps the 2 ps floor holds
    (0.100, 0.0951, False), (0.100, 0.0949, True), (0.100, 0.1049, False), (0.100, 0.1051, True),
    (0.020, 0.0181, False), (0.020, 0.0179, True), (0.020, 0.0219, False), (0.020, 0.0221, True),
])
def test_a_gap_just_under_the_tolerance_passes_and_just_past_it_misses(worst, value, exceeds):
    gap = Gap("eol_idle", ("A", "Y", "negative_unate", "combinational"), "cell_rise", 0.01,
              0.001, worst, value)
    assert gap.exceeds == exceeds
    assert (gap.share > 1) == exceeds


def test_the_report_states_which_netlist_reproduces_every_table():
    # The tolerance at 530 ps is 26.5 ps: eol_uniform lies 26.4 ps under it, eol_skewed 26.6
    worst = measured("eol_worst", (0.110, 0.530))
    eol = {"eol_uniform": measured("eol_uniform", (0.110, 0.5036)),
           "eol_skewed": measured("eol_skewed", (0.110, 0.5034)),
           "eol_idle": measured("eol_idle", (0.100, 0.530))}
    text = "\n".join(gap_section([worst], [eol]))
    assert "| trial_1 | A to Y negative_unate | cell_rise | 1.00 | +26.40 | 1.5, 0.001 | " in text
    assert "| trial_1 | eol_uniform | 0 of 2 | A to Y negative_unate cell_rise | 1.00 | yes |" in text
    assert "| trial_1 | eol_skewed | 1 of 2 | A to Y negative_unate cell_rise | 1.00 | no |" in text
    assert "| trial_1 | eol_idle | 1 of 2 | A to Y negative_unate cell_rise | 1.82 | no |" in text
    assert "Within the tolerance, trial_1 is reproduced by its eol_uniform netlist." in text
    assert "so eol_worst can stand on signoff's arcs check" in text
    eol["eol_uniform"] = measured("eol_uniform", (0.110, 0.5034))
    text = "\n".join(gap_section([worst], [eol]))
    assert "None of the eol netlists reproduces every table of trial_1" in text
    assert "expected to miss on that cell, which then leaves the corner" in text
    assert "reproduced by" not in text


def test_a_missing_corner_measurement_group_or_point_is_an_error():
    worst = measured("eol_worst", (0.110, 0.530))
    eol = {name: measured(name, (0.100, 0.500)) for name in CORNERS}
    with pytest.raises(FlowError, match="no eol_skewed measurement of sky130_fd_sc_hd__trial_1"):
        netlist_gaps(worst, {name: eol[name] for name in ("eol_uniform", "eol_idle")})
    with pytest.raises(FlowError, match="no eol_skewed measurement"):
        gap_section([worst], [{name: eol[name] for name in ("eol_uniform", "eol_idle")}])
    with pytest.raises(FlowError, match="1 eol_worst measurements against eol corners of 0"):
        gap_section([worst], [])
    other = measured("eol_idle", (0.100, 0.500))
    other["arcs"][0]["timing_sense"] = "positive_unate"
    with pytest.raises(FlowError, match="at eol_idle has no group"):
        corner_gaps(worst, other)
    fewer = measured("eol_idle", (0.100, 0.500))
    fewer["arcs"][0]["index_1"] = [0.01, 1.0]
    with pytest.raises(FlowError, match="no cell_rise value at \\(1.5, 0.001\\)"):
        corner_gaps(worst, fewer)


# ---------------------------------------------------------------------------
# Flip-flop table
# ---------------------------------------------------------------------------

# The trial flip-flop's setup and hold values, rise table then fall table
SETUP_VALUES = [0.1, 0.2, 0.05, 0.15, 0.2, 0.3, 0.15, 0.25]
HOLD_VALUES  = [-0.05, -0.2, 0.0, -0.1, -0.1, -0.3, 0.02, -0.2]


def flop(corner, shift_ns):
    """A trial flip-flop whose CLK to Q, setup and hold grow by SHIFT_NS at every point."""
    arc = {"related_pin": "CLK", "pin": "Q", "timing_sense": "non_unate",
           "timing_type": "rising_edge", "index_1": [0.01, 1.5], "index_2": [0.001],
           "cell_rise": [[0.30 + shift_ns], [0.40 + shift_ns]],
           "cell_fall": [[0.32 + shift_ns], [0.42 + shift_ns]]}

    def group(pin, timing_type, rise, fall):
        return {"related_pin": "CLK", "pin": pin, "timing_type": timing_type,
                "index_1": [0.01, 0.5], "index_2": [0.01, 0.5],
                "rise_constraint": [[v + shift_ns for v in row] for row in rise],
                "fall_constraint": [[v + shift_ns for v in row] for row in fall]}

    pulse = {"related_pin": "CLK", "pin": "CLK", "timing_type": "min_pulse_width",
             "index_1": [0.01, 0.5], "rise_constraint": [0.16, 0.83 + shift_ns],
             "fall_constraint": [0.26 + shift_ns, 0.83 + shift_ns]}
    return {"cell": "sky130_fd_sc_hd__trial_1", "corner": corner, "arcs": [arc],
            "constraints": [group("D", "setup_rising", [[0.1, 0.2], [0.05, 0.15]],
                                  [[0.2, 0.3], [0.15, 0.25]]),
                            group("D", "hold_rising", [[-0.05, -0.2], [0.0, -0.1]],
                                  [[-0.1, -0.3], [0.02, -0.2]]), pulse]}


def test_constraint_pairs_take_every_point_of_both_tables():
    pairs = constraint_pairs(flop("tt", 0.0), flop("eol_idle", 0.004), "setup_rising")
    assert len(pairs) == 8
    assert pairs[0] == (0.1, pytest.approx(0.104)) and pairs[4] == (0.2, pytest.approx(0.204))
    assert len(constraint_pairs(flop("tt", 0.0), flop("eol_idle", 0.0), "min_pulse_width")) == 4


def test_the_flop_table_against_a_hand_calculation():
    # Every hold value grows by 4 ps: mean change +4.00 ps, and k by least squares
    # on the eight values
    lines = flop_section([flop("tt", 0.0)], {"eol_idle": [flop("eol_idle", 0.004)]}, 3)
    row = next(line for line in lines if line.startswith("| trial_1 | eol_idle"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    for values, place in ((SETUP_VALUES, 4), (HOLD_VALUES, 6)):
        k = sum(v * (v + 0.004) for v in values) / sum(v * v for v in values)
        assert cells[place:place + 2] == [f"{k:.4f}", "+4.00"]
    assert float(cells[2]) == pytest.approx((0.3 * 0.304 + 0.4 * 0.404) / 0.25, abs=1e-4)


def test_a_falling_setup_gives_a_negative_change_and_k_below_one():
    lines = flop_section([flop("tt", 0.0)], {"age_1s": [flop("age_1s", -0.002)]}, 3)
    row = next(line for line in lines if line.startswith("| trial_1 | age_1s"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[5] == "-2.00" and float(cells[4]) < 1


def test_a_table_left_out_at_the_aged_corner_is_named_and_not_paired():
    aged = flop("eol_idle", 0.004)
    del aged["constraints"][0]["fall_constraint"]
    left_out = []
    assert len(constraint_pairs(flop("tt", 0.0), aged, "setup_rising", left_out)) == 4
    assert left_out == ["setup_rising of D fall_constraint"]
    lines = flop_section([flop("tt", 0.0)], {"eol_idle": [aged]}, 3)
    assert "At eol_idle, trial_1 leaves out setup_rising of D fall_constraint" in lines[-2]


def test_an_aged_table_that_tt_lacks_is_an_error():
    fresh = flop("tt", 0.0)
    del fresh["constraints"][0]["fall_constraint"]
    with pytest.raises(FlowError, match="stands at eol_idle and not at tt"):
        constraint_pairs(fresh, flop("eol_idle", 0.004), "setup_rising")


def test_a_combinational_library_has_no_flop_table():
    assert flop_section([measured("tt", (0.1, 0.2))], {"eol_idle": [measured("eol_idle",
                                                                              (0.1, 0.2))]}, 3) == []


@pytest.mark.parametrize("edit, message", [
    (lambda m: m["constraints"][0].update(index_1=[0.01, 0.6]), "another index_1"),
    (lambda m: m["constraints"].pop(1), "no hold_rising group"),
    (lambda m: m["constraints"][1].update(pin="SCD"), "other hold_rising groups"),
])
def test_aged_constraints_off_the_tt_grid_or_missing_fail(edit, message):
    aged = flop("eol_idle", 0.004)
    edit(aged)
    with pytest.raises(FlowError, match=message):
        for timing_type in ("setup_rising", "hold_rising"):
            constraint_pairs(flop("tt", 0.0), aged, timing_type)


# ---------------------------------------------------------------------------
# Constraint gaps of a combined flip-flop
# ---------------------------------------------------------------------------

def gap_flop(corner, values):
    return {"cell": "sky130_fd_sc_hd__sdfxtp_1", "corner": corner,
            "constraints": [{"pin": "D", "timing_type": "setup_rising", "index_1": [0.01, 0.5],
                             "index_2": [0.01, 0.5, 1.5], "rise_constraint": values}]}


@pytest.mark.parametrize("first, last", [(0.004, -0.001), (-0.001, 0.004)])
def test_the_largest_constraint_gap_is_picked_in_either_order(first, last):
    from jeage.ageingreport import constraint_gaps

    base = [[0.10, 0.20, 0.30], [0.40, 0.50, 0.60]]
    worst = [[0.10 + first, 0.20, 0.30], [0.40, 0.50, 0.60 + last]]
    row, = constraint_gaps(gap_flop("eol_worst", worst), {"eol_uniform": gap_flop("eol_uniform", base)})
    assert row["gap_ps"] == pytest.approx(4.0)
    assert row["point"] == ([0.01, 0.01] if first > last else [0.5, 1.5])


def test_a_constraint_gap_keeps_its_sign():
    from jeage.ageingreport import constraint_gaps

    base = [[0.10, 0.20, 0.30], [0.40, 0.50, 0.60]]
    worst = [[0.10, 0.20, 0.30], [0.40, 0.497, 0.60]]
    row, = constraint_gaps(gap_flop("eol_worst", worst), {"eol_idle": gap_flop("eol_idle", base)})
    assert row["gap_ps"] == pytest.approx(-3.0) and row["point"] == [0.5, 0.5]


def test_a_corner_on_another_grid_is_an_error():
    from jeage.ageingreport import constraint_gaps

    other = gap_flop("eol_idle", [[0.1, 0.2], [0.3, 0.4]])
    other["constraints"][0]["index_2"] = [0.01, 0.5]
    with pytest.raises(FlowError, match="holds no table on the grid of eol_worst"):
        constraint_gaps(gap_flop("eol_worst", [[0.1] * 3, [0.2] * 3]), {"eol_idle": other})
