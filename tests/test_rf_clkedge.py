import tomllib
from pathlib import Path

import pytest

from numberbank.characterise.deck import RAMP
from numberbank.characterise.ngspice import CharacteriseError, Corner
from numberbank.rf import budget, clkedge
from numberbank.rf.clkedge import EDGES, Case

ROOT = Path(__file__).parent.parent
VDD = 1.08
COLD = Corner("ss", "ss", VDD, -40.0)
STEP = 1e-3
PORTS = (["CLK", "WE"] + [f"WADDR[{bit}]" for bit in range(4)] + [f"DIN[{bit}]" for bit in range(8)] + [f"RADDR[{bit}]" for bit in range(4)]
         + [f"RDATA[{bit}]" for bit in range(8)] + ["VDD", "VSS"])


def line(start, edges, times):
    """A wave that starts at a level and turns over at each (50 % point, 20-80 % slew) in ns, as straight ramps."""
    found = []
    for time in times:
        level = start
        volts = None
        for edge, slew in edges:
            half = slew * RAMP / 2
            if time >= edge + half:
                level = 1 - level
            elif time > edge - half:
                share = (time - edge + half) / (2 * half)
                volts = VDD * (level + (1 - 2 * level) * share)
                break
        found.append(VDD * level if volts is None else volts)
    return found


def waves(clk=(0.48, 0.48), p=(0.9, 1.2), pb=(0.88, 1.16), close=None, data_settles=0.2, pclk=True):
    """A run in ns: CLK with its two rising slews, word 0's P and PB 50 % points after each edge, the data lines
    falling data_settles after their pin; close moves P's fall in the first write to that time after its edge."""
    times = [k * STEP for k in range(int(clkedge.END / STEP) + 1)]
    found = {"time": [time * 1e-9 for time in times]}
    found["v(clk)"] = line(0, [edge for first in EDGES for edge in ((first, clk[EDGES.index(first)]), (first + clkedge.HIGH, 0.06))], times)
    found["v(x1.clkdb)"] = line(1, [edge for first in EDGES for edge in ((first + 0.45, 0.1), (first + clkedge.HIGH + 0.45, 0.1))], times)
    found["v(x1.pclk)"] = line(0, [edge for first in EDGES for edge in ((first + 0.7, 0.06), (first + 1.0, 0.06))] if pclk else [], times)
    falls = [p[1], p[1]] if close is None else [close - 0.04, p[1]]
    found["v(x1.p0)"] = line(0, [edge for first, fall in zip(EDGES, falls) for edge in ((first + p[0], 0.06), (first + fall, 0.06))], times)
    found["v(x1.pb0)"] = line(1, [edge for first in EDGES for edge in ((first + pb[0], 0.06), (first + pb[1], 0.06))], times)
    for bit in range(8):
        found[f"v(x1.d{bit})"] = line(1, [(EDGES[0] + clkedge.CHANGE + data_settles, 0.06)], times)
    return found


def values(first=0xFF, wrong=()):
    found = {}
    for when, words in (("start", clkedge.table()), ("end", clkedge.written())):
        for word, data in enumerate(words):
            for bit in range(8):
                found[f"{when}_{word}_{bit}"] = VDD * (data >> bit & 1)
    found |= {f"first_{bit}": VDD * (first >> bit & 1) for bit in range(8)}
    for key in wrong:
        found[key] = VDD - found[key]
    return found


def evaluate(clock="buffer", found=None, **shape):
    return clkedge.evaluate(values() if found is None else found, waves(**shape), Case(clock, COLD))


def test_a_run_that_writes_both_values_gives_its_width_and_edges():
    found = evaluate()
    assert found["writes"] == 1 and found["wrong"] == []
    assert found["chain_ps"] == pytest.approx(450, abs=0.5)
    assert found["width_ps"] == pytest.approx(300, abs=0.5)
    assert found["pb_low_ps"] == pytest.approx(280, abs=0.5)
    assert found["clk_slew_ps"] == pytest.approx(480, abs=0.5)
    assert found["close_ps"] == pytest.approx(1240, abs=0.5)


