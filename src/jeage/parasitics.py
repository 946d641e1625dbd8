# ---------------------------------------------------------------------------
# parasitics.py  Capacitance repair and per-net check of extractions
# ---------------------------------------------------------------------------

import re
import shlex
from collections import defaultdict
from dataclasses import dataclass

from .errors import ExtractionError, NetlistError
from .netlist import PIECE, read_subckt, spice_number

NET_TOLERANCE = 0.01
SMALLEST_AF   = 1.0


# ---------------------------------------------------------------------------
# Magic's .ext capacitance
# ---------------------------------------------------------------------------

@dataclass
class ExtCapacitance:
    substrate: str
    nodes: dict
    couplings: dict


def net_of(node):
    """The net of a netlist node or .ext node name: Y.t3 and a_76_199# both name
    their net without the piece suffix or Magic's trailing '#'."""
    match = PIECE.match(node)
    return (match.group(1) if match else node).rstrip("#")


def read_ext(text, source=".ext file"):
    """Substrate capacitance of every node and coupling of every pair, in aF."""
    substrate, scale, nodes, couplings = None, None, {}, defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("scale", "node", "substrate", "cap"):
            continue
        if words[0] != "scale" and scale is None:
            raise ExtractionError(f"{source}: line {number} comes before the scale line")
        try:
            fields = shlex.split(line)
            if words[0] == "scale":
                # Magic's capacitance unit is the attofarad times the second factor
                scale = float(fields[2])
            elif words[0] == "substrate":
                substrate = net_of(fields[1])
            elif words[0] == "node":
                nodes[net_of(fields[1])] = scale * float(fields[3])
            else:
                pair = tuple(sorted((net_of(fields[1]), net_of(fields[2]))))
                couplings[pair] += scale * float(fields[3])
        except (IndexError, ValueError):
            raise ExtractionError(f"{source}: line {number} cannot be read: '{line}'") from None
    if substrate is None:
        raise ExtractionError(f"{source}: no substrate line")
    if not nodes:
        raise ExtractionError(f"{source}: no node lines")
    stray = sorted({net for pair in couplings for net in pair} - set(nodes) - {substrate})
    if stray:
        raise ExtractionError(f"{source}: couplings of {', '.join(stray)}, which no node line "
                              "names")
    return ExtCapacitance(substrate, nodes, dict(couplings))


def written_af(value):
    """A capacitance as ext2spice writes it: to 0.01 aF, and zero under 1 aF."""
    return 0.0 if value < SMALLEST_AF else round(value, 2)


def capacitor_value(value_af):
    return f"{value_af / 1000:.6g}f"


# ---------------------------------------------------------------------------
# Netlist elements
# ---------------------------------------------------------------------------

def element_nodes(words):
    """The nodes of one element line: two for R and C, four for a device."""
    letter = words[0][0].upper()
    if letter in "RC":
        if len(words) < 4:
            raise NetlistError(f"element line '{' '.join(words)}' is incomplete")
        return words[1:3]
    if letter in "XM":
        return [word for word in words[1:] if "=" not in word][:4]
    raise NetlistError(f"element line '{' '.join(words)}' is of no kind the extraction writes")


def capacitors(body):
    """(line index, first node, second node, value in aF) of every capacitor."""
    found = []
    for index, line in enumerate(body):
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        first, second = element_nodes(words)
        found.append((index, first, second, spice_number(words[3]) * 1e18))
    return found


def nodes_by_net(body):
    nets = defaultdict(set)
    for line in body:
        words = line.split()
        if words:
            for node in element_nodes(words):
                nets[net_of(node)].add(node)
    return nets


# ---------------------------------------------------------------------------
# Repair of the resistance extraction
# ---------------------------------------------------------------------------

