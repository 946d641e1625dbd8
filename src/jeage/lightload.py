# ---------------------------------------------------------------------------
# lightload.py  Terms of the light-load excess of nor3_4
# ---------------------------------------------------------------------------

import re
import statistics
from collections import defaultdict
from pathlib import Path

from .characterise import (MAX_STEP_PS, arc_deck, arc_job, cell_arcs, cell_ports, edge_words,
                           job_values, leakage_job, leakage_values, point_timing, slew_limits)
from .errors import FlowError, NetlistError
from .kit import Kit, full_name, load_corner, project_path, short_name
from .files import read_json, read_record, write_json
from .grid import positions
from .kitlib import kit_tables
from .logic import describe_state
from .netlist import (element_lines, joined_groups, read_subckt, reorder_ports, resistor_pairs,
                      piece_net, spice_number)
from .spice import render, run_jobs

CELL         = "nor3_4"
RELATED_PIN  = "A"
OUTPUT_PIN   = "Y"
TABLES       = ("cell_rise", "rise_transition")
PRECEDING_NS = 10.0
WORKERS      = 3


# ---------------------------------------------------------------------------
# Capacitance of the output net
# ---------------------------------------------------------------------------

def resistor_groups(subckt):
    """Nodes joined by resistors, as a map from each node to its group's name."""
    roots = joined_groups(resistor_pairs(subckt))
    members = {}
    for node, root in roots.items():
        members.setdefault(root, []).append(node)
    names = {}
    for nodes in members.values():
        ports = [node for node in nodes if node in subckt.ports]
        name = ports[0] if ports else net_name(sorted(nodes)[0])
        names.update({node: name for node in nodes})
    return names


def net_name(node, groups=None):
    if groups and node in groups:
        return groups[node]
    return piece_net(node)


def net_capacitance(subckt, net, supplies):
    """Capacitors on NET and its pieces in fF, to the supplies (ground) and to signals."""
    groups = resistor_groups(subckt)
    pieces = {node for node, name in groups.items() if name == net} or {net}
    by_net, within = defaultdict(float), 0.0
    for words in element_lines(subckt, "C"):
        if len(words) < 4:
            raise NetlistError(f"{subckt.name}: capacitor line '{' '.join(words)}' is incomplete")
        first, second = words[1], words[2]
        if first not in pieces and second not in pieces:
            continue
        value = spice_number(words[3]) * 1e15
        if first in pieces and second in pieces:
            within += value
            continue
        other = net_name(second if first in pieces else first, groups)
        by_net[other] += value
    by_net = dict(sorted(by_net.items()))
    ground = sum(value for name, value in by_net.items() if name in supplies)
    coupling = sum(value for name, value in by_net.items() if name not in supplies)
    return {"net": net, "pieces": sorted(pieces), "by_net_ff": by_net,
            "ground_nets": sorted(name for name in by_net if name in supplies),
            "ground_ff": ground, "coupling_ff": coupling, "total_ff": ground + coupling,
            "within_ff": within}


# ---------------------------------------------------------------------------
# Junctions of the devices on the output
# ---------------------------------------------------------------------------

def junctions_on(subckt, pieces):
    """Drain or source junctions on PIECES; None where the netlist gives no value."""
    pieces = set(pieces)
    rows = []
    for device in subckt.devices():
        for terminal, node, area, perimeter in (("drain", device.nodes[0], "ad", "pd"),
                                                ("source", device.nodes[2], "as", "ps")):
            if node not in pieces:
                continue
            rows.append({"device": device.name, "model": device.model,
                         "gate": net_name(device.nodes[1]), "terminal": terminal,
                         "area_um2": device.params.get(area),
                         "perimeter_um": device.params.get(perimeter)})
    return rows


def junction_totals(rows):
    """Count, area and perimeter on the net by model; a sum holds None if any entry lacks it."""
    totals = {}
    for row in rows:
        entry = totals.setdefault(row["model"], {"junctions": 0, "area_um2": 0.0,
                                                 "perimeter_um": 0.0})
        entry["junctions"] += 1
        for key in ("area_um2", "perimeter_um"):
            if entry[key] is None or row[key] is None:
                entry[key] = None
            else:
                entry[key] += row[key]
    return dict(sorted(totals.items()))


# ---------------------------------------------------------------------------
# Schematic netlists
# ---------------------------------------------------------------------------

