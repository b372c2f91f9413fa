# gds and png are given with klayout's -rd.
import pya

# layer, datatype: colour
COLOURS = {
    (64, 20): 0x9ac89a,  # nwell
    (65, 20): 0x2e8b57,  # diffusion
    (66, 20): 0xd03030,  # poly
    (67, 20): 0x8a6fd0,  # li1
    (68, 20): 0x3060d0,  # metal1
    (69, 20): 0xc09030,  # metal2
    (70, 20): 0x20a0a0,  # metal3
    (71, 20): 0xb040b0,  # metal4
    (89, 44): 0x606060,  # MIM top plate
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    colour = COLOURS.get((info.layer, info.datatype))
    if colour is None:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if info.layer in (64, 65) else 5
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 640)
