# Ring layout plot
# Run in KLayout: klayout -zz -rd gds=build/layout/ring.gds -rd png=doc/ring_layout.png -r layout/plot_ring.py
import os

import pya

layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.exists(gds):
    raise SystemExit(f"plot_ring: no layout at {gds}, run make layout first")

# draw every layer of the flat cell on white
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 470)
print(f"plot_ring: wrote {png}")
