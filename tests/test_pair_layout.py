"""Input pair layout: device order read back from the GDS, pins on the top edge, free lanes, the ring."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from layout_checks import (LAYERS, SIZES, draw_all, drawn, edited_copy, free_lanes, garbled_sizing, labels, pin_faults,
                           read, refused, region, relabel, ring_faults, run_klayout)
from mictra.readback import ReadbackError, device_order

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"spec": ROOT / "specs" / "rf100k.toml", "sizes": SIZES["rf100k"]}
EDGES = {"top": {"gate_a", "gate_b", "drain_a", "drain_b", "tail"}}
MIRRORED = [("drain_a", "drain_b"), ("gate_a", "gate_b")]


# the generator refuses a bad sizing output
def drop_fingers(data):
    del data["size"]["pair"]["fingers"]


def length_as_text(data):
    data["size"]["pair"]["length_um"] = "1u"


def narrow_fingers(data):
    data["size"]["pair"].update(width_um=4.0, fingers=2)


BAD_SIZES = {
    "missing": (None, "No such file or directory"),
    "garbled": (None, "is not valid JSON"),
    "no fingers": (drop_fingers, "missing field 'size.pair.fingers'"),
    "length as text": (length_as_text, "field 'size.pair.length_um' must be float"),
    "narrow fingers": (narrow_fingers, "field 'size.pair.fingers': finger width 1 um"),
}


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    """The pair drawn from the spec file and the sizing output, and from each bad sizing output."""
    folder = tmp_path_factory.mktemp("pair")
    specs = dict(SOURCES, missing=folder / "absent.json", garbled=garbled_sizing(folder, "garbled", 200))
    specs.update({case: edit for case, (edit, _) in BAD_SIZES.items() if edit})
    return draw_all("tia_pair", specs, folder)


@pytest.fixture(scope="module", params=sorted(SOURCES))
def pair_gds(request, draws):
    return drawn(draws[request.param])


def row_centre(layout, top):
    """Middle of the transistor gates along the row, in database units."""
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    box = gates.bbox()
    return (box.left + box.right) / 2


def mirror_faults(path):
    layout, top = read(path)
    centre = row_centre(layout, top)
    places = {name: position.x for name, position in labels(layout, top, "Metal3.pin")}
    faults = []
    for left, right in MIRRORED:
        if places[left] + places[right] != 2 * centre or places[left] >= centre:
            faults.append(f"{left} at {(places[left] - centre) * layout.dbu:+.3f} um and {right} at "
                          f"{(places[right] - centre) * layout.dbu:+.3f} um from the centre are not mirrored")
    if places["tail"] != centre:
        faults.append(f"tail at {(places['tail'] - centre) * layout.dbu:+.3f} um from the centre")
    return faults


def lane_count(path):
    return {half: len(found) for half, found in free_lanes(path).items()}


# device order
def test_pair_reads_dabbad(pair_gds):
    assert device_order(pair_gds) == "DABBAD"


def test_swapped_gate_labels_read_dbaabd(pair_gds, tmp_path):
    swapped = edited_copy(pair_gds, tmp_path / "swapped.gds", relabel({"gate_a": "gate_b", "gate_b": "gate_a"}))
    assert device_order(swapped) == "DBAABD"


def test_unknown_gate_label_fails(pair_gds, tmp_path):
    unknown = edited_copy(pair_gds, tmp_path / "unknown.gds", relabel({"gate_a": "gate_c"}))
    with pytest.raises(ReadbackError, match="gate_c"):
        device_order(unknown)


def test_layout_without_gates_fails(pair_gds, tmp_path):
    def drop_poly(layout, top):
        top.shapes(layout.layer(*LAYERS["GatPoly"])).clear()
    empty = edited_copy(pair_gds, tmp_path / "no_poly.gds", drop_poly)
    with pytest.raises(ReadbackError, match="no transistor"):
        device_order(empty)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ReadbackError, match="No such file"):
        device_order(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 16)
    with pytest.raises(ReadbackError, match="not a GDS"):
        device_order(garbled)


def test_truncated_gds_fails(pair_gds, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(pair_gds.read_bytes()[:3000])
    with pytest.raises(ReadbackError, match="can't be read"):
        device_order(truncated)


# pins, lanes and ring
def test_pins_leave_through_the_top_edge(pair_gds):
    assert pin_faults(pair_gds, EDGES) == []


def test_matched_pins_are_mirrored(pair_gds):
    assert mirror_faults(pair_gds) == []


def test_free_lanes_in_both_halves(pair_gds):
    lanes = lane_count(pair_gds)
    assert lanes["left"] >= 2 and lanes["right"] >= 2, lanes


def test_only_the_straps_over_the_row(pair_gds):
    layout, top = read(pair_gds)
    box = region(layout, top, "GatPoly").bbox()
    row = db.Region(box)
    assert (region(layout, top, "Metal3") & row).is_empty()
    straps = [polygon.bbox() for polygon in (region(layout, top, "Metal2") & row).merged().each()]
    assert len(straps) == 3
    assert all((strap.left, strap.right) == (box.left, box.right) for strap in straps)


def test_metal1_inside_the_ring(pair_gds):
    assert ring_faults(pair_gds, "vdd") == []


# the checks above see a fault
def test_pin_check_sees_a_label_off_the_edge(pair_gds, tmp_path):
    def move_label(layout, top):
        for shape in top.shapes(layout.layer(*LAYERS["Metal3.pin"])).each():
            if shape.is_text() and shape.text_string == "tail":
                shape.text_dtrans = db.DTrans(db.DVector(10.0, 5.0))
    faulty = edited_copy(pair_gds, tmp_path / "label_inside.gds", move_label)
    assert any("tail" in fault for fault in pin_faults(faulty, EDGES))


def test_pin_check_sees_a_stub_short_of_the_edge(pair_gds, tmp_path):
    def cut_stubs(layout, top):
        frame = top.dbbox()
        for name in ("Metal3", "Metal3.pin"):
            for shape in top.shapes(layout.layer(*LAYERS[name])).each():
                if shape.is_box() and shape.dbox.top == frame.top:
                    shape.dbox = shape.dbox.enlarged(0, -0.05).moved(0, -0.05)
        # Metal1 keeps the cell's top edge where it was
        marker = db.DBox(frame.left, frame.top - 0.4, frame.left + 1, frame.top)
        top.shapes(layout.layer(*LAYERS["Metal1"])).insert(marker)
    faulty = edited_copy(pair_gds, tmp_path / "short.gds", cut_stubs)
    assert any("does not reach the top edge" in fault for fault in pin_faults(faulty, EDGES))


def test_mirror_check_sees_one_grid_step(pair_gds, tmp_path):
    def shift(layout, top):
        for name in ("Metal3", "Metal3.pin"):
            shapes = top.shapes(layout.layer(*LAYERS[name]))
            for shape in list(shapes.each()):
                if shape.dbbox().center().x > top.dbbox().center().x + 3.0:
                    shape.transform(db.DTrans(db.DVector(0.005, 0)))
    faulty = edited_copy(pair_gds, tmp_path / "shifted.gds", shift)
    assert any("drain_a" in fault and "not mirrored" in fault for fault in mirror_faults(faulty))
    assert pin_faults(faulty, EDGES) == []


def test_lane_count_sees_a_metal3_bar(pair_gds, tmp_path):
    def bar(layout, top):
        frame = top.dbbox()
        top.shapes(layout.layer(*LAYERS["Metal3"])).insert(
            db.DBox(frame.left, frame.bottom, frame.center().x - 6.0, frame.bottom + 0.4))
    faulty = edited_copy(pair_gds, tmp_path / "bar.gds", bar)
    assert lane_count(faulty)["left"] == 1
    assert any("no pin's stub" in fault for fault in pin_faults(faulty, EDGES))


def test_ring_check_sees_metal1_outside(pair_gds, tmp_path):
    def crossing(layout, top):
        box = top.dbbox()
        top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(box.left, 5.0, box.left + 6.0, 5.3))
    faulty = edited_copy(pair_gds, tmp_path / "crossing.gds", crossing)
    assert any("outside the ring" in fault for fault in ring_faults(faulty, "vdd"))


# the generator refuses a bad sizing output
@pytest.mark.parametrize("case", sorted(BAD_SIZES))
def test_bad_sizes_fail_naming_the_field(draws, case):
    assert refused(draws[case], BAD_SIZES[case][1]) == []


# the guard ring's height, for both tap kinds: a side bar 21.775 um long puts its end contacts
# 0.095 um from its ends and 0.175 um from the corner bars', one 21.78 um long 0.1 and 0.18 um
RINGS = """
import json
import sys
from pathlib import Path

