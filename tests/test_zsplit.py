# ---------------------------------------------------------------------------
# test_zsplit.py  Parts of the disabled Z capacitance of ebufn_4
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from jeage.errors import FlowError, KitError, NetlistError
from jeage.netlist import read_subckt
from jeage.zsplit import (HAND_AGREEMENT, PARTS, REPEAT_TOLERANCE, VARIANTS, agreement,
                          at_temperature, behind_nets, check_repeat, depletion_charge,
                          device_line, evaluate, hand_calculation, junction_terms, largest_words,
                          measure_split, model_cards, output_capacitors, output_junctions,
                          output_models, parts, read_library, reference_job, select_card,
                          swing_figures, variants, wire_sums, within, without_capacitors,
                          without_devices, write_variant, z_split_report, zeroed_junctions)

CASES    = Path(__file__).parent / "cases"
CELL     = CASES / "zsplit_cell.sp"
GARBLED  = CASES / "zsplit_garbled.sp"
JUNCTION = CASES / "zsplit_junction.sp"
MODELS   = CASES / "zsplit_models.lib"
NAME     = "sky130_fd_sc_hd__ebufn_4"
PMOS     = "sky130_fd_pr__pfet_01v8_hvt"
NMOS     = "sky130_fd_pr__nfet_01v8"
SUPPLIES = ["VPWR", "VPB", "VGND", "VNB"]
CORNER   = {"name": "tt", "vdd": 1.8, "temp": 25, "section": "tt", "models": "models.lib"}
PORTS    = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]

# Closed-form figures for X0 of zsplit_junction.sp (ad 1 um2, pd 3 um, w 1 um) on bin 1
# over 15 V, where pb = 1 makes 16 ** 0.5 = 4 and 16 ** 0.25 = 2:
#   area      C0 = 1e-3 F/m2 x 1 um2       = 1.0 fF, Q = 1.0 x 1 / 0.5  x (4 - 1) = 6.0 fC
#   sidewall  C0 = 1e-10 F/m x (3 - 1) um  = 0.2 fF, Q = 0.2 x 1 / 0.5  x (4 - 1) = 1.2 fC
#   gate edge C0 = 2e-10 F/m x 1 um        = 0.2 fF, Q = 0.2 x 1 / 0.25 x (2 - 1) = 0.8 fC
SWING        = 15.0
AREA_FF      = 6.0 / 15
SIDEWALL_FF  = 1.2 / 15
GATE_EDGE_FF = 0.8 / 15
RAILS        = {"VPWR": SWING, "VPB": SWING, "VGND": 0.0, "VNB": 0.0}


def cell():
    return read_subckt(CELL.read_text(), NAME, str(CELL))


def device(subckt, name):
    return next(device_line(line, subckt.name) for line in subckt.body
                if line.split()[0] == name)


def names(subckt):
    return {line.split()[0] for line in subckt.body}


@pytest.fixture(scope="module")
def library():
    return read_library(MODELS, "tt", CASES)


# ---------------------------------------------------------------------------
# Netlist variants
# ---------------------------------------------------------------------------

def test_capacitors_on_z_pieces_go_and_the_others_stay():
    kept = without_capacitors(cell())
    assert {"C0", "C1", "C2"}.isdisjoint(names(kept))
    assert {"C3", "C4", "R0", "R1", "X0"} <= names(kept)


def test_removed_capacitors_are_sorted_by_their_other_net():
    rows = {row["name"]: row for row in output_capacitors(cell(), SUPPLIES)}
    assert sorted(rows) == ["C0", "C1", "C2"]
    assert (rows["C0"]["other"], rows["C0"]["kind"]) == ("VGND", "supply")
    assert (rows["C1"]["other"], rows["C1"]["kind"]) == ("P1", "coupling")
    assert (rows["C2"]["other"], rows["C2"]["kind"]) == ("VNB", "supply")
    sums = wire_sums(list(rows.values()), behind_nets(cell()))
    assert sums["kinds"]["supply"] == pytest.approx(0.05)
    assert sums["kinds"]["coupling"] == pytest.approx(0.1)
    assert sums["behind"] == ["N1", "P1"]
    assert sums["behind_ff"] == pytest.approx(0.1)


def test_drain_on_z_is_zeroed_on_the_drain_side():
    zeroed = device(zeroed_junctions(cell(), PMOS), "X0")
    assert (zeroed.value("ad"), zeroed.value("pd")) == (0, 0)
    assert (zeroed.value("as"), zeroed.value("ps")) == (0.28, 2.56)


