# =============================================================================
# array_picture.py  Picture of the drawn DAC array from its GDS
# =============================================================================

"""Usage: $PYTHON_EXE scripts/plots/array_picture.py LAYOUT.gds OUTPUT.png

Runs on the klayout module. LAYOUT is the GDS that make layout writes.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
HEIGHT = 700

# Layers shown, as GDS layer and datatype, with their colours
LAYERS = (
    ("Metal3",    (30, 0),  0x2060c0),
    ("Metal4",    (50, 0),  0x20a040),
    ("Metal5",    (67, 0),  0xc08020),
    ("MIM",       (36, 0),  0xa02020),
    ("TopMetal1", (126, 0), 0x8040c0),
)


def main(path, output):
    if not os.path.isfile(path):
        raise OSError(f"no layout at {path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(path, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{path} holds no top cell")
    view.clear_layers()
    for name, (layer, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"array_picture.py: {error}")
