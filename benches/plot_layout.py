#!/usr/bin/env python3
"""PNG of the logic from the flow's final GDS, or from a DEF of an earlier stage (make layout-plot)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms/asap7/KLayout/asap7.lyp"
LEF = [FLOW_HOME / "platforms/asap7/lef/asap7_tech_1x_201209.lef",
       FLOW_HOME / "platforms/asap7/lef/asap7sc7p5t_28_SL_1x_220121a.lef"]
# A DEF before detailed routing has no signal wires, so we draw the cells' M1 and the grid
UNROUTED = {"M1": 0x3060c0, "M5": 0xe08030, "M6": 0x30a050}
SIZE = 900
# Routing layers of the final GDS in solid colours, since the kit's layer properties draw them pale
ROUTING = {"M2": 0x4060d0, "M3": 0xd04040, "M4": 0x40a040, "M5": 0xe09020, "M6": 0x9050c0,
           "M7": 0x806040, "M8": 0x40a0a0, "M9": 0x808080}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", type=Path, help="final GDS, or DEF of an earlier stage")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()
    unrouted = arguments.layout.suffix == ".def"
    for path in [arguments.layout] + (LEF if unrouted else [LAYER_PROPERTIES]):
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if unrouted:
        options = db.LoadLayoutOptions()
        options.lefdef_config.lef_files = [str(path) for path in LEF]
        view.load_layout(str(arguments.layout), options, True)
        view.max_hier()
        view.zoom_fit()
        for layer in view.each_layer():
            name = layer.source.split()[0]
            layer.visible = name in UNROUTED
            if layer.visible:
                layer.fill_color = layer.frame_color = UNROUTED[name]
                layer.dither_pattern = 1 if name == "M1" else 0
        view.save_image(str(arguments.png), SIZE, SIZE)
        print(f"{arguments.png}: {arguments.png.stat().st_size // 1024} kB")
        return

    view.load_layout(str(arguments.layout), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Every cell's inside at once is mostly noise, so we draw the routing above M1 only
    for layer in view.each_layer():
        words = layer.name.split()
        layer.visible = len(words) == 5 and words[3] in ROUTING and words[4] == "drawing"
        if layer.visible:
            layer.fill_color = layer.frame_color = ROUTING[words[3]]
            layer.dither_pattern = 0
    view.save_image(str(arguments.png), SIZE, SIZE)
    print(f"{arguments.png}: {arguments.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
