# ==============================================================================
# tier_out.py    Output-tier cell: mirror rows, cascode and coupling
# ==============================================================================

import math

import pya

import kit

# ------------------------------------------------------------------------------
# Widths and clearances (um)
# ------------------------------------------------------------------------------

MID_WIDTH      = 0.8     # one row of Q3 collectors
MID_JOIN_WIDTH = 1.4     # both rows, on to Q4
B3_WIDTH       = 0.5
VB_WIDTH       = 0.8
BR2_WIDTH      = 0.5
LINK_WIDTH     = 0.8
VB_LINK_WIDTH  = 1.4     # both rows of Qr2 collectors
STUB_WIDTH     = 0.6
PAD_STUB_WIDTH = 0.7
STRAP_WIDTH    = 1.8     # Metal1 over each dummy, rail to rail
RAIL_WIDTH     = 1.2
TAP_LENGTH     = 1.0
TAP_STEP       = 5.0
VSS_PORT_WIDTH = 4.0
OUT_WIDTH      = 1.5
VCAS_WIDTH     = 0.8
TAB_WIDTH      = 1.0
OUT_LIFT       = 0.1     # clears OUT from the MID bus on the same metal

VIA_PAD        = 0.31    # half size of a 2 x 2 via_stack pad
VIA_OVERLAP    = 0.06
METAL_SPACE    = 0.24
TAP_GAP        = 0.4     # tap active to the npn ring's pSD (pSD.b)
PLATE_GAP      = 0.3     # Metal5 island to a MIM bottom plate
LINK_PLATE_GAP = 1.2     # B3 link to Cc's bottom plate, both on Metal5
RING_GAP       = 0.4     # resistor EXTBlock to an npn ring
TM1_PAD        = 0.82    # half size of the TopMetal1 pad of a via_stack

GRID           = 0.005
RF_METAL       = "Metal5"  # MID and B3, as far from the substrate as the plates allow
LINK_COLUMN    = 2       # VB and BR2 links cross the rows after this column

# rppd end pads and MIM plates around the PCell origin
PAD_OFFSET     = 0.28    # pad centre beyond each end of the body
RES_MARGIN     = 0.2     # EXTBlock beyond the body's sides
RES_END        = 0.61    # EXTBlock beyond the body's ends
PLATE_MARGIN   = 0.6     # Metal5 beyond the MIM
TOP_INSET      = 0.115   # TopMetal1 inside the MIM


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def grid(value):
    return round(value / GRID) * GRID


def place(canvas, pcell, params, x, y, rotation=0):
    return canvas.device(pcell, params, grid(x), grid(y), rotation=rotation)


def via(canvas, x, y, bottom, top, columns=2):
    return canvas.via(grid(x), grid(y), bottom, top, columns=columns)


def box(canvas, layer, x1, y1, x2, y2):
    return canvas.rect(layer, grid(x1), grid(y1), grid(x2), grid(y2))


def pin(canvas, layer, x1, y1, x2, y2, text):
    canvas.pin(layer, pya.DBox(grid(x1), grid(y1), grid(x2), grid(y2)), text)


def horizontal(canvas, layer, x1, x2, y, width):
    return box(canvas, layer, x1, y - width / 2, x2, y + width / 2)


def vertical(canvas, layer, x, y1, y2, width):
    return box(canvas, layer, x - width / 2, y1, x + width / 2, y2)


def interleave(first, second):
    order = []
    for index in range(max(len(first), len(second))):
        order += first[index:index + 1] + second[index:index + 1]
    return order


def terminals(canvas, instance):
    """Collector, base and emitter boxes of a placed npn13G2."""
    metal1 = sorted(canvas.shapes(instance, "Metal1"), key=lambda box: box.center().y)
    emitter = canvas.shapes(instance, "Metal2")[0]
    return metal1[-1], metal1[0], emitter


def active_ring(canvas, instance):
    """Outer box and hole of an npn13G2's Activ ring, so that neighbours can
    share one ring."""
    region = pya.Region(instance.cell.begin_shapes_rec(canvas.layer("Activ")))
    region.transform(instance.cplx_trans)
    for polygon in region.merged().each():
        if polygon.holes():
            hole = pya.Polygon(list(polygon.each_point_hole(0))).bbox()
            return polygon.bbox().to_dtype(canvas.layout.dbu), hole.to_dtype(canvas.layout.dbu)
    raise RuntimeError("npn13G2 has no Activ ring")


