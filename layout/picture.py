"""Konref core picture."""

import os

import pya

# Read the layout with the kit's layer properties
gds = globals().get("gds", "build/gds/konref_core.gds")
png = globals().get("png", "doc/konref_core.png")
width = int(globals().get("width", "1600"))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Hide the texts (the kit's pnp cells carry their own terminal names) and the grid, which only adds bytes
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")

# Save the picture with the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
