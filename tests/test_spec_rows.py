"""The rows of each chip's spec file against the locked limits."""

import tomllib
from pathlib import Path

import pytest

from mictra.record import RecordError, check_rows, load, locked_rows

LOCKED = locked_rows()
CHIPS = ("rf100k", "rf47k")
ROOT = Path(__file__).resolve().parent.parent


def rows_of(chip):
    with open(ROOT / "specs" / f"{chip}.toml", "rb") as stream:
        return tomllib.load(stream)["rows"]


def spec_rows():
    return {name: dict(bounds) for name, bounds in LOCKED.items()}


@pytest.mark.parametrize("chip", CHIPS)
def test_no_row_is_looser_than_the_locked_one(chip):
    with open(ROOT / "signoff" / "tia.limits.toml", "rb") as stream:
        locked = {entry["name"]: entry for entry in tomllib.load(stream)["spec"]}
    rows = rows_of(chip)
    assert set(rows) == set(locked)
    for name, entry in locked.items():
        assert set(rows[name]) == {bound for bound in ("min", "max") if bound in entry}, name
        if "max" in entry:
            assert rows[name]["max"] <= entry["max"], name
        if "min" in entry:
            assert rows[name]["min"] >= entry["min"], name
    assert len(load(ROOT / "specs" / f"{chip}.toml")["rows"]) == len(locked)


def test_offset_rows_are_held_at_both_ends():
    for name in ("offset_pt", "offset_au"):
        assert LOCKED[name] == {"min": -5.0, "max": 5.0}


BOUNDS = [(name, bound) for name in sorted(LOCKED) for bound in LOCKED[name]]


@pytest.mark.parametrize("name, bound", BOUNDS)
def test_a_row_just_past_its_locked_limit_is_refused(name, bound):
    limit = LOCKED[name][bound]
    rows = spec_rows()
    step = 1e-6 * max(abs(limit), 1.0)
    rows[name] = dict(rows[name], **{bound: limit + step if bound == "max" else limit - step})
    with pytest.raises(RecordError, match=f"row '{name}'.*looser"):
        check_rows({"rows": rows}, LOCKED)

    rows[name] = dict(rows[name], **{bound: limit - step if bound == "max" else limit + step})
    assert check_rows({"rows": rows}, LOCKED)[name][bound] == rows[name][bound]


@pytest.mark.parametrize("value, passes", [(-5.000001, False), (-4.999999, True), (4.999999, True),
                                           (5.000001, False)])
def test_offset_just_past_either_end_is_refused(value, passes):
    rows = spec_rows()
    bound = "min" if value < 0 else "max"
    rows["offset_au"][bound] = value
    if passes:
        assert check_rows({"rows": rows}, LOCKED)["offset_au"][bound] == value
    else:
        with pytest.raises(RecordError, match=f"row 'offset_au': {bound} = .* is looser than the locked"):
            check_rows({"rows": rows}, LOCKED)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop("pm_au"), "missing row 'pm_au'"),
    (lambda rows: rows.update(pm_ua=rows.pop("pm_au")), "row 'pm_ua' is not a row"),
    (lambda rows: rows.update(pm_au={"max": 55.0}), "row 'pm_au' must give exactly 'min'"),
    (lambda rows: rows.update(pm_au={"min": "55"}), "row 'pm_au': min must be a finite number"),
    (lambda rows: rows.update(pm_au={"min": float("nan")}), "row 'pm_au': min must be a finite number"),
    (lambda rows: rows.update(offset_pt={"max": 5.0}), "row 'offset_pt' must give exactly 'min' and 'max'"),
    (lambda rows: rows.update(offset_pt={"min": -5.0}), "row 'offset_pt' must give exactly 'min' and 'max'"),
    (lambda rows: rows.update(offset_pt={"min": 1.0, "max": 0.5}), "row 'offset_pt': min = 1 is not below max"),
])
def test_a_broken_row_is_named(change, message):
    rows = spec_rows()
    change(rows)
    with pytest.raises(RecordError, match=message):
        check_rows({"rows": rows}, LOCKED)


def test_missing_rows_table_fails():
    with pytest.raises(RecordError, match="missing table 'rows'"):
        check_rows({}, LOCKED)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(RecordError, match="can't be read"):
        locked_rows(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(RecordError, match="can't be read"):
        locked_rows(garbled)


def test_a_locked_row_without_a_bound_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "zt_pt"\nfigure = "ac.zt_error_pt_pct"\n')
    with pytest.raises(RecordError, match="row zt_pt has no min or max"):
        locked_rows(limits)
