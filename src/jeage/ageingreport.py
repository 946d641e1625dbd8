# ---------------------------------------------------------------------------
# ageingreport.py  Aged against fresh delays, and the eol_worst gap
# ---------------------------------------------------------------------------

import statistics
from pathlib import Path

from .errors import FlowError
from .grid import BOUND_NS
from .kit import short_name
from .kitlib import TABLES
from .shiftreport import CALIBRATION
from .worst import Gap, corner_gaps, netlist_gaps, point_value, reference_corner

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


def gap_cells(gap):
    return f"{gap.share:.2f} | {1e3 * gap.gap:+.2f} | {gap.slew:g}, {gap.load:g}"


def gap_section(worst, eol):
    """Section 2 of the report: eol_worst of each cell against each eol netlist."""
    if not worst or len(worst) != len(eol):
        raise FlowError(f"{len(worst)} eol_worst measurements against eol corners of "
                        f"{len(eol)} cells")
    corners = worst[0]["combines"]
    lines = ["## 2 eol_worst against each eol netlist", "",
             "eol_worst holds at each point the largest delay of eol_uniform, eol_skewed and "
             "eol_idle, with the transition of the same corner. Signoff simulates one netlist "
             "per cell and corner, so `jeage worst` gives eol_worst, per cell, the netlist of "
             "the combined corner whose largest share below is least, and signoff's arcs "
             "check judges eol_worst on it. The first table gives, for each "
             "timing table and each eol corner, the largest gap between eol_worst and that "
             "corner as a share of the tolerance of 5 % or 2 ps, the gap in ps and the point "
             "(slew in ns, load in pF) where it lies. A share above 1 marks a table that the "
             "corner's netlist misses. The gaps set table against table at the points of "
             "eol_worst, so signoff's own misses between grid points come on top of them.", "",
             "| cell | group | table | " + " | ".join(f"{name} share | gap ps | at"
                                                  for name in corners) + " |",
             "|---|---|---|" + "---|---|---|" * len(corners)]
    summary = ["The second table states for each cell and eol netlist whether the netlist "
               "reproduces every table of eol_worst within the tolerance, with its worst table.",
               "", "| cell | netlist | tables past tolerance | worst table | share | reproduces |",
               "|---|---|---|---|---|---|"]
    unmatched, matched = [], []
    for cell_worst, cell_eol in zip(worst, eol):
        cell = short_name(cell_worst["cell"])
        if cell_worst["combines"] != corners:
            raise FlowError(f"eol_worst of {cell} combines {cell_worst['combines']}, "
                            f"not {corners}")
        gaps = netlist_gaps(cell_worst, cell_eol)
        for row in zip(*(gaps[name] for name in corners)):
            group = row[0].group
            lines.append(f"| {cell} | {group[0]} to {group[1]} {group[2]} | {row[0].table} | "
                         + " | ".join(gap_cells(gap) for gap in row) + " |")

        # Each netlist's worst table and its verdict
        reproducing = []
        for name in corners:
            misses = sum(gap.exceeds for gap in gaps[name])
            largest = max(gaps[name], key=lambda gap: gap.share)
            summary.append(f"| {cell} | {name} | {misses} of {len(gaps[name])} | "
                           f"{largest.place()} | {largest.share:.2f} | "
                           f"{'no' if misses else 'yes'} |")
            if not misses:
                reproducing.append(name)
        if reproducing:
            names = (", ".join(reproducing[:-1]) + " and " if len(reproducing) > 1 else "")
            matched.append(f"Within the tolerance, {cell} is reproduced by its "
                           f"{names}{reproducing[-1]} netlist"
                           f"{'s' if len(reproducing) > 1 else ''}.")
        else:
            unmatched.append(cell)
    lines += [""] + summary + [""]

    if unmatched:
        lines.append(f"None of the eol netlists reproduces every table of {', '.join(unmatched)} "
                     "within the tolerance, so signoff's arcs check of eol_worst is expected "
                     "to miss on that cell, which then leaves the corner.")
    else:
        lines.append("Every cell has an eol netlist that reproduces all its eol_worst tables "
                     "within the tolerance, so eol_worst can stand on signoff's arcs check.")
    return lines + matched + [""]


