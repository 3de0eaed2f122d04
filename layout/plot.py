"""Render the unit array's GDS to a small PNG with the kit's layer colours."""

import argparse

import klayout.lay as lay

SHOWN = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's .lyp")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.load_layer_props(args.layers)
    view.max_hier()

    # Only drawing layers: labels and pins would cover the units.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.name in {f"{layer}.drawing" for layer in SHOWN}
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
