# ---------------------------------------------------------------------------
# test_study.py  Reading signoff's per-entry reference errors
# ---------------------------------------------------------------------------

import json

import pytest

from jeage.errors import FlowError
from jeage.study import cell_medians, class_medians, read_figure, read_reference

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


def test_side_state_report_marks_the_slowest_in_both_orders(tmp_path):
    import pandas as pd

    from jeage.study import side_state_report

    rows = [{"pin": "A", "state": "B=0", "median_abs_pct": 5.0, "median_signed_pct": 5.0,
             "delay_sum_ns": 1.0},
            {"pin": "A", "state": "B=1", "median_abs_pct": 9.0, "median_signed_pct": 9.0,
             "delay_sum_ns": 2.0}]
    for order in (rows, list(reversed(rows))):
        output = tmp_path / "report.md"
        side_state_report(pd.DataFrame(order), "sky130_fd_sc_hd__x", output)
        marked = [line for line in output.read_text().splitlines() if line.endswith("| yes |")]
        assert marked == ["| A | B=1 | 9.0 | 9.0 | yes |"]


def test_kit_tables_hold_every_class_of_every_pin():
    from jeage.kit import Kit
    from jeage.kitlib import kit_tables

    tables = kit_tables(Kit.load(), "nor3_4")
    assert sorted({pin for pin, _ in tables}) == ["A", "B", "C"]
    assert all(len(rows) == 7 and all(len(r) == 7 for r in rows) for rows in tables.values())
    assert len(tables) == 12
