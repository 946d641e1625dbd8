# ---------------------------------------------------------------------------
# ageingreport.py  Aged against fresh delays, and the eol_worst gap
# ---------------------------------------------------------------------------

import statistics
from pathlib import Path

from .errors import FlowError
from .grid import BOUND_NS, bound
from .kit import short_name
from .kitlib import TABLES
from .shiftreport import CALIBRATION
from .worst import point_value

def group_key(arc):
    return (arc["related_pin"], arc["pin"], arc.get("timing_sense"), arc["timing_type"])


def kit_points(arc):
    """Points of the kit's grid, which every corner's table holds."""
    return [(x, y) for x in arc.get("kit_index_1", arc["index_1"])
            for y in arc.get("kit_index_2", arc["index_2"])]


def paired_values(fresh, aged, table):
    """(fresh, aged) values of TABLE at the kit's grid points of every shared group."""
    pairs = []
    aged_arcs = {group_key(arc): arc for arc in aged["arcs"]}
    for arc in fresh["arcs"]:
        other = aged_arcs.get(group_key(arc))
        if other is None:
            raise FlowError(f"{aged['cell']} at {aged['corner']} has no group {group_key(arc)}")
        if table not in arc:
            continue
        for x, y in kit_points(arc):
            pairs.append((point_value(arc, table, x, y), point_value(other, table, x, y)))
    return pairs


def least_squares_ratio(pairs):
    """k of aged = k fresh by least squares on the values themselves."""
    denominator = sum(fresh * fresh for fresh, _ in pairs)
    if not denominator > 0:
        raise FlowError("no fresh value to fit a ratio to")
    return sum(fresh * aged for fresh, aged in pairs) / denominator


def median_ratio(pairs):
    """Median of aged over fresh, over values whose fresh magnitude is at least 2 ps."""
    ratios = [aged / fresh for fresh, aged in pairs if abs(fresh) >= BOUND_NS]
    if not ratios:
        raise FlowError("no fresh value of 2 ps or more to take a ratio of")
    return statistics.median(ratios)


def worst_gaps(worst, most_aged):
    """Per group and delay table, the largest move from the most aged corner to eol_worst."""
    rows = []
    aged_arcs = {group_key(arc): arc for arc in most_aged["arcs"]}
    for arc in worst["arcs"]:
        other = aged_arcs[group_key(arc)]
        for table in ("cell_rise", "cell_fall"):
            if table not in arc:
                continue
            best = None
            for i, x in enumerate(arc["index_1"]):
                for j, y in enumerate(arc["index_2"]):
                    gap = arc[table][i][j] - point_value(other, table, x, y)
                    tolerance = bound(arc[table][i][j])
                    if best is None or abs(gap) / tolerance > abs(best[0]) / best[3]:
                        best = (gap, x, y, tolerance, arc["source"][table][i][j])
            rows.append((group_key(arc), table) + best)
    return rows


def ageing_report(fresh, aged, worst, most_aged, output, command):
    """FRESH: tt measurements; AGED: corner to measurements; WORST and MOST_AGED:
    eol_worst and most aged corner measurements, per cell."""
    lines = ["# Ageing of the tt library", "", "## 1 Result", "",
             f"{CALIBRATION} The tables below compare each aged corner with tt over every "
             "timing group of the cells of the tt library, at the points of the kit's grid, "
             "which every corner's table holds.", "",
             "The first table gives, per arc class and corner, the ratio k of aged to fresh "
             "values fitted by least squares on the values themselves (k = sum aged fresh / "
             "sum fresh squared), and the median of the point ratios over fresh values of 2 ps "
             "or more.", "",
             "| corner | " + " | ".join(f"{table} k | {table} median" for table in TABLES) + " |",
             "|---|" + "---|---|" * len(TABLES)]
    for corner, measurements in aged.items():
        cells = []
        for table in TABLES:
            pairs = [pair for before, after in zip(fresh, measurements)
                     for pair in paired_values(before, after, table)]
            cells += [f"{least_squares_ratio(pairs):.4f}", f"{median_ratio(pairs):.4f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")

    # Per cell, since single-stage and multi-stage cells age apart on falling arcs
    lines += ["The second table gives k of the delays per cell and corner.", "",
              "| cell | corner | cell_rise k | cell_fall k |", "|---|---|---|---|"]
    for position, before in enumerate(fresh):
        for corner, measurements in aged.items():
            values = [f"{least_squares_ratio(paired_values(before, measurements[position], t)):.4f}"
                      for t in ("cell_rise", "cell_fall")]
            lines.append(f"| {short_name(before['cell'])} | {corner} | " + " | ".join(values) + " |")
    lines.append("")

    lines += ["## 2 eol_worst against the most aged netlist", "",
              "eol_worst holds at each point the largest delay of eol_uniform, eol_skewed and "
              "eol_idle, with the transition of the same corner. The table below gives, per "
              "timing group and delay table, the point where eol_worst lies furthest from the "
              "most aged corner of the cell, relative to the tolerance of 5 % or 2 ps, and the "
              "corner that eol_worst takes there.", "",
              "| cell | group | table | most aged | gap ps | slew ns | load pF | tolerance ps | "
              "from |", "|---|---|---|---|---|---|---|---|---|"]
    over = []
    for cell_worst, (corner, cell_aged) in zip(worst, most_aged):
        for key, table, gap, x, y, tolerance, source in worst_gaps(cell_worst, cell_aged):
            label = f"{key[0]} to {key[1]} {key[2]}"
            lines.append(f"| {short_name(cell_worst['cell'])} | {label} | {table} | {corner} | "
                         f"{1e3 * gap:+.2f} | {x:g} | {y:g} | {1e3 * tolerance:.2f} | {source} |")
            if abs(gap) > tolerance:
                over.append(f"{short_name(cell_worst['cell'])} {label} {table}")
    lines.append("")
    if over:
        lines += [f"The gap exceeds the tolerance on {len(over)} of them: {', '.join(over)}. "
                  "No single netlist reproduces these tables, which is why eol_worst stands "
                  "on its equality test and its tool reads, not on signoff.", ""]
    else:
        lines += ["Every gap lies within the tolerance.", ""]
    lines += ["## 3 Run", "",
              f"The figures come from `{command}`, after `make release` and `jeage worst`.", ""]
    Path(output).write_text("\n".join(lines))
    return output
