# ---------------------------------------------------------------------------
# test_three_state_arcs.py  Enable and disable arcs of ebufn_4
# ---------------------------------------------------------------------------

import re

import pytest

from jeage.characterise import (Arc, arc_job, cell_arcs, cell_ports, characterise, disable_job,
                                enable_job, plan, point_values, slew_limits, three_state_entry)
from jeage.errors import FlowError, SimulationError
from jeage.kit import Kit, full_name
from jeage.logic import Function, three_state_states
from jeage.spice import Job, run_jobs

VDD = 1.8


# ---------------------------------------------------------------------------
# States and counts
# ---------------------------------------------------------------------------

def test_enable_and_disable_states_of_a_buffer():
    function, disabled = Function("A"), Function("TE_B")
    enable = three_state_states(function, disabled, "TE_B", ["A", "TE_B"], "three_state_enable")
    disable = three_state_states(function, disabled, "TE_B", ["A", "TE_B"], "three_state_disable")
    assert enable == [({"A": 0}, "negative_unate", 0), ({"A": 1}, "negative_unate", 1)]
    assert disable == [({"A": 0}, "positive_unate", 0), ({"A": 1}, "positive_unate", 1)]


def test_an_active_high_enable_swaps_the_senses():
    enable = three_state_states(Function("!A"), Function("!EN"), "EN", ["A", "EN"],
                                "three_state_enable")
    assert enable == [({"A": 0}, "positive_unate", 1), ({"A": 1}, "positive_unate", 0)]


def test_unknown_three_state_kind_is_an_error():
    with pytest.raises(FlowError, match="'combinational' is not a three-state timing type"):
        three_state_states(Function("A"), Function("TE_B"), "TE_B", ["A", "TE_B"], "combinational")


def test_ebufn_4_arcs_and_counts_by_hand():
    arcs = cell_arcs(Kit.load(), "ebufn_4")
    assert [(a.related_pin, a.kind, len(a.states)) for a in arcs] == [
        ("A", "combinational", 1), ("TE_B", "three_state_enable", 2),
        ("TE_B", "three_state_disable", 2)]
    assert arcs[0].states == [({"TE_B": 0}, "positive_unate")]

    # A to Z runs both edges on the 13 by 13 grid, each enable state one edge
    # there, and each disable state one edge at each of the 7 slews
    counts = plan(arcs)
    assert counts["screening_transients"] == 1 * 4 * 2
    assert counts["full_transients_at_most"] == 1 * 169 * 2 + 2 * 169 + 2 * 7


# ---------------------------------------------------------------------------
# Load convention of Z
# ---------------------------------------------------------------------------

Z_PF = 0.0094


def test_every_z_arc_is_indexed_by_the_total_capacitance():
    arcs = cell_arcs(Kit.load(), "ebufn_4", {"Z": Z_PF})
    for arc in arcs:
        assert arc.pin_capacitance == Z_PF
        assert arc.index_2 == pytest.approx([0.0099, 0.0156857, 0.0341057, 0.0848957, 0.22494])
        assert arc.halved().pin_capacitance == Z_PF


def test_decks_load_z_with_the_index_less_its_capacitance(tmp_path):
    kit = Kit.load()
    arcs = {a.kind: a for a in cell_arcs(kit, "ebufn_4", {"Z": Z_PF})}
    ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    corner = {"name": "tt", "vdd": VDD, "temp": 25, "section": "tt", "models": "models.lib"}
    limits = slew_limits(kit)

    # First and last load of the data arc, and the first of the enable arc
    data = arcs["combinational"]
    job = arc_job("ebufn_4", data, *data.states[0], [(0, 0), (0, 4)], tmp_path / "cell.sp", ports,
                  corner, limits, "grid")
    assert deck_loads(job) == pytest.approx([0.0005, 0.22494 - Z_PF])
    enable = arcs["three_state_enable"]
    job = enable_job("ebufn_4", enable, 0, [(0, 0)], tmp_path / "cell.sp", ports, corner, limits,
                     "grid")
    assert deck_loads(job) == pytest.approx([0.0005])


def deck_loads(job):
    return [float(value) for value in re.findall(r"alter Cload = (\S+)p", job.deck)]


def test_energy_leaves_out_the_deck_capacitor_alone():
    found = {"d1_0": 1e-10, "s1_0": 2e-10, "q1_0": -1e-14, "e1_0": -1e-13,
             "d2_0": 3e-10, "s2_0": 4e-10, "q2_0": 1e-14, "e2_0": -2e-13}
    values = point_values(found, 0, "positive_unate", VDD, 0.01, 0.0099, external=0.0005)
    assert values["rise_power"] == pytest.approx(VDD * 0.1 - 0.5 * 0.0005 * VDD * VDD)


def test_index_below_the_output_capacitance_is_an_error():
    arc = cell_arcs(Kit.load(), "ebufn_4", {"Z": Z_PF})[0]
    with pytest.raises(FlowError, match="index value 0.009 pF lies below"):
        arc.deck_load(0.009)


