"""Write a PNG of build/layout/agas_core.gds with the kit's layer colours (klayout -zz -r layout/snapshot.py)."""
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", "agas_core.gds"), True)
view.load_layer_props(kit)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "design_notes", "layout.png"), 1200, 285)
