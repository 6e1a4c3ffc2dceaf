import argparse
import sys
from pathlib import Path

from numberbank.rf import write
from numberbank.rf.netlist import GeneratorError, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m numberbank.rf", description="register file netlists and array placement")
    parser.add_argument("--words", type=int, default=16)
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--cells", default="cells", help="folder of the cells' schematics, as the SPICE netlist includes it")
    parser.add_argument("--out", default="build/rf")
    args = parser.parse_args(argv)
    try:
        rf = build(args.words, args.bits)
    except GeneratorError as error:
        print(f"numberbank.rf: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    schematics = {cell: Path(args.cells, f"{cell}.spice").read_text() for cell in {one.cell for one in rf.instances}}
    (out / f"{rf.name}.v").write_text(write.verilog(rf))
    (out / f"{rf.name}.spice").write_text(write.spice(rf, schematics, args.cells))
    (out / f"{rf.name}_array.tcl").write_text(write.placement(rf))
    print(f"{rf.name}: {len(rf.instances)} instances, {len(rf.nets())} nets, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
