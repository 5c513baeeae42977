#!/usr/bin/env python3
# Layout picture
import argparse

import klayout.lay as lay

COLOURS = {
    (64, 20): ("#b0b0ff", "nwell"), (65, 20): ("#40c040", "diff"), (65, 44): ("#208020", "tap"),
    (66, 20): ("#e03030", "poly"), (86, 20): ("#c080c0", "rpm"), (67, 20): ("#b08040", "li"),
    (68, 20): ("#4060ff", "met1"), (69, 20): ("#e0a000", "met2"), (70, 20): ("#20c0c0", "met3"),
    (71, 20): ("#606060", "met4"), (72, 20): ("#000000", "met5"),
}
# The straps on met4 and met5 are drawn as outlines, so the array shows through them.
OUTLINED = (71, 72)


def main():
    parser = argparse.ArgumentParser(description="draw the layout as a small PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=720)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), (colour, name) in COLOURS.items():
        props = lay.LayerProperties()
        props.source = "%d/%d" % (layer, datatype)
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if layer in OUTLINED else 5 if layer in (64, 86) else 2
        if layer in OUTLINED:
            props.width = 2
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print("plot: wrote %s" % args.png)


if __name__ == "__main__":
    main()
