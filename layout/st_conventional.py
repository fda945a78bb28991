# =============================================================================
# st_conventional.py    Layout of the six-transistor Schmitt trigger
# =============================================================================
#
# klayout -zz -rd cdl_file=build/cdl/st_conventional.cdl -rd out=build/gds/st_conventional.gds
#         -r layout/st_conventional.py

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cdl       # noqa: E402
import draw      # noqa: E402
import template  # noqa: E402

CELL = "st_conventional"

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------

COLUMNS   = (5.0, 7.5, 10.0)   # left Activ edge of each P/N column
P_BOTTOM  = 104.0              # PMOS row, under the iovdd rail
N_BOTTOM  = 124.0              # NMOS row, under the iovss rail
Y_GATE    = 114.0              # contact to the feedback gates (net Y)
A_BRIDGE  = 117.0              # poly bridge joining the input gates
A_X       = 6.8
XP_BAR    = 110.5              # Metal2 bar of net xp
XN_BAR    = 124.6              # Metal2 bar of net xn
TAP_X     = 13.0


def strips(device):
    """Source (left) and drain (right) Metal1 strips of a one-finger PCell."""
    left, right = device["metal1"][0], device["metal1"][-1]
    return left, right


def centre(box):
    return (box[0] + box[2]) / 2


