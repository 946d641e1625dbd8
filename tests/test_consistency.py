# ---------------------------------------------------------------------------
# test_consistency.py  Kit consistency screen, state pick and data files
# ---------------------------------------------------------------------------

import json
import math

import pytest

from jeage.characterise import cell_arcs
from jeage.consistency import (ENDS, cell_groups, cell_plan, class_summary, full_medians,
                               gate_rows, gate_section, kit_value, point_results,
                               read_consistency, rise_and_fall, screen, slowest_state)
from jeage.errors import FlowError
from jeage.gates import CELL_MEDIAN_LIMIT_PCT
from jeage.kit import Kit, full_name, load_corner
from jeage.kitlib import TABLES
from jeage.spice import run_jobs

MEASURES = {f"{kind}{edge}_0": 1e-10 for kind in "dsqe" for edge in "12"}


def classes_at(ratios):
    """Class medians at both ends from eight ratios, the schematic end first."""
    values = iter(ratios)
    return {end: {table: {"median": next(values), "least": 0.0, "greatest": 0.0, "groups": 1}
                  for table in TABLES} for end in ENDS}


def group(ratios, end="schematic"):
    return {"related_pin": "A", "pin": "Y",
            "ends": {end: {"ratio": dict(zip(TABLES, ratios))}}}


# ---------------------------------------------------------------------------
# Screen
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (0.9001, True),
                                           (1.1001, False), (0.8999, False)])
def test_screen_at_the_limit_on_both_sides_of_one(ratio, passed):
    found = screen(classes_at([ratio] * 8))
    assert found["passed"] is passed
    assert found["limit_pct"] == CELL_MEDIAN_LIMIT_PCT


def test_screen_takes_the_median_of_the_eight_errors():
    # Errors 0, 0, 2, 9.8, 10.1, 30, 40, 50 %: median 9.95 % is within
    inside = screen(classes_at([1.0, 1.0, 0.98, 1.098, 0.899, 1.3, 0.6, 1.5]))
    assert inside["median_pct"] == pytest.approx(9.95)
    assert inside["passed"]

    # Errors 0, 0, 2, 10.1, 10.3, 30, 40, 50 %: median 10.2 % is past
    past = screen(classes_at([1.0, 1.0, 0.98, 1.101, 0.897, 1.3, 0.6, 1.5]))
    assert past["median_pct"] == pytest.approx(10.2)
    assert not past["passed"]


def test_screen_without_an_end_fails():
    classes = classes_at([1.0] * 8)
    del classes["extraction"]
    with pytest.raises(FlowError, match="extraction"):
        screen(classes)


# ---------------------------------------------------------------------------
# Slowest state
# ---------------------------------------------------------------------------

FIRST  = {"cell_rise": 0.20, "rise_transition": 0.50, "cell_fall": 0.30, "fall_transition": 0.10}
SECOND = {"cell_rise": 0.30, "rise_transition": 0.10, "cell_fall": 0.20, "fall_transition": 0.60}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_per_edge_in_either_order(order):
    states = [(FIRST, "B=0"), (SECOND, "B=1")]
    values, labels = zip(*(states[k] for k in order))
    picked, chosen = slowest_state(list(values), list(labels))

    # Rise from B=1, whose transition is the smaller; fall from B=0 likewise
    assert picked == {"cell_rise": 0.30, "rise_transition": 0.10,
                      "cell_fall": 0.30, "fall_transition": 0.10}
    assert chosen == {"cell_rise": "B=1", "rise_transition": "B=1",
                      "cell_fall": "B=0", "fall_transition": "B=0"}


def test_slowest_state_without_a_transition_fails():
    broken = {key: value for key, value in SECOND.items() if key != "rise_transition"}
    with pytest.raises(FlowError, match="B=1 has no rise_transition"):
        slowest_state([FIRST, broken], ["B=0", "B=1"])


# ---------------------------------------------------------------------------
# Medians over the arcs
# ---------------------------------------------------------------------------

def test_class_median_and_range_over_the_groups():
    groups = [group([1.2, 0.9, 1.0, 0.8]), group([1.0, 0.7, 1.1, 0.9]),
              group([1.4, 0.8, 1.3, 1.0]), group([1.1, 1.0, 0.9, 0.6])]
    summary = class_summary(groups, "schematic")
    assert summary["cell_rise"] == pytest.approx(
        {"median": 1.15, "least": 1.0, "greatest": 1.4, "groups": 4})
    assert summary["cell_fall"]["median"] == pytest.approx(0.85)
    assert summary["rise_transition"]["median"] == pytest.approx(1.05)
    assert summary["fall_transition"] == pytest.approx(
        {"median": 0.85, "least": 0.6, "greatest": 1.0, "groups": 4})


def test_class_median_of_one_group_is_its_ratio():
    summary = class_summary([group([1.3, 0.97, 1.25, 0.9])], "schematic")
    assert summary["cell_fall"] == pytest.approx(
        {"median": 0.97, "least": 0.97, "greatest": 0.97, "groups": 1})


