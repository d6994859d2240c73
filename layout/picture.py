"""Render build/layout/core.gds as a small PNG in the kit's KLayout colours (run with $PYTHON_EXE)."""

import argparse
import os

import klayout.lay as lay

# layers drawn, the rest (implants, markers, cuts) only clutter a picture this small
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (89, 44), (71, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN or layer.source_datatype == 5
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
