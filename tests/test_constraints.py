# ---------------------------------------------------------------------------
# test_constraints.py  Setup, hold and pulse width searches of sdfxtp_1
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

import jeage.constraints as constraints
from jeage.constraintgrid import (KINK_RESOLUTION_NS, SWAP_RESOLUTION_NS, kink_interval,
                                  kink_search, pulse_variants, read_grid, swap_intervals,
                                  swap_search, write_grid)
from jeage.constraints import (AFTER_NS, CHECK_BOUND_NS, CHECK_SPAN_NS, CHECK_STEPS, CI_SUBSET,
                               ENDS_EXPECTED, EVERY_POINT, HOLD, KINK, LONG_NS, PULSE,
                               REFERENCE_AFTER_NS, SETUP, STEPS, TRIALS_PER_SEARCH, WARM_SPAN_NS,
                               WARM_STEPS, BracketError, added_points, check_points,
                               check_problems, check_searches, combined_check,
                               combined_left_out_problems, constrained_states,
                               constraint_entries, count, deadline, frame, fresh_values,
                               full_bracket, group_job, group_results, interpolate_1d, key_of,
                               kit_grid, larger, last_interval_checked, level_at, levels, merged,
                               misses, off_grid_check, offset_at, plan_searches, planned,
                               points_at, record_key, run_searches, search_groups, search_job,
                               search_result, select, step_width, table_at, table_checks,
                               trial_passes, variant, warm_bracket, warmed, widened, worst_row,
                               written_constraints)
from jeage.errors import FlowError, SimulationError
from jeage.grid import interpolate
from jeage.kit import Kit
from jeage.logic import Function, describe_state
from jeage.spice import Job, parse_results, run_jobs

CASES       = Path(__file__).parent / "cases"
VDD         = 1.8
FUNCTION    = Function("(D&!SCE) | (SCD&SCE)")
SLEWS       = [0.01, 0.5, 1.5]
GRIDS       = {(pin, kind): (SLEWS, SLEWS) for pin in ("D", "SCD", "SCE")
               for kind in (SETUP, HOLD)}
PORTS       = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
CORNER      = {"name": "tt", "vdd": VDD, "temp": 25, "section": "tt", "models": "models.lib"}
CELL        = "sky130_fd_sc_hd__sdfxtp_1"
FIRST_STATE = {"D": 0, "SCD": 1}


@pytest.fixture(scope="module")
def searches():
    return plan_searches(FUNCTION, GRIDS, SLEWS)


@pytest.fixture(scope="module")
def kit():
    return Kit.load()


def pick(searches, timing_type, pin, table, point=(0, 0), rises=None, state=None):
    for s in searches:
        if (s.timing_type, s.pin, s.table, s.point) == (timing_type, pin, table, point) \
                and (rises is None or s.data_rises == rises) \
                and (state is None or s.side_state == state):
            return s
    raise AssertionError(f"no search {timing_type} {pin} {table} {point}")


def fake_deck(search, passes, reference=0.25):
    """The RESULT values of a deck that follows the rule, with PASSES(offset) as its outcome."""
    _, target = levels(FUNCTION, search)
    found = frame(search)
    good, bad = (VDD, 0.0) if target else (0.0, VDD)
    results = {"reference": reference, "reference_final": good}

    def trial(tag, offset):
        result = passes(offset)
        results.update({f"deadline_{tag}": deadline(found.edge, reference),
                        f"level_{tag}": good if result else bad,
                        f"final_{tag}": good if result else bad,
                        f"pass_{tag}": float(result)})
        return result

    low, high = search.bracket
    low_passes, high_passes = trial("low", low), trial("high", high)
    bisect = (high_passes and not low_passes) if search.timing_type == PULSE \
        else low_passes != high_passes
    if bisect:
        passing, failing = (0, 2 ** search.steps) if low_passes else (2 ** search.steps, 0)
        for step in range(1, search.steps + 1):
            mid = (passing + failing) // 2
            results[f"mid_{step}"] = float(mid)
            if trial(str(step), offset_at(search, mid)):
                passing = mid
            else:
                failing = mid
        results["pass_end"], results["fail_end"] = float(passing), float(failing)
    return results


def record_of(search, value):
    """A search record in the form run_searches gives, with VALUE found."""
    return {"search": search.name, "timing_type": search.timing_type, "pin": search.pin,
            "table": search.table, "state": describe_state(search.side_state),
            "data_rises": search.data_rises, "clock_slew": search.clock_slew,
            "pin_slew": search.pin_slew, "bracket": list(search.bracket), "value_ns": value}


def trial_value(search):
    """A made-up value: a plane in the slews, and 50 ps above the floor for a pulse."""
    if search.timing_type == PULSE:
        return search.clock_slew / 0.6 + 0.05
    return 0.1 * search.clock_slew - 0.05 * search.pin_slew + 0.02


def planes(search):
    """SCE states that cross along the pin slew, each a plane in the slews."""
    x, y = search.clock_slew, search.pin_slew
    if search.side_state == FIRST_STATE:
        return 0.1 + 0.02 * x + 0.2 * y
    return 0.16 + 0.03 * x - 0.2 * y


def measured(searches, value=trial_value):
    """Constraint groups whose every search found VALUE(search)."""
    return constraint_entries(searches, [record_of(s, value(s)) for s in searches])


def group_of(entries, pin, timing_type):
    return next(e for e in entries if (e["pin"], e["timing_type"]) == (pin, timing_type))


def point_of(search):
    return (search.clock_slew,) if search.timing_type == PULSE else (search.clock_slew,
                                                                     search.pin_slew)


# ---------------------------------------------------------------------------
# States and counts
# ---------------------------------------------------------------------------

def test_side_states_of_the_scan_flop():
    assert constrained_states(FUNCTION, "D") == [{"SCD": 0, "SCE": 0}]
    assert constrained_states(FUNCTION, "SCD") == [{"D": 0, "SCE": 1}]
    assert constrained_states(FUNCTION, "SCE") == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]


def test_hold_starts_at_the_complement_of_the_captured_value(searches):
    setup = pick(searches, SETUP, "D", "rise_constraint")
    hold = pick(searches, HOLD, "D", "rise_constraint")
    assert levels(FUNCTION, setup) == (0, 1)
    assert levels(FUNCTION, hold) == (1, 0)

    # SCE rising with D = 1 and SCD = 0 moves the next state from 1 to 0
    scan = pick(searches, SETUP, "SCE", "rise_constraint", state={"D": 1, "SCD": 0})
    assert levels(FUNCTION, scan) == (1, 0)


def test_search_count_against_a_hand_count(searches):
    # Setup and hold of D (1 state), SCD (1) and SCE (2), each table on 3 by 3
    # points; pulse width high and low with D rising and falling at 3 slews
    hand = 4 * 2 * 2 * 9 + 2 * 2 * 3
    assert count(searches) == {"searches": hand, "trials": hand * (1 + 2 + 14)}
    assert TRIALS_PER_SEARCH == 17


def test_count_follows_the_grid():
    smaller = plan_searches(FUNCTION, {key: ([0.01, 1.5], [0.01]) for key in GRIDS}, [0.01, 1.5])
    assert count(smaller)["searches"] == 4 * 2 * 2 * 2 + 2 * 2 * 2


def test_planned_checks_against_a_hand_count():
    grids = {key: ([0.01, 0.5], [0.02, 0.4]) for key in GRIDS}
    small = plan_searches(FUNCTION, grids, [0.01, 0.5])

    # Sixteen variant tables of setup and hold, one cell each, and four pulse
    # variants of one interval
    grid = 16 * 4 + 4 * 2
    every = 16 * (1 + 4) + 4 * 1
    centres = 16 * 1 + 4 * 1
    assert planned(small, every=True) == {"searches": grid, "check_searches": every,
                                          "trials": grid * 17 + every * (3 + CHECK_STEPS)}
    assert planned(small, every=False)["check_searches"] == centres


def test_ci_subset_reaches_every_kind_and_bisects_up_to_the_kink(searches):
    chosen = select(searches, CI_SUBSET, {"rise_constraint": 0.5})

    # D hold rise on 2 by 2 points, SCE setup rise in its two stored states, and
    # the high pulse at the first slew and the kink with D rising and falling
    hand = 4 + 2 * 4 + 2 * 2
    assert count(chosen) == {"searches": hand, "trials": hand * 17}
    assert {s.timing_type for s in chosen} == {SETUP, HOLD, PULSE}
    assert {s.point for s in chosen if s.timing_type != PULSE} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert {s.point for s in chosen if s.timing_type == PULSE} == {(0, 0), (1, 0)}

    # Each table has one cell: D hold 5 points, SCE setup 5 in each state, and
    # the pulse one interval a data edge
    assert planned(chosen, every=True)["check_searches"] == 5 + 2 * 5 + 2 * 1


def test_a_subset_range_holds_both_ends(searches):
    # A clock end a rounding below 0.5 still holds it
    chosen = select(searches, (("D", SETUP, "rise_constraint", (0.7 - 0.2, 1.5), (0.01, 0.01)),))
    assert sorted(s.point for s in chosen) == [(1, 0), (2, 0)]


def test_a_subset_kink_is_read_from_the_kinks(searches):
    entry = (("CLK", PULSE, "fall_constraint", (0.01, KINK), None),)
    chosen = select(searches, entry, {"fall_constraint": 0.5})
    assert sorted({s.clock_slew for s in chosen}) == [0.01, 0.5]
    assert {s.data_rises for s in chosen} == {True, False}


@pytest.mark.parametrize("kinks", [None, {}, {"rise_constraint": 0.5}])
def test_a_subset_kink_without_a_kink_is_an_error(searches, kinks):
    entry = (("CLK", PULSE, "fall_constraint", (0.01, KINK), None),)
    with pytest.raises(FlowError, match="fall_constraint ends at a kink, which the grid does not"):
        select(searches, entry, kinks)


