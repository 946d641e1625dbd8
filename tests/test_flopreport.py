# ---------------------------------------------------------------------------
# test_flopreport.py  Report of the scan flip-flop
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import FlowError
from jeage.flopreport import constraint_rows, flop_report, kit_errors
from jeage.kit import Kit

CELL = "sky130_fd_sc_hd__sdfxtp_1"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def kit_group():
    return {"pin": "D", "timing_type": "setup_rising", "index_1": [0.01, 0.5],
            "index_2": [0.01, 0.5], "rise_constraint": [[0.10, 0.20], [0.30, 0.40]]}


def test_errors_read_the_kit_points_past_an_added_slew():
    ours = {"pin": "D", "timing_type": "setup_rising", "index_1": [0.01, 0.255, 0.5],
            "index_2": [0.01, 0.5],
            "rise_constraint": [[0.11, 0.19], [0.9, 0.9], [0.30, 0.43]]}
    errors = kit_errors(ours, kit_group())
    assert errors["rise_constraint"] == pytest.approx([10.0, -10.0, 0.0, 30.0])


def test_pulse_errors_are_one_axis():
    ours = {"pin": "CLK", "timing_type": "min_pulse_width", "index_1": [0.01, 0.5],
            "fall_constraint": [0.25, 0.84]}
    kit = {"index_1": [0.01, 0.5], "fall_constraint": [0.24, 0.8333333]}
    assert kit_errors(ours, kit)["fall_constraint"] == pytest.approx([10.0, 6.6667], abs=1e-3)


def test_kit_point_missing_from_our_index_is_an_error():
    ours = dict(kit_group(), index_1=[0.01, 0.6])
    with pytest.raises(FlowError, match="setup_rising of D: the kit's index value 0.5"):
        kit_errors(ours, kit_group())


def test_group_the_kit_lacks_is_an_error():
    with pytest.raises(FlowError, match="the kit has no setup_rising of QX"):
        constraint_rows(Kit.load(), CELL, [dict(kit_group(), pin="QX")])


def test_largest_error_keeps_its_sign_in_either_order():
    kit = Kit.load()
    entry = {"pin": "D", "timing_type": "hold_rising", "index_1": [0.01, 0.5, 1.5],
             "index_2": [0.01, 0.5, 1.5]}
    from jeage.constraints import kit_constraints
    hold = next(g for g in kit_constraints(kit, CELL)
                if (g["pin"], g["timing_type"]) == ("D", "hold_rising"))
    for shift in (-0.003, 0.003):
        values = [[v for v in row] for row in hold["rise_constraint"]]
        values[2][2] += shift
        values[0][0] += -shift / 3
        row, = constraint_rows(kit, CELL, [dict(entry, rise_constraint=values)])
        assert row["largest_ps"] == pytest.approx(shift * 1e3)


