import re
import shutil
from pathlib import Path

import pytest

from conftest import limits_file, main_without_simulation
from numberbank.characterise import ngspice
from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.estimates import readpath, spec

ROOT = Path(__file__).parent.parent
SS = CORNERS["ss"]
EVENTS = {"up": 0.5e-9, "down": 4.5e-9}

# the data that each case reads at each address edge, and the stages from RADDR[0] to RDATA
READS = {("d1", "up"): 1, ("d1", "down"): 0, ("d0", "up"): 0, ("d0", "down"): 1}
STAGES = {("up", 1): ("predecoder", "line", "rb", "r", "driver", "output"),
          ("up", 0): ("predecoder", "line", "rb", "driver", "output"),
          ("down", 1): ("complement", "predecoder", "line", "rb", "r", "driver", "output"),
          ("down", 0): ("complement", "predecoder", "line", "rb", "driver", "output")}
CELLS = {"complement": "nb_inv_4", "predecoder": "nb_nand2_2", "line": "nb_inv_4", "rb": "nb_nand2_2", "r": "nb_inv_4",
         "driver": "nb_readdrv_1", "output": "nb_inv_4"}
# each stage at ss with dense wires, in ps, about half and twice the schematic run's figure
SS_STAGES = {"complement": (28, 115), "predecoder": (38, 185), "line": (46, 188), "rb": (84, 346), "r": (52, 210),
             "driver": (188, 1272), "output": (90, 418)}


def result(delay):
    return readpath.Result("up", 1, delay, [], 0.0)


def spans(tag, edge):
    """Stage times of a clean run in seconds, each stage and each case its own."""
    count = len(STAGES[edge, READS[tag, edge]])
    offset = list(READS).index((tag, edge))
    return [(60 + 40 * k + 5 * offset) * 1e-12 for k in range(count)]


def slew(tag, edge):
    return (400 + 10 * list(READS).index((tag, edge))) * 1e-12


def plausible(vdd):
    """Measures as a clean run would print them."""
    values = {}
    for (tag, edge), data in READS.items():
        name = f"{tag}_{edge}"
        time = EVENTS[edge]
        for k, span in enumerate(spans(tag, edge)):
            time += span
            values[f"{name}_{k}"] = time
        values |= {f"{name}_low": EVENTS[edge] + 300e-12, f"{name}_high": EVENTS[edge] + 300e-12 + slew(tag, edge),
                   f"{name}_final": data * vdd, f"{name}_line": (1 - data) * vdd}
    return values


@pytest.mark.parametrize("offset, result", [(-0.5e-12, "PASS"), (0.0, "PASS"), (0.5e-12, "FAIL")])
def test_a_delay_just_past_the_limit_fails(offset, result):
    most = readpath.limit(SS, ROOT)
    assert readpath.verdict(most + offset, most) == result


@pytest.mark.parametrize("corner, most", [("tt", None), ("ss", 1200), ("ff", 1200)])
def test_the_limit_is_read_from_the_row(tmp_path, corner, most):
    limits_file(tmp_path, '[[spec]]\nname = "read_delay"\nmax = 1200\nunit = "ps"\ncorners = ["ss", "ff"]\n')
    assert readpath.limit(CORNERS[corner], tmp_path) == (None if most is None else pytest.approx(most * 1e-12))


@pytest.mark.parametrize("corners", ['"tss"', '"ss"', '"tt"', '["ss", "sf"]', '["SS"]', "[]", '[["ss"]]', "[1]"])
def test_corners_that_are_not_a_list_of_corner_names_fail(tmp_path, corners):
    path = limits_file(tmp_path, f'[[spec]]\nname = "read_delay"\nmax = 1500\nunit = "ps"\ncorners = {corners}\n')
    message = f"{re.escape(str(path))}, row read_delay: corners .* is not a list of the corners tt, ss, ff"
    with pytest.raises(CharacteriseError, match=message):
        readpath.limit(SS, tmp_path)


def test_nothing_judged_fails(tmp_path, monkeypatch):
    limits_file(tmp_path, '[[spec]]\nname = "read_delay"\nmax = 1500\nunit = "ps"\ncorners = ["tt"]\n')
    code = main_without_simulation(readpath, readpath.results(plausible(SS.vdd), SS.vdd), "ss", tmp_path, monkeypatch)
    assert "FAIL: read_delay has no row at ss, so nothing was judged" in code


def test_a_limits_file_without_the_row_fails(tmp_path):
    path = limits_file(tmp_path, '[[spec]]\nname = "pulse_slew"\nmax = 150\nunit = "ps"\n')
    with pytest.raises(CharacteriseError, match=f"{re.escape(str(path))} has no row read_delay"):
        readpath.limit(SS, tmp_path)


def test_a_row_without_its_max_fails(tmp_path):
    path = limits_file(tmp_path, '[[spec]]\nname = "read_delay"\nmin = 1500\nunit = "ps"\ncorners = ["ss"]\n')
    with pytest.raises(CharacteriseError, match=f"{re.escape(str(path))}, row read_delay: no max"):
        readpath.limit(SS, tmp_path)


