# ---------------------------------------------------------------------------
# faultimpact.py  Move of whole timing tables under each planted fault
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .characterise import characterise
from .errors import FlowError
from .grid import bound_share
from .kit import full_name, load_corner, project_path, short_name
from .kitlib import TABLES
from .shiftreport import CALIBRATION
from .worst import arc_key, point_value

# What a fault copy needs of the project
COPIED           = ("src", "decks", "tech", "workloads", "corners.toml")

# A clean table and its characterised corner are one run through one cache
CROSSCHECK_NS    = 1e-6


@dataclass(frozen=True)
class ImpactCase:
    name: str
    fault: str
    cell: str
    corner: str
    workload: str = ""

    @property
    def label(self):
        """The corner as the study names it, with the case workload where one is set."""
        return f"{self.corner}_{Path(self.workload).stem}" if self.workload else self.corner


# The corner where each fault acts most (architecture section 16)
CASES = (
    ImpactCase("nbti_on_nmos",                 "nbti_on_nmos",         "nor3_4",   "eol_idle"),
    ImpactCase("hours_as_seconds",             "hours_as_seconds",     "nor3_4",   "eol_idle"),
    ImpactCase("stress_complement_a1",         "stress_complement_a1", "a221oi_1", "eol_skewed"),
    ImpactCase("stress_complement_a1_extreme", "stress_complement_a1", "a221oi_1", "eol_skewed",
               "tests/cases/workload_a1_extreme.toml"),
)


@dataclass
class ImpactRow:
    case: str
    group: str
    table: str
    slew: float
    load: float
    clean: float
    faulty: float

    @property
    def move(self):
        return self.faulty - self.clean

    @property
    def share(self):
        return bound_share(self.move, self.clean)

    @property
    def exceeds(self):
        return self.share > 1

    def place(self):
        return (f"{self.group} {self.table} at {self.slew:g} ns and {self.load:g} pF "
                f"({1e3 * self.clean:.2f} ps clean, {1e3 * self.faulty:.2f} ps faulty)")


# ---------------------------------------------------------------------------
# Fault copies
# ---------------------------------------------------------------------------

def faulty_netlist(patch, cell, corner_name, work, build, workers, workload=None):
    """The aged netlist that the project's code with PATCH applied writes, at
    CORNER_NAME or under WORKLOAD (a file) in its place."""
    patch = Path(patch)
    if not patch.is_file():
        raise FlowError(f"fault patch {patch} not found")
    fresh = Path(build) / "netlist" / "tt" / f"{full_name(cell)}.sp"
    if not fresh.is_file():
        raise FlowError(f"netlist {fresh} not found")
    copy = Path(work) / (f"{patch.stem}_{Path(workload).stem}" if workload else patch.stem)
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for name in COPIED:
        source = project_path(name)
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    (copy / "build" / "netlist" / "tt").mkdir(parents=True)
    shutil.copy2(fresh, copy / "build" / "netlist" / "tt" / fresh.name)

    # Results are keyed by content, so the copy may share the cache
    (Path(build) / "cache").mkdir(parents=True, exist_ok=True)
    (copy / "build" / "cache").symlink_to((Path(build) / "cache").resolve())

    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch.resolve())], cwd=copy,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if applied.returncode != 0:
        raise FlowError(f"{patch} does not apply: {applied.stdout}{applied.stderr}")
    command = [sys.executable, "-m", "jeage", "-j", str(workers), "age", cell,
               "--corner", corner_name]
    name = corner_name
    if workload:
        name = f"{corner_name}_{Path(workload).stem}"
        command += ["--workload", str(Path(workload).resolve()), "--name", name]
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    aged = subprocess.run(command, cwd=copy, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment)
    if aged.returncode != 0:
        raise FlowError(f"ageing {cell} with {patch.name} failed: {aged.stdout}{aged.stderr}")
    path = copy / "build" / "netlist" / name / f"{full_name(cell)}.sp"
    if not path.is_file():
        raise FlowError(f"ageing {cell} with {patch.name} wrote no {path}")
    return path


# ---------------------------------------------------------------------------
# Table comparison
# ---------------------------------------------------------------------------

def group_label(arc):
    return f"{arc['related_pin']} to {arc['pin']} {arc['timing_sense']}"


def fine_grid(arc):
    """The halved grid on which an arc was simulated: the fine tables, or the written
    ones where the group keeps no fine tables (a three-state disable)."""
    source = arc.get("fine") or arc
    return source["index_1"], source["index_2"]


def table_moves(case_name, clean, faulty):
    """A row for every timing table value of CLEAN, at every point it was simulated."""
    faulty_arcs = {arc_key(arc): arc for arc in faulty["arcs"]}
    if sorted(faulty_arcs) != sorted(arc_key(arc) for arc in clean["arcs"]):
        raise FlowError(f"{case_name}: the faulty {faulty['cell']} has other timing groups "
                        "than the clean one")
    rows = []
    for arc in clean["arcs"]:
        other = faulty_arcs[arc_key(arc)]
        if fine_grid(arc) != fine_grid(other):
            raise FlowError(f"{case_name}: {group_label(arc)} was simulated on another grid "
                            "with the fault")
        index_1, index_2 = fine_grid(arc)
        for table in TABLES:
            if table not in arc:
                continue
            for x in index_1:
                for y in index_2:
                    rows.append(ImpactRow(case_name, group_label(arc), table, x, y,
                                          point_value(arc, table, x, y),
                                          point_value(other, table, x, y)))
    if not rows:
        raise FlowError(f"{case_name}: {clean['cell']} has no timing table to compare")
    return rows


