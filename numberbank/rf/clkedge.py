import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from numberbank.characterise.deck import Wave, ports, pwl, ramp
from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Corner, Worker, header, kit_folder
from numberbank.rf import array, block
from numberbank.rf.block import levels, storage
from numberbank.rf.cost import transient_share

NAME, WORDS, BITS, ADDRESS = array.NAME, array.WORDS, array.BITS, array.ADDRESS
RUNS = "build/rf_clkedge/{name}"
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVER = "sg13g2_buf_2"

# word 0 has the most P and PB wiring; it starts at 0 and takes 0xFF and then 0x00
WORD = 0
DATA = (0xFF, 0x00)
RADDR = 5
# CLK source edges at the 50 % point, in ns; the inputs change between the two writes
EDGES = (0.8, 3.8)
HIGH = 1.5
CHANGE = 2.25
END = 5.8
SOURCE_SLEW = 60e-12
# CLK through a kit buffer with extra load, or a straight ramp on the pin
CLOCKS = {"buffer": 150e-15, "ramp": 0.5e-9}
# the 20-80 % rise at the pin that the buffered CLK must give, in s; the views accept up to 0.5 ns
BUFFERED = (0.45e-9, 0.5e-9)
RAMP_TOLERANCE = 0.01
# the inputs must move this long after word 0's latches have closed, in s
CLOSED = 100e-12
MISMATCH = {"MOSlv", "MOShv"}
# the buffered CLK runs again with signoff's options, which give its figures; the two may differ by this much
CONFIRMED = ("buffer",)
AGREE_PS = 2.0
FIGURES = ("chain_ps", "width_ps", "pb_low_ps", "clk_slew_ps", "close_ps")


@dataclass(frozen=True)
class Case:
    clock: str
    corner: Corner
    # None for nominal devices, else the seed of a sample of the kit's mismatch models
    sample: int = None
    # the ramp's 20-80 % rise and the high phase of CLK, at their sources, in ns
    slew: float = CLOCKS["ramp"] * 1e9
    high: float = HIGH


def table():
    """The storage before the first write: word 0 at 0, the others at the array bench's pattern."""
    found = list(array.pattern(array.SEED))
    found[WORD] = 0
    return tuple(found)


def written():
    found = list(table())
    found[WORD] = DATA[-1]
    return tuple(found)


def source_waves(high=HIGH):
    """{pin: Wave} at the sources, CLK included."""
    found = {"clk": Wave(0), "we": Wave(1)}
    found |= {f"waddr{bit}": Wave(level) for bit, level in enumerate(levels(WORD, ADDRESS))}
    found |= {f"raddr{bit}": Wave(level) for bit, level in enumerate(levels(RADDR, ADDRESS))}
    found |= {f"din{bit}": Wave(level) for bit, level in enumerate(levels(DATA[0], BITS))}
    for edge in EDGES:
        found["clk"].toggle(edge * 1e-9, SOURCE_SLEW).toggle((edge + high) * 1e-9, SOURCE_SLEW)
    for bit, (old, new) in enumerate(zip(levels(DATA[0], BITS), levels(DATA[1], BITS))):
        if old != new:
            found[f"din{bit}"].toggle((EDGES[0] + CHANGE) * 1e-9, SOURCE_SLEW)
    return found


def mismatch_header(corner, seed):
    """Models as signoff gives them for a mismatch sample: the MOS sections with mismatch, and the seed."""
    lines = []
    for line in header(corner).splitlines():
        library = next((name for name in MISMATCH if f"corner{name}.lib " in line), None)
        if library:
            line += "_mismatch"
        elif line.startswith(".option seed="):
            line = f".option seed={seed}"
        lines.append(line)
    return "\n".join(lines)


