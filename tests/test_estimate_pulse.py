from pathlib import Path

import pytest

from conftest import limits_file, main_without_simulation
from numberbank.characterise import ngspice
from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Worker
from numberbank.estimates import pulse

ROOT = Path(__file__).parent.parent
SS = CORNERS["ss"]


def clean(vdd):
    """Measures of a chain run that writes both values, with a 400 ps chain and 100 ps edges."""
    edge = pulse.EDGES[0]
    return {"q_one": vdd, "q_zero": 0.0, "clkdb_upper": edge + 350e-12, "clkdb_middle": edge + 400e-12,
            "clkdb_lower": edge + 450e-12, "far_rise_lower": edge + 200e-12, "far_rise_upper": edge + 300e-12,
            "far_fall_upper": edge + 650e-12, "far_fall_lower": edge + 740e-12, "p_rise": edge + 500e-12,
            "p_fall": edge + 850e-12}


def test_figures_of_clean_measures():
    found = pulse.chain_figures(clean(SS.vdd), SS.vdd)
    assert found["writes"] == 1
    assert found["chain_ps"] == pytest.approx(400)
    assert found["pclk_slew_ps"] == pytest.approx(100)
    assert found["width_ps"] == pytest.approx(350)
    assert found["clkdb_slew"] == pytest.approx(100e-12)


@pytest.mark.parametrize("change", ["rise", "fall"])
def test_the_worse_far_pclk_edge_is_reported(change):
    edge = pulse.EDGES[0]
    values = clean(SS.vdd)
    if change == "fall":
        values["far_fall_lower"] = edge + 780e-12
    found = pulse.chain_figures(values, SS.vdd)
    assert found["pclk_slew_ps"] == pytest.approx(100 if change == "rise" else 130)


@pytest.mark.parametrize("name, offset, passed", [("clkdb_upper", 1e-12, True), ("clkdb_upper", -1e-12, False),
                                                  ("clkdb_lower", -1e-12, True), ("clkdb_lower", 1e-12, False)])
def test_clkdb_falls_while_clk_is_high(name, offset, passed):
    bound = pulse.EDGES[0] if name == "clkdb_upper" else pulse.EDGES[0] + pulse.HIGH
    values = clean(SS.vdd) | {name: bound + offset}
    if passed:
        assert pulse.chain_figures(values, SS.vdd)["chain_ps"] == pytest.approx(400)
    else:
        with pytest.raises(CharacteriseError, match="CLKDB"):
            pulse.chain_figures(values, SS.vdd)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_limits_are_read_from_the_rows(tmp_path, corner):
    limits_file(tmp_path, '[[spec]]\nname = "pulse_writes"\nmin = 2\n\n'
                          '[[spec]]\nname = "pulse_margin"\nmin = 1.5\ncorners = ["ss"]\n')
    margin = 1.5 if corner == "ss" else None
    assert pulse.limits(CORNERS[corner], tmp_path) == {"pulse_writes": 2, "pulse_margin": margin}


@pytest.mark.parametrize("writes, margin, result", [(0, 0.0, "PASS"), (0, -1e-4, "FAIL"), (0, 1e-4, "PASS"), (-1, 0.75, "FAIL")])
def test_a_figure_just_under_its_min_fails(writes, margin, result):
    least = pulse.limits(SS, ROOT)
    found = {"writes": least["pulse_writes"] + writes, "margin": least["pulse_margin"] + margin}
    assert pulse.verdict(found, least) == result


@pytest.mark.parametrize("writes, result", [(1, "PASS"), (0, "FAIL")])
def test_a_row_for_other_corners_is_not_judged(tmp_path, writes, result):
    limits_file(tmp_path, '[[spec]]\nname = "pulse_writes"\nmin = 1\ncorners = ["ss"]\n\n'
                          '[[spec]]\nname = "pulse_margin"\nmin = 1.25\ncorners = ["tt"]\n')
    least = pulse.limits(SS, tmp_path)
    assert least == {"pulse_writes": 1, "pulse_margin": None}
    assert pulse.verdict({"writes": writes, "margin": 0.0}, least) == result


