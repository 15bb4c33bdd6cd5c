"""Generates docs/img/pa_core_layout.png, the picture of the drawn core for
the datasheet, from the GDS that layout/pa_core.tcl writes (make layout-png).

Usage: $PYTHON_EXE layout/plot_layout.py build/layout/pa_core.gds OUT.png
Renders the layout with KLayout's own view and the kit's layer properties,
device and metal layers only, all levels of hierarchy, about 800 pixels wide.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown (GDS layer/datatype): diffusion, tap, poly, li, metals 1-5,
# the thick-oxide marker; implants, vias and boundaries are left out so the
# picture stays readable.
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (75, 20)}
WIDTH_PX = 800


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        it.next()
    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox()
    if box.empty():
        sys.exit("plot_layout: the top cell is empty")
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(WIDTH_PX * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0,
                                 box.enlarged(1.0, 1.0), False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_layout: {png} was not written")
    print(f"plot_layout: wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
