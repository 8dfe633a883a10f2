#!/usr/bin/env python3
# Generates doc/img/zq_tdc_fine_layout.png from the drawn fine stage
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="Draw the fine stage's GDS as a PNG for the docs")
    parser.add_argument("--gds", default=ROOT / "build/layout/zq_tdc_fine.gds", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/img/zq_tdc_fine_layout.png", type=Path)
    parser.add_argument("--width", default=1000, type=int)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"layout_png: no {args.gds}, run make layout-draw first")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        sys.exit(f"layout_png: no layer properties at {layers}")

    # load the layout with the kit's colours, every level shown
    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # size the picture to the cell's aspect
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.out), args.width, height, 0, 1, 0, db.DBox(), False)
    print(f"layout_png: wrote {args.out}, {args.width} x {height} px, "
          f"{args.out.stat().st_size // 1024} kB, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
