# ---------------------------------------------------------------------------
# shiftreport.py  Stress fractions and shifts of every PMOS, and the Id-Vg bench
# ---------------------------------------------------------------------------

from collections import OrderedDict
from pathlib import Path

from .ageing import ShiftRow, StressRow, read_rows
from .errors import FlowError
from .kit import full_name, short_name
from .nbti import read_coefficients, shift

CALIBRATION = ("The NBTI coefficients are the published 45 nm values of the paper's Table I, "
               "applied to sky130 as an assumption, not a sky130 calibration.")


def grouped(stress, shifts):
    """Devices that share gate, geometry and fractions, in netlist order."""
    by_device = {row.device: row for row in shifts}
    groups = OrderedDict()
    for row in stress:
        found = by_device[row.device]
        key = (row.gate, row.width_um, row.length_um, round(row.fraction, 6),
               round(row.source_fraction, 6), round(row.floating_share, 6), row.floating_nodes,
               round(found.shift, 9))
        groups.setdefault(key, []).append((row, found))
    return groups


def millivolts(value):
    return f"{1e3 * value:.2f}"


def cell_section(number, cell, workloads, eol_corners, age_corners, build, coefficients,
                 ages):
    name = full_name(cell)
    lines = [f"### 1.{number} {short_name(cell)}", ""]
    lines += [f"The table below gives, for each group of PMOS devices of {name} that share a "
              "gate, a geometry and their fractions, the share of time the gate sits low (DF), "
              "the share with the source also within 0.1 V of VDD (DF source), the share in "
              "which that source is not driven by any rail (floating), and the end-of-life shift "
              "of each fraction.", "",
              "| devices | gate | W/L um | workload | DF | DF source | floating | shift mV | "
              "shift by source mV |", "|---|---|---|---|---|---|---|---|---|"]
    undriven = set()
    for workload, corner in zip(workloads, eol_corners):
        stress = read_rows(build / "stress" / workload / f"{name}.csv", StressRow)
        shifts = read_rows(build / "shift" / corner / f"{name}.csv", ShiftRow)
        age = ages[corner]
        for key, members in grouped(stress, shifts).items():
            row, found = members[0]
            by_source = shift(found.kv, row.source_fraction, age, coefficients.eta,
                              coefficients.delta_v)
            text = millivolts(by_source)
            if row.floating_share > 0:
                upper = shift(found.kv, row.source_fraction + row.floating_share, age,
                              coefficients.eta, coefficients.delta_v)
                text += f" to {millivolts(upper)}"
                undriven.update(row.floating_nodes.split())
            devices = " ".join(member.device for member, _ in members)
            lines.append(f"| {devices} | {row.gate} | {row.width_um:g}/{row.length_um:g} | "
                         f"{workload} | {row.fraction:.3f} | {row.source_fraction:.3f} | "
                         f"{row.floating_share:.3f} | {millivolts(found.shift)} | {text} |")
    lines.append("")
    if undriven:
        lines += [f"No rail drives {', '.join(sorted(undriven))} in some input states; the "
                  "source-gated shift is then given as a range, the lower end counting those "
                  "states as unstressed and the upper end as stressed.", ""]

    # Shift over age under the uniform workload
    lines += [f"The shift over age under the uniform workload is given below, per group.", "",
              "| devices | gate | " + " | ".join(f"{corner} mV" for corner, _ in age_corners)
              + " |", "|---|---|" + "---|" * len(age_corners)]
    tables = [read_rows(build / "shift" / corner / f"{name}.csv", ShiftRow)
              for corner, _ in age_corners]
    stress = read_rows(build / "stress" / "uniform" / f"{name}.csv", StressRow)
    for key, members in grouped(stress, tables[-1]).items():
        devices = [member.device for member, _ in members]
        values = []
        for table in tables:
            found = {row.device: row.shift for row in table}
            values.append(millivolts(max(found[device] for device in devices)))
        lines.append(f"| {' '.join(devices)} | {members[0][0].gate} | " + " | ".join(values) + " |")
    lines.append("")
    return lines


def device_parameters(cells, build, corner):
    """Threshold, oxide and Kv of each PMOS geometry, from CORNER's shift tables."""
    found = {}
    for cell in cells:
        path = Path(build) / "shift" / corner / f"{full_name(cell)}.csv"
        for row in read_rows(path, ShiftRow):
            key = (row.model, row.width_um, row.length_um)
            values = (row.vth, row.toxe, row.kv)
            if key in found and found[key][0] != values:
                raise FlowError(f"{path}: {row.device} gives {key} other parameters than "
                                f"{found[key][1]}")
            found.setdefault(key, (values, f"{short_name(cell)} {row.device}"))
    if not found:
        raise FlowError(f"no PMOS in the {corner} shift tables of {', '.join(cells)}")
    return {key: values for key, (values, _) in sorted(found.items())}


