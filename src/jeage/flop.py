# ---------------------------------------------------------------------------
# flop.py  Clock to output, power and leakage of a flip-flop
# ---------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from .characterise import (FIRST_EDGE_NS, MAX_STEP_PS, SETTLE_GRID_NS, SETTLE_NS,
                           SETTLE_NS_PER_PF, Arc, cell_ports, combine, condition,
                           kit_index, pin_capacitance, screen, slew_limits)
from .errors import FlowError, SimulationError
from .grid import add_index_points, subgrid
from .kit import full_name, short_name
from .kitlib import POWER_TABLES, TABLES, describe_cell
from .logic import Function, describe_state, side_states
from .spice import Job, render, run_jobs

TIMING_TYPE  = "rising_edge"
TIMING_SENSE = "non_unate"

# Waits of a transient, in ns. The data moves a gap after the clock has
# fallen and stands for the setup wait before the next rising edge, some
# three times the kit's longest setup, so that no timed edge runs into it.
DATA_GAP_NS  = 0.5
SETUP_NS     = 2.0

# The output counts as at a rail within this share of the supply
RAIL_SHARE   = 0.1

# Leakage transients. The supply current is the picoampere leakage only when
# every node has settled, stack nodes included, which takes microseconds. The
# default trapezoidal integration rings at the long steps that reach that, by
# more than the leakage, so these decks integrate by Gear to a 2 ms stop, and
# the current halfway there must agree with the last within 1 %.
LEAKAGE_METHOD      = "gear"
LEAKAGE_STOP_MS     = 2.0
LEAKAGE_STEP_NS     = 10.0
LEAKAGE_MAX_STEP_US = 100.0
LEAKAGE_HOLD_NS     = 3.0
LEAKAGE_SETTLED     = 0.01

# Stated states of the input power and capacitance decks, the moving pin low
# and the output at 0. Each data input moves selected and with the clock high,
# where the master holds, and the scan enable moves between unequal D and SCD.
# The clock moves with the data at the stored value. With the clock low, the
# open master follows a selected D, and a rise and fall of D then cost about
# three and a half times as much. A table without a when condition carries the
# held-master figure, which is the state that the kit's D tables follow.
INPUT_STATES = {
    "CLK": {"D": 0, "SCD": 0, "SCE": 0},
    "D":   {"CLK": 1, "SCD": 0, "SCE": 0},
    "SCD": {"CLK": 1, "D": 0, "SCE": 1},
    "SCE": {"CLK": 1, "D": 0, "SCD": 1},
}
INPUT_STORED = 0


# ---------------------------------------------------------------------------
# Routes of the data
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Route:
    """A data input that moves, with the other inputs of next_state held."""
    pin: str
    sides: tuple
    sense: str

    def levels(self, stored):
        """Inputs of next_state that make it STORED."""
        moving = stored if self.sense == "positive_unate" else 1 - stored
        return {**dict(self.sides), self.pin: moving}

    def describe(self):
        return f"{self.pin} moves, {describe_state(dict(self.sides))}"


def data_routes(next_state):
    """The routes of NEXT_STATE: each input it is unate in, under each side state.

    A select such as a scan enable, which next_state follows with either sense,
    carries no data of its own and gives no route.
    """
    function = Function(next_state)
    routes = []
    for pin in function.inputs:
        states = side_states(function, pin)
        if states and len({sense for _, sense in states}) == 1:
            routes += [Route(pin, tuple(sorted(state.items())), sense) for state, sense in states]
    if not routes:
        raise FlowError(f"next_state '{next_state}' follows no input in one sense")
    return routes


def edge_states(next_state, rising):
    """Input levels before and after the data moves, for each route of one output edge."""
    old, new = (0, 1) if rising else (1, 0)
    return [(route, route.levels(old), route.levels(new)) for route in data_routes(next_state)]


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

