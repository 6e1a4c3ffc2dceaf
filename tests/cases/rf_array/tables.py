from pathlib import Path

from numberbank.rf import array, block
from numberbank.rf.array import Segment, Step

VDD = 1.08
RAMP = 0.02
PORTS = (["CLK", "WE"] + [f"WADDR[{bit}]" for bit in range(4)] + [f"DIN[{bit}]" for bit in range(8)] + [f"RADDR[{bit}]" for bit in range(4)]
         + [f"RDATA[{bit}]" for bit in range(8)] + ["VDD", "VSS"])
LEAK = 1e-6
# two writes and an idle cycle, and two reads, as the tests in tests/test_rf_array.py build them
WRITES = Segment("writes", tuple([0x00] * 16), 1, 0xFF, 1, 0, [Step("write", 1, 0xFF), Step("write", 2, 0x0F), Step("idle", 0, 0x55)],
                 1.5, 1.0)
READS = Segment("reads", (0x00, 0xFF, 0x0F) + tuple([0x00] * 13), 0, 0x55, 0, 0, [Step("read", 1), Step("read", 2)], 1.5, 1.0)

# Each signal is its level at the start and then its 50 % crossings in ns. In WRITES the word gate of the written
# word opens 0.3 ns after its CLK edge and closes at 0.65 ns, PCLK is high from 0.1 to 0.5 ns after each enabled
# edge, and the select and data lines settle 0.2 ns after their inputs. In READS every RDATA bit that changes
# crosses 0.8 ns after its RADDR edge, RDATA[5] of the first read 0.9 ns after.
DIN = {0: (1, []), 1: (1, [2.8]), 2: (1, []), 3: (1, [2.8]), 4: (1, [1.3, 2.8]), 5: (1, [1.3]), 6: (1, [1.3, 2.8]), 7: (1, [1.3])}
WRITE_BASE = {
    "v(clk)": (0, [0.3, 1.05, 1.8, 2.55, 3.3, 4.05]), "v(x1.pclk)": (0, [0.4, 0.8, 1.9, 2.3]),
    "v(x1.p1)": (0, [0.6, 0.95]), "v(x1.pb1)": (1, [0.6, 0.95]), "v(x1.p2)": (0, [2.1, 2.45]), "v(x1.pb2)": (1, [2.1, 2.45]),
    "v(we)": (1, [2.8]), "v(waddr0)": (1, [1.3]), "v(waddr1)": (0, [1.3, 2.8]),
    "v(x1.wsa1)": (1, [1.5]), "v(x1.wsa2)": (0, [1.5, 3.0]), "v(x1.wsa0)": (0, [3.0]), "v(x1.wsb0)": (1, []),
    **{f"v(din{bit})": DIN[bit] for bit in range(8)},
    **{f"v(x1.d{bit})": (DIN[bit][0], [edge + 0.2 for edge in DIN[bit][1]]) for bit in range(8)},
}
WRITE_CASES = {
    "writes.txt": {},
    # PB of word 1 rises through 90 % 8 ps after its 50 % point, and the inputs move 1.233333 ns after the start
    "close_in_time.txt": {"v(x1.pb1)": (1, [0.6, 1.124333])},
    "late_close.txt": {"v(x1.pb1)": (1, [0.6, 1.126333])},
    "unsettled.txt": {"v(x1.d5)": (1, [1.895])},
    # SA of word 1 stays selected into the next write
    "stale_select.txt": {"v(x1.wsa1)": (1, [])},
    "no_pulse.txt": {"v(x1.p2)": (0, []), "v(x1.pb2)": (1, [])},
    # word 3 opens with word 1, and word 0 in the idle cycle
    "other_word.txt": {"v(x1.p3)": (0, [0.6, 0.95])},
    "idle_write.txt": {"v(x1.pb0)": (1, [3.6, 3.95])},
}
READ_BASE = {
    "v(raddr0)": (0, [0.3, 1.9]), "v(raddr1)": (0, [1.9]),
    **{f"v(rdata{bit})": (0, [1.1] if bit < 4 else [1.1, 2.7]) for bit in range(8)},
}
READ_CASES = {
    "reads.txt": {"v(rdata5)": (0, [1.2, 2.7])},
    "wrong_bit.txt": {"v(rdata5)": (0, [1.2, 2.7]), "v(rdata6)": (0, [1.1])},
    # RDATA[5] of the first read crosses 1.48 and 1.52 ns after its RADDR edge, against the sample at 1.5 ns
    "late_in_slot.txt": {"v(rdata5)": (0, [1.78, 2.7])},
    "late_read.txt": {"v(rdata5)": (0, [1.82, 2.7])},
    # RDATA[5] crosses 50 % 1.48 ns after its RADDR edge with a 200 ps ramp, so it is still short of 90 % at the sample
    "slow_edge.txt": {"v(rdata5)": (0, [1.78, 2.7], 0.2)},
}


def wave(start, edges, time, ramp=RAMP):
    level = start
    for edge in edges:
        if time >= edge + ramp / 2:
            level = 1 - level
        elif time > edge - ramp / 2:
            fraction = (time - edge + ramp / 2) / ramp
            return VDD * (fraction if level == 0 else 1 - fraction)
    return VDD * level


def supply(time, edges):
    """LEAK throughout, and 100 uW from each edge for 0.3 ns with straight 0.05 ns ends, 25 fJ in all."""
    current = LEAK
    for edge in edges:
        current += 100e-6 * max(0.0, min(1.0, (time - edge) / 0.05, (edge + 0.3 - time) / 0.05))
    return -current / VDD


def table(segment, base, changes, edges):
    columns = block.columns(list(segment.waves(8, 4)), 16, 8, array.extra())
    signals = base | changes
    # every line is straight between these points, so the tests interpolate exactly
    points = {0.0, segment.end + 0.01} | {round(edge + offset, 6) for edge in edges for offset in (0.0, 0.05, 0.25, 0.3)}
    for start, crossings, *ramp in signals.values():
        half = (ramp[0] if ramp else RAMP) / 2
        points |= {round(time + offset, 6) for time in crossings for offset in (-half, half)}
    lines = [" ".join(["time"] + columns)]
    for time in sorted(points):
        row = []
        for column in columns:
            if column == "i(vvdd)":
                value = supply(time, edges)
            elif column.startswith("i("):
                value = 0.0
            elif column in signals:
                start, crossings, *ramp = signals[column]
                value = wave(start, crossings, time, *ramp)
            else:
                value = VDD if column.startswith(("v(x1.pb", "v(x1.rb")) else 0.0
            row.append(f"{value:.6e}")
        lines.append(f"{time * 1e-9:.6e} " + " ".join(row))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).parent
    # the writes draw their pulses, the idle cycle none
    for segment, base, cases, edges in ((WRITES, WRITE_BASE, WRITE_CASES, (0.3, 1.8)), (READS, READ_BASE, READ_CASES, (0.3, 1.9))):
        for name, changes in cases.items():
            (folder / name).write_text(table(segment, base, changes, edges))
