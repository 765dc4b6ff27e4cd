"""The gm/ID tables against a direct operating point of the kit's model, off the grid."""

import math
from dataclasses import dataclass
from pathlib import Path

from mictra import gmid, lookup, read_toml

QUANTITIES = {"ID": "id_pct", "GM": "gm_pct", "CGG": "cgg_pct"}
POINT_FIELDS = {"device": str, "region": str, "length_um": float, "vgs": float, "vds": float, "vsb": float}

# gm/ID bands of the region labels at tt and 27 C, edges included (1/V)
BANDS = {"weak": (24.0, math.inf), "moderate": (10.0, 16.0), "strong": (0.0, 4.0)}
BANDS_CORNER = "tt"
BANDS_TEMP_C = gmid.TEMP_C


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    region: str
    length_um: float
    vgs: float
    vds: float
    vsb: float


@dataclass(frozen=True)
class Row:
    point: Point
    quantity: str
    table: float
    direct: float
    limit_pct: float

    @property
    def error_pct(self):
        return 100.0 * (self.table / self.direct - 1.0)

    @property
    def passed(self):
        return abs(self.error_pct) <= self.limit_pct


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CheckError(f"{where} must be a number, not {value!r}")
    return float(value)


def load_cases(path):
    path = Path(path)
    data = read_toml(path, "case file", CheckError)

    tolerance = data.get("tolerance")
    if not isinstance(tolerance, dict):
        raise CheckError(f"case file {path} has no [tolerance] table")
    limits = {}
    for quantity, key in QUANTITIES.items():
        if key not in tolerance:
            raise CheckError(f"case file {path}: missing tolerance.{key}")
        limits[quantity] = _number(tolerance[key], f"tolerance.{key}")
        if limits[quantity] <= 0:
            raise CheckError(f"case file {path}: tolerance.{key} must be positive")

    points = []
    for index, entry in enumerate(data.get("point", [])):
        where = f"case file {path}, point {index + 1}"
        if not isinstance(entry, dict) or set(entry) != set(POINT_FIELDS):
            raise CheckError(f"{where} needs exactly the fields {', '.join(POINT_FIELDS)}")
        values = {}
        for name, kind in POINT_FIELDS.items():
            if kind is str:
                if not isinstance(entry[name], str):
                    raise CheckError(f"{where}: {name} must be text")
                values[name] = entry[name]
            else:
                values[name] = _number(entry[name], f"{where}: {name}")
        if values["device"] not in {device.key for device in gmid.DEVICES}:
            raise CheckError(f"{where}: unknown device '{values['device']}'")
        if values["region"] not in BANDS:
            raise CheckError(f"{where}: unknown region '{values['region']}', not one of {', '.join(BANDS)}")
        points.append(Point(**values))
    if not points:
        raise CheckError(f"case file {path} holds no [[point]]")
    return limits, points


def in_band(region, gm_id):
    """Whether gm/ID lies in the band of the region label."""
    if region not in BANDS:
        raise CheckError(f"unknown region '{region}', not one of {', '.join(BANDS)}")
    if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) or not math.isfinite(gm_id):
        raise CheckError(f"gm/ID {gm_id!r} is not a finite number")
    low, high = BANDS[region]
    return low <= gm_id <= high and gm_id > 0


def band_text(region):
    low, high = BANDS[region]
    if high == math.inf:
        return f"{low:g} /V or more"
    if low == 0:
        return f"{high:g} /V or less"
    return f"{low:g} to {high:g} /V"


def check_regions(corner, points):
    """Each point's gm/ID in the table against the band of its region label."""
    outside = []
    for index, point in enumerate(points):
        device = corner[point.device]
        bias = {"length_um": point.length_um, "vgs": point.vgs, "vds": point.vds, "vsb": point.vsb}
        try:
            gm_id = device.lookup("GM", **bias) / device.lookup("ID", **bias)
        except lookup.TableError as error:
            raise CheckError(f"point {index + 1}: {error}") from error
        if not in_band(point.region, gm_id):
            outside.append(f"point {index + 1} ({point.device} {point.region}, L = {point.length_um:g} um, "
                           f"VGS = {point.vgs:g} V, VDS = {point.vds:g} V, VSB = {point.vsb:g} V) has gm/ID "
                           f"{gm_id:.4g} /V, outside {band_text(point.region)}")
    if outside:
        raise CheckError(f"region labels at {corner.name}: " + "; ".join(outside))


def direct(point, corner, temp_c, run_dir):
    """One operating point of one instance, with the table's own deck and op variables."""
    template = next(device for device in gmid.DEVICES if device.key == point.device)
    device = gmid.Device(template.key, template.model, template.prefix, template.terminals, (point.length_um,))
    vgs = gmid.Sweep(point.vgs, 0.01, 1)
    vds = gmid.Sweep(point.vds, 0.1, 1)
    gmid.simulate(corner, run_dir, vgs=vgs, vds=vds, vsb=(point.vsb,), devices=(device,), temp_c=temp_c)
    table = gmid.read_table(corner, run_dir, vgs=vgs, vds=vds, vsb=(point.vsb,), devices=(device,), temp_c=temp_c)
    return {quantity: float(table[f"{device.key}.{quantity}"][0, 0, 0, 0]) for quantity in QUANTITIES}


def run(table_path, case_path, run_root):
    limits, points = load_cases(case_path)
    corner = lookup.load(table_path)

    # The labels are held only at tt and 27 C, because the points are fixed voltages and the
    # threshold and kT/q move gm/ID across the band edges at 0 and 60 C as they do at ss and ff.
    temperatures = {device.temp_c for device in corner.devices.values()}
    if corner.name == BANDS_CORNER and temperatures == {BANDS_TEMP_C}:
        check_regions(corner, points)

    rows = []
    for index, point in enumerate(points):
        device = corner[point.device]
        measured = direct(point, corner.name, device.temp_c, Path(run_root) / f"point{index + 1}")
        for quantity, limit in limits.items():
            table = device.lookup(quantity, length_um=point.length_um, vgs=point.vgs, vds=point.vds, vsb=point.vsb)
            rows.append(Row(point, quantity, table, measured[quantity], limit))
    return rows


def worst(rows):
    """The row with the largest error against its own limit."""
    if not rows:
        raise CheckError("no rows to judge")
    return max(rows, key=lambda row: abs(row.error_pct) / row.limit_pct)


def report(rows):
    lines = [f"{'device':6} {'region':8} {'L um':>5} {'VGS':>6} {'VDS':>5} {'VSB':>5} {'quantity':8} "
             f"{'table':>12} {'direct':>12} {'error %':>8} {'limit %':>7}  verdict"]
    for row in rows:
        point = row.point
        lines.append(
            f"{point.device:6} {point.region:8} {point.length_um:5g} {point.vgs:6.3f} {point.vds:5.2f} "
            f"{point.vsb:5.2f} {row.quantity:8} {row.table:12.5g} {row.direct:12.5g} {row.error_pct:8.3f} "
            f"{row.limit_pct:7.2f}  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)
