import argparse
import json
import os
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from numberbank.characterise.deck import Wave, ramp
from numberbank.characterise.ngspice import CORNERS, CharacteriseError, Worker
from numberbank.rf import block
from numberbank.rf.block import levels
from numberbank.rf.cost import disagreements, transient_share

NAME = "rf16x8"
WORDS, BITS, ADDRESS = 16, 8, 4
NETLIST = "build/extracted/{name}.spice"
RUNS = "build/rf_array/{corner}_seed{seed}"
REPORT = "report.json"
# write cycle, and the fixed time after each CLK edge at which WADDR, DIN and WE change, in ns
PERIOD = {"tt": 1.5, "ss": 2.0, "ff": 1.5}
AFTER = {"tt": 1.0, "ss": 1.5, "ff": 1.0}
SLOT = 1.6
# RDATA is sampled this long before the next RADDR edge, 1.5 ns after its own
SAMPLE = 0.1
LEAD = 0.3
# the first input movement must come this long after the written word's latches have closed
CLOSED = 0.1
SEED = 0
# the segments that the kit array runs as well, with the same inputs from the same operating point
KIT_SEGMENTS = ("pass2", "read2")
# where the block's options are compared with signoff's, on the slowest read and the first write of pass 2
COMPARED = "ss"
# from an input's 50 % point back to its first movement, in ns
HALF = ramp(block.SLEW) / 2 * 1e9
LINES = [f"wsa{k}" for k in range(4)] + [f"wsb{k}" for k in range(4)] + [f"d{bit}" for bit in range(BITS)]


@dataclass(frozen=True)
class Step:
    kind: str
    word: int
    data: int = 0

    @property
    def inputs(self):
        return self.word, self.data, int(self.kind == "write")


@dataclass(frozen=True)
class Window:
    name: str
    kind: str
    start: float
    end: float
    step: Step
    # (WADDR, DIN, WE, RADDR) before the window and at its end
    before: tuple
    after: tuple


