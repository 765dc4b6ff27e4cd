"""Operating points of the TIA's devices and its small-signal equations.

A device's operating point comes from the gm/ID tables at a current density and length, either
by direct lookups (for the figures written to tia.json) or from a cubic surrogate of the same
lookups, which the optimiser calls thousands of times. The TIA is solved as a six-node admittance
network (vin, first_a, first_b, out, the node between Rz and Cc, and the pair's tail), which gives
the transimpedance, every noise transfer and the supply transfer, and with out and fb split, the
loop gain as the loop bench measures it.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

# Wiring allowances until the block is laid out. A review found the Pt-black phase margin losing
# 9 deg for 0.1 pF on first_b, so the sizing carries what light routing adds there.
FIRST_WIRING_F = 50e-15
COMP_WIRING_F = 50e-15
OUT_WIRING_F = 300e-15

from mictra.lookup import BREAK, stencil
from mictra.sizing_kit import BOLTZMANN, KELVIN, T_NOMINAL_C

NOISE_HZ = 10e3
GAIN_HZ = 10e3
FEEDBACK_HZ = 1e6
DRIVE_HZ = 1e6
DRIVE_V = 0.04

# Quantities of an operating point: per ampere of drain current (conductances), per um of width
# (capacitances, noise densities), or as they are (voltages).
LOG_PER_CURRENT = ("GM", "GDS", "GMB")
PER_WIDTH = ("CGS", "CGD", "CGB", "CDD")
LOG_PER_WIDTH = ("STH", "SFL")
VOLTAGES = ("VT", "VDSAT")
LOOKED_UP = ("ID",) + LOG_PER_CURRENT + PER_WIDTH + LOG_PER_WIDTH + VOLTAGES


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    """A device's bias point, scaled per ampere or per um of width."""
    vgs: float
    vt: float
    vdsat: float
    density: float
    gm_id: float
    gds_id: float
    gmb_id: float
    cgs_w: float
    cgd_w: float
    cgb_w: float
    cdd_w: float
    sth_w: float
    sfl_w: float


@dataclass(frozen=True)
class Device:
    """An operating point at a width and current."""
    point: OperatingPoint
    width_um: float
    current: float

    @property
    def gm(self):
        return self.point.gm_id * self.current

    @property
    def gds(self):
        return self.point.gds_id * self.current

    @property
    def gmb(self):
        return self.point.gmb_id * self.current

    @property
    def cgs(self):
        return self.point.cgs_w * self.width_um

    @property
    def cgd(self):
        return self.point.cgd_w * self.width_um

    @property
    def cgb(self):
        return self.point.cgb_w * self.width_um

    @property
    def cdd(self):
        return self.point.cdd_w * self.width_um

    @property
    def cdb(self):
        return max(self.point.cdd_w - self.point.cgd_w, 0.0) * self.width_um

    @property
    def cm(self):
        """Transcapacitance cdg - cgd, from the long-channel charge partition in saturation."""
        return TRANSCAPACITANCE * self.cgs

    @property
    def noise(self):
        """Drain-current noise density at 10 kHz, thermal and flicker."""
        return (self.point.sth_w + self.point.sfl_w) * self.width_um


@dataclass(frozen=True)
class Bias:
    """Drain-source and source-bulk voltage of a device as functions of its own VGS."""
    vds: object
    vsb: object


def operating_point(values, density):
    return OperatingPoint(
        vgs=values["VGS"], vt=values["VT"], vdsat=values["VDSAT"], density=density,
        gm_id=values["GM"], gds_id=values["GDS"], gmb_id=values["GMB"],
        cgs_w=values["CGS"], cgd_w=values["CGD"], cgb_w=values["CGB"], cdd_w=values["CDD"],
        sth_w=values["STH"], sfl_w=values["SFL"])