def test_characterise_needs_the_capacitance_of_z(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    corner = {"name": "tt", "vdd": VDD, "temp": 25, "section": "tt", "models": "models.lib"}
    with pytest.raises(FlowError, match="no capacitance of the three-state output Z"):
        characterise(Kit.load(), "ebufn_4", corner, netlist, 1, tmp_path)


# ---------------------------------------------------------------------------
# Tables from the states
# ---------------------------------------------------------------------------

def disable_arc():
    return Arc("TE_B", "Z", [0.01, 1.5], [0.001, 0.1],
               [({"A": 0}, "positive_unate"), ({"A": 1}, "positive_unate")],
               "three_state_disable", [0, 1])


def test_disable_table_is_one_value_per_slew_at_every_load():
    values = [[{"delay": 0.045, "charge": 0.01}, {"delay": 0.120, "charge": 0.01}],
              [{"delay": 0.056, "charge": 0.01}, {"delay": -0.073, "charge": 0.01}]]
    entry = three_state_entry(disable_arc(), values)
    assert entry["cell_rise"] == [[0.045, 0.045], [0.120, 0.120]]
    assert entry["cell_fall"] == [[0.056, 0.056], [-0.073, -0.073]]
    assert "rise_transition" not in entry


def test_a_level_that_no_state_reaches_is_an_error():
    arc = disable_arc()
    arc.levels = [1, 1]
    values = [[{"delay": 0.05, "charge": 0.01}] * 2] * 2
    with pytest.raises(FlowError, match="no side state leaves the output at 0"):
        three_state_entry(arc, values)


# ---------------------------------------------------------------------------
# Simulated
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ebufn(extracted):
    return extracted("ebufn_4")


def arc_of(kit, kind):
    return next(a for a in cell_arcs(kit, "ebufn_4") if a.kind == kind)


@pytest.mark.ngspice
def test_disable_delay_against_a_capacitor_held_output(ebufn):
    kit, netlist, corner, folder = ebufn
    arc = arc_of(kit, "three_state_disable")
    ports = cell_ports(netlist, "ebufn_4")
    job = disable_job("ebufn_4", arc, 1, [(0, 0)], netlist, ports, corner, "one point")

    # Second simulation: Z held by 100 pF set to half supply through a sensing
    # source, timed with measures of its own from 50 % of TE_B to a tenth of
    # the current. The output moves by a few mV over the edge.
    deck = f"""* ebufn_4 disable by a held capacitor
.lib {corner['models']} tt
.include {netlist.resolve()}
.temp 25
.option gmin=1e-15
Vvpwr VPWR 0 {VDD}
Vvpb  VPB  0 {VDD}
Vvgnd VGND 0 0
Vvnb  VNB  0 0
Va    A    0 {VDD}
Vte   TE_B 0 pwl(0 0 0.2n 0 {0.2 + 0.01 / 0.6}n {VDD})
Vsense Z held 0
Chold held 0 100p
.ic v(held)={VDD / 2} v(Z)={VDD / 2}
Xcell {' '.join(ports)} {full_name('ebufn_4')}
.control
set num_threads=1
tran 1p 3n 0 1p
meas tran before find i(Vsense) at=0.2n
let tenth = 0.1 * before
meas tran crossed when i(Vsense)=$&tenth cross=1 td=0.2n
meas tran half when v(TE_B)={VDD / 2} rise=1
let delay = crossed - half
echo RESULT delay $&delay
.endc
.end
"""
    ours, second = run_jobs([job, Job("ebufn_4/disable/held_capacitor", deck, ["delay"])], 2,
                            folder / "build")
    print(f"1 to Z at 10 ps: ideal source {ours['d1_0'] * 1e12:.2f} ps, "
          f"held capacitor {second['delay'] * 1e12:.2f} ps")
    assert ours["d1_0"] == pytest.approx(second["delay"], abs=1e-12)
    assert 10e-12 < ours["d1_0"] < 200e-12


@pytest.mark.ngspice
def test_disable_measure_that_never_triggers_names_the_deck(ebufn, monkeypatch):
    import jeage.characterise

    kit, netlist, corner, folder = ebufn
    arc = arc_of(kit, "three_state_disable")

    # A level above the drive current before the edge is never crossed as it falls
    monkeypatch.setattr(jeage.characterise, "DISABLE_SHARE", 1.5)
    job = disable_job("ebufn_4", arc, 1, [(0, 0)], netlist, cell_ports(netlist, "ebufn_4"),
                      corner, "never")
    with pytest.raises(SimulationError, match="deck ebufn_4/tt/TE_B_Z_three_state_disable/A=1/never"):
        run_jobs([job], 1, folder / "build")


@pytest.mark.ngspice
def test_enable_arc_whose_output_never_leaves_its_rail_names_the_deck(ebufn):
    kit, netlist, corner, folder = ebufn
    arc = arc_of(kit, "three_state_enable")

    # With A low the enabled output stays at 0, where .ic starts it for a rise
    arc.states, arc.levels = [({"A": 0}, "negative_unate")], [1]
    job = enable_job("ebufn_4", arc, 0, [(0, 0)], netlist, cell_ports(netlist, "ebufn_4"),
                     corner, slew_limits(kit), "stuck")
    with pytest.raises(SimulationError, match="deck ebufn_4/tt/TE_B_Z_three_state_enable/A=0/stuck"):
        run_jobs([job], 1, folder / "build")
