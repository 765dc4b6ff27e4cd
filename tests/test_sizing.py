"""The sizing's row reader, its worst picks, and the kit values it reads, against ngspice."""

import math
import re

import pytest

from helpers import ROOT, SPEC, spec_with
from mictra import lookup, sizing_kit, spice, tia
from mictra import sizing_model as model
from mictra.record import RecordError



def rows_of(path):
    _, checked = tia.read_chip(path)
    return tia.read_rows(checked)


# worst picks

@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_max_row_is_the_greatest_in_either_order(order):
    values = {"tt": 0.41, "ss_rbcs": 0.58}
    if order:
        values = dict(reversed(values.items()))
    assert tia.worst_of(values, "max") == ("ss_rbcs", 0.58)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_min_row_is_the_least_in_either_order(order):
    values = {"tt": 1.39, "ff_rwcs": 1.17}
    if order:
        values = dict(reversed(values.items()))
    assert tia.worst_of(values, "min") == ("ff_rwcs", 1.17)


def test_worst_of_nothing_fails():
    with pytest.raises(tia.SizingError):
        tia.worst_of({}, "max")


# rows

def test_rows_carry_their_bench_figures():
    rows = rows_of(SPEC)
    assert rows["zt_au"].figure() == "zt_error_pct" and rows["zt_au"].load == "au"
    assert rows["area"].figure() == "area_um2" and rows["area"].load is None
    assert tia.bench_name("in_pa", "pt") == "in_pt_pa"


@pytest.mark.parametrize("name, step", [("noise_au", 1e-6), ("pm_pt", -1e-6)])
def test_a_figure_just_past_its_limit_fails(name, step):
    row = rows_of(SPEC)[name]
    assert not row.passes(row.limit + step)
    assert row.passes(row.limit - step)
    assert row.slack(row.limit + step, row.limit) < 0 < row.slack(row.limit - step, row.limit)


def test_margins_lie_inside_the_limits():
    for row in rows_of(SPEC).values():
        for bound in row.bounds:
            target = row.target(bound)
            assert row.passes(target, bound) and target != row.limits[bound], (row.name, bound)


@pytest.mark.parametrize("value, bound, passes", [(-5.000001, "min", False), (-4.999999, "min", True),
                                                  (4.999999, "max", True), (5.000001, "max", False)])
def test_offset_is_held_at_both_ends(value, bound, passes):
    row = rows_of(SPEC)["offset_au"]
    assert row.bounds == ("min", "max")
    assert row.passes(value, bound) is passes
    assert (row.slack(value, row.limits[bound], bound) >= 0) is passes
    assert row.figure(bound) == {"min": "vos_low_mv", "max": "vos_high_mv"}[bound]


def test_a_row_held_at_both_ends_has_no_single_bound():
    with pytest.raises(tia.SizingError, match="offset_pt' is held at both ends"):
        rows_of(SPEC)["offset_pt"].limit


@pytest.mark.parametrize("old, new, error, message", [
    ("pm_au = {min = 55.0}", "", RecordError, "missing row 'pm_au'"),
    ("pm_au = {min = 55.0}", "pm_ua = {min = 55.0}", RecordError, "row 'pm_ua' is not a row"),
    ("pm_au = {min = 55.0}", "pm_au = {min = 50.0}", RecordError, "row 'pm_au'.*looser"),
    ("pm_au = {min = 55.0}", "pm_au = {min = 120.0}", tia.SizingError, "row 'pm_au': min = 120 is outside"),
    ("noise_au = {max = 0.6}", "noise_au = {max = -0.1}", tia.SizingError, "row 'noise_au': max = -0.1 is outside"),
])
def test_a_broken_row_is_named(tmp_path, old, new, error, message):
    with pytest.raises(error, match=message):
        rows_of(spec_with(tmp_path, (old, new)))


def test_a_locked_figure_the_sizing_does_not_know_fails(tmp_path):
    limits = (ROOT / "signoff" / "tia.limits.toml").read_text()
    changed = tmp_path / "limits.toml"
    changed.write_text(limits.replace('figure = "ac.zt_error_pt_pct"', 'figure = "ac.zt_pt_ohm"'))
    _, checked = tia.read_chip(SPEC)
    with pytest.raises(tia.SizingError, match="row 'zt_pt': the locked figure ac.zt_pt_ohm"):
        tia.read_rows(checked, changed)


# kit values against ngspice

def printed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", log.read_text(), re.M)
    assert match, f"{name} is not in {log}"
    return float(match.group(1))


