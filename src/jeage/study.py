# ---------------------------------------------------------------------------
# study.py  Supply treatment study and kit error reports
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pandas as pd

from .characterise import (EDGES, arc_job, cell_arcs, cell_ports, characterise, job_values,
                           run_jobs, slew_limits, write_measurement)
from .errors import FlowError
from .extract import DEFAULT_MODE, MODES, extract_cell
from .kit import full_name, short_name
from .kitlib import TABLES, kit_tables
from .grid import positions
from .liberty import write_cell_library
from .lightload import CELL, light_load_section, read_light_load
from .logic import describe_state

STUDY_CELLS = ("nor3_4", "a221oi_1")

# Constraint tables of a reference run, which the kit median leaves out
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
MODE_WORDS  = {"every":  "resistance on every net",
               "signal": "resistance on signal nets, supplies lumped",
               "c":      "capacitance only"}


# ---------------------------------------------------------------------------
# Building the three treatments
# ---------------------------------------------------------------------------

def build_study(kit, corner, workers, build, cells=STUDY_CELLS):
    for mode in MODES:
        folder = Path(build) / "study" / mode
        for cell in cells:
            netlist = extract_cell(kit, cell, folder / f"{full_name(cell)}.sp", mode,
                                   Path(build) / "magic" / f"study_{mode}" / full_name(cell))
            measured = characterise(kit, cell, corner, netlist, workers, build)
            write_measurement(measured, folder / f"{full_name(cell)}.json")
            width, height = kit.lef_size(cell)
            write_cell_library(kit, measured, width * height, folder / f"{full_name(cell)}.lib")


# ---------------------------------------------------------------------------
# Reading signoff's reference figures
# ---------------------------------------------------------------------------

def read_reference(folder, corner="tt"):
    """Per-entry errors in percent from a signoff run's reference CSV."""
    path = Path(folder) / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        raise FlowError(f"reference table {path} not found; run signoff first")
    try:
        table = pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise FlowError(f"reference table {path} can't be read: {error}") from None
    needed = {"cell", "arc", "table", "own_ps", "kit_ps"}
    if not needed <= set(table.columns):
        raise FlowError(f"{path} lacks the columns {sorted(needed - set(table.columns))}")
    if table.empty:
        raise FlowError(f"{path} holds no entry")

    # Extra fields in every row make pandas shift the columns into an index
    if not isinstance(table.index, pd.RangeIndex):
        raise FlowError(f"reference table {path} has more fields in its rows than in its header")
    for column in ("own_ps", "kit_ps"):
        table[column] = pd.to_numeric(table[column], errors="coerce")
    if table[["cell", "table", "own_ps", "kit_ps"]].isna().any().any():
        raise FlowError(f"reference table {path} holds an empty or non-numeric entry")
    if (table["kit_ps"] == 0).any():
        raise FlowError(f"{path} holds a kit entry of zero, whose relative error is undefined")
    table["error_pct"] = 100.0 * (table["own_ps"] - table["kit_ps"]) / table["kit_ps"].abs()
    return table


def read_figure(folder, figure):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise FlowError(f"signoff report {path} not found")
    figures = json.loads(path.read_text()).get("figures", {})
    if figure not in figures:
        raise FlowError(f"{path} has no figure {figure}")
    return float(figures[figure])


