# ---------------------------------------------------------------------------
# test_study.py  Reading signoff's per-entry reference errors
# ---------------------------------------------------------------------------

import json

import pytest

from jeage.errors import FlowError
from jeage.study import (cell_medians, class_medians, constraint_medians, read_figure,
                         read_reference)

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def reference(tmp_path, rows):
    folder = tmp_path / "run"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt.csv").write_text(HEADER + "".join(rows))
    return folder


def row(cell, table, own, kit):
    return f"{cell},A-Y,combinational,{table},0 0,{own},{kit}\n"


def test_error_is_relative_to_the_kit(tmp_path):
    folder = reference(tmp_path, [row("c1", "cell_rise", 110, 100), row("c1", "cell_fall", 90, 100),
                                  row("c1", "rise_transition", 50, 40),
                                  row("c1", "fall_transition", 40, 50)])
    table = read_reference(folder)
    assert list(table["error_pct"]) == pytest.approx([10.0, -10.0, 25.0, -20.0])
    medians = class_medians(table)
    assert medians["rise_transition"] == pytest.approx(25.0)
    assert medians["fall_transition"] == pytest.approx(20.0)


def test_negative_kit_delay_keeps_the_sign_of_the_error(tmp_path):
    folder = reference(tmp_path, [row("c1", "cell_fall", -40, -50)])
    assert read_reference(folder)["error_pct"].iloc[0] == pytest.approx(20.0)


def test_cell_medians_in_both_orders(tmp_path):
    rows = [row("a", "cell_rise", 105, 100), row("b", "cell_rise", 130, 100)]
    for order in (rows, list(reversed(rows))):
        medians = cell_medians(read_reference(reference(tmp_path / str(id(order)), order)))
        assert medians == pytest.approx({"a": 5.0, "b": 30.0})


def test_constraint_entries_stay_out_of_the_kit_median(tmp_path):
    rows = [row("flop", "cell_rise", 104, 100), row("flop", "cell_fall", 106, 100),
            row("flop", "rise_constraint", 150, 100), row("flop", "fall_constraint", 70, 100),
            row("flop", "rise_constraint", 90, 100)]
    table = read_reference(reference(tmp_path, rows))
    assert cell_medians(table) == pytest.approx({"flop": 5.0})
    assert constraint_medians(table) == pytest.approx({"flop": 30.0})


def test_missing_class_is_an_error(tmp_path):
    table = read_reference(reference(tmp_path, [row("c1", "cell_rise", 110, 100)]))
    with pytest.raises(FlowError, match="cell_fall"):
        class_medians(table)


def test_missing_reference_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        read_reference(tmp_path)


def test_garbled_reference_is_an_error(tmp_path):
    folder = tmp_path / "run"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt.csv").write_text("cell,own\nx,1\n")
    with pytest.raises(FlowError, match="lacks the columns"):
        read_reference(folder)


def test_empty_reference_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="no entry"):
        read_reference(reference(tmp_path, []))


def test_zero_kit_entry_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="zero"):
        read_reference(reference(tmp_path, [row("c1", "cell_rise", 1, 0)]))


def test_figure_is_read_and_missing_figure_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"x_pct": 5.5}}))
    assert read_figure(tmp_path, "x_pct") == 5.5
    with pytest.raises(FlowError, match="no figure"):
        read_figure(tmp_path, "y_pct")
    with pytest.raises(FlowError, match="not found"):
        read_figure(tmp_path / "none", "x_pct")


def nor3_measurement(scale, chosen_rise, added_slew=None):
    """Written nor3_4 tables at SCALE times the kit's, with a chosen-state map for cell_rise.

    With ADDED_SLEW, a row of wild values is inserted at that slew, as an added
    index point would be, so that only a reader that finds the kit's points passes.
    """
    from jeage.characterise import cell_arcs
    from jeage.kit import Kit
    from jeage.kitlib import TABLES, kit_tables

    kit = Kit.load()
    tables = kit_tables(kit, "nor3_4")
    arcs = []
    for kit_arc in cell_arcs(kit, "nor3_4"):
        pin = kit_arc.related_pin
        arc = {"related_pin": pin, "pin": "Y", "timing_sense": "negative_unate",
               "timing_type": "combinational",
               "index_1": list(kit_arc.index_1),
               "index_2": list(kit_arc.index_2),
               "chosen": {"cell_rise": [list(r) for r in chosen_rise],
                          "cell_fall": [[0] * 7 for _ in range(7)]}}
        for table in TABLES:
            arc[table] = [[scale * value for value in row]
                          for row in tables[(pin, "Y", "negative_unate", table)]]
        if added_slew is not None:
            place = sum(1 for x in kit_arc.index_1 if x < added_slew)
            arc["index_1"].insert(place, added_slew)
            for table in TABLES:
                arc[table].insert(place, [99.0] * 7)
            for table in ("cell_rise", "cell_fall"):
                arc["chosen"][table].insert(place, [5] * 7)
        arcs.append(arc)
    return kit, {"cell": "sky130_fd_sc_hd__nor3_4", "arcs": arcs}


