"""Layout picture of a drawn cell."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, by GDS layer and datatype
SHOWN = {
    (64, 18): "dnwell",
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--layers", help="the kit's KLayout layer properties (.lyp)")
    args = parser.parse_args()

    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if args.layers and os.path.exists(args.layers):
        view.load_layer_props(args.layers)

    # Hide every layer but the drawing layers above
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(iterator, props)
        iterator.next()

    layout = db.Layout()
    layout.read(args.gds)
    bbox = layout.top_cell().dbbox()
    height = max(1, round(args.width * bbox.height() / bbox.width()))

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: {bbox.width():.1f} um x {bbox.height():.1f} um, "
          f"wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
