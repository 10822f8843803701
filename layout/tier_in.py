# ==============================================================================
# tier_in.py    Layout of the input-tier cascode cell
# ==============================================================================

import math

import pya

import kit

# ------------------------------------------------------------------------------
# Metals, dimensions (um) and currents (mA)
# ------------------------------------------------------------------------------

# IN stays on Metal2: a higher bus would put a via pad on every level at each
# base, and those pads add more than the height saves
IN_METAL        = "Metal2"
MID_METAL       = "Metal5"
BR1_METAL       = "Metal4"

GRID            = 0.005

IN_WIDTH        = 0.3
IN_STUB         = 0.3
MID_MINIMUM     = 0.8
STRAP_MINIMUM   = 1.0
STRAP_WIDTH     = 2.4     # VSS straps between the units, band to rail
BR1_WIDTH       = 0.4
RAIL_MINIMUM    = 1.2
TAP_LENGTH      = 1.0
TAP_PIECE       = 1.0
TAP_STEP        = 5.0
TOP_WIDTH       = 1.64

VIA_PAD         = 0.31    # half height of a 2 x 2 via_stack pad
VIA_HALF_WIDTH  = 0.35
VIA_PITCH       = 0.41    # Via1 to Via4 cut and space
PAD_HALF        = 0.2     # a single via's pad, grown to the minimum area
LANDING_HALF    = 0.555   # half width of a three-column via_stack pad
METAL_SPACE     = 0.24
BUS_SPACE       = 0.5
MID_CLEARANCE   = 1.0     # DC buses kept off the MID bus
RING_GAP        = 0.4     # resistor EXTBlock or tap active to an npn ring
RES_MARGIN      = 0.2     # rppd EXTBlock beyond the body's sides
RES_END         = 0.61    # rppd EXTBlock beyond the body's ends
PAD_OFFSET      = 0.28    # rppd pad centre beyond each end of the body
PLATE_MARGIN    = 0.6     # cmim Metal5 beyond the MIM
PLATE_GAP       = 3.0     # OUT strip to the bypass capacitor
OUT_OFFSET      = 0.6
TIE_LEDGE       = 0.5     # Cpk tie along its plate, clear of the IN stack
FILL_MARGIN     = 2.0     # NoMetFiller beyond the RF wiring

# NoMetFiller keeps the kit's metal filler off every metal. The per-metal
# nofill datatypes would do the same, but Magic reads them as obstructions
# that screen fringe and coupling, and the extraction then loses most of the
# wiring capacitance of IN and MID.
NO_FILL         = (160, 0)

# Currents at 85 C and 2.625 V
Q1_TOTAL        = kit.CURRENTS["ic1"]
QR1_TOTAL       = kit.CURRENTS["tier_in_vb"]
BLEED           = kit.CURRENTS["tier_in_vss"] - Q1_TOTAL - QR1_TOTAL


# ------------------------------------------------------------------------------
# Grid-snapped drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def place(canvas, pcell, params, x, y, rotation=0, mirror=False):
    return canvas.device(pcell, params, snap(x), snap(y), rotation, mirror)


def rect(canvas, layer, x1, y1, x2, y2):
    return canvas.rect(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via(canvas, x, y, bottom, top, columns=2, rows=2, top_rows=None):
    """A via_stack; top_rows sets the TopVia1 rows where the stack reaches
    TopMetal1."""
    if top_rows is None:
        return canvas.via(snap(x), snap(y), bottom, top, columns, rows)
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 1, "vt1_rows": top_rows}
    return canvas.device("via_stack", params, snap(x), snap(y))