def resistor(fields):
    return {"w": kit.parameter(fields, "w"), "l": kit.parameter(fields, "l"),
            "b": int(kit.parameter(fields, "b"))}


def capacitor(fields):
    return {"w": kit.parameter(fields, "w"), "l": kit.parameter(fields, "l")}


def size(params):
    return kit.microns(params["w"]), kit.microns(params["l"])


def upright_resistor(canvas, params, x, top_pad):
    """An rppd along y, centred on x, with its upper pad centred at top_pad.
    Returns the y of the lower pad."""
    width, length = size(params)
    bottom = top_pad - PAD_OFFSET - length
    place(canvas, "rppd", params, x - width / 2, bottom)
    return bottom - PAD_OFFSET


def tap_rail(canvas, x1, x2, y):
    """A ptap1 strip under Metal1 and a Metal2 rail, on VSS."""
    place(canvas, "ptap1", {"w": kit.um(x2 - x1), "l": kit.um(TAP_LENGTH)}, x1,
          y - TAP_LENGTH / 2)
    horizontal(canvas, "Metal2", x1, x2, y, RAIL_WIDTH)
    count = max(2, int((x2 - x1) / TAP_STEP))
    for index in range(count):
        x = x1 + 0.6 + index * (x2 - x1 - 1.2) / (count - 1)
        via(canvas, x, y, "Metal1", "Metal2")


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(canvas, netlist):
    q3 = kit.instances(netlist, "XQ3")
    qr2 = kit.instances(netlist, "XQR2")
    q4 = kit.instances(netlist, "XQ4")[0]
    rb2 = resistor(kit.instances(netlist, "XRB2")[0])
    rbr = resistor(kit.instances(netlist, "XRBR")[0])
    rbl = resistor(kit.instances(netlist, "XRBL")[0])
    rby = resistor(kit.instances(netlist, "XRBY")[0])
    cc = capacitor(kit.instances(netlist, "XCC")[0])
    cby = capacitor(kit.instances(netlist, "XCBY")[0])

    # --------------------------------------------------------------------------
    # Row order
    # --------------------------------------------------------------------------
    # Row A (upper) runs Q R Q R ..., row B the opposite phase, both in the
    # same orientation, so that Q3 and Qr2 share one centroid.

    half_q, half_r = len(q3) // 2, len(qr2) // 2
    rows = [interleave(["Q"] * half_q, ["R"] * half_r),
            interleave(["R"] * (len(qr2) - half_r), ["Q"] * (len(q3) - half_q))]
    rows = [["D"] + row + ["D"] for row in rows]
    emitters = {"Q": {"Nx": int(kit.parameter(q3[0], "Nx"))},
                "R": {"Nx": int(kit.parameter(qr2[0], "Nx"))},
                "D": {"Nx": 1}}

    # --------------------------------------------------------------------------
    # Mirror rows
    # --------------------------------------------------------------------------
    # Row B's first dummy sits at the origin. Neighbours share one Activ ring,
    # which passes DRC and LVS and shortens every bus. The RF buses (MID, B3)
    # run on Metal5 over the collector and base pads, the DC buses (VB, BR2)
    # on Metal2 beside them.

    first = place(canvas, "npn13G2", emitters["D"], 0, 0)
    ring = canvas.shapes(first, "pSD")[0]
    collector, base, emitter = terminals(canvas, first)
    y_emitter, emitter_height = emitter.center().y, emitter.height()
    outer, hole = active_ring(canvas, first)
    pitch = outer.right - hole.left
    row_pitch = outer.top - hole.bottom

    y_mid = collector.top + VIA_OVERLAP + VIA_PAD
    y_b3 = base.bottom - VIA_OVERLAP - VIA_PAD
    y_vb = y_mid + VIA_PAD + METAL_SPACE + VB_WIDTH / 2
    y_br2 = y_b3 - VIA_PAD - METAL_SPACE - BR2_WIDTH / 2

    origins = [row_pitch, 0.0]
    places = {}
    for row, origin in zip(rows, origins):
        for index, kind in enumerate(row):
            x = index * pitch
            if origin == 0 and index == 0:
                device = first
            else:
                device = place(canvas, "npn13G2", emitters[kind], x, origin)
            collector, base, _ = terminals(canvas, device)
            places.setdefault((origin, kind), []).append(x)

            if kind == "Q":
                vertical(canvas, "Metal1", x, collector.bottom, origin + y_mid, PAD_STUB_WIDTH)
                via(canvas, x, origin + y_mid, "Metal1", RF_METAL)
                vertical(canvas, "Metal1", x, origin + y_b3, base.top, PAD_STUB_WIDTH)
                via(canvas, x, origin + y_b3, "Metal1", RF_METAL)
            elif kind == "R":
                vertical(canvas, "Metal1", x, collector.bottom, origin + y_vb, STUB_WIDTH)
                via(canvas, x, origin + y_vb, "Metal1", "Metal2")
                vertical(canvas, "Metal1", x, origin + y_br2, base.top, STUB_WIDTH)
                via(canvas, x, origin + y_br2, "Metal1", "Metal2")

    x_last = (len(rows[0]) - 1) * pitch
    west = ring.left
    east = x_last + ring.right
    for origin in origins:
        horizontal(canvas, "Metal2", -STRAP_WIDTH / 2, x_last + STRAP_WIDTH / 2,
                   origin + y_emitter, emitter_height)

    # --------------------------------------------------------------------------
    # Substrate rails and dummy straps
    # --------------------------------------------------------------------------

    top_rail = row_pitch + ring.top + TAP_GAP + TAP_LENGTH / 2
    bottom_rail = ring.bottom - TAP_GAP - TAP_LENGTH / 2
    for x in (0.0, x_last):
        vertical(canvas, "Metal1", x, bottom_rail, top_rail, STRAP_WIDTH)

    # --------------------------------------------------------------------------
    # East column: Q4, its base bypass and the bleed
    # --------------------------------------------------------------------------

    rbl_width, rbl_length = size(rbl)
    rby_width, rby_length = size(rby)
    cby_width, cby_length = size(cby)

    x_link = east + 0.6 + LINK_WIDTH / 2
    x_rbl = x_link + LINK_WIDTH / 2 + 0.5 + rbl_width / 2 + RES_MARGIN
    x_vcas = x_rbl + rbl_width / 2 + RES_MARGIN + 0.6 + VCAS_WIDTH / 2
    plate_west = x_vcas + VCAS_WIDTH / 2 + 0.5
    plate_east = plate_west + cby_width + 2 * PLATE_MARGIN

    # Q4 at the east edge, its emitter on row A's MID bus
    q4_params = {"Nx": int(kit.parameter(q4, "Nx"))}
    x_q4 = plate_east - ring.right
    y_q4 = row_pitch + y_mid
    cascode = place(canvas, "npn13G2", q4_params, x_q4, y_q4 - y_emitter)
    q4_collector, q4_base, q4_emitter = terminals(canvas, cascode)
    q4_ring = canvas.shapes(cascode, "pSD")[0]
    x_q4 = q4_emitter.center().x
    plate_east = max(plate_east, q4_ring.right)

    # RBY under Q4's base, CBY under RBY
    y_rby = q4_ring.bottom - RING_GAP - RES_END - rby_length
    damping = place(canvas, "rppd", rby, plate_east - RES_MARGIN - rby_width, y_rby)
    rby_pads = sorted(canvas.shapes(damping, "Metal1"), key=lambda box: box.center().y)
    byp_pad, vcas_pad = rby_pads[0], rby_pads[-1]
    vertical(canvas, "Metal1", x_q4, vcas_pad.bottom, q4_base.top, 1.0)

    y_byp = byp_pad.bottom + 0.04 - VIA_PAD
    byp_columns = max(2, int(byp_pad.width() / 2.5))
    byp_x = [byp_pad.left + 1.0 + index * (byp_pad.width() - 2.0) / (byp_columns - 1)
             for index in range(byp_columns)]
    for x in byp_x:
        via(canvas, x, y_byp, "Metal1", "TopMetal1")

    plate_top = y_byp - VIA_PAD - PLATE_GAP
    plate_bottom = plate_top - cby_length - 2 * PLATE_MARGIN
    place(canvas, "cmim", cby, plate_west + PLATE_MARGIN, plate_bottom + PLATE_MARGIN)
    box(canvas, "TopMetal1", byp_x[0] - TM1_PAD, plate_top - PLATE_MARGIN - TOP_INSET - 1.0,
        byp_x[-1] + TM1_PAD, y_byp + TM1_PAD)

    # OUT straight up from Q4's collector and out to the east edge on Metal5
    y_out = q4_collector.top + VIA_OVERLAP + VIA_PAD + OUT_LIFT
    box(canvas, "Metal1", q4_collector.left, q4_collector.bottom, q4_collector.right,
        y_out + VIA_PAD)
    via(canvas, x_q4, y_out, "Metal1", "Metal5", columns=3)
    out_wire = horizontal(canvas, "Metal5", x_q4 - 0.6, plate_east, y_out, OUT_WIDTH)

    # VCAS from RBY's upper pad west and down to the south edge on Metal4
    x_tap = vcas_pad.left + 0.5
    y_tap = vcas_pad.center().y
    via(canvas, x_tap, y_tap, "Metal1", "Metal4")
    horizontal(canvas, "Metal4", x_vcas - VCAS_WIDTH / 2, x_tap, y_tap, VCAS_WIDTH)

    # Bleed from MID_B down to CBY's bottom plate
    y_rbl = upright_resistor(canvas, rbl, x_rbl, y_mid)
    via(canvas, x_rbl, y_mid, "Metal1", RF_METAL)
    via(canvas, x_rbl, y_rbl, "Metal1", "Metal5")
    horizontal(canvas, "Metal5", x_rbl - VIA_PAD, plate_west + PLATE_MARGIN, y_rbl, TAB_WIDTH)

    # --------------------------------------------------------------------------
    # West edge: Cc, the B3 link and RB2
    # --------------------------------------------------------------------------
    # The B3 link stands right at the row ends, so that both B3 buses stay
    # short. RB2 hangs from its foot.

    rb2_width, rb2_length = size(rb2)
    rbr_width, rbr_length = size(rbr)
    cc_width, cc_length = size(cc)
    row_a, row_b = origins

    x_b3 = west - RING_GAP - RES_MARGIN - rb2_width / 2
    y_rb2 = upright_resistor(canvas, rb2, x_b3, y_b3)
    via(canvas, x_b3, y_b3, "Metal1", RF_METAL)

    y_cc = y_b3 + row_pitch / 2
    cc_east = x_b3 - B3_WIDTH / 2 - LINK_PLATE_GAP
    cc_west = cc_east - cc_width - 2 * PLATE_MARGIN
    place(canvas, "cmim", cc, cc_west + PLATE_MARGIN, y_cc - cc_length / 2)
    via(canvas, x_b3, y_cc, RF_METAL, "TopMetal1")
    box(canvas, "TopMetal1", cc_east - PLATE_MARGIN - TOP_INSET - 1.0, y_cc - TM1_PAD,
        x_b3 + TM1_PAD, y_cc + TM1_PAD)

    # --------------------------------------------------------------------------
    # VB and BR2 links over the rows, RBR below them
    # --------------------------------------------------------------------------
    # Metal4 links cross the rows between two columns, clear of the RF via
    # stacks; RBR lies along the lower rail between them.

    x_br2 = (LINK_COLUMN + 0.5) * pitch
    x_rbr = x_br2 + rbr_length + 2 * PAD_OFFSET
    x_vb = (math.ceil(x_rbr / pitch - 0.5) + 0.5) * pitch
    y_rbr = bottom_rail - RAIL_WIDTH / 2 - RING_GAP - RES_MARGIN - rbr_width / 2
    # Turned by 90 degrees, the body runs west of the origin
    place(canvas, "rppd", rbr, x_rbr - PAD_OFFSET, y_rbr - rbr_width / 2, rotation=90)
    via(canvas, x_br2, y_rbr, "Metal1", "Metal4")
    via(canvas, x_rbr, y_rbr, "Metal1", "Metal4")
    horizontal(canvas, "Metal4", x_rbr - VIA_PAD, x_vb, y_rbr, LINK_WIDTH)

    via(canvas, x_b3, y_rb2, "Metal1", "Metal4")
    horizontal(canvas, "Metal4", x_b3 - VIA_PAD, x_vb, y_rb2, LINK_WIDTH)

    # --------------------------------------------------------------------------
    # Buses and links
    # --------------------------------------------------------------------------

    bottom = min(plate_bottom, y_rb2 - 1.0, y_rbl - 1.0)

    for origin in origins:
        q_x = places[(origin, "Q")]
        r_x = places[(origin, "R")]
        horizontal(canvas, RF_METAL, x_b3, max(q_x), origin + y_b3, B3_WIDTH)
        horizontal(canvas, "Metal2", min(r_x + [x_vb]), max(r_x + [x_vb]), origin + y_vb, VB_WIDTH)
        horizontal(canvas, "Metal2", min(r_x + [x_br2]), max(r_x + [x_br2]), origin + y_br2,
                   BR2_WIDTH)
        via(canvas, x_vb, origin + y_vb, "Metal2", "Metal4")
        via(canvas, x_br2, origin + y_br2, "Metal2", "Metal4")

    horizontal(canvas, RF_METAL, min(places[(row_b, "Q")]), x_rbl, y_mid, MID_WIDTH)
    horizontal(canvas, RF_METAL, min(places[(row_a, "Q")]), x_link, row_a + y_mid, MID_WIDTH)
    horizontal(canvas, RF_METAL, x_link, x_q4, row_a + y_mid, MID_JOIN_WIDTH)
    via(canvas, x_q4, row_a + y_mid, "Metal2", RF_METAL)

    vertical(canvas, RF_METAL, x_link, y_mid, row_a + y_mid, MID_WIDTH)
    vertical(canvas, RF_METAL, x_b3, y_b3 - B3_WIDTH / 2, row_a + y_b3 + B3_WIDTH / 2, B3_WIDTH)
    vertical(canvas, "Metal4", x_br2, y_rbr, row_a + y_br2, LINK_WIDTH)
    vertical(canvas, "Metal4", x_vb, bottom, row_a + y_vb, VB_LINK_WIDTH)
    vertical(canvas, "Metal4", x_vcas, bottom, y_tap + VCAS_WIDTH / 2, VCAS_WIDTH)

    # --------------------------------------------------------------------------
    # VSS
    # --------------------------------------------------------------------------
    # Taps along both rails; the upper one runs on to Q4 for the latch-up
    # distance. The lower rail and the bleed reach CBY's bottom plate.

    tap_rail(canvas, west, east, bottom_rail)
    tap_rail(canvas, west, q4_ring.left - 1.0, top_rail)
    horizontal(canvas, "Metal2", east, x_rbl + VIA_PAD, bottom_rail, RAIL_WIDTH)
    via(canvas, x_rbl, bottom_rail, "Metal2", "Metal5")
    horizontal(canvas, "Metal5", x_rbl - VIA_PAD, plate_west + PLATE_MARGIN, bottom_rail,
               TAB_WIDTH)

    x_vss = (x_vb + east) / 2
    vss_port = vertical(canvas, "Metal2", x_vss, bottom, bottom_rail, VSS_PORT_WIDTH)

    # --------------------------------------------------------------------------
    # Ports and probed nets
    # --------------------------------------------------------------------------

    pin(canvas, "Metal5", cc_west, y_cc - 1.0, cc_west + 1.0, y_cc + 1.0, "IN")
    pin(canvas, "Metal5", plate_east - 1.0, out_wire.bottom, plate_east, out_wire.top, "OUT")
    pin(canvas, "Metal4", x_vcas - VCAS_WIDTH / 2, bottom, x_vcas + VCAS_WIDTH / 2, bottom + 1.0,
        "VCAS")
    pin(canvas, "Metal4", x_vb - VB_LINK_WIDTH / 2, bottom, x_vb + VB_LINK_WIDTH / 2, bottom + 1.0,
        "VB")
    pin(canvas, "Metal2", vss_port.left, bottom, vss_port.right, bottom + 1.0, "VSS")

    canvas.label(RF_METAL, grid(x_link), grid(y_mid + row_a / 2), "MID")
    canvas.label(RF_METAL, grid(x_b3), grid(y_b3 + row_a / 2), "B3")
    canvas.label("Metal4", grid(x_br2), grid(y_br2 + row_a / 2), "BR2")