def test_written_tables_error_and_states():
    from jeage.study import written_tables

    kit, measured = nor3_measurement(1.1, [[0] * 7 for _ in range(7)])
    rows = written_tables(kit, "nor3_4", measured)
    assert len(rows) == 12
    assert rows["median_signed_pct"].tolist() == pytest.approx([10.0] * 12)
    assert set(rows["states"]) == {"a (49)"}
    assert rows.iloc[0]["where"] == "/".join(["aaaaaaa"] * 7)


def test_written_tables_read_the_kit_points_past_an_added_slew():
    from jeage.study import written_tables

    kit, measured = nor3_measurement(0.9, [[0] * 7 for _ in range(7)], added_slew=1.0)
    rows = written_tables(kit, "nor3_4", measured)
    assert rows["median_signed_pct"].tolist() == pytest.approx([-10.0] * 12)
    assert set(rows["states"]) == {"a (49)"}


def test_load_index_errors_read_the_kit_points():
    from jeage.study import load_index_errors

    kit, measured = nor3_measurement(1.1, [[0] * 7 for _ in range(7)], added_slew=1.0)
    errors = load_index_errors(kit, [measured])
    assert len(errors) == 3 * 4 * 49
    assert sorted(errors["load_index"].unique()) == list(range(7))
    # A negative kit delay scaled by 1.1 lies 10 % below it
    assert errors["error_pct"].abs().tolist() == pytest.approx([10.0] * len(errors))
    assert (errors["error_pct"] < 0).sum() == 3


def test_written_tables_without_chosen_states_fail():
    from jeage.study import written_tables

    kit, measured = nor3_measurement(1.0, [[0] * 7 for _ in range(7)])
    del measured["arcs"][1]["chosen"]
    with pytest.raises(FlowError, match="measurement of B has no record of its chosen states"):
        written_tables(kit, "nor3_4", measured)


def test_side_state_report_lists_letters_and_written_states(tmp_path):
    import pandas as pd

    from jeage.study import side_state_report

    states = pd.DataFrame([
        {"arc": "A to Y", "sense": "negative_unate", "state": "B=0", "median_abs_pct": 5.0,
         "median_signed_pct": 5.0},
        {"arc": "A to Y", "sense": "negative_unate", "state": "B=1", "median_abs_pct": 9.0,
         "median_signed_pct": 9.0}])
    written = pd.DataFrame([
        {"arc": "A to Y", "sense": "negative_unate", "table": "cell_rise",
         "states": "a (40), b (9)", "where": "ab/ba", "median_abs_pct": 12.5,
         "median_signed_pct": 12.5, "corners_abs_pct": 11.0}])
    output = tmp_path / "report.md"
    side_state_report(states, written, "sky130_fd_sc_hd__x", output)
    text = output.read_text()
    assert "| A to Y | b | B=1 | negative_unate | 9.0 | 9.0 |" in text
    assert "| A to Y | negative_unate | cell_rise | a (40), b (9) | 12.5 | 12.5 | 11.0 |" in text
    assert "| A to Y | negative_unate | cell_rise | `ab/ba` |" in text


def test_kit_tables_hold_every_class_of_every_pin():
    from jeage.kit import Kit
    from jeage.kitlib import kit_tables

    tables = kit_tables(Kit.load(), "nor3_4")
    assert sorted({pin for pin, *_ in tables}) == ["A", "B", "C"]
    assert {(output, sense) for _, output, sense, _ in tables} == {("Y", "negative_unate")}
    assert all(len(rows) == 7 and all(len(r) == 7 for r in rows) for rows in tables.values())
    assert len(tables) == 12


def test_kit_tables_keep_both_senses_of_a_non_unate_arc():
    from jeage.kit import Kit
    from jeage.kitlib import kit_tables

    tables = kit_tables(Kit.load(), "fa_1")
    senses = {sense for pin, output, sense, _ in tables if (pin, output) == ("A", "SUM")}
    assert senses == {"negative_unate", "positive_unate"}
    assert ("CIN", "COUT", "positive_unate", "cell_rise") in tables


# ---------------------------------------------------------------------------
# Extraction study runs
# ---------------------------------------------------------------------------

