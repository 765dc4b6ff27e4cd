# PMOS input pair of the TIA: A B B A with a dummy at each end, in an n-tap guard ring.
# Every port but vdd leaves through the top edge on a Metal3 stub, mirrored about the row's centre.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import GATE_BAR, METAL2_SPACE, TAP_WIDTH, VIA_PAD, Drawing, pin_edges, script_inputs, snap, um

sizing, out_path = script_inputs()

length = sizing["size.pair.length_um"]
fingers = sizing["size.pair.fingers"]
finger_width = sizing["pair.finger_width_um"]

GAP = 1.0           # between the active areas of neighbouring devices
RING_GAP = 1.5      # from the row and the lines above it to the guard ring
STRAP = 0.9         # height of a Metal2 strap over the fingers
LINE = 0.5          # height of a Metal2 line above the row
LINE_PITCH = 1.0
RISER = 0.4         # width of a Metal2 riser beside the row
INNER = 0.45        # from the row's end to the centre of the tail's riser
OUTER = 1.15        # from the row's end to the centre of a drain's riser

# Each drain rises at its own end of the row, on the outer riser, and the tail rises at both ends
# on the inner one. The tail's strap lies above the drains' and its line below theirs, so that no
# Metal2 wire crosses another and the tail's line screens the drains' lines from the gate lines.
STRAP_HEIGHTS = {"drain_a": 0.25, "drain_b": 0.5, "tail": 0.75}
TIE_HEIGHT = 0.875

# stub offsets from the row's centre
STUBS = {"drain_a": -5.0, "gate_a": -2.0, "tail": 0.0, "gate_b": 2.0, "drain_b": 5.0}


drawing = Drawing("tia_pair")

# devices along the row
row = [("dummy", 1), ("a", fingers), ("b", fingers), ("b", fingers), ("a", fingers), ("dummy", 1)]
devices = []
x = 0.0
for role, count in row:
    width = finger_width * count
    params = {"w": um(width), "l": um(length), "ng": count}
    columns, gates = drawing.mos("pmosHV", params, x, 0.0)
    devices.append({"role": role, "columns": columns, "gates": gates})
    active_right = columns[-1] + 0.15
    x = snap(active_right + GAP)

row_left = devices[0]["columns"][0] - 0.15
row_right = devices[-1]["columns"][-1] + 0.15
centre = snap((row_left + row_right) / 2)
top = finger_width

# heights of the straps and the lines above the row
bands = {name: snap(top * fraction) for name, fraction in STRAP_HEIGHTS.items()}
heights = sorted(bands.values())
if min(upper - lower for lower, upper in zip(heights, heights[1:])) < STRAP + METAL2_SPACE:
    sizing.fail(f"field 'size.pair.fingers': finger width {top:g} um leaves no room for three straps of {STRAP} um")
lines = {"gate_a": snap(top + 1.6)}
lines["gate_b"] = snap(lines["gate_a"] + LINE_PITCH)
lines["tail"] = snap(lines["gate_b"] + LINE_PITCH)
lines["drain_a"] = lines["drain_b"] = snap(lines["tail"] + LINE_PITCH)
stubs = {name: snap(centre + offset) for name, offset in STUBS.items()}

# risers beside the row, mirrored about its centre
inner = (snap(row_left - INNER), snap(row_right + INNER))
outer = (snap(row_left - OUTER), snap(row_right + OUTER))

ring_left = snap(row_left - RING_GAP - TAP_WIDTH)
ring_right = snap(row_right + RING_GAP + TAP_WIDTH)
ring_bottom = snap(-RING_GAP - TAP_WIDTH)
ring_top = snap(ring_bottom + drawing.ring_height(
    "ntap1", max(lines.values()) + LINE / 2 + RING_GAP + TAP_WIDTH - ring_bottom))
cell_top = pin_edges(ring_bottom, ring_top)["top"]

# poly bar, contacts and Metal1 strip joining each device's gates
for device in devices:
    drawing.gates(device["columns"], device["gates"], top, dummy=device["role"] == "dummy")
    device["center"] = snap((device["columns"][0] + device["columns"][-1]) / 2)

# source and drain columns up to their straps, two vias each
for device in devices:
    role = device["role"]
    if role == "dummy":
        continue
    for index, column in enumerate(device["columns"]):
        band = "tail" if index % 2 == 0 else f"drain_{role}"
        drawing.via1(column, bands[band], count=2)

# gate stubs on Metal1 up to their lines
for device in devices:
    if device["role"] == "dummy":
        continue
    drawing.gate_riser(device["center"], top, lines[f"gate_{device['role']}"])

# gate lines over their stubs and the landing of their Metal3 stub
for name in ("gate_a", "gate_b"):
    role = name[-1]
    places = [device["center"] for device in devices if device["role"] == role] + [stubs[name]]
    y = lines[name]
    drawing.box("Metal2", min(places) - VIA_PAD / 2, y - LINE / 2, max(places) + VIA_PAD / 2, y + LINE / 2)

# straps across the row, with the risers and lines that take them above it
half = RISER / 2
straps = {
    "drain_a": (outer[0], inner[1]),
    "drain_b": (inner[0], outer[1]),
    "tail": inner,
}
for name, (left, right) in straps.items():
    y = bands[name]
    drawing.box("Metal2", left - half, y - STRAP / 2, right + half, y + STRAP / 2)
climbs = [("tail", inner[0]), ("tail", inner[1]), ("drain_a", outer[0]), ("drain_b", outer[1])]
for name, x in climbs:
    drawing.box("Metal2", x - half, bands[name] - STRAP / 2, x + half, lines[name] + LINE / 2)
spans = {
    "tail": (inner[0] - half, inner[1] + half),
    "drain_a": (outer[0] - half, stubs["drain_a"] + VIA_PAD / 2),
    "drain_b": (stubs["drain_b"] - VIA_PAD / 2, outer[1] + half),
}
for name, (left, right) in spans.items():
    y = lines[name]
    drawing.box("Metal2", left, y - LINE / 2, right, y + LINE / 2)

# Metal3 stubs from their lines up to pins on the top edge
for name, x in stubs.items():
    y = lines[name]
    drawing.via2(x, y)
    drawing.stub(name, x, y - VIA_PAD / 2, cell_top, ["top"])

# dummies tied to the ring on Metal1
tie = (snap(top * TIE_HEIGHT - 0.25), snap(top * TIE_HEIGHT + 0.25))
inner_left = ring_left + TAP_WIDTH - 0.08
inner_right = ring_right - TAP_WIDTH + 0.08
drawing.box("Metal1", inner_left, tie[0], devices[0]["columns"][0] + 0.08, tie[1])
drawing.box("Metal1", devices[-1]["columns"][-1] - 0.08, tie[0], inner_right, tie[1])

# thick oxide over the row, and the guard ring in one n-well
drawing.box("ThickGateOx", row_left - 0.62, -0.62, row_right + 0.62, snap(top + GATE_BAR[1]) + 0.62)
drawing.supply_ring("ntap1", ring_left, ring_bottom, ring_right, ring_top)

drawing.write(out_path)
