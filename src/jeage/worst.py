# ---------------------------------------------------------------------------
# worst.py  Per-point maximum of the end-of-life corners
# ---------------------------------------------------------------------------

import copy
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .characterise import slowest
from .errors import FlowError
from .grid import bound_share
from .kitlib import POWER_TABLES, TABLES, attribute
from .liberty import parse_library_file

DELAY_EDGES   = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
CAPACITANCES  = ("capacitance", "rise_capacitance", "fall_capacitance")

# Values read from a measurement's fine table carry more decimals than the ten
# of a written one, so equal values are compared with this tolerance
RELATIVE_TOLERANCE  = 1e-6
ABSOLUTE_TOLERANCE  = 1e-9


def arc_key(arc):
    return (arc["related_pin"], arc["pin"], arc.get("timing_sense"), arc["timing_type"])


def same_index(a, b):
    """Equal index values; None stands for the one column of a one-axis table."""
    if a is None or b is None:
        return a is b
    return math.isclose(a, b, rel_tol=1e-9)


def grid_value(index_1, index_2, values, x, y):
    """The value at index values X and Y, or None where the table lacks that point."""
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            if same_index(slew, x) and same_index(load, y):
                return values[i][j]
    return None


def point_value(arc, table, x, y):
    """A table value at index values X and Y, from the written table or the fine one."""
    for source in (arc, arc.get("fine")):
        if source is None or table not in source:
            continue
        found = grid_value(source["index_1"], source["index_2"], source[table], x, y)
        if found is not None:
            return found
    raise FlowError(f"{arc['related_pin']} to {arc['pin']}: no {table} value at "
                    f"({x:g}, {y:g}) in the written or the fine table")


def worst_arc(arcs, corners):
    """One timing group holding, at each point, the largest delay of ARCS (one per
    corner) with the transition of the same corner."""
    first = arcs[0]
    index_1 = sorted(set().union(*(arc["index_1"] for arc in arcs)))
    index_2 = sorted(set().union(*(arc["index_2"] for arc in arcs)))
    worst = {key: copy.deepcopy(value) for key, value in first.items()
             if key not in ("fine", "chosen", "states", "miss_before", "miss_after")}
    worst.update(index_1=index_1, index_2=index_2, source={})
    for delay, transition in DELAY_EDGES:
        if delay not in first:
            continue
        worst[delay] = [[None] * len(index_2) for _ in index_1]
        if transition in first:
            worst[transition] = [[None] * len(index_2) for _ in index_1]
        worst["source"][delay] = [[None] * len(index_2) for _ in index_1]
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                candidates = [(point_value(arc, delay, x, y),
                               point_value(arc, transition, x, y) if transition in arc else None)
                              for arc in arcs]
                best = slowest(candidates)
                worst[delay][i][j] = candidates[best][0]
                if transition in first:
                    worst[transition][i][j] = candidates[best][1]
                worst["source"][delay][i][j] = corners[best]
    return worst


