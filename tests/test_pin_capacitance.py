# ---------------------------------------------------------------------------
# test_pin_capacitance.py  Pin capacitance against a second simulation
# ---------------------------------------------------------------------------

import pytest

from jeage.characterise import (arc_job, cell_arcs, cell_ports, job_values, side_sources,
                                slew_limits)
from jeage.extract import extract_cell
from jeage.kit import Kit, load_corner, full_name
from jeage.spice import Job, render, run_jobs

CURRENT_UA  = 10.0
AGREEMENT   = 0.03
VDD         = 1.8


@pytest.mark.ngspice
def test_charge_over_swing_matches_constant_current_charging(tmp_path):
    kit = Kit.load()
    netlist = extract_cell(kit, "nor3_4", tmp_path / "nor3_4.sp")
    corner = load_corner(kit, "tt")
    arc = next(a for a in cell_arcs(kit, "nor3_4") if a.related_pin == "A")
    state, sense = arc.states[0]
    ports = cell_ports(netlist, "nor3_4")

    # Charge over a full swing, as characterised
    ramp_job = arc_job("nor3_4", arc, state, sense, [(0, 0)], netlist, ports, corner,
                       slew_limits(kit), "pincap")

    # Time for a fixed current to lift the pin to VDD
    deck = render("pincap_current.sp", title="nor3_4 A by constant current",
                  models=corner["models"], section="tt", netlist=netlist.resolve(), temp=25,
                  vdd=VDD, side_sources=side_sources(state, VDD), pin="A", current=f"{CURRENT_UA}u", output="Y",
                  load=f"{arc.index_2[0]}p", ports=" ".join(ports), cell=full_name("nor3_4"),
                  tstop="10n")
    current_job = Job("nor3_4/A/constant_current", deck, ["tfull"])

    ramp, current = run_jobs([ramp_job, current_job], 2, tmp_path / "build")
    charged = job_values(arc, ramp, [(0, 0)], state, sense, VDD)[0]["charge_rise"] / VDD
    second = CURRENT_UA * 1e-6 * current["tfull"] / VDD * 1e12
    print(f"charge over swing {charged * 1e3:.3f} fF, constant current {second * 1e3:.3f} fF")
    assert charged == pytest.approx(second, rel=AGREEMENT)
    assert 0.002 < second < 0.05
