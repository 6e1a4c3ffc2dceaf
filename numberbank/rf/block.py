import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from numberbank.characterise.deck import LONGEST_STEP, TIME_STEP, Wave, pwl, ramp
from numberbank.characterise.deck import ports as deck_ports
from numberbank.characterise.ngspice import TRANSIENT_OPTIONS, CharacteriseError, header, transient_options

# the extracted block's transient options, looser than signoff's TRANSIENT_OPTIONS
BLOCK_OPTIONS = "noinit klu method=trap reltol=1e-3 chgtol=1e-16 trtol=7"
WAVES = "waves.txt"
SLEW = 80e-12
LOAD = 5e-15
CLK_HIGH = 1.5
INPUTS_AFTER = 2.0
# a measure at the very last time point fails, so runs go on a little past their end
GUARD = 10e-12
# energy windows open this many ns before their edge's 50 % point, so that each holds one whole input ramp and
# ends a little before the next ramp, whose first time point already carries its current
OPENS = (ramp(SLEW) / 2 + GUARD) * 1e9
# a storage node must lie within this fraction of VDD of its level
STORAGE_BAND = 0.1
# a line has settled within this fraction of VDD of a rail
SETTLED = 0.1


def options(corner, tight=False):
    line = transient_options(corner)
    return line if tight else line.replace(TRANSIENT_OPTIONS, BLOCK_OPTIONS)


def levels(value, width):
    return [value >> bit & 1 for bit in range(width)]


def storage(word, bit):
    return f"x1.q{word}_{bit}"


@dataclass
class Sequence:
    """Inputs of one block run, in ns, with its storage set from table by .ic."""

    table: tuple
    raddr: int
    end: float
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    waddr: int = 0
    din: int = 0
    we: int = 0
    idle: tuple = None
    slot: float = 3.0

    def waves(self, bits, address):
        first = self.writes[0] if self.writes else (None, self.waddr, self.din)
        found = {"clk": Wave(0), "we": Wave(1 if self.writes else self.we)}
        found |= {f"waddr{bit}": Wave(level) for bit, level in enumerate(levels(first[1], address))}
        found |= {f"din{bit}": Wave(level) for bit, level in enumerate(levels(first[2], bits))}
        found |= {f"raddr{bit}": Wave(level) for bit, level in enumerate(levels(self.raddr, address))}
        for k, (time, word, data) in enumerate(self.writes):
            found["clk"].toggle(time * 1e-9, SLEW).toggle((time + CLK_HIGH) * 1e-9, SLEW)
            after = (time + INPUTS_AFTER) * 1e-9
            if k + 1 < len(self.writes):
                _, word_next, data_next = self.writes[k + 1]
                for name, old, new, width in (("waddr", word, word_next, address), ("din", data, data_next, bits)):
                    for bit, (a, b) in enumerate(zip(levels(old, width), levels(new, width))):
                        if a != b:
                            found[f"{name}{bit}"].toggle(after, SLEW)
            else:
                found["we"].toggle(after, SLEW)
        now = self.raddr
        for time, word in self.reads:
            for bit, (a, b) in enumerate(zip(levels(now, address), levels(word, address))):
                if a != b:
                    found[f"raddr{bit}"].toggle(time * 1e-9, SLEW)
            now = word
        return found

    def stored(self, time=math.inf):
        table = list(self.table)
        for edge, word, data in self.writes:
            if edge < time:
                table[word] = data
        return tuple(table)

    def previous(self, k):
        return self.reads[k - 1][1] if k else self.raddr

    def sampled(self, k):
        return (self.reads[k + 1][0] if k + 1 < len(self.reads) else self.end) - 0.1

    def windows(self):
        """{name: (start, end)} in ns of each write's and each read's energy window."""
        found = {f"write{k}": time - OPENS for k, (time, _, _) in enumerate(self.writes)}
        found |= {f"read{k}": time - OPENS for k, (time, _) in enumerate(self.reads)}
        found = {name: (start, start + self.slot) for name, start in found.items()}
        for name, (start, end) in found.items():
            if start < 0 or end > self.end:
                raise CharacteriseError(f"the window {name} from {start:.4g} to {end:.4g} ns is not inside the run")
        return found

    def read_slot(self, k, lead):
        """Read k alone, with its RADDR edge lead ns after the start."""
        time, word = self.reads[k]
        last = self.writes[-1] if self.writes and self.writes[-1][0] < time else None
        return Sequence(self.stored(time), self.previous(k), lead + self.slot, reads=[(lead, word)],
                        waddr=last[1] if last else self.waddr, din=last[2] if last else self.din,
                        we=0 if last else self.we, slot=self.slot)

    def write_slot(self, k, lead):
        """Write k alone, with its CLK edge lead ns after the start."""
        time, word, data = self.writes[k]
        before = [read for read in self.reads if read[0] < time]
        return Sequence(self.stored(time), before[-1][1] if before else self.raddr, lead + self.slot,
                        writes=[(lead, word, data)], slot=self.slot)


