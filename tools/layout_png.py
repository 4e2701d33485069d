#!/usr/bin/env python3
"""Picture of a drawn cell for the documents."""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=820)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.active_cellview().cell_name = args.cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, args.width, args.height)
    print(f"layout_png.py: wrote {args.out}")


if __name__ == "__main__":
    main()
