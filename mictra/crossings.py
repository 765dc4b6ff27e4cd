"""Every bench of the TIA at every vertex of the operating range, held to the sign-off's limits.

A vertex is one MOS corner, the resistor and capacitor corners at either extreme, 0 or 60 C and
3.0 or 3.6 V: 80 in all, without wiring allowances. Each vertex runs its benches one after
another in a folder of its own, and a run that can't be read stops the whole check. The
results go to a generated document, and the raw values to a CSV file beside the runs.
"""

import csv
import itertools
import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from mictra import points, read_toml, spice

REPO = points.REPO
BUILD = REPO / "build"
CONFIG = REPO / "signoff" / "tia.toml"

MOS = points.MOS
RES = ("bcs", "wcs")
CAP = ("bcs", "wcs")
TEMPS = (0.0, 60.0)
VDDS = (3.0, 3.6)
BENCHES = ("ac", "loop", "noise", "supply", "startup", "op")
DEVICES = ("pair_a", "pair_b", "mirror_a", "mirror_b", "tail", "second", "load", "bias_unit", "bias_k",
           "bias_diode", "bias_mirror")
SAT_MARGIN = "op.sat_margin_mv"
OFFSET = "op.vos_systematic_mv"
UNLIMITED = {"op": ("sat_margin_mv", "vos_systematic_mv", *(f"margin_{device}_mv" for device in DEVICES))}
FIGURE = re.compile(r"^(?P<bench>[a-z][a-z0-9_]*)\.(?P<name>[a-z][a-z0-9_]*)$")


class CrossingsError(ValueError):
    pass


@dataclass(frozen=True)
class Vertex:
    mos: str
    res: str
    cap: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.mos}-r{self.res}-c{self.cap}-{self.temp:g}C-{self.vdd:.1f}V"


VERTICES = tuple(Vertex(*values) for values in itertools.product(MOS, RES, CAP, TEMPS, VDDS))


@dataclass(frozen=True)
class Limit:
    """One figure's limit, the tightest of the rows that name it; rows are (name, min, max)."""
    figure: str
    low: float | None
    high: float | None
    unit: str
    rows: tuple

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def name(self):
        return self.figure.partition(".")[2]

    def margin(self, value):
        """How far inside the limit a value lies; below 0 it misses."""
        return min(value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf)

    def misses(self, value):
        return self.margin(value) < 0

    def text(self):
        unit = f" ({self.unit})" if " " in self.unit else f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        return f"min {self.low:g}{unit}" if self.low is not None else f"max {self.high:g}{unit}"

    def sources(self):
        names = []
        for name, low, high in self.rows:
            binds = (low is not None and low == self.low) or (high is not None and high == self.high)
            names.append(name if binds else f"{name} (looser)")
        return ", ".join(names)


# limits

def _files(path, parents=()):
    """(path, data) of a limits file after the files it includes; a relative include is from the repo."""
    path = Path(path)
    if path.resolve() in parents:
        raise CrossingsError(f"limits file {path} includes itself")
    data = read_toml(path, "limits file", CrossingsError)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise CrossingsError(f"limits file {path}: include must be a path or a list of paths")
    files = []
    for other in included:
        files += _files(REPO / other, (*parents, path.resolve()))
    return files + [(path, data)]


def _bound(row, key, where):
    value = row.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise CrossingsError(f"{where}: {key} must be a number, not {value!r}")
    return None if value is None else float(value)