def judged_run(folder, cells):
    """The reference table of a signoff run whose reference check judged every cell."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise FlowError(f"signoff report {path} not found")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"signoff report {path} is not JSON: {error}") from None
    status = report.get("checks", {}).get("reference", {}).get("status")
    if status not in ("pass", "fail"):
        raise FlowError(f"{path}: the reference check did not judge the cells (status {status})")
    table = read_reference(folder)
    missing = [cell for cell in cells if cell not in set(table["cell"])]
    if missing:
        raise FlowError(f"{folder}: the reference table has no entry of {', '.join(missing)}")
    return table


def cell_medians(table):
    """Median absolute error of each cell over its delay and transition entries.

    Constraint entries are left out: the specification bounds them against
    direct runs, and their median against the kit is a figure beside this one.
    """
    timing = table[table["table"].isin(TABLES)]
    return timing.groupby("cell")["error_pct"].apply(lambda e: e.abs().median()).to_dict()


def constraint_medians(table):
    """Median absolute error of each cell over its constraint entries, where it has some."""
    found = table[table["table"].isin(CONSTRAINT_TABLES)]
    return found.groupby("cell")["error_pct"].apply(lambda e: e.abs().median()).to_dict()


def class_medians(table):
    medians = table.groupby("table")["error_pct"].apply(lambda e: e.abs().median()).to_dict()
    missing = [name for name in TABLES if name not in medians]
    if missing:
        raise FlowError(f"reference table has no entry of {', '.join(missing)}")
    return {name: medians[name] for name in TABLES}


def extraction_report(build, output, cells=STUDY_CELLS):
    cells = sorted(full_name(cell) for cell in cells)
    light_load = read_light_load(Path(build) / "lightload" / "tt" / f"{full_name(CELL)}.json")
    rows = []
    for mode in MODES:
        folder = Path(build) / "signoff" / f"extraction-{mode}"
        table = judged_run(folder, cells)
        overall = read_figure(folder, "kit_median_error_tt_extracted_pct")
        rows.append((mode, overall, cell_medians(table), class_medians(table)))

    lines = ["# Supply treatment of the resistance extraction", "",
             "## 1 Result", "",
             "The table gives the median error of every delay and transition entry against the "
             "kit's tt tables, for each supply treatment of the Magic extraction. The overall "
             "figure is the reference check's own; the cell columns are medians of the same "
             "check's per-entry errors. The flow uses the treatment marked as chosen.", "",
             "| treatment | overall % | " + " | ".join(f"{c} %" for c in cells) + " |",
             "|---|---|" + "---|" * len(cells)]
    for mode, overall, per_cell, _ in rows:
        chosen = " (chosen)" if mode == DEFAULT_MODE else ""
        lines.append(f"| {MODE_WORDS[mode]}{chosen} | {overall:.2f} | "
                     + " | ".join(f"{per_cell[c]:.2f}" for c in cells) + " |")
    lines += ["", "The medians of the absolute error per arc class, over both cells, are given "
              "below for each treatment.", "",
              "| treatment | " + " | ".join(f"{name} %" for name in TABLES) + " |",
              "|---|" + "---|" * len(TABLES)]
    for mode, _, _, per_class in rows:
        lines.append(f"| {MODE_WORDS[mode]} | "
                     + " | ".join(f"{per_class[name]:.2f}" for name in TABLES) + " |")
    lines += ["", light_load_section(light_load, 2)]
    lines += ["## 3 Run", "",
              "The figures come from `make extraction-study`, which extracts both cells three "
              "times, characterises each netlist at tt and runs "
              "`signoff run signoff/extraction.toml --only reference -D mode=NAME` on each. "
              "Its step `jeage light-load` makes the figures of section 2 on the netlist and "
              "measurement that `make library` writes.", ""]
    Path(output).write_text("\n".join(lines))
    return rows


# ---------------------------------------------------------------------------
# Kit median of every cell at tt
# ---------------------------------------------------------------------------

def cell_median_report(folder, cells, written, output, command):
    """Per-cell and per-class kit medians of a reference run over CELLS, of
    which those in WRITTEN stand in the tt library and the rest are left out."""
    cells = sorted(full_name(cell) for cell in cells)
    written = {full_name(cell) for cell in written}
    table = judged_run(folder, cells)
    overall = cell_medians(table)
    lines = ["# Kit median of every cell at tt", "", "## 1 Result", "",
             "A cell whose median error against the kit's tt tables exceeds 10 % is left out of "
             "the tt library and of every aged corner, and its tables are written under "
             "build/lib/left_out/. The table below gives, for each cell that the flow builds, its "
             "median of the absolute error over every delay and transition entry and the median "
             "of each arc class, from signoff's reference check with the cell's own tables, and "
             "the library the cell stands in.", "",
             "| cell | library | median % | " + " | ".join(f"{name} %" for name in TABLES) + " |",
             "|---|---|---|" + "---|" * len(TABLES)]
    medians = {}
    for cell in cells:
        medians[cell] = (overall[cell], class_medians(table[table["cell"] == cell]))
        place = "tt" if cell in written else "left out"
        lines.append(f"| {short_name(cell)} | {place} | {overall[cell]:.2f} | "
                     + " | ".join(f"{medians[cell][1][name]:.2f}" for name in TABLES) + " |")
    lines += ["", "## 2 Run", "", f"The figures come from `{command}`.", ""]
    Path(output).write_text("\n".join(lines))
    return medians


# ---------------------------------------------------------------------------
# Error histograms
# ---------------------------------------------------------------------------

def histogram_report(signoff_folder, run_name, output, figure, by_load):
    # Headless backend, chosen before pyplot loads
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_reference(signoff_folder)
    medians = class_medians(table)
    axes = plt.subplots(2, 2, figsize=(9, 6), sharey=False)[1].ravel()
    for axis, name in zip(axes, TABLES):
        errors = table.loc[table["table"] == name, "error_pct"]
        axis.hist(errors, bins=30, color="0.45")
        axis.axvline(0.0, color="black", linewidth=0.8)
        axis.set_title(f"{name}: median |error| {medians[name]:.2f} %", fontsize=10)
        axis.set_xlabel("own - kit, % of kit")
        axis.set_ylabel("entries")
    plt.tight_layout()
    plt.savefig(figure, dpi=90)
    plt.close("all")

    cells = ", ".join(sorted(table["cell"].unique()))
    lines = ["# Error of the tt tables against the kit", "",
             "## 1 Result", "",
             f"The histograms give the signed error of each table entry of {cells} against the "
             "kit's tt tables, one panel per arc class. The medians below are of the absolute "
             "error. The specification bounds the median of each cell's delay and transition "
             "tables taken together at 10 %, which the gates stage of CI judges per cell, so "
             "these medians per class are reported and gate nothing.", "",
             "| arc class | entries | median abs error % |", "|---|---|---|"]
    for name in TABLES:
        count = int((table["table"] == name).sum())
        lines.append(f"| {name} | {count} | {medians[name]:.2f} |")
    per_cell = cell_medians(table)
    lines += ["", "The median of the absolute error of each cell over all four classes, which the "
              "specification bounds at 10 %, and its medians per class are given below.", "",
              "| cell | entries | median abs error % | " + " | ".join(f"{name} %" for name in TABLES)
              + " |", "|---|---|---|" + "---|" * len(TABLES)]
    for cell, rows in table.groupby("cell", sort=True):
        by_class = rows.groupby("table")["error_pct"].apply(lambda e: e.abs().median())
        lines.append(f"| {short_name(cell)} | {len(rows)} | {per_cell[cell]:.2f} | "
                     + " | ".join(f"{by_class[name]:.2f}" if name in by_class else "none"
                                  for name in TABLES) + " |")
    lines += ["", f"![errors]({Path(figure).name})", "",
              "## 2 Error by load index", "",
              "The table gives the median signed error of each arc class at each of the kit's "
              "load indices, first to last, over the kit's grid points of every arc of the "
              "cells in the tt library. "
              "These entries are the written values at the kit's own points, so no "
              "interpolation enters them.", "",
              "| arc class | " + " | ".join(f"load {j + 1}" for j in
                                           sorted(by_load["load_index"].unique())) + " |",
              "|---|" + "---|" * by_load["load_index"].nunique()]
    signed = by_load.groupby(["table", "load_index"])["error_pct"].median()
    for name in TABLES:
        lines.append(f"| {name} | " + " | ".join(
            f"{signed[(name, j)]:+.1f}" for j in sorted(by_load["load_index"].unique())) + " |")
    lines += ["", "## 3 Run", "",
              f"The per-entry errors are those that `signoff run {run_name}` wrote to "
              "models/reference.tt.csv, drawn by `jeage histograms`, which also reads the "
              "written tables of those cells under `build/measure/tt/` for section 2.", ""]
    Path(output).write_text("\n".join(lines))
    return medians


# ---------------------------------------------------------------------------
# Side states against the kit
# ---------------------------------------------------------------------------

def side_state_study(kit, cell, corner, netlist, workers, build):
    """Median error of each side state against the kit at the four grid corners."""
    kit_values = kit_tables(kit, cell)
    ports = cell_ports(netlist, cell)
    limits = slew_limits(kit)
    rows = []
    for arc in cell_arcs(kit, cell):
        jobs = [arc_job(cell, arc, state, sense, arc.corners(), netlist, ports, corner, limits,
                        "screen") for state, sense in arc.states]
        for (state, sense), results in zip(arc.states, run_jobs(jobs, workers, build)):
            errors = []
            points = job_values(arc, results, arc.corners(), state, sense, corner["vdd"])
            for values, (i, j) in zip(points, arc.corners()):
                for table in TABLES:
                    reference = kit_values[(arc.related_pin, arc.pin, sense, table)][i][j]
                    errors.append(100.0 * (values[table] - reference) / abs(reference))
            rows.append({"arc": f"{arc.related_pin} to {arc.pin}", "sense": sense,
                         "state": describe_state(state),
                         "median_abs_pct": float(pd.Series(errors).abs().median()),
                         "median_signed_pct": float(pd.Series(errors).median())})
    return pd.DataFrame(rows)


def state_letters(count):
    return [chr(ord("a") + k) for k in range(count)]


def kit_points(cell, written, arc):
    """Rows and columns of the kit's grid points within a written index with added points."""
    what = f"{cell}: the written index of {written['related_pin']}"
    return (positions(written["index_1"], arc.index_1, what),
            positions(written["index_2"], arc.index_2, what))


