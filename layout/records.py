class SizesError(Exception):
    pass


KINDS = {str: "a string", int: "an integer", list: "a list", dict: "an object", (int, float): "a number"}


def field(record, key, where, kind=None):
    if not isinstance(record, dict) or key not in record:
        raise SizesError(f"sizes.json: {where} has no field '{key}'")
    value = record[key]
    if kind is not None and (not isinstance(value, kind) or isinstance(value, bool)):
        raise SizesError(f"sizes.json: {where}.{key} is {value!r}, not {KINDS[kind]}")
    return value


def transistor(devices_, name, cell, count=False, model="sg13_lv_nmos"):
    where = f"cells.{cell}.devices.{name}"
    record = field(devices_, name, f"cells.{cell}.devices", dict)
    spec = {
        "model": field(record, "model", where, str),
        "w": float(field(record, "w", where, (int, float))),
        "l": float(field(record, "l", where, (int, float))),
        "ng": field(record, "ng", where, int),
        "finger_width": float(field(record, "finger_width", where, (int, float))),
        "nets": {terminal: field(record, terminal, where, str) for terminal in ("d", "g", "s", "b")},
        "count": field(record, "count", where, int) if count else 1,
        "segments": record.get("segments"),
    }
    if spec["model"] != model:
        raise SizesError(f"sizes.json: {where}.model is {spec['model']}; the layout draws {model} only")
    if spec["ng"] < 1:
        raise SizesError(f"sizes.json: {where}.ng is {spec['ng']}")
    if spec["finger_width"] > 5.0 + 1e-9:
        raise SizesError(f"sizes.json: {where}.finger_width {spec['finger_width']} um is over 5 um")
    if abs(spec["ng"] * spec["finger_width"] - spec["w"]) > 1e-6 * spec["w"] + 1e-9:
        raise SizesError(f"sizes.json: {where}: ng {spec['ng']} x finger_width {spec['finger_width']} is not w {spec['w']}")
    return spec


def resistor(devices_, name, cell, model):
    where = f"cells.{cell}.devices.{name}"
    record = field(devices_, name, f"cells.{cell}.devices", dict)
    if field(record, "model", where, str) != model:
        raise SizesError(f"sizes.json: {where}.model is not {model}")
    spec = {
        "model": model,
        "w": float(field(record, "w", where, (int, float))),
        "l": float(field(record, "l", where, (int, float))),
        "b": field(record, "b", where, int),
        "nets": {terminal: field(record, terminal, where, str) for terminal in ("plus", "minus", "bulk")},
    }
    if spec["b"] != 0:
        raise SizesError(f"sizes.json: {where}.b is {spec['b']}; only a straight resistor (b 0) is drawn")
    return spec


def capacitor(devices_, name, cell):
    where = f"cells.{cell}.devices.{name}"
    record = field(devices_, name, f"cells.{cell}.devices", dict)
    if field(record, "model", where, str) != "cap_cmim":
        raise SizesError(f"sizes.json: {where}.model is not cap_cmim")
    return {
        "w": float(field(record, "w", where, (int, float))),
        "l": float(field(record, "l", where, (int, float))),
        "count": field(record, "count", where, int) if "count" in record else 1,
        "nets": {terminal: field(record, terminal, where, str) for terminal in ("top", "bottom")},
    }


def inductor(devices_, name, cell):
    where = f"cells.{cell}.devices.{name}"
    record = field(devices_, name, f"cells.{cell}.devices", dict)
    if field(record, "model", where, str) != "inductor2":
        raise SizesError(f"sizes.json: {where}.model is not inductor2")
    spec = {
        "w": float(field(record, "w", where, (int, float))),
        "space": float(field(record, "space", where, (int, float))),
        "diameter": float(field(record, "diameter", where, (int, float))),
        "turns": field(record, "turns", where, int),
        "nets": {terminal: field(record, terminal, where, str) for terminal in ("plus", "minus", "bulk")},
    }
    if spec["turns"] < 1:
        raise SizesError(f"sizes.json: {where}.turns is {spec['turns']}")
    return spec


def ports_of(spec, cell, labels):
    """Check that the cell's ports are the nets that the drawing labels, and return them."""
    where = f"cells.{cell}"
    ports = field(spec, "ports", where, list)
    for name in ports:
        if name not in labels:
            raise SizesError(f"sizes.json: {where}.ports names {name}, which {cell} does not have")
    for name in labels:
        if name not in ports:
            raise SizesError(f"sizes.json: {where}.ports lacks {name}")
    return ports


def segments_of(record, name, cell, count=None):
    """The fingers of each instance that the schematic writes for a device, which the row draws as
    diffusion runs of their own."""
    segments = record["segments"]
    where = f"cells.{cell}.devices.{name}.segments"
    if segments is None:
        raise SizesError(f"sizes.json: {where} is missing")
    if sum(segments) != record["ng"] or any(size < 1 for size in segments):
        raise SizesError(f"sizes.json: {where} {segments} does not split ng {record['ng']}")
    if count is not None and len(segments) != count:
        raise SizesError(f"sizes.json: {where} has {len(segments)} instances, not {count}")
    return segments


