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
WAVEFORMS = "rdata.txt"
SLEW = 80e-12
LOAD = 5e-15

# two words written with complementary data, then read one after the other, so that every RDATA bit
# switches at each read; (time, word, data) of the writes and (time, word) of the reads, in ns
WRITES = [(1.0, 10, 0x5A), (4.0, 5, 0xA5)]
READS = [(7.0, 5), (10.0, 10)]
CLK_HIGH, INPUTS_AFTER, END = 1.5, 2.0, 13.0


@dataclass
class Result:
    corner: str
    simulated_ns: float
    cpu_s: float
    # ngspice's own account of the transient, without loading and the operating point
    transient_s: float
    read_ps: float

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


def stored():
    return {word: data for _, word, data in WRITES}


def waves(bits, address):
    """{node: Wave}; the inputs of each write move INPUTS_AFTER ns after its CLK edge, RADDR moves at each read."""
    found = {"clk": Wave(0), "we": Wave(1)}
    found |= {f"waddr{bit}": Wave(level) for bit, level in enumerate(levels(WRITES[0][1], address))}
    found |= {f"din{bit}": Wave(level) for bit, level in enumerate(levels(WRITES[0][2], bits))}
    found |= {f"raddr{bit}": Wave(level) for bit, level in enumerate(levels(WRITES[0][1], address))}
    for k, (time, word, data) in enumerate(WRITES):
        found["clk"].toggle(time * 1e-9, SLEW).toggle((time + CLK_HIGH) * 1e-9, SLEW)
        after = (time + INPUTS_AFTER) * 1e-9
        if k + 1 < len(WRITES):
            _, word_next, data_next = WRITES[k + 1]
            for name, old, new, width in (("waddr", word, word_next, address), ("din", data, data_next, bits)):
                for bit, (a, b) in enumerate(zip(levels(old, width), levels(new, width))):
                    if a != b:
                        found[f"{name}{bit}"].toggle(after, SLEW)
        else:
            found["we"].toggle(after, SLEW)
    now = WRITES[0][1]
    for time, word in READS:
        for bit, (a, b) in enumerate(zip(levels(now, address), levels(word, address))):
            if a != b:
                found[f"raddr{bit}"].toggle(time * 1e-9, SLEW)
        now = word
    return found


def sampled(k):
    """The time of read k's levels, in ns: 0.1 ns before the next read or the end."""
    return (READS[k + 1][0] if k + 1 < len(READS) else END) - 0.1


def read_measures(bits):
    """Every RDATA bit's level at each read's sampling time, and the RDATA waveforms for their last crossings."""
    lines = [f"meas tran level{k}_{bit} find v(rdata{bit}) at={sampled(k) * 1e-9:.12g}"
             for k in range(len(READS)) for bit in range(bits)]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {WAVEFORMS} {' '.join(f'v(rdata{bit})' for bit in range(bits))}"]
    return lines


def waveforms(path, bits):
    """{bit: (times, volts)} from the wrdata table of the RDATA bits."""
    if not Path(path).is_file():
        raise CharacteriseError(f"no RDATA waveforms {path}")
    lines = Path(path).read_text().splitlines()
    wanted = ["time"] + [f"v(rdata{bit})" for bit in range(bits)]
    if not lines or lines[0].split() != wanted:
        raise CharacteriseError(f"{path} does not start with the columns {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise CharacteriseError(f"{path}, line {number} has {len(fields)} columns, not {len(wanted)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path}, line {number} holds a value that is no number") from None
    if len(rows) < 2 or any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise CharacteriseError(f"{path} holds no rising time scale")
    times = [row[0] for row in rows]
    return {bit: (times, [row[bit + 1] for row in rows]) for bit in range(bits)}


def last_crossing(times, volts, level, start, until):
    """The time of the last crossing of level between start and until, interpolated, or None."""
    found = None
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if t1 <= start or t0 >= until or (v0 - level) * (v1 - level) > 0 or v0 == v1:
            continue
        time = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if start < time < until:
            found = time
    return found


def crossings(table, vdd, bits):
    """{read<k>_<bit>: time} of every bit's last 50 % crossing between its read's RADDR edge and sampling time."""
    return {f"read{k}_{bit}": last_crossing(*table[bit], vdd / 2, time * 1e-9, sampled(k) * 1e-9)
            for k, (time, _) in enumerate(READS) for bit in range(bits)}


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
    lines += read_measures(bits)
    lines.append("rusage all")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def word(values, vdd, bits, k):
    """The word of read k, from its levels just before the next read; a bit between 10 and 90 % of VDD fails."""
    found = 0
    for bit in range(bits):
        volts = values[f"level{k}_{bit}"]
        if 0.1 * vdd < volts < 0.9 * vdd:
            raise CharacteriseError(f"RDATA[{bit}] of read {k} is at {volts:.3f} V, neither level")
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
    (worker.folder / WAVEFORMS).unlink(missing_ok=True)
    values = worker.run(f"{name}_write_read", text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log = (worker.folder / f"{name}_write_read.log").read_text()
    values |= crossings(waveforms(worker.folder / WAVEFORMS, bits), corner.vdd, bits)
    return Result(corner_name, END, cpu, analysis_time(log), read_delay(values, corner.vdd, bits))


def read_delay(values, vdd, bits):
    """The slowest RDATA bit over the reads by its last 50 % crossing, in ps; each read must give the word written,
    with every bit switched."""
    worst = 0.0
    for k, (time, word_read) in enumerate(READS):
        found, wanted = word(values, vdd, bits, k), stored()[word_read]
        if found != wanted:
            raise CharacteriseError(f"read {k} of word {word_read} gave {found:#04x}, not {wanted:#04x}")
        for bit in range(bits):
            crossing = values[f"read{k}_{bit}"]
            if crossing is None or not time * 1e-9 < crossing < sampled(k) * 1e-9:
                raise CharacteriseError(f"RDATA[{bit}] did not switch within read {k}")
            worst = max(worst, (crossing - time * 1e-9) * 1e12)
    return worst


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
          f"every read as written, slowest RDATA bit {result.read_ps:.0f} ps after RADDR")
    return 0


if __name__ == "__main__":
    sys.exit(main())
