"""Capacitor row layout: plates read back from the GDS, pins on the bottom edge, free lanes, vin shielded."""

import json

import klayout.db as db
import pytest

from layout_checks import (ROOT, SIZES, cut, draw_all, drawn, edited_copy, edited_sizing, extract, fitting,
                           fitting_lanes, pin_faults, read, refused, region, relabel)
from mictra.record import RecordError

SPEC = SIZES["rf100k"]
EDGES = {"bottom": {"comp", "out", "vin", "fb"}}
BAD_SIZES = {
    "no width": (lambda data: data["passives"]["cf"].pop("w_um"), "cf: w must be a positive number, not None"),
    "too long": (lambda data: data["passives"]["cc"].update(l_um=80.0), "field 'passives.cc.l_um' = 80.0 lies outside"),
}


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    """The row drawn from the sizing output and from each bad one."""
    cases = {case: edit for case, (edit, _) in BAD_SIZES.items()}
    return draw_all("tia_caps", {"good": SPEC, **cases}, tmp_path_factory.mktemp("caps"))


@pytest.fixture(scope="module")
def caps_gds(draws):
    return drawn(draws["good"])


def plates(path):
    """Each MIM from left to right as (top plate's net, bottom plate's net, MIM box)."""
    layout, top, netlist, layers = extract(path)
    found = []
    for mim in sorted(region(layout, top, "MIM").merged().each(), key=lambda polygon: polygon.bbox().left):
        box = mim.bbox().to_dtype(layout.dbu)
        nets = [netlist.probe_net(layers[name], box.center()) for name in ("TopMetal1", "Metal5")]
        if None in nets:
            raise AssertionError(f"MIM at x = {box.left} has a plate on no net")
        found.append((nets[0].expanded_name(), nets[1].expanded_name(), box))
    return found


# plates
def test_plates_on_their_nets_cf_then_cc(caps_gds):
    passives = json.loads(SPEC.read_text())["passives"]
    found = plates(caps_gds)
    assert [(top, bottom) for top, bottom, _ in found] == [("vin", "fb"), ("comp", "out")]
    for (_, _, box), name in zip(found, ("cf", "cc")):
        assert (box.width(), box.height()) == pytest.approx((passives[name]["w_um"], passives[name]["l_um"]))


def test_plate_check_sees_swapped_labels(caps_gds, tmp_path):
    swap = relabel({"comp": "out", "out": "comp"})
    found = plates(edited_copy(caps_gds, tmp_path / "swapped.gds", swap))
    assert found[1][:2] == ("out", "comp")


def test_vin_plate_shielded_from_comp(caps_gds):
    layout, top, netlist, layers = extract(caps_gds)
    (_, _, cf), (_, _, cc) = plates(caps_gds)
    between = db.DBox(cf.right, cf.bottom, cc.left, cf.top).to_itype(layout.dbu)
    shield = region(layout, top, "TopMetal1").merged() & db.Region(between)
    assert shield.count() == 1
    box = shield.bbox().to_dtype(layout.dbu)
    assert box.height() == pytest.approx(cf.height())
    assert netlist.probe_net(layers["TopMetal1"], box.center()).expanded_name() == "fb"


# pins and lanes
def test_pins_on_bottom_edge(caps_gds):
    assert pin_faults(caps_gds, EDGES) == []


def test_pin_check_sees_a_short_stub(caps_gds, tmp_path):
    faulty = edited_copy(caps_gds, tmp_path / "cut.gds", cut(["Metal3"], "bottom", 0.0, 0.8))
    assert any("does not reach" in fault for fault in pin_faults(faulty, EDGES))


def test_two_free_lanes_in_each_half(caps_gds):
    lanes = fitting_lanes(caps_gds)
    assert lanes["left"] >= 2 and lanes["right"] >= 2, lanes


@pytest.mark.parametrize("stretches, count", [
    ([(0.0, 3.995)], 1), ([(0.0, 4.0)], 2), ([(6.0, 8.0), (0.0, 1.995)], 1), ([], 0)])
def test_lanes_that_fit_in_a_stretch(stretches, count):
    assert fitting(stretches) == count


def test_no_lower_metal(caps_gds):
    layout, top = read(caps_gds)
    assert region(layout, top, "Metal1").is_empty() and region(layout, top, "Metal2").is_empty()


# sizing output
@pytest.mark.parametrize("side, message", [
    (5.0, None), (4.995, "= 4.995 lies outside 5.0 to 75.0"),
    (75.0, None), (75.005, "= 75.005 lies outside 5.0 to 75.0")])
def test_plate_side_limits(tmp_path, monkeypatch, side, message):
    monkeypatch.syspath_prepend(str(ROOT / "layout"))
    from common import Sizing
    reader = Sizing(edited_sizing(tmp_path, "tia", lambda data: data["passives"]["cc"].update(l_um=side)))
    if message is None:
        assert reader.passive("cc", l_um=(5.0, 75.0))["l_um"] == side
    else:
        with pytest.raises(RecordError, match=f"field 'passives.cc.l_um' {message}"):
            reader.passive("cc", l_um=(5.0, 75.0))


@pytest.mark.parametrize("case", sorted(BAD_SIZES))
def test_bad_sizing_output_fails(draws, case):
    assert refused(draws[case], BAD_SIZES[case][1]) == []
