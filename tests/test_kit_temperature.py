"""The rppd and the bias current at 60 C, against ngspice and a hand calculation."""

import re

import pytest

from helpers import SPEC
from mictra import gmid, sizing_kit, spice, tia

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


# bias current at 60 C

# rppd body terms, res_rppd in resistors_mod.lib: tc1=170e-6, tc2=0.4e-6 (per K and per K^2, from 27 C)
TC1 = 170e-6
TC2 = 0.4e-6
KELVIN_27 = 300.15
KELVIN_60 = 333.15

# VT ln K / Rbias at 60 C against 27 C, with Rbias as the body alone: 1.10995 * 0.993991
BY_HAND = (KELVIN_60 / KELVIN_27) / (1 + TC1 * 33 + TC2 * 33 ** 2)


def test_hand_calculation_is_what_it_says():
    assert BY_HAND == pytest.approx(1.10328, abs=1e-5)


@pytest.fixture(scope="module")
def bias_parts():
    chip, _ = tia.read_chip(SPEC)
    kit = sizing_kit.read()
    tables = tia.load_tables(tia.TABLES)
    return chip, kit, tables, tia.design_fixed(chip, kit, tables)


@pytest.mark.parametrize("mos", ["tt", "ss", "ff"])
def test_bias_current_at_60_c_follows_vt_ln_k_over_rbias(bias_parts, mos):
    # The beta multiplier's current is n VT ln K / Rbias, and n and the pmos mirror's output
    # conductance move a little with temperature, so the tables' ratio is held within 3 %. A
    # factor from the wrong temperature or a swapped sense lands 10 % or more away.
    chip, kit, tables, fixed = bias_parts
    currents = {}
    for temp_c in (27.0, 60.0):
        rbias = fixed.bias_segments * kit.rppd.resistance(chip.segment_width_um, fixed.segment_length_um,
                                                          "res_bcs", temp_c)
        currents[temp_c] = tia.solve_bias(tables[gmid.table_name(mos, temp_c)], fixed, rbias, 3.6).k
    assert currents[60.0] / currents[27.0] == pytest.approx(BY_HAND, rel=0.03)
