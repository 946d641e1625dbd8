# ---------------------------------------------------------------------------
# repairs.py  Source and drain resistance and the inv_1 ladder
# ---------------------------------------------------------------------------

import json
import math
import re
import time
from collections import defaultdict
from pathlib import Path

from .characterise import (MAX_STEP_PS, REFERENCE_STEP_PS, STEP_LIMIT_PS, arc_job, cell_arcs,
                           cell_ports, job_values, slew_limits)
from .errors import FlowError, NetlistError
from .extract import extract_cell
from .kit import full_name
from .kitlib import kit_tables
from .lightload import schematic_netlist
from .netlist import (element_lines, joined_groups, piece_net, read_subckt, reorder_ports,
                      resistor_pairs, spice_number)
from .parasitics import element_nodes
from .spice import Job, job_key, render, run_jobs

CELL        = "inv_1"
RELATED_PIN = "A"
OUTPUT_PIN  = "Y"
TABLES      = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Drain bias of the on-resistance bench, from the conducting device's rail
DRAIN_V     = 0.05

# Parameters that the device-alone bench takes from the extracted device
ALONE_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
SOURCE_DRAIN     = ("nrd", "nrs")

# The ladder runs at the flow's maximum step and again at the reference step of
# the step control study
STEPS_PS = (MAX_STEP_PS, REFERENCE_STEP_PS)
LABELS   = {MAX_STEP_PS: "", REFERENCE_STEP_PS: f"_step{REFERENCE_STEP_PS:g}ps"}

# The table at review, cell_rise and rise_transition in ps as written there
REVIEW = {
    "kit":            ("20.34", "14.54"),
    "before":         ("28.10", "23.58"),
    "shorted":        ("27.29", "23.27"),
    "coupling":       ("25.66", "20.48"),
    "flow":           ("25.5",  "20.3"),
    "schematic_caps": ("20.90", "15.38"),
    "schematic":      ("17.23", "11.29"),
}

# Rungs of the ladder in the report's order, each with its build/repairs folder
RUNGS = (
    ("kit",               "kit table (compared only)"),
    ("before",            "extraction before both repairs"),
    ("shorted",           "the same, every resistor shorted, capacitors kept"),
    ("coupling",          "coupling repair alone"),
    ("flow",              "both repairs (the flow's netlist)"),
    ("extraction_choice", "both repairs, extraction's resistance (nrd = nrs = 0)"),
    ("schematic_caps",    "kit schematic with the extracted capacitors, no junction areas"),
    ("schematic",         "kit schematic, no parasitics"),
)

# Netlists of the on-resistance table, and the device-alone benches beside them
RON_NETLISTS = (
    ("flow",              "the flow's netlist (model's choice)"),
    ("coupling",          "both counted"),
    ("extraction_choice", "extraction's choice (nrd = nrs = 0)"),
)
ALONE = (
    ("alone",      "device alone, the card's nrd and nrs"),
    ("alone_zero", "device alone, nrd = nrs = 0"),
)
DEVICES = ("pmos", "nmos")


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

def is_device_line(words):
    """A transistor line, as Subckt.devices reads one."""
    if not words or words[0][0].upper() not in "XM":
        return False
    positional = [word for word in words[1:] if "=" not in word]
    return len(positional) >= 5 and "fet" in positional[4]


def capacitor_af(words):
    return spice_number(words[3]) * 1e18


def with_body(text, subckt, body, note):
    """TEXT's subcircuit with BODY in place of its own, under a first line NOTE."""
    starts = list(re.finditer(r"^\.subckt\b", text, re.MULTILINE | re.IGNORECASE))
    if len(starts) != 1:
        raise NetlistError(f"{subckt.name}: {len(starts)} .subckt lines, where the rewrite "
                           "takes one")
    start = starts[0]
    return (f"* {note}\n" + text[:start.start()] + ".subckt "
            + " ".join([subckt.name] + subckt.ports) + "\n" + "\n".join(body) + "\n.ends\n")


