# ---------------------------------------------------------------------------
# liberty.py  Liberty writer for characterised cells
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from liberty.parser import parse_liberty

from .errors import FlowError
from .files import read_json
from .kit import short_name
from .kitlib import POWER_TABLES, TABLES, read_cell, read_header

LIBRARY_STEM   = "jeage_sky130_fd_sc_hd__tt_025C_1v80"
KIT_SHAPE      = (7, 7)
TEMPLATE_USE   = re.compile(r'\("(del_1|power_outputs)_(\d+)_(\d+)"\)')

# Flip-flop tables: setup and hold (vio), pulse width (constraint) and input power
CONSTRAINT_USE = re.compile(r'\("vio_(\d+)_(\d+)_1"\)')
PULSE_USE      = re.compile(r'\("constraint_(\d+)_0_1"\)')
INPUT_POWER_TEMPLATE = "power_inputs_1"
INPUT_POWER_POINTS   = 7
CONSTRAINT_TABLES    = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES     = ("setup_rising", "hold_rising", "min_pulse_width")


def library_name(corner):
    return f"{LIBRARY_STEM}_{corner}"


def number(value):
    return f"{value:.10f}"


def row(values):
    return ", ".join(number(v) for v in values)


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

def template_name(shape, power=False):
    """The kit's template of SHAPE (slews, loads), or one named in its pattern."""
    if power:
        return "power_outputs_1" if shape == KIT_SHAPE else f"power_outputs_{shape[0]}_{shape[1]}"
    return f"del_1_{shape[0]}_{shape[1]}"


def template_lines(shape, power, indent="    "):
    # ABC reads a table only when its index has the length of its template's,
    # so each shape of table gets its own template with the kit's variables.
    group, variable = (("power_lut_template", "input_transition_time") if power
                       else ("lu_table_template", "input_net_transition"))
    return [f'{indent}{group} ("{template_name(shape, power)}") {{',
            f'{indent}    variable_1 : "{variable}";',
            f'{indent}    variable_2 : "total_output_net_capacitance";',
            f'{indent}    index_1("{", ".join(str(n + 1) for n in range(shape[0]))}");',
            f'{indent}    index_2("{", ".join(str(n + 1) for n in range(shape[1]))}");',
            f"{indent}}}"]


def table_shape(arc):
    return len(arc["index_1"]), len(arc["index_2"])


# ---------------------------------------------------------------------------
# Flip-flop templates
# ---------------------------------------------------------------------------

# Order of the added templates in the header: delay, output power, then the
# flip-flop's, each by shape
TEMPLATE_ORDER = {False: 0, True: 1, "constraint": 2, "pulse": 3}


def constraint_template_name(shape):
    """The kit's vio_3_3_1 for 3 by 3, or one named in its pattern."""
    return f"vio_{shape[0]}_{shape[1]}_1"


def pulse_template_name(shape):
    """The kit's constraint_3_0_1 for 3 slews, or one named in its pattern."""
    return f"constraint_{shape[0]}_0_1"


def any_template_name(shape, kind):
    if kind == "constraint":
        return constraint_template_name(shape)
    if kind == "pulse":
        return pulse_template_name(shape)
    return template_name(shape, kind)


def any_template_lines(shape, kind, indent="    "):
    if kind not in ("constraint", "pulse"):
        return template_lines(shape, kind, indent)
    lines = [f'{indent}lu_table_template ("{any_template_name(shape, kind)}") {{',
             f'{indent}    variable_1 : "related_pin_transition";']
    if kind == "constraint":
        lines.append(f'{indent}    variable_2 : "constrained_pin_transition";')
    lines.append(f'{indent}    index_1("{", ".join(str(n + 1) for n in range(shape[0]))}");')
    if kind == "constraint":
        lines.append(f'{indent}    index_2("{", ".join(str(n + 1) for n in range(shape[1]))}");')
    lines.append(f"{indent}}}")
    return lines


