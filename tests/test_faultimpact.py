# ---------------------------------------------------------------------------
# test_faultimpact.py  Fault-impact study over whole timing tables
# ---------------------------------------------------------------------------

import copy
import itertools

import pytest

from jeage.errors import FlowError
from jeage.faultimpact import (CASES, ImpactRow, crosscheck, faulty_netlist, impact_report,
                               largest_move, largest_share, pending_key, pending_problems,
                               table_moves)
from jeage.kit import project_path

CELL = "sky130_fd_sc_hd__trial_1"


def row(clean, faulty, table="cell_rise", slew=0.01, load=0.001):
    return ImpactRow("trial", "A to Y negative_unate", table, slew, load, clean, faulty)


def group(rise, fall=0.05):
    """A timing group on a 2 by 2 grid whose point (0.5, 0.01) holds RISE and FALL."""
    def table(value, base):
        return [[base, base + 0.01], [base + 0.02, value]]
    arc = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
           "timing_type": "combinational", "index_1": [0.01, 0.5], "index_2": [0.001, 0.01],
           "cell_rise": table(rise, 0.1), "rise_transition": table(0.3, 0.2),
           "cell_fall": table(fall, 0.03), "fall_transition": table(0.06, 0.04)}
    arc["fine"] = copy.deepcopy({key: arc[key] for key in
                                 ("index_1", "index_2", "cell_rise", "rise_transition",
                                  "cell_fall", "fall_transition")})
    return arc


def measured(corner, rise, fall=0.05):
    return {"cell": CELL, "corner": corner, "arcs": [group(rise, fall)]}


# ---------------------------------------------------------------------------
# Moves and their limits
# ---------------------------------------------------------------------------

def test_tolerance_is_five_percent_or_two_picoseconds_just_either_side():
    assert not row(0.100, 0.1049).exceeds
    assert row(0.100, 0.1051).exceeds
    assert row(0.100, 0.0949).exceeds
    assert not row(0.020, 0.0219).exceeds
    assert row(0.020, 0.0221).exceeds
    assert row(0.100, 0.1051).share == pytest.approx(1.02)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_largest_move_and_largest_share_are_picked_in_every_order(order):
    # The largest move in ps (-54 ps on a 2.2 ns value) is a small share, while
    # a 12.6 ps move on 0.397 ns is the largest share: two separate figures
    rows = [row(2.208, 2.154, slew=1.5, load=0.055), row(0.397, 0.3844, load=0.005),
            row(0.2716, 0.2634)]
    ordered = [rows[k] for k in order]
    assert largest_move(ordered) is rows[0]
    assert largest_share(ordered) is rows[1]
    assert largest_move(ordered).move == pytest.approx(-0.054)


def test_a_negative_move_beats_a_smaller_positive_one_in_both_orders():
    rows = [row(0.100, 0.103), row(0.100, 0.096)]
    assert largest_move(rows) is rows[1]
    assert largest_move(rows[::-1]) is rows[1]


def test_ranking_nothing_is_an_error():
    with pytest.raises(FlowError, match="no move"):
        largest_move([])


# ---------------------------------------------------------------------------
# Whole tables
# ---------------------------------------------------------------------------

def test_every_point_of_every_timing_table_is_compared():
    rows = table_moves("trial", measured("eol_idle", 0.33), measured("eol_idle", 0.36))
    assert len(rows) == 4 * 4
    moved = [r for r in rows if r.move != 0]
    assert len(moved) == 1 and moved[0].table == "cell_rise"
    assert (moved[0].slew, moved[0].load) == (0.5, 0.01)
    assert moved[0].move == pytest.approx(0.03)


def test_other_timing_groups_or_another_grid_are_errors():
    faulty = measured("eol_idle", 0.36)
    faulty["arcs"][0]["timing_sense"] = "positive_unate"
    with pytest.raises(FlowError, match="other timing groups"):
        table_moves("trial", measured("eol_idle", 0.33), faulty)
    faulty = measured("eol_idle", 0.36)
    faulty["arcs"][0]["fine"]["index_1"] = [0.01, 0.6]
    with pytest.raises(FlowError, match="another grid"):
        table_moves("trial", measured("eol_idle", 0.33), faulty)


def test_a_cell_without_timing_tables_is_an_error():
    empty = {"cell": CELL, "corner": "eol_idle", "arcs": []}
    with pytest.raises(FlowError, match="no timing table"):
        table_moves("trial", empty, copy.deepcopy(empty))


# ---------------------------------------------------------------------------
# Cross-check against the written corner
# ---------------------------------------------------------------------------

