"""Reader for a chip's spec file and its size record.

The layout generators and the schematic templates read the chip through this module only.
Every field is checked for presence, type and range, and any fault stops the reader with a
message naming the field, so a garbled record never reaches a drawing.
"""

import json
import math
import tomllib
from pathlib import Path

from mictra import KIT

GRID_UM = 0.005
BOUNDS = ("min", "max")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "tia.limits.toml"

# field: (type, least, greatest)
FIELDS = {
    "chip": (str, None, None),
    "kit": (str, None, None),
    "rf_ohm": (float, 1e3, 1e7),
    "vdd": (float, 1.0, 3.6),
    "vref": (float, 0.1, 3.5),
    "load_pf": (float, 0.0, 100.0),
    "size.pair.width_um": (float, 1.0, 2000.0),
    "size.pair.length_um": (float, 0.4, 10.0),
    "size.pair.fingers": (int, 1, 64),
    "size.rnet.segment_width_um": (float, 0.5, 10.0),
    "size.rnet.segment_length_um": (float, 0.5, 200.0),
    "size.rnet.order": (str, None, None),
}


class RecordError(ValueError):
    pass


def _lookup(data, dotted):
    node = data
    for key in dotted.split("."):
        if not isinstance(node, dict) or key not in node:
            raise RecordError(f"missing field '{dotted}'")
        node = node[key]
    return node


def field(data, dotted, kind, least=None, greatest=None):
    """One field of a spec file or sizing output, checked for presence, type and range."""
    value = _lookup(data, dotted)
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise RecordError(f"field '{dotted}' must be {kind.__name__}, not {value!r}")
    if kind is float and not math.isfinite(value):
        raise RecordError(f"field '{dotted}' is not a finite number: {value!r}")
    if least is not None and value < least:
        raise RecordError(f"field '{dotted}' = {value} is below {least}")
    if greatest is not None and value > greatest:
        raise RecordError(f"field '{dotted}' = {value} is above {greatest}")
    return value


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def check(data):
    """Return the record as a flat dict of checked fields with derived sizes added."""
    if not isinstance(data, dict):
        raise RecordError("spec file holds no table")
    record = {dotted: field(data, dotted, *rule) for dotted, rule in FIELDS.items()}

    if record["kit"] != KIT:
        raise RecordError(f"field 'kit' = '{record['kit']}': only {KIT} is supported")
    if not record["vref"] < record["vdd"]:
        raise RecordError("field 'vref' must lie below 'vdd'")

    # pair: two units a side, drawn A B B A
    unit_um = record["size.pair.width_um"] / 2
    finger_um = unit_um / record["size.pair.fingers"]
    if finger_um < 0.3 or not on_grid(finger_um):
        raise RecordError(
            f"field 'size.pair.fingers': finger width {finger_um:.4f} um is under 0.3 um or off the 5 nm grid")
    record["pair.unit_width_um"] = unit_um
    record["pair.finger_width_um"] = finger_um

    # resistor order: R for Rf, B for Rbias
    order = record["size.rnet.order"]
    if not order or set(order) - {"R", "B"}:
        raise RecordError(f"field 'size.rnet.order' = '{order}' must hold only R and B")
    if order.count("R") < 1 or order.count("B") < 1:
        raise RecordError("field 'size.rnet.order' needs at least one R and one B segment")
    for name in ("size.pair.length_um", "size.rnet.segment_width_um", "size.rnet.segment_length_um"):
        if not on_grid(record[name]):
            raise RecordError(f"field '{name}' = {record[name]} is off the 5 nm grid")
    return record