@dataclass
class Flop:
    name: str
    clock: str
    output: str
    next_state: str
    inputs: list
    arc: Arc
    input_index: dict
    description: object

    @property
    def routes(self):
        return [route for route, _ in self.arc.states]


def describe_flop(kit, cell):
    """Pins, routes and index vectors of a flip-flop from the kit's description."""
    description = describe_cell(kit, cell)
    if not description.ff:
        raise FlowError(f"{description.name} has no ff group")
    variable = description.ff["variables"][0]
    outputs = [pin for pin, text in description.outputs.items() if text.strip() == variable]
    if len(outputs) != 1:
        raise FlowError(f"{description.name}: {len(outputs)} outputs follow {variable}, "
                        "where one is needed")
    clock = description.ff["clocked_on"]
    kit_arc = kit_index(description, clock, outputs[0], TIMING_TYPE)
    routes = data_routes(description.ff["next_state"])
    arc = Arc(clock, outputs[0], kit_arc.index_1, kit_arc.index_2,
              [(route, TIMING_SENSE) for route in routes], TIMING_TYPE)
    missing = [pin for pin in description.inputs if pin not in description.input_power_index]
    if missing:
        raise FlowError(f"{description.name}: the kit has no internal power index for "
                        f"{', '.join(missing)}")
    return Flop(description.name, clock, outputs[0], description.ff["next_state"],
                description.inputs, arc, description.input_power_index, description)


def flop_plan(flop, kept=None):
    """Jobs and transients of a run; the halved grid at most, or for KEPT routes."""
    routes = len(flop.arc.states)
    fine = len(flop.arc.halved().grid())
    grid_jobs = routes if kept is None else len(kept)
    return {"routes": routes,
            "screening_jobs": routes, "screening_transients": routes * len(flop.arc.corners()),
            "leakage_jobs": 2, "leakage_transients": 2 ** (len(flop.inputs) + 1),
            "input_jobs": len(flop.inputs),
            "input_transients": sum(len(flop.input_index[pin]) for pin in flop.inputs),
            "grid_jobs": grid_jobs, "grid_transients": grid_jobs * fine}


def plan_total(counts):
    jobs = sum(value for key, value in counts.items() if key.endswith("_jobs"))
    transients = sum(value for key, value in counts.items() if key.endswith("_transients"))
    return jobs, transients


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def ramp_ns(slew):
    return slew / 0.6


def settle_ns(load):
    """Settling time after a ramp, grown with the load and rounded up to 10 ps."""
    steps = math.ceil((SETTLE_NS + SETTLE_NS_PER_PF * load) / SETTLE_GRID_NS - 1e-6)
    return steps * SETTLE_GRID_NS


class Waveform:
    """A PWL source built edge by edge from a DC level."""

    def __init__(self, level, vdd):
        self.vdd = vdd
        self.level = level
        self.points = [(0.0, level * vdd)]

    def move(self, time, ramp, level):
        if level == self.level:
            return
        self.points += [(time, self.level * self.vdd), (time + ramp, level * self.vdd)]
        self.level = level

    def pwl(self):
        return " ".join(f"{nanoseconds(t)} {v:g}" if t else f"0 {v:g}" for t, v in self.points)


def nanoseconds(time):
    return f"{time:.12g}n"


def alter_lines(waveforms):
    return "\n".join(f"alter @V{pin}[pwl] = [ {wave.pwl()} ]" for pin, wave in waveforms.items())


