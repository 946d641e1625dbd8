# ---------------------------------------------------------------------------
# test_extract.py  Magic extraction against the kit schematic
# ---------------------------------------------------------------------------

import copy
import re

import numpy
import pytest

from jeage.errors import ExtractionError, KitError
from jeage.extract import (check_capacitance, check_devices, derived_technology, extract_cell,
                           zeroed_lines)
from jeage.kit import Kit, full_name, project_path
from jeage.netlist import element_lines, piece_net, read_subckt, spice_number
from jeage.parasitics import read_ext, worst_net


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    kit = Kit.load()
    path = extract_cell(kit, "a221oi_1", tmp_path_factory.mktemp("extract") / "a221oi_1.sp")
    return kit, path.read_text()


@pytest.mark.ngspice
def test_ports_follow_the_kit_schematic(extracted):
    kit, text = extracted
    ports = read_subckt(text, full_name("a221oi_1")).ports
    assert ports == ["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.ngspice
def test_signal_nets_carry_resistors_and_supplies_do_not(extracted):
    _, text = extracted
    resistor_nets = {line.split()[1].split(".")[0] for line in text.splitlines()
                     if line.startswith("R")}
    assert "Y" in resistor_nets
    assert not resistor_nets & {"VPWR", "VGND", "VPB", "VNB"}


@pytest.mark.ngspice
def test_missing_device_fails_the_check(extracted):
    kit, text = extracted
    lines = text.splitlines()
    first_pmos = next(i for i, line in enumerate(lines) if "pfet" in line)
    damaged = "\n".join(lines[:first_pmos] + lines[first_pmos + 1:])
    with pytest.raises(ExtractionError, match="pfet_01v8_hvt: 4 devices against 5"):
        check_devices(kit, "a221oi_1", damaged)


@pytest.mark.ngspice
def test_narrowed_device_fails_the_check(extracted):
    kit, text = extracted
    damaged = text.replace(" w=1 l=0.15", " w=0.9 l=0.15", 1)
    with pytest.raises(ExtractionError, match="total width"):
        check_devices(kit, "a221oi_1", damaged)


def test_unknown_cell_is_a_kit_error():
    with pytest.raises(KitError, match="nokit_cell"):
        Kit.load().schematic_text("nokit_cell")


@pytest.mark.ngspice
def test_two_extractions_give_the_same_text(extracted, tmp_path):
    kit, text = extracted
    again = extract_cell(kit, "a221oi_1", tmp_path / "again.sp").read_text()
    assert again.splitlines()[1:] == text.splitlines()[1:]


# ---------------------------------------------------------------------------
# Technology with source and drain resistance left to the models
# ---------------------------------------------------------------------------

STYLES   = project_path("tests", "cases", "parasitics_styles.tech")
INVERTER = full_name("inv_1")


def line_values(text, keyword, layer):
    pattern = rf"^\s*{keyword}\s+{re.escape(layer)}\s+(\S+)"
    return re.findall(pattern, text, re.MULTILINE)


def temporary_kit(folder, magicrc_text):
    """A kit whose technology is the hand-made one and whose magicrc is given."""
    settings = copy.deepcopy(Kit.load().settings)
    settings["kit"]["technology"] = "sky130A.tech"
    settings["kit"]["magicrc"]    = "sky130A.magicrc"
    (folder / "sky130A.tech").write_text(STYLES.read_text())
    (folder / "sky130A.magicrc").write_text(magicrc_text)
    return Kit(folder, settings)


def test_zeroed_lines_in_every_style():
    shorted = Kit.load().settings["extraction"]
    text = STYLES.read_text()
    zeroed = zeroed_lines(zeroed_lines(text, "resist", shorted["shorted_resist"]),
                          "contact", shorted["shorted_contact"])
    for keyword in ("resist", "contact"):
        for layer in shorted[f"shorted_{keyword}"]:
            assert len(line_values(text, keyword, layer)) == 3, layer
            assert line_values(zeroed, keyword, layer) == ["0", "0", "0"], layer

    # Other layers, the corner fraction and the line count stay as they were
    assert line_values(zeroed, "resist", "ndiffres/active") == ["120000", "132000"]
    assert re.search(r"resist ndiffres/active\s+0\s+0\.5", zeroed) is None
    assert line_values(zeroed, "resist", "(*mvndiff,mvnsd)/active") == ["114000", "126000"]
    assert line_values(zeroed, "contact", "mcon") == ["9300", "23000", "1600"]
    assert len(zeroed.splitlines()) == len(text.splitlines())


def test_zeroed_lines_with_a_layer_in_no_line_fails():
    with pytest.raises(ExtractionError, match=r"no 'contact \(\*ndiff,nsd\)/active' line"):
        zeroed_lines(STYLES.read_text(), "contact", ["ndc,nsc", "(*ndiff,nsd)/active"])
    with pytest.raises(ExtractionError, match="no 'resist xdiff/active' line"):
        zeroed_lines(STYLES.read_text(), "resist", ["xdiff/active"])


def test_derived_technology_loads_the_zeroed_copy(tmp_path):
    kit = Kit.load()
    magicrc = derived_technology(kit, tmp_path / "technology")
    derived = tmp_path / "technology" / kit.path("technology").name
    loads = re.findall(r"^tech load (.*)$", magicrc.read_text(), re.MULTILINE)
    assert loads == [str(derived.resolve())]

    # Only the shorted layers' lines differ from the kit's file
    shorted = kit.settings["extraction"]
    named = [(keyword, layer) for keyword in ("resist", "contact")
             for layer in shorted[f"shorted_{keyword}"]]
    original = kit.path("technology").read_text().splitlines()
    changed = [(before, after) for before, after in zip(original, derived.read_text().splitlines())
               if before != after]
    assert len(derived.read_text().splitlines()) == len(original)
    assert len(changed) >= 2 * len(named)
    for before, after in changed:
        keyword, layer = before.split()[:2]
        assert (keyword, layer) in named
        assert after.split()[2] == "0"


def test_derived_technology_without_a_tech_load_line_fails(tmp_path):
    text = Kit.load().path("magicrc").read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("tech load"))
    kit = temporary_kit(tmp_path, kept)
    with pytest.raises(ExtractionError, match="0 lines load sky130A.tech, where one is needed"):
        derived_technology(kit, tmp_path / "derived")


