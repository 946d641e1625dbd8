# ---------------------------------------------------------------------------
# zcheck.py  OpenSTA's Z tables against direct ngspice runs
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from .characterise import Arc, arc_job, cell_arcs, cell_ports, enable_job, job_values, slew_limits
from .errors import FlowError
from .files import read_json
from .grid import bound, bound_share
from .kit import full_name, project_path
from .spice import run_jobs
from .threestate import (CELL, DATA_PIN, ENABLE_PIN, OUTPUT_PIN, STA_DIGITS, first_slew,
                         load_unit)

# Liberty units in which OpenSTA's report is read
TIME_UNIT = re.compile(r'time_unit\s*:\s*"?\s*1\s*ns\s*"?\s*;', re.IGNORECASE)

# A lookup load within this of the set load plus Z's capacitance, in pF
LOOKUP_TOLERANCE_PF = 1e-7

# Arcs of report_dcalc and the tables they read. An enable edge ends at the
# driven level: Z1 is a rise from the floating output, Z0 a fall.
ARCS = (
    ((DATA_PIN,   "^", OUTPUT_PIN, "^"),  "combinational",      "rise"),
    ((DATA_PIN,   "v", OUTPUT_PIN, "v"),  "combinational",      "fall"),
    ((ENABLE_PIN, "v", OUTPUT_PIN, "Z1"), "three_state_enable", "rise"),
    ((ENABLE_PIN, "v", OUTPUT_PIN, "Z0"), "three_state_enable", "fall"),
)

SECTION    = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\S+)\s*$")
VALUE      = re.compile(r"^(Delay|Slew)\s*=\s*(.*?)\s*$")
LOOKUP     = re.compile(r"total_output_net_capacitance\s*=\s*(.*?)\s*$")
SECTION_END = re.compile(r"^\.{10,}\s*$")


# ---------------------------------------------------------------------------
# Loads of the check
# ---------------------------------------------------------------------------

def check_loads(index_2, capacitance):
    """The lightest, a middle and the heaviest external load in pF of a Z table.

    The middle one is the midpoint of the middle interval, between grid points.
    """
    if len(index_2) < 2 or any(b <= a for a, b in zip(index_2, index_2[1:])):
        raise FlowError(f"load index {index_2} is not rising with at least two points")
    if index_2[0] - capacitance < 0:
        raise FlowError(f"the first index value {index_2[0]} pF lies below Z's "
                        f"{capacitance} pF")
    middle = (len(index_2) - 1) // 2
    loads = [index_2[0], 0.5 * (index_2[middle] + index_2[middle + 1]), index_2[-1]]
    return [value - capacitance for value in loads]


def z_entries(measured):
    """The base load index and the Z capacitance of a measurement of ebufn_4."""
    pin = measured.get("pins", {}).get(OUTPUT_PIN, {})
    if "capacitance" not in pin:
        raise FlowError(f"the measurement of {measured.get('cell')} gives no capacitance of "
                        f"{OUTPUT_PIN}")
    arcs = [arc for arc in measured.get("arcs", []) if arc.get("pin") == OUTPUT_PIN
            and arc.get("timing_type") in ("combinational", "three_state_enable")]
    if not arcs:
        raise FlowError(f"the measurement of {measured.get('cell')} has no arc to {OUTPUT_PIN}")
    indices = {tuple(arc["kit_index_2"]) for arc in arcs}
    owns = {arc.get("pin_capacitance") for arc in arcs}
    if len(indices) != 1 or owns != {pin["capacitance"]}:
        raise FlowError(f"the arcs to {OUTPUT_PIN} are not built on one load index and on "
                        f"its capacitance of {pin['capacitance']} pF")
    return list(indices.pop()), pin["capacitance"]


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

def read_dcalc(report, source):
    """Delay, slew and lookup load of each arc in a report_dcalc log, by its four words.

    Every Delay, Slew and total_output_net_capacitance line must hold a number.
    """
    found, current = {}, None
    for number, line in enumerate(report.splitlines(), 1):
        line = line.strip()
        header = SECTION.match(line)
        if header:
            current = found.setdefault(header.groups(), {"lookup": set()})
            continue
        if SECTION_END.match(line):
            current = None
            continue
        value = VALUE.match(line) or LOOKUP.search(line)
        if value is None:
            continue
        if current is None:
            raise FlowError(f"{source} line {number}: '{line}' stands outside an arc section")
        text = value.group(value.lastindex)
        try:
            figure = float(text)
        except ValueError:
            raise FlowError(f"{source} line {number}: cannot read a number from '{line}'") from None
        if value.re is LOOKUP:
            current["lookup"].add(figure)
        else:
            current[value.group(1).lower()] = figure
    return found


