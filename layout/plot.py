"""Picture of a drawn cell in the kit's layer colours: python plot.py CELL.gds OUT.png"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Label text scaled to the cell, so port names read at this size
top = view.active_cellview().layout().top_cell()
box = top.dbbox()
view.set_config("default-text-size", str(box.height() / 60))
view.save_image(png, 900, int(900 * box.height() / box.width()) if box.width() > 0 else 900)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