def test_subset_entry_without_a_search_is_an_error(searches):
    with pytest.raises(FlowError, match="subset entry hold_rising of CLK"):
        select(searches, (("CLK", HOLD, "rise_constraint", (0.01, 1.5), (0.01, 1.5)),))
    with pytest.raises(FlowError, match="subset entry setup_rising of D rise_constraint holds"):
        select(searches, (("D", SETUP, "rise_constraint", (0.6, 1.4), None),))


def test_missing_grid_is_an_error():
    with pytest.raises(FlowError, match="no constraint grid for setup_rising of D"):
        plan_searches(FUNCTION, {}, SLEWS)


def test_the_kit_grid_plans_the_kit_searches(kit):
    grid = kit_grid(kit)
    assert grid[("CLK", PULSE)] == (SLEWS, None)
    assert grid[("SCE", HOLD)] == (SLEWS, SLEWS)
    _, found, load = constraints.cell_searches(kit)
    assert count(found)["searches"] == 4 * 2 * 2 * 9 + 2 * 2 * 3
    assert load > 0

    # A pulse grid of its own sets the pulse widths alone
    _, pulses, _ = constraints.cell_searches(kit, grid={**grid, ("CLK", PULSE): ([0.01, 0.3],
                                                                               None)})
    assert sorted({s.clock_slew for s in pulses if s.timing_type == PULSE}) == [0.01, 0.3]
    with pytest.raises(FlowError, match="no min_pulse_width grid on CLK"):
        constraints.cell_searches(kit, grid={k: v for k, v in grid.items() if k[1] != PULSE})


# ---------------------------------------------------------------------------
# Trial rule
# ---------------------------------------------------------------------------

def output_edge(edge, delay, rising, ramp=0.02):
    """An output ramp whose half-supply point lies DELAY after EDGE."""
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    middle = edge + delay
    return ([0.0, middle - ramp / 2, middle + ramp / 2, 20.0], [start, start, end, end])


@pytest.mark.parametrize("rising", [True, False])
def test_trial_just_inside_and_just_outside_the_push_out(rising):
    edge, reference = 5.0, 0.3
    at = deadline(edge, reference)
    assert at == pytest.approx(edge + 0.33)
    for ratio, expected in ((1.099, True), (1.101, False)):
        times, volts = output_edge(edge, ratio * reference, rising)
        level = level_at(times, volts, at)
        assert trial_passes(reference, level, volts[-1], int(rising), VDD) is expected


def test_trial_fails_when_the_output_falls_back():
    assert trial_passes(0.3, 1.7, 1.7, 1, VDD)
    assert not trial_passes(0.3, 1.7, 0.1, 1, VDD)
    assert not trial_passes(0.3, 0.1, 1.7, 0, VDD)

    # Half supply itself is on neither side
    assert not trial_passes(0.3, 0.9, 1.7, 1, VDD)


@pytest.mark.parametrize("reference, level", [(0.0, 1.7), (-0.1, 1.7), (math.nan, 1.7),
                                              (0.3, math.nan), (0.3, math.inf)])
def test_trial_with_a_bad_reference_or_level_is_an_error(reference, level):
    with pytest.raises(SimulationError):
        trial_passes(reference, level, 1.7, 1, VDD)


def test_level_outside_the_waveform_is_an_error():
    with pytest.raises(SimulationError, match="outside the waveform"):
        level_at([0.0, 1.0], [0.0, 1.0], 2.0)


# ---------------------------------------------------------------------------
# Search records
# ---------------------------------------------------------------------------

def test_bisection_ends_one_step_above_the_boundary(searches):
    search = pick(searches, SETUP, "D", "rise_constraint")
    record = search_result(FUNCTION, search, fake_deck(search, lambda s: s >= 0.1234), VDD)
    assert len(record["steps"]) == STEPS
    assert 0.1234 <= record["value_ns"] < 0.1234 + step_width(search)
    assert record["value_ns"] - record["failing_ns"] == pytest.approx(3.0 / 2 ** 14)


def test_hold_passes_at_the_top_and_bisects_down(searches):
    search = pick(searches, HOLD, "SCE", "fall_constraint", state={"D": 1, "SCD": 0})
    record = search_result(FUNCTION, search, fake_deck(search, lambda h: h >= -0.3), VDD)
    assert -0.3 <= record["value_ns"] < -0.3 + step_width(search)
    assert record["high"]["passes"] and not record["low"]["passes"]


@pytest.mark.parametrize("outcome, words", [(True, "pass"), (False, "fail")])
def test_bracket_whose_ends_agree_is_an_error(searches, outcome, words):
    search = pick(searches, SETUP, "SCD", "fall_constraint")
    results = fake_deck(search, lambda s: outcome)
    with pytest.raises(BracketError, match=f"setup_rising/SCD/fall_constraint.*both ends of the "
                                           f"bracket -1.0 to 2.0 ns {words}"):
        search_result(FUNCTION, search, results, VDD)


def test_garbled_result_line_is_an_error():
    job = Job("sdfxtp_1/tt/search", "", list(ENDS_EXPECTED))
    with pytest.raises(SimulationError, match="result level_low is '5.36639E-O6'"):
        parse_results(job, (CASES / "constraint_garbled_output.txt").read_text())


def test_failed_measure_is_an_error():
    job = Job("sdfxtp_1/tt/search", "", list(ENDS_EXPECTED))
    with pytest.raises(SimulationError, match="failed!"):
        parse_results(job, (CASES / "constraint_failed_measure_output.txt").read_text())


@pytest.mark.parametrize("key", ["pass_end", "level_7", "mid_14", "reference_final",
                                 "deadline_high"])
def test_missing_result_line_is_an_error(searches, key):
    search = pick(searches, SETUP, "D", "fall_constraint")
    results = fake_deck(search, lambda s: s >= 0.2)
    del results[key]
    with pytest.raises(SimulationError, match=key):
        search_result(FUNCTION, search, results, VDD)


@pytest.mark.parametrize("key, value, words", [
    ("pass_5", None, "the deck judged trial 5"),
    ("mid_3", 1.0, "step 3 tried 1"),
    ("deadline_low", 7.0, "deadline at 7.0 ns"),
    ("pass_low", 0.5, "pass_low is 0.5"),
    ("pass_end", 3.0, "the deck ends on"),
    ("reference", -0.2, "reference delay -0.2 ns"),
])
def test_deck_that_strays_from_the_rule_is_an_error(searches, key, value, words):
    search = pick(searches, SETUP, "D", "fall_constraint")
    results = fake_deck(search, lambda s: s >= 0.2)
    results[key] = 1.0 - results[key] if value is None else value
    with pytest.raises(SimulationError, match=words):
        search_result(FUNCTION, search, results, VDD)


def test_reference_that_never_reaches_the_new_output_is_an_error(searches):
    search = pick(searches, SETUP, "D", "rise_constraint")
    results = fake_deck(search, lambda s: s >= 0.2)
    results["reference_final"] = 0.0
    with pytest.raises(SimulationError, match="reference trial ends at 0.0 V"):
        search_result(FUNCTION, search, results, VDD)


# ---------------------------------------------------------------------------
# Pulse width floor
# ---------------------------------------------------------------------------

def test_passing_floor_is_written(searches):
    search = pick(searches, PULSE, "CLK", "rise_constraint", (2, 0), rises=True)
    floor = 1.5 / 0.6
    assert search.bracket == pytest.approx((floor, floor + 1.0))
    record = search_result(FUNCTION, search, fake_deck(search, lambda w: True), VDD)
    assert record["value_ns"] == search.bracket[0]
    assert record["steps"] == []


def test_failing_floor_bisects_below_a_passing_top(searches):
    search = pick(searches, PULSE, "CLK", "fall_constraint", (0, 0), rises=False)
    record = search_result(FUNCTION, search, fake_deck(search, lambda w: w >= 0.26), VDD)
    assert 0.26 <= record["value_ns"] < 0.26 + 1.0 / 2 ** 14


def test_pulse_whose_floor_and_top_fail_is_an_error(searches):
    search = pick(searches, PULSE, "CLK", "rise_constraint", (1, 0), rises=False)
    with pytest.raises(BracketError,
                       match="neither the pulse of 0.8333.* nor the top 1.8333.* passes"):
        search_result(FUNCTION, search, fake_deck(search, lambda w: False), VDD)


def test_a_passing_floor_under_a_failing_top_is_an_error(searches):
    # Finding P3: a longer pulse must not fail where a shorter one passes, and
    # no wider bracket mends that, so the error is no BracketError
    search = pick(searches, PULSE, "CLK", "rise_constraint", (1, 0), rises=True)
    floor = search.bracket[0]
    with pytest.raises(FlowError, match="the pulse of 0.8333.* ns passes and the longer one of "
                                        "1.8333.* ns fails") as error:
        search_result(FUNCTION, search, fake_deck(search, lambda w: w == floor), VDD)
    assert not isinstance(error.value, BracketError)


def test_deck_that_bisects_after_a_passing_floor_is_an_error(searches):
    search = pick(searches, PULSE, "CLK", "rise_constraint", (1, 0), rises=True)
    results = fake_deck(search, lambda w: True)
    results["mid_1"] = 8192.0
    with pytest.raises(SimulationError, match="bisected although the floor passes"):
        search_result(FUNCTION, search, results, VDD)


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_floor_pulse_drops_the_repeated_corner(searches, table):
    search = pick(searches, PULSE, "CLK", table, (2, 0), rises=True)
    found = frame(search)
    low, high = search.bracket
    at_floor = merged(found.clock, low, "floor")
    assert len(at_floor) == len(found.clock) - 1
    assert len(merged(found.clock, high, "top")) == len(found.clock)
    times = [t for t, _ in points_at(at_floor, low)]
    assert all(b > a for a, b in zip(times, times[1:]))

    # The pulse's half-supply points lie the floor apart
    ramp = 1.5 / 0.6
    peak = [t for t, level in points_at(at_floor, low)][-2]
    assert peak - found.edge == pytest.approx(ramp / 2 if table == "rise_constraint"
                                              else -ramp / 2)


