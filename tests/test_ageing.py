# ---------------------------------------------------------------------------
# test_ageing.py  Aged netlists, shift tables and the Id-Vg bench
# ---------------------------------------------------------------------------

import pytest

from jeage.ageing import (BenchRow, ShiftRow, StressRow, aged_netlist, bench_choices,
                          bench_problems, device_lines, idvg_bench, read_rows, series_sources,
                          shift_table, write_rows, SHIFT_FIELDS, STRESS_FIELDS)
from jeage.errors import FlowError
from jeage.kit import load_corner
from jeage.netlist import read_subckt
from jeage.nbti import read_coefficients, shift, stress_rate

CELL = "sky130_fd_sc_hd__trial_1"
FRESH = f"""\
* trial cell
.subckt {CELL} A Y VGND VNB VPB VPWR
X0 Y A.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=1 l=0.15
X1 Y A.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR A.t2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A.t0 12.5
R1 A A.t1 12.5
R2 A A.t2 12.5
C0 Y VGND 1f
.ends
"""


# ---------------------------------------------------------------------------
# Aged netlists
# ---------------------------------------------------------------------------

def test_every_pmos_gets_a_series_gate_source_and_the_nmos_none():
    text = aged_netlist(FRESH, CELL, {"X0": 0.04, "X2": 0.03})
    subckt = read_subckt(text, CELL)
    assert subckt.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    lines = {line.split()[0]: line for line in subckt.body}
    assert lines["X0"].split()[1:5] == ["Y", "A.t0__nbti0", "VPWR", "VPB"]
    assert lines["X2"].split()[2] == "A.t2__nbti1"
    assert lines["X1"] == "X1 Y A.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    assert lines["VX0"] == "VX0 A.t0__nbti0 A.t0 DC 4.000000e-02"
    assert lines["VX2"] == "VX2 A.t2__nbti1 A.t2 DC 3.000000e-02"
    assert not any(name.startswith("VX1") for name in lines)
    assert text.count(".ends") == 1


def test_the_source_raises_the_device_gate():
    # V(new) - V(gate) = shift, so the PMOS sees its gate raised by the shift
    line = aged_netlist(FRESH, CELL, {"X0": 0.04, "X2": 0.03}).splitlines()
    source = next(l for l in line if l.startswith("VX0")).split()
    assert (source[1], source[2]) == ("A.t0__nbti0", "A.t0")


def test_a_pmos_without_a_shift_is_an_error():
    with pytest.raises(FlowError, match="no shift for X2"):
        aged_netlist(FRESH, CELL, {"X0": 0.04})


def test_a_shift_for_a_device_the_netlist_lacks_is_an_error():
    with pytest.raises(FlowError, match="shift for X9"):
        aged_netlist(FRESH, CELL, {"X0": 0.04, "X2": 0.03, "X9": 0.01})


def test_a_missing_subcircuit_is_an_error():
    with pytest.raises(FlowError, match="no subcircuit sky130_fd_sc_hd__nokit_1"):
        aged_netlist(FRESH, "sky130_fd_sc_hd__nokit_1", {})


# ---------------------------------------------------------------------------
# Shift tables
# ---------------------------------------------------------------------------

def stress_row(device, fraction):
    return StressRow(device, "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "A", fraction, fraction,
                     0.0, "")


