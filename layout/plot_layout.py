# =============================================================================
# plot_layout.py  PNG of a drawn block for the documents
# =============================================================================

import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tripler_core.gds"
output = sys.argv[2] if len(sys.argv) > 2 else "doc/tripler_core_layout.png"
properties = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Only the layers that show the floorplan: the rest clutters at this scale.
shown = {"Activ", "GatPoly", "PolyRes", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM"}
for layer in view.each_layer():
    layer.visible = layer.source_layer >= 0 and layer.name.split(".")[0] in shown and (
        layer.name.endswith(".drawing") or layer.name.endswith(".text"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

view.save_image(output, 1400, 740)
print(f"wrote {output}: {os.path.getsize(output) // 1024} kB")
