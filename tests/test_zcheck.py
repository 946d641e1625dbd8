# ---------------------------------------------------------------------------
# test_zcheck.py  Stand-in check of the ebufn_4 Z tables
# ---------------------------------------------------------------------------

import pytest

from jeage.errors import FlowError
from jeage.zcheck import (ARCS, arc_figures, check_loads, check_units, compare, opensta_figures,
                          passed, read_dcalc, read_report, z_entries)

Z_PF = 0.0094

SECTION = """\
{words}
P = 1.00000000 V = 1.79999995 T = 25.00000000
------- input_net_transition = 0.01000000
|       total_output_net_capacitance = {lookup}
|        0.00990930     0.01568570
v      --------------------
0.01000000 | 0.08703610     0.11387500
Table value = {delay}
PVT scale factor = 1.00000000
Delay = {delay}

------- input_net_transition = 0.01000000
|       total_output_net_capacitance = {lookup}
Table value = {slew}
PVT scale factor = 1.00000000
Slew = {slew}
Driver waveform slew = {slew}

.............................................
"""


def report(delay="0.10000000", slew="0.05000000", lookup="0.00990000", skip=None):
    return "".join(SECTION.format(words=" ".join(words[:2]) + " -> " + " ".join(words[2:]),
                                  delay=delay, slew=slew, lookup=lookup)
                   for words, _, _ in ARCS if words != skip)


# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------

def test_loads_by_hand():
    loads = check_loads([0.0099, 0.0157, 0.0341, 0.0849, 0.2249], Z_PF)
    assert loads == pytest.approx([0.0005, 0.5 * (0.0341 + 0.0849) - Z_PF, 0.2249 - Z_PF])


def test_middle_of_an_even_index():
    loads = check_loads([0.01, 0.02, 0.04, 0.08], 0.0095)
    assert loads[1] == pytest.approx(0.5 * (0.02 + 0.04) - 0.0095)


def test_first_point_below_z_is_an_error():
    with pytest.raises(FlowError, match="lies below Z"):
        check_loads([0.009, 0.02], Z_PF)


def test_index_that_does_not_rise_is_an_error():
    with pytest.raises(FlowError, match="not rising"):
        check_loads([0.02, 0.01], Z_PF)


def measurement(second_index=None, own=Z_PF):
    index = [0.0099, 0.0157, 0.0341]
    arcs = [{"pin": "Z", "timing_type": "combinational", "kit_index_2": index,
             "pin_capacitance": own},
            {"pin": "Z", "timing_type": "three_state_enable",
             "kit_index_2": second_index or index, "pin_capacitance": Z_PF}]
    return {"cell": "ebufn_4", "pins": {"Z": {"capacitance": Z_PF}}, "arcs": arcs}


def test_entries_of_a_measurement():
    assert z_entries(measurement()) == ([0.0099, 0.0157, 0.0341], Z_PF)


@pytest.mark.parametrize("changed", [{"second_index": [0.0057, 0.0157]}, {"own": 0.0}])
def test_arcs_on_another_index_or_capacitance_are_an_error(changed):
    with pytest.raises(FlowError, match="not built on one load index"):
        z_entries(measurement(**changed))


def test_measurement_without_z_capacitance_is_an_error():
    found = measurement()
    del found["pins"]["Z"]["capacitance"]
    with pytest.raises(FlowError, match="no capacitance of Z"):
        z_entries(found)


# ---------------------------------------------------------------------------
# Reading report_dcalc
# ---------------------------------------------------------------------------

def test_report_gives_each_arc():
    figures = arc_figures(read_dcalc(report(), "sta.log"), "sta.log")
    assert set(figures) == {words for words, _, _ in ARCS}
    assert figures[("TE_B", "v", "Z", "Z1")] == {"delay": 0.1, "slew": 0.05, "lookup": 0.0099}


