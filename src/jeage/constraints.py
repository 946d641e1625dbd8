# ---------------------------------------------------------------------------
# constraints.py  Setup, hold and pulse width of a flip-flop
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import time
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

from .characterise import MAX_STEP_PS, cell_ports, kit_index, side_sources
from .errors import FlowError, SimulationError
from .files import read_record, write_json
from .grid import interpolate, interval
from .kit import full_name, short_name
from .kitlib import attribute, describe_cell, read_cell, vector
from .logic import Function, describe_state, side_states
from .spice import Job, cached_results, file_digest, render, run_jobs, store_results, usage

CELL          = "sdfxtp_1"
CLOCK         = "CLK"
OUTPUT        = "Q"
PULSE_DATA    = "D"
WORKERS       = 4

SETUP         = "setup_rising"
HOLD          = "hold_rising"
PULSE         = "min_pulse_width"
TIMING_TYPES  = (SETUP, HOLD, PULSE)
TABLES        = ("rise_constraint", "fall_constraint")

# Search rules of the architecture (section 10) and finding R3
STEPS               = 14
DEGRADE_PCT         = 10.0
SETUP_HOLD_BRACKET  = (-1.0, 2.0)
PULSE_SPAN_NS       = 1.0
TRIALS_PER_SEARCH   = 1 + 2 + STEPS

# An aged corner searches the tt value plus or minus WARM_SPAN_NS. Its fixed
# count of steps keeps the final bracket below 0.2 ps, as at tt.
WARM_SPAN_NS        = 0.2
WARM_STEPS          = 11

# A check search starts from the table's own value plus or minus CHECK_SPAN_NS,
# and eight steps take its 32 ps below 0.2 ps
CHECK_SPAN_NS       = 0.016
CHECK_STEPS         = 8

# Searches of one side state and data edge share an ngspice process at an aged
# corner, this many at most, so that the model library is parsed once a group
GROUP_SIZE          = 8

# Trial frame in ns. Every clock phase but the measured one lasts at least a
# ramp and GUARD_NS, the constrained pin moves no earlier than SETTLE_NS after
# the first clock edge ends, and a reference trial keeps LONG_NS of margin.
START_NS      = 0.2
SETTLE_NS     = 1.0
GUARD_NS      = 1.0
LONG_NS       = 1.5
AFTER_NS      = 1.5
FINAL_NS      = 0.01

# A hold trial stops at least this long after the reference trial's late data
# move, which a warm-started bracket's top no longer reaches
REFERENCE_AFTER_NS = 0.5
MARK_HALF_NS  = 0.0005

# Two PWL points closer than this in ns are one point
SAME_TIME_NS  = 1e-9

# Specification bound of the off-grid check
CHECK_BOUND_NS = 0.002

# Corners checked at the centre and edge midpoints of every cell; the other
# corners are checked at the centres alone
EVERY_POINT    = ("tt", "eol_idle")

# CI builds the tables below on the committed grid, each over the grid points
# that lie within its slew ranges in ns, and checks every cell of them at tt.
# The pulse-width table runs from its first point to its kink at tt, so that
# its points bisect and its kink is searched again.
KINK = "kink"
CI_SUBSET = (
    # pin   timing type        table              clock slews   pin slews
    ("D",   "hold_rising",     "rise_constraint", (0.01, 0.5),  (0.01, 0.5)),
    ("SCE", "setup_rising",    "rise_constraint", (0.01, 0.5),  (0.01, 0.5)),
    (CLOCK, "min_pulse_width", "rise_constraint", (0.01, KINK), None),
)

# Rows of signoff/pending that list a constraint table left out of the library
LEFT_OUT_KEY = "flow:left_out:{cell}/{corner}/{pin}/{timing_type}/{table}"


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------

class BracketError(FlowError):
    """Both ends of a search's bracket agree, so a wider bracket may hold the value."""


@dataclass(frozen=True)
class Search:
    timing_type: str
    pin: str
    table: str
    data_pin: str
    state: tuple
    clock_slew: float
    pin_slew: float
    data_rises: bool
    bracket: tuple
    point: tuple = None
    steps: int = STEPS

    @property
    def side_state(self):
        return dict(self.state)

    @property
    def name(self):
        edge = "rise" if self.data_rises else "fall"
        state = describe_state(self.side_state).replace(" ", "_")
        where = "" if self.point is None else f"_at{self.point[0]}{self.point[1]}"
        return (f"{self.timing_type}/{self.pin}/{self.table}/{self.data_pin}_{edge}_{state}/"
                f"clock{self.clock_slew:g}_pin{self.pin_slew:g}{where}")


def constrained_states(function, pin, inputs=None):
    """Side states of PIN for its constraint searches.

    A side pin that the next state ignores at both levels of PIN is held at 0,
    so that states which differ only there are searched once.
    """
    found = []
    for state, _ in side_states(function, pin, inputs):
        reduced = dict(state)
        for other in state:
            ignored = all(function({**state, pin: level, other: 0})
                          == function({**state, pin: level, other: 1}) for level in (0, 1))
            if ignored:
                reduced[other] = 0
        if reduced not in found:
            found.append(reduced)
    return found


def levels(function, search):
    """Output before the measured edge and the output a passing trial ends at."""
    state = search.side_state
    old = function({**state, search.data_pin: 0 if search.data_rises else 1})
    new = function({**state, search.data_pin: 1 if search.data_rises else 0})
    if old == new:
        raise FlowError(f"{search.name}: the next state does not follow {search.data_pin}")
    if search.timing_type == HOLD:
        return int(new), int(old)
    return int(old), int(new)


def plan_searches(function, grids, pulse_index, pulse_data=PULSE_DATA,
                  bracket=SETUP_HOLD_BRACKET):
    """Every search of a flip-flop, from its next state and the constraint grids.

    GRIDS maps (pin, timing type) to the clock slews and the pin slews. The
    pulse width runs at each clock slew with the data pin rising and falling,
    at the first pin slew of that data pin.
    """
    searches = []
    for pin in function.inputs:
        states = constrained_states(function, pin)
        for timing_type in (SETUP, HOLD):
            if (pin, timing_type) not in grids:
                raise FlowError(f"no constraint grid for {timing_type} of {pin}")
            index_1, index_2 = grids[(pin, timing_type)]
            for table in TABLES:
                for state in states:
                    for i, clock_slew in enumerate(index_1):
                        for j, pin_slew in enumerate(index_2):
                            searches.append(Search(
                                timing_type, pin, table, pin, tuple(state.items()), clock_slew,
                                pin_slew, table == "rise_constraint", tuple(bracket), (i, j)))
    if (pulse_data, SETUP) not in grids:
        raise FlowError(f"no constraint grid of {pulse_data} for the pulse width's data slew")
    data_slew = grids[(pulse_data, SETUP)][1][0]
    state = tuple(constrained_states(function, pulse_data)[0].items())
    for table in TABLES:
        for rises in (True, False):
            for i, clock_slew in enumerate(pulse_index):
                floor = clock_slew / 0.6
                searches.append(Search(PULSE, CLOCK, table, pulse_data, state, clock_slew,
                                       data_slew, rises, (floor, floor + PULSE_SPAN_NS), (i, 0)))
    return searches


def count(searches):
    """Searches and transients at most; a search that does not bisect stops after three."""
    return {"searches": len(searches), "trials": sum(3 + s.steps for s in searches)}


def within(value, span):
    low, high = span
    return (low <= value <= high or math.isclose(value, low, rel_tol=1e-9, abs_tol=1e-12)
            or math.isclose(value, high, rel_tol=1e-9, abs_tol=1e-12))


