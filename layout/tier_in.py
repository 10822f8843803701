# ==============================================================================
# tier_in.py    Layout of the input-tier cascode cell
# ==============================================================================

import pya

import kit

# ------------------------------------------------------------------------------
# Dimensions (um) and currents (mA)
# ------------------------------------------------------------------------------

# Neighbouring npn13G2 overlap by the width of their p+ ring
RING            = 0.5
GRID            = 0.005

EMITTER_CURRENT = 0.71
WIDTH_PER_MA    = 1.0

IN_WIDTH        = 0.3
BR1_WIDTH       = 0.4
STUB_WIDTH      = 0.7
TOP_WIDTH       = 1.64
STRAP_WIDTH     = 5.0
SOUTH_BUS       = 3.0
GAP             = 0.6

# x of the IN stack and of the peaking capacitor, west of the row
IN_STACK_X      = 3.2
PEAK_X          = 0.6


# ------------------------------------------------------------------------------
# Grid-snapped drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def place(canvas, pcell, params, x, y, rotation=0):
    return canvas.device(pcell, params, snap(x), snap(y), rotation)


def rect(canvas, layer, x1, y1, x2, y2):
    return canvas.rect(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def via(canvas, x, y, bottom, top, columns, rows):
    return canvas.via(snap(x), snap(y), bottom, top, columns, rows)


def pin(canvas, layer, x1, y1, x2, y2, text):
    canvas.pin(layer, pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)), text)


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

def box_of(boxes, key):
    return max(boxes, key=key)


def move(instance, x, y):
    instance.dcplx_trans = pya.DCplxTrans(1.0, 0, False, pya.DVector(snap(x), snap(y)))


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


