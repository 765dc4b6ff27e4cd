"""Lookups in the gm/ID tables of the hv MOS devices.

A table file holds one corner, with arrays over (L, VSB, VDS, VGS) for nch and pch at the
table width. Lookups interpolate with four-point cubics over log L and VSB and linearly over
VDS and VGS, and refuse any point off the grid. A lookup by gm/ID searches only the strong-inversion side of the peak of
the gm/ID-vs-VGS curve, because the leakage floor at low VGS reaches the same values again.
"""

import math
import zipfile
import zlib
from pathlib import Path

import numpy as np

DEVICES = {"nch": "sg13_hv_nmos", "pch": "sg13_hv_pmos"}
AXES = ("L", "VSB", "VDS", "VGS")
UNITS = {"L": "um", "VSB": "V", "VDS": "V", "VGS": "V"}
QUANTITIES = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CGB", "CDD", "VT", "VDSAT", "STH", "SFL")

# Currents, conductances, noise densities and CGG span decades or follow a power of L, so
# they are interpolated in log and must be positive in the cell used. The other capacitances
# stay linear with the voltages, because they are not positive by construction (CGB falls to
# about zero in strong inversion).
LOGARITHMIC = {"ID", "GM", "GDS", "GMB", "CGG", "STH", "SFL"}
UNSCALED = {"VT", "VDSAT"}

# L and VSB are spaced widely against the bend of log ID (a factor of 2 in L, and 0.1 V in VSB
# where weak-inversion ID doubles), so they take a four-point cubic. VDS and VGS stay linear,
# which keeps log gm - log ID linear in VGS within a cell for the gm/ID search.
CUBIC = {"L", "VSB"}

# The cubic in L never reaches across 1 um, where the short-channel bend ends, because nodes
# below it pull that bend into the long-channel cells.
BREAK = {"L": 1.0}


def stencil(values, value, cubic=False, logarithmic=False, bend=None):
    """Grid nodes around a value inside the grid and their Lagrange weights.

    Two nodes, or with cubic the four nearest, taken from one side of bend where one is given.
    A grid point never weighs in a neighbour."""
    exact = np.flatnonzero(values == value)
    if exact.size:
        return [int(exact[0])], np.ones(1)

    if not cubic:
        i = min(int(np.searchsorted(values, value, side="right")) - 1, len(values) - 2)
        nodes = [i, i + 1]
    else:
        allowed = np.arange(len(values))
        if bend is not None:
            side = values >= bend if value >= bend else values <= bend
            if np.count_nonzero(side) >= 2:
                allowed = allowed[side]
        here = int(np.searchsorted(values[allowed], value, side="right")) - 1
        first = min(max(here - 1, 0), max(len(allowed) - 4, 0))
        nodes = [int(node) for node in allowed[first:first + 4]]

    grid = np.log(values[nodes]) if logarithmic else values[nodes]
    position = math.log(value) if logarithmic else value
    weights = np.ones(len(nodes))
    for j in range(len(nodes)):
        for k in range(len(nodes)):
            if k != j:
                weights[j] *= (position - grid[k]) / (grid[j] - grid[k])
    return nodes, weights


class TableError(ValueError):
    pass


class OutOfRangeError(TableError):
    pass


