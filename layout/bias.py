# ==============================================================================
# bias.py    Layout of mssda_bias, the PTAT mirror and feeds
# ==============================================================================

import pya

import kit

# ------------------------------------------------------------------------------
# Rules and spacings (um)
# ------------------------------------------------------------------------------

DEVICE_GAP     = 1.0     # Activ to Activ within a row
ROW_GAP        = 1.6     # Activ to Activ between rows
TAP_BELOW      = 2.0     # tap Activ bottom to the next row's Activ
TAP_ABOVE      = 1.3     # row Activ top to the tap Activ
TAP_WIDTH      = 1.0
ROWS_PER_GROUP = 3       # rows between two tap bands, for latch-up
NWELL_OVER_TAP = 1.24    # NBL.a
POLY_ENDCAP    = 0.18
GATE_BAR       = 0.44    # poly bar across the finger ends
GATE_METAL     = 0.32
CONTACT        = 0.16
CONTACT_SPACE  = 0.18
TGO_OVER_POLY  = 0.34
TGO_OVER_ACTIV = 0.62
PSD_OVER_ACTIV = (0.18, 0.4)
WELL_TO_PTAP   = 1.0
RESISTOR_GAP   = 1.5

MIM_PLATE      = 0.6     # metal 5 beyond the MIM
RISER_GAP      = 6.0     # MIM to MIM where a net climbs between them
SAME_NET_GAP   = 1.2     # MIM to MIM whose bottom plates merge
OTHER_NET_GAP  = 2.0     # MIM to MIM with bottom plates on different nets
EDGE           = 1.0     # cell edge to the outermost metal 5

TOPVIA2        = 0.9
TOPVIA2_SPACE  = 1.06
TOPVIA2_ENCL   = 0.5

VCC_STRAP      = 1.6     # metal 2 straps of each row
DRAIN_STRAP    = 1.6
GATE_STRAP     = 0.7
SUPPLY_TRUNK   = 2.0     # metal 3, carries its share of 2.85 mA
GATE_TRUNK     = 1.0
TRUNK_OFFSET   = 6.0
SUPPLY_BUS     = 3.0     # metal 4
GATE_BUS       = 1.5
IREF_LINE      = 1.0
BUS_GAP        = 1.0
SIGNAL_WIDTH   = 2.0
PIN            = 1.0

# ------------------------------------------------------------------------------
# Currents at 85 C and 2.625 V, fast corner, code 31 (mA)
# ------------------------------------------------------------------------------
# IREF is what the bias bench sinks at the fast corner (iref_a, 0.1193 mA).
# The three trunks of a net run in parallel and their split follows the wire
# resistance, so each trunk is sized for the whole of its net.

I1_CURRENT     = kit.CURRENTS["tier_in_vb"]
VCC_CURRENT    = kit.CURRENTS["bias_vcc"]
I2_CURRENT     = kit.CURRENTS["tier_out_vb"]
IREF_CURRENT   = 0.12


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_devices(netlist):
    devices = {}
    for fields in kit.instances(netlist, "X"):
        devices[fields[0].upper()] = fields
    return devices


def size(fields, name):
    return kit.microns(kit.parameter(fields, name))


def mos_params(fields):
    return {"w": kit.um(size(fields, "w")), "l": kit.um(size(fields, "l")),
            "ng": int(kit.parameter(fields, "ng"))}


def footprint(canvas, pcell, params):
    """Activ box of a PCell variant at the origin, measured and discarded."""
    cell = canvas.layout.create_cell(pcell, kit.LIBRARY, params)
    region = pya.Region(cell.begin_shapes_rec(canvas.layer("Activ")))
    box = region.bbox().to_dtype(canvas.layout.dbu)
    canvas.layout.delete_cell(cell.cell_index())
    return box


# ------------------------------------------------------------------------------
# Primitives not in kit.py
# ------------------------------------------------------------------------------

def snap(value):
    """Round a via centre to 10 nm, so that its cuts land on the 5 nm grid."""
    return round(value * 100.0) / 100.0


def via(canvas, x, y, bottom, top, columns=2, rows=2):
    return canvas.via(snap(x), snap(y), bottom, top, columns=columns, rows=rows)


