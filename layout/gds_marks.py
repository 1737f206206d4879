"""Add the EXTBlock layer (111/0) that Magic leaves out over rppd resistors.

The kit's DRC and LVS decks only see an rppd where EXTBlock covers its body,
and Rppd.d asks for 0.18 um of it around the resistor's poly.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
RES = (24, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

ENCLOSURE_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    index = {name: layout.layer(*name) for name in
             (GATPOLY, NSD, PSD, RES, SALBLOCK, EXTBLOCK, POLYRES)}
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    added = 0

    for cell in layout.each_cell():
        def region(name):
            return db.Region(cell.shapes(index[name]))

        # rppd body: PolyRes over pSD and SalBlock, without nSD or RES
        bodies = region(POLYRES) & region(PSD) & region(SALBLOCK)
        bodies -= region(NSD)
        bodies -= region(RES)
        if bodies.is_empty():
            continue

        # heads and body as one shape, so the block also covers the body
        resistors = (region(GATPOLY).interacting(bodies) + bodies).merged()
        marks = (resistors.sized(grow) + region(EXTBLOCK)).merged()
        cell.shapes(index[EXTBLOCK]).clear()
        cell.shapes(index[EXTBLOCK]).insert(marks)
        added += bodies.count()

    layout.write(target)
    print(f"gds_marks: EXTBlock over {added} rppd bodies in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_marks.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
