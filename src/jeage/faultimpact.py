# ---------------------------------------------------------------------------
# faultimpact.py  Move of one aged arc under each planted fault
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .characterise import arc_job, cell_arcs, cell_ports, job_values, slew_limits, slowest
from .errors import FlowError
from .grid import bound
from .kit import full_name, project_path
from .spice import run_jobs

# What a fault copy needs of the project
COPIED = ("src", "decks", "tech", "workloads", "corners.toml")


@dataclass
class ImpactRow:
    fault: str
    slew: float
    load: float
    clean: float
    faulty: float

    @property
    def move(self):
        return self.faulty - self.clean

    @property
    def tolerance(self):
        return bound(self.clean)

    @property
    def exceeds(self):
        return abs(self.move) > self.tolerance


def faulty_netlist(patch, cell, corner_name, work, build, workers):
    """The aged netlist that the project's code with PATCH applied writes."""
    patch = Path(patch)
    if not patch.is_file():
        raise FlowError(f"fault patch {patch} not found")
    copy = Path(work) / patch.stem
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for name in COPIED:
        source = project_path(name)
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    fresh = Path(build) / "netlist" / "tt" / f"{full_name(cell)}.sp"
    if not fresh.is_file():
        raise FlowError(f"netlist {fresh} not found")
    (copy / "build" / "netlist" / "tt").mkdir(parents=True)
    shutil.copy2(fresh, copy / "build" / "netlist" / "tt" / fresh.name)

    # Results are keyed by content, so the copy may share the cache
    (Path(build) / "cache").mkdir(parents=True, exist_ok=True)
    (copy / "build" / "cache").symlink_to((Path(build) / "cache").resolve())

    applied = subprocess.run(["patch", "-p1", "-i", str(patch.resolve())], cwd=copy,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if applied.returncode != 0:
        raise FlowError(f"{patch} does not apply: {applied.stdout}{applied.stderr}")
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    aged = subprocess.run([sys.executable, "-m", "jeage", "-j", str(workers), "age", cell,
                           "--corner", corner_name], cwd=copy, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment)
    if aged.returncode != 0:
        raise FlowError(f"ageing {cell} with {patch.name} failed: {aged.stdout}{aged.stderr}")
    path = copy / "build" / "netlist" / corner_name / f"{full_name(cell)}.sp"
    if not path.is_file():
        raise FlowError(f"ageing {cell} with {patch.name} wrote no {path}")
    return path


def arc_values(kit, cell, related_pin, pin, table, corner, netlist, points, workers, build):
    """TABLE of the slowest side state at each point, simulated on NETLIST."""
    arc = next((a for a in cell_arcs(kit, cell)
                if (a.related_pin, a.pin, a.kind) == (related_pin, pin, "combinational")), None)
    if arc is None:
        raise FlowError(f"{full_name(cell)} has no arc {related_pin} to {pin}")
    ports = cell_ports(netlist, cell)
    limits = slew_limits(kit)
    jobs = [arc_job(cell, arc, state, sense, points, netlist, ports, corner, limits, "impact")
            for state, sense in arc.states]
    states = [job_values(arc, results, points, state, sense, corner["vdd"])
              for (state, sense), results in zip(arc.states, run_jobs(jobs, workers, build))]
    delay = "cell_rise" if table in ("cell_rise", "rise_transition") else "cell_fall"
    values = []
    for n, (i, j) in enumerate(points):
        best = slowest([(found[n][delay], None) for found in states])
        values.append((arc.index_1[i], arc.index_2[j], states[best][n][table]))
    return values


def impact_rows(name, clean, faulty):
    return [ImpactRow(name, slew, load, before, after)
            for (slew, load, before), (_, _, after) in zip(clean, faulty)]


def impact_report(rows, cell, arc_label, corner_name, output, command, crosscheck):
    lines = ["# Fault impact on an aged arc", "", "## 1 Result", "",
             f"Each planted fault of `tests/faults/` is applied to a copy of the project's code, "
             f"which ages {full_name(cell)} at {corner_name} from the extracted netlist. The arc "
             f"{arc_label} is then simulated on that netlist and on the clean one at the fastest "
             "and the slowest input slew of the kit's grid, each at its first, middle and last "
             "load, and each point takes the slowest side state. The move is set against the "
             "specification's tolerance of 5 % or 2 ps, the larger.", "",
             "The table below gives every point.", "",
             "| fault | slew ns | load pF | clean ps | faulty ps | move ps | tolerance ps | "
             "move over tolerance |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.fault} | {row.slew:g} | {row.load:g} | {1e3 * row.clean:.2f} | "
                     f"{1e3 * row.faulty:.2f} | {1e3 * row.move:+.2f} | "
                     f"{1e3 * row.tolerance:.2f} | {abs(row.move) / row.tolerance:.2f} |")
    lines.append("")
    for fault in dict.fromkeys(row.fault for row in rows):
        mine = [row for row in rows if row.fault == fault]
        largest = max(mine, key=lambda row: abs(row.move) / row.tolerance)
        verdict = "exceeds" if largest.exceeds else "stays under"
        lines.append(f"The largest move of {fault} is {1e3 * largest.move:+.2f} ps at "
                     f"{largest.slew:g} ns and {largest.load:g} pF, "
                     f"{abs(largest.move) / largest.tolerance:.2f} of the tolerance, so it "
                     f"{verdict} the tolerance.")
    slew, load, value, written = crosscheck
    lines += ["", f"The clean value at {slew:g} ns and {load:g} pF, {1e3 * value:.3f} ps, is a "
              f"second simulation of the {corner_name} table of the cell, which holds "
              f"{1e3 * written:.3f} ps there.", "",
              "## 2 Run", "", f"The figures come from `{command}`.", ""]
    Path(output).write_text("\n".join(lines))
    return output
