"""Plot of the drawn da_core."""

import argparse
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# Layers drawn, as (layer, datatype, colour, filled)
# The MIM plates and their metals are drawn as outlines so that the cells under them show.
LAYERS = [
    (89, 44, 0xc02080, False),
    (71, 20, 0x907050, False),
    (70, 20, 0x30a0a0, False),
    (69, 20, 0xe0a030, True),
    (68, 20, 0x3070e0, True),
    (67, 20, 0x8a6fd0, True),
    (66, 20, 0xd03030, True),
    (65, 20, 0x2e8b57, True),
    (64, 20, 0x8fbc8f, True),
]
MIM = (89, 44)


def mim_areas(layout, top):
    """Return the area of every MIM plate, largest first, in um2."""
    index = layout.find_layer(*MIM)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index)).merged()
    return sorted((polygon.area() * layout.dbu ** 2 for polygon in region.each()), reverse=True)


def tag_png(path, text):
    """Add a Software text chunk after the PNG header."""
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Software\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    # Read the layout
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cellview = view.cellview(view.load_layout(args.gds))
    layout = cellview.layout()
    top = layout.top_cell()
    if top.name != "da_core":
        sys.exit(f"plot_layout: top cell is {top.name}, not da_core")

    # Report the capacitors and the core
    areas = mim_areas(layout, top)
    for number, area in enumerate(areas, 1):
        print(f"MIM plate {number:2d}  {area:8.1f} um2")
    print(f"MIM total {sum(areas):.0f} um2 in {len(areas)} plates")
    box = top.dbbox()
    print(f"core {box.width():.2f} x {box.height():.2f} um  {box.width() * box.height():.0f} um2")

    # Draw the layers
    view.clear_layers()
    for layer, datatype, colour, filled in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if filled else 1
        node.width = 1 if filled else 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.png, args.pixels, args.pixels)
    tag_png(args.png, "layout/plot_layout.py (make layout-plot) with KLayout")
    print(f"plot_layout: wrote {args.png}")


if __name__ == "__main__":
    main()
