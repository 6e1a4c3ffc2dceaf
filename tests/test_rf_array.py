import json
import sys
from pathlib import Path

import pytest

from conftest import needed
from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Worker, header, parse
from numberbank.rf import array, block
from numberbank.rf.array import Outcome, Segment, Step

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "rf_array"
sys.path.insert(0, str(CASES))
import tables  # noqa: E402

VDD = tables.VDD


def table(case, segment):
    return block.read_table(CASES / case, block.columns(list(segment.waves(8, 4)), 16, 8, array.extra()))


def values(start, end, wrong=()):
    found = {}
    for when, words in (("start", start), ("end", end)):
        for word, data in enumerate(words):
            for bit in range(8):
                found[f"{when}_{word}_{bit}"] = VDD * (data >> bit & 1)
    for key in wrong:
        found[key] = VDD / 2
    return found


def evaluate(case, segment, wrong=()):
    return array.evaluate(values(segment.table, segment.stored(), wrong), table(case, segment), segment, VDD)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_bit_is_written_and_read_at_both_values(corner):
    pass1, read1, pass2, read2 = array.segments(corner)
    data = array.pattern(array.SEED)
    assert len(set(data)) == 16
    assert [step.word for step in pass1.steps] == list(range(16)) and [step.data for step in pass1.steps] == data
    assert [step.word for step in pass2.steps[:16]] == list(range(15, -1, -1))
    assert all(step.data == data[step.word] ^ 0xFF for step in pass2.steps[:16])
    assert [(step.kind, step.word, step.data) for step in pass2.steps[16:]] == [("idle", 0, data[0])] * 2
    for reads in (read1, read2):
        assert sorted(step.word for step in reads.steps) == list(range(16))
    # each segment starts from the storage that the one before leaves
    assert pass1.stored() == read1.table == pass2.table == tuple(data)
    assert pass2.stored() == read2.table == tuple(value ^ 0xFF for value in data)
    assert all(a ^ b == 0xFF for a, b in zip(pass1.table, read1.table))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_inputs_change_the_fixed_time_after_each_clk_edge(corner):
    pass2 = array.segments(corner)[2]
    edges = pass2.times[:-1]
    changes = pass2.changes()
    assert [time for time, _ in changes] == pytest.approx([edge + array.AFTER[corner] for edge in edges[:16]])
    assert changes[-1][1] == (0, array.pattern(array.SEED)[0], 0)
    assert pass2.period == array.PERIOD[corner]


def test_a_change_into_the_next_edge_fails():
    segment = Segment("s", tuple([0] * 16), 1, 1, 1, 0, [Step("write", 1, 1), Step("write", 2, 2)], 1.0, 0.9)
    with pytest.raises(CharacteriseError, match="into the CLK edge"):
        segment.changes()
    segment = Segment("s", tuple([0] * 16), 2, 1, 1, 0, [Step("write", 1, 1)], 1.5, 1.0)
    with pytest.raises(CharacteriseError, match="does not start with the inputs"):
        segment.changes()


def test_energy_windows_leave_out_pass_1_the_word_on_rdata_and_a_read_that_does_not_move():
    pass1, read1, pass2, read2 = array.segments("tt")
    assert pass1.windows() == []
    writes = [window for window in pass2.windows() if window.kind == "write"]
    assert [window.step.word for window in writes] == list(range(15, 0, -1))
    assert [window.kind for window in pass2.windows()].count("idle") == 2
    assert len(read1.windows()) == 16 and len(read2.windows()) == 15
    assert [step.word for step in read2.steps] == list(range(16))
    first = writes[0]
    assert first.end - first.start == pytest.approx(1.5)
    assert array.listed(first)["changes"] == {"waddr": [15, 14], "din": [first.step.data, pass2.steps[1].data]}


def test_a_slot_starts_from_the_storage_and_address_of_its_time():
    read2 = array.segments("ss")[3]
    slot = read2.slot(3)
    assert slot.table == read2.table and slot.raddr == 2 and slot.steps == [Step("read", 3)]
    assert (slot.waddr, slot.din, slot.we) == (0, array.pattern(array.SEED)[0], 0)


