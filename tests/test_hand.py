# =============================================================================
# test_hand.py    Hand thresholds of the drawn receivers
# =============================================================================

import math

import pytest

from lumen_hyst import ROOT, fit, netlist
from lumen_hyst.fit import SquareLaw
from lumen_hyst.hand import (HandError, NoHandValue, cdl_devices, equations_of, hand_thresholds,
                             schematic_name)

CASES = ROOT / "tests" / "cases"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
VDD, LENGTH = 3.3, 0.45

# beta = KP/2 W/L is 200 uA/V^2 per um of NMOS and 200/3 uA/V^2 per um of PMOS
KP = {NMOS: 180e-6, PMOS: 60e-6}
VTH0 = {NMOS: 0.55, PMOS: 0.7}


def square_law(device, kp=None, vth0=None, length=LENGTH):
    return SquareLaw(device, 10.0, length, "tt", 27.0,
                     KP[device] if kp is None else kp, VTH0[device] if vth0 is None else vth0, 0.2)


def laws(device, length):
    return square_law(device, length=length)


def sized(nmos, pmos):
    """Devices of a cell from NMOS and PMOS widths by name, all at LENGTH."""
    return {**{name: (NMOS, width, LENGTH) for name, width in nmos.items()},
            **{name: (PMOS, width, LENGTH) for name, width in pmos.items()}}


def betas(devices):
    return {name: KP[model] / 2 * width / length for name, (model, width, length) in devices.items()}


# -----------------------------------------------------------------------------
# The paper's equations written out again
# -----------------------------------------------------------------------------

def paper_dokic_cmos(devices, vdd=VDD):
    """(23) and (25), the paper's M1 to M6 of Figure 4 found in st_conventional."""
    beta = betas(devices)
    # M1 and M2 the PMOS stack from V_DD, M3 and M4 the NMOS stack to ground,
    # M5 the NMOS and M6 the PMOS fed back from the output
    b1, b2, b3, b4, b5, b6 = (beta["M4"], beta["M5"], beta["M2"], beta["M1"],
                              beta["M3"], beta["M6"])
    vthn0, vthp0 = VTH0[NMOS], VTH0[PMOS]
    alpha1 = math.sqrt(b1 / b6)
    alpha2 = math.sqrt((b3 * b4 / (b3 + b4)) / (b1 * b2 / (b1 + b2)))
    alpha3 = math.sqrt(b4 / b5)
    vlh = alpha2 * vthn0 / (1 + alpha2) + alpha1 * (vdd - vthp0) / ((1 + alpha1) * (1 + alpha2))
    vhl = ((vdd - vthp0 + alpha2 * vthn0) / (1 + alpha2)
           + alpha2 * (vdd - vthn0) / ((1 + alpha2) * (1 + alpha3)))
    return vhl, vlh


def paper_alsarawi(devices, vdd=VDD):
    """(44) and (48) with V_thm0 = V_thn0."""
    beta = betas(devices)
    vthn0, vthp0 = VTH0[NMOS], VTH0[PMOS]
    alpha1 = math.sqrt(beta["M2"] / beta["M1"])
    alpha2 = math.sqrt(beta["M5"] / beta["M1"])
    alpha3 = math.sqrt(beta["M6"] / beta["M2"])
    vhl = ((2 * alpha2 * vthn0 + alpha1 * (1 + alpha2) * (vdd - vthp0))
           / (alpha1 + alpha2 * (1 + alpha1)))
    vlh = ((1 + alpha3) * vthn0 + alpha1 * alpha3 * (vdd - 2 * vthp0)) / (1 + alpha3 * (1 + alpha1))
    return vhl, vlh


def paper_steyaert(devices, vdd=VDD):
    """(28) for a rising input, and the M1, M2 and M5 balance of (30) solved by bisection."""
    beta = betas(devices)
    vthn0, vthp0 = VTH0[NMOS], VTH0[PMOS]
    alpha1 = math.sqrt(beta["M2"] / beta["M1"])
    rising = (alpha1 * (vdd - vthp0) + vthn0) / (1 + alpha1)

    def excess(vin):
        pull_up = beta["M2"] * (vdd - vin - vthp0) ** 2
        return pull_up - beta["M1"] * (vin - vthn0) ** 2 - beta["M5"] * (vdd - vthn0) ** 2

    low, high = vthn0, rising
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return rising, low


