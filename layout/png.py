# ==============================================================================
# png.py    Small plots of the drawn cells for the docs
# ==============================================================================
# klayout -zz -r layout/png.py -rd cells="mssda_bias" -rd gds=build/gds -rd out=doc

import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 480

names = (globals().get("cells") or "mssda_tier_in mssda_tier_out mssda_bias").split()
gds = globals().get("gds") or "build/gds"
out = globals().get("out") or "doc"

for name in names:
    view = pya.LayoutView()
    view.load_layout(os.path.join(gds, f"{name}.gds"))
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(os.path.join(out, f"layout_{name}.png"), WIDTH, height)
    print(f"{name}: {out}/layout_{name}.png")
