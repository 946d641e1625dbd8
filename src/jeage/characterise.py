# ---------------------------------------------------------------------------
# characterise.py  Arc tables, pin capacitance and job plans
# ---------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from .errors import FlowError, SimulationError
from .files import write_json
from .grid import add_index_points, halved, subgrid, total_load_index
from .kit import full_name, short_name
from .kitlib import POWER_TABLES, TABLES, describe_cell, read_header, thresholds
from .logic import Function, describe_state, enabled_states, side_states, three_state_states
from .netlist import read_subckt
from .spice import Job, render, run_jobs

# Step control (see reports/step_control.md)
MAX_STEP_PS      = 5.0

# arc_point.sp runs one transient for each input edge of a grid point
EDGES_PER_POINT  = 2

# Transient window; the settling time grows with the load so that the slowest
# output edge still passes its 80 % point before the stop
FIRST_EDGE_NS    = 0.2
SETTLE_NS        = 3.0
SETTLE_NS_PER_PF = 50.0

# ngspice 45 steps 0.5, 1, 2 and 4 ps after the ramp and then the maximum step.
# A stop that lands on that grid leaves a last step of some 1e-21 s, which can
# abort with 'Timestep too small' (inv_8 at 0.66275 pF). A settle time rounded
# up to 10 ps keeps the stop half a step off the grid at a 5 or a 1 ps step.
SETTLE_GRID_NS   = 0.01


THREE_STATE = ("three_state_enable", "three_state_disable")


@dataclass
class Arc:
    related_pin: str
    pin: str
    index_1: list
    index_2: list
    states: list
    kind: str = "combinational"
    levels: list = field(default_factory=list)

    # An output with a capacitance of its own (a three-state Z) is indexed by
    # the total capacitance of its net, so its decks load it with the index less this
    pin_capacitance: float = 0.0

    @property
    def name(self):
        if self.kind == "combinational":
            return f"{self.related_pin}_{self.pin}"
        return f"{self.related_pin}_{self.pin}_{self.kind}"

    def corners(self):
        last_slew, last_load = len(self.index_1) - 1, len(self.index_2) - 1
        return [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load)]

    def grid(self):
        return [(i, j) for i in range(len(self.index_1)) for j in range(len(self.index_2))]

    def halved(self):
        """The same arc on the grid with every interval's midpoint added."""
        return Arc(self.related_pin, self.pin, halved(self.index_1), halved(self.index_2),
                   self.states, self.kind, self.levels, self.pin_capacitance)

    def deck_load(self, load):
        """The capacitor in pF that a deck puts on the output at index value LOAD."""
        external = load - self.pin_capacitance
        if external < 0:
            raise FlowError(f"{self.name}: index value {load} pF lies below the output's own "
                            f"{self.pin_capacitance} pF")
        return external


# ---------------------------------------------------------------------------
# Arcs and counts
# ---------------------------------------------------------------------------

def cell_arcs(kit, cell, output_capacitance=None):
    """Arcs from the function, on the kit's index vectors of each related pin.

    With OUTPUT_CAPACITANCE (pF by pin) every three-state output takes the load
    index of total_load_index for the arcs that drive it, and its decks load it
    with the index less that capacitance, as OpenSTA looks its tables up; one
    missing from it is an error. Without it the kit's index is taken as it
    stands, for counts before a run and for the kit-consistency report.
    """
    description = describe_cell(kit, cell)
    arcs = []
    for output, text in description.outputs.items():
        function = Function(text)
        enable = description.three_state.get(output)
        disabled = Function(enable) if enable else None
        own = 0.0
        if enable and output_capacitance is not None:
            if output not in output_capacitance:
                raise FlowError(f"{description.name}: no capacitance of the three-state "
                                f"output {output}, on which its load index is built")
            own = output_capacitance[output]

        def loads(kit_arc):
            return total_load_index(kit_arc.index_2, own) if own else kit_arc.index_2

        used = set(function.inputs) | set(disabled.inputs if disabled else [])
        inputs = [p for p in description.inputs if p in used]
        for pin in inputs:
            if pin in function.inputs:
                states = (enabled_states(function, disabled, pin, inputs) if disabled
                          else side_states(function, pin, inputs))
                if states:
                    kit_arc = kit_index(description, pin, output)
                    arcs.append(Arc(pin, output, kit_arc.index_1, loads(kit_arc), states,
                                    pin_capacitance=own))
            if disabled and pin in disabled.inputs:
                for kind in THREE_STATE:
                    found = three_state_states(function, disabled, pin, inputs, kind)
                    kit_arc = kit_index(description, pin, output, kind)
                    arcs.append(Arc(pin, output, kit_arc.index_1, loads(kit_arc),
                                    [(state, sense) for state, sense, _ in found], kind,
                                    [level for _, _, level in found], own))
    return arcs