def study_run(folder, status="pass", cells=("sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__a221oi_1"),
              figure=True):
    (folder / "models").mkdir(parents=True)
    rows = [row(cell, table, 110, 100) for cell in cells
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    (folder / "models" / "reference.tt.csv").write_text(HEADER + "".join(rows))
    figures = {"kit_median_error_tt_extracted_pct": 10.0} if figure else {}
    checks = {"reference": {"status": status, "items": [], "figures": {}, "notes": []}}
    (folder / "report.json").write_text(json.dumps({"verdict": "x", "figures": figures,
                                                    "checks": checks}))


@pytest.fixture(autouse=True)
def no_light_load(monkeypatch):
    """The light-load section has its own tests; here it is a fixed line."""
    import jeage.study

    monkeypatch.setattr(jeage.study, "read_light_load", lambda path: {"path": str(path)})
    monkeypatch.setattr(jeage.study, "light_load_section",
                        lambda data, number: f"## {number} Light-load excess\n")


def study_build(tmp_path, **changes):
    from jeage.extract import MODES

    for mode in MODES:
        study_run(tmp_path / "signoff" / f"extraction-{mode}",
                  **(changes if mode == "every" else {}))
    return tmp_path


def test_study_report_reads_every_treatment(tmp_path):
    from jeage.study import extraction_report

    rows = extraction_report(study_build(tmp_path), tmp_path / "extraction.md")
    assert [mode for mode, *_ in rows] == ["signal", "every", "c"]
    assert "| resistance on every net | 10.00 | 10.00 | 10.00 |" in (tmp_path / "extraction.md").read_text()


def test_study_report_fails_on_a_missing_cell(tmp_path):
    from jeage.study import extraction_report

    build = study_build(tmp_path, cells=("sky130_fd_sc_hd__nor3_4",))
    with pytest.raises(FlowError, match="extraction-every.*no entry of sky130_fd_sc_hd__a221oi_1"):
        extraction_report(build, tmp_path / "extraction.md")


@pytest.mark.parametrize("status", ["error", "n/a"])
def test_study_report_fails_when_the_reference_check_did_not_judge(tmp_path, status):
    from jeage.study import extraction_report

    with pytest.raises(FlowError, match=f"extraction-every.*reference check.*{status}"):
        extraction_report(study_build(tmp_path, status=status), tmp_path / "extraction.md")


def test_study_report_fails_on_a_missing_run(tmp_path):
    import shutil

    from jeage.study import extraction_report

    build = study_build(tmp_path)
    shutil.rmtree(build / "signoff" / "extraction-c")
    with pytest.raises(FlowError, match="extraction-c/report.json not found"):
        extraction_report(build, tmp_path / "extraction.md")


# ---------------------------------------------------------------------------
# Kit median of every cell
# ---------------------------------------------------------------------------

def judged(tmp_path, rows, status="fail"):
    folder = reference(tmp_path, rows)
    (folder / "report.json").write_text(json.dumps({"checks": {"reference": {"status": status}}}))
    return folder


def four_classes(cell, rise):
    return [row(cell, "cell_rise", rise, 100), row(cell, "cell_fall", 103, 100),
            row(cell, "rise_transition", 125, 100), row(cell, "fall_transition", 96, 100)]


def test_cell_medians_per_cell_and_class(tmp_path):
    from jeage.study import cell_median_report

    rows = four_classes("sky130_fd_sc_hd__inv_1", 130) + four_classes("sky130_fd_sc_hd__nand2_1",
                                                                     120)
    output = tmp_path / "cell_medians.md"
    for number, order in enumerate((rows, rows[::-1])):
        medians = cell_median_report(judged(tmp_path / str(number), order), ["inv_1", "nand2_1"],
                                     ["nand2_1"], output, "make cell-medians")
        median, classes = medians["sky130_fd_sc_hd__inv_1"]
        assert classes["cell_rise"] == pytest.approx(30.0)
        assert classes["cell_fall"] == pytest.approx(3.0)
        assert median == pytest.approx(14.5)
        assert medians["sky130_fd_sc_hd__nand2_1"][1]["cell_rise"] == pytest.approx(20.0)
    text = output.read_text()
    assert "| inv_1 | left out | 14.50 | 30.00 | 3.00 | 25.00 | 4.00 |" in text
    assert "| nand2_1 | tt | 12.00 | 20.00 | 3.00 | 25.00 | 4.00 |" in text


def test_cell_medians_of_an_unjudged_run_or_a_missing_cell_fail(tmp_path):
    from jeage.study import cell_median_report

    rows = four_classes("sky130_fd_sc_hd__inv_1", 130)
    with pytest.raises(FlowError, match="did not judge"):
        cell_median_report(judged(tmp_path / "a", rows, "error"), ["inv_1"], [], tmp_path / "x.md",
                           "m")
    with pytest.raises(FlowError, match="no entry of sky130_fd_sc_hd__nand2_1"):
        cell_median_report(judged(tmp_path / "b", rows), ["inv_1", "nand2_1"], [],
                           tmp_path / "x.md", "m")
