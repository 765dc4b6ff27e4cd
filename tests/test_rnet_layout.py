"""Resistor row layout: segment order read back from the GDS, pins on the edges, free lanes, the ring."""

import json

import klayout.db as db
import pytest

from layout_checks import (SIZES, add_box, cut, draw_all, drawn, edited_copy, extract,
                           fitting_lanes, free_lanes, pin_faults, read, refused, region, relabel, ring_faults)

SPEC = SIZES["rf100k"]
EDGES = {"bottom": {"vin", "bias", "first_b"}, "top": {"vin", "fb", "comp"}}
BAD_SIZES = {
    "no segments": (lambda data: data["passives"]["rz"].pop("segments"), "rz: segments must be a whole number"),
    "length as text": (lambda data: data["passives"]["rz"].update(l_um="38u"),
                       "rz: l must be a positive number, not '38u'"),
}


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    """The row drawn from the sizing output, from each bad one, and from none."""
    folder = tmp_path_factory.mktemp("rnet")
    cases = {case: edit for case, (edit, _) in BAD_SIZES.items()}
    return draw_all("tia_rnet", {"good": SPEC, "absent": folder / "absent.json", **cases}, folder)


@pytest.fixture(scope="module")
def rnet_gds(draws):
    return drawn(draws["good"])


def segment_order(path):
    """Segments from left to right as D (both ends on vss), R (vin to fb), B (bias to vss), Z (first_b to comp)."""
    layout, top, netlist, layers = extract(path)

    # each body's two heads, probed on the poly just beyond its ends
    bodies = sorted(region(layout, top, "PolyRes").each(), key=lambda polygon: polygon.bbox().left)
    if not bodies:
        raise AssertionError("no rppd body in the layout")
    ends = []
    for body in bodies:
        box = body.bbox().to_dtype(layout.dbu)
        heads = [netlist.probe_net(layers["GatPoly"], db.DPoint(box.center().x, y))
                 for y in (box.bottom - 0.1, box.top + 0.1)]
        if None in heads:
            raise AssertionError(f"body at x = {box.left} has a head on no net")
        ends.append({head.expanded_name() for head in heads})

    # follow each chain from its first port to its last
    letters = ["D" if names == {"vss"} else None for names in ends]
    for letter, first, last in (("R", "vin", "fb"), ("B", "bias", "vss"), ("Z", "first_b", "comp")):
        node = first
        while node != last:
            steps = [index for index, names in enumerate(ends) if letters[index] is None and node in names]
            if len(steps) != 1:
                raise AssertionError(f"chain {letter} from {first} meets {len(steps)} segments at {node}")
            letters[steps[0]] = letter
            others = ends[steps[0]] - {node}
            node = others.pop() if others else node
    if None in letters:
        loose = [index for index, letter in enumerate(letters) if letter is None]
        raise AssertionError(f"segments {loose} are on no chain")
    return "".join(letters), [body.bbox().to_dtype(layout.dbu) for body in bodies]


# segment order and sizes
def test_segments_read_in_drawn_order(rnet_gds):
    data = json.loads(SPEC.read_text())
    rz = data["passives"]["rz"]
    order, boxes = segment_order(rnet_gds)
    assert order == "D" + data["size"]["rnet"]["order"] + "D" + "Z" * rz["segments"]
    for box, letter in zip(boxes, order):
        if letter == "Z":
            assert (box.width(), box.height()) == pytest.approx((rz["w_um"], rz["l_um"]))


def test_swapped_labels_break_the_chains(rnet_gds, tmp_path):
    swap = relabel({"bias": "first_b", "first_b": "bias"})
    with pytest.raises(AssertionError, match="chain"):
        segment_order(edited_copy(rnet_gds, tmp_path / "swapped.gds", swap))


# pins and lanes
def test_pins_on_their_edges(rnet_gds):
    assert pin_faults(rnet_gds, EDGES) == []


def test_pin_check_sees_a_short_stub(rnet_gds, tmp_path):
    faulty = edited_copy(rnet_gds, tmp_path / "cut.gds", cut(["Metal3"], "bottom", 0.0, 0.8))
    assert any("does not reach" in fault for fault in pin_faults(faulty, EDGES))


def test_two_free_lanes_in_each_half(rnet_gds):
    lanes = fitting_lanes(rnet_gds)
    assert lanes["left"] >= 2 and lanes["right"] >= 2, lanes


def test_lane_count_sees_metal3_across_a_half(rnet_gds, tmp_path):
    layout, top = read(rnet_gds)
    half = top.dbbox().width() / 2
    covered = edited_copy(rnet_gds, tmp_path / "covered.gds", add_box("Metal3", 0.0, 0.0, half, 0.4))
    assert free_lanes(covered)["left"] == []


# ring
def test_metal1_inside_ring(rnet_gds):
    assert ring_faults(rnet_gds, "vss") == []


def test_ring_check_sees_metal1_outside(rnet_gds, tmp_path):
    faulty = edited_copy(rnet_gds, tmp_path / "outside.gds", add_box("Metal1", 0.0, 0.0, 1.0, 1.0))
    assert ring_faults(faulty, "vss") != []


# sizing output
@pytest.mark.parametrize("case", sorted(BAD_SIZES))
def test_bad_sizing_output_fails(draws, case):
    assert refused(draws[case], BAD_SIZES[case][1]) == []


def test_missing_sizing_output_fails(draws):
    assert refused(draws["absent"], "absent.json: No such file") == []
