import sys

import pya

sys.dont_write_bytecode = True

# The design's spiral as its metals alone: TopMetal2, TopMetal1 and TopVia2 of the inductor2 PCell,
# without the fill-block layers that Magic reads as obstructions.
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("spiral")
pcell = layout.create_cell("inductor2", "SG13_dev", {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": int(turns)})
if pcell is None:
    print("spiral_metals.py: no inductor2 PCell; set KLAYOUT_PATH", file=sys.stderr)
    sys.exit(1)
for layer in ((134, 0), (126, 0), (133, 0)):
    index = layout.layer(*layer)
    top.shapes(index).insert(pya.Region(pcell.begin_shapes_rec(index)))
layout.delete_cell(pcell.cell_index())
layout.write(out)
