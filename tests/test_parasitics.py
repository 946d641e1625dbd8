# ---------------------------------------------------------------------------
# test_parasitics.py  Capacitance repair and per-net check on hand-made nets
# ---------------------------------------------------------------------------

import re
from collections import defaultdict

import pytest

from jeage.errors import ExtractionError, FlowError
from jeage.extract import check_capacitance
from jeage.kit import project_path
from jeage.netlist import read_subckt, spice_number
from jeage.parasitics import (NET_TOLERANCE, NetCheck, capacitance_problems, net_checks,
                              net_totals, read_ext, restore_capacitance, worst_net, written_af)

CASES     = project_path("tests", "cases")
SPLIT     = "parasitics_split"
RENAMED   = "parasitics_renamed"
SUBSTRATE = "VNB"


def case(file_name):
    return (CASES / file_name).read_text()


def net(node):
    return re.sub(r"\.[nt]\d+$", "", node).rstrip("#")


def capacitor_lines(text, name):
    """(first node, second node, value in aF) of every capacitor of NAME."""
    found = []
    for line in read_subckt(text, name).body:
        words = line.split()
        if words and words[0].startswith("C"):
            found.append((words[1], words[2], spice_number(words[3]) * 1e18))
    return found


def substrate_by_net(text, name):
    totals = defaultdict(float)
    for first, second, value in capacitor_lines(text, name):
        if second == SUBSTRATE:
            totals[net(first)] += value
        elif first == SUBSTRATE:
            totals[net(second)] += value
    return dict(totals)


def coupling_by_pair(text, name):
    totals = defaultdict(float)
    for first, second, value in capacitor_lines(text, name):
        if SUBSTRATE not in (first, second):
            totals[tuple(sorted((net(first), net(second))))] += value
    return dict(totals)


@pytest.fixture
def split():
    ext = read_ext(case(f"{SPLIT}.ext"), f"{SPLIT}.ext")
    raw = case(f"{SPLIT}.spice")
    return ext, raw, restore_capacitance(raw, SPLIT, ext)


# ---------------------------------------------------------------------------
# Reading the .ext file
# ---------------------------------------------------------------------------

def test_ext_file_read_in_attofarads():
    ext = read_ext(case(f"{SPLIT}.ext"))
    assert ext.substrate == "VNB"
    assert ext.nodes == pytest.approx({"VGND": 40.2174, "Y": 20.4172, "A": 25.0031,
                                       "a_50_60": 15.3348})
    assert ext.couplings == pytest.approx({("A", "Y"): 30.0447, ("VGND", "Y"): 10.1286,
                                           ("A", "a_50_60"): 8.2219,
                                           ("VGND", "a_50_60"): 12.0095,
                                           ("A", "VGND"): 0.6131})


def test_cap_lines_of_one_pair_are_summed():
    ext = read_ext(case(f"{SPLIT}.ext") + 'cap "Y" "A" 1.5\n')
    assert ext.couplings[("A", "Y")] == pytest.approx(31.5447)


@pytest.mark.parametrize("line, garbled", [
    ('node "Y" 106 20.4172 164 289 li 0 0 0 0', 'node "Y" 106 twenty 164 289 li 0 0 0 0'),
    ('node "Y" 106 20.4172 164 289 li 0 0 0 0', 'node "Y" 106'),
    ('cap "A" "Y" 30.0447',                     'cap "A" "Y"'),
    ('cap "A" "Y" 30.0447',                     'cap "A" "Y" 30.04e'),
    ('cap "A" "Y" 30.0447',                     'cap "A "Y" 30.0447'),
])
def test_garbled_line_fails_naming_the_line(line, garbled):
    text = case(f"{SPLIT}.ext").replace(line, garbled)
    number = text.splitlines().index(garbled) + 1
    with pytest.raises(ExtractionError,
                       match=rf"split\.ext: line {number} cannot be read: '{re.escape(garbled)}'"):
        read_ext(text, "split.ext")


