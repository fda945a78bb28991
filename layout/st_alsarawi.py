# =============================================================================
# st_alsarawi.py    Layout of the Al-Sarawi low-power Schmitt trigger
# =============================================================================
#
# klayout -zz -rd cdl_file=build/cdl/st_alsarawi.cdl -rd out=build/gds/st_alsarawi.gds
#         -r layout/st_alsarawi.py

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cdl   # noqa: E402
import draw  # noqa: E402
from draw import centre, middle, strips  # noqa: E402

CELL = "st_alsarawi"

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------

COLUMNS         = (5.8, 9.2)   # left Activ edge: input pair, second inverter
FEEDBACK_X      = 5.0          # left Activ edge of M6 and M5
FINGER_SPACE    = 0.38         # finger pitch of the HV PCells beyond L
Y_CLEAR         = 0.7          # first strip offset, via pad, Metal2 space, half the Y pin
GAP_Y           = 117.0        # gate contacts, A and Y, between the PMOS and NMOS rows
GAP_HALF        = 1.75
WELL_GAP        = 3.5          # M6 to the PMOS row, across both n-well edges
ROW_GAP         = 1.6          # NMOS row to M5
GATE_BAR        = 0.9          # M6 and M5 gate bars beyond their Activ
CONTACT_SHIFT   = 0.6          # gate contact beyond the last strip
Y_CONTACT_SHIFT = 0.4          # Y contact left of the vcn strip that crosses the gap
A_X             = 4.4
Y_X             = 12.5
VCN_X           = 13.2         # Metal2 riser of vcn, right of the Y pin
TAP_X           = 14.0
R7_SHIFT        = 0.6          # R7 right of the input pair's Activ
RAIL_MARGIN     = 0.5


def check(sub):
    draw.check_fingers(sub, ("M1", "M2", "M3", "M4"), 1, "the floorplan has one gate per column")
    for name in ("M5", "M6"):
        length = cdl.find(sub, name).um("l")
        most = int((Y_X - Y_CLEAR - FEEDBACK_X) / (length + FINGER_SPACE) + 1e-6)
        draw.check_fingers(sub, (name,), most,
                           f"so that its strips at l={length:.2f} um stay clear of the Y pin")


def within(y, rail):
    return min(max(y, rail.y0 + RAIL_MARGIN), rail.y1 - RAIL_MARGIN)


def gate_to_vcn(canvas, device, y):
    """Join the gate fingers at height y and carry them to the vcn riser."""
    x = centre(device["metal1"][-1]) + CONTACT_SHIFT
    canvas.gate_bar(device["poly"], y, right=x + 0.15)
    canvas.gate_contact(x, y)
    canvas.box("Metal1", x, y - 0.15, VCN_X, y + 0.15)
    canvas.via(VCN_X, y, "Metal1", "Metal2")


