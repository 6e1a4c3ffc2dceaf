import argparse
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from numberbank.characterise.deck import GUARD, LONGEST_STEP, TIME_STEP, Wave, pwl, ramp
from numberbank.characterise.measure import settled
from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Worker, header, transient_options
from numberbank.estimates import spec
from numberbank.estimates.wires import WIRES, ladder

CELLS = ("nb_inv_4", "nb_nand2_2", "nb_readdrv_1")
SCHEMATIC = "cells/{cell}.spice"
RUNS = "build/estimates/readpath/{corner}"

# floorplan, in um
ROWS = 16
BITS = 8
ROW_HEIGHT = 3.36
PAIR_WIDTH = 5.28

SLEW = 80e-12
LOAD = 20e-15
EDGES = {"up": 0.5e-9, "down": 4.5e-9}
END = 8.5e-9

# RADDR[0] toggles with RADDR[3:1] at 111, so the read moves between words 14 and 15, at the far end of the
# predecode lines and the bitline; word 15 holds the data named by the case, word 14 the other value
NEW, OLD = 15, 14
SELECTED = {"up": NEW, "down": OLD}
CASES = {"d1": 1, "d0": 0}


@dataclass
class Result:
    edge: str
    data: int
    delay: float
    stages: list
    slew: float


def levels(tag):
    return {NEW: CASES[tag], OLD: 1 - CASES[tag]}


def read(tag, edge):
    """The data of the word that the edge selects."""
    return levels(tag)[SELECTED[edge]]


def netlist(corner, root, wires="dense"):
    metal1, metal2 = WIRES[wires]["metal1"], WIRES[wires]["metal2"]
    lines = [(root / SCHEMATIC.format(cell=cell)).read_text().strip() for cell in CELLS]
    wave = Wave(0).toggle(EDGES["up"], SLEW).toggle(EDGES["down"], SLEW)
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", f"vraddr raddr 0 pwl({pwl(wave.points(corner.vdd))})"]
    lines += [f"vd{row} d{row} 0 {level * corner.vdd:g}" for row, level in levels("d1").items()]

    # predecoders, each with the switching address on the NAND input next to the rail, the slower one; RADDR[1]
    # is 1, so lines 0 and 1 stay low and only load the address and its complement
    lines += ["xcomplement raddr a0b vdd vss nb_inv_4"]
    for value, literal in enumerate(("a0b", "raddr", "a0b", "raddr")):
        lines.append(f"xsa{value}n {'vdd' if value > 1 else 'vss'} {literal} sa{value}n vdd vss nb_nand2_2")
    lines += ["xsa2 sa2n sa2_0 vdd vss nb_inv_4", "xsa3 sa3n sa3_0 vdd vss nb_inv_4"]
    lines += ladder("sa2_", metal2, ROWS * ROW_HEIGHT, ROWS) + ladder("sa3_", metal2, ROWS * ROW_HEIGHT, ROWS)

    # word selects, SA on the input next to the rail; SB is high in rows 14 and 15 and low in the others
    for row in range(ROWS):
        line = "sa2" if row % 4 == 2 else "sa3" if row % 4 == 3 else None
        if line and row not in SELECTED.values():
            lines.append(f"xselect{row} vss {line}_{row + 1} rb{row}_0 vdd vss nb_nand2_2")
    for row in SELECTED.values():
        lines += [f"xselect{row} vdd sa{row % 4}_{row + 1} rb{row}_0 vdd vss nb_nand2_2", f"xenable{row} rb{row}_0 r{row}_0 vdd vss nb_inv_4"]
        lines += ladder(f"rb{row}_", metal1, BITS * PAIR_WIDTH, BITS) + ladder(f"r{row}_", metal1, BITS * PAIR_WIDTH, BITS)
        for bit in range(BITS - 1):
            lines.append(f"xdrive{row}_{bit} {('vdd', 'vss')[bit % 2]} r{row}_{bit + 1} rb{row}_{bit + 1} z{bit} vdd vss nb_readdrv_1")
        lines.append(f"xdrive{row}_{BITS - 1} d{row} r{row}_{BITS} rb{row}_{BITS} bl_{row + 1} vdd vss nb_readdrv_1")
    # the other bits' bitlines, as their wire alone
    lines += [f"cz{bit} z{bit} 0 {metal2[1] * ROWS * ROW_HEIGHT:.6g}" for bit in range(BITS - 1)]

    # bit 7's column
    lines += [f"xdrive{row}_{BITS - 1} {('vdd', 'vss')[row % 2]} vss vdd bl_{row + 1} vdd vss nb_readdrv_1"
              for row in range(ROWS) if row not in SELECTED.values()]
    lines += ladder("bl_", metal2, ROWS * ROW_HEIGHT, ROWS)
    lines += ["xoutput bl_0 rdata vdd vss nb_inv_4", f"cload rdata 0 {LOAD:g}"]
    return lines


def path(edge, data):
    """(cell, node, rising) of each stage from RADDR[0] to RDATA, for the edge that selects a word holding data."""
    row = SELECTED[edge]
    stages = [("nb_inv_4", "a0b", True)] if edge == "down" else []
    stages += [("nb_nand2_2", f"sa{row % 4}n", False), ("nb_inv_4", f"sa{row % 4}_{row + 1}", True),
               ("nb_nand2_2", f"rb{row}_{BITS}", False)]
    # a falling bitline waits for the driver's nmos, which R turns on; a rising one only for RB
    if data:
        stages.append(("nb_inv_4", f"r{row}_{BITS}", True))
    return stages + [("nb_readdrv_1", "bl_0", not data), ("nb_inv_4", "rdata", bool(data))]


