"""Add the EXTBlock marker (111/0) that Magic leaves out of its rppd cells."""

import sys

import klayout.db as db

GROW_UM = 0.18
# Segments of one rppd cell closer than this share one marker (EXTB.b)
GAP_UM = 0.31


def mark(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    marker = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        grow = int(round(GROW_UM / layout.dbu))
        close = int(round(GAP_UM / 2 / layout.dbu))
        cell.shapes(marker).insert(region.merged().sized(grow).sized(close).sized(-close))
        count += 1
    layout.write(path)
    print(f"layout: EXTBlock added to {count} rppd cells of {path}")


if __name__ == "__main__":
    for path in sys.argv[1:]:
        mark(path)
