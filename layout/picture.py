#!/usr/bin/env python3
"""Layout picture for the datasheet."""

import os
import sys

import klayout.lay as lay

# Show the wiring and device layers only, so that the picture stays readable at a small size
SHOWN = {
    (64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (72, 20), (89, 44), (66, 13),
}


def main(argv):
    if len(argv) != 3:
        print("usage: picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        print(f"picture: error: no layout at {source}", file=sys.stderr)
        return 1

    # Load with the kit's layer colours
    print(f"reading {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # Hide every layer that is not listed
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    # Save a small picture of the whole cell
    view.zoom_fit()
    view.save_image(target, 900, 700)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
