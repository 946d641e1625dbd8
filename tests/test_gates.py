# ---------------------------------------------------------------------------
# test_gates.py  Pending accuracy rows and per-cell kit medians
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import FlowError
from jeage.gates import (ACCURACY_CHECKS, CELL_MEDIAN_LIMIT_PCT, check_accuracy, median_problems,
                         pending_problems, read_configuration)
from jeage.study import read_reference

NOR   = "sky130_fd_sc_hd__nor3_4"
A221  = "sky130_fd_sc_hd__a221oi_1"
ROW   = f"jeage:liberty:{A221}/tt/present"

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
CONFIG = f"""kind = "models"
[[corner]]
name = "tt"
[library]
cells = ["{NOR}"]
"""


# ---------------------------------------------------------------------------
# Hand-made builds
# ---------------------------------------------------------------------------

def library(tmp_path, per_cell=(), merged=()):
    folder = tmp_path / "build" / "lib"
    (folder / "tt").mkdir(parents=True, exist_ok=True)
    for cell in per_cell:
        (folder / "tt" / f"{cell}.lib").write_text(f'cell ("{cell}") {{\n}}\n')
    if merged:
        groups = "".join(f'    cell ("{cell}") {{\n    }}\n' for cell in merged)
        (folder / "tt.lib").write_text(f"library (tt) {{\n{groups}}}\n")
    return folder


def reference(tmp_path, rows, name="ci"):
    run = tmp_path / "build" / "signoff" / name
    (run / "models").mkdir(parents=True, exist_ok=True)
    (run / "models" / "reference.tt.csv").write_text(HEADER + "".join(rows))
    return run


def entry(cell, own, kit=100.0):
    return f"{cell},A-Y,combinational,cell_rise,0 0,{own},{kit}\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("check", sorted(ACCURACY_CHECKS))
def test_each_accuracy_row_fails(tmp_path, check):
    key = f"flow:{check}:tt_rise_transition_class"
    problems = pending_problems([(key, "nor3_4 rise_transition median 11.23 %")],
                                library(tmp_path, [NOR]))
    assert len(problems) == 1 and problems[0].startswith(key)


def test_tool_reason_and_other_checks_pass(tmp_path):
    rows = [(f"flow:{check}:x", "not built yet")
            for check in ("cell", "corner", "model", "study", "faults", "budget", "later")]
    rows.append(("jeage:arcs:nor3_4_fall", "tool: the envelope netlist is faster on falls"))
    assert pending_problems(rows, library(tmp_path, [NOR])) == []


def test_left_out_cell_in_the_per_cell_folder_fails(tmp_path):
    problems = pending_problems([(ROW, "kit median 20.89 %")], library(tmp_path, [NOR, A221]))
    assert len(problems) == 1 and f"{A221}.lib" in problems[0]


def test_left_out_cell_in_the_merged_file_fails(tmp_path):
    problems = pending_problems([(ROW, "kit median 20.89 %")],
                                library(tmp_path, [NOR], merged=[NOR, A221]))
    assert len(problems) == 1 and "tt.lib" in problems[0]


def test_left_out_cell_absent_from_both_passes(tmp_path):
    folder = library(tmp_path, [NOR], merged=[NOR])
    (folder / "left_out" / "tt").mkdir(parents=True)
    (folder / "left_out" / "tt" / f"{A221}.lib").write_text("")
    assert pending_problems([(ROW, "kit median 20.89 %")], folder) == []


def test_left_out_corner_with_a_merged_library_fails(tmp_path):
    folder = library(tmp_path, [NOR], merged=[NOR])
    assert len(pending_problems([("jeage:liberty:tt/present", "corner off")], folder)) == 1
    assert pending_problems([("jeage:liberty:eol_idle/present", "corner off")], folder) == []


def test_missing_library_folder_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="library folder"):
        pending_problems([(ROW, "kit median 20.89 %")], tmp_path / "lib")