def deck(case, netlist, models=None, tight=False):
    corner = case.corner
    vdd = corner.vdd
    order = ports(netlist, NAME)
    nodes = [block.node(port) for port in order]
    waves = source_waves(case.high)
    outputs = [f"rdata{bit}" for bit in range(BITS)]
    wanted = set(waves) | set(outputs) | {"vdd", "vss"}
    if set(nodes) != wanted:
        raise CharacteriseError(f"{NAME} has ports that the bench does not drive or read: {sorted(set(nodes) ^ wanted)}")
    kit = kit_folder().parent.parent / KIT_CELLS
    if not kit.is_file():
        raise CharacteriseError(f"no kit cell netlist {kit}")
    how = f"CLK through {DRIVER} with {CLOCKS['buffer'] * 1e15:g} fF" if case.clock == "buffer" else \
        f"CLK from a {case.slew:g} ns ramp"
    lines = [f"* {NAME} writing word {WORD} at {corner.name}, {vdd:g} V, {corner.temperature:g} C, {how}",
             models or (header(corner) if case.sample is None else mismatch_header(corner, case.sample)),
             f".include {kit}", f".include {Path(netlist).resolve()}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"x1 {' '.join(nodes)} {NAME}"]

    # every input through a kit buffer, CLK alone as the case says
    if case.clock == "ramp":
        waves["clk"] = Wave(waves["clk"].start, [(time, case.slew * 1e-9) for time, _ in waves["clk"].edges])
    for pin, wave in waves.items():
        if pin == "clk" and case.clock == "ramp":
            lines.append(f"vclk clk 0 pwl({pwl(wave.points(vdd))})")
            continue
        lines += [f"v{pin} {pin}_source 0 pwl({pwl(wave.points(vdd))})", f"xdrive_{pin} {pin} {pin}_source vdd vss {DRIVER}"]
    if case.clock == "buffer":
        lines.append(f"cclk clk 0 {CLOCKS['buffer']:g}")
    lines += [f"c{pin} {pin} 0 {block.LOAD:g}" for pin in outputs]

    cells = [(word, bit) for word in range(WORDS) for bit in range(BITS)]
    start = table()
    lines += [".ic " + " ".join(f"v({storage(word, bit)})={vdd * (start[word] >> bit & 1):g}" for word, bit in cells[k:k + BITS])
              for k in range(0, len(cells), BITS)]
    # at -40 C with mismatch the first Newton step of the operating point can meet a singular matrix on a node
    # between off devices, which gmin stepping then mends; the operating point starts with gmin stepping instead
    lines.append(".option noopiter")
    first = min(time - ramp(slew) / 2 for wave in waves.values() for time, slew in wave.edges) - block.GUARD
    between = (EDGES[0] + CHANGE) * 1e-9 - ramp(SOURCE_SLEW) / 2 - block.GUARD
    columns = ["v(clk)", "v(x1.clkdb)", "v(x1.pclk)", f"v(x1.p{WORD})", f"v(x1.pb{WORD})"] + [f"v(x1.d{bit})" for bit in range(BITS)]
    lines += [block.options(corner, tight), ".control", "set num_threads=1",
              "save " + " ".join(columns + [f"v({storage(word, bit)})" for word, bit in cells]),
              f"tran {block.TIME_STEP:.3g} {END * 1e-9 + block.GUARD:.12g} 0 {block.LONGEST_STEP:.3g}"]
    lines += [f"meas tran start_{word}_{bit} find v({storage(word, bit)}) at={first:.12g}" for word, bit in cells]
    lines += [f"meas tran first_{bit} find v({storage(WORD, bit)}) at={between:.12g}" for bit in range(BITS)]
    lines += [f"meas tran end_{word}_{bit} find v({storage(word, bit)}) at={END * 1e-9:.12g}" for word, bit in cells]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {block.WAVES} {' '.join(columns)}", "rusage all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""]), columns


def rise(times, volts, vdd, start, until):
    """The 20-80 % rise time of the last rise between start and until, in s."""
    low = block.last_crossing(times, volts, 0.2 * vdd, start, until, True)
    high = block.last_crossing(times, volts, 0.8 * vdd, start, until, True)
    if low is None or high is None or high <= low:
        raise CharacteriseError(f"CLK does not rise through 20 % and 80 % between {start * 1e9:g} and {until * 1e9:g} ns")
    return high - low


def high_time(times, volts, vdd, start, until, rising=True):
    """How long a line stays on the active side of 50 % between start and until, in s (high, or low when not rising),
    0 for a runt that never reaches it."""
    on = block.last_crossing(times, volts, vdd / 2, start, until, rising)
    off = block.last_crossing(times, volts, vdd / 2, start, until, not rising)
    if on is None and off is None:
        return 0.0
    if on is None or off is None or off <= on:
        raise CharacteriseError(f"no whole pulse between {start * 1e9:g} and {until * 1e9:g} ns")
    return off - on