def main(cdl_path, out_path):
    sub = cdl.read(cdl_path, CELL)
    tmpl = template.load()
    canvas = draw.Canvas(CELL, tmpl)
    box = canvas.box

    def size(name):
        device = cdl.find(sub, name)
        return device, {"w": f"{device.um('w'):.3f}u", "l": f"{device.um('l'):.3f}u",
                        "ng": str(int(device.params.get("ng", 1)))}

    for name in ("M1", "M2", "M3", "M4", "M5", "M6"):
        device, params = size(name)
        cdl.check_mos(device)
        if params["ng"] != "1":
            raise cdl.CdlError(f"{CELL}: {name} must have one finger, the floorplan has one gate per column")

    # devices
    pmos, nmos = [], []
    for column, (p_name, n_name) in zip(COLUMNS, (("M4", "M1"), ("M5", "M2"), ("M6", "M3"))):
        _, p_params = size(p_name)
        _, n_params = size(n_name)
        pmos.append(canvas.pcell("pmosHV", p_params, column, P_BOTTOM))
        nmos.append(canvas.pcell("nmosHV", n_params, column, N_BOTTOM))

    well_tap = cdl.find(sub, "R1")
    body_tap = cdl.find(sub, "R2")
    p_top = max(p["activ"][0][3] for p in pmos)
    n_top = max(n["activ"][0][3] for n in nmos)
    well_w, well_l = cdl.tap_size(well_tap)
    body_w, body_l = cdl.tap_size(body_tap)
    ntap = canvas.pcell("ntap1", {"w": f"{well_w:.3f}u", "l": f"{well_l:.3f}u"},
                        TAP_X, P_BOTTOM + 3.5)
    ptap = canvas.pcell("ptap1", {"w": f"{body_w:.3f}u", "l": f"{body_l:.3f}u"},
                        TAP_X, n_top - 0.9)

    # wells and oxide
    p_left = pmos[0]["activ"][0][0]
    tap_right = ntap["activ"][0][2]
    box("NWell", p_left - 0.62, P_BOTTOM - 0.62, max(tap_right, pmos[-1]["activ"][0][2]) + 0.62, p_top + 0.62)
    box("ThickGateOx", p_left - 0.7, P_BOTTOM - 0.7, tap_right + 1.0, n_top + 1.2)

    # gates: each column's PMOS and NMOS share one poly line
    for p, n in zip(pmos, nmos):
        gate_p, gate_n = p["poly"][0], n["poly"][0]
        box("GatPoly", gate_p[0], gate_p[3], gate_p[2], gate_n[1])
    gate1, gate2, gate3 = (p["poly"][0] for p in pmos)
    box("GatPoly", gate1[0], A_BRIDGE, gate2[2], A_BRIDGE + 0.45)

    # input A: contact on the bridge, Metal2 to the top edge
    canvas.contacts(A_X - 0.08, A_BRIDGE + 0.145, A_X + 0.08, A_BRIDGE + 0.305, margin=0.0)
    y_a = A_BRIDGE + 0.225
    box("Metal1", A_X - 0.195, y_a - 0.195, A_X + 0.195, y_a + 0.195)
    canvas.via(A_X, y_a, "Metal1", "Metal2")
    canvas.signal_pin("A", A_X, y_a - 0.195)

    # output Y: drains of M5 and M2, feedback gates of M6 and M3
    p2_src, p2_drn = strips(pmos[1])
    n2_src, n2_drn = strips(nmos[1])
    x_y = centre(p2_drn)
    box("Metal1", p2_drn[0], p2_drn[3] - 0.1, p2_drn[2], n2_drn[3] + 1.2)
    gate_x = centre(gate3)
    canvas.contacts(gate_x - 0.08, Y_GATE - 0.08, gate_x + 0.08, Y_GATE + 0.08, margin=0.0)
    box("Metal1", gate_x - 0.18, Y_GATE - 0.15, gate_x + 0.18, Y_GATE + 0.15)
    box("Metal1", p2_drn[0], Y_GATE - 0.15, gate_x, Y_GATE + 0.15)
    y_pin = n2_drn[3] + 1.0
    box("Metal1", x_y - 0.195, y_pin - 0.195, x_y + 0.195, y_pin + 0.195)
    canvas.via(x_y, y_pin, "Metal1", "Metal2")
    canvas.signal_pin("Y", x_y, y_pin - 0.195)

    # net xp: M4 drain, M5 source, M6 source
    p1_src, p1_drn = strips(pmos[0])
    p3_src, p3_drn = strips(pmos[2])
    xp = [centre(p1_drn), centre(p2_src), centre(p3_src)]
    for x in xp:
        canvas.via(x, XP_BAR, "Metal1", "Metal2")
    box("Metal2", xp[0] - 0.195, XP_BAR - 0.195, xp[-1] + 0.195, XP_BAR + 0.195)

    # net xn: M1 drain, M2 source, M3 source
    n1_src, n1_drn = strips(nmos[0])
    n3_src, n3_drn = strips(nmos[2])
    bar = n_top - 1.5
    box("Metal1", n1_drn[0], bar - 0.1, n2_src[2], bar + 0.1)
    for x in (centre(n2_src), centre(n3_src)):
        canvas.via(x, XN_BAR, "Metal1", "Metal2")
    box("Metal2", centre(n2_src) - 0.195, XN_BAR - 0.195, centre(n3_src) + 0.195, XN_BAR + 0.195)

    # iovdd: M4 source, M3 drain, well tap
    iovdd_rail = max((r for r in tmpl.rails_of("iovdd", "Metal3")), key=lambda r: r.y1)
    canvas.via(centre(p1_src), (P_BOTTOM + p_top) / 2, "Metal1", "Metal3")
    y_n3 = iovdd_rail.y1 - 0.7
    box("Metal1", n3_drn[0], y_n3, n3_drn[2], n3_drn[1] + 0.2)
    canvas.via(centre(n3_drn), y_n3, "Metal1", "Metal3")
    tap_box = ntap["metal1"][0]
    canvas.via(centre(tap_box), (tap_box[1] + tap_box[3]) / 2, "Metal1", "Metal3")

    # iovss: M1 source, M6 drain, body tap
    iovss_rail = min((r for r in tmpl.rails_of("iovss", "Metal3") if r.y0 > P_BOTTOM), key=lambda r: r.y0)
    y_ss = iovss_rail.y0 + 1.6
    box("Metal1", n1_src[0], n1_src[3] - 0.2, n1_src[2], y_ss)
    canvas.via(centre(n1_src), y_ss, "Metal1", "Metal3")
    x_m6 = TAP_X - 0.8
    y_m6 = P_BOTTOM + 2.0
    box("Metal1", p3_drn[0], y_m6 - 0.1, x_m6, y_m6 + 0.1)
    canvas.via(x_m6, y_m6, "Metal1", "Metal2")
    box("Metal2", x_m6 - 0.195, y_m6, x_m6 + 0.195, y_ss)
    canvas.via(x_m6, y_ss, "Metal2", "Metal3")
    tap_box = ptap["metal1"][0]
    canvas.via(centre(tap_box), (tap_box[1] + tap_box[3]) / 2, "Metal1", "Metal3")

    # template
    canvas.boundary()
    canvas.rails()
    taps = {}
    for net, names in (("iovss", ("R3", "R4")), ("vss", ("R5", "R6"))):
        sizes = {tuple(round(v, 3) for v in cdl.tap_size(cdl.find(sub, n))) for n in names}
        if len(sizes) != 1:
            raise cdl.CdlError(f"{CELL}: band taps {names} differ in size")
        taps[net] = sizes.pop()
    canvas.bands(taps)

    canvas.write(out_path)


draw.entry(globals(), main)
