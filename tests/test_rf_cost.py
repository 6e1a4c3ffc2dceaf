from pathlib import Path

import pytest

from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.rf import cost

PORTS = ("CLK WE WADDR[0] WADDR[1] WADDR[2] WADDR[3] DIN[0] DIN[1] DIN[2] DIN[3] DIN[4] DIN[5] DIN[6] DIN[7] "
         "RADDR[0] RADDR[1] RADDR[2] RADDR[3] RDATA[0] RDATA[1] RDATA[2] RDATA[3] RDATA[4] RDATA[5] RDATA[6] RDATA[7] VDD VSS")


CASES = Path(__file__).parent / "cases" / "rf_cost"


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


def test_the_writes_close_before_their_inputs_move_and_every_read_address_bit_moves():
    waves = cost.waves(8, 4)
    assert [round(time * 1e9, 3) for time, _ in waves["clk"].edges] == [1.0, 2.5, 4.0, 5.5]
    # the second write's address and data move after the first write's CLK has fallen, WE after the second's
    assert {round(time * 1e9, 3) for pin in ("waddr0", "din0") for time, _ in waves[pin].edges} == {3.0}
    assert [round(time * 1e9, 3) for time, _ in waves["we"].edges] == [6.0]
    # words 10 and 5 are 1010 and 0101, so every read address bit moves at both reads
    assert all([round(time * 1e9, 3) for time, _ in waves[f"raddr{bit}"].edges] == [7.0, 10.0] for bit in range(4))
    assert [waves[f"din{bit}"].start for bit in range(8)] == [0, 1, 0, 1, 1, 0, 1, 0]
    assert cost.stored() == {10: 0x5A, 5: 0xA5}


def levels(word, vdd, k, high=0.9, low=0.1):
    return {f"level{k}_{bit}": (high if word >> bit & 1 else low) * vdd for bit in range(8)}


def test_the_word_is_read_at_both_levels_and_fails_between():
    vdd = 1.08
    assert cost.word(levels(0xAA, vdd, 0), vdd, 8, 0) == 0xAA
    assert cost.word(levels(0x55, vdd, 1), vdd, 8, 1) == 0x55
    for volts in (0.899 * vdd, 0.101 * vdd):
        values = levels(0x55, vdd, 0) | {"level0_3": volts}
        with pytest.raises(CharacteriseError, match=r"RDATA\[3\] of read 0"):
            cost.word(values, vdd, 8, 0)


def reads(vdd, delays=(300e-12, 400e-12)):
    values = levels(0xA5, vdd, 0) | levels(0x5A, vdd, 1)
    for k, ((time, _), delay) in enumerate(zip(cost.READS, delays)):
        values |= {f"read{k}_{bit}": time * 1e-9 + delay + bit * 1e-12 for bit in range(8)}
    return values


def test_the_slowest_bit_of_either_read_is_the_read_delay():
    vdd = 1.08
    assert cost.read_delay(reads(vdd, (300e-12, 400e-12)), vdd, 8) == pytest.approx(407)
    assert cost.read_delay(reads(vdd, (400e-12, 300e-12)), vdd, 8) == pytest.approx(407)


def test_a_read_of_the_wrong_word_fails():
    vdd = 1.08
    values = reads(vdd) | levels(0x5A, vdd, 0)
    with pytest.raises(CharacteriseError, match="read 0 of word 5 gave 0x5a"):
        cost.read_delay(values, vdd, 8)


def test_a_bit_that_does_not_switch_within_its_read_fails():
    vdd = 1.08
    values = reads(vdd) | {"read1_6": None}
    with pytest.raises(CharacteriseError, match=r"RDATA\[6\] did not switch within read 1"):
        cost.read_delay(values, vdd, 8)
    values = reads(vdd) | {"read0_2": (cost.READS[1][0] + 0.001) * 1e-9}
    with pytest.raises(CharacteriseError, match=r"RDATA\[2\] did not switch within read 0"):
        cost.read_delay(values, vdd, 8)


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


def table_delay(case, vdd=1.08):
    values = levels(0xA5, vdd, 0) | levels(0x5A, vdd, 1)
    values |= cost.crossings(cost.waveforms(CASES / case, 8), vdd, 8)
    return cost.read_delay(values, vdd, 8)


def test_a_glitch_through_the_middle_reports_the_late_settle():
    # RDATA[2] crosses at 7.4 ns, falls back at 7.7 ns and settles at 8.1 ns
    assert table_delay("glitch_then_settle.txt") == pytest.approx(1100)


@pytest.mark.parametrize("case", ["slow_bit_first.txt", "slow_bit_last.txt", "slow_read_last.txt"])
def test_the_slowest_bit_is_found_wherever_it_lies(case):
    assert table_delay(case) == pytest.approx(900)


@pytest.mark.parametrize("crossing, found", [(6.999, None), (7.001, 7.001), (9.899, 9.899), (9.901, None)])
def test_a_crossing_counts_only_between_the_raddr_edge_and_the_sampling_time(crossing, found):
    times = [0.0, (crossing - 0.0005) * 1e-9, (crossing + 0.0005) * 1e-9, 13e-9]
    at = cost.last_crossing(times, [0.0, 0.0, 1.0, 1.0], 0.5, 7e-9, cost.sampled(0) * 1e-9)
    assert at == (None if found is None else pytest.approx(found * 1e-9))


def test_the_sampling_times_are_just_before_the_next_read_and_the_end():
    assert [cost.sampled(k) for k in range(len(cost.READS))] == pytest.approx([9.9, 12.9])


@pytest.mark.parametrize("change, says", [
    ("missing", "no RDATA waveforms"),
    ("header", "does not start with the columns"),
    ("short", "line 3 has 8 columns"),
    ("garbled", "line 4 holds a value that is no number"),
    ("backwards", "no rising time scale"),
])
def test_a_missing_or_garbled_waveform_table_fails(change, says, tmp_path):
    lines = (CASES / "slow_bit_first.txt").read_text().splitlines()
    if change == "header":
        lines[0] = lines[0].replace("v(rdata7)", "v(rdata8)")
    elif change == "short":
        lines[2] = lines[2].rsplit(maxsplit=1)[0]
    elif change == "garbled":
        lines[3] = lines[3].replace("1.08", "1.08e", 1)
    elif change == "backwards":
        lines[2], lines[3] = lines[3], lines[2]
    path = tmp_path / "rdata.txt"
    if change != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match=says.replace("(", r"\(")):
        cost.waveforms(path, 8)


def test_the_deck_writes_every_rdata_bit_and_samples_each_read(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = cost.deck(CORNERS["ss"], netlist, "rf16x8", 8, 4)
    assert f"wrdata {cost.WAVEFORMS} {' '.join(f'v(rdata{bit})' for bit in range(8))}" in text
    assert "set wr_singlescale" in text and "set wr_vecnames" in text
    assert "find v(rdata7) at=9.9e-09" in text and "find v(rdata0) at=1.29e-08" in text
    assert "cross=1" not in text
