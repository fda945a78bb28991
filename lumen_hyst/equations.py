# =============================================================================
# equations.py    Hand threshold equations for Dokic, Steyaert and Al-Sarawi
# =============================================================================
#
# Equations from "Accurate Analysis and Design of Integrated Single Input
# Schmitt Trigger Circuits", Sections 2.1, 2.2 and 2.4. Like the paper's
# derivations they hold every device at its V_th0: psi = 0, each body on its
# source. V_thp0 is always a magnitude.

import math
import numbers

from lumen_hyst.thresholds import Thresholds


class EquationError(Exception):
    pass


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def positive(where, name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or value <= 0:
        raise EquationError(f"{where}: {name} = {value!r} is not a positive finite number")
    return float(value)


def check_inputs(where, vdd, thresholds, alphas):
    positive(where, "V_DD", vdd)
    for name, value in thresholds.items():
        positive(where, name, value)
        if value >= vdd:
            raise EquationError(f"{where}: {name} = {value:g} V is not below V_DD = {vdd:g} V")
    for name, value in alphas.items():
        positive(where, name, value)


def within_supply(where, name, value, vdd):
    # NaN from an overflowed product fails here too
    if not 0 < value < vdd:
        raise EquationError(f"{where}: {name} = {value:.6g} V is not between "
                            f"0 V and V_DD = {vdd:g} V")
    return value


# -----------------------------------------------------------------------------
# Device ratios
# -----------------------------------------------------------------------------

def alpha(beta_top, beta_bottom):
    """Square root of a beta ratio."""
    top = positive("alpha", "beta_top", beta_top)
    bottom = positive("alpha", "beta_bottom", beta_bottom)
    ratio = top / bottom
    if not math.isfinite(ratio) or ratio <= 0:
        raise EquationError(f"alpha: beta ratio {top:g} / {bottom:g} "
                            "is not a positive finite number")
    return math.sqrt(ratio)


def series_beta(beta_a, beta_b):
    """(14), (24): beta of two devices in series."""
    a = positive("(14)/(24)", "beta_a", beta_a)
    b = positive("(14)/(24)", "beta_b", beta_b)
    beta = a * b / (a + b)
    if not math.isfinite(beta) or beta <= 0:
        raise EquationError(f"(14)/(24): series beta of {a:g} and {b:g} "
                            "is not a positive finite number")
    return beta


# -----------------------------------------------------------------------------
# Dokic
# -----------------------------------------------------------------------------

def dokic_n_vthnx(vdd, vthn0, alpha1n):
    """(7): least rising input that turns the series pair on."""
    check_inputs("(7)", vdd, {"V_thn0": vthn0}, {"alpha1n": alpha1n})
    vthnx = (vdd + alpha1n * vthn0) / (1 + alpha1n)
    return within_supply("(7)", "V_thnx", vthnx, vdd)


def dokic_cmos(vdd, vthn0, vthp0, alpha1, alpha2, alpha3):
    """V_HL by (25), V_LH by (23)."""
    where = "(23)/(25)"
    check_inputs(where, vdd, {"V_thn0": vthn0, "|V_thp0|": vthp0},
                 {"alpha1": alpha1, "alpha2": alpha2, "alpha3": alpha3})

    vhl = ((vdd - vthp0 + alpha2 * vthn0) / (1 + alpha2)
           + alpha2 * (vdd - vthn0) / ((1 + alpha2) * (1 + alpha3)))
    vlh = (alpha2 * vthn0 / (1 + alpha2)
           + alpha1 * (vdd - vthp0) / ((1 + alpha1) * (1 + alpha2)))

    return Thresholds(vhl=within_supply("(25)", "V_HL", vhl, vdd),
                      vlh=within_supply("(23)", "V_LH", vlh, vdd))


def dokic_cmos_hysteresis(vdd, vthn0, vthp0, alpha1, alpha2, alpha3):
    """(27): V_HL - V_LH in closed form."""
    check_inputs("(27)", vdd, {"V_thn0": vthn0, "|V_thp0|": vthp0},
                 {"alpha1": alpha1, "alpha2": alpha2, "alpha3": alpha3})
    dvh = (alpha2 * (vdd - vthn0) / (1 + alpha3) + (vdd - vthp0) / (1 + alpha1)) / (1 + alpha2)
    return within_supply("(27)", "dV_H", dvh, vdd)


# -----------------------------------------------------------------------------
# Steyaert
# -----------------------------------------------------------------------------

def steyaert(vdd, vthn0, vthp0, alpha1, alpha2):
    """V_HL by (28), V_LH by (30).

    The cell does not invert, so the paper names its two points by the output
    and calls them the other way round.
    """
    where = "(28)/(30)"
    check_inputs(where, vdd, {"V_thn0": vthn0, "|V_thp0|": vthp0},
                 {"alpha1": alpha1, "alpha2": alpha2})

    vhl = (alpha1 * (vdd - vthp0) + vthn0) / (1 + alpha1)

    # The paper prints (30) as V_HLA (1 + sqrt(1 - V_HLB / V_HLA)), which mixes
    # volts with square volts, and whose root lies above V_DD - |V_thp0| for
    # alpha1 > 1. This is the root of the M1, M2 and M5 balance behind (32) at
    # which M1 and M2 both conduct, written without the pole at alpha1 = 1.
    # V_thm0 of (32) is V_thn0, the threshold of M1. Squares are written as
    # products, so that a huge alpha gives inf and not OverflowError.
    top = vdd - vthp0
    ratio = alpha1 * alpha1
    feedback = alpha2 * alpha2 * (vdd - vthn0) * (vdd - vthn0)
    discriminant = ratio * (top - vthn0) * (top - vthn0) + (ratio - 1) * feedback
    if not discriminant >= 0:
        raise EquationError(f"(30): M5 outweighs M2 at every input "
                            f"(discriminant {discriminant:.6g} V^2)")
    denominator = ratio * top - vthn0 + math.sqrt(discriminant)
    vlh = math.nan
    if denominator > 0:
        vlh = (ratio * top * top - vthn0 * vthn0 - feedback) / denominator
    if not vthn0 < vlh < top:
        raise EquationError(f"(30): V_LH = {vlh:.6g} V is not between V_thn0 = {vthn0:g} V "
                            f"and V_DD - |V_thp0| = {top:g} V, where M1 and M2 both conduct")

    return Thresholds(vhl=within_supply("(28)", "V_HL", vhl, vdd),
                      vlh=within_supply("(30)", "V_LH", vlh, vdd))


# -----------------------------------------------------------------------------
# Al-Sarawi
# -----------------------------------------------------------------------------

def alsarawi(vdd, vthn0, vthp0, alpha1, alpha2, alpha3):
    """V_HL by (44), V_LH by (48)."""
    where = "(44)/(48)"
    check_inputs(where, vdd, {"V_thn0": vthn0, "|V_thp0|": vthp0},
                 {"alpha1": alpha1, "alpha2": alpha2, "alpha3": alpha3})

    # The paper prints V_thm0 in (44). Substituting (42) into (40) shows it is
    # V_thn0, the threshold of M1 and M5.
    vhl = ((2 * alpha2 * vthn0 + alpha1 * (1 + alpha2) * (vdd - vthp0))
           / (alpha1 + alpha2 * (1 + alpha1)))
    vlh = (((1 + alpha3) * vthn0 + alpha1 * alpha3 * (vdd - 2 * vthp0))
           / (1 + alpha3 * (1 + alpha1)))

    return Thresholds(vhl=within_supply("(44)", "V_HL", vhl, vdd),
                      vlh=within_supply("(48)", "V_LH", vlh, vdd))
