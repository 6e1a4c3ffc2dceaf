import tomllib
from pathlib import Path

import pytest

from numberbank.characterise import __main__ as command
from numberbank.characterise import combinational, deck, logic, measure, ngspice
from numberbank.characterise.ngspice import CharacteriseError

CASES = Path(__file__).parent / "cases" / "characterise"
ROOT = Path(__file__).parent.parent
VDD = 1.2


def log(name):
    return (CASES / f"ngspice_{name}.txt").read_text()


# ngspice output

NAMES = ["l0_up_middle", "l0_up_lower", "l0_up_vdd", "l0_up_vdd_end", "p0"]


def test_parse_reads_every_value():
    values = ngspice.parse(log("measured"), NAMES)
    assert values["l0_up_lower"] == pytest.approx(2.240941e-10)
    assert values["l0_up_vdd"] == pytest.approx(3.91862e-16)
    assert values["p0"] == pytest.approx(7.886998e-11)


@pytest.mark.parametrize("case, message", [("missing", "no value for l0_up_lower"), ("garbled", "cannot read l0_up_lower"),
                                           ("failed", "measure l0_up_lower failed"), ("error", "unknown subckt")])
def test_parse_refuses_bad_output(case, message):
    with pytest.raises(CharacteriseError, match=message):
        ngspice.parse(log(case), NAMES)


def test_parse_lets_a_search_measure_fail():
    assert ngspice.parse(log("failed"), NAMES, optional=["l0_up_lower"])["l0_up_lower"] is None


def test_parse_refuses_a_value_given_twice():
    with pytest.raises(CharacteriseError, match="more than one value for p0"):
        ngspice.parse(log("measured") + "p0 = 1e-11\n", NAMES)


# kit and corners

def test_other_kit_is_refused():
    with pytest.raises(CharacteriseError, match="nokit"):
        ngspice.model_lines(ngspice.CORNERS["tt"], kit="nokit")


def test_corners_are_the_specification_corners():
    stated = tomllib.loads((ROOT / "signoff" / "nb_cells.limits.toml").read_text())["corner"]
    assert {entry["name"]: (entry["process"], entry["vdd"], entry["temp"]) for entry in stated} == {
        corner.name: (corner.process, corner.vdd, corner.temperature) for corner in ngspice.CORNERS.values()}


def test_slow_corner_models():
    lines = ngspice.model_lines(ngspice.CORNERS["ss"])
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in lines)


# stimulus

def test_wave_ramps_last_their_slew_over_sixty_percent():
    points = deck.Wave(0).toggle(1e-9, 60e-12).points(VDD)
    assert points == [(0.0, 0.0), (pytest.approx(0.95e-9), 0.0), (pytest.approx(1.05e-9), VDD)]


def test_overlapping_edges_are_refused():
    with pytest.raises(CharacteriseError, match="overlap"):
        deck.Wave(0).toggle(1e-9, 60e-12).toggle(1.09e-9, 60e-12).points(VDD)


def test_deck_runs_one_thread_with_the_options_of_signoff(tmp_path):
    netlist = tmp_path / "nb_inv_1.spice"
    netlist.write_text(".subckt nb_inv_1 A Y VDD VSS\n.ends\n")
    run = deck.Run({"A": deck.Wave(0).toggle(1e-9, 60e-12)}, {"Y": 2e-15}, 3e-9, [deck.value_at("y_final", "Y", 2.9e-9)])
    text = deck.transient_deck("nb_inv_1 trial", ngspice.CORNERS["tt"], netlist, "nb_inv_1", [run])
    lines = text.splitlines()
    assert lines[0] == "* nb_inv_1 trial"
    assert lines.index("set num_threads=1") < lines.index("tran 1e-12 3.01e-09 0 2e-11")
    assert ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09" in lines
    assert "xdut a y vdd vss nb_inv_1" in lines and "vvdd vdd 0 1.2" in lines and "cload_y y 0 2e-15" in lines


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no netlist"):
        deck.ports(tmp_path / "nb_inv_1.spice", "nb_inv_1")
    (tmp_path / "nb_inv_1.spice").write_text(".subckt nb_inv_2 A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt nb_inv_1"):
        deck.ports(tmp_path / "nb_inv_1.spice", "nb_inv_1")


def test_built_cell_without_its_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="run: signoff extract signoff/nb_cells.toml nb_inv_1"):
        command.netlist("nb_inv_1", tmp_path, schematic=False)


def test_area_comes_from_the_lef(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "nb_inv_1.lef").write_text("MACRO nb_inv_1\n  SIZE 1.44 BY 3.36 ;\nEND nb_inv_1\n")
    assert command.area("nb_inv_1", tmp_path) == pytest.approx(4.8384)
    with pytest.raises(CharacteriseError, match="has no LEF"):
        command.area("nb_fill_1", tmp_path)


# delay and transition

def edge_values(middle, lower, upper, final):
    return {"e_middle": middle, "e_lower": lower, "e_upper": upper, "e_final": final}