# -----------------------------------------------------------------------------
# Worked values
# -----------------------------------------------------------------------------

CONVENTIONAL = sized({"M1": 4, "M2": 4, "M3": 1}, {"M4": 12, "M5": 12, "M6": 3})
ALSARAWI = sized({"M1": 4, "M3": 4, "M5": 16}, {"M2": 3, "M4": 3, "M6": 27})
STEYAERT = sized({"M1": 4, "M3": 4, "M5": 2}, {"M2": 48, "M4": 48})


def test_st_conventional_worked_value():
    # betas of 800, 800 and 200 uA/V^2 in both stacks: alpha1 = sqrt(800 / 200) = 2,
    # alpha2 = sqrt(400 / 400) = 1 and alpha3 = sqrt(800 / 200) = 2, so
    # (25) (2.6 + 0.55) / 2 + 2.75 / (2 * 3) and (23) 0.55 / 2 + 2 * 2.6 / (3 * 2)
    found = hand_thresholds("st_conventional", CONVENTIONAL, laws, VDD)
    assert found.vhl == pytest.approx(1.575 + 2.75 / 6)
    assert found.vlh == pytest.approx(0.275 + 5.2 / 6)
    assert (found.vhl, found.vlh) == pytest.approx(paper_dokic_cmos(CONVENTIONAL))


def test_st_alsarawi_worked_value():
    # betas M1 800, M2 200, M5 3200 and M6 1800 uA/V^2 give alpha1 = 0.5,
    # alpha2 = 2 and alpha3 = 3, so (44) (2.2 + 3.9) / 3.5 and (48) (2.2 + 2.85) / 5.5
    found = hand_thresholds("st_alsarawi", ALSARAWI, laws, VDD)
    assert found.vhl == pytest.approx(6.1 / 3.5)
    assert found.vlh == pytest.approx(5.05 / 5.5)
    assert (found.vhl, found.vlh) == pytest.approx(paper_alsarawi(ALSARAWI))


def test_st_steyaert_worked_value():
    # betas M1 800, M2 3200 and M5 400 uA/V^2 give alpha1 = 2 and alpha2^2 = 0.5, so
    # (28) (2 * 2.6 + 0.55) / 3 for a rising input, and for a falling one
    # 4 (2.6 - x)^2 = (x - 0.55)^2 + 0.5 * 2.75^2, or 3 x^2 - 19.7 x + 22.95625 = 0
    found = hand_thresholds("st_steyaert", STEYAERT, laws, VDD)
    assert found.vhl == pytest.approx(5.75 / 3)
    assert found.vlh == pytest.approx((19.7 - math.sqrt(19.7 ** 2 - 12 * 22.95625)) / 6)
    assert (found.vhl, found.vlh) == pytest.approx(paper_steyaert(STEYAERT))
    assert found.vhl > found.vlh


# -----------------------------------------------------------------------------
# Device mapping, unequal sizes in both orders
# -----------------------------------------------------------------------------

PAPER = {"st_conventional": (CONVENTIONAL, paper_dokic_cmos),
         "st_alsarawi": (ALSARAWI, paper_alsarawi),
         "st_steyaert": (STEYAERT, paper_steyaert)}

SWAPS = [
    ("st_conventional", "M1", "M2", 6, 2),      # input NMOS, bottom and top of the stack
    ("st_conventional", "M4", "M5", 18, 6),     # input PMOS, top and bottom of the stack
    ("st_alsarawi", "M1", "M3", 8, 3),          # NMOS of the input and second inverter
    ("st_alsarawi", "M2", "M4", 6, 2),          # PMOS of the input and second inverter
    ("st_alsarawi", "M5", "M3", 20, 4),         # feedback and second inverter NMOS
    ("st_steyaert", "M1", "M3", 6, 3),          # NMOS of the two inverters
    ("st_steyaert", "M2", "M4", 60, 30),        # PMOS of the two inverters
]


