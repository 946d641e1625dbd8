# ---------------------------------------------------------------------------
# zsplit.py  Parts of the disabled Z capacitance of ebufn_4
# ---------------------------------------------------------------------------

import ast
import dataclasses
import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .characterise import MAX_STEP_PS, REFERENCE_STEP_PS, cell_ports
from .errors import FlowError, KitError, NetlistError
from .files import write_json
from .kit import Kit, full_name, load_corner, project_path, short_name
from .kitlib import attribute, read_cell
from .netlist import Subckt, piece_net, read_subckt, spice_number
from .spice import run_jobs
from .threestate import (CELL, DATA_PIN, ENABLE_PIN, OUTPUT_PIN, first_slew, level_block,
                         load_unit, swing_job, z_capacitance)

WORKERS = 2
GROUND  = ("0", "gnd")

# The code-written copy of the netlist must give the flow's own figure
REPEAT_TOLERANCE = 1e-4

# Hand calculation against its simulated part
HAND_AGREEMENT = 0.05

# Each variant removes one more group from the one before it
VARIANTS = (
    ("full",             "the repaired extraction as the flow reads it"),
    ("no_wire",          "every capacitor with a terminal on a Z node removed"),
    ("no_pmos_junction", "the Z-side junctions of the output PMOS zeroed as well"),
    ("no_nmos_junction", "the Z-side junctions of the output NMOS zeroed as well"),
    ("no_pmos",          "the output PMOS devices removed as well"),
    ("no_nmos",          "the output NMOS devices removed as well"),
)

# Part, the variant before and the variant after its removal
PARTS = (
    ("wire",           "full",             "no_wire"),
    ("pmos_junction",  "no_wire",          "no_pmos_junction"),
    ("nmos_junction",  "no_pmos_junction", "no_nmos_junction"),
    ("pmos_devices",   "no_nmos_junction", "no_pmos"),
    ("nmos_devices",   "no_pmos",          "no_nmos"),
    ("left",           "no_nmos",          None),
)


# ---------------------------------------------------------------------------
# Netlist lines
# ---------------------------------------------------------------------------

@dataclass
class DeviceLine:
    name: str
    nodes: list
    model: str
    params: list

    def value(self, key):
        for name, text in self.params:
            if name == key:
                return spice_number(text)
        return None

    def text(self):
        settings = [f"{key}={text}" for key, text in self.params]
        return " ".join([self.name, *self.nodes, self.model, *settings])


def is_device(words):
    return bool(words) and words[0][0].upper() in "XM"


def is_capacitor(words):
    return bool(words) and words[0][0].upper() == "C"


def device_line(line, cell):
    """A transistor line as name, four nodes, model and its parameters in order."""
    words = line.split()
    positional, params = [], []
    for word in words[1:]:
        if "=" not in word:
            if params:
                raise NetlistError(f"{cell}: device line '{line}' has '{word}' after its "
                                   "parameters")
            positional.append(word)
            continue
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"{cell}: device line '{line}' has a broken parameter '{word}'")
        try:
            spice_number(text)
        except NetlistError:
            raise NetlistError(f"{cell}: device {words[0]}: '{word}' is not a number") from None
        params.append((key.lower(), text))
    if len(positional) != 5:
        raise NetlistError(f"{cell}: device line '{line}' holds {len(positional)} nodes and model "
                           "where four nodes and a model are needed")
    return DeviceLine(words[0], positional[:4], positional[4], params)


def capacitor_line(line, cell):
    """Name, both nodes and value in fF of a capacitor line."""
    words = line.split()
    if len(words) < 4:
        raise NetlistError(f"{cell}: capacitor line '{line}' is incomplete")
    try:
        value = spice_number(words[3]) * 1e15
    except NetlistError:
        raise NetlistError(f"{cell}: capacitor {words[0]}: '{words[3]}' is not a value") from None
    return words[0], words[1], words[2], value


def on_net(node, net):
    """Whether NODE is NET or one of the pieces Magic splits it into."""
    return piece_net(node) == net


def devices(subckt):
    return [device_line(line, subckt.name) for line in subckt.body if is_device(line.split())]


def output_models(subckt, net=OUTPUT_PIN):
    """The one PMOS and one NMOS model whose devices have a drain or source on NET."""
    found = {"pmos": set(), "nmos": set()}
    for device in devices(subckt):
        if not (on_net(device.nodes[0], net) or on_net(device.nodes[2], net)):
            continue
        kind = "pmos" if "pfet" in device.model else "nmos" if "nfet" in device.model else None
        if kind is None:
            raise FlowError(f"{subckt.name}: device {device.name} on {net} is of model "
                            f"{device.model}, neither a pfet nor an nfet")
        found[kind].add(device.model)
    for kind, models in found.items():
        if len(models) != 1:
            raise FlowError(f"{subckt.name}: {len(models)} {kind} models on {net} "
                            f"({', '.join(sorted(models)) or 'none'}), where one is needed")
    return {kind: models.pop() for kind, models in found.items()}


# ---------------------------------------------------------------------------
# Netlist variants
# ---------------------------------------------------------------------------

def output_capacitors(subckt, supplies, net=OUTPUT_PIN):
    """Capacitors with a terminal on NET, each with its other terminal's net and kind."""
    rows = []
    for line in subckt.body:
        if not is_capacitor(line.split()):
            continue
        name, first, second, value = capacitor_line(line, subckt.name)
        if not (on_net(first, net) or on_net(second, net)):
            continue
        other = second if on_net(first, net) else first
        if on_net(other, net):
            kind = "within"
        elif other in supplies or other.lower() in GROUND:
            kind = "supply"
        else:
            kind = "coupling"
        rows.append({"name": name, "other": piece_net(other), "kind": kind, "ff": value})
    return rows


def without_capacitors(subckt, net=OUTPUT_PIN):
    body = []
    for line in subckt.body:
        if is_capacitor(line.split()):
            _, first, second, _ = capacitor_line(line, subckt.name)
            if on_net(first, net) or on_net(second, net):
                continue
        body.append(line)
    return Subckt(subckt.name, list(subckt.ports), body)


