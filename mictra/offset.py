"""The TIA's input offset over many mismatch samples, held to the specification's offset rows.

`signoff sim` runs the offset bench at tt, one sample a folder, and we read every sample's log
ourselves. Both ends of mean +/- 3 sigma of each load are judged against the rows' min and max,
and the figures, a histogram and the netlist the run used go to a generated document.
"""

import csv
import hashlib
import os
import re
import statistics
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from mictra import KIT, points, read_toml

REPO = points.REPO
CONFIG = REPO / "signoff" / "tia.toml"
LIMITS = REPO / "signoff" / "tia.limits.toml"
BENCH = "offset"
DECK = "benches/tia/offset.spice"
CORNER = "tt"
SAMPLES = 400
SEED = 0
WORKERS = 4
LOADS = {"pt": "Pt-black", "au": "gold"}
FIGURES = {load: f"vos_{load}_mv" for load in LOADS}
COMMAND = "mictra offset"
TARGET = "make mc400"

# signoff numbers the samples of --seed S from S * 10000 + 1 and gives each deck its number as
# the ngspice seed, so more than 10000 samples would run into the next seed's draw.
SEED_STRIDE = 10_000
SEEDS = 100_000

SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<number>\d+)$")
DECK_SEED = re.compile(r"^\.option\s+seed\s*=\s*(?P<seed>\d+)\s*$", re.IGNORECASE | re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD_ENTRY = re.compile(rf"[a-z][a-z0-9_]*={NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\)")
SUMMARY = re.compile(rf"^{BENCH} [a-z0-9_]+ mismatch: (?P<figures>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>[\w.+-]+), (?P<status>met|missed|measured|not measured)(?: on the schematic)?: ")
CLOSING = re.compile(r"^Not a sign-off\. (?:Schematic of (?P<cells>.+?)|(?:Extracted|Configured) netlists); "
                     r"runs in ")


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    row: str
    low: float
    high: float
    unit: str
    samples: int


@dataclass(frozen=True)
class Spread:
    """Statistics of one load's samples; sigma is the sample standard deviation, with n - 1."""
    count: int
    mean: float
    sigma: float
    least: tuple
    greatest: tuple

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


@dataclass(frozen=True)
class Netlist:
    kind: str
    cells: str
    files: tuple


# limits

def load_limits(path=LIMITS):
    """{load: Limit} from the offset rows of the specification."""
    data = read_toml(path, "limits file", OffsetError)
    specs = data.get("spec", [])
    if not isinstance(specs, list):
        raise OffsetError(f"limits file {path}: spec must be an array of tables")
    limits = {}
    for load, figure in FIGURES.items():
        name = f"offset_{load}"
        rows = [row for row in specs if isinstance(row, dict) and row.get("name") == name]
        if len(rows) != 1:
            raise OffsetError(f"limits file {path} holds {len(rows)} rows named {name}, not 1")
        row, where = rows[0], f"limits file {path}, row {name}"
        if row.get("figure") != f"{BENCH}.{figure}":
            raise OffsetError(f"{where}: figure {row.get('figure')!r} is not {BENCH}.{figure}")
        if row.get("statistic") != "3sigma":
            raise OffsetError(f"{where}: statistic {row.get('statistic')!r} is not '3sigma', which this bench judges")
        bounds = {}
        for key in ("min", "max"):
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise OffsetError(f"{where}: {key} must be a number, not {value!r}")
            bounds[key] = float(value)
        if bounds["min"] > bounds["max"]:
            raise OffsetError(f"{where}: min {bounds['min']:g} is above max {bounds['max']:g}")
        limits[load] = Limit(name, bounds["min"], bounds["max"], str(row.get("unit", "")), int(row.get("samples", 0)))
    return limits


# one sample

def read_log(text, where):
    """{load: offset in mV} from one sample's ngspice log."""
    figures = read_printed(text, tuple(FIGURES.values()), where)
    return {load: figures[name] for load, name in FIGURES.items()}


def read_printed(text, names, where):
    """{name: value} of the named figures of one sample's log, each printed once by a run with no error."""
    counts = dict.fromkeys(names, 0)
    for number, line in enumerate(text.splitlines(), 1):
        line = points.PLOT.sub("", line.strip())
        name = re.split(r"[\s=]", line, maxsplit=1)[0]
        if name not in counts:
            continue
        if not points.PRINTED.match(line):
            raise OffsetError(f"{where}: line {number} of the log is garbled: {line.strip()}")
        counts[name] += 1
    twice = [name for name, count in counts.items() if count > 1]
    if twice:
        raise OffsetError(f"{where}: {', '.join(twice)} printed more than once")
    try:
        return points.read_figures(text, tuple(names), where)
    except points.PointsError as error:
        raise OffsetError(str(error)) from None


def deck_seed(text, where):
    seeds = DECK_SEED.findall(text)
    if len(seeds) != 1:
        raise OffsetError(f"{where}: the deck sets {len(seeds)} seeds, not 1")
    return int(seeds[0])


def sample_numbers(samples, seed):
    if not 2 <= samples <= SEED_STRIDE:
        raise OffsetError(f"samples must be 2 to {SEED_STRIDE}, not {samples}")
    if not 0 <= seed < SEEDS:
        raise OffsetError(f"seed must be 0 to {SEEDS - 1}, not {seed}")
    first = seed * SEED_STRIDE + 1
    return range(first, first + samples)


def _listing(numbers):
    shown = ", ".join(str(number) for number in numbers[:5])
    return shown + (f" and {len(numbers) - 5} more" if len(numbers) > 5 else "")


def read_samples(out, samples, seed, corner=CORNER):
    """{sample number: {load: offset in mV}} from the sample folders of a run, every one asked for."""
    folder = Path(out) / "spec" / BENCH
    found = {}
    if folder.is_dir():
        for path in folder.iterdir():
            match = SAMPLE_FOLDER.match(path.name)
            if match and match["corner"] == corner:
                found[int(match["number"])] = path
    wanted = sample_numbers(samples, seed)
    missing = [number for number in wanted if number not in found]
    if missing:
        raise OffsetError(f"{folder}: {len(found)} samples at {corner} of {samples} asked; "
                          f"no sample {_listing(missing)}")
    extra = sorted(set(found) - set(wanted))
    if extra:
        raise OffsetError(f"{folder}: samples {_listing(extra)} were not asked for with seed {seed}")

    values = {}
    for number in wanted:
        where = f"{corner} sample {number}"
        try:
            log = (found[number] / "run.log").read_text()
            deck = (found[number] / "run.sp").read_text()
        except OSError as error:
            raise OffsetError(f"{where}: {error.strerror}: {error.filename}") from None
        if deck_seed(deck, where) != number:
            raise OffsetError(f"{where}: the deck's seed is {deck_seed(deck, where)}, not {number}")
        values[number] = read_log(log, where)
    return values


# statistics

def spread(values):
    """Spread of {sample: value}; the least and greatest are (sample, value), the lower sample on a tie."""
    if len(values) < 2:
        raise OffsetError(f"a spread needs 2 samples or more, not {len(values)}")
    numbers = list(values.values())
    order = sorted(values)
    least = min(order, key=lambda sample: values[sample])
    greatest = max(order, key=lambda sample: values[sample])
    return Spread(len(numbers), statistics.fmean(numbers), statistics.stdev(numbers),
                  (least, values[least]), (greatest, values[greatest]))


def spreads(samples):
    return {load: spread({number: figures[load] for number, figures in samples.items()}) for load in LOADS}


def misses(limit, found):
    """The ends of mean +/- 3 sigma outside the limit, 'low' and 'high'; an end on the limit is met."""
    return [end for end, outside in (("low", found.low < limit.low), ("high", found.high > limit.high)) if outside]


def verdict(limit, found):
    ends = misses(limit, found)
    if not ends:
        return "met"
    return "missed at both ends" if len(ends) == 2 else f"missed at the {ends[0]} end"


# the run

def read_output(returncode, text, where):
    """{row: status} from signoff sim's output, and the cells named when it ran on their schematics.

    A run that failed, printed a line we can't place, or ended non-zero with no row missed fails."""
    rows, cells, closed = {}, None, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if (match := ROW_LINE.match(line)):
            rows[match["row"]] = match["status"]
        elif (match := CLOSING.match(line)):
            closed, cells = True, match["cells"]
        elif not ((match := SUMMARY.match(line)) and all(SPREAD_ENTRY.fullmatch(entry.strip())
                                                         for entry in match["figures"].split(","))):
            raise OffsetError(f"{where}: exit {returncode}, {line.strip()}")
    if not closed:
        raise OffsetError(f"{where}: exit {returncode} without signoff's closing line")
    unmeasured = [row for row, status in rows.items() if status not in ("met", "missed")]
    if unmeasured:
        raise OffsetError(f"{where}: rows {', '.join(unmeasured)} {rows[unmeasured[0]]}")
    if returncode != 0 and not (returncode == 1 and "missed" in rows.values()):
        raise OffsetError(f"{where}: exit {returncode} with no missed row to explain it")
    return rows, cells


def read_values(text, limits, where):
    """{row: (low end, high end, netlist)} from signoff's values.csv."""
    ends = {limit.row: [] for limit in limits.values()}
    netlists = {limit.row: set() for limit in limits.values()}
    for entry in csv.DictReader(text.splitlines()):
        if entry.get("row") not in ends:
            continue
        try:
            ends[entry["row"]].append(float(entry["value"]))
        except (TypeError, ValueError):
            raise OffsetError(f"{where}: {entry['row']} value {entry.get('value')!r} is not a number") from None
        netlists[entry["row"]].add(entry.get("netlist"))
    found = {}
    for row, values in ends.items():
        if len(values) != 2 or len(netlists[row]) != 1:
            raise OffsetError(f"{where}: {len(values)} values of {row} on {len(netlists[row])} netlists, "
                              f"not mean - 3 sigma and mean + 3 sigma on one")
        found[row] = (min(values), max(values), netlists[row].pop())
    return found


def netlist_used(cells, values, out):
    """Which netlist the run used, as signoff's closing line and its values.csv both say."""
    kinds = {kind for _, _, kind in values.values()}
    kind = "schematic" if cells else "extracted"
    if kinds != ({"schematic"} if cells else {"layout"}):
        raise OffsetError(f"signoff's closing line says {kind} netlists, its values.csv {', '.join(sorted(kinds))}")
    files = tuple(sorted(path for path in (Path(out) / "netlists").glob("*.spice")))
    if not files:
        raise OffsetError(f"{out}/netlists holds no netlist")
    return Netlist(kind, cells or "", files)


def simulate(chip, out, samples, seed, workers, config=CONFIG):
    """Run signoff sim once into out; its output and the command, kept beside the runs."""
    if workers < 1:
        raise OffsetError(f"workers must be at least 1, not {workers}")
    out = Path(out).resolve()
    command = ["signoff", "sim", _relative(config), BENCH, "--corner", CORNER, "--samples", str(samples),
               "--seed", str(seed), "-j", str(workers), "--out", _relative(out), "-D", f"chip={chip}"]

    # PDK names the kit for signoff's ngspice runs, because the machine's PDK may name another.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise OffsetError("signoff is not installed") from None
    out.mkdir(parents=True, exist_ok=True)
    log = out / "signoff-sim.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return command, result.returncode, result.stdout, log


# report

def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def report(chip, limits, found, netlist, seed, seconds, workers, command, signoff, figure, csv_path):
    count = found[next(iter(LOADS))].count
    sign_off_samples = {limit.samples for limit in limits.values()}
    lines = [
        f"<!-- Generated by `{command}` ({TARGET}), do not edit -->",
        f"# TIA input offset under mismatch, {chip}",
        "",
        f"The TIA closes its loop through Rf around a two-stage Miller op-amp, and its input offset shows at the "
        f"output as v(out) - v(vref). We ran the offset bench `{DECK}` at {CORNER} over {count} mismatch samples "
        f"with each electrode load, and held both ends of mean +/- 3 sigma to the specification's offset rows, "
        f"which the sign-off itself checks over {' and '.join(str(value) for value in sorted(sign_off_samples))} "
        f"samples.",
        "",
    ]

    # figures per load
    rows = []
    for load, limit in limits.items():
        spread_of = found[load]
        rows.append([LOADS[load], limit.row, f"{limit.low:g} to {limit.high:g}",
                     f"{spread_of.mean:.4f}", f"{spread_of.sigma:.4f}", f"{spread_of.low:.4f}", f"{spread_of.high:.4f}",
                     f"{spread_of.least[1]:.4f} (sample {spread_of.least[0]})",
                     f"{spread_of.greatest[1]:.4f} (sample {spread_of.greatest[0]})", verdict(limit, spread_of)])
    lines += _table(["load", "row", "limit (mV)", "mean (mV)", "sigma (mV)", "mean - 3 sigma (mV)",
                     "mean + 3 sigma (mV)", "least (mV)", "greatest (mV)", "verdict"], rows)
    lines += [
        "",
        "Sigma is the sample standard deviation, with n - 1 in the denominator. An end that lies on its limit "
        "meets it.",
        "",
        f"![Histogram of the offset of each load over {count} samples]({figure.name})",
        "",
    ]

    # the run
    files = ", ".join(f"`{_relative(path)}` (sha256 {_digest(path)})" for path in netlist.files)
    used = (f"the schematic of {netlist.cells}" if netlist.kind == "schematic"
            else "the netlists extracted from the layout")
    numbers = sample_numbers(count, seed)
    default = ", signoff's default and the draw that the sign-off run starts from" if seed == SEED else ""
    lines += [
        "## The run",
        "",
        f"We run the bench with `{TARGET}`, and here `{COMMAND}` called `{' '.join(signoff)}`. The run used "
        f"{used}, as signoff's closing line and its values.csv both say, and signoff's copy is {files}. The "
        f"samples were drawn with seed {seed}{default}. They are numbered {numbers[0]} to {numbers[-1]}, each "
        f"number being the sample's ngspice seed, and every sample gave both figures, which "
        f"`{_relative(csv_path)}` lists. The run took {seconds:.0f} s of wall time on {workers} workers, as "
        f"`{COMMAND}` timed it.",
    ]
    return "\n".join(lines) + "\n"


def write_figure(chip, limits, samples, found, path, command):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(LOADS), 1, figsize=(7, 6), sharex=True)
    for axis, (load, limit), color in zip(axes, limits.items(), ("C0", "C1")):
        values = [figures[load] for figures in samples.values()]
        spread_of = found[load]
        axis.hist(values, bins=30, color=color, alpha=0.8, label=f"{LOADS[load]}, {len(values)} samples")
        for bound in (limit.low, limit.high):
            axis.axvline(bound, color="k", linewidth=1.2)
        for end in (spread_of.low, spread_of.high):
            axis.axvline(end, color=color, linestyle="--", linewidth=1.0)
        axis.plot([], [], color="k", label=f"{limit.row} limits")
        axis.plot([], [], color=color, linestyle="--", label="mean +/- 3 sigma")
        axis.set(ylabel="samples")
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[-1].set(xlabel="offset v(out) - v(vref) (mV)")
    figure.suptitle(f"TIA offset of {chip} at {CORNER}, made by {COMMAND} ({TARGET})", fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": f"{COMMAND} ({TARGET})",
                                           "Description": f"generated by `{command}`"})
    plt.close(figure)
    return path