def select(searches, subset=None, kinks=None):
    """The searches of SUBSET, the whole list without one.

    SUBSET holds (pin, timing type, table, clock slew range, pin slew range), and
    a range may end at KINK, the kink of the table in KINKS.
    """
    if subset is None:
        return list(searches)
    chosen = []
    for pin, timing_type, table, clock_span, pin_span in subset:
        if KINK in clock_span:
            if not kinks or table not in kinks:
                raise FlowError(f"subset entry {timing_type} of {pin} {table} ends at a kink, "
                                "which the grid does not hold")
            clock_span = tuple(kinks[table] if end == KINK else end for end in clock_span)
        found = [s for s in searches if (s.pin, s.timing_type, s.table) == (pin, timing_type, table)
                 and within(s.clock_slew, clock_span)
                 and (pin_span is None or within(s.pin_slew, pin_span))]
        if not found:
            raise FlowError(f"subset entry {timing_type} of {pin} {table} holds no search")
        chosen += found
    return chosen


# ---------------------------------------------------------------------------
# Kit groups
# ---------------------------------------------------------------------------

def table_values(table):
    rows = next((item.value for item in table.attributes if item.name == "values"), None)
    if rows is None:
        raise FlowError(f"table {table.group_name} has no values")
    values = [[float(v) for v in str(row).strip('"').split(",")] for row in rows]
    return values if len(values) > 1 else values[0]


def kit_constraints(kit, cell):
    """The kit's constraint groups of CELL: index vectors, and values for comparison only."""
    groups = []
    for pin in read_cell(kit, cell).get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            timing_type = attribute(timing, "timing_type", "combinational")
            if timing_type not in TIMING_TYPES:
                continue
            entry = {"related_pin": attribute(timing, "related_pin"), "pin": name,
                     "timing_type": timing_type}
            for table in timing.groups:
                if table.group_name not in TABLES:
                    continue
                entry["index_1"] = vector(table, "index_1")
                if any(item.name == "index_2" for item in table.attributes):
                    entry["index_2"] = vector(table, "index_2")
                entry[table.group_name] = table_values(table)
            groups.append(entry)
    return groups


def flop_function(kit, cell):
    """The next state of the cell's ff group and its clock."""
    groups = read_cell(kit, cell).get_groups("ff")
    if len(groups) != 1:
        raise FlowError(f"{full_name(cell)} has {len(groups)} ff groups, not one")
    clocked_on = str(attribute(groups[0], "clocked_on")).strip('"')
    if clocked_on != CLOCK:
        raise FlowError(f"{full_name(cell)} is clocked on '{clocked_on}', not {CLOCK}")
    return Function(str(attribute(groups[0], "next_state")).strip('"'))


def kit_grid(kit, cell=CELL):
    """The kit's constraint index vectors of CELL by pin and timing type; a pulse
    width has no second index."""
    grid = {}
    for group in kit_constraints(kit, cell):
        if group["related_pin"] != CLOCK:
            raise FlowError(f"{group['timing_type']} of {group['pin']} is related to "
                            f"{group['related_pin']}, not {CLOCK}")
        grid[(group["pin"], group["timing_type"])] = (group["index_1"], group.get("index_2"))
    return grid


def cell_searches(kit, cell=CELL, grid=None):
    """Searches of CELL on GRID, the kit's grids without one, and the output load in pF."""
    function = flop_function(kit, cell)
    grid = grid if grid is not None else kit_grid(kit, cell)
    if (CLOCK, PULSE) not in grid:
        raise FlowError(f"{full_name(cell)} has no min_pulse_width grid on {CLOCK}")
    grids = {key: value for key, value in grid.items() if key[1] != PULSE}
    load = kit_index(describe_cell(kit, cell), CLOCK, OUTPUT, "rising_edge").index_2[0]
    return function, plan_searches(function, grids, grid[(CLOCK, PULSE)][0]), load


# ---------------------------------------------------------------------------
# Trial frames
# ---------------------------------------------------------------------------

@dataclass
class Frame:
    edge: float
    stop: float
    final: float
    clock: list
    data: list
    reference: float


def frame(search):
    """Times in ns of one search's trials.

    Each PWL point is (time, slope, level): its time is TIME plus SLOPE times
    the trial's offset, and LEVEL is 0 or 1.
    """
    clock_ramp, data_ramp = search.clock_slew / 0.6, search.pin_slew / 0.6
    low, high = search.bracket
    old, new = (0, 1) if search.data_rises else (1, 0)
    first = START_NS + 0.5 * clock_ramp
    settled = START_NS + clock_ramp + SETTLE_NS
    phase = clock_ramp + GUARD_NS
    rise = [(0.0, 0, 0), (START_NS, 0, 0), (START_NS + clock_ramp, 0, 1)]

    def edge_at(time, slope, level_before):
        return [(time - 0.5 * clock_ramp, slope, level_before),
                (time + 0.5 * clock_ramp, slope, 1 - level_before)]

    if search.timing_type in (SETUP, HOLD):
        # The reference's data ramp ends LONG_NS before the clock ramp starts, or
        # starts LONG_NS after it ends. A hold trial first moves the data to the
        # old value, a whole ramp clear of the earliest move that the bracket asks for.
        reference = LONG_NS + 0.5 * (clock_ramp + data_ramp)
        lead = (max(reference, high) if search.timing_type == SETUP
                else max(LONG_NS, -low) + data_ramp)
        edge = max(settled + lead + 0.5 * data_ramp, first + 2 * phase)
        fall = 0.5 * (first + edge)
        clock = rise + edge_at(fall, 0, 1) + edge_at(edge, 0, 0)
        if search.timing_type == SETUP:
            data = [(0.0, 0, old), (edge - 0.5 * data_ramp, -1, old),
                    (edge + 0.5 * data_ramp, -1, new)]
            stop = edge + 0.5 * clock_ramp + AFTER_NS
        else:
            before = edge - lead
            data = [(0.0, 0, new), (before - 0.5 * data_ramp, 0, new),
                    (before + 0.5 * data_ramp, 0, old), (edge - 0.5 * data_ramp, 1, old),
                    (edge + 0.5 * data_ramp, 1, new)]
            stop = edge + max(0.5 * clock_ramp, high + 0.5 * data_ramp,
                              reference - AFTER_NS + 0.5 * data_ramp + REFERENCE_AFTER_NS) \
                + AFTER_NS
    else:
        reference = low + LONG_NS
        moved = settled + 0.5 * data_ramp
        data = [(0.0, 0, old), (moved - 0.5 * data_ramp, 0, old),
                (moved + 0.5 * data_ramp, 0, new)]
        if search.table == "rise_constraint":
            fall = first + phase
            edge = max(moved + LONG_NS, fall + phase)
            clock = rise + edge_at(fall, 0, 1) + edge_at(edge, 0, 0) + edge_at(edge, 1, 1)
            stop = edge + reference + 0.5 * clock_ramp + AFTER_NS
        else:
            edge = max(moved + 0.5 * data_ramp + SETTLE_NS, first + phase) + reference \
                + 0.5 * clock_ramp
            clock = rise + edge_at(edge, -1, 1) + edge_at(edge, 0, 0)
            stop = edge + 0.5 * clock_ramp + AFTER_NS
    found = Frame(edge, stop, stop - FINAL_NS, clock, data, reference)
    for name, points in (("clock", found.clock), ("data", found.data)):
        for offset in (low, high, reference):
            merged(points, offset, f"{search.name} {name}")
        if not rising_inside(points, low, high):
            raise FlowError(f"{search.name}: the {name} PWL does not rise in time strictly "
                            f"inside the bracket {search.bracket}")
        if points_at(points, reference)[-1][0] >= found.stop:
            raise FlowError(f"{search.name}: the reference {name} ends after the stop")
    return found