def small_via(canvas, x, y, bottom, top):
    """One via on each level, its inner pads grown to the minimum metal area."""
    stack = via(canvas, x, y, bottom, top, 1, 1)
    for layer in kit.METALS[kit.METALS.index(bottom) + 1:kit.METALS.index(top)]:
        rect(canvas, layer, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
    return stack


def pin(canvas, layer, x1, y1, x2, y2, text):
    canvas.pin(layer, box(x1, y1, x2, y2), text)


def label(canvas, layer, x, y, text):
    canvas.label(layer, snap(x), snap(y), text)


def no_fill(canvas, area):
    canvas.top.shapes(canvas.layout.layer(*NO_FILL)).insert(area)


# ------------------------------------------------------------------------------
# Current sizing
# ------------------------------------------------------------------------------

def unit_current(total, units):
    """Largest emitter current of one unit of a mirror row."""
    return total / units * kit.EMITTER_SHARE


def group_current(count, total, units):
    """Current of count units together, none above its largest share."""
    return min(total, count * unit_current(total, units))


def rows_for(cut, current, columns):
    """Rows of a via array of the given columns that carries current."""
    return max(1, math.ceil(kit.cut_count(cut, current) / columns))


def stack_box(x, y, columns, rows):
    half_width = (columns * VIA_PITCH - 0.22) / 2 + 0.05
    half_height = (rows * VIA_PITCH - 0.22) / 2 + 0.05
    return box(x - half_width, y - half_height, x + half_width, y + half_height)


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

def move(instance, x, y, rotation=0):
    instance.dcplx_trans = pya.DCplxTrans(1.0, rotation, False, pya.DVector(snap(x), snap(y)))


def interleave(mains, references):
    """Row order of the mirror, 'R' for a reference, symmetric about the centre."""
    count = mains + references
    order = ["Q"] * count
    for index in range(references):
        centre = (index + 0.5) * count / references - 0.5
        if centre < (count - 1) / 2:
            slot = int(centre + 0.5)
        else:
            slot = count - 1 - int(count - 1 - centre + 0.5)
        order[slot] = "R"
    return order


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


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(canvas, netlist):
    mains = kit.instances(netlist, "XQ1")
    references = kit.instances(netlist, "XQR1")
    cascode = kit.instances(netlist, "XQ2")[0]
    peaking = kit.instances(netlist, "XCPK")[0]
    damping = kit.instances(netlist, "XRBY")[0]
    bypass = kit.instances(netlist, "XCBY")[0]
    bleed = kit.instances(netlist, "XRBL")[0]
    degeneration = kit.instances(netlist, "XRBR")[0]

    def rppd(fields):
        return {"w": kit.um(kit.microns(kit.parameter(fields, "w"))),
                "l": kit.um(kit.microns(kit.parameter(fields, "l"))), "b": 0}

    def cmim(fields):
        return {"w": kit.um(kit.microns(kit.parameter(fields, "w"))),
                "l": kit.um(kit.microns(kit.parameter(fields, "l")))}

    def size(params):
        return kit.microns(params["w"]), kit.microns(params["l"])

    # --------------------------------------------------------------------------
    # Row order
    # --------------------------------------------------------------------------
    # Two rows in mirror image about the IN bus, the north row one unit longer
    # and both centred on the same x, so that Q1 and Qr1 share one centroid.

    north_mains = (len(mains) + 1) // 2
    north_references = len(references) // 2
    rows = [interleave(north_mains, north_references),
            interleave(len(mains) - north_mains, len(references) - north_references)]
    rows = [["D"] + row + ["D"] for row in rows]
    row_nx = int(kit.parameter(mains[0], "Nx"))

    # --------------------------------------------------------------------------
    # Currents
    # --------------------------------------------------------------------------

    q1_unit = unit_current(Q1_TOTAL, len(mains))
    qr1_unit = unit_current(QR1_TOTAL, len(references))
    unit_currents = {"Q": q1_unit, "R": qr1_unit, "D": 0.0}
    cascode_current = Q1_TOTAL + BLEED

    def mid_current(count):
        return group_current(count, Q1_TOTAL, len(mains))

    def vb_current(count):
        return group_current(count, QR1_TOTAL, len(references))

    # --------------------------------------------------------------------------
    # Unit geometry
    # --------------------------------------------------------------------------
    # Drawn at the origin first to read the ring and the terminals, then
    # moved to its place as the first dummy of the north row.

    first = place(canvas, "npn13G2", {"Nx": row_nx}, 0, 0)
    outer, hole = active_ring(canvas, first)
    ring = canvas.shapes(first, "pSD")[0]
    metal1 = canvas.shapes(first, "Metal1")
    collector = max(metal1, key=lambda shape: shape.top)
    base = min(metal1, key=lambda shape: shape.bottom)
    finger = [shape for shape in metal1 if shape is not collector and shape is not base][0]
    emitter = canvas.shapes(first, "Metal2")[0]

    pitch = outer.right - hole.left
    offset = -(outer.bottom + hole.bottom) / 2
    count = max(len(row) for row in rows)
    columns = [[(index + (count - len(row)) / 2) * pitch for index in range(len(row))]
               for row in rows]

    # Levels in the north row's own frame; the south row is its mirror image
    mid_low = collector.bottom
    collector_via = collector.bottom + VIA_PAD
    br1_via = finger.bottom - METAL_SPACE - VIA_PAD

    sides = [1, -1]
    names = {1: "north", -1: "south"}
    placed = {}
    for side, row, xs in zip(sides, rows, columns):
        for index, (kind, x) in enumerate(zip(row, xs)):
            if side == 1 and index == 0:
                move(first, x, offset)
            else:
                place(canvas, "npn13G2", {"Nx": row_nx}, x, side * offset, mirror=side < 0)
            placed.setdefault((side, kind), []).append(x)

    def level(side, y):
        return side * (offset + y)

    def band(layer, side, x1, x2, y1, y2):
        return rect(canvas, layer, x1, level(side, y1), x2, level(side, y2))

    def area(side, x1, x2, y1, y2):
        return box(x1, level(side, y1), x2, level(side, y2))

    east_ring = max(xs[-1] for xs in columns) + ring.right

    # --------------------------------------------------------------------------
    # MID buses
    # --------------------------------------------------------------------------
    # Each row's Q1 collectors go up to one bus on the far side of the row,
    # which widens toward Q2 with the current it carries. The Metal1 pad
    # spans the whole collector strip, so the current rises through its
    # width into the stack.

    collector_rows = rows_for("Via1", q1_unit, 2)
    mid_widths = {}
    for side in sides:
        xs = placed[(side, "Q")]
        for index, x in enumerate(xs):
            pad = area(side, collector.left + x, collector.right + x, collector.bottom,
                       collector.bottom + 2 * VIA_PAD)
            canvas.rect("Metal1", pad.left, pad.bottom, pad.right, pad.top)
            via(canvas, x, level(side, collector_via), "Metal1", MID_METAL, 2, collector_rows)
            name = f"Q1 collector {names[side]} {index + 1}"
            canvas.strap(name, "MID", "Metal1", q1_unit, pad, width=collector.width())
            canvas.vias(name, "MID", "Metal1", MID_METAL, q1_unit,
                        stack_box(x, level(side, collector_via), 2, collector_rows))
        for index, x in enumerate(xs[:-1]):
            current = mid_current(index + 1)
            width = kit.line_width(MID_METAL, current, MID_MINIMUM)
            segment = band(MID_METAL, side, x - VIA_HALF_WIDTH, xs[index + 1] + VIA_HALF_WIDTH,
                           mid_low, mid_low + width)
            canvas.strap(f"MID bus {names[side]} {index + 1}", "MID", MID_METAL, current,
                         segment)
        mid_widths[side] = kit.line_width(MID_METAL, mid_current(len(xs)), MID_MINIMUM)
    mid_high = mid_low + max(mid_widths.values())

    # --------------------------------------------------------------------------
    # VB and BR1 buses beyond MID
    # --------------------------------------------------------------------------
    # The reference collectors come up on Metal1 under MID, the bases cross
    # their own unit on BR1_METAL from the IN side. Both buses run east.

    stub_width = kit.line_width("Metal1", qr1_unit)
    vb_width = max(kit.line_width("Metal1", vb_current(len(placed[(side, "R")])))
                   for side in sides)
    vb_low = mid_high + MID_CLEARANCE
    vb_high = vb_low + vb_width
    br1_low = vb_low
    br1_high = br1_low + BR1_WIDTH

    for side in sides:
        for index, x in enumerate(placed[(side, "R")]):
            stub = band("Metal1", side, x - stub_width / 2, x + stub_width / 2, collector.bottom,
                        vb_high)
            canvas.strap(f"Qr1 collector {names[side]} {index + 1}", "VB", "Metal1", qr1_unit,
                         stub)
            band("Metal1", side, x - VIA_HALF_WIDTH, x + VIA_HALF_WIDTH,
                 br1_via - VIA_PAD, base.top)
            via(canvas, x, level(side, br1_via), "Metal1", BR1_METAL)
            band(BR1_METAL, side, x - BR1_WIDTH / 2, x + BR1_WIDTH / 2, br1_via, br1_high)

    # --------------------------------------------------------------------------
    # Emitter bands, straps and VSS rails
    # --------------------------------------------------------------------------
    # The Metal2 band over each row's emitters is tapped between every pair
    # of units by a strap out to the rail, so that a stretch of band carries
    # one unit at most, and the straps in parallel keep the return short.

    row_currents = {}
    for side, row in zip(sides, rows):
        row_currents[side] = (mid_current(row.count("Q")) + vb_current(row.count("R"))
                              + (BLEED if side < 0 else 0.0))
    rail_width = max(kit.line_width("Metal2", current, RAIL_MINIMUM)
                     for current in row_currents.values())
    rail_low = max(vb_high, br1_high, ring.top + RING_GAP + TAP_LENGTH / 2 - rail_width / 2) \
        + BUS_SPACE
    rail_high = rail_low + rail_width
    link_width = kit.line_width("Metal2", max(row_currents.values()))

    vss_west = east_ring + METAL_SPACE
    vss_east = vss_west + link_width

    # With the rail fed at one end only, band and rail share the row's
    # current in proportion to their widths.
    band_share = emitter.height() / (emitter.height() + rail_width)

    for side, row, xs in zip(sides, rows, columns):
        band_current = max(q1_unit, band_share * row_currents[side])
        emitter_band = band("Metal2", side, xs[0], xs[-1], emitter.bottom, emitter.top)
        for x in (xs[0], xs[-1]):
            band("Metal1", side, x - base.width() / 2, x + base.width() / 2, base.bottom,
                 collector.top)
        canvas.strap(f"emitter band {names[side]}", "VSS", "Metal2", band_current,
                     emitter_band)

        for index in range(len(row) - 1):
            x = (xs[index] + xs[index + 1]) / 2
            current = band_current + unit_currents[row[index]] + unit_currents[row[index + 1]]
            band("Metal2", side, x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2, emitter.bottom,
                 rail_high)
            canvas.strap(f"VSS strap {names[side]} {index + 1}", "VSS", "Metal2", current,
                         area(side, x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2, emitter.top,
                              rail_low), width=STRAP_WIDTH)

        rail = band("Metal2", side, xs[0], vss_east, rail_low, rail_high)
        canvas.strap(f"VSS rail {names[side]}", "VSS", "Metal2", row_currents[side], rail)
        pin(canvas, "Metal2", xs[0], level(side, rail_low), vss_west, level(side, rail_high),
            "VSS")
        canvas.tap_row(names[side], xs[0] + TAP_PIECE, xs[-1] - TAP_PIECE,
                       level(side, (rail_low + rail_high) / 2), TAP_PIECE, TAP_LENGTH, TAP_STEP)

    link = rect(canvas, "Metal2", vss_west, level(-1, rail_high), vss_east, level(1, rail_high))
    canvas.strap("VSS link", "VSS", "Metal2", max(row_currents.values()), link,
                 width=link_width)

    # --------------------------------------------------------------------------
    # East links and XRBR
    # --------------------------------------------------------------------------
    # VB and BR1 of the two rows meet beyond the east dummies, where only
    # the MID buses cross them, and the west end is left to IN. XRBR is
    # turned between the VB and BR1 links.

    vb_link_width = kit.line_width("Metal1", QR1_TOTAL)
    vb_link_west = vss_east + BUS_SPACE
    vb_link_east = vb_link_west + vb_link_width

    rbr_params = rppd(degeneration)
    rbr_width, rbr_length = size(rbr_params)
    rbr_x = vb_link_east + PAD_HALF + rbr_length + PAD_OFFSET
    rbr = place(canvas, "rppd", rbr_params, rbr_x, -rbr_width / 2, rotation=90)
    rbr_pads = sorted(canvas.shapes(rbr, "Metal1"), key=lambda shape: shape.left)
    vb_pad, br1_pad = rbr_pads[0], rbr_pads[-1]
    rect(canvas, "Metal1", vb_link_east - 0.1, vb_pad.bottom, vb_pad.right, vb_pad.top)
    br1_x = br1_pad.center().x
    small_via(canvas, br1_x, 0.0, "Metal1", BR1_METAL)
    br1_link_west = br1_x - PAD_HALF
    br1_link_east = br1_link_west + max(BR1_WIDTH, 2 * PAD_HALF)

    for side in sides:
        vb_bus = band("Metal1", side, placed[(side, "R")][0] - stub_width / 2, vb_link_east,
                      vb_low, vb_high)
        canvas.strap(f"VB bus {names[side]}", "VB", "Metal1",
                     vb_current(len(placed[(side, "R")])), vb_bus)
        band(BR1_METAL, side, placed[(side, "R")][0] - BR1_WIDTH / 2, br1_link_east,
             br1_low, br1_high)
    rect(canvas, BR1_METAL, br1_link_west, level(-1, br1_high), br1_link_east,
         level(1, br1_high))
    label(canvas, BR1_METAL, (br1_link_west + br1_link_east) / 2, 0.0, "BR1")

    # --------------------------------------------------------------------------
    # IN bus between the rows
    # --------------------------------------------------------------------------
    # Each Q1 base drops straight onto the bus. The bus steps up to TopMetal1
    # just short of the westmost base, and Cpk stands over the west dummies
    # beside the step, so that no IN wiring runs past the dummies.

    in_west = min(placed[(1, "Q")] + placed[(-1, "Q")])
    in_east = max(placed[(1, "Q")] + placed[(-1, "Q")])
    for side in sides:
        for x in placed[(side, "Q")]:
            band("Metal1", side, x - IN_STUB / 2, x + IN_STUB / 2, -offset - PAD_HALF, base.top)
            small_via(canvas, x, 0.0, "Metal1", IN_METAL)

    in_via_x = in_west - VIA_HALF_WIDTH - PAD_HALF
    rect(canvas, IN_METAL, in_via_x - VIA_HALF_WIDTH, -IN_WIDTH / 2, in_east + PAD_HALF,
         IN_WIDTH / 2)
    via(canvas, in_via_x, 0.0, IN_METAL, "TopMetal1")

    peak_params = cmim(peaking)
    peak_size, _ = size(peak_params)
    peak_x = in_via_x - VIA_HALF_WIDTH - METAL_SPACE - PLATE_MARGIN - peak_size
    peak = place(canvas, "cmim", peak_params, peak_x, -peak_size / 2)
    peak_plate = canvas.shapes(peak, "Metal5")[0]
    peak_top = canvas.shapes(peak, "TopMetal1")[0]
    rect(canvas, "TopMetal1", peak_top.left, -TOP_WIDTH / 2, in_via_x + TOP_WIDTH / 2,
         TOP_WIDTH / 2)
    pin(canvas, "TopMetal1", in_via_x - TOP_WIDTH / 2, -TOP_WIDTH / 2, in_via_x + TOP_WIDTH / 2,
        TOP_WIDTH / 2, "IN")

    # Cpk's bottom plate down to the emitter of the south row's west dummy,
    # along the plate's lower edge where the dummy is not under the plate
    tie_x = columns[1][0]
    tie_y = level(-1, emitter.center().y)
    ledge = peak_plate.bottom + TIE_LEDGE
    rect(canvas, "Metal5", tie_x - VIA_HALF_WIDTH, tie_y - VIA_PAD, tie_x + VIA_HALF_WIDTH, ledge)
    rect(canvas, "Metal5", min(peak_plate.right - VIA_HALF_WIDTH, tie_x - VIA_HALF_WIDTH),
         peak_plate.bottom, max(peak_plate.left + VIA_HALF_WIDTH, tie_x + VIA_HALF_WIDTH), ledge)
    via(canvas, tie_x, tie_y, "Metal2", "Metal5")
    canvas.vias("Cpk plate", "VSS", "Metal2", "Metal5", 0.0,
                box(tie_x - 0.5, tie_y - 0.5, tie_x + 0.5, tie_y + 0.5))

    # --------------------------------------------------------------------------
    # Q2, turned so that its emitter runs across both MID buses
    # --------------------------------------------------------------------------
    # Its base faces the rows, so MID crosses VCAS and never OUT.

    rbl_params = rppd(bleed)
    rbl_width, rbl_length = size(rbl_params)
    rbl_x = br1_link_east + BUS_SPACE + RES_MARGIN

    cascode_nx = int(kit.parameter(cascode, "Nx"))
    q2 = place(canvas, "npn13G2", {"Nx": cascode_nx}, 0, 0, rotation=270)
    q2_box = canvas.bbox(q2)
    q2_emitter = canvas.shapes(q2, "Metal2")[0]
    q2_x = rbl_x + rbl_width + RES_MARGIN + RING_GAP - q2_box.left
    q2_y = -q2_emitter.center().y
    move(q2, q2_x, q2_y, 270)
    q2_box = canvas.bbox(q2)
    q2_emitter = canvas.shapes(q2, "Metal2")[0]
    q2_metal = canvas.shapes(q2, "Metal1")
    q2_collector = max(q2_metal, key=lambda shape: shape.right)
    q2_base = min(q2_metal, key=lambda shape: shape.left)
    q2_fingers = sorted([shape for shape in q2_metal if q2_emitter.contains(shape.center())],
                        key=lambda shape: shape.center().y)
    emitter_x = q2_emitter.center().x

    for side in sides:
        width = mid_widths[side]
        xs = placed[(side, "Q")]
        current = mid_current(len(xs))
        landing = band(MID_METAL, side, xs[-1] - VIA_HALF_WIDTH, emitter_x + LANDING_HALF,
                       mid_low, mid_low + width)
        canvas.strap(f"MID bus {names[side]} {len(xs)}", "MID", MID_METAL, current, landing)
        landing_rows = rows_for("Via2", current, 3)
        landing_y = level(side, mid_low + width / 2)
        via(canvas, emitter_x, landing_y, "Metal2", MID_METAL, 3, landing_rows)
        canvas.vias(f"MID landing {names[side]}", "MID", "Metal2", MID_METAL, current,
                    stack_box(emitter_x, landing_y, 3, landing_rows))
    label(canvas, MID_METAL, emitter_x, level(1, mid_low + mid_widths[1] / 2), "MID")

    # --------------------------------------------------------------------------
    # Bleed resistor between the rows and Q2, MID at its north end
    # --------------------------------------------------------------------------

    rbl_top = level(1, mid_low + mid_widths[1] / 2) - PAD_OFFSET
    rbl = place(canvas, "rppd", rbl_params, rbl_x, rbl_top - rbl_length)
    rbl_pads = sorted(canvas.shapes(rbl, "Metal1"), key=lambda shape: shape.bottom)
    vss_pad, mid_pad = rbl_pads[0], rbl_pads[-1]
    mid_pad_x, mid_pad_y = mid_pad.center().x, mid_pad.center().y
    small_via(canvas, mid_pad_x, mid_pad_y, "Metal1", MID_METAL)
    canvas.vias("bleed MID", "MID", "Metal1", MID_METAL, BLEED,
                box(mid_pad_x - 0.5, mid_pad_y - 0.5, mid_pad_x + 0.5, mid_pad_y + 0.5))
    rect(canvas, MID_METAL, mid_pad.left, level(1, mid_low), emitter_x,
         level(1, mid_low + mid_widths[1]))

    # --------------------------------------------------------------------------
    # OUT, Q2 collector up to TopMetal1 at the north edge
    # --------------------------------------------------------------------------

    # One stack for each pair of fingers, set east of the collector strip to
    # keep OUT's pads off Q2's emitter
    out_x = q2_collector.right + OUT_OFFSET
    pairs = len(q2_fingers) // 2
    stack_current = cascode_current / pairs
    bar_half = kit.line_width("Metal1", stack_current, 2 * VIA_PAD) / 2
    top_rows = max(1, kit.cut_count("TopVia1", stack_current))
    stacks = []
    for first in range(0, len(q2_fingers) - 1, 2):
        y = (q2_fingers[first].center().y + q2_fingers[first + 1].center().y) / 2
        bar = rect(canvas, "Metal1", q2_collector.left, y - bar_half, out_x + VIA_HALF_WIDTH,
                   y + bar_half)
        stacks.append(via(canvas, out_x, y, "Metal1", "TopMetal1", 2,
                          rows_for("Via1", stack_current, 2), top_rows))
        name = f"OUT stack {first // 2 + 1}"
        canvas.strap(name, "OUT", "Metal1", stack_current, bar, width=2 * bar_half)
        canvas.vias(name, "OUT", "Metal1", "TopMetal1", stack_current,
                    box(out_x - 0.6, y - 1.0, out_x + 0.6, y + 1.0))
    north = max(q2_box.top, level(1, rail_high))
    south_stack = min(canvas.bbox(stack).bottom for stack in stacks)
    out_strip = rect(canvas, "TopMetal1", out_x - TOP_WIDTH / 2, south_stack,
                     out_x + TOP_WIDTH / 2, north)
    canvas.strap("OUT strip", "OUT", "TopMetal1", cascode_current, out_strip)
    pin(canvas, "TopMetal1", out_x - TOP_WIDTH / 2, north - TOP_WIDTH, out_x + TOP_WIDTH / 2,
        north, "OUT")

    # --------------------------------------------------------------------------
    # VB and VCAS at the north edge, XRBY south of Q2
    # --------------------------------------------------------------------------

    vb_link = rect(canvas, "Metal1", vb_link_west, level(-1, vb_high), vb_link_east, north)
    canvas.strap("VB link", "VB", "Metal1", QR1_TOTAL, vb_link)
    pin(canvas, "Metal1", vb_link_west, north - 1.0, vb_link_east, north, "VB")

    rect(canvas, "Metal1", q2_base.left - 0.3, q2_base.top - 0.5, q2_base.right, north)
    pin(canvas, "Metal1", q2_base.left - 0.3, north - 1.0, q2_base.right, north, "VCAS")

    rby_params = rppd(damping)
    rby_width, rby_length = size(rby_params)
    rby_x = q2_base.left - 0.3
    rby_y = q2_box.bottom - RING_GAP - RES_END - rby_length
    rby = place(canvas, "rppd", rby_params, rby_x, rby_y)
    rby_pads = sorted(canvas.shapes(rby, "Metal1"), key=lambda shape: shape.bottom)
    byp_pad, vcas_pad = rby_pads[0], rby_pads[-1]
    rect(canvas, "Metal1", q2_base.left - 0.3, vcas_pad.bottom, q2_base.right, q2_base.bottom + 0.5)

    # --------------------------------------------------------------------------
    # Bypass capacitor east of OUT
    # --------------------------------------------------------------------------

    cap_params = cmim(bypass)
    cap_west = max(out_x + TOP_WIDTH / 2 + PLATE_GAP, rby_x + rby_width + RES_MARGIN + 1.5)
    south = byp_pad.bottom - 0.26 - VIA_PAD - METAL_SPACE - STRAP_MINIMUM - PLATE_MARGIN
    cap = place(canvas, "cmim", cap_params, cap_west + PLATE_MARGIN, south + PLATE_MARGIN)
    cap_plate = canvas.shapes(cap, "Metal5")[0]
    cap_top = canvas.shapes(cap, "TopMetal1")[0]

    byp_columns = max(2, int(byp_pad.width() / 2.5))
    byp_xs = [byp_pad.left + 1.0 + index * (byp_pad.width() - 2.0) / (byp_columns - 1)
              for index in range(byp_columns)]
    byp_y = byp_pad.bottom - 0.26
    for x in byp_xs:
        via(canvas, x, byp_y, "Metal1", "TopMetal1")
    rect(canvas, "TopMetal1", byp_xs[0] - 0.82, byp_y - 0.82, cap_top.left + 2.0, byp_y + 0.82)

    # --------------------------------------------------------------------------
    # South VSS: bleed and bypass plate
    # --------------------------------------------------------------------------

    # The south rail runs on to the bleed's lower pad; a Metal2 strip along the
    # south edge, clear of XRBY's stacks, takes VSS on to the bypass plate
    rail_y = level(-1, (rail_low + rail_high) / 2)
    vss_x, vss_y = vss_pad.center().x, vss_pad.center().y
    rect(canvas, "Metal2", placed[(-1, "D")][-1], level(-1, rail_low), vss_x + PAD_HALF,
         level(-1, rail_high))
    small_via(canvas, vss_x, vss_y, "Metal1", "Metal2")
    canvas.vias("bleed VSS", "VSS", "Metal1", "Metal2", BLEED,
                box(vss_x - 0.5, vss_y - 0.5, vss_x + 0.5, vss_y + 0.5))
    strip_top = min(byp_y - VIA_PAD, vss_y - PAD_HALF) - METAL_SPACE
    rect(canvas, "Metal2", vss_x - PAD_HALF, strip_top - STRAP_MINIMUM, vss_x + PAD_HALF, rail_y)
    rect(canvas, "Metal2", vss_x - PAD_HALF, strip_top - STRAP_MINIMUM, cap_plate.left + 1.5,
         strip_top)
    cap_tie_x, cap_tie_y = cap_plate.left + 0.9, strip_top - STRAP_MINIMUM / 2
    via(canvas, cap_tie_x, cap_tie_y, "Metal2", "Metal5")
    canvas.vias("Cby plate", "VSS", "Metal2", "Metal5", 0.0,
                box(cap_tie_x - 0.5, cap_tie_y - 0.5, cap_tie_x + 0.5, cap_tie_y + 0.5))

    # --------------------------------------------------------------------------
    # Fill exclusion
    # --------------------------------------------------------------------------
    # Over both rows, IN, MID, Q2 and OUT, up to the bypass capacitor

    cell = canvas.top.dbbox()
    no_fill(canvas, box(cell.left, cell.bottom, out_x + TOP_WIDTH / 2 + FILL_MARGIN, cell.top))
