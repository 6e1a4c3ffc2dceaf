from pathlib import Path

VDD = 1.08
RAMP = 0.02
COLUMNS = (["i(vvdd)"] + [f"{kind}({prefix}{pin})" for pin in ("clk", "we", "waddr0", "waddr1", "din0", "din1", "raddr0", "raddr1")
                          for kind, prefix in (("v", ""), ("i", "v"))]
           + ["v(rdata0)", "v(rdata1)", "v(x1.bl0)", "v(x1.bl1)"] + [f"v(x1.rb{word})" for word in range(4)]
           + [f"v(x1.r{word})" for word in range(4)])
END = 8.01

# Words 0 to 3 hold 01, 10, 01, 10 and word 0 is written with 10 at 1 ns. RADDR leaves word 2 for word 1 at 5 ns
# and goes back at 6.5 ns. Each signal is its level at the start and then its 50 % crossings in ns.
BASE = {
    "v(raddr0)": (0, [5.0, 6.5]), "v(raddr1)": (1, [5.0, 6.5]),
    "v(x1.rb0)": (1, []), "v(x1.r0)": (0, []), "v(x1.rb3)": (1, []), "v(x1.r3)": (0, []),
    "v(x1.rb1)": (1, [5.3, 6.6]), "v(x1.r1)": (0, [5.45, 6.75]),
    "v(x1.rb2)": (0, [5.2, 6.7]), "v(x1.r2)": (1, [5.35, 6.8]),
    "v(x1.bl0)": (0, [5.7, 7.0]), "v(x1.bl1)": (1, [5.8, 7.05]),
    "v(rdata0)": (1, [5.9, 7.2]), "v(rdata1)": (0, [6.1, 7.3]),
    "v(clk)": (0, [1.0, 2.5]), "v(we)": (1, [3.0]), "v(waddr0)": (0, []), "v(waddr1)": (0, []),
    "v(din0)": (0, []), "v(din1)": (1, []),
}
CASES = {
    "base.txt": {},
    "slow_read_last.txt": {"v(x1.bl0)": (0, [5.7, 7.4]), "v(x1.bl1)": (1, [5.8, 7.5]),
                           "v(rdata0)": (1, [5.9, 7.6]), "v(rdata1)": (0, [6.1, 7.8])},
    "slow_bit_first.txt": {"v(x1.bl0)": (0, [5.85, 7.0]), "v(rdata0)": (1, [6.2, 7.2])},
    "glitch.txt": {"v(rdata1)": (0, [5.6, 5.7, 6.1, 7.3])},
    "no_select.txt": {"v(x1.r1)": (0, [6.52, 6.75])},
    "relapse.txt": {"v(x1.r2)": (1, [5.35, 6.0, 6.8])},
    "wrong_way.txt": {"v(x1.bl0)": (0, [5.5, 5.7, 7.0])},
}


def wave(start, edges, time):
    level = start
    for edge in edges:
        if time >= edge + RAMP / 2:
            level = 1 - level
        elif time > edge - RAMP / 2:
            rising = level == 0
            fraction = (time - edge + RAMP / 2) / RAMP
            return VDD * (fraction if rising else 1 - fraction)
    return VDD * level


def pulse(time, start, end, amperes):
    """amperes from start to end, with straight ramps of 0.05 ns inside both ends."""
    return amperes * max(0.0, min(1.0, (time - start) / 0.05, (end - time) / 0.05))


def supply(time):
    """1 uW of leakage, 100 uW through the write from 1.0 to 1.5 ns, 200 uW after each RADDR edge for 0.5 ns."""
    current = 1e-6 + pulse(time, 1.0, 1.5, 100e-6) + sum(pulse(time, edge, edge + 0.5, 200e-6) for edge in (5.0, 6.5))
    return -current / VDD


def table(changes):
    signals = BASE | changes
    points = {0.0, END} | {round(k * 0.05, 6) for k in range(int(END / 0.05) + 1)}
    for _, edges in signals.values():
        points |= {round(edge + offset, 6) for edge in edges for offset in (-RAMP / 2, RAMP / 2)}
    points |= {1.0, 1.5, 5.0, 5.5, 6.5, 7.0}
    lines = [" ".join(["time"] + COLUMNS)]
    for time in sorted(points):
        row = []
        for column in COLUMNS:
            if column == "i(vvdd)":
                value = supply(time)
            elif column.startswith("i("):
                value = 0.0
            else:
                value = wave(*signals[column], time)
            row.append(f"{value:.8e}")
        lines.append(f"{time * 1e-9:.8e} " + " ".join(row))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, changes in CASES.items():
        (Path(__file__).parent / name).write_text(table(changes))
