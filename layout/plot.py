# PNG of the drawn pump array: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
cell = view.cellview(0).layout().top_cell()
box = cell.dbbox().enlarged(5, 5)
width = 1600
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
