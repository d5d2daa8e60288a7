"""Resistor marker layers that Magic leaves out of its GDS"""

import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mark(path, kind):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"{path} has {len(tops)} top cells", file=sys.stderr)
        return 1
    top = tops[0]
    index = layout.find_layer(*POLYRES)
    if index is None:
        print(f"{path} has no resistor body", file=sys.stderr)
        return 1
    bodies = db.Region(top.begin_shapes_rec(index)).merged()
    scale = 1 / layout.dbu

    # the kit's PCells cover the body and both heads, as here; gaps under
    # the 0.31 um marker space between array units are closed
    close = int(0.16 * scale)
    extblock = bodies.sized(int(0.2 * scale), int(0.61 * scale), 2).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    if kind == "rhigh":
        nsd = bodies.sized(int(0.18 * scale), int(0.61 * scale), 2).sized(close).sized(-close)
        top.shapes(layout.layer(*NSD)).insert(nsd)
    layout.write(path)
    print(f"{path}: marked {bodies.count()} {kind} bodies", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("kind", choices=("rhigh", "rppd"))
    args = parser.parse_args()
    return mark(args.gds, args.kind)


if __name__ == "__main__":
    sys.exit(main())
