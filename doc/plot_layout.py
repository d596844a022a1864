"""Layout plot of a drawn block."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layers shown, bottom to top, with their fill colours
LAYERS = [
    ((64, 18), 0xd0d0d0),
    ((64, 20), 0xa8d8a0),
    ((65, 20), 0x4fa84f),
    ((65, 44), 0x8a6fbf),
    ((66, 20), 0xd9534f),
    ((67, 20), 0x8c8c8c),
    ((68, 20), 0x4a90d9),
    ((69, 20), 0xd98c4a),
    ((70, 20), 0x7a4ad9),
    ((71, 20), 0x2fb3a8),
    ((72, 20), 0xc9a227),
    ((89, 44), 0xe07bb5),
]


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/pt_core.gds")
    parser.add_argument("--output", default="doc/pt_core_layout.png")
    return parser.parse_args()


def main():
    args = arguments()
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    print(f"plot_layout: reading {args.gds}")

    # Show only the layers above, each with its own colour
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(args.output, 900, 700)
    print(f"plot_layout: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
