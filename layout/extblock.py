"""Add the resistor markers that Magic leaves out of its GDS."""

import sys

import klayout.db as db

GROW_UM = 0.18
# Segments of one resistor cell closer than this share one marker (EXTB.b)
GAP_UM = 0.31

EXTBLOCK = (111, 0)
NSD = (7, 0)

# Markers for each kind of poly resistor
MARKERS = {
    "rppd": (EXTBLOCK,),
    # Without nSD over its poly, Magic reads an rhigh back as rppd
    "rhigh": (EXTBLOCK, NSD),
}


def mark(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    counts = dict.fromkeys(MARKERS, 0)
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(GAP_UM / 2 / layout.dbu))
    for cell in layout.each_cell():
        kind = next((kind for kind in MARKERS if cell.name.startswith(kind)), None)
        if kind is None:
            continue
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        marker = region.merged().sized(grow).sized(close).sized(-close)
        for layer, datatype in MARKERS[kind]:
            cell.shapes(layout.layer(layer, datatype)).insert(marker)
        counts[kind] += 1
    layout.write(path)
    print(f"layout: markers added to {counts['rppd']} rppd and {counts['rhigh']} rhigh cells of {path}")


if __name__ == "__main__":
    for path in sys.argv[1:]:
        mark(path)
