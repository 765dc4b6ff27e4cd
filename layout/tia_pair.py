# PMOS input pair of the TIA: A B B A with a dummy at each end, in an n-tap guard ring
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import Drawing, TAP_WIDTH, VIA_PAD, script_arguments, snap, um
from mictra import record

spec_path, out_path = script_arguments("spec", "out")
size = record.load(spec_path)

length = size["size.pair.length_um"]
fingers = size["size.pair.fingers"]
finger_width = size["pair.finger_width_um"]

GAP = 1.0           # between the active areas of neighbouring devices
RING_GAP = 1.5      # from any device to the inner edge of the guard ring
STRAP = 0.9         # height of a Metal2 strap over the fingers
LINE = 0.5          # height of a Metal2 gate line above the row
PIN = 0.8           # length of a pin outside the ring

drawing = Drawing("tia_pair")

# devices along the row
row = [("dummy", 1), ("a", fingers), ("b", fingers), ("b", fingers), ("a", fingers), ("dummy", 1)]
devices = []
x = 0.0
for role, count in row:
    width = finger_width * count
    params = {"w": um(width), "l": um(length), "ng": count}
    cell = drawing.pcell("pmosHV", params, x, 0.0)
    columns = [snap(box.center().x) for box in drawing.boxes(cell, "Metal1", x)]
    gates = [(snap(box.left), snap(box.right)) for box in drawing.boxes(cell, "GatPoly", x)]
    if len(columns) != count + 1 or len(gates) != count:
        raise SystemExit(f"pmosHV with {count} fingers drew {len(columns)} columns and {len(gates)} gates")
    devices.append({"role": role, "columns": columns, "gates": gates})
    active_right = columns[-1] + 0.15
    x = snap(active_right + GAP)

row_left = devices[0]["columns"][0] - 0.15
row_right = devices[-1]["columns"][-1] + 0.15
top = finger_width

# Metal2 straps over the fingers, and gate lines above the row
bands = {name: snap(top * fraction) for name, fraction in
         (("drain_a", 0.2), ("tail", 0.4), ("drain_b", 0.6), ("vdd", 0.8))}
poly_bar = (snap(top + 0.5), snap(top + 0.86))
gate_strip = (snap(top + 0.55), snap(top + 0.81))
lines = {"gate_a": snap(top + 1.6), "gate_b": snap(top + 2.6)}

ring_left = snap(row_left - RING_GAP - TAP_WIDTH)
ring_right = snap(row_right + RING_GAP + TAP_WIDTH)
ring_bottom = snap(-RING_GAP - TAP_WIDTH)
ring_top = snap(lines["gate_b"] + LINE / 2 + RING_GAP + TAP_WIDTH)
cell_left = snap(ring_left - PIN - 0.4)

# poly bar, contacts and Metal1 strip joining each device's gates
for device in devices:
    gates = device["gates"]
    for left, right in gates:
        drawing.box("GatPoly", left, top, right, poly_bar[1])
    drawing.box("GatPoly", gates[0][0], poly_bar[0], gates[-1][1], poly_bar[1])
    centers = [snap((left + right) / 2) for left, right in gates]
    for center in centers:
        drawing.box("Cont", center - 0.08, poly_bar[0] + 0.1, center + 0.08, poly_bar[0] + 0.26)
    if device["role"] == "dummy":
        strip_left, strip_right = device["columns"][0] - 0.08, device["columns"][-1] + 0.08
        for column in device["columns"]:
            drawing.box("Metal1", column - 0.08, top - 0.2, column + 0.08, gate_strip[1])
    else:
        strip_left, strip_right = centers[0] - 0.13, centers[-1] + 0.13
    drawing.box("Metal1", strip_left, gate_strip[0], strip_right, gate_strip[1])
    device["center"] = snap((device["columns"][0] + device["columns"][-1]) / 2)

# source and drain columns up to their straps, two vias each
for device in devices:
    role = device["role"]
    for index, column in enumerate(device["columns"]):
        if role == "dummy":
            outer = index == 0 if device is devices[0] else index == len(device["columns"]) - 1
            if not outer:
                continue
            band = "vdd"
        elif index % 2 == 0:
            band = "tail"
        else:
            band = f"drain_{role}"
        drawing.via1(column, bands[band], count=2)

# gate stubs on Metal1 up to their lines
for device in devices:
    if device["role"] == "dummy":
        continue
    line = lines[f"gate_{device['role']}"]
    center = device["center"]
    drawing.box("Metal1", center - VIA_PAD / 2, gate_strip[0], center + VIA_PAD / 2, line + VIA_PAD / 2)
    drawing.via1(center, line)

# straps and lines leave the ring on Metal2 to pins at the left edge
for name in ("drain_a", "tail", "drain_b"):
    y = bands[name]
    drawing.box("Metal2", cell_left, y - STRAP / 2, row_right, y + STRAP / 2)
    drawing.pin("Metal2", name, cell_left, y - STRAP / 2, cell_left + PIN, y + STRAP / 2)
for name, y in lines.items():
    right = max(device["center"] for device in devices if device["role"] != "dummy") + VIA_PAD / 2
    drawing.box("Metal2", cell_left, y - LINE / 2, right, y + LINE / 2)
    drawing.pin("Metal2", name, cell_left, y - LINE / 2, cell_left + PIN, y + LINE / 2)

# dummies tied to the ring on Metal2
y = bands["vdd"]
for device, ring_x in ((devices[0], ring_left + TAP_WIDTH / 2), (devices[-1], ring_right - TAP_WIDTH / 2)):
    column = device["columns"][0] if device is devices[0] else device["columns"][-1]
    drawing.box("Metal2", min(column, ring_x), y - STRAP / 2, max(column, ring_x), y + STRAP / 2)
    drawing.via1(ring_x, y, count=2)

# one n-well, thick oxide over the row, and the guard ring
drawing.box("ThickGateOx", row_left - 0.62, -0.62, row_right + 0.62, poly_bar[1] + 0.62)
drawing.tap_ring("ntap1", ring_left, ring_bottom, ring_right, ring_top)
drawing.box("NWell", ring_left - 0.24, ring_bottom - 0.24, ring_right + 0.24, ring_top + 0.24)
drawing.pin("Metal1", "vdd", ring_left + 2.0, ring_bottom + 0.1, ring_left + 4.0, ring_bottom + TAP_WIDTH - 0.1)

drawing.write(out_path)