def evaluate(values, waves, case):
    """The figures of one run; fails on a run that does not test what it should."""
    vdd = case.corner.vdd
    times = waves["time"]
    block.check_storage(values, table(), vdd, BITS, "start")
    # each write from the start of its CLK edge, at the slowest ramp, to the start of the next
    lead = ramp(max(CLOCKS["ramp"], case.slew * 1e-9, SOURCE_SLEW)) / 2
    windows = [(edge * 1e-9 - lead, (edge + EDGES[1] - EDGES[0]) * 1e-9 - lead) for edge in EDGES]
    windows[-1] = (windows[-1][0], END * 1e-9)

    slews = [rise(times, waves["v(clk)"], vdd, *window) for window in windows]
    if case.clock == "buffer":
        low, high = BUFFERED
        if not all(low <= slew <= high for slew in slews):
            raise CharacteriseError(f"the buffered CLK rises in {', '.join(f'{slew * 1e12:.0f}' for slew in slews)} ps at the pin, "
                                    f"not {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    elif not all(abs(slew - case.slew * 1e-9) <= RAMP_TOLERANCE * case.slew * 1e-9 for slew in slews):
        raise CharacteriseError(f"the CLK ramp rises in {', '.join(f'{slew * 1e12:.0f}' for slew in slews)} ps at the pin")

    # the data change comes after the first write has closed, and has settled before the second opens
    close = array.close_time(waves, WORD, vdd, *windows[0])
    moves = (EDGES[0] + CHANGE) * 1e-9 - ramp(SOURCE_SLEW) / 2
    if moves - close < CLOSED:
        raise CharacteriseError(f"DIN moves {(moves - close) * 1e12:.0f} ps after word {WORD} closes, less than {CLOSED * 1e12:.0f} ps")
    pclk = block.last_crossing(times, waves["v(x1.pclk)"], block.SETTLED * vdd, *windows[1], True)
    if pclk is None:
        raise CharacteriseError("PCLK does not rise in the second write")
    for bit in range(BITS):
        block.settled(waves, f"v(x1.d{bit})", vdd, pclk, DATA[1] >> bit & 1, f"data line {bit}")

    missing = [f"first_{bit}" for bit in range(BITS) if values.get(f"first_{bit}") is None]
    if missing:
        raise CharacteriseError(f"no value for {', '.join(missing)}")
    wrong = [f"word {WORD} bit {bit} at {values[f'first_{bit}']:.3f} V after the write of {DATA[0]:#04x}"
             for bit in range(BITS) if abs(values[f"first_{bit}"] - vdd * (DATA[0] >> bit & 1)) > block.STORAGE_BAND * vdd]
    wrong += [f"{node} at the end" for node in block.storage_errors(values, written(), vdd, BITS, "end")]
    clk = block.last_crossing(times, waves["v(clk)"], vdd / 2, *windows[1], True)
    clkdb = block.last_crossing(times, waves["v(x1.clkdb)"], vdd / 2, *windows[1], False)
    if clk is None or clkdb is None or clkdb <= clk:
        raise CharacteriseError("CLKDB does not fall after CLK rises in the second write")
    return {"writes": int(not wrong), "chain_ps": (clkdb - clk) * 1e12,
            "width_ps": high_time(times, waves[f"v(x1.p{WORD})"], vdd, *windows[1]) * 1e12,
            "pb_low_ps": high_time(times, waves[f"v(x1.pb{WORD})"], vdd, *windows[1], rising=False) * 1e12,
            "clk_slew_ps": max(slews) * 1e12, "close_ps": (close - EDGES[0] * 1e-9) * 1e12, "wrong": wrong}


def simulate(case, folder, netlist, models=None, tight=False):
    worker = Worker(folder)
    text, columns = deck(case, netlist, models, tight)
    (worker.folder / block.WAVES).unlink(missing_ok=True)
    values = worker.run(NAME, text)
    share = transient_share((worker.folder / f"{NAME}.log").read_text())
    found = evaluate(values, block.read_table(worker.folder / block.WAVES, columns), case)
    return found | {"cpu_s": worker.cpu_s, "transient_s": worker.cpu_s * share, "simulated_ns": END}


def disagreements(block_run, tight_run):
    """What the two option sets disagree on; the widths only count where both write, since the row fails
    whenever signoff's options do not."""
    if block_run["writes"] != tight_run["writes"]:
        return [f"writes {block_run['writes']} with the block's options and {tight_run['writes']} with signoff's"]
    wrong = []
    if not tight_run["writes"]:
        return wrong
    for figure in ("width_ps", "pb_low_ps"):
        if abs(block_run[figure] - tight_run[figure]) > AGREE_PS:
            wrong.append(f"{figure} {block_run[figure]:.1f} with the block's options and {tight_run[figure]:.1f} with signoff's")
    return wrong


def bench(case, folder, netlist, models=None):
    """The figures of a case; a buffered CLK runs with both option sets side by side and reports signoff's."""
    folder = Path(folder)
    if case.clock not in CONFIRMED:
        return simulate(case, folder, netlist, models)
    with ThreadPoolExecutor(2) as pool:
        block_run, tight_run = pool.map(lambda tight: simulate(case, folder / ("tight" if tight else "block"), netlist, models, tight),
                                        (False, True))
    wrong = disagreements(block_run, tight_run)
    if wrong:
        raise CharacteriseError("the block's options disagree with signoff's: " + "; ".join(wrong))
    return tight_run | {"cpu_s": block_run["cpu_s"] + tight_run["cpu_s"], "runs": {"block": block_run, "tight": tight_run}}


def printed(found):
    return "\n".join([f"writes = {found['writes']}"] + [f"{name} = {found[name]:.1f}" for name in FIGURES])


def signoff_case(clock):
    """The case of signoff's corner and sample, from its environment."""
    try:
        corner = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError):
        raise CharacteriseError("signoff's corner, process, VDD or temperature is missing or no number") from None
    paths = {key: Path(os.environ.get(key, "")) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for key, path in paths.items():
        if not os.environ.get(key) or not path.exists():
            raise CharacteriseError(f"{key} names no file or folder")
    return Case(clock, corner), paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numberbank.rf.clkedge",
                                     description="a write of 0xFF and then 0x00 into word 0 of the extracted register file, "
                                                 "with a slow CLK edge")
    parser.add_argument("--clock", choices=sorted(CLOCKS), required=True)
    parser.add_argument("--signoff", action="store_true", help="run as signoff's bench command, from its environment")
    parser.add_argument("--process", choices=sorted(CORNERS), default="ss")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--sample", type=int, help="a sample of the kit's mismatch models, by its seed")
    parser.add_argument("--slew", type=float, default=CLOCKS["ramp"] * 1e9, help="the ramp's 20-80 %% rise in ns")
    parser.add_argument("--high", type=float, default=HIGH, help="the high phase of CLK at its source in ns")
    args = parser.parse_args(argv)
    try:
        if args.signoff:
            case, paths = signoff_case(args.clock)
            found = bench(case, paths["SIGNOFF_DIR"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_HEADER"].read_text())
        else:
            corner = Corner(args.process, args.process, args.vdd, args.temp)
            case = Case(args.clock, corner, args.sample, args.slew, args.high)
            netlist = Path(array.NETLIST.format(name=NAME))
            if not netlist.exists():
                raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
            name = f"{args.clock}_{args.process}_{args.vdd:g}V_{args.temp:g}C_{args.slew:g}ns_{args.high:g}ns" \
                + (f"_sample{args.sample}" if args.sample is not None else "")
            found = bench(case, RUNS.format(name=name), netlist)
    except CharacteriseError as error:
        print(f"numberbank.rf.clkedge: {error}", file=sys.stderr)
        return 1
    print(printed(found))
    for name, run in found.get("runs", {"block": found}).items():
        print(f"{name}: width_ps {run['width_ps']:.1f}, cpu_s {run['cpu_s']:.1f}, transient_s {run['transient_s']:.1f}", file=sys.stderr)
    for line in found["wrong"]:
        print(f"wrong: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
