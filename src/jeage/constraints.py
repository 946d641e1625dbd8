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
from .kit import Kit, full_name, load_corner, project_path, short_name
from .kitlib import attribute, describe_cell, read_cell, vector
from .logic import Function, describe_state, side_states
from .spice import Job, render, run_jobs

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

# Searches of one side state and data edge share an ngspice process at an aged
# corner, this many at most, so that the model library is parsed once a group
GROUP_SIZE          = 8

# Trial frame in ns. Every clock phase but the measured one lasts at least a
# ramp and GUARD_NS, the constrained pin moves no earlier than SETTLE_NS after
# the first clock edge ends, and a reference trial keeps LONG_NS of margin.
START_NS      = 0.2
SETTLE_NS     = 1.5
GUARD_NS      = 2.0
LONG_NS       = 4.0
AFTER_NS      = 3.0
FINAL_NS      = 0.01

# A hold trial stops at least this long after the reference trial's late data
# move, which a warm-started bracket's top no longer reaches
REFERENCE_AFTER_NS = 0.5
MARK_HALF_NS  = 0.0005

# Two PWL points closer than this in ns are one point
SAME_TIME_NS  = 1e-9

# Specification bound of the off-grid check, and the rounds of added midpoints
# that a table which misses it may take
CHECK_BOUND_NS = 0.002
REFINE_ROUNDS  = 3

# CI runs one cell of the grid of each table below, so that the off-grid
# check at the cell's centre reads the same four points as in the release (the
# first cell of a rise table, the last of a fall table), which its rounds of
# added points leave as they are. Each constraint kind is reached once.
CI_SUBSET = (
    # pin   timing type        table              index_1  index_2
    ("D",   "hold_rising",     "rise_constraint", (0, 1),  (0, 1)),
    ("SCE", "setup_rising",    "rise_constraint", (0, 1),  (0, 1)),
    (CLOCK, "min_pulse_width", "fall_constraint", (1, 2),  (0,)),
)

# The aged corner whose constraint tables are checked off the grid in the
# release; the scan enable of idle stresses the scan mux PMOS all the time
CHECKED_AGED  = "eol_idle"

# Rows of signoff/pending that list a constraint table left out of the library
LEFT_OUT_KEY = "flow:left_out:{cell}/{corner}/{pin}/{timing_type}/{table}"


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------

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


def select(searches, subset=None):
    """The searches of SUBSET, the whole list without one.

    SUBSET holds (pin, timing type, table, index_1 positions, index_2 positions).
    """
    if subset is None:
        return list(searches)
    chosen = []
    for pin, timing_type, table, rows, columns in subset:
        found = [s for s in searches if (s.pin, s.timing_type, s.table) == (pin, timing_type, table)
                 and s.point is not None and s.point[0] in rows and s.point[1] in columns]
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


