# ---------------------------------------------------------------------------
# flopreport.py  Report of the scan flip-flop at tt
# ---------------------------------------------------------------------------

import statistics
from pathlib import Path

from .constraintgrid import COMMAND as GRID_COMMAND
from .constraints import PULSE, TABLES, kit_constraints
from .errors import FlowError
from .grid import positions
from .kit import full_name, short_name
from .study import class_medians, constraint_medians, read_reference


# ---------------------------------------------------------------------------
# Constraint tables against the kit
# ---------------------------------------------------------------------------

def kit_errors(ours, kit):
    """Signed errors in ps of every entry of OURS at the kit's grid points."""
    what = f"{ours['timing_type']} of {ours['pin']}"
    rows = positions(ours["index_1"], kit["index_1"], what)
    errors = {}
    for table in TABLES:
        if table not in ours:
            continue
        if ours["timing_type"] == PULSE:
            errors[table] = [(ours[table][a] - kit[table][i]) * 1e3 for i, a in enumerate(rows)]
            continue
        columns = positions(ours["index_2"], kit["index_2"], what)
        errors[table] = [(ours[table][a][b] - kit[table][i][j]) * 1e3
                         for i, a in enumerate(rows) for j, b in enumerate(columns)]
    return errors


def constraint_rows(kit, cell, entries):
    """Per table, the median and the largest error against the kit, in ps."""
    groups = {(group["pin"], group["timing_type"]): group for group in kit_constraints(kit, cell)}
    found = []
    for entry in entries:
        kit_group = groups.get((entry["pin"], entry["timing_type"]))
        if kit_group is None:
            raise FlowError(f"the kit has no {entry['timing_type']} of {entry['pin']}")
        for table, errors in kit_errors(entry, kit_group).items():
            largest = max(errors, key=abs)
            found.append({"pin": entry["pin"], "timing_type": entry["timing_type"],
                          "table": table, "median_ps": statistics.median(errors),
                          "largest_ps": largest, "points": len(errors)})
    return found


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def check_rows(checks):
    """Per corner and table, its check points, misses and worst error, in corner order.
    CHECKS maps each corner to the constraint data of its build."""
    rows = []
    for corner, data in checks.items():
        check = data.get("off_grid")
        if not isinstance(check, dict) or not isinstance(check.get("tables"), list) or (
                not check["tables"] and data.get("constraints")):
            raise FlowError(f"the constraint data of {corner} hold no off-grid check")
        for table in check["tables"]:
            worst = table["worst"]
            rows.append({"corner": corner, "pin": table["pin"],
                         "timing_type": table["timing_type"], "table": table["table"],
                         "points": table["points"], "misses": table["misses"],
                         "kind": "every point" if check["every"] else "centres",
                         "worst_ps": worst["error_ns"] * 1e3, "point": worst["point"]})
    return rows


