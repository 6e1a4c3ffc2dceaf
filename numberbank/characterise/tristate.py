from dataclasses import dataclass

from numberbank.characterise import combinational, deck, liberty, measure
from numberbank.characterise.deck import TOGGLES, Run, Timeline
from numberbank.characterise.grid import LINE_SETTLE, QUICK_SLEW, SETTLE, SLEWS
from numberbank.characterise.ngspice import CharacteriseError

# a disabled driver has let go once the current it drives into a node held at mid-supply
# has fallen to this share of its value before the edge
LET_GO = 0.1
# an enabling edge starts this long after the pull that set the output has let go
PULL_LEAD = 0.15e-9


@dataclass(frozen=True)
class Tristate:
    """An inverting driver whose output follows !data while enable is 1 and enable_bar is 0, and floats otherwise."""

    data: str
    enable: str
    enable_bar: str
    output: str

    def levels(self, data, enabled):
        return {self.data: data, self.enable: int(enabled), self.enable_bar: int(not enabled)}

    @property
    def pair(self):
        return [self.enable, self.enable_bar]


TRISTATES = {"nb_readdrv_1": Tristate("A", "R", "RB", "Z")}


def rounds(driver, data, names, slew, settle):
    """TOGGLES rounds of named edges from the enabled driver, data edges on the data pin and the others on the
    enable pair. Gives the timeline and the windows of the last round by name."""
    timeline = Timeline(driver.levels(data, True), settle)
    for _ in range(TOGGLES):
        events = {name: timeline.step([driver.data] if name.startswith("data") else driver.pair, slew) for name in names}
    return timeline, {name: timeline.window(k) for name, k in events.items()}


def enabling(driver, slew, settle=LINE_SETTLE):
    """Rounds of: let go from 1, take hold again at 1, let go, data up, take hold at 0 (falling), let go from 0,
    take hold again at 0, let go, data down, take hold at 1 (rising). The output starts each enabling edge
    at the other rail."""
    return rounds(driver, 0, ["release_high", "hold_high", "release_high_again", "data_up", "enable_fall",
                              "release_low", "hold_low", "release_low_again", "data_down", "enable_rise"], slew, settle)


def releasing(driver, slew):
    """Rounds of: let go while pulling down, take hold, data down, let go while pulling up, take hold, data up."""
    return rounds(driver, 1, ["release_low", "hold_low", "data_down", "release_high", "hold_high", "data_up"], slew, SETTLE)


def enabled_from_rest(driver, data, slew, settle=LINE_SETTLE):
    """One enabling edge from the operating point of the disabled driver, as signoff takes it; the output is pulled
    to the other rail until shortly before the edge. Gives the timeline, the edge's window and the pull."""
    timeline = Timeline(driver.levels(data, False), settle)
    window = timeline.window(timeline.step(driver.pair, slew))
    return timeline, window, (data, window[1] - PULL_LEAD)


def enable_job(name, driver, corner, netlist, slew, loads):
    """Delays and slews of enabling edges from rest; energies of every edge of the enabling sequence."""
    def job(worker):
        runs = []
        for k, load in enumerate(loads):
            timeline, windows = enabling(driver, slew, combinational.settle(load))
            run = Run(timeline.waves, {driver.output: load}, timeline.end)
            for event, (_, start, stop) in windows.items():
                run.measures += deck.supply_measures(f"l{k}_{event}", start, stop)
            runs.append(run)
            for edge, data in (("rise", 0), ("fall", 1)):
                timeline, (_, start, stop), pull = enabled_from_rest(driver, data, slew, combinational.settle(load))
                run = Run(timeline.waves, {driver.output: load}, timeline.end, pulls={driver.output: pull})
                run.measures += deck.edge_measures(f"a{k}_{edge}", driver.output, edge == "rise", corner.vdd, start, stop)
                runs.append(run)
        values = worker.run(f"{name}_enable_{slew * 1e12:.0f}ps", deck.transient_deck(
            f"{name} {driver.enable} enabling {driver.output} at {slew * 1e12:.4g} ps", corner, netlist, name, runs))
        found = {}
        for k, load in enumerate(loads):
            _, windows = enabling(driver, slew, combinational.settle(load))
            energies = {event: measure.energy(values, f"l{k}_{event}", start, stop, corner.vdd, load if event.startswith("enable") else 0.0)
                        for event, (_, start, stop) in windows.items()}
            passive = {"rise": (energies["hold_high"] + energies["hold_low"]) / 2,
                       "fall": (energies["release_high"] + energies["release_low"]) / 2,
                       "data_rise": energies["data_up"], "data_fall": energies["data_down"]}
            for edge, data in (("rise", 0), ("fall", 1)):
                _, (event, start, stop), _ = enabled_from_rest(driver, data, slew, combinational.settle(load))
                delay, transition = measure.edge(values, f"a{k}_{edge}", event, start, stop, corner.vdd, edge == "rise")
                found[k, edge] = delay, transition, energies[f"enable_{edge}"] - passive["rise"]
            found[k, "passive"] = passive
        return found

    return job