def zeroed_junctions(subckt, model, net=OUTPUT_PIN):
    """SUBCKT with ad and pd, or as and ps, at zero on each NET side of MODEL's devices."""
    body, zeroed = [], 0
    for line in subckt.body:
        if not is_device(line.split()):
            body.append(line)
            continue
        device = device_line(line, subckt.name)
        if device.model != model:
            body.append(line)
            continue
        keys = []
        if on_net(device.nodes[0], net):
            keys += ["ad", "pd"]
        if on_net(device.nodes[2], net):
            keys += ["as", "ps"]
        for key in keys:
            if device.value(key) is None:
                raise NetlistError(f"{subckt.name}: device {device.name} gives no {key} on its "
                                   f"{net} side")
        if keys:
            device.params = [(name, "0" if name in keys else text) for name, text in device.params]
            zeroed += len(keys) // 2
            line = device.text()
        body.append(line)
    if not zeroed:
        raise FlowError(f"{subckt.name}: no {model} junction on {net} to zero")
    return Subckt(subckt.name, list(subckt.ports), body)


def without_devices(subckt, model, net=OUTPUT_PIN):
    """SUBCKT less every device of MODEL with a terminal on NET."""
    body, removed = [], 0
    for line in subckt.body:
        if is_device(line.split()):
            device = device_line(line, subckt.name)
            if device.model == model and any(on_net(node, net) for node in device.nodes):
                removed += 1
                continue
        body.append(line)
    if not removed:
        raise FlowError(f"{subckt.name}: no {model} device on {net} to remove")
    return Subckt(subckt.name, list(subckt.ports), body)


def variants(subckt, models, net=OUTPUT_PIN):
    """The netlist taken apart in the order of VARIANTS, each step keeping the ones before."""
    steps = {"full": subckt}
    steps["no_wire"] = without_capacitors(subckt, net)
    steps["no_pmos_junction"] = zeroed_junctions(steps["no_wire"], models["pmos"], net)
    steps["no_nmos_junction"] = zeroed_junctions(steps["no_pmos_junction"], models["nmos"], net)
    steps["no_pmos"] = without_devices(steps["no_nmos_junction"], models["pmos"], net)
    steps["no_nmos"] = without_devices(steps["no_pmos"], models["nmos"], net)
    return steps


def write_variant(subckt, path, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"* {subckt.name}: {note}, written by jeage z-capacitance",
             f".subckt {subckt.name} {' '.join(subckt.ports)}", *subckt.body, ".ends", ""]
    path.write_text("\n".join(lines))
    return path


# ---------------------------------------------------------------------------
# Simulated parts
# ---------------------------------------------------------------------------

def variant_job(slew, netlist, ports, corner, variant):
    job = swing_job(slew, netlist, ports, corner)
    return dataclasses.replace(job, name=f"{job.name}/{variant}")


def reference_job(slew, netlist, ports, corner, variant, level, max_step_ps=REFERENCE_STEP_PS):
    """The swing deck at one A level with the step control study's reference step."""
    vdd = corner["vdd"]
    job = swing_job(slew, netlist, ports, corner, (level,))
    block = level_block(level, slew, vdd)
    if block not in job.deck:
        raise FlowError(f"deck {job.name}: the level block of {DATA_PIN}={level} is not in it")
    deck = job.deck.replace(block, level_block(level, slew, vdd, max_step_ps))
    return dataclasses.replace(job, name=f"{job.name}/{variant}/step_{max_step_ps:g}ps", deck=deck)


def swing_figures(results, level, vdd):
    """Rise, fall and mean capacitance in fF of one A level.

    No sign check here, unlike the flow's pin capacitance, since the last
    variant leaves next to nothing on Z.
    """
    rise = -results[f"q_rise_{level}"] / vdd * 1e15
    fall = results[f"q_fall_{level}"] / vdd * 1e15
    return {"rise_ff": rise, "fall_ff": fall, "mean_ff": 0.5 * (rise + fall)}


def parts(figures, level):
    """Each part in fF at LEVEL, as the drop from the variant before its removal."""
    found = {}
    for part, before, after in PARTS:
        value = figures[before][level]["mean_ff"]
        if after is not None:
            value -= figures[after][level]["mean_ff"]
        found[part] = value
    return found


def check_repeat(copy_ff, flow_ff, tolerance=REPEAT_TOLERANCE):
    """The code-written full netlist must repeat the flow's figure."""
    if not flow_ff > 0:
        raise FlowError(f"the flow's Z capacitance of {flow_ff} fF is not positive")
    gap = abs(copy_ff - flow_ff) / flow_ff
    if gap > tolerance:
        raise FlowError(f"the written copy of the netlist gives {copy_ff:.6g} fF against the "
                        f"flow's {flow_ff:.6g} fF, {gap:.2e} apart where {tolerance:g} is allowed")
    return gap


def behind_nets(subckt, net=OUTPUT_PIN):
    """Nets at the far end of the channel of each device on NET."""
    found = set()
    for device in devices(subckt):
        drain, source = device.nodes[0], device.nodes[2]
        if on_net(drain, net) and not on_net(source, net):
            found.add(piece_net(source))
        elif on_net(source, net) and not on_net(drain, net):
            found.add(piece_net(drain))
    return sorted(found)


def wire_sums(rows, behind=()):
    """Removed capacitance in fF by kind and by the net at its other terminal."""
    by_net = defaultdict(float)
    kinds = {"supply": 0.0, "coupling": 0.0, "within": 0.0}
    for row in rows:
        by_net[(row["other"], row["kind"])] += row["ff"]
        kinds[row["kind"]] += row["ff"]
    nets = [{"net": net, "kind": kind, "ff": value}
            for (net, kind), value in sorted(by_net.items(), key=lambda item: -item[1])]
    return {"nets": nets, "kinds": kinds, "total_ff": sum(kinds.values()),
            "capacitors": len(rows), "behind": list(behind),
            "behind_ff": sum(row["ff"] for row in rows if row["other"] in behind)}


