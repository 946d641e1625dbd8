# ---------------------------------------------------------------------------
# consistency.py  Kit consistency screen of built and candidate cells
# ---------------------------------------------------------------------------

import math
import statistics
from pathlib import Path

from .characterise import (arc_job, by_sense, cell_arcs, cell_ports, job_values, slew_limits,
                           slowest)
from .errors import FlowError
from .extract import extract_cell
from .files import read_record, write_json
from .gates import CELL_MEDIAN_LIMIT_PCT
from .kit import full_name, short_name
from .kitlib import TABLES, describe_cell, kit_tables
from .lightload import schematic_netlist
from .logic import describe_state
from .spice import job_key, run_jobs, usage
from .study import cell_medians, judged_run

# Slew and load index of each end. The bare schematic runs at the heaviest
# load, where parasitics hardly matter, and the extraction at the lightest.
ENDS = {
    "schematic":  (0, -1),
    "extraction": (0, 0),
}
END_WORDS = {
    "schematic":  "bare schematic at the heaviest load",
    "extraction": "corrected extraction at the lightest load",
}

# Each delay table and the transition that follows its state
EDGES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))

# Measures of one point of arc_point.sp, each of which job_values reads
POINT_MEASURES = ("d1", "s1", "q1", "e1", "d2", "s2", "q2", "e2")

ROLES = ("built", "candidate")

# Heaviest-load ratios of the bare schematic at the first slew, rise and fall,
# as the design notes give them from review, and None where they give none
REVIEW = {
    "inv_1":   (1.30, 0.97),
    "inv_2":   (1.19, None),
    "nand2_1": (1.19, None),
    "nor3_4":  (0.85, None),
    "inv_4":   (1.00, 0.94),
    "inv_6":   (0.93, 0.93),
    "nand2_2": (1.06, 0.97),
    "nand2_4": (0.94, 0.91),
}
REVIEW_NOTE = "The notes also give 1.07 for nand2_2 from another run."



# ---------------------------------------------------------------------------
# Simulated values of one point
# ---------------------------------------------------------------------------

def point_results(results, job_name, n=0):
    """RESULTS of a deck, checked to hold every measure of point N as a finite number."""
    if not isinstance(results, dict):
        raise FlowError(f"deck {job_name}: results are not a table of measures")
    for measure in POINT_MEASURES:
        name = f"{measure}_{n}"
        value = results.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"deck {job_name}: no number for {name} ({value!r})")
        if not math.isfinite(value):
            raise FlowError(f"deck {job_name}: {name} is {value}, not a finite number")
    return results


def slowest_state(values, labels):
    """For each edge, the delay of the slowest state and the transition of that state.

    VALUES holds one dict of the four tables per state, LABELS names the states.
    """
    if not values or len(values) != len(labels):
        raise FlowError("the slowest state needs one set of values for each named state")
    picked, chosen = {}, {}
    for delay, transition in EDGES:
        for label, found in zip(labels, values):
            missing = [name for name in (delay, transition) if name not in found]
            if missing:
                raise FlowError(f"state {label} has no {', '.join(missing)} value")
        best = slowest([(found[delay], found[transition]) for found in values])
        picked[delay] = values[best][delay]
        picked[transition] = values[best][transition]
        chosen[delay] = chosen[transition] = labels[best]
    return picked, chosen


# ---------------------------------------------------------------------------
# The kit's values
# ---------------------------------------------------------------------------

def kit_value(tables, cell, related_pin, pin, sense, table, point):
    """The kit's TABLE of one timing group at POINT (slew index, load index)."""
    key = (related_pin, pin, sense, table)
    if key not in tables:
        raise FlowError(f"{full_name(cell)}: the kit has no {table} table for {related_pin} to "
                        f"{pin} ({sense})")
    i, j = point
    try:
        value = tables[key][i][j]
    except (IndexError, TypeError):
        raise FlowError(f"{full_name(cell)}: the kit's {table} table for {related_pin} to {pin} "
                        f"({sense}) has no entry at {point}") from None
    if not value > 0:
        raise FlowError(f"{full_name(cell)}: the kit's {table} for {related_pin} to {pin} "
                        f"({sense}) is {value} at {point}, so no ratio can be taken")
    return value


