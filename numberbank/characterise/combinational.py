from numberbank.characterise import deck, liberty, logic, measure
from numberbank.characterise.deck import TOGGLES, Run, Timeline
from numberbank.characterise.grid import LINE_LOADS, LINE_SETTLE, LOADS, QUICK_SLEW, SETTLE, SLEWS, STORAGE_LOADS
from numberbank.characterise.ngspice import CharacteriseError


def toggled(side, pin, slew, settle=SETTLE):
    """A timeline that holds the side inputs and toggles pin up and down, with the windows of the last two edges."""
    timeline = Timeline(side | {pin: 0}, settle)
    edges = [timeline.step([pin], slew) for _ in range(2 * TOGGLES)]
    return timeline, [timeline.window(k) for k in edges[-2:]]


def loads(cell, output):
    return STORAGE_LOADS if output in cell.light else LINE_LOADS if output in cell.heavy else LOADS


def settle(load):
    return LINE_SETTLE if load > LOADS[-1] else SETTLE


def switching(cell, side, pin):
    """The outputs that an edge of pin switches with the other inputs at side."""
    return [output for output in cell.outputs
            if logic.evaluate(logic.parse(cell.functions[output]), side | {pin: 0}) != logic.evaluate(logic.parse(cell.functions[output]), side | {pin: 1})]


def arc_job(cell, corner, netlist, pin, output, side, sense, slew, sweep):
    # the other outputs carry the lightest load; every output that switches charges its load
    others = [other for other in switching(cell, side, pin) if other != output]

    def tags(k):
        return [(f"l{k}_{'up' if rising else 'down'}", rising) for rising in (True, False)]

    def job(worker):
        runs = []
        for k, load in enumerate(sweep):
            timeline, windows = toggled(side, pin, slew, settle(load))
            run = Run(timeline.waves, {name: loads(cell, name)[0] for name in cell.outputs} | {output: load}, timeline.end)
            for (event, start, stop), (tag, input_rising) in zip(windows, tags(k)):
                rising = input_rising == (sense == "positive")
                run.measures += deck.edge_measures(tag, output, rising, corner.vdd, start, stop)
                run.measures += deck.supply_measures(tag, start, stop)
            runs.append(run)
        values = worker.run(f"{cell.name}_{pin}_{output}_{slew * 1e12:.0f}ps", deck.transient_deck(
            f"{cell.name} {pin} to {output} at {slew * 1e12:.4g} ps", corner, netlist, cell.name, runs))
        found = {}
        for k, load in enumerate(sweep):
            _, windows = toggled(side, pin, slew, settle(load))
            for (event, start, stop), (tag, input_rising) in zip(windows, tags(k)):
                rising = input_rising == (sense == "positive")
                delay, transition = measure.edge(values, tag, event, start, stop, corner.vdd, rising)
                charged = load + sum(loads(cell, other)[0] for other in others)
                found[k, "rise" if rising else "fall"] = delay, transition, measure.energy(values, tag, start, stop, corner.vdd, charged)
        return found

    return job


def capacitance_job(cell, corner, netlist, pin, sides):
    def job(worker):
        runs = []
        for k, side in enumerate(sides):
            timeline, windows = toggled(side, pin, QUICK_SLEW)
            run = Run(timeline.waves, {output: loads(cell, output)[0] for output in cell.outputs}, timeline.end)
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


def condition(vector):
    return " & ".join(pin if level else f"!{pin}" for pin, level in vector.items())


def leakage_job(cell, corner, netlist):
    trees = {output: logic.parse(cell.functions[output]) for output in cell.outputs}
    states = [(vector, {output: logic.evaluate(tree, vector) for output, tree in trees.items()}) for vector in logic.vectors(cell.inputs)]

    def job(worker):
        values = worker.run(f"{cell.name}_leakage", deck.operating_point_deck(f"{cell.name} leakage", corner, netlist, cell.name, states))
        found = []
        for k, (vector, outputs) in enumerate(states):
            levels = {pin: values[f"o{k}_{deck.node(pin)}"] for pin in outputs}
            found.append((condition(vector), measure.leakage(values[f"p{k}"], levels, outputs, corner.vdd, f"{cell.name} when {condition(vector) or 'at rest'}")))
        return found

    return job


def states(cell, pin, output):
    found = logic.sensitising(cell.functions[output], cell.inputs, pin)
    if len({sense for _, sense in found}) > 1:
        raise CharacteriseError(f"{cell.name}: {output} is not unate in {pin}")
    return found


def jobs(cell, corner, netlist):
    if list(cell.functions) != list(cell.outputs):
        raise CharacteriseError(f"{cell.name}: every output needs its function, in the order of the outputs")
    found = []
    for pin in cell.inputs:
        sides = []
        for output in cell.outputs:
            for k, (side, sense) in enumerate(states(cell, pin, output)):
                sides.append(side)
                for i, slew in enumerate(SLEWS):
                    found.append(((cell.name, "arc", pin, output, k, i), arc_job(cell, corner, netlist, pin, output, side, sense, slew, loads(cell, output))))
        if not sides:
            raise CharacteriseError(f"{cell.name}: no output depends on {pin}")
        unique = [dict(items) for items in dict.fromkeys(tuple(side.items()) for side in sides)]
        found.append(((cell.name, "capacitance", pin), capacitance_job(cell, corner, netlist, pin, unique)))
    found.append(((cell.name, "leakage"), leakage_job(cell, corner, netlist)))
    return found


def slowest(results, name, pin, output, count, slew, load, edge, at):
    """The greatest of a figure over the side states that let pin through to output."""
    return measure.greatest([results[name, "arc", pin, output, k, slew][load, edge][at] for k in range(count)], f"{name} {pin} to {output} {edge}")


def assemble(cell, results, area):
    pins = [liberty.Pin(pin, "input", capacitance=results[cell.name, "capacitance", pin], max_transition=SLEWS[-1]) for pin in cell.inputs]
    for output in cell.outputs:
        function = cell.functions[output]
        grid = (SLEWS, loads(cell, output))
        driven = liberty.Pin(output, "output", function=function, max_capacitance=grid[1][-1] if cell.inputs else None)
        for pin in cell.inputs:
            found = states(cell, pin, output)
            if not found:
                continue

            def table(template, edge, at, scale):
                values = [[slowest(results, cell.name, pin, output, len(found), i, j, edge, at) for j in range(len(grid[1]))] for i in range(len(SLEWS))]
                return liberty.Table(template, grid, values, scale)

            driven.timings.append(liberty.Timing(pin, "combinational", {
                "cell_rise": table("delay", "rise", 0, liberty.TIME), "rise_transition": table("delay", "rise", 1, liberty.TIME),
                "cell_fall": table("delay", "fall", 0, liberty.TIME), "fall_transition": table("delay", "fall", 1, liberty.TIME)},
                sense=f"{found[0][1]}_unate"))
            driven.powers.append(liberty.Power({"rise_power": table("energy", "rise", 2, liberty.ENERGY),
                                                "fall_power": table("energy", "fall", 2, liberty.ENERGY)}, related=pin))
        pins.append(driven)
    return liberty.Cell(cell.name, area, pins, leakage=results[cell.name, "leakage"])
