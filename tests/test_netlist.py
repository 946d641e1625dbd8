# ---------------------------------------------------------------------------
# test_netlist.py  SPICE numbers, subcircuits and device checks
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import NetlistError
from jeage.netlist import (compare_devices, device_summary, parse_subckts, read_subckt,
                           reorder_ports, spice_number)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
CELL = "sky130_fd_sc_hd__nand2_1"

NAND2 = f"""\
* hand-written nand2, one parallel pfet given as m=2
.subckt {CELL} A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB {PFET} w=1e+06u l=150000u m=2
X1 Y B VPWR VPB {PFET} w=1e+06u
+ l=150000u
X2 Y A net1 VNB {NFET} w=650000u l=150000u
X3 net1 B VGND VNB {NFET} w=0.65 l=0.15
.ends
"""


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

def test_number_with_micro_suffix():
    assert spice_number("650000u") == pytest.approx(0.65)


def test_plain_integer():
    assert spice_number("1") == 1.0


def test_plain_decimal():
    assert spice_number("0.15") == pytest.approx(0.15)


def test_exponent_and_suffix_together():
    assert spice_number("1e+06u") == pytest.approx(1.0)


def test_meg_is_not_milli():
    assert spice_number("2meg") == pytest.approx(2e6)


def test_garbled_number_raises():
    with pytest.raises(NetlistError, match=r"'1\.2\.3x' is not a SPICE number"):
        spice_number("1.2.3x")


# ---------------------------------------------------------------------------
# Subcircuits
# ---------------------------------------------------------------------------

def test_subckt_without_ends_raises():
    text = f".subckt {CELL} A B Y\nX0 Y A VGND VNB {NFET} w=1 l=0.15\n"
    with pytest.raises(NetlistError, match=f"{CELL} has no .ends"):
        parse_subckts(text, "garbled.sp")


def test_ends_without_subckt_raises():
    text = f"X0 Y A VGND VNB {NFET} w=1 l=0.15\n.ends\n"
    with pytest.raises(NetlistError, match=r"garbled\.sp: \.ends without \.subckt"):
        parse_subckts(text, "garbled.sp")


def test_netlist_without_subckt_raises():
    text = "* only a comment\nR1 a b 1k\n"
    with pytest.raises(NetlistError, match=r"garbled\.sp: no \.subckt found"):
        parse_subckts(text, "garbled.sp")


def test_ports_and_continuation_are_read():
    subckt = read_subckt(NAND2, CELL)
    assert subckt.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert any("l=150000u" in line and line.startswith("X1") for line in subckt.body)


# ---------------------------------------------------------------------------
# Device summaries
# ---------------------------------------------------------------------------

def summary(nfet_count=2, nfet_width=1.3, pfet_count=2, pfet_width=2.0):
    return {NFET: {"count": nfet_count, "width": nfet_width},
            PFET: {"count": pfet_count, "width": pfet_width}}


def test_device_summary_counts_multiplier():
    devices = device_summary(read_subckt(NAND2, CELL))

    assert set(devices) == {NFET, PFET}
    assert devices[NFET]["count"] == 2
    assert devices[NFET]["width"] == pytest.approx(1.3)
    assert devices[PFET]["count"] == 3
    assert devices[PFET]["width"] == pytest.approx(3.0)


def test_equal_summaries_agree():
    assert compare_devices(summary(), summary()) == []


def test_width_just_inside_tolerance_passes():
    assert compare_devices(summary(pfet_width=2.0 * 1.009), summary()) == []


def test_width_just_past_tolerance_fails():
    problems = compare_devices(summary(pfet_width=2.0 * 1.011), summary())
    assert len(problems) == 1
    assert problems[0].startswith(f"{PFET}: total width")


def test_narrow_width_past_tolerance_fails():
    problems = compare_devices(summary(nfet_width=1.3 * 0.989), summary())
    assert len(problems) == 1
    assert problems[0].startswith(f"{NFET}: total width")


def test_count_mismatch_fails():
    problems = compare_devices(summary(nfet_count=3), summary())
    assert problems == [f"{NFET}: 3 devices against 2"]


def test_model_in_one_summary_only_fails():
    extracted = summary()
    extracted["sky130_fd_pr__pfet_01v8"] = {"count": 1, "width": 1.0}
    problems = compare_devices(extracted, summary())
    assert problems == ["sky130_fd_pr__pfet_01v8: present in only one netlist"]


# ---------------------------------------------------------------------------
# Port order
# ---------------------------------------------------------------------------

def test_reorder_ports_rewrites_subckt_line():
    extracted = NAND2.replace(f".subckt {CELL} A B VGND VNB VPB VPWR Y",
                              f".subckt {CELL} Y VPWR VPB VNB VGND B A")
    schematic_order = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]

    text = reorder_ports(extracted, CELL, schematic_order)

    assert f".subckt {CELL} A B VGND VNB VPB VPWR Y\n" in text
    assert read_subckt(text, CELL).ports == schematic_order
    assert read_subckt(text, CELL).body == read_subckt(extracted, CELL).body


# Magic wraps the .subckt line near 80 columns; this header is its sdfbbp_1 output.
def test_reorder_ports_reads_continued_header():
    name = "sky130_fd_sc_hd__sdfbbp_1"
    extracted = (f".subckt {name} VGND VPWR VPB VNB CLK SCD SCE D SET_B RESET_B Q_N\n"
                 f"+ Q\n"
                 f"X0 Q a_1_1 VGND VNB {NFET} w=0.65 l=0.15\n"
                 f".ends\n")
    schematic_order = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B",
                       "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]

    text = reorder_ports(extracted, name, schematic_order)

    assert read_subckt(text, name).ports == schematic_order


def test_reorder_ports_rejects_other_port_set():
    with pytest.raises(NetlistError, match=f"{CELL}: ports .* differ from the schematic's"):
        reorder_ports(NAND2, CELL, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"])
