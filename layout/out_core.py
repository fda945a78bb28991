# =============================================================================
# out_core.py    Layout of the output stage into the core
# =============================================================================
#
# klayout -zz -rd cdl_file=build/cdl/out_core.cdl -rd out=build/gds/out_core.gds
#         -r layout/out_core.py

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cdl              # noqa: E402
import draw             # noqa: E402
import template as tpl  # noqa: E402
from draw import PAD, centre, middle, strips  # noqa: E402

CELL = "out_core"

IO_PAIR    = ("M2", "M1")
CORE_PAIRS = (("M4", "M3"), ("M6", "M5"), ("M8", "M7"))   # stage 2, stage 3, thin driver
CORE_METAL = "Metal4"

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------

# stage 1, on iovdd and iovss
IO_COLUMN     = 5.0      # left Activ edge of M2 and M1
P_BOTTOM      = 104.0    # M2, under the iovdd rail
N_BOTTOM      = 124.0    # M1, under the iovss rail
A_X           = 4.4
A_Y           = 117.225
IO1_Y         = 120.5    # io1 leaves the stage-1 drains on Metal2

# stages 2 to 4, on vdd and vss
SOURCE_DRAIN  = 0.34     # Activ of a one-finger PCell beyond each side of its gate
IO1_CLEAR     = 0.52     # io1 riser to the stage-2 Activ
COLUMN_SPACE  = 1.0      # stage 2 to stage 3
OXIDE_EDGE    = 0.62     # ThickGateOx of pmosHV beyond its Activ
THIN_CLEAR    = 0.5      # ThickGateOx edge to the thin driver's Activ
TAP_SPACE     = 1.0      # last column to its taps
WELL_MARGIN   = 0.62
BAND_CLEAR    = 2.5      # core well to the edge stub, across the stub's n-well
ROW_CLEAR     = 2.0      # supply bar to the nearer row
ROW_GAP       = 2.0      # PMOS row to NMOS row, across the wellc edge
GATE_CLEAR    = 1.0      # PMOS row to the gate contacts
CONTACT_SHIFT = 0.4      # gate contact right of the drain strip that drives it


@dataclass
class Plan:
    io_tap: float        # left Activ edge of R1 and R2
    lefts: tuple         # left Activ edge of each core column
    core_tap: float      # left Activ edge of R7 and R8
    vdd_rail: tpl.Rail
    vss_rail: tpl.Rail
    vdd_y: float         # vdd bar, in a Metal3 gap under the vdd rail
    vss_y: float
    p_bottom: float
    n_bottom: float
    gate_y: float


def span(sub, pair):
    """Activ width of a one-finger column."""
    return 2 * SOURCE_DRAIN + max(cdl.find(sub, name).um("l") for name in pair)


def entry(template, net):
    """The core rail of net and the height of the via stack that meets it from a Metal3 gap."""
    rails = template.rails_of(net, CORE_METAL)
    if len(rails) != 1:
        raise tpl.TemplateError(f"expected one {net} rail on {CORE_METAL}, found {len(rails)}")
    rail = rails[0]

    # Over each core rail Metal3 carries the other core net, so the stack rises in the gap below
    low, high = draw.gap_below(template, "Metal3", rail.y0)
    y = (low + high) / 2
    for other in template.rails:
        if other.layer == CORE_METAL and other is not rail and other.y1 > y - PAD and other.y0 < rail.y0:
            raise tpl.TemplateError(f"{other.net} on {CORE_METAL} lies between the {net} rail and its gap")
    return rail, draw.snap(y)


def floorplan(sub, template):
    """Place the columns by the CDL sizes; refuse sizes the cell cannot hold."""
    draw.check_fingers(sub, IO_PAIR + sum(CORE_PAIRS, ()), 1, "the floorplan has one gate per column")

    # across: stage 1, then the core columns packed by gate length
    io_right = IO_COLUMN + span(sub, IO_PAIR)
    io1_x = io_right - draw.CONT_ACTIV - draw.CONT_SIZE / 2
    stage2 = io1_x + IO1_CLEAR
    stage3 = stage2 + span(sub, CORE_PAIRS[0]) + COLUMN_SPACE
    driver = stage3 + span(sub, CORE_PAIRS[1]) + OXIDE_EDGE + THIN_CLEAR
    core_tap = driver + span(sub, CORE_PAIRS[2]) + TAP_SPACE
    tap_width = max(cdl.tap_size(cdl.find(sub, name))[0] for name in ("R7", "R8"))
    well_right = core_tap + tap_width + WELL_MARGIN
    room = template.width - template.stub - BAND_CLEAR
    if well_right > room + 1e-6:
        raise cdl.CdlError(f"{sub.name}: the core columns and taps reach x = {well_right:.3f} um, "
                           f"past {room:.3f} um; the gates are too long for the cell")

    # up: vdd bar, PMOS row, gate contacts, NMOS row, vss bar
    vdd_rail, vdd_y = entry(template, "vdd")
    vss_rail, vss_y = entry(template, "vss")
    p_bottom = vdd_y + ROW_CLEAR
    p_top = p_bottom + max(draw.finger(sub, p) for p, _ in CORE_PAIRS)
    n_bottom = p_top + ROW_GAP
    n_top = n_bottom + max(draw.finger(sub, n) for _, n in CORE_PAIRS)
    ceiling = vss_y - ROW_CLEAR
    if n_top > ceiling + 1e-6:
        raise cdl.CdlError(f"{sub.name}: the core NMOS row reaches y = {n_top:.3f} um, "
                           f"past {ceiling:.3f} um under the vss bar; the devices are too wide")

    snap = draw.snap
    return Plan(io_tap=snap(io_right + TAP_SPACE),
                lefts=tuple(snap(x) for x in (stage2, stage3, driver)),
                core_tap=snap(core_tap), vdd_rail=vdd_rail, vss_rail=vss_rail,
                vdd_y=vdd_y, vss_y=vss_y, p_bottom=snap(p_bottom), n_bottom=snap(n_bottom),
                gate_y=snap(p_top + GATE_CLEAR))