def load_index_errors(kit, measurements):
    """Signed error of every written entry at a kit grid point, with its load index."""
    rows = []
    for measured in measurements:
        cell = measured["cell"]
        kit_values = kit_tables(kit, cell)
        arcs = {(arc.related_pin, arc.pin, arc.kind): arc for arc in cell_arcs(kit, cell)}
        for written in measured["arcs"]:
            if written["timing_type"] == "three_state_disable":
                continue
            arc = arcs[(written["related_pin"], written["pin"], written["timing_type"])]
            kit_rows, kit_columns = kit_points(cell, written, arc)
            for table in TABLES:
                reference = kit_values[(arc.related_pin, arc.pin, written["timing_sense"], table)]
                for i, j in arc.grid():
                    own = written[table][kit_rows[i]][kit_columns[j]]
                    rows.append({"cell": cell, "table": table, "load_index": j,
                                 "error_pct": 100.0 * (own - reference[i][j])
                                 / abs(reference[i][j])})
    return pd.DataFrame(rows)


def written_tables(kit, cell, measured):
    """Which side states each written table holds, where, and its error against the kit."""
    kit_values = kit_tables(kit, cell)
    arcs = {(arc.related_pin, arc.pin, arc.kind): arc for arc in cell_arcs(kit, cell)}
    rows = []
    for written in measured["arcs"]:
        pin = written["related_pin"]
        if written["timing_type"] == "three_state_disable":
            continue
        arc = arcs.get((pin, written["pin"], written["timing_type"]))
        if arc is None or "chosen" not in written:
            raise FlowError(f"{cell}: the measurement of {pin} has no record of its chosen states")
        letters = state_letters(len(arc.states))

        kit_rows, kit_columns = kit_points(cell, written, arc)

        for delay, followers in EDGES:
            chosen = [[written["chosen"][delay][a][b] for b in kit_columns] for a in kit_rows]
            held = sorted({k for row in chosen for k in row})
            where = "/".join("".join(letters[k] for k in row) for row in chosen)
            for table in (delay, followers[0]):
                reference = kit_values[(pin, written["pin"], written["timing_sense"], table)]
                errors = [100.0 * (written[table][kit_rows[i]][kit_columns[j]]
                                   - reference[i][j]) / abs(reference[i][j])
                          for i, j in arc.grid()]
                at_corners = [errors[i * len(arc.index_2) + j] for i, j in arc.corners()]
                rows.append({"arc": f"{pin} to {written['pin']}",
                             "sense": written["timing_sense"], "table": table,
                             "states": ", ".join(
                                 f"{letters[k]} ({sum(r.count(k) for r in chosen)})" for k in held),
                             "where": where,
                             "median_abs_pct": float(pd.Series(errors).abs().median()),
                             "median_signed_pct": float(pd.Series(errors).median()),
                             "corners_abs_pct": float(pd.Series(at_corners).abs().median())})
    return pd.DataFrame(rows)