def load_limits(config=CONFIG):
    """The limit of each figure that the crossing benches print, in bench order."""
    rows = {}
    for path, data in _files(config):
        specs = data.get("spec", [])
        if not isinstance(specs, list):
            raise CrossingsError(f"limits file {path}: spec must be an array of tables")
        for index, row in enumerate(specs):
            where = f"limits file {path}, spec {index + 1}"
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise CrossingsError(f"{where} has no name")
            match = FIGURE.match(str(row.get("figure", "")))
            if not match:
                raise CrossingsError(f"{where} ({row['name']}): figure {row.get('figure')!r} is not bench.name")
            if match["bench"] not in BENCHES:
                continue
            if "samples" in row:
                raise CrossingsError(f"{where} ({row['name']}) is held over samples, which a vertex run doesn't draw")
            low, high = _bound(row, "min", where), _bound(row, "max", where)
            if low is None and high is None:
                raise CrossingsError(f"{where} ({row['name']}) has neither min nor max")
            rows.setdefault(row["figure"], []).append((row["name"], low, high, str(row.get("unit", ""))))

    limits = []
    for figure, named in rows.items():
        lows = [low for _, low, _, _ in named if low is not None]
        highs = [high for _, _, high, _ in named if high is not None]
        limits.append(Limit(figure, max(lows) if lows else None, min(highs) if highs else None, named[0][3],
                            tuple((name, low, high) for name, low, high, _ in named)))
    if not limits:
        raise CrossingsError(f"limits file {config} holds no row for the benches {', '.join(BENCHES)}")
    return sorted(limits, key=lambda limit: BENCHES.index(limit.bench))


def wanted(limits):
    """The figure names to read from each bench's log."""
    return {bench: tuple(dict.fromkeys([*(limit.name for limit in limits if limit.bench == bench),
                                        *UNLIMITED.get(bench, ())]))
            for bench in BENCHES}


# runs

def read(log_text, names, where):
    """The named figures of a log; a crash line, or a missing, garbled or infinite figure fails."""
    try:
        figures = points.read_figures(log_text, names, where)
    except points.PointsError as error:
        raise CrossingsError(str(error)) from None

    # sat_margin_mv against the device margins
    if "sat_margin_mv" in figures and all(f"margin_{device}_mv" in figures for device in DEVICES):
        least = min(figures[f"margin_{device}_mv"] for device in DEVICES)
        if abs(least - figures["sat_margin_mv"]) > 1e-3:
            raise CrossingsError(f"{where}: sat_margin_mv = {figures['sat_margin_mv']:g} is not the least device "
                                 f"margin, {least:g}; the bench has devices this module doesn't know")
    return figures


def simulate(vertex, bench, names, chip, netlist, out):
    where = f"{vertex.name} {bench}"
    if not netlist.is_file():
        raise CrossingsError(f"{where}: no schematic {netlist}; run make netlists for {chip} first")
    run = points.Run(vertex.name, bench, chip, vertex.mos, vertex.res, vertex.cap, vertex.temp, vertex.vdd, {},
                     names)
    try:
        log = spice.run(Path(out) / vertex.name / bench, points.deck(run, netlist), kit=True)
    except (points.PointsError, spice.SpiceError) as error:
        raise CrossingsError(f"{where}: {error}") from error
    return read(log.read_text(), names, where)


def run_all(chip, limits, out, workers, build=BUILD, vertices=VERTICES):
    """{vertex: {bench.name: value}}, each vertex's benches in turn on one worker, `workers` vertices at once."""
    if workers < 1:
        raise CrossingsError(f"workers must be at least 1, not {workers}")
    netlist = (Path(build) / chip / "tia.spice").resolve()
    names = wanted(limits)
    stop = threading.Event()

    def run_vertex(vertex):
        figures = {}
        for bench in BENCHES:
            if stop.is_set():
                return None
            for name, value in simulate(vertex, bench, names[bench], chip, netlist, out).items():
                figures[f"{bench}.{name}"] = value
        return figures

    # The first failure stops the queue, and the vertices under way end after their current bench.
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_vertex, vertex): vertex for vertex in vertices}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            stop.set()
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    return {vertex: results[vertex] for vertex in vertices}


# verdicts

def worst(limit, values):
    """(vertex, value) with the least margin to the limit; the first in order on a tie."""
    vertex = min(values, key=lambda vertex: limit.margin(values[vertex]))
    return vertex, values[vertex]


def misses(limits, results):
    """(vertex, limit, value) of every figure outside its limit, in vertex order."""
    return [(vertex, limit, figures[limit.figure]) for vertex, figures in results.items() for limit in limits
            if limit.misses(figures[limit.figure])]


def least_device(figures):
    return min(DEVICES, key=lambda device: figures[f"op.margin_{device}_mv"])


