# ---------------------------------------------------------------------------
# test_shiftreport.py  Device table of the shift report and the Id-Vg report
# ---------------------------------------------------------------------------

import pytest

from jeage.ageing import SHIFT_FIELDS, BenchRow, ShiftRow, write_rows
from jeage.errors import FlowError
from jeage.shiftreport import device_parameters, device_table, idvg_report

CELLS = ["sky130_fd_sc_hd__trial_1", "sky130_fd_sc_hd__trial_2"]
PFET  = "sky130_fd_pr__pfet_01v8_hvt"


def shift_row(device, width, vth, toxe=4.23e-9):
    return ShiftRow(device, PFET, width, 0.15, "A", 0.5, vth, toxe, 1.2e-7, 0.0276)


def write(build, cell, rows):
    write_rows(rows, build / "shift" / "eol_uniform" / f"{cell}.csv", SHIFT_FIELDS)


def test_each_geometry_is_listed_once_with_its_threshold_and_oxide(tmp_path):
    write(tmp_path, CELLS[0], [shift_row("X0", 1.0, 0.897), shift_row("X1", 0.42, 0.870)])
    write(tmp_path, CELLS[1], [shift_row("X3", 1.0, 0.897)])
    found = device_parameters(CELLS, tmp_path, "eol_uniform")
    assert list(found) == [(PFET, 0.42, 0.15), (PFET, 1.0, 0.15)]
    lines = device_table(CELLS, tmp_path, "eol_uniform")
    assert f"| {PFET} | 0.42/0.15 | 0.870 | 4.230 | 1.2000e-07 |" in lines


def test_one_geometry_with_two_thresholds_is_an_error(tmp_path):
    write(tmp_path, CELLS[0], [shift_row("X0", 1.0, 0.897)])
    write(tmp_path, CELLS[1], [shift_row("X3", 1.0, 0.898)])
    with pytest.raises(FlowError, match="other parameters"):
        device_parameters(CELLS, tmp_path, "eol_uniform")


def test_missing_or_empty_shift_tables_are_errors(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        device_parameters(CELLS, tmp_path, "eol_uniform")
    write(tmp_path, CELLS[0], [])
    with pytest.raises(FlowError, match="no PMOS"):
        device_parameters(CELLS[:1], tmp_path, "eol_uniform")


def test_idvg_report_without_a_pmos_lists_the_failures(tmp_path):
    rows = [BenchRow("sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", CELLS[0], "eol_idle", "X4",
                     0.0416, -0.0409)]
    problems = ["trial_1 eol_idle: PMOS X0 has no shift in its shift table",
                "an NMOS shows a shift of -40.900 mV"]
    assert idvg_report(rows, problems, tmp_path / "idvg.md", "make idvg") is None
    text = (tmp_path / "idvg.md").read_text()
    assert "No PMOS was benched." in text and "- an NMOS shows a shift" in text
    assert "not a sky130 calibration" in text
