#!/usr/bin/env python3
# Writes doc/CELL.png from build/layout/CELL.gds with the kit's layer colours
# Usage: layout_plots.py LAYER_PROPERTIES OUT_FOLDER CELL.gds ...
import os
import sys

import klayout.lay as lay

WIDTH = 900


def plot(properties, folder, path):
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.width()))
    name = os.path.splitext(os.path.basename(path))[0]
    out = os.path.join(folder, name + ".png")
    view.save_image(out, WIDTH, min(height, 900))
    print("%s: %s" % (name, out))


def main(arguments):
    if len(arguments) < 3:
        print("usage: layout_plots.py LAYER_PROPERTIES OUT_FOLDER CELL.gds ...", file=sys.stderr)
        return 1
    properties, folder, paths = arguments[0], arguments[1], arguments[2:]
    for path in paths:
        if not os.path.isfile(path):
            print("layout_plots: no %s (run make layout)" % path, file=sys.stderr)
            return 1
        plot(properties, folder, path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
