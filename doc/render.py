#!/usr/bin/env python3
# Picture of a layout

# Usage: render.py LAYOUT.gds PICTURE.png [WIDTH] [LAYERS]
# LAYERS is a comma-separated list of GDS layer/datatype pairs to show
# (all when left out), e.g. 68/20,69/20,70/20 for metals 1 to 3.

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png [WIDTH] [LAYERS]")
    source, picture = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    wanted = set(sys.argv[4].split(",")) if len(sys.argv) > 4 and sys.argv[4] else None
    if not os.path.isfile(source):
        sys.exit(f"render: no layout {source}")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"render: no layer properties {properties}")

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.bbox()
    height = max(1, int(width * box.height() / max(1, box.width())))

    # show the wanted layers only
    if wanted is not None:
        node = view.begin_layers()
        while not node.at_end():
            entry = node.current()
            entry.visible = f"{entry.source_layer}/{entry.source_datatype}" in wanted
            node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.to_dtype(layout.dbu).enlarged(2, 2))
    view.save_image(picture, width, height)
    print(f"render: wrote {picture} ({width} by {height} px) of {top.name}")


if __name__ == "__main__":
    main()