def kit_z_capacitance(kit):
    """The kit's tt Z pin capacitance in fF, read for comparison only."""
    group = read_cell(kit, CELL)
    for pin in group.get_groups("pin"):
        if str(pin.args[0]).strip('"') == OUTPUT_PIN:
            return float(attribute(pin, "capacitance")) * load_unit(kit.path("liberty")) * 1e3
    raise KitError(f"{full_name(CELL)} has no pin {OUTPUT_PIN} in the kit Liberty")


# ---------------------------------------------------------------------------
# Model library
# ---------------------------------------------------------------------------

@dataclass
class Definition:
    text: str
    source: str
    line: int


@dataclass
class ModelLibrary:
    root: Path
    parameters: dict
    conflicts: dict
    subckts: dict
    scale: float

    def where(self, path, line):
        path = Path(path)
        try:
            return f"{path.relative_to(self.root)}:{line}"
        except ValueError:
            return f"{path}:{line}"


INLINE_COMMENT = re.compile(r"\s\$.*$")
ASSIGNMENT     = re.compile(r"(?:^|\s)([A-Za-z_]\w*)\s*=(?!=)")


@dataclass
class LogicalLine:
    text: str
    number: int
    marks: list

    def number_at(self, offset):
        """File line number of the character at OFFSET of the joined text."""
        return max((mark for mark in self.marks if mark[0] <= offset), default=self.marks[0])[1]


def logical_lines(path):
    """Lines of PATH with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"model file {path} not found")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = INLINE_COMMENT.sub("", raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise KitError(f"{path}:{number}: a continuation opens the file")
            line = lines[-1]
            line.marks.append((len(line.text) + 1, number))
            line.text += " " + text[1:].strip()
        else:
            lines.append(LogicalLine(text, number, [(0, number)]))
    return lines


def assignments(text, where):
    """NAME = VALUE pairs of a .param or .model line as (name, value text, offset)."""
    matches = list(ASSIGNMENT.finditer(text))
    if text.strip() and (not matches or text[:matches[0].start()].strip()):
        raise KitError(f"{where}: cannot read the assignments '{text[:60]}'")
    found = []
    for match, following in zip(matches, matches[1:] + [None]):
        end = following.start() if following else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise KitError(f"{where}: {match.group(1)} has no value")
        found.append((match.group(1).lower(), value, match.start(1)))
    return found


def section_lines(lines, section, path):
    """The lines between .lib SECTION and its .endl."""
    chosen, inside, found = [], False, False
    for line in lines:
        words = line.text.lower().split()
        if words[0] == ".lib" and len(words) == 2 and words[1] == section.lower():
            inside = found = True
        elif words[0] == ".endl" and inside:
            inside = False
        elif inside:
            chosen.append(line)
    if not found:
        raise KitError(f"{path} has no .lib section {section}")
    return chosen


def read_library(path, section, root=None):
    """Global parameters, subcircuits and scale of a model file and all it includes."""
    path = Path(path)
    library = ModelLibrary(Path(root or path.parent), {}, {}, {}, None)
    visit(path, section, library, [])
    if library.scale is None:
        library.scale = 1.0
    return library


def visit(path, section, library, stack):
    path = Path(path).resolve()
    if path in stack:
        raise KitError(f"{path} includes itself through {stack[-1]}")
    lines = logical_lines(path)
    if section is not None:
        lines = section_lines(lines, section, path)
    current, skipping = None, False
    for line in lines:
        text, number = line.text, line.number
        words = text.split()
        keyword = words[0].lower()
        where = library.where(path, number)

        # A section of a file read whole is not selected
        if skipping:
            skipping = keyword != ".endl"
            continue
        if keyword == ".lib" and len(words) == 2:
            skipping = True
            continue

        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise KitError(f"{where}: unbalanced .subckt")
            current = words[1].lower()
            library.subckts.setdefault(current, [])
            continue
        if keyword == ".ends":
            current = None
            continue
        if current is not None:
            library.subckts[current].append(Definition(text, str(path), number))
            continue

        if keyword in (".include", ".inc"):
            visit(path.parent / words[1].strip("\"'"), None, library, stack + [path])
        elif keyword == ".lib" and len(words) >= 3:
            visit(path.parent / words[1].strip("\"'"), words[2], library, stack + [path])
        elif keyword == ".param":
            for name, value, offset in assignments(text[len(words[0]):], where):
                definition = Definition(value, str(path), line.number_at(len(words[0]) + offset))
                known = library.parameters.get(name)
                if known is not None and known.text != value:
                    library.conflicts.setdefault(name, [known]).append(definition)
                library.parameters[name] = definition
        elif keyword in (".option", ".options") and "parser" not in text.lower():
            match = re.search(r"\bscale\s*=\s*(\S+)", text, re.IGNORECASE)
            if match:
                scale = spice_number(match.group(1))
                if library.scale is not None and library.scale != scale:
                    raise KitError(f"{where}: scale {scale} after {library.scale}")
                library.scale = scale


# ---------------------------------------------------------------------------
# Parameter expressions
# ---------------------------------------------------------------------------

NUMBER_TOKEN = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                          r"(meg|[tgkmunpfa])?(?![\w.])", re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
             "min": min, "max": max, "pow": math.pow}

# Process and mismatch draws take their first argument, the nominal value
DRAWS = {"agauss", "gauss", "aunif", "unif", "limit"}


def python_expression(text):
    def number(match):
        return repr(spice_number(match.group(0)))
    expression = text.strip().strip("'\"").replace("{", "(").replace("}", ")").replace("^", "**")
    return NUMBER_TOKEN.sub(number, expression)


def evaluate(text, library, used=None, stack=()):
    """Value of a parameter expression, with every global name it reaches added to USED."""
    try:
        tree = ast.parse(python_expression(text), mode="eval")
    except SyntaxError:
        raise KitError(f"cannot read the expression '{text}'") from None
    return node_value(tree.body, text, library, used, stack)


def node_value(node, text, library, used, stack):
    def value(child):
        return node_value(child, text, library, used, stack)

    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        name = node.id.lower()
        if name in stack:
            raise KitError(f"parameter {name} refers to itself")
        if name not in library.parameters:
            raise KitError(f"parameter {name} of '{text}' is not defined")
        if name in library.conflicts:
            places = ", ".join(library.where(d.source, d.line) for d in library.conflicts[name])
            raise KitError(f"parameter {name} is defined differently at {places}")
        definition = library.parameters[name]
        if used is not None:
            used[name] = definition
        return evaluate(definition.text, library, used, stack + (name,))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
    if isinstance(node, ast.BinOp):
        operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                      ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                      ast.Pow: lambda a, b: a ** b}
        for kind, operation in operations.items():
            if isinstance(node.op, kind):
                return operation(value(node.left), value(node.right))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        name = node.func.id.lower()
        if name in DRAWS and node.args:
            return value(node.args[0])
        if name in FUNCTIONS:
            return float(FUNCTIONS[name](*[value(argument) for argument in node.args]))
    raise KitError(f"the expression '{text}' uses a form the hand calculation does not read")


# ---------------------------------------------------------------------------
# Model cards
# ---------------------------------------------------------------------------

@dataclass
class ModelCard:
    name: str
    source: str
    line: int
    values: dict

    def number(self, key, library, used=None):
        if key not in self.values:
            raise KitError(f"model card {self.name} ({library.where(self.source, self.line)}) "
                           f"gives no {key}")
        return evaluate(self.values[key], library, used)


def model_cards(library, device_model):
    """The binned cards of the model that the subcircuit DEVICE_MODEL instantiates."""
    lines = library.subckts.get(device_model.lower())
    if lines is None:
        raise KitError(f"the model library defines no subcircuit {device_model}")
    instances = [line.text.split() for line in lines if line.text[0] in "mM"]
    if not instances or len(instances[0]) < 6:
        raise KitError(f"subcircuit {device_model} holds no transistor line")
    base = instances[0][5].lower()
    cards = []
    for line in lines:
        words = line.text.split()
        if words[0].lower() != ".model" or len(words) < 3:
            continue
        name = words[1].lower()
        if name != base and not re.fullmatch(rf"{re.escape(base)}\.\d+", name):
            continue
        body = line.text.split(None, 3)[3] if len(words) > 3 else ""
        body = body.strip()
        if body.startswith("(") and body.endswith(")"):
            body = body[1:-1]
        values = {name: value for name, value, _ in
                  assignments(body, library.where(line.source, line.line))}
        cards.append(ModelCard(name, line.source, line.line, values))
    if not cards:
        raise KitError(f"subcircuit {device_model} holds no card of model {base}")
    return cards


def close(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def within(value, low, high, closed=False):
    """ngspice's binning rule, low <= value < high; the closed reading as its fallback."""
    if closed:
        return close(value, low) or close(value, high) or low < value < high
    return (value > low or close(value, low)) and value < high and not close(value, high)