def kit_index(description, pin, output, timing_type="combinational"):
    """The kit's timing group of PIN to OUTPUT, whose index vectors the arc takes."""
    kit_arc = next((a for a in description.arcs if a.related_pin == pin and a.pin == output
                    and a.timing_type == timing_type), None)
    if kit_arc is None:
        raise FlowError(f"{description.name}: the kit has no index vectors for {pin} to {output} "
                        f"({timing_type})")
    return kit_arc


def plan(arcs):
    """Jobs and transients before a run: screening exact, halved grid at most.

    Three-state arcs run one edge a point and no screening: every enable state
    on the halved grid, and every disable state at each slew alone, since its
    output is held by an ideal source.
    """
    combinational = [arc for arc in arcs if arc.kind == "combinational"]
    enable = [arc for arc in arcs if arc.kind == "three_state_enable"]
    disable = [arc for arc in arcs if arc.kind == "three_state_disable"]
    states = sum(len(arc.states) for arc in arcs)
    screened = sum(len(arc.states) for arc in combinational)
    screening = sum(len(arc.states) * len(arc.corners()) for arc in combinational) * EDGES_PER_POINT
    full = (sum(len(arc.states) * len(arc.halved().grid()) for arc in combinational) * EDGES_PER_POINT
            + sum(len(arc.states) * len(arc.halved().grid()) for arc in enable)
            + sum(len(arc.states) * len(arc.index_1) for arc in disable))
    return {"side_states": states, "screening_jobs": screened, "screening_transients": screening,
            "full_jobs_at_most": states, "full_transients_at_most": full}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def edge_words(rising):
    return "rise" if rising else "fall"


def point_timing(slew, load):
    """Edge start, ramp length and stop time in ns of one transient."""
    ramp = slew / 0.6
    steps = math.ceil((SETTLE_NS + SETTLE_NS_PER_PF * load) / SETTLE_GRID_NS - 1e-6)
    return FIRST_EDGE_NS, ramp, FIRST_EDGE_NS + ramp + steps * SETTLE_GRID_NS


def point_block(n, arc, state_sense, slew, load, vdd, limits, max_step_ps=MAX_STEP_PS):
    t1, ramp, tstop = point_timing(slew, load)
    output_rises_first = state_sense == "positive_unate"
    low, high = limits["slew_lower"] * vdd, limits["slew_upper"] * vdd
    first_from, first_to = (low, high) if output_rises_first else (high, low)
    external = arc.deck_load(load)
    return render(
        "arc_point.sp", n=n, slew_ns=slew, load_pf=external, load=f"{external}p",
        pwl_rise=f"0 0 {t1}n 0 {t1 + ramp}n {vdd}", pwl_fall=f"0 {vdd} {t1}n {vdd} {t1 + ramp}n 0",
        tmax=f"{max_step_ps}p", tstop=f"{tstop}n", pin=arc.related_pin, output=arc.pin,
        half=0.5 * vdd, t1=f"{t1}n",
        out1=edge_words(output_rises_first), out2=edge_words(not output_rises_first),
        from1=first_from, to1=first_to, from2=first_to, to2=first_from)


def side_sources(state, vdd):
    """DC sources that hold the side inputs of a state."""
    return "\n".join(f"Vside_{pin} {pin} 0 {vdd if level else 0}"
                     for pin, level in state.items()) or "* none"


