# Layout plot, generated from the GDS by this script
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    "64/20": ("#3060ff", "nwell"),
    "65/20": ("#30c030", "diff"),
    "66/20": ("#d03030", "poly"),
    "67/20": ("#8040c0", "li"),
    "68/20": ("#2080d0", "met1"),
    "69/20": ("#d08020", "met2"),
    "70/20": ("#20b0b0", "met3"),
}


def main(gds, png, width=1600, height=1000):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    if layout.top_cell() is None:
        raise SystemExit(f"plot: {gds} has no top cell")
    view.max_hier()
    for spec, (colour, name) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = spec
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png [WIDTH HEIGHT]")
    main(*sys.argv[1:3], *map(int, sys.argv[3:5]))
