import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from numberbank.characterise import combinational, deck, liberty, measure, ngspice, pool, tristate
from numberbank.characterise.deck import Run, Timeline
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



def passive_entry(name, pin, kind, slew):
    group = next(group for group in cell(name).all("pin") if group.names[0] == pin).all("internal_power")[0]
    table = group.all(kind)[0]
    slews = np.array(table.get("index_1")[0].split(","), float)
    return float(np.array(", ".join(table.get("values")).split(","), float)[np.flatnonzero(np.isclose(slews, slew))[0]])


def latch_energies(worker, name, timeline, edges, initial=""):
    """Supply energy of each edge of a latch sequence at tt with 0.5 fF on Q, after .ic lines in initial."""
    run = Run(timeline.waves, {"Q": 0.5e-15}, timeline.end)
    for k in edges:
        run.measures += deck.supply_measures(f"e{k}", *timeline.window(k)[1:])
    text = deck.transient_deck(name, ngspice.CORNERS["tt"], EXTRACTED / "nb_bitlatch_1.spice", "nb_bitlatch_1", [run])
    values = worker.run(name, text.replace(".control", f"{initial}\n.control", 1))
    return [measure.energy(values, f"e{k}", *timeline.window(k)[1:], VDD) for k in edges]


# the inner node that floats at the start of each sequence, for (pin, stored level)
FLOATING = {("D", 0): "nd", ("D", 1): "pd", ("P", 0): "nf", ("P", 1): "pf"}


def test_latch_input_energies_do_not_hang_on_the_inner_state_they_start_from(tmp_path):
    """D toggling while the latch holds, and P with PB while D equals Q, each started with its floating inner node
    at either rail. The first toggles differ by 0.11 to 0.27 fJ; the edges of the second, which the Liberty tables give,
    differ by at most 7.4 aJ and their means lie within 3.7 aJ of the tables (run of 2026-12-19 at tt, slew 10 ps, 0.5 fF)."""
    worker = ngspice.Worker(tmp_path)
    energies = {}
    for (pin, stored), inner in FLOATING.items():
        for level in (0, 1):
            if pin == "D":
                timeline, pins = Timeline({"D": stored, "P": 0, "PB": 1}), ["D"]
            else:
                timeline, pins = Timeline({"D": stored, "P": 1, "PB": 0}), ["P", "PB"]
            edges = [timeline.step(pins, 0.01e-9) for _ in range(4)]
            initial = f".ic v(xdut.x)={(1 - stored) * VDD} v(q)={stored * VDD} v(xdut.{inner})={level * VDD}"
            energies[pin, stored, level] = latch_energies(worker, f"{pin}{stored}{level}", timeline, edges, initial)

    for pin in ("D", "P"):
        for stored in (0, 1):
            first = [sum(energies[pin, stored, level][:2]) for level in (0, 1)]
            second = [energies[pin, stored, level][2:] for level in (0, 1)]
            assert abs(first[0] - first[1]) > 0.05e-15, (pin, stored, first)
            assert np.allclose(second[0], second[1], rtol=0, atol=0.01e-15), (pin, stored, second)
        # the tables hold the mean over both stored levels; D's sequence starts with a rise where 0 is stored, P's with a fall
        for level in (0, 1):
            for kind, rising in (("rise_power", True), ("fall_power", False)):
                found = np.mean([energies[pin, stored, level][2 if rising == (pin == "D" and stored == 0) else 3] for stored in (0, 1)])
                stated = passive_entry("nb_bitlatch_1", pin, kind, 0.01) * 1e-12
                assert found == pytest.approx(stated, abs=0.01e-15), (pin, kind, level)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the first D edge after the latch closes discharges the input stage's "
                                       "inner node that the open phase charged, which no table holds")
