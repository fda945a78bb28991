# =============================================================================
# test_equations.py    Hand threshold equations against worked values
# =============================================================================

import math

import pytest

from lumen_hyst.equations import (EquationError, alpha, alsarawi, dokic_cmos,
                                  dokic_cmos_hysteresis, dokic_n_vthnx, series_beta, steyaert)

# Table 1 thresholds at the 3.3 V supply
VDD, VTHN0, VTHP0 = 3.3, 0.50, 0.65


# Device ratios

def test_alpha_is_the_root_of_the_ratio():
    # sqrt(8 / 2) = 2
    assert alpha(8.0, 2.0) == pytest.approx(2.0)


def test_series_beta():
    # 2 * 6 / (2 + 6) = 1.5
    assert series_beta(2.0, 6.0) == pytest.approx(1.5)


@pytest.mark.parametrize("top, bottom", [(-2.0, 1.0), (2.0, -1.0), (-2.0, -1.0), (2.0, 0.0),
                                         (0.0, 1.0), (math.nan, 1.0), (math.inf, 1.0),
                                         (1e300, 1e-300)])
def test_meaningless_beta_ratio_fails(top, bottom):
    with pytest.raises(EquationError, match="alpha"):
        alpha(top, bottom)


@pytest.mark.parametrize("beta_a, beta_b", [(0.0, 1.0), (-1.0, 2.0), (1.0, math.nan)])
def test_meaningless_series_beta_fails(beta_a, beta_b):
    with pytest.raises(EquationError, match=r"\(14\)/\(24\)"):
        series_beta(beta_a, beta_b)


# Dokic

def test_equation_7():
    # (3.3 + 2 * 0.5) / (1 + 2) = 4.3 / 3
    assert dokic_n_vthnx(VDD, VTHN0, 2.0) == pytest.approx(4.3 / 3)


def test_equations_23_and_25():
    found = dokic_cmos(VDD, VTHN0, VTHP0, 1.0, 2.0, 3.0)
    # (25): (2.65 + 2 * 0.5) / 3 + 2 * 2.8 / (3 * 4) = 3.65 / 3 + 5.6 / 12 = 20.2 / 12
    assert found.vhl == pytest.approx(20.2 / 12)
    # (23): 2 * 0.5 / 3 + 1 * 2.65 / (2 * 3) = 2 / 6 + 2.65 / 6 = 0.775
    assert found.vlh == pytest.approx(0.775)


def test_equation_27():
    # (2 * 2.8 / 4 + 2.65 / 2) / 3 = (1.4 + 1.325) / 3 = 2.725 / 3
    assert dokic_cmos_hysteresis(VDD, VTHN0, VTHP0, 1.0, 2.0, 3.0) == pytest.approx(2.725 / 3)


@pytest.mark.parametrize("alphas", [(1.0, 2.0, 3.0), (0.3, 1.41, 2.0), (1.2, 0.54, 5.4)])
def test_equation_27_is_25_minus_23(alphas):
    found = dokic_cmos(VDD, VTHN0, VTHP0, *alphas)
    assert dokic_cmos_hysteresis(VDD, VTHN0, VTHP0, *alphas) == pytest.approx(found.dvh)


# Steyaert, whose points the paper names the other way round

STEYAERT = {
    # (28): (2 * 2.65 + 0.5) / 3 = 5.8 / 3
    # (30): 4 (2.65 - x)^2 = (x - 0.5)^2 + 0.25 * 2.8^2, or 3 x^2 - 20.2 x + 27.35 = 0
    2.0: (5.8 / 3, (20.2 - math.sqrt(20.2 ** 2 - 12 * 27.35)) / 6),
    # (28): (0.5 * 2.65 + 0.5) / 1.5 = 1.825 / 1.5
    # (30): 0.25 (2.65 - x)^2 = (x - 0.5)^2 + 0.49, or 0.75 x^2 + 0.325 x - 1.015625 = 0
    0.5: (1.825 / 1.5, (-0.325 + math.sqrt(0.325 ** 2 + 3 * 1.015625)) / 1.5),
}


def test_equations_28_and_30():
    found = steyaert(VDD, VTHN0, VTHP0, 2.0, math.sqrt(0.5))
    assert found.vhl == pytest.approx(5.8 / 3)
    # (30): 4 (2.65 - x)^2 = (x - 0.5)^2 + 0.5 * 2.8^2, or 3 x^2 - 20.2 x + 23.92 = 0,
    # with roots 5.2 and 23 / 15, the second between V_thn0 and V_DD - |V_thp0|
    assert found.vlh == pytest.approx(23 / 15)


@pytest.mark.parametrize("order", [(2.0, 0.5), (0.5, 2.0)])
def test_equations_28_and_30_in_both_orders(order):
    found = [steyaert(VDD, VTHN0, VTHP0, alpha1, 0.25) for alpha1 in order]
    for alpha1, thresholds in zip(order, found):
        assert (thresholds.vhl, thresholds.vlh) == pytest.approx(STEYAERT[alpha1])