def worst_measurement(measurements, corners, name):
    """The measurement of corner NAME from those of CORNERS, one per corner, same cell."""
    if len(measurements) != len(corners) or not measurements:
        raise FlowError(f"{name}: {len(measurements)} measurements for corners {corners}")
    cells = {measured["cell"] for measured in measurements}
    if len(cells) != 1:
        raise FlowError(f"{name}: measurements of several cells {sorted(cells)}")
    first = measurements[0]

    # Timing groups, matched by pins, sense and type
    keys = [arc_key(arc) for arc in first["arcs"]]
    for corner, measured in zip(corners, measurements):
        if sorted(arc_key(arc) for arc in measured["arcs"]) != sorted(keys):
            raise FlowError(f"{name}: corner {corner} has other timing groups than {corners[0]}")
    arcs = []
    for key in keys:
        group = [next(arc for arc in measured["arcs"] if arc_key(arc) == key)
                 for measured in measurements]
        arcs.append(worst_arc(group, corners))

    # Power, leakage and pin capacitance take the largest of the corners
    def largest(what, read):
        found = []
        for corner, measured in zip(corners, measurements):
            try:
                found.append(read(measured))
            except (KeyError, IndexError, StopIteration):
                raise FlowError(f"{name}: corner {corner} has no {what}") from None
        return max(found)

    def power_entry(measured, pins_of):
        return next(p for p in measured["power"] if (p["related_pin"], p["pin"]) == pins_of)

    power = []
    for entry in first["power"]:
        pins_of = (entry["related_pin"], entry["pin"])
        merged = copy.deepcopy(entry)
        for table in ("rise_power", "fall_power"):
            merged[table] = [[largest(f"{table} of {pins_of[0]} to {pins_of[1]} at ({i}, {j})",
                                      lambda m, i=i, j=j, t=table: power_entry(m, pins_of)[t][i][j])
                              for j in range(len(row))]
                             for i, row in enumerate(entry[table])]
        power.append(merged)
    leakage = {state: largest(f"leakage state {state}", lambda m, s=state: m["leakage"][s])
               for state in first["leakage"]}
    pins = copy.deepcopy(first["pins"])
    for pin, values in pins.items():
        for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
            if key in values:
                values[key] = largest(f"{key} of pin {pin}",
                                      lambda m, p=pin, k=key: m["pins"][p][k])
    combined = {"cell": first["cell"], "corner": name, "netlist": None,
                "combines": list(corners), "pins": pins, "arcs": arcs, "power": power,
                "leakage": leakage}
    if "ff" in first:
        combined.update(storage_entries(measurements, corners, name))
    return combined


# ---------------------------------------------------------------------------
# Flip-flops: input power, storage groups and constraints
# ---------------------------------------------------------------------------

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
STORAGE_GROUPS    = ("ff", "test_cell")


def largest_table(tables, where):
    """The per-point largest of equally shaped TABLES (lists or lists of lists), and
    the position of the table it came from at each point."""
    def shape(table):
        return [len(row) for row in table] if table and isinstance(table[0], list) else len(table)

    if not tables:
        raise FlowError(f"{where}: no table to take the largest of")
    if any(shape(table) != shape(tables[0]) for table in tables):
        raise FlowError(f"{where}: the corners' tables differ in shape")
    if isinstance(tables[0][0], list):
        picked = [[largest_value([table[i][j] for table in tables], where)
                   for j in range(len(tables[0][i]))] for i in range(len(tables[0]))]
        return ([[value for value, _ in row] for row in picked],
                [[k for _, k in row] for row in picked])
    picked = [largest_value([table[i] for table in tables], where)
              for i in range(len(tables[0]))]
    return [value for value, _ in picked], [k for _, k in picked]


def largest_value(values, where):
    """The largest of VALUES and its position; the first wins a tie."""
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise FlowError(f"{where}: {value!r} is not a finite number")
    best = max(range(len(values)), key=lambda k: (values[k], -k))
    return values[best], best


def same_axes(entries, keys, where):
    for key in keys:
        found = [entry.get(key) for entry in entries]
        if any(value != found[0] for value in found):
            raise FlowError(f"{where}: the corners' {key} differ")


