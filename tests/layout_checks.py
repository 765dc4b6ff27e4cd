"""Drawing the row cells in klayout and the checks every row cell keeps, read back from its GDS.

A row cell brings each port to its top or bottom edge on a Metal3 stub under a labelled pin box,
keeps free Metal3 lanes for the feedthroughs of other rows, and keeps its Metal1 inside its guard
ring. The test module of each cell draws it through draw_all and applies these checks.
"""

import json
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mictra.layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rows"
SIZES = {chip: CASES / f"tia-{chip}.json" for chip in ("rf100k", "rf47k")}
# poly and the metals up to TopMetal1, each with the cut to the next
CHAIN = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1"]
STUB = 0.4
PIN = 0.8
PIN_PITCH = 2.0
LANE = 2.0
METAL3_SPACE = 0.21
WORKERS = 3
TIMEOUT = 120


# drawing
@dataclass(frozen=True)
class Drawn:
    code: int
    output: str
    gds: Path


def run_klayout(script, folder, **arguments):
    """Run a script in `klayout -zz` with the kit's PCells, its TMPDIR in folder, and each argument
    given as -rd name=value; (status, output)."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    # own TMPDIR, because the kit's PCell library writes fixed file names there
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    command = [klayout, "-zz"]
    for name, value in arguments.items():
        command += ["-rd", f"{name}={value}"]
    run = subprocess.run(command + ["-r", str(script)], cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=TIMEOUT)
    return run.returncode, run.stdout + run.stderr


def draw_all(cell, specs, folder):
    """Draw the cell from each sizing output in specs, three klayout runs at a time, each in a
    folder of its own under folder; {name: Drawn}.

    specs maps a name to a path, or to an edit(data) of the rf100k sizing output."""
    generator = ROOT / "layout" / f"{cell}.py"
    paths = {name: edited_sizing(folder, name.replace(" ", "_"), spec) if callable(spec) else spec
             for name, spec in specs.items()}

    def draw(name):
        place = Path(folder) / name.replace(" ", "_")
        place.mkdir(parents=True, exist_ok=True)
        out = place / f"{cell}.gds"
        code, output = run_klayout(generator, place, spec=paths[name], out=out)
        return Drawn(code, output, out)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(specs, pool.map(draw, specs)))


def drawn(result):
    """The GDS of a drawing that must have worked."""
    assert result.code == 0, result.output
    assert result.gds.is_file(), "klayout wrote no GDS"
    return result.gds


def refused(result, message):
    """Faults of a drawing that must have failed with message and written no GDS."""
    faults = []
    if result.code == 0:
        faults.append("klayout ended with status 0")
    if message not in result.output:
        faults.append(f"'{message}' is not in the output: {result.output[-400:]}")
    if result.gds.exists():
        faults.append("a GDS was written")
    return faults


def edited_sizing(folder, name, edit, chip="rf100k"):
    """A copy of the chip's sizing output with edit(data) applied, written to folder/name.json."""
    data = json.loads(SIZES[chip].read_text())
    edit(data)
    path = Path(folder) / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


def garbled_sizing(folder, name, length=500):
    """The first characters of the sizing output alone."""
    path = Path(folder) / f"{name}.json"
    path.write_text(SIZES["rf100k"].read_text()[:length])
    return path


# reading
def read(path):
    """The GDS's one top cell, flattened."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def labels(layout, top, name):
    """(text, position in database units) of each label on a layer."""
    return [(text.string, text.position()) for text in db.Texts(top.begin_shapes_rec(layout.layer(*LAYERS[name])))]


def edited_copy(source, target, edit):
    """A flattened copy of the GDS with edit(layout, top) applied."""
    layout, top = read(source)
    edit(layout, top)
    layout.write(str(target))
    return target


def relabel(names, layer="Metal3.pin"):
    def edit(layout, top):
        for shape in top.shapes(layout.layer(*LAYERS[layer])).each():
            if shape.is_text() and shape.text_string in names:
                shape.text_string = names[shape.text_string]
    return edit


def cut(layers, edge, near, far):
    """An edit that takes a band across the cell, from near to far um inside the edge, out of the
    shapes of each layer, and keeps their labels."""
    def edit(layout, top):
        frame = top.dbbox()
        if edge == "bottom":
            band = db.DBox(frame.left, frame.bottom + near, frame.right, frame.bottom + far)
        else:
            band = db.DBox(frame.left, frame.top - far, frame.right, frame.top - near)
        window = db.Region(band.to_itype(layout.dbu))
        for name in layers:
            shapes = top.shapes(layout.layer(*LAYERS[name]))
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            kept = db.Region(shapes) - window
            shapes.clear()
            shapes.insert(kept)
            for text in texts:
                shapes.insert(text)
    return edit


def add_box(layer, left, bottom, right, top_edge):
    """An edit that adds a box on the layer, its corners given from the cell's lower left corner."""
    def edit(layout, top):
        frame = top.dbbox()
        top.shapes(layout.layer(*LAYERS[layer])).insert(
            db.DBox(frame.left + left, frame.bottom + bottom, frame.left + right, frame.bottom + top_edge))
    return edit