def cell_searches(kit, cell=CELL):
    """Searches of CELL on the kit's constraint grids, and the output load in pF."""
    function = flop_function(kit, cell)
    groups = kit_constraints(kit, cell)
    grids, pulse_index = {}, None
    for group in groups:
        if group["related_pin"] != CLOCK:
            raise FlowError(f"{group['timing_type']} of {group['pin']} is related to "
                            f"{group['related_pin']}, not {CLOCK}")
        if group["timing_type"] == PULSE:
            pulse_index = group["index_1"]
        else:
            grids[(group["pin"], group["timing_type"])] = (group["index_1"], group["index_2"])
    if pulse_index is None:
        raise FlowError(f"{full_name(cell)} has no min_pulse_width group on {CLOCK}")
    load = kit_index(describe_cell(kit, cell), CLOCK, OUTPUT, "rising_edge").index_2[0]
    return function, plan_searches(function, grids, pulse_index), load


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
        edge = max(settled + LONG_NS + 0.5 * data_ramp, first + 2 * phase)
        fall = 0.5 * (first + edge)
        clock = rise + edge_at(fall, 0, 1) + edge_at(edge, 0, 0)
        if search.timing_type == SETUP:
            data = [(0.0, 0, old), (edge - 0.5 * data_ramp, -1, old),
                    (edge + 0.5 * data_ramp, -1, new)]
            stop = edge + 0.5 * clock_ramp + AFTER_NS
        else:
            before = edge - LONG_NS
            data = [(0.0, 0, new), (before - 0.5 * data_ramp, 0, new),
                    (before + 0.5 * data_ramp, 0, old), (edge - 0.5 * data_ramp, 1, old),
                    (edge + 0.5 * data_ramp, 1, new)]
            stop = edge + max(0.5 * clock_ramp, high + 0.5 * data_ramp,
                              LONG_NS - AFTER_NS + 0.5 * data_ramp + REFERENCE_AFTER_NS) + AFTER_NS
        reference = LONG_NS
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
        "constraint_search.sp",
        title=f"{full_name(cell)} {search.name}, {corner['name']}",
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
    if search.timing_type == PULSE and trials["low"]["passes"] and not at_floor(search):
        raise FlowError(f"{what}: both ends of the bracket {low} to {high} ns pass, and the "
                        f"low end lies above the floor {search.clock_slew / 0.6} ns")
    if search.timing_type == PULSE and trials["low"]["passes"]:
        if "mid_1" in results:
            raise SimulationError(f"{what}: the deck bisected although the floor passes")
        record.update(steps=[], value_ns=low, failing_ns=None)
        return record
    if search.timing_type == PULSE and not trials["high"]["passes"]:
        raise FlowError(f"{what}: neither the floor {low} ns nor the top {high} ns passes")
    if trials["low"]["passes"] == trials["high"]["passes"]:
        both = "pass" if trials["low"]["passes"] else "fail"
        raise FlowError(f"{what}: both ends of the bracket {low} to {high} ns {both}")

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


def check_point(entry, table):
    """Off-grid point of one table: the centre of the first cell for the rise
    constraint and of the last cell for the fall constraint."""
    axes = [entry["index_1"]] + ([entry["index_2"]] if entry["timing_type"] != PULSE else [])
    return tuple(centre(index, 0 if table == "rise_constraint" else len(index) - 2)
                 for index in axes)


def check_searches(searches, entries):
    """Searches at the off-grid point of every table, each side state or data edge."""
    chosen = []
    for entry in entries:
        for table in entry_tables(entry):
            point = check_point(entry, table)
            members = [s for s in searches if s.pin == entry["pin"]
                       and s.timing_type == entry["timing_type"] and s.table == table]
            seen = set()
            for s in members:
                key = (s.state, s.data_rises)
                if key in seen:
                    continue
                seen.add(key)
                if s.timing_type == PULSE:
                    floor = point[0] / 0.6
                    chosen.append(replace(s, clock_slew=point[0], point=None,
                                          bracket=(floor, floor + PULSE_SPAN_NS)))
                else:
                    chosen.append(replace(s, clock_slew=point[0], pin_slew=point[1],
                                          point=None))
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


def off_grid_check(entries, searches, records):
    """Each table against a direct bisection at its off-grid point."""
    rows = []
    for entry in entries:
        for table in entry_tables(entry):
            point = check_point(entry, table)
            found = [(s, r) for s, r in zip(searches, records) if s.pin == entry["pin"]
                     and s.timing_type == entry["timing_type"] and s.table == table]
            if not found:
                raise FlowError(f"off-grid check: no direct search of {entry['timing_type']} "
                                f"of {entry['pin']} {table}")
            direct, best = larger([r["value_ns"] for _, r in found])
            interpolated = table_at(entry, table, point)
            rows.append({"pin": entry["pin"], "timing_type": entry["timing_type"],
                         "table": table, "point": list(point), "direct_ns": direct,
                         "table_ns": interpolated, "error_ns": interpolated - direct,
                         "direct_state": state_words(found[best][0]),
                         "misses": misses(direct, interpolated)})
    return rows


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


def refined_index(index, value):
    """INDEX with the midpoint of the interval that holds VALUE, when VALUE is off it."""
    if any(math.isclose(value, v, rel_tol=1e-12, abs_tol=1e-12) for v in index):
        return list(index)
    i = interval(index, value)
    if not index[i] < value < index[i + 1]:
        raise FlowError(f"{value} lies outside the index {index}")
    return sorted(index + [centre(index, i)])


