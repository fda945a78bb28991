# =============================================================================
# test_fit.py    Square-law fit of the hv devices
# =============================================================================

import re
from types import SimpleNamespace

import pytest

from lumen_hyst import ROOT, fit
from lumen_hyst import config as signoff_config
from lumen_hyst.cells import RECEIVER_CONFIG
from lumen_hyst.fit import MIN_POINTS, WINDOW, FitError, SquareLaw, fit_table, read_table
from lumen_hyst.ngspice import Workers, model_lines

BIAS_DECK = ROOT / "tests" / "cases" / "fit_bias_point.sp"

# beta = KP/2 W/L = 100e-6 * 20 = 2 mA/V^2, and V_TH = 0.8, 0.9 and 1.0 V at
# V_SB = 0.4, 0.8 and 1.2 V; at V_SB = 0.4 V and V_GS = 1.3 V that gives
# 2e-3 * 0.5^2 = 0.5 mA
KP, VTH0, PSI = 200e-6, 0.7, 0.25
WIDTH, LENGTH = 10.0, 0.5
BETA = 2e-3
VSBS = (0.0, 0.4, 0.8, 1.2)


def square_law(vsbs=VSBS, step=0.01, top=3.3, betas=None):
    """Rows of (vsb, vgs, id) of an ideal device on a regular V_GS grid."""
    rows = []
    for vsb in vsbs:
        beta = (betas or {}).get(vsb, BETA)
        vth = VTH0 + PSI * vsb
        count = round(top / step)
        for i in range(count + 1):
            vgs = i * step
            rows.append((vsb, vgs, beta * max(vgs - vth, 0.0) ** 2))
    return rows


def window_rows(count):
    """Each V_SB with count points inside the fit window and one past it."""
    rows = []
    for vsb in VSBS:
        vth = VTH0 + PSI * vsb
        spacing = (WINDOW[1] - WINDOW[0]) / count
        points = [0.0, vth - 0.1] + [vth + WINDOW[0] + (k + 0.5) * spacing for k in range(count + 1)]
        rows += [(vsb, vgs, BETA * max(vgs - vth, 0.0) ** 2) for vgs in points]
    return rows


