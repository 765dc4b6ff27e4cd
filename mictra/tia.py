"""Sizing of the TIA: the spec's rows, their floors, the figures over the corners, and the optimiser.

`mictra optimise` reads a chip's spec file and the tt, ss and ff gm/ID tables at 0, 27 and 60 C,
fixes the bias branch and the resistor array, and lets scipy choose the op-amp's currents,
inversion levels, lengths, Cc, Cf and Rz so that the supply current at the worst allowed case is
least while every row holds with a margin at the three binding corners, and the noise, bandwidth,
supply and saturation margins also hold at the ends of the operating range. It stores the end
point, and `mictra size` (mictra/sizes.py) rounds it to the drawing grid, predicts every figure
again from direct table lookups and writes tia.json.
"""

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, differential_evolution, minimize
from threadpoolctl import threadpool_limits

from mictra import electrode, gmid, lookup, record, sizing_kit
from mictra import sizing_model as model
from mictra.sizing_model import Bias, Device

REPO = Path(__file__).resolve().parent.parent
LIMITS = REPO / "signoff" / "tia.limits.toml"
CONSTANTS = REPO / "benches" / "loads" / "constants.toml"
TABLES = REPO / "build" / "gmid"

GRID_UM = 0.005
MAX_FINGER_UM = 25.0
MIN_FINGER_UM = 0.3
CMIM_MIN_SIDE_UM = 1.14
RPPD_MIN_LENGTH_UM = 0.5
RZ_WIDTH_UM = 1.0
WIRING_F = 200e-15
DIGITS = 5

# the matched pairs of the rows are drawn as two units a side
MIRROR_UNITS = 2
BIAS_PMOS_UNITS = 2

# binding corners: MOS table, resistor corner
CORNERS = {"tt": ("tt", "res_typ"), "ss_rbcs": ("ss", "res_bcs"), "ff_rwcs": ("ff", "res_wcs")}
LOADS = ("pt", "au")
WORST_RES = "res_bcs"
WORST_TEMP_C = 60.0
WORST_VDD = 3.6

# ends of the operating range: every MOS table corner with both resistor corners, both
# temperatures and both supplies
RANGE_MOS = ("tt", "ss", "ff")
RANGE_RES = ("res_bcs", "res_wcs")
RANGE_TEMPS_C = (0.0, 60.0)
RANGE_VDDS = (3.0, 3.6)

# bias branch
BIAS_K = 8
BIAS_TARGET_A = 2e-6
BIAS_NMOS_LENGTH_UM = 2.0
BIAS_NMOS_GMID = 20.0
BIAS_PMOS_LENGTH_UM = 2.0
BIAS_PMOS_GMID = 8.0

# start-up
START_PULL_WIDTH_UM = 0.3
START_PULL_LENGTH_UM = 20.0
START_SENSE_LENGTH_UM = 1.0
START_SENSE_FACTOR = 3.0
START_KICK_LOW_V = 0.25
START_KICK = (1.0, 1.0)

# A direct operating point of the kit's model gives 1.27 times the 10 um table's current for the
# 0.3 um wide pull-up stack at tt, ss and ff alike (narrow-width effect), so the table is scaled.
START_PULL_NARROW = 1.27

# The surrogate's pair biases its drain at vref + VSG - 1 V, a typical mirror VGS. The direct
# evaluation uses the mirror's own VGS.
MIRROR_VGS_GUESS = 1.0
WINDOWS = {"pair": (0.7, 1.6), "mirror": (0.45, 2.5), "second": (0.45, 1.6)}
LENGTHS = {"pair": (1.0, 5.0), "mirror": (2.0, 20.0), "second": (0.5, 2.0)}
TABLE_DEVICE = {"pair": "pch", "mirror": "nch", "second": "nch"}
SOURCE_GRID_V = np.arange(0.1, 2.31, 0.05)

# row kinds: the bench's figure, the figure in `predicted` held to each bound, sensible range of
# a limit, margin (scale or add)
ROW_KINDS = {
    "zt": ("zt_error_pct", {"max": "zt_error_pct"}, (0.0, 100.0), ("scale", 0.8)),
    "bw": ("bw_mhz", {"min": "bw_mhz"}, (0.0, 1000.0), ("scale", 1.1)),
    "pm": ("pm_deg", {"min": "pm_deg"}, (0.0, 90.0), ("add", 13.5)),
    "noise": ("in_pa", {"max": "in_pa"}, (0.0, 100.0), ("scale", 0.98)),
    "idd": ("idd_ua", {"max": "idd_ua"}, (0.0, 1000.0), ("scale", 0.95)),
    "offset": ("vos_mv", {"min": "vos_low_mv", "max": "vos_high_mv"}, (-1000.0, 1000.0), ("scale", 0.8)),
    "area": ("area_um2", {"max": "area_um2"}, (0.0, 1e7), ("scale", 0.9)),
    "psrr": ("psrr_db", {"min": "psrr_db"}, (0.0, 200.0), ("add", 2.0)),
}
# The cap corners are margins of their own, so their rows only get a cushion for the rounding
# to the grid and the surrogate's error.
CAP_BW_MARGIN = 1.12
CAP_PM_MARGIN_DEG = 11.0

# The model's phase margin reads 7 to 9.3 deg above the loop bench with the wiring allowances on
# the schematic, since the wider pair that the noise at 60 C asks for, so the phase margin
# targets carry 8.5 deg more than their cushion.
DRIVE_MARGIN = 1.15

# The second pole stays above twice the Pt-black loop crossover, as budgeted, so that the
# margin does not rest on a zero that cancels it.
SECOND_POLE_RATIO = 2.0
SLEW_MARGIN = 1.15
HEADROOM_V = 0.1
NOISE_OBJECTIVE_WEIGHT = 10.0

# why a row is out of reach
FLOOR_REASON = "its floor lies past the limit at a corner, by analysis before optimising"
BLOCKED_REASON = ("no sizing met it with every other row held, the supply row among them; the figure is "
                  "the best found")
SUPPLY_BLOCKED_REASON = "no sizing met it with every other row held; the figure is the least found"
STRETCH_REASON = ("a stretch row, which gates nothing: SLSQP from the start met every other row only without "
                  "it; the figure is the best found")

# optimiser
SLSQP_ITERATIONS = 60
SLSQP_STEP = 1e-4
SLSQP_TOLERANCE = 1e-6
SLSQP_STALL = 4

# A run that has met no target yet ends once its worst constraint has not come closer for this
# many iterations, because a run that can't get out of a corner otherwise spends all of its
# iterations there.
SLSQP_STUCK = 8

# SLSQP ends within about 1e-3 of its constraints, on either side, so it is asked for a little
# more than each target and the answer is the best evaluated point that meets the targets.
SLSQP_BUFFER = 0.005
DE_SEED = 20240611
DE_GENERATIONS = 20
DE_POPULATION = 5
FEASIBLE = -1e-6

# variables: name, least, greatest, log
# Cf stays at 0.25 pF or more, as planned, to cancel the input pole with the Pt-black load.
# Without it the sizing leant on a large Rz, whose margin lost 9 deg for 0.1 pF on first_b.
VARIABLES = (
    ("tail_ua", 8.0, 60.0, False),
    ("pair_inversion", -3.0, 0.3, False),
    ("pair_length_um", 1.0, 5.0, True),
    ("mirror_inversion", -2.0, 1.8, False),
    ("mirror_length_um", 2.0, 20.0, True),
    ("load_ua", 5.0, 50.0, False),
    ("second_inversion", -2.0, 1.0, False),
    ("second_length_um", 0.5, 2.0, True),
    ("cc_pf", 0.3, 5.0, True),
    ("cf_pf", 0.25, 2.0, True),
    ("rz_kohm", 0.2, 50.0, True),
)
START = {"tail_ua": 25.0, "pair_inversion": -1.4, "pair_length_um": 1.5, "mirror_inversion": 0.6,
         "mirror_length_um": 10.0, "load_ua": 17.0, "second_inversion": 0.0, "second_length_um": 0.7,
         "cc_pf": 1.6, "cf_pf": 0.3, "rz_kohm": 5.0}


