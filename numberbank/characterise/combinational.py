from numberbank.characterise import deck, liberty, logic, measure
from numberbank.characterise.deck import TOGGLES, Run, Timeline
from numberbank.characterise.grid import LOADS, QUICK_SLEW, SLEWS
from numberbank.characterise.ngspice import CharacteriseError


def toggled(side, pin, slew):
    """A timeline that holds the side inputs and toggles pin up and down, with the windows of the last two edges."""
    timeline = Timeline(side | {pin: 0})
    edges = [timeline.step([pin], slew) for _ in range(2 * TOGGLES)]
    return timeline, [timeline.window(k) for k in edges[-2:]]


def arc_job(cell, corner, netlist, pin, side, sense, slew, loads):
    output = cell.outputs[0]

    def job(worker):
        runs = []
        for k, load in enumerate(loads):
            timeline, windows = toggled(side, pin, slew)
            run = Run(timeline.waves, {output: load}, timeline.end)
            for (event, start, stop), input_rising in zip(windows, (True, False)):
                tag = f"l{k}_{'up' if input_rising else 'down'}"
                rising = input_rising == (sense == "positive")
                run.measures += deck.edge_measures(tag, output, rising, corner.vdd, start, stop)
                run.measures += deck.supply_measures(tag, start, stop)
            runs.append(run)
        values = worker.run(f"{cell.name}_{pin}_{slew * 1e12:.0f}ps", deck.transient_deck(
            f"{cell.name} {pin} to {output} at {slew * 1e12:.4g} ps", corner, netlist, cell.name, runs))
        found = {}
        for k, load in enumerate(loads):
            _, windows = toggled(side, pin, slew)
            for (event, start, stop), input_rising in zip(windows, (True, False)):
                tag = f"l{k}_{'up' if input_rising else 'down'}"
                rising = input_rising == (sense == "positive")
                delay, transition = measure.edge(values, tag, event, start, stop, corner.vdd, rising)
                found[k, "rise" if rising else "fall"] = delay, transition, measure.energy(values, tag, start, stop, corner.vdd, load)
        return found

    return job


def capacitance_job(cell, corner, netlist, pin, sides):
    def job(worker):
        runs = []
        for k, side in enumerate(sides):
            timeline, windows = toggled(side, pin, QUICK_SLEW)
            run = Run(timeline.waves, {output: LOADS[0] for output in cell.outputs}, timeline.end)
            for (event, start, stop), rising in zip(windows, (True, False)):
                run.measures += deck.input_measures(f"s{k}_{'up' if rising else 'down'}", pin, start, stop)
            runs.append(run)
        values = worker.run(f"{cell.name}_{pin}_capacitance", deck.transient_deck(
            f"{cell.name} {pin} capacitance", corner, netlist, cell.name, runs))
        found = []
        for k, side in enumerate(sides):
            _, windows = toggled(side, pin, QUICK_SLEW)
            for (event, start, stop), rising in zip(windows, (True, False)):
                found.append(measure.capacitance(values, f"s{k}_{'up' if rising else 'down'}", start, stop, corner.vdd, rising))
        return measure.mean(found, f"{cell.name} {pin} capacitance")

    return job


def leakage_job(cell, corner, netlist, function):
    tree = logic.parse(function)
    states = [(vector, {cell.outputs[0]: logic.evaluate(tree, vector)}) for vector in logic.vectors(cell.inputs)]

    def job(worker):
        values = worker.run(f"{cell.name}_leakage", deck.operating_point_deck(f"{cell.name} leakage", corner, netlist, cell.name, states))
        found = []
        for k, (vector, outputs) in enumerate(states):
            levels = {pin: values[f"o{k}_{deck.node(pin)}"] for pin in outputs}
            when = " & ".join(pin if level else f"!{pin}" for pin, level in vector.items())
            found.append((when, measure.leakage(values[f"p{k}"], levels, outputs, corner.vdd, f"{cell.name} when {when}")))
        return found

    return job


def jobs(cell, corner, netlist):
    if len(cell.outputs) != 1 or list(cell.functions) != list(cell.outputs):
        raise CharacteriseError(f"{cell.name}: only cells with one output and its function are characterised as logic")
    function = cell.functions[cell.outputs[0]]
    found = []
    for pin in cell.inputs:
        states = logic.sensitising(function, cell.inputs, pin)
        senses = {sense for _, sense in states}
        if len(senses) != 1:
            raise CharacteriseError(f"{cell.name}: {pin} is not unate in {function!r}")
        for k, (side, sense) in enumerate(states):
            for i, slew in enumerate(SLEWS):
                found.append(((cell.name, "arc", pin, k, i), arc_job(cell, corner, netlist, pin, side, sense, slew, LOADS)))
        found.append(((cell.name, "capacitance", pin), capacitance_job(cell, corner, netlist, pin, [side for side, _ in states])))
    found.append(((cell.name, "leakage"), leakage_job(cell, corner, netlist, function)))
    return found


def slowest(results, name, pin, count, slew, load, edge, at):
    """The greatest of a figure over the side states that let pin through."""
    return measure.greatest([results[name, "arc", pin, k, slew][load, edge][at] for k in range(count)], f"{name} {pin} {edge}")


def assemble(cell, results, area):
    function = cell.functions[cell.outputs[0]]
    output = liberty.Pin(cell.outputs[0], "output", function=function, max_capacitance=LOADS[-1])
    pins = []
    for pin in cell.inputs:
        states = logic.sensitising(function, cell.inputs, pin)
        sense = states[0][1]
        grid = (SLEWS, LOADS)

        def table(template, edge, at, scale):
            values = [[slowest(results, cell.name, pin, len(states), i, j, edge, at) for j in range(len(LOADS))] for i in range(len(SLEWS))]
            return liberty.Table(template, grid, values, scale)

        output.timings.append(liberty.Timing(pin, "combinational", {
            "cell_rise": table("delay", "rise", 0, liberty.TIME), "rise_transition": table("delay", "rise", 1, liberty.TIME),
            "cell_fall": table("delay", "fall", 0, liberty.TIME), "fall_transition": table("delay", "fall", 1, liberty.TIME)},
            sense=f"{sense}_unate"))
        output.powers.append(liberty.Power({"rise_power": table("energy", "rise", 2, liberty.ENERGY),
                                            "fall_power": table("energy", "fall", 2, liberty.ENERGY)}, related=pin))
        pins.append(liberty.Pin(pin, "input", capacitance=results[cell.name, "capacitance", pin], max_transition=SLEWS[-1]))
    return liberty.Cell(cell.name, area, pins + [output], leakage=results[cell.name, "leakage"])
