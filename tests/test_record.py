"""Spec file and size record reader."""

import pytest

from helpers import SPEC, spec_with
from mictra.record import RecordError, load


def test_spec_file_loads():
    record = load(SPEC)
    assert record["chip"] == "rf100k"
    assert record["kit"] == "ihp-sg13g2"
    assert record["pair.unit_width_um"] == 170.0
    assert record["pair.finger_width_um"] == 21.25


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="absent.toml: No such file"):
        load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('chip = "rf100k\nkit = [ihp-sg13g2\n')
    with pytest.raises(RecordError, match="not valid TOML"):
        load(path)


def test_wrong_kit_fails(tmp_path):
    path = spec_with(tmp_path, ('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(RecordError, match="field 'kit' = 'nokit'"):
        load(path)


@pytest.mark.parametrize("line, field", [
    ("vdd = 3.3", "vdd"),
    ("fingers = 8", "size.pair.fingers"),
    ('order = "RRBRRRRBRR"', "size.rnet.order"),
])
def test_missing_field_fails(tmp_path, line, field):
    path = spec_with(tmp_path, (line, ""))
    with pytest.raises(RecordError, match=f"missing field '{field}'"):
        load(path)


@pytest.mark.parametrize("old, new, field", [
    ("fingers = 8", 'fingers = "8"', "size.pair.fingers"),
    ("fingers = 8", "fingers = 8.0", "size.pair.fingers"),
    ("vdd = 3.3", 'vdd = "3.3"', "vdd"),
    ("vdd = 3.3", "vdd = true", "vdd"),
])
def test_wrong_type_fails(tmp_path, old, new, field):
    path = spec_with(tmp_path, (old, new))
    with pytest.raises(RecordError, match=f"field '{field}' must be"):
        load(path)


def test_out_of_range_fails(tmp_path):
    path = spec_with(tmp_path, ("rf_ohm = 100e3", "rf_ohm = 1e9"))
    with pytest.raises(RecordError, match="field 'rf_ohm' = 1000000000.0 is above"):
        load(path)


# limits: at the limit loads, just past fails
@pytest.mark.parametrize("at_limit, past, field", [
    ("vdd = 3.6", "vdd = 3.605", "vdd"),
    ("length_um = 0.4", "length_um = 0.395", "size.pair.length_um"),
    ("fingers = 1", "fingers = 0", "size.pair.fingers"),
])
def test_range_limit(tmp_path, at_limit, past, field):
    old = {"vdd": "vdd = 3.3", "size.pair.length_um": "length_um = 1.0", "size.pair.fingers": "fingers = 8"}[field]
    load(spec_with(tmp_path, (old, at_limit)))
    with pytest.raises(RecordError, match=f"field '{field}' = "):
        load(spec_with(tmp_path, (old, past)))


def test_finger_width_limit(tmp_path):
    # At 35.4 um a side a unit is 17.7 um, so 59 fingers are 0.300 um and 60 are 0.295 um, both on the grid
    width = ("width_um = 340.0", "width_um = 35.4")
    record = load(spec_with(tmp_path, width, ("fingers = 8", "fingers = 59")))
    assert record["pair.finger_width_um"] == pytest.approx(0.3)
    with pytest.raises(RecordError, match="field 'size.pair.fingers': finger width 0.2950 um"):
        load(spec_with(tmp_path, width, ("fingers = 8", "fingers = 60")))


def test_finger_width_off_grid_fails(tmp_path):
    with pytest.raises(RecordError, match="field 'size.pair.fingers'"):
        load(spec_with(tmp_path, ("fingers = 8", "fingers = 7")))


def test_pair_length_off_grid_fails(tmp_path):
    load(spec_with(tmp_path, ("length_um = 1.0", "length_um = 1.005")))
    with pytest.raises(RecordError, match="field 'size.pair.length_um' = 1.002 is off the 5 nm grid"):
        load(spec_with(tmp_path, ("length_um = 1.0", "length_um = 1.002")))