def point_schedule(flop, route, slew, load, fast):
    """Waveforms and times of one clock to output point.

    The clock rises at the fastest slew to store 0, the data moves, the clock
    rises at SLEW (output rises), the data moves back, and it rises again
    (output falls). Every clock fall and data move runs at the fastest slew.
    Levels are in units of the supply until scaled.
    """
    start = {**route.levels(0), flop.clock: 0}
    waves = {pin: Waveform(start[pin], 1.0) for pin in flop.inputs}
    clock = waves[flop.clock]
    quick, ramp, settle = ramp_ns(fast), ramp_ns(slew), settle_ns(load)
    time = FIRST_EDGE_NS
    clock.move(time, quick, 1)
    time += quick + settle
    windows = []
    for stored in (1, 0):
        clock.move(time, quick, 0)
        time += quick + DATA_GAP_NS
        for pin, level in route.levels(stored).items():
            waves[pin].move(time, quick, level)
        time += quick + SETUP_NS
        clock.move(time, ramp, 1)
        windows.append((time, time + ramp + settle))
        time += ramp + settle
    return waves, windows, time


def scaled(waves, vdd):
    for wave in waves.values():
        wave.vdd = vdd
        wave.points = [(t, v * vdd) for t, v in wave.points]
    return waves


def input_sources(flop):
    return "\n".join(f"V{pin} {pin} 0 pwl(0 0 1n 0)" for pin in flop.inputs)


def flop_deck(flop, corner, netlist, ports, title, blocks, load, integration=""):
    return render(
        "flop.sp", title=title, models=corner["models"], section=corner["section"],
        netlist=Path(netlist).resolve(), temp=corner["temp"],
        integration=integration or "* trapezoidal integration", vdd=corner["vdd"],
        input_sources=input_sources(flop), output=flop.output, load=f"{load}p",
        ports=" ".join(ports), cell=full_name(flop.name), blocks="\n".join(blocks))


def job_name(flop, corner, *parts):
    return "/".join([short_name(flop.name), corner["name"], *parts])


# ---------------------------------------------------------------------------
# Clock to output
# ---------------------------------------------------------------------------

POINT_RESULTS = ("d1", "s1", "e1", "d2", "s2", "e2", "a", "b", "c")


def point_block(n, flop, route, slew, load, corner, limits, fast):
    vdd = corner["vdd"]
    waves, ((t1, end1), (t2, _)), tstop = point_schedule(flop, route, slew, load, fast)
    return render(
        "flop_point.sp", n=n, slew_ns=slew, load_pf=load, load=f"{load}p",
        alters=alter_lines(scaled(waves, vdd)), tmax=f"{MAX_STEP_PS}p", tstop=nanoseconds(tstop),
        clock=flop.clock, output=flop.output, half=0.5 * vdd,
        low=limits["slew_lower"] * vdd, high=limits["slew_upper"] * vdd,
        t1=nanoseconds(t1), t2=nanoseconds(t2), end1=nanoseconds(end1),
        last=nanoseconds(tstop - 0.5 * SETTLE_GRID_NS))


def point_job(flop, arc, k, points, netlist, ports, corner, limits, label):
    route = arc.states[k][0]
    fast = arc.index_1[0]
    blocks = [point_block(n, flop, route, arc.index_1[i], arc.index_2[j], corner, limits, fast)
              for n, (i, j) in enumerate(points)]
    title = (f"{full_name(flop.name)} {flop.clock} to {flop.output}, {route.describe()}, "
             f"{label}")
    deck = flop_deck(flop, corner, netlist, ports, title, blocks, arc.index_2[0])
    name = job_name(flop, corner, f"{flop.clock}_{flop.output}",
                    route.describe().replace(", ", "_").replace(" ", "_"), label)
    return Job(name, deck, [f"{kind}_{n}" for n in range(len(points)) for kind in POINT_RESULTS])


def result(results, key, what):
    if key not in results:
        raise SimulationError(f"{what}: no value for {key}")
    value = results[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"{what}: {key} is '{value}', not a finite number")
    return value


def check_level(volts, stored, vdd, what):
    if abs(volts - stored * vdd) > RAIL_SHARE * vdd:
        raise SimulationError(f"{what}: the output stands at {volts:.4g} V where it should "
                              f"hold {stored}")


