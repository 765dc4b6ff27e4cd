"""The schematics rendered from a spec file and from a sizing output."""

import json
import tomllib

import pytest

from helpers import SPEC
from mictra import netlist, record
from mictra.record import RecordError

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# devices and passives as the sizing writes them
DEVICES = {
    "mirror": {"model": NMOS, "w_um": 12.0, "l_um": 8.0, "ng": 2, "units": 2},
    "tail": {"model": PMOS, "w_um": 60.0, "l_um": 2.0, "ng": 3, "units": 1},
    "second": {"model": NMOS, "w_um": 30.0, "l_um": 0.8, "ng": 2, "units": 1},
    "load": {"model": PMOS, "w_um": 48.0, "l_um": 2.0, "ng": 2, "units": 1},
    "bias_unit": {"model": NMOS, "w_um": 4.0, "l_um": 2.0, "ng": 1, "units": 1},
    "bias_k": {"model": NMOS, "w_um": 32.0, "l_um": 2.0, "ng": 8, "units": 8},
    "bias_pmos": {"model": PMOS, "w_um": 6.0, "l_um": 2.0, "ng": 2, "units": 2},
    "start_pull": {"model": PMOS, "w_um": 0.3, "l_um": 20.0, "ng": 1, "units": 1},
    "start_sense": {"model": NMOS, "w_um": 2.0, "l_um": 1.0, "ng": 1, "units": 1},
    "start_kick": {"model": NMOS, "w_um": 1.0, "l_um": 1.0, "ng": 1, "units": 1},
}
PASSIVES = {
    "cc": {"w_um": 38.0, "l_um": 38.0, "c_pf": 2.2},
    "cf": {"w_um": 15.0, "l_um": 15.0, "c_pf": 0.36},
    "rz": {"w_um": 1.0, "l_um": 10.0, "segments": 2, "r_ohm": 5300.0},
}
SIZED_CELLS = ["tia_pair.spice", "tia_rnet.spice", "tia_prow.spice", "tia_nrow.spice", "tia_caps.spice", "tia.spice"]


def sizing_output(tmp_path, drop=None, **changes):
    """The spec file's fields as a sizing output with devices and passives, one field dropped."""
    data = tomllib.loads(SPEC.read_text())
    del data["rows"]
    data.update({"devices": DEVICES, "passives": PASSIVES, **changes})
    if drop is not None:
        assert drop in data
        del data[drop]
    path = tmp_path / "tia.json"
    path.write_text(json.dumps(data))
    return path


def test_spec_file_renders_the_pair_alone(tmp_path):
    written = netlist.render(SPEC, tmp_path / "out")
    assert [path.name for path in written] == ["tia_pair.spice"]
    assert not (tmp_path / "out" / "tia.spice").exists()


def test_sizing_output_renders_every_row_and_the_whole_tia(tmp_path):
    written = netlist.render(sizing_output(tmp_path), tmp_path / "out")
    assert [path.name for path in written] == SIZED_CELLS
    row = (tmp_path / "out" / "tia_nrow.spice").read_text()
    assert "Xmirror_b2 first_b first_a vss vss sg13_hv_nmos w=6u l=8u ng=1 m=1" in row
    assert "Xdummy1 vss vss vss vss sg13_hv_nmos w=6u l=8u ng=1 m=1" in row
    text = (tmp_path / "out" / "tia.spice").read_text()
    assert row.split(".subckt", 1)[1] in text
    assert "Xcc comp out cap_cmim w=38u l=38u m=1" in text
    assert "Xcaps comp out vin fb tia_caps" in text


def test_units_are_drawn_as_equal_devices(tmp_path):
    netlist.render(sizing_output(tmp_path), tmp_path / "out")
    nrow = (tmp_path / "out" / "tia_nrow.spice").read_text().splitlines()
    units = [line for line in nrow if line.startswith("Xbias_k")]
    assert units == [f"Xbias_k{index} pbias nbias source_k vss sg13_hv_nmos w=4u l=2u ng=1 m=1" for index in range(1, 9)]
    prow = (tmp_path / "out" / "tia_prow.spice").read_text()
    assert "Xbias_mirror2 nbias pbias vdd vdd sg13_hv_pmos w=3u l=2u ng=1 m=1" in prow


def test_rz_is_a_chain_from_first_b_to_comp(tmp_path):
    netlist.render(sizing_output(tmp_path), tmp_path / "out")
    rnet = (tmp_path / "out" / "tia_rnet.spice").read_text()
    assert "XRZ1 first_b rz1 vss rppd w=1u l=10u b=0 m=1" in rnet
    assert "XRZ2 rz1 comp vss rppd w=1u l=10u b=0 m=1" in rnet


