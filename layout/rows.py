"""Row cells of the TIA read from their GDS into the channel router's terms.

A row cell brings each net to its bottom or top edge on a vertical Metal3 stub that ends in a
labelled Metal3.pin box on the edge, and keeps every other x free of Metal3 for feedthroughs. A
lane keeps the kit's spacing from the row's Metal3 and stays clear of gate and resistor poly.
Coordinates are integer nm from the lower left corner of the cell's bounding box.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from router import GRID, LAYERS, RULES, WIDE_METAL3, WIRE3, Row, free_lanes  # noqa: E402
from mictra.layers import subset  # noqa: E402


# a label without a pin box this close to an edge is named as meant for a pin there
EDGE_REACH = 1000

# front-end layers (GDS layer, datatype), as in the kit's layer properties
FRONT_LAYERS = subset("Activ", "GatPoly", "PolyRes")

# Lanes keep the Metal3 spacing off gate and resistor poly as well, so that no feedthrough covers
# a gate or a resistor even at its edge. A margin near the 2.49 um from the poly up to Metal3 in
# the kit's layer stack, which would also cut most of the fringe coupling, would leave the rows
# hardly any lane.
POLY_SPACING = RULES["M3.b"]


class RowReadError(ValueError):
    pass


@dataclass(frozen=True)
class RowCell:
    name: str
    row: Row          # pins and lanes in nm from the cell's left edge
    width: int
    origin: tuple     # lower left corner of the bounding box in the cell's own frame
    metal3: tuple     # (net, x1, y1, x2, y2) of every Metal3 shape, net "" where no pin's stub holds it


def _boxes(region):
    """Boxes that cover a region, exactly where its shapes are Manhattan."""
    return [piece.bbox() for piece in region.decompose_trapezoids_to_region().each()]


def _clear_of(lanes, region, space):
    """Lanes less every x within space of a shape of region; lanes left narrower than a wire go."""
    for polygon in region.each():
        box = polygon.bbox()
        low, high = box.left - space, box.right + space
        lanes = [piece for start, end in lanes
                 for piece in ((start, min(end, low)), (max(start, high), end)) if piece[1] > piece[0]]
    return tuple(sorted(lane for lane in lanes if lane[1] - lane[0] >= WIRE3))


def read_row(path, name):
    """The row cell `name` of the GDS at path, with its edge pins, Metal3 and free lanes."""
    path = Path(path)
    where = f"row cell {name} in {path}"
    if not path.is_file():
        raise RowReadError(f"{where}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RowReadError(f"{where}: the file can't be read as GDS ({error})") from None
    if round(layout.dbu * 1000, 9) != 1:
        raise RowReadError(f"{where}: database unit {layout.dbu} um, not 1 nm")
    cell = layout.cell(name)
    if cell is None:
        cells = sorted(layout.cell(index).name for index in layout.each_top_cell())
        raise RowReadError(f"{where}: no such cell (top cells: {', '.join(cells) or 'none'})")
    frame = cell.bbox()
    if frame.empty():
        raise RowReadError(f"{where}: the cell is empty")

    def shapes(layer):
        return cell.begin_shapes_rec(layout.layer(*(LAYERS.get(layer) or FRONT_LAYERS[layer])))

    # shapes moved so that the bounding box starts at (0, 0)
    shift = db.Trans(-frame.left, -frame.bottom)
    width, height = frame.width(), frame.height()
    merged = db.Region(shapes("Metal3")).transformed(shift).merged()
    pin_boxes = db.Region(shapes("Metal3.pin")).transformed(shift).merged()
    texts = db.Texts(shapes("Metal3.pin")).transformed(shift)
    texts = sorted(((text.string, text.position()) for text in texts.each()),
                   key=lambda item: (item[1].x, item[1].y, item[0]))

    # one label per pin box
    labelled = {}
    for net, position in texts:
        place = f"label {net} at ({position.x}, {position.y}) nm from the cell's lower left corner"
        spot = db.Region(db.Box(position, position).enlarged(1))
        boxes = [polygon.bbox() for polygon in pin_boxes.interacting(spot).each()]
        if not boxes:
            near = ("at the bottom edge" if position.y <= EDGE_REACH else
                    "at the top edge" if height - position.y <= EDGE_REACH else "in the middle of the cell")
            raise RowReadError(f"{where}: {place} lies on no Metal3.pin box ({near})")
        box = boxes[0]
        if box.bottom != 0 and box.top != height:
            raise RowReadError(f"{where}: {place} is in the middle of the cell: its pin box {box} "
                               f"touches neither the bottom nor the top edge")
        key = (box.left, box.bottom, box.right, box.top)
        if labelled.setdefault(key, net) != net:
            raise RowReadError(f"{where}: pin box {box} carries two labels, {labelled[key]} and {net}")
    for polygon in pin_boxes.each():
        box = polygon.bbox()
        if (box.left, box.bottom, box.right, box.top) not in labelled:
            side = "bottom edge" if box.bottom == 0 else "top edge" if box.top == height else "middle of the cell"
            raise RowReadError(f"{where}: Metal3.pin box {box} on the {side} has no label")

    # stubs under the pin boxes
    pins = {"bottom": [], "top": []}
    for (x1, y1, x2, y2), net in sorted(labelled.items()):
        box = db.Box(x1, y1, x2, y2)
        place = f"pin {net} at {box}"
        under = merged & db.Region(box)
        if under.is_empty():
            raise RowReadError(f"{where}: {place} has no Metal3 stub under it")
        reach = under.bbox()
        ends = (("bottom", y1 == 0, reach.bottom == 0), ("top", y2 == height, reach.top == height))
        for edge, at_edge, reaches in ends:
            if not at_edge:
                continue
            if not reaches:
                raise RowReadError(f"{where}: the Metal3 stub of {place} stops short of the {edge} edge")
            if (reach.left + reach.right) % (2 * GRID):
                raise RowReadError(f"{where}: the stub of {place} has its centre off the {GRID} nm grid")
            pins[edge].append((net, (reach.left + reach.right) // 2))

    # every Metal3 shape with the net of the stub it belongs to
    pieces = []
    for polygon in merged.each():
        shape = db.Region(polygon)
        nets = sorted({net for key, net in labelled.items() if not (shape & db.Region(db.Box(*key))).is_empty()})
        if len(nets) > 1:
            raise RowReadError(f"{where}: one Metal3 shape {polygon.bbox()} joins the pins of {' and '.join(nets)}")
        net = nets[0] if nets else ""
        pieces += [(net, box.left, box.bottom, box.right, box.top) for box in _boxes(shape)]
    pieces.sort(key=lambda piece: (piece[1:], piece[0]))

    # The pieces may cut a wide stub into parts shorter than the wide-metal run, so the kit's wide
    # parts of the Metal3 are added whole, each as its bounding box.
    rects = [piece[1:] for piece in pieces]
    for wide_width, _, _ in WIDE_METAL3:
        opened = merged.sized(-(wide_width // 2)).sized(wide_width // 2)
        rects += [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in opened.each())]

    # Gate poly is every poly shape over active, whole. A poly resistor's body is drawn on PolyRes
    # alone and its heads on GatPoly, so the two layers are merged first.
    poly = db.Region(shapes("GatPoly")).transformed(shift).merged()
    bodies = db.Region(shapes("PolyRes")).transformed(shift)
    gates = poly.interacting(poly & db.Region(shapes("Activ")).transformed(shift))
    resistors = (poly + bodies).merged().interacting(bodies)
    lanes = _clear_of(free_lanes(rects, 0, width), gates + resistors, POLY_SPACING)
    row = Row(height, tuple(pins["bottom"]), tuple(pins["top"]), lanes, name)
    return RowCell(name, row, width, (frame.left, frame.bottom), tuple(pieces))


# nets of the block

def instance_nets(text, block):
    """{cell: {port: net}} from the .subckt lines of a netlist and the X lines inside `block`.

    Continuation lines are joined first. A cell placed twice in the block has no single map, so it
    fails, as do an X line with a port count unlike its cell's and a block that places no cell.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))

    ports = {}
    instances = []
    inside = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise RowReadError(f"line {number}: .subckt with no name")
            inside = words[1]
            ports[inside] = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            inside = None
        elif inside == block and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise RowReadError(f"line {number}: instance {words[0]} names no cell")
            instances.append((number, words[0], nets[:-1], nets[-1]))
    if block not in ports:
        raise RowReadError(f"the netlist has no .subckt {block}")

    result = {}
    for number, instance, nets, cell in instances:
        if cell not in ports:
            raise RowReadError(f"line {number}: {instance} places {cell}, which has no .subckt")
        if len(nets) != len(ports[cell]):
            raise RowReadError(
                f"line {number}: {instance} gives {len(nets)} nets to the {len(ports[cell])} ports of {cell}")
        if cell in result:
            raise RowReadError(f"line {number}: {block} places {cell} twice, so its ports have no single net")
        result[cell] = dict(zip(ports[cell], nets))
    if not result:
        raise RowReadError(f".subckt {block} places no cell")
    return result