def kit_group_index(description, arc, sense):
    """The kit's index vectors of the timing group that the flow writes for ARC and SENSE,
    which must be the arc's own for the two values to lie at one point."""
    group = next((a for a in description.arcs if a.related_pin == arc.related_pin
                  and a.pin == arc.pin and a.timing_sense == sense
                  and a.timing_type == "combinational"), None)
    if group is None:
        raise FlowError(f"{description.name}: the kit has no {sense} group for "
                        f"{arc.related_pin} to {arc.pin}")
    if (group.index_1, group.index_2) != (arc.index_1, arc.index_2):
        raise FlowError(f"{description.name}: the kit's {sense} group for {arc.related_pin} to "
                        f"{arc.pin} has index vectors other than the arc's")
    return group


# ---------------------------------------------------------------------------
# Ratios and the screen
# ---------------------------------------------------------------------------

def class_summary(groups, end):
    """Median, least and greatest ratio of each arc class over the timing groups at END."""
    if not groups:
        raise FlowError("no timing group to summarise")
    summary = {}
    for table in TABLES:
        ratios = []
        for group in groups:
            try:
                ratios.append(float(group["ends"][end]["ratio"][table]))
            except (KeyError, TypeError, ValueError):
                raise FlowError(f"timing group {group.get('related_pin')} to {group.get('pin')} "
                                f"has no {table} ratio at the {end} end") from None
        summary[table] = {"median": statistics.median(ratios), "least": min(ratios),
                          "greatest": max(ratios), "groups": len(ratios)}
    return summary


def end_errors(classes):
    """|ratio - 1| in percent of the eight class medians, both ends."""
    errors = []
    for end in ENDS:
        if end not in classes:
            raise FlowError(f"no class medians at the {end} end")
        for table in TABLES:
            if table not in classes[end]:
                raise FlowError(f"no {table} median at the {end} end")
            errors.append(100.0 * abs(classes[end][table]["median"] - 1.0))
    return errors


def screen(classes, limit_pct=CELL_MEDIAN_LIMIT_PCT):
    """The median of the eight end errors, and whether it is within the cell gate's limit."""
    errors = end_errors(classes)
    median = statistics.median(errors)
    return {"errors_pct": errors, "median_pct": median, "limit_pct": limit_pct,
            "passed": median <= limit_pct}


# ---------------------------------------------------------------------------
# Plans and runs
# ---------------------------------------------------------------------------

def end_point(arc, end):
    """Slew and load index of END on the arc's grid, counted from the start."""
    i, j = ENDS[end]
    return i % len(arc.index_1), j % len(arc.index_2)


def cell_plan(kit, corner, cell, role, folder, log=print):
    """Netlists of both ends and one job per end, combinational arc and side state."""
    name = full_name(cell)
    folder = Path(folder)
    extraction = extract_cell(kit, cell, folder / "extraction" / f"{name}.sp",
                              workdir=folder / "magic" / name, log=log)
    ports = cell_ports(extraction, cell)
    netlists = {"schematic": schematic_netlist(kit, cell, ports,
                                               folder / "schematic" / f"{name}.sp"),
                "extraction": extraction}
    limits = slew_limits(kit)
    every_arc = cell_arcs(kit, cell)
    arcs = [arc for arc in every_arc if arc.kind == "combinational"]
    jobs = []
    for arc in arcs:
        for state, sense in arc.states:
            for end in ENDS:
                point = end_point(arc, end)
                jobs.append((arc, state, sense, end, point,
                             arc_job(cell, arc, state, sense, [point], netlists[end], ports,
                                     corner, limits, f"consistency_{end}")))
    return {"cell": name, "role": role, "arcs": arcs,
            "left_out": [arc.name for arc in every_arc if arc.kind != "combinational"],
            "netlists": {end: str(path) for end, path in netlists.items()}, "jobs": jobs}