def lookup_at_vgs(table, length_um, vgs, bias, quantities=LOOKED_UP):
    """Table quantities at one VGS, scaled per ampere or per um."""
    vds, vsb = bias.vds(vgs), bias.vsb(vgs)
    raw = table.lookup_many(quantities, length_um=length_um, vgs=vgs, vds=vds, vsb=vsb)
    current = raw["ID"]
    values = {"VGS": vgs}
    for name, value in raw.items():
        if name in LOG_PER_CURRENT:
            values[name] = value / current
        elif name in PER_WIDTH or name in LOG_PER_WIDTH:
            values[name] = value / table.width_um
        else:
            values[name] = value
    return values, current / table.width_um


def vgs_for_density(table, length_um, density, bias, window):
    """VGS at which the drain current per um of width equals the density."""
    target = math.log(density * table.width_um)

    def error(vgs):
        return math.log(table.lookup("ID", length_um=length_um, vgs=vgs, vds=bias.vds(vgs),
                                     vsb=bias.vsb(vgs))) - target

    low, high = window
    if error(low) > 0 or error(high) < 0:
        raise ModelError(f"{table.name} at L = {length_um:g} um: {density * 1e6:.4g} uA/um lies outside "
                         f"VGS {low:g} to {high:g} V")
    return brentq(error, low, high, xtol=1e-7)


def direct_point(table, length_um, density, bias, window):
    """Operating point at a current density, by direct table lookups."""
    vgs = vgs_for_density(table, length_um, density, bias, window)
    values, _ = lookup_at_vgs(table, length_um, vgs, bias)
    return operating_point(values, density)


# surrogate

def length_stencil(nodes, length_um):
    """Four-point Lagrange nodes and weights in log L, from one side of the short-channel bend."""
    return stencil(np.asarray(nodes), length_um, cubic=True, logarithmic=True, bend=BREAK["L"])


SURROGATE_COLUMNS = ("VGS", "VT", "VDSAT", "GM", "GDS", "GMB", "CGS", "CGD", "CGB", "CDD", "STH", "SFL")
LOG_COLUMNS = {"GM", "GDS", "GMB", "STH", "SFL"}


class Surrogate:
    """Cubic splines of the table lookups against log current density, one per length node."""

    def __init__(self, table, lengths_um, bias, window, step_v=0.03):
        self.name = table.name
        self.lengths = np.array([length for length in table.axes["L"]
                                 if lengths_um[0] - 1e-9 <= length <= lengths_um[1] + 1e-9])
        if len(self.lengths) < 2 or not (np.isclose(self.lengths[0], lengths_um[0])
                                          and np.isclose(self.lengths[-1], lengths_um[1])):
            raise ModelError(f"{table.name}: lengths {lengths_um} are not nodes of the table")
        grid = np.arange(window[0], window[1] + step_v / 2, step_v)
        self.splines = []
        self.ranges = []
        for length in self.lengths:
            rows, abscissa = [], []
            for vgs in grid:
                values, density = lookup_at_vgs(table, float(length), float(vgs), bias)
                rows.append([math.log(values[name]) if name in LOG_COLUMNS else values[name]
                             for name in SURROGATE_COLUMNS])
                abscissa.append(math.log(density))
            abscissa = np.array(abscissa)
            if not np.all(np.diff(abscissa) > 0):
                raise ModelError(f"{table.name} at L = {length:g} um: current does not rise with VGS "
                                 f"over {window[0]:g} to {window[1]:g} V")
            self.splines.append(CubicSpline(abscissa, np.array(rows), axis=0, extrapolate=False))
            self.ranges.append((abscissa[0], abscissa[-1]))

    def point(self, length_um, density):
        """Operating point at a current density, from the splines."""
        if not self.lengths[0] - 1e-9 <= length_um <= self.lengths[-1] + 1e-9:
            raise ModelError(f"{self.name}: L = {length_um:g} um is outside the surrogate")
        chosen, weights = length_stencil(self.lengths, length_um)
        position = math.log(density)
        row = np.zeros(len(SURROGATE_COLUMNS))
        for node, weight in zip(chosen, weights):
            low, high = self.ranges[node]
            if not low <= position <= high:
                raise ModelError(f"{self.name} at L = {self.lengths[node]:g} um: {density * 1e6:.4g} uA/um "
                                 f"is outside the surrogate")
            row += weight * self.splines[node](position)
        values = {name: (math.exp(value) if name in LOG_COLUMNS else float(value))
                  for name, value in zip(SURROGATE_COLUMNS, row)}
        return operating_point(values, density)