def points_at(points, offset):
    return [(time + slope * offset, level) for time, slope, level in points]


def merged(points, offset, what):
    """Points at OFFSET with a repeated corner dropped; times must rise otherwise."""
    kept = []
    for point, (time, level) in zip(points, points_at(points, offset)):
        if kept:
            before, level_before = points_at([kept[-1]], offset)[0]
            if abs(time - before) <= SAME_TIME_NS and level == level_before:
                continue
            if time <= before:
                raise FlowError(f"{what}: PWL time {time} ns follows {before} ns at offset "
                                f"{offset} ns")
        kept.append(point)
    return kept


def rising_inside(points, low, high):
    """Whether every PWL interval is positive for offsets strictly between LOW and HIGH.

    Each interval is linear in the offset, so it is positive inside when it is
    not negative at either end and positive at one of them.
    """
    for a, b in zip(points, points[1:]):
        ends = [(b[0] + b[1] * x) - (a[0] + a[1] * x) for x in (low, high)]
        if min(ends) < -SAME_TIME_NS or max(ends) <= SAME_TIME_NS:
            return False
    return True


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def seconds(value_ns):
    return f"{value_ns!r}e-9"


def time_expression(time, slope):
    if slope == 0:
        return f"{time!r} * 1e-9"
    sign = "+" if slope > 0 else "-"
    return f"({time!r} {sign} offset) * 1e-9"


def pwl_lines(name, points, vdd):
    lines = [f"let {name} = vector({2 * len(points)})"]
    for k, (time, slope, level) in enumerate(points):
        lines.append(f"let {name}[{2 * k}] = {time_expression(time, slope)}")
        lines.append(f"let {name}[{2 * k + 1}] = {level * vdd!r}")
    return "\n".join(lines)


def step_width(search):
    low, high = search.bracket
    return (high - low) / 2 ** search.steps


def offset_at(search, step):
    """Trial offset at STEP of the final resolution, as the deck computes it."""
    low, high = search.bracket
    if step == 0:
        return low
    if step == 2 ** search.steps:
        return high
    return low + step * step_width(search)


def push_factor(pct=DEGRADE_PCT):
    return 1.0 + pct / 100.0


def trial_values(search, found, target, vdd):
    return {"vdd": vdd, "half": 0.5 * vdd, "output": OUTPUT, "edge_ns": repr(found.edge),
            "edge_s": seconds(found.edge), "final_s": seconds(found.final),
            "tstop": seconds(found.stop), "tmax": f"{MAX_STEP_PS}p",
            "side": "gt" if target else "lt"}


def trial_block(search, found, target, vdd, offset, tag, record):
    """A trial at OFFSET (a number, or an expression of the loop's step)."""
    numeric = not isinstance(offset, str)
    clock = merged(found.clock, offset, search.name) if numeric else found.clock
    data = merged(found.data, offset, search.name) if numeric else found.data
    return render("constraint_trial.sp", offset=repr(offset) if numeric else offset, tag=tag,
                  clock_lines=pwl_lines("clock", clock, vdd),
                  data_lines=pwl_lines("data", data, vdd), push=repr(push_factor()),
                  mark_half_ns=repr(MARK_HALF_NS), record=record,
                  **trial_values(search, found, target, vdd))


def search_trials(search, found, start, target, vdd):
    """Reference, both ends and the bisection of one search, as control lines."""
    low, high = search.bracket
    values = trial_values(search, found, target, vdd)
    reference = render("constraint_reference.sp", offset_ns=f"{found.reference:g}",
                       offset=repr(found.reference),
                       clock_lines=pwl_lines("clock", merged(found.clock, found.reference,
                                                             search.name), vdd),
                       data_lines=pwl_lines("data", merged(found.data, found.reference,
                                                           search.name), vdd),
                       output_edge="rise" if target > start else "fall", **values)
    ends = [trial_block(search, found, target, vdd, offset, tag, f'set {tag}_pass = "$&passed"')
            for offset, tag in ((low, "low"), (high, "high"))]
    record = "\n".join(["if passed eq 1", '  set pass_end = "$&mid"', "else",
                        '  set fail_end = "$&mid"', "end"])
    loop_trial = trial_block(search, found, target, vdd,
                             f"{low!r} + mid * {step_width(search)!r}", "$&step", record)
    # A pulse width search stops at a passing floor; the others need exactly one passing end
    bisect = ("($high_pass - $low_pass) eq 1" if search.timing_type == PULSE
              else "($low_pass + $high_pass) eq 1")
    bisection = render("constraint_bisection.sp", last=2 ** search.steps, steps=search.steps,
                       bisect=bisect,
                       trial="\n".join("    " + line if line else line
                                       for line in loop_trial.splitlines()))
    return "\n".join([reference, *ends, bisection])


ENDS_EXPECTED = ["reference", "reference_final"] + [
    f"{name}_{tag}" for tag in ("low", "high") for name in ("deadline", "level", "final", "pass")]


def search_job(function, search, netlist, ports, corner, load_pf, cell=CELL):
    """One search as one ngspice job."""
    vdd = corner["vdd"]
    start, target = levels(function, search)
    found = frame(search)
    state = search.side_state
    deck = render(
        "constraint_search.sp", title=f"{full_name(cell)} {search.name}",
        models=corner["models"], section=corner["section"], netlist=Path(netlist).resolve(),
        temp=corner["temp"], vdd=vdd, side_sources=side_sources(state, vdd), clock=CLOCK,
        data=search.data_pin, output=OUTPUT, load=f"{load_pf!r}p", ports=" ".join(ports),
        cell=full_name(cell), trials=search_trials(search, found, start, target, vdd))
    return Job(f"{short_name(cell)}/{corner['name']}/{search.name}", deck, list(ENDS_EXPECTED))


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def deadline(edge_ns, reference_ns, pct=DEGRADE_PCT):
    """Time in ns by which the output must have crossed half supply."""
    return edge_ns + push_factor(pct) * reference_ns


def trial_passes(reference_ns, deadline_volts, final_volts, target, vdd):
    """Whether a trial passes: the output is on TARGET's side of half supply at the
    deadline of the push-out rule and again at the end of the trial."""
    if not (math.isfinite(reference_ns) and reference_ns > 0):
        raise SimulationError(f"a reference delay of {reference_ns} ns cannot set a deadline")
    for name, value in (("deadline", deadline_volts), ("end", final_volts)):
        if not math.isfinite(value):
            raise SimulationError(f"the output level at the {name} is {value}")
    half = 0.5 * vdd

    def on_target(volts):
        return volts > half if target else volts < half

    return on_target(deadline_volts) and on_target(final_volts)


def level_at(times, volts, at):
    """Linear value of a waveform at AT, as ngspice's measures interpolate it."""
    if not times or len(times) != len(volts) or not times[0] <= at <= times[-1]:
        raise SimulationError(f"time {at} lies outside the waveform")
    k = max(interval(times, at), 0)
    share = (at - times[k]) / (times[k + 1] - times[k])
    return volts[k] + share * (volts[k + 1] - volts[k])


