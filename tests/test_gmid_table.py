"""gm/ID table generator on a small grid: read-back, and the failures that must stop it."""

import shutil
from dataclasses import replace

import numpy as np
import pytest

from mictra import gmid
from mictra.gmid import GmidError

VGS = gmid.Sweep(0.5, 0.5, 3)
VDS = gmid.Sweep(0.0, 1.5, 2)
VSB = (0.0, 1.0)
POINTS = VGS.count * VDS.count

# error lines as ngspice 45 prints them
NGSPICE_ERRORS = [
    "ERROR, library file cornerMOShv.lib, section definition mos_xx not found",
    "doAnalyses: ac input not found",
    "noise simulation(s) aborted",
    "Error: no such plot named noise2",
]


@pytest.mark.parametrize("temp_c, name", [(27.0, "tt"), (27, "tt"), (60.0, "tt-60C"), (0.0, "tt-0C")])
def test_table_name(temp_c, name):
    assert gmid.table_name("tt", temp_c) == name


def test_table_name_defaults_to_27_c():
    assert gmid.table_name("ss") == "ss"


@pytest.mark.parametrize("temp_c, line", [(None, ".temp 27"), (60.0, ".temp 60"), (0.0, ".temp 0")])
def test_deck_carries_its_temperature(temp_c, line):
    options = {} if temp_c is None else {"temp_c": temp_c}
    lines = gmid.deck("tt", VGS, VDS, VSB, **options).splitlines()
    assert [text for text in lines if text.startswith(".temp")] == [line]


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("gmid") / "run-tt"
    gmid.simulate("tt", run_dir, VGS, VDS, VSB)
    return run_dir


@pytest.fixture
def run_copy(small_run, tmp_path):
    return shutil.copytree(small_run, tmp_path / "run-tt")


def test_small_table_reads_back(small_run):
    table = gmid.read_table("tt", small_run, VGS, VDS, VSB)
    assert str(table["CORNER"]) == "tt"
    assert float(table["NOISE_HZ"]) == 10000.0
    for device in gmid.DEVICES:
        shape = (len(device.lengths_um), len(VSB), VDS.count, VGS.count)
        for name in gmid.QUANTITIES:
            assert table[f"{device.key}.{name}"].shape == shape
            assert table[f"{device.key}.{name}"].dtype == np.float32
        assert str(table[f"{device.key}.MODEL"]) == device.model
        np.testing.assert_array_equal(table[f"{device.key}.VGS"], [0.5, 1.0, 1.5])
        np.testing.assert_array_equal(table[f"{device.key}.VDS"], [0.0, 1.5])

        # both devices read as magnitudes: at VGS 1.5 V and VDS 1.5 V each conducts
        on = np.s_[:, :, 1, 2]
        assert np.all(table[f"{device.key}.ID"][on] > 1e-6)
        assert np.all(table[f"{device.key}.GM"][on] > 0)
        assert np.all((table[f"{device.key}.VT"][on] > 0.3) & (table[f"{device.key}.VT"][on] < 1.5))

        # body effect raises VT, longer L lowers ID
        assert np.all(table[f"{device.key}.VT"][:, 1] > table[f"{device.key}.VT"][:, 0])
        assert np.all(np.diff(table[f"{device.key}.ID"][:, 0, 1, 2]) < 0)

        # total gate capacitance is the sum of its parts
        parts = sum(table[f"{device.key}.{name}"] for name in ("CGS", "CGD", "CGB"))
        np.testing.assert_allclose(table[f"{device.key}.CGG"], parts, rtol=1e-5)


def test_table_keys_are_complete(small_run):
    table = gmid.read_table("tt", small_run, VGS, VDS, VSB)
    expected = {"CORNER", "NOISE_HZ"}
    for key in ("nch", "pch"):
        expected |= {f"{key}.{name}" for name in gmid.QUANTITIES}
        expected |= {f"{key}.{name}" for name in ("L", "VSB", "VDS", "VGS", "W", "TEMP", "MODEL")}
    assert set(table) == expected


