import math

import pya

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
    "NWell": 31, "MIM": 36, "EXTBlock": 111, "prBoundary": 189,
    }
TEXT = 25
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# kit rules that the drawing code leans on (um)
CONT = 0.16
CONT_POLY_ENCLOSURE = 0.07
GATE_ENDCAP = 0.18
ACTIV_SPACE = 0.21
VIA = 0.19
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29
VIA_ENDCAP = 0.05
TOP_VIA = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_METAL5_ENCLOSURE = 0.1
TOP_VIA_TOP_METAL_ENCLOSURE = 0.42


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{snap(value):g}u"


class Canvas:
    """A cell and its layout, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("library SG13_dev is missing: set KLAYOUT_PATH to the kit's klayout folder")
        self.pcells = {}

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(name)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def label(self, name, x, y, text):
        self.cell.shapes(self.layer(name, TEXT)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} of SG13_dev could not be made with {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, pcell, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def shapes_of(self, pcell, name, trans=None):
        boxes = []
        for shape in pcell.shapes(self.layer(name)).each():
            if shape.is_text():
                continue
            box = shape.dbbox()
            if trans is not None:
                box = box.transformed(trans)
            boxes.append((snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)))
        return sorted(boxes)


def via_count(length, space=VIA_SPACE, margin=VIA_ENDCAP):
    return max(0, int(math.floor((length - 2 * margin + space) / (VIA + space) + 1e-6)))


def vias(canvas, cut, x0, y0, x1, y1, margin=VIA_ENDCAP):
    """Fill a box with a centred array of one via layer; returns the count."""
    nx = via_count(x1 - x0, margin=margin)
    ny = via_count(y1 - y0, margin=margin)
    space = VIA_SPACE
    if nx > 3 and ny > 3:
        space = VIA_ARRAY_SPACE
        nx = via_count(x1 - x0, space, margin)
        ny = via_count(y1 - y0, space, margin)
    if nx == 0 or ny == 0:
        raise RuntimeError(f"no room for {cut} in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    pitch = VIA + space
    sx = snap(x0 + (x1 - x0 - (nx * VIA + (nx - 1) * space)) / 2)
    sy = snap(y0 + (y1 - y0 - (ny * VIA + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            canvas.box(cut, sx + i * pitch, sy + j * pitch, sx + i * pitch + VIA, sy + j * pitch + VIA)
    return nx * ny


def strap(canvas, bottom, top, x0, y0, x1, y1, margin=VIA_ENDCAP):
    """Metal from bottom to top over one box, with via arrays between each pair; returns the count of
    each cut."""
    low, high = METALS.index(bottom), METALS.index(top)
    counts = {}
    for index in range(low, high + 1):
        canvas.box(METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        cut = CUTS[(METALS[index], METALS[index + 1])]
        counts[cut] = vias(canvas, cut, x0, y0, x1, y1, margin)
    return counts


def top_vias(canvas, metal5, top_metal):
    """TopVia1 in the overlap of a Metal5 box and a TopMetal1 box, held off both edges; returns the count."""
    x0 = max(metal5[0] + TOP_VIA_METAL5_ENCLOSURE, top_metal[0] + TOP_VIA_TOP_METAL_ENCLOSURE)
    y0 = max(metal5[1] + TOP_VIA_METAL5_ENCLOSURE, top_metal[1] + TOP_VIA_TOP_METAL_ENCLOSURE)
    x1 = min(metal5[2] - TOP_VIA_METAL5_ENCLOSURE, top_metal[2] - TOP_VIA_TOP_METAL_ENCLOSURE)
    y1 = min(metal5[3] - TOP_VIA_METAL5_ENCLOSURE, top_metal[3] - TOP_VIA_TOP_METAL_ENCLOSURE)
    pitch = TOP_VIA + TOP_VIA_SPACE
    nx = int((x1 - x0 + TOP_VIA_SPACE) / pitch + 1e-6)
    ny = int((y1 - y0 + TOP_VIA_SPACE) / pitch + 1e-6)
    if nx < 1 or ny < 1:
        raise RuntimeError(f"no room for TopVia1 in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    sx = snap(x0 + (x1 - x0 - (nx * pitch - TOP_VIA_SPACE)) / 2)
    sy = snap(y0 + (y1 - y0 - (ny * pitch - TOP_VIA_SPACE)) / 2)
    for i in range(nx):
        for j in range(ny):
            canvas.box("TopVia1", sx + i * pitch, sy + j * pitch, sx + i * pitch + TOP_VIA, sy + j * pitch + TOP_VIA)
    return nx * ny


def pad_stack(canvas, x0, y0, x1, y1):
    """Metal1 to TopMetal1 over one pad; returns the count of each cut."""
    counts = strap(canvas, "Metal1", "Metal5", x0, y0, x1, y1)
    canvas.box("TopMetal1", x0, y0, x1, y1)
    counts["TopVia1"] = top_vias(canvas, (x0, y0, x1, y1), (x0, y0, x1, y1))
    return counts


def head_stack(canvas, head, side, top, reach=0.44):
    """Metal1 of a resistor head carried outward by reach (side -1 down, +1 up) and strapped to top;
    returns the box and the count of each cut.

    The default reach puts the first via row over the head's contacts and a second one beyond them."""
    x0, y0, x1, y1 = head
    if side < 0:
        y0 = snap(y0 - reach)
    else:
        y1 = snap(y1 + reach)
    return (x0, y0, x1, y1), strap(canvas, "Metal1", top, x0, y0, x1, y1)


