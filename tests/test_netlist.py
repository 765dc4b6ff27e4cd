"""The schematics rendered from a spec file and from a sizing output."""

import json
import tomllib

import pytest

from helpers import SPEC
from mictra import netlist
from mictra.record import RecordError

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# devices and passives as the sizing writes them
DEVICES = {
    "mirror": {"model": NMOS, "w_um": 12.0, "l_um": 8.0, "ng": 1},
    "tail": {"model": PMOS, "w_um": 60.0, "l_um": 2.0, "ng": 3},
    "second": {"model": NMOS, "w_um": 30.0, "l_um": 0.8, "ng": 2},
    "load": {"model": PMOS, "w_um": 48.0, "l_um": 2.0, "ng": 2},
    "bias_unit": {"model": NMOS, "w_um": 4.0, "l_um": 2.0, "ng": 1},
    "bias_k": {"model": NMOS, "w_um": 32.0, "l_um": 2.0, "ng": 8},
    "bias_pmos": {"model": PMOS, "w_um": 6.0, "l_um": 2.0, "ng": 1},
    "start_pull": {"model": PMOS, "w_um": 0.3, "l_um": 20.0, "ng": 1},
    "start_sense": {"model": NMOS, "w_um": 2.0, "l_um": 1.0, "ng": 1},
    "start_kick": {"model": NMOS, "w_um": 1.0, "l_um": 1.0, "ng": 1},
}
PASSIVES = {
    "cc": {"w_um": 38.0, "l_um": 38.0, "c_pf": 2.2},
    "cf": {"w_um": 15.0, "l_um": 15.0, "c_pf": 0.36},
    "rz": {"w_um": 1.0, "l_um": 20.0, "r_ohm": 5300.0},
}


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


def test_spec_file_renders_the_two_cells(tmp_path):
    written = netlist.render(SPEC, tmp_path / "out")
    assert [path.name for path in written] == ["tia_pair.spice", "tia_rnet.spice"]
    assert not (tmp_path / "out" / "tia.spice").exists()


def test_sizing_output_renders_the_whole_tia(tmp_path):
    written = netlist.render(sizing_output(tmp_path), tmp_path / "out")
    assert [path.name for path in written] == ["tia_pair.spice", "tia_rnet.spice", "tia.spice"]
    text = (tmp_path / "out" / "tia.spice").read_text()
    assert "Xmirror_b first_b first_a vss vss sg13_hv_nmos w=12u l=8u ng=1 m=1" in text
    assert "Xcc comp out cap_cmim w=38u l=38u m=1" in text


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
    with pytest.raises(RecordError, match="tia needs a field it lacks.*start_kick"):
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
    ("load", {"w_um": "48"}, r"device load: w must be a positive number"),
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
    for width in (11.995, 12.005):
        netlist.render(sizing_output(tmp_path, devices=with_device("mirror", w_um=width)), tmp_path / "out")
        assert f"w={width:g}u" in (tmp_path / "out" / "tia.spice").read_text()