def write_csv(samples, path):
    path = Path(path)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sample", *FIGURES.values()])
        for number, figures in samples.items():
            writer.writerow([number, *(repr(figures[load]) for load in LOADS)])
    return path


def bench(chip, out, doc, workers, command, samples=SAMPLES, seed=SEED, config=CONFIG, limits_path=LIMITS):
    """Run the samples, judge them and write the document and its histogram; {load: ends missed}."""
    limits = load_limits(limits_path)
    sample_numbers(samples, seed)
    start = time.monotonic()
    signoff, returncode, output, log = simulate(chip, out, samples, seed, workers, config)
    where = f"`{' '.join(signoff)}`, see {_relative(log)}"

    # the netlist it ran on
    _, cells = read_output(returncode, output, where)
    out = Path(out)
    values_csv = out / "spec" / "values.csv"
    try:
        values = read_values(values_csv.read_text(), limits, _relative(values_csv))
    except OSError as error:
        raise OffsetError(f"{where}: {error.strerror}: {values_csv}") from None
    netlist = netlist_used(cells, values, out)

    # every sample
    drawn = read_samples(out, samples, seed)
    found = spreads(drawn)

    # values, histogram and document
    csv_path = write_csv(drawn, out / "offset.csv")
    doc = Path(doc)
    figure = write_figure(chip, limits, drawn, found, doc.with_suffix(".png"), command)
    seconds = time.monotonic() - start
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(report(chip, limits, found, netlist, seed, seconds, workers, command, signoff, figure,
                          csv_path))
    return {load: misses(limit, found[load]) for load, limit in limits.items()}, found, limits


def summary(missed, found, limits):
    lines = [f"{limit.row}: mean {found[load].mean:.4f} mV, sigma {found[load].sigma:.4f} mV, "
             f"mean +/- 3 sigma {found[load].low:.4f} to {found[load].high:.4f} mV against "
             f"{limit.low:g} to {limit.high:g}, {verdict(limit, found[load])}"
             for load, limit in limits.items()]
    return "\n".join(lines + [f"offset: {sum(1 for ends in missed.values() if ends)} of {len(missed)} loads missed"])
