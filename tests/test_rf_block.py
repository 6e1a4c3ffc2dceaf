from pathlib import Path

import pytest

from numberbank.characterise.ngspice import CORNERS, TRANSIENT_OPTIONS, CharacteriseError
from numberbank.rf import block
from numberbank.rf.block import Sequence

CASES = Path(__file__).parent / "cases" / "rf_block"
VDD = 1.08
# the sequence of the tables in tests/cases/rf_block
SMALL = Sequence(table=(0b01, 0b10, 0b01, 0b10), raddr=2, end=8.0, writes=[(1.0, 0, 0b10)],
                 reads=[(5.0, 1), (6.5, 2)], idle=(3.5, 4.9), slot=1.5)
PORTS = ("CLK WE WADDR[0] WADDR[1] WADDR[2] WADDR[3] DIN[0] DIN[1] DIN[2] DIN[3] DIN[4] DIN[5] DIN[6] DIN[7] "
         "RADDR[0] RADDR[1] RADDR[2] RADDR[3] RDATA[0] RDATA[1] RDATA[2] RDATA[3] RDATA[4] RDATA[5] RDATA[6] RDATA[7] VDD VSS")
LONG = Sequence(table=tuple(range(16)), raddr=15, end=20.0, writes=[(1.0, 3, 0x5A), (4.0, 12, 0xA5)], idle=(7.0, 8.0),
                reads=[(8.0, 0), (11.0, 15), (14.0, 5), (17.0, 10)])


def table(case):
    inputs = list(SMALL.waves(2, 2))
    return block.read_table(CASES / case, block.columns(inputs, 4, 2))


def reads(case):
    found = table(case)
    return [block.measure_read(found, SMALL, k, VDD, 2) for k in range(2)]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "rf16x8.spice"
    path.write_text(f"* extracted\n.subckt rf16x8 {PORTS}\n.ends\n")
    return path


def test_port_names_become_plain_nodes():
    assert block.node("WADDR[3]") == "waddr3" and block.node("CLK") == "clk"
    with pytest.raises(CharacteriseError, match="A-B"):
        block.node("A-B")


def test_the_block_options_differ_from_signoffs_only_in_method_and_trtol():
    tight, loose = block.options(CORNERS["ss"], True), block.options(CORNERS["ss"])
    assert TRANSIENT_OPTIONS in tight and "method=gear" in tight and "trtol=0.15" in tight
    assert "method=trap" in loose and "trtol=7" in loose and "reltol=1e-3" in loose and "gear" not in loose
    assert tight.split("abstol=")[1] == loose.split("abstol=")[1]
    assert sorted(tight.replace("gear", "trap").replace("trtol=0.15", "trtol=7").split()) == sorted(loose.split())


