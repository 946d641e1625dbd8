# ---------------------------------------------------------------------------
# ageing.py  Stress fractions, shift tables and aged netlists
# ---------------------------------------------------------------------------

import csv
import itertools
import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .characterise import input_vectors
from .errors import FlowError, SimulationError
from .flop import Waveform, alter_lines, describe_flop, flop_deck, nanoseconds, scaled
from .kit import full_name, short_name
from .kitlib import describe_cell
from .logic import Function, describe_state
from .netlist import joined_groups, parse_subckts, piece_net, read_subckt, resistor_pairs
from .nbti import read_coefficients, shift, stress_rate
from .spice import Job, render, run_jobs
from .workloads import read_workload

# A source within this much of VDD puts the PMOS under full bias (section 7)
SOURCE_MARGIN_V  = 0.1

# Constant-current threshold: this current times W/L, at a drain bias of
# DRAIN_V from the source
CRITERION_A      = 1e-7
DRAIN_V          = 0.05
SWEEP_STEP_V     = 0.001

RAILS            = ("VPWR", "VPB", "VGND", "VNB")
AGED_NODE        = "__nbti"


def aged_devices(subckt):
    """The devices that age: every PMOS."""
    return [device for device in subckt.devices() if device.is_pmos]


def geometry(device):
    return (device.model, round(device.params["w"], 4), round(device.params["l"], 4))


def geometry_label(key):
    model, width, length = key
    return f"{short_name(model) if model.startswith('sky130_fd_sc') else model} w={width:g} l={length:g}"


# ---------------------------------------------------------------------------
# Stress operating points
# ---------------------------------------------------------------------------

def top_node(node, ports):
    """A node of the cell as the deck names it: ports by their own name."""
    return node if node in ports else f"xcell.{node.lower()}"


def stress_job(cell, netlist, ports, inputs, nodes, corner):
    """One operating point per input vector, printing every device node."""
    vdd = corner["vdd"]
    sources, found = input_vectors(inputs, vdd)
    vectors = [levels for levels, _, _ in found]
    blocks = []
    for k, (_, state, alters) in enumerate(found):
        prints = "\n".join(f"echo RESULT v{k}_{n} $&v({top_node(node, ports)})"
                           for n, node in enumerate(nodes))
        blocks.append(render("stress_vector.sp", k=k, state=describe_state(state),
                             alters=alters, prints=prints))
    # The title leaves the corner out, so that corners of equal supply and
    # temperature share one cached run
    deck = render("stress.sp", title=f"{full_name(cell)} stress levels",
                  models=corner["models"], section=corner["section"],
                  netlist=Path(netlist).resolve(), temp=corner["temp"], vdd=vdd,
                  input_sources=sources, ports=" ".join(ports), cell=full_name(cell),
                  vectors="\n".join(blocks))
    expected = [f"v{k}_{n}" for k in range(len(vectors)) for n in range(len(nodes))]
    return Job(f"{short_name(cell)}/{corner['name']}/stress", deck, expected), vectors


def driven_nodes(subckt, levels, inputs, vdd):
    """Nodes joined to a rail or an input through resistors and conducting devices."""
    pairs = resistor_pairs(subckt)
    for device in subckt.devices():
        drain, gate, source, _ = device.nodes
        if (levels[gate] > 0.5 * vdd) == device.is_nmos:
            pairs.append((drain, source))
    groups = joined_groups(pairs, list(RAILS) + list(inputs))
    driving = {groups[node] for node in list(RAILS) + list(inputs)}
    return {node for node, root in groups.items() if root in driving}


@dataclass
class StressRow:
    device: str
    model: str
    width_um: float
    length_um: float
    gate: str
    fraction: float
    source_fraction: float
    floating_share: float
    floating_nodes: str

    # Fractions are summed as exact rationals, so that a gate low in every
    # weighted state comes out as exactly 1 and takes the static shift
    def __post_init__(self):
        for name in ("width_um", "length_um", "fraction", "source_fraction", "floating_share"):
            setattr(self, name, float(getattr(self, name)))


