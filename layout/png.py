# Draws the GDS named by -rd gds=... into the PNG named by -rd png=..., with the kit's layer colours;
# serves every drawn block (layout/layout.mk's rule doc/%_layout.png from build/layout/recsar_%.gds).
# Run: klayout -zz -r layout/png.py -rd gds=build/layout/recsar_dac.gds -rd png=doc/dac_layout.png
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (gds and png come from -rd)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1200, 840)  # noqa: F821
