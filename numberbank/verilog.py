import argparse
import sys
from pathlib import Path

from numberbank.characterise import liberty, logic
from numberbank.characterise.ngspice import CharacteriseError

GENERATOR = "numberbank.verilog"
# the table entries that the specify block takes, in the library's ns and pF
NOMINAL_SLEW = 0.08
NOMINAL_LOAD = 0.002
EDGE_KINDS = {"rising_edge": "posedge", "falling_edge": "negedge"}
CLOCK_EDGES = {"rising": "posedge", "falling": "negedge"}


def numbers(value):
    words = value if isinstance(value, list) else [value]
    return [float(word) for text in words for word in text.replace(",", " ").split()]


def nearest(index, wanted):
    return min(range(len(index)), key=lambda at: (abs(index[at] - wanted), at))


def entry(group, wanted, units):
    """(value, where) of a table at the index entries nearest to wanted, one value and one unit per axis."""
    indices = [numbers(group.attributes[key]) for key in ("index_1", "index_2") if key in group.attributes]
    if len(indices) != len(wanted):
        raise CharacteriseError(f"{group.kind} has {len(indices)} indices, not {len(wanted)}")
    values = numbers(group.attributes["values"])
    at = [nearest(index, target) for index, target in zip(indices, wanted)]
    flat = at[0] * len(indices[1]) + at[1] if len(at) == 2 else at[0]
    where = ", ".join(f"index_{k + 1} {index[position]:g} {unit}" for k, (index, position, unit) in enumerate(zip(indices, at, units)))
    return values[flat], where


def table(timing, kind):
    found = timing.all(kind)
    if not found:
        raise CharacteriseError(f"a {timing.get('timing_type')} arc has no {kind}")
    return found[0]


def delay_lines(pin, timing, data):
    related, kind = timing.get("related_pin"), timing.get("timing_type", "combinational")
    rise, where = entry(table(timing, "cell_rise"), (NOMINAL_SLEW, NOMINAL_LOAD), ("ns", "pF"))
    fall, _ = entry(table(timing, "cell_fall"), (NOMINAL_SLEW, NOMINAL_LOAD), ("ns", "pF"))
    comment = f"    // cell_rise and cell_fall of {related} to {pin} at {where}"
    if kind == "combinational":
        return [comment, f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});"]
    if kind in EDGE_KINDS:
        return [comment, f"    ({EDGE_KINDS[kind]} {related} => ({pin} +: {data})) = ({rise:.3f}, {fall:.3f});"]
    raise CharacteriseError(f"no Verilog path for a {kind} arc to {pin}")


def three_state_lines(pin, timings):
    """One path for each enable pin, with the six delays 01, 10, 0z, z1, 1z and z0."""
    lines = []
    enables = {timing.get("related_pin"): timing for timing in timings if timing.get("timing_type") == "three_state_enable"}
    disables = {timing.get("related_pin"): timing for timing in timings if timing.get("timing_type") == "three_state_disable"}
    if enables.keys() != disables.keys():
        raise CharacteriseError(f"{pin} has an enable arc without a disable arc or the other way round")
    for related, enable in enables.items():
        values = {}
        for name, timing in (("enable", enable), ("disable", disables[related])):
            for edge in ("rise", "fall"):
                values[name, edge], where = entry(table(timing, f"cell_{edge}"), (NOMINAL_SLEW, NOMINAL_LOAD), ("ns", "pF"))
        delays = [values["enable", "rise"], values["enable", "fall"], values["disable", "rise"],
                  values["enable", "rise"], values["disable", "fall"], values["enable", "fall"]]
        lines += [f"    // three_state_enable and three_state_disable of {related} to {pin} at {where}",
                  f"    ({related} => {pin}) = ({', '.join(f'{delay:.3f}' for delay in delays)});"]
    return lines