def stress_levels(kit, cell, netlist, corner, workers=None, build=None):
    """Node levels of every input vector, with the vectors and the subcircuit."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"netlist {netlist} not found")
    subckt = read_subckt(netlist.read_text(), full_name(cell), str(netlist))
    description = describe_cell(kit, cell)
    inputs = description.inputs
    nodes = sorted({node for device in subckt.devices() for node in device.nodes[:3]})
    job, vectors = stress_job(cell, netlist, subckt.ports, inputs, nodes, corner)
    results = run_jobs([job], workers, build)[0]
    levels = [{node: results[f"v{k}_{n}"] for n, node in enumerate(nodes)}
              for k in range(len(vectors))]
    return subckt, inputs, vectors, levels


def vector_weights(cell, workload, inputs, vectors, clocks=()):
    """Probability of each input vector, the pins taken as independent."""
    weights = []
    for vector in vectors:
        weight = Fraction(1)
        for pin, level in zip(inputs, vector):
            p = Fraction(workload.probability(cell, pin, clocks))
            weight *= p if level else 1 - p
        weights.append(weight)
    return weights


def stress_table(cell, workload, subckt, inputs, vectors, levels, vdd, clocks=(), weights=None,
                 ports=None):
    """Stress fraction of every ageing device under WORKLOAD, from the vector levels.

    A flip-flop's states name more than its pins (the stored value), so it
    passes their WEIGHTS and the PORTS that drive the cell.
    """
    if weights is None:
        weights = vector_weights(cell, workload, inputs, vectors, clocks)
    if len(weights) != len(vectors) or len(levels) != len(vectors):
        raise FlowError(f"{full_name(cell)}: {len(vectors)} states with {len(weights)} weights "
                        f"and {len(levels)} level sets")
    if not math.isclose(sum(weights), 1.0, rel_tol=1e-9):
        raise FlowError(f"{full_name(cell)}: the state weights sum to {sum(weights)!r}, not 1")
    ports = inputs if ports is None else ports

    rows = []
    for device in aged_devices(subckt):
        drain, gate, source, _ = device.nodes
        fraction = source_fraction = floating = Fraction(0)
        floating_nodes = set()
        for weight, vector, level in zip(weights, vectors, levels):
            gate_level = level[gate]
            if 0.1 * vdd < gate_level < 0.9 * vdd:
                raise SimulationError(
                    f"{full_name(cell)} {device.name}: gate {gate} sits at {gate_level:.3f} V in "
                    f"vector {describe_state(dict(zip(inputs, vector)))}, not a logic level")
            if gate_level >= 0.5 * vdd:
                continue
            fraction += weight
            top = drain if level[drain] >= level[source] else source
            if top not in driven_nodes(subckt, level, ports, vdd):
                floating += weight
                floating_nodes.add(piece_net(top))
            elif level[top] >= vdd - SOURCE_MARGIN_V:
                source_fraction += weight
        rows.append(StressRow(device.name, device.model, *geometry(device)[1:], piece_net(gate),
                              fraction, source_fraction, floating,
                              " ".join(sorted(floating_nodes))))
    return rows


# ---------------------------------------------------------------------------
# Stress states of a flip-flop
# ---------------------------------------------------------------------------

# Times of a state's transient in ns. The clock rises with the inputs of
# next_state set to store the state's value, falls again for a state with the
# clock low, and the inputs then move to the state's own levels, so that the
# stored value and the inputs are set apart.
STATE_RAMP_NS   = 0.1
STATE_CLOCK_NS  = 1.0
STATE_FALL_NS   = 2.0
STATE_DATA_NS   = 2.5
STATE_STOP_NS   = 5.0
STATE_STEP_PS   = 5

# A stored value or clock read further than this share of the supply from
# its rail means that the state was not reached
STATE_RAIL_SHARE = 0.1


@dataclass
class FlopStates:
    subckt: object
    ports: list
    names: list
    vectors: list
    levels: list
    function: object
    clock: str
    output: str
    variable: str


def loading_levels(function, state, stored):
    """Inputs of next_state that store STORED, the fewest moved from STATE; the
    first in counting order wins a tie."""
    best = None
    for values in itertools.product((0, 1), repeat=len(function.inputs)):
        levels = dict(zip(function.inputs, values))
        if int(function(levels)) != stored:
            continue
        moved = sum(levels[pin] != state[pin] for pin in function.inputs)
        if best is None or moved < best[0]:
            best = (moved, levels)
    if best is None:
        raise FlowError(f"next_state '{function.text}' never takes the value {stored}")
    return best[1]


def state_waves(flop, function, state, stored):
    """Waveforms of one state, in units of the supply."""
    loading = loading_levels(function, state, stored)
    waves = {pin: Waveform(loading.get(pin, state[pin]) if pin != flop.clock else 0, 1.0)
             for pin in flop.inputs}
    waves[flop.clock].move(STATE_CLOCK_NS, STATE_RAMP_NS, 1)
    if not state[flop.clock]:
        waves[flop.clock].move(STATE_FALL_NS, STATE_RAMP_NS, 0)
    for pin in function.inputs:
        waves[pin].move(STATE_DATA_NS, STATE_RAMP_NS, state[pin])
    return waves


def flop_stress_job(kit, cell, netlist, ports, nodes, corner):
    """One short transient per state, reading every device node at its end."""
    flop = describe_flop(kit, cell)
    function = Function(flop.next_state)
    variable = flop.description.ff["variables"][0]
    names = list(flop.inputs) + [variable]
    vectors = list(itertools.product((0, 1), repeat=len(names)))
    blocks = []
    for k, vector in enumerate(vectors):
        state = dict(zip(names, vector))
        waves = scaled(state_waves(flop, function, state, state[variable]), corner["vdd"])
        reads = "\n".join(f"let s{k}_{n} = v({top_node(node, ports)})[last]\n"
                           f"echo RESULT s{k}_{n} $&s{k}_{n}" for n, node in enumerate(nodes))
        blocks.append(render("stress_state.sp", k=k, state=describe_state(state),
                             alters=alter_lines(waves), tstep=f"{STATE_STEP_PS}p",
                             tstop=nanoseconds(STATE_STOP_NS), tmax=f"{STATE_STEP_PS}p",
                             reads=reads))
    # The title leaves the corner out, as that of the combinational stress job
    deck = flop_deck(flop, corner, netlist, ports, f"{full_name(cell)} stress levels", blocks,
                     flop.arc.index_2[0])
    expected = [f"s{k}_{n}" for k in range(len(vectors)) for n in range(len(nodes))]
    job = Job(f"{short_name(cell)}/{corner['name']}/stress", deck, expected)
    return job, flop, function, names, vectors


def reached(names, vectors, levels, node_of, vdd):
    """Why some state's stored value or clock was not reached; empty when all were."""
    problems = []
    for vector, level in zip(vectors, levels):
        state = dict(zip(names, vector))
        for name, node in node_of.items():
            volts = level[node]
            if abs(volts - state[name] * vdd) > STATE_RAIL_SHARE * vdd:
                problems.append(f"state {describe_state(state)}: {node} ends at {volts:.3f} V, "
                                f"not at {state[name]}")
    return problems