def window(edge):
    event = EDGES[edge]
    later = [time for time in EDGES.values() if time > event]
    return event, event - ramp(SLEW) / 2, (min(later) - ramp(SLEW) / 2 if later else END) - GUARD


def cross(name, node, volts, rising, after):
    return f"meas tran {name} when v({node})={volts:.6g} {'rise' if rising else 'fall'}=1 td={after:.12g}"


def measures(tag, vdd):
    lines = []
    for edge in EDGES:
        data = read(tag, edge)
        _, start, stop = window(edge)
        name = f"{tag}_{edge}"
        lines += [cross(f"{name}_{k}", node, vdd / 2, rising, start) for k, (_, node, rising) in enumerate(path(edge, data))]
        lines += [cross(f"{name}_low", "bl_0", 0.1 * vdd, not data, start), cross(f"{name}_high", "bl_0", 0.9 * vdd, not data, start)]
        lines += [f"meas tran {name}_final find v(rdata) at={stop:.12g}", f"meas tran {name}_line find v(bl_0) at={stop:.12g}"]
    return lines


def write(corner, root, wires="dense"):
    lines = [f"* RADDR to RDATA read path at {corner.name}, {wires} wires",
             f"* generated by numberbank.estimates.readpath --corner {corner.name} --wires {wires} from {', '.join(SCHEMATIC.format(cell=cell) for cell in CELLS)}",
             header(corner), *netlist(corner, root, wires), transient_options(corner), ".control", "set num_threads=1"]
    for k, tag in enumerate(CASES):
        if k:
            lines += [f"alter vd{row} dc={level * corner.vdd:g}" for row, level in levels(tag).items()]
        lines.append(f"tran {TIME_STEP:.3g} {END + GUARD:.12g} 0 {LONGEST_STEP:.3g}")
        lines += measures(tag, corner.vdd)
        lines.append("destroy all")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def found(values, name):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise CharacteriseError(f"no value for {name}")
    return value


def results(values, vdd):
    measured = []
    for tag in CASES:
        for edge in EDGES:
            data = read(tag, edge)
            event, start, stop = window(edge)
            name = f"{tag}_{edge}"
            stages = path(edge, data)
            times = [found(values, f"{name}_{k}") for k in range(len(stages))]
            if not all(start <= time <= stop for time in times):
                raise CharacteriseError(f"{name}, a crossing lies outside its window")
            settled(found(values, f"{name}_final"), vdd, data, f"{name}, RDATA")
            settled(found(values, f"{name}_line"), vdd, not data, f"{name}, the bitline")
            spans = [(cell, later - earlier) for (cell, _, _), earlier, later in zip(stages, [event] + times, times)]
            slew = abs(found(values, f"{name}_high") - found(values, f"{name}_low"))
            measured.append(Result(edge, data, times[-1] - event, spans, slew))
    return measured


def worst(measured):
    if not measured:
        raise CharacteriseError("nothing was measured")
    return max(measured, key=lambda result: result.delay)


def limit(corner, root):
    """The read_delay row's max at the corner, in seconds, or None where the row names other corners."""
    return spec.limit(root, "read_delay", "max", corner)


def verdict(delay, most):
    return "PASS" if spec.meets(delay, "max", most) else "FAIL"


def label(result):
    return f"RADDR[0] {'rise' if result.edge == 'up' else 'fall'}, RDATA {'rise' if result.data else 'fall'}: {result.delay * 1e12:.0f} ps"


def describe(result):
    stages = ", ".join(f"{cell} {seconds * 1e12:.0f}" for cell, seconds in result.stages)
    return f"{label(result)} ({stages}); bitline 10-90 % {result.slew * 1e12:.0f} ps"


def estimate(corner, root, deck=None, wires="dense"):
    text = write(corner, root, wires)
    if deck:
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
    folder = root / RUNS.format(corner=corner.name)
    shutil.rmtree(folder, ignore_errors=True)
    return results(Worker(folder).run("readpath", text), corner.vdd)


def main():
    parser = argparse.ArgumentParser(prog="python -m numberbank.estimates.readpath")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--deck", type=Path, help="also write the deck here")
    parser.add_argument("--wires", choices=sorted(WIRES), default="dense")
    args = parser.parse_args()
    corner, root = CORNERS[args.corner], Path.cwd()
    try:
        most = limit(corner, root)
        measured = estimate(corner, root, args.deck, args.wires)
    except CharacteriseError as error:
        sys.exit(f"readpath: {error}")
    for result in measured:
        print(describe(result))
    slowest = worst(measured)
    if most is None:
        sys.exit(f"worst {label(slowest)}, FAIL: read_delay has no row at {corner.name}, so nothing was judged")
    judged = verdict(slowest.delay, most)
    print(f"worst {label(slowest)}, {judged} against read_delay {most * 1e12:.0f} ps at {corner.name}")
    if judged == "FAIL":
        sys.exit(1)


if __name__ == "__main__":
    main()