def test_rising_edge_delay_and_transition():
    delay, transition = measure.edge(edge_values(1.03e-9, 1.02e-9, 1.05e-9, 1.19), "e", 1e-9, 0.9e-9, 3e-9, VDD, True)
    assert delay == pytest.approx(30e-12)
    assert transition == pytest.approx(30e-12)


def test_falling_edge_delay_and_transition():
    delay, transition = measure.edge(edge_values(1.03e-9, 1.06e-9, 1.01e-9, 0.01), "e", 1e-9, 0.9e-9, 3e-9, VDD, False)
    assert delay == pytest.approx(30e-12)
    assert transition == pytest.approx(50e-12)


def test_edge_must_settle_within_a_tenth_of_the_supply():
    measure.edge(edge_values(1.03e-9, 1.02e-9, 1.05e-9, 0.901 * VDD), "e", 1e-9, 0.9e-9, 3e-9, VDD, True)
    with pytest.raises(CharacteriseError, match="away from vdd"):
        measure.edge(edge_values(1.03e-9, 1.02e-9, 1.05e-9, 0.899 * VDD), "e", 1e-9, 0.9e-9, 3e-9, VDD, True)


def test_edge_must_cross_within_its_window():
    measure.edge(edge_values(1.03e-9, 1.02e-9, 3e-9, 1.19), "e", 1e-9, 0.9e-9, 3e-9, VDD, True)
    with pytest.raises(CharacteriseError, match="outside its window"):
        measure.edge(edge_values(1.03e-9, 1.02e-9, 3.001e-9, 1.19), "e", 1e-9, 0.9e-9, 3e-9, VDD, True)


def test_edge_crossings_in_the_wrong_order_are_refused():
    with pytest.raises(CharacteriseError, match="out of order"):
        measure.edge(edge_values(1.03e-9, 1.05e-9, 1.02e-9, 1.19), "e", 1e-9, 0.9e-9, 3e-9, VDD, True)


# energy and capacitance

def supplies(vdd_charge, vss_charge, vdd_end=0.0, vss_end=0.0):
    """Values as ngspice prints them: the integral of the current into each source, which a delivering source gives negative."""
    return {"e_vdd": -vdd_charge, "e_vdd_end": vdd_end, "e_vss": -vss_charge, "e_vss_end": vss_end}


def test_energy_is_the_mean_of_supply_and_ground_less_the_load():
    load = 2e-15
    rising = measure.energy(supplies(load * VDD + 1e-15, -1e-15), "e", 0, 2e-9, VDD, load)
    falling = measure.energy(supplies(1e-15, -1e-15 - load * VDD), "e", 0, 2e-9, VDD, load)
    assert rising == pytest.approx(VDD * 1e-15)
    assert falling == pytest.approx(VDD * 1e-15)


def test_energy_takes_out_standing_current():
    energy = measure.energy(supplies(1e-15 + 1e-9 * 2e-9, 0, vdd_end=-1e-9), "e", 0, 2e-9, VDD)
    assert energy == pytest.approx(VDD * 0.5e-15)


def test_energy_needs_the_supplies_to_have_settled():
    measure.energy(supplies(1e-15, 0, vdd_end=0.99 * measure.STANDING_CURRENT), "e", 0, 2e-9, VDD)
    with pytest.raises(CharacteriseError, match="still draws"):
        measure.energy(supplies(1e-15, 0, vdd_end=1.01 * measure.STANDING_CURRENT), "e", 0, 2e-9, VDD)


def input_charge(charge):
    return {"e_input": -charge, "e_input_end": 0.0}


def test_capacitance_is_charge_over_swing():
    assert measure.capacitance(input_charge(2.4e-15), "e", 0, 2e-9, VDD, True) == pytest.approx(2e-15)
    assert measure.capacitance(input_charge(-2.4e-15), "e", 0, 2e-9, VDD, False) == pytest.approx(2e-15)


def test_capacitance_of_a_swapped_edge_is_refused():
    with pytest.raises(CharacteriseError, match="wrong sign"):
        measure.capacitance(input_charge(-2.4e-15), "e", 0, 2e-9, VDD, True)


def test_capacitance_is_averaged_over_the_edges():
    assert measure.mean([1e-15, 3e-15], "c") == pytest.approx(2e-15)
    with pytest.raises(CharacteriseError, match="nothing was measured"):
        measure.mean([], "c")


# leakage

def test_leakage_needs_outputs_at_their_levels():
    assert measure.leakage(5e-11, {"Q": 0.09 * VDD}, {"Q": 0}, VDD, "state") == 5e-11
    with pytest.raises(CharacteriseError, match="output Q"):
        measure.leakage(5e-11, {"Q": 0.11 * VDD}, {"Q": 0}, VDD, "state")
    with pytest.raises(CharacteriseError, match="output Q"):
        measure.leakage(5e-11, {"Q": 0.89 * VDD}, {"Q": 1}, VDD, "state")