def whole(results, key, what):
    value = results.get(key)
    if value is None:
        raise SimulationError(f"{what}: no RESULT {key}")
    if value != int(value):
        raise SimulationError(f"{what}: RESULT {key} is {value}, not a whole number")
    return int(value)


def judged(results, tag, search, found, reference, target, vdd):
    """The deck's decision of trial TAG, checked against trial_passes."""
    what = f"search {search.name}"
    for name in ("deadline", "level", "final", "pass"):
        if f"{name}_{tag}" not in results:
            raise SimulationError(f"{what}: no RESULT {name}_{tag}")
    expected = deadline(found.edge, reference)
    printed = results[f"deadline_{tag}"]
    if not math.isclose(printed, expected, rel_tol=1e-5, abs_tol=1e-6):
        raise SimulationError(f"{what}: trial {tag} has its deadline at {printed} ns, "
                              f"not {expected} ns")
    decision = whole(results, f"pass_{tag}", what)
    if decision not in (0, 1):
        raise SimulationError(f"{what}: trial {tag} passes with {decision}, not 0 or 1")
    ours = trial_passes(reference, results[f"level_{tag}"], results[f"final_{tag}"], target, vdd)
    if ours != bool(decision):
        raise SimulationError(f"{what}: the deck judged trial {tag} "
                              f"{'a pass' if decision else 'a fail'}, the rule "
                              f"{'a pass' if ours else 'a fail'}")
    return {"deadline_ns": printed, "level_v": results[f"level_{tag}"],
            "final_v": results[f"final_{tag}"], "passes": ours}


def at_floor(search):
    """Whether a pulse width search starts at the shortest full-swing pulse."""
    return math.isclose(search.bracket[0], search.clock_slew / 0.6, rel_tol=1e-12,
                        abs_tol=1e-12)


def search_result(function, search, results, vdd):
    """Value and record of one search, from its RESULT lines; a broken search raises."""
    what = f"search {search.name}"
    _, target = levels(function, search)
    found = frame(search)
    reference = results.get("reference")
    if reference is None or not (math.isfinite(reference) and reference > 0):
        raise SimulationError(f"{what}: reference delay {reference} ns")
    if "reference_final" not in results:
        raise SimulationError(f"{what}: no RESULT reference_final")
    if (results["reference_final"] > 0.5 * vdd) != bool(target):
        raise SimulationError(f"{what}: the reference trial ends at "
                              f"{results['reference_final']} V, not at the new output")
    low, high = search.bracket
    trials = {"low": judged(results, "low", search, found, reference, target, vdd),
              "high": judged(results, "high", search, found, reference, target, vdd)}
    trials["low"]["offset_ns"], trials["high"]["offset_ns"] = low, high
    record = {"search": search.name, "timing_type": search.timing_type, "pin": search.pin,
              "table": search.table, "data_pin": search.data_pin,
              "state": describe_state(search.side_state), "data_rises": search.data_rises,
              "clock_slew": search.clock_slew, "pin_slew": search.pin_slew,
              "point": list(search.point) if search.point else None,
              "bracket": list(search.bracket), "reference_ns": reference,
              "edge_ns": found.edge, "low": trials["low"], "high": trials["high"]}
    if search.timing_type == PULSE and trials["low"]["passes"] and not trials["high"]["passes"]:
        raise FlowError(f"{what}: the pulse of {low} ns passes and the longer one of {high} ns "
                        "fails")
    if search.timing_type == PULSE and trials["low"]["passes"] and not at_floor(search):
        raise BracketError(f"{what}: both ends of the bracket {low} to {high} ns pass, and the "
                           f"low end lies above the floor {search.clock_slew / 0.6} ns")
    if search.timing_type == PULSE and trials["low"]["passes"]:
        if "mid_1" in results:
            raise SimulationError(f"{what}: the deck bisected although the floor passes")
        record.update(steps=[], value_ns=low, failing_ns=None)
        return record
    if search.timing_type == PULSE and not trials["high"]["passes"]:
        raise BracketError(f"{what}: neither the pulse of {low} ns nor the top {high} ns passes")
    if trials["low"]["passes"] == trials["high"]["passes"]:
        both = "pass" if trials["low"]["passes"] else "fail"
        raise BracketError(f"{what}: both ends of the bracket {low} to {high} ns {both}")

    # Replay of the bisection from the deck's decisions
    last = 2 ** search.steps
    passing, failing = (0, last) if trials["low"]["passes"] else (last, 0)
    steps = []
    for step in range(1, search.steps + 1):
        mid = (passing + failing) // 2
        printed = whole(results, f"mid_{step}", what)
        if printed != mid:
            raise SimulationError(f"{what}: step {step} tried {printed}, the bisection {mid}")
        trial = judged(results, str(step), search, found, reference, target, vdd)
        trial["offset_ns"] = offset_at(search, mid)
        steps.append(trial)
        if trial["passes"]:
            passing = mid
        else:
            failing = mid
    ends = (whole(results, "pass_end", what), whole(results, "fail_end", what))
    if ends != (passing, failing):
        raise SimulationError(f"{what}: the deck ends on {ends}, the bisection on "
                              f"{(passing, failing)}")
    width = abs(offset_at(search, passing) - offset_at(search, failing))
    if abs(passing - failing) != 1 or not math.isclose(width, (high - low) / last,
                                                        rel_tol=1e-9, abs_tol=1e-12):
        raise SimulationError(f"{what}: the final bracket is {width} ns wide, not "
                              f"{(high - low) / last} ns")
    record.update(steps=steps, value_ns=offset_at(search, passing),
                  failing_ns=offset_at(search, failing))
    return record


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def state_words(search):
    """The side state of a search as its table names it; a pulse width names its data edge."""
    state = describe_state(search.side_state)
    if search.timing_type != PULSE:
        return state
    return f"{search.data_pin} {'rises' if search.data_rises else 'falls'}, {state}"


def larger(values):
    """The largest of VALUES and its position; the first wins a tie."""
    if not values:
        raise FlowError("no value to take the larger of")
    best = max(range(len(values)), key=lambda k: (values[k], -k))
    return values[best], best


def constraint_entries(searches, records):
    """Liberty constraint groups from every search's record, in ns."""
    by_search = dict(zip(searches, records))
    groups = defaultdict(list)
    for search in searches:
        groups[(search.pin, search.timing_type)].append(search)
    entries = []
    for (pin, timing_type), members in groups.items():
        if timing_type == PULSE:
            entries.append(pulse_entry(members, by_search))
            continue
        index_1 = sorted({s.clock_slew for s in members})
        index_2 = sorted({s.pin_slew for s in members})
        states = []
        for s in members:
            if describe_state(s.side_state) not in states:
                states.append(describe_state(s.side_state))
        entry = {"related_pin": CLOCK, "pin": pin, "timing_type": timing_type,
                 "index_1": index_1, "index_2": index_2, "states": states,
                 "violation_delay_degrade_pct": DEGRADE_PCT, "by_state": {}, "chosen": {}}
        for table in present_tables(members):
            grid = [[[None] * len(index_2) for _ in index_1] for _ in states]
            for s in members:
                if s.table == table:
                    grid[states.index(describe_state(s.side_state))][
                        index_1.index(s.clock_slew)][index_2.index(s.pin_slew)] = \
                        by_search[s]["value_ns"]
            if any(v is None for state in grid for row in state for v in row):
                raise FlowError(f"{timing_type} of {pin} {table}: the searches do not fill "
                                "the grid")
            picked = [[larger([grid[k][i][j] for k in range(len(states))])
                       for j in range(len(index_2))] for i in range(len(index_1))]
            entry[table] = [[value for value, _ in row] for row in picked]
            entry["chosen"][table] = [[states[k] for _, k in row] for row in picked]
            entry["by_state"][table] = {state: grid[k] for k, state in enumerate(states)}
        entries.append(entry)
    return entries


