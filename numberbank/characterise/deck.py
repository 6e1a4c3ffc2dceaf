import re
from dataclasses import dataclass, field
from pathlib import Path

from numberbank.characterise.grid import LEAD, SETTLE
from numberbank.characterise.ngspice import OPERATING_POINT_OPTIONS, CharacteriseError, header, transient_options

# a straight ramp from rail to rail lasts this many 20-80 % slews
RAMP = 1 / 0.6
SUPPLIES = ("VDD", "VSS")
TIME_STEP = 1e-12
LONGEST_STEP = 20e-12
PULL = 1e-3
PULL_RELEASE = 20e-12
# windows close a little before the next ramp, whose first time point already carries its current,
# and runs go on a little past their last window, since a measure at the very last time point fails
GUARD = 10e-12
# arcs and energies are taken on the last of these identical toggles, so that floating inner
# nodes start where the same sequence leaves them and not where the operating point put them
TOGGLES = 2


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

    def points(self, vdd):
        level, found = self.start, [(0.0, self.start * vdd)]
        for time, slew in sorted(self.edges):
            half = ramp(slew) / 2
            if time - half < found[-1][0]:
                raise CharacteriseError(f"input edges at {time * 1e9:.4g} ns overlap the one before")
            if time - half > found[-1][0]:
                found.append((time - half, level * vdd))
            found.append((time + half, (1 - level) * vdd))
            level = 1 - level
        return found


class Timeline:
    """Waves built edge by edge, each edge given time to settle before the next."""

    def __init__(self, levels, settle=SETTLE):
        self.waves = {pin: Wave(level) for pin, level in levels.items()}
        self.settle = settle
        self.end = LEAD
        self.events = []

    def step(self, pins, slew):
        half = ramp(slew) / 2
        event = self.end + half
        for pin in pins:
            self.waves[pin].toggle(event, slew)
        self.events.append((event, event - half))
        self.end = event + half + self.settle
        return len(self.events) - 1

    def window(self, k):
        """(time of the edge's 50 % crossing, start of its ramp, end of its window before the next edge or the end)."""
        event, start = self.events[k]
        return event, start, (self.events[k + 1][1] if k + 1 < len(self.events) else self.end) - GUARD


def pwl(points):
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


@dataclass
class Run:
    """One transient: a wave for each input, a load on each output, a source on each held output, and the measures that follow it."""

    waves: dict
    loads: dict
    end: float
    measures: list = field(default_factory=list)
    held: dict = field(default_factory=dict)
    # output: (level 0 or 1, time) to which a conductance pulls it from the start, let go over PULL_RELEASE
    pulls: dict = field(default_factory=dict)


def transient_deck(title, corner, netlist, cell, runs):
    names = ports(netlist, cell)
    first = runs[0]
    lines = [f"* {title}", header(corner), f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(node(port) for port in names)} {cell}"]
    for port in names:
        if port in SUPPLIES:
            lines.append(f"v{node(port)} {node(port)} 0 {corner.vdd if port == 'VDD' else 0:g}")
        elif port in first.waves:
            lines.append(f"v{node(port)} {node(port)} 0 pwl({pwl(first.waves[port].points(corner.vdd))})")
        elif port in first.loads:
            lines.append(f"cload_{node(port)} {node(port)} 0 {first.loads[port]:.9g}")
        elif port in first.held:
            lines.append(f"v{node(port)} {node(port)} 0 {first.held[port]:.9g}")
        else:
            raise CharacteriseError(f"{cell}: the port {port} is neither a supply, an input nor a loaded output")
    pulled = sorted({port for run in runs for port in run.pulls})
    for port in pulled:
        if port not in first.loads:
            raise CharacteriseError(f"{cell}: only a loaded output can be pulled, not {port}")
        lines += [f"vpull{level}_{node(port)} pull{level}_{node(port)} 0 pwl(0 0)" for level in (0, 1)]
        lines.append(f"bpull_{node(port)} {node(port)} 0 i=v(pull0_{node(port)})*v({node(port)})+v(pull1_{node(port)})*(v({node(port)})-{corner.vdd:g})")
    lines += [transient_options(corner), ".control", "set num_threads=1"]
    for run in runs:
        for port, wave in run.waves.items():
            lines.append(f"alter @v{node(port)}[pwl] = [ {pwl(wave.points(corner.vdd))} ]")
        for port, load in run.loads.items():
            lines.append(f"alter cload_{node(port)} = {load:.9g}")
        for port in pulled:
            level, until = run.pulls.get(port, (0, 0.0))
            off = [(0.0, 0.0), (1.0, 0.0)]
            on = [(0.0, PULL), (until - PULL_RELEASE, PULL), (until, 0.0), (1.0, 0.0)] if port in run.pulls else off
            for source in (0, 1):
                points = on if source == level else off
                lines.append(f"alter @vpull{source}_{node(port)}[pwl] = [ {pwl(points)} ]")
        if run.held != first.held:
            raise CharacteriseError(f"{cell}: held outputs differ between the runs of one deck")
        lines.append(f"tran {TIME_STEP:.3g} {run.end + GUARD:.12g} 0 {LONGEST_STEP:.3g}")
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


