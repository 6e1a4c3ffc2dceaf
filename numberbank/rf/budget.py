import argparse
import math
import sys
from dataclasses import dataclass

from numberbank.rf import array, clkedge, cost

# committed rates in CPU-s per simulated ns, and the fixed cost of reading the netlist in CPU-s a run;
# ss_cold is ss transistors at 1.08 V and -40 C, where the CLK edge benches run
BLOCK_RATE = {"tt": 13.05, "ss": 9.62, "ff": 12.44, "ss_cold": 8.62}
SIGNOFF_RATE = {"tt": 36.96, "ss": 34.41, "ff": 27.14, "ss_cold": 30.81}
FIXED_S = 52.8
# the CLK edge benches read the kit's cells as well and start their operating point with gmin stepping
CLKEDGE_FIXED_S = 60.6
# rf16x8_kit has no measured rate, so its runs are reserved at this multiple of rf16x8's rates and fixed cost, about
# its ratio of devices (26 against 14 a bit)
KIT_RESERVATION = 1.8
SCALE = {array.NAME: 1.0, f"{array.NAME}_kit": KIT_RESERVATION}

RUN_LIMIT_S = 12 * 60
CHAIN_LIMIT_S = 40 * 60
TOTAL_LIMIT_S = 120 * 60
CORES = 8
# the fault's copy and extraction, which runs no ngspice
COPY_S = 5 * 60

CORNERS = ("tt", "ss", "ff")
RATE_CORNERS = CORNERS + ("ss_cold",)
ARRAY_CORNERS = ("tt", "ss")
CLKEDGE_CORNER = "ss_cold"
CLKEDGE_SAMPLES = 16
PULSE_STEPS = 4
PULSE_CONFIRMED = ("ss", "ff")
FAULT_CORNER = "ss"
LIBERTY_CYCLES, LIBERTY_READS = 2, 4
# at each of two CLK slews, two writes with DIN, WADDR and WE moving at the hold (one for each edge) and one with
# the DIN edge 30 % short of it
HOLD_WRITES = 6