def main(cdl_path, out_path):
    sub, canvas = draw.start(CELL, cdl_path)
    tmpl = canvas.template
    box = canvas.box

    plan = floorplan(sub, tmpl)

    # -------------------------------------------------------------------------
    # Stage 1 on iovdd and iovss
    # -------------------------------------------------------------------------

    (m2,), (m1,) = draw.columns(canvas, sub, (IO_COLUMN,), (IO_PAIR,), P_BOTTOM, N_BOTTOM)
    y_ss = draw.rail_above(tmpl, "iovss", P_BOTTOM).y0 + 1.6
    ntap = draw.tap(canvas, sub, "R1", plan.io_tap, P_BOTTOM)
    ptap = draw.tap(canvas, sub, "R2", plan.io_tap, y_ss - 0.5)

    # well and oxide
    draw.enclose(canvas, "NWell", m2["activ"] + ntap["activ"], WELL_MARGIN)
    box("ThickGateOx", A_X - 0.5, P_BOTTOM - 0.7, ntap["activ"][0][2] + 1.0,
        max(m1["activ"][0][3] + 0.7, ptap["activ"][0][3] + 1.1))

    # input A: stub off the gate, Metal2 to the top edge
    canvas.stub(m2["poly"][0], A_X, A_Y, reach=0.225)
    canvas.gate_pin("A", A_X, A_Y)

    # net io1: drains, then Metal2 up to the stage-2 gates
    p_src, p_drn = strips(m2)
    n_src, n_drn = strips(m1)
    canvas.join_drains(p_drn, n_drn)
    x_io1 = centre(p_drn)
    canvas.via(x_io1, IO1_Y, "Metal1", "Metal2")
    box("Metal2", x_io1 - PAD / 2, IO1_Y, x_io1 + PAD / 2, plan.gate_y)

    # iovdd: M2 source, well tap R1
    canvas.strap(p_src, middle(m2["activ"][0]))
    draw.tie_tap(canvas, ntap)

    # iovss: M1 source, body tap R2
    canvas.strap(n_src, y_ss)
    draw.tie_tap(canvas, ptap)

    # -------------------------------------------------------------------------
    # Stages 2 to 4 on vdd and vss
    # -------------------------------------------------------------------------

    pmos, nmos = draw.columns(canvas, sub, plan.lefts, CORE_PAIRS, plan.p_bottom, plan.n_bottom)
    wtap = draw.tap(canvas, sub, "R7", plan.core_tap, plan.p_bottom)
    btap = draw.tap(canvas, sub, "R8", plan.core_tap, plan.n_bottom)

    # well wellc under every PMOS; oxide over stages 2 and 3 only
    draw.enclose(canvas, "NWell", [p["activ"][0] for p in pmos] + wtap["activ"], WELL_MARGIN)
    thick = [device["activ"][0] for device in pmos[:2] + nmos[:2]]
    box("ThickGateOx", thick[0][0] - 0.7, plan.p_bottom - 0.7,
        plan.lefts[2] - THIN_CLEAR, max(b[3] for b in thick) + 0.7)

    # net io1: top of the riser onto the stage-2 gates
    gate_y = plan.gate_y
    canvas.stub(pmos[0]["poly"][0], x_io1, gate_y)
    canvas.contact(x_io1, gate_y)
    canvas.via(x_io1, gate_y, "Metal1", "Metal2")

    # nets core1 and tg: each stage's drains to the next stage's gates
    for p, n in zip(pmos, nmos):
        canvas.join_drains(strips(p)[1], strips(n)[1])
    for stage, load in zip(pmos, pmos[1:]):
        drain = strips(stage)[1]
        x = centre(drain) + CONTACT_SHIFT
        canvas.stub(load["poly"][0], x, gate_y)
        canvas.gate_contact(x, gate_y)
        box("Metal1", drain[0], gate_y - 0.15, x, gate_y + 0.15)

    # output Y: driver drains, Metal2 to the top edge
    canvas.landing("Y", centre(strips(pmos[2])[1]), gate_y)

    # vdd: PMOS sources and well tap R7, in from the vdd rail on Metal4
    tie = wtap["metal1"][0]
    canvas.join([strips(p)[0] for p in pmos] + [tie], plan.vdd_y)
    canvas.feed(centre(tie), plan.vdd_y, plan.vdd_rail)

    # vss: NMOS sources and body tap R8, in from the vss rail on Metal4
    tie = btap["metal1"][0]
    canvas.join([strips(n)[0] for n in nmos] + [tie], plan.vss_y)
    canvas.feed(centre(tie), plan.vss_y, plan.vss_rail)

    draw.frame(canvas, sub)
    canvas.write(out_path)


draw.entry(globals(), main)
