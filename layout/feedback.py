import devices
from devices import Canvas, snap
from records import SizesError, capacitor, field, ports_of, resistor


def draw(layout, spec):
    cell_name = "lna_feedback"
    where = f"cells.{cell_name}"
    group = field(spec, "devices", where, dict)
    r_f = resistor(group, "r_f", cell_name, "rppd")
    c_f = capacitor(group, "c_f", cell_name)
    out_net = r_f["nets"]["plus"]
    feedback_net = r_f["nets"]["minus"]
    vss_net = r_f["nets"]["bulk"]
    gate_net = c_f["nets"]["top"]
    if c_f["nets"]["bottom"] != feedback_net:
        raise SizesError(f"sizes.json: {where}.devices.c_f.bottom is not r_f's minus ({feedback_net})")
    if c_f["count"] != 1:
        raise SizesError(f"sizes.json: {where}.devices.c_f.count is {c_f['count']}; one cmim is drawn")
    r_w, r_l, c_w, c_l = r_f["w"], r_f["l"], c_f["w"], c_f["l"]

    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)

    # C_f at the origin: MIM from (0, 0), Metal5 bottom plate 0.6 um around it
    plate, top_plate = devices.capacitor(canvas, c_w, c_l, 0.0, 0.0)

    # R_f upright beside the cap, its lower head toward feedback
    extent = canvas.pcell("rppd", w=devices.um(r_w), l=devices.um(r_l), b=0).dbbox()
    rx = snap(plate[0] - 3.0 - extent.right)
    ry = snap((c_l - r_l) / 2)
    lower, upper, _ = devices.resistor(canvas, "rppd", r_w, r_l, rx, ry)

    # feedback: lower head to a Metal1..Metal5 stack, Metal5 into the bottom plate
    stack_x = snap(plate[0] - 1.2)
    stack_y = snap((lower[1] + lower[3]) / 2)
    stack = devices.via_stack(canvas, stack_x, stack_y, "Metal1", "Metal5", 2, 2)
    stack_box = canvas.shapes_of(stack, "Metal1")[0]
    canvas.box("Metal1", lower[0], lower[1], stack_x + stack_box[2], lower[3])
    metal5 = canvas.shapes_of(stack, "Metal5")[0]
    canvas.box("Metal5", stack_x + metal5[0], stack_y + metal5[1], plate[0] + 0.5, stack_y + metal5[3])

    # substrate tie for the resistor's bulk, clear of its EXTBlock
    tie_x = snap(rx + extent.left - 0.6 - 1.0)
    tie_y = snap(ry + r_l / 2 - 0.5)
    devices.tie(canvas, "ptap1", tie_x, tie_y, 1.0, 1.0)

    # out: upper head to a Metal2 strap at the left edge
    edge = snap(tie_x - 1.0)
    out_stack_x = snap((upper[0] + upper[2]) / 2)
    out_stack_y = snap(upper[3] + 0.6)
    canvas.box("Metal1", upper[0], upper[1], upper[2], out_stack_y + 0.3)
    devices.via_stack(canvas, out_stack_x, out_stack_y, "Metal1", "Metal2", 2, 1)
    canvas.box("Metal2", edge, out_stack_y - 0.3, out_stack_x + 0.4, out_stack_y + 0.3)

    # vss: the tie's Metal1 to the left edge
    canvas.box("Metal1", edge, tie_y + 0.1, tie_x + 0.9, tie_y + 0.9)

    # gate: the top plate's TopMetal1 out to the right edge
    right = snap(plate[2] + 1.0)
    gate_y = snap(c_l / 2)
    canvas.box("TopMetal1", top_plate[2] - 1.0, gate_y - 1.0, right, gate_y + 1.0)

    labels = {
        out_net: ("Metal2", edge + 0.1, out_stack_y),
        gate_net: ("TopMetal1", right - 0.2, gate_y),
        vss_net: ("Metal1", edge + 0.1, tie_y + 0.5),
    }
    ports = ports_of(spec, cell_name, labels)
    for name in ports:
        devices.port(canvas, *labels[name], name)
    return cell, {"bbox": (edge, plate[1], right, plate[3])}
