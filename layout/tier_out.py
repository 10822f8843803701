# ==============================================================================
# tier_out.py    Output-tier cell: mirrored unit rows, cascode and coupling
# ==============================================================================

import math

import pya

import kit

# ------------------------------------------------------------------------------
# Currents at 85 C and 2.625 V, fast corner, code 31 (mA)
# ------------------------------------------------------------------------------
# IC2 is what Q3's collectors carry on the tier_out bench at the fast corner
# (ic2_code31_ma, 1.736 mA). VSS returns VB's feed and Q4's emitter current,
# so Q4 carries VSS less VB, and the bleed takes the rest of it. Base currents
# are taken at a tenth of the collector current, well above the npn's 1/beta.

VSS_CURRENT  = kit.CURRENTS["tier_out_vss"]
VB_CURRENT   = kit.CURRENTS["tier_out_vb"]
IC2          = 1.74
Q4_CURRENT   = VSS_CURRENT - VB_CURRENT
BLEED        = Q4_CURRENT - IC2
BASE_SHARE   = 0.1

# One row of each mirror returns half of the cell. Either rail, either end
# column and either join must carry what a single VSS pin would bring to it.
ROW_CURRENT  = VSS_CURRENT / 2

# ------------------------------------------------------------------------------
# Widths and clearances (um)
# ------------------------------------------------------------------------------

MID_WIDTH      = 0.7     # one row of Q3 collectors and its link
B3_WIDTH       = 0.5
B3_OFFSET      = 0.75    # B3 bus north of the gap line, clear of BR2 on it
BR2_WIDTH      = 0.3
STUB_WIDTH     = 0.3
COLLECTOR_STUB = 0.36    # Metal1's density holds from this width up
VB_WIDTH       = 0.8
VB_LINK_WIDTH  = 1.4
LINK_WIDTH     = 0.8
STRAP_WIDTH    = 1.8     # Metal1 over each dummy, shorting its terminals
TAP_LENGTH     = 1.0
TAP_PIECE      = 1.0
TAP_STEP       = 5.0
VCAS_WIDTH     = 0.8
BASE_WIDTH     = 0.5     # Q4 base to RBY
PORT_DEPTH     = 1.0
TM1_MINIMUM    = 1.64    # TM1.a

COLLECTOR_LIFT = 0.6     # unit stacks moved off the emitter Metal2
BASE_LIFT      = 0.5
VB_SPACE       = 1.5     # MID bus to VB bus, across layers
M2_SPACE       = 0.24    # M2.e, wide lines
COLUMN_SPACE   = 0.3     # end column to the VB bus
VIA_PAD        = 0.31    # half size of a 2 x 2 via_stack pad
VIA_OVERLAP    = 0.06
OUT_LIFT       = 0.5     # OUT stack clear of the MID stack below
TAP_GAP        = 0.4     # tap active to the npn ring's pSD (pSD.b)
PLATE_GAP      = 0.3     # Metal5 island to a MIM bottom plate
RING_GAP       = 0.4     # resistor EXTBlock to an npn ring
TM1_PAD        = 0.82    # half size of the TopMetal1 pad of a via_stack

COLLECTOR_VIAS = 2       # each Q3 stack, twice what its current needs

GRID           = 0.005
RF_METAL       = "Metal5"  # MID and B3, as far from the substrate as the MIM allows
NO_METAL_FILL  = (160, 0)  # NoMetFiller, fill blocked on every metal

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


def via(canvas, x, y, bottom, top, columns=2, rows=2):
    """The kit's via_stack; returns the box of its pads."""
    return canvas.via(grid(x), grid(y), bottom, top, columns=columns, rows=rows).dbbox()


def box(canvas, layer, x1, y1, x2, y2):
    return canvas.rect(layer, grid(x1), grid(y1), grid(x2), grid(y2))


def pin(canvas, layer, x1, y1, x2, y2, text):
    canvas.pin(layer, pya.DBox(grid(x1), grid(y1), grid(x2), grid(y2)), text)


def horizontal(canvas, layer, x1, x2, y, width):
    return box(canvas, layer, x1, y - width / 2, x2, y + width / 2)


def vertical(canvas, layer, x, y1, y2, width):
    return box(canvas, layer, x - width / 2, y1, x + width / 2, y2)


