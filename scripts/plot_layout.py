"""Render the drawn stage from its GDS with the kit's layer colours: the whole
stage, and the strip of devices under its capacitor."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

STRIP_HEIGHT = 41.0


def render(gds, png, box, width):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


def main(gds, whole_png, strip_png, cell="stage"):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"plot_layout: no cell {cell} in {gds}")
    box = top.dbbox()
    render(gds, whole_png, box.enlarged(box.width() * 0.02, box.height() * 0.02), 900)

    # the strip, cut off where the devices end
    devices = db.Region()
    for name in ("diff", "dnwell"):
        index = {"diff": (65, 20), "dnwell": (64, 18)}[name]
        layer = layout.find_layer(*index)
        if layer is not None:
            devices += db.Region(top.begin_shapes_rec(layer))
    right = devices.bbox().right * layout.dbu if not devices.is_empty() else box.right
    strip = db.DBox(box.left - 1, box.bottom - 1, right + 2, box.bottom + STRIP_HEIGHT)
    render(gds, strip_png, strip, 1800)
    print(f"{cell}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(*sys.argv[1:4])