def refinement(searches, entry, points):
    """New index vectors of a table group that misses at POINTS, and the searches that
    fill every new point of its grid for both tables."""
    index_1, index_2 = list(entry["index_1"]), entry.get("index_2")
    for point in points:
        index_1 = refined_index(index_1, point[0])
        if index_2 is not None:
            index_2 = refined_index(index_2, point[1])
    old = [s for s in searches if s.pin == entry["pin"] and s.timing_type == entry["timing_type"]
           and s.point is not None]
    variants = {(s.table, s.state, s.data_rises): s for s in old}
    added = []
    for s in variants.values():
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2 or [s.pin_slew]):
                if x in entry["index_1"] and (index_2 is None or y in entry["index_2"]):
                    continue
                if s.timing_type == PULSE:
                    floor = x / 0.6
                    added.append(replace(s, clock_slew=x, point=(i, 0),
                                         bracket=(floor, floor + PULSE_SPAN_NS)))
                else:
                    added.append(replace(s, clock_slew=x, pin_slew=y, point=(i, j)))
    return {"index_1": index_1, "index_2": index_2, "searches": added}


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


def run_searches(function, searches, netlist, corner, load_pf, workers, build, cell=CELL,
                 group=1):
    """Records of SEARCHES; every search that cannot give a value is listed in one error.

    With GROUP above 1, searches of one variant share an ngspice process.
    """
    ports = cell_ports(netlist, cell)
    if group == 1:
        jobs = [search_job(function, s, netlist, ports, corner, load_pf, cell) for s in searches]
        results = run_jobs(jobs, workers, build)
    else:
        groups = search_groups(searches, group)
        jobs = [group_job(function, members, netlist, ports, corner, load_pf, cell)
                for members in groups]
        by_search = {}
        for members, found in zip(groups, run_jobs(jobs, workers, build)):
            by_search.update(zip(members, group_results(found, len(members))))
        results = [by_search[s] for s in searches]
    records, failures = [], []
    for search, found in zip(searches, results):
        try:
            records.append(search_result(function, search, found, corner["vdd"]))
        except FlowError as error:
            failures.append(str(error))
    if failures:
        raise FlowError(f"{len(failures)} of {len(searches)} searches failed:\n  "
                        + "\n  ".join(failures))
    return records


def measure_constraints(kit, corner, netlist, build, workers=WORKERS, subset=None, refine=False,
                        cell=CELL, log=print):
    """Constraint groups of CELL at CORNER with the off-grid check, as plain data.

    Where the check misses, the added index points and their searches are
    listed, and searched when REFINE is set.
    """
    function, every, load = cell_searches(kit, cell)
    searches = select(every, subset)
    counts = count(searches)
    log(f"{full_name(cell)} {corner['name']}: {counts['searches']} searches, at most "
        f"{counts['trials']} transients ({TRIALS_PER_SEARCH} a search)")
    records = run_searches(function, searches, netlist, corner, load, workers, build, cell)
    entries = constraint_entries(searches, records)

    # Direct bisection off the grid, for tables of more than one point
    checked = [e for e in entries if len(e["index_1"]) > 1]
    checks = check_searches(searches, checked)
    log(f"{full_name(cell)} {corner['name']}: off-grid check, {len(checks)} searches")
    check_records = run_searches(function, checks, netlist, corner, load, workers, build, cell)
    rows = off_grid_check(checked, checks, check_records)

    # Midpoints where a table misses, searched at every new point of its group,
    # and the group checked again at its new off-grid points, round by round
    rounds, pending = [], []
    for number in range(REFINE_ROUNDS):
        groups, added = [], []
        for entry in checked:
            points = [row["point"] for row in rows if row["misses"] and row["pin"] == entry["pin"]
                      and row["timing_type"] == entry["timing_type"]]
            if not points:
                continue
            found = refinement(searches, entry, points)
            groups.append({"pin": entry["pin"], "timing_type": entry["timing_type"],
                           "points": points, "index_1": found["index_1"],
                           "index_2": found["index_2"], "searches": len(found["searches"])})
            added += found["searches"]
        missed = sum(row["misses"] for row in rows)
        log(f"{full_name(cell)} {corner['name']}: off-grid check, {missed} of {len(rows)} tables "
            f"miss {CHECK_BOUND_NS * 1e3:g} ps; their added points need {len(added)} searches")
        if not added:
            break
        if not refine:
            pending = groups
            break
        searches = searches + added
        records = records + run_searches(function, added, netlist, corner, load, workers,
                                         build, cell)
        entries = constraint_entries(searches, records)
        names = {(group["pin"], group["timing_type"]) for group in groups}
        checked = [e for e in entries if len(e["index_1"]) > 1]
        again = [e for e in checked if (e["pin"], e["timing_type"]) in names]
        more = check_searches(searches, again)
        more_records = run_searches(function, more, netlist, corner, load, workers, build, cell)
        rows = ([row for row in rows if (row["pin"], row["timing_type"]) not in names]
                + off_grid_check(again, more, more_records))
        checks, check_records = checks + more, check_records + more_records
        rounds.append({"round": number + 1, "groups": groups, "searches": len(added),
                       "check_searches": len(more)})
    missed = sum(row["misses"] for row in rows)
    return {"cell": full_name(cell), "corner": corner["name"], "netlist": str(netlist),
            "load_pf": load, "steps": STEPS, "degrade_pct": DEGRADE_PCT,
            "subset": subset, "counts": counts, "constraints": entries, "searches": records,
            "off_grid": {"bound_ns": CHECK_BOUND_NS, "rows": rows, "misses": missed,
                         "searches": check_records,
                         "last_interval_checked": last_interval_checked(rows, checked),
                         "refinement": {"groups": pending,
                                        "searches": sum(g["searches"] for g in pending),
                                        "rounds": rounds, "run": bool(rounds)}}}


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