@pytest.mark.parametrize("cell, first, second, large, small", SWAPS)
def test_unequal_devices_in_both_orders(cell, first, second, large, small):
    base, paper = PAPER[cell]
    found = []
    for widths in ((large, small), (small, large)):
        devices = dict(base)
        for name, width in zip((first, second), widths):
            devices[name] = (devices[name][0], width, LENGTH)
        thresholds = hand_thresholds(cell, devices, laws, VDD)
        assert (thresholds.vhl, thresholds.vlh) == pytest.approx(paper(devices))
        found.append((thresholds.vhl, thresholds.vlh))
    assert found[0] != pytest.approx(found[1], abs=1e-3)


def test_thresholds_of_each_device_type():
    # unequal V_th0 of NMOS and PMOS in both orders
    for vthn0, vthp0 in ((0.5, 0.8), (0.8, 0.5)):
        def shifted(device, length):
            return square_law(device, vth0=vthn0 if device == NMOS else vthp0, length=length)
        found = hand_thresholds("st_alsarawi", ALSARAWI, shifted, VDD)
        # alpha1 = 0.5, alpha2 = 2 and alpha3 = 3 as in the worked value
        assert found.vhl == pytest.approx((4 * vthn0 + 1.5 * (VDD - vthp0)) / 3.5)
        assert found.vlh == pytest.approx((4 * vthn0 + 1.5 * (VDD - 2 * vthp0)) / 5.5)


def test_each_device_at_its_own_length():
    # M5 of 4 um at twice the length, where KP is twice as large, has
    # beta = 360 / 2 * 4 / 0.9 = 800 uA/V^2 like M1, so alpha2 = 1
    devices = dict(ALSARAWI, M5=(NMOS, 4, 2 * LENGTH))

    def by_length(device, length):
        kp = KP[device] * length / LENGTH
        return square_law(device, kp=kp, length=length)

    found = hand_thresholds("st_alsarawi", devices, by_length, VDD)
    # (44) (2 * 0.55 + 0.5 * 2 * 2.6) / (0.5 + 1.5)
    assert found.vhl == pytest.approx(3.7 / 2)


# -----------------------------------------------------------------------------
# Meaningless devices and results
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, name", [("st_conventional", "M6"), ("st_alsarawi", "M5"),
                                        ("st_steyaert", "M4")])
def test_missing_device_fails(cell, name):
    devices = dict(PAPER[cell][0])
    del devices[name]
    with pytest.raises(HandError, match=f"{cell}: no device {name}"):
        hand_thresholds(cell, devices, laws, VDD)


@pytest.mark.parametrize("cell, name, model", [("st_conventional", "M3", PMOS),
                                               ("st_alsarawi", "M6", NMOS),
                                               ("st_steyaert", "M5", "sg13_lv_nmos")])
def test_wrong_model_fails(cell, name, model):
    devices = dict(PAPER[cell][0])
    devices[name] = (model, 2.0, LENGTH)
    with pytest.raises(HandError, match=f"{cell}: {name} is {model}, not sg13_hv_"):
        hand_thresholds(cell, devices, laws, VDD)


@pytest.mark.parametrize("entry", [None, (NMOS, 4.0), (NMOS, 0.0, LENGTH), (NMOS, -4.0, LENGTH),
                                   (NMOS, "4u", LENGTH), (NMOS, 4.0, math.nan),
                                   (NMOS, 4.0, math.inf), (NMOS, True, LENGTH)])
def test_garbled_device_fails(entry):
    devices = dict(CONVENTIONAL, M1=entry)
    with pytest.raises(HandError, match="st_conventional: M1"):
        hand_thresholds("st_conventional", devices, laws, VDD)


def illegal_case(alpha1):
    """Al-Sarawi at V_DD = 1 V with equal KP, where (44) is (1.5 + alpha1) / (1 + 2 alpha1)."""
    pmos = 16 * alpha1 ** 2
    devices = sized({"M1": 16, "M3": 16, "M5": 16}, {"M2": pmos, "M4": pmos, "M6": pmos})

    def equal(device, length):
        return square_law(device, kp=180e-6, vth0=0.75 if device == NMOS else 0.5, length=length)
    return devices, equal


