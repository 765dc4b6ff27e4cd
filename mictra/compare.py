"""The sizing's predicted figures beside simulated and drawn ones.

The benches run through `signoff sim` on the schematic at tt, the offset over 40 mismatch
samples; the supply and noise benches run once more at the sizing's worst allowed case, and the
operating-point bench where the mirror's saturation margin is least. The areas of the drawn row
cells are read from their GDS files. Each figure is judged by the rule that suits its kind: a
ratio for positive quantities, a difference for decibels, degrees and millivolts, and a signed
ratio for the systematic offset, each set to fail at a factor of 2 or its equivalent.
"""

import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mictra import readback, tia

BENCHES = ("ac", "loop", "noise", "supply", "psrr", "offset")
SAMPLES = 40
LOADS = ("pt", "au")
SIM_LINE = re.compile(r"^(?P<bench>[a-z]+) (?P<corner>[a-z_]+)(?P<mismatch> mismatch)?"
                      r"(?P<at>(?: [a-z_]+=[-+0-9.e]+)*): (?P<figures>.*)$")
SPREAD = re.compile(r"^(?P<least>\S+)\.\.(?P<most>\S+)\(sigma (?P<sigma>\S+)\)$")
FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_ENTRY = re.compile(rf"[a-z][a-z0-9_]*=(?:{NUMBER}|{NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\))")
ROW_MET = re.compile(r"^row [a-z0-9_]+, met on the (?:schematic|layout)[^:]*: ")
ROW_MISSED = re.compile(r"^row [a-z0-9_]+, missed on the (?:schematic|layout)[^:]*: ")
CLOSING = "Not a sign-off."
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<number>\d+)$")
PRINTED = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)\s*$")

# The worst allowed case of the supply: the sizing budgets it with mos_ss at res_bcs, 60 C and 3.6 V.
WORST_CORNER = "ss_rbcs"
WORST_MOS = "ss"
WORST_AT = {"temp": tia.WORST_TEMP_C, "vdd": tia.WORST_VDD}
WORST_POINT = tia.range_name(WORST_MOS, tia.WORST_RES, tia.WORST_TEMP_C, tia.WORST_VDD)

# The mirror's saturation margin is least with mos_ff at res_bcs, 60 C and 3.6 V.
MARGIN_CORNER = "ff_rbcs"
MARGIN_MOS = "ff"
MARGIN_AT = WORST_AT
MARGIN_POINT = tia.range_name(MARGIN_MOS, tia.WORST_RES, tia.WORST_TEMP_C, tia.WORST_VDD)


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
    "range_noise.in_pt_pa": (("range", WORST_POINT, "pt", "in_pa"), RATIO),
    "range_noise.in_au_pa": (("range", WORST_POINT, "au", "in_pa"), RATIO),
    "range_op.margin_mirror_b_mv": (("range", MARGIN_POINT, "headroom", "mirror"), MILLIVOLTS),
    "drawn.tia_pair_um2": (("area_parts_um2", "tia_pair"), RATIO),
    "drawn.tia_rnet_um2": (("area_parts_um2", "tia_rnet"), RATIO),
})

# figure: factor from the sizing's unit to the bench's
SCALES = {"range_op.margin_mirror_b_mv": 1e3}


@dataclass(frozen=True)
class Pair:
    figure: str
    predicted: float
    simulated: float
    rule: Rule = RATIO

    @property
    def measure(self):
        return self.rule.measure(self.predicted, self.simulated)

    @property
    def passed(self):
        return self.rule.passed(self.predicted, self.simulated)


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


def sim(config, chip, out_dir, benches, corner, samples=0, at=None):
    """One `signoff sim` run on the schematic, its output checked and kept in its folder."""
    out_dir = Path(out_dir)
    command = ["signoff", "sim", config, *benches, "--schematic", "--corner", corner, "--samples", str(samples),
               "-D", f"chip={chip}", "--out", str(out_dir)]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value:g}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CompareError("signoff is not installed") from None
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "signoff-sim.log").write_text(result.stdout + result.stderr)
    check_run(result.returncode, result.stdout, f"`{' '.join(command)}`, see {out_dir}/signoff-sim.log")
    return result.stdout


