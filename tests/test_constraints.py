# ---------------------------------------------------------------------------
# test_constraints.py  Setup, hold and pulse width searches of sdfxtp_1
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

from jeage.constraints import (CHECK_BOUND_NS, CHECKED_AGED, CI_SUBSET, ENDS_EXPECTED, HOLD,
                               PULSE, SETUP, STEPS, TRIALS_PER_SEARCH, WARM_SPAN_NS, WARM_STEPS,
                               aged_searches, cell_searches, combined_left_out_problems,
                               fresh_values, group_job,
                               group_results, key_of, measure_aged_constraints, record_key,
                               search_groups, variant, warm_bracket, warmed, check_point,
                               check_problems,
                               check_searches, constrained_states, constraint_entries, count,
                               deadline, frame, interpolate_1d, larger, last_interval_checked,
                               level_at, levels, merged, misses, off_grid_check, offset_at,
                               plan_searches, points_at, refined_index, refinement, run_searches,
                               search_job, search_result, select, step_width, trial_passes,
                               written_constraints)
from jeage.errors import FlowError, SimulationError
from jeage.grid import interpolate
from jeage.kit import Kit
from jeage.logic import Function, describe_state
from jeage.spice import Job, parse_results, run_jobs

CASES    = Path(__file__).parent / "cases"
VDD      = 1.8
FUNCTION = Function("(D&!SCE) | (SCD&SCE)")
SLEWS    = [0.01, 0.5, 1.5]
GRIDS    = {(pin, kind): (SLEWS, SLEWS) for pin in ("D", "SCD", "SCE") for kind in (SETUP, HOLD)}
PORTS    = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
CORNER   = {"name": "tt", "vdd": VDD, "temp": 25, "section": "tt", "models": "models.lib"}


@pytest.fixture(scope="module")
def searches():
    return plan_searches(FUNCTION, GRIDS, SLEWS)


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


def test_ci_subset_reaches_every_kind_on_one_cell_of_each_grid(searches):
    chosen = select(searches, CI_SUBSET)

    # D hold rise on 2 by 2 points, SCE setup rise in its two stored states, and
    # the low pulse at two clock slews with D rising and falling
    hand = 4 + 2 * 4 + 2 * 2
    assert count(chosen) == {"searches": hand, "trials": hand * 17}
    assert {s.timing_type for s in chosen} == {SETUP, HOLD, PULSE}
    assert {s.point for s in chosen if s.timing_type != PULSE} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert {s.point for s in chosen if s.timing_type == PULSE} == {(1, 0), (2, 0)}


def test_subset_entry_without_a_search_is_an_error(searches):
    with pytest.raises(FlowError, match="subset entry hold_rising of CLK"):
        select(searches, (("CLK", HOLD, "rise_constraint", (0,), (0,)),))