@dataclass
class Segment:
    """Cycles and read slots from an operating point with the storage set to table, times in ns."""

    name: str
    table: tuple
    waddr: int
    din: int
    we: int
    raddr: int
    steps: list
    period: float
    after: float
    lead: float = LEAD
    # whether its cycles and slots count in the energy figures
    measured: bool = True

    @property
    def times(self):
        found, time = [], self.lead
        for step in self.steps:
            found.append(time)
            time += SLOT if step.kind == "read" else self.period
        return found + [time]

    @property
    def end(self):
        return self.times[-1]

    def changes(self):
        """[(time, (WADDR, DIN, WE))] of each change of the write inputs, with the time of its 50 % point."""
        found, now, edge = [], (self.waddr, self.din, self.we), None
        for step, time in zip(self.steps, self.times):
            if step.kind == "read":
                continue
            if step.inputs != now:
                if edge is None:
                    raise CharacteriseError(f"segment {self.name} does not start with the inputs of its first cycle")
                change = edge + self.after
                if change + HALF > time - HALF:
                    raise CharacteriseError(f"segment {self.name}: the inputs change at {change:g} ns, into the CLK edge at {time:g} ns")
                found.append((change, step.inputs))
                now = step.inputs
            edge = time
        return found

    def inputs(self, time):
        """(WADDR, DIN, WE, RADDR) at time."""
        now, raddr = (self.waddr, self.din, self.we), self.raddr
        for change, inputs in self.changes():
            if change < time:
                now = inputs
        for step, start in zip(self.steps, self.times):
            if step.kind == "read" and start < time:
                raddr = step.word
        return now + (raddr,)

    def waves(self, bits, address):
        found = {"clk": Wave(0), "we": Wave(self.we)}
        found |= {f"waddr{bit}": Wave(level) for bit, level in enumerate(levels(self.waddr, address))}
        found |= {f"din{bit}": Wave(level) for bit, level in enumerate(levels(self.din, bits))}
        found |= {f"raddr{bit}": Wave(level) for bit, level in enumerate(levels(self.raddr, address))}
        now = (self.waddr, self.din, self.we)
        for change, inputs in self.changes():
            for name, old, new, width in zip(("waddr", "din", "we"), now, inputs, (address, bits, 1)):
                for bit, (a, b) in enumerate(zip(levels(old, width), levels(new, width))):
                    if a != b:
                        found[name if name == "we" else f"{name}{bit}"].toggle(change * 1e-9, block.SLEW)
            now = inputs
        raddr = self.raddr
        for step, time in zip(self.steps, self.times):
            if step.kind == "read":
                for bit, (a, b) in enumerate(zip(levels(raddr, address), levels(step.word, address))):
                    if a != b:
                        found[f"raddr{bit}"].toggle(time * 1e-9, block.SLEW)
                raddr = step.word
            else:
                found["clk"].toggle(time * 1e-9, block.SLEW).toggle((time + self.period / 2) * 1e-9, block.SLEW)
        return found

    def stored(self, time=float("inf")):
        table = list(self.table)
        for step, edge in zip(self.steps, self.times):
            if step.kind == "write" and edge < time:
                table[step.word] = step.data
        return tuple(table)

    def windows(self):
        """The energy windows: each write whose word RADDR does not show, each idle cycle, each read that moves RADDR."""
        found = []
        if not self.measured:
            return found
        for k, (step, time, following) in enumerate(zip(self.steps, self.times, self.times[1:])):
            start, end = time - block.OPENS, following - block.OPENS
            before, after = self.inputs(start), self.inputs(end)
            if step.kind == "write" and step.word == before[3] or step.kind == "read" and before[3] == step.word:
                continue
            found.append(Window(f"{self.name}.{step.kind}{k}", step.kind, start, end, step, before, after))
        return found

    def slot(self, k, lead=LEAD):
        """Step k alone, from the operating point of its start."""
        step, time = self.steps[k], self.times[k]
        waddr, din, we, raddr = self.inputs(time - HALF)
        if step.kind != "read":
            waddr, din, we = step.inputs
        return Segment(f"{self.name}.slot{k}", self.stored(time), waddr, din, we, raddr, [step], self.period, self.after, lead)


def timed(chosen):
    """The (word, bit, value) cases whose RDATA bit changes, and so is timed, in some read of the segments."""
    found = set()
    for segment in chosen:
        for k, step in enumerate(segment.steps):
            if step.kind == "read":
                stored, before = segment.stored(segment.times[k]), segment.inputs(segment.times[k] - HALF)[3]
                found |= {(step.word, bit, stored[step.word] >> bit & 1) for bit in range(BITS)
                          if (stored[step.word] ^ stored[before]) >> bit & 1}
    return found


def pattern(seed):
    """D(a), a different byte at every address."""
    return random.Random(seed).sample(range(2 ** BITS), WORDS)


def segments(corner, seed=SEED, shuffle=False):
    """pass 1, read 1, pass 2 with the idle cycles, and read 2, each from the storage that the ones before leave."""
    data = pattern(seed)
    inverse = [~value & 2 ** BITS - 1 for value in data]
    order = random.Random(seed + 1).sample(range(WORDS), WORDS) if shuffle else list(range(WORDS))
    reads = random.Random(seed + 2).sample(range(WORDS), WORDS) if shuffle else list(range(WORDS))
    period, after = PERIOD[corner], AFTER[corner]
    last, first = order[-1], order[0]
    return [
        Segment("pass1", tuple(inverse), first, data[first], 1, WORDS - 1,
                [Step("write", word, data[word]) for word in order], period, after, measured=False),
        Segment("read1", tuple(data), last, data[last], 0, WORDS - 1, [Step("read", word) for word in reads], period, after),
        Segment("pass2", tuple(data), last, inverse[last], 1, 0,
                [Step("write", word, inverse[word]) for word in reversed(order)] + [Step("idle", 0, data[0])] * 2, period, after),
        Segment("read2", tuple(inverse), 0, data[0], 0, 0, [Step("read", word) for word in reads], period, after),
    ]


