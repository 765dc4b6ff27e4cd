"""Channel router: rules, track assignment, doglegs, feedthroughs, via stacks and the drawn geometry."""

import json
import os
import random
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import router  # noqa: E402
from layout_checks import groups, joined, overlap, too_close  # noqa: E402
from router import (  # noqa: E402
    Row, RoutingError, KitRulesError, channel_spans, constrained_left_edge, free_lanes, left_edge,
    load_rules, route_channel, route_stack, via_stack)

# kit values from the rule tables of the kit's DRC documents, in nm and nm2
SPACE = {"Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210, "TopMetal1": 1640,
         "Via2": 220, "Via3": 220, "Via4": 220, "TopVia1": 420}
WIDTH = {"Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200, "TopMetal1": 1640}
AREA = {"Metal2": 144000, "Metal3": 144000, "Metal4": 144000, "Metal5": 144000}
CUT = {"Via2": 190, "Via3": 190, "Via4": 190, "TopVia1": 420}

# cut: (metal, side enclosure, endcap enclosure) below and above
ENCLOSURE = {
    "Via2": (("Metal2", 5, 50), ("Metal3", 5, 50)),
    "Via3": (("Metal3", 5, 50), ("Metal4", 5, 50)),
    "Via4": (("Metal4", 5, 50), ("Metal5", 5, 50)),
    "TopVia1": (("Metal5", 100, 100), ("TopMetal1", 420, 420)),
}

STUB = 1000


# geometry check of our own

def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result.merged()


def inside(box, metal):
    return (region([box]) - metal).is_empty()


def problems(shapes):
    """Every spacing, width, area, enclosure and connection fault in a list of shapes."""
    found = []
    by_layer = defaultdict(list)
    by_net = defaultdict(list)
    for layer, net, *box in shapes:
        assert all(value % 5 == 0 for value in box), f"{layer} {net} {box} is off the 5 nm grid"
        by_layer[layer].append((net, tuple(box)))
        by_net[(layer, net)].append(tuple(box))

    # spacing between nets, and between any two cuts
    for layer, items in by_layer.items():
        for index, (net, box) in enumerate(items):
            for other, second in items[index + 1:]:
                if (net != other or layer in CUT) and too_close(box, second, SPACE[layer]):
                    found.append(f"{layer}: {net} {box} and {other} {second} closer than {SPACE[layer]}")

    # within one net
    merged = {key: region(boxes) for key, boxes in by_net.items()}
    for (layer, net), metal in merged.items():
        if layer in CUT:
            for box in by_net[(layer, net)]:
                if (box[2] - box[0], box[3] - box[1]) != (CUT[layer], CUT[layer]):
                    found.append(f"{layer} {net} {box} is not {CUT[layer]} square")
            continue
        if not metal.width_check(WIDTH[layer]).is_empty():
            found.append(f"{layer} {net} narrower than {WIDTH[layer]}")
        if not metal.space_check(SPACE[layer]).is_empty():
            found.append(f"{layer} {net} has a notch or gap under {SPACE[layer]}")
        for polygon in metal.each():
            if layer in AREA and polygon.area() < AREA[layer]:
                found.append(f"{layer} {net} piece {polygon} under {AREA[layer]} nm2")

    # enclosure of every cut on both sides
    for cut, levels in ENCLOSURE.items():
        for net, box in by_layer.get(cut, []):
            for metal, side, endcap in levels:
                shape = merged.get((metal, net), db.Region())
                x1, y1, x2, y2 = box
                across = (x1 - endcap, y1 - side, x2 + endcap, y2 + side)
                along = (x1 - side, y1 - endcap, x2 + side, y2 + endcap)
                if not (inside(across, shape) or inside(along, shape)):
                    found.append(f"{cut} {net} {box} not enclosed by {metal}")

    # one piece per net
    lower = {cut: levels[0][0] for cut, levels in ENCLOSURE.items()}
    upper = {cut: levels[1][0] for cut, levels in ENCLOSURE.items()}
    nets = defaultdict(list)
    for layer, net, *box in shapes:
        nets[net].append((layer, tuple(box)))
    def linked(first, second):
        (layer, box), (other, other_box) = first, second
        same = layer == other and joined(box, other_box)
        stacked = (layer in CUT and other in (lower[layer], upper[layer])
                   or other in CUT and layer in (lower[other], upper[other])) and overlap(box, other_box)
        return same or stacked

    for net, items in nets.items():
        pieces = set(groups(items, linked))
        if len(pieces) != 1:
            found.append(f"net {net} is in {len(pieces)} pieces")
    return found


def channel_world(channel, left, right):
    """The channel's shapes with rows round it: a Metal3 stub at each pin and Metal2 up to each edge."""
    world = list(channel.shapes)
    for edge, net, x in channel.pins:
        if edge == "bottom":
            world.append(("Metal3", net, x - 100, -STUB, x + 100, 0))
        else:
            world.append(("Metal3", net, x - 100, channel.height, x + 100, channel.height + STUB))
    world.append(("Metal2", "row below", left, -400, right, 0))
    world.append(("Metal2", "row above", left, channel.height, right, channel.height + 400))
    return world


def assert_clean(shapes):
    found = problems(shapes)
    assert not found, "\n".join(found)


def planted(shapes, fault):
    """A copy of a clean channel's shapes with one fault drawn in."""
    shapes = list(shapes)
    via = next(shape for shape in shapes if shape[:2] == ("Via2", "a"))
    trunk_a = next(shape for shape in shapes if shape[:2] == ("Metal2", "a"))
    trunk_b = next(shape for shape in shapes if shape[:2] == ("Metal2", "b"))
    drop = next(shape for shape in shapes if shape[:2] == ("Metal3", "a"))
    if fault == "open":
        shapes.remove(via)
    elif fault == "space":
        shapes.remove(trunk_b)
        shapes.append(trunk_b[:3] + (trunk_a[3] - 300,) + trunk_b[4:5] + (trunk_a[3] - 100,))
    elif fault == "enclosure":
        shapes.remove(trunk_a)
        shapes.append(trunk_a[:4] + (trunk_a[4] - 45, trunk_a[5]))
    elif fault == "area":
        shapes.append(("Metal3", "c", 0, 3000, 200, 3200))
    elif fault == "notch":
        shapes.append(("Metal3", "a", drop[4] + 100, drop[3], drop[4] + 300, drop[5]))
    return shapes


def trunk_y(channel, net, part=0):
    return next(trunk.y for trunk in channel.trunks if trunk.net == net and trunk.part == part)


# finest dogleg split of our own: each net cut at every pin column

def finest_split_has_cycle(bottom, top):
    pins = [("top", net, x) for net, x in top] + [("bottom", net, x) for net, x in bottom]
    columns = defaultdict(set)
    counts = defaultdict(int)
    for _, net, x in pins:
        columns[net].add(x)
        counts[net] += 1
    parts = []
    for net, places in columns.items():
        if counts[net] < 2:
            continue
        places = sorted(places)
        pairs = list(zip(places, places[1:])) or [(places[0], places[0])]
        parts += [(net, low, high) for low, high in pairs]
    edges = set()
    for upper in parts:
        for lower in parts:
            if upper[0] == lower[0]:
                continue
            for edge, net, x in pins:
                if edge != "top" or net != upper[0] or not upper[1] <= x <= upper[2]:
                    continue
                for other_edge, other, place in pins:
                    if (other_edge == "bottom" and other == lower[0] and lower[1] <= place <= lower[2]
                            and abs(x - place) < 410):
                        edges.add((upper, lower))
    remaining = set(parts)
    while True:
        free = [part for part in remaining if not any(lower == part and upper in remaining for upper, lower in edges)]
        if not free:
            return bool(remaining)
        remaining -= set(free)


def random_channel(seed):
    rng = random.Random(seed)
    names = [f"n{index}" for index in range(6)]
    bottom = []
    top = []
    for column in range(1, 13):
        if rng.random() < 0.8:
            top.append((rng.choice(names), column * 1000))
        if rng.random() < 0.8:
            bottom.append((rng.choice(names), column * 1000 + rng.choice((0, 250))))
    return bottom, top


# left-edge packing in pin columns

def test_disjoint_spans_share_a_track():
    assert left_edge({"a": (0, 1), "b": (3, 4)}) == {"a": 0, "b": 0}


@pytest.mark.parametrize("spans", [{"a": (2, 7), "b": (3, 4)}, {"b": (3, 4), "a": (2, 7)}])
def test_overlapping_spans_in_either_order_take_two_tracks(spans):
    assignment = left_edge(spans)
    assert assignment["a"] != assignment["b"]
    assert sorted(assignment.values()) == [0, 1]


def test_spans_that_meet_at_a_column_do_not_share():
    assignment = left_edge({"a": (0, 3), "b": (3, 5)})
    assert assignment["a"] != assignment["b"]


def test_spans_one_column_apart_share():
    assert left_edge({"a": (0, 3), "b": (4, 5)}) == {"a": 0, "b": 0}


def test_backwards_span_fails():
    with pytest.raises(RoutingError):
        left_edge({"a": (4, 1)})


def test_channel_spans_keep_only_multi_pin_nets():
    assert channel_spans([("a", 0), ("a", 3), ("b", 1), ("c", 2)]) == {"a": (0, 3)}


def test_two_pins_in_one_column_fail():
    with pytest.raises(RoutingError):
        channel_spans([("a", 0), ("b", 0)])


# rules and layers

def test_rules_read_from_the_kit():
    expected = {
        "M2.a": 200, "M2.b": 210, "M2.d": 144000, "M2.e": 240, "M3.e": 240, "M3.a": 200, "M3.b": 210, "M3.c": 5, "M3.c1": 50,
        "M3.e_w": 390, "M3.e_cr": 1000, "M3.f": 600, "M3.f_w": 10000, "M3.f_cr": 10000,
        "M3.d": 144000, "M4.c1": 50, "M4.d": 144000, "M5.c1": 50, "M5.d": 144000,
        "V2.a": 190, "V2.b": 220, "V2.c": 5, "V2.c1": 50, "V3.a": 190, "V3.b": 220, "V3.b1": 290,
        "V3.c1": 50, "V4.a": 190, "V4.b": 220, "V4.c1": 50,
        "TV1.a": 420, "TV1.b": 420, "TV1.c": 100, "TV1.d": 420, "TM1.a": 1640, "TM1.b": 1640,
    }
    assert {name: router.RULES[name] for name in expected} == expected
    assert (router.TRACK_PITCH, router.DROP_PITCH, router.EDGE_MARGIN) == (500, 410, 575)


def test_layers_match_the_kit_map():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
    drawn = {}
    pins = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and not line.startswith("#"):
            name, purposes, number, datatype = fields
            if purposes.startswith("NET") or purposes == "VIA":
                drawn.setdefault(name, (int(number), int(datatype)))
            if purposes == "PIN,LEFPIN":
                pins[name] = (int(number), int(datatype))
    for name, layer in router.LAYERS.items():
        metal, _, pin = name.partition(".")
        assert layer == (pins[metal] if pin else drawn[metal]), name


@pytest.fixture
def kit_copy(tmp_path):
    folder = router.kit_drc_folder()
    for name in (router.RULE_DECK, router.EXTRA_RULES):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / name, tmp_path / name)
    return tmp_path


