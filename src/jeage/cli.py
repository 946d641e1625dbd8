# ---------------------------------------------------------------------------
# cli.py  Command line of the jeage flow
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

from .ageing import IDVG_LIMIT, ShiftRow, age_cell, bench_problems, idvg_bench, read_rows
from .ageingreport import ageing_report
from .budget import budget_report
from .characterise import (MAX_STEP_PS, REFERENCE_STEP_PS, STEP_LIMIT_PS, cell_arcs, characterise,
                           check_step, plan, step_comparison, write_measurement)
from .consistency import (consistency_report, full_medians,
                          measure_consistency, write_consistency)
from .constraints import CELL as FLOP_CELL
from .constraintgrid import (COMMAND as GRID_COMMAND, GRID_PATH, ROUND_CORNERS, confirm_kinks,
                             read_grid, refine_grid, write_grid)
from .constraints import CLOCK as CLOCK_PIN
from .constraints import PULSE as PULSE_TYPE
from .constraints import (CHECK_BOUND_NS, CI_SUBSET, EVERY_POINT, cell_searches, check_problems,
                          combined_check, combined_left_out_problems, grid_rows, kit_grid,
                          measure_constraints, planned, read_constraints, select,
                          pulse_direct, table_at, table_checks, time_trials, write_constraints,
                          written_constraints)
from .errors import FlowError
from .extract import DEFAULT_MODE, MODES, extract_cell
from .faultimpact import (CASES, crosscheck, impact_report, largest_move, largest_share,
                          pending_problems, run_case, table_moves)
from .flop import characterise_flop, describe_flop, flop_plan
from .flopreport import flop_report
from .gates import check_accuracy, read_configuration, summary
from .kit import Kit, full_name, load_corner, project_path, short_name
from .kitlib import describe_cell
from .liberty import merge, read_measurement, write_cell_library
from .lightload import run_light_load
from .mapping import map_designs
from .mapping import summary as mapping_summary
from .modeltables import write_model_tables
from .netlist import read_subckt
from .pending import left_out, read_pending
from .repairs import run_repairs
from .shiftreport import idvg_report, shift_report
from .spice import file_digest, limit_processes, side_by_side, usage
from .study import (build_study, extraction_report, histogram_report, index_point_report,
                    cell_median_report, load_index_errors, side_state_report, side_state_study,
                    written_tables)
from .threestate import CELL as THREE_STATE_CELL
from .threestate import z_capacitance
from .zcheck import passed, z_check, z_check_report
from .zsplit import HAND_AGREEMENT, run_z_split
from .worst import reference_corner, worst_measurement, written_worst_problems
from .zsplit import WORKERS as Z_SPLIT_WORKERS

BUILD = project_path("build")
RELEASE_CONFIG = project_path("signoff", "jeage.toml")


# ---------------------------------------------------------------------------
# Corners and samples
# ---------------------------------------------------------------------------

def sample(config):
    """Cells and corners named by a signoff configuration and its includes."""
    _, corners, cells = read_configuration(config)
    return cells, corners


def netlist_path(corner, cell, mode=DEFAULT_MODE):
    folder = corner if mode == DEFAULT_MODE else f"{corner}_{mode}"
    return BUILD / "netlist" / folder / f"{full_name(cell)}.sp"


def measure_path(corner, cell, mode=DEFAULT_MODE):
    folder = corner if mode == DEFAULT_MODE else f"{corner}_{mode}"
    return BUILD / "measure" / folder / f"{full_name(cell)}.json"


def liberty_folder(corner, mode=DEFAULT_MODE, written=True):
    folder = corner if mode == DEFAULT_MODE else f"{corner}_{mode}"
    base = BUILD / "lib" if written else BUILD / "lib" / "left_out"
    return base / folder


def liberty_path(corner, cell, mode=DEFAULT_MODE, written=True):
    return liberty_folder(corner, mode, written) / f"{full_name(cell)}.lib"


def written_at_tt(cells):
    """The cells of CELLS whose tt Liberty stands in the library, not aside."""
    written = []
    for cell in cells:
        places = [liberty_path("tt", cell, written=flag).is_file() for flag in (True, False)]
        if places.count(True) != 1:
            raise FlowError(f"{full_name(cell)} has {places.count(True)} tt Liberty files, in "
                            f"{liberty_folder('tt')} and {liberty_folder('tt', written=False)}, "
                            "where one is needed")
        if places[0]:
            written.append(cell)
    return written


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def stage_extract(kit, cell, mode):
    path = extract_cell(kit, cell, netlist_path("tt", cell, mode), mode,
                        BUILD / "magic" / mode / full_name(cell))
    print(f"extracted {path}")


def stage_age(kit, cell, corner_name, workers, workload=None, name=None):
    """Age CELL at CORNER_NAME, or under WORKLOAD in place of the corner's as corner NAME."""
    corner = load_corner(kit, corner_name)
    if workload:
        corner = dict(corner, workload=str(workload),
                      name=name or f"{corner_name}_{Path(workload).stem}")
    path = age_cell(kit, cell, corner, netlist_path("tt", cell), BUILD, workers)
    print(f"aged {path}")
    return path


