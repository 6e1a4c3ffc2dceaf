import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from numberbank.characterise.deck import LONGEST_STEP, TIME_STEP, Wave, pwl
from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Worker, header, transient_options

NETLIST = "build/extracted/{name}.spice"
RUNS = "build/rf_cost/{corner}"
SLEW = 80e-12
LOAD = 5e-15

# one write of DATA into WORD, a read of another word and the read back of WORD, in ns
WORD, OTHER, DATA = 5, 10, 0xA5
CLK_RISE, CLK_FALL, HOLD_END = 1.0, 3.0, 4.0
READ_AWAY, READ_BACK, END = 4.5, 6.5, 9.0


@dataclass
class Result:
    corner: str
    simulated_ns: float
    cpu_s: float
    # ngspice's own account of the transient, without loading and the operating point
    transient_s: float
    read: int

    @property
    def per_ns(self):
        return self.cpu_s / self.simulated_ns

    @property
    def transient_per_ns(self):
        return self.transient_s / self.simulated_ns


def ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise CharacteriseError(f"the netlist has no .subckt {name}")
    return match[1].split()


def node(port):
    """A plain node name for a port: WADDR[3] becomes waddr3."""
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", port)
    if not match:
        raise CharacteriseError(f"cannot name a node for the port {port}")
    return (match[1] + (match[2] or "")).lower()


def levels(value, width):
    return [value >> bit & 1 for bit in range(width)]


def waves(bits, address):
    """{node: Wave}; WE, WADDR and DIN hold the write until HOLD_END, RADDR reads WORD, OTHER and WORD again."""
    found = {"clk": Wave(0).toggle(CLK_RISE * 1e-9, SLEW).toggle(CLK_FALL * 1e-9, SLEW),
             "we": Wave(1).toggle(HOLD_END * 1e-9, SLEW)}
    for bit, level in enumerate(levels(WORD, address)):
        found[f"waddr{bit}"] = Wave(level)
    for bit, level in enumerate(levels(DATA, bits)):
        found[f"din{bit}"] = Wave(level)
    for bit, (now, away) in enumerate(zip(levels(WORD, address), levels(OTHER, address))):
        wave = found[f"raddr{bit}"] = Wave(now)
        if now != away:
            wave.toggle(READ_AWAY * 1e-9, SLEW).toggle(READ_BACK * 1e-9, SLEW)
    return found


def deck(corner, netlist, name, bits, address):
    order = ports(netlist.read_text(), name)
    nodes = [node(port) for port in order]
    inputs = waves(bits, address)
    outputs = [f"rdata{bit}" for bit in range(bits)]
    wanted = set(inputs) | set(outputs) | {"vdd", "vss"}
    if set(nodes) != wanted:
        raise CharacteriseError(f"{name} has ports {sorted(set(nodes) ^ wanted)} that the sequence does not drive or read")
    lines = [f"* one write and read of {name} at {corner.name} on the extracted netlist",
             header(corner), f".include {netlist.resolve()}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", f"x1 {' '.join(nodes)} {name}"]
    lines += [f"v{pin} {pin} 0 pwl({pwl(wave.points(corner.vdd))})" for pin, wave in inputs.items()]
    lines += [f"c{pin} {pin} 0 {LOAD:g}" for pin in outputs]
    lines += [transient_options(corner), ".control", "set num_threads=1",
              f"tran {TIME_STEP:.3g} {END * 1e-9:.12g} 0 {LONGEST_STEP:.3g}"]
    lines += [f"meas tran {pin} find v({pin}) at={(END - 0.1) * 1e-9:.12g}" for pin in outputs]
    lines.append("rusage all")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def word(values, vdd, bits):
    """The word read at the end; a bit between 10 and 90 % of VDD fails."""
    found = 0
    for bit in range(bits):
        volts = values[f"rdata{bit}"]
        if 0.1 * vdd < volts < 0.9 * vdd:
            raise CharacteriseError(f"RDATA[{bit}] is at {volts:.3f} V at the end, neither level")
        found |= (volts >= 0.9 * vdd) << bit
    return found


def analysis_time(log):
    found = re.findall(r"(?m)^Transient analysis time = (\S+)", log)
    if len(found) != 1:
        raise CharacteriseError(f"ngspice printed {len(found)} transient analysis times, not one")
    try:
        return float(found[0])
    except ValueError:
        raise CharacteriseError(f"cannot read the transient analysis time {found[0]!r}") from None


def run(corner_name, name="rf16x8", bits=8, address=4, root=Path(".")):
    corner = CORNERS[corner_name]
    netlist = root / NETLIST.format(name=name)
    if not netlist.exists():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    worker = Worker(root / RUNS.format(corner=corner_name))
    text = deck(corner, netlist, name, bits, address)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = worker.run(f"{name}_write_read", text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log = (worker.folder / f"{name}_write_read.log").read_text()
    result = Result(corner_name, END, cpu, analysis_time(log), word(values, corner.vdd, bits))
    if result.read != DATA:
        raise CharacteriseError(f"read {result.read:#04x} from word {WORD} after writing {DATA:#04x}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numberbank.rf.cost",
                                     description="CPU time of one write and read on the extracted register file")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    args = parser.parse_args(argv)
    try:
        result = run(args.corner)
    except CharacteriseError as error:
        print(f"numberbank.rf.cost: {error}", file=sys.stderr)
        return 1
    print(f"rf16x8 {result.corner}: {result.simulated_ns:g} ns simulated in {result.cpu_s:.1f} CPU s, "
          f"{result.per_ns:.2f} CPU s per ns ({result.transient_per_ns:.2f} in the transient alone); "
          f"word {WORD} read back {result.read:#04x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
