#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

SIZE_PX = 640
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (68, 5), (69, 5), (70, 20), (70, 5), (71, 20), (71, 5), (81, 23)}


def main():
    cell = sys.argv[1]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(f"build/gds/{cell}.gds")
    view.load_layer_props(f"{pdk_root}/sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Implants and most markers cover the drawing, so they are hidden.
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        index = node.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        if info is None or (info.layer, info.datatype) not in SHOWN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    scale = SIZE_PX / max(box.width(), box.height())
    os.makedirs("doc/plots", exist_ok=True)
    view.save_image(f"doc/plots/{cell}_layout.png", round(box.width() * scale), round(box.height() * scale))


if __name__ == "__main__":
    main()