def test_rppd_and_cmim_values_match_the_kit_model(tmp_path):
    kit = sizing_kit.read()
    deck = """rppd and cmim values
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_wcs
xr a 0 0 rppd w=1u l=48.4u b=0 m=1
va a 0 1
xc c 0 cap_cmim w=30u l=30u
vc c 0 dc 0 ac 1
xs s s 0 rppd w=1u l=48.4u b=0 m=1
vs s 0 dc 0 ac 1
.control
set num_threads=1
op
let resistance = -1 / i(va)
print resistance
ac lin 1 1meg 1meg
let cmim = -imag(i(vc)) / (2 * pi * 1e6)
let segment = -imag(i(vs)) / (2 * pi * 1e6)
print cmim segment
.endc
.end
"""
    log = spice.run(tmp_path, deck, kit=True)
    assert kit.rppd.resistance(1.0, 48.4, "res_bcs") == pytest.approx(printed(log, "resistance"), rel=1e-4)
    assert kit.cmim.capacitance(30.0, 30.0, "cap_wcs") == pytest.approx(printed(log, "cmim"), rel=1e-4)
    assert kit.rppd.capacitance(1.0, 48.4) == pytest.approx(printed(log, "segment"), rel=1e-3)


def test_typical_rppd_segment_is_12_5_kohm():
    assert sizing_kit.read().rppd.resistance(1.0, 48.4) == pytest.approx(12504.8, abs=0.5)


def test_pelgrom_constants_are_the_kit_file_ones():
    pelgrom = sizing_kit.read_pelgrom()
    assert pelgrom["pch"].vt_v_um == pytest.approx(4.5e-3)
    assert pelgrom["nch"].vt_v_um == pytest.approx(7e-3)
    assert pelgrom["pch"].vt_sigma(100.0, 1.0) == pytest.approx(0.45e-3)


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing_kit.KitError, match="no ngspice model folder"):
        sizing_kit.read()


def test_start_up_current_matches_a_direct_operating_point(tmp_path):
    table = lookup.load(ROOT / "build" / "gmid" / "tt.npz")["pch"]
    deck = """start-up pull-up stack
.lib cornerMOShv.lib mos_tt
xa kick 0 pull vdd sg13_hv_pmos w=0.3u l=20u ng=1 m=1
xb pull 0 vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 m=1
vk kick 0 0
vdd vdd 0 3.3
.control
set num_threads=1
op
let pull = i(vk)
print pull
.endc
.end
"""
    log = spice.run(tmp_path, deck, kit=True)
    assert tia.start_current(table, 3.3) == pytest.approx(printed(log, "pull"), rel=0.03)


def test_bias_segments_interleave_symmetrically():
    assert tia.interleave(8, 2) == "RRBRRRRBRR"
    assert tia.interleave(8, 3) == "RBRRRBRRRBR"
    order = tia.interleave(8, 6)
    assert order == order[::-1] and order.count("B") == 6


def test_drawn_widths_keep_fingers_on_the_grid():
    for width in (4.031, 26.78, 48.015, 51.71, 214.24, 1000.0):
        drawn = tia.drawn_width(width)
        fingers = tia._fingers(drawn)
        assert abs(drawn / fingers / tia.GRID_UM - round(drawn / fingers / tia.GRID_UM)) < 1e-6
        assert drawn / fingers <= tia.MAX_FINGER_UM + 1e-9 and math.isclose(drawn, width, rel_tol=0.01)


# systematic offset against a hand calculation

def device(vgs, current, gm_id, gds_id, density=1e-6, width_um=10.0):
    point = model.OperatingPoint(vgs=vgs, vt=0.5, vdsat=0.2, density=density, gm_id=gm_id, gds_id=gds_id, gmb_id=0.0,
                                 cgs_w=0.0, cgd_w=0.0, cgb_w=0.0, cdd_w=0.0, sth_w=0.0, sfl_w=0.0)
    return model.Device(point, width_um, current)


def test_systematic_offset_against_a_hand_calculation():
    # pair: gm 200 uS, gds 0.5 uS; mirror gds 0.2 uS; first_a at 1.3 V, first_b at 0.7 V.
    # Side b's pair device sees 0.6 V more VSD and gives 0.3 uA more, its mirror device 0.6 V
    # less VDS and takes 0.12 uA less, so 0.42 uA is left on first_b. Side a must take it back,
    # which needs vin 0.42 uA / 200 uS = 2.1 mV below vref.
    pair = device(1.0, 10e-6, 20.0, 0.05)
    mirror = device(1.3, 10e-6, 5.0, 0.02)
    second = device(0.7, 20e-6, 15.0, 0.05)
    assert model.systematic_offset(pair, mirror, mirror, second) == pytest.approx(-2.1e-3)

    # the mirror's output device at its own drain voltage gives the same
    output = device(1.3, 10e-6, 5.0, 0.02, density=1e-6 - 0.12e-6 / 10.0)
    assert model.systematic_offset(pair, mirror, output, second) == pytest.approx(-2.1e-3)

    # first_b above first_a turns the sign
    assert model.systematic_offset(pair, mirror, mirror, device(1.6, 20e-6, 15.0, 0.05)) == pytest.approx(1.05e-3)
