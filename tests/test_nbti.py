# ---------------------------------------------------------------------------
# test_nbti.py  Long-term NBTI shift, its rejected forms and coefficients
# ---------------------------------------------------------------------------

import dataclasses
import inspect
import math

import pytest

from jeage.errors import FlowError
from jeage.kit import age_seconds
from jeage.modeltables import ASSUMED_TOX_M, ASSUMED_VTH, PAPER_TEMP_C, PAPER_VDD
from jeage.nbti import (cycle_shift, oxide_capacitance, read_coefficients, shift,
                        squared_continuation, static_shift, stress_rate, stress_time_only)

COEFFICIENTS = read_coefficients()
ETA          = COEFFICIENTS.eta
DELTA        = COEFFICIENTS.delta_v
END          = 87600 * 3600.0
FRACTIONS    = (0.1, 0.5, 0.9, 0.99)

# sky130 pfet_01v8_hvt w=1 l=0.15 at 25 C: oxide of the model card and the
# constant-current threshold that ngspice gives (reports/idvg.md)
TOX          = 4.23e-9
VTH          = 0.897048


def kv():
    return stress_rate(COEFFICIENTS, TOX, VTH, 1.8, 0.0, 25.0)


# ---------------------------------------------------------------------------
# Properties of the implemented form
# ---------------------------------------------------------------------------

def test_shift_rises_with_the_stress_fraction():
    values = [shift(kv(), fraction, END, ETA, DELTA) for fraction in FRACTIONS]
    assert all(later > earlier for earlier, later in zip(values, values[1:])), values


@pytest.mark.parametrize("fraction", FRACTIONS + (0.01, 0.999))
def test_shift_never_exceeds_the_static_shift(fraction):
    for seconds in (1.0, 1e4, 1e8, END):
        assert shift(kv(), fraction, seconds, ETA, DELTA) <= static_shift(kv(), seconds, DELTA)


def test_shift_equals_the_static_shift_at_full_stress_and_is_zero_unstressed():
    assert shift(kv(), 1.0, END, ETA, DELTA) == pytest.approx(static_shift(kv(), END, DELTA),
                                                               rel=1e-12)
    assert shift(kv(), 0.0, END, ETA, DELTA) == 0.0
    assert shift(kv(), 0.5, 0.0, ETA, DELTA) == 0.0


def test_shift_takes_no_cycle_count_while_the_cycle_form_depends_on_it():
    assert list(inspect.signature(shift).parameters) == ["kv", "fraction", "seconds", "eta",
                                                         "delta_v"]
    coarse = cycle_shift(kv(), 0.5, END, 1024, ETA, DELTA)
    fine = cycle_shift(kv(), 0.5, END, 2048, ETA, DELTA)
    assert fine < 0.97 * coarse


def test_changing_eta_changes_the_shift():
    assert shift(kv(), 0.5, END, 2 * ETA, DELTA) < 0.9 * shift(kv(), 0.5, END, ETA, DELTA)


def test_one_point_against_a_hand_calculation():
    # Cox  = 3.9 * 8.8541878e-14 F/cm / 4.23e-7 cm      = 8.1633e-7 F/cm2
    # Eox  = (1.8 - 0.897048) V / 4.23e-7 cm            = 2.1346e6 V/cm
    # Kv   = 1.8e-3 * 4.23 * sqrt(8.1633e-7 * 0.902952) * exp(2.1346e6 / 2.0e6)
    #        * exp(-0.13 / (8.617333e-5 * 298.15))       = 1.2063e-7 V2/s0.5
    # dVth = sqrt(Kv) * (0.5 * 3.1536e8 s)^0.25 * (1 - sqrt(0.35 * 0.5)) + 5 mV
    #      = 3.4732e-4 * 112.06 * 0.58167 + 0.005        = 0.027639 V
    assert oxide_capacitance(TOX) == pytest.approx(8.1633e-7, rel=1e-4)
    assert kv() == pytest.approx(1.2063e-7, rel=1e-3)
    assert shift(kv(), 0.5, END, ETA, DELTA) == pytest.approx(0.027639, rel=1e-3)