def test_missing_rule_file_fails_naming_it(kit_copy):
    (kit_copy / router.RULE_DECK).unlink()
    with pytest.raises(KitRulesError, match="sg13g2_tech_default.json is missing"):
        load_rules(kit_copy)


@pytest.mark.parametrize("key, name", [("Vn_c1", "V2.c1"), ("Mn_e_w", "M2.e_w"), ("Mn_f_cr", "M2.f_cr")])
def test_missing_rule_fails_naming_it(kit_copy, key, name):
    path = kit_copy / router.RULE_DECK
    table = json.loads(path.read_text())
    del table["drc_rules"][key]
    path.write_text(json.dumps(table))
    with pytest.raises(KitRulesError, match=rf"rule {name} \(key {key}\) not found"):
        load_rules(kit_copy)


def test_garbled_wide_metal_width_fails(kit_copy):
    path = kit_copy / router.RULE_DECK
    table = json.loads(path.read_text())
    table["drc_rules"]["Mn_e_w"] = "wide"
    path.write_text(json.dumps(table))
    with pytest.raises(KitRulesError, match=r"rule M2.e_w has no number \('wide'\)"):
        load_rules(kit_copy)


def test_garbled_rule_fails(kit_copy):
    path = kit_copy / router.EXTRA_RULES
    path.write_text(path.read_text().replace("| M3.c1 ", "| M3.cx "))
    with pytest.raises(KitRulesError, match="rule M3.c1 not found"):
        load_rules(kit_copy)