def main(cdl_path, out_path):
    sub, canvas = draw.start(CELL, cdl_path)
    tmpl = canvas.template
    box = canvas.box

    check(sub)

    # rows, from the gap outwards
    p_top = GAP_Y - GAP_HALF
    n_bottom = GAP_Y + GAP_HALF
    p_bottom = p_top - max(draw.finger(sub, name) for name in ("M2", "M4"))
    n_top = n_bottom + max(draw.finger(sub, name) for name in ("M1", "M3"))
    m6_top = p_bottom - WELL_GAP
    m5_bottom = n_top + ROW_GAP

    # devices
    pmos, nmos = draw.columns(canvas, sub, COLUMNS, (("M2", "M1"), ("M4", "M3")), p_bottom, n_bottom)
    m6 = draw.mos(canvas, sub, "M6", FEEDBACK_X, m6_top - draw.finger(sub, "M6"))
    m5 = draw.mos(canvas, sub, "M5", FEEDBACK_X, m5_bottom)
    m6_activ, m5_activ = m6["activ"][0], m5["activ"][0]

    iovdd_rail = max(tmpl.rails_of("iovdd", "Metal3"), key=lambda r: r.y1)
    y_dd = within(middle(m6_activ), iovdd_rail)
    y_ss = within(middle(m5_activ), draw.rail_above(tmpl, "iovss", GAP_Y))
    ntap = draw.tap(canvas, sub, "R1", TAP_X, y_dd - 0.5)
    ptap = draw.tap(canvas, sub, "R2", TAP_X, y_ss - 0.5)
    vtap = draw.tap(canvas, sub, "R7", pmos[0]["activ"][0][2] + R7_SHIFT, p_bottom)

    # wells and oxide
    draw.enclose(canvas, "NWell", [m6_activ] + ntap["activ"], 0.62)
    draw.enclose(canvas, "NWell", [p["activ"][0] for p in pmos] + vtap["activ"], 0.62)
    y_m6_gate = m6_activ[1] - GATE_BAR
    y_m5_gate = m5_activ[3] + GATE_BAR
    box("ThickGateOx", A_X - 0.5, y_m6_gate - 0.725, ntap["activ"][0][2] + 1.0, y_m5_gate + 0.725)

    # input A: stub off the input gate, Metal2 to the top edge
    gate_a, gate_y = (p["poly"][0] for p in pmos)
    canvas.stub(gate_a, A_X, GAP_Y, reach=0.225)
    canvas.gate_pin("A", A_X, GAP_Y)

    # output Y: M2 and M1 drains, gates of M4 and M3
    a_p_src, a_p_drn = strips(pmos[0])
    a_n_src, a_n_drn = strips(nmos[0])
    b_p_src, b_p_drn = strips(pmos[1])
    b_n_src, b_n_drn = strips(nmos[1])
    canvas.join_drains(a_p_drn, a_n_drn)
    x_gate = b_p_drn[0] - Y_CONTACT_SHIFT
    canvas.stub(gate_y, x_gate, GAP_Y)
    canvas.gate_contact(x_gate, GAP_Y)
    box("Metal1", a_p_drn[0], GAP_Y - 0.15, x_gate, GAP_Y + 0.15)

    # output Y: over Metal2 to its pin, clear of the M5 strips
    x_y = centre(a_p_drn)
    canvas.via(x_y, GAP_Y, "Metal1", "Metal2")
    box("Metal2", x_y, GAP_Y - 0.145, Y_X, GAP_Y + 0.145)
    canvas.signal_pin("Y", Y_X, GAP_Y - 0.145)

    # net vcn: M4 and M3 drains, gates of M6 and M5 on a Metal2 riser
    canvas.join_drains(b_p_drn, b_n_drn)
    box("Metal1", b_p_drn[0], GAP_Y - 0.15, VCN_X, GAP_Y + 0.15)
    canvas.via(VCN_X, GAP_Y, "Metal1", "Metal2")
    gate_to_vcn(canvas, m6, y_m6_gate)
    gate_to_vcn(canvas, m5, y_m5_gate)
    box("Metal2", VCN_X - 0.15, y_m6_gate, VCN_X + 0.15, y_m5_gate)

    # net vp: M6 drains, M2 and M4 sources, well tap R7
    canvas.join(m6["metal1"][1::2] + [a_p_src, b_p_src], m6_top + WELL_GAP / 2)
    tie = vtap["metal1"][0]
    y_tie = (max(tie[1], b_p_src[1]) + min(tie[3], b_p_src[3])) / 2
    box("Metal1", tie[2] - 0.1, y_tie - 0.15, b_p_src[2], y_tie + 0.15)

    # net vn: M5 drains, M1 and M3 sources
    canvas.join(m5["metal1"][1::2] + [a_n_src, b_n_src], n_top + ROW_GAP / 2)

    # iovdd: M6 sources, well tap R1
    for strip in m6["metal1"][0::2]:
        canvas.strap(strip, y_dd)
    draw.tie_tap(canvas, ntap)

    # iovss: M5 sources, body tap R2
    for strip in m5["metal1"][0::2]:
        canvas.strap(strip, y_ss)
    draw.tie_tap(canvas, ptap)

    draw.frame(canvas, sub)
    canvas.write(out_path)


draw.entry(globals(), main)
