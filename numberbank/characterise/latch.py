from dataclasses import dataclass

from numberbank.characterise import deck, liberty, measure
from numberbank.characterise.deck import TOGGLES, Run, Timeline, Wave, ramp
from numberbank.characterise.grid import CONSTRAINT_SLEWS, LEAD, QUICK_SLEW, SETTLE, SLEWS, STORAGE_LOADS


@dataclass(frozen=True)
class Latch:
    data: str
    enable: str
    enable_bar: str
    output: str

    @property
    def clocks(self):
        return self.enable, self.enable_bar

    @property
    def transparent(self):
        return f"{self.enable} & !{self.enable_bar}"

    @property
    def opaque(self):
        return f"!{self.enable} & {self.enable_bar}"

    def start(self, data):
        """Levels of a latch that is open and passing data."""
        return {self.data: data, self.enable: 1, self.enable_bar: 0}


LATCHES = {"nb_bitlatch_1": Latch("D", "P", "PB", "Q")}


def edge_values(values, tag, timeline, k, vdd, rising, load):
    event, start, end = timeline.window(k)
    delay, transition = measure.edge(values, tag, event, start, end, vdd, rising)
    return delay, transition, measure.energy(values, tag, start, end, vdd, load)


def data_arc_job(name, latch, corner, netlist, slew):
    """D to Q while the latch is open: Q rises, then falls, on the last of TOGGLES toggles."""

    def build():
        timeline = Timeline(latch.start(0))
        edges = [(timeline.step([latch.data], slew), rising) for _ in range(TOGGLES) for rising in (True, False)]
        return timeline, edges[-2:]

    return arc_job(name, latch, corner, netlist, slew, build, "data")


def enable_arc_job(name, latch, corner, netlist, slew):
    """P to Q as the latch opens on data that differs from what it holds: Q rises, then falls, on the last of TOGGLES rounds."""

    def build():
        timeline = Timeline(latch.start(0))
        edges = []
        for _ in range(TOGGLES):
            for rising in (True, False):
                timeline.step(latch.clocks, QUICK_SLEW)
                timeline.step([latch.data], QUICK_SLEW)
                edges.append((timeline.step(latch.clocks, slew), rising))
        return timeline, edges[-2:]

    return arc_job(name, latch, corner, netlist, slew, build, "enable")


def arc_job(name, latch, corner, netlist, slew, build, kind):
    def job(worker):
        runs = []
        for j, load in enumerate(STORAGE_LOADS):
            timeline, edges = build()
            run = Run(timeline.waves, {latch.output: load}, timeline.end)
            for k, rising in edges:
                _, start, end = timeline.window(k)
                tag = f"l{j}_{'rise' if rising else 'fall'}"
                run.measures += deck.edge_measures(tag, latch.output, rising, corner.vdd, start, end)
                run.measures += deck.supply_measures(tag, start, end)
            runs.append(run)
        values = worker.run(f"{name}_{kind}_{slew * 1e12:.0f}ps", deck.transient_deck(
            f"{name} {kind} arc at {slew * 1e12:.4g} ps", corner, netlist, name, runs))
        found = {}
        for j, load in enumerate(STORAGE_LOADS):
            timeline, edges = build()
            for k, rising in edges:
                edge = "rise" if rising else "fall"
                found[j, edge] = edge_values(values, f"l{j}_{edge}", timeline, k, corner.vdd, rising, load)
        return found

    return job


def passive_job(name, latch, corner, netlist, slew):
    """Energy of D while the latch holds, and of P and PB while D equals Q, for either stored level, on the last of TOGGLES toggles."""

    def build(pin, stored):
        timeline = Timeline(latch.start(stored))
        if pin == latch.data:
            timeline.step(latch.clocks, QUICK_SLEW)
            pins, away = [latch.data], stored == 0
        else:
            pins, away = latch.clocks, False
        edges = [(timeline.step(pins, slew), rising) for _ in range(TOGGLES) for rising in (away, not away)]
        return timeline, edges[-2:]

    cases = [(pin, stored) for pin in (latch.data, latch.enable) for stored in (0, 1)]

    def job(worker):
        runs = []
        for pin, stored in cases:
            timeline, edges = build(pin, stored)
            run = Run(timeline.waves, {latch.output: STORAGE_LOADS[0]}, timeline.end)
            for k, rising in edges:
                _, start, end = timeline.window(k)
                tag = f"{pin.lower()}{stored}_{'rise' if rising else 'fall'}"
                run.measures += deck.supply_measures(tag, start, end) + [deck.value_at(f"{tag}_held", latch.output, end)]
            runs.append(run)
        values = worker.run(f"{name}_passive_{slew * 1e12:.0f}ps", deck.transient_deck(
            f"{name} input energy at {slew * 1e12:.4g} ps", corner, netlist, name, runs))
        found = {}
        for pin, stored in cases:
            timeline, edges = build(pin, stored)
            for k, rising in edges:
                _, start, end = timeline.window(k)
                tag = f"{pin.lower()}{stored}_{'rise' if rising else 'fall'}"
                measure.settled(values[f"{tag}_held"], corner.vdd, stored == 1, f"{name} {latch.output} while {tag}")
                found.setdefault((pin, "rise" if rising else "fall"), []).append(measure.energy(values, tag, start, end, corner.vdd))
        return {key: sum(energies) / len(energies) for key, energies in found.items()}

    return job