def test_missing_grid_is_an_error():
    with pytest.raises(FlowError, match="no constraint grid for setup_rising of D"):
        plan_searches(FUNCTION, {}, SLEWS)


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
    with pytest.raises(FlowError, match=f"setup_rising/SCD/fall_constraint.*both ends of the "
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
    with pytest.raises(FlowError, match="neither the floor 0.8333.* nor the top 1.8333.* passes"):
        search_result(FUNCTION, search, fake_deck(search, lambda w: False), VDD)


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
# Decks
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


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_larger_in_both_orders():
    assert larger([0.2, 0.3]) == (0.3, 1)
    assert larger([0.3, 0.2]) == (0.3, 0)
    assert larger([-0.4, -0.1]) == (-0.1, 1)
    with pytest.raises(FlowError):
        larger([])


def sce_records(searches, first, second):
    """SCE setup searches with FIRST at D=0 SCD=1 and SECOND at D=1 SCD=0."""
    members = [s for s in searches if s.pin == "SCE" and s.timing_type == SETUP]
    records = []
    for s in members:
        values = first if s.side_state == {"D": 0, "SCD": 1} else second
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


def entries_of(searches):
    records = [{"value_ns": 0.01 * k, "state": "s"} for k in range(len(searches))]
    return constraint_entries(searches, records)


def test_check_points_lie_off_the_grid_and_in_the_last_interval(searches):
    entries = entries_of(searches)
    d_setup = next(e for e in entries if e["pin"] == "D" and e["timing_type"] == SETUP)
    pulse = next(e for e in entries if e["timing_type"] == PULSE)
    assert check_point(d_setup, "rise_constraint") == pytest.approx((0.255, 0.255))
    assert check_point(d_setup, "fall_constraint") == pytest.approx((1.0, 1.0))
    assert check_point(pulse, "fall_constraint") == pytest.approx((1.0,))

    # Every table once, each state or data edge of it once
    checks = check_searches(searches, entries)
    assert len(checks) == (1 + 1 + 2) * 2 * 2 + 2 * 2
    assert all(s.point is None for s in checks)
    pulse_checks = [s for s in checks if s.timing_type == PULSE]
    assert sorted({s.bracket[0] for s in pulse_checks}) == pytest.approx([0.255 / 0.6, 1.0 / 0.6])

    rows = [{"pin": "D", "timing_type": SETUP, "point": [1.0, 1.0]}]
    assert last_interval_checked(rows, entries)
    rows = [{"pin": "D", "timing_type": SETUP, "point": [1.0, 0.255]}]
    assert not last_interval_checked(rows, entries)


def test_off_grid_check_takes_the_larger_state_and_finds_a_miss(searches):
    entries = entries_of(searches)
    sce = [e for e in entries if e["pin"] == "SCE" and e["timing_type"] == HOLD]
    checks = check_searches(searches, sce)
    point = check_point(sce[0], "rise_constraint")
    table = interpolate(SLEWS, SLEWS, sce[0]["rise_constraint"], *point)
    records = []
    for s in checks:
        first = s.side_state == {"D": 0, "SCD": 1}
        near = s.table == "rise_constraint"
        value = (table - 0.001 if first else table + 0.0015) if near else table + (
            0.0021 if first else -0.5)
        records.append({"value_ns": value, "state": "first" if first else "second"})
    rows = {row["table"]: row for row in off_grid_check(sce, checks, records)}
    assert not rows["rise_constraint"]["misses"]
    assert rows["rise_constraint"]["direct_state"] == "D=1 SCD=0"
    assert rows["fall_constraint"]["misses"]
    assert rows["fall_constraint"]["direct_state"] == "D=0 SCD=1"


def test_check_without_its_direct_search_is_an_error(searches):
    entries = entries_of(searches)
    with pytest.raises(FlowError, match="no direct search"):
        off_grid_check(entries[:1], [], [])


def test_refinement_adds_the_midpoint_of_the_missing_interval(searches):
    assert refined_index(SLEWS, 1.0) == [0.01, 0.5, 1.0, 1.5]
    assert refined_index(SLEWS, 0.3) == pytest.approx([0.01, 0.255, 0.5, 1.5])
    assert refined_index(SLEWS, 0.5) == SLEWS
    with pytest.raises(FlowError, match="outside the index"):
        refined_index(SLEWS, 2.0)

    entries = entries_of(searches)
    d_hold = next(e for e in entries if e["pin"] == "D" and e["timing_type"] == HOLD)
    found = refinement(searches, d_hold, [(1.0, 1.0)])
    assert found["index_1"] == found["index_2"] == [0.01, 0.5, 1.0, 1.5]

    # Seven new points of the 4 by 4 grid, for both tables of the one state
    assert len(found["searches"]) == 7 * 2
    assert {(s.clock_slew, s.pin_slew) for s in found["searches"]} == {
        (x, y) for x in found["index_1"] for y in found["index_2"]
        if x == 1.0 or y == 1.0}

    # Misses in the first and the last cell fill the whole 5 by 5 grid
    both = refinement(searches, d_hold, [(0.255, 0.255), (1.0, 1.0)])
    assert both["index_1"] == pytest.approx([0.01, 0.255, 0.5, 1.0, 1.5])
    assert len(both["searches"]) == (25 - 9) * 2
    grown = searches + both["searches"]
    entries = constraint_entries(grown, [{"value_ns": 0.1}] * len(grown))
    grown_hold = next(e for e in entries if e["pin"] == "D" and e["timing_type"] == HOLD)
    assert grown_hold["index_2"] == both["index_2"]
    assert [len(row) for row in grown_hold["fall_constraint"]] == [5] * 5

    pulse = next(e for e in entries if e["timing_type"] == PULSE)
    found = refinement(searches, pulse, [(0.255,)])
    assert found["index_2"] is None
    assert sorted({s.clock_slew for s in found["searches"]}) == pytest.approx([0.255])
    assert len(found["searches"]) == 2 * 2


def check_data(errors, last=True, run=False):
    rows = [{"pin": "D", "timing_type": SETUP, "table": "rise_constraint", "point": [1.0, 1.0],
             "error_ns": error, "misses": misses(0.4, 0.4 + error)} for error in errors]
    return {"off_grid": {"bound_ns": CHECK_BOUND_NS, "rows": rows,
                         "misses": sum(row["misses"] for row in rows),
                         "last_interval_checked": last,
                         "refinement": {"run": run, "rounds": [{"round": 1}] if run else []}}}


def test_check_verdict_just_inside_and_past_the_bound():
    assert check_problems(check_data([0.0019, -0.0019])) == []
    for errors in ([0.0019, -0.0021], [-0.0021, 0.0019]):
        problem, = check_problems(check_data(errors))
        assert "1 of 2 tables miss 2 ps" in problem and "by -2.10 ps" in problem
    problem, = check_problems(check_data([0.0019, -0.0021], run=True))
    assert "after 1 rounds of added points" in problem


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
    garbled = check_data([0.003])
    garbled["off_grid"]["misses"] = 0
    with pytest.raises(FlowError, match="counts 0 misses in 1 rows"):
        check_problems(garbled)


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
             "error_ns": 0.012, "misses": setup_misses},
            {"pin": "D", "timing_type": HOLD, "table": "rise_constraint",
             "error_ns": 0.001, "misses": hold_misses},
            {"pin": "D", "timing_type": HOLD, "table": "fall_constraint",
             "error_ns": -0.0015, "misses": False}]
    return {"cell": "sky130_fd_sc_hd__sdfxtp_1", "corner": "tt", "constraints": entries,
            "off_grid": {"rows": rows}}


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
    with pytest.raises(FlowError, match="misses by \\+12.00 ps and is not listed"):
        written_constraints(checked_data(), [])


