import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds", "vco_core.gds")
PNG = os.path.join(ROOT, "doc", "vco_core_layout.png")
WIDTH = 900                # pixels; the height follows the core's aspect
LIMIT = 200_000            # bytes

# LAYERS
# drawn from the bottom up: name, (layer, datatype), fill colour, fill pattern
LAYERS = [
    ("nwell", (64, 20), 0x9fc5e8, 2),
    ("diff", (65, 20), 0x38a838, 0),
    ("tap", (65, 44), 0x6aa84f, 0),
    ("poly", (66, 20), 0xd03030, 0),
    ("resistor body", (66, 13), 0xff9900, 0),
    ("li", (67, 20), 0xa64dff, 2),
    ("met1", (68, 20), 0x3c78d8, 4),
    ("met2", (69, 20), 0xe06666, 8),
    ("met3", (70, 20), 0x8e7cc3, 4),
    ("mim", (89, 44), 0xf1c232, 0),
    ("met4", (71, 20), 0x45818e, 12),
    ("met5", (72, 20), 0x999999, 13),
]


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"layout/plot.py: {GDS} is missing; run layout/vco_core.py first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.clear_layers()
    for name, (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    cell = view.active_cellview().cell
    bbox = cell.dbbox()
    height = int(WIDTH * bbox.height() / bbox.width())
    view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, bbox, False)
    size = os.path.getsize(PNG)
    if size > LIMIT:
        sys.exit(f"layout/plot.py: {PNG} is {size} bytes, over {LIMIT}")
    print(f"wrote {PNG}: {WIDTH} x {height} px, {size} bytes")


if __name__ == "__main__":
    main()
