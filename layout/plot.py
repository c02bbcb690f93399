# Writes a PNG of each drawn block of the read core, from the GDS that readcore.py wrote.
# Run with klayout -zz -r layout/plot.py (after make layout); the PNGs go to doc/.
import os
import pya

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for block in ("clamp", "refmirror", "latch"):
    view = pya.LayoutView()
    view.load_layout(os.path.join("build/layout", block + ".gds"), True)
    view.load_layer_props(tech)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(os.path.join("doc", "layout_%s.png" % block), 800, 700)
