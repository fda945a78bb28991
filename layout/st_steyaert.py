# =============================================================================
# st_steyaert.py    Layout of the five-transistor Steyaert Schmitt trigger
# =============================================================================
#
# klayout -zz -rd cdl_file=build/cdl/st_steyaert.cdl -rd out=build/gds/st_steyaert.gds
#         -r layout/st_steyaert.py

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw  # noqa: E402
from draw import centre, middle, strips  # noqa: E402

CELL = "st_steyaert"

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------

COLUMNS   = (5.0, 7.5, 10.0)   # left Activ edge: input pair, output pair, feedback NMOS
P_BOTTOM  = 104.0              # PMOS row, under the iovdd rail
N_BOTTOM  = 124.0              # NMOS row, under the iovss rail
BRIDGE    = 117.0              # poly stubs out to the A and v1 contacts
A_X       = 4.4                # left of the input gate, clear of the v1 bar
V1_X      = 6.8
Y_GATE    = 114.0              # contact to the feedback gate (net Y)
TAP_X     = 13.0


def main(cdl_path, out_path):
    sub, canvas = draw.start(CELL, cdl_path)
    box = canvas.box

    draw.check_fingers(sub, ("M1", "M2", "M3", "M4"), 1, "the floorplan has one gate per column")
    draw.check_fingers(sub, ("M5",), 2, "so that the feedback NMOS has a single drain on v1")

    # devices: each inverter's PMOS and NMOS share one poly line
    pmos, nmos = draw.columns(canvas, sub, COLUMNS, (("M2", "M1"), ("M4", "M3")), P_BOTTOM, N_BOTTOM)
    m5 = draw.mos(canvas, sub, "M5", COLUMNS[2], N_BOTTOM)

    p_top = max(p["activ"][0][3] for p in pmos)
    y_ss = draw.rail_above(canvas.template, "iovss", P_BOTTOM).y0 + 1.6
    ntap = draw.tap(canvas, sub, "R1", TAP_X, P_BOTTOM + 3.5)
    ptap = draw.tap(canvas, sub, "R2", TAP_X, y_ss - 0.5)

    # wells and oxide
    p_left = pmos[0]["activ"][0][0]
    draw.enclose(canvas, "NWell", [p["activ"][0] for p in pmos] + ntap["activ"], 0.62)
    box("ThickGateOx", min(p_left - 0.7, A_X - 0.5), P_BOTTOM - 0.7,
        ntap["activ"][0][2] + 1.0, ptap["activ"][0][3] + 1.1)

    # stubs out to the input and v1 contacts
    gate_a, gate_v1 = (p["poly"][0] for p in pmos)
    y_bridge = BRIDGE + 0.225
    canvas.stub(gate_a, A_X, y_bridge, reach=0.225)
    canvas.stub(gate_v1, V1_X, y_bridge)

    # input A: contact on its stub, Metal2 to the top edge
    canvas.gate_pin("A", A_X, y_bridge)

    # net v1: M2 and M1 drains, gates of M4 and M3
    p1_src, p1_drn = strips(pmos[0])
    n1_src, n1_drn = strips(nmos[0])
    canvas.join_drains(p1_drn, n1_drn)
    canvas.gate_contact(V1_X, y_bridge)
    box("Metal1", p1_drn[0], y_bridge - 0.15, V1_X, y_bridge + 0.15)

    # net v1: M5 drain, over a Metal2 bar
    m5_drain = m5["metal1"][1]
    canvas.bar([centre(n1_drn), centre(m5_drain)], middle(m5_drain))

    # output Y: M4 and M3 drains, M5 gate
    p2_src, p2_drn = strips(pmos[1])
    n2_src, n2_drn = strips(nmos[1])
    y_pin = n2_drn[3] + 1.0
    box("Metal1", p2_drn[0], p2_drn[3] - 0.1, p2_drn[2], y_pin)
    canvas.landing("Y", centre(p2_drn), y_pin)
    canvas.gate_bar(m5["poly"], Y_GATE)
    gate_x = centre(m5["poly"][0])
    canvas.gate_contact(gate_x, Y_GATE)
    box("Metal1", p2_drn[0], Y_GATE - 0.15, gate_x, Y_GATE + 0.15)

    # iovdd: M2 and M4 sources, well tap
    for strip in (p1_src, p2_src):
        canvas.strap(strip, (P_BOTTOM + p_top) / 2)
    draw.tie_tap(canvas, ntap)

    # iovss: M1, M3 and M5 sources, body tap
    for strip in [n1_src, n2_src] + m5["metal1"][0::2]:
        canvas.strap(strip, y_ss)
    draw.tie_tap(canvas, ptap)

    draw.frame(canvas, sub)
    canvas.write(out_path)


draw.entry(globals(), main)