def width_for(metal, current, minimum=0.0):
    return grid_up(max(kit.line_width(metal, current), minimum))


def stack_pad(columns):
    """Width and height of the pads of a single-row via stack."""
    width = max(columns * VIA_PITCH - VIA_PITCH + VIA_SIZE + 2 * VIA_END, PAD_SIDE)
    height = max(VIA_SIZE + 2 * VIA_SIDE, grid_up(PAD_AREA / width))
    return width, height


def stack(canvas, x, y, bottom, top, columns=1):
    """One row of vias from a metal up to another, centred at (x, y); returns
    the box of its pads.

    The kit's via_stack draws its 1 x 1 pads below the least metal area, so
    these pads are grown to it."""
    metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
    width, height = stack_pad(columns)
    for metal in metals:
        pad = box(canvas, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for metal in metals[:-1]:
        for column in range(columns):
            centre = x + (column - (columns - 1) / 2) * VIA_PITCH
            box(canvas, CUTS[metal], centre - VIA_SIZE / 2, y - VIA_SIZE / 2,
                centre + VIA_SIZE / 2, y + VIA_SIZE / 2)
    return pad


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

    def __init__(self, name, origin, sign, order):
        self.name, self.origin, self.sign, self.order = name, origin, sign, order

    def y(self, u):
        return self.origin + self.sign * u

    def span(self, u1, u2):
        return sorted((self.y(u1), self.y(u2)))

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
    cc_fields = kit.instances(netlist, "XCC")[0]
    cc = capacitor(cc_fields)
    cby = capacitor(kit.instances(netlist, "XCBY")[0])

    # Cc's first terminal is its top plate
    cc_top_net, cc_bottom_net = (field.upper() for field in cc_fields[1:3])
    if {cc_top_net, cc_bottom_net} != {"IN", "B3"}:
        raise ValueError(f"XCC joins {cc_top_net} and {cc_bottom_net}, not IN and B3")

    units = {"Q": {"Nx": int(kit.parameter(q3[0], "Nx"))},
             "R": {"Nx": int(kit.parameter(qr2[0], "Nx"))},
             "D": {"Nx": 1}}
    q3_unit = IC2 / len(q3) * kit.EMITTER_SHARE
    qr2_unit = VB_CURRENT / len(qr2) * kit.EMITTER_SHARE
    row_vb = VB_CURRENT / 2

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
    rows = {"A": Row("A", gap, 1, ["D"] + order + ["D"]),
            "B": Row("B", 0.0, -1, ["D"] + order[::-1] + ["D"])}
    row_a, row_b = rows["A"], rows["B"]
    count = len(row_a.order)
    y_gap = row_a.y(u_gap)

    rail_width = width_for("Metal2", VSS_CURRENT)
    vb_stack = kit.cut_count("Via2", row_vb)
    collector_pad = stack_pad(max(COLLECTOR_VIAS, kit.cut_count("Via1", q3_unit)))
    base_pad = stack_pad(1)
    u_collector = collector[1] - collector_pad[1] / 2 + COLLECTOR_LIFT
    u_base = emitter[0] - M2_SPACE - base_pad[1] / 2 - BASE_LIFT
    u_mid = (u_collector - collector_pad[1] / 2, u_collector - collector_pad[1] / 2 + MID_WIDTH)
    u_vb = u_mid[1] + VB_SPACE + VB_WIDTH / 2
    u_rail = max(psd.top + TAP_GAP + TAP_LENGTH / 2,
                 u_vb + VB_WIDTH / 2 + M2_SPACE + rail_width / 2)

    # BR2 keeps the gap line, where its Metal1 is farthest from the Q3 base
    # stacks, and B3 moves north of it
    y_b3 = y_gap + B3_OFFSET
    y_br2 = y_gap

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
            name = f"{row.name}{index}"

            if kind == "Q":
                pad = stack(canvas, x, row.y(u_collector), "Metal1", RF_METAL,
                            columns=max(COLLECTOR_VIAS, kit.cut_count("Via1", q3_unit)))
                canvas.vias(f"Q3 {name} collector", "MID", "Metal1", RF_METAL, q3_unit, pad)
                strap = row.band(canvas, "Metal1", x - collector_pad[0] / 2,
                                 x + collector_pad[0] / 2, collector[0], u_collector)
                canvas.strap(f"Q3 {name} collector", "MID", "Metal1", q3_unit, strap,
                             width=strap.width())
                stack(canvas, x, row.y(u_base), "Metal1", RF_METAL)
                row.band(canvas, "Metal1", x - base_pad[0] / 2, x + base_pad[0] / 2,
                         base[1], u_base)
                vertical(canvas, RF_METAL, x, *sorted((row.y(u_base), y_b3)), base_pad[0])
            elif kind == "R":
                strap = row.band(canvas, "Metal1", x - COLLECTOR_STUB / 2,
                                 x + COLLECTOR_STUB / 2, collector[0], u_vb)
                canvas.strap(f"Qr2 {name} collector", "VB", "Metal1", qr2_unit, strap,
                             width=COLLECTOR_STUB)
                pad = stack(canvas, x, row.y(u_vb), "Metal1", "Metal2", columns=2)
                canvas.vias(f"Qr2 {name} collector", "VB", "Metal1", "Metal2", qr2_unit, pad)
                vertical(canvas, "Metal1", x, *sorted((row.y(base[1]), y_br2)), STUB_WIDTH)
            else:
                row.band(canvas, "Metal1", x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2,
                         base[0], collector[1])

        # Emitters along the row, out to both end columns
        band = row.band(canvas, "Metal2", -STRAP_WIDTH / 2,
                        (count - 1) * pitch + STRAP_WIDTH / 2, emitter[0], emitter[1])
        canvas.strap(f"row {row.name} emitters", "VSS", "Metal2", ROW_CURRENT, band)

    # --------------------------------------------------------------------------
    # VSS: rails, end columns and joins
    # --------------------------------------------------------------------------
    # At each end of the rows a Metal2 column over the dummies takes both
    # emitter bands to both rails. Between the rows it narrows to a join that
    # passes under B3 at the west end and under MID at the east end, because
    # it only carries what one rail passes to the other. The rails stop at the
    # columns, away from Cc and Q4, and each is a VSS pin over its length.

    column_reach = x_vb - VB_LINK_WIDTH / 2 - COLUMN_SPACE
    column_start = -STRAP_WIDTH / 2
    columns = {"west": (column_start, column_reach),
               "east": ((count - 1) * pitch - column_reach, (count - 1) * pitch - column_start)}
    rail_west, rail_east = columns["west"][0], columns["east"][1]
    neck = width_for("Metal2", ROW_CURRENT)
    for end, (x1, x2) in columns.items():
        centre = (x1 + x2) / 2
        for row in rows.values():
            row.band(canvas, "Metal2", x1, x2, emitter[0], u_rail)
            y1, y2 = row.span(emitter[1], u_rail - rail_width / 2)
            canvas.strap(f"{end} column row {row.name}", "VSS", "Metal2", VSS_CURRENT,
                         pya.DBox(x1, y1, x2, y2), width=x2 - x1)
        y1, y2 = row_b.y(emitter[0]), row_a.y(emitter[0])
        join = vertical(canvas, "Metal2", centre, y1, y2, neck)
        canvas.strap(f"{end} join", "VSS", "Metal2", ROW_CURRENT, join, width=neck)

    for row in rows.values():
        y_rail = row.y(u_rail)
        canvas.tap_row(f"rail {row.name}", rail_west + TAP_PIECE / 2, rail_east - TAP_PIECE / 2,
                       y_rail, TAP_PIECE, TAP_LENGTH, TAP_STEP)
        rail = pya.DBox(rail_west, grid(y_rail - rail_width / 2), rail_east,
                        grid(y_rail + rail_width / 2))
        canvas.rect("Metal2", rail.left, rail.bottom, rail.right, rail.top)
        canvas.strap(f"rail {row.name}", "VSS", "Metal2", VSS_CURRENT, rail)
        canvas.pin("Metal2", rail, "VSS")

    # --------------------------------------------------------------------------
    # East end: Q4, its base bypass and the output
    # --------------------------------------------------------------------------
    # Q4 ends row A beyond its dummy and shares the ring, so that OUT is short.
    # MID comes along the gap line and up into its emitter.

    x_q4 = count * pitch
    y_q4 = row_a.origin
    cascode = place(canvas, "npn13G2", {"Nx": int(kit.parameter(q4, "Nx"))}, x_q4, y_q4)
    q4_collector, q4_base = (metal1_boxes(canvas, cascode, lambda s: s.center().y)[index]
                             for index in (-1, 0))
    q4_emitter = canvas.shapes(cascode, "Metal2")[0]
    q4_psd = canvas.shapes(cascode, "pSD")[0]
    emitter_cuts = kit.cut_count("Via2", Q4_CURRENT)
    pad = via(canvas, x_q4, q4_emitter.center().y, "Metal2", RF_METAL,
              columns=math.ceil(emitter_cuts / 2), rows=2)
    canvas.vias("Q4 emitter", "MID", "Metal2", RF_METAL, Q4_CURRENT, pad)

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
    plate_top = max(row_a.y(u_rail) + rail_width / 2,
                    y_gap + cc_length / 2 + PLATE_MARGIN)
    plate_bottom = plate_top - cby_length - 2 * PLATE_MARGIN
    bypass = place(canvas, "cmim", cby, plate_west + PLATE_MARGIN, plate_bottom + PLATE_MARGIN)
    cby_top = canvas.shapes(bypass, "TopMetal1")[0]
    box(canvas, "TopMetal1", x_byp - TM1_PAD, byp_y[0] - TM1_PAD, cby_top.left + 1.0,
        byp_y[-1] + TM1_PAD)

    # CBY's plate on rail B alone, so that no DC current loops through it
    y_rail = row_b.y(u_rail)
    horizontal(canvas, "Metal2", rail_east, plate_west, y_rail, rail_width)
    pad = via(canvas, plate_west, y_rail, "Metal2", "Metal5", columns=2, rows=3)
    canvas.vias("CBY plate", "VSS", "Metal2", "Metal5", 0.0, pad)

    # OUT straight up from Q4's collector
    out_width = width_for("Metal5", Q4_CURRENT)
    out_cuts = kit.cut_count("Via1", Q4_CURRENT)
    y_out = q4_collector.top + VIA_OVERLAP + VIA_PAD + OUT_LIFT
    collector_width = width_for("Metal1", Q4_CURRENT, q4_collector.width())
    strap = box(canvas, "Metal1", x_q4 - collector_width / 2, q4_collector.bottom,
                x_q4 + collector_width / 2, y_out + VIA_PAD)
    canvas.strap("Q4 collector", "OUT", "Metal1", Q4_CURRENT, strap, width=strap.width())
    pad = via(canvas, x_q4, y_out, "Metal1", "Metal5", columns=math.ceil(out_cuts / 2))
    canvas.vias("Q4 collector", "OUT", "Metal1", "Metal5", Q4_CURRENT, pad)

    # --------------------------------------------------------------------------
    # West end: RB2 and Cc
    # --------------------------------------------------------------------------
    # RB2's upper pad sits on the B3 line, where B3 meets the plate of Cc that
    # faces it.

    rb2_width, _ = size(rb2)
    x_rb2 = west - RING_GAP - RES_MARGIN - rb2_width / 2
    y_rb2 = upright_resistor(canvas, rb2, x_rb2, y_b3)
    stack(canvas, x_rb2, y_b3, "Metal1", "Metal5")
    pad = stack(canvas, x_rb2, y_rb2, "Metal1", "Metal3")
    canvas.vias("RB2 feed", "VB", "Metal1", "Metal3", IC2 * BASE_SHARE, pad)
    link = horizontal(canvas, "Metal3", x_rb2, x_vb, y_rb2, LINK_WIDTH)
    canvas.strap("RB2 feed", "VB", "Metal3", IC2 * BASE_SHARE, link)

    cc_east = x_rb2 - VIA_PAD - PLATE_GAP
    cc_west = cc_east - cc_width - 2 * PLATE_MARGIN
    coupling = place(canvas, "cmim", cc, cc_west + PLATE_MARGIN, y_gap - cc_length / 2)
    cc_top = canvas.shapes(coupling, "TopMetal1")[0]
    if cc_top_net == "B3":
        via(canvas, x_rb2, y_b3, "Metal5", "TopMetal1")
        horizontal(canvas, "TopMetal1", cc_top.right - 1.0, x_rb2, y_b3, 2 * TM1_PAD)
        pin(canvas, "Metal5", cc_west, y_b3 - 1.0, cc_west + PORT_DEPTH, y_b3 + 1.0, "IN")
    else:
        pin(canvas, "TopMetal1", cc_top.left, y_b3 - TM1_MINIMUM / 2,
            cc_top.left + TM1_MINIMUM, y_b3 + TM1_MINIMUM / 2, "IN")

    # --------------------------------------------------------------------------
    # Outer side: RBR and the bleed
    # --------------------------------------------------------------------------

    rail_outer = row_b.y(u_rail) - rail_width / 2
    rbr_width, _ = size(rbr)
    rbl_width, rbl_length = size(rbl)
    y_rbr = rail_outer - RING_GAP - RES_MARGIN - rbr_width / 2
    y_rbl = rail_outer - RING_GAP - RES_MARGIN - rbl_width / 2

    _, _, rbr_vb_pad = lying_resistor(canvas, rbr, x_br2, y_rbr)
    stack(canvas, x_br2, y_rbr, "Metal1", "Metal3")
    stack(canvas, x_br2, y_br2, "Metal1", "Metal3")
    vertical(canvas, "Metal3", x_br2, y_rbr, y_br2, LINK_WIDTH)
    x_rbr_vb = rbr_vb_pad.center().x
    qr2_bases = VB_CURRENT * BASE_SHARE
    pad = stack(canvas, x_rbr_vb, y_rbr, "Metal1", "Metal3")
    canvas.vias("RBR feed", "VB", "Metal1", "Metal3", qr2_bases, pad)
    pad = stack(canvas, x_rbr_vb, row_b.y(u_vb), "Metal2", "Metal3", columns=2)
    canvas.vias("RBR feed row B", "VB", "Metal2", "Metal3", qr2_bases, pad)
    link = vertical(canvas, "Metal3", x_rbr_vb, y_rbr, row_b.y(u_vb), LINK_WIDTH)
    canvas.strap("RBR feed", "VB", "Metal3", qr2_bases, link)

    # RBL's VSS pad goes up to rail B on Metal2, clear of the tap ties
    rbl_west = x_link - PAD_OFFSET - rbl_length - PAD_OFFSET
    _, vss_pad, _ = lying_resistor(canvas, rbl, rbl_west, y_rbl)
    pad = stack(canvas, x_link, y_rbl, "Metal1", RF_METAL)
    canvas.vias("bleed MID end", "MID", "Metal1", RF_METAL, BLEED, pad)
    x_bleed = vss_pad.center().x
    pad = stack(canvas, x_bleed, y_rbl, "Metal1", "Metal2")
    canvas.vias("bleed VSS end", "VSS", "Metal1", "Metal2", BLEED, pad)
    link = vertical(canvas, "Metal2", x_bleed, y_rbl, row_b.y(u_rail), STUB_WIDTH)
    canvas.strap("bleed VSS end", "VSS", "Metal2", BLEED, link, width=STUB_WIDTH)

    # --------------------------------------------------------------------------
    # Buses
    # --------------------------------------------------------------------------

    q_x = [index * pitch for index in q_columns]
    west_end = cc_east - PLATE_MARGIN if cc_bottom_net == "B3" else x_rb2
    horizontal(canvas, RF_METAL, west_end, q_x[-1] + base_pad[0] / 2, y_b3, B3_WIDTH)
    horizontal(canvas, "Metal1", r_columns[0] * pitch - STUB_WIDTH / 2,
               r_columns[-1] * pitch + STUB_WIDTH / 2, y_br2, BR2_WIDTH)

    for row in rows.values():
        first = min(row.columns("Q")) * pitch
        mid = row.band(canvas, RF_METAL, first - collector_pad[0] / 2, x_link + MID_WIDTH / 2,
                       u_mid[0], u_mid[1])
        canvas.strap(f"MID row {row.name}", "MID", RF_METAL, IC2 / 2, mid)
        last = max(row.columns("R")) * pitch
        bus = row.band(canvas, "Metal2", x_vb - VB_LINK_WIDTH / 2, last + collector_pad[0] / 2,
                       u_vb - VB_WIDTH / 2, u_vb + VB_WIDTH / 2)
        canvas.strap(f"VB row {row.name}", "VB", "Metal2", row_vb, bus)
        pad = stack(canvas, x_vb, row.y(u_vb), "Metal2", "Metal3", columns=vb_stack)
        canvas.vias(f"VB row {row.name}", "VB", "Metal2", "Metal3", row_vb, pad)

    # MID: both row bands and the bleed meet at x_link, then go to Q4
    mid_join = width_for("Metal5", Q4_CURRENT)
    link = vertical(canvas, RF_METAL, x_link, y_gap, row_a.y(u_mid[1]), MID_WIDTH)
    canvas.strap("MID link row A", "MID", RF_METAL, IC2 / 2, link, width=MID_WIDTH)
    link = vertical(canvas, RF_METAL, x_link, row_b.y(u_mid[1]), y_gap, MID_WIDTH)
    canvas.strap("MID link row B", "MID", RF_METAL, IC2 / 2, link, width=MID_WIDTH)
    link = vertical(canvas, RF_METAL, x_link, y_rbl, row_b.y(u_mid[1]), MID_WIDTH)
    canvas.strap("MID link bleed", "MID", RF_METAL, BLEED, link, width=MID_WIDTH)
    link = horizontal(canvas, RF_METAL, x_link - MID_WIDTH / 2, x_q4 + mid_join / 2, y_gap,
                      mid_join)
    canvas.strap("MID to Q4", "MID", RF_METAL, Q4_CURRENT, link, width=mid_join)
    link = vertical(canvas, RF_METAL, x_q4, y_gap - mid_join / 2, q4_emitter.center().y,
                    mid_join)
    canvas.strap("MID up to Q4", "MID", RF_METAL, Q4_CURRENT, link, width=mid_join)

    # --------------------------------------------------------------------------
    # Ports and probed nets
    # --------------------------------------------------------------------------

    south = min(plate_bottom, y_rb2 - 1.0, y_rbr - rbr_width / 2 - RES_MARGIN - 0.5)
    north = plate_top

    link = vertical(canvas, "Metal3", x_vb, south, row_a.y(u_vb), VB_LINK_WIDTH)
    canvas.strap("VB link", "VB", "Metal3", VB_CURRENT, link, width=VB_LINK_WIDTH)
    line = vertical(canvas, "Metal5", x_q4, y_out - VIA_PAD, north, out_width)
    canvas.strap("OUT", "OUT", "Metal5", Q4_CURRENT, line, width=out_width)
    x_vcas = vcas_pad.center().x
    stack(canvas, x_vcas, vcas_pad.bottom + 0.3, "Metal1", "Metal3")
    vertical(canvas, "Metal3", x_vcas, south, vcas_pad.bottom + 0.3, VCAS_WIDTH)

    pin(canvas, "Metal5", x_q4 - out_width / 2, north - PORT_DEPTH, x_q4 + out_width / 2, north,
        "OUT")
    pin(canvas, "Metal3", x_vcas - VCAS_WIDTH / 2, south, x_vcas + VCAS_WIDTH / 2,
        south + PORT_DEPTH, "VCAS")
    pin(canvas, "Metal3", x_vb - VB_LINK_WIDTH / 2, south, x_vb + VB_LINK_WIDTH / 2,
        south + PORT_DEPTH, "VB")

    canvas.label(RF_METAL, grid(x_link), grid(y_gap), "MID")
    canvas.label(RF_METAL, grid((q_x[0] + q_x[1]) / 2), grid(y_b3), "B3")
    canvas.label("Metal3", grid(x_br2), grid((y_br2 + y_rbr) / 2), "BR2")

    # --------------------------------------------------------------------------
    # Fill exclusion
    # --------------------------------------------------------------------------
    # The rows, the line nodes and both MIMs fill the cell, so chip fill is kept
    # off all of it. The block is drawn on NoMetFiller, which the kit's metal
    # filler honours on every metal, because Magic reads the per-metal nofill
    # datatypes as obstructions and then extracts almost no wiring capacitance.

    outline = canvas.top.dbbox()
    canvas.top.shapes(canvas.layout.layer(*NO_METAL_FILL)).insert(outline)
