# ==============================================================================
# density.py    Current density of the drawn straps and via groups
# ==============================================================================
# klayout -zz -r layout/density.py -rd cells="mssda_tier_in" -rd gds=build/gds
#
# Reads CELL.gds and the CELL.currents.csv that draw.py writes beside it. Each
# recorded via group has its cuts counted on the drawing, level by level, on
# its own net, and each recorded strap must be covered by its net's metal.
# Every via group of a recorded net must itself be recorded, so that no group
# carries current unseen. Prints one table row a strap or via level and exits
# with 1 on any failure.

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

import kit  # noqa: E402

# Cuts closer than this belong to one group
GROUP_SPACE = 1.0

# Each npn13G2 emitter lands on Metal2 through eight Via1 cuts of the PCell
# (3.2 mA); they count as a group of their own only where a record names them.
EMITTER_WINDOW = (33, 0)

CUTS = list(kit.CUT_ABOVE.values())


def cut_levels(bottom, top):
    metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top)]
    return [kit.CUT_ABOVE[metal] for metal in metals]


class Drawing:
    """Nets of one flat cell, from its metals, cuts and pin labels."""

    def __init__(self, path):
        self.layout = pya.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        iterator = pya.RecursiveShapeIterator(self.layout, self.top, [])
        self.l2n = pya.LayoutToNetlist(iterator)
        self.regions = {}
        for name in kit.METALS + CUTS:
            number, datatype = kit.LAYERS[name]
            self.regions[name] = self.l2n.make_layer(self.layout.layer(number, datatype), name)
        for metal in kit.METALS:
            number, _ = kit.LAYERS[metal]
            pins = self.l2n.make_layer(self.layout.layer(number, kit.PIN_DATATYPE), metal + "_pin")
            texts = self.l2n.make_text_layer(self.layout.layer(number, kit.PIN_DATATYPE),
                                             metal + "_text")
            self.l2n.connect(self.regions[metal])
            self.l2n.connect(pins)
            self.l2n.connect(self.regions[metal], pins)
            self.l2n.connect(self.regions[metal], texts)
        for bottom, cut in kit.CUT_ABOVE.items():
            above = kit.METALS[kit.METALS.index(bottom) + 1]
            self.l2n.connect(self.regions[cut])
            self.l2n.connect(self.regions[bottom], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[above])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        number, datatype = EMITTER_WINDOW
        self.emitters = pya.Region(self.top.begin_shapes_rec(self.layout.layer(number, datatype)))

    def shapes(self, net, layer):
        """Region of a named net on one layer; every piece labelled with the name."""
        region = pya.Region()
        found = False
        for candidate in self.circuit.each_net():
            if candidate.name == net or candidate.name.startswith(net + "$"):
                region += self.l2n.shapes_of_net(candidate, self.regions[layer], True)
                found = True
        if not found:
            raise RuntimeError(f"{self.top.name} has no net {net}")
        return region

    def box(self, row):
        return pya.DBox(*(float(row[key]) for key in ("x1", "y1", "x2", "y2"))).to_itype(self.dbu)


def check(drawing, rows):
    """Table rows and failures of one cell."""
    table, failures = [], []
    recorded = {}
    for row in rows:
        current = float(row["current_ma"])
        area = pya.Region(drawing.box(row))
        if row["kind"] == "strap":
            metal, width = row["bottom"], float(row["width_um"])
            limit = kit.line_limit(metal, width)
            uncovered = area - drawing.shapes(row["net"], metal)
            ok = current <= limit * (1 + 1e-9) and uncovered.is_empty()
            table.append((row["name"], row["net"], metal, current, f"{width:.2f} um",
                          limit, ok))
            if not ok:
                failures.append(f"{row['name']}: {metal} strap of {width:.2f} um "
                                f"{'for ' + format(current, '.3g') + ' mA' if uncovered.is_empty() else 'not drawn on ' + row['net']}")
            continue
        for cut in cut_levels(row["bottom"], row["top"]):
            count = (drawing.shapes(row["net"], cut) & area).count()
            limit = count * kit.CUT_MA[cut]
            ok = count > 0 and current <= limit * (1 + 1e-9)
            table.append((row["name"], row["net"], cut, current, f"{count} cuts", limit, ok))
            if not ok:
                failures.append(f"{row['name']}: {count} {cut} cuts for {current:.3g} mA, "
                                f"{kit.cut_count(cut, current)} needed")
            recorded.setdefault((row["net"], cut), pya.Region()).insert(area)

    for net in sorted({row["net"] for row in rows}):
        for cut in CUTS:
            grow = int(GROUP_SPACE / 2 / drawing.dbu)
            groups = drawing.shapes(net, cut).sized(grow).merged()
            known = recorded.get((net, cut), pya.Region())
            for group in groups.each():
                piece = pya.Region(group)
                if not (piece & known).is_empty():
                    continue
                if cut == "Via1" and not (piece & drawing.emitters).is_empty():
                    continue
                centre = group.bbox().center().to_dtype(drawing.dbu)
                failures.append(f"unrecorded {cut} group on {net} at "
                                f"({centre.x:.2f}, {centre.y:.2f}) um")
    return table, failures


def main():
    names = (globals().get("cells") or "").split()
    folder = globals().get("gds") or "build/gds"
    if not names:
        print("error: no cells given")
        return 1
    status = 0
    for name in names:
        csv_path = os.path.join(folder, f"{name}.currents.csv")
        gds_path = os.path.join(folder, f"{name}.gds")
        if not (os.path.isfile(csv_path) and os.path.isfile(gds_path)):
            print(f"error: {name}: {gds_path} or {csv_path} is missing")
            status = 1
            continue
        with open(csv_path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            print(f"error: {name}: no strap or via group is recorded")
            status = 1
            continue
        table, failures = check(Drawing(gds_path), rows)
        print(f"{name}: {len(table)} straps and via levels, {len(failures)} failures")
        print(f"  {'group':<34s} {'net':<6s} {'layer':<9s} {'mA':>6s} {'drawn':>10s} "
              f"{'limit mA':>9s}")
        for group, net, layer, current, drawn, limit, ok in table:
            print(f"  {group:<34s} {net:<6s} {layer:<9s} {current:6.2f} {drawn:>10s} "
                  f"{limit:9.2f}{'' if ok else '  over'}")
        for failure in failures:
            print(f"  fail: {failure}")
        if failures:
            status = 1
    return status


sys.exit(main())
