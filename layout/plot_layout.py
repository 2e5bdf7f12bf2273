"""Layout plot of div2_cml

Generates doc/plots/div2_cml_layout.png from build/gds/div2_cml.gds.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/div2_cml.gds"
PNG = "doc/plots/div2_cml_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers shown, drawing purpose
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
WIDTH, HEIGHT = 1100, 560


def main():
    for path in (GDS, LYP):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} is missing (run make layout first)")
    print(f"plot_layout: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()

    # only the device and wiring layers, without stipples
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.dither_pattern = 1
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"plot_layout: wrote {PNG}, {os.path.getsize(PNG) // 1024} KB")


if __name__ == "__main__":
    main()
