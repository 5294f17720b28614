import pya

# SKY130 GDS layers, bottom to top: (layer, datatype, fill, frame, dither pattern)
LAYERS = [
    ("nwell", 64, 20, 0xd8e8d0, 0x90b080, 1),
    ("diff", 65, 20, 0x4fa34f, 0x2e7d32, 0),
    ("tap", 65, 44, 0x8bc34a, 0x558b2f, 0),
    ("poly", 66, 20, 0xd32f2f, 0xb71c1c, 0),
    ("li", 67, 20, 0x9575cd, 0x5e35b1, 5),
    ("met1", 68, 20, 0x1e88e5, 0x0d47a1, 9),
    ("met2", 69, 20, 0xec407a, 0xad1457, 10),
    ("met3", 70, 20, 0x26a69a, 0x00695c, 11),
    ("capm", 89, 44, 0xffb300, 0xff6f00, 2),
    ("met4", 71, 20, 0x8d6e63, 0x4e342e, 12),
]

gds = globals().get("gds", "build/extracted/biquad.gds")
png = globals().get("png", "doc/biquad_layout.png")
caption = globals().get("caption", "")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, fill, frame, dither in LAYERS:
    node = pya.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = dither
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

# caption below the cell, as a ruler without ticks
if caption:
    box = view.box()
    bottom = box.bottom + 0.02 * box.height()
    note = pya.Annotation()
    note.p1 = pya.DPoint(box.left + 0.02 * box.width(), bottom)
    note.p2 = note.p1
    note.fmt = caption
    note.style = pya.Annotation.StyleLine
    note.outline = pya.Annotation.OutlineDiag
    view.insert_annotation(note)

view.save_image(png, 900, 900)