def present_tables(members):
    """The tables of TABLES that some search of a group fills."""
    return [table for table in TABLES if any(s.table == table for s in members)]


def pulse_entry(members, by_search):
    index_1 = sorted({s.clock_slew for s in members})
    edges = ["rise", "fall"]
    entry = {"related_pin": CLOCK, "pin": CLOCK, "timing_type": PULSE, "index_1": index_1,
             "data_pin": members[0].data_pin,
             "states": [state_words(replace(members[0], data_rises=rises))
                        for rises in (True, False)],
             "violation_delay_degrade_pct": DEGRADE_PCT, "by_state": {}, "chosen": {}}
    for table in present_tables(members):
        rows = [[None] * len(index_1) for _ in edges]
        for s in members:
            if s.table == table:
                rows[0 if s.data_rises else 1][index_1.index(s.clock_slew)] = \
                    by_search[s]["value_ns"]
        if any(v is None for row in rows for v in row):
            raise FlowError(f"{PULSE} {table}: the searches do not fill the index")
        picked = [larger([rows[0][i], rows[1][i]]) for i in range(len(index_1))]
        entry[table] = [value for value, _ in picked]
        entry["chosen"][table] = [entry["states"][k] for _, k in picked]
        entry["by_state"][table] = {state: rows[k] for k, state in enumerate(entry["states"])}
    return entry


# ---------------------------------------------------------------------------
# Off-grid check
# ---------------------------------------------------------------------------

def interpolate_1d(index, values, x):
    """Linear value of a one-axis table at X; the end intervals extrapolate."""
    if len(values) != len(index):
        raise FlowError(f"table of {len(values)} values does not fit its index of {len(index)}")
    i = interval(index, x)
    share = (x - index[i]) / (index[i + 1] - index[i])
    return values[i] + share * (values[i + 1] - values[i])


def centre(index, which):
    return 0.5 * (index[which] + index[which + 1])


def check_points(entry, every=True):
    """Check points of every cell of a group's grid, each with its kind.

    A cell's centre is always checked and, with EVERY, the midpoints of its four
    edges, the outer edges included; a midpoint that two cells share is listed
    once. A one-axis table checks the middle of each interval.
    """
    index_1 = entry["index_1"]
    if entry["timing_type"] == PULSE:
        return [((centre(index_1, i),), "centre") for i in range(len(index_1) - 1)]
    index_2 = entry["index_2"]
    points = {}
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            x, y = centre(index_1, i), centre(index_2, j)
            points[(x, y)] = "centre"
            if every:
                for edge in ((x, index_2[j]), (x, index_2[j + 1]), (index_1[i], y),
                             (index_1[i + 1], y)):
                    points.setdefault(edge, "edge")
    return sorted(points.items())


def own_values(entry, table, search):
    """The table of one side state or data edge of SEARCH, as its group holds it."""
    state = state_words(search) if search.timing_type == PULSE else describe_state(
        search.side_state)
    values = entry.get("by_state", {}).get(table, {}).get(state)
    if values is None:
        raise FlowError(f"{entry['timing_type']} of {entry['pin']} {table} holds no values "
                        f"for '{state}'")
    return values


def variants_of(searches, entry, table):
    """One search of each side state or data edge of a table, in their first order."""
    found = {}
    for s in searches:
        if (s.pin, s.timing_type, s.table) == (entry["pin"], entry["timing_type"], table):
            found.setdefault((s.state, s.data_rises), s)
    if not found:
        raise FlowError(f"no search of {entry['timing_type']} of {entry['pin']} {table}")
    return list(found.values())


def check_searches(searches, entries, every=True):
    """Searches at the check points of every table, each side state or data edge,
    each warm-started at its own table's value there."""
    chosen = []
    for entry in entries:
        for table in entry_tables(entry):
            for s in variants_of(searches, entry, table):
                own = {**entry, table: own_values(entry, table, s)}
                for point, _ in check_points(entry, every):
                    at = (replace(s, clock_slew=point[0], point=None) if s.timing_type == PULSE
                          else replace(s, clock_slew=point[0], pin_slew=point[1], point=None))
                    chosen.append(replace(at, bracket=warm_bracket(at, table_at(own, table, point),
                                                                   CHECK_SPAN_NS),
                                          steps=CHECK_STEPS))
    return chosen


def entry_tables(entry):
    return [table for table in TABLES if table in entry]


def table_at(entry, table, point):
    if entry["timing_type"] == PULSE:
        return interpolate_1d(entry["index_1"], entry[table], point[0])
    return interpolate(entry["index_1"], entry["index_2"], entry[table], *point)


def misses(direct_ns, table_ns, bound_ns=CHECK_BOUND_NS):
    """Whether the table misses the direct value by more than the bound."""
    for value in (direct_ns, table_ns):
        if value is None or not math.isfinite(value):
            raise FlowError(f"off-grid check: value {value} is not a number")
    return abs(direct_ns - table_ns) > bound_ns


def same_point(a, b):
    return len(a) == len(b) and all(math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-12)
                                    for x, y in zip(a, b))


def off_grid_check(entries, searches, records, every=True):
    """Each table against direct bisection at every check point, as one row a point;
    the direct value is the largest over the table's side states or data edges."""
    rows = []
    for entry in entries:
        for table in entry_tables(entry):
            mine = [(s, r) for s, r in zip(searches, records) if s.pin == entry["pin"]
                    and s.timing_type == entry["timing_type"] and s.table == table]
            # Every side state or data edge of the table needs its own direct search
            variants = len(entry["states"]) if "states" in entry else (
                len(variants_of([s for s, _ in mine], entry, table)) if mine else 0)
            for point, kind in check_points(entry, every):
                found = [(s, r) for s, r in mine if same_point(
                    (s.clock_slew,) if s.timing_type == PULSE else (s.clock_slew, s.pin_slew),
                    point)]
                if not found or len(found) != variants:
                    raise FlowError(f"off-grid check: {len(found)} direct searches of "
                                    f"{entry['timing_type']} of {entry['pin']} {table} at "
                                    f"{point}, where each of its {variants} variants needs one")
                values = [r.get("value_ns") if isinstance(r, dict) else None for _, r in found]
                if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                    raise FlowError(f"off-grid check: a direct value of {entry['timing_type']} "
                                    f"of {entry['pin']} {table} at {point} is not a number "
                                    f"({values})")
                direct, best = larger(values)
                interpolated = table_at(entry, table, point)
                rows.append({"pin": entry["pin"], "timing_type": entry["timing_type"],
                             "table": table, "point": list(point), "kind": kind,
                             "direct_ns": direct, "table_ns": interpolated,
                             "error_ns": interpolated - direct,
                             "direct_state": state_words(found[best][0]),
                             "misses": misses(direct, interpolated)})
    return rows


def worst_row(rows):
    """The row of the largest error by size; the first wins a tie."""
    if not rows:
        raise FlowError("no check row to take the worst of")
    return rows[max(range(len(rows)), key=lambda k: (abs(rows[k]["error_ns"]), -k))]


def table_checks(rows):
    """One summary a table: its count of check points, misses and worst row."""
    tables = {}
    for row in rows:
        tables.setdefault((row["pin"], row["timing_type"], row["table"]), []).append(row)
    return [{"pin": pin, "timing_type": timing_type, "table": table, "points": len(mine),
             "misses": sum(r["misses"] for r in mine), "worst": worst_row(mine)}
            for (pin, timing_type, table), mine in tables.items()]