def select_card(cards, length, width, library):
    """The one card whose bin holds LENGTH and WIDTH in metres."""
    limits = [[card.number(key, library) for key in ("lmin", "lmax", "wmin", "wmax")]
              for card in cards]
    for closed in (False, True):
        fits = [card for card, (lmin, lmax, wmin, wmax) in zip(cards, limits)
                if within(length, lmin, lmax, closed) and within(width, wmin, wmax, closed)]
        if len(fits) > 1:
            raise KitError(f"l = {length:g} m and w = {width:g} m fit {len(fits)} bins "
                           f"({', '.join(card.name for card in fits)})")
        if fits:
            return fits[0]
    raise KitError(f"no bin of {cards[0].name.split('.')[0]} holds l = {length:g} m and "
                   f"w = {width:g} m")


# ---------------------------------------------------------------------------
# Hand calculation of a junction
# ---------------------------------------------------------------------------

# Per-area, isolation sidewall and gate-edge terms of a BSIM4 junction
TERMS = (("area",      "cj",    "mj",    "pb"),
         ("sidewall",  "cjsw",  "mjsw",  "pbsw"),
         ("gate edge", "cjswg", "mjswg", "pbswg"))
TEMPERATURE = {"cj": "tcj", "cjsw": "tcjsw", "cjswg": "tcjswg",
               "pb": "tpb", "pbsw": "tpbsw", "pbswg": "tpbswg"}
SIDE_LETTER = {"drain": "d", "source": "s"}


@dataclass
class Junction:
    device: str
    terminal: str
    bulk: str
    area: float
    perimeter: float
    width: float
    length: float
    fingers: float


def output_junctions(subckt, model, net=OUTPUT_PIN):
    """Drain and source junctions of MODEL's devices on NET, in netlist units."""
    found = []
    for device in devices(subckt):
        if device.model != model:
            continue
        for terminal, node, area, perimeter in (("drain", device.nodes[0], "ad", "pd"),
                                                ("source", device.nodes[2], "as", "ps")):
            if not on_net(node, net):
                continue
            values = {key: device.value(key) for key in (area, perimeter, "w", "l")}
            missing = [key for key, value in values.items() if value is None]
            if missing:
                raise NetlistError(f"{subckt.name}: device {device.name} gives no "
                                   f"{', '.join(missing)}")
            fingers = device.value("nf") or 1.0
            found.append(Junction(device.name, terminal, device.nodes[3], values[area],
                                  values[perimeter], values["w"], values["l"], fingers))
    if not found:
        raise FlowError(f"{subckt.name}: no {model} junction on {net}")
    return found


def card_parameter(card, stem, terminal, library, used):
    """A junction parameter of the terminal's side; BSIM4 gives the drain the source's
    value when the card leaves the drain's out, and takes the bare name for the source's."""
    letter = SIDE_LETTER[terminal]
    names = [stem + letter] + ([stem + "s"] if letter == "d" else []) + [stem]
    for name in names:
        if name in card.values:
            return name, card.number(name, library, used)
    raise KitError(f"model card {card.name} ({library.where(card.source, card.line)}) gives "
                   f"none of {', '.join(names)}")