def schematic_netlist(kit, cell, ports, path, wire_ff=None):
    """The kit schematic in the decks' port order, with an optional lumped wire on Y."""
    name = full_name(cell)
    text = reorder_ports(kit.schematic_text(cell), name, ports)
    header = f"* {name}: kit schematic, devices only"
    if wire_ff is not None:
        header = f"* {name}: kit schematic with the extracted wire of {OUTPUT_PIN} lumped"
        ends = re.search(r"^\.ends", text, re.MULTILINE | re.IGNORECASE)
        text = (text[:ends.start()] + f"Cwire {OUTPUT_PIN} VGND {wire_ff:.6g}f\n"
                + text[ends.start():])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + text)
    return path


# ---------------------------------------------------------------------------
# Preceded edge
# ---------------------------------------------------------------------------

def preceded_block(n, arc, sense, slew, load, vdd, limits, gap_ns=PRECEDING_NS,
                   max_step_ps=MAX_STEP_PS):
    t1, ramp, tstop = point_timing(slew, load)
    t2 = t1 + gap_ns
    output_rises_first = sense == "positive_unate"
    low, high = limits["slew_lower"] * vdd, limits["slew_upper"] * vdd
    from2, to2 = (high, low) if output_rises_first else (low, high)
    return render(
        "arc_preceded_point.sp", n=n, slew_ns=slew, load_pf=load, load=f"{load}p",
        gap_ns=f"{gap_ns:g}",
        pwl=f"0 0 {t1}n 0 {t1 + ramp}n {vdd} {t2}n {vdd} {t2 + ramp}n 0",
        tmax=f"{max_step_ps}p", tstop=f"{tstop + gap_ns}n", pin=arc.related_pin,
        output=arc.pin, half=0.5 * vdd, out2=edge_words(not output_rises_first),
        from2=from2, to2=to2)


def preceded_job(cell, arc, state, sense, points, netlist, ports, corner, limits, label,
                 gap_ns=PRECEDING_NS):
    blocks = [preceded_block(n, arc, sense, arc.index_1[i], arc.index_2[j], corner["vdd"], limits,
                             gap_ns)
              for n, (i, j) in enumerate(points)]
    expected = [f"{kind}2_{n}" for n in range(len(points)) for kind in "ds"]
    return arc_deck(cell, arc, state, blocks, netlist, ports, corner, label, expected)


def preceded_values(results, n):
    """Delay and transition in ns of the second edge of a preceded point."""
    transition = results[f"s2_{n}"] * 1e9
    if transition <= 0:
        raise FlowError(f"preceded point {n}: a transition of {transition} ns is not physical")
    return {"delay": results[f"d2_{n}"] * 1e9, "transition": transition}


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def per_load_median(grid):
    """Median over the slews (rows) at each load index (column)."""
    return [statistics.median(row[j] for row in grid) for j in range(len(grid[0]))]


def point_differences(ours, theirs, base):
    """OURS less THEIRS in ps, and in percent of BASE, at every grid point."""
    picoseconds = [[1e3 * (a - b) for a, b in zip(row_a, row_b)]
                   for row_a, row_b in zip(ours, theirs)]
    percent = [[100.0 * (a - b) / abs(c) for a, b, c in zip(row_a, row_b, row_c)]
               for row_a, row_b, row_c in zip(ours, theirs, base)]
    return picoseconds, percent


def load_slopes(row, loads):
    """Slope in ns/pF at each load, by the secant through the neighbouring loads."""
    slopes = []
    last = len(loads) - 1
    for j in range(len(loads)):
        left, right = max(j - 1, 0), min(j + 1, last)
        slopes.append((row[right] - row[left]) / (loads[right] - loads[left]))
    return slopes


def equivalent_capacitance(difference_ns, schematic_ns, loads_pf):
    """The load in fF that moves the schematic by the difference, at each grid point."""
    grid = []
    for i, (difference_row, schematic_row) in enumerate(zip(difference_ns, schematic_ns)):
        slopes = load_slopes(schematic_row, loads_pf)
        if any(slope <= 0 for slope in slopes):
            raise FlowError(f"slew index {i}: the schematic table does not grow with the load")
        grid.append([1e3 * d / s for d, s in zip(difference_row, slopes)])
    return grid


