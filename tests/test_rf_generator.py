import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from numberbank.library import CELLS
from numberbank.rf import write
from numberbank.rf.__main__ import main
from numberbank.rf.netlist import KIT, SITES, GeneratorError, build, kit_cells, place_row

ROOT = Path(__file__).resolve().parents[1]
ROW_CELLS = [name for name, cell in CELLS.items() if cell.kind in ("core", "tie")]


def sinks(rf, net):
    return [(one.name, one.cell, pin) for one in rf.instances for pin, name in one.pins.items()
            if name == net and pin in CELLS[one.cell].inputs]


def drivers(rf, net):
    return [(one.name, one.cell, pin) for one in rf.instances for pin, name in one.pins.items()
            if name == net and pin in CELLS[one.cell].outputs]


@pytest.fixture(scope="module")
def rf():
    return build(16, 8)


def test_every_row_cell_is_used(rf):
    used = {one.cell for one in rf.instances}
    assert set(ROW_CELLS) <= used, sorted(set(ROW_CELLS) - used)
    assert len(ROW_CELLS) == 10 and len(CELLS) == 12


def test_counts(rf):
    count = Counter(one.cell for one in rf.instances)
    assert count["nb_bitlatch_1"] == count["nb_readdrv_1"] == 128
    assert count["nb_wordgate_4"] == 16 and count["nb_pulsegen_1"] == 1 and count["nb_tie_1"] == 1
    # read selects and read predecoders, and the spare
    assert count["nb_nand2_2"] == 16 + 8 + 1
    # write address complements and the spare
    assert count["nb_inv_1"] == 4 + 1
    # enables, read line drivers, read address complements and the output stage
    assert count["nb_inv_4"] == 16 + 8 + 4 + 8
    assert count["nb_nor2_2"] == 8 + 1 and count["nb_buf_4"] == 8


def test_read_lines_are_driven_by_four_times_inverters(rf):
    for line in [f"rs{group}{value}" for group in "ab" for value in range(4)] + [f"r{word}" for word in range(16)]:
        assert [cell for _, cell, _ in drivers(rf, line)] == ["nb_inv_4"], line
    for bit in range(8):
        assert drivers(rf, f"RDATA[{bit}]") == [(f"o{bit}_inv", "nb_inv_4", "Y")]


def test_each_word_gate_drives_its_eight_latches(rf):
    gates = [one for one in rf.instances if one.cell == "nb_wordgate_4"]
    assert len(gates) == 16
    for gate in gates:
        word = int(re.fullmatch(r"w(\d+)_gate", gate.name)[1])
        on_p, on_pb = sinks(rf, gate.pins["P"]), sinks(rf, gate.pins["PB"])
        assert sorted(name for name, cell, pin in on_p) == sorted(f"w{word}_b{bit}_latch" for bit in range(8))
        assert {(cell, pin) for _, cell, pin in on_p} == {("nb_bitlatch_1", "P")}
        assert sorted(name for name, _, _ in on_pb) == sorted(name for name, _, _ in on_p)
        assert {(cell, pin) for _, cell, pin in on_pb} == {("nb_bitlatch_1", "PB")}
        assert drivers(rf, gate.pins["P"]) == [(gate.name, "nb_wordgate_4", "P")]


def test_each_word_is_selected_by_one_pair_of_lines(rf):
    selects = {(one.pins["SA"], one.pins["SB"]) for one in rf.instances if one.cell == "nb_wordgate_4"}
    reads = {(one.pins["A"], one.pins["B"]) for one in rf.instances if one.name.endswith("_select")}
    assert len(selects) == len(reads) == 16


def test_each_bitline_has_sixteen_drivers(rf):
    for bit in range(8):
        found = drivers(rf, f"bl{bit}")
        assert len(found) == 16 and {cell for _, cell, _ in found} == {"nb_readdrv_1"}
        assert {name.split("_")[1] for name, _, _ in found} == {f"b{bit}"}
        assert [cell for _, cell, _ in sinks(rf, f"bl{bit}")] == ["nb_inv_4"]


def test_every_net_has_one_driver(rf):
    inputs = {bit for port in rf.ports if port.direction == "input" for bit in port.bits()}
    for net in rf.nets():
        count = len(drivers(rf, net)) + (net in inputs)
        assert count == (16 if net.startswith("bl") else 1), net