# ---------------------------------------------------------------------------
# Decks and frames
# ---------------------------------------------------------------------------

def test_deck_runs_every_trial_in_one_process(searches, tmp_path):
    search = pick(searches, SETUP, "D", "rise_constraint")
    job = search_job(FUNCTION, search, tmp_path / "cell.sp", PORTS, CORNER, 0.0005)
    deck = job.deck
    assert "Cload   Q 0 0.0005p" in deck
    assert sum(line.strip().startswith("tran ") for line in deck.splitlines()) == 4
    assert "repeat 14" in deck
    assert "let bisect = ($low_pass + $high_pass) eq 1" in deck
    assert "let passed = (level gt 0.9) & (final gt 0.9)" in deck
    assert job.expected == ENDS_EXPECTED

    falling = search_job(FUNCTION, pick(searches, SETUP, "D", "fall_constraint"),
                         tmp_path / "cell.sp", PORTS, CORNER, 0.0005)
    assert "let passed = (level lt 0.9) & (final lt 0.9)" in falling.deck
    pulse = search_job(FUNCTION, pick(searches, PULSE, "CLK", "rise_constraint", rises=True),
                       tmp_path / "cell.sp", PORTS, CORNER, 0.0005)
    assert "let bisect = ($high_pass - $low_pass) eq 1" in pulse.deck


def test_trial_frames_keep_their_order_over_the_bracket(searches):
    for search in searches:
        found = frame(search)
        assert found.final < found.stop
        low, high = search.bracket
        for points in (found.clock, found.data):
            for offset in (low, 0.5 * (low + high), high, found.reference):
                times = [t for t, _ in points_at(merged(points, offset, "case"), offset)]
                assert all(b > a for a, b in zip(times, times[1:]))


def test_the_reference_sits_long_ns_and_half_of_both_ramps_away(searches):
    for search in searches:
        if search.timing_type != PULSE:
            ramps = (search.clock_slew + search.pin_slew) / 0.6
            assert frame(search).reference == pytest.approx(LONG_NS + 0.5 * ramps)


def test_a_hold_stop_follows_the_later_of_the_bracket_top_and_the_reference(searches):
    # Slow slews put the reference trial's late data move past the bracket top
    fast = pick(searches, HOLD, "D", "rise_constraint", (0, 0))
    found = frame(fast)
    assert found.stop == pytest.approx(found.edge + 2.0 + 0.5 * 0.01 / 0.6 + AFTER_NS)
    slow = pick(searches, HOLD, "D", "rise_constraint", (2, 2))
    found = frame(slow)
    assert found.stop == pytest.approx(found.edge + found.reference + 0.5 * 1.5 / 0.6
                                       + REFERENCE_AFTER_NS)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_larger_in_both_orders():
    assert larger([0.2, 0.3]) == (0.3, 1)
    assert larger([0.3, 0.2]) == (0.3, 0)
    assert larger([-0.4, -0.1]) == (-0.1, 1)
    with pytest.raises(FlowError):
        larger([])


def sce_records(searches, first, second, timing_type=SETUP):
    """SCE searches with FIRST at D=0 SCD=1 and SECOND at D=1 SCD=0."""
    members = [s for s in searches if s.pin == "SCE" and s.timing_type == timing_type]
    records = []
    for s in members:
        values = first if s.side_state == FIRST_STATE else second
        records.append({"value_ns": values[s.point[0]][s.point[1]]})
    return members, records


def test_sce_table_takes_the_larger_state_in_both_orders(searches):
    a = [[0.10, 0.30, 0.20], [0.40, 0.10, 0.50], [0.00, 0.60, 0.10]]
    b = [[0.20, 0.10, 0.30], [0.10, 0.40, 0.20], [0.50, 0.20, 0.70]]
    expected = [[max(x, y) for x, y in zip(row_a, row_b)] for row_a, row_b in zip(a, b)]
    for first, second, winner in ((a, b, "D=1 SCD=0"), (b, a, "D=0 SCD=1")):
        entry, = constraint_entries(*sce_records(searches, first, second))
        assert entry["states"] == ["D=0 SCD=1", "D=1 SCD=0"]
        for table in ("rise_constraint", "fall_constraint"):
            assert entry[table] == expected
            assert entry["by_state"][table]["D=0 SCD=1"] == first
            assert entry["by_state"][table]["D=1 SCD=0"] == second
        assert entry["chosen"]["rise_constraint"][0][0] == winner


def test_entries_in_the_liberty_writers_form(searches):
    records = [{"value_ns": 0.1 * (k % 7) - 0.2} for k in range(len(searches))]
    entries = constraint_entries(searches, records)
    assert sorted((e["pin"], e["timing_type"]) for e in entries) == sorted(
        [(pin, kind) for pin in ("D", "SCD", "SCE") for kind in (SETUP, HOLD)] + [("CLK", PULSE)])
    for entry in entries:
        assert entry["related_pin"] == "CLK"
        assert entry["index_1"] == SLEWS
        if entry["timing_type"] == PULSE:
            assert "index_2" not in entry
            assert len(entry["rise_constraint"]) == len(entry["fall_constraint"]) == 3
        else:
            assert entry["index_2"] == SLEWS
            assert [len(row) for row in entry["rise_constraint"]] == [3, 3, 3]


def test_unfilled_grid_is_an_error(searches):
    members = [s for s in searches if s.pin == "D" and s.timing_type == SETUP][:-1]
    with pytest.raises(FlowError, match="do not fill the grid"):
        constraint_entries(members, [{"value_ns": 0.1}] * len(members))


# ---------------------------------------------------------------------------
# Check points
# ---------------------------------------------------------------------------

GROUP = {"pin": "D", "timing_type": SETUP, "index_1": SLEWS, "index_2": [0.02, 0.3, 0.9]}


def test_a_3_by_3_grid_has_4_centres_and_12_edge_midpoints():
    points = check_points(GROUP)
    assert len({point for point, _ in points}) == len(points) == 16
    centres = [point for point, kind in points if kind == "centre"]
    edges = [point for point, kind in points if kind == "edge"]
    assert sorted(centres) == [pytest.approx(point) for point in [
        (0.255, 0.16), (0.255, 0.6), (1.0, 0.16), (1.0, 0.6)]]
    assert len(edges) == 12

    # Outer edges included, an inner edge shared by two cells once
    assert (0.01, 0.16) in edges and (1.0, 0.9) in edges
    assert edges.count((0.5, 0.16)) == 1


def test_without_every_point_only_the_centres_are_checked():
    centres = [point for point, kind in check_points(GROUP) if kind == "centre"]
    assert check_points(GROUP, every=False) == [(point, "centre") for point in centres]


def test_a_pulse_index_of_3_points_has_2_centres():
    pulse = {"pin": "CLK", "timing_type": PULSE, "index_1": SLEWS}
    for every in (True, False):
        found = check_points(pulse, every)
        assert [kind for _, kind in found] == ["centre", "centre"]
        assert [point[0] for point, _ in found] == pytest.approx([0.255, 1.0])


def test_check_searches_cover_every_point_of_every_variant(searches):
    entries = measured(searches)
    checks = check_searches(searches, entries)

    # Sixteen variant tables of 16 points and four pulse variants of 2
    assert len(checks) == 16 * 16 + 4 * 2 == planned(searches, every=True)["check_searches"]
    assert len(check_searches(searches, entries, every=False)) == 16 * 4 + 4 * 2
    assert all(s.point is None and s.steps == CHECK_STEPS for s in checks)
    for s in checks:
        value = trial_value(s)
        assert s.bracket == pytest.approx((value - CHECK_SPAN_NS, value + CHECK_SPAN_NS))


def test_a_check_search_starts_at_its_own_states_table(searches):
    # The larger of the two states bends in the first cell; each state alone does not
    entry = group_of(measured(searches, planes), "SCE", SETUP)
    for s in check_searches(searches, [entry]):
        assert sum(s.bracket) / 2 == pytest.approx(planes(s))


def test_eight_steps_take_the_check_bracket_below_0_2_ps():
    assert 2 * CHECK_SPAN_NS / 2 ** CHECK_STEPS < 0.0002 < 2 * CHECK_SPAN_NS / 2 ** (
        CHECK_STEPS - 1)


def test_a_checked_point_in_the_last_interval_is_found(searches):
    entries = measured(searches)
    rows = [{"pin": "D", "timing_type": SETUP, "point": [1.0, 1.0]}]
    assert last_interval_checked(rows, entries)
    rows = [{"pin": "D", "timing_type": SETUP, "point": [1.0, 0.255]}]
    assert not last_interval_checked(rows, entries)


# ---------------------------------------------------------------------------
# Off-grid check
# ---------------------------------------------------------------------------