def extract(path, devices=None):
    """Nets from poly up to TopMetal1, named by the labels on the Metal1, Metal2 and Metal3 pins.

    devices(layout, netlist, layers) registers and extracts devices first and returns the
    diffusion layers that connect to Cont. Returns layout, top, netlist and its layers."""
    layout, top = read(path)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.layer(number, datatype)
        make = netlist.make_text_layer if name.endswith(".pin") else netlist.make_polygon_layer
        layers[name] = make(index, name)
    diffusions = devices(layout, netlist, layers) if devices else []
    for name in CHAIN:
        netlist.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        netlist.connect(layers[lower], layers[upper])
    for area in diffusions:
        netlist.connect(area)
        netlist.connect(area, layers["Cont"])
    for metal in ("Metal1", "Metal2", "Metal3"):
        netlist.connect(layers[metal], layers[f"{metal}.pin"])
    netlist.extract_netlist()
    return layout, top, netlist, layers


def mos_fingers(path, polarity):
    """The transistor fingers of a row read off the drawn layers: gate poly over active, p+ active
    under pSD. Each as (gate net, its two ends' nets, place in um); an unlabelled net is ''."""
    def devices(layout, netlist, layers):
        p_active = layers["Activ"] & layers["pSD"]
        n_active = layers["Activ"] - layers["pSD"]
        active, tap = (p_active, n_active) if polarity == "p" else (n_active, p_active)
        gate = layers["GatPoly"] & active
        diffusion = active - layers["GatPoly"]
        for name, layer in (("gate", gate), ("diffusion", diffusion), ("tap", tap)):
            netlist.register(layer, name)
        netlist.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                                {"SD": diffusion, "G": gate, "P": layers["GatPoly"]})
        return [diffusion, tap]

    layout, top, netlist, _ = extract(path, devices)
    circuit = netlist.netlist().circuit_by_name(top.name)
    fingers = []
    for finger in circuit.each_device():
        names = {}
        for terminal in ("S", "G", "D"):
            net = finger.net_for_terminal(terminal)
            names[terminal] = (net.name if net else None) or ""
        fingers.append((names["G"], frozenset((names["S"], names["D"])), finger.trans.disp))
    return layout, top, fingers


# pins on the edges
def _edge(position, frame):
    return "bottom" if position.y - frame.bottom < frame.top - position.y else "top"


def pin_places(path):
    """{(net, edge): [x in um]} of the Metal3 pin labels, each on the edge nearer to it."""
    layout, top = read(path)
    frame = top.bbox()
    places = {}
    for name, position in labels(layout, top, "Metal3.pin"):
        places.setdefault((name, _edge(position, frame)), []).append(position.x * layout.dbu)
    return places


def pin_faults(path, edges):
    """Faults of the edge pins, where edges maps 'bottom' and 'top' to the nets that leave there.

    Each net has one label on each of its edges, on a STUB x PIN pin box on Metal3 whose end is
    on the edge, over a Metal3 stub that reaches the edge from a via; labels of different nets on
    one edge lie PIN_PITCH apart, and every Metal3 shape is a labelled stub."""
    layout, top = read(path)
    frame = top.bbox()
    metal3 = region(layout, top, "Metal3").merged()
    pin_boxes = region(layout, top, "Metal3.pin")
    vias = region(layout, top, "Via2") + region(layout, top, "Via3")
    found = labels(layout, top, "Metal3.pin")
    faults = []
    seen = {}
    for name, position in found:
        edge = _edge(position, frame)
        seen.setdefault((name, edge), []).append(position.x)
        end = frame.bottom if edge == "bottom" else frame.top
        spot = db.Region(db.Box(position, position).enlarged(1))
        boxes = [polygon.bbox() for polygon in pin_boxes.interacting(spot).each()]
        if len(boxes) != 1:
            faults.append(f"label {name} is on {len(boxes)} pin boxes")
            continue
        box = boxes[0]
        size = (box.width() * layout.dbu, box.height() * layout.dbu)
        if abs(size[0] - STUB) > 1e-6 or abs(size[1] - PIN) > 1e-6 or end not in (box.bottom, box.top):
            faults.append(f"pin of {name} at {box} is not {STUB} x {PIN} um on the {edge} edge")
        if not db.Region(box).not_inside(metal3).is_empty():
            faults.append(f"pin of {name} is not on Metal3")
        stub = metal3.interacting(spot)
        reach = stub.bbox().bottom if edge == "bottom" else stub.bbox().top
        if stub.count() != 1 or reach != end:
            faults.append(f"stub of {name} does not reach the {edge} edge")
        elif vias.interacting(stub).is_empty():
            faults.append(f"stub of {name} lands on no via")
    for edge, names in edges.items():
        for name in sorted(names):
            count = len(seen.get((name, edge), []))
            if count != 1:
                faults.append(f"{name} has {count} labels on the {edge} edge, not one")
    for name, edge in sorted(seen):
        if name not in edges.get(edge, ()):
            faults.append(f"label {name} on the {edge} edge is no pin of that edge")
    for edge in ("bottom", "top"):
        places = sorted((x, name) for (name, side), xs in seen.items() if side == edge for x in xs)
        for (x, name), (next_x, next_name) in zip(places, places[1:]):
            distance = (next_x - x) * layout.dbu
            if distance < PIN_PITCH - 1e-6:
                faults.append(f"{edge} pins {name} and {next_name} lie {distance:.3f} um apart")
    unlabelled = metal3.not_interacting(db.Region([db.Box(position, position).enlarged(1) for _, position in found]))
    for polygon in unlabelled.each():
        faults.append(f"Metal3 at {polygon.bbox()} is no pin's stub")
    return faults


