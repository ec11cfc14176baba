import devices
from devices import Canvas, snap
from records import SizesError, field


def draw(layout, spec):
    cell_name = "lna_feedback"
    where = f"cells.{cell_name}"
    ports = field(spec, "ports", where, list)
    group = field(spec, "devices", where, dict)
    resistor = field(group, "r_f", f"{where}.devices", dict)
    capacitor = field(group, "c_f", f"{where}.devices", dict)
    rw = f"{where}.devices.r_f"
    cw = f"{where}.devices.c_f"
    if field(resistor, "model", rw, str) != "rppd":
        raise SizesError(f"sizes.json: {rw}.model is not rppd")
    if field(capacitor, "model", cw, str) != "cap_cmim":
        raise SizesError(f"sizes.json: {cw}.model is not cap_cmim")
    r_w = float(field(resistor, "w", rw, (int, float)))
    r_l = float(field(resistor, "l", rw, (int, float)))
    r_b = field(resistor, "b", rw, int)
    c_w = float(field(capacitor, "w", cw, (int, float)))
    c_l = float(field(capacitor, "l", cw, (int, float)))
    out_net = field(resistor, "plus", rw, str)
    feedback_net = field(resistor, "minus", rw, str)
    vss_net = field(resistor, "bulk", rw, str)
    gate_net = field(capacitor, "top", cw, str)
    if field(capacitor, "bottom", cw, str) != feedback_net:
        raise SizesError(f"sizes.json: {cw}.bottom is not r_f's minus ({feedback_net})")
    if r_b != 0:
        raise SizesError(f"sizes.json: {rw}.b is {r_b}; only a straight resistor (b 0) is drawn")

    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)

    # C_f at the origin: MIM from (0, 0), Metal5 bottom plate 0.6 um around it
    cap = canvas.pcell("cmim", w=devices.um(c_w), l=devices.um(c_l))
    canvas.place(cap, 0.0, 0.0)
    plate = canvas.shapes_of(cap, "Metal5")[0]
    top_plate = canvas.shapes_of(cap, "TopMetal1")[0]

    # R_f upright beside the cap, its lower head toward feedback
    res = canvas.pcell("rppd", w=devices.um(r_w), l=devices.um(r_l), b=r_b)
    heads = canvas.shapes_of(res, "Metal1")
    extent = res.dbbox()
    rx = snap(plate[0] - 3.0 - extent.right)
    ry = snap((c_l - r_l) / 2)
    canvas.place(res, rx, ry)
    lower = [snap(v) for v in (heads[0][0] + rx, heads[0][1] + ry, heads[0][2] + rx, heads[0][3] + ry)]
    upper = [snap(v) for v in (heads[-1][0] + rx, heads[-1][1] + ry, heads[-1][2] + rx, heads[-1][3] + ry)]

    # feedback: lower head to a Metal1..Metal5 stack, Metal5 into the bottom plate
    stack_x = snap(plate[0] - 1.2)
    stack_y = snap((lower[1] + lower[3]) / 2)
    stack = devices.via_stack(canvas, stack_x, stack_y, "Metal1", "Metal5", 2, 2)
    stack_box = canvas.shapes_of(stack, "Metal1")[0]
    canvas.box("Metal1", lower[0], lower[1], stack_x + stack_box[2], lower[3])
    metal5 = canvas.shapes_of(stack, "Metal5")[0]
    canvas.box("Metal5", stack_x + metal5[0], stack_y + metal5[1], plate[0] + 0.5, stack_y + metal5[3])

    # substrate tie for the resistor's bulk, clear of its EXTBlock
    tie = canvas.pcell("ptap1", w=devices.um(1.0), l=devices.um(1.0))
    tie_x = snap(rx + extent.left - 0.6 - 1.0)
    tie_y = snap(ry + r_l / 2 - 0.5)
    canvas.place(tie, tie_x, tie_y)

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
    for name in ports:
        if name not in labels:
            raise SizesError(f"sizes.json: {where}.ports names {name}, which lna_feedback does not have")
        devices.port(canvas, *labels[name], name)
    return cell, {"bbox": (edge, plate[1], right, plate[3])}
