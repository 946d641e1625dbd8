# ---------------------------------------------------------------------------
# test_extract.py  Magic extraction against the kit schematic
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import ExtractionError, KitError
from jeage.extract import check_devices, extract_cell
from jeage.kit import Kit, full_name
from jeage.netlist import read_subckt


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