def test_ext_without_substrate_line_fails():
    text = "\n".join(line for line in case(f"{SPLIT}.ext").splitlines()
                     if not line.startswith("substrate"))
    with pytest.raises(ExtractionError, match="split.ext: no substrate line"):
        read_ext(text, "split.ext")


def test_ext_without_a_scale_line_fails():
    text = "\n".join(line for line in case(f"{SPLIT}.ext").splitlines()
                     if not line.startswith("scale"))
    with pytest.raises(ExtractionError, match="comes before the scale line"):
        read_ext(text, "split.ext")


def test_capacitance_follows_the_scale_line():
    plain = read_ext(case(f"{SPLIT}.ext"))
    doubled = read_ext(case(f"{SPLIT}.ext").replace("scale 1000 1 500000", "scale 1000 2 500000"))
    assert doubled.nodes["Y"] == pytest.approx(2 * plain.nodes["Y"])
    assert doubled.couplings == {pair: pytest.approx(2 * value)
                                 for pair, value in plain.couplings.items()}


def test_ext_coupling_of_a_net_without_a_node_line_fails():
    with pytest.raises(ExtractionError, match="couplings of a_90_90, which no node line names"):
        read_ext(case(f"{SPLIT}.ext") + 'cap "a_90_90#" "Y" 2.5\n', "split.ext")


def test_ext_without_node_lines_fails():
    text = "\n".join(line for line in case(f"{SPLIT}.ext").splitlines()
                     if not line.startswith("node"))
    with pytest.raises(ExtractionError, match="split.ext: no node lines"):
        read_ext(text, "split.ext")


def test_written_af_below_and_at_one_attofarad():
    assert written_af(0.9999) == 0.0
    assert written_af(1.0) == 1.0
    assert written_af(1.004) == 1.0
    assert written_af(30.0447) == 30.04


# ---------------------------------------------------------------------------
# Repair of the hand-made split netlist
# ---------------------------------------------------------------------------

def test_restored_substrate_of_each_net_is_its_ext_value(split):
    ext, _, restored = split
    substrate = substrate_by_net(restored, SPLIT)
    assert set(substrate) == set(ext.nodes)
    for name, value in ext.nodes.items():
        assert substrate[name] == pytest.approx(written_af(value), rel=1e-5), name


def test_restored_couplings_are_the_ext_values(split):
    ext, _, restored = split
    coupling = coupling_by_pair(restored, SPLIT)

    # The 0.61 aF of A to VGND is written as 0, so no capacitor carries it
    assert set(coupling) == {pair for pair, value in ext.couplings.items() if value >= 1.0}
    for pair, value in coupling.items():
        assert value == pytest.approx(written_af(ext.couplings[pair]), rel=1e-5), pair


def test_restored_net_totals_match_the_capacitance_only_netlist(split):
    _, _, restored = split
    reference = net_totals(case(f"{SPLIT}.c.spice"), SPLIT, "capacitance-only extraction")
    assert reference == pytest.approx({"Y": 60.59, "a_50_60": 35.56, "A": 63.26, "VGND": 62.36,
                                       "VNB": 100.97})
    assert net_totals(restored, SPLIT, "restored") == pytest.approx(reference, rel=1e-5)
    checks = check_capacitance(SPLIT, restored, case(f"{SPLIT}.c.spice"))
    assert worst_net(checks).error < 1e-5


def test_netlist_as_written_fails_the_net_check(split):
    _, raw, _ = split
    with pytest.raises(ExtractionError) as failure:
        check_capacitance(SPLIT, raw, case(f"{SPLIT}.c.spice"))
    message = str(failure.value)
    assert "Y 100.76 aF against 60.59 aF" in message
    assert "a_50_60 20.23 aF against 35.56 aF" in message


def test_substrate_spread_in_the_netlists_proportions(split):
    _, _, restored = split
    lines = {(first, second): value for first, second, value in capacitor_lines(restored, SPLIT)}
    assert lines[("Y.t0", SUBSTRATE)] == pytest.approx(20.42 * 25.0 / 60.59, rel=1e-5)
    assert lines[("a_50_60.n0", SUBSTRATE)] == pytest.approx(15.33 * 9.08 / 20.23, rel=1e-5)

    # Dropped couplings go from the renamed net's pieces to the partner's own node
    assert lines[("a_50_60.t0", "A")] == pytest.approx(8.22 * 6.12 / 20.23, rel=1e-5)
    assert lines[("a_50_60.t1", "VGND")] == pytest.approx(12.01 * 5.03 / 20.23, rel=1e-5)