def test_equation_30_has_no_pole_at_alpha1_of_one():
    # (2.65 - x)^2 = (x - 0.5)^2 + (0.3 * 2.8)^2 is linear in x, with root
    # x = (2.65 + 0.5) / 2 - 0.84^2 / (2 * 2.15)
    found = steyaert(VDD, VTHN0, VTHP0, 1.0, 0.3)
    assert found.vhl == pytest.approx(1.575)
    assert found.vlh == pytest.approx(1.575 - 0.84 ** 2 / 4.3)
    for alpha1 in (1 - 1e-9, 1 + 1e-9):
        assert steyaert(VDD, VTHN0, VTHP0, alpha1, 0.3).vlh == pytest.approx(found.vlh)


@pytest.mark.parametrize("alpha1", [0.3, 0.7, 1.0, 1.5, 3.0, 6.0])
@pytest.mark.parametrize("share", [0.1, 0.5, 0.9])
def test_equation_30_meets_its_current_balance_below_28(alpha1, share):
    # alpha2 as a share of its largest value, where M1 just conducts at V_LH
    alpha2 = share * alpha1 * 2.15 / 2.8
    found = steyaert(VDD, VTHN0, VTHP0, alpha1, alpha2)
    x = found.vlh
    pull_up = alpha1 ** 2 * (VDD - VTHP0 - x) ** 2
    assert pull_up == pytest.approx((x - VTHN0) ** 2 + alpha2 ** 2 * (VDD - VTHN0) ** 2)
    assert VTHN0 < found.vlh < found.vhl < VDD - VTHP0


def test_equation_30_without_m5_is_equation_28():
    for alpha1 in (0.5, 1.0, 2.0):
        found = steyaert(VDD, VTHN0, VTHP0, alpha1, 1e-9)
        assert found.vlh == pytest.approx(found.vhl)


@pytest.mark.parametrize("alpha1", [2.0, 0.5])
def test_equation_30_at_the_threshold_of_m1(alpha1):
    # M1 just conducts at V_LH when alpha2 (V_DD - V_thn0) = alpha1 (V_DD - |V_thp0| - V_thn0)
    limit = alpha1 * 2.15 / 2.8
    assert steyaert(VDD, VTHN0, VTHP0, alpha1, limit * (1 - 1e-6)).vlh == pytest.approx(VTHN0, abs=1e-4)
    with pytest.raises(EquationError, match=r"\(30\): V_LH = .* is not between V_thn0 = 0.5 V"):
        steyaert(VDD, VTHN0, VTHP0, alpha1, limit * (1 + 1e-6))


def test_equation_30_with_m5_outweighing_m2_fails():
    # 0.25 * 2.15^2 - 0.75 * (0.5 * 2.8)^2 < 0
    with pytest.raises(EquationError, match=r"\(30\): M5 outweighs M2"):
        steyaert(VDD, VTHN0, VTHP0, 0.5, 0.5)


def test_equation_30_with_no_room_between_thresholds_fails():
    # V_DD - |V_thp0| = 0.5 V lies below V_thn0 = 0.6 V
    with pytest.raises(EquationError, match=r"\(30\): V_LH = .* V_DD - \|V_thp0\| = 0.5 V"):
        steyaert(1.0, 0.6, 0.5, 2.0, 0.1)


@pytest.mark.parametrize("bad", [0.0, -2.0, math.nan, math.inf])
@pytest.mark.parametrize("position", [0, 1])
def test_meaningless_steyaert_alpha_fails(position, bad):
    alphas = [2.0, 0.25]
    alphas[position] = bad
    with pytest.raises(EquationError, match=r"\(28\)/\(30\): alpha\d = .* not a positive finite"):
        steyaert(VDD, VTHN0, VTHP0, *alphas)


@pytest.mark.parametrize("alphas", [(1e200, 1.0), (1.0, 1e200), (1e200, 1e200)])
def test_overflowing_steyaert_alpha_fails(alphas):
    with pytest.raises(EquationError, match=r"\(30\)"):
        steyaert(VDD, VTHN0, VTHP0, *alphas)


# Al-Sarawi, alpha2 = 1.41 and alpha3 = 2 as in the paper's Section 3.4

HAND = {
    # (44): (2 * 1.41 * 0.5 + 0.3 * 2.41 * 2.65) / (0.3 + 1.41 * 1.3) = 3.32595 / 2.133
    # (48): (3 * 0.5 + 0.3 * 2 * (3.3 - 1.3)) / (1 + 2 * 1.3) = 2.7 / 3.6 = 0.75
    0.3: (3.32595 / 2.133, 0.75),
    # (44): (1.41 + 1.2 * 2.41 * 2.65) / (1.2 + 1.41 * 2.2) = 9.0738 / 4.302
    # (48): (1.5 + 1.2 * 2 * 2.0) / (1 + 2 * 2.2) = 6.3 / 5.4
    1.2: (9.0738 / 4.302, 6.3 / 5.4),
}