def arc_deck(cell, arc, state, blocks, netlist, ports, corner, label, expected, fixture=""):
    """A job of arc.sp around the point BLOCKS of one arc and side state.

    FIXTURE lines join the side sources, for an output held or set at the start.
    """
    vdd = corner["vdd"]
    sources = side_sources(state, vdd) + (f"\n{fixture}" if fixture else "")
    deck = render(
        "arc.sp", title=f"{full_name(cell)} {arc.related_pin} to {arc.pin}, {describe_state(state)}, {label}",
        models=corner["models"], section=corner["section"], netlist=Path(netlist).resolve(),
        temp=corner["temp"], vdd=vdd, side_sources=sources, pin=arc.related_pin,
        output=arc.pin, ports=" ".join(ports), cell=full_name(cell), points="\n".join(blocks))
    name = f"{short_name(cell)}/{corner['name']}/{arc.name}/{describe_state(state).replace(' ', '_')}/{label}"
    return Job(name, deck, expected)


def arc_job(cell, arc, state, sense, points, netlist, ports, corner, limits, label,
            max_step_ps=MAX_STEP_PS):
    blocks = [point_block(n, arc, sense, arc.index_1[i], arc.index_2[j], corner["vdd"], limits,
                          max_step_ps)
              for n, (i, j) in enumerate(points)]
    expected = [f"{kind}{edge}_{n}" for n in range(len(points)) for kind in "dsqe" for edge in "12"]
    return arc_deck(cell, arc, state, blocks, netlist, ports, corner, label, expected)


# ---------------------------------------------------------------------------
# Three-state decks
# ---------------------------------------------------------------------------

# Case S5 of the design review: the disable delay ends when the current into
# an ideal source holding the output at half supply falls to this share
DISABLE_SHARE = 0.1


def input_edge(rising, slew, vdd):
    """PWL of one input ramp from the DC level, its start and the stop time."""
    t1, ramp, tstop = point_timing(slew, 0.0)
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"0 {low} {t1}n {low} {t1 + ramp}n {high}", t1, tstop


def enable_job(cell, arc, k, points, netlist, ports, corner, limits, label):
    """Enabling edges of one side state, the output starting at the other rail."""
    vdd = corner["vdd"]
    state, sense = arc.states[k]
    level = arc.levels[k]
    rising = sense == "positive_unate"
    low, high = limits["slew_lower"] * vdd, limits["slew_upper"] * vdd
    blocks = []
    for n, (i, j) in enumerate(points):
        slew, load = arc.index_1[i], arc.index_2[j]
        external = arc.deck_load(load)
        pwl, t1, _ = input_edge(rising, slew, vdd)
        _, _, tstop = point_timing(slew, load)
        blocks.append(render(
            "enable_point.sp", n=n, slew_ns=slew, load_pf=external, load=f"{external}p", pwl=pwl,
            tmax=f"{MAX_STEP_PS}p", tstop=f"{tstop}n", pin=arc.related_pin, output=arc.pin,
            half=0.5 * vdd, in_edge=edge_words(rising), out=edge_words(level), t1=f"{t1}n",
            start=low if level else high, end=high if level else low))
    expected = [f"{kind}1_{n}" for n in range(len(points)) for kind in "dsq"]
    fixture = f".ic v({arc.pin})={0 if level else vdd}"
    return arc_deck(cell, arc, state, blocks, netlist, ports, corner, label, expected, fixture)


def disable_job(cell, arc, k, points, netlist, ports, corner, label):
    """Disabling edges of one side state, the output held at half supply."""
    vdd = corner["vdd"]
    state, sense = arc.states[k]
    rising = sense == "positive_unate"
    blocks = []
    for n, (i, _) in enumerate(points):
        slew = arc.index_1[i]
        pwl, t1, tstop = input_edge(rising, slew, vdd)
        blocks.append(render(
            "disable_point.sp", n=n, slew_ns=slew, hold=0.5 * vdd, pwl=pwl,
            tmax=f"{MAX_STEP_PS}p", tstop=f"{tstop}n", t1=f"{t1}n", pin=arc.related_pin,
            half=0.5 * vdd, in_edge=edge_words(rising), share=DISABLE_SHARE))
    expected = [name for n in range(len(points)) for name in (f"d1_{n}", f"i0_{n}", f"q1_{n}")]
    fixture = f"Vhold {arc.pin} 0 {0.5 * vdd}"
    return arc_deck(cell, arc, state, blocks, netlist, ports, corner, label, expected, fixture)