def test_source_on_z_is_zeroed_on_the_source_side():
    zeroed = device(zeroed_junctions(cell(), PMOS), "X1")
    assert (zeroed.value("as"), zeroed.value("ps")) == (0, 0)
    assert (zeroed.value("ad"), zeroed.value("pd")) == (0.28, 2.56)


def test_zeroing_one_model_leaves_the_other():
    zeroed = zeroed_junctions(cell(), PMOS)
    assert device(zeroed, "X2").value("ad") == 0.08775
    assert device(zeroed, "X3").value("as") == 0.08775
    assert device(zeroed, "X4").value("ad") == 0.26


def test_devices_on_z_are_removed_and_the_others_kept():
    removed = without_devices(cell(), NMOS)
    assert {"X2", "X3"}.isdisjoint(names(removed))
    assert {"X0", "X1", "X5", "X6", "X9"} <= names(removed)


def test_variants_follow_one_another():
    steps = variants(cell(), output_models(cell()))
    assert list(steps) == [name for name, _ in VARIANTS]
    last = steps["no_nmos"]
    assert {"C0", "X0", "X1", "X2", "X3"}.isdisjoint(names(last))
    assert device(steps["no_nmos_junction"], "X3").value("as") == 0
    assert device(steps["no_nmos_junction"], "X0").value("ad") == 0


def test_written_variant_reads_back(tmp_path):
    subckt = without_capacitors(cell())
    path = write_variant(subckt, tmp_path / "copy.sp", "a test copy")
    again = read_subckt(path.read_text(), NAME, str(path))
    assert again.ports == subckt.ports
    assert again.body == subckt.body


def test_output_models_are_one_of_each():
    assert output_models(cell()) == {"pmos": PMOS, "nmos": NMOS}
    with pytest.raises(FlowError, match="0 pmos models"):
        output_models(without_devices(cell(), PMOS))


def test_garbled_device_line_fails():
    garbled = read_subckt(GARBLED.read_text(), NAME, str(GARBLED))
    with pytest.raises(NetlistError, match="3 nodes and model"):
        zeroed_junctions(garbled, NMOS)
    with pytest.raises(NetlistError, match="not a number"):
        device_line(f"X2 Z G N VNB {NMOS} ad=abc w=0.65 l=0.15", NAME)
    with pytest.raises(NetlistError, match="after its parameters"):
        device_line(f"X2 Z G N VNB {NMOS} ad=1 extra", NAME)


def test_device_without_its_z_side_area_fails():
    subckt = cell()
    subckt.body = [line.replace(" ad=0.135", "") for line in subckt.body]
    with pytest.raises(NetlistError, match="X0 gives no ad"):
        zeroed_junctions(subckt, PMOS)


# ---------------------------------------------------------------------------
# Simulated parts
# ---------------------------------------------------------------------------

def test_parts_step_down_the_variants_and_add_to_the_total():
    means = dict(zip((name for name, _ in VARIANTS), (9.0, 8.0, 7.5, 7.1, 1.1, 0.01)))
    figures = {name: {"1": {"mean_ff": value}} for name, value in means.items()}
    found = parts(figures, "1")
    assert found["wire"] == pytest.approx(1.0)
    assert found["pmos_junction"] == pytest.approx(0.5)
    assert found["pmos_devices"] == pytest.approx(6.0)
    assert found["left"] == pytest.approx(0.01)
    assert list(found) == [part for part, *_ in PARTS]
    assert sum(found.values()) == pytest.approx(9.0)


def test_swing_figures_take_the_charge_over_the_swing():
    found = swing_figures({"q_rise_1": -18e-15, "q_fall_1": 9e-15}, 1, 1.8)
    assert found["rise_ff"] == pytest.approx(10.0)
    assert found["fall_ff"] == pytest.approx(5.0)
    assert found["mean_ff"] == pytest.approx(7.5)


def test_reference_job_runs_at_the_reference_step(tmp_path):
    job = reference_job(0.01, tmp_path / "cell.sp", PORTS, CORNER, "no_wire", 1)
    assert "tran 1.0p" in job.deck and "tran 5.0p" not in job.deck
    assert job.expected == ["q_rise_1", "q_fall_1"]
    assert job.name.endswith("/no_wire/step_1ps")


@pytest.mark.parametrize("copy", [9.0 * (1 + 1.01 * REPEAT_TOLERANCE),
                                  9.0 * (1 - 1.01 * REPEAT_TOLERANCE)])
def test_copy_just_past_the_flow_fails(copy):
    with pytest.raises(FlowError, match="written copy"):
        check_repeat(copy, 9.0)


@pytest.mark.parametrize("copy", [9.0 * (1 + 0.99 * REPEAT_TOLERANCE),
                                  9.0 * (1 - 0.99 * REPEAT_TOLERANCE)])