class SizingError(ValueError):
    pass


class Blocked(SizingError):
    """No point meets every target; the worst one at the search's best point."""

    def __init__(self, row, corner, slack, point=None, result=None):
        super().__init__(f"no sizing meets every row: after SLSQP and {DE_GENERATIONS} generations of "
                         f"differential evolution, {row} at {corner} still misses its target by "
                         f"{-slack:.3g} of its limit")
        self.row = row
        self.corner = corner
        self.slack = slack
        self.point = point
        self.result = result


def snap(value_um, least=0.0):
    """Nearest point of the 5 nm grid, not below `least`."""
    return round(max(round(value_um / GRID_UM) * GRID_UM, least), 3)


def significant(value, digits=DIGITS):
    if value is None or not math.isfinite(value):
        return None
    return float(f"{value:.{digits}g}")


# spec rows

@dataclass(frozen=True)
class Row:
    """A row of the spec file: its figure at each load, held to a min, a max or both."""
    name: str
    kind: str
    load: str
    limits: dict
    stretch: bool = False

    @property
    def bounds(self):
        return tuple(bound for bound in record.BOUNDS if bound in self.limits)

    @property
    def bound(self):
        """The row's one bound; a row held at both ends has none."""
        if len(self.limits) != 1:
            raise SizingError(f"row '{self.name}' is held at both ends")
        return self.bounds[0]

    @property
    def limit(self):
        return self.limits[self.bound]

    def figure(self, bound=None):
        """The predicted figure held to a bound."""
        return ROW_KINDS[self.kind][1][bound or self.bound]

    def target(self, bound=None):
        """The limit with the optimiser's margin."""
        bound = bound or self.bound
        limit = self.limits[bound]
        mode, value = ROW_KINDS[self.kind][3]
        if mode == "scale":
            return limit * value
        return limit + (value if bound == "min" else -value)

    def slack(self, value, target=None, bound=None):
        """Normalised distance inside the target, negative where it fails."""
        bound = bound or self.bound
        target = self.target(bound) if target is None else target
        scale = abs(self.limits[bound]) or 1.0
        return (target - value) / scale if bound == "max" else (value - target) / scale

    def passes(self, value, bound=None):
        bound = bound or self.bound
        return value <= self.limits[bound] if bound == "max" else value >= self.limits[bound]


def worst_of(values, bound):
    """The key and value of the worse entry: the greatest against a max, the least against a min."""
    if not values:
        raise SizingError("no values to pick the worst of")
    pick = max if bound == "max" else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


def bench_name(figure, load):
    """The bench's name of a figure for one load, such as zt_error_pt_pct."""
    head, unit = figure.rsplit("_", 1)
    return f"{head}_{load}_{unit}"


def _split(name):
    kind, _, load = name.partition("_")
    return kind, load or None


def locked_entries(path=LIMITS):
    """The locked rows' entries by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"locked limits {path} can't be read: {error}") from error
    return {entry.get("name"): entry for entry in data.get("spec", [])}


def read_rows(checked, limits_path=LIMITS):
    """The spec's rows, already held to the locked limits by the record reader, with their figures."""
    entries = locked_entries(limits_path)
    figures = {name: entry.get("figure") for name, entry in entries.items()}
    rows = {}
    for name, limits in checked.items():
        kind, load = _split(name)
        if kind not in ROW_KINDS or (kind != "area" and load not in LOADS):
            raise SizingError(f"row '{name}' has no figure in the sizing")
        figure, predicted_figures, (least, greatest), _ = ROW_KINDS[kind]
        expected = figure if load is None else bench_name(figure, load)
        if str(figures.get(name)).split(".")[-1] != expected or not set(limits) <= set(predicted_figures):
            raise SizingError(f"row '{name}': the locked figure {figures.get(name)} ({', '.join(limits)}) is not "
                              f"the sizing's {expected} ({', '.join(predicted_figures)})")
        for bound, value in limits.items():
            if not least < value <= greatest:
                raise SizingError(f"row '{name}': {bound} = {value:g} is outside {least:g} to {greatest:g}")
        stretch = entries.get(name, {}).get("stretch", False)
        if not isinstance(stretch, bool):
            raise SizingError(f"row '{name}': the locked stretch = {stretch!r} is not true or false")
        rows[name] = Row(name, kind, load, dict(limits), stretch)
    return rows


# chip and fixed parts

@dataclass(frozen=True)
class Chip:
    name: str
    kit: str
    rf_ohm: float
    vdd: float
    vref: float
    load_pf: float
    segment_width_um: float
    rf_segments: int


@dataclass(frozen=True)
class Fixed:
    """Parts that the optimiser does not move: resistor array, bias branch and start-up."""
    segment_length_um: float
    bias_segments: int
    order: str
    unit_width_um: float
    pmos_width_um: float
    sense_width_um: float


def read_chip(spec):
    """The chip's fields and its rows from the spec file."""
    size = record.load(spec)
    order = size["size.rnet.order"]
    chip = Chip(size["chip"], size["kit"], size["rf_ohm"], size["vdd"], size["vref"], size["load_pf"],
                size["size.rnet.segment_width_um"], order.count("R"))
    if "rows" not in size:
        raise SizingError(f"{spec} is not a spec file with rows")
    return chip, size["rows"]


