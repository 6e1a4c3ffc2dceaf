import argparse
import json
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Worker
from numberbank.rf import block
from numberbank.rf.block import Sequence

NETLIST = "build/extracted/{name}.spice"
RUNS = "build/rf_cost/{corner}"
REPORT = "report.json"
# a slot run starts this many ns before its edge, from the operating point
LEAD = 0.2
# the block's options against signoff's: ps of read delay, and a fraction of window energy
AGREE_PS = 2.0
AGREE_ENERGY = 0.005

# Words below 8 hold 0xA5 and the others 0x5A, and the writes invert words 3 and 12. The reads alternate between
# the halves, so that every RDATA bit switches, and three of them move all four address bits.
SEQUENCE = Sequence(table=tuple(0xA5 if word < 8 else 0x5A for word in range(16)), raddr=15, end=20.0,
                    writes=[(1.0, 3, 0x5A), (4.0, 12, 0xA5)], idle=(7.0, 7.9),
                    reads=[(8.0, 0), (11.0, 15), (14.0, 5), (17.0, 10)])


@dataclass
class Outcome:
    corner: str
    tight: bool
    simulated_ns: float
    cpu_s: float
    # the share of cpu_s spent in the transient, without loading the netlist and the operating point
    transient_s: float
    reads: list
    # {window: J} with the leakage left in, and less the leakage where the sequence has an idle window
    energies: dict
    net: dict
    leakage_w: float

    @property
    def fixed_s(self):
        return self.cpu_s - self.transient_s

    @property
    def per_ns(self):
        return self.transient_s / self.simulated_ns

    @property
    def slowest(self):
        return max(range(len(self.reads)), key=lambda k: self.reads[k].delay)


def logged_time(log, label):
    found = re.findall(rf"(?m)^{label} = (\S+)", log)
    if len(found) != 1:
        raise CharacteriseError(f"ngspice printed {len(found)} lines '{label}', not one")
    try:
        return float(found[0])
    except ValueError:
        raise CharacteriseError(f"cannot read '{label}' {found[0]!r}") from None


def transient_share(log):
    """The transient's share of a run's elapsed time, to be applied to the process's CPU time."""
    # ngspice's rusage gives wall-clock times, not CPU times
    transient = logged_time(log, "Transient analysis time")
    elapsed = logged_time(log, r"Total elapsed time \(seconds\)")
    if not 0 < transient <= elapsed:
        raise CharacteriseError(f"a transient of {transient:g} s in a run of {elapsed:g} s")
    return transient / elapsed


def evaluate(values, table, sequence, corner, bits, address):
    block.check_storage(values, sequence.table, corner.vdd, bits, "start")
    block.check_storage(values, sequence.stored(), corner.vdd, bits, "end")
    reads = [block.measure_read(table, sequence, k, corner.vdd, bits) for k in range(len(sequence.reads))]
    inputs = list(sequence.waves(bits, address))
    watts = block.power(table, corner.vdd, inputs)
    windows = sequence.windows()
    energies = {name: block.energy(table["time"], watts, start * 1e-9, end * 1e-9)
                for name, (start, end) in windows.items()}
    net, leakage = block.net_energies(table["time"], watts, windows, sequence.idle) if sequence.idle else ({}, None)
    return reads, energies, net, leakage


