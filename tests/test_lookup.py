"""gm/ID table lookups on small synthetic tables written to tmp_path."""

import math

import numpy as np
import pytest

from mictra.lookup import QUANTITIES, OutOfRangeError, TableError, load

LENGTHS_UM = {"nch": [0.5, 1.0, 2.0], "pch": [0.4, 1.0, 2.0]}
VSB = [0.0, 1.0]
VDS = [0.5, 1.0, 1.5]
VGS = np.round(np.arange(151) * 0.01, 2)
WIDTH_UM = 10.0
MODELS = {"nch": "sg13_hv_nmos", "pch": "sg13_hv_pmos"}

# gm/ID against VGS: a leakage bump, then the peak, then the strong-inversion side
BUMP_LOW = ([0.0, 0.1, 0.2, 0.5, 1.5], [2.0, 12.0, 6.0, 25.0, 4.0])
BUMP_HIGH = ([0.0, 0.1, 0.2, 0.5, 1.5], [2.0, 25.0, 6.0, 12.0, 4.0])
POINT = {"length_um": 1.0, "vsb": 0.0, "vds": 1.0, "vgs": 0.7}


def tables(curve=BUMP_LOW, vsb_axis=VSB, bend=0.0):
    """Both devices with an ID exponential in VGS and inverse in L, and gm = curve(VGS) ID.

    bend adds a term in VSB squared to log ID, which a linear interpolation can't follow.
    """
    data = {"CORNER": np.array("mos_tt"), "NOISE_HZ": np.array(1e4)}
    for device, lengths in LENGTHS_UM.items():
        length, vsb, vds, vgs = np.meshgrid(lengths, vsb_axis, VDS, VGS, indexing="ij")
        drain = (1e-7 * (WIDTH_UM / length) * np.exp(vgs / 0.1) * (1 + 0.1 * vds)
                 * np.exp(-0.2 * vsb - bend * vsb**2))
        gm = np.interp(vgs, *curve) * (1 + 0.02 * vds) * drain
        cgg = 1e-15 * WIDTH_UM * length * (1 + vgs)
        quantities = {
            "ID": drain, "GM": gm, "GDS": 0.05 * drain * (1 + vgs), "GMB": 0.2 * gm,
            "CGG": cgg, "CGS": 0.7 * cgg, "CGD": 0.1 * cgg, "CGB": 0.05 * cgg - 1e-17, "CDD": 0.2 * cgg,
            "VT": 0.5 + 0.1 * vsb - 0.01 * vds + 0.02 * length, "VDSAT": 0.1 + 0.5 * vgs,
            "STH": 1.1e-20 * gm, "SFL": 1e-22 * drain / length,
        }
        for quantity, values in quantities.items():
            data[f"{device}.{quantity}"] = values.astype(np.float32)
        for axis, values in (("L", lengths), ("VSB", vsb_axis), ("VDS", VDS), ("VGS", VGS)):
            data[f"{device}.{axis}"] = np.array(values, dtype=np.float64)
        data[f"{device}.W"] = np.array(WIDTH_UM)
        data[f"{device}.TEMP"] = np.array(27.0)
        data[f"{device}.MODEL"] = np.array(MODELS[device])
    return data


def write(tmp_path, data, name="mos_tt.npz"):
    path = tmp_path / name
    np.savez(path, **data)
    return path


@pytest.fixture
def table_path(tmp_path):
    return write(tmp_path, tables())


@pytest.fixture
def nch(table_path):
    return load(table_path)["nch"]


def test_loads(table_path):
    corner = load(table_path)
    assert corner.name == "mos_tt"
    assert corner.noise_hz == 1e4
    assert corner["pch"].model == "sg13_hv_pmos"
    assert corner["pch"].axes["L"][0] == 0.4
    with pytest.raises(TableError, match="no device 'nokit'"):
        corner["nokit"]


# reading failures
def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="absent.npz: No such file"):
        load(tmp_path / "absent.npz")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"nch.ID 1e-6 2e-6\n" * 20)
    with pytest.raises(TableError, match="not an npz archive"):
        load(path)


