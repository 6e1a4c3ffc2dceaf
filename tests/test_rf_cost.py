import pytest

from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.rf import cost

PORTS = ("CLK WE WADDR[0] WADDR[1] WADDR[2] WADDR[3] DIN[0] DIN[1] DIN[2] DIN[3] DIN[4] DIN[5] DIN[6] DIN[7] "
         "RADDR[0] RADDR[1] RADDR[2] RADDR[3] RDATA[0] RDATA[1] RDATA[2] RDATA[3] RDATA[4] RDATA[5] RDATA[6] RDATA[7] VDD VSS")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "rf16x8.spice"
    path.write_text(f"* extracted\n.subckt rf16x8 {PORTS}\n.ends\n")
    return path


def test_port_names_become_plain_nodes():
    assert cost.node("WADDR[3]") == "waddr3" and cost.node("CLK") == "clk"
    with pytest.raises(CharacteriseError, match="A-B"):
        cost.node("A-B")


def test_the_deck_drives_every_port_in_the_netlists_order(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = cost.deck(CORNERS["ss"], netlist, "rf16x8", 8, 4)
    instance = next(line for line in text.splitlines() if line.startswith("x1 "))
    assert instance.split()[1:4] == ["clk", "we", "waddr0"] and instance.split()[-3:] == ["vdd", "vss", "rf16x8"]
    assert "rusage all" in text and "set num_threads=1" in text


def test_a_port_the_sequence_does_not_know_fails(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlist.write_text(netlist.read_text().replace(" VDD VSS", " SPARE VDD VSS"))
    with pytest.raises(CharacteriseError, match="spare"):
        cost.deck(CORNERS["ss"], netlist, "rf16x8", 8, 4)


def test_a_netlist_without_the_block_fails(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlist.write_text("* nothing here\n")
    with pytest.raises(CharacteriseError, match="no .subckt rf16x8"):
        cost.deck(CORNERS["ss"], netlist, "rf16x8", 8, 4)


def test_the_write_is_held_past_the_clock_and_the_read_moves_away_and_back():
    waves = cost.waves(8, 4)
    assert [time for time, _ in waves["clk"].edges] == [cost.CLK_RISE * 1e-9, cost.CLK_FALL * 1e-9]
    assert waves["we"].start == 1 and waves["we"].edges[0][0] > waves["clk"].edges[1][0]
    # word 5 is 0101 and word 10 is 1010, so every read address bit moves twice
    assert all(len(waves[f"raddr{bit}"].edges) == 2 for bit in range(4))
    assert [waves[f"din{bit}"].start for bit in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert [waves[f"waddr{bit}"].start for bit in range(4)] == [1, 0, 1, 0]


def test_the_word_is_read_at_both_levels_and_fails_between():
    vdd = 1.08
    high, low = 0.9 * vdd, 0.1 * vdd
    values = {f"rdata{bit}": (high if bit % 2 else low) for bit in range(8)}
    assert cost.word(values, vdd, 8) == 0xAA
    values = {f"rdata{bit}": (low if bit % 2 else high) for bit in range(8)}
    assert cost.word(values, vdd, 8) == 0x55
    values["rdata3"] = 0.899 * vdd
    with pytest.raises(CharacteriseError, match=r"RDATA\[3\]"):
        cost.word(values, vdd, 8)
    values["rdata3"] = 0.101 * vdd
    with pytest.raises(CharacteriseError, match=r"RDATA\[3\]"):
        cost.word(values, vdd, 8)


@pytest.mark.parametrize("log, says", [
    ("Total analysis time = 3\n", "0 transient"),
    ("Transient analysis time = 2\nTransient analysis time = 3\n", "2 transient"),
    ("Transient analysis time = soon\n", "cannot read"),
])
def test_a_missing_or_garbled_analysis_time_fails(log, says):
    with pytest.raises(CharacteriseError, match=says):
        cost.analysis_time(log)


def test_the_analysis_time_is_read():
    assert cost.analysis_time("Total analysis time = 9\nTransient analysis time = 8.5\n") == 8.5


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        cost.run("ss", root=tmp_path)