def test_truncated_output_fails(run_copy):
    raw = run_copy / "vsb1.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:-100])
    with pytest.raises(GmidError, match=r"corner tt: output .*vsb1.raw is short"):
        gmid.read_table("tt", run_copy, VGS, VDS, VSB)


def test_output_cut_in_its_header_fails(run_copy):
    raw = run_copy / "vsb0.raw"
    raw.write_bytes(raw.read_bytes()[:200])
    with pytest.raises(GmidError, match=r"corner tt: output .*vsb0.raw has no binary section"):
        gmid.read_table("tt", run_copy, VGS, VDS, VSB)


def test_missing_output_fails(run_copy):
    (run_copy / "vsb0.raw").unlink()
    with pytest.raises(GmidError, match=r"corner tt: output .*vsb0.raw: No such file"):
        gmid.read_table("tt", run_copy, VGS, VDS, VSB)


def test_wrong_point_count_fails(small_run):
    longer = replace(VGS, count=VGS.count + 1)
    with pytest.raises(GmidError, match=rf"corner tt: output .* holds {POINTS} points, expected {POINTS + 2}"):
        gmid.read_table("tt", small_run, longer, VDS, VSB)


def test_missing_vector_fails(small_run):
    nch = replace(gmid.DEVICES[0], lengths_um=gmid.DEVICES[0].lengths_um + (20.0,))
    extra = len(nch.lengths_um)
    with pytest.raises(GmidError, match=rf"corner tt: output .* has no vector @n.xmn{extra}.nsg13_hv_nmos"):
        gmid.read_table("tt", small_run, VGS, VDS, VSB, devices=(nch,))


def test_off_grid_sweep_fails(small_run):
    shifted = replace(VGS, start=0.6)
    with pytest.raises(GmidError, match=r"corner tt: output .* v-sweep is off its grid"):
        gmid.read_table("tt", small_run, shifted, VDS, VSB)


def test_nan_fails(run_copy):
    raw = run_copy / "vsb1.raw"
    head, marker, body = raw.read_bytes().partition(b"Binary:\n")
    names = [line.split("\t")[2] for line in head.decode().splitlines() if line.count("\t") >= 3]
    values = np.frombuffer(body, dtype="<f8").reshape(POINTS, len(names)).copy()
    last = len(gmid.DEVICES[1].lengths_um)
    values[4, names.index(f"v(@n.xmp{last}.nsg13_hv_pmos[sid])")] = np.nan
    raw.write_bytes(head + marker + values.tobytes())
    with pytest.raises(GmidError, match=rf"corner tt: pch\.STH at L = {gmid.DEVICES[1].lengths_um[-1]} um, VSB = 1.0 V holds NaN"):
        gmid.read_table("tt", run_copy, VGS, VDS, VSB)


@pytest.mark.parametrize("line", NGSPICE_ERRORS)
def test_error_line_in_log_fails(run_copy, line):
    log = run_copy / gmid.LOG
    text = log.read_text().splitlines()
    text.insert(5, line)
    log.write_text("\n".join(text) + "\n")
    with pytest.raises(GmidError, match=r"corner tt: ngspice log .* line 6: "):
        gmid.read_table("tt", run_copy, VGS, VDS, VSB)


def test_clean_log_passes(small_run):
    gmid.check_log(small_run / gmid.LOG, "tt")


def test_failed_ngspice_run_fails(tmp_path):
    deck = "bad corner\n.lib cornerMOShv.lib mos_xx\n.control\nop\n.endc\n.end\n"
    with pytest.raises(GmidError, match=r"corner ss: ngspice exited with 1"):
        gmid.run_ngspice(tmp_path / "run-ss", "ss", deck)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(GmidError, match=r"corner xx: not a MOS corner"):
        gmid.simulate("xx", tmp_path / "run-xx", VGS, VDS, VSB)