def device_table(cells, build, corner):
    lines = [f"The threshold magnitude and oxide thickness that enter Kv are read in ngspice "
             f"once per PMOS geometry at the corner's supply and temperature. The table below "
             f"gives them as the {corner} shift tables hold them.", "",
             "| model | W/L um | threshold V | oxide nm | Kv V2/s0.5 |", "|---|---|---|---|---|"]
    for (model, width, length), (vth, toxe, kv) in device_parameters(cells, build, corner).items():
        lines.append(f"| {model} | {width:g}/{length:g} | {vth:.3f} | {1e9 * toxe:.3f} | "
                     f"{kv:.4e} |")
    return lines + [""]


def shift_report(cells, ages, build, output, command):
    """AGES maps each corner's name to its age in seconds."""
    build = Path(build)
    coefficients = read_coefficients()
    workloads = ("uniform", "skewed", "idle")
    eol_corners = ("eol_uniform", "eol_skewed", "eol_idle")
    age_corners = (("age_1s", "1 s"), ("age_1e4s", "1e4 s"), ("age_1e8s", "1e8 s"),
                   ("eol_uniform", "87600 h"))
    lines = ["# NBTI shifts per PMOS", "", "## 1 Result", "",
             f"{CALIBRATION} The stress fraction of a PMOS is the share of time its gate sits "
             "low, as the specification defines it, and the corners use it. Each input vector's "
             "gate and source levels come from one ngspice operating point of the extracted "
             "netlist at tt, and the vectors are weighted by the product of the workload's pin "
             "probabilities, with the inputs taken as independent. The shift is that of the "
             "long-term form of doc/nbti_model.rst at the corner's age, read at the end of a "
             "stress phase.", ""]
    lines += device_table(cells, build, eol_corners[0])
    for number, cell in enumerate(cells, 1):
        lines += cell_section(number, cell, workloads, eol_corners, age_corners, build,
                              coefficients, ages)
    lines += ["## 2 Run", "", f"The figures come from `{command}`, which reads "
              "build/stress/WORKLOAD/CELL.csv and build/shift/CORNER/CELL.csv as `make "
              "aged-netlists` writes them.", ""]
    Path(output).write_text("\n".join(lines))
    return output


def idvg_report(rows, problems, output, command):
    """The bench's report; the worst PMOS row, or None where no PMOS was benched."""
    pmos = [row for row in rows if row.is_pmos]
    nmos = [row for row in rows if not row.is_pmos]
    worst = max(pmos, key=lambda row: row.error) if pmos else None
    lines = ["# Id-Vg bench of the aged netlists", "", "## 1 Result", "",
             f"{CALIBRATION} Each distinct device geometry of the cells is swept in ngspice from "
             "its fresh line and from its aged line with the series gate source, and the "
             "threshold is read by constant current (100 nA times W/L at 50 mV from the source). "
             "A PMOS is taken where its shift table gives the largest shift, and its measured "
             "shift must equal that shift within 5 %. An NMOS is taken where its aged netlist "
             "gives it the largest series source, and must not move by more than 5 % of the "
             "largest series source applied to any benched device.", "",
             "The table below gives each benched device.", "",
             "| geometry | cell | corner | device | applied mV | measured mV | error |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        error = f"{100 * row.error:.3f} %" if row.is_pmos else f"{1e3 * row.error:.3f} mV"
        lines.append(f"| {row.geometry} | {short_name(row.cell)} | {row.corner} | {row.device} | "
                     f"{millivolts(row.applied)} | {1e3 * row.measured:.3f} | {error} |")
    lines.append("")
    if worst:
        lines.append(f"The worst PMOS error is {100 * worst.error:.3f} % ({worst.geometry}, "
                     f"{short_name(worst.cell)} at {worst.corner}) against 5 %.")
    else:
        lines.append("No PMOS was benched.")
    lines += [f"The largest NMOS move is {1e3 * max(row.error for row in nmos):.3f} mV."
              if nmos else "No NMOS geometry was benched.", ""]
    if problems:
        lines += ["The bench fails on the following.", ""] + [f"- {p}" for p in problems] + [""]
    lines += ["## 2 Run", "", f"The figures come from `{command}`.", ""]
    Path(output).write_text("\n".join(lines))
    return worst