def test_writes_give_their_close_and_their_energy_less_leakage():
    errors, reads, closes, energies, leakage = evaluate("writes.txt", tables.WRITES)
    assert errors == [] and reads == []
    assert leakage == pytest.approx(tables.LEAK)
    # P falls through 10 % and PB rises through 90 % 8 ps after their 50 % points
    assert [(k, word) for k, word, _, _ in closes] == [(0, 1), (1, 2)]
    assert [close for _, _, close, _ in closes] == pytest.approx([0.658e-9, 0.658e-9], abs=1e-13)
    assert energies == pytest.approx({"writes.write0": 25e-15, "writes.write1": 25e-15, "writes.idle2": 0.0}, abs=1e-19)


def test_inputs_that_move_less_than_100_ps_after_the_close_fail():
    closes = evaluate("close_in_time.txt", tables.WRITES)[2]
    assert (closes[0][3] - closes[0][2]) * 1e12 == pytest.approx(101, abs=0.01)
    with pytest.raises(CharacteriseError, match="99 ps after the latches close"):
        evaluate("late_close.txt", tables.WRITES)


def test_a_data_line_not_settled_when_pclk_rises_fails():
    with pytest.raises(CharacteriseError, match=r"v\(x1.d5\) is at 0.702 V when PCLK rises at 1.892 ns, not settled low"):
        evaluate("unsettled.txt", tables.WRITES)


def test_a_select_line_that_stays_at_its_old_level_fails():
    with pytest.raises(CharacteriseError, match=r"v\(x1.wsa1\) is at 1.080 V when PCLK rises at 1.892 ns, not settled low after write 0"):
        evaluate("stale_select.txt", tables.WRITES)


def test_the_next_cycle_sets_the_expected_lines():
    found = array.expected(Step("write", 6, 0x81))
    assert found["v(we)"] == 1 and found["v(x1.wsa2)"] == 1 and found["v(x1.wsb1)"] == 1
    assert sum(found[f"v(x1.wsa{k})"] for k in range(4)) == 1 and sum(found[f"v(x1.wsb{k})"] for k in range(4)) == 1
    assert [found[f"v(x1.d{bit})"] for bit in range(8)] == [1, 0, 0, 0, 0, 0, 0, 1]
    assert array.expected(Step("idle", 0, 0))["v(we)"] == 0


def test_a_write_without_a_pulse_fails():
    with pytest.raises(CharacteriseError, match="P does not fall below 10 % of VDD at word 2"):
        evaluate("no_pulse.txt", tables.WRITES)


def test_a_word_gate_that_opens_in_another_words_write_or_an_idle_cycle_fails():
    with pytest.raises(CharacteriseError, match=r"write 0: the gate of word 3 opens \(P up to 1.080 V"):
        evaluate("other_word.txt", tables.WRITES)
    with pytest.raises(CharacteriseError, match=r"idle 2: the gate of word 0 opens \(P up to 0.000 V, PB down to 0.000 V\)"):
        evaluate("idle_write.txt", tables.WRITES)


def test_reads_give_the_delay_of_the_slowest_bit_that_changes():
    errors, reads, _, energies, _ = evaluate("reads.txt", tables.READS)
    assert errors == []
    assert [(k, bit) for k, _, bit in reads] == [(0, 5), (1, 4)]
    assert [delay for _, delay, _ in reads] == pytest.approx([0.9e-9, 0.8e-9], abs=1e-13)
    assert energies == pytest.approx({"reads.read0": 25e-15, "reads.read1": 25e-15}, abs=1e-19)


def test_one_wrong_bit_is_one_error():
    errors = evaluate("wrong_bit.txt", tables.READS)[0]
    assert len(errors) == 1 and "read 1 of word 2: RDATA[6]" in errors[0]


def test_a_read_just_past_the_slot_is_an_error_and_one_just_inside_is_measured():
    errors, reads = evaluate("late_in_slot.txt", tables.READS)[:2]
    assert errors == [] and reads[0][1] == pytest.approx(1.48e-9, abs=1e-13)
    errors, reads = evaluate("late_read.txt", tables.READS)[:2]
    assert len(errors) == 1 and "read 0 of word 1: RDATA[5]" in errors[0]
    assert reads[0][1] == pytest.approx(0.8e-9, abs=1e-13)


def test_a_read_past_50_percent_before_the_sample_is_no_error_on_a_slow_edge():
    errors, reads = evaluate("slow_edge.txt", tables.READS)[:2]
    assert errors == [] and reads[0] == (0, pytest.approx(1.48e-9, abs=1e-13), 5)