def test_truncated_file_fails(table_path):
    content = table_path.read_bytes()
    table_path.write_bytes(content[:len(content) // 2])
    with pytest.raises(TableError, match="not an npz archive"):
        load(table_path)


def test_damaged_member_fails(table_path):
    content = bytearray(table_path.read_bytes())
    middle = len(content) // 2
    content[middle:middle + 64] = bytes(64)
    table_path.write_bytes(bytes(content))
    with pytest.raises(TableError, match="damaged"):
        load(table_path)


def test_single_array_fails(tmp_path):
    path = tmp_path / "array.npy"
    np.save(path, np.zeros(4))
    with pytest.raises(TableError, match="not an npz archive"):
        load(path)


@pytest.mark.parametrize("key", ["nch.GM", "pch.VGS", "pch.W", "nch.MODEL", "CORNER", "NOISE_HZ"])
def test_missing_key_fails(tmp_path, key):
    data = tables()
    del data[key]
    with pytest.raises(TableError, match=f"missing key '{key}'"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("key, change", [
    ("nch.CGD", lambda values: values[..., :-1]),
    ("pch.ID", lambda values: values[:, :, :2, :]),
    ("pch.VT", lambda values: values.swapaxes(1, 2)),
    ("nch.SFL", lambda values: values[0]),
])
def test_wrong_shape_fails(tmp_path, key, change):
    data = tables()
    data[key] = change(data[key])
    with pytest.raises(TableError, match=f"array '{key}' has shape"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("key, values", [
    ("nch.VDS", [1.5, 1.0, 0.5]),
    ("pch.L", [0.4, 2.0, 1.0]),
    ("nch.VSB", [0.0, 0.0]),
])
def test_axis_not_ascending_fails(tmp_path, key, values):
    data = tables()
    data[key] = np.array(values)
    with pytest.raises(TableError, match=f"axis '{key}' is not strictly ascending"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("key, value", [("pch.SFL", np.nan), ("nch.ID", np.inf), ("nch.VGS", np.nan)])
def test_not_finite_fails(tmp_path, key, value):
    data = tables()
    data[key][(1,) * data[key].ndim] = value
    with pytest.raises(TableError, match=f"'{key}' holds .*not finite"):
        load(write(tmp_path, data))


def test_wrong_model_fails(tmp_path):
    data = tables()
    data["pch.MODEL"] = np.array("sg13_hv_nmos")
    with pytest.raises(TableError, match="'pch.MODEL' = 'sg13_hv_nmos', expected 'sg13_hv_pmos'"):
        load(write(tmp_path, data))


# grid edges: at the edge reads, just past fails
@pytest.mark.parametrize("name, axis", [("length_um", "L"), ("vsb", "VSB"), ("vds", "VDS"), ("vgs", "VGS")])
def test_grid_edges(nch, name, axis):
    for edge, outward in ((nch.axes[axis][0], -1e-9), (nch.axes[axis][-1], 1e-9)):
        nch.lookup("ID", **dict(POINT, **{name: edge}))
        with pytest.raises(OutOfRangeError, match=f"{axis} = .* is outside the table"):
            nch.lookup("ID", **dict(POINT, **{name: edge + outward}))


@pytest.mark.parametrize("name", ["length_um", "vsb", "vds"])
def test_gmid_lookup_past_edge_fails(nch, name):
    point = {key: value for key, value in POINT.items() if key != "vgs"}
    point[name] = nch.axes[{"length_um": "L", "vsb": "VSB", "vds": "VDS"}[name]][-1] + 1e-9
    with pytest.raises(OutOfRangeError, match="outside the table"):
        nch.vgs_at(10.0, **point)


# values against the arrays as stored
def test_grid_point_equals_table_entry(table_path, nch):
    with np.load(table_path) as archive:
        stored = {quantity: float(archive[f"nch.{quantity}"][1, 1, 2, 37]) for quantity in QUANTITIES}
    point = {"length_um": 1.0, "vsb": 1.0, "vds": 1.5, "vgs": 0.37}
    for quantity in QUANTITIES:
        assert nch.lookup(quantity, **point) == pytest.approx(stored[quantity], rel=1e-12), quantity


def test_gmid_equals_gm_over_id(table_path, nch):
    with np.load(table_path) as archive:
        gm = archive["nch.GM"][2, 0, 1].astype(float)
        drain = archive["nch.ID"][2, 0, 1].astype(float)
    vgs, curve = nch.gmid_curve(length_um=2.0, vsb=0.0, vds=1.0)
    assert np.allclose(curve, gm / drain, rtol=1e-12)
    point = {"length_um": 2.0, "vsb": 0.0, "vds": 1.0, "vgs": float(vgs[80])}
    assert nch.lookup("GM", **point) / nch.lookup("ID", **point) == pytest.approx(gm[80] / drain[80], rel=1e-12)


def test_width_scaling(nch):
    single = {quantity: nch.lookup(quantity, **POINT, width_um=WIDTH_UM) for quantity in QUANTITIES}
    double = {quantity: nch.lookup(quantity, **POINT, width_um=2 * WIDTH_UM) for quantity in QUANTITIES}
    assert single["ID"] == nch.lookup("ID", **POINT)
    for quantity in QUANTITIES:
        factor = 1.0 if quantity in ("VT", "VDSAT") else 2.0
        assert double[quantity] == pytest.approx(factor * single[quantity], rel=1e-12), quantity
    with pytest.raises(TableError, match="width 0.0 um must be a positive number"):
        nch.lookup("ID", **POINT, width_um=0.0)


def test_interpolation_in_log(nch):
    """Halfway between two grid points, an ID exponential in VGS and inverse in L lands on the geometric mean."""
    def drain(**change):
        return nch.lookup("ID", **dict(POINT, **change))

    below, above = drain(vgs=0.50), drain(vgs=0.51)
    assert drain(vgs=0.505) == pytest.approx(math.sqrt(below * above), rel=1e-9)
    assert drain(vgs=0.505) < (below + above) / 2 * (1 - 1e-4)

    short, long = drain(length_um=1.0), drain(length_um=2.0)
    assert drain(length_um=math.sqrt(2.0)) == pytest.approx(math.sqrt(short * long), rel=1e-9)
    assert drain(length_um=1.5) < drain(length_um=math.sqrt(2.0))


def test_not_positive_fails(tmp_path):
    data = tables()
    data["nch.ID"][1, 0, 1, 70] = 0.0
    nch = load(write(tmp_path, data))["nch"]
    with pytest.raises(OutOfRangeError, match="ID is not positive"):
        nch.lookup("ID", **dict(POINT, vgs=0.705))
    nch.lookup("ID", **dict(POINT, vgs=0.71))


# lookup by gm/ID
GMID_POINT = {"length_um": 1.0, "vsb": 0.0, "vds": 1.0}


def test_gmid_on_both_branches_takes_strong_side(nch):
    vgs = nch.vgs_at(10.0, **GMID_POINT)
    assert vgs == pytest.approx(0.5 + (25 - 10 / 1.02) / 21, abs=1e-3)
    point = dict(GMID_POINT, vgs=vgs)
    assert nch.lookup("GM", **point) / nch.lookup("ID", **point) == pytest.approx(10.0, rel=1e-9)

    operating = nch.at_gmid(10.0, **GMID_POINT, width_um=20.0, quantities=("ID", "VT"))
    assert operating["VGS"] == vgs
    assert operating["ID"] == pytest.approx(2 * nch.lookup("ID", **point), rel=1e-12)


def test_gmid_on_leakage_branch_only_fails(nch):
    curve = nch.gmid_curve(**GMID_POINT)[1]
    assert curve[:10].min() < 3.0 < curve[:10].max()
    assert 3.0 < curve[50:].min()
    with pytest.raises(OutOfRangeError, match="below the least value"):
        nch.vgs_at(3.0, **GMID_POINT)


@pytest.mark.parametrize("curve, low, high", [(BUMP_LOW, 0.5, 1.5), (BUMP_HIGH, 0.1, 0.2)])
def test_gmid_branch_follows_greater_peak(tmp_path, curve, low, high):
    nch = load(write(tmp_path, tables(curve)))["nch"]
    assert low < nch.vgs_at(20.0, **GMID_POINT) < high


def test_gmid_limits(nch):
    vgs, curve = nch.gmid_curve(**GMID_POINT)
    peak, least = curve[50], curve[-1]
    assert curve.max() == peak

    assert nch.vgs_at(peak, **GMID_POINT) == 0.5
    assert 0.5 < nch.vgs_at(peak * (1 - 1e-9), **GMID_POINT) < 0.51
    with pytest.raises(OutOfRangeError, match="above the peak"):
        nch.vgs_at(peak * (1 + 1e-9), **GMID_POINT)

    assert nch.vgs_at(least, **GMID_POINT) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(OutOfRangeError, match="below the least value"):
        nch.vgs_at(least * (1 - 1e-9), **GMID_POINT)
    with pytest.raises(OutOfRangeError, match="must be a positive number"):
        nch.vgs_at(0.0, **GMID_POINT)


def test_cubic_along_vsb_follows_a_bent_log_id(tmp_path):
    nch = load(write(tmp_path, tables(vsb_axis=[0.0, 0.5, 1.0, 1.5], bend=0.3)))["nch"]
    drain = nch.lookup("ID", length_um=1.0, vsb=0.25, vds=1.0, vgs=0.7)
    expected = 1e-7 * 10.0 * math.exp(7.0) * 1.1 * math.exp(-0.2 * 0.25 - 0.3 * 0.25**2)

    # a linear interpolation of log ID is 1.9 % low here
    assert drain == pytest.approx(expected, rel=1e-5)


def test_cubic_in_length_stays_on_its_side_of_one_micron(tmp_path):
    data = tables()
    lengths = [0.5, 0.7, 1.0, 1.5, 2.0, 3.0]
    for device in ("nch", "pch"):
        length, vsb, vds, vgs = np.meshgrid(lengths, VSB, VDS, VGS, indexing="ij")

        # log ID bends at 1 um: flat below, falling as 1/L above
        drain = 1e-7 * np.exp(vgs / 0.1) * np.minimum(1.0, 1.0 / length)
        for quantity in QUANTITIES:
            data[f"{device}.{quantity}"] = np.broadcast_to(drain, length.shape).astype(np.float32)
        data[f"{device}.L"] = np.array(lengths)
    nch = load(write(tmp_path, data))["nch"]

    assert nch.lookup("ID", length_um=1.2, vsb=0.0, vds=1.0, vgs=0.7) == pytest.approx(
        1e-7 * math.exp(7.0) / 1.2, rel=1e-5)
    assert nch.lookup("ID", length_um=0.8, vsb=0.0, vds=1.0, vgs=0.7) == pytest.approx(
        1e-7 * math.exp(7.0), rel=1e-5)