def node(port):
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", port)
    if not match:
        raise CharacteriseError(f"cannot name a node for the port {port}")
    return (match[1] + (match[2] or "")).lower()


def probes(words, bits):
    return ([f"v(rdata{bit})" for bit in range(bits)] + [f"v(x1.bl{bit})" for bit in range(bits)]
            + [f"v(x1.rb{word})" for word in range(words)] + [f"v(x1.r{word})" for word in range(words)])


def columns(inputs, words, bits, extra=()):
    found = ["i(vvdd)"] + [f"{kind}({prefix}{pin})" for pin in inputs for kind, prefix in (("v", ""), ("i", "v"))]
    return found + probes(words, bits) + list(extra)


def settled_by(inputs, end):
    """A little before the first input moves, in s: the storage has had the run's lead to settle from .ic."""
    moves = [time - ramp(slew) / 2 for wave in inputs.values() for time, slew in wave.edges]
    return min(moves, default=end) - GUARD


def deck(corner, netlist, name, sequence, bits, address, tight=False, extra=(), models=None):
    words = 2 ** address
    order = deck_ports(netlist, name)
    nodes = [node(port) for port in order]
    inputs = sequence.waves(bits, address)
    outputs = [f"rdata{bit}" for bit in range(bits)]
    wanted = set(inputs) | set(outputs) | {"vdd", "vss"}
    if set(nodes) != wanted:
        raise CharacteriseError(f"{name} has ports {sorted(set(nodes) ^ wanted)} that the sequence does not drive or read")
    if len(sequence.table) != words:
        raise CharacteriseError(f"the storage table holds {len(sequence.table)} words, not {words}")
    end = sequence.end * 1e-9
    cells = [(word, bit) for word in range(words) for bit in range(bits)]
    lines = [f"* {name} at {corner.name} on the extracted netlist, storage from .ic",
             models or header(corner), f".include {Path(netlist).resolve()}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", f"x1 {' '.join(nodes)} {name}"]
    lines += [f"v{pin} {pin} 0 pwl({pwl(wave.points(corner.vdd))})" for pin, wave in inputs.items()]
    lines += [f"c{pin} {pin} 0 {LOAD:g}" for pin in outputs]
    lines += [".ic " + " ".join(f"v({storage(word, bit)})={corner.vdd * (sequence.table[word] >> bit & 1):g}"
                                for word, bit in cells[start:start + bits]) for start in range(0, len(cells), bits)]
    lines += [options(corner, tight), ".control", "set num_threads=1",
              "save " + " ".join(columns(inputs, words, bits, extra) + [f"v({storage(word, bit)})" for word, bit in cells]),
              f"tran {TIME_STEP:.3g} {end + GUARD:.12g} 0 {LONGEST_STEP:.3g}"]
    lines += [f"meas tran start_{word}_{bit} find v({storage(word, bit)}) at={settled_by(inputs, end):.12g}" for word, bit in cells]
    lines += [f"meas tran end_{word}_{bit} find v({storage(word, bit)}) at={end:.12g}" for word, bit in cells]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {WAVES} {' '.join(columns(inputs, words, bits, extra))}", "rusage all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def storage_errors(values, table, vdd, bits, when):
    wrong = []
    for word, data in enumerate(table):
        for bit in range(bits):
            level = vdd * (data >> bit & 1)
            volts = values.get(f"{when}_{word}_{bit}")
            if volts is None:
                raise CharacteriseError(f"no value for {when}_{word}_{bit}")
            if abs(volts - level) > STORAGE_BAND * vdd:
                wrong.append(f"q{word}_{bit} at {volts:.3f} V")
    return wrong