sys.path.insert(0, layout)
from common import Drawing

drawing = Drawing("rings")
found = {}
for kind in ("ntap1", "ptap1"):
    found[kind] = {f"from {least}": drawing.ring_height(kind, least) for least in (23.72, 23.7771, 23.78)}
    for height in (23.775, 23.78):
        try:
            drawing.tap_ring(kind, 0.0, 0.0, 10.0, height)
            found[kind][f"ring {height}"] = ""
        except RuntimeError as error:
            found[kind][f"ring {height}"] = str(error)
Path(out).write_text(json.dumps(found))
"""


@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    script = folder / "rings.py"
    script.write_text(RINGS)
    out = folder / "rings.json"
    code, output = run_klayout(script, folder, layout=ROOT / "layout", out=out)
    assert code == 0, output
    return json.loads(out.read_text())


@pytest.mark.parametrize("kind", ["ntap1", "ptap1"])
def test_ring_height_clears_the_corner_contacts(rings, kind):
    assert rings[kind]["from 23.72"] == pytest.approx(23.78)
    assert rings[kind]["from 23.7771"] == pytest.approx(23.78)
    assert rings[kind]["from 23.78"] == pytest.approx(23.78)


@pytest.mark.parametrize("kind", ["ntap1", "ptap1"])
def test_ring_too_close_to_its_corner_contacts_is_refused(rings, kind):
    assert "contacts lie 0.175 um from the corner bars', under the 0.18 um of Cnt.b" in rings[kind]["ring 23.775"]
    assert rings[kind]["ring 23.78"] == ""


@pytest.mark.parametrize("second, left", [(7.82, 2), (7.815, 1)])
def test_lane_count_at_its_width(tmp_path, second, left):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lanes")
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 20, 1))
    for x in (5.0, second):
        top.shapes(layout.layer(*LAYERS["Metal3"])).insert(db.DBox(x, 0, x + 0.4, 1))
    path = tmp_path / "lanes.gds"
    layout.write(str(path))
    assert lane_count(path) == {"left": left, "right": 1}
