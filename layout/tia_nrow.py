"""NMOS row of the TIA: the mirror as A B B A with dummies, the second stage, the bias group and start-up.

The mirror's units and dummies are turned a quarter, so that their 20 um channels run up the row, with
their drains on two Metal2 tracks over their tops and their sources on the ring. The second stage and
the bias group hang from one gate line at y = 0 as columns, and the start-up devices lie under the bias
group, below its three tracks, start_sense turned. Every port leaves on a Metal3 stub to the top or
bottom edge.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import (GATE_BAR, GATE_STRIP, PIN_PITCH, STUB, TAP_WIDTH, VIA, VIA_PAD, VIA_SPACE, Drawing,
                    pin_edges, script_inputs, snap, um)

sizing, out_path = script_inputs()

GAP = 1.0           # between start_sense and start_kick
MIRROR_GAP = 0.7    # between the mirror's units, room for a column of gate contacts
BIAS_GAP = 0.6      # between the second stage and the bias group's units
OXIDE_SPACE = 0.27  # from the devices' thick oxide to the ring's taps (TGO.b)
RING_GAP = 0.3      # from poly and metal outside the thick oxide to the inner edge of the guard ring
TRACK = 0.65        # Metal2 track pitch
TRACK_GAP = 0.5     # from the bottom of a column to the first track under it
LOWER_GAP = 0.6     # from the lowest track to the start-up devices under it
TRACK_SPLIT = 1.2   # between the mirror's two drain tracks, which keeps first_a and first_b apart
WIRE = 0.4          # Metal2 track width
DROP = 0.2          # Metal1 from a column or bar to its track
OVERLAP = 0.2       # of a drop on its column
BAR = 0.26          # Metal1 over a column of gate contacts
TAB = 0.46          # poly beyond a turned gate's end that carries its contacts
CONTACT_PITCH = 0.34
PIN_OFFSET = 1.0    # first_a and first_b stubs on either side of the mirror's centre
LANE = 2.0          # free Metal3 lane for the feedthroughs of other rows
KICK_OFFSET = 1.5   # kick's stub left of the bias group's end, the vss stub PIN_PITCH right of it
VIA_PITCH = VIA + VIA_SPACE


def device(name):
    """One drawn unit of a device record: finger width, length and fingers."""
    values = sizing.device(name, "sg13_hv_nmos")
    return {"finger": snap(values["finger_um"]), "length": values["l_um"], "fingers": values["unit_ng"],
            "units": values["units"]}


# sizes
mirror = device("mirror")
second = device("second")
bias_unit = device("bias_unit")
bias_k = device("bias_k")
start_sense = device("start_sense")
start_kick = device("start_kick")
k = sizing.field("bias.k", int)

if mirror["units"] != 2:
    sizing.fail(f"field 'devices.mirror.units' = {mirror['units']}: the mirror is drawn A B B A from two units "
                "a side")
if mirror["fingers"] != 1:
    sizing.fail(f"field 'devices.mirror.ng' = {mirror['fingers'] * mirror['units']}: a mirror unit is drawn as "
                "one turned finger")
for name, unit in (("second", second), ("bias_unit", bias_unit), ("start_sense", start_sense),
                   ("start_kick", start_kick)):
    if unit["units"] != 1:
        sizing.fail(f"field 'devices.{name}.units' = {unit['units']}: drawn as one device")
if bias_k["units"] != k or k < 1:
    sizing.fail(f"field 'devices.bias_k.units' = {bias_k['units']} differs from field 'bias.k' = {k}")
if any(bias_k[key] != bias_unit[key] for key in ("finger", "length", "fingers")):
    sizing.fail("field 'devices.bias_k': a unit differs from 'devices.bias_unit'")


def params(unit):
    return {"w": um(unit["finger"] * unit["fingers"]), "l": um(unit["length"]), "ng": unit["fingers"]}


drawing = Drawing("tia_nrow")


def turned(unit, left, top):
    """An nmosHV turned a quarter, its active from x = left and down from y = top, with its parts."""
    height = drawing.active("nmosHV", params(unit)).width()
    placed = drawing.turned("nmosHV", params(unit), left, top - height)
    box = placed["active"]
    return {"bars": placed["bars"], "gates": placed["gates"], "left": snap(box.left), "right": snap(box.right),
            "bottom": snap(box.bottom), "top": snap(box.top), "center": snap((box.left + box.right) / 2)}


landings_on_tracks = {}


def land(net, x):
    """A Metal1 column of the net meets its track at x; the vias are drawn once the tracks lie."""
    landings_on_tracks.setdefault(net, []).append(x)


def contacts(x, ys):
    for y in ys:
        drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tab(gate_end, side, bottom, top):
    """Poly beyond a turned gate's end on the given side (-1 left, +1 right); the x of its contacts."""
    outer = snap(gate_end + side * TAB)
    drawing.box("GatPoly", gate_end, bottom, outer, top)
    return snap(gate_end + side * TAB / 2)