class Device:
    def __init__(self, name, model, width_um, temp_c, axes, arrays):
        self.name = name
        self.model = model
        self.width_um = width_um
        self.temp_c = temp_c
        self.axes = axes
        self._arrays = arrays

    def _stencil(self, axis, value):
        """Grid nodes around a value on one axis and their interpolation weights."""
        values = self.axes[axis]
        if not values[0] <= value <= values[-1]:
            raise OutOfRangeError(
                f"{self.name}: {axis} = {value!r} {UNITS[axis]} is outside the table "
                f"({values[0]:g} to {values[-1]:g} {UNITS[axis]})")

        return stencil(values, value, cubic=axis in CUBIC, logarithmic=axis == "L", bend=BREAK.get(axis))

    def _block(self, quantity, stencils):
        """The quantity over the stencils' nodes, contracted to the point (log where logarithmic)."""
        index = np.ix_(*[nodes for nodes, _ in stencils], *[np.arange(len(self.axes[axis]))
                                                           for axis in AXES[len(stencils):]])
        block = self._arrays[quantity][index].astype(np.float64)
        if quantity in LOGARITHMIC:
            positive = block > 0
            block = np.where(positive, np.log(np.where(positive, block, 1.0)), np.nan)
        for _, weights in stencils:
            block = np.tensordot(weights, block, axes=(0, 0))
        return block

    def _check_quantity(self, quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"{self.name}: no quantity '{quantity}' in the table")

    def _scale(self, quantity, width_um):
        if width_um is None or quantity in UNSCALED:
            return 1.0
        if not (math.isfinite(width_um) and width_um > 0):
            raise TableError(f"{self.name}: width {width_um!r} um must be a positive number")
        return width_um / self.width_um

    def lookup(self, quantity, *, length_um, vgs, vds, vsb, width_um=None):
        """One quantity at a bias point, scaled to width_um where it scales with W."""
        return self.lookup_many((quantity,), length_um=length_um, vgs=vgs, vds=vds, vsb=vsb,
                                width_um=width_um)[quantity]

    def lookup_many(self, quantities, *, length_um, vgs, vds, vsb, width_um=None):
        """Several quantities at one bias point, with the stencils found once."""
        for quantity in quantities:
            self._check_quantity(quantity)
        point = {"L": length_um, "VSB": vsb, "VDS": vds, "VGS": vgs}
        stencils = [self._stencil(axis, point[axis]) for axis in AXES]
        index = np.ix_(*[nodes for nodes, _ in stencils])
        weights = stencils[0][1]
        for _, more in stencils[1:]:
            weights = np.multiply.outer(weights, more)

        values = {}
        for quantity in quantities:
            block = self._arrays[quantity][index].astype(np.float64)
            if quantity in LOGARITHMIC:
                positive = block > 0
                block = np.where(positive, np.log(np.where(positive, block, 1.0)), np.nan)
            value = float(np.sum(weights * block))
            if quantity in LOGARITHMIC:
                if not math.isfinite(value):
                    raise OutOfRangeError(
                        f"{self.name}: {quantity} is not positive around L = {length_um:g} um, "
                        f"VSB = {vsb:g} V, VDS = {vds:g} V, VGS = {vgs:g} V")
                value = math.exp(value)
            values[quantity] = value * self._scale(quantity, width_um)
        return values

    def _log_gmid(self, length_um, vds, vsb):
        point = {"L": length_um, "VSB": vsb, "VDS": vds}
        stencils = [self._stencil(axis, point[axis]) for axis in AXES[:3]]
        return self._block("GM", stencils) - self._block("ID", stencils)

    def gmid_curve(self, *, length_um, vds, vsb):
        """gm/ID at every VGS of the grid, NaN where gm or ID is not positive."""
        return self.axes["VGS"].copy(), np.exp(self._log_gmid(length_um, vds, vsb))

    def vgs_at(self, gmid, *, length_um, vds, vsb):
        """VGS at which gm/ID equals gmid, on the strong-inversion side of the curve's peak."""
        where = f"{self.name} at L = {length_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        gmid = float(gmid)
        if not (math.isfinite(gmid) and gmid > 0):
            raise OutOfRangeError(f"{where}: gm/ID = {gmid!r} /V must be a positive number")
        curve = self._log_gmid(length_um, vds, vsb)
        if np.all(np.isnan(curve)):
            raise OutOfRangeError(f"{where}: gm and ID are nowhere both positive")
        vgs = self.axes["VGS"]

        # branch from the peak up to the first point where gm/ID is undefined
        peak = int(np.nanargmax(curve))
        end = peak + 1
        while end < len(curve) and np.isfinite(curve[end]):
            end += 1
        branch = curve[peak:end]

        target = math.log(gmid)
        if target > branch[0]:
            raise OutOfRangeError(
                f"{where}: gm/ID = {gmid:g} /V is above the peak of {math.exp(branch[0]):.6g} /V "
                f"at VGS = {vgs[peak]:g} V")
        if target < branch.min():
            raise OutOfRangeError(
                f"{where}: gm/ID = {gmid:g} /V is below the least value {math.exp(branch.min()):.6g} /V "
                f"above the peak (VGS {vgs[peak]:g} to {vgs[end - 1]:g} V)")

        # log gm and log ID are both linear in VGS within a cell, so their difference is too
        k = int(np.flatnonzero(branch <= target)[0])
        if k == 0:
            return float(vgs[peak])
        low, high = peak + k - 1, peak + k
        fraction = (target - curve[low]) / (curve[high] - curve[low])
        return float(vgs[low] + fraction * (vgs[high] - vgs[low]))

    def at_gmid(self, gmid, *, length_um, vds, vsb, width_um=None, quantities=QUANTITIES):
        """VGS and the given quantities at the strong-inversion point of gm/ID = gmid."""
        vgs = self.vgs_at(gmid, length_um=length_um, vds=vds, vsb=vsb)
        point = {"VGS": vgs}
        for quantity in quantities:
            point[quantity] = self.lookup(
                quantity, length_um=length_um, vgs=vgs, vds=vds, vsb=vsb, width_um=width_um)
        return point