def point_values(results, n, flop, route, slew, load, vdd, leakage, fast):
    """Delays and transitions in ns and internal energies in pJ of one point.

    Each energy is the supply's over the timed clock edge and its settling,
    less the leakage of the state it settles in and half the load's C V2.
    """
    what = f"{flop.clock} to {flop.output}, {route.describe()}, point {n}"
    for key, stored in (("a", 0), ("b", 1), ("c", 0)):
        check_level(result(results, f"{key}_{n}", what), stored, vdd, what)
    _, windows, _ = point_schedule(flop, route, slew, load, fast)
    load_energy = 0.5 * load * 1e-12 * vdd * vdd
    values = {}
    for edge, stored, names, (start, end) in (
            ("1", 1, ("cell_rise", "rise_transition", "rise_power"), windows[0]),
            ("2", 0, ("cell_fall", "fall_transition", "fall_power"), windows[1])):
        transition = result(results, f"s{edge}_{n}", what) * 1e9
        if transition <= 0:
            raise SimulationError(f"{what}: a transition of {transition} ns is not physical")
        state = {**route.levels(stored), **fixed_sides(flop, route), flop.clock: 1,
                 flop.output: stored}
        supply = -vdd * result(results, f"e{edge}_{n}", what)
        values[names[0]] = result(results, f"d{edge}_{n}", what) * 1e9
        values[names[1]] = transition
        values[names[2]] = (supply - leakage_of(leakage, state) * 1e-9 * (end - start) * 1e-9
                            - load_energy) * 1e12
    return values


def fixed_sides(flop, route):
    """Inputs outside next_state, held low through a clock to output point."""
    used = set(route.levels(0))
    return {pin: 0 for pin in flop.inputs if pin not in used and pin != flop.clock}


def leakage_of(leakage, state):
    key = condition(state)
    if key not in leakage:
        raise FlowError(f"no leakage for the state {key}")
    return leakage[key]


def job_point_values(flop, arc, k, results, points, vdd, leakage):
    route = arc.states[k][0]
    return [point_values(results, n, flop, route, arc.index_1[i], arc.index_2[j], vdd, leakage,
                         arc.index_1[0])
            for n, (i, j) in enumerate(points)]


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage_states(flop):
    """Every level of the inputs and the stored value, in name order of the pins."""
    pins = sorted(flop.inputs + [flop.output])
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def leakage_schedule(flop, state, fast):
    """Waveforms that store the state's output and then set its inputs.

    Every input of next_state starts at the stored value, so that the first
    clock edge stores it whatever selects. The other inputs follow with the
    clock high, where the master holds, and the clock falls last if it must.
    """
    stored = state[flop.output]
    function = Function(flop.next_state)
    start = {pin: stored for pin in function.inputs}
    if function(start) != bool(stored):
        raise FlowError(f"next_state '{flop.next_state}' does not store {stored} with every "
                        "input at that level")
    start[flop.clock] = 0
    waves = {pin: Waveform(start[pin], 1.0) for pin in flop.inputs}
    quick = ramp_ns(fast)
    time = FIRST_EDGE_NS
    waves[flop.clock].move(time, quick, 1)
    time += quick + LEAKAGE_HOLD_NS
    for pin in flop.inputs:
        if pin != flop.clock:
            waves[pin].move(time, quick, state[pin])
    time += quick + LEAKAGE_HOLD_NS
    waves[flop.clock].move(time, quick, state[flop.clock])
    return waves