def worst_constraints(groups, corners, name):
    """Constraint groups holding, at each point, the largest value of the corners.

    A larger setup and a larger hold are both the more pessimistic, as is a
    longer minimum pulse width. Every corner must hold the same groups and
    index vectors, since a table is searched on the tt grid at every aged
    corner. A table that some corner left out after its off-grid check has no
    maximum, so it is left out too, and returned with the corners that lack
    it as (pin, timing type, table, corners).
    """
    def key_of(entry):
        return (entry["related_pin"], entry["pin"], entry["timing_type"])

    keys = [key_of(entry) for entry in groups[0]]
    for corner, entries in zip(corners, groups):
        if sorted(key_of(entry) for entry in entries) != sorted(keys):
            raise FlowError(f"{name}: corner {corner} has other constraint groups than "
                            f"{corners[0]}")
    found, dropped = [], []
    for key in keys:
        members = [next(entry for entry in entries if key_of(entry) == key) for entries in groups]
        where = f"{name}: {key[2]} of {key[1]}"
        same_axes(members, ("index_1", "index_2", "violation_delay_degrade_pct"), where)
        held = [table for table in CONSTRAINT_TABLES if any(table in entry for entry in members)]
        if not held:
            raise FlowError(f"{where}: no constraint table")
        tables = []
        for table in held:
            lacking = [corner for corner, entry in zip(corners, members) if table not in entry]
            if lacking:
                dropped.append((key[1], key[2], table, lacking))
            else:
                tables.append(table)
        if not tables:
            continue
        worst = {item: copy.deepcopy(value) for item, value in members[0].items()
                 if item not in ("by_state", "chosen", "states") + CONSTRAINT_TABLES}
        worst["source"] = {}
        for table in tables:
            values, positions = largest_table([entry[table] for entry in members],
                                              f"{where} {table}")
            worst[table] = values
            worst["source"][table] = ([[corners[k] for k in row] for row in positions]
                                      if isinstance(positions[0], list)
                                      else [corners[k] for k in positions])
        found.append(worst)
    return found, dropped


def storage_entries(measurements, corners, name):
    """ff, test_cell, input power and constraints of a combined flip-flop."""
    first = measurements[0]
    found = {}
    for key in STORAGE_GROUPS:
        for corner, measured in zip(corners, measurements):
            if measured.get(key) != first.get(key):
                raise FlowError(f"{name}: corner {corner} has another {key} group than "
                                f"{corners[0]}")
        found[key] = copy.deepcopy(first[key])

    # Input power, pin by pin
    powers = []
    for entry in first.get("input_power", []):
        members = []
        for corner, measured in zip(corners, measurements):
            match = [p for p in measured.get("input_power", []) if p["pin"] == entry["pin"]]
            if len(match) != 1:
                raise FlowError(f"{name}: corner {corner} has {len(match)} input power "
                                f"entries of {entry['pin']}")
            members.append(match[0])
        where = f"{name}: input power of {entry['pin']}"
        same_axes(members, ("index_1",), where)
        merged = copy.deepcopy(entry)
        for table in ("rise_power", "fall_power"):
            merged[table], _ = largest_table([m[table] for m in members], f"{where} {table}")
        powers.append(merged)
    found["input_power"] = powers
    found["constraints"], dropped = worst_constraints(
        [m.get("constraints", []) for m in measurements], corners, name)
    found["left_out_constraints"] = [{"pin": pin, "timing_type": timing_type, "table": table,
                                      "lacking": lacking}
                                     for pin, timing_type, table, lacking in dropped]
    return found


# ---------------------------------------------------------------------------
# eol_worst against the netlist of each corner it combines
# ---------------------------------------------------------------------------

@dataclass
class Gap:
    corner: str
    group: tuple
    table: str
    slew: float
    load: float
    worst: float
    value: float

    @property
    def gap(self):
        return self.worst - self.value

    @property
    def share(self):
        return bound_share(self.gap, self.worst)

    @property
    def exceeds(self):
        return self.share > 1

    def place(self):
        return f"{self.group[0]} to {self.group[1]} {self.group[2]} {self.table}"


def corner_gaps(worst, corner):
    """Per timing group and table of WORST, the point of the largest gap to CORNER's
    measurement as a share of the tolerance."""
    name = corner["corner"]
    if corner["cell"] != worst["cell"]:
        raise FlowError(f"{name} measurement of {corner['cell']} set against eol_worst of "
                        f"{worst['cell']}")
    groups = {arc_key(arc): arc for arc in corner["arcs"]}
    gaps = []
    for arc in worst["arcs"]:
        key = arc_key(arc)
        if key not in groups:
            raise FlowError(f"{worst['cell']} at {name} has no group {key}")
        for table in TABLES:
            if table not in arc:
                continue
            largest = None
            for i, x in enumerate(arc["index_1"]):
                for j, y in enumerate(arc["index_2"]):
                    found = Gap(name, key, table, x, y, arc[table][i][j],
                                point_value(groups[key], table, x, y))
                    if largest is None or found.share > largest.share:
                        largest = found
            gaps.append(largest)
    if not gaps:
        raise FlowError(f"eol_worst of {worst['cell']} holds no timing table")
    return gaps


