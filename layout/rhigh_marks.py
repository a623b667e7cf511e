# ============================================================================
# rhigh_marks.py    EXTBlock and nSD on Magic's rhigh cells
# ============================================================================

"""Magic writes its rhigh cells with pSD but without the EXTBlock (111/0) and
nSD (7/0) that make them a device for the kit's decks. Both are drawn here
on the pSD shape of each rhigh cell, as the kit draws them.

Usage: $PYTHON_EXE layout/rhigh_marks.py GDS
"""

import sys

import klayout.db as db

PSD = (14, 0)
ADDED = [(111, 0), (7, 0)]


def mark_rhigh(layout):
    psd = layout.find_layer(*PSD)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            sys.exit(f"rhigh_marks.py: {cell.name} holds no pSD")
        region = db.Region(cell.shapes(psd))
        for layer in ADDED:
            cell.shapes(layout.layer(*layer)).insert(region)
        count += 1
    return count


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_marks.py GDS")
    layout = db.Layout()
    layout.read(sys.argv[1])
    count = mark_rhigh(layout)
    layout.write(sys.argv[1])
    print(f"rhigh_marks.py: marked {count} rhigh cells")


if __name__ == "__main__":
    main()