def summarise(tables, loads):
    """Per-load-index medians of the excess and of both terms, for each arc table."""
    summary = {}
    for table in TABLES:
        measured, kit = tables["measured"][table], tables["kit"][table]
        extracted = tables["extracted"][table]
        rows = {}
        pairs = (("excess", measured, kit, kit),
                 ("dc_start", extracted, tables["preceded"][table], extracted),
                 ("schematic", extracted, tables["schematic"][table], extracted),
                 ("schematic_wire", extracted, tables["schematic_wire"][table], extracted))
        for term, ours, theirs, base in pairs:
            picoseconds, percent = point_differences(ours, theirs, base)
            rows[f"{term}_ps"] = per_load_median(picoseconds)
            rows[f"{term}_pct"] = per_load_median(percent)
        difference = [[a - b for a, b in zip(row_a, row_b)]
                      for row_a, row_b in zip(extracted, tables["schematic"][table])]
        rows["schematic_equivalent_ff"] = per_load_median(
            equivalent_capacitance(difference, tables["schematic"][table], loads))
        summary[table] = rows
    return summary


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def read_measurement(path, arc):
    """The measured tables of ARC at the kit's grid points, which may be a subset."""
    measured = read_json(path, "measurement")
    try:
        entry = next(a for a in measured["arcs"]
                     if a["related_pin"] == arc.related_pin and a["pin"] == arc.pin)
        rows = positions(entry["index_1"], arc.index_1, f"measurement {path}")
        columns = positions(entry["index_2"], arc.index_2, f"measurement {path}")
        return {table: [[entry[table][i][j] for j in columns] for i in rows] for table in TABLES}
    except (ValueError, KeyError, IndexError, TypeError, StopIteration) as error:
        raise FlowError(f"measurement {path} holds no readable {arc.name} arc ({error})") from None


def grid_tables(values, arc):
    """Rows of per-point value dicts as one slew-by-load grid per table."""
    return {table: [[values[i][j][table] for j in range(len(arc.index_2))]
                    for i in range(len(arc.index_1))] for table in TABLES}


def measure_light_load(kit, corner, netlist, measurement, folder, workers=WORKERS, cell=CELL):
    """Both terms of the light-load excess, with the kit excess beside them, as plain data."""
    name = full_name(cell)
    netlist = Path(netlist)
    folder = Path(folder)
    ports = cell_ports(netlist, cell)
    limits = slew_limits(kit)
    vdd = corner["vdd"]
    arc = next((a for a in cell_arcs(kit, cell)
                if a.related_pin == RELATED_PIN and a.pin == OUTPUT_PIN), None)
    if arc is None:
        raise FlowError(f"{name} has no arc from {RELATED_PIN} to {OUTPUT_PIN}")
    state, sense = arc.states[0]

    # Written tables at the kit's points
    measured = read_measurement(measurement, arc)

    # Wire and junctions of Y
    extracted = read_subckt(netlist.read_text(), name, str(netlist))
    schematic = read_subckt(kit.schematic_text(cell), name, "kit schematic")
    wire = net_capacitance(extracted, OUTPUT_PIN, kit.supplies)
    junctions = {"extracted": junctions_on(extracted, wire["pieces"]),
                 "schematic": junctions_on(schematic, [OUTPUT_PIN])}

    # Schematic netlists
    netlists = {"extracted": netlist,
                "schematic": schematic_netlist(kit, cell, ports, folder / f"{name}.schematic.sp"),
                "schematic_wire": schematic_netlist(kit, cell, ports,
                                                    folder / f"{name}.schematic_wire.sp",
                                                    wire["total_ff"])}

    # One job per slew row and run, and the leakage of both netlists
    rows = [[(i, j) for j in range(len(arc.index_2))] for i in range(len(arc.index_1))]
    plans = {kind: [arc_job(cell, arc, state, sense, row, path, ports, corner, limits,
                            f"lightload_{kind}_row{i}") for i, row in enumerate(rows)]
             for kind, path in netlists.items()}
    plans["preceded"] = [preceded_job(cell, arc, state, sense, row, netlist, ports, corner,
                                      limits, f"lightload_preceded_row{i}")
                         for i, row in enumerate(rows)]
    inputs = sorted({arc.related_pin, *state})
    leakage_plans = {kind: leakage_job(cell, inputs, netlists[kind], ports, corner)
                     for kind in ("extracted", "schematic")}
    jobs = [job for group in plans.values() for job in group]
    results = iter(run_jobs(jobs + [job for job, _ in leakage_plans.values()], workers, folder))
    runs = {kind: [next(results) for _ in group] for kind, group in plans.items()}

    # Grids of every run
    tables = {}
    for kind in netlists:
        values = [job_values(arc, r, row, state, sense, vdd) for r, row in zip(runs[kind], rows)]
        tables[kind] = grid_tables(values, arc)
    preceded = [[preceded_values(r, n) for n in range(len(row))]
                for r, row in zip(runs["preceded"], rows)]
    tables["preceded"] = {"cell_rise": [[p["delay"] for p in row] for row in preceded],
                          "rise_transition": [[p["transition"] for p in row] for row in preceded]}
    tables["measured"] = measured
    kit_values = kit_tables(kit, cell)
    tables["kit"] = {table: kit_values[(arc.related_pin, arc.pin, sense, table)]
                     for table in TABLES}
    leakage = {kind: leakage_values(next(results), inputs, vectors, vdd)
               for kind, (_, vectors) in leakage_plans.items()}

    repeat = max(abs(a - b) * 1e3 for table in TABLES
                 for row_a, row_b in zip(tables["extracted"][table], tables["measured"][table])
                 for a, b in zip(row_a, row_b))
    return {"cell": name, "corner": corner["name"], "related_pin": arc.related_pin,
            "pin": arc.pin, "side_state": describe_state(state), "timing_sense": sense,
            "preceding_ns": PRECEDING_NS, "index_1": arc.index_1, "index_2": arc.index_2,
            "netlists": {"extracted": str(netlist), "schematic": str(netlists["schematic"]),
                         "schematic_wire": str(netlists["schematic_wire"]),
                         "measurement": str(measurement)},
            "y_capacitance": wire,
            "junctions": {kind: {"devices": found, "totals": junction_totals(found)}
                          for kind, found in junctions.items()},
            "leakage_nw": leakage,
            "dc_against_measurement_ps": repeat,
            "tables": tables,
            "summary": summarise(tables, arc.index_2)}


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def write_light_load(data, path):
    return write_json(data, path)


