"""The sizing's predicted figures beside simulated and drawn ones.

The ac and loop benches run in ngspice at tt with the sizing's wiring allowances hung on the
schematic, as the model carries them. The other benches run through `signoff sim` on the
schematic at tt, the offset over 40 mismatch samples; the supply runs once more at the sizing's
worst allowed case, the noise at the worst vertex of the operating range, and the operating-point
bench where the mirror's saturation margin is least. The areas of the drawn row cells are read
from their GDS files. Each figure is judged by the rule that suits its kind: a ratio for positive
quantities, a difference for decibels, degrees and millivolts, and a signed ratio for the
systematic offset, each set to fail at a factor of 2 or its equivalent. A pair that fails stays a
failure unless signoff/pending lists it as a miss of the chip, and a listed pair that passes fails.
"""

import json
import math
import os
import re
import statistics
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from mictra import KIT, offset, points, readback, spice, tia

BENCHES = ("noise", "supply", "psrr", "offset")
WIRED = ("ac", "loop")
SAMPLES = 40
WORKERS = 3
LOADS = ("pt", "au")
PENDING = points.REPO / "signoff" / "pending"
# A miss narrows the locked row sizing:prediction to one chip's figure, such as
# sizing:prediction:rf47k.loop.pm_au_deg, because signoff/pending may only narrow locked rows.
PENDING_KEY = re.compile(r"^sizing:prediction:(?P<chip>[A-Za-z0-9_+-]+)\.(?P<figure>\S+)$")
SIM_LINE = re.compile(r"^(?P<bench>[a-z]+) (?P<corner>[a-z_]+)(?P<mismatch> mismatch)?"
                      r"(?P<at>(?: [a-z_]+=[-+0-9.e]+)*): (?P<figures>.*)$")
SPREAD = re.compile(r"^(?P<least>\S+)\.\.(?P<most>\S+)\(sigma (?P<sigma>\S+)\)$")
FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_ENTRY = re.compile(rf"[a-z][a-z0-9_]*=(?:{NUMBER}|{NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\))")
ROW_MET = re.compile(r"^row [a-z0-9_]+, met on the (?:schematic|layout)[^:]*: ")
ROW_MISSED = re.compile(r"^row [a-z0-9_]+, missed on the (?:schematic|layout)[^:]*: ")

# signoff's own tt corner, where the ac and loop benches run with the allowances
TT = {"mos": "tt", "res": "typ", "cap": "typ", "temp": 27.0, "vdd": 3.3}

# The worst allowed case of the supply: the sizing budgets it with mos_ss at res_bcs, 60 C and 3.6 V.
WORST_CORNER = "ss_rbcs"
WORST_MOS = "ss"
WORST_AT = {"temp": tia.WORST_TEMP_C, "vdd": tia.WORST_VDD}

# The mirror's saturation margin is least with mos_ff at res_bcs, 60 C and 3.6 V.
MARGIN_CORNER = "ff_rbcs"
MARGIN_MOS = "ff"
MARGIN_AT = WORST_AT
MARGIN_POINT = tia.range_name(MARGIN_MOS, tia.WORST_RES, tia.WORST_TEMP_C, tia.WORST_VDD)

# The noise is highest with mos_ss at res_bcs, 60 C and 3.0 V.
NOISE_CORNER = "ss_rbcs"
NOISE_MOS = "ss"
NOISE_AT = {"temp": tia.WORST_TEMP_C, "vdd": min(tia.RANGE_VDDS)}
NOISE_POINT = tia.range_name(NOISE_MOS, tia.WORST_RES, tia.WORST_TEMP_C, min(tia.RANGE_VDDS))


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    """How a kind of figure is judged: 'ratio', 'signed' (ratio of equal signs) or 'difference'."""
    kind: str
    tolerance: float
    unit: str = ""

    def measure(self, predicted, simulated):
        if self.kind == "difference":
            return predicted - simulated
        if simulated == 0 or predicted == 0:
            return math.inf
        return predicted / simulated

    def passed(self, predicted, simulated):
        measure = self.measure(predicted, simulated)
        if self.kind == "difference":
            return abs(measure) < self.tolerance
        return 0 < measure and 1 / self.tolerance < measure < self.tolerance

    def describe(self):
        if self.kind == "difference":
            return f"difference under {self.tolerance:g} {self.unit}"
        if self.kind == "signed":
            return f"same sign, ratio within {self.tolerance:g}"
        return f"ratio within {self.tolerance:g}"


