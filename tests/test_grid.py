# ---------------------------------------------------------------------------
# test_grid.py  Bilinear interpolation and added index points
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import FlowError
from jeage.grid import (BOUND_NS, TIMING_TABLES, add_index_points, halved, interpolate, miss)

# Three by three table whose entries all differ, rows slews and columns loads
SLEWS  = [0.01, 0.1, 1.5]
LOADS  = [0.0005, 0.005, 0.05]
VALUES = [[0.020, 0.050, 0.310],
          [0.034, 0.071, 0.352],
          [0.190, 0.260, 0.640]]


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def test_grid_points_are_returned_as_they_are():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes_in_the_last_interval():
    # A quarter of the way along the last slew interval, three quarters along the last load one
    x, y = 0.1 + 0.25 * 1.4, 0.005 + 0.75 * 0.045
    by_hand = (0.75 * 0.25 * 0.071 + 0.25 * 0.25 * 0.260
               + 0.75 * 0.75 * 0.352 + 0.25 * 0.75 * 0.640)
    assert by_hand == pytest.approx(0.3475625)
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(by_hand)


def test_off_grid_in_the_first_interval_weights_each_corner():
    x, y = 0.01 + 0.5 * 0.09, 0.0005 + 0.2 * 0.0045
    by_hand = 0.5 * 0.8 * 0.020 + 0.5 * 0.8 * 0.034 + 0.5 * 0.2 * 0.050 + 0.5 * 0.2 * 0.071
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(by_hand)


def test_swapped_axes_give_another_value():
    # Slew along rows, load along columns: swapping the query must not give the same
    x, y = 0.8, 0.004
    assert interpolate(SLEWS, LOADS, VALUES, x, y) != pytest.approx(
        interpolate(SLEWS, LOADS, [list(r) for r in zip(*VALUES)], x, y))


def test_index_that_does_not_rise_is_an_error():
    with pytest.raises(FlowError, match="not rising"):
        interpolate([0.01, 0.01, 1.5], LOADS, VALUES, 0.5, 0.001)


def test_table_that_does_not_fit_its_index_is_an_error():
    with pytest.raises(FlowError, match="does not fit"):
        interpolate(SLEWS, LOADS, VALUES[:2], 0.5, 0.001)


def test_halved_index():
    assert halved([0.0, 1.0, 3.0]) == [0.0, 0.5, 1.0, 2.0, 3.0]


# ---------------------------------------------------------------------------
# Added index points
# ---------------------------------------------------------------------------

def fine_tables(bump_ns):
    """Planar tables on the halved 2 by 2 grid, cell_fall BUMP_NS above the plane at the slew midpoint.

    Every value stays under 40 ps, where the 2 ps floor is the bound.
    """
    slews, loads = halved([0.0, 1.0]), halved([0.0, 0.01])
    plane = [[0.010 + 0.010 * x + 1.0 * y for y in loads] for x in slews]
    tables = {}
    for number, name in enumerate(TIMING_TABLES):
        tables[name] = [[value + 0.001 * number for value in row] for row in plane]
    tables["cell_fall"][1] = [value + bump_ns for value in tables["cell_fall"][1]]
    return tables


def test_midpoint_just_past_half_the_bound_adds_its_slew():
    # At 0.125 ns the bound is the 2 ps floor, so half of it is 1 ps
    found = add_index_points(fine_tables(0.00101), [0.0, 1.0], [0.0, 0.01])
    assert found["added_index_1"] == [0.5]
    assert found["added_index_2"] == []
    assert found["index_1"] == [0.0, 0.5, 1.0]
    assert found["tables"]["cell_fall"][1][0] == pytest.approx(0.016 + 0.00101)
    assert found["miss_before"][1] == "cell_fall"
    assert found["miss_before"][0] == pytest.approx(0.00101 / BOUND_NS)


def test_midpoint_just_under_half_the_bound_adds_nothing():
    found = add_index_points(fine_tables(0.00099), [0.0, 1.0], [0.0, 0.01])
    assert found["added_index_1"] == found["added_index_2"] == []
    assert found["index_1"] == [0.0, 1.0]
    assert found["miss_after"][0] == pytest.approx(0.00099 / BOUND_NS)


def test_added_point_leaves_the_other_midpoints_as_the_miss_after():
    found = add_index_points(fine_tables(0.003), [0.0, 1.0], [0.0, 0.01])
    assert found["miss_before"][0] == pytest.approx(1.5)
    assert found["miss_after"][0] == pytest.approx(0.0, abs=1e-9)