@pytest.mark.parametrize("clk", [(0.46, 0.49), (0.49, 0.46)])
def test_the_slower_clk_edge_is_reported_in_either_order(clk):
    assert evaluate(clk=clk)["clk_slew_ps"] == pytest.approx(490, abs=0.5)


@pytest.mark.parametrize("slew, good", [(0.449, False), (0.451, True), (0.499, True), (0.501, False)])
def test_a_buffered_clk_edge_outside_its_window_fails(slew, good):
    for clk in ((slew, 0.48), (0.48, slew)):
        if good:
            evaluate(clk=clk)
        else:
            with pytest.raises(CharacteriseError, match="buffered CLK rises"):
                evaluate(clk=clk)


@pytest.mark.parametrize("slew, good", [(0.5, True), (0.504, True), (0.506, False), (0.494, False)])
def test_a_clk_ramp_other_than_half_a_nanosecond_fails(slew, good):
    if good:
        assert evaluate("ramp", clk=(0.5, slew))["writes"] == 1
    else:
        with pytest.raises(CharacteriseError, match="CLK ramp rises"):
            evaluate("ramp", clk=(0.5, slew))


def test_data_that_moves_less_than_100_ps_after_the_close_fails():
    # the data pins start to move 2.2 ns after the first edge, and the close is P's 10 % point
    moves = clkedge.CHANGE - 0.06 * RAMP / 2
    evaluate(close=moves - 0.101)
    with pytest.raises(CharacteriseError, match="less than 100 ps"):
        evaluate(close=moves - 0.099)


def test_a_data_line_not_settled_when_pclk_rises_fails():
    with pytest.raises(CharacteriseError, match="data line"):
        evaluate(data_settles=EDGES[1] - EDGES[0] - clkedge.CHANGE + 0.68)


def test_a_second_write_without_pclk_fails():
    with pytest.raises(CharacteriseError, match="PCLK does not rise"):
        evaluate(pclk=False)


@pytest.mark.parametrize("wrong", [("end_0_3",), ("end_7_2",), ("end_15_0",)])
def test_a_storage_node_off_the_written_data_at_the_end_is_no_write(wrong):
    found = evaluate(found=values(wrong=wrong))
    assert found["writes"] == 0 and len(found["wrong"]) == 1


def test_a_bit_that_misses_the_first_write_is_no_write():
    found = evaluate(found=values(first=0xDF))
    assert found["writes"] == 0 and "bit 5" in found["wrong"][0]


def test_storage_off_the_table_at_the_start_or_a_missing_value_fails():
    with pytest.raises(CharacteriseError, match="before the first input moves"):
        evaluate(found=values(wrong=("start_3_1",)))
    found = values()
    del found["first_2"]
    with pytest.raises(CharacteriseError, match="first_2"):
        evaluate(found=found)
    found = values()
    del found["end_9_4"]
    with pytest.raises(CharacteriseError, match="end_9_4"):
        evaluate(found=found)


def test_a_runt_that_never_reaches_half_vdd_has_no_width():
    shape = waves()
    shape["v(x1.p0)"] = [0.35 * volts for volts in shape["v(x1.p0)"]]
    found = clkedge.evaluate(values(first=0), shape, Case("buffer", COLD))
    assert found["width_ps"] == 0 and found["writes"] == 0


def test_a_missing_column_fails():
    shape = waves()
    del shape["v(x1.pb0)"]
    with pytest.raises(KeyError):
        clkedge.evaluate(values(), shape, Case("buffer", COLD))


def run(writes=1, width=300.0, low=280.0):
    return {"writes": writes, "width_ps": width, "pb_low_ps": low}


@pytest.mark.parametrize("first, second", [(run(), run(writes=0)), (run(writes=0), run())])
def test_the_option_sets_must_agree_on_the_write_in_either_order(first, second):
    assert [line.split()[0] for line in clkedge.disagreements(first, second)] == ["writes"]


