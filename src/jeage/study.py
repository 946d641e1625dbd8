# ---------------------------------------------------------------------------
# study.py  Supply treatment study and kit error reports
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pandas as pd

from .characterise import (arc_job, cell_arcs, cell_ports, characterise, job_values, run_jobs,
                           slew_limits, write_measurement)
from .errors import FlowError
from .extract import MODES, extract_cell
from .kit import full_name, short_name
from .kitlib import TABLES, kit_tables
from .liberty import write_cell_library
from .logic import describe_state

STUDY_CELLS = ("nor3_4", "a221oi_1")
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
    table = pd.read_csv(path)
    needed = {"cell", "arc", "table", "own_ps", "kit_ps"}
    if not needed <= set(table.columns):
        raise FlowError(f"{path} lacks the columns {sorted(needed - set(table.columns))}")
    if table.empty:
        raise FlowError(f"{path} holds no entry")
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


def cell_medians(table):
    return table.groupby("cell")["error_pct"].apply(lambda e: e.abs().median()).to_dict()


def class_medians(table):
    medians = table.groupby("table")["error_pct"].apply(lambda e: e.abs().median()).to_dict()
    missing = [name for name in TABLES if name not in medians]
    if missing:
        raise FlowError(f"reference table has no entry of {', '.join(missing)}")
    return {name: medians[name] for name in TABLES}


def extraction_report(build, output):
    rows = []
    for mode in MODES:
        folder = Path(build) / "signoff" / f"extraction-{mode}"
        overall = read_figure(folder, "kit_median_error_tt_extracted_pct")
        per_cell = cell_medians(read_reference(folder))
        rows.append((mode, overall, per_cell))
    cells = sorted({cell for _, _, per_cell in rows for cell in per_cell})

    lines = ["# Supply treatment of the resistance extraction", "",
             "## 1 Result", "",
             "The table gives the median error of every delay and transition entry against the "
             "kit's tt tables, for each supply treatment of the Magic extraction. The overall "
             "figure is the reference check's own; the cell columns are medians of the same "
             "check's per-entry errors. The flow uses the treatment marked as chosen.", "",
             "| treatment | overall % | " + " | ".join(f"{c} %" for c in cells) + " |",
             "|---|---|" + "---|" * len(cells)]
    for mode, overall, per_cell in rows:
        chosen = " (chosen)" if mode == "signal" else ""
        lines.append(f"| {MODE_WORDS[mode]}{chosen} | {overall:.2f} | "
                     + " | ".join(f"{per_cell.get(c, float('nan')):.2f}" for c in cells) + " |")
    lines += ["", "## 2 Run", "",
              "The figures come from `make extraction-study`, which extracts both cells three "
              "times, characterises each netlist at tt and runs "
              "`signoff run signoff/extraction.toml --only reference -D mode=NAME` on each.", ""]
    Path(output).write_text("\n".join(lines))
    return rows


# ---------------------------------------------------------------------------
# Error histograms
# ---------------------------------------------------------------------------

def histogram_report(signoff_folder, run_name, output, figure):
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
             "error, and the specification bounds each at 10 %.", "",
             "| arc class | entries | median abs error % |", "|---|---|---|"]
    for name in TABLES:
        count = int((table["table"] == name).sum())
        lines.append(f"| {name} | {count} | {medians[name]:.2f} |")
    lines += ["", f"![errors]({Path(figure).name})", "", "## 2 Run", "",
              f"The per-entry errors are those that `signoff run {run_name}` wrote to "
              "models/reference.tt.csv, drawn by `jeage histograms`.", ""]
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
                    reference = kit_values[(arc.related_pin, table)][i][j]
                    errors.append(100.0 * (values[table] - reference) / abs(reference))
            delays = [values["cell_rise"] + values["cell_fall"] for values in points]
            rows.append({"pin": arc.related_pin, "state": describe_state(state),
                         "median_abs_pct": float(pd.Series(errors).abs().median()),
                         "median_signed_pct": float(pd.Series(errors).median()),
                         "delay_sum_ns": sum(delays)})
    return pd.DataFrame(rows)


def side_state_report(table, cell, output):
    lines = [f"# Side states of {cell} against the kit", "",
             "## 1 Result", "",
             "Each row gives one side state of one related pin, simulated at the four corners "
             "of the kit's grid, and the median error of its four tables against the kit's tt "
             "tables there. The slowest state of each pin, which the written tables hold, is "
             "the one with the largest delay sum.", "",
             "| pin | side state | median abs % | median signed % | slowest |", "|---|---|---|---|---|"]
    for pin, group in table.groupby("pin", sort=True):
        slowest = group["delay_sum_ns"].idxmax()
        for index, row in group.iterrows():
            mark = "yes" if index == slowest else ""
            lines.append(f"| {pin} | {row['state']} | {row['median_abs_pct']:.1f} | "
                         f"{row['median_signed_pct']:.1f} | {mark} |")
    lines += ["", "## 2 Run", "",
              f"The figures come from `jeage side-states {short_name(cell)}` on the extracted netlist with "
              "the supplies lumped.", ""]
    Path(output).write_text("\n".join(lines))