def last_interval_checked(rows, entries):
    """Whether some checked point lies in the last interval of every axis of its table."""
    for row in rows:
        entry = next(e for e in entries if e["pin"] == row["pin"]
                     and e["timing_type"] == row["timing_type"])
        axes = [entry["index_1"]] + ([entry["index_2"]] if "index_2" in entry else [])
        if all(interval(index, value) == len(index) - 2
               for index, value in zip(axes, row["point"])):
            return True
    return False


def added_points(entry, rows):
    """Index points that the missed rows of ENTRY add: the off-grid coordinate of an
    edge midpoint, both coordinates of a centre."""
    axes = [entry["index_1"]] + ([entry["index_2"]] if entry["timing_type"] != PULSE else [])
    added = [set() for _ in axes]
    for row in rows:
        if not row["misses"] or (row["pin"], row["timing_type"]) != (entry["pin"],
                                                                     entry["timing_type"]):
            continue
        for axis, (index, value) in enumerate(zip(axes, row["point"])):
            if not any(math.isclose(value, v, rel_tol=1e-12, abs_tol=1e-12) for v in index):
                added[axis].add(value)
    return [sorted(points) for points in added]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def variant(search):
    """Searches of one variant share their side sources and data pin."""
    return (search.timing_type, search.pin, search.table, search.data_pin, search.state,
            search.data_rises)


def search_groups(searches, size=GROUP_SIZE):
    """SEARCHES in groups of one variant, SIZE at most, in their order."""
    if size < 1:
        raise FlowError(f"a group of {size} searches holds none")
    by_variant = defaultdict(list)
    for search in searches:
        by_variant[variant(search)].append(search)
    groups = []
    for members in by_variant.values():
        groups += [members[k:k + size] for k in range(0, len(members), size)]
    return groups


def prefix(k):
    return f"g{k}_"


def group_job(function, members, netlist, ports, corner, load_pf, cell=CELL):
    """Searches of one variant as one ngspice job, each printing under its own prefix.

    The title leaves the corner out, so that two aged corners with equal
    netlists share their cached results.
    """
    vdd = corner["vdd"]
    first = members[0]
    if any(variant(s) != variant(first) for s in members):
        raise FlowError(f"group of {first.name} holds searches of another variant")
    trials = []
    for k, search in enumerate(members):
        start, target = levels(function, search)
        text = search_trials(search, frame(search), start, target, vdd)
        trials.append(f"* search {k}: {search.name}\n"
                      + text.replace("echo RESULT ", f"echo RESULT {prefix(k)}"))
    words = "/".join(first.name.split("/")[:4])
    deck = render(
        "constraint_search.sp", title=f"{full_name(cell)} {words}, {len(members)} searches",
        models=corner["models"], section=corner["section"], netlist=Path(netlist).resolve(),
        temp=corner["temp"], vdd=vdd, side_sources=side_sources(first.side_state, vdd),
        clock=CLOCK, data=first.data_pin, output=OUTPUT, load=f"{load_pf!r}p",
        ports=" ".join(ports), cell=full_name(cell), trials="\n".join(trials))
    expected = [prefix(k) + name for k in range(len(members)) for name in ENDS_EXPECTED]
    return Job(f"{short_name(cell)}/{corner['name']}/{first.name}/group{len(members)}", deck,
               expected)


def group_results(results, count):
    """Results of each search of a group, without its prefix."""
    found = [{} for _ in range(count)]
    for name, value in results.items():
        match = re.match(r"g(\d+)_(.+)$", name)
        if match is None or int(match.group(1)) >= count:
            raise SimulationError(f"group result {name} belongs to no search of {count}")
        found[int(match.group(1))][match.group(2)] = value
    return found


def search_results(function, searches, netlist, corner, load_pf, workers, build, cell=CELL,
                   group=GROUP_SIZE):
    """RESULT values of each search. Each is cached under the deck it would have alone,
    so that a search reached again in another group is not run twice, and those not
    yet run share ngspice processes by variant, GROUP at most."""
    ports = cell_ports(netlist, cell)
    singles = {s: search_job(function, s, netlist, ports, corner, load_pf, cell)
               for s in searches}
    found = {s: cached_results(job, build) for s, job in singles.items()}
    missing = [s for s in singles if found[s] is None]
    groups = search_groups(missing, group)
    jobs = [group_job(function, members, netlist, ports, corner, load_pf, cell)
            for members in groups]
    for members, results in zip(groups, run_jobs(jobs, workers, build)):
        for search, own in zip(members, group_results(results, len(members))):
            store_results(singles[search], own, build)
            found[search] = own
    return [found[s] for s in searches]


def full_bracket(search):
    if search.timing_type == PULSE:
        floor = search.clock_slew / 0.6
        return (floor, floor + PULSE_SPAN_NS)
    return tuple(SETUP_HOLD_BRACKET)


def widened(search):
    """The next wider bracket of a search whose ends agree, or None past the full one.

    A check bracket of 16 ps a side widens to 200 ps a side about the same value,
    and that to the full bracket of a tt search.
    """
    low, high = search.bracket
    if search.steps == CHECK_STEPS:
        return replace(search, bracket=warm_bracket(search, high - CHECK_SPAN_NS), steps=WARM_STEPS)
    if search.steps == WARM_STEPS:
        return replace(search, bracket=full_bracket(search), steps=STEPS)
    return None


def run_searches(function, searches, netlist, corner, load_pf, workers, build, cell=CELL,
                 group=GROUP_SIZE, widen=False):
    """Records of SEARCHES in their order; every search that cannot give a value is
    listed in one error. With WIDEN, a search whose bracket ends agree runs again on
    the next wider bracket."""
    origin = {s: s for s in dict.fromkeys(searches)}
    records, failures = {}, []
    while origin:
        current = list(origin)
        results = search_results(function, current, netlist, corner, load_pf, workers, build,
                                 cell, group)
        again = {}
        for search, found in zip(current, results):
            try:
                record = search_result(function, search, found, corner["vdd"])
                record["widened"] = search.bracket != origin[search].bracket
                records[origin[search]] = record
            except BracketError as error:
                wider = widened(search) if widen else None
                if wider is None:
                    failures.append(str(error))
                else:
                    again[wider] = origin[search]
            except FlowError as error:
                failures.append(str(error))
        origin = again
    if failures:
        raise FlowError(f"{len(failures)} of {len(set(searches))} searches failed:\n  "
                        + "\n  ".join(failures))
    return [records[s] for s in searches]


def check_shape(searches):
    """Index vectors, tables and side states or data edges of each group of SEARCHES,
    enough to place its check points before any search has run."""
    shapes = {}
    for s in searches:
        shape = shapes.setdefault((s.pin, s.timing_type), {
            "pin": s.pin, "timing_type": s.timing_type, "index_1": set(), "index_2": set(),
            "variants": defaultdict(set)})
        shape["index_1"].add(s.clock_slew)
        shape["index_2"].add(s.pin_slew)
        shape["variants"][s.table].add((s.state, s.data_rises))
    return [{**shape, "index_1": sorted(shape["index_1"]), "index_2": sorted(shape["index_2"])}
            for shape in shapes.values()]


def checkable(entry):
    """Whether a group has a cell to check: two points in every axis."""
    axes = [entry["index_1"]] + ([entry["index_2"]] if entry["timing_type"] != PULSE else [])
    return all(len(index) > 1 for index in axes)