def check_lines(pin, timings):
    """$setuphold for each pair of setup and hold arcs, and $width for each pulse width."""
    lines = []
    by_kind = {timing.get("timing_type"): timing for timing in timings}
    for edge in ("rising", "falling"):
        setup, hold = by_kind.get(f"setup_{edge}"), by_kind.get(f"hold_{edge}")
        if not setup and not hold:
            continue
        if not setup or not hold:
            raise CharacteriseError(f"{pin} has a setup or a hold against a {edge} edge without the other")
        clock = setup.get("related_pin")
        for data_edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            setup_value, where = entry(table(setup, kind), (NOMINAL_SLEW, NOMINAL_SLEW), ("ns", "ns"))
            hold_value, _ = entry(table(hold, kind), (NOMINAL_SLEW, NOMINAL_SLEW), ("ns", "ns"))
            lines += [f"    // {kind} of setup_{edge} and hold_{edge} at {where}",
                      f"    $setuphold({CLOCK_EDGES[edge]} {clock}, {data_edge} {pin}, {setup_value:.3f}, {hold_value:.3f});"]
    for timing in timings:
        if timing.get("timing_type") == "min_pulse_width":
            for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if timing.all(kind):
                    width, where = entry(table(timing, kind), (NOMINAL_SLEW,), ("ns",))
                    lines += [f"    // {kind} of min_pulse_width at {where}", f"    $width({edge} {pin}, {width:.3f});"]
    return lines


def module(cell, source):
    pins = cell.all("pin")
    lines = [f"// generated by {GENERATOR} from the Liberty library {source}; do not edit", "`timescale 1ns/1ps", ""]
    if not pins:
        supplies = [pin.names[0] for pin in cell.all("pg_pin")]
        return "\n".join(lines + [f"module {cell.names[0]} ({', '.join(supplies)});", f"  inout {', '.join(supplies)};", "endmodule", ""])
    names = [pin.names[0] for pin in pins]
    lines += [f"module {cell.names[0]} ({', '.join(names)});"]
    lines += [f"  {pin.get('direction')} {pin.names[0]};" for pin in pins]
    latches = cell.all("latch")
    for group in latches:
        state = group.names[0]
        enable = logic.verilog(logic.parse(group.get("enable")))
        data = logic.verilog(logic.parse(group.get("data_in")))
        lines += [f"  reg {state};", f"  always @* if {enable if enable.startswith('(') else f'({enable})'} {state} = {data};"]
        used = {name for pin in pins if pin.get("function") for name in logic.names(logic.parse(pin.get("function")))}
        if len(group.names) > 1 and group.names[1] in used:
            lines.append(f"  wire {group.names[1]} = ~{state};")
    for pin in pins:
        if pin.get("direction") == "output":
            value = logic.verilog(logic.parse(pin.get("function")))
            if pin.get("three_state"):
                value = f"{logic.verilog(logic.parse(pin.get('three_state')))} ? 1'bz : {value}"
            lines.append(f"  assign {pin.names[0]} = {value};")
    body = []
    data = logic.verilog(logic.parse(latches[0].get("data_in"))) if latches else None
    for pin in pins:
        timings = pin.all("timing")
        if pin.get("direction") == "output":
            switching = [timing for timing in timings if not timing.get("timing_type", "").startswith("three_state")]
            body += [line for timing in switching for line in delay_lines(pin.names[0], timing, data)]
            body += three_state_lines(pin.names[0], timings)
        else:
            body += check_lines(pin.names[0], timings)
    if body:
        lines += ["", "  specify", *body, "  endspecify"]
    return "\n".join(lines + ["endmodule", ""])


def write(library_path, out):
    top = liberty.read(Path(library_path).read_text())
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in top.all("cell"):
        path = out / f"{cell.names[0]}.v"
        path.write_text(module(cell, top.names[0]))
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(prog="python -m numberbank.verilog")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("verilog"))
    args = parser.parse_args()
    try:
        for path in write(args.lib, args.out):
            print(path)
    except (CharacteriseError, OSError) as error:
        sys.exit(f"verilog: {error}")


if __name__ == "__main__":
    main()
