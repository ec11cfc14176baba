import os

import pya


class LayoutError(Exception):
    pass


def read_top(path):
    """Read a GDS file and return its layout and its one top cell."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path} not found")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]