def fresh_values(fresh):
    """The tt value of every search of FRESH, grid searches before check searches.

    A check point of one round of added points is a grid point of the next, so
    a check search may repeat a grid search; the grid search's value stands.
    """
    values = {}
    for record in fresh["searches"]:
        key = record_key(record)
        if key in values:
            raise FlowError(f"tt constraint data hold two searches {record['search']}")
        values[key] = record["value_ns"]
    for record in fresh.get("off_grid", {}).get("searches", []):
        values.setdefault(record_key(record), record["value_ns"])
    return values


def warm_bracket(search, value, span=WARM_SPAN_NS):
    """The tt VALUE plus or minus SPAN; a pulse width never starts below its floor."""
    if value is None or not math.isfinite(value):
        raise FlowError(f"{search.name}: tt value {value} is not a number")
    low, high = value - span, value + span
    if search.timing_type == PULSE:
        floor = search.clock_slew / 0.6
        if value < floor and not math.isclose(value, floor, rel_tol=1e-9, abs_tol=1e-12):
            raise FlowError(f"{search.name}: tt value {value} ns lies below the floor {floor} ns")
        low = max(low, floor)
    return (low, high)


def warmed(search, values):
    key = key_of(search)
    if key not in values:
        raise FlowError(f"{search.name}: no tt value to start the search from")
    return replace(search, bracket=warm_bracket(search, values[key]), steps=WARM_STEPS)


def aged_searches(every, fresh):
    """Searches at every index point of the tt tables of FRESH, added points too,
    each warm-started at its tt value. EVERY holds the searches of the kit's grids,
    which give each variant."""
    values = fresh_values(fresh)
    variants = defaultdict(dict)
    for s in every:
        variants[(s.pin, s.timing_type)][(s.table, s.state, s.data_rises)] = s
    found = []
    for entry in fresh["constraints"]:
        members = variants.get((entry["pin"], entry["timing_type"]))
        if not members:
            raise FlowError(f"tt constraint data hold {entry['timing_type']} of {entry['pin']}, "
                            "which the kit's grids lack")
        for s in members.values():
            if s.table not in entry:
                continue
            for i, x in enumerate(entry["index_1"]):
                if s.timing_type == PULSE:
                    found.append(warmed(replace(s, clock_slew=x, point=(i, 0)), values))
                    continue
                for j, y in enumerate(entry["index_2"]):
                    found.append(warmed(replace(s, clock_slew=x, pin_slew=y, point=(i, j)),
                                        values))
    return found


