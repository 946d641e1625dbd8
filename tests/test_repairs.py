# ---------------------------------------------------------------------------
# test_repairs.py  On-resistance, shorted and lumped netlists, nrd and nrs
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from jeage.errors import FlowError, NetlistError, SimulationError
from jeage.kit import Kit, load_corner
from jeage.netlist import read_subckt
from jeage.repairs import (DRAIN_V, REVIEW, RUNGS, TABLES, device_alone_netlist,
                           lumped_netlist, on_resistance, review_gap, ron_job, ron_levels,
                           shorted_netlist, step_gap, step_verdict, write_netlist,
                           zero_source_drain)
from jeage.spice import parse_results, run_jobs

CASES     = Path(__file__).parent / "cases"
EXTRACTED = CASES / "repairs_pieces.sp"
SCHEMATIC = CASES / "repairs_schematic.sp"
NAME      = "repairs_case"
PORTS     = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
CORNER    = {"name": "tt", "vdd": 1.8, "temp": 25, "section": "tt", "models": "/kit/models.lib"}


def body(text):
    return read_subckt(text, NAME).body


def device_line(text, device):
    return next(line for line in body(text) if line.split()[0] == device)


# ---------------------------------------------------------------------------
# On-resistance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("current", [1e-5, -1e-5])
def test_resistance_from_a_current_of_either_sign(current):
    assert on_resistance({"drain_current": current}, DRAIN_V, "bench") == pytest.approx(5000.0)


def test_missing_current_fails():
    with pytest.raises(FlowError, match="bench: the run gave no drain current"):
        on_resistance({}, DRAIN_V, "bench")


@pytest.mark.parametrize("current", ["4.2e-5x", None, float("nan"), float("inf"), 0.0])
def test_garbled_or_zero_current_fails(current):
    with pytest.raises(FlowError, match="bench"):
        on_resistance({"drain_current": current}, DRAIN_V, "bench")


def test_garbled_measure_in_the_log_fails():
    job = ron_job(NAME, EXTRACTED, PORTS, True, CORNER, "test")
    with pytest.raises(SimulationError, match="drain_current"):
        parse_results(job, "RESULT drain_current 1.2.3e-5\n")
    with pytest.raises(SimulationError, match="no value for drain_current"):
        parse_results(job, "op done\n")


def test_bench_levels_turn_one_device_on():
    assert ron_levels(True, 1.8) == pytest.approx((0.0, 1.75))
    assert ron_levels(False, 1.8) == pytest.approx((1.8, 0.05))
    deck = ron_job(NAME, EXTRACTED, PORTS, True, CORNER, "test").deck
    assert "Vgate  A    0 0.0" in deck
    assert "Vdrain Y 0 1.75" in deck
    assert f"Xcell {' '.join(PORTS)} {NAME}" in deck


# ---------------------------------------------------------------------------
# Shorted resistors
# ---------------------------------------------------------------------------

def test_shorting_merges_the_pieces_and_drops_the_resistors():
    text, dropped = shorted_netlist(EXTRACTED.read_text(), NAME)
    lines = body(text)
    assert not [line for line in lines if line.startswith("R")]
    assert device_line(text, "X0").split()[1:5] == ["Y", "A", "VGND", "VNB"]
    assert device_line(text, "X1").split()[1:5] == ["Y", "A", "VPWR", "VPB"]
    assert "C1 Y VNB 0.25f" in lines
    assert "C3 A Y 0.04f" in lines

    # C2 joins Y.n0 to Y.t1, two pieces of Y: once they are one node it
    # carries no charge, and the code drops it and counts its 50 aF
    assert not [line for line in lines if line.startswith("C2 ")]
    assert dropped == pytest.approx(50.0)


def test_shorting_that_would_join_two_nets_under_one_name_fails():
    # A.t0 and A.t1 join each other but not the port A, whose name they would take
    text = (EXTRACTED.read_text().replace("R3 A A.t0 150", "R3 A.t0 A.t1 150")
            .replace("Y.t1 A.t0 VPWR", "Y.t1 A.t1 VPWR"))
    with pytest.raises(NetlistError, match="two unjoined nodes the name A"):
        shorted_netlist(text, NAME)


def test_shorting_two_ports_together_fails():
    text = EXTRACTED.read_text().replace("R3 A A.t0 150", "R3 A A.t0 150\nR4 A.t0 VGND 1")
    with pytest.raises(NetlistError, match="resistors join the ports A and VGND"):
        shorted_netlist(text, NAME)


# ---------------------------------------------------------------------------
# Capacitors on the schematic's nets
# ---------------------------------------------------------------------------

def test_capacitors_move_onto_the_schematic_nets():
    text, dropped = lumped_netlist(SCHEMATIC.read_text(), EXTRACTED.read_text(), NAME)
    lines = body(text)
    assert [line for line in lines if line.startswith("C")] == [
        "C0 Y VGND 0.1f", "C1 Y VNB 0.25f", "C2 A Y 0.04f", "C3 A VNB 0.07f"]
    assert dropped == pytest.approx(50.0)

    # The schematic's devices stay as they are, without junction areas
    assert device_line(text, "X0") == "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert not [line for line in lines if line.startswith("R")]