def constraint_shape(entry):
    if entry["timing_type"] == "min_pulse_width":
        return (len(entry["index_1"]),), "pulse"
    return (len(entry["index_1"]), len(entry["index_2"])), "constraint"


def table_lines(kind, arc, indent, power=False):
    template = template_name(table_shape(arc), power)
    lines = [f'{indent}{kind} ("{template}") {{',
             f'{indent}    index_1("{row(arc["index_1"])}");',
             f'{indent}    index_2("{row(arc["index_2"])}");']
    rows = [f'"{row(values)}"' for values in arc[kind]]
    lines.append(f"{indent}    values(" + (", \\\n" + indent + "        ").join(rows) + ");")
    lines.append(f"{indent}}}")
    return lines


def vector_lines(kind, template, index_1, values, indent):
    return [f'{indent}{kind} ("{template}") {{', f'{indent}    index_1("{row(index_1)}");',
            f'{indent}    values("{row(values)}");', f"{indent}}}"]


def constraint_lines(entry, indent):
    """A setup, hold or pulse width group of a flip-flop pin."""
    shape, kind = constraint_shape(entry)
    template = any_template_name(shape, kind)
    lines = [f"{indent}timing () {{"]
    for table in present_constraints(entry):
        if kind == "pulse":
            lines += vector_lines(table, template, entry["index_1"], entry[table], indent + "    ")
            continue
        lines += [f'{indent}    {table} ("{template}") {{',
                  f'{indent}        index_1("{row(entry["index_1"])}");',
                  f'{indent}        index_2("{row(entry["index_2"])}");']
        rows = [f'"{row(values)}"' for values in entry[table]]
        lines.append(f"{indent}        values(" + (", \\\n" + indent + "            ").join(rows)
                     + ");")
        lines.append(f"{indent}    }}")
    lines += [f'{indent}    related_pin : "{entry["related_pin"]}";',
              f'{indent}    timing_type : "{entry["timing_type"]}";',
              f"{indent}}}"]
    return lines


def input_power_lines(entry, indent):
    """Internal power of an input pin by its own transition, with no related pin."""
    lines = [f"{indent}internal_power () {{"]
    for kind in POWER_TABLES:
        lines += vector_lines(kind, INPUT_POWER_TEMPLATE, entry["index_1"], entry[kind],
                              indent + "    ")
    lines.append(f"{indent}}}")
    return lines


def ff_lines(ff, indent):
    names = ", ".join(f'"{name}"' for name in ff["variables"])
    return [f"{indent}ff ({names}) {{", f'{indent}    clocked_on : "{ff["clocked_on"]}";',
            f'{indent}    next_state : "{ff["next_state"]}";', f"{indent}}}"]


def scan_test_lines(test_cell, indent):
    lines = [f"{indent}test_cell () {{"] + ff_lines(test_cell["ff"], indent + "    ")
    for name, attributes in sorted(test_cell["pins"].items()):
        lines.append(f'{indent}    pin ("{name}") {{')
        lines += [f'{indent}        {key} : "{value}";' for key, value in attributes.items()]
        lines.append(f"{indent}    }}")
    lines.append(f"{indent}}}")
    return lines


def timing_lines(arc, indent):
    lines = [f"{indent}timing () {{"]
    for kind in REQUIRED[arc["timing_type"]]:
        lines += table_lines(kind, arc, indent + "    ")

    # A disabled output makes no edge of its own. OpenSTA still asks for both
    # transitions, and Liberty's answer, which the kit gives too, is a scalar zero.
    if arc["timing_type"] == "three_state_disable":
        for kind in ("rise_transition", "fall_transition"):
            lines += [f'{indent}    {kind} ("scalar") {{', f'{indent}        values("0.0");',
                      f"{indent}    }}"]
    lines += [f'{indent}    related_pin : "{arc["related_pin"]}";',
              f'{indent}    timing_sense : "{arc["timing_sense"]}";',
              f'{indent}    timing_type : "{arc["timing_type"]}";',
              f"{indent}}}"]
    return lines


