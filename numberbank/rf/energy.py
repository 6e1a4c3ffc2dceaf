import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.rf import array, block

NETLIST = Path(array.NETLIST.format(name=array.NAME))
CORNER = "tt"
RAILS = ("VDD", "VSS")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)

# charge over swing of single devices at tt, fitted by python -m numberbank.rf.devices
# gate: fF per um2 of W times L and fF per um of W; the PMOS's negative width term is its shorter effective length
GATE = {"sg13_lv_nmos": (9.09, 0.091), "sg13_lv_pmos": (9.19, -0.273)}
# drain or source: fF per um2 of area, per um of perimeter, and per um of W for the gate overlap and the gate edge
DIFFUSION = {"sg13_lv_nmos": (0.833, 0.0187, 0.468), "sg13_lv_pmos": (0.726, 0.0250, 0.322)}

WRITE_GROUPS = ("CLK and pulse generator", "word line", "latches", "data lines", "write predecode")
READ_GROUPS = ("read address", "read predecode", "RB and R", "bitlines", "output stage")
PULSE = ("CLK", "xpulse_c1", "xpulse_c2", "clkdb")
PULSE_FIRED = ("xpulse_n1", "pclk")


@dataclass(frozen=True)
class Device:
    model: str
    drain: str
    gate: str
    source: str
    # um and um2, times the device's m
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


@dataclass
class Netlist:
    path: Path
    # (net, net, fF)
    capacitors: list
    devices: list


@dataclass
class Parts:
    """A net's capacitance in fF."""

    wire: float = 0.0
    gate: float = 0.0
    diffusion: float = 0.0
    load: float = 0.0

    @property
    def total(self):
        return self.wire + self.gate + self.diffusion + self.load


@dataclass(frozen=True)
class Share:
    """One group's part of an access, averaged over the windows."""

    group: str
    # fF per rising node, rising nodes per access, fJ per access
    capacitance: float
    rises: float
    energy: float


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CharacteriseError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def joined(lines):
    found = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((index, line))
    return found


def device(fields, where):
    if len(fields) < 6:
        raise CharacteriseError(f"{where}: a device needs four nets and a model")
    drain, gate, source, _, model = fields[1:6]
    if model not in GATE:
        raise CharacteriseError(f"{where}: no capacitance figures for the model {model}")
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise CharacteriseError(f"{where}: {field!r} is no parameter")
        values[key.lower()] = value
    missing = [key for key in ("w", "l", "ad", "pd", "as", "ps") if key not in values]
    if missing:
        raise CharacteriseError(f"{where}: the device has no {', '.join(missing)}")
    size = {key: number(value, where) for key, value in values.items() if key in ("w", "l", "ad", "pd", "as", "ps", "m")}
    times = size.get("m", 1.0)
    return Device(model, drain, gate, source, size["w"] * 1e6 * times, size["l"] * 1e6,
                  size["ad"] * 1e12 * times, size["pd"] * 1e6 * times, size["as"] * 1e12 * times, size["ps"] * 1e6 * times)


def read_netlist(path):
    """The capacitors and MOS devices of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
    capacitors, devices = [], []
    for line_number, line in joined(path.read_text().splitlines()):
        fields = line.split()
        where = f"{path}, line {line_number}"
        if not fields or fields[0].startswith("*"):
            continue
        card = fields[0].lower()
        if card in (".subckt", ".ends", ".end"):
            continue
        if card[0] == "c":
            if len(fields) != 4:
                raise CharacteriseError(f"{where}: a capacitor needs two nets and a value")
            capacitors.append((fields[1], fields[2], number(fields[3], where) * 1e15))
        elif card[0] == "x":
            devices.append(device(fields, where))
        else:
            raise CharacteriseError(f"{where}: {fields[0]} is neither a capacitor nor a device of a flat extracted netlist")
    if not capacitors and not devices:
        raise CharacteriseError(f"{path} holds no capacitor and no device")
    return Netlist(path, capacitors, devices)


def capacitances(netlist):
    """{net: Parts} of every net but the rails; a coupling capacitor counts fully on each of its nets."""
    found = {}

    def add(net, part, value):
        if net not in RAILS:
            parts = found.setdefault(net, Parts())
            setattr(parts, part, getattr(parts, part) + value)

    for first, second, value in netlist.capacitors:
        add(first, "wire", value)
        add(second, "wire", value)
    for one in netlist.devices:
        area, width = GATE[one.model]
        add(one.gate, "gate", area * one.width * one.length + width * one.width)
        area, perimeter, width = DIFFUSION[one.model]
        add(one.drain, "diffusion", area * one.drain_area + perimeter * one.drain_perimeter + width * one.width)
        add(one.source, "diffusion", area * one.source_area + perimeter * one.source_perimeter + width * one.width)
    return found


def rising(old, new, width):
    return [bit for bit in range(width) if not old >> bit & 1 and new >> bit & 1]


def falling(old, new, width):
    return rising(new, old, width)


def write_rises(window, old):
    """{group: Counter(net)} of the rising nodes of a write or idle cycle, with old the word's content before it."""
    (_, din, we, _), (waddr_next, din_next, we_next, _) = window.before, window.after
    word, new, waddr = window.step.word, window.step.data, window.before[0]
    found = {group: Counter() for group in WRITE_GROUPS}

    # pulse, word line and latches
    clock = found["CLK and pulse generator"]
    clock.update(PULSE)
    if we:
        clock.update(PULSE_FIRED)
        found["word line"].update([f"xw{word}_gate_n1", f"xw{word}_gate_n2", f"xw{word}_gate_n3", f"p{word}", f"pb{word}"])
        for bit in range(array.BITS):
            if (old ^ new) >> bit & 1:
                found["latches"][f"q{word}_{bit}" if new >> bit & 1 else f"xw{word}_b{bit}_latch_x"] += 1

    # next cycle's inputs
    data = found["data lines"]
    for bit in rising(din, din_next, array.BITS):
        data.update([f"DIN[{bit}]", f"d{bit}"])
    for bit in falling(din, din_next, array.BITS):
        data[f"xd{bit}_buf_n1"] += 1
    predecode = found["write predecode"]
    predecode.update(f"WADDR[{bit}]" for bit in rising(waddr, waddr_next, array.ADDRESS))
    predecode.update(f"wan{bit}" for bit in falling(waddr, waddr_next, array.ADDRESS))
    if waddr & 3 != waddr_next & 3:
        predecode[f"wsa{waddr_next & 3}"] += 1
    if waddr >> 2 != waddr_next >> 2:
        predecode[f"wsb{waddr_next >> 2}"] += 1
    if we_next and not we:
        predecode["WE"] += 1
    return found