def junction_card(library, model, junctions):
    """The card of the junctions' bin with every value the hand calculation takes."""
    sizes = {(junction.length, junction.width / junction.fingers) for junction in junctions}
    if len(sizes) != 1:
        raise FlowError(f"the {model} junctions on {OUTPUT_PIN} span {len(sizes)} sizes, "
                        "where the hand calculation takes one bin")
    (length, width), = sizes
    card = select_card(model_cards(library, model), length * library.scale,
                       width * library.scale, library)
    terminals = sorted({junction.terminal for junction in junctions})
    values, names, used = {}, {}, {}
    for terminal in terminals:
        for _, *stems in TERMS:
            for stem in stems:
                name, value = card_parameter(card, stem, terminal, library, used)
                known = values.get(stem)
                if known is not None and not close(known, value):
                    raise FlowError(f"model card {card.name}: {stem} differs between drain "
                                    "and source")
                values[stem], names[stem] = value, name
    for key in ("permod", "tnom", "dwc", "xw", *TEMPERATURE.values()):
        values[key] = card.number(key, library, used)
        names[key] = key
    values["dwj"] = card.number("dwj", library, used) if "dwj" in card.values else values["dwc"]
    names["dwj"] = "dwj" if "dwj" in card.values else "dwc"
    for key in ("wlc", "wwc", "wwlc"):
        if key in card.values and card.number(key, library, used) != 0:
            raise FlowError(f"model card {card.name} gives {key} = "
                            f"{card.values[key]}, which makes dwj depend on size")
    return {"card": card.name, "where": library.where(card.source, card.line),
            "length_m": length * library.scale, "width_m": width * library.scale,
            "scale": library.scale, "values": values, "names": names,
            "expressions": {stem: card.values[name] for stem, name in names.items()},
            "globals": {name: {"text": definition.text,
                               "where": library.where(definition.source, definition.line)}
                        for name, definition in sorted(used.items())}}


def at_temperature(values, temperature):
    """Junction values moved from the card's tnom by its first-order coefficients."""
    moved = dict(values)
    change = temperature - values["tnom"]
    for stem, coefficient in TEMPERATURE.items():
        if stem.startswith("cj"):
            moved[stem] = values[stem] * (1 + values[coefficient] * change)
        else:
            moved[stem] = values[stem] - values[coefficient] * change
    return moved


def depletion_charge(zero_bias, potential, grading, reverse):
    """Charge held by a reverse-biased junction term, in the units of ZERO_BIAS times volts."""
    if reverse < 0:
        raise FlowError(f"a junction at {reverse:g} V is forward biased, outside the hand "
                        "calculation")
    if not potential > 0 or not grading < 1:
        raise FlowError(f"a junction term with pb = {potential:g} V and m = {grading:g} "
                        "has no depletion charge of this form")
    return zero_bias * potential / (1 - grading) * ((1 + reverse / potential) ** (1 - grading) - 1)


def junction_terms(junctions, values, scale, rails, is_pmos, vdd):
    """Zero-bias and mean capacitance in fF of each term over a full swing of the net.

    The junction sees the net against its bulk, so an NMOS junction is reverse
    biased by the net's voltage over VNB and a PMOS one by VPB's over the net's.
    """
    terms = {name: {"geometry": 0.0, "zero_bias_ff": 0.0, "charge_fc": 0.0}
             for name, *_ in TERMS}
    for junction in junctions:
        if junction.bulk not in rails:
            raise FlowError(f"device {junction.device}: bulk {junction.bulk} is not a rail")
        bulk = rails[junction.bulk]
        ends = [(bulk - level) if is_pmos else (level - bulk) for level in (0.0, vdd)]
        gate_edge = (junction.width / junction.fingers * scale + values["xw"]
                     - 2 * values["dwj"]) * junction.fingers
        perimeter = junction.perimeter * scale
        isolation = perimeter - gate_edge if values["permod"] == 1 else perimeter

        # BSIM4 drops a sidewall whose length comes out negative
        geometry = {"area": junction.area * scale ** 2, "sidewall": max(isolation, 0.0),
                    "gate edge": gate_edge}
        for name, unit, grading, potential in TERMS:
            zero_bias = values[unit] * geometry[name] * 1e15
            charge = [depletion_charge(zero_bias, values[potential], values[grading], reverse)
                      for reverse in ends]
            terms[name]["geometry"] += geometry[name]
            terms[name]["zero_bias_ff"] += zero_bias
            terms[name]["charge_fc"] += abs(charge[1] - charge[0])
    for term in terms.values():
        term["mean_ff"] = term["charge_fc"] / vdd
    return terms


def hand_calculation(library, subckt, model, rails, vdd, temperature, net=OUTPUT_PIN):
    """The Z-side junctions of MODEL by hand, at the card's tnom and moved to TEMPERATURE."""
    junctions = output_junctions(subckt, model, net)
    card = junction_card(library, model, junctions)
    is_pmos = "pfet" in model
    terms = junction_terms(junctions, card["values"], library.scale, rails, is_pmos, vdd)
    moved = junction_terms(junctions, at_temperature(card["values"], temperature),
                           library.scale, rails, is_pmos, vdd)
    zeroed = ("area", "sidewall")
    return {"model": model, "junctions": [dataclasses.asdict(j) for j in junctions],
            "card": card, "terms": terms,
            "zeroed_ff": sum(terms[name]["mean_ff"] for name in zeroed),
            "zeroed_at_temperature_ff": sum(moved[name]["mean_ff"] for name in zeroed),
            "gate_edge_ff": terms["gate edge"]["mean_ff"], "temperature": temperature}


def agreement(hand_ff, simulated_ff, limit=HAND_AGREEMENT):
    """Gap of the hand figure from the simulated one, as a share of the simulated one."""
    if not simulated_ff > 0:
        raise FlowError(f"a simulated part of {simulated_ff:g} fF has nothing to compare with")
    gap = (hand_ff - simulated_ff) / simulated_ff
    return {"gap": gap, "within": abs(gap) <= limit, "limit": limit}


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def rail_levels(kit, vdd):
    supplies = kit.settings["supplies"]
    return {**{name: vdd for name in supplies["power"]},
            **{name: 0.0 for name in supplies["ground"]}}


