# ==============================================================================
# tier_out.py    Output-tier cell: mirrored unit rows, cascode and coupling
# ==============================================================================

import math

import pya

import kit

# ------------------------------------------------------------------------------
# Widths and clearances (um)
# ------------------------------------------------------------------------------

MID_WIDTH      = 0.7     # one row of Q3 collectors, 0.7 mA at most
MID_JOIN_WIDTH = 1.4     # both rows, on to Q4 and the bleed
B3_WIDTH       = 0.5
BR2_WIDTH      = 0.4
STUB_WIDTH     = 0.3
VB_WIDTH       = 0.8
VB_LINK_WIDTH  = 1.4
LINK_WIDTH     = 0.8
STRAP_WIDTH    = 1.8     # Metal1 over each dummy, base to rail
RAIL_WIDTH     = 1.2
TAP_LENGTH     = 1.0
TAP_STEP       = 5.0
VSS_PORT_WIDTH = 4.0
OUT_WIDTH      = 1.4
VCAS_WIDTH     = 0.8
BASE_WIDTH     = 0.5     # Q4 base to RBY
TAB_WIDTH      = 1.0
PORT_DEPTH     = 1.0

COLLECTOR_LIFT = 0.6     # unit stacks moved off the emitter Metal2
BASE_LIFT      = 0.5
VB_SPACE       = 1.5     # MID bus to VB bus, across layers
M2_SPACE       = 0.24    # M2.e, wide lines
VIA_PAD        = 0.31    # half size of a 2 x 2 via_stack pad
VIA_OVERLAP    = 0.06
OUT_LIFT       = 0.5     # OUT stack clear of the MID stack below
TAP_GAP        = 0.4     # tap active to the npn ring's pSD (pSD.b)
PLATE_GAP      = 0.3     # Metal5 island to a MIM bottom plate
RING_GAP       = 0.4     # resistor EXTBlock to an npn ring
TM1_PAD        = 0.82    # half size of the TopMetal1 pad of a via_stack

COLLECTOR_VIAS = 2       # 0.14 mA a Q3 unit
OUT_VIAS       = 3       # columns of the 2-row stack under OUT

GRID           = 0.005
RF_METAL       = "Metal5"  # MID and B3, as far from the substrate as the MIM allows

# rppd end pads and MIM plates around the PCell origin
PAD_OFFSET     = 0.28    # pad centre beyond each end of the body
RES_MARGIN     = 0.2     # EXTBlock beyond the body's sides
RES_END        = 0.61    # EXTBlock beyond the body's ends
PLATE_MARGIN   = 0.6     # Metal5 beyond the MIM

# Single-row via stacks
VIA_SIZE       = 0.19
VIA_PITCH      = 0.41
VIA_END        = 0.05    # metal beyond the end vias (V1.c1 and up)
VIA_SIDE       = 0.01
PAD_AREA       = 0.144   # least Metal2 to Metal5 area (M2.d to M5.d)
PAD_SIDE       = 0.38    # square pad of one via, just above PAD_AREA
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def grid(value):
    return round(value / GRID) * GRID


def grid_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def place(canvas, pcell, params, x, y, rotation=0, mirror=False):
    return canvas.device(pcell, params, grid(x), grid(y), rotation=rotation, mirror=mirror)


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


def stack_pad(columns):
    """Width and height of the pads of a single-row via stack."""
    width = max(columns * VIA_PITCH - VIA_PITCH + VIA_SIZE + 2 * VIA_END, PAD_SIDE)
    height = max(VIA_SIZE + 2 * VIA_SIDE, grid_up(PAD_AREA / width))
    return width, height


