# ==============================================================================
# kit.py    Drawing primitives on the SG13G2 kit for the core's cells
# ==============================================================================
# Run inside KLayout (klayout -zz -r layout/draw.py), with KLAYOUT_PATH set to
# the kit's klayout folder so that the SG13_dev PCell library is loaded.
# Lengths are in um throughout; PCell parameters are passed as strings with
# their unit ('2u'), because a bare float is read as metres.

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

    def tap_rail(self, x1, x2, y1, y2, tap_length=1.0, step=5.0):
        """A Metal2 rail on VSS from y1 to y2 over a ptap1 strip, tied down
        with a Metal1 to Metal2 via every step um."""
        centre = (y1 + y2) / 2
        self.device("ptap1", {"w": um(snap(x2 - x1)), "l": um(tap_length)}, x1,
                    centre - tap_length / 2)
        self.rect("Metal2", x1, y1, x2, y2)
        count = max(2, int((x2 - x1) / step))
        for index in range(count):
            self.via(x1 + 0.6 + index * (x2 - x1 - 1.2) / (count - 1), centre, "Metal1", "Metal2")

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