@pytest.mark.parametrize("order", [(0.3, 1.2), (1.2, 0.3)])
def test_equations_44_and_48_in_both_orders(order):
    found = [alsarawi(VDD, VTHN0, VTHP0, alpha1, 1.41, 2.0) for alpha1 in order]
    for alpha1, thresholds in zip(order, found):
        assert (thresholds.vhl, thresholds.vlh) == pytest.approx(HAND[alpha1])


def test_equation_44_rises_with_alpha1():
    # rising as long as V_DD - |V_thp0| > 2 V_thn0
    steps = [0.15 + 0.05 * i for i in range(24)]
    vhl = [alsarawi(VDD, VTHN0, VTHP0, alpha1, 1.41, 2.0).vhl for alpha1 in steps]
    assert all(later > earlier for earlier, later in zip(vhl, vhl[1:]))


# Meaningless inputs

@pytest.mark.parametrize("bad", [0.0, -1.41, math.nan, math.inf])
@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("function, where", [(dokic_cmos, r"\(23\)/\(25\)"),
                                             (dokic_cmos_hysteresis, r"\(27\)"),
                                             (alsarawi, r"\(44\)/\(48\)")])
def test_meaningless_alpha_fails(function, where, position, bad):
    alphas = [1.0, 1.41, 2.0]
    alphas[position] = bad
    with pytest.raises(EquationError, match=where + r": alpha\d = .* not a positive finite"):
        function(VDD, VTHN0, VTHP0, *alphas)


@pytest.mark.parametrize("bad", [0.0, -2.0, math.nan])
def test_meaningless_alpha1n_fails(bad):
    with pytest.raises(EquationError, match=r"\(7\): alpha1n"):
        dokic_n_vthnx(VDD, VTHN0, bad)


@pytest.mark.parametrize("vdd", [0.0, -3.3, math.nan, math.inf])
def test_meaningless_supply_fails(vdd):
    with pytest.raises(EquationError, match="V_DD = .* not a positive finite"):
        dokic_cmos(vdd, VTHN0, VTHP0, 1.0, 2.0, 3.0)


@pytest.mark.parametrize("vdd, vthn0, vthp0", [(0.4, 0.5, 0.3), (0.6, 0.5, 0.65),
                                                (3.3, 3.3, 0.65), (3.3, 0.5, 3.3)])
def test_supply_at_or_below_a_threshold_fails(vdd, vthn0, vthp0):
    with pytest.raises(EquationError, match="is not below V_DD"):
        alsarawi(vdd, vthn0, vthp0, 1.0, 1.41, 2.0)


def test_threshold_just_at_the_supply_fails_for_equation_7():
    with pytest.raises(EquationError, match=r"\(7\): V_thn0 = 3.3 V is not below"):
        dokic_n_vthnx(VDD, VDD, 2.0)
    assert dokic_n_vthnx(VDD, VDD - 1e-9, 2.0) < VDD


@pytest.mark.parametrize("vthp0", [-0.65, 0.0])
def test_signed_or_zero_pmos_threshold_fails(vthp0):
    with pytest.raises(EquationError, match=r"\|V_thp0\|"):
        alsarawi(VDD, VTHN0, vthp0, 1.0, 1.41, 2.0)


# Results outside the supply

def test_equation_44_above_the_supply_fails():
    # V_DD = 1, V_thn0 = 0.75, |V_thp0| = 0.5, alpha2 = alpha3 = 1, so (44) is
    # (1.5 + alpha1) / (1 + 2 alpha1): 2.5 / 3 at alpha1 = 1, 2 / 2 = V_DD at 0.5,
    # 1.75 / 1.5 at 0.25
    assert alsarawi(1.0, 0.75, 0.5, 1.0, 1.0, 1.0).vhl == pytest.approx(2.5 / 3)
    for alpha1 in (0.5, 0.25):
        with pytest.raises(EquationError, match=r"\(44\): V_HL = 1(\.16667)? V is not between"):
            alsarawi(1.0, 0.75, 0.5, alpha1, 1.0, 1.0)


def test_equation_48_below_ground_fails():
    # V_DD = 1.25, |V_thp0| = 1, alpha1 = 2, alpha3 = 1, so (48) is
    # (2 V_thn0 + 2 * (1.25 - 2)) / 4 = (2 V_thn0 - 1.5) / 4: 0.125 at V_thn0 = 1,
    # 0 at 0.75, -0.125 at 0.5
    assert alsarawi(1.25, 1.0, 1.0, 2.0, 1.0, 1.0).vlh == pytest.approx(0.125)
    for vthn0 in (0.75, 0.5):
        with pytest.raises(EquationError, match=r"\(48\): V_LH = -?0(\.125)? V is not between"):
            alsarawi(1.25, vthn0, 1.0, 2.0, 1.0, 1.0)