# track assignment

def test_touching_spans_take_two_tracks():
    assignment = constrained_left_edge({"a": (0, 1000), "b": (1000, 2000)})
    assert assignment["a"] != assignment["b"]


def test_spans_one_spacing_apart_share():
    assert constrained_left_edge({"a": (0, 1000), "b": (1210, 2000)}) == {"a": 0, "b": 0}


def test_spans_just_under_one_spacing_apart_do_not_share():
    assignment = constrained_left_edge({"a": (0, 1000), "b": (1205, 2000)})
    assert assignment["a"] != assignment["b"]


@pytest.mark.parametrize("spans", [
    {"a": (0, 2000), "b": (0, 1000), "c": (1300, 3000)},
    {"c": (1300, 3000), "b": (0, 1000), "a": (0, 2000)},
])
def test_equal_left_edges_take_the_shorter_first_in_either_order(spans):
    assert constrained_left_edge(spans) == {"b": 0, "c": 0, "a": 1}


@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
def test_constraint_puts_the_upper_span_on_a_higher_track(upper, lower):
    assignment = constrained_left_edge({"a": (0, 1000), "b": (2000, 3000)}, above=[(upper, lower)])
    assert assignment[upper] < assignment[lower]


def test_constraint_on_an_unknown_span_fails():
    with pytest.raises(RoutingError, match="not given"):
        constrained_left_edge({"a": (0, 1000)}, above=[("a", "c")])