def test_capacitor_on_a_net_the_schematic_lacks_fails():
    extracted = EXTRACTED.read_text().replace("C4 A VNB", "C4 a_27_47# VNB")
    with pytest.raises(NetlistError, match="a_27_47# is not a net of the kit schematic"):
        lumped_netlist(SCHEMATIC.read_text(), extracted, NAME)


# ---------------------------------------------------------------------------
# nrd and nrs
# ---------------------------------------------------------------------------

def test_nrd_and_nrs_go_on_every_device_line():
    text = zero_source_drain(EXTRACTED.read_text(), NAME)
    for device in ("X0", "X1"):
        words = device_line(text, device).split()
        assert words.count("nrd=0") == 1
        assert words.count("nrs=0") == 1
    assert "R0 Y Y.n0 2.5" in body(text)


def test_a_line_with_its_own_nrd_gets_one_nrd():
    text = zero_source_drain(EXTRACTED.read_text(), NAME)
    words = device_line(text, "X1").split()
    assert [word for word in words if word.lower().startswith("nrd=")] == ["nrd=0"]
    assert "nrd=0.14" not in words

    # A second pass leaves the line as it is
    again = zero_source_drain(text, NAME)
    assert device_line(again, "X1") == device_line(text, "X1")


def test_netlist_without_a_device_fails():
    text = ".subckt repairs_case A Y\nR0 A Y 10\n.ends\n"
    with pytest.raises(NetlistError, match="no transistor line"):
        zero_source_drain(text, NAME)


def test_device_alone_takes_geometry_and_junctions_only():
    device = next(d for d in read_subckt(EXTRACTED.read_text(), NAME).devices() if d.is_pmos)
    text = device_alone_netlist(device, "pmos_alone", PORTS)
    line = read_subckt(text, "pmos_alone").body[0]
    assert line == ("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 "
                    "pd=2.52 ps=2.52")


def test_device_alone_without_a_junction_fails():
    text = EXTRACTED.read_text().replace(" as=0.26", "")
    device = next(d for d in read_subckt(text, NAME).devices() if d.is_pmos)
    with pytest.raises(NetlistError, match="X1 has no as"):
        device_alone_netlist(device, "pmos_alone", PORTS)


# ---------------------------------------------------------------------------
# Step differences
# ---------------------------------------------------------------------------

def ladder(value, key=None, table=None, moved=0.0):
    return {rung: {name: value + (moved if (rung, name) == (key, table) else 0.0)
                   for name in TABLES} for rung, _ in RUNGS}


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_largest_step_difference_in_either_order(first, second):
    ours = ladder(10.0, "flow", "cell_fall", first)
    ours["before"]["rise_transition"] += second
    gap, key, table = step_gap(ours, ladder(10.0))
    expected = ("flow", "cell_fall") if first > second else ("before", "rise_transition")
    assert (key, table) == expected
    assert gap == pytest.approx(max(first, second))


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_largest_gap_from_the_review_in_either_order(first, second):
    ours = ladder(0.0)
    for key, (rise, transition) in REVIEW.items():
        ours[key].update(cell_rise=float(rise), rise_transition=float(transition))
    ours["flow"]["cell_rise"] += first
    ours["schematic"]["rise_transition"] -= second
    gap, key, table = review_gap(ours)
    expected = ("flow", "cell_rise") if first > second else ("schematic", "rise_transition")
    assert (key, table) == expected
    assert gap == pytest.approx(max(first, second))


def test_step_verdict_at_the_limit():
    assert step_verdict(0.49, 0.5) == "within"
    assert step_verdict(0.5, 0.5) == "at or over"
    assert step_verdict(0.51, 0.5) == "at or over"


# ---------------------------------------------------------------------------
# Bench in ngspice
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_card_resistance_raises_the_device_alone(tmp_path):
    kit = Kit.load()
    corner = load_corner(kit, "tt")
    device = next(d for d in read_subckt(EXTRACTED.read_text(), NAME).devices() if d.is_pmos)
    text = device_alone_netlist(device, "pmos_alone", PORTS)
    card = write_netlist(text, tmp_path / "card" / "pmos_alone.sp")
    zero = write_netlist(zero_source_drain(text, "pmos_alone"), tmp_path / "zero" / "pmos_alone.sp")
    jobs = [ron_job("pmos_alone", path, PORTS, True, corner, label)
            for path, label in ((card, "test_card"), (zero, "test_zero"))]
    with_card, without = (on_resistance(results, DRAIN_V, "bench")
                          for results in run_jobs(jobs, 1, tmp_path / "build"))
    assert 1000.0 < without < with_card < 10000.0
