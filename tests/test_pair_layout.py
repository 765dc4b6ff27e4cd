"""Input pair layout: device order read back from the GDS, and the guard ring kept clear."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from mictra.readback import ReadbackError, device_order

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "rf100k.toml"
METAL1 = (8, 0)
METAL2 = (10, 0)
PIN_LAYERS = [(8, 2), (10, 2)]
PINS = {"gate_a", "gate_b", "drain_a", "drain_b", "tail", "vdd"}


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"

    folder = tmp_path_factory.mktemp("pair")
    out = folder / "tia_pair.gds"

    # own TMPDIR, because the kit's PCell library writes fixed file names there
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    run = subprocess.run(
        [klayout, "-zz", "-rd", f"spec={SPEC}", "-rd", f"out={out}", "-r", str(ROOT / "layout" / "tia_pair.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert out.is_file(), "klayout wrote no GDS"
    return out


def edited_copy(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    edit(layout, top)
    layout.write(str(target))
    return target


def relabel(names):
    def edit(layout, top):
        for shape in top.shapes(layout.layer(10, 2)).each():
            if shape.is_text() and shape.text_string in names:
                shape.text_string = names[shape.text_string]
    return edit


def ring_faults(path):
    """Metal1 off the guard ring that is not strictly inside it, and pin labels placed wrong."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # ring as the Activ that carries no gate and no pSD
    ring = region((1, 0)).merged().not_interacting(region((5, 0))).not_interacting(region((14, 0)))
    if ring.count() != 1 or next(ring.each()).holes() != 1:
        return [f"no single closed guard ring: {ring.count()} Activ shapes outside the row"]
    inner = ring.holes().sized(-1)
    outline = ring.hulls()

    # Metal1 shape by shape
    # A derived region merges its shapes again by default, so the flag is set on each one
    # to keep the report to the shape drawn.
    faults = []
    metal1 = region(METAL1)
    metal1.merged_semantics = False
    off_ring = metal1.not_inside(ring)
    off_ring.merged_semantics = False
    for polygon in off_ring.not_inside(inner).each():
        faults.append(f"Metal1 at {polygon.bbox()} is neither ring nor strictly inside it")

    # pin labels
    metal2 = region(METAL2)
    names = set()
    for layer in PIN_LAYERS:
        for text in db.Texts(top.begin_shapes_rec(layout.layer(*layer))).each():
            names.add(text.string)
            if text.string == "vdd":
                continue
            spot = db.Region(db.Box(text.position(), text.position()).enlarged(1))
            if layer != (10, 2) or spot.not_inside(metal2).count():
                faults.append(f"label {text.string} is not on Metal2")
            if spot.interacting(outline).count():
                faults.append(f"label {text.string} is not outside the ring")
    if names != PINS:
        faults.append(f"labels {sorted(names)} are not the pins {sorted(PINS)}")
    return faults


# device order
def test_pair_reads_dabbad(pair_gds):
    assert device_order(pair_gds) == "DABBAD"


def test_swapped_gate_labels_read_dbaabd(pair_gds, tmp_path):
    swapped = edited_copy(pair_gds, tmp_path / "swapped.gds", relabel({"gate_a": "gate_b", "gate_b": "gate_a"}))
    assert device_order(swapped) == "DBAABD"


def test_unknown_gate_label_fails(pair_gds, tmp_path):
    unknown = edited_copy(pair_gds, tmp_path / "unknown.gds", relabel({"gate_a": "gate_c"}))
    with pytest.raises(ReadbackError, match="gate_c"):
        device_order(unknown)


def test_layout_without_gates_fails(pair_gds, tmp_path):
    def drop_poly(layout, top):
        top.flatten(True)
        top.shapes(layout.layer(5, 0)).clear()
    empty = edited_copy(pair_gds, tmp_path / "no_poly.gds", drop_poly)
    with pytest.raises(ReadbackError, match="no transistor"):
        device_order(empty)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ReadbackError, match="No such file"):
        device_order(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 16)
    with pytest.raises(ReadbackError, match="not a GDS"):
        device_order(garbled)


def test_truncated_gds_fails(pair_gds, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(pair_gds.read_bytes()[:3000])
    with pytest.raises(ReadbackError, match="can't be read"):
        device_order(truncated)


# guard ring
def test_metal1_and_pins_clear_of_ring(pair_gds):
    assert ring_faults(pair_gds) == []


def test_ring_check_sees_crossing_metal1(pair_gds, tmp_path):
    def crossing(layout, top):
        box = layout.top_cell().dbbox()
        top.shapes(layout.layer(*METAL1)).insert(db.DBox(box.left, 5.0, box.left + 6.0, 5.3))
    faulty = edited_copy(pair_gds, tmp_path / "crossing.gds", crossing)
    assert any("Metal1" in fault for fault in ring_faults(faulty))


def test_ring_check_sees_label_inside(pair_gds, tmp_path):
    def move_label(layout, top):
        for shape in top.shapes(layout.layer(10, 2)).each():
            if shape.is_text() and shape.text_string == "tail":
                shape.text_dtrans = db.DTrans(db.DVector(10.0, 5.0))
    faulty = edited_copy(pair_gds, tmp_path / "label_inside.gds", move_label)
    assert any("tail is not outside" in fault for fault in ring_faults(faulty))
