"""NMOS row layout: device order and turn read back from the GDS, edge pins, free Metal3 lanes and the ring."""

import runpy
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout_checks import (LAYERS, SIZES, add_box, cut, draw_all, drawn, edited_copy, edited_sizing, free_lanes,
                           garbled_sizing, labels, lanes, mos_fingers, pin_faults, pin_places, read, refused, region,
                           relabel, ring_faults)
from mictra.record import RecordError

ROOT = Path(__file__).resolve().parent.parent
SPEC = SIZES["rf100k"]
GENERATOR = ROOT / "layout" / "tia_nrow.py"
EDGES = {"bottom": {"first_a", "first_b", "pbias", "nbias", "out", "kick", "vss"},
         "top": {"source_k", "first_b", "out"}}
# the row's upper line from left to right, then the start-up devices under the bias group
ORDER = [["dummy", "mirror_a", "mirror_b", "mirror_b", "mirror_a", "dummy", "second"]
         + ["bias_k"] * 4 + ["bias_unit"] + ["bias_k"] * 4,
         ["start_sense", "start_kick"]]
MIRROR_LENGTH = 20.0
LINE_SPREAD = 1.0   # tops of the active areas of one line lie within this of each other
ROLES = {("vss", ("vss",)): "dummy",
         ("first_a", ("first_a", "vss")): "mirror_a",
         ("first_a", ("first_b", "vss")): "mirror_b",
         ("first_b", ("out", "vss")): "second",
         ("nbias", ("nbias", "vss")): "bias_unit",
         ("nbias", ("pbias", "source_k")): "bias_k",
         ("nbias", ("kick", "vss")): "start_sense",
         ("kick", ("nbias", "pbias")): "start_kick"}


class RowError(ValueError):
    pass


def one_mirror_unit(data):
    data["devices"]["mirror"].update(units=1)


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    """The row drawn from the sizing output, and from one that klayout must refuse."""
    return draw_all("tia_nrow", {"good": SPEC, "one_unit": one_mirror_unit}, tmp_path_factory.mktemp("nrow"))


@pytest.fixture(scope="module")
def nrow_gds(draws):
    return drawn(draws["good"])


# device order from the drawn layers: gate poly over active, nets named by the pin labels; active
# areas whose tops lie within LINE_SPREAD form a line, and the lines go from the top down
def device_order(path):
    layout, top, fingers = mos_fingers(path, "n")
    gate = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    if gate.is_empty():
        raise RowError(f"layout {path} holds no transistor")
    actives = region(layout, top, "Activ").merged().interacting(gate)
    islands = [polygon.bbox() for polygon in actives.each()]
    found = {}
    for gate_net, ends, place in fingers:
        key = (gate_net or "?", tuple(sorted(name or "?" for name in ends)))
        if key not in ROLES:
            raise RowError(f"layout {path}: a transistor with gate {key[0]} and diffusions {' '.join(key[1])} "
                           "is no device of the row")
        point = db.Point(round(place.x / layout.dbu), round(place.y / layout.dbu))
        index = next(index for index, box in enumerate(islands) if box.contains(point))
        found.setdefault(index, set()).add(ROLES[key])
    if any(len(roles) > 1 for roles in found.values()):
        raise RowError(f"layout {path}: one active area holds transistors of several devices")
    lines = []
    for index in sorted(found, key=lambda index: -islands[index].top):
        if lines and islands[lines[-1][0]].top - islands[index].top <= LINE_SPREAD / layout.dbu:
            lines[-1].append(index)
        else:
            lines.append([index])
    lines = [sorted(line, key=lambda index: islands[index].left) for line in lines]
    return ([[found[index].pop() for index in line] for line in lines],
            [[islands[index] for index in line] for line in lines])


def mirror_gates(path):
    """Width and height in um of the gates of the mirror's units and dummies."""
    order, islands = device_order(path)
    layout, top = read(path)
    gates = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    boxes = [(gates & db.Region(box)).bbox() for role, box in zip(order[0], islands[0])
             if role.startswith("mirror") or role == "dummy"]
    return [(box.width() * layout.dbu, box.height() * layout.dbu) for box in boxes]


def not_turned(gates):
    """Gates whose length of MIRROR_LENGTH does not run up the row."""
    return [(width, height) for width, height in gates
            if not (height == pytest.approx(MIRROR_LENGTH) and width < height)]


# device order
def test_row_order_reads_back(nrow_gds):
    order, _ = device_order(nrow_gds)
    assert order == ORDER


def test_mirrored_layout_reads_reversed(nrow_gds, tmp_path):
    def flip(layout, top):
        top.transform(db.Trans(db.Trans.M90))
    flipped = edited_copy(nrow_gds, tmp_path / "flipped.gds", flip)
    assert device_order(flipped)[0] == [line[::-1] for line in ORDER]