def read_rises(window, stored):
    """{group: Counter(net)} of the rising nodes of a read, with stored the table of words."""
    old, new = window.before[3], window.after[3]
    found = {group: Counter() for group in READ_GROUPS}
    address = found["read address"]
    address.update(f"RADDR[{bit}]" for bit in rising(old, new, array.ADDRESS))
    address.update(f"ran{bit}" for bit in falling(old, new, array.ADDRESS))
    predecode = found["read predecode"]
    if old & 3 != new & 3:
        predecode.update([f"rsan{old & 3}", f"rsa{new & 3}"])
    if old >> 2 != new >> 2:
        predecode.update([f"rsbn{old >> 2}", f"rsb{new >> 2}"])
    if old != new:
        found["RB and R"].update([f"rb{old}", f"r{new}"])

    # a bitline carries the inverse of the selected word, RDATA the word
    for bit in range(array.BITS):
        if (stored[old] ^ stored[new]) >> bit & 1:
            if stored[new] >> bit & 1:
                found["output stage"][f"RDATA[{bit}]"] += 1
            else:
                found["bitlines"][f"bl{bit}"] += 1
    return found


def rises(window, stored):
    if window.kind == "read":
        return read_rises(window, stored)
    return write_rises(window, stored[window.step.word])


def windows(corner=CORNER):
    """{kind: [(window, storage at its start)]} of the bench's energy windows."""
    found = {}
    for segment in array.segments(corner):
        for window in segment.windows():
            found.setdefault(window.kind, []).append((window, segment.stored(window.start)))
    return found


def estimate(netlist=NETLIST):
    """{"write": [Share], "read": [Share]}: the hand calculation over the bench's tt windows."""
    nets = capacitances(read_netlist(netlist))
    for bit in range(array.BITS):
        if f"RDATA[{bit}]" not in nets:
            raise CharacteriseError(f"{netlist} has no net RDATA[{bit}] for the bench's load")
        nets[f"RDATA[{bit}]"].load += block.LOAD * 1e15
    vdd = CORNERS[CORNER].vdd
    found, sequence = {}, windows()
    for kind, groups in (("write", WRITE_GROUPS), ("read", READ_GROUPS)):
        chosen = sequence.get(kind)
        if not chosen:
            raise CharacteriseError(f"the {CORNER} sequence has no {kind} window")
        counted = {group: Counter() for group in groups}
        for window, stored in chosen:
            for group, nodes in rises(window, stored).items():
                counted[group].update(nodes)
        shares = []
        for group in groups:
            unknown = sorted(set(counted[group]) - set(nets))
            if unknown:
                raise CharacteriseError(f"{', '.join(unknown)} of the group {group} are no nets of {netlist}")
            switched = sum(nets[net].total * times for net, times in counted[group].items()) / len(chosen)
            count = sum(counted[group].values()) / len(chosen)
            shares.append(Share(group, switched / count if count else 0.0, count, switched * vdd ** 2))
        found[kind] = shares
    return found


def total(shares):
    return sum(share.energy for share in shares)


def table(shares, kind):
    lines = [f"{kind + ' group':<26}{'C per rise (fF)':>17}{'rises':>9}{'fJ':>9}"]
    lines += [f"{share.group:<26}{share.capacitance:>17.2f}{share.rises:>9.2f}{share.energy:>9.1f}" for share in shares]
    lines.append(f"{'sum':<26}{'':>17}{sum(share.rises for share in shares):>9.2f}{total(shares):>9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numberbank.rf.energy",
                                     description="hand calculation of rf16x8's write and read energy, C V^2 per rising node")
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        found = estimate(args.netlist)
    except CharacteriseError as error:
        print(f"numberbank.rf.energy: {error}", file=sys.stderr)
        return 1
    print(f"{CORNER}, {CORNERS[CORNER].vdd:g} V, {args.netlist}")
    for kind in ("write", "read"):
        print()
        print(table(found[kind], kind))
    return 0


if __name__ == "__main__":
    sys.exit(main())
