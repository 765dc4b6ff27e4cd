# PMOS row of the TIA: bias mirror interleaved, tail, load and start-up pull-ups in an n-tap ring
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import GATE_BAR, PIN_PITCH, TAP_WIDTH, VIA_PAD, Drawing, pin_edges, script_inputs, snap, um

sizing, out_path = script_inputs()

GAP = 1.0           # between the active areas of neighbouring devices
PULL_GAP = 1.2      # between the two pull-ups, so that the kick and vss stubs are 2 um apart
CONTACT_GAP = 1.5   # between the second pull-up and the dummy, room for the pull-ups' gate contact
RING_GAP = 1.5      # from any device to the inner edge of the guard ring
STRAP = 0.9         # height of a Metal2 strap over two vias
LINE = 0.5          # height of the Metal2 gate line above the row
LENGTH_LEAST = 0.4  # of a pmosHV channel


# sizing output
def device(name):
    """devices.<name> with its unit's drawn sizes."""
    values = sizing.device(name, "sg13_hv_pmos")
    if values["l_um"] < LENGTH_LEAST:
        sizing.fail(f"field 'devices.{name}.l_um' = {values['l_um']} is under {LENGTH_LEAST} um")
    values.update(unit_width=snap(values["unit_w_um"]), fingers=values["unit_ng"],
                  finger_width=snap(values["finger_um"]))
    return values


bias = device("bias_pmos")
tail = device("tail")
load = device("load")
pull = device("start_pull")
if bias["units"] % 2:
    sizing.fail(f"field 'devices.bias_pmos.units' = {bias['units']} is odd, "
                "so the diode and mirror units can't share a centre")
if pull["fingers"] != 1:
    sizing.fail(f"field 'devices.start_pull.ng' = {pull['ng']}: a pull-up is drawn with one finger")

drawing = Drawing("tia_prow")


def pmos(sizes, fingers=None, width=None):
    fingers = fingers or sizes["fingers"]
    width = width or sizes["unit_width"]
    return {"w": um(width), "l": um(sizes["l_um"]), "ng": fingers}


# row order: the bias units as D M M D about their common centre
quads = bias["units"] // 2
bias_roles = ["bias_diode", "bias_mirror", "bias_mirror", "bias_diode"] * quads
bias_count = len(bias_roles)
dummy_params = pmos(bias, fingers=1, width=bias["finger_width"])
row = [("dummy", dummy_params, bias["finger_width"], False)]
row += [(role, pmos(bias), bias["finger_width"], index >= bias_count / 2) for index, role in enumerate(bias_roles)]
row += [("tail", pmos(tail), tail["finger_width"], False), ("load", pmos(load), load["finger_width"], False)]
row += [("start_pull_a", pmos(pull), None, False), ("start_pull_b", pmos(pull), None, False)]
row += [("dummy", dummy_params, bias["finger_width"], False)]


# The pull-ups are turned a quarter, so that their 20 um channels run up the row
# as the tail's fingers do and the row stays narrow.
pull_active = drawing.active("pmosHV", pmos(pull))
pull_height = snap(pull_active.width())
pull_width = snap(pull_active.height())
top = max(max(height for _, _, height, _ in row if height), pull_height)

devices = []
x = 0.0
for role, params, height, flipped in row:
    if role.startswith("start_pull"):
        bottom = snap(top - pull_height)
        placed = drawing.turned("pmosHV", params, x, bottom)
        devices.append({"role": role, "left": x, "right": snap(x + pull_width), "bottom": bottom,
                        "ends": placed["bars"], "poly": placed["gates"][0], "center": snap(x + pull_width / 2)})
        x = snap(x + pull_width)
    else:
        bottom = snap(top - height)
        columns, gates = drawing.mos("pmosHV", params, x, bottom)
        devices.append({"role": role, "columns": columns, "gates": gates, "bottom": bottom, "flipped": flipped,
                        "left": snap(columns[0] - 0.15), "right": snap(columns[-1] + 0.15),
                        "center": snap((columns[0] + columns[-1]) / 2)})
        x = snap(columns[-1] + 0.15)
    x = snap(x + {"start_pull_a": PULL_GAP, "start_pull_b": CONTACT_GAP}.get(role, GAP))

by_role = {}
for item in devices:
    by_role.setdefault(item["role"], []).append(item)
units = by_role["bias_diode"] + by_role["bias_mirror"]
tail_device, = by_role["tail"]
load_device, = by_role["load"]
pull_a, = by_role["start_pull_a"]
pull_b, = by_role["start_pull_b"]
right_dummy = devices[-1]
row_left = devices[0]["left"]
row_right = devices[-1]["right"]
row_bottom = 0.0
bias_center = snap((min(item["left"] for item in units) + max(item["right"] for item in units)) / 2)

# heights above and inside the row
gate_line = snap(top + 1.6)
bands = {"pbias": snap(top - 0.5), "nbias": snap(top - 1.2), "out": snap(top - 0.6),
         "tail": snap(tail_device["bottom"] + 0.6)}
pull_gate = snap(top - 1.5)
kick_via = snap(top + 0.6)

