"""The gm/ID table check: its judging, its worst pick and its case file."""

import copy
from dataclasses import replace

import pytest

from helpers import ROOT
from mictra import gmid, lookup, opcheck
from mictra.gmid import GmidError
from mictra.opcheck import CheckError, Point, Row, check_regions, in_band, load_cases, worst

POINT = Point("nch", "weak", 1.25, 0.545, 1.25, 0.25)
CASES = "tests/cases/gmid_op_points.toml"


def row(table, direct=1.0, limit=1.0, quantity="ID"):
    return Row(POINT, quantity, table, direct, limit)


@pytest.mark.parametrize("table, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_limit_on_both_sides(table, passed):
    assert row(table).passed is passed


def test_error_is_table_against_direct():
    assert row(1.02, direct=1.0).error_pct == pytest.approx(2.0)
    assert row(1.0, direct=1.02).error_pct == pytest.approx(-1.9608, abs=1e-4)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_found_in_either_order(order):
    small, large = row(1.003), row(0.992)
    rows = [small, large] if order == 0 else [large, small]
    assert worst(rows) is large


def test_worst_weighs_each_row_by_its_own_limit():
    gm_row = row(1.009, limit=1.0, quantity="GM")
    cgg_row = row(1.015, limit=2.0, quantity="CGG")
    assert worst([cgg_row, gm_row]) is gm_row


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError):
        worst([])


def test_case_file_holds_three_regions_per_device():
    limits, points = load_cases(CASES)
    assert limits == {"ID": 1.0, "GM": 1.0, "CGG": 2.0}
    for device in ("nch", "pch"):
        assert {point.region for point in points if point.device == device} == {"moderate", "strong", "weak"}


def test_case_points_lie_off_the_grid():
    _, points = load_cases(CASES)
    for point in points:
        lengths = next(device.lengths_um for device in gmid.DEVICES if device.key == point.device)
        assert point.length_um not in lengths
        assert round(point.vgs / gmid.VGS.step, 6) % 1 == 0.5
        assert round(point.vds / 0.1, 6) % 1 != 0
        assert round(point.vsb / 0.1, 6) % 1 != 0