def test_interpolation_of_tables_whose_corners_all_differ():
    table = [[0.1, 0.3], [0.2, 0.7]]
    assert interpolate([0.0, 1.0], [0.0, 2.0], table, 0.5, 1.0) == pytest.approx(0.325)
    assert interpolate([0.0, 1.0], [0.0, 2.0], table, 1.0, 0.5) == pytest.approx(0.325)
    assert interpolate_1d([0.01, 0.5, 1.5], [0.2, 0.8, 2.5], 1.0) == pytest.approx(1.65)
    assert interpolate_1d([0.01, 0.5, 1.5], [0.2, 0.8, 2.5], 0.255) == pytest.approx(0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_off_grid_miss_just_inside_and_just_past_2_ps(sign):
    assert not misses(0.4, 0.4 + sign * 0.00199)
    assert misses(0.4, 0.4 + sign * 0.00201)
    assert CHECK_BOUND_NS == 0.002


@pytest.mark.parametrize("direct, table", [(None, 0.4), (0.4, math.nan), (math.inf, 0.4)])
def test_missing_or_garbled_check_input_is_an_error(direct, table):
    with pytest.raises(FlowError, match="not a number"):
        misses(direct, table)


def test_one_axis_table_of_the_wrong_length_is_an_error():
    with pytest.raises(FlowError, match="does not fit"):
        interpolate_1d([0.01, 0.5, 1.5], [0.2, 0.8], 1.0)


def checked_rows(searches, pin, timing_type, value, every=True):
    """Check rows of one group built on VALUE, its check searches finding VALUE too."""
    entry = group_of(measured(searches, value), pin, timing_type)
    checks = check_searches(searches, [entry], every)
    return off_grid_check([entry], checks, [record_of(s, value(s)) for s in checks], every)


def saddle(search):
    """0.1 x^2 - 0.1 y^2: its bends cancel at the centre of a square cell."""
    if search.timing_type == PULSE:
        return search.clock_slew / 0.6 + 0.05
    return 0.1 * (search.clock_slew ** 2 - search.pin_slew ** 2)


def test_a_saddle_passes_at_the_centre_and_misses_at_the_edges():
    grids = {key: ([0.1, 0.5], [0.2, 0.6]) for key in GRIDS}
    small = plan_searches(FUNCTION, grids, [0.1, 0.5])
    rows = checked_rows(small, "D", SETUP, saddle)
    assert len(rows) == 2 * 5

    centres = [row for row in rows if row["kind"] == "centre"]
    assert all(row["error_ns"] == pytest.approx(0.0, abs=1e-12) for row in centres)
    assert not any(row["misses"] for row in centres)
    edges = [row for row in rows if row["kind"] == "edge"]
    assert all(row["misses"] for row in edges)
    by_point = {tuple(row["point"]): row["error_ns"] for row in edges}
    assert by_point[(0.3, 0.2)] == pytest.approx(0.004)
    assert by_point[(0.1, 0.4)] == pytest.approx(-0.004)


def test_states_that_swap_inside_a_cell_miss_though_each_is_linear(searches):
    entry = group_of(measured(searches, planes), "SCE", SETUP)
    centre = (0.255, 0.255)
    for state in entry["states"]:
        own = {**entry, "rise_constraint": entry["by_state"]["rise_constraint"][state]}
        chosen = next(s for s in searches if s.pin == "SCE" and describe_state(s.side_state)
                      == state)
        expected = planes(replace(chosen, clock_slew=centre[0], pin_slew=centre[1]))
        assert table_at(own, "rise_constraint", centre) == pytest.approx(expected)

    # The first cell holds the swap; the last lies above it, where the first state rules
    rows = checked_rows(searches, "SCE", SETUP, planes, every=False)
    first = next(r for r in rows if r["point"] == pytest.approx(list(centre)))
    last = next(r for r in rows if r["point"] == pytest.approx([1.0, 1.0]))
    assert first["misses"] and first["direct_state"] == "D=0 SCD=1"
    assert first["error_ns"] == pytest.approx(0.185375 - 0.1561)
    assert not last["misses"]


def test_off_grid_check_takes_the_larger_state_and_finds_a_miss(searches):
    sce = [group_of(measured(searches), "SCE", HOLD)]
    checks = check_searches(searches, sce)
    records = []
    for s in checks:
        table = table_at(sce[0], s.table, point_of(s))
        first = s.side_state == FIRST_STATE
        if s.table == "rise_constraint":
            value = table - 0.001 if first else table + 0.0015
        else:
            value = table + 0.0021 if first else table - 0.5
        records.append(record_of(s, value))
    rows = off_grid_check(sce, checks, records)
    rise = [row for row in rows if row["table"] == "rise_constraint"]
    fall = [row for row in rows if row["table"] == "fall_constraint"]
    assert len(rise) == len(fall) == 16
    assert not any(row["misses"] for row in rise)
    assert {row["direct_state"] for row in rise} == {"D=1 SCD=0"}
    assert all(row["misses"] for row in fall)
    assert {row["direct_state"] for row in fall} == {"D=0 SCD=1"}


@pytest.mark.parametrize("sign", [1, -1])
def test_check_rows_just_inside_and_just_past_2_ps(searches, sign):
    entry = group_of(measured(searches), "D", SETUP)
    checks = check_searches(searches, [entry])
    records = []
    for s, (_, kind) in zip(checks, check_points(entry) * 2):
        error = 0.00199 if kind == "centre" else 0.00201
        records.append(record_of(s, table_at(entry, s.table, point_of(s)) - sign * error))
    for row in off_grid_check([entry], checks, records):
        assert row["misses"] == (row["kind"] == "edge")
        assert math.copysign(1, row["error_ns"]) == sign


def test_check_without_its_direct_searches_is_an_error(searches):
    entry = group_of(measured(searches), "D", SETUP)
    with pytest.raises(FlowError, match="0 direct searches of setup_rising of D"):
        off_grid_check([entry], [], [])


def test_check_lacking_one_variants_search_at_a_point_is_an_error(searches):
    entry = group_of(measured(searches), "SCE", SETUP)
    checks = check_searches(searches, [entry])
    records = [record_of(s, trial_value(s)) for s in checks]
    lost = next(k for k, s in enumerate(checks) if s.side_state != FIRST_STATE)
    del checks[lost], records[lost]
    with pytest.raises(FlowError, match="1 direct searches .* where each of its 2 variants"):
        off_grid_check([entry], checks, records)


def test_check_lacking_every_search_of_one_state_is_an_error(searches):
    entry = group_of(measured(searches), "SCE", SETUP)
    checks = check_searches(searches, [entry])
    records = [record_of(s, trial_value(s)) for s in checks]
    kept = [k for k, s in enumerate(checks) if s.side_state == FIRST_STATE]
    with pytest.raises(FlowError, match="where each of its 2 variants"):
        off_grid_check([entry], [checks[k] for k in kept], [records[k] for k in kept])


@pytest.mark.parametrize("garble", ["nan", "none", "missing"])
def test_check_record_without_a_value_fails(searches, garble):
    entry = group_of(measured(searches), "D", SETUP)
    checks = check_searches(searches, [entry])
    records = [record_of(s, trial_value(s)) for s in checks]
    if garble == "missing":
        del records[3]["value_ns"]
    else:
        records[3]["value_ns"] = math.nan if garble == "nan" else None
    with pytest.raises(FlowError, match="value_ns|not a number"):
        off_grid_check([entry], checks, records)


def error_rows(errors):
    return [{"pin": "D", "timing_type": SETUP, "table": "rise_constraint", "point": [k, k],
             "error_ns": error, "misses": misses(0.4, 0.4 + error)}
            for k, error in enumerate(errors)]


def test_the_larger_error_is_the_worst_in_either_order():
    for errors, worst in (([0.003, -0.0045], 1), ([-0.0045, 0.003], 0)):
        rows = error_rows(errors)
        assert worst_row(rows) is rows[worst]
        summary, = table_checks(rows)
        assert summary["worst"] is rows[worst]
        assert (summary["points"], summary["misses"]) == (2, 2)


def test_the_first_of_two_equal_errors_is_the_worst():
    for errors in ([0.003, -0.003], [-0.003, 0.003]):
        rows = error_rows(errors)
        assert worst_row(rows) is rows[0]
        assert table_checks(rows)[0]["worst"] is rows[0]
    with pytest.raises(FlowError, match="no check row"):
        worst_row([])


def test_table_checks_keep_each_table_apart():
    rows = error_rows([0.001, 0.0025]) + [{**row, "table": "fall_constraint"}
                                          for row in error_rows([-0.003])]
    rise, fall = table_checks(rows)
    assert (rise["table"], rise["points"], rise["misses"]) == ("rise_constraint", 2, 1)
    assert (fall["table"], fall["points"], fall["misses"]) == ("fall_constraint", 1, 1)
    assert fall["worst"]["error_ns"] == -0.003


def miss_at(point, kind, missed=True, pin="D"):
    return {"pin": pin, "timing_type": SETUP, "table": "rise_constraint", "point": point,
            "kind": kind, "misses": missed}


def test_added_points_of_a_missed_edge_centre_and_passing_row():
    entry = {"pin": "D", "timing_type": SETUP, "index_1": SLEWS, "index_2": [0.02, 0.3, 0.9]}

    # Edge midpoint
    assert added_points(entry, [miss_at([0.255, 0.3], "edge")]) == [[0.255], []]
    assert added_points(entry, [miss_at([1.5, 0.6], "edge")]) == [[], [0.6]]

    # Centre
    assert added_points(entry, [miss_at([1.0, 0.16], "centre")]) == [[1.0], [0.16]]

    # Passing row and another group
    assert added_points(entry, [miss_at([1.0, 0.16], "centre", missed=False)]) == [[], []]
    assert added_points(entry, [miss_at([1.0, 0.16], "centre", pin="SCD")]) == [[], []]


def test_added_points_of_a_pulse_table_are_one_axis():
    pulse = {"pin": "CLK", "timing_type": PULSE, "index_1": SLEWS}
    row = {"pin": "CLK", "timing_type": PULSE, "table": "fall_constraint", "point": [1.0],
           "misses": True}
    assert added_points(pulse, [row]) == [[1.0]]


def check_data(errors, last=True, corner="tt", every=True):
    """Check data of D setup whose rows alternate between its two tables."""
    rows = [{"pin": "D", "timing_type": SETUP, "table": ("rise_constraint", "fall_constraint")[
        k % 2], "point": [1.0, 1.0], "kind": "centre", "error_ns": error,
        "misses": misses(0.4, 0.4 + error)} for k, error in enumerate(errors)]
    return {"cell": CELL, "corner": corner, "constraints": [],
            "off_grid": {"bound_ns": CHECK_BOUND_NS, "every": every, "rows": rows,
                         "tables": table_checks(rows),
                         "misses": sum(row["misses"] for row in rows),
                         "last_interval_checked": last}}


def test_check_verdict_just_inside_and_past_the_bound():
    assert check_problems(check_data([0.0019, -0.0019])) == []
    for errors in ([0.0019, -0.0021], [-0.0021, 0.0019]):
        problem, = check_problems(check_data(errors))
        assert "1 of 2 tables miss 2 ps at 1 points" in problem and "by -2.10 ps" in problem


def test_without_misses_only_a_check_that_cannot_judge_is_a_problem():
    assert check_problems(check_data([0.0019, -0.0021]), misses=False) == []
    assert "none was checked" in check_problems(check_data([]), misses=False)[0]
    assert "last interval" in check_problems(check_data([0.003], last=False), misses=False)[0]


def test_check_that_cannot_run_fails():
    assert "none was checked" in check_problems(check_data([]))[0]
    assert "last interval" in check_problems(check_data([0.001], last=False))[0]
    with pytest.raises(FlowError, match="no complete off-grid check"):
        check_problems({"off_grid": {"rows": []}})
    with pytest.raises(FlowError, match="no complete off-grid check"):
        check_problems([])


def test_check_data_without_table_summaries_fails():
    data = check_data([0.003])
    del data["off_grid"]["tables"]
    with pytest.raises(FlowError, match="no complete off-grid check"):
        check_problems(data)


def test_a_miss_count_that_disagrees_with_the_rows_fails():
    garbled = check_data([0.003])
    garbled["off_grid"]["misses"] = 0
    with pytest.raises(FlowError, match="counts 0 misses in 1 rows"):
        check_problems(garbled)

    # Table summaries that count another number of misses
    garbled = check_data([0.003, 0.001])
    garbled["off_grid"]["tables"][1]["misses"] = 1
    with pytest.raises(FlowError, match="counts 1 misses in 1 rows"):
        check_problems(garbled)


# ---------------------------------------------------------------------------
# Wider brackets
# ---------------------------------------------------------------------------

def setup_check(searches, value=0.1):
    search = pick(searches, SETUP, "D", "rise_constraint")
    return replace(search, point=None, bracket=warm_bracket(search, value, CHECK_SPAN_NS),
                   steps=CHECK_STEPS)


def test_a_check_bracket_widens_to_200_ps_then_to_the_full_bracket(searches):
    check = setup_check(searches)
    assert check.bracket == pytest.approx((0.084, 0.116))

    warm = widened(check)
    assert warm.bracket == pytest.approx((-0.1, 0.3))
    assert warm.steps == WARM_STEPS
    full = widened(warm)
    assert full.bracket == (-1.0, 2.0) and full.steps == STEPS
    assert widened(full) is None


def test_a_pulse_check_bracket_at_its_floor_widens_about_the_same_value(searches):
    pulse = pick(searches, PULSE, "CLK", "rise_constraint", (1, 0), rises=True)
    floor = 0.5 / 0.6
    check = replace(pulse, bracket=warm_bracket(pulse, floor + 0.004, CHECK_SPAN_NS),
                    steps=CHECK_STEPS)
    assert check.bracket == pytest.approx((floor, floor + 0.02))
    warm = widened(check)
    assert warm.bracket == pytest.approx((floor, floor + 0.204))
    assert widened(warm).bracket == full_bracket(pulse) == pytest.approx((floor, floor + 1.0))


def fake_results(monkeypatch, passes):
    """Fake deck results for every search run, each call's searches kept."""
    calls = []

    def results(function, searches, *rest):
        calls.append(list(searches))
        return [fake_deck(s, passes) for s in searches]

    monkeypatch.setattr(constraints, "search_results", results)
    return calls


@pytest.mark.parametrize("edge, brackets", [(0.15, 2), (0.9, 3)])
def test_a_bracket_whose_ends_agree_runs_again_wider(searches, monkeypatch, tmp_path, edge,
                                                     brackets):
    calls = fake_results(monkeypatch, lambda t: t >= edge)
    check = setup_check(searches)
    record, = run_searches(FUNCTION, [check], "cell.sp", CORNER, 0.0005, 1, tmp_path,
                           widen=True)
    assert len(calls) == brackets
    assert [call[0].steps for call in calls] == [CHECK_STEPS, WARM_STEPS, STEPS][:brackets]
    assert record["widened"]
    low, high = calls[-1][0].bracket
    assert edge <= record["value_ns"] < edge + (high - low) / 2 ** calls[-1][0].steps


def test_a_bracket_that_holds_its_value_is_not_widened(searches, monkeypatch, tmp_path):
    fake_results(monkeypatch, lambda t: t >= 0.105)
    record, = run_searches(FUNCTION, [setup_check(searches)], "cell.sp", CORNER, 0.0005, 1,
                           tmp_path, widen=True)
    assert not record["widened"]


def test_without_widen_a_bracket_whose_ends_agree_fails(searches, monkeypatch, tmp_path):
    calls = fake_results(monkeypatch, lambda t: t >= 0.15)
    with pytest.raises(FlowError, match="(?s)1 of 1 searches failed:.*both ends of the "
                                        "bracket .* fail"):
        run_searches(FUNCTION, [setup_check(searches)], "cell.sp", CORNER, 0.0005, 1, tmp_path)
    assert len(calls) == 1


def test_a_bracket_that_fails_past_the_full_one_fails(searches, monkeypatch, tmp_path):
    calls = fake_results(monkeypatch, lambda t: t >= 2.5)
    with pytest.raises(FlowError, match="(?s)1 of 1 searches failed:.*bracket -1.0 to 2.0 ns fail"):
        run_searches(FUNCTION, [setup_check(searches)], "cell.sp", CORNER, 0.0005, 1, tmp_path,
                     widen=True)
    assert len(calls) == 3


# ---------------------------------------------------------------------------
# One search in ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop(extracted):
    return extracted("sdfxtp_1")


def plain_deck(corner, netlist, found, offset, measures):
    """A deck of its own for one setup of D: literal sources and one transient."""
    clock = " ".join(f"{t!r}n {level * VDD}" for t, level in points_at(found.clock, offset))
    data = " ".join(f"{t!r}n {level * VDD}" for t, level in points_at(found.data, offset))
    return "\n".join([
        "* sdfxtp_1 D setup, one trial", f".lib {corner['models']} {corner['section']}",
        f".include {Path(netlist).resolve()}", f".temp {corner['temp']}",
        ".option gmin=1e-15", f"Vvpwr VPWR 0 {VDD}", f"Vvpb VPB 0 {VDD}", "Vvgnd VGND 0 0",
        "Vvnb VNB 0 0", "Vscd SCD 0 0", "Vsce SCE 0 0", f"Vclk CLK 0 pwl({clock})",
        f"Vd D 0 pwl({data})", "Cq Q 0 0.0005p",
        f"Xcell {' '.join(PORTS)} sky130_fd_sc_hd__sdfxtp_1",
        ".control", "set num_threads=1", f"tran 5p {found.stop!r}n 0 5p", *measures,
        ".endc", ".end", ""])


@pytest.mark.ngspice
def test_one_search_against_plain_simulations(flop, searches):
    kit, netlist, corner, folder = flop
    search = pick(searches, SETUP, "D", "rise_constraint")
    record, = run_searches(FUNCTION, [search], netlist, corner, 0.0005, 1, folder / "build")
    value, found = record["value_ns"], frame(search)
    assert record["failing_ns"] == pytest.approx(value - step_width(search))

    # Plain runs at the long setup, then at the found value and one step below,
    # each judged at the deadline of its own reference by a measure at a fixed time
    timing = [f"meas tran crossing when v(Q)={0.5 * VDD} rise=1 from={found.edge!r}n",
              f"let delay = crossing * 1e9 - {found.edge!r}", "echo RESULT delay $&delay"]
    long = Job("plain/reference", plain_deck(corner, netlist, found, found.reference, timing),
               ["delay"])
    reference, = run_jobs([long], 1, folder / "build")
    assert reference["delay"] == pytest.approx(record["reference_ns"], abs=1e-5)
    limit = deadline(found.edge, reference["delay"])
    measures = [f"meas tran level find v(Q) at={limit!r}n",
                f"meas tran final find v(Q) at={found.final!r}n",
                "echo RESULT level $&level", "echo RESULT final $&final"]
    jobs = [Job(f"plain/{name}", plain_deck(corner, netlist, found, offset, measures),
                ["level", "final"])
            for name, offset in (("value", value), ("below", record["failing_ns"]))]
    at_value, below = run_jobs(jobs, 2, folder / "build")
    assert trial_passes(reference["delay"], at_value["level"], at_value["final"], 1, VDD)
    assert not trial_passes(reference["delay"], below["level"], below["final"], 1, VDD)


# ---------------------------------------------------------------------------
# Tables left out after the off-grid check
# ---------------------------------------------------------------------------

def checked_data(setup_misses=True, hold_misses=False):
    entries = [{"related_pin": "CLK", "pin": "D", "timing_type": SETUP, "index_1": [0.01, 0.5],
                "index_2": [0.01, 0.5], "rise_constraint": [[0.1, 0.2], [0.3, 0.4]]},
               {"related_pin": "CLK", "pin": "D", "timing_type": HOLD, "index_1": [0.01, 0.5],
                "index_2": [0.01, 0.5], "rise_constraint": [[-0.1, -0.2], [-0.3, -0.4]],
                "fall_constraint": [[-0.5, -0.6], [-0.7, -0.8]]}]
    rows = [{"pin": "D", "timing_type": SETUP, "table": "rise_constraint",
             "point": [0.255, 0.255], "error_ns": 0.012, "misses": setup_misses},
            {"pin": "D", "timing_type": HOLD, "table": "rise_constraint",
             "point": [0.255, 0.255], "error_ns": 0.001, "misses": hold_misses},
            {"pin": "D", "timing_type": HOLD, "table": "fall_constraint",
             "point": [0.255, 0.255], "error_ns": -0.0015, "misses": False}]
    return {"cell": CELL, "corner": "tt", "constraints": entries,
            "off_grid": {"rows": rows, "tables": table_checks(rows)}}


SETUP_KEY = "flow:left_out:sky130_fd_sc_hd__sdfxtp_1/tt/D/setup_rising/rise_constraint"


def test_a_listed_miss_is_left_out_and_its_group_dropped():
    found = written_constraints(checked_data(), [(SETUP_KEY, "misses by 12 ps")])
    assert [(e["timing_type"], sorted(k for k in e if k.endswith("constraint"))) for e in found] \
        == [(HOLD, ["fall_constraint", "rise_constraint"])]


def test_a_miss_in_one_table_keeps_the_other_table_of_its_group():
    found = written_constraints(checked_data(setup_misses=False, hold_misses=True),
                                [(SETUP_KEY.replace("setup_rising", "hold_rising"), "misses")])
    hold = next(e for e in found if e["timing_type"] == HOLD)
    assert "rise_constraint" not in hold and "fall_constraint" in hold


def test_a_miss_that_is_not_listed_is_an_error():
    with pytest.raises(FlowError, match="misses at 1 of 1 points, the worst by \\+12.00 ps, "
                                        "and is not listed"):
        written_constraints(checked_data(), [])


def test_a_row_of_a_table_that_passes_must_go():
    with pytest.raises(FlowError, match="passes its off-grid check, so its row must go"):
        written_constraints(checked_data(setup_misses=False), [(SETUP_KEY, "misses")])


def test_a_table_without_a_check_cannot_be_written():
    data = checked_data()
    data["off_grid"]["tables"] = data["off_grid"]["tables"][:2]
    with pytest.raises(FlowError, match="hold_rising of D fall_constraint has no off-grid check"):
        written_constraints(data, [(SETUP_KEY, "misses")])


def test_data_without_a_check_is_an_error():
    data = checked_data()
    del data["off_grid"]["tables"]
    with pytest.raises(FlowError, match="no off-grid check"):
        written_constraints(data, [])

    del data["off_grid"]
    with pytest.raises(FlowError, match="no off-grid check"):
        written_constraints(data, [])


# ---------------------------------------------------------------------------
# Corners checked at every point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, every", [("tt", True), ("eol_idle", True),
                                           ("eol_uniform", False)])