def side_state_report(table, written, cell, output):
    letters = {}
    for arc, group in table.groupby("arc", sort=False):
        letters[arc] = dict(zip(group["state"], state_letters(len(group))))
    lines = [f"# Side states of {cell} against the kit", "",
             "## 1 Side states", "",
             "Each row gives one side state of one arc, simulated at the four corners of the "
             "kit's grid, and the median error of its four tables against the kit's tt tables "
             "of the same timing sense there. The letter names the state in section 2.", "",
             "| arc | letter | side state | sense | median abs % | median signed % |",
             "|---|---|---|---|---|---|"]
    for arc, group in table.groupby("arc", sort=False):
        for _, row in group.iterrows():
            lines.append(f"| {arc} | {letters[arc][row['state']]} | {row['state']} | "
                         f"{row['sense']} | {row['median_abs_pct']:.1f} | "
                         f"{row['median_signed_pct']:.1f} |")
    lines += ["", "## 2 Written tables", "",
              "At each grid point the written delay is that of the slowest state, and the "
              "transition comes from the same state, so one table may hold several states. Each "
              "row gives the states that a written table holds at the kit's 49 grid points, "
              "with the count taken from each, and its error against the kit's tt table over "
              "those points and at the four grid corners.", "",
              "| arc | sense | table | states held (points) | median abs % | median signed % | "
              "median abs % at corners |", "|---|---|---|---|---|---|---|"]
    for _, row in written.iterrows():
        lines.append(f"| {row['arc']} | {row['sense']} | {row['table']} | {row['states']} | "
                     f"{row['median_abs_pct']:.1f} | {row['median_signed_pct']:.1f} | "
                     f"{row['corners_abs_pct']:.1f} |")
    lines += ["", "The map below gives the state of each kit grid point of the delay tables, one "
              "group of letters per input slew from the fastest, loads from the lightest. A "
              "transition table holds the states of its delay table.", "",
              "| arc | sense | table | states by slew row |", "|---|---|---|---|"]
    for _, row in written.iterrows():
        if row["table"].startswith("cell_"):
            lines.append(f"| {row['arc']} | {row['sense']} | {row['table']} | `{row['where']}` |")
    lines += ["", "## 3 Run", "",
              f"The figures come from `jeage side-states {short_name(cell)}`, which simulates "
              "every side state on the extracted netlist with the supplies lumped and reads the "
              f"written tables from `build/measure/tt/{cell}.json`.", ""]
    Path(output).write_text("\n".join(lines))