def arc_figures(found, source):
    """Delay, slew and lookup load of each arc of ARCS; a missing one is an error."""
    figures = {}
    for words, _, _ in ARCS:
        entry = found.get(words)
        label = " ".join(words)
        if entry is None:
            raise FlowError(f"{source}: the report has no '{label}' section")
        missing = [name for name in ("delay", "slew") if name not in entry]
        if missing or len(entry["lookup"]) != 1:
            raise FlowError(f"{source}: the '{label}' section gives no {', '.join(missing)} "
                            f"or not one lookup load ({len(entry['lookup'])})")
        figures[words] = {"delay": entry["delay"], "slew": entry["slew"],
                          "lookup": next(iter(entry["lookup"]))}
    return figures


def check_units(liberty):
    text = Path(liberty).read_text()
    if not TIME_UNIT.search(text) or load_unit(liberty) != 1.0:
        raise FlowError(f"{liberty}: the check reads OpenSTA in ns and pF, and the Liberty's "
                        "time or capacitance unit is another")


def opensta_figures(liberty, load, transition, folder, executable="sta"):
    """OpenSTA's delay and slew of each arc of ARCS at LOAD pF set on Z."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise FlowError(f"Liberty {liberty} not found")
    if shutil.which(executable) is None:
        raise FlowError(f"OpenSTA ({executable}) is not on PATH")
    check_units(liberty)

    # Netlist and script
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = Template(project_path("decks", "sta", "z_load.v").read_text())
    (folder / "z_load.v").write_text(verilog.substitute(cell=full_name(CELL)))
    script = Template(project_path("decks", "sta", "z_load.tcl").read_text())
    (folder / "z_load.tcl").write_text(script.substitute(
        liberty=liberty.resolve(), verilog="z_load.v", load=load, transition=transition,
        digits=STA_DIGITS, from_pins=f"{DATA_PIN} {ENABLE_PIN}"))

    # Run
    log = folder / "sta.log"
    log.unlink(missing_ok=True)
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "z_load.tcl"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    report = result.stdout + result.stderr
    log.write_text(report)
    errors = [line for line in report.splitlines() if line.startswith(("Error", "Warning"))]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise FlowError(f"OpenSTA on {liberty}: {reason} (see {log})")
    return arc_figures(read_dcalc(read_report(log), log), log)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"OpenSTA report {path} not found")
    return path.read_text()


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def direct_jobs(kit, corner, netlist, loads, slew):
    """Decks of the data and enable arcs with the external LOADS on Z, no index convention."""
    ports = cell_ports(netlist, CELL)
    limits = slew_limits(kit)
    arcs = {arc.kind: arc for arc in cell_arcs(kit, CELL)}
    points = [(0, j) for j in range(len(loads))]

    data = arcs["combinational"]
    data = Arc(data.related_pin, data.pin, [slew], list(loads), data.states)
    jobs = [("combinational", None, arc_job(CELL, data, *data.states[0], points, netlist, ports,
                                            corner, limits, "z_check"))]
    enable = arcs["three_state_enable"]
    enable = Arc(enable.related_pin, enable.pin, [slew], list(loads), enable.states, enable.kind,
                 enable.levels)
    for k, level in enumerate(enable.levels):
        jobs.append(("three_state_enable", level,
                     enable_job(CELL, enable, k, points, netlist, ports, corner, limits,
                                "z_check")))
    return data, jobs


def direct_figures(kit, corner, netlist, loads, slew, workers=None, build=None):
    """ngspice delay and transition in ns of each arc of ARCS at each external load."""
    data, jobs = direct_jobs(kit, corner, netlist, loads, slew)
    results = run_jobs([job for _, _, job in jobs], workers, build)
    figures = {}
    for (kind, level, _), found in zip(jobs, results):
        if kind == "combinational":
            state, sense = data.states[0]
            values = job_values(data, found, [(0, j) for j in range(len(loads))], state, sense,
                                corner["vdd"])
            for edge in ("rise", "fall"):
                figures[(kind, edge)] = [{"delay": v[f"cell_{edge}"], "slew": v[f"{edge}_transition"]}
                                         for v in values]
        else:
            edge = "rise" if level else "fall"
            figures[(kind, edge)] = [{"delay": found[f"d1_{n}"] * 1e9, "slew": found[f"s1_{n}"] * 1e9}
                                     for n in range(len(loads))]
    return figures


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(loads, capacitance, sta, spice):
    """Rows of OpenSTA against ngspice at each load, arc and figure, and the worst share.

    STA holds OpenSTA's figures at each load, SPICE ngspice's by (kind, edge).
    A lookup load that is not the set load plus Z's capacitance is an error.
    """
    rows = []
    for n, load in enumerate(loads):
        for words, kind, edge in ARCS:
            opensta = sta[n][words]
            if abs(opensta["lookup"] - (load + capacitance)) > LOOKUP_TOLERANCE_PF:
                raise FlowError(f"OpenSTA looks '{' '.join(words)}' up at {opensta['lookup']:.8g} "
                                f"pF for a set_load of {load:.8g} pF, not at that plus Z's "
                                f"{capacitance:.8g} pF")
            for figure in ("delay", "slew"):
                simulated = spice[(kind, edge)][n][figure]
                share = bound_share(opensta[figure] - simulated, simulated)
                rows.append({"arc": " ".join(words), "kind": kind, "edge": edge, "figure": figure,
                             "load": load, "lookup": opensta["lookup"], "opensta": opensta[figure],
                             "ngspice": simulated, "bound": bound(simulated), "share": share})
    if not rows:
        raise FlowError("no point to compare")
    worst = max(rows, key=lambda row: row["share"])
    return rows, worst


def z_check(kit, corner, netlist, liberty, measurement, folder, workers=None, build=None):
    """The stand-in check at the lightest, a middle and the heaviest load."""
    index_2, capacitance = z_entries(read_json(measurement, "measurement"))
    loads = check_loads(index_2, capacitance)
    slew = first_slew(kit)
    folder = Path(folder)
    sta = [opensta_figures(liberty, load, slew, folder / f"load{n}") for n, load in enumerate(loads)]
    spice = direct_figures(kit, corner, netlist, loads, slew, workers, build)
    rows, worst = compare(loads, capacitance, sta, spice)
    return {"cell": full_name(CELL), "corner": corner["name"], "slew": slew, "loads": loads,
            "capacitance": capacitance, "index_2": index_2, "rows": rows, "worst": worst,
            "liberty": relative(liberty), "netlist": relative(netlist)}


def relative(path):
    return os.path.relpath(Path(path).resolve(), project_path())


def passed(found):
    return found["worst"]["share"] <= 1.0


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def z_check_report(found, output, command):
    worst = found["worst"]
    verdict = "passes" if passed(found) else "misses"
    lines = [
        "# Three-state output against OpenSTA",
        "",
        "## 1 Result",
        "",
        f"The tables of {found['cell']} Z are indexed by the total capacitance of the net, the "
        f"capacitance of Z with the driver off ({found['capacitance'] * 1e3:.2f} fF) included, "
        "and their decks load Z with the index less that capacitance. OpenSTA reads the tables "
        "on a one-instance netlist with set_load on Z and an input transition of "
        f"{found['slew']:g} ns, at the lightest load of the table, at the midpoint of its middle "
        "interval and at its heaviest load. ngspice simulates the extracted cell with the same "
        "load on Z and the same input ramp, each edge from DC. Every delay and slew must agree "
        f"within 5 % or 2 ps. The check {verdict}, with a worst point at "
        f"{worst['share']:.2f} of the bound ({worst['arc']} {worst['figure']} at "
        f"{worst['load'] * 1e3:.2f} fF, {worst['opensta'] * 1e3:.2f} ps in OpenSTA against "
        f"{worst['ngspice'] * 1e3:.2f} ps in ngspice).",
        "",
        "The table gives each point, with the load at which OpenSTA looked the table up.",
        "",
        "| arc | figure | set_load fF | lookup fF | OpenSTA ps | ngspice ps | share of bound |",
        "|---|---|---|---|---|---|---|"]
    for row in found["rows"]:
        lines.append(f"| {row['arc']} | {row['figure']} | {row['load'] * 1e3:.2f} | "
                     f"{row['lookup'] * 1e3:.2f} | {row['opensta'] * 1e3:.2f} | "
                     f"{row['ngspice'] * 1e3:.2f} | {row['share']:.2f} |")
    lines += ["", "## 2 Run", "",
              f"The figures come from `{command}`, on {found['liberty']} and the netlist "
              f"{found['netlist']}, corner {found['corner']}.", ""]
    Path(output).write_text("\n".join(lines))
    return output