def test_leakage_must_be_positive():
    with pytest.raises(CharacteriseError, match="not positive"):
        measure.leakage(-1e-13, {"Q": 0.0}, {"Q": 0}, VDD, "state")


# setup, hold and pulse width searches

def step_trial(boundary, calls):
    def trial(times):
        calls.append(len(times))
        return [time >= boundary for time in times]

    return trial


def test_search_finds_the_boundary_from_above_in_a_fixed_count():
    calls = []
    found = measure.search(step_trial(123.4e-12, calls), -1e-9, 1e-9, "setup")
    grid = 2e-9 / (measure.POINTS + 1) ** measure.ROUNDS
    assert 123.4e-12 <= found <= 123.4e-12 + grid
    assert calls == [measure.POINTS + 2] + [measure.POINTS] * (measure.ROUNDS - 1)


def test_search_boundary_just_inside_and_just_past_its_end():
    assert measure.search(step_trial(0.999e-9, []), -1e-9, 1e-9, "hold") == pytest.approx(1e-9)
    with pytest.raises(CharacteriseError, match="fails even at"):
        measure.search(step_trial(1.001e-9, []), -1e-9, 1e-9, "hold")


def test_search_boundary_just_past_its_start():
    assert measure.search(step_trial(-0.999e-9, []), -1e-9, 1e-9, "hold") <= -0.99e-9
    with pytest.raises(CharacteriseError, match="passes already at"):
        measure.search(step_trial(-1.001e-9, []), -1e-9, 1e-9, "hold")


def test_pulse_search_may_end_at_the_shortest_pulse():
    assert measure.search(step_trial(0.0, []), 0.1e-9, 1e-9, "pulse", floor=True) == 0.1e-9


def test_search_takes_the_last_failure_when_results_are_not_monotonic():
    def trial(times):
        return [not (0.2e-9 < time < 0.3e-9) and time > -0.5e-9 for time in times]

    assert measure.search(trial, -1e-9, 1e-9, "setup") >= 0.3e-9


def runs(*pairs):
    """Values of searched runs, each (50 % crossing, final level)."""
    return {f"g{k}_{name}": value for k, (middle, final) in enumerate(pairs) for name, value in (("middle", middle), ("final", final))}


def test_taken_in_time_allows_a_tenth_of_push_out():
    values = runs((1.1e-9, VDD), (2.10999e-9, VDD), (3.11001e-9, VDD), (None, VDD), (4.1e-9, 0.899 * VDD))
    assert measure.taken_in_time(values, [1e-9, 2e-9, 3e-9, 4e-9, 4e-9], VDD, True, "setup") == [True, False, False, False]


def test_taken_in_time_needs_a_reference_that_switches():
    with pytest.raises(CharacteriseError, match="setup: the reference run does not switch"):
        measure.taken_in_time(runs((1.1e-9, 0.2 * VDD), (2.1e-9, 0.0)), [1e-9, 2e-9], VDD, False, "setup")


def test_kept_allows_a_tenth_of_glitch():
    values = {"g0_extreme": 0.0999 * VDD, "g0_final": 0.0, "g1_extreme": 0.1001 * VDD, "g1_final": 0.0,
              "g2_extreme": 0.05 * VDD, "g2_final": 0.1001 * VDD}
    assert measure.kept(values, 3, VDD, False) == [True, False, False]


def test_push_out_limit():
    assert not measure.pushed_out(1.0999e-10, 1e-10)
    assert measure.pushed_out(1.1001e-10, 1e-10)
    assert measure.pushed_out(None, 1e-10)


def test_glitch_limit():
    assert not measure.glitched(0.0999 * VDD, VDD, False)
    assert measure.glitched(0.1001 * VDD, VDD, False)
    assert measure.glitched(0.8999 * VDD, VDD, True)


# worst cases

def test_greatest_in_either_order():
    assert measure.greatest([70e-12, 80e-12], "pulse width") == 80e-12
    assert measure.greatest([80e-12, 70e-12], "pulse width") == 80e-12


@pytest.mark.parametrize("order", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_slowest_side_state_in_either_order(order):
    results = {("nb_pulsegen_1", "arc", "CLK", "CLKDB", k, 0): {(0, "rise"): (delay, 1e-11, 1e-15)} for k, delay in enumerate(order)}
    assert combinational.slowest(results, "nb_pulsegen_1", "CLK", "CLKDB", 2, 0, 0, "rise", 0) == 40e-12


# functions

def test_functions_read_as_liberty_writes_them():
    tree = logic.parse("!(A & B) | C'")
    assert logic.verilog(tree) == "(~(A & B) | ~C)"
    assert [logic.evaluate(tree, {"A": a, "B": 1, "C": 1}) for a in (0, 1)] == [1, 0]
    assert logic.sensitising("!A", ["A"], "A") == [({}, "negative")]
    assert logic.sensitising("A & B", ["A", "B"], "A") == [({"B": 1}, "positive")]
    with pytest.raises(CharacteriseError):
        logic.parse("A & (B")