def netlist_gaps(worst, eol):
    """corner_gaps of WORST against each corner that it combines, keyed by corner.
    EOL maps a corner's name to its measurement of the cell."""
    missing = [name for name in worst["combines"] if name not in eol]
    if missing:
        raise FlowError(f"no {', '.join(missing)} measurement of {worst['cell']} to set "
                        "against eol_worst")
    return {name: corner_gaps(worst, eol[name]) for name in worst["combines"]}

def reference_corner(worst, eol):
    """The combined corner whose tables lie closest to every table of WORST, as
    (name, largest share of the tolerance); the first of equals in combine order."""
    gaps = netlist_gaps(worst, eol)
    best = None
    for name in worst["combines"]:
        share = max(gap.share for gap in gaps[name])
        if best is None or share < best[1]:
            best = (name, share)
    return best


# ---------------------------------------------------------------------------
# Checks of a written eol_worst library
# ---------------------------------------------------------------------------

def matches(value, expected):
    return math.isclose(value, expected, rel_tol=RELATIVE_TOLERANCE, abs_tol=ABSOLUTE_TOLERANCE)


def number(value, where):
    """VALUE as a finite float; WHERE names it in an error."""
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(found):
        raise FlowError(f"{where}: {value!r} is not a finite number")
    return found


def group_name(group):
    return str(group.args[0]).strip('"')


def text_attribute(group, name, where):
    for item in group.attributes:
        if item.name == name:
            value = item.value.value if hasattr(item.value, "value") else item.value
            return str(value).strip('"')
    raise FlowError(f"{where} has no {name}")


def number_attribute(group, name, where):
    for item in group.attributes:
        if item.name == name:
            return number(item.value, f"{where} {name}")
    raise FlowError(f"{where} has no {name}")


def numbers(text, where):
    return [number(value, where) for value in str(text).strip('"').split(",")]


def table_values(table, where, one_axis=False):
    """(index_1, index_2, values) of a table group, every value a number.

    With ONE_AXIS, a table without index_2 is read as one column whose index_2
    is [None], as a flip-flop's input power and pulse width tables are.
    """
    found = {item.name: item.value for item in table.attributes}
    needed = ("index_1", "values") if one_axis else ("index_1", "index_2", "values")
    for name in needed:
        if name not in found:
            raise FlowError(f"{where} has no {name}")
    index_1 = numbers(found["index_1"][0], f"{where} index_1")
    values = [numbers(row, f"{where} values") for row in found["values"]]
    if "index_2" in found:
        index_2 = numbers(found["index_2"][0], f"{where} index_2")
    elif len(values) == 1:
        index_2, values = [None], [[value] for value in values[0]]
    else:
        raise FlowError(f"{where}: {len(values)} rows of values on one index")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise FlowError(f"{where}: values do not fill its {len(index_1)} by {len(index_2)} index")
    return index_1, index_2, values


def library_tables(path):
    """Delay and transition tables of every cell of a Liberty file, keyed by
    (cell, related pin, pin, timing sense, timing type, table)."""
    library = parse_library_file(path)
    tables = {}
    for cell in library.get_groups("cell"):
        name = group_name(cell)
        for pin in cell.get_groups("pin"):
            output = group_name(pin)
            for timing in pin.get_groups("timing"):
                key = (name, attribute(timing, "related_pin"), output,
                       attribute(timing, "timing_sense", "non_unate"),
                       attribute(timing, "timing_type", "combinational"))
                for table in timing.groups:
                    if table.group_name not in TABLES:
                        continue
                    tables[key + (table.group_name,)] = table_values(
                        table, f"{path}: {key} {table.group_name}")
    if not tables:
        raise FlowError(f"{path} holds no timing table")
    return tables


