# ==============================================================================
# returns.py    Return inductance of the output tier's drawn VSS path
# ==============================================================================
# python3 layout/returns.py build/gds/mssda_tier_out.currents.csv
#
# Reads the emitter bands, end columns, rails and Q3 positions that
# tier_out.py records beside the drawing, cuts every strap into filaments
# along its current and sums their partial self and mutual inductances for
# the RF current of the ten Q3 emitters. A filament stands for its strap
# through the geometric mean distance of the strap's section, 0.2235 (w + t),
# which gives Rosa's formula for a whole bar.

import csv
import sys

import numpy as np

MU_OVER_4PI = 1e-7        # H/m
THICKNESS   = 0.49        # Metal2, um
STEP        = 0.1         # filament length, um
ROWS        = ("A", "B")


# ------------------------------------------------------------------------------
# Partial inductance
# ------------------------------------------------------------------------------

def rosa(length, width, thickness=THICKNESS):
    """Partial self-inductance of a bar in pH, lengths in um."""
    mm = length * 1e-3
    return 200.0 * mm * (np.log(2 * length / (width + thickness)) + 0.5
                         + 0.2235 * (width + thickness) / length)


def grover(z, distance):
    return z * np.arcsinh(z / distance) - np.sqrt(z * z + distance * distance)


def mutual(start1, end1, start2, end2, distance):
    """Partial mutual inductance of parallel filaments in H, lengths in um."""
    return MU_OVER_4PI * 1e-6 * (grover(end1 - start2, distance) - grover(end1 - end2, distance)
                                 - grover(start1 - start2, distance)
                                 + grover(start1 - end2, distance))


class Path:
    """Filaments along x or y, each with its current for 1 A into the tier."""

    def __init__(self):
        self.filaments = []

    def line(self, axis, offset, start, end, width, current):
        """A strap from start to end along axis; current(position) in A."""
        count = max(1, int(round(abs(end - start) / STEP)))
        edges = np.linspace(start, end, count + 1)
        gmd = 0.2235 * (width + THICKNESS)
        for low, high in zip(edges[:-1], edges[1:]):
            self.filaments.append((axis, offset, min(low, high), max(low, high),
                                   current(0.5 * (low + high)), gmd))

    def inductance(self):
        """Twice the stored energy at 1 A, in pH."""
        energy = 0.0
        for axis in ("x", "y"):
            chosen = [item for item in self.filaments if item[0] == axis]
            if not chosen:
                continue
            offset, start, end, current, gmd = (np.array(values) for values in
                                                list(zip(*chosen))[1:])
            distance = np.abs(offset[:, None] - offset[None, :])
            distance = np.where(distance < 1e-9, np.minimum(gmd[:, None], gmd[None, :]), distance)
            matrix = mutual(start[:, None], end[:, None], start[None, :], end[None, :], distance)
            energy += 0.5 * current @ matrix @ current
        return 2 * energy * 1e12


# ------------------------------------------------------------------------------
# Drawn path
# ------------------------------------------------------------------------------

def read(path):
    straps, emitters = {}, {row: [] for row in ROWS}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            box = [float(record[key]) for key in ("x1", "y1", "x2", "y2")]
            if record["kind"] == "strap":
                straps[record["name"]] = box
            elif record["name"].startswith("Q3 ") and record["net"] == "MID":
                emitters[record["name"].split()[1][0]].append(0.5 * (box[0] + box[2]))
    return straps, emitters


def centre(box, axis):
    return 0.5 * (box[0] + box[2]) if axis == "x" else 0.5 * (box[1] + box[3])


def build(straps, emitters, landing):
    """landing: 'along' (the mesh lands along both rail pins), 'middle' (at the
    middle of each rail) or 'one pin' (along rail B alone)."""
    path = Path()
    x_west = centre(straps["west column row A"], "x")
    x_east = centre(straps["east column row A"], "x")
    column_width = straps["west column row A"][2] - straps["west column row A"][0]
    span = x_east - x_west
    ends = {}

    # Emitter bands, each Q3 shared between the ends by its distance to them
    for row in ROWS:
        band = straps[f"row {row} emitters"]
        share = 1.0 / (len(ROWS) * len(emitters[row]))
        west = sum(share * (x_east - x) / span for x in emitters[row])
        ends[row] = (west, len(emitters[row]) * share - west)
        path.line("x", centre(band, "y"), x_west, x_east, band[3] - band[1],
                  lambda x, row=row, west=west, share=share:
                  -west + share * sum(1 for e in emitters[row] if e < x))

    # End columns and rails
    rail_y = {row: centre(straps[f"rail {row}"], "y") for row in ROWS}
    band_y = {row: centre(straps[f"row {row} emitters"], "y") for row in ROWS}
    rail_width = straps["rail A"][3] - straps["rail A"][1]
    if landing == "one pin":
        join_width = straps["west join"][2] - straps["west join"][0]
        for index, x in enumerate((x_west, x_east)):
            through = ends["A"][index]
            path.line("y", x, band_y["A"], band_y["B"], join_width, lambda y: -through)
            both = ends["A"][index] + ends["B"][index]
            path.line("y", x, band_y["B"], rail_y["B"], column_width, lambda y: -both)
        west = ends["A"][0] + ends["B"][0]
        path.line("x", rail_y["B"], x_west, x_east, rail_width,
                  lambda x: west - (x - x_west) / span)
        return path
    for row in ROWS:
        west, east = ends[row]
        sign = 1.0 if rail_y[row] > band_y[row] else -1.0
        for x, current in ((x_west, west), (x_east, east)):
            path.line("y", x, band_y[row], rail_y[row], column_width,
                      lambda y, current=current: sign * current)
        def along(x, west=west, east=east):
            return west - (west + east) * (x - x_west) / span

        def middle(x, west=west, east=east):
            return west if x < 0.5 * (x_west + x_east) else -east

        path.line("x", rail_y[row], x_west, x_east, rail_width,
                  along if landing == "along" else middle)
    return path


def main():
    if len(sys.argv) != 2:
        print("usage: python3 layout/returns.py CELL.currents.csv")
        return 2
    straps, emitters = read(sys.argv[1])
    band = straps["row A emitters"]
    column = straps["west column row A"]
    length = centre(straps["east column row A"], "x") - centre(column, "x")
    height = centre(straps["rail A"], "y") - centre(band, "y")
    print(f"{'strap':<24s} {'length um':>10s} {'width um':>9s} {'L pH':>7s}")
    for name, size, width in (("emitter band", length, band[3] - band[1]),
                              ("rail", length, straps["rail A"][3] - straps["rail A"][1]),
                              ("end column", height, column[2] - column[0])):
        print(f"{name:<24s} {size:10.2f} {width:9.3f} {rosa(size, width):7.2f}")
    print()
    print(f"{'VSS mesh landing':<24s} {'L pH':>7s}")
    for landing in ("along", "middle", "one pin"):
        print(f"{landing:<24s} {build(straps, emitters, landing).inductance():7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
