import devices
from devices import Canvas, snap
from records import SizesError, capacitor, field, ports_of, resistor

METAL5_ENCLOSURE = 0.6
MIM_GAP = 2 * METAL5_ENCLOSURE
POCKET_CLEARANCE = 0.6
PAD = 2.2
TIE = 2.0


def draw(layout, spec):
    cell_name = "lna_decoupling"
    where = f"cells.{cell_name}"
    group = field(spec, "devices", where, dict)
    plain = capacitor(group, "c_plain", cell_name)
    damped = capacitor(group, "c_damped", cell_name)
    damping = resistor(group, "r_damping", cell_name, "rsil")
    supply = plain["nets"]["top"]
    vss = plain["nets"]["bottom"]
    damped_net = damped["nets"]["top"]
    if plain["count"] != 1:
        raise SizesError(f"sizes.json: {where}.devices.c_plain.count is {plain['count']}; one plain capacitor is drawn")
    if damped["count"] != 3:
        raise SizesError(f"sizes.json: {where}.devices.c_damped.count is {damped['count']}; "
                         "the drawing places the plain capacitor and three damped ones in two rows")
    if damped["nets"]["bottom"] != vss or damping["nets"]["bulk"] != vss:
        raise SizesError(f"sizes.json: {where}: c_damped's bottom and r_damping's bulk are not c_plain's bottom ({vss})")
    if damping["nets"]["plus"] != supply or damping["nets"]["minus"] != damped_net or damped_net in (supply, vss):
        raise SizesError(f"sizes.json: {where}: r_damping does not run from {supply} to c_damped's top plate")
    if plain["w"] > damped["w"] or plain["l"] > damped["l"]:
        raise SizesError(f"sizes.json: {where}: c_plain is larger than one c_damped; "
                         "the drawing puts the damping resistor in the room that the smaller plain capacitor leaves")
    ports = ports_of(spec, cell_name, (supply, vss))

    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)

    # capacitors: the plain one at the origin, the damped ones over and beside it with their bottom plates abutting
    enclosure = METAL5_ENCLOSURE
    pitch_x = snap(damped["w"] + MIM_GAP)
    pitch_y = snap(damped["l"] + MIM_GAP)
    plain_bottom, plain_top = devices.capacitor(canvas, plain["w"], plain["l"], enclosure, enclosure)
    damped_plates = []
    for x, y in ((enclosure + pitch_x, enclosure), (enclosure + pitch_x, enclosure + pitch_y), (enclosure, enclosure + pitch_y)):
        damped_plates.append(devices.capacitor(canvas, damped["w"], damped["l"], x, y))
    bottoms = [plate for plate, _ in damped_plates]
    tops = [plate for _, plate in damped_plates]
    left, bottom = plain_bottom[0], plain_bottom[1]
    right = max(plate[2] for plate in bottoms)
    top = max(plate[3] for plate in bottoms)

    # vss: the plain capacitor's plate joined to the upper row over it
    canvas.box("Metal5", left, plain_bottom[3] - 1.0, plain_bottom[2], bottoms[2][1] + 1.0)

    # damped top plates joined across the gaps
    lower_right, upper_right, upper_left = tops
    bridge = snap(damped["w"] / 4)
    centre_x = snap((lower_right[0] + lower_right[2]) / 2)
    centre_y = snap((upper_left[1] + upper_left[3]) / 2)
    canvas.box("TopMetal1", centre_x - bridge, lower_right[3] - 1.0, centre_x + bridge, upper_right[1] + 1.0)
    canvas.box("TopMetal1", upper_left[2] - 1.0, centre_y - bridge, upper_right[0] + 1.0, centre_y + bridge)

    # the room right of the plain capacitor, below the upper row, holds the damping resistor and the tie
    pocket = (plain_bottom[2], bottom, bottoms[0][0], bottoms[2][1])
    pocket_x = snap((pocket[0] + pocket[2]) / 2)

    # r_damping upright at the plain plate's middle, its lower head toward supply
    resistor_y = snap((plain_top[1] + plain_top[3]) / 2 - damping["l"] / 2)
    lower, upper, outline = devices.resistor(canvas, "rsil", damping["w"], damping["l"],
                                             pocket_x - damping["w"] / 2, resistor_y)
    half = PAD / 2
    lower_pad = (pocket_x - half, snap(lower[1] - PAD), pocket_x + half, lower[1])
    upper_pad = (pocket_x - half, upper[3], pocket_x + half, snap(upper[3] + PAD))
    if min(outline[0], lower_pad[0]) - pocket[0] < POCKET_CLEARANCE or pocket[2] - max(outline[2], lower_pad[2]) < POCKET_CLEARANCE:
        raise SizesError(f"sizes.json: {where}: c_plain leaves {pocket[2] - pocket[0]:.2f} um beside it, "
                         "too little for r_damping and its via stacks")
    canvas.box("Metal1", lower[0], lower_pad[1], lower[2], lower[3])
    canvas.box("Metal1", upper[0], upper[1], upper[2], upper_pad[3])
    counts = devices.pad_stack(canvas, *lower_pad)
    devices.pad_stack(canvas, *upper_pad)
    canvas.box("TopMetal1", plain_top[2] - 1.0, lower_pad[1], lower_pad[2], lower_pad[3])
    canvas.box("TopMetal1", upper_pad[0], upper_pad[1], lower_right[0] + 1.0, upper_pad[3])

    # substrate tie below the resistor; its Metal5 joins the plain capacitor's plate to the lower damped one
    tie_y = snap(lower_pad[1] - 1.0 - TIE)
    if tie_y < bottom + POCKET_CLEARANCE:
        raise RuntimeError("the tie does not fit below the damping resistor")
    tie_metal = devices.tie(canvas, "ptap1", pocket_x - TIE / 2, tie_y, TIE, TIE)
    devices.strap(canvas, "Metal1", "Metal5", *tie_metal)
    canvas.box("Metal5", pocket[0] - 1.0, tie_metal[1], pocket[2] + 1.0, tie_metal[3])

    # supply on TopMetal1 out of the plain plate to the left edge, over vss on Metal5
    canvas.box("TopMetal1", left, plain_top[1], plain_top[0] + 1.0, plain_top[3])
    port_y = snap((plain_top[1] + plain_top[3]) / 2)
    labels = {supply: ("TopMetal1", left + 0.2, port_y), vss: ("Metal5", left + 0.2, port_y)}
    for name in ports:
        devices.port(canvas, *labels[name], name)

    return cell, {"vias_per_head": counts["Via1"], "top_vias_per_head": counts["TopVia1"], "bbox": (left, bottom, right, top)}