def check_storage(values, table, vdd, bits, when):
    wrong = storage_errors(values, table, vdd, bits, when)
    if wrong:
        place = "before the first input moves" if when == "start" else "at the end"
        raise CharacteriseError(f"{len(wrong)} storage nodes off the table {place}: {', '.join(wrong[:4])}")


def read_table(path, wanted):
    if not Path(path).is_file():
        raise CharacteriseError(f"no waveform table {path}")
    lines = Path(path).read_text().splitlines()
    names = ["time"] + list(wanted)
    if not lines or lines[0].split() != names:
        raise CharacteriseError(f"{path} does not start with the columns {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CharacteriseError(f"{path}, line {number} has {len(fields)} columns, not {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise CharacteriseError(f"{path}, line {number} holds a value that is no number") from None
    if len(rows) < 2 or any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise CharacteriseError(f"{path} holds no rising time scale")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def power(table, vdd, inputs):
    """Power from the supply and the input sources into the block."""
    found = [-vdd * current for current in table["i(vvdd)"]]
    for pin in inputs:
        for k, (volts, current) in enumerate(zip(table[f"v({pin})"], table[f"i(v{pin})"])):
            found[k] -= volts * current
    return found


def driven(table, vdd, waves):
    """Power from the supply, with each input pin charged from VDD as a CMOS driver on the block's supply would charge it."""
    # An ideal source takes back on a falling edge what it gave on the rising one, and a driver does not. The charge
    # that flows into a pin from the start of its rising ramp to the start of its falling one is drawn from VDD, and
    # none while it falls and stays low. Taking the net charge of each high phase, not only what flows in, keeps the
    # method's ringing of the source current out of the figure.
    found = [-vdd * current for current in table["i(vvdd)"]]
    for pin, wave in waves.items():
        starts = sorted(time - ramp(slew) / 2 for time, slew in wave.edges)
        level, passed = wave.start, 0
        for k, (time, current) in enumerate(zip(table["time"], table[f"i(v{pin})"])):
            while passed < len(starts) and starts[passed] <= time:
                level, passed = 1 - level, passed + 1
            if level:
                found[k] -= vdd * current
    return found


def at(times, values, time):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise CharacteriseError(f"{time * 1e9:g} ns is outside the run")


def energy(times, watts, start, end):
    if not times[0] <= start < end <= times[-1]:
        raise CharacteriseError(f"the window {start * 1e9:g} to {end * 1e9:g} ns is not inside the run")
    inside = [(time, value) for time, value in zip(times, watts) if start < time < end]
    points = [(start, at(times, watts, start))] + inside + [(end, at(times, watts, end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def net_energies(times, watts, windows, idle):
    """{window: energy less leakage} in J, and the leakage power of the idle window."""
    leak = energy(times, watts, idle[0] * 1e-9, idle[1] * 1e-9) / ((idle[1] - idle[0]) * 1e-9)
    return {name: energy(times, watts, start * 1e-9, end * 1e-9) - leak * (end - start) * 1e-9
            for name, (start, end) in windows.items()}, leak


def last_crossing(times, volts, level, start, until, rising=None):
    """The last crossing of level between start and until in the sense rising (either when None), or None."""
    found = None
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if t1 <= start or t0 >= until or (v0 - level) * (v1 - level) > 0 or v0 == v1:
            continue
        if rising is not None and (v1 > v0) != rising:
            continue
        time = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if start < time < until:
            found = time
    return found


def crossing(table, column, vdd, start, until, what, rising):
    found = last_crossing(table["time"], table[column], vdd / 2, start, until, rising)
    if found is None:
        raise CharacteriseError(f"{what} ({column}) does not {'rise' if rising else 'fall'} through 50 % between "
                                f"{start * 1e9:g} and {until * 1e9:g} ns")
    return found


def level(volts, vdd):
    return 1 if volts >= (1 - SETTLED) * vdd else 0 if volts <= SETTLED * vdd else None


def settled(table, column, vdd, time, high, what):
    volts = at(table["time"], table[column], time)
    if level(volts, vdd) != high:
        raise CharacteriseError(f"{what} ({column}) is at {volts:.3f} V at {time * 1e9:g} ns, not {'high' if high else 'low'}")


def word_read(table, sequence, k, vdd, bits):
    found = 0
    for bit in range(bits):
        volts = at(table["time"], table[f"v(rdata{bit})"], sequence.sampled(k) * 1e-9)
        if level(volts, vdd) is None:
            raise CharacteriseError(f"RDATA[{bit}] of read {k} is at {volts:.3f} V, neither level")
        found |= level(volts, vdd) << bit
    return found


@dataclass
class Read:
    word: int
    previous: int
    # last 50 % crossings after the RADDR edge, in s
    rb: float
    r: float
    rb_off: float
    r_off: float
    bitlines: list
    outputs: list
    rising: list

    @property
    def delay(self):
        return max(self.outputs)

    @property
    def slowest(self):
        return max(range(len(self.outputs)), key=lambda bit: self.outputs[bit])

    @property
    def floating(self):
        """Each bitline's time without a driver, negative while both words drive it."""
        # the driver's pull-up is enabled by RB and its pull-down by R
        return [self.rb - self.r_off if rising else self.r - self.rb_off for rising in self.rising]

    def split(self, bit=None):
        """The stages of a bit (the slowest) in s, through RB to a rising bitline and through R to a falling one."""
        bit = self.slowest if bit is None else bit
        line, output = self.bitlines[bit], self.outputs[bit]
        if self.rising[bit]:
            return {"raddr_rb": self.rb, "rb_bitline": line - self.rb, "bitline_rdata": output - line}
        return {"raddr_rb": self.rb, "rb_r": self.r - self.rb, "r_bitline": line - self.r, "bitline_rdata": output - line}


def measure_read(table, sequence, k, vdd, bits):
    time, word = sequence.reads[k]
    previous = sequence.previous(k)
    if previous == word:
        raise CharacteriseError(f"read {k} does not move RADDR")
    wanted, left = sequence.stored(time)[word], sequence.stored(time)[previous]
    found = word_read(table, sequence, k, vdd, bits)
    if found != wanted:
        raise CharacteriseError(f"read {k} of word {word} gave {found:#04x}, not {wanted:#04x}")
    if wanted ^ left != 2 ** bits - 1:
        raise CharacteriseError(f"read {k} does not switch every RDATA bit")
    start, until = time * 1e-9, sequence.sampled(k) * 1e-9

    def edge(column, rising, what):
        found = crossing(table, column, vdd, start, until, what, rising) - start
        settled(table, column, vdd, until, rising, what)
        return found

    rb, r = edge(f"v(x1.rb{word})", False, f"RB of word {word}"), edge(f"v(x1.r{word})", True, f"R of word {word}")
    rb_off = edge(f"v(x1.rb{previous})", True, f"RB of word {previous}")
    r_off = edge(f"v(x1.r{previous})", False, f"R of word {previous}")
    for other in set(range(len(sequence.table))) - {word, previous}:
        settled(table, f"v(x1.rb{other})", vdd, until, True, f"RB of word {other}")
        settled(table, f"v(x1.r{other})", vdd, until, False, f"R of word {other}")
    rising = [not wanted >> bit & 1 for bit in range(bits)]
    bitlines = []
    for bit in range(bits):
        column, what = f"v(x1.bl{bit})", f"bitline {bit}"
        up, down = (last_crossing(table["time"], table[column], vdd / 2, start, until, sense) for sense in (True, False))
        if up is None and down is None:
            raise CharacteriseError(f"{what} ({column}) does not cross 50 % between {start * 1e9:g} and {until * 1e9:g} ns")
        if (down is None or up is not None and up > down) != rising[bit]:
            raise CharacteriseError(f"{what} of read {k} {'falls' if rising[bit] else 'rises'}, while the stored bit makes it "
                                    f"{'rise' if rising[bit] else 'fall'}")
        bitlines.append(edge(column, rising[bit], what))
    outputs = [edge(f"v(rdata{bit})", not rising[bit], f"RDATA[{bit}]") for bit in range(bits)]
    return Read(word, previous, rb, r, rb_off, r_off, bitlines, outputs, rising)