def measure_split(kit, corner, netlist, folder, workers=WORKERS, build=None):
    """Every part of the disabled Z capacitance, simulated and by hand, as plain data."""
    netlist, folder = Path(netlist), Path(folder)
    name = full_name(CELL)
    ports = cell_ports(netlist, CELL)
    subckt = read_subckt(netlist.read_text(), name, str(netlist))
    models = output_models(subckt)
    vdd = corner["vdd"]

    # Variants written by code, the first a plain copy
    steps = variants(subckt, models)
    notes = dict(VARIANTS)
    paths = {variant: write_variant(steps[variant], folder / "netlists" / f"{name}.{variant}.sp",
                                    notes[variant])
             for variant in steps}

    # The flow's own figure on the source netlist, then every variant at the
    # flow's step and, at the flow's level, at the reference step
    flow = z_capacitance(kit, corner, netlist, workers, build)
    level = flow["data_level"]
    slew = first_slew(kit)
    jobs = [variant_job(slew, paths[variant], ports, corner, variant) for variant in steps]
    jobs += [reference_job(slew, paths[variant], ports, corner, variant, level)
             for variant in steps]
    results = iter(run_jobs(jobs, workers, build))
    figures = {variant: {str(each): swing_figures(found, each, vdd) for each in (0, 1)}
               for variant, found in zip(steps, results)}
    reference = {variant: {str(level): swing_figures(found, level, vdd)}
                 for variant, found in zip(steps, results)}
    total = figures["full"][str(level)]["mean_ff"]
    repeat = check_repeat(total, flow["capacitance"] * 1e3)

    # Wire and junctions
    wire = wire_sums(output_capacitors(subckt, kit.supplies), behind_nets(subckt))
    library = read_library(kit.path("models"), corner["section"], kit.root)
    rails = rail_levels(kit, vdd)
    hand = {kind: hand_calculation(library, subckt, model, rails, vdd, corner["temp"])
            for kind, model in models.items()}
    found = {str(each): parts(figures, str(each)) for each in (0, 1)}
    fine = parts(reference, str(level))
    for kind in ("pmos", "nmos"):
        hand[kind]["agreement"] = agreement(hand[kind]["zeroed_ff"],
                                            found[str(level)][f"{kind}_junction"])
        hand[kind]["reference_agreement"] = agreement(hand[kind]["zeroed_at_temperature_ff"],
                                                      fine[f"{kind}_junction"])

    counts = {kind: len([d for d in devices(subckt) if d.model == model
                         and any(on_net(node, OUTPUT_PIN) for node in d.nodes)])
              for kind, model in models.items()}
    return {"cell": name, "corner": corner["name"], "vdd": vdd, "temp": corner["temp"],
            "slew_ns": slew, "level": level, "netlist": str(netlist),
            "variant_folder": str(folder / "netlists"), "models": models, "devices": counts,
            "flow_ff": {str(each): values["capacitance"] * 1e3
                        for each, values in flow["levels"].items()},
            "repeat_gap": repeat, "variants": figures, "parts": found,
            "sum_ff": {each: sum(values.values()) for each, values in found.items()},
            "step_ps": MAX_STEP_PS, "reference_step_ps": REFERENCE_STEP_PS,
            "reference_variants": reference, "reference_parts": fine,
            "reference_sum_ff": sum(fine.values()),
            "wire": wire, "hand": hand, "kit_ff": kit_z_capacitance(kit),
            "jobs": len(jobs) + 1, "workers": workers}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def share(value, total):
    return f"{100 * value / total:.1f}"


def repeat_words(gap):
    return "exactly" if gap == 0 else f"to within {100 * gap:.4f} %"


def relative(path):
    path = Path(path)
    try:
        return str(path.relative_to(project_path()))
    except ValueError:
        return str(path)


def level_words(level):
    return f"{DATA_PIN} high" if int(level) == 1 else f"{DATA_PIN} low"


def design_section(data):
    level = str(data["level"])
    other = str(1 - int(level))
    models, counts = data["models"], data["devices"]
    return [
        "## 1 Design and measurement", "",
        f"{data['cell']} drives {OUTPUT_PIN} from {DATA_PIN} while {ENABLE_PIN} is low, and "
        f"{OUTPUT_PIN} floats while {ENABLE_PIN} is high. Its output stage is "
        f"{counts['pmos']} {models['pmos']} and {counts['nmos']} {models['nmos']} devices with a "
        f"terminal on {OUTPUT_PIN}, each in series with an enable device that is off while "
        f"{ENABLE_PIN} is high. The output gates follow the inverse of {DATA_PIN}. With "
        f"{DATA_PIN} high they sit at 0 V, so the output PMOS conducts once {OUTPUT_PIN} rises "
        f"past its threshold and takes the node behind it along. With {DATA_PIN} low the output "
        f"NMOS does the same once {OUTPUT_PIN} falls a threshold below the rail.", "",
        f"The flow measures {OUTPUT_PIN} with {ENABLE_PIN} held high. A source drives "
        f"{OUTPUT_PIN} from rail to rail at the kit's first slew of {data['slew_ns']:g} ns and "
        "back, the charge it delivers is integrated over each swing, and the capacitance is that "
        f"charge over the {data['vdd']:g} V swing, averaged over both directions. On the "
        f"repaired extraction it gives {data['flow_ff'][level]:.2f} fF with "
        f"{level_words(level)}, the level the flow writes, and {data['flow_ff'][other]:.2f} fF "
        f"with {level_words(other)}. The kit's tt Liberty gives {data['kit_ff']:.2f} fF.", ""]


PART_WORDS = {
    "wire":          "extracted wire, every capacitor on a Z node",
    "pmos_junction": "output PMOS junctions on Z, area and isolation sidewall",
    "nmos_junction": "output NMOS junctions on Z, area and isolation sidewall",
    "pmos_devices":  "rest of the output PMOS devices",
    "nmos_devices":  "rest of the output NMOS devices",
    "left":          "left on Z with all of the above removed",
}


