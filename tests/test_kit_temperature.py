"""The rppd and the bias current's temperature factor at 60 C, against ngspice and a hand calculation."""

import re

import pytest

from helpers import SPEC
from mictra import sizing_kit, spice, tia

WIDTH_UM = 1.0
LENGTH_UM = 48.4

DECK = """rppd at {temp} C
.lib cornerRES.lib res_bcs
.temp {temp}
xr a 0 0 rppd w=1u l=48.4u b=0 m=1
va a 0 1
.control
set num_threads=1
op
let resistance = -1 / i(va)
print resistance
.endc
.end
"""


def simulated(run_dir, temp_c):
    log = spice.run(run_dir, DECK.format(temp=temp_c), kit=True)
    match = re.search(r"^resistance = (\S+)", log.read_text(), re.M)
    assert match, f"resistance is not in {log}"
    return float(match.group(1))


# rppd against ngspice

def test_rppd_at_60_c_matches_the_kit_model(tmp_path):
    kit = sizing_kit.read()
    assert kit.rppd.resistance(WIDTH_UM, LENGTH_UM, "res_bcs", 60.0) == pytest.approx(
        simulated(tmp_path / "60", 60.0), rel=0.01)


def test_rppd_rise_from_27_to_60_c_matches_the_kit_model(tmp_path):
    # The rise is 0.6 %, inside the 1 % of the value, so it is held on its own.
    kit = sizing_kit.read()
    rise = kit.rppd.resistance(WIDTH_UM, LENGTH_UM, "res_bcs", 60.0) / kit.rppd.resistance(
        WIDTH_UM, LENGTH_UM, "res_bcs", 27.0) - 1
    assert rise == pytest.approx(simulated(tmp_path / "60", 60.0) / simulated(tmp_path / "27", 27.0) - 1,
                                 rel=0.01)


# bias current's temperature factor

# rppd body terms, res_rppd in resistors_mod.lib: tc1=170e-6, tc2=0.4e-6 (per K and per K^2, from 27 C)
TC1 = 170e-6
TC2 = 0.4e-6
KELVIN_27 = 300.15
KELVIN_60 = 333.15

# VT ln K / Rbias at 60 C against 27 C, with Rbias as the body alone: 1.10995 * 0.993991
BY_HAND = (KELVIN_60 / KELVIN_27) / (1 + TC1 * 33 + TC2 * 33 ** 2)


def chip_and_fixed():
    """The kit, the fixed parts with the segment length design_fixed chooses, and the chip from its spec file."""
    chip, _ = tia.read_chip(SPEC)
    kit = sizing_kit.read()
    segment = tia.snap(kit.rppd.length(chip.rf_ohm / chip.rf_segments, chip.segment_width_um),
                       tia.RPPD_MIN_LENGTH_UM)
    fixed = tia.Fixed(segment_length_um=segment, bias_segments=2, order=tia.interleave(chip.rf_segments, 2),
                      unit_width_um=0.0, pmos_width_um=0.0, sense_width_um=0.0)
    return kit, fixed, chip


def test_hand_calculation_is_what_it_says():
    assert BY_HAND == pytest.approx(1.10328, abs=1e-5)


def test_temperature_factor_matches_the_hand_calculation():
    kit, fixed, chip = chip_and_fixed()
    assert fixed.segment_length_um == pytest.approx(LENGTH_UM, abs=0.1)
    assert tia.temperature_factor(kit, fixed, chip, 60.0) == pytest.approx(BY_HAND, rel=0.01)


def test_temperature_factor_rppd_share_matches_the_hand_calculation():
    # The rppd's share is 0.6 %, inside the 1 % of the factor, so it is held on its own. The heads
    # fall with their own tc1 of -950e-6, so the code's share is -0.578 % against the body's -0.601 %.
    kit, fixed, chip = chip_and_fixed()
    share = tia.temperature_factor(kit, fixed, chip, 60.0) / (KELVIN_60 / KELVIN_27) - 1
    assert share == pytest.approx(BY_HAND / (KELVIN_60 / KELVIN_27) - 1, rel=0.05)


def test_temperature_factor_is_one_at_27_c():
    kit, fixed, chip = chip_and_fixed()
    assert tia.temperature_factor(kit, fixed, chip, 27.0) == pytest.approx(1.0, abs=1e-12)