def corner_value(tables, fine, key, x, y):
    """A corner's value at (X, Y): from its written table where it has the point,
    else from the fine table of its measurement."""
    if key not in tables:
        raise FlowError(f"no table {key}")
    found = grid_value(*tables[key], x, y)
    if found is not None:
        return found
    if fine is None:
        raise FlowError(f"{key}: no value at ({x:g}, {y:g}) and no measurement to read it from")
    return fine(key, x, y)


def worst_problems(worst, corners, fines=None):
    """Points where a table of WORST (as library_tables gives) is not the largest delay
    of CORNERS (a list of such dicts), or where its transition is not that corner's.

    FINES, one per corner, reads a value at a point that the corner's written
    table does not hold.
    """
    fines = fines or [None] * len(corners)
    problems = []
    delays = [key for key in worst if key[-1] in ("cell_rise", "cell_fall")]
    if not delays:
        raise FlowError("the eol_worst library holds no delay table")
    for key in delays:
        transition = key[:-1] + ("rise_transition" if key[-1] == "cell_rise" else "fall_transition",)
        index_1, index_2, values = worst[key]
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                found = [corner_value(c, f, key, x, y) for c, f in zip(corners, fines)]
                best = slowest([(value, None) for value in found])
                if not matches(values[i][j], found[best]):
                    problems.append(f"{key}: {values[i][j]:g} at ({x:g}, {y:g}) against the "
                                    f"largest {found[best]:g}")
                    continue
                if transition in worst:
                    expected = corner_value(corners[best], fines[best], transition, x, y)
                    got = worst[transition][2][i][j]
                    if not matches(got, expected):
                        problems.append(f"{transition}: {got:g} at ({x:g}, {y:g}) against "
                                        f"{expected:g} of the corner with the largest delay")
    return problems


def measurement_reader(measured):
    """A reader of a measurement's written or fine value at a point, by table key."""
    def read(key, x, y):
        _, related, pin, sense, timing_type, table = key
        for arc in measured["arcs"]:
            if (arc["related_pin"], arc["pin"], arc.get("timing_sense"),
                    arc["timing_type"]) == (related, pin, sense, timing_type):
                return point_value(arc, table, x, y)
        raise FlowError(f"the measurement of {measured['cell']} has no group {key[1:5]}")
    return read


def constraint_tables(path):
    """Constraint tables of every cell of a Liberty file, keyed by (cell, related
    pin, pin, timing type, table), each as (index_1, index_2, values); a pulse
    width table has no index_2 and one row of values."""
    library = parse_library_file(path)
    tables = {}
    for cell in library.get_groups("cell"):
        name = group_name(cell)
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = attribute(timing, "timing_type", "combinational")
                for table in timing.groups:
                    if table.group_name not in CONSTRAINT_TABLES:
                        continue
                    where = f"{path}: {name} {timing_type} of {group_name(pin)} {table.group_name}"
                    key = (name, attribute(timing, "related_pin"), group_name(pin), timing_type,
                           table.group_name)
                    if key in tables:
                        raise FlowError(f"{where} appears twice")
                    tables[key] = table_values(table, where, one_axis=True)
    return tables


