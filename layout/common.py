"""Drawing helpers shared by the cell generators: layers, PCells, vias, taps and pins.

Coordinates are in um. The generators run in `klayout -zz -r` with KLAYOUT_PATH at the
kit's KLayout folder, so the SG13_dev PCell library is loaded.
"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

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


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top_name)
        self._pcells = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        """Place a kit PCell with its origin at (x, y) and return its cell."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} not found: is KLAYOUT_PATH at the kit's KLayout folder?")
            self._pcells[key] = cell
        cell = self._pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def boxes(self, cell, name, x=0.0, y=0.0):
        """Boxes of one layer in a cell, moved by (x, y) and sorted from left to right."""
        shapes = cell.shapes(self.layer(name)).each()
        return sorted((shape.dbbox().moved(db.DVector(x, y)) for shape in shapes), key=lambda box: box.left)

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

    def tap_ring(self, kind, x1, y1, x2, y2):
        """Closed ring of ntap1 or ptap1 bars whose outer edge is the given box.

        The horizontal bars span the corners and the vertical bars abut them, so no two
        PCells place contacts on the same spot. The PCells stop Metal1 short of their ends,
        so the corners get Metal1 of their own and the ring is one closed Metal1 loop.
        """
        width = TAP_WIDTH
        length_x = snap(x2 - x1)
        length_y = snap(y2 - y1 - 2 * width)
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

    def pin(self, metal, name, x1, y1, x2, y2):
        """Pin shape and label on the metal's pin layer, in the top cell."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layer(f"{metal}.pin")).insert(text)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def script_arguments(*names):
    """Values given as `klayout -zz -rd name=value`, which arrive as globals of the script."""
    main = sys.modules["__main__"].__dict__
    missing = [name for name in names if not main.get(name)]
    if missing:
        raise SystemExit("missing " + " ".join(f"-rd {name}=..." for name in missing))
    return [main[name] for name in names]


def um(value):
    """A PCell parameter string such as '21.25u'."""
    return f"{snap(value):g}u"