def stage_worst(kit, cell, corner_name):
    corner = load_corner(kit, corner_name)
    measured = worst_measurement([read_measurement(measure_path(name, cell))
                                  for name in corner["combines"]],
                                 corner["combines"], corner_name)
    dropped = measured.get("left_out_constraints", [])
    for row in dropped:
        print(f"{full_name(cell)} {corner_name}: {row['timing_type']} of {row['pin']} "
              f"{row['table']} is left out, as {', '.join(row['lacking'])} left it out")
    if "constraints" in measured:
        measured = worst_constraint_check(cell, corner_name, corner["combines"], measured)
    problems = combined_left_out_problems(full_name(cell), corner_name, dropped,
                                          measured.get("constraints", []), read_pending())
    if problems:
        raise FlowError("; ".join(problems))
    path = write_measurement(measured, measure_path(corner_name, cell))
    print(f"combined {path}")


def print_checks(prefix, tables):
    """One line a table of an off-grid check: its points, misses and worst error."""
    for row in tables:
        worst = row["worst"]
        print(f"{prefix}off-grid {row['timing_type']} {row['pin']} {row['table']}: "
              f"{row['points']} points, {row['misses']} miss, worst "
              f"{worst['error_ns'] * 1e3:+.2f} ps at "
              f"{', '.join(f'{value:g}' for value in worst['point'])} ns against "
              f"{worst['direct_state']}")


def worst_constraint_check(cell, corner_name, combines, measured):
    """The combined constraint tables at every cell centre against the largest of the
    combined corners' direct searches there; a table that misses is left out."""
    rows = combined_check(measured["constraints"], {
        name: read_constraints(constraint_path(name, cell))["off_grid"]["rows"]
        for name in combines})
    data = {"cell": full_name(cell), "corner": corner_name,
            "constraints": measured["constraints"], "searches": [],
            "off_grid": {"bound_ns": CHECK_BOUND_NS, "every": False, "rows": rows,
                         "tables": table_checks(rows), "misses": sum(r["misses"] for r in rows),
                         "combines": list(combines)}}
    write_constraints(data, constraint_path(corner_name, cell))
    print_checks(f"{full_name(cell)} {corner_name} ", data["off_grid"]["tables"])
    return {**measured, "constraints": written_constraints(data, read_pending()),
            "off_grid": data["off_grid"]["tables"]}


def stage_characterise(kit, cell, corner_name, mode, workers, subset=None):
    corner = load_corner(kit, corner_name)
    netlist = netlist_path(corner_name, cell, mode)
    if describe_cell(kit, cell).ff:
        stage_flop(kit, cell, corner, netlist, mode, workers, subset)
        return

    # A three-state output has a capacitance of its own while its driver is
    # off, and its load index is built on it, so it is measured first
    found = {}
    for output in describe_cell(kit, cell).three_state:
        if full_name(cell) != full_name(THREE_STATE_CELL):
            raise FlowError(f"{full_name(cell)}: the disabled output capacitance is measured "
                            f"for {THREE_STATE_CELL} only")
        found[output] = z_capacitance(kit, corner, netlist, workers, BUILD)
    measured = characterise(kit, cell, corner, netlist, workers, BUILD, output_capacitance={
        output: values["capacitance"] for output, values in found.items()})
    for output, values in found.items():
        measured["pins"][output].update({key: values[key] for key in (
            "rise_capacitance", "fall_capacitance", "capacitance")})
    path = write_measurement(measured, measure_path(corner_name, cell, mode))
    print(f"measured {path}")


def constraint_path(corner_name, cell, subset=None):
    suffix = ".ci.json" if subset else ".json"
    return BUILD / "constraints" / corner_name / f"{full_name(cell)}{suffix}"


def committed_grid(kit, cell):
    return read_grid(GRID_PATH, kit_grid(kit, cell))


def tt_kinks(committed):
    return {table: corners["tt"] for table, corners in committed["kinks"].items()
            if "tt" in corners}


def stage_flop(kit, cell, corner, netlist, mode, workers, subset=None):
    """A flip-flop's tables, and the constraint tables that pass their off-grid check.

    Every corner searches the committed grid. An aged corner starts each search
    from its tt value, so the tt constraints of the same subset must be built first.
    """
    measured = characterise_flop(kit, cell, corner, netlist, workers, BUILD)
    committed = committed_grid(kit, cell)
    fresh = None
    if corner["name"] != "tt":
        fresh_path = constraint_path("tt", cell, subset)
        if not fresh_path.is_file():
            raise FlowError(f"{fresh_path} not found; the tt constraints of the same subset "
                            "start every aged search, so build tt first")
        fresh = read_constraints(fresh_path)
        if json.loads(json.dumps(subset)) != fresh.get("subset"):
            raise FlowError(f"{fresh_path} holds the subset {fresh.get('subset')}, not {subset}")
    if subset is None and corner["name"] in ROUND_CORNERS:
        data = round_data(cell, corner["name"], committed, netlist)
    else:
        data = measure_constraints(kit, corner, netlist, BUILD, committed["grid"], workers,
                                   subset, every=corner["name"] in EVERY_POINT, fresh=fresh,
                                   kinks=tt_kinks(committed))

    # The kink of each pulse table searched again where the grid records it
    data["kinks"] = confirm_kinks(kit, data, committed, corner, netlist, workers, BUILD)
    path = write_constraints(data, constraint_path(corner["name"], cell, subset))
    print(f"constraints {path}")
    print_checks("", data["off_grid"]["tables"])
    for kink in data["kinks"]:
        print(f"kink of {kink['table']}: searched {kink['slew']:.6f} ns, grid "
              f"{kink['grid_slew']:.6f} ns")
    problems = check_problems(data, misses=False)
    if problems:
        raise FlowError(f"{full_name(cell)} off-grid check: {'; '.join(problems)}")
    measured["constraints"] = written_constraints(data, read_pending())
    measured["off_grid"] = data["off_grid"]["tables"]
    path = write_measurement(measured, measure_path(corner["name"], cell, mode))
    print(f"measured {path}")


