# ---------------------------------------------------------------------------
# threestate.py  Disabled output capacitance and OpenSTA's load on Z
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from .characterise import (MAX_STEP_PS, cell_ports, kit_index, pin_capacitance, point_timing,
                           side_sources)
from .errors import FlowError, SimulationError
from .kit import full_name, project_path, short_name
from .kitlib import describe_cell
from .spice import Job, render, run_jobs

CELL        = "ebufn_4"
DATA_PIN    = "A"
ENABLE_PIN  = "TE_B"
OUTPUT_PIN  = "Z"
DATA_LEVELS = (0, 1)

# TE_B is active low, so the driver is off with TE_B high
DISABLED    = 1

# Constant-current check. The node behind a conducting pass device follows Z
# over nanoseconds, so the current takes Z across the swing in about the 3 ns
# over which the ramp's charge is integrated.
CURRENT_UA      = 5.0
CURRENT_STOP_NS = 10.0

# OpenSTA run, with the input transition at the kit's first slew
STA_DIGITS        = 8
STA_TRANSITION_NS = 0.01
LOAD_UNITS        = {"ff": 1e-3, "pf": 1.0}

# Load conventions, told apart within this share of the Z pin capacitance
CONVENTION_TOLERANCE       = 0.05
INDEX_VALUE                = "index value"
INDEX_LESS_PIN_CAPACITANCE = "index less pin capacitance"


# ---------------------------------------------------------------------------
# Capacitance of Z with the driver off
# ---------------------------------------------------------------------------

def held_state(data_level):
    return {DATA_PIN: data_level, ENABLE_PIN: DISABLED}


def first_slew(kit):
    """The kit's first slew of the data arc, in ns."""
    return kit_index(describe_cell(kit, CELL), DATA_PIN, OUTPUT_PIN).index_1[0]


def level_block(level, slew, vdd, max_step_ps=MAX_STEP_PS):
    t1, ramp, tstop = point_timing(slew, 0.0)
    return render(
        "threestate_swing_level.sp", data_pin=DATA_PIN, level=level, data_volts=level * vdd,
        slew_ns=slew, pwl_rise=f"0 0 {t1}n 0 {t1 + ramp}n {vdd}",
        pwl_fall=f"0 {vdd} {t1}n {vdd} {t1 + ramp}n 0", tmax=f"{max_step_ps}p",
        tstop=f"{tstop}n", t1=f"{t1}n")


def swing_job(slew, netlist, ports, corner, levels=DATA_LEVELS):
    """Z driven by ramps from rail to rail and back, the driver held off, at each A level."""
    vdd = corner["vdd"]
    deck = render(
        "threestate_swing.sp",
        title=f"{full_name(CELL)} {OUTPUT_PIN} disabled, slew {slew} ns",
        models=corner["models"], section=corner["section"], netlist=Path(netlist).resolve(),
        temp=corner["temp"], vdd=vdd, held_sources=side_sources(held_state(levels[0]), vdd),
        output=OUTPUT_PIN, ports=" ".join(ports), cell=full_name(CELL),
        levels="\n".join(level_block(level, slew, vdd) for level in levels))
    name = f"{short_name(CELL)}/{corner['name']}/{OUTPUT_PIN}_disabled/swing"
    expected = [f"q_{edge}_{level}" for level in levels for edge in ("rise", "fall")]
    return Job(name, deck, expected)


def swing_capacitance(job, results, level, vdd):
    """Rise, fall and mean capacitance in pF at one A level of a swing job."""
    point = {"charge_rise": -results[f"q_rise_{level}"] * 1e12,
             "charge_fall": results[f"q_fall_{level}"] * 1e12}
    found = pin_capacitance(point, vdd, f"deck {job.name}, {DATA_PIN}={level}")
    return dict(found, direction="output")


def z_capacitance(kit, corner, netlist, workers=None, build=None):
    """Capacitance of Z in pF with the driver off, at the kit's first slew.

    Z is measured with A held at each level, and the level with the larger mean
    gives the figure. Both levels are kept under "levels".
    """
    ports = cell_ports(netlist, CELL)
    slew = first_slew(kit)
    job = swing_job(slew, netlist, ports, corner)
    results, = run_jobs([job], workers, build)
    levels = {level: swing_capacitance(job, results, level, corner["vdd"])
              for level in DATA_LEVELS}
    largest = max(levels, key=lambda level: levels[level]["capacitance"])
    return {**levels[largest], "slew": slew, "data_level": largest, "levels": levels}


# ---------------------------------------------------------------------------
# Constant-current check
# ---------------------------------------------------------------------------

def copy_ports(ports, node):
    return " ".join(node if port == OUTPUT_PIN else port for port in ports)


def current_job(data_level, netlist, ports, corner, current_ua=CURRENT_UA,
                max_step_ps=MAX_STEP_PS):
    """A fixed current takes the disabled Z from one rail to the other, either way."""
    vdd = corner["vdd"]
    deck = render(
        "threestate_current.sp",
        title=f"{full_name(CELL)} {OUTPUT_PIN} disabled, {DATA_PIN}={data_level}, "
              f"{current_ua:g} uA",
        models=corner["models"], section=corner["section"], netlist=Path(netlist).resolve(),
        temp=corner["temp"], vdd=vdd, held_sources=side_sources(held_state(data_level), vdd),
        current=f"{current_ua}u", rise_node="z_rise", fall_node="z_fall",
        rise_ports=copy_ports(ports, "z_rise"), fall_ports=copy_ports(ports, "z_fall"),
        cell=full_name(CELL), tmax=f"{max_step_ps}p", tstop=f"{CURRENT_STOP_NS}n")
    name = f"{short_name(CELL)}/{corner['name']}/{OUTPUT_PIN}_disabled/{DATA_PIN}={data_level}/current"
    return Job(name, deck, ["t_rise", "t_fall"])