def figures_line(line):
    match = SIM_LINE.match(line)
    return bool(match) and all(FIGURE_ENTRY.fullmatch(entry.strip()) for entry in match.group("figures").split(","))


def check_run(returncode, output, where):
    """Fail a run that broke or measured nothing.

    Every line must be a line of figures, a row met or missed, or the closing line. A missed row
    also ends signoff sim with 1, and the comparison needs only the figures, so a run passes here
    with exit 1 only where it printed a missed row and nothing else went wrong."""
    unread = []
    missed = 0
    for line in output.splitlines():
        if not line.strip() or ROW_MET.match(line) or line.startswith(CLOSING) or figures_line(line):
            continue
        if ROW_MISSED.match(line):
            missed += 1
            continue
        unread.append(line.strip())
    if unread:
        raise CompareError(f"{where}: exit {returncode}, {unread[0]}")
    if returncode == 0 or (returncode == 1 and missed):
        return
    raise CompareError(f"{where}: exit {returncode} with no missed row to explain it")


def offset_means(out_dir, corner="tt", samples=SAMPLES):
    """Mean of each offset figure over the mismatch samples, from the samples' own logs."""
    folder = Path(out_dir) / "spec" / "offset"
    found = sorted(path for path in folder.glob(f"{corner}_sample_*") if SAMPLE_FOLDER.match(path.name))
    if len(found) != samples:
        raise CompareError(f"{folder}: {len(found)} offset samples at {corner}, not {samples}")
    values = {f"vos_{load}_mv": [] for load in LOADS}
    for path in found:
        try:
            text = (path / "run.log").read_text()
        except OSError as error:
            raise CompareError(f"offset sample {path}: {error.strerror}") from None
        printed = {}
        for line in text.splitlines():
            match = PRINTED.match(line.strip())
            if match and match.group("name") in values:
                try:
                    printed[match.group("name")] = float(match.group("value"))
                except ValueError:
                    raise CompareError(f"offset sample {path}: {line.strip()} is not a number") from None
        for name, column in values.items():
            if name not in printed or not math.isfinite(printed[name]):
                raise CompareError(f"offset sample {path} gives no {name}")
            column.append(printed[name])
    return {f"offset.{name}_mean": sum(column) / len(column) for name, column in values.items()}


def drawn_areas(build):
    areas = {}
    for cell in ("tia_pair", "tia_rnet"):
        try:
            width, height = readback.box_um(Path(build) / f"{cell}.gds")
        except readback.ReadbackError as error:
            raise CompareError(str(error)) from error
        areas[f"drawn.{cell}_um2"] = width * height
    return areas


def compare(sizes_path, config, out_dir):
    sizes_path = Path(sizes_path)
    try:
        sizes = json.loads(sizes_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CompareError(f"{sizes_path} can't be read: {error}") from error
    out_dir = Path(out_dir)
    chip = sizes.get("chip")
    if not isinstance(chip, str):
        raise CompareError(f"{sizes_path} names no chip")

    simulated = parse(sim(config, chip, out_dir / "tt", BENCHES, "tt", SAMPLES))
    simulated.update(offset_means(out_dir / "tt"))
    worst = sim(config, chip, out_dir / "worst", ("supply", "noise"), WORST_CORNER, at=WORST_AT)
    simulated.update(parse(worst, WORST_CORNER, ("supply", "noise"),
                           {"supply": "supply_worst", "noise": "range_noise"}, WORST_AT))
    margin = sim(config, chip, out_dir / "range", ("op",), MARGIN_CORNER, at=MARGIN_AT)
    simulated.update(parse(margin, MARGIN_CORNER, ("op",), {"op": "range_op"}, MARGIN_AT))
    simulated.update(drawn_areas(sizes_path.parent))
    return pairs(sizes, simulated)


def report(rows):
    lines = [f"{'figure':28} {'predicted':>12} {'simulated':>12} {'measure':>9}  {'judged by':34} verdict"]
    for row in rows:
        lines.append(f"{row.figure:28} {row.predicted:12.5g} {row.simulated:12.5g} {row.measure:9.3g}  "
                     f"{row.rule.describe():34} {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)
