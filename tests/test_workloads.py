# ---------------------------------------------------------------------------
# test_workloads.py  The shipped workloads and their reader
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import FlowError
from jeage.workloads import read_workload

A221   = "sky130_fd_sc_hd__a221oi_1"
SDF    = "sky130_fd_sc_hd__sdfxtp_1"
INPUTS = {A221: ["A1", "A2", "B1", "B2", "C1"], SDF: ["CLK", "D", "SCD", "SCE"]}


def test_uniform_gives_every_input_and_clock_one_half():
    workload = read_workload("uniform", INPUTS)
    assert [workload.probability(A221, pin) for pin in INPUTS[A221]] == [0.5] * 5
    assert workload.probability(SDF, "CLK", clocks=["CLK"]) == 0.5


def test_skewed_sets_the_a221oi_1_pins_and_leaves_the_rest_at_one_half():
    workload = read_workload("skewed", INPUTS)
    assert [workload.probability(A221, pin) for pin in INPUTS[A221]] == [0.9, 0.1, 0.8, 0.2, 0.5]
    assert workload.probability(SDF, "D") == 0.5


def test_idle_holds_data_low_and_scan_off_with_the_clock_running():
    workload = read_workload("idle", INPUTS)
    assert workload.probability(SDF, "D") == 0.1
    assert workload.probability(SDF, "SCE") == 0.0
    assert workload.probability(SDF, "CLK", clocks=["CLK"]) == 0.5
    assert workload.probability(A221, "C1") == 0.1


def write(tmp_path, text):
    path = tmp_path / "trial.toml"
    path.write_text(text)
    return path


BASE = "[inputs]\ndefault = 0.5\n[clocks]\nduty = 0.5\n"


@pytest.mark.parametrize("value", [-0.01, 1.01])
def test_a_probability_just_outside_zero_to_one_is_named(tmp_path, value):
    path = write(tmp_path, BASE + f"[cell.{A221}]\nA1 = {value}\n")
    with pytest.raises(FlowError, match=rf"{A221}\] A1: probability {value} lies outside"):
        read_workload(path, INPUTS)


def test_the_ends_of_zero_to_one_are_probabilities(tmp_path):
    workload = read_workload(write(tmp_path, BASE + f"[cell.{A221}]\nA1 = 0.0\nA2 = 1.0\n"), INPUTS)
    assert (workload.probability(A221, "A1"), workload.probability(A221, "A2")) == (0.0, 1.0)


def test_a_default_outside_zero_to_one_is_named(tmp_path):
    with pytest.raises(FlowError, match="default: probability 1.5"):
        read_workload(write(tmp_path, BASE.replace("default = 0.5", "default = 1.5")), INPUTS)


def test_a_text_probability_is_named(tmp_path):
    with pytest.raises(FlowError, match="'high' is not a probability"):
        read_workload(write(tmp_path, BASE + "[pins]\nSCE = \"high\"\n"), INPUTS)


def test_an_unknown_pin_is_named(tmp_path):
    with pytest.raises(FlowError, match=rf"\[cell.{A221}\]: unknown pin A3"):
        read_workload(write(tmp_path, BASE + f"[cell.{A221}]\nA3 = 0.5\n"), INPUTS)
    with pytest.raises(FlowError, match=r"\[pins\]: unknown pin SE"):
        read_workload(write(tmp_path, BASE + "[pins]\nSE = 0.0\n"), INPUTS)


def test_an_unknown_cell_is_named(tmp_path):
    with pytest.raises(FlowError, match="unknown cell sky130_fd_sc_hd__nokit"):
        read_workload(write(tmp_path, BASE + "[cell.sky130_fd_sc_hd__nokit]\nA = 0.5\n"), INPUTS)


def test_a_missing_default_is_named(tmp_path):
    with pytest.raises(FlowError, match=r"\[inputs\] has no default"):
        read_workload(write(tmp_path, "[clocks]\nduty = 0.5\n"), INPUTS)


def test_a_garbled_file_is_named(tmp_path):
    path = write(tmp_path, "[inputs\ndefault = 0.5\n")
    with pytest.raises(FlowError, match=f"workload {path} can't be read"):
        read_workload(path, INPUTS)


def test_a_missing_file_is_named(tmp_path):
    with pytest.raises(FlowError, match="workload .*nokit_load.toml not found"):
        read_workload(tmp_path / "nokit_load.toml", INPUTS)