def write_table(path, rows):
    lines = [" v-sweep         vsb             vgs             id"]
    for vsb, vgs, current in rows:
        lines.append(f" {vgs: .8e} {vsb: .8e} {vgs: .8e} {current: .8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Synthetic tables

def test_fit_recovers_a_square_law(tmp_path):
    rows = square_law()
    assert (0.4, pytest.approx(1.3), pytest.approx(0.5e-3)) in [row for row in rows if row[0] == 0.4]
    kp, vth0, psi = fit_table(read_table(write_table(tmp_path / "fit.txt", rows)), WIDTH, LENGTH)
    # the table keeps nine digits, which is as far as the figures can agree
    assert kp == pytest.approx(KP, rel=1e-6)
    assert vth0 == pytest.approx(VTH0, abs=1e-6)
    assert psi == pytest.approx(PSI, abs=1e-6)


@pytest.mark.parametrize("vsbs", [VSBS, VSBS[::-1]])
def test_kp_comes_from_the_least_body_bias_in_either_order(vsbs):
    # beta 1.5 times larger away from V_SB = 0, so a wrong pick shows as 300e-6
    betas = {vsb: 1.5 * BETA for vsb in VSBS if vsb}
    kp, vth0, psi = fit_table(square_law(vsbs=vsbs, betas=betas), WIDTH, LENGTH)
    assert kp == pytest.approx(KP, rel=1e-9)
    assert (vth0, psi) == (pytest.approx(VTH0, abs=1e-9), pytest.approx(PSI, abs=1e-9))


@pytest.mark.parametrize("slopes, expected", [((2.0, 1.0), 0.5), ((1.0, 2.0), 0.75)])
def test_first_estimate_follows_the_steepest_step(slopes, expected):
    # sqrt(I_D) is zero up to 0.5 V and rises with one slope to 1.0 V and then with
    # the other: the steeper part extends to zero at 0.5 V, or 1.0 - 0.5/2 = 0.75 V
    vgs = [i * 0.1 for i in range(16)]
    roots = [0.0 if v <= 0.5 else slopes[0] * (v - 0.5) if v <= 1.0
             else slopes[0] * 0.5 + slopes[1] * (v - 1.0) for v in vgs]
    assert fit.first_threshold(vgs, roots, "case") == pytest.approx(expected)


def test_square_law_current_and_beta():
    law = SquareLaw("sg13_hv_nmos", WIDTH, LENGTH, "tt", 27.0, KP, VTH0, PSI)
    assert law.beta() == pytest.approx(BETA)
    assert law.beta(width=5.0) == pytest.approx(BETA / 2)
    assert law.current(1.3, vsb=0.4) == pytest.approx(0.5e-3)
    assert law.current(1.3, vsb=0.4, length=1.0) == pytest.approx(0.25e-3)
    assert law.current(0.79, vsb=0.4) == 0.0


# Window

def test_window_with_enough_points_passes():
    kp, vth0, psi = fit_table(window_rows(MIN_POINTS), WIDTH, LENGTH)
    assert (kp, vth0, psi) == (pytest.approx(KP), pytest.approx(VTH0), pytest.approx(PSI))


def test_window_one_point_short_fails(tmp_path):
    path = write_table(tmp_path / "fit.txt", window_rows(MIN_POINTS - 1))
    with pytest.raises(FitError, match=rf"fit.txt: V_SB = 0 V: {MIN_POINTS - 1} points between "
                                       rf"0.9 and 1.7 V, fewer than {MIN_POINTS}"):
        fit_table(read_table(path), WIDTH, LENGTH, source=path)


# V_TH at V_SB = 1.2 V is 1.0 V, so the window of that sweep ends at 2.0 V
@pytest.mark.parametrize("top, passes", [(1.99, False), (2.01, True)])
def test_sweep_must_reach_the_window_top(top, passes):
    rows = square_law(top=top)
    if passes:
        assert fit_table(rows, WIDTH, LENGTH)[0] == pytest.approx(KP)
    else:
        with pytest.raises(FitError, match=r"V_SB = 1.2 V: sweep ends at 1.99 V, short of the window top 2 V"):
            fit_table(rows, WIDTH, LENGTH)


# Tables that cannot be fitted

def test_one_body_bias_fails():
    with pytest.raises(FitError, match="1 V_SB value"):
        fit_table(square_law(vsbs=(0.0,)), WIDTH, LENGTH)


def test_no_zero_body_bias_fails():
    with pytest.raises(FitError, match=r"no sweep at V_SB = 0 \(least is 0.4 V\)"):
        fit_table(square_law(vsbs=VSBS[1:]), WIDTH, LENGTH)


def test_no_current_fails():
    rows = [(vsb, vgs, 0.0) for vsb, vgs, _ in square_law()]
    with pytest.raises(FitError, match="V_SB = 0 V: the current never rises"):
        fit_table(rows, WIDTH, LENGTH)


def test_falling_gate_voltage_fails():
    rows = square_law()
    rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(FitError, match="V_SB = 0 V: V_GS does not rise at 0.1 V"):
        fit_table(rows, WIDTH, LENGTH)


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "fit.txt", square_law())
    lines = path.read_text().splitlines()
    lines[40] = " 3.90000000e-01  0.00000000e+00  Error: no such vector"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match=r"fit.txt:41: unparsed line"):
        read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text(" v-sweep vsb vgs\n 0 0 0\n 0.01 0 0.01\n")
    with pytest.raises(FitError, match=r"fit.txt: no column id"):
        read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match=r"fit.txt: table not found"):
        read_table(tmp_path / "fit.txt")


# Devices and sizes