def simulate(corner_name, sequence, folder, tight=False, name="rf16x8", bits=8, address=4, root=Path(".")):
    corner = CORNERS[corner_name]
    netlist = root / NETLIST.format(name=name)
    if not netlist.exists():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    worker = Worker(folder)
    text = block.deck(corner, netlist, name, sequence, bits, address, tight)
    (worker.folder / block.WAVES).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = worker.run(name, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log = (worker.folder / f"{name}.log").read_text()
    inputs = list(sequence.waves(bits, address))
    table = block.read_table(worker.folder / block.WAVES, block.columns(inputs, 2 ** address, bits))
    reads, energies, net, leakage = evaluate(values, table, sequence, corner, bits, address)
    return Outcome(corner_name, tight, sequence.end, cpu, cpu * transient_share(log), reads, energies, net, leakage)


def described(outcome):
    found = {key: getattr(outcome, key) for key in ("corner", "tight", "simulated_ns", "cpu_s", "transient_s", "fixed_s", "per_ns")}
    found["reads"] = [{"word": read.word, "from": read.previous, "delay_ps": read.delay * 1e12, "bit": read.slowest,
                       "split_ps": {stage: time * 1e12 for stage, time in read.split().items()},
                       "floating_ps": [time * 1e12 for time in read.floating], "r_ps": read.r * 1e12,
                       "bitline_ps": [time * 1e12 for time in read.bitlines], "rdata_ps": [time * 1e12 for time in read.outputs],
                       "rising": read.rising} for read in outcome.reads]
    found["slowest"] = outcome.slowest
    found["energy_fj"] = {window: joules * 1e15 for window, joules in outcome.energies.items()}
    found["net_fj"] = {window: joules * 1e15 for window, joules in outcome.net.items()}
    found["leakage_uw"] = None if outcome.leakage_w is None else outcome.leakage_w * 1e6
    return found


def report(corner_name, tight, root=Path(".")):
    """The sequence at one corner and, with the block's options, its slowest read again with signoff's."""
    folder = root / RUNS.format(corner=corner_name)
    outcome = simulate(corner_name, SEQUENCE, folder / ("sequence_tight" if tight else "sequence"), tight, root=root)
    found = {"sequence": described(outcome)}
    if not tight:
        slot = SEQUENCE.read_slot(outcome.slowest, LEAD)
        found["slot"] = described(simulate(corner_name, slot, folder / "slot_tight", True, root=root))
        found["slot"]["read"] = outcome.slowest
        found["read_ps"] = found["slot"]["reads"][0]["delay_ps"]
    (folder / ("report_tight.json" if tight else REPORT)).write_text(json.dumps(found, indent=1) + "\n")
    return found


def disagreements(found):
    wrong = []
    loose, tight = found["read_delay"]
    if round(abs(loose - tight) * 1e12, 6) > AGREE_PS:
        wrong.append(f"read delay {loose * 1e12:.1f} ps with the block's options, {tight * 1e12:.1f} ps with signoff's")
    for name in ("read_energy", "write_energy"):
        loose, tight = found[name]
        if round(abs(loose - tight), 21) > AGREE_ENERGY * abs(tight):
            wrong.append(f"{name.replace('_', ' ')} {loose * 1e15:.2f} fJ with the block's options, {tight * 1e15:.2f} fJ with signoff's")
    return wrong


def printed(corner, found):
    sequence = found["sequence"]
    lines = [f"rf16x8 {corner}, {'signoff' if sequence['tight'] else 'block'} options: {sequence['simulated_ns']:g} ns in "
             f"{sequence['cpu_s']:.1f} CPU s, {sequence['per_ns']:.2f} CPU s per ns of transient, "
             f"{sequence['fixed_s']:.1f} s fixed"]
    for k, read in enumerate(sequence["reads"]):
        split = ", ".join(f"{stage} {time:.0f}" for stage, time in read["split_ps"].items())
        lines.append(f"  read {k} of word {read['word']} from {read['from']}: {read['delay_ps']:.0f} ps (RDATA[{read['bit']}], bitline "
                     f"{'rising' if read['rising'][read['bit']] else 'falling'}; {split}; no driver "
                     f"{min(read['floating_ps']):.0f} to {max(read['floating_ps']):.0f})")
    lines.append("  window energy less leakage (fJ): " + ", ".join(f"{window} {value:.1f}" for window, value in sequence["net_fj"].items())
                 + f"; leakage {sequence['leakage_uw']:.3f} uW")
    if "slot" in found:
        slot = found["slot"]
        lines.append(f"  read {slot['read']} again from .ic with signoff's options: {found['read_ps']:.0f} ps, "
                     f"{slot['cpu_s']:.1f} CPU s for {slot['simulated_ns']:g} ns")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numberbank.rf.cost",
                                     description="writes, reads and their energy on the extracted register file")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--tight", action="store_true", help="the sequence with signoff's transient options")
    args = parser.parse_args(argv)
    try:
        found = report(args.corner, args.tight)
    except CharacteriseError as error:
        print(f"numberbank.rf.cost: {error}", file=sys.stderr)
        return 1
    print(printed(args.corner, found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