def test_a_corner_checked_by_its_rule_passes(corner, every):
    data = check_data([0.001, -0.0015], corner=corner, every=every)
    assert check_problems(data) == []
    assert EVERY_POINT == ("tt", "eol_idle")


@pytest.mark.parametrize("corner, every", [("tt", False), ("eol_idle", False),
                                           ("eol_uniform", True)])
def test_a_corner_checked_against_its_rule_fails(corner, every):
    with pytest.raises(FlowError, match=f"constraint data of {corner} are checked .* is the rule"):
        check_problems(check_data([0.001], corner=corner, every=every))


# ---------------------------------------------------------------------------
# Measured corners on a made-up surface
# ---------------------------------------------------------------------------

D_SETUP = (("D", SETUP, "rise_constraint", (0.01, 0.5), (0.01, 0.5)),)


def curved(search):
    """A setup time that bends with both slews, by 12 ps and 18 ps at the
    midpoints of the first cell's edges."""
    return 0.1 + 0.2 * search.clock_slew ** 2 + 0.3 * search.pin_slew ** 2


def surface_run(monkeypatch, value):
    """run_searches on VALUE(search), each call's searches and widen kept."""
    calls = []

    def run(function, searches, *rest, widen=False, **options):
        calls.append({"searches": list(searches), "widen": widen})
        return [record_of(s, value(s)) for s in searches]

    monkeypatch.setattr(constraints, "run_searches", run)
    return calls