@pytest.mark.parametrize("device, width, length, passes", [
    ("sg13_hv_nmos", 10.0, 0.45, True),
    ("sg13_hv_nmos", 10.0, 0.449, False),
    ("sg13_hv_pmos", 10.0, 0.40, True),
    ("sg13_hv_pmos", 10.0, 0.399, False),
    ("sg13_hv_nmos", 0.30, 0.45, True),
    ("sg13_hv_nmos", 0.299, 0.45, False),
    ("sg13_hv_pmos", 10.0, 0.45, True),
    ("sg13_hv_pmos", 10.001, 0.45, False),
])
def test_size_limits(device, width, length, passes):
    if passes:
        fit.check_device(device, width, length)
    else:
        with pytest.raises(FitError, match=rf"{device}: (width|length) "):
            fit.check_device(device, width, length)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "nokit_nmos"])
def test_unknown_device_fails(device):
    with pytest.raises(FitError, match=rf"unknown device '{device}'"):
        fit.fit_device(device, 0.45, "tt", 27.0)


def test_short_device_fails_before_any_run(tmp_path):
    with pytest.raises(FitError, match="length 0.449 um below 0.45 um"):
        fit.fit_device("sg13_hv_nmos", 0.449, "tt", 27.0, run_dir=tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_unknown_process_fails(tmp_path):
    with pytest.raises(FitError, match="unknown process 'xx'"):
        fit.fit_device("sg13_hv_nmos", 0.45, "xx", 27.0, run_dir=tmp_path / "run")


def test_corner_gives_its_process():
    assert signoff_config.corner(RECEIVER_CONFIG, "typ").process == "tt"
    assert signoff_config.corner(RECEIVER_CONFIG, "slow").process == "ss"


def test_command_fails_on_an_unknown_corner(capsys):
    assert fit.main(["sg13_hv_nmos", "--length", "0.45", "--corner", "nocorner"]) == 1
    assert "no corner 'nocorner'" in capsys.readouterr().err


# Against a second simulation

GATE, BODY = 1.55, 0.6


@pytest.fixture(scope="module")
def laws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    found = {device: fit.fit_device(device, 0.45, "tt", 27.0, run_dir=folder / device)
             for device in fit.DEVICES}
    for law in found.values():
        print(f"{law.device}: kp = {law.kp:.4g}, vth0 = {law.vth0:.4f}, psi = {law.psi:.4f}")
    return found


@pytest.fixture(scope="module")
def bias_point(tmp_path_factory):
    title, *body = BIAS_DECK.read_text().splitlines()
    header = [*model_lines(SimpleNamespace(process="tt")), ".temp 27",
              f".param rail=3.3 vgs={GATE} vsb={BODY} w=10u l=0.45u"]

    def read(folder):
        log = (folder / f"{BIAS_DECK.stem}.log").read_text()
        found = {}
        for device in fit.DEVICES:
            name = "id_" + device.rsplit("_", 1)[1]
            match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
            assert match, f"{name} not printed:\n{log}"
            found[device] = float(match.group(1))
        return found

    workers = Workers(tmp_path_factory.mktemp("bias_point"), 1)
    return workers.run("\n".join([title, *header, *body]) + "\n", BIAS_DECK.name, read)


@pytest.mark.parametrize("device", fit.DEVICES)
def test_fit_predicts_a_bias_outside_its_table(laws, bias_point, device):
    # At tt and 27 C the fit lies 8.4 % below ngspice for the NMOS and 0.5 %
    # for the PMOS. The NMOS miss is mostly channel-length modulation with its
    # drain at the rail, which the square law leaves out. A factor of 2 in beta
    # lands far outside 20 %.
    predicted = laws[device].current(GATE, BODY)
    simulated = bias_point[device]
    print(f"{device}: predicted {predicted:.4g} A, simulated {simulated:.4g} A")
    assert simulated > 0
    assert predicted == pytest.approx(simulated, rel=0.2)


def test_command_prints_figures(tmp_path, capsys, laws):
    assert fit.main(["sg13_hv_nmos", "--length", "0.45", "--process", "tt", "--temp", "27",
                     "--run-dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["kp", "psi", "vth0"]
    law = laws["sg13_hv_nmos"]
    assert float(printed["kp"]) == pytest.approx(law.kp, rel=1e-5)
    assert float(printed["vth0"]) == pytest.approx(law.vth0, rel=1e-5)
    assert float(printed["psi"]) == pytest.approx(law.psi, rel=1e-5)