# Clock slews of finding P2, where the eol_idle pulse-width tables spanned their kink
KINK_POINTS = (("rise_constraint", 0.102), ("fall_constraint", 0.194))


def stage_flop_report(kit, workers):
    """reports/sdfxtp_1.md from the built release corners of the flip-flop."""
    _, corners = sample(RELEASE_CONFIG)
    checks = {}
    for name in corners:
        path = constraint_path(name, FLOP_CELL)
        if not path.is_file():
            raise FlowError(f"{path} not found; build the release first (make release)")
        checks[name] = read_constraints(path)
    # The searched table, which the written library may leave out after its check
    corner = load_corner(kit, "eol_idle")
    entries = [e for e in checks["eol_idle"]["constraints"] if e["timing_type"] == PULSE_TYPE]
    if len(entries) != 1:
        raise FlowError(f"the eol_idle constraint data hold {len(entries)} pulse-width groups")
    entry = entries[0]
    points = []
    for table, slew in KINK_POINTS:
        direct = pulse_direct(kit, corner, netlist_path("eol_idle", FLOP_CELL), table, slew,
                              workers, BUILD)
        points.append({"table": table, "slew": slew, "direct_ns": direct,
                       "table_ns": table_at(entry, table, (slew,))})
    output = flop_report(kit, checks, committed_grid(kit, FLOP_CELL), points,
                         BUILD / "signoff" / short_name(FLOP_CELL),
                         project_path("reports", "sdfxtp_1.md"), "make flop-report")
    for point in points:
        print(f"eol_idle {point['table']} at {point['slew']:g} ns: table "
              f"{point['table_ns']:.4f} ns, direct {point['direct_ns']:.4f} ns")
    print(f"wrote {output}")


def round_path(cell, corner_name):
    return BUILD / "constraints" / "grid" / f"{full_name(cell)}.{corner_name}.json"


def round_data(cell, corner_name, committed, netlist):
    """The constraint data of the last round of make constraint-grid at a corner of its
    rounds, which searched and checked the committed grid there; data of another grid
    or netlist are refused."""
    path = round_path(cell, corner_name)
    if not path.is_file():
        raise FlowError(f"{path} not found; the constraints of {corner_name} come from the "
                        f"rounds of `{GRID_COMMAND}`, which must run first")
    data = read_constraints(path)
    if data.get("grid") != json.loads(json.dumps(grid_rows(committed["grid"]))):
        raise FlowError(f"{path} was searched on another grid than {GRID_PATH}; run "
                        f"`{GRID_COMMAND}` again")
    if data.get("netlist_digest") != file_digest(netlist):
        raise FlowError(f"{path} was searched on another netlist than {netlist}; run "
                        f"`{GRID_COMMAND}` again")
    return data


def stage_constraint_grid(kit, workers, restart=False):
    """The rounds of added points at tt and eol_idle, written as the committed grid;
    they go on from the committed grid unless RESTART, which starts on the kit's."""
    cell = FLOP_CELL
    for name in ROUND_CORNERS:
        if not netlist_path(name, cell).is_file():
            raise FlowError(f"netlist {netlist_path(name, cell)} not found; run make "
                            "aged-netlists")
    limit_processes(workers)
    start = None if restart or not GRID_PATH.is_file() else committed_grid(kit, cell)
    found = refine_grid(kit, {name: netlist_path(name, cell) for name in ROUND_CORNERS},
                        {name: load_corner(kit, name) for name in ROUND_CORNERS}, workers, BUILD,
                        start)
    path = write_grid(found)
    for name, data in found["data"].items():
        write_constraints(data, round_path(cell, name))
    print(f"wrote {path}")


def stage_liberty(kit, cell, corner_name, mode):
    measured = read_measurement(measure_path(corner_name, cell, mode))
    width, height = kit.lef_size(cell)
    # A cell left out of tt is left out of every aged corner
    rows = read_pending()
    reason = (left_out(cell, corner_name, rows) or left_out(cell, "tt", rows)
              if mode == DEFAULT_MODE else None)
    path = liberty_path(corner_name, cell, mode, written=reason is None)
    path = write_cell_library(kit, measured, width * height, path)
    stale = liberty_path(corner_name, cell, mode, written=reason is not None)
    stale.unlink(missing_ok=True)
    if reason:
        print(f"left out of the {corner_name} library, written aside as {path}: {reason}")
    else:
        print(f"wrote {path}")


def stage_merge(kit, corner_name, mode):
    folder = liberty_folder(corner_name, mode)
    output = folder.parent / f"{folder.name}.lib"
    merge(sorted(folder.glob("*.lib")), corner_name, kit, output)
    print(f"merged {output}")


