"""The gm/ID tables against a direct operating point of the kit's model, off the grid."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from mictra import gmid, lookup

QUANTITIES = {"ID": "id_pct", "GM": "gm_pct", "CGG": "cgg_pct"}
POINT_FIELDS = {"device": str, "region": str, "length_um": float, "vgs": float, "vds": float, "vsb": float}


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
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"case file {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"case file {path} is not valid TOML: {error}") from error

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
        points.append(Point(**values))
    if not points:
        raise CheckError(f"case file {path} holds no [[point]]")
    return limits, points


def direct(point, corner, run_dir):
    """One operating point of one instance, with the table's own deck and op variables."""
    template = next(device for device in gmid.DEVICES if device.key == point.device)
    device = gmid.Device(template.key, template.model, template.prefix, template.terminals, (point.length_um,))
    vgs = gmid.Sweep(point.vgs, 0.01, 1)
    vds = gmid.Sweep(point.vds, 0.1, 1)
    gmid.simulate(corner, run_dir, vgs=vgs, vds=vds, vsb=(point.vsb,), devices=(device,))
    table = gmid.read_table(corner, run_dir, vgs=vgs, vds=vds, vsb=(point.vsb,), devices=(device,))
    return {quantity: float(table[f"{device.key}.{quantity}"][0, 0, 0, 0]) for quantity in QUANTITIES}


def run(table_path, case_path, run_root):
    limits, points = load_cases(case_path)
    corner = lookup.load(table_path)
    rows = []
    for index, point in enumerate(points):
        measured = direct(point, corner.name, Path(run_root) / f"point{index + 1}")
        device = corner[point.device]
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