ring_left = snap(row_left - RING_GAP - TAP_WIDTH)
ring_right = snap(row_right + RING_GAP + TAP_WIDTH)
ring_bottom = snap(row_bottom - RING_GAP - TAP_WIDTH)
ring_top = snap(ring_bottom + drawing.ring_height("ntap1", gate_line + LINE / 2 + RING_GAP + TAP_WIDTH - ring_bottom))
ring_metal_bottom = snap(ring_bottom + TAP_WIDTH / 2)
cell_edges = pin_edges(ring_bottom, ring_top)
cell_bottom, cell_top = cell_edges["bottom"], cell_edges["top"]


def is_drain(item, index):
    """Odd columns are drains; a mirrored unit of odd finger count has them on the even ones."""
    odd_fingers = (len(item["columns"]) - 1) % 2 == 1
    return (index % 2 == 1) != (item["flipped"] and odd_fingers)


# gates: poly bar, contacts and Metal1 strip over each device, up to the gate line
for item in devices:
    if item["role"].startswith("start_pull"):
        continue
    dummy = item["role"] == "dummy"
    drawing.gates(item["columns"], item["gates"], top, dummy=dummy, line=None if dummy else gate_line)

# sources and dummies down to the ring's bottom bar
for item in devices:
    if item["role"].startswith("start_pull"):
        continue
    for index, column in enumerate(item["columns"]):
        if item["role"] == "dummy" or not is_drain(item, index):
            drawing.box("Metal1", column - 0.08, ring_metal_bottom, column + 0.08, item["bottom"] + 0.3)

# drains onto Metal2 straps, one band a net
drains = {"bias_diode": "pbias", "bias_mirror": "nbias", "tail": "tail", "load": "out"}
spans = {}
for item in devices:
    net = drains.get(item["role"])
    if net is None:
        continue
    y = bands[net]
    count = 1 if net in ("pbias", "nbias") else 2
    for index, column in enumerate(item["columns"]):
        if not is_drain(item, index):
            continue
        if y - VIA_PAD / 2 < item["bottom"]:
            drawing.box("Metal1", column - 0.08, y, column + 0.08, item["bottom"] + 0.3)
        drawing.via1(column, y, count=count)
        left, right = spans.get(net, (column, column))
        spans[net] = (min(left, column), max(right, column))

# stubs: places along the row
stubs = {
    "pbias": (snap(bias_center - PIN_PITCH / 2), "top"),
    "nbias": (snap(bias_center + PIN_PITCH / 2), "top"),
    "out": (load_device["center"], "top"),
    "kick": (pull_a["center"], "top"),
    "vss": (snap(pull_b["right"] + 0.6), "top"),
    "tail": (tail_device["center"], "bottom"),
}
for net in ("pbias", "nbias", "tail", "out"):
    left, right = spans[net]
    stub_x = stubs[net][0]
    left, right = min(left, stub_x) - VIA_PAD / 2, max(right, stub_x) + VIA_PAD / 2
    height = VIA_PAD if net in ("pbias", "nbias") else STRAP
    drawing.box("Metal2", left, bands[net] - height / 2, right, bands[net] + height / 2)

# gate line over every pbias gate
gate_centers = [item["center"] for item in devices if item["role"] in drains]
drawing.box("Metal2", min(gate_centers) - VIA_PAD / 2, gate_line - LINE / 2, max(gate_centers) + VIA_PAD / 2,
            gate_line + LINE / 2)

# pull-ups: kick at the top of the first, pull joined at the bottom, vdd at the top of the second
kick_end, pull_end_a = pull_a["ends"][1], pull_a["ends"][0]
pull_end_b, vdd_end = pull_b["ends"][0], pull_b["ends"][1]
drawing.box("Metal1", pull_end_a.left, pull_end_a.bottom, pull_end_b.right, pull_end_b.top)
dummy_column = right_dummy["columns"][0]
drawing.box("Metal1", vdd_end.left, vdd_end.bottom, dummy_column + 0.08, vdd_end.top)
drawing.box("Metal1", pull_a["center"] - 0.08, kick_end.bottom, pull_a["center"] + 0.08, kick_via)
drawing.via1(pull_a["center"], kick_via)

# pull-ups' gates: one poly bridge across both channels to a contact right of the second
vss_x = stubs["vss"][0]
drawing.box("GatPoly", pull_a["poly"].left, pull_gate - 0.18, vss_x + 0.15, pull_gate + 0.18)
drawing.box("Cont", vss_x - 0.08, pull_gate - 0.08, vss_x + 0.08, pull_gate + 0.08)
drawing.via1(vss_x, pull_gate)

# Metal3 stubs to the edges, landing on their straps or lines
landings = {"pbias": [bands["pbias"], gate_line], "nbias": [bands["nbias"]], "out": [bands["out"]],
            "kick": [kick_via], "vss": [pull_gate], "tail": [bands["tail"]]}
for net, (stub_x, edge) in stubs.items():
    for y in landings[net]:
        drawing.via2(stub_x, y)
    if edge == "top":
        drawing.stub(net, stub_x, min(landings[net]) - VIA_PAD / 2, cell_top, ["top"])
    else:
        drawing.stub(net, stub_x, cell_bottom, max(landings[net]) + VIA_PAD / 2, ["bottom"])

# thick oxide over the row, and the guard ring in one n-well
drawing.box("ThickGateOx", row_left - 0.62, row_bottom - 0.62, row_right + 0.62, snap(top + GATE_BAR[1]) + 0.62)
drawing.supply_ring("ntap1", ring_left, ring_bottom, ring_right, ring_top)

drawing.write(out_path)
