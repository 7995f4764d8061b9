# Picture of a GDS with the kit's layer colours, for the docs.
# klayout -zz -r layout/picture.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png
import os

import pya

gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/core_layout.png")
width = int(globals().get("width", "900"))
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)

# fill and frame only, no text, so the picture stays readable at this size
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
