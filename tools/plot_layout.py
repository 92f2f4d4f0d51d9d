# ==============================================================================
# plot_layout.py        picture of the drawn core for the datasheet
# ==============================================================================

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and colour of each drawn layer shown
LAYERS = [
    ((64, 20), 0x8080ff, "nwell"),
    ((65, 20), 0x40c040, "diff"),
    ((66, 20), 0xff4040, "poly"),
    ((67, 20), 0xc080ff, "li1"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xff40ff, "met2"),
    ((70, 20), 0x40e0e0, "met3"),
    ((71, 20), 0xe0c000, "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="window in um, the whole cell by default")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    top = layout.top_cell()
    bbox = top.dbbox()
    if args.box:
        bbox = db.DBox(*args.box)
    height = int(args.width * bbox.height() / bbox.width()) + 1
    view.zoom_box(bbox)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, bbox, False)


if __name__ == "__main__":
    main()