def stage_step_check(kit, arcs, corner_name, workers):
    """The chosen against the reference step on each CELL:PIN of ARCS, one report."""
    corner = load_corner(kit, corner_name)
    found = []
    for text in arcs:
        cell, _, pin = text.partition(":")
        if not pin:
            raise FlowError(f"'{text}' names no pin; give CELL:PIN")
        found.append(step_comparison(kit, cell, pin, corner, netlist_path(corner_name, cell),
                                     workers, BUILD))
    rows = [f"| {short_name(arc['cell'])} | {arc['arc'].related_pin} to "
            f"{arc['arc'].pin} | {arc['state']} | {arc['points']} | {arc['worst_ps']:.3f} | "
            f"{arc['table']} | {arc['slew']:g} | {arc['load']:g} | "
            f"{'pass' if arc['worst_ps'] < STEP_LIMIT_PS else 'miss'} |" for arc in found]
    command = f"jeage stepcheck {' '.join(arcs)} --corner {corner_name}"
    lines = [
        "# Step control of the transient decks",
        "",
        "## 1 Result",
        "",
        f"The decks run `tran` with a maximum step of {MAX_STEP_PS:g} ps. Each arc below, in its "
        f"first side state at corner {corner_name}, is simulated at every grid point with that step "
        f"and with a {REFERENCE_STEP_PS:g} ps maximum step, and the table gives the largest "
        f"difference over the points and the four tables against a limit of {STEP_LIMIT_PS:g} ps.",
        "",
        "| cell | arc | side state | points | worst ps | table | slew ns | load pF | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## 2 Run",
        "",
        f"The figures come from `{command}`, which simulates the same decks at both step limits "
        "on the extracted netlists.",
        ""]
    path = project_path("reports", "step_control.md")
    path.write_text("\n".join(lines))
    for arc in found:
        print(f"{arc['cell']} {arc['arc'].related_pin}: worst step difference "
              f"{arc['worst_ps']:.3f} ps")
    print(f"wrote {path}")
    for arc in found:
        check_step(arc["worst_ps"])


def stage_z_check(kit, corner_name, workers):
    """OpenSTA's Z tables against direct ngspice runs, wherever the Liberty stands."""
    corner = load_corner(kit, corner_name)
    places = [path for path in (liberty_path(corner_name, THREE_STATE_CELL, written=flag)
                                for flag in (True, False)) if path.is_file()]
    if len(places) != 1:
        raise FlowError(f"{full_name(THREE_STATE_CELL)} has {len(places)} {corner_name} Liberty "
                        "files where one is needed; build it first")
    found = z_check(kit, corner, netlist_path(corner_name, THREE_STATE_CELL), places[0],
                    measure_path(corner_name, THREE_STATE_CELL), BUILD / "zcheck" / corner_name,
                    workers, BUILD)
    output = project_path("reports", "three_state_load.md")
    z_check_report(found, output, "make three-state-load")
    worst = found["worst"]
    print(f"{found['cell']} {corner_name}: worst point {worst['arc']} {worst['figure']} at "
          f"{worst['load'] * 1e3:.2f} fF, OpenSTA {worst['opensta'] * 1e3:.2f} ps, ngspice "
          f"{worst['ngspice'] * 1e3:.2f} ps, {worst['share']:.2f} of the bound")
    print(f"wrote {output}")
    if not passed(found):
        raise FlowError(f"{found['cell']} Z tables miss direct ngspice by {worst['share']:.2f} "
                        "of the 5 % or 2 ps bound")


def stage_z_capacitance(workers):
    """Parts of the disabled Z capacitance of ebufn_4 at tt, simulated and by hand."""
    data, output = run_z_split(workers=min(workers, Z_SPLIT_WORKERS))
    level = str(data["level"])
    for part, value in data["parts"][level].items():
        print(f"{part:16s} {value:7.3f} fF")
    print(f"{'sum':16s} {data['sum_ff'][level]:7.3f} fF, total "
          f"{data['variants']['full'][level]['mean_ff']:.3f} fF, kit {data['kit_ff']:.3f} fF")
    for kind in ("nmos", "pmos"):
        print(f"{kind} junction by hand {data['hand'][kind]['zeroed_ff']:.4f} fF, simulated "
              f"{data['parts'][level][kind + '_junction']:.4f} fF")
    print(f"wrote {output}")
    missed = [kind for kind in ("nmos", "pmos") if not data["hand"][kind]["agreement"]["within"]]
    if missed:
        raise FlowError(f"the {' and '.join(missed)} junction by hand misses the simulated part "
                        f"by more than {100 * HAND_AGREEMENT:.0f} %")


def build_cell(kit, cell, corner, mode, workers, subset=None):
    if corner != "tt":
        stage_age(kit, cell, corner, workers)
    stage_characterise(kit, cell, corner, mode, workers, subset)
    stage_liberty(kit, cell, corner, mode)


def cell_plan(kit, cell, subset=None, corners=("tt",)):
    """Counts of a cell's run, from its function and the kit's grids; a flip-flop's
    constraint searches on the committed grid over the characterised CORNERS."""
    if not describe_cell(kit, cell).ff:
        return plan(cell_arcs(kit, cell))
    counts = flop_plan(describe_flop(kit, cell))
    committed = committed_grid(kit, cell)
    _, searches, _ = cell_searches(kit, cell, committed["grid"])
    chosen = select(searches, subset, tt_kinks(committed))
    found = [planned(chosen, every=name in EVERY_POINT) for name in corners
             if "combines" not in load_corner(kit, name)]
    return {**counts, "constraint_corners": len(found),
            "constraint_grid_searches": sum(f["searches"] for f in found),
            "constraint_check_searches": sum(f["check_searches"] for f in found),
            "constraint_transients_at_most": sum(f["trials"] for f in found)}


def build(kit, config, mode, workers, only_cells=None, only_corners=None, subset=None):
    cells, corners = sample(config)
    cells = [full_name(cell) for cell in only_cells] if only_cells else cells
    corners = only_corners or corners
    for cell in cells:
        counts = cell_plan(kit, cell, subset, corners)
        print(f"plan {full_name(cell)}: " + ", ".join(f"{k} {v}" for k, v in counts.items()))
    side_by_side(lambda cell: stage_extract(kit, cell, mode), cells, workers)

    # The cells of a corner run side by side, so that one cell's last long job
    # leaves no core idle, while one limit holds the ngspice processes
    limit_processes(workers)
    for corner in corners:
        if "combines" in load_corner(kit, corner):
            print(f"corner {corner} is combined from others by jeage worst, not characterised")
            continue
        side_by_side(lambda cell: build_cell(kit, cell, corner, mode, workers, subset), cells)
        stage_merge(kit, corner, mode)


