"""Writes a PNG of the drawn ladder with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ladder.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ladder_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 500, 1360)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