# ---------------------------------------------------------------------------
# The paper's Table II, a comparison and not a calibration
# ---------------------------------------------------------------------------

def five_year_percent(unit):
    reading = dataclasses.replace(COEFFICIENTS, cox_unit=unit)
    rate = stress_rate(reading, ASSUMED_TOX_M, ASSUMED_VTH, PAPER_VDD, 0.0, PAPER_TEMP_C)
    return 100 * static_shift(rate, age_seconds("5 y"), DELTA) / ASSUMED_VTH


def test_only_the_f_per_cm2_reading_lies_within_a_factor_of_two_of_table_two():
    # Table II gives 22.7 % at 5 years for the inverter
    assert 22.7 / 2 < five_year_percent("F/cm2") < 22.7 * 2
    assert five_year_percent("F/m2") > 22.7 * 2
    assert five_year_percent("F/um2") < 22.7 / 2
    assert COEFFICIENTS.cox_unit == "F/cm2"


# ---------------------------------------------------------------------------
# Rejected forms
# ---------------------------------------------------------------------------

def test_squared_continuation_exceeds_static_above_its_crossing():
    crossing = 4 * ETA / (1 + 4 * ETA)
    static = static_shift(kv(), END, DELTA)
    assert squared_continuation(kv(), crossing - 0.01, END, ETA, DELTA) < static
    assert squared_continuation(kv(), crossing + 0.01, END, ETA, DELTA) > static


def test_cycle_form_falls_some_eight_percent_a_doubling():
    values = [cycle_shift(kv(), 0.5, END, n, ETA, 0.0) for n in (4096, 8192)]
    assert values[1] / values[0] == pytest.approx(2 ** -0.125, abs=0.01)


def test_stress_time_only_ignores_eta():
    assert (stress_time_only(kv(), 0.5, END, DELTA)
            == static_shift(kv(), 0.5 * END, DELTA))


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [-1e-9, 1 + 1e-9, math.nan])
def test_a_stress_fraction_outside_zero_to_one_is_an_error(fraction):
    with pytest.raises(FlowError, match="stress fraction"):
        shift(kv(), fraction, END, ETA, DELTA)


def test_a_negative_age_is_an_error():
    with pytest.raises(FlowError, match="age -1"):
        shift(kv(), 0.5, -1.0, ETA, DELTA)
    with pytest.raises(FlowError, match="age -1"):
        static_shift(kv(), -1.0, DELTA)


def test_no_overdrive_is_an_error():
    with pytest.raises(FlowError, match="overdrive"):
        stress_rate(COEFFICIENTS, TOX, 1.9, 1.8, 0.0, 25.0)


def test_a_cycle_count_below_one_is_an_error():
    with pytest.raises(FlowError, match="cycle count 0"):
        cycle_shift(kv(), 0.5, END, 0, ETA, DELTA)


def write(tmp_path, text):
    path = tmp_path / "nbti.toml"
    path.write_text(text)
    return path


COMPLETE = """a_v_per_nm_sqrt_c = 1.8e-3
eta = 0.35
e0_v_per_cm = 2.0e6
alpha = 1.3
delta_v = 5.0e-3
ea_ev = 0.13
cox_unit = "F/cm2"
"""


def test_the_coefficient_file_is_read(tmp_path):
    assert read_coefficients(write(tmp_path, COMPLETE)) == COEFFICIENTS


@pytest.mark.parametrize("text, words", [
    (COMPLETE.replace("eta = 0.35\n", ""), "missing \\['eta'\\]"),
    (COMPLETE + "beta = 1\n", "unknown \\['beta'\\]"),
    (COMPLETE.replace('"F/cm2"', '"F/mm2"'), "F/mm2"),
    ("eta = = 1", "can't be read"),
])
def test_a_bad_coefficient_file_is_named(tmp_path, text, words):
    with pytest.raises(FlowError, match=words):
        read_coefficients(write(tmp_path, text))


def test_a_missing_coefficient_file_is_named(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        read_coefficients(tmp_path / "absent.toml")