def aged_corners(config):
    """Characterised aged corners of a configuration, those that combine none."""
    _, corners = sample(config)
    kit = Kit.load()
    return [corner for corner in corners
            if corner != "tt" and "combines" not in load_corner(kit, corner)]


def age_all(kit, config, workers):
    """Aged netlists of every cell of CONFIG at each of its aged corners; a cell
    is extracted first where its tt netlist is missing."""
    cells, _ = sample(config)
    missing = [cell for cell in cells if not netlist_path("tt", cell).is_file()]
    if missing:
        side_by_side(lambda cell: stage_extract(kit, cell, DEFAULT_MODE), missing, workers)
    limit_processes(workers)
    for corner in aged_corners(config):
        side_by_side(lambda cell: stage_age(kit, cell, corner, workers), cells)


def run_idvg(kit, config, workers):
    cells, _ = sample(config)
    corners = {name: load_corner(kit, name) for name in aged_corners(config)}
    tables, fresh = [], {}
    for cell in cells:
        path = netlist_path("tt", cell)
        if not path.is_file():
            raise FlowError(f"netlist {path} not found; run make aged-netlists")
        fresh[cell] = read_subckt(path.read_text(), full_name(cell), str(path)).body
        for corner in corners:
            aged = netlist_path(corner, cell)
            if not aged.is_file():
                raise FlowError(f"aged netlist {aged} not found; run make aged-netlists")
            rows = read_rows(BUILD / "shift" / corner / f"{full_name(cell)}.csv", ShiftRow)
            tables.append((cell, corner, rows,
                           read_subckt(aged.read_text(), full_name(cell), str(aged))))
    rows, missing = idvg_bench(tables, fresh, corners, workers, BUILD)
    problems = bench_problems(rows, missing)
    output = project_path("reports", "idvg.md")
    worst = idvg_report(rows, problems, output, f"make idvg (jeage idvg --config {config})")
    for row in rows:
        print(f"{row.geometry:40s} {row.cell:28s} {row.corner:12s} {row.device:5s} "
              f"applied {1e3 * row.applied:8.3f} mV measured {1e3 * row.measured:8.3f} mV")
    if worst:
        print(f"Id-Vg worst PMOS error {100 * worst.error:.3f} % against {100 * IDVG_LIMIT:g} %")
    print(f"wrote {output}")
    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


def fault_impact(kit, workers):
    """Every timing table of each case's cell with its planted fault and without."""
    start_wall, start_cpu = usage()
    summaries, per_table, crosschecks = [], [], []
    for case in CASES:
        clean_netlist = (netlist_path(case.corner, case.cell) if not case.workload else
                         stage_age(kit, case.cell, case.corner, workers,
                                   project_path(case.workload)))
        if not clean_netlist.is_file():
            raise FlowError(f"aged netlist {clean_netlist} not found; run make aged-netlists")
        clean, faulty = run_case(kit, case, clean_netlist, BUILD, workers)

        # The clean tables against the corner's written ones, where it was built
        checked = {(done.cell, done.corner) for done, *_ in crosschecks}
        if not case.workload and (case.cell, case.corner) not in checked:
            arc = clean["arcs"][0]
            x, y = arc["index_1"][0], arc["index_2"][0]
            written = read_measurement(measure_path(case.corner, case.cell))
            group, value, stored = crosscheck(clean, written, "cell_rise", x, y)
            crosschecks.append((case, group, "cell_rise", x, y, value, stored))

        rows = table_moves(case.name, clean, faulty)
        summaries.append((case, largest_move(rows), largest_share(rows)))
        for group in dict.fromkeys((row.group, row.table) for row in rows):
            mine = [row for row in rows if (row.group, row.table) == group]
            per_table.append((case, *group, largest_move(mine), largest_share(mine)))
    end_wall, end_cpu = usage()

    output = project_path("reports", "fault_impact.md")
    impact_report(summaries, per_table, crosschecks, output, "make fault-impact (jeage "
                  "fault-impact)", (end_wall - start_wall, end_cpu - start_cpu, workers))
    for case, move, share in summaries:
        print(f"{case.name:30s} largest move {1e3 * move.move:+8.2f} ps ({move.place()}); "
              f"largest share {share.share:.3f} ({share.place()})")
    print(f"fault-impact: wall {end_wall - start_wall:.0f} s, cpu {end_cpu - start_cpu:.0f} s, "
          f"workers {workers}")
    print(f"wrote {output}")
    problems = pending_problems(summaries, read_pending())
    for problem in problems:
        print(f"FAIL signoff/pending: {problem}")
    return 1 if problems else 0