FACTOR = 2.0
RATIO = Rule("ratio", FACTOR)
SIGNED = Rule("signed", FACTOR)

# 6 dB is a factor of 2 in the quantity behind a decibel figure.
DECIBELS = Rule("difference", 20 * math.log10(FACTOR), "dB")

# 11 deg is the cushion the sizing first held each phase margin to above its row. It stays
# fixed, so that a wider margin in the sizing never widens the comparison.
DEGREES = Rule("difference", 11.0, "deg")

# The sizing holds every saturation margin 100 mV and the row asks 50 mV, so a prediction within
# 50 mV of the bench keeps the row met. Like the degrees, it stays fixed if the sizing's margin grows.
MILLIVOLTS = Rule("difference", 50.0, "mV")

# bench figure: where the sizing's output holds its prediction, and the rule
COMPARED = {}
for _load in LOADS:
    _tt = ("predicted", "tt", _load)
    COMPARED.update({
        f"ac.zt_error_{_load}_pct": (_tt + ("zt_error_pct",), RATIO),
        f"ac.bw_{_load}_mhz": (_tt + ("bw_mhz",), RATIO),
        f"loop.pm_{_load}_deg": (_tt + ("pm_deg",), DEGREES),
        f"loop.ugf_{_load}_mhz": (_tt + ("ugf_mhz",), RATIO),
        f"noise.in_{_load}_pa": (_tt + ("in_pa",), RATIO),
        f"supply.idd_{_load}_ua": (_tt + ("idd_ua",), RATIO),
        f"psrr.psrr_{_load}_db": (_tt + ("psrr_db",), DECIBELS),
        f"offset.vos_{_load}_mv_3sigma": (_tt + ("vos_mv",), RATIO),
        f"offset.vos_{_load}_mv_mean": (_tt + ("vos_mean_mv",), SIGNED),
    })
COMPARED.update({
    "supply_worst.idd_pt_ua": (("supply_worst", "idd_ua", WORST_MOS), RATIO),
    "supply_worst.idd_au_ua": (("supply_worst", "idd_ua", WORST_MOS), RATIO),
    "range_noise.in_pt_pa": (("range", NOISE_POINT, "pt", "in_pa"), RATIO),
    "range_noise.in_au_pa": (("range", NOISE_POINT, "au", "in_pa"), RATIO),
    "range_op.margin_mirror_b_mv": (("range", MARGIN_POINT, "headroom", "mirror"), MILLIVOLTS),
    "drawn.tia_pair_um2": (("area_parts_um2", "tia_pair"), RATIO),
    "drawn.tia_rnet_um2": (("area_parts_um2", "tia_rnet"), RATIO),
})

# figure: factor from the sizing's unit to the bench's
SCALES = {"range_op.margin_mirror_b_mv": 1e3}

# figures before the dot: where they were simulated or drawn
SOURCES = {
    "ac, loop": "ngspice at tt, 27 C, 3.3 V, with the wiring allowances on vin, first_b, comp and out",
    "noise, supply, psrr, offset": f"signoff sim at tt, the offset's mean and 3 sigma over {SAMPLES} samples",
    "supply_worst": f"signoff sim at {WORST_CORNER}, {WORST_AT['temp']:g} C, {WORST_AT['vdd']:g} V",
    "range_noise": f"signoff sim at {NOISE_CORNER}, {NOISE_AT['temp']:g} C, {NOISE_AT['vdd']:.1f} V",
    "range_op": f"signoff sim at {MARGIN_CORNER}, {MARGIN_AT['temp']:g} C, {MARGIN_AT['vdd']:g} V",
    "drawn": "the boxes of the drawn cells' GDS files",
}