def test_feedback_capacitor_has_its_bottom_plate_on_fb(tmp_path):
    netlist.render(sizing_output(tmp_path), tmp_path / "out")
    assert "Xcf vin fb cap_cmim w=15u l=15u m=1" in (tmp_path / "out" / "tia_caps.spice").read_text()


@pytest.mark.parametrize("field", ["devices", "passives"])
def test_sizing_output_without_a_part_fails(tmp_path, field):
    with pytest.raises(RecordError, match=f"missing field '{field}'"):
        netlist.render(sizing_output(tmp_path, drop=field), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_sizing_output_with_a_part_not_a_table_fails(tmp_path):
    with pytest.raises(RecordError, match="field 'passives' must be a table"):
        netlist.render(sizing_output(tmp_path, passives=[1.0]), tmp_path / "out")


def test_sizing_output_without_a_device_fails(tmp_path):
    devices = {name: device for name, device in DEVICES.items() if name != "start_kick"}
    with pytest.raises(RecordError, match="needs a field it lacks.*start_kick"):
        netlist.render(sizing_output(tmp_path, devices=devices), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def with_device(name, **fields):
    return {**DEVICES, name: {**DEVICES[name], **fields}}


def test_sizes_on_the_grid_are_written_exactly(tmp_path):
    devices = with_device("second", w_um=1234.565, ng=1)
    netlist.render(sizing_output(tmp_path, devices=devices), tmp_path / "out")
    text = (tmp_path / "out" / "tia.spice").read_text()
    assert "Xsecond out first_b vss vss sg13_hv_nmos w=1234.565u l=0.8u ng=1 m=1" in text


@pytest.mark.parametrize("name, fields, message", [
    ("start_sense", {"w_um": 5.3475}, r"device start_sense: w = 5.3475 um is off the kit's 5 nm grid"),
    ("second", {"w_um": 14.65125}, r"device second: w = 14.6512 um is off"),
    ("second", {"w_um": 14.655}, r"device second: finger width w/ng = 7.3275 um is off"),
    ("mirror", {"l_um": 8.002}, r"device mirror: l = 8.002 um is off"),
    ("tail", {"ng": 0}, r"device tail: ng must be a whole number"),
    ("tail", {"units": 0}, r"device tail: units must be a whole number"),
    ("bias_k", {"ng": 12}, r"device bias_k: ng = 12 is not a whole number of fingers in each of its 8 units"),
    ("load", {"w_um": "48"}, r"device load: w must be a positive number"),
    ("load", {"model": ""}, r"device load: model must be a name"),
])
def test_a_device_off_the_grid_is_refused_by_name(tmp_path, name, fields, message):
    with pytest.raises(RecordError, match=message):
        netlist.render(sizing_output(tmp_path, devices=with_device(name, **fields)), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_passive_off_the_grid_is_refused_by_name(tmp_path):
    passives = {**PASSIVES, "cc": {**PASSIVES["cc"], "l_um": 38.0025}}
    with pytest.raises(RecordError, match=r"cc: l = 38.0025 um is off"):
        netlist.render(sizing_output(tmp_path, passives=passives), tmp_path / "out")


def test_a_device_one_grid_step_off_either_way_is_accepted(tmp_path):
    for width in (29.995, 30.005):
        netlist.render(sizing_output(tmp_path, devices=with_device("second", w_um=width, ng=1)), tmp_path / "out")
        assert f"w={width:g}u" in (tmp_path / "out" / "tia.spice").read_text()


def test_a_device_without_units_is_refused_by_name(tmp_path):
    devices = {**DEVICES, "load": {key: value for key, value in DEVICES["load"].items() if key != "units"}}
    with pytest.raises(RecordError, match="device load: units must be a whole number"):
        netlist.render(sizing_output(tmp_path, devices=devices), tmp_path / "out")


def test_rz_without_segments_is_refused(tmp_path):
    passives = {**PASSIVES, "rz": {key: value for key, value in PASSIVES["rz"].items() if key != "segments"}}
    with pytest.raises(RecordError, match="rz: segments must be a whole number"):
        netlist.render(sizing_output(tmp_path, passives=passives), tmp_path / "out")


def test_a_device_record_gives_its_unit_and_finger():
    data = {"devices": DEVICES}
    assert record.device(data, "bias_k") == {
        "model": NMOS, "w_um": 32.0, "l_um": 2.0, "ng": 8, "units": 8, "unit_w_um": 4.0, "unit_ng": 1,
        "finger_um": 4.0}
    assert record.device(data, "tail")["finger_um"] == 20.0
    with pytest.raises(RecordError, match="missing field 'devices.pair'"):
        record.device(data, "pair")


def test_a_passive_record_is_checked_by_name():
    assert record.passive({"passives": PASSIVES}, "rz") == {"w_um": 1.0, "l_um": 10.0, "segments": 2}
    with pytest.raises(RecordError, match="missing field 'passives.cc'"):
        record.passive({"passives": {}}, "cc")