def leakage_jobs(flop, corner, netlist, ports, fast):
    """Two jobs, one for each stored value, of one transient per state."""
    vdd = corner["vdd"]
    states = leakage_states(flop)
    jobs, order = [], []
    for stored in (0, 1):
        members = [k for k, state in enumerate(states) if state[flop.output] == stored]
        blocks = [render("flop_leakage_state.sp", k=k, state=describe_state(states[k]),
                         alters=alter_lines(scaled(leakage_schedule(flop, states[k], fast), vdd)),
                         tstep=f"{LEAKAGE_STEP_NS:g}n", tstop=f"{LEAKAGE_STOP_MS:g}m",
                         tmax=f"{LEAKAGE_MAX_STEP_US:g}u", middle=f"{LEAKAGE_STOP_MS / 2:g}m",
                         output=flop.output)
                  for k in members]
        title = f"{full_name(flop.name)} leakage, {flop.output}={stored}, {corner['name']}"
        deck = flop_deck(flop, corner, netlist, ports, title, blocks, flop.arc.index_2[0],
                         f".option method={LEAKAGE_METHOD}")
        expected = [f"{kind}_{k}" for k in members for kind in ("middle", "supply", "q")]
        jobs.append(Job(job_name(flop, corner, "leakage", f"{flop.output}{stored}"), deck,
                        expected))
        order.append(members)
    return jobs, order, states


def leakage_values(flop, results, members, states, vdd):
    """Leakage power in nW of each state, keyed by its Liberty condition."""
    values = {}
    for k in members:
        state = states[k]
        what = f"leakage state {k} ({describe_state(state)})"
        check_level(result(results, f"q_{k}", what), state[flop.output], vdd, what)
        end = result(results, f"supply_{k}", what)
        middle = result(results, f"middle_{k}", what)
        power = -vdd * end * 1e9
        if power <= 0:
            raise SimulationError(f"{what}: the supply delivers {power:.4g} nW, not a leakage")
        if abs(middle - end) > LEAKAGE_SETTLED * abs(end):
            raise SimulationError(f"{what}: the supply current moves from {middle:.4g} A to "
                                  f"{end:.4g} A over the second half; it has not settled")
        values[condition(state)] = power
    return values


# ---------------------------------------------------------------------------
# Input power and capacitance
# ---------------------------------------------------------------------------

def input_state(flop, pin):
    """The stated levels of the other inputs while PIN moves, checked against next_state."""
    if pin not in INPUT_STATES:
        raise FlowError(f"{flop.name}: no stated state for input {pin}")
    state = INPUT_STATES[pin]
    function = Function(flop.next_state)
    if pin == flop.clock and function(state) != bool(INPUT_STORED):
        raise FlowError(f"{flop.name}: the clock's stated state {describe_state(state)} "
                        f"would store another value")
    if pin != flop.clock and flop.clock not in state:
        raise FlowError(f"{flop.name}: the stated state of input {pin} gives the clock no level")
    return state


def input_schedule(flop, pin, slew, fast):
    """Waveforms that store INPUT_STORED, set the clock's stated level and then move
    PIN up and down at SLEW; the clock deck lowers the clock before its own edges."""
    state = input_state(flop, pin)
    function = Function(flop.next_state)
    missing = [name for name in flop.inputs if name not in (pin, flop.clock) and name not in state]
    if missing:
        raise FlowError(f"{flop.name}: the stated state of input {pin} gives "
                        f"{', '.join(missing)} no level")
    start = {name: state[name] for name in flop.inputs if name not in (pin, flop.clock)}
    if pin != flop.clock:
        start[pin] = 0
    if function(start) != bool(INPUT_STORED):
        raise FlowError(f"{flop.name}: {describe_state(start)} does not store {INPUT_STORED}")
    start[flop.clock] = 0
    waves = {name: Waveform(start[name], 1.0) for name in flop.inputs}
    quick, ramp = ramp_ns(fast), ramp_ns(slew)
    time = FIRST_EDGE_NS
    waves[flop.clock].move(time, quick, 1)
    time += quick + settle_ns(flop.arc.index_2[0])
    waves[flop.clock].move(time, quick, 0 if pin == flop.clock else state[flop.clock])
    time += quick + SETUP_NS
    t1 = time
    waves[pin].move(time, ramp, 1)
    time += ramp + SETTLE_NS
    t2 = time
    waves[pin].move(time, ramp, 0)
    time += ramp + SETTLE_NS
    return waves, t1, t2, time