def constraint_problems(worst, corners, left_out=()):
    """Points where a constraint table of WORST is not the largest of CORNERS, each
    a dict of constraint_tables keyed by corner name; a table or point that one
    side lacks is an error, but for the tables of LEFT_OUT, which eol_worst left
    out after its own off-grid check."""
    if not corners:
        raise FlowError("no corner to compare eol_worst with")
    if not worst:
        raise FlowError("the eol_worst library holds no constraint table")
    for name, tables in corners.items():
        missing = sorted(set(worst) - set(tables))
        if missing:
            raise FlowError(f"{name} lacks the constraint table {missing[0]}, which eol_worst "
                            "holds")
    problems = [f"{key}: every corner holds the table, and eol_worst lacks it"
                for key in sorted(set.intersection(*(set(t) for t in corners.values()))
                                  - set(worst) - set(left_out))]
    problems += [f"{key}: eol_worst holds the table that its off-grid check left out"
                 for key in sorted(set(worst) & set(left_out))]
    for key, (index_1, index_2, values) in worst.items():
        for name, tables in corners.items():
            if (tables[key][0], tables[key][1]) != (index_1, index_2):
                raise FlowError(f"{key}: {name} has other index vectors than eol_worst")
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                largest = max(tables[key][2][i][j] for tables in corners.values())
                if not matches(values[i][j], largest):
                    problems.append(f"{key}: {values[i][j]:g} at {point_words(x, y)} against "
                                    f"the largest {largest:g}")
    return problems


# ---------------------------------------------------------------------------
# Leakage, internal power and pin capacitance of a written eol_worst library
# ---------------------------------------------------------------------------

def library_figures(path):
    """Leakage per state, internal power tables and pin capacitance of every cell of
    a Liberty file.

    Keys are (cell, "leakage_power", when), (cell, "internal_power", related pin,
    pin, table) and (cell, "pin", pin, attribute). A table is held as (index_1,
    index_2, values), the rest as numbers.
    """
    library = parse_library_file(path)
    figures = {}

    def add(key, value):
        if key in figures:
            raise FlowError(f"{path}: {figure_label(key)} appears twice")
        figures[key] = value

    cells = library.get_groups("cell")
    if not cells:
        raise FlowError(f"{path} holds no cell")
    for cell in cells:
        name = group_name(cell)
        where = f"{path}: cell {name}"

        # Leakage per input state
        leakages = cell.get_groups("leakage_power")
        if not leakages:
            raise FlowError(f"{where} has no leakage_power group")
        for group in leakages:
            when = text_attribute(group, "when", f"{where} leakage_power")
            add((name, "leakage_power", when),
                number_attribute(group, "value", f"{where} leakage_power when {when}"))

        for pin in cell.get_groups("pin"):
            pin_name = group_name(pin)
            at_pin = f"{where} pin {pin_name}"

            # Capacitance of inputs and of three-state outputs
            direction = text_attribute(pin, "direction", at_pin)
            if direction == "input":
                for key in CAPACITANCES:
                    add((name, "pin", pin_name, key), number_attribute(pin, key, at_pin))
            elif any(item.name == "three_state" for item in pin.attributes):
                add((name, "pin", pin_name, "capacitance"),
                    number_attribute(pin, "capacitance", at_pin))

            # Internal power per related pin; an input's own has none
            for power in pin.get_groups("internal_power"):
                related = (text_attribute(power, "related_pin", f"{at_pin} internal_power")
                           if direction != "input" else pin_name)
                tables = {table.group_name: table for table in power.groups}
                for kind in POWER_TABLES:
                    at_table = f"{at_pin} internal_power of {related} {kind}"
                    if kind not in tables:
                        raise FlowError(f"{at_table} is missing")
                    add((name, "internal_power", related, pin_name, kind),
                        table_values(tables[kind], at_table, one_axis=direction == "input"))

    for kind, what in (("internal_power", "internal power table"), ("pin", "pin capacitance")):
        if not any(key[1] == kind for key in figures):
            raise FlowError(f"{path} holds no {what}")
    return figures


def figure_label(key):
    cell, kind = key[:2]
    if kind == "leakage_power":
        return f"{cell} leakage_power when {key[2]}"
    if kind == "internal_power":
        return f"{cell} internal_power of {key[2]} to {key[3]} {key[4]}"
    return f"{cell} pin {key[2]} {key[3]}"


def point_words(x, y):
    return f"({x:g})" if y is None else f"({x:g}, {y:g})"


