# Layout snapshot
import os

import pya

# Run as: klayout -zz -rd gds=FILE.gds -rd png=FILE.png -r layout/write_png.py
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Keep the image small, with the long side at 800 pixels
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
scale = 800 / max(box.width(), box.height())
width = max(1, round(box.width() * scale))
height = max(1, round(box.height() * scale))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