def read_light_load(path):
    return read_record(path, "light-load data", ("cell", "index_2", "y_capacitance",
                                                 "junctions", "leakage_nw", "summary"))


def run_light_load(output=None, workers=WORKERS, corner_name="tt"):
    """Measure nor3_4 on the built netlist and measurement of a corner and write the JSON."""
    kit = Kit.load()
    corner = load_corner(kit, corner_name)
    name = full_name(CELL)
    folder = project_path("build", "lightload", corner_name)
    data = measure_light_load(
        kit, corner, project_path("build", "netlist", corner_name, f"{name}.sp"),
        project_path("build", "measure", corner_name, f"{name}.json"), folder, workers)
    return write_light_load(data, output or folder / f"{name}.json")


# ---------------------------------------------------------------------------
# Report section
# ---------------------------------------------------------------------------

def figure(value, digits=1):
    """VALUE rounded to DIGITS, without a sign on a rounded zero; None reads none."""
    if value is None:
        return "none"
    text = f"{value:.{digits}f}"
    return f"{0.0:.{digits}f}" if float(text) == 0 else text


def term_table(data, table):
    rows = data["summary"][table]
    lines = ["| load fF | excess ps | excess % | DC start ps | DC start % | "
             "less schematic ps | less schematic % | less schematic and wire ps | "
             "less schematic and wire % | equivalent fF |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    columns = ("excess_ps", "excess_pct", "dc_start_ps", "dc_start_pct", "schematic_ps",
               "schematic_pct", "schematic_wire_ps", "schematic_wire_pct")
    for j, load in enumerate(data["index_2"]):
        cells = [figure(1e3 * load, 2)] + [figure(rows[column][j]) for column in columns]
        cells.append(figure(rows["schematic_equivalent_ff"][j], 2))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def excess_words(data, table):
    """The excess of TABLE at the first and the last load, as words with their sense."""
    excess = data["summary"][table]["excess_pct"]
    ends = (excess[0], excess[-1])
    if all(value >= 0 for value in ends):
        sense = "above"
    elif all(value < 0 for value in ends):
        sense = "below"
    else:
        return (f"{figure(ends[0])} % from the kit's tt tables at the first load and "
                f"{figure(ends[1])} % at the last")
    return (f"{figure(abs(ends[0]))} % {sense} the kit's tt tables at the first load and "
            f"{figure(abs(ends[1]))} % at the last")


