"""Layout picture of the drawn bootstrapped switch."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first: (layer, datatype, colour, stipple)
LAYERS = [
    (31, 0, 0x9ad0ec, 1),    # NWell
    (1, 0, 0x3cb44b, 0),     # Activ
    (5, 0, 0xe6194b, 0),     # GatPoly
    (8, 0, 0x4363d8, 2),     # Metal1
    (10, 0, 0xf58231, 3),    # Metal2
    (30, 0, 0x911eb4, 4),    # Metal3
    (50, 0, 0x808000, 5),    # Metal4
    (67, 0, 0xa9a9a9, 1),    # Metal5
    (36, 0, 0x000075, 3),    # MIM
    (126, 0, 0xffd8b1, 2),   # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()

    # Load the layout
    print(f"plot: reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Show the drawn layers only
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # Write the picture at the cell's own aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(arguments.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(arguments.png, arguments.width, height)
    print(f"plot: wrote {arguments.png}, {arguments.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
