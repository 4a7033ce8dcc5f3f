"""Generates doc/plots/ramp_core.png, the plot of the drawn core, from the GDS that `make layout` builds.

Usage (make layout-plot): $PYTHON_EXE layout/plot_layout.py build/layout/ramp_core.gds doc/plots/ramp_core.png
Needs KLayout's Python module (klayout.lay); draws with the kit's layer colours, the whole cell, no labels.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 900, 1000   # pixels; the PNG stays well under 150 kB


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout {gds} (run make layout)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"plot_layout: {gds} holds no drawn top cell")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(5, 5))
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot_layout: wrote {png} ({os.path.getsize(png)} bytes) from {gds}, cell {top.name}, "
          f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
