"""Schematics rendered from the jinja2 templates and a chip's spec file or sizing output."""

from pathlib import Path

import jinja2

from mictra import record

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
# a spec file draws the pair alone; a sizing output draws every row and the whole TIA
SPEC_CELLS = ("tia_pair",)
SIZED_CELLS = ("tia_pair", "tia_rnet", "tia_prow", "tia_nrow", "tia_caps", "tia")
WHOLE = ("devices", "passives")


def _number(value):
    """A size in um, written exactly to the 5 nm grid that every drawn size lies on."""
    return f"{round(value, 3):.3f}".rstrip("0").rstrip(".")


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
    cells = SPEC_CELLS

    # A sizing output always draws the whole TIA, so a missing part stops it before anything is written.
    if Path(spec_path).suffix == ".json":
        data = size["data"]
        for name in WHOLE:
            if name not in data:
                raise record.RecordError(f"spec file {spec_path}: missing field '{name}'")
            if not isinstance(data[name], dict):
                raise record.RecordError(f"spec file {spec_path}: field '{name}' must be a table, not {data[name]!r}")
            values[name] = data[name]
        record.check_drawn(data)
        cells = SIZED_CELLS

    texts = {}
    for cell in cells:
        try:
            texts[cell] = environment.get_template(f"{cell}.spice.j2").render(**values)
        except jinja2.UndefinedError as error:
            raise record.RecordError(f"spec file {spec_path}: {cell} needs a field it lacks: {error}") from error

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = out_dir / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written