# report

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def report(chip, netlist, limits, results, minutes, workers, command):
    missed = misses(limits, results)
    vertices = list(results)
    lines = [
        f"<!-- Generated by `{command}` (make crossings), do not edit -->",
        f"# TIA at the vertices of the operating range, {chip}",
        "",
        f"We ran the benches {', '.join(BENCHES[:-1])} and {BENCHES[-1]} on the schematic `{_relative(netlist)}` at "
        f"{len(vertices)} vertices: MOS {', '.join(MOS)}, resistors and capacitors at {' and '.join(RES)}, "
        f"{' and '.join(f'{temp:g}' for temp in TEMPS)} C, {' and '.join(f'{vdd:.1f}' for vdd in VDDS)} V, "
        f"without wiring allowances. Every figure is held to its row at every vertex. The run took "
        f"{minutes:.1f} minutes on {workers} workers.",
        "",
    ]

    # one line a figure
    rows = []
    for limit in limits:
        values = {vertex: figures[limit.figure] for vertex, figures in results.items()}
        vertex, value = worst(limit, values)
        count = sum(1 for value_at in values.values() if limit.misses(value_at))
        rows.append([limit.figure, limit.text(), limit.sources(), f"{value:.4g}", vertex.name, str(count)])
    lines += _table(["figure", "limit", "rows", "worst", "worst vertex", "vertices missing"], rows)

    # misses
    lines += ["", "## Misses", ""]
    if missed:
        lines += _table(["vertex", "figure", "value", "limit"],
                        [[vertex.name, limit.figure, f"{value:.4g}", limit.text()] for vertex, limit, value in missed])
    else:
        lines.append(f"No figure misses its limit at any of the {len(vertices)} vertices.")

    # figures without a limit
    offsets = {vertex: figures[OFFSET] for vertex, figures in results.items()}
    lowest, highest = min(offsets, key=offsets.get), max(offsets, key=offsets.get)
    tightest = min(results, key=lambda vertex: results[vertex][SAT_MARGIN])
    lines += [
        "", "## Figures without a limit", "",
        f"The systematic offset {OFFSET} runs from {offsets[lowest]:.3g} mV at {lowest.name} to "
        f"{offsets[highest]:.3g} mV at {highest.name}. The device margins have no rows of their own; at "
        f"{tightest.name}, where {SAT_MARGIN} is least, the least margin is {least_device(results[tightest])}'s.",
    ]

    # every vertex
    figures = [limit.figure for limit in limits] + [OFFSET]
    lines += ["", "## Every vertex", "",
              "Columns are the figures above in their units, then the systematic offset in mV.", ""]
    lines += _table(["vertex", *(figure.partition(".")[2] for figure in figures)],
                    [[vertex.name, *(f"{results[vertex][figure]:.3g}" for figure in figures)] for vertex in vertices])
    return "\n".join(lines) + "\n"


def write_csv(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = list(dict.fromkeys(name for values in results.values() for name in values))
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["vertex", "mos", "res", "cap", "temp_c", "vdd_v", *figures])
        for vertex, values in results.items():
            writer.writerow([vertex.name, vertex.mos, vertex.res, vertex.cap, f"{vertex.temp:g}", f"{vertex.vdd:.1f}",
                             *(repr(values[figure]) for figure in figures)])
    return path


def check(chip, out, doc, workers, command, config=CONFIG, build=BUILD):
    """Run every vertex, write the CSV and the document; the misses."""
    limits = load_limits(config)
    start = time.monotonic()
    results = run_all(chip, limits, out, workers, build)
    minutes = (time.monotonic() - start) / 60
    netlist = Path(build) / chip / "tia.spice"
    write_csv(results, Path(out) / "crossings.csv")
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(report(chip, netlist, limits, results, minutes, workers, command))
    return misses(limits, results)


def summary(missed, count=len(VERTICES)):
    lines = [f"{vertex.name} {limit.figure} {value:.4g} against {limit.text()}" for vertex, limit, value in missed]
    return "\n".join([*lines, f"crossings: {len(missed)} misses at {count} vertices"])
