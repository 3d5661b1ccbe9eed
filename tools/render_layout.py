"""Render a GDS to a PNG with the kit's layer colours; run with the Python that has the klayout module."""

import argparse
import datetime
import os

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(70, 5), (235, 4)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # a title that says the picture is generated, and from what
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.bbox().to_dtype(layout.dbu)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    title = f"{top.name}: generated from {os.path.basename(args.gds)} by tools/render_layout.py on {stamp}, " \
            f"{box.width():.0f} x {box.height():.0f} um"
    text_layer = layout.layer(255, 0)
    label = db.DText(title, box.left, box.top + box.height() * 0.02)
    label.size = box.height() * 0.05
    top.shapes(text_layer).insert(label)
    view.add_missing_layers()
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(box.height() * 0.05))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.12))
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