def test_a_row_of_a_table_that_passes_must_go():
    with pytest.raises(FlowError, match="passes its off-grid check, so its row must go"):
        written_constraints(checked_data(setup_misses=False), [(SETUP_KEY, "misses")])


def test_a_table_without_a_check_cannot_be_written():
    data = checked_data()
    data["off_grid"]["rows"] = data["off_grid"]["rows"][:2]
    with pytest.raises(FlowError, match="hold_rising of D fall_constraint has no off-grid check"):
        written_constraints(data, [(SETUP_KEY, "misses")])


def test_data_without_a_check_is_an_error():
    data = checked_data()
    del data["off_grid"]
    with pytest.raises(FlowError, match="no off-grid check"):
        written_constraints(data, [])


# ---------------------------------------------------------------------------
# Rounds of added midpoints
# ---------------------------------------------------------------------------

def curved(search):
    """A setup time that bends with both slews: 12 ps off a straight line at the
    centre of the first cell of the kit's grid in each axis, a quarter of it a round later."""
    return {"value_ns": 0.1 + 0.2 * search.clock_slew ** 2 + 0.2 * search.pin_slew ** 2}


def curved_run(monkeypatch, tmp_path, refine):
    """D setup rise on the first cell of its grid, searched on the curved surface."""
    import jeage.constraints as constraints

    monkeypatch.setattr(constraints, "run_searches",
                        lambda function, searches, *rest: [curved(s) for s in searches])
    subset = (("D", SETUP, "rise_constraint", (0, 1), (0, 1)),)
    corner = {"name": "tt", "vdd": 1.8}
    return constraints.measure_constraints(Kit.load(), corner, tmp_path / "cell.sp", tmp_path,
                                           1, subset, refine=refine, log=lambda text: None)


