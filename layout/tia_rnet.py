# Rf and the bias resistor as interleaved rppd segments with a dummy at each end, and Rz beside them,
# in one p-tap guard ring
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import PIN_PITCH, TAP_WIDTH, Drawing, pin_edges, script_inputs, snap, um
from router import channel_spans, left_edge

sizing, out_path = script_inputs()

width = sizing["size.rnet.segment_width_um"]
length = sizing["size.rnet.segment_length_um"]
order = "D" + sizing["size.rnet.order"] + "D"
rz = sizing.passive("rz", w_um=(0.5, 10.0), l_um=(0.5, 200.0), segments=(1, 64))
rz_width, rz_length, rz_segments = rz["w_um"], rz["l_um"], rz["segments"]

GAP = 1.0                   # between neighbouring segment bodies
PAD = 0.28                  # from a body's end to the centre of its contact head
HEAD = 0.3                  # height of the PCell's Metal1 on a contact head
TRACK = 0.8                 # Metal2 track pitch in the channels
WIRE = 0.4                  # Metal2 track width
DROP = 0.4                  # Metal1 drop from a head to its track or to the ring
CHANNEL_GAP = 1.0           # from the heads to the first track
RING_GAP = 1.5              # from the segments and their channels to the ring
BLOCK = 0.2                 # the PCell's salicide block beyond the body's sides

drawing = Drawing("tia_rnet")

# segments: the array, then Rz to its right, all bodies starting at y = 0
kinds = order + "Z" * rz_segments
segments = []
left = 0.0
for kind in kinds:
    body_width, body_length = (rz_width, rz_length) if kind == "Z" else (width, length)
    if segments:
        last = segments[-1]
        left = snap(max(last["left"] + last["width"] + GAP, last["column"] + PIN_PITCH - body_width / 2))
    drawing.pcell("rppd", {"w": um(body_width), "l": um(body_length), "b": 0}, left, 0.0)
    segments.append({"kind": kind, "left": left, "width": body_width, "column": snap(left + body_width / 2),
                     "heads": {"bottom": -PAD, "top": snap(body_length + PAD)}})

# series chains in drawing order
ends = {}


def chain(kind, first, last, prefix, side):
    places = [index for index, segment in enumerate(segments) if segment["kind"] == kind]
    node = first
    for number, index in enumerate(places):
        following = last if number == len(places) - 1 else f"{prefix}{number + 1}"
        ends[(index, side)] = node
        side = "top" if side == "bottom" else "bottom"
        ends[(index, side)] = following
        node = following


# Rf starts on the side that puts fb on the top edge
chain("R", "vin", "fb", "rf", "top" if order.count("R") % 2 == 0 else "bottom")
chain("B", "bias", "vss", "rb", "bottom")
chain("Z", "first_b", "comp", "rz", "bottom")
for index, segment in enumerate(segments):
    if segment["kind"] == "D":
        ends[(index, "bottom")] = ends[(index, "top")] = "vss"

# edges each port leaves on
EDGES = {"vin": ("bottom", "top"), "bias": ("bottom",), "first_b": ("bottom",), "fb": ("top",), "comp": ("top",)}

# channels: inner nodes of Rf and Rbias on Metal2 tracks, reached by Metal1 drops
tracks = {}
for side in ("bottom", "top"):
    pins = [(net, index) for (index, place), net in ends.items()
            if place == side and net not in EDGES and net != "vss" and not net.startswith("rz")]
    tracks[side] = left_edge(channel_spans(pins))
track_count = {side: 1 + max(assignment.values(), default=0) for side, assignment in tracks.items()}
lowest_head = min(segment["heads"]["bottom"] for segment in segments)
highest_head = max(segment["heads"]["top"] for segment in segments)


def track_y(side, track):
    if side == "top":
        return snap(highest_head + CHANNEL_GAP + track * TRACK)
    return snap(lowest_head - CHANNEL_GAP - track * TRACK)


ring_left = snap(segments[0]["left"] - BLOCK - RING_GAP - TAP_WIDTH)
ring_right = snap(segments[-1]["left"] + segments[-1]["width"] + BLOCK + RING_GAP + TAP_WIDTH)
ring_bottom = snap(track_y("bottom", track_count["bottom"] - 1) - WIRE / 2 - RING_GAP - TAP_WIDTH)
ring_top = snap(track_y("top", track_count["top"] - 1) + WIRE / 2 + RING_GAP + TAP_WIDTH)
ring_top = snap(ring_bottom + drawing.ring_height("ptap1", ring_top - ring_bottom))
cell_edges = pin_edges(ring_bottom, ring_top)
ring_middle = {"bottom": snap(ring_bottom + TAP_WIDTH / 2), "top": snap(ring_top - TAP_WIDTH / 2)}

# heads: drops to tracks, to the ring, or up to the ports' stubs
for (index, side), net in ends.items():
    x = segments[index]["column"]
    head = segments[index]["heads"][side]
    if net in EDGES:
        drawing.via1(x, head)
        drawing.via2(x, head)
        reach = [head] + [cell_edges[edge] for edge in EDGES[net]]
        drawing.stub(net, x, min(reach), max(reach), EDGES[net])
    elif net == "vss":
        drawing.box("Metal1", x - DROP / 2, head, x + DROP / 2, ring_middle[side])
    elif net in tracks[side]:
        target = track_y(side, tracks[side][net])
        drawing.box("Metal1", x - DROP / 2, head, x + DROP / 2, target)
        drawing.via1(x, target)

for side, assignment in tracks.items():
    spans = channel_spans(
        [(net, index) for (index, place), net in ends.items() if place == side and net in assignment])
    for net, (first, last) in spans.items():
        y = track_y(side, assignment[net])
        drawing.box("Metal2", segments[first]["column"], y - WIRE / 2, segments[last]["column"], y + WIRE / 2)

# Rz's inner nodes join neighbouring heads on Metal1
for (index, side), net in ends.items():
    if net.startswith("rz") and (index + 1, side) in ends and ends[(index + 1, side)] == net:
        head = segments[index]["heads"][side]
        drawing.box("Metal1", segments[index]["column"], head - HEAD / 2, segments[index + 1]["column"], head + HEAD / 2)

# guard ring on the substrate, tied to vss
drawing.supply_ring("ptap1", ring_left, ring_bottom, ring_right, ring_top)

drawing.write(out_path)