def test_constraint_cycle_fails_naming_both():
    with pytest.raises(RoutingError, match="a above b above a"):
        constrained_left_edge({"a": (0, 1000), "b": (0, 1000)}, above=[("a", "b"), ("b", "a")])


# one channel

@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("offset", [0, 405])
def test_vertical_constraint_is_kept(upper, lower, offset):
    bottom = [(lower, 2000 + offset), (lower, 4000)]
    top = [(upper, 2000), (upper, 4500)]
    channel = route_channel(bottom, top, 0, 6000)
    assert trunk_y(channel, upper) > trunk_y(channel, lower)
    assert_clean(channel_world(channel, 0, 6000))


@pytest.mark.parametrize("fault, message", [
    ("open", "net a is in 2 pieces"),
    ("space", "Metal2: .* closer than 210"),
    ("enclosure", "Via2 a .* not enclosed by Metal2"),
    ("area", "Metal3 c piece .* under 144000"),
    ("notch", "Metal3 a has a notch"),
])
def test_geometry_check_finds_planted_faults(fault, message):
    channel = route_channel([("b", 2000), ("b", 4000)], [("a", 2000), ("a", 4500)], 0, 6000)
    assert_clean(channel.shapes)
    with pytest.raises(AssertionError, match=message):
        assert_clean(planted(channel.shapes, fault))


def test_pins_one_drop_pitch_apart_take_no_constraint():
    channel = route_channel([("b", 2410), ("b", 4000)], [("a", 2000), ("a", 4500)], 0, 6000)
    assert channel.tracks == 2
    assert channel.trunks[0].track == 0
    assert_clean(channel_world(channel, 0, 6000))


@pytest.mark.parametrize("first, tracks", [(1505, 2), (1710, 2), (1715, 1)])
def test_trunks_that_touch_take_two_tracks_and_one_spacing_apart_share(first, tracks):
    # a's trunk is stretched to the Metal2 minimum area, (640, 1360); b's starts 145 before its first pin
    channel = route_channel([("a", 1000), ("b", first), ("b", 3000)], [("a", 1000)], 0, 4000)
    assert channel.trunks[0].right == 1360
    assert channel.trunks[1].left == first - 145
    assert channel.tracks == tracks
    assert_clean(channel_world(channel, 0, 4000))


@pytest.mark.parametrize("split, other", [("a", "b"), ("b", "a")])
def test_cycle_is_broken_by_a_dogleg(split, other):
    bottom = [(other, 1000), (split, 3000)]
    top = [(split, 1000), (split, 2000), (other, 3000)]
    channel = route_channel(bottom, top, 0, 4000)
    assert channel.doglegs == ((split, 2000),)
    assert trunk_y(channel, split, 0) > trunk_y(channel, other) > trunk_y(channel, split, 1)
    assert_clean(channel_world(channel, 0, 4000))


