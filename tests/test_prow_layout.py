"""PMOS row layout: device order read back from the GDS, edge pins, free Metal3 lanes and the ring."""

import klayout.db as db
import pytest

from layout_checks import (LAYERS, SIZES, add_box, cut, draw_all, drawn, edited_copy, free_lanes,
                           garbled_sizing, mos_fingers, pin_faults, refused, region, relabel, ring_faults)

ROW = ["dummy", "bias_diode", "bias_mirror", "bias_mirror", "bias_diode", "tail", "load",
       "start_pull_a", "start_pull_b", "dummy"]
EDGES = {"top": {"pbias", "nbias", "out", "kick", "vss"}, "bottom": {"tail"}}
PBIAS_GATES = {"pbias": "bias_diode", "nbias": "bias_mirror", "tail": "tail", "out": "load"}


def narrow_load(length):
    def edit(data):
        data["devices"]["load"].update(ng=1, l_um=length)
    return edit


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every drawing of this file, three at a time: the two chips, one chip again, and each faulty sizing."""
    folder = tmp_path_factory.mktemp("prow")
    specs = dict(SIZES)
    specs["again"] = specs["rf100k"]
    specs["no_ng"] = lambda data: data["devices"]["tail"].pop("ng")
    specs["wide"] = lambda data: data["devices"]["load"].update(w_um="wide")
    specs["odd"] = lambda data: data["devices"]["bias_pmos"].update(units=1, ng=1)
    specs["short"] = lambda data: data["devices"]["load"].update(l_um=0.395)
    # the out stub sits at the load's middle, 2 um from kick only for a channel of 1.02 um or more
    specs["close"] = narrow_load(1.0)
    specs["apart"] = narrow_load(1.02)
    specs["absent"] = folder / "absent.json"
    specs["garbled"] = garbled_sizing(folder, "garbled", 2000)
    return draw_all("tia_prow", specs, folder)


@pytest.fixture(scope="module", params=["rf100k", "rf47k"])
def prow_gds(runs, request):
    return drawn(runs[request.param])


# device order from the drawn layers
def role_of(gate, ends):
    if gate == "vdd" and ends == {"vdd"}:
        return "dummy"
    if gate == "pbias" and len(ends) == 2 and "vdd" in ends:
        return PBIAS_GATES.get(next(iter(ends - {"vdd"})))
    if gate == "vss" and ends == {"kick", ""}:
        return "start_pull_a"
    if gate == "vss" and ends == {"", "vdd"}:
        return "start_pull_b"
    return None


def device_roles(path):
    """Roles of the row's devices from left to right, from PMOS fingers extracted off the drawn layers.

    Fingers make one device where one poly shape joins them and they have the same role, because
    the two pull-ups share a poly bridge but no role, and neighbouring bias units share a role
    but no poly.
    """
    layout, top, fingers = mos_fingers(path, "p")
    bars = list(region(layout, top, "GatPoly").merged().each())
    devices = {}
    for gate, ends, place in fingers:
        role = role_of(gate, set(ends))
        if role is None:
            raise ValueError(f"finger at ({place.x:.3f}, {place.y:.3f}) um has gate '{gate}' "
                             f"and ends {sorted(ends)}, which make no device of the row")
        point = db.Point(round(place.x / layout.dbu), round(place.y / layout.dbu))
        bar = next(index for index, polygon in enumerate(bars) if polygon.inside(point))
        devices.setdefault((bar, role), []).append(place.x)
    if not devices:
        raise ValueError(f"layout {path} holds no transistor")
    return [role for (_, role), places in sorted(devices.items(), key=lambda item: min(item[1]))]


# device order
def test_row_reads_back_in_order(prow_gds):
    assert device_roles(prow_gds) == ROW


def test_swapped_drain_labels_swap_tail_and_load(prow_gds, tmp_path):
    swapped = edited_copy(prow_gds, tmp_path / "swapped.gds", relabel({"tail": "out", "out": "tail"}))
    roles = device_roles(swapped)
    assert roles[5:7] == ["load", "tail"]


def test_unknown_gate_net_fails(prow_gds, tmp_path):
    unknown = edited_copy(prow_gds, tmp_path / "unknown.gds", relabel({"vss": "gnd"}))
    with pytest.raises(ValueError, match="gate 'gnd'"):
        device_roles(unknown)


# pins, lanes and ring
def test_pins_on_their_edges(prow_gds):
    assert pin_faults(prow_gds, EDGES) == []


def test_pin_check_sees_a_short_stub(prow_gds, tmp_path):
    faulty = edited_copy(prow_gds, tmp_path / "short.gds", cut(["Metal3", "Metal3.pin"], "bottom", 0.0, 0.9))
    faults = pin_faults(faulty, EDGES)
    assert any("tail" in fault for fault in faults)


def test_lanes_free_in_each_half(prow_gds):
    lanes = free_lanes(prow_gds)
    left, right = len(lanes["left"]), len(lanes["right"])
    assert left >= 2 and right >= 2 and left + right >= 4


def test_lane_check_sees_metal3_across(prow_gds, tmp_path):
    def crossings(layout, top):
        width = top.dbbox().width()
        for place in range(1, 40):
            x = top.dbbox().left + width * place / 40
            top.shapes(layout.layer(*LAYERS["Metal3"])).insert(db.DBox(x, top.dbbox().bottom, x + 0.2, top.dbbox().top))
    faulty = edited_copy(prow_gds, tmp_path / "blocked.gds", crossings)
    assert free_lanes(faulty) == {"left": [], "right": []}


def test_metal1_inside_ring(prow_gds):
    assert ring_faults(prow_gds, "vdd") == []


def test_ring_check_sees_crossing_metal1(prow_gds, tmp_path):
    faulty = edited_copy(prow_gds, tmp_path / "crossing.gds", add_box("Metal1", 0.0, 5.0, 6.0, 5.3))
    assert any("Metal1" in fault for fault in ring_faults(faulty, "vdd"))


def test_same_sizing_same_bytes(runs):
    assert drawn(runs["rf100k"]).read_bytes() == drawn(runs["again"]).read_bytes()


# sizing output
@pytest.mark.parametrize("case, message", [
    ("no_ng", "device tail: ng must be a whole number"),
    ("wide", "device load: w must be a positive number, not 'wide'"),
    ("odd", "field 'devices.bias_pmos.units' = 1 is odd"),
    ("short", "field 'devices.load.l_um' = 0.395 is under 0.4 um"),
    ("close", "closer than 2.0 um"),
    ("absent", "absent.json: No such file"),
    ("garbled", "garbled.json is not valid JSON"),
])
def test_bad_sizing_fails_naming_it(runs, case, message):
    assert refused(runs[case], message) == []


def test_stubs_2um_apart_draw(runs):
    assert pin_faults(drawn(runs["apart"]), EDGES) == []