# small-signal network

VIN, FIRST_A, FIRST_B, OUT, COMP, TAIL = range(6)

NODE_NAMES = {"vin": VIN, "first_a": FIRST_A, "first_b": FIRST_B, "out": OUT, "comp": COMP, "tail": TAIL}

# The charge-based model's drain current follows the gate through cdg, which the tables don't
# hold and which differs from cgd. In saturation cdg - cgd is 4/15 of Cox W L against 2/3 for
# cgs, so each device's transconductance is taken as gm - s 0.4 cgs. Without it the Pt-black
# phase margin came out 6 degrees above ngspice's, mostly through the 20 um mirror.
TRANSCAPACITANCE = 0.4
NODES = 6
FB = NODES
SWEEP_HZ = np.logspace(2, 10, 8 * 24 + 1)


@dataclass(frozen=True)
class Amplifier:
    """Small-signal elements of the TIA at one corner."""
    pair: Device
    mirror: Device
    mirror_out: Device
    second: Device
    load: Device
    tail: Device
    rf: float
    rf_capacitance: float
    cf: float
    cc: float
    rz: float
    rz_capacitance: float
    load_capacitance: float
    wiring_capacitance: float
    temp_c: float = T_NOMINAL_C


def _add(matrix, i, j, admittance):
    matrix[:, i, i] += admittance
    if j is not None:
        matrix[:, j, j] += admittance
        matrix[:, i, j] -= admittance
        matrix[:, j, i] -= admittance


def _pair_side(matrix, s, device, gate, drain):
    """One side of the pmos pair, source on the tail, bulk and (for gate None) gate at AC ground."""
    # current from source to drain: gm (v_tail - v_gate) + gmb v_tail + gds (v_tail - v_drain)
    gm = device.gm - s * device.cm
    conductance = gm + device.gmb + device.gds
    matrix[:, TAIL, TAIL] += conductance
    matrix[:, TAIL, drain] -= device.gds
    matrix[:, drain, TAIL] -= conductance
    matrix[:, drain, drain] += device.gds
    if gate is not None:
        matrix[:, TAIL, gate] -= gm
        matrix[:, drain, gate] += gm


def unit(node):
    vector = np.zeros(NODES, dtype=complex)
    vector[node] = 1
    return vector


def excitation(**currents):
    vector = np.zeros(NODES, dtype=complex)
    for node, current in currents.items():
        vector[NODE_NAMES[node]] = current
    return vector


def source_capacitance(pair):
    """Source junction of one side of the pair, taken equal to its drain junction."""
    return pair.cdb


def tail_following_cgs(pair):
    """Part of cgs that vin sees at low frequency while the tail follows it by gm / 2 (gm + gmb)."""
    return pair.cgs * (1 - pair.gm / (2 * (pair.gm + pair.gmb)))


def input_capacitance(amp):
    """Capacitance on vin at low frequency: the pair's gate, Rf's own half and the wiring."""
    return tail_following_cgs(amp.pair) + amp.pair.cgb + amp.pair.cgd + amp.rf_capacitance / 2 + amp.wiring_capacitance


def output_capacitance(amp):
    """Capacitance from out to ground: the load, both drains, Rf's own half and the wiring."""
    return amp.load_capacitance + amp.second.cdb + amp.load.cdd + amp.rf_capacitance / 2 + OUT_WIRING_F


def first_capacitance(amp):
    """Capacitance from first_b to ground, with an allowance for its wiring."""
    return (amp.pair.cdb + amp.pair.cgd + amp.mirror_out.cdb + amp.second.cgs + amp.second.cgb
            + amp.rz_capacitance / 2 + FIRST_WIRING_F)


