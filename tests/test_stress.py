# ---------------------------------------------------------------------------
# test_stress.py  Stress fractions of every PMOS, from operating points
# ---------------------------------------------------------------------------

import pytest

from jeage.ageing import SOURCE_MARGIN_V, driven_nodes, stress_levels, stress_table
from jeage.errors import SimulationError
from jeage.netlist import read_subckt
from jeage.workloads import read_workload

A221 = "sky130_fd_sc_hd__a221oi_1"
NOR3 = "sky130_fd_sc_hd__nor3_4"

# A three-high PMOS stack with its NMOS, as in a NOR3: X1 (gate A) at VPWR,
# X2 (gate B) between m1 and m2, X3 (gate C) at Y
STACK = """\
.subckt stack A B C Y VGND VNB VPB VPWR
X1 VPWR A.t0 m1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 m1 B.t0 m2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 m2 C.t0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y A.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Y B.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Y C.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.t0 10
R1 A A.t1 10
R2 B B.t0 10
R3 B B.t1 10
R4 C C.t0 10
R5 C C.t1 10
.ends
"""
PINS    = ["A", "B", "C"]
VECTORS = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]


class Fixed:
    """A workload of fixed probabilities of logic 1."""

    def __init__(self, values):
        self.values = values

    def probability(self, cell, pin, clocks=()):
        return self.values[pin]


def stack_levels():
    """Node levels of the stack per vector: a stack node is at VDD while every
    PMOS above it conducts, and low otherwise."""
    levels = []
    for a, b, c in VECTORS:
        level = {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0,
                 "m1": 1.8 if not a else 0.3, "m2": 1.8 if not (a or b) else 0.3,
                 "Y": 1.8 if not (a or b or c) else 0.0}
        for pin, value in zip(PINS, (a, b, c)):
            level[f"{pin}.t0"] = level[f"{pin}.t1"] = 1.8 * value
        levels.append(level)
    return levels


def stack_rows(probabilities):
    subckt = read_subckt(STACK, "stack")
    return stress_table("stack", Fixed(probabilities), subckt, PINS, VECTORS, stack_levels(), 1.8)


# ---------------------------------------------------------------------------
# Fractions from given levels
# ---------------------------------------------------------------------------

def test_stack_fractions_by_hand():
    # A, B and C are 1 with probability 0.3, 0.6 and 0.5. X1 is stressed 0.7 of
    # the time with VPWR as its source. X2's gate is low 0.4 of the time, with
    # m1 at VDD while A is low too (0.7 * 0.4 = 0.28); with A and C high, m1 and
    # m2 have no path to a rail (0.3 * 0.4 * 0.5 = 0.06). X3 is under full bias
    # only with A and B low as well (0.7 * 0.4 * 0.5 = 0.14).
    first, second, third = stack_rows({"A": 0.3, "B": 0.6, "C": 0.5})
    assert (first.device, first.gate, second.gate, third.gate) == ("X1", "A", "B", "C")
    assert first.fraction == pytest.approx(0.7) and first.source_fraction == pytest.approx(0.7)
    assert second.fraction == pytest.approx(0.4)
    assert second.source_fraction == pytest.approx(0.28)
    assert second.floating_share == pytest.approx(0.06)
    assert second.floating_nodes in ("m1", "m2")
    assert third.fraction == pytest.approx(0.5)
    assert third.source_fraction == pytest.approx(0.14)
    assert third.floating_share == 0.0


def test_stack_fractions_follow_the_probabilities_in_both_orders():
    low_a = stack_rows({"A": 0.2, "B": 0.7, "C": 0.5})
    high_a = stack_rows({"A": 0.7, "B": 0.2, "C": 0.5})
    assert low_a[0].fraction == pytest.approx(0.8) and high_a[0].fraction == pytest.approx(0.3)
    assert low_a[1].fraction == pytest.approx(0.3) and high_a[1].fraction == pytest.approx(0.8)


def test_a_gate_between_logic_levels_is_an_error():
    subckt = read_subckt(STACK, "stack")
    levels = stack_levels()
    levels[2]["B.t0"] = 0.9
    with pytest.raises(SimulationError, match="X2: gate B.t0 sits at 0.900 V"):
        stress_table("stack", Fixed({"A": 0.5, "B": 0.5, "C": 0.5}), subckt, PINS, VECTORS,
                     levels, 1.8)


# A gate level this far inside or outside a limit
NEAR_V  = 1e-6
HALF    = {"A": 0.5, "B": 0.5, "C": 0.5}