# heights: the gate line over the columns, the mirror level with its top, and the mirror's two drain
# tracks over the mirror's gates
mirror_top = GATE_BAR[1]
first_b_y = 0.0
first_a_y = snap(first_b_y - TRACK_SPLIT)

# mirror: D A B B A D, each turned with its drain on top and its source at the bottom
mirror_roles = ["dummy", "mirror_a", "mirror_b", "mirror_b", "mirror_a", "dummy"]
units = []
x = 0.0
for role in mirror_roles:
    units.append(dict(turned(mirror, x, mirror_top), role=role))
    x = snap(units[-1]["right"] + MIRROR_GAP)
left_dummy, a_left, b_left, b_right, a_right, right_dummy = units
mirror_center = snap((a_left["left"] + a_right["right"]) / 2)
gate = a_left["gates"][0]

# gates of A and B: one poly sheet over each outer gap, its contacts near the top, each joined to
# the A unit's drain beside it
gate_columns = []
for a, b in ((a_left, b_left), (b_right, a_right)):
    drawing.box("GatPoly", a["right"], gate.bottom, b["left"], gate.top)
    column = snap((a["right"] + b["left"]) / 2)
    rows = [snap(gate.top - 0.2 - index * CONTACT_PITCH) for index in range(3)]
    contacts(column, rows)
    diode = a_left if a is a_left else a_right
    drain = diode["bars"][-1]
    drawing.box("Metal1", column - BAR / 2, min(rows[-1] - 0.13, first_a_y), column + BAR / 2, drain.top)
    land("first_a", column)
    drawing.box("Metal1", min(drain.left, column), drain.bottom, max(drain.right, column), drain.top)
    gate_columns.append(column)

# B drains rise to their track at the units' centres
for unit in (b_left, b_right):
    drain = unit["bars"][-1]
    drawing.box("Metal1", unit["center"] - DROP / 2, first_b_y, unit["center"] + DROP / 2, drain.top)
    land("first_b", unit["center"])

# dummies: gate, drain and source joined on the outer side
for unit, side in ((left_dummy, -1), (right_dummy, 1)):
    end = unit["left"] if side < 0 else unit["right"]
    dummy_gate = unit["gates"][0]
    column = tab(snap(end + side * 0.18), side, dummy_gate.bottom, dummy_gate.top)
    contacts(column, [snap(dummy_gate.bottom + 0.2 + index * CONTACT_PITCH) for index in range(3)])
    bottom_bar, top_bar = unit["bars"]
    drawing.box("Metal1", column - BAR / 2, bottom_bar.bottom, column + BAR / 2, top_bar.top)
    for bar in (bottom_bar, top_bar):
        drawing.box("Metal1", column, bar.bottom, unit["center"], bar.top)
row_left = snap(left_dummy["left"] - 0.18 - TAB)
mirror_right = snap(right_dummy["right"] + 0.18 + TAB)

