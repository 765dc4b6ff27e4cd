"""The start-up bench on every one-step move of a sizing.

Each variant is a copy of the sizing output with one sized quantity moved by one 5 nm grid step
per finger, up or down, netlisted into a folder of its own. The start-up bench runs through
`signoff sim` on the clean design and on every variant at each point of its sign-off rows. Every
run that gives no value is counted and listed with ngspice's error line, and the runs that miss
a row are counted apart from them.
"""

import copy
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from mictra import compare, draws, read_toml, record, spice, tia

REPO = draws.REPO
BUILD = draws.BUILD
CONFIG = draws.CONFIG
BENCH = "startup"
CORNERS = draws.CORNERS
CLEAN = draws.CLEAN
GRID_UM = record.GRID_UM
WORKERS = 3
DIRECTIONS = (("up", 1), ("down", -1))

# The lengths that the optimiser picks and the grid rounds. The other lengths are constants of
# the sizing, which a sizing run can't move.
SIZED_LENGTHS = (("pair-l", "size.pair.length_um"), ("mirror-l", "devices.mirror.l_um"),
                 ("second-l", "devices.second.l_um"))

# what signoff sim prints
SIM_LINE = re.compile(r"^(?P<bench>[a-z]+) (?P<corner>[a-z0-9_]+)(?P<mismatch> mismatch)?"
                      r"(?P<at>(?: [a-z_]+=[-+0-9.e]+)*): (?P<figures>.*)$")
ROW_LINE = re.compile(r"^row [a-z0-9_]+, (?:met|missed|not measured)\b")
CLOSING = "Not a sign-off."
FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")
POINT_PART = re.compile(r"_(?P<name>[a-z]+)_(?P<value>[-+0-9.e]+)")


class StepsError(ValueError):
    pass


class Unreachable(StepsError):
    """A move that the sizing can't draw, such as a finger under its least width."""


@dataclass(frozen=True)
class Quantity:
    """Fields that move together, each drawn as `sides` times the finger count (at `fingers`) equal parts."""
    name: str
    fields: tuple
    fingers: str | None = None
    sides: int = 1
    least: float = 0.0

    def parts(self, data):
        if self.fingers is None:
            return self.sides
        count = _value(data, self.fingers)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise StepsError(f"{self.fingers} = {count!r} is not a finger count")
        return self.sides * count


@dataclass(frozen=True)
class Design:
    name: str
    chip: str
    quantity: str = ""
    direction: str = ""
    change: str = ""


@dataclass(frozen=True)
class Result:
    """One run of the bench: its figures, or why it gave none and ngspice's error line."""
    design: str
    corner: str
    point: tuple
    values: dict = field(default_factory=dict)
    reason: str = ""
    error: str = ""

    @property
    def no_value(self):
        return bool(self.reason)

    @property
    def where(self):
        return draws.where(self.corner, self.point)


# quantities

def _node(data, dotted):
    node = data
    keys = dotted.split(".")
    for key in keys[:-1]:
        node = node.get(key) if isinstance(node, dict) else None
    if not isinstance(node, dict) or keys[-1] not in node:
        raise StepsError(f"the sizing output holds no {dotted}")
    return node, keys[-1]


def _value(data, dotted):
    node, key = _node(data, dotted)
    return node[key]


