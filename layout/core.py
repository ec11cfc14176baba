import devices
from devices import Canvas, snap
from records import SizesError, field, segments_of, transistor


def draw(layout, spec):
    cell_name = "lna_core"
    where = f"cells.{cell_name}"
    ports = field(spec, "ports", where, list)
    group = field(spec, "devices", where, dict)
    m1 = transistor(group, "m1", cell_name)
    m2 = transistor(group, "m2", cell_name)
    mb = transistor(group, "mb", cell_name)
    mc = transistor(group, "mb_cascode", cell_name)
    dummy = transistor(group, "dummy", cell_name, count=True)
    if mc["ng"] != mb["ng"]:
        raise SizesError(f"sizes.json: {where}: mb_cascode has {mc['ng']} fingers and mb {mb['ng']}; "
                         "each replica finger carries its own cascode finger")
    if dummy["count"] != 2:
        raise SizesError(f"sizes.json: {where}.devices.dummy.count is {dummy['count']}; the row has two ends")
    if m1["nets"]["d"] != m2["nets"]["s"] or mb["nets"]["d"] != mc["nets"]["s"] or mc["nets"]["d"] != mb["nets"]["g"]:
        raise SizesError(f"sizes.json: {where}: the nets do not form the cascode and its replica")
    net = {
        "gate": m1["nets"]["g"], "src": m1["nets"]["s"], "mid": m1["nets"]["d"], "out": m2["nets"]["d"],
        "vb2": m2["nets"]["g"], "bias": mb["nets"]["g"], "bias_mid": mb["nets"]["d"], "vss": mb["nets"]["s"],
    }
    for key in ("gate", "src", "out", "vb2", "bias", "vss"):
        if net[key] not in ports:
            raise SizesError(f"sizes.json: {where}.ports lacks {net[key]}")
    for record, name in ((m1, "m1"), (m2, "m2"), (mb, "mb"), (mc, "mb_cascode"), (dummy, "dummy")):
        if record["nets"]["b"] != net["vss"]:
            raise SizesError(f"sizes.json: {where}.devices.{name}.b is not {net['vss']}")
    if mc["nets"]["g"] != net["vb2"] or set(dummy["nets"].values()) != {net["vss"]}:
        raise SizesError(f"sizes.json: {where}: mb_cascode's gate or the dummies' terminals are not as drawn")

    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)

    segments1 = segments_of(m1, "m1", cell_name, mb["ng"] + 1)
    segments2 = segments_of(m2, "m2", cell_name, len(segments1))
    for record, name in ((mb, "mb"), (mc, "mb_cascode")):
        if segments_of(record, name, cell_name) != [1] * record["ng"]:
            raise SizesError(f"sizes.json: cells.{cell_name}.devices.{name}: each replica finger is an instance of its own")
    if any(size % 2 for size in segments1 + segments2):
        raise SizesError(f"sizes.json: cells.{cell_name}: the segments of m1 and m2 are not even")

    def item(tag, record, fingers, mirror=False):
        return (tag, record["model"], fingers, record["finger_width"], record["l"], mirror)

    # input row: dummy, M1 segments with single MB fingers between them, dummy
    items = [item("dummy", dummy, dummy["ng"])]
    for index, size in enumerate(segments1):
        items.append(item("m1", m1, size))
        if index < mb["ng"]:
            # the left replicas are mirrored so that the row is symmetric
            items.append(item("mb", mb, 1, index < mb["ng"] / 2))
    items.append(item("dummy", dummy, dummy["ng"]))
    row1 = devices.row(canvas, items, 0.0)
    top1 = max(finger.top for finger in row1)
    inputs = [finger for finger in row1 if finger.tag == "m1"]
    replicas = [finger for finger in row1 if finger.tag == "mb"]
    dummies = [finger for finger in row1 if finger.tag == "dummy"]

    # levels between the rows, from the input row's top; Metal3 lanes carry bias and bias_mid
    src_top = snap(top1 - 0.05)
    src_strap_bottom = 0.3
    bias_lane = snap(top1 + 0.41)
    mid_lane = snap(top1 + 1.03)
    band_bottom = snap(top1 + 1.49)
    y2 = snap(top1 + 2.10)
    mid_metal = (snap(top1 + 0.21), snap(y2 - 0.19))
    bar = (snap(top1 + 0.22), snap(y2 - 0.22))
    lane_half = 0.18
    pad_half = 0.2

    # cascode row: M2 segments over the M1 segments, their mid stripes right over M1's drains
    row2 = []
    for segment, size in zip(inputs, segments2):
        sources, drains = devices.stripe_centres(canvas, devices.mos_pcell(canvas, m2["model"], size, m2["finger_width"], m2["l"]))
        mids = sources if len(sources) % 2 == len(segment.drains) % 2 else drains
        offset = snap(sum(segment.drains) / len(segment.drains) - sum(mids) / len(mids))
        placed = devices.mos(canvas, m2["model"], size, m2["finger_width"], m2["l"], offset, y2, False, "m2")
        placed.mids, placed.outs = (placed.sources, placed.drains) if mids is sources else (placed.drains, placed.sources)
        if any(min(abs(c - d) for d in segment.drains) > 1e-6 for c in placed.mids):
            raise RuntimeError("M2's mid stripes do not line up with M1's drains")
        if placed.activ[0] < segment.activ[0] or placed.activ[2] > segment.activ[2]:
            raise RuntimeError(f"an M2 segment of {size} fingers overhangs the M1 segment under it")
        row2.append(placed)

    # each replica finger carries its cascode finger, whose source stripe stands on the replica's drain
    cascodes = []
    for replica in replicas:
        sources, _ = devices.stripe_centres(canvas, devices.mos_pcell(canvas, mc["model"], 1, mc["finger_width"], mc["l"]))
        mirror = replica.drains[0] > replica.poly_centres[0]
        x = replica.drains[0] + sources[0] if mirror else replica.drains[0] - sources[0]
        cascodes.append(devices.mos(canvas, mc["model"], 1, mc["finger_width"], mc["l"], x, y2, mirror, "mc"))
    top2 = max(finger.top for finger in row2 + cascodes)
    out_bottom, out_top = snap(y2 + 0.07), snap(top2 - 0.075)

    # input gate: a poly bar under each M1 segment, Via1 onto the gate strap
    gate_bars = [devices.gate_bar(canvas, segment.poly_centres, 0.0, -1) for segment in inputs]
    gate_strap_top = snap(gate_bars[0][3] + 0.015)
    gate_strap_bottom = snap(gate_strap_top - 1.5)

    # dummies: gates, sources and drains on one Metal1 comb, tied to the ring below
    dummy_bars = []
    for finger in dummies:
        devices.gate_bar(canvas, finger.poly_centres, 0.0, -1, via=False)
        stripes = finger.sources + finger.drains
        bar_box = canvas.box("Metal1", min(stripes) - 0.08, -0.46, max(stripes) + 0.08, -0.2)
        for centre in stripes:
            canvas.box("Metal1", centre - 0.08, bar_box[3] - 0.01, centre + 0.08, finger.bottom + 0.05)
        dummy_bars.append(bar_box)

    # src: M1's sources through Metal2 strips, which stay off the drains, onto the Metal3/Metal4 strap
    via1_src = 0
    for segment in inputs:
        via1_src += devices.strapped_stripes(canvas, segment.sources, segment.bottom, segment.top,
                                             0.07, src_top, src_strap_bottom, src_top)

    # out: M2's drains the same way onto the strap above
    via1_out = 0
    for cascode in row2:
        via1_out += devices.strapped_stripes(canvas, cascode.outs, cascode.bottom, cascode.top,
                                             out_bottom, out_top, out_bottom, out_top)

    # mid: M1's drains and M2's mid stripes run straight into a Metal1 bar between the rows;
    # a Metal2 band over the bars joins the segments
    mid_boxes = []
    for segment, cascode in zip(inputs, row2):
        for centre in segment.drains:
            canvas.box("Metal1", centre - 0.08, segment.bottom, centre + 0.08, bar[0] + 0.1)
        for centre in cascode.mids:
            canvas.box("Metal1", centre - 0.08, bar[1] - 0.1, centre + 0.08, cascode.top)
        x0, x1 = segment.drains[0] - 0.14, segment.drains[-1] + 0.14
        canvas.box("Metal1", x0, bar[0], x1, bar[1])
        canvas.box("Metal2", x0, mid_metal[0], x1, mid_metal[1])
        devices.vias(canvas, "Via1", x0, bar[0], x1, bar[1])
        mid_boxes.append((x0, x1))
    canvas.box("Metal2", mid_boxes[0][0], band_bottom, mid_boxes[-1][1], mid_metal[1])

    # cascode gates: poly bars over M2 and the replica cascodes, one Metal1 bar, Via1 onto the vb2 strap
    for cascode in cascodes:
        centre = cascode.poly_centres[0]
        canvas.box("GatPoly", centre - 0.065, cascode.top, centre + 0.065, top2 + devices.GATE_ENDCAP)
    vb2_bars = [devices.gate_bar(canvas, finger.poly_centres, top2, +1)
                for finger in sorted(row2 + cascodes, key=lambda f: f.activ[0])]
    canvas.box("Metal1", vb2_bars[0][0], vb2_bars[0][1], vb2_bars[-1][2], vb2_bars[0][3])
    vb2_bottom = snap(vb2_bars[0][1] - 0.015)
    vb2_top = snap(vb2_bottom + 1.0)

    # replica columns: MB's gate pad above its finger, bias and bias_mid on Metal1, Via1 and Via2 onto the lanes
    bias_pads, mid_pads, vss_lines = [], [], []
    for replica, cascode in zip(replicas, cascodes):
        centre = replica.poly_centres[0]
        source, drain = replica.sources[0], replica.drains[0]
        side = 1 if source > centre else -1
        contact = snap(centre + side * 0.145)
        canvas.box("GatPoly", centre - 0.065, replica.top, centre + 0.065, replica.top + 0.48)
        canvas.box("GatPoly", contact - 0.15, replica.top + 0.18, contact + 0.15, replica.top + 0.48)
        canvas.box("Cont", contact - 0.08, replica.top + 0.25, contact + 0.08, replica.top + 0.41)
        bias_x = cascode.drains[0]
        canvas.box("Metal1", contact - side * 0.08, replica.top + 0.20, bias_x + side * 0.105, replica.top + 0.46)
        canvas.box("Metal1", bias_x - 0.105, replica.top + 0.20, bias_x + 0.105, cascode.bottom + 0.1)
        canvas.box("Metal1", drain - 0.08, replica.top - 0.1, drain + 0.08, cascode.bottom + 0.1)
        canvas.box("Metal1", drain - 0.105, mid_lane - 0.145, drain + 0.105, mid_lane + 0.145)
        for x, y, pads in ((bias_x, bias_lane, bias_pads), (drain, mid_lane, mid_pads)):
            canvas.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            canvas.box("Metal2", x - pad_half, y - pad_half, x + pad_half, y + pad_half)
            canvas.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            pads.append(x)
        vss_lines.append(source)

    # ring, clear of the straps, the gate bars and the dummies
    left = snap(dummies[0].activ[0] - 1.0)
    right = snap(dummies[-1].activ[2] + 1.0)
    bottom = snap(gate_strap_bottom - 0.4)
    top = snap(vb2_top + 0.4)
    ox0, oy0, ox1, oy1 = devices.ptap_ring(canvas, left, bottom, right, top, 0.62)

    # vss ties to the ring
    canvas.box("Metal1", left - 0.01, dummy_bars[0][1], dummy_bars[0][2], dummy_bars[0][3])
    canvas.box("Metal1", dummy_bars[-1][0], dummy_bars[-1][1], right + 0.01, dummy_bars[-1][3])
    for x in vss_lines:
        canvas.box("Metal1", x - 0.08, bottom - 0.01, x + 0.08, 0.05)

    # straps and exits: gate, vb2 and bias to the left edge, src to the right, out to the top
    gate_right = max(b[2] for b in gate_bars)
    canvas.box("Metal2", ox0, gate_strap_bottom, gate_right, gate_strap_top)
    devices.strap(canvas, "Metal2", "Metal3", ox0, gate_strap_bottom, gate_right, gate_strap_top - 0.45)
    src_left = inputs[0].sources[0] - 0.2
    devices.strap(canvas, "Metal3", "Metal4", src_left, src_strap_bottom, ox1, src_top)
    out_left = min(c.outs[0] for c in row2) - 0.2
    out_right = max(c.outs[-1] for c in row2) + 0.2
    devices.strap(canvas, "Metal3", "Metal4", out_left, out_bottom, out_right, out_top)
    middle = row2[len(row2) // 2]
    exit_left, exit_right = middle.activ[0], middle.activ[2]
    canvas.box("Metal3", exit_left, out_top - 0.1, exit_right, oy1)
    canvas.box("Metal4", exit_left, out_top - 0.1, exit_right, oy1)
    devices.vias(canvas, "Via3", exit_left, out_top + 0.3, exit_right, oy1)
    canvas.box("Metal2", ox0, vb2_bottom, vb2_bars[-1][2], vb2_top)
    canvas.box("Metal3", ox0, bias_lane - lane_half, max(bias_pads) + pad_half, bias_lane + lane_half)
    canvas.box("Metal3", min(mid_pads) - pad_half, mid_lane - lane_half, max(mid_pads) + pad_half, mid_lane + lane_half)

    # port labels at the edges
    labels = {
        net["gate"]: ("Metal2", ox0 + 0.1, (gate_strap_bottom + gate_strap_top) / 2),
        net["src"]: ("Metal3", ox1 - 0.1, (src_strap_bottom + src_top) / 2),
        net["out"]: ("Metal3", (exit_left + exit_right) / 2, oy1 - 0.1),
        net["vb2"]: ("Metal2", ox0 + 0.1, (vb2_bottom + vb2_top) / 2),
        net["bias"]: ("Metal3", ox0 + 0.1, bias_lane),
        net["vss"]: ("Metal1", ox0 + 0.31, oy0 + 0.31),
    }
    for name in ports:
        if name not in labels:
            raise SizesError(f"sizes.json: {where}.ports names {name}, which lna_core does not have")
        devices.port(canvas, *labels[name], name)

    return cell, {
        "segments_m1": segments1, "segments_m2": segments2,
        "via1_src": via1_src, "via1_out": via1_out,
        "bbox": (ox0, oy0, ox1, oy1),
    }
