# Picture of the drawn aub_amp1: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/plot.py
import pya

colours = {
    (1, 0): 0x30a030, (31, 0): 0xc8c8c8, (5, 0): 0xd03030, (8, 0): 0x3050d0,
    (10, 0): 0xd060d0, (30, 0): 0x30b0b0, (50, 0): 0xc09030, (67, 0): 0x707070,
    (36, 0): 0xe0c000, (126, 0): 0x604020,
}
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
layout = view.active_cellview().layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    colour = colours.get((info.layer, info.datatype))
    node.visible = colour is not None
    if colour is not None:
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 700, 1400)
