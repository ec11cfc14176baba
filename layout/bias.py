import pya

import devices
import records
from devices import Canvas, snap
from records import SizesError, field, transistor

LEGS = ["reference", "always", "leg3", "leg2", "leg1", "leg0"]
SWITCHES = {"reference": "reference_switch", "always": "always_switch", "leg3": "switch3",
            "leg2": "switch2", "leg1": "switch1", "leg0": "switch0"}
MIRROR = ["pmos_diode", "pmos_output", "pmos_feed", "pmos_sink"]
SYMBOLS = {"reference": "R", "always": "A", "leg3": "3", "leg2": "2", "leg1": "1", "leg0": "0",
           "pmos_diode": "D", "pmos_output": "O", "pmos_feed": "F", "pmos_sink": "S", None: "d"}

# mirror array (um)
UNIT_PITCH = 1.0
UNIT_ROWS = 3
TIE = 0.62
TIE_GAP = 0.26
TRACK_PITCH = 0.52
STRAP = 0.75

# switches, pmos mirror, wiring (um)
SWITCH_PITCH = 2.6
PMOS_ROWS = 2
PMOS_TRACK_PITCH = 0.9
SPINE_PITCH = 0.8
NTAP = 1.0
NTAP_GAP = 0.8
CAP_GAP = 2.0


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def row_lengths(total, rows, where):
    """Row lengths of a point-symmetric array: every row of one parity, the outer rows shortest."""
    for length in range(-(-total // rows), -(-total // rows) + 4):
        centre = rows % 2 == 1 and length % 2 == 1
        if centre != (total % 2 == 1):
            continue
        lengths = [length] * rows
        excess = rows * length - total
        pair = 0
        while excess >= 4 and pair < rows // 2:
            lengths[pair] -= 2
            lengths[rows - 1 - pair] -= 2
            excess -= 4
            pair += 1
        if excess == 2 and rows % 2 == 1:
            lengths[rows // 2] -= 2
            excess = 0
        if excess == 0 and min(lengths) > 0:
            return lengths
    raise SizesError(f"sizes.json: {where}: no point-symmetric array of {rows} rows holds {total} units")


def centroid_pattern(counts, rows, where):
    """Units of each group placed in pairs about the array's centre, one odd group's last unit on it.

    Returns rows bottom to top, each a list of group names with None for the dummies that pad every
    row's ends to the longest row plus one on each side.
    """
    total = sum(counts.values())
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise SizesError(f"sizes.json: {where}: {', '.join(odd)} have odd unit counts; "
                         "a common centroid takes one at most")
    lengths = row_lengths(total, rows, where)
    columns = max(lengths) + 2
    grid = [[None] * columns for _ in range(rows)]
    half, centre = [], None
    for row, length in enumerate(lengths):
        start = (columns - length) // 2
        for column in range(start, start + length):
            x = 2 * column - (columns - 1)
            y = 2 * row - (rows - 1)
            if x == 0 and y == 0:
                centre = (row, column)
            elif y > 0 or (y == 0 and x > 0):
                half.append((row, x if (row - rows // 2) % 2 == 0 else -x, column))
    if (centre is not None) != bool(odd):
        raise SizesError(f"sizes.json: {where}: the array's centre and the odd group do not agree")
    if centre is not None:
        grid[centre[0]][centre[1]] = odd[0]

    # Deal the pairs along a path that snakes through one half from the centre row outward, so that
    # each group spreads evenly along every row. An order by distance from the centre would deal
    # mirror positions on alternate turns and line one group up at a row's end.
    pairs = {name: count // 2 for name, count in counts.items()}
    dealt = dict.fromkeys(counts, 0)
    half.sort()
    for index, (row, _, column) in enumerate(half, 1):
        open_groups = [name for name in counts if dealt[name] < pairs[name]]
        name = max(open_groups, key=lambda g: (pairs[g] * index / len(half) - dealt[g], pairs[g]))
        dealt[name] += 1
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    return grid


def pattern_text(grid):
    return " / ".join("".join(SYMBOLS[name] for name in row) for row in reversed(grid))


def check_centroids(placed, what):
    """placed: (group, x, y) of every unit, dummies as None. Raise if a group's centroid is off the array's centre."""
    xs = [x for _, x, _ in placed]
    ys = [y for _, _, y in placed]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for name in dict.fromkeys(group for group, _, _ in placed if group is not None):
        points = [(x, y) for group, x, y in placed if group == name]
        cx = sum(x for x, _ in points) / len(points)
        cy = sum(y for _, y in points) / len(points)
        if abs(cx - centre[0]) > 1e-3 or abs(cy - centre[1]) > 1e-3:
            raise RuntimeError(f"{what}: the centroid of {name} lies at ({cx:.3f}, {cy:.3f}), "
                               f"not on the array's centre ({centre[0]:.3f}, {centre[1]:.3f})")
    return centre


def tower(canvas, bottom, top, x, y, half=0.2):
    devices.strap(canvas, bottom, top, x - half, y - half, x + half, y + half)


def via(canvas, cut, x, y):
    canvas.box(cut, x - devices.VIA / 2, y - devices.VIA / 2, x + devices.VIA / 2, y + devices.VIA / 2)


def place_upright(canvas, pcell, activ, x, y):
    """Place a one-finger PCell turned by 90 degrees, its Activ's lower-left corner at (x, y); returns the
    transform. The channel then runs upward, source at the bottom."""
    trans = pya.DTrans(pya.DTrans.R90, pya.DVector(snap(x + activ[3]), snap(y - activ[0])))
    canvas.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
    return trans


def read(spec, cell_name):
    where = f"cells.{cell_name}"
    group = field(spec, "devices", where, dict)
    units = {name: transistor(group, name, cell_name) for name in LEGS}
    switches = {name: transistor(group, SWITCHES[name], cell_name) for name in LEGS}
    mirror = {name: transistor(group, name, cell_name, model="sg13_lv_pmos") for name in MIRROR}
    replica = transistor(group, "vb2_replica", cell_name)
    triode = transistor(group, "triode", cell_name)
    r_bias = records.resistor(group, "r_bias", cell_name, "rhigh")
    c_bias = records.capacitor(group, "c_bias", cell_name)
    c_vb2 = records.capacitor(group, "c_vb2", cell_name)

    reference = units["reference"]
    net = {"iref": reference["nets"]["g"], "vss": reference["nets"]["s"]}
    for name, record in units.items():
        if (record["finger_width"], record["l"]) != (reference["finger_width"], reference["l"]):
            raise SizesError(f"sizes.json: {where}.devices.{name} is not drawn in units of the reference's "
                             f"{reference['finger_width']} x {reference['l']} um")
        if (record["nets"]["g"], record["nets"]["s"], record["nets"]["b"]) != (net["iref"], net["vss"], net["vss"]):
            raise SizesError(f"sizes.json: {where}.devices.{name}: gate, source and bulk are not "
                             f"{net['iref']}, {net['vss']} and {net['vss']}")
    drains = {name: units[name]["nets"]["d"] for name in LEGS}
    if len(set(drains.values()) | {net["iref"], net["vss"]}) != len(LEGS) + 2:
        raise SizesError(f"sizes.json: {where}: the mirror's drains are not nets of their own")

    diode = mirror["pmos_diode"]
    net["pmos_gate"] = diode["nets"]["d"]
    net["vdd"] = diode["nets"]["s"]
    for name, record in mirror.items():
        if (record["nets"]["g"], record["nets"]["s"], record["nets"]["b"]) != (net["pmos_gate"], net["vdd"], net["vdd"]):
            raise SizesError(f"sizes.json: {where}.devices.{name}: gate, source and bulk are not "
                             f"{net['pmos_gate']}, {net['vdd']} and {net['vdd']}")
        if (record["finger_width"], record["l"]) != (diode["finger_width"], diode["l"]) or record["ng"] % 2:
            raise SizesError(f"sizes.json: {where}.devices.{name}: the PMOS mirror is drawn in pairs of "
                             f"{diode['finger_width']} x {diode['l']} um fingers")
    net["bias"] = mirror["pmos_output"]["nets"]["d"]
    net["vb2"] = mirror["pmos_feed"]["nets"]["d"]
    net["sink_gate"] = mirror["pmos_sink"]["nets"]["d"]

    trims = {}
    for name, record in switches.items():
        nets = record["nets"]
        wanted_d = net["iref"] if name == "reference" else net["pmos_gate"]
        if nets["s"] != drains[name] or nets["d"] != wanted_d or nets["b"] != net["vss"]:
            raise SizesError(f"sizes.json: {where}.devices.{SWITCHES[name]} does not join {drains[name]} "
                             f"to {wanted_d}")
        if name in ("reference", "always"):
            if nets["g"] != net["vdd"]:
                raise SizesError(f"sizes.json: {where}.devices.{SWITCHES[name]}.g is not {net['vdd']}")
        else:
            trims[name] = nets["g"]
    if len(set(trims.values())) != len(trims):
        raise SizesError(f"sizes.json: {where}: two trim switches share a gate")

    rn, tn = replica["nets"], triode["nets"]
    if (rn["d"], rn["g"], tn["g"], tn["s"], rn["b"], tn["b"]) != (net["vb2"],) * 3 + (net["vss"],) * 3 \
            or rn["s"] != tn["d"] or replica["ng"] != 1 or triode["ng"] != 1:
        raise SizesError(f"sizes.json: {where}: vb2_replica and triode are not one-finger devices "
                         f"stacked from {net['vb2']} to {net['vss']}")
    net["vb2_low"] = rn["s"]
    if r_bias["nets"]["plus"] != net["bias"] or r_bias["nets"]["bulk"] != net["vss"]:
        raise SizesError(f"sizes.json: {where}.devices.r_bias does not hang from {net['bias']} over {net['vss']}")
    net["gate"] = r_bias["nets"]["minus"]
    for name, record, top in (("c_bias", c_bias, net["bias"]), ("c_vb2", c_vb2, net["vb2"])):
        if record["nets"]["top"] != top or record["nets"]["bottom"] != net["vss"]:
            raise SizesError(f"sizes.json: {where}.devices.{name} is not from {top} to {net['vss']}")
    if c_vb2["count"] != 3 or c_bias["count"] != 1:
        raise SizesError(f"sizes.json: {where}: the caps are drawn as one c_bias and three c_vb2 in a square")
    return units, switches, mirror, replica, triode, r_bias, c_bias, c_vb2, net, trims


def draw(layout, spec):
    cell_name = "lna_bias"
    where = f"cells.{cell_name}"
    units, switches, mirror, replica, triode, r_bias, c_bias, c_vb2, net, trims = read(spec, cell_name)

    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)
    reference = units["reference"]

    # unit geometry from the PCell, drawn upright
    unit_cell = devices.mos_pcell(canvas, reference["model"], 1, reference["finger_width"], reference["l"])
    unit_activ = max(canvas.shapes_of(unit_cell, "Activ"), key=area)
    unit_stripes = sorted(dict.fromkeys(canvas.shapes_of(unit_cell, "Metal1")))
    unit_poly = canvas.shapes_of(unit_cell, "GatPoly")[0]
    unit_length = snap(unit_activ[2] - unit_activ[0])
    unit_width = snap(unit_activ[3] - unit_activ[1])
    poly_half = snap((unit_poly[3] - unit_poly[1]) / 2)
    gate_low = snap(unit_poly[0] - unit_activ[0])
    source_top = snap(unit_stripes[0][2] - unit_activ[0])
    drain_low = snap(unit_stripes[-1][0] - unit_activ[0])
    drain_top = snap(unit_stripes[-1][2] - unit_activ[0])
    if UNIT_PITCH - 2 * poly_half < 0.18 or UNIT_PITCH - unit_width < devices.CONT + 2 * 0.14:
        raise RuntimeError(f"a unit pitch of {UNIT_PITCH} um leaves no room for the gate contacts")

    # common-centroid pattern of the trim mirror
    row_pitch = snap(TIE + TIE_GAP + unit_length + TIE_GAP)
    unit_grid = centroid_pattern({name: units[name]["ng"] for name in LEGS}, UNIT_ROWS, where)
    columns = len(unit_grid[0])

    # switch block: one row a switch, bottom to top
    x_left = 0.0
    vdd_x = snap(x_left + 1.2)
    switch_x = snap(x_left + 2.6)
    switch_base = 2.0
    switch_rows = []
    for index, name in enumerate(LEGS):
        record = switches[name]
        y = snap(switch_base + index * SWITCH_PITCH)
        finger = devices.mos(canvas, record["model"], record["ng"], record["finger_width"], record["l"],
                             switch_x, y, False, name)
        switch_rows.append((name, finger, y))
    switch_right = max(finger.activ[2] for _, finger, _ in switch_rows)
    pmos_gate_x = snap(switch_right + 1.2)
    spine_nets = ["iref"] + LEGS
    spine_x = {key: snap(pmos_gate_x + SPINE_PITCH * (index + 1)) for index, key in enumerate(spine_nets)}
    first_column = snap(spine_x[spine_nets[-1]] + 0.2 + 0.35 + STRAP)
    column_x = [snap(first_column + column * UNIT_PITCH) for column in range(columns)]
    x_ring_right = snap(column_x[-1] + STRAP + 0.25 + TIE)

    # mirror rows: tie strip, upright units, the iref line and the drain tracks over the units
    tracks = {name: index for index, name in enumerate(LEGS)}
    placed_units = []
    iref_lines, track_lines = [], []
    ties = []
    for row, names in enumerate(unit_grid):
        base = snap(row * row_pitch)
        y0 = snap(base + TIE + TIE_GAP)
        ties.append(base)
        gate_y = snap(y0 + gate_low + 0.3)
        track_y = {name: snap(gate_y + TRACK_PITCH * (tracks[name] + 1)) for name in LEGS}
        active = [column for column, name in enumerate(names) if name is not None]
        for column, name in enumerate(names):
            cx = column_x[column]
            place_upright(canvas, unit_cell, unit_activ, cx - unit_width / 2, y0)
            placed_units.append((name, cx, snap(y0 + unit_length / 2)))
            half = unit_width / 2
            canvas.box("Metal1", cx - half, base + TIE - 0.1, cx + half, y0 + source_top)
            # every drain runs down to the lowest track, so that each unit carries the same metal
            if name is not None:
                canvas.box("Metal1", cx - half, track_y[LEGS[0]] - 0.155, cx + half, y0 + drain_top)
                via(canvas, "Via1", cx, track_y[name])

        # gate: a poly bridge and a contact between every two active units, Via1 onto the iref line
        for left, right in zip(active, active[1:]):
            x0, x1 = column_x[left], column_x[right]
            mid = snap((x0 + x1) / 2)
            canvas.box("GatPoly", x0 + poly_half - 0.01, gate_y - 0.15, x1 - poly_half + 0.01, gate_y + 0.15)
            canvas.box("Cont", mid - 0.08, gate_y - 0.08, mid + 0.08, gate_y + 0.08)
            canvas.box("Metal1", mid - 0.15, gate_y - 0.16, mid + 0.15, gate_y + 0.16)
            via(canvas, "Via1", mid, gate_y)
        iref_right = snap((column_x[active[-2]] + column_x[active[-1]]) / 2 + 0.15)
        iref_lines.append(gate_y)
        canvas.box("Metal2", spine_x["iref"] - 0.2, gate_y - 0.15, iref_right, gate_y + 0.15)

        # drain tracks, every one across the whole row
        for name in LEGS:
            y = track_y[name]
            canvas.box("Metal2", spine_x[name] - 0.2, y - 0.15, column_x[active[-1]] + 0.15, y + 0.15)
            track_lines.append((name, y))

        # dummies: gates on a poly bridge to a contact outside the row, drains and gates to a strap on vss
        left_dummies = [column for column in range(columns) if column < active[0]]
        right_dummies = [column for column in range(columns) if column > active[-1]]
        for group, side in ((left_dummies, -1), (right_dummies, 1)):
            outer = column_x[group[0]] if side < 0 else column_x[group[-1]]
            inner = column_x[group[-1]] if side < 0 else column_x[group[0]]
            contact = snap(outer + side * UNIT_PITCH / 2)
            canvas.box("GatPoly", contact + side * 0.15, gate_y - 0.15, inner + side * poly_half, gate_y + 0.15)
            canvas.box("Cont", contact - 0.08, gate_y - 0.08, contact + 0.08, gate_y + 0.08)
            strap_inner = snap(outer + side * (UNIT_PITCH / 2 - 0.15))
            strap_outer = snap(outer + side * STRAP)
            canvas.box("Metal1", strap_inner, base, strap_outer, base + row_pitch + TIE)
            canvas.box("Metal1", strap_outer, y0 + drain_low, inner - side * unit_width / 2, y0 + drain_top)
    top_tie = snap(UNIT_ROWS * row_pitch)
    ties.append(top_tie)
    check_centroids(placed_units, "trim mirror")

    # substrate ties: a ring round the switches and the array, a strip under every inner row
    ring = devices.ptap_ring(canvas, x_left + TIE, TIE, x_ring_right - TIE, top_tie, TIE)
    for base in ties[1:-1]:
        strip_left = snap(column_x[0] - STRAP)
        devices.tie(canvas, "ptap1", strip_left, base, x_ring_right - TIE - strip_left, TIE)
        canvas.box("Metal1", strip_left, base + 0.06, x_ring_right - TIE, base + TIE - 0.06)

    # switches: poly bar under the fingers to a gate contact at the left, sources down, drains up
    vdd_gates, pmos_gate_rows = [], []
    source_links = []
    for name, finger, y in switch_rows:
        x0 = finger.activ[0]
        gate_y = snap(y - 0.33)
        canvas.box("GatPoly", x0 - 0.65, y - 0.48, finger.polys[-1][2], y - 0.18)
        canvas.box("Cont", x0 - 0.5, gate_y - 0.08, x0 - 0.34, gate_y + 0.08)
        canvas.box("Metal1", x0 - 0.62, y - 0.48, x0 - 0.22, y - 0.18)
        via(canvas, "Via1", x0 - 0.42, gate_y)
        if name in ("reference", "always"):
            canvas.box("Metal2", vdd_x - 0.2, y - 0.48, x0 - 0.22, y - 0.18)
            via(canvas, "Via2", vdd_x, gate_y)
            vdd_gates.append(gate_y)
        else:
            canvas.box("Metal2", x_left, y - 0.48, x0 - 0.22, y - 0.18)

        tower_x = snap(finger.activ[2] + 0.5)
        for centre in finger.sources:
            canvas.box("Metal1", centre - 0.08, y - 1.0, centre + 0.08, y + 0.1)
        canvas.box("Metal1", finger.sources[0] - 0.08, y - 1.0, tower_x + 0.2, y - 0.7)
        tower(canvas, "Metal1", "Metal4", tower_x, y - 0.85)
        canvas.box("Metal4", tower_x, y - 1.05, spine_x[name] + 0.2, y - 0.65)
        via(canvas, "Via3", spine_x[name], y - 0.85)
        source_links.append((name, snap(y - 0.85)))

        for centre in finger.drains:
            canvas.box("Metal1", centre - 0.08, y + 0.4, centre + 0.08, y + 1.2)
        if name == "reference":
            canvas.box("Metal1", finger.drains[0] - 0.08, y + 0.9, tower_x + 0.2, y + 1.2)
            tower(canvas, "Metal1", "Metal4", tower_x, y + 1.05)
            iref_y = snap(y + 1.05)
            canvas.box("Metal4", x_left, iref_y - 0.2, spine_x["iref"] + 0.2, iref_y + 0.2)
            via(canvas, "Via3", spine_x["iref"], iref_y)
        else:
            canvas.box("Metal1", finger.drains[0] - 0.08, y + 0.9, pmos_gate_x + 0.2, y + 1.2)
            tower(canvas, "Metal1", "Metal3", pmos_gate_x, y + 1.05)
            pmos_gate_rows.append(snap(y + 1.05))

    # spines: Via2 from the array's lines, Via3 from the switches' links
    for line_y in iref_lines:
        via(canvas, "Via2", spine_x["iref"], line_y)
    for name, y in track_lines:
        via(canvas, "Via2", spine_x[name], y)
    for key in spine_nets:
        if key == "iref":
            ys = iref_lines + [iref_y]
        else:
            ys = [y for name, y in track_lines + source_links if name == key]
        canvas.box("Metal3", spine_x[key] - 0.2, min(ys) - 0.25, spine_x[key] + 0.2, max(ys) + 0.25)
    pmos_gate_bus = snap(switch_rows[-1][2] + 1.8)
    canvas.box("Metal3", pmos_gate_x - 0.2, min(pmos_gate_rows) - 0.2, pmos_gate_x + 0.2, pmos_gate_bus + 0.2)
    via(canvas, "Via3", pmos_gate_x, pmos_gate_bus)
    vdd_bus = 0.3
    canvas.box("Metal4", vdd_x - 0.3, vdd_bus - 0.3, vdd_x + 0.3, vdd_bus + 0.3)
    canvas.box("Metal3", vdd_x - 0.2, vdd_bus - 0.2, vdd_x + 0.2, max(vdd_gates) + 0.2)
    via(canvas, "Via3", vdd_x, vdd_bus)

    # pmos mirror: rows of one PCell each, a dummy finger at both ends, units of two fingers about a drain
    pmos = mirror["pmos_diode"]
    unit_counts = {name: mirror[name]["ng"] // 2 for name in MIRROR}
    pmos_row_pitch = snap(NTAP + NTAP_GAP + pmos["finger_width"] + 0.85)
    pmos_grid = centroid_pattern(unit_counts, PMOS_ROWS, where)
    if any(row[0] is not None or row[-1] is not None or None in row[1:-1] for row in pmos_grid):
        raise RuntimeError("the PMOS rows are not of one length")
    pmos_units = len(pmos_grid[0]) - 2
    fingers = 2 * pmos_units + 2
    pmos_cell = devices.mos_pcell(canvas, pmos["model"], fingers, pmos["finger_width"], pmos["l"])
    pmos_activ = devices.activ_width(canvas, pmos_cell)
    a0 = snap(x_ring_right + 3.1)
    a1 = snap(a0 + pmos_activ)
    pmos_tracks = {name: index for index, name in enumerate(MIRROR)}
    pmos_gate_spine = snap(a0 - 1.0)
    vdd_column = snap(a0 - 2.1)
    vdd_tower = 1.0
    right_spines = {"pmos_sink": snap(a1 + 1.0), "pmos_feed": snap(a1 + 1.8), "pmos_output": snap(a1 + 2.6)}
    placed_pmos = []
    gate_bars, diode_tracks, spine_tracks = [], [], []
    ntap_bottom = 1.0
    ntaps = []
    for row, names in enumerate(pmos_grid):
        n = snap(ntap_bottom + row * pmos_row_pitch)
        yp = snap(n + NTAP + NTAP_GAP)
        ntaps.append(n)
        finger = devices.mos(canvas, pmos["model"], fingers, pmos["finger_width"], pmos["l"], a0, yp, False, "pmos")
        stripes = sorted(finger.sources + finger.drains)
        polys = finger.poly_centres
        if len(polys) != fingers:
            raise RuntimeError(f"the PMOS row has {len(polys)} poly stripes, not {fingers}")
        top = finger.top

        # ntap under the row, sources and the dummies' stripes down onto it
        devices.tie(canvas, "ntap1", a0 - 2.3, n, a1 + 0.5 - (a0 - 2.3), NTAP)
        canvas.box("Metal1", vdd_column - vdd_tower / 2, n + 0.2, a1 + 0.4, n + NTAP - 0.2)
        for index in [0] + list(range(1, len(stripes), 2)) + [len(stripes) - 1]:
            c = stripes[index]
            canvas.box("Metal1", c - 0.08, n + 0.5, c + 0.08, yp + 0.2)
        for dummy in (polys[0], polys[-1]):
            canvas.box("GatPoly", dummy - pmos["l"] / 2, yp - 0.52, dummy + pmos["l"] / 2, yp - 0.1)
            canvas.box("Cont", dummy - 0.08, yp - 0.45, dummy + 0.08, yp - 0.29)
            canvas.box("Metal1", dummy - 0.77, yp - 0.5, dummy + 0.77, yp - 0.24)

        # gate bar over the active fingers, Metal2 over it to the pmos_gate spine
        bar = devices.gate_bar(canvas, polys[1:-1], top, +1)
        canvas.box("Metal2", pmos_gate_spine - 0.2, bar[1], bar[2], bar[3])
        gate_bars.append(snap((bar[1] + bar[3]) / 2))

        # drains: Metal2 over each stripe, Via2 onto the Metal3 track of its group
        track_y = {name: snap(yp + 0.6 + PMOS_TRACK_PITCH * pmos_tracks[name]) for name in MIRROR}
        for unit, name in enumerate(names[1:-1]):
            c = stripes[2 * unit + 2]
            canvas.box("Metal1", c - 0.105, yp, c + 0.105, top)
            canvas.box("Metal2", c - 0.15, yp + 0.1, c + 0.15, top - 0.1)
            devices.via_column(canvas, "Via1", c, yp + 0.1, top - 0.1)
            via(canvas, "Via2", c, track_y[name])
            placed_pmos.append((name, c, snap((yp + top) / 2)))
        placed_pmos.append((None, stripes[0], snap((yp + top) / 2)))
        placed_pmos.append((None, stripes[-1], snap((yp + top) / 2)))
        for name in MIRROR:
            y = track_y[name]
            if name == "pmos_diode":
                canvas.box("Metal3", pmos_gate_spine - 0.2, y - 0.2, a1, y + 0.2)
                diode_tracks.append(y)
            else:
                canvas.box("Metal3", a0, y - 0.2, right_spines[name] + 0.2, y + 0.2)
                via(canvas, "Via3", right_spines[name], y)
                spine_tracks.append((name, y))
    check_centroids(placed_pmos, "PMOS mirror")

    # pmos_gate spine: gate bars, diode tracks and the bus from the switches
    for y in gate_bars:
        via(canvas, "Via2", pmos_gate_spine, y)
    canvas.box("Metal3", pmos_gate_spine - 0.2, min(diode_tracks + gate_bars) - 0.2,
               pmos_gate_spine + 0.2, pmos_gate_bus + 0.2)
    via(canvas, "Via3", pmos_gate_spine, pmos_gate_bus)
    canvas.box("Metal4", pmos_gate_x - 0.2, pmos_gate_bus - 0.2, pmos_gate_spine + 0.2, pmos_gate_bus + 0.2)

    # vdd: a Metal1 column over the ntaps, a tower of four vias a level, the bus to the switches' gates
    canvas.box("Metal1", vdd_column - vdd_tower / 2, ntaps[0], vdd_column + vdd_tower / 2, ntaps[-1] + NTAP - 0.2)
    tower(canvas, "Metal1", "Metal4", vdd_column, ntaps[0] + NTAP / 2, vdd_tower / 2)
    canvas.box("Metal4", vdd_x - 0.3, vdd_bus - 0.3, vdd_column, vdd_bus + 0.3)
    nwell_top = snap(max(gate_bars) + 0.5)
    canvas.box("NWell", a0 - 2.6, ntap_bottom - 0.3, a1 + 0.8, nwell_top)

    # vss from the ring along the bottom to the right-hand ties
    right_x = snap(a1 + 3.4)
    canvas.box("Metal1", x_ring_right - 0.1, 0.06, right_x + 0.1, TIE - 0.06)

    # Vb2 branch: the triode under the replica, their gates one poly stripe
    branch_x = snap(right_x + 0.5)
    triode_cell = devices.mos_pcell(canvas, triode["model"], 1, triode["finger_width"], triode["l"])
    replica_cell = devices.mos_pcell(canvas, replica["model"], 1, replica["finger_width"], replica["l"])
    triode_y = 1.5
    replica_y = snap(triode_y + triode["finger_width"] + 0.6)
    low = devices.Finger(canvas, triode_cell, branch_x, triode_y, False, "triode")
    high = devices.Finger(canvas, replica_cell, branch_x, replica_y, False, "replica")
    gate_x = high.poly_centres[0]
    canvas.box("GatPoly", gate_x - 0.065, low.top, gate_x + 0.065, high.bottom)
    canvas.box("Metal1", low.sources[0] - 0.08, low.bottom, low.sources[0] + 0.08, high.top)
    canvas.box("Metal1", low.drains[0] - 0.08, 0.3, low.drains[0] + 0.08, low.top)
    head = snap(gate_x + 0.145)
    canvas.box("GatPoly", gate_x - 0.065, high.top, gate_x + 0.065, high.top + 0.48)
    canvas.box("GatPoly", head - 0.15, high.top + 0.18, head + 0.15, high.top + 0.48)
    canvas.box("Cont", head - 0.08, high.top + 0.25, head + 0.08, high.top + 0.41)
    canvas.box("Metal1", head - 0.1, high.top + 0.2, high.drains[0] + 0.08, high.top + 0.46)
    canvas.box("Metal1", high.drains[0] - 0.08, high.bottom, high.drains[0] + 0.08, high.top + 0.46)

    # vb2: the branch to the feed's spine at the height of a feed track
    vb2_y = min(y for name, y in spine_tracks if name == "pmos_feed")
    vb2_tower = snap(high.drains[0] + 0.6)
    canvas.box("Metal1", high.drains[0] - 0.08, high.top + 0.2, vb2_tower + 0.2, high.top + 0.46)
    canvas.box("Metal1", vb2_tower - 0.2, high.top + 0.2, vb2_tower + 0.2, vb2_y + 0.2)
    tower(canvas, "Metal1", "Metal2", vb2_tower, vb2_y)
    canvas.box("Metal2", right_spines["pmos_feed"] - 0.2, vb2_y - 0.2, vb2_tower + 0.2, vb2_y + 0.2)
    via(canvas, "Via2", right_spines["pmos_feed"], vb2_y)

    # R_B upright, its upper head to the output's spine at the height of an output track
    bias_y = max(y for name, y in spine_tracks if name == "pmos_output")
    resistor_x = snap(vb2_tower + 1.5)
    probe = canvas.pcell(r_bias["model"], w=devices.um(r_bias["w"]), l=devices.um(r_bias["l"]), b=0)
    probe_heads = canvas.shapes_of(probe, "Metal1")
    resistor_y = snap(bias_y - (probe_heads[-1][1] + probe_heads[-1][3]) / 2)
    lower, upper, outline = devices.resistor(canvas, r_bias["model"], r_bias["w"], r_bias["l"], resistor_x, resistor_y)
    upper_x = snap((upper[0] + upper[2]) / 2)
    tower(canvas, "Metal1", "Metal2", upper_x, bias_y)
    canvas.box("Metal2", right_spines["pmos_output"] - 0.2, bias_y - 0.2, upper_x + 0.2, bias_y + 0.2)
    via(canvas, "Via2", right_spines["pmos_output"], bias_y)
    lower_y = snap((lower[1] + lower[3]) / 2)
    lower_x = snap((lower[0] + lower[2]) / 2)
    tower(canvas, "Metal1", "Metal2", lower_x, lower_y)

    # substrate tie of the right-hand devices and R_B's bulk
    right_end = snap(outline[2] + 1.0)
    devices.tie(canvas, "ptap1", right_x, 0.0, right_end - right_x, TIE)
    canvas.box("Metal1", right_x, 0.06, right_end, TIE - 0.06)

    spine_top = {}
    for name, x in right_spines.items():
        ys = [y for key, y in spine_tracks if key == name]
        spine_top[name] = max(ys) + 0.2

    # caps: a square of three c_vb2 and c_bias, bottom plates merged on vss
    strip_top = snap(max(top_tie + TIE, nwell_top, outline[3]))
    cap_y = snap(strip_top + 1.2)
    cap_x = snap(x_left + 0.6)
    big, small = c_vb2["w"], c_bias["w"]
    if c_vb2["l"] != big or c_bias["l"] != small:
        raise SizesError(f"sizes.json: {where}: the caps are drawn square")
    column2 = snap(cap_x + big + CAP_GAP)
    row2 = snap(cap_y + big + CAP_GAP)
    vb2_plates = [devices.capacitor(canvas, big, big, x, y) for x, y in ((cap_x, cap_y), (cap_x, row2), (column2, row2))]
    bias_plate = devices.capacitor(canvas, small, small, column2, cap_y)
    bottom_left, top_left, top_right = vb2_plates
    canvas.box("Metal5", bottom_left[0][2], bottom_left[0][1], bias_plate[0][0], bias_plate[0][3])
    canvas.box("Metal5", top_left[0][0], bottom_left[0][3], top_left[0][2], top_left[0][1])
    canvas.box("Metal5", top_left[0][2], top_right[0][1], top_right[0][0], top_right[0][3])
    middle = big / 2
    canvas.box("TopMetal1", cap_x + middle - 10, bottom_left[1][3] - 1, cap_x + middle + 10, top_left[1][1] + 1)
    canvas.box("TopMetal1", top_left[1][2] - 1, row2 + middle - 10, top_right[1][0] + 1, row2 + middle + 10)

    # landings: a TopMetal1 tongue from each top plate, TopVia1 onto Metal5, Via4 onto the spine
    def landing(plate, x, y, name):
        tongue = snap(min(max(x, plate[0] + 2.0), plate[2] - 2.0))
        if any(min(tongue, x) - 2.0 < tab < max(tongue, x) + 2.0 for tab in vss_tabs):
            raise RuntimeError(f"the {name} landing runs into a vss tab")
        canvas.box("TopMetal1", tongue - 1.1, y - 1.1, tongue + 1.1, plate[1] + 1.0)
        for offset in (-0.42, 0.42):
            canvas.box("TopVia1", tongue + offset - 0.21, y - 0.21, tongue + offset + 0.21, y + 0.21)
        canvas.box("Metal5", tongue - 0.8, y - 0.6, tongue + 0.8, y + 0.6)
        canvas.box("Metal5", min(tongue, x) - 0.3, y - 0.3, max(tongue, x) + 0.3, y + 0.3)
        via(canvas, "Via4", x, y)
        return y + 0.3

    # vss towers from the ring's top side up to the bottom plates
    vss_tabs = (column_x[2], column_x[columns // 2], column_x[-3])
    for x in vss_tabs:
        tower(canvas, "Metal1", "Metal5", x, top_tie + TIE / 2)
        canvas.box("Metal5", x - 0.5, top_tie + TIE / 2 - 0.2, x + 0.5, cap_y)

    spine_top["pmos_feed"] = landing(bottom_left[1], right_spines["pmos_feed"], snap(strip_top - 1.0), "vb2")
    spine_top["pmos_output"] = landing(bias_plate[1], right_spines["pmos_output"], snap(strip_top - 3.0), "bias")

    # port wires down to the bottom edge
    bottom = snap(cell.dbbox().bottom)
    for name, x in right_spines.items():
        canvas.box("Metal4", x - 0.2, bottom, x + 0.2, spine_top[name])
    canvas.box("Metal2", lower_x - 0.2, bottom, lower_x + 0.2, lower_y + 0.2)
    canvas.box("Metal4", vdd_column - vdd_tower / 2, bottom, vdd_column + vdd_tower / 2, ntaps[0] + NTAP / 2)

    # ports at the edges
    labels = {
        net["iref"]: ("Metal4", x_left + 0.1, iref_y),
        net["vdd"]: ("Metal4", vdd_column, bottom + 0.1),
        net["vss"]: ("Metal1", x_left + TIE / 2, (ring[1] + ring[3]) / 2),
        net["gate"]: ("Metal2", lower_x, bottom + 0.1),
        net["bias"]: ("Metal4", right_spines["pmos_output"], bottom + 0.1),
        net["vb2"]: ("Metal4", right_spines["pmos_feed"], bottom + 0.1),
        net["sink_gate"]: ("Metal4", right_spines["pmos_sink"], bottom + 0.1),
    }
    for name, finger, y in switch_rows:
        if name in trims:
            labels[trims[name]] = ("Metal2", x_left + 0.1, y - 0.33)
    ports = records.ports_of(spec, cell_name, labels)
    for name in ports:
        devices.port(canvas, *labels[name], name)

    box = cell.dbbox()
    return cell, {
        "nmos_pattern": pattern_text(unit_grid),
        "pmos_pattern": pattern_text(pmos_grid),
        "bbox": (snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)),
    }
