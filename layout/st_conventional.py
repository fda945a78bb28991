# =============================================================================
# st_conventional.py    Layout of the six-transistor Schmitt trigger
# =============================================================================
#
# klayout -zz -rd cdl_file=build/cdl/st_conventional.cdl -rd out=build/gds/st_conventional.gds
#         -r layout/st_conventional.py

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw  # noqa: E402
from draw import centre, strips  # noqa: E402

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


def main(cdl_path, out_path):
    sub, canvas = draw.start(CELL, cdl_path)
    tmpl = canvas.template
    box = canvas.box

    draw.check_fingers(sub, ("M1", "M2", "M3", "M4", "M5", "M6"), 1,
                       "the floorplan has one gate per column")

    # devices: each column's PMOS and NMOS share one poly line
    pmos, nmos = draw.columns(canvas, sub, COLUMNS, (("M4", "M1"), ("M5", "M2"), ("M6", "M3")),
                              P_BOTTOM, N_BOTTOM)

    p_top = max(p["activ"][0][3] for p in pmos)
    n_top = max(n["activ"][0][3] for n in nmos)
    ntap = draw.tap(canvas, sub, "R1", TAP_X, P_BOTTOM + 3.5)
    ptap = draw.tap(canvas, sub, "R2", TAP_X, n_top - 0.9)

    # wells and oxide
    p_left = pmos[0]["activ"][0][0]
    tap_right = ntap["activ"][0][2]
    draw.enclose(canvas, "NWell", [p["activ"][0] for p in pmos] + ntap["activ"], 0.62)
    box("ThickGateOx", p_left - 0.7, P_BOTTOM - 0.7, tap_right + 1.0, n_top + 1.2)

    # input gates joined by a bridge
    gate1, gate2, gate3 = (p["poly"][0] for p in pmos)
    box("GatPoly", gate1[0], A_BRIDGE, gate2[2], A_BRIDGE + 0.45)

    # input A: contact on the bridge, Metal2 to the top edge
    canvas.gate_pin("A", A_X, A_BRIDGE + 0.225)

    # output Y: drains of M5 and M2, feedback gates of M6 and M3
    p2_src, p2_drn = strips(pmos[1])
    n2_src, n2_drn = strips(nmos[1])
    x_y = centre(p2_drn)
    box("Metal1", p2_drn[0], p2_drn[3] - 0.1, p2_drn[2], n2_drn[3] + 1.2)
    gate_x = centre(gate3)
    canvas.gate_contact(gate_x, Y_GATE)
    box("Metal1", p2_drn[0], Y_GATE - 0.15, gate_x, Y_GATE + 0.15)
    canvas.landing("Y", x_y, n2_drn[3] + 1.0)

    # net xp: M4 drain, M5 source, M6 source
    p1_src, p1_drn = strips(pmos[0])
    p3_src, p3_drn = strips(pmos[2])
    canvas.bar([centre(p1_drn), centre(p2_src), centre(p3_src)], XP_BAR)

    # net xn: M1 drain, M2 source, M3 source
    n1_src, n1_drn = strips(nmos[0])
    n3_src, n3_drn = strips(nmos[2])
    bar = n_top - 1.5
    box("Metal1", n1_drn[0], bar - 0.1, n2_src[2], bar + 0.1)
    canvas.bar([centre(n2_src), centre(n3_src)], XN_BAR)

    # iovdd: M4 source, M3 drain, well tap
    iovdd_rail = max((r for r in tmpl.rails_of("iovdd", "Metal3")), key=lambda r: r.y1)
    canvas.strap(p1_src, (P_BOTTOM + p_top) / 2)
    canvas.strap(n3_drn, iovdd_rail.y1 - 0.7)
    draw.tie_tap(canvas, ntap)

    # iovss: M1 source, M6 drain, body tap
    y_ss = draw.rail_above(tmpl, "iovss", P_BOTTOM).y0 + 1.6
    canvas.strap(n1_src, y_ss)
    x_m6 = TAP_X - 0.8
    y_m6 = P_BOTTOM + 2.0
    box("Metal1", p3_drn[0], y_m6 - 0.1, x_m6, y_m6 + 0.1)
    canvas.via(x_m6, y_m6, "Metal1", "Metal2")
    box("Metal2", x_m6 - 0.195, y_m6, x_m6 + 0.195, y_ss)
    canvas.via(x_m6, y_ss, "Metal2", "Metal3")
    draw.tie_tap(canvas, ptap)

    draw.frame(canvas, sub)
    canvas.write(out_path)


draw.entry(globals(), main)