def test_nets_with_one_pin_are_left_alone():
    channel = route_channel([("a", 1000)], [("b", 1000)], 0, 4000)
    assert (channel.tracks, channel.shapes) == (0, ())


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_cycle_no_dogleg_frees_fails_naming_both_nets(first, second):
    bottom = [(second, 1000), (first, 3000)]
    top = [(first, 1000), (second, 3000)]
    with pytest.raises(RoutingError, match="nets a, b form a vertical-constraint cycle that no dogleg breaks"):
        route_channel(bottom, top, 0, 4000)


@pytest.mark.parametrize("seed", range(40))
def test_random_channel_routes_exactly_when_the_finest_split_is_acyclic(seed):
    bottom, top = random_channel(seed)
    if finest_split_has_cycle(bottom, top):
        with pytest.raises(RoutingError, match="no dogleg breaks"):
            route_channel(bottom, top, 0, 13000)
        return
    channel = route_channel(bottom, top, 0, 13000)
    assert_clean(channel_world(channel, 0, 13000))


def test_random_cases_hold_both_outcomes_and_doglegs():
    cycles = [finest_split_has_cycle(*random_channel(seed)) for seed in range(40)]
    assert 0 < sum(cycles) < 40
    doglegs = [len(route_channel(*random_channel(seed), 0, 13000).doglegs)
               for seed, cyclic in enumerate(cycles) if not cyclic]
    assert sum(doglegs) > 0


def test_trunks_keep_off_a_metal2_strap():
    strap = ("Metal2", 0, 300, 6000, 900)
    channel = route_channel([("a", 1000)], [("a", 3000)], 0, 6000, blockages=[strap])
    assert trunk_y(channel, "a") - 100 >= 900 + 240
    assert_clean(channel_world(channel, 0, 6000) + [("Metal2", "vdd") + strap[1:]])


@pytest.mark.parametrize("strap_top, tracks", [(735, 2), (740, 3)])
def test_trunk_keeps_the_wide_metal_spacing_from_a_strap(strap_top, tracks):
    # the second track's trunk starts at y = 975
    channel = route_channel([("a", 1000)], [("a", 3000)], 0, 6000, blockages=[("Metal2", 0, 300, 6000, strap_top)])
    assert channel.tracks == tracks


def test_same_net_drops_closer_than_the_spacing_are_filled():
    channel = route_channel([("a", 1000), ("b", 3000)], [("a", 1300), ("b", 4000)], 0, 5000)
    assert_clean(channel_world(channel, 0, 5000))


def test_same_input_in_any_order_gives_the_same_channel():
    bottom, top = random_channel(3)
    first = route_channel(bottom, top, 0, 13000)
    second = route_channel(list(reversed(bottom)), list(reversed(top)), 0, 13000)
    assert repr(first) == repr(second)


def test_output_is_the_same_under_any_hash_seed():
    script = (
        "import hashlib\n"
        "from test_router import finest_split_has_cycle, random_channel, route_channel, three_rows\n"
        "cases = [random_channel(seed) for seed in range(20)]\n"
        "text = [repr(route_channel(*case, 0, 13000)) for case in cases if not finest_split_has_cycle(*case)]\n"
        "print(hashlib.sha256((''.join(text) + repr(three_rows())).encode()).hexdigest())\n")
    tests = Path(__file__).resolve().parent
    digests = set()
    for seed in ("1", "2"):
        run = subprocess.run([sys.executable, "-c", script], cwd=tests, capture_output=True, text=True,
                             env=dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(tests)))
        assert run.returncode == 0, run.stderr
        digests.add(run.stdout)
    assert len(digests) == 1


def test_no_metal1_in_any_output():
    layers = set()
    for seed in range(10):
        bottom, top = random_channel(seed)
        if not finest_split_has_cycle(bottom, top):
            layers |= {shape[0] for shape in route_channel(bottom, top, 0, 13000).shapes}
    layers |= {shape[0] for shape in three_rows().shapes}
    assert layers == {"Metal2", "Via2", "Metal3"}


