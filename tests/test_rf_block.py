from pathlib import Path

import pytest

from numberbank.characterise.ngspice import CORNERS, TRANSIENT_OPTIONS, CharacteriseError
from numberbank.rf import block, cost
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
    # the first write's CLK edge is at 1 ns and its 80 ps ramp starts 66.7 ps before it
    assert "meas tran start_15_7 find v(x1.q15_7) at=9.23333333333e-10" in text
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
    assert first.rising == [True, False] and second.rising == [False, True]

    # word 1 is selected by RB at 300 ps and R at 450 ps, word 2 left by RB at 200 ps and R at 350 ps
    picoseconds = lambda stages: {stage: time * 1e12 for stage, time in stages.items()}
    assert picoseconds(first.split(1)) == pytest.approx({"raddr_rb": 300, "rb_r": 150, "r_bitline": 350, "bitline_rdata": 300})
    assert picoseconds(first.split(0)) == pytest.approx({"raddr_rb": 300, "rb_bitline": 400, "bitline_rdata": 200})
    assert first.split() == first.split(1)
    assert picoseconds(second.split()) == pytest.approx({"raddr_rb": 200, "rb_bitline": 350, "bitline_rdata": 250})

    # bitline 0 rises: the new pull-up is on at 300 ps and the old pull-down off at 350 ps, so both drive for
    # 50 ps; bitline 1 falls: the old pull-up is off at 200 ps and the new pull-down on at 450 ps
    assert [time * 1e12 for time in first.floating] == pytest.approx([-50, 250])
    assert [time * 1e12 for time in second.floating] == pytest.approx([200, -50])


def test_the_slowest_bit_is_split_in_both_orders():
    first = reads("slow_bit_first.txt")[0]
    assert first.slowest == 0 and first.delay == pytest.approx(1200e-12)
    assert first.split() == pytest.approx({"raddr_rb": 300e-12, "rb_bitline": 550e-12, "bitline_rdata": 350e-12})
    assert reads("base.txt")[0].slowest == 1


@pytest.mark.parametrize("case, slowest", [("slow_read_last.txt", 1), ("base.txt", 0)])
def test_the_slowest_read_is_picked_in_both_orders(case, slowest):
    found = reads(case)
    outcome = cost.Outcome("ss", False, 8.0, 1.0, 0.5, found, {}, {}, None)
    assert outcome.slowest == slowest
    assert [read.delay * 1e12 for read in found] == pytest.approx([1100, 1300] if slowest else [1100, 800])


def test_a_glitch_through_the_middle_counts_at_its_settling_crossing():
    assert reads("glitch.txt")[0].delay == pytest.approx(1100e-12)


def test_a_select_line_that_does_not_move_within_its_read_fails():
    found = table("no_select.txt")
    with pytest.raises(CharacteriseError, match=r"R of word 1 \(v\(x1.r1\)\) does not rise through 50 %"):
        block.measure_read(found, SMALL, 0, VDD, 2)


def test_an_old_select_line_that_turns_back_on_before_the_sample_fails():
    found = table("relapse.txt")
    with pytest.raises(CharacteriseError, match=r"R of word 2 \(v\(x1.r2\)\) is at 1.080 V at 6.4 ns, not low"):
        block.measure_read(found, SMALL, 0, VDD, 2)


def test_a_bitline_that_moves_against_the_stored_bit_fails():
    found = table("wrong_way.txt")
    with pytest.raises(CharacteriseError, match="bitline 0 of read 0 falls, while the stored bit makes it rise"):
        block.measure_read(found, SMALL, 0, VDD, 2)


def held(found, column, volts, start=6.2, end=6.45):
    """A copy of the table with column held at volts from start to end ns."""
    changed = dict(found)
    changed[column] = [volts if start <= time * 1e9 <= end else value for time, value in zip(found["time"], found[column])]
    return changed


