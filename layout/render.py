"""Picture of the drawn ref_core layout, all layers (doc/ref_core_layout.png)."""
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = str(globals().get("gds") or ROOT / "build" / "ref_core.gds")
PNG = str(globals().get("png") or ROOT / "doc" / "ref_core_layout.png")
PX = int(globals().get("px") or 900)

# layer, colour, fill pattern, name
LAYERS = [
    ((64, 20), 0x8fb0d8, 5, "nwell"), ((65, 20), 0x2e9e3e, 0, "diff"), ((65, 44), 0x6b4a1b, 0, "tap"),
    ((66, 20), 0xd02020, 0, "poly"), ((66, 13), 0xff9a9a, 0, "poly resistor"), ((86, 20), 0xe08080, 1, "rpm"),
    ((67, 20), 0x9a6bd0, 5, "li"), ((68, 20), 0x2060ff, 5, "met1"), ((69, 20), 0xd0a000, 5, "met2"),
    ((70, 20), 0x20b0b0, 5, "met3"), ((89, 44), 0x707070, 0, "capm"), ((71, 20), 0x008080, 5, "met4"),
    ((125, 44), 0x40ff40, 1, "lvtn"), ((75, 20), 0x303030, 1, "hvi"), ((68, 5), 0x000000, 1, "labels"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "6")
view.load_layout(GDS, False)
view.max_hier()
for (layer, datatype), colour, pattern, name in LAYERS:
    p = lay.LayerProperties()
    p.source = f"{layer}/{datatype}@1"
    p.fill_color = p.frame_color = colour
    p.dither_pattern = pattern
    p.name = name
    view.insert_layer(view.end_layers(), p)
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = int(PX * box.height() / box.width())
view.save_image_with_options(PNG, PX, height, 1, 1, 0, box, False)
print(f"render.py: {PNG}: {PX} x {height} px from {GDS}")
