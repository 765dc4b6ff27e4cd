"""Device order of a drawn input pair, read back from its GDS with klayout.db alone."""

from pathlib import Path

import klayout.db as db

from mictra.layers import subset

LAYERS = subset("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2", "Metal2.pin", "Via2", "Metal3",
                "Metal3.pin")
ROLES = {"gate_a": "A", "gate_b": "B", "vdd": "D"}
GDS_HEADER = b"\x00\x06\x00\x02"


class ReadbackError(ValueError):
    pass


def _read(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise ReadbackError(f"layout {path}: {error.strerror}") from error
    if head != GDS_HEADER:
        raise ReadbackError(f"layout {path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"layout {path} can't be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReadbackError(f"layout {path} has {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)
    return layout, top


def device_order(path):
    """Roles of the row's devices from left to right, such as 'DABBAD'."""
    layout, top = _read(path)

    # gate nets from poly up to the labels on the pins
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.layer(number, datatype)
        if name.endswith(".pin"):
            layers[name] = netlist.make_text_layer(index, name)
        else:
            layers[name] = netlist.make_polygon_layer(index, name)
    chain = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    for name in chain:
        netlist.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers["Metal1"], layers["Metal1.pin"])
    netlist.connect(layers["Metal2"], layers["Metal2.pin"])
    netlist.connect(layers["Metal3"], layers["Metal3.pin"])
    netlist.extract_netlist()

    gates = layers["GatPoly"] & layers["Activ"]
    if gates.is_empty():
        raise ReadbackError(f"layout {path} holds no transistor")

    # Fingers are grouped by the poly shape that joins them, because the two B devices sit
    # side by side on one gate net and a grouping by net would merge them.
    devices = []
    circuit = netlist.netlist().circuit_by_name(top.name)
    for net in circuit.each_net():
        poly = netlist.shapes_of_net(net, layers["GatPoly"], True)
        for bar in poly.merged().each():
            fingers = gates & db.Region(bar)
            if fingers.is_empty():
                continue
            center = fingers.bbox().center()
            if net.name not in ROLES:
                raise ReadbackError(
                    f"layout {path}: gate at ({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um "
                    f"is on net '{net.name or net.expanded_name()}', which carries no known label")
            devices.append((center.x, ROLES[net.name]))

    return "".join(role for _, role in sorted(devices))


def box_um(path):
    """Width and height of a layout's top cell, in um."""
    layout, top = _read(path)
    box = top.dbbox()
    if box.empty():
        raise ReadbackError(f"layout {path} draws nothing")
    return box.width(), box.height()