def renamed(cell, nets):
    """The row cell with its ports' names replaced by the block's nets; a pin that is no port fails."""
    def net(port):
        if port not in nets:
            raise RowReadError(f"row cell {cell.name}: pin {port} is no port of its .subckt ({', '.join(nets)})")
        return nets[port]

    row = cell.row
    row = Row(row.height, tuple((net(port), x) for port, x in row.bottom),
              tuple((net(port), x) for port, x in row.top), row.lanes, row.name)
    metal3 = tuple((net(port) if port else "",) + tuple(box) for port, *box in cell.metal3)
    return RowCell(cell.name, row, cell.width, cell.origin, metal3)


# placement

ALIGNMENTS = ("left", "centre", "right")


def placed(cells, align):
    """Rows moved into one x frame as wide as the widest cell: (rows, offsets, (left, right)).

    Each cell moves right by an offset on the grid: none for left, half its spare width for
    centre and all of it for right.
    """
    if align not in ALIGNMENTS:
        raise RowReadError(f"alignment {align!r} is not one of {', '.join(ALIGNMENTS)}")
    width = max(cell.width for cell in cells)
    rows = []
    offsets = []
    for cell in cells:
        spare = width - cell.width
        offset = {"left": 0, "centre": spare // 2 // GRID * GRID, "right": spare}[align]
        row = cell.row
        rows.append(Row(row.height, tuple((net, x + offset) for net, x in row.bottom),
                        tuple((net, x + offset) for net, x in row.top),
                        tuple((low + offset, high + offset) for low, high in row.lanes), row.name))
        offsets.append(offset)
    return rows, tuple(offsets), (0, width)
