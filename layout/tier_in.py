# ==============================================================================
# tier_in.py    Layout of the input-tier cascode cell
# ==============================================================================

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
EMITTER_CURRENT = 0.71
WIDTH_PER_MA    = 1.0

IN_WIDTH        = 0.3
IN_STUB         = 0.3
MID_MINIMUM     = 0.8
STUB_WIDTH      = 0.7
STRAP_MINIMUM   = 1.0
LINK_WIDTH      = 1.2
BR1_WIDTH       = 0.4
RAIL_MINIMUM    = 1.2
TAP_LENGTH      = 1.0
TAP_STEP        = 5.0
TOP_WIDTH       = 1.64

VIA_PAD         = 0.31    # half height of a 2 x 2 via_stack pad
VIA_HALF_WIDTH  = 0.35
PAD_HALF        = 0.2     # a single via's pad, grown to the minimum area
COLUMN_HALF     = 0.35    # half height of a column of two vias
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


# ------------------------------------------------------------------------------
# Grid-snapped drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def place(canvas, pcell, params, x, y, rotation=0, mirror=False):
    return canvas.device(pcell, params, snap(x), snap(y), rotation, mirror)


def rect(canvas, layer, x1, y1, x2, y2):
    return canvas.rect(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def via(canvas, x, y, bottom, top, columns=2, rows=2):
    return canvas.via(snap(x), snap(y), bottom, top, columns, rows)


def small_via(canvas, x, y, bottom, top, rows=1):
    """One via (or a column of two) on each level, its inner pads grown to the
    minimum metal area."""
    stack = via(canvas, x, y, bottom, top, 1, rows)
    half_width, half_height = (PAD_HALF, PAD_HALF) if rows == 1 else (0.11, COLUMN_HALF)
    for layer in kit.METALS[kit.METALS.index(bottom) + 1:kit.METALS.index(top)]:
        rect(canvas, layer, x - half_width, y - half_height, x + half_width, y + half_height)
    return stack


def pin(canvas, layer, x1, y1, x2, y2, text):
    canvas.pin(layer, pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)), text)


def label(canvas, layer, x, y, text):
    canvas.label(layer, snap(x), snap(y), text)


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

def move(instance, x, y, rotation=0):
    instance.dcplx_trans = pya.DCplxTrans(1.0, rotation, False, pya.DVector(snap(x), snap(y)))