OTHER_STACK = {"pmos_devices": "nmos_devices", "nmos_devices": "pmos_devices"}


def largest_words(data):
    """The largest part, and the kit's figure against the total without it."""
    level, other = str(data["level"]), str(1 - int(data["level"]))
    found, total = data["parts"][level], data["variants"]["full"][level]["mean_ff"]
    largest = max(found, key=found.get)
    conducting = "pmos_devices" if int(level) == 1 else "nmos_devices"
    if largest != conducting:
        return f"The largest part is the {PART_WORDS[largest]}, {found[largest]:.3f} fF."
    rest = total - found[largest]
    held = "within" if rest <= data["kit_ff"] <= total else "outside"
    swapped = data["parts"][other][OTHER_STACK[largest]]
    return (f"The largest part is the rest of the output stack that conducts with "
            f"{level_words(level)}, {found[largest]:.3f} fF, which holds that stack's channel "
            "charge and all that hangs on the node behind it. The other stack's rest takes that "
            f"place with {level_words(other)}, at {swapped:.3f} fF. The kit's "
            f"{data['kit_ff']:.2f} fF lies {held} the range from the total without this part, "
            f"{rest:.3f} fF, to the total.")


def parts_section(data):
    level, other = str(data["level"]), str(1 - int(data["level"]))
    found, total = data["parts"][level], data["variants"]["full"][level]["mean_ff"]
    fine = data["reference_parts"]
    fine_total = data["reference_variants"]["full"][level]["mean_ff"]
    step, reference = data["step_ps"], data["reference_step_ps"]
    lines = ["## 2 Parts", "",
             "The netlist is taken apart one group at a time in the order of the table, each "
             "step keeping the removals before it, and each part is the fall in capacitance that "
             "its removal gives. Every variant is a copy of the subcircuit written by code and "
             f"measured by the flow's own swing deck at its maximum step of {step:g} ps. The "
             f"shares are of the total with {level_words(level)}. The figures with "
             f"{level_words(other)} come from the same runs, and the last column repeats "
             f"{level_words(level)} at the step control study's reference step of "
             f"{reference:g} ps.", "",
             f"| part | {level_words(level)} fF | share % | {level_words(other)} fF | "
             f"{level_words(level)} at {reference:g} ps fF |", "|---|---|---|---|---|"]
    for part, *_ in PARTS:
        lines.append(f"| {PART_WORDS[part]} | {found[part]:.3f} | {share(found[part], total)} | "
                     f"{data['parts'][other][part]:.3f} | {fine[part]:.3f} |")
    lines += [f"| sum of the parts | {data['sum_ff'][level]:.3f} | "
              f"{share(data['sum_ff'][level], total)} | {data['sum_ff'][other]:.3f} | "
              f"{data['reference_sum_ff']:.3f} |",
              f"| full netlist, the total | {total:.3f} | 100.0 | "
              f"{data['variants']['full'][other]['mean_ff']:.3f} | {fine_total:.3f} |",
              f"| kit tt Liberty | {data['kit_ff']:.3f} | {share(data['kit_ff'], total)} | "
              f"{data['kit_ff']:.3f} | {data['kit_ff']:.3f} |", ""]
    hand = data["hand"]
    pmos_rest, nmos_rest = found["pmos_devices"], found["nmos_devices"]
    lines += [
        f"The parts add up to {data['sum_ff'][level]:.3f} fF against the total of "
        f"{total:.3f} fF, and the code-written copy of the full netlist repeats the flow's "
        f"figure {repeat_words(data['repeat_gap'])}. {largest_words(data)} The total at the "
        f"reference step lies {100 * (fine_total - total) / total:.1f} % above the flow's "
        "figure.", "",
        "Zeroing ad and pd, or as and ps, removes the area and isolation sidewall terms of a "
        "junction. The gate-edge sidewall term depends on the device's width alone, so it stays "
        "with the device and falls into the rest of the device, where the hand calculation of "
        f"section 4 puts {hand['pmos']['gate_edge_ff']:.3f} fF of the {pmos_rest:.3f} fF for "
        f"the PMOS and {hand['nmos']['gate_edge_ff']:.3f} fF of the {nmos_rest:.3f} fF for the "
        "NMOS. The rest also holds the gate overlap, the channel and, for a device that "
        "conducts, the node behind it. These belong to one device instance and to the nets "
        "behind it, so taking netlist lines away cannot split them further without moving the "
        "device's operating point.", ""]
    return lines


def wire_section(data):
    level = str(data["level"])
    wire = data["wire"]
    simulated = data["parts"][level]["wire"]
    kinds = wire["kinds"]
    gap = wire["total_ff"] - simulated
    lines = ["## 3 Extracted wire on Z", "",
             f"The extraction splits {OUTPUT_PIN} into pieces joined by resistors, and "
             f"{wire['capacitors']} capacitors have a terminal on one of them. The table sums "
             "them by the net at the other terminal.", "",
             "| net | kind | fF |", "|---|---|---|"]
    for row in wire["nets"]:
        lines.append(f"| {row['net']} | {row['kind']} | {row['ff']:.3f} |")
    lines += ["",
              f"The capacitors sum to {wire['total_ff']:.3f} fF, of which {kinds['supply']:.3f} fF "
              f"go to the supplies, {kinds['coupling']:.3f} fF couple to signal nets and "
              f"{kinds['within']:.3f} fF lie between two pieces of {OUTPUT_PIN}. Their removal "
              f"lowers the measured capacitance with {level_words(level)} by {simulated:.3f} fF, "
              f"{abs(gap):.3f} fF {'less' if gap >= 0 else 'more'} than their sum. A capacitor to "
              f"a node that moves with {OUTPUT_PIN} draws less charge than its value. Of the "
              f"coupling, {wire['behind_ff']:.3f} fF goes to {' and '.join(wire['behind'])}, the "
              "nodes between the output and enable devices, which the enable devices leave "
              f"floating and which follow {OUTPUT_PIN} through an output device whenever it "
              "conducts.", ""]
    return lines