class Corner:
    def __init__(self, path, name, noise_hz, devices):
        self.path = path
        self.name = name
        self.noise_hz = noise_hz
        self.devices = devices

    def __getitem__(self, device):
        if device not in self.devices:
            raise TableError(f"gm/ID table {self.path}: no device '{device}', only {', '.join(self.devices)}")
        return self.devices[device]


def _get(data, key):
    if key not in data:
        raise TableError(f"missing key '{key}'")
    return data[key]


def _text(data, key):
    value = _get(data, key)
    if value.ndim != 0 or value.dtype.kind != "U":
        raise TableError(f"key '{key}' must be a string")
    return str(value[()])


def _number(data, key, positive=False):
    value = _get(data, key)
    if value.ndim != 0 or value.dtype.kind not in "iuf" or not np.isfinite(value):
        raise TableError(f"key '{key}' must be a finite number")
    if positive and not value > 0:
        raise TableError(f"key '{key}' = {value[()]!r} must be positive")
    return float(value)


def _axis(data, key):
    value = _get(data, key)
    if value.ndim != 1 or value.dtype.kind != "f" or len(value) < 2:
        raise TableError(f"axis '{key}' must be 1-D floating point with two points or more")
    if not np.all(np.isfinite(value)):
        raise TableError(f"axis '{key}' holds a value that is not finite")
    if not np.all(np.diff(value) > 0):
        raise TableError(f"axis '{key}' is not strictly ascending")
    return value.astype(np.float64)


def _array(data, key, shape):
    value = _get(data, key)
    if value.dtype.kind != "f":
        raise TableError(f"array '{key}' must be floating point, not {value.dtype}")
    if value.shape != shape:
        raise TableError(f"array '{key}' has shape {value.shape}, the axes give {shape}")
    if not np.all(np.isfinite(value)):
        count = int(np.size(value) - np.count_nonzero(np.isfinite(value)))
        raise TableError(f"array '{key}' holds {count} values that are not finite")
    return value


def _device(data, name):
    model = _text(data, f"{name}.MODEL")
    if model != DEVICES[name]:
        raise TableError(f"key '{name}.MODEL' = '{model}', expected '{DEVICES[name]}'")
    axes = {axis: _axis(data, f"{name}.{axis}") for axis in AXES}
    if not axes["L"][0] > 0:
        raise TableError(f"axis '{name}.L' must be positive")
    shape = tuple(len(axes[axis]) for axis in AXES)
    arrays = {quantity: _array(data, f"{name}.{quantity}", shape) for quantity in QUANTITIES}
    return Device(name, model, _number(data, f"{name}.W", positive=True),
                  _number(data, f"{name}.TEMP"), axes, arrays)


def load(path):
    """The corner's tables from one npz file, checked in full."""
    path = Path(path)
    try:
        archive = np.load(path, allow_pickle=False)
    except OSError as error:
        raise TableError(f"gm/ID table {path}: {error.strerror or error}") from error
    except (ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"gm/ID table {path} is not an npz archive: {error}") from error
    if not isinstance(archive, np.lib.npyio.NpzFile):
        raise TableError(f"gm/ID table {path} is a single array, not an npz archive")
    try:
        with archive:
            data = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"gm/ID table {path} is damaged: {error}") from error

    try:
        devices = {name: _device(data, name) for name in DEVICES}
        return Corner(path, _text(data, "CORNER"), _number(data, "NOISE_HZ", positive=True), devices)
    except TableError as error:
        raise TableError(f"gm/ID table {path}: {error}") from error