@pytest.mark.parametrize("blockage", [("Metal3", 800, 200, 1200, 400), ("Metal3", 1335, 0, 1500, 400)])
def test_drop_across_or_near_a_metal3_blockage_fails(blockage):
    with pytest.raises(RoutingError, match=r"Metal3 drop of net a .* Metal3 blockage"):
        route_channel([("a", 1000)], [("a", 3000)], 0, 4000, blockages=[blockage])


def test_metal3_blockage_one_wide_metal_spacing_off_the_drop_passes():
    channel = route_channel([("a", 1000)], [("a", 3000)], 0, 4000, blockages=[("Metal3", 1340, 0, 1500, 400)])
    assert channel.tracks == 1


def test_via_on_a_via2_blockage_fails():
    channel = route_channel([("a", 1000)], [("a", 3000)], 0, 4000)
    y = trunk_y(channel, "a")
    with pytest.raises(RoutingError, match="Via2 via of net a"):
        route_channel([("a", 1000)], [("a", 3000)], 0, 4000, blockages=[("Via2", 2800, y - 95, 2990, y + 95)])


@pytest.mark.parametrize("x", [140, 3860])
def test_pin_outside_the_channel_fails(x):
    with pytest.raises(RoutingError, match="outside the channel"):
        route_channel([("a", x)], [("a", 2000)], 0, 4000)


@pytest.mark.parametrize("x", [145, 3855])
def test_pin_just_inside_the_channel_passes(x):
    assert route_channel([("a", x)], [("a", 2000)], 0, 4000).tracks == 1


@pytest.mark.parametrize("pin, message", [
    (("a",), "is not"),
    (("a", 1000.0), "integer"),
    (("a", 1000.5), "integer"),
    (("a", "1000"), "integer"),
    (("a", 1002), "off the 5 nm grid"),
    (("", 1000), "no net name"),
    ("a1000", "is not"),
])
def test_garbled_pin_fails(pin, message):
    with pytest.raises(RoutingError, match=message):
        route_channel([pin], [("a", 2000)], 0, 4000)


def test_two_nets_in_one_column_on_one_edge_fail():
    with pytest.raises(RoutingError, match="nets a and b lie in one column"):
        route_channel([("a", 1000), ("b", 1000)], [("a", 2000), ("b", 3000)], 0, 4000)


def test_two_nets_closer_than_the_drop_pitch_on_one_edge_fail():
    with pytest.raises(RoutingError, match="closer than the Metal3 drop pitch"):
        route_channel([], [("a", 1000), ("b", 1405), ("a", 3000), ("b", 3500)], 0, 4000)


def test_blockage_on_an_unknown_layer_fails():
    with pytest.raises(RoutingError, match="unknown layer"):
        route_channel([("a", 1000)], [("a", 2000)], 0, 4000, blockages=[("Metal9", 0, 0, 10, 10)])


# rows and feedthroughs

def row_metal(bottom, top, height):
    """Metal3 stubs of a row's pins, one strip where a net meets both edges in one column."""
    through = {pin for pin in bottom} & {pin for pin in top}
    shapes = [("Metal3", net, x - 100, 0, x + 100, height) for net, x in sorted(through)]
    shapes += [("Metal3", net, x - 100, 0, x + 100, STUB) for net, x in bottom if (net, x) not in through]
    shapes += [("Metal3", net, x - 100, height - STUB, x + 100, height) for net, x in top if (net, x) not in through]
    return shapes


MIDDLE_INNER = ("Metal3", "inner", 1500, 1500, 3500, 2500)

# name, bottom pins, top pins, Metal3 inside the row away from its edges
THREE_ROWS = (
    ("nrow", (), (("ab", 1000), ("ac", 2500), ("ab", 6000), ("abc", 8000)), ()),
    ("prow", (("ab", 4000), ("abc", 10000)), (("bc", 4000), ("bc", 8000), ("abc", 10000)), (MIDDLE_INNER,)),
    ("pair", (("bc", 6000), ("ac", 10300), ("abc", 8300)), (), ()),
)