def measure_aged_constraints(kit, corner, netlist, build, fresh, workers=WORKERS, check=False,
                             cell=CELL, log=print):
    """Constraint groups of CELL at an aged CORNER on the tt grids of FRESH, each search
    warm-started at its tt value, and the off-grid check where CHECK is set."""
    if corner["name"] == fresh["corner"]:
        raise FlowError(f"corner {corner['name']} cannot start from its own constraint data")
    function, every, load = cell_searches(kit, cell)
    searches = aged_searches(every, fresh)
    counts = count(searches)
    log(f"{full_name(cell)} {corner['name']}: {counts['searches']} searches from the "
        f"{fresh['corner']} values, at most {counts['trials']} transients")
    records = run_searches(function, searches, netlist, corner, load, workers, build, cell,
                           GROUP_SIZE)
    entries = constraint_entries(searches, records)
    off_grid = {"bound_ns": CHECK_BOUND_NS, "checked": False, "rows": [], "misses": 0,
                "searches": [], "last_interval_checked": False,
                "refinement": {"groups": [], "searches": 0, "rounds": [], "run": False}}
    if check:
        checked = [e for e in entries if len(e["index_1"]) > 1]
        values = fresh_values(fresh)
        checks = [warmed(s, values) for s in check_searches(searches, checked)]
        log(f"{full_name(cell)} {corner['name']}: off-grid check, {len(checks)} searches")
        check_records = run_searches(function, checks, netlist, corner, load, workers, build,
                                     cell, GROUP_SIZE)
        rows = off_grid_check(checked, checks, check_records)
        off_grid.update(checked=True, rows=rows, misses=sum(row["misses"] for row in rows),
                        searches=check_records,
                        last_interval_checked=last_interval_checked(rows, checked))
    return {"cell": full_name(cell), "corner": corner["name"], "netlist": str(netlist),
            "load_pf": load, "steps": WARM_STEPS, "degrade_pct": DEGRADE_PCT,
            "subset": fresh.get("subset"), "counts": counts, "fresh_corner": fresh["corner"],
            "warm_span_ns": WARM_SPAN_NS, "constraints": entries, "searches": records,
            "off_grid": off_grid}


def check_problems(data, misses=True):
    """Why the off-grid check of DATA does not hold the 2 ps bound; empty when it does.

    Without MISSES, only a check that could not judge is a problem, since the
    flow leaves a missed table out of the library (written_constraints).
    """
    check = data.get("off_grid") if isinstance(data, dict) else None
    needed = ("rows", "misses", "last_interval_checked", "refinement")
    if not isinstance(check, dict) or any(key not in check for key in needed):
        raise FlowError("constraint data hold no complete off-grid check")
    if not checked_here(data):
        return []
    problems = []
    if not check["rows"]:
        problems.append("no table has two points in an axis, so none was checked off the grid")
    elif not check["last_interval_checked"]:
        problems.append("no checked point lies in the last interval of every axis")
    missed = [row for row in check["rows"] if row["misses"]]
    if len(missed) != check["misses"]:
        raise FlowError(f"the off-grid check counts {check['misses']} misses in "
                        f"{len(missed)} rows")
    if misses and missed:
        worst = max(missed, key=lambda row: abs(row["error_ns"]))
        rounds = len(check["refinement"].get("rounds", []))
        after = (f"after {rounds} rounds of added points" if rounds
                 else "their added points were not searched")
        problems.append(f"{len(missed)} of {len(check['rows'])} tables miss "
                        f"{check['bound_ns'] * 1e3:g} ps, the worst {worst['timing_type']} of "
                        f"{worst['pin']} {worst['table']} by {worst['error_ns'] * 1e3:.2f} ps at "
                        f"{worst['point']}; {after}")
    return problems


