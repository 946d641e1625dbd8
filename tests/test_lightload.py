# ---------------------------------------------------------------------------
# test_lightload.py  Output capacitance, medians and light-load data files
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jeage.characterise import Arc, arc_job, cell_arcs, job_values, slew_limits
from jeage.errors import FlowError
from jeage.kit import Kit, load_corner
from jeage.lightload import (equivalent_capacitance, junction_totals, junctions_on,
                             net_capacitance, per_load_median, preceded_job, preceded_values,
                             read_light_load, read_measurement, schematic_netlist)
from jeage.netlist import read_subckt
from jeage.spice import run_jobs

CASE     = Path(__file__).parent / "cases" / "lightload_y_caps.sp"
SUPPLIES = ["VPWR", "VPB", "VGND", "VNB"]
PORTS    = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture
def case():
    return read_subckt(CASE.read_text(), "lightload_case", str(CASE))


# ---------------------------------------------------------------------------
# Capacitance and junctions of Y
# ---------------------------------------------------------------------------

def test_y_capacitance_sums_every_piece(case):
    wire = net_capacitance(case, "Y", SUPPLIES)
    assert wire["pieces"] == ["Y", "Y.n0", "Y.t0", "Y.t1"]
    assert wire["by_net_ff"] == pytest.approx({"VGND": 1.5, "VNB": 0.25, "VPWR": 0.125,
                                               "A": 0.4, "B": 0.0625})
    assert wire["ground_ff"] == pytest.approx(1.875)
    assert wire["coupling_ff"] == pytest.approx(0.4625)
    assert wire["total_ff"] == pytest.approx(2.3375)


def test_junctions_on_y_by_terminal(case):
    rows = junctions_on(case, net_capacitance(case, "Y", SUPPLIES)["pieces"])
    assert [(r["device"], r["terminal"], r["gate"]) for r in rows] == [
        ("X0", "drain", "A"), ("X1", "source", "A"), ("X2", "source", "B")]
    totals = junction_totals(rows)
    assert totals["sky130_fd_pr__nfet_01v8"]["area_um2"] == pytest.approx(0.275)
    assert totals["sky130_fd_pr__nfet_01v8"]["perimeter_um"] == pytest.approx(2.9)
    assert totals["sky130_fd_pr__pfet_01v8_hvt"]["area_um2"] == pytest.approx(0.15)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_median_over_slews_at_each_load():
    grid = [[5.0, 1.0, 9.0, 2.0],
            [3.0, 8.0, 4.0, 7.0],
            [6.0, 0.0, 11.0, 10.0]]
    assert per_load_median(grid) == [5.0, 1.0, 9.0, 7.0]


def test_equivalent_capacitance_by_hand():
    # Slopes 0.2, (0.5 - 0.1) / 3 and 0.1 ns/pF; 0.02 ns over each
    loads = [1.0, 2.0, 4.0]
    schematic = [[0.1, 0.3, 0.5]]
    difference = [[0.02, 0.02, 0.02]]
    grid = equivalent_capacitance(difference, schematic, loads)
    assert grid[0] == pytest.approx([100.0, 150.0, 200.0])


def test_equivalent_capacitance_needs_a_growing_table():
    with pytest.raises(FlowError, match="slew index 0"):
        equivalent_capacitance([[0.01, 0.01]], [[0.2, 0.2]], [1.0, 2.0])


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def test_measurement_on_a_finer_grid_gives_the_kit_points(tmp_path):
    arc = Arc("A", "Y", [0.01, 0.03], [0.001, 0.005], [])
    table = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    entry = {"related_pin": "A", "pin": "Y", "index_1": [0.01, 0.02, 0.03],
             "index_2": [0.001, 0.003, 0.005], "cell_rise": table, "rise_transition": table}
    path = tmp_path / "measure.json"
    path.write_text(json.dumps({"arcs": [entry]}))
    assert read_measurement(path, arc)["cell_rise"] == [[1.0, 3.0], [7.0, 9.0]]


def test_measurement_without_a_kit_point_names_the_file(tmp_path):
    arc = Arc("A", "Y", [0.01, 0.04], [0.001, 0.005], [])
    entry = {"related_pin": "A", "pin": "Y", "index_1": [0.01, 0.03],
             "index_2": [0.001, 0.005], "cell_rise": [[1.0, 2.0], [3.0, 4.0]],
             "rise_transition": [[1.0, 2.0], [3.0, 4.0]]}
    path = tmp_path / "measure.json"
    path.write_text(json.dumps({"arcs": [entry]}))
    with pytest.raises(FlowError, match=str(path)):
        read_measurement(path, arc)


def test_missing_data_names_the_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(FlowError, match=str(path)):
        read_light_load(path)


def test_garbled_data_names_the_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "sky130_fd_sc_hd__nor3_4", "summary": [1, 2')
    with pytest.raises(FlowError, match=str(path)):
        read_light_load(path)


# ---------------------------------------------------------------------------
# Schematic and preceded edge in ngspice
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_schematic_and_preceded_edge_run(tmp_path):
    kit = Kit.load()
    corner = load_corner(kit, "tt")
    arc = next(a for a in cell_arcs(kit, "nor3_4") if a.related_pin == "A")
    state, sense = arc.states[0]
    limits = slew_limits(kit)
    bare = schematic_netlist(kit, "nor3_4", PORTS, tmp_path / "bare.sp")
    wired = schematic_netlist(kit, "nor3_4", PORTS, tmp_path / "wired.sp", 2.0)
    points = [(0, 0)]
    jobs = [arc_job("nor3_4", arc, state, sense, points, path, PORTS, corner, limits, label)
            for path, label in ((bare, "test_bare"), (wired, "test_wired"))]
    jobs.append(preceded_job("nor3_4", arc, state, sense, points, bare, PORTS, corner, limits,
                             "test_preceded"))
    bare_results, wired_results, preceded_results = run_jobs(jobs, 3, tmp_path / "build")

    bare_values = job_values(arc, bare_results, points, state, sense, corner["vdd"])[0]
    wired_values = job_values(arc, wired_results, points, state, sense, corner["vdd"])[0]
    preceded = preceded_values(preceded_results, 0)
    assert wired_values["cell_rise"] > bare_values["cell_rise"]
    assert 0.5 * bare_values["cell_rise"] < preceded["delay"] < 2.0 * bare_values["cell_rise"]


# ---------------------------------------------------------------------------
# Sense of the excess
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("excess, words", [
    ([9.7, 0.8], "9.7 % above the kit's tt tables at the first load and 0.8 % at the last"),
    ([-4.9, -10.1], "4.9 % below the kit's tt tables at the first load and 10.1 % at the last"),
    ([2.0, -3.0], "2.0 % from the kit's tt tables at the first load and -3.0 % at the last"),
    ([-3.0, 2.0], "-3.0 % from the kit's tt tables at the first load and 2.0 % at the last")])
def test_excess_is_worded_with_its_sense_at_both_ends(excess, words):
    from jeage.lightload import excess_words

    data = {"summary": {"cell_rise": {"excess_pct": [excess[0], 1.0, excess[1]]}}}
    assert excess_words(data, "cell_rise") == words
