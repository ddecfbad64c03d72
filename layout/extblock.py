"""Add EXTBlock (111/0) over each rppd in a GDS written by Magic, which leaves that layer out.

In each cell that holds a PolyRes body, EXTBlock covers the body, the poly heads
that touch it and the SalBlock over it, grown by the 0.18 um by which the kit's
own rppd cell draws EXTBlock beyond its pSD; gaps under the EXTBlock spacing are
closed, also between cells. Magic's guard ring and its contacts stay outside. A GDS with no rppd is
refused, since the cell that this builds has them.
Usage: python3 layout/extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

POLY, POLYRES, SALBLOCK, EXTBLOCK = (5, 0), (128, 0), (28, 0), (111, 0)
GROW = 180  # nm, the pSD enclosure the kit's rppd cell gives its EXTBlock
CLOSE = 160  # nm, closes gaps under the 0.31 um EXTBlock space (EXTB.b) between segments


def main(src, dst):
    ly = db.Layout()
    ly.read(src)
    poly = ly.find_layer(*POLY)
    res = ly.find_layer(*POLYRES)
    sal = ly.find_layer(*SALBLOCK)
    ext = ly.layer(*EXTBLOCK)
    added = 0
    for cell in ly.each_cell():
        if res is None:
            break
        body = db.Region(cell.shapes(res))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body) if poly is not None else db.Region()
        block = db.Region(cell.shapes(sal)) if sal is not None else db.Region()
        cover = (body + heads + block).merged().sized(GROW).sized(CLOSE).sized(-CLOSE)
        cell.shapes(ext).insert(cover.merged())
        added += 1
    if not added:
        sys.exit(f"extblock: {src} holds no rppd (PolyRes 128/0), so nothing was added")
    # parts of one resistor array are cells of their own: close the gaps between them too
    top = ly.top_cell()
    drawn = db.Region(top.begin_shapes_rec(ext)).merged()
    top.shapes(ext).insert((drawn.sized(CLOSE).sized(-CLOSE) - drawn).merged())
    ly.write(dst)
    print(f"extblock: EXTBlock added in {added} cells")


if __name__ == "__main__":
    main(*sys.argv[1:3])