@dataclass(frozen=True)
class Pair:
    figure: str
    predicted: float
    simulated: float
    rule: Rule = RATIO
    listed: str = ""

    @property
    def measure(self):
        return self.rule.measure(self.predicted, self.simulated)

    @property
    def passed(self):
        return self.rule.passed(self.predicted, self.simulated)

    @property
    def held(self):
        """Passed its rule unlisted, or failed it as a miss listed in signoff/pending."""
        return self.passed != bool(self.listed)

    @property
    def verdict(self):
        if self.listed:
            return "listed miss" if not self.passed else "FAIL, listed but passes"
        return "pass" if self.passed else "FAIL"


def parse(text, corner="tt", benches=BENCHES, prefixes=None, at=None, samples=None):
    """Figures of `signoff sim` output lines such as 'ac tt: rf=1.0004e+05, zt_pt=1.0005e+05',
    each named by its bench or by the bench's entry in prefixes.

    Only the lines at the point `at`, {name: value}, are read, and without it only the lines that
    name no point. A row held over the operating range prints its bench once more at each point
    of the range, and those lines would otherwise overwrite the nominal figures.

    A mismatch figure prints as 'least..most(sigma s)'; its mean comes from the samples' own
    values, {figure: [value, ...]}, where they are given."""
    prefixes = prefixes or {}
    figures = {}
    for line in text.splitlines():
        match = SIM_LINE.match(line)
        if (not match or match.group("bench") not in benches or match.group("corner") != corner
                or (match.group("mismatch") and match.group("bench") != "offset")
                or not same_point(point(match.group("at"), line), at or {})):
            continue
        for entry in match.group("figures").split(","):
            name, equals, value = entry.strip().partition("=")
            if not equals or not FIGURE_NAME.fullmatch(name):
                raise CompareError(f"can't read '{entry.strip()}' in: {line.strip()}")
            key = f"{prefixes.get(match.group('bench'), match.group('bench'))}.{name}"
            spread = SPREAD.match(value)
            try:
                if spread:
                    figures[f"{key}_3sigma"] = 3 * float(spread.group("sigma"))
                else:
                    figures[key] = float(value)
            except ValueError:
                raise CompareError(f"figure {match.group('bench')}.{name}: '{value}' is not a number") from None
    missing = [bench for bench in benches
               if not any(key.startswith(f"{prefixes.get(bench, bench)}.") for key in figures)]
    if missing:
        where = " ".join([corner] + [f"{name}={value:g}" for name, value in (at or {}).items()])
        raise CompareError(f"no figures from {', '.join(missing)} at {where}")
    return figures


def point(text, line):
    """The point a line names, such as ' temp=60.0 vdd=3.6', as {name: value}."""
    values = {}
    for entry in text.split():
        name, _, value = entry.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise CompareError(f"can't read the point '{entry}' in: {line.strip()}") from None
    return values


def same_point(found, wanted):
    return found.keys() == wanted.keys() and all(math.isclose(found[name], wanted[name]) for name in found)


def lookup(sizes, path):
    node = sizes
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise CompareError(f"the sizing's output holds no {'.'.join(path)}")
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)):
        raise CompareError(f"the sizing's output holds no number at {'.'.join(path)}")
    return float(node)


def pairs(sizes, simulated):
    """Every compared figure, predicted beside simulated or drawn."""
    rows = []
    for figure, (path, rule) in COMPARED.items():
        if figure not in simulated:
            raise CompareError(f"the runs give no {figure}")
        rows.append(Pair(figure, lookup(sizes, path) * SCALES.get(figure, 1.0), simulated[figure], rule))
    return rows


