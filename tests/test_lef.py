import klayout.db as db
import pytest

from numberbank import lef


def write_cell(path, name, boxes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec, (x0, y0, x1, y1) in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    text = layout.layer(*lef.METAL1_TEXT)
    for label, (x, y) in labels:
        cell.shapes(text).insert(db.DText(label, x, y))
    layout.write(str(path))
    return path


BOUNDARY = (189, 4)
RAILS = [(lef.METAL1, (0, 0, 1.44, 0.22)), (lef.METAL1, (0, 3.14, 1.44, 3.36)), (BOUNDARY, (0, 0, 1.44, 3.36))]
RAIL_LABELS = [("VSS", (0.72, 0.11)), ("VDD", (0.72, 3.25))]


def test_inverter_abstract(tmp_path):
    gds = write_cell(tmp_path / "nb_inv_1.gds", "nb_inv_1",
                     RAILS + [(lef.METAL1, (0.135, 1.45, 0.345, 1.91)), (lef.METAL1, (0.895, 0.6, 1.305, 2.8)),
                              (lef.METAL1, (0.4, 1.2, 0.7, 1.5))],
                     RAIL_LABELS + [("A", (0.24, 1.68)), ("Y", (1.1, 1.68))])
    text = lef.write_macro(gds, "nb_inv_1")
    assert "SIZE 1.44 BY 3.36 ;" in text
    assert "RECT 0.135 1.45 0.345 1.91 ;" in text
    assert "DIRECTION INPUT ;" in text.split("PIN A")[1].split("END A")[0]
    assert "DIRECTION OUTPUT ;" in text.split("PIN Y")[1].split("END Y")[0]
    obstruction = text.split("OBS")[1]
    assert "RECT 0.4 1.2 0.7 1.5 ;" in obstruction


def test_two_labels_on_one_piece_fail(tmp_path):
    gds = write_cell(tmp_path / "nb_inv_1.gds", "nb_inv_1",
                     RAILS + [(lef.METAL1, (0.135, 0.6, 1.305, 2.8))],
                     RAIL_LABELS + [("A", (0.24, 1.68)), ("Y", (1.1, 1.68))])
    with pytest.raises(ValueError, match="labels"):
        lef.write_macro(gds, "nb_inv_1")


def test_missing_pin_fails(tmp_path):
    gds = write_cell(tmp_path / "nb_inv_1.gds", "nb_inv_1",
                     RAILS + [(lef.METAL1, (0.135, 1.45, 0.345, 1.91))],
                     RAIL_LABELS + [("A", (0.24, 1.68))])
    with pytest.raises(ValueError, match="Y"):
        lef.write_macro(gds, "nb_inv_1")


def test_missing_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "other.gds", "other", RAILS, RAIL_LABELS)
    with pytest.raises(ValueError, match="no cell"):
        lef.write_macro(gds, "nb_inv_1")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "nb_inv_1.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        lef.write_macro(path, "nb_inv_1")


def test_missing_boundary_fails(tmp_path):
    gds = write_cell(tmp_path / "nb_tap_1.gds", "nb_tap_1", RAILS[:2], RAIL_LABELS)
    with pytest.raises(ValueError, match="boundary"):
        lef.write_macro(gds, "nb_tap_1")