def admittance(amp, frequency, electrode, split=False):
    """Nodal admittance matrix over frequency.

    With split, fb is a node of its own, joined to out by a voltage source (modified nodal
    analysis: one more node and the source's current)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    size = NODES + 2 if split else NODES
    feedback_end = FB if split else OUT
    matrix = np.zeros((len(frequency), size, size), dtype=complex)
    pair, mirror, output, second, tail = amp.pair, amp.mirror, amp.mirror_out, amp.second, amp.tail

    # vin: electrode, the pair's gate, Rf and Cf
    _add(matrix, VIN, None, 1 / electrode(frequency) + s * (pair.cgb + amp.rf_capacitance / 2 + amp.wiring_capacitance))
    _add(matrix, VIN, TAIL, s * pair.cgs)
    _add(matrix, VIN, FIRST_A, s * pair.cgd)
    _add(matrix, VIN, feedback_end, 1 / amp.rf + s * amp.cf)

    # pair and tail, with vref's gate at AC ground
    _pair_side(matrix, s, pair, VIN, FIRST_A)
    _pair_side(matrix, s, pair, None, FIRST_B)
    _add(matrix, TAIL, None, tail.gds + s * (pair.cgs + 2 * source_capacitance(pair) + tail.cdd))

    # mirror: diode on first_a, output device on first_b
    _add(matrix, FIRST_A, None, mirror.gm - s * mirror.cm + mirror.gds
         + s * (mirror.cgs + mirror.cgb + output.cgs + output.cgb + mirror.cdb + pair.cdb))
    _add(matrix, FIRST_A, FIRST_B, s * output.cgd)
    matrix[:, FIRST_B, FIRST_A] += output.gm - s * output.cm
    _add(matrix, FIRST_B, None, output.gds + s * first_capacitance(amp))

    # Miller branch and second stage
    _add(matrix, FIRST_B, COMP, 1 / amp.rz)
    _add(matrix, COMP, None, s * (amp.rz_capacitance / 2 + COMP_WIRING_F))
    _add(matrix, COMP, OUT, s * amp.cc)
    _add(matrix, FIRST_B, OUT, s * second.cgd)
    matrix[:, OUT, FIRST_B] += second.gm - s * second.cm
    _add(matrix, OUT, None, second.gds + amp.load.gds + s * (output_capacitance(amp) - amp.rf_capacitance / 2))
    _add(matrix, feedback_end, None, s * amp.rf_capacitance / 2)

    # source from out to fb: its current leaves fb and enters out, and it sets v(fb) - v(out)
    if split:
        source = NODES + 1
        matrix[:, FB, source] += 1
        matrix[:, OUT, source] -= 1
        matrix[:, source, FB] += 1
        matrix[:, source, OUT] -= 1
    return matrix


def solve(matrix, currents):
    """Node voltages for each column of currents, over frequency."""
    currents = np.asarray(currents, dtype=complex)
    if currents.ndim == 1:
        currents = np.broadcast_to(currents, (matrix.shape[0], NODES))
    return np.linalg.solve(matrix, currents[..., None])[..., 0]


def transimpedance(amp, frequency, electrode):
    """v(out) per ampere injected into vin with the electrode on vin."""
    return solve(admittance(amp, frequency, electrode), unit(VIN))[:, OUT]


def loop_gains(amp, frequency, electrode):
    """Loop gain at a break between out and fb by Middlebrook's voltage and current injection,
    and the voltage injection's own gain."""
    # The network gets fb as a node of its own, joined to out by a source whose current is one
    # more unknown, so both injections of the loop bench are solved on the same matrix.
    matrix = admittance(amp, frequency, electrode, split=True)
    count = len(matrix)
    voltage = np.zeros((count, NODES + 2), dtype=complex)
    voltage[:, NODES + 1] = 1
    current = np.zeros((count, NODES + 2), dtype=complex)
    current[:, FB] = 1
    by_voltage = np.linalg.solve(matrix, voltage[..., None])[..., 0]
    by_current = np.linalg.solve(matrix, current[..., None])[..., 0]
    through = by_current[:, NODES + 1]
    voltage_gain = -by_voltage[:, OUT] / by_voltage[:, FB]
    current_gain = -through / (1 - through)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2), voltage_gain