@pytest.mark.parametrize("temp_c", [25.0, -40.0, 125.0])
def test_temperature_off_the_list_fails_before_any_run(tmp_path, monkeypatch, temp_c):
    runs = []
    monkeypatch.setattr(gmid, "run_ngspice", lambda *arguments: runs.append(arguments))
    with pytest.raises(GmidError, match=rf"corner tt: {temp_c!r} C is not a table temperature \(one of 0, 27, 60\)"):
        gmid.simulate("tt", tmp_path / "run-tt", VGS, VDS, VSB, temp_c=temp_c)
    assert runs == []
    assert not (tmp_path / "run-tt").exists()


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GmidError, match=r"corner tt: PDK_ROOT is not set"):
        gmid.simulate("tt", tmp_path / "run-tt", VGS, VDS, VSB)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(GmidError, match=r"corner tt: ngspice is not on PATH"):
        gmid.simulate("tt", tmp_path / "run-tt", VGS, VDS, VSB)


def test_failed_build_leaves_no_table(small_run, tmp_path, monkeypatch):
    out = tmp_path / "gmid"
    out.mkdir()
    (out / "tt.npz").write_bytes(b"an older table")

    # The small run stands in for the full sweep, so its point count fails the read.
    monkeypatch.setattr(gmid, "simulate", lambda corner, run_dir, temp_c: shutil.copytree(small_run, run_dir))
    with pytest.raises(GmidError, match=r"corner tt: output .* holds 6 points"):
        gmid.build("tt", out)
    assert sorted(path.name for path in out.iterdir()) == ["run-tt"]


def test_failed_write_leaves_no_table(small_run, tmp_path, monkeypatch):
    out = tmp_path / "gmid"
    read = gmid.read_table
    monkeypatch.setattr(gmid, "simulate", lambda corner, run_dir, temp_c: shutil.copytree(small_run, run_dir))
    monkeypatch.setattr(gmid, "read_table",
                        lambda corner, run_dir, temp_c: read(corner, run_dir, VGS, VDS, VSB, temp_c=temp_c))

    def broken_savez(stream, **arrays):
        stream.write(b"PK\x03\x04 half a table")
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(gmid.np, "savez", broken_savez)
    with pytest.raises(GmidError, match=r"corner tt: can't write .*tt.npz: No space left"):
        gmid.build("tt", out)
    assert sorted(path.name for path in out.iterdir()) == ["run-tt"]


def test_build_writes_only_the_table(small_run, tmp_path, monkeypatch):
    out = tmp_path / "gmid"
    read = gmid.read_table
    monkeypatch.setattr(gmid, "simulate", lambda corner, run_dir, temp_c: shutil.copytree(small_run, run_dir))
    monkeypatch.setattr(gmid, "read_table",
                        lambda corner, run_dir, temp_c: read(corner, run_dir, VGS, VDS, VSB, temp_c=temp_c))
    path = gmid.build("tt", out)
    assert path == out / "tt.npz"
    assert sorted(item.name for item in out.iterdir()) == ["run-tt", "tt.npz"]
    assert not list((out / "run-tt").glob("*.raw"))
    with np.load(path, allow_pickle=False) as table:
        assert str(table["CORNER"]) == "tt"
        assert table["nch.ID"].shape == (len(gmid.DEVICES[0].lengths_um), 2, 2, 3)


def test_build_at_60_c_names_and_stamps_its_table(small_run, tmp_path, monkeypatch):
    out = tmp_path / "gmid"
    read = gmid.read_table
    temperatures = []

    def simulate(corner, run_dir, temp_c):
        temperatures.append(temp_c)
        shutil.copytree(small_run, run_dir)

    monkeypatch.setattr(gmid, "simulate", simulate)
    monkeypatch.setattr(gmid, "read_table",
                        lambda corner, run_dir, temp_c: read(corner, run_dir, VGS, VDS, VSB, temp_c=temp_c))
    path = gmid.build("tt", out, 60.0)
    assert temperatures == [60.0]
    assert path == out / "tt-60C.npz"
    assert sorted(item.name for item in out.iterdir()) == ["run-tt-60C", "tt-60C.npz"]
    with np.load(path, allow_pickle=False) as table:
        assert str(table["CORNER"]) == "tt"
        assert float(table["nch.TEMP"]) == float(table["pch.TEMP"]) == 60.0