def measure(kit, monkeypatch, tmp_path, corner, value, fresh=None, every=True, known=None):
    calls = surface_run(monkeypatch, value)
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* stand-in netlist, read for its digest alone\n")
    data = constraints.measure_constraints(kit, {"name": corner, "vdd": VDD}, netlist,
                                           tmp_path, kit_grid(kit), 1, D_SETUP, every=every,
                                           fresh=fresh, known=known, log=lambda text: None)
    return data, calls


def test_a_known_check_record_stands_for_its_grid_point(kit, monkeypatch, tmp_path):
    first, _ = measure(kit, monkeypatch, tmp_path, "tt", curved)
    known = constraints.known_records(first)

    # The records of the first run cover every grid point of the second
    data, calls = measure(kit, monkeypatch, tmp_path, "tt", curved, known=known)
    assert data["reused"] == 4
    assert [len(call["searches"]) for call in calls] == [0, 5]
    assert data["searches"] == first["searches"]


def test_tt_checks_the_centre_and_edges_of_its_cell(kit, monkeypatch, tmp_path):
    data, calls = measure(kit, monkeypatch, tmp_path, "tt", curved)
    check = data["off_grid"]
    assert data["counts"] == {"searches": 4, "check_searches": 5, "trials": 4 * 17 + 5 * 11}
    assert check["every"] and check["last_interval_checked"]
    assert sorted(row["kind"] for row in check["rows"]) == ["centre"] + ["edge"] * 4
    errors = {tuple(row["point"]): row["error_ns"] for row in check["rows"]}
    assert errors[(0.255, 0.255)] == pytest.approx(0.5 * 0.49 ** 2 / 4)
    assert errors[(0.255, 0.01)] == pytest.approx(0.2 * 0.49 ** 2 / 4)
    assert errors[(0.5, 0.255)] == pytest.approx(0.3 * 0.49 ** 2 / 4)
    summary, = check["tables"]
    assert (summary["points"], summary["misses"], check["misses"]) == (5, 5, 5)

    # Misses leave the table out rather than stop the build
    assert check_problems(data, misses=False) == []
    problem, = check_problems(data)
    assert "1 of 1 tables miss 2 ps at 5 points" in problem and "by 30.01 ps" in problem

    # Grid searches on their full brackets, then checks from the table
    grid, checks = calls
    assert not grid["widen"] and checks["widen"]
    assert {s.bracket for s in grid["searches"]} == {(-1.0, 2.0)}
    entry, = data["constraints"]
    for s in checks["searches"]:
        assert s.steps == CHECK_STEPS
        assert sum(s.bracket) / 2 == pytest.approx(table_at(entry, s.table, point_of(s)))


def test_an_aged_corner_starts_each_grid_search_from_its_tt_value(kit, monkeypatch, tmp_path):
    fresh, _ = measure(kit, monkeypatch, tmp_path, "tt", curved)
    data, calls = measure(kit, monkeypatch, tmp_path, "eol_idle", lambda s: curved(s) + 0.01,
                          fresh=fresh)
    assert data["fresh_corner"] == "tt"
    assert data["counts"]["trials"] == 4 * (3 + WARM_STEPS) + 5 * (3 + CHECK_STEPS)

    grid, checks = calls
    assert grid["widen"] and checks["widen"]
    for s in grid["searches"]:
        assert s.steps == WARM_STEPS
        assert s.bracket == pytest.approx((curved(s) - WARM_SPAN_NS, curved(s) + WARM_SPAN_NS))

    # The checks start from the aged table, 10 ps above the tt one
    entry, = data["constraints"]
    for s in checks["searches"]:
        assert sum(s.bracket) / 2 == pytest.approx(table_at(entry, s.table, point_of(s)))
    assert check_problems(data, misses=False) == []


def test_an_aged_corner_at_the_centres_checks_one_point_a_cell(kit, monkeypatch, tmp_path):
    fresh, _ = measure(kit, monkeypatch, tmp_path, "tt", curved)
    data, _ = measure(kit, monkeypatch, tmp_path, "eol_uniform", curved, fresh=fresh,
                      every=False)
    row, = data["off_grid"]["rows"]
    assert row["kind"] == "centre" and row["point"] == pytest.approx([0.255, 0.255])
    assert check_problems(data, misses=False) == []


def test_an_aged_corner_cannot_start_from_itself(kit):
    with pytest.raises(FlowError, match="cannot start from its own constraint data"):
        constraints.measure_constraints(kit, {"name": "tt"}, None, None, kit_grid(kit),
                                        subset=D_SETUP, fresh={"corner": "tt"})


# ---------------------------------------------------------------------------
# Aged corners: warm-started searches on the tt grids
# ---------------------------------------------------------------------------

def fresh_data(searches, value=trial_value):
    """tt constraint data whose every search found VALUE(search)."""
    records = [record_of(s, value(s)) for s in searches]
    return {"cell": CELL, "corner": "tt", "subset": None,
            "constraints": constraint_entries(searches, records),
            "searches": records, "off_grid": {"searches": []}}


def test_a_warm_bracket_is_the_tt_value_plus_or_minus_200_ps(searches):
    setup = pick(searches, SETUP, "D", "rise_constraint")
    assert warm_bracket(setup, 0.1) == pytest.approx((-0.1, 0.3))
    assert warm_bracket(setup, -0.35) == pytest.approx((-0.55, -0.15))
    assert WARM_SPAN_NS == 0.2


def test_a_warm_pulse_bracket_never_starts_below_its_floor(searches):
    pulse = pick(searches, PULSE, "CLK", "rise_constraint", (1, 0), rises=True)
    floor = 0.5 / 0.6
    assert warm_bracket(pulse, floor)[0] == pytest.approx(floor)
    assert warm_bracket(pulse, floor + 0.19)[0] == pytest.approx(floor)
    assert warm_bracket(pulse, floor + 0.21)[0] == pytest.approx(floor + 0.01)


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_warm_bracket_without_a_tt_number_fails(searches, value):
    with pytest.raises(FlowError, match="is not a number"):
        warm_bracket(pick(searches, SETUP, "D", "rise_constraint"), value)


def test_a_tt_pulse_width_below_its_floor_fails(searches):
    pulse = pick(searches, PULSE, "CLK", "rise_constraint", (1, 0), rises=True)
    with pytest.raises(FlowError, match="lies below the floor"):
        warm_bracket(pulse, 0.5 / 0.6 - 0.001)


def test_eleven_steps_keep_the_warm_bracket_below_0_2_ps():
    assert 2 * WARM_SPAN_NS / 2 ** WARM_STEPS < 0.0002 < 2 * WARM_SPAN_NS / 2 ** (WARM_STEPS - 1)