def reference(tmp_path):
    folder = tmp_path / "run"
    (folder / "models").mkdir(parents=True)
    rows = [f"{CELL},CLK-Q,rising_edge,{table},0 0,{own},100\n"
            for table, own in (("cell_rise", 104), ("cell_fall", 95), ("rise_transition", 115),
                               ("fall_transition", 98))]
    rows.append(f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,80,100\n")
    (folder / "models" / "reference.tt.csv").write_text(HEADER + "".join(rows))
    return folder


def checked(corner, error_ns, every=True):
    row = {"pin": "D", "timing_type": "setup_rising", "table": "rise_constraint",
           "point": [0.255, 0.255], "table_ns": 0.2, "direct_ns": 0.2 - error_ns,
           "error_ns": error_ns, "misses": abs(error_ns) > 0.002}
    return {"bound_ns": 0.002, "every": every, "misses": int(row["misses"]), "rows": [row],
            "tables": [{"pin": "D", "timing_type": "setup_rising", "table": "rise_constraint",
                        "points": 16 if every else 4, "misses": int(row["misses"]),
                        "worst": row}]}


def test_report_gives_the_medians_and_every_check(tmp_path):
    kit = Kit.load()
    from jeage.constraints import kit_constraints
    group = next(g for g in kit_constraints(kit, CELL)
                 if (g["pin"], g["timing_type"]) == ("D", "setup_rising"))
    entry = {key: group[key] for key in ("pin", "timing_type", "index_1", "index_2",
                                         "rise_constraint")}
    counts = {"searches": 9, "check_searches": 16, "trials": 153}
    checks = {"tt": {"cell": CELL, "counts": counts, "constraints": [entry],
                     "off_grid": checked("tt", 0.01)},
              "age_1s": {"cell": CELL, "counts": counts, "constraints": [entry],
                         "off_grid": checked("age_1s", -0.0015, every=False)}}
    committed = {"grid": {("D", "setup_rising"): ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5]),
                          ("CLK", "min_pulse_width"): ([0.01, 0.0968, 0.5], None)},
                 "kinks": {"rise_constraint": {"tt": 0.0968}},
                 "rounds": [{"number": 0, "searches": 312, "checks": 528, "misses": 40,
                             "added": 5}]}
    points = [{"table": "rise_constraint", "slew": 0.102, "table_ns": 0.19, "direct_ns": 0.18}]
    output = flop_report(kit, checks, committed, points, reference(tmp_path),
                         tmp_path / "report.md", "make x")
    text = output.read_text()
    assert "lies 4.50 % from the kit's" in text
    assert "| 4.00 | 5.00 | 15.00 | 2.00 |" in text
    assert "lie 20.00 % from the kit's at the median" in text
    assert "| tt | D | setup_rising | rise_constraint | every point | 16 | 1 | +10.00 | 0.255, " \
        "0.255 |" in text
    assert "| age_1s | D | setup_rising | rise_constraint | centres | 4 | 0 | -1.50 |" in text
    assert "1 of 2 tables miss" in text and "`make x`" in text
    assert "| CLK | min_pulse_width | 0.01, 0.0968, 0.5 |  |" in text
    assert "| 0 | 312 | 528 | 40 | 5 |" in text and "points asked for" in text
    assert "rise_constraint at tt 96.80 ps" in text
    assert "| rise_constraint | 0.102 | 0.1900 | 0.1800 | +10.00 |" in text
    assert "9 grid searches and 16 check searches" in text


def test_report_of_a_corner_without_a_check_is_an_error(tmp_path):
    kit = Kit.load()
    with pytest.raises(FlowError, match="the constraint data of eol_idle hold no off-grid check"):
        flop_report(kit, {"tt": {"cell": CELL, "counts": {}, "constraints": [],
                                 "off_grid": checked("tt", 0.0)},
                          "eol_idle": {"cell": CELL, "off_grid": {}}},
                    {"grid": {}, "kinks": {}, "rounds": []}, [], reference(tmp_path),
                    tmp_path / "report.md", "make x")


def test_report_without_clock_to_output_entries_is_an_error(tmp_path):
    folder = tmp_path / "run"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt.csv").write_text(
        HEADER + f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,80,100\n")
    with pytest.raises(FlowError, match="no rising_edge entry"):
        flop_report(Kit.load(), {"tt": {"cell": CELL, "off_grid": checked("tt", 0.0)}}, {}, [],
                    folder, tmp_path / "r.md",
                    "make x")


def test_a_combined_corner_without_a_table_is_named(tmp_path):
    kit = Kit.load()
    counts = {"searches": 9, "check_searches": 16, "trials": 153}
    checks = {"tt": {"cell": CELL, "counts": counts, "constraints": [],
                     "off_grid": checked("tt", 0.004)},
              "eol_worst": {"cell": CELL, "constraints": [],
                            "off_grid": {"bound_ns": 0.002, "every": False, "rows": [],
                                         "tables": []}}}
    committed = {"grid": {}, "kinks": {}, "rounds": []}
    text = flop_report(kit, checks, committed, [], reference(tmp_path), tmp_path / "report.md",
                       "make x").read_text()
    assert "eol_worst holds no constraint table to check" in text


def test_a_corner_with_tables_and_no_check_rows_is_an_error(tmp_path):
    checks = {"tt": {"cell": CELL, "constraints": [{"pin": "D"}],
                     "off_grid": {"tables": [], "every": True}}}
    with pytest.raises(FlowError, match="the constraint data of tt hold no off-grid check"):
        flop_report(Kit.load(), checks, {}, [], reference(tmp_path), tmp_path / "r.md", "make x")