def power_lines(arc, indent):
    lines = [f"{indent}internal_power () {{"]
    for kind in POWER_TABLES:
        lines += table_lines(kind, arc, indent + "    ", power=True)
    lines += [f'{indent}    related_pin : "{arc["related_pin"]}";', f"{indent}}}"]
    return lines


def leakage_lines(leakage, indent):
    lines = []
    for condition, value in leakage.items():
        lines += [f"{indent}leakage_power () {{", f"{indent}    value : {number(value)};",
                  f'{indent}    when : "{condition}";', f"{indent}}}"]
    return lines


def pg_pin_lines(kit_cell, indent):
    lines = []
    for group in kit_cell.get_groups("pg_pin"):
        lines.append(f'{indent}pg_pin ("{str(group.args[0]).strip(chr(34))}") {{')
        for item in group.attributes:
            value = item.value.value if hasattr(item.value, "value") else item.value
            lines.append(f'{indent}    {item.name} : "{value}";')
        lines.append(f"{indent}}}")
    return lines


def check_tables(cell, entry, kinds):
    missing = [kind for kind in kinds if kind not in entry]
    if missing:
        raise FlowError(f"{cell} {entry['related_pin']} to {entry['pin']}: the measurement has "
                        f"no {', '.join(missing)} table")


# Tables each timing type must carry; a disable arc has no output edge to time
REQUIRED = {"combinational":       TABLES,
            "three_state_enable":  TABLES,
            "three_state_disable": ("cell_rise", "cell_fall"),
            "rising_edge":         TABLES}

# Timing types whose related pin must carry internal power on the output
POWERED = ("combinational", "rising_edge")


def check_measurement(cell, measured):
    """Every arc has its timing tables, and every combinational related pin its power."""
    for arc in measured["arcs"]:
        if arc["timing_type"] not in REQUIRED:
            raise FlowError(f"{cell} {arc['related_pin']} to {arc['pin']}: timing type "
                            f"{arc['timing_type']} is not one the writer knows")
        check_tables(cell, arc, REQUIRED[arc["timing_type"]])
    powered = set()
    for entry in measured.get("power", []):
        check_tables(cell, entry, POWER_TABLES)
        powered.add((entry["related_pin"], entry["pin"]))
    for arc in measured["arcs"]:
        if arc["timing_type"] not in POWERED:
            continue
        if (arc["related_pin"], arc["pin"]) not in powered:
            raise FlowError(f"{cell} {arc['related_pin']} to {arc['pin']}: the measurement has "
                            f"no {', '.join(POWER_TABLES)} table")
    for entry in measured.get("input_power", []):
        check_input_power(cell, entry)
    for entry in measured.get("constraints", []):
        check_constraint(cell, entry)
    for entry in measured.get("input_power", []) + measured.get("constraints", []):
        if entry["pin"] not in measured["pins"]:
            raise FlowError(f"{cell}: a table of pin {entry['pin']}, which the cell does not have")


def check_vector(what, index, values):
    if not isinstance(values, list) or len(values) != len(index):
        raise FlowError(f"{what}: {values!r} does not fit its index of {len(index)} points")


def check_input_power(cell, entry):
    what = f"{cell} pin {entry.get('pin')} internal power"
    missing = [key for key in ("pin", "index_1", *POWER_TABLES) if key not in entry]
    if missing:
        raise FlowError(f"{what}: the measurement has no {', '.join(missing)}")
    if len(entry["index_1"]) != INPUT_POWER_POINTS:
        raise FlowError(f"{what}: {len(entry['index_1'])} slews, where the kit's "
                        f"{INPUT_POWER_TEMPLATE} has {INPUT_POWER_POINTS}")
    for kind in POWER_TABLES:
        check_vector(f"{what}, {kind}", entry["index_1"], entry[kind])


def present_constraints(entry):
    """The constraint tables an entry holds; a table left out after its off-grid
    check leaves the group with the other one."""
    return [table for table in CONSTRAINT_TABLES if table in entry]


