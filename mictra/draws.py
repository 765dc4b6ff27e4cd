"""Variants of a sized TIA, each with one sized quantity scaled, beside the clean design on every bench.

Each variant is a copy of the sizing output with one quantity scaled, netlisted into a folder of
its own, and every bench of the sign-off runs on its schematic through `signoff sim`. The table
gives each row's worst figure for the clean design and for each variant, so a variant that no row
tells from the clean design stands out.
"""

import copy
import itertools
import json
import math
import os
import re
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mictra import compare, crossings, netlist, offset, read_toml, record

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
CONFIG = "signoff/tia.toml"
BENCHES = ("ac", "loop", "noise", "supply", "psrr", "offset", "startup", "op", "drive")
CORNERS = ("tt", "ss_rbcs", "ff_rwcs", "ff_rbcs")
CLEAN = "clean"

# name: (quantity in the sizing output, factor)
VARIANTS = {
    "start-sense-l-quarter": ("devices.start_sense.l_um", 0.25),
    "start-sense-l-twice": ("devices.start_sense.l_um", 2.0),
    "pair-w-twice": ("size.pair.width_um", 2.0),
    "pair-w-four": ("size.pair.width_um", 4.0),
}

CHIP_NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<number>\d+)$")


class DrawsError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    at: tuple = ()
    samples: int = 0
    stretch: bool = False

    # the same figure name and margin as a crossing's limit
    bench = crossings.Limit.bench
    quantity = crossings.Limit.name
    margin = crossings.Limit.margin

    def limits(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"min {self.low:g}" if self.low is not None else f"max {self.high:g}"

    def points(self):
        """Each point of the row's range as ((name, value), ...), or the one nominal point."""
        names = [name for name, _ in self.at]
        return [tuple(zip(names, values)) for values in itertools.product(*(values for _, values in self.at))]


# variants

def scaled(data, quantity, factor):
    """A copy of the sizing output with one quantity, such as 'devices.start_sense.l_um', times factor."""
    data = copy.deepcopy(data)
    node = data
    keys = quantity.split(".")
    for key in keys[:-1]:
        node = node.get(key) if isinstance(node, dict) else None
    if not isinstance(node, dict) or keys[-1] not in node:
        raise DrawsError(f"the sizing output holds no {quantity}")
    value = node[keys[-1]]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DrawsError(f"{quantity} = {value!r} is not a number")
    node[keys[-1]] = round(value * factor, 6)
    return data


def chip_name(folder):
    """The chip name that reaches a folder under build through the link of the same name."""
    try:
        parts = Path(folder).resolve().relative_to(BUILD.resolve()).parts
    except ValueError:
        raise DrawsError(f"{folder} does not lie under {BUILD}") from None
    name = "-".join(parts)
    if not CHIP_NAME.match(name):
        raise DrawsError(f"{folder} gives the chip name '{name}', which signoff refuses")
    return name


def build(sizes, out, variants=VARIANTS):
    """The clean design and each variant, written and netlisted into out/NAME; {name: chip}."""
    try:
        data = json.loads(Path(sizes).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DrawsError(f"sizing output {sizes} can't be read: {error}") from None
    designs = {CLEAN: data} | {name: scaled(data, *rule) for name, rule in variants.items()}
    return {name: draw(name, design, Path(out) / name) for name, design in designs.items()}


def draw(name, design, folder):
    """One design written and netlisted into its folder; the chip name that reaches it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tia.json"
    path.write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")
    try:
        netlist.render(path, folder)
    except record.RecordError as error:
        raise DrawsError(f"{name}: {error}") from error

    # signoff names the run tia-$chip and takes the schematics from build/$chip, and a
    # name may hold no slash, so each design is reached through a link under build.
    chip = chip_name(folder)
    link = BUILD / chip
    if link.is_symlink():
        link.unlink()
    elif link.exists():
        raise DrawsError(f"{link} exists and is not a link")
    link.symlink_to(os.path.relpath(folder.resolve(), BUILD.resolve()))
    return chip


# rows

def _files(path):
    data = read_toml(path, "sign-off configuration", DrawsError)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    return [file for other in included for file in _files(REPO / other)] + [data]


def _row(entry):
    name, figure = entry.get("name"), entry.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise DrawsError(f"row {name}: figure {figure!r} is not BENCH.NAME")
    low, high = entry.get("min"), entry.get("max")
    for bound in (low, high):
        if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
            raise DrawsError(f"row {name}: a bound must be a number, not {bound!r}")
    if entry.get("samples") and entry.get("statistic") != "3sigma":
        raise DrawsError(f"row {name}: only the 3sigma statistic is read over samples")
    at = tuple((key, tuple(float(value) for value in (values if isinstance(values, list) else [values])))
               for key, values in sorted(entry.get("at", {}).items()))
    return Row(name, figure, None if low is None else float(low), None if high is None else float(high),
               at, int(entry.get("samples", 0)), bool(entry.get("stretch", False)))


def rows(config=CONFIG, benches=BENCHES):
    """The configuration's rows on the given benches."""
    found = [_row(entry) for data in _files(REPO / config) for entry in data.get("spec", [])]
    return [row for row in found if row.bench in benches]


# figures

def figures(text):
    """{(bench, name, corner, point): value} of the nominal lines of `signoff sim` output."""
    found = {}
    for line in text.splitlines():
        match = compare.SIM_LINE.match(line)
        if not match or match.group("mismatch"):
            continue
        try:
            point = tuple(sorted(compare.point(match.group("at"), line).items()))
        except compare.CompareError as error:
            raise DrawsError(str(error)) from None
        for entry in match.group("figures").split(","):
            name, equals, value = entry.strip().partition("=")
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not equals or not compare.FIGURE_NAME.fullmatch(name) or not math.isfinite(number):
                raise DrawsError(f"can't read '{entry.strip()}' in: {line.strip()}")
            found[(match.group("bench"), name, match.group("corner"), point)] = number
    return found


def sample_values(run_dir, row, corner):
    """The row's figure in each mismatch sample's log at one corner, read as the offset bench reads it."""
    folder = Path(run_dir) / "spec" / row.bench
    logs = sorted(path / "run.log" for path in folder.glob(f"{corner}_sample_*")
                  if SAMPLE_FOLDER.match(path.name) and SAMPLE_FOLDER.match(path.name)["corner"] == corner)
    if len(logs) != row.samples:
        raise DrawsError(f"{folder}: {len(logs)} samples at {corner}, not {row.samples}")

    values = []
    for log in logs:
        try:
            values.append(offset.read_printed(log.read_text(), (row.quantity,), str(log))[row.quantity])
        except OSError as error:
            raise DrawsError(f"{log}: {error.strerror}") from None
        except offset.OffsetError as error:
            raise DrawsError(str(error)) from None
    return values


def where(corner, point):
    units = {"temp": "{:g}C", "vdd": "{:.1f}V"}
    return " ".join([corner] + [units.get(name, name + "={:g}").format(value) for name, value in point])


def values(row, found, run_dir, corners):
    """Every (value, where) that the row holds: each corner and point, or mean +/- 3 sigma of the samples."""
    held = []
    for corner in corners:
        if row.samples:
            numbers = sample_values(run_dir, row, corner)
            mean, sigma = statistics.mean(numbers), statistics.stdev(numbers)
            held += [(mean - 3 * sigma, f"{corner} -3sigma"), (mean + 3 * sigma, f"{corner} +3sigma")]
            continue
        for point in row.points():
            key = (row.bench, row.quantity, corner, tuple(sorted(point)))
            if key not in found:
                raise DrawsError(f"row {row.name}: no {row.figure} at {where(corner, point)}")
            held.append((found[key], where(corner, point)))
    return held


def worst(row, held):
    """The (value, where) with the least margin; the first of equals."""
    return min(held, key=lambda entry: row.margin(entry[0]))


# runs

def sim(config, chip, run_dir, benches, corners, cores):
    """One `signoff sim` on the schematic of a design, its output kept beside its runs."""
    command = ["signoff", "sim", config, *benches, "--schematic", "--corner", ",".join(corners),
               "--out", str(run_dir), "-j", str(cores), "-D", f"chip={chip}"]
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    except FileNotFoundError:
        raise DrawsError("signoff is not installed") from None
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / "signoff-sim.log").write_text(result.stdout + result.stderr)
    try:
        compare.check_run(result.returncode, result.stdout, f"`{' '.join(command)}`, see {run_dir}/signoff-sim.log",
                          result.stderr)
    except compare.CompareError as error:
        raise DrawsError(str(error)) from None
    return result.stdout


def judge(held_rows, text, run_dir, corners):
    """{row name: (value, where)}, the worst of each row in one design's runs."""
    found = figures(text)
    return {row.name: worst(row, values(row, found, run_dir, corners)) for row in held_rows}


def run(sizes, out, config=CONFIG, cores=4, corners=CORNERS, benches=BENCHES, variants=VARIANTS, progress=print):
    """Every design's worst figure per row, {design: {row: (value, where)}}, and the rows."""
    held_rows = rows(config, benches)
    results, failed = {}, {}
    for name, chip in build(sizes, out, variants).items():
        run_dir = Path(out) / "runs" / name
        try:
            text = sim(config, chip, run_dir, benches, corners, cores)
            results[name] = judge(held_rows, text, run_dir, corners)
        except DrawsError as error:
            failed[name] = str(error)
        progress(f"ran {name} in {run_dir}")
    return held_rows, results, failed


def report(held_rows, results, failed=None):
    """The worst figure of each row for each design, then each design whose runs failed."""
    failed = failed or {}
    names = list(results)
    cells = {}
    for row in held_rows:
        for name in names:
            value, place = results[name][row.name]
            cells[row.name, name] = f"{value:.4g}{'*' if row.margin(value) < 0 else ''} {place}"
    width = max(len(cell) for cell in cells.values())
    label = {row.name: row.name + " (stretch)" * row.stretch for row in held_rows}
    first = max(len(text) for text in label.values())
    lines = [f"{'row':{first}}  {'limit':12}  " + "  ".join(f"{name:{width}}" for name in names)]
    for row in held_rows:
        lines.append(f"{label[row.name]:{first}}  {row.limits():12}  "
                     + "  ".join(f"{cells[row.name, name]:{width}}" for name in names))
    lines.append("* outside the row's limit")
    lines += [f"{name}: no figures, {reason}" for name, reason in failed.items()]
    return "\n".join(lines)