@dataclass(frozen=True)
class Run:
    name: str
    corner: str
    block_ns: float
    signoff_ns: float
    stage: str
    # names of runs of the same stage and corner that must end before this one starts
    after: tuple = ()
    block: str = array.NAME
    fixed_s: float = FIXED_S

    def __post_init__(self):
        if self.corner not in BLOCK_RATE:
            raise ValueError(f"run {self.name}: no committed rate at corner {self.corner!r}")
        if self.block not in SCALE:
            raise ValueError(f"run {self.name}: no rate for block {self.block!r}")
        for options, value in (("the block's", self.block_ns), ("signoff's", self.signoff_ns)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise ValueError(f"run {self.name} at {self.corner}: {value!r} ns with {options} options")

    @property
    def bench(self):
        return self.name.partition(".")[0]

    @property
    def key(self):
        return self.name, self.corner

    @property
    def cpu_s(self):
        return SCALE[self.block] * (self.block_ns * BLOCK_RATE[self.corner] + self.signoff_ns * SIGNOFF_RATE[self.corner] + self.fixed_s)


def serial(names, corner, ns, stage, options="block", first=()):
    """Runs of ns each that follow one another, after first."""
    found, previous = [], tuple(first)
    for name in names:
        found.append(Run(name, corner, ns if options == "block" else 0, ns if options == "signoff" else 0, stage, previous))
        previous = (name,)
    return found


def array_runs(corner, stage, block=array.NAME, names=None):
    """The array bench's segments side by side, then its slowest read slot with signoff's options and, where the
    options are compared, the same slot and the first write of pass 2 with each option set."""
    segments = [segment for segment in array.segments(corner) if names is None or segment.name in names]
    found = [Run(f"array.{segment.name}", corner, segment.end, 0, stage, block=block) for segment in segments]
    after = tuple(run.name for run in found)
    read = max(segment.slot(k).end for segment in segments for k, step in enumerate(segment.steps) if step.kind == "read")
    found.append(Run("array.read_tight", corner, 0, read, stage, after, block))
    if corner == array.COMPARED and names is None:
        write = next(segment for segment in segments if segment.windows() and segment.windows()[0].kind == "write")
        ns = write.slot(write.steps.index(write.windows()[0].step)).end
        found += [Run("array.read_block", corner, read, 0, stage, after, block), Run("array.write_block", corner, ns, 0, stage, after, block),
                  Run("array.write_tight", corner, 0, ns, stage, after, block)]
    return found


def landing():
    """Every block transient of a landing, in CI stage order."""
    runs = []

    # make cost
    # R-to-bitline hand calculation in the test suite
    runs.append(Run("rtobitline.slot", "ss", max(cost.SEQUENCE.read_slot(k, cost.LEAD).end for k in range(len(cost.SEQUENCE.reads))), 0,
                    "pytest"))

    # kit array
    kit = f"{array.NAME}_kit"
    runs += array_runs("tt", kit, kit, array.KIT_SEGMENTS)

    # rf16x8 array
    for corner in ARRAY_CORNERS:
        runs += array_runs(corner, array.NAME)

    # CLK edge benches: the buffered edge with both option sets side by side, the ramp on each mismatch sample
    runs += [Run("clkedge.block", CLKEDGE_CORNER, clkedge.END, 0, array.NAME, fixed_s=CLKEDGE_FIXED_S),
             Run("clkedge.signoff", CLKEDGE_CORNER, 0, clkedge.END, array.NAME, fixed_s=CLKEDGE_FIXED_S)]
    runs += [Run(f"clkramp.sample{k}", CLKEDGE_CORNER, clkedge.END, 0, array.NAME, fixed_s=CLKEDGE_FIXED_S)
             for k in range(1, CLKEDGE_SAMPLES + 1)]

    # reservations for the benches not built yet
    for corner in CORNERS:
        # the chain writes and the bisection steps in one run, DLY's delay changed by alterparam between them
        steps = serial(["pulse.bisect"], corner, array.LEAD + 2 * (1 + PULSE_STEPS) * array.PERIOD[corner], array.NAME)
        runs += steps
        if corner in PULSE_CONFIRMED:
            runs += serial(["pulse.confirm"], corner, array.LEAD + 2 * array.PERIOD[corner], array.NAME, "signoff", ("pulse.bisect",))
    for corner in CORNERS:
        cycles = array.LEAD + HOLD_WRITES * array.PERIOD[corner]
        runs += serial(["hold.writes"], corner, cycles, array.NAME)
        runs += serial(["hold.confirm"], corner, cycles, array.NAME, "signoff", ("hold.writes",))
    for corner in CORNERS:
        runs.append(Run("liberty.measure", corner, array.LEAD + LIBERTY_CYCLES * array.PERIOD[corner] + LIBERTY_READS * array.SLOT, 0, array.NAME))
    cycles = array.LEAD + 2 * array.PERIOD[FAULT_CORNER]
    runs += serial(["short_pulse_chain.chain"], FAULT_CORNER, cycles, array.NAME)
    runs += serial(["short_pulse_chain.confirm"], FAULT_CORNER, cycles, array.NAME, "signoff", ("short_pulse_chain.chain",))
    return runs


def longest_path(runs):
    """The CPU-s of the longest path of runs that follow one another."""
    known = {run.key: run for run in runs}
    if len(known) != len(runs):
        raise ValueError("two runs of one stage share a name and a corner")
    ends = {}

    def end(key, seen):
        if key in seen:
            raise ValueError(f"run {key[0]} at {key[1]} follows itself")
        if key not in ends:
            run = known[key]
            for name in run.after:
                if (name, run.corner) not in known:
                    raise ValueError(f"run {run.name} at {run.corner} follows {name}, which is not in its stage")
            ends[key] = max((end((name, run.corner), seen | {key}) for name in run.after), default=0.0) + run.cpu_s
        return ends[key]

    return max((end(key, frozenset()) for key in known), default=0.0)


def stages(runs):
    found = {}
    for run in runs:
        found.setdefault(run.stage, []).append(run)
    return found


def stage_s(runs, cores=CORES):
    """The wall time of a stage whose runs are started on free cores as their predecessors end, the run with the
    longest path still ahead of it first; no stage starts before the one ahead of it has ended."""
    longest_path(runs)
    known = {run.key: run for run in runs}
    ahead = {}

    def path(key):
        if key not in ahead:
            followers = [other.key for other in runs if key[0] in other.after and other.corner == key[1]]
            ahead[key] = known[key].cpu_s + max((path(other) for other in followers), default=0.0)
        return ahead[key]

    ends, running, now = {}, [], 0.0
    waiting = set(known)
    while waiting or running:
        ready = sorted((key for key in waiting if all((name, key[1]) in ends and ends[name, key[1]] <= now for name in known[key].after)),
                       key=lambda key: (-path(key), key))
        while ready and len(running) < cores:
            key = ready.pop(0)
            waiting.discard(key)
            running.append((now + known[key].cpu_s, key))
        running.sort()
        now, key = running.pop(0)
        ends[key] = now
    return max(ends.values(), default=0.0)


def chain_s(runs):
    return sum(stage_s(members) for members in stages(runs).values()) + COPY_S


def total_s(runs):
    return sum(run.cpu_s for run in runs)


def long_runs(runs):
    """[(label, CPU-s)] of every run over its limit."""
    return [(f"{run.stage} {run.name} {run.corner}", run.cpu_s) for run in runs if round(run.cpu_s, 6) > RUN_LIMIT_S]


def long_chain(runs):
    """[(stage, s)] of the chain when it is over its limit."""
    if round(chain_s(runs), 6) <= CHAIN_LIMIT_S:
        return []
    return [(stage, stage_s(members)) for stage, members in stages(runs).items()] + [("fault copy and extraction", COPY_S)]


def over_total(runs):
    found = total_s(runs)
    return [("total", found)] if round(found, 6) > TOTAL_LIMIT_S else []


def minutes(bench, block=array.NAME, runs=None):
    """The signoff time-out of a bench, twice its CPU-minutes at its slowest corner."""
    per_corner = {}
    for run in landing() if runs is None else runs:
        if run.bench == bench and run.block == block:
            per_corner[run.corner] = per_corner.get(run.corner, 0.0) + run.cpu_s
    if not per_corner:
        raise ValueError(f"no run of bench {bench} on {block}")
    return 2 * math.ceil(round(max(per_corner.values()), 6) / 60)


def table(runs):
    lines = [f"{'stage':<11} {'run':<26} {'corner':<6} {'block ns':>9} {'signoff ns':>10} {'CPU-s':>8}"]
    for run in runs:
        lines.append(f"{run.stage:<11} {run.name:<26} {run.corner:<6} {run.block_ns:9.1f} {run.signoff_ns:10.1f} {run.cpu_s:8.1f}")
    largest = max(runs, key=lambda run: run.cpu_s)
    lines += ["",
              f"largest run  {largest.cpu_s / 60:6.1f} CPU-minutes ({largest.name} of {largest.block} at {largest.corner}), limit {RUN_LIMIT_S / 60:g}",
              f"chain        {chain_s(runs) / 60:6.1f} minutes on {CORES} cores, limit {CHAIN_LIMIT_S / 60:g}",
              f"total        {total_s(runs) / 60:6.1f} CPU-minutes, limit {TOTAL_LIMIT_S / 60:g}"]
    return "\n".join(lines)


def main(argv=None):
    argparse.ArgumentParser(prog="python -m numberbank.rf.budget",
                            description="the block transients of a landing, counted at the committed rates").parse_args(argv)
    runs = landing()
    print(table(runs))
    failed = False
    for check, found in (("run", long_runs(runs)), ("chain", long_chain(runs)), ("total", over_total(runs))):
        if found:
            print(f"over the {check} limit: " + ", ".join(f"{label} {seconds / 60:.1f} minutes" for label, seconds in found))
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