def current_width(milliamps, minimum):
    return max(minimum, milliamps * WIDTH_PER_MA)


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
    # Unit geometry
    # --------------------------------------------------------------------------
    # Drawn at the origin first to read the ring and the terminals, then
    # moved to its place as the first dummy of the north row.

    first = place(canvas, "npn13G2", {"Nx": row_nx}, 0, 0)
    outer, hole = active_ring(canvas, first)
    ring = canvas.shapes(first, "pSD")[0]
    metal1 = canvas.shapes(first, "Metal1")
    collector = max(metal1, key=lambda box: box.top)
    base = min(metal1, key=lambda box: box.bottom)
    finger = [box for box in metal1 if box is not collector and box is not base][0]
    emitter = canvas.shapes(first, "Metal2")[0]

    pitch = outer.right - hole.left
    offset = -(outer.bottom + hole.bottom) / 2
    count = max(len(row) for row in rows)
    columns = [[(index + (count - len(row)) / 2) * pitch for index in range(len(row))]
               for row in rows]

    # Levels in the north row's own frame; the south row is its mirror image
    mid_via = finger.top + METAL_SPACE + COLUMN_HALF
    mid_low = mid_via - COLUMN_HALF
    br1_via = finger.bottom - METAL_SPACE - VIA_PAD

    sides = [1, -1]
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

    west_ring = min(xs[0] for xs in columns) + ring.left
    east_ring = max(xs[-1] for xs in columns) + ring.right

    # --------------------------------------------------------------------------
    # MID buses
    # --------------------------------------------------------------------------
    # Each row's Q1 collectors go up to one bus on the far side of the row,
    # which widens toward Q2 with the current it carries.

    mid_widths = {}
    for side in sides:
        xs = placed[(side, "Q")]
        for x in xs:
            band("Metal1", side, x - VIA_HALF_WIDTH, x + VIA_HALF_WIDTH, collector.bottom,
                 mid_via + COLUMN_HALF)
            small_via(canvas, x, level(side, mid_via), "Metal1", MID_METAL, 2)
        widths = [current_width((index + 1) * EMITTER_CURRENT, MID_MINIMUM)
                  for index in range(len(xs))]
        for index, x in enumerate(xs[:-1]):
            band(MID_METAL, side, x - VIA_HALF_WIDTH, xs[index + 1] + VIA_HALF_WIDTH,
                 mid_low, mid_low + widths[index])
        mid_widths[side] = widths[-1]
    mid_high = mid_low + max(mid_widths.values())

    # --------------------------------------------------------------------------
    # VB and BR1 buses beyond MID
    # --------------------------------------------------------------------------
    # The reference collectors come up on Metal1 under MID, the bases cross
    # their own unit on BR1_METAL from the IN side. Both buses run east.

    reference_current = len(references) / 2 * EMITTER_CURRENT
    vb_width = current_width(reference_current, 0.8)
    vb_low = mid_high + MID_CLEARANCE
    vb_high = vb_low + vb_width
    br1_low = vb_low
    br1_high = br1_low + BR1_WIDTH

    for side in sides:
        for x in placed[(side, "R")]:
            band("Metal1", side, x - STUB_WIDTH / 2, x + STUB_WIDTH / 2, collector.bottom, vb_high)
            band("Metal1", side, x - VIA_HALF_WIDTH, x + VIA_HALF_WIDTH,
                 br1_via - VIA_PAD, base.top)
            via(canvas, x, level(side, br1_via), "Metal1", BR1_METAL)
            band(BR1_METAL, side, x - BR1_WIDTH / 2, x + BR1_WIDTH / 2, br1_via, br1_high)

    # --------------------------------------------------------------------------
    # Emitter bands, dummies and VSS straps
    # --------------------------------------------------------------------------
    # The Metal2 band over each row's emitters is fed at both dummies and
    # between the units nearest the row centre, so that no stretch of it
    # carries more than its width allows.

    row_current = max(len(row) - 2 for row in rows) * EMITTER_CURRENT
    strap_width = current_width(row_current / 2, STRAP_MINIMUM)
    rail_width = current_width(row_current / 3, RAIL_MINIMUM)
    rail_low = max(vb_high, br1_high, ring.top + RING_GAP + TAP_LENGTH / 2 - rail_width / 2) \
        + BUS_SPACE
    rail_high = rail_low + rail_width

    for side, row, xs in zip(sides, rows, columns):
        band("Metal2", side, xs[0], xs[-1], emitter.bottom, emitter.top)
        for x in (xs[0], xs[-1]):
            band("Metal1", side, x - base.width() / 2, x + base.width() / 2, base.bottom,
                 collector.top)

        centre = (xs[0] + xs[-1]) / 2
        nearest = min(abs(x - centre) for x in xs)
        if abs(nearest - pitch / 2) < GRID:
            straps = [centre]
        else:
            straps = [centre - pitch / 2, centre + pitch / 2]
        for x in straps + [xs[0], xs[-1]]:
            band("Metal2", side, x - strap_width / 2, x + strap_width / 2, emitter.bottom,
                 rail_high)

    # --------------------------------------------------------------------------
    # East links and XRBR
    # --------------------------------------------------------------------------
    # VSS, VB and BR1 of the two rows meet beyond the east dummies, where only
    # the MID buses cross them, and the west end is left to IN. XRBR is
    # turned between the VB and BR1 links.

    vss_west = east_ring + METAL_SPACE
    vss_east = vss_west + LINK_WIDTH
    vb_link_west = vss_east + BUS_SPACE
    vb_link_east = vb_link_west + vb_width

    rbr_params = rppd(degeneration)
    rbr_width, rbr_length = size(rbr_params)
    rbr_x = vb_link_east + PAD_HALF + rbr_length + PAD_OFFSET
    rbr = place(canvas, "rppd", rbr_params, rbr_x, -rbr_width / 2, rotation=90)
    rbr_pads = sorted(canvas.shapes(rbr, "Metal1"), key=lambda box: box.left)
    vb_pad, br1_pad = rbr_pads[0], rbr_pads[-1]
    rect(canvas, "Metal1", vb_link_east - 0.1, vb_pad.bottom, vb_pad.right, vb_pad.top)
    br1_x = br1_pad.center().x
    small_via(canvas, br1_x, 0.0, "Metal1", BR1_METAL)
    br1_link_west = br1_x - PAD_HALF
    br1_link_east = br1_link_west + max(BR1_WIDTH, 2 * PAD_HALF)

    for side, xs in zip(sides, columns):
        canvas.tap_rail(xs[0] - strap_width / 2, xs[-1] + strap_width / 2,
                        level(side, rail_low), level(side, rail_high), TAP_LENGTH, TAP_STEP)
        band("Metal2", side, xs[-1], vss_east, rail_low, rail_high)
        middle = (xs[0] + xs[-1]) / 2
        pin(canvas, "Metal2", middle - rail_width / 2, level(side, rail_high - 1.0),
            middle + rail_width / 2, level(side, rail_high), "VSS")
        band("Metal1", side, placed[(side, "R")][0] - STUB_WIDTH / 2, vb_link_east,
             vb_low, vb_high)
        band(BR1_METAL, side, placed[(side, "R")][0] - BR1_WIDTH / 2, br1_link_east,
             br1_low, br1_high)
    rect(canvas, "Metal2", vss_west, level(-1, rail_high), vss_east, level(1, rail_high))
    rect(canvas, BR1_METAL, br1_link_west, level(-1, br1_high), br1_link_east,
         level(1, br1_high))
    label(canvas, BR1_METAL, (br1_link_west + br1_link_east) / 2, 0.0, "BR1")

    # --------------------------------------------------------------------------
    # IN bus between the rows
    # --------------------------------------------------------------------------
    # Each Q1 base drops straight onto the bus. Past the west dummies the bus
    # steps up to Cpk's top plate, which is the IN port at the west edge.

    in_east = max(placed[(1, "Q")] + placed[(-1, "Q")])
    for side in sides:
        for x in placed[(side, "Q")]:
            band("Metal1", side, x - IN_STUB / 2, x + IN_STUB / 2, -offset - PAD_HALF, base.top)
            small_via(canvas, x, 0.0, "Metal1", IN_METAL)

    in_via_x = west_ring - METAL_SPACE - TOP_WIDTH / 2
    rect(canvas, IN_METAL, in_via_x - VIA_PAD, -IN_WIDTH / 2, in_east + PAD_HALF, IN_WIDTH / 2)
    via(canvas, in_via_x, 0.0, IN_METAL, "TopMetal1")

    peak_params = cmim(peaking)
    peak_size, _ = size(peak_params)
    peak_x = in_via_x - VIA_HALF_WIDTH - METAL_SPACE - PLATE_MARGIN - peak_size
    peak = place(canvas, "cmim", peak_params, peak_x, -peak_size / 2)
    peak_plate = canvas.shapes(peak, "Metal5")[0]
    west = peak_plate.left
    rect(canvas, "TopMetal1", west, -TOP_WIDTH / 2, in_via_x + TOP_WIDTH / 2, TOP_WIDTH / 2)
    pin(canvas, "TopMetal1", west, -TOP_WIDTH / 2, west + TOP_WIDTH, TOP_WIDTH / 2, "IN")

    # Cpk's bottom plate down to the south row's emitter band, run on west
    tie_y = level(-1, emitter.center().y)
    rect(canvas, "Metal5", peak_plate.left, tie_y - VIA_PAD, peak_plate.right, peak_plate.bottom)
    via(canvas, peak_plate.center().x, tie_y, "Metal2", "Metal5")
    band("Metal2", -1, peak_plate.center().x - VIA_HALF_WIDTH, columns[1][0], emitter.bottom,
         emitter.top)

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
    q2_collector = max(q2_metal, key=lambda box: box.right)
    q2_base = min(q2_metal, key=lambda box: box.left)
    q2_fingers = sorted([box for box in q2_metal if q2_emitter.contains(box.center())],
                        key=lambda box: box.center().y)
    emitter_x = q2_emitter.center().x

    for side in sides:
        width = mid_widths[side]
        xs = placed[(side, "Q")]
        band(MID_METAL, side, xs[-1] - VIA_HALF_WIDTH, emitter_x + LANDING_HALF, mid_low,
             mid_low + width)
        via(canvas, emitter_x, level(side, mid_low + VIA_PAD), "Metal2", MID_METAL, 3, 2)
    label(canvas, MID_METAL, emitter_x, level(1, mid_low + mid_widths[1] / 2), "MID")

    # --------------------------------------------------------------------------
    # Bleed resistor between the rows and Q2, MID at its north end
    # --------------------------------------------------------------------------

    rbl_top = level(1, mid_low + mid_widths[1] / 2) - PAD_OFFSET
    rbl = place(canvas, "rppd", rbl_params, rbl_x, rbl_top - rbl_length)
    rbl_pads = sorted(canvas.shapes(rbl, "Metal1"), key=lambda box: box.bottom)
    vss_pad, mid_pad = rbl_pads[0], rbl_pads[-1]
    small_via(canvas, mid_pad.center().x, mid_pad.center().y, "Metal1", MID_METAL)
    rect(canvas, MID_METAL, mid_pad.left, level(1, mid_low), emitter_x,
         level(1, mid_low + mid_widths[1]))

    # --------------------------------------------------------------------------
    # OUT, Q2 collector up to TopMetal1 at the north edge
    # --------------------------------------------------------------------------

    # One stack for each pair of fingers, set east of the collector strip to
    # keep OUT's pads off Q2's emitter
    out_x = q2_collector.right + OUT_OFFSET
    stacks = []
    for first in range(0, len(q2_fingers) - 1, 2):
        y = (q2_fingers[first].center().y + q2_fingers[first + 1].center().y) / 2
        rect(canvas, "Metal1", q2_collector.left, y - VIA_PAD, out_x, y + VIA_PAD)
        stacks.append(via(canvas, out_x, y, "Metal1", "TopMetal1"))
    north = max(q2_box.top, level(1, rail_high))
    south_stack = min(canvas.bbox(stack).bottom for stack in stacks)
    rect(canvas, "TopMetal1", out_x - TOP_WIDTH / 2, south_stack, out_x + TOP_WIDTH / 2, north)
    pin(canvas, "TopMetal1", out_x - TOP_WIDTH / 2, north - TOP_WIDTH, out_x + TOP_WIDTH / 2,
        north, "OUT")

    # --------------------------------------------------------------------------
    # VB and VCAS at the north edge, XRBY south of Q2
    # --------------------------------------------------------------------------

    rect(canvas, "Metal1", vb_link_west, level(-1, vb_high), vb_link_east, north)
    pin(canvas, "Metal1", vb_link_west, north - 1.0, vb_link_east, north, "VB")

    rect(canvas, "Metal1", q2_base.left - 0.3, q2_base.top - 0.5, q2_base.right, north)
    pin(canvas, "Metal1", q2_base.left - 0.3, north - 1.0, q2_base.right, north, "VCAS")

    rby_params = rppd(damping)
    rby_width, rby_length = size(rby_params)
    rby_x = q2_base.left - 0.3
    rby_y = q2_box.bottom - RING_GAP - RES_END - rby_length
    rby = place(canvas, "rppd", rby_params, rby_x, rby_y)
    rby_pads = sorted(canvas.shapes(rby, "Metal1"), key=lambda box: box.bottom)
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
    vss_x = vss_pad.center().x
    rect(canvas, "Metal2", placed[(-1, "D")][-1], level(-1, rail_low), vss_x + PAD_HALF,
         level(-1, rail_high))
    small_via(canvas, vss_x, vss_pad.center().y, "Metal1", "Metal2")
    strip_top = min(byp_y - VIA_PAD, vss_pad.center().y - PAD_HALF) - METAL_SPACE
    rect(canvas, "Metal2", vss_x - PAD_HALF, strip_top - STRAP_MINIMUM, vss_x + PAD_HALF, rail_y)
    rect(canvas, "Metal2", vss_x - PAD_HALF, strip_top - STRAP_MINIMUM, cap_plate.left + 1.5,
         strip_top)
    via(canvas, cap_plate.left + 0.9, strip_top - STRAP_MINIMUM / 2, "Metal2", "Metal5")
