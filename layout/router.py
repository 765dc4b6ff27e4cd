"""Channel router of the TIA rows: horizontal trunks on Metal2, vertical drops on Metal3.

The rules come from the kit's DRC folder when the module is imported. One channel gets a
constrained left-edge assignment ordered by a vertical-constraint graph, with doglegs where the
graph has a cycle. A stack of rows is routed channel by channel, with Metal3 feedthroughs on the
rows' free lanes. Coordinates are integer nanometres, the database unit of the kit.
"""

import json
import math
import numbers
import os
from dataclasses import dataclass
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mictra.layers import subset  # noqa: E402


class RoutingError(ValueError):
    pass


class KitRulesError(RuntimeError):
    pass


# left-edge packing in pin columns, kept for the generators that index pins by column

def left_edge(spans):
    """Pack spans {net: (left, right)} onto tracks; return {net: track}, track 0 nearest the row.

    Two spans share a track only where one ends strictly before the other begins.
    """
    tracks = []
    assignment = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        if right < left:
            raise RoutingError(f"net {net}: span ({left}, {right}) ends before it begins")
        for index, last_right in enumerate(tracks):
            if last_right < left:
                tracks[index] = right
                assignment[net] = index
                break
        else:
            tracks.append(right)
            assignment[net] = len(tracks) - 1
    return assignment


def channel_spans(pins):
    """Spans of the nets with two or more pins; pins is a list of (net, column)."""
    columns = {}
    for net, column in pins:
        columns.setdefault(net, []).append(column)
    seen = [column for _, column in pins]
    if len(seen) != len(set(seen)):
        raise RoutingError("two pins share a column on one side of the row")
    return {net: (min(places), max(places)) for net, places in columns.items() if len(places) > 1}


# the layers the router draws or takes as blockages
LAYERS = subset("Metal1", "Metal1.pin", "Via1", "Metal2", "Metal2.pin", "Via2", "Metal3", "Metal3.pin", "Via3", "Metal4",
                "Metal4.pin", "Via4", "Metal5", "Metal5.pin", "TopVia1", "TopMetal1", "TopMetal1.pin")

GRID = 5

# kit rules

RULE_DECK = "rule_decks/sg13g2_tech_default.json"
EXTRA_RULES = "docs/extra_rules.md"

# Kit rule name and its key in the deck's table, which names the Metal2 to Metal5 rules once as
# Mn. The width and parallel run beyond which the wide-metal spacings Mn.e and Mn.f apply keep the
# deck's suffixes, as M3.e_w and M3.e_cr.
DECK_KEYS = {
    **{f"M{n}.{rule}": f"Mn_{rule}" for n in (2, 3, 4, 5)
       for rule in ("a", "b", "c", "d", "e", "e_w", "e_cr", "f", "f_w", "f_cr")},
    **{f"V{n}.{rule}": f"Vn_{rule}" for n in (2, 3, 4) for rule in ("a", "b", "b1", "c", "c1")},
    **{f"TV1.{rule}": f"TV1_{rule}" for rule in ("a", "b", "c", "d")},
    "TM1.a": "TM1_a",
    "TM1.b": "TM1_b",
}

# endcap enclosures of the upper metal, which the deck's table leaves out
EXTRA_NAMES = ("M3.c1", "M4.c1", "M5.c1")

AREA_RULES = {"M2.d", "M3.d", "M4.d", "M5.d"}


def kit_drc_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitRulesError("PDK_ROOT is not set, so the router cannot read the kit's DRC rules")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def _nanometres(name, value, path):
    """A rule value in um (um2 for area rules) as integer nm (nm2)."""
    scale = 1_000_000 if name in AREA_RULES else 1000
    try:
        scaled = float(value) * scale
    except (TypeError, ValueError):
        raise KitRulesError(f"{path}: rule {name} has no number ({value!r})") from None
    whole = round(scaled)
    if abs(scaled - whole) > 1e-6 or whole <= 0:
        raise KitRulesError(f"{path}: rule {name} = {value} is not a positive whole number of nm")
    return whole


