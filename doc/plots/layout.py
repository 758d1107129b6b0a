# Sagvane layout pictures

# Run by "make plots" as klayout -zz -r doc/plots/layout.py, which draws each
# block's GDS from build/gds with the kit's layer colours into doc/plots.
import os
import sys

import klayout.lay as lay

root = os.getcwd()
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
failed = 0

# Draw each block at 800 pixels wide, every hierarchy level shown
for block in ("ota", "cmfb", "rnet"):
    gds = os.path.join(root, "build/gds", block + ".gds")
    if not os.path.isfile(gds):
        print(f"layout picture: {gds} is missing")
        failed += 1
        continue
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    png = os.path.join(root, "doc/plots", block + "_layout.png")
    view.save_image(png, 800, 600)
    print(f"layout picture: wrote {png}")

sys.exit(1 if failed else 0)