# ---------------------------------------------------------------------------
# Flip-flops
# ---------------------------------------------------------------------------

CONSTRAINT_KINDS = (("setup", "setup_rising"), ("hold", "hold_rising"),
                    ("pulse width", "min_pulse_width"))


def flat(rows):
    """The values of a one or two axis table, row by row."""
    return [v for row in rows for v in row] if rows and isinstance(rows[0], list) else list(rows)


def constraint_pairs(fresh, aged, timing_type, left_out=None):
    """(fresh, aged) values of every constraint table of TIMING_TYPE at every point.

    Each aged corner searches the tt grid, so the two must share their groups
    and index vectors. A table that the aged corner left out after its
    off-grid check is named in LEFT_OUT and not paired.
    """
    left_out = [] if left_out is None else left_out
    def groups(measured):
        found = {(e["pin"], e["timing_type"]): e for e in measured.get("constraints", [])
                 if e["timing_type"] == timing_type}
        if not found:
            raise FlowError(f"{measured['cell']} at {measured['corner']} has no "
                            f"{timing_type} group")
        return found

    before, after = groups(fresh), groups(aged)
    if sorted(before) != sorted(after):
        raise FlowError(f"{aged['cell']}: {aged['corner']} and {fresh['corner']} hold other "
                        f"{timing_type} groups")
    pairs = []
    for key, entry in before.items():
        other = after[key]
        for axis in ("index_1", "index_2"):
            if entry.get(axis) != other.get(axis):
                raise FlowError(f"{aged['cell']} {timing_type} of {key[0]}: {aged['corner']} "
                                f"has another {axis} than {fresh['corner']}")
        for table in ("rise_constraint", "fall_constraint"):
            if table in other and table not in entry:
                raise FlowError(f"{aged['cell']} {timing_type} of {key[0]}: {table} stands "
                                f"at {aged['corner']} and not at {fresh['corner']}")
            if table not in entry:
                continue
            if table not in other:
                left_out.append(f"{timing_type} of {key[0]} {table}")
                continue
            pairs += list(zip(flat(entry[table]), flat(other[table])))
    return pairs


def mean_difference_ps(pairs):
    if not pairs:
        raise FlowError("no pair of values to take a difference of")
    return 1e3 * sum(aged - fresh for fresh, aged in pairs) / len(pairs)


def flop_section(fresh, aged, number):
    """Aged against fresh CLK to Q, setup, hold and pulse width of each flip-flop."""
    flops = [(k, before) for k, before in enumerate(fresh) if before.get("constraints")]
    if not flops:
        return []
    lines = [f"## {number} Flip-flops", "",
             "Each aged corner of a flip-flop searches its constraints on the tt grid, added "
             "points included, with each bracket started at the tt value. The table gives per "
             "corner the ratio k of aged to fresh values by least squares on the values "
             "themselves, over the kit's grid points for CLK to Q and over every point of "
             "every constraint table. Setup and hold lie near zero and change sign across the "
             "grid, so the mean change in ps is given beside each k.", "",
             "| cell | corner | CLK to Q cell_rise k | CLK to Q cell_fall k | "
             + " | ".join(f"{name} k | {name} mean change ps" for name, _ in CONSTRAINT_KINDS)
             + " |", "|---|---|---|---|" + "---|---|" * len(CONSTRAINT_KINDS)]
    notes = []
    for position, before in flops:
        for corner, measurements in aged.items():
            after = measurements[position]
            cells = [f"{least_squares_ratio(paired_values(before, after, t)):.4f}"
                     for t in ("cell_rise", "cell_fall")]
            left_out = []
            for _, timing_type in CONSTRAINT_KINDS:
                pairs = constraint_pairs(before, after, timing_type, left_out)
                cells += [f"{least_squares_ratio(pairs):.4f}", f"{mean_difference_ps(pairs):+.2f}"]
            lines.append(f"| {short_name(before['cell'])} | {corner} | " + " | ".join(cells) + " |")
            if left_out:
                notes.append(f"At {corner}, {short_name(before['cell'])} leaves out "
                             f"{' and '.join(left_out)}, so its figures there hold the "
                             "other tables.")
    return lines + [""] + (notes + [""] if notes else [])