def flop_report(kit, checks, committed, kink_points, reference_folder, output, command):
    """reports/sdfxtp_1.md from the tt reference run of signoff, the constraint data
    of every corner (CHECKS, tt first), the committed grid and the direct searches
    at the pulse-width points of finding P2 (KINK_POINTS)."""
    data = checks["tt"]
    found = check_rows(checks)
    cell = full_name(data["cell"])
    table = read_reference(reference_folder)
    table = table[table["cell"] == cell]
    timing = table[table["timing_type"] == "rising_edge"]
    if timing.empty:
        raise FlowError(f"{reference_folder}: the reference table has no rising_edge entry of "
                        f"{cell}")
    classes = class_medians(timing)
    overall = timing["error_pct"].abs().median()
    beside = constraint_medians(table).get(cell)
    counts = data["counts"]
    rows = constraint_rows(kit, cell, data["constraints"])

    lines = [f"# {short_name(cell)} at every corner", "", "## 1 Result", "",
             f"CLK to Q of {cell} lies {overall:.2f} % from the kit's tt tables at the median "
             "of its delay and transition entries, the project's per-cell check. Its classes "
             "are given below.", "",
             "| cell_rise % | cell_fall % | rise_transition % | fall_transition % |",
             "|---|---|---|---|",
             "| " + " | ".join(f"{classes[name]:.2f}" for name in
                              ("cell_rise", "cell_fall", "rise_transition",
                               "fall_transition")) + " |", ""]
    if beside is not None:
        lines += [f"The constraint entries that signoff compared lie {beside:.2f} % from the "
                  "kit's at the median. That figure is reported and not gated, since the "
                  "specification bounds the constraints against direct runs.", ""]

    # Grid
    lines += ["## 2 Grid", "",
              "Every corner searches one committed grid, made by the rounds of added points at "
              f"tt and eol_idle (`{GRID_COMMAND}`). The index vectors of each group are given "
              "below in ns.", "", "| pin | timing type | index_1 | index_2 |", "|---|---|---|---|"]
    for (pin, timing_type), (index_1, index_2) in sorted(committed["grid"].items()):
        lines.append(f"| {pin} | {timing_type} | {', '.join(f'{v:g}' for v in index_1)} | "
                     f"{', '.join(f'{v:g}' for v in index_2) if index_2 else ''} |")
    lines += ["", "The rounds that made the grid are given below, with the searches of both "
              "corners, their check points and misses, and the index points that the misses "
              "asked for. Those of every round but the last were added to the grid.",
              "", "| round | searches | check points | misses | points asked for |",
              "|---|---|---|---|---|"]
    for entry in committed["rounds"]:
        lines.append(f"| {entry['number']} | {entry['searches']} | {entry['checks']} | "
                     f"{entry['misses']} | {entry['added']} |")
    kinks = ", ".join(f"{table} at {corner} {slew * 1e3:.2f} ps" for table, corners in
                      sorted(committed["kinks"].items()) for corner, slew in sorted(corners.items()))
    lines += ["", f"The clock slews of the pulse-width kinks are {kinks or 'none'}, each an "
              "index point.", ""]

    # Tables against the kit
    lines += ["## 3 Constraints against the kit", "",
              f"The tt build runs {counts['searches']} grid searches and "
              f"{counts['check_searches']} check searches, of at most {counts['trials']} "
              "transients. Each tt table is compared below with the kit's at the kit's grid "
              "points, as the median and the largest error of the table less the kit's.", "",
              "| pin | timing type | table | points | median ps | largest ps |",
              "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['pin']} | {row['timing_type']} | {row['table']} | "
                     f"{row['points']} | {row['median_ps']:+.1f} | {row['largest_ps']:+.1f} |")

    # Off-grid check
    bound = data["off_grid"]["bound_ns"] * 1e3
    lines += ["", "## 4 Off-grid check", "",
              "Each table is set against a direct bisection off its grid, within "
              f"{bound:g} ps. tt and eol_idle are checked at the centre and the four edge "
              "midpoints of every cell, the other simulated corners at the centre of every "
              "cell, which is a sample, and eol_worst at the same centres against the largest "
              "of the three end-of-life corners' direct searches. A table that misses is left "
              "out of its corner and listed in signoff/pending. The table gives, per corner and "
              "table, the count of check points, the misses and the worst error of the table "
              "less the direct value.", "",
              "| corner | pin | timing type | table | checked at | points | misses | worst ps | "
              "at ns |", "|---|---|---|---|---|---|---|---|---|"]
    for row in found:
        point = ", ".join(f"{value:g}" for value in row["point"])
        lines.append(f"| {row['corner']} | {row['pin']} | {row['timing_type']} | {row['table']} "
                     f"| {row['kind']} | {row['points']} | {row['misses']} | "
                     f"{row['worst_ps']:+.2f} | {point} |")
    missed = [row for row in found if row["misses"]]
    worst = max(found, key=lambda row: abs(row["worst_ps"]))
    lines += ["", f"{len(missed)} of {len(found)} tables miss. The worst is "
              f"{worst['timing_type']} of {worst['pin']} {worst['table']} at {worst['corner']}, "
              f"{worst['worst_ps']:+.2f} ps.", ""]
    empty = [corner for corner, data in checks.items() if not data["off_grid"]["tables"]]
    if empty:
        lines += [f"{', '.join(empty)} holds no constraint table to check, since the corners it "
                  "combines left every table out.", ""]

    # Points of finding P2
    lines += ["## 5 Pulse width at the eol_idle kink", "",
              "Finding P2 of the design review read the eol_idle pulse-width tables across "
              "their kink. The table below gives the searched table on the committed grid, "
              "which the library leaves out where its check misses, and a direct search at the "
              "same clock slews.", "",
              "| table | clock slew ns | table ns | direct ns | error ps |", "|---|---|---|---|---|"]
    for point in kink_points:
        lines.append(f"| {point['table']} | {point['slew']:g} | {point['table_ns']:.4f} | "
                     f"{point['direct_ns']:.4f} | {(point['table_ns'] - point['direct_ns']) * 1e3:+.2f} |")
    lines += ["", "## 6 Run", "", f"The figures come from `{command}`.", ""]
    Path(output).write_text("\n".join(lines))
    return output