def test_writes_that_fail_with_both_option_sets_are_reported_whatever_their_widths():
    assert clkedge.disagreements(run(writes=0, width=210.0), run(writes=0, width=205.0)) == []


@pytest.mark.parametrize("figure", ["width", "low"])
def test_the_option_sets_must_agree_within_2_ps(figure):
    base = {"width": 300.0, "low": 280.0}[figure]
    assert clkedge.disagreements(run(**{figure: base + 1.9}), run()) == []
    assert len(clkedge.disagreements(run(**{figure: base + 2.1}), run())) == 1
    assert len(clkedge.disagreements(run(), run(**{figure: base + 2.1}))) == 1


def netlist(tmp_path, ports=PORTS):
    path = tmp_path / "cells.spice"
    path.write_text(f"* extracted\n.subckt rf16x8 {' '.join(ports)}\n.ends\n")
    return path


def test_the_buffered_deck_drives_every_pin_through_a_kit_buffer_and_loads_clk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text, columns = clkedge.deck(Case("buffer", COLD), netlist(tmp_path), models="* signoff's models")
    assert "* signoff's models" in text and ".lib" not in text
    assert "sg13g2_stdcell.spice" in text and ".option noopiter" in text and "method=trap" in text
    drivers = [line for line in text.splitlines() if line.startswith("xdrive_")]
    assert len(drivers) == 18 and all(line.endswith(" sg13g2_buf_2") for line in drivers)
    assert "cclk clk 0 1.5e-13" in text
    assert "v(x1.p0)" in columns and "v(x1.pb0)" in columns


def test_the_ramp_deck_drives_clk_alone_straight_and_takes_a_mismatch_sample(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text, _ = clkedge.deck(Case("ramp", COLD, sample=7), netlist(tmp_path))
    assert "xdrive_clk" not in text and "cclk" not in text and "\nvclk clk 0 pwl(" in text
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_typ\n" in text and ".option seed=7" in text and ".temp -40" in text


@pytest.mark.parametrize("clock", ["buffer", "ramp"])
def test_the_storage_is_checked_before_the_first_clk_ramp_starts(tmp_path, monkeypatch, clock):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text, _ = clkedge.deck(Case(clock, COLD), netlist(tmp_path))
    start = float(next(line for line in text.splitlines() if line.startswith("meas tran start_0_0")).split("at=")[1])
    slew = clkedge.CLOCKS["ramp"] if clock == "ramp" else clkedge.SOURCE_SLEW
    assert start == pytest.approx(EDGES[0] * 1e-9 - slew * RAMP / 2 - 10e-12)


def test_a_block_with_a_port_the_bench_does_not_drive_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(CharacteriseError, match="ports"):
        clkedge.deck(Case("buffer", COLD), netlist(tmp_path, PORTS + ["SCAN"]))


def test_the_bench_under_signoff_needs_its_corner_and_files(tmp_path, monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert clkedge.main(["--clock", "buffer", "--signoff"]) == 1
    assert "missing or no number" in capsys.readouterr().err
    for key, value in (("SIGNOFF_CORNER", "ss"), ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_VDD", "1.08"), ("SIGNOFF_TEMP", "cold")):
        monkeypatch.setenv(key, value)
    assert clkedge.main(["--clock", "buffer", "--signoff"]) == 1
    assert "missing or no number" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clkedge.main(["--clock", "buffer", "--signoff"]) == 1
    assert "SIGNOFF_HEADER names no file" in capsys.readouterr().err


def test_the_rows_run_at_ss_cold_and_the_time_outs_are_the_budgets():
    config = tomllib.loads((ROOT / "signoff/rf16x8.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    rows = {row["figure"]: row for row in config["spec"]}
    for name in ("clkedge", "clkramp"):
        assert benches[name]["minutes"] == budget.minutes(name)
        row = rows[f"{name}.writes"]
        assert row["min"] == 1 and row["corners"] == ["ss"] and row["at"] == {"temp": [-40]}
    assert rows["clkramp.writes"]["samples"] == budget.CLKEDGE_SAMPLES >= 16
