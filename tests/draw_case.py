"""Draw a rule case into a GDS"""

import sys

import klayout.db as db


def main(shapes, gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, line in enumerate(open(shapes), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        layer, datatype = (int(part) for part in words[0].split("/"))
        x1, y1, x2, y2 = (float(word) for word in words[1:5])
        box = db.DBox(x1, y1, x2, y2)
        top.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(gds)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
