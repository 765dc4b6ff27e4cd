"""The TIA's five drawn rows read from their GDS and routed as one stack by the channel router."""

import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import router  # noqa: E402
import rows  # noqa: E402
from layout_checks import groups, joined, too_close  # noqa: E402
from rows import RowCell, RowReadError, instance_nets, placed, read_row, renamed  # noqa: E402
from router import RULES, Row, route_stack  # noqa: E402

from mictra import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rows"
STACK = ("tia_pair", "tia_prow", "tia_nrow", "tia_rnet", "tia_caps")
ALIGN = "centre"

# nets that must cross a row, from the rows' ports as the block places them
CROSSINGS = {("first_a", "tia_prow"), ("first_b", "tia_prow"), ("vin", "tia_prow"), ("vin", "tia_nrow"),
             ("out", "tia_rnet")}

# kit spacing in nm, and the wide-metal rule M3.e: a line wider than 390 nm with a parallel run
# over 1 um keeps 240 nm
SPACE = {"Metal2": RULES["M2.b"], "Via2": RULES["V2.b"], "Metal3": RULES["M3.b"]}
WIDE = 390
RUN = 1000
WIDE_SPACE = RULES["M3.e"]

# gate (GatPoly over Activ) and poly resistor body (PolyRes), as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)


# drawing and reading

