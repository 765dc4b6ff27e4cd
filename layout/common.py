"""Drawing helpers shared by the cell generators: the sizing output, layers, PCells, vias, gates,
taps, stubs and pins.

Coordinates are in um. The generators run in `klayout -zz -r` with KLAYOUT_PATH at the
kit's KLayout folder, so the SG13_dev PCell library is loaded.
"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mictra import record  # noqa: E402

from mictra.layers import LAYERS  # noqa: E402

# Metal1 and Metal2 rules used by the helpers below
CONT = 0.16
CONT_POLY_ENCLOSURE = 0.07
VIA = 0.19
VIA_SPACE = 0.23
VIA_PAD = 0.39          # square pad that meets enclosure and the Metal2 minimum area alone
METAL1_WIDTH = 0.16
METAL2_WIDTH = 0.2
METAL2_SPACE = 0.21
TAP_WIDTH = 1.0         # a tap narrower than 1 um breaks NBL.a through the PCell's nBuLay
CONT_SPACE = 0.18       # Cnt.b
FINGER_LEAST = 0.3      # a finger under 0.3 um that is no multiple of 10 nm gets no contacts

# gate bar and its Metal1 strip above the active's end
GATE_BAR = (0.5, 0.86)
GATE_STRIP = (0.55, 0.81)

# pins the router reads
STUB = 0.4              # width of a Metal3 stub and its pin box
PIN = 0.8               # length of a pin box at a stub's end
PIN_PITCH = 2.0         # least distance between stubs of different nets on one edge
PIN_GAP = 0.4           # from the outermost shapes to a pin box


def snap(value):
    return round(value / 0.005) * 0.005


def pin_edges(bottom, top):
    """The cell's bottom and top edges, where pin boxes beyond shapes from bottom to top end."""
    return {"bottom": snap(bottom - PIN_GAP - PIN), "top": snap(top + PIN_GAP + PIN)}


class Sizing:
    """A generator's sizing output, read through mictra.record.

    Every fault raises a RecordError that names the file and the field. It is never a SystemExit,
    which leaves klayout -zz with exit 0."""

    def __init__(self, path):
        self.path = path
        self.record = record.load(path)
        self.data = self.record["data"]

    def __getitem__(self, key):
        return self.record[key]

    def fail(self, message):
        raise record.RecordError(f"spec file {self.path}: {message}")

    def _read(self, reader, *args):
        try:
            return reader(self.data, *args)
        except record.RecordError as error:
            raise record.RecordError(f"spec file {self.path}: {error}") from error

    def field(self, dotted, kind, least=None, greatest=None):
        return self._read(record.field, dotted, kind, least, greatest)

    def device(self, name, model):
        """devices.<name>, drawn as `units` equal devices of the model with unit_ng fingers each."""
        device = self._read(record.device, name)
        if device["model"] != model:
            self.fail(f"field 'devices.{name}.model' = '{device['model']}': this row draws {model} only")
        if device["finger_um"] < FINGER_LEAST:
            self.fail(f"field 'devices.{name}.w_um': finger width {device['finger_um']:.4f} um "
                      f"is under {FINGER_LEAST} um")
        return device

    def passive(self, name, **ranges):
        """passives.<name>, each value named in ranges within its (least, greatest)."""
        part = self._read(record.passive, name)
        for key, (least, greatest) in ranges.items():
            if not least <= part[key] <= greatest:
                self.fail(f"field 'passives.{name}.{key}' = {part[key]} lies outside {least} to {greatest}")
        return part


