import re

import pytest

from numberbank.characterise import combinational, deck, measure, tristate
from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.library import CELLS

DRIVER = tristate.TRISTATES["nb_readdrv_1"]
TT = CORNERS["tt"]
SLEW = 40e-12


def levels_before(timeline, time):
    """Each input's level (0 or 1) just before time."""
    found = {}
    for pin, wave in timeline.waves.items():
        level = wave.start
        for at, _ in sorted(wave.edges):
            if at < time:
                level = 1 - level
        found[pin] = level
    return found


def driven(levels):
    return levels[DRIVER.enable] == 1 and levels[DRIVER.enable_bar] == 0


def output_before(timeline, events, time):
    """The output's level before time: driven while enabled, else kept from the last driven level."""
    level = 1 - timeline.waves[DRIVER.data].start
    for at, _ in events:
        if at >= time:
            break
        after = levels_before(timeline, at + 1e-15)
        if driven(after):
            level = 1 - after[DRIVER.data]
    return level


# sequences

def test_each_enabling_edge_starts_at_the_other_rail():
    timeline, windows = tristate.enabling(DRIVER, SLEW)
    for name, final in (("enable_fall", 0), ("enable_rise", 1)):
        event = windows[name][0]
        assert not driven(levels_before(timeline, event))
        assert output_before(timeline, timeline.events, event) == 1 - final
        after = levels_before(timeline, event + 1e-15)
        assert driven(after) and 1 - after[DRIVER.data] == final


def test_enable_pair_always_moves_together():
    timeline, _ = tristate.enabling(DRIVER, SLEW)
    enable, enable_bar = (timeline.waves[pin].edges for pin in DRIVER.pair)
    assert enable == enable_bar
    for event, _ in timeline.events:
        assert levels_before(timeline, event)[DRIVER.enable] != levels_before(timeline, event)[DRIVER.enable_bar]


def test_release_sequence_lets_go_of_each_level():
    timeline, windows = tristate.releasing(DRIVER, SLEW)
    low, high = (levels_before(timeline, windows[name][0]) for name in ("release_low", "release_high"))
    assert driven(low) and low[DRIVER.data] == 1
    assert driven(high) and high[DRIVER.data] == 0
    assert not driven(levels_before(timeline, windows["release_low"][0] + 1e-15))


# release delay

def values(before=-2e-5, off=1.05e-9):
    return {"rise_before": before, "rise_off": off}


def test_release_delay_from_the_middle_of_the_edge():
    assert tristate.release_delay(values(), "rise", 1.0e-9, 0.95e-9, 3e-9) == pytest.approx(0.05e-9)


def test_release_before_the_middle_of_the_edge_counts_as_none():
    assert tristate.release_delay(values(off=0.97e-9), "rise", 1.0e-9, 0.95e-9, 3e-9) == 0.0


@pytest.mark.parametrize("off", [0.949e-9, 3.001e-9])
def test_release_outside_its_window_is_refused(off):
    with pytest.raises(CharacteriseError, match="does not fall"):
        tristate.release_delay(values(off=off), "rise", 1.0e-9, 0.95e-9, 3e-9)


def test_release_needs_a_driver_that_carried_current():
    with pytest.raises(CharacteriseError, match="carries only"):
        tristate.release_delay(values(before=0.99 * measure.STANDING_CURRENT), "rise", 1.0e-9, 0.95e-9, 3e-9)
    assert tristate.release_delay(values(before=-1.01 * measure.STANDING_CURRENT), "rise", 1.0e-9, 0.95e-9, 3e-9) > 0


# decks

class Recorder:
    """A worker that keeps the deck and answers from a table."""

    def __init__(self, answer):
        self.answer, self.decks = answer, []

    def run(self, name, text, optional=()):
        self.decks.append(text)
        return self.answer(text)


def netlist(tmp_path):
    path = tmp_path / "nb_readdrv_1.spice"
    path.write_text(".subckt nb_readdrv_1 A R RB Z VDD VSS\n.ends\n")
    return path


def sources(text):
    return {match[1]: match[2] for match in re.finditer(r"(?m)^v(\w+) \w+ 0 (.*)$", text)}


def charges(sign):
    """Answers for a capacitance deck: each edge moves 1 fC in the direction given by sign and its edge."""
    def answer(text):
        found = {}
        for name in re.findall(r"meas tran (\w+)_input ", text):
            found[f"{name}_input"] = sign * (-1e-15 if name.endswith("up") else 1e-15)
            found[f"{name}_input_end"] = 0.0
        return found
    return answer


def test_output_capacitance_is_taken_with_the_driver_off(tmp_path):
    worker = Recorder(charges(1))
    found = tristate.capacitance_job("nb_readdrv_1", DRIVER, TT, netlist(tmp_path), "Z", 1e-15)(worker)
    assert found == pytest.approx(1e-15 / TT.vdd)
    text = worker.decks[0]
    assert "cload_z" not in text
    assert re.search(r"(?m)^vr r 0 pwl\(0 0\)$", text) and re.search(rf"(?m)^vrb rb 0 pwl\(0 {TT.vdd:g}\)$", text)
    assert text.count("alter @vr[pwl] = [ 0 0 ]") == 2 and text.count("alter @vz[pwl]") == 2


