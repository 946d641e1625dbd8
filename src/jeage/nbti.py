# ---------------------------------------------------------------------------
# nbti.py  Reaction-diffusion NBTI threshold shift per PMOS
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .errors import FlowError
from .files import read_toml
from .kit import project_path

BOLTZMANN_EV   = 8.617333e-5      # eV/K
EPSILON_0      = 8.8541878e-14    # F/cm
KELVIN         = 273.15

# Oxide capacitance per cm2 into each reading of its unit
COX_UNITS      = {"F/cm2": 1.0, "F/m2": 1.0e4, "F/um2": 1.0e-8}


@dataclass(frozen=True)
class Coefficients:
    a_v_per_nm_sqrt_c: float
    eta: float
    e0_v_per_cm: float
    alpha: float
    delta_v: float
    ea_ev: float
    cox_unit: str = "F/cm2"


def read_coefficients(path=None):
    path = path or project_path("tech", "nbti.toml")
    table = read_toml(path, "NBTI coefficients")
    names = [name for name in Coefficients.__dataclass_fields__]
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing or unknown:
        raise FlowError(f"NBTI coefficients {path}: missing {missing}, unknown {unknown}")
    if table["cox_unit"] not in COX_UNITS:
        raise FlowError(f"NBTI coefficients {path}: oxide capacitance unit "
                        f"'{table['cox_unit']}' is not one of {sorted(COX_UNITS)}")
    return Coefficients(**table)


# ---------------------------------------------------------------------------
# Stress rate
# ---------------------------------------------------------------------------

def oxide_capacitance(tox_m, epsrox=3.9, unit="F/cm2"):
    """Gate oxide capacitance per unit area in UNIT."""
    if tox_m <= 0:
        raise FlowError(f"oxide thickness {tox_m} m is not positive")
    return epsrox * EPSILON_0 / (tox_m * 100.0) * COX_UNITS[unit]


def stress_rate(coefficients, tox_m, vth, vgs, vds, temp_c, epsrox=3.9):
    """Kv of the stress equation in V^2/s^0.5, from magnitudes of VGS, VDS and Vth."""
    overdrive = vgs - vth
    if overdrive <= 0:
        raise FlowError(f"gate overdrive {overdrive:.4f} V is not positive (VGS {vgs}, Vth {vth})")
    cox = oxide_capacitance(tox_m, epsrox, coefficients.cox_unit)
    field = overdrive / (tox_m * 100.0)
    drain = 1.0 - vds / (coefficients.alpha * overdrive)
    kelvin = temp_c + KELVIN
    return (coefficients.a_v_per_nm_sqrt_c * tox_m * 1e9 * math.sqrt(cox * overdrive) * drain
            * math.exp(field / coefficients.e0_v_per_cm)
            * math.exp(-coefficients.ea_ev / (BOLTZMANN_EV * kelvin)))


# ---------------------------------------------------------------------------
# Shifts
# ---------------------------------------------------------------------------

def check_age(seconds):
    if not math.isfinite(seconds) or seconds < 0:
        raise FlowError(f"age {seconds} s is negative or not a number")


def check_fraction(fraction):
    if not math.isfinite(fraction) or not 0.0 <= fraction <= 1.0:
        raise FlowError(f"stress fraction {fraction} lies outside 0 to 1")


def static_shift(kv, seconds, delta_v):
    """Shift in V after SECONDS of constant stress."""
    check_age(seconds)
    if seconds == 0:
        return 0.0
    return math.sqrt(kv) * seconds ** 0.25 + delta_v


def shift(kv, fraction, seconds, eta, delta_v):
    """Shift in V after SECONDS with the gate low a FRACTION of the time.

    Stress acts over the accumulated stress time and recovery over the
    accumulated relaxation time within the age. The shift is read at the end
    of a stress phase, so the fast component delta_v is present whenever the
    device has been stressed at all.
    """
    check_fraction(fraction)
    check_age(seconds)
    if fraction == 0 or seconds == 0:
        return 0.0
    recovered = math.sqrt(eta * (1.0 - fraction))
    return math.sqrt(kv) * (fraction * seconds) ** 0.25 * (1.0 - recovered) + delta_v


# ---------------------------------------------------------------------------
# Rejected forms, tabulated in doc/nbti_model.rst
# ---------------------------------------------------------------------------

def cycle_shift(kv, fraction, seconds, cycles, eta, delta_v):
    """Cycle by cycle: each stress phase continues from the equivalent static
    time of the present shift, and each recovery removes sqrt(eta tr / t)."""
    check_fraction(fraction)
    check_age(seconds)
    if cycles < 1:
        raise FlowError(f"cycle count {cycles} is below 1")
    if fraction == 0 or seconds == 0:
        return 0.0
    period = seconds / cycles
    slow = 0.0
    for n in range(1, cycles + 1):
        equivalent = (slow / math.sqrt(kv)) ** 4
        slow = math.sqrt(kv) * (equivalent + fraction * period) ** 0.25
        if n < cycles:
            slow *= 1.0 - math.sqrt(eta * (1.0 - fraction) / n)
    return slow + delta_v


def squared_continuation(kv, fraction, seconds, eta, delta_v):
    """Long-term limit of stress phases that add squared shifts."""
    check_fraction(fraction)
    if fraction == 1:
        return static_shift(kv, seconds, delta_v)
    if fraction == 0 or seconds == 0:
        return 0.0
    factor = (fraction / (4.0 * eta * (1.0 - fraction))) ** 0.25
    return math.sqrt(kv) * seconds ** 0.25 * factor + delta_v


def stress_time_only(kv, fraction, seconds, delta_v):
    """Static shift of the accumulated stress time, with no recovery."""
    check_fraction(fraction)
    return static_shift(kv, fraction * seconds, delta_v)