def extra(words=WORDS):
    return ["v(x1.pclk)"] + [f"v(x1.p{word})" for word in range(words)] + [f"v(x1.pb{word})" for word in range(words)] + \
        [f"v(x1.{line})" for line in LINES]


@dataclass
class Outcome:
    segment: Segment
    simulated_ns: float
    cpu_s: float
    transient_s: float
    errors: list
    # per read step: (k, delay in s or None, slowest bit)
    reads: list
    # per write: (k, word, close after the edge, first input movement after the edge), in s
    closes: list
    energies: dict
    leakage_w: float


def close_time(table, word, vdd, start, until):
    times = table["time"]
    p = block.last_crossing(times, table[f"v(x1.p{word})"], block.SETTLED * vdd, start, until, False)
    pb = block.last_crossing(times, table[f"v(x1.pb{word})"], (1 - block.SETTLED) * vdd, start, until, True)
    if p is None or pb is None:
        missing = "P does not fall below 10 %" if p is None else "PB does not rise above 90 %"
        raise CharacteriseError(f"{missing} of VDD at word {word} between {start * 1e9:g} and {until * 1e9:g} ns")
    return max(p, pb)


def shut(table, segment, k, vdd):
    """Fails when the gate of a word that cycle k does not write opens, as an intermediate select would open it."""
    step = segment.steps[k]
    start, until = segment.times[k] * 1e-9, segment.times[k + 1] * 1e-9
    inside = [index for index, time in enumerate(table["time"]) if start <= time <= until]
    for word in range(WORDS):
        if step.kind == "write" and word == step.word:
            continue
        high = max(table[f"v(x1.p{word})"][index] for index in inside)
        low = min(table[f"v(x1.pb{word})"][index] for index in inside)
        if high >= block.SETTLED * vdd or low <= (1 - block.SETTLED) * vdd:
            raise CharacteriseError(f"segment {segment.name}, {step.kind} {k}: the gate of word {word} opens (P up to {high:.3f} V, "
                                    f"PB down to {low:.3f} V)")


def expected(step):
    """{column: level} of the enable, select and data lines that a write or idle cycle needs."""
    waddr, din, we = step.inputs
    found = {"v(we)": we}
    found |= {f"v(x1.wsa{k})": int(waddr & 3 == k) for k in range(4)}
    found |= {f"v(x1.wsb{k})": int(waddr >> 2 == k) for k in range(4)}
    return found | {f"v(x1.d{bit})": din >> bit & 1 for bit in range(BITS)}


def check_writes(table, segment, vdd):
    """Each write's close and its first input movement; the select, data and enable lines settled before the next PCLK."""
    closes = []
    times = segment.times
    for k, step in enumerate(segment.steps):
        if step.kind == "read":
            continue
        edge, until = times[k] * 1e-9, times[k + 1] * 1e-9
        shut(table, segment, k, vdd)
        if step.kind != "write":
            continue
        close = close_time(table, step.word, vdd, edge, until)
        moves = (times[k] + segment.after - HALF) * 1e-9
        if moves - close < CLOSED * 1e-9:
            raise CharacteriseError(f"segment {segment.name}, write {k} of word {step.word}: the inputs move "
                                    f"{(moves - close) * 1e12:.0f} ps after the latches close, less than {CLOSED * 1e3:.0f} ps")
        closes.append((k, step.word, close - edge, moves - edge))
        if k + 1 == len(segment.steps) or segment.steps[k + 1].kind == "read":
            continue
        following = times[k + 1] * 1e-9
        if segment.steps[k + 1].kind == "write":
            pclk = block.last_crossing(table["time"], table["v(x1.pclk)"], block.SETTLED * vdd, following, times[k + 2] * 1e-9, True)
            if pclk is None:
                raise CharacteriseError(f"segment {segment.name}: PCLK does not rise after the CLK edge at {times[k + 1]:g} ns")
        else:
            pclk = following
        for line, level in expected(segment.steps[k + 1]).items():
            volts = block.at(table["time"], table[line], pclk)
            if block.level(volts, vdd) != level:
                raise CharacteriseError(f"segment {segment.name}: {line} is at {volts:.3f} V when PCLK rises at {pclk * 1e9:.4g} ns, "
                                        f"not settled {'high' if level else 'low'} after write {k}")
    return closes