def kit_consistency(kit, workers):
    """Both ends of the kit consistency screen for the built cells and the candidates."""
    _, _, built = read_configuration(project_path("signoff", "jeage.toml"))
    candidates = kit.settings["cells"].get("candidates")
    if not candidates:
        raise FlowError("tech/kit.toml [cells] names no candidates")
    # A candidate keeps its role once it has joined the library
    screened = {full_name(cell) for cell in candidates}
    cells = {cell: "candidate" if cell in screened else "built" for cell in built}
    for cell in candidates:
        cells.setdefault(full_name(cell), "candidate")

    # Full medians of make cell-medians, read before any deck runs
    name, _, judged = read_configuration(project_path("signoff", "cell_medians.toml"))
    reference = BUILD / "signoff" / name
    medians = full_medians(reference, judged)

    # The screen runs combinational arcs; the flip-flop's own comparison with the
    # kit is reports/sdfxtp_1.md
    for cell in [cell for cell in cells if describe_cell(kit, cell).ff]:
        print(f"{cell} is a flip-flop and is not screened (make flop-report compares it)")
        del cells[cell]

    folder = BUILD / "consistency"
    data = measure_consistency(kit, load_corner(kit, "tt"), cells, folder, workers, BUILD)
    data_path = write_consistency(data, folder / "kit_consistency.json")
    output = project_path("reports", "kit_consistency.md")
    consistency_report(data, output, "make kit-consistency",
                       data_path.relative_to(project_path()), medians,
                       reference.relative_to(project_path()), "make cell-medians")
    for entry in data["cells"]:
        found = entry["screen"]
        print(f"{entry['cell']:32s} {entry['role']:9s} median end error "
              f"{found['median_pct']:5.1f} % {'in' if found['passed'] else 'out'}")
    print(f"wrote {data_path}")
    print(f"wrote {output}")


def run_ageing_report(kit, config):
    cells, _ = sample(config)
    rows = read_pending()
    cells = [cell for cell in cells if not left_out(cell, "tt", rows)]
    corners = sorted(aged_corners(config), key=lambda name: load_corner(kit, name)["age_s"])
    worst_corner = load_corner(kit, "eol_worst")
    fresh = [read_measurement(measure_path("tt", cell)) for cell in cells]
    aged = {corner: [read_measurement(measure_path(corner, cell)) for cell in cells]
            for corner in corners}

    # eol_worst and each eol corner that it combines
    worst = [read_measurement(measure_path("eol_worst", cell)) for cell in cells]
    eol = [{corner: read_measurement(measure_path(corner, cell))
            for corner in worst_corner["combines"]} for cell in cells]
    output = project_path("reports", "ageing.md")
    ageing_report(fresh, aged, worst, eol, output, f"jeage ageing-report --config {config}")
    print(f"wrote {output}")


def stage_reference_netlist(kit, cell, corner_name):
    """The netlist that signoff simulates for a combined corner: that of the combined
    corner whose tables lie closest to the combined ones."""
    corner = load_corner(kit, corner_name)
    worst = read_measurement(measure_path(corner_name, cell))
    found = {name: read_measurement(measure_path(name, cell)) for name in corner["combines"]}
    name, share = reference_corner(worst, found)
    source = netlist_path(name, cell)
    if not source.is_file():
        raise FlowError(f"netlist {source} not found; run make aged-netlists")
    path = netlist_path(corner_name, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {full_name(cell)} at {corner_name}: the {name} netlist, every table within "
                    f"{share:.3f} of the 5 % or 2 ps tolerance, written by jeage worst\n"
                    + source.read_text())
    print(f"reference netlist of {corner_name}: {path} from {name}, largest share {share:.3f}")


def build_worst(kit, config, corner_name, only_cells=None):
    """eol_worst of every cell of CONFIG, or of ONLY_CELLS, from its built end-of-life
    corners, with the netlist that signoff simulates for it."""
    cells, _ = sample(config)
    cells = [full_name(cell) for cell in only_cells] if only_cells else cells

    # A cell left out of tt has no aged corner to combine
    rows = read_pending()
    for cell in [cell for cell in cells if left_out(cell, "tt", rows)]:
        print(f"{cell} is left out of tt and so of {corner_name}: {left_out(cell, 'tt', rows)}")
    cells = [cell for cell in cells if not left_out(cell, "tt", rows)]
    for cell in cells:
        stage_worst(kit, cell, corner_name)
        stage_liberty(kit, cell, corner_name, DEFAULT_MODE)
        stage_worst_check(kit, cell, corner_name)
        stage_reference_netlist(kit, cell, corner_name)
    stage_merge(kit, corner_name, DEFAULT_MODE)


def written_liberty(corner_name, cell):
    """The one Liberty file of CELL at a corner, in the library or written aside."""
    places = [path for path in (liberty_path(corner_name, cell, written=flag)
                                for flag in (True, False)) if path.is_file()]
    if len(places) != 1:
        raise FlowError(f"{full_name(cell)} has {len(places)} {corner_name} Liberty files, "
                        "where one is needed")
    return places[0]