def input_job(flop, pin, corner, netlist, ports, fast):
    vdd = corner["vdd"]
    blocks = []
    for n, slew in enumerate(flop.input_index[pin]):
        waves, t1, t2, tstop = input_schedule(flop, pin, slew, fast)
        blocks.append(render(
            "flop_input_point.sp", n=n, pin=pin, slew_ns=slew,
            alters=alter_lines(scaled(waves, vdd)), tmax=f"{MAX_STEP_PS}p",
            tstop=nanoseconds(tstop), t1=nanoseconds(t1), t2=nanoseconds(t2), output=flop.output))
    title = (f"{full_name(flop.name)} input {pin}, {describe_state(input_state(flop, pin))}, "
             f"{flop.output}={INPUT_STORED}")
    deck = flop_deck(flop, corner, netlist, ports, title, blocks, flop.arc.index_2[0])
    expected = [f"{kind}_{n}" for n in range(len(flop.input_index[pin]))
                for kind in ("q1", "e1", "q2", "e2", "low", "high")]
    return Job(job_name(flop, corner, "input", pin), deck, expected)


def input_values(flop, pin, results, vdd, leakage, fast):
    """Internal energy in pJ of each edge of PIN, and its charges at the first slew."""
    state = {**input_state(flop, pin), flop.output: INPUT_STORED}
    rise, fall = [], []
    for n, slew in enumerate(flop.input_index[pin]):
        what = f"input {pin}, slew {slew} ns"
        for key in ("low", "high"):
            check_level(result(results, f"{key}_{n}", what), INPUT_STORED, vdd, what)
        _, t1, t2, tstop = input_schedule(flop, pin, slew, fast)
        for edge, level, window, found in (("1", 1, t2 - t1, rise), ("2", 0, tstop - t2, fall)):
            supply = -vdd * result(results, f"e{edge}_{n}", what)
            after = leakage_of(leakage, {**state, pin: level})
            found.append((supply - after * 1e-9 * window * 1e-9) * 1e12)
    what = f"input {pin}, slew {flop.input_index[pin][0]} ns"
    charges = {"charge_rise": -result(results, "q1_0", what) * 1e12,
               "charge_fall": result(results, "q2_0", what) * 1e12}
    return {"rise_power": rise, "fall_power": fall}, charges


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def clock_entry(flop, values, kept):
    """The rising_edge group and the output's power from the kept routes' fine values."""
    arc = flop.arc
    fine = arc.halved()
    fine_tables, fine_chosen = combine(fine, [values[k] for k in kept], kept)
    found = add_index_points(fine_tables, arc.index_1, arc.index_2)
    chosen = subgrid(fine_chosen, fine.index_1, fine.index_2, found["index_1"], found["index_2"])
    power = subgrid(fine_tables, fine.index_1, fine.index_2, arc.index_1, arc.index_2)
    entry = {
        "related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": TIMING_SENSE,
        "timing_type": TIMING_TYPE, "index_1": found["index_1"], "index_2": found["index_2"],
        **{name: found["tables"][name] for name in TABLES},
        "kit_index_1": arc.index_1, "kit_index_2": arc.index_2, "pin_capacitance": 0.0,
        "added_index_1": found["added_index_1"], "added_index_2": found["added_index_2"],
        "miss_before": found["miss_before"], "miss_after": found["miss_after"],
        "states": [arc.states[k][0].describe() for k in kept], "chosen": chosen,
        "fine": {"index_1": fine.index_1, "index_2": fine.index_2,
                 **{name: fine_tables[name] for name in TABLES}, "chosen": fine_chosen}}
    power_entry = {"related_pin": arc.related_pin, "pin": arc.pin, "index_1": arc.index_1,
                   "index_2": arc.index_2, **{name: power[name] for name in POWER_TABLES}}
    return entry, power_entry


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def characterise_flop(kit, cell, corner, netlist, workers=None, build=None, log=print):
    """Clock to output tables, power, pin capacitance and leakage of a flip-flop."""
    flop = describe_flop(kit, cell)
    arc = flop.arc
    ports = cell_ports(netlist, cell)
    limits = slew_limits(kit)
    vdd = corner["vdd"]
    fast = arc.index_1[0]
    counts = flop_plan(flop)
    jobs, transients = plan_total(counts)
    log(f"{flop.name} {corner['name']}: {counts['routes']} routes; screening "
        f"{counts['screening_jobs']} jobs, {counts['screening_transients']} transients; leakage "
        f"{counts['leakage_jobs']} jobs, {counts['leakage_transients']} transients; inputs "
        f"{counts['input_jobs']} jobs, {counts['input_transients']} transients; halved grid at "
        f"most {counts['grid_jobs']} jobs, {counts['grid_transients']} transients; at most "
        f"{jobs} jobs, {transients} transients")

    # Screening, leakage and the inputs
    screen_jobs = [point_job(flop, arc, k, arc.corners(), netlist, ports, corner, limits, "screen")
                   for k in range(len(arc.states))]
    leak_jobs, leak_order, states = leakage_jobs(flop, corner, netlist, ports, fast)
    in_jobs = [input_job(flop, pin, corner, netlist, ports, fast) for pin in flop.inputs]
    results = run_jobs(screen_jobs + leak_jobs + in_jobs, workers, build)
    screen_results = results[:len(screen_jobs)]
    leak_results = results[len(screen_jobs):len(screen_jobs) + len(leak_jobs)]
    in_results = results[len(screen_jobs) + len(leak_jobs):]
    leakage = {}
    for found, members in zip(leak_results, leak_order):
        leakage.update(leakage_values(flop, found, members, states, vdd))
    leakage = dict(sorted(leakage.items()))
    screening = [job_point_values(flop, arc, k, found, arc.corners(), vdd, leakage)
                 for k, found in enumerate(screen_results)]
    kept = screen(arc, screening)
    done = flop_plan(flop, kept)
    log(f"{flop.name} {corner['name']}: screening kept {len(kept)} routes; halved grid "
        f"{done['grid_jobs']} jobs, {done['grid_transients']} transients; "
        f"{plan_total(done)[0]} jobs and {plan_total(done)[1]} transients in all")

    # Halved grid of the kept routes
    fine = arc.halved()
    grid_jobs = [point_job(flop, fine, k, fine.grid(), netlist, ports, corner, limits, "grid")
                 for k in kept]
    grid_results = run_jobs(grid_jobs, workers, build)
    values = {k: job_point_values(flop, fine, k, found, fine.grid(), vdd, leakage)
              for k, found in zip(kept, grid_results)}
    entry, power = clock_entry(flop, values, kept)

    # Pins, input power and the storage groups
    description = flop.description
    measured = {"cell": flop.name, "corner": corner["name"], "netlist": str(netlist),
                "pins": {}, "arcs": [entry], "power": [power], "input_power": [],
                "leakage": leakage, "ff": description.ff, "test_cell": description.test_cell,
                "constraints": [], "plan": done}
    for pin, found in zip(flop.inputs, in_results):
        tables, charges = input_values(flop, pin, found, vdd, leakage, fast)
        state = describe_state({**input_state(flop, pin), flop.output: INPUT_STORED})
        measured["input_power"].append({"pin": pin, "index_1": flop.input_index[pin], **tables,
                                        "state": state})
        measured["pins"][pin] = {**pin_capacitance(charges, vdd, f"{flop.name} pin {pin}"),
                                 **description.pin_attributes.get(pin, {}), "state": state}
    measured["pins"][flop.output] = {"direction": "output",
                                     "function": description.outputs[flop.output],
                                     "max_capacitance": arc.index_2[-1]}
    return measured