def test_a_pin_is_charged_from_vdd_in_its_high_phase_only():
    # 10 fC into CLK while it rises from 0.1 ns, 2 fC out and back in while it is high, 10 fC out while it falls
    # from 0.5 ns, and 1 uW from the supply throughout
    times = [k * 0.1e-9 for k in range(9)]
    table = {"time": times, "i(vvdd)": [-1e-6 / VDD] * 9, "i(vclk)": [0, 0, -100e-6, 0, 20e-6, -20e-6, 100e-6, 0, 0],
             "v(clk)": [0, 0, 0.5, 1, 1, 1, 0.5, 0, 0]}
    clk = {"clk": block.Wave(0).toggle(0.2e-9, block.SLEW).toggle(0.6e-9, block.SLEW)}
    watts = block.driven(table, VDD, clk)
    assert block.energy(times, watts, 0.0, 0.8e-9) == pytest.approx(1e-6 * 0.8e-9 + VDD * 10e-15)
    assert block.energy(times, block.power(table, VDD, ["clk"]), 0.0, 0.8e-9) == pytest.approx(1e-6 * 0.8e-9)


def test_a_storage_node_wrong_at_the_end_is_an_error_and_at_the_start_fails():
    errors = evaluate("reads.txt", tables.READS, wrong=["end_7_3"])[0]
    assert errors == [f"reads, storage at the end: q7_3 at {VDD / 2:.3f} V"]
    with pytest.raises(CharacteriseError, match="1 storage nodes off the table before the first input moves"):
        evaluate("reads.txt", tables.READS, wrong=["start_0_0"])
    found = values(tables.READS.table, tables.READS.stored())
    del found["end_15_7"]
    with pytest.raises(CharacteriseError, match="no value for end_15_7"):
        array.evaluate(found, table("reads.txt", tables.READS), tables.READS, VDD)


def outcome(name, reads, energies=(1, 2, 3, 4), errors=()):
    """A segment of a write, an idle cycle and two reads, with these energies in fJ."""
    segment = Segment(name, tuple([0] * 16), 1, 1, 1, 0, [Step("write", 1, 1), Step("idle", 1, 1), Step("read", 1), Step("read", 2)], 1.5, 1.0)
    windows = [window.name for window in segment.windows()]
    return Outcome(segment, segment.end, 1.0, 0.5, list(errors), reads, [], {window: fj * 1e-15 for window, fj in zip(windows, energies)}, 1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_read_is_taken_in_either_order(order):
    first = outcome("a", [(2, 0.9e-9, 5), (3, None, None)])
    second = outcome("b", [(2, 0.7e-9, 1), (3, 1.1e-9, 2)], (5, 6, 7, 8))
    outcomes = [first, second][::order]
    index, k, delay = array.slowest(outcomes)
    assert outcomes[index].segment.name == "b" and k == 3 and delay == 1.1e-9
    found = array.figures(outcomes, outcome("slot", [(2, 1.1005e-9, 2)]))
    assert found["read_ps"] == pytest.approx(1100.5) and found["read_block_ps"] == pytest.approx(1100.0)
    assert found["write_fj"] == pytest.approx(3.0) and found["idle_fj"] == pytest.approx(4.0) and found["read_fj"] == pytest.approx(5.5)


def test_errors_add_over_segments_and_the_slot():
    found = array.figures([outcome("a", [(2, 0.9e-9, 5)], errors=["x"]), outcome("b", [(2, 0.7e-9, 1)], errors=["y", "z"])],
                          outcome("slot", [(2, 0.9e-9, 5)], errors=["w"]))
    assert found["errors"] == 4


def test_figures_without_a_moving_read_a_window_or_its_energy_fail():
    with pytest.raises(CharacteriseError, match="no read moves an RDATA bit"):
        array.slowest([outcome("a", [(2, None, None)])])
    with pytest.raises(CharacteriseError, match="no energy for the window a.read3"):
        array.figures([outcome("a", [(2, 0.9e-9, 5)], (1, 2, 3))], outcome("slot", [(2, 0.9e-9, 5)]))
    reads = Segment("r", tuple([0] * 16), 1, 1, 0, 0, [Step("read", 1)], 1.5, 1.0)
    only = Outcome(reads, reads.end, 1.0, 0.5, [], [(0, 0.9e-9, 5)], [], {"r.read0": 1e-15}, 1e-6)
    with pytest.raises(CharacteriseError, match="no write window"):
        array.figures([only], outcome("slot", [(2, 0.9e-9, 5)]))
    with pytest.raises(CharacteriseError, match="moves no RDATA bit with signoff's options"):
        array.figures([outcome("a", [(2, 0.9e-9, 5)])], outcome("slot", [(2, None, None)]))


def test_missing_truncated_and_garbled_waveforms_fail(tmp_path):
    columns = block.columns(list(tables.READS.waves(8, 4)), 16, 8, array.extra())
    with pytest.raises(CharacteriseError, match="no waveform table"):
        block.read_table(tmp_path / "waves.txt", columns)
    lines = (CASES / "reads.txt").read_text().splitlines()
    (tmp_path / "truncated.txt").write_text("\n".join(lines[:-1] + [lines[-1][:200]]) + "\n")
    with pytest.raises(CharacteriseError, match="columns, not"):
        block.read_table(tmp_path / "truncated.txt", columns)
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 3)] + lines[6:]) + "\n")
    with pytest.raises(CharacteriseError, match="no number"):
        block.read_table(tmp_path / "garbled.txt", columns)