def test_the_deck_sets_every_storage_node_and_measures_it_at_both_ends(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = block.deck(CORNERS["ss"], netlist, "rf16x8", LONG, 8, 4)
    ic = " ".join(line for line in text.splitlines() if line.startswith(".ic "))
    assert ic.count("v(x1.q") == 128
    # word 3 holds 3, so its bits 0 and 1 start at VDD and the others at 0
    assert "v(x1.q3_0)=1.08" in ic and "v(x1.q3_1)=1.08" in ic and "v(x1.q3_2)=0" in ic
    assert "meas tran start_15_7 find v(x1.q15_7) at=0" in text
    assert "meas tran end_0_0 find v(x1.q0_0) at=2e-08" in text
    assert "tran 1e-12 2.001e-08 0 2e-11" in text
    assert "method=trap" in text and "trtol=7" in text
    assert "method=gear" in block.deck(CORNERS["ss"], netlist, "rf16x8", LONG, 8, 4, tight=True)
    instance = next(line for line in text.splitlines() if line.startswith("x1 "))
    assert instance.split()[1:4] == ["clk", "we", "waddr0"] and instance.split()[-3:] == ["vdd", "vss", "rf16x8"]
    assert "wrdata waves.txt i(vvdd) v(clk) i(vclk)" in text and "v(x1.rb15) v(x1.r0)" in text


def test_a_port_the_sequence_does_not_know_fails(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlist.write_text(netlist.read_text().replace(" VDD VSS", " SPARE VDD VSS"))
    with pytest.raises(CharacteriseError, match="spare"):
        block.deck(CORNERS["ss"], netlist, "rf16x8", LONG, 8, 4)


def test_a_netlist_without_the_block_fails(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlist.write_text("* nothing here\n")
    with pytest.raises(CharacteriseError, match="no .subckt rf16x8"):
        block.deck(CORNERS["ss"], netlist, "rf16x8", LONG, 8, 4)


def test_the_inputs_of_each_write_move_after_its_clk_has_fallen():
    waves = LONG.waves(8, 4)
    assert [round(time * 1e9, 3) for time, _ in waves["clk"].edges] == [1.0, 2.5, 4.0, 5.5]
    assert {round(time * 1e9, 3) for pin in ("waddr0", "din0") for time, _ in waves[pin].edges} == {3.0}
    assert [round(time * 1e9, 3) for time, _ in waves["we"].edges] == [6.0]
    assert [round(time * 1e9, 3) for time, _ in waves["raddr0"].edges] == [8.0, 11.0, 17.0]
    assert [round(time * 1e9, 3) for time, _ in waves["raddr1"].edges] == [8.0, 11.0, 14.0, 17.0]


def test_a_slot_starts_from_the_storage_and_inputs_just_before_it():
    slot = LONG.read_slot(2, 0.2)
    assert slot.table[3] == 0x5A and slot.table[12] == 0xA5 and slot.table[0] == 0
    assert (slot.raddr, slot.reads, slot.end, slot.writes) == (15, [(0.2, 5)], 3.2, [])
    assert (slot.waddr, slot.din, slot.we) == (12, 0xA5, 0)
    write = LONG.write_slot(1, 0.2)
    assert write.table[3] == 0x5A and write.table[12] == 12 and write.writes == [(0.2, 12, 0xA5)]
    assert write.stored()[12] == 0xA5 and write.windows() == {"write0": pytest.approx((0.1233, 3.1233), abs=1e-4)}


def test_every_window_holds_its_edges_whole_ramp_and_ends_before_the_next():
    windows = LONG.windows()
    assert windows["read0"] == pytest.approx((8.0 - block.OPENS, 11.0 - block.OPENS))
    # an 80 ps 20-80 % slew ramps rail to rail in 133 ps, half of it before the 50 % point
    assert block.OPENS == pytest.approx(0.0767, abs=1e-4)


@pytest.mark.parametrize("reads, says", [([(0.07, 0)], "read0 from -0.006667"), ([(17.08, 10)], "read0 from 17 to 20 ns")])
def test_a_sequence_window_outside_the_run_fails(reads, says):
    with pytest.raises(CharacteriseError, match=says):
        Sequence(LONG.table, 15, 20.0, reads=reads).windows()


def storage(table, bits, shift=None):
    found = {f"{when}_{word}_{bit}": VDD * (data >> bit & 1) for word, data in enumerate(table)
             for bit in range(bits) for when in ("start", "end")}
    return found | (shift or {})


def test_storage_within_a_tenth_of_vdd_of_its_level_passes():
    values = storage((0b01, 0b10), 2, {"start_0_0": 0.901 * VDD, "end_1_0": 0.099 * VDD})
    block.check_storage(values, (0b01, 0b10), VDD, 2, "start")
    block.check_storage(values, (0b01, 0b10), VDD, 2, "end")


@pytest.mark.parametrize("when, key, volts, says", [
    ("start", "start_0_0", 0.899, "q0_0 at 0.971 V"),
    ("start", "start_1_0", 0.101, "q1_0 at 0.109 V"),
    ("end", "end_1_1", 0.5, "at the end: q1_1 at 0.540 V"),
])
def test_a_storage_node_off_its_level_fails(when, key, volts, says):
    values = storage((0b01, 0b10), 2, {key: volts * VDD})
    with pytest.raises(CharacteriseError, match=says):
        block.check_storage(values, (0b01, 0b10), VDD, 2, when)


def test_a_storage_node_off_the_table_at_the_end_fails():
    values = storage((0b01, 0b10), 2)
    with pytest.raises(CharacteriseError, match="2 storage nodes off the table at the end"):
        block.check_storage(values, (0b01, 0b01), VDD, 2, "end")


def test_a_storage_node_without_a_measure_fails():
    values = storage((0b01, 0b10), 2)
    del values["start_1_1"]
    with pytest.raises(CharacteriseError, match="no value for start_1_1"):
        block.check_storage(values, (0b01, 0b10), VDD, 2, "start")


def test_every_read_gives_its_delay_split_and_time_without_a_driver():
    first, second = reads("base.txt")
    assert first.delay == pytest.approx(1100e-12) and first.slowest == 1 and second.delay == pytest.approx(800e-12)
    split = {stage: time * 1e12 for stage, time in first.split().items()}
    assert split == pytest.approx({"raddr_rb": 300, "rb_r": 150, "r_bitline": 350, "bitline_rdata": 300})
    assert sum(split.values()) == pytest.approx(first.delay * 1e12)
    # word 2 is left at 200 ps (RB rising) and word 1 is selected at 450 ps (R rising)
    assert first.floating == pytest.approx(250e-12) and second.floating == pytest.approx(200e-12)
    assert first.rising == [True, False] and second.rising == [False, True]


def test_the_slowest_bit_is_split_in_both_orders():
    first = reads("slow_bit_first.txt")[0]
    assert first.slowest == 0 and first.delay == pytest.approx(1200e-12)
    assert first.split()["r_bitline"] == pytest.approx(400e-12) and first.split()["bitline_rdata"] == pytest.approx(350e-12)
    assert reads("base.txt")[0].slowest == 1


def test_the_slowest_read_is_found_in_both_orders():
    assert [read.delay * 1e12 for read in reads("slow_read_last.txt")] == pytest.approx([1100, 1300])
    assert [read.delay * 1e12 for read in reads("base.txt")] == pytest.approx([1100, 800])


def test_a_glitch_through_the_middle_counts_at_its_settling_crossing():
    assert reads("glitch.txt")[0].delay == pytest.approx(1100e-12)


def test_a_select_line_that_does_not_move_within_its_read_fails():
    found = table("no_select.txt")
    with pytest.raises(CharacteriseError, match=r"R of word 1 \(v\(x1.r1\)\) does not cross"):
        block.measure_read(found, SMALL, 0, VDD, 2)


def test_a_read_of_the_wrong_word_fails():
    found = table("base.txt")
    wrong = Sequence((0b01, 0b01, 0b10, 0b10), 2, 8.0, reads=[(5.0, 1), (6.5, 2)], slot=1.5)
    with pytest.raises(CharacteriseError, match="read 0 of word 1 gave 0x02, not 0x01"):
        block.measure_read(found, wrong, 0, VDD, 2)


@pytest.mark.parametrize("crossing, found", [(4.999, None), (5.001, 5.001), (6.399, 6.399), (6.401, None)])
def test_a_crossing_counts_only_between_the_raddr_edge_and_the_sampling_time(crossing, found):
    times = [0.0, (crossing - 0.0005) * 1e-9, (crossing + 0.0005) * 1e-9, 8e-9]
    at = block.last_crossing(times, [0.0, 0.0, 1.0, 1.0], 0.5, 5e-9, SMALL.sampled(0) * 1e-9)
    assert at == (None if found is None else pytest.approx(found * 1e-9))


def test_the_window_energies_less_leakage():
    found = table("base.txt")
    watts = block.power(found, VDD, list(SMALL.waves(2, 2)))
    net, leakage = block.net_energies(found["time"], watts, SMALL.windows(), SMALL.idle)
    assert leakage == pytest.approx(1e-6)
    # 100 uW over the write and 200 uW after each RADDR edge, each for 0.5 ns less one of its two 0.05 ns ramps
    assert {name: joules * 1e15 for name, joules in net.items()} == pytest.approx({"write0": 45.0, "read0": 90.0, "read1": 90.0})


@pytest.mark.parametrize("idle, window", [((0.0, 1.0), (5.0, 8.0)), ((0.0, 4.0), (5.0, 6.0))])
def test_leakage_scales_with_the_window_whether_longer_or_shorter_than_the_idle_window(idle, window):
    times = [k * 1e-10 for k in range(81)]
    watts = [2e-6 + (50e-6 if 55 <= k <= 57 else 0.0) for k in range(81)]
    net, leakage = block.net_energies(times, watts, {"access": window}, idle)
    assert leakage == pytest.approx(2e-6) and net["access"] * 1e15 == pytest.approx(15.0)


@pytest.mark.parametrize("spike, inside", [(0.999, False), (1.001, True), (1.999, True), (2.001, False)])
def test_energy_counts_only_inside_its_window(spike, inside):
    times = [0.0, (spike - 0.0005) * 1e-9, spike * 1e-9, (spike + 0.0005) * 1e-9, 3e-9]
    watts = [0.0, 0.0, 1e-3, 0.0, 0.0]
    joules = block.energy(times, watts, 1e-9, 2e-9)
    assert joules == pytest.approx(0.5e-15 if inside else 0.0, abs=1e-20)


def test_an_energy_window_outside_the_run_fails():
    with pytest.raises(CharacteriseError, match="not inside the run"):
        block.energy([0.0, 1e-9], [0.0, 0.0], 0.5e-9, 1.5e-9)


def test_the_input_sources_deliver_energy_into_the_pins():
    found = {"i(vvdd)": [-1e-6, -1e-6], "v(raddr0)": [1.0, 1.0], "i(vraddr0)": [-2e-6, -2e-6]}
    assert block.power(found, 1.0, ["raddr0"]) == pytest.approx([3e-6, 3e-6])
    assert block.power(found | {"i(vraddr0)": [2e-6, 2e-6]}, 1.0, ["raddr0"]) == pytest.approx([-1e-6, -1e-6])


@pytest.mark.parametrize("change, says", [
    ("missing", "no waveform table"),
    ("header", "does not start with the columns"),
    ("short", "line 3 has 29 columns"),
    ("garbled", "line 4 holds a value that is no number"),
    ("backwards", "no rising time scale"),
])
def test_a_missing_or_garbled_waveform_table_fails(change, says, tmp_path):
    lines = (CASES / "base.txt").read_text().splitlines()
    if change == "header":
        lines[0] = lines[0].replace("v(x1.r3)", "v(x1.r4)")
    elif change == "short":
        lines[2] = lines[2].rsplit(maxsplit=1)[0]
    elif change == "garbled":
        lines[3] = lines[3].replace("e", "f", 1)
    elif change == "backwards":
        lines[2], lines[3] = lines[3], lines[2]
    path = tmp_path / "waves.txt"
    if change != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match=says):
        block.read_table(path, block.columns(list(SMALL.waves(2, 2)), 4, 2))