def stack(canvas, x, y, bottom, top, columns=1):
    """One row of vias from a metal up to another, centred at (x, y).

    The kit's via_stack draws its 1 x 1 pads below the least metal area, so
    these pads are grown to it."""
    metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
    width, height = stack_pad(columns)
    for metal in metals:
        box(canvas, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for metal in metals[:-1]:
        for column in range(columns):
            centre = x + (column - (columns - 1) / 2) * VIA_PITCH
            box(canvas, CUTS[metal], centre - VIA_SIZE / 2, y - VIA_SIZE / 2,
                centre + VIA_SIZE / 2, y + VIA_SIZE / 2)


def metal1_boxes(canvas, instance, key):
    return sorted(canvas.shapes(instance, "Metal1"), key=key)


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


def lying_resistor(canvas, params, west_pad, y):
    """An rppd along x, centred on y, with its west pad centred at west_pad.
    Returns the instance and its west and east pads."""
    width, length = size(params)
    # Turned by 90 degrees, the body runs west of the origin
    device = place(canvas, "rppd", params, west_pad + PAD_OFFSET + length, y - width / 2,
                   rotation=90)
    pads = metal1_boxes(canvas, device, lambda shape: shape.center().x)
    return device, pads[0], pads[-1]


def row_order(rf, reference):
    """Row A of the pair, reference units at both ends and the RF units spread
    evenly between them. Row B is row A turned end for end, so both kinds
    share the array's centre."""
    length = (rf + reference) // 2
    count = rf // 2
    if rf % 2 or reference % 2 or reference < 4 or count > length - 2:
        raise ValueError(f"no mirrored rows for {rf} RF and {reference} reference units")
    order = ["R"] * length
    for index in range(count):
        order[1 + int((index + 0.5) * (length - 2) / count)] = "Q"
    return order


def profile(canvas, instance):
    """Terminal, ring and pSD extents of an npn13G2 placed at the origin."""
    metal1 = metal1_boxes(canvas, instance, lambda shape: shape.center().y)
    region = pya.Region(instance.cell.begin_shapes_rec(canvas.layer("Activ")))
    for polygon in region.merged().each():
        if polygon.holes():
            hole = pya.Polygon(list(polygon.each_point_hole(0))).bbox()
            return {"collector": metal1[-1], "base": metal1[0],
                    "emitter": canvas.shapes(instance, "Metal2")[0],
                    "outer": polygon.bbox().to_dtype(canvas.layout.dbu),
                    "hole": hole.to_dtype(canvas.layout.dbu),
                    "psd": canvas.shapes(instance, "pSD")[0]}
    raise RuntimeError("npn13G2 has no Activ ring")


class Row:
    """One unit row; u runs away from the gap, towards the collectors."""

    def __init__(self, origin, sign, order):
        self.origin, self.sign, self.order = origin, sign, order

    def y(self, u):
        return self.origin + self.sign * u

    def band(self, canvas, layer, x1, x2, u1, u2):
        return box(canvas, layer, x1, self.y(u1), x2, self.y(u2))

    def columns(self, kind):
        return [index for index, unit in enumerate(self.order) if unit == kind]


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

    units = {"Q": {"Nx": int(kit.parameter(q3[0], "Nx"))},
             "R": {"Nx": int(kit.parameter(qr2[0], "Nx"))},
             "D": {"Nx": 1}}

    # --------------------------------------------------------------------------
    # Unit geometry
    # --------------------------------------------------------------------------
    # Row B is row A mirrored about the gap between them, where the bases of
    # both rows face the B3 bus. Neighbours share one Activ ring, also across
    # the gap, which passes DRC and LVS.

    probe = place(canvas, "npn13G2", units["D"], 0, 0)
    shape = profile(canvas, probe)
    probe.delete()
    collector = (shape["collector"].bottom, shape["collector"].top)
    base = (shape["base"].bottom, shape["base"].top)
    emitter = (shape["emitter"].bottom, shape["emitter"].top)
    outer, hole, psd = shape["outer"], shape["hole"], shape["psd"]

    pitch = outer.right - hole.left
    gap = -hole.bottom - outer.bottom          # row A above row B, one ring between
    u_gap = -gap / 2

    order = row_order(len(q3), len(qr2))
    rows = {"A": Row(gap, 1, ["D"] + order + ["D"]),
            "B": Row(0.0, -1, ["D"] + order[::-1] + ["D"])}
    count = len(rows["A"].order)
    y_gap = rows["A"].y(u_gap)

    collector_pad = stack_pad(COLLECTOR_VIAS)
    base_pad = stack_pad(1)
    u_collector = collector[1] - collector_pad[1] / 2 + COLLECTOR_LIFT
    u_base = emitter[0] - M2_SPACE - base_pad[1] / 2 - BASE_LIFT
    u_mid = (u_collector - collector_pad[1] / 2, u_collector - collector_pad[1] / 2 + MID_WIDTH)
    u_vb = u_mid[1] + VB_SPACE + VB_WIDTH / 2
    u_rail = max(psd.top + TAP_GAP + TAP_LENGTH / 2,
                 u_vb + VB_WIDTH / 2 + M2_SPACE + RAIL_WIDTH / 2)

    q_columns = sorted({index for row in rows.values() for index in row.columns("Q")})
    r_columns = sorted({index for row in rows.values() for index in row.columns("R")})
    x_link = (q_columns[-1] + 0.5) * pitch   # MID across the array
    x_vb = (r_columns[0] - 0.5) * pitch      # VB across the array
    x_br2 = (r_columns[0] + 0.5) * pitch     # BR2 out of the gap
    west = psd.left

    # --------------------------------------------------------------------------
    # Unit rows
    # --------------------------------------------------------------------------

    for row in rows.values():
        for index, kind in enumerate(row.order):
            x = index * pitch
            place(canvas, "npn13G2", units[kind], x, row.origin, mirror=row.sign < 0)

            if kind == "Q":
                stack(canvas, x, row.y(u_collector), "Metal1", RF_METAL, columns=COLLECTOR_VIAS)
                stack(canvas, x, row.y(u_base), "Metal1", RF_METAL)
                row.band(canvas, "Metal1", x - collector_pad[0] / 2, x + collector_pad[0] / 2,
                         collector[0], u_collector)
                row.band(canvas, "Metal1", x - base_pad[0] / 2, x + base_pad[0] / 2,
                         base[1], u_base)
                vertical(canvas, RF_METAL, x, row.y(u_base), y_gap, base_pad[0])
            elif kind == "R":
                row.band(canvas, "Metal1", x - STUB_WIDTH / 2, x + STUB_WIDTH / 2,
                         collector[0], u_vb)
                stack(canvas, x, row.y(u_vb), "Metal1", "Metal2", columns=2)
                row.band(canvas, "Metal1", x - STUB_WIDTH / 2, x + STUB_WIDTH / 2,
                         base[1], u_gap)
            else:
                row.band(canvas, "Metal1", x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2,
                         base[0], u_rail)

        # Emitters along the row, out through the dummies to the rail
        row.band(canvas, "Metal2", -STRAP_WIDTH / 2, (count - 1) * pitch + STRAP_WIDTH / 2,
                 emitter[0], emitter[1])

    # --------------------------------------------------------------------------
    # East end: Q4, its base bypass and the output
    # --------------------------------------------------------------------------
    # Q4 ends row A beyond its dummy and shares the ring, so that OUT is short.
    # MID comes along the gap line and up into its emitter.

    x_q4 = count * pitch
    y_q4 = rows["A"].origin
    cascode = place(canvas, "npn13G2", {"Nx": int(kit.parameter(q4, "Nx"))}, x_q4, y_q4)
    q4_collector, q4_base = (metal1_boxes(canvas, cascode, lambda s: s.center().y)[index]
                             for index in (-1, 0))
    q4_emitter = canvas.shapes(cascode, "Metal2")[0]
    q4_psd = canvas.shapes(cascode, "pSD")[0]
    via(canvas, x_q4, q4_emitter.center().y, "Metal2", RF_METAL)

    # RBY on its side east of Q4, its west pad on Q4's base
    rby_west = q4_psd.right + RING_GAP + RES_END - PAD_OFFSET
    _, vcas_pad, byp_pad = lying_resistor(canvas, rby, rby_west, y_q4)
    box(canvas, "Metal1", x_q4, q4_base.top - BASE_WIDTH, vcas_pad.right, q4_base.top)

    # BYP up to CBY's top plate
    byp_columns = max(2, int(byp_pad.height() / 2.5))
    byp_y = [byp_pad.bottom + 1.0 + index * (byp_pad.height() - 2.0) / (byp_columns - 1)
             for index in range(byp_columns)]
    x_byp = byp_pad.center().x
    for y in byp_y:
        via(canvas, x_byp, y, "Metal1", "TopMetal1")

    cc_width, cc_length = size(cc)
    _, cby_length = size(cby)
    plate_west = x_byp + VIA_PAD + PLATE_GAP
    plate_top = max(rows["A"].y(u_rail) + RAIL_WIDTH / 2,
                    y_gap + cc_length / 2 + PLATE_MARGIN)
    plate_bottom = plate_top - cby_length - 2 * PLATE_MARGIN
    bypass = place(canvas, "cmim", cby, plate_west + PLATE_MARGIN, plate_bottom + PLATE_MARGIN)
    cby_top = canvas.shapes(bypass, "TopMetal1")[0]
    box(canvas, "TopMetal1", x_byp - TM1_PAD, byp_y[0] - TM1_PAD, cby_top.left + 1.0,
        byp_y[-1] + TM1_PAD)

    # OUT straight up from Q4's collector
    y_out = q4_collector.top + VIA_OVERLAP + VIA_PAD + OUT_LIFT
    box(canvas, "Metal1", q4_collector.left, q4_collector.bottom, q4_collector.right,
        y_out + VIA_PAD)
    via(canvas, x_q4, y_out, "Metal1", "Metal5", columns=OUT_VIAS)

    # --------------------------------------------------------------------------
    # West end: RB2 and Cc
    # --------------------------------------------------------------------------
    # RB2's upper pad sits on the gap line, where B3 goes up to Cc's top plate.

    rb2_width, _ = size(rb2)
    x_rb2 = west - RING_GAP - RES_MARGIN - rb2_width / 2
    y_rb2 = upright_resistor(canvas, rb2, x_rb2, y_gap)
    stack(canvas, x_rb2, y_gap, "Metal1", "Metal5")
    via(canvas, x_rb2, y_gap, "Metal5", "TopMetal1")
    stack(canvas, x_rb2, y_rb2, "Metal1", "Metal3")
    horizontal(canvas, "Metal3", x_rb2, x_vb, y_rb2, LINK_WIDTH)

    cc_east = x_rb2 - VIA_PAD - PLATE_GAP
    cc_west = cc_east - cc_width - 2 * PLATE_MARGIN
    coupling = place(canvas, "cmim", cc, cc_west + PLATE_MARGIN, y_gap - cc_length / 2)
    cc_top = canvas.shapes(coupling, "TopMetal1")[0]
    horizontal(canvas, "TopMetal1", cc_top.right - 1.0, x_rb2, y_gap, 2 * TM1_PAD)

    # --------------------------------------------------------------------------
    # Outer side: rails, RBR and the bleed
    # --------------------------------------------------------------------------

    row_a, row_b = rows["A"], rows["B"]
    tap_east = (count - 1) * pitch + psd.right
    for row in rows.values():
        y_rail = row.y(u_rail)
        canvas.tap_rail(west, tap_east, y_rail - RAIL_WIDTH / 2, y_rail + RAIL_WIDTH / 2,
                        TAP_LENGTH, TAP_STEP)
        horizontal(canvas, "Metal2", tap_east, plate_west - 0.5, y_rail, RAIL_WIDTH)
        stack(canvas, plate_west - 0.5 - PAD_SIDE / 2, y_rail, "Metal2", "Metal5")
        horizontal(canvas, "Metal5", plate_west - 0.5 - PAD_SIDE, plate_west + PLATE_MARGIN,
                   y_rail, TAB_WIDTH)

    rail_outer = row_b.y(u_rail) - RAIL_WIDTH / 2
    rbr_width, _ = size(rbr)
    rbl_width, rbl_length = size(rbl)
    y_rbr = rail_outer - RING_GAP - RES_MARGIN - rbr_width / 2
    y_rbl = rail_outer - RING_GAP - RES_MARGIN - rbl_width / 2

    _, _, rbr_vb_pad = lying_resistor(canvas, rbr, x_br2, y_rbr)
    stack(canvas, x_br2, y_rbr, "Metal1", "Metal3")
    stack(canvas, x_br2, y_gap, "Metal1", "Metal3")
    vertical(canvas, "Metal3", x_br2, y_rbr, y_gap, LINK_WIDTH)
    x_rbr_vb = rbr_vb_pad.center().x
    stack(canvas, x_rbr_vb, y_rbr, "Metal1", "Metal3")
    stack(canvas, x_rbr_vb, row_b.y(u_vb), "Metal2", "Metal3", columns=2)
    vertical(canvas, "Metal3", x_rbr_vb, y_rbr, row_b.y(u_vb), LINK_WIDTH)

    rbl_west = x_link - PAD_OFFSET - rbl_length - PAD_OFFSET
    _, vss_pad, _ = lying_resistor(canvas, rbl, rbl_west, y_rbl)
    stack(canvas, x_link, y_rbl, "Metal1", RF_METAL)
    vertical(canvas, "Metal1", vss_pad.center().x, y_rbl, row_b.y(u_rail), STUB_WIDTH)

    # --------------------------------------------------------------------------
    # Buses
    # --------------------------------------------------------------------------

    q_x = [index * pitch for index in q_columns]
    horizontal(canvas, RF_METAL, x_rb2, q_x[-1] + base_pad[0] / 2, y_gap, B3_WIDTH)
    horizontal(canvas, "Metal1", r_columns[0] * pitch - STUB_WIDTH / 2,
               r_columns[-1] * pitch + STUB_WIDTH / 2, y_gap, BR2_WIDTH)

    for row in rows.values():
        first = min(row.columns("Q")) * pitch
        row.band(canvas, RF_METAL, first - collector_pad[0] / 2, x_link + MID_JOIN_WIDTH / 2,
                 u_mid[0], u_mid[1])
        last = max(row.columns("R")) * pitch
        row.band(canvas, "Metal2", x_vb - VB_LINK_WIDTH / 2, last + collector_pad[0] / 2,
                 u_vb - VB_WIDTH / 2, u_vb + VB_WIDTH / 2)
        stack(canvas, x_vb, row.y(u_vb), "Metal2", "Metal3", columns=2)

    vertical(canvas, RF_METAL, x_link, y_rbl, row_a.y(u_mid[1]), MID_JOIN_WIDTH)
    horizontal(canvas, RF_METAL, x_link, x_q4 + MID_JOIN_WIDTH / 2, y_gap, MID_JOIN_WIDTH)
    vertical(canvas, RF_METAL, x_q4, y_gap, q4_emitter.center().y, MID_JOIN_WIDTH)

    # --------------------------------------------------------------------------
    # Ports and probed nets
    # --------------------------------------------------------------------------

    south = min(plate_bottom, y_rb2 - 1.0, y_rbr - rbr_width / 2 - RES_MARGIN - 0.5)
    north = plate_top

    vertical(canvas, "Metal3", x_vb, south, row_a.y(u_vb), VB_LINK_WIDTH)
    vertical(canvas, "Metal5", x_q4, y_out - VIA_PAD, north, OUT_WIDTH)
    x_vcas = vcas_pad.center().x
    stack(canvas, x_vcas, vcas_pad.bottom + 0.3, "Metal1", "Metal3")
    vertical(canvas, "Metal3", x_vcas, south, vcas_pad.bottom + 0.3, VCAS_WIDTH)
    x_vss = (rbr_vb_pad.right + vss_pad.left) / 2
    vertical(canvas, "Metal2", x_vss, south, row_b.y(u_rail), VSS_PORT_WIDTH)

    pin(canvas, "Metal5", cc_west, y_gap - 1.0, cc_west + PORT_DEPTH, y_gap + 1.0, "IN")
    pin(canvas, "Metal5", x_q4 - OUT_WIDTH / 2, north - PORT_DEPTH, x_q4 + OUT_WIDTH / 2, north,
        "OUT")
    pin(canvas, "Metal3", x_vcas - VCAS_WIDTH / 2, south, x_vcas + VCAS_WIDTH / 2,
        south + PORT_DEPTH, "VCAS")
    pin(canvas, "Metal3", x_vb - VB_LINK_WIDTH / 2, south, x_vb + VB_LINK_WIDTH / 2,
        south + PORT_DEPTH, "VB")
    pin(canvas, "Metal2", x_vss - VSS_PORT_WIDTH / 2, south, x_vss + VSS_PORT_WIDTH / 2,
        south + PORT_DEPTH, "VSS")

    canvas.label(RF_METAL, grid(x_link), grid(y_gap), "MID")
    canvas.label(RF_METAL, grid((q_x[0] + q_x[1]) / 2), grid(y_gap), "B3")
    canvas.label("Metal3", grid(x_br2), grid((y_gap + y_rbr) / 2), "BR2")