def zero_source_drain(text, name):
    """NAME with nrd = nrs = 0 on every transistor, replacing any nrd or nrs it has."""
    subckt = read_subckt(text, name, "netlist")
    body, count = [], 0
    for line in subckt.body:
        words = line.split()
        if is_device_line(words):
            kept = [word for word in words
                    if "=" not in word or word.split("=", 1)[0].lower() not in SOURCE_DRAIN]
            line = " ".join(kept + [f"{key}=0" for key in SOURCE_DRAIN])
            count += 1
        body.append(line)
    if count == 0:
        raise NetlistError(f"{name}: no transistor line to set nrd and nrs on")
    return with_body(text, subckt, body, f"{name}: every transistor with nrd = nrs = 0")


def shorted_netlist(text, name):
    """NAME with the two nodes of every resistor merged and the resistors dropped.

    A group of pieces takes the name of its port, or else the net of its first
    piece. A capacitor left between two pieces of one group carries no charge
    once the group is one node, so it is dropped; the dropped total in aF is
    returned beside the text.
    """
    subckt = read_subckt(text, name, "extracted netlist")
    roots = joined_groups(resistor_pairs(subckt))
    members = defaultdict(list)
    for node, root in roots.items():
        members[root].append(node)
    renamed = {}
    for nodes in members.values():
        ports = sorted(node for node in nodes if node in subckt.ports)
        if len(ports) > 1:
            raise NetlistError(f"{name}: resistors join the ports {' and '.join(ports)}")
        merged = ports[0] if ports else piece_net(sorted(nodes)[0])
        renamed.update({node: merged for node in nodes})

    # Two groups, or a group and a lone node, must not meet under one name
    origin = {}
    for line in subckt.body:
        for node in element_nodes(line.split()):
            target = renamed.get(node, node)
            if origin.setdefault(target, roots.get(node, node)) != roots.get(node, node):
                raise NetlistError(f"{name}: shorting gives two unjoined nodes the name {target}")

    # Elements on the merged nodes
    body, dropped = [], 0.0
    for line in subckt.body:
        words = line.split()
        letter = words[0][0].upper()
        if letter == "R":
            continue
        nodes = element_nodes(words)
        if words[1:1 + len(nodes)] != nodes:
            raise NetlistError(f"{name}: element {words[0]} has parameters among its nodes")
        merged = [renamed.get(node, node) for node in nodes]
        if letter == "C" and merged[0] == merged[1]:
            dropped += capacitor_af(words)
            continue
        body.append(" ".join([words[0]] + merged + words[1 + len(nodes):]))
    return with_body(text, subckt, body, f"{name}: every resistor shorted, "
                     f"{dropped:.2f} aF within one net dropped"), dropped


def lumped_netlist(schematic_text, extracted_text, name):
    """The kit schematic of NAME with every extracted capacitor on the schematic
    net of its nodes; a capacitor within one net is dropped, as in shorting."""
    schematic = read_subckt(schematic_text, name, "kit schematic")
    extracted = read_subckt(extracted_text, name, "extracted netlist")
    nets = set(schematic.ports) | {node for device in schematic.devices() for node in device.nodes}
    lines, dropped = [], 0.0
    for words in element_lines(extracted, "C"):
        first, second = (piece_net(node) for node in element_nodes(words))
        for net in (first, second):
            if net not in nets:
                raise NetlistError(f"{name}: extracted net {net} is not a net of the kit schematic")
        if first == second:
            dropped += capacitor_af(words)
            continue
        lines.append(f"C{len(lines)} {first} {second} {words[3]}")
    if not lines:
        raise NetlistError(f"{name}: the extracted netlist holds no capacitor to move")
    ends = re.search(r"^\.ends", schematic_text, re.MULTILINE | re.IGNORECASE)
    if ends is None:
        raise NetlistError(f"{name}: kit schematic has no .ends")
    text = (f"* {name}: kit schematic with {len(lines)} extracted capacitors on its nets\n"
            + schematic_text[:ends.start()] + "\n".join(lines) + "\n"
            + schematic_text[ends.start():])
    return text, dropped


