"""Render a drawn block's GDS to a small PNG for the datasheet (KLayout's Python module).

Usage: $PYTHON_EXE scripts/plot_layout.py build/layout/tv_pfdcp.gds doc/img/layout_pfdcp.png

Colours from the kit's KLayout layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/
sky130A.lyp); fails if the GDS, the layer properties or the klayout module is missing.
"""
import os
import sys


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit("no layout: %s" % gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit("no layer properties: %s" % lyp)
    import klayout.lay as lay  # $PYTHON_EXE has it; plain python3 may not

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 500, 1000)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit("no image written: %s" % png)
    print("wrote", png)


if __name__ == "__main__":
    main(sys.argv)