def test_derived_technology_with_two_tech_load_lines_fails(tmp_path):
    line = "tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
    kit = temporary_kit(tmp_path, f"{line}\n{line}\n")
    with pytest.raises(ExtractionError, match="2 lines load sky130A.tech, where one is needed"):
        derived_technology(kit, tmp_path / "derived")


def test_unknown_source_and_drain_treatment_fails(tmp_path):
    with pytest.raises(ExtractionError, match="unknown source and drain treatment 'kit'"):
        extract_cell(Kit.load(), "inv_1", tmp_path / "inv_1.sp", source_drain="kit")


# ---------------------------------------------------------------------------
# Capacitance repair and source and drain resistance of inv_1
# ---------------------------------------------------------------------------

def y_substrate(text):
    """Capacitance from the pieces of Y to VNB, in aF."""
    total = 0.0
    for words in element_lines(read_subckt(text, INVERTER), "C"):
        if {piece_net(words[1]), piece_net(words[2])} == {"Y", "VNB"}:
            total += spice_number(words[3]) * 1e18
    return total


def resistance_between(text, first, second):
    """Resistance between two pieces of one net, from its resistor network."""
    net = piece_net(first)
    resistors = [(words[1], words[2], spice_number(words[3]))
                 for words in element_lines(read_subckt(text, INVERTER), "R")
                 if piece_net(words[1]) == piece_net(words[2]) == net]
    nodes = sorted({node for one, two, _ in resistors for node in (one, two)} - {second})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for one, two, value in resistors:
        for node, other in ((one, two), (two, one)):
            if node in index:
                conductance[index[node], index[node]] += 1 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1 / value
    current = numpy.zeros(len(nodes))
    current[index[first]] = 1.0
    return numpy.linalg.solve(conductance, current)[index[first]]


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """The flow's inv_1 netlist and the Magic folder that holds ext2spice's own."""
    kit = Kit.load()
    output = extract_cell(kit, "inv_1", tmp_path_factory.mktemp("inverter") / "inv_1.sp")
    return kit, output.read_text(), output.parent / f"magic_signal_{INVERTER}"


@pytest.mark.ngspice
def test_ext2spice_inverter_netlist_fails_the_net_check(inverter):
    _, _, folder = inverter
    raw = (folder / f"{INVERTER}.spice").read_text()
    with pytest.raises(ExtractionError) as failure:
        check_capacitance(INVERTER, raw, (folder / f"{INVERTER}.c.spice").read_text())
    figure = re.search(r"[:;] Y ([\d.]+) aF against ([\d.]+) aF", str(failure.value))
    assert figure is not None, str(failure.value)
    assert float(figure.group(1)) == pytest.approx(681.7, abs=0.1)
    assert float(figure.group(2)) == pytest.approx(388.9, abs=0.1)


@pytest.mark.ngspice
def test_flow_inverter_netlist_passes_the_net_check(inverter):
    _, text, folder = inverter
    checks = check_capacitance(INVERTER, text, (folder / f"{INVERTER}.c.spice").read_text())
    assert {check.net for check in checks} == {"A", "Y", "VGND", "VPWR", "VPB", "VNB"}
    assert worst_net(checks).error <= 0.01
    assert y_substrate(text) == pytest.approx(96.10, abs=0.01)


@pytest.mark.ngspice
def test_netlist_as_written_carries_the_double_count(inverter, tmp_path):
    kit, _, folder = inverter
    output = extract_cell(kit, "inv_1", tmp_path / "inv_1.sp", restore=False)
    text = output.read_text()
    assert text.startswith(f"* {INVERTER}: Magic extraction, supply mode 'signal', source and "
                           "drain model, capacitance as written\n")

    # Y's own 96.10 aF plus its 292.80 aF of coupling, which stays as coupling too
    ext = read_ext((folder / f"{INVERTER}.ext").read_text())
    coupling = sum(value for pair, value in ext.couplings.items() if "Y" in pair)
    assert coupling == pytest.approx(292.8, abs=0.05)
    assert y_substrate(text) == pytest.approx(ext.nodes["Y"] + coupling, abs=0.05)
    assert y_substrate(text) == pytest.approx(388.9, abs=0.05)


@pytest.mark.ngspice
def test_derived_technology_lowers_the_drain_resistance(inverter, tmp_path):
    kit, text, _ = inverter
    twice = extract_cell(kit, "inv_1", tmp_path / "inv_1.sp", source_drain="twice").read_text()
    assert "source and drain twice, capacitance restored" in twice.splitlines()[0]
    model, kept = resistance_between(text, "Y.t1", "Y"), resistance_between(twice, "Y.t1", "Y")
    assert model < kept