def sim(config, chip, out_dir, benches, corner, samples=0, at=None, workers=WORKERS):
    """One `signoff sim` run on the schematic, its output checked and kept in its folder."""
    out_dir = Path(out_dir)
    command = ["signoff", "sim", config, *benches, "--schematic", "--corner", corner, "--samples", str(samples),
               "-j", str(workers), "-D", f"chip={chip}", "--out", str(out_dir)]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value:g}"]

    # PDK names the kit for signoff's ngspice runs, because the machine's PDK may name another.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise CompareError("signoff is not installed") from None
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "signoff-sim.log").write_text(result.stdout + result.stderr)
    check_run(result.returncode, result.stdout, f"`{' '.join(command)}`, see {out_dir}/signoff-sim.log",
              result.stderr)
    return result.stdout


def wired_run(chip, bench):
    """The bench at tt with the sizing's wiring allowances, reading the figures compared from it."""
    names = tuple(figure.partition(".")[2] for figure in COMPARED if figure.partition(".")[0] == bench)
    if not names:
        raise CompareError(f"no compared figure comes from the {bench} bench")
    return points.Run(f"{bench}-wiring-tt", bench, chip, wiring=points.wiring(), figures=names, **TT)


def wired(chip, netlist, out_dir, bench):
    """{bench.figure: value} of one bench run in ngspice at tt with the wiring allowances."""
    run = wired_run(chip, bench)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CompareError(f"no schematic {netlist}")
    try:
        log = spice.run(Path(out_dir) / run.name, points.deck(run, netlist.resolve()), kit=True)
        figures = points.read_figures(log.read_text(), run.figures, f"{run.label} with the wiring allowances")
    except (points.PointsError, spice.SpiceError) as error:
        raise CompareError(f"{run.bench} at tt with the wiring allowances: {error}") from error
    return {f"{bench}.{name}": value for name, value in figures.items()}


def figures_line(line):
    match = SIM_LINE.match(line)
    return bool(match) and all(FIGURE_ENTRY.fullmatch(entry.strip()) for entry in match.group("figures").split(","))


def check_run(returncode, output, where, errors=""):
    """Fail a run that broke or measured nothing.

    Every line must be a line of figures, a row met or missed, or signoff's closing line, which
    must end the output, and one line of figures at least must be there. Anything on stderr fails,
    since a crash puts its traceback there. A missed row also ends signoff sim with 1, and the
    comparison needs only the figures, so a run passes here with exit 1 only where it printed a
    missed row and nothing else went wrong."""
    lines = [line for line in output.splitlines() if line.strip()]
    unread = []
    missed = measured = 0
    for number, line in enumerate(lines, 1):
        if ROW_MET.match(line) or (number == len(lines) and offset.CLOSING.match(line)):
            continue
        if ROW_MISSED.match(line):
            missed += 1
        elif figures_line(line):
            measured += 1
        else:
            unread.append(line.strip())
    if unread:
        raise CompareError(f"{where}: exit {returncode}, {unread[0]}")
    told = [line.strip() for line in errors.splitlines() if line.strip()]
    if told:
        raise CompareError(f"{where}: exit {returncode}, on stderr: {told[-1]}")
    if not lines or not offset.CLOSING.match(lines[-1]):
        raise CompareError(f"{where}: exit {returncode} without signoff's closing line")
    if not measured:
        raise CompareError(f"{where}: exit {returncode} with no line of figures")
    if returncode == 0 or (returncode == 1 and missed):
        return
    raise CompareError(f"{where}: exit {returncode} with no missed row to explain it")


def offset_means(out_dir, corner="tt", samples=SAMPLES):
    """Mean of each offset figure over the mismatch samples, each sample's log read as the offset bench reads it."""
    try:
        drawn = offset.read_samples(out_dir, samples, offset.SEED, corner)
    except offset.OffsetError as error:
        raise CompareError(f"offset samples in {out_dir}: {error}") from None
    return {f"offset.{name}_mean": statistics.fmean(figures[load] for figures in drawn.values())
            for load, name in offset.FIGURES.items()}


