import os
import re
import resource
import subprocess
from pathlib import Path

import pytest

from conftest import needed
from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Worker, header
from numberbank.rf import block, cost

ROOT = Path(__file__).parent.parent


def test_the_reads_include_the_nearest_and_farthest_word_and_move_every_address_bit():
    sequence = cost.SEQUENCE
    words = [word for _, word in sequence.reads]
    assert 0 in words and 15 in words
    moved = [sequence.previous(k) ^ word for k, (_, word) in enumerate(sequence.reads)]
    assert 0b1111 in moved and moved.count(0b1111) == 3
    for k, (time, word) in enumerate(sequence.reads):
        assert sequence.stored(time)[word] ^ sequence.stored(time)[sequence.previous(k)] == 0xFF


def test_the_writes_invert_their_words_and_the_idle_window_lies_between_edges():
    sequence = cost.SEQUENCE
    for time, word, data in sequence.writes:
        assert sequence.stored(time)[word] ^ data == 0xFF
    start, end = sequence.idle
    edges = [time for time, _, _ in sequence.writes] + [time for time, _ in sequence.reads]
    assert start >= sequence.writes[-1][0] + block.INPUTS_AFTER + 0.5
    assert all(end <= edge - block.OPENS or start >= edge + 1.0 for edge in edges)


ELAPSED = "Total elapsed time (seconds) = 10.0 \n"


@pytest.mark.parametrize("log, says", [
    (ELAPSED + "Total analysis time = 3\n", "0 lines 'Transient analysis time'"),
    (ELAPSED + "Transient analysis time = 2\nTransient analysis time = 3\n", "2 lines 'Transient analysis time'"),
    (ELAPSED + "Transient analysis time = soon\n", "cannot read 'Transient analysis time'"),
    ("Transient analysis time = 8\n", "0 lines 'Total elapsed"),
    (ELAPSED + "Transient analysis time = 10.001\n", "a transient of 10.001 s in a run of 10 s"),
    (ELAPSED + "Transient analysis time = 0\n", "a transient of 0 s"),
])
def test_a_missing_or_garbled_analysis_time_fails(log, says):
    with pytest.raises(CharacteriseError, match=re.escape(says)):
        cost.transient_share(log)


def test_the_transient_share_is_of_the_elapsed_time():
    assert cost.transient_share(ELAPSED + "Total analysis time = 9\nTransient analysis time = 8.5\n") == pytest.approx(0.85)
    assert cost.transient_share(ELAPSED + "Transient analysis time = 10.0\n") == 1.0


def test_ngspices_analysis_time_is_wall_clock_time(tmp_path):
    """A run that shares its core with a busy loop reports about twice its CPU time as transient time."""
    needed("ngspice", "taskset")
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc ladder\nv1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 in n1 1k\nc1 n1 0 1p\n.control\nset num_threads=1\n"
                    "tran 1p 2u\nrusage all\nquit\n.endc\n.end\n")
    core = str(max(os.sched_getaffinity(0)))
    busy = subprocess.Popen(["taskset", "-c", core, "sh", "-c", "while :; do :; done"])
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = subprocess.run(["taskset", "-c", core, "ngspice", "-b", str(deck)], capture_output=True, text=True,
                             cwd=tmp_path, timeout=600).stdout
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    finally:
        busy.kill()
        busy.wait()
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    assert cost.logged_time(log, "Transient analysis time") > 1.5 * cpu


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        cost.simulate("ss", cost.SEQUENCE, tmp_path / "run", root=tmp_path)


def test_the_printout_gives_every_read_its_split_and_the_energies():
    read = {"word": 0, "from": 15, "delay_ps": 1862.4, "bit": 2, "floating_ps": [471.0, -20.4, 300.0],
            "rising": [True, True, False], "split_ps": {"raddr_rb": 518, "rb_r": 244, "r_bitline": 617, "bitline_rdata": 483}}
    sequence = {"tight": False, "simulated_ns": 20.0, "cpu_s": 95.1, "per_ns": 3.91, "fixed_s": 17.0, "reads": [read],
                "net_fj": {"write0": 741.0, "read0": 705.8}, "leakage_uw": 0.5}
    text = cost.printed("ss", {"sequence": sequence, "slot": {"read": 0, "cpu_s": 61.0, "simulated_ns": 3.2}, "read_ps": 1866.0})
    assert "read 0 of word 0 from 15: 1862 ps (RDATA[2], bitline falling; raddr_rb 518, rb_r 244, r_bitline 617, bitline_rdata 483; no driver -20 to 471)" in text
    assert "write0 741.0, read0 705.8; leakage 0.500 uW" in text and "signoff's options: 1866 ps" in text


def agreeing(**changes):
    return {"read_delay": (1500e-12, 1500e-12), "read_energy": (700e-15, 700e-15), "write_energy": (400e-15, 400e-15)} | changes


