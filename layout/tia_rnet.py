# Rf and the bias resistor as interleaved rppd segments in a p-tap guard ring
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import Drawing, TAP_WIDTH, script_arguments, snap, um
from mictra import record
from router import channel_spans, left_edge

spec_path, out_path = script_arguments("spec", "out")
size = record.load(spec_path)

width = size["size.rnet.segment_width_um"]
length = size["size.rnet.segment_length_um"]
order = "D" + size["size.rnet.order"] + "D"

PITCH = snap(width + 1.0)   # segment to segment
TRACK = 0.8                 # Metal2 track pitch in the channels
WIRE = 0.4                  # Metal2 track and Metal3 drop width
CHANNEL_GAP = 1.0           # from the segment ends to the first track
RING_GAP = 1.5              # from the array and its channels to the ring
PIN = 0.8

drawing = Drawing("tia_rnet")

# segments, with a via stack on each end pad
columns = []
for index, kind in enumerate(order):
    x = index * PITCH
    drawing.pcell("rppd", {"w": um(width), "l": um(length), "b": 0}, x, 0.0)
    columns.append(snap(x + width / 2))
bottom_pad = -0.28
top_pad = snap(length + 0.28)

# series chains in drawing order: Rf from vin to fb, Rbias from bias to vss
ends = {}


def chain(kind, first, last, prefix):
    places = [index for index, segment in enumerate(order) if segment == kind]
    node = first
    side = "bottom"
    for number, index in enumerate(places):
        following = last if number == len(places) - 1 else f"{prefix}{number + 1}"
        ends[(index, side)] = node
        side = "top" if side == "bottom" else "bottom"
        ends[(index, side)] = following
        node = following


chain("R", "vin", "fb", "rf")
chain("B", "bias", "vss", "rb")
for index, kind in enumerate(order):
    if kind == "D":
        ends[(index, "bottom")] = ends[(index, "top")] = "vss"

# channels: inner nodes on tracks, ports and vss straight out on Metal3
exits = {"vin", "fb", "bias", "vss"}
tracks = {}
for side in ("bottom", "top"):
    pins = [(net, index) for (index, place), net in ends.items() if place == side and net not in exits]
    tracks[side] = left_edge(channel_spans(pins))
track_count = {side: 1 + max(assignment.values(), default=-1) for side, assignment in tracks.items()}


def track_y(side, track):
    if side == "top":
        return snap(top_pad + CHANNEL_GAP + track * TRACK)
    return snap(bottom_pad - CHANNEL_GAP - track * TRACK)


array_left = columns[0] - width / 2 - 0.2
array_right = columns[-1] + width / 2 + 0.2
ring_left = snap(array_left - RING_GAP - TAP_WIDTH)
ring_right = snap(array_right + RING_GAP + TAP_WIDTH)
ring_bottom = snap(track_y("bottom", max(track_count["bottom"] - 1, 0)) - RING_GAP - TAP_WIDTH)
ring_top = snap(track_y("top", max(track_count["top"] - 1, 0)) + RING_GAP + TAP_WIDTH)
cell_bottom = snap(ring_bottom - 0.4 - PIN)

for (index, side), net in ends.items():
    x = columns[index]
    pad = bottom_pad if side == "bottom" else top_pad
    drawing.via1(x, pad)
    drawing.via2(x, pad)
    if net in tracks[side]:
        target = track_y(side, tracks[side][net])
        drawing.via2(x, target)
    elif net == "vss":
        target = snap(ring_bottom + TAP_WIDTH / 2) if side == "bottom" else snap(ring_top - TAP_WIDTH / 2)
        drawing.via2(x, target)
        drawing.via1(x, target)
    else:
        target = cell_bottom
        drawing.pin("Metal3", net, x - WIRE / 2, cell_bottom, x + WIRE / 2, cell_bottom + PIN)
    drawing.box("Metal3", x - WIRE / 2, min(pad, target), x + WIRE / 2, max(pad, target))

for side, assignment in tracks.items():
    spans = channel_spans(
        [(net, index) for (index, place), net in ends.items() if place == side and net in assignment])
    for net, (left, right) in spans.items():
        y = track_y(side, assignment[net])
        drawing.box("Metal2", columns[left], y - WIRE / 2, columns[right], y + WIRE / 2)

# guard ring on the substrate, tied to vss
drawing.tap_ring("ptap1", ring_left, ring_bottom, ring_right, ring_top)
drawing.pin("Metal1", "vss", ring_left + 0.1, ring_top - TAP_WIDTH + 0.1, ring_left + 2.0, ring_top - 0.1)

drawing.write(out_path)
