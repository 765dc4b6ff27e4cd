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


@pytest.mark.parametrize("chip", CHIPS)
def test_no_row_is_looser_than_the_locked_one(chip):
    with open(ROOT / "signoff" / "tia.limits.toml", "rb") as stream:
        locked = {entry["name"]: entry for entry in tomllib.load(stream)["spec"]}
    rows = rows_of(chip)
    assert set(rows) == set(locked)
    for name, entry in locked.items():
        if "max" in entry:
            assert rows[name]["max"] <= entry["max"], name
        else:
            assert rows[name]["min"] >= entry["min"], name
    assert len(load(ROOT / "specs" / f"{chip}.toml")["rows"]) == len(locked)


@pytest.mark.parametrize("name", sorted(LOCKED))
def test_a_row_just_past_its_locked_limit_is_refused(name):
    bound, limit = LOCKED[name]
    rows = {key: {kind: value} for key, (kind, value) in LOCKED.items()}
    step = 1e-6 * max(abs(limit), 1.0)
    rows[name] = {bound: limit + step if bound == "max" else limit - step}
    with pytest.raises(RecordError, match=f"row '{name}'.*looser"):
        check_rows({"rows": rows}, LOCKED)

    rows[name] = {bound: limit - step if bound == "max" else limit + step}
    assert check_rows({"rows": rows}, LOCKED)[name] == (bound, rows[name][bound])


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop("pm_au"), "missing row 'pm_au'"),
    (lambda rows: rows.update(pm_ua=rows.pop("pm_au")), "row 'pm_ua' is not a row"),
    (lambda rows: rows.update(pm_au={"max": 55.0}), "row 'pm_au' must give exactly 'min'"),
    (lambda rows: rows.update(pm_au={"min": "55"}), "row 'pm_au': min must be a finite number"),
    (lambda rows: rows.update(pm_au={"min": float("nan")}), "row 'pm_au': min must be a finite number"),
])
def test_a_broken_row_is_named(change, message):
    rows = {key: {kind: value} for key, (kind, value) in LOCKED.items()}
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
