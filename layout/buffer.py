import devices
from devices import Canvas, snap
from records import SizesError, capacitor, field, ports_of, resistor, transistor

TOP_METAL_SPACE = 1.64


def draw(layout, spec):
    cell_name = "lna_buffer"
    where = f"cells.{cell_name}"
    group = field(spec, "devices", where, dict)
    m3 = transistor(group, "m3", cell_name)
    m4 = transistor(group, "m4", cell_name)
    m5 = transistor(group, "m5", cell_name)
    r_gate = resistor(group, "r_gate", cell_name, "rhigh")
    r_drain = resistor(group, "r_drain", cell_name, "rsil")
    c_sf = capacitor(group, "c_sf", cell_name)
    c2 = capacitor(group, "c2", cell_name)
    c_sink = capacitor(group, "c_sink", cell_name)

    net = {
        "gate": m3["nets"]["g"], "drain": m3["nets"]["d"], "source": m3["nets"]["s"],
        "sink_gate": m4["nets"]["g"], "vss": m4["nets"]["s"], "vdd": r_drain["nets"]["plus"],
        "out": c_sf["nets"]["top"], "rf_out": c2["nets"]["bottom"],
    }
    if m4["nets"]["d"] != net["source"]:
        raise SizesError(f"sizes.json: {where}.devices.m4.d is not m3's source ({net['source']})")
    if m5["nets"]["d"] != net["sink_gate"] or m5["nets"]["g"] != net["sink_gate"] or m5["nets"]["s"] != net["vss"]:
        raise SizesError(f"sizes.json: {where}.devices.m5 is not the diode of m4's gate ({net['sink_gate']}) to {net['vss']}")
    for record, name in ((m3, "m3"), (m4, "m4"), (m5, "m5")):
        if record["nets"]["b"] != net["vss"]:
            raise SizesError(f"sizes.json: {where}.devices.{name}.b is not {net['vss']}")
    for record, name in ((r_gate, "r_gate"), (r_drain, "r_drain")):
        if record["nets"]["bulk"] != net["vss"]:
            raise SizesError(f"sizes.json: {where}.devices.{name}.bulk is not {net['vss']}")
    if r_drain["nets"]["minus"] != net["drain"]:
        raise SizesError(f"sizes.json: {where}.devices.r_drain.minus is not m3's drain ({net['drain']})")
    if r_gate["nets"]["plus"] != net["vdd"] or r_gate["nets"]["minus"] != net["gate"]:
        raise SizesError(f"sizes.json: {where}.devices.r_gate does not run from {net['vdd']} to m3's gate ({net['gate']})")
    if c_sf["nets"]["bottom"] != net["gate"]:
        raise SizesError(f"sizes.json: {where}.devices.c_sf.bottom is not m3's gate ({net['gate']})")
    if c2["nets"]["top"] != net["source"]:
        raise SizesError(f"sizes.json: {where}.devices.c2.top is not m3's source ({net['source']})")
    if c_sink["nets"]["top"] != net["sink_gate"] or c_sink["nets"]["bottom"] != net["vss"]:
        raise SizesError(f"sizes.json: {where}.devices.c_sink does not run from {net['sink_gate']} to {net['vss']}")
    for record, name in ((c_sf, "c_sf"), (c2, "c2"), (c_sink, "c_sink")):
        if record["count"] != 1:
            raise SizesError(f"sizes.json: {where}.devices.{name}.count is {record['count']}; one cmim is drawn")
    if m5["l"] != m4["l"] or m5["finger_width"] != m4["finger_width"]:
        raise SizesError(f"sizes.json: {where}: m5's fingers ({m5['finger_width']} x {m5['l']} um) are not m4's "
                         f"({m4['finger_width']} x {m4['l']} um), to which it is matched")
    if m4["ng"] < 2:
        raise SizesError(f"sizes.json: {where}.devices.m4.ng is {m4['ng']}; m4 is drawn in two halves about m5")
    labelled = [net[key] for key in ("out", "rf_out", "vdd", "sink_gate", "vss")]
    ports = ports_of(spec, cell_name, labelled)

    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)

    def item(tag, record, fingers):
        return (tag, record["model"], fingers, record["finger_width"], record["l"], False)

    # sink row: dummy, half of M4, M5, the other half, dummy, all in one orientation
    left_half = m4["ng"] // 2
    sink_row = devices.row(canvas, [item("dummy", m4, 1), item("m4", m4, left_half), item("m5", m5, m5["ng"]),
                                    item("m4", m4, m4["ng"] - left_half), item("dummy", m4, 1)], 0.0)
    dummies = [finger for finger in sink_row if finger.tag == "dummy"]
    sinks = [finger for finger in sink_row if finger.tag != "dummy"]
    diode = next(finger for finger in sink_row if finger.tag == "m5")
    top4 = max(finger.top for finger in sink_row)

    # follower row over the middle of the sink row, the follower_source band between them
    band = (snap(top4 + 0.25), snap(top4 + 1.45))
    y3 = snap(band[1] + 0.25)
    follower_pcell = devices.mos_pcell(canvas, m3["model"], m3["ng"], m3["finger_width"], m3["l"])
    middle = (diode.activ[0] + diode.activ[2]) / 2
    follower = devices.Finger(canvas, follower_pcell, snap(middle - devices.activ_width(canvas, follower_pcell) / 2),
                              y3, False, "m3")
    top3 = follower.top
    row_bottom, row_top = snap(y3 + 0.07), snap(top3 - 0.075)

    # sink gate: one poly bar under M4 and M5, Via1 onto the sink_gate strap; M5's drain down into the bar
    sink_bar = devices.gate_bar(canvas, [c for finger in sinks for c in finger.poly_centres], 0.0, -1)
    sink_strap_top = snap(sink_bar[3] + 0.015)
    sink_strap_bottom = snap(sink_strap_top - 1.5)
    for centre in diode.drains:
        canvas.box("Metal1", centre - 0.08, sink_bar[3] - 0.05, centre + 0.08, diode.bottom + 0.05)

    # dummies: gates, sources and drains on one Metal1 comb, tied to the ring beside them
    dummy_bars = []
    for finger in dummies:
        devices.gate_bar(canvas, finger.poly_centres, 0.0, -1, via=False)
        stripes = finger.sources + finger.drains
        bar_box = canvas.box("Metal1", min(stripes) - 0.08, sink_bar[1], max(stripes) + 0.08, sink_bar[3])
        for centre in stripes:
            canvas.box("Metal1", centre - 0.08, bar_box[3] - 0.01, centre + 0.08, finger.bottom + 0.05)
        dummy_bars.append(bar_box)

    # vss: sources of M4 and M5 through Metal2 strips onto the Metal3/Metal4 strap over the row
    vss_centres = sorted(c for finger in sinks for c in finger.sources)
    vss_top = snap(top4 - 0.075)
    via1_vss = devices.strapped_stripes(canvas, vss_centres, 0.0, top4, 0.07, vss_top, 0.07, vss_top)
    via2_vss = len(vss_centres) * devices.via_count(vss_top - 0.07)
    vss_strap = (snap(vss_centres[0] - 0.2), 0.07, snap(vss_centres[-1] + 0.2), vss_top)

    # follower_source: M4's drains up and M3's sources down into a Metal1 bar, Metal2 and Metal3 over it.
    # An inner source stripe of M3 carries 0.35 mA, near the 0.36 mA of a narrow Metal1 line, so a Metal2
    # strip runs beside each into the band.
    band_centres = sorted([c for finger in sinks for c in finger.drains if finger.tag == "m4"] + follower.sources)
    for finger in sinks:
        if finger.tag == "m4":
            for centre in finger.drains:
                canvas.box("Metal1", centre - 0.08, finger.top - 0.05, centre + 0.08, band[0] + 0.1)
    via1_source = 0
    for centre in follower.sources:
        canvas.box("Metal1", centre - 0.105, band[1] - 0.1, centre + 0.105, top3)
        canvas.box("Metal2", centre - 0.15, band[0], centre + 0.15, row_top)
        via1_source += devices.via_column(canvas, "Via1", centre, row_bottom, row_top)
    band_left, band_right = snap(band_centres[0] - 0.14), snap(band_centres[-1] + 0.14)
    band_vias = devices.strap(canvas, "Metal1", "Metal3", band_left, band[0], band_right, band[1])

    # follower_drain: M3's drains onto the Metal3/Metal4 strap over the row
    via1_drain = devices.strapped_stripes(canvas, follower.drains, y3, top3, row_bottom, row_top, row_bottom, row_top)
    via2_drain = len(follower.drains) * devices.via_count(row_top - row_bottom)
    drain_strap = (snap(follower.drains[0] - 0.2), row_bottom, snap(follower.drains[-1] + 0.2), row_top)

    # follower gate: poly bar over M3, Via1 onto the strap, stacked to Metal5
    gate_bar = devices.gate_bar(canvas, follower.poly_centres, top3, +1)
    gate_strap = (gate_bar[0], snap(gate_bar[1] - 0.015), gate_bar[2], snap(gate_bar[1] + 1.485))
    devices.strap(canvas, "Metal2", "Metal5", *gate_strap)

    # ring around both rows and their straps
    rows = sink_row + [follower]
    left = snap(min(finger.activ[0] for finger in rows) - 1.0)
    right = snap(max(finger.activ[2] for finger in rows) + 1.0)
    bottom = snap(sink_strap_bottom - 0.4)
    top = snap(gate_strap[3] + 0.4)
    ox0, oy0, ox1, oy1 = devices.ptap_ring(canvas, left, bottom, right, top, 0.62)
    canvas.box("Metal1", left - 0.01, dummy_bars[0][1], dummy_bars[0][2], dummy_bars[0][3])
    canvas.box("Metal1", dummy_bars[-1][0], dummy_bars[-1][1], right + 0.01, dummy_bars[-1][3])

    # vss strap and its drop through the ring to the bottom edge, the ring tied under it
    vss_vias = devices.strap(canvas, "Metal3", "Metal4", *vss_strap)
    drop = (snap(middle - 1.5), oy0, snap(middle + 1.5), vss_strap[1] + 0.5)
    canvas.box("Metal3", *drop)
    devices.strap(canvas, "Metal1", "Metal3", drop[0], oy0, drop[2], bottom)

    # sink_gate: the strap out through the left of the ring to a stack up to TopMetal1
    sink_pad = (snap(ox0 - 3.0), sink_strap_bottom, snap(ox0 - 0.6), sink_strap_top)
    canvas.box("Metal2", sink_pad[0], sink_strap_bottom, sink_bar[2], sink_strap_top)
    devices.strap(canvas, "Metal2", "Metal5", *sink_pad)

    # r_drain beside the ring, its upper head level with the drain strap
    drain_pcell = canvas.pcell("rsil", w=devices.um(r_drain["w"]), l=devices.um(r_drain["l"]), b=0)
    drain_extent = drain_pcell.dbbox()
    drain_heads = canvas.shapes_of(drain_pcell, "Metal1")
    rx = snap(sink_pad[0] - 0.8 - drain_extent.right)
    ry = snap(row_bottom + 0.13 - drain_heads[-1][1])
    drain_lower, drain_upper, drain_outline = devices.resistor(canvas, "rsil", r_drain["w"], r_drain["l"], rx, ry)
    upper_box, upper_vias = devices.head_stack(canvas, drain_upper, +1, "Metal3")
    lower_box, lower_vias = devices.head_stack(canvas, drain_lower, -1, "Metal3")
    if upper_box[3] > row_top:
        raise RuntimeError("r_drain's upper head stack reaches above the drain strap")

    # follower_drain strap out to r_drain's upper head
    drain_route = (upper_box[0], row_bottom, drain_strap[2], row_top)
    drain_route_vias = devices.strap(canvas, "Metal3", "Metal4", *drain_route)

    # C_sf over the ring and the resistors; r_gate stands left of r_drain under it
    csf_pcell = canvas.pcell("cmim", w=devices.um(c_sf["w"]), l=devices.um(c_sf["l"]))
    csf_plate_rel = canvas.shapes_of(csf_pcell, "Metal5")[0]
    gate_pcell = canvas.pcell("rhigh", w=devices.um(r_gate["w"]), l=devices.um(r_gate["l"]), b=0)
    gate_extent = gate_pcell.dbbox()
    gx = snap(drain_outline[0] - 1.0 - gate_extent.right)
    csf_plate_bottom = snap(oy1 + 0.4)
    gy = snap(csf_plate_bottom - 1.2 - r_gate["l"])
    gate_lower, gate_upper, gate_outline = devices.resistor(canvas, "rhigh", r_gate["w"], r_gate["l"], gx, gy)
    gate_upper_box, _ = devices.head_stack(canvas, gate_upper, +1, "Metal5")
    gate_lower_box, _ = devices.head_stack(canvas, gate_lower, -1, "Metal3")

    # the bottom edge lies under the ring or under r_drain, whichever reaches lower
    edge_bottom = min(oy0, lower_box[1])

    # vdd_buf: r_drain's lower head drops on Metal3 to the bottom edge; r_gate's lower head drops beside
    # it and joins along the edge
    vdd_drop = (lower_box[0], edge_bottom, lower_box[2], lower_box[3])
    canvas.box("Metal3", *vdd_drop)
    canvas.box("Metal3", gate_lower_box[0], edge_bottom, gate_lower_box[2], gate_lower_box[3])
    canvas.box("Metal3", gate_lower_box[0], edge_bottom, vdd_drop[0] + 0.5, snap(edge_bottom + 2.0))
    canvas.box("Metal3", drop[0], edge_bottom, drop[2], oy0)

    # C_sink at the left edge, its bottom plate on the vss strap through a Metal4 band and Via4
    vss_pad = (snap(gate_outline[0] - 2.4), vss_strap[1], snap(gate_outline[0] - 0.8), vss_strap[3])
    csink_pcell = canvas.pcell("cmim", w=devices.um(c_sink["w"]), l=devices.um(c_sink["l"]))
    csink_plate_rel = canvas.shapes_of(csink_pcell, "Metal5")[0]
    csink_x = snap(vss_pad[0] - csink_plate_rel[2])
    csink_y = snap(oy0 - csink_plate_rel[1])
    csink_plate, csink_top = devices.capacitor(canvas, c_sink["w"], c_sink["l"], csink_x, csink_y)
    canvas.box("Metal4", vss_pad[0], vss_strap[1], vss_strap[0] + 0.5, vss_strap[3])
    canvas.box("Metal5", csink_plate[2] - 0.5, vss_pad[1], vss_pad[2], vss_pad[3])
    devices.vias(canvas, "Via4", *vss_pad)

    # sink_gate on TopMetal1 from the stack over to C_sink's top plate, down to the bottom edge
    sink_route = (snap(csink_top[2] - 2.0), edge_bottom, sink_pad[2], sink_strap_top)
    canvas.box("TopMetal1", *sink_route)
    via_sink = devices.top_vias(canvas, sink_pad, sink_route)

    # C_sf: its bottom plate joins the gate stack and r_gate's upper head on Metal5
    csf_x = snap(csink_plate[2] + 0.6 - csf_plate_rel[0])
    csf_y = snap(csf_plate_bottom - csf_plate_rel[1])
    csf_plate, csf_top = devices.capacitor(canvas, c_sf["w"], c_sf["l"], csf_x, csf_y)
    if csf_plate[0] > gate_outline[0] - 0.5:
        raise RuntimeError("C_sf does not reach over r_gate")
    canvas.box("Metal5", gate_strap[0], gate_strap[1], gate_strap[2], csf_plate[1] + 1.0)
    canvas.box("Metal5", gate_upper_box[0], gate_upper_box[1], gate_upper_box[2], csf_plate[1] + 1.0)

    # follower_source: the band out through the right of the ring to a stack up to TopMetal1 into C2's top plate
    band_middle = (band[0] + band[1]) / 2
    source_pad = (snap(ox1 + 0.6), snap(band_middle - 1.2), snap(ox1 + 3.0), snap(band_middle + 1.2))
    canvas.box("Metal2", band_right - 0.5, band[0], source_pad[0] + 0.5, band[1])
    canvas.box("Metal3", band_right - 0.5, band[0], source_pad[0] + 0.5, band[1])
    devices.strap(canvas, "Metal2", "Metal5", *source_pad)
    c2_pcell = canvas.pcell("cmim", w=devices.um(c2["w"]), l=devices.um(c2["l"]))
    c2_plate_rel = canvas.shapes_of(c2_pcell, "Metal5")[0]
    c2_x = snap(max(csf_plate[2], source_pad[2]) + 0.6 - c2_plate_rel[0])
    c2_y = snap(oy0 - c2_plate_rel[1])
    c2_plate, c2_top = devices.capacitor(canvas, c2["w"], c2["l"], c2_x, c2_y)
    source_route = (source_pad[0], source_pad[1], snap(c2_top[0] + 1.0), source_pad[3])
    canvas.box("TopMetal1", *source_route)
    via_source = devices.top_vias(canvas, source_pad, source_route)

    # rf_out: C2's bottom plate up through TopVia1 to a TopMetal1 pad at the top edge, clear of the top plate
    rf_bottom = snap(c2_top[3] + TOP_METAL_SPACE)
    edge_top = snap(max(csf_plate[3], rf_bottom + 2.0))
    rf_metal5 = (snap(c2_plate[2] - 6.0), snap(c2_plate[3] - 0.5), c2_plate[2], edge_top)
    rf_pad = (rf_metal5[0], rf_bottom, rf_metal5[2], edge_top)
    canvas.box("Metal5", *rf_metal5)
    canvas.box("TopMetal1", *rf_pad)
    via_rf = devices.top_vias(canvas, rf_metal5, rf_pad)

    # out: C_sf's top plate up to the top edge
    csf_middle = snap((csf_top[0] + csf_top[2]) / 2)
    canvas.box("TopMetal1", csf_middle - 1.0, csf_top[3] - 0.5, csf_middle + 1.0, edge_top)

    # port labels at the edges
    labels = {
        net["out"]: ("TopMetal1", csf_middle, edge_top - 0.1),
        net["rf_out"]: ("TopMetal1", (rf_pad[0] + rf_pad[2]) / 2, edge_top - 0.1),
        net["vdd"]: ("Metal3", (vdd_drop[0] + vdd_drop[2]) / 2, edge_bottom + 0.1),
        net["sink_gate"]: ("TopMetal1", (sink_route[0] + sink_route[2]) / 2, edge_bottom + 0.1),
        net["vss"]: ("Metal3", middle, edge_bottom + 0.1),
    }
    for name in ports:
        devices.port(canvas, *labels[name], name)

    return cell, {
        "via1_vss": via1_vss, "via2_vss": via2_vss, "via3_vss": vss_vias["Via3"],
        "via1_source": via1_source + band_vias["Via1"],
        "via1_drain": via1_drain, "via2_drain": via2_drain, "via3_drain": drain_route_vias["Via3"],
        "via_r_drain_upper": upper_vias, "via_r_drain_lower": lower_vias,
        "topvia1_sink": via_sink, "topvia1_source": via_source, "topvia1_rf_out": via_rf,
        "bbox": (csink_plate[0], edge_bottom, c2_plate[2], edge_top),
    }
