"""gm of the tt tables against a central difference of the drain current, from a deck of its own."""

import re
from dataclasses import dataclass

import pytest

from helpers import ROOT
from mictra import lookup, spice

WIDTH_UM = 10.0
STEP_V = 0.005
LIMIT = 0.02


@dataclass(frozen=True)
class Point:
    device: str
    model: str
    sign: int
    length_um: float
    vgs: float
    vds: float
    vsb: float


# VGS off the 10 mV grid, the other axes on it; magnitudes, as the tables hold them
POINTS = (
    Point("nch", "sg13_hv_nmos", 1, 1.0, 0.905, 1.2, 0.3),
    Point("pch", "sg13_hv_pmos", -1, 2.0, 0.905, 1.0, 0.5),
)

# The gate, drain and bulk take the sign of the device, so the pmos sits at -VGS, -VDS and
# +VSB from its grounded source. The drain current is read through a 0 V source from the
# drain supply, which the sign turns into a magnitude.
DECK = """gm of {model} by a central difference of the drain current
.lib cornerMOShv.lib mos_tt
.temp 27
vgs gate 0 {vgs}
eg g 0 gate 0 {sign}
vds supply 0 {drain}
vd supply d 0
vb b 0 {bulk}
xm d g 0 b {model} w={width}u l={length}u ng=1 m=1
.control
set num_threads=1
set numdgt=12
dc vgs {low} {high} {step}
let id = {sign} * i(vd)
let id_low = id[0]
let id_mid = id[1]
let id_high = id[2]
let gate_low = v(gate)[0]
let gate_high = v(gate)[2]
print id_low id_mid id_high gate_low gate_high
.endc
.end
"""


@pytest.fixture(scope="module")
def table():
    return lookup.load(ROOT / "build" / "gmid" / "tt.npz")


def printed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", log.read_text(), re.M)
    assert match, f"{name} is not in {log}"
    return float(match.group(1))


def direct(point, run_dir):
    """Drain current magnitude at VGS - step, VGS and VGS + step."""
    deck = DECK.format(
        model=point.model, sign=point.sign, vgs=point.vgs, drain=point.sign * point.vds, bulk=-point.sign * point.vsb,
        width=WIDTH_UM, length=point.length_um, low=round(point.vgs - STEP_V, 6),
        high=round(point.vgs + STEP_V, 6), step=STEP_V)
    log = spice.run(run_dir, deck, kit=True)
    assert printed(log, "gate_low") == pytest.approx(point.vgs - STEP_V, abs=1e-9)
    assert printed(log, "gate_high") == pytest.approx(point.vgs + STEP_V, abs=1e-9)
    return [printed(log, name) for name in ("id_low", "id_mid", "id_high")]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return {point.device: direct(point, tmp_path_factory.mktemp(point.device)) for point in POINTS}


def bias(point):
    return {"length_um": point.length_um, "vgs": point.vgs, "vds": point.vds, "vsb": point.vsb}


def test_tables_are_the_deck_width(table):
    for point in POINTS:
        assert table[point.device].width_um == WIDTH_UM


@pytest.mark.parametrize("point", POINTS, ids=[point.device for point in POINTS])
def test_drain_current_rises_with_vgs(measured, point):
    low, middle, high = measured[point.device]
    assert 0 < low < middle < high


@pytest.mark.parametrize("point", POINTS, ids=[point.device for point in POINTS])
def test_gm_matches_a_central_difference(table, measured, point):
    low, _, high = measured[point.device]
    gm = (high - low) / (2 * STEP_V)
    assert table[point.device].lookup("GM", **bias(point)) == pytest.approx(gm, rel=LIMIT)


@pytest.mark.parametrize("point", POINTS, ids=[point.device for point in POINTS])
def test_gm_id_matches_a_central_difference(table, measured, point):
    low, middle, high = measured[point.device]
    gm_id = (high - low) / (2 * STEP_V) / middle
    device = table[point.device]
    assert device.lookup("GM", **bias(point)) / device.lookup("ID", **bias(point)) == pytest.approx(gm_id, rel=LIMIT)