def parameter_rows(hand):
    card = hand["card"]
    rows = []
    for stem in ("cj", "mj", "pb", "cjsw", "mjsw", "pbsw", "cjswg", "mjswg", "pbswg", "permod",
                 "dwj", "xw", "tnom", "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg"):
        name = card["names"][stem]
        label = name if name == stem or stem != "dwj" else f"dwj, taken from {name}"
        rows.append(f"| {label} | {card['values'][stem]:.6g} | `{card['expressions'][stem]}` |")
    return rows


def closing(verdict, fine_verdict):
    """Whether the reference step and the temperature close the gap at the flow's step."""
    if abs(fine_verdict["gap"]) < abs(verdict["gap"]):
        return ("Most of the gap at the flow's step thus comes from the step and the rest from "
                "the temperature.")
    return "The reference step and the temperature do not close the gap."


def hand_section(data):
    level = str(data["level"])
    step, reference = data["step_ps"], data["reference_step_ps"]
    lines = ["## 4 Junctions by hand", "",
             "Each Z-side junction is taken from the netlist's area and perimeter and from the "
             "model card that the device's w and l select, read from the kit's model library "
             "through its .lib and .include chain. Each of the area, isolation sidewall and "
             "gate-edge terms stores Q(V) = C0 pb / (1 - m) ((1 + V / pb)^(1 - m) - 1) at a "
             "reverse bias V, the junction seeing Z against VNB for the NMOS and VPB against Z "
             f"for the PMOS. The mean capacitance is the charge over the swing from 0 to "
             f"{data['vdd']:g} V divided by the swing. With permod = 1 the netlist's perimeter "
             "includes the gate edge, so the isolation sidewall is the perimeter less the "
             "effective width w + xw - 2 dwj, and the gate-edge term takes that width.", ""]
    for number, kind in enumerate(("nmos", "pmos"), 1):
        hand = data["hand"][kind]
        card = hand["card"]
        simulated = data["parts"][level][f"{kind}_junction"]
        fine = data["reference_parts"][f"{kind}_junction"]
        verdict, fine_verdict = hand["agreement"], hand["reference_agreement"]
        globals_text = ", ".join(f"{name} = `{entry['text']}` ({entry['where']})"
                                 for name, entry in card["globals"].items())
        lines += [f"### 4.{number} {hand['model']}", "",
                  f"The {len(hand['junctions'])} Z-side junctions of {hand['model']} have "
                  f"w = {card['width_m'] * 1e6:g} um and l = {card['length_m'] * 1e6:g} um, which "
                  f"select card {card['card']} at {card['where']}. The table gives the values "
                  "used, in SI units, with the card's expression for each. The expressions reach "
                  f"the global parameters {globals_text}.", "",
                  "| parameter | value | card expression |", "|---|---|---|"]
        lines += parameter_rows(hand)
        lines += ["", "The terms sum over the junctions as follows.", "",
                  "| term | geometry | zero-bias fF | mean over the swing fF |",
                  "|---|---|---|---|"]
        for name, term in hand["terms"].items():
            geometry = (f"{term['geometry'] * 1e12:.4f} um2" if name == "area"
                        else f"{term['geometry'] * 1e6:.4f} um")
            lines.append(f"| {name} | {geometry} | {term['zero_bias_ff']:.4f} | "
                         f"{term['mean_ff']:.4f} |")
        lines += ["",
                  f"Zeroing ad and pd removes the area and sidewall terms, "
                  f"{hand['zeroed_ff']:.4f} fF by hand at the card's tnom of "
                  f"{card['values']['tnom']:g} C against {simulated:.4f} fF simulated at "
                  f"{step:g} ps, {100 * verdict['gap']:+.1f} % off, "
                  f"{'within' if verdict['within'] else 'outside'} the "
                  f"{100 * verdict['limit']:.0f} % at which `make z-capacitance` fails. Moved to "
                  f"{hand['temperature']:g} C by the card's temperature coefficients, the same "
                  f"terms give {hand['zeroed_at_temperature_ff']:.4f} fF against "
                  f"{fine:.4f} fF simulated at {reference:g} ps, "
                  f"{100 * fine_verdict['gap']:+.2f} % off. {closing(verdict, fine_verdict)}",
                  ""]
    lines += ["The hand calculation at tnom leaves out the temperature scaling, whose size the "
              "figures above give. It takes the perimeter mode from the card's permod and dwj as "
              "a constant, since the card's wlc, wwc and wwlc are zero, and it takes every "
              "process and mismatch draw of the library at its nominal value. It leaves out the "
              "junctions behind a conducting device, the gate overlap and the channel, which "
              "section 2 counts in the rest of each device.", ""]
    return lines


def z_split_report(data, output, command):
    """reports/z_capacitance.md from the data of measure_split."""
    lines = [f"# Disabled {OUTPUT_PIN} capacitance of {short_name(data['cell'])}", ""]
    lines += design_section(data)
    lines += parts_section(data)
    lines += wire_section(data)
    lines += hand_section(data)
    lines += ["## 5 Run", "",
              f"The figures come from `{command}`, which reads the built netlist "
              f"{relative(data['netlist'])} at {data['corner']}, writes the variants under "
              f"{relative(data['variant_folder'])} and runs {data['jobs']} ngspice jobs with "
              f"{data['workers']} workers. The data are also written to "
              f"{relative(Path(data['variant_folder']).parent / 'z_capacitance.json')}.", ""]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    return output


def run_z_split(output=None, workers=WORKERS, corner_name="tt", command="make z-capacitance"):
    """Measure the built ebufn_4 netlist of a corner and write the data and the report."""
    kit = Kit.load()
    corner = load_corner(kit, corner_name)
    build = project_path("build", "zsplit")
    folder = build / corner_name
    netlist = project_path("build", "netlist", corner_name, f"{full_name(CELL)}.sp")
    data = measure_split(kit, corner, netlist, folder, workers, build)
    write_json(data, folder / "z_capacitance.json")
    return data, z_split_report(data, output or project_path("reports", "z_capacitance.md"),
                                command)