def restore_capacitance(text, name, ext):
    """NAME's resistance extraction with the capacitance of the .ext file.

    Magic 8.3's extresist gives every piece of a split net a share of the net's
    coupling as capacitance to substrate, while ext2spice keeps the coupling too.
    Where extresist renames a net whole, so that no node keeps the net's own name,
    ext2spice drops the net's couplings and its own substrate capacitance instead.
    Each net's substrate capacitance is set back to its .ext value, spread over the
    pieces in the netlist's proportions, and each dropped coupling is written back.
    """
    subckt = read_subckt(text, name, "resistance extraction")
    body = subckt.body
    nets = nodes_by_net(body)
    for net, value in ext.nodes.items():
        if net not in nets and (written_af(value) > 0 or any(
                net in pair and written_af(part) > 0 for pair, part in ext.couplings.items())):
            raise ExtractionError(f"{name}: .ext net {net} has no node in the netlist")

    # Substrate shares and couplings as written
    substrate_share = defaultdict(float)
    coupled = defaultdict(list)
    for _, first, second, value in capacitors(body):
        if value < 0:
            raise ExtractionError(f"{name}: negative capacitor on {first} and {second}")
        pair = (net_of(first), net_of(second))
        if pair[0] == pair[1]:
            raise ExtractionError(f"{name}: capacitor between two pieces of net {pair[0]}")
        if ext.substrate in pair:
            substrate_share[first if pair[1] == ext.substrate else second] += value
        else:
            coupled[tuple(sorted(pair))].append((first, second, value))
    for pair, entries in coupled.items():
        if pair not in ext.couplings and sum(entry[2] for entry in entries) > 0:
            raise ExtractionError(f"{name}: coupling of {pair[0]} and {pair[1]} is not in the "
                                  ".ext file")

    def representative(net):
        """The net's own node, or else its piece with the largest substrate share."""
        for node in (net, net + "#"):
            if node in nets[net]:
                return node
        return max(sorted(nets[net]), key=lambda node: substrate_share[node])

    def pieces(net):
        """The nodes that carry the net's capacitance, with their shares summing to 1."""
        nodes = sorted(nets[net])
        total = sum(substrate_share[node] for node in nodes)
        if total <= 0:
            return {representative(net): 1.0}
        return {node: substrate_share[node] / total for node in nodes if substrate_share[node] > 0}

    # Every capacitor is written anew, couplings first
    kept = [line for line in body if not line.split() or line.split()[0][0].upper() != "C"]
    written = []
    for (first, second), value in sorted(ext.couplings.items()):
        if ext.substrate in (first, second):
            raise ExtractionError(f"{name}: .ext coupling to the substrate {ext.substrate}")
        value = written_af(value)
        if value == 0:
            continue
        entries = coupled.get((first, second), [])
        total = sum(entry[2] for entry in entries)
        if total > 0:
            written += [(one, two, part * value / total) for one, two, part in entries]
            continue
        spread, other = first, second
        if representative(first) in (first, first + "#"):
            spread, other = second, first
        target = representative(other)
        written += [(node, target, value * share) for node, share in pieces(spread).items()]
    for net in sorted(ext.nodes):
        if net == ext.substrate:
            continue
        value = written_af(ext.nodes[net])
        if value == 0:
            continue
        written += [(node, ext.substrate, value * share) for node, share in pieces(net).items()]

    lines = [f"C{number} {first} {second} {capacitor_value(value)}"
             for number, (first, second, value) in enumerate(written)]
    header = text[:re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE).start()]
    return (header + ".subckt " + " ".join([name] + subckt.ports) + "\n"
            + "\n".join(kept + lines) + "\n.ends\n")


# ---------------------------------------------------------------------------
# Per-net check against the capacitance-only extraction
# ---------------------------------------------------------------------------

def net_totals(text, name, source):
    """Total capacitance on each net of NAME, pieces summed, in aF."""
    subckt = read_subckt(text, name, source)
    totals = {net: 0.0 for net in nodes_by_net(subckt.body)}
    for _, first, second, value in capacitors(subckt.body):
        nets = {net_of(first), net_of(second)}
        if len(nets) == 1:
            raise ExtractionError(f"{source}: capacitor between two pieces of net {nets.pop()}")
        for net in nets:
            totals[net] += value
    return totals


@dataclass
class NetCheck:
    net: str
    resistive_af: float
    reference_af: float

    @property
    def error(self):
        if self.reference_af == 0:
            return 0.0 if self.resistive_af == 0 else float("inf")
        return abs(self.resistive_af - self.reference_af) / self.reference_af


def net_checks(resistive, reference):
    """Per-net totals of two extractions; a net missing from either is an error."""
    missing = [f"{net} is missing from the {side}" for nets, side in (
        (set(reference) - set(resistive), "resistance extraction"),
        (set(resistive) - set(reference), "capacitance-only extraction")) for net in sorted(nets)]
    if missing:
        raise ExtractionError("per-net capacitance check: " + "; ".join(missing))
    return [NetCheck(net, resistive[net], reference[net]) for net in sorted(reference)]


def worst_net(checks):
    if not checks:
        raise ExtractionError("per-net capacitance check: no nets to compare")
    return max(checks, key=lambda check: (check.error, check.net))


def capacitance_problems(checks, tolerance=NET_TOLERANCE):
    return [f"{check.net} {check.resistive_af:.2f} aF against {check.reference_af:.2f} aF "
            f"({100 * check.error:.2f} %)" for check in checks if check.error > tolerance]