def input_vectors(inputs, vdd):
    """The pin sources of an operating-point deck, and every input vector with its
    state and the alter lines that set it."""
    sources = "\n".join(f"Vpin_{pin} {pin} 0 0" for pin in inputs)
    vectors = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        alters = "\n".join(f"alter Vpin_{pin} dc = {vdd if level else 0}"
                           for pin, level in state.items())
        vectors.append((levels, state, alters))
    return sources, vectors


def leakage_job(cell, inputs, netlist, ports, corner):
    """One operating point per input vector, all in one job."""
    vdd = corner["vdd"]
    sources, found = input_vectors(inputs, vdd)
    vectors = [levels for levels, _, _ in found]
    blocks = [render("leakage_vector.sp", k=k, state=describe_state(state), alters=alters)
              for k, (_, state, alters) in enumerate(found)]
    deck = render("leakage.sp", title=f"{full_name(cell)} leakage, {corner['name']}",
                  models=corner["models"], section=corner["section"],
                  netlist=Path(netlist).resolve(), temp=corner["temp"], vdd=vdd,
                  input_sources=sources, ports=" ".join(ports), cell=full_name(cell),
                  vectors="\n".join(blocks))
    name = f"{short_name(cell)}/{corner['name']}/leakage"
    return Job(name, deck, [f"supply_{k}" for k in range(len(vectors))]), vectors


def leakage_values(results, inputs, vectors, vdd):
    """Leakage power in nW of each vector, keyed by its Liberty condition."""
    values = {}
    for k, levels in enumerate(vectors):
        power = -vdd * results[f"supply_{k}"] * 1e9
        if power <= 0:
            raise SimulationError(f"vector {k}: the supply delivers {power:.4g} nW, not a leakage")
        values[condition(dict(zip(inputs, levels)))] = power
    return values


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def condition(state):
    """Liberty condition of a full input state, pins in name order."""
    return "&".join(pin if state[pin] else f"!{pin}" for pin in sorted(state))


def point_values(results, n, sense, vdd, slew, load, leakage_after=(0.0, 0.0), external=None):
    """Delays and transitions in ns, input charges in pC and internal energies in pJ.

    An edge's internal energy is the supply energy over its window, less the
    leakage of the state it settles in (LEAKAGE_AFTER, nW, after the rising and
    after the falling input) and half the C V2 of the deck's load capacitor
    (EXTERNAL pF, by default the index value LOAD), as the header's
    switching_power_split_model asks.
    """
    rise_first = sense == "positive_unate"
    first = ("cell_rise", "rise_transition", "rise_power") if rise_first else \
        ("cell_fall", "fall_transition", "fall_power")
    second = ("cell_fall", "fall_transition", "fall_power") if rise_first else \
        ("cell_rise", "rise_transition", "rise_power")
    t1, _, tstop = point_timing(slew, load)
    window = (tstop - t1) * 1e-9
    load_energy = 0.5 * (load if external is None else external) * 1e-12 * vdd * vdd
    values = {}
    for edge, names, leakage in (("1", first, leakage_after[0]), ("2", second, leakage_after[1])):
        transition = results[f"s{edge}_{n}"] * 1e9
        if transition <= 0:
            raise SimulationError(f"point {n}: a transition of {transition} ns is not physical")
        supply = -vdd * results[f"e{edge}_{n}"]
        values[names[0]] = results[f"d{edge}_{n}"] * 1e9
        values[names[1]] = transition
        values[names[2]] = (supply - leakage * 1e-9 * window - load_energy) * 1e12
    values["charge_rise"] = -results[f"q1_{n}"] * 1e12
    values["charge_fall"] = results[f"q2_{n}"] * 1e12
    return values


