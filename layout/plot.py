#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build/gds/lc_array.gds")
    parser.add_argument("png", nargs="?", type=Path, default=ROOT / "doc/lc_array.png")
    parser.add_argument("--width", type=int, default=400)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        raise SystemExit(f"no layout at {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    properties = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(arguments.width * box.height() / box.width()) + 1
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
