import os
import sys
from pathlib import Path

import klayout.lay as lay

# DRAWN LAYERS
# Devices and wiring only; implants, markers and the emitter windows would
# cover the picture.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}


def main(gds, out, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.load_layout(gds)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        info = (props.source_layer, props.source_datatype)
        props.visible = info in SHOWN or info == (8, 25)
        view.set_layer_properties(layer, props)
        layer.next()
    extent = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(extent)
    height = int(width * extent.height() / extent.width())
    view.save_image(out, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2], 900)