def quantities(data):
    """Every sized quantity: each device's width, the pair's, the sized lengths and the passives."""
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise StepsError("the sizing output holds no devices")
    found = [Quantity("pair-w", ("size.pair.width_um",), "size.pair.fingers", 2, tia.MIN_FINGER_UM)]
    found += [Quantity(f"{name}-w", (f"devices.{name}.w_um",), f"devices.{name}.ng", 1, tia.MIN_FINGER_UM)
              for name in devices]
    found += [Quantity(name, (dotted,)) for name, dotted in SIZED_LENGTHS]
    found += [Quantity(f"{name}-side", (f"passives.{name}.w_um", f"passives.{name}.l_um"), least=tia.CMIM_MIN_SIDE_UM)
              for name in ("cc", "cf")]
    found += [Quantity("rz-l", ("passives.rz.l_um",), least=tia.RPPD_MIN_LENGTH_UM),
              Quantity("rnet-l", ("size.rnet.segment_length_um",), least=tia.RPPD_MIN_LENGTH_UM)]
    return found


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def moved(data, quantity, steps):
    """A copy of the sizing output with the quantity moved by `steps` grid steps of each part; the change."""
    data = copy.deepcopy(data)
    parts = quantity.parts(data)
    changes = []
    for dotted in quantity.fields:
        node, key = _node(data, dotted)
        value = node[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StepsError(f"{dotted} = {value!r} is not a number")
        if not on_grid(value / parts):
            raise StepsError(f"{dotted} = {value:g} um is off the 5 nm grid in {parts} equal parts")
        part = round(value / parts + steps * GRID_UM, 6)
        if part < quantity.least - 1e-9:
            raise Unreachable(f"{dotted}: a part of {part:g} um lies under the least {quantity.least:g} um "
                              f"that the sizing draws")
        node[key] = round(value + steps * parts * GRID_UM, 6)
        changes.append(f"{dotted} {value:g} to {node[key]:g}")
    return data, ", ".join(changes)


def build(data, out):
    """The clean design and every one-step variant, netlisted into out/NAME: ({name: Design}, {name: reason})."""
    variants, unreachable = {CLEAN: (data, "", "", "")}, {}
    for quantity in quantities(data):
        for direction, steps in DIRECTIONS:
            name = f"{quantity.name}-{direction}"
            try:
                variant, change = moved(data, quantity, steps)
            except Unreachable as error:
                unreachable[name] = str(error)
                continue
            variants[name] = (variant, quantity.name, direction, change)

    designs = {}
    for name, (design, quantity, direction, change) in variants.items():
        try:
            chip = draws.draw(name, design, Path(out) / name)
        except draws.DrawsError as error:
            raise StepsError(str(error)) from error
        designs[name] = Design(name, chip, quantity, direction, change)
    return designs, unreachable


# rows

def startup_rows(config=CONFIG):
    """The rows on the start-up bench, which must share their points."""
    try:
        held = draws.rows(config, (BENCH,))
    except draws.DrawsError as error:
        raise StepsError(str(error)) from None
    if not held:
        raise StepsError(f"{config} holds no row on the {BENCH} bench")
    if any(row.samples for row in held):
        raise StepsError(f"a row on the {BENCH} bench is held over samples, which these runs don't draw")
    if len({row.at for row in held}) != 1:
        raise StepsError(f"the rows on the {BENCH} bench are held at different points")
    return held


def deck(config=CONFIG):
    data = read_toml(REPO / config, "sign-off configuration", StepsError)
    found = [entry.get("deck") for entry in data.get("bench", []) if entry.get("name") == BENCH]
    if len(found) != 1 or not isinstance(found[0], str):
        raise StepsError(f"{config} names no single deck for the {BENCH} bench")
    return REPO / found[0]


def md5(path):
    try:
        return hashlib.md5(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise StepsError(f"{path}: {error.strerror}") from None


# runs

def sim(chip, run_dir, corners=CORNERS, config=CONFIG):
    """One `signoff sim` of the bench on a design's schematic, on one core: (exit status, output)."""
    command = ["signoff", "sim", str(config), BENCH, "--schematic", "--corner", ",".join(corners),
               "--out", str(run_dir), "-j", "1", "-D", f"chip={chip}"]
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    except FileNotFoundError:
        raise StepsError("signoff is not installed") from None
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / "signoff-sim.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def _figures(text, names):
    """{name: value} of a line's finite figures, and why any of `names` is missing or unread."""
    entries = [entry.strip() for entry in text.split(",")]
    values = {}
    for entry in entries:
        name, equals, value = entry.partition("=")
        if not equals or not FIGURE_NAME.fullmatch(name):
            return {}, text.strip()
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            values[name] = number
    reasons = []
    for name in names:
        if name not in values:
            garbled = next((entry for entry in entries if entry.partition("=")[0] == name), None)
            reasons.append(f"can't read '{garbled}'" if garbled else f"no {name}")
    return values, ", ".join(reasons)


def parse_point(text, where):
    """{name: value} of a point such as ' temp=0.0 vdd=3.6'."""
    try:
        return compare.point(text, where)
    except compare.CompareError as error:
        raise StepsError(str(error)) from None


def log_folder(run_dir, corner, point):
    """The run folder of one corner and point, or None."""
    folder = Path(run_dir) / "spec" / BENCH
    pattern = re.compile(rf"^{re.escape(corner)}(?P<point>(?:_[a-z]+_[-+0-9.e]+)*)$")
    for path in sorted(folder.glob(f"{corner}*")) if folder.is_dir() else ():
        match = pattern.match(path.name)
        if not match:
            continue
        try:
            found = {part["name"]: float(part["value"]) for part in POINT_PART.finditer(match["point"])}
        except ValueError:
            continue
        if compare.same_point(found, dict(point)):
            return path
    return None


def error_line(run_dir, corner, point):
    folder = log_folder(run_dir, corner, point)
    if folder is None:
        return "no run folder"
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        return f"no log: {error.strerror}"
    found = spice.first_error(text)
    return found[1] if found else "no error line in its log"


def read(design, status, text, run_dir, held, corners=CORNERS):
    """A Result for every corner and point of the rows; a line this can't place fails the whole run."""
    if status not in (0, 1):
        raise StepsError(f"{design}: signoff sim ended with exit {status}, see {run_dir}/signoff-sim.log")
    names = [row.quantity for row in held]
    points = held[0].points()
    found = {}
    for line in text.splitlines():
        if not line.strip() or ROW_LINE.match(line) or line.startswith(CLOSING):
            continue
        match = SIM_LINE.match(line)
        if not match or match["bench"] != BENCH or match["mismatch"]:
            raise StepsError(f"{design}: can't read the line '{line.strip()}' in {run_dir}/signoff-sim.log")
        at = parse_point(match["at"], f"{design}: {line.strip()}")
        point = next((point for point in points if compare.same_point(at, dict(point))), None)
        if match["corner"] not in corners or point is None:
            raise StepsError(f"{design}: signoff ran {match['corner']}{match['at']}, which is no point of the rows")
        if (match["corner"], point) in found:
            raise StepsError(f"{design}: two lines at {draws.where(match['corner'], point)}")
        values, reason = _figures(match["figures"], names)
        found[match["corner"], point] = Result(design, match["corner"], point, values, reason)

    results = []
    for corner in corners:
        for point in points:
            result = found.get((corner, point)) or Result(design, corner, point, {}, "signoff printed no line")
            if result.no_value:
                result = Result(design, corner, point, result.values, result.reason, error_line(run_dir, corner, point))
            results.append(result)
    return results


def run_all(designs, out, held, workers, corners=CORNERS, config=CONFIG, progress=print):
    """{design: [Result]}, `workers` designs at once, each on one core; the first failure stops the queue."""
    if workers < 1:
        raise StepsError(f"workers must be at least 1, not {workers}")
    stop = threading.Event()

    def run_design(design):
        if stop.is_set():
            return None
        run_dir = Path(out) / "runs" / design.name
        status, text = sim(design.chip, run_dir, corners, config)
        return read(design.name, status, text, run_dir, held, corners)

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_design, design): design for design in designs.values()}
        try:
            for future in as_completed(futures):
                design = futures[future]
                results[design.name] = future.result()
                missing = sum(result.no_value for result in results[design.name])
                progress(f"ran {design.name} ({len(results)} of {len(designs)}): {missing} without a value")
        except BaseException:
            stop.set()
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    return {name: results[name] for name in designs}


