# ---------------------------------------------------------------------------
# finish_gds.py : add the rhigh implant layers that Magic leaves out
# ---------------------------------------------------------------------------
"""Copy each rhigh cell's pSD onto nSD (7/0) and EXTBlock (111/0), and each
rppd cell's onto EXTBlock.

Magic writes the kit's poly resistors without these layers, and without
EXTBlock the extractor sees no resistor.
"""
import sys

import klayout.db as db

PSD = (14, 0)
ADDED = {"rhigh_": [(7, 0), (111, 0)], "rppd_": [(111, 0)]}


def finish(source, target, top):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    resistors = 0
    for cell in layout.each_cell():
        kind = next((prefix for prefix in ADDED if cell.name.startswith(prefix)), None)
        if kind is None:
            continue
        shapes = db.Region(cell.shapes(psd))
        if shapes.is_empty():
            raise SystemExit(f"{cell.name} has no pSD to copy")
        for layer in ADDED[kind]:
            cell.shapes(layout.layer(*layer)).insert(shapes)
        resistors += 1
    if not layout.has_cell(top):
        raise SystemExit(f"{source} has no cell {top}")
    if resistors == 0:
        raise SystemExit(f"{source} holds no poly resistor cell")
    layout.write(target)
    print(f"{target}: implant layers added to {resistors} resistor cells")


if __name__ == "__main__":
    finish(*sys.argv[1:4])