def topvia2_array(canvas, box):
    """TopVia2 cuts filling a box of TopMetal1 that TopMetal2 covers; returns
    the box."""
    inner = box.enlarged(-TOPVIA2_ENCL, -TOPVIA2_ENCL)
    pitch = TOPVIA2 + TOPVIA2_SPACE
    columns = int((inner.width() + TOPVIA2_SPACE) // pitch)
    rows = int((inner.height() + TOPVIA2_SPACE) // pitch)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for TopVia2 in {box}")
    x0 = snap(inner.center().x - (columns * pitch - TOPVIA2_SPACE) / 2)
    y0 = snap(inner.center().y - (rows * pitch - TOPVIA2_SPACE) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            canvas.rect("TopVia2", x, y, x + TOPVIA2, y + TOPVIA2)
    return box


def via_row(canvas, x1, x2, y, bottom, top, width):
    """Stacked vias along a horizontal overlap, one stack every 4 um; returns
    the box around them."""
    count = max(1, int((x2 - x1) // 4.0))
    step = (x2 - x1) / count
    columns = max(1, int((width - 0.1) // 0.41))
    around = pya.DBox()
    for index in range(count):
        around += via(canvas, x1 + (index + 0.5) * step, y, bottom, top,
                      columns=min(columns, 4), rows=2).dbbox()
    return around


def gate_contacts(canvas, fingers, y):
    """Contacts along each finger's share of the gate bar."""
    for finger in fingers:
        count = int((finger.width() - 0.2 + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
        span = count * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE
        x = finger.center().x - span / 2
        for _ in range(count):
            canvas.rect("Cont", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
            x += CONTACT + CONTACT_SPACE


# ------------------------------------------------------------------------------
# One PMOS with its gate bar
# ------------------------------------------------------------------------------

class Transistor:
    def __init__(self, canvas, name, params, x, y, finger_width):
        self.name = name
        self.instance = canvas.device("pmosHV", params, x, y)
        self.activ = canvas.shapes(self.instance, "Activ")[0]
        strips = sorted(canvas.shapes(self.instance, "Metal1"), key=lambda box: box.left)
        self.sources = strips[0::2]
        self.drains = strips[1::2]
        self.fingers = sorted(canvas.shapes(self.instance, "GatPoly"), key=lambda box: box.left)
        top = y + finger_width

        # gate bar and its contacts
        left, right = self.fingers[0].left, self.fingers[-1].right
        canvas.rect("GatPoly", left, top + POLY_ENDCAP, right, top + POLY_ENDCAP + GATE_BAR)
        self.gate_y = top + POLY_ENDCAP + GATE_BAR / 2
        gate_contacts(canvas, self.fingers, self.gate_y)
        self.gate = canvas.rect("Metal1", left, self.gate_y - GATE_METAL / 2,
                                right, self.gate_y + GATE_METAL / 2)

    def tie_to_gate(self, canvas, strips):
        """Metal 1 from strips up to the gate bar (diode or dummy)."""
        left = min([strip.left for strip in strips] + [self.gate.left])
        right = max([strip.right for strip in strips] + [self.gate.right])
        canvas.rect("Metal1", left, self.gate.bottom, right, self.gate.top)
        for strip in strips:
            canvas.rect("Metal1", strip.left, strip.top, strip.right, self.gate.bottom)

    def strap(self, canvas, strips, y):
        """One column of three Via1 on each strip; returns the box around them."""
        around = pya.DBox()
        for strip in strips:
            around += via(canvas, strip.center().x, y, "Metal1", "Metal2", columns=1,
                          rows=3).dbbox()
        return around


# ------------------------------------------------------------------------------
# Mirror array
# ------------------------------------------------------------------------------

def is_diode(name):
    return name.upper().startswith("XMD")


def arrangement(copies):
    """Rows and slots: rows odd, slots even, rows x slots = copies + 1."""
    best = None
    for rows in range(1, copies + 2, 2):
        slots, spare = divmod(copies + 1, rows)
        if spare or slots % 2 or slots < 2:
            continue
        if best is None or abs(slots - 4) < abs(best[1] - 4):
            best = (rows, slots)
    if best is None:
        raise ValueError(f"{copies} copies and a diode pair give no symmetric array")
    return best


def row_groups(rows):
    """Rows between tap bands, symmetric about the centre row."""
    centre = min(rows, ROWS_PER_GROUP if rows % 2 else ROWS_PER_GROUP - 1)
    side = []
    remaining = (rows - centre) // 2
    while remaining:
        take = min(remaining, ROWS_PER_GROUP)
        side.append(take)
        remaining -= take
    return side[::-1] + [centre] + side


class Array:
    """The PMOS mirror: sizes from the netlist, drawn by place()."""

    def __init__(self, canvas, devices):
        self.canvas = canvas
        copies = [devices[key] for key in sorted(devices) if key.startswith("XMC")]
        diodes = [devices[key] for key in sorted(devices) if key.startswith("XMD")]
        if len(diodes) != 2:
            raise ValueError("the array is drawn for a diode of two devices")
        self.copy_params = mos_params(copies[0])
        self.diode_params = mos_params(diodes[0])
        self.copy_current = I1_CURRENT / len(copies)
        self.diode_current = IREF_CURRENT / len(diodes)
        self.finger_width = size(copies[0], "w") / self.copy_params["ng"]
        self.dummy_params = {"w": kit.um(self.finger_width), "l": self.copy_params["l"], "ng": 1}
        self.rows, self.slots = arrangement(len(copies))
        self.lengths = {
            "copy": footprint(canvas, "pmosHV", self.copy_params).width(),
            "diode": footprint(canvas, "pmosHV", self.diode_params).width(),
            "dummy": footprint(canvas, "pmosHV", self.dummy_params).width(),
        }

        # order of each row, names from the netlist
        names = iter(fields[0] for fields in copies)
        half = (self.slots - 2) // 2
        self.centre_row = self.rows // 2
        self.layout = []
        for row in range(self.rows):
            if row == self.centre_row:
                order = [next(names) for _ in range(half)]
                order += [diodes[0][0], next(names), diodes[1][0]]
                order += [next(names) for _ in range(half)]
            else:
                order = [next(names) for _ in range(self.slots)]
            self.layout.append(order)

        # rows and tap bands, from the bottom tap band at 0
        self.taps = []
        self.row_y = []
        y = 0.0
        for group in row_groups(self.rows):
            self.taps.append(y)
            y += TAP_BELOW
            for index in range(group):
                self.row_y.append(y)
                y += self.finger_width + (ROW_GAP if index < group - 1 else TAP_ABOVE)
        self.taps.append(y)
        self.height = y + TAP_WIDTH

        self.widths = [sum(self.length(name) for name in order)
                       + (len(order) + 1) * DEVICE_GAP + 2 * self.lengths["dummy"]
                       for order in self.layout]
        self.half_width = max(self.widths) / 2

    def length(self, name):
        return self.lengths["diode" if is_diode(name) else "copy"]

    def current(self, name):
        return self.diode_current if is_diode(name) else self.copy_current

    def place(self, cx, y0):
        canvas = self.canvas
        self.taps = [y + y0 for y in self.taps]
        self.row_y = [y + y0 for y in self.row_y]
        self.bottom = y0
        self.top = y0 + self.height
        self.left = cx - self.half_width
        self.right = cx + self.half_width
        self.well = pya.DBox(self.left - NWELL_OVER_TAP, self.bottom - NWELL_OVER_TAP,
                             self.right + NWELL_OVER_TAP, self.top + NWELL_OVER_TAP)

        self.transistors = []
        self.dummies = []
        for order, row_y, width in zip(self.layout, self.row_y, self.widths):
            x = cx - width / 2
            self.dummies.append(Transistor(canvas, "dummy", self.dummy_params, x, row_y,
                                           self.finger_width))
            x += self.lengths["dummy"] + DEVICE_GAP
            row = []
            for name in order:
                params = self.diode_params if is_diode(name) else self.copy_params
                row.append(Transistor(canvas, name, params, x, row_y, self.finger_width))
                x += self.length(name) + DEVICE_GAP
            self.dummies.append(Transistor(canvas, "dummy", self.dummy_params, x, row_y,
                                           self.finger_width))
            self.transistors.append(row)

        centre = self.transistors[self.centre_row]
        self.centres = [device.activ.center().x for device in centre if not is_diode(device.name)]
        self.diode_centres = [device.activ.center().x for device in centre if is_diode(device.name)]

    # --------------------------------------------------------------------------
    # Wells, implants and taps
    # --------------------------------------------------------------------------

    def wells(self):
        canvas = self.canvas
        canvas.rect("NWell", self.well.left, self.well.bottom, self.well.right, self.well.top)
        row = 0
        for group in row_groups(self.rows):
            first, last = self.row_y[row], self.row_y[row + group - 1]
            boxes = [device.activ for index in range(row, row + group)
                     for device in self.transistors[index]]
            boxes += [dummy.activ for dummy in self.dummies[2 * row:2 * (row + group)]]
            left = min(box.left for box in boxes) - TGO_OVER_ACTIV
            right = max(box.right for box in boxes) + TGO_OVER_ACTIV
            top = last + self.finger_width + POLY_ENDCAP + GATE_BAR + TGO_OVER_POLY
            canvas.rect("ThickGateOx", left, first - TGO_OVER_ACTIV, right, top)
            row += group
        for index, row_y in enumerate(self.row_y):
            boxes = [device.activ for device in self.transistors[index]]
            boxes += [dummy.activ for dummy in self.dummies[2 * index:2 * index + 2]]
            left = min(box.left for box in boxes) - PSD_OVER_ACTIV[0]
            right = max(box.right for box in boxes) + PSD_OVER_ACTIV[0]
            canvas.rect("pSD", left, row_y - PSD_OVER_ACTIV[1],
                        right, row_y + self.finger_width + PSD_OVER_ACTIV[1])

        # n taps, tied to the supply trunks
        length = self.right - self.left
        for y in self.taps:
            canvas.device("ntap1", {"w": kit.um(length), "l": kit.um(TAP_WIDTH)}, self.left, y)

    # --------------------------------------------------------------------------
    # Metal 2 straps of each row
    # --------------------------------------------------------------------------

    def straps(self):
        canvas = self.canvas
        self.vcc_y, self.drain_y, self.gate_y = [], [], []
        self.row_supply, self.row_drain = [], []
        for index, row_y in enumerate(self.row_y):
            devices = self.transistors[index]
            dummies = self.dummies[2 * index:2 * index + 2]
            vcc_y = row_y + 0.25 + VCC_STRAP / 2
            drain_y = vcc_y + VCC_STRAP / 2 + 0.6 + DRAIN_STRAP / 2
            gate_y = devices[0].gate_y
            self.vcc_y.append(vcc_y)
            self.drain_y.append(drain_y)
            self.gate_y.append(gate_y)
            supply = sum(self.current(device.name) for device in devices)
            drain = sum(self.current(device.name) for device in devices
                        if not is_diode(device.name))
            self.row_supply.append(supply)
            self.row_drain.append(drain)

            # supply, across dummies too
            strap = canvas.rect("Metal2", dummies[0].activ.left, vcc_y - VCC_STRAP / 2,
                                dummies[1].activ.right, vcc_y + VCC_STRAP / 2)
            canvas.strap(f"VCC row {index}", "VCC", "Metal2", supply, strap)
            for side, dummy in zip(("west", "east"), dummies):
                dummy.tie_to_gate(canvas, dummy.sources + dummy.drains)
                area = dummy.strap(canvas, dummy.sources + dummy.drains, vcc_y)
                canvas.vias(f"dummy row {index} {side}", "VCC", "Metal1", "Metal2", 0.0, area)

            # drains and gates, split where a diode device breaks the row
            runs = []
            for device in devices:
                current = self.current(device.name)
                drain_net = "IREF" if is_diode(device.name) else "VB1"
                area = device.strap(canvas, device.sources, vcc_y)
                canvas.vias(f"{device.name} source", "VCC", "Metal1", "Metal2", current, area)
                area = device.strap(canvas, device.drains, drain_y)
                canvas.vias(f"{device.name} drain", drain_net, "Metal1", "Metal2", current, area)
                if is_diode(device.name):
                    device.tie_to_gate(canvas, device.drains)
                    strap = canvas.rect("Metal2", device.activ.left, drain_y - DRAIN_STRAP / 2,
                                        device.activ.right, drain_y + DRAIN_STRAP / 2)
                    canvas.strap(f"{device.name} drain", "IREF", "Metal2", current, strap)
                    runs.append(None)
                    continue
                via(canvas, device.activ.center().x, gate_y, "Metal1", "Metal2",
                    columns=max(1, int(device.activ.width() // 4)), rows=1)
                for finger in [device.fingers[0], device.fingers[-1]]:
                    via(canvas, finger.center().x, gate_y, "Metal1", "Metal2", columns=2, rows=1)
                if runs and runs[-1] is not None:
                    runs[-1][1] = device.activ.right
                else:
                    runs.append([device.activ.left, device.activ.right])
            for run in filter(None, runs):
                strap = canvas.rect("Metal2", run[0], drain_y - DRAIN_STRAP / 2,
                                    run[1], drain_y + DRAIN_STRAP / 2)
                canvas.strap(f"VB1 row {index}", "VB1", "Metal2", drain, strap)
                canvas.rect("Metal2", run[0], gate_y + GATE_METAL / 2 + 0.05 - GATE_STRAP,
                            run[1], gate_y + GATE_METAL / 2 + 0.05)

    # --------------------------------------------------------------------------
    # Metal 3 trunks and metal 4 buses
    # --------------------------------------------------------------------------

    def trunks(self, gate_bus_y, supply_bus_y, drain_bus_y):
        canvas = self.canvas
        self.supply_x = [x - TRUNK_OFFSET for x in self.centres]
        self.gate_x = [x + TRUNK_OFFSET for x in self.centres]
        self.drain_x = list(self.centres)

        for number, x in enumerate(self.drain_x):
            trunk = canvas.rect("Metal3", x - SUPPLY_TRUNK / 2, self.drain_y[0] - DRAIN_STRAP / 2,
                                x + SUPPLY_TRUNK / 2, drain_bus_y + SUPPLY_BUS / 2)
            canvas.strap(f"VB1 trunk {number}", "VB1", "Metal3", I1_CURRENT, trunk)
            for index, y in enumerate(self.drain_y):
                area = via(canvas, x, y, "Metal2", "Metal3", columns=3, rows=3).dbbox()
                canvas.vias(f"VB1 trunk {number} row {index}", "VB1", "Metal2", "Metal3",
                            self.row_drain[index], area)
            area = via(canvas, x, drain_bus_y, "Metal3", "Metal4", columns=3, rows=4).dbbox()
            canvas.vias(f"VB1 trunk {number} to bus", "VB1", "Metal3", "Metal4", I1_CURRENT, area)
        for x in self.gate_x:
            canvas.rect("Metal3", x - GATE_TRUNK / 2, gate_bus_y - GATE_BUS / 2,
                        x + GATE_TRUNK / 2, self.gate_y[-1] + 0.35)
            for y in self.gate_y:
                via(canvas, x, y, "Metal2", "Metal3", columns=2, rows=1)
            via(canvas, x, gate_bus_y, "Metal3", "Metal4", columns=2, rows=2)
        for number, x in enumerate(self.supply_x):
            trunk = canvas.rect("Metal3", x - SUPPLY_TRUNK / 2, supply_bus_y - SUPPLY_BUS / 2,
                                x + SUPPLY_TRUNK / 2, self.taps[-1] + TAP_WIDTH)
            canvas.strap(f"VCC trunk {number}", "VCC", "Metal3", VCC_CURRENT, trunk)
            for index, y in enumerate(self.vcc_y):
                area = via(canvas, x, y, "Metal2", "Metal3", columns=3, rows=3).dbbox()
                canvas.vias(f"VCC trunk {number} row {index}", "VCC", "Metal2", "Metal3",
                            self.row_supply[index], area)
            for index, y in enumerate(self.taps):
                area = via(canvas, x, y + TAP_WIDTH / 2, "Metal1", "Metal3", columns=3,
                           rows=2).dbbox()
                canvas.vias(f"VCC trunk {number} tap {index}", "VCC", "Metal1", "Metal3", 0.0,
                            area)
            area = via(canvas, x, supply_bus_y, "Metal3", "Metal4", columns=3, rows=4).dbbox()
            canvas.vias(f"VCC trunk {number} to bus", "VCC", "Metal3", "Metal4", VCC_CURRENT,
                        area)

        # diode drains to the IREF line on metal 4
        self.iref_y = self.drain_y[self.centre_row]
        for number, x in enumerate(self.diode_centres):
            area = via(canvas, x, self.iref_y, "Metal2", "Metal4", columns=2, rows=2).dbbox()
            canvas.vias(f"IREF diode {number}", "IREF", "Metal2", "Metal4", self.diode_current,
                        area)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

class Capacitor:
    def __init__(self, canvas, fields, x, y):
        self.bottom_net = fields[2].upper()
        self.width, self.length = size(fields, "w"), size(fields, "l")
        self.instance = canvas.device("cmim", {"w": kit.um(self.width), "l": kit.um(self.length)},
                                      x, y)
        self.mim = pya.DBox(x, y, x + self.width, y + self.length)
        self.plate = self.mim.enlarged(MIM_PLATE, MIM_PLATE)
        self.top_plate = canvas.shapes(self.instance, "TopMetal1")[0]


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(canvas, netlist):
    devices = read_devices(netlist)
    caps = {key: fields for key, fields in devices.items() if key.startswith("XC")}
    bypass = sorted(key for key, fields in caps.items() if fields[1].upper() == "VB1")
    filter_cap = next(key for key, fields in caps.items() if fields[1].upper() == "VGP")
    feed_cap = next(key for key, fields in caps.items() if fields[1].upper() == "VB2")
    resistors = [key for key in devices if key.startswith("XR")]
    feed_res = next(key for key in resistors if devices[key][1].upper() == "I2")
    filter_res = next(key for key in resistors if key != feed_res)
    if len(bypass) != 3:
        raise ValueError("the floorplan holds three VB1 bypass capacitors")

    def side(key):
        return size(caps[key], "w"), size(caps[key], "l")

    # --------------------------------------------------------------------------
    # Floorplan of the MIMs
    # --------------------------------------------------------------------------
    # Bottom row: VB1 bypass, VGP filter, VB2 bypass. Top row: two VB1
    # bypasses and a free column on the right for the VB2 feed resistor.

    origin = EDGE + MIM_PLATE
    x = origin
    placed = {}
    placed[bypass[2]] = (x, origin)
    x += side(bypass[2])[0] + RISER_GAP
    placed[filter_cap] = (x, origin)
    x += side(filter_cap)[0] + OTHER_NET_GAP
    placed[feed_cap] = (x, origin)
    right_edge = x + side(feed_cap)[0]
    upper = origin + max(side(key)[1] for key in [bypass[2], filter_cap, feed_cap]) + SAME_NET_GAP
    placed[bypass[0]] = (origin, upper)
    placed[bypass[1]] = (origin + side(bypass[0])[0] + RISER_GAP, upper)
    column_left = placed[bypass[1]][0] + side(bypass[1])[0] + MIM_PLATE
    height = upper + max(side(bypass[0])[1], side(bypass[1])[1]) + MIM_PLATE + EDGE
    width = max(right_edge + MIM_PLATE, column_left) + EDGE
    column_right = width - EDGE

    # --------------------------------------------------------------------------
    # PMOS array, centred under the capacitors
    # --------------------------------------------------------------------------
    # The array is wired in metal 1 to 4 only, because metal 5 and the top
    # metals belong to the MIMs above it. Nets that reach a top plate climb in
    # a gap between two MIMs.

    well_left = EDGE + 0.3 + RESISTOR_GAP + TAP_WIDTH + WELL_TO_PTAP
    array = Array(canvas, devices)
    array.place(well_left + NWELL_OVER_TAP + array.half_width, (height - array.height) / 2)
    array.wells()
    array.straps()

    gate_bus_y = array.taps[0] - BUS_GAP - GATE_BUS / 2
    supply_bus_y = gate_bus_y - GATE_BUS / 2 - BUS_GAP - SUPPLY_BUS / 2
    drain_bus_y = array.top + BUS_GAP + SUPPLY_BUS / 2
    array.trunks(gate_bus_y, supply_bus_y, drain_bus_y)

    bus = canvas.rect("Metal4", min(array.drain_x) - SUPPLY_TRUNK, drain_bus_y - SUPPLY_BUS / 2,
                      max(array.drain_x) + SUPPLY_TRUNK, drain_bus_y + SUPPLY_BUS / 2)
    canvas.strap("VB1 bus", "VB1", "Metal4", I1_CURRENT, bus)
    bus = canvas.rect("Metal4", min(array.supply_x) - SUPPLY_TRUNK, supply_bus_y - SUPPLY_BUS / 2,
                      max(array.supply_x) + SUPPLY_TRUNK, supply_bus_y + SUPPLY_BUS / 2)
    canvas.strap("VCC bus", "VCC", "Metal4", VCC_CURRENT, bus)

    cap = {key: Capacitor(canvas, caps[key], *placed[key]) for key in placed}
    top_a, top_b, top_c = (cap[key] for key in bypass)
    filt, feed = cap[filter_cap], cap[feed_cap]

    # --------------------------------------------------------------------------
    # VSS plate and substrate ties
    # --------------------------------------------------------------------------
    # The bottom plates of the VB1 and VB2 bypasses are joined in metal 5:
    # a bridge in the gap of the top row and a strap down the free column.

    dbu = canvas.layout.dbu
    vss = pya.Region()
    for item in cap.values():
        if item.bottom_net == "VSS":
            vss.insert(item.plate.to_itype(dbu))
    ptap_right = array.well.right + WELL_TO_PTAP
    ptap_left = well_left - WELL_TO_PTAP - TAP_WIDTH
    bridges = [
        pya.DBox(top_a.plate.right - 0.5, top_b.plate.bottom,
                 top_b.plate.left + 0.5, top_b.plate.center().y),
        pya.DBox(ptap_right - 0.5, feed.plate.top - 1.0,
                 ptap_right + TAP_WIDTH + 0.5, top_b.plate.bottom + 2.0),
        pya.DBox(top_b.plate.right - 8.0, top_b.plate.bottom,
                 ptap_right + TAP_WIDTH + 0.5, top_b.plate.bottom + 2.0),
    ]
    for box in bridges:
        canvas.rect("Metal5", box.left, box.bottom, box.right, box.top)
        vss.insert(box.to_itype(dbu))

    keep_out = [gate_bus_y, supply_bus_y, array.iref_y]
    tap_bottom, tap_top = supply_bus_y - SUPPLY_BUS, array.top
    for tap_x in [ptap_left, ptap_right]:
        canvas.device("ptap1", {"w": kit.um(TAP_WIDTH), "l": kit.um(tap_top - tap_bottom)},
                      tap_x, tap_bottom)
        y = tap_bottom + 1.0
        while y < tap_top - 1.0:
            spot = pya.DBox(tap_x - 0.5, y - 0.6, tap_x + 1.5, y + 0.6).to_itype(dbu)
            landed = (pya.Region(spot) - vss).is_empty()
            if landed and all(abs(y - other) > 3.0 for other in keep_out):
                area = via(canvas, tap_x + TAP_WIDTH / 2, y, "Metal1", "Metal5").dbbox()
                canvas.vias(f"p tap {tap_x:.1f} {y:.1f}", "VSS", "Metal1", "Metal5", 0.0, area)
            y += 5.0

    # --------------------------------------------------------------------------
    # IREF and the VGP filter resistor
    # --------------------------------------------------------------------------

    filter_length = size(devices[filter_res], "l")
    params = {"w": kit.um(size(devices[filter_res], "w")), "l": kit.um(filter_length), "b": 0}
    resistor = canvas.device("rppd", params, EDGE + 0.5,
                             array.iref_y - 0.4 - filter_length)
    low, high = sorted(canvas.shapes(resistor, "Metal1"), key=lambda box: box.bottom)
    canvas.rect("Metal1", low.left, low.bottom - 0.4, low.right, low.top)
    canvas.rect("Metal1", high.left, high.bottom, high.right, array.iref_y + 0.3)
    low_y = low.bottom - 0.15
    via(canvas, low.center().x, low_y, "Metal1", "Metal4")
    area = via(canvas, high.center().x, array.iref_y, "Metal1", "Metal4").dbbox()
    canvas.vias("VGP filter", "IREF", "Metal1", "Metal4", 0.0, area)

    iref = pya.DBox(0.0, array.iref_y - IREF_LINE / 2,
                    max(array.diode_centres) + 0.5, array.iref_y + IREF_LINE / 2)
    canvas.rect("Metal4", iref.left, iref.bottom, iref.right, iref.top)
    canvas.strap("IREF", "IREF", "Metal4", IREF_CURRENT, iref)
    canvas.pin("Metal4", pya.DBox(0.0, iref.bottom, PIN, iref.top), "IREF")

    # --------------------------------------------------------------------------
    # VGP bus, riser and filter capacitor
    # --------------------------------------------------------------------------

    bus = pya.DBox(low.center().x - 0.5, gate_bus_y - GATE_BUS / 2,
                   width, gate_bus_y + GATE_BUS / 2)
    canvas.rect("Metal4", low.center().x - 0.5, low_y - 0.5, low.center().x + 0.5, gate_bus_y)
    canvas.rect("Metal4", bus.left, bus.bottom, bus.right, bus.top)
    canvas.pin("Metal4", pya.DBox(width - PIN, bus.bottom, width, bus.top), "VGP")

    riser_x = (top_c.mim.right + filt.mim.left) / 2
    via(canvas, riser_x, gate_bus_y, "Metal4", "TopMetal2")
    patch = pya.DBox(riser_x - 1.0, filt.top_plate.bottom + 1.0,
                     filt.top_plate.right - 1.0, filt.top_plate.top - 1.0)
    patch += pya.DBox(riser_x - 1.0, gate_bus_y - 1.0, riser_x + 1.0, gate_bus_y + 1.0)
    canvas.rect("TopMetal2", patch.left, patch.bottom, patch.right, patch.top)
    topvia2_array(canvas, pya.DBox(filt.top_plate.left + 0.5, patch.bottom,
                                   patch.right, patch.top) & filt.top_plate)

    # --------------------------------------------------------------------------
    # VCC to the filter's bottom plate and the bottom edge
    # --------------------------------------------------------------------------

    area = via_row(canvas, filt.mim.left + 2.0, filt.mim.right - 2.0, supply_bus_y,
                   "Metal4", "Metal5", SUPPLY_BUS)
    canvas.vias("VGP filter plate", "VCC", "Metal4", "Metal5", 0.0, area)
    supply = pya.DBox(min(array.supply_x) - SUPPLY_BUS / 2, 0.0,
                      min(array.supply_x) + SUPPLY_BUS / 2, supply_bus_y)
    canvas.rect("Metal4", supply.left, supply.bottom, supply.right, supply.top)
    canvas.strap("VCC feed", "VCC", "Metal4", VCC_CURRENT, supply)
    canvas.pin("Metal4", pya.DBox(supply.left, 0.0, supply.right, PIN), "VCC")

    # --------------------------------------------------------------------------
    # VB1: riser in the top-row gap, top metal 2 over all three bypasses
    # --------------------------------------------------------------------------
    # The metal 4 riser carries the whole of I1, as the drain bus does.

    vb1_x = (top_a.mim.right + top_b.mim.left) / 2
    vb1_riser_y = top_b.mim.top - 11.0
    riser = canvas.rect("Metal4", vb1_x - SUPPLY_BUS / 2, drain_bus_y - SUPPLY_BUS / 2,
                        vb1_x + SUPPLY_BUS / 2, vb1_riser_y + 1.0)
    canvas.strap("VB1 riser", "VB1", "Metal4", I1_CURRENT, riser)
    area = via(canvas, vb1_x, vb1_riser_y, "Metal4", "TopMetal2", columns=4, rows=4).dbbox()
    canvas.vias("VB1 riser", "VB1", "Metal4", "TopMetal2", I1_CURRENT, area)

    spine = pya.DBox(top_a.top_plate.right - 24.0, top_c.top_plate.bottom + 1.0,
                     top_a.top_plate.right - 2.0, height)
    branch = pya.DBox(spine.left, vb1_riser_y - 10.0, top_b.top_plate.right - 2.0, height)
    for box in [spine, branch]:
        canvas.rect("TopMetal2", box.left, box.bottom, box.right, box.top)
    canvas.strap("VB1 to pin", "VB1", "TopMetal2", I1_CURRENT,
                 pya.DBox(branch.left, vb1_riser_y, branch.right, height), width=branch.width())

    # one TopVia2 array for each plate and box, kept apart where they meet
    branch_only = pya.DBox(spine.right + 0.1, branch.bottom, branch.right, branch.top)
    for name, item in zip(bypass, [top_a, top_b, top_c]):
        for box in [spine, branch_only]:
            overlap = box & item.top_plate
            if not overlap.empty() and overlap.width() > 3.0 and overlap.height() > 3.0:
                area = topvia2_array(canvas, overlap)
                canvas.vias(f"{name} plate", "VB1", "TopMetal1", "TopMetal2", 0.0, area)
    canvas.pin("TopMetal2", pya.DBox(spine.left, height - PIN, branch.right, height), "VB1")

    # VSS on metal 5 along the same edge
    edge = pya.DBox(top_a.plate.left, top_a.plate.top, top_a.plate.right - 4.0, height)
    canvas.rect("Metal5", edge.left, edge.bottom, edge.right, edge.top)
    canvas.pin("Metal5", pya.DBox(edge.left, height - PIN, edge.right, height), "VSS")

    # --------------------------------------------------------------------------
    # VB2: feed resistor in the free column, top metal 2 down to its bypass
    # --------------------------------------------------------------------------

    feed_width = size(devices[feed_res], "w")
    params = {"w": kit.um(feed_width), "l": kit.um(size(devices[feed_res], "l")), "b": 0}
    resistor = canvas.device("rppd", params, column_right - 2.0 - feed_width, drain_bus_y + 4.0)
    low, high = sorted(canvas.shapes(resistor, "Metal1"), key=lambda box: box.bottom)
    columns = max(1, int(feed_width // 0.45))

    i2_y = low.bottom - 0.7
    pad = canvas.rect("Metal1", low.left, low.bottom - 1.2, low.right, low.top)
    canvas.strap("I2 pad", "I2", "Metal1", I2_CURRENT, pad, width=pad.width())
    area = via(canvas, low.center().x, i2_y, "Metal1", "Metal2", columns=columns).dbbox()
    canvas.vias("I2 pad", "I2", "Metal1", "Metal2", I2_CURRENT, area)
    line = canvas.rect("Metal2", low.left, i2_y - SIGNAL_WIDTH / 2, width, i2_y + SIGNAL_WIDTH / 2)
    canvas.strap("I2", "I2", "Metal2", I2_CURRENT, line)
    canvas.pin("Metal2", pya.DBox(width - PIN, i2_y - SIGNAL_WIDTH / 2, width,
                                  i2_y + SIGNAL_WIDTH / 2), "I2")

    vb2_y = high.top + 1.8
    pad = canvas.rect("Metal1", high.left, high.bottom, high.right, high.top + 2.5)
    canvas.strap("VB2 pad", "VB2", "Metal1", I2_CURRENT, pad, width=pad.width())
    area = via(canvas, high.center().x, vb2_y, "Metal1", "Metal2", columns=columns).dbbox()
    area += via(canvas, high.center().x, vb2_y, "Metal2", "Metal4", columns=columns).dbbox()
    canvas.vias("VB2 pad", "VB2", "Metal1", "Metal4", I2_CURRENT, area)
    riser = canvas.rect("Metal4", high.left, vb2_y - 0.5, high.right, vb2_y + 2.5)
    canvas.strap("VB2 riser", "VB2", "Metal4", I2_CURRENT, riser, width=riser.width())
    area = via(canvas, high.center().x, vb2_y + 2.0, "Metal4", "TopMetal2", columns=4,
               rows=4).dbbox()
    canvas.vias("VB2 riser", "VB2", "Metal4", "TopMetal2", I2_CURRENT, area)

    rail = pya.DBox(column_right - 9.0, feed.top_plate.bottom + 1.0, column_right, height)
    rail += pya.DBox(high.center().x - 1.0, vb2_y + 1.0, column_right, vb2_y + 3.0)
    canvas.rect("TopMetal2", rail.left, rail.bottom, rail.right, rail.top)
    canvas.strap("VB2 to pin", "VB2", "TopMetal2", I2_CURRENT,
                 pya.DBox(column_right - 9.0, vb2_y + 1.0, column_right, height))
    area = topvia2_array(canvas, rail & feed.top_plate)
    canvas.vias(f"{feed_cap} plate", "VB2", "TopMetal1", "TopMetal2", 0.0, area)
    canvas.pin("TopMetal2", pya.DBox(rail.left, height - PIN, rail.right, height), "VB2")