# verdicts

def misses(row, results):
    """The runs with a value outside the row's limit."""
    return [result for result in results
            if row.quantity in result.values and row.margin(result.values[row.quantity]) < 0]


def worst(row, results):
    """The run with the least margin to the row among those with a value, the first of equals; None if none."""
    valued = [result for result in results if row.quantity in result.values]
    return min(valued, key=lambda result: row.margin(result.values[row.quantity])) if valued else None


def _each(results):
    return [result for runs in results.values() for result in runs]


# report

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def _temp_vdd(point):
    values = dict(point)
    return [f"{values['temp']:g}" if "temp" in values else "", f"{values['vdd']:.1f}" if "vdd" in values else ""]


def _points_text(at):
    units = {"temp": ("{:g}", " C"), "vdd": ("{:.1f}", " V")}
    parts = []
    for name, values in at:
        number, unit = units.get(name, ("{:g}", f" ({name})"))
        parts.append(" and ".join(number.format(value) for value in values) + unit)
    return "at " + " by ".join(parts)


def _short(reason):
    return "ngspice stopped" if reason.startswith("ngspice:") else reason.replace("|", "/")


def _shown(row, result):
    value = result.values.get(row.quantity)
    return "" if value is None else f"{value:.4g}"


def report(chip, sizes, bench, sums, designs, unreachable, held, results, command, corners=CORNERS):
    runs = _each(results)
    empty = [result for result in runs if result.no_value]
    missed = {row.name: misses(row, runs) for row in held}
    points = held[0].points()
    lines = [
        f"<!-- Generated by `{command}` (make steps), do not edit -->",
        f"# Start-up over one-step moves of the sizing, {chip}",
        "",
        f"We moved each sized quantity of `{_relative(sizes)}` (md5 {sums['sizes']}) by one 5 nm grid step per "
        f"finger, up and, separately, down, and ran the start-up bench `{_relative(bench)}` (md5 {sums['bench']}) "
        f"on the schematic of the clean design and of each variant through `signoff sim`, at the points of its "
        f"rows ({', '.join(row.name for row in held)}), {_points_text(held[0].at)}, at the corners "
        f"{', '.join(corners)}: {len(corners) * len(points)} runs a design. A run gives no value where ngspice "
        f"stops or a figure of these rows is missing or unreadable.",
        "",
        "A width moves by one step on each finger, so a device of ng fingers moves by ng steps and the pair, "
        "whose width is both sides, by twice its fingers. A capacitor's side moves its width and length together. "
        "A resistor's length is that of one of its segments, so Rz and the Rf array move by one step on each "
        "segment. "
        "The lengths that move are those the optimiser picks; the other lengths, Rz's width and the width of the "
        "Rf segments are constants of the sizing, which a sizing run can't move. "
        "Only the drawn sizes move: the capacitance and resistance that the sizing output records beside them "
        "stay as they were and are not read by the netlist.",
        "",
    ]
    lines += _table(["", "count"], [
        ["designs run, the clean one among them", str(len(results))],
        ["runs", str(len(runs))],
        ["runs without a value", str(len(empty))],
        *([f"runs that miss {row.name} ({row.figure} {row.limits()})", str(len(missed[row.name]))] for row in held),
    ])

    if unreachable:
        lines += ["", "## Moves not drawn", ""]
        lines += _table(["variant", "why"], [[name, reason] for name, reason in unreachable.items()])

    lines += ["", "## Runs without a value", ""]
    if empty:
        lines += _table(["design", "corner", "temp (C)", "vdd (V)", "reason", "ngspice error line"],
                        [[result.design, result.corner, *_temp_vdd(result.point), _short(result.reason),
                          f"`{result.error}`"] for result in empty])
    else:
        lines.append(f"Every one of the {len(runs)} runs gave a value.")

    lines += ["", "## Runs that miss a row", ""]
    missing_rows = [(row, result) for row in held for result in missed[row.name]]
    if missing_rows:
        lines += _table(["row", "design", "corner", "temp (C)", "vdd (V)", *(row.quantity for row in held)],
                        [[row.name, result.design, result.corner, *_temp_vdd(result.point),
                          *(_shown(other, result) for other in held)] for row, result in missing_rows])
    else:
        lines.append(f"No run with a value misses {' or '.join(row.name for row in held)}.")

    # per design
    lines += ["", "## Each design", ""]
    rows = []
    for name, design in designs.items():
        own = results[name]
        cells = [name, design.change or "as sized", str(sum(result.no_value for result in own))]
        cells += [str(len(misses(row, own))) for row in held]
        for row in held:
            found = worst(row, own)
            cells.append("" if found is None else f"{_shown(row, found)} {found.where}")
        rows.append(cells)
    lines += _table(["design", "change", "no value", *(f"miss {row.name}" for row in held),
                     *(f"worst {row.quantity}" for row in held)], rows)

    # per point
    lines += ["", "## Each point", ""]
    rows = []
    for corner in corners:
        for point in points:
            here = [result for result in runs if result.corner == corner and result.point == point]
            rows.append([corner, *_temp_vdd(point), str(sum(result.no_value for result in here)),
                         *(str(len(misses(row, here))) for row in held)])
    lines += _table(["corner", "temp (C)", "vdd (V)", "no value", *(f"miss {row.name}" for row in held)], rows)
    return "\n".join(lines) + "\n"


