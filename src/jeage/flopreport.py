# ---------------------------------------------------------------------------
# flopreport.py  Report of the scan flip-flop at tt
# ---------------------------------------------------------------------------

import statistics
from pathlib import Path

from .constraints import PULSE, REFINE_ROUNDS, TABLES, kit_constraints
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

def flop_report(kit, data, reference_folder, output, command):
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
    check = data["off_grid"]
    rounds = check["refinement"].get("rounds", [])
    counts = data["counts"]
    rows = constraint_rows(kit, cell, data["constraints"])

    lines = [f"# {short_name(cell)} at tt", "", "## 1 Result", "",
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
    added = sum(found["searches"] for found in rounds)
    lines += ["## 2 Constraints", "",
              f"The run starts from {counts['searches']} searches of at most {counts['trials']} "
              f"transients on the kit's grid. The rounds of section 3 add {added} searches at "
              f"new grid points, and the off-grid checks take {len(check['searches'])} more. "
              "Each table is compared below with the kit's at the kit's grid points, as the "
              "median and the largest error of the table less the kit's.", "",
              "| pin | timing type | table | points | median ps | largest ps |",
              "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['pin']} | {row['timing_type']} | {row['table']} | "
                     f"{row['points']} | {row['median_ps']:+.1f} | {row['largest_ps']:+.1f} |")
    lines += ["", "## 3 Off-grid check", "",
              "Each table is set against a direct bisection at one point off its grid, the "
              "centre of its first cell for a rise table and of its last cell for a fall "
              f"table, within {check['bound_ns'] * 1e3:g} ps. A table that misses gains the "
              "midpoints of that cell and is checked again at the centre of its new cell, for "
              f"at most {REFINE_ROUNDS} rounds, of which this run took {len(rounds)}. A table "
              "that still "
              "misses is left out of the written library and listed in signoff/pending. The "
              "table gives the last check of every table.", "",
              "| pin | timing type | table | point ns | table ns | direct ns | error ps | "
              "verdict |", "|---|---|---|---|---|---|---|---|"]
    for row in check["rows"]:
        point = ", ".join(f"{value:g}" for value in row["point"])
        lines.append(f"| {row['pin']} | {row['timing_type']} | {row['table']} | {point} | "
                     f"{row['table_ns']:.4f} | {row['direct_ns']:.4f} | "
                     f"{row['error_ns'] * 1e3:+.2f} | {'miss' if row['misses'] else 'pass'} |")
    worst = max(check["rows"], key=lambda row: abs(row["error_ns"]))
    lines += ["", f"{check['misses']} of {len(check['rows'])} tables miss. The worst is "
              f"{worst['timing_type']} of {worst['pin']} {worst['table']}, "
              f"{worst['error_ns'] * 1e3:+.2f} ps.", ""]
    if rounds:
        lines += ["The rounds of added points are given below.", "",
                  "| round | groups | searches | check searches |", "|---|---|---|---|"]
        for found in rounds:
            groups = ", ".join(f"{g['timing_type']} of {g['pin']}" for g in found["groups"])
            lines.append(f"| {found['round']} | {groups} | {found['searches']} | "
                         f"{found['check_searches']} |")
        lines.append("")
    lines += ["## 4 Run", "", f"The figures come from `{command}`.", ""]
    Path(output).write_text("\n".join(lines))
    return output