def current_level(name, port, time, share):
    """The current of port's source at time, and share of it, printed as name_before and name_level."""
    return [current_at(f"{name}_before", port, time), f"let {name}_level = {share:.6g} * {name}_before", f"print {name}_level"]


def current_cross(name, port, level_name, after):
    return f"meas tran {name} when i(v{node(port)})=$&{level_name} cross=1 td={after:.12g}"


def edge_measures(tag, port, rising, vdd, start, end):
    return [cross(f"{tag}_middle", port, vdd / 2, rising, start), cross(f"{tag}_lower", port, 0.2 * vdd, rising, start),
            cross(f"{tag}_upper", port, 0.8 * vdd, rising, start), value_at(f"{tag}_final", port, end)]


def supply_measures(tag, start, end):
    return [line for supply in SUPPLIES for line in (charge(f"{tag}_{node(supply)}", supply, start, end),
                                                     current_at(f"{tag}_{node(supply)}_end", supply, end))]


def input_measures(tag, port, start, end):
    return [charge(f"{tag}_input", port, start, end), current_at(f"{tag}_input_end", port, end)]


def operating_point_deck(title, corner, netlist, cell, states):
    """One copy of the cell for each state, (input levels, output levels), each with its own sources; prints
    p<k>, the power that all sources of copy k deliver, and o<k>_<output>, its output voltages."""
    names = ports(netlist, cell)
    lines = [f"* {title}", header(corner), f'.include "{Path(netlist).resolve()}"']
    prints = []
    for k, (inputs, outputs) in enumerate(states):
        volts = {port: corner.vdd if port == "VDD" else 0.0 for port in SUPPLIES} | {port: level * corner.vdd for port, level in inputs.items()}
        lines += [f".subckt state{k}", f"xdut {' '.join(node(port) for port in names)} {cell}"]
        lines += [f"v{node(port)} {node(port)} 0 {value:.9g}" for port, value in volts.items()]
        lines += [".ends", f"x{k} state{k}"]
        lines += [f".nodeset v(x{k}.{node(port)})={level * corner.vdd:.9g}" for port, level in outputs.items()]
        power = " ".join(f"- {value:.9g} * i(v.x{k}.v{node(port)})" for port, value in volts.items())
        prints += [f"let p{k} = {power}", f"print p{k}"]
        prints += [line for port in outputs for line in (f"let o{k}_{node(port)} = v(x{k}.{node(port)})", f"print o{k}_{node(port)}")]
    lines += [f".option {OPERATING_POINT_OPTIONS}", ".control", "set num_threads=1", "op", *prints, "quit", ".endc", ".end", ""]
    return "\n".join(lines)