def constraint_gaps(worst, eol):
    """Per constraint table of a combined flip-flop, the largest gap in ps between it
    and each combined corner's table, with the point; tables that either side left
    out are not compared."""
    rows = []
    for entry in worst.get("constraints", []):
        for name, measured in eol.items():
            other = next((e for e in measured.get("constraints", []) if
                          (e["pin"], e["timing_type"]) == (entry["pin"], entry["timing_type"])),
                         None)
            if other is None or other.get("index_1") != entry.get("index_1") \
                    or other.get("index_2") != entry.get("index_2"):
                raise FlowError(f"{worst['cell']} {entry['timing_type']} of {entry['pin']}: "
                                f"{name} holds no table on the grid of eol_worst")
            for table in ("rise_constraint", "fall_constraint"):
                if table not in entry or table not in other:
                    continue
                ours, theirs = flat(entry[table]), flat(other[table])
                gaps = [(abs(a - b), a - b, k) for k, (a, b) in enumerate(zip(ours, theirs))]
                size, gap, k = max(gaps, key=lambda item: (item[0], -item[2]))
                columns = len(entry.get("index_2") or [None])
                point = [entry["index_1"][k // columns]] + (
                    [entry["index_2"][k % columns]] if entry.get("index_2") else [])
                rows.append({"corner": name, "pin": entry["pin"],
                             "timing_type": entry["timing_type"], "table": table,
                             "gap_ps": gap * 1e3, "point": point})
    return rows


def flop_gap_section(worst, eol, number):
    """The flip-flops' eol_worst constraint tables against the netlist each is signed
    off on, beside its CLK to Q gaps."""
    lines = []
    for cell_worst, cell_eol in zip(worst, eol):
        if not cell_worst.get("constraints"):
            continue
        name, share = reference_corner(cell_worst, cell_eol)
        cell = short_name(cell_worst["cell"])
        clock = [gap for gap in netlist_gaps(cell_worst, cell_eol)[name]]
        largest = max(clock, key=lambda gap: gap.share)
        rows = [row for row in constraint_gaps(cell_worst, {name: cell_eol[name]})]
        lines += [f"## {number} Flip-flop constraints of eol_worst", "",
                  f"eol_worst of {cell} is signed off on its {name} netlist, whose CLK to Q "
                  f"tables lie within {share:.2f} of the tolerance (the worst, "
                  f"{largest.place()}, {largest.gap * 1e3:+.2f} ps). signoff does not judge "
                  "the constraint tables of a combined corner against that netlist, so the "
                  f"table below sets each constraint table of eol_worst against {name}'s at "
                  "every grid point and gives the largest gap (eol_worst less "
                  f"{name}) and its point in ns. eol_worst's own check at every cell centre "
                  "against the largest of the three corners' direct searches stands in "
                  "reports/sdfxtp_1.md.", "",
                  "| pin | timing type | table | largest gap ps | at ns |", "|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row['pin']} | {row['timing_type']} | {row['table']} | "
                         f"{row['gap_ps']:+.2f} | {', '.join(f'{v:g}' for v in row['point'])} |")
        lines.append("")
    return lines


def ageing_report(fresh, aged, worst, eol, output, command):
    """FRESH: tt measurements; AGED: corner to measurements; WORST: eol_worst
    measurements; EOL: per cell, the eol corners' measurements by corner."""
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

    lines += gap_section(worst, eol)
    flops = flop_section(fresh, dict(aged, eol_worst=worst), 3)
    lines += flops
    gaps = flop_gap_section(worst, eol, 4 if flops else 3)
    lines += gaps
    lines += [f"## {3 + bool(flops) + bool(gaps)} Run", "",
              f"The figures come from `{command}`, after `make release` and `jeage worst`.", ""]
    Path(output).write_text("\n".join(lines))
    return output