def test_crosscheck_limit_is_one_femtosecond_just_either_side():
    clean = measured("eol_idle", 0.33)
    assert crosscheck(clean, measured("eol_idle", 0.33 + 0.9e-6), "cell_rise", 0.5, 0.01)
    with pytest.raises(FlowError, match="in its eol_idle table"):
        crosscheck(clean, measured("eol_idle", 0.33 + 1.1e-6), "cell_rise", 0.5, 0.01)
    with pytest.raises(FlowError, match="in its eol_idle table"):
        crosscheck(clean, measured("eol_idle", 0.33 - 1.1e-6), "cell_rise", 0.5, 0.01)


def test_crosscheck_without_the_group_or_the_point_fails():
    written = measured("eol_idle", 0.33)
    written["arcs"][0]["pin"] = "Z"
    with pytest.raises(FlowError, match="has no group A to Y"):
        crosscheck(measured("eol_idle", 0.33), written, "cell_rise", 0.5, 0.01)
    with pytest.raises(FlowError, match="no cell_rise value"):
        crosscheck(measured("eol_idle", 0.33), measured("eol_idle", 0.33), "cell_rise", 0.2, 0.01)


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

def summary(case, clean, faulty):
    moved = row(clean, faulty)
    return (case, moved, moved)


def test_a_miss_needs_its_row_with_its_figure_and_a_catch_none():
    case = CASES[0]
    key = pending_key(case)
    miss = [summary(case, 0.100, 0.104)]
    assert pending_problems(miss, [(key, "moves 0.800 of the 5 % or 2 ps tolerance at most")]) == []
    assert "is missing" in pending_problems(miss, [])[0]
    assert "does not give 0.800" in pending_problems(
        miss, [(key, "moves 0.799 of the 5 % or 2 ps tolerance at most")])[0]
    caught = [summary(case, 0.100, 0.1051)]
    assert pending_problems(caught, []) == []
    assert "stands, while" in pending_problems(caught, [(key, "anything")])[0]


def test_report_gives_both_figures_with_their_places(tmp_path):
    case = CASES[1]
    rows = [row(2.208, 2.154, slew=1.5, load=0.055), row(0.397, 0.3844, load=0.005)]
    output = impact_report([(case, largest_move(rows), largest_share(rows))],
                           [(case, "A to Y negative_unate", "cell_rise", largest_move(rows),
                             largest_share(rows))], [], tmp_path / "report.md",
                           "make fault-impact", (12.0, 80.0, 8))
    text = output.read_text()
    assert "| hours_as_seconds | nor3_4 | eol_idle | -54.00 |" in text
    assert "| 0.635 | A to Y negative_unate cell_rise at 0.01 ns and 0.005 pF" in text
    assert "not a sky130 calibration" in text


# ---------------------------------------------------------------------------
# Fault copies
# ---------------------------------------------------------------------------

def fresh_build(tmp_path):
    build = tmp_path / "build"
    netlist = build / "netlist" / "tt" / f"{CELL}.sp"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f".subckt {CELL} A Y VGND VNB VPB VPWR\n.ends\n")
    return build


def test_a_patch_that_does_not_apply_is_an_error(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("Deliberate test bug for this test only.\n\n"
                     "--- a/src/jeage/kit.py\n+++ b/src/jeage/kit.py\n"
                     "@@ -1,1 +1,1 @@\n-no such line in the file\n+another line\n")
    with pytest.raises(FlowError, match="does not apply"):
        faulty_netlist(patch, "trial_1", "eol_idle", tmp_path / "work", fresh_build(tmp_path), 1)


def test_a_missing_netlist_or_patch_is_an_error(tmp_path):
    patch = project_path("tests", "faults", "hours_as_seconds.patch")
    with pytest.raises(FlowError, match="netlist .* not found"):
        faulty_netlist(patch, "trial_1", "eol_idle", tmp_path / "work", tmp_path / "build", 1)
    with pytest.raises(FlowError, match="fault patch .* not found"):
        faulty_netlist(tmp_path / "absent.patch", "trial_1", "eol_idle", tmp_path / "work",
                       fresh_build(tmp_path), 1)


def test_every_planted_patch_applies_to_the_tree_and_says_it_is_deliberate(tmp_path):
    import subprocess

    for case in CASES:
        patch = project_path("tests", "faults", f"{case.fault}.patch")
        assert patch.read_text().startswith("Deliberate test bug")
        result = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-i", str(patch)],
                                cwd=project_path(), capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