@pytest.mark.parametrize("delays, passes", [((1500e-12, 1502e-12), True), ((1500e-12, 1502.1e-12), False),
                                            ((1502.1e-12, 1500e-12), False), ((1502e-12, 1500e-12), True)])
def test_the_delay_bound_of_the_comparison(delays, passes):
    assert (cost.disagreements(agreeing(read_delay=delays)) == []) == passes


@pytest.mark.parametrize("name", ["read_energy", "write_energy"])
@pytest.mark.parametrize("energies, passes", [((100.5e-15, 100e-15), True), ((100.51e-15, 100e-15), False),
                                              ((99.49e-15, 100e-15), False), ((99.5e-15, 100e-15), True)])
def test_the_energy_bound_of_the_comparison(name, energies, passes):
    found = cost.disagreements(agreeing(**{name: energies}))
    assert (found == []) == passes
    assert passes or found[0].startswith(name.replace("_", " "))


# zero-bias junction capacitance of the kit's lv devices: bottom (F/m2), field-edge and gate-edge sidewall (F/m)
JUNCTION = {"sg13_lv_nmos": (0.976e-3, 2.53e-11, 3.0e-11), "sg13_lv_pmos": (0.863e-3, 3.19e-11, 2.75e-11)}
OXIDE = 1e-2
DEVICE = re.compile(r"^X\S* (\S+) (\S+) (\S+) \S+ (sg13_lv_[np]mos) (.*)$")


def size(text, key):
    number = re.search(rf"\b{key}=([\d.e+-]+)([pfu]?)\b", text)
    return float(number[1]) * {"p": 1e-12, "f": 1e-15, "u": 1e-6, "": 1.0}[number[2]]


def bitline_capacitance(netlist, net):
    """Wiring capacitance on net, the drain junctions on it and the gates that it drives, in F."""
    wiring = junction = gate = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and net in fields[1:3]:
            wiring += float(fields[3])
        match = DEVICE.match(line)
        if not match:
            continue
        drain, gate_net, source, model, sizes = match.groups()
        width = size(sizes, "w")
        bottom, field, edge = JUNCTION[model]
        for terminal, side in ((drain, "d"), (source, "s")):
            if terminal == net:
                junction += bottom * size(sizes, f"a{side}") + field * (size(sizes, f"p{side}") - width) + edge * width
        if gate_net == net:
            gate += OXIDE * width * size(sizes, "l")
    return wiring, junction, gate


def pull_down_current(corner, tmp_path):
    """The current that the read driver sinks from Z with A and R at VDD, averaged over Z at VDD and VDD/2, in A."""
    netlist = (ROOT / "build/extracted/nb_readdrv_1.spice").resolve()
    lines = ["* read driver pull-down", header(corner), f".include {netlist}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
             f"va a 0 {corner.vdd:g}", f"vr r 0 {corner.vdd:g}", "vrb rb 0 0", f"vz z 0 {corner.vdd:g}",
             "x1 a r rb z vdd vss nb_readdrv_1", ".control", "op", "let full = i(vz)", "print full",
             f"alter vz dc = {corner.vdd / 2:g}", "op", "let half = i(vz)", "print half", ".endc", ".end", ""]
    values = Worker(tmp_path).run("pull_down", "\n".join(lines))
    return -(values["full"] + values["half"]) / 2


# The hand figure takes R as a step at its 50 % point, so the simulated stage is longer by part of R's edge.
# The band is narrow enough that the simulated figure halved or doubled falls outside it.
HAND_BAND = (0.75, 1.75)


def inside(ratio):
    return HAND_BAND[0] <= ratio <= HAND_BAND[1]


# the read from 15 to 0, the slowest of the sequence at ss, alone from .ic
SLOWEST = 0


def test_the_r_to_bitline_stage_at_ss_agrees_with_the_hand_calculation(tmp_path):
    needed("ngspice")
    corner = CORNERS["ss"]
    read = cost.simulate("ss", cost.SEQUENCE.read_slot(SLOWEST, cost.LEAD), tmp_path / "slot", root=ROOT).reads[0]
    bit = max((bit for bit, rising in enumerate(read.rising) if not rising), key=lambda bit: read.bitlines[bit])
    stage = read.bitlines[bit] - read.r
    capacitance = sum(bitline_capacitance(ROOT / cost.NETLIST.format(name="rf16x8"), f"bl{bit}"))
    hand = capacitance * corner.vdd / 2 / pull_down_current(corner, tmp_path)
    print(f"bl{bit}: {capacitance * 1e15:.1f} fF, hand {hand * 1e12:.0f} ps, simulated {stage * 1e12:.0f} ps")
    assert inside(stage / hand)
    assert not inside(stage / 2 / hand) and not inside(stage * 2 / hand)


@pytest.mark.parametrize("ratio, passes", [(0.749, False), (0.75, True), (1.75, True), (1.751, False)])
def test_the_band_of_the_hand_calculation(ratio, passes):
    assert inside(ratio) == passes
