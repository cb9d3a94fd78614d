import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

layers = [
    ("NWell", 31, "#c8a2c8"), ("Activ", 1, "#2e8b57"), ("GatPoly", 5, "#d62728"),
    ("pSD", 14, "#f5deb3"), ("Metal1", 8, "#1f77b4"), ("Metal2", 10, "#ff7f0e"),
    ("Metal3", 30, "#9467bd"), ("Metal4", 50, "#8c564b"), ("Metal5", 67, "#17becf"),
    ("MIM", 36, "#e377c2"), ("TopMetal1", 126, "#7f7f7f"), ("PolyRes", 128, "#bcbd22"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for name, number, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/0"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box.enlarged(1, 1))
view.save_image(png, width, height)