# ---------------------------------------------------------------------------
# Per-cell kit medians
# ---------------------------------------------------------------------------

def test_unequal_medians_in_both_orders(tmp_path):
    rows = [entry("a", 109.99), entry("b", 110.01)]
    for order in (rows, list(reversed(rows))):
        run = reference(tmp_path, order, name=str(id(order)))
        problems, medians = median_problems(read_reference(run, "tt"), {"a", "b"}, "table")
        assert medians == pytest.approx({"a": 9.99, "b": 10.01})
        assert len(problems) == 1 and " b kit median 10.01 %" in problems[0]


@pytest.mark.parametrize("own, failing", [(100.0 + CELL_MEDIAN_LIMIT_PCT + 1e-6, 1),
                                          (100.0 - CELL_MEDIAN_LIMIT_PCT - 1e-6, 1),
                                          (100.0 + CELL_MEDIAN_LIMIT_PCT - 1e-6, 0)])
def test_limit_of_the_median(tmp_path, own, failing):
    table = read_reference(reference(tmp_path, [entry("a", own)]), "tt")
    assert len(median_problems(table, {"a"}, "table")[0]) == failing


def test_library_cell_missing_from_the_table_fails(tmp_path):
    table = read_reference(reference(tmp_path, [entry("a", 101.0)]), "tt")
    problems, _ = median_problems(table, {"a", "b"}, "table")
    assert len(problems) == 1 and "b has no entry" in problems[0]


def test_missing_and_garbled_tables_are_errors(tmp_path):
    with pytest.raises(FlowError, match="reference.tt.csv not found"):
        read_reference(tmp_path / "none", "tt")
    for rows in (["a,A-Y,combinational,cell_rise,0 0,fast,100\n"],
                 ["a,A-Y,combinational,cell_rise,0 0,101\n"],
                 ["a,A-Y,combinational,cell_rise,0 0,101,100,7,8\n"]):
        with pytest.raises(FlowError, match="reference.tt.csv"):
            read_reference(reference(tmp_path, rows), "tt")


# ---------------------------------------------------------------------------
# Both gates on one configuration
# ---------------------------------------------------------------------------

def test_configuration_name_corners_and_cells(tmp_path):
    path = write(tmp_path, "ci.toml", CONFIG)
    assert read_configuration(path) == ("ci", ["tt"], [NOR])
    named = write(tmp_path, "other.toml", 'name = "ci-$mode"\n[vars]\nmode = "signal"\n' + CONFIG)
    assert read_configuration(named)[0] == "ci-signal"
    limits = write(tmp_path, "limits.toml", '[[corner]]\nname = "eol_worst"\n')
    included = write(tmp_path, "inc.toml", f'include = "{limits}"\n' + CONFIG)
    assert read_configuration(included)[1] == ["tt", "eol_worst"]
    with pytest.raises(FlowError, match="garbled.toml"):
        read_configuration(write(tmp_path, "garbled.toml", "[[corner]\n"))


def test_both_gates_on_a_hand_made_build(tmp_path):
    library(tmp_path, [NOR], merged=[NOR])
    reference(tmp_path, [entry(NOR, 106.0), entry(A221, 121.0)])
    config = write(tmp_path, "ci.toml", CONFIG.replace(f'"{NOR}"', f'"{NOR}", "a221oi_1"'))
    pending = write(tmp_path, "pending", f"{ROW}  kit median 21 %\n"
                                         "flow:figures:tt_rise_transition_class  median 11.23 %\n")
    problems, medians = check_accuracy(config, tmp_path / "build", pending)
    assert medians == {"tt": pytest.approx({NOR: 6.0, A221: 21.0})}
    assert len(problems) == 1 and problems[0].startswith("flow:figures:")