def loop_gain(amp, frequency, electrode):
    """Loop gain at a break between out and fb, as the loop bench measures it."""
    return loop_gains(amp, frequency, electrode)[0]


def _crossing(function, low_hz, high_hz):
    """Frequency between two bracketing ones where a function of log f changes sign."""
    return 10 ** brentq(lambda exponent: function(10 ** exponent), math.log10(low_hz), math.log10(high_hz),
                        xtol=1e-6)


def _between(frequency, values, index):
    """Frequency where values, linear in log f, reach zero between index - 1 and index."""
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    fraction = values[index - 1] / (values[index - 1] - values[index])
    return 10 ** (low + fraction * (high - low)), fraction


class Network:
    """The TIA with one electrode: spot solutions and the sweep for crossings.

    Crossings are interpolated between sweep points, or found by root finding on the network
    itself where `refine` is set."""

    def __init__(self, amp, electrode, refine=False):
        self.amp = amp
        self.electrode = electrode
        self.refine = refine
        self._spots = {}

    def spot(self, frequency, currents):
        """Node voltages of the closed loop at one frequency, for a vector of node currents or for
        each column of a matrix of them."""
        if frequency not in self._spots:
            self._spots[frequency] = admittance(self.amp, frequency, self.electrode)[0]
        return np.linalg.solve(self._spots[frequency], np.asarray(currents, dtype=complex))

    def zt(self, frequency=GAIN_HZ):
        return self.spot(frequency, unit(VIN))[OUT]

    def bandwidth(self):
        """-3 dB frequency of abs(Zt) against its value at 10 kHz."""
        amp, electrode = self.amp, self.electrode
        reference = abs(self.zt())
        first = int(np.searchsorted(SWEEP_HZ, GAIN_HZ * (1 + 1e-9))) - 1
        level = np.log(np.abs(transimpedance(amp, SWEEP_HZ[first:], electrode)) / reference) + 0.5 * math.log(2)
        below = np.flatnonzero(level < 0)
        if not below.size:
            return float(SWEEP_HZ[-1])
        index = max(int(below[0]), 1)
        if self.refine:
            return _crossing(lambda f: math.log(abs(transimpedance(amp, f, electrode)[0]) / reference)
                             + 0.5 * math.log(2), SWEEP_HZ[first + index - 1], SWEEP_HZ[first + index])
        return _between(SWEEP_HZ[first:], level, index)[0]

    def crossing(self):
        """Unity-gain frequency and phase margin of the loop gain."""
        # Where the voltage and current gains nearly cancel (with the gold load near 3 kHz), the
        # combined gain swings through half a turn between sweep points, so its phase is taken on
        # the branch nearest the voltage gain's, which stays smooth.
        amp, electrode = self.amp, self.electrode
        gain, voltage_gain = loop_gains(amp, SWEEP_HZ, electrode)
        if abs(gain[0]) <= 1 or not np.all(np.isfinite(gain)):
            return float(SWEEP_HZ[0]), -180.0
        level = np.log(np.abs(gain))
        below = np.flatnonzero(level < 0)
        if not below.size:
            return float(SWEEP_HZ[-1]), -180.0
        index = int(below[0])
        guide = np.unwrap(np.angle(voltage_gain[:index + 1]))
        if self.refine:
            ugf = _crossing(lambda f: math.log(abs(loop_gain(amp, f, electrode)[0])),
                            SWEEP_HZ[index - 1], SWEEP_HZ[index])
            fraction = math.log(ugf / SWEEP_HZ[index - 1]) / math.log(SWEEP_HZ[index] / SWEEP_HZ[index - 1])
            phase = float(np.angle(loop_gain(amp, ugf, electrode)[0]))
        else:
            ugf, fraction = _between(SWEEP_HZ, level, index)
            low, high = np.angle(gain[index - 1]), np.angle(gain[index])
            high += 2 * np.pi * round((low - high) / (2 * np.pi))
            phase = low + fraction * (high - low)
        near = guide[index - 1] + fraction * (guide[index] - guide[index - 1])
        phase += 2 * np.pi * round((near - phase) / (2 * np.pi))
        return ugf, 180 + math.degrees(phase)


