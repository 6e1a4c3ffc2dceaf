import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from numberbank.characterise import liberty, ngspice, pool
from numberbank.characterise.ngspice import CharacteriseError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
LIBRARY = ROOT / "lib" / "nb_cells_tt.lib"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
EPSILON_OXIDE = 3.9 * 8.854e-12
# electrical oxide thickness (toxo) of the kit's sg13_lv devices, from sg13g2_moslv_parm.lib
OXIDE = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
SIZE = re.compile(r"\b([wl])=([\d.]+)u\b")

pytestmark = pytest.mark.usefixtures("ngspice")


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def simulate(folder, case, **fields):
    """Run a deck of tests/cases/characterise on its own, with the kit's start-up file beside it."""
    shutil.copy(kit() / ".spiceinit", folder)
    waves = folder / "waves.txt"
    (folder / "deck.sp").write_text((CASES / case).read_text().format(models=kit() / "models", output=waves, **fields))
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"} | {"PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout, waves


def crossing(time, volts, level, rising):
    """The first time that volts passes level in the given direction, between samples."""
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))[0]
    return float(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def cell(name):
    return next(group for group in liberty.read(LIBRARY.read_text()).all("cell") if group.names[0] == name)


def entry(group, kind, slew, load):
    """A table entry, with the grid point given by its index values in ns and pF."""
    table = group.all(kind)[0]
    slews, loads = (np.array(table.get(key)[0].split(","), float) for key in ("index_1", "index_2"))
    rows = np.array([row.split(",") for row in table.get("values")], float)
    return rows[np.flatnonzero(np.isclose(slews, slew))[0], np.flatnonzero(np.isclose(loads, load))[0]]


def timing(name, pin, related):
    output = next(group for group in cell(name).all("pin") if group.names[0] == pin)
    return next(group for group in output.all("timing") if group.get("related_pin") == related)


def test_failed_run_is_refused(tmp_path):
    worker = ngspice.Worker(tmp_path)
    with pytest.raises(CharacteriseError):
        worker.run("missing", f"* missing netlist\n.include {tmp_path / 'absent.spice'}\nxdut a y vdd vss nb_inv_1\n"
                              ".control\nop\nquit\n.endc\n.end\n")


def test_pool_gathers_every_job_and_passes_on_a_failure(tmp_path):
    results = pool.run([(k, lambda worker, k=k: k * k) for k in range(10)], tmp_path / "runs")
    assert results == {k: k * k for k in range(10)}
    assert sorted(folder.name for folder in (tmp_path / "runs").iterdir()) == [f"worker{k}" for k in range(pool.WORKERS)]

    def broken(worker):
        raise CharacteriseError("broken job")

    with pytest.raises(CharacteriseError, match="broken job"):
        pool.run([("first", broken), ("second", lambda worker: 1)], tmp_path / "runs")


def test_inverter_capacitance_against_oxide_and_wiring():
    """Charge over swing lies between 55 % and the whole of the gate oxide plus wiring, since each gate inverts over part of the swing only."""
    text = (EXTRACTED / "nb_inv_1.spice").read_text()
    oxide = 0.0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and words[2] == "A":
            sizes = {key: float(value) * 1e-6 for key, value in SIZE.findall(line)}
            oxide += EPSILON_OXIDE * sizes["w"] * sizes["l"] / OXIDE[words[5]]
    wiring = sum(float(words[3]) for words in map(str.split, text.splitlines()) if words and words[0].startswith("Cw") and "A" in words[1:3])
    pin = next(group for group in cell("nb_inv_1").all("pin") if group.names[0] == "A")
    stated = float(pin.get("capacitance")) * 1e-12
    assert 0.55 * (oxide + wiring) < stated < oxide + wiring


def test_latch_delay_against_a_pulse_source_and_trapezoidal_integration(tmp_path):
    slew, load = 0.04, 0.002
    ramp = slew * 1e-9 / 0.6
    _, waves = simulate(tmp_path, "latch_pulse.sp", netlist=EXTRACTED / "nb_bitlatch_1.spice", ramp=f"{ramp:.6g}", load=f"{load}p")
    time, data, output = np.loadtxt(waves).T
    rise = crossing(time, output, VDD / 2, True) - crossing(time, data, VDD / 2, True)
    fall = crossing(time, output, VDD / 2, False) - crossing(time, data, VDD / 2, False)
    arc = timing("nb_bitlatch_1", "Q", "D")
    assert rise == pytest.approx(entry(arc, "cell_rise", slew, load) * 1e-9, rel=0.02)
    assert fall == pytest.approx(entry(arc, "cell_fall", slew, load) * 1e-9, rel=0.02)


def test_inverter_energy_against_a_whole_cycle(tmp_path):
    """Over a cycle ground returns what the supply gave, so rise and fall energy add up to the supply's less the load's CV2."""
    slew, load = 0.04, 0.004
    _, waves = simulate(tmp_path, "inverter_cycle.sp", netlist=EXTRACTED / "nb_inv_1.spice", ramp=f"{slew * 1e-9 / 0.6:.6g}", load=f"{load}p")
    time, current = np.loadtxt(waves).T
    supplied = -np.trapezoid(current, time) * VDD - load * 1e-12 * VDD ** 2
    output = next(group for group in cell("nb_inv_1").all("pin") if group.names[0] == "Y")
    power = output.all("internal_power")[0]
    stated = (entry(power, "rise_power", slew, load) + entry(power, "fall_power", slew, load)) * 1e-12
    assert stated == pytest.approx(supplied, rel=0.03)


def test_inverter_leakage_against_plain_operating_points(tmp_path):
    text, _ = simulate(tmp_path, "inverter_static.sp", netlist=EXTRACTED / "nb_inv_1.spice")
    current = {name: float(value) for name, value in re.findall(r"(?m)^i\((\w+)\) = (\S+)", text)}
    stated = {group.get("when"): float(group.get("value")) * 1e-12 for group in cell("nb_inv_1").all("leakage_power")}
    assert stated["!A"] == pytest.approx(-VDD * current["vsupply"], rel=0.02)
    assert stated["A"] == pytest.approx(-VDD * (current["vsupplyhigh"] + current["vahigh"]), rel=0.02)