def test_copy_just_within_the_flow_passes(copy):
    assert check_repeat(copy, 9.0) < REPEAT_TOLERANCE


def test_repeat_of_no_flow_figure_fails():
    with pytest.raises(FlowError, match="not positive"):
        check_repeat(9.0, 0.0)


@pytest.mark.parametrize("factor, inside", [(1 + 0.99 * HAND_AGREEMENT, True),
                                            (1 - 0.99 * HAND_AGREEMENT, True),
                                            (1 + 1.01 * HAND_AGREEMENT, False),
                                            (1 - 1.01 * HAND_AGREEMENT, False)])
def test_agreement_at_its_limit(factor, inside):
    assert agreement(0.4 * factor, 0.4)["within"] is inside


def test_agreement_with_no_simulated_part_fails():
    with pytest.raises(FlowError, match="nothing to compare"):
        agreement(0.4, 0.0)


def test_missing_netlist_is_named(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        measure_split(None, CORNER, tmp_path / "absent.sp", tmp_path)


# ---------------------------------------------------------------------------
# Model library
# ---------------------------------------------------------------------------

def test_library_follows_the_section_and_its_include(library):
    assert library.scale == pytest.approx(1e-6)
    assert evaluate("{cj_nominal}", library) == pytest.approx(1e-3)
    assert evaluate("half*4 - 2m", library) == pytest.approx(0.0)
    assert library.parameters["half"].line == 7


def test_other_section_is_not_read():
    assert evaluate("corner_factor", read_library(MODELS, "ss", CASES)) == 2.0


def test_parameter_defined_twice_differently_fails(library):
    with pytest.raises(KitError, match="twice is defined differently"):
        evaluate("twice", library)


def test_unknown_parameter_fails(library):
    with pytest.raises(KitError, match="not defined"):
        evaluate("{missing_name*2}", library)


def test_missing_section_and_file_fail(tmp_path):
    with pytest.raises(KitError, match="no .lib section ff"):
        read_library(MODELS, "ff", CASES)
    with pytest.raises(KitError, match="not found"):
        read_library(tmp_path / "absent.lib", "tt")


@pytest.mark.parametrize("length, card", [(0.5e-6, "test_model.1"), (1e-6, "test_model.2"),
                                          (1e-5, "test_model.3"), (1e-4, "test_model.3")])
def test_bin_holds_its_lower_limit_and_not_its_upper(library, length, card):
    assert select_card(model_cards(library, "test_nfet"), length, 1e-6, library).name == card


def test_size_outside_every_bin_fails(library):
    with pytest.raises(KitError, match="no bin"):
        select_card(model_cards(library, "test_nfet"), 2e-4, 1e-6, library)


def test_boundaries_of_one_bin():
    assert within(1.0, 1.0, 2.0) and not within(2.0, 1.0, 2.0)
    assert within(2.0, 1.0, 2.0, closed=True) and not within(2.1, 1.0, 2.0, closed=True)


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

def junction_subckt(name):
    return read_subckt(JUNCTION.read_text(), name, str(JUNCTION))


def test_depletion_charge_by_hand():
    assert depletion_charge(1.0, 1.0, 0.5, 15.0) == pytest.approx(6.0)
    assert depletion_charge(0.2, 1.0, 0.75, 15.0) == pytest.approx(0.8)
    assert depletion_charge(1.0, 1.0, 0.5, 0.0) == 0.0


def test_forward_bias_and_unit_grading_fail():
    with pytest.raises(FlowError, match="forward"):
        depletion_charge(1.0, 1.0, 0.5, -0.1)
    with pytest.raises(FlowError, match="no depletion charge"):
        depletion_charge(1.0, 1.0, 1.0, 1.0)


def test_nmos_junction_against_the_worked_value(library):
    hand = hand_calculation(library, junction_subckt("junction_cell"), "test_nfet", RAILS,
                            SWING, 30, net="Z")
    assert hand["card"]["card"] == "test_model.1"
    assert hand["terms"]["area"]["mean_ff"] == pytest.approx(AREA_FF)
    assert hand["terms"]["sidewall"]["mean_ff"] == pytest.approx(SIDEWALL_FF)
    assert hand["terms"]["gate edge"]["mean_ff"] == pytest.approx(GATE_EDGE_FF)
    assert hand["zeroed_ff"] == pytest.approx(AREA_FF + SIDEWALL_FF)
    assert hand["card"]["globals"]["cj_nominal"]["where"] == "zsplit_models_cards.spice:6"


def test_pmos_junction_sees_the_net_against_its_bulk(library):
    junctions = output_junctions(junction_subckt("junction_cell"), "test_nfet", "Z")
    for junction in junctions:
        junction.bulk = "VPB"
    values = {"cj": 1e-3, "mj": 0.5, "pb": 1.0, "cjsw": 1e-10, "mjsw": 0.5, "pbsw": 1.0,
              "cjswg": 2e-10, "mjswg": 0.75, "pbswg": 1.0, "permod": 1, "xw": 0.0, "dwj": 0.0}
    terms = junction_terms(junctions, values, 1e-6, RAILS, True, SWING)
    assert terms["area"]["mean_ff"] == pytest.approx(AREA_FF)
    with pytest.raises(FlowError, match="forward"):
        junction_terms(junctions, values, 1e-6, RAILS, False, SWING)
    with pytest.raises(FlowError, match="not a rail"):
        junction_terms(junctions, values, 1e-6, {"VPWR": SWING}, True, SWING)


def test_temperature_moves_cj_and_pb_from_tnom():
    values = {"tnom": 30.0, "cj": 1e-3, "cjsw": 1e-10, "cjswg": 2e-10, "pb": 1.0, "pbsw": 1.0,
              "pbswg": 1.0, "tcj": 1e-3, "tcjsw": 0.0, "tcjswg": 0.0, "tpb": 1e-3,
              "tpbsw": 0.0, "tpbswg": 0.0}
    moved = at_temperature(values, 25.0)
    assert moved["cj"] == pytest.approx(0.995e-3)
    assert moved["pb"] == pytest.approx(1.005)
    assert moved["cjswg"] == values["cjswg"]


def test_missing_model_parameter_fails(library):
    with pytest.raises(KitError, match="gives none of mjswgd, mjswgs, mjswg"):
        hand_calculation(library, junction_subckt("junction_lacking"), "test_nfet", RAILS,
                         SWING, 25, net="Z")


def test_device_in_no_bin_fails(library):
    with pytest.raises(KitError, match="no bin"):
        hand_calculation(library, junction_subckt("junction_unbinned"), "test_nfet", RAILS,
                         SWING, 25, net="Z")


# ---------------------------------------------------------------------------
# Simulated split of the small output
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_parts_add_to_the_total(tmp_path):
    from jeage.kit import Kit, load_corner

    kit = Kit.load()
    corner = load_corner(kit, "tt")
    data = measure_split(kit, corner, CELL, tmp_path / "split", 2, tmp_path / "build")
    level = str(data["level"])
    total = data["variants"]["full"][level]["mean_ff"]
    assert sum(data["parts"][level].values()) == pytest.approx(total, rel=1e-9)
    assert data["sum_ff"][level] == pytest.approx(data["flow_ff"][level], rel=REPEAT_TOLERANCE)
    assert abs(data["parts"][level]["left"]) < 1e-3
    assert data["parts"][level]["wire"] > 0
    for kind in ("pmos", "nmos"):
        assert data["parts"][level][f"{kind}_junction"] > 0
        assert abs(data["hand"][kind]["reference_agreement"]["gap"]) < 0.01

    report = z_split_report(data, tmp_path / "z_capacitance.md", "make z-capacitance")
    text = report.read_text()
    for number in range(1, 6):
        assert f"\n## {number} " in text
    assert "`make z-capacitance`" in text


# ---------------------------------------------------------------------------
# Report words
# ---------------------------------------------------------------------------

def split_data(high, low, kit_ff=5.2):
    """Parts at A high and low as measure_split gives them, with the total as their sum."""
    full = {level: {"mean_ff": sum(values.values())} for level, values in
            (("1", high), ("0", low))}
    return {"level": 1, "parts": {"1": high, "0": low}, "variants": {"full": full},
            "kit_ff": kit_ff}


def stack(wire, pmos, nmos):
    return {"wire": wire, "pmos_junction": 0.4, "nmos_junction": 0.4, "pmos_devices": pmos,
            "nmos_devices": nmos, "left": 0.0}


def test_largest_part_is_the_conducting_stack():
    words = largest_words(split_data(stack(0.9, 6.7, 1.0), stack(1.1, 1.0, 5.7)))
    assert "stack that conducts with A high, 6.700 fF" in words
    assert "with A low, at 5.700 fF" in words
    assert "lies within the range from the total without this part, 2.700 fF" in words


def test_largest_part_other_than_the_stack_is_named_plainly():
    words = largest_words(split_data(stack(6.7, 0.9, 1.0), stack(5.7, 1.1, 1.0)))
    assert words == "The largest part is the extracted wire, every capacitor on a Z node, 6.700 fF."


def test_kit_figure_outside_the_range_is_said():
    words = largest_words(split_data(stack(0.9, 6.7, 1.0), stack(1.1, 1.0, 5.7), kit_ff=2.0))
    assert "lies outside the range" in words