# read 0 samples at 6.4 ns, when word 1 is selected, words 0, 2 and 3 are not, bitline 0 is high, bitline 1 low and
# RDATA 10
@pytest.mark.parametrize("column, inside, outside, says", [
    ("v(x1.rb1)", 0.099, 0.101, "RB of word 1"),
    ("v(x1.r1)", 0.901, 0.899, "R of word 1"),
    ("v(x1.rb2)", 0.901, 0.899, "RB of word 2"),
    ("v(x1.r2)", 0.099, 0.101, "R of word 2"),
    ("v(x1.rb0)", 0.901, 0.899, "RB of word 0"),
    ("v(x1.r3)", 0.099, 0.101, "R of word 3"),
    ("v(x1.bl0)", 0.901, 0.899, "bitline 0"),
    ("v(x1.bl1)", 0.099, 0.101, "bitline 1"),
    ("v(rdata0)", 0.099, 0.101, r"RDATA\[0\] of read 0 is at 0.109 V, neither level"),
    ("v(rdata1)", 0.901, 0.899, r"RDATA\[1\] of read 0 is at 0.971 V, neither level"),
])
def test_every_line_must_end_at_its_level_by_the_sampling_time(column, inside, outside, says):
    found = table("base.txt")
    assert block.measure_read(held(found, column, inside * VDD), SMALL, 0, VDD, 2).delay == pytest.approx(1100e-12)
    with pytest.raises(CharacteriseError, match=says):
        block.measure_read(held(found, column, outside * VDD), SMALL, 0, VDD, 2)


def test_a_bitline_that_does_not_move_within_its_read_fails():
    found = held(table("base.txt"), "v(x1.bl0)", 0.0, 5.0, 6.45)
    with pytest.raises(CharacteriseError, match=r"bitline 0 \(v\(x1.bl0\)\) does not cross 50 % between 5 and 6.4 ns"):
        block.measure_read(found, SMALL, 0, VDD, 2)


def test_a_read_that_does_not_move_raddr_fails():
    found = table("base.txt")
    still = Sequence(SMALL.table, 1, 8.0, writes=SMALL.writes, reads=[(5.0, 1), (6.5, 2)], slot=1.5)
    with pytest.raises(CharacteriseError, match="read 0 does not move RADDR"):
        block.measure_read(found, still, 0, VDD, 2)


def test_a_read_that_does_not_switch_every_bit_fails():
    found = table("base.txt")
    # word 2 holds 11, so the move from word 2 to word 1 (10) leaves RDATA[1] where it was
    same = Sequence((0b01, 0b10, 0b11, 0b10), 2, 8.0, reads=[(5.0, 1), (6.5, 2)], slot=1.5)
    with pytest.raises(CharacteriseError, match="read 0 does not switch every RDATA bit"):
        block.measure_read(found, same, 0, VDD, 2)


@pytest.mark.parametrize("crossing, found", [(4.999, None), (5.001, 5.001), (6.399, 6.399), (6.401, None)])
def test_a_crossing_counts_only_between_the_raddr_edge_and_the_sampling_time(crossing, found):
    times = [0.0, (crossing - 0.0005) * 1e-9, (crossing + 0.0005) * 1e-9, 8e-9]
    at = block.last_crossing(times, [0.0, 0.0, 1.0, 1.0], 0.5, 5e-9, SMALL.sampled(0) * 1e-9)
    assert at == (None if found is None else pytest.approx(found * 1e-9))


@pytest.mark.parametrize("rising, found", [(True, 6.0), (False, 5.5), (None, 6.0)])
def test_a_crossing_is_taken_in_its_sense(rising, found):
    times = [k * 0.5e-9 for k in range(17)]
    # high, falling through 50 % at 5.5 ns and rising again at 6.0 ns
    volts = [1.0 if time < 5.4e-9 or time > 6.1e-9 else 0.0 for time in times]
    assert block.last_crossing(times, volts, 0.5, 5e-9, 7e-9, rising) == pytest.approx(found * 1e-9, abs=0.3e-9)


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
