import json
import os
import sys
import time

import pya

# no bytecode cache beside the sources
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias
import buffer
import core
import decoupling
import feedback
import load
from records import SizesError, field


DRAWERS = {
    "lna_core": core.draw, "lna_feedback": feedback.draw, "lna_load": load.draw, "lna_buffer": buffer.draw,
    "lna_decoupling": decoupling.draw, "lna_bias": bias.draw,
}


def main(sizes_path, out_dir):
    started = time.time()
    if not sizes_path or not out_dir:
        raise SizesError("give -rd sizes=PATH/sizes.json -rd out=FOLDER")
    if not os.path.isfile(sizes_path):
        raise SizesError(f"sizes.json not found: {sizes_path}")
    try:
        with open(sizes_path) as handle:
            sizes_data = json.load(handle)
    except json.JSONDecodeError as error:
        raise SizesError(f"{sizes_path} is not JSON: {error}")
    cells = field(sizes_data, "cells", "the top level", dict)
    known = [name for name in DRAWERS if name in cells]
    if not known:
        raise SizesError(f"{sizes_path} holds none of the cells {', '.join(DRAWERS)}")
    # draw every cell before writing any, so that a bad entry leaves no partial set behind
    drawn = []
    for name in known:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top, report = DRAWERS[name](layout, cells[name])
        # keep only the top cell and what it calls; PCell variants made while sizing rows are dropped
        for other in list(layout.each_cell()):
            if other.cell_index() != top.cell_index() and other.cell_index() not in top.called_cells():
                layout.delete_cell(other.cell_index())
        drawn.append((name, layout, report))
    os.makedirs(out_dir, exist_ok=True)
    for name, layout, report in drawn:
        path = os.path.join(out_dir, f"{name}.gds")
        layout.write(path)
        x0, y0, x1, y1 = report["bbox"]
        print(f"{name}: {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2"
              + "".join(f", {k} {v}" for k, v in report.items() if k != "bbox"))
    print(f"done in {time.time() - started:.1f} s")


if __name__ == "__main__":
    try:
        main(globals().get("sizes"), globals().get("out"))
    except (SizesError, RuntimeError) as error:
        print(f"lna_uwb.py: {error}", file=sys.stderr)
        sys.exit(1)