def test_output_capacitance_of_the_wrong_sign_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="wrong sign"):
        tristate.capacitance_job("nb_readdrv_1", DRIVER, TT, netlist(tmp_path), "Z", 1e-15)(Recorder(charges(-1)))


def test_release_deck_holds_the_output_at_mid_supply(tmp_path):
    worker = Recorder(lambda text: {"rise_before": -1e-5, "rise_level": -1e-6, "rise_off": 0.0,
                                    "fall_before": 1e-5, "fall_level": 1e-6, "fall_off": 0.0})
    with pytest.raises(CharacteriseError, match="does not fall"):
        tristate.release_job("nb_readdrv_1", DRIVER, TT, netlist(tmp_path), SLEW)(worker)
    assert sources(worker.decks[0])["z"] == f"{TT.vdd / 2:.9g}"
    assert "when i(vz)=$&rise_level cross=1" in worker.decks[0]


def test_held_outputs_must_agree_between_runs(tmp_path):
    timeline, _ = tristate.releasing(DRIVER, SLEW)
    runs = [deck.Run(timeline.waves, {}, timeline.end, held={"Z": volts}) for volts in (0.6, 0.5)]
    with pytest.raises(CharacteriseError, match="held outputs differ"):
        deck.transient_deck("held", TT, netlist(tmp_path), "nb_readdrv_1", runs)


# several outputs and none

def test_an_edge_switches_every_output_that_depends_on_it():
    gate = CELLS["nb_wordgate_4"]
    assert combinational.switching(gate, {"SA": 1, "SB": 1}, "PCLK") == ["P", "PB"]
    assert combinational.switching(gate, {"SA": 0, "SB": 1}, "PCLK") == []
    pulse = CELLS["nb_pulsegen_1"]
    assert combinational.switching(pulse, {"EN": 0, "DLY": 1}, "CLK") == ["CLKDB"]
    assert combinational.switching(pulse, {"EN": 1, "DLY": 1}, "CLK") == ["CLKDB", "PCLK"]


def test_an_input_that_no_output_depends_on_is_refused(tmp_path):
    cell = CELLS["nb_inv_1"].__class__("nb_odd_1", 3, inputs=("A", "B"), outputs=("Y",), functions={"Y": "!A"})
    with pytest.raises(CharacteriseError, match="no output depends on B"):
        combinational.jobs(cell, TT, tmp_path / "nb_odd_1.spice")


def test_tie_cell_has_one_leakage_state_and_no_condition():
    jobs = combinational.jobs(CELLS["nb_tie_1"], TT, "unused")
    assert [name for name, _ in jobs] == [("nb_tie_1", "leakage")]
    assert combinational.condition({}) == ""


def test_enabling_from_rest_pulls_the_output_to_the_other_rail_and_lets_go_before_the_edge(tmp_path):
    for data in (0, 1):
        timeline, (event, start, _), (level, until) = tristate.enabled_from_rest(DRIVER, data, SLEW)
        assert level == data and until == pytest.approx(start - tristate.PULL_LEAD) and until > deck.PULL_RELEASE
        assert not driven(levels_before(timeline, event)) and driven(levels_before(timeline, event + 1e-15))
        run = deck.Run(timeline.waves, {"Z": 1e-15}, timeline.end, pulls={"Z": (level, until)})
        text = deck.transient_deck("pull", TT, netlist(tmp_path), "nb_readdrv_1", [run])
        assert f"bpull_z z 0 i=v(pull0_z)*v(z)+v(pull1_z)*(v(z)-{TT.vdd:g})" in text
        assert re.search(rf"alter @vpull{level}_z\[pwl\] = \[ 0 {deck.PULL:g} \S+ {deck.PULL:g} {until:.12g} 0 1 0 \]", text)
        assert f"alter @vpull{1 - level}_z[pwl] = [ 0 0 1 0 ]" in text


def test_only_a_loaded_output_can_be_pulled(tmp_path):
    timeline, _, pull = tristate.enabled_from_rest(DRIVER, 0, SLEW)
    run = deck.Run(timeline.waves, {}, timeline.end, held={"Z": 0.6}, pulls={"Z": pull})
    with pytest.raises(CharacteriseError, match="only a loaded output"):
        deck.transient_deck("pull", TT, netlist(tmp_path), "nb_readdrv_1", [run])


def test_a_light_output_takes_the_short_load_grid():
    pulse = CELLS["nb_pulsegen_1"]
    assert combinational.loads(pulse, "CLKDB")[-1] == pytest.approx(5e-15)
    assert combinational.loads(pulse, "PCLK")[-1] == pytest.approx(20e-15)


def test_line_drivers_take_the_long_load_grid():
    for name, output in (("nb_readdrv_1", "Z"), ("nb_wordgate_4", "P"), ("nb_wordgate_4", "PB"), ("nb_buf_4", "X"), ("nb_nor2_2", "Y")):
        assert combinational.loads(CELLS[name], output)[-1] == pytest.approx(64e-15)
    assert combinational.loads(CELLS["nb_inv_1"], "Y")[-1] == pytest.approx(20e-15)
