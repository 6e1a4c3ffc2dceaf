import json
from pathlib import Path

import pytest

from numberbank.characterise.ngspice import CharacteriseError
from numberbank.rf import energy
from numberbank.rf.array import Step, Window

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "rf_energy"
REPORT = ROOT / "reports" / "array_tt.json"
NETLIST = ROOT / "build" / "extracted" / "rf16x8.spice"
# accepted ratios of the bench's figure to the hand calculation's
BAND = (0.8, 1.5)


def inside(ratio):
    return BAND[0] <= ratio <= BAND[1]


def write(word, data, before, after):
    return Window("write", "write", 0.0, 1.5, Step("write", word, data), before, after)


def read(old, new):
    return Window("read", "read", 0.0, 1.6, Step("read", new), (0, 0, 0, old), (0, 0, 0, new))


def test_the_small_netlist_gives_its_capacitors_gates_and_diffusions():
    nets = energy.capacitances(energy.read_netlist(CASES / "inverter.spice"))
    assert set(nets) == {"A", "Y"}
    assert nets["A"].wire == pytest.approx(1.7)
    assert nets["Y"].wire == pytest.approx(2.5)

    nmos, pmos = energy.GATE["sg13_lv_nmos"], energy.GATE["sg13_lv_pmos"]
    assert nets["A"].gate == pytest.approx(nmos[0] * 0.13 + nmos[1] + pmos[0] * 1.5 * 0.13 + pmos[1] * 1.5)
    assert nets["A"].diffusion == 0 and nets["Y"].gate == 0
    nmos, pmos = energy.DIFFUSION["sg13_lv_nmos"], energy.DIFFUSION["sg13_lv_pmos"]
    drain = nmos[0] * 0.2 + nmos[1] * 1.8 + nmos[2] * 1.0
    source = pmos[0] * 0.25 + pmos[1] * 2.4 + pmos[2] * 1.5
    assert nets["Y"].diffusion == pytest.approx(drain + source)


def test_a_coupling_capacitor_counts_fully_on_both_nets(tmp_path):
    text = (CASES / "inverter.spice").read_text()
    path = tmp_path / "coupled.spice"
    path.write_text(text.replace("C0 A Y 0.5f", "C0 A Y 3.5f"))
    before = energy.capacitances(energy.read_netlist(CASES / "inverter.spice"))
    after = energy.capacitances(energy.read_netlist(path))
    assert after["A"].total - before["A"].total == pytest.approx(3.0)
    assert after["Y"].total - before["Y"].total == pytest.approx(3.0)


@pytest.mark.parametrize("line, says", [
    ("C3 A 1f", "two nets and a value"),
    ("C3 A Y 1x", "not a number"),
    ("R3 A Y 100", "neither a capacitor nor a device"),
    ("X3 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u", "no ad, pd, as, ps"),
    ("X3 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.2p pd=1.8u as=0.2p ps=1.8u", "no capacitance figures"),
])
def test_a_garbled_line_fails_and_names_its_line(tmp_path, line, says):
    lines = (CASES / "inverter.spice").read_text().splitlines()
    path = tmp_path / "garbled.spice"
    path.write_text("\n".join(lines[:-1] + [line, lines[-1]]) + "\n")
    with pytest.raises(CharacteriseError, match=f"line {len(lines)}: .*{says}"):
        energy.read_netlist(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        energy.read_netlist(tmp_path / "rf16x8.spice")


@pytest.mark.parametrize("old, new", [(0x35, 0x26), (0x26, 0x35)])
def test_a_write_whose_din_changes_in_three_bits_toggles_three_data_lines(old, new):
    found = energy.write_rises(write(5, 0xAA, (5, old, 1, 0), (5, new, 1, 0)), 0x55)
    data = found["data lines"]
    lines = {bit for bit in range(8) if data[f"d{bit}"] + data[f"xd{bit}_buf_n1"]}
    assert lines == {0, 1, 4}
    assert sum(data[f"d{bit}"] + data[f"xd{bit}_buf_n1"] for bit in range(8)) == 3
    assert {bit for bit in range(8) if data[f"d{bit}"]} == {bit for bit in range(8) if not old >> bit & 1 and new >> bit & 1}
    assert all(data[f"DIN[{bit}]"] == data[f"d{bit}"] for bit in range(8))
    assert not found["write predecode"]


def test_every_latch_of_the_written_word_flips_and_half_of_its_nodes_rise():
    found = energy.write_rises(write(7, 0xF0, (7, 0xF0, 1, 0), (6, 0xF0, 1, 0)), 0x0F)
    assert found["latches"] == {**{f"q7_{bit}": 1 for bit in range(4, 8)}, **{f"xw7_b{bit}_latch_x": 1 for bit in range(4)}}
    assert found["word line"] == {name: 1 for name in ("xw7_gate_n1", "xw7_gate_n2", "xw7_gate_n3", "p7", "pb7")}
    assert found["CLK and pulse generator"]["pclk"] == 1
    assert found["write predecode"] == {"wan0": 1, "wsa2": 1}


def test_a_read_moves_the_lines_of_both_words_and_the_bits_that_differ():
    stored = [0] * 16
    stored[2], stored[9] = 0b1100, 0b1010
    found = energy.read_rises(read(2, 9), stored)
    assert found["read address"] == {"RADDR[0]": 1, "RADDR[3]": 1, "ran1": 1}
    assert found["read predecode"] == {"rsan2": 1, "rsa1": 1, "rsbn0": 1, "rsb2": 1}
    assert found["RB and R"] == {"rb2": 1, "r9": 1}
    assert found["bitlines"] == {"bl2": 1}
    assert found["output stage"] == {"RDATA[1]": 1}


def test_hand_calculation_against_the_bench():
    if not REPORT.is_file():
        pytest.fail(f"no {REPORT.relative_to(ROOT)}, which the array bench at tt writes", pytrace=False)
    figures = json.loads(REPORT.read_text())["figures"]
    found = energy.estimate(NETLIST)
    for kind in ("write", "read"):
        simulated, calculated = figures[f"{kind}_fj"], energy.total(found[kind])
        ratio = simulated / calculated
        assert inside(ratio), f"{kind}: the bench's {simulated:.1f} fJ is {ratio:.2f} times the hand calculation's {calculated:.1f} fJ"
        assert not inside(ratio / 2) and not inside(ratio * 2)