def light_load_section(data, number):
    """Markdown section NUMBER on the light-load excess, every figure from DATA."""
    cell, pin, output = data["cell"], data["related_pin"], data["pin"]
    wire = data["y_capacitance"]
    extracted = data["junctions"]["extracted"]["totals"]
    schematic = data["junctions"]["schematic"]["totals"]
    leakage = {kind: 1e3 * sum(values.values()) for kind, values in data["leakage_nw"].items()}
    vectors = len(data["leakage_nw"]["extracted"])
    lines = [f"## {number} Light-load excess of {short_name(cell)}", "",
             f"The {pin} to {output} rise of {cell} ({data['side_state']}) lies "
             f"{excess_words(data, 'cell_rise')} in cell_rise and "
             f"{excess_words(data, 'rise_transition')} in rise_transition. Two terms can give a "
             "fixed excess at light load. The first is the DC start, since each table edge runs "
             "its own transient from the DC state before it. The second is the capacitance of "
             f"{output} that the extraction adds to the devices. Both are measured here at every "
             f"point of the kit's grid and reduced to the median over the "
             f"{len(data['index_1'])} slews at each load.", "",
             f"### {number}.1 Terms beside the excess", "",
             "The excess is the measured table less the kit's, in percent of the kit. Each term "
             "is the flow's extracted run from DC less another run, in percent of the flow's "
             f"run. The DC start term subtracts the same edge preceded by the opposite edge "
             f"{data['preceding_ns']:g} ns earlier. The schematic terms subtract the kit "
             "schematic, once bare and once with the extracted wire of "
             f"{output} lumped on it. The equivalent load is the extracted-minus-schematic "
             "difference over the slope of the schematic table against load at the same slew.",
             "", "The first table holds these figures for cell_rise, in ps, percent and fF.", ""]
    lines += term_table(data, "cell_rise")
    lines += ["", "The second table holds them for rise_transition, whose equivalent load "
              "follows the slope of the transition against load.", ""]
    lines += term_table(data, "rise_transition")
    lines += ["", f"The flow's run from DC repeats the written tables to within "
              f"{data['dc_against_measurement_ps']:.3f} ps.", "",
              f"### {number}.2 Capacitance of {output}", "",
              f"The extraction splits {output} into {len(wire['pieces'])} pieces joined by "
              f"resistors. The capacitors on all of them sum to {wire['total_ff']:.3f} fF, of "
              f"which {wire['ground_ff']:.3f} fF go to the supplies and "
              f"{wire['coupling_ff']:.3f} fF couple to signal nets. The supplies count as "
              "ground, and the table below gives the share of each neighbouring net.", "",
              "| net | kind | fF |", "|---|---|---|"]
    for net, value in sorted(wire["by_net_ff"].items(), key=lambda item: -item[1]):
        kind = "ground" if net in wire["ground_nets"] else "coupling"
        lines.append(f"| {net} | {kind} | {value:.3f} |")
    lines += ["", f"The next table compares the drain and source junctions on {output} in the "
              "two netlists. A value of none means that the netlist gives no area or perimeter, "
              "so that the model's default of zero applies.", "",
              "| model | junctions | extracted area um2 | extracted perimeter um | "
              "schematic area um2 | schematic perimeter um |", "|---|---|---|---|---|---|"]
    for model in sorted(set(extracted) | set(schematic)):
        ours, theirs = extracted.get(model, {}), schematic.get(model, {})

        # A model with no junction on the extracted output counts none there
        count = ours["junctions"] if ours else 0
        lines.append(f"| {model} | {count} | "
                     f"{figure(ours.get('area_um2'), 4)} | {figure(ours.get('perimeter_um'), 3)} | "
                     f"{figure(theirs.get('area_um2'), 4)} | "
                     f"{figure(theirs.get('perimeter_um'), 3)} |")
    lines += ["", "The kit schematic runs in ngspice with the flow's model library and every "
              f"grid point resolves. Its leakage over the {vectors} input vectors sums to "
              f"{leakage['schematic']:.2f} pW, against {leakage['extracted']:.2f} pW for the "
              "extraction.", "",
              f"### {number}.3 Run", "",
              "The figures come from `jeage light-load`, which reads the built netlist and "
              f"measurement of {cell} at {data['corner']} and writes the data beside its own "
              "runs.", ""]
    return "\n".join(lines)
