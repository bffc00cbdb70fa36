# Plot of the drawn column for the datasheet: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import os
import pya

layers = {
    (64, 20): "#d8e8ff",   # nwell
    (65, 20): "#40a040",   # diff
    (66, 20): "#d03030",   # poly
    (67, 20): "#a060c0",   # li
    (68, 20): "#3070d0",   # met1
    (69, 20): "#e0a020",   # met2
    (70, 20): "#20b0b0",   # met3
    (66, 44): "#202020",   # licon
    (67, 44): "#202020",   # mcon
    (68, 44): "#202020",   # via
    (69, 44): "#202020",   # via2
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), color in layers.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 0 if layer in (64,) else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# lay the column on its side, row 0 and the periphery on the left
cellview = view.active_cellview()
top = cellview.cell
turned = cellview.layout().create_cell("turned")
turned.insert(pya.CellInstArray(top.cell_index(), pya.Trans(pya.Trans.R270, 0, 0)))
cellview.cell = turned
view.max_hier()
box = turned.dbbox().enlarged(0.5, 0.5)
width = 2400
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height}, {os.path.getsize(png)} bytes")
