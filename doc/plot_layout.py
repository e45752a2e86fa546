import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# drawn layers with their fill and frame colours and dither pattern
LAYERS = [
    (64, 20, "n-well", 0xc8e6c9, 0x66bb6a, 1),
    (65, 20, "diffusion", 0x4caf50, 0x2e7d32, 0),
    (65, 44, "tap", 0x8d6e63, 0x5d4037, 0),
    (66, 20, "poly", 0xe53935, 0xb71c1c, 0),
    (67, 20, "local interconnect", 0xab47bc, 0x6a1b9a, 5),
    (68, 20, "metal1", 0x42a5f5, 0x1565c0, 9),
    (69, 20, "metal2", 0xffa726, 0xe65100, 10),
    (70, 20, "metal3", 0x78909c, 0x37474f, 11),
    (71, 20, "metal4", 0xec407a, 0x880e4f, 12),
    (72, 20, "metal5", 0x26a69a, 0x004d40, 13),
]
NOTES = (1000, 0)
HEIGHT = 800
WIDTH = 1600

# block names beside each drawn cell, at their heights in um
TOP = [("latch pfets, DVDD", 46.4), ("latch nfets, VOFF pull-ups", 42.2), ("driver", 39.2),
       ("switch pair in its own n-well", 31.6), ("cascode", 25.2)]
NOTES_OF = {
    "msb_cell": TOP + [("2 x 4 unit sources in a ring", 20.0), ("of dummies, AVDD n-well", 18.6)],
    "lsb_cells": [(text, y) for text, y in TOP if y > 30] + [("cascodes, hold capacitors", 26.6),
                  ("7 unit sources and a dummy", 20.0), ("in a ring of dummies, middle column", 18.6)],
    "cell_array": [("row b, latches outward", 40.0), ("unit groups of both rows", 2.0),
                   ("row a, mirrored", -40.0)],
}


def note(cell, layout, text, x, y):
    cell.shapes(layout.layer(*NOTES)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def tag_png(path, text):
    # a tEXt chunk after the header says what made the picture
    data = open(path, "rb").read()
    body = b"Software\x00" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = 8 + 4 + 4 + 13 + 4
    open(path, "wb").write(data[:end] + chunk + data[end:])


def main():
    source, target = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()

    # block names beside the cell, layer key under them
    x = box.right + 2.0
    for text, y in NOTES_OF[top.name]:
        note(top, layout, text, x, y)
    y = 16.0
    for number, datatype, name, fill, frame, dither in reversed(LAYERS):
        y -= 1.6
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x, y, x + 1.2, y + 1.2))
        note(top, layout, name, x + 2.0, y + 0.6)
    note(top, layout, f"{top.name}, " + source, box.left, box.bottom - 3.0)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "1.1")
    view.show_layout(layout, False)
    view.clear_layers()
    for number, datatype, name, fill, frame, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{NOTES[0]}/{NOTES[1]}@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # the cell and its notes on a frame as tall as the cell and its title, at most WIDTH pixels wide
    frame = db.DBox(box.left - 1.0, box.bottom - 5.0, box.right + 32.0, box.top + 2.0)
    height = min(HEIGHT, int(round(WIDTH * frame.height() / frame.width())))
    width = int(round(height * frame.width() / frame.height()))
    view.zoom_box(frame)
    view.save_image_with_options(target, width, height, 0, 0, 0, frame, False)
    tag_png(target, "doc/plot_layout.py from " + source)


if __name__ == "__main__":
    main()