def test_restore_keeps_devices_resistors_and_header(split):
    _, raw, restored = split
    before, after = read_subckt(raw, SPLIT), read_subckt(restored, SPLIT)
    assert after.ports == before.ports
    assert ([line for line in after.body if not line.startswith("C")]
            == [line for line in before.body if not line.startswith("C")])
    assert restored.startswith(raw[:raw.index(".subckt")])


# ---------------------------------------------------------------------------
# Repair failures
# ---------------------------------------------------------------------------

def test_negative_capacitor_fails(split):
    ext, raw, _ = split
    with pytest.raises(ExtractionError, match="negative capacitor on A and VNB"):
        restore_capacitance(raw.replace("C4 A VNB 0.025f", "C4 A VNB -0.025f"), SPLIT, ext)


def test_capacitor_between_pieces_of_one_net_fails(split):
    ext, raw, _ = split
    text = raw.replace(".ends", "C11 Y.t0 Y.n0 0.002f\n.ends")
    with pytest.raises(ExtractionError, match="capacitor between two pieces of net Y"):
        restore_capacitance(text, SPLIT, ext)


def test_coupling_missing_from_the_ext_file_fails(split):
    ext, raw, _ = split
    text = raw.replace(".ends", "C11 Y.t0 a_50_60.t1 0.002f\n.ends")
    with pytest.raises(ExtractionError, match="coupling of Y and a_50_60 is not in the .ext file"):
        restore_capacitance(text, SPLIT, ext)


def test_ext_net_without_a_node_in_the_netlist_fails():
    ext = read_ext(case(f"{SPLIT}.ext") + 'node "a_70_80#" 20 3.25 70 80 p 0 0\n')
    with pytest.raises(ExtractionError, match="ext net a_70_80 has no node in the netlist"):
        restore_capacitance(case(f"{SPLIT}.spice"), SPLIT, ext)


def test_ext_coupling_without_a_node_in_the_netlist_fails():
    ext = read_ext(case(f"{SPLIT}.ext") + 'node "a_70_80#" 20 0.25 70 80 p 0 0\n'
                   + 'cap "a_70_80#" "Y" 2.5\n')
    with pytest.raises(ExtractionError, match="ext net a_70_80 has no node in the netlist"):
        restore_capacitance(case(f"{SPLIT}.spice"), SPLIT, ext)


def test_ext_net_under_one_attofarad_without_a_node_is_passed_over():
    ext = read_ext(case(f"{SPLIT}.ext") + 'node "a_70_80#" 20 0.25 70 80 p 0 0\n')
    restored = restore_capacitance(case(f"{SPLIT}.spice"), SPLIT, ext)
    assert "a_70_80" not in restored


def test_ext_coupling_to_the_substrate_fails():
    ext = read_ext(case(f"{SPLIT}.ext") + 'cap "VNB" "Y" 2.5\n')
    with pytest.raises(ExtractionError, match="ext coupling to the substrate VNB"):
        restore_capacitance(case(f"{SPLIT}.spice"), SPLIT, ext)


@pytest.mark.parametrize("shares, representative", [
    (("0.002f", "0.005f"), "a_30_40.t1"),
    (("0.005f", "0.002f"), "a_30_40.t0"),
])
def test_coupling_of_renamed_nets_goes_to_the_largest_piece(shares, representative):
    text = (case(f"{RENAMED}.spice")
            .replace("C2 a_30_40.t0 VNB 0.002f", f"C2 a_30_40.t0 VNB {shares[0]}")
            .replace("C3 a_30_40.t1 VNB 0.005f", f"C3 a_30_40.t1 VNB {shares[1]}"))
    restored = restore_capacitance(text, RENAMED, read_ext(case(f"{RENAMED}.ext")))
    between = [(first, second, value) for first, second, value in capacitor_lines(restored, RENAMED)
               if {net(first), net(second)} == {"a_10_20", "a_30_40"}]
    assert len(between) == 1
    assert set(between[0][:2]) == {"a_10_20.t0", representative}
    assert between[0][2] == pytest.approx(4.0)