def build_stack(spec, lanes=None, right=12000):
    """Rows of 4 um from (name, bottom pins, top pins, inner Metal3), their lanes found from their Metal3."""
    rows = []
    for name, bottom, top, inner in spec:
        metal = row_metal(bottom, top, 4000) + list(inner)
        free = free_lanes([shape[2:] for shape in metal], 0, right) if lanes is None else lanes
        rows.append(Row(4000, bottom, top, free, name))
    return route_stack(rows, 0, right)


def three_rows(lanes=None):
    """Rows A, B and C with nets ab, bc, ac and abc; ac must cross the middle row."""
    return build_stack(THREE_ROWS, lanes)


def stack_world(stack, spec=THREE_ROWS):
    world = list(stack.shapes)
    for y, (_, bottom, top, inner) in zip(stack.row_y, spec):
        for layer, net, x1, y1, x2, y2 in row_metal(bottom, top, 4000) + list(inner):
            world.append((layer, net, x1, y1 + y, x2, y2 + y))
    return world


def test_three_rows_route_with_a_feedthrough_across_the_middle_row():
    stack = three_rows()
    assert stack.feedthroughs == (("ac", 1, 4410),)
    below, above = stack.channels
    assert ("top", "ac", 4410) in below.pins
    assert ("bottom", "ac", 4410) in above.pins
    assert ("Metal3", "ac", 4310, stack.row_y[1], 4510, stack.row_y[2] - above.height) in stack.shapes
    assert_clean(stack_world(stack))


def test_net_on_both_edges_of_the_middle_row_needs_no_feedthrough():
    stack = three_rows()
    assert "abc" not in {net for net, _, _ in stack.feedthroughs}


def test_net_leaving_a_row_by_its_bottom_edge_crosses_that_row():
    spec = (
        ("low", (), (("m", 2000), ("m", 6000)), ()),
        ("middle", (("n", 1000), ("m", 3000)), (("m", 3000),), ()),
        ("high", (("n", 5000),), (), ()),
    )
    stack = build_stack(spec)
    assert [(net, row) for net, row, _ in stack.feedthroughs] == [("n", 1)]
    _, _, x = stack.feedthroughs[0]
    assert ("top", "n", x) in stack.channels[0].pins
    assert ("bottom", "n", x) in stack.channels[1].pins
    assert_clean(stack_world(stack, spec))


def test_feedthrough_takes_the_nearest_lane_and_the_left_one_on_a_tie():
    rows = [
        Row(4000, (), (("n", 5000),)),
        Row(4000, (), (), ((1000, 2000), (8000, 9000))),
        Row(4000, (("n", 5000),), ()),
    ]
    assert route_stack(rows, 0, 10000).feedthroughs == (("n", 1, 1900),)
    rows[1] = Row(4000, (), (), ((8000, 9000), (1000, 2000)))
    assert route_stack(rows, 0, 10000).feedthroughs == (("n", 1, 1900),)
    rows[1] = Row(4000, (), (), ((1000, 2000), (7900, 9000)))
    assert route_stack(rows, 0, 10000).feedthroughs == (("n", 1, 8000),)


def test_free_lanes_keep_the_metal3_spacing():
    rects = [(1000, 0, 1200, 500), (3000, 3000, 3200, 4000), (3100, 100, 3300, 200)]
    assert free_lanes(rects, 0, 5000) == ((0, 790), (1410, 2790), (3510, 5000))


# rectangle (x1, y1, x2, y2) right of a lane from 0; kit values: beside a line wider than 390 nm over
# a run above 1 um the space is 240 nm, beside one wider than 10 um over a run above 10 um 600 nm
@pytest.mark.parametrize("rect, space", [
    ((1000, 0, 1390, 4000), 210),
    ((1000, 0, 1395, 4000), 240),
    ((1000, 0, 1400, 1000), 210),
    ((1000, 0, 1400, 1005), 240),
    ((1000, 0, 11000, 12000), 240),
    ((1000, 0, 11005, 12000), 600),
    ((1000, 0, 12000, 10000), 240),
    ((1000, 0, 12000, 10005), 600),
    ((1000, 3000, 3000, 3390), 210),
    ((1000, 3000, 3000, 3395), 210),
])
def test_free_lanes_keep_the_wide_metal_spacing(rect, space):
    assert router.lane_spacing(rect) == space
    assert free_lanes([rect], 0, 20000) == ((0, 1000 - space), (rect[2] + space, 20000))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_free_lanes_take_the_wider_spacing_of_two_neighbours_in_either_order(order):
    # a narrow line and a wide one, each 1 um off the gap between them
    rects = [(1000, 0, 1200, 4000), (2400, 0, 2800, 4000)]
    assert free_lanes([rects[index] for index in order], 0, 5000) == ((0, 790), (1410, 2160), (3040, 5000))