def test_line_that_does_not_parse_is_an_error():
    with pytest.raises(FlowError, match="line 10: cannot read a number from 'Delay = 0.1x'"):
        read_dcalc(report(delay="0.1x"), "sta.log")
    with pytest.raises(FlowError, match="cannot read a number"):
        read_dcalc(report(lookup="nan pF"), "sta.log")


def test_value_outside_a_section_is_an_error():
    with pytest.raises(FlowError, match="outside an arc section"):
        read_dcalc("Delay = 0.1\n", "sta.log")


def test_missing_section_is_an_error():
    found = read_dcalc(report(skip=("TE_B", "v", "Z", "Z0")), "sta.log")
    with pytest.raises(FlowError, match="no 'TE_B v Z Z0' section"):
        arc_figures(found, "sta.log")


def test_section_without_its_slew_is_an_error():
    text = report().replace("Slew = 0.05000000\n", "", 1)
    with pytest.raises(FlowError, match="gives no slew"):
        arc_figures(read_dcalc(text, "sta.log"), "sta.log")


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="OpenSTA report .*absent.log not found"):
        read_report(tmp_path / "absent.log")


def test_missing_liberty_or_opensta_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="absent.lib not found"):
        opensta_figures(tmp_path / "absent.lib", 0.0005, 0.01, tmp_path)
    liberty = tmp_path / "cell.lib"
    liberty.write_text('library (x) { time_unit : "1ns"; capacitive_load_unit (1, pf); }')
    with pytest.raises(FlowError, match="no_such_sta"):
        opensta_figures(liberty, 0.0005, 0.01, tmp_path, executable="no_such_sta")


@pytest.mark.parametrize("units", ['time_unit : "1ps"; capacitive_load_unit (1, pf);',
                                   'time_unit : "1ns"; capacitive_load_unit (1, ff);'])
def test_liberty_in_other_units_is_an_error(tmp_path, units):
    liberty = tmp_path / "cell.lib"
    liberty.write_text(f"library (x) {{ {units} }}")
    with pytest.raises(FlowError, match="unit is another"):
        check_units(liberty)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def simulated(delay=0.100, slew=0.050):
    return {(kind, edge): [{"delay": delay, "slew": slew}] for _, kind, edge in ARCS}


def opensta(delay=0.100, slew=0.050, lookup=0.0005 + Z_PF):
    return [{words: {"delay": delay, "slew": slew, "lookup": lookup} for words, _, _ in ARCS}]


def test_point_just_inside_the_bound_passes():
    rows, worst = compare([0.0005], Z_PF, opensta(delay=0.100 * 1.0499), simulated())
    assert worst["figure"] == "delay"
    assert worst["share"] == pytest.approx(0.998, abs=1e-3)
    assert passed({"worst": worst})
    assert len(rows) == 2 * len(ARCS)


def test_point_just_past_the_bound_misses():
    _, worst = compare([0.0005], Z_PF, opensta(delay=0.100 * 1.0501), simulated())
    assert worst["share"] == pytest.approx(1.002, abs=1e-3)
    assert not passed({"worst": worst})


def test_two_picosecond_floor_on_a_short_slew():
    _, worst = compare([0.0005], Z_PF, opensta(slew=0.0121), simulated(slew=0.010))
    assert worst["figure"] == "slew"
    assert worst["share"] == pytest.approx(1.05)


@pytest.mark.parametrize("order", [(0.103, 0.0512), (0.1012, 0.0524)])
def test_worst_is_the_largest_share_in_either_order(order):
    delay, slew = order
    _, worst = compare([0.0005], Z_PF, opensta(delay=delay, slew=slew), simulated())
    expected = "delay" if abs(delay - 0.1) / 0.005 > abs(slew - 0.05) / 0.0025 else "slew"
    assert worst["figure"] == expected


def test_lookup_off_the_set_load_plus_z_is_an_error():
    with pytest.raises(FlowError, match="not at that plus Z's"):
        compare([0.0005], Z_PF, opensta(lookup=0.0005), simulated())