def zt_error_pct(network):
    """Absolute error of abs(Zt) at 10 kHz against Rf, in percent."""
    return 100 * abs(abs(network.zt()) / network.amp.rf - 1)


def thermal_current_density(resistance, temp_c=T_NOMINAL_C):
    """4kT/R of a resistor, A^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) / resistance


def noise_sources(amp):
    """Each noise source as (node currents per unit, density) at 10 kHz, one row per independent source."""
    return {
        "pair": ([excitation(first_a=1, tail=-1), excitation(first_b=1, tail=-1)], [amp.pair.noise] * 2),
        "mirror": ([unit(FIRST_A), unit(FIRST_B)], [amp.mirror.noise] * 2),
        "tail": ([unit(TAIL)], [amp.tail.noise]),
        "second": ([unit(OUT), unit(OUT)], [amp.second.noise, amp.load.noise]),
        "rf": ([excitation(vin=1, out=-1)], [thermal_current_density(amp.rf, amp.temp_c)]),
    }


def input_noise(network):
    """Input current noise at 10 kHz and each source's share, A/rtHz."""
    zt = abs(network.zt(NOISE_HZ))
    sources = noise_sources(network.amp)
    columns = np.array([row for rows, _ in sources.values() for row in rows]).T
    outputs = iter(np.abs(network.spot(NOISE_HZ, columns)[OUT]) ** 2)
    shares = {}
    for name, (rows, densities) in sources.items():
        power = sum(next(outputs) * density for density in densities)
        shares[name] = math.sqrt(power) / zt
    return math.sqrt(sum(value ** 2 for value in shares.values())), shares


def input_voltage_noise(amp):
    """The op-amp's input-referred voltage noise at 10 kHz from the pair and mirror, V/rtHz."""
    return math.sqrt(2 * amp.pair.noise + 2 * amp.mirror.noise) / amp.pair.gm


def supply_currents(amp, frequency):
    """Node currents per volt on vdd, which holds the pair's well and the sources while pbias follows it."""
    s = 2j * math.pi * frequency
    pair = amp.pair
    return excitation(
        vin=s * pair.cgb,
        tail=2 * pair.gmb + amp.tail.gds + s * (2 * source_capacitance(pair) + amp.tail.cdd),
        first_a=-pair.gmb + s * pair.cdb, first_b=-pair.gmb + s * pair.cdb,
        out=amp.load.gds + s * amp.load.cdd)


def psrr_db(network):
    """Gain from the stimulus through the electrode against gain from vdd at the output, 10 kHz, in dB."""
    signal = network.zt(GAIN_HZ) / network.electrode(np.array([GAIN_HZ]))[0]
    disturbance = network.spot(GAIN_HZ, supply_currents(network.amp, GAIN_HZ))[OUT]
    return 20 * math.log10(abs(signal) / abs(disturbance))


def drive(network):
    """Peak output swing and output current for the drive at 1 MHz across the electrode."""
    amp = network.amp
    s = 2j * math.pi * DRIVE_HZ
    impedance = network.electrode(np.array([DRIVE_HZ]))[0]
    nodes = network.spot(DRIVE_HZ, unit(VIN) * DRIVE_V / impedance)
    out = nodes[OUT]
    current = (out * s * output_capacitance(amp) + (out - nodes[VIN]) * (1 / amp.rf + s * amp.cf)
               + (out - nodes[COMP]) * s * amp.cc + (out - nodes[FIRST_B]) * s * amp.second.cgd)
    return abs(out), abs(current)