def test_class_median_without_a_ratio_fails():
    with pytest.raises(FlowError, match="no cell_rise ratio at the extraction end"):
        class_summary([group([1.0] * 4)], "extraction")


# ---------------------------------------------------------------------------
# The kit's values
# ---------------------------------------------------------------------------

KIT = {("A", "Y", "negative_unate", "cell_rise"): [[0.1, 0.2, 0.4], [0.2, 0.3, 0.5]]}


def test_kit_value_at_both_ends():
    assert kit_value(KIT, "inv_1", "A", "Y", "negative_unate", "cell_rise", (0, 2)) == 0.4
    assert kit_value(KIT, "inv_1", "A", "Y", "negative_unate", "cell_rise", (0, 0)) == 0.1


def test_kit_table_missing_for_an_arc_is_named():
    with pytest.raises(FlowError, match=r"sky130_fd_sc_hd__inv_1: the kit has no cell_fall table "
                                        r"for A to Y \(negative_unate\)"):
        kit_value(KIT, "inv_1", "A", "Y", "negative_unate", "cell_fall", (0, 2))
    with pytest.raises(FlowError, match=r"no cell_rise table for A to Y \(positive_unate\)"):
        kit_value(KIT, "inv_1", "A", "Y", "positive_unate", "cell_rise", (0, 2))


def test_kit_table_without_the_point_fails():
    with pytest.raises(FlowError, match="no entry at"):
        kit_value(KIT, "inv_1", "A", "Y", "negative_unate", "cell_rise", (0, 3))


def test_kit_value_of_zero_gives_no_ratio():
    tables = {("A", "Y", "negative_unate", "cell_rise"): [[0.0]]}
    with pytest.raises(FlowError, match="no ratio"):
        kit_value(tables, "inv_1", "A", "Y", "negative_unate", "cell_rise", (0, 0))


# ---------------------------------------------------------------------------
# Simulated results and data files
# ---------------------------------------------------------------------------

def test_complete_results_pass():
    assert point_results(dict(MEASURES), "deck") == MEASURES


@pytest.mark.parametrize("name, value", [("s2_0", None), ("d1_0", "0.1n"), ("e2_0", math.nan),
                                         ("q1_0", math.inf)])
def test_missing_or_garbled_result_fails(name, value):
    results = dict(MEASURES)
    if value is None:
        del results[name]
    else:
        results[name] = value
    with pytest.raises(FlowError, match=f"deck inv_1/tt/A_Y.*{name}"):
        point_results(results, "inv_1/tt/A_Y/none/consistency_schematic")


def test_results_that_are_not_a_table_fail():
    with pytest.raises(FlowError, match="not a table"):
        point_results([0.1, 0.2], "deck")


def test_missing_data_names_the_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(FlowError, match=str(path)):
        read_consistency(path)