class Drawing:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top_name)
        self._pcells = {}
        self._stubs = {"bottom": [], "top": []}
        self._scratch = None

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cell(self, name, params):
        """The kit PCell's cell for these parameters, made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            self._pcells[key] = _kit_cell(self.layout, name, params)
        return self._pcells[key]

    def pcell(self, name, params, x, y):
        """Place a kit PCell with its origin at (x, y) and return its cell."""
        cell = self.cell(name, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def boxes(self, cell, name, x=0.0, y=0.0):
        """Boxes of one layer in a cell, moved by (x, y) and sorted from left to right."""
        shapes = cell.shapes(self.layer(name)).each()
        return sorted((shape.dbbox().moved(db.DVector(x, y)) for shape in shapes), key=lambda box: box.left)

    def active(self, name, params):
        """The PCell's active area in its own frame."""
        return self.cell(name, params).bbox_per_layer(self.layer("Activ")).to_dtype(self.layout.dbu)

    def mos(self, name, params, x, y):
        """Place a pmosHV or nmosHV upright at (x, y): its source and drain columns' x from left to
        right, and its gates' (left, right)."""
        cell = self.pcell(name, params, x, y)
        columns = [snap(box.center().x) for box in self.boxes(cell, "Metal1", x, y)]
        gates = [(snap(box.left), snap(box.right)) for box in self.boxes(cell, "GatPoly", x, y)]
        count = params["ng"]
        if len(columns) != count + 1 or len(gates) != count:
            raise RuntimeError(f"{name} with {count} fingers drew {len(columns)} columns and {len(gates)} gates")
        return columns, gates

    def turned(self, name, params, left, bottom):
        """Place a pmosHV or nmosHV turned a quarter, its active's lower left corner at (left, bottom),
        so that its channels run up the row: its active, source and drain bars and gates, each list
        from the bottom up."""
        cell = self.cell(name, params)
        active = self.active(name, params)
        trans = db.DCplxTrans(1.0, 90.0, False, db.DVector(left + active.top, bottom - active.left))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

        def placed(layer):
            shapes = cell.shapes(self.layer(layer)).each()
            return sorted((trans * shape.dbbox() for shape in shapes), key=lambda box: (box.bottom, box.left))

        bars, gates = placed("Metal1"), placed("GatPoly")
        count = params["ng"]
        if len(bars) != count + 1 or len(gates) != count:
            raise RuntimeError(f"turned {name} with {count} fingers drew {len(bars)} bars and {len(gates)} gates")
        return {"active": trans * active, "bars": bars, "gates": gates}

    def gate_bar(self, gates, top):
        """Poly from each gate's end at y = top up into one bar, with a contact over each gate;
        the contacts' x."""
        low, high = snap(top + GATE_BAR[0]), snap(top + GATE_BAR[1])
        for left, right in gates:
            self.box("GatPoly", left, top, right, high)
        self.box("GatPoly", gates[0][0], low, gates[-1][1], high)
        centers = [snap((left + right) / 2) for left, right in gates]
        for center in centers:
            self.box("Cont", center - 0.08, low + 0.1, center + 0.08, low + 0.26)
        return centers

    def gate_strip(self, left, right, top):
        """Metal1 over the contacts of a gate bar above y = top."""
        self.box("Metal1", left, snap(top + GATE_STRIP[0]), right, snap(top + GATE_STRIP[1]))

    def tie(self, column, top):
        """A source or drain column's Metal1 up to the gate strip above y = top."""
        self.box("Metal1", column - 0.08, top - 0.2, column + 0.08, snap(top + GATE_STRIP[1]))

    def gate_riser(self, x, top, line):
        """Metal1 from the gate strip above y = top up to a Via1 on the Metal2 line at y = line."""
        self.box("Metal1", x - VIA_PAD / 2, snap(top + GATE_STRIP[0]), x + VIA_PAD / 2, line + VIA_PAD / 2)
        self.via1(x, line)

    def gates(self, columns, gates, top, dummy=False, line=None):
        """The gates of an upright device whose active ends at y = top: a bar, and a strip over it that
        rises to the line if one is given. A dummy's strip also takes its source and drain columns."""
        centers = self.gate_bar(gates, top)
        if dummy:
            left, right = columns[0] - 0.08, columns[-1] + 0.08
            for column in columns:
                self.tie(column, top)
        else:
            left, right = centers[0] - 0.13, centers[-1] + 0.13
            if line is not None:
                self.gate_riser(snap((columns[0] + columns[-1]) / 2), top, line)
        self.gate_strip(left, right, top)

    def _vias(self, cut, lower, upper, x, y, count, pad):
        """A column of count cuts at the minimum pitch, under one pad on each metal."""
        half = VIA / 2
        pitch = VIA + VIA_SPACE
        first = y - pitch * (count - 1) / 2
        for index in range(count):
            yc = first + index * pitch
            self.box(cut, x - half, yc - half, x + half, yc + half)
        height = pitch * (count - 1) + pad
        for metal in (lower, upper):
            self.box(metal, x - pad / 2, y - height / 2, x + pad / 2, y + height / 2)

    def via1(self, x, y, count=1, pad=VIA_PAD):
        self._vias("Via1", "Metal1", "Metal2", x, y, count, pad)

    def via2(self, x, y, count=1, pad=VIA_PAD):
        self._vias("Via2", "Metal2", "Metal3", x, y, count, pad)

    def _contact_clearance(self, layout, kind, height):
        """Space in um between the contacts of a side bar of a ring `height` um tall and those of
        the corner bars it abuts."""
        corner = _kit_cell(layout, kind, {"w": f"{TAP_WIDTH}u", "l": f"{TAP_WIDTH}u"})
        side = _kit_cell(layout, kind, {"w": f"{TAP_WIDTH}u", "l": f"{snap(height - 2 * TAP_WIDTH)}u"})
        return _contact_margin(layout, corner) + _contact_margin(layout, side)

    def ring_height(self, kind, least):
        """The least ring height from least up, on the grid, at which the contacts of each side bar
        keep Cnt.b from those of the corner bars.

        The tap PCells centre their contacts along a bar, so a side bar of some lengths puts its end
        row within 0.1 um of its end, and 0.18 um of the corner bar's."""
        if self._scratch is None:
            self._scratch = db.Layout()
            self._scratch.dbu = self.layout.dbu
        height = snap(least)
        if height < least - 1e-9:
            height = snap(height + 0.005)
        for _ in range(100):
            if self._contact_clearance(self._scratch, kind, height) >= CONT_SPACE - 1e-9:
                return height
            height = snap(height + 0.005)
        raise RuntimeError(f"no {kind} ring height from {least:.3f} um up keeps its corner contacts apart")

    def tap_ring(self, kind, x1, y1, x2, y2):
        """Closed ring of ntap1 or ptap1 bars whose outer edge is the given box.

        The horizontal bars span the corners and the vertical bars abut them, so no two
        PCells place contacts on the same spot. The PCells stop Metal1 short of their ends,
        so the corners get Metal1 of their own and the ring is one closed Metal1 loop.
        A ring whose side bars' contacts come closer than Cnt.b to the corner bars' is refused:
        ring_height gives one that is not.
        """
        width = TAP_WIDTH
        length_x = snap(x2 - x1)
        length_y = snap(y2 - y1 - 2 * width)
        corner = self.cell(kind, {"w": f"{length_x}u", "l": f"{width}u"})
        side = self.cell(kind, {"w": f"{width}u", "l": f"{length_y}u"})
        clearance = _contact_margin(self.layout, corner) + _contact_margin(self.layout, side)
        if clearance < CONT_SPACE - 1e-9:
            raise RuntimeError(f"{kind} ring {y2 - y1:.3f} um tall: its side bars' contacts lie {clearance:.3f} um "
                               f"from the corner bars', under the {CONT_SPACE} um of Cnt.b")
        self.pcell(kind, {"w": f"{length_x}u", "l": f"{width}u"}, x1, y1)
        self.pcell(kind, {"w": f"{length_x}u", "l": f"{width}u"}, x1, y2 - width)
        self.pcell(kind, {"w": f"{width}u", "l": f"{length_y}u"}, x1, y1 + width)
        self.pcell(kind, {"w": f"{width}u", "l": f"{length_y}u"}, x2 - width, y1 + width)
        inset = 0.08
        for cx, cy in ((x1, y1), (x2 - width, y1), (x1, y2 - width), (x2 - width, y2 - width)):
            self.box("Metal1", cx + inset, cy + inset, cx + width - inset, cy + width - inset)
        self.box("Metal1", x1 + inset, y1 + inset, x1 + width - inset, y2 - inset)
        self.box("Metal1", x2 - width + inset, y1 + inset, x2 - inset, y2 - inset)
        self.box("Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + width - inset)
        self.box("Metal1", x1 + inset, y2 - width + inset, x2 - inset, y2 - inset)

    def supply_ring(self, kind, x1, y1, x2, y2):
        """The guard ring with its supply's Metal1 pin: ntap1 in an n-well at vdd, or ptap1 at vss."""
        self.tap_ring(kind, x1, y1, x2, y2)
        if kind == "ntap1":
            self.box("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
            self.pin("Metal1", "vdd", x1 + 2.0, y1 + 0.1, x1 + 4.0, y1 + TAP_WIDTH - 0.1)
        else:
            self.pin("Metal1", "vss", x1 + 0.1, y2 - TAP_WIDTH + 0.1, x1 + 2.0, y2 - 0.1)

    def pin(self, metal, name, x1, y1, x2, y2):
        """Pin shape and label on the metal's pin layer, in the top cell."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layer(f"{metal}.pin")).insert(text)

    def stub(self, net, x, low, high, edges):
        """A Metal3 stub of the net from y = low to high, with a pin box and label at each end that
        lies on a cell edge in edges ('bottom' at low, 'top' at high).

        A stub closer than PIN_PITCH to another net's on the same edge is refused."""
        for edge in edges:
            for other, place in self._stubs[edge]:
                if other != net and abs(place - x) < PIN_PITCH - 1e-6:
                    raise RuntimeError(f"{edge} pins {other} and {net} lie {abs(place - x):.3f} um apart, "
                                       f"closer than {PIN_PITCH} um")
            self._stubs[edge].append((net, x))
        self.box("Metal3", x - STUB / 2, low, x + STUB / 2, high)
        for edge in edges:
            y = low if edge == "bottom" else high - PIN
            self.pin("Metal3", net, x - STUB / 2, y, x + STUB / 2, y + PIN)

    def write(self, path):
        """GDS without timestamps, so the same sources give the same bytes."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def _kit_cell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found: is KLAYOUT_PATH at the kit's KLayout folder?")
    return cell


def _contact_margin(layout, cell):
    """Least space in um from the ends of a tap bar's active, along its length, to its contacts."""
    active = cell.bbox_per_layer(layout.layer(*LAYERS["Activ"]))
    contacts = cell.bbox_per_layer(layout.layer(*LAYERS["Cont"]))
    if contacts.empty():
        raise RuntimeError(f"tap cell {cell.name} drew no contacts")
    return min(contacts.bottom - active.bottom, active.top - contacts.top) * layout.dbu


def script_inputs():
    """The sizing output and the GDS path given as `klayout -zz -rd spec=... -rd out=...`."""
    spec_path, out_path = script_arguments("spec", "out")
    return Sizing(spec_path), out_path


def script_arguments(*names):
    """Values given as `klayout -zz -rd name=value`, which arrive as globals of the script."""
    main = sys.modules["__main__"].__dict__
    missing = [name for name in names if not main.get(name)]
    # SystemExit with a message leaves klayout -zz with exit 0, so a missing value raises an error
    if missing:
        raise ValueError("missing " + " ".join(f"-rd {name}=..." for name in missing))
    return [main[name] for name in names]


def um(value):
    """A PCell parameter string such as '21.25u'."""
    return f"{snap(value):g}u"