def test_centre_point_adds_both_axes():
    tables = fine_tables(0.0)
    tables["rise_transition"][1][1] += 0.0015
    found = add_index_points(tables, [0.0, 1.0], [0.0, 0.01])
    assert found["added_index_1"] == [0.5]
    assert found["added_index_2"] == [0.005]


def test_tables_that_do_not_cover_the_halved_grid_are_an_error():
    tables = fine_tables(0.0)
    del tables["fall_transition"]
    with pytest.raises(FlowError, match="fall_transition does not cover"):
        add_index_points(tables, [0.0, 1.0], [0.0, 0.01])


def test_miss_picks_the_worst_in_either_order():
    fine = fine_tables(0.0)
    fine["cell_rise"][1][0] += 0.0030
    fine["cell_fall"][0][1] += 0.0040
    coarse = {name: [[t[0][0], t[0][2]], [t[2][0], t[2][2]]] for name, t in fine.items()}
    worst = miss(coarse, [0.0, 1.0], [0.0, 0.01], halved([0.0, 1.0]), halved([0.0, 0.01]), fine)
    assert worst[1:4] == ("cell_fall", 0.0, 0.005)
    fine["cell_rise"][1][0] += 0.0020
    worst = miss(coarse, [0.0, 1.0], [0.0, 0.01], halved([0.0, 1.0]), halved([0.0, 0.01]), fine)
    assert worst[1:4] == ("cell_rise", 0.5, 0.0)


def test_positions_find_the_kit_points_among_added_ones():
    from jeage.grid import positions

    assert positions([0.01, 0.05, 0.1, 1.5], [0.01, 0.1, 1.5], "x") == [0, 2, 3]
    with pytest.raises(FlowError, match="x: the kit's index value 0.2 is not among"):
        positions([0.01, 0.05, 0.1], [0.01, 0.2], "x")


def test_bound_share_against_five_percent_or_the_two_picosecond_floor():
    from jeage.grid import bound_share

    assert bound_share(0.00501, 0.100) == pytest.approx(1.002)
    assert bound_share(-0.00499, 0.100) == pytest.approx(0.998)
    assert bound_share(0.00201, 0.010) == pytest.approx(1.005)
    assert bound_share(-0.00199, -0.010) == pytest.approx(0.995)


# ---------------------------------------------------------------------------
# Load index of an output with a capacitance of its own
# ---------------------------------------------------------------------------

KIT_LOADS = [0.0057039, 0.00658256, 0.00900533, 0.0156857, 0.0341057, 0.0848957, 0.22494]


def test_total_load_index_of_the_specified_example():
    from jeage.grid import total_load_index

    assert total_load_index(KIT_LOADS, 0.01021) == pytest.approx(
        [0.01071, 0.0156857, 0.0341057, 0.0848957, 0.22494], abs=1e-12)


def test_kit_point_just_under_the_least_external_load_is_dropped():
    from jeage.grid import total_load_index

    # 0.00900533 leaves 0.4999 fF and 0.5001 fF of external load
    assert total_load_index(KIT_LOADS, 0.00850543)[:2] == pytest.approx([0.0090055, 0.0156857])
    assert total_load_index(KIT_LOADS, 0.00850523)[:3] == pytest.approx(
        [0.0090053, 0.00900533, 0.0156857])


def test_kit_point_equal_to_the_first_point_is_kept_once():
    from jeage.grid import total_load_index

    assert total_load_index(KIT_LOADS, 0.00850533)[:2] == pytest.approx([0.00900533, 0.0156857])


def test_first_point_is_rounded_up_so_no_deck_loads_less():
    from jeage.grid import LEAST_EXTERNAL_PF, total_load_index

    index = total_load_index(KIT_LOADS, 0.009409277777777777)
    assert index[0] == pytest.approx(0.0099093)
    assert index[0] - 0.009409277777777777 >= LEAST_EXTERNAL_PF


@pytest.mark.parametrize("capacitance", [0.0, -0.001, float("nan")])
def test_output_capacitance_that_is_not_positive_is_an_error(capacitance):
    from jeage.grid import total_load_index

    with pytest.raises(FlowError, match="cannot set a load index"):
        total_load_index(KIT_LOADS, capacitance)


def test_output_capacitance_above_every_kit_point_is_an_error():
    from jeage.grid import total_load_index

    with pytest.raises(FlowError, match="no point of the kit's index"):
        total_load_index(KIT_LOADS, 0.2245)