@pytest.mark.parametrize("vector, level, stops", [
    ((0, 0, 0), 0.1 * 1.8 + NEAR_V, True),
    ((0, 0, 0), 0.1 * 1.8 - NEAR_V, False),
    ((0, 1, 0), 0.9 * 1.8 - NEAR_V, True),
    ((0, 1, 0), 0.9 * 1.8 + NEAR_V, False),
])
def test_a_gate_just_inside_a_logic_limit_stops_the_stage_and_just_outside_goes_on(
        vector, level, stops):
    subckt = read_subckt(STACK, "stack")
    levels = stack_levels()
    levels[VECTORS.index(vector)]["B.t0"] = level
    if stops:
        with pytest.raises(SimulationError, match=f"X2: gate B.t0 sits at {level:.3f} V"):
            stress_table("stack", Fixed(HALF), subckt, PINS, VECTORS, levels, 1.8)
        return

    # Outside the band the level reads as the logic value it stands for
    rows = stress_table("stack", Fixed(HALF), subckt, PINS, VECTORS, levels, 1.8)
    assert rows[1].fraction == pytest.approx(0.5)


@pytest.mark.parametrize("offset, source_fraction", [(NEAR_V, 0.25), (-NEAR_V, 0.0)])
def test_a_source_just_above_vdd_less_the_margin_is_under_full_bias_and_just_below_not(
        offset, source_fraction):
    # With A and B low, a quarter of the time, X2 has its drain m1 and its source m2
    # at the trial level. With A and C high its stack floats (0.125).
    assert SOURCE_MARGIN_V == 0.1
    subckt = read_subckt(STACK, "stack")
    levels = stack_levels()
    for vector in ((0, 0, 0), (0, 0, 1)):
        level = levels[VECTORS.index(vector)]
        level["m1"] = level["m2"] = 1.8 - 0.1 + offset
    rows = stress_table("stack", Fixed(HALF), subckt, PINS, VECTORS, levels, 1.8)
    assert rows[1].device == "X2"
    assert rows[1].fraction == pytest.approx(0.5)
    assert rows[1].source_fraction == pytest.approx(source_fraction)
    assert rows[1].floating_share == pytest.approx(0.125)


def test_driven_nodes_follow_the_conducting_devices():
    subckt = read_subckt(STACK, "stack")
    a_high_b_low_c_high = stack_levels()[VECTORS.index((1, 0, 1))]
    found = driven_nodes(subckt, a_high_b_low_c_high, PINS, 1.8)
    assert "m1" not in found and "m2" not in found and "Y" in found
    found = driven_nodes(subckt, stack_levels()[VECTORS.index((1, 0, 0))], PINS, 1.8)
    assert "m1" in found and "m2" in found


# ---------------------------------------------------------------------------
# Kit cells in ngspice
# ---------------------------------------------------------------------------

def kit_inputs(kit):
    from jeage.ageing import kit_inputs as inputs
    return inputs(kit)


def rows_by_gate(rows):
    found = {}
    for row in rows:
        found.setdefault(row.gate, []).append(row)
    return found


@pytest.mark.ngspice
def test_a221oi_1_skewed_fractions_against_the_hand_calculation(extracted, tmp_path):
    # The PMOS of A1 and A2 sit at VPWR, so under skewed the gate of A1 is low
    # 1 - 0.9 = 0.1 of the time and that of A2 0.9; B1 0.2, B2 0.8, C1 0.5
    kit, netlist, corner, _ = extracted("a221oi_1")
    subckt, inputs, vectors, levels = stress_levels(kit, "a221oi_1", netlist, corner, 4, tmp_path)
    workload = read_workload("skewed", kit_inputs(kit))
    found = rows_by_gate(stress_table("a221oi_1", workload, subckt, inputs, vectors, levels,
                                      corner["vdd"]))
    hand = {"A1": 0.1, "A2": 0.9, "B1": 0.2, "B2": 0.8, "C1": 0.5}
    for pin, value in hand.items():
        for row in found[pin]:
            assert row.fraction == pytest.approx(value, abs=1e-9), \
                f"{pin} PMOS stress fraction under skewed {row.fraction:.3f} against {value}"
    assert found["A1"][0].source_fraction == pytest.approx(0.1, abs=1e-9)


@pytest.mark.ngspice
def test_nor3_4_stack_fractions_against_the_hand_calculation(extracted, tmp_path):
    # The PMOS of C next to Y has its gate low 0.5 of the time under uniform, and
    # its source at VDD only with A and B low too: 0.125. Under idle 0.9 and 0.729.
    kit, netlist, corner, _ = extracted("nor3_4")
    subckt, inputs, vectors, levels = stress_levels(kit, "nor3_4", netlist, corner, 4, tmp_path)
    for name, gate_low, source in (("uniform", 0.5, 0.125), ("idle", 0.9, 0.729)):
        workload = read_workload(name, kit_inputs(kit))
        found = rows_by_gate(stress_table("nor3_4", workload, subckt, inputs, vectors, levels,
                                          corner["vdd"]))
        assert len(found["C"]) == 4
        for row in found["C"]:
            assert row.fraction == pytest.approx(gate_low, abs=1e-9)
            assert row.source_fraction == pytest.approx(source, abs=1e-9)
            assert row.floating_share == 0.0
        for row in found["A"]:
            assert row.source_fraction == pytest.approx(gate_low, abs=1e-9)