def test_garbled_data_names_the_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "cells": [{"cell": ')
    with pytest.raises(FlowError, match=str(path)):
        read_consistency(path)


def test_data_without_a_screen_fails(tmp_path):
    path = tmp_path / "partial.json"
    path.write_text(json.dumps({"corner": "tt", "limit_pct": 10.0, "run": {},
                                "cells": [{"cell": "inv_1", "role": "built", "classes": {}}]}))
    with pytest.raises(FlowError, match="lacks screen"):
        read_consistency(path)


# ---------------------------------------------------------------------------
# The screen against the gate
# ---------------------------------------------------------------------------

INV_1 = full_name("inv_1")
INV_4 = full_name("inv_4")


def screened(cell, median_pct, role="built"):
    """A cell entry whose eight end errors all equal MEDIAN_PCT."""
    return {"cell": full_name(cell), "role": role,
            "screen": screen(classes_at([1.0 + median_pct / 100.0] * 8))}


def section_text(rows):
    return "\n".join(gate_section(rows, 3, "make cell-medians"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_put_out_that_passes_and_put_in_that_misses_in_either_order(order):
    entries = [screened("inv_1", 18.8), screened("inv_4", 4.7, "candidate")]
    rows = gate_rows([entries[k] for k in order], {INV_1: 9.51, INV_4: 12.26})
    found = {row["cell"]: (row["screened_in"], row["passed"]) for row in rows}
    assert found == {INV_1: (False, True), INV_4: (True, False)}

    text = section_text(rows)
    assert "| inv_1 | built | 18.8 | out | 9.51 | pass | no |" in text
    assert "| inv_4 | candidate | 4.7 | in | 12.26 | miss | no |" in text
    assert "the screen agreed with the gate on 0." in text
    assert "Of the 1 cell it put in, none passes the gate and inv_4 misses it." in text
    assert "Of the 1 cell it put out, inv_1 passes the gate and none misses it." in text


@pytest.mark.parametrize("median, passed", [(CELL_MEDIAN_LIMIT_PCT, True),
                                            (CELL_MEDIAN_LIMIT_PCT + 0.01, False)])
def test_gate_at_its_limit(median, passed):
    rows = gate_rows([screened("inv_4", 4.7)], {INV_4: median})
    assert rows[0]["passed"] is passed


def test_cells_without_a_full_median_are_named_as_not_characterised():
    entries = [screened("inv_2", 16.4, "candidate"), screened("buf_1", 14.7, "candidate"),
               screened("inv_4", 4.7, "candidate")]
    rows = gate_rows(entries, {INV_4: 2.91})
    text = section_text(rows)
    assert "| inv_2 |" not in text and "| buf_1 |" not in text
    assert "The screen put out inv_2 and buf_1, which were not characterised" in text


def test_no_full_median_at_all_fails():
    with pytest.raises(FlowError, match="no cell in the report"):
        section_text(gate_rows([screened("inv_4", 4.7)], {}))


@pytest.mark.parametrize("rise, fall, furthest", [(1.3, 1.02, True), (1.02, 1.3, False)])
def test_end_errors_against_the_full_median_by_edge(rise, fall, furthest):
    entry = {"cell": INV_1, "role": "built",
             "screen": screen(classes_at([rise, fall, rise, fall] * 2))}
    text = section_text(gate_rows([entry], {INV_1: 9.5}))
    above = (4, 0) if furthest else (0, 4)
    assert (f"{above[0]} of their 4 rise end errors exceed the cell's full median, against "
            f"{above[1]} of their 4 fall end errors") in text
    assert ("The ends are where the rise tables lie furthest from the kit" in text) is furthest


def test_end_errors_split_into_rise_and_fall():
    assert rise_and_fall([1, 2, 3, 4, 5, 6, 7, 8]) == ([1, 3, 5, 7], [2, 4, 6, 8])
    with pytest.raises(FlowError, match="7 end errors"):
        rise_and_fall([1, 2, 3, 4, 5, 6, 7])


def reference_run(folder, cells, status="fail"):
    """A signoff reference run of CELLS, each with errors of +10, -20 and +5 %."""
    (folder / "models").mkdir(parents=True)
    rows = [f"{full_name(cell)},A-Y,combinational,{table},0 0,{own},100\n" for cell in cells
            for table, own in (("cell_rise", 110), ("cell_fall", 80), ("rise_transition", 105))]
    (folder / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(rows))
    (folder / "report.json").write_text(json.dumps({"checks": {"reference": {"status": status}}}))
    return folder


def test_full_medians_of_a_judged_run(tmp_path):
    folder = reference_run(tmp_path / "cell_medians", ["inv_1", "inv_4"])
    assert full_medians(folder, [INV_1, INV_4]) == pytest.approx({INV_1: 10.0, INV_4: 10.0})


def test_missing_or_unjudged_reference_run_fails(tmp_path):
    with pytest.raises(FlowError, match="cell_medians/report.json not found"):
        full_medians(tmp_path / "cell_medians", [INV_1])
    with pytest.raises(FlowError, match="did not judge"):
        full_medians(reference_run(tmp_path / "error", ["inv_1"], "error"), [INV_1])
    with pytest.raises(FlowError, match=f"no entry of {INV_4}"):
        full_medians(reference_run(tmp_path / "short", ["inv_1"]), [INV_1, INV_4])


def test_kit_consistency_stops_before_any_deck_without_the_reference_run(tmp_path, monkeypatch):
    import jeage.cli

    def measure(*arguments, **keywords):
        raise AssertionError("decks ran without the reference run")

    class Candidates:
        settings = {"cells": {"candidates": ["inv_4"]}}

    monkeypatch.setattr(jeage.cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(jeage.cli, "measure_consistency", measure)
    with pytest.raises(FlowError, match="signoff/cell_medians/report.json not found"):
        jeage.cli.kit_consistency(Candidates(), 1)


# ---------------------------------------------------------------------------
# Both ends in Magic and ngspice
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_both_ends_of_inv_1(tmp_path):
    kit = Kit.load()
    corner = load_corner(kit, "tt")
    plan = cell_plan(kit, corner, "inv_1", "built", tmp_path, log=lambda _: None)
    results = run_jobs([job for *_, job in plan["jobs"]], 2, tmp_path / "build")
    groups = cell_groups(kit, corner, plan, results)
    arc = cell_arcs(kit, "inv_1")[0]
    assert [(g["related_pin"], g["pin"], g["timing_sense"]) for g in groups] == [
        ("A", "Y", "negative_unate")]
    ends = groups[0]["ends"]
    assert ends["schematic"]["load_pf"] == arc.index_2[-1]
    assert ends["extraction"]["load_pf"] == arc.index_2[0]
    for end in ENDS:
        for table in TABLES:
            assert 0.5 < ends[end]["ratio"][table] < 2.0