def device_alone_netlist(device, name, ports):
    """A subcircuit NAME on the cell's PORTS holding DEVICE alone, with its geometry
    and junctions and the model card's own nrd and nrs."""
    nodes = [piece_net(node) for node in device.nodes]
    outside = [node for node in nodes if node not in ports]
    if outside:
        raise NetlistError(f"device {device.name}: node {outside[0]} is not a port of the cell")
    missing = [key for key in ALONE_PARAMETERS if key not in device.params]
    if missing:
        raise NetlistError(f"device {device.name} has no {', '.join(missing)}")
    parameters = " ".join(f"{key}={device.params[key]:.6g}" for key in ALONE_PARAMETERS)
    return (f"* {name}: {device.name} of the extracted cell alone under its model card\n"
            f".subckt {name} {' '.join(ports)}\n"
            f"{device.name} {' '.join(nodes)} {device.model} {parameters}\n"
            ".ends\n")


def write_netlist(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# On-resistance bench
# ---------------------------------------------------------------------------

def ron_levels(is_pmos, vdd):
    """Gate level and held output that turn one device of the inverter on."""
    return (0.0, vdd - DRAIN_V) if is_pmos else (vdd, DRAIN_V)


def ron_job(cell_name, netlist, ports, is_pmos, corner, label):
    gate, drain = ron_levels(is_pmos, corner["vdd"])
    deck = render("ron.sp", title=f"{cell_name} on-resistance, {label}",
                  models=corner["models"], section=corner["section"],
                  netlist=Path(netlist).resolve(), temp=corner["temp"], vdd=corner["vdd"],
                  pin=RELATED_PIN, output=OUTPUT_PIN, gate=gate, drain=drain,
                  ports=" ".join(ports), cell=cell_name)
    return Job(f"repairs/ron/{label}", deck, ["drain_current"])


def on_resistance(results, drain_v, what):
    """|Vds| / |I| in Ohm from the current of the held output source."""
    if "drain_current" not in results:
        raise FlowError(f"{what}: the run gave no drain current")
    current = results["drain_current"]
    if isinstance(current, bool) or not isinstance(current, (int, float)):
        raise FlowError(f"{what}: drain current '{current}' is not a number")
    if not math.isfinite(current) or current == 0:
        raise FlowError(f"{what}: a drain current of {current} A gives no resistance")
    return abs(drain_v) / abs(current)


# ---------------------------------------------------------------------------
# Netlists of both studies
# ---------------------------------------------------------------------------

def only_device(subckt, is_pmos):
    found = [device for device in subckt.devices() if device.is_pmos == is_pmos]
    if len(found) != 1:
        raise FlowError(f"{subckt.name}: {len(found)} {'PMOS' if is_pmos else 'NMOS'} devices, "
                        "where the bench needs one")
    return found[0]


def make_netlists(kit, folder, log=print):
    """Every netlist of both studies, each in its own folder under FOLDER."""
    name = full_name(CELL)
    netlists, dropped = {}, {}

    # Magic runs in its own folder, where a relative rc file path would not resolve
    folder = Path(folder).resolve()

    # Three extractions
    for key, source_drain, restore in (("before", "twice", False),
                                       ("coupling", "twice", True),
                                       ("flow", "model", True)):
        netlists[key] = extract_cell(kit, CELL, folder / key / f"{name}.sp",
                                     workdir=folder / key / "magic", log=log,
                                     source_drain=source_drain, restore=restore)

    # Netlists derived from them
    text, dropped["shorted"] = shorted_netlist(netlists["before"].read_text(), name)
    netlists["shorted"] = write_netlist(text, folder / "shorted" / f"{name}.sp")
    netlists["extraction_choice"] = write_netlist(
        zero_source_drain(netlists["coupling"].read_text(), name),
        folder / "extraction_choice" / f"{name}.sp")
    ports = cell_ports(netlists["flow"], CELL)
    text, dropped["schematic_caps"] = lumped_netlist(
        reorder_ports(kit.schematic_text(CELL), name, ports), netlists["flow"].read_text(), name)
    netlists["schematic_caps"] = write_netlist(text, folder / "schematic_caps" / f"{name}.sp")
    netlists["schematic"] = schematic_netlist(kit, CELL, ports,
                                              folder / "schematic" / f"{name}.sp")

    # Each device of the flow's netlist alone
    flow = read_subckt(netlists["flow"].read_text(), name, str(netlists["flow"]))
    devices = {}
    for kind in DEVICES:
        device = only_device(flow, kind == "pmos")
        alone = f"{kind}_alone"
        text = device_alone_netlist(device, alone, ports)
        netlists[f"{kind}_alone"] = write_netlist(text, folder / alone / f"{alone}.sp")
        netlists[f"{kind}_alone_zero"] = write_netlist(
            zero_source_drain(text, alone), folder / f"{alone}_zero" / f"{alone}.sp")
        devices[kind] = {"device": device.name, "model": device.model,
                         **{key: device.params[key] for key in ALONE_PARAMETERS}}
    return netlists, dropped, devices, ports


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure_repairs(kit, corner, folder, workers=1, log=print):
    """On-resistance and first-point ladder of inv_1, as plain data."""
    started = time.monotonic()
    name = full_name(CELL)
    folder = Path(folder)
    netlists, dropped, devices, ports = make_netlists(kit, folder, log)
    arc = next((a for a in cell_arcs(kit, CELL)
                if a.related_pin == RELATED_PIN and a.pin == OUTPUT_PIN), None)
    if arc is None:
        raise FlowError(f"{name} has no arc from {RELATED_PIN} to {OUTPUT_PIN}")
    state, sense = arc.states[0]
    limits = slew_limits(kit)
    point = [(0, 0)]

    # One arc job a rung and step, and one on-resistance job a netlist and device
    ladder = {(key, step): arc_job(CELL, arc, state, sense, point, netlists[key], ports, corner,
                                   limits, f"repairs_{key}" + LABELS[step], step)
              for step in STEPS_PS for key, _ in RUNGS if key != "kit"}
    benches = {}
    for kind in DEVICES:
        for key, _ in RON_NETLISTS:
            benches[(key, kind)] = ron_job(name, netlists[key], ports, kind == "pmos", corner,
                                           f"{key}_{kind}")
        for key, _ in ALONE:
            path = netlists[f"{kind}_{key}"]
            benches[(key, kind)] = ron_job(f"{kind}_alone", path, ports, kind == "pmos",
                                           corner, f"{key}_{kind}")
    jobs = list(ladder.values()) + list(benches.values())
    cached = sum((folder / "cache" / f"{job_key(job)}.json").is_file() for job in jobs)
    results = iter(run_jobs(jobs, workers, folder))

    # Ladder in ps at each step, the kit's first point beside it
    values = {step: {} for step in STEPS_PS}
    for key, step in ladder:
        found = job_values(arc, next(results), point, state, sense, corner["vdd"])[0]
        values[step][key] = {table: 1e3 * found[table] for table in TABLES}
    kit_values = kit_tables(kit, CELL)
    try:
        kit_point = {table: 1e3 * kit_values[(RELATED_PIN, OUTPUT_PIN, sense, table)][0][0]
                     for table in TABLES}
    except (KeyError, IndexError):
        raise FlowError(f"the kit's {name} has no {sense} {RELATED_PIN} to {OUTPUT_PIN} "
                        "tables") from None
    for step in STEPS_PS:
        values[step]["kit"] = kit_point

    # On-resistance in Ohm
    ron = {}
    for (key, kind), job in benches.items():
        ron.setdefault(key, {})[kind] = on_resistance(next(results), DRAIN_V, job.name)

    return {"cell": name, "corner": corner["name"], "related_pin": RELATED_PIN,
            "pin": OUTPUT_PIN, "timing_sense": sense, "slew_ns": arc.index_1[0],
            "load_pf": arc.index_2[0], "drain_v": DRAIN_V, "vdd": corner["vdd"],
            "netlists": {key: str(path) for key, path in netlists.items()},
            "dropped_af": dropped, "devices": devices,
            "ladder_ps": values[MAX_STEP_PS], "reference_ladder_ps": values[REFERENCE_STEP_PS],
            "max_step_ps": MAX_STEP_PS, "reference_step_ps": REFERENCE_STEP_PS,
            "step_limit_ps": STEP_LIMIT_PS, "ron_ohm": ron, "jobs": len(jobs), "cached_jobs": cached, "workers": workers,
            "wall_s": time.monotonic() - started}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def ron_section(data):
    ron = data["ron_ohm"]
    devices = data["devices"]
    card = {kind: ron["alone"][kind] - ron["alone_zero"][kind] for kind in DEVICES}
    lines = ["## 1 Source and drain resistance", "",
             "Each transistor of the flow's netlists takes its source and drain resistance from "
             "the model card alone. The sky130 cards of sky130_fd_pr__pfet_01v8_hvt and "
             "sky130_fd_pr__nfet_01v8 hold a default nrd = nrs = 0.14/w, so that every device "
             "carries its sheet resistance on both sides without any netlist value. Magic adds "
             "licon-on-diffusion and diffusion sheet resistance of its own, and before the repair "
             "the resistance was counted by both. The flow now extracts with a derived "
             "technology file in which diffusion and diffusion-contact resistance are zero, so "
             "that the cards' resistance is counted once.", "",
             "The other way to count it once would be Magic's resistance with nrd = nrs = 0 on "
             "every device. The flow's extraction lumps the supplies, with no resistance on "
             "VPWR, VGND, VPB or VNB, so under that choice every source on a rail would lose "
             "all its resistance. The model's choice keeps it, which is why it was made.", "",
             f"The on-resistance of each device of {data['cell']} is measured at one point in "
             f"the linear region. For the PMOS, {data['related_pin']} is at 0 V, VPWR and VPB "
             f"are at {data['vdd']:g} V and {data['pin']} is held at "
             f"{data['vdd'] - data['drain_v']:g} V by a source. For the NMOS, "
             f"{data['related_pin']} is at {data['vdd']:g} V, VGND and VNB are at 0 V and "
             f"{data['pin']} is held at {data['drain_v']:g} V. The resistance is "
             f"{data['drain_v']:g} V over the current of the {data['pin']} source, which also "
             "carries the leakage of the device that is off. The device-alone benches hold "
             "one X line with the w, l, ad, as, pd and ps of the extracted device "
             f"({devices['pmos']['device']} and {devices['nmos']['device']} of the flow's "
             "netlist).", "",
             "The table gives the on-resistance of every netlist and the difference from the "
             "device alone under its card's own nrd and nrs.", "",
             "| netlist | PMOS Ohm | PMOS less device alone Ohm | NMOS Ohm | "
             "NMOS less device alone Ohm |",
             "|---|---|---|---|---|"]
    for key, words in RON_NETLISTS + ALONE:
        cells = [words]
        for kind in DEVICES:
            cells += [f"{ron[key][kind]:.1f}", f"{ron[key][kind] - ron['alone'][kind]:+.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"The card's own source and drain resistance thus adds {card['pmos']:.1f} Ohm "
              f"to the PMOS alone and {card['nmos']:.1f} Ohm to the NMOS alone. Counting "
              "Magic's resistance as well adds "
              f"{ron['coupling']['pmos'] - ron['flow']['pmos']:.1f} Ohm to the PMOS of the cell "
              f"and {ron['coupling']['nmos'] - ron['flow']['nmos']:.1f} Ohm to its NMOS, against "
              "the flow's netlist.", ""]
    return lines


def step_verdict(gap_ps, limit_ps):
    """Words for a step difference; the limit itself fails, as in check_step."""
    return "within" if gap_ps < limit_ps else "at or over"


def review_gap(ladder):
    """Largest difference in ps of a ladder from the review's figures, with its place."""
    gaps = [(abs(ladder[key][table] - float(figure)), key, table)
            for key, figures in REVIEW.items()
            for table, figure in zip(("cell_rise", "rise_transition"), figures)]
    return max(gaps)


def step_gap(ladder, reference):
    """Largest difference in ps between the two steps' ladders, with its place."""
    return max((abs(ladder[key][table] - reference[key][table]), key, table)
               for key, _ in RUNGS if key != "kit" for table in TABLES)


def ladder_table(ladder):
    lines = ["| netlist | folder | cell_rise ps | review cell_rise ps | rise_transition ps | "
             "review rise_transition ps | cell_fall ps | fall_transition ps |",
             "|---|---|---|---|---|---|---|---|"]
    for key, words in RUNGS:
        review = REVIEW.get(key, ("", ""))
        row = ladder[key]
        folder = "" if key == "kit" else key
        lines.append(f"| {words} | {folder} | {row['cell_rise']:.2f} | {review[0]} | "
                     f"{row['rise_transition']:.2f} | {review[1]} | {row['cell_fall']:.2f} | "
                     f"{row['fall_transition']:.2f} |")
    return lines


def ladder_section(data):
    ladder, reference = data["ladder_ps"], data["reference_ladder_ps"]
    steps = (f"{data['max_step_ps']:g} ps", f"{data['reference_step_ps']:g} ps")
    flow_gap, reference_gap = review_gap(ladder), review_gap(reference)
    gap, key, table = step_gap(ladder, reference)
    limit = data["step_limit_ps"]
    lines = [f"## 2 {data['cell']} at the first grid point", "",
             f"The {data['related_pin']} to {data['pin']} arc of {data['cell']} is simulated at "
             f"the first point of the kit's index, slew {data['slew_ns']:g} ns and load "
             f"{data['load_pf']:g} pF, by the flow's own arc deck. Each edge runs its own "
             "transient from the DC state before it. Every netlist is written to its own "
             "folder under build/repairs, named in the second column. The extraction before "
             "both repairs uses the kit's own technology file and ext2spice's capacitance as it "
             "comes. Shorting merges the two nodes of every resistor, and "
             f"{data['dropped_af']['shorted']:.2f} aF of capacitance between two pieces of one "
             "net is dropped with it. The lumped schematic moves each capacitor of the flow's "
             "netlist onto the kit schematic net of its nodes, dropping "
             f"{data['dropped_af']['schematic_caps']:.2f} aF within one net. The kit schematic "
             "gives no junction areas.", "",
             f"The first ladder runs at the flow's maximum step of {steps[0]}. It gives the four "
             "tables in ps, with the figure of the issue's table as measured at review wherever "
             "the row has one.", ""]
    lines += ladder_table(ladder)
    lines += ["", f"The second ladder runs the same decks at a maximum step of {steps[1]}, the "
              "reference of the step control study.", ""]
    lines += ladder_table(reference)
    lines += ["", f"At {steps[1]} the ladder lies within {reference_gap[0]:.2f} ps of the "
              f"review's figures, the largest gap being {reference_gap[2]} of "
              f"{reference_gap[1]}. The review gives the row of the flow's netlist to 0.1 ps "
              f"only. At {steps[0]} the largest gap is {flow_gap[0]:.2f} ps, on "
              f"{flow_gap[2]} of {flow_gap[1]}. The two steps differ by up to {gap:.2f} ps, on "
              f"{table} of {key}, which is {step_verdict(gap, limit)} the "
              f"{limit:g} ps limit that the step control study sets.", ""]
    return lines


def repairs_report(data, output, command):
    lines = ["# Source and drain resistance and the inv_1 ladder", ""]
    lines += ron_section(data)
    lines += ladder_section(data)
    lines += ["## 3 Run", "",
              f"The figures come from `{command}`, which extracts {data['cell']} three times "
              "with Magic, writes the derived netlists and runs "
              f"{data['jobs']} ngspice jobs at {data['corner']} with {data['workers']} "
              f"worker{'s' if data['workers'] != 1 else ''}. This run took "
              f"{data['wall_s']:.0f} s of wall time, and {data['cached_jobs']} of its jobs were "
              "already in the cache under build/repairs. The figures of both sections are also "
              "written to build/repairs/repairs.json.", ""]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    return output


def run_repairs(kit, corner, workers, folder, output, command="make extraction-repairs"):
    data = measure_repairs(kit, corner, folder, workers)
    Path(folder, "repairs.json").write_text(json.dumps(data, indent=1))
    repairs_report(data, output, command)
    return data
