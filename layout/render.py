import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# drawn layers, bottom up: name, gds layer, datatype, colour, klayout stipple
LAYERS = [
    ("nwell", 64, 20, 0x999999, 1),
    ("diff", 65, 20, 0x33aa33, 0),
    ("tap", 65, 44, 0x996633, 0),
    ("poly", 66, 20, 0xdd2222, 0),
    ("li1", 67, 20, 0x8855cc, 5),
    ("met1", 68, 20, 0x2266dd, 9),
    ("met2", 69, 20, 0xff8800, 5),
    ("met3", 70, 20, 0x00aaaa, 9),
    ("met4", 71, 20, 0x888800, 5),
    ("capm", 89, 44, 0x444444, 1),
    ("met5", 72, 20, 0xdd44aa, 9),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for name, layer, datatype, colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