# ---------------------------------------------------------------------------
# Added index points
# ---------------------------------------------------------------------------

def miss_words(miss):
    if miss is None:
        return "none off the grid"
    share, table, slew, load, interpolated, simulated = miss
    return (f"{share:.2f} of the bound ({table} at {slew * 1e3:.1f} ps and {load * 1e3:.2f} fF, "
            f"{(interpolated - simulated) * 1e3:+.2f} ps)")


def index_point_report(measurements, output, run):
    """The index points each arc gained, and its worst midpoint miss before and after."""
    lines = ["# Index points added to the kit's grids", "",
             "## 1 Rule", "",
             "Each kept side state is simulated on the kit's grid with the midpoint of every "
             "slew and load interval added. Where the bilinear interpolation of the written "
             "table misses a midpoint by more than half the bound of 5 % or 2 ps, whichever is "
             "larger, that midpoint's slew or load becomes an index point. Midpoints along one "
             "axis are judged first, then the centres of cells against the table with those "
             "points. The four delay and transition tables of an arc share one index.", "",
             "## 2 Result", "",
             "The table gives, for each arc, the slews (ps) and loads (fF) added to the kit's "
             "index, and the worst miss over every midpoint off the written grid, as a share of "
             "the bound, before and after.", "",
             "| cell | arc | sense | added slews ps | added loads fF | worst miss before | "
             "worst miss after |", "|---|---|---|---|---|---|---|"]
    for measured in measurements:
        for arc in measured["arcs"]:
            if "added_index_1" not in arc:
                raise FlowError(f"{measured['cell']} {arc['related_pin']}: the measurement "
                                "has no record of added index points")
            if arc["timing_type"] == "three_state_disable":
                lines.append(f"| {short_name(measured['cell'])} | {arc['related_pin']} to "
                             f"{arc['pin']} | {arc['timing_sense']} | none | none | not judged, "
                             "one value per slew at every load | not judged |")
                continue
            slews = ", ".join(f"{x * 1e3:.1f}" for x in arc["added_index_1"]) or "none"
            loads = ", ".join(f"{y * 1e3:.2f}" for y in arc["added_index_2"]) or "none"
            lines.append(f"| {short_name(measured['cell'])} | {arc['related_pin']} to {arc['pin']} "
                         f"| {arc['timing_sense']} | {slews} | {loads} | "
                         f"{miss_words(arc['miss_before'])} | "
                         f"{miss_words(arc['miss_after'])} |")
    lines += ["", "## 3 Run", "",
              f"The figures come from `jeage index-points --config {run}`, which reads the "
              "measurements that `make library` writes under `build/measure/tt/`.", ""]
    Path(output).write_text("\n".join(lines))