@pytest.mark.parametrize("rules", ["kit", "reversed"])
def test_lane_spacing_takes_the_greatest_rule_in_either_order(monkeypatch, rules):
    if rules == "reversed":
        monkeypatch.setattr(router, "WIDE_METAL3", tuple(reversed(router.WIDE_METAL3)))
    assert router.lane_spacing((0, 0, 20000, 20000)) == 600
    assert router.lane_spacing((0, 0, 400, 20000)) == 240


@pytest.mark.parametrize("rect", [(1200, 0, 1000, 4000), (1000, 0, 1200), (1000, 0, 1200.5, 4000)])
def test_garbled_metal3_rectangle_fails(rect):
    with pytest.raises(RoutingError, match="Metal3 rectangle"):
        free_lanes([rect], 0, 5000)


def test_no_free_lane_fails_naming_net_and_row():
    with pytest.raises(RoutingError, match="net ac must cross prow, but no free Metal3 lane"):
        three_rows(lanes=())


def test_pins_on_the_outer_edge_of_the_stack_fail():
    rows = [Row(4000, (("a", 1000),), (("a", 2000),)), Row(4000, (("a", 3000),), ())]
    with pytest.raises(RoutingError, match="row 0 has pins on its bottom edge"):
        route_stack(rows, 0, 5000)


def test_stack_channel_error_names_the_rows():
    rows = [Row(4000, (), (("a", 100),), name="low"), Row(4000, (("a", 3000),), (), name="high")]
    with pytest.raises(RoutingError, match="channel between low and high: .*outside the channel"):
        route_stack(rows, 0, 5000)


# via stacks

@pytest.mark.parametrize("top, layers", [
    ("Metal5", {"Metal3", "Via3", "Metal4", "Via4", "Metal5"}),
    ("TopMetal1", {"Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"}),
])
@pytest.mark.parametrize("cuts", [1, 2, 4])
def test_via_stack_encloses_every_via_and_meets_each_minimum_area(top, layers, cuts):
    shapes = via_stack("plate", 10000, 20000, top=top, cuts=cuts)
    assert {shape[0] for shape in shapes} == layers
    assert sum(shape[0] == "Via3" for shape in shapes) == cuts * cuts
    assert_clean(shapes)


def test_single_via_stack_pads_sit_at_the_area_limit():
    pads = {layer: (x2 - x1, y2 - y1) for layer, _, x1, y1, x2, y2 in via_stack("plate", 0, 0, top="TopMetal1")
            if not layer.startswith(("Via", "TopVia"))}
    assert pads == {"Metal3": (380, 380), "Metal4": (380, 380), "Metal5": (620, 620), "TopMetal1": (1640, 1640)}
    assert 370 * 370 < 144000 <= 380 * 380


@pytest.mark.parametrize("arguments, message", [
    ({"top": "Metal2"}, "not one of"),
    ({"cuts": 0}, "at least 1"),
    ({"cuts": 1.5}, "at least 1"),
])
def test_via_stack_garbled_input_fails(arguments, message):
    with pytest.raises(RoutingError, match=message):
        via_stack("plate", 0, 0, **arguments)


# drawing

def test_shapes_draw_into_a_cell_on_the_kit_layers():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("channel")
    channel = route_channel([("a", 1000)], [("a", 3000)], 0, 4000)
    router.draw(cell, channel.shapes, dy=10000)
    metal2 = list(cell.shapes(layout.layer(10, 0)).each())
    assert len(metal2) == 1
    assert metal2[0].box.bottom == trunk_y(channel, "a") - 100 + 10000
    assert sum(1 for _ in cell.shapes(layout.layer(29, 0)).each()) == 2


def test_drawing_into_a_layout_of_another_unit_fails():
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(RoutingError, match="database unit"):
        router.draw(layout.create_cell("channel"), [("Metal2", "a", 0, 0, 1000, 200)])