def planned(searches, every):
    """Grid searches, check searches and transients at most, before anything runs."""
    checks = sum(len(variants) * len(check_points(shape, every))
                 for shape in check_shape(searches) if checkable(shape)
                 for variants in shape["variants"].values())
    grid = count(searches)
    return {"searches": grid["searches"], "check_searches": checks,
            "trials": grid["trials"] + checks * (3 + CHECK_STEPS)}


def measure_constraints(kit, corner, netlist, build, grid, workers=WORKERS, subset=None,
                        every=True, fresh=None, kinks=None, known=None, cell=CELL, log=print):
    """Constraint groups of CELL at CORNER on GRID, with the off-grid check, as plain data.

    Every cell of every table is checked at its centre and, with EVERY, at the
    midpoints of its edges. With FRESH, the tt data of the same grid, each grid
    search starts from its tt value. KNOWN holds records of earlier searches at
    this corner by search_key: a grid point found there is not searched again,
    so a check point that becomes a grid point keeps its search as the grid value.
    """
    function, searches, load = cell_searches(kit, cell, grid)
    searches = select(searches, subset, kinks)
    if fresh is not None:
        if corner["name"] == fresh["corner"]:
            raise FlowError(f"corner {corner['name']} cannot start from its own constraint data")
        values = fresh_values(fresh)
        searches = [warmed(s, values) for s in searches]
    known = known or {}
    reused = {s: known[key_of(s)] for s in searches if key_of(s) in known}
    counts = planned(searches, every)
    log(f"{full_name(cell)} {corner['name']}: {counts['searches']} grid searches, of which "
        f"{len(reused)} were searched as check points before, and {counts['check_searches']} "
        f"check searches, at most {counts['trials']} transients")
    start_wall, start_cpu = usage()
    missing = [s for s in searches if s not in reused]
    found = dict(zip(missing, run_searches(function, missing, netlist, corner, load, workers,
                                           build, cell, widen=fresh is not None)))
    records = [reused.get(s) or found[s] for s in searches]
    entries = constraint_entries(searches, records)

    # Direct bisection at the check points of every cell
    checked = [e for e in entries if checkable(e)]
    checks = check_searches(searches, checked, every)
    check_records = run_searches(function, checks, netlist, corner, load, workers, build, cell,
                                 widen=True)
    rows = off_grid_check(checked, checks, check_records, every)
    end_wall, end_cpu = usage()

    # Children's CPU counts every ngspice process of this Python process, so a
    # build that runs other cells beside this one inflates it
    return {"cell": full_name(cell), "corner": corner["name"], "netlist": str(netlist),
            "netlist_digest": file_digest(Path(netlist)), "load_pf": load,
            "degrade_pct": DEGRADE_PCT, "subset": subset, "counts": counts,
            "reused": len(reused),
            "grid": grid_rows(grid),
            "usage": {"wall_s": end_wall - start_wall, "cpu_s": end_cpu - start_cpu},
            "fresh_corner": fresh["corner"] if fresh else None,
            "constraints": entries, "searches": records,
            "off_grid": {"bound_ns": CHECK_BOUND_NS, "every": every, "rows": rows,
                         "tables": table_checks(rows), "misses": sum(r["misses"] for r in rows),
                         "searches": check_records,
                         "last_interval_checked": last_interval_checked(rows, checked)}}


# ---------------------------------------------------------------------------
# Aged corners
# ---------------------------------------------------------------------------

def search_key(timing_type, pin, table, state, data_rises, clock_slew, pin_slew):
    return (timing_type, pin, table, state, bool(data_rises), round(clock_slew, 9),
            round(pin_slew, 9))


def key_of(search):
    return search_key(search.timing_type, search.pin, search.table,
                      describe_state(search.side_state), search.data_rises, search.clock_slew,
                      search.pin_slew)


def record_key(record):
    return search_key(record["timing_type"], record["pin"], record["table"], record["state"],
                      record["data_rises"], record["clock_slew"], record["pin_slew"])


def grid_rows(grid):
    """GRID as sorted rows of pin, timing type and index vectors, as JSON holds it."""
    return [[pin, timing_type, list(index_1), None if index_2 is None else list(index_2)]
            for (pin, timing_type), (index_1, index_2) in sorted(grid.items())]


def known_records(data):
    """Every grid and check record of constraint DATA by search_key; a check record
    stands for a grid point that a later round adds."""
    found = {}
    for record in data["searches"] + data["off_grid"]["searches"]:
        found.setdefault(record_key(record), record)
    return found


def fresh_values(fresh):
    """The tt value of every grid search of FRESH."""
    values = {}
    for record in fresh["searches"]:
        key = record_key(record)
        if key in values:
            raise FlowError(f"tt constraint data hold two searches {record['search']}")
        values[key] = record["value_ns"]
    return values


def warm_bracket(search, value, span=WARM_SPAN_NS):
    """VALUE plus or minus SPAN; a pulse width never starts below its floor."""
    if value is None or not math.isfinite(value):
        raise FlowError(f"{search.name}: value {value} is not a number")
    low, high = value - span, value + span
    if search.timing_type == PULSE:
        floor = search.clock_slew / 0.6
        if value < floor and not math.isclose(value, floor, rel_tol=1e-9, abs_tol=1e-12):
            raise FlowError(f"{search.name}: value {value} ns lies below the floor {floor} ns")
        low = max(low, floor)
    return (low, high)


def warmed(search, values):
    key = key_of(search)
    if key not in values:
        raise FlowError(f"{search.name}: no tt value to start the search from")
    return replace(search, bracket=warm_bracket(search, values[key]), steps=WARM_STEPS)


def check_problems(data, misses=True):
    """Why the off-grid check of DATA does not hold the 2 ps bound; empty when it does.

    Without MISSES, only a check that could not judge is a problem, since the
    flow leaves a missed table out of the library (written_constraints).
    """
    check = data.get("off_grid") if isinstance(data, dict) else None
    needed = ("rows", "tables", "misses", "last_interval_checked", "every")
    if not isinstance(check, dict) or any(key not in check for key in needed):
        raise FlowError("constraint data hold no complete off-grid check")
    if check["every"] != (data["corner"] in EVERY_POINT):
        raise FlowError(f"the constraint data of {data['corner']} are checked "
                        f"{'at every point' if check['every'] else 'at the centres'}, where "
                        f"{'every point' if data['corner'] in EVERY_POINT else 'the centres'} "
                        "is the rule")
    problems = []
    if not check["rows"]:
        problems.append("no table has two points in an axis, so none was checked off the grid")
    elif not check["last_interval_checked"]:
        problems.append("no checked point lies in the last interval of every axis")
    missed = [row for row in check["rows"] if row["misses"]]
    if len(missed) != check["misses"] or sum(t["misses"] for t in check["tables"]) != len(missed):
        raise FlowError(f"the off-grid check counts {check['misses']} misses in "
                        f"{len(missed)} rows")
    if misses and missed:
        worst = worst_row(missed)
        tables = [t for t in check["tables"] if t["misses"]]
        problems.append(f"{len(tables)} of {len(check['tables'])} tables miss "
                        f"{check['bound_ns'] * 1e3:g} ps at {len(missed)} points, the worst "
                        f"{worst['timing_type']} of {worst['pin']} {worst['table']} by "
                        f"{worst['error_ns'] * 1e3:.2f} ps at {worst['point']}")
    return problems


