# ==============================================================================
# kit.py    Drawing primitives on the SG13G2 kit for the core's cells
# ==============================================================================
# Run inside KLayout (klayout -zz -r layout/draw.py), with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev PCell library is loaded.
# Lengths are in um throughout; PCell parameters are passed as strings with
# their unit ('2u'), because a bare float is read as metres.

import csv
import math
import re

import pya

LIBRARY = "SG13_dev"

# (layer, datatype) of the drawing layers used by the cells
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "ThickGateOx": (44, 0),
}

# Pin datatype of each metal, for port labels
PIN_DATATYPE = 2

# The kit's DRC flags any shape off the 5 nm drawing grid
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# Maximum DC current for 11 years at 105 C, from the SG13G2 process
# specification, section 2.15. A line carries its density times its width;
# the specification grants narrow Metal2 to Metal5 lines a flat 0.6 mA, but
# the density times the width is used there too, which is the stricter.

LINE_MA_PER_UM = {
    "Metal1":    1.0,
    "Metal2":    2.0,
    "Metal3":    2.0,
    "Metal4":    2.0,
    "Metal5":    2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
}

CUT_MA = {
    "Cont":    0.3,
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}

# Least width at which a line's density applies. The specification gives no
# rating for a narrower Metal1 line, so such a line may carry no current.
RATED_WIDTH = {"Metal1": 0.36}

# Cut layer between each metal and the next one up
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1", "TopMetal1": "TopVia2"}

# Pin currents of the core cells in mA at 85 C and 2.625 V, at the fast corner
# and code 31, where they are largest, with the extracted core: the tier
# returns from the vce bench's note, I1, I2 and the bias supply from the bias
# and tier_out benches. Ic1 is what the tier-1 return carries beside I1 and the
# 0.1 mA bleed.
CURRENTS = {
    "tier_in_vss":  11.04,
    "tier_in_vb":   3.27,
    "ic1":          7.67,
    "tier_out_vss": 3.54,
    "tier_out_vb":  1.66,
    "bias_vcc":     3.40,
}

# Largest emitter current over the row's mean on the mismatch samples
# (emitter_share_q1 and emitter_share_q3 at fast), for a single unit's stack
EMITTER_SHARE = 1.31


class CurrentError(ValueError):
    pass


def line_limit(metal, width):
    """Largest current in mA of a line of the given width in um."""
    if metal not in LINE_MA_PER_UM:
        raise CurrentError(f"no current density for {metal}")
    if width <= 0:
        raise CurrentError(f"{metal} line of width {width} um")
    if width < RATED_WIDTH.get(metal, 0.0) - 1e-9:
        return 0.0
    return LINE_MA_PER_UM[metal] * width


def line_width(metal, current, minimum=0.0):
    """Least width in um, on the drawing grid, of a line that carries current mA."""
    if metal not in LINE_MA_PER_UM:
        raise CurrentError(f"no current density for {metal}")
    if current < 0:
        raise CurrentError(f"negative current {current} mA")
    needed = math.ceil(current / LINE_MA_PER_UM[metal] / GRID - 1e-9) * GRID
    if current > 0:
        needed = max(needed, RATED_WIDTH.get(metal, 0.0))
    return max(needed, minimum)


def cut_count(cut, current):
    """Least number of cuts of a via group that carries current mA."""
    if cut not in CUT_MA:
        raise CurrentError(f"no current rating for {cut}")
    if current < 0:
        raise CurrentError(f"negative current {current} mA")
    return max(1, math.ceil(current / CUT_MA[cut] - 1e-9))


def snap(value):
    """A length in um on the drawing grid."""
    return round(value / GRID) * GRID


def um(value):
    """A length in um as the PCell string."""
    return f"{value:.4g}u"