def job_values(arc, results, points, state, sense, vdd, leakage=None):
    """Values of every point of one job; LEAKAGE (nW by condition) feeds the energies."""
    after = (0.0, 0.0)
    if leakage is not None:
        after = (leakage[condition({**state, arc.related_pin: 1})],
                 leakage[condition({**state, arc.related_pin: 0})])
    return [point_values(results, n, sense, vdd, arc.index_1[i], arc.index_2[j], after,
                         arc.deck_load(arc.index_2[j]))
            for n, (i, j) in enumerate(points)]


def slowest(candidates):
    """Index of the largest delay; ties keep the first. CANDIDATES: (delay, transition)."""
    if not candidates:
        raise FlowError("no side state to choose from")
    best = 0
    for index, (delay, _) in enumerate(candidates):
        if delay > candidates[best][0]:
            best = index
    return best


EDGES = (("cell_rise", ("rise_transition", "rise_power")),
         ("cell_fall", ("fall_transition", "fall_power")))


def by_sense(states):
    """Positions of the states of each timing sense, senses in name order."""
    groups = {}
    for position, (_, sense) in enumerate(states):
        groups.setdefault(sense, []).append(position)
    return dict(sorted(groups.items()))


def screen(arc, screening):
    """States kept for the halved grid: of each sense, slowest at any grid corner for either edge."""
    kept = set()
    for members in by_sense(arc.states).values():
        for position in range(len(arc.corners())):
            for delay, (transition, _) in EDGES:
                candidates = [(screening[k][position][delay], screening[k][position][transition])
                              for k in members]
                kept.add(members[slowest(candidates)])
    return sorted(kept)


def combine(arc, full_results, kept):
    """Tables from the slowest kept state; transition and energy follow that same state."""
    names = [name for delay, followers in EDGES for name in (delay, *followers)]
    for position, values in enumerate(full_results):
        missing = sorted({name for point in values for name in names if name not in point})
        if missing:
            raise FlowError(f"{arc.related_pin} to {arc.pin}: kept state {position} has no "
                            f"{', '.join(missing)} values")
    tables = {name: [[None] * len(arc.index_2) for _ in arc.index_1] for name in names}
    chosen = {delay: [[None] * len(arc.index_2) for _ in arc.index_1] for delay, _ in EDGES}
    for n, (i, j) in enumerate(arc.grid()):
        for delay, followers in EDGES:
            candidates = [(values[n][delay], values[n][followers[0]]) for values in full_results]
            best = slowest(candidates)
            for name in (delay, *followers):
                tables[name][i][j] = full_results[best][n][name]
            chosen[delay][i][j] = kept[best]
    return tables, chosen


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def slew_limits(kit):
    values = thresholds(read_header(kit))
    return {"slew_lower": values["slew_lower_threshold_pct_rise"] / 100,
            "slew_upper": values["slew_upper_threshold_pct_rise"] / 100}


def cell_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"netlist {netlist} not found")
    return read_subckt(netlist.read_text(), full_name(cell), str(netlist)).ports