def test_start_up_lies_under_bias_group(nrow_gds):
    order, islands = device_order(nrow_gds)
    bias = [box for role, box in zip(order[0], islands[0]) if role.startswith("bias")]
    for box in islands[1]:
        assert bias[0].left <= box.left and box.right <= bias[-1].right
        assert box.top < min(item.bottom for item in bias)


def test_mirror_units_are_turned(nrow_gds):
    gates = mirror_gates(nrow_gds)
    assert len(gates) == 6
    assert not_turned(gates) == []


def test_turn_check_sees_upright_gate():
    assert not_turned([(5.35, 20.0), (20.0, 5.35)]) == [(20.0, 5.35)]
    assert not_turned([(20.0, 5.35), (5.35, 20.0)]) == [(20.0, 5.35)]
    assert not_turned([(5.35, 19.99)]) == [(5.35, 19.99)]


def centroid_offset(first, second):
    """Distance in um between the area centroids of two lists of boxes in database units."""
    def centroid(boxes):
        area = sum(box.area() for box in boxes)
        return (sum(box.center().x * box.area() for box in boxes) / area,
                sum(box.center().y * box.area() for box in boxes) / area)
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5 * 0.001


def test_mirror_a_and_b_share_a_centroid(nrow_gds):
    order, islands = device_order(nrow_gds)
    units = {role: [box for name, box in zip(order[0], islands[0]) if name == role]
             for role in ("mirror_a", "mirror_b")}
    assert len(units["mirror_a"]) == len(units["mirror_b"]) == 2
    assert centroid_offset(units["mirror_a"], units["mirror_b"]) <= 0.005


def test_centroid_check_sees_shifted_unit():
    outer = [db.Box(0, 0, 5350, 20680), db.Box(18050, 0, 23400, 20680)]
    inner = [db.Box(6050, 0, 11400, 20680), db.Box(12000, 0, 17350, 20680)]
    assert centroid_offset(outer, inner) == pytest.approx(0.0)
    assert centroid_offset(outer, [inner[0], inner[1].moved(db.Vector(10, 0))]) == pytest.approx(0.005)
    assert centroid_offset([outer[0], outer[1].moved(db.Vector(0, 20))], inner) == pytest.approx(0.01)


def test_unknown_net_fails_readback(nrow_gds, tmp_path):
    renamed = edited_copy(nrow_gds, tmp_path / "renamed.gds", relabel({"first_a": "first_c"}))
    with pytest.raises(RowError, match="first_c"):
        device_order(renamed)


def test_first_a_and_first_b_leave_at_mirrored_places(nrow_gds):
    order, islands = device_order(nrow_gds)
    mirror = [box for role, box in zip(order[0], islands[0]) if role.startswith("mirror")]
    center = (mirror[0].left + mirror[-1].right) / 2 * 0.001
    seen = pin_places(nrow_gds)
    first_a, first_b = seen[("first_a", "bottom")][0], seen[("first_b", "bottom")][0]
    assert first_a < first_b
    assert first_a + first_b == pytest.approx(2 * center, abs=0.005)


# pins and lanes
def test_pins_on_their_edges(nrow_gds):
    assert pin_faults(nrow_gds, EDGES) == []


def test_pins_two_um_apart_pass_and_closer_fail(nrow_gds, tmp_path):
    def move(distance):
        def edit(layout, top):
            places = {name: position.x for name, position in labels(layout, top, "Metal3.pin")}
            step = places["kick"] + round(distance / layout.dbu) - places["vss"]
            for name in ("Metal3", "Metal3.pin"):
                for shape in list(top.shapes(layout.layer(*LAYERS[name])).each()):
                    box = shape.bbox()
                    if box.left <= places["vss"] <= box.right and box.top < top.bbox().center().y:
                        shape.transform(db.Trans(step, 0))
        return edit
    apart = edited_copy(nrow_gds, tmp_path / "apart.gds", move(2.0))
    close = edited_copy(nrow_gds, tmp_path / "close.gds", move(1.995))
    left = edited_copy(nrow_gds, tmp_path / "left.gds", move(-1.995))
    assert not any("apart" in fault for fault in pin_faults(apart, EDGES))
    assert any("bottom pins kick and vss lie 1.995 um apart" in fault for fault in pin_faults(close, EDGES))
    assert any("bottom pins vss and kick lie 1.995 um apart" in fault for fault in pin_faults(left, EDGES))


def test_pin_check_sees_short_stub(nrow_gds, tmp_path):
    short = edited_copy(nrow_gds, tmp_path / "short.gds", cut(["Metal3"], "top", 1.3, 1.5))
    faults = pin_faults(short, EDGES)
    assert any("stub of source_k lands on no via" in fault for fault in faults)


