# ---------------------------------------------------------------------------
# test_step_control.py  Step comparison limit and worst pick
# ---------------------------------------------------------------------------

import pytest

from jeage.characterise import check_step, point_timing, worst_difference
from jeage.errors import FlowError


def point(rise, fall=0.1, rise_transition=0.2, fall_transition=0.3):
    return {"cell_rise": rise, "cell_fall": fall,
            "rise_transition": rise_transition, "fall_transition": fall_transition}


def test_step_just_inside_limit_passes():
    check_step(0.499)


def test_step_just_past_limit_fails():
    with pytest.raises(FlowError, match="0.501 ps"):
        check_step(0.501)


def test_step_at_limit_fails():
    with pytest.raises(FlowError):
        check_step(0.5)


def test_worst_difference_in_both_orders():
    chosen = [point(0.1000), point(0.2000)]
    reference = [point(0.1003), point(0.2001)]
    worst, place = worst_difference(chosen, reference)
    assert worst == pytest.approx(0.3)
    assert place == (0, "cell_rise")
    worst, place = worst_difference(list(reversed(chosen)), list(reversed(reference)))
    assert worst == pytest.approx(0.3)
    assert place == (1, "cell_rise")


def test_worst_difference_finds_a_transition():
    worst, place = worst_difference([point(0.1, fall_transition=0.3004)], [point(0.1)])
    assert place == (0, "fall_transition")
    assert worst == pytest.approx(0.4)


def test_worst_difference_rejects_unequal_sets():
    with pytest.raises(FlowError):
        worst_difference([point(0.1)], [])
    with pytest.raises(FlowError):
        worst_difference([], [])


# ---------------------------------------------------------------------------
# Stop time off the step grid
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("load", [0.0, 0.0005, 0.0227538, 0.66275, 1.03547])
def test_settle_is_a_whole_number_of_ten_picoseconds_and_never_shorter(load):
    t1, ramp, stop = point_timing(0.01, load)
    settle_ps = (stop - t1 - ramp) * 1e3
    assert settle_ps == pytest.approx(round(settle_ps / 10) * 10, abs=1e-6)
    assert settle_ps >= (3.0 + 50.0 * load) * 1e3 - 1e-6
    assert settle_ps < (3.0 + 50.0 * load) * 1e3 + 10.0


def test_the_load_whose_stop_fell_on_the_step_grid_ends_half_a_step_off():
    # inv_8 at 0.66275 pF: 3 ns plus 50 ns/pF put the stop 7.5 ps plus a whole
    # number of 5 ps steps after the ramp, on ngspice's grid
    t1, ramp, stop = point_timing(0.01, 0.66275)
    after_grid_start = (stop - t1 - ramp) * 1e3 - 7.5
    assert after_grid_start / 5.0 % 1.0 == pytest.approx(0.5, abs=1e-6)
