# ============================================================================
# kit_marks.py    layers Magic leaves out for the kit's decks
# ============================================================================

"""Adds to a GDS written by Magic the marks that the kit's KLayout decks need
to know two of its devices:

- rhigh: EXTBlock (111/0) and nSD (7/0), drawn on the cell's pSD as the kit
  draws them.
- isolbox: Recog.diode (99/31) over each nBuLay (32/0) and its n-well ring,
  and the text 'isolbox' (63/0) on the ring, in the top cell.

Usage: $PYTHON_EXE layout/kit_marks.py GDS
"""

import sys

import klayout.db as db

PSD = (14, 0)
RHIGH_MARKS = [(111, 0), (7, 0)]
NBULAY = (32, 0)
NWELL = (31, 0)
RECOG_DIODE = (99, 31)
TEXT = (63, 0)


def mark_rhigh(layout):
    psd = layout.find_layer(*PSD)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            sys.exit(f"kit_marks.py: {cell.name} holds no pSD")
        region = db.Region(cell.shapes(psd))
        for layer in RHIGH_MARKS:
            cell.shapes(layout.layer(*layer)).insert(region)
        count += 1
    return count


# The mark covers the buried layer and the ring of n-well around it, out to
# the ring's outer edge, which sets the isolbox's l and w.
def mark_isolbox(layout):
    top = layout.top_cell()
    buried = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    boxes = []
    for polygon in buried.each():
        ring = wells.interacting(db.Region(polygon))
        if ring.count() != 1:
            sys.exit(f"kit_marks.py: the nBuLay at {polygon.bbox()} meets {ring.count()} n-wells, not one ring")
        outer = ring.bbox()
        top.shapes(layout.layer(*RECOG_DIODE)).insert(outer)
        label = db.Text("isolbox", db.Trans(db.Vector(outer.center().x, (outer.bottom + polygon.bbox().bottom) // 2)))
        top.shapes(layout.layer(*TEXT)).insert(label)
        boxes.append(outer)
    return boxes


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: kit_marks.py GDS")
    layout = db.Layout()
    layout.read(sys.argv[1])
    count = mark_rhigh(layout)
    boxes = mark_isolbox(layout)
    layout.write(sys.argv[1])
    print(f"kit_marks.py: marked {count} rhigh cells and {len(boxes)} isolboxes")
    for box in boxes:
        print(f"  isolbox l={box.width() * layout.dbu:.3f}u w={box.height() * layout.dbu:.3f}u at "
              f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")


if __name__ == "__main__":
    main()