def capacitance_job(name, latch, corner, netlist):
    """Charge over swing of each input, averaged over edges open and shut, with Q rising, falling and still."""

    def build():
        data = Timeline(latch.start(0))
        data_edges = [data.step([latch.data], QUICK_SLEW) for _ in range(2)]
        data.step(latch.clocks, QUICK_SLEW)
        data_edges += [data.step([latch.data], QUICK_SLEW) for _ in range(2)]
        clock = Timeline(latch.start(0))
        clock_edges = []
        for moved in (True, True, False):
            clock_edges.append((clock.step(latch.clocks, QUICK_SLEW), False))
            if moved:
                clock.step([latch.data], QUICK_SLEW)
            clock_edges.append((clock.step(latch.clocks, QUICK_SLEW), True))
        return [(data, [(latch.data, k, rising) for k, rising in zip(data_edges, (True, False, True, False))]),
                (clock, [(pin, k, (pin == latch.enable) == rising) for k, rising in clock_edges for pin in latch.clocks])]

    def job(worker):
        runs = []
        for timeline, edges in build():
            run = Run(timeline.waves, {latch.output: STORAGE_LOADS[0]}, timeline.end)
            for pin, k, rising in edges:
                _, start, end = timeline.window(k)
                run.measures += deck.input_measures(f"{pin.lower()}{k}", pin, start, end)
            runs.append(run)
        values = worker.run(f"{name}_capacitance", deck.transient_deck(f"{name} pin capacitance", corner, netlist, name, runs))
        found = {}
        for timeline, edges in build():
            for pin, k, rising in edges:
                _, start, end = timeline.window(k)
                found.setdefault(pin, []).append(measure.capacitance(values, f"{pin.lower()}{k}", start, end, corner.vdd, rising))
        return {pin: measure.mean(farads, f"{name} {pin} capacitance") for pin, farads in found.items()}

    return job


def states(latch):
    """(inputs, outputs, the condition in Liberty) of each state that the latch can rest in."""
    found = []
    for enable in (1, 0):
        for data in (0, 1):
            for stored in ((data,) if enable else (0, 1)):
                inputs = {latch.data: data, latch.enable: enable, latch.enable_bar: 1 - enable}
                words = [name if level else f"!{name}" for name, level in inputs.items()]
                words += [] if enable else [latch.output if stored else f"!{latch.output}"]
                found.append((inputs, {latch.output: stored}, " & ".join(words)))
    return found


def leakage_job(name, latch, corner, netlist):
    rests = states(latch)

    def job(worker):
        values = worker.run(f"{name}_leakage", deck.operating_point_deck(
            f"{name} leakage", corner, netlist, name, [(inputs, outputs) for inputs, outputs, _ in rests]))
        found = []
        for k, (inputs, outputs, when) in enumerate(rests):
            levels = {pin: values[f"o{k}_{deck.node(pin)}"] for pin in outputs}
            found.append((when, measure.leakage(values[f"p{k}"], levels, outputs, corner.vdd, f"{name} when {when}")))
        return found

    return job


def separated(latch, first, second, gap, data_start, slews):
    """Waves of two edges, the second centred gap after the first: each is the data pin or the clock pair."""
    halves = {pins: ramp(slews[pins]) / 2 for pins in (first, second)}
    time = LEAD + max(halves[first], halves[second] - gap)
    waves = {latch.data: Wave(data_start), latch.enable: Wave(1), latch.enable_bar: Wave(0)}
    for pins, at in ((first, time), (second, time + gap)):
        for pin in pins:
            waves[pin].toggle(at, slews[pins])
    start = min(time - halves[first], time + gap - halves[second])
    return waves, time, start, max(time, time + gap) + max(halves.values()) + SETTLE