def test_missing_and_garbled_pending_lists_are_errors(tmp_path):
    library(tmp_path, [NOR])
    reference(tmp_path, [entry(NOR, 106.0)])
    config = write(tmp_path, "ci.toml", CONFIG)
    with pytest.raises(FlowError, match="pending list .*not found"):
        check_accuracy(config, tmp_path / "build", tmp_path / "pending")
    garbled = write(tmp_path, "pending", "flow:cell:x  not built yet\njust words here\n")
    with pytest.raises(FlowError, match="pending.* line 2"):
        check_accuracy(config, tmp_path / "build", garbled)


def test_missing_library_folder_fails_the_whole_run(tmp_path):
    reference(tmp_path, [entry(NOR, 106.0)])
    config = write(tmp_path, "ci.toml", CONFIG)
    pending = write(tmp_path, "pending", "flow:cell:x  not built yet\n")
    with pytest.raises(FlowError, match="library folder"):
        check_accuracy(config, tmp_path / "build", pending)


def test_cells_of_another_configuration_are_not_judged(tmp_path):
    library(tmp_path, [NOR, A221])
    reference(tmp_path, [entry(NOR, 106.0)])
    config = write(tmp_path, "ci.toml", CONFIG)
    pending = write(tmp_path, "pending", "flow:cell:x  not built yet\n")
    problems, medians = check_accuracy(config, tmp_path / "build", pending)
    assert problems == []
    assert medians == {"tt": pytest.approx({NOR: 6.0})}


def test_configured_cell_missing_from_the_library_fails(tmp_path):
    library(tmp_path, [A221])
    reference(tmp_path, [entry(NOR, 106.0)])
    config = write(tmp_path, "ci.toml", CONFIG)
    pending = write(tmp_path, "pending", "flow:cell:x  not built yet\n")
    problems, _ = check_accuracy(config, tmp_path / "build", pending)
    assert problems == [f"{NOR} is in {config} and not left out, yet not in the written tt library"]


# ---------------------------------------------------------------------------
# Tables left out against the committed samples
# ---------------------------------------------------------------------------

FLOP_ROW = "flow:left_out:sky130_fd_sc_hd__sdfxtp_1/eol_idle/SCE/setup_rising/{table}"


def flop_samples(folder):
    """A samples folder whose eol_idle sdfxtp_1 holds SCE's setup rise table and not
    its fall table, as the sample written at 13e97aa does."""
    from jeage.kit import project_path

    (folder / "eol_idle").mkdir()
    case = project_path("tests", "cases", "sdfxtp_1_eol_idle_constraints.lib")
    (folder / "eol_idle" / "sky130_fd_sc_hd__sdfxtp_1.lib").write_text(case.read_text())
    return folder


def test_a_left_out_table_that_stands_in_its_sample_fails(tmp_path):
    from jeage.gates import sample_problems

    problems = sample_problems([(FLOP_ROW.format(table="rise_constraint"), "misses")],
                               flop_samples(tmp_path))
    assert len(problems) == 1 and "holds setup_rising of SCE rise_constraint" in problems[0]


def test_a_left_out_table_absent_from_its_sample_passes(tmp_path):
    from jeage.gates import sample_problems

    rows = [(FLOP_ROW.format(table="fall_constraint"), "misses")]
    assert sample_problems(rows, flop_samples(tmp_path)) == []


def test_a_left_out_table_of_a_corner_without_a_sample_passes(tmp_path):
    from jeage.gates import sample_problems

    row = FLOP_ROW.format(table="rise_constraint")
    assert sample_problems([(row, "misses")], tmp_path) == []


def test_the_committed_samples_hold_no_table_that_pending_leaves_out():
    from jeage.gates import sample_problems
    from jeage.pending import read_pending

    assert sample_problems(read_pending()) == []


def test_a_garbled_left_out_row_is_an_error():
    from jeage.gates import sample_problems

    with pytest.raises(FlowError, match="names no cell, corner, pin"):
        sample_problems([("flow:left_out:sky130_fd_sc_hd__sdfxtp_1/eol_idle", "misses")])