def cell_groups(kit, corner, plan, results):
    """One entry per timing group the flow writes, with both ends against the kit."""
    cell = plan["cell"]
    tables = kit_tables(kit, cell)
    description = describe_cell(kit, cell)
    found = {}
    for (arc, state, sense, end, point, job), result in zip(plan["jobs"], results):
        checked = point_results(result, job.name)
        values = job_values(arc, checked, [point], state, sense, corner["vdd"])[0]
        found[(arc.name, describe_state(state), end)] = {table: values[table] for table in TABLES}

    groups = []
    for arc in plan["arcs"]:
        for sense, members in by_sense(arc.states).items():
            kit_group_index(description, arc, sense)
            labels = [describe_state(arc.states[k][0]) for k in members]
            entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": sense,
                     "states": labels, "ends": {}}
            for end in ENDS:
                point = end_point(arc, end)
                picked, chosen = slowest_state([found[(arc.name, label, end)] for label in labels],
                                               labels)
                kit_ns = {table: kit_value(tables, cell, arc.related_pin, arc.pin, sense, table,
                                           point) for table in TABLES}
                entry["ends"][end] = {
                    "slew_ns": arc.index_1[point[0]], "load_pf": arc.index_2[point[1]],
                    "simulated_ns": picked, "kit_ns": kit_ns, "state": chosen,
                    "ratio": {table: picked[table] / kit_ns[table] for table in TABLES}}
            groups.append(entry)
    return groups


def measure_consistency(kit, corner, cells, folder, workers, build, log=print):
    """Ratios and screen of every cell; CELLS maps each cell to its role."""
    folder = Path(folder)
    start_wall, start_cpu = usage()
    plans = []
    for cell, role in cells.items():
        if role not in ROLES:
            raise FlowError(f"{full_name(cell)}: role '{role}' is not one of {', '.join(ROLES)}")
        plans.append(cell_plan(kit, corner, cell, role, folder, log))
    jobs = [job for plan in plans for *_, job in plan["jobs"]]
    cached = sum((Path(build) / "cache" / f"{job_key(job)}.json").is_file() for job in jobs)
    log(f"kit consistency: {len(plans)} cells, {len(jobs)} decks, {cached} in the cache")
    results = iter(run_jobs(jobs, workers, build))

    entries = []
    for plan in plans:
        groups = cell_groups(kit, corner, plan, [next(results) for _ in plan["jobs"]])
        classes = {end: class_summary(groups, end) for end in ENDS}
        entries.append({"cell": plan["cell"], "role": plan["role"], "netlists": plan["netlists"],
                        "left_out": plan["left_out"], "groups": groups, "classes": classes,
                        "screen": screen(classes)})
    end_wall, end_cpu = usage()
    return {"corner": corner["name"], "ends": {end: list(point) for end, point in ENDS.items()},
            "limit_pct": CELL_MEDIAN_LIMIT_PCT, "cells": entries,
            "run": {"decks": len(jobs), "cached": cached, "workers": workers,
                    "wall_s": end_wall - start_wall, "cpu_s": end_cpu - start_cpu}}


# ---------------------------------------------------------------------------
# Data file
# ---------------------------------------------------------------------------

def write_consistency(data, path):
    return write_json(data, path)


def read_consistency(path):
    data = read_record(path, "kit consistency data", ("corner", "limit_pct", "cells", "run"))
    if not isinstance(data["cells"], list) or not data["cells"]:
        raise FlowError(f"kit consistency data {path} holds no cell")
    for entry in data["cells"]:
        lacking = [key for key in ("cell", "role", "classes", "screen")
                   if not isinstance(entry, dict) or key not in entry]
        if lacking:
            raise FlowError(f"kit consistency data {path}: a cell entry lacks {', '.join(lacking)}")
    return data


# ---------------------------------------------------------------------------
# The screen against the gate
# ---------------------------------------------------------------------------

def full_medians(folder, cells):
    """Median absolute error over every entry of each of CELLS, from a judged reference run."""
    medians = cell_medians(judged_run(folder, cells))
    for cell in cells:
        value = medians.get(cell)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise FlowError(f"{folder}: the full median of {cell} is {value!r}, not a number")
    return {cell: float(medians[cell]) for cell in cells}


def gate_rows(cells, medians, limit_pct=CELL_MEDIAN_LIMIT_PCT):
    """The screen's verdict of each cell entry beside the gate's verdict on its full
    median, where MEDIANS holds one."""
    rows = []
    for entry in cells:
        cell = entry["cell"]
        median = medians.get(cell)
        rows.append({"cell": cell, "role": entry["role"],
                     "screen_pct": entry["screen"]["median_pct"],
                     "errors_pct": entry["screen"]["errors_pct"],
                     "screened_in": entry["screen"]["passed"],
                     "median_pct": median,
                     "passed": None if median is None else median <= limit_pct})
    return rows


