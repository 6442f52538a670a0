"""Draw a small PNG of a GDS top cell with KLayout's Python module."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, fill; the IHP SG13G2 numbers
LAYERS = [
    ((31, 0), 0x80c080, False),   # NWell
    ((1, 0), 0x00c000, True),     # Activ
    ((5, 0), 0xd00000, True),     # GatPoly
    ((8, 0), 0x4060ff, True),     # Metal1
    ((10, 0), 0xc0a000, True),    # Metal2
    ((30, 0), 0xa000c0, True),    # Metal3
    ((50, 0), 0x00b0b0, True),    # Metal4
    ((67, 0), 0xff8000, True),    # Metal5
    ((36, 0), 0x606060, True),    # MIM
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    if not layout.top_cells():
        sys.exit(f"{args.gds} holds no cell")
    top = layout.top_cells()[0]
    box = top.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    view.max_hier()
    for (layer, datatype), colour, filled in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if filled else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    main()