def interleave(rf_segments, bias_segments):
    """Rf and bias segments with the bias ones spread evenly and mirror-symmetric."""
    total = rf_segments + bias_segments
    places = set()
    for k in range(bias_segments // 2):
        place = int((k + 0.5) * total / bias_segments)
        places.update({place, total - 1 - place})
    if bias_segments % 2:
        places.add(total // 2)
    if len(places) != bias_segments:
        raise SizingError(f"can't spread {bias_segments} bias segments among {rf_segments} of Rf")
    return "".join("B" if i in places else "R" for i in range(total))


def electrodes(constants=CONSTANTS):
    """Impedance functions of the Pt-black and gold electrodes."""
    try:
        point, law = electrode.load_constants(constants)
    except electrode.ElectrodeError as error:
        raise SizingError(str(error)) from error
    return {"pt": electrode.fit_pt_black(point).model.impedance, "au": law.impedance}


def dc_gain(chip_rf, load, impedance):
    """Noise gain at DC, which scales the offset at the output."""
    # The Pt-black model has a series capacitor, so no DC flows in it. The gold ladder levels off
    # below 10 Hz near the law's real part there, which is taken as its DC resistance.
    if load == "pt":
        return 1.0
    return 1 + chip_rf / float(np.real(impedance(np.array([10.0])))[0])


# bias branch

@dataclass(frozen=True)
class BiasPoint:
    unit: float
    k: float
    vgs_unit: float
    vsg_pmos: float


def weak_slope(table, length_um):
    """Slope factor n from the peak gm/ID of a device."""
    _, curve = table.gmid_curve(length_um=length_um, vds=0.6, vsb=0.0)
    return 1 / (np.nanmax(curve) * thermal_voltage())


def thermal_voltage(temp_c=sizing_kit.T_NOMINAL_C):
    return sizing_kit.BOLTZMANN * (temp_c + sizing_kit.KELVIN) / sizing_kit.CHARGE


DIODE = Bias(vds=lambda vgs: vgs, vsb=lambda vgs: 0.0)


def pmos_vsg(pch, width_um, current):
    """VSG of the bias pmos diode at a current."""
    return model.vgs_for_density(pch, BIAS_PMOS_LENGTH_UM, current / width_um, DIODE, (0.2, 3.0))


def solve_bias(tables, fixed, rbias, vdd):
    """Operating point of the beta multiplier from the tables."""
    nch, pch = tables["nch"], tables["pch"]

    def branches(vgs_unit):
        unit = nch.lookup("ID", length_um=BIAS_NMOS_LENGTH_UM, vgs=vgs_unit, vds=vgs_unit, vsb=0.0,
                          width_um=fixed.unit_width_um)
        k = unit
        for _ in range(3):
            vsg = pmos_vsg(pch, fixed.pmos_width_um, k)
            ratio = (pch.lookup("ID", length_um=BIAS_PMOS_LENGTH_UM, vgs=vsg, vds=vdd - vgs_unit, vsb=0.0)
                     / pch.lookup("ID", length_um=BIAS_PMOS_LENGTH_UM, vgs=vsg, vds=vsg, vsb=0.0))
            k = unit / ratio
        return unit, k, vsg

    def error(vgs_unit):
        unit, k, vsg = branches(vgs_unit)
        drop = k * rbias
        if drop >= 1.5 or vgs_unit - drop <= 0:
            return -k
        return nch.lookup("ID", length_um=BIAS_NMOS_LENGTH_UM, vgs=vgs_unit - drop, vds=vdd - vsg - drop,
                          vsb=drop, width_um=BIAS_K * fixed.unit_width_um) - k

    low = 0.36
    if error(low) <= 0:
        raise SizingError("the beta multiplier's K device carries less than the unit device at its lowest bias")
    high = low
    while error(high) > 0:
        high += 0.02
        if high > 1.5:
            raise SizingError("the beta multiplier finds no operating point below 1.5 V on nbias")
    vgs_unit = brentq(error, high - 0.02, high, xtol=1e-7)
    unit, k, vsg = branches(vgs_unit)
    return BiasPoint(unit, k, vgs_unit, vsg)


def start_current(pch, vdd):
    """Static current of the two series pull-up pmos, as one device of twice the length."""
    # The table stops at 3.3 V, so a higher supply scales the saturated current by the square law,
    # which is an upper bound for this long device.
    vgs = min(vdd, 3.3)
    point = dict(length_um=START_PULL_LENGTH_UM, vgs=vgs, vds=vgs, vsb=0.0)
    current = 0.5 * pch.lookup("ID", width_um=START_PULL_WIDTH_UM, **point) * START_PULL_NARROW
    threshold = pch.lookup("VT", **point)
    return current * ((vdd - threshold) / (vgs - threshold)) ** 2


def design_fixed(chip, kit, tables):
    """Resistor array, bias branch and start-up sense device for the chip."""
    segment = kit.rppd.length(chip.rf_ohm / chip.rf_segments, chip.segment_width_um)
    segment = snap(segment, RPPD_MIN_LENGTH_UM)
    resistance = kit.rppd.resistance(chip.segment_width_um, segment)
    nch, pch = tables["tt"]["nch"], tables["tt"]["pch"]

    # bias segments that bring n VT ln K / Rbias nearest the target
    numerator = weak_slope(nch, BIAS_NMOS_LENGTH_UM) * thermal_voltage() * math.log(BIAS_K)
    bias_segments = min(range(1, 4 * chip.rf_segments + 1),
                        key=lambda count: abs(numerator / (count * resistance) - BIAS_TARGET_A))
    estimate = numerator / (bias_segments * resistance)

    unit = nch.at_gmid(BIAS_NMOS_GMID, length_um=BIAS_NMOS_LENGTH_UM, vds=0.6, vsb=0.0, quantities=("ID",))
    pmos = pch.at_gmid(BIAS_PMOS_GMID, length_um=BIAS_PMOS_LENGTH_UM, vds=1.0, vsb=0.0, quantities=("ID",))
    fixed = Fixed(segment, bias_segments, interleave(chip.rf_segments, bias_segments),
                  drawn_width(estimate / unit["ID"] * nch.width_um),
                  drawn_units(estimate / pmos["ID"] * pch.width_um, BIAS_PMOS_UNITS), 0.0)

    # the sense device holds kick low against the pull-up with margin at the weakest corner
    pull = max(start_current(tables[mos]["pch"], WORST_VDD) for mos, _ in CORNERS.values())
    needed = 0.0
    for mos, res in CORNERS.values():
        rbias = bias_segments * kit.rppd.resistance(chip.segment_width_um, segment, res)
        point = solve_bias(tables[mos], fixed, rbias, chip.vdd)
        per_um = tables[mos]["nch"].lookup("ID", length_um=START_SENSE_LENGTH_UM, vgs=point.vgs_unit,
                                           vds=START_KICK_LOW_V, vsb=0.0) / nch.width_um
        needed = max(needed, START_SENSE_FACTOR * pull / per_um)
    return replace(fixed, sense_width_um=drawn_width(needed + GRID_UM))


# operating points per corner

class Sources:
    """The pmos current sources (tail, load) at the bias pmos's VSG, against their VSD."""

    def __init__(self, pch, vsg):
        self.pch = pch
        self.vsg = vsg
        self.diode = pch.lookup("ID", length_um=BIAS_PMOS_LENGTH_UM, vgs=vsg, vds=vsg, vsb=0.0)
        rows = [self._exact(vsd) for vsd in SOURCE_GRID_V]
        self.grid = np.array([[getattr(point, field) for field in model.OperatingPoint.__dataclass_fields__]
                              + [ratio] for point, ratio in rows])

    def _exact(self, vsd):
        bias = Bias(vds=lambda vgs: vsd, vsb=lambda vgs: 0.0)
        values, density = model.lookup_at_vgs(self.pch, BIAS_PMOS_LENGTH_UM, self.vsg, bias)
        return model.operating_point(values, density), density * self.pch.width_um / self.diode

    def point(self, vsd, exact):
        """Operating point and current against the diode's at a VSD."""
        if exact:
            return self._exact(vsd)
        if not SOURCE_GRID_V[0] <= vsd <= SOURCE_GRID_V[-1]:
            raise model.ModelError(f"pmos source at VSD = {vsd:.3g} V is outside the grid")
        row = [float(np.interp(vsd, SOURCE_GRID_V, column)) for column in self.grid.T]
        return model.OperatingPoint(*row[:-1]), row[-1]


@dataclass
class Context:
    """Everything about one corner that the op-amp's sizes don't change."""
    name: str
    mos: str
    res: str
    tables: object
    vdd: float
    bias: BiasPoint
    sources: Sources
    surrogates: dict
    rf: float
    rf_capacitance: float
    pull: float
    temp: float = sizing_kit.T_NOMINAL_C


def role_bias(role, chip, vdd, mirror_vgs=MIRROR_VGS_GUESS):
    if role == "pair":
        # At 3.0 V the surrogate's window reaches a VSG that would lift the tail above vdd, so the
        # source-bulk voltage stops at 0 there; the tail's headroom rules such points out.
        return Bias(vds=lambda vgs: chip.vref + vgs - mirror_vgs, vsb=lambda vgs: max(vdd - chip.vref - vgs, 0.0))
    if role == "mirror":
        return DIODE
    return Bias(vds=lambda vgs: chip.vref, vsb=lambda vgs: 0.0)


def range_held(res, temp_c, vdd):
    """The figures that the sizing holds at a point of the operating range. The supply, the noise
    and the saturation margins are held at every point. The bandwidth at cap_wcs is held where it
    is least (res_wcs, 60 C, 3.0 V) and the phase margin at cap_bcs likewise (res_bcs, 60 C, 3.0 V),
    because their sweeps cost more than all the rest, and the crossings run holds every vertex."""
    held = {"idd", "noise", "headroom"}
    if temp_c == max(RANGE_TEMPS_C) and vdd == min(RANGE_VDDS):
        held.add("bw" if res == "res_wcs" else "pm")
    return frozenset(held)


def range_name(mos, res, temp_c, vdd):
    """Name of a point of the operating range, such as ff_rbcs_60C_3.6V."""
    return f"{mos}_r{res.removeprefix('res_')}_{temp_c:g}C_{vdd:g}V"


def make_context(name, mos, res, tables, chip, kit, fixed, vdd, temp_c=sizing_kit.T_NOMINAL_C, surrogates=None):
    """A corner's fixed parts. Surrogates depend only on the table and the supply, so contexts
    that share both can share them through the `surrogates` cache."""
    corner = tables[gmid.table_name(mos, temp_c)]
    rppd = kit.rppd
    rbias = fixed.bias_segments * rppd.resistance(chip.segment_width_um, fixed.segment_length_um, res, temp_c)
    bias = solve_bias(corner, fixed, rbias, vdd)
    key = (mos, temp_c, vdd)
    if surrogates is None or key not in surrogates:
        built = {role: model.Surrogate(corner[TABLE_DEVICE[role]], LENGTHS[role], role_bias(role, chip, vdd),
                                       WINDOWS[role]) for role in LENGTHS}
        if surrogates is None:
            surrogates = {}
        surrogates[key] = built
    return Context(name, mos, res, corner, vdd, bias, Sources(corner["pch"], bias.vsg_pmos), surrogates[key],
                   chip.rf_segments * rppd.resistance(chip.segment_width_um, fixed.segment_length_um, res, temp_c),
                   chip.rf_segments * rppd.capacitance(chip.segment_width_um, fixed.segment_length_um),
                   start_current(corner["pch"], vdd), temp_c)


def device_point(context, chip, role, length_um, density, exact, mirror_vgs=MIRROR_VGS_GUESS):
    if not exact:
        return context.surrogates[role].point(length_um, density)
    table = context.tables[TABLE_DEVICE[role]]
    return model.direct_point(table, length_um, density, role_bias(role, chip, context.vdd, mirror_vgs),
                              WINDOWS[role])


# design

@dataclass(frozen=True)
class Design:
    pair_width_um: float
    pair_length_um: float
    pair_fingers: int
    mirror_width_um: float
    mirror_length_um: float
    second_width_um: float
    second_length_um: float
    tail_width_um: float
    load_width_um: float
    cc_side_um: float
    cf_side_um: float
    rz_length_um: float


@dataclass(frozen=True)
class Operation:
    pair: Device
    mirror: Device
    mirror_out: Device
    second: Device
    tail: Device
    load: Device
    unit: float
    k: float
    pull: float

    @property
    def supply(self):
        return self.unit + self.k + self.tail.current + self.load.current + self.pull


def operate(design, context, chip, fixed, exact):
    """Currents and operating points of the op-amp's devices at one corner."""
    per_um = context.bias.k / fixed.pmos_width_um
    vsg = MIRROR_VGS_GUESS
    for _ in range(2):
        tail_point, tail_ratio = context.sources.point(context.vdd - chip.vref - vsg, exact)
        tail_current = per_um * design.tail_width_um * tail_ratio
        pair_point = device_point(context, chip, "pair", design.pair_length_um,
                                  tail_current / 2 / design.pair_width_um, exact)
        vsg = pair_point.vgs
    mirror_point = device_point(context, chip, "mirror", design.mirror_length_um,
                                tail_current / 2 / design.mirror_width_um, exact)
    if exact:
        pair_point = device_point(context, chip, "pair", design.pair_length_um,
                                  tail_current / 2 / design.pair_width_um, exact, mirror_point.vgs)
    load_point, load_ratio = context.sources.point(context.vdd - chip.vref, exact)
    load_current = per_um * design.load_width_um * load_ratio
    second_point = device_point(context, chip, "second", design.second_length_um,
                                load_current / design.second_width_um, exact)

    # The mirror's output device sits at the second stage's VGS, not at its own. The surrogate
    # takes the diode's values for it.
    output_point = mirror_point
    if exact:
        bias = Bias(vds=lambda vgs: second_point.vgs, vsb=lambda vgs: 0.0)
        values, density = model.lookup_at_vgs(context.tables["nch"], design.mirror_length_um, mirror_point.vgs, bias)
        output_point = model.operating_point(values, density)
    return Operation(
        Device(pair_point, design.pair_width_um, tail_current / 2),
        Device(mirror_point, design.mirror_width_um, tail_current / 2),
        Device(output_point, design.mirror_width_um, tail_current / 2),
        Device(second_point, design.second_width_um, load_current),
        Device(tail_point, design.tail_width_um, tail_current),
        Device(load_point, design.load_width_um, load_current),
        context.bias.unit, context.bias.k, context.pull)


def amplifier(operation, design, context, chip, kit, cap="cap_typ"):
    """Small-signal elements at one corner, the cmim at the given capacitor corner."""
    return model.Amplifier(
        pair=operation.pair, mirror=operation.mirror, mirror_out=operation.mirror_out, second=operation.second,
        load=operation.load, tail=operation.tail, rf=context.rf, rf_capacitance=context.rf_capacitance,
        cf=kit.cmim.capacitance(design.cf_side_um, design.cf_side_um, cap),
        cc=kit.cmim.capacitance(design.cc_side_um, design.cc_side_um, cap),
        rz=kit.rppd.resistance(RZ_WIDTH_UM, design.rz_length_um, context.res, context.temp),
        rz_capacitance=kit.rppd.capacitance(RZ_WIDTH_UM, design.rz_length_um),
        load_capacitance=chip.load_pf * 1e-12, wiring_capacitance=WIRING_F, temp_c=context.temp)


def area_parts(design, chip, fixed):
    """Area of the two drawn row cells, the input pair with its dummies and the resistor array with
    its dummies, with the layout overhead factor."""
    mos = model.mos_area
    pair_unit = design.pair_width_um / 2
    fingers = max(design.pair_fingers, 1)
    pair = 4 * mos(pair_unit, design.pair_length_um, fingers) + 2 * mos(pair_unit / fingers, design.pair_length_um, 1)
    rnet = (chip.rf_segments + fixed.bias_segments + 2) * model.rppd_area(chip.segment_width_um,
                                                                         fixed.segment_length_um)
    return {"tia_pair": model.OVERHEAD * pair, "tia_rnet": model.OVERHEAD * rnet}


def area(design, chip, fixed, kit):
    """Block area: devices, cmim and rppd with the layout overhead factor."""
    mos = model.mos_area
    parts = [
        sum(area_parts(design, chip, fixed).values()) / model.OVERHEAD,
        2 * mos(design.mirror_width_um, design.mirror_length_um, _fingers(design.mirror_width_um)),
        mos(design.second_width_um, design.second_length_um, _fingers(design.second_width_um)),
        mos(design.tail_width_um, BIAS_PMOS_LENGTH_UM, _fingers(design.tail_width_um)),
        mos(design.load_width_um, BIAS_PMOS_LENGTH_UM, _fingers(design.load_width_um)),
        mos(fixed.unit_width_um, BIAS_NMOS_LENGTH_UM, _fingers(fixed.unit_width_um)),
        mos(BIAS_K * fixed.unit_width_um, BIAS_NMOS_LENGTH_UM, BIAS_K * _fingers(fixed.unit_width_um)),
        2 * mos(fixed.pmos_width_um, BIAS_PMOS_LENGTH_UM, _fingers(fixed.pmos_width_um)),
        2 * mos(START_PULL_WIDTH_UM, START_PULL_LENGTH_UM, 1),
        mos(fixed.sense_width_um, START_SENSE_LENGTH_UM, _fingers(fixed.sense_width_um)),
        mos(*START_KICK, 1),
        model.cmim_area(design.cc_side_um, design.cc_side_um),
        model.cmim_area(design.cf_side_um, design.cf_side_um),
        model.rppd_area(RZ_WIDTH_UM, design.rz_length_um),
    ]
    return model.OVERHEAD * sum(parts)


def _fingers(width_um):
    return max(1, math.ceil(width_um / MAX_FINGER_UM - 1e-9))


def drawn_width(width_um):
    """Total width with every finger on the grid, and as many fingers as the width itself asks."""
    count = _fingers(width_um)
    finger = snap(width_um / count, MIN_FINGER_UM)
    while _fingers(count * finger) != count:
        finger = round(finger + GRID_UM, 3)
    return round(count * finger, 3)


def drawn_units(width_um, units):
    """Total width of a device drawn as equal units side by side, each on the grid."""
    return round(units * drawn_width(width_um / units), 3)


def unit_fingers(width_um, units):
    return units * _fingers(width_um / units)


# figures

def corner_figures(design, context, chip, fixed, kit, loads, exact):
    """Every figure at one corner for both loads, and the operating point behind them."""
    operation = operate(design, context, chip, fixed, exact)
    amp = amplifier(operation, design, context, chip, kit)
    high = amplifier(operation, design, context, chip, kit, "cap_wcs")
    low = amplifier(operation, design, context, chip, kit, "cap_bcs")
    sigma = model.offset_sigma(operation.pair, operation.mirror, design.pair_length_um,
                               design.mirror_length_um, kit.pelgrom)
    figures = {}
    systematic = model.systematic_offset(operation.pair, operation.mirror, operation.mirror_out, operation.second)
    for load, impedance in loads.items():
        gain = dc_gain(amp.rf, load, impedance)
        network = model.Network(amp, impedance, refine=exact)
        ugf, pm = network.crossing()
        noise, shares = model.input_noise(network)
        figures[load] = {
            "zt_error_pct": model.zt_error_pct(network),
            "bw_mhz": network.bandwidth() / 1e6,
            "pm_deg": pm,
            "ugf_mhz": ugf / 1e6,
            "in_pa": noise * 1e12,
            "idd_ua": operation.supply * 1e6,
            "vos_mv": 3 * sigma * gain * 1e3,
            "vos_mean_mv": systematic * gain * 1e3,
            "vos_low_mv": (systematic - 3 * sigma) * gain * 1e3,
            "vos_high_mv": (systematic + 3 * sigma) * gain * 1e3,
            "psrr_db": model.psrr_db(network),
            "bw_cap_wcs_mhz": model.Network(high, impedance, exact).bandwidth() / 1e6,
            "pm_cap_bcs_deg": model.Network(low, impedance, exact).crossing()[1],
            "_shares": shares,
        }
        if load == "au":
            swing, peak = model.drive(network)
        if exact:
            figures[load].update({
                "gbw_mhz": model.gbw_hz(amp) / 1e6,
                "p2_mhz": model.second_pole_hz(amp) / 1e6,
                "zero_mhz": model.zero_hz(amp) / 1e6,
                "cin_pf": model.input_capacitance(amp) * 1e12,
                "beta_1mhz": model.feedback_factor(amp, impedance),
                "beta_open_1mhz": model.feedback_factor(amp, impedance, with_capacitance=False),
                "en_nv": model.input_voltage_noise(amp) * 1e9,
                "zt_ohm": abs(network.zt()),
                "rf_ohm": amp.rf,
            })
    circuit = {
        "p2_mhz": model.second_pole_hz(amp) / 1e6,
        "drive_peak_ua": peak * 1e6,
        "drive_swing_v": swing,
        "slew_ua": amp.cc * 2 * math.pi * model.DRIVE_HZ * swing * 1e6,
        "headroom": headroom(operation, chip, context.vdd, swing),
    }
    return operation, amp, figures, circuit


def headroom(operation, chip, vdd, swing):
    """Saturation margins in volts: tail, pair, mirror output, second stage and load at the output's extremes."""
    vsg = operation.pair.point.vgs
    return {
        "tail": vdd - chip.vref - vsg - operation.tail.point.vdsat,
        "pair": chip.vref + vsg - operation.mirror.point.vgs - operation.pair.point.vdsat,
        "mirror": operation.second.point.vgs - operation.mirror.point.vdsat,
        "second": chip.vref - swing - operation.second.point.vdsat,
        "load": vdd - chip.vref - swing - operation.load.point.vdsat,
    }


def range_figures(design, context, held, chip, fixed, kit, loads, exact):
    """Supply, saturation margins and noise at a point of the operating range, and the bandwidth
    at cap_wcs or the phase margin at cap_bcs where that point holds them."""
    operation = operate(design, context, chip, fixed, exact)
    amp = amplifier(operation, design, context, chip, kit)
    high = amplifier(operation, design, context, chip, kit, "cap_wcs")
    low = amplifier(operation, design, context, chip, kit, "cap_bcs")
    figures = {"idd_ua": operation.supply * 1e6}
    for load, impedance in loads.items():
        network = model.Network(amp, impedance, refine=exact)
        entry = {"in_pa": model.input_noise(network)[0] * 1e12}
        if "bw" in held:
            entry["bw_cap_wcs_mhz"] = model.Network(high, impedance, exact).bandwidth() / 1e6
        if "pm" in held:
            entry["pm_cap_bcs_deg"] = model.Network(low, impedance, exact).crossing()[1]
        if load == "au":
            swing, _ = model.drive(network)
        figures[load] = entry
    figures["headroom"] = headroom(operation, chip, context.vdd, swing)
    return figures


# evaluation against the rows

@dataclass
class Evaluation:
    results: dict
    ranges: dict
    area: float

    @property
    def worst(self):
        """Supply current at res_bcs, 60 C and 3.6 V for each MOS corner."""
        return {mos: self.ranges[range_name(mos, WORST_RES, WORST_TEMP_C, WORST_VDD)]["idd_ua"] * 1e-6
                for mos in RANGE_MOS}

    @property
    def worst_supply(self):
        """The greatest supply current over the operating range."""
        return max(figures["idd_ua"] for figures in self.ranges.values()) * 1e-6


def evaluate(design, state, exact=False):
    results = {name: corner_figures(design, context, state.chip, state.fixed, state.kit, state.loads, exact)
               for name, context in state.contexts.items()}
    ranges = {name: range_figures(design, context, held, state.chip, state.fixed, state.kit, state.loads, exact)
              for name, (held, context) in state.ranges.items()}
    return Evaluation(results, ranges, area(design, state.chip, state.fixed, state.kit))


def row_values(row, evaluation, bound=None):
    """The row's figure held to a bound, at each corner."""
    if row.kind == "area":
        return {corner: evaluation.area for corner in CORNERS}
    figure = row.figure(bound)
    return {corner: evaluation.results[corner][2][row.load][figure] for corner in CORNERS}


def held_points(row, evaluation, state, margin=True):
    """Every point where the sizing holds a row, as (constraint, point, bound, value, target): the
    corners, the points of the operating range, and the bandwidth at cap_wcs and the phase margin
    at cap_bcs. With margin the targets are the optimiser's, without it the plain limits."""
    points = []
    for bound in row.bounds:
        target = row.target(bound) if margin else row.limits[bound]
        for corner, value in row_values(row, evaluation, bound).items():
            points.append((row.name, corner, bound, value, target))

    # the figure at cap_wcs or cap_bcs has a target of its own
    if row.kind == "bw":
        cap, figure, cap_target = "cap_wcs", "bw_cap_wcs_mhz", row.limit * (CAP_BW_MARGIN if margin else 1.0)
    elif row.kind == "pm":
        cap, figure, cap_target = "cap_bcs", "pm_cap_bcs_deg", row.limit + (CAP_PM_MARGIN_DEG if margin else 0.0)
    else:
        cap = None

    # operating range
    for name, figures in evaluation.ranges.items():
        if row.kind in ("idd", "noise"):
            value = figures["idd_ua"] if row.kind == "idd" else figures[row.load]["in_pa"]
            points.append((row.name, name, row.bound, value, row.target() if margin else row.limit))
        elif cap and row.kind in state.ranges[name][0]:
            points.append((f"{row.name} at {cap}", name, row.bound, figures[row.load][figure], cap_target))

    # corners at the capacitor's extreme
    if cap:
        for corner in CORNERS:
            points.append((f"{row.name} at {cap}", corner, row.bound,
                           evaluation.results[corner][2][row.load][figure], cap_target))
    return points


def worst_case(row, evaluation, state):
    """The point, bound and value where the row lies furthest from its limit, over every point the
    sizing holds it at, and that slack."""
    cases = [(row.slack(value, target, bound), point, bound, value)
             for _, point, bound, value, target in held_points(row, evaluation, state, margin=False)]
    slack, point, bound, value = min(cases, key=lambda case: case[0])
    return point, bound, value, slack


def checks(evaluation, state, margin=True):
    """Every constraint as (name, corner, slack), slack negative where it fails its target.

    With margin the targets are the optimiser's, without it the plain limits and requirements."""
    drive_margin, slew_margin, headroom_v = (DRIVE_MARGIN, SLEW_MARGIN, HEADROOM_V) if margin else (1.0, 1.0, 0.0)
    entries = []
    for row in state.rows.values():
        if row.name not in state.out_of_reach:
            entries += [(name, point, row.slack(value, target, bound))
                        for name, point, bound, value, target in held_points(row, evaluation, state, margin)]
    for corner, (operation, amp, _, circuit) in evaluation.results.items():
        peak = circuit["drive_peak_ua"]
        entries.append(("drive_au", corner, (operation.load.current * 1e6 - drive_margin * peak) / peak))
        crossover = evaluation.results[corner][2]["pt"]["ugf_mhz"]
        entries.append(("second pole", corner, circuit["p2_mhz"] / (SECOND_POLE_RATIO * crossover) - 1))
        slew = circuit["slew_ua"]
        entries.append(("slew", corner, (operation.tail.current * 1e6 - slew_margin * slew) / slew))
        for part, value in circuit["headroom"].items():
            entries.append((f"headroom {part}", corner, value - headroom_v))
    for name, figures in evaluation.ranges.items():
        for part, value in figures["headroom"].items():
            entries.append((f"headroom {part}", name, value - headroom_v))
    return entries


def added(row, value, floor, bound=None):
    """How far a row's figure lies past its floor, or past its limit where it has no floor, in
    units of its limit."""
    if floor is None:
        return -row.slack(value, row.limits[bound or row.bound], bound)
    if row.kind == "noise":
        return math.sqrt(max(value ** 2 - floor ** 2, 0.0)) / row.limit
    return (value - floor) / abs(row.limit)


def objective(evaluation, state):
    """Worst-case supply in units of its limit, or, where rows are out of reach, their excess over
    their floors first and the supply a tenth as much."""
    limit = min(row.limit for row in state.rows.values() if row.kind == "idd")
    supply = evaluation.worst_supply * 1e6 / limit
    if not state.out_of_reach:
        return supply
    value = supply / NOISE_OBJECTIVE_WEIGHT
    for name in state.out_of_reach:
        row = state.rows[name]
        excess = {(bound, corner): added(row, figure, state.floors[name][corner], bound)
                  for bound in row.bounds for corner, figure in row_values(row, evaluation, bound).items()}
        value += worst_of(excess, "max")[1]
    return value


# floors

def floors(rows, state):
    """Each row's best figure that no sizing can beat, per corner, or None where there is none."""
    result = {}
    for name, row in rows.items():
        per_corner = {}
        for corner, context in state.contexts.items():
            if row.kind == "noise":
                value = math.sqrt(model.thermal_current_density(context.rf)) * 1e12
            elif row.kind == "zt":
                value = 0.0
            elif row.kind == "idd":
                value = context.pull * 1e6
            elif row.kind == "area":
                value = model.OVERHEAD * state.chip.rf_segments * model.rppd_area(
                    state.chip.segment_width_um, state.fixed.segment_length_um)
            else:
                value = None
            per_corner[corner] = value
        result[name] = per_corner
    return result


def past_limit(row, floor):
    if floor is None:
        return False
    return floor > row.limit if row.bound == "max" else floor < row.limit


# variables

def to_physical(x):
    values = {}
    for value, (name, least, greatest, logarithmic) in zip(x, VARIABLES):
        value = min(max(float(value), 0.0), 1.0)
        if logarithmic:
            values[name] = math.exp(math.log(least) + value * (math.log(greatest) - math.log(least)))
        else:
            values[name] = least + value * (greatest - least)
    return values


def to_unit(values):
    x = []
    for name, least, greatest, logarithmic in VARIABLES:
        value = values[name]
        if logarithmic:
            x.append((math.log(value) - math.log(least)) / (math.log(greatest) - math.log(least)))
        else:
            x.append((value - least) / (greatest - least))
    return np.array(x)


def design_from(values, state):
    """The continuous design of a set of variables, with widths from the currents at tt."""
    chip, fixed, kit, context = state.chip, state.fixed, state.kit, state.contexts["tt"]
    tail = values["tail_ua"] * 1e-6
    load = values["load_ua"] * 1e-6

    def density(role):
        return 10 ** values[f"{role}_inversion"] * 1e-6 / values[f"{role}_length_um"]

    pair_width = tail / 2 / density("pair")
    pair_point = context.surrogates["pair"].point(values["pair_length_um"], density("pair"))
    per_um = context.bias.k / fixed.pmos_width_um
    _, tail_ratio = context.sources.point(chip.vdd - chip.vref - pair_point.vgs, False)
    _, load_ratio = context.sources.point(chip.vdd - chip.vref, False)
    return Design(
        pair_width_um=pair_width, pair_length_um=values["pair_length_um"],
        pair_fingers=_fingers(pair_width / 2),
        mirror_width_um=tail / 2 / density("mirror"), mirror_length_um=values["mirror_length_um"],
        second_width_um=load / density("second"), second_length_um=values["second_length_um"],
        tail_width_um=tail / (per_um * tail_ratio), load_width_um=load / (per_um * load_ratio),
        cc_side_um=kit.cmim.side(values["cc_pf"] * 1e-12), cf_side_um=kit.cmim.side(values["cf_pf"] * 1e-12),
        rz_length_um=max(kit.rppd.length(values["rz_kohm"] * 1e3, RZ_WIDTH_UM), RPPD_MIN_LENGTH_UM))


def drawn(design):
    """The design on the drawing grid: fingers, widths, lengths and cmim sides."""
    unit = design.pair_width_um / 2
    fingers = _fingers(unit)
    finger = snap(unit / fingers, MIN_FINGER_UM)
    width = drawn_width
    return Design(
        pair_width_um=round(2 * fingers * finger, 3), pair_length_um=snap(design.pair_length_um),
        pair_fingers=fingers,
        mirror_width_um=drawn_units(design.mirror_width_um, MIRROR_UNITS),
        mirror_length_um=snap(design.mirror_length_um),
        second_width_um=width(design.second_width_um), second_length_um=snap(design.second_length_um),
        tail_width_um=width(design.tail_width_um), load_width_um=width(design.load_width_um),
        cc_side_um=snap(design.cc_side_um, CMIM_MIN_SIDE_UM), cf_side_um=snap(design.cf_side_um, CMIM_MIN_SIDE_UM),
        rz_length_um=snap(design.rz_length_um, RPPD_MIN_LENGTH_UM))


# state and optimisation

@dataclass
class State:
    chip: Chip
    rows: dict
    kit: object
    loads: dict
    fixed: Fixed
    contexts: dict
    ranges: dict
    floors: dict = None
    out_of_reach: tuple = ()
    reasons: dict = None


def load_tables(folder):
    """The tt, ss and ff tables at 27 C and at both ends of the operating range, by table name."""
    tables = {}
    for mos in RANGE_MOS:
        for temp_c in (sizing_kit.T_NOMINAL_C,) + RANGE_TEMPS_C:
            name = gmid.table_name(mos, temp_c)
            try:
                table = lookup.load(Path(folder) / f"{name}.npz")
            except lookup.TableError as error:
                raise SizingError(str(error)) from error
            for device in lookup.DEVICES:
                if table[device].temp_c != temp_c:
                    raise SizingError(f"gm/ID table {table.path} holds {device} at {table[device].temp_c:g} C, "
                                      f"not {temp_c:g} C")
            tables[name] = table
    return tables


def prepare(spec, tables_folder=TABLES, limits=LIMITS):
    chip, checked = read_chip(spec)
    rows = read_rows(checked, limits)
    kit = sizing_kit.read()
    loads = electrodes()
    tables = load_tables(tables_folder)
    fixed = design_fixed(chip, kit, tables)
    surrogates = {}
    contexts = {name: make_context(name, mos, res, tables, chip, kit, fixed, chip.vdd, surrogates=surrogates)
                for name, (mos, res) in CORNERS.items()}
    ranges = {}
    for mos in RANGE_MOS:
        for res in RANGE_RES:
            for temp_c in RANGE_TEMPS_C:
                for vdd in RANGE_VDDS:
                    name = range_name(mos, res, temp_c, vdd)
                    ranges[name] = (range_held(res, temp_c, vdd),
                                    make_context(name, mos, res, tables, chip, kit, fixed, vdd, temp_c, surrogates))
    state = State(chip, rows, kit, loads, fixed, contexts, ranges)
    state.floors = floors(rows, state)
    state.out_of_reach = tuple(sorted(name for name, row in rows.items()
                                      if any(past_limit(row, value) for value in state.floors[name].values())))
    state.reasons = {name: FLOOR_REASON for name in state.out_of_reach}
    return state


class Problem:
    """The optimiser's view: one cached evaluation per point, objective and constraints from it.

    Gradients are forward differences taken once for the objective and every constraint together,
    stepping into the unit box."""

    def __init__(self, state):
        self.state = state
        self.cache = {}
        self.derivatives = {}
        self.count = 0
        self.constraint_count = len(checks(evaluate(design_from(START, state), state), state))

    def _at(self, x):
        key = np.asarray(x, dtype=float).tobytes()
        if key not in self.cache:
            self.count += 1
            try:
                evaluation = evaluate(design_from(to_physical(x), self.state), self.state)
                entries = checks(evaluation, self.state)
                self.cache[key] = (objective(evaluation, self.state), np.array([slack for *_, slack in entries]),
                                   entries)
            except model.ModelError:
                self.cache[key] = None
        return self.cache[key]

    def objective(self, x):
        result = self._at(x)
        return 1e3 if result is None else result[0]

    def best(self):
        """The evaluated point with the least objective among those that meet every target."""
        feasible = [(result[0], key) for key, result in self.cache.items()
                    if result is not None and result[1].min() >= FEASIBLE]
        if not feasible:
            return None
        return np.frombuffer(min(feasible)[1], dtype=float).copy()

    def constraints(self, x):
        result = self._at(x)
        return -np.ones(self.constraint_count) if result is None else result[1] - SLSQP_BUFFER

    def worst(self, x):
        result = self._at(x)
        if result is None:
            return ("an operating point", "a corner", -1.0)
        return min(result[2], key=lambda entry: entry[2])

    def _derivatives(self, x):
        x = np.asarray(x, dtype=float)
        key = x.tobytes()
        if key not in self.derivatives:
            here = self._at(x)
            gradient = np.zeros(len(x))
            jacobian = np.zeros((self.constraint_count, len(x)))
            if here is not None:
                for i in range(len(x)):
                    for step in ((SLSQP_STEP, -SLSQP_STEP) if x[i] + SLSQP_STEP <= 1 else (-SLSQP_STEP, SLSQP_STEP)):
                        moved = x.copy()
                        moved[i] += step
                        there = self._at(moved)
                        if there is not None:
                            gradient[i] = (there[0] - here[0]) / step
                            jacobian[:, i] = (there[1] - here[1]) / step
                            break
            self.derivatives = {key: (gradient, jacobian)}
        return self.derivatives[key]

    def gradient(self, x):
        return self._derivatives(x)[0]

    def jacobian(self, x):
        return self._derivatives(x)[1]

    def minimise(self, start):
        """SLSQP from a start, stopped early once it sits on a feasible point for a few iterations,
        or once its worst constraint has not come closer to its target for more."""
        history = []
        self.stalled = self.stuck = False

        def stalled(x):
            worst = self.worst(x)[2]
            history.append((self.objective(x), worst >= FEASIBLE, worst))
            recent = history[-SLSQP_STALL:]
            if (len(recent) == SLSQP_STALL and all(feasible for _, feasible, _ in recent)
                    and max(value for value, *_ in recent) - min(value for value, *_ in recent) < SLSQP_TOLERANCE):
                self.stalled = True
                raise StopIteration
            if (len(history) > SLSQP_STUCK and not any(feasible for _, feasible, _ in history)
                    and max(slack for *_, slack in history[-SLSQP_STUCK:])
                    <= max(slack for *_, slack in history[:-SLSQP_STUCK]) + SLSQP_TOLERANCE):
                self.stuck = True
                raise StopIteration

        return minimize(self.objective, start, jac=self.gradient, method="SLSQP",
                        bounds=[(0.0, 1.0)] * len(VARIABLES),
                        constraints=[{"type": "ineq", "fun": self.constraints, "jac": self.jacobian}],
                        options={"maxiter": SLSQP_ITERATIONS, "ftol": SLSQP_TOLERANCE}, callback=stalled)


def from_start(state):
    """SLSQP from the fixed start: the best evaluated point that meets every target and the run's
    record, or Blocked with the run's end point. An SLSQP run that stops at its iteration count
    still counts where it passed through feasible points."""
    problem = Problem(state)
    result = problem.minimise(to_unit(START))
    best = problem.best()
    if best is None:
        row, corner, slack = problem.worst(result.x)
        raise Blocked(row, corner, slack, result.x, problem._at(result.x))
    return best, {"method": "SLSQP", "iterations": int(result.nit), "evaluations": problem.count,
                  "ending": ending(result, problem)}


def relaxed(state, names, reason):
    """A copy of the state with more rows out of reach."""
    added = [name for name in names if name not in state.out_of_reach]
    return replace(state, out_of_reach=tuple(sorted(set(state.out_of_reach) | set(added))),
                   reasons=dict(state.reasons, **{name: reason for name in added}))


def evolve(state):
    """Differential evolution from a fixed seed, then SLSQP from the first point it finds that
    meets every target; Blocked where it finds none."""
    problem = Problem(state)

    # Differential evolution only has to find a feasible point, so it stops at the first one and
    # SLSQP finishes from there.
    def feasible(x, convergence=None):
        return problem.worst(x)[2] >= FEASIBLE

    search = differential_evolution(
        lambda x: problem.objective(x) + 1e3 * max(0.0, -problem.worst(x)[2]), [(0.0, 1.0)] * len(VARIABLES),
        seed=DE_SEED, maxiter=DE_GENERATIONS, popsize=DE_POPULATION, polish=False, init="latinhypercube",
        updating="deferred", workers=1, callback=feasible)
    if problem.worst(search.x)[2] < FEASIBLE:
        row, corner, slack = problem.worst(search.x)
        raise Blocked(row, corner, slack, search.x, problem._at(search.x))
    result = problem.minimise(search.x)
    return problem.best(), {"method": "differential evolution, then SLSQP", "generations": int(search.nit),
                            "iterations": int(result.nit), "evaluations": problem.count,
                            "ending": ending(result, problem)}


def blocking_row(name, rows):
    """The spec row behind a constraint's name, or None for a constraint of the sizing's own."""
    base = name.split(" at ")[0]
    return base if base in rows else None


def candidate_kinds(blocked, state):
    """Kinds of spec rows that miss their targets at the search's best point, the worst first and
    the supply last."""
    misses = {}
    for name, _, slack in (blocked.result[2] if blocked.result else [(blocked.row, blocked.corner, blocked.slack)]):
        row = blocking_row(name, state.rows)
        if row is None or slack >= FEASIBLE or row in state.out_of_reach:
            continue
        kind = state.rows[row].kind
        misses[kind] = min(misses.get(kind, 0.0), slack)
    return sorted(misses, key=lambda kind: (kind == "idd", misses[kind]))


def stretch_misses(blocked, state):
    """The stretch rows that miss their targets at a search's end point, each once."""
    entries = blocked.result[2] if blocked.result else [(blocked.row, blocked.corner, blocked.slack)]
    names = [blocking_row(name, state.rows) for name, _, slack in entries if slack < FEASIBLE]
    return sorted({name for name in names if name and state.rows[name].stretch and name not in state.out_of_reach})


def relax(state, blocked, search):
    """SLSQP from a search's end point with each kind of row that misses there out of reach in
    turn; the first kind that frees a point is set out of reach in the state. None where none does."""
    for kind in candidate_kinds(blocked, state):
        names = tuple(name for name, row in state.rows.items() if row.kind == kind)
        reason = SUPPLY_BLOCKED_REASON if kind == "idd" else BLOCKED_REASON
        trial = relaxed(state, names, reason)
        problem = Problem(trial)
        result = problem.minimise(blocked.point)
        best = problem.best()
        if best is not None:
            state.out_of_reach, state.reasons = trial.out_of_reach, trial.reasons
            return best, {"method": f"{search} found no point meeting every row; SLSQP from its end point with "
                                    f"the {kind} rows out of reach",
                          "iterations": int(result.nit), "evaluations": problem.count,
                          "ending": ending(result, problem)}
    return None


def optimise_relaxing(state):
    """Optimise, and where no point meets every row, set the rows that block out of reach and look
    for their best figures with every other row held.

    The stretch rows, which gate nothing, give way first: where SLSQP from the start meets every
    row without those of them that miss at its end point, these are out of reach and their
    figures are the best found. Otherwise the
    rows that block are found by trial: for each kind of row that misses its target at the end
    point of SLSQP from the start, its rows (both loads) leave the constraints and SLSQP starts
    again from that point. The first kind that frees a point is taken. The supply rows are tried
    last, because the supply is what the sizing spends to meet the other rows. Where no kind frees
    a point, differential evolution looks for one, and the same trials follow from its best
    point. A constraint of the sizing's own (headroom, drive, slew, second pole), or two kinds
    that block together, still stop the tool. Rows set out of reach that the drawn sizes meet
    after all are taken back by `size`."""
    try:
        return from_start(state)
    except Blocked as first:
        blocked = first

    stretch = stretch_misses(blocked, state)
    if stretch:
        trial = relaxed(state, stretch, STRETCH_REASON)
        state.out_of_reach, state.reasons = trial.out_of_reach, trial.reasons
        try:
            best, run = from_start(state)
            return best, dict(run, method="SLSQP with the stretch rows out of reach")
        except Blocked as second:
            blocked = second

    found = relax(state, blocked, "SLSQP from the start")
    if found:
        return found
    try:
        return evolve(state)
    except Blocked as evolved:
        found = relax(state, evolved, f"differential evolution over {DE_GENERATIONS} generations")
        if found:
            return found
        raise


def ending(result, problem):
    if problem.stalled:
        return f"held on a feasible point for {SLSQP_STALL} iterations"
    if problem.stuck:
        return f"no constraint came closer to its target for {SLSQP_STUCK} iterations"
    if result.success:
        return "converged"
    return str(result.message)


def failures(evaluation, state):
    """Constraints that the drawn design's direct prediction misses, as (name, corner, slack)."""
    return [entry for entry in checks(evaluation, state, margin=False) if entry[2] < 0]


# optimiser's end point

def spec_name(spec):
    """The spec file's path as the repository names it, so the output doesn't depend on the caller's folder."""
    path = Path(spec).resolve()
    return path.relative_to(REPO).as_posix() if path.is_relative_to(REPO) else path.as_posix()


def one_thread():
    """BLAS held to one thread. SLSQP's steps sum a Jacobian of several hundred rows, which OpenBLAS
    splits among its threads, so the last bits of each step and then the end point depended on
    the thread count (a second stage of 14.21 or 14.215 um on rf47k)."""
    return threadpool_limits(limits=1, user_api="blas")


def optimum(spec, tables_folder=TABLES, limits=LIMITS):
    """The optimiser's end point of a spec file and the rows it set out of reach, as a dict ready
    for JSON, and the state it was found in."""
    with one_thread():
        state = prepare(spec, tables_folder, limits)
        x, run = optimise_relaxing(state)
    return {
        "generated_by": f"mictra optimise {spec_name(spec)}",
        "spec": spec_name(spec), "chip": state.chip.name,
        "variables": [name for name, *_ in VARIABLES],
        "x": [float(value) for value in x],
        "out_of_reach": list(state.out_of_reach),
        "reasons": dict(state.reasons),
        "optimiser": run,
    }, state


def resume(spec, found, tables_folder=TABLES, limits=LIMITS):
    """The state and end point of a stored optimum, after checking that it belongs to the spec."""
    chip, checked = read_chip(spec)
    rows = read_rows(checked, limits)
    try:
        names, x = found["variables"], found["x"]
        out_of_reach, reasons, run = found["out_of_reach"], found["reasons"], found["optimiser"]
        owner = {"spec": found["spec"], "chip": found["chip"]}
    except (KeyError, TypeError) as error:
        raise SizingError(f"the optimum has no entry {error}") from error
    for key, value in {"spec": spec_name(spec), "chip": chip.name}.items():
        if owner[key] != value:
            raise SizingError(f"the optimum is of {key} {owner[key]!r}, not {value!r}")
    if names != [name for name, *_ in VARIABLES] or not isinstance(x, list) or len(x) != len(VARIABLES):
        raise SizingError("the optimum's variables are not the sizing's: optimise again")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in x):
        raise SizingError("the optimum's end point holds a value that is not a finite number")
    unknown = [name for name in out_of_reach if name not in rows or name not in reasons]
    if unknown:
        raise SizingError(f"the optimum sets unknown rows out of reach: {', '.join(unknown)}")

    state = prepare(spec, tables_folder, limits)
    state.out_of_reach = tuple(sorted(set(state.out_of_reach) | set(out_of_reach)))
    state.reasons = dict(state.reasons, **{name: reasons[name] for name in out_of_reach})
    return state, np.array(x, dtype=float), run
