# ---------------------------------------------------------------------------
# test_ageingreport.py  Aged over fresh ratios and the eol_worst gap
# ---------------------------------------------------------------------------

import pytest

from jeage.ageingreport import least_squares_ratio, median_ratio, worst_gaps
from jeage.errors import FlowError
from jeage.faultimpact import ImpactRow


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


def group(values, source="eol_uniform"):
    return {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
            "timing_type": "combinational", "index_1": [0.01, 1.5], "index_2": [0.001],
            "cell_rise": [[values[0]], [values[1]]], "cell_fall": [[0.05], [0.06]],
            "source": {"cell_rise": [[source], [source]], "cell_fall": [[source], [source]]}}


def test_worst_gap_takes_the_point_furthest_from_the_most_aged_corner_in_either_order():
    aged = {"arcs": [group([0.100, 0.500])]}
    for values, expected in (([0.110, 0.505], 0.010), ([0.101, 0.530], 0.030)):
        rows = worst_gaps({"arcs": [group(values)]}, aged)
        rise = next(row for row in rows if row[1] == "cell_rise")
        assert rise[2] == pytest.approx(expected)
    # Relative to the tolerance: 10 ps at 110 ps (5.5 ps) outweighs 12 ps at 512 ps (25.6 ps)
    rows = worst_gaps({"arcs": [group([0.110, 0.512])]}, aged)
    assert next(row for row in rows if row[1] == "cell_rise")[3] == 0.01


def test_fault_move_against_the_tolerance_just_either_side():
    # 5 % of 100 ps is 5 ps; under 40 ps the 2 ps floor holds
    assert not ImpactRow("f", 0.01, 0.001, 0.100, 0.1049).exceeds
    assert ImpactRow("f", 0.01, 0.001, 0.100, 0.1051).exceeds
    assert ImpactRow("f", 0.01, 0.001, 0.100, 0.0949).exceeds
    assert not ImpactRow("f", 0.01, 0.001, 0.020, 0.0219).exceeds
    assert ImpactRow("f", 0.01, 0.001, 0.020, 0.0221).exceeds