# ---------------------------------------------------------------------------
# Per-net check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("resistive", [101.0101, 98.9899])
def test_net_just_past_one_percent_fails(resistive):
    checks = net_checks({"A": 50.0, "Y": resistive}, {"A": 50.0, "Y": 100.0})
    assert capacitance_problems(checks) == [f"Y {resistive:.2f} aF against 100.00 aF (1.01 %)"]


@pytest.mark.parametrize("resistive", [100.99, 99.01])
def test_net_just_inside_one_percent_passes(resistive):
    checks = net_checks({"A": 50.0, "Y": resistive}, {"A": 50.0, "Y": 100.0})
    assert capacitance_problems(checks) == []
    assert worst_net(checks).error == pytest.approx(0.0099)
    assert worst_net(checks).error <= NET_TOLERANCE


def test_net_missing_from_the_resistance_side_fails():
    with pytest.raises(ExtractionError, match="a_50_60 is missing from the resistance extraction"):
        net_checks({"Y": 60.0}, {"Y": 60.0, "a_50_60": 35.0})


def test_net_missing_from_the_capacitance_only_side_fails():
    with pytest.raises(ExtractionError,
                       match="a_50_60 is missing from the capacitance-only extraction"):
        net_checks({"Y": 60.0, "a_50_60": 35.0}, {"Y": 60.0})


def test_net_missing_from_a_netlist_fails_the_check(split):
    _, _, restored = split
    reference = case(f"{SPLIT}.c.spice").replace(".ends", "C9 B VNB 0.002f\n.ends")
    with pytest.raises(ExtractionError, match="B is missing from the resistance extraction"):
        check_capacitance(SPLIT, restored, reference)


def test_zero_reference_with_zero_and_with_charge():
    empty = NetCheck("a_90_10", 0.0, 0.0)
    charged = NetCheck("a_90_10", 0.5, 0.0)
    assert empty.error == 0.0
    assert charged.error == float("inf")
    assert capacitance_problems([empty]) == []
    assert capacitance_problems([charged]) == ["a_90_10 0.50 aF against 0.00 aF (inf %)"]


@pytest.mark.parametrize("errors, worst", [
    ({"A": 103.0, "Y": 101.0}, "A"),
    ({"A": 101.0, "Y": 103.0}, "Y"),
])
def test_worst_net_is_the_largest_error_in_either_order(errors, worst):
    checks = [NetCheck(name, value, 100.0) for name, value in errors.items()]
    assert worst_net(checks).net == worst
    assert worst_net(list(reversed(checks))).net == worst


def test_worst_net_of_no_nets_fails():
    with pytest.raises(ExtractionError, match="no nets to compare"):
        worst_net([])


# ---------------------------------------------------------------------------
# Unreadable netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line, damaged", [
    ("C4 A VNB 0.025f",  "C4 A VNB 0.0x25f"),
    ("C4 A VNB 0.025f",  "C4 A VNB"),
    ("R0 Y.n0 Y.t0 12.5", "L0 Y.n0 Y.t0 1n"),
])
def test_unreadable_netlist_line_fails(split, line, damaged):
    ext, raw, _ = split
    text = raw.replace(line, damaged)
    with pytest.raises(FlowError):
        restore_capacitance(text, SPLIT, ext)
    with pytest.raises(FlowError):
        net_totals(text, SPLIT, "resistance extraction")


def test_capacitor_between_pieces_fails_the_net_totals():
    text = case(f"{SPLIT}.spice").replace(".ends", "C11 Y Y.t0 0.002f\n.ends")
    with pytest.raises(ExtractionError, match="capacitor between two pieces of net Y"):
        net_totals(text, SPLIT, "resistance extraction")
