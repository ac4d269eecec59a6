"""Layout pictures for the datasheet."""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (64, 20): ("nwell", 0xC8C8C8),
    (65, 20): ("diff", 0x3CB043),
    (66, 20): ("poly", 0xD03030),
    (67, 20): ("li1", 0x8050C0),
    (68, 20): ("met1", 0x3070E0),
    (69, 20): ("met2", 0xE09030),
    (70, 20): ("met3", 0x30B0B0),
    (71, 20): ("met4", 0xB0B030),
    (89, 44): ("capm", 0xE060A0),
}


def label(png, text):
    # name the generator and its source in a tEXt chunk after IHDR
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"Software\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = 8 + 25
    with open(png, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), (name, color) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    label(png, f"scripts/layout_png.py from {gds}")
    print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes, from {gds}")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png [width]")
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 600
    render(sys.argv[1], sys.argv[2], width)


if __name__ == "__main__":
    main()