def characterise(kit, cell, corner, netlist, workers=None, build=None, log=print,
                 output_capacitance=None):
    """Tables, pin capacitance and leakage of CELL at CORNER.

    Each three-state output needs its own capacitance with the driver off, in
    OUTPUT_CAPACITANCE (pF by pin), because its load index is built on it.
    """
    name = full_name(cell)
    ports = cell_ports(netlist, cell)
    limits = slew_limits(kit)
    vdd = corner["vdd"]
    description = describe_cell(kit, cell)
    output_capacitance = output_capacitance or {}
    missing = sorted(set(description.three_state) - set(output_capacitance))
    if missing:
        raise FlowError(f"{name}: no capacitance of the three-state output "
                        f"{', '.join(missing)}, on which its load index is built")
    every_arc = cell_arcs(kit, cell, output_capacitance)
    arcs = [arc for arc in every_arc if arc.kind == "combinational"]
    three_state = [arc for arc in every_arc if arc.kind != "combinational"]
    counts = plan(every_arc)
    log(f"{name} {corner['name']}: {counts['side_states']} side states; screening "
        f"{counts['screening_jobs']} jobs, {counts['screening_transients']} transients; halved grid "
        f"at most {counts['full_jobs_at_most']} jobs, {counts['full_transients_at_most']} transients")

    # Screening at the four grid corners, and leakage of every vector
    screen_jobs = [arc_job(cell, arc, state, sense, arc.corners(), netlist, ports, corner,
                           limits, "screen")
                   for arc in arcs for state, sense in arc.states]
    inputs = description.inputs
    leak_job, vectors = leakage_job(cell, inputs, netlist, ports, corner)
    *screen_list, leak_results = run_jobs(screen_jobs + [leak_job], workers, build)
    leakage = leakage_values(leak_results, inputs, vectors, vdd)
    screen_results = iter(screen_list)
    screening = {}
    for arc in arcs:
        screening[arc.name] = []
        for state, sense in arc.states:
            results = next(screen_results)
            screening[arc.name].append(job_values(arc, results, arc.corners(), state, sense, vdd,
                                                  leakage))
    kept = {arc.name: screen(arc, screening[arc.name]) for arc in arcs}
    full_count = sum(len(k) for k in kept.values())
    log(f"{name} {corner['name']}: screening kept {full_count} states; halved grid "
        f"{full_count} jobs, "
        f"{sum(len(kept[a.name]) * len(a.halved().grid()) for a in arcs) * EDGES_PER_POINT} "
        f"transients; three-state {sum(len(a.states) for a in three_state)} jobs")

    # Halved grid for the kept states, and every three-state job
    full_jobs = [arc_job(cell, arc.halved(), arc.states[k][0], arc.states[k][1],
                         arc.halved().grid(), netlist, ports, corner, limits, "grid")
                 for arc in arcs for k in kept[arc.name]]
    tri_jobs = [job for arc in three_state for job in three_state_jobs(cell, arc, netlist, ports,
                                                                           corner, limits)]
    results = run_jobs(full_jobs + tri_jobs, workers, build)
    full_results = iter(results[:len(full_jobs)])
    tri_results = iter(results[len(full_jobs):])

    # Tables and pin capacitance
    measured = {"cell": name, "corner": corner["name"], "netlist": str(netlist),
                "pins": {}, "arcs": [], "power": [], "leakage": leakage}
    for arc in arcs:
        fine = arc.halved()
        values = {}
        for k in kept[arc.name]:
            state, sense = arc.states[k]
            values[k] = job_values(fine, next(full_results), fine.grid(), state, sense, vdd,
                                   leakage)

        # Internal power on the kit's grid, from the slowest state of either sense
        fine_tables, _ = combine(fine, list(values.values()), list(values))
        power = subgrid(fine_tables, fine.index_1, fine.index_2, arc.index_1, arc.index_2)
        measured["power"].append({
            "related_pin": arc.related_pin, "pin": arc.pin, "index_1": arc.index_1,
            "index_2": arc.index_2, **{name: power[name] for name in POWER_TABLES}})

        # One timing group per sense, with its own added index points
        for sense, members in by_sense(arc.states).items():
            kept_here = [k for k in members if k in values]
            fine_tables, fine_chosen = combine(fine, [values[k] for k in kept_here], kept_here)
            found = add_index_points(fine_tables, arc.index_1, arc.index_2)
            chosen = subgrid(fine_chosen, fine.index_1, fine.index_2, found["index_1"],
                             found["index_2"])
            measured["arcs"].append({
                "related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": sense,
                "timing_type": "combinational",
                "index_1": found["index_1"], "index_2": found["index_2"],
                **{name: found["tables"][name] for name in TABLES},
                "kit_index_1": arc.index_1, "kit_index_2": arc.index_2,
                "pin_capacitance": arc.pin_capacitance,
                "added_index_1": found["added_index_1"], "added_index_2": found["added_index_2"],
                "miss_before": found["miss_before"], "miss_after": found["miss_after"],
                "states": [describe_state(arc.states[k][0]) for k in kept_here],
                "chosen": chosen,
                "fine": {"index_1": fine.index_1, "index_2": fine.index_2,
                         **{name: fine_tables[name] for name in TABLES},
                         "chosen": fine_chosen}})

    # Three-state groups, and the charge of their pins on each edge
    charges = {}
    for arc in three_state:
        values = [three_state_values(arc, k, next(tri_results)) for k in range(len(arc.states))]
        measured["arcs"].append(three_state_entry(arc, values))
        rising = arc.states[0][1] == "positive_unate"
        charges.setdefault(arc.related_pin, {})["charge_rise" if rising else "charge_fall"] = \
            values[0][0]["charge"]

    # Charge over a full swing, first side state, first grid point
    for arc in arcs:
        if arc.related_pin in measured["pins"]:
            continue
        measured["pins"][arc.related_pin] = pin_capacitance(
            screening[arc.name][0][0], vdd, f"{name} pin {arc.related_pin}")
    for pin, charge in charges.items():
        if pin not in measured["pins"]:
            measured["pins"][pin] = pin_capacitance(charge, vdd, f"{name} pin {pin}")
    for arc in every_arc:
        measured["pins"].setdefault(arc.pin, {
            "direction": "output", "function": description.outputs[arc.pin],
            "max_capacitance": arc.deck_load(arc.index_2[-1])})
        if arc.pin in description.three_state:
            measured["pins"][arc.pin]["three_state"] = description.three_state[arc.pin]
    return measured