def test_result_just_inside_the_supply_passes():
    found = hand_thresholds("st_alsarawi", *illegal_case(0.51), 1.0)
    assert found.vhl == pytest.approx(2.01 / 2.02)


def test_result_just_outside_the_supply_fails():
    with pytest.raises(NoHandValue, match=r"st_alsarawi: \(44\): V_HL = 1.005\d* V is not between"):
        hand_thresholds("st_alsarawi", *illegal_case(0.49), 1.0)


@pytest.mark.parametrize("vdd", [0.0, -3.3, math.nan, 0.5])
def test_meaningless_supply_fails(vdd):
    with pytest.raises(HandError, match=r"st_conventional: \(23\)/\(25\): V_"):
        hand_thresholds("st_conventional", CONVENTIONAL, laws, vdd)


@pytest.mark.parametrize("kp", [0.0, -60e-6, math.nan])
def test_meaningless_fit_fails(kp):
    def broken(device, length):
        return square_law(device, kp=kp if device == PMOS else None, length=length)
    with pytest.raises(HandError, match="st_alsarawi: alpha"):
        hand_thresholds("st_alsarawi", ALSARAWI, broken, VDD)


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def test_equations_by_cell():
    assert equations_of("st_conventional") == "(23)/(25)"
    assert equations_of("st_alsarawi") == "(44)/(48)"
    assert equations_of("st_steyaert") == "(28)/(30)"


@pytest.mark.parametrize("cell", ["out_core", "sg13g2_LevelDown"])
def test_cells_without_equations(cell):
    assert equations_of(cell) is None
    assert hand_thresholds(cell, {}, laws, VDD) is None


@pytest.mark.parametrize("cell", ["st_dokic_n", "", "ST_CONVENTIONAL"])
def test_unknown_cell_fails(cell):
    with pytest.raises(HandError, match="no hand equations are mapped"):
        equations_of(cell)
    with pytest.raises(HandError, match="no hand equations are mapped"):
        hand_thresholds(cell, CONVENTIONAL, laws, VDD)


# -----------------------------------------------------------------------------
# CDL
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cdl_name, name", [("MM1", "M1"), ("MM6[0]", "M6"), ("MM12[3]", "M12"),
                                            ("M1", "M1"), ("mm2", "m2")])
def test_schematic_names(cdl_name, name):
    assert schematic_name(cdl_name) == name


def test_fingers_arrays_and_parallel_devices_give_the_total_width():
    devices = cdl_devices(CASES / "hand_st_alsarawi_fingers.cdl", "st_alsarawi")
    assert sorted(devices) == ["M1", "M2", "M3", "M4", "M5", "M6"]
    # M1 2.5 um twice in parallel, M5 one line of eight fingers, M6 two lines of four
    assert devices["M1"] == (NMOS, 5.0, 0.45)
    assert devices["M5"] == (NMOS, 64.0, 0.45)
    assert devices["M6"] == (PMOS, 64.0, 0.45)
    assert devices["M2"] == (PMOS, 2.5, 0.45)


def test_cdl_of_the_drawn_sizes():
    devices = cdl_devices(CASES / "hand_st_conventional.cdl", "st_conventional")
    assert devices == {"M1": (NMOS, 4.0, 0.45), "M2": (NMOS, 4.0, 0.45), "M3": (NMOS, 1.2, 0.45),
                       "M4": (PMOS, 8.0, 0.45), "M5": (PMOS, 8.0, 0.45), "M6": (PMOS, 8.0, 0.45)}
    found = hand_thresholds("st_conventional", devices, laws, VDD)
    assert (found.vhl, found.vlh) == pytest.approx(paper_dokic_cmos(devices))


