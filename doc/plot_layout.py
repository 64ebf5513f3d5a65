"""Draws doc/logic_layout.png from a flow run's routed logic (6_final.gds)."""

import argparse
import glob
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = 720
LIMIT_BYTES = 150_000

# ASAP7 GDS layer numbers of M1 to M7, with their colours
METALS = {19: 0xb0b0b0, 20: 0x4a78c8, 30: 0x3aa05a, 40: 0xd04040, 50: 0xe09020, 60: 0x8050b0, 70: 0x30a0a0}


def find_gds(path):
    if os.path.isfile(path):
        return path
    found = glob.glob(os.path.join(path, "results", "*", "*", "*", "6_final.gds")) + \
        glob.glob(os.path.join(path, "6_final.gds"))
    if len(found) != 1:
        sys.exit(f"plot_layout: {len(found)} copies of 6_final.gds under {path}, not one")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the flow's work folder, or its 6_final.gds")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "logic_layout.png"))
    args = parser.parse_args()

    gds = find_gds(args.run)

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Metals only, because the front-end layers of some 4,000 cells turn grey at this size
    for layer in view.each_layer():
        colour = METALS.get(layer.source_layer) if layer.source_datatype == 0 else None
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = 0
            layer.width = 0
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(args.out, WIDTH, height, 0, 1, 0, box, False)

    size = os.path.getsize(args.out)
    if size > LIMIT_BYTES:
        sys.exit(f"plot_layout: {args.out} is {size} bytes, over {LIMIT_BYTES}")
    print(f"plot_layout: {args.out}, {WIDTH} x {height} px, {size} bytes")


if __name__ == "__main__":
    main()