def largest(rows, key):
    """The row with the largest KEY; the first of equals."""
    if not rows:
        raise FlowError("no move to rank")
    best = rows[0]
    for row in rows[1:]:
        if key(row) > key(best):
            best = row
    return best


def largest_move(rows):
    return largest(rows, lambda row: abs(row.move))


def largest_share(rows):
    return largest(rows, lambda row: row.share)


def crosscheck(clean, written, table, x, y, limit=CROSSCHECK_NS):
    """The study's clean value against the corner's written table at one point."""
    for found in (clean, written):
        if not found["arcs"]:
            raise FlowError(f"the measurement of {found['cell']} at {found['corner']} has no arc")
    arc = clean["arcs"][0]
    key = arc_key(arc)
    other = next((a for a in written["arcs"] if arc_key(a) == key), None)
    if other is None:
        raise FlowError(f"the written {written['corner']} table of {written['cell']} has no "
                        f"group {group_label(arc)}")
    value = point_value(arc, table, x, y)
    stored = point_value(other, table, x, y)
    if not abs(value - stored) <= limit:
        raise FlowError(f"{clean['cell']} {group_label(arc)} {table} at ({x:g}, {y:g}): "
                        f"{value:.9f} ns in the study against {stored:.9f} ns in its "
                        f"{written['corner']} table")
    return group_label(arc), value, stored


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

def pending_key(case):
    return f"flow:fault_impact:{case.name}"


def share_text(row):
    return f"{row.share:.3f} of the 5 % or 2 ps tolerance"


def pending_problems(summaries, rows):
    """Where signoff/pending disagrees with the study: a miss without its row and
    figure, or a row for a fault that reached the tolerance."""
    found = dict(rows)
    problems = []
    for case, _, share in summaries:
        key = pending_key(case)
        if share.share < 1 and key not in found:
            problems.append(f"{key} is missing, with {share_text(share)}")
        elif share.share < 1 and share_text(share) not in found[key]:
            problems.append(f"{key} does not give {share_text(share)}")
        elif share.share >= 1 and key in found:
            problems.append(f"{key} stands, while the fault reaches {share_text(share)}")
    return problems


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def case_corner(kit, case):
    corner = load_corner(kit, case.corner)
    if case.workload:
        corner = dict(corner, workload=str(project_path(case.workload)), name=case.label)
    return corner


def run_case(kit, case, clean_netlist, build, workers, log=print):
    """Clean and faulty measurements of CASE's cell at its corner."""
    corner = case_corner(kit, case)
    clean = characterise(kit, case.cell, corner, clean_netlist, workers, build, log)
    netlist = faulty_netlist(project_path("tests", "faults", f"{case.fault}.patch"), case.cell,
                             case.corner, Path(build) / "faults", build, workers,
                             project_path(case.workload) if case.workload else None)
    faulty = characterise(kit, case.cell, corner, netlist, workers, build, log)
    return clean, faulty


def impact_report(summaries, per_table, crosschecks, output, command, cost):
    lines = ["# Fault impact on whole timing tables", "", "## 1 Result", "",
             f"{CALIBRATION} Each planted fault of `tests/faults/` is applied to a copy of the "
             "project's code, which ages one cell from its extracted netlist at the corner where "
             "the fault acts most. Every timing table of that cell is then characterised on the "
             "faulty netlist and on the clean one, at every point of the halved grid on which "
             "the flow simulates, and each move is set against the specification's tolerance of "
             "5 % or 2 ps, the larger. The complement fault is shown twice, under skewed and "
             "under the workload case `tests/cases/workload_a1_extreme.toml` (A1 0.99 against "
             "A2 0.01).", "",
             "The table below gives, for each case, the largest move in ps and the largest move "
             "as a share of the tolerance. They are two figures and may lie at different points.",
             "", "| case | cell | corner | largest move ps | at | largest share | at |",
             "|---|---|---|---|---|---|---|"]
    for case, move, share in summaries:
        lines.append(f"| {case.name} | {short_name(case.cell)} | {case.label} | "
                     f"{1e3 * move.move:+.2f} | {move.place()} | {share.share:.3f} | "
                     f"{share.place()} |")
    lines.append("")
    for case, move, share in summaries:
        verdict = ("reaches the tolerance, so it leaves the pending list" if share.share >= 1
                   else "stays under the tolerance, so it stays a listed miss")
        lines.append(f"{case.name} moves {1e3 * move.move:+.2f} ps at most, and its largest "
                     f"share is {share.share:.3f}. The case {verdict}.")
    lines += ["", "The table below gives the same two figures for every timing table of "
              "each case.", "",
              "| case | group | table | largest move ps | slew ns | load pF | largest share | "
              "slew ns | load pF |", "|---|---|---|---|---|---|---|---|---|"]
    for case, group, table, move, share in per_table:
        lines.append(f"| {case.name} | {group} | {table} | {1e3 * move.move:+.2f} | "
                     f"{move.slew:g} | {move.load:g} | {share.share:.2f} | {share.slew:g} | "
                     f"{share.load:g} |")
    lines.append("")
    for case, group, table, x, y, value, stored in crosschecks:
        lines.append(f"The clean {case.cell} value of {group} {table} at {x:g} ns and {y:g} pF, "
                     f"{1e3 * value:.3f} ps, equals the written {case.corner} table "
                     f"({1e3 * stored:.3f} ps) within 1 fs.")
    wall, cpu, workers = cost
    lines += ["", "## 2 Run", "",
              f"The figures come from `{command}`. This run took {wall:.0f} s of wall time "
              f"with {workers} ngspice processes at once, and {cpu:.0f} s of CPU time in its "
              "child processes. Decks whose results an earlier run had cached were not "
              "simulated again and add no CPU time.", ""]
    Path(output).write_text("\n".join(lines))
    return output
