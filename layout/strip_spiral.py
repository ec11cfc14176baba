import os
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gds import LayoutError, read_top

# the inductor2 PCell's IND marker, lead pins and their names
MARKER = (27, 0)
PIN = (126, 2)
PIN_TEXT = (27, 25)


class StripError(Exception):
    pass


def pins_of(layout, cell, trans):
    """The centres of the PCell's LA and LB lead pins, in the top cell's um."""
    texts = []
    for shape in cell.shapes(layout.layer(*PIN_TEXT)).each():
        if shape.is_text():
            texts.append((shape.text_string.upper(), trans * pya.DPoint(shape.text_dpos.x, shape.text_dpos.y)))
    pins = {}
    for shape in cell.shapes(layout.layer(*PIN)).each():
        box = shape.dbbox().transformed(trans)
        names = [name for name, point in texts if box.contains(point)]
        if len(names) != 1:
            raise StripError(f"an inductor2 lead pin at {box} carries the names {names}")
        pins[names[0]] = box.center()
    if sorted(pins) != ["LA", "LB"]:
        raise StripError(f"an inductor2 has the lead pins {sorted(pins)}, not LA and LB")
    return pins


def main():
    for key in ("gds", "out", "inductors"):
        if not globals().get(key):
            raise StripError("give -rd gds=CELL.gds -rd out=STRIPPED.gds -rd inductors=LIST")
    layout, top = read_top(gds)

    # Every inductor2 instance goes, with all of its shapes: the spiral, its underpass and vias, its
    # markers and fill blocks. Magic would read the winding as one wire from LA to LB, and the model
    # that the extraction puts back carries the winding's series and shunt elements.
    lines = []
    for instance in list(top.each_inst()):
        cell = layout.cell(instance.cell_index)
        if cell.is_pcell_variant() and cell.pcell_declaration().name() == "inductor2":
            parameters = cell.pcell_parameters_by_name()
            trans = instance.dcplx_trans
            pins = pins_of(layout, cell, trans)
            marker = pya.Region(cell.begin_shapes_rec(layout.layer(*MARKER))).bbox().to_dtype(layout.dbu)
            if marker.empty():
                raise StripError(f"an inductor2 in {top.name} has no IND marker")
            geometry = " ".join(f"{key} {float(str(parameters[key]).rstrip('u')):g}" for key in ("w", "s", "d"))
            lines.append(f"inductor2 la {pins['LA'].x:.4f} {pins['LA'].y:.4f} lb {pins['LB'].x:.4f} {pins['LB'].y:.4f} "
                         f"{geometry} nr_r {int(parameters['nr_r'])}")
            instance.delete()
        elif cell.name.startswith("inductor2"):
            raise StripError(f"{gds}: cell {cell.name} is no inductor2 PCell that KLayout can read back; set KLAYOUT_PATH")
        elif any(layout.cell(index).name.startswith("inductor2") for index in cell.called_cells()):
            raise StripError(f"{gds}: an inductor2 lies below {cell.name}; only one in the top cell is stripped")

    layout.write(out)
    with open(inductors, "w") as handle:
        handle.write("".join(line + "\n" for line in lines))
    print(f"{out}: {top.name}, {len(lines)} inductor2 removed")


try:
    main()
except (StripError, LayoutError) as error:
    print(f"strip_spiral.py: {error}", file=sys.stderr)
    sys.exit(1)