def check_constraint(cell, entry):
    """A setup, hold or pulse width entry with one or both tables on its index."""
    what = f"{cell} pin {entry.get('pin')} {entry.get('timing_type')}"
    if entry.get("timing_type") not in CONSTRAINT_TYPES:
        raise FlowError(f"{what}: timing type {entry.get('timing_type')} is not a constraint "
                        "the writer knows")
    pulse = entry["timing_type"] == "min_pulse_width"
    keys = ("related_pin", "pin", "index_1", *(() if pulse else ("index_2",)))
    missing = [key for key in keys if key not in entry]
    if missing:
        raise FlowError(f"{what}: the measurement has no {', '.join(missing)}")
    if not present_constraints(entry):
        raise FlowError(f"{what}: the measurement has no {' or '.join(CONSTRAINT_TABLES)}")
    for table in present_constraints(entry):
        values = entry[table]
        if pulse:
            check_vector(f"{what}, {table}", entry["index_1"], values)
            continue
        check_vector(f"{what}, {table}", entry["index_1"], values)
        for line in values:
            check_vector(f"{what}, {table}", entry["index_2"], line)


def pin_lines(name, pin, arcs, powers, indent, input_powers=(), constraints=()):
    lines = [f'{indent}pin ("{name}") {{', f'{indent}    direction : "{pin["direction"]}";']
    for key in ("clock", "nextstate_type"):
        if key in pin:
            lines.append(f'{indent}    {key} : "{pin[key]}";')
    if pin["direction"] == "input":
        lines += [f'{indent}    capacitance : {number(pin["capacitance"])};',
                  f'{indent}    rise_capacitance : {number(pin["rise_capacitance"])};',
                  f'{indent}    fall_capacitance : {number(pin["fall_capacitance"])};',
                  f'{indent}    max_transition : {number(pin["max_transition"])};']
    else:
        lines += [f'{indent}    function : "{pin["function"]}";',
                  f'{indent}    max_capacitance : {number(pin["max_capacitance"])};']
        if "three_state" in pin:
            lines.append(f'{indent}    three_state : "{pin["three_state"]}";')
        # OpenSTA adds an output's rise_capacitance to rising lookups and its
        # fall_capacitance to falling ones. Its tables are built on one figure,
        # so that figure alone is written, as the kit does.
        if "capacitance" in pin:
            lines.append(f'{indent}    capacitance : {number(pin["capacitance"])};')
    lines += [f'{indent}    related_ground_pin : "VGND";',
              f'{indent}    related_power_pin : "VPWR";']
    for entry in powers:
        lines += power_lines(entry, indent + "    ")
    for entry in input_powers:
        lines += input_power_lines(entry, indent + "    ")
    for arc in arcs:
        lines += timing_lines(arc, indent + "    ")
    for entry in constraints:
        lines += constraint_lines(entry, indent + "    ")
    lines.append(f"{indent}}}")
    return lines


def cell_lines(kit, measured, area):
    name = measured["cell"]
    kit_cell = read_cell(kit, name)
    indent = "    "
    check_measurement(name, measured)
    leakage = measured.get("leakage")
    if not leakage:
        raise FlowError(f"{name}: the measurement has no leakage of any input state")
    lines = [f'{indent}cell ("{name}") {{', f"{indent}    area : {number(area)};"]
    average = sum(leakage.values()) / len(leakage)
    lines.append(f"{indent}    cell_leakage_power : {number(average)};")
    lines += leakage_lines(leakage, indent + "    ")
    if "ff" in measured:
        lines += ff_lines(measured["ff"], indent + "    ")
    lines += pg_pin_lines(kit_cell, indent + "    ")
    for pin_name, pin in sorted(measured["pins"].items()):
        pin = dict(pin)
        arcs = [a for a in measured["arcs"] if a["pin"] == pin_name]
        powers = [p for p in measured.get("power", []) if p["pin"] == pin_name]
        input_powers = [p for p in measured.get("input_power", []) if p["pin"] == pin_name]
        constraints = [c for c in measured.get("constraints", []) if c["pin"] == pin_name]
        if pin["direction"] == "input":
            slews = [a["index_1"][-1] for a in measured["arcs"] if a["related_pin"] == pin_name]
            slews += input_slews(pin_name, input_powers, constraints)
            if not slews:
                raise FlowError(f"{name} pin {pin_name}: no table gives the pin's slews")
            pin["max_transition"] = max(slews)
        lines += pin_lines(pin_name, pin, arcs, powers, indent + "    ", input_powers, constraints)
    if "test_cell" in measured:
        lines += scan_test_lines(measured["test_cell"], indent + "    ")
    lines.append(f"{indent}}}")
    return lines


