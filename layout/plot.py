# generates doc/plots/layout_tnet.png, layout_cmfb.png and layout_core_amp.png from build/gds
import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (8, 2), (5, 2), (31, 2), (28, 0), (111, 0)}

os.makedirs("doc/plots", exist_ok=True)
for name in ("tnet", "cmfb", "core_amp"):
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{name}.gds", True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        info = (layer.source_layer, layer.source_datatype)
        if info in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(f"doc/plots/layout_{name}.png", 900, 900)