def checked_here(data):
    """Whether DATA carry an off-grid check; tt and CHECKED_AGED must."""
    if data["off_grid"].get("checked", True):
        return True
    if data["corner"] in ("tt", CHECKED_AGED):
        raise FlowError(f"the constraint data of {data['corner']} hold no off-grid check, "
                        "which that corner needs")
    return False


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
    if not isinstance(check, dict) or "rows" not in check:
        raise FlowError("constraint data hold no off-grid check")
    if not checked_here(data):
        return [dict(entry) for entry in data["constraints"]]
    keys = {key for key, _ in rows}
    found, problems = [], []
    for entry in data["constraints"]:
        kept = dict(entry)
        for table in entry_tables(entry):
            row = next((r for r in check["rows"] if (r["pin"], r["timing_type"], r["table"])
                        == (entry["pin"], entry["timing_type"], table)), None)
            if row is None:
                raise FlowError(f"{entry['timing_type']} of {entry['pin']} {table} has no "
                                "off-grid check, so it cannot be written")
            key = left_out_key(data["cell"], data["corner"], row)
            if row["misses"]:
                del kept[table]
                if key not in keys:
                    problems.append(f"{key} misses by {row['error_ns'] * 1e3:+.2f} ps and is "
                                    "not listed in signoff/pending")
            elif key in keys:
                problems.append(f"{key} passes its off-grid check, so its row must go")
        if entry_tables(kept):
            found.append(kept)
    if problems:
        raise FlowError("; ".join(problems))
    return found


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


def run_constraints(corner_name="tt", workers=WORKERS, subset=None, refine=False, output=None,
                    log=print):
    """Constraints of sdfxtp_1 on the built netlist of a corner, written as JSON."""
    kit = Kit.load()
    corner = load_corner(kit, corner_name)
    name = full_name(CELL)
    folder = project_path("build", "constraints", corner_name)
    netlist = project_path("build", "netlist", corner_name, f"{name}.sp")
    data = measure_constraints(kit, corner, netlist, folder, workers, subset, refine, log=log)
    return write_constraints(data, output or folder / f"{name}.json")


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


def time_setup_trial(kit, corner, netlist, folder, cell=CELL):
    """Wall seconds of one setup trial alone, and of the model parse without it.

    The trial is the reference trial of D's rising setup at the first grid
    point, one transient in a deck of its own. A second deck, the same without
    its transient, gives the parse.
    """
    function, searches, load = cell_searches(kit, cell)
    search = next(s for s in searches if s.timing_type == SETUP and s.pin == "D"
                  and s.table == "rise_constraint" and s.point == (0, 0))
    start, target = levels(function, search)
    found = frame(search)
    vdd = corner["vdd"]
    trial = render("constraint_reference.sp", offset_ns=f"{found.reference:g}",
                   offset=repr(found.reference),
                   clock_lines=pwl_lines("clock", merged(found.clock, found.reference, ""), vdd),
                   data_lines=pwl_lines("data", merged(found.data, found.reference, ""), vdd),
                   output_edge="rise" if target > start else "fall",
                   **trial_values(search, found, target, vdd))
    ports = cell_ports(netlist, cell)

    def deck(trials):
        return render("constraint_search.sp", title=f"{full_name(cell)} timing of one trial",
                      models=corner["models"], section=corner["section"],
                      netlist=Path(netlist).resolve(), temp=corner["temp"], vdd=vdd,
                      side_sources=side_sources(search.side_state, vdd), clock=CLOCK,
                      data=search.data_pin, output=OUTPUT, load=f"{load!r}p",
                      ports=" ".join(ports), cell=full_name(cell), trials=trials)

    folder = Path(folder)
    parse, _ = timed_run(deck("echo parsed\nquit 0"), folder / "parse")
    wall, log_text = timed_run(deck(trial + "\nrusage trantime\nrusage tranpoints"),
                               folder / "trial")
    figures = {}
    for key, pattern in (("reference_ns", r"^RESULT reference (\S+)$"),
                         ("transient_s", r"^Transient analysis time = (\S+)$"),
                         ("timepoints", r"^Transient timepoints = (\S+)$")):
        match = re.search(pattern, log_text, re.MULTILINE)
        if match is None:
            raise SimulationError(f"timing deck in {folder / 'trial'} printed no {key}")
        figures[key] = float(match.group(1))
    return {"search": search.name, "stop_ns": found.stop, "wall_s": wall, "parse_s": parse,
            "trial_s": wall - parse, **figures}