def flop_stress_levels(kit, cell, netlist, corner, workers=None, build=None):
    """Node levels of every state of a flip-flop, each reached by its own transient."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"netlist {netlist} not found")
    subckt = read_subckt(netlist.read_text(), full_name(cell), str(netlist))
    nodes = sorted({node for device in subckt.devices() for node in device.nodes[:3]})
    job, flop, function, names, vectors = flop_stress_job(kit, cell, netlist, subckt.ports,
                                                          nodes, corner)
    results = run_jobs([job], workers, build)[0]
    levels = [{node: results[f"s{k}_{n}"] for n, node in enumerate(nodes)}
              for k in range(len(vectors))]

    # The output stands for the stored value
    pieces = {name: sorted(node for node in nodes if piece_net(node) == pin)
              for name, pin in ((names[-1], flop.output), (flop.clock, flop.clock))}
    missing = [name for name, found in pieces.items() if not found]
    if missing:
        raise FlowError(f"{full_name(cell)}: no device node on {', '.join(missing)}")
    problems = reached(names, vectors, levels, {name: found[0] for name, found in pieces.items()},
                       corner["vdd"])
    if problems:
        raise SimulationError(f"{full_name(cell)}: {len(problems)} stress states not reached, "
                              f"the first {problems[0]}")
    return FlopStates(subckt, list(flop.inputs), names, vectors, levels, function, flop.clock,
                      flop.output, names[-1])


def state_weights(cell, workload, states, clocks):
    """Probability of each flip-flop state: the clock at its duty, every input at
    its probability, and the stored value at that of next_state, all independent."""
    probability = {pin: Fraction(workload.probability(cell, pin, clocks))
                   for pin in states.ports}
    stored = Fraction(0)
    for values in itertools.product((0, 1), repeat=len(states.function.inputs)):
        levels = dict(zip(states.function.inputs, values))
        if int(states.function(levels)):
            weight = Fraction(1)
            for pin, level in levels.items():
                weight *= probability[pin] if level else 1 - probability[pin]
            stored += weight
    probability[states.variable] = stored
    weights = []
    for vector in states.vectors:
        weight = Fraction(1)
        for name, level in zip(states.names, vector):
            weight *= probability[name] if level else 1 - probability[name]
        weights.append(weight)
    return weights, float(stored)


def flop_stress_table(cell, workload, states, vdd, clocks):
    """Stress fraction of every PMOS of a flip-flop under WORKLOAD."""
    weights, _ = state_weights(cell, workload, states, clocks)
    return stress_table(cell, workload, states.subckt, states.names, states.vectors,
                        states.levels, vdd, clocks, weights=weights, ports=states.ports)


# ---------------------------------------------------------------------------
# Device threshold and oxide
# ---------------------------------------------------------------------------

def device_lines(body, device_name, k):
    """The lines of DEVICE_NAME and its series gate source, renamed for bench slot K."""
    lines = {line.split()[0]: line for line in body if line.split()}
    if device_name not in lines:
        raise FlowError(f"device {device_name} is not in the netlist")
    words = lines[device_name].split()
    drain, gate, source, bulk = words[1:5]
    renamed = {drain: f"drain{k}", source: "source", bulk: "bulk"}
    series = [line for name, line in lines.items() if name.upper().startswith("V")
              and line.split()[1] == gate]
    if len(series) > 1:
        raise FlowError(f"device {device_name}: {len(series)} sources drive gate {gate}")
    out = []
    if series:
        source_words = series[0].split()
        renamed[gate] = f"gate{k}{AGED_NODE}"
        renamed[source_words[2]] = "gate"
        out.append(" ".join([f"Vgate{k}", renamed[gate], "gate"] + source_words[3:]))
    else:
        renamed[gate] = "gate"
    out.insert(0, " ".join([f"X{k}"] + [renamed[node] for node in words[1:5]] + words[5:]))
    return out


def threshold_job(name, model, devices, corner, is_pmos, width_um, length_um):
    """Constant-current gate voltage of each device block, all on one gate sweep."""
    vdd = corner["vdd"]
    criterion = CRITERION_A * width_um / length_um
    blocks, measures = [], []
    for k, (label, lines) in enumerate(devices, 1):
        drain = vdd - DRAIN_V if is_pmos else DRAIN_V
        blocks.append(render("idvg_device.sp", k=k, label=label, drain=drain,
                             lines="\n".join(lines)))
        measures.append(render("idvg_measure.sp", k=k, criterion=f"{criterion:.6g}"))
    deck = render("idvg.sp", title=name, models=corner["models"], section=corner["section"],
                  temp=corner["temp"], source=vdd if is_pmos else 0, vdd=vdd,
                  step=SWEEP_STEP_V, devices="\n".join(blocks), measures="\n".join(measures),
                  first=1, model=model)
    return Job(name, deck, [f"gate{k}" for k in range(1, len(devices) + 1)], ["toxe", "epsrox"])


def thresholds(gates, vdd, is_pmos):
    """Threshold magnitudes from the gate voltages found at the criterion."""
    return [vdd - gate if is_pmos else gate for gate in gates]


def device_parameters(keys, corner, workers=None, build=None):
    """Threshold magnitude, oxide thickness and permittivity of each geometry at the corner."""
    keys = sorted(keys)
    jobs = []
    for model, width, length in keys:
        line = f"X1 D G S B {model} w={width:g} l={length:g}"
        lines = device_lines([line], "X1", 1)
        jobs.append(threshold_job(f"device/{model}_w{width:g}_l{length:g}",
                                  model, [("fresh", lines)], corner, "pfet" in model,
                                  width, length))
    found = {}
    for key, results in zip(keys, run_jobs(jobs, workers, build)):
        vth = thresholds([results["gate1"]], corner["vdd"], "pfet" in key[0])[0]
        found[key] = {"vth": vth, "toxe": results["toxe"], "epsrox": results["epsrox"]}
    return found


# ---------------------------------------------------------------------------
# Shifts and aged netlists
# ---------------------------------------------------------------------------

@dataclass
class ShiftRow:
    device: str
    model: str
    width_um: float
    length_um: float
    gate: str
    fraction: float
    vth: float
    toxe: float
    kv: float
    shift: float


def shift_table(stress_rows, parameters, corner, coefficients=None):
    """Shift of every ageing device at the corner's age, from its stress fraction.

    The stress bias is VGS = -VDD and VDS = 0 at the corner temperature.
    """
    coefficients = coefficients or read_coefficients()
    rows = []
    for row in stress_rows:
        key = (row.model, row.width_um, row.length_um)
        if key not in parameters:
            raise FlowError(f"no threshold measured for {geometry_label(key)}")
        found = parameters[key]
        kv = stress_rate(coefficients, found["toxe"], found["vth"], corner["vdd"], 0.0,
                         corner["temp"], found["epsrox"])
        value = shift(kv, row.fraction, corner["age_s"], coefficients.eta, coefficients.delta_v)
        rows.append(ShiftRow(row.device, row.model, row.width_um, row.length_um, row.gate,
                             row.fraction, found["vth"], found["toxe"], kv, value))
    return rows


def aged_netlist(text, cell, shifts):
    """The netlist with a series gate source on each device of SHIFTS (name to volts)."""
    name = full_name(cell)
    subckts = parse_subckts(text)
    if name not in subckts:
        raise FlowError(f"no subcircuit {name} to age")
    subckt = subckts[name]
    missing = [device.name for device in aged_devices(subckt) if device.name not in shifts]
    if missing:
        raise FlowError(f"{name}: no shift for {', '.join(missing)}")
    known = {device.name for device in subckt.devices()}
    unknown = sorted(set(shifts) - known)
    if unknown:
        raise FlowError(f"{name}: shift for {', '.join(unknown)}, which the netlist lacks")

    devices = {device.name: device for device in subckt.devices()}
    out, sources, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and keyword == ".ends":
            out.extend(sources)
            inside = False
        elif inside and words and words[0] in shifts and words[0] in devices:
            gate = devices[words[0]].nodes[1]
            if words[2] != gate:
                raise FlowError(f"{name}: device {words[0]} continues on another line")
            node = f"{gate}{AGED_NODE}{len(sources)}"
            words[2] = node
            line = " ".join(words)
            sources.append(f"V{words[0]} {node} {gate} DC {shifts[words[0]]:.6e}")
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Tables on disk
# ---------------------------------------------------------------------------

STRESS_FIELDS = list(StressRow.__dataclass_fields__)
SHIFT_FIELDS  = list(ShiftRow.__dataclass_fields__)


def write_rows(rows, path, fields):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: getattr(row, name) for name in fields})
    return path


def read_rows(path, kind):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{kind.__name__} table {path} not found")
    fields = list(kind.__dataclass_fields__)
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise FlowError(f"{path}: columns {reader.fieldnames} differ from {fields}")
        for number, record in enumerate(reader, 2):
            try:
                rows.append(kind(**{name: (value if kind.__dataclass_fields__[name].type is str
                                           else float(value))
                                    for name, value in record.items()}))
            except (TypeError, ValueError) as error:
                raise FlowError(f"{path} line {number}: {error}") from None
    return rows


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def kit_inputs(kit):
    """Input pins of every specified and support cell, by full name."""
    cells = kit.settings["cells"]["specified"] + kit.settings["cells"]["support"]
    return {full_name(cell): describe_cell(kit, cell).inputs for cell in cells}


def clock_pins(kit, cell):
    return [pin for pin in describe_cell(kit, cell).inputs if pin == "CLK"]


def age_cell(kit, cell, corner, fresh, build, workers=None):
    """Stress table, shift table and aged netlist of CELL at an aged CORNER."""
    build = Path(build)
    name = full_name(cell)
    workload = read_workload(corner["workload"], kit_inputs(kit))
    if describe_cell(kit, cell).ff:
        states = flop_stress_levels(kit, cell, fresh, corner, workers, build)
        stress = flop_stress_table(cell, workload, states, corner["vdd"], clock_pins(kit, cell))
    else:
        subckt, inputs, vectors, levels = stress_levels(kit, cell, fresh, corner, workers, build)
        stress = stress_table(cell, workload, subckt, inputs, vectors, levels, corner["vdd"],
                              clock_pins(kit, cell))
    write_rows(stress, build / "stress" / workload.name / f"{name}.csv", STRESS_FIELDS)

    keys = {(row.model, row.width_um, row.length_um) for row in stress}
    parameters = device_parameters(keys, corner, workers, build)
    shifts = shift_table(stress, parameters, corner)
    write_rows(shifts, build / "shift" / corner["name"] / f"{name}.csv", SHIFT_FIELDS)

    aged = build / "netlist" / corner["name"] / f"{name}.sp"
    aged.parent.mkdir(parents=True, exist_ok=True)
    text = aged_netlist(Path(fresh).read_text(), cell,
                        {row.device: row.shift for row in shifts})
    # The corner stays out of the text: equal shifts give equal netlists and share
    # their cached results
    header = f"* {name}: one series gate source per PMOS, written by jeage age\n"
    aged.write_text(header + text)
    return aged


# ---------------------------------------------------------------------------
# Id-Vg bench
# ---------------------------------------------------------------------------

# The specification's bound on the measured against the applied shift
IDVG_LIMIT       = 0.05


@dataclass
class BenchRow:
    geometry: str
    cell: str
    corner: str
    device: str
    applied: float
    measured: float

    @property
    def is_pmos(self):
        return "pfet" in self.geometry

    @property
    def error(self):
        """Relative error of a PMOS; for an NMOS the measured shift in volts."""
        if self.is_pmos:
            return abs(self.measured - self.applied) / self.applied
        return abs(self.measured)


def series_sources(body):
    """Value of each series gate source, by the device whose gate it drives."""
    sources = {}
    devices = {}
    for line in body:
        words = line.split()
        if len(words) >= 5 and words[0][0].upper() == "X":
            devices.setdefault(words[2], []).append(words[0])
    for line in body:
        words = line.split()
        if len(words) >= 5 and words[0][0].upper() == "V" and words[3].upper() == "DC":
            for device in devices.get(words[1], []):
                sources[device] = float(words[4])
    return sources


def bench_choices(tables):
    """The device of each geometry to bench, and the PMOS that their shift tables lack.

    A PMOS is taken with the largest shift of its table, an NMOS with the largest
    series source of its aged netlist (none when it is clean). TABLES holds
    (cell, corner, shift rows, aged subcircuit) tuples.
    """
    choices, missing = {}, []
    for cell, corner, rows, aged in tables:
        applied = {row.device: row.shift for row in rows}
        sources = series_sources(aged.body)
        for device in aged.devices():
            key = geometry(device)
            if device.is_pmos and device.name not in applied:
                missing.append(f"{full_name(cell)} {corner}: PMOS {device.name} has no shift "
                               "in its shift table")
                continue

            # An NMOS without a series source has none applied
            if device.is_pmos:
                value = applied[device.name]
            elif device.name in sources:
                value = abs(sources[device.name])
            else:
                value = 0.0
            if key not in choices or value > choices[key][0]:
                choices[key] = (value, cell, corner, device.name)
    return choices, missing


def idvg_bench(tables, fresh_bodies, corners, workers=None, build=None):
    """Threshold shift of the chosen device of each geometry, fresh against aged.

    FRESH_BODIES maps a cell to its fresh subcircuit body lines; CORNERS maps a
    corner's name to its models, temperature and supply.
    """
    choices, missing = bench_choices(tables)
    bodies = {(cell, name): aged.body for cell, name, _, aged in tables}
    jobs, keys = [], sorted(choices)
    for key in keys:
        applied, cell, corner_name, device = choices[key]
        model, width, length = key
        blocks = [("fresh", device_lines(fresh_bodies[cell], device, 1)),
                  (f"aged {corner_name}", device_lines(bodies[(cell, corner_name)], device, 2))]
        jobs.append(threshold_job(f"idvg/{short_name(cell)}/{corner_name}/{device}", model,
                                  blocks, corners[corner_name], "pfet" in model, width, length))
    rows = []
    for key, results in zip(keys, run_jobs(jobs, workers, build)):
        applied, cell, corner_name, device = choices[key]
        is_pmos = "pfet" in key[0]
        fresh, aged = thresholds([results["gate1"], results["gate2"]],
                                 corners[corner_name]["vdd"], is_pmos)
        rows.append(BenchRow(geometry_label(key), full_name(cell), corner_name, device,
                             applied, aged - fresh))
    return rows, missing


def bench_problems(rows, missing=(), limit=IDVG_LIMIT):
    """A PMOS off its applied shift by more than LIMIT, a PMOS that its shift table
    lacks (MISSING, as bench_choices gives), or an NMOS that moved by more than
    LIMIT of the largest series source applied to any benched device."""
    if not rows:
        raise FlowError("the Id-Vg bench has no device")
    pmos = [row for row in rows if row.is_pmos]
    if not pmos and not missing:
        raise FlowError("the Id-Vg bench has no PMOS")
    largest = max(row.applied for row in rows)
    if not largest > 0:
        raise FlowError("the Id-Vg bench applied no shift to any device")
    problems = list(missing)
    for row in rows:
        if row.is_pmos and not row.error <= limit:
            problems.append(f"{row.geometry} ({row.cell} {row.corner} {row.device}): measured "
                            f"{1e3 * row.measured:.3f} mV against {1e3 * row.applied:.3f} mV "
                            f"applied, {100 * row.error:.2f} % over {100 * limit:g} %")
        elif not row.is_pmos and not row.error <= limit * largest:
            problems.append(f"{row.geometry} ({row.cell} {row.corner} {row.device}): an NMOS "
                            f"shows a shift of {1e3 * row.measured:.3f} mV")
    return problems
