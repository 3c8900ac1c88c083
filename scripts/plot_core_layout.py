"""PNG of the drawn core for the datasheet (klayout -zz -rd png=doc/plots/core_layout.png -r scripts/plot_core_layout.py)."""
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
gds = globals().get("gds", os.path.join(root, "build", "layout", "agas_core.gds"))
png = globals().get("png", os.path.join(root, "doc", "plots", "core_layout.png"))

if not os.path.isfile(gds):
    raise SystemExit(f"plot_core_layout: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.max_hier()
view.zoom_fit()
view.save_image(png, 2000, 400)