def release_job(name, driver, corner, netlist, slew):
    """Delay from the enable pair's edge until the driver lets go of a node held at mid-supply: rise is 0 to Z, fall 1 to Z."""
    def job(worker):
        timeline, windows = releasing(driver, slew)
        run = Run(timeline.waves, {}, timeline.end, held={driver.output: corner.vdd / 2})
        for edge, event in (("rise", "release_low"), ("fall", "release_high")):
            _, start, stop = windows[event]
            run.measures += deck.current_level(edge, driver.output, start, LET_GO)
            run.measures.append(deck.current_cross(f"{edge}_off", driver.output, f"{edge}_level", start))
        values = worker.run(f"{name}_release_{slew * 1e12:.0f}ps", deck.transient_deck(
            f"{name} {driver.enable} releasing {driver.output} at {slew * 1e12:.4g} ps", corner, netlist, name, [run]))
        found = {}
        for edge, event in (("rise", "release_low"), ("fall", "release_high")):
            middle, start, stop = windows[event]
            found[edge] = release_delay(values, edge, middle, start, stop)
        return found

    return job


def release_delay(values, edge, event, start, stop):
    before, off = values[f"{edge}_before"], values[f"{edge}_off"]
    if abs(before) < measure.STANDING_CURRENT:
        raise CharacteriseError(f"{edge} release: the driver carries only {before:.3g} A before it is disabled")
    if not start <= off <= stop:
        raise CharacteriseError(f"{edge} release: the current does not fall to {LET_GO:.0%} within its window")
    return max(off - event, 0.0)


def capacitance_job(name, driver, corner, netlist, pin, lightest):
    """Charge over swing of pin: the data pin with the driver on and off, the enable pair toggled together, the output with the driver off."""
    def cases():
        if pin == driver.output:
            return [(driver.levels(data, False), [pin]) for data in (0, 1)]
        if pin == driver.data:
            return [(driver.levels(0, enabled), [pin]) for enabled in (True, False)]
        return [(driver.levels(data, False), driver.pair) for data in (0, 1)]

    def timeline_of(levels, pins):
        timeline = Timeline(levels | ({pin: 0} if pin == driver.output else {}))
        edges = [timeline.step(pins, QUICK_SLEW) for _ in range(2 * TOGGLES)]
        return timeline, [timeline.window(k) for k in edges[-2:]]

    def job(worker):
        runs = []
        for k, (levels, pins) in enumerate(cases()):
            timeline, windows = timeline_of(levels, pins)
            run = Run(timeline.waves, {} if pin == driver.output else {driver.output: lightest}, timeline.end)
            for (_, start, stop), edge in zip(windows, ("up", "down")):
                run.measures += deck.input_measures(f"s{k}_{edge}", pin, start, stop)
            runs.append(run)
        values = worker.run(f"{name}_{pin}_capacitance", deck.transient_deck(f"{name} {pin} capacitance", corner, netlist, name, runs))
        found = []
        for k, (levels, pins) in enumerate(cases()):
            _, windows = timeline_of(levels, pins)
            for (_, start, stop), edge in zip(windows, ("up", "down")):
                rising = (levels.get(pin, 0) == 0) == (edge == "up")
                found.append(measure.capacitance(values, f"s{k}_{edge}", start, stop, corner.vdd, rising))
        return measure.mean(found, f"{name} {pin} capacitance")

    return job


