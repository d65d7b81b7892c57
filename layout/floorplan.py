# Floorplan side file

import math
from collections import namedtuple

Block = namedtuple("Block", "name x0 y0 x1 y1")


class FloorplanError(Exception):
    """A floorplan file that is missing or cannot be read."""


def read_floorplan(path):
    """Return the blocks of a floorplan file, in file order, in um of the top cell.

    Every line other than a comment or a blank line reads `block NAME X0 Y0 X1 Y1`. The name
    can hold spaces, so it is whatever lies between the keyword and the last four fields.
    Braces or double quotes around the whole name are dropped, because a Tcl list puts braces
    around a name with spaces.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise FloorplanError(f"{path}: no floorplan file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FloorplanError(f"{path}: cannot read the floorplan ({error})") from None

    blocks = []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        # Check the shape of the line
        if fields[0] != "block":
            raise FloorplanError(f"{where}: expected 'block NAME X0 Y0 X1 Y1', got {line.strip()!r}")
        if len(fields) < 6:
            raise FloorplanError(f"{where}: {len(fields)} fields, expected at least 6 "
                                 f"('block NAME X0 Y0 X1 Y1'), in {line.strip()!r}")

        # Read the corners
        corners = []
        for field in fields[-4:]:
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FloorplanError(f"{where}: {field!r} is not a coordinate in um, in {line.strip()!r}")
            corners.append(value)
        x0, y0, x1, y1 = corners
        name = " ".join(fields[1:-4])
        if len(name) > 2 and (name[0], name[-1]) in (("{", "}"), ('"', '"')):
            name = name[1:-1].strip()
        if x1 <= x0 or y1 <= y0:
            raise FloorplanError(f"{where}: block {name!r} needs X0 < X1 and Y0 < Y1, "
                                 f"got {x0:g} {y0:g} {x1:g} {y1:g}")
        blocks.append(Block(name, x0, y0, x1, y1))
    return blocks