def load_rules(folder):
    """Rules {kit rule name: nm or nm2} and {name: where it was read} from the kit's DRC folder."""
    folder = Path(folder)
    deck_path = folder / RULE_DECK
    extra_path = folder / EXTRA_RULES
    for path in (deck_path, extra_path):
        if not path.is_file():
            raise KitRulesError(f"kit rule file {path} is missing")

    try:
        table = json.loads(deck_path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitRulesError(f"{deck_path}: no drc_rules table ({error})") from None
    rules = {}
    sources = {}
    for name, key in DECK_KEYS.items():
        if key not in table:
            raise KitRulesError(f"{deck_path}: rule {name} (key {key}) not found")
        rules[name] = _nanometres(name, table[key], deck_path)
        sources[name] = f"{RULE_DECK} {key}"

    # rows of the extra rules table: | name | description | value |
    extra = {}
    for line in extra_path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 3:
            extra[cells[0]] = cells[-1]
    for name in EXTRA_NAMES:
        if name not in extra:
            raise KitRulesError(f"{extra_path}: rule {name} not found")
        rules[name] = _nanometres(name, extra[name], extra_path)
        sources[name] = f"{EXTRA_RULES} {name}"
    return rules, sources


RULES, RULE_SOURCES = load_rules(kit_drc_folder())


def _grid_up(value, step=GRID):
    return -(-value // step) * step


def _width(value):
    """A wire width that puts both edges on the grid around a centre line on the grid."""
    return _grid_up(value, 2 * GRID)


# channel geometry

WIRE2 = _width(max(RULES["M2.a"], RULES["V2.a"] + 2 * RULES["V2.c"]))
WIRE3 = _width(max(RULES["M3.a"], RULES["V2.a"] + 2 * RULES["M3.c"]))
VIA2 = RULES["V2.a"]

# Both wires take the endcap enclosure of Via2 along their length, so a trunk runs on past its
# last via and a drop runs on past the trunk it ends on.
TRUNK_END = _grid_up(VIA2 // 2 + RULES["V2.c1"])
DROP_END = _grid_up(VIA2 // 2 + RULES["M3.c1"])

# shortest wires that meet the minimum area
TRUNK_MIN = _grid_up(-(-RULES["M2.d"] // WIRE2))
DROP_MIN = _grid_up(-(-RULES["M3.d"] // WIRE3))

# Two drops from opposite edges that end on neighbouring tracks in one column face each other
# with their endcaps, which sets the track pitch above the Metal2 pitch.
TRACK_PITCH = _grid_up(max(WIRE2 + RULES["M2.b"], VIA2 + RULES["V2.b"], 2 * DROP_END + RULES["M3.b"]))
DROP_PITCH = _grid_up(max(WIRE3 + RULES["M3.b"], VIA2 + RULES["V2.b"]))

# The edge margin keeps the outer trunks and endcaps clear of the rows, and also gives the
# shortest drop (edge to outer track) the Metal3 minimum area.
EDGE_MARGIN = _grid_up(max(WIRE2 // 2 + RULES["M2.b"], DROP_END + RULES["M3.b"], DROP_MIN - DROP_END))

# a pin's column stays this far inside the channel's bounds, so its via landing does too
PIN_INSET = _grid_up(max(TRUNK_END, WIRE3 // 2))

# Metal3 wide-metal rules (width, parallel run, space): beside a line wider than the width, over a
# parallel run longer than the run, another line keeps the space.
WIDE_METAL3 = tuple((RULES[f"M3.{rule}_w"], RULES[f"M3.{rule}_cr"], RULES[f"M3.{rule}"]) for rule in ("e", "f"))

# Router wires are narrower than the wide-metal limit, but a blockage such as a supply strap
# may not be, so blockages keep the wide-metal spacing.
BLOCKAGE_SPACING = {
    "Metal2": RULES["M2.e"],
    "Via2": RULES["V2.b"],
    "Metal3": RULES["M3.e"],
}


@dataclass(frozen=True)
class Trunk:
    net: str
    part: int       # 0 unless a dogleg split the net
    track: int      # 0 is the top track
    y: int
    left: int
    right: int


@dataclass(frozen=True)
class Channel:
    shapes: tuple   # (layer, net, x1, y1, x2, y2), bottom edge at y = 0
    pins: tuple     # (edge, net, x) of every pin, feedthroughs included
    trunks: tuple
    doglegs: tuple  # (net, x) where a net was split
    tracks: int
    pitch: int
    height: int


@dataclass(frozen=True)
class Row:
    height: int
    bottom: tuple = ()   # pins (net, x) on the bottom edge
    top: tuple = ()      # pins (net, x) on the top edge
    lanes: tuple = ()    # (x1, x2): a feedthrough's Metal3 may lie anywhere within one
    name: str = ""


@dataclass(frozen=True)
class Stack:
    shapes: tuple        # row 0's bottom edge at y = 0
    channels: tuple      # one per gap, from the bottom
    row_y: tuple         # bottom edge of each row
    channel_y: tuple     # bottom edge of each channel
    feedthroughs: tuple  # (net, row index, x)
    height: int


@dataclass(frozen=True)
class _Pin:
    net: str
    edge: str
    x: int


@dataclass(frozen=True)
class _Part:
    net: str
    columns: tuple

    @property
    def key(self):
        return (self.net, self.columns[0])


# input checks

def _integer(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise RoutingError(f"{what} must be an integer number of nm, not {value!r}")
    return int(value)


def _on_grid(value, what):
    value = _integer(value, what)
    if value % GRID:
        raise RoutingError(f"{what} = {value} is off the {GRID} nm grid")
    return value


def _pins(pins, edge):
    if isinstance(pins, (str, bytes)):
        raise RoutingError(f"{edge} pins must be a list of (net, x), not {pins!r}")
    result = []
    for pin in pins:
        if not isinstance(pin, (tuple, list)) or len(pin) != 2:
            raise RoutingError(f"{edge} pin {pin!r} is not (net, x)")
        net, x = pin
        if not isinstance(net, str) or not net:
            raise RoutingError(f"{edge} pin {pin!r} has no net name")
        result.append(_Pin(net, edge, _on_grid(x, f"x of {edge} pin {net}")))
    return sorted(set(result), key=lambda pin: (pin.x, pin.net))


def _box(values, what):
    if not isinstance(values, (tuple, list)) or len(values) != 4:
        raise RoutingError(f"{what} {values!r} is not (x1, y1, x2, y2)")
    x1, y1, x2, y2 = (_integer(value, what) for value in values)
    if x2 <= x1 or y2 <= y1:
        raise RoutingError(f"{what} {values!r} is empty or reversed")
    return (x1, y1, x2, y2)


def _blockages(blockages):
    result = []
    for blockage in blockages:
        if not isinstance(blockage, (tuple, list)) or len(blockage) != 5:
            raise RoutingError(f"blockage {blockage!r} is not (layer, x1, y1, x2, y2)")
        layer = blockage[0]
        if layer not in LAYERS:
            raise RoutingError(f"blockage {blockage!r} is on an unknown layer {layer!r}")
        result.append((layer,) + _box(blockage[1:], f"blockage on {layer}"))
    return result


def _too_close(first, second, space):
    """Whether two boxes overlap, touch or come closer than space (Euclidean)."""
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return dx * dx + dy * dy < space * space


# vertical constraints and doglegs

def _constraints(parts, pins):
    """VCG edges {(upper key, lower key): [(top x, bottom x)]} between parts of different nets."""
    holders = {}
    for part in parts:
        for x in part.columns:
            holders.setdefault((part.net, x), []).append(part.key)
    routed = {part.net for part in parts}
    tops = [pin for pin in pins if pin.edge == "top" and pin.net in routed]
    bottoms = [pin for pin in pins if pin.edge == "bottom" and pin.net in routed]
    edges = {}
    for top in tops:
        for bottom in bottoms:
            if top.net == bottom.net or abs(top.x - bottom.x) >= DROP_PITCH:
                continue
            for upper in holders[(top.net, top.x)]:
                for lower in holders[(bottom.net, bottom.x)]:
                    edges.setdefault((upper, lower), []).append((top.x, bottom.x))
    return edges


def _successors(edges):
    result = {}
    for upper, lower in edges:
        result.setdefault(upper, set()).add(lower)
    return result


def _find_cycle(keys, successors):
    """The first cycle met by a depth-first search in sorted order, or None."""
    state = {}
    for start in sorted(keys):
        if start in state:
            continue
        state[start] = "open"
        path = [start]
        stack = [iter(sorted(successors.get(start, ())))]
        while stack:
            child = next(stack[-1], None)
            if child is None:
                state[path.pop()] = "done"
                stack.pop()
            elif state.get(child) == "open":
                return path[path.index(child):]
            elif child not in state:
                state[child] = "open"
                path.append(child)
                stack.append(iter(sorted(successors.get(child, ()))))
    return None


def _describe_cycle(cycle):
    names = [key[0] if isinstance(key, tuple) else key for key in cycle]
    return " above ".join(names + names[:1])


def _choose_split(cycle, parts, edges):
    """(part, column) to split: first one that parts the cycle's in and out columns, else any."""
    position = {key: index for index, key in enumerate(cycle)}
    candidates = []
    for key in sorted(cycle):
        index = position[key]
        before = cycle[index - 1]
        after = cycle[(index + 1) % len(cycle)]
        ins = [bottom for _, bottom in edges[(before, key)]]
        outs = [top for top, _ in edges[(key, after)]]
        for column in parts[key].columns[1:-1]:
            parted = (max(ins) < column < min(outs)) or (max(outs) < column < min(ins))
            candidates.append((not parted, key, column))
    if not candidates:
        return None
    _, key, column = min(candidates)
    return parts[key], column


def _untangle(parts, pins):
    """Split parts at their own pin columns until the VCG has no cycle."""
    doglegs = []
    while True:
        edges = _constraints(parts, pins)
        by_key = {part.key: part for part in parts}
        cycle = _find_cycle(by_key, _successors(edges))
        if cycle is None:
            return parts, edges, doglegs
        split = _choose_split(cycle, by_key, edges)
        if split is None:
            nets = sorted({key[0] for key in cycle})
            raise RoutingError(
                f"nets {', '.join(nets)} form a vertical-constraint cycle that no dogleg breaks "
                f"({_describe_cycle(cycle)})")
        part, column = split
        left = _Part(part.net, tuple(x for x in part.columns if x <= column))
        right = _Part(part.net, tuple(x for x in part.columns if x >= column))
        parts = sorted([other for other in parts if other != part] + [left, right], key=lambda p: p.key)
        doglegs.append((part.net, column))


# track assignment

def _pack(spans, predecessors, tracks, spacing, blocked=None):
    """Constrained left-edge from the top over a fixed number of tracks; None if some span is left."""
    order = sorted(spans, key=lambda key: (spans[key][0], spans[key][1], key))
    assignment = {}
    for track in range(tracks):
        above = set(assignment)
        last = None
        for key in order:
            if key in assignment or not predecessors.get(key, set()) <= above:
                continue
            left, right = spans[key]
            if last is not None and left - last < spacing:
                continue
            if blocked is not None and blocked(key, track):
                continue
            assignment[key] = track
            last = right
        if len(assignment) == len(spans):
            return assignment
    return None if spans else {}


def _check_spans(spans):
    for key, span in spans.items():
        if not isinstance(span, (tuple, list)) or len(span) != 2:
            raise RoutingError(f"span of {key} {span!r} is not (left, right)")
        left, right = (_integer(value, f"span of {key}") for value in span)
        if right < left:
            raise RoutingError(f"span of {key} ({left}, {right}) ends before it begins")


def constrained_left_edge(spans, above=(), spacing=RULES["M2.b"]):
    """Tracks {name: track} for spans {name: (left, right)} in nm, track 0 on top.

    above holds pairs (upper, lower): upper's track must lie above lower's. Two spans share a
    track only where the gap between them is at least spacing.
    """
    _check_spans(spans)
    predecessors = {}
    for upper, lower in above:
        if upper not in spans or lower not in spans:
            raise RoutingError(f"constraint ({upper}, {lower}) names a span that is not given")
        predecessors.setdefault(lower, set()).add(upper)
    cycle = _find_cycle(spans, _successors({pair: None for pair in above}))
    if cycle is not None:
        raise RoutingError(f"constraints form a cycle: {_describe_cycle(cycle)}")
    return _pack(spans, predecessors, len(spans), spacing)


# one channel

def _trunk_span(part, left, right):
    low = part.columns[0] - TRUNK_END
    high = part.columns[-1] + TRUNK_END
    if high - low < TRUNK_MIN:
        missing = TRUNK_MIN - (high - low)
        low -= _grid_up(missing // 2 + missing % 2)
        high = low + TRUNK_MIN
    if high > right:
        low, high = low - (high - right), right
    if low < left:
        low, high = left, high + (left - low)
    if high > right:
        raise RoutingError(f"channel ({left}, {right}) is too narrow for a trunk of net {part.net}")
    return (low, high)


def _check_pins(pins, left, right):
    for pin in pins:
        if not left + PIN_INSET <= pin.x <= right - PIN_INSET:
            raise RoutingError(
                f"{pin.edge} pin {pin.net} at x = {pin.x} lies outside the channel: its column must "
                f"stay within ({left + PIN_INSET}, {right - PIN_INSET}) so that its via landing "
                f"stays within the bounds ({left}, {right})")
    for edge in ("bottom", "top"):
        row = [pin for pin in pins if pin.edge == edge]
        for first, second in zip(row, row[1:]):
            if first.net != second.net and second.x - first.x < DROP_PITCH:
                where = "in one column" if first.x == second.x else f"at x = {first.x} and {second.x}"
                raise RoutingError(
                    f"{edge} pins of nets {first.net} and {second.net} lie {where}, closer than "
                    f"the Metal3 drop pitch of {DROP_PITCH} nm")


def _track_count(spans, predecessors, blockages):
    """Fewest tracks the packing fits in, and its assignment, with tracks kept off Metal2 blockages."""
    straps = [box for box in blockages if box[0] == "Metal2"]

    def blocked_by(tracks):
        def blocked(key, track):
            y = _track_y(track, tracks)
            wire = (spans[key][0], y - WIRE2 // 2, spans[key][1], y + WIRE2 // 2)
            return any(_too_close(wire, strap[1:], BLOCKAGE_SPACING["Metal2"]) for strap in straps)
        return blocked

    # A strap stops tracks at a fixed set of heights above the bottom edge, and every free
    # track takes at least one span, so this many tracks always suffice.
    reach = WIRE2 + 2 * BLOCKAGE_SPACING["Metal2"]
    limit = len(spans) + sum((strap[4] - strap[2] + reach) // TRACK_PITCH + 1 for strap in straps)
    for tracks in range(1 if spans else 0, limit + 1):
        assignment = _pack(spans, predecessors, tracks, RULES["M2.b"], blocked_by(tracks))
        if assignment is not None:
            return tracks, assignment
    raise RoutingError(f"the nets do not fit in {limit} tracks beside the Metal2 blockages")


def _track_y(track, tracks):
    return EDGE_MARGIN + (tracks - 1 - track) * TRACK_PITCH


def _channel_height(tracks):
    return 2 * EDGE_MARGIN + max(tracks - 1, 0) * TRACK_PITCH


def _drops(pins, parts, tracks, assignment, height):
    """Metal3 drops and Via2 cuts of the routed pins, and fills between close drops of one net."""
    holders = {}
    for part in parts:
        for x in part.columns:
            holders.setdefault((part.net, x), []).append(part.key)
    half = WIRE3 // 2
    cut = VIA2 // 2
    drops = []
    shapes = []
    landings = set()
    for pin in pins:
        keys = holders.get((pin.net, pin.x))
        if not keys:
            continue
        ys = [_track_y(assignment[key], tracks) for key in keys]
        if pin.edge == "top":
            box = (pin.x - half, min(ys) - DROP_END, pin.x + half, height)
        else:
            box = (pin.x - half, 0, pin.x + half, max(ys) + DROP_END)
        drops.append((pin.net, box))
        shapes.append(("Metal3", pin.net) + box)
        landings |= {(pin.net, y, pin.x) for y in ys}

    # Two drops of one net that land on one trunk closer than the via spacing share the first
    # via, since the fill below joins their Metal3.
    vias = []
    for net, y, x in sorted(landings):
        if vias and vias[-1][:2] == (net, y) and x - vias[-1][2] < VIA2 + RULES["V2.b"]:
            continue
        vias.append((net, y, x))
    shapes += [("Via2", net, x - cut, y - cut, x + cut, y + cut) for net, y, x in vias]

    # a gap narrower than the spacing between two drops of one net would be a notch
    for index, (net, first) in enumerate(drops):
        for other, second in drops[index + 1:]:
            if other != net:
                continue
            low, high = sorted((first, second))
            gap = high[0] - low[2]
            bottom = max(low[1], high[1])
            top = min(low[3], high[3])
            if 0 < gap < RULES["M3.b"] and top > bottom:
                shapes.append(("Metal3", net, low[2], bottom, high[0], top))
    return shapes


def _check_blockages(shapes, blockages):
    for layer, net, *box in shapes:
        for blockage in blockages:
            space = BLOCKAGE_SPACING[layer]
            if blockage[0] == layer and _too_close(box, blockage[1:], space):
                what = {"Metal3": "drop", "Via2": "via", "Metal2": "trunk"}[layer]
                raise RoutingError(
                    f"the {layer} {what} of net {net} at {tuple(box)} comes within {space} nm "
                    f"of the {layer} blockage {blockage[1:]}")


def route_channel(bottom, top, left, right, blockages=()):
    """Route one channel; its bottom edge is y = 0 and the router sets its height.

    bottom and top are pins (net, x) on the two edges, x the centre line of a Metal3 drop.
    blockages are (layer, x1, y1, x2, y2): trunks keep off Metal2 ones, and a drop or via that
    would meet a Metal3 or Via2 one is an error. A net with one pin in the channel is left alone.
    """
    left = _on_grid(left, "channel left")
    right = _on_grid(right, "channel right")
    if right <= left:
        raise RoutingError(f"channel bounds ({left}, {right}) are empty or reversed")
    pins = _pins(bottom, "bottom") + _pins(top, "top")
    _check_pins(pins, left, right)
    blockages = _blockages(blockages)

    # nets with two or more pins
    columns = {}
    counts = {}
    for pin in pins:
        columns.setdefault(pin.net, set()).add(pin.x)
        counts[pin.net] = counts.get(pin.net, 0) + 1
    parts = sorted((_Part(net, tuple(sorted(columns[net]))) for net in columns if counts[net] > 1),
                   key=lambda part: part.key)

    # doglegs, then tracks
    parts, edges, doglegs = _untangle(parts, pins)
    spans = {part.key: _trunk_span(part, left, right) for part in parts}
    predecessors = {}
    for upper, lower in edges:
        predecessors.setdefault(lower, set()).add(upper)
    tracks, assignment = _track_count(spans, predecessors, blockages)
    height = _channel_height(tracks)

    # shapes
    shapes = []
    trunks = []
    part_numbers = {}
    for part in parts:
        number = part_numbers.get(part.net, 0)
        part_numbers[part.net] = number + 1
        track = assignment[part.key]
        y = _track_y(track, tracks)
        low, high = spans[part.key]
        trunks.append(Trunk(part.net, number, track, y, low, high))
        shapes.append(("Metal2", part.net, low, y - WIRE2 // 2, high, y + WIRE2 // 2))
    shapes += _drops(pins, parts, tracks, assignment, height)
    _check_blockages(shapes, blockages)

    return Channel(
        shapes=tuple(sorted(shapes)),
        pins=tuple((pin.edge, pin.net, pin.x) for pin in pins),
        trunks=tuple(trunks),
        doglegs=tuple(doglegs),
        tracks=tracks,
        pitch=TRACK_PITCH,
        height=height,
    )


# rows and feedthroughs

def lane_spacing(rect):
    """Space a feedthrough across the whole row keeps from a Metal3 rectangle (x1, y1, x2, y2) of it.

    The rectangle is a wide line where it is wider than a wide-metal rule's width on both sides,
    and its parallel run beside the feedthrough is its height.
    """
    x1, y1, x2, y2 = _box(rect, "Metal3 rectangle")
    space = RULES["M3.b"]
    for width, run, wide_space in WIDE_METAL3:
        if min(x2 - x1, y2 - y1) > width and y2 - y1 > run:
            space = max(space, wide_space)
    return space


def free_lanes(rects, left, right):
    """Lanes (x1, x2) within (left, right) where a feedthrough's Metal3 keeps from every Metal3
    rectangle (x1, y1, x2, y2) of a row the space lane_spacing gives, wherever the rectangle lies.

    Each rectangle is judged alone, so a caller whose Metal3 is no set of lone rectangles adds
    the wide parts of its shapes as rectangles of their own.
    """
    left = _integer(left, "row left")
    right = _integer(right, "row right")
    taken = sorted((box[0] - lane_spacing(box), box[2] + lane_spacing(box))
                   for box in (_box(rect, "Metal3 rectangle") for rect in rects))
    lanes = []
    start = left
    for low, high in taken:
        if low > start:
            lanes.append((start, min(low, right)))
        start = max(start, high)
    if start < right:
        lanes.append((start, right))
    return tuple((low, high) for low, high in lanes if high - low >= WIRE3)


def _subtract(intervals, low, high):
    """Closed intervals less the open interval (low, high)."""
    result = []
    for start, end in intervals:
        if end <= low or start >= high:
            result.append((start, end))
            continue
        if start <= low:
            result.append((start, low))
        if end >= high:
            result.append((high, end))
    return result


def _lane_centres(row, left, right):
    """Closed intervals of grid points where a feedthrough's centre line may lie."""
    half = WIRE3 // 2
    centres = []
    for lane in row.lanes:
        if not isinstance(lane, (tuple, list)) or len(lane) != 2:
            raise RoutingError(f"lane {lane!r} of {row.name} is not (x1, x2)")
        low, high = (_integer(value, f"lane of {row.name}") for value in lane)
        start = max(_grid_up(low + half), left + PIN_INSET)
        end = min((high - half) // GRID * GRID, right - PIN_INSET)
        if start <= end:
            centres.append((start, end))
    return centres


def _choose_lane(centres, places):
    """The grid point in centres with the least total distance to places, leftmost on a tie."""
    places = sorted(places)
    medians = (places[(len(places) - 1) // 2], places[len(places) // 2])
    best = None
    for start, end in centres:
        for median in medians:
            x = min(max(median, start), end)
            cost = sum(abs(x - place) for place in places)
            if best is None or (cost, x) < best:
                best = (cost, x)
    return None if best is None else best[1]


def _plan_feedthroughs(rows, pins, left, right):
    """Feedthroughs (net, row index, x) for every net that spans rows."""
    rows_of = {}
    for (index, edge), row_pins in pins.items():
        for pin in row_pins:
            rows_of.setdefault(pin.net, {}).setdefault(index, set()).add(edge)

    free = []
    for index, row in enumerate(rows):
        centres = _lane_centres(row, left, right)
        for pin in pins[(index, "bottom")] + pins[(index, "top")]:
            centres = _subtract(centres, pin.x - DROP_PITCH, pin.x + DROP_PITCH)
        free.append(centres)

    feedthroughs = []
    for net in sorted(rows_of):
        edges = rows_of[net]
        low, high = min(edges), max(edges)
        places = [pin.x for row_pins in pins.values() for pin in row_pins if pin.net == net]
        for index in range(low, high + 1):
            present = edges.get(index, set())
            if (index < high and "top" not in present) or (index > low and "bottom" not in present):
                x = _choose_lane(free[index], places)
                if x is None:
                    raise RoutingError(
                        f"net {net} must cross {rows[index].name}, but no free Metal3 lane is left there")
                feedthroughs.append((net, index, x))
                free[index] = _subtract(free[index], x - DROP_PITCH, x + DROP_PITCH)
    return feedthroughs


def route_stack(rows, left, right, blockages=None):
    """Route the channels between rows stacked from the bottom, with feedthroughs across rows.

    Pins of one net on both edges of one row count as joined inside the row. blockages maps a
    channel index (0 between rows 0 and 1) to that channel's blockages.
    """
    left = _on_grid(left, "stack left")
    right = _on_grid(right, "stack right")
    rows = list(rows)
    if len(rows) < 2:
        raise RoutingError("a stack needs two or more rows")
    blockages = dict(blockages or {})
    for index in blockages:
        if not isinstance(index, int) or not 0 <= index < len(rows) - 1:
            raise RoutingError(f"blockages given for channel {index!r}, which the stack does not have")

    # rows and their pins
    named = []
    pins = {}
    for index, row in enumerate(rows):
        if not isinstance(row, Row):
            raise RoutingError(f"row {index} is not a Row: {row!r}")
        row = Row(_on_grid(row.height, f"height of row {index}"), row.bottom, row.top, row.lanes,
                  row.name or f"row {index}")
        if row.height <= 0:
            raise RoutingError(f"{row.name} has height {row.height}")
        named.append(row)
        pins[(index, "bottom")] = _pins(row.bottom, f"{row.name} bottom")
        pins[(index, "top")] = _pins(row.top, f"{row.name} top")
    rows = named
    if pins[(0, "bottom")]:
        raise RoutingError(f"{rows[0].name} has pins on its bottom edge, where the stack has no channel")
    if pins[(len(rows) - 1, "top")]:
        raise RoutingError(f"{rows[-1].name} has pins on its top edge, where the stack has no channel")

    feedthroughs = _plan_feedthroughs(rows, pins, left, right)

    # channels from the bottom
    channels = []
    for index in range(len(rows) - 1):
        crossing = [(net, x) for net, row, x in feedthroughs if row == index]
        climbing = [(net, x) for net, row, x in feedthroughs if row == index + 1]
        bottom = [(pin.net, pin.x) for pin in pins[(index, "top")]] + crossing
        top = [(pin.net, pin.x) for pin in pins[(index + 1, "bottom")]] + climbing
        try:
            channels.append(route_channel(bottom, top, left, right, blockages.get(index, ())))
        except RoutingError as error:
            raise RoutingError(f"channel between {rows[index].name} and {rows[index + 1].name}: {error}") from None

    # stacking
    shapes = []
    row_y = []
    channel_y = []
    y = 0
    for index, row in enumerate(rows):
        row_y.append(y)
        for net, crossed, x in feedthroughs:
            if crossed == index:
                shapes.append(("Metal3", net, x - WIRE3 // 2, y, x + WIRE3 // 2, y + row.height))
        y += row.height
        if index < len(channels):
            channel_y.append(y)
            shapes += [(layer, net, x1, y1 + y, x2, y2 + y) for layer, net, x1, y1, x2, y2 in channels[index].shapes]
            y += channels[index].height

    return Stack(
        shapes=tuple(sorted(shapes)),
        channels=tuple(channels),
        row_y=tuple(row_y),
        channel_y=tuple(channel_y),
        feedthroughs=tuple(feedthroughs),
        height=y,
    )


# via stacks

# cut, metal below, metal above, size, space, space in arrays over 3 x 3, enclosure below and above
VIA_LEVELS = (
    ("Via3", "Metal3", "Metal4", "V3.a", "V3.b", "V3.b1", "V3.c1", "M4.c1"),
    ("Via4", "Metal4", "Metal5", "V4.a", "V4.b", "V4.b1", "V4.c1", "M5.c1"),
    ("TopVia1", "Metal5", "TopMetal1", "TV1.a", "TV1.b", "TV1.b", "TV1.c", "TV1.d"),
)

# minimum width and area of each metal; TopMetal1 has no area rule
METAL_MINIMA = {
    "Metal3": ("M3.a", "M3.d"),
    "Metal4": ("M4.a", "M4.d"),
    "Metal5": ("M5.a", "M5.d"),
    "TopMetal1": ("TM1.a", None),
}


def via_stack(net, x, y, top="Metal5", cuts=1):
    """Shapes of a via stack centred on (x, y) from a Metal3 pad up to a pad on top.

    Each level is a square array of cuts x cuts vias. Every pad is a square that encloses the
    cuts below and above it by the endcap enclosure on all four sides and meets its metal's
    minimum width and area. top is Metal4, Metal5 (cmim bottom plate) or TopMetal1 (top plate).
    """
    x = _on_grid(x, "via stack x")
    y = _on_grid(y, "via stack y")
    if not isinstance(net, str) or not net:
        raise RoutingError(f"via stack at ({x}, {y}) has no net name")
    if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 1:
        raise RoutingError(f"via stack cuts must be a whole number of at least 1, not {cuts!r}")
    metals = [level[2] for level in VIA_LEVELS]
    if top not in metals:
        raise RoutingError(f"via stack top {top!r} is not one of {', '.join(metals)}")
    levels = VIA_LEVELS[:metals.index(top) + 1]

    shapes = []
    pads = {}
    for cut, below, above, size, space, array_space, enclose_below, enclose_above in levels:
        size = RULES[size]
        pitch = size + RULES[array_space if cuts > 3 else space]
        offset = (cuts - 1) * pitch
        if offset % (2 * GRID) or size % (2 * GRID):
            raise RoutingError(f"{cut} array of {cuts} x {cuts} falls off the grid")
        first = -offset // 2
        for row in range(cuts):
            for column in range(cuts):
                cx = x + first + column * pitch
                cy = y + first + row * pitch
                shapes.append((cut, net, cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2))
        extent = (cuts - 1) * pitch + size
        pads[below] = max(pads.get(below, 0), extent + 2 * RULES[enclose_below])
        pads[above] = max(pads.get(above, 0), extent + 2 * RULES[enclose_above])

    for metal, side in pads.items():
        width, area = METAL_MINIMA[metal]
        side = max(side, RULES[width])
        if area is not None:
            side = max(side, math.isqrt(RULES[area] - 1) + 1)
        half = _width(side) // 2
        shapes.append((metal, net, x - half, y - half, x + half, y + half))
    return tuple(sorted(shapes))


# drawing

def draw(cell, shapes, dx=0, dy=0):
    """Insert shapes (layer, net, x1, y1, x2, y2) in nm into a klayout.db cell, moved by (dx, dy)."""
    import klayout.db as db

    layout = cell.layout()
    if round(layout.dbu * 1000, 9) != 1:
        raise RoutingError(f"the router draws in nm, but the layout's database unit is {layout.dbu} um")
    for layer, _, x1, y1, x2, y2 in shapes:
        if layer not in LAYERS:
            raise RoutingError(f"shape on unknown layer {layer!r}")
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.Box(x1 + dx, y1 + dy, x2 + dx, y2 + dy))