def test_latch_d_energy_holds_for_the_first_edge_after_the_latch_closes(tmp_path):
    """The latch closes on D equal to what it stores, and D then moves away: rise where 0 is stored, fall where 1 is."""
    worker = ngspice.Worker(tmp_path)
    found = 0.0
    for stored in (0, 1):
        timeline = Timeline({"D": stored, "P": 1, "PB": 0})
        timeline.step(["P", "PB"], 0.05e-9)
        edge = timeline.step(["D"], 0.01e-9)
        found += latch_energies(worker, f"close{stored}", timeline, [edge])[0]
    stated = sum(passive_entry("nb_bitlatch_1", "D", kind, 0.01) for kind in ("rise_power", "fall_power")) * 1e-12
    assert stated / 1.35 < found < stated * 1.35, (found, stated)


# read driver

def pin_group(name, pin):
    return next(group for group in cell(name).all("pin") if group.names[0] == pin)


def passive_value(group, kind, slew):
    table = group.all(kind)[0]
    slews = np.array(table.get("index_1")[0].split(","), float)
    return np.array(table.get("values")[0].split(","), float)[np.flatnonzero(np.isclose(slews, slew))[0]]


def test_read_driver_release_against_a_static_sweep(tmp_path):
    """At the slowest slew the driver lets go where a DC sweep of the enable pair puts the current at a tenth,
    reached on the straight ramp; earlier than the ramp's middle counts as zero. The sweep leaves out the current
    that the moving gates couple into the output, which delays the transient's crossing by a few ps."""
    slew = 0.5
    text, _ = simulate(tmp_path, "readdrv_release.sp", netlist=EXTRACTED / "nb_readdrv_1.spice")
    level = {name: float(value) for name, value in re.findall(r"(?m)^(let_go_\w+)\s+=\s+(\S+)", text)}
    ramp = slew / 0.6
    expected = {"cell_rise": max((0.5 * VDD - level["let_go_low"]) / VDD * ramp, 0.0),
                "cell_fall": max((level["let_go_high"] - 0.5 * VDD) / VDD * ramp, 0.0)}
    arc = next(timing for timing in pin_group("nb_readdrv_1", "Z").all("timing") if timing.get("timing_type") == "three_state_disable")
    for kind, value in expected.items():
        assert entry(arc, kind, slew, 0.002) == pytest.approx(value, abs=0.001, rel=0.3)
    assert expected["cell_fall"] > 0.004 > expected["cell_rise"]


def test_read_driver_energies_add_up_to_a_whole_round(tmp_path):
    """Over one round of the enabling sequence the supply gives what the Liberty entries of its edges add up to,
    with the load's CV2 for the one rise of Z."""
    slew, load = 0.04, 0.004
    driver = tristate.TRISTATES["nb_readdrv_1"]
    timeline, windows = tristate.enabling(driver, slew * 1e-9, combinational.settle(load * 1e-12))
    start, end = windows["release_high"][1], windows["enable_rise"][2]
    run = Run(timeline.waves, {"Z": load * 1e-12}, timeline.end,
              [deck.charge("round", "VDD", start, end)])
    worker = ngspice.Worker(tmp_path)
    supplied = -worker.run("round", deck.transient_deck("round", ngspice.CORNERS["tt"], EXTRACTED / "nb_readdrv_1.spice",
                                                       "nb_readdrv_1", [run]))["round"] * VDD
    enable = next(group for group in pin_group("nb_readdrv_1", "Z").all("internal_power") if group.get("related_pin") == "R")
    passive_r = pin_group("nb_readdrv_1", "R").all("internal_power")[0]
    passive_a = pin_group("nb_readdrv_1", "A").all("internal_power")[0]
    stated = (4 * passive_value(passive_r, "rise_power", slew) + 4 * passive_value(passive_r, "fall_power", slew)
              + entry(enable, "rise_power", slew, load) + entry(enable, "fall_power", slew, load)
              + passive_value(passive_a, "rise_power", slew) + passive_value(passive_a, "fall_power", slew)) * 1e-12
    assert stated + load * 1e-12 * VDD ** 2 == pytest.approx(supplied, rel=0.03)


# an enabling edge after a drive may be this much slower than the table's
AFTER_DRIVE = 0.2


