"""The sizing at the ends of the operating range: its points, its tables, its stretch rows and its worst picks."""

import math
from types import SimpleNamespace

import pytest

from helpers import SPEC
from mictra import sizing_kit, tia
from mictra import sizing_model as model


# points of the range

def test_range_points_are_named_by_their_corners():
    assert tia.range_name("ff", "res_bcs", 60.0, 3.6) == "ff_rbcs_60C_3.6V"
    assert tia.range_name("ss", "res_wcs", 0.0, 3.0) == "ss_rwcs_0C_3V"


@pytest.mark.parametrize("res, temp, vdd, sweeps", [
    ("res_wcs", 60.0, 3.0, {"bw"}),
    ("res_bcs", 60.0, 3.0, {"pm"}),
    ("res_wcs", 0.0, 3.0, set()),
    ("res_bcs", 60.0, 3.6, set()),
])
def test_every_point_holds_supply_noise_and_margins_and_two_kinds_hold_sweeps(res, temp, vdd, sweeps):
    assert tia.range_held(res, temp, vdd) == {"idd", "noise", "headroom"} | sweeps


# tables

def test_a_missing_table_at_60_c_fails(tmp_path):
    for name in ("tt", "ss", "ff", "tt-0C", "ss-0C", "ff-0C", "tt-60C", "ss-60C"):
        (tmp_path / f"{name}.npz").symlink_to(tia.TABLES / f"{name}.npz")
    with pytest.raises(tia.SizingError, match="ff-60C.npz"):
        tia.load_tables(tmp_path)


def test_a_table_at_another_temperature_than_its_name_fails(tmp_path):
    # the 27 C table under the 60 C name
    for mos in ("tt", "ss", "ff"):
        for name in (mos, f"{mos}-0C", f"{mos}-60C"):
            source = mos if name == "tt-60C" else name
            (tmp_path / f"{name}.npz").symlink_to(tia.TABLES / f"{source}.npz")
    with pytest.raises(tia.SizingError, match=r"tt-60C.npz holds nch at 27 C, not 60 C"):
        tia.load_tables(tmp_path)


def test_tables_carry_their_temperatures():
    tables = tia.load_tables(tia.TABLES)
    assert {name: tables[name]["pch"].temp_c for name in ("tt", "tt-0C", "ff-60C")} == {
        "tt": 27.0, "tt-0C": 0.0, "ff-60C": 60.0}


# stretch rows

def test_stretch_rows_come_from_the_locked_limits():
    _, checked = tia.read_chip(SPEC)
    rows = tia.read_rows(checked)
    assert {name for name, row in rows.items() if row.stretch} == {"area", "psrr_pt", "psrr_au"}


def test_a_garbled_stretch_flag_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(tia.LIMITS.read_text().replace("stretch = true", 'stretch = "yes"', 1))
    _, checked = tia.read_chip(SPEC)
    with pytest.raises(tia.SizingError, match=r"row 'area': the locked stretch = 'yes' is not true or false"):
        tia.read_rows(checked, limits)


# worst picks

@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_supply_is_the_greatest_over_the_range_in_either_order(order):
    ranges = {"tt_rbcs_60C_3.6V": {"idd_ua": 56.3}, "ss_rbcs_0C_3V": {"idd_ua": 46.5},
              "ff_rbcs_60C_3.6V": {"idd_ua": 56.6}, "ss_rbcs_60C_3.6V": {"idd_ua": 56.4}}
    if order:
        ranges = dict(reversed(ranges.items()))
    evaluation = tia.Evaluation({}, ranges, 0.0)
    assert evaluation.worst_supply == pytest.approx(56.6e-6)
    assert evaluation.worst == pytest.approx({"tt": 56.3e-6, "ss": 56.4e-6, "ff": 56.6e-6})


# temperature in the noise

def test_rf_noise_at_60_c_against_a_hand_calculation():
    # 4kT/R of 100 kOhm at 333.15 K is 1.83985e-25 A^2/Hz, 0.42894 pA/rtHz
    device = SimpleNamespace(noise=0.0)
    amp = SimpleNamespace(rf=100e3, temp_c=60.0, pair=device, mirror=device, tail=device, second=device,
                          load=device)
    _, densities = model.noise_sources(amp)["rf"]
    assert densities[0] == pytest.approx(1.83985e-25, rel=1e-4)
    assert math.sqrt(densities[0]) * 1e12 == pytest.approx(0.42894, rel=1e-4)


def test_a_60_c_context_takes_rf_at_60_c():
    chip, _ = tia.read_chip(SPEC)
    kit = sizing_kit.read()
    tables = tia.load_tables(tia.TABLES)
    fixed = tia.design_fixed(chip, kit, tables)
    hot = tia.make_context("hot", "ss", "res_bcs", tables, chip, kit, fixed, 3.0, 60.0)
    cold = tia.make_context("cold", "ss", "res_bcs", tables, chip, kit, fixed, 3.0, 0.0)
    segment = kit.rppd.resistance(chip.segment_width_um, fixed.segment_length_um, "res_bcs", 60.0)
    assert hot.rf == pytest.approx(chip.rf_segments * segment, rel=1e-12)
    assert hot.tables["nch"].temp_c == 60.0 and cold.tables["nch"].temp_c == 0.0
    assert hot.vdd == 3.0 and hot.temp == 60.0

    # the beta multiplier's current is near PTAT, so it rises from 0 to 60 C by about 333/273
    assert 1.1 < hot.bias.k / cold.bias.k < 1.35


# stretch rows that give way

@pytest.mark.parametrize("order", [0, 1])
def test_only_the_stretch_rows_that_miss_give_way(order):
    _, checked = tia.read_chip(SPEC)
    rows = tia.read_rows(checked)
    state = tia.State(None, rows, None, None, None, {}, {}, {}, ("psrr_au",), {})
    entries = [("psrr_pt", "tt", -0.01), ("psrr_pt", "ss_rbcs", -0.02), ("area", "tt", 0.05),
               ("psrr_au", "tt", -0.03), ("noise_au", "ss_rbcs_60C_3V", -0.04), ("second pole", "tt", -0.5)]
    if order:
        entries.reverse()
    blocked = tia.Blocked("second pole", "tt", -0.5, None, (0.0, None, entries))
    assert tia.stretch_misses(blocked, state) == ["psrr_pt"]