BROKEN = {
    "missing tolerance": ("[[point]]\ndevice='nch'\n", "no \\[tolerance\\]"),
    "missing limit": ("[tolerance]\nid_pct=1\ngm_pct=1\n", "tolerance.cgg_pct"),
    "text limit": ("[tolerance]\nid_pct='1'\ngm_pct=1\ncgg_pct=2\n", "must be a number"),
    "no points": ("[tolerance]\nid_pct=1\ngm_pct=1\ncgg_pct=2\n", "no \\[\\[point\\]\\]"),
    "missing field": ("[tolerance]\nid_pct=1\ngm_pct=1\ncgg_pct=2\n[[point]]\ndevice='nch'\nregion='weak'\n",
                      "needs exactly the fields"),
    "unknown device": ("[tolerance]\nid_pct=1\ngm_pct=1\ncgg_pct=2\n[[point]]\ndevice='nokit'\nregion='weak'\n"
                       "length_um=1.25\nvgs=0.5\nvds=1.25\nvsb=0.25\n", "unknown device"),
    "garbled": ("[tolerance\nid_pct=", "not valid TOML"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_case_file_fails(tmp_path, name):
    text, message = BROKEN[name]
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        load_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(CheckError, match="No such file"):
        load_cases(tmp_path / "absent.toml")


# region labels against gm/ID at tt

@pytest.fixture(scope="module")
def tt_table():
    table = lookup.load(ROOT / "build" / "gmid" / "tt.npz")
    assert table.name == "tt"
    assert table["nch"].temp_c == table["pch"].temp_c == 27.0
    return table


def case_text():
    return (ROOT / CASES).read_text()


def relabelled(tmp_path, old, new):
    """The committed case file with one point's lines changed."""
    text = case_text()
    assert text.count(old) == 1
    path = tmp_path / "cases.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("index", range(len(load_cases(CASES)[1])), ids=lambda index: f"point{index + 1}")
def test_each_committed_point_lies_in_its_band_at_tt(tt_table, index):
    _, points = load_cases(CASES)
    check_regions(tt_table, [points[index]])


@pytest.mark.parametrize("region, gm_id, inside", [
    ("weak", 24.001, True), ("weak", 23.999, False), ("weak", 24.0, True),
    ("moderate", 9.999, False), ("moderate", 10.001, True), ("moderate", 10.0, True),
    ("moderate", 15.999, True), ("moderate", 16.001, False), ("moderate", 16.0, True),
    ("strong", 3.999, True), ("strong", 4.001, False), ("strong", 4.0, True),
    ("strong", 0.0, False), ("strong", -1.0, False),
])
def test_band_edges(region, gm_id, inside):
    assert in_band(region, gm_id) is inside


@pytest.mark.parametrize("gm_id", [float("nan"), float("inf"), "20", None])
def test_garbled_gm_id_fails(gm_id):
    with pytest.raises(CheckError, match="not a finite number"):
        in_band("weak", gm_id)


def test_unknown_region_label_fails():
    with pytest.raises(CheckError, match="unknown region 'medium'"):
        in_band("medium", 12.0)


# point 3: nch at L = 0.625 um, VGS = 0.715 V, gm/ID near 15.9 at tt
POINT_3 = 'region = "moderate"\nlength_um = 0.625\n'


def test_unknown_region_label_in_a_case_file_fails(tmp_path):
    cases = relabelled(tmp_path, POINT_3, POINT_3.replace("moderate", "medium"))
    with pytest.raises(CheckError, match="point 3: unknown region 'medium'"):
        load_cases(cases)


def test_a_point_outside_its_band_is_named(tt_table):
    _, points = load_cases(CASES)
    points[2] = replace(points[2], region="strong")
    with pytest.raises(CheckError, match=r"point 3 \(nch strong, L = 0.625 um.*outside 4 /V or less"):
        check_regions(tt_table, points)


def test_run_at_tt_stops_on_a_label_before_any_simulation(tmp_path):
    cases = relabelled(tmp_path, POINT_3, POINT_3.replace("moderate", "weak"))
    with pytest.raises(CheckError, match=r"point 3 \(nch weak.*outside 24 /V or more"):
        opcheck.run(ROOT / "build" / "gmid" / "tt.npz", cases, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def one_point(tmp_path, region="weak"):
    """The committed case file's tolerances with point 3 alone, under the given label."""
    text = case_text()
    head = text[:text.index("[[point]]")]
    point = (f'[[point]]\ndevice = "nch"\nregion = "{region}"\nlength_um = 0.625\nvgs = 0.715\nvds = 0.55\n'
             'vsb = 0.05\n')
    cases = tmp_path / "cases.toml"
    cases.write_text(head + point)
    return cases


def test_run_at_another_corner_leaves_the_labels_alone(tmp_path):
    rows = opcheck.run(ROOT / "build" / "gmid" / "ss.npz", one_point(tmp_path), tmp_path / "runs")
    assert [row.quantity for row in rows] == ["ID", "GM", "CGG"]


# direct operating points at the table's own temperature

@pytest.mark.parametrize("temp_c", [0.0, 60.0])
def test_direct_deck_carries_its_temperature(tmp_path, temp_c):
    opcheck.direct(POINT, "tt", temp_c, tmp_path / "run")
    deck = (tmp_path / "run" / gmid.DECK).read_text().splitlines()
    assert [line for line in deck if line.startswith(".temp")] == [f".temp {temp_c:g}"]


# Point 3 is labelled strong, which it is at no temperature, so these runs also show that the
# labels are left alone at tt away from 27 C.
@pytest.mark.parametrize("name, temp_c", [("tt-0C", 0.0), ("tt-60C", 60.0)])
def test_run_at_the_temperature_of_its_table(tmp_path, name, temp_c):
    rows = opcheck.run(ROOT / "build" / "gmid" / f"{name}.npz", one_point(tmp_path, "strong"), tmp_path / "runs")
    assert [row.quantity for row in rows] == ["ID", "GM", "CGG"]
    deck = (tmp_path / "runs" / "point1" / gmid.DECK).read_text().splitlines()
    assert f".temp {temp_c:g}" in deck


def test_table_at_a_temperature_off_the_list_fails_before_any_run(tt_table, tmp_path, monkeypatch):
    devices = {name: copy.copy(device) for name, device in tt_table.devices.items()}
    for device in devices.values():
        device.temp_c = 25.0
    stamped = lookup.Corner(tt_table.path, "tt", tt_table.noise_hz, devices)
    monkeypatch.setattr(opcheck.lookup, "load", lambda path: stamped)
    with pytest.raises(GmidError, match=r"25.0 C is not a table temperature"):
        opcheck.run("tt-25C.npz", one_point(tmp_path), tmp_path / "runs")
    assert not (tmp_path / "runs").exists()