def feedback_factor(amp, electrode, with_capacitance=True):
    """abs(Zs / (Zs + Zf)) at 1 MHz, with or without Cin and Cf."""
    s = 2j * math.pi * FEEDBACK_HZ
    source = electrode(np.array([FEEDBACK_HZ]))[0]
    feedback = amp.rf
    if with_capacitance:
        source = 1 / (1 / source + s * input_capacitance(amp))
        feedback = 1 / (1 / amp.rf + s * amp.cf)
    return abs(source / (source + feedback))


def gbw_hz(amp):
    """gm1 / (2 pi Cc)."""
    return amp.pair.gm / (2 * math.pi * amp.cc)


def second_pole_hz(amp):
    """Non-dominant pole of the Miller stage, gm2 Cc / (C1 C2 + Cc (C1 + C2))."""
    first, output = first_capacitance(amp), output_capacitance(amp)
    return amp.second.gm * amp.cc / (2 * math.pi * (first * output + amp.cc * (first + output)))


def zero_hz(amp):
    """Zero of Rz and Cc, positive in the left half plane."""
    offset = amp.rz - 1 / amp.second.gm
    return math.inf if offset == 0 else 1 / (2 * math.pi * amp.cc * offset)


# offset

def offset_sigma(pair, mirror, pair_length_um, mirror_length_um, pelgrom):
    """Input offset sigma from the pair's two units a side and the mirror's two devices."""
    unit_width = pair.width_um / 2
    pair_vt = pelgrom["pch"].vt_sigma(unit_width, pair_length_um)
    pair_beta = pelgrom["pch"].beta_sigma(unit_width, pair_length_um)
    mirror_vt = pelgrom["nch"].vt_sigma(mirror.width_um, mirror_length_um)
    mirror_beta = pelgrom["nch"].beta_sigma(mirror.width_um, mirror_length_um)

    # two units a side halve each side's variance, and the two sides double it again
    pair_variance = pair_vt ** 2 + (pair_beta / pair.point.gm_id) ** 2
    mirror_variance = 2 * ((mirror_vt * mirror.gm / pair.gm) ** 2 + (mirror_beta * mirror.current / pair.gm) ** 2)
    return math.sqrt(pair_variance + mirror_variance)


def systematic_offset(pair, mirror, output, second):
    """Input offset, v(vin) - v(vref), from the unequal drain voltages of the two sides.

    first_b sits at the second stage's VGS and first_a at the mirror's, so side b's pair device
    and mirror device see other drain voltages than side a's. The current left over on first_b
    must be taken back by side a, which needs vin to move against it."""
    difference = mirror.point.vgs - second.point.vgs
    if output.point is mirror.point:
        mirror_extra = -mirror.gds * difference
    else:
        mirror_extra = (output.point.density - mirror.point.density) * output.width_um
    excess = pair.gds * difference - mirror_extra
    return -excess / pair.gm


# area

GATE_END_UM = 0.34
GATE_SHARED_UM = 0.38
DEVICE_MARGIN_UM = 0.3
CMIM_MARGIN_UM = 0.6
RPPD_SPACING_UM = 0.8
RPPD_HEAD_UM = 1.0
OVERHEAD = 1.6


def mos_area(width_um, length_um, fingers):
    """Drawn area of one MOS with its diffusions and a margin round it."""
    finger = width_um / fingers
    along = fingers * length_um + (fingers - 1) * GATE_SHARED_UM + 2 * GATE_END_UM
    return (finger + 2 * DEVICE_MARGIN_UM) * (along + 2 * DEVICE_MARGIN_UM)


def cmim_area(width_um, length_um):
    """Drawn area of one cmim with its metal enclosure."""
    return (width_um + 2 * CMIM_MARGIN_UM) * (length_um + 2 * CMIM_MARGIN_UM)


def rppd_area(width_um, length_um):
    """Drawn area of one rppd segment with its heads and spacing."""
    return (width_um + RPPD_SPACING_UM) * (length_um + 2 * RPPD_HEAD_UM)