# ---------------------------------------------------------------------------
# Three-state groups
# ---------------------------------------------------------------------------

def disable_points(arc):
    """One point per slew: the held output makes the delay independent of the load."""
    return [(i, 0) for i in range(len(arc.index_1))]


def three_state_jobs(cell, arc, netlist, ports, corner, limits):
    if arc.kind == "three_state_enable":
        fine = arc.halved()
        return [enable_job(cell, fine, k, fine.grid(), netlist, ports, corner, limits, "grid")
                for k in range(len(arc.states))]
    return [disable_job(cell, arc, k, disable_points(arc), netlist, ports, corner, "grid")
            for k in range(len(arc.states))]


def three_state_values(arc, k, results):
    """Delay and transition in ns, and input charge in pC, of each point of one state."""
    rising = arc.states[k][1] == "positive_unate"
    points = arc.halved().grid() if arc.kind == "three_state_enable" else disable_points(arc)
    values = []
    for n in range(len(points)):
        point = {"delay": results[f"d1_{n}"] * 1e9,
                 "charge": (-1.0 if rising else 1.0) * results[f"q1_{n}"] * 1e12}
        if arc.kind == "three_state_enable":
            point["transition"] = results[f"s1_{n}"] * 1e9
            if point["transition"] <= 0:
                raise SimulationError(f"{arc.name} point {n}: a transition of "
                                      f"{point['transition']} ns is not physical")
        values.append(point)
    return values


# Output level while driven, for each delay table of the two groups: an enable
# ends at the level, and a disable starts from it (0 to Z is a rise)
THREE_STATE_TABLES = {
    "three_state_enable":  (("cell_rise", "rise_transition", 1), ("cell_fall", "fall_transition", 0)),
    "three_state_disable": (("cell_rise", None, 0), ("cell_fall", None, 1)),
}


