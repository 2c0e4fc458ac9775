"""Add EXTBlock (111/0) over every rppd of a GDS that Magic wrote, as the kit's cifout rule would."""
import sys

import klayout.db as db

POLY = (5, 0)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)


def main(src, dst):
    layout = db.Layout()
    layout.read(src)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*HEATRES)))
    if bodies.is_empty():
        sys.exit('no resistor body (52/0) in ' + src)
    # the whole poly of each resistor, grown by 0.18 um, then merged across neighbours
    block = (poly.merged().interacting(bodies) + bodies).merged().sized(int(round(0.18 / layout.dbu)))
    block = block.sized(int(round(0.155 / layout.dbu))).sized(-int(round(0.155 / layout.dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(dst)
    print('%s: %d EXTBlock shapes over %d resistor bodies' % (dst, block.count(), bodies.count()))


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