def setup_job(name, latch, corner, netlist, rising, data_slew, clock_slew):
    """The least time from a D edge to P falling at which Q takes the new level no more than PUSH_OUT later than when open."""
    data, clocks = (latch.data,), latch.clocks
    slews = {data: data_slew, clocks: clock_slew}
    reach = ramp(data_slew) / 2 + ramp(clock_slew) / 2
    low, high = -reach - 0.2e-9, 2 * reach + 1e-9
    what = f"{name} setup of {latch.data} {'rise' if rising else 'fall'} at {data_slew * 1e12:.4g} and {clock_slew * 1e12:.4g} ps"

    def trial(worker, gaps, count):
        runs, events = [], []
        for k, gap in enumerate([SETTLE + 2 * reach, *gaps]):
            waves, event, start, end = separated(latch, data, clocks, gap, 1 - rising, slews)
            runs.append(Run(waves, {latch.output: STORAGE_LOADS[0]}, end, [
                deck.cross(f"g{k}_middle", latch.output, corner.vdd / 2, rising, start), deck.value_at(f"g{k}_final", latch.output, end)]))
            events.append(event)
        values = worker.run(f"{name}_setup_{count}", deck.transient_deck(what, corner, netlist, name, runs),
                            optional=[f"g{k}_middle" for k in range(len(runs))])
        return measure.taken_in_time(values, events, corner.vdd, rising, what)

    return search_job(trial, low, high, what)


def hold_job(name, latch, corner, netlist, rising, data_slew, clock_slew):
    """The least time from P falling to a D edge at which Q keeps its level, moving by no more than GLITCH of the swing."""
    data, clocks = (latch.data,), latch.clocks
    slews = {data: data_slew, clocks: clock_slew}
    reach = ramp(data_slew) / 2 + ramp(clock_slew) / 2
    low, high = -reach - 1e-9, reach + 0.5e-9
    what = f"{name} hold of {latch.data} {'rise' if rising else 'fall'} at {data_slew * 1e12:.4g} and {clock_slew * 1e12:.4g} ps"
    stored = 1 - rising

    def trial(worker, gaps, count):
        runs = []
        for k, gap in enumerate(gaps):
            waves, _, start, end = separated(latch, clocks, data, gap, stored, slews)
            runs.append(Run(waves, {latch.output: STORAGE_LOADS[0]}, end, [
                deck.extreme(f"g{k}_extreme", latch.output, not stored, start, end), deck.value_at(f"g{k}_final", latch.output, end)]))
        values = worker.run(f"{name}_hold_{count}", deck.transient_deck(what, corner, netlist, name, runs))
        return measure.kept(values, len(runs), corner.vdd, stored == 1)

    return search_job(trial, low, high, what)


def pulse_place(latch, width, stored, clock_slew):
    """Waves that store the other level, set D to stored and open the latch for a pulse of width: (waves, pulse start, end)."""
    timeline = Timeline(latch.start(1 - stored))
    timeline.step(latch.clocks, QUICK_SLEW)
    timeline.step([latch.data], QUICK_SLEW)
    half = ramp(clock_slew) / 2
    event = timeline.end + half
    for pin in latch.clocks:
        timeline.waves[pin].toggle(event, clock_slew).toggle(event + width, clock_slew)
    return timeline.waves, event, event + width + half + SETTLE


def pulse_job(name, latch, corner, netlist, stored, clock_slew):
    """The shortest pulse of P high that stores D with Q no more than PUSH_OUT later than after a long pulse."""
    low = ramp(clock_slew) + 1e-12
    high = low + 1e-9
    what = f"{name} pulse width of {latch.enable} storing {stored} at {clock_slew * 1e12:.4g} ps"

    def trial(worker, widths, count):
        runs, events = [], []
        for k, width in enumerate([SETTLE, *widths]):
            waves, event, end = pulse_place(latch, width, stored, clock_slew)
            runs.append(Run(waves, {latch.output: STORAGE_LOADS[0]}, end, [
                deck.cross(f"g{k}_middle", latch.output, corner.vdd / 2, stored == 1, event - ramp(clock_slew) / 2),
                deck.value_at(f"g{k}_final", latch.output, end)]))
            events.append(event)
        values = worker.run(f"{name}_pulse_{count}", deck.transient_deck(what, corner, netlist, name, runs),
                            optional=[f"g{k}_middle" for k in range(len(runs))])
        return measure.taken_in_time(values, events, corner.vdd, stored == 1, what)

    return search_job(trial, low, high, what, floor=True)


def search_job(trial, low, high, what, floor=False):
    def job(worker):
        count = iter(range(measure.ROUNDS))
        return measure.search(lambda times: trial(worker, times, next(count)), low, high, what, floor=floor)

    return job