def test_the_delay_chain_closes_beside_the_pulse_generator(rf):
    pulse = rf.instance("pulse")
    assert pulse.pins["CLKDB"] == pulse.pins["DLY"]


def test_rows_hold_each_word_in_order(rf):
    assert len(rf.rows) == 16
    for word, row in enumerate(rf.rows):
        names = [name for name, _, _ in row if name]
        assert names[:3] == [f"w{word}_gate", f"w{word}_select", f"w{word}_enable"]
        assert len(names) == 3 + 16


def test_rows_abut_between_their_taps_and_align_their_columns(rf):
    for row in rf.rows:
        assert [cell for _, cell, _ in row].count("nb_tap_1") == 3
        assert row[0][2] == 0 and row[-1] == (None, "nb_tap_1", SITES - 2)
        for (_, cell, site), (_, _, after) in zip(row[:-2], row[1:-1]):
            assert site + CELLS[cell].sites == after
    assert len({tuple(site for _, _, site in row) for row in rf.rows}) == 1


def decoder_row(extra, bits=8):
    """A word row of the first block (decoder end nb_wordgate_4, nb_nand2_2 and nb_inv_1, 26 sites) with the
    decoder end made extra sites wider by nb_fill_1 cells."""
    cells = [("gate", "nb_wordgate_4"), ("select", "nb_nand2_2"), ("enable", "nb_inv_1")]
    cells += [(f"wide{k}", "nb_fill_1") for k in range(extra)]
    return cells + [(f"{kind}{bit}", cell) for bit in range(bits) for kind, cell in (("latch", "nb_bitlatch_1"), ("drive", "nb_readdrv_1"))]


@pytest.mark.parametrize("extra, fits", [(2, True), (8, True), (9, False)])
def test_a_word_row_that_does_not_fit_fails(extra, fits):
    if fits:
        assert place_row(decoder_row(extra), 8)[-2][2] + CELLS["nb_readdrv_1"].sites == 118 + extra
    else:
        with pytest.raises(GeneratorError, match="needs 129 sites"):
            place_row(decoder_row(extra), 8)


@pytest.mark.parametrize("width, fits", [(138, True), (139, False)])
def test_taps_just_over_36_um_apart_fail(width, fits):
    if fits:
        place_row(decoder_row(0), 8, width)
    else:
        with pytest.raises(GeneratorError, match="36.48 um apart"):
            place_row(decoder_row(0), 8, width)


@pytest.mark.parametrize("extra, fits", [(14, True), (15, False)])
def test_a_first_tap_gap_just_over_36_um_fails(extra, fits):
    # the row is made just wide enough, so that the last gap stays at 57 sites
    width = 120 + extra
    if fits:
        place_row(decoder_row(extra), 8, width)
    else:
        with pytest.raises(GeneratorError, match="36.48 um apart"):
            place_row(decoder_row(extra), 8, width)


def test_the_changed_decoder_end_leaves_five_sites(rf):
    last = max(site + CELLS[cell].sites for _, cell, site in rf.rows[0][:-1])
    assert last == SITES - 2 - 5


@pytest.mark.parametrize("extra, fits", [(5, True), (6, False)])
def test_the_changed_decoder_end_may_grow_by_five_sites(rf, extra, fits):
    cells = [(name, cell) for name, cell, _ in rf.rows[0] if name]
    cells[3:3] = [(f"wide{k}", "nb_fill_1") for k in range(extra)]
    if fits:
        assert place_row(cells, 8)[-1] == (None, "nb_tap_1", SITES - 2)
    else:
        with pytest.raises(GeneratorError, match="needs 129 sites"):
            place_row(cells, 8)


def test_every_instance_has_a_kit_cell(rf):
    found = kit_cells(rf)
    assert set(found) == {one.name for one in rf.instances}
    assert found["w0_b0_latch"] == ("sg13g2_dlhq_1",) and found["w0_b0_drive"] == ("sg13g2_ebufn_2",)
    assert found["o0_inv"] == ("sg13g2_inv_4",) and found["w0_select"] == ("sg13g2_nand2_2",)
    assert set(KIT) == set(CELLS)