def leakage_job(name, driver, corner, netlist):
    states = [(driver.levels(data, enabled), {driver.output: 1 - data} if enabled else {}) for enabled in (True, False) for data in (0, 1)]

    def job(worker):
        values = worker.run(f"{name}_leakage", deck.operating_point_deck(f"{name} leakage", corner, netlist, name, states))
        found = []
        for k, (inputs, outputs) in enumerate(states):
            levels = {pin: values[f"o{k}_{deck.node(pin)}"] for pin in outputs}
            when = combinational.condition(inputs)
            found.append((when, measure.leakage(values[f"p{k}"], levels, outputs, corner.vdd, f"{name} when {when}")))
        return found

    return job


def jobs(cell, corner, netlist):
    name, driver = cell.name, TRISTATES[cell.name]
    loads = combinational.loads(cell, driver.output)
    side = driver.levels(0, True)
    del side[driver.data]
    found = []
    for i, slew in enumerate(SLEWS):
        found += [((name, "arc", i), combinational.arc_job(cell, corner, netlist, driver.data, driver.output, side, "negative", slew, loads)),
                  ((name, "enable", i), enable_job(name, driver, corner, netlist, slew, loads)),
                  ((name, "release", i), release_job(name, driver, corner, netlist, slew))]
    for pin in (driver.data, driver.enable, driver.enable_bar, driver.output):
        found.append(((name, "capacitance", pin), capacitance_job(name, driver, corner, netlist, pin, loads[0])))
    found.append(((name, "leakage"), leakage_job(name, driver, corner, netlist)))
    return found


def assemble(cell, results, area):
    name, driver = cell.name, TRISTATES[cell.name]
    grid = (SLEWS, combinational.loads(cell, driver.output))

    def table(kind, edge, at, scale, template="delay"):
        return liberty.Table(template, grid, [[results[name, kind, i][j, edge][at] for j in range(len(grid[1]))]
                                              for i in range(len(SLEWS))], scale)

    def release(edge, at):
        # a released output does not move, so its transition is zero
        values = [[results[name, "release", i][edge] if at == 0 else 0.0] * len(grid[1]) for i in range(len(SLEWS))]
        return liberty.Table("delay", grid, values, liberty.TIME)

    def passive(edge, prefix=""):
        values = [results[name, "enable", i][0, "passive"][prefix + edge] for i in range(len(SLEWS))]
        return liberty.Table("passive", (SLEWS,), values, liberty.ENERGY)

    def timing_tables(kind):
        return {"cell_rise": table(kind, "rise", 0, liberty.TIME), "rise_transition": table(kind, "rise", 1, liberty.TIME),
                "cell_fall": table(kind, "fall", 0, liberty.TIME), "fall_transition": table(kind, "fall", 1, liberty.TIME)}

    def energy_tables(kind):
        return {"rise_power": table(kind, "rise", 2, liberty.ENERGY, "energy"), "fall_power": table(kind, "fall", 2, liberty.ENERGY, "energy")}

    output = liberty.Pin(driver.output, "output", function=cell.functions[driver.output], three_state=cell.three_state[driver.output],
                         capacitance=results[name, "capacitance", driver.output], max_capacitance=grid[1][-1])
    output.timings = [liberty.Timing(driver.data, "combinational", timing_tables("arc"), sense="negative_unate"),
                      liberty.Timing(driver.enable, "three_state_enable", timing_tables("enable"), sense="positive_unate"),
                      liberty.Timing(driver.enable, "three_state_disable", {"cell_rise": release("rise", 0), "rise_transition": release("rise", 1),
                                      "cell_fall": release("fall", 0), "fall_transition": release("fall", 1)},
                                     sense="negative_unate")]
    output.powers = [liberty.Power(energy_tables("arc"), related=driver.data), liberty.Power(energy_tables("enable"), related=driver.enable)]
    pins = [liberty.Pin(pin, "input", capacitance=results[name, "capacitance", pin], max_transition=SLEWS[-1])
            for pin in (driver.data, driver.enable, driver.enable_bar)]
    pins[0].powers.append(liberty.Power({"rise_power": passive("rise", "data_"), "fall_power": passive("fall", "data_")},
                                        when=cell.three_state[driver.output]))
    pins[1].powers.append(liberty.Power({"rise_power": passive("rise"), "fall_power": passive("fall")}))
    return liberty.Cell(name, area, pins + [output], leakage=results[name, "leakage"])
