"""The gm/ID table check: its judging, its worst pick and its case file."""

import pytest

from mictra.opcheck import CheckError, Point, Row, load_cases, worst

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
    from mictra import gmid

    _, points = load_cases(CASES)
    for point in points:
        lengths = next(device.lengths_um for device in gmid.DEVICES if device.key == point.device)
        assert point.length_um not in lengths
        assert round(point.vgs / 0.01, 6) % 1 != 0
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