def stage_worst_check(kit, cell, corner_name):
    """The written combined corner against the largest of its corners, figure by figure."""
    combines = load_corner(kit, corner_name)["combines"]
    checked = constraint_path(corner_name, cell)
    left_out = [(full_name(cell), CLOCK_PIN, row["pin"], row["timing_type"], row["table"])
                for row in (read_constraints(checked)["off_grid"]["tables"]
                            if checked.is_file() else []) if row["misses"]]
    problems = written_worst_problems(
        written_liberty(corner_name, cell),
        {name: written_liberty(name, cell) for name in combines},
        {name: read_measurement(measure_path(name, cell)) for name in combines}, left_out)
    if problems:
        raise FlowError(f"{full_name(cell)} {corner_name}: {len(problems)} figures are not the "
                        f"largest of {', '.join(combines)}, the first {problems[0]}")
    print(f"{full_name(cell)} {corner_name}: every figure is the largest of "
          f"{', '.join(combines)}")


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="jeage")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(),
                        help="ngspice processes at once")
    parser.add_argument("--mode", choices=sorted(MODES), default=DEFAULT_MODE,
                        help="supply treatment of the resistance extraction")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("extract", "characterise", "liberty", "count"):
        command = commands.add_parser(name)
        command.add_argument("cell")
        command.add_argument("--corner", default="tt")
    commands.add_parser("merge").add_argument("--corner", default="tt")
    commands.add_parser("study-build").add_argument("--corner", default="tt")
    commands.add_parser("study-report")
    commands.add_parser("light-load")
    commands.add_parser("map").add_argument("--corner", default="tt")
    command = commands.add_parser("histograms")
    command.add_argument("--config", default="signoff/jeage-ci.toml")
    commands.add_parser("side-states").add_argument("cell")
    command = commands.add_parser("budget")
    command.add_argument("all_cores_log")
    command.add_argument("two_cores_log")
    command.add_argument("fault_impact_log")
    command.add_argument("--cores", type=int, default=os.cpu_count())
    command.add_argument("--together", action="store_true",
                         help="the two runs shared the machine on cores of their own")
    command.add_argument("--shared", action="store_true",
                         help="other simulations ran on the machine meanwhile")
    command.add_argument("--study-shared", action="store_true",
                         help="other simulations ran on the machine during the fault-impact run")
    command.add_argument("--two-cores", default="0,1",
                         help="the cores given to taskset for the two-core run")
    command.add_argument("--two-core-shared", action="store_true",
                         help="other simulations ran on the other cores during the two-core run")
    commands.add_parser("gates").add_argument("--config", default="signoff/jeage-ci.toml")
    commands.add_parser("index-points").add_argument("--config", default="signoff/jeage.toml")
    command = commands.add_parser("stepcheck")
    command.add_argument("arcs", nargs="+", metavar="CELL:PIN")
    command.add_argument("--corner", default="tt")
    command = commands.add_parser("build")
    command.add_argument("--config", default="signoff/jeage-ci.toml")
    command.add_argument("--cells", nargs="+", help="these cells in place of the configuration's")
    command.add_argument("--corners", nargs="+", help="these corners in place of the configuration's")
    command.add_argument("--constraints", choices=("all", "ci"), default="all",
                         help="every constraint search of a flip-flop, or the CI subset")
    commands.add_parser("nbti-tables")
    commands.add_parser("z-check").add_argument("--corner", default="tt")
    commands.add_parser("z-capacitance")
    commands.add_parser("flop-report")
    commands.add_parser("trial-time")
    commands.add_parser("constraint-grid").add_argument(
        "--restart", action="store_true", help="start the rounds on the kit's grid")
    commands.add_parser("cell-medians").add_argument("--config",
                                                     default="signoff/cell_medians.toml")
    commands.add_parser("ageing-report").add_argument("--config", default="signoff/jeage.toml")
    commands.add_parser("fault-impact")
    commands.add_parser("kit-consistency")
    command = commands.add_parser("worst")
    command.add_argument("--config", default="signoff/jeage.toml")
    command.add_argument("--corner", default="eol_worst")
    command.add_argument("--cells", nargs="+", help="these cells in place of the configuration's")
    commands.add_parser("age-all").add_argument("--config", default="signoff/jeage.toml")
    commands.add_parser("extraction-repairs")
    commands.add_parser("idvg").add_argument("--config", default="signoff/jeage.toml")
    commands.add_parser("shifts").add_argument("--config", default="signoff/jeage.toml")
    command = commands.add_parser("age")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("--workload", help="a workload file in place of the corner's")
    command.add_argument("--name", help="the aged corner's name with --workload")
    arguments = parser.parse_args(argv)

    try:
        kit = Kit.load()
        if arguments.command == "extract":
            stage_extract(kit, arguments.cell, arguments.mode)
        elif arguments.command == "characterise":
            stage_characterise(kit, arguments.cell, arguments.corner, arguments.mode, arguments.jobs)
        elif arguments.command == "liberty":
            stage_liberty(kit, arguments.cell, arguments.corner, arguments.mode)
        elif arguments.command == "count":
            counts = plan(cell_arcs(kit, arguments.cell))
            for key, value in counts.items():
                print(f"{key:24s} {value}")
        elif arguments.command == "merge":
            stage_merge(kit, arguments.corner, arguments.mode)
        elif arguments.command == "stepcheck":
            stage_step_check(kit, arguments.arcs, arguments.corner, arguments.jobs)
        elif arguments.command == "study-build":
            build_study(kit, load_corner(kit, arguments.corner), arguments.jobs, BUILD)
        elif arguments.command == "map":
            folder = liberty_folder(arguments.corner, arguments.mode)
            results = map_designs(folder.parent / f"{folder.name}.lib", BUILD / "mapping" / folder.name)
            print("\n".join(mapping_summary(results)))
            if any(result.verdict == "fail" for result in results):
                return 1
        elif arguments.command == "light-load":
            print(f"wrote {run_light_load(workers=arguments.jobs)}")
        elif arguments.command == "study-report":
            extraction_report(BUILD, project_path("reports", "extraction.md"))
            print(f"wrote {project_path('reports', 'extraction.md')}")
        elif arguments.command == "histograms":
            name, _, cells = read_configuration(arguments.config)
            rows = read_pending()
            by_load = load_index_errors(kit, [read_measurement(measure_path("tt", cell))
                                              for cell in cells if not left_out(cell, "tt", rows)])
            medians = histogram_report(BUILD / "signoff" / name, arguments.config,
                                       project_path("reports", "tt_errors.md"),
                                       project_path("reports", "tt_errors.png"), by_load)
            print("median abs error %: " + ", ".join(f"{k} {v:.2f}" for k, v in medians.items()))
        elif arguments.command == "side-states":
            corner = load_corner(kit, "tt")
            table = side_state_study(kit, arguments.cell, corner,
                                     netlist_path("tt", arguments.cell), arguments.jobs, BUILD)
            written = written_tables(kit, arguments.cell,
                                     read_measurement(measure_path("tt", arguments.cell)))
            output = project_path("reports", f"side_states_{arguments.cell}.md")
            side_state_report(table, written, full_name(arguments.cell), output)
            print(f"wrote {output}")
        elif arguments.command == "budget":
            output = project_path("reports", "budget.md")
            totals = budget_report(arguments.all_cores_log, arguments.two_cores_log,
                                   arguments.fault_impact_log, arguments.cores, output,
                                   arguments.together, arguments.shared,
                                   arguments.study_shared, arguments.two_cores,
                                   arguments.two_core_shared)
            print(f"wall {totals[0]} s on {arguments.cores} cores, {totals[1]} s on two; "
                  f"wrote {output}")
        elif arguments.command == "build":
            build(kit, arguments.config, arguments.mode, arguments.jobs, arguments.cells,
                  arguments.corners, CI_SUBSET if arguments.constraints == "ci" else None)
        elif arguments.command == "ageing-report":
            run_ageing_report(kit, arguments.config)
        elif arguments.command == "fault-impact":
            return fault_impact(kit, arguments.jobs)
        elif arguments.command == "kit-consistency":
            kit_consistency(kit, arguments.jobs)
        elif arguments.command == "cell-medians":
            name, _, cells = read_configuration(arguments.config)
            output = project_path("reports", "cell_medians.md")
            medians = cell_median_report(BUILD / "signoff" / name, cells, written_at_tt(cells),
                                         output, "make cell-medians")
            for cell, (median, classes) in medians.items():
                print(f"kit median {cell} {median:.2f} % (" + ", ".join(
                    f"{table} {value:.2f}" for table, value in classes.items()) + ")")
            print(f"wrote {output}")
        elif arguments.command == "nbti-tables":
            output = project_path("doc", "nbti_tables.rst")
            write_model_tables(load_corner(kit, "tt"), output, arguments.jobs, BUILD)
            print(f"wrote {output}")
        elif arguments.command == "worst":
            build_worst(kit, arguments.config, arguments.corner, arguments.cells)
        elif arguments.command == "age-all":
            age_all(kit, arguments.config, arguments.jobs)
        elif arguments.command == "idvg":
            return run_idvg(kit, arguments.config, arguments.jobs)
        elif arguments.command == "shifts":
            cells, _ = sample(arguments.config)
            ages = {name: load_corner(kit, name)["age_s"] for name in aged_corners(arguments.config)}
            output = project_path("reports", "shifts.md")
            shift_report(cells, ages, BUILD, output, f"jeage shifts --config {arguments.config}")
            print(f"wrote {output}")
        elif arguments.command == "age":
            if arguments.name and not arguments.workload:
                raise FlowError("--name goes with --workload")
            stage_age(kit, arguments.cell, arguments.corner, arguments.jobs, arguments.workload,
                      arguments.name)
        elif arguments.command == "index-points":
            cells, _ = sample(arguments.config)
            output = project_path("reports", "index_points.md")
            index_point_report([read_measurement(measure_path("tt", cell)) for cell in cells],
                               output, arguments.config)
            print(f"wrote {output}")
        elif arguments.command == "extraction-repairs":
            output = project_path("reports", "extraction_repairs.md")
            data = run_repairs(kit, load_corner(kit, "tt"), arguments.jobs, BUILD / "repairs",
                               output, "make extraction-repairs")
            for key, values in data["ron_ohm"].items():
                print(f"on-resistance {key:18s} " + ", ".join(
                    f"{kind} {value:.1f} Ohm" for kind, value in values.items()))
            for key, values in data["ladder_ps"].items():
                print(f"first point {key:18s} " + ", ".join(
                    f"{table} {value:.2f} ps" for table, value in values.items()))
            print(f"wrote {output}")
        elif arguments.command == "z-check":
            stage_z_check(kit, arguments.corner, arguments.jobs)
        elif arguments.command == "trial-time":
            netlist = netlist_path("tt", FLOP_CELL)
            if not netlist.is_file():
                stage_extract(kit, FLOP_CELL, DEFAULT_MODE)
            found = time_trials(kit, load_corner(kit, "tt"), netlist,
                                BUILD / "constraints" / "trial_time")
            # The decks run apart, so their difference is noisier than
            # ngspice's own count of the transient
            for timing_type, figures in found.items():
                print(f"one {timing_type} trial of {figures['search']}: the deck takes "
                      f"{figures['wall_s']:.2f} s of wall time and the same deck without the "
                      f"trial {figures['parse_s']:.2f} s; ngspice counts "
                      f"{figures['transient_s']:.2f} s for the transient, "
                      f"{figures['timepoints']:.0f} timepoints over {figures['stop_ns']:.2f} ns")
        elif arguments.command == "constraint-grid":
            stage_constraint_grid(kit, arguments.jobs, arguments.restart)
        elif arguments.command == "flop-report":
            stage_flop_report(kit, arguments.jobs)
        elif arguments.command == "z-capacitance":
            stage_z_capacitance(arguments.jobs)
        elif arguments.command == "gates":
            problems, medians = check_accuracy(arguments.config, BUILD)
            print("\n".join(summary(problems, medians)))
            if problems:
                return 1
    except FlowError as error:
        print(f"jeage: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
