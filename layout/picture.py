import os
import sys

import klayout.db as db
import klayout.lay as lay

# both cells side by side, drawn with the kit's layer colours
layout = db.Layout()
top = layout.create_cell("core")
x = 0
for path in sys.argv[1:-1]:
    source = db.Layout()
    source.read(path)
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x - cell.bbox().left, -cell.bbox().bottom))))
    x += cell.bbox().width() + 20000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.show_layout(layout, False)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# labels hide the devices at this scale
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    if properties.source_datatype == 25 or properties.source_layer in (51, 63):
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()
view.zoom_fit()
view.save_image(sys.argv[-1], 1000, 800)