def test_the_bench_under_signoff_needs_its_corner_files_and_vdd(tmp_path, monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert array.main(["--signoff"]) == 1
    assert "SIGNOFF_CORNER is ''" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert array.main(["--signoff"]) == 1
    assert "VDD 1.2 at ss is not 1.08" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert array.main(["--signoff"]) == 1
    assert "SIGNOFF_HEADER names no file" in capsys.readouterr().err


def test_the_deck_takes_signoffs_models_and_the_block_options(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.subckt rf16x8 {' '.join(tables.PORTS)}\n.ends\n")
    text = block.deck(CORNERS["ss"], netlist, "rf16x8", array.segments("ss")[1], 8, 4, extra=array.extra(), models="* signoff's models")
    assert "* signoff's models" in text and ".lib" not in text
    assert "method=trap" in text and "trtol=7" in text
    assert "v(x1.pb15)" in text.split("wrdata")[1]


def slots(read_delays=(1.3e-9, 1.3e-9), read_energies=(300, 300), write_energies=(100, 100)):
    """The read and the write slot with the block's options and with signoff's, energies in fJ."""
    read = Segment("read", tuple([0] * 16), 0, 0, 0, 0, [Step("read", 1)], 1.5, 1.0)
    write = Segment("write", tuple([0] * 16), 1, 1, 1, 0, [Step("write", 1, 1)], 1.5, 1.0)
    found = {}
    for k, options in enumerate(("block", "tight")):
        found[f"read_{options}"] = Outcome(read, read.end, 1.0, 0.5, [], [(0, read_delays[k], 1)], [],
                                           {"read.read0": read_energies[k] * 1e-15}, 1e-6)
        found[f"write_{options}"] = Outcome(write, write.end, 1.0, 0.5, [], [], [], {"write.write0": write_energies[k] * 1e-15}, 1e-6)
    return found


@pytest.mark.parametrize("delays, agree", [((1.3e-9, 1.302e-9), True), ((1.3021e-9, 1.3e-9), False), ((1.3e-9, 1.3021e-9), False)])
def test_the_slot_that_sets_read_ps_is_compared_across_the_option_sets(delays, agree):
    found = array.compared(slots(read_delays=delays))
    assert found["read_delay"] == delays
    assert (array.disagreements(found) == []) == agree


@pytest.mark.parametrize("kind", ["read", "write"])
def test_a_slot_energy_half_a_percent_off_fails_the_comparison(kind):
    found = array.compared(slots(**{f"{kind}_energies": (201.1, 200)}))
    assert [line.split()[0] for line in array.disagreements(found)] == [kind]
    assert array.disagreements(array.compared(slots(**{f"{kind}_energies": (200.9, 200)}))) == []


def test_a_comparison_slot_without_its_window_or_read_fails():
    runs = slots()
    runs["write_tight"].energies = {}
    with pytest.raises(CharacteriseError, match="no single energy window"):
        array.compared(runs)
    runs = slots(read_delays=(None, 1.3e-9))
    with pytest.raises(CharacteriseError, match="moves no RDATA bit with the block's options"):
        array.compared(runs)


REPORTS = Path(__file__).parent.parent / "reports"


def test_read_ps_agrees_with_a_second_simulation_of_its_read():
    ss = json.loads((REPORTS / "array_ss.json").read_text())
    block_options, signoffs = ss["comparison"]["read_delay"]
    assert signoffs == ss["figures"]["read_ps"] and abs(block_options - signoffs) <= 2.0
    for corner in ("tt", "ss"):
        found = json.loads((REPORTS / f"array_{corner}.json").read_text())["figures"]
        assert abs(found["read_block_ps"] / found["read_ps"] - 1) < 0.005, corner


def test_a_summary_of_a_garbled_report_fails(tmp_path, capsys):
    (tmp_path / "report.json").write_text('{"corner": "tt"}')
    assert array.main(["--summary", str(tmp_path / "report.json")]) == 1
    assert "is not a report of the array bench" in capsys.readouterr().err
    assert array.main(["--summary", str(tmp_path / "missing.json")]) == 1


def test_raddr_is_steady_through_pass_2():
    pass2 = array.segments("tt")[2]
    assert pass2.raddr == 0 and all(step.kind != "read" for step in pass2.steps)
    assert all(not wave.edges for name, wave in pass2.waves(8, 4).items() if name.startswith("raddr"))


def holds(tmp_path, netlist, corner, stored, data):
    """Q of the closed bit latch at the plain operating point from a .nodeset guess of its state, with D at data."""
    vdd = corner.vdd
    x = vdd * (1 - stored)
    lines = ["* bit latch closed, operating point from a guess", header(corner), f".include {netlist}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"vd d 0 {vdd * data:g}", "vp p 0 0", f"vpb pb 0 {vdd:g}",
             "x1 d p pb q vdd vss nb_bitlatch_1", f".nodeset v(q)={vdd * stored:g} v(x1.x)={x:g}",
             ".control", "set num_threads=1", "op", "let held = v(q)", "print held", ".endc", ".end", ""]
    return Worker(tmp_path).run("holds", "\n".join(lines))["held"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_extracted_bit_latch_holds_both_values_statically_against_d(tmp_path, corner):
    needed("ngspice")
    netlist = (ROOT / "build/extracted/nb_bitlatch_1.spice").resolve()
    vdd = CORNERS[corner].vdd
    for stored in (0, 1):
        held = holds(tmp_path / f"q{stored}", netlist, CORNERS[corner], stored, 1 - stored)
        assert abs(held - vdd * stored) < block.STORAGE_BAND * vdd, (stored, held)


def never_enabled(line):
    """The feedback stage's clocked device of a latch netlist line with its gate on the rail that keeps it off."""
    fields = line.split()
    if not line.startswith("X") or "x" not in (fields[1], fields[3]) or not {"pf", "nf"} & {fields[1], fields[3]}:
        return line
    fields[2] = "VDD" if fields[5] == "sg13_lv_pmos" else "VSS"
    return " ".join(fields)


def test_a_bit_latch_whose_feedback_is_never_enabled_does_not_hold(tmp_path):
    # deliberate test bug: a copy of the extracted latch whose feedback stage is never enabled, so it holds dynamically
    needed("ngspice")
    lines = (ROOT / "build/extracted/nb_bitlatch_1.spice").read_text().splitlines()
    changed = [never_enabled(line) for line in lines]
    assert sum(a != b for a, b in zip(lines, changed)) == 2
    broken = tmp_path / "nb_bitlatch_1.spice"
    broken.write_text("\n".join(changed) + "\n")
    corner = CORNERS["ss"]
    held = [holds(tmp_path / f"q{stored}", broken, corner, stored, 1 - stored) for stored in (0, 1)]
    assert any(abs(volts - corner.vdd * stored) >= block.STORAGE_BAND * corner.vdd for stored, volts in enumerate(held)), held


def test_the_reads_time_every_bit_at_both_values():
    found = array.timed(array.segments("tt"))
    assert {(bit, value) for _, bit, value in found} == {(bit, value) for bit in range(8) for value in (0, 1)}
    assert len(found) == 119


def test_an_initial_condition_on_a_missing_node_fails():
    with pytest.raises(CharacteriseError, match="IC on non-existent node"):
        parse("Warning : IC on non-existent node - x1.q16_0, ignored\n", [])