# second stage and bias group hang from y = 0 as columns
line = []
x = snap(mirror_right + BIAS_GAP)
roles = [("second", second, "first_b", "vss", "out")]
bias_roles = [("bias_k", bias_k, "nbias", "source_k", "pbias")] * k
bias_roles.insert(k // 2, ("bias_unit", bias_unit, "nbias", "vss", "nbias"))
roles += bias_roles
for index, (role, unit, gate_net, source, drain) in enumerate(roles):
    if index > 0:
        x = snap(x + BIAS_GAP)
    fingers = unit["fingers"]
    columns, gates = drawing.mos("nmosHV", params(unit), x, -unit["finger"])
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    line.append({"role": role, "gate": gate_net, "columns": columns, "nets": nets, "gates": gates,
                 "bottom": -unit["finger"], "left": snap(columns[0] - 0.15), "right": snap(columns[-1] + 0.15)})
    x = line[-1]["right"]
second_item = line[0]
bias_items = line[1:]
unit_item = next(item for item in bias_items if item["role"] == "bias_unit")
unit_index = bias_items.index(unit_item)
bias_left = bias_items[0]["left"]
bias_right = bias_items[-1]["right"]
bias_bottom = min(item["bottom"] for item in bias_items)

# gate lines: the second's own, and one strip over the bias group tied to the unit's drain
for group in ([second_item], bias_items):
    net = group[0]["gate"]
    centers = [center for item in group for center in drawing.gate_bar(item["gates"], 0.0)]
    strip = [centers[0] - 0.13, centers[-1] + 0.13]
    for item in group:
        for column, column_net in zip(item["columns"], item["nets"]):
            if column_net == net:
                drawing.tie(column, 0.0)
                strip = [min(strip[0], column - 0.08), max(strip[1], column + 0.08)]
    drawing.gate_strip(strip[0], strip[1], 0.0)
# first_b reaches the second's gate strip on a via between its columns, with Metal1 only as wide as
# the via's enclosure so that it clears the columns
second_gate = snap((second_item["gates"][0][0] + second_item["gates"][0][1]) / 2)
drawing.box("Via1", second_gate - VIA / 2, first_b_y - VIA / 2, second_gate + VIA / 2, first_b_y + VIA / 2)
drawing.box("Metal1", second_gate - VIA / 2 - 0.01, first_b_y - VIA / 2 - 0.05, second_gate + VIA / 2 + 0.01,
            GATE_STRIP[1])

# tracks under the line
out_y = snap(second_item["bottom"] - TRACK_GAP)
source_k_y = snap(bias_bottom - TRACK_GAP)
pbias_y = snap(source_k_y - TRACK)
nbias_y = snap(pbias_y - TRACK)
tracks = {"first_a": first_a_y, "first_b": first_b_y, "out": out_y, "source_k": source_k_y,
          "pbias": pbias_y, "nbias": nbias_y}
reach = {net: [] for net in tracks}
reach["first_a"] += gate_columns
reach["first_b"] += [b_left["center"], b_right["center"], second_gate]
vss_drops = []      # (x, top) of Metal1 from a bar or column down to the ring's lower bar
vss_rises = []      # x of the bias unit's sources, which reach the ring's upper bar on Metal2

for item in line:
    for column, net in zip(item["columns"], item["nets"]):
        top = item["bottom"] + OVERLAP
        if net == "vss" and item is second_item:
            vss_drops.append((column, top))
        elif net == "vss":
            vss_rises.append(column)
        elif net in ("out", "source_k", "pbias"):
            drawing.box("Metal1", column - DROP / 2, tracks[net], column + DROP / 2, top)
            land(net, column)
            reach[net].append(column)
nbias_columns = [column for column, net in zip(unit_item["columns"], unit_item["nets"]) if net == "nbias"]
nbias_x = nbias_columns[len(nbias_columns) // 2]
drawing.box("Metal1", nbias_x - DROP / 2, nbias_y, nbias_x + DROP / 2, unit_item["bottom"] + OVERLAP)
land("nbias", nbias_x)
reach["nbias"].append(nbias_x)
for unit in units:
    vss_drops.append((unit["center"], unit["bars"][0].top))

# start-up under the bias group: start_sense turned, start_kick beside it with its gate tab down at
# start_sense's drain bar, and the kick stub right of both
lower_top = snap(nbias_y - LOWER_GAP)
kick_x = snap(bias_right - KICK_OFFSET)
kick_active = drawing.active("nmosHV", params(start_kick))
kick_left = snap(kick_x - VIA_PAD / 2 - 0.4 - kick_active.width())
sense_right = snap(kick_left - GAP)
sense_left = snap(sense_right - start_sense["finger"])
if sense_left - 0.18 - TAB < bias_left:
    raise RuntimeError(f"start_sense and start_kick, {bias_right - sense_left + 0.18 + TAB:.3f} um wide, "
                       f"overhang the bias group, {bias_right - bias_left:.3f} um wide")
sense = turned(start_sense, sense_left, lower_top)
sense_bars = sense["bars"]
kick_bars = sense_bars[1::2]
kick_y = snap(kick_bars[0].center().y)

# start_sense's gates: one tab on the left, up to the nbias track
sense_column = tab(snap(sense_left - 0.18), -1, sense["gates"][0].bottom, sense["gates"][-1].top)
gate_rows = [snap(box.center().y) for box in sense["gates"]]
contacts(sense_column, gate_rows)
drawing.box("Metal1", sense_column - BAR / 2, gate_rows[0] - 0.13, sense_column + BAR / 2, nbias_y)
land("nbias", sense_column)
reach["nbias"].append(sense_column)

# start_sense's sources: the lowest bar to the ring, the others joined to it on Metal2
vss_drops.append((sense["center"], sense_bars[0].top))
source_bars = sense_bars[0::2]
if len(source_bars) > 1:
    for bar in source_bars:
        drawing.via1(sense["center"], snap(bar.center().y))
    drawing.box("Metal2", sense["center"] - VIA_PAD / 2, snap(source_bars[0].center().y),
                sense["center"] + VIA_PAD / 2, snap(source_bars[-1].center().y))

# start_kick, its top level with start_sense's
kick_bottom = snap(lower_top - kick_active.height())
kick_columns, kick_gates = drawing.mos("nmosHV", params(start_kick), kick_left - kick_active.left,
                                       kick_bottom - kick_active.bottom)
for left, right in kick_gates:
    drawing.box("GatPoly", left, kick_y - 0.2, right, kick_bottom)
    contacts(snap((left + right) / 2), [kick_y])
drawing.box("GatPoly", kick_gates[0][0], kick_y - 0.2, kick_gates[-1][1], kick_y + 0.2)
for index, column in enumerate(kick_columns):
    net = "nbias" if index % 2 == 0 else "pbias"
    drawing.box("Metal1", column - DROP / 2, lower_top - OVERLAP, column + DROP / 2, tracks[net])
    land(net, column)
    reach[net].append(column)

# kick: start_sense's drain bars joined on the right, on to start_kick's gate and the stub
kick_join = snap(sense_right + 0.45)
for bar in kick_bars:
    drawing.box("Metal1", bar.right - 0.1, bar.bottom, kick_join + BAR / 2, bar.top)
drawing.box("Metal1", kick_join - BAR / 2, kick_bars[0].bottom, kick_join + BAR / 2, kick_bars[-1].top)
drawing.box("Metal1", kick_join - BAR / 2, kick_y - BAR / 2, kick_x, kick_y + BAR / 2)
drawing.via1(kick_x, kick_y)

# places of the pins
source_k_x = snap((unit_item["right"] + bias_items[unit_index + 1]["left"]) / 2) if unit_index + 1 < len(
    bias_items) else snap(unit_item["right"] + BIAS_GAP / 2)
pbias_x = snap((bias_items[unit_index - 1]["right"] + unit_item["left"]) / 2) if unit_index > 0 else snap(
    unit_item["left"] - BIAS_GAP / 2)
out_columns = [column for column, net in zip(second_item["columns"], second_item["nets"]) if net == "out"]
out_x = out_columns[len(out_columns) // 2]
row_right = max(bias_right, snap(kick_x + VIA_PAD / 2))
pins = {"bottom": {"first_a": snap(mirror_center - PIN_OFFSET),
                   "first_b": snap(mirror_center + PIN_OFFSET),
                   "out": out_x,
                   "pbias": pbias_x,
                   "nbias": nbias_x,
                   "kick": kick_x,
                   "vss": snap(kick_x + PIN_PITCH)},
        "top": {"first_b": snap(mirror_center + PIN_OFFSET),
                "out": out_x,
                "source_k": source_k_x}}
for places in pins.values():
    for net, place in places.items():
        if net in reach:
            reach[net].append(place)

# ring round everything: the taps keep TGO.b from the devices' own thick oxide, and RING_GAP from
# the poly and metal outside it
oxide = drawing.top.dbbox_per_layer(drawing.layer("ThickGateOx"))
lowest = min(snap(kick_y - 0.2), *(y - VIA_PAD / 2 for y in tracks.values()))
ring_left = snap(min(oxide.left - OXIDE_SPACE, row_left - RING_GAP) - TAP_WIDTH)
ring_right = snap(max(oxide.right + OXIDE_SPACE, row_right + RING_GAP) + TAP_WIDTH)
ring_top = snap(max(oxide.top + OXIDE_SPACE, GATE_BAR[1] + RING_GAP) + TAP_WIDTH)
ring_bottom = snap(min(oxide.bottom - OXIDE_SPACE, lowest - RING_GAP) - TAP_WIDTH)
ring_bottom = snap(ring_top - drawing.ring_height("ptap1", ring_top - ring_bottom))

# free lanes: two or more in each half of the cell
stubs = sorted({x for places in pins.values() for x in places.values()})
middle = (ring_left + ring_right) / 2
for low, high in ((ring_left, middle), (middle, ring_right)):
    free = 0
    start = low
    for left, right in [(x - STUB / 2, x + STUB / 2) for x in stubs] + [(high, high)]:
        if min(left, high) - start >= LANE:
            free += 1
        start = max(start, right)
    if free < 2:
        raise RuntimeError(f"{free} free Metal3 lanes between x = {low:.3f} and {high:.3f} um, not two")

lower_bar = snap(ring_bottom + TAP_WIDTH / 2)
upper_bar = snap(ring_top - TAP_WIDTH / 2)
cell_edges = pin_edges(ring_bottom, ring_top)
cell_bottom, cell_top = cell_edges["bottom"], cell_edges["top"]

# vss: Metal1 down to the ring's lower bar, and the bias unit's sources up to its upper bar on Metal2
for x, top in vss_drops:
    drawing.box("Metal1", x - DROP / 2, lower_bar, x + DROP / 2, top)
for x in vss_rises:
    low = -0.35
    drawing.via1(x, low)
    drawing.via1(x, upper_bar)
    drawing.box("Metal2", x - VIA_PAD / 2, low, x + VIA_PAD / 2, upper_bar)

# Via1 onto the tracks: landings closer than a via pitch share one via under a Metal1 bridge
for net, places in landings_on_tracks.items():
    y = tracks[net]
    places = sorted(places)
    clusters = [[places[0]]]
    for place in places[1:]:
        if place - clusters[-1][-1] < VIA_PITCH:
            clusters[-1].append(place)
        else:
            clusters.append([place])
    for cluster in clusters:
        drawing.via1(cluster[0], y)
        if len(cluster) > 1:
            drawing.box("Metal1", cluster[0], y - VIA_PAD / 2, cluster[-1], y + VIA_PAD / 2)

# Metal2 tracks
for net, places in reach.items():
    y = tracks[net]
    drawing.box("Metal2", min(places) - WIRE / 2, y - WIRE / 2, max(places) + WIRE / 2, y + WIRE / 2)

# pins: Metal3 stubs from their landings to the edges
landings = dict(tracks, kick=kick_y, vss=lower_bar)
for net, y in landings.items():
    sides = [side for side, places in pins.items() if net in places]
    if not sides:
        continue
    x = pins[sides[0]][net]
    if any(pins[side][net] != x for side in sides):
        raise RuntimeError(f"the {net} stubs on the two edges lie at different places")
    if net == "vss":
        drawing.via1(x, y)
    drawing.via2(x, y)
    low = cell_bottom if "bottom" in sides else y - VIA_PAD / 2
    high = cell_top if "top" in sides else y + VIA_PAD / 2
    drawing.stub(net, x, low, high, sides)

# one thick oxide over the devices' own, which merges the gaps between them (TGO.e), and the
# guard ring at vss
drawing.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
drawing.supply_ring("ptap1", ring_left, ring_bottom, ring_right, ring_top)

drawing.write(out_path)