def write_csv(results, designs, held, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [row.quantity for row in held]
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["design", "quantity", "direction", "corner", "temp_c", "vdd_v", *names, "reason", "error"])
        for name, runs in results.items():
            design = designs[name]
            for result in runs:
                writer.writerow([name, design.quantity, design.direction, result.corner, *_temp_vdd(result.point),
                                 *(repr(result.values[figure]) if figure in result.values else "" for figure in names),
                                 result.reason, result.error])
    return path


def check(sizes, out, doc, workers, command, config=CONFIG, corners=CORNERS, progress=print):
    """Build and run every design, write the CSV and the document.

    Returns the runs without a value, {row: runs that miss it} and {move not drawn: why}."""
    held = startup_rows(config)
    bench = deck(config)
    try:
        text = Path(sizes).read_bytes()
        data = json.loads(text)
    except (OSError, ValueError) as error:
        raise StepsError(f"sizing output {sizes} can't be read: {error}") from None
    if not isinstance(data, dict):
        raise StepsError(f"sizing output {sizes} is not a JSON object")
    sums = {"sizes": hashlib.md5(text).hexdigest(), "bench": md5(bench)}

    designs, unreachable = build(data, out)
    results = run_all(designs, out, held, workers, corners, config, progress)
    write_csv(results, designs, held, Path(out) / "steps.csv")

    # The bench may be edited while the runs go on, and a mixed run would name the wrong text.
    if md5(bench) != sums["bench"]:
        raise StepsError(f"{_relative(bench)} changed while the runs went on; see {Path(out) / 'steps.csv'}")
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(report(data.get("chip"), sizes, bench, sums, designs, unreachable, held, results, command,
                          corners))
    runs = _each(results)
    return [result for result in runs if result.no_value], {row.name: misses(row, runs) for row in held}, unreachable


def summary(empty, missed, unreachable):
    lines = [f"not drawn: {name}: {reason}" for name, reason in unreachable.items()]
    lines += [f"no value: {result.design} {result.where}: {result.reason}; {result.error}" for result in empty]
    lines += [f"miss {name}: {result.design} {result.where}" for name, found in missed.items() for result in found]
    counts = ", ".join(f"{len(found)} miss {name}" for name, found in missed.items())
    return "\n".join([*lines, f"steps: {len(empty)} runs without a value, {counts}"])