def test_every_kit_cell_of_the_map_is_in_the_kit():
    lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    if not lef.is_file():
        pytest.fail(f"no kit LEF {lef}", pytrace=False)
    macros = set(re.findall(r"^MACRO (\S+)", lef.read_text(), re.M))
    named = {kit for cells in KIT.values() for kit in cells}
    assert named <= macros, sorted(named - macros)


def test_an_instance_without_a_kit_cell_fails(rf, monkeypatch):
    monkeypatch.delitem(KIT, "nb_inv_4")
    with pytest.raises(GeneratorError, match="ran0_inv: nb_inv_4 has no kit cell"):
        kit_cells(rf)


@pytest.mark.parametrize("words, bits, says", [
    (0, 8, "at least 1"), (12, 8, "power of two"), (2, 8, "at least 4"), (32, 8, "at most 16"),
    (16, 0, "at least 1"), (16.0, 8, "whole number"), (True, 8, "whole number"),
])
def test_garbled_parameters_fail(words, bits, says):
    with pytest.raises(GeneratorError, match=says):
        build(words, bits)


def test_the_command_fails_on_a_garbled_word_count(tmp_path, capsys):
    assert main(["--words", "12", "--out", str(tmp_path)]) == 2
    assert "power of two" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("words, bits, sites", [(4, 1, 48), (8, 3, 70), (16, 8, 128)])
def test_smaller_files_are_consistent(words, bits, sites):
    rf = build(words, bits, sites)
    assert len([one for one in rf.instances if one.cell == "nb_bitlatch_1"]) == words * bits
    for net in rf.nets():
        if net.startswith("bl"):
            assert len(drivers(rf, net)) == words


def test_spice_follows_the_schematics_port_order(rf):
    schematics = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in ROW_CELLS}
    text = write.spice(rf, schematics, "cells")
    line = next(line for line in text.splitlines() if line.startswith("Xw3_b5_drive "))
    assert line.split() == ["Xw3_b5_drive", "q3_5", "r3", "rb3", "bl5", "VDD", "VSS", "nb_readdrv_1"]
    assert text.count("\nX") == len(rf.instances)


def test_spice_fails_on_a_schematic_without_a_pin(rf):
    schematics = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in ROW_CELLS}
    schematics["nb_inv_1"] = schematics["nb_inv_1"].replace(".subckt nb_inv_1 A Y", ".subckt nb_inv_1 A Y EXTRA")
    with pytest.raises(GeneratorError, match="EXTRA"):
        write.spice(rf, schematics, "cells")


@pytest.mark.parametrize("change, says", [
    ("extra pin", "the schematic of nb_inv_1 has pins ['EXTRA'] that the generator does not connect"),
    ("two subckts", "the schematic of nb_inv_1 has 2 .subckt lines"),
    ("missing", "no schematic"),
])
def test_the_command_names_a_bad_schematic_and_writes_nothing(change, says, tmp_path, capsys):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    path = cells / "nb_inv_1.spice"
    if change == "extra pin":
        path.write_text(path.read_text().replace(".subckt nb_inv_1 A Y", ".subckt nb_inv_1 A Y EXTRA"))
    elif change == "two subckts":
        path.write_text(path.read_text() * 2)
    else:
        path.unlink()
    out = tmp_path / "out"
    assert main(["--cells", str(cells), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("numberbank.rf: ") and says in error and "Traceback" not in error
    assert not out.exists()


def test_committed_files_are_the_generators(tmp_path):
    assert main(["--out", str(tmp_path)]) == 0
    for name in ("rf16x8.v", "rf16x8.spice", "rf16x8_array.tcl"):
        assert (tmp_path / name).read_text() == (ROOT / "rf" / name).read_text(), name


def test_writes_and_reads_every_word_in_the_cell_models(tmp_path, iverilog):
    compiler, vvp = iverilog
    models = sorted(str(path) for path in (ROOT / "verilog").glob("nb_*.v"))
    binary = tmp_path / "tb"
    subprocess.run([compiler, "-gspecify", "-o", str(binary), str(ROOT / "tests/cases/rf16x8_tb.v"),
                    str(ROOT / "rf/rf16x8.v"), *models], check=True, capture_output=True, text=True)
    out = subprocess.run([vvp, "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    assert "errors = 0" in out, out
