# Miller and feedback capacitors as cmim, each pin reached from its plate by a via stack down to Metal3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

from common import Drawing, pin_edges, script_inputs, snap, um
from router import RULES, draw, via_stack

sizing, out_path = script_inputs()

# A plate narrower than 5 um leaves no room for a stack at each end; MIM.g caps a MIM at 75 um x 75 um.
SIDE_LEAST = 5.0
SIDE_GREATEST = 75.0
sides = {}
for name in ("cf", "cc"):
    part = sizing.passive(name, w_um=(SIDE_LEAST, SIDE_GREATEST), l_um=(SIDE_LEAST, SIDE_GREATEST))
    sides[name] = (part["w_um"], part["l_um"])

CUTS = 2                    # vias a side at each level of a stack
STRAP = RULES["TM1.a"] / 1000
TOP_SPACE = RULES["TM1.b"] / 1000
TOP_VIA = RULES["TV1.a"] / 1000
TOP_VIA_SPACE = RULES["TV1.b"] / 1000
TOP_VIA_ENCLOSURE = RULES["TV1.d"] / 1000       # by TopMetal1
PLATE_MARGIN = 0.6          # the PCell's Metal5 beyond the MIM (MIM.c)
WIDE_SPACE = 0.6            # wide Metal5 to wide Metal5 (M5.f)
SHIELD_OVERHANG = 2.0       # of the fb shield beyond Cf's bottom plate at the top
STACK_GAP = 0.6             # from a bottom plate to a top-plate stack's Metal5 pad
END_GAP = 0.3               # from a plate's end to its stack

drawing = Drawing("tia_caps")


def pads(top):
    """Side in um of the square pad on each metal of a stack from Metal3 up to top."""
    return {layer: (x2 - x1) / 1000 for layer, _, x1, _, x2, _ in via_stack("pad", 0, 0, top, CUTS)
            if layer.startswith(("Metal", "TopMetal"))}


def plate_box(cell, name):
    shapes = db.Region(cell.shapes(drawing.layer(name)))
    if shapes.count() != 1:
        raise RuntimeError(f"cmim drew {shapes.count()} shapes on {name}, not one")
    return shapes.bbox().to_dtype(drawing.layout.dbu)


def capacitor(name):
    width, length = sides[name]
    cell = drawing.cell("cmim", {"w": um(width), "l": um(length)})
    return {"cell": cell, "width": width, "length": length, "plate": plate_box(cell, "TopMetal1")}


def place(capacitor, x):
    drawing.top.insert(db.DCellInstArray(capacitor["cell"].cell_index(), db.DTrans(db.DVector(x, 0.0))))
    return {"left": x, "right": snap(x + capacitor["width"]), "top": snap(capacitor["length"]),
            "plate": capacitor["plate"].moved(db.DVector(x, 0.0))}


# capacitors side by side, MIMs from y = 0 up: Cf on the left with vin, Cc on the right
cf = place(capacitor("cf"), 0.0)

# A TopMetal1 strip on fb between the two top plates takes the field of vin's plate that would
# reach comp's; it lands on Cf's bottom plate, widened under it.
shield_left = snap(cf["plate"].right + TOP_SPACE)
shield_right = snap(shield_left + STRAP)
shield_top = snap(cf["top"] + PLATE_MARGIN + SHIELD_OVERHANG)
drawing.box("TopMetal1", shield_left, -PLATE_MARGIN, shield_right, shield_top)
drawing.box("Metal5", cf["right"], -PLATE_MARGIN, shield_right, shield_top)
shield_x = snap((shield_left + shield_right) / 2)
y = -PLATE_MARGIN + TOP_VIA_ENCLOSURE
while y + TOP_VIA + TOP_VIA_ENCLOSURE <= shield_top + 1e-9:
    drawing.box("TopVia1", shield_x - TOP_VIA / 2, y, shield_x + TOP_VIA / 2, y + TOP_VIA)
    y = snap(y + 2 * (TOP_VIA + TOP_VIA_SPACE))

miller = capacitor("cc")
cc = place(miller, snap(max(shield_right + TOP_SPACE - miller["plate"].left, shield_right + 2 * WIDE_SPACE)))

# stacks under the plates, all at one height below the bottom plates: a top plate's stack keeps
# its Metal5 pad clear of the bottom plate, and a bottom plate's rises into it on its pad's width
top_pads = pads("TopMetal1")
island = pads("Metal5")["Metal5"]
# A top plate's strap is as wide as its stack's TopMetal1 pad, since a pad wider than the strap
# leaves a notch under the plate narrower than TM1.b.
strap = max(STRAP, top_pads["TopMetal1"])
stack_y = snap(-PLATE_MARGIN - STACK_GAP - top_pads["Metal5"] / 2)
lowest = stack_y - max(top_pads.values()) / 2
cell_bottom = pin_edges(lowest, 0.0)["bottom"]

stacks = [
    ("vin", snap(cf["plate"].left + strap / 2 + END_GAP), "TopMetal1", cf),
    ("fb", snap(cf["right"] - END_GAP - island / 2), "Metal5", cf),
    ("out", snap(cc["left"] + END_GAP + island / 2), "Metal5", cc),
    ("comp", snap(cc["plate"].right - strap / 2 - END_GAP), "TopMetal1", cc),
]
for net, x, top, cap in stacks:
    draw(drawing.top, via_stack(net, round(x * 1000), round(stack_y * 1000), top, CUTS))
    if top == "TopMetal1":
        # strap from the top plate down over the bottom plate's edge to the stack
        drawing.box("TopMetal1", x - strap / 2, stack_y, x + strap / 2, cap["plate"].bottom + strap / 2)
    else:
        drawing.box("Metal5", x - island / 2, stack_y, x + island / 2, -PLATE_MARGIN)
    drawing.stub(net, x, cell_bottom, stack_y, ["bottom"])

drawing.write(out_path)