def rewritten(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("xn A iovss", "Y A iovss", "M1 of st_conventional has gate A between Y and iovss"),
    # M1 and M2 renumbered, so that M1 is the top of the NMOS stack
    ("MM1 xn A iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1 m=1\nMM2 Y A xn",
     "MM2 xn A iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1 m=1\nMM1 Y A xn",
     "M1 of st_conventional has gate A between Y and xn"),
    ("MM3 iovdd Y xn", "MM3 iovdd A xn", "M3 of st_conventional has gate A"),
    ("MM6 iovss Y xp", "MM6 iovss Y xn", "M6 of st_conventional has gate Y between iovss and xn"),
])
def test_devices_away_from_their_place_fail(tmp_path, old, new, message):
    path = rewritten(tmp_path, "hand_st_conventional.cdl", old, new)
    with pytest.raises(HandError, match=message):
        cdl_devices(path, "st_conventional")


def test_internal_nets_may_carry_any_name(tmp_path):
    path = rewritten(tmp_path, "hand_st_conventional.cdl", " xp", " pstack")
    assert cdl_devices(path, "st_conventional")["M6"] == (PMOS, 8.0, 0.45)


@pytest.mark.parametrize("old, new, message", [
    ("w=64u", "w=64x", "not a number: '64x'"),
    ("w=64u ", "", "MM5 has no w"),
    ("MM5 n_n n_cn iovss sub!", "MM5 n_n n_cn iovss", "MM5 has 3 nets"),
    ("ng=1 m=2", "ng=1 m=0", "MM1 has w = 2.5 um, l = 0.45 um and m = 0"),
    ("ng=1 m=2", "ng=1 m=1.5", "and m = 1.5"),
    ("n_p well sg13_hv_pmos w=32u l=0.45u", "n_p well sg13_hv_pmos w=32u l=0.5u",
     "MM6.0. differs from the other lines of M6"),
    ("MM6[0] iovdd n_cn n_p", "MM6[0] iovdd Y n_p", "MM6.0. differs from the other lines of M6"),
])
def test_garbled_cdl_fails(tmp_path, old, new, message):
    path = rewritten(tmp_path, "hand_st_alsarawi_fingers.cdl", old, new)
    with pytest.raises(HandError, match=message):
        cdl_devices(path, "st_alsarawi")


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(HandError, match="CDL not found"):
        cdl_devices(tmp_path / "st_alsarawi.cdl", "st_alsarawi")


def test_missing_cell_fails():
    with pytest.raises(HandError, match="no .subckt st_steyaert"):
        cdl_devices(CASES / "hand_st_alsarawi_fingers.cdl", "st_steyaert")


@pytest.mark.parametrize("cell", ["st_conventional", "st_steyaert", "st_alsarawi"])
def test_drawn_schematics_fit_their_equations(tmp_path, cell):
    cdl_path = netlist.netlist_cell(ROOT / "schem" / f"{cell}.sch", tmp_path)
    found = hand_thresholds(cell, cdl_devices(cdl_path, cell), laws, VDD)
    assert 0 < found.vlh < found.vhl < VDD


# -----------------------------------------------------------------------------
# Fitted devices
# -----------------------------------------------------------------------------

def test_drawn_receivers_with_fitted_devices(tmp_path):
    fitted = {device: fit.fit_device(device, LENGTH, "tt", 27.0, run_dir=tmp_path / "fit" / device)
              for device in (NMOS, PMOS)}

    def fitted_laws(device, length):
        assert length == pytest.approx(LENGTH)
        return fitted[device]

    for device, law in fitted.items():
        print(f"{device}: KP {law.kp * 1e6:.2f} uA/V^2, V_th0 {law.vth0:.4f} V")
    for cell in ("st_conventional", "st_alsarawi", "st_steyaert"):
        cdl_path = netlist.netlist_cell(ROOT / "schem" / f"{cell}.sch", tmp_path / "cdl")
        found = hand_thresholds(cell, cdl_devices(cdl_path, cell), fitted_laws, VDD)
        print(f"{cell} hand {equations_of(cell)} at tt, 27 C, {VDD} V: "
              f"V_HL {found.vhl:.4f} V, V_LH {found.vlh:.4f} V")
        assert 0 < found.vlh < found.vhl < VDD