def test_a_garbled_limits_file_fails(tmp_path):
    path = limits_file(tmp_path, '[[spec]]\nname = "read_delay"\nmax = 1500 ps\n')
    with pytest.raises(CharacteriseError, match=f"cannot read the limits file {re.escape(str(path))}"):
        readpath.limit(SS, tmp_path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match=f"cannot read the limits file {re.escape(str(tmp_path / spec.LIMITS))}"):
        readpath.limit(SS, tmp_path)


def test_the_worse_delay_is_picked_in_either_order():
    slow, fast = result(1.4e-9), result(1.2e-9)
    assert readpath.worst([slow, fast]) is slow
    assert readpath.worst([fast, slow]) is slow


def test_each_stage_takes_its_own_time():
    measured = {(found.edge, found.data): found for found in readpath.results(plausible(SS.vdd), SS.vdd)}
    assert sorted(measured) == sorted(STAGES)
    for (tag, edge), data in READS.items():
        found = measured[edge, data]
        expected = spans(tag, edge)
        assert [cell for cell, _ in found.stages] == [CELLS[stage] for stage in STAGES[edge, data]]
        assert [seconds for _, seconds in found.stages] == pytest.approx(expected, abs=1e-15)
        assert found.delay == pytest.approx(sum(expected), abs=1e-15)
        assert found.slew == pytest.approx(slew(tag, edge), abs=1e-15)


@pytest.mark.parametrize("edge", ["up", "down"])
@pytest.mark.parametrize("end, offset, passed", [("start", -1e-13, False), ("start", 1e-13, True),
                                                 ("stop", -1e-13, True), ("stop", 1e-13, False)])
def test_a_crossing_outside_its_window_raises(edge, end, offset, passed):
    event, start, stop = readpath.window(edge)
    assert start < event < stop
    values = plausible(SS.vdd)
    last = len(STAGES[edge, READS["d1", edge]]) - 1
    values[f"d1_{edge}_{0 if end == 'start' else last}"] = (start if end == "start" else stop) + offset
    if passed:
        assert len(readpath.results(values, SS.vdd)) == len(READS)
    else:
        with pytest.raises(CharacteriseError, match=f"d1_{edge}, a crossing lies outside its window"):
            readpath.results(values, SS.vdd)


@pytest.mark.parametrize("change", ["missing", "failed", "late", "unsettled"])
def test_a_bad_measure_raises(change):
    values = plausible(SS.vdd)
    if change == "missing":
        del values["d0_down_2"]
    elif change == "failed":
        values["d1_up_low"] = None
    elif change == "late":
        values["d1_up_0"] = readpath.EDGES["down"]
    else:
        values["d0_up_final"] = SS.vdd / 2
    with pytest.raises(CharacteriseError):
        readpath.results(values, SS.vdd)


def test_a_garbled_measure_raises():
    names = re.findall(r"(?m)^meas tran (\w+)", readpath.write(SS, ROOT))
    text = "\n".join(f"{name} = 1e-09" for name in names).replace(f"{names[3]} = 1e-09", f"{names[3]} = 1.0e-9e")
    with pytest.raises(CharacteriseError, match=f"cannot read {names[3]}"):
        ngspice.parse(text, names)


def test_missing_ngspice_stops_with_a_message(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/rf16x8.limits.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["readpath", "--corner", "ss"])
    with pytest.raises(SystemExit, match="ngspice is not on PATH"):
        readpath.main()


def test_ss_run(ngspice, tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    measured = {(found.edge, found.data): found for found in readpath.estimate(SS, tmp_path)}
    assert sorted(measured) == sorted(STAGES)
    log = (tmp_path / "build" / "estimates" / "readpath" / "ss" / "readpath.log").read_text()

    for (tag, edge), data in READS.items():
        found, stages = measured[edge, data], STAGES[edge, data]
        for stage, (cell, seconds) in zip(stages, found.stages, strict=True):
            low, high = SS_STAGES[stage]
            assert cell == CELLS[stage]
            assert low * 1e-12 < seconds < high * 1e-12, f"{tag}_{edge} {stage}"
        # the bitline is the slowest stage of every read
        assert max(found.stages, key=lambda stage: stage[1])[0] == "nb_readdrv_1"
        last = float(re.search(rf"(?m)^{tag}_{edge}_{len(stages) - 1}\s*=\s*(\S+)", log)[1])
        assert found.delay == pytest.approx(last - EVENTS[edge], abs=1e-15)
        assert 0.5e-9 < found.slew < 1.5e-9

    # the read after the address complement whose bitline rises through the driver's pmos is the slowest
    assert readpath.worst(list(measured.values())) is measured["down", 0]
    # the complement adds a stage to the falling address edge only
    assert measured["down", 1].delay > measured["up", 1].delay
    assert measured["down", 0].delay > measured["up", 0].delay
