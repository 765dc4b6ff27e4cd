"""A stored optimiser end point is taken only for its own spec and variables."""

import math
from pathlib import Path

import pytest

from mictra import sizes, tia

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "rf100k.toml"
CASES = ROOT / "tests" / "cases" / "optimum"


def stored(**changes):
    found = {"generated_by": "mictra optimise specs/rf100k.toml", "spec": "specs/rf100k.toml", "chip": "rf100k",
             "variables": [name for name, *_ in tia.VARIABLES], "x": [0.5] * len(tia.VARIABLES),
             "out_of_reach": ["psrr_pt"], "reasons": {"psrr_pt": tia.STRETCH_REASON},
             "optimiser": {"method": "SLSQP"}}
    found.update(changes)
    return found


@pytest.mark.parametrize("changes, message", [
    ({"spec": "specs/rf47k.toml"}, "spec"),
    ({"chip": "rf47k"}, "chip"),
    ({"variables": [name for name, *_ in tia.VARIABLES][::-1]}, "variables"),
    ({"x": [0.5] * (len(tia.VARIABLES) - 1)}, "variables"),
    ({"x": 0.5}, "variables"),
    ({"x": [math.nan] + [0.5] * (len(tia.VARIABLES) - 1)}, "finite"),
    ({"x": ["0.5"] * len(tia.VARIABLES)}, "finite"),
    ({"x": [True] + [0.5] * (len(tia.VARIABLES) - 1)}, "finite"),
    ({"out_of_reach": ["psrr_xx"]}, "unknown rows"),
    ({"out_of_reach": ["noise_pt"]}, "unknown rows"),
])
def test_a_stored_optimum_of_another_spec_or_shape_is_refused(changes, message):
    with pytest.raises(tia.SizingError, match=message):
        tia.resume(SPEC, stored(**changes))


def test_an_optimum_without_an_entry_is_refused():
    found = stored()
    del found["reasons"]
    with pytest.raises(tia.SizingError, match="no entry 'reasons'"):
        tia.resume(SPEC, found)


@pytest.mark.parametrize("case", ["garbled.json", "list.json", "missing.json"])
def test_an_unreadable_optimum_file_is_refused(case):
    with pytest.raises(tia.SizingError, match="optimum"):
        sizes.read_optimum(CASES / case)