class Canvas:
    """One top cell of the core, drawn from the kit's PCells."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.currents = []

    def layer(self, name, datatype=None):
        number, dt = LAYERS[name]
        return self.layout.layer(number, dt if datatype is None else datatype)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def device(self, pcell, params, x, y, rotation=0, mirror=False):
        """Place one kit PCell with its origin at (x, y); returns the instance."""
        cell = self.layout.create_cell(pcell, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        trans = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(snap(x), snap(y)))
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(self, instance, layer, datatype=None):
        """Merged shapes of an instance on one layer, as DBoxes in the top cell."""
        index = self.layer(layer, datatype)
        region = pya.Region(instance.cell.begin_shapes_rec(index))
        region.transform(instance.cplx_trans)
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]

    def bbox(self, instance):
        return instance.dbbox()

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------

    def rect(self, layer, x1, y1, x2, y2, datatype=None):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer, datatype)).insert(box)
        return box

    def wire(self, layer, points, width):
        """A path of the given width through (x, y) points, square ends."""
        path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(layer)).insert(path)

    def via(self, x, y, bottom, top, columns=2, rows=2):
        """The kit's via_stack PCell from one metal to another, centred at (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)}
        return self.device("via_stack", params, x, y)

    def tap_row(self, name, x1, x2, y, piece=1.0, tap_length=1.0, step=5.0):
        """Short ptap1 pieces from x1 to x2 under a VSS rail at y, each tied up
        to the Metal2 rail through its own via. The pieces stand apart, so that
        their Metal1 never forms a second rail beside the Metal2 one and the
        ties carry only the substrate's current."""
        count = max(2, int((x2 - x1) / step) + 1)
        for index in range(count):
            x = snap(x1 + index * (x2 - x1) / (count - 1))
            self.device("ptap1", {"w": um(piece), "l": um(tap_length)}, x - piece / 2,
                        y - tap_length / 2)
            self.via(x, y, "Metal1", "Metal2")
            self.vias(f"{name} tap {index + 1}", "VSS", "Metal1", "Metal2", 0.0,
                      pya.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))

    # --------------------------------------------------------------------------
    # Current-carrying straps and via groups
    # --------------------------------------------------------------------------
    # Each is recorded with its net, its current at 85 C and 2.625 V and its
    # box, and layout/density.py checks the drawn metal and cuts against them.

    def strap(self, name, net, metal, current, box, width=None):
        """Record a strap; width is across the current, by default the box's
        smaller side. Stops the drawing if the strap is too narrow."""
        width = min(box.width(), box.height()) if width is None else width
        if current > line_limit(metal, width) * (1 + 1e-9):
            raise CurrentError(f"{self.name} {name}: {current:.3g} mA on {width:.3g} um of "
                               f"{metal}, at least {line_width(metal, current):.3g} um needed")
        self.currents.append(("strap", name, net, metal, metal, current, box, width))

    def vias(self, name, net, bottom, top, current, box):
        """Record every cut level of a via group from one metal to another,
        drawn inside box. The cuts are counted on the drawing."""
        self.currents.append(("vias", name, net, bottom, top, current, box, None))

    def write_currents(self, path):
        with open(path, "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(["kind", "name", "net", "bottom", "top", "current_ma",
                            "x1", "y1", "x2", "y2", "width_um"])
            for kind, name, net, bottom, top, current, box, width in self.currents:
                table.writerow([kind, name, net, bottom, top, f"{current:.4f}",
                                f"{box.left:.3f}", f"{box.bottom:.3f}", f"{box.right:.3f}",
                                f"{box.top:.3f}", "" if width is None else f"{width:.3f}"])

    def label(self, layer, x, y, text):
        """A port or net label on a metal's pin datatype, at a point on that metal."""
        self.top.shapes(self.layer(layer, PIN_DATATYPE)).insert(pya.DText(text, x, y))

    def pin(self, layer, box, text):
        """A pin rectangle and its label on a metal, for a port of the cell."""
        self.top.shapes(self.layer(layer, PIN_DATATYPE)).insert(box)
        self.label(layer, box.center().x, box.center().y, text)

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def area(self):
        box = self.top.dbbox()
        return box.width(), box.height()

    def write(self, path):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.flatten(self.top.cell_index(), -1, True)
        self.layout.cleanup()
        self.layout.write(path, options)


# ------------------------------------------------------------------------------
# Counts from the netlists, so that a resizing redraws without a new script
# ------------------------------------------------------------------------------

def instances(netlist, prefix):
    """Instance lines of a cell's SPICE file whose name starts with prefix."""
    lines = []
    with open(netlist) as handle:
        for line in handle:
            if re.match(rf"^{prefix}\w*\s", line, re.IGNORECASE):
                lines.append(line.split())
    return lines


def parameter(fields, name):
    """A parameter of one instance line, such as Nx or w, as a string."""
    for field in fields:
        if field.lower().startswith(name.lower() + "="):
            return field.split("=", 1)[1]
    raise KeyError(f"{fields[0]} has no {name}")


def microns(text):
    """'1.466u' or '2e-6' to um."""
    text = text.strip().lower()
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6
