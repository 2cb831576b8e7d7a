# Picture of the assembled ring for doc/ring_layout.png: klayout -zz -r layout/ring_png.py -rd gds=... -rd png=...
import pya

LAYERS = [
    # (layer, datatype, colour, name)
    (64, 20, 0xB0B0B0, "nwell"),
    (65, 20, 0x2E8B57, "diff"),
    (66, 20, 0xD03030, "poly"),
    (67, 20, 0x9370DB, "li"),
    (68, 20, 0x1E78D0, "met1"),
    (69, 20, 0xE08020, "met2"),
    (70, 20, 0x20A0A0, "met3"),
    (89, 44, 0x806020, "capm"),
    (71, 20, 0xC02080, "met4"),
    (72, 20, 0x606060, "met5"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (64, 65, 66) else 5
    props.transparent = layer != 64
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