def via_stack(canvas, x, y, bottom, top, columns=1, rows=1):
    """The kit's via_stack PCell centred on (x, y)."""
    pcell = canvas.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    canvas.place(pcell, x, y)
    return pcell


class Finger:
    """One placed nmos or pmos PCell: its Activ, poly stripes and the centres of its source and drain stripes."""

    def __init__(self, canvas, pcell, x, y, mirror, tag):
        self.tag = tag
        self.trans = canvas.place(pcell, x, y, mirror)
        self.activ = max(canvas.shapes_of(pcell, "Activ", self.trans), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.polys = sorted(dict.fromkeys(canvas.shapes_of(pcell, "GatPoly", self.trans)))
        self.sources, self.drains = [], []
        # the PCell draws the source first, so even stripes are sources whatever the mirror;
        # the pmos PCell draws each stripe and its first poly stripe twice
        for rank, box in enumerate(dict.fromkeys(canvas.shapes_of(pcell, "Metal1"))):
            centre = snap(pya.DBox(*box).transformed(self.trans).center().x)
            (self.sources if rank % 2 == 0 else self.drains).append(centre)
        self.sources.sort()
        self.drains.sort()
        self.bottom, self.top = self.activ[1], self.activ[3]

    @property
    def poly_centres(self):
        return [snap((p[0] + p[2]) / 2) for p in self.polys]


PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def mos_pcell(canvas, model, fingers, finger_width, length):
    if model not in PCELLS:
        raise RuntimeError(f"model {model} is not drawn; only {' and '.join(PCELLS)} are")
    return canvas.pcell(PCELLS[model], w=um(fingers * finger_width), l=um(length), ng=fingers)


def stripe_centres(canvas, pcell):
    """Source and drain stripe centres of an unplaced nmos or pmos PCell."""
    centres = [snap((b[0] + b[2]) / 2) for b in dict.fromkeys(canvas.shapes_of(pcell, "Metal1"))]
    return centres[0::2], centres[1::2]


def activ_width(canvas, pcell):
    activ = max(canvas.shapes_of(pcell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return snap(activ[2] - activ[0])


def mos(canvas, model, fingers, finger_width, length, x, y, mirror=False, tag=""):
    return Finger(canvas, mos_pcell(canvas, model, fingers, finger_width, length), x, y, mirror, tag)


def row(canvas, items, y, gap=ACTIV_SPACE):
    """Place nmos or pmos PCells left to right from x = 0 with their Activ gap apart.

    items are (tag, model, fingers, finger_width, length, mirror); a mirrored one keeps its slot.
    """
    placed, x = [], 0.0
    for tag, model, fingers, finger_width, length, mirror in items:
        pcell = mos_pcell(canvas, model, fingers, finger_width, length)
        width = activ_width(canvas, pcell)
        placed.append(Finger(canvas, pcell, x + width if mirror else x, y, mirror, tag))
        x = snap(x + width + gap)
    return placed


def strapped_stripes(canvas, centres, y0, y1, strip_bottom, strip_top, strap_bottom, strap_top, strip_half=0.15):
    """Source or drain stripes widened for Via1, each under its own Metal2 strip, with Via2 onto a
    Metal3 strap that the caller draws between strap_bottom and strap_top. Returns the Via1 count."""
    count = 0
    for centre in centres:
        canvas.box("Metal1", centre - 0.105, y0, centre + 0.105, y1)
        canvas.box("Metal2", centre - strip_half, strip_bottom, centre + strip_half, strip_top)
        count += via_column(canvas, "Via1", centre, strip_bottom, strip_top)
        via_column(canvas, "Via2", centre, strap_bottom, strap_top)
    return count


def gate_bar(canvas, centres, edge, side, metal_extension=0.2, via=True):
    """Poly bar across the ends of the poly stripes, a contact and a via on each, and a Metal1 bar.

    side is -1 below the Activ edge and +1 above it. Returns the Metal1 bar box.
    """
    def span(near, far):
        return (edge + side * near, edge + side * far)

    poly_y = span(GATE_ENDCAP, GATE_ENDCAP + CONT + 2 * CONT_POLY_ENCLOSURE)
    cont_y = span(GATE_ENDCAP + CONT_POLY_ENCLOSURE, GATE_ENDCAP + CONT_POLY_ENCLOSURE + CONT)
    metal_y = span(GATE_ENDCAP + 0.02, GATE_ENDCAP + CONT + 2 * CONT_POLY_ENCLOSURE - 0.02)
    half_bar = CONT / 2 + CONT_POLY_ENCLOSURE
    canvas.box("GatPoly", centres[0] - half_bar, poly_y[0], centres[-1] + half_bar, poly_y[1])
    for centre in centres:
        canvas.box("Cont", centre - CONT / 2, cont_y[0], centre + CONT / 2, cont_y[1])
        if via:
            middle = (cont_y[0] + cont_y[1]) / 2
            canvas.box("Via1", centre - VIA / 2, middle - VIA / 2, centre + VIA / 2, middle + VIA / 2)
    return canvas.box("Metal1", centres[0] - metal_extension, metal_y[0], centres[-1] + metal_extension, metal_y[1])


def via_column(canvas, cut, x, y0, y1, margin=VIA_ENDCAP):
    """One column of vias centred on x between y0 and y1; returns the count."""
    n = via_count(y1 - y0, margin=margin)
    if n == 0:
        raise RuntimeError(f"no room for a {cut} column at x {x:.3f}")
    pitch = VIA + VIA_SPACE
    start = snap(y0 + (y1 - y0 - (n * VIA + (n - 1) * VIA_SPACE)) / 2)
    for j in range(n):
        canvas.box(cut, x - VIA / 2, start + j * pitch, x + VIA / 2, start + j * pitch + VIA)
    return n


def ptap_ring(canvas, x0, y0, x1, y1, width):
    """A substrate tie ring of ptap1 PCells whose inside is the box (x0, y0, x1, y1); returns its outer box."""
    ox0, oy0, ox1, oy1 = snap(x0 - width), snap(y0 - width), snap(x1 + width), snap(y1 + width)
    horizontal = canvas.pcell("ptap1", w=um(ox1 - ox0), l=um(width))
    vertical = canvas.pcell("ptap1", w=um(width), l=um(y1 - y0))
    canvas.place(horizontal, ox0, oy0)
    canvas.place(horizontal, ox0, snap(y1))
    canvas.place(vertical, ox0, snap(y0))
    canvas.place(vertical, snap(x1), snap(y0))
    for box in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)):
        canvas.box("Metal1", *box)
    return (ox0, oy0, ox1, oy1)


def port(canvas, metal, x, y, name):
    canvas.label(metal, x, y, name)


def capacitor(canvas, w, l, x, y):
    """The kit's cmim with its MIM's lower-left corner at (x, y); returns its Metal5 bottom plate and
    its TopMetal1 top plate."""
    pcell = canvas.pcell("cmim", w=um(w), l=um(l))
    trans = canvas.place(pcell, x, y)
    return canvas.shapes_of(pcell, "Metal5", trans)[0], canvas.shapes_of(pcell, "TopMetal1", trans)[0]


def resistor(canvas, model, w, l, x, y):
    """A straight kit resistor (b 0) with its body's lower-left corner at (x, y); returns its lower and
    upper Metal1 heads and its outline."""
    pcell = canvas.pcell(model, w=um(w), l=um(l), b=0)
    trans = canvas.place(pcell, x, y)
    heads = canvas.shapes_of(pcell, "Metal1", trans)
    outline = pcell.dbbox().transformed(trans)
    return heads[0], heads[-1], (snap(outline.left), snap(outline.bottom), snap(outline.right), snap(outline.top))


def tie(canvas, kind, x, y, w, l):
    """A ptap1 or ntap1 with its lower-left corner at (x, y); returns its Metal1."""
    pcell = canvas.pcell(kind, w=um(w), l=um(l))
    trans = canvas.place(pcell, x, y)
    return canvas.shapes_of(pcell, "Metal1", trans)[0]