def start(cell, folder, sizes):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    out = folder / f"{cell}.gds"
    # own TMPDIR per run, because the kit's PCell library writes fixed file names there
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    process = subprocess.Popen(
        [klayout, "-zz", "-rd", f"spec={sizes}", "-rd", f"out={out}", "-r", str(ROOT / "layout" / f"{cell}.py")],
        cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return process, out


@pytest.fixture(scope="module", params=["rf100k", "rf47k"])
def sizes(request):
    return CASES / f"tia-{request.param}.json"


@pytest.fixture(scope="module")
def gds(tmp_path_factory, sizes):
    """The five rows drawn side by side, since each run spends most of its time loading the PCells."""
    started = {cell: start(cell, tmp_path_factory.mktemp(cell), sizes) for cell in STACK}
    paths = {}
    for cell, (process, out) in started.items():
        stdout, stderr = process.communicate(timeout=120)
        assert process.returncode == 0, f"{cell}: {stdout}{stderr}"
        assert out.is_file(), f"{cell}: klayout wrote no GDS"
        paths[cell] = out
    return paths


@pytest.fixture(scope="module")
def nets(tmp_path_factory, sizes):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.render(sizes, folder)
    return instance_nets((folder / "tia.spice").read_text(), "tia")


@pytest.fixture(scope="module")
def cells(gds, nets):
    return [renamed(read_row(gds[cell], cell), nets[cell]) for cell in STACK]


@pytest.fixture(scope="module")
def stack(cells):
    placed_rows, offsets, (left, right) = placed(cells, ALIGN)
    return route_stack(placed_rows, left, right), offsets


def summary(cells, stack):
    """Channel heights and feedthroughs of a routed stack, in um."""
    routed, offsets = stack
    moves = ", ".join(f"{cell.name} {offset / 1000:.3f}" for cell, offset in zip(cells, offsets))
    lines = [f"{ALIGN} aligned, offsets {moves} um"]
    for index, channel in enumerate(routed.channels):
        lines.append(f"channel {cells[index].name} to {cells[index + 1].name}: {channel.tracks} tracks, "
                     f"{channel.height / 1000:.3f} um, doglegs {list(channel.doglegs)}")
    for net, index, x in routed.feedthroughs:
        lines.append(f"feedthrough {net} across {cells[index].name} at x = {x / 1000:.3f} um")
    lines.append(f"stack height {routed.height / 1000:.3f} um")
    return "\n".join(lines)


# geometry of the routed stack

def row_metal3(cells, stack):
    """Every Metal3 shape of the rows in the stack's frame, as (row, net, box); net "" is no stub."""
    routed, offsets = stack
    shapes = []
    for index, (cell, offset) in enumerate(zip(cells, offsets)):
        y = routed.row_y[index]
        for net, x1, y1, x2, y2 in cell.metal3:
            shapes.append((index, net, (x1 + offset, y1 + y, x2 + offset, y2 + y)))
    return shapes


def spacing_faults(cells, stack):
    routed, _ = stack
    faults = []
    shapes = [(layer, net, tuple(box)) for layer, net, *box in routed.shapes]

    # routed shapes of two nets
    for index, (layer, net, box) in enumerate(shapes):
        for other_layer, other, second in shapes[index + 1:]:
            if other_layer == layer and other != net and too_close(box, second, SPACE[layer]):
                faults.append(f"{layer} of {net} {box} and of {other} {second} closer than {SPACE[layer]}")

    # routed Metal3 and the rows' Metal3, which only its own net's stub may meet
    for layer, net, box in shapes:
        if layer != "Metal3":
            continue
        for row, owner, second in row_metal3(cells, stack):
            if (owner != net or not owner) and too_close(box, second, SPACE[layer]):
                faults.append(f"Metal3 of {net} {box} within {SPACE[layer]} of {cells[row].name}'s "
                              f"{'stub of ' + owner if owner else 'Metal3'} {second}")
    return faults


def wide_metal_faults(cells, stack):
    """Routed Metal3 beside a row's Metal3 wider than 390 nm over a run above 1 um, closer than 240 nm."""
    routed, _ = stack
    faults = []
    for layer, net, *box in routed.shapes:
        if layer != "Metal3":
            continue
        for row, owner, second in row_metal3(cells, stack):
            if owner == net:
                continue
            gap = max(second[0] - box[2], box[0] - second[2])
            run = min(box[3], second[3]) - max(box[1], second[1])
            wide = max(box[2] - box[0], second[2] - second[0]) > WIDE
            if wide and run > RUN and 0 <= gap < WIDE_SPACE:
                faults.append(f"Metal3 of {net} {tuple(box)} {gap} nm from {cells[row].name}'s stub of "
                              f"{owner or 'no net'} {second} over {run} nm")
    return faults


def pieces(cells, stack):
    """{net: number of connected pieces} of the routed shapes and the rows' stubs, a row's stubs of
    one net counted as joined inside the row."""
    routed, _ = stack
    items = [(layer, net, tuple(box), None) for layer, net, *box in routed.shapes]
    items += [("Metal3", net, box, row) for row, net, box in row_metal3(cells, stack) if net]

    def linked(first, second):
        (layer, net, box, row), (other_layer, other, second_box, other_row) = first, second
        if other != net:
            return False
        same_row = row is not None and row == other_row
        same_layer = layer == other_layer and joined(box, second_box)
        via = ("Via2" in (layer, other_layer) and layer != other_layer
               and min(box[2], second_box[2]) > max(box[0], second_box[0])
               and min(box[3], second_box[3]) > max(box[1], second_box[1]))
        return same_row or same_layer or via

    found = defaultdict(set)
    for (_, net, _, _), group in zip(items, groups(items, linked)):
        found[net].add(group)
    return {net: len(roots) for net, roots in found.items()}


def rows_of(cells):
    found = defaultdict(set)
    for cell in cells:
        for net, _ in cell.row.bottom + cell.row.top:
            found[net].add(cell.name)
    return found


# the stack of each chip

def test_stack_routes(cells, stack):
    routed, _ = stack
    text = summary(cells, stack)
    print(text)
    assert len(routed.channels) == 4, text
    assert all(channel.tracks > 0 for channel in routed.channels), text


def test_spanning_nets_cross_the_rows_between(cells, stack):
    routed, _ = stack
    crossed = {(net, cells[index].name) for net, index, _ in routed.feedthroughs}
    assert crossed == CROSSINGS, summary(cells, stack)
    assert len(routed.feedthroughs) == len(CROSSINGS)


def test_crossings_follow_from_the_rows_pins(cells, stack):
    """Every net crosses each row between its lowest and highest that lacks it on a needed edge."""
    routed, _ = stack
    expected = set()
    for net in rows_of(cells):
        edges = {index: {edge for edge in ("bottom", "top") if net in dict(getattr(cell.row, edge))}
                 for index, cell in enumerate(cells)}
        present = [index for index, found in edges.items() if found]
        low, high = min(present), max(present)
        for index in range(low, high + 1):
            if (index < high and "top" not in edges[index]) or (index > low and "bottom" not in edges[index]):
                expected.add((net, index))
    assert {(net, index) for net, index, _ in routed.feedthroughs} == expected


def test_feedthrough_pins_lie_on_both_edges_of_the_crossed_row(cells, stack):
    routed, offsets = stack
    for net, index, x in routed.feedthroughs:
        assert ("top", net, x) in routed.channels[index - 1].pins, (net, cells[index].name)
        assert ("bottom", net, x) in routed.channels[index].pins, (net, cells[index].name)
        y = routed.row_y[index]
        wire = ("Metal3", net, x - router.WIRE3 // 2, y, x + router.WIRE3 // 2, y + cells[index].row.height)
        assert wire in routed.shapes
        lanes = [(low + offsets[index], high + offsets[index]) for low, high in cells[index].row.lanes]
        assert any(low <= wire[2] and wire[4] <= high for low, high in lanes), (net, cells[index].name, x)


def test_nets_on_two_or_more_rows_are_one_piece(cells, stack):
    found = pieces(cells, stack)
    shared = sorted(net for net, names in rows_of(cells).items() if len(names) > 1)
    assert shared == ["comp", "fb", "first_a", "first_b", "kick", "nbias", "out", "pbias", "source_k", "tail",
                      "vin", "vss"]
    assert {net: found[net] for net in shared} == {net: 1 for net in shared}


def test_single_row_nets_are_left_for_the_top_cell(cells, nets):
    single = sorted(net for net, names in rows_of(cells).items() if len(names) == 1)
    assert single == ["vref"]
    ring_only = {net for ports in nets.values() for net in ports.values()} - set(rows_of(cells))
    assert ring_only == {"vdd"}


def test_no_routed_shape_near_another_net_or_a_row(cells, stack):
    faults = spacing_faults(cells, stack)
    assert not faults, "\n".join(faults)


def test_feedthroughs_keep_the_wide_metal_spacing(cells, stack):
    faults = wide_metal_faults(cells, stack)
    assert not faults, "\n".join(faults)


def stub_row(name, bottom, top, height=4000, width=400, run=2000):
    """A row of stubs at its pins as the row cells draw them, each from 200 nm left of its pin."""
    metal3 = [(net, x - 200, 0, x - 200 + width, run) for net, x in bottom]
    metal3 += [(net, x - 200, height - run, x - 200 + width, height) for net, x in top]
    lanes = router.free_lanes([box[1:] for box in metal3], 0, 10000)
    return RowCell(name, Row(height, bottom, top, lanes, name), 10000, (0, 0), tuple(metal3))


@pytest.mark.parametrize("width, run, space", [(390, 2000, 210), (395, 2000, 240), (400, 1000, 210), (400, 1005, 240)])
def test_feedthrough_beside_a_stub_keeps_the_wide_metal_spacing(width, run, space):
    # n's pins sit just right of m's stub, so the feedthrough takes the lane's left end
    spec = [stub_row("low", (), (("n", 5300),)), stub_row("middle", (), (("m", 5000),), width=width, run=run),
            stub_row("high", (("n", 5300),), ())]
    routed = route_stack([cell.row for cell in spec], 0, 10000)
    assert routed.feedthroughs == (("n", 1, 4800 + width + space + 100),)
    faults = wide_metal_faults(spec, (routed, (0, 0, 0)))
    assert not faults, "\n".join(faults)


# feedthroughs and the poly of the rows they cross

@pytest.fixture(scope="module")
def poly(gds):
    """{row: [(what, x1, x2)]} of every gate and resistor body, from the row's left edge."""
    found = {}
    for name, path in gds.items():
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(name)
        left = cell.bbox().left

        def region(layer):
            return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

        gates = region(GATPOLY) & region(ACTIV)
        bodies = region(POLYRES)
        found[name] = [(what, box.left - left, box.right - left)
                       for what, shapes in (("gate", gates), ("resistor", bodies))
                       for box in (polygon.bbox() for polygon in shapes.each())]
    return found


def poly_faults(cells, stack, poly):
    """Feedthroughs closer than the Metal3 spacing to a gate or a resistor body of the row they cross."""
    routed, offsets = stack
    faults = []
    for net, index, x in routed.feedthroughs:
        name = cells[index].name
        low = x - offsets[index] - router.WIRE3 // 2
        high = low + router.WIRE3
        for what, left, right in poly[name]:
            gap = max(left - high, low - right)
            if gap < SPACE["Metal3"]:
                faults.append(f"feedthrough {net} across {name} at {x} is {gap} nm from a {what} at ({left}, {right})")
    return faults


def test_the_stack_has_gates_and_resistors_to_keep_off(poly):
    assert {name: sorted({what for what, *_ in found}) for name, found in poly.items()} == {
        "tia_pair": ["gate"], "tia_prow": ["gate"], "tia_nrow": ["gate"], "tia_rnet": ["resistor"], "tia_caps": []}


@pytest.mark.parametrize("align", rows.ALIGNMENTS)
def test_no_feedthrough_over_or_beside_a_gate_or_a_resistor(cells, poly, align):
    placed_rows, offsets, (left, right) = placed(cells, align)
    routed = route_stack(placed_rows, left, right)
    faults = poly_faults(cells, (routed, offsets), poly)
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("gap, caught", [(205, True), (210, False)])
@pytest.mark.parametrize("what", ["gate", "resistor"])
def test_poly_check_sees_a_feedthrough_by_a_gate_or_a_resistor(cells, stack, poly, what, gap, caught):
    routed, offsets = stack
    index, name = next((index, cell.name) for index, cell in enumerate(cells)
                       if any(kind == what for kind, *_ in poly[cell.name]))
    right = max(end for kind, _, end in poly[name] if kind == what)
    x = right + offsets[index] + gap + router.WIRE3 // 2
    planted = replace(routed, feedthroughs=(("vin", index, x),))
    assert bool(poly_faults(cells, (planted, offsets), poly)) == caught


def test_no_metal1_in_the_routing(stack):
    routed, _ = stack
    assert {shape[0] for shape in routed.shapes} == {"Metal2", "Via2", "Metal3"}


def test_alignment_leaves_the_crossings(cells):
    found = set()
    for align in rows.ALIGNMENTS:
        placed_rows, _, (left, right) = placed(cells, align)
        found.add(tuple((net, index) for net, index, _ in route_stack(placed_rows, left, right).feedthroughs))
    assert len(found) == 1


# the geometry checks above see a fault

@pytest.mark.parametrize("gap, caught", [(205, True), (210, False)])
def test_spacing_check_sees_a_wire_by_a_row_stub(cells, stack, gap, caught):
    routed, offsets = stack
    stub = next(box for _, owner, box in row_metal3(cells, stack) if owner == "out")
    wire = ("Metal3", "vin", stub[2] + gap, stub[1], stub[2] + gap + 200, stub[3])
    faults = spacing_faults(cells, (replace(routed, shapes=routed.shapes + (wire,)), offsets))
    assert any("stub of out" in fault for fault in faults) == caught


@pytest.mark.parametrize("gap, caught", [(235, True), (240, False)])
def test_wide_metal_check_sees_a_wire_by_a_row_stub(cells, stack, gap, caught):
    routed, offsets = stack
    stub = next(box for _, owner, box in row_metal3(cells, stack) if owner == "out" and box[2] - box[0] == 400)
    wire = ("Metal3", "vin", stub[2] + gap, stub[1], stub[2] + gap + 200, stub[3])
    faults = wide_metal_faults(cells, (replace(routed, shapes=routed.shapes + (wire,)), offsets))
    assert any("stub of out" in fault for fault in faults) == caught


def test_piece_count_sees_a_missing_via(cells, stack):
    routed, offsets = stack
    via = next(shape for shape in routed.shapes if shape[0] == "Via2" and shape[1] == "kick")
    shapes = tuple(shape for shape in routed.shapes if shape != via)
    assert pieces(cells, (replace(routed, shapes=shapes), offsets))["kick"] == 2


# the reader refuses a row it can't read

def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(source.stem))
    layout.write(str(target))
    return target


def pin_shapes(layout, cell, net):
    """The label of net on Metal3.pin and the pin box under it."""
    layer = layout.layer(*router.LAYERS["Metal3.pin"])
    label = next(shape for shape in cell.shapes(layer).each() if shape.is_text() and shape.text_string == net)
    box = next(shape for shape in cell.shapes(layer).each()
               if shape.is_box() and shape.box.contains(label.text.position()))
    return label, box


def drop_box(net):
    def edit(layout, cell):
        label, box = pin_shapes(layout, cell, net)
        box.delete()
    return edit


def drop_label(net):
    def edit(layout, cell):
        label, _ = pin_shapes(layout, cell, net)
        label.delete()
    return edit


def label_to_middle(net):
    def edit(layout, cell):
        label, _ = pin_shapes(layout, cell, net)
        label.text = db.Text(net, db.Trans(cell.bbox().center()))
    return edit


def pin_off_edge(net, step):
    def edit(layout, cell):
        _, box = pin_shapes(layout, cell, net)
        box.box = box.box.moved(0, -step)
        label, _ = pin_shapes(layout, cell, net)
        label.text = label.text.moved(0, -step)
    return edit


def stub_short(net, step):
    """The stub under net's top pin ends step nm below the edge, which its pin box keeps in place."""
    def edit(layout, cell):
        _, pin = pin_shapes(layout, cell, net)
        layer = layout.layer(*router.LAYERS["Metal3"])
        for shape in cell.shapes(layer).each():
            if shape.is_box() and shape.box.top == pin.box.top and shape.box.contains(pin.box.center()):
                shape.box = db.Box(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top - step)
    return edit


def test_front_layers_match_the_kit_layer_properties():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    sources = {entry.findtext("name"): entry.findtext("source")
               for entry in ElementTree.parse(path).getroot().iter("properties")}
    for name, (layer, datatype) in rows.FRONT_LAYERS.items():
        assert sources[f"{name}.drawing"] == f"{layer}/{datatype}", name
    assert (rows.FRONT_LAYERS["Activ"], rows.FRONT_LAYERS["GatPoly"], rows.FRONT_LAYERS["PolyRes"]) == (
        ACTIV, GATPOLY, POLYRES)


def drawn_row(folder, boxes, order=1):
    """A GDS of one cell "row", 10 um by 4 um (a Metal1 frame), holding boxes {layer: [(x1, y1, x2, y2)]}
    drawn in their order (order 1) or the reverse (order -1)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    cell.shapes(layout.layer(*router.LAYERS["Metal1"])).insert(db.Box(0, 0, 10000, 4000))
    for layer, items in boxes.items():
        number = router.LAYERS.get(layer) or rows.FRONT_LAYERS[layer]
        for box in items[::order]:
            cell.shapes(layout.layer(*number)).insert(db.Box(*box))
    path = folder / "row.gds"
    layout.write(str(path))
    return path


GATE = {"GatPoly": [(3000, 1000, 4000, 3000)], "Activ": [(2500, 1500, 4500, 2500)]}


@pytest.mark.parametrize("boxes, lanes", [
    (GATE, ((0, 2790), (4210, 10000))),
    ({"GatPoly": GATE["GatPoly"]}, ((0, 10000),)),
    ({"Activ": GATE["Activ"]}, ((0, 10000),)),
    ({"GatPoly": GATE["GatPoly"] + [(3000, 3000, 6000, 3200)], "Activ": GATE["Activ"]}, ((0, 2790), (6210, 10000))),
    ({"GatPoly": [(3000, 600, 4000, 1000), (3000, 3000, 4000, 3400)], "PolyRes": [(3000, 1000, 4000, 3000)]},
     ((0, 2790), (4210, 10000))),
    ({"GatPoly": [(2500, 600, 4000, 1000)], "PolyRes": [(3000, 1000, 4000, 3000)]}, ((0, 2290), (4210, 10000))),
    ({"GatPoly": [(3000, 1000, 4000, 3000), (4620, 1000, 5620, 3000)], "Activ": [(2500, 1500, 6000, 2500)]},
     ((0, 2790), (4210, 4410), (5830, 10000))),
    ({"GatPoly": [(3000, 1000, 4000, 3000), (4615, 1000, 5615, 3000)], "Activ": [(2500, 1500, 6000, 2500)]},
     ((0, 2790), (5825, 10000))),
])
@pytest.mark.parametrize("order", [1, -1])
def test_lanes_keep_the_metal3_spacing_off_gate_and_resistor_poly(tmp_path, boxes, lanes, order):
    assert read_row(drawn_row(tmp_path, boxes, order), "row").row.lanes == lanes


def test_reader_keeps_the_wide_metal_spacing_beside_a_stub_split_by_a_landing(tmp_path):
    # the landing cuts the stub into two pieces 1 um tall, but the kit sees one edge 2.2 um long
    path = drawn_row(tmp_path, {"Metal3": [(1000, 0, 1400, 2200), (800, 1000, 1000, 1200)]})
    assert read_row(path, "row").row.lanes == ((0, 590), (1640, 10000))


@pytest.mark.parametrize("pin, x", [(3400, 2690), (3600, 4310)])
def test_feedthrough_takes_the_nearer_side_of_a_gate(tmp_path, pin, x):
    middle = read_row(drawn_row(tmp_path, GATE), "row").row
    stacked = [Row(4000, (), (("n", pin),)), middle, Row(4000, (("n", pin),), ())]
    assert route_stack(stacked, 0, 10000).feedthroughs == (("n", 1, x),)


# tia_rnet of each chip as drawn from its committed sizing: height, width, fb's and comp's x, in nm
RNET = {"rf100k": (60340, 36460, 25230, 33230), "rf47k": (34555, 42460, 31230, 39230)}


def test_rnet_reads_with_its_own_port_names(gds, sizes):
    height, width, _, _ = RNET[sizes.stem.removeprefix("tia-")]
    cell = read_row(gds["tia_rnet"], "tia_rnet")
    assert [net for net, _ in cell.row.bottom] == ["vin", "bias", "first_b"]
    assert [net for net, _ in cell.row.top] == ["vin", "fb", "comp"]
    assert cell.row.height == height and cell.width == width


def faults(height, fb):
    return [
        (drop_box("fb"), rf"label fb at \({fb}, {height - 400}\) nm .* lies on no Metal3.pin box \(at the top edge\)"),
        (drop_label("fb"), rf"Metal3.pin box \({fb - 200},{height - 800};{fb + 200},{height}\) on the top edge has no label"),
        (label_to_middle("comp"), r"label comp .* lies on no Metal3.pin box \(in the middle of the cell\)"),
        (pin_off_edge("comp", 5), r"label comp .* is in the middle of the cell: its pin box .* touches neither"),
        (stub_short("fb", 5), r"the Metal3 stub of pin fb .* stops short of the top edge"),
    ]


@pytest.mark.parametrize("index", range(5))
def test_faulty_row_fails_naming_cell_and_place(gds, sizes, tmp_path, index):
    height, _, fb, _ = RNET[sizes.stem.removeprefix("tia-")]
    edit, message = faults(height, fb)[index]
    path = edited(gds["tia_rnet"], tmp_path / "tia_rnet.gds", edit)
    with pytest.raises(RowReadError, match=rf"row cell tia_rnet in .*tia_rnet.gds: {message}"):
        read_row(path, "tia_rnet")


def test_pin_at_the_edge_passes_where_one_grid_step_in_fails(gds, sizes, tmp_path):
    comp = RNET[sizes.stem.removeprefix("tia-")][3]
    path = edited(gds["tia_rnet"], tmp_path / "tia_rnet.gds", pin_off_edge("comp", 0))
    assert ("comp", comp) in read_row(path, "tia_rnet").row.top


def test_missing_file_fails(tmp_path):
    with pytest.raises(RowReadError, match=r"row cell tia_caps in .*absent.gds: no such file"):
        read_row(tmp_path / "absent.gds", "tia_caps")


def test_missing_cell_fails(gds):
    with pytest.raises(RowReadError, match=r"row cell tia_rows in .*: no such cell \(top cells: tia_caps\)"):
        read_row(gds["tia_caps"], "tia_rows")


@pytest.mark.parametrize("garble", ["noise", "truncated"])
def test_garbled_gds_fails(gds, tmp_path, garble):
    path = tmp_path / "tia_caps.gds"
    data = gds["tia_caps"].read_bytes()
    path.write_bytes(bytes(range(256)) * 16 if garble == "noise" else data[:3000])
    with pytest.raises(RowReadError, match="row cell tia_caps in .*: the file can't be read as GDS"):
        read_row(path, "tia_caps")


def test_pin_that_is_no_port_fails(gds, nets):
    with pytest.raises(RowReadError, match="row cell tia_rnet: pin vin is no port"):
        renamed(read_row(gds["tia_rnet"], "tia_rnet"), nets["tia_pair"])


# block nets and placement

NETLIST = """\
.subckt cell_a a b
.ends cell_a
.subckt cell_b c d e
.ends cell_b
.subckt top p q r
Xone p q cell_a
Xtwo q r
+ p cell_b
.ends top
"""


def test_instance_nets_follow_the_x_lines():
    assert instance_nets(NETLIST, "top") == {"cell_a": {"a": "p", "b": "q"}, "cell_b": {"c": "q", "d": "r", "e": "p"}}


@pytest.mark.parametrize("edit, message", [
    (("Xtwo q r", "Xtwo q"), "Xtwo gives 2 nets to the 3 ports of cell_b"),
    (("Xtwo q r\n+ p cell_b", "Xtwo r p cell_a"), "places cell_a twice"),
    (("cell_b\n.ends top", "cell_c\n.ends top"), "Xtwo places cell_c, which has no .subckt"),
    ((".subckt top", ".subckt block"), "the netlist has no .subckt top"),
])
def test_garbled_netlist_fails(edit, message):
    with pytest.raises(RowReadError, match=message):
        instance_nets(NETLIST.replace(*edit), "top")


def cell(name, width):
    return RowCell(name, Row(1000, (), (("n", 500),), ((600, width),), name), width, (0, 0), ())


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_placement_takes_the_widest_in_either_order(order):
    widths = {"wide": 10000, "narrow": 4000}
    placed_rows, offsets, frame = placed([cell(name, widths[name]) for name in order], "centre")
    assert frame == (0, 10000)
    assert dict(zip(order, offsets)) == {"wide": 0, "narrow": 3000}
    assert placed_rows[order.index("narrow")].top == (("n", 3500),)


def test_centre_offset_is_floored_to_the_grid():
    _, offsets, _ = placed([cell("wide", 10000), cell("narrow", 3995)], "centre")
    assert offsets == (0, 3000)


def test_unknown_alignment_fails():
    with pytest.raises(RowReadError, match="alignment 'middle' is not one of left, centre, right"):
        placed([cell("wide", 10000)], "middle")