def logic(volts, vdd):
    return int(volts > vdd / 2)


def check_reads(table, segment, vdd, bits):
    """([error], [(k, delay or None, slowest bit)]) of the read steps."""
    errors, reads = [], []
    times = table["time"]
    for k, step in enumerate(segment.steps):
        if step.kind != "read":
            continue
        start, sample = segment.times[k] * 1e-9, (segment.times[k + 1] - SAMPLE) * 1e-9
        wanted = segment.stored(segment.times[k])[step.word]
        slowest = None
        for bit in range(bits):
            column, level = f"v(rdata{bit})", wanted >> bit & 1
            volts = block.at(times, table[column], sample)
            if logic(volts, vdd) != level:
                errors.append(f"{segment.name}, read {k} of word {step.word}: RDATA[{bit}] at {volts:.3f} V, not {level}")
                continue
            if logic(block.at(times, table[column], start - HALF * 1e-9), vdd) == level:
                continue
            found = block.last_crossing(times, table[column], vdd / 2, start, sample, bool(level))
            if found is None:
                errors.append(f"{segment.name}, read {k} of word {step.word}: RDATA[{bit}] changes before its RADDR edge")
            elif slowest is None or found - start > slowest[0]:
                slowest = (found - start, bit)
        reads.append((k, None, None) if slowest is None else (k, slowest[0], slowest[1]))
    return errors, reads


def evaluate(values, table, segment, vdd, bits=BITS, address=ADDRESS):
    block.check_storage(values, segment.table, vdd, bits, "start")
    errors = [f"{segment.name}, storage at the end: {wrong}" for wrong in block.storage_errors(values, segment.stored(), vdd, bits, "end")]
    closes = check_writes(table, segment, vdd)
    missed, reads = check_reads(table, segment, vdd, bits)
    watts = block.driven(table, vdd, segment.waves(bits, address))
    leakage = watts[0]
    energies = {window.name: block.energy(table["time"], watts, window.start * 1e-9, window.end * 1e-9)
                - leakage * (window.end - window.start) * 1e-9 for window in segment.windows()}
    return errors + missed, reads, closes, energies, leakage


def simulate(corner, segment, folder, netlist, models=None, tight=False, name=NAME):
    worker = Worker(folder)
    text = block.deck(corner, netlist, name, segment, BITS, ADDRESS, tight, extra(), models)
    (worker.folder / block.WAVES).unlink(missing_ok=True)
    values = worker.run(name, text)
    share = transient_share((worker.folder / f"{name}.log").read_text())
    columns = block.columns(list(segment.waves(BITS, ADDRESS)), WORDS, BITS, extra())
    table = block.read_table(worker.folder / block.WAVES, columns)
    errors, reads, closes, energies, leakage = evaluate(values, table, segment, corner.vdd)
    return Outcome(segment, segment.end, worker.cpu_s, worker.cpu_s * share, errors, reads, closes, energies, leakage)


def mean(values, what):
    if not values:
        raise CharacteriseError(f"no {what} window")
    return sum(values) / len(values)


def figures(outcomes, slot):
    """The bench's figures from its segments and the slowest read run again with signoff's options."""
    by_kind = {"write": [], "read": [], "idle": []}
    for outcome in outcomes:
        for window in outcome.segment.windows():
            if window.name not in outcome.energies:
                raise CharacteriseError(f"no energy for the window {window.name}")
            by_kind[window.kind].append(outcome.energies[window.name])
    loose, tight = slowest(outcomes), slot.reads[0][1] if slot.reads else None
    if tight is None:
        raise CharacteriseError(f"the read of {slot.segment.name} moves no RDATA bit with signoff's options")
    return {"errors": sum(len(outcome.errors) for outcome in outcomes + [slot]),
            "read_ps": tight * 1e12, "read_block_ps": loose[2] * 1e12,
            "write_fj": mean(by_kind["write"], "write") * 1e15, "read_fj": mean(by_kind["read"], "read") * 1e15,
            "idle_fj": mean(by_kind["idle"], "idle") * 1e15}


