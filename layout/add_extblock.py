"""Add the EXTBlock marker that Magic leaves out of its rppd cells."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            sys.exit(f"{path}: {cell.name} has no pSD to mark")
        cell.shapes(extblock).insert(implant.bbox())
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
