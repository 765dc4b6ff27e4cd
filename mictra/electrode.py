"""Electrode loads of the benches, computed from the constants of the reference papers.

The Pt-black electrode is the series RC that meets its measured point exactly. The gold
electrode's polarization law is fitted by least squares with N parallel R-C sections in series
with its spreading resistance, and N is the smallest whose largest errors over the band stay
under the bounds. Both become SPICE subcircuits, and doc/electrode.md and its figure are
written from the same numbers.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import least_squares

from mictra import read_toml

COMMAND = "mictra electrode"
CONSTANTS = Path("benches/loads/constants.toml")
LOADS = Path("benches/loads")
DOC = Path("doc/electrode.md")
FIGURE = Path("doc/electrode.png")
PT_BLACK = "electrode_pt"
GOLD = "electrode_au"

BAND_HZ = (10.0, 10e6)
FIT_POINTS_PER_DECADE = 10
REPORT_POINTS_PER_DECADE = 50
MAGNITUDE_BOUND_PCT = 2.0
PHASE_BOUND_DEG = 2.0
MOST_SECTIONS = 12
MOST_EVALUATIONS = 2000
FIT_TOLERANCE = 1e-12
DIGITS = 6

# table.field: (least, greatest), both allowed
FIELDS = {
    "pt_black": {
        "magnitude_ohm": (100.0, 1e10),
        "phase_deg": (-89.9, -0.1),
        "frequency_hz": (1.0, 1e9),
    },
    "gold": {
        "a": (1.0, 1e12),
        "alpha": (0.01, 1.0),
        "b": (1.0, 1e12),
        "beta": (0.01, 1.0),
        "spreading_ohm": (1.0, 1e7),
    },
}


class ElectrodeError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One measured impedance: magnitude and phase at one frequency."""
    source: str
    magnitude_ohm: float
    phase_deg: float
    frequency_hz: float


@dataclass(frozen=True)
class Law:
    """Polarization law in series with the spreading resistance."""
    source: str
    a: float
    alpha: float
    b: float
    beta: float
    spreading_ohm: float

    def polarization(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.a * frequency ** -self.alpha - 1j * self.b * frequency ** -self.beta

    def impedance(self, frequency):
        return self.spreading_ohm + self.polarization(frequency)


@dataclass(frozen=True)
class SeriesRC:
    resistance: float
    capacitance: float

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return self.resistance + 1 / (1j * omega * self.capacitance)


@dataclass(frozen=True)
class Ladder:
    """Spreading resistance in series with parallel R-C sections."""
    spreading: float
    resistances: tuple
    capacitances: tuple

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)[..., None]
        resistances = np.array(self.resistances)
        taus = resistances * np.array(self.capacitances)
        return self.spreading + np.sum(resistances / (1 + 1j * omega * taus), axis=-1)


@dataclass(frozen=True)
class Worst:
    error: float
    frequency_hz: float


@dataclass(frozen=True)
class FitError:
    magnitude: Worst
    phase: Worst

    @property
    def passed(self):
        return abs(self.magnitude.error) < MAGNITUDE_BOUND_PCT and abs(self.phase.error) < PHASE_BOUND_DEG


@dataclass(frozen=True)
class PtBlackFit:
    point: Point
    model: SeriesRC
    magnitude_pct: float
    phase_deg: float


@dataclass(frozen=True)
class GoldFit:
    law: Law
    model: Ladder
    error: FitError
    attempts: tuple


# constants file

