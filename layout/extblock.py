"""Adds the EXTBlock marker (111/0) over every rppd that Magic wrote, which it leaves out."""
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    marker = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd") or psd is None:
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            continue
        cell.shapes(marker).insert(region.merged())
        marked += 1
    if marked == 0:
        sys.exit(f"extblock: no rppd cell with pSD in {path}")
    layout.write(path)
    print(f"extblock: marked {marked} rppd cell(s) in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
