import pya

import devices
from devices import Canvas, snap
from records import SizesError, field, inductor, ports_of, resistor

PAD = 2.6
STRAP = 2.0
TIE = 2.0
TIE_GAP = 1.0
TIE_LIFT = 0.3
RING_MARGIN = 1.0
INDUCTOR_PIN = (126, 2)
INDUCTOR_TEXT = (27, 25)
TURN_STEP_EXTRA = 0.01


def lead_pins(canvas, pcell):
    """The inductor2 PCell's TopMetal1 lead pins by their names, LA and LB."""
    texts = [(shape.text_string, shape.dbbox().center())
             for shape in pcell.shapes(canvas.layout.layer(*INDUCTOR_TEXT)).each() if shape.is_text()]
    pins = {}
    for shape in pcell.shapes(canvas.layout.layer(*INDUCTOR_PIN)).each():
        box = shape.dbbox()
        names = [name for name, point in texts if box.contains(point)]
        if len(names) != 1:
            raise RuntimeError(f"an inductor2 lead pin at {box} carries the names {names}")
        pins[names[0].upper()] = (snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    if sorted(pins) != ["LA", "LB"]:
        raise RuntimeError(f"inductor2 has the lead pins {sorted(pins)}, not LA and LB")
    return pins


def draw(layout, spec):
    cell_name = "lna_load"
    where = f"cells.{cell_name}"
    group = field(spec, "devices", where, dict)
    load = resistor(group, "r_load", cell_name, "rppd")
    coil = inductor(group, "l_load", cell_name)
    out = load["nets"]["plus"]
    middle = load["nets"]["minus"]
    vdd = coil["nets"]["minus"]
    vss = load["nets"]["bulk"]
    if coil["nets"]["plus"] != middle:
        raise SizesError(f"sizes.json: {where}: l_load's plus is not r_load's minus ({middle})")
    if coil["nets"]["bulk"] != vss:
        raise SizesError(f"sizes.json: {where}: l_load's bulk is not r_load's bulk ({vss})")
    if len({out, middle, vdd, vss}) != 4:
        raise SizesError(f"sizes.json: {where}: r_load and l_load do not join in series between {out} and {vdd}")
    ports = ports_of(spec, cell_name, (out, vdd, vss))

    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)

    # spiral at the origin; its PCell draws the leads down to y = -1
    spiral = canvas.pcell("inductor2", w=devices.um(coil["w"]), s=devices.um(coil["space"]),
                          d=devices.um(coil["diameter"]), nr_r=coil["turns"])
    canvas.place(spiral, 0.0, 0.0)
    winding = pya.Region()
    for shape in spiral.shapes(canvas.layer("TopMetal2")).each():
        winding.insert(shape.polygon)
    outer = winding.bbox().to_dtype(layout.dbu)

    # The PCell steps each turn out by w + s + 0.01 um; another outer diameter means it changed the geometry asked for.
    expected = coil["diameter"] + 2 * (coil["turns"] - 1) * (coil["w"] + coil["space"] + TURN_STEP_EXTRA) + 2 * coil["w"]
    if abs(outer.width() - expected) > 0.02:
        raise RuntimeError(f"inductor2 drew an outer diameter of {outer.width():.3f} um, not the {expected:.3f} um "
                           f"of w {coil['w']}, s {coil['space']}, d {coil['diameter']} and {coil['turns']} turns")

    # clear ring: the spiral's own diameter around its outer turn
    ring = coil["diameter"]
    keepout = winding.sized(int(round(ring / layout.dbu)))
    ring_box = keepout.bbox().to_dtype(layout.dbu)
    ring_bottom = snap(ring_box.bottom)

    # load_mid goes on la, the model's first pin; signoff's LVS takes la and lb as interchangeable and does not check this
    pins = lead_pins(canvas, spiral)
    middle_pin, vdd_pin = pins["LA"], pins["LB"]
    lead_x = snap((middle_pin[0] + middle_pin[2]) / 2)

    # R_load under the la lead, its upper pad just below the ring
    pcell = canvas.pcell("rppd", w=devices.um(load["w"]), l=devices.um(load["l"]), b=0)
    heads = canvas.shapes_of(pcell, "Metal1")
    resistor_y = snap(ring_bottom - RING_MARGIN - PAD - heads[-1][3])
    lower, upper, outline = devices.resistor(canvas, "rppd", load["w"], load["l"], lead_x - load["w"] / 2, resistor_y)
    upper_pad = (upper[0], upper[3], upper[2], snap(upper[3] + PAD))
    lower_pad = (lower[0], snap(lower[1] - PAD), lower[2], lower[1])
    canvas.box("Metal1", *upper[:2], *upper_pad[2:])
    canvas.box("Metal1", *lower_pad[:2], *lower[2:])
    upper_counts = devices.pad_stack(canvas, *upper_pad)
    lower_counts = devices.pad_stack(canvas, *lower_pad)
    counts = {cut: min(upper_counts[cut], lower_counts[cut]) for cut in upper_counts}

    # leads: load_mid from the la pin into the upper pad, vdd from the lb pin to the bottom edge
    bottom = snap(lower_pad[1] - STRAP)
    canvas.box("TopMetal1", middle_pin[0], upper_pad[1], middle_pin[2], middle_pin[3])
    canvas.box("TopMetal1", vdd_pin[0], bottom, vdd_pin[2], vdd_pin[3])

    # out: the lower pad's TopMetal1 on to the bottom edge
    canvas.box("TopMetal1", lower_pad[0], bottom, lower_pad[2], lower_pad[3])

    # substrate tie beside R_load for its bulk and the spiral's substrate, its Metal1 to the bottom edge
    tie_x = snap(outline[0] - TIE_GAP - TIE)
    tie_y = snap(bottom + TIE_LIFT)
    tie_metal = devices.tie(canvas, "ptap1", tie_x, tie_y, TIE, TIE)
    canvas.box("Metal1", tie_metal[0], bottom, tie_metal[2], tie_metal[1] + 0.1)

    labels = {
        out: ("TopMetal1", (lower_pad[0] + lower_pad[2]) / 2, bottom + 0.5),
        vdd: ("TopMetal1", (vdd_pin[0] + vdd_pin[2]) / 2, bottom + 0.5),
        vss: ("Metal1", (tie_metal[0] + tie_metal[2]) / 2, bottom + 0.2),
    }
    for name in ports:
        devices.port(canvas, *labels[name], name)

    # nothing but the two leads inside the ring
    outside = [outline, upper_pad, lower_pad, (tie_x, tie_y, tie_x + TIE, tie_y + TIE)]
    outside += [(x - 0.5, y - 0.5, x + 0.5, y + 0.5) for _, x, y in labels.values()]
    for box in outside:
        if not (pya.Region(pya.DBox(*box).to_itype(layout.dbu)) & keepout).is_empty():
            raise RuntimeError(f"a shape at {box} lies inside the inductor's clear ring of {ring} um")

    bbox = (snap(ring_box.left), bottom, snap(ring_box.right), snap(ring_box.top))
    canvas.box("prBoundary", *bbox)
    return cell, {
        "ring_um": ring, "vias_per_head": min(counts[cut] for cut in ("Via1", "Via2", "Via3", "Via4")),
        "top_vias_per_head": counts["TopVia1"], "bbox": bbox,
    }