def compared(runs):
    """{figure: (block options, signoff's)} of the read and the write slot, as cost.disagreements takes them."""
    found = {}
    for kind, figure in (("read", "read"), ("write", "write")):
        block_run, tight_run = runs[f"{kind}_block"], runs[f"{kind}_tight"]
        windows = block_run.segment.windows()
        if len(windows) != 1 or windows[0].name not in block_run.energies or windows[0].name not in tight_run.energies:
            raise CharacteriseError(f"the {kind} slot {block_run.segment.name} has no single energy window")
        found[f"{figure}_energy"] = (block_run.energies[windows[0].name], tight_run.energies[windows[0].name])
    delays = (runs["read_block"].reads[0][1] if runs["read_block"].reads else None, runs["read_tight"].reads[0][1])
    if delays[0] is None:
        raise CharacteriseError("the read slot moves no RDATA bit with the block's options")
    found["read_delay"] = delays
    return found


def slowest(outcomes):
    """(segment index, step, delay) of the slowest read over every segment."""
    found = [(index, k, delay) for index, outcome in enumerate(outcomes) for k, delay, _ in outcome.reads if delay is not None]
    if not found:
        raise CharacteriseError("no read moves an RDATA bit")
    return max(found, key=lambda item: item[2])


def run(corner_name, chosen, folder, netlist, models=None):
    corner = CORNERS[corner_name]
    folder = Path(folder)
    with ThreadPoolExecutor(len(chosen)) as pool:
        outcomes = list(pool.map(lambda segment: simulate(corner, segment, folder / segment.name, netlist, models), chosen))
    index, k, _ = slowest(outcomes)
    jobs = {"read_tight": (outcomes[index].segment.slot(k), True)}
    if corner_name == COMPARED:
        write = next(segment for segment in chosen if segment.windows() and segment.windows()[0].kind == "write")
        first = write.steps.index(write.windows()[0].step)
        jobs |= {"read_block": (outcomes[index].segment.slot(k), False), "write_block": (write.slot(first), False),
                 "write_tight": (write.slot(first), True)}
    with ThreadPoolExecutor(len(jobs)) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: simulate(corner, jobs[job][0], folder / job, netlist, models, tight=jobs[job][1]), jobs)))
    found = figures(outcomes, runs["read_tight"])
    found["errors"] += sum(len(runs[name].errors) for name in jobs if name != "read_tight")
    report = {"corner": corner_name, "figures": found, "segments": [described(outcome) for outcome in outcomes],
              "slots": {name: described(outcome) for name, outcome in runs.items()},
              "slowest": {"segment": outcomes[index].segment.name, "step": k}, "timed_cases": len(timed(chosen)),
              "kit_windows": [listed(window) for outcome in outcomes if outcome.segment.name in KIT_SEGMENTS
                              for window in outcome.segment.windows()]}
    if corner_name == COMPARED:
        comparison = compared(runs)
        report["comparison"] = {name: [value * (1e12 if name == "read_delay" else 1e15) for value in pair] for name, pair in comparison.items()}
        wrong = disagreements(comparison)
        if wrong:
            (folder / REPORT).write_text(json.dumps(report, indent=1) + "\n")
            raise CharacteriseError("the block's options disagree with signoff's: " + "; ".join(wrong))
    (folder / REPORT).write_text(json.dumps(report, indent=1) + "\n")
    return report


def listed(window):
    names = ("waddr", "din", "we", "raddr")
    return {"name": window.name, "kind": window.kind, "start_ns": round(window.start, 6), "end_ns": round(window.end, 6),
            "word": window.step.word, "data": window.step.data,
            "changes": {name: [old, new] for name, old, new in zip(names, window.before, window.after) if old != new}}