def tapered_bus(canvas, layer, columns, y0, unit, minimum, upward=True):
    """A bus along sorted x columns, each segment as wide as the current it carries.

    The current is taken to leave at the centre, so a segment carries the
    emitters on its shorter side.
    """
    widest = minimum
    for index in range(len(columns) - 1):
        left, right = columns[index], columns[index + 1]
        outer = min(index + 1, len(columns) - 1 - index)
        width = current_width(outer * unit, minimum)
        widest = max(widest, width)
        top = y0 + width if upward else y0 - width
        rect(canvas, layer, left - STUB_WIDTH / 2, y0, right + STUB_WIDTH / 2, top)
    return widest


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

    # --------------------------------------------------------------------------
    # Mirror row
    # --------------------------------------------------------------------------

    order = ["D"] + interleave(len(mains), len(references)) + ["D"]
    row_y = SOUTH_BUS + 5.6
    row_x = 5.4
    row_nx = int(kit.parameter(mains[0], "Nx"))
    first = place(canvas, "npn13G2", {"Nx": row_nx}, row_x, row_y)
    pitch = max(box.width() for box in canvas.shapes(first, "Activ")) - RING
    columns = [row_x + index * pitch for index in range(len(order))]
    for x in columns[1:]:
        place(canvas, "npn13G2", {"Nx": row_nx}, x, row_y)

    collector = box_of(canvas.shapes(first, "Metal1"), lambda box: box.top)
    base = box_of(canvas.shapes(first, "Metal1"), lambda box: -box.bottom)
    emitter = canvas.shapes(first, "Metal2")[0]
    ring = canvas.bbox(first)

    main_columns = [x for x, kind in zip(columns, order) if kind == "Q"]
    reference_columns = [x for x, kind in zip(columns, order) if kind == "R"]
    dummy_columns = [x for x, kind in zip(columns, order) if kind == "D"]

    # Bus heights
    mid_via_y = collector.top + 0.5
    mid_y0 = mid_via_y - 0.31
    in_via_y = base.bottom - 1.1
    in_y0 = in_via_y - IN_WIDTH / 2
    br1_top = ring.bottom - 1.2
    half = STUB_WIDTH / 2

    # --------------------------------------------------------------------------
    # Emitters and dummies on VSS
    # --------------------------------------------------------------------------

    for x, kind in zip(columns, order):
        via(canvas, x, emitter.center().y, "Metal2", "Metal5", 2, 3)
        if kind == "D":
            rect(canvas, "Metal1", x - 0.975, base.bottom, x + 0.975, collector.top)

    # The band is fed from both ends, so its strap widens toward the dummies
    rect(canvas, "Metal2", columns[0] - 0.925, emitter.bottom, columns[-1] + 0.925, emitter.top)
    emitters = len(order) - 2
    band_y = emitter.center().y
    for index in range(len(columns) - 1):
        inner = emitters / 2 - min(index, emitters - index)
        width = max(1.11, (current_width(inner * EMITTER_CURRENT, 0) - emitter.height()) / 2)
        for layer in ("Metal4", "Metal5"):
            rect(canvas, layer, columns[index] - half, band_y - width / 2,
                 columns[index + 1] + half, band_y + width / 2)
    band_current = emitters / 2 * EMITTER_CURRENT
    band_width = max(1.11, (current_width(band_current, 0) - emitter.height()) / 2)
    band_low, band_high = band_y - band_width / 2, band_y + band_width / 2

    # --------------------------------------------------------------------------
    # MID, Q1 collectors
    # --------------------------------------------------------------------------

    for x in main_columns:
        rect(canvas, "Metal1", x - half, collector.bottom, x + half, mid_via_y + 0.31)
        via(canvas, x, mid_via_y, "Metal1", "Metal3", 2, 2)
    mid_width = tapered_bus(canvas, "Metal3", main_columns, mid_y0, EMITTER_CURRENT, 0.62)
    mid_top = mid_y0 + mid_width

    # --------------------------------------------------------------------------
    # IN, Q1 bases
    # --------------------------------------------------------------------------

    for x in main_columns:
        rect(canvas, "Metal1", x - half, in_via_y - 0.31, x + half, base.top)
        via(canvas, x, in_via_y, "Metal1", "Metal3", 2, 2)
    rect(canvas, "Metal3", IN_STACK_X - half, in_y0, main_columns[-1] + half, in_y0 + IN_WIDTH)

    # --------------------------------------------------------------------------
    # VB and BR1, reference collectors and bases
    # --------------------------------------------------------------------------

    vb_y0 = mid_top + 1.6
    for x in reference_columns:
        rect(canvas, "Metal1", x - half, collector.bottom, x + half, vb_y0 + 0.1)
        rect(canvas, "Metal1", x - half, br1_top, x + half, base.top)

    # VB is fed from the east, so each segment carries the references west of it
    vb_columns = reference_columns + [columns[-1] + ring.width() / 2 + 2.5]
    vb_width = 0.5
    for index in range(len(vb_columns) - 1):
        width = current_width((index + 1) * EMITTER_CURRENT, 0.5)
        vb_width = max(vb_width, width)
        rect(canvas, "Metal1", vb_columns[index] - half, vb_y0,
             vb_columns[index + 1] + half, vb_y0 + width)

    # XRBR beyond the east dummy, BR1 end at the bottom
    rbr_x = vb_columns[-1] - 1.0
    rbr_params = rppd(degeneration)
    rbr_width = kit.microns(rbr_params["w"])
    rbr_y = br1_top - BR1_WIDTH / 2 + 0.28
    rbr = place(canvas, "rppd", rbr_params, rbr_x, rbr_y)
    rbr_pads = sorted(canvas.shapes(rbr, "Metal1"), key=lambda box: box.bottom)
    rect(canvas, "Metal1", reference_columns[0] - half, br1_top - BR1_WIDTH,
         rbr_x + rbr_width, br1_top)
    rect(canvas, "Metal1", vb_columns[-1] - half, rbr_pads[-1].bottom,
         vb_columns[-1] + half, vb_y0 + 0.1)
    canvas.label("Metal1", reference_columns[0], br1_top - BR1_WIDTH / 2, "BR1")

    # --------------------------------------------------------------------------
    # South VSS bus, substrate ties and dummy straps
    # --------------------------------------------------------------------------

    for x in dummy_columns:
        rect(canvas, "Metal2", x - STRAP_WIDTH / 2, 0.5, x + STRAP_WIDTH / 2, emitter.top)

    # --------------------------------------------------------------------------
    # Bypass capacitor east of the row
    # --------------------------------------------------------------------------

    cap_params = cmim(bypass)
    cap_x = rbr_x + rbr_width + 1.6 + 0.6
    cap_y = SOUTH_BUS + 0.6
    cap = place(canvas, "cmim", cap_params, cap_x, cap_y)
    cap_plate = canvas.shapes(cap, "Metal5")[0]
    cap_top = canvas.shapes(cap, "TopMetal1")[0]
    rect(canvas, "Metal5", 0.0, band_low, columns[0], band_high)
    rect(canvas, "Metal5", columns[-1], band_low, cap_plate.left + 1.0, band_high)

    east = cap_plate.right
    rect(canvas, "Metal2", 0.0, 0.0, east, SOUTH_BUS)
    pin(canvas, "Metal2", 0.0, 0.0, east, SOUTH_BUS, "VSS")
    ties = int((east - 2.0) // 10.0) + 1
    for index in range(ties):
        x = 1.0 + index * (east - 2.0) / max(1, ties - 1)
        place(canvas, "ptap1", {}, x - 0.39, SOUTH_BUS / 2 - 0.39)
        via(canvas, x, SOUTH_BUS / 2, "Metal1", "Metal2", 2, 2)

    # VB out to the east edge under the capacitor
    via(canvas, vb_columns[-1], vb_y0 + 0.31, "Metal1", "Metal2", 2, 2)
    rect(canvas, "Metal2", vb_columns[-1] - half, vb_y0, east, vb_y0 + vb_width)
    pin(canvas, "Metal2", east - 1.0, vb_y0, east, vb_y0 + vb_width, "VB")

    # --------------------------------------------------------------------------
    # Shunt peaking at the west end of IN
    # --------------------------------------------------------------------------

    in_line_y = in_y0 + IN_WIDTH / 2
    peak_params = cmim(peaking)
    peak_size = kit.microns(peak_params["w"])
    peak = place(canvas, "cmim", peak_params, PEAK_X, in_line_y - peak_size / 2)
    via(canvas, IN_STACK_X, in_line_y, "Metal3", "TopMetal1", 2, 2)
    rect(canvas, "TopMetal1", 0.0, in_line_y - TOP_WIDTH / 2, IN_STACK_X + TOP_WIDTH / 2,
         in_line_y + TOP_WIDTH / 2)
    pin(canvas, "TopMetal1", 0.0, in_line_y - TOP_WIDTH / 2, TOP_WIDTH,
        in_line_y + TOP_WIDTH / 2, "IN")
    peak_plate = canvas.shapes(peak, "Metal5")[0]
    if peak_plate.top < band_low:
        rect(canvas, "Metal5", peak_plate.left, peak_plate.top - 0.5,
             peak_plate.right, band_low + 0.5)

    # --------------------------------------------------------------------------
    # Q2 above the row, centred on it
    # --------------------------------------------------------------------------

    cascode_nx = int(kit.parameter(cascode, "Nx"))
    q2 = place(canvas, "npn13G2", {"Nx": cascode_nx}, 0.0, 0.0)
    q2_emitter = canvas.shapes(q2, "Metal2")[0]
    q2_bbox = canvas.bbox(q2)

    rby_params = rppd(damping)
    rby_width = kit.microns(rby_params["w"])
    resistor_y = vb_y0 + vb_width + 1.6
    q2_y = resistor_y + 0.93 + GAP - q2_bbox.bottom + 0.5
    q2_x = (main_columns[0] + main_columns[-1]) / 2 - q2_emitter.center().x
    move(q2, q2_x, q2_y)

    q2_emitter = canvas.shapes(q2, "Metal2")[0]
    q2_metal = canvas.shapes(q2, "Metal1")
    q2_collector = box_of(q2_metal, lambda box: box.top)
    q2_base = box_of(q2_metal, lambda box: -box.bottom)
    fingers = [box for box in q2_metal
               if box.bottom > q2_base.top and box.top < q2_collector.bottom]
    q2_bbox = canvas.bbox(q2)

    # MID straps into Q2's emitter at both ends
    strap_width = current_width(len(mains) * EMITTER_CURRENT / 2, 0.7)
    straps = [q2_emitter.left + strap_width / 2, q2_emitter.right - strap_width / 2]
    via_columns = max(2, int((strap_width - 0.1 + 0.22) / 0.41))
    for x in straps:
        rect(canvas, "Metal3", x - strap_width / 2, mid_y0, x + strap_width / 2, q2_emitter.top)
        via(canvas, x, q2_emitter.center().y, "Metal2", "Metal3", via_columns, 3)
    canvas.label("Metal3", straps[0], mid_y0 + 0.3, "MID")

    # XRBY under Q2's base, VCAS pad on top
    rby_x = q2_emitter.center().x - rby_width / 2
    rby = place(canvas, "rppd", rby_params, rby_x, resistor_y)
    rby_pads = sorted(canvas.shapes(rby, "Metal1"), key=lambda box: box.bottom)
    for x in (rby_x + 0.4, rby_x + rby_width - 0.4):
        rect(canvas, "Metal1", x - half, rby_pads[-1].bottom, x + half, q2_base.top)

    # BYP up to the capacitor's top plate
    byp_x = rby_x + rby_width / 2
    byp_y = rby_pads[0].bottom - 0.26
    via(canvas, byp_x, byp_y, "Metal1", "TopMetal1", 2, 2)
    rect(canvas, "TopMetal1", byp_x - TOP_WIDTH / 2, byp_y - TOP_WIDTH / 2,
         cap_top.left + 2.0, byp_y + TOP_WIDTH / 2)

    # VCAS out to the east edge. The via sits beyond Q2's emitter, whose
    # Metal2 would otherwise short VCAS to MID.
    vcas_y = q2_base.center().y
    vcas_x = q2_emitter.right + 0.3 + 0.35
    rect(canvas, "Metal1", q2_base.right - 0.1, q2_base.bottom, vcas_x + 0.35, q2_base.top)
    via(canvas, vcas_x, vcas_y, "Metal1", "Metal2", 2, 2)
    rect(canvas, "Metal2", vcas_x - 0.35, vcas_y - 0.5, east, vcas_y + 0.5)
    pin(canvas, "Metal2", east - 1.0, vcas_y - 0.5, east, vcas_y + 0.5, "VCAS")

    # --------------------------------------------------------------------------
    # Bleed resistor, MID to VSS, west of Q2
    # --------------------------------------------------------------------------

    bleed_params = rppd(bleed)
    bleed_x = straps[0] - strap_width / 2 - 1.2
    rbl = place(canvas, "rppd", bleed_params, bleed_x, resistor_y, rotation=90)
    rbl_pads = sorted(canvas.shapes(rbl, "Metal1"), key=lambda box: box.left)
    mid_pad, vss_pad = rbl_pads[-1], rbl_pads[0]
    via(canvas, mid_pad.center().x, mid_pad.center().y, "Metal1", "Metal3", 1, 2)
    rect(canvas, "Metal2", mid_pad.left, mid_pad.center().y - 0.25,
         mid_pad.right, mid_pad.center().y + 0.25)
    rect(canvas, "Metal3", mid_pad.left, mid_pad.bottom, straps[0], mid_pad.top)
    strap = dummy_columns[0]
    rect(canvas, "Metal1", vss_pad.left, vss_pad.bottom, strap + 0.35, vss_pad.top)
    via(canvas, strap, vss_pad.center().y, "Metal1", "Metal2", 2, 2)
    rect(canvas, "Metal2", strap - STRAP_WIDTH / 2, emitter.top, strap + STRAP_WIDTH / 2,
         vss_pad.center().y + 0.31)

    # --------------------------------------------------------------------------
    # OUT, Q2 collector up to TopMetal1 at the north edge
    # --------------------------------------------------------------------------

    out_y = q2_collector.top + 0.2
    # One stack for each pair of fingers keeps the collector strip within its
    # current and adds few pads to OUT
    pairs = [fingers[index:index + 2] for index in range(0, len(fingers), 2)]
    stacks = [via(canvas, sum(box.center().x for box in pair) / len(pair), out_y,
                  "Metal1", "TopMetal1", 2, 2) for pair in pairs]
    pad = canvas.shapes(stacks[0], "TopMetal1")[0]
    north = max(q2_bbox.top, cap_plate.top, pad.top + 0.5)
    west_stack, east_stack = canvas.bbox(stacks[0]).center().x, canvas.bbox(stacks[-1]).center().x
    rect(canvas, "TopMetal1", west_stack - 0.82, pad.bottom, east_stack + 0.82, north)
    pin(canvas, "TopMetal1", west_stack - 0.82, north - TOP_WIDTH, east_stack + 0.82, north, "OUT")