def _size(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RecordError(f"{where} must be a positive number, not {value!r}")
    if not on_grid(value):
        raise RecordError(f"{where} = {value:.6g} um is off the kit's {GRID_UM * 1e3:g} nm grid")
    return value


def device(data, name):
    """One device of a sizing output, checked, with the size of each drawn unit and finger.

    A MOS device is drawn as `units` equal devices of ng/units fingers of w/ng each, so the finger
    is what must lie on the grid."""
    where = f"device {name}"
    devices = data.get("devices")
    if not isinstance(devices, dict) or name not in devices:
        raise RecordError(f"missing field 'devices.{name}'")
    entry = devices[name]
    model = entry.get("model") if isinstance(entry, dict) else None
    if not isinstance(model, str) or not model:
        raise RecordError(f"{where}: model must be a name, not {model!r}")
    fingers = _count(entry, "ng", where)
    units = _count(entry, "units", where)
    if fingers % units:
        raise RecordError(f"{where}: ng = {fingers} is not a whole number of fingers in each of its {units} units")
    width = _size(entry.get("w_um"), f"{where}: w")
    finger = _size(width / fingers, f"{where}: finger width w/ng")
    length = _size(entry.get("l_um"), f"{where}: l")
    return {"model": model, "w_um": width, "l_um": length, "ng": fingers, "units": units,
            "unit_w_um": round(width / units, 6), "unit_ng": fingers // units, "finger_um": round(finger, 6)}


def passive(data, name):
    """One passive of a sizing output, checked: w_um, l_um and, for Rz, its segments."""
    passives = data.get("passives")
    if not isinstance(passives, dict) or name not in passives:
        raise RecordError(f"missing field 'passives.{name}'")
    part = passives[name]
    checked = {key: _size(part.get(key) if isinstance(part, dict) else None, f"{name}: {key.removesuffix('_um')}")
               for key in ("w_um", "l_um")}
    if name == "rz":
        checked["segments"] = _count(part, "segments", name)
    return checked


def check_drawn(data):
    """Refuse any device or passive of a sizing output that can't be drawn, naming it."""
    for name in data.get("devices", {}):
        device(data, name)
    for name in data.get("passives", {}):
        passive(data, name)
    passive(data, "rz")


def _count(part, key, where):
    value = part.get(key) if isinstance(part, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise RecordError(f"{where}: {key} must be a whole number of at least 1, not {value!r}")
    return value


def locked_rows(path=LIMITS):
    """The specification's rows, {name: {bound: value}}, from the locked limits file.

    A row gives a min, a max or both, and a row with both holds its figure between them."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"locked limits {path} can't be read: {error}") from error
    rows = {}
    for entry in data.get("spec", []):
        bounds = {bound: entry[bound] for bound in BOUNDS if bound in entry}
        if not bounds:
            raise RecordError(f"locked limits {path}: row {entry.get('name')} has no min or max")
        rows[entry["name"]] = {bound: _bound_value(entry.get("name"), bound, value, f"locked limits {path}: ")
                               for bound, value in bounds.items()}
        _check_order(entry.get("name"), rows[entry["name"]], f"locked limits {path}: ")
    if not rows:
        raise RecordError(f"locked limits {path} hold no row")
    return rows


def _bound_value(name, bound, value, where=""):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}row '{name}': {bound} must be a finite number, not {value!r}")
    return float(value)


def _check_order(name, bounds, where=""):
    if len(bounds) == 2 and not bounds["min"] < bounds["max"]:
        raise RecordError(f"{where}row '{name}': min = {bounds['min']:g} is not below max = {bounds['max']:g}")


def check_rows(data, locked):
    """The spec file's rows, each with the same bounds as the locked row and none looser."""
    rows = data.get("rows")
    if not isinstance(rows, dict):
        raise RecordError("missing table 'rows'")
    for name in rows:
        if name not in locked:
            raise RecordError(f"row '{name}' is not a row of the specification")
    checked = {}
    for name, limits in locked.items():
        if name not in rows:
            raise RecordError(f"missing row '{name}'")
        entry = rows[name]
        if not isinstance(entry, dict) or set(entry) != set(limits):
            wanted = " and ".join(f"'{bound}'" for bound in BOUNDS if bound in limits)
            raise RecordError(f"row '{name}' must give exactly {wanted}, as the locked row does")
        bounds = {}
        for bound in BOUNDS:
            if bound not in limits:
                continue
            value = _bound_value(name, bound, entry[bound])
            limit = limits[bound]
            if (bound == "max" and value > limit) or (bound == "min" and value < limit):
                raise RecordError(f"row '{name}': {bound} = {value:g} is looser than the locked {limit:g}")
            bounds[bound] = value
        _check_order(name, bounds)
        checked[name] = bounds
    return checked


def load(path):
    """A spec file (TOML) or the sizing tool's output (JSON), checked alike."""
    path = Path(path)
    try:
        text = path.read_bytes()
    except OSError as error:
        raise RecordError(f"spec file {path}: {error.strerror}") from error
    try:
        if path.suffix == ".json":
            data = json.loads(text.decode("utf-8"))
        else:
            data = tomllib.loads(text.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        raise RecordError(f"spec file {path} is not valid {'JSON' if path.suffix == '.json' else 'TOML'}: {error}") from error
    try:
        record = check(data)
        if path.suffix != ".json":
            record["rows"] = check_rows(data, locked_rows())
    except RecordError as error:
        raise RecordError(f"spec file {path}: {error}") from error
    record["data"] = data
    return record