def three_state_entry(arc, values):
    """The timing group of a three-state arc, from the slowest state of each edge."""
    enable = arc.kind == "three_state_enable"
    grid = arc.halved() if enable else arc
    rows, columns = len(grid.index_1), len(grid.index_2)
    tables, chosen = {}, {}
    for delay, transition, level in THREE_STATE_TABLES[arc.kind]:
        members = [k for k, found in enumerate(arc.levels) if found == level]
        if not members:
            raise FlowError(f"{arc.name}: no side state leaves the output at {level}")
        tables[delay] = [[None] * columns for _ in range(rows)]
        chosen[delay] = [[None] * columns for _ in range(rows)]
        if transition:
            tables[transition] = [[None] * columns for _ in range(rows)]
        for n, (i, j) in enumerate(grid.grid() if enable else disable_points(arc)):
            candidates = [(values[k][n]["delay"], values[k][n].get("transition")) for k in members]
            best = members[slowest(candidates)]
            for b in (range(columns) if not enable else [j]):
                tables[delay][i][b] = values[best][n]["delay"]
                chosen[delay][i][b] = best
                if transition:
                    tables[transition][i][b] = values[best][n]["transition"]

    entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.states[0][1],
             "timing_type": arc.kind, "kit_index_1": arc.index_1, "kit_index_2": arc.index_2,
             "pin_capacitance": arc.pin_capacitance,
             "states": [describe_state(state) for state, _ in arc.states]}
    if enable:
        found = add_index_points(tables, arc.index_1, arc.index_2)
        entry.update(index_1=found["index_1"], index_2=found["index_2"], **found["tables"],
                     added_index_1=found["added_index_1"], added_index_2=found["added_index_2"],
                     miss_before=found["miss_before"], miss_after=found["miss_after"],
                     chosen=subgrid(chosen, grid.index_1, grid.index_2, found["index_1"],
                                    found["index_2"]))
    else:
        entry.update(index_1=arc.index_1, index_2=arc.index_2, **tables, added_index_1=[],
                     added_index_2=[], miss_before=None, miss_after=None, chosen=chosen)
    return entry


def pin_capacitance(point, vdd, what):
    """Rise, fall and mean capacitance in pF from the charge over a full swing."""
    rise = point["charge_rise"] / vdd
    fall = point["charge_fall"] / vdd
    if rise <= 0 or fall <= 0:
        raise SimulationError(f"{what}: input charge is not positive "
                              f"({point['charge_rise']:.4g} pC rising, "
                              f"{point['charge_fall']:.4g} pC falling)")
    return {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
            "capacitance": 0.5 * (rise + fall)}


def write_measurement(measured, path):
    return write_json(measured, path)


# ---------------------------------------------------------------------------
# Step control study
# ---------------------------------------------------------------------------

STEP_LIMIT_PS     = 0.5
REFERENCE_STEP_PS = 1.0


def worst_difference(chosen, reference):
    """Largest absolute difference in ps over every point and table, with its place."""
    if len(chosen) != len(reference) or not chosen:
        raise FlowError("step comparison needs two equal, non-empty sets of points")
    worst = (-1.0, None)
    for n, (ours, theirs) in enumerate(zip(chosen, reference)):
        for table in TABLES:
            difference = abs(ours[table] - theirs[table]) * 1e3
            if difference > worst[0]:
                worst = (difference, (n, table))
    return worst


def check_step(worst_ps, limit_ps=STEP_LIMIT_PS):
    if not worst_ps < limit_ps:
        raise FlowError(f"step control differs by {worst_ps:.3f} ps from a {REFERENCE_STEP_PS:g} ps "
                        f"maximum step, at or over the {limit_ps} ps limit")


def step_comparison(kit, cell, related_pin, corner, netlist, workers=None, build=None):
    """One arc, first side state, every grid point at the chosen and at a 1 ps step."""
    ports = cell_ports(netlist, cell)
    limits = slew_limits(kit)
    arc = next((a for a in cell_arcs(kit, cell) if a.related_pin == related_pin), None)
    if arc is None:
        raise FlowError(f"{full_name(cell)} has no arc from {related_pin}")
    state, sense = arc.states[0]
    rows = [[(i, j) for j in range(len(arc.index_2))] for i in range(len(arc.index_1))]
    jobs = [arc_job(cell, arc, state, sense, points, netlist, ports, corner, limits,
                    f"step{step:g}ps_row{i}", step)
            for step in (MAX_STEP_PS, REFERENCE_STEP_PS) for i, points in enumerate(rows)]
    results = run_jobs(jobs, workers, build)
    values = [job_values(arc, r, row, state, sense, corner["vdd"])
              for r, row in zip(results, rows + rows)]
    chosen = [v for row in values[:len(rows)] for v in row]
    reference = [v for row in values[len(rows):] for v in row]
    worst, place = worst_difference(chosen, reference)
    n, table = place
    return {"cell": full_name(cell), "arc": arc, "state": describe_state(state), "worst_ps": worst,
            "slew": arc.index_1[n // len(arc.index_2)], "load": arc.index_2[n % len(arc.index_2)],
            "table": table, "points": len(chosen)}