# free lanes
def lanes(taken, low, high):
    """Stretches (x1, x2) of LANE um or more between low and high where a Metal3 wire keeps its
    METAL3_SPACE from every Metal3 x-extent (left, right) in taken, all in um."""
    free = []
    start = low
    for left, right in sorted((left - METAL3_SPACE, right + METAL3_SPACE) for left, right in taken) + [(high, high)]:
        if min(left, high) - start >= LANE - 1e-9:
            free.append((start, min(left, high)))
        start = max(start, right)
    return free


def free_lanes(path):
    """Stretches across the cell's whole height with no Metal3 at any height, in each half of the
    cell: {'left': [(x1, x2)], 'right': [...]}. A stretch across the middle counts in each half that
    holds LANE um of it."""
    layout, top = read(path)
    frame = top.dbbox()
    middle = frame.center().x
    taken = [(polygon.bbox().left * layout.dbu, polygon.bbox().right * layout.dbu)
             for polygon in region(layout, top, "Metal3").merged().each()]
    return {"left": lanes(taken, frame.left, middle), "right": lanes(taken, middle, frame.right)}


def fitting(stretches):
    """How many lanes of LANE um fit side by side in the stretches."""
    return sum(int((right - left) / LANE + 1e-9) for left, right in stretches)


def fitting_lanes(path):
    """How many lanes of LANE um fit in each half of the cell: {'left': n, 'right': n}."""
    return {half: fitting(found) for half, found in free_lanes(path).items()}


# guard ring
def ring_faults(path, supply):
    """A guard ring that is not one closed loop of active without gates, Metal1 outside its outer
    edge, and Metal1 labels other than the supply's on the ring."""
    layout, top = read(path)
    ring = region(layout, top, "Activ").merged().not_interacting(region(layout, top, "GatPoly"))
    if ring.count() != 1 or next(ring.each()).holes() != 1:
        return [f"no single closed guard ring: {ring.count()} Activ shapes without a gate"]

    # A derived region merges its shapes again by default, so the flag is set on each one
    # to keep the report to the shape drawn.
    faults = []
    metal1 = region(layout, top, "Metal1")
    metal1.merged_semantics = False
    outside = metal1.not_inside(ring.hulls())
    outside.merged_semantics = False
    for polygon in outside.each():
        faults.append(f"Metal1 at {polygon.bbox()} reaches outside the ring")

    found = labels(layout, top, "Metal1.pin")
    if [name for name, _ in found] != [supply]:
        faults.append(f"Metal1 labels {[name for name, _ in found]} are not {supply} alone")
    for name, position in found:
        if ring.interacting(db.Region(db.Box(position, position).enlarged(1))).is_empty():
            faults.append(f"label {name} is not on the ring")
    if labels(layout, top, "Metal2.pin"):
        faults.append("the cell has Metal2 labels")
    return faults


# box geometry, boxes as (x1, y1, x2, y2)

def too_close(first, second, space):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return dx * dx + dy * dy < space * space


def joined(first, second):
    """Same-layer boxes that share area or an edge of some length."""
    dx = min(first[2], second[2]) - max(first[0], second[0])
    dy = min(first[3], second[3]) - max(first[1], second[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def overlap(first, second):
    dx = min(first[2], second[2]) - max(first[0], second[0])
    dy = min(first[3], second[3]) - max(first[1], second[1])
    return dx > 0 and dy > 0


def groups(items, linked):
    """The group of each item, where linked(first, second) joins two items into one group."""
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i in range(len(items)):
        for j in range(i + 1, len(items)):
            if linked(items[i], items[j]):
                parent[root(i)] = root(j)
    return [root(index) for index in range(len(items))]