def test_rounds_add_midpoints_until_the_check_holds(monkeypatch, tmp_path):
    data = curved_run(monkeypatch, tmp_path, refine=True)
    check = data["off_grid"]
    assert [r["round"] for r in check["refinement"]["rounds"]] == [1, 2]
    assert check["misses"] == 0

    # A rise table alone is checked in its first cell, never in the last interval
    assert check_problems(data) == ["no checked point lies in the last interval of every axis"]
    entry, = data["constraints"]
    assert entry["index_1"] == pytest.approx([0.01, 0.1325, 0.255, 0.5])
    assert entry["index_2"] == pytest.approx([0.01, 0.1325, 0.255, 0.5])
    row, = check["rows"]
    assert row["point"] == pytest.approx([0.07125, 0.07125])


def test_without_rounds_the_added_points_are_listed(monkeypatch, tmp_path):
    data = curved_run(monkeypatch, tmp_path, refine=False)
    check = data["off_grid"]
    assert check["misses"] == 1 and not check["refinement"]["run"]
    assert check["refinement"]["searches"] == 5
    assert "were not searched" in check_problems(data)[0]


# ---------------------------------------------------------------------------
# Aged corners: warm-started searches on the tt grids
# ---------------------------------------------------------------------------

def trial_value(search):
    """A made-up tt value: a plane in the slews, and 50 ps above the floor for a pulse."""
    if search.timing_type == PULSE:
        return search.clock_slew / 0.6 + 0.05
    return 0.1 * search.clock_slew - 0.05 * search.pin_slew + 0.02


