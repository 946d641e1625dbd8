# ---------------------------------------------------------------------------
# kitlib.py  Header, pins and index vectors from the kit Liberty
# ---------------------------------------------------------------------------

import copy
import functools
import re
from dataclasses import dataclass, field

from liberty.parser import parse_liberty

from .errors import KitError
from .kit import full_name

TABLES       = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@functools.lru_cache(maxsize=4)
def _liberty_text(path):
    return path.read_text()


def _group_text(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError("unbalanced braces in the kit Liberty")


def _parse(text, what):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"liberty-parser cannot read {what}: {error}") from None


def read_header(kit):
    """The kit library group without its cells."""
    text = _liberty_text(kit.path("liberty"))
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if first_cell is None:
        raise KitError(f"{kit.path('liberty')} holds no cell")
    return _parse(text[:first_cell.start()] + "}\n", "the kit Liberty header")


def read_cell(kit, cell):
    return read_cell_at(kit.path("liberty"), cell)


def read_cell_at(path, cell):
    text = _liberty_text(path)
    name = full_name(cell)
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text, re.MULTILINE)
    if match is None:
        raise KitError(f"cell {name} not found in {path}")
    body = _group_text(text, match.start())
    return _parse("library (kit) {\n" + body + "\n}\n", f"cell {name}").groups[0]


def attribute(group, name, default=None):
    for item in group.attributes:
        if item.name == name:
            value = item.value
            return value.value if hasattr(value, "value") else value
    if default is None:
        raise KitError(f"group {group.group_name} {group.args} has no attribute {name}")
    return default


def vector(table, name):
    for item in table.attributes:
        if item.name == name:
            return [float(v) for v in str(item.value[0]).strip('"').split(",")]
    raise KitError(f"table {table.group_name} has no {name}")


# ---------------------------------------------------------------------------
# Cell description
# ---------------------------------------------------------------------------

@dataclass
class KitArc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    index_1: list
    index_2: list


@dataclass
class KitCell:
    name: str
    area: float
    inputs: list
    outputs: dict
    arcs: list = field(default_factory=list)
    three_state: dict = field(default_factory=dict)

    # Storage cells alone: the ff group, the test cell, clock and nextstate_type
    # of each input that has them, and the index of each input's internal power
    ff: dict = field(default_factory=dict)
    test_cell: dict = field(default_factory=dict)
    pin_attributes: dict = field(default_factory=dict)
    input_power_index: dict = field(default_factory=dict)


def describe_cell(kit, cell):
    """Pins, functions and timing groups of a kit cell; each cell is parsed once."""
    return copy.deepcopy(_described(kit.path("liberty"), full_name(cell)))


@functools.lru_cache(maxsize=64)
def _described(path, name):
    group = read_cell_at(path, name)
    inputs, outputs, arcs, three_state = [], {}, [], {}
    pin_attributes, input_power_index = {}, {}
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = attribute(pin, "direction")
        if direction == "input":
            inputs.append(pin_name)
            found = storage_attributes(pin)
            if found:
                pin_attributes[pin_name] = found
            index = power_index(pin)
            if index:
                input_power_index[pin_name] = index
            continue
        outputs[pin_name] = attribute(pin, "function", "")
        enable = attribute(pin, "three_state", "")
        if enable:
            three_state[pin_name] = str(enable).strip('"')
        for timing in pin.get_groups("timing"):
            table = next((t for t in timing.groups if t.group_name in TABLES), None)
            if table is None:
                raise KitError(f"{name} pin {pin_name}: a timing group has no delay table")
            arcs.append(KitArc(
                related_pin=attribute(timing, "related_pin"), pin=pin_name,
                timing_sense=attribute(timing, "timing_sense", "non_unate"),
                timing_type=attribute(timing, "timing_type", "combinational"),
                index_1=vector(table, "index_1"), index_2=vector(table, "index_2")))
    return KitCell(name, float(attribute(group, "area")), inputs, outputs, arcs, three_state,
                   ff_group(group), describe_test_cell(group), pin_attributes, input_power_index)


# ---------------------------------------------------------------------------
# Storage cells
# ---------------------------------------------------------------------------

def storage_attributes(pin):
    """A clock input's clock : "true", and the nextstate_type of a data input."""
    found = {}
    if str(attribute(pin, "clock", "false")).strip('"') == "true":
        found["clock"] = "true"
    kind = str(attribute(pin, "nextstate_type", "")).strip('"')
    if kind:
        found["nextstate_type"] = kind
    return found


def power_index(pin):
    """Index of the first table of an input's internal power, or None."""
    for power in pin.get_groups("internal_power"):
        for table in power.groups:
            if table.group_name in POWER_TABLES:
                return vector(table, "index_1")
    return None


def ff_group(group):
    """Variables, clock and next state of a cell's ff group; empty for a cell without one."""
    found = group.get_groups("ff")
    if not found:
        return {}
    if len(found) > 1:
        raise KitError(f"{group.args} holds {len(found)} ff groups")
    ff = found[0]
    return {"variables": [str(name).strip('"') for name in ff.args],
            "clocked_on": str(attribute(ff, "clocked_on")).strip('"'),
            "next_state": str(attribute(ff, "next_state")).strip('"')}


def describe_test_cell(group):
    """The ff and the pins of a cell's test_cell group; empty for a cell without one."""
    found = group.get_groups("test_cell")
    if not found:
        return {}
    pins = {}
    for pin in found[0].get_groups("pin"):
        pins[str(pin.args[0]).strip('"')] = {
            item.name: str(item.value.value if hasattr(item.value, "value") else item.value)
            .strip('"') for item in pin.attributes}
    return {"ff": ff_group(found[0]), "pins": pins}


def thresholds(header):
    keys = ("input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
            "slew_derate_from_library", "nom_voltage", "nom_temperature")
    return {key: float(attribute(header, key)) for key in keys}


def kit_tables(kit, cell):
    """The kit's delay and transition tables of CELL, for comparison only.

    Keys are (related pin, output pin, timing sense, table).
    """
    tables = {}
    for pin in read_cell(kit, cell).get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = attribute(timing, "related_pin")
            sense = attribute(timing, "timing_sense", "non_unate")
            for table in timing.groups:
                if table.group_name not in TABLES:
                    continue
                rows = next((item.value for item in table.attributes if item.name == "values"), None)
                if rows is None:
                    raise KitError(f"{cell} {related}: table {table.group_name} has no values")
                tables[(related, output, sense, table.group_name)] = [
                    [float(v) for v in str(row).strip('"').split(",")] for row in rows]
    return tables
