"""Draw a PNG of the ring's layout from its GDS with KLayout's Python module.

Usage: $PYTHON_EXE layout/plot_layout.py build/gds/slitx_ring.gds doc/slitx_ring_layout.png
The layers take the kit's KLayout colours; the picture is generated, not drawn by hand.
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 820


def main(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds} is missing: run make gds first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"KLayout wrote no image to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