def fresh_data(searches, value=trial_value):
    """tt constraint data whose every search found VALUE(search)."""
    records = [{"search": s.name, "timing_type": s.timing_type, "pin": s.pin, "table": s.table,
                "state": describe_state(s.side_state), "data_rises": s.data_rises,
                "clock_slew": s.clock_slew, "pin_slew": s.pin_slew, "value_ns": value(s)}
               for s in searches]
    return {"cell": "sky130_fd_sc_hd__sdfxtp_1", "corner": "tt", "subset": None,
            "constraints": constraint_entries(searches, [{"value_ns": r["value_ns"]}
                                                         for r in records]),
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


def test_aged_searches_cover_every_tt_point_added_ones_too(searches):
    fresh = fresh_data(searches)
    entry = next(e for e in fresh["constraints"] if (e["pin"], e["timing_type"]) == ("D", SETUP))
    added = refinement(searches, entry, [(0.255, 0.255)])
    grown = fresh_data(searches + added["searches"])
    found = aged_searches(searches, grown)
    assert len(found) == len(searches) + len(added["searches"])
    assert all(s.steps == WARM_STEPS for s in found)
    for s in found:
        tt = trial_value(s)
        low, high = s.bracket
        assert high == pytest.approx(tt + WARM_SPAN_NS)
        assert low == pytest.approx(s.clock_slew / 0.6 if s.timing_type == PULSE
                                    else tt - WARM_SPAN_NS)
    assert count(found)["trials"] == len(found) * (3 + WARM_STEPS)


def test_an_aged_search_without_a_tt_value_fails(searches):
    fresh = fresh_data(searches)
    fresh["searches"] = fresh["searches"][1:]
    with pytest.raises(FlowError, match="no tt value to start the search from"):
        aged_searches(searches, fresh)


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
    with pytest.raises(FlowError, match="low end lies above the floor"):
        search_result(FUNCTION, above, fake_deck(above, lambda w: True), VDD)
    at_floor = replace(pulse, bracket=warm_bracket(pulse, 0.5 / 0.6), steps=WARM_STEPS)
    record = search_result(FUNCTION, at_floor, fake_deck(at_floor, lambda w: True), VDD)
    assert record["value_ns"] == pytest.approx(0.5 / 0.6)


def test_an_aged_corner_cannot_start_from_itself():
    with pytest.raises(FlowError, match="cannot start from its own constraint data"):
        measure_aged_constraints(None, {"name": "tt"}, None, None, {"corner": "tt"})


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


# ---------------------------------------------------------------------------
# An aged corner whose tables are not checked off the grid
# ---------------------------------------------------------------------------

def unchecked(corner):
    data = checked_data()
    data["corner"] = corner
    data["off_grid"] = {"bound_ns": CHECK_BOUND_NS, "checked": False, "rows": [], "misses": 0,
                        "last_interval_checked": False, "refinement": {"run": False}}
    return data


def test_an_unchecked_aged_corner_writes_every_table():
    data = unchecked("eol_uniform")
    assert written_constraints(data, []) == data["constraints"]
    assert check_problems(data) == []


@pytest.mark.parametrize("corner", ["tt", CHECKED_AGED])
def test_tt_and_the_checked_aged_corner_need_their_check(corner):
    with pytest.raises(FlowError, match="hold no off-grid check, which that corner needs"):
        written_constraints(unchecked(corner), [])
    with pytest.raises(FlowError, match="hold no off-grid check, which that corner needs"):
        check_problems(unchecked(corner))


@pytest.mark.ngspice
def test_a_group_finds_what_single_searches_find(extracted, tmp_path):
    # Two warm searches of one variant, each in its own process and both in one,
    # so that the second search of the group runs after the first in its process
    kit, netlist, corner, _ = extracted("sdfxtp_1")
    function, every, load = cell_searches(kit, "sdfxtp_1")
    chosen = [s for s in every if (s.timing_type, s.pin) == (HOLD, "D")
              and s.table == "rise_constraint"][:2]
    values = {key_of(s): v for s, v in zip(chosen, (-0.08, -0.2))}
    warm = [warmed(s, values) for s in chosen]
    single = run_searches(function, warm, netlist, corner, load, 2, tmp_path)
    grouped = run_searches(function, warm, netlist, corner, load, 2, tmp_path, group=8)
    assert len(search_groups(warm)) == 1
    for one, many in zip(single, grouped):
        assert many["value_ns"] == one["value_ns"]
        assert many["reference_ns"] == one["reference_ns"]


def test_every_warm_trial_frame_holds_its_reference_trial(searches):
    # A hold trial's stop once followed the bracket's top alone, which a warm
    # bracket near zero puts before the reference trial's late data move
    for search in aged_searches(searches, fresh_data(searches)):
        found = frame(search)
        for points in (found.clock, found.data):
            assert points_at(points, found.reference)[-1][0] < found.stop


def test_the_tt_hold_stop_still_follows_the_bracket_top(searches):
    search = pick(searches, HOLD, "D", "rise_constraint", (2, 2))
    found = frame(search)
    data_ramp = search.pin_slew / 0.6
    assert found.stop == pytest.approx(found.edge + 2.0 + 0.5 * data_ramp + 3.0)


# ---------------------------------------------------------------------------
# Tables that a combined corner leaves out
# ---------------------------------------------------------------------------

WORST_KEY = "flow:left_out:sky130_fd_sc_hd__sdfxtp_1/eol_worst/SCE/setup_rising/fall_constraint"
DROPPED   = [{"pin": "SCE", "timing_type": SETUP, "table": "fall_constraint",
              "lacking": ["eol_idle"]}]
KEPT      = [{"pin": "SCE", "timing_type": SETUP, "rise_constraint": [[0.1]]}]


def test_a_listed_table_without_a_maximum_passes():
    assert combined_left_out_problems("sky130_fd_sc_hd__sdfxtp_1", "eol_worst", DROPPED, KEPT,
                                      [(WORST_KEY, "left out at eol_idle")]) == []


def test_a_table_without_a_maximum_that_is_not_listed_fails():
    problem, = combined_left_out_problems("sky130_fd_sc_hd__sdfxtp_1", "eol_worst", DROPPED,
                                          KEPT, [])
    assert "has no maximum, since eol_idle left it out" in problem


def test_a_row_of_a_written_combined_table_must_go():
    written = [{**KEPT[0], "fall_constraint": [[0.2]]}]
    problem, = combined_left_out_problems("sky130_fd_sc_hd__sdfxtp_1", "eol_worst", [], written,
                                          [(WORST_KEY, "left out")])
    assert "is written, so its row must go" in problem
