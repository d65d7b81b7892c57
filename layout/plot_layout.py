"""Plot of the drawn da_core."""

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from floorplan import FloorplanError, read_floorplan

# Layers drawn, as (layer, datatype, colour, filled)
# The MIM plates, their metals and metal5 are drawn as outlines so that the cells under them show.
LAYERS = [
    (72, 20, 0xe06000, False),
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
FLOORPLAN = "da_core_floorplan.txt"

# Distance in um within which a port belongs to a side of the core
EDGE = 1.0

# Scale bar lengths in um, of which the longest up to a fifth of the core width is drawn
SCALE_LENGTHS = (10, 20, 50, 100, 200, 500)

# Annotation layers, as (layer, colour, filled, line style), drawn over the layout in this order
# The numbers are unused in SKY130 and exist only in the plot's copy of the layout. KLayout
# marks every text origin with a dot in its layer's frame colour, so the text layer is white
# and the glyphs take the view's text colour.
NOTES = {
    "block": (1000, 0x1a3a8a, False, 2),
    "halo": (1001, 0xffffff, True, 0),
    "marker": (1002, 0xc00000, True, 0),
    "scale": (1003, 0x000000, True, 0),
    "text": (1004, 0xffffff, True, 0),
}

# Image sizes in pixels
# KLayout's default font is a fixed bitmap of 8 px a character and 12 px a line.
ADVANCE = 8
LINE = 12
MARKER = 5
MARGIN = 8
TITLE_BAND = 24
SCALE_BAND = 24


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


def port_labels(layout, top):
    """Return (name, x, y) in um of every text of the top cell, one for each place.

    A port labelled in several places, as VSS is, is marked at each of them.
    """
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found.add((text.string, round(text.x, 3), round(text.y, 3)))
    return sorted(found)


def spread(centres, sizes, low, high, gap):
    """Return label centres along one edge that keep their order, do not overlap and stay in [low, high].

    Crowded labels are packed into a cluster, which sits where its labels come closest to
    their own centres in the least-squares sense.
    """
    clusters = []
    for index in sorted(range(len(centres)), key=lambda index: centres[index]):
        clusters.append({"members": [index]})
        while True:
            cluster = clusters[-1]
            offsets, length = [], -gap
            for member in cluster["members"]:
                length += gap
                offsets.append(length + sizes[member] / 2)
                length += sizes[member]
            start = sum(centres[member] - offset
                        for member, offset in zip(cluster["members"], offsets)) / len(offsets)
            start = max(low, min(start, high - length))
            cluster.update(start=start, end=start + length, offsets=offsets)
            if len(clusters) < 2 or clusters[-2]["end"] + gap <= start:
                break
            clusters[-2]["members"] += cluster["members"]
            clusters.pop()

    placed = [0.0] * len(centres)
    for cluster in clusters:
        for member, offset in zip(cluster["members"], cluster["offsets"]):
            placed[member] = cluster["start"] + offset
    return placed


class Canvas:
    """Annotations in um, added to their own layers of the plotted layout."""

    def __init__(self, layout, top, scale):
        self.top = top
        self.scale = scale
        self.layers = {key: layout.layer(number, 0) for key, (number, *_) in NOTES.items()}
        self.taken = []

    def pixels(self, count):
        return count * self.scale

    def width(self, string):
        return self.pixels(ADVANCE * len(string))

    def halo(self, string, left, middle):
        return db.DBox(left, middle - self.pixels(LINE / 2 + 1),
                       left + self.width(string) + self.pixels(2), middle + self.pixels(LINE / 2 + 2))

    def free(self, box):
        return not any(box.overlaps(other) for other in self.taken)

    def text(self, string, left, middle, halo=True):
        """Write a string from its left end, centred on a height, over a white halo."""
        text = db.DText(string, db.DTrans(db.DVector(left, middle)), self.pixels(LINE), 0)
        text.halign = db.HAlign.HAlignLeft
        text.valign = db.VAlign.VAlignCenter
        self.top.shapes(self.layers["text"]).insert(text)
        box = self.halo(string, left, middle)
        self.taken.append(box)
        if halo:
            self.top.shapes(self.layers["halo"]).insert(box)

    def box(self, key, x0, y0, x1, y1):
        self.top.shapes(self.layers[key]).insert(db.DBox(x0, y0, x1, y1))

    def line(self, key, start, end):
        self.top.shapes(self.layers[key]).insert(
            db.DPath([db.DPoint(*start), db.DPoint(*end)], self.pixels(1)))


def draw_ports(canvas, core, ports, east_limit):
    """Mark every port and write its name beside it, spreading names that would collide.

    Names are written inside the core, except those of the south side, which go into the band
    under the core and stay west of east_limit.
    """
    half = canvas.pixels(MARKER) / 2
    standoff = canvas.pixels(MARKER + 4)
    line = canvas.pixels(LINE)
    edges = {"west": [], "east": [], "south": [], "north": [], "inside": []}
    for name, x, y in ports:
        if x - core.left < EDGE:
            edges["west"].append((name, x, y))
        elif core.right - x < EDGE:
            edges["east"].append((name, x, y))
        elif y - core.bottom < EDGE:
            edges["south"].append((name, x, y))
        elif core.top - y < EDGE:
            edges["north"].append((name, x, y))
        else:
            edges["inside"].append((name, x, y))

    for edge, members in edges.items():
        widths = [canvas.width(name) for name, _, _ in members]

        # Place the names as (left, middle, leader end)
        places = []
        if edge in ("west", "east"):
            rows = spread([y for _, _, y in members], [line] * len(members),
                          core.bottom, core.top, canvas.pixels(2))
            for (_, x, _), width, row in zip(members, widths, rows):
                if edge == "west":
                    places.append((x + standoff, row, (x + standoff, row)))
                else:
                    places.append((x - standoff - width, row, (x - standoff, row)))
        elif edge in ("south", "north"):
            east = east_limit if edge == "south" else core.right
            columns = spread([x for _, x, _ in members], widths, core.left, east, canvas.pixels(ADVANCE))
            for (name, _, y), width, column in zip(members, widths, columns):
                middle = y - standoff - line / 2
                # Step a north name down past the names of the east and west edges
                while edge == "north" and not canvas.free(canvas.halo(name, column - width / 2, middle)):
                    middle -= line
                places.append((column - width / 2, middle, (column, middle + line / 2)))
        else:
            for (_, x, y), width in zip(members, widths):
                left = x + standoff if x + standoff + width < core.right else x - standoff - width
                places.append((left, y, (x, y)))

        # Draw the markers, leaders and names
        for (name, x, y), (left, middle, end) in zip(members, places):
            canvas.line("marker", (x, y), end)
            canvas.box("marker", x - half, y - half, x + half, y + half)
            canvas.taken.append(db.DBox(x - half, y - half, x + half, y + half))
            canvas.text(name, left, middle)
            print(f"port {name:5s} {x:7.2f} {y:7.2f} um  {edge}")


def draw_blocks(canvas, blocks, core):
    """Outline every block and write its name in the first corner of it that no other name takes.

    A block whose corners are all taken gets its name halfway up.
    """
    inset = canvas.pixels(4)
    line = canvas.pixels(LINE)
    for block in blocks:
        canvas.box("block", block.x0, block.y0, block.x1, block.y1)

        # Try the corners from north west, and centre a name that does not fit the block
        width = canvas.width(block.name)
        lefts = [block.x0 + inset, block.x1 - inset - width]
        if width + 2 * inset > block.x1 - block.x0:
            # Keep a centred name inside the core, since a narrow block can sit on its edge
            lefts = [min(max((block.x0 + block.x1 - width) / 2, core.left), core.right - width)]
        middles = [block.y1 - inset - line / 2, block.y0 + inset + line / 2, (block.y0 + block.y1) / 2]
        if line + 2 * inset > block.y1 - block.y0:
            middles = [(block.y0 + block.y1) / 2]
        corners = [(left, middle) for middle in middles for left in lefts]
        left, middle = next((corner for corner in corners if canvas.free(canvas.halo(block.name, *corner))),
                            corners[0])
        canvas.text(block.name, left, middle)
        print(f"block {block.name:14s} {block.x0:7.2f} {block.y0:7.2f} {block.x1:7.2f} {block.y1:7.2f} um")


def draw_frame(canvas, core, picture):
    """Write the core size over the core and draw a scale bar under it, and return the bar's west end."""
    width, height = core.width(), core.height()
    title = f"da_core   {width:.2f} × {height:.2f} µm   {width * height:,.0f} µm²"
    canvas.text(title, core.left, picture.top - canvas.pixels(MARGIN + LINE / 2), halo=False)

    # Draw the scale bar
    length = max(value for value in SCALE_LENGTHS if value <= max(width / 5, SCALE_LENGTHS[0]))
    middle = picture.bottom + canvas.pixels(MARGIN + LINE / 2)
    bar, tick = canvas.pixels(1.5), canvas.pixels(5)
    right = core.right
    canvas.box("scale", right - length, middle - bar, right, middle + bar)
    canvas.box("scale", right - length - bar, middle - tick, right - length + bar, middle + tick)
    canvas.box("scale", right - bar, middle - tick, right + bar, middle + tick)
    label = f"{length} µm"
    west = right - length - canvas.pixels(ADVANCE) - canvas.width(label)
    canvas.text(label, west, middle, halo=False)
    print(f"scale bar {length} um")
    return west


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=800, help="image width")
    parser.add_argument("--no-floorplan", action="store_true",
                        help=f"leave out the blocks of {FLOORPLAN} beside the GDS")
    args = parser.parse_args()

    # Read the floorplan
    blocks = []
    if not args.no_floorplan:
        floorplan = Path(args.gds).parent / FLOORPLAN
        print(f"plot_layout: reading {floorplan}")
        try:
            blocks = read_floorplan(floorplan)
        except FloorplanError as error:
            sys.exit(f"plot_layout: {error}")
        if not blocks:
            sys.exit(f"plot_layout: {floorplan} has no blocks")

    # Read the layout
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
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
    core = top.dbbox()
    print(f"core {core.width():.2f} x {core.height():.2f} um  {core.width() * core.height():.0f} um2")

    # Check the blocks and ports against the core
    for block in blocks:
        if (block.x0 < core.left - EDGE or block.y0 < core.bottom - EDGE
                or block.x1 > core.right + EDGE or block.y1 > core.top + EDGE):
            sys.exit(f"plot_layout: block {block.name!r} ({block.x0:g} {block.y0:g} {block.x1:g} "
                     f"{block.y1:g} um) lies outside the core ({core.left:g} {core.bottom:g} {core.right:g} {core.top:g} um)")
    ports = port_labels(layout, top)
    if not ports:
        sys.exit(f"plot_layout: {args.gds} has no port labels in da_core")

    # Frame the picture with a band for the title above and one for the scale bar below
    scale = (core.width() + 2) / (args.pixels - 2 * MARGIN)
    side = 1 + MARGIN * scale
    picture = db.DBox(core.left - side, core.bottom - side - SCALE_BAND * scale,
                      core.right + side, core.top + side + TITLE_BAND * scale)
    height = round(picture.height() / scale)

    # Annotate
    canvas = Canvas(layout, top, scale)
    scale_west = draw_frame(canvas, core, picture)
    draw_ports(canvas, core, ports, scale_west - canvas.pixels(2 * ADVANCE))
    draw_blocks(canvas, blocks, core)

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
    for layer, colour, filled, style in NOTES.values():
        node = lay.LayerProperties()
        node.source = f"{layer}/0@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if filled else 1
        node.line_style = style
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(picture)
    view.save_image(args.png, args.pixels, height)
    tag_png(args.png, "layout/plot_layout.py (make layout-plot) with KLayout")
    print(f"plot_layout: wrote {args.png}, {args.pixels} x {height} px")


if __name__ == "__main__":
    main()