def read_pending(path, chip):
    """{figure: reason} of the chip's misses that signoff/pending lists as sizing:prediction:CHIP.FIGURE.

    Every compare row of the file is read, whichever chip it names, and must name a compared
    figure once with its figures and cause."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    listed, seen = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        key, reason = (line.split(maxsplit=1) + ["", ""])[:2]
        if not key.startswith("sizing:prediction"):
            continue
        where = f"{path}, line {number}"
        match = PENDING_KEY.match(key)
        if not match:
            raise CompareError(f"{where}: '{key}' is not sizing:prediction:CHIP.FIGURE")
        if match["figure"] not in COMPARED:
            raise CompareError(f"{where}: {match['figure']} is no compared figure")
        if not reason.strip():
            raise CompareError(f"{where}: {key} gives no figures or cause")
        if key in seen:
            raise CompareError(f"{where}: {key} is listed twice")
        seen.add(key)
        if match["chip"] == chip:
            listed[match["figure"]] = reason.strip()
    return listed


def listed(rows, misses):
    """The pairs with the reasons signoff/pending gives for the listed ones."""
    return [replace(row, listed=misses.get(row.figure, "")) for row in rows]


def drawn_areas(build):
    areas = {}
    for cell in ("tia_pair", "tia_rnet"):
        try:
            width, height = readback.box_um(Path(build) / f"{cell}.gds")
        except readback.ReadbackError as error:
            raise CompareError(str(error)) from error
        areas[f"drawn.{cell}_um2"] = width * height
    return areas


def compare(sizes_path, config, out_dir, pending=PENDING, workers=WORKERS):
    sizes_path = Path(sizes_path)
    try:
        sizes = json.loads(sizes_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CompareError(f"{sizes_path} can't be read: {error}") from error
    out_dir = Path(out_dir)
    chip = sizes.get("chip")
    if not isinstance(chip, str):
        raise CompareError(f"{sizes_path} names no chip")
    misses = read_pending(pending, chip)

    # ac and loop with the allowances
    simulated = {}
    for bench in WIRED:
        simulated.update(wired(chip, sizes_path.parent / "tia.spice", out_dir, bench))

    # the rest at tt, then at the ends of the range
    simulated.update(parse(sim(config, chip, out_dir / "tt", BENCHES, "tt", SAMPLES, workers=workers)))
    simulated.update(offset_means(out_dir / "tt"))
    worst = sim(config, chip, out_dir / "worst", ("supply",), WORST_CORNER, at=WORST_AT, workers=workers)
    simulated.update(parse(worst, WORST_CORNER, ("supply",), {"supply": "supply_worst"}, WORST_AT))
    noise = sim(config, chip, out_dir / "noise", ("noise",), NOISE_CORNER, at=NOISE_AT, workers=workers)
    simulated.update(parse(noise, NOISE_CORNER, ("noise",), {"noise": "range_noise"}, NOISE_AT))
    margin = sim(config, chip, out_dir / "range", ("op",), MARGIN_CORNER, at=MARGIN_AT, workers=workers)
    simulated.update(parse(margin, MARGIN_CORNER, ("op",), {"op": "range_op"}, MARGIN_AT))

    simulated.update(drawn_areas(sizes_path.parent))
    return listed(pairs(sizes, simulated), misses)


def report(rows):
    lines = [f"{'figure':28} {'predicted':>12} {'simulated':>12} {'measure':>9}  {'judged by':34} verdict"]
    for row in rows:
        lines.append(f"{row.figure:28} {row.predicted:12.5g} {row.simulated:12.5g} {row.measure:9.3g}  "
                     f"{row.rule.describe():34} {row.verdict}")
    lines += [""] + [f"{prefix}: {source}" for prefix, source in SOURCES.items()]
    lines += [f"{row.figure} is listed in signoff/pending: {row.listed}" for row in rows if row.listed]
    return "\n".join(lines)


def summary(rows):
    """The closing line and the exit status: 1 where a pair failed unlisted or passed listed."""
    failed = [row for row in rows if not row.held]
    within = sum(1 for row in rows if row.passed)
    line = (f"prediction against simulation: {within} of {len(rows)} within their rule, "
            f"{sum(1 for row in rows if row.listed and not row.passed)} listed misses, {len(failed)} failed")
    return line, 1 if failed else 0
