"""Schematics rendered from the jinja2 templates and a chip's spec file or sizing output."""

from pathlib import Path

import jinja2

from mictra import record

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = ("tia_pair", "tia_rnet")


def _number(value):
    return f"{value:.6g}"


def cell_values(size):
    order = size["size.rnet.order"]
    return {
        "chip": size["chip"],
        "unit_width": _number(size["pair.unit_width_um"]),
        "finger_width": _number(size["pair.finger_width_um"]),
        "length": _number(size["size.pair.length_um"]),
        "fingers": size["size.pair.fingers"],
        "segment_width": _number(size["size.rnet.segment_width_um"]),
        "segment_length": _number(size["size.rnet.segment_length_um"]),
        "rf_segments": order.count("R"),
        "bias_segments": order.count("B"),
    }


def render(spec_path, out_dir):
    """The cells' schematics, and the whole TIA's where the input is a sizing output."""
    size = record.load(spec_path)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True)
    environment.filters["number"] = _number
    values = cell_values(size)
    cells = list(CELLS)
    data = size["data"]
    if "devices" in data:
        values.update(devices=data["devices"], passives=data["passives"])
        cells.append("tia")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = out_dir / f"{cell}.spice"
        path.write_text(environment.get_template(f"{cell}.spice.j2").render(**values))
        written.append(path)
    return written