def test_warm_searches_cover_every_tt_point(searches):
    values = fresh_values(fresh_data(searches))
    found = [warmed(s, values) for s in searches]
    assert all(s.steps == WARM_STEPS for s in found)
    for s in found:
        tt = trial_value(s)
        low, high = s.bracket
        assert high == pytest.approx(tt + WARM_SPAN_NS)
        assert low == pytest.approx(s.clock_slew / 0.6 if s.timing_type == PULSE
                                    else tt - WARM_SPAN_NS)
    assert count(found)["trials"] == len(found) * (3 + WARM_STEPS)


def test_a_warm_search_without_a_tt_value_fails(searches):
    fresh = fresh_data(searches)
    fresh["searches"] = fresh["searches"][1:]
    with pytest.raises(FlowError, match="no tt value to start the search from"):
        warmed(searches[0], fresh_values(fresh))


def test_tt_data_with_a_search_twice_fails(searches):
    fresh = fresh_data(searches)
    fresh["searches"].append(dict(fresh["searches"][0]))
    with pytest.raises(FlowError, match="hold two searches"):
        fresh_values(fresh)


def test_a_check_search_never_replaces_a_grid_value(searches):
    fresh = fresh_data(searches)
    repeated = dict(fresh["searches"][0], value_ns=9.0)
    fresh["off_grid"]["searches"] = [repeated]
    assert fresh_values(fresh)[record_key(repeated)] == fresh["searches"][0]["value_ns"]


def test_a_warm_search_lands_in_its_bracket_at_its_final_width(searches):
    search = warmed(pick(searches, SETUP, "D", "rise_constraint"),
                    fresh_values(fresh_data(searches)))
    low, high = search.bracket
    edge = low + 0.3 * (high - low)
    record = search_result(FUNCTION, search, fake_deck(search, lambda t: t >= edge), VDD)
    assert len(record["steps"]) == WARM_STEPS
    assert edge <= record["value_ns"] < edge + (high - low) / 2 ** WARM_STEPS


def test_a_warm_pulse_whose_low_end_above_the_floor_passes_fails(searches):
    pulse = pick(searches, PULSE, "CLK", "fall_constraint", (1, 0), rises=False)
    above = replace(pulse, bracket=warm_bracket(pulse, 0.5 / 0.6 + 0.3), steps=WARM_STEPS)
    with pytest.raises(BracketError, match="low end lies above the floor"):
        search_result(FUNCTION, above, fake_deck(above, lambda w: True), VDD)
    at_floor = replace(pulse, bracket=warm_bracket(pulse, 0.5 / 0.6), steps=WARM_STEPS)
    record = search_result(FUNCTION, at_floor, fake_deck(at_floor, lambda w: True), VDD)
    assert record["value_ns"] == pytest.approx(0.5 / 0.6)


def test_every_warm_and_check_trial_frame_holds_its_reference_trial(searches):
    # A hold trial's stop once followed the bracket's top alone, which a warm
    # bracket near zero puts before the reference trial's late data move
    values = fresh_values(fresh_data(searches))
    checks = check_searches(searches, measured(searches))
    for search in [warmed(s, values) for s in searches] + checks:
        found = frame(search)
        for points in (found.clock, found.data):
            assert points_at(points, found.reference)[-1][0] < found.stop


# ---------------------------------------------------------------------------
# Groups of searches in one ngspice process
# ---------------------------------------------------------------------------

def test_groups_hold_one_variant_each_and_keep_the_order(searches):
    groups = search_groups(searches, 4)
    assert sum(len(group) for group in groups) == len(searches)
    assert all(len(group) <= 4 for group in groups)
    assert all(len({variant(s) for s in group}) == 1 for group in groups)
    flat = [s for group in groups for s in group]
    for members in groups:
        assert [flat.index(s) for s in members] == sorted(flat.index(s) for s in members)
    with pytest.raises(FlowError, match="holds none"):
        search_groups(searches, 0)


def test_a_group_deck_prints_every_result_under_its_search(searches):
    members = search_groups(searches, 3)[0]
    job = group_job(FUNCTION, members, CASES / "repairs_pieces.sp", PORTS, CORNER, 0.0017)
    assert "echo RESULT reference " not in job.deck
    for k in range(len(members)):
        assert f"echo RESULT g{k}_reference " in job.deck
        assert f"echo RESULT g{k}_mid_$&step" in job.deck
    assert "tt" not in job.deck.splitlines()[3]
    assert len(job.expected) == len(members) * len(ENDS_EXPECTED)


def test_a_group_of_two_variants_is_an_error(searches):
    mixed = [pick(searches, SETUP, "D", "rise_constraint"),
             pick(searches, HOLD, "D", "rise_constraint")]
    with pytest.raises(FlowError, match="another variant"):
        group_job(FUNCTION, mixed, CASES / "repairs_pieces.sp", PORTS, CORNER, 0.0017)


def test_group_results_split_by_prefix_and_refuse_a_stray_name():
    found = group_results({"g0_reference": 0.2, "g1_reference": 0.3, "g10_mid_1": 4.0}, 11)
    assert found[0] == {"reference": 0.2} and found[1] == {"reference": 0.3}
    assert found[10] == {"mid_1": 4.0}
    for name in ("reference", "g2_reference"):
        with pytest.raises(SimulationError, match="belongs to no search"):
            group_results({name: 1.0}, 2)


@pytest.mark.ngspice
def test_a_group_finds_what_single_searches_find(extracted, tmp_path):
    # Two warm searches of one variant, each in its own process and both in one,
    # so that the second search of the group runs after the first in its process.
    # Each run has a build of its own, since a search is cached as if it ran alone.
    kit, netlist, corner, _ = extracted("sdfxtp_1")
    function, every, load = constraints.cell_searches(kit, "sdfxtp_1")
    chosen = [s for s in every if (s.timing_type, s.pin) == (HOLD, "D")
              and s.table == "rise_constraint"][:2]
    values = {key_of(s): v for s, v in zip(chosen, (-0.08, -0.2))}
    warm = [warmed(s, values) for s in chosen]
    single = run_searches(function, warm, netlist, corner, load, 2, tmp_path / "single",
                          group=1)
    grouped = run_searches(function, warm, netlist, corner, load, 2, tmp_path / "grouped",
                           group=8)
    assert len(search_groups(warm)) == 1
    for one, many in zip(single, grouped):
        assert many["value_ns"] == one["value_ns"]
        assert many["reference_ns"] == one["reference_ns"]


# ---------------------------------------------------------------------------
# Combined corners
# ---------------------------------------------------------------------------

WORST_KEY = "flow:left_out:sky130_fd_sc_hd__sdfxtp_1/eol_worst/SCE/setup_rising/fall_constraint"
DROPPED   = [{"pin": "SCE", "timing_type": SETUP, "table": "fall_constraint",
              "lacking": ["eol_idle"]}]
KEPT      = [{"pin": "SCE", "timing_type": SETUP, "rise_constraint": [[0.1]]}]
COMBINED  = {"pin": "D", "timing_type": SETUP, "index_1": [0.01, 0.5], "index_2": [0.02, 0.4],
             "rise_constraint": [[0.10, 0.14], [0.13, 0.19]]}


def centre_rows(direct):
    """A corner's own check rows: the centre of COMBINED's one cell and an edge."""
    return [{"pin": "D", "timing_type": SETUP, "table": "rise_constraint",
             "point": [0.255, 0.21], "kind": "centre", "direct_ns": direct},
            {"pin": "D", "timing_type": SETUP, "table": "rise_constraint",
             "point": [0.01, 0.21], "kind": "edge", "direct_ns": 0.5}]


def test_combined_check_takes_the_largest_corner_in_either_order():
    for idle, uniform, winner in ((0.139, 0.1415, "eol_uniform"), (0.1415, 0.139, "eol_idle")):
        row, = combined_check([COMBINED], {"eol_idle": centre_rows(idle),
                                           "eol_uniform": centre_rows(uniform)})
        assert row["direct_state"] == winner and row["kind"] == "centre"
        assert row["table_ns"] == pytest.approx(0.14)
        assert row["error_ns"] == pytest.approx(-0.0015)
        assert not row["misses"]


def test_a_combined_corner_lacking_a_centre_fails():
    with pytest.raises(FlowError, match="eol_idle holds 0 direct values of setup_rising of D"):
        combined_check([COMBINED], {"eol_idle": centre_rows(0.1)[1:],
                                    "eol_uniform": centre_rows(0.1)})


def test_a_listed_table_without_a_maximum_passes():
    assert combined_left_out_problems(CELL, "eol_worst", DROPPED, KEPT,
                                      [(WORST_KEY, "left out at eol_idle")]) == []


def test_a_table_without_a_maximum_that_is_not_listed_fails():
    problem, = combined_left_out_problems(CELL, "eol_worst", DROPPED, KEPT, [])
    assert "has no maximum, since eol_idle left it out" in problem


def test_a_row_of_a_written_combined_table_must_go():
    written = [{**KEPT[0], "fall_constraint": [[0.2]]}]
    problem, = combined_left_out_problems(CELL, "eol_worst", [], written,
                                          [(WORST_KEY, "left out")])
    assert "is written, so its row must go" in problem


# ---------------------------------------------------------------------------
# Pulse kinks and state swaps of the grid
# ---------------------------------------------------------------------------

def test_a_kink_lies_between_a_width_above_the_floor_and_one_on_it():
    entry = {"index_1": SLEWS, "rise_constraint": [0.2, 0.5 / 0.6, 1.5 / 0.6],
             "fall_constraint": [0.25, 0.9, 1.5 / 0.6]}
    assert kink_interval(entry, "rise_constraint") == (0.01, 0.5)
    assert kink_interval(entry, "fall_constraint") == (0.5, 1.5)
    assert kink_interval({**entry, "rise_constraint": [0.2, 0.9, 2.6]}, "rise_constraint") is None


