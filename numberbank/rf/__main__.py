import argparse
import sys
from pathlib import Path

from numberbank.rf import write
from numberbank.rf.netlist import SITES, GeneratorError, build


def schematic(folder, cell):
    path = Path(folder, f"{cell}.spice")
    if not path.is_file():
        raise GeneratorError(f"no schematic {path} for {cell}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numberbank.rf", description="register file netlists and array placement")
    parser.add_argument("--words", type=int, default=16)
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--sites", type=int, default=SITES, help="sites of a word row, taps included")
    parser.add_argument("--cells", default="cells", help="folder of the cells' schematics, as the SPICE netlist includes it")
    parser.add_argument("--out", default="build/rf")
    args = parser.parse_args(argv)
    try:
        rf = build(args.words, args.bits, args.sites)
        schematics = {cell: schematic(args.cells, cell) for cell in sorted({one.cell for one in rf.instances})}
        files = {f"{rf.name}.v": write.verilog(rf), f"{rf.name}.spice": write.spice(rf, schematics, args.cells),
                 f"{rf.name}_array.tcl": write.placement(rf)}
    except GeneratorError as error:
        print(f"numberbank.rf: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (out / name).write_text(text)
    print(f"{rf.name}: {len(rf.instances)} instances, {len(rf.nets())} nets, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