def input_slews(pin_name, input_powers, constraints):
    """Last slew of each flip-flop table of an input: power, its constraints and pulse width."""
    slews = [entry["index_1"][-1] for entry in input_powers]
    for entry in constraints:
        slews.append(entry["index_1" if entry["timing_type"] == "min_pulse_width"
                           else "index_2"][-1])
    return slews


# ---------------------------------------------------------------------------
# Library files
# ---------------------------------------------------------------------------

def header_text(kit, corner, shapes=()):
    """The kit header under the corner's library name, with a template for each new shape.

    SHAPES holds ((slews, loads), power) pairs.
    """
    header = read_header(kit)
    header.args = [f'"{library_name(corner)}"']
    text = str(header).rstrip()
    if not text.endswith("}"):
        raise FlowError("the kit header did not format as a group")
    lines = [text[:-1].rstrip()]
    for shape, kind in sorted(set(shapes), key=lambda item: (item[0], TEMPLATE_ORDER[item[1]])):
        if f'("{any_template_name(shape, kind)}")' not in text:
            lines += any_template_lines(shape, kind)
    return "\n".join(lines) + "\n"


def write_cell_library(kit, measured, area, path):
    for entry in measured.get("constraints", []):
        check_constraint(measured["cell"], entry)
    shapes = ([(table_shape(arc), False) for arc in measured["arcs"]]
              + [(table_shape(entry), True) for entry in measured.get("power", [])]
              + [constraint_shape(entry) for entry in measured.get("constraints", [])])
    made = (f"/* {measured['cell']} at {measured['corner']}, written by `jeage liberty "
            f"{short_name(measured['cell'])} --corner {measured['corner']}` */\n")
    text = (made + header_text(kit, measured["corner"], shapes)
            + "\n".join(cell_lines(kit, measured, area)) + "\n}\n")
    parse_liberty(text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def parse_library_file(path):
    """The library group of a Liberty file; a missing or unreadable file is an error."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"library {path} not found")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise FlowError(f"liberty-parser cannot read library {path}: {error}") from None


def merge(paths, corner, kit, output):
    """Join per-cell libraries of one corner under one header."""
    cells = []
    for path in sorted(paths):
        library = parse_library_file(path)
        if str(library.args[0]).strip('"') != library_name(corner):
            raise FlowError(f"{path} is not a library of corner {corner}")
        text = Path(path).read_text()
        start = text.index('    cell ("')
        cells.append(text[start:text.rstrip().rindex("}")].rstrip())
    if not cells:
        raise FlowError(f"no cell library to merge for corner {corner}")
    shapes = [((int(a), int(b)), kind == "power_outputs")
              for cell in cells for kind, a, b in TEMPLATE_USE.findall(cell)]
    shapes += [((int(a), int(b)), "constraint") for cell in cells
               for a, b in CONSTRAINT_USE.findall(cell)]
    shapes += [((int(a),), "pulse") for cell in cells for a in PULSE_USE.findall(cell)]
    text = header_text(kit, corner, shapes) + "\n".join(cells) + "\n}\n"
    parse_liberty(text)
    Path(output).write_text(text)
    return output


def read_measurement(path):
    return read_json(path, "measurement")