def floor_run(kinks, trials=None):
    """Records of floor trials that pass above the kink of their data edge."""
    def run(searches):
        for s in searches:
            assert s.bracket[0] == pytest.approx(s.clock_slew / 0.6)
        if trials is not None:
            trials.append(len(searches))
        return [{"low": {"passes": s.clock_slew >= kinks[s.data_rises]}} for s in searches]
    return run


def test_a_kink_search_lands_just_above_the_later_kink(searches):
    variants = pulse_variants(searches, "rise_constraint")
    assert {s.data_rises for s in variants} == {True, False}
    trials = []
    found = kink_search(variants, (0.01, 0.5), floor_run({True: 0.3137, False: 0.29}, trials))
    assert 0.3137 <= found["slew"] < 0.3137 + KINK_RESOLUTION_NS
    assert found["failing"] < 0.3137
    assert found["slew"] - found["failing"] <= KINK_RESOLUTION_NS
    assert trials == [4] + [2] * len(found["steps"])


def test_a_kink_search_starts_where_one_edge_passes_at_the_low_end(searches):
    # The table's floor fails at 0.3 ns, where only the falling data edge passes
    variants = pulse_variants(searches, "rise_constraint")
    found = kink_search(variants, (0.3, 0.5), floor_run({True: 0.3137, False: 0.29}))
    assert 0.3137 <= found["slew"] < 0.3137 + KINK_RESOLUTION_NS


def test_a_kink_search_whose_floor_passes_at_the_low_end_fails(searches):
    variants = pulse_variants(searches, "rise_constraint")
    with pytest.raises(FlowError, match="the floor must fail at 0.32 ns and pass at 0.5 ns"):
        kink_search(variants, (0.32, 0.5), floor_run({True: 0.3137, False: 0.29}))


def midpoint_rows(entry, table, missed):
    """Check rows at the data-slew midpoints of ENTRY, missing where MISSED holds."""
    index_1, index_2 = entry["index_1"], entry["index_2"]
    return [{"pin": entry["pin"], "timing_type": entry["timing_type"], "table": table,
             "point": [x, 0.5 * (index_2[j] + index_2[j + 1])], "misses": missed(i, j)}
            for i, x in enumerate(index_1) for j in range(len(index_2) - 1)]


def midpoint_records(entry, table, off=0.0):
    """Direct searches of each state at the data-slew midpoints, OFF from its own table."""
    index_1, index_2 = entry["index_1"], entry["index_2"]
    found = []
    for state, values in entry["by_state"][table].items():
        own = {**entry, table: values}
        for x in index_1:
            for j in range(len(index_2) - 1):
                y = 0.5 * (index_2[j] + index_2[j + 1])
                found.append({"pin": entry["pin"], "timing_type": entry["timing_type"],
                              "table": table, "state": state, "clock_slew": x, "pin_slew": y,
                              "value_ns": table_at(own, table, (x, y)) + off})
    return found


def swap_entry(searches):
    first = [[0.30, 0.10, 0.05], [0.40, 0.20, 0.12], [0.50, 0.45, 0.3010]]
    second = [[0.10, 0.20, 0.25], [0.15, 0.25, 0.35], [0.20, 0.30, 0.3012]]
    entry, = constraint_entries(*sce_records(searches, first, second))
    return entry


def test_swap_intervals_find_a_changed_state_and_skip_a_tie(searches):
    entry = swap_entry(searches)
    every = midpoint_rows(entry, "rise_constraint", lambda i, j: True)
    records = midpoint_records(entry, "rise_constraint")
    assert swap_intervals(entry, "rise_constraint", every, records) == [(0, 0), (1, 0)]

    # One stored state has nothing to swap
    d_setup = group_of(measured(searches), "D", SETUP)
    assert swap_intervals(d_setup, "rise_constraint", every, records) == []


def test_a_swap_whose_midpoint_check_passes_is_not_searched(searches):
    entry = swap_entry(searches)
    rows = midpoint_rows(entry, "rise_constraint", lambda i, j: i == 1)
    records = midpoint_records(entry, "rise_constraint")
    assert swap_intervals(entry, "rise_constraint", rows, records) == [(1, 0)]
    assert swap_intervals(entry, "rise_constraint", [], records) == []


@pytest.mark.parametrize("off, found", [(0.0019, [(0, 0), (1, 0)]), (0.0021, [])])
def test_a_swap_where_a_state_bends_past_the_bound_is_not_searched(searches, off, found):
    # A state's own table missing its direct value means the bend, not the swap
    entry = swap_entry(searches)
    every = midpoint_rows(entry, "rise_constraint", lambda i, j: True)
    records = midpoint_records(entry, "rise_constraint", off)
    assert swap_intervals(entry, "rise_constraint", every, records) == found


def test_a_swap_search_lands_where_the_states_cross(searches):
    entry = group_of(measured(searches, planes), "SCE", SETUP)
    every = midpoint_rows(entry, "rise_constraint", lambda i, j: True)
    records = midpoint_records(entry, "rise_constraint")
    assert swap_intervals(entry, "rise_constraint", every, records) == [(0, 0), (1, 0), (2, 0)]

    def run(trials):
        return [record_of(s, planes(s)) for s in trials]

    found = swap_search(entry, "rise_constraint", 1, 0, searches, run)
    crossing = (0.06 + 0.01 * 0.5) / 0.4
    assert found["clock_slew"] == 0.5
    assert abs(found["slew"] - crossing) < SWAP_RESOLUTION_NS


# ---------------------------------------------------------------------------
# Grid file
# ---------------------------------------------------------------------------

KIT_GROUPS = {("CLK", PULSE): (SLEWS, None), ("D", SETUP): (SLEWS, SLEWS)}


def grid_found():
    return {"grid": {("CLK", PULSE): ([0.01, 0.3137, 0.5, 1.5], None),
                     ("D", SETUP): ([0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.0, 1.5])},
            "kinks": {"rise_constraint": {"tt": 0.3137}},
            "swaps": [{"corner": "tt", "round": 0, "pin": "SCE", "timing_type": SETUP,
                       "table": "rise_constraint", "clock_slew": 0.5, "slew": 0.16,
                       "steps": 8}],
            "rounds": [{"number": 0, "searches": 40, "checks": 30, "misses": 2, "added": 3}]}


def test_a_written_grid_reads_back(tmp_path):
    found = grid_found()
    path = write_grid(found, tmp_path / "constraint_grid.toml")
    read = read_grid(path, KIT_GROUPS)
    assert read["grid"] == found["grid"]
    assert read["kinks"] == found["kinks"]
    assert read["rounds"] == found["rounds"]


@pytest.mark.parametrize("edit, words", [
    (lambda found: found["grid"].update({("D", SETUP): ([0.01, 0.5, 0.255, 1.5], SLEWS)}),
     "does not rise strictly"),
    (lambda found: found["kinks"]["rise_constraint"].update(tt=0.31), "is no index point"),
    (lambda found: found["grid"].pop(("D", SETUP)), "holds \\[.*\\], the kit"),
    (lambda found: found["grid"].update({("D", SETUP): ([0.01, 0.255, 1.5], SLEWS)}),
     "lacks the kit's index points \\[0.5\\]"),
], ids=["index not rising", "kink off the index", "group missing", "kit point lost"])
def test_a_garbled_grid_fails(tmp_path, edit, words):
    found = grid_found()
    edit(found)
    path = write_grid(found, tmp_path / "constraint_grid.toml")
    with pytest.raises(FlowError, match=words):
        read_grid(path, KIT_GROUPS)


def test_a_grid_of_another_cell_fails(tmp_path):
    path = write_grid(grid_found(), tmp_path / "constraint_grid.toml")
    path.write_text(path.read_text().replace(CELL, "sky130_fd_sc_hd__dfxtp_1"))
    with pytest.raises(FlowError, match="is for sky130_fd_sc_hd__dfxtp_1, not"):
        read_grid(path, KIT_GROUPS)


# ---------------------------------------------------------------------------
# The rounds' data as a build's constraints
# ---------------------------------------------------------------------------

def rounds_data(tmp_path, monkeypatch, grid):
    import jeage.cli as cli

    monkeypatch.setattr(cli, "BUILD", tmp_path)
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* stand-in netlist\n")
    data = {"cell": CELL, "corner": "tt", "constraints": [], "searches": [],
            "grid": constraints.grid_rows(grid), "netlist_digest": constraints.file_digest(netlist)}
    path = cli.round_path("sdfxtp_1", "tt")
    path.parent.mkdir(parents=True)
    constraints.write_constraints(data, path)
    return cli, netlist


def test_the_rounds_data_stand_for_the_committed_grid(kit, tmp_path, monkeypatch):
    grid = kit_grid(kit)
    cli, netlist = rounds_data(tmp_path, monkeypatch, grid)
    assert cli.round_data("sdfxtp_1", "tt", {"grid": grid}, netlist)["corner"] == "tt"


def test_rounds_data_of_another_grid_or_netlist_are_refused(kit, tmp_path, monkeypatch):
    grid = kit_grid(kit)
    cli, netlist = rounds_data(tmp_path, monkeypatch, grid)
    other = dict(grid)
    other[("CLK", PULSE)] = ([0.01, 0.1, 0.5, 1.5], None)
    with pytest.raises(FlowError, match="searched on another grid"):
        cli.round_data("sdfxtp_1", "tt", {"grid": other}, netlist)
    netlist.write_text("* another netlist\n")
    with pytest.raises(FlowError, match="searched on another netlist"):
        cli.round_data("sdfxtp_1", "tt", {"grid": grid}, netlist)


def test_missing_rounds_data_is_an_error(kit, tmp_path, monkeypatch):
    import jeage.cli as cli

    monkeypatch.setattr(cli, "BUILD", tmp_path)
    with pytest.raises(FlowError, match="must run first"):
        cli.round_data("sdfxtp_1", "eol_idle", {"grid": kit_grid(kit)}, tmp_path / "cell.sp")
