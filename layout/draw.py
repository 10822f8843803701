# ==============================================================================
# draw.py    Draws the core's cells from the kit's PCells
# ==============================================================================
# klayout -zz -r layout/draw.py -rd cells="mssda_bias" -rd out=build/gds
#
# Each cell has its own module here (tier_in.py, tier_out.py, bias.py) with a
# draw(canvas, netlist) function that reads its device counts and sizes from
# the cell's SPICE file. This script only places the call and writes
# build/gds/CELL.gds and the cell's area.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

MODULES = {
    "mssda_tier_in": "tier_in",
    "mssda_tier_out": "tier_out",
    "mssda_bias": "bias",
}

names = (globals().get("cells") or " ".join(MODULES)).split()
out = globals().get("out") or "build/gds"
os.makedirs(out, exist_ok=True)

for name in names:
    module = __import__(MODULES[name])
    canvas = kit.Canvas(name)
    module.draw(canvas, f"cells/{name}.spice")
    canvas.write(os.path.join(out, f"{name}.gds"))
    canvas.write_currents(os.path.join(out, f"{name}.currents.csv"))
    width, height = canvas.area()
    print(f"{name}: {width:.2f} x {height:.2f} um")