def rise_and_fall(errors):
    """The eight end errors of a cell split into those of the rise and the fall tables."""
    if len(errors) != len(ENDS) * len(TABLES):
        raise FlowError(f"{len(errors)} end errors, not one per arc class at each end")
    tables = [table for _ in ENDS for table in TABLES]
    rise = [error for table, error in zip(tables, errors) if "rise" in table]
    fall = [error for table, error in zip(tables, errors) if "fall" in table]
    return rise, fall


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def ratio_text(summary):
    """The median ratio, with its range where more than one timing group counts."""
    text = f"{summary['median']:.2f}"
    if summary["groups"] > 1:
        text += f" ({summary['least']:.2f} to {summary['greatest']:.2f})"
    return text


def load_text(entry, end):
    """The load in fF of END over the cell's timing groups, a range where they differ."""
    loads = sorted({1e3 * group["ends"][end]["load_pf"] for group in entry["groups"]})
    return f"{loads[0]:.2f}" if len(loads) == 1 else f"{loads[0]:.2f} to {loads[-1]:.2f}"


def ratio_table(data, end):
    lines = ["| cell | role | groups | load fF | " + " | ".join(TABLES) + " |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in data["cells"]:
        classes = entry["classes"][end]
        lines.append(f"| {short_name(entry['cell'])} | {entry['role']} | "
                     f"{classes['cell_rise']['groups']} | {load_text(entry, end)} | "
                     + " | ".join(ratio_text(classes[table]) for table in TABLES) + " |")
    return lines


def review_rows(data):
    """Review figure, this run's median and their difference for each noted value."""
    by_cell = {short_name(entry["cell"]): entry for entry in data["cells"]}
    rows = []
    for cell, figures in REVIEW.items():
        if cell not in by_cell:
            continue
        classes = by_cell[cell]["classes"]["schematic"]
        for table, noted in zip(("cell_rise", "cell_fall"), figures):
            if noted is not None:
                ours = classes[table]["median"]
                rows.append((cell, table, noted, ours, ours - noted))
    return rows


def signed(value, digits=2):
    """VALUE with its sign, and a rounded zero without one."""
    text = f"{value:+.{digits}f}"
    return f"{0.0:.{digits}f}" if float(text) == 0 else text


def names(cells):
    cells = [short_name(cell) for cell in cells]
    if not cells:
        return "none"
    if len(cells) == 1:
        return cells[0]
    return ", ".join(cells[:-1]) + " and " + cells[-1]


def count_clause(cells, singular, plural, rest):
    """'CELLS verb REST', with the verb agreeing and 'none' for no cell."""
    if not cells:
        return f"none {singular} {rest}"
    return f"{names(cells)} {singular if len(cells) == 1 else plural} {rest}"


def gate_section(rows, number, command, limit_pct=CELL_MEDIAN_LIMIT_PCT):
    judged = [row for row in rows if row["median_pct"] is not None]
    if not judged:
        raise FlowError("the reference run holds a full median of no cell in the report")
    lines = [f"## {number} Screen against the gate", "",
             "The gate judges a fully characterised cell by the median of the absolute error "
             "over every delay and transition entry against the kit's tt tables, and passes it "
             f"at {limit_pct:g} % or less. The table below sets the screen's verdict beside that "
             "full median for every cell that has one, from signoff's reference check in "
             f"`{command}`.", "",
             "| cell | role | screen median % | screen | full median % | gate | agreed |",
             "|---|---|---|---|---|---|---|"]
    for row in judged:
        lines.append(f"| {short_name(row['cell'])} | {row['role']} | {row['screen_pct']:.1f} | "
                     f"{'in' if row['screened_in'] else 'out'} | {row['median_pct']:.2f} | "
                     f"{'pass' if row['passed'] else 'miss'} | "
                     f"{'yes' if row['screened_in'] == row['passed'] else 'no'} |")

    # Agreement
    agreed = sum(row["screened_in"] == row["passed"] for row in judged)
    text = [f"Of the {len(judged)} cells with a full median, the screen agreed with the gate "
            f"on {agreed}."]
    for verdict in ("in", "out"):
        group = [row for row in judged if row["screened_in"] == (verdict == "in")]
        if group:
            passing = [row["cell"] for row in group if row["passed"]]
            missing = [row["cell"] for row in group if not row["passed"]]
            text.append(f"Of the {len(group)} cell{'s' if len(group) != 1 else ''} it put "
                        f"{verdict}, {count_clause(passing, 'passes', 'pass', 'the gate')} and "
                        f"{count_clause(missing, 'misses', 'miss', 'it')}.")
    lines += ["", " ".join(text)]

    # Cells without a full median
    text = []
    for verdict in ("out", "in"):
        group = [row["cell"] for row in rows if row["median_pct"] is None
                 and row["screened_in"] == (verdict == "in")]
        if group:
            single = len(group) == 1
            text.append(f"The screen put {verdict} {names(group)}, which "
                        f"{'was' if single else 'were'} not characterised, so the reference "
                        f"run holds no full median of {'it' if single else 'them'}.")
    if text:
        lines += ["", " ".join(text)]

    # Why the ends overstate the median
    above = sum(row["screen_pct"] > row["median_pct"] for row in judged)
    text = [f"The screen median lies above the full median for {above} of the {len(judged)} "
            "cells."]
    out_pass = [row for row in judged if not row["screened_in"] and row["passed"]]
    rise_above = fall_above = 0
    if out_pass:
        ends = 0
        for row in out_pass:
            rise, fall = rise_and_fall(row["errors_pct"])
            rise_above += sum(error > row["median_pct"] for error in rise)
            fall_above += sum(error > row["median_pct"] for error in fall)
            ends += len(rise)
        text.append(f"For the cells it put out that pass, {rise_above} of their {ends} rise end "
                    f"errors exceed the cell's full median, against {fall_above} of their {ends} "
                    "fall end errors.")
    if rise_above > fall_above:
        text.append("The ends are where the rise tables lie furthest from the kit, while the "
                    "full median takes every point of the table, so the end errors overstate it.")
    else:
        text.append("The screen takes the two ends only, while the full median takes every "
                    "point of the table.")
    lines += ["", " ".join(text), "",
              "The screen is kept as it is and stays a screen, and the gate on the full median "
              "decides whether a cell passes."]
    return lines


def consistency_report(data, output, command, json_path, medians, reference, reference_command):
    limit = data["limit_pct"]
    cells = data["cells"]
    built = [entry for entry in cells if entry["role"] == "built"]
    candidates = [entry for entry in cells if entry["role"] == "candidate"]
    left_out = [(entry["cell"], arc) for entry in cells for arc in entry["left_out"]]
    lines = ["# Kit consistency of the built and candidate cells", "",
             "## 1 Result", "",
             "Each cell is simulated at two points of the kit's grid, with the flow's own decks "
             "and each edge starting from DC. The bare kit schematic, devices only, runs at the "
             "first slew and the heaviest load, where parasitics hardly matter. The corrected "
             "extraction runs at the first slew and the lightest load. Every side state of an "
             "arc is simulated, and each timing group the flow writes takes the delay of its "
             "slowest state for each edge, with the transition of that same state. A non-unate "
             "arc gives one timing group per sense. Each value is divided by the kit's value at "
             "the same point and in the same timing group, and the kit's tables are read for "
             "this comparison only.", ""]
    if left_out:
        arcs = ", ".join(f"{short_name(cell)} {arc}" for cell, arc in left_out)
        lines += [f"The three-state arcs ({arcs}) are left out. The flow measures them with "
                  "decks of their own, which start the output at a rail or hold it, and not "
                  "with the arc deck used here.", ""]
    slews = sorted({group["ends"][end]["slew_ns"] for entry in cells
                    for group in entry["groups"] for end in ENDS})
    lines += [f"The first table gives the ratio of the {END_WORDS['schematic']} to the kit. "
              "Each entry is the median over the cell's timing groups, with the least and "
              "greatest ratio in brackets where the cell has more than one. The groups column "
              "counts the timing groups, and the load column gives the kit's load at this end. "
              f"The first slew is {' or '.join(f'{slew:g}' for slew in slews)} ns.", ""]
    lines += ratio_table(data, "schematic")
    lines += ["", f"The second table gives the ratio of the {END_WORDS['extraction']} to the "
              "kit, in the same form.", ""]
    lines += ratio_table(data, "extraction")

    # Review figures
    rows = review_rows(data)
    if rows:
        worst = max(rows, key=lambda row: abs(row[4]))
        lines += ["", "The design notes give heaviest-load ratios of the bare schematic from "
                  "review for some of these cells. The table below sets them beside this run's "
                  "median over the cell's timing groups.", "",
                  "| cell | table | review | this run | difference |", "|---|---|---|---|---|"]
        lines += [f"| {cell} | {table} | {noted:.2f} | {ours:.2f} | {signed(difference)} |"
                  for cell, table, noted, ours, difference in rows]
        close = sum(abs(row[4]) <= 0.02 for row in rows)
        lines += ["", f"Of the {len(rows)} figures noted at review, {close} lie within 0.02 of "
                  f"this run, and the largest difference is {signed(worst[4])}, on {worst[1]} of "
                  f"{worst[0]}. {REVIEW_NOTE}"]

    # Screen
    passed = [entry["cell"] for entry in candidates if entry["screen"]["passed"]]
    failed = [entry["cell"] for entry in candidates if not entry["screen"]["passed"]]
    built_failed = [entry["cell"] for entry in built if not entry["screen"]["passed"]]
    lines += ["", "## 2 Screen", "",
              "A cell has eight end errors, one for each arc class at each end, and each is "
              "the distance of the class's median ratio from one, in percent. A cell is "
              f"screened in when the median of its eight is at most {limit:g} %, the limit of "
              "the per-cell kit median gate. The screen tells early whether a cell is likely "
              "to meet that gate and does not replace it. The gate stays the median over every "
              "delay and transition entry of the fully characterised cell.", "",
              "The bare schematic enters at the heaviest load only. At light load it lacks "
              "the wiring that the extraction adds, and the design notes find it faster than "
              "the kit there for every candidate, so that end cannot pick cells.", "",
              "The table below gives the eight errors in percent, the schematic end first, and "
              "the verdict for each cell.", "",
              "| cell | role | " + " | ".join(f"schematic {table}" for table in TABLES) + " | "
              + " | ".join(f"extraction {table}" for table in TABLES)
              + " | median % | verdict |",
              "|---|---|" + "---|" * 10]
    for entry in cells:
        found = entry["screen"]
        verdict = "in" if found["passed"] else "out"
        lines.append(f"| {short_name(entry['cell'])} | {entry['role']} | "
                     + " | ".join(f"{error:.1f}" for error in found["errors_pct"])
                     + f" | {found['median_pct']:.1f} | {verdict} |")
    lines += ["", f"Of the candidates, the screen passes {names(passed)}, and it leaves out "
              f"{names(failed)}. Of the cells the flow builds, "
              + (f"{names(built_failed)} fall outside the screen." if built_failed
                 else "every one lies within the screen.")]

    # Screen against the gate
    verdicts = gate_rows(cells, medians)
    lines += [""] + gate_section(verdicts, 3, reference_command)

    # Run
    run = data["run"]
    lines += ["", "## 4 Run", "",
              f"The figures come from `{command}`, which extracts every cell with Magic, "
              "writes the bare schematic beside it and simulates both ends at the "
              f"{data['corner']} corner. The run needed {run['decks']} decks, of which "
              f"{run['cached']} were found in the build cache from an earlier run and "
              f"{run['decks'] - run['cached']} were simulated, with {run['workers']} ngspice "
              "processes at once. The cache is keyed by the deck's text, the ngspice version "
              "and the content of every file it includes, so a cached result is that of the "
              f"same deck. The run took {run['wall_s']:.0f} s of wall time, extraction "
              f"included, and {run['cpu_s']:.0f} s of CPU time in its child processes. The raw "
              f"figures, with the chosen state and both values of every timing group, are "
              f"kept in `{json_path}`.", "",
              "The full medians of section 3 are read from signoff's reference run in "
              f"`{reference}`, which `{reference_command}` writes and which must be made "
              f"first. `{command}` does not run it, and stops with an error when it is missing "
              "or its reference check did not judge the cells.", ""]
    Path(output).write_text("\n".join(lines))
    return output
