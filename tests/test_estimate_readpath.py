import re
import shutil
from pathlib import Path

import pytest

from numberbank.characterise import ngspice
from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.estimates import readpath

ROOT = Path(__file__).parent.parent
SS = CORNERS["ss"]


def result(delay):
    return readpath.Result("up", 1, delay, [], 0.0)


def plausible(vdd):
    """Measures as a clean run would print them, 100 ps per stage."""
    values = {}
    for tag in readpath.CASES:
        for edge in readpath.EDGES:
            data = readpath.read(tag, edge)
            event, start, stop = readpath.window(edge)
            name = f"{tag}_{edge}"
            count = len(readpath.path(edge, data))
            values |= {f"{name}_{k}": event + 100e-12 * (k + 1) for k in range(count)}
            values |= {f"{name}_low": event + 300e-12, f"{name}_high": event + 700e-12,
                       f"{name}_final": data * vdd, f"{name}_line": (1 - data) * vdd}
    return values


def test_a_delay_just_past_the_limit_fails():
    most = readpath.limit(SS, ROOT)
    assert most == pytest.approx(1500e-12)
    assert readpath.verdict(1500e-12, most) == "PASS"
    assert readpath.verdict(1500.5e-12, most) == "FAIL"
    assert readpath.limit(CORNERS["ff"], ROOT) is None


def test_the_worse_delay_is_picked_in_either_order():
    slow, fast = result(1.4e-9), result(1.2e-9)
    assert readpath.worst([slow, fast]) is slow
    assert readpath.worst([fast, slow]) is slow


def test_stages_add_up_to_the_delay():
    for found in readpath.results(plausible(SS.vdd), SS.vdd):
        assert sum(seconds for _, seconds in found.stages) == pytest.approx(found.delay)
        assert found.slew == pytest.approx(400e-12)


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
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["readpath", "--corner", "ss"])
    with pytest.raises(SystemExit, match="ngspice is not on PATH"):
        readpath.main()


def test_ss_run(ngspice, tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    measured = readpath.estimate(SS, tmp_path)
    assert sorted((found.edge, found.data) for found in measured) == [("down", 0), ("down", 1), ("up", 0), ("up", 1)]
    for found in measured:
        assert 0.3e-9 < found.delay < 5e-9
        assert all(seconds > 0 for _, seconds in found.stages)
        assert sum(seconds for _, seconds in found.stages) == pytest.approx(found.delay)
        assert 0 < found.slew < 3e-9
    assert (tmp_path / "build" / "estimates" / "readpath" / "ss" / "readpath.log").is_file()