def jobs(cell, corner, netlist):
    name, latch = cell.name, LATCHES[cell.name]
    found = []
    for i, slew in enumerate(SLEWS):
        found += [((name, "data", i), data_arc_job(name, latch, corner, netlist, slew)),
                  ((name, "enable", i), enable_arc_job(name, latch, corner, netlist, slew)),
                  ((name, "passive", i), passive_job(name, latch, corner, netlist, slew))]
    for i, data_slew in enumerate(CONSTRAINT_SLEWS):
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            for rising in (True, False):
                found += [((name, "setup", rising, i, j), setup_job(name, latch, corner, netlist, rising, data_slew, clock_slew)),
                          ((name, "hold", rising, i, j), hold_job(name, latch, corner, netlist, rising, data_slew, clock_slew))]
    for i, clock_slew in enumerate(CONSTRAINT_SLEWS):
        for stored in (0, 1):
            found.append(((name, "pulse", stored, i), pulse_job(name, latch, corner, netlist, stored, clock_slew)))
    found += [((name, "capacitance"), capacitance_job(name, latch, corner, netlist)),
              ((name, "leakage"), leakage_job(name, latch, corner, netlist))]
    return found


def assemble(cell, results, area):
    name, latch = cell.name, LATCHES[cell.name]
    grid = (SLEWS, STORAGE_LOADS)

    def table(kind, template, edge, at, scale):
        return liberty.Table(template, grid, [[results[name, kind, i][j, edge][at] for j in range(len(STORAGE_LOADS))]
                                              for i in range(len(SLEWS))], scale)

    def arc(kind):
        return {"cell_rise": table(kind, "delay", "rise", 0, liberty.TIME), "rise_transition": table(kind, "delay", "rise", 1, liberty.TIME),
                "cell_fall": table(kind, "delay", "fall", 0, liberty.TIME), "fall_transition": table(kind, "delay", "fall", 1, liberty.TIME)}

    def energy(kind):
        return {"rise_power": table(kind, "energy", "rise", 2, liberty.ENERGY), "fall_power": table(kind, "energy", "fall", 2, liberty.ENERGY)}

    def passive(pin):
        return {f"{edge}_power": liberty.Table("passive", (SLEWS,), [results[name, "passive", i][pin, edge] for i in range(len(SLEWS))],
                                               liberty.ENERGY) for edge in ("rise", "fall")}

    def constraint(kind):
        return {f"{edge}_constraint": liberty.Table("constraint", (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS), [
            [results[name, kind, edge == "rise", i, j] for j in range(len(CONSTRAINT_SLEWS))] for i in range(len(CONSTRAINT_SLEWS))],
            liberty.TIME) for edge in ("rise", "fall")}

    pulse = liberty.Table("pulse", (CONSTRAINT_SLEWS,), [measure.greatest(
        [results[name, "pulse", stored, i] for stored in (0, 1)], f"{name} pulse width") for i in range(len(CONSTRAINT_SLEWS))], liberty.TIME)
    capacitance = results[name, "capacitance"]
    data = liberty.Pin(latch.data, "input", capacitance=capacitance[latch.data], max_transition=SLEWS[-1],
                       timings=[liberty.Timing(latch.enable, "setup_falling", constraint("setup")),
                                liberty.Timing(latch.enable, "hold_falling", constraint("hold"))],
                       powers=[liberty.Power(passive(latch.data), when=latch.opaque)])
    enable = liberty.Pin(latch.enable, "input", capacitance=capacitance[latch.enable], clock=True, max_transition=SLEWS[-1],
                         timings=[liberty.Timing(latch.enable, "min_pulse_width", {"rise_constraint": pulse})],
                         powers=[liberty.Power(passive(latch.enable))])
    enable_bar = liberty.Pin(latch.enable_bar, "input", capacitance=capacitance[latch.enable_bar], max_transition=SLEWS[-1])
    output = liberty.Pin(latch.output, "output", function="IQ", max_capacitance=STORAGE_LOADS[-1],
                         timings=[liberty.Timing(latch.data, "combinational", arc("data"), sense="positive_unate"),
                                  liberty.Timing(latch.enable, "rising_edge", arc("enable"), sense="non_unate")],
                         powers=[liberty.Power(energy("data"), related=latch.data), liberty.Power(energy("enable"), related=latch.enable)])
    return liberty.Cell(name, area, [data, enable, enable_bar, output], leakage=results[name, "leakage"],
                        latch={"enable": latch.transparent, "data_in": latch.data})