def z_current_capacitance(corner, netlist, data_level, workers=None, build=None,
                          current_ua=CURRENT_UA):
    """Capacitance of Z in pF from the time a constant current takes over the swing."""
    ports = cell_ports(netlist, CELL)
    vdd = corner["vdd"]
    job = current_job(data_level, netlist, ports, corner, current_ua)
    results, = run_jobs([job], workers, build)
    values = {"direction": "output", "data_level": data_level}
    for edge in ("rise", "fall"):
        time = results[f"t_{edge}"]
        if time <= 0:
            raise SimulationError(f"deck {job.name}: Z crosses the {edge} in {time:.4g} s")
        values[f"{edge}_capacitance"] = current_ua * 1e-6 * time / vdd * 1e12
    values["capacitance"] = 0.5 * (values["rise_capacitance"] + values["fall_capacitance"])
    return values


# ---------------------------------------------------------------------------
# OpenSTA's load on Z
# ---------------------------------------------------------------------------

LOAD_UNIT = re.compile(r'capacitive_load_unit[\s\\]*\([\s\\]*([-+\d.eE]+)[\s\\]*,[\s\\]*"?(\w+)"?',
                       re.IGNORECASE)
LOOKUP_LOAD = re.compile(r"total_output_net_capacitance\s*=\s*(\S+)")


def load_unit(liberty):
    """Size of the Liberty's capacitance unit in pF."""
    match = LOAD_UNIT.search(liberty.read_text())
    if match is None or match.group(2).lower() not in LOAD_UNITS:
        raise FlowError(f"{liberty} gives no capacitive_load_unit in pf or ff")
    return float(match.group(1)) * LOAD_UNITS[match.group(2).lower()]


def sta_script(liberty, load, transition=STA_TRANSITION_NS):
    template = Template(project_path("decks", "sta", "z_load.tcl").read_text())
    return template.substitute(liberty=Path(liberty).resolve(), verilog="z_load.v", load=load,
                               transition=transition, digits=STA_DIGITS, from_pins=DATA_PIN)


def lookup_load(report, unit, source):
    """The one load in pF at which the report looks up the Z tables of both edges."""
    for edge in ("^", "v"):
        arc = f"{DATA_PIN} {edge} -> {OUTPUT_PIN} {edge}"
        if arc not in report:
            raise FlowError(f"{source}: the report has no '{arc}' section")
    found = LOOKUP_LOAD.findall(report)
    if not found:
        raise FlowError(f"{source}: no total_output_net_capacitance line in the report")
    loads = set()
    for text in found:
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"{source}: cannot read the load from '{text}'")
        loads.add(value)
    if len(loads) != 1:
        raise FlowError(f"{source}: the report looks up Z at {len(loads)} loads, "
                        f"{', '.join(f'{value:g}' for value in sorted(loads))}")
    return loads.pop() * unit


def opensta_z_load(liberty, load, folder, executable="sta"):
    """Load in pF at which OpenSTA looks up A to Z with LOAD pF set on the port."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise FlowError(f"Liberty {liberty} not found")
    if shutil.which(executable) is None:
        raise FlowError(f"OpenSTA ({executable}) is not on PATH")
    unit = load_unit(liberty)

    # Netlist and script
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = Template(project_path("decks", "sta", "z_load.v").read_text())
    (folder / "z_load.v").write_text(verilog.substitute(cell=full_name(CELL)))
    (folder / "z_load.tcl").write_text(sta_script(liberty, load))

    # Run
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "z_load.tcl"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    report = result.stdout + result.stderr
    (folder / "sta.log").write_text(report)
    errors = [line for line in report.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise FlowError(f"OpenSTA on {liberty}: {reason} (see {folder / 'sta.log'})")
    return lookup_load(report, unit, folder / "sta.log")


def load_convention(sta_load, deck_load, z_capacitance, tolerance=CONVENTION_TOLERANCE):
    """How a deck must load Z for its table to match OpenSTA's lookup.

    When OpenSTA looks up at the deck's load, the deck's capacitor is the index
    value. When OpenSTA adds the Z pin capacitance, the simulated cell already
    carries it, so the deck's capacitor is the index less that capacitance.
    """
    if not z_capacitance > 0:
        raise FlowError(f"a Z pin capacitance of {z_capacitance} pF cannot tell the "
                        "conventions apart")
    difference = sta_load - deck_load
    window = tolerance * z_capacitance
    if abs(difference) <= window:
        return INDEX_VALUE
    if abs(difference - z_capacitance) <= window:
        return INDEX_LESS_PIN_CAPACITANCE
    raise FlowError(f"OpenSTA's load of {sta_load:.6g} pF is {difference:.6g} pF past the deck's "
                    f"{deck_load:.6g} pF, neither 0 nor the Z capacitance of "
                    f"{z_capacitance:.6g} pF within {tolerance:.0%} of it")