def figure_problems(worst, corners):
    """Figures of WORST that are not the largest of CORNERS, each as library_figures
    gives them, with CORNERS keyed by corner name.

    A figure that eol_worst or a corner lacks is an error, since the rule cannot
    be checked without it.
    """
    if not corners:
        raise FlowError("no corner to compare eol_worst with")
    for name, figures in corners.items():
        for absent, holder, lacking in ((set(worst) - set(figures), "eol_worst", name),
                                        (set(figures) - set(worst), name, "eol_worst")):
            if absent:
                labels = ", ".join(figure_label(key) for key in sorted(absent))
                raise FlowError(f"{lacking} has no {labels}, which {holder} holds")

    problems = []
    for key, found in worst.items():
        label = figure_label(key)
        if not isinstance(found, tuple):
            largest = max(figures[key] for figures in corners.values())
            if not matches(found, largest):
                problems.append(f"{label}: {found:g} against the largest {largest:g}")
            continue

        # Tables, point by point
        index_1, index_2, values = found
        for name, figures in corners.items():
            lost = [(x, y) for x in figures[key][0] for y in figures[key][1]
                    if grid_value(index_1, index_2, values, x, y) is None]
            if lost:
                problems.append(f"{label}: eol_worst lacks the point "
                                f"{point_words(*lost[0])} of {name}")
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                candidates = []
                for name, figures in corners.items():
                    value = grid_value(*figures[key], x, y)
                    if value is None:
                        raise FlowError(f"{label}: {name} has no value at {point_words(x, y)}")
                    candidates.append(value)
                largest = max(candidates)
                if not matches(values[i][j], largest):
                    problems.append(f"{label}: {values[i][j]:g} at {point_words(x, y)} "
                                    f"against the largest {largest:g}")
    return problems


def written_worst_problems(worst_path, corner_paths, measurements, left_out=()):
    """Every figure of a written eol_worst library of one cell that is not the
    largest of its corners: delays with their transitions, leakage, power, pin
    capacitance and constraint tables. CORNER_PATHS and MEASUREMENTS are keyed
    by corner name, in combine order; LEFT_OUT holds the constraint tables that
    eol_worst's own check left out."""
    names = list(corner_paths)
    if sorted(names) != sorted(measurements):
        raise FlowError(f"libraries of {names} set against measurements of "
                        f"{sorted(measurements)}")
    problems = worst_problems(library_tables(worst_path),
                              [library_tables(corner_paths[name]) for name in names],
                              [measurement_reader(measurements[name]) for name in names])
    problems += figure_problems(library_figures(worst_path),
                                {name: library_figures(corner_paths[name]) for name in names})
    corners = {name: constraint_tables(corner_paths[name]) for name in names}
    found = constraint_tables(worst_path)
    if found or any(corners.values()):
        problems += constraint_problems(found, corners, left_out)
    return problems


# ---------------------------------------------------------------------------
# Reads by OpenSTA and Yosys
# ---------------------------------------------------------------------------

STA_TIMEOUT_S   = 300
WARNING         = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


def tool_read_problems(path, folder):
    """Lines of OpenSTA's and Yosys's reads of a Liberty file that warn or err, and
    any failure to run either tool."""
    from .mapping import run_yosys

    path = Path(path).resolve()
    if not path.is_file():
        raise FlowError(f"library {path} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("sta") is None:
        raise FlowError("OpenSTA (sta) is not on PATH")
    script = folder / "read.tcl"
    script.write_text(f'read_liberty "{path}"\nputs "read done"\n')
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA ran past {STA_TIMEOUT_S} s reading {path}") from None
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    problems = [f"OpenSTA: {line.strip()}" for line in log.splitlines() if WARNING.search(line)]
    if result.returncode != 0 or "read done" not in log:
        problems.append(f"OpenSTA exited {result.returncode} without finishing the read")

    status, yosys_log = run_yosys([f'read_liberty -lib "{path}"'], folder, "read")
    problems += [f"Yosys: {line.strip()}" for line in yosys_log.splitlines()
                 if WARNING.search(line)]
    if status != 0:
        problems.append(f"Yosys exited {status} reading {path}")
    return problems
