# ---------------------------------------------------------------------------
# netlist.py  SPICE subcircuit reading and device summaries
# ---------------------------------------------------------------------------

import re
from collections import defaultdict
from dataclasses import dataclass, field

from .errors import NetlistError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if match is None:
        raise NetlistError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def is_pmos(self):
        return "pfet" in self.model

    @property
    def is_nmos(self):
        return "nfet" in self.model


@dataclass
class Subckt:
    name: str
    ports: list
    body: list

    def devices(self):
        found = []
        for line in self.body:
            words = line.split()
            if not words or words[0][0].upper() not in "XM":
                continue
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(positional) < 5 or not ("fet" in positional[4]):
                continue
            try:
                values = {k.lower(): spice_number(v) for k, v in params.items()}
            except NetlistError as error:
                raise NetlistError(f"{self.name}: device {words[0]}: {error}") from None
            found.append(Device(words[0], positional[:4], positional[4], values))
        return found


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text, source="netlist"):
    subckts = {}
    current = None
    for line in join_continuations(text):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{source}: unbalanced or empty .subckt line '{line}'")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    if not subckts:
        raise NetlistError(f"{source}: no .subckt found")
    return subckts


def read_subckt(text, name, source="netlist"):
    subckts = parse_subckts(text, source)
    if name not in subckts:
        raise NetlistError(f"{source}: no subcircuit {name}")
    return subckts[name]


# ---------------------------------------------------------------------------
# Device summaries
# ---------------------------------------------------------------------------

def device_summary(subckt):
    summary = defaultdict(lambda: {"count": 0, "width": 0.0})
    for device in subckt.devices():
        if "w" not in device.params:
            raise NetlistError(f"{subckt.name}: device {device.name} has no width")
        multiplier = device.params.get("m", 1.0)
        summary[device.model]["count"] += int(round(multiplier))
        summary[device.model]["width"] += device.params["w"] * multiplier
    return dict(summary)


def compare_devices(extracted, schematic, tolerance=0.01):
    """Differences between two device summaries; empty when they agree."""
    problems = []
    for model in sorted(set(extracted) | set(schematic)):
        got = extracted.get(model)
        want = schematic.get(model)
        if got is None or want is None:
            problems.append(f"{model}: present in only one netlist")
            continue
        if got["count"] != want["count"]:
            problems.append(f"{model}: {got['count']} devices against {want['count']}")
        error = abs(got["width"] - want["width"]) / want["width"]
        if error > tolerance:
            problems.append(f"{model}: total width {got['width']:.4g} against "
                            f"{want['width']:.4g} ({100 * error:.2f} %)")
    return problems


def reorder_ports(text, name, ports):
    """Rewrite the .subckt line of NAME, with its continuations, to the given port order."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)$",
                         re.MULTILINE | re.IGNORECASE)
    match = pattern.search(text)
    if match is None:
        raise NetlistError(f"no .subckt line for {name}")
    present = match.group(1).replace("\n+", " ").split()
    if sorted(present) != sorted(ports):
        raise NetlistError(f"{name}: ports {present} differ from the schematic's {ports}")
    return text[:match.start()] + f".subckt {name} {' '.join(ports)}" + text[match.end():]


# ---------------------------------------------------------------------------
# Connectivity
# ---------------------------------------------------------------------------

# Magic names the pieces of a resistor-split net NET.nK and its device terminals NET.tK
PIECE = re.compile(r"^(.+)\.[nt]\d+$")


def piece_net(node):
    """The net of an extracted node piece (A.t5 is a piece of A)."""
    match = PIECE.match(node)
    return match.group(1) if match else node


def element_lines(subckt, letter):
    lines = (line.split() for line in subckt.body)
    return [words for words in lines if words and words[0][0].upper() == letter]


def resistor_pairs(subckt):
    """The two nodes of every resistor of SUBCKT."""
    pairs = []
    for words in element_lines(subckt, "R"):
        if len(words) < 4:
            raise NetlistError(f"{subckt.name}: resistor line '{' '.join(words)}' is incomplete")
        pairs.append((words[1], words[2]))
    return pairs


def joined_groups(pairs, nodes=()):
    """A map from each node of PAIRS and NODES to the root of the group that the
    pairs join it into."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in pairs:
        parent[root(first)] = root(second)
    for node in nodes:
        root(node)
    return {node: root(node) for node in list(parent)}