def described(outcome):
    segment = outcome.segment
    return {"name": segment.name, "simulated_ns": outcome.simulated_ns, "cpu_s": outcome.cpu_s, "transient_s": outcome.transient_s,
            "per_ns": outcome.transient_s / outcome.simulated_ns, "leakage_uw": outcome.leakage_w * 1e6,
            "errors": outcome.errors,
            "reads": [{"step": k, "word": segment.steps[k].word, "delay_ps": None if delay is None else delay * 1e12, "bit": bit}
                      for k, delay, bit in outcome.reads],
            "closes": [{"step": k, "word": word, "close_ps": close * 1e12, "moves_ps": moves * 1e12} for k, word, close, moves in outcome.closes],
            "energy_fj": {name: value * 1e15 for name, value in outcome.energies.items()}}


def printed(report):
    found = report["figures"]
    return "\n".join([f"errors = {found['errors']}", f"read_ps = {found['read_ps']:.1f}", f"write_fj = {found['write_fj']:.2f}",
                      f"read_fj = {found['read_fj']:.2f}", f"idle_fj = {found['idle_fj']:.2f}"])


def summary(report, source):
    """The figures, segment costs and comparison of a bench report, short enough to commit."""
    try:
        found = {"generator": f"python -m numberbank.rf.array --summary {source}", "corner": report["corner"], "figures": report["figures"],
                 "runs": [{key: run[key] for key in ("name", "simulated_ns", "cpu_s", "transient_s", "per_ns")}
                          for run in report["segments"] + list(report["slots"].values())]}
    except (KeyError, TypeError):
        raise CharacteriseError(f"{source} is not a report of the array bench") from None
    if "comparison" in report:
        found["comparison"] = report["comparison"]
    return found


def signoff_run():
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    if corner_name not in CORNERS:
        raise CharacteriseError(f"SIGNOFF_CORNER is {corner_name!r}, not one of {', '.join(CORNERS)}")
    if abs(float(os.environ.get("SIGNOFF_VDD", "nan")) - CORNERS[corner_name].vdd) > 1e-9:
        raise CharacteriseError(f"signoff's VDD {os.environ.get('SIGNOFF_VDD')} at {corner_name} is not {CORNERS[corner_name].vdd}")
    paths = {key: Path(os.environ.get(key, "")) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for key, path in paths.items():
        if not os.environ.get(key) or not path.exists():
            raise CharacteriseError(f"{key} names no file or folder")
    models = paths["SIGNOFF_HEADER"].read_text()
    return run(corner_name, segments(corner_name), paths["SIGNOFF_DIR"], paths["SIGNOFF_NETLIST"], models)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numberbank.rf.array",
                                     description="the array bench: every word written and read on the extracted register file")
    parser.add_argument("--signoff", action="store_true", help="run as signoff's bench command, from its environment")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--seed", type=int, help="another seed, with the addresses and data in a random order")
    parser.add_argument("--summary", metavar="REPORT", help="print the short form of a bench report and run nothing")
    args = parser.parse_args(argv)
    try:
        if args.summary:
            path = Path(args.summary)
            try:
                report = json.loads(path.read_text())
            except (OSError, ValueError):
                raise CharacteriseError(f"cannot read the report {path}") from None
            print(json.dumps(summary(report, args.summary), indent=1))
            return 0
        if args.signoff:
            report = signoff_run()
        else:
            seed = SEED if args.seed is None else args.seed
            folder = Path(RUNS.format(corner=args.corner, seed=seed))
            netlist = Path(NETLIST.format(name=NAME))
            if not netlist.exists():
                raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
            report = run(args.corner, segments(args.corner, seed, args.seed is not None), folder, netlist)
    except CharacteriseError as error:
        print(f"numberbank.rf.array: {error}", file=sys.stderr)
        return 1
    print(printed(report))
    for outcome in report["segments"] + list(report["slots"].values()):
        for error in outcome["errors"]:
            print(f"error: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