def _field(table, name, where, least, greatest):
    if name not in table:
        raise ElectrodeError(f"{where}: constant {name} is missing")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ElectrodeError(f"{where}: constant {name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ElectrodeError(f"{where}: constant {name} is not a finite number: {value!r}")
    if not least <= value <= greatest:
        raise ElectrodeError(f"{where}: constant {name} = {value:g} is outside {least:g} to {greatest:g}")
    return value


def load_constants(path=CONSTANTS):
    """The Pt-black point and the gold law, each constant checked for presence, type and range."""
    path = Path(path)
    data = read_toml(path, "constants file", ElectrodeError)

    values = {}
    for table_name, fields in FIELDS.items():
        where = f"constants file {path}, [{table_name}]"
        table = data.get(table_name)
        if not isinstance(table, dict):
            raise ElectrodeError(f"constants file {path} has no [{table_name}] table")
        unknown = sorted(set(table) - set(fields) - {"source"})
        if unknown:
            raise ElectrodeError(f"{where}: unknown constant {', '.join(unknown)}")
        source = table.get("source")
        if not isinstance(source, str) or not source.strip():
            raise ElectrodeError(f"{where}: source must name the paper by title and section")
        values[table_name] = {"source": source.strip()}
        for name, (least, greatest) in fields.items():
            values[table_name][name] = _field(table, name, where, least, greatest)
    return Point(**values["pt_black"]), Law(**values["gold"])


# errors over a band

def grid(points_per_decade):
    low, high = np.log10(BAND_HZ)
    return np.logspace(low, high, round((high - low) * points_per_decade) + 1)


def worst(frequencies, errors):
    """The largest error by size, signed, with its frequency (the first where sizes tie)."""
    frequencies = np.asarray(frequencies, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or errors.shape != frequencies.shape:
        raise ElectrodeError(f"{errors.size} errors at {frequencies.size} frequencies")
    if not np.all(np.isfinite(errors)):
        raise ElectrodeError("an error over the band is not a finite number")
    index = int(np.argmax(np.abs(errors)))
    return Worst(float(errors[index]), float(frequencies[index]))


def compare(model, law, frequencies):
    """Magnitude error in percent and phase error in degrees of a model against the law."""
    impedance = model.impedance(frequencies)
    target = law.impedance(frequencies)
    magnitude = 100 * (np.abs(impedance) / np.abs(target) - 1)
    phase = np.degrees(np.angle(impedance / target))
    return FitError(worst(frequencies, magnitude), worst(frequencies, phase))


# fits

def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def fit_pt_black(point):
    """The series RC through the point, with its residual there after rounding."""
    phase = math.radians(point.phase_deg)
    resistance = point.magnitude_ohm * math.cos(phase)
    capacitance = -1 / (2 * math.pi * point.frequency_hz * point.magnitude_ohm * math.sin(phase))
    model = SeriesRC(rounded(resistance), rounded(capacitance))
    impedance = complex(model.impedance(point.frequency_hz))
    return PtBlackFit(point, model, 100 * (abs(impedance) / point.magnitude_ohm - 1),
                      math.degrees(np.angle(impedance)) - point.phase_deg)


def _ladder(spreading, parameters):
    count = len(parameters) // 2
    resistances = np.exp(parameters[:count])
    taus = np.exp(parameters[count:])
    order = np.argsort(taus)
    return Ladder(rounded(spreading), tuple(rounded(r) for r in resistances[order]),
                  tuple(rounded(c) for c in (taus / resistances)[order]))


def fit_sections(law, count):
    """Least-squares ladder of `count` sections from a fixed start, elements rounded."""
    frequencies = grid(FIT_POINTS_PER_DECADE)
    target = law.impedance(frequencies)

    # start with corners at the centres of equal log slices of the band
    low, high = np.log10(BAND_HZ)
    corners = 10 ** (low + (high - low) * (np.arange(count) + 0.5) / count)
    start = np.concatenate([np.log(np.abs(law.polarization(corners))), -np.log(2 * np.pi * corners)])

    # Both residuals are in units of their bound, so the fit weighs them as the judge does.
    magnitude_unit = math.log1p(MAGNITUDE_BOUND_PCT / 100)
    phase_unit = math.radians(PHASE_BOUND_DEG)

    def residuals(parameters):
        resistances = np.exp(parameters[:count])
        capacitances = np.exp(parameters[count:]) / resistances
        ratio = Ladder(law.spreading_ohm, resistances, capacitances).impedance(frequencies) / target
        return np.concatenate([np.log(np.abs(ratio)) / magnitude_unit, np.angle(ratio) / phase_unit])

    # The tolerances are tight so that the rounded elements depend on the minimum and not on the
    # path to it. A fit stopped by the evaluation count fails, for the same reason.
    result = least_squares(residuals, start, method="trf", ftol=FIT_TOLERANCE, xtol=FIT_TOLERANCE,
                           gtol=FIT_TOLERANCE, max_nfev=MOST_EVALUATIONS)
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise ElectrodeError(f"least squares with {count} sections failed: {result.message}")
    return _ladder(law.spreading_ohm, result.x)


def fit_gold(law):
    """The ladder with the fewest sections whose errors over the band stay under the bounds."""
    frequencies = grid(REPORT_POINTS_PER_DECADE)
    attempts = []
    for count in range(1, MOST_SECTIONS + 1):
        model = fit_sections(law, count)
        error = compare(model, law, frequencies)
        attempts.append((count, error))
        if error.passed:
            return GoldFit(law, model, error, tuple(attempts))
    raise ElectrodeError(
        f"no ladder of up to {MOST_SECTIONS} sections keeps the gold law under {MAGNITUDE_BOUND_PCT:g} % "
        f"and {PHASE_BOUND_DEG:g} degrees: {MOST_SECTIONS} sections give {error.magnitude.error:+.3f} % "
        f"and {error.phase.error:+.3f} degrees")


def fit(constants=CONSTANTS):
    point, law = load_constants(constants)
    return fit_pt_black(point), fit_gold(law)


# generated files

SUBCIRCUIT = """\
* Generated by `{{ command }}` (make loads) from {{ constants }}, do not edit
* {{ title }}
* from {{ source }}
* terminal electrode is the metal side, to the TIA input (vin)
* terminal stimulus is the solution side, to the bench's stimulus node (stim)
* noisy=0 makes every resistor noiseless
.subckt {{ name }} electrode stimulus noisy=1
{% for line in elements -%}
{{ line }}
{% endfor -%}
.ends {{ name }}
"""


def number(value):
    return f"{value:.{DIGITS}g}"


def _environment():
    return jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _pt_black_elements(model):
    return [f"c1 electrode n1 {number(model.capacitance)}",
            f"r1 n1 stimulus {number(model.resistance)} noisy={{noisy}}"]


def _gold_elements(model):
    lines = []
    count = len(model.resistances)
    for i, (resistance, capacitance) in enumerate(zip(model.resistances, model.capacitances), 1):
        left = "electrode" if i == 1 else f"n{i - 1}"
        right = f"n{i}"
        lines.append(f"r{i} {left} {right} {number(resistance)} noisy={{noisy}}")
        lines.append(f"c{i} {left} {right} {number(capacitance)}")
    lines.append(f"rs n{count} stimulus {number(model.spreading)} noisy={{noisy}}")
    return lines


def subcircuits(pt_black, gold, constants=CONSTANTS):
    """Text of both subcircuit files by subcircuit name."""
    template = _environment().from_string(SUBCIRCUIT)
    point = pt_black.point
    return {
        PT_BLACK: template.render(
            command=COMMAND, constants=Path(constants).as_posix(), name=PT_BLACK, source=point.source,
            title=(f"Pt-black electrode, series RC with {point.magnitude_ohm / 1e3:g} kOhm at "
                   f"{point.phase_deg:g} degrees at {point.frequency_hz / 1e3:g} kHz"),
            elements=_pt_black_elements(pt_black.model)),
        GOLD: template.render(
            command=COMMAND, constants=Path(constants).as_posix(), name=GOLD, source=gold.law.source,
            title=(f"gold electrode, {gold.law.spreading_ohm / 1e3:g} kOhm spreading resistance and "
                   f"{len(gold.model.resistances)} R-C sections fitted to the polarization law"),
            elements=_gold_elements(gold.model)),
    }


def write_subcircuits(pt_black, gold, out_dir=LOADS, constants=CONSTANTS):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in subcircuits(pt_black, gold, constants).items():
        path = out_dir / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written


# report

PREFIXES = {12: "T", 9: "G", 6: "M", 3: "k", 0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f"}


def engineering(value, unit, digits=DIGITS):
    exponent = 0 if value == 0 else 3 * math.floor(math.log10(abs(value)) / 3)
    exponent = min(max(exponent, -15), 12)
    return f"{value / 10 ** exponent:.{digits}g} {PREFIXES[exponent]}{unit}"


def corner_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def _errors(error):
    return (f"{error.magnitude.error:+8.3f} % at {engineering(error.magnitude.frequency_hz, 'Hz', 3):10}"
            f"{error.phase.error:+8.3f} degrees at {engineering(error.phase.frequency_hz, 'Hz', 3):10}")


def report(pt_black, gold):
    point = pt_black.point
    law = gold.law
    model = gold.model
    low, high = BAND_HZ
    lines = [
        f"Pt-black electrode ({PT_BLACK}), series RC through {engineering(point.magnitude_ohm, 'Ohm')} "
        f"at {point.phase_deg:g} degrees at {engineering(point.frequency_hz, 'Hz')}",
        f"  R = {engineering(pt_black.model.resistance, 'Ohm')}, C = {engineering(pt_black.model.capacitance, 'F')}",
        f"  residual at {engineering(point.frequency_hz, 'Hz')}: magnitude {pt_black.magnitude_pct:+.5f} %, "
        f"phase {pt_black.phase_deg:+.5f} degrees",
        f"gold electrode ({GOLD}), {engineering(law.spreading_ohm, 'Ohm')} in series with parallel R-C sections, "
        f"fitted from {engineering(low, 'Hz')} to {engineering(high, 'Hz')}",
        f"  {'N':<3} {'largest magnitude error':24}largest phase error",
    ]
    for count, error in gold.attempts:
        lines.append(f"  {count:<3} {_errors(error)} {'pass' if error.passed else 'fail'}")
    lines.append(f"  N = {len(model.resistances)}, bounds {MAGNITUDE_BOUND_PCT:g} % and {PHASE_BOUND_DEG:g} degrees "
                 f"on {len(grid(REPORT_POINTS_PER_DECADE))} frequencies")
    lines.append("  section  R              C              corner")
    for i, (resistance, capacitance) in enumerate(zip(model.resistances, model.capacitances), 1):
        lines.append(f"  {i:<8} {engineering(resistance, 'Ohm'):14} {engineering(capacitance, 'F'):14} "
                     f"{engineering(corner_hz(resistance, capacitance), 'Hz', 3)}")
    lines.append(f"  rs       {engineering(model.spreading, 'Ohm')}")
    lines.append(f"  largest magnitude error {gold.error.magnitude.error:+.3f} % at "
                 f"{engineering(gold.error.magnitude.frequency_hz, 'Hz', 3)}")
    lines.append(f"  largest phase error {gold.error.phase.error:+.3f} degrees at "
                 f"{engineering(gold.error.phase.frequency_hz, 'Hz', 3)}")
    return "\n".join(lines)


# figure and document

def write_figure(gold, path=FIGURE, constants=CONSTANTS):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = grid(REPORT_POINTS_PER_DECADE)
    law = gold.law.impedance(frequencies)
    ladder = gold.model.impedance(frequencies)
    figure, (magnitude, phase, errors) = plt.subplots(3, 1, figsize=(7, 8), sharex=True)
    magnitude.loglog(frequencies, np.abs(law), "k--", label="polarization law with Rs")
    magnitude.loglog(frequencies, np.abs(ladder), "C0", label=f"Rs and {len(gold.model.resistances)} R-C sections")
    phase.semilogx(frequencies, np.degrees(np.angle(law)), "k--")
    phase.semilogx(frequencies, np.degrees(np.angle(ladder)), "C0")
    errors.semilogx(frequencies, 100 * (np.abs(ladder) / np.abs(law) - 1), "C0", label="magnitude (%)")
    errors.semilogx(frequencies, np.degrees(np.angle(ladder / law)), "C1", label="phase (degrees)")
    for bound in (MAGNITUDE_BOUND_PCT, -MAGNITUDE_BOUND_PCT):
        errors.axhline(bound, color="k", linewidth=0.8)
    magnitude.set(ylabel="|Z| (Ohm)", title=f"gold electrode, made by {COMMAND}")
    phase.set(ylabel="phase (degrees)")
    errors.set(xlabel="frequency (Hz)", ylabel="ladder error")
    errors.legend()
    for axis in (magnitude, phase, errors):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Software is left out because it holds matplotlib's version, which the committed figure must not follow.
    metadata = {"Software": None,
                "Description": f"generated by {COMMAND} (make loads) from {Path(constants).as_posix()}"}
    figure.savefig(path, dpi=90, metadata=metadata)
    plt.close(figure)
    return path


DOCUMENT = """\
<!-- Generated by `{{ command }}` (make loads) from {{ constants }}, do not edit -->
# Electrode loads

Every TIA bench drives the amplifier's input through a model of an electrode in solution, and
each bench runs both of ours. They are capacitive at low frequencies and resistive at high
frequencies, where the gold electrode falls to its spreading resistance and makes the loop's
feedback factor small. Both are plain R and C subcircuits, and they are bench elements only.

| subcircuit | file | electrode |
|---|---|---|
| `{{ pt_name }}` | `{{ loads }}/{{ pt_name }}.spice` | Pt-black, series RC |
| `{{ gold_name }}` | `{{ loads }}/{{ gold_name }}.spice` | gold, spreading resistance and {{ sections }} parallel R-C sections |

| terminal or parameter | meaning |
|---|---|
| `electrode` | metal side, to the TIA input (`vin`) |
| `stimulus` | solution side, to the bench's stimulus node (`stim`) |
| `noisy` | 1 (default) gives every resistor its thermal noise, 0 makes them noiseless |

A bench instantiates a load as `xau vin stim {{ gold_name }}`. The noise bench uses
`noisy=0`, because the electrode's thermal noise belongs to the sensor and not to the amplifier,
and the datasheet's total with the electrode's noise uses the default.

## Pt-black

The Pt-black model meets the mean impedance of Pt-black electrodes in PBS
({{ pt_source }}), {{ pt_magnitude }} at {{ pt_phase }} degrees at {{ pt_frequency }}. The paper
gives the phase without a sign, and we take it as capacitive. A series RC meets this point exactly.

| element | value |
|---|---|
| R | {{ pt_resistance }} |
| C | {{ pt_capacitance }} |

After rounding to {{ digits }} significant digits the RC misses the point by {{ pt_magnitude_pct }} %
in magnitude and {{ pt_phase_deg }} degrees in phase.

## Gold

The gold electrode follows the polarization law Zp = A f^-alpha - j B f^-beta
({{ gold_source }}), with Zp in ohms and f in Hz, in series with the spreading resistance Rs.

| constant | value |
|---|---|
| A | {{ a }} |
| alpha | {{ alpha }} |
| B | {{ b }} |
| beta | {{ beta }} |
| Rs | {{ spreading }} |

A SPICE bench needs elements, so we approximate Zp by N parallel R-C sections in series with Rs.
scipy's `least_squares` fits the sections at {{ fit_count }} frequencies ({{ fit_density }} per decade)
from {{ band_low }} to {{ band_high }}. The residuals are the error of log |Z| and the error of the phase,
each divided by its bound, and the parameters are log R and log tau of each section, so every
element stays positive. The start is fixed, with the sections' corners at the centres of N equal
log slices of the band and each R at |Zp| of its corner, so every run gives the same ladder.
N grows from 1 until the largest errors over {{ report_count }} frequencies ({{ report_density }} per
decade) are under {{ magnitude_bound }} % in magnitude and {{ phase_bound }} degrees in phase. The
command fails if {{ most_sections }} sections are not enough.

| N | largest magnitude error | at | largest phase error | at |
|---|---|---|---|---|
{% for row in attempts -%}
| {{ row.count }} | {{ row.magnitude }} % | {{ row.magnitude_at }} | {{ row.phase }} degrees | {{ row.phase_at }} |
{% endfor %}
N = {{ sections }} is the smallest that meets both bounds.

| section | R | C | corner frequency |
|---|---|---|---|
{% for row in elements -%}
| {{ row.name }} | {{ row.resistance }} | {{ row.capacitance }} | {{ row.corner }} |
{% endfor %}
Section 1 is on the `electrode` side and Rs on the `stimulus` side. Above {{ band_high }} the
ladder and the law both approach Rs. Below {{ band_low }} the ladder levels off at the sum of its
resistances ({{ dc }}) while the law keeps rising, so a bench below the band needs another model.

![Magnitude and phase of the gold law against the ladder]({{ figure }})

The figure is made by `{{ command }}` from the same fit.

## Both loads at the check frequencies

| frequency | Pt-black | gold law | gold ladder |
|---|---|---|---|
{% for row in spots -%}
| {{ row.frequency }} | {{ row.pt }} | {{ row.law }} | {{ row.ladder }} |
{% endfor %}
`make loads-check` runs each generated subcircuit in ngspice, one run folder and one thread per
load. An AC analysis at these frequencies must agree with the model in the table within
{{ check_magnitude }} % in magnitude and {{ check_phase }} degrees in phase. A noise analysis at
{{ noise_frequency }} must give sqrt(4kT Re Z) at 27 C within {{ check_noise }} % with
`noisy=1`, and at most {{ quiet }} times that with `noisy=0`. The tests regenerate both
subcircuits and this page and compare them byte for byte with the committed files.
"""


def short(value):
    mantissa, _, exponent = f"{value:g}".partition("e")
    return f"{mantissa}e{int(exponent)}" if exponent else mantissa


def _impedance_text(impedance):
    return f"{engineering(abs(impedance), 'Ohm', 4)} at {math.degrees(np.angle(impedance)):.2f} degrees"


def document(pt_black, gold, constants=CONSTANTS, loads=LOADS, figure=FIGURE):
    from mictra import loadcheck

    point = pt_black.point
    law = gold.law
    model = gold.model
    attempts = [{
        "count": count,
        "magnitude": f"{error.magnitude.error:+.3f}",
        "magnitude_at": engineering(error.magnitude.frequency_hz, "Hz", 3),
        "phase": f"{error.phase.error:+.3f}",
        "phase_at": engineering(error.phase.frequency_hz, "Hz", 3),
    } for count, error in gold.attempts]
    elements = [{
        "name": i,
        "resistance": engineering(resistance, "Ohm"),
        "capacitance": engineering(capacitance, "F"),
        "corner": engineering(corner_hz(resistance, capacitance), "Hz", 3),
    } for i, (resistance, capacitance) in enumerate(zip(model.resistances, model.capacitances), 1)]
    spots = [{
        "frequency": engineering(frequency, "Hz", 3),
        "pt": _impedance_text(complex(pt_black.model.impedance(frequency))),
        "law": _impedance_text(complex(law.impedance(frequency))),
        "ladder": _impedance_text(complex(model.impedance(frequency))),
    } for frequency in loadcheck.FREQUENCIES_HZ]
    return _environment().from_string(DOCUMENT).render(
        command=COMMAND, constants=Path(constants).as_posix(), loads=Path(loads).as_posix(),
        figure=Path(figure).name, pt_name=PT_BLACK, gold_name=GOLD, sections=len(model.resistances),
        digits=DIGITS,
        pt_source=point.source, pt_magnitude=engineering(point.magnitude_ohm, "Ohm"),
        pt_phase=f"{point.phase_deg:g}", pt_frequency=engineering(point.frequency_hz, "Hz"),
        pt_resistance=engineering(pt_black.model.resistance, "Ohm"),
        pt_capacitance=engineering(pt_black.model.capacitance, "F"),
        pt_magnitude_pct=f"{pt_black.magnitude_pct:+.5f}", pt_phase_deg=f"{pt_black.phase_deg:+.5f}",
        gold_source=law.source, a=short(law.a), alpha=short(law.alpha), b=short(law.b), beta=short(law.beta),
        spreading=engineering(law.spreading_ohm, "Ohm"),
        fit_count=len(grid(FIT_POINTS_PER_DECADE)), fit_density=FIT_POINTS_PER_DECADE,
        report_count=len(grid(REPORT_POINTS_PER_DECADE)), report_density=REPORT_POINTS_PER_DECADE,
        band_low=engineering(BAND_HZ[0], "Hz"), band_high=engineering(BAND_HZ[1], "Hz"),
        magnitude_bound=f"{MAGNITUDE_BOUND_PCT:g}", phase_bound=f"{PHASE_BOUND_DEG:g}",
        most_sections=MOST_SECTIONS, attempts=attempts, elements=elements,
        dc=engineering(sum(model.resistances) + model.spreading, "Ohm", 4), spots=spots,
        check_magnitude=f"{loadcheck.MAGNITUDE_LIMIT_PCT:g}", check_phase=f"{loadcheck.PHASE_LIMIT_DEG:g}",
        noise_frequency=engineering(loadcheck.NOISE_HZ, "Hz"), check_noise=f"{loadcheck.NOISE_LIMIT_PCT:g}",
        quiet=short(loadcheck.QUIET_LIMIT))


def write(constants=CONSTANTS, loads=LOADS, doc=DOC, figure=FIGURE):
    """Fit both loads and write the subcircuits, the document and its figure."""
    pt_black, gold = fit(constants)
    written = write_subcircuits(pt_black, gold, loads, Path(constants))
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(document(pt_black, gold, constants, loads, figure))
    written.append(doc)
    written.append(write_figure(gold, figure, constants))
    return pt_black, gold, written