def test_nothing_judged_fails(tmp_path, monkeypatch, capsys):
    limits_file(tmp_path, '[[spec]]\nname = "pulse_writes"\nmin = 1\ncorners = ["tt"]\n\n'
                          '[[spec]]\nname = "pulse_margin"\nmin = 1.25\ncorners = ["tt", "ff"]\n')
    found = {"writes": 1, "chain_ps": 300.0, "pclk_slew_ps": 80.0, "width_ps": 300.0, "least_ps": 150.0, "margin": 2.0}
    assert pulse.verdict(found, pulse.limits(SS, tmp_path)) == "FAIL"

    assert main_without_simulation(pulse, found, "ss", tmp_path, monkeypatch) == 1
    assert "FAIL: pulse_writes and pulse_margin have no row at ss, so nothing was judged" in capsys.readouterr().out


@pytest.mark.parametrize("least", [0.3e-9, 0.7e-9])
def test_bisection_closes_on_the_least_delay(least):
    tried = []

    def trial(delay):
        tried.append(delay)
        return delay >= least

    found = pulse.bisect(trial, 0.0, 1e-9, pulse.STEPS, (False, True))
    assert least <= found <= least + 1e-9 / 2 ** pulse.STEPS
    assert len(tried) == pulse.STEPS


@pytest.mark.parametrize("ends", [(True, True), (False, False), (True, False)])
def test_a_wrong_bracket_raises(ends):
    with pytest.raises(CharacteriseError, match="bracket"):
        pulse.bisect(lambda delay: True, 0.0, 1e-9, pulse.STEPS, ends)


def test_a_chain_run_without_a_pulse_writes_nothing():
    values = clean(SS.vdd) | {name: None for name in pulse.SHAPE} | {"q_one": 0.0}
    found = pulse.chain_figures(values, SS.vdd)
    assert found["writes"] == 0
    assert found["pclk_slew_ps"] is None


@pytest.mark.parametrize("change", ["missing", "failed", "shapeless", "disordered"])
def test_a_bad_chain_measure_raises(change):
    values = clean(SS.vdd)
    if change == "missing":
        del values["clkdb_middle"]
    elif change == "failed":
        values["q_zero"] = None
    elif change == "shapeless":
        values["far_rise_upper"] = None
    else:
        values["clkdb_upper"], values["clkdb_lower"] = values["clkdb_lower"], values["clkdb_upper"]
    with pytest.raises(CharacteriseError):
        pulse.chain_figures(values, SS.vdd)


def test_a_garbled_measure_raises():
    text = pulse.deck(SS, pulse.netlists(ROOT))
    names = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran ")]
    assert sorted(names) == sorted(pulse.CHAIN + pulse.SHAPE)
    log = "\n".join(f"{name} = 1e-09" for name in names).replace("clkdb_middle = 1e-09", "clkdb_middle = 1.0e-9e")
    with pytest.raises(CharacteriseError, match="cannot read clkdb_middle"):
        ngspice.parse(log, names, pulse.SHAPE)


def test_missing_ngspice_stops_with_a_message(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(pulse, "RUNS", str(tmp_path / "runs"))
    monkeypatch.setattr("sys.argv", ["pulse", "--corner", "ss"])
    with pytest.raises(SystemExit, match="ngspice is not on PATH"):
        pulse.main()


@pytest.mark.usefixtures("ngspice")
def test_chain_run_at_tt(tmp_path):
    corner = CORNERS["tt"]
    values = Worker(tmp_path).run("chain", pulse.deck(corner, pulse.netlists(ROOT)), pulse.SHAPE)
    found = pulse.chain_figures(values, corner.vdd)
    assert found["writes"] == 1
    assert 150 < found["chain_ps"] < 400
    assert 30 < found["pclk_slew_ps"] < 150
    assert 0.5 * found["chain_ps"] < found["width_ps"] < 1.5 * found["chain_ps"]



def test_a_crossing_deck_takes_its_supply_temperature_and_clk_edge():
    corner = ngspice.Corner("ss", "ss", 1.32, -40.0)
    text = pulse.deck(corner, pulse.netlists(ROOT), clk_slew=0.5e-9)
    assert ".temp -40" in text and ".param vdd=1.32" in text and "vvdd vdd 0 1.32" in text
    clock = next(line for line in text.splitlines() if line.startswith("vclk "))
    points = [float(value) for value in clock.split("pwl(")[1].rstrip(")").split()]
    rise = points[4] - points[2]
    assert rise == pytest.approx(0.5e-9 / 0.6)