def test_four_free_lanes_two_a_half(nrow_gds):
    halves = free_lanes(nrow_gds)
    assert len(halves["left"]) >= 2 and len(halves["right"]) >= 2, halves


def test_lane_of_two_um_counts_and_narrower_does_not():
    # a lane keeps the Metal3 space of 0.21 um from the shapes on each side
    assert lanes([(0.0, 1.0), (3.42, 4.0)], 0.0, 4.0) == [(pytest.approx(1.21), pytest.approx(3.21))]
    assert lanes([(0.0, 1.0), (3.415, 4.0)], 0.0, 4.0) == []
    assert lanes([(3.415, 4.0), (0.0, 1.0)], 0.0, 10.0) == [(pytest.approx(4.21), 10.0)]


def test_lane_check_sees_blocked_half(nrow_gds, tmp_path):
    def block(layout, top):
        box = top.dbbox()
        metal3 = top.shapes(layout.layer(*LAYERS["Metal3"]))
        step = 2.0 - 0.2
        x = box.left
        while x < box.center().x:
            metal3.insert(db.DBox(x, box.bottom + 2, x + 0.4, box.top - 2))
            x += step
    blocked = edited_copy(nrow_gds, tmp_path / "blocked.gds", block)
    assert free_lanes(blocked)["left"] == []


# ring
def test_metal1_inside_ring(nrow_gds):
    assert ring_faults(nrow_gds, "vss") == []


def test_ring_check_sees_metal1_outside(nrow_gds, tmp_path):
    faulty = edited_copy(nrow_gds, tmp_path / "outside.gds", add_box("Metal1", 0.0, 0.0, 3.0, 0.3))
    assert any("outside the ring" in fault for fault in ring_faults(faulty, "vss"))


# sizing output
def run_in_python(monkeypatch, spec, out):
    """The generator in this process: a broken record stops it before its first PCell, and
    KLayout's start takes seconds."""
    monkeypatch.setattr(sys, "path", list(sys.path))
    runpy.run_path(str(GENERATOR), init_globals={"spec": str(spec), "out": str(out)}, run_name="__main__")


@pytest.mark.parametrize("edit, field", [
    (lambda data: data["devices"]["mirror"].pop("units"), "device mirror: units"),
    (lambda data: data["devices"]["mirror"].update(ng=4, w_um=10.0), "'devices.mirror.ng'"),
    (lambda data: data["devices"]["second"].update(w_um="wide"), "device second: w"),
    (lambda data: data["devices"]["bias_k"].update(w_um=data["devices"]["bias_k"]["w_um"] + 0.08),
     "'devices.bias_k'"),
    (lambda data: data["bias"].update(k=7), "'bias.k'"),
])
def test_broken_sizing_names_field(tmp_path, monkeypatch, edit, field):
    out = tmp_path / "tia_nrow.gds"
    with pytest.raises(RecordError, match=field):
        run_in_python(monkeypatch, edited_sizing(tmp_path, "tia", edit), out)
    assert not out.exists()


@pytest.fixture
def sizing(tmp_path, monkeypatch):
    """The generators' reader of a sizing output edited by edit(data)."""
    monkeypatch.syspath_prepend(str(ROOT / "layout"))
    from common import Sizing
    return lambda edit: Sizing(edited_sizing(tmp_path, "tia", edit))


@pytest.mark.parametrize("width, message", [
    (0.3, None), (0.295, "'devices.second.w_um': finger width 0.2950 um is under 0.3 um")])
def test_finger_width_limit(sizing, width, message):
    reader = sizing(lambda data: data["devices"]["second"].update(w_um=width))
    if message is None:
        assert reader.device("second", "sg13_hv_nmos")["finger_um"] == pytest.approx(0.3)
    else:
        with pytest.raises(RecordError, match=message):
            reader.device("second", "sg13_hv_nmos")


def test_device_of_another_model_fails(sizing):
    reader = sizing(lambda data: data["devices"]["second"].update(model="sg13_hv_pmos"))
    with pytest.raises(RecordError, match="'devices.second.model' = 'sg13_hv_pmos': this row draws sg13_hv_nmos only"):
        reader.device("second", "sg13_hv_nmos")


def test_garbled_sizing_fails(tmp_path, monkeypatch):
    with pytest.raises(RecordError, match="not valid JSON"):
        run_in_python(monkeypatch, garbled_sizing(tmp_path, "tia"), tmp_path / "tia_nrow.gds")


def test_broken_sizing_fails_in_klayout(draws):
    assert refused(draws["one_unit"], "'devices.mirror.units'") == []


def test_missing_sizing_fails(tmp_path, monkeypatch):
    out = tmp_path / "tia_nrow.gds"
    with pytest.raises(RecordError, match="absent.json"):
        run_in_python(monkeypatch, tmp_path / "absent.json", out)
    assert not out.exists()
