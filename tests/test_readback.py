"""A drawn cell's box, read back from its GDS."""

import klayout.db as db
import pytest

from mictra.readback import ReadbackError, box_um


def gds(tmp_path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    metal = layout.layer(8, 0)
    for left, bottom, right, top_edge in boxes:
        top.shapes(metal).insert(db.DBox(left, bottom, right, top_edge))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return path


def test_box_of_two_shapes(tmp_path):
    width, height = box_um(gds(tmp_path, [(0, 0, 10, 5), (4, 2, 12.5, 20)]))
    assert (width, height) == pytest.approx((12.5, 20.0))


def test_empty_cell_fails(tmp_path):
    with pytest.raises(ReadbackError, match="draws nothing"):
        box_um(gds(tmp_path, []))


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(ReadbackError, match="No such file"):
        box_um(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(ReadbackError, match="not a GDS file"):
        box_um(garbled)
