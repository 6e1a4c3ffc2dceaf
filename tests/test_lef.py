import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from numberbank import lef
from numberbank.library import CELLS

CASES = Path(__file__).parent / "cases" / "lef"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"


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
    text = lef.write_macro(gds, "nb_inv_1", CASES / "nb_inv_1.spice")
    assert "SIZE 1.44 BY 3.36 ;" in text
    assert "RECT 0.135 1.45 0.345 1.91 ;" in text
    assert "DIRECTION INPUT ;" in text.split("PIN A")[1].split("END A")[0]
    assert "ANTENNAGATEAREA 0.1950 LAYER Metal1 ;" in text.split("PIN A")[1].split("END A")[0]
    assert "ANTENNADIFFAREA 0.3000 LAYER Metal1 ;" in text.split("PIN Y")[1].split("END Y")[0]
    assert "DIRECTION OUTPUT ;" in text.split("PIN Y")[1].split("END Y")[0]
    obstruction = text.split("OBS")[1]
    assert "RECT 0.4 1.2 0.7 1.5 ;" in obstruction


def test_two_labels_on_one_piece_fail(tmp_path):
    gds = write_cell(tmp_path / "nb_inv_1.gds", "nb_inv_1",
                     RAILS + [(lef.METAL1, (0.135, 0.6, 1.305, 2.8))],
                     RAIL_LABELS + [("A", (0.24, 1.68)), ("Y", (1.1, 1.68))])
    with pytest.raises(ValueError, match="labels"):
        lef.write_macro(gds, "nb_inv_1", CASES / "nb_inv_1.spice")


def test_missing_pin_fails(tmp_path):
    gds = write_cell(tmp_path / "nb_inv_1.gds", "nb_inv_1",
                     RAILS + [(lef.METAL1, (0.135, 1.45, 0.345, 1.91))],
                     RAIL_LABELS + [("A", (0.24, 1.68))])
    with pytest.raises(ValueError, match="Y"):
        lef.write_macro(gds, "nb_inv_1", CASES / "nb_inv_1.spice")


def test_missing_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "other.gds", "other", RAILS, RAIL_LABELS)
    with pytest.raises(ValueError, match="no cell"):
        lef.write_macro(gds, "nb_inv_1", CASES / "nb_inv_1.spice")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "nb_inv_1.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        lef.write_macro(path, "nb_inv_1", CASES / "nb_inv_1.spice")


def test_missing_boundary_fails(tmp_path):
    gds = write_cell(tmp_path / "nb_tap_1.gds", "nb_tap_1", RAILS[:2], RAIL_LABELS)
    with pytest.raises(ValueError, match="boundary"):
        lef.write_macro(gds, "nb_tap_1", CASES / "nb_inv_1.spice")



def test_antenna_areas_by_terminal():
    gate, diffusion = lef.antenna_areas(CASES / "nb_inv_1.spice", "nb_inv_1")
    assert gate["A"] == pytest.approx(1.5 * 0.13)
    assert diffusion["Y"] == pytest.approx(0.2 + 0.1)
    assert diffusion["VDD"] == pytest.approx(0.4)


def test_antenna_areas_garbled_value_fails():
    with pytest.raises(ValueError, match="cannot read"):
        lef.antenna_areas(CASES / "garbled.spice", "nb_inv_1")


def test_antenna_areas_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no extracted netlist"):
        lef.antenna_areas(tmp_path / "nb_inv_1.spice", "nb_inv_1")


def test_antenna_areas_other_cell_fails():
    with pytest.raises(ValueError, match="no device"):
        lef.antenna_areas(CASES / "nb_inv_1.spice", "nb_bitlatch_1")


@pytest.mark.parametrize("cell, pin, kind, expected", [
    ("sg13g2_inv_1", "A", "gate", 0.2418),
    ("sg13g2_inv_1", "Y", "diffusion", 0.6324),
    ("sg13g2_dlhq_1", "D", "gate", None),
    ("sg13g2_dlhq_1", "Q", "diffusion", None),
])
def test_antenna_areas_match_the_kit_lef(cell, pin, kind, expected):
    text = (KIT / "lef/sg13g2_stdcell.lef").read_text()
    macro = text.split(f"MACRO {cell}\n")[1].split(f"END {cell}\n")[0]
    block = macro.split(f"PIN {pin}\n")[1].split(f"END {pin}\n")[0]
    word = "ANTENNAGATEAREA" if kind == "gate" else "ANTENNADIFFAREA"
    stated = float(re.search(word + r" ([0-9.]+)", block).group(1))
    if expected is not None:
        assert stated == pytest.approx(expected)
    gate, diffusion = lef.antenna_areas(KIT / "spice/sg13g2_stdcell.spice", cell)
    assert (gate if kind == "gate" else diffusion)[pin] == pytest.approx(stated, abs=1e-4)


def test_the_librarys_site_counts_are_the_lefs_widths():
    for name, cell in CELLS.items():
        text = (Path(__file__).parent.parent / "lef" / f"{name}.lef").read_text()
        width = float(re.search(r"SIZE (\S+) BY", text)[1])
        assert width == pytest.approx(cell.sites * 0.48), name
