import re
import shutil
from pathlib import Path

import pytest

from conftest import limits_file, main_without_simulation
from numberbank.characterise import ngspice
from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.estimates import wordgate

ROOT = Path(__file__).parent.parent
SS = CORNERS["ss"]
EDGE = 125e-12


def clean(vdd):
    """Measures as a clean run would print them: 100 ps from 10 to 90 %, P 300 ps and PB 250 ps after PCLK."""
    clock = {"rise": 3.1e-9, "fall": 4.2e-9}
    values = {"clk_rise": clock["rise"], "clk_fall": clock["fall"], "q_end": (1 - wordgate.LATCHES % 2) * vdd}
    for line, delay in (("p", 300e-12), ("pb", 250e-12)):
        for edge in wordgate.EDGES:
            opening = wordgate.OPENS[line] == edge
            middle = clock["rise" if opening else "fall"] + delay
            for level in wordgate.LEVELS:
                share = (level - 50) / 100 if edge == "rise" else (50 - level) / 100
                values[f"{line}_{edge}_{level}"] = middle + share * EDGE
    return values


def test_figures_of_clean_measures():
    found = wordgate.figures(clean(SS.vdd), SS.vdd)
    for line in wordgate.LINES:
        for edge in wordgate.EDGES:
            assert found[f"{line}_{edge}_slew"] == pytest.approx(100e-12)
            assert found[f"{line}_{edge}_delay"] == pytest.approx(300e-12 if line == "p" else 250e-12)
    assert found["opening_skew"] == pytest.approx(50e-12)
    assert found["closing_skew"] == pytest.approx(50e-12)


@pytest.mark.parametrize("corner, most", [("tt", None), ("ss", 120), ("ff", 120)])
def test_the_limit_is_read_from_the_row(tmp_path, corner, most):
    limits_file(tmp_path, '[[spec]]\nname = "pulse_slew"\nmax = 120\nunit = "ps"\ncorners = ["ss", "ff"]\n')
    assert wordgate.limit(CORNERS[corner], tmp_path) == (None if most is None else pytest.approx(most * 1e-12))


@pytest.mark.parametrize("offset, passed", [(-0.5e-12, True), (0.0, True), (0.5e-12, False)])
def test_a_slew_just_past_the_limit_fails(offset, passed):
    most = wordgate.limit(SS, ROOT)
    found = wordgate.figures(clean(SS.vdd), SS.vdd) | {"pb_fall_slew": most + offset}
    judged = wordgate.verdict(found, most)
    assert judged.startswith("PASS") == passed
    assert ("pb_fall_slew" in judged) != passed


def test_nothing_judged_fails(tmp_path, monkeypatch):
    found = {name: value for name, value in wordgate.figures(clean(SS.vdd), SS.vdd).items() if not name.endswith("_slew")}
    assert wordgate.verdict(found, wordgate.limit(SS, ROOT)).startswith("FAIL")

    limits_file(tmp_path, '[[spec]]\nname = "pulse_slew"\nmax = 150\nunit = "ps"\ncorners = ["tt"]\n')
    code = main_without_simulation(wordgate, wordgate.figures(clean(SS.vdd), SS.vdd), "ss", tmp_path, monkeypatch)
    assert "FAIL: pulse_slew has no row at ss, so no slew was judged" in code


@pytest.mark.parametrize("share, passed", [(-0.099, True), (-0.101, False), (0.099, True), (0.101, False)])
def test_the_far_latch_ends_within_a_tenth_of_the_supply(share, passed):
    values = clean(SS.vdd)
    values["q_end"] += share * SS.vdd
    if passed:
        assert wordgate.figures(values, SS.vdd)["opening_skew"] == pytest.approx(50e-12)
    else:
        with pytest.raises(CharacteriseError, match="far latch holds"):
            wordgate.figures(values, SS.vdd)


@pytest.mark.parametrize("change", ["missing", "failed", "disordered", "unwritten"])
def test_a_bad_measure_raises(change):
    values = clean(SS.vdd)
    if change == "missing":
        del values["pb_rise_90"]
    elif change == "failed":
        values["p_fall_10"] = None
    elif change == "disordered":
        values["p_rise_10"], values["p_rise_90"] = values["p_rise_90"], values["p_rise_10"]
    else:
        values["q_end"] = SS.vdd - values["q_end"]
    with pytest.raises(CharacteriseError):
        wordgate.figures(values, SS.vdd)


def test_a_garbled_measure_raises():
    names = re.findall(r"(?m)^meas tran (\w+)", wordgate.write(SS, ROOT))
    assert sorted(names) == sorted(wordgate.names())
    text = "\n".join(f"{name} = 1e-09" for name in names).replace(f"{names[4]} = 1e-09", f"{names[4]} = 1.0e-9e")
    with pytest.raises(CharacteriseError, match=f"cannot read {names[4]}"):
        ngspice.parse(text, names)


def test_missing_ngspice_stops_with_a_message(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/rf16x8.limits.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["wordgate", "--corner", "ss"])
    with pytest.raises(SystemExit, match="ngspice is not on PATH"):
        wordgate.main()


def test_ss_run(ngspice, tmp_path):
    found = wordgate.estimate(SS, ROOT, runs=tmp_path)
    most = wordgate.limit(SS, ROOT)
    assert wordgate.verdict(found, most).startswith("PASS")
    for name, value in found.items():
        if name.endswith("_slew"):
            assert 30e-12 < value <= most, name
        elif name.endswith("_delay"):
            assert 100e-12 < value < 600e-12, name
        else:
            assert abs(value) < 80e-12, name
    assert (tmp_path / "wordgate_ss_dense.log").is_file()


def test_a_missing_limits_file_stops_before_any_simulation(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["wordgate", "--corner", "ss"])
    with pytest.raises(SystemExit, match="cannot read the limits file"):
        wordgate.main()