PARAMETERS = {("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15):
              {"vth": 0.897048, "toxe": 4.23e-9, "epsrox": 3.9}}
CORNER = {"vdd": 1.8, "temp": 25, "age_s": 3.1536e8}


def test_shift_table_uses_each_devices_own_fraction():
    rows = shift_table([stress_row("X0", 0.5), stress_row("X2", 0.9)], PARAMETERS, CORNER)
    coefficients = read_coefficients()
    kv = stress_rate(coefficients, 4.23e-9, 0.897048, 1.8, 0.0, 25)
    assert rows[0].shift == pytest.approx(0.027639, rel=1e-3)
    assert rows[1].shift == shift(kv, 0.9, 3.1536e8, coefficients.eta, coefficients.delta_v)
    assert rows[1].shift > rows[0].shift


def test_a_geometry_without_a_threshold_is_an_error():
    row = StressRow("X0", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, "A", 0.5, 0.5, 0.0, "")
    with pytest.raises(FlowError, match="no threshold measured for .* w=0.42 l=0.15"):
        shift_table([row], PARAMETERS, CORNER)


def test_tables_are_written_and_read_back(tmp_path):
    rows = shift_table([stress_row("X0", 0.5)], PARAMETERS, CORNER)
    path = write_rows(rows, tmp_path / "shift.csv", SHIFT_FIELDS)
    assert read_rows(path, ShiftRow) == rows
    stress = [stress_row("X0", 0.25)]
    assert read_rows(write_rows(stress, tmp_path / "stress.csv", STRESS_FIELDS), StressRow) == stress


def test_a_garbled_or_missing_table_is_named(tmp_path):
    path = write_rows(shift_table([stress_row("X0", 0.5)], PARAMETERS, CORNER),
                      tmp_path / "shift.csv", SHIFT_FIELDS)
    path.write_text(path.read_text().replace("0.5,", "half,"))
    with pytest.raises(FlowError, match="line 2"):
        read_rows(path, ShiftRow)
    path.write_text("device,shift\nX0,0.04\n")
    with pytest.raises(FlowError, match="columns"):
        read_rows(path, ShiftRow)
    with pytest.raises(FlowError, match="ShiftRow table .* not found"):
        read_rows(tmp_path / "absent.csv", ShiftRow)


# ---------------------------------------------------------------------------
# Id-Vg bench
# ---------------------------------------------------------------------------

def bench_row(geometry, applied, measured):
    return BenchRow(geometry, CELL, "eol_idle", "X0", applied, measured)


PMOS = "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"
NMOS = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"


def test_bench_limit_on_either_side_of_five_percent():
    assert bench_problems([bench_row(PMOS, 0.040, 0.040 * 1.0499)]) == []
    assert bench_problems([bench_row(PMOS, 0.040, 0.040 * 0.9501)]) == []
    assert len(bench_problems([bench_row(PMOS, 0.040, 0.040 * 1.0501)])) == 1
    assert len(bench_problems([bench_row(PMOS, 0.040, 0.040 * 0.9499)])) == 1


def test_an_nmos_that_moves_past_five_percent_of_the_largest_shift_fails():
    rows = [bench_row(PMOS, 0.030, 0.030), bench_row(PMOS, 0.040, 0.040)]
    assert bench_problems(rows + [bench_row(NMOS, 0.0, 0.00199)]) == []
    problems = bench_problems(rows + [bench_row(NMOS, 0.0, -0.00201)])
    assert len(problems) == 1 and "an NMOS shows a shift" in problems[0]
    # The largest shift is taken whichever row comes first
    assert bench_problems(rows[::-1] + [bench_row(NMOS, 0.0, 0.00199)]) == []


def test_a_bench_with_no_pmos_or_no_shift_fails():
    with pytest.raises(FlowError, match="no device"):
        bench_problems([])
    with pytest.raises(FlowError, match="no PMOS"):
        bench_problems([bench_row(NMOS, 0.0, 0.0)])
    with pytest.raises(FlowError, match="applied no shift"):
        bench_problems([bench_row(PMOS, 0.0, 0.0)])


def test_nmos_aged_in_place_of_the_pmos_fails_on_both_counts():
    # The device filter inverted: the NMOS carry the sources, the PMOS none
    missing = ["trial_1 eol_idle: PMOS X0 has no shift in its shift table"]
    problems = bench_problems([bench_row(NMOS, 0.0416, -0.0409)], missing)
    assert problems[0] == missing[0]
    assert len(problems) == 2 and "an NMOS shows a shift of -40.900 mV" in problems[1]


def test_an_nmos_source_counts_towards_the_largest_applied_shift_in_either_order():
    rows = [bench_row(PMOS, 0.010, 0.010), bench_row(NMOS, 0.040, 0.00199)]
    assert bench_problems(rows) == []
    assert bench_problems(rows[::-1]) == []
    assert len(bench_problems([bench_row(PMOS, 0.010, 0.010),
                               bench_row(NMOS, 0.040, 0.00201)])) == 1


def test_bench_picks_the_largest_shift_of_each_geometry_in_either_order():
    aged = read_subckt(aged_netlist(FRESH, CELL, {"X0": 0.04, "X2": 0.03}), CELL)
    rows = [ShiftRow("X0", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "A", 0.9, 0.9, 4e-9, 1e-7,
                     0.04),
            ShiftRow("X2", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "A", 0.5, 0.9, 4e-9, 1e-7,
                     0.03)]
    for order in (rows, rows[::-1]):
        choices, missing = bench_choices([("trial_1", "eol_idle", order, aged)])
        assert choices[("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)][3] == "X0"
        assert choices[("sky130_fd_pr__nfet_01v8", 0.65, 0.15)][0] == 0.0
        assert missing == []


def test_a_pmos_without_a_shift_row_is_listed_and_not_benched():
    aged = read_subckt(aged_netlist(FRESH, CELL, {"X0": 0.04, "X2": 0.03}), CELL)
    rows = [ShiftRow("X0", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "A", 0.9, 0.9, 4e-9, 1e-7,
                     0.04)]
    choices, missing = bench_choices([("trial_1", "eol_idle", rows, aged)])
    assert missing == ["sky130_fd_sc_hd__trial_1 eol_idle: PMOS X2 has no shift in its shift table"]
    assert choices[("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)][3] == "X0"


def test_series_sources_and_bench_lines_follow_the_aged_netlist():
    aged = read_subckt(aged_netlist(FRESH, CELL, {"X0": 0.04, "X2": 0.03}), CELL)
    assert series_sources(aged.body) == {"X0": 0.04, "X2": 0.03}
    assert device_lines(aged.body, "X0", 2) == [
        "X2 drain2 gate2__nbti source bulk sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=1 l=0.15",
        "Vgate2 gate2__nbti gate DC 4.000000e-02"]
    assert device_lines(aged.body, "X1", 1)[0].split()[1:5] == ["drain1", "gate", "source", "bulk"]


@pytest.mark.ngspice
def test_bench_measures_the_applied_shift_and_sees_a_planted_nmos_source(tmp_path):
    from jeage.kit import Kit

    corner = load_corner(Kit.load(), "eol_idle")
    fresh = read_subckt(FRESH, CELL)
    aged_text = aged_netlist(FRESH, CELL, {"X0": 0.04, "X2": 0.03})
    rows = [ShiftRow("X0", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "A", 0.9, 0.9, 4e-9, 1e-7,
                     0.04),
            ShiftRow("X2", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "A", 0.5, 0.9, 4e-9, 1e-7,
                     0.03)]
    found, missing = idvg_bench([(CELL, "eol_idle", rows, read_subckt(aged_text, CELL))],
                                {CELL: fresh.body}, {"eol_idle": corner}, 2, tmp_path)
    pmos = next(row for row in found if row.is_pmos)
    nmos = next(row for row in found if not row.is_pmos)
    assert pmos.measured == pytest.approx(0.04, rel=0.01)
    assert abs(nmos.measured) < 1e-5
    assert missing == [] and bench_problems(found) == []

    # A source on the NMOS as well, added by hand to the aged netlist
    planted = aged_text.replace("X1 Y A.t1 VGND", "X1 Y A.t1__nbti9 VGND").replace(
        ".ends", "VX1 A.t1__nbti9 A.t1 DC 2.0e-02\n.ends")
    found, missing = idvg_bench([(CELL, "eol_idle", rows, read_subckt(planted, CELL))],
                                {CELL: fresh.body}, {"eol_idle": corner}, 2, tmp_path)
    nmos = next(row for row in found if not row.is_pmos)
    assert abs(nmos.measured) == pytest.approx(0.02, rel=0.01)
    assert any("an NMOS shows a shift" in problem for problem in bench_problems(found))