def enabling_after_a_drive(worker, slew, load):
    """Delays of Z from R's 50 % crossing on the last round of the characteriser's enabling sequence at tt.
    Before each enabling edge the driver has driven Z to the other rail and A has moved while it was off."""
    driver = tristate.TRISTATES["nb_readdrv_1"]
    corner = ngspice.CORNERS["tt"]
    timeline, windows = tristate.enabling(driver, slew, combinational.settle(load))
    run = Run(timeline.waves, {driver.output: load}, timeline.end)
    for edge in ("rise", "fall"):
        run.measures += deck.edge_measures(f"after_{edge}", driver.output, edge == "rise", corner.vdd, *windows[f"enable_{edge}"][1:])
    values = worker.run("after_drive", deck.transient_deck("nb_readdrv_1 enabling after a drive", corner,
                                                           EXTRACTED / "nb_readdrv_1.spice", "nb_readdrv_1", [run]))
    return {edge: measure.edge(values, f"after_{edge}", *windows[f"enable_{edge}"], corner.vdd, edge == "rise")[0]
            for edge in ("rise", "fall")}


def test_read_driver_enabling_after_a_drive_is_slower_than_the_table(tmp_path):
    """The table's enabling edges start from the disabled driver's operating point. After a drive the nodes between
    the stacked devices still hold the level of that drive, so each enabling edge is slower, though by less than a fifth."""
    slew, load = 0.15, 0.001
    found = enabling_after_a_drive(ngspice.Worker(tmp_path), slew * 1e-9, load * 1e-12)
    arc = next(timing for timing in pin_group("nb_readdrv_1", "Z").all("timing") if timing.get("timing_type") == "three_state_enable")
    for edge, delay in found.items():
        stated = entry(arc, f"cell_{edge}", slew, load) * 1e-9
        assert stated < delay < (1 + AFTER_DRIVE) * stated, f"{edge}: {delay * 1e12:.1f} ps after a drive, {stated * 1e12:.1f} ps in the table"


# junction capacitance of the kit's sg13_lv devices (cjorbot per m2, cjorsti and cjorgat per m, built-in
# potential and grading of the bottom junction) and gate overlap (lov of an extracted device), from sg13g2_moslv_parm.lib
JUNCTION = {"sg13_lv_nmos": (0.00097636, 2.5279e-11, 3e-11, 0.70829, 0.31309),
            "sg13_lv_pmos": (0.00086306, 3.1915e-11, 2.7474e-11, 0.7686, 0.3618)}
OVERLAP = {"sg13_lv_nmos": 2.9423e-8 - 9e-9, "sg13_lv_pmos": 2.5254e-8 - 8.85e-9}
UNIT = {"u": 1e-6, "p": 1e-12, "f": 1e-15}


def quantity(text):
    return float(text[:-1]) * UNIT[text[-1]] if text[-1] in UNIT else float(text)


def test_read_driver_output_capacitance_against_junctions_overlap_and_wiring():
    """With the driver off, Z carries the drain junctions and gate overlap of the two enable devices and its wiring.
    The junctions are taken at zero bias and at full reverse bias, so the charge over swing lies between the two sums."""
    text = (EXTRACTED / "nb_readdrv_1.spice").read_text()
    low = high = 0.0
    for words in map(str.split, text.splitlines()):
        if not words or not words[0].startswith("X") or "Z" not in (words[1], words[3]):
            continue
        sizes = {key: quantity(value) for key, value in (word.split("=") for word in words[6:] if "=" in word)}
        side = "d" if words[1] == "Z" else "s"
        bottom, sti, gate, built_in, grading = JUNCTION[words[5]]
        junction = bottom * sizes[f"a{side}"] + sti * sizes[f"p{side}"] + gate * sizes["w"]
        overlap = EPSILON_OXIDE / OXIDE[words[5]] * OVERLAP[words[5]] * sizes["w"]
        high += junction + overlap
        low += junction * (1 + VDD / built_in) ** -grading + overlap
    wiring = sum(float(words[3]) for words in map(str.split, text.splitlines()) if words and words[0].startswith("Cw") and "Z" in words[1:3])
    stated = float(pin_group("nb_readdrv_1", "Z").get("capacitance")) * 1e-12
    assert low + wiring < stated < high + wiring