def left_out_key(cell, corner, row):
    return LEFT_OUT_KEY.format(cell=full_name(cell), corner=corner, pin=row["pin"],
                               timing_type=row["timing_type"], table=row["table"])


def written_constraints(data, rows):
    """The constraint groups to write: a table that misses its off-grid check is left out.

    Every table needs a check row. A table that misses must stand in ROWS, the
    rows of signoff/pending, under its left_out key, and one that passes must
    not; either otherwise is an error, as is a group left with no table.
    """
    check = data.get("off_grid")
    if not isinstance(check, dict) or "tables" not in check:
        raise FlowError("constraint data hold no off-grid check")
    keys = {key for key, _ in rows}
    found, problems = [], []
    for entry in data["constraints"]:
        kept = dict(entry)
        for table in entry_tables(entry):
            row = next((r for r in check["tables"] if (r["pin"], r["timing_type"], r["table"])
                        == (entry["pin"], entry["timing_type"], table)), None)
            if row is None:
                raise FlowError(f"{entry['timing_type']} of {entry['pin']} {table} has no "
                                "off-grid check, so it cannot be written")
            key = left_out_key(data["cell"], data["corner"], row)
            if row["misses"]:
                del kept[table]
                if key not in keys:
                    problems.append(f"{key} misses at {row['misses']} of {row['points']} points, "
                                    f"the worst by {row['worst']['error_ns'] * 1e3:+.2f} ps, and "
                                    "is not listed in signoff/pending")
            elif key in keys:
                problems.append(f"{key} passes its off-grid check, so its row must go")
        if entry_tables(kept):
            found.append(kept)
    if problems:
        raise FlowError("; ".join(problems))
    return found


def combined_check(entries, corners):
    """Each table of a combined corner at the centre of every cell, against the
    largest of the direct searches of the corners it combines. CORNERS maps each
    combined corner to the rows of its own off-grid check, which must hold every
    centre."""
    rows = []
    for entry in entries:
        for table in entry_tables(entry):
            for point, kind in check_points(entry, every=False):
                direct = []
                for name, found in corners.items():
                    mine = [r for r in found if (r["pin"], r["timing_type"], r["table"]) == (
                        entry["pin"], entry["timing_type"], table) and same_point(r["point"],
                                                                                 point)]
                    if len(mine) != 1:
                        raise FlowError(f"{name} holds {len(mine)} direct values of "
                                        f"{entry['timing_type']} of {entry['pin']} {table} at "
                                        f"{point}, where one is needed")
                    direct.append((mine[0]["direct_ns"], name))
                value, best = larger([d for d, _ in direct])
                interpolated = table_at(entry, table, point)
                rows.append({"pin": entry["pin"], "timing_type": entry["timing_type"],
                             "table": table, "point": list(point), "kind": kind,
                             "direct_ns": value, "table_ns": interpolated,
                             "error_ns": interpolated - value, "direct_state": direct[best][1],
                             "misses": misses(value, interpolated)})
    return rows


def combined_left_out_problems(cell, corner, dropped, entries, rows):
    """Why the constraint tables of a combined CORNER disagree with signoff/pending.

    A table that some combined corner left out (DROPPED, each with the pin,
    timing type, table and the corners lacking it) must stand in ROWS under
    its left_out key, and a table written in ENTRIES must not.
    """
    keys = {key for key, _ in rows}
    problems = []
    for row in dropped:
        key = left_out_key(cell, corner, row)
        if key not in keys:
            problems.append(f"{key} has no maximum, since {', '.join(row['lacking'])} left it "
                            "out, and is not listed in signoff/pending")
    for entry in entries:
        for table in entry_tables(entry):
            key = left_out_key(cell, corner, {**entry, "table": table})
            if key in keys:
                problems.append(f"{key} is written, so its row must go")
    return problems


def write_constraints(data, path):
    return write_json(data, path)


def read_constraints(path):
    return read_record(path, "constraint data", ("cell", "corner", "constraints", "searches"))


def pulse_direct(kit, corner, netlist, table, slew, workers, build, cell=CELL):
    """The pulse width of TABLE at clock slew SLEW by direct search on the full bracket,
    the larger over the data edges."""
    function, searches, load = cell_searches(kit, cell)
    chosen = []
    for s in searches:
        if s.timing_type == PULSE and s.table == table and s.point == (0, 0):
            at = replace(s, clock_slew=slew, point=None)
            chosen.append(replace(at, bracket=full_bracket(at), steps=STEPS))
    records = run_searches(function, chosen, netlist, corner, load, workers, build)
    return larger([r["value_ns"] for r in records])[0]


# ---------------------------------------------------------------------------
# Trial time
# ---------------------------------------------------------------------------

def timed_run(deck, folder):
    """Wall seconds of one ngspice run of DECK in FOLDER, and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, env=environment)
    wall = time.perf_counter() - started
    log_text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log_text)
    if result.returncode != 0:
        raise SimulationError(f"timing deck in {folder}: ngspice exited {result.returncode}")
    return wall, log_text


def time_trials(kit, corner, netlist, folder, cell=CELL):
    """Wall seconds of one setup and one hold trial, each alone, and of the model
    parse without them.

    Each trial is the reference trial of D's rising table at the last grid
    point of the kit, where both slews are slowest and the frame longest, one
    transient in a deck of its own. A deck without a transient gives the parse.
    """
    function, searches, load = cell_searches(kit, cell)
    ports = cell_ports(netlist, cell)
    vdd = corner["vdd"]
    folder = Path(folder)

    def deck(search, trials):
        return render("constraint_search.sp", title=f"{full_name(cell)} timing of one trial",
                      models=corner["models"], section=corner["section"],
                      netlist=Path(netlist).resolve(), temp=corner["temp"], vdd=vdd,
                      side_sources=side_sources(search.side_state, vdd), clock=CLOCK,
                      data=search.data_pin, output=OUTPUT, load=f"{load!r}p",
                      ports=" ".join(ports), cell=full_name(cell), trials=trials)

    found = {}
    for timing_type in (SETUP, HOLD):
        search = next(s for s in searches if s.timing_type == timing_type and s.pin == "D"
                      and s.table == "rise_constraint" and s.point == (2, 2))
        start, target = levels(function, search)
        shape = frame(search)
        trial = render("constraint_reference.sp", offset_ns=f"{shape.reference:g}",
                       offset=repr(shape.reference),
                       clock_lines=pwl_lines("clock", merged(shape.clock, shape.reference, ""),
                                             vdd),
                       data_lines=pwl_lines("data", merged(shape.data, shape.reference, ""), vdd),
                       output_edge="rise" if target > start else "fall",
                       **trial_values(search, shape, target, vdd))
        parse, _ = timed_run(deck(search, "echo parsed\nquit 0"), folder / timing_type / "parse")
        wall, log_text = timed_run(deck(search, trial + "\nrusage trantime\nrusage tranpoints"),
                                   folder / timing_type / "trial")
        figures = {}
        for key, pattern in (("reference_ns", r"^RESULT reference (\S+)$"),
                             ("transient_s", r"^Transient analysis time = (\S+)$"),
                             ("timepoints", r"^Transient timepoints = (\S+)$")):
            match = re.search(pattern, log_text, re.MULTILINE)
            if match is None:
                raise SimulationError(f"timing deck in {folder / timing_type} printed no {key}")
            figures[key] = float(match.group(1))
        found[timing_type] = {"search": search.name, "stop_ns": shape.stop, "wall_s": wall,
                              "parse_s": parse, "trial_s": wall - parse, **figures}
    return found
