import re
from dataclasses import dataclass, field
from pathlib import Path

from numberbank.characterise.ngspice import CharacteriseError, header, transient_options

# a straight ramp from rail to rail lasts this many 20-80 % slews
RAMP = 1 / 0.6
SUPPLIES = {"VDD": "vdd", "VSS": "0"}
TIME_STEP = 1e-12
LONGEST_STEP = 20e-12


def ports(netlist, cell):
    if not Path(netlist).is_file():
        raise CharacteriseError(f"no netlist {netlist} for {cell}")
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise CharacteriseError(f"{netlist} has no .subckt {cell}")
    return [word for word in match[1].split() if "=" not in word]


def node(port):
    return port.lower()


def ramp(slew):
    return slew * RAMP


@dataclass
class Wave:
    """An input that starts at a level and turns over at each edge: (time of its 50 % crossing, 20-80 % slew)."""

    start: int
    edges: list = field(default_factory=list)

    def toggle(self, time, slew):
        self.edges.append((time, slew))
        return self

    def level(self, time):
        return (self.start + sum(1 for at, _ in self.edges if at <= time)) % 2

    def points(self, vdd):
        level, found = self.start, [(0.0, self.start * vdd)]
        for time, slew in sorted(self.edges):
            half = ramp(slew) / 2
            if time - half <= found[-1][0]:
                raise CharacteriseError(f"input edges at {time * 1e9:.4g} ns overlap the one before")
            found += [(time - half, level * vdd), (time + half, (1 - level) * vdd)]
            level = 1 - level
        return found

    def inverse(self):
        return Wave(1 - self.start, list(self.edges))


def pwl(points):
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


@dataclass
class Run:
    """One transient: a wave for each input, a load on each output, and the measures that follow it."""

    waves: dict
    loads: dict
    end: float
    measures: list = field(default_factory=list)


def transient_deck(title, corner, netlist, cell, runs):
    names = ports(netlist, cell)
    first = runs[0]
    lines = [f"* {title}", header(corner), f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(node(port) for port in names)} {cell}"]
    for port in names:
        if port in SUPPLIES:
            lines.append(f"v{node(port)} {node(port)} 0 {SUPPLIES[port]}")
        elif port in first.waves:
            lines.append(f"v{node(port)} {node(port)} 0 pwl({pwl(first.waves[port].points(corner.vdd))})")
        elif port in first.loads:
            lines.append(f"cload_{node(port)} {node(port)} 0 {first.loads[port]:.9g}")
        else:
            raise CharacteriseError(f"{cell}: the port {port} is neither a supply, an input nor a loaded output")
    lines += [transient_options(corner), ".control", "set num_threads=1"]
    for run in runs:
        for port, wave in run.waves.items():
            lines.append(f"alter @v{node(port)}[pwl] = [ {pwl(wave.points(corner.vdd))} ]")
        for port, load in run.loads.items():
            lines.append(f"alter cload_{node(port)} = {load:.9g}")
        lines.append(f"tran {TIME_STEP:.3g} {run.end:.12g} 0 {LONGEST_STEP:.3g}")
        lines += run.measures
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def cross(name, port, volts, rising, after):
    return f"meas tran {name} when v({node(port)})={volts:.9g} {'rise' if rising else 'fall'}=1 td={after:.12g}"


def value_at(name, port, time):
    return f"meas tran {name} find v({node(port)}) at={time:.12g}"


def extreme(name, port, highest, start, end):
    return f"meas tran {name} {'max' if highest else 'min'} v({node(port)}) from={start:.12g} to={end:.12g}"


def charge(name, port, start, end):
    return f"meas tran {name} integ i(v{node(port)}) from={start:.12g} to={end:.12g}"


def current_at(name, port, time):
    return f"meas tran {name} find i(v{node(port)}) at={time:.12g}"
